# Op-amp sensitivity studies

import re
import tomllib

import pytest

from gusla.blocks.netlist import read_sizes
from gusla.blocks.opamp import Opamp, write_netlist
from gusla.cli import main
from gusla.studies.netlist import block_devices
from gusla.studies.offset import (Share, budget, gate_step_netlist, measure_offset, read_offset, sensitivities,
                                  threshold_coefficient)
from gusla.studies.scratch import StudyError
from gusla.studies.supply import check_superposition, supply_groups, supply_pins, supply_split_netlist
from tests.conftest import ROOT

SIZES = ROOT / "gusla" / "blocks" / "opamp_sizes.toml"

# Run at most two simulations at a time
JOBS = 2


@pytest.fixture(scope="module")
def opamp(tmp_path_factory):
    """Write the op-amp's netlist from the committed sizes, and return the block and its text."""
    out = tmp_path_factory.mktemp("sensitivity") / "opamp.spice"
    print(f"writing {out.name} from {SIZES.name}")
    write_netlist(SIZES, out)
    return Opamp(SIZES), out.read_text()


def devices_by_name(block):
    return {device.name: device for device in block_devices(block, read_sizes(SIZES))}


def subcircuit(text, name):
    """Return the lines of one .subckt of a netlist, without its .subckt and .ends lines."""
    found = re.search(rf"^\.subckt {re.escape(name)} .*?\n(.*?)^\.ends", text, re.M | re.S)
    assert found, f"no .subckt {name}"
    return found.group(1).splitlines()


def calls(text, cell):
    """Return the (subcircuit, instance) pairs that call a cell."""
    found = []
    for block in re.finditer(r"^\.subckt (\S+) .*?\n(.*?)^\.ends", text, re.M | re.S):
        found += [(block.group(1), line.split()[0]) for line in block.group(2).splitlines()
                  if line.startswith("X") and line.split()[-1] == cell]
    return found


def size_entry(name):
    """Return one [[mos]] entry of the sizes file, read here without the code under test."""
    return next(entry for entry in tomllib.loads(SIZES.read_text())["mos"] if entry["name"] == name)


def test_device_copy_steps_only_its_own_fingers(opamp):
    block, text = opamp
    device = devices_by_name(block)["MC1"]
    cell = device.cell.name
    private = f"{cell}_mc1"

    # Check that the cell is shared, so the private copy matters
    users = calls(text, cell)
    print(f"{cell} is called by {users}")
    assert ("cgm_bias", "XMC1") in users and len(users) > 1

    # Count by hand: one source a finger, all in the private copy
    fingers = size_entry("MC1")["fingers"]
    copy = gate_step_netlist(text, block, device, 1.0)
    sources = [line for line in copy.splitlines() if line.startswith("V")]
    print(f"MC1: {fingers} fingers in the sizes file, sources {sources}")
    assert len(sources) == fingers
    assert all(line.endswith(" G dc 1m") for line in sources)
    inside = subcircuit(copy, private)
    assert [line for line in inside if line.startswith("V")] == sources
    assert len([line for line in inside if line.startswith("XM") and " G_XM" in line]) == fingers

    # Check that only XMC1 moved to the copy, and the shared cell is untouched for the others
    assert subcircuit(copy, cell) == subcircuit(text, cell)
    moved = calls(copy, private)
    kept = calls(copy, cell)
    print(f"calling {private}: {moved}; still calling {cell}: {kept}")
    assert moved == [("cgm_bias", "XMC1")]
    assert sorted(kept + moved) == sorted(users)
    assert copy.count(".subckt ") == text.count(".subckt ") + 1


