# Noise figure, attempt 1: switches sized at ss_hot

The first cut missed the 18 dB limit at every corner, with 19.86 dB at tt and 21.8 dB at ss_hot in its CI sign-off run on the schematic. Half of its output noise came from the switch channels, and R_on is highest and the devices hottest at ss_hot. The first attempt therefore widened the four NMOS of every quad from 0.67 um to 1 um at L = 0.13 um, for R_on near 1 kohm at ss_hot and about 720 ohm at tt. The LNA (48/0.13 um devices), the 4 pF coupling capacitors and the LO buffer stayed as in the first cut.

| corner | NF (dB) | first cut (dB) |
|---|---|---|
| tt | 20.36 | 19.86 |
| ss_hot | 21.85 | 21.8 |

The figures come from the noise bench on the schematic netlists (`signoff sim signoff/polka_triplet.toml noise`) on the design of commit 9affd72, which set the switches. Only tt and ss_hot were run.

The attempt fell short because the switch term was already close to its floor. With the IF nodes holding their charge, three quads give F of about 40 at 290 K and about 49 at 85 C for any R_on between about 500 ohm and 1.5 kohm (Noise budget, The switch floor), so a new width barely moves it. A lower R_on also lowers the pin voltage over the source EMF, which raises every LNA-side term referred to the source, and at tt the figure rose by 0.5 dB. The excess over the floor sat on the LNA side, mostly the PMOS flicker noise of the 0.13 um channels (26% of the output noise at tt in the first cut), and in the slow LO edges at ss_hot. The next attempt went after the LNA.
