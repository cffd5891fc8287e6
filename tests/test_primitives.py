"""Bad input to the primitives and the build gets a clear error naming the value and the
limit, and leaves nothing half-written."""
import subprocess
import sys

import pytest

from coral.primitives.mos_stack import MosStack
from coral.primitives.frame import frame_width, hv_nwell_box, tgo_box
from coral.primitives.contacts import tie_row
from coral import cells
from coral.tech import keepout, rule, TEMPLATE

from conftest import ROOT


def test_mos_stack_rejects_gate_below_rule():
    with pytest.raises(ValueError, match=r"l=0.3 um is below the hv nmos minimum 0.45"):
        MosStack("hv", "n", 1.0, 0.30, 1)


def test_mos_stack_rejects_off_grid_width():
    with pytest.raises(ValueError, match=r"w=1.002 um is off the 0.005 um grid"):
        MosStack("lv", "n", 1.002, 0.13, 1)


def test_mos_stack_rejects_short_endcap():
    with pytest.raises(ValueError, match=r"gate_ext_top=0.1 um is below Gat.c 0.18"):
        MosStack("hv", "p", 0.5, 0.40, 1, gate_ext_top=0.10)


def test_mos_stack_per_gate_widths_are_checked():
    with pytest.raises(ValueError, match=r"w=0.25 um is below the hv minimum 0.3"):
        MosStack("hv", "p", 0.49, 0.40, 2, widths=(0.49, 0.25))
    with pytest.raises(ValueError, match=r"w=0.49 um must be the largest of widths"):
        MosStack("hv", "p", 0.49, 0.40, 2, widths=(0.30, 0.30))
    with pytest.raises(ValueError, match=r"widths has 1 entries for nf=2"):
        MosStack("hv", "p", 0.49, 0.40, 2, widths=(0.49,))


def test_mos_stack_width_step_keeps_contacts_in_the_narrow_gate():
    s = MosStack("hv", "p", 0.49, 0.40, 2, widths=(0.49, 0.30))
    assert s.col_w(0) == 0.49 and s.col_w(1) == 0.30 and s.col_w(2) == 0.30
    lo, hi = s.cont_span(1)
    assert lo >= rule("Cnt.c.digibnd") - 1e-9 and hi <= 0.30 - rule("Cnt.c.digibnd") + 1e-9
    # the wide gate's Activ reaches Act.c past it into the shared column, no further
    x0, _ = s.diff_x(1)
    steps = [b for b in s.activ_boxes() if b[3] == 0.49 and b[0] == x0]
    assert steps and abs(steps[0][2] - steps[0][0] - rule("Act.c")) < 1e-9


def test_mos_stack_geometry_follows_contact_rules():
    s = MosStack("hv", "n", 1.0, 0.45, 2)
    end = rule("Cnt.c.digibnd") + rule("Cnt.a") + rule("Cnt.f")
    assert s.diff_x(0) == (0.0, round(end, 3))
    assert s.length == pytest.approx(2 * end + 2 * 0.45 + 2 * rule("Cnt.f") + rule("Cnt.a"))


def test_frame_rejects_bad_width():
    with pytest.raises(ValueError, match=r"sites=0 must be a whole number >= 1"):
        frame_width(0)
    with pytest.raises(ValueError, match=r"between the 2.09 um edge keep-outs, below NW.a 0.62"):
        hv_nwell_box(frame_width(9))
    with pytest.raises(ValueError, match=r"between the 0.43 um edge keep-outs, below TGO.f 0.86"):
        tgo_box(frame_width(3))


def test_keepouts_are_the_largest_of_their_limits_on_the_grid():
    from coral.tech import EDGE_KEEPOUTS, on_grid
    for ko in EDGE_KEEPOUTS.values():
        assert on_grid(ko.um) and ko.um == max(lim.um for lim in ko.limits) and ko.binding.um == ko.um
    assert keepout("hv Activ") >= keepout("ThickGateOx") + rule("TGO.a")
    with pytest.raises(KeyError, match=r"unknown edge keep-out 'Metal9'; known: ThickGateOx"):
        keepout("Metal9")


def test_tie_row_rejects_narrow_activ():
    import klayout.db as db
    ly = db.Layout()
    c = ly.create_cell("t")
    with pytest.raises(ValueError, match=r"tie width 0.2.* is below Cnt.a"):
        tie_row(c, "ptap", 0, 0, 1.0, 0.20, 0.48, 0.24)


def test_unknown_cell_is_named():
    with pytest.raises(KeyError, match=r"unknown cell 'coral_nope'"):
        cells.module("coral_nope")


def test_build_cli_writes_nothing_for_unknown_cell(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "coral.build", cells.names()[0], "coral_nope",
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "unknown cell 'coral_nope'" in proc.stderr
    assert list(tmp_path.iterdir()) == []


def test_cell_sizes_beyond_the_bands_are_refused():
    from coral.cells import ls_up_xc_x1
    with pytest.raises(ValueError, match=r"output nmos w=1.5 um exceeds the nmos band"):
        ls_up_xc_x1.build({"out_n": dict(w=1.5, l=0.45)})


def test_template_numbers():
    assert TEMPLATE.height == pytest.approx(7.56)
    assert TEMPLATE.nw_hv_y0 - TEMPLATE.nw_lv_y1 >= rule("NW.b1") - 1e-9
