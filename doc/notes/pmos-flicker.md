# PMOS flicker noise at the 2 MHz IF

Symptom: the first noise estimate, from a scratch deck of the core with ideal LO edges and an ideal TIA (not a project bench), was near 22 dB.

Cause: at L = 0.13 um the PMOS flicker corner lies near 5 MHz, so its input noise at 2 MHz is 11 to 13 nV/rtHz against 4.6 to 5.6 nV/rtHz for the NMOS. The PMOS channel then gave over half of the output noise. The 450 ohm source is also loaded to about 0.43 of its EMF, because the LNA gate capacitance sits on the RF pins through the switches.

Fix, partial: both inverter devices went from 24 and 32 um to 48 um (flicker falls with area and g_m rises), for 1 dB with an ideal TIA. The R_on map (doc/noise_map.md) then showed that smaller switches load the source less and gain more than their own noise costs, 19.9 dB at 1 kohm against 21.4 dB at 400 ohm, so the switches went from 1.7 to 0.67 um. The row stays above 18 dB.
