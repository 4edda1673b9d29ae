#!/usr/bin/env python3
"""Behavioural model of the FALSAR converter.

The switching follows rtl/sar_ctrl.sv. The other order, order="paper", is the one of
"Ultra-low-power capacitor-splitting switching algorithm with minus energy for SAR ADCs"
(Section 2). Voltages are in V, capacitances and charges in F and C, and energies in units of
Cu·VREF², where Cu is the switched unit capacitance of the array in use.
"""

import argparse
import dataclasses
import json
import math
import sys
from dataclasses import dataclass
from typing import Optional

import numpy as np

VSS, VCM, VREF = 0, 1, 2
LEVEL_NAMES = ("vss", "vcm", "vref")
TRANSITIONS = tuple(f"{a}_{b}" for a in LEVEL_NAMES for b in LEVEL_NAMES if a != b)
ORDERS = ("built", "paper")

BITS = 10
CODES = 1 << BITS
HALF = 8
GROUPS = 2 * HALF
GROUP_NAMES = ("32", "16", "8", "4", "2", "1", "A", "B")

# states: track (comparison 1), after cycles 2 to 10 (comparisons 2 to 10), the two return steps
STATES = 12
BIT_STATES = slice(0, 10)
RETURN_STATES = slice(10, 12)

BOLTZMANN = 1.380649e-23
OFFSET_COMMON_MODES = (0.0, 0.25, 0.5)
TEST_INPUTS = (-0.90, -0.60, -0.25, -0.004, 0.004, 0.30, 0.65, 0.90)
SINE_SAMPLES = 4096
SINE_CYCLES = 1021
MISMATCH_ARRAYS = 200
MISMATCH_SEED = 1
NOISE_SEED = 7

# units of a half and the weight of each group in units of Cu
GROUP_UNITS = np.array([32, 16, 8, 4, 2, 1, 2, 2])
GROUP_WEIGHTS = np.array([32, 16, 8, 4, 2, 1, 0.5, 0.5])
UNITS_A_SIDE = 2 * int(GROUP_UNITS.sum())

# bottom-plate units that a driver sees: a series pair shows one plate, the other is the middle node
DRIVEN_UNITS = np.tile(np.array([32, 16, 8, 4, 2, 1, 1, 1], dtype=float), 2)


@dataclass
class Params:
    vref: float = 1.0  # reference level (V)
    vcm: float = 0.5  # mid level (V)
    temperature: float = 27.0  # die temperature for kT/C (C)
    cu: float = 6.32e-15  # switched unit capacitance of the array in use (F)
    cp_p: float = 0.0  # top-plate parasitic, P side (F)
    cp_n: float = 0.0  # top-plate parasitic, N side (F)
    bottom_parasitic: object = 0.0  # bottom-plate capacitance to ground a driven unit, or of each group as 2 x 16 (F)
    group_caps: Optional[list] = None  # capacitance of each group of both sides as 2 x 16 (Cu), None for nominal
    coupling: tuple = (0.0, 0.0)  # share of the P, then the N, top plate's own move that the other plate follows
    group_cross: Optional[list] = None  # coupling of each group's bottom plate to the other top plate, 2 x 16 (Cu)
    offset_v: Optional[dict] = None  # comparator offset at common mode 0, 0.25, 0.5 V (V), None for none
    noise_v_rms: float = 0.0  # comparator input-referred noise, an estimate from .noise (V rms)
    ktc: bool = False  # sampled kT/C noise on both top plates
    driver_charge: Optional[dict] = None  # extra VREF charge a driver transition, keys as vss_vref (C)
    kick_charge: float = 0.0  # VREF charge a comparison for each Cu held at VREF (C)
    unit_sigma: float = 0.01  # relative sigma of a unit capacitor, for the linearity count
    order: str = "built"  # differing-bits branch, "built" or "paper"


def nominal_caps():
    """Group capacitances of both sides in units of Cu, shape (2, 16)."""
    return np.tile(GROUP_WEIGHTS, (2, 2)).astype(float)


def array_caps(params):
    """Group capacitances of the array in use in units of Cu, shape (2, 16)."""
    return nominal_caps() if params.group_caps is None else np.asarray(params.group_caps, dtype=float)


