# Noise budget bench
import pathlib
import re
import sys
import threading

import numpy as np

from benches import blocks, measure, modelfit, search, spice, supply
from benches.sources import PERIOD, bits, driven
from model import budget, loop

DIVIDE = 15
CARRIER_HZ = DIVIDE * loop.REFERENCE_HZ

# Kicks: 30 phases, one every 4 cycles, each 4 fC (about 1 % of a node's swing charge)
KICKS = 30
KICK_SPACING = 4
KICK_CHARGE = 4e-15
KICK_WIDTH = 2e-12
KICK_EDGE = 0.5e-12
KICK_START = 3e-9
# At 2 ps the sensitivity's rms came within 0.05 % and its cycle mean within 1.2 % of a 1 ps run
KICK_STEP = 2e-12
BIAS_POINTS = 8

# Noise analyses
NOISE_SWEEP = "dec 10 1e4 1e9"
NOISE_START, NOISE_STOP = 1e4, 1e9
GRID = np.logspace(np.log10(budget.LOW_HZ), np.log10(budget.HIGH_HZ), 601)
# The ASAP7 cards set no noise parameter, so every .noise run uses BSIM-CMG's default
# flicker and thermal coefficients. The budget is repeated with the flicker raised this much.
DEFAULT_COEFFICIENTS = "BSIM-CMG's default noise coefficients (the ASAP7 model cards set none)"
FLICKER_SENSITIVITY = 10
# A DC path for the filter's vctrl, far below every offset of the budget and kept silent
FILTER_HOLD = 1e12

# Drain node of each ring device, as index into (out, n2, n3); the inverter k drives the next node
RING_NODES = ("out", "n2", "n3")


def log(text):
    sys.stderr.write(f"budget: {text}\n")
    sys.stderr.flush()


def ring_devices():
    devices = {}
    for k in (1, 2, 3):
        devices[f"nmn{k}"] = devices[f"nmp{k}"] = RING_NODES[k % 3]
        devices[f"nln{k}"] = devices[f"nlp{k}"] = RING_NODES[k - 1]
        for bit in range(5):
            devices[f"nsw{k}_{bit}"] = RING_NODES[k - 1]
    return devices


