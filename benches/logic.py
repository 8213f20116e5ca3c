import os
import re
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "logic", "gazelle_mdac_logic.sv")
SYNTHESIS = os.path.join(ROOT, "logic", "synth.tcl")
BENCHES = {"reset": os.path.join(ROOT, "benches", "logic", "reset_tb.sv"),
           "stage": os.path.join(ROOT, "benches", "logic", "stage_tb.sv")}

# Lines that each testbench must print. A stage run that saw none of a kind of cycle has not tested it.
RESET_FIGURES = ["reset_samples", "unknown_outputs"]
STAGE_FIGURES = ["cycles", "checks", "residue_checks", "worst_residue_v", "cycles_up", "cycles_middle",
                 "cycles_down", "cycles_error", "cycles_late", "cycles_undecided", "resets", "model_errors",
                 "failures"]
STAGE_COVERAGE = ["cycles", "checks", "residue_checks", "cycles_up", "cycles_middle", "cycles_down",
                  "cycles_error", "cycles_late", "cycles_undecided", "resets"]


class BenchError(Exception):
    pass


# RUNS

def run(command, log, minutes, environment=None):
    """Run a command with its output in log. Returns (text, CPU seconds); a crash, a non-zero exit
    or a time-out is an error."""
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                       env=environment)
        except OSError as error:
            raise BenchError(f"{command[0]} cannot run: {error}")
        timer = threading.Timer(60 * minutes, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        code = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        text = handle.read()
    if code != 0:
        late = " (timed out)" if code < 0 else ""
        raise BenchError(f"{os.path.basename(command[0])} exited with {code}{late}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    paths = [os.path.join(folder, "primitives.v"), os.path.join(folder, "sky130_fd_sc_hd.v")]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{path} missing")
    return paths


def synthesise(folder):
    netlist = os.path.join(folder, "gazelle_mdac_logic.v")
    environment = dict(os.environ, LOGIC_NETLIST=netlist, TMPDIR="/tmp")
    seconds = run(["yosys", "-c", SYNTHESIS], os.path.join(folder, "yosys.log"), 5, environment)[1]
    if not os.path.isfile(netlist):
        raise BenchError(f"yosys wrote no {netlist}")
    return netlist, seconds


def simulate(folder, bench, view, design):
    """Compile one testbench around one view of the logic and run it. Returns (output, CPU seconds)."""
    name = f"{bench}_{view}"
    binary = os.path.join(folder, name + ".vvp")
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] if view == "gates" else []
    seconds = run(["iverilog", "-g2012", *defines, "-o", binary, BENCHES[bench], *design],
                  os.path.join(folder, name + ".iverilog.log"), 5)[1]
    text, more = run(["vvp", "-n", binary], os.path.join(folder, name + ".log"), 10)
    return text, seconds + more


# FIGURES

def figures(text, names, source="output"):
    """The 'name = integer or number' lines of a testbench's output, each name exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in values:
            raise BenchError(f"{source}: {match[1]} printed twice")
        try:
            values[match[1]] = int(match[2]) if re.fullmatch(r"-?\d+", match[2]) else float(match[2])
        except ValueError:
            raise BenchError(f"{source}: {match[1]} = {match[2]} is not a number")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no line for {', '.join(missing)}")
    return values


def stage_figures(text, source="stage output"):
    values = figures(text, STAGE_FIGURES, source)
    unexercised = [name for name in STAGE_COVERAGE if values[name] <= 0]
    if unexercised:
        raise BenchError(f"{source}: nothing counted in {', '.join(unexercised)}")
    if values["failures"] < 0:
        raise BenchError(f"{source}: negative failure count")
    return values


def reset_figures(text, source="reset output"):
    values = figures(text, RESET_FIGURES, source)
    if values["reset_samples"] <= 0 or values["unknown_outputs"] < 0:
        raise BenchError(f"{source}: no samples checked")
    return values


# BENCH

def bench(folder):
    for path in (RTL, SYNTHESIS, *BENCHES.values()):
        if not os.path.isfile(path):
            raise BenchError(f"{path} missing")
    netlist, seconds = synthesise(folder)
    views = {"rtl": [RTL], "gates": [netlist, *kit_models()]}

    results = {}
    for view, design in views.items():
        text, more = simulate(folder, "reset", view, design)
        results["reset", view] = reset_figures(text, f"reset_{view}")
        seconds += more
        text, more = simulate(folder, "stage", view, design)
        results["stage", view] = stage_figures(text, f"stage_{view}")
        seconds += more

    for view in views:
        print(f"failures_{view} = {results['stage', view]['failures']}")
        print(f"unknown_outputs_{view} = {results['reset', view]['unknown_outputs']}")
        print(f"checks_{view} = {results['stage', view]['checks']}")
    stage = results["stage", "rtl"]
    for name in STAGE_COVERAGE:
        print(f"{name} = {stage[name]}")
    print(f"failures = {sum(results['stage', view]['failures'] for view in views)}")
    print(f"unknown_outputs = {sum(results['reset', view]['unknown_outputs'] for view in views)}")
    print(f"cpu_s = {seconds:.1f}")


def main(argv):
    if len(argv) > 1:
        print("usage: logic.py [FOLDER], or with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2
    try:
        os.makedirs(folder, exist_ok=True)
        bench(os.path.abspath(folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
