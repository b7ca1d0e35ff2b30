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

Fix:
- s11: the reflection is fitted jointly with the mixer's image, 4 MHz away, over 0.1 us (0.4 beats
  of the two) from 0.02 us on, in a 0.12 us transient (0.32 us before, with a window of one whole
  beat). On the schematic at tt, the 0.1 us window and the full beat read -13.601 and -13.601 dB
  at 5500 MHz, -13.792 and -13.793 dB at 5650 MHz, -13.899 and -13.902 dB at 5800 MHz; left out
  of the fit, the image moves the short window's figure by up to 0.16 dB. measure/tones.py takes
  the least number of beats as an argument, 1 unless a bench asks for fewer, and still refuses an
  ill-conditioned fit. One s11 run on the extracted core now takes about 185 s, against 391 to
  424 s.
- startup: each ramp's transient stops 101 us after the ramp ends, the last time that the
  measurement reads (301 us for both ramps before). The first CI run with it lost the planted
  fault bias_startup_pullup: with the start-up device off, the core had reached its operating
  point by 301 us but not by 102 us, so the check that a run ends at its reference stopped the
  run with an error in place of a failing figure. That check now stops only a run whose start-up
  errors read settled (a pass it could not found); a run that misses the rows reports its figures
  (99.9% at ss_cold with the fault).
- noise: the gain transient ends at 0.6 us; on a noise run of the extracted core at tt (the one
  with the tanh LO sources above), the window from 0.1 to 0.6 us read the same gain as the one to
  0.62 us to 0.001 dB, while one from 0.05 to 0.55 us read 0.05 dB low, so the start stays.
- layout: each amplifier row's two dummies are one finger each, not half an amplifier; the
  extracted core has 231 MOS devices in place of 247, and its figures are unchanged (path gains
  to four digits).