def bottom_farads(params):
    """Bottom-plate capacitance to ground of each group (F), broadcastable to (2, 16)."""
    bottom = np.asarray(params.bottom_parasitic, dtype=float)
    return bottom if bottom.ndim else DRIVEN_UNITS * bottom


def track_levels():
    levels = np.full((2, GROUPS), VREF, dtype=np.int8)
    levels[:, :HALF] = VSS
    return levels


def switching_table(decisions, order="built"):
    """Bottom-plate level of every group at each state, shape (n, 12, 2, 16).

    decisions is (n, 10) with 1 where VP > VN. The level at state s depends on decisions[:, :s]
    only, so later decisions may hold anything. Side 0 is P, side 1 is N.
    """
    if order not in ORDERS:
        raise ValueError(f"order must be one of {ORDERS}, not {order!r}")
    decisions = np.atleast_2d(np.asarray(decisions)).astype(bool)
    count = len(decisions)
    rows = np.arange(count)
    first = decisions[:, 0]
    higher = np.where(first, 0, 1)
    lower = 1 - higher
    equal = decisions[:, 1] == first
    same, differ = rows[equal], rows[~equal]

    state = np.broadcast_to(track_levels(), (count, 2, GROUPS)).copy()
    levels = np.empty((count, STATES, 2, GROUPS), dtype=np.int8)
    levels[:, 0] = state

    # cycle 2: the higher side's L half to VSS
    state[rows, higher, HALF:] = VSS
    levels[:, 1] = state

    # cycle 3
    state[same, lower[same], :HALF] = VCM
    if order == "paper":
        state[differ, lower[differ], HALF:] = VCM
    else:
        state[differ, higher[differ], HALF:] = VCM
    levels[:, 2] = state

    # cycles 4 to 10: groups 32 to 1, then pair A, on the lower side
    for cycle in range(4, 11):
        group = cycle - 4
        raising = decisions[:, cycle - 2] == first
        up = same[raising[same]]
        down = same[~raising[same]]
        state[up, lower[up], group] = VREF
        state[down, lower[down], group] = VSS
        up = differ[raising[differ]]
        down = differ[~raising[differ]]
        state[up, lower[up], group] = VCM
        state[down, lower[down], group + HALF] = VSS if order == "paper" else VCM
        levels[:, cycle - 1] = state

    # cycle 15, first edge: VSS-bound groups to VSS, VREF-bound groups off VREF to VCM
    state[:, :, :HALF] = VSS
    lhalf = state[:, :, HALF:]
    lhalf[lhalf != VREF] = VCM
    levels[:, 10] = state

    # cycle 15, falling edge
    levels[:, 11] = track_levels()
    return levels


def code_decisions(codes):
    """Decisions of each code, most significant first, shape (n, 10)."""
    codes = np.asarray(codes)
    shifts = np.arange(BITS - 1, -1, -1)
    return (codes[:, None] >> shifts) & 1


def decision_codes(decisions):
    return np.asarray(decisions, dtype=np.int64) @ (1 << np.arange(BITS - 1, -1, -1))


def level_volts(params):
    return np.array([0.0, params.vcm, params.vref])


def side_totals(params, caps):
    """Top-plate capacitance of each side in units of Cu, parasitic included."""
    return caps.sum(axis=-1) + np.array([params.cp_p, params.cp_n]) / params.cu


def coupled(own, params):
    """Top-plate moves with each plate also following the other's own move, shape own.shape."""
    return own + (own * np.asarray(params.coupling, dtype=float))[..., ::-1]


def crossed(moved, totals, params):
    """Top-plate moves from the other side's bottom plates (V), for bottom moves shaped (..., 2, 16)."""
    if params.group_cross is None:
        return 0.0
    return (moved * np.asarray(params.group_cross, dtype=float)).sum(axis=-1)[..., ::-1] / totals


def move(moved, params, caps):
    """Top-plate move of each side (V) for bottom-plate moves shaped (..., 2, 16)."""
    totals = side_totals(params, caps)
    return coupled((moved * caps).sum(axis=-1) / totals, params) + crossed(moved, totals, params)


def alphas(params, caps=None):
    caps = array_caps(params) if caps is None else caps
    return caps.sum(axis=-1) / side_totals(params, caps)


