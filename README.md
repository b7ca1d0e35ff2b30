# polka-triplet

polka-triplet is the RF front end of an IEEE 802.11ba wake-up receiver in IHP SG13G2. It is a
third-harmonic, three-path passive mixer-first stage with harmonic recombination. Three
double-balanced NMOS switch quads mix the 5.5 to 5.8 GHz on-off-keyed input with the third
harmonic of an LO at (f_RF - 2 MHz)/3, so the LO never runs above 1.933 GHz. The quads are driven
at 50% duty with phases of 0, 120 and 240 degrees, which adds their outputs in phase at the third
harmonic and cancels them at the fundamental and the second. Each quad feeds its own inverter
IF-LNA, the three LNA output currents add at the virtual ground of one resistive-feedback TIA, and
a beta-multiplier bias supplies the LNAs and the TIA. All devices are sg13_lv at 1.2 V.

```
                  lo_a lo_b lo_c   (0, 120, 240 deg at f_LO)
                      |   |   |
                 +----v---v---v----+
                 |    lo_buffer    |  complementary 50% drives
                 +--+-----+-----+--+
           rf_p     |     |     |            core (drawn)
 1:3  ----+----> quad_a  quad_b  quad_c ---- coupling caps --+
 xfmr     |  rf_n   |     |     |                            |
          |      lna_a   lna_b   lna_c   <-- trim_a/b/c[2:0] |
          |         \     |     /     <-- dc servo from if_p/if_n
          |          summing node (currents add)             |
          |               tia  ----> if_p, if_n              |
          |               bias  (beta multiplier, start-up)  |
```

The lo_buffer, tia and bias blocks are hand-written transistors on the kit, simulated from their
schematics with junction areas and estimated wire loads. The core (the three quads, the three
IF-LNAs and their coupling capacitors) is drawn by one klayout.db script, layout/core.py, passes
DRC and LVS in its own configuration (signoff/core.toml), and every bench simulates its
extraction (doc/layout.md).

![core layout](doc/core_layout.png)

## Results

