# Noise figure, attempt 3: the 0.8 mW LO buffer

The third attempt replaced the first cut's LO buffer with one sized for 0.8 mW, the budget of the whole LO tree in the lo_budget row. One phase is a subcircuit placed three times, and its final drivers stand beside their own quad, so that the long routes carry the LO phases to the input inverters instead of the drives to the switch gates (LO buffer beside the quads). The switches and the LNA stayed as in attempt 2.

| corner | schematic (dB) | extracted, a device per finger (dB) | extracted, merged by finger (dB) |
|---|---|---|---|
| tt | 18.52 | 18.78 | 18.75 |
| ss_cold | 18.26 | 19.00 | 18.97 |
| ss_hot | 19.96 | 20.71 | 20.69 |
| ff_hot | 19.45 | 19.71 | 19.69 |

The schematic column comes from the noise bench on the schematic netlists (`signoff sim signoff/polka_triplet.toml noise --corner tt,ss_cold,ss_hot,ff_hot`) on the design of commit fc6ff19, which added the buffer. The first extracted column comes from the CI sign-off run on the core with its shielded LO tracks (commit 4ac0fe1), extracted with a device for every finger. The last column comes from the CI run of commit 843f473, on the present drawing with its extraction merged by finger. The LO buffer, TIA and bias are schematic in every column.

The buffer's slower edges cost 0.4 to 0.5 dB at the slow corners against attempt 2, and the drawn core, as the buffer's load, slows them further (58.8 ps at ss_hot against the 35 ps of the lo_edge row, lo_drive bench in the CI run of commit 843f473). By device group the schematic run puts the switch term at 42.9 units of F at tt against a floor of 41, and at 67.2 units at ss_hot against 49, where the edge factor of the 48 ps edges adds about 1 dB to every device term. The LNA side takes 27.0 units at tt and 30.8 at ss_hot (Noise budget, Budget by corner).

For 18 dB at ss_hot the switches at their floor, with edges as fast as at tt, leave 12.5 units for the LNA side, and at ff_hot the switches already leave 9.2. The LNA side would have to fall by half or more. That needs about twice the LNA current, which the 4 mW total at tt cannot give beside an LO tree that already takes 1.17 mW of the chain's 3.75 mW, and LO edges of 35 ps at ss_hot, which cost about 1.5 mW of buffer in every sizing tried. The noise map (`make noise-map`) shows that no single change of the switch width or the LNA gate geometry reaches 18 dB. The row is therefore out of reach with this architecture inside the power limit, and it stays printed as unmet with these figures.