def plate_shift(levels, params, caps=None):
    """Top-plate move of each side from its sampled value (V), shape levels.shape[:-1]."""
    caps = array_caps(params) if caps is None else caps
    volts = level_volts(params)
    return move(volts[levels] - volts[track_levels()], params, caps)


def comparator_offset(common_mode, params):
    if not params.offset_v:
        return np.zeros_like(np.asarray(common_mode, dtype=float))
    points = sorted((float(mode), float(value)) for mode, value in params.offset_v.items())
    modes, values = zip(*points)
    return np.interp(common_mode, modes, values)


def convert(inputs, params, caps=None, seed=NOISE_SEED, noise=True):
    """Convert differential inputs (V), each sampled unscaled onto the top plates.

    Returns codes, decisions, levels (n, 12, 2, 16) and the top plates at each comparison
    (n, 10, 2). With noise set, comparator noise (an estimate from .noise) and, where
    params.ktc is set, kT/C are drawn from a fixed seed.
    """
    caps = array_caps(params) if caps is None else caps
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    count = len(inputs)
    rng = np.random.default_rng(seed)
    sampled = np.stack([params.vcm + inputs / 2, params.vcm - inputs / 2], axis=-1)

    if noise and params.ktc:
        farads = side_totals(params, caps) * params.cu
        kelvin = params.temperature + 273.15
        sampled = sampled + rng.standard_normal((count, 2)) * np.sqrt(BOLTZMANN * kelvin / farads)

    decisions = np.zeros((count, BITS), dtype=bool)
    plates = np.empty((count, BITS, 2))
    for bit in range(BITS):
        levels = switching_table(decisions, params.order)
        plates[:, bit] = sampled + plate_shift(levels[:, bit], params, caps)
        difference = plates[:, bit, 0] - plates[:, bit, 1]
        difference = difference + comparator_offset(plates[:, bit].mean(axis=-1), params)
        if noise and params.noise_v_rms:
            difference = difference + params.noise_v_rms * rng.standard_normal(count)
        decisions[:, bit] = difference > 0

    return {
        "codes": decision_codes(decisions),
        "decisions": decisions,
        "levels": switching_table(decisions, params.order),
        "plates": plates,
    }


def state_charges(levels, params, caps=None):
    """Charge drawn from VREF, from VCM, and from VCM net of returns at each state (C), each (n, 12).

    Entry s holds the move into state s (none for s = 0) and the comparison made in it (s < 10).
    A move's charge is the net of both sides at that source and is clipped at zero, so returned
    charge is never credited. Driver charge (as measured beyond the capacitors' own) and
    kickback, into the units held at VREF, are added after the clip. The third array credits
    returned VCM charge, which is how the capacitor-splitting paper's VCM share (Section 2.1)
    is counted.
    """
    caps = array_caps(params) if caps is None else caps
    levels = np.asarray(levels)
    volts = level_volts(params)
    before = levels[:, :-1]
    after = levels[:, 1:]
    step = volts[after] - volts[before]
    shift = move(step, params, caps)
    group_charge = caps * params.cu * (step - shift[..., None])
    moved = after != before

    # capacitors and their bottom-plate parasitic
    at_vref = after == VREF
    at_vcm = after == VCM
    vref_charge = np.where(at_vref, group_charge, 0.0).sum(axis=(-1, -2))
    vcm_charge = np.where(at_vcm, group_charge, 0.0).sum(axis=(-1, -2))
    lifted = np.where(moved & (step > 0), step * bottom_farads(params), 0.0)
    vref_charge = vref_charge + np.where(at_vref, lifted, 0.0).sum(axis=(-1, -2))
    vcm_charge = vcm_charge + np.where(at_vcm, lifted, 0.0).sum(axis=(-1, -2))

    vref = np.zeros(levels.shape[:2])
    vcm = np.zeros(levels.shape[:2])
    vcm_net = np.zeros(levels.shape[:2])
    vref[:, 1:] = np.maximum(vref_charge, 0.0)
    vcm[:, 1:] = np.maximum(vcm_charge, 0.0)
    vcm_net[:, 1:] = vcm_charge

    # driver charge beyond the capacitors' own, drawn whatever the capacitors return
    if params.driver_charge:
        for name, charge in params.driver_charge.items():
            source, target = (LEVEL_NAMES.index(level) for level in name.split("_"))
            hits = moved & (before == source) & (after == target)
            vref[:, 1:] += charge * hits.sum(axis=(-1, -2))

    # comparator kickback into every unit held at VREF
    held = np.where(levels[:, BIT_STATES] == VREF, caps, 0.0).sum(axis=(-1, -2))
    vref[:, BIT_STATES] += params.kick_charge * held
    return vref, vcm, vcm_net