def test_mirror_output_side_and_pair_g2_side(opamp):
    block, text = opamp
    sizes = tomllib.loads(SIZES.read_text())
    devices = devices_by_name(block)
    pair, mirror = devices[sizes["pair"]["devices"][1]], devices[sizes["mirror"]["devices"][1]]
    print(f"pair's second side {pair.name}, mirror's second side {mirror.name}")
    assert (pair.name, mirror.name) == ("M2", "M4")

    # Count by hand: the pair's fingers on G2 and the mirror's with their drain on DOUT
    on_g2 = [line.split()[0] for line in subcircuit(text, pair.cell.name) if line.split()[2] == "G2"]
    on_dout = [line.split()[0] for line in subcircuit(text, mirror.cell.name) if line.split()[1] == "DOUT"]
    print(f"{pair.name}: {[finger for finger, _ in pair.fingers]}, by hand {on_g2}")
    print(f"{mirror.name}: {[finger for finger, _ in mirror.fingers]}, by hand {on_dout}")
    assert len(on_g2) == sizes["pair"]["fingers"]
    assert [finger for finger, _ in pair.fingers] == on_g2
    assert [finger for finger, _ in mirror.fingers] == on_dout
    assert not any(finger.startswith("XD") for finger in on_g2 + on_dout)

    # Check that M4's copy steps the output side's gates, which are on DIN, and nothing else
    copy = subcircuit(gate_step_netlist(text, block, mirror, 1.0), f"{mirror.cell.name}_m4")
    stepped = [line.split()[0] for line in copy if line.split()[2].startswith("DIN_")]
    print(f"stepped in the copy: {stepped}")
    assert stepped == on_dout


@pytest.mark.parametrize("largest_first", [True, False])
def test_budget_adds_shares_in_quadrature(largest_first):
    # Take shares of 0.3 and 0.4 mV, whose sum in quadrature is 0.5 mV by hand
    shares = [Share("MA", "cell_a", -1.5, 4.0, 0.2), Share("MB", "cell_b", 0.5, 1.0, 0.8)]
    given = shares[::-1] if largest_first else shares
    ordered, total = budget(given)
    print(f"given {[share.device for share in given]}: {[(share.device, share.share_mv) for share in ordered]}, "
          f"total {total}")
    assert [share.device for share in ordered] == ["MB", "MA"]
    assert ordered[0].share_mv == pytest.approx(0.4)
    assert ordered[1].share_mv == pytest.approx(0.3)
    assert total == pytest.approx(0.5)


def test_missing_netlist_fails_naming_the_device(tmp_path, capsys):
    print("running M7 on a netlist that is not there")
    with pytest.raises(StudyError, match=r"^M7: the netlist .*missing\.spice is missing"):
        measure_offset("M7", tmp_path / "missing.spice", tmp_path, ROOT)
    assert main(["offset-budget", "--netlist", str(tmp_path / "missing.spice"), "-j", "1"]) == 2
    assert "can't read the netlist" in capsys.readouterr().err


