# Spacing study between cells

import json

import klayout.db as kdb
import pytest

from gusla import tech
from gusla.studies.spacing import (TOUCHING, Result, SpacingError, Trial, config_text, pick, placement, read_results,
                                   run_drc, write_trial)
from tests.conftest import ROOT

# Name a scratch run apart from the study's own
TEST_RUN = "spacing_test"


def instance_boxes(path):
    """Return the boxes in um of the reference and the neighbour instance of a trial's GDS, in that order."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    boxes = [instance.bbox().to_dtype(layout.dbu) for instance in top.each_inst()]
    assert len(boxes) == 2, f"{path} holds {len(boxes)} instances, not 2"
    return boxes


def tap_pieces(path):
    """Return the number of merged tap polygons in a trial's GDS, its instances flattened."""
    layout = kdb.Layout()
    layout.read(str(path))
    tap = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.TAP)))
    tap.merge()
    return tap.count()


# Place the two cells

def test_placement_against_hand_sum():
    # Size the pfet_w4p1_l1_f2 cell as its LEF does, 5.39 by 7.525 um, and the nfet_w1p7_l1_f2 cell
    # 5.09 by 4.765 um.  An nfet 0.3 um above starts at 7.525 + 0.3, and one 0.5 um to the left
    # at -(5.09 + 0.5).
    print("placing an nfet above and left of a pfet")
    assert placement(Trial("nfet", "above", "pfet", 0.3)) == (0, 7.825, 0.3)
    assert placement(Trial("nfet", "left", "pfet", 0.5)) == (-5.59, 0, 0.5)

    # Overlap two pfets by their n-well's enclosure of the ring, 0.33 um on each cell
    print("placing a pfet above a pfet with touching rings")
    assert placement(Trial("pfet", "above", "pfet", TOUCHING)) == (0, 7.525 - 0.66, -0.66)


@pytest.mark.parametrize("neighbour, reference", [("nfet", "pfet"), ("pfet", "mim"), ("mim", "resistor")])
@pytest.mark.parametrize("direction", ["left", "right", "above", "below"])
def test_gap_between_extents_in_each_direction(tmp_path, neighbour, direction, reference):
    trial = Trial(neighbour, direction, reference, 0.8)
    print(f"writing {trial.name} and measuring the gap between its instances")
    first, second = instance_boxes(write_trial(trial, tmp_path))

    # Measure the gap on the facing sides, and the alignment of the other edge
    gap, aligned = {"right": (second.left - first.right, second.bottom - first.bottom),
                    "left": (first.left - second.right, second.bottom - first.bottom),
                    "above": (second.bottom - first.top, second.left - first.left),
                    "below": (first.bottom - second.top, second.left - first.left)}[direction]
    assert gap == pytest.approx(0.8, abs=1e-6)
    assert aligned == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("cell", ["nfet", "pfet"])
def test_touching_rings_merge_into_one_tap(tmp_path, cell):
    print(f"writing two {cell}s one above the other, rings touching and 0.5 um apart")
    assert tap_pieces(write_trial(Trial(cell, "above", cell, TOUCHING), tmp_path)) == 1
    assert tap_pieces(write_trial(Trial(cell, "above", cell, 0.5), tmp_path)) == 2


@pytest.mark.parametrize("fields, says", [
    (("nmos", "above", "pfet", 1.0), "neighbour = 'nmos' is unknown"),
    (("nfet", "above", "capacitor", 1.0), "reference = 'capacitor' is unknown"),
    (("nfet", "over", "pfet", 1.0), "direction = 'over' is unknown"),
    (("nfet", "above", "pfet", -0.005), "gap = -0.005 is negative"),
    (("nfet", "above", "pfet", -1), "gap = -1 is negative"),
    (("nfet", "above", "pfet", 0.003), "gap = 0.003 is off the grid"),
    (("nfet", "above", "pfet", "near"), "gap = 'near' is not a gap"),
    (("nfet", "above", "pfet", None), "gap = None is not a gap"),
])
def test_bad_trial_refused(fields, says):
    print(f"refusing the trial {fields}")
    with pytest.raises(ValueError, match=says):
        Trial(*fields)


