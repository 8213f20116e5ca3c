import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lag  # noqa: E402
import model  # noqa: E402
import post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FS = 20e6
CS = 3e-12

def ideal(**changes):
    """Parameters of a sample-and-hold with no error: no resistance, a very high gain, a fast loop."""
    scalars = {"rs_ohm": 0.0, "cs_f": CS, "vx_v": 1.04, "beta": 1.0, "crossover_hz": 500e6,
               "phase_margin_deg": 85.0, "slew_v_per_s": 1e12, "offset_v": 0.0, "even_per_v2": 0.0}
    tables = {"ron_input": [(0.45, 1e-3), (1.15, 1e-3)], "ron_top": [(0.45, 1e-3), (1.15, 1e-3)],
              "gain": [(-0.6, 1e9), (0.6, 1e9)]}
    for name, value in changes.items():
        (tables if name in tables else scalars)[name] = value
    return scalars, tables


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    return model.Model(str(tmp_path_factory.mktemp("model")))


def held(simulator, tmp_path, parameters, samples=64, signal_bin=31, hold_delay=1e-9, **stimulus):
    path = tmp_path / "parameters.txt"
    path.write_text(model.parameter_text(*parameters))
    return simulator.held(str(path), samples, signal_bin, hold_delay, "run", **stimulus)


def source(samples=64, signal_bin=31, amplitude=0.5, warmup=model.WARMUP):
    """The differential source at each sampling instant, CLK falling."""
    instants = (warmup + np.arange(samples) + 0.5) / FS
    return amplitude * np.sin(2 * np.pi * signal_bin * FS / samples * instants), instants


def bin_of(samples, index):
    return np.fft.rfft(samples)[index] / (len(samples) / 2)


# MODEL: TRACK, GAIN, HOLD

def test_ideal_parameters_give_the_input_back(simulator, tmp_path):
    expected, _ = source()
    assert held(simulator, tmp_path, ideal()) == pytest.approx(expected, abs=1e-6)


def test_finite_gain_gives_its_held_error(simulator, tmp_path):
    parameters = ideal(beta=0.5, gain=[(-0.6, 1000.0), (0.6, 1000.0)])
    expected, _ = source()
    assert held(simulator, tmp_path, parameters) == pytest.approx(expected * 500 / 501, abs=1e-6)


def test_offset_adds_to_the_held_sample(simulator, tmp_path):
    parameters = ideal(beta=0.5, gain=[(-0.6, 1000.0), (0.6, 1000.0)], offset_v=5e-3)
    expected, _ = source()
    assert held(simulator, tmp_path, parameters) == pytest.approx((expected + 5e-3) * 500 / 501, abs=1e-6)


def test_even_offset_gives_its_second_harmonic(simulator, tmp_path):
    # offset + even held^2 with a 0.5 V peak gives a second harmonic of even 0.5^2 / 2, in -cos(2 w t).
    even = 4e-4
    x, _ = source()
    expected = x + even * x * x
    samples = held(simulator, tmp_path, ideal(even_per_v2=even))
    second = bin_of(expected, 2)
    assert abs(second) == pytest.approx(even * 0.25 / 2, rel=0.02)
    assert abs(bin_of(samples, 2) - second) < 0.03 * abs(second)


def test_gain_over_the_output_gives_its_third_harmonic(simulator, tmp_path):
    # 1/A(v) = a0 + a2 v^2, so the OTA needs a0 v + a2 v^3 / 3 at its input for an output v.
    a0, a2, beta = 1e-4, 4e-3, 0.8
    voltages = np.linspace(-0.6, 0.6, 61)
    parameters = ideal(beta=beta, gain=[(v, 1 / (a0 + a2 * v * v)) for v in voltages])
    x, _ = source()
    expected = x - (a0 * x + a2 * x ** 3 / 3) / beta
    samples = held(simulator, tmp_path, parameters)
    third = bin_of(expected, 29)
    assert abs(third) == pytest.approx(a2 * 0.5 ** 3 / (12 * beta), rel=0.02)
    assert abs(bin_of(samples, 29) - third) < 0.03 * abs(third)


