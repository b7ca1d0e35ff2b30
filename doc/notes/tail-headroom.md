# TIA tail headroom at ff_hot

Symptom: the tail of the TIA's NMOS input pair kept 34 mV of V_DS - V_DSsat at ff_hot, against 50 mV required by the headroom row.

Cause: V_X is lowest at ff_hot (about 0.37 V), the DC servo lifts the LNA gates toward the output common mode and pulls V_X down another 20 mV, and the tail mirror ran at a current density that needed 0.18 V of V_DSsat.

Fix: every NMOS mirror on the TIA's reference went from 2 um channels to 0.5 um channels at 1.5 times the width, so the reference diode and the tail run at a sixth of the current density. The tail now keeps 53 mV at ff_hot (doc/headroom.md). The margin is thin, and a later cut should raise V_X at ff_hot.