def cell_devices(netlist, cell):
    """Names of the transistors of one subcircuit of the netlist, lower case."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise budget.BudgetError(f"no subcircuit {cell} in {netlist}")
    names = [line.split()[0].lower() for line in match.group(0).splitlines() if re.match(r"N\w*\s", line, re.I)]
    if not names:
        raise budget.BudgetError(f"no transistor in {cell}")
    return names


# Impulse sensitivity

def kick_times(period):
    return np.array([KICK_START + (k * KICK_SPACING + k / KICKS + 0.5 / KICKS) * period for k in range(KICKS)])


def kick_source(name, node, times, charge):
    peak = charge / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for time in times:
        start = time - KICK_WIDTH / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {peak:.6e}",
                   f"{start + KICK_WIDTH - KICK_EDGE:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return f"I{name} 0 {node} PWL(" + " ".join(points) + ")"


def kick_deck(corner, point, times, stop, ohms):
    """Three rings at the lock point with the core's load, sharing every time step.

    One ring takes the kicks, one the same kicks negated, and one runs still. Half the
    difference of the first two cancels the part of each shift that goes with the
    square of the charge.
    """
    controls = bits("band", point["band"], 5)
    # Hold the band bits through resistors, not buffers, to save devices at every step
    body = [supply.held(controls, ohms), f"Vring vring 0 DC {point['vring']:.6f}"]
    for case in ("push", "pull", "still"):
        body += [f"Xring_{case} vring 0 vdd band0 band1 band2 band3 band4 out_{case} maistep_ring",
                 f"Xrestore_out_{case} vdd 0 out_{case} clk_full_{case} maistep_restore",
                 f"Xbuffer_{case} vdd 0 clk_full_{case} clk_out_{case} maistep_buffer",
                 f"Clane_{case} clk_out_{case} 0 10f",
                 f"Xrestore_count_{case} vdd 0 out_{case} count_clk_{case} maistep_restore",
                 f".ic v(out_{case})={point['vring']:.6f}"]
    body += [kick_source("push", "out_push", times, KICK_CHARGE), kick_source("pull", "out_pull", times, -KICK_CHARGE)]
    saves = ["v(out_push)", "v(out_pull)", "v(out_still)", "v(xring_still.n2)", "v(xring_still.n3)"]
    control = ["save " + " ".join(saves), f"tran {KICK_STEP:.3e} {stop:.6e} 0 {KICK_STEP:.3e} uic",
               "wrdata kick.txt " + " ".join(saves)]
    return blocks.deck(corner, "Ring kicks at the lock point", "\n".join(body), "", control), saves


def impulse_sensitivity(corner, point):
    """ISF of the ring's out node, the delay of n2 and n3 behind it, and the node voltages at the bias points.

    Only out is kicked. The stages are equal apart from out's load, so n2 and n3 take
    out's sensitivity delayed by their measured lag.
    """
    local = blocks.workspace(corner, "kick")
    period = 1 / CARRIER_HZ
    times = kick_times(period)
    stop = round(times[-1] + (KICK_SPACING + 2) * period, 12)
    text, saves = kick_deck(local, point, times, stop, supply.buffer_ohms(corner))
    log(f"kicks: run, {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC over {stop * 1e9:.2f} ns")
    blocks.simulate(text, local.folder, "kick", stop, "kick.txt")
    wave = measure.read_wrdata(local.folder / "kick.txt", saves)
    level = point["vring"] / 2
    still = measure.crossings(wave["time"], wave["v(out_still)"], level, "rise")
    shifts = {}
    for case in ("push", "pull"):
        kicked = measure.crossings(wave["time"], wave[f"v(out_{case})"], level, "rise")
        if still.size != kicked.size:
            raise budget.BudgetError(f"the {case} ring has {kicked.size} rising edges and the still one {still.size}")
        shifts[case], measured = budget.kick_shifts(still, kicked, times)
    phases = budget.kick_phases(still, times)
    isf = budget.paired_sensitivity(shifts["push"], shifts["pull"], measured, KICK_CHARGE)
    mean, rms = budget.cycle_statistics(phases, isf)
    gap = np.max(np.diff(np.sort(np.append(phases, phases.min() + 1))))
    log(f"kicks: ring at {1e-9 / measured:.4f} GHz, edge shifts {shifts['push'].min() * 1e15:+.1f} to "
        f"{shifts['push'].max() * 1e15:+.1f} fs, sensitivity rms {rms * 1e-12:.4f} rad/pC, mean {mean * 1e-12:+.4f} "
        f"rad/pC, widest gap between kicks {gap:.3f} of a cycle")
    for case in ("push", "pull"):
        single = budget.sensitivity(shifts[case], measured, KICK_CHARGE if case == "push" else -KICK_CHARGE)
        mean, rms = budget.cycle_statistics(phases, single)
        log(f"kicks: {case} alone gives rms {rms * 1e-12:.4f} rad/pC, mean {mean * 1e-12:+.4f} rad/pC")

    # Delay of each node behind out, and the nodes at evenly spread points of the last whole cycle
    delays = {"out": 0.0}
    for node in ("n2", "n3"):
        edges = measure.crossings(wave["time"], wave[f"v(xring_still.{node})"], level, "rise")
        last = still[-2]
        later = edges[edges > last]
        if later.size == 0:
            raise budget.BudgetError(f"no rising edge of {node} after {last * 1e9:.3f} ns")
        delays[node] = float(((later[0] - last) / measured) % 1.0)
    start = still[-3]
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = start + bias_phases * measured
    voltages = {node: np.interp(instants, wave["time"], wave[name]) for node, name in
                (("out", "v(out_still)"), ("n2", "v(xring_still.n2)"), ("n3", "v(xring_still.n3)"))}
    log("kicks: n2 {:.3f} and n3 {:.3f} of a cycle behind out".format(delays["n2"], delays["n3"]))
    return {"phases": phases, "isf": isf, "period": measured, "delays": delays,
            "bias_phases": bias_phases, "voltages": voltages}


# Device noise

def noise_vectors(prefix, devices):
    names = []
    for device in devices:
        names += [f"onoise_n.{prefix}.{device}", f"onoise_n.{prefix}.{device}_1overf"]
    return names


def ring_noise_deck(corner, point, voltages):
    """The ring at each bias point: every node held at its instant's voltage, the held currents summed.

    The noise current that .noise finds in a held node at this DC operating point stands
    for the device noise at that instant of the cycle. The restorers load out as in the
    core, but their own noise belongs to the output path and is not counted.
    """
    vdd = corner.vdd
    controls = bits("band", point["band"], 5)
    body = "\n".join([
        driven(controls, vdd, tuple(controls)),
        f"Vring vring 0 DC {point['vring']:.6f}",
        "Xring vring 0 vdd band0 band1 band2 band3 band4 out maistep_ring",
        "Xrestore_out vdd 0 out clk_full maistep_restore",
        "Xbuffer vdd 0 clk_full clk_out maistep_buffer",
        "Clane clk_out 0 10f",
        "Xrestore_count vdd 0 out count_clk maistep_restore",
        f"Vout out 0 DC {voltages['out'][0]:.6f} AC 1",
        f"Vn2 xring.n2 0 DC {voltages['n2'][0]:.6f}",
        f"Vn3 xring.n3 0 DC {voltages['n3'][0]:.6f}",
        # Sum the three held currents, so each device shows up at its own node
        "Hout sense_out 0 Vout 1",
        "Hn2 sense_n2 sense_out Vn2 1",
        "Hn3 sense sense_n2 Vn3 1",
    ])
    vectors = ["onoise_spectrum"] + noise_vectors("xring", ring_devices())
    control = []
    for k in range(BIAS_POINTS):
        control += [f"alter vout dc = {voltages['out'][k]:.6f}", f"alter vn2 dc = {voltages['n2'][k]:.6f}",
                    f"alter vn3 dc = {voltages['n3'][k]:.6f}",
                    f"noise v(sense) vout {NOISE_SWEEP} 1", f"setplot noise{2 * k + 1}",
                    f"wrdata ring_noise{k}.txt " + " ".join(vectors)]
    return blocks.deck(corner, "Ring device noise at the bias points", body, "", control, options="method=trap"), \
        vectors


def read_noise(path, names):
    table = measure.read_wrdata(path, names, "frequency")
    frequency = table["frequency"]
    if not (np.isclose(frequency[0], NOISE_START) and np.isclose(frequency[-1], NOISE_STOP)):
        raise budget.BudgetError(f"{path}: noise from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                                 f"not {NOISE_START:.4g} to {NOISE_STOP:.4g} Hz")
    return table


def ring_noise(corner, point, kicks):
    """White and flicker current density of each ring device at the bias points, on GRID."""
    local = blocks.workspace(corner, "ring_noise")
    text, vectors = ring_noise_deck(local, point, kicks["voltages"])
    log(f"ring noise: run, {BIAS_POINTS} bias points")
    blocks.simulate(text, local.folder, "ring_noise")
    devices = {}
    tables = [read_noise(local.folder / f"ring_noise{k}.txt", vectors) for k in range(BIAS_POINTS)]
    for device, node in ring_devices().items():
        white, flicker = [], []
        for table in tables:
            total = table[f"onoise_n.xring.{device}"] ** 2
            slow = table[f"onoise_n.xring.{device}_1overf"] ** 2
            white.append(budget.log_interpolate(table["frequency"], np.maximum(total - slow, 0), GRID))
            flicker.append(budget.log_interpolate(table["frequency"], slow, GRID))
        devices[device] = (kicks["delays"][node], np.array(white), np.array(flicker))
    for k, table in enumerate(tables):
        log(f"ring noise: point {k}, out {kicks['voltages']['out'][k] * 1e3:.0f} mV, "
            f"{np.sqrt(np.interp(1e6, table['frequency'], table['onoise_spectrum'] ** 2)) * 1e12:.2f} pA/rtHz "
            "at 1 MHz")
    return devices


def blocks_noise_deck(corner, point, netlist):
    """Pump with its DAC and bias (both switches on, as in the reset pulse), regulator and filter."""
    vdd = corner.vdd
    controls = {"reg_en": 1, "pump_en": 1, **bits("icp", point["code"], 4), "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    body = "\n".join([
        driven(controls, vdd, tuple(controls)),
        "Xbias_pump vdd 0 reg_en ibias_pump maistep_bias",
        "Xdac vdd 0 pump_en ibias_pump icp0 icp1 icp2 icp3 isrc isnk maistep_dac",
        "Xpump vdd 0 pump_en up upb dn dnb isrc isnk vctrl_pump maistep_pump",
        f"Vvctrl_pump vctrl_pump 0 DC {point['vctrl']:.6f} AC 1",
        "Hpump pump_sense 0 Vvctrl_pump 1",
        "Xbias_reg vdd 0 reg_en ibias_reg maistep_bias",
        "Xreg vdd 0 reg_en ibias_reg vctrl_reg vring maistep_reg",
        f"Vvctrl_reg vctrl_reg 0 DC {point['vctrl']:.6f} AC 1",
        f"Bload vring 0 I = {point['current']:.6e} + {point['current_slope']:.6e} * (v(vring) - {point['vring']:.6f})",
        "Xfilter vctrl_filter vc1_filter 0 maistep_filter",
        "Ifilter 0 vctrl_filter DC 0 AC 1",
        f"Rhold vctrl_filter 0 {FILTER_HOLD:.3e} noisy=0",
    ])
    pump_devices = [("xbias_pump", name) for name in cell_devices(netlist, "maistep_bias")]
    pump_devices += [("xdac", name) for name in cell_devices(netlist, "maistep_dac")]
    pump_devices += [("xpump", name) for name in cell_devices(netlist, "maistep_pump")]
    regulator_devices = [("xbias_reg", name) for name in cell_devices(netlist, "maistep_bias")]
    regulator_devices += [("xreg", name) for name in cell_devices(netlist, "maistep_reg")]
    flicker = {"pump": [f"onoise_n.{instance}.{name}_1overf" for instance, name in pump_devices],
               "regulator": [f"onoise_n.{instance}.{name}_1overf" for instance, name in regulator_devices]}
    # The summary count of 1 keeps each device's own contributions in the spectrum plot
    control = [f"noise v(pump_sense) vvctrl_pump {NOISE_SWEEP} 1", "setplot noise1",
               "wrdata pump_noise.txt onoise_spectrum " + " ".join(flicker["pump"]),
               f"noise v(vring) vvctrl_reg {NOISE_SWEEP} 1", "setplot noise3",
               "wrdata regulator_noise.txt onoise_spectrum " + " ".join(flicker["regulator"]),
               f"noise v(vctrl_filter) ifilter {NOISE_SWEEP}", "setplot noise5",
               "wrdata filter_noise.txt onoise_spectrum"]
    return blocks.deck(corner, "Pump, regulator and filter noise", body, "", control, options="method=trap"), flicker


def split_flicker(table, flicker):
    """White and flicker parts of a .noise table's output density, from the devices' own 1/f contributions."""
    slow = sum(table[name] ** 2 for name in flicker)
    total = table["onoise_spectrum"] ** 2
    if np.any(slow > total * (1 + 1e-6)):
        raise budget.BudgetError("the devices' flicker contributions exceed the total output noise")
    return (budget.log_interpolate(table["frequency"], np.maximum(total - slow, 0), GRID),
            budget.log_interpolate(table["frequency"], slow, GRID))


def loop_block_noise(corner, point):
    """Density on GRID of the pump's current into vctrl (switches on), vring and vctrl, white and flicker apart."""
    local = blocks.workspace(corner, "block_noise")
    text, flicker = blocks_noise_deck(local, point, corner.netlist)
    log(f"block noise: run, pump at code {point['code']}, regulator and filter at vctrl {point['vctrl'] * 1e3:.1f} mV")
    blocks.simulate(text, local.folder, "block_noise")
    pump = read_noise(local.folder / "pump_noise.txt", ["onoise_spectrum"] + flicker["pump"])
    regulator = read_noise(local.folder / "regulator_noise.txt", ["onoise_spectrum"] + flicker["regulator"])
    resistor = read_noise(local.folder / "filter_noise.txt", ["onoise_spectrum"])
    result = {}
    result["pump_white"], result["pump_flicker"] = split_flicker(pump, flicker["pump"])
    result["vring_white"], result["vring_flicker"] = split_flicker(regulator, flicker["regulator"])
    result["vctrl"] = budget.log_interpolate(resistor["frequency"], resistor["onoise_spectrum"] ** 2, GRID)
    vring = result["vring_white"] + result["vring_flicker"]
    log(f"block noise at 1 MHz: pump {np.sqrt(np.interp(1e6, GRID, result['pump_white'] + result['pump_flicker'])) * 1e12:.2f} "
        f"pA/rtHz with the switches on, vring {np.sqrt(np.interp(1e6, GRID, vring)) * 1e9:.2f} nV/rtHz "
        f"({100 * np.interp(1e6, GRID, result['vring_flicker']) / np.interp(1e6, GRID, vring):.0f} % of its density "
        f"from flicker), vctrl from the resistor {np.sqrt(np.interp(1e6, GRID, result['vctrl'])) * 1e9:.2f} nV/rtHz")
    return result


