# Core layout

The core (three switch quads, three IF-LNAs, their coupling capacitors and the two RF-pin bias resistors) is drawn by one script, layout/core.py, from the kit's PCells in the SG13_dev library (nmos, pmos, cmim, rppd, ptap1, ntap1). It writes build/layout/core.gds, which is generated and never committed. Every device size is in the table `SIZES` at the top of the script, and every position is taken from the PCells' bounding boxes, so a new size is an edit of that table followed by `make layout`.

![core layout](core_layout.png)

The picture is drawn by layout/picture.py (`make layout-picture`) from the GDS of the run below. The LO channel is the small block at the bottom edge.

## Floorplan

Devices stand in rows, and each pair of rows shares a routing channel of horizontal Metal4 tracks. A device pin is taken up or down on Metal3 to the track of its net. A net that appears in more than one channel is joined by a Metal3 riser in the margin at the left. Metal1 and Metal2 stay inside the device cells, and Metal5 and TopMetal1 belong to the capacitors and the walls between them. The LO channel below the switch row is drawn apart from this scheme (see LO channel). Each path's nets are kept apart from the other paths' nets by vss shields (see Path separation).

| from the bottom | contents | nets in the channel above |
|---|---|---|
| LO channel | one shielded track for each of lop_a, lon_a, lop_b, lon_b, lop_c, lon_c, each labelled at its left end | |
| switch row | the twelve switches, two dummies, the two rppd resistors laid flat at the ends | rf_p, rf_n, the six IF nets, vss |
| NMOS capacitor row | six coupling capacitors with a vss wall between each two, top plates down to the IF nets, bottom plates up | the six NMOS gate nets |
| NMOS amplifier row | twelve amplifier halves and two dummies, gates down | sum_p, sum_n, vss, vdd |
| PMOS amplifier row | twelve amplifier halves and two dummies in one n-well, mirrored, gates up | the six PMOS gate nets |
| PMOS capacitor row | six coupling capacitors and their walls, mirrored, bottom plates down | the six IF nets and vss |
| bias blocks | one cell, lna_bias, placed for paths a, b and c | the core ports and the gate nets |

The LO channel is 19.6 um high, and its tracks and shields take only the 43 um under the switches. The space on either side of them, under the resistors and the ends of the switch row, is left for the final LO drivers.

## Row orders

Every interdigitated row is symmetric about its centre. The letters are the paths, `_p` and `_n` the two sides of a path, D a dummy, T a substrate or well tie and W a vss wall.

| row | order |
|---|---|
| switch row | rppd, T, D, A A B B C C, T, C C B B A A, D, T, rppd |
| coupling capacitors (both rows) | A_p W B_p W C_p W C_n W B_n W A_n |
| amplifier rows | T D T A_p A_n T B_p B_n T C_p C_n T C_n C_p T B_n B_p T A_n A_p T D T |

In the switch row each quad is split in two halves. The first half holds the devices from rf_p (lop to if_p, lon to if_n), the second those from rf_n (lon to if_p, lop to if_n). Each amplifier is drawn as two halves of half its fingers, and LVS merges the two. The dummy at each end of an amplifier row is a single finger, enough to give the end fingers their neighbourhood (it was half an amplifier before, 16 more devices for the simulator; doc/notes/ci-time.md). The bias, servo and trim devices of a path are one cell placed three times, so the three paths carry identical devices and identical local wiring. Inside it, the servo segments and the gate feed stand two to a row, each with a substrate tie below the middle of its gate (see Latch-up), the self-bias, NMOS gate-bias and trim devices share a row, the PMOS gate-bias devices and the mirror stand in an n-well row, and the servo pole capacitor sits on top.

## Path separation

