# Real-number model

The model in model/ is a baseband-equivalent description of the front end in SystemVerilog, run in
Icarus (`iverilog -g2012`). An RF input is a tone of EMF e_n near the LO harmonic n (1, 2, 3, 5 or 9)
at an IF f above it. Each tone is carried as a phasor at its IF. The source loads the pins in the
tone's mode, each quad converts the pin voltage with its own coefficient, each path scales its IF
voltage by its gain at the present trim codes, and the currents add at the TIA input:

    pin_n = p_n e_n
    y_n   = H(f) / H(f_ref) * sum over k = a, b, c of  g_k(codes, t) * conj(c_k,n) * pin_n

Every parameter comes from block simulations at the same corner and from the same netlists (the
`model` bench below). The model reads them from a file and stops on a parameter that is missing,
repeated, unknown or unreadable.

## Conversion coefficient

A quad whose IF node holds its charge across the LO period settles where the mean current into
the node is zero. With the switch conductance g(V_GS) and the gate drives v_lop,k and v_lon,k of
quad k, the IF voltage is the pin voltage weighted by the balance of the two switch pairs:

    c_k,n = < (g(v_lop,k) - g(v_lon,k)) exp(-j n 2 pi f_LO t) > / < g(v_lop,k) + g(v_lon,k) >

The means run over whole LO periods. An ideal 50% square wave gives 2/(n pi) at odd n and 0 at even
n. Finite edges lower the odd coefficients, and the conductance weighting accounts for the
interval where both pairs conduct partly. A tone lies above its LO harmonic, so it is converted by
the conjugate coefficient, and a drive that lags by phi turns the IF phasor by +n phi. The phase of
c_k,n therefore carries the drive's timing, and no phase or duty parameter is needed.

The coefficient was checked against the chain bench with all three quads on a 0 ohm source, on the
schematic, where the IF node of path a over the EMF equals the coefficient. The chain runs were made
on a copy of commit 46c32ae whose chain deck had the two 225 ohm source resistors at 1 mohm, as the
loading run of `make loading` has them (`signoff sim signoff/polka_triplet.toml chain --corner CORNER
--schematic`), and read the wanted tone and the fundamental's tone (1935.25 MHz). The loading run
itself read 0.2130 at tt and 0.1915 at ss_hot for the third harmonic. The schematic coefficients
are from the `mismatch` bench's nominal run with `--schematic` at the same corner, the extracted
ones from the `model` bench runs below.

| corner | band | chain, 0 ohm, schematic | coefficient, schematic | difference | coefficient, extracted core |
|---|---|---|---|---|---|
| tt | 3 | 0.2134 | 0.2124 | -0.04 dB | 0.2072 |
| tt | 1 | 0.6774 | 0.6759 | -0.02 dB | 0.6823 |
| ss_hot | 3 | 0.1916 | 0.1987 | +0.32 dB | 0.1821 |
| ss_hot | 1 | 0.7050 | 0.7028 | -0.03 dB | 0.7138 |

Against the ideal 2/(3 pi) = 0.2122, the extracted core's third-harmonic coefficient is 0.21 dB
lower at tt and 1.33 dB lower at ss_hot, while the fundamental's stands 0.6 to 1.0 dB above 2/pi:
near each crossing both switch pairs conduct weakly, and the IF node holds the charge of the flat
parts of the wave. The formula holds within 0.04 dB except for the third harmonic at ss_hot, where
it reads 0.3 dB high; that 0.3 dB is most of the model's conversion gain error at the slow
corners (see Results). On the extracted core at tt the chain bench's IF node of path a over the pins
reads 0.2068 with the 450 ohm source, against the coefficient's 0.2072.

## Source loading

Each quad connects the pins through 2 R_on to its IF voltage v_k with the sign of its drive. With
a = R_S/(2 R_on), the mean product of two quads' switching waves (-1/3) gives, for a tone in band n,

    (1 + 3a) v_k = <s_k e> + a (v_k - (1/3) * sum over j != k of v_j)

In band n the three IF voltages carry the phase pattern exp(j n phi_k) of the drives at 0, 120 and
240 degrees. Where n is a multiple of 3 (bands 3 and 9) the other two paths add to 2 v_k, elsewhere
(bands 1, 2 and 5) to -v_k, so that

    p_n = 1 / (1 + L_n R_S / (2 R_on)),  L_3 = L_9 = 8/3,  L_1 = L_2 = L_5 = 5/3

