# LO tree power left out the LO inputs

Symptom: the chain printed 0.88 mW for the LO buffers and 3.44 mW in all at tt, while the three LO inputs drew 125 fC a period that no figure counted.

Cause: when the final drivers moved beside their quads, the 125 um routes moved to the LO inputs. Their charge, and that of the input inverters' gates, is paid by whatever drives the inputs, which is not vdd_lo.

Fix: the chain and lo_drive benches print lo_input_mw, the charge delivered by the three LO sources per period times vdd and f_LO, and count it in lo_power_mw and, for the chain, in power_mw. The chain at tt on the merged extraction of the drawing with shielded paths (`signoff sim signoff/polka_triplet.toml chain --corner tt`, commit 1399e12) reads 0.883 mW of buffer supply and 0.290 mW of LO inputs, 1.173 mW of LO tree in 3.748 mW, 31%.
