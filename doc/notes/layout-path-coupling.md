# Coupling between the paths in the drawn core

Symptom: with the extracted core, the chain bench read a nominal rejection of 42.4 dB at tt and 39.1 dB at ss_hot, against 57.6 dB on the schematic. The held-LO core_paths bench showed only 0.3 to 0.4% of path gain spread, and the mismatch model did not see the loss at all. Summed over the extraction (`python3 -m measure.coupling`), paths a and b shared 271 fF and paths b and c 279 fF, while paths a and c shared 23 fF.

Cause: the six IF nets were lengthened to their longest member, and their tracks and risers lay side by side in name order. That put if_ap beside if_bn and if_bp beside if_cn, with about 185 fF each. The gate nets and the riser margin followed the same order, adding 22 to 28 fF between the gate nets of neighbouring paths. Three-phase cancellation holds only when every pair of paths couples alike, and here path c and path a hardly coupled at all.

Fix: the drawing script keeps the nets of each path in one group, with a vss shield track between groups and on both sides of each path's group, in every channel. The riser margin is ordered the same way, with vertical vss shields between the groups, and vss takes the leftmost riser so that it can feed every shield track. IF nets are no longer lengthened. The gate nets are matched in length within each kind (NMOS and PMOS gates), and they stay spaced from their neighbours. With these changes alone the pairs a-b and b-c still shared 36 fF against 3.5 fF for c-a, because neighbouring coupling capacitors face each other across 1.2 um: about 8 fF between their top plates (IF nets) and 3.7 fF between their bottom plates (gate nets). A vss wall of Metal5 and TopMetal1, as high as the capacitors, now stands between every two capacitors in both rows. The extraction then gives 3.0 to 3.5 fF for each pair of paths (doc/layout.md), and the core's path gain spread fell from 0.33 to 0.40% to under 0.01%.
