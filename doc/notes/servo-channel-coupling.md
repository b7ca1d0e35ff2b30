# Servo loop margin lost to one long triode device

Symptom: the DC servo loop showed 28 degrees of phase margin at ff_hot, its gain flattening near 0.9 from 0.3 to 3 MHz instead of falling.

Cause: the servo resistor was one PMOS of 75 um length. A compact model lumps its channel charge between the two ends, which couples them by about 26 fF, a path that a real distributed channel does not have.

Fix: five series segments of 15 um. The floor is gone. With the later TIA changes the servo margin is 72 degrees at ff_hot and 90 at tt (`signoff sim` of tia_loop at the four corners, schematic).
