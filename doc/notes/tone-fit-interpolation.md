# Tone fit on resampled data

Symptom: a tone fit on a uniform 1/20-period grid aliased the LO ripple onto the IF tones (1.2% error with 20 mV of 1932 MHz ripple), and interpolating a 5.8 GHz tone sampled every 20 ps read it about 4% low.

Cause: linear interpolation between the simulator's points.

Fix: the fit uses the simulator's own time points, each weighted by the time it stands for, and refuses data coarser than 1/8 of the highest tone's period.
