import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    rescap: str


CORNERS = {
    "tt_027C_1v80": Corner("tt_027C_1v80", "tt", 1.80, 27.0, "nom", "nom", "res_typical__cap_typical"),
    "ss_m20C_1v62": Corner("ss_m20C_1v62", "ss", 1.62, -20.0, "high", "high", "res_high__cap_high"),
    "ss_085C_1v62": Corner("ss_085C_1v62", "ss", 1.62, 85.0, "high", "high", "res_high__cap_high"),
    "ff_m20C_1v98": Corner("ff_m20C_1v98", "ff", 1.98, -20.0, "low", "low", "res_low__cap_low"),
}


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the sky130A models cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise SimulationError(f"no sky130A model folder at {path}")
    return path


def header(corner):
    """Model section for one corner, the same files and switches as the signoff header."""
    base = models_dir()
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{corner.rescap}.spice",
        f"rescap/{corner.rescap}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f'.include "{base / name}"' for name in files]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, timeout=300):
    """Run one deck in batch mode and return its log. Any error line is fatal."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError("ngspice is not on PATH")
    deck = Path(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [exe, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
        timeout=timeout, env=env,
    )
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {deck.with_suffix('.log')}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "singular matrix" in low or "no convergence" in low \
                or "timestep too small" in low or "unknown subckt" in low:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}")
    return log
