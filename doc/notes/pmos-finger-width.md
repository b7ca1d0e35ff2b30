# LNA PMOS drawn in wider fingers

Symptom: with the amplifier PMOS drawn as 8 fingers of 32 um (and the mirror as one finger of
32 um) in place of 16 fingers of 16 um, the core_paths bench's path gain fell from 31.97 to
29.51 V/V at tt on the schematic, 0.7 dB. The change was meant to halve the PMOS devices that
the extraction makes, one per finger, to shorten the benches.

Cause: the kit's sg13_lv_pmos model at L = 0.5 um does not scale with the finger width beyond
about 12 um. One finger at V_GS = -0.45 V and V_DS = -0.6 V, at tt, carries per um of width:

| finger width (um) | 2 | 4 | 8 | 12 | 16 | 18 | 24 | 32 |
|---|---|---|---|---|---|---|---|---|
| current (uA per um) | 1.00 | 0.96 | 0.93 | 0.92 | 0.85 | 0.72 | 0.24 | 0.05 |

Fix: the fingers stay at 16 um, where amplifier and mirror fingers are alike, so the 1:8 ratio
holds whatever the model does there. Only the dummies changed (doc/notes/ci-time.md). The
current density at 16 um is 8% under the narrow-finger trend; fingers of 12 um or less would keep
every device inside the range where the model scales, at the cost of a third more devices.

Later the amplifier PMOS went to 24 fingers of 10.67 um (256.08 um) and the mirror to 3 fingers
of the same width (32.01 um), so both stay in the range where the model scales and the 1:8 ratio
still comes from alike fingers. Because the mirror sets the current, the amplifier PMOS of path a
carries 247.5 uA at tt against 247.2 uA with 16 um fingers (operating point of the headroom
bench's circuit on the schematic, both with the later trim legs). The extracted core holds 311
devices in place of 260, which lengthens every bench that simulates it.
