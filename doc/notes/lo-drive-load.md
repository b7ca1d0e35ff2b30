# LO edges judged on schematic quads

Symptom: the lo_drive bench read 47.9 ps edges at ss_hot with three schematic switch quads and 4 fF of route on each drive, while the drawn core adds about 4.9 fF of shielded LO channel to every drive.

Cause: the bench built its own load instead of placing the core, so the extraction never loaded the buffer there.

Fix: the bench places the whole top level, with every core port terminated as in the chain (RF pins on 225 ohm a side, trim at mid-code, the real LNAs, TIA and bias, 1 pF per IF side). On the merged extraction (`signoff sim signoff/polka_triplet.toml lo_drive --corner C`, commit 1399e12 and later) the slowest edge is 38.2 ps at tt, 55.7 ps at ss_cold, 58.8 ps at ss_hot and 30.8 ps at ff_hot, against 32.4, 45.1, 47.9 and 26.2 ps on the old load. Skew and duty stay inside their rows (2.50 ps and 0.69% at worst).
