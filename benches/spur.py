# Reference spur bench
import pathlib
import sys
import threading

import numpy as np

from benches import blocks, measure, modelfit, search, sources, spice
from benches.sources import EDGE, PERIOD, REFERENCE_HZ, bits, driven, reference
from model import loop

DIVIDE = 15
# The ring must run this close to N x 250 MHz at the lock point, after at most LOCK_STEPS
# corrections of vring
LOCK_TOLERANCE = 0.001
LOCK_STEPS = 3
# Let the truncation error set the step, with chgtol at 1 aC, so the step shrinks to a
# fraction of a ps through every edge and grows to MAX_STEP between them. A fixed grid moved
# the charge a cycle by up to 15 aC at 2 ps and 3 aC at 1 ps as fb moved against it.
FIRST_STEP = 0.5e-12
MAX_STEP = 20e-12
CHARGE_TOLERANCE = 1e-18
# The detector's latches stall the default reltol at their reset, as in the loop bench
RELTOL = 1e-4
# Damp trap, because plain trap stalls at the kit buffers' inputs once the step can grow
XMU = 0.45
# Reference cycles of the run: start-up with the pump off, two trial phases, the search
# steps, then the measured cycles at the phase that holds vctrl steady
FIRST_EDGE = 1e-9
PUMP_ON_CYCLE = 3
TRIAL_A = (6, 8)
TRIAL_B = (9, 11)
TRIAL_PHASES = (-4e-12, 4e-12)
SEARCH_START = 11
# Each search step moves fb, waits SEARCH_SETTLE cycles and takes the charge of the next
# SEARCH_WINDOW. The charge of the cycles just after a move is not yet steady.
SEARCH_STEPS = 4
SEARCH_SETTLE = 2
SEARCH_WINDOW = 2
MEASURED_CYCLES = 4
POINTS_PER_PERIOD = 2000
# Every sideband below the carrier
HARMONICS = range(1, DIVIDE)
# The phase must hold the net charge a cycle within that of this much phase error. A search
# step is kept at half of it, which leaves room for the step grid's scatter of about 3 aC.
PHASE_TOLERANCE = 0.5e-12
SEARCH_ACCEPT = PHASE_TOLERANCE / 2
# Each harmonic of a single measured cycle must agree with the whole window within this
# fraction of the largest harmonic. Changes under the floor are ignored, because the slow
# regulator at ss_hot still settles by a fraction of a uV a cycle, and 1 uV on vring is a
# sideband near -92 dBc at 12 GHz/V.
REPEAT_TOLERANCE = 0.05
REPEAT_FLOOR = 1e-6


class SpurError(Exception):
    pass


def log(text):
    sys.stderr.write(f"spur: {text}\n")
    sys.stderr.flush()


def one_run_at_a_time():
    # Hold the block fits to one ngspice run at once
    blocks.RUNS = threading.BoundedSemaphore(1)


def held(controls, vdd):
    """Each static control bit from its source through the kit buffer's on-resistance."""
    try:
        return "\n".join(sources.held(controls, vdd))
    except ValueError as error:
        raise SpurError(str(error)) from error


# Lock point

def ring_run(corner, band, vring, name):
    """Frequency and supply current of the ring, loaded as in the core, from one bank run at band and vring."""
    local = blocks.workspace(corner, name)
    blocks.simulate(blocks.ring_deck(local, vring, (band,)), local.folder, "ring")
    wave = measure.read_wrdata(local.folder / f"band{band}.txt", ["v(ring_out)", "i(vring)"])
    if wave["time"][-1] < blocks.ring_stop(vring, band) * (1 - 1e-6):
        raise SpurError(f"{name}: the ring run stopped at {wave['time'][-1] * 1e9:.3f} ns")
    try:
        period, start, stop = blocks.ring_period(wave["time"], wave["v(ring_out)"], vring / 2, blocks.RING_SKIP)
    except blocks.FitError as error:
        raise SpurError(f"{name}: {error}") from error
    return 1 / period, -blocks.mean_current(wave["time"], wave["i(vring)"], start, stop)


