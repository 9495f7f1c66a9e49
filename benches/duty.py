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

# Settling run without offsets, read over its last window, whose last point starts every seed
HOLD_FRACTION = 0.46
SETTLE_STOP = 60e-9
SETTLE_WINDOW = 15e-9
SUPPLY_NODES = ("vdd", "vdd_logic", "vring")

# Bias kicks: each probe takes the restorer's pull on its bias over whole cycles and kicks
# the bias by the charge that cancels it. The first kick takes BIAS_GAIN of charge a volt of
# pull, the second the seed's own gain from its response to the first.
KICKS = 2
KICK_START = 0.1e-9
KICK_CYCLES = 3
KICK_MARGIN = 0.05e-9
KICK_GAP = 0.12e-9
KICK_DELAY = 10e-12
KICK_EDGE = 10e-12
KICK_WIDTH = 60e-12
# BIAS_GAIN is the bias node's capacitance over one minus the slope of the slicer's mean
# output, and BIAS_TAU is that times Rf, both at cscale and rscale 1. They were read from the
# seeds' responses to their first kicks at the three corners and agree within 2 %.
BIAS_GAIN = 5.25e-14
BIAS_TAU = 10.5e-9
SECANT_FLOOR = 0.5e-3
GAIN_RANGE = (0.5, 1.5)
# A probe's pull read back from the waveform must match the one ngspice used within 2 uV
# plus 0.05 %, the spread of the two interpolations
PULL_TOLERANCE = (2e-6, 5e-4)
EDGE_TOLERANCE = 1e-12
# The pull left over the window moves the bias by about half of it, and the duty by
# about 0.1 % a mV of bias
RESIDUAL_PULL = 0.2e-3

# Measured window after the last kick, whose halves must agree within SETTLED_PCT
WINDOW = 6.4e-9
MIN_CYCLES = 20
SETTLED_PCT = 0.2
FREQUENCY_TOLERANCE = 0.01
PERIOD_SPREAD = 0.1
SAVES = ("v(clk_out)", "v(xrestore_out.mid)", "v(pull)")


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

def kick_schedule(period):
    """(probe start, stop) of each kick, then the start and stop of the measured window.

    Each probe takes KICK_CYCLES whole cycles from the first rising edge after its start, so
    it ends before the stop even at a period 1 % long. The kick follows the stop.
    """
    probes = []
    start = KICK_START
    for _ in range(KICKS):
        stop = start + (KICK_CYCLES + 1) * period + KICK_MARGIN
        probes.append((start, stop))
        start = stop + KICK_GAP
    return probes, start, start + WINDOW


def circuit_lines(lock, vdd):
    return [
        spur.held(bits("band", lock["band"], 5), vdd),
        # The regulator's 1.8 nF holds vring steady at 3.75 GHz, so the ring runs from a
        # fixed supply at the lock point's vring
        f"Vring vring 0 DC {lock['vring']:.6f}",
        "Xring vring 0 vdd band0 band1 band2 band3 band4 ring_out maistep_ring",
        "Xrestore_out vdd 0 ring_out clk_full maistep_restore",
        "Xbuffer vdd 0 clk_full clk_out maistep_buffer",
        f"Clane clk_out 0 {LOAD:.3e}",
        "Xrestore_count vdd 0 ring_out count_clk maistep_restore",
    ]


def settle_deck(corner, lock, hold, stop, window):
    """Ring, restorers and buffer without offsets, from an operating point with ring_out held at hold.

    Every node is written over the last window, whose last point starts the seeds.
    """
    body = "\n".join(circuit_lines(lock, corner.vdd) + [
        # Hold ring_out below the switching point for the operating point only, which kicks
        # the ring at the start and sets the coupling capacitor's charge. From uic, as in the
        # bank runs, the restorer's self-bias takes about 70 ns to reach its trip point.
        f".ic v(ring_out)={hold:.6f}",
    ])
    control = ["save all", f"tran {STEP:.3e} {stop:.6e} {stop - window:.6e} {STEP:.3e}", "wrdata settle.txt all"]
    return blocks.deck(corner, f"Duty cycle settling run, band {lock['band']}", body, "", control, OPTIONS)


