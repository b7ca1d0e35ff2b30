# Trim search

Each IF-LNA has a 3-bit current trim (trim_a, trim_b, trim_c, mid-code 4) that steps its path's
gain by about 3% around mid-code. The trim search in rtl/trim_search.sv sets the three codes after
power-up. A test tone at the LO fundamental reaches the IF output only through the paths' gain and
phase errors, so the search lowers that tone's IF amplitude, read by an amplitude detector behind
the TIA, by coordinate descent over the codes.

## Operation

A search starts from the codes in place (4, 4, 4 after reset). It waits, takes a reference
reading, and then tries four coordinates in turn: path a's code, path b's, path c's, and all three
codes together. A coordinate first steps up one code. While the reading falls, the step is kept and
another taken in the same direction. If the first step up does not lower the reading, one step down
from the kept codes is tried, and the coordinate continues downwards while the reading falls. A
pass over the four coordinates that keeps no new code ends the search.

The fourth coordinate exists because the legs' steps are uneven: 3.1% of a path's gain from code
4 to 5 and 4.6% from 3 to 4 at tt, and a step in one path moves the other two by about 0.7%
through the shared summing node. A move of all three codes therefore shifts the residual by the
differences of three steps, finer than any single step, and reaches lattice points that single
moves cannot (design note "Trim search stopped short of the lattice's best"). The same move scales
the whole gain and the LNA current by about a step, which lowers the reading by itself when it goes
down and raises the current when it goes up. A move of all three down is therefore kept only where
the reading falls by more than an eighth, and a move up on any fall. No step up, of one path or of all three, may take the sum of the codes over 16, which bounds
the LNA current after trim (Results).

The LNA self-bias moves the path gain with a time constant of 7.4 us at tt after a code step
(Real-number model, Path gains and trim codes). Every code change is therefore followed by a wait of
5000 clocks (100 us, 13 time constants) before the next measurement is requested. A reading below
256 counts ends the search, because there the detector's noise rather than the residual decides
the next step. A search ends after 63 measurements at the most, and a measurement that does not
come within 1 ms ends it with `error` set and the best codes found so far applied.

The testbench's searches took 1 to 27 measurements, at most about 5.5 ms with its 100 us detector.

## Ports and parameters

The ports and their timing are listed in the datasheet, section Trim search. Every output comes
from a register that reset sets, or from the state register alone (busy): the codes to 4 and the
flags low.

| parameter | value | meaning |
|---|---|---|
| WAIT_CYCLES | 5000 | clocks from a code change to the next request |
| TIMEOUT_CYCLES | 50000 | clocks that a request waits for meas_valid |
| MAX_MEASUREMENTS | 63 | measurements after which a search ends |
| FLOOR | 256 | reading under which a search ends |
| MAX_SUM | 16 | largest sum of the three codes that a step up may reach |

## Testbench

The `trim_bench` command bench (measure/trim_bench.py) runs once, with no corner. It first runs the
block benches of the model at tt on the sign-off netlists (operating point, LO drives, switch
sweep, held-LO path gains at every code of every path, .noise, and the code-step transient), so
that the model's parameters are those of the drawn core. It then runs benches/trim_bench.sv in
Icarus (`iverilog -g2012`) with the RTL and the model's front end.

The testbench places the search on a 50 MHz clock around the model. The three path gains follow
the codes with the self-bias time constant (`settling_gain`), and one `harmonic_band` of band 1
carries the test tone, 20 mV of EMF at the LO fundamental plus the 2 MHz IF. The detector answers
a request 100 us later with the mean of the tone's IF phasor over those 100 us, plus complex
Gaussian noise of the model's output density over the same time (sqrt(S/T) a component), as an
unsigned count of 1 uV. Its noise is about 35 counts, and 256 counts correspond to about 60 dB of
rejection at tt. Two more bands, 1 and 3 with the gains settled at any codes, give the rejection
(third over fundamental, as in the rejection bench) at the codes reached and at all 512 codes.

Case 0 takes the parameters as the block benches give them. Cases 1 to 20 draw each path's gain
error (1.1% sigma) and drive lag (0.75 degree sigma, which turns band n's coefficient by n times
the lag) from seed 1; these are the per-path sizes behind the rms figures of the mismatch run
(Rejection before trim, Result at tt). Case 21 draws one more set, and its detector stops answering
after five measurements. Reset is pulsed before every case.