def lock_point(corner, divide=DIVIDE):
    """Band, vctrl, vring, Kvco (Hz/V of vring) and ring load at N x 250 MHz.

    The shared lock point gives the band and a first vring from the bank equation. The ring
    run there corrects vring by the bank's Kvco until the ring runs within LOCK_TOLERANCE of
    N x 250 MHz.
    """
    lock = modelfit.lock_point(corner, divide)
    fit, band, vring = lock["fit"], lock["band"], lock["vring"]

    # Check the frequency on the ring itself
    target = divide * search.REFERENCE_HZ
    for step in range(LOCK_STEPS + 1):
        frequency, current = ring_run(corner, band, vring, f"lock_ring{step}")
        error = frequency / target - 1
        log(f"ring run {step}: {frequency / 1e9:.5f} GHz at vring {vring * 1e3:.3f} mV ({100 * error:+.3f} %)")
        if abs(error) <= LOCK_TOLERANCE:
            break
        if step == LOCK_STEPS:
            raise SpurError(f"the ring is still {100 * error:+.3f} % off {target / 1e9:.2f} GHz after "
                            f"{LOCK_STEPS} corrections")
        vring -= error * target / loop.ring_gain(fit, vring, band)

    vctrl = (vring - fit["reg_offset_v"]) / fit["reg_gain"]
    kvco = loop.ring_gain(fit, vring, band)
    _, slope = modelfit.ring_load(lock["bank"], band, vring)
    log(f"lock point: band {band}, vctrl {vctrl * 1e3:.3f} mV, vring {vring * 1e3:.3f} mV, "
        f"Kvco {kvco / 1e9:.3f} GHz/V, ring load {current * 1e3:.3f} mA and {slope * 1e3:.2f} mA/V")
    return {"band": band, "vctrl": vctrl, "vring": vring, "kvco": kvco, "current": current,
            "current_slope": slope, "divide": divide}


# Sidebands

def harmonic_amplitudes(time, value, start, cycles, harmonics, period=PERIOD, points=POINTS_PER_PERIOD):
    """Peak amplitude of each harmonic of 1 / period over whole cycles from start, by FFT.

    The mean drift from the first to the last cycle is removed first, because a slow ramp
    would leak into every harmonic.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise SpurError("time and value must be equal arrays of two or more points")
    if cycles < 1 or start < time[0] or start + cycles * period > time[-1] * (1 + 1e-9):
        raise SpurError(f"{cycles} cycles from {start * 1e9:.3f} ns are not inside the run")
    if not np.all(np.isfinite(value)):
        raise SpurError("values that are not finite")
    if max(harmonics) >= points / 2:
        raise SpurError(f"harmonic {max(harmonics)} is above the grid's Nyquist frequency")
    grid = start + np.arange(cycles * points) * (period / points)
    sampled = np.interp(grid, time, value)
    if cycles > 1:
        means = sampled.reshape(cycles, points).mean(axis=1)
        drift = (means[-1] - means[0]) / ((cycles - 1) * period)
        sampled = sampled - drift * (grid - grid.mean())
    spectrum = np.fft.rfft(sampled) / sampled.size
    return np.array([2 * abs(spectrum[k * cycles]) for k in harmonics])


def sidebands_dbc(amplitudes, harmonics, kvco, reference_hz=REFERENCE_HZ):
    """Narrow-band FM sideband of each harmonic: beta = Kvco A / f_m, 20 log10(beta / 2) dBc."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    offsets = np.asarray(list(harmonics), dtype=float) * reference_hz
    if amplitudes.shape != offsets.shape or amplitudes.size == 0:
        raise SpurError("one amplitude is needed for each harmonic")
    if not kvco > 0 or np.any(offsets <= 0):
        raise SpurError("the ring's gain and every offset must be positive")
    if np.any(amplitudes < 0) or not np.all(np.isfinite(amplitudes)):
        raise SpurError("amplitudes must be finite and not negative")
    beta = kvco * amplitudes / offsets
    with np.errstate(divide="ignore"):
        return 20 * np.log10(beta / 2)


def worst_sideband(levels, harmonics):
    """Largest sideband and its harmonic."""
    levels = np.asarray(levels, dtype=float)
    harmonics = list(harmonics)
    if levels.size == 0 or levels.size != len(harmonics):
        raise SpurError("one level is needed for each harmonic")
    if np.any(np.isnan(levels)):
        raise SpurError("a sideband level is not a number")
    k = int(np.argmax(levels))
    return float(levels[k]), harmonics[k]


def repeat_error(time, value, start, cycles, harmonics, floor=REPEAT_FLOOR):
    """Largest change of a harmonic between a single cycle and the whole window, as a fraction of the largest.

    Changes below floor count as none.
    """
    whole = harmonic_amplitudes(time, value, start, cycles, harmonics)
    largest = max(float(np.max(whole)), floor)
    worst = 0.0
    for k in range(cycles):
        single = harmonic_amplitudes(time, value, start + k * PERIOD, 1, harmonics)
        change = np.abs(single - whole)
        worst = max(worst, float(np.max(np.where(change > floor, change, 0.0))) / largest)
    return worst


