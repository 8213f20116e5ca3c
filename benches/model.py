import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
MODEL = [os.path.join(ROOT, "model", "gazelle_sh.sv"), os.path.join(ROOT, "model", "gazelle_sh_tb.sv")]

# STIMULUS OF THE SFDR BENCH
FS = 20e6
AMPLITUDE = 0.5                  # differential peak, V
VCM = 0.8
SOURCE_OHM = 200.0
READ_AFTER = 20e-9
WARMUP = post.WARMUP
SHORT = (64, 31)                 # samples, signal bin
LONG = (4096, 1985)              # coherent, odd bin next to 31/64 of fs
LEVELS_MV = (450, 550, 650, 750, 850, 950, 1050, 1150)

# TRANSISTOR TONE
# The sfdr bench's deck with every step held to 0.05 ns, where the sfdr bench allows 0.2 ns between
# edges. Ten times tighter and at half this step, its SFDR at tt moved by 0.13 dB and its numerical
# spurs fell from -105 to under -113 dBc, so the circuit sets the figure here.
TONE = {"reltol": 1e-4, "step": "0.05n"}
GAIN_POINTS = (("m500", -0.5), ("m250", -0.25), ("0", 0.0), ("p250", 0.25), ("p500", 0.5))

# A LOG LINE THAT VOIDS A RUN
FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such (command|vector)|failed!\s*$|=\s*failed\s*$|unable to open|undefined parameter|^too (few|many) parameters", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    pass


# FIGURES PRINTED BY A DECK

def figures(text, names, where):
    """Values of the lines 'name = number' for each of names. Any failure line, or a name missing,
    repeated with another value or not a finite number, is an error."""
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.start())]
        raise ModelError(f"{where}: {line.strip()}")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise ModelError(f"{where}: no line '{name} = number'")
        if len(set(values)) > 1:
            raise ModelError(f"{where}: {name} printed with {len(set(values))} values")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise ModelError(f"{where}: {name} = {values[0]} is not a finite number")
        found[name] = float(values[0])
    return found


# SIZES AS INSTANTIATED

def instance_sizes(path, instance, names):
    """name=value sizes of one instance line of a netlist, by instance name."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: netlist missing")
    with open(path) as handle:
        lines = [line for line in handle if re.match(rf"(?i){re.escape(instance)}\s", line)]
    if len(lines) != 1:
        raise ModelError(f"{path}: {len(lines)} lines for instance {instance}")
    line = re.split(r"\s[$;]", lines[0])[0]
    sizes = {}
    for name in names:
        match = re.search(rf"(?i)\s{name}\s*=\s*(\S+)", line)
        if not match or not re.fullmatch(NUMBER, match[1]):
            raise ModelError(f"{path}: instance {instance} has no numeric {name}")
        sizes[name] = float(match[1])
    return sizes


# MEASUREMENTS

def gain_table(points):
    """(output V, incremental gain V/V) in ascending output, from (output V, gain dB) pairs."""
    rows = sorted((output, 10 ** (gain / 20)) for output, gain in points)
    if len(rows) < 2 or any(later[0] - earlier[0] < 1e-3 for earlier, later in zip(rows, rows[1:])):
        raise ModelError("gain points are fewer than two or not distinct")
    return rows


def feedback_factor(loop_db, gain_db):
    """Hold-loop feedback factor: loop gain over OTA gain, both at low frequency."""
    beta = 10 ** ((loop_db - gain_db) / 20)
    if not 0 < beta <= 1:
        raise ModelError(f"feedback factor {beta:.4g} from loop gain {loop_db:.4g} dB and OTA gain {gain_db:.4g} dB")
    return beta


def phase_margin(crossover_phase_deg):
    margin = 180.0 + crossover_phase_deg
    if not 0 < margin < 90:
        raise ModelError(f"phase margin {margin:.4g} deg is outside the two-pole loop's range")
    return margin


def slew_rate(final, t_low, t_high, low=0.2, high=0.6):
    """Output slope between low and high shares of a step's final value, V/s."""
    if final == 0 or not 0 < t_low < t_high:
        raise ModelError(f"step of {final:.4g} V crossed {low:.0%} at {t_low:.4g} s and {high:.0%} at {t_high:.4g} s")
    return (high - low) * abs(final) / (t_high - t_low)


