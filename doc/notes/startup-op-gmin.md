# Start-up operating point on a singular matrix

Symptom: after the servo segments and the gate feed were given their own substrate ties, the start-up bench stopped at ff_hot with "the operating point did not converge: startup.log says 'singular matrix'". The log named the TIA's node zero_n and then reported that dynamic gmin stepping had completed.

Cause: at ff_hot the Newton solve from every node at zero never converged, before the change as well. ngspice then went on to gmin stepping, which converged, and the log said only that gmin stepping had started and completed. The ties and their vss stubs change the extracted core a little, and with it the Newton steps, so that the first solve now ends on a singular matrix. zero_n reaches DC only through the rppd resistor Rzn. The measurement refuses any log that holds "singular matrix", because ngspice can fall back after a failed operating point and carry on as if it had converged.

Fix: the start-up deck sets `.option noopiter`, so that every operating point is found by gmin stepping from the start. At ff_hot the reference current is 15.1424 uA either way, the same as the drawing before the change gave (`signoff sim signoff/polka_triplet.toml startup --corner ff_hot` on the drawings of commits bd9b7e7 and 0ff5dd2: the core from its merged extraction, the LO buffer, TIA and bias from their schematics). The transient starts with `uic`, so the option does not touch it. A failed stepping still prints "stepping failed", which the measurement still refuses.