def kick_lines(index, probe, level, tau, previous=None):
    """Probe the pull on the bias over whole cycles, then kick the bias by the charge that cancels it."""
    start, stop = probe
    lines = [
        f"meas tran edge_a{index} when v(xrestore_out.mid)={level:.4f} rise=1 td={start:.6e}",
        f"meas tran edge_b{index} when v(xrestore_out.mid)={level:.4f} rise={KICK_CYCLES + 1} td={start:.6e}",
        f"meas tran sum_a{index} find v(pull) at=$&edge_a{index}",
        f"meas tran sum_b{index} find v(pull) at=$&edge_b{index}",
        f"let pull{index} = (sum_b{index} - sum_a{index}) / (edge_b{index} - edge_a{index})",
    ]
    if previous is not None:
        # Take the seed's own gain from its response to the last kick, net of the decay
        # between the two probes, where that kick was large enough to show it
        decay = np.exp((stop - previous[1]) / tau)
        last = index - 1
        lines += [
            f"if abs(pull{last}) gt {SECANT_FLOOR:.3e}",
            f"let gain = charge{last} / (pull{last} - pull{index} * {decay:.6f})",
            "end",
            f"if gain lt {GAIN_RANGE[0]} * first_gain",
            f"let gain = {GAIN_RANGE[0]} * first_gain",
            "end",
            f"if gain gt {GAIN_RANGE[1]} * first_gain",
            f"let gain = {GAIN_RANGE[1]} * first_gain",
            "end",
        ]
    kick = stop + KICK_DELAY
    lines += [
        f"let charge{index} = pull{index} * gain",
        f"let gain{index} = gain",
        f"let kick{index} = charge{index} / {KICK_WIDTH + KICK_EDGE:.6e}",
        f"alter @ikick[pulse] = [ 0 $&kick{index} {kick:.6e} {KICK_EDGE:.3e} {KICK_EDGE:.3e} {KICK_WIDTH:.3e} 1 ]",
    ]
    return lines


def kick_names(kicks=KICKS):
    return [f"{name}{index}" for index in range(kicks) for name in ("edge_a", "edge_b", "pull", "charge", "gain")]


def kick_elements():
    """The kick source and the integral of the restorer's pull on its bias, mean(mid - bias), outside the restorer."""
    return [
        "Ikick 0 xrestore_out.bias PULSE(0 0 1 1e-11 1e-11 6e-11 1)",
        "Gpull 0 pull xrestore_out.mid xrestore_out.bias 1",
        "Cpull pull 0 1",
        "Rpull pull 0 1e15",
        ".ic v(pull)=0",
        # ngspice refuses a stop on time before the last run's end, so the stops read a clock
        "Vclock clock 0 PWL(0 0 1 1e9)",
    ]


def run_control(runs, period, level, gain, tau, saves=SAVES, step=STEP):
    """One transient a run, each with its bias kicks; the kick is zero through the measured window.

    runs is a list of (name, [(device, delvtrand)]); each run sets its offsets and the
    next one resets them to zero.
    """
    probes, _, stop = kick_schedule(period)
    # The stops need the clock saved
    control = ["save " + " ".join(saves) + " v(clock)", f"let first_gain = {gain:.6e}"]
    previous = []
    for name, offsets in runs:
        control += [f"alter @{device}[delvtrand] = 0" for device, _ in previous]
        control += [f"alter @{device}[delvtrand] = {value:.6e}" for device, value in offsets]
        if offsets:
            device, _ = offsets[0]
            control.append(f"print @{device}[delvtrand] > {name}_parameter.txt")
        control += ["alter @ikick[pulse] = [ 0 0 1 1e-11 1e-11 6e-11 1 ]", "let gain = first_gain",
                    f"stop when v(clock) > {probes[0][1] * 1e9:.6f}", f"tran {step:.3e} {stop:.6e} 0 {step:.3e}"]
        for index, probe in enumerate(probes):
            control += kick_lines(index, probe, level, tau, probes[index - 1] if index else None)
            control.append("delete all")
            if index + 1 < len(probes):
                control.append(f"stop when v(clock) > {probes[index + 1][1] * 1e9:.6f}")
            control.append("resume")
        control += [f"wrdata {name}.txt " + " ".join(saves),
                    "print " + " ".join(kick_names()) + f" > {name}_kicks.txt", "destroy all"]
        previous = offsets
    return control


