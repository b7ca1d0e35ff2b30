# Open risers in the first core layout

Symptom: the first extraction of the core found 184 nets against the schematic's 86, with the PMOS amplifier drains and the bias blocks' supply cut off from their ports.

Cause: a net that runs in several channels is joined by a Metal3 riser in the left margin, and the riser crossed the ends of its Metal4 tracks without a via.

Fix: every crossing of a riser with a track of its own net gets a Via3 with its pads.
