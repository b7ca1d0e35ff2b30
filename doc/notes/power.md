# Total power against 4 mW

Symptom: with the LO buffer at 2.0 mW and the inverters at 220 uA per side, the chain drew about 4.3 mW at tt.

Cause: the inverters' mirror gave four times the reference, more than the 150 uA per side that the budget assumed, and the LO buffer needs 2.0 mW for edges near 35 ps.

Fix: the inverter mirror gives 2.75 times the reference (about 150 uA per side at tt), and the switches went to 0.67 um, which lightens the LO load. The chain bench of the CI sign-off run reads 3.80 mW at tt with the LO running, of which the LO buffers take 1.94 mW (schematic).
