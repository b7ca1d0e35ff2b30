# Unequal LO nets in the first core layout

Symptom: in the first extraction of the core the six LO nets carried 7.0 to 11.4 fF of wire (lop_a 10.3, lon_a 7.0, lop_b 11.4, lon_b 10.6, lop_c 7.4, lon_c 9.9 fF). In the whole-chain bench at tt, quad b's drives arrived about 3 ps late, the rejection of an input at the LO fundamental fell from over 80 dB on the schematic to 26 dB, and the LO buffers took 0.97 mW against 0.81 mW on the schematic.

Cause: the six tracks ran side by side at the 0.5 um pitch and were lengthened to one length. Most of each net's capacitance was coupling to the neighbouring LO tracks, so a net's load depended on which tracks lay beside it, and equal lengths did not give equal capacitance. lon_a at the bottom edge had one neighbour and lop_b in the middle had two long ones.

Fix: every LO track now lies between two vss shields, with vertical Metal3 shields between the gate stubs. The nets are nested by the width of their gate pair, so a shorter track gets longer stubs, and no track is lengthened. The extraction gives 4.84 to 4.90 fF for every net, 0.37 to 0.47 fF of it to the other LO nets. The LO channel grew from 4.1 to 19.6 um in height and the core area by 3.7%. The LO buffer power and the rejection on this extraction are left to the chain bench.
