# Output duty cycle bench
import pathlib
import re
import sys

import numpy as np

from benches import blocks, measure, modelfit, search, spice, spur
from benches.sources import bits
from model import loop

SEEDS = 30
# Seed k draws its offsets from numpy's default Generator seeded with (MISMATCH_SEED, k),
# one standard normal a device in the order of MISMATCH_INSTANCES and of the devices in
# each subcircuit, scaled by sigma_vt1 / sqrt(nfin).
MISMATCH_SEED = 3750
MISMATCH_INSTANCES = (("xring", "maistep_ring"), ("xrestore_out", "maistep_restore"),
                      ("xbuffer", "maistep_buffer"), ("xrestore_count", "maistep_restore"))
# A large offset on one device must move the duty, which shows that delvtrand reaches it
CHECK_DEVICE = "n.xbuffer.nmn1"
CHECK_OFFSET = 0.1
CHECK_MOVE_PCT = 0.2
# Steps of 4 ps stalled with "timestep too small" at ff_cold, at a band bit's kit buffer input
# with trap, damped trap (xmu = 0.45) and gear, and at the band line itself once it was held
# through a resistor, so the step is 3 ps
STEP = 3e-12
LOAD = 10e-15
# Tie the bank's floating plates to ground through 1 Tohm, because one seed at ff_cold found
# no operating point without it; the duty cycles of the other runs moved by 1e-5 %
OPTIONS = "klu method=trap rshunt=1e12"

# Settling run without offsets, read over its last window
HOLD_FRACTION = 0.46
SETTLE_STOP = 60e-9
SETTLE_WINDOW = 15e-9

# Runs of the seeds: start-up, then a window whose halves must agree within SETTLED_PCT
STOP = 30e-9
SKIP = 14e-9
MIN_CYCLES = 20
SETTLED_PCT = 0.2
FREQUENCY_TOLERANCE = 0.01
PERIOD_SPREAD = 0.1


class DutyError(Exception):
    pass


def log(text):
    sys.stderr.write(f"duty: {text}\n")
    sys.stderr.flush()


# Duty cycle

def duty_cycle(time, value, level, start, stop=np.inf):
    """Time above level over whole periods from start to stop, in %, and the mean period.

    Each period runs from one rising crossing to the next and must hold exactly one fall,
    and no period may differ from the median by more than PERIOD_SPREAD.
    """
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    falls = measure.crossings(time, value, level, "fall")
    if rises.size < 2:
        raise DutyError(f"fewer than two rising edges after {start * 1e9:.3f} ns")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(np.searchsorted(rises, falls) != np.arange(1, rises.size)):
        raise DutyError(f"{falls.size} falls in {rises.size - 1} periods: not one fall a period")
    periods = np.diff(rises)
    if np.max(np.abs(periods / np.median(periods) - 1)) > PERIOD_SPREAD:
        raise DutyError(f"periods from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps: a glitch")
    high = np.sum(falls - rises[:-1])
    span = rises[-1] - rises[0]
    return float(100 * high / span), float(span / (rises.size - 1))


def spread(values):
    """Lowest, highest and their distance from 50 % at the worse end."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DutyError("no finite duty cycles")
    low, high = float(values.min()), float(values.max())
    return low, high, max(50 - low, high - 50)


# Mismatch draw

def mismatch_devices(netlist, instances=MISMATCH_INSTANCES):
    """(device name, nfin) of every device in the given instances, as ngspice names them."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise DutyError(f"cannot read {netlist}: {error}") from error
    devices = []
    for instance, cell in instances:
        block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.S | re.M | re.I)
        if block is None:
            raise DutyError(f"no subcircuit {cell} in {netlist}")
        found = 0
        for line in block.group(0).splitlines():
            if not re.match(r"N\w*\s", line, re.I):
                continue
            match = re.search(r"\bnfin\s*=\s*(\d+)", line, re.I)
            if match is None:
                raise DutyError(f"{cell}: no nfin in '{line.strip()}'")
            devices.append((f"n.{instance}.{line.split()[0].lower()}", int(match.group(1))))
            found += 1
        if found == 0:
            raise DutyError(f"{cell} holds no device")
    return devices


def draw_offsets(devices, sigma_vt1, seed, base=MISMATCH_SEED):
    """Threshold offset of each device for one seed, sigma_vt1 / sqrt(nfin) each."""
    if not sigma_vt1 > 0:
        raise DutyError("sigma_vt1 must be positive")
    generator = np.random.default_rng((base, seed))
    normal = generator.standard_normal(len(devices))
    return [(name, float(sigma_vt1 / np.sqrt(nfin) * value)) for (name, nfin), value in zip(devices, normal)]


# Transistor runs

