import argparse
import datetime
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import post  # noqa: E402

RUN = os.path.join("build", "signoff", "gazelle")
FULL_SCALE = 0.5                 # differential peak, V
WARMUP = post.WARMUP
READ_AFTER = 20e-9
TRACK = 32
SHORT = (64, 31)                 # samples, signal bin of the model bench
LONG = (4096, 1985)
TSETTLE = 20e-9
CM_LIMIT_MV = 5.0                # out_cm and out_cm_hold
SETTLE_EDGE = 7                  # the stretched hold follows the seventh CLK fall
SETTLE_LIMIT_MV = 0.5
SIZE = (6, 3.4)
DPI = 100


class PlotError(Exception):
    pass


# RUN FOLDERS

def where(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def describe(folder):
    """Bench, corner, run, date and netlist of one run folder, RUN/spec/BENCH/CORNER."""
    folder = os.path.normpath(folder)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: run folder missing")
    spec = os.path.dirname(os.path.dirname(folder))
    if os.path.basename(spec) != "spec":
        raise PlotError(f"{folder}: not a run folder of the form RUN/spec/BENCH/CORNER")
    logs = [os.path.join(folder, name) for name in ("run.log", "command.log") if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise PlotError(f"{folder}: no run.log or command.log, so no bench ran there")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(logs[0]), datetime.timezone.utc)
    cells = os.path.join(folder, "cells.spice")
    netlist = "schematic"
    if os.path.isfile(cells):
        with open(cells) as handle:
            if "extracted by magic" in handle.read(4096).lower():
                netlist = "extracted core"
    return {
        "folder": folder,
        "bench": os.path.basename(os.path.dirname(folder)),
        "corner": os.path.basename(folder),
        "run": where(os.path.dirname(spec)),
        "date": stamp.strftime("%Y-%m-%d %H:%M UTC"),
        "netlist": netlist,
    }


def caption(run):
    return f"{run['bench']} bench, {run['corner']}, {run['netlist']}\n{run['run']}, {run['date']}"


def data_file(run, name, needs):
    path = os.path.join(run["folder"], name)
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing; the plot needs {needs}")
    return path


def waveforms(run, name, columns):
    path = data_file(run, name, "columns " + " ".join(columns))
    waves = post.read_waveforms(path)
    for column in columns:
        post.column(waves, column, path)
    return waves


def read_samples(run, name, count):
    path = data_file(run, name, f"{count} held differential samples in V, one a line")
    try:
        held = np.loadtxt(path, ndmin=1)
    except ValueError:
        raise PlotError(f"{path}: samples garbled")
    if held.ndim != 1 or held.size != count or not np.all(np.isfinite(held)):
        raise PlotError(f"{path}: {held.size} finite samples, need {count}")
    return held


# SPECTRUM

def spectrum_dbfs(samples):
    """Level of each bin of a coherent record against a full-scale sine, DC removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise PlotError("record too short for a spectrum")
    amplitude = 2 * np.abs(np.fft.rfft(samples - samples.mean())) / samples.size
    if samples.size % 2 == 0:
        amplitude[-1] /= 2
    return 20 * np.log10(np.maximum(amplitude, FULL_SCALE * 1e-9) / FULL_SCALE)


# FIGURES

def figure(rows=1):
    return plt.subplots(rows, 1, figsize=SIZE if rows == 1 else (SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=rows > 1)


def finish(fig, axes, title, run, target):
    top = axes[0] if isinstance(axes, (list, np.ndarray)) else axes
    top.set_title(f"{title}\n{caption(run)}", fontsize=8)
    for one in np.atleast_1d(axes):
        one.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)
    print(f"wrote {target}")


def plot_track(folder, target):
    run = describe(folder)
    waves = waveforms(run, "track.dat", ("time", "clk", "p1e", "outp", "outn", "srcp", "srcn"))
    instants, _, held = post.held_samples(waves, WARMUP, TRACK, READ_AFTER, run["folder"])
    time = waves["time"]
    source = waves["srcp"] - waves["srcn"]
    error = held - post.sample_at(time, source, instants)
    window = time >= instants[0] - 50e-9
    fig, (upper, lower) = figure(2)
    upper.plot(1e6 * time[window], source[window], lw=1, label="input at the source")
    upper.plot(1e6 * instants, held, "o", ms=3, label="held sample, 20 ns into hold")
    upper.set_ylabel("differential (V)")
    upper.legend(fontsize=8)
    lower.plot(1e6 * instants, 1e3 * error, "o-", ms=3, lw=0.8)
    lower.set_xlabel("sampling instant, P1E falling (us)")
    lower.set_ylabel("held less input (mV)")
    finish(fig, np.array([upper, lower]), "Held samples against the input, 1 Vpp at fs/64", run, target)


def plot_model_short(folder, target):
    run = describe(folder)
    count, signal = SHORT
    waves = waveforms(run, "sfdr.dat", ("time", "clk", "p1e", "outp", "outn"))
    transistors = post.held_samples(waves, WARMUP, count, READ_AFTER, run["folder"])[2]
    model = read_samples(run, "tone_64.txt", count)
    bins = np.arange(count // 2 + 1)
    fig, axes = figure()
    axes.plot(bins, spectrum_dbfs(transistors), "o-", ms=3, lw=0.8, label="transistors")
    axes.plot(bins, spectrum_dbfs(model), "s--", ms=3, lw=0.8, mfc="none", label="model")
    axes.set_ylim(-185, 5)
    axes.set_xlabel(f"bin of {count} (signal in bin {signal}, fs = 20 MS/s)")
    axes.set_ylabel("level (dBFS)")
    axes.legend(fontsize=8)
    finish(fig, axes, f"Spectrum of {count} held samples, transistors and model", run, target)


def plot_model_long(folder, target):
    run = describe(folder)
    count, signal = LONG
    model = read_samples(run, "tone_4096.txt", count)
    frequency = 20e6 * np.arange(count // 2 + 1) / count
    fig, axes = figure()
    axes.plot(frequency / 1e6, spectrum_dbfs(model), lw=0.6)
    axes.set_ylim(-185, 5)
    axes.set_xlabel(f"frequency (MHz), signal in bin {signal} of {count}")
    axes.set_ylabel("level (dBFS)")
    finish(fig, axes, f"Spectrum of {count} held samples of the model", run, target)


def plot_settle(folder, target):
    run = describe(folder)
    waves = waveforms(run, "settle.dat", ("time", "clk", "outp", "outn", "vcm"))
    time, clock = waves["time"], waves["clk"]
    falls = post.crossings(time, clock, 0.5 * clock.max(), falling=True)
    if falls.size < SETTLE_EDGE:
        raise PlotError(f"{run['folder']}: {falls.size} CLK falls, need {SETTLE_EDGE}")
    edge = falls[SETTLE_EDGE - 1]
    output = waves["outp"] - waves["outn"]
    final = post.sample_at(time, output, [edge + 199e-9])[0]
    window = (time >= edge - 5e-9) & (time <= edge + 60e-9)
    after = 1e9 * (time[window] - edge)
    common = 0.5 * (waves["outp"] + waves["outn"]) - waves["vcm"]
    fig, (upper, middle, lower) = figure(3)
    upper.plot(after, output[window], lw=1)
    upper.axhline(final, color="gray", lw=0.6, ls=":")
    upper.set_ylabel("OUTP - OUTN (V)")
    middle.semilogy(after, 1e3 * np.abs(output[window] - final), lw=1)
    middle.axhline(SETTLE_LIMIT_MV, color="red", lw=0.8, ls="--", label="0.5 mV")
    middle.axvline(1e9 * TSETTLE, color="gray", lw=0.8, ls=":", label="20 ns")
    middle.set_ylim(1e-3, 2e3)
    middle.set_ylabel("|error| (mV)")
    middle.legend(fontsize=8)
    lower.plot(after, 1e3 * common[window], lw=1)
    for band in (-CM_LIMIT_MV, CM_LIMIT_MV):
        lower.axhline(band, color="red", lw=0.8, ls="--")
    lower.set_ylim(-4 * CM_LIMIT_MV, 4 * CM_LIMIT_MV)
    lower.set_xlabel("time after the CLK falling edge (ns)")
    lower.set_ylabel("CM - VCM (mV)")
    finish(fig, np.array([upper, middle, lower]), "Hold settling of a 1 V differential step", run, target)


def plot_loop(folder, target):
    run = describe(folder)
    names = ("frequency", "ac2.mag_dm", "ac2.phase_dm", "mag_cm", "phase_cm")
    waves = waveforms(run, "loop.dat", names)
    frequency = waves["frequency"]
    fig, (upper, lower) = figure(2)
    upper.semilogx(frequency, waves["ac2.mag_dm"], lw=1, label="differential")
    upper.semilogx(frequency, waves["mag_cm"], lw=1, ls="--", label="common mode")
    upper.axhline(0, color="gray", lw=0.6)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=8)
    lower.semilogx(frequency, waves["ac2.phase_dm"], lw=1)
    lower.semilogx(frequency, waves["phase_cm"], lw=1, ls="--")
    lower.axhline(-180, color="gray", lw=0.6)
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("phase (deg)")
    finish(fig, np.array([upper, lower]), "Hold loop gain, Middlebrook injection at the OTA outputs", run, target)


def plot_noise(folder, target):
    run = describe(folder)
    low = waveforms(run, "noise_flicker.dat", ("frequency", "noise1.onoise_spectrum"))
    high = waveforms(run, "noise_thermal.dat", ("frequency", "noise3.onoise_spectrum"))
    keep = low["frequency"] < high["frequency"][0]
    frequency = np.concatenate((low["frequency"][keep], high["frequency"]))
    density = np.concatenate((low["noise1.onoise_spectrum"][keep], high["noise3.onoise_spectrum"]))
    fig, axes = figure()
    axes.loglog(frequency, 1e9 * density, lw=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    finish(fig, axes, "Differential noise density in hold, input referred at unity gain, kT/C not included", run, target)


PLOTS = {
    "track": (plot_track, "track", "tt_027C_1v80"),
    "spectrum_64": (plot_model_short, "model", "tt_027C_1v80"),
    "spectrum_4096": (plot_model_long, "model", "tt_027C_1v80"),
    "settle": (plot_settle, "settle", "ss_m20C_1v62"),
    "loop": (plot_loop, "loop", "tt_027C_1v80"),
    "noise": (plot_noise, "noise", "tt_027C_1v80"),
}


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the typical curves of the datasheet from signoff run folders.")
    parser.add_argument("--run", default=RUN, help="the folder of a whole signoff run, for every plot not named below")
    for name, (_, bench, corner) in PLOTS.items():
        parser.add_argument(f"--{name.replace('_', '-')}", metavar="FOLDER",
                            help=f"RUN/spec/{bench}/CORNER (default: the whole run at {corner})")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw these plots alone")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    options = parser.parse_args(argv)

    failed = 0
    for name in options.only or PLOTS:
        draw, bench, corner = PLOTS[name]
        folder = getattr(options, name) or os.path.join(options.run, "spec", bench, corner)
        target = os.path.join(options.out, f"curve_{name}.png")
        try:
            draw(folder, target)
        except (PlotError, post.WaveformError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"plots: {failed} of {len(options.only or PLOTS)} plots not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