| check, on every search | a miss when |
|---|---|
| end | done does not rise within 63 x 10004 + 1000 clocks |
| wait | meas_req rises sooner than 5000 clocks after a change of any code |
| codes in range | a code moves by more than two in one change (a wrap from 7 to 0 moves by seven), or an output is unknown |
| measurement bound | more than 63 measurements |
| kept codes | the codes at the end were never measured, or their reading is over 8/7 of the least reading of the search |
| result | the rejection at the end is more than 6 dB under the best of the 512 codes (cases 0 to 20) |
| withheld measurement | error is not set at the end (case 21), or is set in a case that was answered |

`failures` is the number of misses over all cases, and each miss is printed as a listed miss. The
bench also prints searches, pre_worst_db (rejection before trim), trimmed_worst_db,
lattice_worst_db (the best code's rejection, worst case), gap_worst_db and measurements_max.

The reset test (benches/trim_reset.sv) holds rst_n low from time zero with every input known,
releases it, idles 100 clocks, starts a search, and answers its first request. Every output bit that
is unknown on any clock after the release is counted once, as `reset_unknowns`. A test plants an
unreset flag in a copy of the RTL and sees the count rise to 1.

## Results

From `signoff sim signoff/polka_triplet.toml trim_bench --corner tt` at commit e72e77f, with the
model's parameters from the block benches on the extracted core with its fingers merged and the
schematic LO buffer, TIA and bias. The sign-off run of `.ci/run` at commit 5392692 printed the same
cases and figures, reset_clocks and CPU times aside. The self-bias time constant was 7.42 us.

Every check held in every case: failures = 0 over 22 searches. The reset test gave reset_unknowns
= 0 over 6101 clocks after the release in the run at 5392692, which made it a fixed length (5221
clocks in the run at e72e77f, also 0). Case 21 is the withheld measurement: the search stopped after five
readings with error set and the codes of the best reading applied. Case 0 is the nominal draw,
whose first reading was under the floor, so the search ended at once.

| case | before trim | after trim | codes | best of 512 codes | its codes | best with a sum of 16 or less | its codes | measurements | misses |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 76.08 dB | 76.08 dB | 444 | 76.39 dB | 000 | 76.39 dB | 000 | 1 | 0 |
| 1 | 25.27 dB | 39.05 dB | 654 | 39.45 dB | 765 | 39.05 dB | 654 | 16 | 0 |
| 2 | 24.51 dB | 42.77 dB | 334 | 46.66 dB | 112 | 46.66 dB | 112 | 19 | 0 |
| 3 | 22.83 dB | 36.55 dB | 564 | 36.55 dB | 564 | 36.55 dB | 564 | 23 | 0 |
| 4 | 26.52 dB | 33.62 dB | 554 | 37.15 dB | 765 | 34.71 dB | 332 | 15 | 0 |
| 5 | 36.00 dB | 36.00 dB | 444 | 36.46 dB | 766 | 36.00 dB | 000 | 9 | 0 |
| 6 | 24.05 dB | 49.05 dB | 456 | 49.05 dB | 456 | 49.05 dB | 456 | 27 | 0 |
| 7 | 29.66 dB | 36.46 dB | 544 | 36.81 dB | 766 | 36.46 dB | 544 | 17 | 0 |
| 8 | 35.54 dB | 35.54 dB | 444 | 38.50 dB | 766 | 35.54 dB | 000 | 9 | 0 |
| 9 | 26.35 dB | 31.98 dB | 344 | 37.64 dB | 567 | 34.98 dB | 456 | 18 | 0 |
| 10 | 27.70 dB | 46.15 dB | 655 | 46.55 dB | 322 | 46.55 dB | 322 | 12 | 0 |
| 11 | 31.60 dB | 37.51 dB | 554 | 39.62 dB | 776 | 37.51 dB | 554 | 23 | 0 |
| 12 | 22.72 dB | 36.97 dB | 654 | 36.97 dB | 654 | 36.97 dB | 654 | 16 | 0 |
| 13 | 30.14 dB | 36.61 dB | 445 | 37.45 dB | 667 | 36.61 dB | 445 | 19 | 0 |
| 14 | 25.12 dB | 36.22 dB | 565 | 40.64 dB | 010 | 40.64 dB | 010 | 12 | 0 |
| 15 | 24.46 dB | 41.59 dB | 546 | 41.59 dB | 546 | 41.59 dB | 546 | 16 | 0 |
| 16 | 33.98 dB | 37.24 dB | 454 | 41.49 dB | 676 | 37.24 dB | 454 | 17 | 0 |
| 17 | 29.84 dB | 49.43 dB | 545 | 49.43 dB | 545 | 49.43 dB | 545 | 16 | 0 |
| 18 | 30.73 dB | 35.98 dB | 554 | 37.03 dB | 776 | 35.98 dB | 554 | 23 | 0 |
| 19 | 36.66 dB | 36.66 dB | 444 | 37.22 dB | 767 | 36.66 dB | 444 | 9 | 0 |
| 20 | 36.48 dB | 36.48 dB | 444 | 36.86 dB | 766 | 36.48 dB | 000 | 9 | 0 |
| 21 | 37.96 dB | 37.96 dB | 444 | 37.97 dB | 222 | 37.97 dB | 222 | 5 | 0 |

Over cases 0 to 20 the search lifted the worst rejection from 22.7 dB to 32.0 dB, took at most 27
measurements, and ended at most 5.7 dB under the best of all 512 codes (case 9), inside the 6 dB
that the check allows. Two cases end under the 35 dB of the stretch row, 4 at 33.6 dB and 9 at
32.0 dB. Their best codes (765 and 567) sum to 18, past the limit on the codes' sum, and the best
codes within it give only 34.7 and 35.0 dB. The steps of 3 to 4.6% of a path's gain leave too
coarse a lattice for 35 dB in every case, whatever the search.

The limit on the codes' sum holds the LNA current. With the LO held, the vdd supply (LNAs, TIA and
bias) draws 2.575 mW at mid-code and at most 2.787 mW at codes that sum to 16 (565, 655, 556, 466,
277, 727 and 772, operating points in the same run). After any search the total power at tt
therefore stays within 0.21 mW of its mid-code value (3.75 mW in the chain bench), under the
4 mW of the power row. At 777 the same supply draws 3.03 mW in a scratch operating point on the
run's deck, which would put the total over 4 mW.

