# polka-triplet

polka-triplet is the RF front end of an IEEE 802.11ba wake-up receiver in IHP SG13G2. It is a
third-harmonic, three-path passive mixer-first stage with harmonic recombination. Three
double-balanced NMOS switch quads mix the 5.5 to 5.8 GHz on-off-keyed input with the third
harmonic of an LO at (f_RF - 2 MHz)/3, so the LO never runs above 1.933 GHz. The quads are driven
at 50% duty with phases of 0, 120 and 240 degrees, which adds their outputs in phase at the third
harmonic and cancels them at the fundamental and the second. Each quad feeds its own inverter
IF-LNA, the three LNA output currents add at the virtual ground of one resistive-feedback TIA, and
a beta-multiplier bias supplies the LNAs and the TIA. All devices are sg13_lv at 1.2 V.

```
                  lo_a lo_b lo_c   (0, 120, 240 deg at f_LO)
                      |   |   |
                 +----v---v---v----+
                 |    lo_buffer    |  complementary 50% drives
                 +--+-----+-----+--+
           rf_p     |     |     |            core
 1:3  ----+----> quad_a  quad_b  quad_c ---- coupling caps --+
 xfmr     |  rf_n   |     |     |                            |
          |      lna_a   lna_b   lna_c   <-- trim_a/b/c[2:0] |
          |         \     |     /     <-- dc servo from if_p/if_n
          |          summing node (currents add)             |
          |               tia  ----> if_p, if_n              |
          |               bias  (beta multiplier, start-up)  |
```

The design is at its first cut. Every block is hand-written transistors on the kit, simulated
from its schematic with junction areas and estimated wire loads. No block is drawn yet.

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of the project (`signoff run
signoff/polka_triplet.toml`, every bench at the four corners), all from the schematic netlists
with nominal devices unless a row says otherwise. Nothing is extracted yet. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C).

| row | limit | worst | where | range over corners | status |
|---|---|---|---|---|---|
| conversion gain, RF pins to IF output, 2 MHz IF | at least 20 dB | 20.5 dB | ss_cold | 20.5 to 26.7 dB (24.5 at tt) | met |
| IF response, gain at 2 MHz minus gain at 4.5 MHz | within 3 dB | 1.88 dB | ss_hot | 1.23 to 1.88 dB | met |
| third harmonic over fundamental, nominal devices (function row) | at least 20 dB | 64.3 dB | ff_hot | 64.3 to 70.9 dB | met |
| DSB noise figure from 450 ohm, estimate from .noise with folded terms | at most 18 dB | 21.8 dB | ss_hot | 19.9 to 21.8 dB | missed, pending |
| TIA differential loop phase margin | at least 55 deg | 107 deg | ss_cold | 107 to 125 deg | met |
| TIA common-mode loop phase margin | at least 55 deg | 85 deg | ff_hot | 85 to 90 deg | met |
| bias error 5 us after the supply ramp | at most 2% | 7e-7 % | ff_hot | | met |
| LNA self-bias error 100 us after the ramp | at most 2% | 0.028% | ss_hot | | met |
| total power with the LO running | at most 4 mW | 3.80 mW | tt | | met |
| LO buffer power (reported) | | 1.94 mW | tt | | stretch |
| S11 through the 1:3 transformer | at most -10 dB | -12.7 dB | ss_hot, 5500 MHz | -24.6 to -12.7 dB | stretch, met |
| output offset, 30 fixed-seed mismatch samples, LO held (project row) | sigma at most 60 mV | 35.0 mV | ss_cold | 24.2 mV at tt | met |
| least V_DS - V_DSsat of the current sources (project row) | at least 50 mV | 53 mV | ff_hot | 53 to 101 mV | met |
| rejection before trim (mismatch run in the model) | at least 20 dB | | | | not built, pending |
| model against transistors | at most 1 dB | | | | not built, pending |
| trim search bench, reset, slack, routing | | | | | not built, pending |