def test_netlist_behind_the_sizes_is_refused(opamp, tmp_path, capsys):
    # Change one finger's width, as a netlist written before a new sizing would hold
    _, text = opamp
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(text.replace(" l=1\n", " l=1.5\n", 1))
    print("running both studies on a netlist that differs from the sizes")
    assert main(["offset-budget", "--netlist", str(netlist), "-j", "1"]) == 2
    assert "run gusla build" in capsys.readouterr().err
    assert main(["supply-paths", "--netlist", str(netlist), "-j", "1"]) == 2
    assert "run gusla build" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("vos_mv = -1.2e-0x\n", r"^M9: vos_mv = '-1\.2e-0x' is not a number"),
    ("offset: the output does not follow INP within 1 %, so vos_mv is not printed\n",
     r"^M9: the run printed no vos_mv"),
    ("vos_mv = 1.0\nvos_mv = 2.0\n", r"^M9: the run printed vos_mv 2 times"),
])
def test_unread_offset_fails_naming_the_device(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    print(f"reading {text.strip()!r}")
    with pytest.raises(StudyError, match=message):
        read_offset("M9", log)


def test_run_that_prints_no_offset_fails_naming_the_device(opamp, tmp_path):
    # Remove the tail source, so that the output can't follow INP and the bench prints no vos_mv
    _, text = opamp
    netlist = tmp_path / "opamp.spice"
    netlist.write_text("".join(line for line in text.splitlines(True) if not line.startswith("XM5 ")))
    print("running the offset bench without the tail source")
    with pytest.raises(StudyError, match=r"^M5: the run printed no vos_mv"):
        measure_offset("M5", netlist, tmp_path, ROOT)


def test_kit_mismatch_coefficients():
    found = {kind: threshold_coefficient(kind) for kind in ("nfet", "pfet")}
    print(f"A_VT from the kit: {found} mV um, expected 8.2 and 12")
    assert found["nfet"] == pytest.approx(8.2, rel=0.01)
    assert found["pfet"] == pytest.approx(12.0, rel=0.01)


def test_supply_split_moves_only_the_group(opamp):
    block, text = opamp
    groups = supply_groups(block, read_sizes(SIZES))
    members = {path for path, _ in groups["bias core with Rb"]}
    print(f"bias core with Rb: {sorted(members)}")
    copy = supply_split_netlist(text, block, members, "VDD")

    # Count by hand: Rb's supply end and MC1's source and body move; MC2 sits on RS, the start-up on VDD
    assert re.search(r"^\.subckt opamp VDD VSS INP INN OUT VDD_RIPPLE$", copy, re.M)
    top_before, top_after = subcircuit(text, "opamp"), subcircuit(copy, "opamp")
    changed = [(before, after) for before, after in zip(top_before, top_after) if before != after]
    print("top lines changed:\n" + "\n".join(f"  {before}  ->  {after}" for before, after in changed))
    assert len(top_before) == len(top_after)
    assert [before.split()[0] for before, _ in changed] == ["XRES", "XBIAS"]
    assert changed[0][1].split()[3] == "VDD_RIPPLE"
    assert changed[0][1].split().count("VDD") == 0
    bias = changed[1][1].split()
    assert bias[1:7] == ["VDD", "VSS", "PB", "NB", "RS", "VDD_RIPPLE"]
    bias_before, bias_after = subcircuit(text, "cgm_bias"), subcircuit(copy, bias[-1])
    moved = [after for before, after in zip(bias_before, bias_after) if before != after]
    print("bias lines changed:\n" + "\n".join(f"  {line}" for line in moved))
    assert [line.split()[:5] for line in moved] == [["XMC1", "PB", "PB", "VDD_RIPPLE", "VDD_RIPPLE"]]
    assert subcircuit(copy, "cgm_bias") == bias_before
    assert copy.count("VDD_RIPPLE") == 6, "the top's port, XRES, XBIAS, the copy's port and MC1's source and body"

    # Check that the group's pins on VDD are the same three
    pins = {path: ports for path, ports in supply_pins(block, "VDD").items() if path in members}
    print(f"pins on VDD: {pins}")
    assert pins == {("XRES",): ["RB1"], ("XBIAS", "XMC1"): ["S", "B"]}


def test_superposition_refuses_parts_that_do_not_add_up():
    full = 0.01 + 0.02j
    print(f"full response {full}")
    assert check_superposition("made up", [0.01, 0.02j], full) == pytest.approx(0.0)

    # Refuse a wrong magnitude, and a right magnitude at the wrong phase
    for parts in ([0.01, 0.01], [0.01, -0.02j]):
        print(f"parts {parts} add to {sum(parts)}")
        with pytest.raises(StudyError, match="above 0.1 dB"):
            check_superposition("made up", parts, full)


def test_gate_step_is_linear(opamp, tmp_path):
    # Step the load mirror's input side, the largest sensitivity, by +1 and -1 mV
    block, text = opamp
    name = tomllib.loads(SIZES.read_text())["mirror"]["devices"][0]
    found = {}
    for step in (1.0, -1.0):
        print(f"{name} at {step:+g} mV")
        _, _, found[step] = sensitivities(block, text, tmp_path / f"step{step:+g}", JOBS, [name], step, ROOT)
    print(f"{name}: S {found[1.0][name]:+.5f} at +1 mV, {found[-1.0][name]:+.5f} at -1 mV")
    assert abs(found[1.0][name]) > 0.1
    assert found[-1.0][name] == pytest.approx(found[1.0][name], rel=0.01)


def test_input_pair_sensitivities(opamp, tmp_path):
    block, text = opamp
    unmodified, _, found = sensitivities(block, text, tmp_path, JOBS, ["M1", "M2"], root=ROOT)
    print(f"unmodified offset {unmodified:+.4f} mV; S of M1 {found['M1']:+.4f}, M2 {found['M2']:+.4f}")
    assert found["M1"] == pytest.approx(-1.0, rel=0.05)
    assert found["M2"] == pytest.approx(1.0, rel=0.05)