Each row's worst figure over the four corners, on the schematic netlists (`signoff sim
signoff/polka_triplet.toml` with every bench and `--schematic`) and with the extracted core (the
sign-off run of `.ci/run` on a clean clone). All figures are for nominal devices unless a row says
otherwise. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and
ff_hot (1.32 V, 85 C).

| row | limit | schematic, worst | extracted core, worst | status |
|---|---|---|---|---|
| conversion gain at tt, whole chain (function row) | at least 20 dB | 26.1 dB | 25.9 dB | met |
| third harmonic over fundamental, nominal devices (function row) | at least 20 dB | 57.6 dB, ss_hot | 39.1 dB, ss_hot | met |
| conversion gain, RF pins to IF output, 2 MHz IF | at least 20 dB | 24.1 dB, ss_cold | 23.3 dB, ss_cold | met |
| IF response, gain at 2 MHz minus gain at 4.5 MHz | within 3 dB | 1.12 dB, ss_hot | 1.18 dB, ss_hot | met |
| rejection before trim, worst of 30 samples at tt, model with block parameters | at least 20 dB | 25.3 dB | 21.6 dB (sample 24) | met |
| DSB noise figure from 450 ohm, estimate from .noise with folded terms | at most 18 dB | 18.26 to 19.96 dB (ss_hot) | 18.78 to 20.71 dB (ss_hot) | missed, pending |
| TIA differential loop phase margin | at least 55 deg | 94.0 deg, ss_cold | 92.8 deg, ss_cold | met |
| TIA common-mode loop phase margin | at least 55 deg | 82.3 deg, ff_hot | 82.4 deg, ff_hot | met |
| bias error 5 us after the ramp (1 us and 100 us ramps) | at most 2% | 1e-6 % | 2e-5 %, ss_cold | met |
| LNA self-bias error 100 us after the ramp (both ramps) | at most 2% | 5e-5 %, ss_hot | 7e-4 %, ss_hot | met |
| total power with the LO running, tt | at most 4 mW | 3.36 mW | 3.44 mW | met |
| LO buffer power, tt (reported) | | 0.81 mW | 0.88 mW | stretch |
| S11 through the 1:3 transformer | at most -10 dB | -12.9 dB, ff_hot, 5500 MHz | -13.6 dB, ff_hot, 5800 MHz | stretch, met |
| model against transistors, rejection after trim, trim search rows | | | | not built, pending |
| lo_budget: LO buffer power at tt (project row) | at most 0.8 mW | 0.81 mW | 0.88 mW | missed, pending |
| lo_edge: slowest LO edge at the switch gates (project row) | at most 35 ps | 47.9 ps, ss_hot | 47.9 ps, ss_hot | missed, pending |
| lo_skew, lo_duty: crossing skew and duty error (project rows) | at most 3 ps, 1.5% | 2.14 ps, 0.65% | 2.14 ps, 0.65% | met |
| subcarrier_flatness: gain spread over the 13 subcarriers, LO held (project row) | at most 3 dB | 1.23 dB, ss_hot | 1.16 dB, ss_hot | met |
| output offset, 30 samples, LO held (project row) | sigma at most 60 mV | 8.2 mV, tt | 8.7 mV, tt | met |
| headroom: least V_DS - V_DSsat of the current sources (project row) | at least 50 mV | 78 mV, ss_cold | 78 mV, ss_cold | met |
| bias_reference: bias core current at the operating point (project row) | 5 to 20 uA | 6.9 uA, ss_cold | 6.9 uA, ss_cold | met |
| LNA self-bias error over 30 samples at ss_cold (project row) | at most 2% | 0.029% | 0.028% | met |
| core_path_spread: spread of the three path gains, core alone (signoff/core.toml) | at most 1% | 0% | 0.40%, ff_hot | met |

The extracted column is from the last CI run of this change (commit 9a006ab), with the chain
fitted from 0.05 to 0.55 us and the noise bench's gain from 0.05 to 0.3 us, each fit taking in the
IF nodes' settling, and the start-up transients with a 2 us largest step. The schematic column is
from a run before the windows moved; on the extracted data the new windows read cg and droop
within 0.02 dB of the old ones (doc/notes/ci-time.md). The amplifier rows' dummy fingers went from
20 to 4 in an earlier change, which moved every later device's mismatch draw: the 30 samples of
the rejection and offset rows are a new set of draws, with the worst rejection sample at 21.6 dB
(25.0 dB in the set before), and the schematic column's 25.3 dB belongs to the set before.
The LO buffer, TIA and bias are schematic in both columns, so the LO rows (lo_edge, lo_skew, lo_duty,
from the lo_drive bench) read the same. The planted faults (a start-up pull-up with its gate on vdd,
a 250 fF route typo on LO phase b, and a layout slip that leaves the switch and amplifier gates
without their contacts) are each caught by the row or check that they aim at, in the same CI run.

At tt the chain draws 3.44 mW with the extracted core, of which the LO buffers take 0.88 mW
(26% of the total, against 51% in the first cut). The three LO inputs deliver 125 fC a
period, most of it into the 25 fF routes that carry the phases to the buffers. The noise figure
misses 18 dB at every corner: the switches sit near the floor that three charge-holding quads set
(about 16 dB at 290 K, 17 dB at 85 C) and the LNA side would have to fall by half, which the power
limit does not allow beside the LO buffer (doc/noise_budget.md, with the three recorded attempts).
The estimate itself was checked against a transient with seeded 4kTR sources at the source and
every switch (`make noise-check`, four draws a corner on the schematic): the source and switch
terms came out 1.5 dB (tt) and 0.7 dB (ss_hot) under the estimate's, weighted for the sources'
50 ps hold, with standard errors of 1.0 dB (doc/noise_check.md).
The LO buffer takes 0.81 mW in the chain on the schematic (0.79 mW in its own bench) and 0.88 mW
with the extracted core's LO tracks, against its 0.8 mW budget. Its edges at the slow corners are 45 to 48 ps against 35 ps,
because every sizing tried needed about 1.5 mW for 35 ps at ss_hot. The sign-off ends
`SIGNOFF OPEN`: every failing row and every part not built yet stands in `signoff/pending`, which
CI prints.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE` for the
layout script, and Icarus Verilog for the model. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. Python 3 with numpy and pytest runs the measurement code.

