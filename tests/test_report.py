# Op-amp report reductions on hand values and recorded runs

import csv
import math
import re
import shutil
import subprocess

import pytest

from gusla.cli import main
from gusla.report import (ReportError, least_swing, load, mismatch_summary, print_report, read_config,
                          read_values, worst_of, worst_phase_margin, worst_rows)
from tests.conftest import ROOT

DATA = ROOT / "tests" / "data" / "report"
RUN = DATA / "opamp_run"
RUN_BENCHES = ["supply", "loop", "step", "swing", "powerup", "offset", "psrr", "noise", "thd"]
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
CROSSINGS = ROOT / "signoff" / "opamp_crossings.limits.toml"
CORNERS = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def write_values(path, lines):
    """Write a values.csv of (row, where, value, unit) lines on the schematic."""
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value, unit in lines:
            writer.writerow([row, where, value, unit, "schematic"])
    return path


def write_config(folder, limits, benches):
    """Write a sign-off configuration that includes a limits file and runs some benches."""
    config = folder / "report.toml"
    entries = "".join(f'\n[[bench]]\nname = "{bench}"\ndeck = "{ROOT / "benches" / bench}.sp"\n' for bench in benches)
    config.write_text(f'include = "{limits}"\n\n[[cell]]\nname = "opamp"\nlayout = ""\n'
                      f'schematic = "build/spice/opamp.spice"\nports = "VDD VSS INP INN OUT"\n{entries}')
    return config


def ordered(lines, worst_first):
    """Put the line of the worst corner first or last."""
    return lines if worst_first else lines[::-1]


# Find the least phase margin whether its corner comes first or last
@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_phase_margin_in_both_orders(tmp_path, worst_first):
    margins = {"ff_hot": 61.2, "ff_cold": 63.5, "tt_hot": 66.0, "tt": 68.4, "tt_cold": 70.1, "ss_hot": 74.9,
               "ss_cold": 77.3}
    lines = ordered([("phase_margin", corner, value, "deg") for corner, value in margins.items()], worst_first)
    values = read_values(write_values(tmp_path / "values.csv", lines))
    print(f"phase margins in order {[line[1] for line in lines]}")
    worst = worst_phase_margin(values)
    print(f"  worst {worst.value} deg at {worst.corner}, by hand 61.2 at ff_hot")
    assert (worst.value, worst.corner) == (61.2, "ff_hot")


# Set the least swing at ss_cold_3v0 (vdd 3.0), where neither margin is the largest of the run:
# ff_hot_high_rc holds the largest single margin, 0.29 V, but leaves 3.3 - 0.58 = 2.72 V, and
# ss_cold_3v0 leaves 3.0 - 2 * 0.20 = 2.60 V
SWING_MARGINS = {
    "tt": (0.10, 0.15),
    "ss_cold_low_rc": (0.12, 0.08),
    "ss_hot_low_rc": (0.18, 0.16),
    "ff_cold_high_rc": (0.09, 0.11),
    "ff_hot_high_rc": (0.29, 0.21),
    "ff_hot_3v0": (0.10, 0.13),
    "ss_cold_3v0": (0.12, 0.20),
}


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("worst_first", [True, False])
def test_least_swing_takes_the_larger_margin_at_each_corner(tmp_path, side, worst_first):
    limits = read_config(CROSSINGS, ROOT)
    margins = dict(SWING_MARGINS)
    if side == "low":
        margins = {corner: (high, low) for corner, (low, high) in margins.items()}
    corners = ordered(["ss_cold_3v0"] + [corner for corner in margins if corner != "ss_cold_3v0"], worst_first)
    lines = [("swing_low", corner, margins[corner][0], "V") for corner in corners]
    lines += [("swing_high", corner, margins[corner][1], "V") for corner in corners]
    values = read_values(write_values(tmp_path / "values.csv", lines))
    print(f"swing margins with the larger at ss_cold_3v0 on the {side} side, corners {corners}")
    swing = least_swing(values, limits)
    print(f"  least swing {swing.swing:.4f} V at {swing.where} set by the {swing.side} side, vdd {swing.vdd}; "
          f"by hand 2.60 V at ss_cold_3v0")
    assert swing.swing == pytest.approx(2.60, abs=1e-9)
    assert (swing.where, swing.side, swing.vdd) == ("ss_cold_3v0", side, 3.0)
    largest = max(values, key=lambda value: value.value)
    print(f"  largest single margin {largest.value} V at {largest.corner}")
    assert largest.corner == "ff_hot_high_rc"