def energies(levels, params, caps=None):
    """Energy from VREF and VCM of each conversion in Cu·VREF², by part.

    VCM energy is its charge times VCM. The bit cycles are cycles 1 to 10 and the return is
    cycle 15.
    """
    vref, vcm, vcm_net = state_charges(levels, params, caps)
    scale = params.cu * params.vref
    vcm_scale = params.vcm / (scale * params.vref)
    return {
        "total": vref.sum(axis=-1) / scale,
        "bits": vref[:, BIT_STATES].sum(axis=-1) / scale,
        "return": vref[:, RETURN_STATES].sum(axis=-1) / scale,
        "vcm": vcm.sum(axis=-1) * vcm_scale,
        "vcm_bits": vcm[:, BIT_STATES].sum(axis=-1) * vcm_scale,
        "vcm_net_bits": vcm_net[:, BIT_STATES].sum(axis=-1) * vcm_scale,
    }


def code_energies(params, caps=None):
    """Energies of every code 0 to 1023, from the decisions that make it."""
    levels = switching_table(code_decisions(np.arange(CODES)), params.order)
    return energies(levels, params, caps)


def common_mode_range(params, order=None):
    """Lowest and highest comparator common mode over every comparison of every code (V)."""
    order = params.order if order is None else order
    levels = switching_table(code_decisions(np.arange(CODES)), order)
    shift = plate_shift(levels[:, BIT_STATES], params)
    common = params.vcm + shift.mean(axis=-1)
    return float(common.min()), float(common.max())


def draw_arrays(count, sigma, seed=MISMATCH_SEED, sides=2):
    """Group capacitances of count arrays in units of Cu, shape (count, 2, 16).

    Each unit is its own draw and a series pair is built from its own two units. With sides=1
    the N side stays nominal.
    """
    rng = np.random.default_rng(seed)
    units = 1 + sigma * rng.standard_normal((count, 2, UNITS_A_SIDE))
    if sides == 1:
        units[:, 1] = 1.0
    caps = np.empty((count, 2, GROUPS))
    start = 0
    for group in range(GROUPS):
        size = GROUP_UNITS[group % HALF]
        chunk = units[..., start:start + size]
        if GROUP_NAMES[group % HALF] in ("A", "B"):
            caps[..., group] = chunk[..., 0] * chunk[..., 1] / (chunk[..., 0] + chunk[..., 1])
        else:
            caps[..., group] = chunk.sum(axis=-1)
        start += size
    return caps


def transitions(params, caps, order=None):
    """Input of every code transition 1 to 1023 (V), shape (arrays, 1023).

    Transition k is the threshold of the comparison at which codes k - 1 and k part, so each of
    the 1023 comparisons of the decision tree gives one. Noise is left out.
    """
    order = params.order if order is None else order
    caps = np.asarray(caps)
    codes = np.arange(1, CODES)
    trailing = np.array([(int(code) & -int(code)).bit_length() - 1 for code in codes])
    comparison = BITS - 1 - trailing
    levels = switching_table(code_decisions(codes), order)
    node = levels[np.arange(len(codes)), comparison]

    volts = level_volts(params)
    moved = volts[node] - volts[track_levels()]
    totals = side_totals(params, caps)
    shift = coupled(np.einsum("ksg,asg->aks", moved, caps) / totals[:, None, :], params)
    shift = shift + crossed(moved[None], totals[:, None, :], params)
    common = params.vcm + shift.mean(axis=-1)
    return -(shift[..., 0] - shift[..., 1]) - comparator_offset(common, params)


def largest_rms(values):
    """Largest over codes of the rms over arrays, for values shaped (arrays, codes)."""
    return float(np.sqrt(np.mean(np.square(values), axis=0)).max())


