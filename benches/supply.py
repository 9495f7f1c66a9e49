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
RING_FREQUENCIES = (10e6, 20e6, 30e6, 50e6, 100e6)
LOAD_FREQUENCIES = (1e6, 3e6)
# Whole ripple periods read at each frequency, so that every window holds 30 ns or more
RING_CYCLES = {10e6: 1, 20e6: 1, 30e6: 1, 50e6: 2, 100e6: 3}
# The restorers' self-bias settles with a time constant of about 10 ns after the ring starts,
# so each run waits four time constants and more before its window
RING_SETTLE = 45e-9
RING_STEP = 2e-12
RIPPLE_RELTOL = 1e-4
LOAD_SETTLE = 200e-9
LOAD_POINTS = 400
# vc1 is held through this resistor: 5 us with C1, so the filter floats over a run as in lock
HOLD_OHMS = 100e3
DELAY_VDD_STEP = 5e-3
DIVIDER_STEP = 2e-12
DIVIDER_RUN = 9e-9
DIVIDER_SKIP = 2.5e-9
DETECTOR_STEP = 1e-12
DETECTOR_RELTOL = 1e-4
SUPPLY_TOLERANCE = 0.02
CORES = 2


class BenchError(Exception):
    pass


ERRORS = (spice.SimulationError, measure.MeasureError, blocks.FitError, loop.LoopError, supply.SupplyError,
          search.SearchError, BenchError)


# Phasors

def phasor(time, value, frequency, start, stop):
    """Mean and phasor X of value ~ mean + slope (t - tm) + Re{X exp(j w t)} over whole periods from start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise BenchError("a phasor needs equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("a phasor needs finite values")
    if not frequency > 0:
        raise BenchError("the ripple frequency must be positive")
    if (stop - start) * frequency < 1 - 1e-4:
        raise BenchError(f"the window of {(stop - start) * 1e9:.2f} ns is shorter than one ripple period")
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 8:
        raise BenchError(f"{np.count_nonzero(chosen)} points in the window, 8 or more needed")
    if time[chosen][0] - start > 0.1 / frequency or stop - time[chosen][-1] > 0.1 / frequency:
        raise BenchError("the points do not cover the window")
    t = time[chosen]
    omega = 2 * np.pi * frequency
    design = np.column_stack([np.ones_like(t), t - t.mean(), np.cos(omega * t), np.sin(omega * t)])
    mean, _, cosine, sine = np.linalg.lstsq(design, value[chosen], rcond=None)[0]
    return float(mean), complex(cosine, -sine)


def waveform_phasor(time, value, frequency, start, stop, points=4000):
    """Phasor of a waveform, resampled evenly first, because the steps crowd at the ring's edges."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop - 1e-13:
        raise BenchError(f"the waveform does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    even = np.linspace(start, stop, points)
    return phasor(even, np.interp(even, time, value), frequency, start, stop)


def instantaneous_period(edges):
    """Period of each cycle against the time of its middle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise BenchError("fewer than three edges")
    if not np.all(np.diff(edges) > 0):
        raise BenchError("edges are not in rising order")
    return (edges[1:] + edges[:-1]) / 2, np.diff(edges)


def frequency_deviation(edges, frequency, start, stop):
    """Carrier (Hz) and deviation phasor (Hz) of a ring's frequency from its rising edges."""
    middle, periods = instantaneous_period(edges)
    mean, swing = phasor(middle, periods, frequency, start, stop)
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

def header(corner, title, vdd_source, logic="Vlogic vdd_logic vdd 0"):
    return "\n".join([
        f"* {title}",
        spice.includes(corner, corner.netlist),
        vdd_source,
        # The logic's output stages share the supply, so their levels carry the ripple
        logic,
    ])


def ripple_source(vdd, frequency):
    return f"Vsupply vdd 0 SIN({vdd} {RIPPLE_PP / 2:.6g} {frequency:.6g} 0 0 0)"


def held_control(vctrl):
    """Filter in lock with the pump off: vc1 held through HOLD_OHMS, so vctrl sees R, C1 and C2."""
    return "\n".join([
        "Xfilter vctrl vc1 0 maistep_filter",
        f"Rhold vc1 hold {HOLD_OHMS:.6g}",
        f"Vhold hold 0 DC {vctrl:.6f}",
        "Cw_vctrl vctrl 0 {cwire}",
        "Cw_vc1 vc1 0 {cwire}",
    ])


def ring_deck(corner, lock, frequency, stop):
    vdd = corner.vdd
    controls = {"reg_en": 1, **bits("band", lock["band"], 5)}
    body = "\n".join([
        driven(controls, vdd, tuple(controls)),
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
        # Hold the ring's output at its mean for the operating point, so the restorers' coupling
        # capacitors start charged as they run (their bias settles over 20 ns otherwise), and
        # one inner node low, so the ring starts as it is released
        f".ic v(ring_out)={lock['vring'] / 2:.6f} v(xring.n2)=0",
    ])
    saves = ["v(vdd)", "v(vring)", "v(vctrl)", "v(ring_out)", "v(clk_out)", "v(count_clk)", "i(vsense)"]
    return "\n".join([
        header(corner, f"Supply ripple at {frequency / 1e6:.0f} MHz, regulator and ring",
               ripple_source(vdd, frequency)),
        body,
        f".option klu method=trap reltol={RIPPLE_RELTOL}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(saves),
        f"tran {RING_STEP:.3e} {stop:.6e} 0 {RING_STEP:.3e}",
        "wrdata ripple.txt " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ]), saves


def load_deck(corner, lock, frequency, stop):
    step = 1 / frequency / LOAD_POINTS
    body = "\n".join([
        driven({"reg_en": 1}, corner.vdd, ("reg_en",)),
        "Xbias vdd 0 reg_en ibias maistep_bias",
        held_control(lock["vctrl"]),
        "Xreg vdd 0 reg_en ibias vctrl vring maistep_reg",
        f"Bload vring 0 I = {lock['current']:.9g} + {lock['current_slope']:.9g} * (v(vring) - {lock['vring']:.9g})",
        "Cw_ibias ibias 0 {cwire}",
        "Cw_vring vring 0 {cwire}",
    ])
    saves = ["v(vdd)", "v(vring)", "v(vctrl)"]
    return "\n".join([
        header(corner, f"Supply ripple at {frequency / 1e6:.0f} MHz, regulator with the ring's fitted load",
               ripple_source(corner.vdd, frequency)),
        body,
        f".option klu method=trap reltol={RIPPLE_RELTOL}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(saves),
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        "wrdata ripple.txt " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ]), saves


def stepped_control(levels, analysis, saves, name):
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "save " + " ".join(saves)]
    for k, level in enumerate(levels):
        lines += [f"alter vsupply dc = {level:.6f}", analysis, f"wrdata {name}{k}.txt " + " ".join(saves),
                  "destroy all"]
    return lines


