# Loop bench: band search, lock point and closed loop on transistors
import argparse
import concurrent.futures
import copy
import pathlib
import sys
import threading
from dataclasses import dataclass

import numpy as np

from benches import blocks, measure, modelfit, search, spice, window
from benches.sources import CONTROL_BITS, EDGE, PERIOD, REFERENCE_HZ, bits, driven, held, log, reference
from model import loop

PRESET = 0.45
PHASE_STEP = 200e-12
# The settling runs settle by about 210 ns at every corner, and their last 10 reference
# cycles, which must come after the settling time, are 260 to 300 ns.
LOOP_STOP = 300e-9
SETTLE_TOLERANCE = 10e-12
# A line through two tuning runs 2 mV apart puts the root within a few uV of the ring's
# curve, about 4 ppm of frequency.
LOCK_SPREAD = 1e-3
LOCK_ROUNDS = 3
# A first root up to this far from the estimate is kept. Out to sqrt(2) spreads the line is
# nearer the ring's curve than it is at the middle of the pair.
LOCK_REACH = np.sqrt(2) * LOCK_SPREAD
# Nodes of the ring path that sit at DC while the ring runs
DC_NODES = ("ibias", "xbias.", "xpreset.", "xreg.")
STEP = 4e-12
SETTLE_STEP = 5e-12
PRESET_TOLERANCE = 10e-3
# The preset's settling time is interpolated between the points of a run whose step the
# truncation error sets. At ss_hot it came within 4 ps of a run at a fixed 4 ps step.
PRESET_LARGEST = 50e-12
# The detector's latches stalled the default reltol with "timestep too small" at their
# reset, so every run with the detector in it uses a tighter one.
CLOSED_RELTOL = 1e-4
# The whole core stopped with "timestep too small" after the first detector reset at
# ff_cold with 4 ps steps, and ran through with 2 ps.
CLOSED_STEP = 2e-12
HOLD_STEP = 5e-12
HOLD_CYCLES = 6
# The ring path starts from a running state, so the divider needs only a short hold. Its
# first edge after the release comes near 6.7 ns, after the probe's edge at 5 ns.
HOLD_RELEASE = 2e-9
# ngspice and Icarus runs at once, one a core
WORKERS = 2
# The settling run must start at N x 250 MHz. The disabled pump's leakage alone moves
# the start by up to about 115 ppm at ss_hot, so the check is 500 ppm.
START_TOLERANCE_PPM = 500
START_PERIODS = 4


CORE = "Xcore vdd 0 ref_in clk_out " + " ".join(CONTROL_BITS[:16]) + " gate q0 q1 q2 fb maistep_core"

# Ring path of the core alone, for the tuning runs: the pump side and the divider do
# not load the ring, and leaving them out shortens the runs.
RING_BITS = ("reg_en", "preset_en", "band0", "band1", "band2", "band3", "band4", "gate")
RING_PATH = """Xbias vdd 0 reg_en ibias maistep_bias
Xpreset vdd 0 preset_en ibias vctrl vc1 maistep_preset
Xfilter vctrl vc1 0 maistep_filter
Xreg vdd 0 reg_en ibias vctrl vring_source maistep_reg
Vring_sense vring_source vring 0
Xring vring 0 vdd band0 band1 band2 band3 band4 ring_out maistep_ring
Xrestore_out vdd 0 ring_out clk_full maistep_restore
Xbuffer vdd 0 clk_full clk_out maistep_buffer
Xrestore_count vdd 0 ring_out count_clk maistep_restore
Xripple vdd 0 count_clk gate q0 q1 q2 maistep_ripple"""


# Preset with its load: the filter and the regulator's input
PRESET_PATH = """Xbias vdd 0 reg_en ibias maistep_bias
Xpreset vdd 0 preset_en ibias vctrl vc1 maistep_preset
Xfilter vctrl vc1 0 maistep_filter
Xreg vdd 0 reg_en ibias vctrl vring maistep_reg
Rring vring 0 70"""

# Disabled pump with its DAC and bias, the detector reset and vctrl held at the lock point
PUMP_BITS = ("reg_en", "pump_en", "icp0", "icp1", "icp2", "icp3")
PUMP_PATH = """Xbias vdd 0 reg_en ibias maistep_bias
Xdac vdd 0 pump_en ibias icp0 icp1 icp2 icp3 isrc isnk maistep_dac
Xpump vdd 0 pump_en up upb dn dnb isrc isnk vctrl maistep_pump
Vup up 0 0
Vupb upb 0 {vdd:.6g}
Vdn dn 0 0
Vdnb dnb 0 {vdd:.6g}
Vctrl vctrl 0 {vctrl:.9g}"""

