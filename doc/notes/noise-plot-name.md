# Noise plot after many analyses

Symptom: the model bench's held-LO deck stopped with "no such plot named noise1" after its .noise run, although the analysis itself ran.

Cause: ngspice numbers a deck's plots with one counter across analyses, so after an operating point and 66 .ac runs the noise spectrum is not noise1. The noise bench runs .noise first, where the name happens to hold.

Fix: the deck selects the spectrum with `setplot previous` right after `noise`, since the integrated noise plot is the current one.
