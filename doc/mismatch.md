# Rejection before trim

The rejection row compares the output for an input at the LO fundamental with the output for the same EMF at the third harmonic (5798 MHz), both at a 2 MHz IF, before any trim. It is judged on the worst of 30 fixed-seed mismatch samples at tt, and must be at least 20 dB. A whole-chain transient per sample would take about 20 minutes, so each sample is built from short block runs whose results are combined in the real-number SystemVerilog model (Real-number model). Both bands are taken at the same IF, so the IF response drops out and its droop does not read as rejection.

## Bench

The `mismatch` bench is a command bench (`python3 -m measure.mismatch`) that lists lo_buffer, core, tia and bias as cells. signoff runs it once per corner and sample. It writes four ngspice decks into the run folder, with the deck texts that the `model` bench shares (measure/blocks.py). They include the sample's header from signoff, so the corner and the mismatch draw are those of the sample, and all but the switch sweep place the top level with its estimated wire loads. The RF pins see the 450 ohm source (225 ohm a side), the trim pins sit at mid-code 4 and the IF outputs carry 1 pF a side.

| deck | what it runs | what it gives |
|---|---|---|
| operating_point.sp | operating point in the held state 101 | node voltages that start the other decks' operating points |
| lo_phase.sp | LO phases from 100 ohm sources with 30 ps edges at 1932 MHz, one period to settle and three to measure, at most 5 ps a step | the gate drives lop_k and lon_k of each quad |
| switch.sp | one switch of quad a placed alone, source and drain at 0 V, its gate swept from -0.3 to 1.6 V | the switch conductance g(V_GS) from its gds |
| paths.sp | operating point in the held state 101, then .ac at 2 MHz in the held states 101, 110 and 011 with each path at each of its codes and the others at mid-code, the states and codes set by `alter`, then .noise at 2 MHz | every switch's gds, each path's complex gain from the pins at 2 MHz at every code, and the output noise density |

Each quad's conversion coefficient for bands 1 and 3 comes from its two drives through the switch conductance (Real-number model, Conversion coefficient), so the drives' timing, duty and edges all enter through it. The drives are read between the simulator's points by the cubic through the four points around each instant, which keeps a crossing within 0.002 ps of its place. The phase error printed is taken separately from the crossings of lop_k - lon_k, each the zero of a cubic through the four time points around it: the phase of a drive is the middle of its high half, averaged over the measured periods, and the phase errors are the differences from 0, 120 and 240 degrees with their mean removed.

The path gains are solved from the three held states as in the headroom bench. R_on is the mean of 1/gds over the six conducting switches. These switches are the only inner devices that the bench names. The switch of the sweep is its own instance, so in a sample it carries a mismatch draw of its own, and the coefficients of the three quads differ only through their drives.

A sample takes 8 to 13 s of one thread at tt with eight samples side by side, the trim search in Icarus included (the run of Rejection after trim). The held states are set with `alter` rather than `alterparam` and `reset`, so that each operating point starts from the last one.

## Source loading of the two modes

Each quad connects the pins, through 2 R_on, to its IF voltage v_k with the sign s_k(t) = +-1 of its drive. With a = R_s/(2 R_on), the pin voltage is

    v_pin = (e + a * sum_j s_j v_j) / (1 + 3a)

An IF node that holds its charge settles where the mean current into it is zero, so v_k = <s_k v_pin>. The mean of s_k s_k is 1 and that of two different quads' waves is -1/3, which gives

    (1 + 3a) v_k = <s_k e> + a * (v_k - (1/3) * sum_{j != k} v_j)

At the third harmonic the three <s_k e> are equal, so the sum over the other two quads is 2 v_k and v_k = <s_k e>/(1 + (8/3) a), the form given in the architecture description (section Source loading) and checked there on transistors within 0.1 dB. At the fundamental the three <s_k e> are 120 degrees apart and add to zero, so the sum is -v_k and

    v_k = <s_k e> / (1 + (5/3) a)

