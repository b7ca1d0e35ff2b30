# LO buffer: pass gate ahead of the final driver

Symptom: a two-stage split, with the pass gate feeding the true final driver and one inverter ahead of the complement driver, gave 50 to 58 ps edges and 14 to 27 ps of skew at ss_hot in the lo_drive bench (schematic), at 0.6 to 0.8 mW at tt. The input inverter's output had 57 to 75 ps edges even at the largest input inverter the 20 fF limit allows.

Cause: both devices of an always-on pass gate add their full channel capacitance to the nodes on either side, and behind the pass gate's resistance sat the gate of the final driver. The input inverter therefore drove about twice its own input capacitance, and the true side lagged the complement side at every corner.

Fix: the three-stage arrangement of the first cut is kept. The pass gate stands in for the first true inverter and drives only the complement inverter, so both branches are three stages deep and track over corners.
