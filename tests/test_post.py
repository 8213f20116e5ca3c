import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# SPECTRUM

def tone_with_spur(spur_db, spur_bin, count=64, signal_bin=31):
    index = np.arange(count)
    tone = 0.5 * np.sin(2 * np.pi * signal_bin * index / count + 0.3)
    spur = 0.5 * 10 ** (-spur_db / 20) * np.sin(2 * np.pi * spur_bin * index / count + 1.1)
    return tone + spur + 0.8


@pytest.mark.parametrize("spur_db, spur_bin", [(60.0, 3), (45.0, 29), (72.5, 1)])
def test_sfdr_of_known_tone_and_spur(spur_db, spur_bin):
    assert post.sfdr_db(tone_with_spur(spur_db, spur_bin), 31) == pytest.approx(spur_db, abs=0.1)


def test_sfdr_catches_a_halved_spur():
    samples = tone_with_spur(60.0, 3)
    assert abs(post.sfdr_db(samples, 31) - 66.02) > 5


def test_sfdr_refuses_wrong_signal_bin():
    with pytest.raises(post.WaveformError):
        post.sfdr_db(tone_with_spur(60.0, 3), 40)


# WORST OF VALUES

def test_worst_in_both_orders():
    assert post.worst([0.4, -1.3, 0.9]) == -1.3
    assert post.worst([0.9, -1.3, 0.4]) == -1.3
    assert post.worst([2.0, -1.3]) == 2.0
    assert post.worst([-1.3, 2.0]) == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(post.WaveformError):
        post.worst([])


# EDGES

def test_falling_and_rising_crossings():
    time = np.linspace(0, 100e-9, 1001)
    clock = np.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    falls = post.crossings(time, clock, 0.9, falling=True)
    rises = post.crossings(time, clock, 0.9, falling=False)
    assert falls == pytest.approx([25e-9, 75e-9], abs=0.1e-9)
    assert rises == pytest.approx([50e-9, 100e-9], abs=0.1e-9)


