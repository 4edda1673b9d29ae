#!/usr/bin/env python3
"""Block runs at the corner feed model/falsar.py. Three benches share them: model (the model alone),
convert (the extracted array's nine-conversion transient beside the model) and agreement (the same on
the schematic array, fast range)."""
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import falsar  # noqa: E402

SCHEMATIC_ARRAY = ROOT / "cells" / "cdac_array.spice"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the comparator decks divide by this LSB at the top plates (2*alpha*VREF/1024 with the 30 fF Cp budget)
DECK_LSB_V = 1.883e-3

# comparator_offset prints this where no transition lies inside its bracket
OFFSET_NOT_FOUND_LSB = 1000

# an L half falling from VREF to VSS moves its top plate by about VREF/2
STEP_LEAST_V = 0.1

# units of each side held at VREF while comparator_kickback measures its charge a comparison
KICK_UNITS_AT_VREF = 64

TRANSITIONS = ("vss_vcm", "vcm_vref", "vref_vcm", "vcm_vss", "vss_vref", "vref_vss")
GROUPS = 16

ARRAY_BLOCKS = {
    "cdac_cp": ["cu_ff", "cp_p_ff", "cp_n_ff"],
    "cdac_ratio": ["unit_p_ff", "unit_n_ff"] + [f"ratio_{side}{group}" for side in "pn" for group in range(GROUPS)]
                  + [f"wire_{side}{group}" for side in "pn" for group in range(GROUPS)]
                  + [f"cross_{side}{group}" for side in "pn" for group in range(GROUPS)],
    "cdac_step": ["step_p", "step_n", "step_p_other", "step_n_other"],
}
BLOCKS = {
    "driver3_charge": [f"extra_{name}_fc" for name in TRANSITIONS],
    "comparator_kickback": ["kick_comparison_fc"],
    "comparator_offset": ["offset_cm0_lsb", "offset_cm250_lsb", "offset_cm500_lsb"],
    "comparator_noise": ["noise_lsb"],
}
CONVERSIONS = 8
CONVERT_FIGURES = ["cu_ff", "cpu_s", "alpha"] + [f"{name}_{number}" for number in range(1, CONVERSIONS + 1)
                                        for name in ("input", "code", "vref_energy")]

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit", re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')


class BenchError(Exception):
    pass


