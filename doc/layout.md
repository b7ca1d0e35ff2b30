# Core layout

The core (three switch quads, three IF-LNAs, their coupling capacitors and the two RF-pin bias resistors) is drawn by one script, layout/core.py, from the kit's PCells in the SG13_dev library (nmos, pmos, cmim, rppd, ptap1, ntap1). It writes build/layout/core.gds, which is generated and never committed. Every device size is in the table `SIZES` at the top of the script, and every position is taken from the PCells' bounding boxes, so a new size is an edit of that table followed by `make layout`.

![core layout](core_layout.png)

The picture is drawn by layout/picture.py (`make layout-picture`) from the GDS of the run below. The LO channel is the small block at the bottom edge.

## Floorplan

Devices stand in rows, and each pair of rows shares a routing channel of horizontal Metal4 tracks. A device pin is taken up or down on Metal3 to the track of its net. A net that appears in more than one channel is joined by a Metal3 riser in the margin at the left. Metal1 and Metal2 stay inside the device cells, and Metal5 and TopMetal1 belong to the capacitors. The LO channel below the switch row is drawn apart from this scheme (see LO channel).

| from the bottom | contents | nets in the channel above |
|---|---|---|
| LO channel | one shielded track for each of lop_a, lon_a, lop_b, lon_b, lop_c, lon_c, each labelled at its left end | |
| switch row | the twelve switches, two dummies, the two rppd resistors laid flat at the ends | rf_p, rf_n, the six IF nets, vss |
| NMOS capacitor row | six coupling capacitors, top plates down to the IF nets, bottom plates up | the six NMOS gate nets |
| NMOS amplifier row | twelve amplifier halves and two dummies, gates down | sum_p, sum_n, vss, vdd |
| PMOS amplifier row | twelve amplifier halves and two dummies in one n-well, mirrored, gates up | the six PMOS gate nets |
| PMOS capacitor row | six coupling capacitors, mirrored, bottom plates down | the six IF nets |
| bias blocks | one cell, lna_bias, placed for paths a, b and c | the core ports and the gate nets |

The LO channel is 19.6 um high, and its tracks and shields take only the 43 um under the switches. The space on either side of them, under the resistors and the ends of the switch row, is left for the final LO drivers.

## Row orders

Every interdigitated row is symmetric about its centre. The letters are the paths, `_p` and `_n` the two sides of a path, D a dummy and T a substrate or well tie.

| row | order |
|---|---|
| switch row | rppd, T, D, A A B B C C, T, C C B B A A, D, T, rppd |
| coupling capacitors (both rows) | A_p B_p C_p C_n B_n A_n |
| amplifier rows | T D T A_p A_n T B_p B_n T C_p C_n T C_n C_p T B_n B_p T A_n A_p T D T |

In the switch row each quad is split in two halves. The first half holds the devices from rf_p (lop to if_p, lon to if_n), the second those from rf_n (lon to if_p, lop to if_n). Each amplifier is drawn as two halves of half its fingers, and LVS merges the two. The dummy at each end of an amplifier row is a single finger, enough to give the end fingers their neighbourhood (it was half an amplifier before, 16 more devices for the simulator; doc/notes/ci-time.md). The bias, servo and trim devices of a path are one cell placed three times, so the three paths carry identical devices and identical local wiring. Inside it, the servo segments and the gate feed stand two to a row, the self-bias, NMOS gate-bias and trim devices share a row, the PMOS gate-bias devices and the mirror stand in an n-well row, and the servo pole capacitor sits on top.

## LO channel

Each LO net joins its two switch gates on a Metal4 track of its own, and every track lies between two vss shield tracks, so all six tracks have the same neighbours. Because the switch row is symmetric, the two gates of each net stand at mirrored places and the six pairs are nested. The widest pair (lop_a) takes the top track and each narrower pair the next track down, so a shorter track gets longer Metal3 stubs. With the track-to-shield distance of 1.5 um (LO_SPACE in the script), what a net saves on its track it spends on its stubs, and the six nets carry the same capacitance with no track run past its own stubs.

| level from the top | net | track between the gate stubs (um) | stub from the row (um) |
|---|---|---|---|
| 1 | lop_a | 32.6 | 2.3 |
| 2 | lon_a | 27.1 | 5.3 |
| 3 | lop_b | 21.6 | 8.3 |
| 4 | lon_b | 16.1 | 11.3 |
| 5 | lop_c | 10.5 | 14.3 |
| 6 | lon_c | 5.0 | 17.3 |