def test_ron_over_the_input_gives_its_third_harmonic(simulator, tmp_path):
    # Ron_in = r0 + k2 (v - VCM)^2 on each side gives a differential third harmonic of
    # k2 Cs a^3 w / 2 for a peak a on each side, in cos(3 w t).
    r0, top, k2, a = 20.0, 10.0, 350.0, 0.25
    levels = np.linspace(0.45, 1.15, 71)
    parameters = ideal(ron_input=[(v, r0 + k2 * (v - 0.8) ** 2) for v in levels], ron_top=[(0.45, top), (1.15, top)])
    x, instants = source()
    omega = 2 * np.pi * 31 * FS / 64
    theta = omega * instants
    expected = x - (r0 + top) * CS * 2 * a * omega * np.cos(theta) + k2 * CS * a ** 3 * omega / 2 * np.cos(3 * theta)
    samples = held(simulator, tmp_path, parameters)
    third = bin_of(expected, 29)
    assert 20 * math.log10(abs(third) / abs(bin_of(expected, 31))) == pytest.approx(-60.0, abs=0.3)
    assert abs(bin_of(samples, 29) - third) < 0.1 * abs(third)


def test_track_time_constant_gives_its_phase_lag(simulator, tmp_path):
    parameters = ideal(rs_ohm=200.0, ron_input=[(0.45, 30.0), (1.15, 30.0)], ron_top=[(0.45, 40.0), (1.15, 40.0)])
    x, _ = source()
    tau = (200 + 30 + 40) * CS
    omega = 2 * np.pi * 31 * FS / 64
    lag = np.angle(bin_of(x, 31)) - np.angle(bin_of(held(simulator, tmp_path, parameters), 31))
    assert lag == pytest.approx(math.atan(omega * tau), rel=0.02)


@pytest.mark.parametrize("amplitude", [1.0, -1.0])
def test_slew_limited_step_reaches_its_value_in_time(simulator, tmp_path, amplitude):
    # 100 V/us for the 2.5 ns from the hold edge to the read, less the second pole's lag.
    parameters = ideal(slew_v_per_s=1e8)
    lag = 1e8 / (2 * np.pi * 500e6 * math.tan(math.radians(85)))
    sample = held(simulator, tmp_path, parameters, samples=1, hold_delay=1e-9, read_after=3.5e-9, warmup=0,
                  amplitude=amplitude, step_at=1e-9)
    assert sample[0] == pytest.approx(math.copysign(0.25 - lag, amplitude), abs=2e-3)
    settled = held(simulator, tmp_path, parameters, samples=1, hold_delay=1e-9, read_after=15e-9, warmup=0,
                   amplitude=amplitude, step_at=1e-9)
    assert settled[0] == pytest.approx(0.5 * amplitude, abs=1e-5)


def test_sfdr_stays_at_half_the_tick(simulator, tmp_path):
    # A tone set by Ron(v) and A(vout) alike gives the same SFDR within 0.1 dB at half the tick.
    parameters = ideal(rs_ohm=200.0, beta=0.9, crossover_hz=80e6, phase_margin_deg=70.0, slew_v_per_s=150e6,
                       ron_input=[(0.45, 40.0), (0.8, 27.0), (1.15, 40.0)],
                       gain=[(-0.5, 500.0), (0.0, 2000.0), (0.5, 500.0)])
    fine = model.Model(str(tmp_path), step=50e-12)
    coarse_db = post.sfdr_db(held(simulator, tmp_path, parameters), 31)
    fine_db = post.sfdr_db(held(fine, tmp_path, parameters), 31)
    assert 60 < coarse_db < 75
    assert coarse_db == pytest.approx(fine_db, abs=0.1)


# MODEL: PARAMETER FILES THAT MUST FAIL

@pytest.mark.parametrize("case", ["model_parameters_garbled.txt", "model_parameters_unknown.txt"])
def test_garbled_parameter_file_fails(simulator, case):
    with pytest.raises(model.ModelError):
        simulator.held(os.path.join(CASES, case), 64, 31, 1e-9, "garbled")


def test_missing_parameter_file_fails(simulator, tmp_path):
    with pytest.raises(model.ModelError):
        simulator.held(str(tmp_path / "none.txt"), 64, 31, 1e-9, "missing")


def test_parameter_file_lacking_a_name_fails(simulator, tmp_path):
    scalars, tables = ideal()
    del scalars["slew_v_per_s"]
    with pytest.raises(model.ModelError):
        held(simulator, tmp_path, (scalars, tables))


def test_table_out_of_order_fails(simulator, tmp_path):
    with pytest.raises(model.ModelError):
        held(simulator, tmp_path, ideal(ron_top=[(1.15, 30.0), (0.45, 30.0)]))


