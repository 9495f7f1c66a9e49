# Loop bench: band search, lock point and closed loop on transistors
import argparse
import sys

import numpy as np

from benches import measure, search, spice

REFERENCE_HZ = search.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
EDGE = 20e-12
SOURCE_OHMS = 50
PRESET = 0.45
PHASE_STEP = 200e-12
LOOP_STOP = 800e-9
SETTLE_TOLERANCE = 10e-12
LOCK_TOLERANCE = 0.2e-3
RAMP = 1e-9
CONTROL_BITS = ("reg_en", "preset_en", "pump_en", "div_hold", "band0", "band1", "band2", "band3", "band4",
                "icp0", "icp1", "icp2", "icp3", "nsel0", "nsel1", "nsel2", "gate")


CORE = "Xcore vdd 0 ref_in clk_out " + " ".join(CONTROL_BITS[:16]) + " gate q0 q1 q2 fb maistep_core"

# Ring path of the core alone, for the counts and the tuning runs: the pump side
# and the divider do not load the ring, and leaving them out shortens the runs.
RING_BITS = ("reg_en", "preset_en", "band0", "band1", "band2", "band3", "band4", "gate")
RING_PATH = """Xbias vdd 0 reg_en ibias maistep_bias
Xpreset vdd 0 preset_en ibias vctrl vc1 maistep_preset
Xfilter vctrl vc1 0 maistep_filter
Xreg vdd 0 reg_en ibias vctrl vring maistep_reg
Xring vring 0 vdd band0 band1 band2 band3 band4 ring_out maistep_ring
Xrestore_out vdd 0 ring_out clk_full maistep_restore
Xbuffer vdd 0 clk_full clk_out maistep_buffer
Xrestore_count vdd 0 ring_out count_clk maistep_restore
Xripple vdd 0 count_clk gate q0 q1 q2 maistep_ripple"""


def log(text):
    print(f"fit: {text}", file=sys.stderr, flush=True)


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def driven(controls, vdd, names=CONTROL_BITS):
    """Each control bit from a source through 50 ohm and a kit buffer; a value is 0, 1 or [(time, level)]."""
    lines = []
    for name in names:
        value = controls[name]
        if isinstance(value, (int, bool)):
            source = f"DC {vdd * int(value)}"
        else:
            points, level = [], 0
            for time, new in value:
                points += [f"{time:.6e} {vdd * level}", f"{time + EDGE:.6e} {vdd * new}"]
                level = new
            source = "PWL(" + " ".join(points) + ")"
        lines.append(f"V{name} {name}_source 0 {source}")
        lines.append(f"R{name} {name}_source {name}_drive {SOURCE_OHMS}")
        lines.append(f"X{name} {name}_drive vdd_logic 0 {name} BUFx2_ASAP7_75t_R")
    return "\n".join(lines)


