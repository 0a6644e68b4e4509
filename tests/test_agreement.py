# ============================================================================
# test_agreement.py : plan, reads and figure of the model agreement
# ============================================================================

import pathlib

import numpy as np
import pytest

from sessionbuffer import agreement

ROOT  = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "model" / "tt.txt"
HALF  = 0.9


def with_cells(text, factors):
    return text + "".join("cell %d %.4f 0.4722\n" % (row, factor) for row, factor in enumerate(factors))


# ----------------------------------------------------------------------------
# Model prediction
# ----------------------------------------------------------------------------

def test_cells_move_to_column_zero():
    text = agreement.column_parameters(with_cells("corner tt\n", [1.0] * 16))
    assert "cell 0 1.0000 0.4722" in text
    assert "cell 240 1.0000 0.4722" in text
    assert "cell 15 " not in text


def test_missing_cell_line_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.column_parameters(with_cells("corner tt\n", [1.0] * 15))


def test_model_retention_scales_with_the_cells_leak(tmp_path):
    factors = [1.0] * 16
    factors[3] = 2.0
    text = with_cells(MODEL.read_text(), factors)
    retention = agreement.model_retention(tmp_path, ROOT, text)
    assert retention[0] == pytest.approx(0.12846, rel=1e-4)
    assert retention[3] == pytest.approx(retention[0] / 2, rel=1e-6)
    # row 15 is read back after its write and loses the read loss
    assert retention[15] < retention[14]


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_rungs_span_the_prediction():
    predicted = [1e-3] * 16
    predicted[5] = 0.9e-3
    predicted[9] = 0.95e-3
    holds, slots, masks, candidates = agreement.plan_trial(predicted)
    assert candidates == [5, 9]
    assert holds[0] + agreement.OFFSET_S == pytest.approx(0.86 * 0.9e-3, rel=1e-5)
    assert holds[7] + agreement.OFFSET_S == pytest.approx(1.16 * 0.9e-3, rel=1e-5)
    assert holds[3] == pytest.approx(holds[2] * 1.002, rel=1e-5)
    assert holds == sorted(holds)
    assert slots == [10] * 3 + [16] + [10] * 4
    assert masks == [(1 << 5) | (1 << 9)] * 3 + [65535] + [(1 << 5) | (1 << 9)] * 4


def test_rounds_too_close_fail():
    with pytest.raises(agreement.AgreementError):
        agreement.plan_trial([2e-6] * 16)


def test_candidates_are_the_four_weakest_near_the_weakest():
    predicted = [1e-3 + 1e-6 * row for row in range(16)]
    predicted[12] = 0.99e-3
    _, slots, masks, candidates = agreement.plan_trial(predicted)
    assert candidates == [0, 1, 2, 12]
    assert slots[0] == 13
    assert masks[0] == 0b1000000000111


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

def trial_waves(holds, slots, masks, fails_from, extra=None):
    """SAE pulses of the read-back and of each planned read, DOUT one unless
    the round's hold reaches the row's fail hold."""
    pulses = [(agreement.FIRST_READ_S - agreement.PERIOD_S + 2e-9, True)]
    for index, hold in enumerate(holds):
        for row in range(slots[index]):
            if masks[index] >> row & 1:
                start = hold + agreement.FIRST_READ_S + row * agreement.PERIOD_S + 2e-9
                pulses.append((start, hold < fails_from[row]))
    if extra is not None:
        pulses.append((extra, True))
    pulses.sort()
    time, sae, dout = [0.0], [0.0], [0.0]
    for start, one in pulses:
        for offset, level in ((0, 0.0), (1e-10, 1.8), (2e-9, 1.8), (2.1e-9, 0.0)):
            time.append(start + offset)
            sae.append(level)
            dout.append(1.8 if one else 0.0)
    time.append(time[-1] + 1e-9)
    sae.append(0.0)
    dout.append(dout[-1])
    size = len(time)
    return {"time": np.array(time), "v(sae)": np.array(sae), "v(dout0)": np.array(dout),
            "v(vref)": np.full(size, 1.6), "v(xcolumn.rbl)": np.full(size, 1.5)}