# BENCH: FIGURES OF A DECK

def test_figures_are_read():
    text = "Circuit: x\nvx_v = 1.0400e+00\ncrossover_hz = 7.6e7\nnoise\n"
    assert model.figures(text, ["vx_v", "crossover_hz"], "deck") == {"vx_v": 1.04, "crossover_hz": 7.6e7}


@pytest.mark.parametrize("text", ["vx_v = 1.04\n", "vx_v = 1.04\ncrossover_hz = nan\n", "vx_v = 1.04\ncrossover_hz = 7e7x\n",
                                  "vx_v = 1.04\ncrossover_hz = 7e7\nError: no such vector v(xdut.p2)\n",
                                  "vx_v = 1.04\ncrossover_hz = 7e7\ncrossover_hz = 8e7\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(model.ModelError):
        model.figures(text, ["vx_v", "crossover_hz"], "deck")


def test_warning_of_a_converged_operating_point_is_no_failure():
    text = "Warning: Dynamic gmin stepping failed\nvx_v = 1.04\n"
    assert model.figures(text, ["vx_v"], "deck") == {"vx_v": 1.04}


@pytest.mark.parametrize("line", ["step_low = failed", "meas tran step_low failed!"])
def test_failed_measure_fails(line):
    with pytest.raises(model.ModelError):
        model.figures(f"vx_v = 1.04\n{line}\n", ["vx_v"], "deck")


def test_failed_measure_in_a_log_fails():
    with open(os.path.join(CASES, "model_loop_failed.log")) as handle:
        text = handle.read()
    with pytest.raises(model.ModelError):
        model.figures(text, ["hold_delay_s", "step_final_v", "step_low_s"], "loop deck")


# BENCH: SIZES AS INSTANTIATED

def test_instance_sizes_are_read(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt b A B\nXINP A B P1 P1B A VDD VSS gazelle_bootswitch width=30 boost=20   $ 27 ohm\n"
                    "XINPUT A B P1 P1B A VDD VSS gazelle_bootswitch width=3 boost=2\n.ends\n")
    assert model.instance_sizes(str(path), "XINP", ("width", "boost")) == {"width": 30.0, "boost": 20.0}


@pytest.mark.parametrize("line", ["XOTHER A B P1 P1B A VDD VSS gazelle_bootswitch width=30 boost=20",
                                  "XINP A B P1 P1B A VDD VSS gazelle_bootswitch width=3o boost=20",
                                  "XINP A B P1 P1B A VDD VSS gazelle_bootswitch boost=20"])
def test_missing_or_garbled_sizes_fail(tmp_path, line):
    path = tmp_path / "block.spice"
    path.write_text(line + "\n")
    with pytest.raises(model.ModelError):
        model.instance_sizes(str(path), "XINP", ("width", "boost"))


def test_sizes_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.instance_sizes(str(tmp_path / "none.spice"), "XINP", ("width",))


# BENCH: MEASUREMENTS

def test_gain_table_in_both_orders():
    rows = [(-0.5, 60.0), (0.5, 66.0206), (0.0, 40.0)]
    for order in (rows, rows[::-1]):
        table = model.gain_table(order)
        assert [v for v, _ in table] == [-0.5, 0.0, 0.5]
        assert [g for _, g in table] == pytest.approx([1000.0, 100.0, 2000.0], rel=1e-4)


def test_gain_table_of_repeated_points_fails():
    with pytest.raises(model.ModelError):
        model.gain_table([(0.0, 60.0), (0.0, 61.0)])


def test_feedback_factor():
    assert model.feedback_factor(60.0, 66.0206) == pytest.approx(0.5, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.feedback_factor(66.0206, 60.0)


def test_phase_margin():
    assert model.phase_margin(-115.0) == pytest.approx(65.0)
    with pytest.raises(model.ModelError):
        model.phase_margin(-200.0)
    with pytest.raises(model.ModelError):
        model.phase_margin(-80.0)


def test_slew_rate_known_and_signed():
    assert model.slew_rate(0.5, 1e-9, 3e-9) == pytest.approx(1e8)
    assert model.slew_rate(-0.5, 1e-9, 3e-9) == pytest.approx(1e8)
    assert model.slew_rate(0.5, 1e-9, 2e-9) == pytest.approx(2e8)


@pytest.mark.parametrize("final, low, high", [(0.5, 3e-9, 1e-9), (0.0, 1e-9, 3e-9), (0.5, -1e-9, 3e-9)])
def test_slew_rate_of_a_bad_step_fails(final, low, high):
    with pytest.raises(model.ModelError):
        model.slew_rate(final, low, high)


def test_even_order_known_and_signed():
    assert model.even_order(0.5, -0.5, 1e-5) == pytest.approx(4e-5)
    assert model.even_order(0.5, -0.5, -1e-5) == pytest.approx(-4e-5)
    assert model.even_order(0.25, -0.25, 1e-5) == pytest.approx(16e-5)


@pytest.mark.parametrize("plus, minus", [(-0.5, 0.5), (0.5, 0.49), (0.0, -0.5)])
def test_even_order_of_samples_of_one_sign_fails(plus, minus):
    with pytest.raises(model.ModelError):
        model.even_order(plus, minus, 0.0)


def test_sfdr_delta_in_both_orders():
    assert model.sfdr_delta(70.0, 72.5) == pytest.approx(2.5)
    assert model.sfdr_delta(72.5, 70.0) == pytest.approx(2.5)


@pytest.mark.parametrize("lag", [0.8e-9, -0.3e-9, 2.5e-9])
def test_track_lag_of_a_known_delay(lag):
    x, instants = source(amplitude=0.5)
    omega = 2 * np.pi * 31 * FS / 64
    delayed = 0.4 * np.sin(omega * (instants - lag)) + 1e-3 * np.sin(3 * omega * instants)
    assert model.track_lag(delayed, 31) == pytest.approx(lag, abs=1e-12)


def test_track_lag_of_a_bad_record_fails():
    with pytest.raises(model.ModelError):
        model.track_lag(np.zeros(4), 1)
    with pytest.raises(model.ModelError):
        model.track_lag(np.zeros(64), 40)


def test_model_track_lag_is_its_time_constant(simulator, tmp_path):
    parameters = ideal(rs_ohm=200.0, ron_input=[(0.45, 30.0), (1.15, 30.0)], ron_top=[(0.45, 40.0), (1.15, 40.0)])
    omega = 2 * np.pi * 31 * FS / 64
    tau = (200 + 30 + 40) * CS
    lag = model.track_lag(held(simulator, tmp_path, parameters), 31)
    assert lag == pytest.approx(math.atan(omega * tau) / omega, rel=0.02)


# BENCH: RUNS AND FILES

def test_samples_missing_short_or_garbled_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_samples(str(tmp_path / "none.txt"), 4)
    (tmp_path / "short.txt").write_text("0.1\n0.2\n0.3\n")
    with pytest.raises(model.ModelError):
        model.read_samples(str(tmp_path / "short.txt"), 4)
    (tmp_path / "garbled.txt").write_text("0.1\n0.2\nx\n0.3\n")
    with pytest.raises(model.ModelError):
        model.read_samples(str(tmp_path / "garbled.txt"), 4)
    (tmp_path / "nan.txt").write_text("0.1\n0.2\nnan\n0.3\n")
    with pytest.raises(model.ModelError):
        model.read_samples(str(tmp_path / "nan.txt"), 4)


def test_failed_missing_or_slow_command_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(["false"], str(tmp_path / "false.log"), 1)
    with pytest.raises(model.ModelError):
        model.run([str(tmp_path / "none")], str(tmp_path / "none.log"), 1)
    with pytest.raises(model.ModelError):
        model.run(["sleep", "5"], str(tmp_path / "sleep.log"), 0.002)


def test_compose_leaves_out_the_cells_and_keeps_the_rest(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gazelle_core A B\n.ends\n.subckt gazelle_bootcell A B\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include spice/gazelle_core.spice\n.include spice/gazelle_bootswitch.spice\nV1 a 0 1\n.end\n")
    text = model.compose(str(deck), "/h.spice", str(netlist), {"width": 30.0}).split("\n")
    assert text[:4] == ["title", '.include "/h.spice"', f'.include "{netlist}"', ".param width=30"]
    assert f'.include "{os.path.join(model.ROOT, "spice", "gazelle_bootswitch.spice")}"' in text
    assert not any("gazelle_core.spice" in line for line in text)


def test_compose_with_a_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gazelle_core A B\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include spice/none.spice\n.end\n")
    with pytest.raises(model.ModelError):
        model.compose(str(deck), "/h.spice", str(netlist))


def test_tone_without_its_netlist_fails(tmp_path):
    results = {}
    model.tone(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path), model.TONE, results)
    assert "sfdr_db" not in results and "missing" in results["error"]


def test_bench_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert model.main([]) == 1


# BENCH: SWITCH DECK

def switch_log(cs="3.01865E-12", vx="1.03288", input_ohm=27.0, top_ohm=30.0):
    lines = ["Circuit: switch", f"vx_v = {vx}", f"cs_f = {cs}"]
    for millivolts in model.LEVELS_MV:
        lines += [f"ron_input_{millivolts} = {input_ohm + millivolts / 1000:.6g}", f"ron_top_{millivolts} = {top_ohm + millivolts / 100:.6g}"]
    return "\n".join(lines) + "\n"


def test_switch_figures_are_read():
    cs, vx, tables = model.switch_figures(switch_log())
    assert cs == pytest.approx(3.01865e-12) and vx == pytest.approx(1.03288)
    assert [v for v, _ in tables["input"]] == pytest.approx([0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15])
    assert tables["input"][0][1] == pytest.approx(27.45) and tables["input"][-1][1] == pytest.approx(28.15)
    assert tables["top"][0][1] == pytest.approx(34.5) and tables["top"][-1][1] == pytest.approx(41.5)


@pytest.mark.parametrize("text", [switch_log(vx="nan"), switch_log(cs="-3e-12"), switch_log(input_ohm=-5.0),
                                  switch_log().replace("vx_v = 1.03288\n", "")])
def test_missing_or_garbled_switch_figures_fail(text):
    with pytest.raises(model.ModelError):
        model.switch_figures(text)


def test_switch_log_without_vx_fails():
    with open(os.path.join(CASES, "model_switch_no_vx.log")) as handle:
        text = handle.read()
    with pytest.raises(model.ModelError):
        model.switch_figures(text)


# LAG BENCH

def lag_of(simulator, tmp_path, cs, vx, ron, hold=None):
    scalars, tables = lag.track_parameters(cs, vx, ron)
    if hold:
        scalars.update(hold[0])
        tables.update(hold[1])
    path = tmp_path / "parameters.txt"
    path.write_text(model.parameter_text(scalars, tables))
    return model.track_lag(simulator.held(str(path), *model.SHORT, lag.HOLD_DELAY, "lag"), model.SHORT[1])


def test_lag_is_the_track_time_constant(simulator, tmp_path):
    ron = {"input": [(0.45, 30.0), (1.15, 30.0)], "top": [(0.45, 40.0), (1.15, 40.0)]}
    omega = 2 * np.pi * 31 * FS / 64
    tau = (200 + 30 + 40) * CS
    assert lag_of(simulator, tmp_path, CS, 1.04, ron) == pytest.approx(math.atan(omega * tau) / omega, rel=0.02)


def test_lag_takes_the_top_switch_at_vx(simulator, tmp_path):
    # The top-plate Ron runs from 20 to 90 ohm over the table, 40 ohm apart at 0.65 and 1.05 V.
    ron = {"input": [(0.45, 30.0), (1.15, 30.0)], "top": [(0.45, 20.0), (1.15, 90.0)]}
    low = lag_of(simulator, tmp_path, CS, 0.65, ron)
    high = lag_of(simulator, tmp_path, CS, 1.05, ron)
    assert high - low == pytest.approx(40 * CS, rel=0.05)


def test_lag_does_not_depend_on_the_hold(simulator, tmp_path):
    ron = {"input": [(0.45, 26.8), (1.15, 27.2)], "top": [(0.45, 22.0), (0.8, 26.0), (1.15, 36.2)]}
    slow = ({"beta": 0.6, "crossover_hz": 80e6, "phase_margin_deg": 70.0, "slew_v_per_s": 1e8, "offset_v": 3e-3,
             "even_per_v2": 5e-3}, {"gain": [(-0.5, 300.0), (0.0, 2000.0), (0.5, 300.0)]})
    fixed = lag_of(simulator, tmp_path, CS, 1.03, ron)
    assert lag_of(simulator, tmp_path, CS, 1.03, ron, slow) == pytest.approx(fixed, abs=1e-12)


def test_lag_bench_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert lag.main([]) == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert lag.main([]) == 1
    assert lag.main(["extra"]) == 2