Three-phase cancellation needs the same coupling between every pair of paths, so no net of one path runs beside a net of another path without a vss shield between them. The script is given the owner of every path net (the IF, gate, reference and trim nets) and sorts the tracks of each channel into groups: the common nets first (rf_p, rf_n, sum_p, sum_n, srv_p, srv_n, vdd, vss), then paths a, b and c. A vss shield track lies between two groups and on both sides of each path's group, so a path's net has only its own path's nets and vss beside it. The shield tracks are fed by Via3 from the vss riser, which takes the leftmost place in the margin, and run from there to the end of the channel's longest track.

The riser margin is ordered the same way. Between two groups, and between the last group and the rows, a vertical Metal3 shield runs from the lowest shield track to the highest, with a Via3 to every shield track that it crosses. A track runs right from its riser, so the tracks of path a cross the risers of paths b and c, and those of path b cross the risers of path c. The three pairs get the same number of such crossings, because the three groups are drawn alike.

In the capacitor rows, neighbouring plates face each other over 84 um. A vss wall of Metal5 and TopMetal1 (1.64 um wide, the least TopMetal1 width, joined by three TopVia1) stands between each two capacitors and is fed on Metal3 from the channel below the row (NMOS capacitors) or above it (PMOS capacitors). The amplifier rows already have a tie between the halves of different paths, the bias blocks are one cell placed three times, and the LO nets keep their own shielded channel.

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

## Latch-up

The kit's rule LU.b asks that every part of an n+ diffusion in the p-well lie within 20 um of a substrate tie. The rows put a tie wherever 14 um of devices have passed (TIE_SPACING in the script), so a tie stands at each end of a long device, and those two alone can leave the middle of a servo segment's 40.7 um diffusion more than 20 um from a tie. The kit's KLayout deck does not flag that, because it flags only a diffusion that no grown tie touches at all. A device whose diffusion reaches more than TIE_SPACING from both its ends (the five servo segments of each side and the gate feed) therefore carries a 1 by 1 um ptap1 of its own just below the middle of its gate, fed down on Metal3 to vss in the channel below.

Before it writes the GDS, the script grows every substrate tie by 20 um with its corners cut at 45 degrees and refuses a drawing that leaves any part of n+ diffusion outside the n-well uncovered. The cut corners make this test stricter than straight distance. tests/test_layout_ties.py plants a slip that leaves these devices without their own tie and checks that the script refuses the drawing. On the drawing of commit d2e8783, the farthest part of any n+ diffusion lies 11.3 um from a tie, measured by sampling every diffusion in straight distance (a one-off script, not committed).

## Routing rules

| rule | value |
|---|---|
| track and stub pitch | 0.5 um |
| nets of different paths | a vss shield track or riser between them, in every channel and in the margin |
| gate nets and servo pole nets (high impedance) | an empty slot on each side |
| gate nets | lengthened to the longest of their kind (the six NMOS gates, the six PMOS gates) on their last track |
| LO nets | one track each between vss shields, track to shield 1.5 um, never lengthened |
| IF nets | never lengthened |
| capacitors of a row | a vss wall between each two |
| ties | wherever 14 um of devices have passed in a row, and below the middle of the gate of any NMOS whose diffusion reaches more than 14 um from both its ends (the servo segments and the gate feed), for the 20 um latch-up rule |
| MIM in one device | at most 5625 um2, so larger capacitors are drawn as pieces in parallel, 2 um apart |

The coupling capacitors of 80 by 80 um are drawn as two pieces of 80 by 40 um with joined plates.

## Sizes drawn

The run below drew the netlist in circuit/core.sp, circuit/switch_quad.sp and circuit/if_lna.sp as it stood then.

