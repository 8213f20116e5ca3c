import math
import os
import sys

import numpy as np


# Clock cycles that the track and sfdr benches run before their first read.
WARMUP = 12


class WaveformError(Exception):
    pass


# WAVEFORM FILES

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: waveform file missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name, path="waveforms"):
    if name not in waves:
        raise WaveformError(f"{path}: no column {name}")
    return waves[name]


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file with real values."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: raw file missing")
    with open(path) as handle:
        text = handle.read()
    header, marker, body = text.partition("Values:")
    if not marker:
        raise WaveformError(f"{path}: no Values section")
    try:
        count = int(header.split("No. Variables:")[1].split()[0])
        points = int(header.split("No. Points:")[1].split()[0])
        names = [line.split()[1] for line in header.split("Variables:\n")[1].strip().splitlines()]
        numbers = np.array([float(token) for token in body.split()])
    except (IndexError, ValueError):
        raise WaveformError(f"{path}: garbled header or values")
    if len(names) != count or numbers.size != points * (count + 1):
        raise WaveformError(f"{path}: {numbers.size} values for {points} points of {count} vectors")
    table = numbers.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: NaN or infinite value")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def read_devices(path):
    """MOS instances of an ngspice 'listing expand': name and drain, gate, source, body nodes."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: listing missing")
    devices = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 7 and fields[1] == ":" and fields[2].startswith("m."):
                devices[fields[2].lower()] = [node.lower() for node in fields[3:7]]
    if not devices:
        raise WaveformError(f"{path}: no MOS device in the listing")
    return devices


# EDGES AND SAMPLES

def crossings(time, value, level, falling):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("sample instant outside the simulated time")
    return np.interp(instants, time, value)


def cycle_means(time, value, edges):
    """Mean of value over each interval between consecutive edges, by the trapezoid rule."""
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time > begin) & (time < end)
        points = np.concatenate(([begin], time[inside], [end]))
        values = np.interp(points, time, value)
        means.append(np.trapezoid(values, points) / (end - begin))
    return np.array(means)


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to judge")
    return float(values[np.argmax(np.abs(values))])


# SPECTRUM

def sfdr_db(samples, signal_bin):
    """SFDR of a coherent record: fundamental against the largest other bin, DC excluded."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not 0 < signal_bin < count // 2 + 1:
        raise WaveformError("record too short or signal bin out of range")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[signal_bin]
    spurs = np.delete(spectrum[1:], signal_bin - 1)
    largest = max(spurs.max(), fundamental * 1e-30)
    return 10 * math.log10(fundamental / largest)


# BENCHES

def common_mode_error(waves, instant, path):
    """Output common mode less VCM at one instant, printed as a magnitude in mV."""
    time = column(waves, "time", path)
    outp = sample_at(time, column(waves, "outp", path), [instant])[0]
    outn = sample_at(time, column(waves, "outn", path), [instant])[0]
    vcm = sample_at(time, column(waves, "vcm", path), [instant])[0]
    error = 0.5 * (outp + outn) - vcm
    print(f"cm_error_mv = {1e3 * abs(error):.4f}")
    return error


def held_samples(waves, warmup, count, read_after, path):
    """Sampling instants (P1E falling) and differential outputs read_after each CLK fall."""
    time = column(waves, "time", path)
    clock = column(waves, "clk", path)
    early = column(waves, "p1e", path)
    level = 0.5 * clock.max()
    clock_falls = crossings(time, clock, level, falling=True)
    early_falls = crossings(time, early, 0.5 * early.max(), falling=True)
    if clock_falls.size < warmup + count or early_falls.size < warmup + count:
        raise WaveformError(f"{path}: {clock_falls.size} clock edges, need {warmup + count}")
    clock_falls = clock_falls[warmup:warmup + count]
    early_falls = early_falls[warmup:warmup + count]
    if np.any(np.abs(early_falls - clock_falls) > 5e-9):
        raise WaveformError(f"{path}: P1E edges do not follow the clock edges")
    output = column(waves, "outp", path) - column(waves, "outn", path)
    held = sample_at(time, output, clock_falls + read_after)
    return early_falls, clock_falls, held


def track(path, warmup=WARMUP, count=32, read_after=20e-9):
    waves = read_waveforms(path)
    instants, clock_falls, held = held_samples(waves, warmup, count, read_after, path)
    common_mode_error(waves, clock_falls[0] + read_after, path)
    time = column(waves, "time", path)
    source = column(waves, "srcp", path) - column(waves, "srcn", path)
    reference = sample_at(time, source, instants)
    error = held - reference
    print(f"error_mv = {1e3 * abs(worst(error)):.4f}")
    print(f"signed_error_mv = {1e3 * worst(error):.4f}")
    return held, reference


