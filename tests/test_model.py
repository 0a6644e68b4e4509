# ============================================================================
# test_model.py : real-number model against independent Python figures
# ============================================================================

import concurrent.futures
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy.integrate import quad, solve_ivp

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl" / "sessionbuffer_model.sv"
BENCHES = ROOT / "tests" / "model"
CASES = ROOT / "tests" / "cases"
SIMULATORS = ["icarus", "verilator"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Python reference
# ----------------------------------------------------------------------------

class Parameters:
    """One parameter file, with ln I and C linear in V between points."""

    def __init__(self, path):
        self.cells = {}
        points = []
        for line in pathlib.Path(path).read_text().splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "point":
                points.append([float(value) for value in fields[1:]])
            elif fields[0] == "cell":
                self.cells[int(fields[1])] = tuple(float(value) for value in fields[2:])
            elif fields[0] != "corner":
                setattr(self, fields[0], float(fields[1]))
        table = np.array(points)
        self.voltage = table[:, 0]
        self.log_current = np.log(table[:, 1])
        self.capacitance = table[:, 2]

    def leak(self, cell):
        return self.cells.get(cell, (1.0, self.fail_level_v))[0]

    def fail(self, cell):
        return self.cells.get(cell, (1.0, self.fail_level_v))[1]

    def written(self, cell):
        values = self.cells.get(cell, ())
        return values[2] if len(values) > 2 else self.written_one_v

    def current(self, v):
        return np.exp(np.interp(v, self.voltage, self.log_current))

    def ratio(self, v):
        return np.interp(v, self.voltage, self.capacitance) / self.current(v)

    def retention(self, cell, scale=1.0):
        low, high = self.fail(cell), self.written(cell)
        inside = self.voltage[(self.voltage > low) & (self.voltage < high)]
        hold, _ = quad(self.ratio, low, high, points=inside, epsabs=0.0,
                       epsrel=1e-11, limit=400)
        return hold / (scale * self.leak(cell))

    def decay(self, v, duration, scale, leak):
        """V after a hold, by integrating dV/dt = -s m I/C."""
        if duration <= 0.0 or v <= 0.0:
            return v
        solution = solve_ivp(
            lambda t, y: [-scale * leak * self.current(y[0]) / np.interp(y[0], self.voltage, self.capacitance)],
            (0.0, duration), [v], method="DOP853", rtol=1e-12, atol=1e-15)
        assert solution.success
        return solution.y[0, -1]


# ----------------------------------------------------------------------------
# Builds and runs
# ----------------------------------------------------------------------------

BENCH_NAMES = ["model_hold_bench", "model_step_bench", "model_read_bench",
               "model_port_bench", "model_speed_bench"]


def compile_bench(folder, simulator, bench):
    """The command that runs one bench, after compiling it with the model."""
    source = BENCHES / f"{bench}.sv"
    if simulator == "icarus":
        image = folder / f"{bench}.vvp"
        command = ["iverilog", "-g2012", f"-I{BENCHES}", "-s", bench,
                   "-o", str(image), str(MODEL), str(source)]
        program = ["vvp", "-n", str(image)]
    else:
        # The benches are short, so the C++ compiles unoptimised to save
        # build time
        command = ["verilator", "--binary", "-j", "2", "--no-sched-zero-delay",
                   "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
                   f"-I{BENCHES}", "--top-module", bench, "-Mdir", str(folder),
                   str(MODEL), str(source)]
        program = [str(folder / f"V{bench}")]
    result = subprocess.run(command, capture_output=True, text=True)
    return program, result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    """Compiles every bench in both simulators at once, on first use."""
    built = {}

    def program(simulator, bench):
        if not built:
            for tool in ("iverilog", "vvp", "verilator"):
                if shutil.which(tool) is None:
                    pytest.fail(f"{tool} is not installed")
            jobs = {}
            with concurrent.futures.ThreadPoolExecutor(max_workers=len(BENCH_NAMES) * len(SIMULATORS)) as pool:
                for name in BENCH_NAMES:
                    for tool in SIMULATORS:
                        folder = tmp_path_factory.mktemp(f"{tool}_{name}")
                        jobs[tool, name] = pool.submit(compile_bench, folder, tool, name)
            built.update({key: job.result() for key, job in jobs.items()})
        command, code, output = built[simulator, bench]
        assert code == 0, output
        return command

    return program


def run(program, *plusargs):
    result = subprocess.run(program + [str(argument) for argument in plusargs],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def simulate(program, *plusargs):
    code, output = run(program, *plusargs)
    assert code == 0, output
    return output


# ----------------------------------------------------------------------------
# Retention of a written one
# ----------------------------------------------------------------------------

HOLD = re.compile(rf"^trial (\d+) (row|replica) (\d+) write_ns ({NUMBER}) read_ns ({NUMBER}) (?:word|bit) (\S+)$", re.M)


def read_bits(output):
    """Each cell's hold in seconds and the bit read, per trial."""
    trials = {}
    for trial, kind, row, write_ns, read_ns, value in HOLD.findall(output):
        hold = (float(read_ns) - float(write_ns)) * 1e-9
        cells = trials.setdefault(int(trial), {})
        if kind == "row":
            word = int(value, 16)
            for column in range(16):
                cells[int(row) * 16 + column] = (hold, (word >> column) & 1)
        else:
            cells[256 + int(row)] = (hold, int(value))
    return trials


def hold_arguments(holds):
    return [f"+hold{trial}_ns={hold * 1e9:.3f}" for trial, hold in enumerate(holds)]


@pytest.mark.parametrize("period_ns", [10.0, 10.0 * 2 ** 10])
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_one_flips_at_python_retention(build, simulator, period_ns):
    case = CASES / "model_warm.txt"
    reference = Parameters(case)
    retention = reference.retention(0)
    factors = [0.5, 0.9, 0.99, 0.999, 1.001, 1.01, 1.1, 2.0]
    program = build(simulator, "model_hold_bench")
    output = simulate(program, f"+model_parameters={case}", f"+period_ns={period_ns}",
                      *hold_arguments([factor * retention for factor in factors]))

    trials = read_bits(output)
    assert sorted(trials) == list(range(len(factors)))
    for trial, factor in enumerate(factors):
        assert len(trials[trial]) == 264
        for cell, (hold, bit) in trials[trial].items():
            assert hold / retention == pytest.approx(factor, abs=1e-6)
            assert bit == (1 if factor < 1.0 else 0), (trial, cell, hold, retention)

    printed = dict(re.findall(rf"^retention_s (\d+) ({NUMBER})$", output, re.M))
    assert float(printed["0"]) == pytest.approx(retention, rel=1e-6)


# ----------------------------------------------------------------------------
# Steps of leakage and table (finding 22)
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_untouched_cell_across_steps(build, simulator):
    first = Parameters(CASES / "model_weak_first.txt")
    second = Parameters(CASES / "model_hot.txt")
    step_ns, switch_ns, end_ns, scale = 600e3, 800e3, 1000e3, 4.0
    program = build(simulator, "model_step_bench")
    output = simulate(program, f"+model_parameters={CASES / 'model_weak_first.txt'}",
                      f"+second_parameters={CASES / 'model_hot.txt'}",
                      f"+step_ns={step_ns}", f"+switch_ns={switch_ns}",
                      f"+end_ns={end_ns}", f"+scale={scale}")

    write_s = float(re.search(rf"^write_ns ({NUMBER})$", output, re.M).group(1)) * 1e-9
    printed = {}
    for label, time_ns, cell, voltage in re.findall(rf"^voltage (\w+) ({NUMBER}) (\d+) ({NUMBER})$", output, re.M):
        printed[label, int(cell)] = float(voltage)

    for cell in [0, 5, 256]:
        leak = first.leak(cell)
        at_step = first.decay(first.written_one_v, step_ns * 1e-9 - write_s, 1.0, leak)
        at_switch = first.decay(at_step, (switch_ns - step_ns) * 1e-9, scale, leak)
        at_end = second.decay(at_switch, (end_ns - switch_ns) * 1e-9, 1.0, second.leak(cell))
        assert printed["step", cell] == pytest.approx(at_step, rel=0.01)
        assert printed["switch", cell] == pytest.approx(at_switch, rel=0.01)
        assert printed["loaded", cell] == printed["switch", cell]
        assert printed["end", cell] == pytest.approx(at_end, rel=0.01)

        # A step applied back to the write would land far below
        reaching_back = first.decay(first.written_one_v, switch_ns * 1e-9 - write_s, scale, leak)
        assert reaching_back < 0.95 * at_switch


# ----------------------------------------------------------------------------
# Cells with unequal leak factors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, weakest", [("model_weak_first.txt", 5), ("model_weak_last.txt", 200),
                                           ("model_cell_written.txt", 200)])
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_weakest_cell_fails_first(build, simulator, case, weakest):
    reference = Parameters(CASES / case)
    retention = {cell: reference.retention(cell) for cell in range(264)}
    ordered = sorted(set(round(value, 12) for value in retention.values()))
    holds = [factor * value for value in ordered[:4] for factor in (0.99, 1.01)]
    program = build(simulator, "model_hold_bench")
    output = simulate(program, f"+model_parameters={CASES / case}", *hold_arguments(holds))

    trials = read_bits(output)
    assert min(retention, key=retention.get) == weakest
    for trial in range(len(holds)):
        for cell, (hold, bit) in trials[trial].items():
            assert abs(hold / retention[cell] - 1.0) > 0.005
            assert bit == (1 if hold < retention[cell] else 0), (trial, cell, hold, retention[cell])
    failed_first = [cell for cell, (_, bit) in trials[1].items() if bit == 0]
    assert failed_first == [weakest]
    assert all(bit == 1 for _, bit in trials[0].values())


