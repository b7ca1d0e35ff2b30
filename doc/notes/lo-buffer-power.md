# LO buffer power against edge rate

Symptom: the buffer cannot meet both 1.6 mW and 35 ps edges at tt.

Cause: each output carries about 32 fF (two switch gates and 25 fF of route) and 10 fF of its own driver. A 35 ps edge needs a driver whose gate load is about that of its output, which forces a low fan-out all the way up the chain. Sized for power alone, the buffer draws 1.6 mW with 47 ps edges at tt (about 70 ps at ss_hot), 1.8 mW with 41 ps and 2.0 mW with 37 ps.

Fix, partial: the 2.0 mW point, which keeps ss_hot inside 60 ps and misses the tt edge by 2.6 ps. A shorter route to the quads (15 fF) gives 1.83 mW and 32 ps.
