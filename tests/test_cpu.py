import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import cpu  # noqa: E402


def make_run(folder, start, end, files=("run.log.cmd", "run.sp", "cells.spice", "run.log")):
    os.makedirs(folder)
    for name in files:
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write("x\n")
        stamp = end if name == "run.log" else start
        os.utime(path, (stamp, stamp))


def test_run_seconds_from_start_and_last_file(tmp_path):
    make_run(tmp_path / "run", 1000.0, 1125.0)
    assert cpu.run_seconds(str(tmp_path / "run")) == pytest.approx(125.0)


def test_table_sums_samples_and_names_the_longest_run(tmp_path):
    spec = tmp_path / "top" / "spec"
    make_run(spec / "settle" / "tt_027C_1v80", 0.0, 60.0)
    make_run(spec / "settle" / "ss_m20C_1v62", 0.0, 90.0)
    make_run(spec / "offset" / "tt_027C_1v80_sample_1", 0.0, 40.0)
    make_run(spec / "offset" / "tt_027C_1v80_sample_2", 0.0, 50.0)
    text = cpu.report(str(tmp_path / "top"))
    assert "| offset | 90 in 2 runs, longest 50 |" in text
    assert "| settle | 60 |  | 90 |  | 150 |" in text
    assert "240 s in 4 runs; longest run 90 s (settle at ss_m20C_1v62)" in text


def test_longest_is_found_in_either_order(tmp_path):
    rows = [("a", "tt_027C_1v80", "", 10.0), ("b", "ff_m20C_1v98", "", 30.0)]
    assert cpu.summary(rows)[1:] == (30.0, "b at ff_m20C_1v98")
    assert cpu.summary(rows[::-1])[1:] == (30.0, "b at ff_m20C_1v98")


def test_fault_runs_are_reported_apart(tmp_path):
    top = tmp_path / "top"
    make_run(top / "spec" / "track" / "tt_027C_1v80", 0.0, 100.0)
    make_run(top / "faults" / "reset_on_hold_phase" / "run" / "spec" / "track" / "tt_027C_1v80", 0.0, 70.0)
    os.makedirs(top / "faults" / "pair_finger_wrong_side" / "run")
    text = cpu.report(str(top))
    assert "Fault reset_on_hold_phase: 70 s in 1 runs" in text
    assert "pair_finger_wrong_side" not in text


def test_run_without_start_file_fails(tmp_path):
    make_run(tmp_path / "run", 0.0, 10.0, files=("cells.spice", "run.log"))
    with pytest.raises(cpu.CpuError):
        cpu.run_seconds(str(tmp_path / "run"))


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path / "run", 0.0, 10.0, files=("run.sp",))
    with pytest.raises(cpu.CpuError):
        cpu.run_seconds(str(tmp_path / "run"))


def test_unknown_corner_fails(tmp_path):
    make_run(tmp_path / "top" / "spec" / "settle" / "nokit_corner", 0.0, 10.0)
    with pytest.raises(cpu.CpuError):
        cpu.report(str(tmp_path / "top"))


def test_missing_or_empty_folder_fails(tmp_path):
    assert cpu.main([str(tmp_path / "missing")]) == 1
    os.makedirs(tmp_path / "empty" / "spec")
    assert cpu.main([str(tmp_path / "empty")]) == 1
