# Loop bench upset by its own hold network

Symptom: the servo loop measured a pole near 400 Hz where the gate network put it near 15 kHz, and the TIA outputs sat at 0.47 V in the loop bench.

Cause: the bench held the servo inputs at DC through 1 Gohm and 1 uF. The servo's gate current dropped 0.12 V across the 1 Gohm, and in the servo runs the 1 uF stayed on the TIA outputs.

Fix: the hold is 1 Mohm and 1 F, and both are altered away (1 mohm, 1e-18 F) for the servo runs.
