import pytest

from sweeps.bench import printed_figures, row_figures

RAN = """lo_drive tt: edge_ps=38.224, skew_ps=2.4974, duty_error_pct=0.58141, lo_power_mw=1.153
row lo_edge, missed on the schematic: 38.2238 ps (at most 35) at tt
row lo_skew, met on the schematic: 2.49736 ps (at most 3) at tt
Not a sign-off. Schematic of lo_buffer, tia, bias; runs in build/signoff/polka_triplet.sim.lo_drive/spec
"""


def test_a_missed_row_after_the_figures_passes():
    assert printed_figures(RAN, "lo_drive", {"edge_ps", "skew_ps", "duty_error_pct"})


@pytest.mark.parametrize("line", [
    "tia_loop tt: ngspice: Error: unknown subckt: xbogus a b nosuchsubckt; see spec/tia_loop/tt/run.log",
    "tia_loop tt: the post of bench tia_loop exited with 3: no output; see spec/tia_loop/tt/post.log",
    "tia_loop tt: no line 'name = number' was printed",
    "tia_loop tt: pm_deg=90",
    "tia_loop tt: pm_deg=90, cm_pm_deg=none",
])
def test_a_run_without_its_figures_fails(line):
    output = f"{line}\nrow tia_phase_margin, met on the schematic: 90 deg (at least 55) at tt\n"
    assert not printed_figures(output, "tia_loop", {"pm_deg", "cm_pm_deg"})


def test_every_run_of_the_bench_counts():
    output = ("startup tt: iref_ua=9.9, bias_error_pct=1e-05, lna_error_pct=0.0013\n"
              "startup tt mismatch: 2 of 30 runs failed: ngspice: timestep too small; see run.log\n")
    assert not printed_figures(output, "startup", {"iref_ua"})
    assert printed_figures(output.splitlines()[0], "startup", {"iref_ua"})


def test_no_run_line_fails():
    assert not printed_figures("SIGNOFF ERROR: deck of bench tia_loop: there is no file absent.sp\n", "tia_loop")


def test_a_shortened_list_hides_no_failure():
    shown = ", ".join(f"figure_{number}=1" for number in range(30))
    assert printed_figures(f"headroom tt: {shown} and 4 more\n", "headroom", {"sat_min_mv"})
    assert not printed_figures(f"headroom tt: {shown}\n", "headroom", {"sat_min_mv"})


def test_row_figures_come_from_the_configuration_and_the_lock():
    assert row_figures("signoff/polka_triplet.toml", "tia_loop") == {"pm_deg", "cm_pm_deg"}
    assert {"cg_db", "lo_power_mw"} <= row_figures("signoff/polka_triplet.toml", "chain")