# Transistor run

def anchor(cycle):
    """A quarter period ahead of a reference edge, where ref and fb are both low."""
    return FIRST_EDGE + cycle * PERIOD - PERIOD / 4


def measured_window(steps):
    """Reference cycles of the measured window after the given number of search steps."""
    first = SEARCH_START + steps * (SEARCH_SETTLE + SEARCH_WINDOW)
    return first, first + MEASURED_CYCLES


def charge_integrator():
    """The filter's charge as the voltage of a 1 F capacitor fed with both sense currents.

    meas integ switches to Simpson's rule wherever consecutive time steps are equal, and it
    misreads the pump's sharp pulses by tens of aC a window. The capacitor sums the same
    currents with the simulator's own trapezoidal steps.
    """
    return "\n".join(["Fcharge_ctrl 0 charge Vsense_ctrl 1",
                      "Fcharge_c1 0 charge Vsense_c1 1",
                      "Ccharge charge 0 1",
                      "Rcharge charge 0 1e15"])


def charge_meas(name, start, stop, cycles):
    """Net charge a cycle into the filter between two times, given as numbers or as $& references."""
    if not isinstance(start, str):
        start, stop = f"{start:.6e}", f"{stop:.6e}"
    return [f"meas tran {name}_start find v(charge) at={start}",
            f"meas tran {name}_stop find v(charge) at={stop}",
            f"let {name} = ({name}_stop - {name}_start) / {cycles}"]


def window_charge(name, window):
    return charge_meas(name, anchor(window[0]), anchor(window[1]), window[1] - window[0])


def placement_control(vdd):
    """Control lines that place fb at the static phase offset and measure the charge a cycle there.

    The sense sources carry the pump's mismatch and leakage and the preset's off current
    alike. The charge at each trial phase brackets the balance, and each search step moves
    fb to the root of the line through the bracket's ends (regula falsi, Illinois variant),
    until a step balances within SEARCH_ACCEPT or SEARCH_STEPS have run. The measured
    cycles follow the last step at its phase.
    """
    phase_a, phase_b = TRIAL_PHASES

    def fb_pulse(delay):
        return f"alter @vfb[pulse] = [ 0 {vdd} $&{delay} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]"

    # Take the charge at the two trial phases
    control = [
        f"stop when time > {anchor(TRIAL_A[1]):.6e}",
        "run",
        *window_charge("charge_a", TRIAL_A),
        "delete all",
        f"let delay_b = {FIRST_EDGE + phase_b - EDGE / 2:.6e}",
        fb_pulse("delay_b"),
        f"stop when time > {anchor(TRIAL_B[1]):.6e}",
        "resume",
        *window_charge("charge_b", TRIAL_B),
        "delete all",
        f"let slope = (charge_b - charge_a) / {phase_b - phase_a:.6e}",
        f"let low_phase = {phase_a:.6e}",
        "let low_charge = charge_a",
        f"let high_phase = {phase_b:.6e}",
        "let high_charge = charge_b",
        "let side = 0",
        "let steps = 0",
        "let converged = 0",
        "let phase = 0",
        *[f"let {name}{step} = 0" for step in range(SEARCH_STEPS) for name in ("phase_step", "charge_step")],
    ]
    for step in range(SEARCH_STEPS):
        moved = SEARCH_START + step * (SEARCH_SETTLE + SEARCH_WINDOW)
        window = (moved + SEARCH_SETTLE, moved + SEARCH_SETTLE + SEARCH_WINDOW)
        control += [
            "if converged lt 0.5",
            "let phase = low_phase - low_charge * (high_phase - low_phase) / (high_charge - low_charge)",
            f"let delay_step = {FIRST_EDGE - EDGE / 2:.6e} + phase",
            fb_pulse("delay_step"),
            f"stop when time > {anchor(window[1]):.6e}",
            "resume",
            *window_charge(f"charge_step{step}", window),
            "delete all",
            f"let phase_step{step} = phase",
            f"let steps = {step + 1}",
            # Keep the step once it balances within the search's own tolerance
            f"if abs(charge_step{step}) le {SEARCH_ACCEPT:.6e} * slope",
            "let converged = 1",
            "end",
            # Replace the bracket's end of the same sign, and halve the other end's charge
            # when the same end moves twice, so that a curved charge line can't stall the search
            f"if charge_step{step} gt 0",
            "if side gt 0.5",
            "let low_charge = low_charge / 2",
            "end",
            "let high_phase = phase",
            f"let high_charge = charge_step{step}",
            "let side = 1",
            "else",
            "if side lt -0.5",
            "let high_charge = high_charge / 2",
            "end",
            "let low_phase = phase",
            f"let low_charge = charge_step{step}",
            "let side = -1",
            "end",
            "end",
        ]

    # Hold the last step's phase over the measured cycles
    cycle = SEARCH_SETTLE + SEARCH_WINDOW
    control += [
        f"let final_start = {anchor(SEARCH_START):.6e} + steps * {cycle * PERIOD:.6e}",
        f"let final_stop = final_start + {MEASURED_CYCLES * PERIOD:.6e}",
        "stop when time > $&final_stop",
        "resume",
        *charge_meas("charge_final", "$&final_start", "$&final_stop", MEASURED_CYCLES),
        "print charge_a charge_b slope steps phase charge_final "
        + " ".join(f"phase_step{step} charge_step{step}" for step in range(SEARCH_STEPS)) + " > spur_phase.txt",
    ]
    return control


