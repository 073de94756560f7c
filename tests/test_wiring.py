# Op-amp wiring budgets

import re
import tomllib

import pytest

from gusla.blocks.opamp import Opamp, write_netlist
from gusla.blocks.wiring import NODES, Node
from gusla.cli import main
from gusla.sizing import opamp as sizing
from gusla.studies import wiring
from gusla.studies.scratch import InputError, StudyError, read_figures
from gusla.studies.wiring import Row, bench_rows, failures, proposed_budgets, run_case, supported, wiring_netlist
from tests.conftest import ROOT

SIZES = ROOT / "gusla" / "blocks" / "opamp_sizes.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

# Hold the tail current read from the slew change within 30 % of the sizing's, which a factor of 2 breaks
CURRENT_TOLERANCE = 0.30

# Add 50 fF to the tail node in the slew run
TAIL_ADDED_FF = 50

# Pin the committed budgets of the studies on made-up figures: 210 fF in all
MADE_UP_NODES = (Node("TAIL", "tail", 50, 60), Node("G6", "gate of M6", 20, 40),
                 Node("G7", "gate of the pull-up M7", 20, 40), Node("LOAD", "diode node of the load mirror", 20, 20),
                 Node("CZ", "junction", 50, None), Node("OUT", "output", 50, None))

PHASE_MARGIN = Row("phase_margin", "loop", "pm_deg", 60, None)
GBW_CEILING = Row("gbw_ceiling", "loop", "gbw_mhz", None, 15)


@pytest.fixture(scope="module")
def opamp(tmp_path_factory):
    """Write the op-amp's netlist from the committed sizes, and return the block, the netlist and its text."""
    out = tmp_path_factory.mktemp("wiring") / "opamp.spice"
    print(f"writing {out.name} from {SIZES.name}")
    write_netlist(SIZES, out)
    return Opamp(SIZES), out, out.read_text()


def top_lines(text):
    """Return the lines of the netlist's .subckt opamp, without its .subckt and .ends lines."""
    found = re.search(r"^\.subckt opamp .*?\n(.*?)^\.ends", text, re.M | re.S)
    assert found, "no .subckt opamp"
    return found.group(1).splitlines()


# Worst picks and limits

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_least_under_a_minimum_and_the_greatest_under_a_maximum(reverse):
    margins = [("ff_cold", 68.4), ("ff_hot", 61.2), ("ss_cold", 78.8)]
    products = [("ff_cold", 11.0), ("ff_hot", 9.8), ("ss_cold", 6.8)]
    if reverse:
        margins, products = margins[::-1], products[::-1]
    print(f"margins {margins}, products {products}")
    assert PHASE_MARGIN.worst(dict(margins)) == ("ff_hot", 61.2)
    assert GBW_CEILING.worst(dict(products)) == ("ff_cold", 11.0)


def test_worst_of_nothing_fails():
    print("judging a row on no corners")
    with pytest.raises(StudyError, match="phase_margin: no values to judge"):
        PHASE_MARGIN.worst({})


def test_limits_hold_at_the_limit_and_fail_just_past():
    print("phase margin 60 and 59.999, GBW 15 and 15.001 MHz")
    assert PHASE_MARGIN.meets(60.0) and not PHASE_MARGIN.meets(59.999)
    assert GBW_CEILING.meets(15.0) and not GBW_CEILING.meets(15.001)

    # Name the row and corner of the one value past its limit
    figures = {"ff_cold": {"pm_deg": 68.0, "gbw_mhz": 15.001}, "ff_hot": {"pm_deg": 60.0, "gbw_mhz": 9.0}}
    missed = failures(figures, [PHASE_MARGIN, GBW_CEILING])
    print(f"missed: {[(row.name, corner, value) for row, corner, value in missed]}")
    assert [(row.name, corner, value) for row, corner, value in missed] == [("gbw_ceiling", "ff_cold", 15.001)]


# Budgets

@pytest.mark.parametrize("meets, expected", [
    ({0: True, 25: True, 50: True}, 50),
    ({50: False, 25: True, 0: True}, 25),
    ({0: True, 25: False, 50: True}, 0),
    ({0: False, 25: True, 50: True}, None),
    ({25: True, 50: True}, None),
])
def test_supported_stops_at_the_first_miss(meets, expected):
    print(f"{meets}: expect {expected}")
    assert supported(meets) == expected


