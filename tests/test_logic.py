import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + " ="))


# STAGE OUTPUT

def test_stage_output_read():
    values = logic.stage_figures(read("logic_stage_good.log"))
    assert values["failures"] == 0
    assert values["cycles_late"] == 68 and values["cycles_undecided"] == 50 and values["resets"] == 23
    assert values["worst_residue_v"] == pytest.approx(0.5)


def test_stage_failures_counted():
    assert logic.stage_figures(read("logic_stage_failing.log"))["failures"] == 3


@pytest.mark.parametrize("name", ["failures", "checks", "cycles_error"])
def test_stage_missing_line_fails(name):
    with pytest.raises(logic.BenchError, match=name):
        logic.stage_figures(without(read("logic_stage_good.log"), name))


def test_stage_garbled_value_fails():
    with pytest.raises(logic.BenchError, match="not a number"):
        logic.stage_figures(read("logic_stage_good.log").replace("failures = 0", "failures = x"))


def test_stage_line_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.stage_figures(read("logic_stage_good.log") + "\nfailures = 0\n")


def test_stage_without_late_cycles_fails():
    with pytest.raises(logic.BenchError, match="cycles_late"):
        logic.stage_figures(read("logic_stage_good.log").replace("cycles_late = 68", "cycles_late = 0"))


# RESET OUTPUT

def test_reset_output_read():
    assert logic.reset_figures(read("logic_reset_good.log")) == {"reset_samples": 23988, "unknown_outputs": 0}


def test_reset_unknowns_counted():
    text = read("logic_reset_good.log").replace("unknown_outputs = 0", "unknown_outputs = 144")
    assert logic.reset_figures(text)["unknown_outputs"] == 144


def test_reset_missing_line_fails():
    with pytest.raises(logic.BenchError, match="unknown_outputs"):
        logic.reset_figures(without(read("logic_reset_good.log"), "unknown_outputs"))


def test_reset_without_samples_fails():
    with pytest.raises(logic.BenchError, match="no samples"):
        logic.reset_figures(read("logic_reset_good.log").replace("reset_samples = 23988", "reset_samples = 0"))


# RUNS

def test_failing_command_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], str(tmp_path / "run.log"), 1)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="cannot run"):
        logic.run(["nokit-iverilog"], str(tmp_path / "run.log"), 1)


def test_no_folder_is_a_usage_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2