def linearity_errors(edges):
    """DNL and INL (LSB) of each array from its transitions, shape (arrays, 1023)."""
    edges = np.atleast_2d(edges)
    count = edges.shape[-1]
    steps = np.arange(count)
    endpoint_lsb = (edges[:, -1] - edges[:, 0]) / (count - 1)
    dnl = np.diff(edges, axis=-1) / endpoint_lsb[:, None] - 1
    inl_endpoint = (edges - edges[:, :1]) / endpoint_lsb[:, None] - steps

    slope, intercept = np.polyfit(steps, edges.T, 1)
    inl = (edges - (intercept[:, None] + slope[:, None] * steps)) / slope[:, None]
    return {"dnl": dnl, "inl": inl, "inl_endpoint": inl_endpoint}


def linearity(params, arrays=MISMATCH_ARRAYS, seed=MISMATCH_SEED, sides=2, order=None):
    """Largest rms DNL, INL (least-squares line) and INL (endpoint line) over codes, in LSB."""
    # each draw spreads around the array in use
    caps = draw_arrays(arrays, params.unit_sigma, seed, sides) + (array_caps(params) - nominal_caps())
    errors = linearity_errors(transitions(params, caps, order))
    return {name: largest_rms(values) for name, values in errors.items()}


def sndr(params, caps=None, samples=SINE_SAMPLES, cycles=SINE_CYCLES, seed=NOISE_SEED):
    """SNDR (dB) of a coherent -1 dBFS sine, full scale ±α·VREF, every noise source on.

    The input is sampled ideally: the sampling switch's distortion of a fast input is not in it.
    The comparator noise in it is an estimate from .noise.
    """
    if math.gcd(samples, cycles) != 1:
        raise ValueError("the sine must hold a number of cycles prime to the record length")
    amplitude = 10 ** (-1 / 20) * params.vref * float(np.mean(alphas(params, caps)))
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    codes = convert(amplitude * np.sin(phase), params, caps, seed=seed)["codes"].astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    return float(10 * np.log10(signal / rest))


def test_inputs(params, caps=None):
    """Codes and VREF energies (Cu·VREF²) of the eight inputs, noiseless as a transient is."""
    result = convert(np.array(TEST_INPUTS) * params.vref, params, caps, noise=False)
    return result["codes"], energies(result["levels"], params, caps)["total"]


def energy_parts(params):
    """Mean whole-conversion energy over codes (Cu·VREF²) as each charge is added in turn."""
    steps = [
        ("capacitors", dict(bottom_parasitic=0.0, driver_charge=None, kick_charge=0.0)),
        ("bottom_parasitic", dict(driver_charge=None, kick_charge=0.0)),
        ("driver", dict(kick_charge=0.0)),
        ("kickback", {}),
    ]
    parts, before = {}, 0.0
    for name, changes in steps:
        total = float(code_energies(dataclasses.replace(params, **changes))["total"].mean())
        parts[name] = total - before
        before = total
    return parts


def figures(params):
    """Every figure of the command line, as (name, value) pairs."""
    other = ORDERS[1 - ORDERS.index(params.order)]
    lines = []
    for order, suffix in ((params.order, ""), (other, f"_{other}_order")):
        chosen = dataclasses.replace(params, order=order)
        energy = code_energies(chosen)
        lines += [
            (f"energy_cvref2{suffix}", energy["total"].mean()),
            (f"energy_bits_cvref2{suffix}", energy["bits"].mean()),
            (f"energy_return_cvref2{suffix}", energy["return"].mean()),
            (f"vcm_energy_cvref2{suffix}", energy["vcm"].mean()),
            (f"vcm_energy_bits_cvref2{suffix}", energy["vcm_bits"].mean()),
            (f"vcm_net_energy_bits_cvref2{suffix}", energy["vcm_net_bits"].mean()),
        ]
        if not suffix:
            lines.append(("sndr_db", sndr(chosen)))
            lines += [(f"energy_{name}_cvref2", value) for name, value in energy_parts(chosen).items()]
        errors = linearity(chosen)
        lines += [
            (f"dnl_rms_lsb{suffix}", errors["dnl"]),
            (f"inl_rms_lsb{suffix}", errors["inl"]),
            (f"inl_endpoint_rms_lsb{suffix}", errors["inl_endpoint"]),
        ]
        low, high = common_mode_range(chosen)
        lines += [(f"cm_low_v{suffix}", low), (f"cm_high_v{suffix}", high)]

    alpha_p, alpha_n = alphas(params)
    lines += [("alpha_p", alpha_p), ("alpha_n", alpha_n)]
    codes, energy = test_inputs(params)
    lines += [(f"code_{number}", int(code)) for number, code in enumerate(codes, start=1)]
    lines += [(f"energy_{number}", value) for number, value in enumerate(energy, start=1)]
    return lines


