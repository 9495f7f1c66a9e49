# Supply bench: ripple on vdd through the regulator, ring and loop
import concurrent.futures
import sys
import threading

import numpy as np

from benches import blocks, measure, modelfit, search, spice
from benches.sources import EDGE, PERIOD, SOURCE_OHMS, bits, driven, log
from model import loop, supply

DIVIDE = 15
# Bands above 16 only steer the search far from N = 15, so the bank stops there
BANK_BANDS = (0, 6, 16)
BANK_CHECK = 3
RIPPLE_PP = 10e-3
# The ring runs once with five tones on vdd, each of RIPPLE_PP. They are odd multiples of 10 MHz,
# so every sum and difference of two tones lands on an even multiple, clear of the tones, and one
# 100 ns window holds whole periods of each. Their phases hold the sum to 24 mV pk-pk. Smaller
# tones let the ring's start-up drift pull the 10 MHz phasor by 10 %.
TONES = (10e6, 30e6, 50e6, 70e6, 90e6)
TONE_PHASES = (75, 315, 0, 300, 60)
RING_WINDOW = 100e-9
# vring and the restorers' self-bias settle for tens of ns after the ring starts. At ss_hot the
# ring's period was still 12 fs short at 45 ns, which moved the 10 MHz tone's deviation by 8 MHz/V.
RING_SETTLE = 70e-9
RING_STEP = 2e-12
# The wait runs on its own at a longer step, and the window starts from its last point
# with the tones' phases carried on, because only the window's edges are measured.
SETTLE_STEP = 3e-12
SETTLE_STATE = "settle_state.txt"
# Nodes that a source sets, which the window's start leaves to its sources
SOURCE_NODES = ("vdd", "vdd_logic", "hold")
# Saved nodes whose first point in the window is checked against the wait's last
CARRIED = ("vring", "vctrl", "ring_out", "clk_out", "count_clk")
RIPPLE_RELTOL = 1e-4
# Regulator with the ring's fitted load, from 1 to 100 MHz at 100 points a decade
SWEEP = (1e6, 100e6, 100)
# vc1 is held through this resistor: 5 us with C1, so the filter floats over a run as in lock
HOLD_OHMS = 100e3
DELAY_VDD_STEP = 5e-3
DIVIDER_STEP = 2e-12
# The run stops after the first counted fb edge (near 2.29 ns at every corner). Its delay slope
# against vdd came within 0.00012 ps/mV of the next edge's at 6.29 ns in 9 ns runs at all three
# corners, so the second edge and the 6 ns before it are not run.
DIVIDER_RUN = 2.8e-9
DIVIDER_SKIP = 1e-9
# The truncation error sets the detector's step, as in the detector bench: chgtol at 1 aC keeps
# the step short through the edges and the reset pulse, and xmu damps trap, which stalled at a
# kit buffer's input once the step could grow. At tt and ff_cold the slope of up less dn against
# vdd came within 0.0007 ps/mV of a fixed 0.5 ps run, where fixed 1 ps steps were 0.0023 to
# 0.0030 ps/mV off.
DETECTOR_STEP = 1e-12
DETECTOR_LONGEST_STEP = 20e-12
DETECTOR_RELTOL = 1e-4
DETECTOR_CHGTOL = 1e-18
DETECTOR_TRTOL = 1
DETECTOR_XMU = 0.45
SUPPLY_TOLERANCE = 0.02
# The fitted response may miss the jitter of a transistor tone by this much of its own peak
FIT_TOLERANCE = 0.10
CORES = 1
# The kit buffer's output resistance is measured at each static level with this current drawn
BUFFER_TEST_CURRENT = 10e-6
BUFFER_OHMS_RANGE = (100, 100e3)


class BenchError(Exception):
    pass


ERRORS = (spice.SimulationError, measure.MeasureError, blocks.FitError, loop.LoopError, supply.SupplyError,
          search.SearchError, BenchError)


# Phasors