# ----------------------------------------------------------------------------
# Read loss and read count
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_read_loss_and_count(build, simulator):
    reference = Parameters(CASES / "model_warm.txt")
    reads = 100
    program = build(simulator, "model_read_bench")
    output = simulate(program, f"+model_parameters={CASES / 'model_warm.txt'}", f"+reads={reads}")

    def times(pattern):
        return [float(value) * 1e-9 for value in re.findall(rf"^{pattern} at ({NUMBER})", output, re.M)]

    written_4, written_5 = times("write row 4")[0], times("write row 5")[0]
    read_4 = times("read row 4")
    assert len(read_4) == reads
    assert set(re.findall(r"^read row 4 at \S+ word (\S+)$", output, re.M)) == {"ffff"}
    assert set(re.findall(r"^read row 6 at \S+ word (\S+)$", output, re.M)) == {"0000"}
    assert set(re.findall(r"^read replica 2 at \S+ bit (\S+)$", output, re.M)) == {"1"}

    printed = {}
    for time_ns, cell, voltage, count in re.findall(rf"^voltage ({NUMBER}) (\d+) ({NUMBER}) reads (\d+)$", output, re.M):
        end = float(time_ns) * 1e-9
        printed[int(cell)] = (float(voltage), int(count))

    # Decay between reads, then the loss of each one read
    voltage, time = reference.written_one_v, written_4
    for moment in read_4:
        voltage = reference.decay(voltage, moment - time, 1.0, 1.0)
        assert voltage > reference.fail_level_v
        voltage -= reference.read_loss_v
        time = moment
    read_row = reference.decay(voltage, end - time, 1.0, 1.0)
    quiet_row = reference.decay(reference.written_one_v, end - written_5, 1.0, 1.0)

    for column in range(16):
        assert printed[64 + column][0] == pytest.approx(read_row, abs=1e-9)
        assert printed[64 + column][1] == reads
        assert printed[80 + column][0] == pytest.approx(quiet_row, abs=1e-9)
        assert printed[80 + column][1] == 0
        assert printed[96 + column] == (0.0, reads)
    assert printed[258] == (pytest.approx(read_row, abs=1e-9), reads)
    assert quiet_row - read_row == pytest.approx(reads * reference.read_loss_v, rel=0.02)


