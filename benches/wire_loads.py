# Wire-load comparison
import argparse
import csv
import pathlib
import sys
import tomllib


class CompareError(Exception):
    pass


def read_rows(limits_path):
    """The [[spec]] rows of a limits file, by name, with their min, max, unit and stretch flag."""
    try:
        data = tomllib.loads(pathlib.Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {limits_path}: {error}") from error
    rows = {}
    for spec in data.get("spec", []):
        if "name" not in spec or ("min" not in spec and "max" not in spec):
            raise CompareError(f"{limits_path}: a row without a name or a limit")
        rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                              "stretch": bool(spec.get("stretch", False))}
    if not rows:
        raise CompareError(f"{limits_path}: no [[spec]] rows")
    return rows


def read_values(path):
    """Every judged value of a sign-off run's values.csv, as (where, value) by row."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CompareError(f"{path}: not a values table (row, where, value)")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise CompareError(f"{path}: unparsed value in row {line.get('row')}: {line.get('value')}") from error
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    return values


def margin(limits, value):
    """Distance of a value inside its limits, negative outside, against the nearer limit."""
    distances = []
    if limits["min"] is not None:
        distances.append(value - limits["min"])
    if limits["max"] is not None:
        distances.append(limits["max"] - value)
    return min(distances)


def worst(limits, points):
    """The (where, value, margin) of the point with the least margin."""
    if not points:
        return None
    where, value = min(points, key=lambda point: margin(limits, point[1]))
    return where, value, margin(limits, value)


def compare(rows, base, doubled):
    """One line per row: its worst figure and margin at each load, and the change in margin."""
    lines = []
    for name, limits in rows.items():
        first, second = worst(limits, base.get(name, [])), worst(limits, doubled.get(name, []))
        change = None if first is None or second is None else second[2] - first[2]
        lines.append({"row": name, "limits": limits, "base": first, "doubled": second, "change": change})
    return lines


def limit_text(limits):
    parts = []
    if limits["min"] is not None:
        parts.append(f">= {limits['min']:g}")
    if limits["max"] is not None:
        parts.append(f"<= {limits['max']:g}")
    return " and ".join(parts) + (f" {limits['unit']}" if limits["unit"] else "")


def figure_text(result):
    if result is None:
        return "not measured"
    where, value, distance = result
    text = f"{value:.4g} ({where})"
    return text + (" fails" if distance < 0 else "")


def table(lines, base_name, doubled_name):
    out = [f"| Row | Limit | {base_name} | {doubled_name} | Margin at {base_name} | Margin at {doubled_name} | Change |",
           "|---|---|---|---|---|---|---|"]
    for line in lines:
        name = line["row"] + (" (stretch)" if line["limits"]["stretch"] else "")
        margins = [f"{result[2]:.4g}" if result else "" for result in (line["base"], line["doubled"])]
        change = "" if line["change"] is None else f"{line['change']:+.4g}"
        out.append(f"| {name} | {limit_text(line['limits'])} | {figure_text(line['base'])} | "
                   f"{figure_text(line['doubled'])} | {margins[0]} | {margins[1]} | {change} |")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two sign-off runs row by row")
    parser.add_argument("limits", help="the limits file with the [[spec]] rows")
    parser.add_argument("base", help="values.csv of the run at the specification's wire load")
    parser.add_argument("doubled", help="values.csv of the run with doubled wire loads")
    parser.add_argument("--names", nargs=2, default=("0.15 fF", "0.3 fF"), help="column names of the two runs")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.limits)
        sys.stderr.write(f"wire loads: {len(rows)} rows, reading {args.base} and {args.doubled}\n")
        lines = compare(rows, read_values(args.base), read_values(args.doubled))
    except CompareError as error:
        sys.stderr.write(f"wire loads: {error}\n")
        return 1
    print(table(lines, *args.names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
