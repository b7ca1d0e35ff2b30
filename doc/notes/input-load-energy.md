# LO input load read from energy

Symptom: the input load of the LO buffer read 4 fF from the energy drawn from the LO source, against 12 fF by other means.

Cause: the source voltage ramps during the edge, so the energy does not scale as C V^2 / 2.

Fix: the load is taken as the charge drawn per period divided by vdd.
