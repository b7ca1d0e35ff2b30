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
IF-LNAs and their coupling capacitors) is drawn by one klayout.db script, layout/core.py, with each
path's nets between vss shields. It passes DRC and LVS in its own configuration (signoff/core.toml),
and every bench simulates its extraction, Magic's netlist with the parallel fingers of each device
merged (doc/layout.md, doc/notes/finger-extraction.md).

![core layout](doc/core_layout.png)

## Results

The datasheet, doc/datasheet.md, is the reference for the block's figures. It holds every row of
the specification and of the project with its limit and its figure at each corner, on the
schematic netlists and with the extracted core, the power split with the LO share, the plots, the
trim search's ports and the model's channel and packet records. Each figure there names its run.

In short, from the CI run of commit 843f473 (core extracted, LO buffer, TIA and bias schematic):

| rows | status |
|---|---|
| function_tt, function, conversion_gain, if_response, rejection, the TIA's two phase margins, bias_startup, lna_startup, power, model_agreement, the trim search's bench, reset test, slacks and routing, output_offset, headroom, subcarrier_flatness, lo_skew, lo_duty, nominal_rejection, lna_startup_mismatch, bias_reference, core_path_spread | met at every corner |
| noise_figure | 18.75 dB at tt and 20.69 dB at ss_hot against at most 18 dB: out of reach after three recorded attempts, printed as an error (signoff/pending) |
| lo_edge | 58.8 ps at ss_hot against at most 35 ps: missed, pending |
| lo_budget | 1.17 mW at tt against at most 0.8 mW: missed, pending |
| crossed_lo_skew | 8.1 ps and 1.90% at the skewed corners outside the locked ones: missed, pending |
| s11 (stretch) | -13.5 dB at worst against -10 dB: met |
| rejection_trimmed (stretch) | 30.7 dB at the worst of 30 samples (sample 8, run of `make mismatch` at commit 078fffd) against 35 dB: missed |
| lo_power (stretch) | 1.17 mW at tt, 31% of the 3.75 mW total: reported |

The LO tree, the buffer supply with the charge that the LO inputs draw, is the main open point: it
misses its budget and its edge time together, and every sizing tried on the lighter schematic load
needed about 1.5 mW for 35 ps at ss_hot (doc/notes/lo-buffer-floorplan.md). The planted faults (a
start-up pull-up with its gate on vdd, a 250 fF route typo on LO phase b, a layout slip that leaves
the switch and amplifier gates without their contacts, and a trim search that waits 10 us instead
of 100 us after a code change) are each caught by the row or check that they aim at, in the same
CI run. The sign-off ends `SIGNOFF OPEN`: every failing row stands in `signoff/pending`, which CI
prints.