# Loop without the ring, restorers and counters: the oscillator and divider are
# XSPICE models fitted to the tuning runs, so the run steps at the reference's pace.
SETTLE_BITS = ("reg_en", "preset_en", "pump_en", "div_hold", "icp0", "icp1", "icp2", "icp3")
SETTLE_PATH = """Xbias vdd 0 reg_en ibias maistep_bias
Xdac vdd 0 pump_en ibias icp0 icp1 icp2 icp3 isrc isnk maistep_dac
Xpfd vdd 0 ref_in fb up upb dn dnb maistep_pfd
Xpump vdd 0 pump_en up upb dn dnb isrc isnk vctrl maistep_pump
Xfilter vctrl vc1 0 maistep_filter
Xpreset vdd 0 preset_en ibias vctrl vc1 maistep_preset
Xreg vdd 0 reg_en ibias vctrl vring maistep_reg
Bring vring 0 I = {current:.9g} + {current_slope:.9g} * (v(vring) - {vring:.9g})
Bcontrol control 0 V = {lock_ghz:.9g} + {gain_ghz:.9g} * (v(vring) - {vring:.9g})
Asample [div_hold] [hold_d] sample
Aring control ring_d oscillator
Arun hold_d run_d invert
Agate [ring_d run_d] counted_d both
Adivide counted_d fb_d divide
Aout [fb_d] [fb] drive
.model sample adc_bridge(in_low = {vdd_half:.6g} in_high = {vdd_half:.6g} rise_delay = 1p fall_delay = 1p)
.model oscillator d_osc(cntl_array = [0 10] freq_array = [0 10e9] duty_cycle = 0.5 init_phase = 0 rise_delay = 1p fall_delay = 1p)
.model invert d_inverter(rise_delay = 1p fall_delay = 1p)
.model both d_and(rise_delay = 1p fall_delay = 1p)
.model divide d_fdiv(div_factor = {divide} high_cycles = {half} i_count = 0 rise_delay = 1p fall_delay = 1p)
.model drive dac_bridge(out_low = 0 out_high = {vdd:.6g} out_undef = {vdd_half:.6g} t_rise = 10p t_fall = 10p)"""


@dataclass
class Drive:
    """Deck lines of the control bits and the start level of each node that they set."""
    text: str
    levels: dict

    def __add__(self, more):
        if isinstance(more, Drive):
            return Drive(self.text + "\n" + more.text, dict(self.levels, **more.levels))
        return Drive(self.text + more, self.levels)

    def with_reference(self, first_edge, vdd, name="ref", buffer_start=True):
        levels = dict(self.levels, **buffer_levels(name, f"{name}_in", 0, vdd)) if buffer_start else self.levels
        return Drive(self.text + "\n" + reference(first_edge, vdd, name), levels)


def buffer_levels(name, net, level, vdd):
    return {f"{name}_drive": level, f"x{name}.an": vdd - level, net: level}


def drive(controls, vdd, names=CONTROL_BITS, buffers_start=True):
    """Control bits as driven() gives them, with every static bit on a resistor in place of its buffer.

    A static bit goes from its source through the kit buffer's output resistance
    (sources.held), because the buffer adds four devices to every time step. A bit that
    switches in the run keeps its buffer, which starts at its source's level unless
    buffers_start is false.
    """
    lines, levels = [], {}
    for name in names:
        value = controls[name]
        if isinstance(value, (int, bool)):
            lines += held({name: int(value)}, vdd)
            levels[name] = vdd * int(value)
            continue
        lines.append(driven(controls, vdd, (name,)))
        level = vdd * value[0][1] if isinstance(value, list) and value[0][0] == 0 else 0.0
        if buffers_start:
            levels.update(buffer_levels(name, name, level, vdd))
    return Drive("\n".join(lines), levels)


@dataclass
class LockPoint:
    """The ring path at the lock point, from straight lines through the tuning points within 20 mV.

    The ring is fitted against the vring that the tuning runs measured, because the
    regulator holds vring a few mV away from vctrl.
    """
    vctrl: float
    gain: float
    vring: float
    ring_gain: float
    current: float
    current_slope: float

    @classmethod
    def fitted(cls, vctrl, tuning):
        near = np.array([point for point in tuning if abs(point[0] - vctrl) <= 0.02])
        if near.ndim != 2 or near.shape[0] < 2 or np.ptp(near[:, 0]) < 1e-3:
            raise search.SearchError("too few tuning points to fit the ring's gain")
        control, frequency, current, vring = near.T
        gain = float(np.polyfit(control, frequency, 1)[0])
        vring_lock = float(np.polyval(np.polyfit(control, vring, 1), vctrl))
        ring_gain, _ = np.polyfit(vring, frequency, 1)
        current_slope, current_offset = np.polyfit(vring, current, 1)
        if gain <= 0 or ring_gain <= 0:
            raise search.SearchError(f"the ring's gain is not positive near {vctrl * 1e3:.3f} mV")
        return cls(vctrl, gain, vring_lock, float(ring_gain), float(current_slope * vring_lock + current_offset),
                   float(current_slope))