# ----------------------------------------------------------------------------
# Parameter files that must stop the simulation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ([f"+model_parameters={CASES / 'model_absent.txt'}"], "cannot open parameter file"),
    ([f"+model_parameters={CASES / 'model_garbled.txt'}"], "garbled number '1.4705e-1x2'"),
    ([f"+model_parameters={CASES / 'model_descending.txt'}"], "voltage 0.723 does not ascend"),
    ([f"+model_parameters={CASES / 'model_point_count.txt'}"], "declares 25 points and lists 24"),
    ([f"+model_parameters={CASES / 'model_negative_current.txt'}"], "current -9.0886e-13 is not positive"),
    ([f"+model_parameters={CASES / 'model_unknown_key.txt'}"], "unknown key 'gmin'"),
    ([], "with no parameters"),
], ids=["missing", "garbled", "descending", "point_count", "negative_current", "unknown_key", "none"])
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_bad_parameters_stop(build, simulator, arguments, message):
    assert not (CASES / "model_absent.txt").exists()
    code, output = run(build(simulator, "model_port_bench"), *arguments)
    assert code != 0
    assert message in output
    assert "checks " not in output


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loader", ["model_parameters", "bench_parameters"])
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_ports(build, simulator, loader):
    """Parameters from the model's plusarg or from the bench's call at time 0."""
    output = simulate(build(simulator, "model_port_bench"), f"+{loader}={CASES / 'model_warm.txt'}")
    assert output.count("model_warm.txt loaded at 0.000 ns") == 1
    assert "FAIL" not in output
    assert re.search(r"^checks 21 failures 0$", output, re.M), output


def test_simulators_agree(build):
    """Seeded random traffic on a 100 us clock, each row rewritten about every
    3 ms against a retention of 2.1 ms."""
    checksums = []
    for simulator in SIMULATORS:
        output = simulate(build(simulator, "model_speed_bench"),
                          f"+model_parameters={CASES / 'model_warm.txt'}",
                          "+cycles=2000", "+period_ns=100000")
        checksums.append(re.search(r"^cycles 2000 checksum (\S+)$", output, re.M).group(1))
    assert checksums[0] == checksums[1]


def test_model_lint_clean():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", str(MODEL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