class ParamsError(Exception):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def read_params(path):
    """Params from a JSON file that names every field; a missing or unknown key fails."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    if not isinstance(raw, dict):
        raise ParamsError(f"{path} must hold one JSON object")

    names = [field.name for field in dataclasses.fields(Params)]
    missing = [name for name in names if name not in raw]
    unknown = [name for name in raw if name not in names]
    if missing or unknown:
        raise ParamsError(f"{path}: missing keys {missing}, unknown keys {unknown}")

    values = {}
    for name in names:
        value = raw[name]
        if name == "order":
            if value not in ORDERS:
                raise ParamsError(f"order must be one of {ORDERS}, not {value!r}")
        elif name == "ktc":
            if not isinstance(value, bool):
                raise ParamsError(f"ktc must be true or false, not {value!r}")
        elif name == "offset_v":
            if value is not None:
                if not isinstance(value, dict) or sorted(map(_number_key, value)) != list(OFFSET_COMMON_MODES):
                    raise ParamsError(f"offset_v must map common modes {OFFSET_COMMON_MODES} to volts")
                value = {_number_key(mode): _number(f"offset_v[{mode}]", offset) for mode, offset in value.items()}
        elif name == "coupling":
            if not isinstance(value, list) or len(value) != 2:
                raise ParamsError("coupling must be a list of 2 numbers, P then N")
            value = tuple(_number(f"coupling[{side}]", share) for side, share in enumerate(value))
        elif name in ("group_caps", "group_cross", "bottom_parasitic") and isinstance(value, list):
            value = _groups(name, value)
        elif name in ("group_caps", "group_cross"):
            if value is not None:
                raise ParamsError(f"{name} must be null or 2 lists of 16 numbers")
        elif name == "driver_charge":
            if value is not None:
                if not isinstance(value, dict) or any(key not in TRANSITIONS for key in value):
                    raise ParamsError(f"driver_charge keys must be among {TRANSITIONS}")
                value = {key: _number(f"driver_charge[{key}]", charge) for key, charge in value.items()}
        else:
            value = _number(name, value)
        values[name] = value

    for name in ("vref", "vcm", "cu"):
        if values[name] <= 0:
            raise ParamsError(f"{name} must be positive")
    for name in ("cp_p", "cp_n", "bottom_parasitic", "noise_v_rms", "kick_charge", "unit_sigma"):
        if np.any(np.asarray(values[name]) < 0):
            raise ParamsError(f"{name} must not be negative")
    return Params(**values)


def _groups(name, value):
    """A 2 x 16 list of finite numbers, P side first."""
    if len(value) != 2 or any(not isinstance(side, list) or len(side) != GROUPS for side in value):
        raise ParamsError(f"{name} must be 2 lists of {GROUPS} numbers")
    return [[_number(f"{name}[{side}][{group}]", number) for group, number in enumerate(row)]
            for side, row in enumerate(value)]


def _number_key(text):
    try:
        return float(text)
    except (TypeError, ValueError) as error:
        raise ParamsError(f"offset_v key {text!r} is not a common mode in V") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="FALSAR behavioural model")
    parser.add_argument("--params", required=True, help="JSON file naming every Params field")
    args = parser.parse_args(argv)
    try:
        params = read_params(args.params)
    except ParamsError as error:
        print(f"falsar model: {error}", file=sys.stderr)
        return 1

    if params.noise_v_rms:
        print("sndr_db is an estimate: its comparator noise comes from .noise")
    for name, value in figures(params):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