The seven shields are 3 um apart and run 43 um, from one end tie of the switch row to the other. Those two ties carry a second Metal3 stub down, which feeds every shield through a Via3. Between the stubs of neighbouring gates a vertical Metal3 shield runs down to the shield just above the higher of the two tracks, with a Via3 to every shield that it crosses. The two lon_c stubs, which stand either side of the middle tie, get one vertical shield each at the same distance as the others. The stub of a lower track still crosses every track above it, so each pair of LO nets keeps 0.05 to 0.16 fF of crossing capacitance.

Note that LO_SPACE must be set again if the switch pitch or the switch row order changes. A larger value leaves the lower (shorter) tracks with more capacitance than lop_a, and a smaller one leaves them with less.

## Routing rules

| rule | value |
|---|---|
| track and stub pitch | 0.5 um |
| gate nets and servo pole nets (high impedance) | an empty slot on each side, never lengthened |
| LO nets | one track each between vss shields, track to shield 1.5 um, never lengthened |
| IF nets | lengthened to the longest member along their own tracks |
| ties | wherever 14 um of devices have passed in a row, for the 20 um latch-up rule |
| MIM in one device | at most 5625 um2, so larger capacitors are drawn as pieces in parallel, 2 um apart |

The coupling capacitors of 80 by 80 um are drawn as two pieces of 80 by 40 um with joined plates.

## Sizes drawn

The run below drew the netlist in circuit/core.sp, circuit/switch_quad.sp and circuit/if_lna.sp as it stood then.

| device | W/L (um), fingers | drawn as |
|---|---|---|
| switches | 1/0.13, 1 | one device each |
| amplifier NMOS | 24/0.5, 4 | two halves of 12/0.5, 2 fingers |
| amplifier PMOS | 256/0.5, 16 | two halves of 128/0.5, 8 fingers |
| amplifier row dummies | | one finger at each row end, 16/0.5 PMOS and 6/0.5 NMOS |
| servo segments | 0.15/40 | NMOS, five per side |
| gate feed, self-bias | 0.15/30, 0.15/20 | NMOS |
| PMOS gate bias | 0.15/9 (PMOS), 0.15/12 (NMOS) | |
| mirror | 32/0.5, 2 | PMOS |
| reference, trim legs and switches | as in the schematic | |
| coupling capacitors | 80 by 80 um | two pieces of 80 by 40 um |
| servo pole capacitor | 70 by 70 um | one device |
| RF-pin bias resistors | rppd 0.5/37 | one device each |

## Results

All figures come from `signoff run signoff/core.toml` on the extracted layout, with build/layout/core.gds written by `make layout` just before. The core_paths bench holds the LO in the states 101, 110 and 011 through 100 ohm, drives the RF pins from 225 ohm on each side, and takes each path's gain at 2 MHz with trim at mid-code on the real TIA and bias schematics.

| check | result |
|---|---|
| size | 520.7 by 440.4 um (the script's outline), core.area_um2 = 227,455 um2 |
| DRC, the kit's KLayout deck on one thread | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | 125 devices and 26 ports match |
| wiring capacitance (core.wiring_fF) | 6351 fF |
| planted fault layout_open_gate | caught by LVS |

| corner | spread of path gains (limit 1%) | mean path gain (V/V) | a | b | c |
|---|---|---|---|---|---|
| tt | 0.36% | 31.40 | 31.46 | 31.39 | 31.35 |
| ss_cold | 0.33% | 27.12 | 27.17 | 27.11 | 27.08 |
| ss_hot | 0.33% | 28.69 | 28.74 | 28.68 | 28.64 |
| ff_hot | 0.40% | 34.07 | 34.14 | 34.06 | 34.01 |

The schematic gives no spread at all, because its three paths are identical. The extracted spread falls from path a to path c at every corner. Path a's bias block sits next to the riser margin, so its gate nets run the shortest way to the blocks, and those nets are not lengthened to match.

The wire capacitance of each LO net below is the sum of every parasitic capacitor that touches the net in the netlist of the same run (extracted). The spread over the six nets is 0.06 fF.

| net | total (fF) | to vss | to the other LO nets | to other nets |
|---|---|---|---|---|
| lop_a | 4.89 | 4.17 | 0.37 | 0.34 |
| lon_a | 4.86 | 4.02 | 0.47 | 0.37 |
| lop_b | 4.89 | 4.04 | 0.47 | 0.37 |
| lon_b | 4.90 | 4.05 | 0.47 | 0.37 |
| lop_c | 4.90 | 4.06 | 0.47 | 0.37 |
| lon_c | 4.84 | 4.14 | 0.37 | 0.34 |

## Use

`make layout` writes build/layout/core.gds, and `make layout-picture` redraws doc/core_layout.png from it. signoff builds nothing, so the GDS must be written before `signoff run signoff/core.toml`. `signoff extract signoff/core.toml core` runs LVS alone and writes build/extracted/core.spice in a few seconds.