def phasors(time, value, frequencies, start, stop):
    """Mean and phasors X_k of value ~ mean + slope (t - tm) + sum Re{X_k exp(j w_k t)} from start to stop.

    The window must hold one period or more of the lowest frequency.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if time.shape != value.shape or time.ndim != 1:
        raise BenchError("a phasor needs equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("a phasor needs finite values")
    if frequencies.size == 0 or not np.all(frequencies > 0):
        raise BenchError("the ripple frequencies must be positive")
    if np.unique(frequencies).size != frequencies.size:
        raise BenchError("a ripple frequency is repeated")
    if (stop - start) * frequencies.min() < 1 - 1e-4:
        raise BenchError(f"the window of {(stop - start) * 1e9:.2f} ns is shorter than one ripple period")
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 4 + 4 * frequencies.size:
        raise BenchError(f"{np.count_nonzero(chosen)} points in the window, {4 + 4 * frequencies.size} or more "
                         "needed")
    if time[chosen][0] - start > 0.1 / frequencies.max() or stop - time[chosen][-1] > 0.1 / frequencies.max():
        raise BenchError("the points do not cover the window")
    t = time[chosen]
    omega = 2 * np.pi * frequencies
    design = np.column_stack([np.ones_like(t), t - t.mean(), np.cos(np.outer(t, omega)), np.sin(np.outer(t, omega))])
    solution = np.linalg.lstsq(design, value[chosen], rcond=None)[0]
    cosine = solution[2:2 + frequencies.size]
    sine = solution[2 + frequencies.size:]
    return float(solution[0]), cosine - 1j * sine


def phasor(time, value, frequency, start, stop):
    """Mean and phasor X of value ~ mean + slope (t - tm) + Re{X exp(j w t)} over whole periods from start to stop."""
    mean, swing = phasors(time, value, [frequency], start, stop)
    return mean, complex(swing[0])


def waveform_phasors(time, value, frequencies, start, stop, points=8000):
    """Phasors of a waveform, resampled evenly first, because the steps crowd at the ring's edges."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop - 1e-13:
        raise BenchError(f"the waveform does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    even = np.linspace(start, stop, points)
    return phasors(even, np.interp(even, time, value), frequencies, start, stop)


def instantaneous_period(edges):
    """Period of each cycle against the time of its middle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise BenchError("fewer than three edges")
    if not np.all(np.diff(edges) > 0):
        raise BenchError("edges are not in rising order")
    return (edges[1:] + edges[:-1]) / 2, np.diff(edges)


def frequency_deviation(edges, frequencies, start, stop):
    """Carrier (Hz) and deviation phasors (Hz) of a ring's frequency from its rising edges."""
    middle, periods = instantaneous_period(edges)
    mean, swing = phasors(middle, periods, frequencies, start, stop)
    return 1 / mean, -swing / mean ** 2


def edge_delays(sources, edges, period):
    """Delay of each edge after the last source edge before it, kept on one branch of the period."""
    sources = np.asarray(sources, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if sources.size < 2 or edges.size < 1:
        raise BenchError("too few edges to pair")
    edges = edges[edges > sources[0]]
    if edges.size == 0:
        raise BenchError("no edge follows the first source edge")
    index = np.searchsorted(sources, edges) - 1
    delays = edges - sources[index]
    centre = np.median(delays)
    return edges, delays - period * np.round((delays - centre) / period)


# Decks

def held(controls, ohms):
    """Static control bits, each tied to vdd_logic or ground through the kit buffer's (low, high) resistance."""
    low, high = ohms
    lines = []
    for name, level in controls.items():
        if level:
            lines.append(f"R{name} vdd_logic {name} {high:.6g}")
        else:
            lines.append(f"R{name} 0 {name} {low:.6g}")
    return "\n".join(lines)


def header(corner, title, vdd_source, logic="Vlogic vdd_logic vdd 0"):
    return "\n".join([
        f"* {title}",
        spice.includes(corner, corner.netlist),
        vdd_source,
        # The logic's output stages share the supply, so their levels carry the ripple
        logic,
    ])


def buffer_deck(corner):
    """The kit buffer held high and held low, each output loaded by a current source that starts at zero."""
    body = "\n".join([
        f"Vhigh_in high_in 0 DC {corner.vdd}",
        "Xhigh high_in vdd_logic 0 high BUFx2_ASAP7_75t_R",
        "Xlow 0 vdd_logic 0 low BUFx2_ASAP7_75t_R",
        "Ihigh high 0 DC 0",
        "Ilow 0 low DC 0",
    ])
    control = ["op", "print v(high) v(low) > buffer_idle.txt",
               f"alter ihigh dc = {BUFFER_TEST_CURRENT:.3e}", f"alter ilow dc = {BUFFER_TEST_CURRENT:.3e}",
               "op", "print v(high) v(low) > buffer_loaded.txt"]
    return blocks.deck(corner, "Kit buffer output resistance", body, "", control, "klu")


def tone_source(vdd, shift=0.0):
    """vdd with every tone of the ring run, from a chain of sine sources, each advanced by shift seconds."""
    lines = []
    for k, (frequency, phase) in enumerate(zip(TONES, TONE_PHASES)):
        phase = round((phase + 360 * frequency * shift) % 360, 9)
        name = "Vsupply" if k == 0 else f"Vtone{k}"
        top = "vdd" if k == 0 else f"tone{k}"
        bottom = f"tone{k + 1}" if k < len(TONES) - 1 else "0"
        offset = vdd if k == 0 else 0
        lines.append(f"{name} {top} {bottom} SIN({offset} {RIPPLE_PP / 2:.6g} {frequency:.6g} 0 0 {phase})")
    return "\n".join(lines)


def held_control(vctrl):
    """Filter in lock with the pump off: vc1 held through HOLD_OHMS, so vctrl sees R, C1 and C2."""
    return "\n".join([
        "Xfilter vctrl vc1 0 maistep_filter",
        f"Rhold vc1 hold {HOLD_OHMS:.6g}",
        f"Vhold hold 0 DC {vctrl:.6f}",
        "Cw_vctrl vctrl 0 {cwire}",
        "Cw_vc1 vc1 0 {cwire}",
    ])


def ring_deck(corner, lock, ohms, stop, step=RING_STEP, state=None, shift=0.0):
    """The regulator and ring with the tones on vdd.

    Without a state the run starts from an operating point with the ring held, and writes the
    last points of every node to SETTLE_STATE. With a state (node voltages by name) it starts
    there, with the tones advanced by shift, and writes the saved vectors to ripple.txt.
    """
    vdd = corner.vdd
    controls = {"reg_en": 1, **bits("band", lock["band"], 5)}
    body = "\n".join([
        # Hold the static bits through resistors, not buffers, to save devices at every step. A high
        # bit's resistor goes to vdd_logic, so the band gates see the ripple as through a buffer.
        held(controls, ohms),
        "Xbias vdd 0 reg_en ibias maistep_bias",
        held_control(lock["vctrl"]),
        "Xreg vdd 0 reg_en ibias vctrl vring_reg maistep_reg",
        "Vsense vring_reg vring 0",
        "Xring vring 0 vdd band0 band1 band2 band3 band4 ring_out maistep_ring",
        "Xrestore_out vdd 0 ring_out clk_full maistep_restore",
        "Xbuffer vdd 0 clk_full clk_out maistep_buffer",
        "Clane clk_out 0 10f",
        "Xrestore_count vdd 0 ring_out count_clk maistep_restore",
        # The divider's and ripple's clock inputs, at the restorer's rated load, because the
        # two counters would double the run's devices
        "Ccount count_clk 0 {4f*cscale}",
        "Cw_ibias ibias 0 {cwire}",
        "Cw_vring vring 0 {cwire}",
        "Cw_ring_out ring_out 0 {cwire}",
        "Cw_clk_full clk_full 0 {cwire}",
        "Cw_clk_out clk_out 0 {cwire}",
        "Cw_count_clk count_clk 0 {cwire}",
    ])
    saves = ["v(vdd)", "v(vring)", "v(vctrl)", "v(ring_out)", "v(clk_out)", "v(count_clk)", "i(vsense)"]
    if state is None:
        # Hold the ring's output at its mean for the operating point, so the restorers' coupling
        # capacitors start charged as they run (their bias settles over 20 ns otherwise), and
        # one inner node low, so the ring starts as it is released
        start = f".ic v(ring_out)={lock['vring'] / 2:.6f} v(xring.n2)=0"
        # Keep every node but only the last few points
        run = [f"tran {step:.3e} {stop:.6e} {stop - 4 * step:.6e} {step:.3e}", f"wrdata {SETTLE_STATE} all"]
    else:
        start = ".ic " + " ".join(f"v({name})={value:.12g}" for name, value in sorted(state.items()))
        run = ["save " + " ".join(saves), f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
               "wrdata ripple.txt " + " ".join(saves)]
    return "\n".join([
        header(corner, "Supply ripple tones, regulator and ring", tone_source(vdd, shift)),
        body,
        start,
        f".option klu method=trap reltol={RIPPLE_RELTOL}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *run,
        ".endc",
        ".end",
        "",
    ]), saves


def settled_state(path):
    """Node voltages at the last point of the wait, by node name, less the nodes that a source sets,
    and vdd there.

    Branch currents and the models' inner nodes are left out, because they follow the node voltages.
    """
    try:
        voltages = measure.final_voltages(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error
    state = {name: value for name, value in voltages.items()
             if "(" not in name and name not in SOURCE_NODES and not name.startswith("tone")}
    missing = [name for name in CARRIED if name not in state] + ([] if "vdd" in voltages else ["vdd"])
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return state, voltages["vdd"]


def check_start(wave, state, vdd_last, vdd):
    """The window's first point must continue the wait's last on every saved node, within 1 % of vdd."""
    expected = {f"v({name})": state[name] for name in CARRIED}
    expected["v(vdd)"] = vdd_last
    for name, value in expected.items():
        if abs(wave[name][0] - value) > 0.01 * vdd:
            raise BenchError(f"the window starts with {name} at {wave[name][0] * 1e3:.1f} mV, "
                             f"not at the wait's {value * 1e3:.1f} mV")


def rejection_deck(corner, lock):
    """Regulator with the ring's fitted load, vring's response to vdd in an AC sweep."""
    start, stop, points = SWEEP
    body = "\n".join([
        driven({"reg_en": 1}, corner.vdd, ("reg_en",)),
        "Xbias vdd 0 reg_en ibias maistep_bias",
        held_control(lock["vctrl"]),
        "Xreg vdd 0 reg_en ibias vctrl vring maistep_reg",
        f"Bload vring 0 I = {lock['current']:.9g} + {lock['current_slope']:.9g} * (v(vring) - {lock['vring']:.9g})",
        "Cw_ibias ibias 0 {cwire}",
        "Cw_vring vring 0 {cwire}",
    ])
    return "\n".join([
        header(corner, "Supply rejection of the regulator with the ring's fitted load",
               f"Vsupply vdd 0 DC {corner.vdd} AC 1"),
        body,
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"ac dec {points} {start:.6e} {stop:.6e}",
        "let rejection_real = real(v(vring))",
        "let rejection_imag = imag(v(vring))",
        "wrdata rejection.txt rejection_real rejection_imag",
        ".endc",
        ".end",
        "",
    ])


def stepped_control(levels, analysis, saves, name):
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "save " + " ".join(saves)]
    for k, level in enumerate(levels):
        lines += [f"alter vsupply dc = {level:.6f}", analysis, f"wrdata {name}{k}.txt " + " ".join(saves),
                  "destroy all"]
    return lines


def divider_deck(corner, levels, ohms):
    """Divider at N = 15 from a 3.75 GHz clock, loaded by the detector's fb input, at each supply level."""
    vdd = corner.vdd
    period = 1 / (DIVIDE * search.REFERENCE_HZ)
    controls = {"div_hold": 0, "ref": 0, **bits("nsel", DIVIDE - 8, 3)}
    body = "\n".join([
        # Hold the static bits through resistors, not buffers, to save devices at every step
        held(controls, ohms),
        f"Vclk clk_source 0 PULSE(0 {vdd} {period / 2:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
        f"Rclk clk_source clk {SOURCE_OHMS}",
        "Cw_clk clk 0 {cwire}",
        "Xdivider vdd 0 clk nsel0 nsel1 nsel2 div_hold fb maistep_divider",
        "Cw_fb fb 0 {cwire}",
        "Xpfd vdd 0 ref fb up upb dn dnb maistep_pfd",
    ])
    saves = ["v(clk)", "v(fb)"]
    analysis = f"tran {DIVIDER_STEP:.3e} {DIVIDER_RUN:.6e} 0 {DIVIDER_STEP:.3e} uic"
    return "\n".join([
        # The clock and control sources stand for the restorer and the logic, on a clean supply
        header(corner, "Divider delay against vdd", f"Vsupply vdd 0 DC {vdd}", f"Vlogic vdd_logic 0 {vdd}"),
        body,
        ".option klu method=trap",
        ".control",
        *stepped_control(levels, analysis, saves, "divider"),
        ".endc",
        ".end",
        "",
    ]), saves


def detector_deck(corner, code, vctrl, levels, first, stop, ohms):
    """Detector and pump at the lock code, ref and fb aligned, into vctrl held at the lock point."""
    vdd = corner.vdd

    def clock():
        return f"PULSE(0 {vdd} {first - EDGE / 2:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"

    static = {"reg_en": 1, "pump_en": 1, **bits("icp", code, 4)}
    body = "\n".join([
        driven({"ref": clock(), "fb": clock()}, vdd, ("ref", "fb")),
        # Hold the static bits through resistors, not buffers, to save devices at every step
        held(static, ohms),
        "Xbias vdd 0 reg_en ibias maistep_bias",
        "Xdac vdd 0 pump_en ibias icp0 icp1 icp2 icp3 isrc isnk maistep_dac",
        "Xpfd vdd 0 ref fb up upb dn dnb maistep_pfd",
        "Xpump vdd 0 pump_en up upb dn dnb isrc isnk vctrl maistep_pump",
        f"Vvctrl vctrl 0 DC {vctrl:.6f}",
    ])
    saves = ["v(up)", "v(dn)", "i(vvctrl)"]
    analysis = f"tran {DETECTOR_STEP:.3e} {stop:.6e} 0 {DETECTOR_LONGEST_STEP:.3e} uic"
    return "\n".join([
        header(corner, "Detector and pump charge against vdd", f"Vsupply vdd 0 DC {vdd}",
               f"Vlogic vdd_logic 0 {vdd}"),
        body,
        f".option klu method=trap reltol={DETECTOR_RELTOL} chgtol={DETECTOR_CHGTOL:.0e} trtol={DETECTOR_TRTOL} "
        f"xmu={DETECTOR_XMU}",
        ".control",
        *stepped_control(levels, analysis, saves, "detector"),
        ".endc",
        ".end",
        "",
    ]), saves


# Runs

def ring_ripple(corner, lock, ohms):
    """The ring's carrier and, by tone, the vdd and vring phasors, deviation and output and count delays."""
    local = blocks.workspace(corner, "ripple")
    log(f"supply: ring run with tones at {', '.join(f'{f / 1e6:.0f}' for f in TONES)} MHz, "
        f"{RING_SETTLE * 1e9:.0f} ns of wait at {SETTLE_STEP * 1e12:.0f} ps steps")
    text, _ = ring_deck(local, lock, ohms, RING_SETTLE, SETTLE_STEP)
    blocks.simulate(text, local.folder, "settle", RING_SETTLE, SETTLE_STATE)
    state, vdd_last = settled_state(local.folder / SETTLE_STATE)

    # Run the window from the wait's last point
    log(f"supply: window of {RING_WINDOW * 1e9:.0f} ns at {RING_STEP * 1e12:.0f} ps steps from {len(state)} "
        "node voltages")
    text, saves = ring_deck(local, lock, ohms, RING_WINDOW, RING_STEP, state, RING_SETTLE)
    blocks.simulate(text, local.folder, "ripple", RING_WINDOW, "ripple.txt")
    wave = measure.read_wrdata(local.folder / "ripple.txt", saves)
    check_start(wave, state, vdd_last, corner.vdd)
    result = ripple_figures(wave, TONES, 0.0, RING_WINDOW)
    for frequency in TONES:
        tone = result["tones"][frequency]
        log(f"supply: {frequency / 1e6:.0f} MHz tone: rejection {supply.rejection_db(tone['vring'], tone['vdd']):.1f} dB, "
            f"deviation {abs(tone['deviation']) / 1e6:.4f} MHz, output delay {abs(tone['output']) * 1e15:.1f} fs, "
            f"count delay {abs(tone['count']) * 1e15:.1f} fs")
    log(f"supply: ring at {result['carrier'] / 1e9:.4f} GHz through the window")
    return result


def ripple_figures(wave, frequencies, start, stop):
    """Carrier and, by frequency, the phasors of vdd, vring, the ring's deviation and the two delays."""
    time = wave["time"]
    _, vdd_ripple = waveform_phasors(time, wave["v(vdd)"], frequencies, start, stop)
    for frequency, value in zip(frequencies, vdd_ripple):
        check_supply(value, frequency)
    vring_mean, vring_ripple = waveform_phasors(time, wave["v(vring)"], frequencies, start, stop)
    ring_edges = measure.crossings(time, wave["v(ring_out)"], vring_mean / 2, "rise")
    carrier, deviation = frequency_deviation(ring_edges, frequencies, start, stop)
    delays = {}
    # Read the full-swing clocks at half the rippled supply, as their own loads switch
    for name, node in (("output", "v(clk_out)"), ("count", "v(count_clk)")):
        crossings = measure.crossings(time, wave[node] - wave["v(vdd)"] / 2, 0.0, "rise")
        edges, delay = edge_delays(ring_edges, crossings, 1 / carrier)
        _, delays[name] = phasors(edges, delay, frequencies, start, stop)
    tones = {frequency: {"vdd": vdd_ripple[k], "vring": vring_ripple[k], "deviation": deviation[k],
                         "output": delays["output"][k], "count": delays["count"][k]}
             for k, frequency in enumerate(frequencies)}
    return {"carrier": carrier, "vring_mean": vring_mean, "tones": tones}


def check_supply(vdd_ripple, frequency, amplitude=RIPPLE_PP / 2):
    if abs(abs(vdd_ripple) - amplitude) > SUPPLY_TOLERANCE * amplitude:
        raise BenchError(f"the supply ripple at {frequency / 1e6:.0f} MHz is {2 * abs(vdd_ripple) * 1e3:.3f} mV "
                         f"pk-pk, not {2 * amplitude * 1e3:.0f} mV")


def output_ohms(idle, loaded, current=BUFFER_TEST_CURRENT):
    """Low and high output resistance from the buffer's outputs without and with the test current drawn."""
    low = (loaded["v(low)"] - idle["v(low)"]) / current
    high = (idle["v(high)"] - loaded["v(high)"]) / current
    for name, value in (("low", low), ("high", high)):
        if not BUFFER_OHMS_RANGE[0] <= value <= BUFFER_OHMS_RANGE[1]:
            raise BenchError(f"the kit buffer's {name} output resistance reads {value:.4g} ohm")
    return float(low), float(high)


def buffer_ohms(corner):
    """The kit buffer's output resistance (low, high) at the corner, which the held control bits take."""
    local = blocks.workspace(corner, "buffer")
    blocks.simulate(buffer_deck(local), local.folder, "buffer")
    names = ["v(high)", "v(low)"]
    ohms = output_ohms(blocks.read_print(local.folder / "buffer_idle.txt", names),
                       blocks.read_print(local.folder / "buffer_loaded.txt", names))
    log(f"buffer: output resistance {ohms[0]:.0f} ohm low, {ohms[1]:.0f} ohm high")
    return ohms


def regulator_rejection(corner, lock):
    """Frequencies and vring's response per volt of vdd, the regulator loaded by the ring's fitted current."""
    local = blocks.workspace(corner, "rejection")
    text = rejection_deck(local, lock)
    log("supply: regulator with the ring's fitted load, AC from vdd")
    blocks.simulate(text, local.folder, "rejection")
    return read_rejection(local.folder / "rejection.txt")


def read_rejection(path):
    """Frequencies and complex response of the rejection sweep, which must cover the whole sweep."""
    table = measure.read_wrdata(path, ["rejection_real", "rejection_imag"], "frequency")
    frequency = table["frequency"]
    start, stop, points = SWEEP
    expected = int(round(points * np.log10(stop / start))) + 1
    if frequency.size != expected or not np.isclose(frequency[0], start) or not np.isclose(frequency[-1], stop):
        raise BenchError(f"rejection: {frequency.size} frequencies from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"{expected} from {start:.4g} to {stop:.4g} Hz expected")
    return frequency, table["rejection_real"] + 1j * table["rejection_imag"]


def interpolate(frequency, response, at):
    """Complex response at other frequencies inside the grid, linear in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise BenchError("a frequency lies outside the sweep")
    x = np.log(frequency)
    return np.interp(np.log(at), x, response.real) + 1j * np.interp(np.log(at), x, response.imag)


def supply_levels(vdd):
    return (vdd - DELAY_VDD_STEP, vdd + DELAY_VDD_STEP)


def pump_line(corner, rscale, code):
    """Up and down current lines of the pump at one code, {code: (up_a, up_b, dn_a, dn_b)} as the model takes them.

    Only the lock point's code is swept, because the loop needs no other code and no leakage.
    """
    local = blocks.workspace(corner, f"pump_code{code}")
    log(f"pump: run at code {code}, rscale {rscale:g}")
    blocks.simulate(blocks.pump_deck(local, rscale, (code,)), local.folder, "pump")
    return {code: pump_fit(*blocks.code_sweeps(local.folder, code))}


def pump_fit(vctrl, up, dn_vctrl, dn):
    """Lines of the up and down currents against vctrl, which must be positive, straight and on one sweep."""
    try:
        return blocks.pump_lines(vctrl, up, dn_vctrl, dn, "lock code")[0]
    except blocks.FitError as error:
        raise BenchError(str(error)) from error


def divider_delay(wave, vdd, level):
    """Mean delay of the fb edges after the start-up behind the clock edge before each, mod one clock."""
    period = 1 / (DIVIDE * search.REFERENCE_HZ)
    clocks = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
    edges = measure.crossings(wave["time"], wave["v(fb)"], level / 2, "rise")
    edges = edges[edges > DIVIDER_SKIP]
    if edges.size < 1:
        raise BenchError(f"divider: no fb edge after {DIVIDER_SKIP * 1e9:.0f} ns at {level:.3f} V")
    _, delay = edge_delays(clocks, edges, period)
    return float(np.mean(delay))


def divider_sensitivity(corner, ohms):
    """Divider delay from its clock to fb, in s per V of vdd."""
    local = blocks.workspace(corner, "divider")
    levels = supply_levels(corner.vdd)
    text, saves = divider_deck(local, levels, ohms)
    log("supply: divider runs at vdd and 5 mV either side")
    blocks.simulate(text, local.folder, "divider", DIVIDER_RUN, f"divider{len(levels) - 1}.txt")
    period = 1 / (DIVIDE * search.REFERENCE_HZ)
    delays = [divider_delay(measure.read_wrdata(local.folder / f"divider{k}.txt", saves), corner.vdd, level)
              for k, level in enumerate(levels)]
    delays = np.unwrap(np.array(delays) * 2 * np.pi / period) * period / (2 * np.pi)
    slope = (delays[1] - delays[0]) / (levels[1] - levels[0])
    log(f"supply: divider delay mod one clock {delays[0] * 1e12:.2f} ps at {levels[0]:.3f} V, "
        f"{slope * 1e-3 * 1e12:+.4f} ps/mV of vdd")
    return float(slope)


def detector_sensitivity(corner, lock, icp, ohms):
    """Detector asymmetry (s per V) and pumped charge per reference cycle as a feedback delay (s per V)."""
    local = blocks.workspace(corner, "detector")
    levels = supply_levels(corner.vdd)
    first = 2e-9
    second = first + PERIOD
    stop = second + 0.75 * PERIOD
    text, saves = detector_deck(local, lock["code"], lock["vctrl"], levels, first, stop, ohms)
    log("supply: detector and pump runs at vdd and 5 mV either side")
    blocks.simulate(text, local.folder, "detector", stop, f"detector{len(levels) - 1}.txt")
    asymmetry, charge = [], []
    for k, level in enumerate(levels):
        wave = measure.read_wrdata(local.folder / f"detector{k}.txt", saves)
        up, dn = blocks.detector_widths(wave, level / 2, second - PERIOD / 4)
        asymmetry.append(up - dn)
        charge.append(blocks.mean_current(wave["time"], wave["i(vvctrl)"], second - PERIOD / 4, stop) *
                      PERIOD)
    asymmetry_slope = (asymmetry[1] - asymmetry[0]) / (levels[1] - levels[0])
    charge_slope = (charge[1] - charge[0]) / (levels[1] - levels[0])
    pump_slope = supply.pump_delay(charge_slope, icp) - asymmetry_slope
    log(f"supply: detector up less dn {asymmetry[0] * 1e12:+.3f} ps at {levels[0]:.3f} V, "
        f"{asymmetry_slope * 1e-3 * 1e12:+.4f} ps/mV; charge a cycle {charge[0] * 1e15:+.4f} fC, "
        f"{charge_slope * 1e-3 * 1e15:+.5f} fC/mV; "
        f"pump alone {pump_slope * 1e-3 * 1e12:+.4f} ps/mV as a feedback delay")
    return float(asymmetry_slope), float(pump_slope)


# Model

def anchors(ring):
    """Responses per volt of vdd at each tone of the transistor run, referred to the phase of vdd."""
    tones = [ring["tones"][frequency] for frequency in TONES]
    return {name: np.array([tone[name] / tone["vdd"] for tone in tones])
            for name in ("vring", "deviation", "output", "count")}


def fitted_response(lock, ring, frequency, rejection):
    """Path responses fitted to the transistor tones.

    The ring follows vring through the bank equation's gain and vdd directly through a low-order
    response fitted to the tones, and each delay is one pole fitted to the tones.
    """
    measured = anchors(ring)
    at_tones = interpolate(frequency, rejection, TONES)
    return {"measured": measured, "rejection": at_tones,
            "direct": supply.direct_response(TONES, measured["deviation"], at_tones, lock["ring_gain"]),
            "output": supply.fit_one_pole(TONES, measured["output"]),
            "count": supply.fit_one_pole(TONES, measured["count"])}


def model_paths(frequency, rejection, fit, lock, carrier, settings, sensitivities):
    """Path phasors (s) at one frequency from the fitted response, vring's response given per volt of vdd."""
    deviation = lock["ring_gain"] * rejection + supply.direct_at(frequency, fit["direct"])
    output = supply.one_pole(frequency, *fit["output"])
    count = supply.one_pole(frequency, *fit["count"])
    return supply.paths(frequency, RIPPLE_PP / 2, deviation, output, count, *sensitivities, carrier, settings)


def tone_paths(k, fit, carrier, settings, sensitivities):
    """Path phasors (s) at the k-th tone from the transistor run's own responses."""
    measured = fit["measured"]
    return supply.paths(TONES[k], RIPPLE_PP / 2, measured["deviation"][k], measured["output"][k],
                        measured["count"][k], *sensitivities, carrier, settings)


def figure(peak_frequency, peak_value, tone_jitter):
    """Frequency and jitter of the figure: the fitted peak, or a transistor tone above it."""
    if len(tone_jitter) != len(TONES) or not np.all(np.isfinite(tone_jitter)):
        raise BenchError("every tone needs a finite jitter")
    loudest = int(np.argmax(tone_jitter))
    if tone_jitter[loudest] > peak_value:
        return TONES[loudest], float(tone_jitter[loudest])
    return peak_frequency, peak_value


def shares(known, linear):
    return ", ".join(f"{name} {2 * abs(value) * 1e12:.2f}" for name, value in {**known, **linear}.items())


# Bench

def main():
    try:
        corner = spice.Corner()
        log(f"supply: corner {corner.name}")
        # Hold the block fits to the bench's own ngspice runs at once
        blocks.RUNS = threading.BoundedSemaphore(CORES)
        rscale = modelfit.corner_scale("rscale")
        cscale = modelfit.corner_scale("cscale")
        start = blocks.child_seconds()

        # Find the lock point and the pump current
        lock = modelfit.lock_point(corner, DIVIDE, bands=BANK_BANDS, check=BANK_CHECK)
        icp = loop.pump_current(pump_line(corner, rscale, lock["code"]), lock["code"], lock["vctrl"])
        filters = modelfit.filter_keys(rscale, cscale)
        fit = lock["fit"]
        settings = supply.Loop(icp, lock["ring_gain"], DIVIDE, filters["filter_r"], filters["filter_c1"],
                               filters["filter_c2"], fit["reg_gain"], fit["reg_wn"], fit["reg_zeta"], PERIOD / 2)
        bandwidth, peaking = loop.closed_loop_figures(modelfit.GRID, settings.open_loop(modelfit.GRID))
        log(f"supply: loop at Icp {icp * 1e6:.2f} uA, bandwidth {bandwidth / 1e6:.2f} MHz, "
            f"peaking {peaking:.2f} dB")

        # Run the ring with its tones, the fitted load and the delay sensitivities, the longest first
        ohms = buffer_ohms(corner)
        with concurrent.futures.ThreadPoolExecutor(CORES) as pool:
            ring_job = pool.submit(ring_ripple, corner, lock, ohms)
            divider_job = pool.submit(divider_sensitivity, corner, ohms)
            detector_job = pool.submit(detector_sensitivity, corner, lock, icp, ohms)
            rejection_job = pool.submit(regulator_rejection, corner, lock)
            ring = ring_job.result()
            divider = divider_job.result()
            detector, pump = detector_job.result()
            grid, rejection = rejection_job.result()
        cpu = blocks.child_seconds() - start
        sensitivities = (divider, detector, pump)
        carrier = ring["carrier"]

        # Fit the paths to the tones and compare the fitted load with the ring
        response = fitted_response(lock, ring, grid, rejection)
        for k, frequency in enumerate(TONES):
            measured = supply.rejection_db(response["measured"]["vring"][k], 1.0)
            fitted = supply.rejection_db(response["rejection"][k], 1.0)
            log(f"supply: rejection at {frequency / 1e6:.0f} MHz {measured:.1f} dB with the ring, "
                f"{fitted:.1f} dB with its fitted load")
        for frequency in (1e6, 10e6, 100e6):
            direct = supply.direct_at(frequency, response["direct"])
            log(f"supply: ring deviation outside vring at {frequency / 1e6:.0f} MHz {abs(direct) * 1e-3 / 1e6:.4f} "
                f"MHz/mV, {np.degrees(np.angle(direct)):.0f} degrees from vdd")
        for name in ("output", "count"):
            high, step, pole = response[name]
            log(f"supply: {name} delay {high * 1e-3 * 1e12:+.4f} ps/mV above {pole / 1e6:.1f} MHz, "
                f"{(high + step) * 1e-3 * 1e12:+.4f} ps/mV at low frequency")

        # Sweep the fitted response and find its peak
        jitter = np.array([supply.peak_to_peak(*(part.values() for part in model_paths(
            frequency, value, response, lock, carrier, settings, sensitivities)))
            for frequency, value in zip(grid, rejection)])
        for k in range(0, grid.size, SWEEP[2] // 10):
            log(f"supply: {grid[k] / 1e6:7.2f} MHz: rejection {supply.rejection_db(rejection[k], 1.0):6.1f} dB, "
                f"jitter {jitter[k] * 1e12:.3f} ps pk-pk")
        worst_frequency, worst_value = supply.worst_frequency(grid, jitter)
        peak_value = worst_value
        known, linear = model_paths(worst_frequency, interpolate(grid, rejection, [worst_frequency])[0], response,
                                    lock, carrier, settings, sensitivities)
        log(f"supply: worst at {worst_frequency / 1e6:.2f} MHz, {worst_value * 1e12:.3f} ps pk-pk "
            f"(paths in ps pk-pk: {shares(known, linear)})")

        # Check the fitted response against the transistor tones
        tone_jitter, model_jitter = [], []
        for k, frequency in enumerate(TONES):
            known, linear = tone_paths(k, response, carrier, settings, sensitivities)
            tone_jitter.append(supply.peak_to_peak(known.values(), linear.values()))
            model_jitter.append(supply.peak_to_peak(*(part.values() for part in model_paths(
                frequency, response["rejection"][k], response, lock, carrier, settings, sensitivities))))
            log(f"supply: {frequency / 1e6:.0f} MHz: {tone_jitter[-1] * 1e12:.3f} ps pk-pk from the ring run, "
                f"{model_jitter[-1] * 1e12:.3f} ps from the fit (ring run's paths in ps pk-pk: "
                f"{shares(known, linear)})")
        error = supply.fit_error(model_jitter, tone_jitter, worst_value, FIT_TOLERANCE)
        log(f"supply: the fit misses the transistor tones by {error * 1e12:+.3f} ps at worst, "
            f"{abs(error) / worst_value * 100:.1f} % of the fitted peak (limit {FIT_TOLERANCE * 100:.0f} %)")

        # Keep a tone that the fit reads low as the figure
        worst_frequency, worst_value = figure(worst_frequency, worst_value, tone_jitter)
        if worst_value > peak_value:
            log(f"supply: the {worst_frequency / 1e6:.0f} MHz tone of the ring run, "
                f"{worst_value * 1e12:.3f} ps pk-pk, is above the fitted peak and is the figure")
        log("supply: ring, restorer and buffer and count restorer are summed with their phases, divider, "
            "detector and pump by magnitude")
        log("supply: jitter_pp_ps is the model fed by the regulator-plus-ring bench (schematic)")
        log(f"supply: {cpu:.1f} s of CPU in ngspice")
    except ERRORS as error:
        print(f"supply: error: {error}", file=sys.stderr)
        return 1
    print(f"jitter_pp_ps = {worst_value * 1e12:.6g}")
    print(f"worst_mhz = {worst_frequency / 1e6:.6g}")
    print(f"fit_peak_pp_ps = {peak_value * 1e12:.6g}")
    print(f"fit_error_ps = {error * 1e12:.6g}")
    print(f"fit_error_pct = {abs(error) / peak_value * 100:.6g}")
    for frequency, value in zip(TONES, tone_jitter):
        print(f"tone_jitter_pp_ps_{frequency / 1e6:.0f}mhz = {value * 1e12:.6g}")
    for frequency in (1e6, 3e6, 10e6, 30e6, 100e6):
        value = interpolate(grid, rejection, [frequency])[0]
        print(f"rejection_db_{frequency / 1e6:.0f}mhz = {supply.rejection_db(value, 1.0):.6g}")
    print(f"cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
