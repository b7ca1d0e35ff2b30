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
       same bench. The LNA gate load stays at or below 150 fF per side. R_on was mapped from
       200 to 1000 ohm, and the first cut takes the best point, about 1 kohm (0.67 um switches).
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
       from the midpoint to the NMOS gates. TIA input devices of 100 um2. The first mismatch
       run then showed 209 mV sigma from the inverters' own current mismatch through R_F, so
       each NMOS gate also takes a differential DC servo from the opposite TIA output (case S1).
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
     - Switches of 0.67 um and a final driver at each quad. The buffers still take 1.94 mW
       at tt for edges near 35 ps, so the 1.6 mW budget is not met, while the total stays
       under 4 mW (3.80 mW).
     - ``chain`` prints ``lo_power_mw`` and ``power_mw``.
   * - R7
     - Fault reruns and mismatch transients push CI past its time.
     - moderate
     - Faults aim at short benches. The mismatch row is built from block benches in the model.
       The chain bench alone takes 17 to 20 minutes of one thread per corner, because the
       2 and 3 MHz tones need a 1.05 us fit. The whole sign-off takes 24 minutes on 8 cores.
     - The CI log prints each bench's time and the whole sign-off time.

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
       same corner. A run whose start-up errors read settled while the circuit ends more than
       2% away from that reference fails, since it never reaches it; a core that never starts
       reads 100% off and fails the rows on its own figures (doc/notes/ci-time.md).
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

Review of the DC servo and the PMOS gate bias
---------------------------------------------

The differential DC servo in the IF-LNAs and the paired triode devices of the PMOS gate bias
changed the plan, so they were reviewed in the same way, with short simulations of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The servo loop crosses over between 12 and 180 kHz over the corners, with its loop gain
       spread from 3 to 13 by the PMOS triode resistance. With the LO held, the gain relative
       to 2 MHz peaks by up to 6 dB near 355 kHz at ff_hot and falls by 5 dB at 125 kHz, inside
       the band of the 802.11ba subcarriers (0.125 to 3.875 MHz). No row sees it.
     - moderate
     - Open. A pole of its own in the servo path with a fast start-up path, or a servo
       resistance that tracks the midpoint path. A 20 pF pole alone flattened the band but
       failed the 2% start-up row for the worst mismatch sample at ss_cold.
     - ``tia_loop`` prints the servo margin. A subcarrier-response bench is pending.
   * - S2
     - The servo lifts the NMOS gates above V_X toward the output common mode, so V_X falls by
       20 mV and the TIA tail kept only 34 mV of V_DS - V_DSsat at ff_hot.
     - moderate
     - The TIA's bias mirrors moved from 2 um to 0.5 um channels and 1.5 times the width,
       which cuts their current density by six. The tail keeps 53 mV at ff_hot, the least
       margin of any current source, and 79 mV or more at the other corners.
     - ``headroom`` at every corner, judged by the project row ``headroom`` (at least 50 mV).
   * - S3
     - The headroom bench read the PMOS of side n as the LNA NMOS, so the NMOS margin was never
       checked.
     - minor
     - The bench reads the NMOS.
     - ``headroom``.
   * - S4
     - The PMOS gate bias through a PMOS triode device alone left the PMOS gates near 0 V for
       over 300 us after a ramp at ss_cold, every inverter at 1.4 mA.
     - serious
     - An NMOS triode device in parallel. Checked sound: 0.95 to 2.2 Mohm over the corners,
       settled within 0.02% by 100 us at every corner and within 0.5% for the worst mismatch
       sample at ss_cold.
     - ``startup.lna_error_pct`` at every corner.

Review of the first cut
-----------------------

