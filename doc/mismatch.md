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

A sample takes 10 to 15 s of one thread at tt with eight samples side by side, the trim search in Icarus included (the run of Rejection after trim, from the times of each sample's first and last files). The held states are set with `alter` rather than `alterparam` and `reset`, so that each operating point starts from the last one.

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

Model with block parameters from the extracted core (the drawing with each path's nets shielded and its substrate ties, Magic's netlist with its fingers merged) and the schematic LO buffer, TIA and bias, from `make mismatch` at commit 078fffd (30 fixed-seed samples at tt, the samples of the sign-off run).

| figure | worst | range over 30 samples | median | sigma |
|---|---|---|---|---|
| rejection_db | 20.2 dB (sample 24) | 20.2 to 43.4 dB | 28.6 dB | 4.3 dB |
| gain_error_pct | | 0.12 to 1.53% | 0.68% | 0.38% |
| phase_error_deg | | 0.10 to 1.04 deg | 0.50 deg | 0.26 deg |
| coefficient_3 | | 0.2060 to 0.2077 | 0.2071 | |
| pin_over_emf_1 | | 0.649 to 0.655 | | |
| pin_over_emf_3 | | 0.536 to 0.543 | | |
| ron_ohm | | 692 to 713 ohm | | |

The row holds at its worst sample by 0.17 dB (20.171 dB), less than the model's difference from the whole chain, 0.29 dB at this sample. A whole-chain transient of sample 24 at tt reads 19.88 dB, under the 20 dB, with tight tolerances (reltol 1e-4, trtol 7, at most 5 ps a step), 19.86 dB with tighter ones (reltol 2e-5, at most 2.5 ps a step), and 20.17 dB with the chain bench's (reltol 2e-3, trtol 20, at most 20 ps a step). These are scratch runs at commit 078fffd, not benches of the project: the chain bench's circuit with the core extracted and the LO buffer, TIA and bias schematic, with the sample's draws, the source floating with 225 ohm a side, codes 444, and one tone a run, at f_LO + 2 MHz and at 3 f_LO + 2 MHz, each referred to its source EMF. In the sign-off run of `.ci/run` at commit 0df237b a sample took 5 to 18 s of one ngspice thread with eight runs side by side, the LO phase fault's 30 reruns included.

The draws follow the devices of the netlist, so each netlist draws its own set, and a drawing that keeps every device but lists them in another order draws another set. On Magic's netlist of the drawing of commit 0df237b, whose fingers are devices of their own, the worst sample reads 21.8 dB (sample 24, a scratch run of the same bench), and on the drawing before the paths were shielded 19.8 dB (sample 24, commit c09eef0), a miss of 0.2 dB. The same draws of that drawing gave 21.6 dB at sample 24 with the method before, in the sign-off run at commit fdb1e74, which took ideal square-wave coefficients with each drive's mid-swing phase and duty, and the fundamental's path gains at 3 MHz. Two corrections lower the figure. At 3 MHz the held-LO gain is about 0.3 dB under its value at 2 MHz, which the method before read as rejection. The conversion coefficients from the drives through the switch conductance stand at |c_1| = 0.682 and |c_3| = 0.207 at tt, a ratio of 3.29 where square waves give 3, so the fundamental reaches the IF 0.8 dB stronger relative to the third. Near each crossing both switch pairs conduct weakly (each at about an eighth of its on conductance at tt), and the IF node then holds the charge of the flat parts of the wave, which favours the fundamental. The chain on a 0 ohm source reads both coefficients within 0.04 dB of the formula at tt, and the fundamental's within 0.03 dB at ss_hot (Real-number model, Conversion coefficient). The coefficients also place each drive's switching where its conductance turns, not where it crosses mid-swing.

Over the 30 samples the rms gain error is 0.83% and the rms phase error 0.61 degree (1.07% in radians), so the LO phase term dominates: it is the larger of the two in 20 samples. In the worst sample both are large, 1.04 degree (1.81% in radians) against 1.53% of gain. The phase term comes from the LO buffer, whose phase mismatch of about 0.7 degree sigma per drive misses its 0.5 degree budget (design note "LO buffer beside the quads"). Before the core's six LO tracks were given equal capacitance, the extraction delayed quad b's drives by about 3 ps and the worst sample of an earlier set of draws fell to 22.1 dB (design note "Unequal LO nets in the first core layout").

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

From `make mismatch` (`signoff sim signoff/polka_triplet.toml mismatch --corner tt --samples 30`) at
commit 078fffd, the run of the result above. The sign-off run of `.ci/run` on a clean clone at
commit db59e1a printed the same figures in every sample.

| sample | before trim | after trim | codes found | best of 512 codes | its codes | best with a sum of 16 or less | its codes | measurements |
|---|---|---|---|---|---|---|---|---|
| 1 | 28.1 dB | 40.6 dB | 223 | 40.6 dB | 223 | 40.6 dB | 223 | 20 |
| 2 | 30.8 dB | 40.3 dB | 544 | 40.3 dB | 766 | 40.3 dB | 544 | 17 |
| 3 | 32.9 dB | 34.5 dB | 333 | 45.3 dB | 677 | 39.0 dB | 455 | 18 |
| 4 | 36.4 dB | 38.2 dB | 555 | 43.0 dB | 777 | 38.2 dB | 555 | 15 |
| 5 | 26.4 dB | 33.8 dB | 233 | 36.0 dB | 566 | 34.5 dB | 010 | 28 |
| 6 | 29.8 dB | 36.0 dB | 545 | 36.1 dB | 767 | 36.0 dB | 545 | 15 |
| 7 | 43.4 dB | 43.4 dB | 444 | 43.4 dB | 444 | 43.4 dB | 444 | 9 |
| 8 | 26.0 dB | 30.7 dB | 646 | 42.7 dB | 323 | 42.7 dB | 323 | 13 |
| 9 | 33.3 dB | 39.4 dB | 222 | 39.4 dB | 222 | 39.4 dB | 222 | 19 |
| 10 | 36.5 dB | 40.3 dB | 222 | 40.3 dB | 222 | 40.3 dB | 222 | 19 |
| 11 | 25.3 dB | 36.8 dB | 556 | 41.8 dB | 334 | 41.8 dB | 334 | 18 |
| 12 | 30.7 dB | 42.9 dB | 544 | 43.7 dB | 766 | 42.9 dB | 544 | 17 |
| 13 | 29.4 dB | 35.4 dB | 544 | 36.8 dB | 766 | 35.4 dB | 544 | 17 |
| 14 | 26.9 dB | 33.6 dB | 455 | 35.3 dB | 233 | 35.3 dB | 233 | 16 |
| 15 | 27.0 dB | 46.3 dB | 233 | 46.3 dB | 233 | 46.3 dB | 233 | 19 |
| 16 | 30.8 dB | 42.9 dB | 554 | 49.4 dB | 776 | 42.9 dB | 554 | 16 |
| 17 | 33.5 dB | 35.3 dB | 554 | 40.6 dB | 333 | 40.6 dB | 333 | 23 |
| 18 | 27.3 dB | 35.2 dB | 445 | 36.8 dB | 323 | 36.8 dB | 323 | 26 |
| 19 | 30.7 dB | 38.3 dB | 454 | 38.3 dB | 454 | 38.3 dB | 454 | 17 |
| 20 | 27.6 dB | 36.2 dB | 455 | 36.2 dB | 455 | 36.2 dB | 455 | 16 |
| 21 | 23.7 dB | 36.1 dB | 464 | 43.2 dB | 121 | 43.2 dB | 121 | 17 |
| 22 | 28.4 dB | 34.5 dB | 554 | 35.6 dB | 332 | 35.6 dB | 332 | 23 |
| 23 | 31.8 dB | 39.6 dB | 544 | 45.4 dB | 766 | 39.6 dB | 544 | 17 |
| 24 | 20.2 dB | 35.2 dB | 244 | 37.5 dB | 467 | 35.2 dB | 244 | 19 |
| 25 | 26.6 dB | 35.5 dB | 556 | 43.4 dB | 223 | 43.4 dB | 223 | 18 |
| 26 | 27.8 dB | 36.9 dB | 554 | 36.9 dB | 554 | 36.9 dB | 554 | 15 |
| 27 | 27.7 dB | 34.9 dB | 554 | 37.2 dB | 232 | 37.2 dB | 232 | 23 |
| 28 | 28.2 dB | 48.4 dB | 434 | 48.4 dB | 434 | 48.4 dB | 434 | 27 |
| 29 | 29.0 dB | 47.4 dB | 554 | 47.4 dB | 554 | 47.4 dB | 554 | 23 |
| 30 | 28.8 dB | 36.8 dB | 545 | 49.8 dB | 323 | 49.8 dB | 323 | 15 |

The trim lifts the worst sample before trim, 24, from 20.2 dB to 35.2 dB. The worst after trim is
sample 8 at 30.7 dB, and 6 of the 30 samples stay under the 35 dB of the stretch row (3, 5, 8, 14,
22 and 27, at 34.5, 33.8, 30.7, 33.6, 34.5 and 34.9 dB). Every sample has a code among the 512 that
reaches 35 dB (sample 14 at 35.3 dB is the least), and within the limit on the codes' sum every
sample but 5 has one (34.5 dB at best in sample 5, where 566, of sum 17, reaches 36.0 dB). The
misses have two causes. In samples 3 and 8 the search ended where a pass over its four coordinates
kept no new code, at 333 and 646, 10.8 and 12.0 dB under the best code that it may reach. In the
other four it ended 0.7 to 2.3 dB under that code, which itself reaches only 34.5 to 37.2 dB: the
lattice's points are the trim legs' steps, 3.1% of a path's gain from code 4 to 5 and 4.6% from 3
to 4 at tt, and at that spacing the residual left at the nearest point is comparable to the 35 dB
target. The row is a stretch row and gates nothing. It stays missed, with 30.7 dB as its figure.

The testbench's check against the best of all 512 codes (at most 6 dB under it) misses in samples
3, 8, 16, 21, 25 and 30, by 6.5 to 13.0 dB. Samples 3 and 8 end under 35 dB, the other four at
35.5 dB or more. These misses are listed in the samples' logs.

## Limits

The loading factors assume IF nodes that hold their charge, and use one R_on for the three quads. The path gains are taken with the LO held, so the gain of each path during switching is taken as its held gain times its conversion coefficient. The extraction renumbers the switches, so the bench finds them by their gate nets (measure/probes.py) on the schematic and the extraction alike.