def values(text):
    """Every 'name = number' line of a log, the last one of a name winning."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]


def require(found, names, where):
    """The named figures, all present and finite, or BenchError."""
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing[:4])}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{where} printed {', '.join(bad[:4])} as a non-finite number")
    return {name: found[name] for name in names}


def flatten(path, seen=()):
    """A deck with its relative .include files in line, since the run happens in another folder."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match[1]):
            lines.append(flatten(path.parent / match[1], (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(bench, folder, header, netlist, fast, first=()):
    """Title, corner header, cells and the bench body; first holds netlists that win over the cells' own,
    since ngspice keeps a subcircuit's first definition."""
    body = flatten(ROOT / "benches" / f"{bench}.sp").split("\n", 1)[1].replace("$ROOT", str(ROOT))

    def link(match):
        place = folder / "cosim"
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./cosim{match[3]}"

    body = [line for line in COSIM.sub(link, body).splitlines() if line.strip().lower() != ".end"]
    lines = [f"* {bench} for the model", f'.include "{header}"', *(f'.include "{path}"' for path in first),
             f'.include "{netlist}"', f'.include "{STANDARD_CELLS}"', *body, f".param fast={fast}", ".end"]
    return "\n".join(lines) + "\n"


def simulate(bench, folder, header, netlist, fast, figures, first=(), post=None):
    """One ngspice run in its own folder; its figures, or BenchError on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck(bench, folder, header, netlist, fast, first))
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = errors(log)
    if found or done.returncode:
        raise BenchError(f"{bench} in {folder}: " + ("; ".join(found[:2]) or f"ngspice exit code {done.returncode}"))
    result = values(log)
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FAST=str(fast))
        done = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=env, capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise BenchError(f"{post} in {folder}: {done.stderr.strip()[:300]}")
        result.update(values(done.stdout))
    return require(result, figures, f"{bench} in {folder}")


def block_params(runs, temperature, vref, vcm):
    """falsar.Params from the block figures of one array, with every nonideal part on."""
    cdac, ratio = runs["cdac_cp"], runs["cdac_ratio"]
    unit = {side: ratio[f"unit_{side}_ff"] * 1e-15 for side in "pn"}
    cu = (unit["p"] + unit["n"]) / 2
    step = runs["cdac_step"]
    if min(-step["step_p"], -step["step_n"]) < STEP_LEAST_V:
        raise BenchError(f"cdac_step's L-half steps are too small to scale by: {step}")
    offsets = runs["comparator_offset"]
    if any(abs(value) >= OFFSET_NOT_FOUND_LSB for value in offsets.values()):
        raise BenchError(f"comparator_offset found no threshold inside its bracket: {offsets}")
    caps = {side: [ratio[f"ratio_{side}{group}"] * unit[side] / cu for group in range(GROUPS)] for side in "pn"}
    cross = {side: [ratio[f"cross_{side}{group}"] * unit[side] / cu for group in range(GROUPS)] for side in "pn"}
    totals = {"p": sum(caps["p"]) * cu + cdac["cp_p_ff"] * 1e-15, "n": sum(caps["n"]) * cu + cdac["cp_n_ff"] * 1e-15}

    # what an L half's step leaves on the other top plate beyond its own bottom plates' coupling
    # is the coupling of the two top plates themselves
    def coupling(side, other):
        through_bottoms = sum(cross[side][8:]) * cu * vref / totals[other]
        return (step[f"step_{side}_other"] + through_bottoms) / step[f"step_{side}"]

    return falsar.Params(
        vref=vref,
        vcm=vcm,
        temperature=temperature,
        cu=cu,
        cp_p=cdac["cp_p_ff"] * 1e-15,
        cp_n=cdac["cp_n_ff"] * 1e-15,
        coupling=(coupling("p", "n"), coupling("n", "p")),
        group_caps=[caps["p"], caps["n"]],
        group_cross=[cross["p"], cross["n"]],
        bottom_parasitic=[[ratio[f"wire_{side}{group}"] * unit[side] for group in range(GROUPS)] for side in "pn"],
        offset_v={mode: offsets[name] * DECK_LSB_V for mode, name in
                  ((0.0, "offset_cm0_lsb"), (0.25, "offset_cm250_lsb"), (0.5, "offset_cm500_lsb"))},
        noise_v_rms=runs["comparator_noise"]["noise_lsb"] * DECK_LSB_V,
        ktc=True,
        driver_charge={name: runs["driver3_charge"][f"extra_{name}_fc"] * 1e-15 for name in TRANSITIONS},
        kick_charge=runs["comparator_kickback"]["kick_comparison_fc"] * 1e-15 / KICK_UNITS_AT_VREF,
    )


def params_json(params):
    return json.dumps(dataclasses.asdict(params), indent=1)


def agreement(model_codes, model_energies, codes, energies):
    """Largest code difference in LSB and largest energy difference in % of the transistors' figure."""
    if not (len(model_codes) == len(codes) == len(model_energies) == len(energies) == CONVERSIONS):
        raise BenchError(f"agreement needs {CONVERSIONS} conversions from both sides")
    if any(energy <= 0 for energy in energies):
        raise BenchError("a transistor conversion drew no reference energy")
    code_error = max(abs(a - b) for a, b in zip(model_codes, codes))
    energy_error = max(abs(a - b) / b * 100 for a, b in zip(model_energies, energies))
    return code_error, energy_error


class Corner:
    """The corner's environment as signoff sets it for a command bench."""

    def __init__(self, env):
        try:
            self.root = Path(env["SIGNOFF_DIR"])
            self.header, self.netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
            self.temperature = float(env["SIGNOFF_TEMP"])
            self.vref, self.vcm = float(env["SIGNOFF_VREF"]), float(env["SIGNOFF_VCM"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"the corner's environment is incomplete ({error})") from error
        # rows that name no range (dnl_rms, inl_rms, reference_energy) are fast-range figures
        self.notes = []
        if "SIGNOFF_FAST" not in env:
            self.notes.append("no range given, so the fast range is modelled")
        given = env.get("SIGNOFF_FAST", "1")
        try:
            fast = float(given)
        except ValueError:
            fast = None
        if fast not in (0.0, 1.0):
            raise BenchError(f"SIGNOFF_FAST is {given!r}, not 0 or 1")
        self.fast = int(fast)
        # signoff sets a seed only for a mismatch sample
        self.sample = bool(env.get("SIGNOFF_SEED", "").strip())

    def simulate(self, bench, folder, figures, first=(), post=None):
        return simulate(bench, self.root / folder, self.header, self.netlist, self.fast, figures, first, post)

    def params(self, first=()):
        """Block runs of one array at this corner and range, as model parameters."""
        runs = {bench: self.simulate(bench, bench, figures) for bench, figures in BLOCKS.items()}
        runs.update({bench: self.simulate(bench, bench, figures, first) for bench, figures in ARRAY_BLOCKS.items()})
        params = block_params(runs, self.temperature, self.vref, self.vcm)
        (self.root / "params.json").write_text(params_json(params))
        return params, runs

    def transient(self, first=()):
        """The nine-conversion deck and its post script; every figure that the post script printed."""
        convert = self.simulate("convert", "convert", CONVERT_FIGURES, first, post="benches/convert_post.py")
        return convert, (self.root / "convert" / "post.log").read_text()


NOTES = [
    "the comparator noise in every model figure is an estimate from .noise",
    "the model leaves out the comparator's threshold shift with the groups' levels, which bench "
    "comparator_threshold measures in the core (row core_kick_threshold)",
]


def model_lines(params):
    """The model's figures, with the drawn array's systematic linearity without unit mismatch."""
    lines = [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}"
             for name, value in falsar.figures(params)]
    systematic = falsar.linearity(dataclasses.replace(params, unit_sigma=0.0), arrays=1)
    lines += [f"dnl_systematic_lsb = {systematic['dnl']:.4f}", f"inl_systematic_lsb = {systematic['inl']:.4f}"]
    return lines


def run_model(corner):
    params, _ = corner.params()
    return corner.notes + NOTES + model_lines(params)


def run_convert(corner):
    """The extracted array's transient at this corner and range, and the model's agreement with it."""
    if corner.sample:
        convert, printed = corner.transient()
        return [printed.strip(), "the model's agreement is not computed for a mismatch sample"]
    params, _ = corner.params()
    convert, printed = corner.transient()
    shown, (code_error, energy_error) = compare("extracted", params, convert, corner.vref)
    return [printed.strip(), *NOTES, *shown,
            f"model_code_error_lsb = {code_error:.0f}", f"model_energy_error_pct = {energy_error:.2f}"]


def run_agreement(corner):
    """The schematic array's transient beside the model, for the energy row on schematic transistors."""
    first = (SCHEMATIC_ARRAY,)
    params, runs = corner.params(first)
    convert, _ = corner.transient(first)
    shown, (code_error, energy_error) = compare("schematic", params, convert, corner.vref)
    cp = transient_cp(convert, params)
    return [*NOTES, *shown,
            f"cp_p_ff = {runs['cdac_cp']['cp_p_ff']:.2f}", f"cp_n_ff = {runs['cdac_cp']['cp_n_ff']:.2f}",
            f"transient_cp_ff = {cp:.2f}",
            f"code_error_lsb = {code_error:.0f}", f"energy_error_pct = {energy_error:.2f}"]


def transient_cp(convert, params):
    """Top-plate parasitic a side that the transient's own first DAC step implies (fF)."""
    alpha = convert["alpha"]
    if not 0 < alpha < 1:
        raise BenchError(f"the transient's alpha is {alpha}")
    switched = float(falsar.array_caps(params).sum(axis=-1).mean()) * params.cu
    return switched * (1 / alpha - 1) * 1e15


MODES = {"model": run_model, "convert": run_convert, "agreement": run_agreement}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in MODES:
        print(f"usage: bench.py {{{'|'.join(MODES)}}}", file=sys.stderr)
        return 2
    try:
        lines = MODES[argv[0]](Corner(os.environ))
    except BenchError as error:
        print(f"{argv[0]} bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def compare(array, params, convert, vref):
    """Report lines of one array's transient beside the model, and its code and energy errors."""
    numbers = range(1, CONVERSIONS + 1)
    inputs = [convert[f"input_{number}"] for number in numbers]
    if any(abs(given - wanted * vref) > 1e-4 for given, wanted in zip(inputs, falsar.TEST_INPUTS)):
        raise BenchError(f"the transient's inputs {inputs} are not the model's {falsar.TEST_INPUTS}")
    codes = [convert[f"code_{number}"] for number in numbers]
    # the convert bench divides by a plain cap_cmim unit, the model by the array's switched unit
    scale = convert["cu_ff"] * 1e-15 / params.cu
    energies = [convert[f"vref_energy_{number}"] * scale for number in numbers]
    model_codes, model_energies = falsar.test_inputs(params)
    found = agreement(list(model_codes), list(model_energies), codes, energies)
    lines = [f"transient_cpu_s_{array} = {convert['cpu_s']:.1f}"]
    for number, values in zip(numbers, zip(codes, model_codes, energies, model_energies)):
        lines += [f"{array}_{name}_{number} = {value:.3f}"
                  for name, value in zip(("code", "model_code", "energy", "model_energy"), values)]
    lines += [f"{array}_code_error_lsb = {found[0]:.0f}", f"{array}_energy_error_pct = {found[1]:.2f}"]
    return lines, found


if __name__ == "__main__":
    sys.exit(main())