def inner_nets(netlist, cell):
    """Nets that the transistor, resistor and capacitor lines of one subcircuit name, less its ports."""
    ports = None
    nets = set()
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == cell:
            ports = set(words[2:])
        elif ports is not None and words[0] == ".ends":
            return sorted(nets - ports - {"0"})
        elif ports is not None and words[0][0] in "nmrc":
            nets.update(words[1:5] if words[0][0] in "nm" else words[1:3])
    raise spice.SimulationError(f"no whole subcircuit {cell} in the cell netlist")


def ring_state_nodes(netlist):
    """Nodes of the ring path that the transistor loop run takes from a tuning run, in its names.

    The filter's nodes and vring are left out, because the loop run sets them to the lock point.
    """
    nodes = [net for net in spice.CORE_NETS if net not in ("vctrl", "vc1", "vring")]
    for line in RING_PATH.splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x") and words[0] != "xfilter":
            nodes += [f"{words[0]}.{net}" for net in inner_nets(netlist, words[-1])]
    return nodes


def start_state(end_states, vctrl):
    """Start of the transistor loop run at vctrl from the tuning runs' last points, by their vctrl.

    The bias, preset and regulator nodes sit at DC and are interpolated between the two
    nearest runs. Every other node follows the ring's phase and is taken from the nearest run.
    """
    nearest = sorted(end_states, key=lambda point: abs(point - vctrl))[:2]
    if not nearest:
        raise search.SearchError("no tuning run to start the loop run from")
    state = dict(end_states[nearest[0]])
    if len(nearest) == 2:
        first, second = (end_states[point] for point in nearest)
        share = (vctrl - nearest[0]) / (nearest[1] - nearest[0])
        for node in state:
            if node.startswith(DC_NODES):
                state[node] = first[node] + share * (second[node] - first[node])
    return state


MODEL_ERRORS = (spice.SimulationError, measure.MeasureError, search.SearchError, window.WindowError) + modelfit.ERRORS


