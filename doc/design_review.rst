Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below was worked through as a concrete failing case at the worst corner. The table keeps the
case, its severity, the fix that the design carries (or the reason for none) and the test or
run that covers it. Results of the runs named here are in the datasheet and in the recorded
run tables of this folder.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With small switches and about 1 pF on each IF node, the three quads load the 450 ohm
       source to about a quarter of its EMF. A noise figure referred to the pins hides the loss.
     - serious
     - The noise figure is referred to the source EMF, with the gain from a transient in the
       same bench. The LNA gate load stays at or below 150 fF per side. R_on starts near
       400 ohm and is mapped against the noise figure.
     - ``chain`` prints pin over EMF and IF over EMF. ``make loading`` runs the chain three
       ways against the loading formula. ``make noise-map`` maps the noise figure against
       R_on and the added IF-node capacitance.
   * - R2
     - A current-source header above the LNA leaves no headroom at ss_cold, so its current
       and the trim collapse.
     - serious
     - No header. The LNA PMOS is the biased current source and amplifies through its own
       coupling capacitor. The TIA input pair is NMOS (case C4).
     - ``headroom`` at ss_cold prints V_DS - V_DSsat of the current sources of the LNAs, the
       TIA and the bias outputs, and the trim step at codes 0, 4 and 7 (``make headroom``).
       ``chain`` at ss_cold.
   * - R3
     - Per-side triode feedback makes each LNA a diode at DC and multiplies the TIA offset by
       about 120.
     - serious
     - Common-mode-only self-bias: triode devices from both summing nodes to a midpoint, and
       from the midpoint to the NMOS gates. TIA input devices of 100 um2.
     - ``offset``, 30 fixed-seed mismatch samples of the whole circuit with the LO held, at
       tt and ss_cold, judged against a 60 mV sigma by the project row ``output_offset``
       (``make offset``).
   * - R4
     - A lone-LNA bench misstates the path gain and the trim step, because all NMOS gates
       share V_X.
     - moderate
     - Path gains and the trim step are taken with all three LNAs on the TIA, from three held
       LO states that give each path's gain apart.
     - ``headroom`` prints each path's own step, the step it causes in the other two paths,
       and their difference, which is what the trim search moves.
   * - R5
     - The fundamental mode loads the source less than the third, so a per-path model reports
       rejection up to 3 dB too good.
     - moderate
     - Rejection is referred to the source EMF on transistors. The model (not built yet)
       takes each band's loading from the chain.
     - ``chain.rejection_db`` at every corner. The model comparison is pending.
   * - R6
     - With 4 um switches and long LO routes the LO buffers exceed 1.6 mW.
     - moderate
     - Switches of 1.7 um and a final driver at each quad.
     - ``chain`` prints ``lo_power_mw`` at every corner.
   * - R7
     - Fault reruns and mismatch transients push CI past its time.
     - moderate
     - Faults aim at short benches. The mismatch row is built from block benches in the model.
     - The CI log prints each bench's CPU time and the whole sign-off time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A bias core stuck at leakage reads as settled when the start-up error is taken against
       the end of the same transient.
     - serious
     - The start-up bench takes its reference from the conducting operating point at the
       same corner, and fails the run when the ramped circuit ends more than 2% away.
     - ``startup.bias_error_pct`` and ``startup.lna_error_pct`` against ``.op``. The planted
       start-up fault (not built yet) must start from a held-off state at tt or ss_cold,
       because a ramp alone starts a bias core with no start-up device at some corners.
   * - C2
     - The trim search can read the IF amplitude before a code change has settled through
       the 12 us self-bias time constant.
     - moderate
     - The trim search (not built yet) waits at least 100 us after each code change, and the
       model's code-to-gain response carries the self-bias time constant.
     - Pending with the trim search and the model.
   * - C3
     - The noise budget omits the LO-edge loss and the hot corner, and the noise figure
       exceeds 18 dB with them.
     - serious
     - Held. The noise figure is the row with the least margin and is mapped on transistors
       at every corner.
     - ``noise.nf_db`` at every corner, ``make noise-map``. The row is pending.
   * - C4
     - With a short-channel LNA NMOS, V_X leaves no room for a PMOS TIA input pair at
       ss_cold.
     - serious
     - The TIA input pair is NMOS, 100 um by 1 um per device.
     - ``headroom`` prints the TIA tail margin at every corner.