def even_order(plus, minus, error):
    """Held error per V^2 that is even in the held sample: the mean of a positive and a negative
    full-scale sample less the sample at zero, over the square of their half difference."""
    if not (plus > 0 > minus):
        raise ModelError(f"full-scale samples {plus:.4g} V and {minus:.4g} V are not of opposite signs")
    return error / ((plus - minus) / 2) ** 2


def sfdr_delta(model_db, transistor_db):
    return abs(model_db - transistor_db)


def track_lag(held, signal_bin, warmup=WARMUP, fs=FS):
    """Delay of a held coherent tone behind the source at its sampling instants (CLK falling), s."""
    held = np.asarray(held, dtype=float)
    count = held.size
    if count < 8 or not 0 < signal_bin < count // 2:
        raise ModelError("record too short or signal bin out of range")
    instants = (warmup + np.arange(count) + 0.5) / fs
    omega = 2 * np.pi * signal_bin * fs / count
    reference = np.fft.rfft(np.sin(omega * instants))[signal_bin]
    lag = np.angle(reference / np.fft.rfft(held)[signal_bin]) / omega
    return float(lag)


# PARAMETER FILE

def parameter_text(scalars, tables):
    lines = [f"{name} {value:.9g}" for name, value in scalars.items()]
    for name, rows in tables.items():
        lines += [f"{name} {voltage:.6g} {value:.9g}" for voltage, value in rows]
    return "\n".join(lines) + "\n"


# RUNS

