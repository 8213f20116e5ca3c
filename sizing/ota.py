import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sizing.kit import CORNERS, header, run_ngspice
from sizing.sweep import NFET, PFET, table_path
from sizing.tables import TableError, load_table

BOLTZMANN = 1.380649e-23

# BUDGETS
OUT_CM = 0.80
SWING_LOW, SWING_HIGH, SWING_GUARD = 0.55, 1.05, 0.15
LOAD = 1.7e-12
CS = 3.0e-12
CP = 50e-15
CIN_MAX = 0.45e-12
BETA_TARGET = 0.85
CROSSOVER_MIN = 85e6
POLE_RATIO_MIN = 2.5
GAIN_MIN_DB = 65.0
NF_MAX = 2.1
THERMAL_MAX = 143e-6
FLICKER_MAX = 60e-6
FLICKER_START = 1e3
TAU_MAX = 1.0e-9
SOURCE_R = 200.0
VBPC_MIN = 0.15
FOLD_WIRE = 10e-15
SWITCH_W, SWITCH_L = 30.0, 0.15

# Sources and sinks take what the 1.62 V swing leaves above their Vdsat, up to 150 mV.
MARGIN_CAP = 0.15
MARGIN_RESERVE = 0.005
TAIL_MARGIN = 0.05



@dataclass(frozen=True)
class Target:
    cell: str
    load: float
    sampling: float
    feedback: float
    parasitic: float
    cin_max: float
    beta_min: float
    crossover_min: float
    gain_min_db: float
    gain_corner: str
    closed_gain: float = 1.0
    track: bool = False


# The hold loop: Cs flips around the OTA, so it is both the sampled and the feedback capacitor.
SH = Target("gazelle_ota", LOAD, CS, CS, CP, CIN_MAX, BETA_TARGET, CROSSOVER_MIN, GAIN_MIN_DB, "tt_027C_1v80",
            track=True)

# The MDAC stage in amplify: Cf feeds back, Cs and Cf were both sampled, and the residue is twice the input.
# Its estimate read 4.8 dB above the bench on the sample-and-hold's OTA at ss, 85 C, so it aims at 70 dB there.
STAGE_CS = STAGE_CF = 0.22e-12
STAGE_CP = 20e-15
# The load is what the stage's loop bench sees, 0.83 pF a side, where the budget's items add to 0.68 pF.
STAGE = Target("gazelle_mdac_ota", 0.83e-12, STAGE_CS + STAGE_CF, STAGE_CF, STAGE_CP, 0.085e-12 - STAGE_CP,
               0.42, 75e6, 70.0, "ss_085C_1v62", closed_gain=2.0)

DESIGN_CORNER = "tt_027C_1v80"
HEADROOM_CORNER = "ss_m20C_1v62"
CHECK_CORNERS = ("tt_027C_1v80", "ss_m20C_1v62", "ss_085C_1v62", "ff_m20C_1v98")


@dataclass
class Role:
    name: str
    copy: str
    polarity: int
    current: float
    length: float
    gm_id: float = 0.0
    area: float = 0.0
    reason: str = ""
    width: float = 0.0
    finger: float = 0.0
    finger_current: float = 0.0
    table_length: float = 0.0
    fingers: int = 0

    @property
    def swept_length(self):
        return self.table_length or self.length


def default_roles():
    return [
        Role("M0", "", 1, 200e-6, 1.0, gm_id=10, reason="tail, 200 uA for the crossover at ss, 85 C; Vdsat near 0.17 V keeps VX near 1 V"),
        Role("M1", "M2", 1, 100e-6, 1.0, area=75.0, reason="input pair, W*L up to 75 um2 for flicker within the Cin budget"),
        Role("M3", "M4", -1, 190e-6, 2.0, gm_id=8, reason="PMOS source, gm/ID 8 for noise, L for gain"),
        Role("M5", "M6", -1, 90e-6, 0.35, gm_id=14, reason="PMOS cascode, short for VBPC and folding pole"),
        Role("M7", "M8", 1, 90e-6, 0.5, gm_id=17, reason="NMOS cascode, gm/ID 17 for margin at 0.55 V, ss, 85 C"),
        Role("M9", "M10", 1, 90e-6, 4.0, gm_id=8, reason="NMOS sink, gm/ID 8 for noise, L for gain and flicker"),
    ]


