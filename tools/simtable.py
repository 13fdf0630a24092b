#!/usr/bin/env python3
"""Tables for doc/ from the spec/values.csv files that `signoff sim` leaves."""

import csv
import json
import math
import re
import sys
import tomllib

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    """The records cannot give a trustworthy table."""


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise TableError(f"not a number: {text!r}")
    return float(match.group(1)) * SI[match.group(2)]


def read_values(paths):
    """Rows of values.csv files: [(row, where, value, unit, netlist)], in file order."""
    records = []
    for path in paths:
        try:
            with open(path, newline="") as handle:
                reader = csv.reader(handle)
                header = next(reader, None)
                if tuple(header or ()) != COLUMNS:
                    raise TableError(f"{path}: header is {header}, not {list(COLUMNS)}")
                before = len(records)
                for number, fields in enumerate(reader, start=2):
                    if len(fields) != len(COLUMNS):
                        raise TableError(f"{path}:{number}: {len(fields)} fields")
                    value = float(fields[2])
                    if not math.isfinite(value):
                        raise TableError(f"{path}:{number}: value {fields[2]}")
                    records.append((fields[0], fields[1], value, fields[3], fields[4]))
                if len(records) == before:
                    raise TableError(f"{path}: no records (every run of it failed?)")
        except OSError as error:
            raise TableError(str(error)) from error
    if not records:
        raise TableError("no records")
    return records


def split_where(where):
    """'tt lgnd=0.1n rgnd=0.05' -> ('tt', {'lgnd': '0.1n', 'rgnd': '0.05'})."""
    corner, *settings = where.split()
    params = {}
    for setting in settings:
        name, sep, value = setting.partition("=")
        if not sep or not name or not value:
            raise TableError(f"unreadable setting {setting!r} in {where!r}")
        params[name] = value
    return corner, params


def holds(value, spec):
    """Whether a figure meets its row's bound or bounds."""
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def table(records, rows, by_corner=False, specs=None):
    """A markdown table: one line per place (corner and settings), one column per row.

    by_corner: one line per corner, each row's figure wherever it was taken (a row with settings,
    such as mu_ground's ground bonds, beside the plain ones); a row twice at one corner is an error.
    specs: {row: spec}; a figure outside its row's bound is marked "(misses)"."""
    places, values, units = [], {}, {}
    for row, where, value, unit, _ in records:
        if row not in rows:
            continue
        if by_corner:
            where = split_where(where)[0]
            if (where, row) in values:
                raise TableError(f"row {row} twice at {where}")
        if where not in places:
            places.append(where)
        values[(where, row)] = value
        units[row] = unit
    missing = [(w, r) for w in places for r in rows if (w, r) not in values]
    if not places or missing:
        raise TableError(f"missing figures: {missing or rows}")
    head = ["where"] + [f"{r} ({units[r]})" if units[r] else r for r in rows]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for where in places:
        cells = []
        for r in rows:
            value = values[(where, r)]
            miss = specs is not None and r in specs and not holds(value, specs[r])
            cells.append(f"{value:.4g}" + (" (misses)" if miss else ""))
        lines.append("| " + " | ".join([where] + cells) + " |")
    return "\n".join(lines)


def largest_holding(records, row, param, bound, swept):
    """Per corner, the largest setting of param below the first one whose row figure is not above bound.

    swept lists every value of the sweep; a corner that lacks one of them is an error. Returns
    {corner: (largest holding value text or None, first failing value text or None)}.
    """
    sweeps = {}
    for name, where, value, _, _ in records:
        if name != row:
            continue
        corner, params = split_where(where)
        if param not in params:
            raise TableError(f"{where!r} has no {param}")
        sweeps.setdefault(corner, []).append((spice_number(params[param]), params[param], value))
    if not sweeps:
        raise TableError(f"no records of row {row}")
    result = {}
    wanted = sorted(spice_number(v) for v in swept)
    for corner, points in sweeps.items():
        points.sort()
        if [p[0] for p in points] != wanted:
            raise TableError(f"{corner}: {param} values {[p[1] for p in points]}, not the sweep {swept}")
        holding, failing = None, None
        for _, text, value in points:
            if value > bound:
                holding = text
            else:
                failing = text
                break
        result[corner] = (holding, failing)
    return result


def spec_rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from error
    rows = spec_rows(data["include"]) if "include" in data else []
    return rows + data.get("spec", [])


def worst(records, row, spec):
    """The worst (value, where) of a row's records against its bound; None when there is none."""
    points = [(value, where) for name, where, value, _, _ in records if name == row]
    if not points:
        return None
    return min(points) if "min" in spec else max(points)


def results_table(rows, extracted, schematic, states):
    """Markdown: each row's limit, its worst figure on the schematic and on the extracted core.

    A row with no extracted record is an error unless the report holds it open."""
    lines = ["| Row | Limit | Schematic, worst | Extracted, worst | State |", "|---|---|---|---|---|"]
    for spec in rows:
        name, unit = spec["name"], spec.get("unit", "")
        if name not in states:
            raise TableError(f"row {name} has no state in the report")
        bound = f">= {spec['min']:g}" if "min" in spec else f"<= {spec['max']:g}"
        if worst(extracted, name, spec) is None and states[name] != "open (pending)":
            raise TableError(f"row {name} is {states[name]} but has no extracted record")
        cells = []
        for records in (schematic, extracted):
            found = worst(records, name, spec)
            cells.append("not run" if found is None else f"{found[0]:.4g} {unit} ({found[1]})".replace("  ", " "))
        state = states[name] + (", stretch" if spec.get("stretch") else "")
        lines.append(f"| {name} | {bound} {unit} | {cells[0]} | {cells[1]} | {state} |".replace("  ", " "))
    return "\n".join(lines)