R_S is the 450 ohm differential source, R_on the mean of 1/gds over the six conducting switches in
the held LO state 101. The derivation is that of the rejection bench (Rejection before trim, Source
loading of the two modes), which takes bands 1 and 3.

## Path gains and trim codes

The path gain g_k is the gain of path k from the pins to the IF output at 2 MHz with the LO held, on
the real TIA with the three LNAs, solved from the three held states 101, 110 and 011 as in the
headroom bench. Each path is stepped through its eight codes with the other two at mid-code 4, and
each step gives all three gains, because a code step in one path moves V_X and with it the other
two. The gains at any three codes are the mid-code gains plus each path's own step:

    g_k(a, b, c) = g_k(4, 4, 4) + sum over stepped path j of ( G_j,k(code_j) - g_k(4, 4, 4) )

where G_j,k(code) is path k's gain with path j at that code.

After a code change the LNA self-bias moves the gain with the time constant tau of its coupling
capacitors and triode devices, so a reading taken too soon returns a gain between the old and the
new one:

    g_k(t) = g_k,new + (g_k(t0) - g_k,new) exp(-(t - t0) / tau)

## IF response

The coupling capacitors with the self-bias, the DC servo and the TIA with its load shape the IF
response. A held-LO .ac of the summed path gain from 3 kHz to 10 MHz is fitted to two sections,
a low one with the zero at DC, a real zero and the servo's pole pair, and a high one with the TIA
pole and the next:

    H(s) = s (s + w_z) / (s^2 + s w_l / Q_l + w_l^2) * 1 / (1 + s / (w_h Q_h) + s^2 / w_h^2)

The two sections lie two decades apart, so each is fitted on its own side of 1 MHz with the other
divided out, by Sanathanan-Koerner iteration. The fit must hold within 0.1 dB between 0.1 and 5 MHz
or the bench stops. The model scales each band by H(f)/H(f_ref), with f_ref = 2 MHz, the IF of the
path gains.

## Noise

The IF output carries white Gaussian noise of the density of the noise bench's estimate at 2 MHz:

    S_out = S_devices + (pi^2 / 8) * 2 * 4 k T0 R_S * |y_3 / e_3|^2

S_devices is the .noise output density at 2 MHz with the LO held in state 101 and the source
resistors noiseless. The second term is the source's thermal noise (T0 = 290 K) in both sidebands
of the third harmonic, with the folded terms of the 9th, 15th and higher odd multiples of 3 (the
factor pi^2/8 = 1 + 0.23), through the model's own gain from the EMF. A record draws one Gaussian
value a sample, of variance S_out / (2 T_s) for the sample period T_s, from a seed.

## Modules

| module | file | function |
|---|---|---|
| mixer_path | model/front_end.sv | one path: conj(c) times the pin phasor, times the path gain |
| harmonic_band | model/front_end.sv | one band: the source loading p_n and the sum of the three paths |
| if_response | model/front_end.sv | H(f)/H(f_ref) of the two fitted sections |
| settling_gain | model/front_end.sv | a path gain that follows its target with the self-bias time constant |
| if_filter | model/front_end.sv | the two fitted sections of H as biquads at the sample period (bilinear transform prewarped at f_ref), normalised in size to 1 at f_ref |
| if_noise | model/front_end.sv | seeded white Gaussian noise of a given density, one value a sample |
| model_top | model/model_top.sv | reads every parameter, places the five bands, the three gains, the IF response and the noise, prints the figures and writes records |
| packet_top | model/packet_top.sv | bands 3 and 1 at fixed codes on a sampled stimulus, through if_filter and with the output noise, for the packet record (doc/packet.md) |
| mismatch_top | model/mismatch_top.sv | bands 1 and 3 at mid-code and at the same IF, for the rejection bench |
| gain_table.svh | model/gain_table.svh | the path gains at every trim code and their sum at any three codes, included by model_top, packet_top and the trim search's testbench |
| model_parameters.svh | model/model_parameters.svh | the names of the full parameter set, the band of each harmonic and the code and decibel helpers, included by model_top and packet_top |

The parameter reader (model/parameters.svh) is included by both top modules. A parameter file
holds one name and value a line, and `#` starts a comment.

`model_top` takes its options as plusargs:

| plusarg | default | meaning |
|---|---|---|
| +params=FILE | | the parameter file, required |
| +codes=ABC | 444 | trim codes of paths a, b and c |
| +if_hz=F | if_reference_hz | IF of every band |
| +droop_hz=F | 4.5e6 | second IF of the droop figure |
| +record=FILE | | write a record of the IF output, one sample a line |
| +samples=N, +period_ns=P | | length and sample period of the record |
| +band=N | 3 | band of the record's unit-EMF tone |
| +seed=S | 1 | seed of the record's noise |
| +after=ABC, +change_ns=T | | codes that take effect at time T of the record |

