import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sizing.kit import CORNERS, header, run_ngspice

LENGTHS = (0.15, 0.35, 0.5, 1.0, 2.0, 4.0)
VDS_VALUES = (0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2)
SWEEP_WIDTH = 10.0
VGS_STEP = 0.01
TABLE_CORNERS = ("tt_027C_1v80", "ss_m20C_1v62")

BSIM_PARAMS = {
    "id": "id", "gm": "gm", "gds": "gds", "vt": "vth", "vdsat": "vdsat",
    "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdd": "cdd", "css": "css",
    "cjd": "capbd", "cjs": "capbs", "cgso": "cgso", "cgdo": "cgdo",
}


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    instance: str
    probe: str
    params: dict = field(default_factory=lambda: dict(BSIM_PARAMS))
    models: str = ""


def kit_device(model):
    polarity = -1 if "pfet" in model else 1
    return Device(
        name=model.replace("sky130_fd_pr__", ""),
        polarity=polarity,
        instance="{inst} {d} {g} {s} {b} " + model
        + " w={w:g} l={l:g} ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}",
        probe="@m.{inst}.m" + model + "[{param}]",
    )


NFET = kit_device("sky130_fd_pr__nfet_01v8")
PFET = kit_device("sky130_fd_pr__pfet_01v8")


def instance_name(length_index, vds_index):
    return f"xl{length_index}d{vds_index}"


def write_deck(device, path, model_text, lengths, vds_values, vgs_max, width):
    sign = device.polarity
    ad = 0.29 * width
    pd = 2 * (width + 0.29)
    lines = [f"gm/ID sweep of {device.name}", model_text, device.models]

    # bias
    lines.append("vg g 0 0")
    for j, vds in enumerate(vds_values):
        lines.append(f"vd{j} d{j} 0 {sign * vds:g}")

    # devices
    probes = []
    for i, length in enumerate(lengths):
        for j in range(len(vds_values)):
            inst = instance_name(i, j)
            lines.append(device.instance.format(inst=inst, d=f"d{j}", g="g", s="0", b="0",
                                                w=width, l=length, ad=ad, pd=pd))
            probes += [device.probe.format(inst=inst, param=p) for p in device.params.values()]

    # sweep
    steps = int(round(vgs_max / VGS_STEP))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(probes),
        f"dc vg 0 {sign * steps * VGS_STEP:.4f} {sign * VGS_STEP:g}",
        "wrdata sweep.dat " + " ".join(probes),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def derive(rows):
    """Add gm/ID, ID/(W/L), gm/gds and fT where their inputs were swept."""
    rows["gm_id"] = rows["gm"] / rows["id"]
    rows["id_wl"] = rows["id"] / (rows["w"] / rows["l"])
    if "gds" in rows:
        rows["gm_gds"] = rows["gm"] / rows["gds"]
    if "cgg" in rows:
        overlap = rows.get("cgso", 0.0) + rows.get("cgdo", 0.0)
        rows["ft"] = rows["gm"] / (2 * math.pi * (rows["cgg"] + overlap))
    return rows


def sweep(device, model_text, workdir, table, lengths=LENGTHS, vds_values=VDS_VALUES,
          vgs_max=1.8, width=SWEEP_WIDTH):
    """Sweep Vgs at each L and Vds with the body at the source and write one CSV table."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "sweep.sp"
    write_deck(device, deck, model_text, lengths, vds_values, vgs_max, width)
    run_ngspice(deck)
    vectors = read_wrdata(workdir / "sweep.dat")
    vgs = np.abs(vectors["v-sweep"])

    blocks = []
    for i, length in enumerate(lengths):
        for j, vds in enumerate(vds_values):
            inst = instance_name(i, j)
            block = {"l": np.full_like(vgs, length), "w": np.full_like(vgs, width),
                     "vds": np.full_like(vgs, vds), "vgs": vgs}
            for column, param in device.params.items():
                key = device.probe.format(inst=inst, param=param).lower()
                block[column] = np.abs(vectors[key])
            blocks.append(block)
    rows = {key: np.concatenate([b[key] for b in blocks]) for key in blocks[0]}

    # Subthreshold rows below 1 pA carry only leakage and numerical noise.
    keep = rows["id"] > 1e-12
    rows = derive({key: value[keep] for key, value in rows.items()})

    table = Path(table)
    table.parent.mkdir(parents=True, exist_ok=True)
    columns = list(rows)
    with open(table, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for k in range(len(rows["vgs"])):
            handle.write(",".join(f"{rows[c][k]:.7g}" for c in columns) + "\n")
    return table


def table_path(folder, device, corner):
    return Path(folder) / f"{device.name}_{corner}.csv"


def main():
    parser = argparse.ArgumentParser(description="Sweep the kit's 1.8 V devices into gm/ID tables.")
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    out = Path(args.out)

    jobs = []
    for corner_name in TABLE_CORNERS:
        corner = CORNERS[corner_name]
        for device in (NFET, PFET):
            work = out / "work" / f"{device.name}_{corner_name}"
            jobs.append((device, header(corner), work, table_path(out, device, corner_name)))

    # Two ngspice processes at most, one per table.
    with ThreadPoolExecutor(max_workers=2) as pool:
        for table in pool.map(lambda job: sweep(*job), jobs):
            print(f"wrote {table}")


if __name__ == "__main__":
    main()
