# CI over its 30 minutes

Symptom: the whole `.ci/run` took 35 to 36 minutes on 8 cores with the extracted core, against
30. The chain, noise and s11 benches held 194 of its 252 CPU minutes, s11 alone 81 (three
frequencies at four corners).

Cause: a profile of the extracted chain at tt (ngspice `rusage all` after 0.03 us) gave 3662 time
points for 58 LO periods, 63 a period, 3.5 Newton iterations each, and 88% of the time in device
evaluation. The steps follow the breakpoints of the three pulse LO sources, twelve a period:
looser tolerances (reltol 5e-3, or vntol and abstol raised) moved the count of points and
iterations by under 5%, and a 20 ps in place of a 15 ps largest step cut the s11 bench by 4.5%.
So the time goes with the simulated time and with the number of devices that the extraction
makes, one a finger.

Tried and dropped:
- LO sources of tanh shape with the same 30 ps edges set no breakpoints and took 1513 points in
  place of 3662, but the buffer's own edges were then resolved only by the 20 ps largest step: the
  chain's gain from the EMF read 20.33 dB on the schematic at tt against 20.70 dB with the pulses
  (20.69 dB with the pulses and tight tolerances). With a 10 ps step it read 20.56 dB for 3010
  points and only 9% fewer iterations. The pulse sources stay.
- The LNA PMOS in 32 um fingers, half the devices: the kit's model does not scale to such fingers
  (doc/notes/pmos-finger-width.md).
- The start-up transients stopped 101 us after each ramp's end, the last time that the
  measurement reads, in place of 301 us for both. That took the bench from 28 to 18 CPU minutes
  in CI (its 38 runs with the fault's), but the LNA error read 1 us before the record's end came
  out wrong: 0.36% at ss_hot against 0.0004% from the 301 us record at the same time, on the
  same extraction. The records are 301 us again; a record that ends some way after the last time
  read may keep most of the saving, and was not tried. The first CI run with the short records also lost the planted
  fault bias_startup_pullup: with the start-up device off, the core reached its operating point
  by 301 us but not by 102 us, and the check that a run ends at its reference stopped the run
  with an error in place of a failing figure. That check now stops only a run whose start-up
  errors read settled, a pass that it could not found; a run that misses the rows reports its
  figures (99.9% at ss_cold with the fault).

Fix:
- s11: the reflection is fitted jointly with the mixer's image, 4 MHz away, over 0.1 us (0.4 beats
  of the two) from 0.02 us on, in a 0.12 us transient (0.32 us before, with a window of one whole
  beat). On the schematic at tt, the 0.1 us window and the full beat read -13.601 and -13.601 dB
  at 5500 MHz, -13.792 and -13.793 dB at 5650 MHz, -13.899 and -13.902 dB at 5800 MHz; left out
  of the fit, the image moves the short window's figure by up to 0.16 dB. measure/tones.py takes
  the least number of beats as an argument, 1 unless a bench asks for fewer, and still refuses an
  ill-conditioned fit. One s11 run on the extracted core now takes about 185 s, against 391 to
  424 s.
- chain: the fit runs from 0.15 to 0.65 us (0.05 to 0.85 us before). The IF nodes settle over
  the first 0.15 us, and windows that begin at 0.05 us read the droop up to 0.09 dB low (1.08
  against 1.17 dB at ss_cold); from 0.15 us a 0.5 us window, 0.62 beats of the tones 1.25 MHz
  apart, reads the figures of a 0.5 us window from 0.35 us within 0.02 dB (rejection within
  0.2 dB) at all four corners of the extracted core (the chain data of the first CI run below).
- noise: the gain from the EMF is fitted from 0.15 to 0.4 us, half a period of the 2 MHz IF, in
  a 0.4 us transient (0.1 to 0.62 us before). On the same run's data it reads within 0.005 dB of
  the 0.1 to 0.6 us window at every corner; a window from 0.1 us that short reads up to 0.02 dB
  low.
- layout: each amplifier row's two dummies are one finger each, not half an amplifier; the
  extracted core has 231 MOS devices in place of 247, and its figures are unchanged (path gains
  to four digits).

