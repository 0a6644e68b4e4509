# ============================================================================
# command.py : command-line wrapper of the model's command benches
# ============================================================================
"""Command line shared by the command benches that characterise a sample.

Each bench takes the retention deck and the folder of nominal corner tables,
prints its figures as "name = value" and exits 1 with the reason on an error
that stops it.
"""

import argparse
import pathlib
import sys


def main(doc, name, work, errors, argv=None):
    """Runs work(retention, tables) and prints its figures; returns the exit
    status."""
    parser = argparse.ArgumentParser(description=doc.splitlines()[0])
    parser.add_argument("--retention", type=pathlib.Path, default=pathlib.Path("benches/retention.sp"))
    parser.add_argument("--tables", type=pathlib.Path,
                        help="folder of nominal corner tables, whose fail level centres the reads")
    args = parser.parse_args(argv)
    try:
        figures = work(args.retention, args.tables)
    except (OSError, ValueError) + tuple(errors) as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        return 1
    for figure, value in figures:
        print("%s = %.6g" % (figure, value))
    return 0