It prints cg_db (output over pin voltage in band 3), cg_emf_db (output over EMF in band 3),
rejection_db (band 3 over band 1 at the same IF), band_2_db, band_5_db and band_9_db (each band
over band 3), droop_db (H(2 MHz) over H(4.5 MHz)) and out_noise_nv (the square root of S_out).

`packet_top` reads the same parameter file and codes, and a stimulus of one sample a line: the time
and the complex envelopes (volts of EMF) of the wanted signal about 3 f_LO and of the blocker about
f_LO, each lying above its LO harmonic. The output before the IF response is Re{y_3 x_3} + Re{y_1 x_1}
with y_n the band's output at unit EMF and 2 MHz. It passes through if_filter at the stimulus's own
sample period, which must be even, and the white noise S_out is added.

| plusarg | default | meaning |
|---|---|---|
| +params=FILE | | the parameter file, required |
| +codes=ABC | 444 | trim codes of paths a, b and c |
| +stimulus=FILE | | the stimulus, required, `#` starts a comment |
| +record=FILE | | the IF output, one sample a line, required |
| +seed=S | 1 | seed of the noise |

It prints cg_emf_db, fundamental_emf_db (band 1 from the EMF), rejection_db and out_noise_nv at
2 MHz, and after the record the samples read and their period (samples, period_ns). A stimulus that
is missing, holds fewer than two samples, has an unreadable line or strays from its sample period
stops the run.

## Parameters

| parameter | meaning | block simulation |
|---|---|---|
| coefficient_N_K_re, _im | c_k,n for N = 1, 2, 3, 5, 9 and K = a, b, c | lo_phase.sp: LO transient of the buffer on the core, three periods after one, at most 5 ps a step, lop and lon of each quad; switch.sp: DC sweep of the gate of one switch of quad a, placed alone with source and drain at 0 V, its gds from -0.3 to 1.6 V |
| pin_over_emf_N | p_n | paths.sp: gds of the twelve switches in the held state 101 |
| gain_mid_K_re, _im | g_k at mid-code | paths.sp: .ac at 2 MHz in the three held states |
| gain_JC_K_re, _im | G_j,k(code c), c other than 4 | paths.sp: the same, path j at code c |
| if_reference_hz | 2 MHz, the IF of the path gains | paths.sp |
| if_zero_hz, if_low_hz, if_low_q, if_high_hz, if_high_q | the two sections of H | paths.sp: .ac of state 101 at mid-code, 10 points a decade from 3 kHz to 10 MHz |
| settle_s | tau | code_step.sp: 40 us transient with the LO held and a 2 MHz tone, path a stepped from code 4 to 5 at 1 us; the gain is fitted in windows of 0.5 us to a constant and one exponential |
| noise_device | S_devices (V^2/Hz) | paths.sp: .noise at 2 MHz in state 101 at mid-code |
| noise_source | (pi^2/8) 2 4kT0 R_S (V^2/Hz at the EMF) | the source resistance of the benches |

## Bench

The `model` bench is a command bench (`python3 -m measure.model`) that lists lo_buffer, core, tia
and bias as cells, like the rejection bench, and runs at the four corners. Its decks include the
corner's header and netlist from signoff and place the top level with its estimated wire loads. The
RF pins see 225 ohm a side, the LO phases come from 100 ohm with 30 ps edges, the trim pins sit at
mid-code and the IF outputs carry 1 pF a side. Apart from the block decks above it runs
operating_point.sp once, whose node voltages start the other operating points through .nodeset.

Its reference is chain.sp, the whole chain with the extracted core and the wanted tone alone
(5798 MHz, 2 MHz IF) for 0.3 us. As in the noise bench's gain fit, the output is fitted from
0.05 to 0.3 us, half a period of the IF, with a term for the IF nodes' settling; the pins are fitted
at the tone, the LO harmonics 1 to 3 and the tone's image.

