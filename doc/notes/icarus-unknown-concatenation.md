# Trim bench blind to its own codes

Symptom: the first trim bench run read only noise from its detector, and every search wandered to the worst codes while the checks counted an unknown output on every clock.

Cause: in Icarus 13, `$isunknown` of a concatenation returns 1 even when every bit is known (`$isunknown({a, b})` with a and b at 3'd4), so the block that retargets the model's gains on a code change never ran. A task's output argument bound to an element of an unpacked real array is also dropped without a message, which left the model top's targets at zero after the gain table moved into a shared include.

Fix: the benches test for an unknown bit with `^{...} === 1'bx`, and the tasks write to plain variables. The reset test checks one bit at a time, and a test plants an unreset register to show that it counts it.

The flow's own reader, Yosys's `read_verilog -sv`, stops on the `return` statements of the search's functions, so the flow reads the RTL with slang (`SYNTH_HDL_FRONTEND = slang`).
