# Bench sources and control bits
import sys

from benches import search

REFERENCE_HZ = search.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
EDGE = 20e-12
SOURCE_OHMS = 50
# Static control lines come from a source through the kit buffer's on-resistance at tt
# (BUFx2_ASAP7_75t_R, 10 uA drawn), low and high, which saves the buffer's devices and the
# stalls of trap at its input. A line that switches keeps its buffer.
HOLD_OHMS = {0: 970, 1: 1340}
CONTROL_BITS = ("reg_en", "preset_en", "pump_en", "div_hold", "band0", "band1", "band2", "band3", "band4",
                "icp0", "icp1", "icp2", "icp3", "nsel0", "nsel1", "nsel2", "gate")


def log(text):
    # Write each line in one call, because the parallel runs log from several threads
    sys.stderr.write(f"fit: {text}\n")
    sys.stderr.flush()


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def driven(controls, vdd, names=CONTROL_BITS):
    """Each control bit from a source through 50 ohm and a kit buffer.

    A value is 0, 1, [(time, level)] or the text of a source. A list starts low unless
    its first time is 0.
    """
    lines = []
    for name in names:
        value = controls[name]
        if isinstance(value, str):
            source = value
        elif isinstance(value, (int, bool)):
            source = f"DC {vdd * int(value)}"
        else:
            points, level = [], 0
            for time, new in value:
                if time == 0:
                    points.append(f"0 {vdd * new}")
                else:
                    points += [f"{time:.6e} {vdd * level}", f"{time + EDGE:.6e} {vdd * new}"]
                level = new
            source = "PWL(" + " ".join(points) + ")"
        lines.append(f"V{name} {name}_source 0 {source}")
        lines.append(f"R{name} {name}_source {name}_drive {SOURCE_OHMS}")
        lines.append(f"Cw_{name} {name}_drive 0 {{cwire}}")
        lines.append(f"X{name} {name}_drive vdd_logic 0 {name} BUFx2_ASAP7_75t_R")
    return "\n".join(lines)


def reference(first_edge, vdd, name="ref"):
    """250 MHz reference through 50 ohm and a kit buffer; the source's first rise is centred at first_edge."""
    return "\n".join([
        f"V{name} {name}_source 0 PULSE(0 {vdd} {first_edge - EDGE / 2:.6e} {EDGE} {EDGE} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        f"R{name} {name}_source {name}_drive {SOURCE_OHMS}",
        f"Cw_{name} {name}_drive 0 {{cwire}}",
        f"X{name} {name}_drive vdd_logic 0 {name}_in BUFx2_ASAP7_75t_R",
    ])


def held(controls, vdd):
    """Each static control bit from its source through the kit buffer's on-resistance, as deck lines."""
    lines = []
    for name, value in controls.items():
        if isinstance(value, (list, tuple, str)) or value not in (0, 1):
            raise ValueError(f"{name} does not hold a static bit")
        level = int(value)
        lines += [f"V{name} {name}_source 0 DC {vdd * level}",
                  f"R{name} {name}_source {name} {HOLD_OHMS[level]}",
                  f"Cw_{name} {name} 0 {{cwire}}"]
    return lines


def hold_at(name, level, vdd):
    """Control lines that move a held line to another level between runs."""
    return [f"alter v{name} dc = {vdd * level}", f"alter r{name} = {HOLD_OHMS[level]}"]
