import argparse
import re
import sys
from pathlib import Path

from jewpa.measure import MeasureError

POWER_DB = 0.2
HARMONIC2_DB = 1.0
QUADRANT = re.compile(r"(power_dbm|harmonic2_dbc)_(quadrant\d+)")


# RUN FOLDERS

def condition(folder):
    """(corner, cell volts) of a run, read from the deck that signoff wrote."""
    deck = folder / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasureError(f"{deck}: {error.strerror}") from None
    corner = re.match(r"\*\s*run at (\w+),", text)
    cell = re.search(r"^\.param vbat=([-+.\deE]+)\s*$", text, re.MULTILINE)
    if not corner or not cell:
        raise MeasureError(f"{deck}: no corner line or no vbat parameter")
    return corner.group(1), round(float(cell.group(1)), 4)


def quadrant_figures(folder):
    """{quadrant: {"power_dbm": value, "harmonic2_dbc": value}} from a run's post.log."""
    log = folder / "post.log"
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{log}: {error.strerror}") from None
    found = {}
    for line in lines:
        name, equals, value = line.partition("=")
        match = QUADRANT.fullmatch(name.strip())
        if not equals or not match:
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{log}: {line.strip()} is not a number") from None
        found.setdefault(match.group(2), {})[match.group(1)] = number
    if not found:
        raise MeasureError(f"{log}: no quadrant figures")
    for quadrant, pair in found.items():
        if len(pair) != 2:
            raise MeasureError(f"{log}: {quadrant} lacks its power or its H2")
    return found


def runs(root):
    """{(corner, cell volts): folder} of every transmit run under root.

    signoff runs a condition once for each way that the rows ask for it (a corner's own cell and the
    same cell named by a row), so one condition may have two folders. They are the same deck, so
    their quadrant figures must agree exactly, and the first folder stands for both.
    """
    found = {}
    for log in sorted(Path(root).rglob("post.log")):
        key = condition(log.parent)
        if key in found:
            if quadrant_figures(found[key]) != quadrant_figures(log.parent):
                raise MeasureError(f"{root}: two runs at {key[0]} with a {key[1]} V cell give different figures")
            continue
        found[key] = log.parent
    if not found:
        raise MeasureError(f"{root}: no run folders with a post.log")
    return found


# COMPARISON

def compare(short_root, long_root, power_db=POWER_DB, harmonic2_db=HARMONIC2_DB):
    """Rows (corner, cell, quadrant, short and long power, short and long H2, within) for every quadrant of every
    run of the bench against the same condition run long."""
    short, long = runs(short_root), runs(long_root)
    if short.keys() != long.keys():
        raise MeasureError(f"the runs differ: {sorted(short.keys() ^ long.keys())} only on one side")

    rows = []
    for key in sorted(short):
        brief, settled = quadrant_figures(short[key]), quadrant_figures(long[key])
        if brief.keys() != settled.keys():
            raise MeasureError(f"{key[0]} with a {key[1]} V cell: the quadrants differ between the runs")
        for quadrant in sorted(brief):
            power, harmonic = brief[quadrant]["power_dbm"], brief[quadrant]["harmonic2_dbc"]
            power_long, harmonic_long = settled[quadrant]["power_dbm"], settled[quadrant]["harmonic2_dbc"]
            within = abs(power - power_long) <= power_db and abs(harmonic - harmonic_long) <= harmonic2_db
            rows.append((*key, quadrant, power, power_long, harmonic, harmonic_long, within))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewpa.settled",
                                     description="Compare each quadrant of the transmit bench with the same "
                                                 "condition run long, from two signoff sim output folders.")
    parser.add_argument("short", type=Path, help="output folder of the bench as CI runs it")
    parser.add_argument("long", type=Path, help="output folder of the long run")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.short, args.long)
    except (OSError, ValueError) as error:
        print(f"jewpa.settled: {error}", file=sys.stderr)
        return 1

    print("| Corner | Cell | Quadrant | Power | Long | H2 | Long | Within |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, cell, quadrant, power, power_long, harmonic, harmonic_long, within in rows:
        print(f"| {corner} | {cell:g} V | {quadrant} | {power:.2f} dBm | {power_long:.2f} dBm | {harmonic:.1f} dBc "
              f"| {harmonic_long:.1f} dBc | {'yes' if within else 'no'} |")
    missed = sum(not row[-1] for row in rows)
    print(f"{len(rows) - missed} of {len(rows)} quadrants within {POWER_DB} dB of power and {HARMONIC2_DB} dB of H2")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