On a fresh machine with `make` (Debian's package of that name, which `.ci/run` installs), the
first command runs the main job (the whole chain at the typical corner, printing its figures)
and the second passes the tests:

```
make chain
make test
```

Both install what they need first (`make setup`), and the bench targets draw the core first
(`make layout`). CI runs `.ci/run`, which installs its packages, runs `make test`, draws the core,
runs `signoff run` on every configuration in `signoff/`, prints each bench's run time and prints
`signoff/pending`.

| target | what it runs |
|---|---|
| `make chain`, `make noise`, `make tia_loop`, `make startup`, `make s11`, `make headroom`, `make subcarriers`, `make lo_drive` | one bench at `CORNER` (default tt) |
| `make mismatch` | the rejection row's 30 mismatch samples at tt |
| `make layout`, `make layout-picture` | the core's GDS in build/layout, and doc/core_layout.png from it |
| `make offset`, `make headroom-record` | the offset mismatch run at tt and ss_cold, and the headroom bench at every corner, recorded in doc/ |
| `make signoff` | the whole sign-off, every bench at every corner, and the core's configuration |
| `make loading` | the chain in three loadings at tt and ss_hot against the N-path formula, with the edge factor (doc/loading.md) |
| `make noise-map` | the noise figure at tt and ss_hot against the switch width and the LNA's gate geometry (doc/noise_map.md) |
| `make noise-check` | the transient check of the noise estimate at tt and ss_hot: seeded 4kTR sources at the source and every switch, four draws a corner on the schematic, both corners side by side on eight cores, against the estimate's source and switch terms (doc/noise_check.md) |
| `make crossed` | the short benches at the crossed corners outside the locked ones (doc/crossed.md) |
| `make test` | the measurement code's tests |

## Benches

Every bench feeds the top level from real source impedances (450 ohm differential at the RF pins,
100 ohm with 30 ps edges on the LO phases) and loads the IF outputs with 1 pF per side. Most are
plain ngspice decks with a Python post step in measure/. The headroom and startup benches reach
inner devices of the core, which the extraction renumbers and splits into fingers, so they run
as command benches (measure/command.py) that find those devices by their connections
(measure/probes.py) before they run the same deck.

| bench | what it runs | figures |
|---|---|---|
| chain | whole chain, three tones from the 450 ohm source (5798, 5800.5 and 1935.25 MHz at f_LO = 1932 MHz, so IFs of 2, 4.5 and 3.25 MHz), a 0.55 us transient, least-squares fit from 0.05 us with a term for the IF nodes' settling | cg_db, if_droop_db, rejection_db, power_mw, lo_power_mw, lo_charge_fc, pin_over_emf, ifnode_over_emf |
| noise | .noise at 2 MHz with the LO held, by device group, then a 0.3 us transient for the gain from the source EMF, fitted from 0.05 us with the settling term | nf_db, an estimate with the folded source terms (0.23) added, and share_GROUP_pct |
| tia_loop | .ac return ratios by double injection: the TIA's differential and common-mode loops, and the LNAs' DC servo | pm_deg, cm_pm_deg, servo_pm_deg |
| startup | supplies ramped from 0 V in 1 us and in 100 us with the LO held, against the conducting operating point | bias_error_pct 5 us and lna_error_pct 100 us after the ramp, iref_ua |
| subcarriers | .ac with the LO held at the 13 subcarrier IFs, 0.125 to 3.875 MHz | spread_db |
| s11 | 50 ohm port through the 1:3 transformer (Q = 30) and bond wires, 0.065 us transient, reflection fitted apart from the image 4 MHz away over the last 0.05 us | s11_db |
| headroom | operating point, and .ac path gains in three held LO states at path a's codes 0 to 7 | sat_min_mv, vx_mv, trim_step_N_pct, ron_ohm |
| lo_drive | the LO buffer on three switch quads, 4.2 ns transient | edge_ps, skew_ps, duty_error_pct, lo_power_mw |
| offset | operating point with the LO held, one mismatch sample per run | offset_mv |
| mismatch | command, per sample: an LO transient of the buffer on the core for each drive's phase, held-LO .ac for each path's gain, combined band by band in the SystemVerilog model (model/, Icarus) | rejection_db |
| core_paths | the core alone (signoff/core.toml) on the TIA and bias, three held LO states | gain_spread_pct |

Run times from the same CI run (commit 9a006ab, `.ci/run` on a clean clone with an empty HOME),
in seconds of wall time of one ngspice thread with eight runs side by side on eight cores, with
the extracted core. The whole run took 21.6 minutes: 21.2 for the main sign-off (160 CPU minutes
over 198 runs, of which 18.5 minutes for the spec rows and 2.7 for the planted faults' reruns),
with the core's configuration (73 s) running beside it. A second run here (commit 1f65f89, every
figure identical) took 23.4 minutes and 177 CPU minutes, the chain runs 1025 to 1096 s: this
machine's own spread. The same checks took 31.7 minutes here (224 CPU minutes) before this change,
and 38.5 minutes in the CI run of the last landing, on a machine that ran them 1.21 times slower
than this one; scaled by that factor, the two runs would take 26 and 28 minutes there, an estimate
(doc/notes/ci-time.md).

| bench | per run | plan's budget |
|---|---|---|
| chain | 887 to 944 s | 10 min |
| noise | 501 to 527 s | 6 min |
| s11, per frequency | 90 to 124 s | 2.5 min |
| mismatch, per sample (30, and 30 again for the LO phase fault) | 11 to 28 s | 30 s |
| startup, per run (four corners, 30 samples at ss_cold, and the start-up fault's four) | 12 to 36 s | |
| headroom | 35 to 48 s | |
| core_paths | 25 to 59 s | |
| tia_loop, subcarriers, lo_drive, offset per sample | 2 to 13 s | |

The chain, noise and s11 benches hold 115 of the 160 CPU minutes. Each LO period of the whole
circuit takes about 60 time steps, set by the breakpoints of the three pulse LO sources; smoother
sources took fewer steps but lost accuracy, or took as long at the same accuracy
(doc/notes/ci-time.md).

## Files

| folder | contents |
|---|---|
| circuit/ | one block a file: lo_buffer, switch_quad, if_lna, core, tia, bias and the top level polka_triplet |
| layout/ | the core's drawing script and its picture script |
| benches/ | ngspice decks, one a bench |
| measure/ | the measurement code that the benches' post steps and command benches run |
| model/ | the real-number SystemVerilog model |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the recorded sweeps |
| doc/ | the design review, the noise budget, the layout, the design notes and the recorded run tables |
| tests/ | tests of the measurement code; inputs written here are in tests/cases, planted faults in tests/faults |
