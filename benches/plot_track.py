import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import post  # noqa: E402


def main(source, target):
    waves = post.read_waveforms(source)
    instants, _, held = post.held_samples(waves, 12, 32, 20e-9, source)
    time = waves["time"]
    window = time >= instants[0] - 50e-9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(1e6 * time[window], waves["srcp"][window] - waves["srcn"][window], lw=1, label="input (source)")
    axes.plot(1e6 * instants, held, "o", ms=3, label="held sample, 20 ns into hold")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential (V)")
    axes.set_title("gazelle-track, schematic, tt 27 C 1.8 V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
