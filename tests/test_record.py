# ============================================================================
# test_record.py : bit cell patch, stored-zero deck, spread and levels
# ============================================================================

import numpy as np
import pytest

from sessionbuffer import measure, record

BITCELL = """.subckt bitcell WWL RWL WBL RBL VSS
XT1 WBL WWL SN VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='W*0.29'
XT2 X SN VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.5 nf=1
.ends
"""

RUN = """* run at ff, 1.62 V, 100 C
.include cells.spice
Vdd VDD 0 1.62
.control
let x = 1
.endc
.param vdd=1.62
.end
"""

LOG = "corner 100 C: gmin 9E-15 S abstol 9E-15 A chgtol 4.41E-15 C\n"


# ----------------------------------------------------------------------------
# Patched bit cell
# ----------------------------------------------------------------------------

def test_only_t1_changes_size():
    patched = record.patch_bitcell(BITCELL, 0.42, 0.42)
    lines = patched.splitlines()
    assert "L=0.42 W=0.42 nf=1" in lines[1]
    assert lines[2] == BITCELL.splitlines()[2]
    assert "ad='W*0.29'" in lines[1]


@pytest.mark.parametrize("text", [
    BITCELL.replace("XT1", "XT9"),
    BITCELL + "XT1 A B C D nfet L=1 W=1\n",
    BITCELL.replace(" W=1 nf", " nf"),
])
def test_garbled_bitcell_fails(text):
    with pytest.raises(record.RecordError):
        record.patch_bitcell(text, 0.42, 0.42)


# ----------------------------------------------------------------------------
# Stored zero under a high write bitline
# ----------------------------------------------------------------------------

def test_tolerances_come_from_the_log():
    assert record.tolerances(LOG) == (9e-15, 9e-15, 4.41e-15)
    with pytest.raises(record.RecordError):
        record.tolerances("corner 100 C: gmin nine S\n")


def test_zero_deck_replaces_the_search():
    deck = record.zero_deck(RUN, LOG, [100e-6, 300e-6])
    assert "let x = 1" not in deck
    assert deck.count(".control") == 1 and deck.count(".endc") == 1
    assert "let holds[1] = 0.0003" in deck
    assert "option gmin=9e-15 abstol=9e-15 chgtol=4.41e-15" in deck
    assert "v(xcolumn.xcell0_sn) v(xcolumn.wbl)" in deck
    schematic = record.zero_deck(RUN, LOG, [100e-6], "xcolumn.xcell0.sn", "xcolumn.wbl0")
    assert "v(xcolumn.xcell0.sn) v(xcolumn.wbl0)" in schematic
    assert deck.startswith("* run at ff") and deck.rstrip().endswith(".end")
    assert deck.index("Vdd VDD") < deck.index(".control") < deck.index(".param vdd")


@pytest.mark.parametrize("run, holds", [
    (RUN.replace(".control", "* no control"), [100e-6]),
    (RUN, []),
    (RUN, [100e-6, -1e-6]),
])
def test_zero_deck_refuses_bad_input(run, holds):
    with pytest.raises(record.RecordError):
        record.zero_deck(run, LOG, holds)


# ----------------------------------------------------------------------------
# Spread over samples
# ----------------------------------------------------------------------------

def test_spread_known_answer():
    mean, sigma, ratio = record.spread([400.0, 500.0, 600.0])
    assert mean == pytest.approx(500.0)
    assert sigma == pytest.approx(100.0)
    assert ratio == pytest.approx(0.2)
    # order does not matter
    assert record.spread([600.0, 400.0, 500.0]) == pytest.approx((mean, sigma, ratio))


def test_spread_needs_two_samples():
    with pytest.raises(record.RecordError):
        record.spread([500.0])


@pytest.mark.parametrize("text", [
    "no figure here\n",
    "worst_retention_us = 454.03\nworst_retention_us = 451.2\n",
    "worst_retention_us = about 450\n",
])
def test_log_without_one_figure_fails(text):
    with pytest.raises(record.RecordError):
        record.worst_retention(text)


def test_spread_command(tmp_path, capsys):
    logs = []
    for index, value in enumerate((440.0, 460.0)):
        folder = tmp_path / ("ff_hot_sample_%d" % (index + 1))
        folder.mkdir()
        path = folder / "run.log"
        path.write_text("trial 0\nworst_retention_us = %g\nretention_trials = 2\n" % value)
        logs.append(str(path))
    assert record.main(["spread"] + logs) == 0
    out = capsys.readouterr().out
    assert "ff_hot_sample_1: 440 us" in out
    assert "ff_hot_sample_2: 460 us" in out
    assert "retention_mean_us = 450" in out
    assert "retention_sigma_over_mean = 0.03143" in out
    assert record.main(["spread", logs[0], str(tmp_path / "missing.log")]) == 1


# ----------------------------------------------------------------------------
# Stored levels against a reference run
# ----------------------------------------------------------------------------

def level_waves(zero_slope, one_slope):
    time = np.linspace(0, 80e-9, 801)
    return {"time": time, "v(vdd)": np.full_like(time, 1.8),
            "v(x.cell0_sn)": -0.3 + zero_slope * time,
            "v(x.cell1_sn)": 0.9 + one_slope * time}


LEVEL_SCHEDULE = measure.Schedule(10, 5, [("W", 0, 0, "I", 0, 0), ("W", 1, 1, "I", 0, 0),
                                          ("R", 0, 0, "I", 0, 0), ("R", 1, 0, "I", 0, 0),
                                          ("I", 0, 0, "I", 0, 0), ("R", 0, 0, "I", 0, 0)])


def test_read_runs_split_at_idle_cycles():
    assert record.read_runs(LEVEL_SCHEDULE) == [(2, 3), (5, 5)]


def test_levels_compare_drift_of_zeros_only():
    reference = level_waves(1e6, -1e6)
    waves = level_waves(1.2e6, -2e6)
    rows, worst_zero = record.compare_levels(LEVEL_SCHEDULE, reference, waves)
    drifts = {(row[0], row[1]): row[4:] for row in rows}
    assert drifts[("x.cell0_sn", 2)] == pytest.approx((20e-3, 24e-3))
    assert drifts[("x.cell1_sn", 2)] == pytest.approx((-20e-3, -40e-3))
    assert worst_zero == pytest.approx(4e-3)


def test_levels_need_storage_nodes():
    waves = level_waves(0, 0)
    del waves["v(x.cell0_sn)"], waves["v(x.cell1_sn)"]
    with pytest.raises(record.RecordError):
        record.level_drifts(LEVEL_SCHEDULE, waves)
