# ============================================================================
# characterise.py : column leakage, capacitance and read levels for the model
# ============================================================================
"""Block characterisation that gives the real-number model its parameters.

    python3 -m sessionbuffer.characterise [--retention benches/retention.sp]

Run as a signoff command bench. The decks are built from the retention deck
above its control section, so that every instance, and with it every
mismatch draw, is the retention transient's. The storage nodes of the
extracted column become extra ports of a copy of the column subcircuit.
"""

import dataclasses
import fcntl
import hashlib
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from sessionbuffer import command
from sessionbuffer import stimulus

ROWS = 16
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# storage staircase
STEP_V          = 0.05
LOWEST_V        = 0.05
TOP_PER_SUPPLY  = 0.75
STEP_PER_GUESS  = 1 / 50
LONGEST_STEP    = 0.1
LARGEST_STEP    = 5e-3
STEP_EDGE       = 1e-9
EDGE_PER_STEP   = 1e-5

# read of set levels, one row a cycle from FIRST_READ + ROUND_HOLD
ROUND_HOLD      = 200e-9
CLAMP_LEAD      = 120e-9
CLAMP_RELEASE   = 40e-9
CLAMP_EDGE      = 1e-9
SWITCH_OHMS     = 1e5
READ_CENTRE     = 0.47
READ_PER_KELVIN = -0.001
READ_LOWEST     = -0.04
READ_SPACING    = 0.008
READ_TRIALS     = 3
FLAT_SLOPE      = 0.5
DECISION_SPREAD = 0.002

# stimulus
WRITE_SETTLED   = 182e-9
READBACK_RISE   = 175e-9
ZERO_TIME       = 35e-9
FIRST_READ      = 185e-9
PERIOD          = 10e-9
ROUNDS          = 8

# T1 of cell 0 in the extracted column: drain or source on the storage node,
# gate on WWL0
T1_PATTERN = r"(?im)^(x\w+)\s+(?:xcell0_sn\s+wwl0\s+wbl|wbl\s+wwl0\s+xcell0_sn)\s+vss\s+sky130_fd_pr__nfet_01v8\b"

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|undefined parameter|unable to open|too (few|many) parameters")


class CharacteriseError(Exception):
    """A run or an input that can't give a trustworthy parameter."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def retention_circuit(text, root):
    """The retention deck from below its title to its control section.

    The column's own SPICE and the standard cells come from signoff's netlist,
    as they do for the retention bench, so their includes are left out."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CharacteriseError("retention deck has no title line")
    stop = next((index for index, line in enumerate(lines)
                 if line.strip().lower().startswith(".control")), None)
    if stop is None:
        raise CharacteriseError("retention deck has no control section")
    kept = []
    for line in lines[1:stop]:
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), line)
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include and (include[1].endswith("/spice/column.sp") or "/sky130_fd_sc_" in include[1]):
            continue
        kept.append(line)
    circuit = "\n".join(kept) + "\n"
    if not re.search(r"(?im)^xcolumn\s", circuit):
        raise CharacteriseError("retention deck has no Xcolumn instance")
    return circuit


def storage_nets():
    return ["xcell%d_sn" % row for row in range(ROWS)]


def netlist_with_ports(text):
    """The netlist with the column's storage nodes added as its last ports."""
    joined = re.sub(r"\n\+", " ", text)
    header = re.search(r"(?im)^\.subckt\s+column\s.*$", joined)
    if not header:
        raise CharacteriseError("netlist has no .subckt column")
    body_end = joined.lower().find(".ends", header.end())
    body = joined[header.end():body_end]
    absent = [net for net in storage_nets() if not re.search(r"(?i)\s%s(?=\s)" % net, body)]
    if absent:
        raise CharacteriseError("column has no net %s; the storage nodes are only reachable "
                                "in the extracted column" % absent[0])
    ports = header[0] + " " + " ".join(storage_nets())
    return joined[:header.start()] + ports + joined[header.end():]


def t1_device(text):
    """ngspice's name of cell 0's T1 model instance inside Xcolumn."""
    found = re.findall(T1_PATTERN, re.sub(r"\n\+", " ", text))
    if len(found) != 1:
        raise CharacteriseError("netlist has %d candidates for cell 0's T1, expected 1" % len(found))
    return "@m.xcolumn.%s.msky130_fd_pr__nfet_01v8[delvto]" % found[0].lower()


def with_storage_ports(circuit):
    """The Xcolumn instance with the storage nodes sn0 to sn15 on its new ports."""
    joined = re.sub(r"\n\+", " ", circuit)
    instance = re.search(r"(?im)^(xcolumn\s.*?)\s+(column)\s*$", joined)
    if not instance:
        raise CharacteriseError("Xcolumn is not an instance of column")
    nodes = " ".join("sn%d" % row for row in range(ROWS))
    return joined[:instance.start()] + "%s %s column" % (instance[1], nodes) + joined[instance.end():]


