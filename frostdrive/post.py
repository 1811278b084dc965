"""Print the figures of one bench from its waveform table in SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

# We hold numpy to one thread before it loads; benches post side by side and
# the tables are far too small to gain from a BLAS pool.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from frostdrive.measure import (  # noqa: E402
    MeasureError,
    measure_kick,
    measure_loop,
    measure_plain,
    measure_powerup_slow,
    measure_range,
    measure_step,
    measure_supply,
    measure_release,
    measure_wake,
    measure_wake_long,
    measure_wake_moved,
    read_table,
)


def loop(folder, options):
    return measure_loop(read_table(folder / "loop.txt", stop=options.stop))


def plain(folder, options):
    try:
        text = (folder / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"{folder / 'run.log'}: {error}") from None
    return measure_plain(text, read_table(folder / "loop.txt", stop=1e10))


def step(folder, options):
    return measure_step(read_table(folder / "step.txt", stop=options.stop))


def supply(folder, options):
    return measure_supply(read_table(folder / "supply.txt"), options.start, options.end)


def wake(folder, options):
    return measure_wake(read_table(folder / "wake.txt"))


def wake_long(folder, options):
    return measure_wake_long(read_table(folder / "wake_long.txt"))


def wake_moved(folder, options):
    return measure_wake_moved(read_table(folder / "wake_moved.txt"))


def powerup_slow(folder, options):
    return measure_powerup_slow(read_table(folder / "powerup_slow.txt"))


def release(folder, options):
    return measure_release(read_table(folder / "release.txt"))


def load_range(folder, options):
    return measure_range(read_table(folder / "range.txt"))


def kick(folder, options):
    return measure_kick(read_table(folder / "kick.txt"), options.draw, options.back)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m frostdrive.post", description=__doc__)
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    bench = benches.add_parser("loop", help="loop gain from loop.txt")
    bench.add_argument("--stop", type=float, default=1e10, metavar="HZ",
                       help="last frequency of the sweep (default 1e10)")
    bench.set_defaults(measure=loop)

    bench = benches.add_parser("integration", help="operating point from run.log and loop gain from loop.txt")
    bench.set_defaults(measure=plain)

    bench = benches.add_parser("step", help="settling from step.txt")
    bench.add_argument("--stop", type=float, required=True, metavar="SECONDS",
                       help="last time of the run")
    bench.set_defaults(measure=step)

    bench = benches.add_parser("supply", help="supply current from supply.txt")
    bench.add_argument("--from", dest="start", type=float, required=True, metavar="SECONDS")
    bench.add_argument("--to", dest="end", type=float, required=True, metavar="SECONDS")
    bench.set_defaults(measure=supply)

    bench = benches.add_parser("wake", help="wake-up after power-down from wake.txt")
    bench.set_defaults(measure=wake)

    bench = benches.add_parser("wake_long", help="wake-up after a long power-down from wake_long.txt")
    bench.set_defaults(measure=wake_long)

    bench = benches.add_parser("wake_moved", help="wake-up into a moved load from wake_moved.txt")
    bench.set_defaults(measure=wake_moved)

    bench = benches.add_parser("powerup_slow", help="slow supply ramp up and down from powerup_slow.txt")
    bench.set_defaults(measure=powerup_slow)

    bench = benches.add_parser("release", help="n1 as run rises in three buffers, from release.txt")
    bench.set_defaults(measure=release)

    bench = benches.add_parser("range", help="load_range switched high and low again, from range.txt")
    bench.set_defaults(measure=load_range)

    bench = benches.add_parser("kick", help="recovery from charge kicks from kick.txt")
    bench.add_argument("--draw", type=float, required=True, metavar="SECONDS",
                       help="time the charge is drawn from the output")
    bench.add_argument("--back", type=float, required=True, metavar="SECONDS",
                       help="time the charge is returned")
    bench.set_defaults(measure=kick)
    return top


def main(argv=None):
    options = parser().parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set; it names the folder of the bench tables", file=sys.stderr)
        return 1

    # We measure every figure before printing any, so a failure leaves no partial list.
    try:
        figures = options.measure(Path(folder), options)
    except MeasureError as error:
        print(f"post: {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
