import pytest

from segloc.probes import branch_current, probes_of, subckt_lines
from segloc.sim import SimulationError

SCHEMATIC = """* core
.subckt segloc_core vdd vss tank_p tank_n tune range ibias
xm1 tank_p tank_n tail vss sg13_lv_nmos w=20u l=0.13u ng=10 $ pair
xm2 tank_n tank_p tail vss sg13_lv_nmos w=20u l=0.13u
+ ng=10
xv1 tune tank_p tune tune sg13_lv_pmos w=62u l=0.5u
.ends segloc_core
.subckt other a b
xm1 a b c d sg13_lv_nmos w=1u l=1u
.ends other
"""

# fingers renumbered, one of them with drain and source swapped, as Magic writes them
EXTRACTED = """* segloc_core, extracted
.subckt segloc_core vdd vss tank_p tank_n tune range ibias
X29 tail tank_p tank_n vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X30 tank_p tank_n tail vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X31 tank_n tank_p tail vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X8 tune tank_p tune tune sg13_lv_pmos w=2u l=0.5u
C1 tank_p vss 1f
.ends
"""


def test_schematic_pair_current():
    found = branch_current(SCHEMATIC, "segloc_core", "xlane.xcore", "tank_n", "tank_p")
    assert found == "@n.xlane.xcore.xm1.nsg13_lv_nmos[ids]"


def test_extracted_fingers_with_signs():
    into_n = branch_current(EXTRACTED, "segloc_core", "xcore", "tank_p", "tank_n")
    assert into_n == "-@n.xcore.x29.nsg13_lv_nmos[ids] +@n.xcore.x31.nsg13_lv_nmos[ids]"
    assert probes_of(into_n) == ["@n.xcore.x29.nsg13_lv_nmos[ids]", "@n.xcore.x31.nsg13_lv_nmos[ids]"]


def test_continuation_lines_joined():
    lines = subckt_lines(SCHEMATIC, "segloc_core")
    assert lines[1].endswith("ng=10")
    assert len(lines) == 3


@pytest.mark.parametrize("netlist, subckt, gate", [(SCHEMATIC, "segloc_inj", "tank_n"),
                                                   (SCHEMATIC, "segloc_core", "cas"),
                                                   ("", "segloc_core", "tank_n")])
def test_missing_device_or_cell_raises(netlist, subckt, gate):
    with pytest.raises(SimulationError):
        branch_current(netlist, subckt, "xcore", gate, "tank_p")
