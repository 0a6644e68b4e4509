# ============================================================================
# dies.py : refresh ratio and array yield over many model dies
# ============================================================================
"""Refresh ratio and array yield of the model over many dies.

    python3 -m sessionbuffer.dies RUNS OUT [--dies 1000] [--floor-us 1.5]

RUNS is the calibration bench's spec folder, whose runs hold each sample's
characterisation. For each corner the characterised rows of its samples are
pooled, and every die draws its 256 array and 8 replica cells from their
distribution, as the calibration bench does for one die. The dies are
calibrated in Verilator, and a summary per corner is printed.
"""

import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

from sessionbuffer import calibration

SOURCES = calibration.SOURCES
FIGURE  = re.compile(r"(?m)^die (\d+) (\w+) = (\S+)\s*$")
WINDOW  = (0.5, 0.9)


class DiesError(Exception):
    """A run or an input that can't give the record."""


def corner_runs(runs):
    """Characterised parameter files of each corner, in sample order."""
    found = {}
    for path in sorted(pathlib.Path(runs).glob("*_sample_*/characterisation/model.txt")):
        corner = re.match(r"(.+)_sample_\d+$", path.parent.parent.name)[1]
        found.setdefault(corner, []).append(path)
    if not found:
        raise DiesError("%s holds no characterised samples" % runs)
    return found


def write_dies(paths, folder, count):
    """count die files in folder, each drawn from the pooled rows of paths
    with its own seed."""
    texts = [path.read_text() for path in paths]
    rows = np.vstack([calibration.column_cells(text) for text in texts])
    folder.mkdir(parents=True, exist_ok=True)
    for die in range(count):
        cells = calibration.draw_cells(rows, seed=die + 1)
        (folder / ("die_%04d.txt" % die)).write_text(calibration.die_parameters(texts[0], cells))
    return len(rows)


def build(folder, root):
    """The calibration bench built once in Verilator."""
    done = subprocess.run(["verilator", "--binary", "--timing", "-O2", "--top-module", "calibration",
                           "-Mdir", str(folder / "verilator"), "-o", "calibration"]
                          + [str(root / source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise DiesError("verilator failed: %s" % done.stderr.strip()[-2000:])
    return folder / "verilator" / "calibration"


def calibrate(program, folder, count):
    done = subprocess.run([str(program), "+dies=%d" % count, "+die_folder=%s" % folder],
                          capture_output=True, text=True)
    (folder / "calibration.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DiesError("calibration of %s failed (exit %d)" % (folder, done.returncode))
    figures = {}
    for die, name, value in FIGURE.findall(done.stdout):
        figures.setdefault(name, {})[int(die)] = float(value)
    for name in ("refresh_ratio", "array_retention_s", "calibration_time_s"):
        if sorted(figures.get(name, {})) != list(range(count)):
            raise DiesError("calibration of %s printed %s for %d of %d dies"
                            % (folder, name, len(figures.get(name, {})), count))
    return {name: np.array([values[die] for die in range(count)]) for name, values in figures.items()}


def summary(corner, rows, figures, floor_s):
    ratio = figures["refresh_ratio"]
    array = figures["array_retention_s"]
    outside = int(np.sum((ratio < WINDOW[0]) | (ratio > WINDOW[1])))
    return ("%s: %d dies from %d characterised rows; refresh ratio %.3f to %.3f, mean %.3f, "
            "1st and 99th percentile %.3f and %.3f, %d outside %.1f to %.1f; array worst retention "
            "%.4g to %.4g s, %d of %d at or above %.3g s; calibration time %.4g to %.4g s"
            % (corner, len(ratio), rows, ratio.min(), ratio.max(), ratio.mean(),
               np.percentile(ratio, 1), np.percentile(ratio, 99), outside, WINDOW[0], WINDOW[1],
               array.min(), array.max(), int(np.sum(array >= floor_s)), len(array), floor_s,
               figures["calibration_time_s"].min(), figures["calibration_time_s"].max()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--floor-us", type=float, default=1.5)
    args = parser.parse_args(argv)
    try:
        root = pathlib.Path.cwd()
        args.out.mkdir(parents=True, exist_ok=True)
        program = build(args.out.resolve(), root)
        for corner, paths in corner_runs(args.runs).items():
            folder = (args.out / corner).resolve()
            rows = write_dies(paths, folder, args.dies)
            print(summary(corner, rows, calibrate(program, folder, args.dies), args.floor_us * 1e-6),
                  flush=True)
    except (OSError, ValueError, calibration.CalibrationError, DiesError) as error:
        print("dies: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