def test_zero_gap_taken():
    print("taking a gap of 0 um, the least allowed")
    assert Trial("nfet", "above", "pfet", 0).name == "nfet_above_pfet_g0"


def test_touching_without_ring_refused():
    print("refusing touching rings beside the MIM array, which has no ring")
    with pytest.raises(ValueError, match="mim has no tap ring"):
        placement(Trial("nfet", "left", "mim", TOUCHING))


# Pick the least clean gap

def trials_at(*gaps):
    """Return trials of an nfet above a pfet at the gaps."""
    return [Trial("nfet", "above", "pfet", gap) for gap in gaps]


def results_of(trials, *outcomes):
    """Pair each trial with a clean result (None) or the rules that failed."""
    return {trial.name: Result(not rules, tuple(rules or ())) for trial, rules in zip(trials, outcomes)}


@pytest.mark.parametrize("order", [1, -1])
def test_pick_fails_then_clean(order):
    print(f"picking from failing small gaps and a clean wide one, trials in order {order}")
    trials = trials_at(0, 0.5, 1.0)
    results = results_of(trials, ["diff/tap.20"], ["hvi.2a"], None)
    row = pick(trials[::order], results)
    assert row.least_clean == 1.0 and row.also_clean == ()
    assert row.failures == (("diff/tap.20", (0,)), ("hvi.2a", (0.5,)))
    assert row.cells() == ("nfet above pfet", "0, 0.5, 1", "1 um", "", "diff/tap.20 (0 um), hvi.2a (0.5 um)")


@pytest.mark.parametrize("order", [1, -1])
def test_pick_clean_then_fails_then_clean(order):
    print(f"picking with a clean trial below a failing one, trials in order {order}")
    trials = trials_at(TOUCHING, 0, 0.5, 1.0)
    results = results_of(trials, None, ["psdm.1"], ["hvi.2a"], None)
    row = pick(trials[::order], results)
    assert row.least_clean == 1.0 and row.also_clean == (TOUCHING,)
    assert row.tried == (TOUCHING, 0, 0.5, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_widest_fails(order):
    print(f"picking when the widest trial fails, trials in order {order}")
    trials = trials_at(0.5, 1.0)
    row = pick(trials[::order], results_of(trials, None, ["nwell.8"]))
    assert row.least_clean is None and row.also_clean == (0.5,)
    assert row.cells()[2] == "none up to 1 um"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_every_trial_clean(order):
    print(f"picking when every trial is clean, trials in order {order}")
    trials = trials_at(0, 2.0)
    row = pick(trials[::order], results_of(trials, None, None))
    assert row.least_clean == 0 and row.failures == ()


def test_pick_refuses_a_trial_without_result():
    print("refusing a pair whose 0.5 um trial has no result")
    trials = trials_at(0, 0.5, 1.0)
    results = results_of(trials, ["psdm.1"], None, None)
    del results[trials[1].name]
    with pytest.raises(SpacingError, match="nfet_above_pfet_g0p5: no DRC result"):
        pick(trials, results)


@pytest.mark.parametrize("trials, says", [
    ([], "no trials"),
    ([Trial("nfet", "above", "pfet", 1.0), Trial("nfet", "below", "pfet", 1.0)], "2 pairs"),
    ([Trial("nfet", "above", "pfet", 1.0), Trial("nfet", "above", "pfet", 1)], "two trials at one gap"),
])
def test_pick_refuses_a_bad_group(trials, says):
    print(f"refusing the group {[trial.name for trial in trials]}")
    with pytest.raises(SpacingError, match=says):
        pick(trials, results_of(trials, *[None] * len(trials)))


# Read signoff's report

def write_report(folder, items):
    """Write a signoff report whose drc check holds the items."""
    path = folder / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "fail", "items": items}}}))
    return path


