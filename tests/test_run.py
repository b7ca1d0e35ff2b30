from measure.run import netlists


def test_netlists(tmp_path):
    assert netlists(tmp_path) == "netlists not recorded in the run folder"
    (tmp_path / "cells.spice").write_text("* The cells of bench chain\n* core\n.subckt core a\n.ends core\n")
    assert netlists(tmp_path) == "schematic netlists"
    (tmp_path / "cells.spice").write_text("* The cells of bench chain\n* core, extracted by Magic\n.subckt core a\n")
    assert netlists(tmp_path) == "the core extracted, the other blocks schematic"
    (tmp_path / "cells.spice").write_text("* core, extracted by the project\n.subckt core a b\n.ends\n")
    assert netlists(tmp_path) == "the core extracted with its fingers merged, the other blocks schematic"
