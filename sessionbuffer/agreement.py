# ============================================================================
# agreement.py : model retention against one transistor trial
# ============================================================================
"""Worst-cell retention of the model against the transistors.

    python3 -m sessionbuffer.agreement [--retention benches/retention.sp]

Run as a signoff command bench at each corner and sample. The sample is
characterised, the model predicts each row's retention from that
characterisation, and one transistor trial of the retention deck's own
circuit reads the model's weakest rows on rungs about the prediction and
every row once among them.
"""

import math
import pathlib
import re
import subprocess
import sys


from sessionbuffer import characterise as block
from sessionbuffer import command
from sessionbuffer import stimulus

ROWS = 16

# rungs about the model's prediction, and one round of every row among them
RUNG_LOW          = 0.86
RUNG_HIGH         = 1.16
RUNGS             = 7
EVERY_ROW_AFTER   = 3
EVERY_ROW_STEP    = 1.002
CANDIDATE_SPREAD  = 1.08
LEAST_CANDIDATES  = 2
MOST_CANDIDATES   = 4
MOST_TRIALS       = 2
STEP_PER_HOLD     = 1 / 200
LARGEST_STEP      = 5e-3

# Reads 20 ps apart after a hold of a minute need 15 digits of time
DIGITS            = 15

# schedule of the retention stimulus
PERIOD_S     = stimulus.PERIOD_NS * 1e-9
FIRST_READ_S = stimulus.read_rise_ns(0) * 1e-9
OFFSET_S     = (stimulus.read_rise_ns(0) - stimulus.rise_ns(0) - stimulus.PERIOD_NS / 2) * 1e-9

MODEL_SOURCES = ["rtl/sessionbuffer_model.sv", "benches/model_retention.sv"]
MODEL_ROW     = re.compile(r"(?m)^row (\d+) retention_s (%s)\s*$" % block.NUMBER)


class AgreementError(Exception):
    """A run or a result that can't give the figure."""


# ----------------------------------------------------------------------------
# Model prediction
# ----------------------------------------------------------------------------

def column_parameters(text):
    """A parameter file whose cell lines sit on column 0 of the model's array.

    The characterisation numbers the column's rows 0 to 15, while the model
    numbers array cells row * 16 + column."""
    lines = []
    for line in text.splitlines():
        cell = re.match(r"cell\s+(\d+)\s+(.*)$", line)
        if cell:
            line = "cell %d %s" % (int(cell[1]) * ROWS, cell[2])
        lines.append(line)
    if sum(line.startswith("cell ") for line in lines) != ROWS:
        raise AgreementError("parameter file has no cell line for each of the %d rows" % ROWS)
    return "\n".join(lines) + "\n"


