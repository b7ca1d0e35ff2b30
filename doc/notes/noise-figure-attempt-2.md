# Noise figure, attempt 2: LNA for flicker noise

The second attempt kept the 1 um switches and rebuilt the IF-LNA for flicker noise at 2 MHz. The PMOS became 256/0.5 um and the NMOS 24/0.5 um, and both ran at twice the first cut's current. Long, large gates lower the flicker corner, and the IF-node capacitance they add costs little once the node holds its charge. The coupling capacitors grew to 9.6 pF to keep their divider with the gates small, and the triode bias devices were shortened so that the self-bias time constant stayed within the start-up row. The DC servo got a pole of its own. The LO buffer was the first cut's, on the short routes to the quads.

| corner | NF (dB) |
|---|---|
| tt | 18.52 |
| ss_cold | 17.84 |
| ss_hot | 19.46 |
| ff_hot | 19.32 |

The figures come from the noise bench on the schematic netlists (`signoff sim signoff/polka_triplet.toml noise` at the four corners), run after the LNA commit (3fd04d6).

The row was met at ss_cold only, and missed by 0.5 dB at tt and 1.3 to 1.5 dB at the hot corners. With the switch term near its floor (Noise budget, The switch floor), the rest had to come from the LNA side, and neither lever was left. The NMOS gate could not grow further, because its gate leakage through the triode feed pulls V_X and the TIA tail down (LNA NMOS gate leakage and V_X), and more LNA current was not available inside the 4 mW total. These figures also rest on the first cut's LO buffer, whose fast edges (35.4 ps at ss_hot on this load) cost about 1.56 mW at tt (LO buffer beside the quads, Edge rate against power), about twice the 0.8 mW that the whole LO tree is allowed. The next attempt cut the LO buffer to its budget.