def write_track_file(path, delay=0.0, common_mode=0.8):
    fs = 20e6
    time = np.arange(0, 45 / fs, 0.1e-9)
    phase = (time * fs) % 1.0
    clock = np.where(phase < 0.5, 1.8, 0.0)
    early = np.where(phase < 0.49, 1.8, 0.0)
    source = 0.5 * np.sin(2 * np.pi * fs / 64 * time)
    sample_times = (np.floor(time * fs) + 0.49) / fs
    held = np.where(phase >= 0.5, 0.5 * np.sin(2 * np.pi * fs / 64 * (sample_times - delay)), source)
    columns = {
        "time": time, "clk": clock, "p1e": early,
        "outp": common_mode + held / 2, "outn": common_mode - held / 2,
        "vcm": np.full_like(time, 0.8),
        "srcp": 0.8 + source / 2, "srcn": 0.8 - source / 2,
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# TRACK BENCH

def test_track_of_an_exact_copy_is_clean(tmp_path, capsys):
    path = tmp_path / "track.dat"
    write_track_file(path)
    held, reference = post.track(str(path))
    assert held.size == 32
    assert np.max(np.abs(held - reference)) < 1e-4


def test_track_sees_a_late_sample(tmp_path, capsys):
    path = tmp_path / "track.dat"
    write_track_file(path, delay=2e-9)
    post.track(str(path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    error = float(printed["error_mv"])
    slope = 2 * np.pi * 20e6 / 64 * 0.5
    assert error == pytest.approx(1e3 * slope * 2e-9, rel=0.05)


@pytest.mark.parametrize("common_mode", [0.81, 0.79])
def test_track_prints_its_figure_beside_a_shifted_common_mode(tmp_path, capsys, common_mode):
    path = tmp_path / "track.dat"
    write_track_file(path, common_mode=common_mode)
    post.track(str(path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm_error_mv"]) == pytest.approx(10.0, abs=0.01)
    assert float(printed["error_mv"]) < 0.1


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(post.WaveformError, match="missing"):
        post.read_waveforms(str(tmp_path / "none.dat"))


@pytest.mark.parametrize("name", ["post_garbled_text.dat", "post_garbled_short_row.dat", "post_garbled_nan.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(post.WaveformError, match=name):
        post.read_waveforms(os.path.join(CASES, name))


def test_command_line_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["track", "track.dat"]) == 1


# CYCLE MEANS

def test_cycle_means_of_a_known_ramp():
    time = np.linspace(0, 3e-6, 3001)
    means = post.cycle_means(time, time * 1e6, np.array([0.0, 1e-6, 3e-6]))
    assert means == pytest.approx([0.5, 2.0], abs=1e-6)


# STARTUP BENCH

def write_startup_file(path, settle_at, cm_settle_at=None, cycles=120, stage_settle_at=None):
    fs = 20e6
    time = np.arange(0, cycles / fs, 0.5e-9)
    supply = np.minimum(time / 1e-6, 1.0) * 1.8
    phase = (time * fs) % 1.0
    clock = np.where(phase < 0.5, supply, 0.0)
    current = np.where(time < settle_at, 420e-6, 560e-6)
    cm_time = settle_at if cm_settle_at is None else cm_settle_at
    common = np.where(time < cm_time, 0.75, 0.8)
    columns = {"time": time, "supply": supply, "clk": clock, "outp": common, "outn": common,
               "vcm": np.full_like(time, 0.8), "current": current}
    if stage_settle_at is not None:
        # The stage's common mode is off only in the hold half of each cycle after stage_settle_at,
        # so a read in the wrong half would miss it.
        stage_common = np.where(time >= stage_settle_at, 0.8, np.where(phase < 0.5, 0.79, 0.8))
        columns["resp"] = stage_common
        columns["resn"] = stage_common
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_startup_time_of_a_known_settling(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup_file(path, settle_at=3.0e-6)
    elapsed = post.startup(str(path))
    # 90 % of VDD at 0.9 us; the first read after 3.0 us is 1 ns before the rise at 3.05 us
    assert elapsed == pytest.approx(3.049e-6 - 0.9e-6, abs=2e-9)


def test_startup_waits_for_the_later_of_current_and_common_mode(tmp_path):
    early = tmp_path / "early.dat"
    late = tmp_path / "late.dat"
    write_startup_file(early, settle_at=2.0e-6, cm_settle_at=4.0e-6)
    write_startup_file(late, settle_at=4.0e-6, cm_settle_at=2.0e-6)
    assert post.startup(str(early)) == pytest.approx(post.startup(str(late)), abs=1e-12)
    assert post.startup(str(early)) == pytest.approx(4.049e-6 - 0.9e-6, abs=2e-9)


def test_startup_that_never_settles_fails(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup_file(path, settle_at=5.9e-6)
    with pytest.raises(post.WaveformError, match="not settled"):
        post.startup(str(path))


def test_front_startup_waits_for_the_stage(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup_file(path, settle_at=2.0e-6, stage_settle_at=4.0e-6)
    assert post.startup(str(path), stage=True) == pytest.approx(4.049e-6 - 0.9e-6, abs=2e-9)
    assert post.startup(str(path)) == pytest.approx(2.049e-6 - 0.9e-6, abs=2e-9)


def test_front_startup_without_stage_outputs_fails(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup_file(path, settle_at=2.0e-6)
    with pytest.raises(post.WaveformError, match="no column resp"):
        post.startup(str(path), stage=True)


# DEVICE STRESS

def write_stress_files(path, vectors, devices):
    names = ["time"] + list(vectors)
    points = len(next(iter(vectors.values())))
    lines = ["Title: stress", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [1e-9 * point] + [vectors[name][point] for name in vectors]
        lines.append(f" {point}\t{values[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    listing = [f"  {10 + index} : {name} {' '.join(nodes)} sky130_fd_pr__nfet_01v8"
               for index, (name, nodes) in enumerate(devices.items())]
    path.with_suffix(".lst").write_text("\n".join(listing) + "\n")


def stress_case(gate_a, drain_b):
    vectors = {"v(g1)": [0.0, gate_a, 0.0], "v(d1)": [0.3, 0.3, 0.3],
               "v(g2)": [0.9, 0.9, 0.9], "v(d2)": [0.0, drain_b, -0.2], "v(w)": [-0.5, -0.5, -0.5]}
    devices = {"m.xa.m1": ["d1", "g1", "0", "0"], "m.xb.m2": ["d2", "g2", "0", "w"]}
    return vectors, devices


def test_stress_of_known_voltages(tmp_path, capsys):
    path = tmp_path / "stress.raw"
    write_stress_files(path, *stress_case(gate_a=1.7, drain_b=1.2))
    (channel, worst), (body, body_device) = post.stress(str(path))
    # m1: Vgs 1.7, Vgd 1.4; m2: Vds 1.2, Vgd 1.1 (0.9 against -0.2); Vgb of m2 is 1.4
    assert channel == pytest.approx(1.7, abs=1e-9)
    assert worst == "m.xa.m1"
    assert body == pytest.approx(1.7, abs=1e-9)
    assert "stress_v = 1.7000" in capsys.readouterr().out


def test_stress_worst_in_both_orders(tmp_path):
    first = tmp_path / "first.raw"
    second = tmp_path / "second.raw"
    write_stress_files(first, *stress_case(gate_a=1.7, drain_b=1.2))
    write_stress_files(second, *stress_case(gate_a=1.0, drain_b=2.1))
    assert post.stress(str(first))[0] == (pytest.approx(1.7, abs=1e-9), "m.xa.m1")
    assert post.stress(str(second))[0] == (pytest.approx(2.1, abs=1e-9), "m.xb.m2")


def test_stress_missing_raw_fails(tmp_path):
    with pytest.raises(post.WaveformError, match="raw file missing"):
        post.stress(str(tmp_path / "absent.raw"))


def test_stress_garbled_raw_fails(tmp_path):
    path = tmp_path / "stress.raw"
    write_stress_files(path, *stress_case(gate_a=1.7, drain_b=1.2))
    path.write_text(path.read_text().replace("\t1.700000000e+00", "\tone", 1))
    with pytest.raises(post.WaveformError, match="garbled"):
        post.stress(str(path))


def test_stress_missing_listing_and_node_fail(tmp_path):
    path = tmp_path / "stress.raw"
    vectors, devices = stress_case(gate_a=1.7, drain_b=1.2)
    write_stress_files(path, vectors, devices)
    path.with_suffix(".lst").unlink()
    with pytest.raises(post.WaveformError, match="listing missing"):
        post.stress(str(path))
    devices["m.xc.m3"] = ["nowhere", "g1", "0", "0"]
    write_stress_files(path, vectors, devices)
    with pytest.raises(post.WaveformError, match="no vector"):
        post.stress(str(path))
