# ============================================================================
# offset.py : sense amplifier offset over mismatch samples
# ============================================================================
"""Mean, sigma and mean plus three sigma of the offset bench's samples.

    python3 -m sessionbuffer.offset RUN_DIR

RUN_DIR holds the sample folders that signoff sim writes for the
sense_offset bench (CORNER_sample_N/run.log). Every sample must print
offset_mv, or the command fails.
"""

import argparse
import pathlib
import re
import statistics as stats
import sys

FIGURE = re.compile(r"^offset_mv = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


class OffsetError(Exception):
    """A sample without a trustworthy figure."""


def sample_offset(text):
    """The one offset_mv that a sample's log prints."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise OffsetError("expected one offset_mv line, found %d" % len(found))
    return float(found[0])


def statistics(values):
    """Mean, sample sigma and mean plus three sigma."""
    if len(values) < 2:
        raise OffsetError("at least two samples are needed, got %d" % len(values))
    sigma = stats.stdev(values)
    return stats.mean(values), sigma, stats.mean(values) + 3 * sigma


def corners(run_dir):
    """Offsets per corner, read from every sample folder of a run."""
    found = {}
    for folder in sorted(pathlib.Path(run_dir).iterdir()):
        match = FOLDER.match(folder.name)
        if not match or not folder.is_dir():
            continue
        log = folder / "run.log"
        if not log.is_file():
            raise OffsetError("%s has no run.log" % folder)
        try:
            value = sample_offset(log.read_text(errors="replace"))
        except OffsetError as error:
            raise OffsetError("%s: %s" % (folder.name, error)) from None
        found.setdefault(match["corner"], []).append(value)
    if not found:
        raise OffsetError("no sample folders in %s" % run_dir)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir")
    args = parser.parse_args(argv)
    try:
        table = corners(args.run_dir)
    except OffsetError as error:
        print("offset: %s" % error, file=sys.stderr)
        return 1
    worst = None
    for corner, values in table.items():
        mean, sigma, bound = statistics(values)
        print("%-10s samples %2d  mean %6.2f mV  sigma %5.2f mV  mean+3sigma %6.2f mV"
              % (corner, len(values), mean, sigma, bound))
        if worst is None or bound > worst[1]:
            worst = (corner, bound)
    print("worst mean+3sigma = %.2f mV at %s" % (worst[1], worst[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
