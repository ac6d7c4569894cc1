import pytest

from segloc import icarus
from segloc.sim import SimulationError

BENCH = """module t;
  initial begin
    $display("ratio = %0d", 6 / 2);
    $display("offset = %0d", -4);
    {tail}
    $finish;
  end
endmodule
"""


def build(tmp_path, tail):
    source = tmp_path / "t.sv"
    source.write_text(BENCH.format(tail=tail))
    image = tmp_path / "t.vvp"
    icarus.compile_image([source], image)
    return image


def test_run_reads_figures(tmp_path):
    text = icarus.run(build(tmp_path, '$display("t finished");'), "t finished")
    assert icarus.figures(text, ["ratio", "offset"]) == {"ratio": 3.0, "offset": -4.0}
    assert (tmp_path / "t.log").read_text() == text


def test_run_without_finished_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="did not finish"):
        icarus.run(build(tmp_path, ""), "t finished")


def test_run_with_error_line_fails(tmp_path):
    image = build(tmp_path, '$display("error: cannot open seed file"); $display("t finished");')
    with pytest.raises(SimulationError, match="error"):
        icarus.run(image, "t finished")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "bad.sv"
    source.write_text("module bad; wire x = ; endmodule\n")
    with pytest.raises(SimulationError, match="iverilog failed"):
        icarus.compile_image([source], tmp_path / "bad.vvp")


def test_missing_or_garbled_figure_fails():
    with pytest.raises(SimulationError, match="centred_pct"):
        icarus.figures("lanes = 200\ncentred_pct = ninety\n", ["lanes", "centred_pct"])
