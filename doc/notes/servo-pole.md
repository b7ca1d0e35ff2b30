# DC servo with its own pole

Symptom: with the PMOS triode servo the servo loop gain ran from below 1 at ss_cold to about 6 at ff_hot, so its crossover moved from nothing to 130 kHz and the LO-held response over the subcarriers spread by 4.1 dB at ff_hot (subcarriers bench, schematic). With the gate feed shortened for the larger coupling capacitors, the PMOS servo also lost its loop gain at ss_cold altogether and the tia_loop post step found no crossover.

Cause: a PMOS triode device with its gate at vss and its channel near 0.5 V is barely on at ss_cold and well on at ff_hot, while the midpoint path it works against is an NMOS triode device with its gate at vdd, so their ratio, which sets the servo's loop gain, followed the corner.

Fix: the servo is five NMOS triode segments of 0.15 um by 40 um per side, with a 7.3 pF differential capacitor (cap_cmim, 70 um) between the two sides after the third segment. The loop gain holds at 11.7 to 12.6 dB over the four corners, the crossover lies between 7 and 18 kHz with 70 to 73 degrees of margin, and the subcarrier spread is 0.7 to 1.2 dB. The capacitor is differential, so the common-mode start-up does not see it: the start-up rows hold for all 30 mismatch samples at ss_cold (worst 0.03%).
