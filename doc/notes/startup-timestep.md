# Start-up transient stalled at a 2 us largest step

Symptom: in the CI run of commit 8589545, mismatch sample 5 of the start-up bench at ss_cold stopped 48 us into the 100 us ramp with a timestep too small, so lna_startup_mismatch had no value for it. The 1 us ramp of the same sample, and every other sample and corner, ran through.

Cause: the merged extraction and the redrawn core gave a new set of mismatch draws, and for this one the simulator stepped 2 us over an edge of the supply ramp near 0.5 V and could not recover. Neither a smaller gmin nor the tolerances of the bench moved it.

Fix: the transients take a 1 us largest step. On sample 5 the LNA error 100 us after the slow ramp reads 0.0101% at 1 us and at 0.5 us, and the run takes 9.9 s against 14.4 s at 0.5 us.
