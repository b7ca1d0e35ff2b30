# IF response fit failed on mismatch samples

The first run of the channel record (`make channels`, commit 6d5f7f5) stopped on 17 of the 30
samples at tt and 2 at ss_hot. The model's IF response is fitted as two sections to the held-LO .ac
of state 101, and the fit must come within 0.1 dB of it between 0.1 and 5 MHz. With the mismatch
draws the response below about 300 kHz bends a little more than the low section can follow, and
the fit missed by 0.12 to 0.17 dB at 125 kHz while it stayed within 0.08 dB above 250 kHz.

Every figure of the channel record is taken at 2 MHz, where the model normalises the IF response
to 1, so the fit's shape does not enter it. The record now fits with a tolerance of 0.3 dB and
prints the fit error of each sample (if_fit_error_db, 0.03 to 0.28 dB at tt in the run at commit
3a9c795). The model bench keeps its 0.1 dB on nominal devices. The packet record uses the IF
response across the whole channel. Its two samples fit within 0.12 dB (tt, sample 26) and 0.04 dB
(ss_hot, sample 6), the larger error at the lowest subcarrier.
