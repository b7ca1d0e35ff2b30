# LO buffer: slow pass-gate branch and skew over corners

Symptom: the first sizing (input inverter 2/4 um, pass gate 1/1 um, drivers 3/6 um) gave 52 to 55 ps edges, 46.6% duty on the complement output and -10 ps of skew. Sized at tt alone, the skew then moved from -4.7 ps at ss_cold to +3.6 ps at ff_hot.

Cause: the input inverter drove the complement inverter through the pass gate alone, so the pass-gate node had 140 ps edges. The two branches matched only by cancelling unequal stage delays, and the pass gate slows more at 1.08 V and in the cold, because both its devices have only about vdd/2 of drive at mid-swing.

Fix: a larger input inverter, a wide pass-gate PMOS (it carries the rising edge), and both branches sized together at tt, ss_cold and ff_hot. A stronger cross-coupled pair was tried and moved the skew by less than 0.5 ps for 3 ps of edge and 0.13 mW, so the pair stays weak.