# Budget

def main():
    try:
        corner = spice.Corner()
        log(f"corner {corner.name}; every figure is an estimate from simulated sensitivities and device noise")
        log(f"every .noise run uses {DEFAULT_COEFFICIENTS}")
        # One ngspice run at a time
        blocks.RUNS = threading.BoundedSemaphore(1)
        rscale = modelfit.corner_scale("rscale")
        cscale = modelfit.corner_scale("cscale")
        cpu = blocks.child_seconds()

        point = modelfit.lock_point(corner, DIVIDE)
        icp = loop.pump_current(supply.pump_line(corner, rscale, point["code"]), point["code"], point["vctrl"])
        detector = blocks.detector_reset(corner)
        duty = detector["pfd_reset_s"] / PERIOD
        kicks = impulse_sensitivity(corner, point)
        devices = ring_noise(corner, point, kicks)
        sources = loop_block_noise(corner, point)

        # Carry each source to the output phase
        fit = point["fit"]
        regulator = (fit["reg_gain"], fit["reg_wn"], fit["reg_zeta"])
        open_gain = loop.open_loop(GRID, icp, point["ring_gain"], DIVIDE, modelfit.FILTER_R * rscale,
                                   modelfit.FILTER_C1 * cscale, modelfit.FILTER_C2 * cscale, *regulator, PERIOD / 2)
        gains = budget.transfers(GRID, open_gain, DIVIDE, icp, point["ring_gain"], regulator)
        white, flicker = budget.ring_phase_noise(GRID, kicks["phases"], kicks["isf"], kicks["bias_phases"], devices)
        output = budget.output_noise((white, flicker), sources, gains, duty)
        jitter = budget.shares(GRID, output, CARRIER_HZ)
        ring_parts = budget.shares(GRID, {"white": white * gains["ring"], "flicker": flicker * gains["ring"]},
                                   CARRIER_HZ)

        # Repeat with every device's flicker density raised tenfold, as a sensitivity
        raised = budget.shares(GRID, budget.output_noise((white, flicker), sources, gains, duty, FLICKER_SENSITIVITY),
                               CARRIER_HZ)
        output["total"] = sum(output[name] for name in budget.SOURCES)
        path = corner.folder / "budget_noise.txt"
        budget.write_spectra(path, GRID, output, f"Maistep noise budget estimate, corner {corner.name}, N = {DIVIDE}, "
                             f"run {corner.folder}; output phase noise S_phi in rad^2/Hz")
        cpu = blocks.child_seconds() - cpu
    except (spice.SimulationError, measure.MeasureError, blocks.FitError, budget.BudgetError, loop.LoopError,
            search.SearchError, supply.BenchError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1

    log(f"Icp {icp * 1e6:.2f} uA, pump on for {duty * 100:.2f} % of each reference cycle")
    log(f"spectra written to {path}")
    log(f"estimate: integrated jitter {jitter['total'] * 1e12:.3f} ps rms from 100 kHz to 125 MHz at "
        f"{CARRIER_HZ / 1e9:.2f} GHz, {cpu:.0f} s of CPU, with {DEFAULT_COEFFICIENTS}")
    log(f"sensitivity: {raised['total'] * 1e12:.3f} ps rms with every device's flicker density raised "
        f"{FLICKER_SENSITIVITY} times (ring {raised['ring'] * 1e12:.3f}, regulator {raised['regulator'] * 1e12:.3f}, "
        f"resistor {raised['resistor'] * 1e12:.3f}, pump {raised['pump'] * 1e12:.3f} ps)")
    print(f"# budget: estimate; every .noise run uses {DEFAULT_COEFFICIENTS}")
    figures = {"jitter_ps": jitter["total"] * 1e12, "jitter_flicker10_ps": raised["total"] * 1e12}
    figures.update({f"{name}_ps": jitter[name] * 1e12 for name in budget.SOURCES})
    figures.update({"ring_white_ps": ring_parts["white"] * 1e12, "ring_flicker_ps": ring_parts["flicker"] * 1e12,
                    "band": point["band"], "pump_code": point["code"], "vctrl_mv": point["vctrl"] * 1e3,
                    "ring_gain_ghz_per_v": point["ring_gain"] / 1e9, "icp_ua": icp * 1e6,
                    "isf_rms_rad_per_pc": budget.cycle_statistics(kicks["phases"], kicks["isf"])[1] * 1e-12,
                    "isf_mean_rad_per_pc": budget.cycle_statistics(kicks["phases"], kicks["isf"])[0] * 1e-12,
                    "cpu_s": cpu})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
