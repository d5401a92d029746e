import argparse
import math
import sys
from pathlib import Path

from jewpa import measure, post
from jewpa.testmode import DEFAULT_PATH, fit, predict, save


# COMMAND LINE

def read_run(folder):
    """(reading_mv, power_dbm) of one test-mode run folder, from its testmode.dat and testmode.timing."""
    folder = Path(folder)
    timing = measure.read_timing(folder / "testmode.timing")
    return post.testmode_point(measure.read_waves(folder / "testmode.dat"), timing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewpa.testmode_fit")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the curve to test-mode run folders at tt")
    fitting.add_argument("folders", nargs="+", type=Path)
    fitting.add_argument("--output", type=Path, default=DEFAULT_PATH)
    args = parser.parse_args(argv)

    try:
        readings, powers = zip(*map(read_run, args.folders))
        curve = fit(readings, powers)
    except (OSError, ValueError) as error:
        print(f"jewpa.testmode: {error}", file=sys.stderr)
        return 1

    residuals = [predict(curve, reading) - power for reading, power in zip(readings, powers)]
    note = (f"Fitted to {len(readings)} runs with readings from {min(readings):.4g} to {max(readings):.4g} mV; "
            f"rms residual {math.sqrt(sum(r * r for r in residuals) / len(residuals)):.3f} dB, "
            f"worst {max(map(abs, residuals)):.3f} dB.")
    save(args.output, curve, note)
    print(f"{args.output}: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