The first cut was reviewed with CI re-run on a clean clone, the LO drives and IF nodes looked at
in a short transient, the output noise broken down by device, and the noise estimate checked once
against a transient with seeded noise sources.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The noise figure misses 18 dB at every corner (19.9 dB at tt, 21.8 dB at ss_hot), and
       half of the output noise is the switches, a quarter the LNA PMOS flicker noise of
       0.13 um channels.
     - serious
     - The 150 fF gate rule is withdrawn. The LNA devices are long (0.5 um) and large
       (PMOS 256 um, 128 um2), with 9.6 pF coupling capacitors and triode devices shortened
       to keep their time constant. The switches are sized at ss_hot (1 um). The row still
       misses at ss_hot and ff_hot and stays pending with its analysis (doc/noise_budget.md).
     - ``noise`` prints each device group's share at every corner. The attempts are in
       doc/noise_budget.md and ``make noise-map``. ``make noise-check`` checks the estimate's
       source and switch terms against a transient with seeded 4kTR sources at tt and ss_hot,
       four draws a corner on the schematic (doc/noise_check.md): the transient reads 1.5 dB
       (tt) and 0.7 dB (ss_hot) under the hold-weighted estimate, with standard errors of
       1.0 dB. That is within the scatter of four draws (case H8), so the transient shows
       no sign that the LO-held estimate flatters the noise figure, and no more than that.
   * - F2
     - The LO buffers take 1.94 mW of 3.80 mW, mostly the 125 um routes estimated between the
       final drivers and their quads.
     - serious
     - One phase is a subcircuit placed three times, its final drivers beside their quads on
       a 20 um route, the long routes moved to the LO inputs, the taper sized for the real
       load.
     - ``chain.lo_power_mw`` against the project row ``lo_budget`` (at most 0.8 mW at tt),
       ``chain.lo_charge_fc``, and the ``lo_drive`` bench's edge, skew and duty rows at every
       corner.
   * - F3
     - The DC servo peaks the LO-held response by up to 6 dB near 355 kHz at ff_hot and dips
       it by 5 dB at 125 kHz, inside the subcarriers.
     - moderate
     - The servo is a chain of NMOS triode segments, like the midpoint path, so that its loop
       gain holds near 4 over the corners, with a differential capacitor of its own halfway
       along. It crosses over between 7 and 18 kHz.
     - ``subcarriers`` with the project row ``subcarrier_flatness`` (at most 3 dB) at every
       corner, ``tia_loop`` prints the servo loop, and ``lna_startup_mismatch`` holds the
       start-up row over 30 mismatch samples at ss_cold.
   * - F4
     - The start-up reference could itself sit at zero current, and a 1 us ramp starts the
       bias core even with no start-up device.
     - moderate
     - The bench prints the bias core's current at the operating point, fails when the
       operating point did not converge, and runs a 100 us ramp beside the 1 us one.
     - The project row ``bias_reference`` (5 to 20 uA) and both ramps in ``bias_startup`` and
       ``lna_startup``. The planted fault ``bias_startup_pullup`` (the start-up pull-up's
       gate on vdd) must fail ``bias_startup``.
   * - F5
     - The conversion gain kept 0.55 dB at ss_cold and the TIA tail 3 mV over the headroom
       row at ff_hot, ahead of extraction.
     - moderate
     - The LNAs take the power that the LO buffer handed back, and the TIA pair is 200 um
       wide. See G3 for the tail.
     - ``chain`` and ``headroom`` at every corner, on the extracted core.
   * - F6
     - One LO phase was written three times, so a resize could miss one phase.
     - minor
     - ``lo_phase`` is one subcircuit placed three times.
     - The ``mismatch`` bench reads the three drives' phases. The planted fault
       ``lo_phase_route`` must fail the rejection row.
   * - F7
     - CI time after extraction, with the chain bench alone at 17 to 20 minutes a corner.
     - moderate
     - The chain's fundamental tone moved to a 3.25 MHz IF, so that every IF tone lies
       1.25 MHz from the others. The tone fits take in the IF nodes' settling as one decaying
       term, so the chain is fitted from 0.05 to 0.55 us (0.62 beats of the closest tones, least
       squares) and the noise bench's gain from 0.05 to 0.3 us; s11 is fitted with the mixer's
       image over 0.05 us. The mismatch bench starts its operating points from one solved first,
       the start-up transients take a 2 us largest step, and each amplifier row's dummies are one
       finger (doc/notes/ci-time.md). Faults aim at short benches.
     - The CI log prints each bench's time and the whole sign-off time; the README records
       them.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Slow LO edges at ss_hot lower the conversion and raise every device term, so the switches
       alone give about 18.5 dB there.
     - serious
     - Open in part. The buffer meets 0.8 mW at tt with 32 ps edges at tt but 48 ps at ss_hot.
       35 ps at ss_hot took about 1.5 mW in every sizing tried. The noise budget at tt, ss_hot
       and ff_hot is in doc/noise_budget.md.
     - ``lo_drive`` (project row ``lo_edge``, pending at the slow corners), ``noise`` at every
       corner.
   * - G2
     - A 0.6 mW LO budget does not hold with wider switches and faster edges.
     - serious
     - ``lo_budget`` at 0.8 mW at tt. The LNAs take what remains under 4 mW.
     - ``chain.lo_power_mw``, ``chain.lo_charge_fc`` at every corner, ``chain.power_mw`` at tt
       on the extracted core.
   * - G3
     - Bigger LNA NMOS devices pull V_X down at ff_hot, where the TIA tail had 3 mV of margin.
     - serious
     - The LNA NMOS gate leaks about 80 nA at ff_hot through the megohm triode bias, which
       pulled V_X down by 55 mV with a 24 um2 gate. The NMOS stays at 12 um2 (doc/notes), and
       the TIA pair doubles to 200 um for a lower V_GS. The tail keeps 78 mV or more.
     - ``headroom`` prints V_X and the tail margin at every corner.
   * - G4
     - Larger coupling capacitors stretch the self-bias time past the start-up row.
     - serious
     - Each triode device was shortened with the capacitance that it drives (gate feed 75 to
       30 um, PMOS gate bias 12 and 30 um to 9 and 12 um), so R (C_c + C_g) stays near 12 us.
     - ``startup.lna_error_pct`` at every corner for both ramps, and over 30 mismatch samples
       at ss_cold (``lna_startup_mismatch``).
   * - G5
     - CI passes 30 minutes once the core is extracted.
     - moderate
     - The fixes of F7. The whole run on a clean clone here took 21.6 and 23.4 minutes (160 and
       177 CPU minutes, commits 9a006ab and 1f65f89, the same figures), against 31.7 minutes
       (224 CPU minutes) for the commit whose CI run at its landing took 38.5 minutes, 1.21
       times longer than here. Scaled by that factor the runs would take 26 and 28 minutes
       there; that is an estimate, which the CI run of this change's landing settles
       (doc/notes/ci-time.md).
     - The CI log's bench and total times, recorded in the README.

