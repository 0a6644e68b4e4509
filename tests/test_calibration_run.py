# ============================================================================
# test_calibration_run.py : figures of the transistor calibration run
# ============================================================================

import numpy as np
import pytest

from sessionbuffer import calibration_run

SUPPLY = 1.62


def waves(code, done_at=5e-3, clock_rises=(1e-6, 2e-6, 3e-6)):
    """Waves whose code bits hold code from done_at on, with CAL_DONE rising
    there and CLK pulsing at the given times."""
    time = np.array(sorted({0.0, done_at - 1e-10, done_at, done_at + 1e-9}
                           | {rise + offset for rise in clock_rises for offset in (-1e-10, 0, 5e-9, 5.1e-9)}))
    after = time >= done_at
    result = {"time": time,
              "v(cal_done)": np.where(after, SUPPLY, 0.0),
              "v(code_top)": np.zeros(len(time)),
              "v(rep_ce)": np.zeros(len(time)),
              "v(rep_re)": np.zeros(len(time)),
              "v(rep_q)": np.zeros(len(time))}
    for bit in range(calibration_run.CODE_BITS):
        result["v(code%d)" % bit] = np.where(after & bool(code >> bit & 1), SUPPLY, 0.0)
    clock = np.zeros(len(time))
    for rise in clock_rises:
        clock[(time >= rise) & (time < rise + 5e-9)] = SUPPLY
    result["v(clk)"] = clock
    return result


def test_code_and_time_known_answer():
    found = dict(calibration_run.figures(waves((10 << 5) | 7), SUPPLY))
    assert found["code_exponent"] == 10 and found["code_mantissa"] == 7
    assert found["refresh_interval_s"] == pytest.approx(39 * 1024 * 10e-9)
    assert found["replica_trial_s"] == pytest.approx(39 * 1024 * 10e-9 * 8 / 5)
    assert found["calibration_time_s"] == pytest.approx(5e-3, rel=1e-6)
    assert found["active_cycles"] == 3


def test_exponent_and_mantissa_are_not_swapped():
    found = dict(calibration_run.figures(waves((7 << 5) | 10), SUPPLY))
    assert (found["code_exponent"], found["code_mantissa"]) == (7, 10)


def test_no_cal_done_fails():
    lost = waves(327)
    lost["v(cal_done)"] = np.zeros(len(lost["time"]))
    with pytest.raises(calibration_run.CalibrationRunError):
        calibration_run.figures(lost, SUPPLY)


def test_rises_counts_each_rising_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 2.0, 0.0, 2.0, 2.0, 0.0])
    assert calibration_run.rises({"time": time, "v": value}, "v", 1.0) == pytest.approx([0.5, 2.5])


def test_reversals_are_read_from_the_log():
    log = ("Error: time reversal (1.6e-07->1.595726772e-07) in Icarus Shim VPI!\n"
           "Error: time reversal (8.5e-08->8.414333032e-08) in Icarus Shim VPI!\n")
    found = [float(ahead) - float(back) for ahead, back in calibration_run.REVERSAL.findall(log)]
    assert found == pytest.approx([4.273228e-10, 8.5666968e-10])
    assert not calibration_run.block.ERRORS.search(calibration_run.REVERSAL.sub("", log))


def test_without_signoff_the_command_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert calibration_run.main([]) == 1


def test_late_inputs_only_where_rep_q_changed():
    time = np.array([0.0, 9.9e-9, 10.0e-9, 30e-9])
    value = np.array([0.0, 0.0, SUPPLY, SUPPLY])
    found = {"time": time, "v(rep_q)": value}
    # REP_Q crosses at 9.95 ns; one reversal over it, one far from it
    late = calibration_run.late_inputs(found, [(10.5e-9, 9.96e-9), (25e-9, 24e-9)], SUPPLY)
    assert late == pytest.approx([0.55e-9])