class LoopBench:
    def __init__(self, corner, divide, standins):
        self.corner = corner
        self.divide = divide
        self.standins = tuple(standins)
        self.target_hz = divide * REFERENCE_HZ
        spice.kit_cells(corner.folder)
        cells = corner.netlist
        if standins:
            cells = spice.cells_with_standins(cells, corner.folder, standins)
        self.cells = cells
        self.includes = spice.includes(corner, cells, self.standins)
        self.runs = 0
        self.tuning = []
        self.netlist = pathlib.Path(cells).read_text()
        self.state_nodes = ring_state_nodes(self.netlist)
        self.end_states = {}
        self.start_state = {}
        self.has_operating_point = True
        self.reset_state = None
        self.reset_lock = threading.Lock()
        self.pool = concurrent.futures.ThreadPoolExecutor(WORKERS)

    def deck(self, title, body, ic, stop, step, saves, data, top, start="uic", method="trap", reltol=None,
             control=("run",), largest=None):
        vdd = self.corner.vdd
        prefix = "xcore." if top == CORE else ""
        if isinstance(body, Drive):
            body, levels = body.text, body.levels
        else:
            levels = {}
        conditions = " ".join([f"v({prefix}{node})={value:.6f}" for node, value in ic.items()] +
                              [f"v({node})={value:.6f}" for node, value in levels.items()])
        return "\n".join([
            f"* {title}",
            self.includes,
            f".param standin_divide={self.divide}",
            f"Vsupply vdd 0 {vdd}",
            f"Vlogic vdd_logic 0 {vdd}",
            body,
            top,
            "Clane clk_out 0 10f",
            f".ic {conditions}" if conditions else "",
            f".option klu method={method}" + (f" reltol={reltol}" if reltol else ""),
            f".tran {step:.3e} {stop:.6e} 0 {largest or step:.3e}" + (" uic" if start == "uic" else ""),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            f"op\nprint all > {data.removesuffix('.txt')}.op" if start == "op" else "",
            "save " + " ".join(saves),
            *control,
            f"wrdata {data} " + " ".join(saves),
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, title, body, ic, stop, step, saves, top=CORE, start="uic", method="trap", reltol=None,
                 control=("run",), ends=True, largest=None):
        self.runs += 1
        data = f"{name}.txt"
        log(f"run {self.runs}: {title} ({stop * 1e9:.0f} ns)")
        deck = self.deck(title, body, ic, stop, step, saves, data, top, start, method, reltol, control, largest)
        blocks.simulate(deck, self.corner.folder, name, stop if ends else None, data)
        return measure.read_wrdata(self.corner.folder / data, saves)

    def parallel(self, function, values):
        """function over values, each in a run of its own, WORKERS at a time."""
        return list(self.pool.map(function, values))

    def controls(self, band, **changes):
        controls = dict.fromkeys(CONTROL_BITS, 0)
        controls.update(bits("band", band, 5))
        controls.update(bits("icp", search.pump_code(band), 4))
        controls.update(bits("nsel", self.divide - 8, 3))
        controls.update(reg_en=1, div_hold=1)
        controls.update(changes)
        return controls

    def bank_point(self, band=None):
        """Band and a first vctrl of the lock point from the bank equation, as the spur and duty benches find them.

        The band is the one that the logic's search rule picks from counts of the bank
        equation at the preset. A band given instead keeps its own root of the equation.
        """
        corner = self.corner
        if self.standins:
            corner = copy.copy(corner)
            corner.netlist = self.cells
        lock = modelfit.lock_point(corner, self.divide)
        if band is None or band == lock["band"]:
            return lock["band"], lock["vctrl"]
        return band, loop.lock_vctrl(lock["fit"], band, self.divide)

    def frequency(self, band, vctrl):
        """Output frequency and ring current with the loop open and the filter charged to vctrl.

        The run starts from its operating point where ngspice finds one. The ring path's
        nodes at its last point are kept as the start of the transistor loop run.
        """
        controls = self.controls(band)
        body = driven(controls, self.corner.vdd, RING_BITS)
        ic = {"vctrl": vctrl, "vc1": vctrl, "vring": vctrl}
        name = f"tune_{vctrl * 1e3:.3f}mV"
        saves = ["v(clk_out)", "i(vring_sense)", "v(vring)"]
        title = f"Tuning, band {band}, {vctrl * 1e3:.3f} mV"
        # Print the carried nodes at the last point, 20 to a line
        chunks = [self.state_nodes[first:first + 20] for first in range(0, len(self.state_nodes), 20)]
        control = ["save " + " ".join(f"v({node})" for node in chunk) for chunk in chunks]
        control += ["run", "let last = length(time) - 1"]
        for index, chunk in enumerate(chunks):
            ends = " ".join(f"v({node})[last]" for node in chunk)
            control.append(f"print {ends} {'>>' if index else '>'} {name}.end")
        (self.corner.folder / f"{name}.end").unlink(missing_ok=True)
        wave = None
        if self.has_operating_point:
            try:
                wave = self.simulate(name, title, body, ic, 30e-9, STEP, saves, top=RING_PATH, start="op",
                                     control=control)
            except spice.OperatingPointError:
                log("no operating point; starting from uic")
        if wave is None:
            wave = self.simulate(name, title, body, ic, 30e-9, STEP, saves, top=RING_PATH, control=control)
        ends = blocks.read_print(self.corner.folder / f"{name}.end", [f"v({node})[last]" for node in self.state_nodes])
        self.end_states[vctrl] = {node: ends[f"v({node})[last]"] for node in self.state_nodes}
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], self.corner.vdd / 2, "rise")
        value = measure.frequency(edges, 15e-9, 30e-9)
        settled = wave["time"] >= 15e-9
        current = float(np.mean(wave["i(vring_sense)"][settled]))
        vring = float(np.mean(wave["v(vring)"][settled]))
        log(f"vctrl {vctrl * 1e3:.3f} mV gives {value / 1e9:.5f} GHz, vring {vring * 1e3:.3f} mV, "
            f"ring current {current * 1e3:.2f} mA")
        self.tuning.append((vctrl, value, current, vring))
        return value

    def lock_point(self, band, guess):
        """The vctrl that gives N x 250 MHz, with the local gain and ring current there.

        Each round runs two points LOCK_SPREAD either side of the estimate, the bank
        equation's vctrl at first, and takes the root of the line through them. The first
        root is kept within LOCK_REACH of the estimate, and later ones within the span.
        """
        self.tuning = []

        def error(vctrl):
            return self.frequency(band, vctrl) / self.target_hz - 1

        value, _ = search.lock_root(error, guess, LOCK_SPREAD, LOCK_ROUNDS, self.parallel, first_reach=LOCK_REACH)
        self.start_state = start_state(self.end_states, value)
        return LockPoint.fitted(value, self.tuning)

    def gating(self):
        # Keep the Icarus run inside the bench's share of the cores
        with blocks.RUNS:
            return window.window(self.corner.folder / "window", self.divide)

    def probe_operating_point(self):
        """Whether ngspice finds an operating point of the ring path at this corner.

        Where it finds none, every tuning run starts from uic, which saves a failed attempt
        in each run and makes the choice the same for every run.
        """
        controls = self.controls(16, preset_en=1)
        deck = self.deck("Operating point probe", driven(controls, self.corner.vdd, RING_BITS),
                         {"vctrl": PRESET, "vc1": PRESET, "vring": PRESET}, 1e-9, STEP, ["v(vctrl)"],
                         "probe.txt", RING_PATH, start="op")
        log("run: operating point probe")
        try:
            blocks.simulate(deck, self.corner.folder, "probe", 1e-9, "probe.txt")
        except spice.OperatingPointError:
            log("no operating point at this corner; every tuning run starts from uic")
            self.has_operating_point = False

    def preset(self):
        """Both filter nodes from 0 V to the preset, with the filter and the regulator as load."""
        enable = 5e-9
        stop = enable + 200e-9
        controls = dict.fromkeys(CONTROL_BITS, 0)
        controls.update(reg_en=1, preset_en=[(enable, 1)])
        body = drive(controls, self.corner.vdd, ("reg_en", "preset_en"))
        wave = self.simulate("preset", "Preset from 0 V", body, {"vctrl": 0, "vc1": 0}, stop, STEP,
                             ["v(vctrl)", "v(vc1)"], top=PRESET_PATH, largest=PRESET_LARGEST)
        worst = np.maximum(np.abs(wave["v(vctrl)"] - PRESET), np.abs(wave["v(vc1)"] - PRESET))
        settled = entry_time(wave["time"], worst, PRESET_TOLERANCE)
        return {"preset_settle_ns": (settled - enable) * 1e9, "preset_error_mv": worst[-1] * 1e3,
                "preset_final_mv": 0.5 * (wave["v(vctrl)"][-1] + wave["v(vc1)"][-1]) * 1e3}

    def detector_reset(self):
        """Node voltages of the detector after one reference and feedback edge pair, with both inputs low.

        The closed-loop runs start from uic, and a detector left in a random state would drive
        the pump before the first edge. The state is found once and shared by both runs.
        """
        with self.reset_lock:
            if self.reset_state is None:
                self.reset_state = self.detector_run()
        return dict(self.reset_state)

    def detector_run(self):
        vdd = self.corner.vdd
        deck = "\n".join([
            "* Detector reset state",
            self.includes,
            f"Vsupply vdd 0 {vdd}",
            f"Vref ref_in 0 PWL(0 0 1n 0 1.02n {vdd} 1.5n {vdd} 1.52n 0)",
            f"Vfb fb 0 PWL(0 0 1.2n 0 1.22n {vdd} 1.7n {vdd} 1.72n 0)",
            "Xpfd vdd 0 ref_in fb up upb dn dnb maistep_pfd",
            ".option method=trap",
            ".tran 1p 3n 0 1p uic",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "run",
            "wrdata detector.txt all",
            ".endc",
            ".end",
            "",
        ])
        log("run: detector reset state (3 ns)")
        blocks.simulate(deck, self.corner.folder, "detector", 3e-9, "detector.txt")
        header = (self.corner.folder / "detector.txt").read_text().split("\n", 1)[0].split()
        names = [name for name in header[1:] if "#" not in name and
                 (name.startswith("xpfd.") or name in ("up", "upb", "dn", "dnb"))]
        wave = measure.read_wrdata(self.corner.folder / "detector.txt", names)
        state = {name: float(wave[name][-1]) for name in names}
        if state["up"] > vdd / 2 or state["dn"] > vdd / 2:
            raise measure.MeasureError("the detector did not reset after an edge pair")
        return state

    def pump_rest(self, band, vctrl):
        """Node voltages of the disabled pump and its DAC after 5 ns, started with the bias at its tuning state.

        The tuning runs have no pump, so without this the transistor loop run would start the
        pump and DAC from 0 V (isrc among them, which sits at vdd when the pump is off).
        """
        nodes = ["isrc", "isnk"] + [f"{instance}.{net}" for instance, cell in (("xdac", "maistep_dac"),
                                    ("xpump", "maistep_pump")) for net in inner_nets(self.netlist, cell)]
        ic = {node: value for node, value in self.start_state.items() if node.startswith(("ibias", "xbias."))}
        top = PUMP_PATH.format(vdd=self.corner.vdd, vctrl=vctrl)
        body = drive(self.controls(band), self.corner.vdd, PUMP_BITS)
        saves = [f"v({node})" for node in nodes]
        wave = self.simulate("pump_rest", "Disabled pump at rest", body, ic, 5e-9, CLOSED_STEP, saves, top=top)
        return {node: float(wave[save][-1]) for node, save in zip(nodes, saves)}

    def aligned_reference(self, name, title, body, ic, release, top, step, method="trap"):
        """First reference edge that puts the second feedback edge after release step late, and the held period.

        The first feedback period after a release can be a few ring cycles long, so the
        reference starts one period before the second feedback edge. The first edge pair then
        only resets the detector, with the pump still off, and the pump is enabled after it.
        The held period is the mean feedback period from the second edge on, with the
        reference held and the pump off.
        """
        probe_time = 5e-9
        body += "\n" + reference(1.0, self.corner.vdd) + "\n" + reference(probe_time, self.corner.vdd, "probe")
        stop = release + (START_PERIODS + 2.5) * PERIOD
        wave = self.simulate(name, title, body, ic, stop, STEP, ["v(fb)", "v(probe_in)"], top=top,
                             method=method, reltol=CLOSED_RELTOL)
        level = self.corner.vdd / 2
        feedback = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
        feedback = feedback[feedback > release]
        probe = measure.crossings(wave["time"], wave["v(probe_in)"], level, "rise")
        probe = probe[probe > probe_time - PERIOD / 4]
        if feedback.size < START_PERIODS + 2 or probe.size == 0:
            raise measure.MeasureError(f"{name}: fewer than {START_PERIODS + 2} feedback edges after the divider "
                                       "was released")
        delay = probe[0] - probe_time
        held = measure.period(feedback[1:START_PERIODS + 2])
        log(f"feedback edges at {feedback[0] * 1e9:.3f} and {feedback[1] * 1e9:.3f} ns, held period "
            f"{held * 1e9:.5f} ns, reference path delay {delay * 1e12:.1f} ps")
        return feedback[1] - step - delay - PERIOD, held

    def phase_run(self, name, title, body, ic, first_ref, stop, top, step=STEP, method="trap", extra=()):
        saves = ["v(ref_in)", "v(fb)"] + list(extra)
        body += "\n" + reference(first_ref, self.corner.vdd)
        wave = self.simulate(name, title, body, ic, stop, step, saves, top=top, method=method, reltol=CLOSED_RELTOL)
        level = self.corner.vdd / 2
        ref_edges = measure.crossings(wave["time"], wave["v(ref_in)"], level, "rise")
        fb_edges = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
        return (wave, *self.phase_record(name, ref_edges, fb_edges, stop))

    def phase_record(self, name, ref_edges, fb_edges, stop):
        """Phase errors at the reference edges, written to NAME_phase.csv, and the last 10 cycles before stop."""
        times, errors = measure.phase_errors(ref_edges, fb_edges)
        np.savetxt(self.corner.folder / f"{name}_phase.csv", np.column_stack([times, errors]), delimiter=",",
                   header="reference_edge_s,error_s", comments="")
        window = ref_edges[ref_edges <= stop][-11:]
        if window.size < 11:
            raise measure.MeasureError(f"{name}: fewer than 11 reference edges")
        return times, errors, window[0], window[-1]

    def settle(self, band, lock):
        """Settling after the phase step, with the oscillator and divider fitted to this corner's tuning runs.

        The run fails unless the held feedback period is 4 ns within START_TOLERANCE_PPM,
        because an off-frequency start adds a frequency step to the phase step.
        """
        release = 20e-9
        top = SETTLE_PATH.format(
            lock_ghz=self.target_hz / 1e9, gain_ghz=lock.ring_gain / 1e9, vring=lock.vring, divide=self.divide,
            current=lock.current, current_slope=lock.current_slope, vdd=self.corner.vdd,
            vdd_half=self.corner.vdd / 2, half=self.divide // 2)
        ic = self.detector_reset()
        ic.update(vctrl=lock.vctrl, vc1=lock.vctrl, vring=lock.vring)
        controls = self.controls(band, div_hold=[(0, 1), (release, 0)])
        # Integrate with gear: the detector's latches stall trap at their reset, and this run
        # has no transistor oscillator whose frequency gear would bend.
        first_ref, held = self.aligned_reference("settle_start", "Settling start, reference held",
                                                 driven(controls, self.corner.vdd, SETTLE_BITS), ic, release, top,
                                                 PHASE_STEP, method="gear")
        start_ppm = (PERIOD / held - 1) * 1e6
        if abs(start_ppm) > START_TOLERANCE_PPM:
            raise measure.MeasureError(f"settle: the held feedback period is {held * 1e9:.5f} ns, "
                                       f"{start_ppm:+.0f} ppm off 4 ns against {START_TOLERANCE_PPM} ppm")
        controls.update(pump_en=[(first_ref + 1e-9, 1)])
        wave, times, errors, start, stop = self.phase_run(
            "settle", "Settling, fitted oscillator and divider", driven(controls, self.corner.vdd, SETTLE_BITS), ic,
            first_ref, LOOP_STOP, top, step=SETTLE_STEP, method="gear")
        pumped = times > first_ref + PERIOD / 2
        times, errors = times[pumped], errors[pumped]
        return {
            "settle_start_ppm": start_ppm,
            "settle_first_error_ps": errors[0] * 1e12,
            "settle_residual_ps": measure.residual(times, errors, start, stop) * 1e12,
            "peak_error_ps": measure.peak_error(times, errors) * 1e12,
            "settle_ns": settled(times, errors, start, "settle") * 1e9,
        }

    def hold(self, band, lock, gating):
        """The whole core on transistors, started at the lock point after a small phase step.

        The ring path starts from the last points of the tuning runs nearest the lock point,
        with the filter and vring at the lock point. One run holds the divider until
        HOLD_RELEASE, stops at the first feedback edge after the release and starts the
        reference there, aimed at the third. The first reference edge meets the second
        feedback edge and only resets the detector, and the pump is enabled 1 ns after it.
        The ripple's gate then follows the lock detector's window, timed from that reference
        edge as the logic times it from the edge that enables its pump.
        """
        vdd = self.corner.vdd
        release = HOLD_RELEASE
        probe_time = 5e-9
        level = vdd / 2
        span = (HOLD_CYCLES + 10) * PERIOD + PERIOD / 2
        idle = f"PULSE(0 {vdd} 1 {EDGE} {EDGE} 1 2)"
        controls = self.controls(band, div_hold=[(0, 1), (release, 0)], pump_en=idle, gate=idle)
        ic = dict(self.start_state)
        ic.update(self.pump_rest(band, lock.vctrl))
        ic.update(self.detector_reset())
        ic.update(vctrl=lock.vctrl, vc1=lock.vctrl, vring=lock.vring)
        # Leave the switching buffers without start levels. With them, the run stopped with
        # "timestep too small" at ff_cold at the first resume after the alters.
        body = (drive(controls, vdd, buffers_start=False).with_reference(1.0, vdd, buffer_start=False) +
                drive({"probe": [(probe_time - EDGE / 2, 1)]}, vdd, ("probe",), buffers_start=False))
        control = [f"stop when time > {release:.6e}", "run"]
        # Stop at the first rising feedback edge after the release
        for sign in ("<", ">"):
            control += ["delete all", f"stop when v(fb) {sign} {level:.6g}", "resume"]
        control += [
            "delete all",
            "let last = length(time) - 1",
            f"let fb1 = time[last - 1] + ({level:.6g} - v(fb)[last - 1]) * (time[last] - time[last - 1])"
            " / (v(fb)[last] - v(fb)[last - 1])",
            f"meas tran probe_edge when v(probe)={level:.6g} rise=1 td={probe_time - PERIOD / 4:.6e}",
            f"let first_ref = fb1 + {PERIOD - HOLD_STEP:.6e} - (probe_edge - {probe_time:.6e})",
            f"let ref_delay = first_ref - {EDGE / 2:.6e}",
            f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]",
            "let pump_delay = first_ref + 1e-9",
            f"alter @vpump_en[pulse] = [ 0 {vdd} $&pump_delay {EDGE} {EDGE} 1 2 ]",
            f"let gate_delay = first_ref + {gating.rise_s - EDGE / 2:.6e}",
            f"alter @vgate[pulse] = [ 0 {vdd} $&gate_delay {EDGE} {EDGE} {gating.high_s - EDGE:.6e} "
            f"{gating.period_s:.6e} ]",
            f"let end = first_ref + {span:.6e}",
            "stop when time > $&end",
            "resume",
            "print fb1 first_ref end",
        ]
        bound = release + 5 * PERIOD + span
        saves = ["v(ref_in)", "v(fb)", "v(clk_out)", "i(vsupply)", "v(probe)", "v(ref_source)", "v(gate_source)"]
        wave = self.simulate("loop", "Whole core on transistors", body, ic, bound, CLOSED_STEP, saves, top=CORE,
                             reltol=CLOSED_RELTOL, control=control, ends=False)

        # Check the alignment against the waveform
        time = wave["time"]
        fb_edges = measure.crossings(time, wave["v(fb)"], level, "rise")
        released = fb_edges[fb_edges > release]
        probe = measure.crossings(time, wave["v(probe)"], level, "rise")
        probe = probe[probe > probe_time - PERIOD / 4]
        ref_edges = measure.crossings(time, wave["v(ref_in)"], level, "rise")
        source_edges = measure.crossings(time, wave["v(ref_source)"], level, "rise")
        if released.size < 3 or probe.size != 1 or ref_edges.size < HOLD_CYCLES + 10:
            raise measure.MeasureError("loop: the run stopped before the reference was aligned and run")
        delay = probe[0] - probe_time
        first_ref = released[0] + PERIOD - HOLD_STEP - delay
        if abs(source_edges[0] - first_ref) > 1e-12:
            raise measure.MeasureError(f"loop: the reference source started at {source_edges[0] * 1e9:.4f} ns, "
                                       f"not {first_ref * 1e9:.4f} ns")
        gate_edges = measure.crossings(time, wave["v(gate_source)"], level, "rise")
        if gate_edges.size != 1 or abs(gate_edges[0] - first_ref - gating.rise_s) > 1e-12:
            raise measure.MeasureError(f"loop: the gate source rose at {gate_edges * 1e9} ns, not once at "
                                       f"{(first_ref + gating.rise_s) * 1e9:.4f} ns")
        stop = first_ref + span
        if time[-1] < stop - CLOSED_STEP:
            raise measure.MeasureError(f"loop: the run ended at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
        log(f"feedback edges at {released[0] * 1e9:.3f} and {released[1] * 1e9:.3f} ns, reference path delay "
            f"{delay * 1e12:.1f} ps, gate opened at {gate_edges[0] * 1e9:.3f} ns")

        times, errors, start, stop = self.phase_record("loop", ref_edges, fb_edges, stop)
        out_edges = measure.crossings(time, wave["v(clk_out)"], level, "rise")
        pumped_edges = fb_edges[fb_edges > first_ref + PERIOD / 2]
        cycles = np.histogram(out_edges, bins=pumped_edges)[0]
        pumped = times > first_ref + PERIOD / 2
        times, errors = times[pumped], errors[pumped]
        return {
            "residual_ps": measure.residual(times, errors, start, stop) * 1e12,
            "freq_error_ppm": measure.frequency_error_ppm(out_edges, start, stop, self.target_hz),
            "power_mw": measure.average_power(time, -wave["i(vsupply)"], vdd, start, stop) * 1e3,
            "count_error": int(np.max(np.abs(cycles - self.divide))),
            "first_error_ps": errors[0] * 1e12,
            "correction_ps": (errors[0] - errors[HOLD_CYCLES]) * 1e12,
        }


def entry_time(time, worst, tolerance):
    """Time at which worst enters tolerance for good, interpolated between the run's points."""
    outside = np.nonzero(worst > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise measure.MeasureError(f"the preset never brought both filter nodes within {tolerance * 1e3:g} mV")
    share = (worst[last] - tolerance) / (worst[last] - worst[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def settled(times, errors, window_start, name):
    """Time from the first pumped edge until the error stays within SETTLE_TOLERANCE.

    The error must settle by window_start, the first reference edge of the last 10 cycles,
    so that those cycles are measured in lock.
    """
    value = measure.settling_time(times, errors, SETTLE_TOLERANCE, times[0])
    if times[0] + value > window_start:
        raise measure.MeasureError(f"{name}: the error settles at {(times[0] + value) * 1e9:.1f} ns, inside the "
                                   f"last 10 reference cycles from {window_start * 1e9:.1f} ns")
    return value


def model_comparison(bench, band, code, lock, transistor):
    """The model's settling run from the transistor settling run's state, and the differences in %."""
    start_ppm, times, errors = modelfit.step_response(bench, band, code, lock, 20e-9, PHASE_STEP, LOOP_STOP)
    peak = measure.peak_error(times, errors)
    last = times[times <= LOOP_STOP][-11:]
    if last.size < 11:
        raise measure.MeasureError("model: fewer than 11 paired reference edges")
    settle = settled(times, errors, last[0], "model")
    return {
        "model_start_ppm": start_ppm,
        "model_peak_error_ps": peak * 1e12,
        "model_settle_ns": settle * 1e9,
        "peak_error_diff_pct": abs(peak * 1e12 / transistor["peak_error_ps"] - 1) * 100,
        "settle_diff_pct": abs(settle * 1e9 / transistor["settle_ns"] - 1) * 100,
    }


def settle_and_compare(bench, band, code, lock):
    figures = bench.settle(band, lock)
    log(f"settling run: peak error {figures['peak_error_ps']:.2f} ps, settled in {figures['settle_ns']:.0f} ns")
    figures.update(model_comparison(bench, band, code, lock, figures))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maistep loop and model bench")
    parser.add_argument("bench", choices=["loop", "settle", "model"],
                        help="loop: the whole core on transistors and the model's settling run beside it; "
                             "settle: the settling runs alone; model: the block fits and the model at every N")
    parser.add_argument("--n", type=int, default=15, help="feedback division, 8 to 15")
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins, comma separated")
    parser.add_argument("--band", type=int, help="use this band in place of the searched one")
    args = parser.parse_args(argv)
    blocks.RUNS = threading.BoundedSemaphore(WORKERS)
    try:
        search.target_count(args.n)
        corner = spice.Corner()
        standins = [name for name in args.stand_in.split(",") if name]
        bench = LoopBench(corner, args.n, standins)
        log(f"corner {corner.name}, N = {args.n}, stand-ins: {', '.join(standins) or 'none'}")
        if args.bench == "model":
            figures, judged = modelfit.model_bench(bench)
            print_figures(figures)
            print_figures(judged)
            return 0

        # Run the window and the probe beside the bank runs
        figures = {}
        side = concurrent.futures.ThreadPoolExecutor(1)
        probe = side.submit(bench.probe_operating_point)
        gating = side.submit(bench.gating) if args.bench == "loop" else None
        band, guess = bench.bank_point(args.band)
        code = search.pump_code(band)
        log(f"band {band}, code {code}, bank equation's lock point {guess * 1e3:.3f} mV; "
            f"{blocks.child_seconds():.0f} s of CPU so far")
        probe.result()
        lock = bench.lock_point(band, guess)
        log(f"lock point {lock.vctrl * 1e3:.3f} mV (vring {lock.vring * 1e3:.3f} mV), Kvco {lock.gain / 1e9:.2f} "
            f"GHz/V against vctrl and {lock.ring_gain / 1e9:.2f} GHz/V against vring, ring current "
            f"{lock.current * 1e3:.2f} mA, {len(bench.tuning)} tuning runs; "
            f"{blocks.child_seconds():.0f} s of CPU so far")

        # Run the settling runs beside the transistor run
        settling = bench.pool.submit(settle_and_compare, bench, band, code, lock)
        if args.bench == "loop":
            figures.update(bench.hold(band, lock, gating.result()))
            log(f"transistor run done; {blocks.child_seconds():.0f} s of CPU so far")
        figures.update(settling.result())
    except MODEL_ERRORS as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    log(f"{blocks.child_seconds():.0f} s of CPU in all")
    figures.update(band=band, icp_code=code, bank_vctrl_mv=guess * 1e3, vctrl_lock_mv=lock.vctrl * 1e3,
                   vring_lock_mv=lock.vring * 1e3, kvco_ghz_per_v=lock.gain / 1e9, ring_current_ma=lock.current * 1e3,
                   tuning_runs=len(bench.tuning))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
