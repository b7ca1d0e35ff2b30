# Coupling capacitor over the MIM area limit

Symptom: with the coupling capacitors at 80 by 80 um, the kit's DRC reported MIM.g on all twelve (at most 5625 um2 of MIM in one device). Once each was split in two, TM1.b and MIM.e fired between the halves.

Cause: one cmim PCell of 6400 um2 is over the limit. The PCell draws its TopMetal1 plate 0.31 to 0.47 um inside the MIM edge at this size, so a TopMetal1 strip drawn from the MIM edge left a notch against the plate and faced the MIM across less than 0.6 um.

Fix: layout/core.py draws a capacitor above the limit as equal pieces in parallel, 2 um apart, and joins their TopMetal1 plates with a strip as wide as the PCell's own plate and their Metal5 plates across the gap. LVS merges the pieces into one device of the schematic's area.
