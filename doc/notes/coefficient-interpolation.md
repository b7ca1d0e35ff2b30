# Drive interpolation in the conversion coefficient

Symptom: with the drives interpolated linearly between the simulator's points, the rejection bench's tests read a drive's phase up to 0.003 degree off at the fundamental (0.009 degree at the third) on an uneven grid of 2 to 6 ps, which moved a rejection of 34 dB by up to 0.07 dB.

Cause: the coefficient integrates the switch conductance over a fine grid of the period, 4096 points, and a straight line between points up to 6 ps apart moves each drive's crossing of the switch threshold by a few hundredths of a picosecond. A finer integration grid did not help, because the error lies in the drive's shape between the points.

Fix: each drive is read by the cubic through the four simulator points around each instant, as the crossings are. The phase error fell to 0.0006 degree at the fundamental and 0.002 degree at the third on the same grid.