def test_report_read_per_trial(tmp_path):
    print("reading a clean trial and a trial that failed two rules, one of them in both tools")
    trials = trials_at(0.5, 1.0)
    report = write_report(tmp_path, [
        {"name": "nfet_above_pfet_g0p5/hvi.2a", "status": "fail", "text": "KLayout: 1 of 'hvi.2a'"},
        {"name": "nfet_above_pfet_g0p5/nwell.8", "status": "fail", "text": "Magic: 1 of 'nwell.8'"},
        {"name": "nfet_above_pfet_g0p5/hvi.2a", "status": "fail", "text": "Magic: 1 of 'hvi.2a'"},
        {"name": "nfet_above_pfet_g1", "status": "pass", "text": "no violation"},
    ])
    assert read_results(report, trials) == {"nfet_above_pfet_g0p5": Result(False, ("hvi.2a", "nwell.8")),
                                            "nfet_above_pfet_g1": Result(True)}


@pytest.mark.parametrize("items, says", [
    ([{"name": "nfet_above_pfet_g1", "status": "pass"}], "nfet_above_pfet_g0p5: .* holds no DRC result"),
    ([{"name": "nfet_above_pfet_g0p5", "status": "error", "text": "no file"},
      {"name": "nfet_above_pfet_g1", "status": "pass"}], "nfet_above_pfet_g0p5: DRC did not judge the trial: error"),
    ([{"name": "nfet_above_pfet_g0p5"}], "holds no drc items with a name and a status"),
])
def test_report_refused(tmp_path, items, says):
    print(f"refusing a report of {len(items)} items")
    with pytest.raises(SpacingError, match=says):
        read_results(write_report(tmp_path, items), trials_at(0.5, 1.0))


def test_garbled_or_missing_report_refused(tmp_path):
    print("refusing a report that is not JSON, one without drc, and a missing one")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": {"drc": ')
    with pytest.raises(SpacingError, match="is not JSON"):
        read_results(garbled, trials_at(1.0))
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"checks": {"lvs": {"items": []}}}))
    with pytest.raises(SpacingError, match="holds no drc items"):
        read_results(other, trials_at(1.0))
    with pytest.raises(SpacingError, match="can't read signoff's report"):
        read_results(tmp_path / "missing.json", trials_at(1.0))


# Run signoff's DRC on trials just past two limits

def test_drc_against_hand_limits(tmp_path):
    # Face hvi on hvi between an nfet and a pfet, since both cells' extents are their hvi, so
    # hvi.2a (0.7 um) binds.  Their taps then lie 0.7 + 0.18 + 0.33 um apart, clear of the
    # 0.76 um of diff/tap.20.  Two pfets face n-well on n-well, and nwell.8 asks for 2.0 um.
    trials = trials_at(0.65, 0.7) + [Trial("pfet", "above", "pfet", gap) for gap in (1.995, 2.0)]
    for trial in trials:
        print(f"writing {trial.name}")
        write_trial(trial, tmp_path)
    config = tmp_path / f"{TEST_RUN}.toml"
    config.write_text(config_text(trials, tmp_path, TEST_RUN))
    print(f"running signoff's DRC on {len(trials)} trials")
    results = read_results(run_drc(config, tmp_path / "signoff.log", TEST_RUN, ROOT), trials)
    print((tmp_path / "signoff.log").read_text())
    assert results == {"nfet_above_pfet_g0p65": Result(False, ("hvi.2a",)), "nfet_above_pfet_g0p7": Result(True),
                       "pfet_above_pfet_g1p995": Result(False, ("nwell.8",)), "pfet_above_pfet_g2": Result(True)}
    assert pick(trials[:2], results).least_clean == 0.7
    assert pick(trials[2:], results).least_clean == 2.0