At tt the chain draws 3.80 mW, of which the LO buffers take 1.94 mW. The source is loaded to
0.64 of its EMF at the pins, and the IF node carries 0.135 of the EMF, within 0.1 dB of the
N-path charge-holding formula (doc/loading.md). The noise figure misses its limit at every
corner. Its map against R_on and the IF-node capacitance is in doc/noise_map.md. The sign-off
ends `SIGNOFF OPEN`, because every failing row and every part not built yet stands in
`signoff/pending`, which CI prints.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. Python 3 with numpy and pytest runs the measurement code.

On a fresh machine with `make` (Debian's package of that name, which `.ci/run` installs), the
first command runs the main job (the whole chain at the typical corner, printing its figures)
and the second passes the tests:

```
make chain
make test
```

Both install what they need first (`make setup`). CI runs `.ci/run`, which installs its packages,
runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

| target | what it runs |
|---|---|
| `make chain`, `make noise`, `make tia_loop`, `make startup`, `make s11`, `make headroom` | one bench at `CORNER` (default tt) |
| `make offset`, `make headroom-record` | the offset mismatch run at tt and ss_cold, and the headroom bench at every corner, recorded in doc/ |
| `make signoff` | the whole sign-off, every bench at every corner |
| `make loading` | the chain in three loadings against the N-path formula (doc/loading.md) |
| `make noise-map` | the noise figure against R_on and added IF-node capacitance (doc/noise_map.md) |
| `make test` | the measurement code's tests |

## Benches

Every bench is a plain ngspice deck that includes the top level, feeds it from real source
impedances (450 ohm differential at the RF pins, 100 ohm with 30 ps edges on the LO phases),
loads the IF outputs with 1 pF per side, and prints its figures after a Python post step in
measure/.

| bench | what it runs | figures |
|---|---|---|
| chain | whole chain, three tones from the 450 ohm source (5798, 5800.5 and 1935 MHz at f_LO = 1932 MHz), 0.1 us settling and a 1.05 us least-squares fit | cg_db, if_droop_db, rejection_db, power_mw, lo_power_mw, pin_over_emf, ifnode_over_emf |
| noise | .noise at 2 MHz with the LO held, then a 0.62 us transient for the gain from the source EMF | nf_db, an estimate with the folded source terms (0.23) added |
| tia_loop | .ac return ratios by double injection: the TIA's differential and common-mode loops, and the LNAs' DC servo | pm_deg, cm_pm_deg, servo_pm_deg |
| startup | supplies ramped from 0 V in 1 us with the LO held, against the conducting operating point | bias_error_pct at 5 us, lna_error_pct at 100 us |
| s11 | 50 ohm port through the 1:3 transformer (Q = 30) and bond wires, 0.32 us transient, reflection fitted apart from the image 4 MHz away | s11_db |
| headroom | operating point, and .ac path gains in three held LO states at path a's codes 0 to 7 | sat_min_mv, trim_step_N_pct, ron_ohm |
| offset | operating point with the LO held, one mismatch sample per run | offset_mv |

Run times from the same CI sign-off run, in seconds of wall time of one ngspice thread with
eight runs side by side on eight cores, against the plan's budgets. The whole sign-off took
24 minutes.

| bench | at tt | plan's budget |
|---|---|---|
| chain | 1142 s | 10 min |
| noise | 654 s | 6 min |
| tia_loop | 4 s | 1 min |
| startup | 7 s | 2 min |
| s11, per frequency | 293 s | 2 min |
| headroom | 26 s | |
| offset, per sample | 2 to 4 s | |

The chain and noise benches run over budget because the 1 MHz spacing of the 2 and 3 MHz IF
tones needs a 1.05 us fit, and each LO period of the whole circuit takes about 60 time steps.

## Files

| folder | contents |
|---|---|
| circuit/ | one block a file: lo_buffer, switch_quad, if_lna, core, tia, bias and the top level polka_triplet |
| benches/ | ngspice decks, one a bench |
| measure/ | the measurement code that the benches' post steps run (tone fit, noise figure, S11, loop gain, settling) |
| signoff/ | the configuration, the locked limits and the pending list |
| sweeps/ | the recorded sweeps |
| doc/ | the design review, the design notes and the recorded run tables |
| tests/ | tests of the measurement code; inputs written here are in tests/cases |
