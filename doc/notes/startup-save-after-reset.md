# Start-up bench read the LNA currents at the end of each record

The start-up bench names the six LNA device currents in a `save` line ahead of `op`, then runs
one transient for each supply ramp after `reset`. `reset` drops the save list, so the transients
kept the node voltages but not the device currents, and `@n...[ids]` then returned the device's
last value as a scalar. wrdata wrote that value at every time point, so the LNA columns of
startup_1u.dat and startup_100u.dat were flat, and lna_error_pct was the error at the end of the
301 us record rather than 100 us after the ramp. The bias error, read from the node voltage vr,
was not affected.

The save line is now repeated after each `reset`. At tt with the extracted core the LNA error
100 us after the ramp reads 0.0014% (1 us ramp) and 0.0007% (100 us ramp), against 1.1e-5% and
2.7e-5% before (`signoff sim signoff/polka_triplet.toml startup --corner tt`), far inside the 2%
of the row.

The corners show more. In the schematic run of every bench at commit a56a48a the LNA error reads
0.38% at ss_hot, where the bench read 6e-5% before, and 0.45% at the worst of the 30 mismatch
samples at ss_cold (sample 19), where the run at commit 0df237b read 0.029% with the extracted
core. With the extracted core the CI run of commit 843f473 reads 0.37% at ss_hot and 0.49% at the
worst sample at ss_cold (sample 23). The slow self-bias is still settling at 100 us there. Both
rows keep a margin of four or more to their 2%.