@pytest.mark.parametrize("capacities, expected", [
    ({"G6": 50, "G7": 50}, {"G6": 45, "G7": 35}),
    ({"G6": 25, "G7": 25}, {"G6": 25, "G7": 25}),
    ({"G6": 0, "G7": 50}, {"G6": 0, "G7": 35}),
    ({"G6": 50, "G7": 0}, {"G6": 45, "G7": 0}),
])
def test_budgets_are_capped_at_each_allowance(capacities, expected):
    found = proposed_budgets({"TAIL": 50, "LOAD": 50, "CZ": 25, "OUT": 0} | capacities)
    print(f"{capacities}: {found}")
    assert {net: found[net] for net in ("G6", "G7")} == expected

    # Cap the tail and the mirror at their allowances, and leave CZ, which has none, as measured
    assert (found["TAIL"], found["LOAD"], found["CZ"], found["OUT"]) == (50, 35, 25, 0)


def test_committed_budgets_stay_within_the_sizing_allowances():
    # Read the allowances from the sizing's constants
    allowances = {"TAIL": sizing.TAIL_WIRING, "G6": sizing.G6_WIRING, "G7": sizing.G7_WIRING,
                  "LOAD": sizing.MIRROR_WIRING, "OUT": sizing.OUTPUT_PARASITIC}
    for node in NODES:
        print(f"{node.net}: budget {node.budget_ff} fF, allowance {node.allowance_ff} fF, {node.title}")
    assert [node.net for node in NODES] == ["TAIL", "G6", "G7", "LOAD", "CZ", "OUT"]
    by_net = {node.net: node for node in NODES}
    for net, farads in allowances.items():
        assert by_net[net].allowance_ff == pytest.approx(farads * 1e15)
        assert by_net[net].budget_ff <= farads * 1e15
    assert by_net["CZ"].allowance_ff is None
    assert all(node.budget_ff >= 0 for node in NODES)


# Figures and rows

