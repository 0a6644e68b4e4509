# ============================================================================
# test_dies.py : die files and summary of the many-die record
# ============================================================================

import pathlib

import numpy as np
import pytest

from sessionbuffer import calibration, dies

ROOT  = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "model" / "tt.txt"


def characterised(folder, seed):
    rng = np.random.default_rng(seed)
    folder.mkdir(parents=True)
    path = folder / "model.txt"
    path.write_text(MODEL.read_text() + "".join(
        "cell %d %.4f %.4f %.4f\n" % (row, np.exp(rng.normal(0, 0.05)), 0.4722 + rng.normal(0, 0.004),
                                    0.9498 + rng.normal(0, 0.004)) for row in range(16)))
    return path


def test_runs_are_grouped_by_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        for sample in (1, 2):
            characterised(tmp_path / ("%s_sample_%d" % (corner, sample)) / "characterisation", sample)
    found = dies.corner_runs(tmp_path)
    assert sorted(found) == ["ss_cold", "tt"]
    assert [path.parent.parent.name for path in found["tt"]] == ["tt_sample_1", "tt_sample_2"]


def test_no_runs_fail(tmp_path):
    with pytest.raises(dies.DiesError):
        dies.corner_runs(tmp_path)


def test_dies_pool_the_samples_and_differ(tmp_path):
    paths = [characterised(tmp_path / ("s%d" % sample), sample) for sample in (1, 2)]
    assert dies.write_dies(paths, tmp_path / "dies", 3) == 32
    texts = [(tmp_path / "dies" / ("die_%04d.txt" % die)).read_text() for die in range(3)]
    assert len(set(texts)) == 3
    assert all(sum(line.startswith("cell ") for line in text.splitlines()) == 264 for text in texts)
    assert calibration.column_cells(paths[0].read_text()).shape == (16, 3)


def test_summary_counts_the_window_and_the_floor():
    figures = {"refresh_ratio": np.array([0.45, 0.6, 0.7, 0.95]),
               "array_retention_s": np.array([1e-6, 2e-6, 3e-6, 4e-6]),
               "calibration_time_s": np.array([1.0, 1.0, 1.0, 1.0])}
    text = dies.summary("ff_hot", 32, figures, 1.5e-6)
    assert "2 outside 0.5 to 0.9" in text
    assert "3 of 4 at or above 1.5e-06 s" in text
