import os
import sys

import numpy as np

from post import WaveformError, column, crossings, read_waveforms, sample_at

# Clock cycles that the chain runs before its first read, and the least count of reads.
WARMUP = 14
LEAST_SAMPLES = 16
THRESHOLD = 0.125


# CODES

def decode(d1, d0, high):
    """Stage code from the register's two bits: 10 is +1, 01 is 0 and 00 is -1."""
    bits = (d1 > high, d0 > high)
    codes = {(True, False): 1, (False, True): 0, (False, False): -1}
    if bits not in codes:
        raise WaveformError(f"code {int(bits[0])}{int(bits[1])} is not a stage code")
    return codes[bits]


def residues(waves, start, code_delay=2e-9, path="waveforms"):
    """Held input, residue, code and output common mode of every cycle that begins after start.

    The input is the S/H's held output at P2E's fall at 50 %. The residue is read where the
    following fall of P1S starts (90 %), where a next stage's early phase would open, before the
    stage's switches inject their charge. The code is read code_delay later, after the register has
    taken it on CLK.
    """
    time = column(waves, "time", path)
    supply = column(waves, "vdd", path)
    half = 0.5 * supply
    samples = crossings(time, column(waves, "p2e", path) - half, 0.0, falling=True)
    reads = crossings(time, column(waves, "p1s", path) - 0.9 * supply, 0.0, falling=True)
    samples = samples[samples > start]
    rows = []
    for instant in samples:
        later = reads[reads > instant]
        if later.size == 0 or later[0] + code_delay > time[-1]:
            break
        read = later[0]
        held = sample_at(time, column(waves, "outp", path) - column(waves, "outn", path), [instant])[0]
        residue = sample_at(time, column(waves, "resp", path) - column(waves, "resn", path), [read])[0]
        common = sample_at(time, 0.5 * (column(waves, "resp", path) + column(waves, "resn", path))
                           - column(waves, "vcm", path), [read])[0]
        level = sample_at(time, half, [read + code_delay])[0]
        code = decode(sample_at(time, column(waves, "d1", path), [read + code_delay])[0],
                      sample_at(time, column(waves, "d0", path), [read + code_delay])[0], level)
        flag = sample_at(time, column(waves, "err", path), [read + code_delay])[0] > level
        reference = sample_at(time, column(waves, "vref", path), [read])[0]
        rows.append((held, residue, code, common, flag, reference, instant, read))
    return rows


def chain(path, warmup=WARMUP, fs=20e6):
    waves = read_waveforms(path)
    rows = residues(waves, (warmup + 0.5) / fs, path=path)
    if len(rows) < LEAST_SAMPLES + 1:
        raise WaveformError(f"{path}: {len(rows)} reads, at least {LEAST_SAMPLES + 1} are needed")
    held = np.array([row[0] for row in rows])
    if held.min() > -THRESHOLD - 0.1 or held.max() < THRESHOLD + 0.1:
        raise WaveformError(f"{path}: the held input {held.min():.3f} to {held.max():.3f} V misses a threshold")
    errors = []
    for held_v, residue, code, common, flag, reference, instant, read in rows:
        error = residue - (2 * held_v - code * reference)
        errors.append(error)
        print(f"read at {1e9 * read:.2f} ns: held {held_v:+.5f} V, code {code:+d}, residue {residue:+.5f} V, "
              f"error {1e3 * error:+.4f} mV, common mode {1e3 * common:+.3f} mV, flag {int(flag)}")
    errors = np.array(errors)
    commons = np.array([row[3] for row in rows])
    current = column(waves, "stage_current", path)
    time = column(waves, "time", path)
    inside = time >= rows[0][6]
    power = np.trapezoid(current[inside] * column(waves, "vdd", path)[inside], time[inside])
    power /= time[inside][-1] - time[inside][0]
    print(f"samples = {len(rows)}")
    print(f"held_min_v = {held.min():.5f}")
    print(f"held_max_v = {held.max():.5f}")
    print(f"residue_error_mv = {1e3 * np.max(np.abs(errors)):.4f}")
    print(f"cm_error_mv = {1e3 * np.max(np.abs(commons)):.4f}")
    print(f"flags = {sum(1 for row in rows if row[4])}")
    print(f"stage_power_mw = {1e3 * power:.4f}")
    return errors


def main(argv):
    if len(argv) != 1:
        print("usage: chain.py FILE", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[0])
    try:
        chain(path)
    except WaveformError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
