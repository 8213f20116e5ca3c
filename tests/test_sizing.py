import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import ota  # noqa: E402
from sizing.kit import SimulationError, run_ngspice  # noqa: E402
from sizing.sweep import Device, sweep  # noqa: E402
from sizing.tables import REQUIRED, TableError, load_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
KP = 200e-6
VTO = 0.5

# Level-1 device with no channel-length modulation, so its gds column is left out.
LEVEL1 = Device(
    name="level1",
    polarity=1,
    instance="m{inst} {d} {g} {s} {b} nsquare w={w:g}u l={l:g}u",
    probe="@m{inst}[{param}]",
    params={"id": "id", "gm": "gm", "vt": "von", "vdsat": "vdsat"},
    models=f".model nsquare nmos level=1 kp={KP:g} vto={VTO:g} lambda=0",
)


def good_table_text(rows=60):
    header = ",".join(REQUIRED)
    lines = [header]
    for k in range(rows):
        lines.append(",".join(f"{1.0 + 0.01 * k + j:g}" for j in range(len(REQUIRED))))
    return "\n".join(lines) + "\n"


# SWEEP AGAINST THE SQUARE LAW

def test_sweep_recovers_square_law(tmp_path):
    table_file = sweep(LEVEL1, "", tmp_path / "work", tmp_path / "level1.csv",
                       lengths=(1.0, 2.0), vds_values=(1.8,), vgs_max=1.8, width=10.0)
    table = load_table(table_file, required=("l", "vgs", "id", "gm", "gm_id", "id_wl"))
    data = table.data
    strong = data["vgs"] - VTO > 0.15
    assert strong.sum() > 100
    expected = 2 * KP / data["gm_id"][strong] ** 2
    error = np.abs(data["id_wl"][strong] / expected - 1)
    assert error.max() < 0.05

    point = table.at_gm_id(1.0, 1.8, 5.0)
    assert point["vgs"] == pytest.approx(VTO + 2 / 5.0, abs=0.01)


# TABLE LOADING

