# Start-up transient that did not start from zero

Symptom: the start-up bench's transient began with every node at its operating point, although the supplies were written as ramps from 0 V.

Cause: ngspice takes a source's DC value, not its value at time zero, for the operating point before a transient when the source has both. The bench gives the supplies a DC value so that its own `op` finds the conducting state.

Fix: the start-up transient runs with `uic`, so every node starts at 0 V and the supplies ramp from zero, while the separate `op` still gives the conducting reference.
