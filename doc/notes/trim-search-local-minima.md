# Trim search stopped short of the lattice's best

Symptom: with each path's code stepped one at a time, the trim bench's seeded cases (1.1% gain and 0.75 degree drive errors a path, model parameters from the block benches at tt) ended 6 to 15 dB under the best of the 512 codes in 6 of 20 cases, at 31 to 35 dB. A second set of coordinates, one path up and the next down, ended at exactly the same codes.

Cause: a lone path's step is 3.1% of its gain from code 4 to 5 and 4.6% from 3 to 4, and the step moves the other two paths by about 0.7%. The residual at the fundamental therefore lies on an uneven lattice whose fine points are reached only by moving all three codes together, which a search over single paths never tries. Pair moves are sums of single moves and add nothing.

Fix: a fourth coordinate moves all three codes. Kept on any fall, it drove the codes to 000 or 777 for a fall of a few percent, because a step of all three scales the whole gain, and at 777 the vdd supply draws 0.45 mW more than at mid-code, which would take the total at tt over 4 mW. A move of all three down is now kept only for a fall of more than an eighth (a move up raises the gain, so any fall there is a smaller residual), no step up may take the codes' sum over 16 (at most 0.21 mW over mid-code), and a reading under the detector's noise floor ends the search. The 20 seeded cases then end within 6 dB of the lattice's best (worst 5.7 dB, case 9 at 32.0 dB), and the 30 mismatch samples of the drawing before commit d2e8783 at 32.8 dB or better (Trim search, Results; Rejection before trim, Rejection after trim).
