# LNA NMOS gate leakage and V_X

Symptom: with the LNA NMOS at 24 um by 0.5 um and the servo in NMOS triode segments, V_X fell to 0.29 V at ff_hot and the TIA tail kept only 24 to 30 mV of V_DS - V_DSsat, against 0.34 V and 45 mV with the PMOS servo. Shortening the servo segments from 70 um to 40 um barely moved it, so the servo's share of the gate's DC level was not the cause.

Cause: the amplifying NMOS gate draws about 80 nA at ff_hot (16 nA at tt) through the gate-feed triode device (about 1.2 Mohm) and the servo. The drop across the gate feed puts the gate about 55 mV below the midpoint, and the self-bias loop then sets V_X lower by the same amount. The first cut's smaller gate had the same effect behind its 3 Mohm feed.

Fix: the NMOS stays at 24 um by 0.5 um in 4 fingers (12 um2), which halves the leakage and raises V_X to 0.39 V at ff_hot, for about 0.25 dB of noise figure (its flicker share rose from 7% to 9%). The TIA pair went from 100 um to 200 um wide, which lowers its V_GS by about 25 mV. The tail now keeps 78 mV or more at every corner (headroom bench, schematic).
