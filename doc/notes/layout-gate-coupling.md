# Coupling between the LNA gate nets

Symptom: the first drawn core, with the 4 pF coupling capacitors, gave a path gain spread of 1.9% at tt on the extraction (core_paths bench), against 0% on the schematic. The extraction held 150 to 165 fF between the two gate nets of each path and up to 136 fF between gate nets of different paths.

Cause: every gate net ran in the channels at the track pitch of 0.5 um, and the nets that were short had been lengthened to match the longest, so that twelve parallel tracks ran for about 600 um.

Fix: the capacitor rows now face the amplifier rows that they feed, so a gate net reaches its amplifier halves within one channel. Gate nets get an empty track and riser slot on each side and are never lengthened. Only the LO and IF nets are matched in length. With the 9.6 pF capacitors of the current sizes, the spread is 0.35 to 0.41% over the corners. The two changes were made together, so the share of each in the improvement is not known.