def stage_roles():
    """The stage's OTA. Tail, sources and sinks are whole fingers of devices that share the sample-and-hold's
    bias lines (VTAIL and VBP) or keep its sink density, so each runs at the density of its replica."""
    return [
        Role("M0", "", 1, 180e-6, 1.0, finger=4.76, finger_current=20e-6,
             reason="tail, nine 20 uA fingers of the shared VTAIL replica, 180 uA for 75 MHz at ss, 85 C"),
        Role("M1", "M2", 1, 90e-6, 0.5, area=12.0, finger_current=90e-6 / 14,
             reason="input pair, L 0.5 and the widest that keeps Cin within the beta budget"),
        Role("M3", "M4", -1, 135e-6, 3.78, finger=10.8, finger_current=5e-6, table_length=4.0,
             reason="PMOS source for gain, fingers of the bias generator's 5 uA branch device on VBP"),
        Role("M5", "M6", -1, 45e-6, 0.5, gm_id=16,
             reason="PMOS cascode, L 0.5 for gain, gm/ID 16 keeps VBPC up at ss, -20 C"),
        Role("M7", "M8", 1, 45e-6, 1.0, gm_id=17,
             reason="NMOS cascode, L 1 for gain, gm/ID 17 for margin at 0.55 V"),
        Role("M9", "M10", 1, 45e-6, 4.0, finger=12.6, finger_current=22.5e-6,
             reason="NMOS sink, two fingers at the sample-and-hold's sink density"),
    ]


def finger_count(role):
    """Whole fingers that carry the role's current, or an error if the current is not a whole number of them."""
    if not math.isfinite(role.finger_current) or role.finger_current <= 0:
        raise ValueError(f"{role.name}: finger current must be positive, not {role.finger_current!r}")
    count = role.current / role.finger_current
    if count < 1 or abs(count - round(count)) > 0.01:
        raise ValueError(f"{role.name}: {role.current * 1e6:g} uA is not a whole number of "
                         f"{role.finger_current * 1e6:g} uA fingers")
    return int(round(count))


def worst(figures, lowest=True):
    """Key and value of the worst figure: the lowest for a floor, the highest for a ceiling."""
    if not figures:
        raise ValueError("no figures to pick the worst from")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{key}: {value!r} is not a finite number")
    pick = min if lowest else max
    key = pick(figures, key=lambda k: figures[k])
    return key, figures[key]


def snap(width):
    return round(width * 20) / 20


def load_tables(folder):
    tables = {}
    for corner in (DESIGN_CORNER, HEADROOM_CORNER):
        for device in (NFET, PFET):
            tables[(device.polarity, corner)] = load_table(table_path(folder, device, corner))
    return tables


# SIZING FROM THE TABLES

def size_roles(tables, roles=None, target=SH):
    roles = roles or default_roles()
    names = {role.name for role in roles}
    missing = [name for name in ("M0", "M1", "M3", "M5", "M7", "M9") if name not in names]
    if missing:
        raise ValueError(f"no role for {', '.join(missing)}")
    for role in roles:
        table = tables[(role.polarity, DESIGN_CORNER)]
        if role.area:
            role.width = pair_width(table, role, target.cin_max)
            if role.finger_current:
                role.fingers = finger_count(role)
                role.finger = round(role.width / role.fingers, 3)
                role.width = round(role.finger * role.fingers, 3)
        elif role.finger:
            role.fingers = finger_count(role)
            role.width = round(role.finger * role.fingers, 3)
        else:
            point = table.at_gm_id(role.length, 0.3, role.gm_id)
            role.width = snap(role.length * role.current / point["id_wl"])
    return {role.name: role for role in roles}


