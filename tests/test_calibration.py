# ============================================================================
# test_calibration.py : die drawing and the calibration run on the model
# ============================================================================

import pathlib

import numpy as np
import pytest

from sessionbuffer import agreement
from sessionbuffer import calibration

ROOT  = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "model" / "tt.txt"


def characterised(spread=0.06, seed=5):
    rng = np.random.default_rng(seed)
    return MODEL.read_text() + "".join(
        "cell %d %.4f %.4f %.4f\n" % (row, np.exp(rng.normal(0, spread)), 0.4722 + rng.normal(0, 0.004),
                                    0.9498 + rng.normal(0, 0.004))
        for row in range(16))


def test_cells_read_back():
    factors = calibration.column_cells(characterised())
    assert factors.shape == (16, 3)
    assert np.all(factors[:, 0] > 0)


def test_missing_row_fails():
    text = "\n".join(line for line in characterised().splitlines() if not line.startswith("cell 7 "))
    with pytest.raises(calibration.CalibrationError):
        calibration.column_cells(text)


def test_draw_follows_the_rows_and_its_seed():
    factors = calibration.column_cells(characterised())
    first = calibration.draw_cells(factors, 3, count=4000)
    assert first[:264] == calibration.draw_cells(factors, 3)
    assert first[:264] != calibration.draw_cells(factors, 4)
    drawn = np.array(first)
    assert np.std(np.log(drawn[:, 0])) == pytest.approx(np.std(np.log(factors[:, 0]), ddof=1), rel=0.1)
    assert np.mean(drawn[:, 1]) == pytest.approx(np.mean(factors[:, 1]), abs=0.002)


def test_die_file_has_every_cell_once():
    text = characterised()
    die = calibration.die_parameters(text, calibration.draw_cells(calibration.column_cells(text), 1))
    indices = [int(line.split()[1]) for line in die.splitlines() if line.startswith("cell ")]
    assert indices == list(range(264))


def test_calibration_on_the_model(tmp_path):
    text = characterised()
    path = tmp_path / "die.txt"
    path.write_text(calibration.die_parameters(text, calibration.draw_cells(calibration.column_cells(text), 1)))
    output = agreement.simulate_model(tmp_path, ROOT, "calibration", calibration.SOURCES,
                                      ["+cells=%s" % path], "calibration")
    found = {name: float(value) for name, value in calibration.FIGURE.findall(output)}
    assert found["replica_retention_s"] >= found["array_retention_s"]
    assert found["refresh_interval_s"] <= 0.625 * found["replica_retention_s"]
    assert 0.5 < found["refresh_ratio"] < 0.9


def test_without_signoff_the_command_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert calibration.main([]) == 1
