# Held-LO .ac at two frequencies

Symptom: the held-LO path gains were to be taken at 2 and 3 MHz from one `ac lin 2 2e6 3e6`, but the analysis returned a single row at 2 MHz, so the fundamental's gain would have been read past the end of the vector.

Cause: ngspice 45 gives one point for a linear sweep of two points.

Fix: the mismatch bench runs `ac lin 3 2e6 3e6` and takes the first point (2 MHz, the third harmonic's IF) and the last (3 MHz, the fundamental's IF).
