import argparse
import os
import sys
from collections import defaultdict

CORNERS = ("tt_027C_1v80", "ss_085C_1v62", "ss_m20C_1v62", "ff_m20C_1v98")
START_FILES = ("run.log.cmd", "run.sp", "command.log.cmd")
LOG_FILES = ("run.log", "command.log")


class CpuError(Exception):
    pass


# ONE RUN FOLDER
# signoff writes the command line and the deck before ngspice or a command bench starts, and every
# file of the run is written by the time it ends. Each run is one ngspice thread, so on a machine with a free core
# for every worker its wall time is its CPU time.

def run_seconds(folder):
    names = os.listdir(folder)
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in START_FILES if name in names]
    if not starts:
        raise CpuError(f"{folder}: no {' or '.join(START_FILES)}")
    if not any(name in names for name in LOG_FILES):
        raise CpuError(f"{folder}: no {' or '.join(LOG_FILES)}")
    end = max(os.path.getmtime(os.path.join(folder, name)) for name in names
              if os.path.isfile(os.path.join(folder, name)))
    return end - min(starts)


def corner_of(run):
    """Corner and sample of a run folder's name, such as tt_027C_1v80_sample_12."""
    for corner in CORNERS:
        if run == corner or run.startswith(corner + "_"):
            return corner, run[len(corner):].lstrip("_")
    raise CpuError(f"run {run}: no known corner")


# A CHECK'S RUNS

def runs(spec):
    """(bench, corner, variant, seconds) of every run under a spec folder."""
    if not os.path.isdir(spec):
        raise CpuError(f"{spec}: missing")
    found = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            folder = os.path.join(path, run)
            if os.path.isdir(folder):
                corner, variant = corner_of(run)
                found.append((bench, corner, variant, run_seconds(folder)))
    if not found:
        raise CpuError(f"{spec}: no runs")
    return found


def fault_runs(top):
    """Runs of each [[fault]] of a signoff output folder, by fault name; faults with no simulation are left out."""
    faults = os.path.join(top, "faults")
    result = {}
    if not os.path.isdir(faults):
        return result
    for name in sorted(os.listdir(faults)):
        spec = os.path.join(faults, name, "run", "spec")
        if os.path.isdir(spec) and any(os.path.isdir(os.path.join(spec, entry)) for entry in os.listdir(spec)):
            result[name] = runs(spec)
    return result


# TABLE

def table(rows, title):
    """Markdown table of run seconds, a row a bench and a column a corner; samples are summed and counted."""
    cells = defaultdict(list)
    for bench, corner, variant, seconds in rows:
        cells[(bench, corner)].append((variant, seconds))
    benches = sorted({bench for bench, _, _, _ in rows})
    lines = [f"| {title} | " + " | ".join(CORNERS) + " | all corners |", "|---" * (len(CORNERS) + 2) + "|"]
    for bench in benches:
        entries, total = [], 0.0
        for corner in CORNERS:
            values = cells.get((bench, corner), [])
            total += sum(seconds for _, seconds in values)
            if not values:
                entries.append("")
            elif len(values) == 1:
                entries.append(f"{values[0][1]:.0f}")
            else:
                entries.append(f"{sum(s for _, s in values):.0f} in {len(values)} runs, longest {max(s for _, s in values):.0f}")
        lines.append(f"| {bench} | " + " | ".join(entries) + f" | {total:.0f} |")
    return lines


def summary(rows):
    total = sum(seconds for _, _, _, seconds in rows)
    bench, corner, variant, longest = max(rows, key=lambda row: row[3])
    name = f"{bench} at {corner}" + (f" ({variant})" if variant else "")
    return total, longest, name


def report(top):
    spec_rows = runs(os.path.join(top, "spec"))
    lines = table(spec_rows, "Spec check, s")
    total, longest, name = summary(spec_rows)
    lines += ["", f"Spec check: {total:.0f} s in {len(spec_rows)} runs; longest run {longest:.0f} s ({name})."]
    for fault, rows in fault_runs(top).items():
        fault_total, fault_longest, fault_name = summary(rows)
        lines += [f"Fault {fault}: {fault_total:.0f} s in {len(rows)} runs; longest run {fault_longest:.0f} s ({fault_name})."]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="seconds of each run of a signoff output folder")
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/gazelle")
    arguments = parser.parse_args(argv)
    try:
        for folder in arguments.folders:
            print(f"## {folder}\n")
            print(report(folder))
            print()
    except (CpuError, OSError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
