import importlib.util
import os

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "doc", "plots.py")
specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

TRACK_SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "plot_track.py")
specification = importlib.util.spec_from_file_location("plot_track", TRACK_SCRIPT)
plot_track = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_track)
post = plot_track.post


def run_folder(root, bench, corner="tt_027C_1v80"):
    folder = root / "RUN" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("done\n")
    (folder / "cells.spice").write_text("* The cells of bench\n* gazelle_core, extracted by Magic\n")
    return folder


def loop_file(folder, names=("frequency", "ac2.mag_dm", "ac2.phase_dm", "mag_cm", "phase_cm")):
    frequency = np.logspace(4, 10, 50)
    gain = 1e4 / (1 + 1j * frequency / 1e4)
    columns = [frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain)),
               20 * np.log10(np.abs(gain / 3)), np.degrees(np.angle(gain))]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns[:len(names)])]
    (folder / "loop.dat").write_text("\n".join(lines) + "\n")


# RUN FOLDERS

def test_missing_folder_fails(tmp_path, capsys):
    assert plots.main(["--only", "loop", "--loop", str(tmp_path / "RUN" / "spec" / "loop" / "tt_027C_1v80"),
                       "--out", str(tmp_path)]) == 1
    assert "run folder missing" in capsys.readouterr().err


def test_whole_run_missing_fails_every_plot(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert f"{len(plots.PLOTS)} of {len(plots.PLOTS)} plots not drawn" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "loop")
    loop_file(folder)
    with open(folder / "loop.dat", "a") as handle:
        handle.write("1e11 nan 3 4 5\n")
    assert plots.main(["--only", "loop", "--loop", str(folder), "--out", str(tmp_path)]) == 1
    assert "NaN" in capsys.readouterr().err
    assert not (tmp_path / "curve_loop.png").exists()


def test_missing_column_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "loop")
    loop_file(folder, names=("frequency", "ac2.mag_dm", "ac2.phase_dm"))
    assert plots.main(["--only", "loop", "--loop", str(folder), "--out", str(tmp_path)]) == 1
    assert "no column mag_cm" in capsys.readouterr().err


def test_model_samples_short_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "model")
    (folder / "tone_4096.txt").write_text("\n".join(["0.1"] * 4000) + "\n")
    assert plots.main(["--only", "spectrum_4096", "--spectrum-4096", str(folder), "--out", str(tmp_path)]) == 1
    assert "4000 finite samples, need 4096" in capsys.readouterr().err


def test_good_loop_draws_and_names_its_run(tmp_path):
    folder = run_folder(tmp_path, "loop")
    loop_file(folder)
    assert plots.main(["--only", "loop", "--loop", str(folder), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "curve_loop.png").stat().st_size > 1000
    run = plots.describe(str(folder))
    assert (run["bench"], run["corner"], run["netlist"]) == ("loop", "tt_027C_1v80", "extracted core")


# SPECTRUM

def test_spectrum_of_known_tones():
    index = np.arange(64)
    samples = 0.5 * np.sin(2 * np.pi * 31 * index / 64 + 0.3) + 0.5e-3 * np.sin(2 * np.pi * 7 * index / 64 + 1.1) + 0.8
    levels = plots.spectrum_dbfs(samples)
    assert levels.size == 33
    assert int(np.argmax(levels)) == 31
    assert levels[31] == pytest.approx(0.0, abs=1e-6)
    assert levels[7] == pytest.approx(-60.0, abs=1e-6)
    assert np.delete(levels, [7, 31]).max() < -150


# TABLES

TABLES = os.path.join(os.path.dirname(__file__), "..", "doc", "tables.py")
specification = importlib.util.spec_from_file_location("tables", TABLES)
tables = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tables)


def spec_folder(root, values):
    spec = root / "RUN" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (spec / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| OTA DC gain | at least 62 | 62.9 | dB | ss_085C_1v62 | 62.9 | 69.4 | met on the schematic |\n")
    return spec


def test_table_of_a_run(tmp_path):
    spec = spec_folder(tmp_path, "ota_gain,tt_027C_1v80,67.6697,dB,schematic\n"
                                 "ota_gain,ss_085C_1v62,62.8872,dB,schematic\n"
                                 'offset,"tt_027C_1v80, 3sigma of 30 samples",-1.97,mV,schematic\n'
                                 'offset,"tt_027C_1v80, 3sigma of 30 samples",2.61,mV,schematic\n')
    out = tmp_path / "tables.rst"
    assert tables.main(["--run", "Whole run", str(spec), "--out", str(out)]) == 0
    text = out.read_text()
    assert "   * - ota_gain\n     - ≥ 62 dB\n     - 67.67\n     - 62.89\n     - no figure\n     - no figure\n     - met\n" in text
    assert "   * - offset\n     - -10 to 10 mV, mean ± 3σ of 30\n     - -1.97 to 2.61\n     - –\n" in text
    assert "Whole run (schematic, values.csv of " in text


def test_table_of_a_missing_run_fails(tmp_path, capsys):
    assert tables.main(["--run", "Whole run", str(tmp_path / "none"), "--out", str(tmp_path / "t.rst")]) == 1
    assert "values.csv: missing" in capsys.readouterr().err


def test_table_of_a_garbled_value_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path, "ota_gain,tt_027C_1v80,sixty,dB,schematic\n")
    assert tables.main(["--run", "Whole run", str(spec), "--out", str(tmp_path / "t.rst")]) == 1
    assert "is not a number" in capsys.readouterr().err


# TITLE OF THE MAIN JOB'S PLOT

def write_cells(folder, lines):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_plot_names_an_extracted_core(tmp_path):
    write_cells(tmp_path, ["* The cells of bench track", "* gazelle_core, extracted by Magic", ".subckt gazelle_core A B",
                           ".ends", "* gazelle_bias", ".subckt gazelle_bias A", ".ends"])
    assert plot_track.circuit(str(tmp_path)) == "gazelle_core extracted from its layout, other blocks schematic"


def test_plot_names_a_schematic_run(tmp_path):
    write_cells(tmp_path, ["* The cells of bench track", "* gazelle_core", ".subckt gazelle_core A B", ".ends"])
    assert plot_track.circuit(str(tmp_path)) == "schematic"


def test_plot_without_cells_fails(tmp_path):
    with pytest.raises(post.WaveformError):
        plot_track.circuit(str(tmp_path))