CORNER_CONTROL = """\
set num_threads=1
let celsius = 0
let delvto = 0
let inverse = 0
let lnleak = 0
let floor_current = 0
let guess = 0
let charge_tolerance = 0

* corner tolerances, the retention deck's own lines
tran 1p 2p 0 1p uic
let celsius = v(corner_temp)[0]
let delvto = {device}
destroy all
{tolerances}echo "corner $&celsius C: gmin $&floor_current S, abstol $&floor_current A, chgtol $&charge_tolerance C"
echo "t1_delvto_v = $&delvto"
echo "corner_guess_s = $&guess"
echo "floor_current_a = $&floor_current"
"""


def corner_tolerances(text):
    """The retention deck's control lines from the leakage interpolation to
    chgtol, so that both decks set gmin, abstol and chgtol alike."""
    found = re.search(r"(?ms)^let inverse = 1/\(celsius.*?^let charge_tolerance = [^\n]*\n", text)
    if not found:
        raise CharacteriseError("retention deck has no corner tolerance lines")
    return found[0]


def deck(title, header, netlist, circuit, extra, control):
    return "".join([
        "* %s\n" % title,
        ".include %s\n" % header,
        ".include %s\n" % netlist,
        circuit,
        extra,
        ".control\n", control, "quit\n.endc\n.end\n",
    ])


def stimulus_path(circuit):
    """The retention stimulus that circuit includes."""
    found = re.findall(r"(?im)^\s*\.include\s+(\S*/stimulus/retention\.sp)\s*$", circuit)
    if len(found) != 1:
        raise CharacteriseError("circuit includes %d retention stimuli, expected 1" % len(found))
    return pathlib.Path(found[0])


def quiet_sources():
    """Clock and pin sources that play the retention stimulus's prime cycle
    alone, as its first cycle, and then stop the clock low."""
    # The input flops power up in no known state, and WEN follows them with
    # the clock low, so the prime cycle is kept. It latches WE low and RE
    # high, which hold WEN and with it WBL low through the staircase.
    launch = stimulus.rise_ns(0) - stimulus.PERIOD_NS / 2
    _, _, levels = stimulus.retention_launches()[stimulus.PRIME_CYCLE]
    sources = {"vsrc_clk": stimulus.pwl_source("clk", ["0 0"] + stimulus.clock_pulse(stimulus.rise_ns(0)))}
    for pin in stimulus.COLUMN_PINS:
        sources["vsrc_" + pin] = stimulus.pin_source(pin, [(launch, None, levels[pin])],
                                                     (stimulus.rise_ns(1), None))[0]
    return sources


def quiet_stimulus(text):
    """The retention stimulus with its prime cycle alone, no pacing and no
    approach breakpoints. Every instance and parameter stays as it is."""
    sources = quiet_sources()
    kept, replaced = [], set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line == "* " + stimulus.GENERATED:
            continue
        words = line.split()
        name = words[0].lower() if words else ""
        if name in sources:
            kept.append(sources[name])
            replaced.add(name)
        elif name == "vapproach" or re.fullmatch(r"b(pace|sense)_(sin|cos)", name):
            kept.append("%s %s 0 %s" % (words[0], words[1], "V = 0" if name[0] == "b" else "0"))
        elif name[:1] in ("v", "b", "i"):
            raise CharacteriseError("retention stimulus has a source %s with no quiet level" % words[0])
        else:
            kept.append(line)
    if replaced != set(sources):
        raise CharacteriseError("retention stimulus has no source %s" % sorted(set(sources) - replaced)[0])
    return "\n".join(kept) + "\n"


def quiet_circuit(circuit, stimulus_text):
    """The circuit with its retention stimulus include replaced by the quiet
    stimulus inline."""
    stimulus_path(circuit)
    text = "* quiet start, the prime cycle alone\n" + quiet_stimulus(stimulus_text)
    return re.sub(r"(?im)^\s*\.include\s+\S*/stimulus/retention\.sp\s*$",
                  lambda _: text.rstrip("\n"), circuit)


def probe_deck(header, netlist, circuit, tolerances, device):
    """The retention deck as it stands, printing T1's mismatch draw only."""
    return deck("retention probe: T1 mismatch draw of the retention transient",
                header, netlist, circuit, "", CORNER_CONTROL.format(device=device, tolerances=tolerances))


def alter_holds(holds, slots=ROWS, mask=2 ** ROWS - 1):
    lines = []
    for index, hold in enumerate(holds, 1):
        lines.append("alterparam hold%d = %.9g" % (index, hold))
        lines.append("alterparam slots%d = %d" % (index, slots))
        lines.append("alterparam mask%d = %d" % (index, mask))
    return "\n".join(lines) + "\n"