def spur_deck(corner, lock):
    vdd = corner.vdd
    code = search.pump_code(lock["band"])
    enable = {"pump_en": [(anchor(PUMP_ON_CYCLE), 1)]}
    body = "\n".join([
        driven(enable, vdd, tuple(enable)),
        held({"reg_en": 1, "preset_en": 0, **bits("icp", code, 4)}, vdd),
        reference(FIRST_EDGE, vdd),
        reference(FIRST_EDGE + TRIAL_PHASES[0], vdd, "fb"),
        "Xbias vdd 0 reg_en ibias maistep_bias",
        "Xdac vdd 0 pump_en ibias icp0 icp1 icp2 icp3 isrc isnk maistep_dac",
        "Xpfd vdd 0 ref_in fb_in up upb dn dnb maistep_pfd",
        "Xpump vdd 0 pump_en up upb dn dnb isrc isnk vctrl maistep_pump",
        "Xpreset vdd 0 preset_en ibias vctrl vc1 maistep_preset",
        # Sense the filter's charge
        "Vsense_ctrl vctrl filter_ctrl 0",
        "Vsense_c1 vc1 filter_c1 0",
        "Xfilter filter_ctrl filter_c1 0 maistep_filter",
        charge_integrator(),
        "Xreg vdd 0 reg_en ibias vctrl vring maistep_reg",
        # The ring is the regulator's load: its current in the lock point's ring run, following
        # vring with the slope of the bank runs, as in the loop bench's settling run
        f"Bring vring 0 I = {lock['current']:.9g} + {lock['current_slope']:.9g} * (v(vring) - {lock['vring']:.9g})",
        f".ic v(vctrl)={lock['vctrl']:.6f} v(vc1)={lock['vctrl']:.6f} v(filter_ctrl)={lock['vctrl']:.6f} "
        f"v(filter_c1)={lock['vctrl']:.6f} v(vring)={lock['vring']:.6f}",
    ])

    stop = anchor(measured_window(SEARCH_STEPS)[1]) + PERIOD / 8
    control = ["save v(vctrl) v(vc1) v(vring) v(charge) i(vsense_ctrl) i(vsense_c1) v(ref_in) v(fb_in) v(up) v(dn)",
               *placement_control(vdd),
               "wrdata spur.txt v(vctrl) v(vc1) v(vring) v(charge) i(vsense_ctrl) i(vsense_c1) v(ref_in) v(fb_in)"]
    analysis = f".tran {FIRST_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic"
    options = f"klu method=trap reltol={RELTOL} chgtol={CHARGE_TOLERANCE:.0e} xmu={XMU}"
    return blocks.deck(corner, f"Reference spur, band {lock['band']}, code {code}", body, analysis, control,
                       options), stop


def spur_run(corner, lock):
    local = blocks.workspace(corner, "spur")
    text, stop = spur_deck(local, lock)
    shortest = anchor(measured_window(1)[1])
    log(f"run: detector, pump and regulator in lock, {shortest * 1e9:.1f} to {stop * 1e9:.1f} ns as the search "
        f"needs, code {search.pump_code(lock['band'])}")
    # The run stops after the measured cycles, which follow the last search step
    blocks.simulate(text, local.folder, "spur", shortest, "spur.txt")
    return read_run(local.folder)


def phase_names():
    names = ["charge_a", "charge_b", "slope", "steps", "phase", "charge_final"]
    for step in range(SEARCH_STEPS):
        names += [f"phase_step{step}", f"charge_step{step}"]
    return names