@pytest.mark.parametrize("text, message", [
    ("pm_deg = 6.1e+0x\n", r"^G7 at ff_hot: pm_deg = '6\.1e\+0x' is not a number"),
    ("dc_gain_db = 80.7\n", r"^G7 at ff_hot: the run printed pm_deg 0 times, not once"),
    ("pm_deg = 61.2\npm_deg = 61.3\n", r"^G7 at ff_hot: the run printed pm_deg 2 times, not once"),
    ("pm_deg = nan\n", r"^G7 at ff_hot: pm_deg = nan is not finite"),
    ("pm_deg =\n", r"^G7 at ff_hot: pm_deg = '' is not a number"),
])
def test_unread_figure_fails_naming_the_case(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    print(f"reading {text.strip()!r}")
    with pytest.raises(StudyError, match=message):
        read_figures("G7 at ff_hot", log, ["pm_deg"])


def test_figures_are_read_and_a_missing_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dc_gain_db          =  8.071458e+01\npm_deg              =  6.129293e+01\n")
    print("reading two figures as ngspice's meas prints them, then a log that is not there")
    assert read_figures("bare", log, ["dc_gain_db", "pm_deg"]) == {"dc_gain_db": 80.71458, "pm_deg": 61.29293}
    with pytest.raises(StudyError, match=r"^bare: the run left no log"):
        read_figures("bare", tmp_path / "none.log", ["pm_deg"])


def test_rows_come_from_the_limits():
    # Read the limits here without the code under test
    specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    rows = bench_rows("signoff/opamp.toml", ROOT)
    print(", ".join(f"{row.name} {row.limit()}" for row in rows))
    assert [row.name for row in rows] == ["dc_gain", "gbw", "gbw_ceiling", "phase_margin", "slew_rise", "slew_fall"]
    for row in rows:
        assert f"{row.bench}.{row.figure}" == specs[row.name]["figure"]
        assert (row.low, row.high) == (specs[row.name].get("min"), specs[row.name].get("max"))


@pytest.mark.parametrize("spec, message", [
    ('figure = "loop.pm_deg"\nmin = 60\nmax = 90',
     "phase_margin: the study reads rows with one of min and max, not both"),
    ('figure = "loop.pm_deg"', "phase_margin: the study reads rows with one of min and max, not neither"),
    ('figure = "loop.pm_rad"\nmin = 1', "phase_margin: the loop bench prints .* not pm_rad"),
    ('figure = "loop.pm_deg"\nmin = 60\nat = { temp = [0, 50] }', "phase_margin: the study can't run a row with at"),
])
def test_garbled_limits_are_refused(tmp_path, spec, message):
    (tmp_path / "limits.toml").write_text(f'[[spec]]\nname = "phase_margin"\n{spec}\n\n[[spec]]\nname = "slew"\n'
                                          f'figure = "step.slew_rise_v_per_us"\nmin = 5\n')
    (tmp_path / "project.toml").write_text('include = "limits.toml"\n')
    print(f"reading a row of {spec!r}")
    with pytest.raises(InputError, match=message):
        bench_rows("project.toml", tmp_path)


def test_rows_on_mismatch_samples_are_left_out(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "phase_margin"\nfigure = "loop.pm_deg"\nmin = 60\n\n'
        '[[spec]]\nname = "slew"\nfigure = "step.slew_rise_v_per_us"\nmin = 5\n\n'
        '[[spec]]\nname = "slew_mismatch"\nfigure = "step.slew_rise_v_per_us"\nmin = 5\nsamples = 40\n'
        'corners = ["ss_cold"]\n')
    (tmp_path / "project.toml").write_text('include = "limits.toml"\n')
    rows = bench_rows("project.toml", tmp_path)
    print(f"read {[row.name for row in rows]} from limits with a mismatch row")
    assert [row.name for row in rows] == ["phase_margin", "slew"]


def test_limits_without_a_step_row_are_refused(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "phase_margin"\nfigure = "loop.pm_deg"\nmin = 60\n')
    (tmp_path / "project.toml").write_text('include = "limits.toml"\n')
    print("reading limits with a loop row and no step row")
    with pytest.raises(InputError, match="no binding row of the bench step"):
        bench_rows("project.toml", tmp_path)


# Scratch netlists

def test_added_capacitance_lands_on_the_named_net(opamp):
    block, _, text = opamp
    copy = wiring_netlist(text, block, (("G7", 50),))
    before, after = top_lines(text), top_lines(copy)
    added = [line for line in after if line not in before]
    print(f"added to .subckt opamp: {added}")
    assert added == ["Cwiring_G7 G7 VSS 50f"]
    assert len(after) == len(before) + 1
    assert copy.replace("Cwiring_G7 G7 VSS 50f\n", "") == text

    # Check that G7 is the net of M7's gate by hand, the second of D G S B
    m7 = next(line.split() for line in before if line.startswith("XM7 "))
    assert m7[2] == "G7"


@pytest.mark.parametrize("added, message", [
    ((("G8", 25),), "the op-amp has no net G8"),
    ((("TAIL", 0),), "TAIL: an added capacitance of 0 fF"),
    ((("TAIL", -25),), "TAIL: an added capacitance of -25 fF"),
    ((("TAIL", "25f"),), "TAIL: an added capacitance of '25f' fF"),
    ((("TAIL", 25), ("TAIL", 25)), "the netlist already holds an element Cwiring_TAIL"),
])
def test_bad_added_capacitance_is_refused(opamp, added, message):
    block, _, text = opamp
    print(f"adding {added}")
    with pytest.raises(InputError, match=message):
        wiring_netlist(text, block, added)


def test_bad_input_stops_the_command(opamp, tmp_path, capsys):
    _, netlist, _ = opamp
    print("running the study with -j 0 and on a missing netlist")
    assert main(["wiring-budget", "--netlist", str(netlist), "--out", str(tmp_path), "-j", "0"]) == 2
    assert "-j 0: allowed whole numbers from 1" in capsys.readouterr().err
    assert main(["wiring-budget", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path), "-j", "1"]) == 2
    assert "can't read the netlist" in capsys.readouterr().err


# The study on made-up figures

def made_up(margin, slew):
    """Return a stand-in for run_case whose figures follow margin(added) and slew(added), added being {net: fF}."""
    def run(who, netlist_text, bench, deck, folder, corners, root, project_config):
        added = {net: float(value) for net, value in re.findall(r"^Cwiring_\w+ (\w+) VSS ([\d.]+)f$", netlist_text,
                                                                 re.M)}
        if bench == "loop":
            figures = {"dc_gain_db": 80.0, "gbw_mhz": 8.0, "pm_deg": margin(added)}
        else:
            figures = {"slew_rise_v_per_us": slew(added), "slew_fall_v_per_us": 7.0}
        return {corner: dict(figures) for corner in corners}
    return run


def run_made_up(monkeypatch, capsys, netlist, out, margin, slew=lambda added: 6.0):
    """Run the study on made-up figures, and return its status and output."""
    monkeypatch.setattr(wiring, "run_case", made_up(margin, slew))
    monkeypatch.setattr(wiring, "NODES", MADE_UP_NODES)
    status = wiring.run_wiring_budget(SIZES, netlist, out, 1)
    printed = capsys.readouterr().out
    print(printed)
    return status, printed


def test_study_names_a_node_that_misses_at_25_ff_and_a_budget_too_large(opamp, tmp_path, monkeypatch, capsys):
    # Let G7 meet the margin at 25 fF exactly and miss it at 50, and LOAD miss the slew at 25
    _, netlist, _ = opamp
    status, out = run_made_up(monkeypatch, capsys, netlist, tmp_path, lambda added: 65.0 - 0.2 * added.get("G7", 0),
                              lambda added: 6.0 - 0.05 * added.get("LOAD", 0))
    assert status == 1
    assert "warning: LOAD: 25 fF already misses slew_rise at ff_cold: 4.75, at least 5" in out
    assert "warning: G7" not in out
    assert re.search(r"^G7 +25 .* meets$", out, re.M)
    assert re.search(r"^G7 +50 .* misses phase_margin at ff_cold$", out, re.M)
    assert re.search(r"^LOAD +diode node of the load mirror +0 +20 +0 +20$", out, re.M)
    assert re.search(r"^G7 +gate of the pull-up M7.* +25 +40 +25 +20$", out, re.M)
    assert "FAIL: LOAD: the committed budget of 20 fF lies above the 0 fF that this run supports" in out
    assert (tmp_path / "wiring_budget.csv").exists()


def test_study_fails_when_the_budgets_together_miss(opamp, tmp_path, monkeypatch, capsys):
    # Let 50 fF on any one node leave 60 deg exactly, and the committed 210 fF together far less
    _, netlist, _ = opamp
    status, out = run_made_up(monkeypatch, capsys, netlist, tmp_path, lambda added: 62.0 - 0.04 * sum(added.values()))
    assert status == 1
    assert "warning:" not in out and "lies above" not in out
    assert "FAIL: every node at its committed budget misses phase_margin at ff_cold: 53.6, at least 60" in out


def test_study_fails_when_the_bare_netlist_misses(opamp, tmp_path, monkeypatch, capsys):
    _, netlist, _ = opamp
    print("running the study on a bare netlist that leaves 59.99 deg")
    status, out = run_made_up(monkeypatch, capsys, netlist, tmp_path, lambda added: 59.99)
    assert status == 1
    assert "FAIL: the bare netlist misses phase_margin at ff_cold: 59.99, at least 60" in out
    assert "no budget can be set" in out
    assert "Budgets:" not in out


# One run against a hand estimate

def test_tail_slew_change_gives_the_tail_current(opamp, tmp_path):
    """Read the tail current from the rising slew's change with 50 fF on TAIL at ss_cold.

    The rising edge charges Cc and the tail node from the tail current I, so 1/S = (Cc + Ct)/I
    and each added farad on TAIL adds 1/I to 1/S.
    """
    block, _, text = opamp
    corner = "ss_cold"
    slews = {}
    for added in (0, TAIL_ADDED_FF):
        print(f"running the step bench at {corner} with {added} fF on TAIL")
        case = (("TAIL", added),) if added else ()
        figures = run_case(f"TAIL +{added} fF", wiring_netlist(text, block, case), "step", ROOT / "benches" / "step.sp",
                           tmp_path / f"tail_{added}", [corner], ROOT, "signoff/opamp.toml")
        slews[added] = figures[corner]["slew_rise_v_per_us"] * 1e6
    current = TAIL_ADDED_FF * 1e-15 / (1 / slews[TAIL_ADDED_FF] - 1 / slews[0])

    # Predict the tail current at the corner with the sizing's tables
    sizes, corners, _ = sizing.size(log=lambda line: None)
    predicted = sizing.predict(sizes, next(item for item in corners if item.name == corner)).tail
    ratio = current / predicted
    print(f"rising slew {slews[0] / 1e6:.4f} V/us bare, {slews[TAIL_ADDED_FF] / 1e6:.4f} V/us with "
          f"{TAIL_ADDED_FF} fF: tail current {current * 1e6:.3f} uA, sizing's {predicted * 1e6:.3f} uA, "
          f"ratio {ratio:.3f}")
    assert abs(ratio - 1) <= CURRENT_TOLERANCE