def pwl(points):
    return "PWL(" + " ".join("%.9g %.9g" % point for point in points) + ")"


@dataclasses.dataclass
class Plan:
    """Times of the two characterisation transients.

    The read transient writes ones as the retention deck does, sets each
    storage node to its own level and reads every row once. The hold
    transient holds every storage node on a falling staircase with no
    writes. It plays only the prime cycle, the read that leaves WBL low,
    then stops the clock, and its steps start where the write phase would
    end."""

    targets: list
    levels: list
    step: float
    hold: float = ROUND_HOLD

    @property
    def edge(self):
        return max(STEP_EDGE, self.step * EDGE_PER_STEP)

    @property
    def clamp_start(self):
        return FIRST_READ + self.hold - CLAMP_LEAD

    @property
    def clamp_stop(self):
        return FIRST_READ + self.hold - CLAMP_RELEASE

    def read_rise(self, row):
        return FIRST_READ + self.hold + PERIOD * row

    @property
    def read_end(self):
        return FIRST_READ + self.hold + (ROWS + 1) * PERIOD

    def step_start(self, index):
        return WRITE_SETTLED + self.step * index

    def step_end(self, index):
        """Where a level is read, just before the next edge."""
        return self.step_start(index + 1) - self.edge

    @property
    def end(self):
        return self.step_start(len(self.levels))

    @staticmethod
    def beyond(end):
        return [2 * end * index for index in range(1, ROUNDS + 1)]

    @property
    def read_holds(self):
        return [self.hold] + self.beyond(self.read_end)[1:]


def clamp_elements(plan):
    """Bench sources that set each storage node through a switch before its
    read. The switch is closed only in the clamp window, and open it
    conducts 1e-30 S."""
    closed = [(0, 0), (plan.clamp_start, 0), (plan.clamp_start + CLAMP_EDGE, 1),
              (plan.clamp_stop, 1), (plan.clamp_stop + CLAMP_EDGE, 0)]
    lines = ["* storage clamps, bench elements",
             ".model clamp_switch sw vt=0.5 vh=0 ron=%g roff=1e30" % SWITCH_OHMS,
             "Vclamp_on clamp_on 0 %s" % pwl(closed)]
    for row in range(ROWS):
        lines.append("Vclamp%d clamp%d 0 %g" % (row, row, plan.targets[row]))
        lines.append("Sclamp%d sn%d clamp%d clamp_on 0 clamp_switch" % (row, row, row))
    return "\n".join(lines) + "\n"


def staircase_elements(plan):
    """Ideal sources that hold every storage node on a falling staircase.

    They sit on the nodes directly, because a source's branch current is
    solved to abstol, while a current through a series element follows
    from node voltages that are solved only to reltol."""
    points = [(0, plan.levels[0])]
    for index in range(1, len(plan.levels)):
        start = plan.step_start(index)
        points += [(start, plan.levels[index - 1]), (start + plan.edge, plan.levels[index])]
    lines = ["* storage forcing, bench elements"]
    for row in range(ROWS):
        lines.append("Vforce%d sn%d 0 %s" % (row, row, pwl(points)))
    return "\n".join(lines) + "\n"


WAVES_CONTROL = """\
reset
option gmin=$&floor_current abstol=$&floor_current chgtol=$&charge_tolerance
save {saved}
tran 100p {end:.9g} 0 {largest:.9g} uic
let delvto = {device}
echo "t1_delvto_trial_v = $&delvto"
set wr_singlescale
set wr_vecnames
option numdgt={digits}
wrdata {waves} {saved}
destroy all
"""


def read_deck(header, netlist, circuit, tolerances, device, plan):
    saved = " ".join(["v(sn%d)" % row for row in range(ROWS)]
                     + ["v(sae)", "v(dout0)", "v(vref)", "v(xcolumn.rbl)", "v(clk)"])
    control = (CORNER_CONTROL.format(device=device, tolerances=tolerances) + alter_holds(plan.read_holds)
               + WAVES_CONTROL.format(saved=saved, end=plan.read_end, largest=1e-9,
                                      device=device, waves="reads.txt", digits=12) + """\
* a stored zero, read shortly after row 0's write
alterparam written = 0
reset
option gmin=$&floor_current abstol=$&floor_current chgtol=$&charge_tolerance
save v(sn0)
tran 100p {zero:.9g} 0 1n uic
let delvto = {device}
echo "t1_delvto_trial_v = $&delvto"
let level = v(sn0)[length(v(sn0)) - 1]
echo "written_zero_v = $&level"
""".format(zero=ZERO_TIME, device=device))
    return deck("characterisation: written levels and one read of each cell at a set level",
                header, netlist, with_storage_ports(circuit), clamp_elements(plan), control)