def test_swing_without_its_other_side_is_refused(tmp_path):
    limits = read_config(CROSSINGS, ROOT)
    lines = [("swing_low", corner, low, "V") for corner, (low, high) in SWING_MARGINS.items()]
    lines += [("swing_high", corner, high, "V") for corner, (low, high) in SWING_MARGINS.items() if corner != "tt"]
    values = read_values(write_values(tmp_path / "values.csv", lines))
    print("least swing with no swing_high at tt")
    with pytest.raises(ReportError, match=r"values.csv:2: row swing_high has no value at tt") as error:
        least_swing(values, limits)
    print(f"  {error.value}")


# Pick the worst of a min row and of a max row in both orders, and report a value just past a limit
@pytest.mark.parametrize("row, worst, others, margin", [
    ("dc_gain", 76.5, [80.2, 84.0, 88.9], 1.5),
    ("dc_gain", 74.99, [80.2, 84.0, 88.9], -0.01),
    ("supply_current", 78.0, [41.2, 27.6, 52.9], 2.0),
    ("supply_current", 80.01, [41.2, 27.6, 52.9], -0.01),
])
@pytest.mark.parametrize("worst_first", [True, False])
def test_row_worst_and_margin(tmp_path, row, worst, others, margin, worst_first):
    limits = read_config(LIMITS, ROOT)
    spec = limits.spec(row)
    lines = ordered([(row, "ff_hot", worst, spec.unit)]
                    + [(row, corner, value, spec.unit) for corner, value in zip(CORNERS, others)], worst_first)
    values = read_values(write_values(tmp_path / "values.csv", lines))
    found = worst_of(spec, values)
    print(f"{row} ({spec.limit_text()}) values {[line[2] for line in lines]}: worst {found.value.value} at "
          f"{found.value.corner}, margin {found.margin:.4g}, {found.status()}")
    assert (found.value.value, found.value.corner) == (worst, "ff_hot")
    assert found.margin == pytest.approx(margin, abs=1e-9)
    assert found.status() == ("met" if margin >= 0 else "missed")


def cli_error(capsys, *arguments):
    """Run gusla report, expect a refusal, and return its message."""
    status = main(["report", *arguments])
    error = capsys.readouterr().err
    print(f"  exit {status}: {error.strip()}")
    assert status != 0
    return error


def test_missing_values_file_is_refused(tmp_path, capsys):
    missing = tmp_path / "values.csv"
    print(f"gusla report on missing {missing}")
    error = cli_error(capsys, "--config", str(LIMITS), "--values", str(missing))
    assert f"{missing}: can't read the values" in error


