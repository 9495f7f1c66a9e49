# Lock from enable in the model
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import icarus, measure, model, modelfit  # noqa: E402
from benches.sources import REFERENCE_HZ  # noqa: E402

ERRORS = (model.ModelError, measure.MeasureError, icarus.IcarusError, OSError)


def log(text):
    sys.stderr.write(f"lock_plot: {text}\n")
    sys.stderr.flush()


def output_frequency(fb_edges, divide):
    """Output frequency (Hz) over each feedback period, at the edge that ends it."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise measure.MeasureError("fewer than two feedback edges")
    periods = np.diff(fb_edges)
    if np.any(periods <= 0):
        raise measure.MeasureError("the feedback edges are not in time order")
    return fb_edges[1:], divide / periods


def same_run(rerun, bench):
    """Fail unless the rerun has exactly the reference, feedback and lock edges of the bench's own run."""
    for kind in ("ref", "fb", "lock"):
        if not np.array_equal(rerun[kind], bench[kind]):
            raise model.ModelError(f"the {kind} edges differ from the model bench's own lock run, so the fit, "
                                   "the logic or the models changed since that run")


def draw(edges, steps, lock_s, divide, output, caption):
    start = edges["enable"]
    times, bands = steps
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.4), dpi=100)

    # Band search
    shown = np.append(times, edges["ref"][-1])
    axes[0].step((shown - start) * 1e6, np.append(bands, bands[-1]), where="post", linewidth=1.0)
    for time, band in zip(times, bands):
        axes[0].annotate(str(band), (max(time - start, 0) * 1e6, band), xytext=(2, 2), textcoords="offset points",
                         fontsize=7)
    axes[0].set(ylabel="band code", ylim=(-1, 32), yticks=(0, 8, 16, 24, 31))

    # Output frequency from the feedback periods
    fb_times, frequency = output_frequency(edges["fb"], divide)
    axes[1].plot((fb_times - start) * 1e6, frequency / 1e9, ".-", markersize=1.5, linewidth=0.6)
    axes[1].axhline(divide * REFERENCE_HZ / 1e9, color="red", linewidth=0.6, linestyle="--")
    axes[1].set(ylabel="output (GHz)")

    # Phase error once the divider runs
    error_times, errors = measure.phase_errors(edges["ref"], edges["fb"])
    axes[2].plot((error_times - start) * 1e6, errors * 1e12, ".-", markersize=1.5, linewidth=0.6)
    axes[2].set_yscale("symlog", linthresh=10)
    for level in (-10, 10):
        axes[2].axhline(level, color="grey", linewidth=0.5)
    axes[2].set(ylabel="fb - ref (ps)", xlabel="time from enable (us)")

    # Mark the lock time and the logic's lock flag
    locked = (edges["reg_en"] + lock_s - start) * 1e6
    for axis in axes:
        axis.axvline(locked, color="green", linewidth=0.8)
        if edges["lock"].size:
            axis.axvline((edges["lock"][0] - start) * 1e6, color="purple", linewidth=0.8, linestyle=":")
        axis.grid(color="grey", linewidth=0.3)
    axes[0].annotate(f"within 10 ps, {lock_s * 1e6:.3f} us after reg_en", (locked, 24), xytext=(4, 0),
                     textcoords="offset points", fontsize=7, color="green")
    if edges["lock"].size:
        axes[0].annotate("lock asserted", ((edges["lock"][0] - start) * 1e6, 28), xytext=(4, 0),
                         textcoords="offset points", fontsize=7, color="purple")
    axes[2].set_xlim(-0.1, min((edges["ref"][-1] - start) * 1e6, 1.8 * locked))
    axes[0].set_title(f"Lock from enable at N = {divide}, model", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band search and settling of the model's lock run")
    parser.add_argument("run", type=pathlib.Path, help="model bench folder at one corner, with model_fit.txt")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--divide", type=int, default=15)
    parser.add_argument("--work", type=pathlib.Path, help="folder for the rerun (default: build/lock_plot_CORNER)")
    args = parser.parse_args(argv)
    corner = args.run.resolve().name
    work = args.work or pathlib.Path("build") / f"lock_plot_{corner}"
    fit_path = args.run / "model_fit.txt"

    try:
        # Rerun the lock from the bench's fit
        log(f"running the lock at N = {args.divide} from {fit_path}")
        result = model.lock_run(work, fit_path, args.divide, modelfit.LOCK_STOP)
        edges = model.read_edges(work / "lock.edges")
        times, bands = edges["search"]
        if times.size == 0:
            raise model.ModelError(f"{work / 'lock.edges'} has no search lines")
        if bands[-1] != result["band"]:
            raise model.ModelError(f"the last band step is {bands[-1]}, the band register reads {result['band']}")
        log(f"{times.size} band steps, {' '.join(str(band) for band in bands)}")

        # Compare with the bench's own run
        bench_path = args.run / f"lock_n{args.divide}" / "lock.edges"
        if bench_path.is_file():
            same_run(edges, model.read_edges(bench_path))
            log(f"edges match {bench_path}")
        else:
            log(f"no {bench_path} to compare with")

        lock_s = measure.lock_time(edges["reg_en"], edges["ref"], edges["fb"], modelfit.LOCK_TOLERANCE,
                                   modelfit.LOCK_HOLD)
        log(f"lock in {lock_s * 1e6:.3f} us from reg_en, band {result['band']}, code {result['icp']}")
        caption = (f"Generated by benches/lock_plot.py from the model (not transistors), rerun with the fit of "
                   f"the model bench run {args.run} ({corner}), N = {args.divide}.")
        args.output.parent.mkdir(parents=True, exist_ok=True)
        draw(edges, (times, bands), lock_s, args.divide, args.output, caption)
    except ERRORS as error:
        log(f"error: {error}")
        return 1
    log(f"wrote {args.output} ({args.output.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
