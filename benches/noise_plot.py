# Phase noise plot of the noise budget
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import budget  # noqa: E402

COLOURS = {"ring": "tab:blue", "regulator": "tab:orange", "resistor": "tab:green", "pump": "tab:red",
           "total": "black"}


def phase_noise_plot(spectra_path, output, run):
    try:
        note, spectra = budget.read_spectra(spectra_path)
    except budget.BudgetError as error:
        raise SystemExit(f"noise_plot: {error}")
    missing = [name for name in (*budget.SOURCES, "total") if name not in spectra]
    if missing:
        raise SystemExit(f"noise_plot: {spectra_path} has no column " + ", ".join(missing))
    print(f"noise_plot: read {spectra_path} ({note})")

    # Draw L(f) = S_phi / 2 of each source and the sum
    frequency = spectra["frequency"]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name in (*budget.SOURCES, "total"):
        density = np.maximum(spectra[name], 1e-30) / 2
        axes.semilogx(frequency, 10 * np.log10(density), color=COLOURS[name],
                      linewidth=2 if name == "total" else 1.2, label=name)
    axes.set(xlabel="offset frequency (Hz)", ylabel="output phase noise L(f) (dBc/Hz)",
             title=f"Output phase noise at 3.75 GHz by source, estimate\n{run}")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.text(0.01, 0.01, "Estimate from the noise budget (benches/budget.py): impulse sensitivity and .noise "
                "of the schematic, carried through the loop model.\nEvery .noise run uses BSIM-CMG's default noise "
                "coefficients, because the ASAP7 model cards set none.", fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output)
    print(f"noise_plot: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maistep phase noise plot")
    parser.add_argument("run", type=pathlib.Path, help="run folder of the budget bench at one corner")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    phase_noise_plot(args.run / "budget_noise.txt", args.output, f"run {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