def hold_deck(header, netlist, circuit, tolerances, device, plan):
    """The staircase on circuit, which is the retention circuit with its
    quiet stimulus."""
    saved = " ".join(["i(vforce%d)" % row for row in range(ROWS)] + ["v(sn0)", "v(clk)", "v(wwl0)", "v(rwl0)"])
    largest = min(plan.step / 20, LARGEST_STEP)
    # Gear integration would damp the ringing of the sources' currents, but
    # at ss_cold it stopped on too small a step, when this deck still played
    # the write phase.
    control = (CORNER_CONTROL.format(device=device, tolerances=tolerances)
               + WAVES_CONTROL.format(saved=saved, end=plan.end, largest=largest,
                                      device=device, waves="hold.txt", digits=12))
    return deck("characterisation: storage current and capacitance on a staircase",
                header, netlist, with_storage_ports(circuit), staircase_elements(plan), control)


# ----------------------------------------------------------------------------
# Runs and their outputs
# ----------------------------------------------------------------------------

def run(folder, name, text, tolerated=None):
    """Run one deck with ngspice in folder and return its log. Lines that
    match tolerated are left out of the search for errors."""
    path = folder / (name + ".sp")
    path.write_text(text)
    log = folder / (name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    with open(log, "a") as out:
        out.write("ngspice user CPU %.2f s\n" % (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before))
    text = log.read_text(errors="replace")
    judged = tolerated.sub("", text) if tolerated else text
    errors = [line.strip() for line in judged.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or errors:
        raise CharacteriseError("ngspice %s failed (exit %d): %s; see %s"
                                % (name, done.returncode, errors[0] if errors else "no message", log))
    return text


def logged(text, name):
    values = re.findall(r"(?m)^%s = (%s)\s*$" % (re.escape(name), NUMBER), text)
    if len(values) != 1:
        raise CharacteriseError("log holds %d values of %s, expected 1" % (len(values), name))
    return float(values[0])


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacteriseError("waves %s: %s" % (path, error))
    if len(lines) < 3:
        raise CharacteriseError("waves %s hold no data" % path)
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CharacteriseError("waves %s: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise CharacteriseError("waves %s are ragged or not finite" % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CharacteriseError("waves %s: time does not rise" % path)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def at(waves, name, time):
    return float(np.interp(time, waves["time"], waves[name]))


def crossing(waves, name, level, start, rising=True):
    """Time of the first crossing of level after start, or None."""
    time, value = waves["time"], waves[name]
    above = value > level
    for index in range(max(int(np.searchsorted(time, start)), 1), len(time)):
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


# ----------------------------------------------------------------------------
# Storage current and capacitance
# ----------------------------------------------------------------------------

def staircase(top):
    """Falling levels from top to LOWEST_V, STEP_V apart."""
    count = int(math.floor((top - LOWEST_V) / STEP_V + 1e-9))
    if count < 2:
        raise CharacteriseError("a top of %.3f V leaves no staircase" % top)
    return [round(LOWEST_V + STEP_V * index, 6) for index in range(count, -1, -1)]


def mean_flow(time, flow, start, end):
    """Mean of a current over a window, by the trapezoidal rule between the
    solver's own points nearest its ends.

    After each edge a source's current rings from point to point under
    ngspice's trapezoidal integration, and only a sum over whole intervals
    of the solver cancels the ringing exactly."""
    first = int(np.argmin(np.abs(time - start)))
    last = int(np.argmin(np.abs(time - end)))
    if last <= first:
        raise CharacteriseError("no solver step lies between %.6g s and %.6g s" % (start, end))
    span, values = time[first:last + 1], flow[first:last + 1]
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(span))) / (span[-1] - span[0])


def current_and_capacitance(waves, plan):
    """Per cell and level: the current out of the node over the last half of
    the level's step, its relative change between the last two quarters, and
    the capacitance from the charge of the step that led to the level.

    ngspice gives a source's current flowing in at its positive terminal, so
    the current that a source delivers to its node is -i(vforce). The leakage
    during a step is taken out of its charge."""
    time, levels = waves["time"], plan.levels
    current = np.zeros((ROWS, len(levels)))
    change = np.zeros((ROWS, len(levels)))
    capacitance = np.full((ROWS, len(levels)), np.nan)
    for row in range(ROWS):
        delivered = -waves["i(vforce%d)" % row]
        for index in range(len(levels)):
            end = plan.step_end(index)
            quarter = plan.step / 4
            current[row, index] = mean_flow(time, delivered, end - 2 * quarter, end)
            late = mean_flow(time, delivered, end - quarter, end)
            early = mean_flow(time, delivered, end - 2 * quarter, end - quarter)
            change[row, index] = abs(late - early) / max(abs(late), 1e-300)
            if index == 0:
                continue
            start = plan.step_end(index - 1)
            charge = mean_flow(time, delivered, start, end) * (end - start)
            leak = current[row, index] * (end - start)
            capacitance[row, index] = (charge - leak) / (levels[index] - levels[index - 1])
    return current, change, capacitance


def table_levels(levels, top, spare=4):
    """Indices of the levels below top and of the spare lowest at or above
    it. The levels to spare hold a die's cells, which are drawn from the
    spread of the characterised ones, so their written ones reach above
    every characterised cell's. With written ones 58 mV apart at one sigma,
    a single level to spare left a cell above the table in half the dies."""
    above = sorted(level for level in levels if level >= top)[:spare]
    return [index for index, level in enumerate(levels) if level < top or level in above]


def table_bottom(levels, current, lowest_fail, top):
    """Lowest level from which up to the table's top every cell draws
    current out of its node.

    Far below the fail level, at -40 C, a cell's few 1e-19 A can come out
    into the node, which no decay table can hold. The levels below are left
    out, and the model carries the lowest segment's slope down to 0 V, so
    they must lie a whole step below every cell's fail level. Levels above
    the table's top are never used."""
    inward = [index for index in table_levels(levels, top) if np.any(current[:, index] <= 0)]
    if not inward:
        return min(levels)
    highest = max(inward, key=lambda index: levels[index])
    bottom = round(levels[highest] + STEP_V, 6)
    if bottom > lowest_fail - STEP_V + 1e-9:
        row = int(np.argmin(current[:, highest]))
        raise CharacteriseError("cell %d draws %g A at %.2f V, not out of the node, within a step of "
                                "the lowest fail level %.3f V" % (row, current[row, highest], levels[highest],
                                                                  lowest_fail))
    return bottom


def typical_table(levels, current, capacitance, top, bottom=0.0):
    """Ascending V from bottom up to the fourth level at or above top, with
    the geometric mean current and the mean capacitance of the cells. The
    highest level's capacitance is that of the step below it. The levels to
    spare hold cells drawn from the characterised ones, whose written one
    may lie above every characterised cell's."""
    kept = [index for index in table_levels(levels, top) if levels[index] >= bottom - 1e-9]
    table = []
    for index in sorted(kept, key=lambda index: levels[index]):
        if np.any(current[:, index] <= 0):
            geometric = -1.0
        else:
            geometric = float(np.exp(np.mean(np.log(current[:, index]))))
        values = capacitance[:, index] if index else capacitance[:, index + 1]
        table.append((levels[index], geometric, float(np.mean(values))))
    return table


def leak_factors(levels, current, table, written, fail):
    """Each cell's current over the table's, as a geometric mean over the
    levels between its fail level and its written level."""
    factors = []
    table_current = {level: value for level, value, _ in table}
    for row in range(ROWS):
        ratios = [math.log(current[row, index] / table_current[level])
                  for index, level in enumerate(levels)
                  if level in table_current and fail[row] <= level <= written[row]]
        if not ratios:
            raise CharacteriseError("cell %d has no table level between its fail level %.3f V "
                                    "and its written level %.3f V" % (row, fail[row], written[row]))
        factors.append(math.exp(sum(ratios) / len(ratios)))
    return factors


# ----------------------------------------------------------------------------
# Written levels and read fail levels
# ----------------------------------------------------------------------------

def read_results(waves, plan, half):
    """Per cell: (storage level before its read, margin VREF - RBL at the SAE
    rise, whether DOUT was one at the SAE fall, storage level one cycle on)."""
    results = []
    for row in range(ROWS):
        rise = plan.read_rise(row)
        sae = crossing(waves, "v(sae)", half, rise - 1e-9, True)
        if sae is None or sae > rise + PERIOD:
            raise CharacteriseError("read of row %d: SAE never rose" % row)
        fall = crossing(waves, "v(sae)", half, sae, False)
        if fall is None or fall > rise + PERIOD:
            raise CharacteriseError("read of row %d: SAE never fell" % row)
        before = at(waves, "v(sn%d)" % row, rise - 1e-9)
        margin = at(waves, "v(vref)", sae) - at(waves, "v(xcolumn.rbl)", sae)
        dout = at(waves, "v(dout0)", fall)
        after = at(waves, "v(sn%d)" % row, rise + PERIOD - 1e-9)
        results.append((before, margin, dout > half, after))
    return results


def local_fit(level, margin, centre, count=6):
    """Margin against level through the count reads nearest centre, a
    quadratic inside them and a line where centre lies beyond them."""
    nearest = np.argsort(np.abs(level - centre))[:count]
    inside = level[nearest].min() <= centre <= level[nearest].max()
    fit = np.polyfit(level[nearest], margin[nearest], 2 if inside else 1)
    return np.concatenate([np.zeros(3 - len(fit)), fit])


def fail_levels(results):
    """Each cell's lowest storage level that still reads one.

    The sense amplifier is shared, so its threshold lies above every margin
    that read zero and at or below every margin that read one, and the
    midpoint is taken. The cells are read at levels spread across the fail,
    so the reads together trace the column's margin against level, and each
    cell's mismatch is taken as a shift of that curve along the level."""
    passes = [margin for _, margin, one, _ in results if one]
    failures = [margin for _, margin, one, _ in results if not one]
    if not passes or not failures:
        raise CharacteriseError("the reads gave %d ones and %d zeros, so no fail level is bracketed"
                                % (len(passes), len(failures)))
    # The sense amplifier's decision does not follow the margin at the SAE
    # rise alone, so two reads within 2 mV of its threshold may decide
    # either way. The threshold is then the middle of their overlap.
    if max(failures) >= min(passes) + DECISION_SPREAD:
        raise CharacteriseError("a read gave zero at a margin of %.4f V, above a one at %.4f V"
                                % (max(failures), min(passes)))
    threshold = (max(failures) + min(passes)) / 2
    order = sorted(range(len(results)), key=lambda row: results[row][0])
    level = np.array([results[row][0] for row in order])
    margin = np.array([results[row][1] for row in order])
    if np.any(np.diff(level) <= 0):
        raise CharacteriseError("two cells were read at the same level")
    # cells read close together in level may cross the threshold more than
    # once, by their own mismatch, so the common crossing is taken between
    # the mean of those crossings' midpoints
    crossings = [index for index in range(len(level) - 1)
                 if (margin[index] < threshold) != (margin[index + 1] < threshold)]
    if not crossings:
        raise CharacteriseError("read margin never crosses the sense threshold over the levels")
    centre = float(np.mean([(level[index] + level[index + 1]) / 2 for index in crossings]))
    roots = np.roots(local_fit(level, margin, centre) - np.array([0, 0, threshold]))
    common = float(roots[np.argmin(np.abs(roots - centre))].real)

    # each cell's margin against a fit to its nearest others in level,
    # turned into a shift of level by that fit's slope
    fails = {}
    for position, row in enumerate(order):
        others = np.array([other for other in range(len(level)) if other != position])
        fit = local_fit(level[others], margin[others], level[position])
        slope = float(np.polyval(np.polyder(fit), level[position]))
        fails[row] = common
        # far below the fail the margin no longer moves with the level, so
        # such a cell keeps the common fail level
        if slope > FLAT_SLOPE:
            fails[row] -= (margin[position] - float(np.polyval(fit, level[position]))) / slope
    return [fails[row] for row in range(ROWS)], threshold


def readback_loss(waves):
    """Storage level that row 15 loses in its read-back one cycle after its
    write, less what the other rows lose over the same cycle."""
    before, after = READBACK_RISE - 1e-9, READBACK_RISE + PERIOD - 1e-9

    def drop(row):
        return at(waves, "v(sn%d)" % row, before) - at(waves, "v(sn%d)" % row, after)

    return drop(ROWS - 1) - float(np.mean([drop(row) for row in range(ROWS - 1)]))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def parameter_file(corner, temperature, supply, written, written_zero, fail,
                   read_loss, table, factors, cell_fails, notes, source):
    """The model's parameter file. written holds each cell's written one."""
    written_one = float(np.mean(written))
    lines = [
        "# sessionbuffer model parameters, generated by %s" % source,
        "# from block simulations of the retention transient's instance list",
        "corner          %s" % corner,
        "temperature_c   %g" % temperature,
        "supply_v        %.2f" % supply,
        "written_one_v   %.4f" % written_one,
        "written_zero_v  %.4f" % written_zero,
        "fail_level_v    %.4f" % fail,
    ]
    # A read that seems to raise the stored level is numerical: at the
    # default reltol a storage node read again and again gains charge that a
    # tighter reltol does not show. It is written down and taken as no loss.
    if read_loss < 0:
        lines.append("# read-back measured %.3g V, a gain at the default reltol, taken as 0" % read_loss)
        read_loss = 0.0
    lines += ["read_loss_v     %.3g" % read_loss] + list(notes) + ["points          %d" % len(table)]
    lines += ["point %.3f %.4e %.4e" % point for point in table]
    lines += ["cell %d %.4f %.4f %.4f" % (row, factor, level, one)
              for row, (factor, level, one) in enumerate(zip(factors, cell_fails, written))]
    return "\n".join(lines) + "\n"


def check_table(table):
    levels = [point[0] for point in table]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise CharacteriseError("table levels do not rise strictly")
    for level, current, capacitance in table:
        if not current > 0 or not math.isfinite(current):
            raise CharacteriseError("current out of the node at %.3f V is %g A, not positive" % (level, current))
        if not capacitance > 0 or not math.isfinite(capacitance):
            raise CharacteriseError("capacitance at %.3f V is %g F, not positive" % (level, capacitance))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise CharacteriseError("%s is not set; run this as a signoff command bench" % name)
    return value


def main(argv=None):
    return command.main(__doc__, "characterise", lambda retention, tables: characterise(retention, tables=tables),
                        (CharacteriseError,), argv)


def read_targets(centre):
    """Levels of the one read of each cell, from a little below the expected
    fail to well above it, because far below its fail a cell's read margin
    no longer shows its own fail level."""
    return [centre + READ_LOWEST + row * READ_SPACING for row in range(ROWS)]


def expected_fail(corner, temperature, tables):
    """The fail level of the corner's nominal table in tables, where there is
    one, and otherwise a guess from the temperature."""
    path = pathlib.Path(tables) / ("%s.txt" % corner) if tables else None
    if path and path.is_file():
        found = re.search(r"(?m)^fail_level_v\s+(%s)\s*$" % NUMBER, path.read_text())
        if not found:
            raise CharacteriseError("%s has no fail_level_v" % path)
        return float(found[1])
    return READ_CENTRE + READ_PER_KELVIN * (temperature - 27)


def characterise(retention, folder=None, tables=None):
    """Figures of one corner and sample, with model.txt written in folder
    (by default the run's own)."""
    root = pathlib.Path.cwd()
    folder = pathlib.Path(folder or environment("SIGNOFF_DIR"))
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist_path = pathlib.Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))

    netlist = netlist_path.read_text()
    text = retention.read_text()
    circuit = retention_circuit(text, root)
    tolerances = corner_tolerances(text)
    device = t1_device(netlist)
    ported = folder / "cells_storage_ports.spice"
    ported.write_text(netlist_with_ports(netlist))

    # T1's draw in the retention deck as it stands
    probe = run(folder, "probe", probe_deck(header, netlist_path, circuit, tolerances, device))
    guess = logged(probe, "corner_guess_s")

    # written levels, reads at set levels and a stored zero
    # Where every read gives one or every read zero, the levels move by the
    # whole spread and the reads run again.
    centre = expected_fail(corner, temperature, tables)
    for trial in range(READ_TRIALS):
        plan = Plan(targets=read_targets(centre),
                    levels=staircase(round(TOP_PER_SUPPLY * supply / STEP_V) * STEP_V),
                    step=min(guess * STEP_PER_GUESS, LONGEST_STEP))
        reads_log = run(folder, "reads", read_deck(header, ported, circuit, tolerances, device, plan))
        ones = sum(one for _, _, one, _ in read_results(read_waves(folder / "reads.txt"), plan, supply / 2))
        if 0 < ones < ROWS:
            break
        centre += READ_SPACING * ROWS * (-1 if ones else 1)
        print("reads from %.3f to %.3f V gave %d ones of %d; again about %.3f V"
              % (plan.targets[0], plan.targets[-1], ones, ROWS, centre))
    quiet = quiet_circuit(circuit, stimulus_path(circuit).read_text())
    hold_log = run(folder, "hold", hold_deck(header, ported, quiet, tolerances, device, plan))
    return analyse(folder, plan, corner, temperature, supply, retention, probe, reads_log, hold_log)