| figure | meaning |
|---|---|
| cg_error_db | magnitude of the model's conversion gain minus the chain's, from the RF pins at 2 MHz (row model_agreement, at most 1 dB) |
| cg_difference_db | the same difference with its sign |
| cg_model_db, cg_chain_db | the two conversion gains |
| cg_emf_difference_db | the difference of the gains from the EMF, which the loading factor enters |
| model_rejection_db | third-harmonic gain over fundamental gain, both at 2 MHz, nominal devices, from the model |
| model_droop_db | the model's gain at 2 MHz over 4.5 MHz |
| model_band_2_db, model_band_5_db, model_band_9_db | bands 2, 5 and 9 over band 3, from the model |
| model_noise_nv | the model's IF output noise density, nV/sqrt(Hz) |
| model_nf_db | the noise figure that model_noise_nv and the model's gain from the EMF imply, as the noise bench defines it |
| coefficient_3, coefficient_1 | mean magnitude of the three paths' coefficients |
| edge_loss_db | coefficient_3 against 2/(3 pi) |
| ron_ohm | R_on of the loading factors |
| if_fit_error_db | worst error of the fitted IF response between 0.1 and 5 MHz |
| settle_us, code_step_pct | tau, and the step of the summed gain in state 101 that it was fitted on |
| if_droop_held_db | the fitted response's droop, which is the model's |
| cpu_blocks_s, cpu_paths_s, cpu_code_step_s, cpu_chain_s, cpu_model_s | CPU seconds of each part: operating point, LO transient and switch sweep; held-LO .ac and .noise; code step; chain; fits and Icarus |

## Results

The `model` bench in the sign-off run of `.ci/run` on a clean clone at commit 0df237b: the core
extracted from the drawing with each path's nets shielded, its fingers merged, the LO buffer, TIA
and bias schematic, nominal devices.

| corner | cg_model_db | cg_chain_db | cg_error_db | cg_difference_db | cg_emf_difference_db | model_rejection_db | model_droop_db | coefficient_3 | settle_us | model_noise_nv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 26.06 | 26.03 | 0.03 | +0.03 | +0.06 | 76.1 | 0.82 | 0.2072 | 7.4 | 353 |
| ss_cold | 23.93 | 23.45 | 0.48 | +0.48 | +0.35 | 56.6 | 1.07 | 0.1874 | 12.6 | 300 |
| ss_hot | 24.14 | 23.69 | 0.45 | +0.45 | +0.36 | 55.0 | 1.13 | 0.1821 | 14.3 | 396 |
| ff_hot | 26.87 | 26.80 | 0.08 | +0.08 | +0.31 | 77.1 | 0.60 | 0.2100 | 5.6 | 418 |

The model's conversion gain lies within 0.48 dB of the chain's at every corner, above it at the slow
corners, where the coefficient reads high (see Conversion coefficient). The chain bench of the same
run, with its three tones over 0.55 us, read droops of 0.88, 1.13, 1.18 and 0.63 dB at tt, ss_cold,
ss_hot and ff_hot, against the model's 0.82, 1.07, 1.13 and 0.60 dB. On the drawing before the paths
were shielded, with Magic's netlist (commit d90a977), the differences were 0.13, 0.33, 0.30 and
0.08 dB: the redrawn core and its new trim legs raised the model's gain at the slow corners by about
0.25 dB and the chain's by about 0.1 dB, which was not traced further.

The noise figure that the model's density and gain imply (model_nf_db) reads 18.69, 18.63, 20.33
and 19.39 dB at tt, ss_cold, ss_hot and ff_hot, against the noise bench's 18.75, 18.97, 20.69 and
19.69 dB in the same run. The differences follow the gain's.

CPU seconds of each part in the same runs, eight simulations side by side:

| corner | blocks | held-LO .ac and .noise | code step | chain | model | total |
|---|---|---|---|---|---|---|
| tt | 7 | 6 | 23 | 213 | 1 | 250 |
| ss_cold | 6 | 7 | 23 | 212 | 1 | 249 |
| ss_hot | 6 | 8 | 18 | 210 | 1 | 242 |
| ff_hot | 6 | 7 | 23 | 220 | 1 | 256 |

The four corners take 17 CPU minutes, 85% of it in the chain.

## Limits

- The coefficient takes one switch's conductance for all twelve, and in a mismatch sample that
  switch carries a draw of its own. It leaves out the switches' capacitance and the IF nodes'
  ripple, and reads about 0.3 dB high at the slow corners.
- The path gains are taken with the LO held, so the LNAs' bias with the LO running and the IF
  node's source impedance during switching are those of the held state.
- The code response adds each path's step to the mid-code gains, which holds to first order, and
  every path and step settles with the one time constant measured on path a's step from 4 to 5.
- The noise is white at its 2 MHz density, and the model's noise gain is that of band 3.
- Coupling between the paths' nets in the drawn core is seen by the chain, not by the held-LO
  gains, so model_rejection_db is the rejection of the model's own parameters.