def sfdr(path, warmup=WARMUP, count=64, signal_bin=31, read_after=20e-9):
    waves = read_waveforms(path)
    _, clock_falls, held = held_samples(waves, warmup, count, read_after, path)
    common_mode_error(waves, clock_falls[0] + read_after, path)
    print(f"sfdr_db = {sfdr_db(held, signal_bin):.3f}")
    return held


def startup(path, current_band=0.01, cm_band=5e-3, settled_cycles=10, stage=False):
    """Time from 90 % of VDD until the supply current and the output common mode stay settled.

    The supply current is averaged over each clock cycle, and the output common mode is read
    1 ns before the CLK rise that ends the cycle, away from the switching edges. With stage, the
    stage's output common mode must settle too, read 1 ns before the CLK fall that ends its
    amplify phase.
    """
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    supply = column(waves, "supply", path)
    clock = column(waves, "clk", path)
    final_supply = supply[-1]
    ramp = np.nonzero(supply >= 0.9 * final_supply)[0]
    if final_supply <= 0 or ramp.size == 0:
        raise WaveformError(f"{path}: supply never reaches 90 % of its final value")
    start = time[ramp[0]]
    rises = crossings(time, clock - 0.5 * supply, 0.0, falling=False)
    rises = rises[rises > start + 1e-9]
    if rises.size < settled_cycles + 2:
        raise WaveformError(f"{path}: only {rises.size} clock cycles after the supply ramp")
    instants = rises[1:] - 1e-9
    current = cycle_means(time, column(waves, "current", path), rises)
    common = 0.5 * (sample_at(time, column(waves, "outp", path), instants)
                    + sample_at(time, column(waves, "outn", path), instants))
    common -= sample_at(time, column(waves, "vcm", path), instants)
    final_current = current[-1]
    outside = (np.abs(current - final_current) > current_band * abs(final_current)) | (np.abs(common) > cm_band)
    if stage:
        stage_instants = instants - 0.5 * np.median(np.diff(rises))
        stage_common = 0.5 * (sample_at(time, column(waves, "resp", path), stage_instants)
                              + sample_at(time, column(waves, "resn", path), stage_instants))
        stage_common -= sample_at(time, column(waves, "vcm", path), stage_instants)
        outside |= np.abs(stage_common) > cm_band
    late = np.nonzero(outside)[0]
    first = late[-1] + 1 if late.size else 0
    if instants.size - first < settled_cycles:
        raise WaveformError(f"{path}: not settled for {settled_cycles} cycles before the end of the run")
    print(f"final_current_ua = {1e6 * final_current:.3f}")
    print(f"final_cm_error_mv = {1e3 * abs(common[-1]):.4f}")
    if stage:
        print(f"final_stage_cm_error_mv = {1e3 * abs(stage_common[-1]):.4f}")
    settled = instants[first]
    print(f"time_us = {1e6 * max(settled - start, 0.0):.4f}")
    return settled - start


def stress(path, listing=None):
    """Largest |Vgs|, |Vgd| and |Vds| of any MOS over the run, and the largest |Vgb|."""
    vectors = read_ascii_raw(path)
    devices = read_devices(listing or os.path.splitext(path)[0] + ".lst")
    length = len(next(iter(vectors.values())))

    def voltage(node):
        if node in ("0", "gnd"):
            return np.zeros(length)
        name = f"v({node})"
        if name not in vectors:
            raise WaveformError(f"{path}: no vector {name}")
        return vectors[name]

    worst_channel, worst_body = (0.0, ""), (0.0, "")
    for name, (drain, gate, source, body) in sorted(devices.items()):
        vd, vg, vs, vb = (voltage(node) for node in (drain, gate, source, body))
        channel = max(np.max(np.abs(vg - vs)), np.max(np.abs(vg - vd)), np.max(np.abs(vd - vs)))
        gate_body = np.max(np.abs(vg - vb))
        if channel > worst_channel[0]:
            worst_channel = (float(channel), name)
        if gate_body > worst_body[0]:
            worst_body = (float(gate_body), name)
    print(f"stress_v = {worst_channel[0]:.4f}")
    print(f"vgb_v = {worst_body[0]:.4f}")
    print(f"worst device: {worst_channel[1]}, gate to body: {worst_body[1]}")
    return worst_channel, worst_body


def main(argv):
    benches = {"track": track, "sfdr": sfdr, "startup": startup, "stress": stress,
               "front_startup": lambda path: startup(path, stage=True)}
    if len(argv) != 2 or argv[0] not in benches:
        print("usage: post.py track|sfdr|startup|front_startup|stress FILE", file=sys.stderr)
        return 2
    bench, name = argv
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        benches[bench](path)
    except WaveformError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
