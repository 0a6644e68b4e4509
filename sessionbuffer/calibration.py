# ============================================================================
# calibration.py : refresh ratio of one die on the model
# ============================================================================
"""Calibrator search on the model of one die.

    python3 -m sessionbuffer.calibration [--retention benches/retention.sp]

Run as a signoff command bench at each corner and sample. The sample's
column is characterised, the array's 256 cells and the replica's 8 are drawn
from the spread of its 16 cells, and the calibrator searches the replica in
the model. The ratio of the refresh interval to the array's worst retention
is printed.
"""

import pathlib
import re
import sys

import numpy as np

from sessionbuffer import agreement
from sessionbuffer import command
from sessionbuffer import characterise as block

ARRAY_CELLS   = 256
REPLICA_CELLS = 8
SOURCES       = ["rtl/calibrator.sv", "rtl/sessionbuffer_model.sv", "benches/scaled_clock.sv",
                 "benches/calibration.sv"]
FIGURE        = re.compile(r"(?m)^(\w+) = (%s)\s*$" % block.NUMBER)
FIGURES       = ["refresh_ratio", "refresh_interval_s", "array_retention_s", "replica_retention_s",
                 "calibration_time_s", "code_exponent", "code_mantissa", "code_top", "clock_scale_power"]


class CalibrationError(Exception):
    """A run or a result that can't give the figure."""


# ----------------------------------------------------------------------------
# Cells of the die
# ----------------------------------------------------------------------------

def column_cells(text):
    """(leak factor, fail level, written one) of each characterised row."""
    cells = {}
    for line in text.splitlines():
        found = re.match(r"cell\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
        if found:
            cells[int(found[1])] = tuple(float(value) for value in found.groups()[1:])
    if sorted(cells) != list(range(agreement.ROWS)):
        raise CalibrationError("parameter file holds cells %s with their written levels, expected 0 to %d"
                               % (sorted(cells), agreement.ROWS - 1))
    factors = np.array([cells[row] for row in range(agreement.ROWS)])
    if np.any(factors[:, 0] <= 0):
        raise CalibrationError("a characterised leak factor is not positive")
    return factors


def draw_cells(factors, seed, count=ARRAY_CELLS + REPLICA_CELLS):
    """count cells whose ln(leak factor), fail level and written one follow
    the normal distribution of the characterised rows, mean and covariance
    alike.

    Sixteen rows can't show the tail of 256, so the cells are drawn from the
    rows' distribution rather than resampled from the rows themselves. The
    covariance keeps the written level's rise with the leak, which both
    follow T1's threshold."""
    sample = np.column_stack([np.log(factors[:, 0]), factors[:, 1], factors[:, 2]])
    mean = sample.mean(axis=0)
    covariance = np.cov(sample, rowvar=False)
    drawn = np.random.default_rng(seed).multivariate_normal(mean, covariance, size=count)
    return [(float(np.exp(log_factor)), float(level), float(one)) for log_factor, level, one in drawn]


def die_parameters(text, cells):
    """The parameter file with its cell lines replaced by the die's cells,
    array cells first and the replica's last."""
    lines = [line for line in text.splitlines() if not line.startswith("cell ")]
    lines.append("# %d array and %d replica cells drawn from the characterised rows"
                 % (ARRAY_CELLS, REPLICA_CELLS))
    lines += ["cell %d %.6f %.6f %.6f" % (index, factor, level, one)
              for index, (factor, level, one) in enumerate(cells)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def calibrate(retention, tables=None):
    root = pathlib.Path.cwd()
    folder = pathlib.Path(block.environment("SIGNOFF_DIR")).resolve()
    seed = int(block.environment("SIGNOFF_SEED"))

    # characterisation of this corner and sample
    characterised = folder / "characterisation"
    characterised.mkdir(exist_ok=True)
    characterised_figures = dict(block.shared_characterise(retention, characterised, tables))
    parameters = (characterised / "model.txt").read_text()

    # the die and its calibration
    cells = draw_cells(column_cells(parameters), seed)
    path = folder / "die.txt"
    path.write_text(die_parameters(parameters, cells))
    output = agreement.simulate_model(folder, root, "calibration", SOURCES,
                                      ["+cells=%s" % path], "calibration")
    found = dict(FIGURE.findall(output))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CalibrationError("calibration printed no %s" % ", ".join(missing))
    if int(found["code_top"]):
        raise CalibrationError("the replica passed at the top of the code range")
    return ([(name, float(found[name])) for name in FIGURES]
            + [(name, characterised_figures[name]) for name in ("i_1v_a", "floor_current_a")])


def main(argv=None):
    return command.main(__doc__, "calibration", calibrate,
                        (block.CharacteriseError, agreement.AgreementError, CalibrationError), argv)


if __name__ == "__main__":
    sys.exit(main())
