import pytest

from empal.area import AreaError, content, estimate, read_subckts

CELLS = """\
.subckt top a b vdd vss
.param cu=0.5e-12 ratio=4
x1 a b vdd vss half cint={ratio*cu}
x2 a b vdd vss half cint={2*cu}
xbuf a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
.ends top
.subckt half a b vdd vss cint=1p
.param cmim=2e-15 dw=0.15
xsw a b vdd vss sw
xsw2 a b vdd vss sw
xc a b sky130_fd_pr__cap_mim_m3_1 w={sqrt(cint/cmim)-dw} l={sqrt(cint/cmim)-dw}
xm a vdd b vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 $ a loose device
cw a vss 5f
.ends half
.subckt sw a b vdd vss
xn a vdd b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
xp a vss b vdd sky130_fd_pr__pfet_01v8_lvt
+ L=0.35 W=2
.ends sw
.subckt amp in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 L=1 W=10
xm2 out out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20
xr out in vss sky130_fd_pr__res_high_po W=0.35 L=20
.ends amp
"""

LEF = """\
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END sky130_fd_sc_hd__inv_1
"""


@pytest.fixture
def files(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF)
    return cells, lef


def test_hierarchy_counts_and_plates(files):
    cells, _ = files
    found = content(read_subckts([cells]), "top", {"sw", "amp"})
    assert found.leaves == {"sw": 4}
    assert found.kit_cells == {"sky130_fd_sc_hd__inv_1": 1}
    assert found.devices == pytest.approx([1.0, 1.0])
    # 2 pF and 1 pF plates of 2 fF/um2 with 0.15 um taken off each side
    assert sorted(found.plates) == pytest.approx([((500 ** 0.5) - 0.15) ** 2, ((1000 ** 0.5) - 0.15) ** 2])


def test_estimate_fits_the_drawn_cells(files):
    cells, lef = files
    # sw: 1.3 um2 of gates in 2 devices; amp: 37 um2 in 3 devices. Areas from a = 3, b = 20.
    drawn = {"sw": 3 * 1.3 + 20 * 2, "amp": 3 * 37 + 20 * 3}
    rows, plates, (slope, per_device) = estimate("top", {"sw", "amp"}, drawn, [cells], 1.3, lef)
    assert slope == pytest.approx(3)
    assert per_device == pytest.approx(20)
    table = {row[0]: row[1:] for row in rows}
    assert table["sw"] == (4, drawn["sw"], "drawn")
    loose = table["devices and kit cells of the parents"]
    assert loose[1] == pytest.approx(3 * 2.0 + 20 * 2 + 1.38 * 2.72)
    assert plates == pytest.approx(((500 ** 0.5) - 0.15) ** 2 + ((1000 ** 0.5) - 0.15) ** 2)


def test_unknown_cell_fails(files):
    cells, _ = files
    text = cells.read_text().replace("xsw2 a b vdd vss sw", "xsw2 a b vdd vss nosuchcell")
    cells.write_text(text)
    with pytest.raises(AreaError):
        content(read_subckts([cells]), "top", {"sw", "amp"})


def test_missing_lef_fails(files, tmp_path):
    cells, _ = files
    with pytest.raises(AreaError):
        estimate("top", {"sw", "amp"}, {"sw": 40, "amp": 170}, [cells], 1.3, tmp_path / "none.lef")