The model applies p_n = 1/(1 + k_n a) to band n, with k_3 = 8/3 and k_1 = 5/3, as the pin-over-EMF factor of that band. The fundamental mode therefore loads the source less than the third. At R_on = 700 ohm p_1 is 0.65 and p_3 is 0.54, so the fundamental reaches the IF 1.6 dB stronger, relative to the third, than a model with one loading for both bands would give.

## Model

The output for a unit EMF tone in band n is

    Y_n = p_n * sum_k g_k * conj(c_k,n)

where g_k is the path gain from the pins at 2 MHz and c_k,n the conversion coefficient of quad k. The rejection is 20 log10(|Y_3|/|Y_1|).

`mixer_path` turns one path's pin phasor into its output phasor, and `harmonic_band` applies the band's loading and sums the three paths (Real-number model, Modules). `mismatch_top` (model/mismatch_top.sv) reads the parameter file given by `+params=FILE`: the three mid-code gains (gain_K_re, gain_K_im), the coefficients of bands 1 and 3 (coefficient_N_K_re, coefficient_N_K_im) and the two loading factors (pin_over_emf_1, pin_over_emf_3). It places one band for n = 1 and one for n = 3, and prints fundamental_out, third_out and rejection_db. It stops with an error on an unknown, repeated, missing or unreadable parameter. The bench writes mismatch_top_params.txt, runs it in Icarus (`iverilog -g2012`, `vvp`) and reports its rejection.

## Figures

| figure | meaning |
|---|---|
| rejection_db | third-harmonic output over fundamental output for equal EMF, both at a 2 MHz IF, from the model |
| gain_error_pct | rms of the three complex path gains at 2 MHz about their mean, relative to the mean |
| phase_error_deg | rms of the three drive phase errors |
| coefficient_3 | mean magnitude of the three quads' third-harmonic coefficients |
| pin_over_emf_1, pin_over_emf_3 | loading factors of the fundamental and the third-harmonic mode |
| ron_ohm | mean R_on of the conducting switches |

The rejection is about the square root of 3 times the rms of the combined error (gain error plus phase error in radians), scaled by p_1/p_3 and by the ratio of the two coefficients, |c_1|/(3 |c_3|).

## Result at tt

Model with block parameters from the extracted core (the drawing with each path's nets shielded, Magic's netlist with its fingers merged) and the schematic LO buffer, TIA and bias, in the sign-off run of `.ci/run` on a clean clone at commit 0df237b (30 fixed-seed samples at tt, the same samples as `make mismatch`).

| figure | worst | range over 30 samples | median | sigma |
|---|---|---|---|---|
| rejection_db | 22.7 dB (sample 14) | 22.7 to 43.6 dB | 30.6 dB | 5.6 dB |
| gain_error_pct | | 0.21 to 1.51% | 0.73% | 0.39% |
| phase_error_deg | | 0.08 to 1.02 deg | 0.50 deg | 0.26 deg |
| coefficient_3 | | 0.2060 to 0.2077 | 0.2071 | |
| pin_over_emf_1 | | 0.648 to 0.656 | | |
| pin_over_emf_3 | | 0.535 to 0.543 | | |
| ron_ohm | | 690 to 714 ohm | | |

The row holds with 2.7 dB to spare. A sample took 5 to 18 s of one ngspice thread with eight runs side by side, the LO phase fault's 30 reruns included.

The draws follow the devices of the netlist, so each netlist draws its own set. On Magic's netlist of the same drawing, whose fingers are devices of their own, the worst sample reads 21.8 dB (sample 24, a scratch run of the same bench), and on the drawing before the paths were shielded 19.8 dB (sample 24, commit c09eef0), a miss of 0.2 dB. The same draws of that drawing gave 21.6 dB at sample 24 with the method before, in the sign-off run at commit fdb1e74, which took ideal square-wave coefficients with each drive's mid-swing phase and duty, and the fundamental's path gains at 3 MHz. Two corrections lower the figure. At 3 MHz the held-LO gain is about 0.3 dB under its value at 2 MHz, which the method before read as rejection. The conversion coefficients from the drives through the switch conductance stand at |c_1| = 0.682 and |c_3| = 0.207 at tt, a ratio of 3.29 where square waves give 3, so the fundamental reaches the IF 0.8 dB stronger relative to the third. Near each crossing both switch pairs conduct weakly (each at about an eighth of its on conductance at tt), and the IF node then holds the charge of the flat parts of the wave, which favours the fundamental. The chain on a 0 ohm source reads both coefficients within 0.04 dB of the formula at tt, and the fundamental's within 0.03 dB at ss_hot (Real-number model, Conversion coefficient). The coefficients also place each drive's switching where its conductance turns, not where it crosses mid-swing.