Review of the drawn core
------------------------

The drawn core was reviewed on the figures of its first CI run, with its extraction read for the
capacitance between paths and the LO load, and the model's figures set beside the chain's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - The three LO inputs draw 125 fC a period at tt, mostly into the 25 fF routes that the top
       level carries to the input inverters. That is 0.29 mW at 1.2 V and 1.932 GHz that neither
       the LO power nor the total counted, so the LO tree is about 31% of the total, not 26%.
     - serious
     - The chain and lo_drive benches print ``lo_input_mw`` (charge a period times vdd and f_LO)
       and count it in ``lo_power_mw``, and the chain in ``power_mw`` too. The project row
       ``lo_budget`` judges the whole LO tree, 1.17 mW at tt against 0.8 mW, and stays pending
       (doc/notes/lo-tree-power.md).
     - ``chain`` at tt: ``lo_buffer_mw``, ``lo_input_mw``, ``lo_power_mw``, ``lo_share_pct``,
       ``power_mw`` (row ``power``).
   * - H2
     - The lo_drive bench loaded the buffer with schematic quads and 4 fF a drive, while the
       drawn core adds about 4.9 fF of LO channel to every drive. With that load the edges read
       39.5 ps at tt and 60.3 ps at ss_hot.
     - serious
     - The bench places the whole top level, so the core's extraction loads the buffer and
       every other core port is terminated as in the chain. The edges read 38.2, 55.7, 58.8 and
       30.8 ps at tt, ss_cold, ss_hot and ff_hot; ``lo_edge`` stays pending, ``lo_skew`` (2.50 ps)
       and ``lo_duty`` (0.69%) hold (doc/notes/lo-drive-load.md).
     - ``lo_drive`` at the four corners.
   * - H3
     - The extraction coupled path a to b by 271 fF and b to c by 280 fF, mostly IF nets
       lengthened along adjacent tracks, but c to a by 23 fF. The nominal rejection fell from
       57.6 dB on the schematic to 39.1 dB at ss_hot, and no held-LO bench could see it.
     - serious
     - Each path's nets form a group with a vss shield on either side in every channel and in
       the riser margin, a vss wall stands between neighbouring coupling capacitors, the IF nets
       are no longer lengthened and the gate nets are matched by kind. The paths now share 3.1
       (a-b), 3.0 (b-c) and 3.5 fF (c-a). The trim legs were resized for 2.59% a step at
       mid-code at tt (doc/layout.md, doc/notes/layout-path-coupling.md).
     - ``python3 -m measure.coupling`` on the extraction (table in doc/layout.md). The project
       row ``nominal_rejection`` (chain, at least 50 dB at every corner). ``core_paths`` spread.
   * - H4
     - The model read 1.6 dB above the chain at ss_hot, because it took the ideal square-wave
       coefficient and missed the slow edges' loss. It stepped path a only, and compared the
       fundamental at 3 MHz with the third harmonic at 2 MHz, so the droop read as rejection.
     - serious
     - Each quad's coefficient comes from its simulated drives through the switch conductance
       from a DC run of the switch, checked against the chain on a 0 ohm source at tt and
       ss_hot (within 0.04 dB, and 0.3 dB at ss_hot for the third harmonic). Every path is
       stepped through all eight codes, the IF response is fitted to a held-LO sweep, both bands
       are compared at 2 MHz, and the self-bias time constant comes from a code step
       (doc/model.md). The model reads 0.03 to 0.48 dB from the chain over the corners. With
       the corrected coefficients the rejection row reads lower than before for the same draws,
       22.7 dB at its worst sample on the redrawn core, with the draws of the drawing before the
       substrate ties (H10).
     - The ``model`` bench at every corner (row ``model_agreement``). The ``mismatch`` bench with
       the same code (row ``rejection``). Tests of the coefficient on square and trapezoidal
       waves with known answers, swapped and reversed drives, and the model's parameter reader.
   * - H5
     - CI took 171 CPU minutes, and a model bench adds more, where a 2-core machine has 120
       minutes.
     - moderate
     - The model's transistor chain is 0.3 us with the settling term. Magic extracts every gate
       finger as a device, so the benches simulate the extraction with parallel fingers merged
       (layout/fingers.py, 111 devices for 282 fingers), which halves each transient with the
       figures unchanged (doc/notes/finger-extraction.md). The CI run on a clean clone at commit
       0df237b took 13 minutes, its bench runs 96.4 minutes with the model bench's 16.7, and every
       process that it started 95.1 CPU minutes.
     - ``.ci/run`` prints each bench run's time, their sum, and the CPU time of every process
       it ran.
   * - H6
     - The chain and noise benches tie each RF pin to ground through 225 ohm, a common-mode
       path that a floating transformer secondary does not give.
     - minor
     - No change. With the halves floating the chain reads the same conversion gain within
       0.002 dB, the same droop within 0.002 dB and a rejection 0.4 dB lower at tt (87.5 dB)
       and 0.5 dB higher at ss_hot (65.8 dB), on the merged extraction at commit 5cac145
       (doc/floating_source.md).
     - ``make floating-source``: the chain at tt and ss_hot with the source's two halves
       meeting at a node that only the core's 20 kohm pin resistors hold.
   * - H7
     - The amplifier PMOS was drawn in 16 um fingers, where the kit's model gives 8% less
       current per um than narrow fingers.
     - minor
     - The amplifier PMOS is drawn in 24 fingers of 10.67 um and its mirror in 3, so the model
       holds and the 1:8 ratio stays (doc/notes/pmos-finger-width.md). The merged extraction of
       H5 keeps the simulation time.
     - LVS, ``headroom`` (LNA currents and margins), ``chain``.
   * - H8
     - The noise check's four draws at tt span 142 to 282 nV/sqrt(Hz), so its 1.5 dB under the
       estimate is within its scatter, not a resolved conservatism.
     - minor
     - No run. The wording of case F1 and of the README now says what the check shows: the
       transient reads below the LO-held estimate by about one standard error (1.0 dB), so the
       estimate shows no sign of flattering the noise figure. More draws of 2.2 us each would
       narrow that, and no row rests on it.
     - ``make noise-check`` (doc/noise_check.md).
   * - H9
     - The datasheet put the test tone at f_LO, which converts to DC that the servo removes, and
       left FLOOR's detector scale unstated.
     - moderate
     - Section Trim search gives the tone's offset and meas_amp's scale.
     - No run: text only.
   * - H10
     - The documents gave the draws of the drawing before the substrate ties, whose netlist
       orders its devices differently.
     - moderate
     - Figures from ``make mismatch`` at commit 078fffd: 0.17 dB margin, under the model's
       0.29 dB gap to the whole chain.
     - ``make mismatch``.