def plan():
    predicted = [1e-3] * 16
    predicted[2] = 0.9e-3
    return agreement.plan_trial(predicted)


def test_reads_and_bracket_known_answer():
    holds, slots, masks, _ = plan()
    fails_from = [1.0] * 16
    fails_from[2] = holds[5]
    reads = agreement.trial_reads(trial_waves(holds, slots, masks, fails_from), holds, slots, masks, HALF)
    assert len(reads) == 7 * 2 + 16
    assert reads[0][:4] == (0, 0, holds[0], True)
    passing, failing = agreement.bracket(reads)
    assert passing == pytest.approx(holds[3] + agreement.OFFSET_S)
    assert failing == pytest.approx(holds[5] + agreement.OFFSET_S)


def test_an_extra_read_fails():
    holds, slots, masks, _ = plan()
    waves = trial_waves(holds, slots, masks, [1.0] * 16, extra=holds[0] + 100e-9)
    with pytest.raises(agreement.AgreementError):
        agreement.trial_reads(waves, holds, slots, masks, HALF)


def test_every_pass_gives_no_bracket():
    holds, slots, masks, _ = plan()
    reads = agreement.trial_reads(trial_waves(holds, slots, masks, [1.0] * 16), holds, slots, masks, HALF)
    with pytest.raises(agreement.AgreementError):
        agreement.bracket(reads)


def test_an_outside_row_failing_in_the_round_of_every_row_gives_no_bracket():
    holds, slots, masks, _ = plan()
    fails_from = [1.0] * 16
    fails_from[12] = holds[3]
    reads = agreement.trial_reads(trial_waves(holds, slots, masks, fails_from), holds, slots, masks, HALF)
    with pytest.raises(agreement.AgreementError):
        agreement.bracket(reads)


def test_error_at_the_farther_end():
    assert agreement.error_pct(1.0, 0.9, 0.95) == pytest.approx(100 * 0.1 / 0.9)
    assert agreement.error_pct(1.0, 1.02, 1.07) == pytest.approx(100 * 0.07 / 1.07)


def test_without_signoff_the_command_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement.main([]) == 1


def test_rounds_read_their_masked_slots():
    assert agreement.read_slots([12, 16], [(1 << 3) | (1 << 11), 65535]) == [[3, 11], list(range(16))]


def test_the_trial_stimulus_replaces_the_deck_s_own():
    circuit = "Xcolumn a b column\n.include /root/benches/stimulus/retention.sp\nC1 a 0 1f\n"
    swapped = agreement.with_trial_stimulus(circuit, pathlib.Path("/run/trial_stimulus.sp"))
    assert ".include /run/trial_stimulus.sp" in swapped
    assert "benches/stimulus/retention.sp" not in swapped
    with pytest.raises(agreement.AgreementError):
        agreement.with_trial_stimulus("Xcolumn a b column\n", pathlib.Path("/run/trial_stimulus.sp"))


def test_a_trial_that_straddles_needs_no_second():
    reads = [(0, 2, 1.0, True, 0.1), (1, 2, 1.1, False, -0.1)] + [(3, row, 0.95, True, 0.1) for row in range(16)]
    assert agreement.widening(reads) is None


def test_every_read_passing_widens_upward_and_a_row_never_passing_downward():
    passing = [(3, row, 0.95, True, 0.1) for row in range(16)]
    up = agreement.widening(passing)
    assert up == pytest.approx(1.16 / 0.86 * (1.16 / 0.86) ** (1 / 6))
    failing = passing[:15] + [(3, 15, 0.95, False, -0.1)]
    assert agreement.widening(failing) == pytest.approx(1 / up)