| device | W/L (um), fingers | drawn as |
|---|---|---|
| switches | 1/0.13, 1 | one device each |
| amplifier NMOS | 24/0.5, 4 | two halves of 12/0.5, 2 fingers |
| amplifier PMOS | 256.08/0.5, 24 | two halves of 128.04/0.5, 12 fingers |
| amplifier row dummies | | one finger at each row end, 10.67/0.5 PMOS and 6/0.5 NMOS |
| servo segments | 0.15/40 | NMOS, five per side, each with its own substrate tie |
| gate feed, self-bias | 0.15/30, 0.15/20 | NMOS, the gate feed with its own substrate tie |
| PMOS gate bias | 0.15/9 (PMOS), 0.15/12 (NMOS) | |
| mirror | 32.01/0.5, 3 | PMOS |
| reference | 7.2/1, 1 | NMOS |
| fixed leg | 12.2/1, 2 | NMOS |
| trim legs (bits 0, 1, 2) | 1.9/1, 3.8/1, 7.6/1 (2 fingers) | NMOS |
| cascode and trim switches | as in the schematic | |
| coupling capacitors | 80 by 80 um | two pieces of 80 by 40 um |
| capacitor walls | | Metal5 and TopMetal1, 1.64 by 86.15 um |
| servo pole capacitor | 70 by 70 um | one device |
| RF-pin bias resistors | rppd 0.5/37 | one device each |

## Results

Unless a table says otherwise, the figures come from `signoff run signoff/core.toml` at commit d2e8783 on the extracted layout, with build/layout/core.gds written by `make layout` just before. The core_paths bench holds the LO in the states 101, 110 and 011 through 100 ohm, drives the RF pins from 225 ohm on each side, and takes each path's gain at 2 MHz with trim at mid-code on the real TIA and bias schematics.

