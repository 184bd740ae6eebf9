import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
MODELS = ROOT / "verilog" / "chirb.v"


def simulate(bench, folder, models=MODELS):
    """{label: (Q, QN)} from the bench's lines "label Q QN", run by Icarus Verilog on the library's models.
    A failed build or run, or a bench that prints no line, is an error."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    program = folder / "bench.vvp"
    for command in (["iverilog", "-g2012", "-gspecify", "-o", str(program), str(bench), str(models)], ["vvp", "-n", str(program)]):
        run = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=folder)
        if run.returncode != 0:
            raise RuntimeError(f"{command[0]} failed: {run.stdout}{run.stderr}")
    found = dict((label, (q, qn)) for label, q, qn in re.findall(r"(?m)^(\w+) ([01xz]) ([01xz])$", run.stdout))
    if not found:
        raise RuntimeError(f"{bench.name} printed no line of Q and QN: {run.stdout}")
    return found


def test_reset_held_low_from_time_zero_clears_before_any_clock_edge(tmp_path):
    found = simulate(CASES / "flop_reset_from_time_zero.v", tmp_path)
    assert found["tied"] == ("0", "1"), "RESET_B on TIELO"
    assert found["initialised"] == ("0", "1"), "RESET_B a variable initialised to 0"
    assert found["released"] == ("0", "1"), "RESET_B released with CLK still low"
    assert found["unknown"] == ("x", "x"), "RESET_B from x to 1, which clears nothing"
    assert found["clocked"] == ("1", "0"), "D = 1 taken at the first rising CLK edge"


def test_bench_that_prints_nothing_or_does_not_build_fails(tmp_path):
    quiet = tmp_path / "quiet.v"
    quiet.write_text("module bench; initial $finish; endmodule\n")
    with pytest.raises(RuntimeError, match="printed no line"):
        simulate(quiet, tmp_path)
    broken = tmp_path / "broken.v"
    broken.write_text("module bench; DFFR_X1 flop (.D(1'b1), .CLK(; endmodule\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        simulate(broken, tmp_path)
