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
