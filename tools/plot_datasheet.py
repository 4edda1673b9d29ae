#!/usr/bin/env python3
"""The datasheet's curves, from the model with the parameters of one convert bench run (extracted array)."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import falsar  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 90
SWEEP_POINTS = 20000
VALUE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_values(log):
    return {name: float(value) for name, value in VALUE.findall(Path(log).read_text())}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def code_error(params, values, path):
    """Code less a least-squares line through the model's codes, against the input, noise off.

    The transistors' codes of the eight inputs are set against the same line, so that the plot
    shows where they leave the model.
    """
    alpha = float(np.mean(falsar.alphas(params)))
    inputs = np.linspace(-alpha, alpha, SWEEP_POINTS) * params.vref
    codes = falsar.convert(inputs, params, noise=False)["codes"]
    inside = (codes > 0) & (codes < falsar.CODES - 1)
    slope, intercept = np.polyfit(inputs[inside], codes[inside], 1)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(inputs[inside], codes[inside] - (slope * inputs[inside] + intercept), lw=0.4, color="tab:blue",
              label="model")
    measured = np.array([values[f"extracted_code_{n}"] for n in range(1, 9)])
    tested = np.array(falsar.TEST_INPUTS) * params.vref
    axes.plot(tested, measured - (slope * tested + intercept), "o", color="tab:red", ms=4,
              label="transistors, extracted array")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code error (LSB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def energy_by_code(params, path):
    energy = falsar.code_energies(params)
    codes = np.arange(falsar.CODES)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, energy["total"], lw=0.6, label="whole conversion")
    axes.plot(codes, energy["return"], lw=0.6, label="return to track (cycle 15)")
    axes.plot(codes, energy["bits"], lw=0.6, label="bit cycles")
    axes.axhline(16, color="black", ls="--", lw=0.8, label="specification limit")
    axes.set_xlabel("code")
    axes.set_ylabel("VREF energy (C·VREF²)")
    axes.set_xlim(0, falsar.CODES - 1)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def linearity(params, path):
    caps = falsar.draw_arrays(falsar.MISMATCH_ARRAYS, params.unit_sigma)
    errors = falsar.linearity_errors(falsar.transitions(params, caps))
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("dnl", "DNL"), ("inl", "INL, least-squares line")):
        rms = np.sqrt(np.mean(np.square(errors[name]), axis=0))
        axes.plot(np.arange(1, len(rms) + 1), rms, lw=0.5, label=label)
    axes.set_xlabel("code")
    axes.set_ylabel(f"rms over {falsar.MISMATCH_ARRAYS} arrays (LSB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def spectrum(params, path):
    samples, cycles = falsar.SINE_SAMPLES, falsar.SINE_CYCLES
    amplitude = 10 ** (-1 / 20) * params.vref * float(np.mean(falsar.alphas(params)))
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    codes = falsar.convert(amplitude * np.sin(phase), params)["codes"].astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (falsar.CODES / 2 * samples / 2) ** 2
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.arange(len(power)) / samples
    axes.plot(bins[1:], 10 * np.log10(power[1:] / full_scale), lw=0.5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dBFS")
    axes.set_title(f"-1 dBFS, {samples} samples, SNDR {falsar.sndr(params):.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a convert bench run folder, holding command.log and params.json")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        params = falsar.read_params(run / "params.json")
        values = run_values(run / "command.log")
    except (falsar.ParamsError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    missing = [n for n in range(1, 9) if f"extracted_code_{n}" not in values]
    if missing:
        print(f"plot_datasheet: {run / 'command.log'} has no extracted codes {missing}", file=sys.stderr)
        return 1
    code_error(params, values, out / "code_error.png")
    energy_by_code(params, out / "energy_by_code.png")
    linearity(params, out / "linearity.png")
    spectrum(params, out / "spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
