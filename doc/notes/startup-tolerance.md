# Start-up transient stopping on a timestep

Symptom: the fast-ramp transient of the start-up bench stopped with "timestep too small" at ss_hot (on rf_p) and for 22 of 30 mismatch samples at ss_cold (on lo_a), about 0.7 us into the 1 us ramp.

Cause: the LO inputs are held through 100 ohm against 25 fF of route, a 2.5 ps time constant, while the LO buffer's inverters pass through their threshold during the ramp. With the default charge and current tolerances the solver could not settle those nodes. A shorter maximum step or rshunt did not help.

Fix: `.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13` in the start-up deck. Every corner and every sample then completes.