| check | result |
|---|---|
| size | 536.9 by 446.9 um (the script's outline), core.area_um2 = 238,486 um2 |
| DRC, the kit's KLayout deck on one thread | no violation (density and antenna rules not run) |
| latch-up, the script's own test at 20 um (see Latch-up) | passed |
| LVS, Magic and netgen | 125 devices and 26 ports match |
| wiring capacitance (core.wiring_fF) | 6913 fF |
| planted fault layout_open_gate | caught by LVS |

| corner | spread of path gains (limit 1%) | mean path gain (V/V) | a | b | c |
|---|---|---|---|---|---|
| tt | 0.009% | 32.308 | 32.308 | 32.306 | 32.309 |
| ss_cold | 0.008% | 27.957 | 27.957 | 27.955 | 27.957 |
| ss_hot | 0.009% | 29.472 | 29.472 | 29.470 | 29.473 |
| ff_hot | 0.010% | 35.007 | 35.008 | 35.005 | 35.008 |

The schematic gives no spread at all, because its three paths are identical. The drawing before the path separation gave 0.33 to 0.40%, falling from path a to path c at every corner.

### Coupling between the paths

The table gives, for each pair of paths and within each path, the sum of every parasitic capacitor between a net of one group and a net of the other, with the largest single net pair. A path's nets are its IF, gate, LO, reference and trim nets and the inner nets of its own instances (xla_..., for example). The common nets are rf_p, rf_n, sum_p, sum_n, srv_p, srv_n, vdd and vss. Both tables were made by `python3 -m measure.coupling build/extracted/core.spice` after `make layout` and `signoff extract signoff/core.toml core`, the first on the drawing of commit 4160db7 and the second on that of commit 720c640 (both with the script of commit aa94157).

| paths | before (fF) | largest net pair before | after (fF) | largest net pair after |
|---|---|---|---|---|
| a-b | 271.42 | if_ap to if_bn, 184.66 fF | 3.09 | gn_an to gn_bp, 0.23 fF |
| b-c | 279.48 | if_bp to if_cn, 184.29 fF | 3.04 | if_bp to if_cn, 0.22 fF |
| c-a | 22.64 | gn_cp to gp_an, 9.84 fF | 3.50 | if_ap to if_cp, 0.28 fF |
| a | 478.30 | if_an to if_ap, 178.09 fF | 425.14 | if_an to if_ap, 89.88 fF |
| b | 493.54 | if_bn to if_bp, 184.46 fF | 440.16 | if_bn to if_bp, 100.60 fF |
| c | 522.83 | if_cn to if_cp, 192.05 fF | 459.31 | if_cn to if_cp, 111.34 fF |
| a-common | 865.28 | gn_an to vss, 102.44 fF | 1286.96 | if_an to vss, 239.23 fF |
| b-common | 782.77 | gn_bn to vss, 82.81 fF | 1259.94 | if_bn to vss, 197.66 fF |
| c-common | 867.68 | gn_cp to vss, 88.05 fF | 1200.01 | if_cp to vss, 150.87 fF |

Two floating nets of the extraction (5.1 fF each, nearly all of it to vss) belong to no path, and the script lists them under its table. The remaining coupling between the paths is mostly the crossings of Metal3 stubs and risers with the other paths' tracks, a few tenths of a fF each. Within each path and to the common nets the totals differ, because the IF nets are no longer lengthened. The wire capacitance of each IF net (every capacitor that touches it, same extraction) is 240 fF (if_ap), 362 fF (if_an), 268 fF (if_bp), 331 fF (if_bn), 290 fF (if_cp) and 294 fF (if_cn). The sums over a path's two sides are 602, 598 and 584 fF.

The gate nets, lengthened within their kind, carry the following wire capacitance (same extraction).

| net | a (fF) | b (fF) | c (fF) |
|---|---|---|---|
| gn_p | 193.6 | 193.0 | 189.8 |
| gn_n | 201.0 | 202.8 | 202.3 |
| gp_p | 215.7 | 214.2 | 208.3 |
| gp_n | 214.8 | 215.4 | 211.8 |

### LO nets

The wire capacitance of each LO net below is the sum of every parasitic capacitor that touches the net in the same extraction as the coupling table after the change. The spread over the six nets is 0.06 fF.

| net | total (fF) | to vss | to the other LO nets | to other nets |
|---|---|---|---|---|
| lop_a | 4.88 | 4.16 | 0.37 | 0.35 |
| lon_a | 4.86 | 4.01 | 0.47 | 0.38 |
| lop_b | 4.89 | 4.03 | 0.47 | 0.38 |
| lon_b | 4.89 | 4.04 | 0.47 | 0.38 |
| lop_c | 4.90 | 4.05 | 0.47 | 0.38 |
| lon_c | 4.84 | 4.14 | 0.37 | 0.34 |

### Whole chain

The chain bench (`signoff sim signoff/polka_triplet.toml chain --corner CORNER`, each corner with its own `--out` folder) was run with this extraction of the core and the schematics of the other blocks, on the drawing and netlists of commit 720c640. The rejection is the third harmonic's gain over the fundamental's, with nominal devices.

| corner | cg_db | if_droop_db | rejection_db | power_mw | run time (s) |
|---|---|---|---|---|---|
| tt | 26.00 | 0.89 | 86.9 | 3.46 | 683 |
| ss_cold | 23.41 | 1.15 | 66.3 | 2.05 | 801 |
| ss_hot | 23.65 | 1.19 | 65.5 | 2.91 | 675 |
| ff_hot | 26.74 | 0.64 | 82.1 | 5.71 | 819 |

Before the path separation, the same bench gave a rejection of 42.4 dB at tt and 39.1 dB at ss_hot with the extracted core, and 57.6 dB at ss_hot on the schematic (doc/notes/layout-path-coupling.md). The run times are wall time of one ngspice thread, with two to four other simulations running on the machine. These runs simulated Magic's extraction finger by finger and counted only the supplies in power_mw, before the chain took in the LO inputs' 0.29 mW at tt (doc/notes/lo-tree-power.md).

## Use

`make layout` writes build/layout/core.gds, and `make layout-picture` redraws doc/core_layout.png from it. `make netlist` draws the core and then writes the netlist that every bench simulates: `signoff extract -D merged= signoff/core.toml core` runs LVS alone and writes Magic's extraction to build/extracted/core.spice in a few seconds, and layout/fingers.py merges its parallel fingers into build/extracted/core_merged.spice, which both configurations name as the core's extracted netlist (doc/notes/finger-extraction.md). signoff builds nothing, so `make netlist` must run before `signoff run`. The coupling table reads Magic's extraction, where each finger's junctions stay apart.
