# ============================================================================
# test_offset.py : sense amplifier offset statistics
# ============================================================================

import math

import pytest

from sessionbuffer import offset


def write_sample(root, name, text):
    folder = root / name
    folder.mkdir()
    (folder / "run.log").write_text(text)


def test_statistics_known_answer():
    mean, sigma, bound = offset.statistics([10.0, 20.0, 30.0])
    assert mean == pytest.approx(20.0)
    assert sigma == pytest.approx(10.0)
    assert bound == pytest.approx(50.0)


def test_statistics_negative_offsets_keep_their_sign():
    mean, sigma, bound = offset.statistics([-30.0, -10.0])
    assert mean == pytest.approx(-20.0)
    assert bound == pytest.approx(-20.0 + 3 * math.sqrt(200.0))


def test_corners_and_worst_in_either_order(tmp_path, capsys):
    write_sample(tmp_path, "tt_sample_1", "x\noffset_mv = 10\n")
    write_sample(tmp_path, "tt_sample_2", "offset_mv = 30\n")
    write_sample(tmp_path, "fs_hot_sample_1", "offset_mv = 40\n")
    write_sample(tmp_path, "fs_hot_sample_2", "offset_mv = 44\n")
    assert offset.corners(tmp_path) == {"fs_hot": [40.0, 44.0], "tt": [10.0, 30.0]}
    assert offset.main([str(tmp_path)]) == 0
    assert "worst mean+3sigma = 62.43 mV at tt" in capsys.readouterr().out


def test_sample_without_figure_fails(tmp_path):
    write_sample(tmp_path, "tt_sample_1", "offset_mv = 10\n")
    write_sample(tmp_path, "tt_sample_2", "sense_offset: the range does not bracket the flip\n")
    with pytest.raises(offset.OffsetError, match="tt_sample_2"):
        offset.corners(tmp_path)
    assert offset.main([str(tmp_path)]) == 1


def test_garbled_figure_fails():
    with pytest.raises(offset.OffsetError):
        offset.sample_offset("offset_mv = 1.2.3\n")


def test_empty_run_fails(tmp_path):
    with pytest.raises(offset.OffsetError):
        offset.corners(tmp_path)


def test_zero_mean_is_a_figure():
    mean, sigma, bound = offset.statistics([10.0, -10.0])
    assert mean == pytest.approx(0.0)
    assert bound == pytest.approx(3 * sigma)
