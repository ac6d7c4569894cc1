from math import sqrt

import numpy as np
import pytest

from segloc import shares
from segloc.sim import SimulationError

MOS_CONSTANTS = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def mos_model(model):
    prefix = model.replace("sg13_", "sg13g2_")
    return f""".subckt {model} d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
N{model} d g s b {prefix}_psp
  + w='agauss(w, {prefix}_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, {prefix}_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + delvto='agauss(0, {prefix}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + factuo='agauss(1, {prefix}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
"""


CAPACITORS = """.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""

RESISTORS = """.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model res_rppd r3_cmc
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd
"""


def write_kit(folder, mos=None):
    (folder / "sg13g2_moslv_mismatch.lib").write_text(MOS_CONSTANTS)
    (folder / "sg13g2_moslv_mod_mismatch.lib").write_text(
        mos if mos is not None else mos_model("sg13_lv_nmos") + mos_model("sg13_lv_pmos"))
    (folder / "capacitors_mod_mismatch.lib").write_text(CAPACITORS)
    (folder / "resistors_mod_mismatch.lib").write_text(RESISTORS)
    return folder


def test_kit_sigmas_read(tmp_path):
    kit = shares.kit_mismatch(write_kit(tmp_path))
    assert kit.threshold == {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}
    assert kit.mobility["sg13_lv_pmos"] == 0.0033
    assert kit.length["sg13_lv_nmos"] == 2e-9
    assert kit.width["sg13_lv_nmos"] == 4e-9
    assert (kit.mim, kit.sheet, kit.rppd_width, kit.rppd_length) == (0.01, 1.5, 0.01, 0.01)


def test_kit_in_another_form_or_missing_fails(tmp_path):
    other = mos_model("sg13_lv_nmos").replace("/sqrt(m*l*w*1e12)", "") + mos_model("sg13_lv_pmos")
    with pytest.raises(SimulationError):
        shares.kit_mismatch(write_kit(tmp_path, mos=other))
    (tmp_path / "capacitors_mod_mismatch.lib").unlink()
    with pytest.raises(SimulationError):
        shares.kit_mismatch(tmp_path)


def test_device_sigmas(tmp_path):
    kit = shares.kit_mismatch(write_kit(tmp_path))
    pair = shares.Device("x", "x1", "sg13_lv_nmos", ("tail", "a", "b", "vss"), 12e-6, 0.13e-6)
    threshold, mobility, length, width = shares.parameters(pair, kit)
    assert threshold.sigma == pytest.approx(0.0039 / sqrt(1.56))
    assert mobility.nominal == 1.0 and mobility.sigma == pytest.approx(0.005 / sqrt(1.56))
    assert (length.nominal, length.sigma) == (0.13e-6, 2e-9)
    assert width.sigma == 4e-9

    varactor = shares.Device("x", "x2", "sg13_lv_pmos", ("t", "a", "t", "t"), 22e-6, 0.5e-6, m=2)
    assert shares.parameters(varactor, kit)[0].sigma == pytest.approx(0.0022 / sqrt(22.0))

    bar = shares.Device("x", "x3", "rppd", ("a", "b", "vss"), 0.5e-6, 19.25e-6)
    relative = sqrt(0.015 ** 2 / 9.625 + (0.01 / sqrt(0.5) / 19.25) ** 2 + (0.01 / sqrt(19.25) / 0.5) ** 2)
    (value,) = shares.parameters(bar, kit)
    assert value.name == "l" and value.sigma == pytest.approx(19.25e-6 * relative)

    bank = shares.Device("x", "x4", "cap_cmim", ("a", "b"), 9.3e-6, 9.3e-6)
    assert shares.parameters(bank, kit)[0].sigma == pytest.approx(0.01 / 9.3)


CORE = """.subckt core vdd vss tank_p tank_n tune
X1 tail tank_p tank_n vss sg13_lv_nmos w=1.2e-05 l=0.13u ng=6
X2 tank_p tank_n tail vss sg13_lv_nmos w=1.2e-05 l=0.13u ng=6
X3 tune tank_p tune tune sg13_lv_pmos w=1.83e-06 l=0.5u ng=1
X4 tune tank_n tune tune sg13_lv_pmos w=1.84e-06 l=0.5u ng=1
X5 tune tank_p tune tune sg13_lv_pmos w=1.83e-06 l=0.5u ng=1
X6 vss ibias tail vss sg13_lv_nmos w=5.2e-05 l=1u ng=26
X7 bank_p net_1 vss rppd l=19.25u w=0.5u b=0
X8 net_1 vss vss rppd l=19.25u w=0.5u b=0
X9 vss net_2 vss rppd l=19.25u w=0.5u b=0
X10 net_2 bank_n vss rppd l=19.25u w=0.5u b=0
X11 tank_p bank_p cap_cmim l=9.3u w=9.3u
X12 tank_n bank_n cap_cmim l=9.3u w=9.3u
X13 tail tank_p tank_n vss sg13_lv_nmos w=1.2e-05 l=0.2u ng=6
C1 net_1 vss 0.1f
.ends core
"""


def names(found):
    return sorted(sorted(device.name for device in lump) for lump in found)


def test_devices_and_lumps():
    devices = shares.cell_devices(CORE, "core", "xlane.xcore")
    assert len(devices) == 13
    assert devices[0].path == "xlane.xcore.x1" and devices[0].w == pytest.approx(12e-6)
    assert devices[0].vector("delvto") == "@n.xlane.xcore.x1.nsg13_lv_nmos[delvto]"
    assert devices[6].vector("l") == "@n.xlane.xcore.x7.nr1[l]"
    assert devices[10].vector("scale") == "@c.xlane.xcore.x11.c1[scale]"

    pairs = [("tank_p", "tank_n"), ("bank_p", "bank_n")]
    found = shares.lumps(devices, pairs, shares.subckt_ports(CORE, "core"))
    assert names(found) == [["x1", "x2"], ["x10", "x7", "x8", "x9"], ["x11", "x12"], ["x13"],
                            ["x3", "x4", "x5"], ["x6"]]

    # without the mirror pairs, each tank side is a lump of its own
    alone = shares.lumps(devices, [], shares.subckt_ports(CORE, "core"))
    assert ["x3", "x5"] in names(alone) and ["x4"] in names(alone)


def test_garbled_device_fails():
    with pytest.raises(SimulationError):
        shares.cell_devices(".subckt c a b\nX1 a b a b sg13_lv_nmos w=2u\n.ends\n", "c", "x")
    with pytest.raises(SimulationError):
        shares.cell_devices(".subckt c a b\nX1 a b a b sg13_lv_nmos w=2x l=1u\n.ends\n", "c", "x")
    with pytest.raises(SimulationError):
        shares.cell_devices(".subckt c a b\nX1 a b a b sg13_lv_nmos w=2u l=1u\n.ends\n", "nocell", "x")


def test_lump_moved_by_its_own_sigma(tmp_path):
    kit = shares.kit_mismatch(write_kit(tmp_path))
    lump = [shares.Device("x", f"x{i}", "sg13_lv_pmos", ("t", "a", "t", "t"), 2e-6, 0.5e-6) for i in range(4)]
    runs = shares.perturbations([("varactors", lump)], kit)
    assert [run.parameter for run in runs] == ["delvto", "factuo", "l", "w"]
    # four equal devices each move by SIGMAS / 2 of their own sigma
    sigma = 0.0022 / sqrt(1.0)
    assert runs[0].moved == pytest.approx((shares.SIGMAS * sigma / 2,) * 4)
    assert runs[2].moved[0] - runs[2].nominal[0] == pytest.approx(shares.SIGMAS * 2e-9 / 2)
    lines = shares.control(runs[:1], "tran 3p 2.5n 0 3p", "v(a) - v(b)", "/tmp/f0")
    assert lines[:3] == ["tran 3p 2.5n 0 3p", "let tank = v(a) - v(b)", "wrdata /tmp/f0_0.txt tank"]
    assert lines[3].startswith("alter @n.x.x0.nsg13_lv_pmos[delvto] = ") and lines[-1].endswith("[delvto] = 0")
    assert "wrdata /tmp/f0_1.txt tank" in lines


def test_group_sigmas_add_in_quadrature():
    lump = (shares.Device("x", "x1", "sg13_lv_nmos", ("a", "b", "c", "d"), 1e-6, 1e-6),)
    runs = [shares.Perturbation("pair", lump, "delvto", (0.0,), (1.0,)),
            shares.Perturbation("pair", lump, "l", (1.0,), (2.0,)),
            shares.Perturbation("bank", lump, "w", (1.0,), (2.0,))]
    nominal = 10.0e9
    moved = [nominal + shares.SIGMAS * 3e6, nominal - shares.SIGMAS * 4e6, nominal + shares.SIGMAS * 1e6]
    sigmas = shares.group_sigmas(runs, moved, nominal)
    assert sigmas["pair"] == pytest.approx(5e6)
    assert sigmas["bank"] == pytest.approx(1e6)
    assert shares.lump_sigmas(runs, moved, nominal)[0][2] == pytest.approx(4e6)
    with pytest.raises(SimulationError):
        shares.group_sigmas(runs, moved[:2], nominal)
    with pytest.raises(SimulationError):
        shares.group_sigmas(runs, [np.nan] + moved[1:], nominal)


def test_frequency_of_a_sine():
    time = np.arange(0, 2.5e-9, 1e-12)
    tank = 0.8 * np.sin(2 * np.pi * 10.2e9 * time + 0.3)
    assert shares.frequency(time, tank, (1e-9, 2.5e-9)) == pytest.approx(10.2e9, rel=1e-4)
    with pytest.raises(SimulationError):
        shares.frequency(time, np.full_like(time, 0.1), (1e-9, 2.5e-9))


CORE_DECK = """
xbias vdd 0 iref ib_inbuf ib_inj ib_core ib_dac ib_outbuf segloc_bias
xdacout vdd 0 gate tune ib_dac segloc_dac_output
vgate gate_src 0 0.831140
rgate gate_src gate 3304.4
xcore vdd 0 tank_p tank_n tune range ib_core segloc_core
"""


def test_free_running_deck_holds_the_output_stage_alone():
    lump = (shares.Device("xcore", "x1", "sg13_lv_nmos", ("a", "b", "c", "d"), 1e-6, 1e-6),)
    runs = [shares.Perturbation("pair", lump, "delvto", (0.0,), (0.002,))]
    deck = shares.free_running_deck(CORE_DECK, 0.38334, 0.3, runs, "tran 3p 2.5n 0 3p", "/tmp/f0")
    lines = deck.split("\n")
    assert "vdac_bias ib_dac 0 0.383340" in lines
    assert ".ic v(tank_p)={vdd+0.3000} v(tank_n)={vdd-0.3000}" in lines
    assert lines.count("tran 3p 2.5n 0 3p") == 2
    assert "wrdata /tmp/f0_1.txt tank" in lines
    assert "alter @n.xcore.x1.nsg13_lv_nmos[delvto] = 0.002" in lines


def test_free_running_deck_with_the_selection_or_without_the_output_stage_fails():
    with pytest.raises(SimulationError):
        shares.free_running_deck(CORE_DECK + "xdac vdd 0 c5 c4 c3 c2 c1 c0 range gate ib_dac segloc_dac\n",
                                 0.38, 0.3, [], "tran 3p 2.5n 0 3p", "/tmp/f0")
    with pytest.raises(SimulationError):
        shares.free_running_deck(CORE_DECK.replace("xdacout", "xfollower"), 0.38, 0.3, [], "tran 3p 2.5n 0 3p",
                                 "/tmp/f0")


def test_models_folder():
    header = "* tt\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.lib /kit/models/cornerRES.lib res_typ\n"
    assert str(shares.models_folder(header)) == "/kit/models"
    with pytest.raises(SimulationError):
        shares.models_folder("* tt\n.lib /kit/models/cornerRES.lib res_typ\n")
