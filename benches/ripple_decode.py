# Ripple bench: count check and decode by the logic's counter
import os
import pathlib
import sys

import numpy as np

from benches import icarus, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "maistep_ctrl.sv"
REPLAY_BENCH = ROOT / "tb" / "maistep_ripple_replay_tb.sv"
REPLAY_TOP = "maistep_ripple_replay_tb"
DATA = "ripple.txt"
HOLD_DATA = "ripple_hold.txt"
SIGNALS = ("v(vdd)", "v(count_clk)", "v(gate)", "v(q0)", "v(q1)", "v(q2)", "v(xripple.gate1)", "v(xripple.cclk)")
WINDOW = 64e-9
WINDOW_TOLERANCE = 0.5e-9
READ_DELAY = 40e-9
# The hold must start within this fraction of vdd of where the window ended
JOIN_TOLERANCE = 0.01
# A bit within this fraction of vdd / 2 of mid-rail reads as neither 0 nor 1
VALID_MARGIN = 0.3
DECODES = tuple((divide, offset) for divide in (8, 15) for offset in (-1, 0, 1))


class RippleError(Exception):
    pass


def log(text):
    sys.stderr.write(f"ripple: {text}\n")
    sys.stderr.flush()


def join_runs(window, hold, vdd):
    """One record from the window run and the hold run that starts from its last point."""
    for name, values in window.items():
        if name == "time":
            continue
        step = abs(float(hold[name][0]) - float(values[-1]))
        if step > JOIN_TOLERANCE * vdd:
            raise RippleError(f"{name} starts the hold {step * 1e3:.1f} mV from where the window ended")
    if hold["time"].size < 2 or hold["time"][0] != 0:
        raise RippleError("the hold run does not start at 0")
    offset = float(window["time"][-1])
    return {name: np.concatenate([values, hold[name][1:] + (offset if name == "time" else 0.0)])
            for name, values in window.items()}