## Flow

The `trim_flow` command bench (measure/trim_flow.py, `make trim-flow`) puts the RTL through the
kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2) with the settings in
flow/trim_search/, on two threads, and writes everything under its run folder in build/. Yosys
reads the RTL with slang, because its own Verilog reader stops on the functions' return statements.

| item | value |
|---|---|
| clock | 20 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| derate | 0.95 early and 1.05 late, on cell and net delays |
| inputs start, meas_valid, meas_amp | 1.0 ns min, 6.0 ns max, from the mean clock arrival |
| outputs | 0.0 ns min, 6.0 ns max, from the mean clock arrival |
| drive and load | sg13g2_buf_4 on every input, 10 fF on every output |
| rst_n | 10 ns max delay to the registers, no removal check |

Timing is repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together, with a
hold margin of 0.1 ns, after the clock tree is built and the SDC read again. Leaf clusters of the
tree hold eight sinks at most, for the library's fanout limit. Routing tracks follow the cells'
grid (0.48 um by 0.42 um on Metal1 to Metal5), global routing leaves 30% of each layer to the
detailed router, and fillers without decoupling capacitors are placed before detailed routing.

The slacks are read from the final stage's report_checks at each corner after extraction of the
routed block, the worst of both corners, and the violations from the last detailed-route iteration.

From `signoff sim signoff/polka_triplet.toml trim_flow --corner tt` at commit 72304f5 (the RTL is
that of e72e77f), 247 s of wall time and 347 s of CPU time on two threads. The sign-off run of
`.ci/run` at commit 5392692 gave the same three figures in 316 s of wall time and 423 s of CPU. The routed block is
220 um square (48 437 um2 of die).

| figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast corners | 7.95 ns | at least 0 |
| worst hold slack, slow and fast corners | 0.128 ns | at least 0 |
| detailed-route violations | 0 | at most 0 |

The worst setup slack is the bound on rst_n at the slow corner (11.6 ns on the worst path from a
clocked input), and the worst hold slack a flag register's path back to itself at the fast corner.

![routed trim search](trim_layout.png)

`make trim-picture` runs the flow and draws doc/trim_layout.png from its GDS with layout/picture.py.

## Planted slip

tests/faults/trim_wait_short.patch shortens the wait to 500 clocks, 10 us, a slip of one zero. The
[[fault]] entry trim_wait_short applies it to a copy, and trim_bench must then fail.