Result, on this machine, where the chain bench (changed only by the 16 dummy fingers) ran 1.4
times slower than in the CI run of the last landing (1333 to 1407 s against 935 to 1011 s a
corner): the CI run on a clean clone with the s11 window, the short start-up records and the
dummies took 35.4 minutes (255 CPU minutes); with the chain and noise windows as above as well,
28.1 minutes (200 CPU minutes); with the start-up records back at 301 us, the last run took
31.7 minutes (224 CPU minutes, the start-up bench 28 of them, and every bench 5 to 10% slower
than in the run before, the machine's own spread). Scaled by the chain's 1.4, the last run would
take about 23 minutes on the machine of the last landing's CI; that is an estimate, not a run.

## Still over 30 minutes on the CI machine

Symptom: with the changes above, the CI run of the landing took 2310 s (38.5 minutes), 1.21 times
the 31.7 minutes of the same commit here. The estimate above had scaled the wrong way: the CI
machine is not faster than this one, and its speed varies from run to run.

Cause: the same 224 CPU minutes, and the faults stage, which signoff runs after every spec row,
held the planted LO phase slip's 30 mismatch samples at 38 s each (5.4 minutes of wall time).
Each mismatch sample solved 20 operating points from scratch, each through dynamic gmin stepping
(about 400 Newton iterations, 1.2 s); the direct iteration does not converge from zero even with
1000 iterations allowed.

Tried and dropped:
- The pulse LO sources in place of tanh-shaped ones again, now against references with a 1 ps
  largest step and reltol 1e-4 over 0.03 us at tt (extracted core): the tanh sources need a
  truncation tolerance of 2, or a 10 ps largest step, to drive the switch gates within 25 mV rms
  of their reference, as the pulses do at trtol 20, and then take as long or longer (51 to 78 s
  against 50 s). Both references drive the gates within 5 mV rms of each other, so the source
  shape itself does not matter.
- KLU in place of Sparse 1.3: the same 43 s, since 88% of the time is device evaluation.
- A shorter chain window with the same tones: from 0.45 us down, the fit of the IF tones at DC,
  2, 3.25 and 4.5 MHz has a condition number over 10 (23 at 0.4 us, 56 at 0.35 us).

Fix:
- Settling term in the tone fit: measure/tones.py can add c exp(-(t - start)/tau) to the fit, with
  tau searched on a logarithmic grid. The IF output settles with one time constant of 15 to 22 ns
  at the four corners (the IF nodes), so the fits can start at 0.05 us. On the extracted CI data
  of the commit above, the chain fitted from 0.05 to 0.55 us with the term reads cg within 0.02 dB,
  droop within 0.02 dB and rejection within 0.13 dB of the fit from 0.15 to 0.65 us without it
  (without the term the window from 0.05 us reads the rejection up to 4.5 dB low); the noise
  bench's gain fitted from 0.05 to 0.3 us reads within 0.002 dB of the window from 0.15 to 0.4 us.
  The IF node's own LO ripple hides its settling from the search, so its fit takes the output's
  tau. The chain transient is now 0.55 us (0.65 before) and the noise bench's 0.3 us (0.4).
- s11: a window from 0.015 to 0.065 us (0.2 beats of the tone and its image) in a 0.065 us
  transient reads within 0.03 dB of the 0.02 to 0.12 us window at all twelve points of the same
  CI data, and within 0.01 dB at ff_hot, where the reflection is largest (-13.6 dB).
- mismatch: one operating point is solved first and its node voltages go into the other two decks
  as .nodeset lines; their 20 operating points then take about 10 iterations each, the path gains
  agree to five digits (rejection 27.8379 against 27.8382 dB at sample 1), and the held-LO deck
  takes 6 s in place of 25 s. The LO transient reads three periods after one in place of four
  after two, within 2e-4 degree.
- start-up: a 2 us largest step in place of 0.2 us. At the two worst mismatch samples at ss_cold,
  at ss_hot and with the planted start-up fault, the errors agree within 1e-4 % (0.02837 against
  0.02844 % at sample 7, 99.949 % with the fault), and the bench took 40% less CPU time in CI.
- .ci/run starts the two configurations side by side, so the core's 40 s no longer add to the
  main run's.

Result: on a clean clone here the whole `.ci/run` took 21.6 minutes (commit 9a006ab, exit 0,
SIGNOFF OPEN for the main configuration with the same pending rows, SIGNOFF PASS for the core, the
three planted faults caught), with 160 CPU minutes against 224: the chain 61, the noise bench 34,
s11 21, the mismatch bench 18 with the fault's reruns, the start-up bench 17. The planted faults'
stage took 160 s of wall time in place of 321 s. The figures moved by at most 0.02 dB in gain and
droop and 0.13 dB in rejection at the four corners, and the noise figures by under 0.003 dB. A
second run on a clean clone (commit 1f65f89, where the chain's output fit returns its settling
time in one pass) gave every figure identical and took 23.4 minutes and 177 CPU minutes, the chain
runs 1025 to 1096 s against 887 to 944 s: the spread of this machine from run to run. At the 1.21
of the last landing's CI machine the two runs would take about 26 and 28 minutes there, an
estimate that leaves little margin if that machine is slower again.

## The model bench inside 200 CPU minutes

Symptom: the model bench adds a 0.3 us single-tone chain at four corners, about 27 CPU minutes on Magic's netlist, to the 160 to 177 minutes of the runs above, and redrawing the amplifier PMOS in fingers of 12 um or less raised every transient's time by about a fifth (s11 at 5800 MHz, tt: 121 s against 98 s, side by side).

Cause: Magic extracts every gate finger as a device, so the simulator evaluated 282 PSP instances in the core where 111 devices carry the same nets.

Fix: the benches simulate the extraction with its parallel fingers merged (doc/notes/finger-extraction.md). The CI run on a clean clone at commit 0df237b took 13 minutes, its bench runs 96.4 minutes (chain 29.9, noise 16.8, model 16.7, s11 9.5, mismatch 9.1 with the fault's reruns, start-up 6.7), and every process that `.ci/run` started 95.1 CPU minutes, which `.ci/run` now prints. Spread evenly over two cores that would be about 50 minutes, an estimate.
