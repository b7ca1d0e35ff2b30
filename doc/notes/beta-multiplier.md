# Beta multiplier supply sensitivity and spread

Symptom: at L = 2 um the reference current moved by 20% over 1.08 to 1.32 V. A strong-inversion first cut spread from 13 to 34 uA over the corners.

Cause: drain-induced barrier lowering of the short pair in weak inversion, and the mobility and threshold spread of strong inversion.

Fix: an 8 um channel pair in weak to moderate inversion. The current moves about 3% over the supply range and spans 6.9 to 15 uA over the corners (ss_cold to ff_hot).
