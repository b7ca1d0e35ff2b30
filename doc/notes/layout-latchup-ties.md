# Latch-up ties along the rows

Symptom: the first DRC run of the core reported LU.a and LU.b, diffusion more than 20 um from a well or substrate tie, in the amplifier rows and in the rows of long triode devices.

Cause: the rows had a tie at each end only, and a 70 um triode device puts its drain far from the tie at its source end.

Fix: a row now gets a tie wherever 14 um of devices have passed since the last one, so a long device sits between two ties. The amplifier rows place theirs between every pair of halves, in the same A B C C B A symmetry as the halves.

## Long devices between two ties

Symptom: parts of the 40 um servo segments lay up to 21.1 um from the nearest substrate tie, over the rule's 20 um (the drawing of commit bd9b7e7, every n+ diffusion sampled in straight distance by a one-off script, not committed). The kit's KLayout deck did not report it, because its LU.b flags only an n+ diffusion that no grown tie touches at all, and a grown tie touches each segment near its ends.

Cause: a tie at each end of a device leaves its middle half its length away, and the two ties of a 40.7 um diffusion stand 1.2 um beyond its ends.

Fix: a device whose diffusion reaches more than 14 um from both its ends (the servo segments and the gate feed) carries a tie of its own just below the middle of its gate. Before it writes the GDS, the script now grows every tie by 20 um and refuses a drawing that leaves any part of n+ diffusion outside the n-well uncovered (Core layout, section Latch-up). On the drawing of commit d2e8783, by the same sampling, the farthest part lies 11.3 um from a tie.
