import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import chain  # noqa: E402
import post  # noqa: E402

FS = 20e6
VREF = 0.5


def stage_code(held):
    return 1 if held > 0.125 else (0 if held > -0.125 else -1)


def write_chain_file(path, cycles=34, errors=None, drop=None, settle=True, reported=None, kick=0.0):
    """A stage whose residue settles through each amplify phase to 2 Vin - D Vref plus errors[k]."""
    time = np.arange(0, (cycles + 0.5) / FS, 0.1e-9)
    vdd = np.full_like(time, 1.8)
    period = (time * FS) % 1.0
    cycle = np.floor(time * FS).astype(int)
    clock = np.where(period < 0.5, 1.8, 0.0)
    # P2E is high through the hold half and falls 0.5 ns after CLK rises; P1S falls 1 ns after CLK falls.
    p2e = np.where((period >= 0.5) | (period < 0.01), 1.8, 0.0)
    p1s = np.where((period >= 0.02) & (period < 0.52), 1.8, 0.0)
    held_of = lambda k: 0.5 * np.sin(2 * np.pi * (k - chain.WARMUP) / 32 - np.pi / 2)
    # The held output of cycle k sits through its hold half and is sampled at the next P2E fall.
    held = np.array([held_of(k) for k in cycle + (period < 0.5) * -1])
    outp = 0.8 + held / 2
    outn = 0.8 - held / 2
    target = np.zeros_like(time)
    d1 = np.zeros_like(time)
    d0 = np.zeros_like(time)
    for k in range(cycles):
        code = stage_code(held_of(k))
        extra = 0.0 if errors is None else errors.get(k, 0.0)
        amplify = (cycle == k + 1) & (period < 0.6)
        progress = np.clip((period - 0.02) / 0.45, 0, 1) if settle else np.ones_like(period)
        target = np.where(amplify, (2 * held_of(k) - code * VREF + extra) * progress, target)
        shown = code if reported is None or k not in reported else reported[k]
        bits = {1: (1.8, 0.0), 0: (0.0, 1.8), -1: (0.0, 0.0), 2: (1.8, 1.8)}[shown]
        registered = ((cycle == k + 1) & (period >= 0.505)) | ((cycle == k + 2) & (period < 0.505))
        d1 = np.where(registered, bits[0], d1)
        d0 = np.where(registered, bits[1], d0)
    # P1S's fall takes 1 ns, from 0.52 to 0.54 of the period. A kick of the switches' charge moves
    # the residue once P1S is past its middle.
    p1s = np.where((period >= 0.52) & (period < 0.54), 1.8 * (0.54 - period) / 0.02, p1s)
    target = target + np.where((period > 0.525) & (period < 0.6), kick, 0.0)
    resp = 0.8 + target / 2
    resn = 0.8 - target / 2
    columns = {"time": time, "clk": clock, "outp": outp, "outn": outn, "resp": resp, "resn": resn,
               "p2e": p2e, "p1s": p1s, "d1": d1, "d0": d0, "err": np.zeros_like(time),
               "vcm": np.full_like(time, 0.8), "vref": np.full_like(time, VREF), "vdd": vdd,
               "stage_current": np.full_like(time, 250e-6)}
    if drop:
        del columns[drop]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_exact_residues_give_no_error(tmp_path):
    path = tmp_path / "chain.dat"
    write_chain_file(path, settle=False)
    errors = chain.chain(str(path))
    assert len(errors) >= chain.LEAST_SAMPLES + 1
    assert np.max(np.abs(errors)) < 1e-6


def test_known_error_is_found_in_both_orders(tmp_path):
    first = tmp_path / "first.dat"
    second = tmp_path / "second.dat"
    write_chain_file(first, errors={16: 0.3e-3, 20: -0.7e-3})
    write_chain_file(second, errors={16: -0.7e-3, 20: 0.3e-3})
    for path in (first, second):
        errors = chain.chain(str(path))
        assert np.max(np.abs(errors)) == pytest.approx(0.7e-3, abs=2e-6)


def test_read_at_the_amplify_end_not_its_start(tmp_path):
    # The residue ramps up through the amplify phase, so a read at P1S's rise would be far off.
    path = tmp_path / "chain.dat"
    write_chain_file(path, settle=True)
    assert np.max(np.abs(chain.chain(str(path)))) < 1e-6


def test_read_where_the_fall_of_p1s_starts(tmp_path):
    path = tmp_path / "chain.dat"
    write_chain_file(path, kick=5e-3)
    assert np.max(np.abs(chain.chain(str(path)))) < 1e-6


def test_a_wrong_code_shows_as_a_vref_error(tmp_path):
    path = tmp_path / "chain.dat"
    write_chain_file(path, reported={24: 0})
    errors = chain.chain(str(path))
    assert np.max(np.abs(errors)) == pytest.approx(VREF, abs=1e-3)


def test_code_11_fails(tmp_path):
    path = tmp_path / "chain.dat"
    write_chain_file(path, reported={18: 2})
    with pytest.raises(post.WaveformError, match="not a stage code"):
        chain.chain(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "chain.dat"
    write_chain_file(path, drop="d0")
    with pytest.raises(post.WaveformError, match="no column d0"):
        chain.chain(str(path))


def test_too_few_reads_fail(tmp_path):
    path = tmp_path / "chain.dat"
    write_chain_file(path, cycles=24)
    with pytest.raises(post.WaveformError, match="reads"):
        chain.chain(str(path))


def test_decode_of_each_code():
    assert chain.decode(1.8, 0.0, 0.9) == 1
    assert chain.decode(0.0, 1.8, 0.9) == 0
    assert chain.decode(0.0, 0.0, 0.9) == -1
    with pytest.raises(post.WaveformError):
        chain.decode(1.8, 1.8, 0.9)