# ----------------------------------------------------------------------------
# One characterisation a corner and sample
# ----------------------------------------------------------------------------
# calibration and model_agreement characterise the same corner and sample
# with the same mismatch draw, so the first to start keeps its results in
# build/characterisation under a key of every input, and the other waits for
# them and copies them.
SHARED = pathlib.Path("build/characterisation")
KEY_ENVIRONMENT = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED"]


def sample_key(files, environment, spice=()):
    """A digest of the files' contents and of the named settings. Comment
    lines of the SPICE files are left out, because signoff names the bench
    in the netlist's first line."""
    digest = hashlib.sha256()
    for path in list(files) + list(spice):
        content = pathlib.Path(path).read_bytes() if path and pathlib.Path(path).is_file() else b"absent"
        if path in spice:
            content = b"\n".join(line for line in content.splitlines() if not line.lstrip().startswith(b"*"))
        digest.update(hashlib.sha256(content).digest())
    for name, value in environment:
        digest.update(("%s=%s;" % (name, value)).encode())
    return digest.hexdigest()[:32]


def shared_characterise(retention, folder, tables=None, store=SHARED):
    """characterise() into folder, run once for every bench of the same
    inputs. Figures and files come from the first run."""
    corner = environment("SIGNOFF_CORNER")
    table = pathlib.Path(tables) / ("%s.txt" % corner) if tables else None
    key = sample_key([retention, table, __file__, stimulus.__file__],
                     [(name, os.environ.get(name, "")) for name in KEY_ENVIRONMENT],
                     spice=[environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")])
    kept = pathlib.Path(store).resolve() / key
    kept.parent.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(kept.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (kept / "figures.json").is_file():
            figures = characterise(retention, folder, tables)
            partial = kept.with_suffix(".partial")
            shutil.rmtree(partial, ignore_errors=True)
            shutil.copytree(folder, partial)
            (partial / "figures.json").write_text(json.dumps(figures))
            partial.rename(kept)
            return figures
    print("characterisation of this corner and sample taken from %s" % kept)
    for item in kept.iterdir():
        if item.name != "figures.json":
            shutil.copy2(item, folder / item.name)
    return [(name, value) for name, value in json.loads((kept / "figures.json").read_text())]


def analyse(folder, plan, corner, temperature, supply, retention, probe, reads_log, hold_log):
    """Figures and the parameter file from the three runs' logs and waves."""
    retention_delvto = logged(probe, "t1_delvto_v")
    delvto = []
    for name, log, count in (("reads", reads_log, 2), ("hold", hold_log, 1)):
        found = [float(value) for value in
                 re.findall(r"(?m)^t1_delvto_trial_v = (%s)\s*$" % NUMBER, log)]
        if len(found) != count:
            raise CharacteriseError("%s log holds %d trial draws of T1, expected %d" % (name, len(found), count))
        delvto += [logged(log, "t1_delvto_v")] + found
    written_zero = logged(reads_log, "written_zero_v")
    waves = read_waves(folder / "reads.txt")

    written = [at(waves, "v(sn%d)" % row, WRITE_SETTLED) for row in range(ROWS)]
    results = read_results(waves, plan, supply / 2)
    cell_fails, threshold = fail_levels(results)
    read_loss = readback_loss(waves)

    current, change, capacitance = current_and_capacitance(read_waves(folder / "hold.txt"), plan)
    bottom = table_bottom(plan.levels, current, min(cell_fails), max(written))
    notes = []
    if bottom > min(plan.levels):
        notes.append("# levels below %.2f V left out, where a cell draws current into its node" % bottom)
    table = typical_table(plan.levels, current, capacitance, max(written), bottom)
    tabled = [index for index, level in enumerate(plan.levels) if bottom - 1e-9 <= level <= table[-1][0]]
    if np.any(current[:, tabled] <= 0):
        row, index = np.argwhere(current[:, tabled] <= 0)[0]
        raise CharacteriseError("cell %d draws %g A at %.2f V, not out of the node"
                                % (row, current[row, tabled[index]], plan.levels[tabled[index]]))
    check_table(table)
    if max(written) > table[-1][0]:
        raise CharacteriseError("the staircase tops out at %.2f V, below the written one %.3f V"
                                % (table[-1][0], max(written)))

    mismatch = max(abs(value - retention_delvto) for value in delvto)
    threshold_check = int(mismatch <= 1e-9 * max(abs(retention_delvto), 1e-3))
    fail = float(np.median(cell_fails))
    factors = leak_factors(plan.levels, current, table, written, cell_fails)
    text = parameter_file(corner, temperature, supply, written, written_zero,
                          fail, read_loss, table, factors, cell_fails, notes,
                          "python3 -m sessionbuffer.characterise from %s" % retention)
    (folder / "model.txt").write_text(text)

    voltages = [point[0] for point in table]
    i_1v = float(np.exp(np.interp(1.0, voltages, np.log([point[1] for point in table]))))
    c_sn = float(np.interp(float(np.mean(written)) - STEP_V / 2, voltages, [point[2] for point in table]))
    settled = [change[row, index] for row in range(ROWS) for index, level in enumerate(plan.levels)
               if level <= max(written) + STEP_V]
    figures = [
        ("i_1v_a", i_1v),
        ("floor_current_a", logged(probe, "floor_current_a")),
        ("c_sn_ff", c_sn * 1e15),
        ("written_one_v", float(np.mean(written))),
        ("written_zero_v", written_zero),
        ("fail_level_v", fail),
        ("read_loss_v", read_loss),
        ("sense_threshold_v", threshold),
        ("step_s", plan.step),
        ("settled_change", float(max(settled))),
        ("t1_delvto_retention_v", retention_delvto),
        ("t1_delvto_v", delvto[0]),
        ("threshold_check", threshold_check),
    ]
    if not threshold_check:
        for name, value in figures:
            print("%s = %.6g" % (name, value))
        raise CharacteriseError("T1's mismatch draw differs from the retention deck's: %.9g V against %.9g V"
                                % (delvto[0], retention_delvto))
    return figures


if __name__ == "__main__":
    sys.exit(main())