def duty_deck(corner, lock, state, runs, period, rscale=1.0, cscale=1.0):
    """Ring, restorers and buffer at the lock point, one transient a run, each started from state.

    state maps every node to its voltage at the end of the settling run.
    """
    body = "\n".join(circuit_lines(lock, corner.vdd) + [
        ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(state.items())),
        *kick_elements(),
    ])
    control = run_control(runs, period, corner.vdd / 2, BIAS_GAIN * cscale, BIAS_TAU * rscale * cscale)
    return blocks.deck(corner, f"Duty cycle, band {lock['band']}, {len(runs)} runs", body, "", control, OPTIONS)


def read_wave(folder, name, stop, saves=SAVES):
    wave = measure.read_wrdata(folder / f"{name}.txt", list(saves))
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise DutyError(f"{name}: the run stopped at {wave['time'][-1] * 1e9:.3f} ns")
    return wave


def read_state(path):
    """Every node voltage at the last point of an ngspice wrdata file of all vectors.

    Internal device nodes, branch currents and the nodes of sources are left out.
    """
    try:
        voltages = measure.final_voltages(path)
    except measure.MeasureError as error:
        raise DutyError(str(error)) from error
    state = {name: value for name, value in voltages.items()
             if not name.endswith("_source") and name not in SUPPLY_NODES}
    if not {"ring_out", "xrestore_out.bias", "clk_out"} <= set(state):
        raise DutyError(f"{path}: ring_out, xrestore_out.bias or clk_out is missing")
    return state


def pull_over(time, total, start, stop):
    """Mean of the integrated pull between two times."""
    return float((np.interp(stop, time, total) - np.interp(start, time, total)) / (stop - start))


def window_pull(wave, level, start):
    """Pull on the bias over the whole cycles of mid after start."""
    rises = measure.crossings(wave["time"], wave["v(xrestore_out.mid)"], level, "rise")
    rises = rises[rises > start]
    if rises.size < 2:
        raise DutyError(f"fewer than two rising edges of mid after {start * 1e9:.3f} ns")
    return pull_over(wave["time"], wave["v(pull)"], rises[0], rises[-1])