def duty_deck(corner, lock, hold, runs, stop, saves=("v(clk_out)",)):
    """Ring, restorers and buffer at the lock point, one transient a run.

    runs is a list of (name, [(device, delvtrand)]); each run sets its offsets and the
    next one resets them to zero. Every run starts from its operating point with ring_out
    held at hold.
    """
    body = "\n".join([
        spur.held(bits("band", lock["band"], 5), corner.vdd),
        # The regulator's 1.8 nF holds vring steady at 3.75 GHz, so the ring runs from a
        # fixed supply at the lock point's vring
        f"Vring vring 0 DC {lock['vring']:.6f}",
        "Xring vring 0 vdd band0 band1 band2 band3 band4 ring_out maistep_ring",
        "Xrestore_out vdd 0 ring_out clk_full maistep_restore",
        "Xbuffer vdd 0 clk_full clk_out maistep_buffer",
        f"Clane clk_out 0 {LOAD:.3e}",
        "Xrestore_count vdd 0 ring_out count_clk maistep_restore",
        # Hold ring_out below the switching point for the operating point only, which kicks
        # the ring at the start. From uic, as in the bank runs, the restorer's self-bias takes
        # about 70 ns to reach its trip point; from the operating point it starts there,
        # with each seed's offsets, and hold sets the coupling capacitor's charge.
        f".ic v(ring_out)={hold:.6f}",
    ])
    control = ["save " + " ".join(saves)]
    previous = []
    for name, offsets in runs:
        control += [f"alter @{device}[delvtrand] = 0" for device, _ in previous]
        control += [f"alter @{device}[delvtrand] = {value:.6e}" for device, value in offsets]
        if offsets:
            device, _ = offsets[0]
            control.append(f"print @{device}[delvtrand] > {name}_parameter.txt")
        control += [f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", f"wrdata {name}.txt " + " ".join(saves),
                    "destroy all"]
        previous = offsets
    return blocks.deck(corner, f"Duty cycle, band {lock['band']}, {len(runs)} runs", body, "", control, OPTIONS)


def read_wave(folder, name, stop, saves=("v(clk_out)",)):
    wave = measure.read_wrdata(folder / f"{name}.txt", list(saves))
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise DutyError(f"{name}: the run stopped at {wave['time'][-1] * 1e9:.3f} ns")
    return wave


