# Trim step too small in the chain

Symptom: with legs sized for 5% of the PMOS current per code, the headroom bench showed a step of 1.1% of path gain at mid-code, against about 2.5%.

Cause: a code moves only the PMOS of one path, which is half of that path's g_m. The shared V_X then moves the NMOS currents of all three paths, so the other two paths follow by about a fifth of the step and the difference that the trim search acts on shrinks further.

Fix: legs of 11% of the current per code step (5 units fixed plus 1, 2 and 4). The effective step at tt is now 2.4% at mid-code, 3.2% at code 0 and 2.2% at code 7, and 2.3 to 2.5% at mid-code over the corners (doc/headroom.md).

Later the step had grown to 2.8 to 3.4% at mid-code over the corners (3.1% at tt), after other changes to the LNA and its capacitors. The legs went to a unit of 1.9 um by 1 um with 12.2 um fixed, so code 4 still gives 2.75 times the reference and a step moves the current by 9.6%. The headroom bench on the extracted core now gives 2.6% at mid-code at tt (3.2% at code 0, 2.4% at code 6) and 2.3 to 2.9% at mid-code over the corners (doc/headroom.md).