Over the 30 samples the rms gain error is 0.88% and the rms phase error 0.61 degree (1.07% in radians), so the LO phase term dominates: it is the larger of the two in 18 samples, and in the worst sample both are near 0.9% (0.91 degree against 0.90% of gain). The phase term comes from the LO buffer, whose phase mismatch of about 0.7 degree sigma per drive misses its 0.5 degree budget (design note "LO buffer beside the quads"). Before the core's six LO tracks were given equal capacitance, the extraction delayed quad b's drives by about 3 ps and the worst sample of an earlier set of draws fell to 22.1 dB (design note "Unequal LO nets in the first core layout").

## Rejection after trim

Each sample also runs the trim search (rtl/trim_search.sv) around the model on its own parameters,
with the testbench of the trim bench (Trim search, Testbench) and the detector's noise drawn from
the sample's seed. For this the held-LO .ac covers every path at every code, and the deck adds a
.noise at 2 MHz for the output density. The gains take their new value at once after each code
change: the trim bench times the self-bias with its own code-step run, and after the 100 us wait
the remaining term is e^-13 of the step. The bench prints `rejection_trim_db`, the rejection of
the settled model at the codes found, for the stretch row rejection_trimmed (at least 35 dB, worst
of the 30 samples). It also prints the codes found (trim_codes, a, b and c as three digits), the
best rejection over all 512 codes (lattice_best_db, lattice_codes), the best among the codes whose
sum the search may reach, 16 or less (allowed_best_db, allowed_codes), the measurements taken, and
trim_failures, the testbench's misses for that search, which gate nothing here.

From `signoff sim signoff/polka_triplet.toml mismatch --corner tt --samples 30` at commit e72e77f,
with the same draws as the result above. The sign-off run of `.ci/run` at commit 5392692 gave the
same rejection_trim_db in every sample.