def run(command, log, minutes, cwd=None):
    """Run a command with its output in log. Returns (text, CPU seconds); a crash, a non-zero exit
    or a time-out is an error."""
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
        except OSError as error:
            raise ModelError(f"{command[0]} cannot run: {error}")
        timer = threading.Timer(60 * minutes, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0:
        late = " (timed out)" if process.returncode < 0 else ""
        raise ModelError(f"{os.path.basename(command[0])} exited with {process.returncode}{late}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def compose(deck, header, netlist, parameters=None, options=None):
    """A deck of benches/ with the corner's header and the bench's cells. Its own includes of
    files that define a cell of the netlist are left out, and the rest are made absolute."""
    for path in (deck, netlist):
        if not os.path.isfile(path):
            raise ModelError(f"{path} missing")
    with open(netlist) as handle:
        cells = subcircuits(handle.read())
    with open(deck) as handle:
        lines = handle.read().split("\n")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    body += [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    if options:
        body.append(f".option {options}")
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            path = os.path.join(ROOT, match[1])
            if not os.path.isfile(path):
                raise ModelError(f"{deck}: included file {match[1]} missing")
            with open(path) as handle:
                if subcircuits(handle.read()) & cells:
                    continue
            line = f'.include "{path}"'
        body.append(line)
    return "\n".join(body)


def ngspice(text, folder, name, minutes):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return run(["stdbuf", "-oL", "ngspice", "-b", path], os.path.join(folder, name + ".log"), minutes, cwd=folder)


class Model:
    """The Icarus model of the sample-and-hold, compiled once into folder."""

    def __init__(self, folder, step=None):
        self.folder = folder
        self.binary = os.path.join(folder, "gazelle_sh.vvp" if step is None else f"gazelle_sh_{step:g}.vvp")
        tick = [] if step is None else [f"-Pgazelle_sh_tb.STEP={step:g}"]
        self.seconds = run(["iverilog", "-g2012", *tick, "-o", self.binary, *MODEL], os.path.join(folder, "iverilog.log"), 5)[1]

    def held(self, parameters, samples, signal_bin, hold_delay, name, minutes=20, **stimulus):
        out = os.path.join(self.folder, name + ".txt")
        arguments = {"fs": FS, "amplitude": AMPLITUDE, "vcm": VCM, "read_after": READ_AFTER, "warmup": WARMUP,
                     "hold_delay": hold_delay, "samples": samples, "bin": signal_bin, **stimulus}
        command = ["vvp", "-n", self.binary, f"+parameters={parameters}", f"+out={out}"]
        command += [f"+{key}={value:.12g}" if isinstance(value, float) else f"+{key}={value}" for key, value in arguments.items()]
        text, seconds = run(command, os.path.join(self.folder, name + ".log"), minutes)
        self.seconds += seconds
        if "FATAL" in text.upper() or "ERROR" in text.upper():
            raise ModelError(f"model: {text.strip().splitlines()[-1]}")
        return read_samples(out, samples)


def read_samples(path, count):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: samples missing")
    try:
        held = np.loadtxt(path, ndmin=1)
    except ValueError:
        raise ModelError(f"{path}: samples garbled")
    if held.size != count or not np.all(np.isfinite(held)):
        raise ModelError(f"{path}: {held.size} finite samples, need {count}")
    return held


# BLOCK BENCHES

def switches(header, netlist, folder):
    sizes = {}
    for prefix, path, instance, names in (("input", "spice/gazelle_sh.spice", "XINP", ("width", "boost")),
                                          ("top", "spice/gazelle_sampler.spice", "X1", ("width", "boost")),
                                          ("cs", "spice/gazelle_sampler.spice", "XC1", ("w", "l"))):
        for name, value in instance_sizes(os.path.join(ROOT, path), instance, names).items():
            sizes[f"{prefix}_{name}"] = value
    text, seconds = ngspice(compose(os.path.join(DECKS, "switch.sp"), header, netlist, sizes), folder, "switch", 10)
    return (*switch_figures(text), seconds)


def switch_figures(text):
    """Cs, VX and the Ron(v) tables of both switches from the switch deck's log."""
    names = ["cs_f", "vx_v"] + [f"ron_{kind}_{level}" for kind in ("input", "top") for level in LEVELS_MV]
    found = figures(text, names, "switch deck")
    for name in names:
        if found[name] <= 0:
            raise ModelError(f"switch deck: {name} = {found[name]:.4g} is not positive")
    tables = {kind: [(level / 1000, found[f"ron_{kind}_{level}"]) for level in LEVELS_MV] for kind in ("input", "top")}
    return found["cs_f"], found["vx_v"], tables


def ota(header, netlist, folder):
    text, seconds = ngspice(compose(os.path.join(DECKS, "ota.sp"), header, netlist), folder, "ota", 15)
    names = [f"{kind}_{label}" for label, _ in GAIN_POINTS for kind in ("out", "gain_db")]
    found = figures(text, names, "ota deck")
    for label, target in GAIN_POINTS:
        if abs(found[f"out_{label}"] - target) > 0.01:
            raise ModelError(f"ota deck: output {found[f'out_{label}']:.4f} V missed its target {target} V")
    points = [(found[f"out_{label}"], found[f"gain_db_{label}"]) for label, _ in GAIN_POINTS]
    return points, found["gain_db_0"], seconds


def loop(header, netlist, folder):
    text, seconds = ngspice(compose(os.path.join(DECKS, "loop.sp"), header, netlist), folder, "loop", 20)
    names = ["hold_delay_s", "step_final_v", "step_low_s", "step_high_s",
             "crossover_hz", "crossover_phase_deg", "dc_loop_db"]
    return figures(text, names, "loop deck"), seconds


def static(header, netlist, folder):
    text, seconds = ngspice(compose(os.path.join(DECKS, "static.sp"), header, netlist), folder, "static", 20)
    return figures(text, ["plus_v", "minus_v", "offset_v", "even_error_uv"], "static deck"), seconds


def tone(header, netlist, folder, settings, results):
    """The transistors' 64-sample tone: the sfdr bench's deck at the given reltol and largest time step,
    read as its post script reads it. Its SFDR or the error that stopped it goes into results."""
    try:
        text = compose(os.path.join(ROOT, "benches", "sfdr.sp"), header, netlist, options=f"reltol={settings['reltol']}")
        step = settings["step"]
        text, count = re.subn(r"(?m)^(\s*tran\s+)\S+(\s+\S+).*$", rf"\g<1>{step}\g<2> 0 {step}", text)
        if count != 1:
            raise ModelError(f"the sfdr deck holds {count} tran lines, not one")
        results["seconds"] = ngspice(text, folder, "tone", 120)[1]
        waves = post.read_waveforms(os.path.join(folder, "sfdr.dat"))
        held = post.held_samples(waves, WARMUP, SHORT[0], READ_AFTER, "tone")[2]
        results["sfdr_db"] = post.sfdr_db(held, SHORT[1])
    except (ModelError, post.WaveformError) as error:
        results["error"] = str(error)


# COMMAND BENCH

def bench(folder, header, netlist, tone_settings):
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ModelError(f"{path} missing")
    cs, vx, ron, seconds_switch = switches(header, netlist, folder)
    points, gain_mid_db, seconds_ota = ota(header, netlist, folder)
    measured, seconds_loop = loop(header, netlist, folder)
    holds, seconds_static = static(header, netlist, folder)
    scalars = {
        "rs_ohm": SOURCE_OHM,
        "cs_f": cs,
        "vx_v": vx,
        "beta": feedback_factor(measured["dc_loop_db"], gain_mid_db),
        "crossover_hz": measured["crossover_hz"],
        "phase_margin_deg": phase_margin(measured["crossover_phase_deg"]),
        "slew_v_per_s": slew_rate(measured["step_final_v"], measured["step_low_s"], measured["step_high_s"]),
        "offset_v": holds["offset_v"],
        "even_per_v2": even_order(holds["plus_v"], holds["minus_v"], holds["even_error_uv"] * 1e-6),
    }
    tables = {"ron_input": ron["input"], "ron_top": ron["top"], "gain": gain_table(points)}
    parameters = os.path.join(folder, "parameters.txt")
    with open(parameters, "w") as handle:
        handle.write(parameter_text(scalars, tables))

    # PARAMETERS
    print(f"cs_pf = {cs * 1e12:.4f}")
    print(f"vx_v = {vx:.4f}")
    for kind in ("input", "top"):
        for level, value in ron[kind]:
            print(f"ron_{kind}_{round(level * 1000)}mv_ohm = {value:.3f}")
    for (label, _), (output, gain) in zip(GAIN_POINTS, points):
        print(f"ota_out_{label}_v = {output:.4f}")
        print(f"ota_gain_{label}_db = {gain:.3f}")
    print(f"beta = {scalars['beta']:.4f}")
    print(f"crossover_mhz = {scalars['crossover_hz'] / 1e6:.3f}")
    print(f"phase_margin_deg = {scalars['phase_margin_deg']:.3f}")
    print(f"slew_v_per_us = {scalars['slew_v_per_s'] / 1e6:.3f}")
    print(f"offset_mv = {scalars['offset_v'] * 1e3:.4f}")
    print(f"even_uv_per_v2 = {scalars['even_per_v2'] * 1e6:.3f}")
    print(f"hold_delay_ns = {measured['hold_delay_s'] * 1e9:.4f}")

    # MODEL ON THE SAME TONE
    model = Model(folder)
    short = post.sfdr_db(model.held(parameters, *SHORT, measured["hold_delay_s"], "tone_64"), SHORT[1])
    long = post.sfdr_db(model.held(parameters, *LONG, measured["hold_delay_s"], "tone_4096"), LONG[1])

    # TRANSISTORS ON THE SAME TONE
    transistors = {}
    tone(header, netlist, folder, tone_settings, transistors)
    if "error" in transistors:
        raise ModelError(f"transistor tone: {transistors['error']}")
    print(f"transistor_sfdr_db = {transistors['sfdr_db']:.3f}")
    print(f"model_sfdr_db = {short:.3f}")
    print(f"sfdr_delta_db = {sfdr_delta(short, transistors['sfdr_db']):.3f}")
    print(f"sfdr_4096_db = {long:.3f}")
    print(f"cpu_blocks_s = {seconds_switch + seconds_ota + seconds_loop + seconds_static:.1f}")
    print(f"cpu_tone_s = {transistors['seconds']:.1f}")
    print(f"cpu_model_s = {model.seconds:.1f}")


def alone(parameters, folder, hold_delay):
    """The model by itself on a parameter file, on the 64-sample and the 4096-sample tones."""
    os.makedirs(folder, exist_ok=True)
    model = Model(folder)
    held_short = model.held(parameters, *SHORT, hold_delay, "tone_64")
    short = post.sfdr_db(held_short, SHORT[1])
    long = post.sfdr_db(model.held(parameters, *LONG, hold_delay, "tone_4096"), LONG[1])
    print(f"track_lag_ns = {track_lag(held_short, SHORT[1]) * 1e9:.4f}")
    print(f"model_sfdr_db = {short:.3f}")
    print(f"sfdr_4096_db = {long:.3f}")
    print(f"cpu_model_s = {model.seconds:.1f}")


def signoff_paths():
    """The run folder, model header and netlist that signoff gives a command bench."""
    paths = [os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    if not all(paths):
        raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return [os.path.abspath(path) for path in paths]


def main(argv):
    try:
        if argv[:1] == ["--alone"] and len(argv) == 4:
            alone(argv[1], argv[2], float(argv[3]))
        elif not argv:
            bench(*signoff_paths(), TONE)
        else:
            print("usage: model.py | model.py --alone PARAMETERS FOLDER HOLD_DELAY", file=sys.stderr)
            return 2
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
