# LO buffer at the skewed process corners

Symptom: at the crossed corners of `make crossed` (doc/crossed.md, extracted core and schematic LO buffer), the true/complement crossing skew reaches 3.9 ps at sf_tt, 4.7 ps at fs_tt, 6.0 ps at sf at 1.08 V and 85 C and 4.0 ps at fs at 1.32 V and -20 C, against the 3 ps of the lo_skew row, and the duty error reaches 1.77% at fs_tt against 1.5%. At the four locked corners, where NMOS and PMOS move together, the skew stays at or below 2.1 ps.

With the drawn core as the load (the lo_drive bench placing the top level, crossed run of `make crossed` at commit 5cac145 on the merged extraction) the skew reaches 5.5 ps at sf_tt, 5.9 ps at fs_tt, 8.1 ps at sf at 1.08 V and 85 C and 4.9 ps at fs at 1.32 V and -20 C, and the duty error 1.90% at fs_tt; at the four locked corners the skew stays at or below 2.5 ps.

Cause: the complement branch has an always-on pass gate where the true branch has an inverter. The pass gate's delay follows the weaker of its two devices, the inverter's its pull-up on one edge and its pull-down on the other, so the two branches track only while the NMOS and PMOS move together. The weak cross-coupled pair cannot pull back a few picoseconds without slowing the edges, which are already over their limit at the slow corners.

Fix: not made yet. The case is listed in signoff/pending (crossed_lo_skew). A branch pair that tracks at the skewed corners (two inverters against two inverters with a stronger coupling at the outputs) needs the edge-power trade of the lo_drive bench to be redone.