| sample | before trim | after trim | codes found | best of 512 codes | its codes | best with a sum of 16 or less | its codes | measurements |
|---|---|---|---|---|---|---|---|---|
| 1 | 30.8 dB | 41.1 dB | 454 | 41.7 dB | 333 | 41.7 dB | 333 | 17 |
| 2 | 42.5 dB | 44.3 dB | 555 | 55.2 dB | 333 | 55.2 dB | 333 | 15 |
| 3 | 38.6 dB | 38.6 dB | 444 | 39.2 dB | 000 | 39.2 dB | 000 | 9 |
| 4 | 32.0 dB | 36.6 dB | 445 | 40.2 dB | 667 | 37.3 dB | 333 | 17 |
| 5 | 28.1 dB | 34.5 dB | 455 | 36.5 dB | 232 | 36.5 dB | 232 | 25 |
| 6 | 28.6 dB | 40.6 dB | 544 | 40.6 dB | 544 | 40.6 dB | 544 | 17 |
| 7 | 30.9 dB | 41.6 dB | 454 | 45.7 dB | 676 | 43.3 dB | 232 | 17 |
| 8 | 30.7 dB | 37.2 dB | 545 | 38.9 dB | 767 | 37.2 dB | 545 | 16 |
| 9 | 39.9 dB | 43.0 dB | 555 | 43.8 dB | 777 | 43.0 dB | 555 | 15 |
| 10 | 26.2 dB | 45.3 dB | 344 | 45.3 dB | 344 | 45.3 dB | 344 | 18 |
| 11 | 30.4 dB | 35.9 dB | 445 | 37.3 dB | 667 | 35.9 dB | 445 | 26 |
| 12 | 37.0 dB | 38.6 dB | 333 | 38.6 dB | 333 | 38.6 dB | 333 | 18 |
| 13 | 26.4 dB | 34.8 dB | 654 | 35.0 dB | 765 | 34.8 dB | 654 | 22 |
| 14 | 22.7 dB | 38.5 dB | 464 | 38.5 dB | 464 | 38.5 dB | 464 | 17 |
| 15 | 26.2 dB | 33.7 dB | 344 | 37.1 dB | 567 | 35.6 dB | 456 | 18 |
| 16 | 30.2 dB | 39.0 dB | 544 | 39.0 dB | 544 | 39.0 dB | 544 | 17 |
| 17 | 42.4 dB | 42.4 dB | 444 | 48.7 dB | 222 | 48.7 dB | 222 | 9 |
| 18 | 37.3 dB | 38.6 dB | 333 | 40.4 dB | 666 | 39.3 dB | 222 | 18 |
| 19 | 32.0 dB | 41.9 dB | 544 | 42.4 dB | 766 | 41.9 dB | 544 | 17 |
| 20 | 33.4 dB | 37.3 dB | 454 | 37.8 dB | 333 | 37.8 dB | 333 | 17 |
| 21 | 26.5 dB | 43.3 dB | 565 | 43.3 dB | 565 | 43.3 dB | 565 | 17 |
| 22 | 35.6 dB | 36.8 dB | 555 | 38.9 dB | 333 | 38.9 dB | 333 | 15 |
| 23 | 36.7 dB | 36.7 dB | 444 | 36.7 dB | 444 | 36.7 dB | 444 | 9 |
| 24 | 28.8 dB | 44.8 dB | 455 | 44.8 dB | 455 | 44.8 dB | 455 | 16 |
| 25 | 27.3 dB | 41.8 dB | 434 | 48.3 dB | 656 | 47.2 dB | 101 | 26 |
| 26 | 26.7 dB | 32.8 dB | 554 | 36.5 dB | 765 | 34.4 dB | 322 | 15 |
| 27 | 43.6 dB | 58.8 dB | 333 | 75.2 dB | 222 | 75.2 dB | 222 | 9 |
| 28 | 27.6 dB | 37.4 dB | 445 | 44.3 dB | 223 | 44.3 dB | 223 | 19 |
| 29 | 28.4 dB | 38.5 dB | 655 | 38.8 dB | 766 | 38.5 dB | 655 | 12 |
| 30 | 30.4 dB | 36.3 dB | 545 | 38.8 dB | 767 | 36.3 dB | 545 | 15 |

The trim lifts the worst sample from 22.7 dB to 32.8 dB (sample 26), and 4 of the 30 samples stay
under the 35 dB of the stretch row (5, 13, 15 and 26, at 34.5, 34.8, 33.7 and 32.8 dB). In samples
13 and 26 no code within the limit on the codes' sum reaches 35 dB (34.8 and 34.4 dB at best), and
in sample 13 none of all 512 does (34.998 dB at best, at 765). The lattice's points are the trim legs' steps,
3.1% of a path's gain from code 4 to 5 and 4.6% from 3 to 4 at tt, and at that spacing the residual
left at the nearest point is comparable to the 35 dB target. The row is a stretch row and gates
nothing. It stays missed, with 32.8 dB as its figure.

The testbench's check against the best of all 512 codes (at most 6 dB under it) misses in samples
2, 17, 25, 27 and 28, by 6.4 to 16.5 dB, all of them at 37 dB or more after trim. In sample 27
the search ended on a reading under the floor, at 58.8 dB. In sample 17 none of the eight first
steps from mid-code lowered the reading. These misses are listed in the samples' logs.

## Limits

The loading factors assume IF nodes that hold their charge, and use one R_on for the three quads. The path gains are taken with the LO held, so the gain of each path during switching is taken as its held gain times its conversion coefficient. The extraction renumbers the switches, so the bench finds them by their gate nets (measure/probes.py) on the schematic and the extraction alike.