def mean_over(time, value, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise DutyError(f"no points from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def hold_level(corner, lock):
    """ring_out level for the operating point that starts the restorer's bias where it settles.

    One long run without offsets gives the restorer's trip point at the operating point,
    and the settled means of its bias and of ring_out. The coupling capacitor is far larger
    than the bias node's other load, so holding ring_out below its running mean by the
    bias's rise from the trip point starts the bias at its settled mean.
    """
    local = blocks.workspace(corner, "duty_settle")
    first = HOLD_FRACTION * lock["vring"]
    saves = ("v(clk_out)", "v(ring_out)", "v(xrestore_out.bias)")
    log(f"run: settling without offsets, {SETTLE_STOP * 1e9:.0f} ns, ring_out held at {first * 1e3:.1f} mV")
    blocks.simulate(duty_deck(local, lock, first, [("settle", [])], SETTLE_STOP, saves), local.folder, "settle")
    wave = read_wave(local.folder, "settle", SETTLE_STOP, saves)
    time = wave["time"]
    level = corner.vdd / 2
    rises = measure.crossings(time, wave["v(clk_out)"], level, "rise")
    rises = rises[rises > SETTLE_STOP - SETTLE_WINDOW]
    if rises.size < MIN_CYCLES:
        raise DutyError(f"settle: {rises.size} rising edges in the last {SETTLE_WINDOW * 1e9:.0f} ns")
    start, stop = rises[0], rises[-1]
    trip = float(wave["v(xrestore_out.bias)"][0])
    bias = mean_over(time, wave["v(xrestore_out.bias)"], start, stop)
    ring = mean_over(time, wave["v(ring_out)"], start, stop)
    settled, _ = duty_cycle(time, wave["v(clk_out)"], level, start)
    hold = ring - (bias - trip)
    log(f"settle: trip point {trip * 1e3:.2f} mV, settled bias {bias * 1e3:.2f} mV, ring_out mean "
        f"{ring * 1e3:.2f} mV, duty {settled:.3f} %; ring_out held at {hold * 1e3:.2f} mV from here on")
    return hold, settled


def duty_runs(corner, lock):
    sigma = modelfit.corner_scale("sigma_vt1")
    devices = mismatch_devices(corner.netlist)
    log(f"{len(devices)} devices, sigma_vt1 {sigma * 1e3:.1f} mV, seeds drawn from ({MISMATCH_SEED}, k)")
    if CHECK_DEVICE not in dict(devices):
        raise DutyError(f"no device {CHECK_DEVICE} to check")
    hold, settled = hold_level(corner, lock)

    runs = [("nominal", []), ("check", [(CHECK_DEVICE, CHECK_OFFSET)])]
    runs += [(f"seed{seed:02d}", draw_offsets(devices, sigma, seed)) for seed in range(SEEDS)]
    local = blocks.workspace(corner, "duty")
    log(f"run: {len(runs)} transients of {STOP * 1e9:.0f} ns, band {lock['band']}, vring {lock['vring'] * 1e3:.3f} mV")
    blocks.simulate(duty_deck(local, lock, hold, runs, STOP), local.folder, "duty")

    # Check every run for a settled start and the ring's frequency
    level = corner.vdd / 2
    target = lock["divide"] * search.REFERENCE_HZ
    results = {}
    for name, _ in runs:
        wave = read_wave(local.folder, name, STOP)
        try:
            duty, period = duty_cycle(wave["time"], wave["v(clk_out)"], level, SKIP)
            early, _ = duty_cycle(wave["time"], wave["v(clk_out)"], level, SKIP, (SKIP + STOP) / 2)
            late, _ = duty_cycle(wave["time"], wave["v(clk_out)"], level, (SKIP + STOP) / 2)
        except DutyError as error:
            raise DutyError(f"{name}: {error}") from error
        if (STOP - SKIP) / period < MIN_CYCLES:
            raise DutyError(f"{name}: {(STOP - SKIP) / period:.0f} cycles after the start-up, {MIN_CYCLES} needed")
        if abs(late - early) > SETTLED_PCT:
            raise DutyError(f"{name}: the duty still moves, {early:.3f} % then {late:.3f} %")
        if abs(period * target - 1) > FREQUENCY_TOLERANCE:
            raise DutyError(f"{name}: the ring runs at {1e-9 / period:.4f} GHz, not {target / 1e9:.2f} GHz "
                            f"within {100 * FREQUENCY_TOLERANCE:.0f} %")
        results[name] = duty, 1 / period, late - early
    nominal = results["nominal"][0]
    log(f"nominal {nominal:.3f} % at {results['nominal'][1] / 1e9:.4f} GHz, against {settled:.3f} % after the long "
        f"settling run")
    if abs(nominal - settled) > SETTLED_PCT:
        raise DutyError(f"the nominal run reads {nominal:.3f} %, the settled run {settled:.3f} %")

    # Check that the offset reached the device and moved the duty
    applied = blocks.read_print(local.folder / "check_parameter.txt", [f"@{CHECK_DEVICE}[delvtrand]"])
    applied = applied[f"@{CHECK_DEVICE}[delvtrand]"]
    move = results["check"][0] - nominal
    log(f"{CHECK_DEVICE} at delvtrand {applied * 1e3:.1f} mV gives {results['check'][0]:.3f} % ({move:+.3f} %)")
    if abs(applied - CHECK_OFFSET) > 1e-9:
        raise DutyError(f"{CHECK_DEVICE} reads delvtrand {applied:.4g}, {CHECK_OFFSET} was set")
    if abs(move) < CHECK_MOVE_PCT:
        raise DutyError(f"{CHECK_OFFSET * 1e3:.0f} mV on {CHECK_DEVICE} moved the duty by only {move:+.3f} %")

    duties = []
    for name, offsets in runs[2:]:
        device, value = offsets[0]
        key = f"@{device}[delvtrand]"
        applied = blocks.read_print(local.folder / f"{name}_parameter.txt", [key])[key]
        if abs(applied - value) > 1e-9:
            raise DutyError(f"{name}: {device} reads delvtrand {applied:.6g}, {value:.6g} was drawn")
        duty, frequency, drift = results[name]
        log(f"{name}: {duty:.3f} % at {frequency / 1e9:.4f} GHz, second half {drift:+.3f} % from the first")
        duties.append(duty)
    return duties


def main():
    try:
        spur.one_run_at_a_time()
        corner = spice.Corner()
        log(f"corner {corner.name}, N = {spur.DIVIDE}")
        started = blocks.child_seconds()
        lock = spur.lock_point(corner)
        log(f"lock point: {blocks.child_seconds() - started:.1f} s of CPU")
        started = blocks.child_seconds()
        duties = duty_runs(corner, lock)
        log(f"seeds: {blocks.child_seconds() - started:.1f} s of CPU")
        low, high, worst = spread(duties)
    except (spice.SimulationError, measure.MeasureError, blocks.FitError, loop.LoopError, search.SearchError,
            spur.SpurError, DutyError) as error:
        print(f"duty: error: {error}", file=sys.stderr)
        return 1
    log(f"{len(duties)} seeds: {low:.3f} to {high:.3f} %, mean {np.mean(duties):.3f} %, sigma "
        f"{np.std(duties, ddof=1):.3f} %, worst {worst:.3f} % from 50 %")
    for duty in duties:
        print(f"duty_pct = {duty:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