def spread(records, row, samples):
    """A row's mismatch samples 1..samples: least and greatest (value, sample), mean, standard
    deviation (n - 1), the count of runs and the failed runs, a sample with no record being one.

    The failed samples are counted and named, never dropped; no sample at all is an error."""
    found = {}
    for name, where, value, _, _ in records:
        match = re.fullmatch(r"\S+ sample (\d+)", where)
        if name != row or not match:
            continue
        number = int(match.group(1))
        if number in found or not 1 <= number <= samples:
            raise TableError(f"row {row}: sample {number} twice or outside 1..{samples}")
        found[number] = value
    if len(found) < 2:
        raise TableError(f"row {row}: {len(found)} of {samples} samples have a figure")
    values = [found[n] for n in sorted(found)]
    mean = sum(values) / len(values)
    sd = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return {"least": min((v, n) for n, v in found.items()),
            "greatest": max((v, n) for n, v in found.items()),
            "mean": mean, "sd": sd, "runs": samples,
            "failed": [n for n in range(1, samples + 1) if n not in found]}


def spread_table(records, rows, samples, specs):
    """Markdown: one line per row, the nominal figure (a record of a row with the same figure at a
    plain corner), the spread of its samples, how many miss its bound and which runs failed."""
    lines = ["| Row | Limit | Nominal | Least (sample) | Greatest (sample) | Mean | Std dev | Runs | "
             "Outside the limit | Failed runs |", "|" + "---|" * 10]
    for row in rows:
        spec, got = specs[row], spread(records, row, samples)
        unit = spec.get("unit", "")
        same = {name for name, other in specs.items() if other.get("figure") == spec.get("figure")}
        nominal = sorted({(value, where) for name, where, value, _, _ in records
                          if name in same and " " not in where})
        if len(nominal) != 1:
            raise TableError(f"row {row}: {len(nominal)} nominal figures of {spec.get('figure')}")
        bound = f">= {spec['min']:g}" if "min" in spec else f"<= {spec['max']:g}"
        values = [v for name, where, v, _, _ in records if name == row and " sample " in where]
        outside = sum(not holds(v, spec) for v in values)
        failed = f"{len(got['failed'])}" + (f" (samples {', '.join(map(str, got['failed']))})"
                                            if got["failed"] else "")
        cells = [row, f"{bound} {unit}".strip(), f"{nominal[0][0]:.5g} ({nominal[0][1]})",
                 f"{got['least'][0]:.5g} ({got['least'][1]})",
                 f"{got['greatest'][0]:.5g} ({got['greatest'][1]})",
                 f"{got['mean']:.5g}", f"{got['sd']:.3g}", str(got["runs"]), str(outside), failed]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def report_states(path):
    """Row name -> status of the spec check in a signoff report.json."""
    try:
        with open(path) as handle:
            spec = json.load(handle)["checks"]["spec"]
        states = {item["name"]: "open (pending)" if item.get("pending") else {"pass": "met", "fail": "missed"}
                  .get(item["status"], item["status"]) for item in spec["items"]}
        # Stretch rows gate nothing and stand among the notes: "stretch row NAME, met ..."
        for note in spec.get("notes", []):
            match = re.match(r"stretch row (\w+), (met|missed)\b", note)
            if match:
                states[match.group(1)] = match.group(2)
        return states
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec items ({error})") from error


def named_rows(config, names):
    """(rows, {name: spec}) for the comma-separated row names, each a row of the configuration."""
    specs = {spec["name"]: spec for spec in spec_rows(config)}
    rows = names.split(",")
    unknown = [r for r in rows if r not in specs]
    if unknown:
        raise TableError(f"{config} has no rows {unknown}")
    return rows, specs


def main(argv):
    """simtable.py ROW[,ROW...] FILE...
    simtable.py --largest ROW PARAM BOUND V1,V2,... FILE...
    simtable.py --results CONFIG REPORT.json EXTRACTED.csv SCHEMATIC.csv...
    simtable.py --corners CONFIG ROW[,ROW...] FILE...
    simtable.py --spread CONFIG SAMPLES ROW[,ROW...] FILE..."""
    try:
        if len(argv) >= 7 and argv[1] == "--largest":
            row, param, bound, swept = argv[2], argv[3], float(argv[4]), argv[5].split(",")
            result = largest_holding(read_values(argv[6:]), row, param, bound, swept)
            print(f"| corner | largest {param} with {row} > {bound:g} | first {param} that misses |")
            print("|---|---|---|")
            for corner, (holding, failing) in result.items():
                print(f"| {corner} | {holding or 'none'} | {failing or 'none in the sweep'} |")
        elif len(argv) >= 6 and argv[1] == "--results":
            rows = spec_rows(argv[2])
            print(results_table(rows, read_values([argv[4]]), read_values(argv[5:]), report_states(argv[3])))
        elif len(argv) >= 5 and argv[1] == "--corners":
            rows, specs = named_rows(argv[2], argv[3])
            print(table(read_values(argv[4:]), rows, by_corner=True, specs=specs))
        elif len(argv) >= 6 and argv[1] == "--spread":
            rows, specs = named_rows(argv[2], argv[4])
            print(spread_table(read_values(argv[5:]), rows, int(argv[3]), specs))
        elif len(argv) >= 3 and not argv[1].startswith("-"):
            print(table(read_values(argv[2:]), argv[1].split(",")))
        else:
            raise TableError(main.__doc__)
    except (TableError, ValueError) as error:
        print(f"simtable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
