# Noise budget

The noise figure is an estimate, referred to the 450 ohm source: .noise with the LO held gives the noise of every device at the IF output, the source's own share is replaced by its time-varying share (the third harmonic's two sidebands and the folded odd multiples of three, 1.23 units of F), and the gain from the source EMF comes from a transient of the same bench with the LO running. The limit of 18 dB is F = 63.1, so every device together may add 61.9 units.

## The switch floor

With the IF nodes holding their charge, the available conversion gain of the three quads is about 3 (0.212 p)^2 R_S / (2 R_on), with p the pin over EMF. Counting both sidebands, the switches alone give F of about 40 at 290 K, flat from about 500 ohm to 1.5 kohm, so about 35 at -20 C, 41 at 27 C and 49 at 85 C. Finite LO edges lower the third-harmonic conversion and raise every device term by the same factor, the edge factor.

## Budget by corner

Units of F, from the noise bench on the schematic netlists with the 0.8 mW LO buffer (run of `signoff sim signoff/polka_triplet.toml noise --corner tt,ss_cold,ss_hot,ff_hot` at the commit that added that buffer). The switch term is the switches' share of the output noise times the devices' total, the LNA side all the rest. Pin over EMF comes from the chain bench of the same run, fitted from its data after the run because its post step stopped on a supply measure printed twice (since mended), and the LO edge from the lo_drive bench.

| corner | NF (dB) | F | switch term | switch floor | LNA side | pin over EMF | R_on (ohm) | LO edge (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 18.52 | 71.1 | 42.9 | 41 | 27.0 | 0.536 | 699 | 32 |
| ss_cold | 18.26 | 66.9 | 43.0 | 35 | 22.7 | 0.595 | 860 | 45 |
| ss_hot | 19.96 | 99.2 | 67.2 | 49 | 30.8 | 0.627 | 993 | 48 |
| ff_hot | 19.45 | 88.1 | 52.7 | 49 | 34.2 | 0.523 | 694 | 26 |

At the fast corners the switch term lies within 7% of its floor. At the slow corners it lies 23% (ss_cold) and 36% (ss_hot) above it. The loading run (doc/loading.md, `make loading`, schematic) measures the edge factor directly: with the 48 ps edges at ss_hot the IF voltage over EMF lies 0.9 to 1.0 dB below the charge-holding formula in all three loadings, against 0.1 dB at tt, so every device term at ss_hot is about 1 dB higher than faster edges would make it. The LNA side splits, at tt, into the amplifying devices' channel noise (12.4 units), the NMOS flicker noise (6.4), the PMOS flicker noise (3.1), the triode bias devices (4.2) and the TIA (0.8).

For 18 dB at ss_hot, the switches at their floor (49 units, which needs edges as fast as at tt) leave 12.5 units for the LNA side, against 30.8 today and about 22.6 with the edge factor taken out. At ff_hot the switches already take 52.7 units, which leaves 9.2. Both need the LNA side to fall by half or more: the channel term with about twice the LNA current, which the 4 mW total at tt cannot give beside the LO buffer, and the NMOS flicker term with a larger NMOS gate, whose leakage through the triode bias pulls V_X and the TIA tail down (doc/notes/gate-leakage-vx.md). The LO edges at ss_hot cost about 1.5 mW in every buffer sizing tried (doc/notes/lo-buffer-floorplan.md). The row is therefore out of reach at ss_hot and ff_hot with this architecture inside the power limit, and it misses at tt by 0.5 dB.

## Attempts

| attempt | change | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|---|
| first cut | switches 0.67 um, LNA 48/0.13 um, 4 pF coupling | 19.86 | | 21.8 | | first cut's CI sign-off (schematic) |
| 1 | switches 1 um, sized at ss_hot | 20.36 | | 21.85 | | noise bench at the commit that set the switches (schematic) |
| 2 | LNA PMOS 256/0.5 um and NMOS 24/0.5 um at twice the current, 9.6 pF coupling capacitors, triode bias shortened, servo with its own pole, first-cut LO buffer on the short routes | 18.52 | 17.84 | 19.46 | 19.32 | noise bench after the LNA commit (schematic) |
| 3 | the 0.8 mW LO buffer | 18.52 | 18.26 | 19.96 | 19.45 | the run of the table above (schematic) |

doc/noise_map.md maps the design of attempt 3 against the switch width and the LNA's gate geometry at tt and ss_hot. No single change there reaches 18 dB: 0.8 um switches or a 48 um NMOS gain 0.2 to 0.3 dB at tt and under 0.3 dB at ss_hot, a 384 um PMOS 0.1 dB, and the first cut's short PMOS loses 2.2 dB. The figures of the extracted core are in the datasheet.

## Checking the estimate

The estimate was checked once against a transient with seeded noise sources of 4kTR in series with the source and with each switch channel (eight draws at tt, ten 1 us windows), which read the source and switch noise 0.5 dB below the estimate's terms with a standard error of 1 dB. That check is not kept in the project as a make target yet, and it has not been repeated at ss_hot.