def pair_width(table, role, cin_max=CIN_MAX):
    """Largest width up to the area target whose gate capacitance stays inside the Cin budget."""
    width = snap(role.area / role.length)
    while width > 1.0:
        point = table.at_id_wl(role.length, 1.0, role.current * role.length / width)
        cin = (point["cgg"] + point["cgso"] + point["cgdo"]) * width / point["w"]
        if cin <= cin_max:
            return width
        width = snap(width - 0.5)
    raise TableError(f"{table.path}: no input pair width meets Cin <= {cin_max * 1e12:g} pF")


def table_point(tables, corner, role, vds):
    table = tables[(role.polarity, corner)]
    return table.at_id_wl(role.swept_length, vds, role.current * role.swept_length / role.width)


def choose_margins(tables, roles):
    """Vds margins of the sinks and sources that keep the swing 0.15 V inside the stack at ss, -20 C."""
    corner = CORNERS[HEADROOM_CORNER]
    _, point = stack(tables, HEADROOM_CORNER, roles, margins=(0.1, 0.1))
    low = SWING_LOW - SWING_GUARD - point["M7"]["vdsat"] - point["M9"]["vdsat"]
    high = corner.vdd - SWING_HIGH - SWING_GUARD - point["M5"]["vdsat"] - point["M3"]["vdsat"]
    return (min(MARGIN_CAP, low - MARGIN_RESERVE), min(MARGIN_CAP, high - MARGIN_RESERVE))


def stack(tables, corner_name, roles, margins, vdd=None):
    """Node voltages of one side of the stack from the tables (body at source)."""
    corner = CORNERS[corner_name]
    vdd = corner.vdd if vdd is None else vdd
    sink_margin, source_margin = margins
    point = {}

    def settle(name, vds_of):
        # Vdsat moves a little with Vds, so refine the point once.
        vds = 0.3
        for _ in range(3):
            point[name] = table_point(tables, corner_name, roles[name], vds)
            vds = vds_of(point[name])
        point[name]["vds"] = vds
        return vds

    vs = settle("M9", lambda p: p["vdsat"] + sink_margin)
    vt = settle("M0", lambda p: p["vdsat"] + TAIL_MARGIN)
    vsd3 = settle("M3", lambda p: p["vdsat"] + source_margin)
    vf = vdd - vsd3
    point["M7"] = table_point(tables, corner_name, roles["M7"], OUT_CM - vs)
    point["M7"]["vds"] = OUT_CM - vs
    point["M5"] = table_point(tables, corner_name, roles["M5"], vf - OUT_CM)
    point["M5"]["vds"] = vf - OUT_CM
    point["M1"] = table_point(tables, corner_name, roles["M1"], vf - vt)
    point["M1"]["vds"] = vf - vt
    vx = vt + point["M1"]["vgs"]
    return stack_nodes(vdd, vs, vt, vf, vx, point), point


def stack_nodes(vdd, vs, vt, vf, vx, point):
    return {
        "VDD": vdd, "VF": vf, "VOUT": OUT_CM, "VS": vs, "VT": vt, "VX": vx,
        "VBP": vdd - point["M3"]["vgs"], "VBPC": vf - point["M5"]["vgs"],
        "VBNC": vs + point["M7"]["vgs"], "VTAIL": point["M0"]["vgs"], "CMC": point["M9"]["vgs"],
        "out_max": vf - point["M5"]["vdsat"], "out_min": vs + point["M7"]["vdsat"],
    }


# EQUATIONS

def cascode_resistance(gm_cascode, gds_cascode, gds_below):
    """Resistance looking into a cascode whose source node sees gds_below."""
    return 1 / gds_cascode + (1 / gds_below) * (1 + gm_cascode / gds_cascode)


def dc_gain(gm_in, gds_in, gm_pc, gds_pc, gds_ps, gm_nc, gds_nc, gds_ns):
    """Equation (1) of the reference with each device's own gds; returns gain, Rup, Rdown."""
    r_up = cascode_resistance(gm_pc, gds_pc, gds_ps + gds_in)
    r_down = cascode_resistance(gm_nc, gds_nc, gds_ns)
    return gm_in * r_up * r_down / (r_up + r_down), r_up, r_down