def check_kicks(name, wave, kicks, probes, level):
    """Check each probe against the waveform: whole cycles inside the probe, and the pull that ngspice used."""
    time = wave["time"]
    rises = measure.crossings(time, wave["v(xrestore_out.mid)"], level, "rise")
    for index, (start, stop) in enumerate(probes):
        first, last = kicks[f"edge_a{index}"], kicks[f"edge_b{index}"]
        inside = rises[(rises > start) & (rises < stop)]
        if inside.size < KICK_CYCLES + 1 or abs(inside[0] - first) > EDGE_TOLERANCE \
                or abs(inside[KICK_CYCLES] - last) > EDGE_TOLERANCE:
            raise DutyError(f"{name}: probe {index + 1} is not {KICK_CYCLES} whole cycles from "
                            f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        pull = pull_over(time, wave["v(pull)"], first, last)
        if abs(pull - kicks[f"pull{index}"]) > PULL_TOLERANCE[0] + PULL_TOLERANCE[1] * abs(pull):
            raise DutyError(f"{name}: probe {index + 1} reads a pull of {pull * 1e3:.4f} mV, ngspice used "
                            f"{kicks[f'pull{index}'] * 1e3:.4f} mV")


def settle(corner, lock):
    """Settled duty cycle and node voltages of one long run without offsets."""
    local = blocks.workspace(corner, "duty_settle")
    hold = HOLD_FRACTION * lock["vring"]
    log(f"run: settling without offsets, {SETTLE_STOP * 1e9:.0f} ns, ring_out held at {hold * 1e3:.1f} mV")
    blocks.simulate(settle_deck(local, lock, hold, SETTLE_STOP, SETTLE_WINDOW), local.folder, "settle")
    # A wrdata of all vectors names each node without v()
    wave = read_wave(local.folder, "settle", SETTLE_STOP, ("clk_out",))
    level = corner.vdd / 2
    rises = measure.crossings(wave["time"], wave["clk_out"], level, "rise")
    if rises.size < MIN_CYCLES:
        raise DutyError(f"settle: {rises.size} rising edges in the last {SETTLE_WINDOW * 1e9:.0f} ns")
    settled, _ = duty_cycle(wave["time"], wave["clk_out"], level, rises[0])
    state = read_state(local.folder / "settle.txt")
    log(f"settle: duty {settled:.3f} %, {len(state)} nodes carried into every seed, bias "
        f"{state['xrestore_out.bias'] * 1e3:.2f} mV at the end")
    return state, settled


def duty_runs(corner, lock):
    sigma = modelfit.corner_scale("sigma_vt1")
    devices = mismatch_devices(corner.netlist)
    log(f"{len(devices)} devices, sigma_vt1 {sigma * 1e3:.1f} mV, seeds drawn from ({MISMATCH_SEED}, k)")
    if CHECK_DEVICE not in dict(devices):
        raise DutyError(f"no device {CHECK_DEVICE} to check")
    state, settled = settle(corner, lock)

    runs = [("nominal", []), ("check", [(CHECK_DEVICE, CHECK_OFFSET)])]
    runs += [(f"seed{seed:02d}", draw_offsets(devices, sigma, seed)) for seed in range(SEEDS)]
    target = lock["divide"] * search.REFERENCE_HZ
    probes, skip, stop = kick_schedule(1 / target)
    local = blocks.workspace(corner, "duty")
    log(f"run: {len(runs)} transients of {stop * 1e9:.2f} ns, {KICKS} bias kicks, window from {skip * 1e9:.2f} ns, "
        f"band {lock['band']}, vring {lock['vring'] * 1e3:.3f} mV")
    scales = modelfit.corner_scale("rscale"), modelfit.corner_scale("cscale")
    blocks.simulate(duty_deck(local, lock, state, runs, 1 / target, *scales), local.folder, "duty")

    # Check every run's kicks, its settled window and the ring's frequency
    level = corner.vdd / 2
    results = {}
    for name, _ in runs:
        wave = read_wave(local.folder, name, stop)
        kicks = blocks.read_print(local.folder / f"{name}_kicks.txt", kick_names())
        check_kicks(name, wave, kicks, probes, level)
        time, clock = wave["time"], wave["v(clk_out)"]
        try:
            duty, period = duty_cycle(time, clock, level, skip)
            early, _ = duty_cycle(time, clock, level, skip, (skip + stop) / 2)
            late, _ = duty_cycle(time, clock, level, (skip + stop) / 2)
        except DutyError as error:
            raise DutyError(f"{name}: {error}") from error
        if (stop - skip) / period < MIN_CYCLES:
            raise DutyError(f"{name}: {(stop - skip) / period:.0f} cycles after the kicks, {MIN_CYCLES} needed")
        if abs(late - early) > SETTLED_PCT:
            raise DutyError(f"{name}: the duty still moves, {early:.3f} % then {late:.3f} %")
        if abs(period * target - 1) > FREQUENCY_TOLERANCE:
            raise DutyError(f"{name}: the ring runs at {1e-9 / period:.4f} GHz, not {target / 1e9:.2f} GHz "
                            f"within {100 * FREQUENCY_TOLERANCE:.0f} %")
        residual = window_pull(wave, level, skip)
        if abs(residual) > RESIDUAL_PULL:
            raise DutyError(f"{name}: the bias is still pulled by {residual * 1e3:+.3f} mV over the window")
        pulls = " ".join(f"{kicks[f'pull{index}'] * 1e3:+.3f}" for index in range(KICKS))
        results[name] = duty, 1 / period, late - early, residual, pulls
    nominal = results["nominal"][0]
    log(f"nominal {nominal:.3f} % at {results['nominal'][1] / 1e9:.4f} GHz, against {settled:.3f} % at the end of "
        f"the settling run")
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
        duty, frequency, drift, residual, pulls = results[name]
        log(f"{name}: {duty:.3f} % at {frequency / 1e9:.4f} GHz, second half {drift:+.3f} % from the first, "
            f"pull {pulls} mV at the kicks and {residual * 1e3:+.3f} mV over the window")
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
