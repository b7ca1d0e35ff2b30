# Start-up sense device and what a ramp can show

Symptom: in a wider-core variant the start-up sense device could not pull its node low at ngate of 0.15 V, and the injection device leaked into the core, adding 20% to the current. Separately, with the injection device removed, the core still started during a 1 us supply ramp at all four corners.

Cause: the sense device was too weak at the lowest ngate. A ramp couples enough charge and leakage into the core to start it without help.

Fix: the sense device stays strong at ngate of about 0.3 V. A planted start-up fault must be judged from a held-off state at tt or ss_cold, where a core without start-up stays below 0.5 mV across its resistor; a ramp alone does not catch it.
