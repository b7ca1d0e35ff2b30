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

RESULTS_TABLE

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. Python 3 with numpy and pytest runs the measurement code.

On a fresh machine, the first command runs the main job (the whole chain at the typical corner,
printing its figures) and the second passes the tests:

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

CPU_TABLE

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