The trim search (rtl/trim_search.sv, doc/trim.md) sets the three LNA trim codes after power-up by
coordinate descent on the IF amplitude of a test tone at the LO fundamental. Its ports are in the
datasheet, section Trim search. The real-number SystemVerilog model is described in doc/model.md.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE` for the
layout script, Icarus Verilog for the model and the trim search's testbenches, and the kit's stock
OpenROAD flow in `$FLOW_HOME` with its Yosys (which reads the RTL with slang), OpenROAD and KLayout.
Python 3 with numpy and pytest runs the measurement code, and matplotlib draws the datasheet's plots.

On a fresh machine with `make` (Debian's package of that name, which `.ci/run` installs), the
first command runs the main job (the whole chain at the typical corner, printing its figures)
and the second passes the tests:

```
make chain
make test
```

When a row is missed, the main job still ends without an error once the chain has printed its
figures, and the row's own line says so (at tt it begins `row lo_budget, missed`). A bench run that
fails still stops the job, and only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

Both install what they need first (`make setup`), and the bench targets draw the core and write
its merged extraction first (`make netlist`). CI runs `.ci/run`, which installs its packages, runs
`make test`, draws the core and writes its netlist, runs `signoff run` on every configuration in
`signoff/`, prints each bench's run time with their sum, prints `signoff/pending`, and ends with
the CPU time of every process that it ran.

| target | what it runs |
|---|---|
| `make chain`, `make noise`, `make tia_loop`, `make startup`, `make s11`, `make headroom`, `make subcarriers`, `make lo_drive`, `make model` | one bench at `CORNER` (default tt) |
| `make mismatch` | the rejection rows' 30 mismatch samples at tt, before and after the trim search |
| `make trim-flow`, `make trim-picture` | the trim search through the stock OpenROAD flow, and doc/trim_layout.png from its GDS |
| `make layout`, `make layout-picture` | the core's GDS in build/layout, and doc/core_layout.png from it |
| `make netlist` | the core's GDS, Magic's extraction in build/extracted/core.spice and its fingers merged in build/extracted/core_merged.spice, which the benches simulate |
| `make offset`, `make headroom-record` | the offset mismatch run at tt and ss_cold, and the headroom bench at every corner, recorded in doc/ |
| `make signoff` | the whole sign-off, every bench at every corner, and the core's configuration |
| `make loading` | the chain in three loadings at tt and ss_hot against the N-path formula, with the edge factor (doc/loading.md) |
| `make noise-map` | the noise figure at tt and ss_hot against the switch width and the LNA's gate geometry (doc/noise_map.md) |
| `make noise-check` | the transient check of the noise estimate at tt and ss_hot: seeded 4kTR sources at the source and every switch, four draws a corner on the schematic, both corners side by side on eight cores, against the estimate's source and switch terms (doc/noise_check.md) |
| `make crossed` | the short benches at the crossed corners outside the locked ones (doc/crossed.md) |
| `make floating-source` | the chain at tt and ss_hot with the source's two halves floating, against the bench's grounded halves (doc/floating_source.md) |
| `make plots` | the datasheet's plots in doc/plots and its table of rows in doc/datasheet.md, from the run folders of a finished sign-off run (`RUN`, named by `RUN_NAME`), with `SCHEMATIC_RUN` (named by `SCHEMATIC_NAME`) for the table's schematic columns and `SPLIT_RUN` (named by `SPLIT_NAME`) for a headroom run that gives the LNA, TIA and bias power where `RUN` does not. The datasheet names the runs by these names and never by their folders |
| `make channels` | the model's conversion gain and rejection at every 20 MHz channel from 5.5 to 5.8 GHz over the 30 mismatch samples at tt and ss_hot, before and after a trim found at 5.8 GHz (doc/channels.md); it also writes the packet record's inputs |
| `make packet` | an 802.11ba packet through the model with its noise at the corners of build/records/packet_inputs.json, with and without a blocker at the LO, against the input level (doc/packet.md, doc/packet.csv) |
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
| chain | whole chain, three tones from the 450 ohm source (5798, 5800.5 and 1935.25 MHz at f_LO = 1932 MHz, so IFs of 2, 4.5 and 3.25 MHz), a 0.55 us transient, least-squares fit from 0.05 us with a term for the IF nodes' settling | cg_db, if_droop_db, rejection_db, power_mw (the LO inputs included), lo_power_mw (the LO tree: lo_buffer_mw of vdd_lo and lo_input_mw, the LO inputs' charge at vdd and f_LO), lo_share_pct, lo_charge_fc, pin_over_emf, ifnode_over_emf |
| noise | .noise at 2 MHz with the LO held, by device group, then a 0.3 us transient for the gain from the source EMF, fitted from 0.05 us with the settling term | nf_db, an estimate with the folded source terms (0.23) added, and share_GROUP_pct |
| tia_loop | .ac return ratios by double injection: the TIA's differential and common-mode loops, and the LNAs' DC servo | pm_deg, cm_pm_deg, servo_pm_deg |
| startup | supplies ramped from 0 V in 1 us and in 100 us with the LO held, against the conducting operating point | bias_error_pct 5 us and lna_error_pct 100 us after the ramp, iref_ua |
| subcarriers | .ac with the LO held at the 13 subcarrier IFs, 0.125 to 3.875 MHz | spread_db |
| s11 | 50 ohm port through the 1:3 transformer (Q = 30) and bond wires, 0.065 us transient, reflection fitted apart from the image 4 MHz away over the last 0.05 us | s11_db |
| headroom | operating point, and .ac path gains in three held LO states at path a's codes 0 to 7. A second operating point with a 0 V source in the vdd pin of the core, the TIA and the bias gives each block's supply, and the three must add up to the first one's vdd current within 0.1% | sat_min_mv, vx_mv, trim_step_N_pct, ron_ohm, lna_mw, tia_mw, bias_mw, vdd_mw |
| lo_drive | the LO buffer on the whole top level, so that the core's switch gates and LO tracks load it, 4.2 ns transient | edge_ps, skew_ps, duty_error_pct, lo_buffer_mw, lo_input_mw, lo_power_mw |
| offset | operating point with the LO held, one mismatch sample per run | offset_mv |
| mismatch | command, per sample: an LO transient of the buffer on the core for each quad's drives, a DC sweep of one switch for its conductance, held-LO .ac at 2 MHz for each path's gain at every code and .noise, combined band by band at the same IF in the SystemVerilog model (model/, Icarus), then the trim search on the same model | rejection_db, rejection_trim_db, trim_codes, lattice_best_db, allowed_best_db |
| trim_bench | command, once: the model's block benches at tt, vdd power at trim codes, then the trim search around the model in Icarus over 22 seeded searches with its checks, and the reset test | failures, reset_unknowns, trimmed_worst_db, gap_worst_db, vdd_sum16_mw |
| trim_flow | command, once: the trim search through the stock OpenROAD flow on two threads, slacks at the slow and fast corners with a 5% derate after extraction | setup_slack_ns, hold_slack_ns, route_violations |
| core_paths | the core alone (signoff/core.toml) on the TIA and bias, three held LO states | gain_spread_pct |
| model | command: the block benches (LO transient, switch DC sweep, held-LO .ac of every path at every code and over the IF band, .noise, a code-step transient), the SystemVerilog model, and the model's own 0.3 us single-tone chain fitted with the settling term | cg_error_db, model_rejection_db, model_droop_db, coefficient_3, edge_loss_db, settle_us |

Run times from the CI run of commit 5392692 (`.ci/run` on a clean clone with an empty HOME), in
seconds of wall time of one thread with eight runs side by side on eight cores; the trim flow runs
on two threads and took 423 s of CPU in its 316 s. The whole run took 17 minutes: 16.5 for the main
sign-off, with the core's configuration (32 s) beside it. The bench runs sum to 95.3 minutes over
205 runs, and the CPU time of every process that `.ci/run` started, installs, tests, layout, DRC,
LVS and the trim flow included, is 96.2 minutes (the bench sum counts wall time, which waits on a
busy machine). Before the merged extraction the run took 21.6 to 23.4 minutes and 160 to 177
minutes of bench runs, without the model bench: Magic gave every gate finger a device of its own,
282 PSP instances where 111 devices carry the same nets and junctions
(doc/notes/finger-extraction.md).

| bench | runs | per run | CPU minutes in all | plan's budget per run |
|---|---|---|---|---|
| chain | 4 | 317 to 339 s | 22.1 | 10 min |
| model | 4 | 243 to 266 s | 16.9 | 8 to 10 min |
| mismatch, per sample (30, and 30 again for the LO phase fault) | 60 | 9 to 20 s | 12.6 | 30 s |
| noise | 4 | 180 to 186 s | 12.2 | 6 min |
| s11, per frequency | 12 | 40 to 56 s | 9.7 | 2.5 min |
| startup (four corners, 30 samples at ss_cold, and the start-up fault's four) | 38 | 7 to 16 s | 7.4 | |
| trim_flow, wall time on two threads | 1 | 316 s | 5.3 | |
| headroom | 4 | 25 to 32 s | 1.9 | |
| lo_drive | 4 | 26 to 28 s | 1.8 | |
| trim_bench (and the trim fault's run) | 2 | 45 to 59 s | 1.7 | |
| offset, per sample | 60 | 1 to 2 s | 1.6 | |
| core_paths | 4 | 19 to 24 s | 1.5 | |
| tia_loop, subcarriers | 8 | 2 to 8 s | 0.4 | |

The latest clean-clone run, the CI run of commit 1af3a84, took 16 minutes, with its bench runs summing to
85.4 minutes and 86.7 CPU minutes for every process of the run.

Each LO period of the whole circuit takes about 60 time steps, set by the breakpoints of the three
pulse LO sources; smoother sources took fewer steps but lost accuracy, or took as long at the same
accuracy (doc/notes/ci-time.md).

## Files

| folder | contents |
|---|---|
| circuit/ | one block a file: lo_buffer, switch_quad, if_lna, core, tia, bias and the top level polka_triplet |
| layout/ | the core's drawing script, the finger merge of its extraction and its picture script |
| benches/ | ngspice decks, one a bench, and the trim search's testbench and reset test |
| measure/ | the measurement code that the benches' post steps and command benches run |
| model/ | the real-number SystemVerilog model |
| rtl/ | the trim search |
| flow/ | the trim search's settings and constraints for the OpenROAD flow |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the recorded sweeps, and the runner of the bench targets (`make chain` and the others) |
| doc/ | the design review, the noise budget, the layout, the design notes, the recorded run tables and the datasheet's plots (doc/plots) |
| tests/ | tests of the measurement code and the layout script; inputs written here are in tests/cases, planted faults in tests/faults |