def test_missing_table_is_refused(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(TableError, match="absent.csv"):
        load_table(path)


@pytest.mark.parametrize("case,edit,message", [
    ("missing_column", lambda t: t.replace("gm_gds,", "", 1), "missing column"),
    ("text_cell", lambda t: t.replace("1.1,", "1.1x,", 1), "not a number"),
    ("short", lambda t: "\n".join(t.splitlines()[:10]) + "\n", "data rows"),
    ("nan_cell", lambda t: t.replace("1.2,", "nan,", 1), "not finite"),
])
def test_garbled_table_is_refused(case, edit, message):
    path = CASES / f"sizing_garbled_{case}.csv"
    text = edit(good_table_text())
    assert text != good_table_text()
    assert path.read_text() == text
    with pytest.raises(TableError, match=message) as caught:
        load_table(path)
    assert str(path) in str(caught.value)


def test_good_table_loads():
    path = CASES / "sizing_good.csv"
    assert path.read_text() == good_table_text()
    assert len(load_table(path).data["vgs"]) == 60


# HAND-WORKED GAIN AND GBW

def test_hand_worked_gain_and_gbw():
    # gm1 1.6 mS, cascodes 1 mS, every gds 1 uS:
    # Rup = 1 M + 0.5 M * 1001 = 501.5 MOhm, Rdown = 1 M + 1 M * 1001 = 1002 MOhm,
    # Rout = 501.5 * 1002 / 1503.5 = 334.22 MOhm, A = 1.6 mS * 334.22 MOhm = 534 755 (114.56 dB).
    gain, r_up, r_down = ota.dc_gain(1.6e-3, 1e-6, 1e-3, 1e-6, 1e-6, 1e-3, 1e-6, 1e-6)
    assert r_up == pytest.approx(501.5e6, rel=1e-6)
    assert r_down == pytest.approx(1002e6, rel=1e-6)
    assert gain == pytest.approx(534_755, rel=1e-4)
    assert ota.db(gain) == pytest.approx(114.56, abs=0.01)

    # GBW = 1.6 mS / (2 pi 1 pF) = 254.65 MHz.
    assert ota.gbw(1.6e-3, 1e-12) == pytest.approx(254.65e6, rel=1e-4)


def test_equal_current_case_matches_equation_four():
    # gm/ID 20 and 12.5 at 80 uA, lambda 0.05 on both sides:
    # (4) gives 20 * 12.5 / (2 * 0.05^2) = 50 000. The full form adds the cascodes' own ro,
    # Rup = Rdown = 250 k + 250 k * 251 = 63.0 MOhm, so A = 1.6 mS * 31.5 MOhm = 50 400.
    assert ota.paper_gain(20, 12.5, 0.05, 0.05) == pytest.approx(50_000, rel=1e-9)
    gds = 0.05 * 80e-6
    gain, _, _ = ota.dc_gain(1.6e-3, 1e-18, 1e-3, gds, gds, 1e-3, gds, gds)
    assert gain == pytest.approx(50_400, rel=1e-3)


# NGSPICE PRESENCE

def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    deck = tmp_path / "empty.sp"
    deck.write_text("empty\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice"):
        run_ngspice(deck)


# MDAC STAGE TARGET

def test_stage_feedback_factor_and_crossover():
    # beta = 0.22 / (0.22 + 0.22 + 0.065 + 0.02) = 0.22 / 0.525 = 0.41905.
    stage = ota.STAGE
    beta = stage.feedback / (stage.sampling + 0.065e-12 + stage.parasitic)
    assert beta == pytest.approx(0.41905, rel=1e-4)
    assert stage.cin_max + stage.parasitic == pytest.approx(0.085e-12, rel=1e-9)

    # 75 MHz at beta 0.42 into 0.7 pF needs gm = 2 pi 75 MHz 0.7 pF / 0.42 = 0.7854 mS.
    assert ota.transconductance_for(75e6, 0.42, 0.7e-12) == pytest.approx(0.7854e-3, rel=1e-4)
    assert ota.transconductance_for(75e6, 0.84, 0.7e-12) == pytest.approx(0.3927e-3, rel=1e-4)


def test_stage_noise_terms():
    # kT = 4e-21 J. Sampled: 2 kT 0.525 pF / (0.44 pF)^2 = 2.1694e-8 V^2, 147.29 uV.
    assert ota.sampled_ktc(4e-21, 0.44e-12, 0.085e-12) == pytest.approx(147.29e-6, rel=1e-4)
    # OTA: 2 1.5 kT / (0.42 0.7 pF) = 4.0816e-8 V^2, 202.03 uV at the output, 101.02 uV over a gain of 2.
    assert ota.ota_thermal(4e-21, 1.5, 0.42, 0.7e-12) == pytest.approx(202.03e-6, rel=1e-4)
    assert ota.ota_thermal(4e-21, 1.5, 0.42, 0.7e-12, 2.0) == pytest.approx(101.02e-6, rel=1e-4)
    # The hold's own form: 2 kT/(beta Cs) with beta = Cs/(Cs + Cin + Cp).
    beta = 3e-12 / (3e-12 + 0.4e-12 + 50e-15)
    assert ota.sampled_ktc(4e-21, 3e-12, 0.45e-12) == pytest.approx(math.sqrt(2 * 4e-21 / (beta * 3e-12)), rel=1e-9)


def test_finger_count():
    role = ota.Role("M3", "M4", -1, 115e-6, 3.78, finger=10.8, finger_current=5e-6)
    assert ota.finger_count(role) == 23
    tail = ota.Role("M0", "", 1, 140e-6, 1.0, finger=4.76, finger_current=20e-6)
    assert ota.finger_count(tail) == 7


@pytest.mark.parametrize("current,finger_current,message", [
    (67.5e-6, 10e-6, "whole number"),
    (4e-6, 5e-6, "whole number"),
    (100e-6, 0.0, "must be positive"),
    (100e-6, float("nan"), "must be positive|whole number"),
])
def test_garbled_finger_is_refused(current, finger_current, message):
    role = ota.Role("M9", "M10", 1, current, 4.0, finger=12.6, finger_current=finger_current)
    with pytest.raises(ValueError, match=message):
        ota.finger_count(role)


def test_worst_in_both_orders():
    gains = {"tt_027C_1v80": 72.0, "ss_085C_1v62": 66.5, "ff_m20C_1v98": 74.0}
    assert ota.worst(gains, lowest=True) == ("ss_085C_1v62", 66.5)
    assert ota.worst(gains, lowest=False) == ("ff_m20C_1v98", 74.0)
    swapped = {"tt_027C_1v80": 66.5, "ss_085C_1v62": 72.0, "ff_m20C_1v98": 74.0}
    assert ota.worst(swapped, lowest=True) == ("tt_027C_1v80", 66.5)
    reversed_order = dict(reversed(list(gains.items())))
    assert ota.worst(reversed_order, lowest=True) == ("ss_085C_1v62", 66.5)
    assert ota.worst(reversed_order, lowest=False) == ("ff_m20C_1v98", 74.0)


@pytest.mark.parametrize("figures", [{}, {"tt": float("nan"), "ss": 60.0}, {"tt": "66 dB", "ss": 60.0}, {"tt": None}])
def test_garbled_figures_are_refused(figures):
    with pytest.raises(ValueError):
        ota.worst(figures)


def test_stage_roles_need_every_device():
    roles = [role for role in ota.stage_roles() if role.name != "M7"]
    with pytest.raises(ValueError, match="M7"):
        ota.size_roles({}, roles, ota.STAGE)


def test_stage_fixed_fingers_follow_shared_replicas():
    roles = {role.name: role for role in ota.stage_roles()}
    # Tail fingers of the VTAIL replica (4.76/1 um at 20 uA), sinks of the sink density (12.6/4 um at 22.5 uA).
    assert (roles["M0"].finger, roles["M0"].length, roles["M0"].finger_current) == (4.76, 1.0, 20e-6)
    assert (roles["M9"].finger, roles["M9"].length, roles["M9"].finger_current) == (12.6, 4.0, 22.5e-6)
    # The branch currents balance: source = half the tail + sink.
    assert roles["M3"].current == pytest.approx(roles["M0"].current / 2 + roles["M9"].current, rel=1e-9)