def simulate_model(folder, root, top, sources, plusargs, name):
    """Compile a model bench with Icarus in folder and return its output."""
    image = folder / (name + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)]
                              + [str(root / source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise AgreementError("iverilog %s failed: %s" % (name, compiled.stderr.strip()))
    done = subprocess.run(["vvp", "-n", str(image)] + plusargs,
                          capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / (name + ".log")).write_text(output)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", output):
        raise AgreementError("vvp %s failed (exit %d); see %s"
                             % (name, done.returncode, folder / (name + ".log")))
    return output


def model_retention(folder, root, parameters):
    """Each row's retention in the model, in seconds."""
    path = folder / "model_column.txt"
    path.write_text(column_parameters(parameters))
    output = simulate_model(folder, root, "model_retention", MODEL_SOURCES,
                            ["+model_parameters=%s" % path], "model_retention")
    found = {int(row): float(value) for row, value in MODEL_ROW.findall(output)}
    if sorted(found) != list(range(ROWS)):
        raise AgreementError("model printed retention for rows %s, expected 0 to %d"
                             % (sorted(found), ROWS - 1))
    retention = [found[row] for row in range(ROWS)]
    if not all(value > 0 and math.isfinite(value) for value in retention):
        raise AgreementError("model retention %s is not positive" % retention)
    return retention


# ----------------------------------------------------------------------------
# Trial plan
# ----------------------------------------------------------------------------

def six_digits(value):
    """ngspice passes parameters on at six digits, so holds are rounded so."""
    return float("%.6g" % value)


def plan_trial(predicted):
    """Holds, spans and masks of the eight rounds, and the candidate rows.

    The candidates are the rows that the model puts within 8% of its weakest,
    two to four of them, and each rung reads them. The round of every row comes
    just after the third rung, at 0.95 of the prediction, where the model
    has every row pass, so that every row has a passing read and the bracket
    holds whichever row is worst. A round of every row at the top rung would
    fail the rows that the model rightly puts up to 16% above the weakest,
    and leave them with none."""
    weakest = min(predicted)
    order = sorted(range(ROWS), key=lambda row: predicted[row])
    candidates = [row for row in order[:MOST_CANDIDATES] if predicted[row] <= weakest * CANDIDATE_SPREAD]
    candidates = sorted(set(candidates) | set(order[:LEAST_CANDIDATES]))
    ratio = (RUNG_HIGH / RUNG_LOW) ** (1 / (RUNGS - 1))
    rungs = [weakest * RUNG_LOW * ratio ** rung - OFFSET_S for rung in range(RUNGS)]
    if rungs[0] <= 0:
        raise AgreementError("model retention %.4g s leaves no hold before the first read" % weakest)
    mask = sum(1 << row for row in candidates)
    rounds = [(hold, max(candidates) + 1, mask) for hold in rungs]
    rounds.insert(EVERY_ROW_AFTER, (rungs[EVERY_ROW_AFTER - 1] * EVERY_ROW_STEP, ROWS, (1 << ROWS) - 1))
    holds = [six_digits(hold) for hold, _, _ in rounds]
    for index in range(len(rounds) - 1):
        if holds[index + 1] - holds[index] < (rounds[index][1] + 1) * PERIOD_S:
            raise AgreementError("rounds at %.6g s and %.6g s overlap" % (holds[index], holds[index + 1]))
    return holds, [span for _, span, _ in rounds], [bits for _, _, bits in rounds], candidates


def alterations(holds, slots, masks):
    lines = []
    for index, (hold, span, mask) in enumerate(zip(holds, slots, masks), 1):
        lines += ["alterparam hold%d = %.6g" % (index, hold),
                  "alterparam slots%d = %d" % (index, span),
                  "alterparam mask%d = %d" % (index, mask)]
    return "\n".join(lines) + "\n"


def read_slots(slots, masks):
    """The slots that each round reads, within its span and its mask."""
    return [[slot for slot in range(span) if mask >> slot & 1] for span, mask in zip(slots, masks)]


def with_trial_stimulus(circuit, path):
    """The circuit with its retention stimulus swapped for the trial's own."""
    pattern = r"(?im)^\s*\.include\s+\S*/benches/stimulus/retention\.sp\s*$"
    if len(re.findall(pattern, circuit)) != 1:
        raise AgreementError("retention circuit has no single include of its stimulus")
    return re.sub(pattern, lambda _: ".include %s" % path, circuit)


def trial_deck(header, netlist, circuit, tolerances, device, holds, slots, masks, waves="trial.txt"):
    """The retention deck's circuit with one trial written in."""
    end = holds[-1] * 1.00001 + FIRST_READ_S + slots[-1] * PERIOD_S
    largest = min(holds[0] * STEP_PER_HOLD, LARGEST_STEP)
    saved = "v(sae) v(vref) v(dout0) v(xcolumn.rbl)"
    control = (block.CORNER_CONTROL.format(device=device, tolerances=tolerances)
               + alterations(holds, slots, masks)
               + block.WAVES_CONTROL.format(saved=saved, end=end, largest=largest,
                                            device=device, waves=waves, digits=DIGITS))
    return block.deck("model agreement: one retention trial on rungs about the model's prediction",
                      header, netlist, circuit, "", control)


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

def trial_reads(waves, holds, slots, masks, half):
    """(round, row, hold, read one, margin VREF - RBL at SAE) for every read.

    Every SAE rise after the read-back of row 15 must belong to a planned
    read, in order."""
    rises = []
    start = 0.0
    while True:
        rise = block.crossing(waves, "v(sae)", half, start, True)
        if rise is None:
            break
        rises.append(rise)
        start = rise + PERIOD_S / 2
    planned = [(index, row) for index in range(len(holds)) for row in range(slots[index])
               if masks[index] >> row & 1]
    after = [rise for rise in rises if rise > holds[0]]
    if len(after) != len(planned):
        raise AgreementError("trial shows %d reads after its first hold, planned %d"
                             % (len(after), len(planned)))
    reads = []
    for rise, (index, row) in zip(after, planned):
        clock = holds[index] + FIRST_READ_S + row * PERIOD_S
        if not clock < rise < clock + PERIOD_S:
            raise AgreementError("read of row %d in round %d came at %.9g s, outside its cycle at %.9g s"
                                 % (row, index + 1, rise, clock))
        fall = block.crossing(waves, "v(sae)", half, rise, False)
        if fall is None or fall > clock + PERIOD_S:
            raise AgreementError("SAE of row %d in round %d never fell" % (row, index + 1))
        margin = block.at(waves, "v(vref)", rise) - block.at(waves, "v(xcolumn.rbl)", rise)
        reads.append((index, row, holds[index], block.at(waves, "v(dout0)", fall) > half, margin))
    return reads


def bracket(reads):
    """Worst cell's retention bounds, hold plus the write-to-read offset.

    A stored level only falls, so every row passes at the shortest of the
    rows' longest passing holds, and the worst cell fails by the shortest
    hold at which any row read zero. A row never seen to pass leaves no
    lower bound."""
    best_pass = [0.0] * ROWS
    failing = None
    for _, row, hold, one, _ in reads:
        if one:
            best_pass[row] = max(best_pass[row], hold)
        elif failing is None or hold < failing:
            failing = hold
    passing = min(best_pass)
    if passing <= 0:
        raise AgreementError("row %d was never seen to pass, so the trial gives no lower bound"
                             % best_pass.index(passing))
    if failing is None:
        raise AgreementError("every read passed up to %.6g s, so the trial gives no upper bound"
                             % max(hold for _, _, hold, _, _ in reads))
    if passing >= failing:
        raise AgreementError("a row passed at %.6g s, beyond the shortest fail %.6g s" % (passing, failing))
    return passing + OFFSET_S, failing + OFFSET_S


def widening(reads):
    """The factor on the model's prediction for a second trial, or None.

    A trial in which every read passed gives no upper bound, and one in
    which a row never passed gives no lower bound, so a second trial runs
    its ladder one ladder's span above or below the first."""
    span = RUNG_HIGH / RUNG_LOW * (RUNG_HIGH / RUNG_LOW) ** (1 / (RUNGS - 1))
    passed = {row for _, row, _, one, _ in reads if one}
    if all(one for _, _, _, one, _ in reads):
        return span
    if passed != set(range(ROWS)):
        return 1 / span
    return None


def error_pct(model, passing, failing):
    """Model against the transistor figure, at the bracket's end farther from
    the model, in percent of that end."""
    return 100 * max(abs(model - passing) / passing, abs(model - failing) / failing)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def agree(retention, tables=None):
    root = pathlib.Path.cwd()
    folder = pathlib.Path(block.environment("SIGNOFF_DIR")).resolve()
    header = pathlib.Path(block.environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(block.environment("SIGNOFF_NETLIST"))
    supply = float(block.environment("SIGNOFF_VDD"))

    # characterisation of this corner and sample
    characterised = folder / "characterisation"
    characterised.mkdir(exist_ok=True)
    figures = dict(block.shared_characterise(retention, characterised, tables))
    parameters = (characterised / "model.txt").read_text()

    # model prediction
    predicted = model_retention(folder, root, parameters)
    model = min(predicted)
    print("model rows, weakest first: %s" % ", ".join(
        "%d %.6g s" % (row, predicted[row]) for row in sorted(range(ROWS), key=lambda row: predicted[row])))

    # transistor trial, on a stimulus whose rounds carry only the slots they
    # read, and a second one only where the first did not straddle the fail
    text = retention.read_text()
    circuit = block.retention_circuit(text, root)
    device = block.t1_device(netlist.read_text())
    reads, factor = [], 1.0
    for trials in range(1, MOST_TRIALS + 1):
        name = "trial" if trials == 1 else "trial%d" % trials
        holds, slots, masks, candidates = plan_trial([value * factor for value in predicted])
        print("%s: rows %s on holds %s s, every row at %.6g s"
              % (name, " ".join(map(str, candidates)),
                 " ".join("%.6g" % hold for index, hold in enumerate(holds) if index != EVERY_ROW_AFTER),
                 holds[EVERY_ROW_AFTER]))
        sources = folder / (name + "_stimulus.sp")
        sources.write_text(stimulus.retention_sources(read_slots(slots, masks)))
        log = block.run(folder, name, trial_deck(header, netlist, with_trial_stimulus(circuit, sources),
                                                 block.corner_tolerances(text), device, holds, slots, masks,
                                                 name + ".txt"))
        drawn = block.logged(log, "t1_delvto_trial_v")
        if abs(drawn - figures["t1_delvto_retention_v"]) > 1e-9 * max(abs(drawn), 1e-3):
            raise AgreementError("T1's mismatch draw in %s, %.9g V, differs from the characterisation's %.9g V"
                                 % (name, drawn, figures["t1_delvto_retention_v"]))
        found = trial_reads(block.read_waves(folder / (name + ".txt")), holds, slots, masks, supply / 2)
        for index, row, hold, one, margin in found:
            print("%s round %d row %d hold %.6g s reads %d margin %.4f V"
                  % (name, index + 1, row, hold, one, margin))
        reads += found
        factor = widening(reads)
        if factor is None:
            break
    passing, failing = bracket(reads)

    return [
        ("retention_error_pct", error_pct(model, passing, failing)),
        ("model_retention_us", model * 1e6),
        ("transistor_pass_us", passing * 1e6),
        ("transistor_fail_us", failing * 1e6),
        ("trial_reads", len(reads)),
        ("trials", trials),
        ("i_1v_a", figures["i_1v_a"]),
        ("floor_current_a", figures["floor_current_a"]),
        ("threshold_check", figures["threshold_check"]),
        ("t1_delvto_v", drawn),
    ]


def main(argv=None):
    return command.main(__doc__, "agreement", agree, (block.CharacteriseError, AgreementError), argv)


if __name__ == "__main__":
    sys.exit(main())