def divider_deck(corner, levels):
    """Divider at N = 15 from a 3.75 GHz clock, loaded by the detector's fb input, at each supply level."""
    vdd = corner.vdd
    period = 1 / (DIVIDE * search.REFERENCE_HZ)
    controls = {"div_hold": 0, "ref": 0, **bits("nsel", DIVIDE - 8, 3)}
    body = "\n".join([
        driven(controls, vdd, tuple(controls)),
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


def detector_deck(corner, code, vctrl, levels, first, stop):
    """Detector and pump at the lock code, ref and fb aligned, into vctrl held at the lock point."""
    vdd = corner.vdd

    def clock():
        return f"PULSE(0 {vdd} {first - EDGE / 2:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"

    controls = {"ref": clock(), "fb": clock(), "reg_en": 1, "pump_en": 1, **bits("icp", code, 4)}
    body = "\n".join([
        driven(controls, vdd, tuple(controls)),
        "Xbias vdd 0 reg_en ibias maistep_bias",
        "Xdac vdd 0 pump_en ibias icp0 icp1 icp2 icp3 isrc isnk maistep_dac",
        "Xpfd vdd 0 ref fb up upb dn dnb maistep_pfd",
        "Xpump vdd 0 pump_en up upb dn dnb isrc isnk vctrl maistep_pump",
        f"Vvctrl vctrl 0 DC {vctrl:.6f}",
    ])
    saves = ["v(up)", "v(dn)", "i(vvctrl)"]
    analysis = f"tran {DETECTOR_STEP:.3e} {stop:.6e} 0 {DETECTOR_STEP:.3e} uic"
    return "\n".join([
        header(corner, "Detector and pump charge against vdd", f"Vsupply vdd 0 DC {vdd}",
               f"Vlogic vdd_logic 0 {vdd}"),
        body,
        f".option klu method=trap reltol={DETECTOR_RELTOL}",
        ".control",
        *stepped_control(levels, analysis, saves, "detector"),
        ".endc",
        ".end",
        "",
    ]), saves


# Runs

def ring_ripple(corner, lock, frequency):
    """vdd and vring phasors, the ring's carrier and deviation, and the output and count delay phasors."""
    local = blocks.workspace(corner, f"ripple_{frequency / 1e6:.0f}mhz")
    start = RING_SETTLE
    stop = round(start + RING_CYCLES[frequency] / frequency, 12)
    text, saves = ring_deck(local, lock, frequency, stop)
    log(f"supply: ring run at {frequency / 1e6:.0f} MHz, {stop * 1e9:.0f} ns")
    blocks.simulate(text, local.folder, "ripple", stop, "ripple.txt")
    wave = measure.read_wrdata(local.folder / "ripple.txt", saves)
    result = ripple_figures(wave, frequency, start, stop)
    log(f"supply: {frequency / 1e6:.0f} MHz: ring {result['carrier'] / 1e9:.4f} GHz, "
        f"rejection {supply.rejection_db(result['vring'], result['vdd']):.1f} dB, "
        f"deviation {abs(result['deviation']) / 1e6:.4f} MHz, output delay {abs(result['output']) * 1e15:.1f} fs, "
        f"count delay {abs(result['count']) * 1e15:.1f} fs")
    return result


def ripple_figures(wave, frequency, start, stop):
    time = wave["time"]
    _, vdd_ripple = waveform_phasor(time, wave["v(vdd)"], frequency, start, stop)
    check_supply(vdd_ripple)
    vring_mean, vring_ripple = waveform_phasor(time, wave["v(vring)"], frequency, start, stop)
    ring_edges = measure.crossings(time, wave["v(ring_out)"], vring_mean / 2, "rise")
    carrier, deviation = frequency_deviation(ring_edges, frequency, start, stop)
    paths = {}
    # Read the full-swing clocks at half the rippled supply, as their own loads switch
    for name, node in (("output", "v(clk_out)"), ("count", "v(count_clk)")):
        crossings = measure.crossings(time, wave[node] - wave["v(vdd)"] / 2, 0.0, "rise")
        edges, delays = edge_delays(ring_edges, crossings, 1 / carrier)
        _, paths[name] = phasor(edges, delays, frequency, start, stop)
    return {"vdd": vdd_ripple, "vring": vring_ripple, "vring_mean": vring_mean, "carrier": carrier,
            "deviation": deviation, **paths}


def check_supply(vdd_ripple):
    if abs(abs(vdd_ripple) - RIPPLE_PP / 2) > SUPPLY_TOLERANCE * RIPPLE_PP / 2:
        raise BenchError(f"the supply ripple is {2 * abs(vdd_ripple) * 1e3:.3f} mV pk-pk, not "
                         f"{RIPPLE_PP * 1e3:.0f} mV")


def load_ripple(corner, lock, frequency):
    """vdd and vring phasors of the regulator with the ring's fitted load."""
    local = blocks.workspace(corner, f"load_{frequency / 1e6:.0f}mhz")
    start = LOAD_SETTLE
    stop = round(start + 1 / frequency, 12)
    text, saves = load_deck(local, lock, frequency, stop)
    log(f"supply: fitted-load run at {frequency / 1e6:.0f} MHz, {stop * 1e9:.0f} ns")
    blocks.simulate(text, local.folder, "ripple", stop, "ripple.txt")
    wave = measure.read_wrdata(local.folder / "ripple.txt", saves)
    _, vdd_ripple = waveform_phasor(wave["time"], wave["v(vdd)"], frequency, start, stop)
    check_supply(vdd_ripple)
    _, vring_ripple = waveform_phasor(wave["time"], wave["v(vring)"], frequency, start, stop)
    log(f"supply: {frequency / 1e6:.0f} MHz with the fitted load: rejection "
        f"{supply.rejection_db(vring_ripple, vdd_ripple):.1f} dB")
    return {"vdd": vdd_ripple, "vring": vring_ripple}


def supply_levels(vdd):
    return (vdd - DELAY_VDD_STEP, vdd + DELAY_VDD_STEP)


def divider_sensitivity(corner):
    """Divider delay from its clock to fb, in s per V of vdd."""
    local = blocks.workspace(corner, "divider")
    levels = supply_levels(corner.vdd)
    text, saves = divider_deck(local, levels)
    log("supply: divider runs at vdd and 5 mV either side")
    blocks.simulate(text, local.folder, "divider", DIVIDER_RUN, f"divider{len(levels) - 1}.txt")
    period = 1 / (DIVIDE * search.REFERENCE_HZ)
    delays = []
    for k, level in enumerate(levels):
        wave = measure.read_wrdata(local.folder / f"divider{k}.txt", saves)
        clocks = measure.crossings(wave["time"], wave["v(clk)"], corner.vdd / 2, "rise")
        edges = measure.crossings(wave["time"], wave["v(fb)"], level / 2, "rise")
        edges = edges[edges > DIVIDER_SKIP]
        if edges.size < 1:
            raise BenchError(f"divider: {edges.size} fb edges after {DIVIDER_SKIP * 1e9:.0f} ns at {level:.3f} V")
        _, delay = edge_delays(clocks, edges, period)
        delays.append(float(np.mean(delay)))
    delays = np.unwrap(np.array(delays) * 2 * np.pi / period) * period / (2 * np.pi)
    slope = (delays[1] - delays[0]) / (levels[1] - levels[0])
    log(f"supply: divider delay mod one clock {delays[0] * 1e12:.2f} ps at {levels[0]:.3f} V, "
        f"{slope * 1e-3 * 1e12:+.4f} ps/mV of vdd")
    return float(slope)


def detector_sensitivity(corner, lock, icp):
    """Detector asymmetry (s per V) and pumped charge per reference cycle as a feedback delay (s per V)."""
    local = blocks.workspace(corner, "detector")
    levels = supply_levels(corner.vdd)
    first = 2e-9
    second = first + PERIOD
    stop = second + 0.75 * PERIOD
    text, saves = detector_deck(local, lock["code"], lock["vctrl"], levels, first, stop)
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

def path_table(lock, settings, rings, loads, divider, detector, pump):
    """Output time error phasors (s) of every path at every ripple frequency, for the specified ripple.

    Returns {frequency: ({path: phasor}, {path: phasor})}, the first of known phase, the
    second summed by magnitude.
    """
    amplitude = RIPPLE_PP / 2
    lowest = rings[min(rings)]
    scale_low = amplitude / abs(lowest["vdd"])
    carrier = lowest["carrier"]
    # The ring's own response to vdd, almost all through the band switches' gate level, is what
    # the 10 MHz run leaves once vring's share is removed
    direct = (lowest["deviation"] - lock["ring_gain"] * lowest["vring"]) / lowest["vdd"]
    table = {}
    for frequency in sorted(set(rings) | set(loads)):
        if frequency in rings:
            run = rings[frequency]
            scale = amplitude / abs(run["vdd"])
            deviation, output, count = (run[name] * scale for name in ("deviation", "output", "count"))
        else:
            run = loads[frequency]
            scale = amplitude / abs(run["vdd"])
            deviation = lock["ring_gain"] * run["vring"] * scale + direct * run["vdd"] * scale
            # Take the delays' 10 MHz phasors. The restorers' self-bias follows vdd more closely at
            # 3 MHz, where a transistor run (tt) gave 20 to 40 % less delay on each restorer.
            output = lowest["output"] * scale_low * run["vdd"] / lowest["vdd"]
            count = lowest["count"] * scale_low * run["vdd"] / lowest["vdd"]
        known = {
            "ring": supply.ring_path(deviation, frequency, carrier, settings)[0],
            "restorer and buffer": supply.output_path(output)[0],
            "count restorer": supply.feedback_path(count, frequency, settings)[0],
        }
        linear = {
            "divider": supply.feedback_path(divider * amplitude, frequency, settings)[0],
            "detector": supply.feedback_path(detector * amplitude, frequency, settings)[0],
            "pump": supply.feedback_path(pump * amplitude, frequency, settings)[0],
        }
        table[frequency] = (known, linear)
    return table


# Bench

def main():
    try:
        corner = spice.Corner()
        log(f"supply: corner {corner.name}")
        # Hold the block fits to the bench's own two ngspice runs at once
        blocks.RUNS = threading.BoundedSemaphore(CORES)
        rscale = modelfit.corner_scale("rscale")
        cscale = modelfit.corner_scale("cscale")
        start = blocks.child_seconds()

        # Find the lock point and the pump current
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            pumps = pool.submit(blocks.pump_currents, corner, (rscale,))
            lock = modelfit.lock_point(corner, DIVIDE, bands=BANK_BANDS, check=BANK_CHECK)
            by_rscale, _ = pumps.result()
        icp = loop.pump_current(by_rscale[rscale], lock["code"], lock["vctrl"])
        filters = modelfit.filter_keys(rscale, cscale)
        fit = lock["fit"]
        settings = supply.Loop(icp, lock["ring_gain"], DIVIDE, filters["filter_r"], filters["filter_c1"],
                               filters["filter_c2"], fit["reg_gain"], fit["reg_wn"], fit["reg_zeta"], PERIOD / 2)
        bandwidth, peaking = loop.closed_loop_figures(modelfit.GRID, settings.open_loop(modelfit.GRID))
        log(f"supply: loop at Icp {icp * 1e6:.2f} uA, bandwidth {bandwidth / 1e6:.2f} MHz, "
            f"peaking {peaking:.2f} dB")

        # Run the ripple, the fitted load and the delay sensitivities, the longest first
        with concurrent.futures.ThreadPoolExecutor(CORES) as pool:
            ring_jobs = {f: pool.submit(ring_ripple, corner, lock, f) for f in RING_FREQUENCIES}
            divider_job = pool.submit(divider_sensitivity, corner)
            detector_job = pool.submit(detector_sensitivity, corner, lock, icp)
            load_jobs = {f: pool.submit(load_ripple, corner, lock, f) for f in LOAD_FREQUENCIES + (10e6,)}
            rings = {f: job.result() for f, job in ring_jobs.items()}
            loads = {f: job.result() for f, job in load_jobs.items()}
            divider = divider_job.result()
            detector, pump = detector_job.result()
        cpu = blocks.child_seconds() - start

        # Compare the fitted load with the ring at 10 MHz
        fitted = supply.rejection_db(loads[10e6]["vring"], loads[10e6]["vdd"])
        measured = supply.rejection_db(rings[10e6]["vring"], rings[10e6]["vdd"])
        log(f"supply: rejection at 10 MHz {measured:.1f} dB with the ring, {fitted:.1f} dB with its fitted load")
        del loads[10e6]

        table = path_table(lock, settings, rings, loads, divider, detector, pump)
        jitter = {f: supply.peak_to_peak(known.values(), linear.values()) for f, (known, linear) in table.items()}
        for frequency, (known, linear) in table.items():
            run = rings.get(frequency) or loads[frequency]
            shares = ", ".join(f"{name} {2 * abs(value) * 1e12:.2f}" for name, value in {**known, **linear}.items())
            rejection = supply.rejection_db(run["vring"], run["vdd"])
            log(f"supply: {frequency / 1e6:5.0f} MHz: rejection {rejection:6.1f} dB, "
                f"jitter {jitter[frequency] * 1e12:.2f} ps pk-pk (paths in ps pk-pk: {shares})")
        worst_frequency, worst_value = supply.worst(jitter)
        log(f"supply: worst at {worst_frequency / 1e6:.0f} MHz, {worst_value * 1e12:.2f} ps pk-pk; ring, restorer "
            "and buffer and count restorer are summed with their phases, divider, detector and pump by magnitude")
        log("supply: jitter_pp_ps is the model fed by the regulator-plus-ring bench (schematic)")
        log(f"supply: {cpu:.1f} s of CPU in ngspice")
    except ERRORS as error:
        print(f"supply: error: {error}", file=sys.stderr)
        return 1
    print(f"jitter_pp_ps = {worst_value * 1e12:.6g}")
    print(f"worst_ripple_mhz = {worst_frequency / 1e6:.6g}")
    for frequency in sorted(table):
        run = rings.get(frequency) or loads[frequency]
        print(f"rejection_db_{frequency / 1e6:.0f}mhz = {supply.rejection_db(run['vring'], run['vdd']):.6g}")
    print(f"cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
