"""Command line: figures from ngspice wrdata files, printed as name = value."""
import argparse
import sys

from . import rf
from .spiceio import DataError, read_wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dubla")
    commands = parser.add_subparsers(dest="command", required=True)
    gain = commands.add_parser("gain", help="gain in dB of a complex vector at one point of its sweep")
    gain.add_argument("file")
    gain.add_argument("--vector", required=True)
    gain.add_argument("--at", type=float, required=True, help="Hz; the sweep must hold it, nothing is interpolated")
    peak = commands.add_parser("peak", help="frequency of the largest magnitude")
    peak.add_argument("file")
    peak.add_argument("--vector", required=True)
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file)
        if args.vector not in data:
            raise DataError(f"{args.file}: no vector {args.vector}")
        if args.command == "gain":
            value = rf.gain_db(rf.at_frequency(data["frequency"], data[args.vector], args.at))
            print(f"gain_db = {value:.4f}")
        else:
            print(f"peak_hz = {rf.peak_frequency(data['frequency'], data[args.vector]):.6e}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