def test_missing_column_is_refused(tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,netlist\nphase_margin,tt,76.5,schematic\n")
    print("gusla report on a values.csv without its unit column")
    error = cli_error(capsys, "--config", str(LIMITS), "--values", str(values))
    assert f"{values}:1: no column 'unit'" in error


def test_garbled_value_is_refused(tmp_path, capsys):
    values = write_values(tmp_path / "values.csv", [("phase_margin", "tt", "76.5", "deg"),
                                                    ("phase_margin", "ss_hot", "7O.2", "deg")])
    print("gusla report on a values.csv with 7O.2 on its third line")
    error = cli_error(capsys, "--config", str(LIMITS), "--values", str(values))
    assert f"{values}:3: value '7O.2' of row phase_margin at ss_hot is not a number" in error


def test_mismatch_summary_needs_its_output_file(capsys):
    print("gusla report --mc without --out")
    error = cli_error(capsys, "--mc", str(DATA / "mc_negative.csv"))
    assert "--mc, --out and --run go together" in error


def loop_lines(skip_row=None, skip_corner=None, corner_name=None):
    """Return the loop bench's rows at every corner, less one row or one corner, or with a corner renamed."""
    figures = {"dc_gain": ("dB", 84.0), "gbw": ("MHz", 8.7), "gbw_ceiling": ("MHz", 8.7),
               "phase_margin": ("deg", 76.5)}
    lines = []
    for row, (unit, value) in figures.items():
        for corner in CORNERS:
            if row != skip_row and corner != skip_corner:
                lines.append((row, corner_name if corner == "ss_hot" and corner_name else corner, value, unit))
    return lines


@pytest.mark.parametrize("lines, message", [
    (loop_lines(skip_row="gbw_ceiling"), r"no row gbw_ceiling \(loop.gbw_mhz\), which .* requires of bench loop"),
    (loop_lines(skip_corner="ff_cold"), "row dc_gain has no value at corner ff_cold"),
    (loop_lines(corner_name="ss_warm"), r":\d+: corner 'ss_warm' is not a corner of "),
])
def test_rows_and_corners_must_match_the_limits(tmp_path, capsys, lines, message):
    config = write_config(tmp_path, LIMITS, ["loop"])
    values = write_values(tmp_path / "values.csv", lines)
    print(f"gusla report on the loop rows, expecting {message!r}")
    error = cli_error(capsys, "--config", str(config), "--values", str(values))
    assert re.search(message, error)


def table_rows(table):
    """Return {row's about: (worst, where)} from a table.md that signoff wrote."""
    rows = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        rows[cells[0], cells[1]] = (cells[2], cells[4])
    return rows


def same_as_table(worst, printed):
    """Return whether a worst value rounds to the 5 significant digits of signoff's table."""
    return printed and math.isclose(worst, float(printed), rel_tol=6e-5)


# Match every row's worst and its place to signoff's own table of the same recorded run
def test_real_run_matches_signoffs_table(tmp_path, capsys):
    config = write_config(tmp_path, LIMITS, RUN_BENCHES)
    limits, values = load(config, RUN / "values.csv", ROOT)
    table = table_rows(RUN / "table.md")
    for worst in worst_rows(values, limits):
        printed, where = table[worst.spec.about, worst.spec.limit_text()]
        found = "not measured" if worst.value is None else f"{worst.value.value:.6g} at {worst.value.where}"
        print(f"{worst.spec.name}: {found}; signoff's table {printed or '-'} at {where or '-'}")
        if worst.value is None:
            assert printed == ""
        else:
            assert same_as_table(worst.value.value, printed) and worst.value.where == where
    assert print_report(config, RUN / "values.csv") == 1
    output = capsys.readouterr().out
    print(output)
    assert "worst phase margin: 70.4694 deg at ff_hot on the layout" in output
    assert "least swing: 2.8782 V at ff_hot, set by the low side" in output
    assert "gusla report: 2 binding rows missed: slew_rise_mismatch, supply_current_mismatch" in output


# Read every mismatch row's samples of the recorded run: 40 at its corner for each place, and the misses that signoff counted
def test_recorded_run_sample_rows():
    limits = read_config(LIMITS)
    values = read_values(RUN / "values.csv")
    outside = {"slew_rise_mismatch": 6, "supply_current_mismatch": 5}
    sampled = [spec for spec in limits.specs if spec.samples and not spec.statistic]
    assert len(sampled) == 10
    for spec in sampled:
        found = [value for value in values if value.row == spec.name]
        places = {}
        for value in found:
            words = value.condition.split()
            assert words[-2] == "sample", f"{value.origin}: {value.where!r} names no sample"
            places.setdefault(" ".join(words[:-2]), []).append(int(words[-1]))
        missed = sum(1 for value in found if spec.margin(value.value) < 0)
        print(f"{spec.name}: {len(found)} samples at {sorted({value.corner for value in found})}, "
              f"places {sorted(places) or ['none']}, {missed} outside the limit")
        assert {value.corner for value in found} == set(spec.corners)
        assert all(sorted(numbers) == list(range(1, spec.samples + 1)) for numbers in places.values())
        assert {value.netlist for value in found} == {"layout"}
        assert missed == outside.get(spec.name, 0)
    ramps = {value.condition.split()[0] for value in values if value.row == "power_up_mismatch"}
    assert ramps == {"ramp=1u", "ramp=100u"}


# Compare the worst phase margin with signoff's table after one run of the loop bench at the seven corners
def test_worst_phase_margin_matches_signoff_run(tmp_path):
    config = write_config(tmp_path, "signoff/opamp.limits.toml", ["loop"])
    out = tmp_path / "sim"
    command = ["signoff", "sim", str(config), "loop", "--schematic", "--samples", "0", "-j", "1", "--out", str(out)]
    print(f"running {' '.join(command)}")
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=600)
    print(done.stdout.strip())
    assert (out / "spec" / "values.csv").exists(), f"signoff sim left no values: {done.stdout}{done.stderr}"

    # Read the values without load's check of required rows, since --samples 0 leaves out the mismatch rows
    limits, values = read_config(config, ROOT), read_values(out / "spec" / "values.csv")
    assert {value.corner for value in values if value.row == "phase_margin"} == set(CORNERS)
    worst = worst_phase_margin(values)
    spec = limits.spec("phase_margin")
    printed, where = table_rows(out / "spec" / "table.md")[spec.about, spec.limit_text()]
    print(f"worst phase margin {worst.value:.6g} deg at {worst.where}; signoff's table {printed} at {where}")
    assert same_as_table(worst.value, printed) and worst.where == where

    # Compare with the full digits of signoff's row line too
    line = re.search(r"^row phase_margin, [^:]*: (\S+) deg \(at least 60\) at (\S+);", done.stdout, re.M)
    assert line, "signoff printed no phase_margin row"
    print(f"signoff's row line: {line.group(1)} deg at {line.group(2)}")
    assert (worst.value, worst.where) == (float(line.group(1)), line.group(2))


