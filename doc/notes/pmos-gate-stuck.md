# LNA PMOS gates stuck low after power-up at ss_cold

Symptom: after a 1 us supply ramp at ss_cold, every inverter carried 1.4 mA instead of 115 uA, still rising at 300 us.

Cause: the PMOS gates charge from vbp through a PMOS triode device with its gate at vss. At ss_cold vbp is only 0.48 V, so that device sits near threshold, its resistance runs to hundreds of megohms, and the 4 pF coupling capacitor holds each PMOS gate near 0 V.

Fix: an NMOS triode device with its gate at vdd in parallel. It conducts hard while the PMOS gate is low and sets the resistance where vbp is low. Every corner now settles within 0.02% by 100 us after the ramp.
