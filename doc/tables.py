import argparse
import csv
import datetime
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "gazelle.toml")
CORNERS = ("tt_027C_1v80", "ss_085C_1v62", "ss_m20C_1v62", "ff_m20C_1v98")
SCALARS = (
    ("rs_ohm", "Source resistance", 1, "ohm"),
    ("cs_f", "Sampling capacitor, each side", 1e12, "pF"),
    ("vx_v", "OTA input common mode (VX)", 1, "V"),
    ("beta", "Feedback factor in hold", 1, ""),
    ("crossover_hz", "Hold-loop crossover", 1e-6, "MHz"),
    ("phase_margin_deg", "Hold-loop phase margin", 1, "deg"),
    ("slew_v_per_s", "Slew rate, differential", 1e-6, "V/us"),
    ("offset_v", "Offset, input referred", 1e3, "mV"),
)
TABLES = (
    ("ron_input", "Input switch Ron over 0.45 to 1.15 V", "ohm"),
    ("ron_top", "Top-plate switch Ron over 0.45 to 1.15 V", "ohm"),
    ("gain", "OTA gain over -0.5 to 0.5 V differential output", "V/V"),
)


class TableError(Exception):
    pass


# CONFIGURATION

def rows(config=CONFIG):
    """Every [[spec]] of the configuration and of the files it includes, in their order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    found = []
    for name in [includes] if isinstance(includes, str) else includes:
        found += rows(os.path.join(ROOT, name))
    return found + data.get("spec", [])


def corners_of(row):
    """Mismatch samples run at the typical corner alone."""
    return row.get("corners", [CORNERS[0]] if row.get("samples") else list(CORNERS))


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"≥ {row['min']:g}{unit}"
    else:
        text = f"≤ {row['max']:g}{unit}"
    if row.get("statistic"):
        text += f", mean ± 3σ of {row.get('samples')}" if row["statistic"] == "3sigma" else f", {row['statistic']}"
    elif row.get("samples"):
        text += f", each of {row['samples']} samples"
    return text


# RUN FOLDERS

def read_run(spec):
    """Values by row and corner, status by row description, and the netlist of one spec folder."""
    values_path, table_path = os.path.join(spec, "values.csv"), os.path.join(spec, "table.md")
    for path in (values_path, table_path):
        if not os.path.isfile(path):
            raise TableError(f"{path}: missing")
    values = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{values_path}: no row, where and value columns")
        for line in reader:
            corner = line["where"].split()[0].rstrip(",")
            if corner not in CORNERS:
                raise TableError(f"{values_path}: unknown corner in '{line['where']}'")
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{values_path}: value '{line['value']}' of {line['row']} is not a number")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(number)
    status = {}
    with open(table_path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                status[cells[0].replace(r"\|", "|")] = cells[7]
    netlist = "schematic"
    for cells in glob.glob(os.path.join(spec, "*", "*", "cells.spice")):
        with open(cells) as handle:
            if "extracted by magic" in handle.read(4096).lower():
                netlist = "extracted core"
                break
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(values_path), datetime.timezone.utc)
    return {"values": values, "status": status, "netlist": netlist, "date": stamp.strftime("%Y-%m-%d %H:%M UTC")}


def merge(specs, specification):
    """One run from several: values by corner, and the worst status of the corners where each row is held."""
    runs = [read_run(spec) for spec in specs]
    merged = {"values": {}, "status": {}, "netlist": runs[0]["netlist"], "date": max(run["date"] for run in runs)}
    for run in runs:
        if run["netlist"] != merged["netlist"]:
            raise TableError("the folders of one table mix schematic and extracted runs")
        for row, corners in run["values"].items():
            merged["values"].setdefault(row, {}).update(corners)
        for row in specification:
            about = row.get("about", row["name"])
            held = set(run["values"].get(row["name"], {})) & set(corners_of(row))
            if about in run["status"] and (held or run["status"][about].startswith("not measured")):
                merged["status"].setdefault(about, []).append(run["status"][about])
    merged["status"] = {about: worst_status(texts) for about, texts in merged["status"].items()}
    if not merged["values"]:
        raise TableError(f"{', '.join(specs)}: no values")
    if len(runs) == 1:
        merged["status"].update({about: text for about, text in runs[0]["status"].items() if about not in merged["status"]})
    return merged


def worst_status(texts):
    """One status for runs of one row at several corners: a miss anywhere is a miss."""
    for word in ("missed", "not measured", "met"):
        for text in texts:
            if text.startswith(word):
                return text
    return texts[0]


# TABLES

def number(value):
    return f"{value:.4g}"


def cell(numbers, row):
    if not numbers:
        return ""
    if len(numbers) == 1:
        return number(numbers[0])
    text = f"{number(min(numbers))} to {number(max(numbers))}"
    return text if row.get("statistic") else f"{text} over {len(numbers)} samples"


def status(text):
    """signoff's status of a row, with the netlist left to the table's title."""
    return re.sub(r" on the (schematic|layout)", "", text) if text else "not run"


def list_table(title, header, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header] + body:
        line = [str(text).replace("|", r"\|").replace("*", r"\*") for text in line]
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {text}" for text in line[1:]]
    return "\n".join(lines) + "\n"


def spec_table(title, run, specification, measured_only=False):
    body = []
    for row in specification:
        corners = run["values"].get(row["name"], {})
        if measured_only and not corners:
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        state = status(run["status"].get(row.get("about", row["name"]))) if corners or not measured_only else ""
        cells = [(cell(corners.get(corner, []), row) or "no figure") if corner in corners_of(row) else "–"
                 for corner in CORNERS]
        body.append([name, limit(row), *cells, state])
    return list_table(title, ["Row", "Limit", *CORNERS, "Status"], body, [16, 14, 11, 11, 11, 11, 12])


def definition_table(title, specification):
    body = [[row["name"], row["figure"], row.get("about", ""), ", ".join(corners_of(row)) if len(corners_of(row)) < len(CORNERS) else "every corner"]
            for row in specification]
    return list_table(title, ["Row", "Figure", "Definition", "Corners"], body, [16, 18, 50, 16])


def read_parameters(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    scalars, tables = {}, {}
    with open(path) as handle:
        for number_of_line, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                if len(fields) == 2:
                    scalars[fields[0]] = float(fields[1])
                elif len(fields) == 3:
                    tables.setdefault(fields[0], []).append((float(fields[1]), float(fields[2])))
                elif fields:
                    raise ValueError
            except ValueError:
                raise TableError(f"{path}: line {number_of_line} garbled")
    return scalars, tables


def parameter_table(title, folders):
    found = {corner: read_parameters(os.path.join(folder, "parameters.txt")) for corner, folder in folders.items()}
    body = []
    for key, name, scale, unit in SCALARS:
        body.append([name, unit, *(number(found[corner][0][key] * scale) if corner in found and key in found[corner][0]
                                   else "not run" for corner in CORNERS)])
    for key, name, unit in TABLES:
        cells = []
        for corner in CORNERS:
            points = found[corner][1].get(key) if corner in found else None
            cells.append(f"{number(min(value for _, value in points))} to {number(max(value for _, value in points))}"
                         if points else "not run")
        body.append([name, unit, *cells])
    return list_table(title, ["Parameter", "Unit", *CORNERS], body, [26, 8, 12, 12, 12, 12])


def area_table(title, gds):
    if not os.path.isfile(gds):
        raise TableError(f"{gds}: missing")
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TableError(f"{gds}: {len(tops)} top cells, need one")
    box = tops[0].dbbox()
    body = [[tops[0].name, f"{box.width():.1f}", f"{box.height():.1f}", f"{box.width() * box.height():.0f}"]]
    return list_table(title, ["Cell", "Width (um)", "Height (um)", "Area (um²)"], body, [25, 25, 25, 25])


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from signoff's values.csv and table.md.")
    parser.add_argument("--run", nargs=2, action="append", default=[], metavar=("TITLE", "SPEC"),
                        help="a table of every row, from one spec folder of a whole run (folders joined by commas)")
    parser.add_argument("--partial", nargs=2, action="append", default=[], metavar=("TITLE", "SPEC"),
                        help="a table of the rows measured in the spec folders of single bench runs (joined by commas)")
    parser.add_argument("--model", nargs=2, action="append", default=[], metavar=("CORNER", "FOLDER"),
                        help="the model bench's run folder at one corner, holding parameters.txt")
    parser.add_argument("--model-title", default="Model parameters")
    parser.add_argument("--gds", nargs=2, metavar=("TITLE", "GDS"), help="the bounding box of the drawn core")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    try:
        specification = rows()
        parts = [definition_table("Rows of the specification and of the project", specification)]
        for kind, pairs in (("run", options.run), ("partial", options.partial)):
            for title, specs in pairs:
                run = merge(specs.split(","), specification)
                heading = f"{title} ({run['netlist']}, values.csv of {run['date']})"
                parts.append(spec_table(heading, run, specification, measured_only=kind == "partial"))
        if options.model:
            unknown = [corner for corner, _ in options.model if corner not in CORNERS]
            if unknown:
                raise TableError(f"unknown corner {unknown[0]}")
            parts.append(parameter_table(options.model_title, dict(options.model)))
        if options.gds:
            parts.append(area_table(*options.gds))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    if not parts:
        print("tables: nothing to write", file=sys.stderr)
        return 1
    with open(options.out, "w") as handle:
        handle.write(".. Written by doc/tables.py from signoff's values.csv and table.md. Do not edit.\n\n")
        handle.write("\n\n".join(parts))
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
