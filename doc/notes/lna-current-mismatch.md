# LNA current mismatch through R_F

Symptom: the first whole-circuit mismatch run (offset bench, 30 samples at tt, LO held) gave a differential output offset of 209 mV sigma, against 60 mV budgeted.

Cause: with common-mode-only self-bias, nothing sets each inverter's own DC balance. The PMOS and NMOS currents of the two sides of every path mismatch by 2 to 3% (48 um by 0.13 um devices at 180 uA), and the difference flows through R_F. Twelve such devices give about 17 uA of differential current, or 140 mV at the output, before the TIA's own offset.

Fix: a differential DC servo. Each NMOS gate also sees the opposite TIA output through a PMOS triode device of about ten times the resistance of its path from the midpoint. The offset falls to 24 mV sigma at tt and 35 mV at ss_cold (doc/offset.md, schematic). The servo's DC loop gain spreads from about 1 at ss_cold to 6.6 at ff_hot, with crossovers of 4.5 to 123 kHz (`signoff sim` of tia_loop, schematic), so the 2 MHz signal is untouched but the low subcarriers are not (design review case S1).