def reference(first_edge, vdd, name="ref"):
    """250 MHz reference through 50 ohm and a kit buffer; the source's first rise is centred at first_edge."""
    return "\n".join([
        f"V{name} {name}_source 0 PULSE(0 {vdd} {first_edge - EDGE / 2:.6e} {EDGE} {EDGE} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        f"R{name} {name}_source {name}_drive {SOURCE_OHMS}",
        f"X{name} {name}_drive vdd_logic 0 {name}_in BUFx2_ASAP7_75t_R",
    ])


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
        self.includes = spice.includes(corner, cells, self.standins)
        self.runs = 0

    def deck(self, title, body, ic, stop, step, saves, data, core):
        vdd = self.corner.vdd
        prefix = "xcore." if core else ""
        conditions = " ".join(f"v({prefix}{node})={value:.6f}" for node, value in ic.items())
        return "\n".join([
            f"* {title}",
            self.includes,
            f".param standin_divide={self.divide}",
            f"Vsupply vdd 0 PWL(0 0 {RAMP} {vdd})",
            f"Vlogic vdd_logic 0 PWL(0 0 {RAMP} {vdd})",
            body,
            CORE if core else RING_PATH,
            "Clane clk_out 0 10f",
            f".ic {conditions}" if ic else "",
            ".option method=trap",
            f".tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "save " + " ".join(saves),
            "run",
            f"wrdata {data} " + " ".join(saves),
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, title, body, ic, stop, step, saves, core=True):
        self.runs += 1
        data = f"{name}.txt"
        log(f"run {self.runs}: {title} ({stop * 1e9:.0f} ns)")
        spice.run(self.deck(title, body, ic, stop, step, saves, data, core), self.corner.folder, name, stop, data)
        return measure.read_wrdata(self.corner.folder / data, saves)

    def controls(self, band, **changes):
        controls = dict.fromkeys(CONTROL_BITS, 0)
        controls.update(bits("band", band, 5))
        controls.update(bits("icp", search.pump_code(band), 4))
        controls.update(bits("nsel", self.divide - 8, 3))
        controls.update(reg_en=1, div_hold=1)
        controls.update(changes)
        return controls

    def count(self, band):
        """Ring cycles counted by the ripple over 16 reference cycles, at the preset."""
        opened = 2 * PERIOD + 50e-12
        closed = opened + search.WINDOW_CYCLES * PERIOD
        read = closed + 2 * PERIOD
        controls = self.controls(band, preset_en=1, gate=[(opened, 1), (closed, 0)])
        body = driven(controls, self.corner.vdd, RING_BITS)
        ic = {"vctrl": PRESET, "vc1": PRESET, "vring": PRESET}
        wave = self.simulate(f"count_band{band}", f"Band count, band {band}", body, ic, read + 1e-9, 3e-12,
                             ["v(q0)", "v(q1)", "v(q2)"], core=False)
        value = search.ripple_count(wave["time"], wave["v(q0)"], wave["v(q1)"], wave["v(q2)"],
                                    opened, read, self.corner.vdd / 2)
        log(f"band {band} counts {value} against {search.target_count(self.divide)}")
        return value

    def frequency(self, band, vctrl):
        """Output frequency with the loop open and the filter charged to vctrl."""
        controls = self.controls(band)
        body = driven(controls, self.corner.vdd, RING_BITS)
        ic = {"vctrl": vctrl, "vc1": vctrl, "vring": vctrl}
        wave = self.simulate(f"tune_{vctrl * 1e3:.2f}mV", f"Tuning, band {band}, {vctrl * 1e3:.2f} mV", body, ic,
                             30e-9, 4e-12, ["v(clk_out)"], core=False)
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], self.corner.vdd / 2, "rise")
        value = measure.frequency(edges, 10e-9, 30e-9)
        log(f"vctrl {vctrl * 1e3:.2f} mV gives {value / 1e9:.5f} GHz")
        return value

    def lock_point(self, band):
        slope = {}

        def error(vctrl):
            return self.frequency(band, vctrl) / self.target_hz - 1

        value, points = search.secant(error, PRESET, PRESET + 0.01, LOCK_TOLERANCE, 6)
        (x0, y0), (x1, y1) = points[0], points[1]
        slope["kvco_per_v"] = (y1 - y0) / (x1 - x0)
        return value, slope["kvco_per_v"]

    def loop(self, band, vctrl, stop=LOOP_STOP):
        """Closed loop from the lock point with the feedback edge 200 ps late."""
        release = 20e-9
        controls = self.controls(band, pump_en=1, div_hold=[(release, 0)])
        ic = {"vctrl": vctrl, "vc1": vctrl, "vring": vctrl}
        saves = ["v(ref_in)", "v(fb)", "v(probe_in)"]
        body = driven(controls, self.corner.vdd) + "\n" + reference(1.0, self.corner.vdd) + "\n" + \
            reference(5e-9, self.corner.vdd, "probe")
        wave = self.simulate("loop_start", "Loop start, reference held", body, ic, release + 3 * PERIOD, 4e-12, saves)
        level = self.corner.vdd / 2
        first_fb = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
        first_fb = first_fb[first_fb > release]
        probe = measure.crossings(wave["time"], wave["v(probe_in)"], level, "rise")
        if first_fb.size == 0 or probe.size == 0:
            raise measure.MeasureError("no feedback edge after the divider was released")
        delay = probe[0] - 5e-9
        first_ref = first_fb[0] - PHASE_STEP - delay
        log(f"first feedback edge at {first_fb[0] * 1e9:.3f} ns; reference path delay {delay * 1e12:.1f} ps")

        body = driven(controls, self.corner.vdd) + "\n" + reference(first_ref, self.corner.vdd)
        saves = ["v(ref_in)", "v(fb)", "v(clk_out)", "i(vsupply)"]
        wave = self.simulate("loop", "Closed loop, phase step", body, ic, stop, 4e-12, saves)
        time = wave["time"]
        ref_edges = measure.crossings(time, wave["v(ref_in)"], level, "rise")
        fb_edges = measure.crossings(time, wave["v(fb)"], level, "rise")
        out_edges = measure.crossings(time, wave["v(clk_out)"], level, "rise")
        times, errors = measure.phase_errors(ref_edges, fb_edges)
        np.savetxt(self.corner.folder / "phase_error.csv", np.column_stack([times, errors]), delimiter=",",
                   header="reference_edge_s,error_s", comments="")
        window = ref_edges[ref_edges <= stop][-11:]
        start, stop = window[0], window[-1]
        figures = {
            "residual_ps": measure.residual(times, errors, start, stop) * 1e12,
            "freq_error_ppm": measure.frequency_error_ppm(out_edges, start, stop, self.target_hz),
            "power_mw": measure.average_power(time, -wave["i(vsupply)"], self.corner.vdd, start, stop) * 1e3,
            "first_error_ps": errors[0] * 1e12,
        }
        try:
            figures["peak_error_ps"] = measure.peak_error(times, errors) * 1e12
            figures["settle_ns"] = measure.settling_time(times, errors, SETTLE_TOLERANCE, times[0]) * 1e9
        except measure.MeasureError as error:
            log(f"no step response figures: {error}")
        return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maistep loop bench")
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--n", type=int, default=15, help="feedback division, 8 to 15")
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins, comma separated")
    parser.add_argument("--band", type=int, help="skip the search and use this band")
    parser.add_argument("--vctrl", type=float, help="skip the lock-point search and start from this vctrl (V)")
    parser.add_argument("--stop", type=float, default=LOOP_STOP * 1e9, help="end of the loop run (ns)")
    args = parser.parse_args(argv)
    try:
        search.target_count(args.n)
        corner = spice.Corner()
        standins = [name for name in args.stand_in.split(",") if name]
        bench = LoopBench(corner, args.n, standins)
        log(f"corner {corner.name}, N = {args.n}, stand-ins: {', '.join(standins) or 'none'}")

        if args.band is None:
            band, counts = search.band_search(bench.count, args.n)
            log(f"band {band}, counts {counts}")
        else:
            band = args.band
        code = search.pump_code(band)
        if args.vctrl is None:
            vctrl, gain = bench.lock_point(band)
            log(f"lock point {vctrl * 1e3:.2f} mV, Kvco/f {gain:.2f} per volt")
        else:
            vctrl, gain = args.vctrl, float("nan")
        figures = bench.loop(band, vctrl, args.stop * 1e-9)
    except (spice.SimulationError, measure.MeasureError, search.SearchError) as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    figures.update(band=band, icp_code=code, vctrl_lock_mv=vctrl * 1e3, kvco_per_v=gain)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
