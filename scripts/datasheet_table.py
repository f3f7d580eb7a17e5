#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py  electrical characteristics from a sign-off run
# ==============================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FIGURE  = re.compile(r"^([a-z_0-9]+) = (-?[0-9.eE+-]+)\s*$")


class TableError(Exception):
    pass


def printed(path):
    """Figures that a bench printed as 'name = value'."""
    if not path.is_file():
        raise TableError(f"missing {path}")
    values = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def bench(spec, name, corner, figure, logs=("command.log", "post.log", "run.log")):
    for log in logs:
        path = spec / name / corner / log
        if path.is_file():
            values = printed(path)
            if figure in values:
                return values[figure]
    raise TableError(f"{name} at {corner} printed no {figure}")


def rows(spec):
    """Row values of values.csv, by row and place."""
    table = {}
    with open(spec / "values.csv") as stream:
        for line in csv.DictReader(stream):
            table.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    return table


# ------------------------------------------------------------------------------
# Characteristics
# ------------------------------------------------------------------------------

def characteristics(spec):
    values = rows(spec)

    def corners(name, figure):
        return {c: bench(spec, name, c, figure) for c in CORNERS}

    def by_corner(row):
        found = {}
        for place, value in values[row].items():
            corner = place.split()[0]
            if corner in CORNERS:
                found[corner] = max(found.get(corner, value), value)
        return found

    code0  = corners("band", "f_code0_ghz")
    code15 = corners("band", "f_code15_ghz")
    span   = {c: 100 * (code15[c] - code0[c]) / code0[c] for c in CORNERS}
    lag    = corners("macro", "q_lag_deg")
    idd    = corners("macro", "idd_ma")
    swing  = corners("macro", "vout_i_mv")
    quad   = max(values["quadrature_error"].values())

    return [
        ("Frequency, code 0", "", code0, "GHz", 3, "extracted", "band"),
        ("Frequency, code 15", "", code15, "GHz", 3, "extracted", "band"),
        ("Tuning range, code 0 to 15", "", span, "%", 1, "extracted", "band"),
        ("Largest step between adjacent codes", "", {"tt": bench(spec, "steps", "tt", "max_step_mhz")},
         "MHz", 2, "extracted", "steps"),
        ("Lag of Q behind I", "code 8", lag, "deg", 2, "extracted", "macro"),
        ("Quadrature error, mean and 3 sigma", "codes 0 and 15, 30 mismatch samples", {"tt": quad},
         "deg", 2, "extracted", "quad", "max"),
        ("Phase noise at 1 MHz, worst code", "", by_corner("phase_noise"), "dBc/Hz", 2,
         "model", "model"),
        ("Output amplitude, differential", "code 8, I output", swing, "mV", 0, "extracted", "macro"),
        ("Output amplitude, smallest", "codes 0 and 15, I and Q", by_corner("buffer_amplitude"),
         "mV", 0, "extracted", "band"),
        ("Largest other tone below the carrier", "codes 0 and 15", by_corner("single_tone"),
         "dB", 1, "extracted", "band"),
        ("Supply current, running", "code 8", idd, "mA", 2, "extracted", "macro"),
        ("Supply current, power-down",
         "code 9, clock stopped; the current rises with the code, so this is not a maximum over codes",
         by_corner("powerdown_current"), "uA", 3,
         "extracted", "pdown", "max"),
        ("Wake-up, enable to ready", "codes 0 and 15, 40 MHz clock, later enable phase",
         by_corner("wake_time"), "ns", 2, "extracted", "wake"),
        ("Frequency error at ready", "first ten periods, codes 0 and 15",
         by_corner("ready_frequency"), "%", 4, "extracted", "wake", "max"),
        ("Amplitude error at ready", "first ten periods, codes 0 and 15",
         by_corner("ready_amplitude"), "%", 3, "extracted", "wake", "max"),
    ]


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="build/signoff/enkwad/spec of a sign-off run")
    parser.add_argument("run", help="name of the run for the Run column")
    args = parser.parse_args()
    spec = Path(args.spec)

    print("| No. | Parameter | Condition | Min | Typ | Max | Unit | View | Run |")
    print("|---|---|---|---|---|---|---|---|---|")
    for number, (name, condition, values, unit, digits, view, source, *kind) in \
            enumerate(characteristics(spec), 1):
        where = "tt" if set(values) == {"tt"} else ("ff_hot" if set(values) == {"ff_hot"}
                                                     else "four corners")
        if condition:
            where = f"{where}, {condition}"
        low, high = min(values.values()), max(values.values())
        typical = values.get("tt")
        if kind == ["max"]:
            low = None
        if len(values) == 1:
            low = None
            high = None if typical is not None else high
        print(f"| E{number} | {name} | {where} | {cell(low, digits)} | {cell(typical, digits)} "
              f"| {cell(high, digits)} | {unit} | {view} | {source} bench, {args.run} |")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, KeyError) as error:
        sys.exit(f"datasheet_table: {error}")
