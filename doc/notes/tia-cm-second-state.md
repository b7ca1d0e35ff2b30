# TIA common-mode loop: low margin and a second operating point

Symptom: the first CMFB steered the whole first-stage load through a 2.5x mirror and gave 45 degrees of common-mode phase margin at 20 MHz. A later fixed-share version held a second operating point at ss_cold with V_X at 0.40 V and both outputs at 17 mV.

Cause: the common-mode gain-bandwidth exceeded the differential one. With plain current-source loads, the output common mode returns through R_F to the input common mode and through the tail's output resistance to the first stage, a positive loop of gain about 7.

Fix: the first-stage PMOS loads are diode-connected in common mode only, through a pair of rhigh resistors, which cuts that loop to about 0.1. The CMFB steers only part of the load current. The common-mode phase margin is now 85 to 88 degrees, and transients started from both outputs at vss or at vdd return to one operating point.
