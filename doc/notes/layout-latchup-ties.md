# Latch-up ties along the rows

Symptom: the first DRC run of the core reported LU.a and LU.b, diffusion more than 20 um from a well or substrate tie, in the amplifier rows and in the rows of long triode devices.

Cause: the rows had a tie at each end only, and a 70 um triode device puts its drain far from the tie at its source end.

Fix: a row now gets a tie wherever 14 um of devices have passed since the last one, so a long device sits between two ties. The amplifier rows place theirs between every pair of halves, in the same A B C C B A symmetry as the halves.
