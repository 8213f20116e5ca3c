import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import SHORT, SOURCE_OHM, Model, ModelError, parameter_text, signoff_paths, switches, track_lag  # noqa: E402

# HOLD SIDE
# Ideal values stand in for the measured hold. Every hold starts from reset and reads only the
# charge sampled at the P1E edge, so it acts on each sample alone and leaves the phase of the held
# tone where the track put it. On model/parameters_tt.txt the lag moved by under 1e-9 ns.
IDEAL_HOLD = {"beta": 1.0, "crossover_hz": 200e6, "phase_margin_deg": 80.0, "slew_v_per_s": 1e12,
              "offset_v": 0.0, "even_per_v2": 0.0}
IDEAL_GAIN = [(-0.6, 1e9), (0.6, 1e9)]

# P1E rises this long after CLK. The 24 ns of track that remain are 15 time constants even with
# ten times the input switch Ron, so nothing of the last sample is left at the sampling instant.
HOLD_DELAY = 1e-9


def track_parameters(cs, vx, ron):
    """Scalars and tables of the model: the measured track, the fixed hold."""
    scalars = {"rs_ohm": SOURCE_OHM, "cs_f": cs, "vx_v": vx, **IDEAL_HOLD}
    tables = {"ron_input": ron["input"], "ron_top": ron["top"], "gain": IDEAL_GAIN}
    return scalars, tables


def bench(folder, header, netlist):
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ModelError(f"{path} missing")
    cs, vx, ron, seconds_switch = switches(header, netlist, folder)
    parameters = os.path.join(folder, "parameters.txt")
    with open(parameters, "w") as handle:
        handle.write(parameter_text(*track_parameters(cs, vx, ron)))

    model = Model(folder)
    lag = track_lag(model.held(parameters, *SHORT, HOLD_DELAY, "tone_64"), SHORT[1])

    print(f"cs_pf = {cs * 1e12:.4f}")
    print(f"vx_v = {vx:.4f}")
    for kind in ("input", "top"):
        for level, value in ron[kind]:
            print(f"ron_{kind}_{round(level * 1000)}mv_ohm = {value:.3f}")
    print(f"track_lag_ns = {lag * 1e9:.4f}")
    print(f"cpu_switch_s = {seconds_switch:.1f}")
    print(f"cpu_model_s = {model.seconds:.1f}")


def main(argv):
    if argv:
        print("usage: lag.py, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set", file=sys.stderr)
        return 2
    try:
        bench(*signoff_paths())
    except ModelError as error:
        print(f"lag: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
