import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import post  # noqa: E402


def circuit(folder):
    """What the run simulated, from the cells that signoff wrote into its folder."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise post.WaveformError(f"{path}: missing, so the plot cannot say what ran")
    with open(path) as handle:
        extracted = [line.split(",")[0][1:].strip() for line in handle if line.rstrip().endswith("extracted by Magic")]
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted from its layout, other blocks schematic"


def main(source, target):
    waves = post.read_waveforms(source)
    instants, _, held = post.held_samples(waves, post.WARMUP, 32, 20e-9, source)
    what = circuit(os.path.dirname(os.path.abspath(source)))
    time = waves["time"]
    window = time >= instants[0] - 50e-9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(1e6 * time[window], waves["srcp"][window] - waves["srcn"][window], lw=1, label="input (source)")
    axes.plot(1e6 * instants, held, "o", ms=3, label="held sample, 20 ns into hold")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential (V)")
    axes.set_title(f"gazelle-track, tt 27 C 1.8 V\n{what}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except post.WaveformError as error:
        print(f"plot_track: {error}", file=sys.stderr)
        sys.exit(1)
