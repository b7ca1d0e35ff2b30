# LO buffer beside the quads

The LO buffer is one subcircuit per phase (`lo_phase`), placed three times inside `lo_buffer`, so that the three phases always carry the same sizes. Each phase has a small input inverter, a true branch of two inverters, a complement branch of an always-on pass gate and one inverter, a final driver on each output and a weak cross-coupled pair across the two outputs. The final drivers are placed beside their own quad, about 20 um from the switch gates. The long routes (about 125 um) now carry the bench phases from the LO source to the input inverters.

The first cut sized each final driver for a 125 um route to its quad (25 fF on each of lop_x and lon_x). With the drivers moved, each output carries only the gates of two 1 um switch NMOS and 4 fF of route, and each of lo_a, lo_b and lo_c carries the 25 fF route. The top level's estimated wire loads were changed to match, and the lo_drive bench places the same capacitors.

## Sizes

All devices are sg13_lv at L = 0.13 um. Widths are in um.

| stage | NMOS | PMOS | drives |
|---|---|---|---|
| input inverter | 1.69 | 3.12 | true1 inverter and pass gate (about 9 fF on the LO source) |
| true1 inverter | 0.95 | 1.88 | true2 inverter |
| true2 inverter | 1.03 | 3.19 | true final driver |
| pass gate (gates at vdd_lo and vss) | 0.57 | 1.9 | complement inverter |
| complement inverter | 1.1 | 2.7 | complement final driver |
| true final driver (lop) | 1.52 | 3.79 | two switch gates and 4 fF |
| complement final driver (lon) | 1.9 | 4.3 | two switch gates and 4 fF |
| cross-coupled pair, each side | 0.22 | 0.38 | the opposite output |

The branches were sized together at the four corners for skew and duty. The complement driver is wider than the true driver because that difference trims the skew at ss_cold and ff_hot, so a change to one branch must be checked at all four corners.

## Results

Figures from `signoff sim signoff/polka_triplet.toml lo_drive --corner X` at each corner on the drawing with shielded paths, its extraction merged by finger (commit 1399e12), the buffer, TIA and bias schematic, nominal devices. The bench feeds the three phases at 1932 MHz from 100 ohm sources with 30 ps edges into the whole top level, so that the core's switch gates and LO tracks load the buffer as in the chain, settles for three LO periods and measures over the next four.

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| worst 10-90% edge at the switch gates (ps) | 38.2 | 55.7 | 58.8 | 30.8 | at most 35 |
| worst true/complement crossing skew (ps) | 2.50 | 0.67 | 1.90 | 2.38 | at most 3 |
| worst duty error (%) | 0.58 | 0.69 | 0.65 | 0.25 | at most 1.5 |
| power from vdd_lo (mW) | 0.868 | 0.682 | 0.683 | 1.096 | |
| power of the LO inputs' charge at vdd (mW) | 0.285 | 0.227 | 0.227 | 0.349 | |
| LO tree (mW) | 1.153 | 0.910 | 0.910 | 1.445 | at most 0.8 at tt |
| charge from the three LO inputs per period (fC) | 122.9 | 109.0 | 108.9 | 137.0 | |

With nominal devices the three phases are identical, so the phase error reads zero. Of the 123 fC drawn from the LO inputs at tt, about 90 fC charges the three 25 fF routes. Before the bench placed the core (doc/notes/lo-drive-load.md) it loaded the buffer with schematic quads and 4 fF a drive, and read 32.4, 45.1, 47.9 and 26.2 ps and 0.792 mW from vdd_lo at tt.

## Edge rate against power

The edge limit is missed at ss_cold and ss_hot. At every sizing tried, the edge at ss_hot was 1.45 to 1.5 times the edge at tt, so 35 ps at ss_hot needs about 24 ps at tt. The points below come from scratch runs of the lo_drive deck at tt and ss_hot (schematic, nominal devices), all with the earlier load of schematic quads and 4 fF a drive, so every edge there is faster than the drawn core allows.

| sizing | power at tt (mW) | edge at tt (ps) | edge at ss_hot (ps) |
|---|---|---|---|
| first cut, unchanged | 1.56 | 23.9 | 35.4 |
| this topology, about 1.8 times the widths of a 0.83 mW sizing | 1.36 | 25.9 | 37.7 |
| this topology, about 1.4 times the same widths | 1.13 | 28.1 | 41.0 |
| first cut, every width times 0.65 | 1.10 | 27.1 | 40.5 |
| first cut, every width times 0.5 | 0.90 | 30.8 | 46.2 |
| this design | 0.79 | 32.4 | 47.9 |

At 0.8 mW the switched capacitance is spent on the outputs (two switch gates, 4 fF and the driver's own drains, about 15 fF each), the final driver gates and four internal nodes. Faster edges at ss_hot need lower fan-out on every stage, and the power rises with it. Meeting both 0.8 mW and 35 ps at ss_hot needs another circuit idea or a lighter switch, not a resize.

## Phase mismatch

The mismatch was estimated from 30 fixed-seed samples (seeds 1 to 30) of the lo_drive deck at tt with the kit's `mos_tt_mismatch` library, in scratch runs on the schematic. The phase of one drive has a sigma of 0.73 degree at 1932 MHz, taken as the spread of the b-a and c-a phase differences divided by the square root of two. The crossing skew has a sigma of 2.1 ps (worst 9.0 ps of the 90 pairs) and the duty error a sigma of 0.43% (worst 1.29%). The 0.5 degree target is missed. Roughly twice the gate area in the stages ahead of the final drivers would be needed, which costs power that the edge rate needs more. In the rejection budget 0.73 degree is an error of 1.3%, against the 5.8% rms that the 20 dB floor allows.