def paper_gain(gm_id_in, gm_id_cascode, lambda_n, lambda_p):
    """Equation (4): equal currents and gm4 = gm6."""
    return gm_id_in * gm_id_cascode / (lambda_n ** 2 + lambda_p ** 2)


def gbw(gm_in, load):
    """Equation (2)."""
    return gm_in / (2 * math.pi * load)


def db(value):
    return 20 * math.log10(value)


def sampled_ktc(kt, sampling, extra):
    """kT/C of the whole top plate referred through the sampled capacitance, both sides."""
    return math.sqrt(2 * kt * (sampling + extra) / sampling ** 2)


def ota_thermal(kt, nf, beta, load, closed_gain=1.0):
    """2 nf kT/(beta CL) at the output, referred to the input through the closed-loop gain."""
    return math.sqrt(2 * nf * kt / (beta * load)) / closed_gain


def transconductance_for(crossover, beta, load):
    """Pair gm that puts the loop crossover, beta gm/(2 pi CL), at the given frequency."""
    return 2 * math.pi * crossover * load / beta


# DEVICE CHECK IN NGSPICE

def instance(role, name, d, g, s, b):
    model = "sky130_fd_pr__nfet_01v8" if role.polarity > 0 else "sky130_fd_pr__pfet_01v8"
    ad = 0.29 * role.width
    pd = 2 * (role.width + 0.29)
    return (f"X{name} {d} {g} {s} {b} {model} w={role.width:g} l={role.length:g} "
            f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")


def probe(role, name, param):
    model = "nfet_01v8" if role.polarity > 0 else "pfet_01v8"
    return f"@m.x{name.lower()}.msky130_fd_pr__{model}[{param}]"


OP_PARAMS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cdd", "css", "capbd", "capbs", "cgso", "cgdo")


def bias_cells(roles, nodes, vdd):
    """Each device alone, drain and source held at the stack's nodes, gate servoed to its current."""
    terminals = {
        "M0": ("VT", "0", "0"),
        "M1": ("VF", "VT", "0"),
        "M3": ("VF", "VDD", "VDD"),
        "M5": ("VOUT", "VF", "VDD"),
        "M5S": ("VOUT", "VF", "VF"),
        "M7": ("VOUT", "VS", "0"),
        "M9": ("VS", "0", "0"),
    }
    level = dict(nodes, VDD=vdd)
    level["0"] = 0.0
    cells = {}
    # The servo is limited to 2 V so the operating point cannot run off to a false solution.
    for key, (drain, source, body) in terminals.items():
        role = roles[key.rstrip("S")] if key != "M5S" else roles["M5"]
        tag = key.lower()
        vd, vs, vb = level[drain], level[source], level[body]
        push = f"i_{tag} 0 d_{tag} {role.current:g}" if role.polarity > 0 else f"i_{tag} d_{tag} 0 {role.current:g}"
        cells[key] = (role, [
            f"vs_{tag} s_{tag} 0 {vs:.5f}",
            f"vb_{tag} b_{tag} 0 {vb:.5f}",
            f"vt_{tag} t_{tag} 0 {vd:.5f}",
            push,
            f"b_{tag} g_{tag} s_{tag} v = 2*tanh(500*(v(d_{tag})-v(t_{tag})))",
            instance(role, tag, f"d_{tag}", f"g_{tag}", f"s_{tag}", f"b_{tag}"),
        ])
    return cells


def switch_cell(vdd):
    role = Role("SW", "", 1, 0.0, SWITCH_L, width=SWITCH_W)
    return [
        "vin_sw in_sw 0 0.8",
        "e_sws s_sw 0 in_sw 0 1",
        "e_swd dd_sw 0 in_sw 0 1",
        "vdelta_sw d_sw dd_sw 0.01",
        "e_swg gg_sw 0 in_sw 0 1",
        f"vboost_sw g_sw gg_sw {vdd:g}",
        instance(role, "sw", "d_sw", "g_sw", "s_sw", "0"),
    ]


def parse_print(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def check_corner(corner_name, roles, nodes, workdir):
    corner = CORNERS[corner_name]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cells = bias_cells(roles, nodes, corner.vdd)
    lines = [f"device check at {corner_name}", header(corner)]
    prints = []
    for key, (role, cell) in cells.items():
        lines += cell
        tag = key.lower()
        prints += [f"v(g_{tag})", f"v(d_{tag})"] + [probe(role, tag, p) for p in OP_PARAMS]
    lines += switch_cell(corner.vdd)
    lines += [
        ".control", "set num_threads=1", "op",
        "print " + " ".join(prints),
        "dc vin_sw 0.45 1.15 0.01",
        "let ron = 0.01 / abs(i(vdelta_sw))",
        "wrdata ron.dat ron",
        ".endc", ".end",
    ]
    deck = workdir / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = parse_print(run_ngspice(deck))

    result = {}
    for key, (role, _) in cells.items():
        tag = key.lower()
        op = {p: values[probe(role, tag, p).lower()] for p in OP_PARAMS}
        op = {p: abs(v) for p, v in op.items()}
        op["vg"] = values[f"v(g_{tag})"]
        op["vd"] = values[f"v(d_{tag})"]
        source = {"M0": 0.0, "M1": nodes["VT"], "M3": corner.vdd, "M5": nodes["VF"], "M5S": nodes["VF"],
                  "M7": nodes["VS"], "M9": 0.0}[key]
        op["vgs"] = abs(op["vg"] - source)
        op["vds"] = abs(op["vd"] - source)
        if abs(op["id"] - role.current) > 0.02 * role.current:
            raise RuntimeError(f"{deck}: {key} settled at {op['id']:.3g} A, not {role.current:.3g} A")
        op["gm_id"] = op["gm"] / op["id"]
        op["margin"] = op["vds"] - op["vdsat"]
        result[key] = op

    ron = np.loadtxt(workdir / "ron.dat", ndmin=2)
    result["ron"] = {"vin": ron[:, 0], "ohm": ron[:, 1]}
    return result


def noise_device(corner_name, role, key, op, nodes, workdir):
    """Drain current noise of one device with gate and drain held; returns f, S_id."""
    corner = CORNERS[corner_name]
    source = {"M1": nodes["VT"], "M3": corner.vdd, "M9": 0.0}[key]
    body = {"M1": 0.0, "M3": corner.vdd, "M9": 0.0}[key]
    tag = key.lower()
    lines = [
        f"drain noise of {key} at {corner_name}", header(corner),
        f"vg_{tag} g 0 dc {op['vg']:.6f} ac 1",
        f"vs_{tag} s 0 {source:.6f}",
        f"vb_{tag} b 0 {body:.6f}",
        f"vd_{tag} d 0 {op['vd']:.6f}",
        f"h_{tag} o 0 vd_{tag} 1",
        instance(role, tag, "d", "g", "s", "b"),
        ".control", "set num_threads=1",
        f"noise v(o) vg_{tag} dec 20 {FLICKER_START:g} 10g",
        "setplot noise1",
        "wrdata noise.dat onoise_spectrum",
        ".endc", ".end",
    ]
    folder = Path(workdir) / f"noise_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    data = np.loadtxt(folder / "noise.dat", ndmin=2)
    return data[:, 0], data[:, 1] ** 2


# ESTIMATES

@dataclass
class Design:
    roles: dict
    nodes: dict = field(default_factory=dict)
    table_points: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    margins: tuple = ()
    target: Target = SH


def gain_parts(ops):
    gm_pc = ops["M5"]["gm"] + ops["M5"]["gmbs"]
    gm_nc = ops["M7"]["gm"] + ops["M7"]["gmbs"]
    gain, r_up, r_down = dc_gain(ops["M1"]["gm"], ops["M1"]["gds"], gm_pc, ops["M5"]["gds"],
                                 ops["M3"]["gds"], gm_nc, ops["M7"]["gds"], ops["M9"]["gds"])
    return {"gain": gain, "r_up": r_up, "r_down": r_down, "r_out": r_up * r_down / (r_up + r_down)}


def folding_capacitance(ops, body_at_source):
    cap = FOLD_WIRE
    cap += ops["M3"]["cdd"] + ops["M3"]["cgdo"] + ops["M3"]["capbd"]
    cap += ops["M1"]["cdd"] + ops["M1"]["cgdo"] + ops["M1"]["capbd"]
    cap += ops["M5"]["css"] + ops["M5"]["cgso"]
    if not body_at_source:
        cap += ops["M5"]["capbs"]
    return cap


def evaluate(design, workdir):
    roles = design.roles
    target = design.target
    fig = design.figures
    tt, cold = design.checks[DESIGN_CORNER], design.checks[HEADROOM_CORNER]

    # cascode body
    # M5 and M6 share the VDD n-well where VBPC allows it, and get their own well tied to the source if not.
    body_at_source = cold["M5"]["vg"] < VBPC_MIN
    fig["cascode_body"] = "their source (own n-well)" if body_at_source else "VDD (shared n-well)"
    fig["body_at_source"] = body_at_source
    for corner in CHECK_CORNERS:
        ops = design.checks[corner]
        nodes = design.nodes[corner]
        nodes["VBPC_vdd_body"] = ops["M5"]["vg"]
        if body_at_source:
            ops["M5"] = dict(ops["M5S"], gmbs=0.0)
        nodes["VBPC"] = ops["M5"]["vg"]
        nodes["out_max"] = nodes["VF"] - ops["M5"]["vdsat"]

    # input capacitance and feedback factor
    cin = tt["M1"]["cgg"] + tt["M1"]["cgso"] + tt["M1"]["cgdo"]
    fig["cin"] = cin
    fig["beta"] = target.feedback / (target.sampling + cin + target.parasitic)
    beta = fig["beta"]

    # gain
    for corner in CHECK_CORNERS:
        fig[f"gain_{corner}"] = gain_parts(design.checks[corner])
    ops = tt
    id_c = roles["M5"].current
    lambda_n = math.sqrt(ops["M7"]["gds"] * ops["M9"]["gds"]) / id_c
    lambda_p = math.sqrt(ops["M5"]["gds"] * (ops["M3"]["gds"] + ops["M1"]["gds"])) / id_c
    fig["paper_gain"] = paper_gain(ops["M1"]["gm_id"] * roles["M1"].current / id_c,
                                   ops["M5"]["gm_id"], lambda_n, lambda_p)
    fig["lambda_n"], fig["lambda_p"] = lambda_n, lambda_p

    # bandwidth and folding pole
    for corner in CHECK_CORNERS:
        ops = design.checks[corner]
        gm_cascode = ops["M5"]["gm"] + ops["M5"]["gmbs"]
        c_fold = folding_capacitance(ops, body_at_source)
        fig[f"gbw_{corner}"] = gbw(ops["M1"]["gm"], target.load)
        fig[f"crossover_{corner}"] = beta * fig[f"gbw_{corner}"]
        fig[f"cfold_{corner}"] = c_fold
        fig[f"pole_{corner}"] = gm_cascode / (2 * math.pi * c_fold)

    # track time constant
    for corner in (DESIGN_CORNER, HEADROOM_CORNER) if target.track else ():
        ron = design.checks[corner]["ron"]
        vx = design.nodes[corner]["VX"]
        ron_input = float(ron["ohm"].max())
        top = float(np.interp(vx, ron["vin"], ron["ohm"]))
        fig[f"ron_in_{corner}"] = ron_input
        fig[f"ron_top_{corner}"] = top
        fig[f"tau_{corner}"] = (SOURCE_R + ron_input + top) * (target.sampling + target.parasitic)

    # noise at typical
    temp = CORNERS[DESIGN_CORNER].temp + 273.15
    kt = BOLTZMANN * temp
    gm1 = tt["M1"]["gm"]
    crossover = fig[f"crossover_{DESIGN_CORNER}"]
    f_noise = math.pi / 2 * crossover
    flicker_density = None
    gammas = {}
    for key in ("M1", "M3", "M9"):
        freq, s_id = noise_device(DESIGN_CORNER, roles[key], key, tt[key], design.nodes[DESIGN_CORNER], workdir)
        floor = float(np.median(s_id[(freq >= 1e8) & (freq <= 1e9)]))
        gammas[key] = floor / (4 * kt * tt[key]["gm"])
        flicker = np.clip(s_id - floor, 0.0, None)
        flicker_density = flicker if flicker_density is None else flicker_density + flicker
        fig[f"flicker_1k_{key}"] = float(np.sqrt(flicker[0]) / gm1)
    nf = (gammas["M1"] + gammas["M3"] * tt["M3"]["gm"] / gm1 + gammas["M9"] * tt["M9"]["gm"] / gm1)
    nf_two_thirds = 2 / 3 * (1 + tt["M3"]["gm"] / gm1 + tt["M9"]["gm"] / gm1)
    fig["gammas"] = gammas
    fig["nf"] = nf
    fig["nf_two_thirds"] = nf_two_thirds
    # Referred to the input of the closed loop, whose gain is 1 for the hold and 2 for the stage.
    fig["ktc"] = sampled_ktc(kt, target.sampling, cin + target.parasitic)
    fig["thermal"] = ota_thermal(kt, nf, beta, target.load, target.closed_gain)
    fig["thermal_budget"] = ota_thermal(kt, nf_two_thirds, beta, target.load, target.closed_gain)
    band = (freq >= FLICKER_START) & (freq <= f_noise)
    input_density = 2 * flicker_density[band] / gm1 ** 2
    fig["flicker"] = math.sqrt(np.trapezoid(input_density, freq[band]) / beta ** 2) / target.closed_gain
    fig["flicker_band"] = f_noise
    fig["noise_total"] = math.sqrt(fig["ktc"] ** 2 + fig["thermal"] ** 2 + fig["flicker"] ** 2)
    return design


def refine_nodes(nodes, ops, margins):
    """Reset the held nodes from the simulated Vdsat, as the bias generator would track them."""
    vdd = nodes["VDD"]
    vs = ops["M9"]["vdsat"] + margins[0]
    vt = ops["M0"]["vdsat"] + TAIL_MARGIN
    vf = vdd - ops["M3"]["vdsat"] - margins[1]
    return dict(nodes, VS=vs, VT=vt, VF=vf)


def run(table_folder, workdir, target=SH, roles=None):
    tables = load_tables(table_folder)
    roles = size_roles(tables, roles, target)
    design = Design(roles, target=target)
    design.margins = choose_margins(tables, roles)
    for corner in (DESIGN_CORNER, HEADROOM_CORNER):
        design.nodes[corner], design.table_points[corner] = stack(tables, corner, roles, design.margins)

    # Only tt and ss -20 C are tabled: the other corners start from the tt nodes and are reset once.
    for corner in ("ss_085C_1v62", "ff_m20C_1v98"):
        design.nodes[corner], _ = stack(tables, DESIGN_CORNER, roles, design.margins, vdd=CORNERS[corner].vdd)
        first = check_corner(corner, roles, design.nodes[corner], Path(workdir) / corner)
        design.nodes[corner] = refine_nodes(design.nodes[corner], first, design.margins)

    for corner in CHECK_CORNERS:
        design.checks[corner] = check_corner(corner, roles, design.nodes[corner], Path(workdir) / corner)
        finish_nodes(design.nodes[corner], design.checks[corner])
    return evaluate(design, workdir)


def finish_nodes(nodes, ops):
    """Bias voltages and swing limits as simulated at the final sizes."""
    vdd = nodes["VDD"]
    nodes.update(
        VX=nodes["VT"] + ops["M1"]["vgs"], VBP=ops["M3"]["vg"], VBPC=ops["M5"]["vg"],
        VBPC_source_body=ops["M5S"]["vg"], VBNC=ops["M7"]["vg"], VTAIL=ops["M0"]["vg"], CMC=ops["M9"]["vg"],
        out_max=nodes["VF"] - ops["M5"]["vdsat"], out_min=nodes["VS"] + ops["M7"]["vdsat"],
    )
