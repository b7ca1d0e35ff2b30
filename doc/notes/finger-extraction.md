# One simulator device per extracted finger

Symptom: with the amplifier PMOS redrawn in 10.67 um fingers, the same s11 run at 5800 MHz and tt took 121 s against 98 s on the earlier drawing, run side by side. Over the whole sign-off that is about 35 CPU minutes more, with the model bench still to come inside 200.

Cause: Magic extracts every gate finger as a device of its own. The core reached the simulator as 282 PSP instances (each 256 um amplifier PMOS as 24), where LVS counts 125 devices after merging parallel ones. Device evaluation takes most of each transient.

Fix: `make netlist` runs Magic's extraction and then layout/fingers.py, which merges fingers that share model, length, gate, bulk and both diffusion nets into one device with the summed width, finger count and junction areas and perimeters of each net. Every wiring capacitor is copied unchanged. The configurations name the result as the core's `extracted` netlist, and signoff still runs DRC and LVS on the GDS. The kit's mismatch draws delvto from the whole device's area, so one merged device spreads as its fingers' mean does. Checks on the drawing with shielded paths, tt:

| bench | Magic's netlist | merged netlist |
|---|---|---|
| s11 at 5800 MHz, side by side | -14.417 dB, 94 s | -14.418 dB, 48 s |
| chain | cg 26.00 dB, rejection 86.9 dB, 683 s | cg 26.04 dB, rejection 87.9 dB, 394 s |
| headroom | sat_min 93.9 mV, trim step 2.59% | 93.9 mV, 2.59% |

The chain runs were not side by side and ran under different loads, so only their figures compare closely.
