import pytest

from segloc.fingers import merge

EXTRACTED = """* segloc_core, extracted by Magic
.subckt segloc_core vdd vss tank_p tank_n tune range ibias
X29 tail tank_p tank_n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X30 tank_n tank_p tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X31 tank_p tank_n tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X32 tank_n tank_p tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 bank_n range_b vss rppd l=38u w=0.5u b=0
C5 tank_p vss 4.8f
.ends
"""


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def test_parallel_fingers_merge_with_swapped_ends():
    text, removed = merge(EXTRACTED)
    assert removed == 1
    found = {words[0]: words for words in devices(text)}
    assert set(found) == {"X29", "X31", "X32", "X2"}
    # X29 (drain tail) and X30 (drain tank_n) are one device of tank_n, tank_p and tail
    parameters = dict(word.split("=") for word in found["X29"][6:])
    assert float(parameters["w"]) == pytest.approx(4e-6)
    assert parameters["ng"] == "2"
    # X30's source area (at tail) joins X29's drain area (at tail), and the other way round
    assert float(parameters["ad"]) == pytest.approx(0.38e-12 + 0.68e-12)
    assert float(parameters["as"]) == pytest.approx(0.5e-12 + 0.38e-12)
    assert float(parameters["pd"]) == pytest.approx(2.38e-6 + 4.68e-6)


def test_other_lines_kept():
    text, _ = merge(EXTRACTED)
    assert "C5 tank_p vss 4.8f" in text
    assert "X2 bank_n range_b vss rppd l=38u w=0.5u b=0" in text
    assert text.startswith("* segloc_core")


def test_different_length_not_merged():
    text, _ = merge(EXTRACTED)
    assert "X32" in text


def test_garbled_parameter_raises():
    with pytest.raises(ValueError):
        merge("X1 a b c d sg13_lv_nmos w=2x l=0.13u\n")
    with pytest.raises(ValueError):
        merge("X1 a b c d sg13_lv_nmos w2u\n")