def gate_window(time, gate, level):
    """The gate's one rise and one fall at level, about a 64 ns window apart."""
    rises = measure.crossings(time, gate, level, "rise")
    falls = measure.crossings(time, gate, level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise RippleError(f"the gate rose {rises.size} and fell {falls.size} times; one window expected")
    opened, closed = float(rises[0]), float(falls[0])
    if abs(closed - opened - WINDOW) > WINDOW_TOLERANCE:
        raise RippleError(f"the gate was open {(closed - opened) * 1e9:.3f} ns, not {WINDOW * 1e9:.0f} ns")
    return opened, closed


def taking_edge(clock_edges, crossing, taken, period):
    """The clock edge at which the synchroniser took a gate edge: the last one before its first stage moved.

    A gate edge that crosses just before a clock edge can miss that edge's setup time and be
    taken by the next one, so the edge may lie up to a period and a quarter after the crossing,
    and up to a quarter period before it. Any other edge is a synchroniser fault.
    """
    before = clock_edges[clock_edges < taken]
    if before.size == 0:
        raise RippleError(f"no clock edge before the synchroniser moved at {taken * 1e9:.3f} ns")
    edge = float(before[-1])
    if not crossing - period / 4 <= edge <= crossing + 1.25 * period:
        raise RippleError(f"the synchroniser took the gate edge at {crossing * 1e9:.3f} ns on the clock edge "
                          f"at {edge * 1e9:.3f} ns")
    return edge


def ring_cycles(time, clock, gate, first_stage, level):
    """Rising clock edges from the edge that took the gate's rise up to the one that took its fall.

    Returns (cycles, opened, closed, ring frequency over the window). The count includes the edge
    that took the rise and excludes the one that took the fall, which is what the ripple counts
    after its two synchroniser stages and its enable latch.
    """
    opened, closed = gate_window(time, gate, level)
    edges = measure.crossings(time, clock, level, "rise")
    inside = edges[(edges >= opened) & (edges <= closed)]
    if inside.size < 3:
        raise RippleError("fewer than 3 clock edges in the window")
    period = measure.period(inside)
    moved_up = measure.crossings(time, first_stage, level, "rise")
    moved_down = measure.crossings(time, first_stage, level, "fall")
    moved_up = moved_up[moved_up > opened - period / 4]
    moved_down = moved_down[moved_down > closed - period / 4]
    if moved_up.size == 0 or moved_down.size == 0:
        raise RippleError("the synchroniser's first stage did not follow the gate")
    start = taking_edge(edges, opened, float(moved_up[0]), period)
    stop = taking_edge(edges, closed, float(moved_down[0]), period)
    cycles = int(np.count_nonzero((edges >= start - period / 4) & (edges < stop - period / 4)))
    return cycles, opened, closed, 1 / period


def level_at(time, value, at, vdd):
    """Logic level of a waveform at a time, refusing one near mid-rail."""
    sample = float(np.interp(at, time, value))
    if abs(sample - vdd / 2) < VALID_MARGIN * vdd / 2:
        raise RippleError(f"a bit reads {sample:.3f} V at {at * 1e9:.3f} ns, neither 0 nor 1")
    return int(sample > vdd / 2)


def logic_count(time, q0, q1, q2, opened, read, vdd):
    """The count that the logic keeps: 8 per falling q2 once q2 has risen after the gate opened, plus q2 q1 q0."""
    level = vdd / 2
    rises = measure.crossings(time, q2, level, "rise")
    rises = rises[(rises > opened) & (rises <= read)]
    wraps = 0
    if rises.size:
        falls = measure.crossings(time, q2, level, "fall")
        wraps = int(np.count_nonzero((falls > rises[0]) & (falls <= read)))
    bits = [level_at(time, q, read, vdd) for q in (q0, q1, q2)]
    return 8 * wraps + bits[0] + 2 * bits[1] + 4 * bits[2]


def bit_edges(time, value, level, start):
    """(time, level) of every crossing of one bit after start, in time order."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    edges = [(float(t), 1) for t in rises if t > start] + [(float(t), 0) for t in falls if t > start]
    return sorted(edges)


def truncated_edges(time, gated_clock, bits, opened, cycles, vdd):
    """The edges that q0..q2 carry when the gate closes after the given number of counted cycles.

    q0 keeps its edges up to the next rising edge of the gated clock. Each later bit keeps its
    edges up to the first fall of the bit before it that was dropped, because an edge of bit k
    is made by a fall of bit k - 1 less than a clock cycle earlier. Returns (levels at the gate's
    rise, [(time from the rise, bit, level)]) in time order.
    """
    level = vdd / 2
    counted = measure.crossings(time, gated_clock, level, "rise")
    counted = counted[counted > opened]
    if counted.size <= cycles:
        raise RippleError(f"the gated clock rose {counted.size} times in the window, {cycles + 1} needed")
    initial = [level_at(time, q, opened, vdd) for q in bits]
    events = []
    cut = float(counted[cycles])
    for index, q in enumerate(bits):
        edges = bit_edges(time, q, level, opened)
        events += [(at - opened, index, value) for at, value in edges if at < cut]
        dropped = [at for at, value in edges if at >= cut and value == 0]
        cut = dropped[0] if dropped else float(time[-1])
    events.sort()
    return initial, events


def write_edges(path, initial, events):
    lines = [" ".join(str(level) for level in initial)]
    lines += [f"{offset * 1e12:.3f} {index} {value}" for offset, index, value in events]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def replay_count(text):
    """The count from the replay's single 'replay: count = N' line."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("replay: count")]
    if len(lines) != 1:
        raise RippleError(f"the replay printed {len(lines)} count lines, one expected")
    try:
        return int(lines[0].split("=", 1)[1])
    except (IndexError, ValueError) as error:
        raise RippleError(f"garbled line {lines[0]!r}") from error


def decode(image, folder, initial, events, divide, cycles):
    name = f"replay_n{divide}_{cycles}"
    path = pathlib.Path(folder) / f"{name}.edges"
    write_edges(path, initial, events)
    text = icarus.run(image, folder, name, {"edges": path.name, "n": divide})
    return replay_count(text)


def figures(folder):
    """(name, value, description) of every figure of one run of the ripple deck."""
    folder = pathlib.Path(folder)
    try:
        window = measure.read_wrdata(folder / DATA, SIGNALS)
        hold = measure.read_wrdata(folder / HOLD_DATA, SIGNALS)
    except measure.MeasureError as error:
        raise RippleError(str(error)) from error
    vdd = float(np.median(window["v(vdd)"]))
    if not 0.5 < vdd < 1.0:
        raise RippleError(f"vdd reads {vdd:.3f} V")

    # Join the hold to the window
    wave = join_runs(window, hold, vdd)
    time = wave["time"]
    log(f"window run to {time[window['time'].size - 1] * 1e9:.3f} ns, hold run to {time[-1] * 1e9:.3f} ns")
    level = vdd / 2
    bits = [wave["v(q0)"], wave["v(q1)"], wave["v(q2)"]]

    # Count the window against the ring
    cycles, opened, closed, frequency = ring_cycles(time, wave["v(count_clk)"], wave["v(gate)"],
                                                    wave["v(xripple.gate1)"], level)
    read = closed + READ_DELAY
    if time[-1] < read:
        raise RippleError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the read at {read * 1e9:.3f} ns")
    counted = logic_count(time, *bits, opened, read, vdd)
    log(f"window {opened * 1e9:.3f} to {closed * 1e9:.3f} ns: {cycles} ring cycles, {counted} counted, "
        f"ring {frequency / 1e9:.4f} GHz")
    results = [("count_error", abs(counted - cycles), "the window of 64 ns, read 40 ns after the gate closed"),
               ("ring_ghz", frequency / 1e9, "the ring at band 0 and vctrl 0.55 V over the window")]

    # Decode the truncated windows with the logic's counter
    image = icarus.build([LOGIC, REPLAY_BENCH], REPLAY_TOP, folder, "replay_tb")
    for divide, offset in DECODES:
        target = 16 * divide + offset
        if target > cycles:
            raise RippleError(f"the window holds {cycles} ring cycles, fewer than {target}")
        initial, events = truncated_edges(time, wave["v(xripple.cclk)"], bits, opened, target, vdd)
        count = decode(image, folder, initial, events, divide, target)
        log(f"decode N = {divide}, {target} cycles: the logic reads {count}")
        results.append(("count_error", abs(count - target), f"the logic's decode at N = {divide}, {target} cycles"))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ripple: error: SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        results = figures(folder)
    except (RippleError, measure.MeasureError, icarus.IcarusError) as error:
        print(f"ripple: error: {error}", file=sys.stderr)
        return 1
    for order, (name, value, about) in enumerate(results):
        log(f"printed value {order} of {name} is {value:g}, {about}")
    for name, value, _ in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