# Work out the hand fixture: samples 1.5, -2.5, 0.5, 2.0 mV have mean 0.375 and
# squared deviations 1.265625 + 8.265625 + 0.015625 + 2.640625 = 12.1875, so the sample
# sigma is sqrt(12.1875 / 3) = 2.0155644 mV; the negated fixture has mean -0.375
HAND_SIGMA = math.sqrt(12.1875 / 3)


@pytest.mark.parametrize("fixture, mean, worst", [("mc_negative.csv", 0.375, -2.5), ("mc_positive.csv", -0.375, 2.5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_summary_by_hand(tmp_path, fixture, mean, worst, reverse):
    lines = (DATA / fixture).read_text().splitlines()
    values = tmp_path / fixture
    values.write_text("\n".join(lines[:1] + (lines[:0:-1] if reverse else lines[1:])) + "\n")
    print(f"mismatch summary of {fixture}, {'reversed' if reverse else 'as written'}")
    (summary,) = mismatch_summary(values, read_config(DATA / "mc.limits.toml"))
    found, name = summary.worst
    print(f"  {summary.count} samples, mean {summary.mean:.6g}, sigma {summary.sigma:.6g}, worst {found} at {name}; "
          f"by hand {mean}, {HAND_SIGMA:.6g}, {worst} at tt sample 2")
    assert summary.count == 4
    assert summary.mean == pytest.approx(mean, abs=1e-12)
    assert summary.sigma == pytest.approx(HAND_SIGMA, rel=1e-12)
    assert (found, name) == (worst, "tt sample 2")


def test_mismatch_summary_reads_a_statistic_rows_samples_from_the_logs(tmp_path):
    limits = read_config(DATA / "mc.limits.toml")
    print("mismatch summary of a sigma row, whose samples are in the run logs")
    (summary,) = mismatch_summary(DATA / "mc_logs" / "values.csv", limits)
    print(f"  {summary.count} samples, mean {summary.mean:.6g}, sigma {summary.sigma:.6g}, signoff's {summary.stated}")
    assert summary.sigma == pytest.approx(HAND_SIGMA, rel=1e-12)
    assert summary.worst == (-2.5, "tt sample 2")

    # Refuse logs that don't give signoff's sigma
    copy = tmp_path / "mc_logs"
    shutil.copytree(DATA / "mc_logs", copy)
    log = copy / "offset" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace("vos_mv = 0.5", "vos_mv = 0.7"))
    with pytest.raises(ReportError, match=r"signoff's sigma 2.01556 of row offset_sigma differs from") as error:
        mismatch_summary(copy / "values.csv", limits)
    print(f"  with sample 3 at 0.7 mV: {error.value}")

    # Refuse a missing sample log
    shutil.rmtree(copy / "offset" / "tt_sample_4")
    with pytest.raises(ReportError, match=r"tt_sample_4/run.log: can't read sample 4 of 4") as error:
        mismatch_summary(copy / "values.csv", limits)
    print(f"  without sample 4: {error.value}")


# Summarise the recorded supply samples run both ways and write its report
def test_mismatch_report_of_a_real_samples_run(tmp_path, capsys):
    folder = DATA / "supply_samples"
    out = tmp_path / "mc.md"
    status = main(["report", "--config", str(folder / "samples.limits.toml"), "--mc", str(folder / "values.csv"),
                   "--out", str(out), "--run", "commit abc1234, make mc"])
    print(capsys.readouterr().out.strip())
    print(out.read_text())
    assert status == 0
    summaries = {summary.spec.name: summary
                 for summary in mismatch_summary(folder / "values.csv", read_config(folder / "samples.limits.toml"))}
    every, sigma = summaries["supply_every"], summaries["supply_sigma"]
    assert every.values == sigma.values == (52.861, 46.3863, 43.0372)
    assert every.sigma == pytest.approx(sigma.stated, rel=1e-9)
    assert every.worst == (52.861, "tt sample 1")
    row = "| supply_every | supply.idd_ua | tt | schematic | 3 | 47.43 | 4.994 | 52.86 | tt sample 1 | uA |"
    assert row in out.read_text()
    assert "Generated by `gusla report --mc` from commit abc1234, make mc." in out.read_text()


# Summarise the 40 offset samples of the recorded op-amp run, whose row keeps only signoff's sigma
def test_mismatch_summary_of_the_recorded_offset_run():
    print(f"mismatch summary of {RUN / 'values.csv'}")
    summaries = mismatch_summary(RUN / "values.csv", read_config(LIMITS))
    places = sorted((item.spec.name, item.corner, item.count) for item in summaries)
    print(f"  places {places}")
    assert ("power_up_mismatch", "ss_hot ramp=100u", 40) in places and ("power_up_mismatch", "ss_hot ramp=1u", 40) in places
    assert len(places) == 12
    (summary,) = [item for item in summaries if item.spec.name == "offset_sigma"]
    found, name = summary.worst
    print(f"  {summary.spec.name}: {summary.count} samples, mean {summary.mean:.6g}, sigma {summary.sigma:.6g}, "
          f"signoff's {summary.statistic} {summary.stated:.6g}, worst {found:.6g} at {name}")
    assert (summary.spec.name, summary.count, summary.statistic) == ("offset_sigma", 40, "sigma")
    assert summary.sigma == pytest.approx(summary.stated, rel=1e-12)
    assert abs(found) == max(abs(value) for value in summary.values)


# Refuse a run whose mismatch rows were left out, as signoff sim --samples 0 leaves them
def test_run_without_mismatch_rows_is_refused(tmp_path):
    lines = (RUN / "values.csv").read_text().splitlines()
    kept = [line for line in lines if "_mismatch," not in line]
    print(f"dropping {len(lines) - len(kept)} mismatch values of {len(lines) - 1}")
    values = tmp_path / "values.csv"
    values.write_text("\n".join(kept) + "\n")
    config = write_config(tmp_path, LIMITS, RUN_BENCHES)
    with pytest.raises(ReportError, match="no row dc_gain_mismatch"):
        load(config, values, ROOT)