def read_run(folder):
    """The trial charges, search steps and placed phase, and the waveforms, of a spur run."""
    phase = blocks.read_print(pathlib.Path(folder) / "spur_phase.txt", phase_names())
    wave = measure.read_wrdata(pathlib.Path(folder) / "spur.txt", ["v(vctrl)", "v(vc1)", "v(vring)"])
    return phase, wave


def search_steps(phase):
    """Number of search steps that the run took, checked."""
    steps = phase["steps"]
    if not (steps == round(steps) and 1 <= steps <= SEARCH_STEPS):
        raise SpurError(f"the run reports {steps:g} search steps, not 1 to {SEARCH_STEPS}")
    return int(round(steps))


def spur_figures(phase, wave, lock):
    if not phase["slope"] > 0:
        raise SpurError(f"the net charge a cycle does not rise as fb moves late (slope {phase['slope']:.4g} C/s)")
    log(f"static phase: {phase['charge_a'] * 1e18:+.1f} aC a cycle at {TRIAL_PHASES[0] * 1e12:+.0f} ps, "
        f"{phase['charge_b'] * 1e18:+.1f} aC at {TRIAL_PHASES[1] * 1e12:+.0f} ps")
    if not phase["charge_a"] < 0 < phase["charge_b"]:
        raise SpurError("the trial phases do not bracket the phase that holds vctrl")
    steps = search_steps(phase)
    for step in range(steps):
        charge = phase[f"charge_step{step}"]
        log(f"search step {step + 1}: fb {phase[f'phase_step{step}'] * 1e12:+.3f} ps from ref, "
            f"{charge * 1e18:+.2f} aC a cycle ({charge / phase['slope'] * 1e12:+.3f} ps)")
    residual = phase["charge_final"] / phase["slope"]
    log(f"fb placed {phase['phase'] * 1e12:+.3f} ps from ref after {steps} search steps, leaving "
        f"{phase['charge_final'] * 1e18:+.2f} aC a cycle over the measured cycles ({residual * 1e12:+.3f} ps)")
    if abs(residual) > PHASE_TOLERANCE:
        raise SpurError(f"the placed fb still nets {residual * 1e12:+.2f} ps of charge a cycle")

    first, last = measured_window(steps)
    start, cycles = anchor(first), last - first
    time = wave["time"]
    for name in ("v(vctrl)", "v(vring)"):
        error = repeat_error(time, wave[name], start, cycles, HARMONICS)
        log(f"{name}: single cycles within {100 * error:.1f} % of the whole window")
        if error > REPEAT_TOLERANCE:
            raise SpurError(f"the ripple on {name} still changes {100 * error:.0f} % from cycle to cycle")
    chosen = (time >= start) & (time <= start + cycles * PERIOD)
    log(f"vctrl {np.mean(wave['v(vctrl)'][chosen]) * 1e3:.3f} mV, vring {np.mean(wave['v(vring)'][chosen]) * 1e3:.3f}"
        f" mV over the measured cycles")

    ripple = {name: harmonic_amplitudes(time, wave[name], start, cycles, HARMONICS) for name in ("v(vctrl)", "v(vring)")}
    levels = sidebands_dbc(ripple["v(vring)"], HARMONICS, lock["kvco"])
    for k, control, supply, level in zip(HARMONICS, ripple["v(vctrl)"], ripple["v(vring)"], levels):
        log(f"harmonic {k:2d}: vctrl {control * 1e6:8.3f} uV, vring {supply * 1e6:8.3f} uV, sideband {level:7.1f} dBc")
    worst, harmonic = worst_sideband(levels, HARMONICS)
    log(f"largest sideband {worst:.1f} dBc at harmonic {harmonic} ({harmonic * REFERENCE_HZ / 1e6:.0f} MHz), "
        f"Kvco {lock['kvco'] / 1e9:.3f} GHz/V of vring")
    return worst


def main():
    try:
        one_run_at_a_time()
        corner = spice.Corner()
        log(f"corner {corner.name}, N = {DIVIDE}")
        started = blocks.child_seconds()
        lock = lock_point(corner)
        log(f"lock point: {blocks.child_seconds() - started:.1f} s of CPU")
        started = blocks.child_seconds()
        phase, wave = spur_run(corner, lock)
        log(f"spur run: {blocks.child_seconds() - started:.1f} s of CPU")
        worst = spur_figures(phase, wave, lock)
    except (spice.SimulationError, measure.MeasureError, blocks.FitError, loop.LoopError, search.SearchError,
            SpurError) as error:
        print(f"spur: error: {error}", file=sys.stderr)
        return 1
    log(f"{blocks.child_seconds():.1f} s of CPU in ngspice")
    print(f"spur_dbc = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
