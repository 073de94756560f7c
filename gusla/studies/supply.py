# Supply paths study

import csv
import math
import re
import sys
import time
from functools import partial
from pathlib import Path

from gusla.blocks.netlist import Block, SizesError, read_sizes
from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mirror import Mirror
from gusla.primitives.mos import Mos
from gusla.primitives.resistor import ResistorArray
from gusla.studies.netlist import SERIES_PIECE, Netlist, leaves, study_netlist
from gusla.studies.scratch import (DEFAULT_OPAMP_CONFIG, InputError, StudyError, bench_figures, collect,
                                   limit_corners, print_rows, scratch_netlist)

# Name the bench of the scratch configurations
SUPPLY_BENCH = "supply_paths"

# Read the ripple's path to the output at 1 kHz
RIPPLE_HZ = 1e3

# Refuse group contributions whose complex sum misses the full ripple's response by more than this
SUPERPOSITION_DB = 0.1

# Group the instances by the role words of the sizes file, the first match winning
BIAS_GROUP = "bias core with Rb"
PAIR_GROUP = "input pair and load mirror"
OTHER_GROUP = "other"
ROLE_GROUPS = (("bias core", BIAS_GROUP), ("tail", "tail source"),
               ("floating source", "floating source, feed and sink"), ("feed replica", "floating source, feed and sink"),
               ("reference", "class-AB references"), ("output", "output stage"))

# Put the resistor array with the bias core, because its VDD port is Rb's supply end and its body the substrate tie
CELL_GROUPS = {DiffPair: PAIR_GROUP, Mirror: PAIR_GROUP, ResistorArray: BIAS_GROUP}
GROUP_ORDER = (BIAS_GROUP, "tail source", PAIR_GROUP, "floating source, feed and sink", "class-AB references",
               "output stage", OTHER_GROUP)

# Note cancelling groups where the largest lies 6 dB, twice in amplitude, above the full ripple's response
CANCELLING_DB = 6.0

# Ripple each supply about its own DC level
SUPPLIES = {"VDD": "{vdd}", "VSS": "0"}

# Wire the op-amp's ports in the supply bench; INN on OUT gives unity gain
BENCH_NETS = {"VDD": "vdd", "VSS": "vss", "INP": "inp", "INN": "out", "OUT": "out"}
RIPPLE_NET = "ripple"

# Read the parts of the output's phasor that the supply deck prints
RIPPLE_FIGURES = ("out_re", "out_im")


def supply_groups(block, data):
    """Return {group: [(path, instance)]} of every primitive instance, in the order of GROUP_ORDER.

    A transistor joins the group of its role words in the sizes file; a piece of a device built
    in series takes its device's role.  An instance that no group claims goes to 'other'.
    """
    roles = {entry.get("name"): entry.get("role", "") for entry in data.get("mos", [])}
    groups = {name: [] for name in GROUP_ORDER}
    for path, instance in leaves(block):
        group = CELL_GROUPS.get(type(instance.cell), OTHER_GROUP)
        if isinstance(instance.cell, Mos):
            name = instance.name[1:]
            role = roles.get(name, roles.get(SERIES_PIECE.sub("", name), ""))
            group = next((label for words, label in ROLE_GROUPS if words in role), OTHER_GROUP)
        groups[group].append((path, instance))
    return {name: members for name, members in groups.items() if members}


def supply_pins(block, supply, prefix=(), supplies=None):
    """Return {path: ports} of the primitive instances' ports that reach a supply port of the block."""
    supplies = {supply} if supplies is None else supplies
    found = {}
    for instance in block.instances():
        path = prefix + (instance.name,)
        ports = [port for port, net in zip(instance.cell.ports, instance.nets) if net in supplies]
        if isinstance(instance.cell, Block):
            if ports:
                found.update(supply_pins(instance.cell, supply, path, set(ports)))
        elif ports:
            found[path] = ports
    return found


def supply_split_netlist(text, block, members, supply):
    """Return the netlist with the members' connections to a supply moved to an extra port SUPPLY_RIPPLE.

    members holds the paths of the moved primitive instances.  The extra port follows the
    block's own ports.  A block below holding both moved and quiet instances gets a private
    copy with the extra port.
    """
    netlist = Netlist(text)
    port = f"{supply}_RIPPLE"
    if any(port in line.split() for line in netlist.lines):
        raise InputError(f"the netlist already holds a net {port}")

    def rewire(inner, supplies, prefix):
        """Return a block's instance lines, the members' nets in supplies moved to the extra port."""
        lines = []
        for instance in inner.instances():
            path = prefix + (instance.name,)
            nets = list(instance.nets)
            cell = instance.cell.name
            moved = [net if net not in supplies else port for net in nets]
            if isinstance(instance.cell, Block):
                below = [item for item, _ in leaves(instance.cell, path)]
                inside = [item for item in below if item in members]
                ports = {name for name, net in zip(instance.cell.ports, nets) if net in supplies}
                if inside and ports and len(inside) == len(below):
                    nets = moved
                elif inside and ports:
                    cell = f"{instance.cell.name}_{instance.name.lower()}_{port.lower()}"
                    netlist.require_free(cell)
                    body = rewire(instance.cell, ports, path)
                    netlist.add([f".subckt {cell} {' '.join(instance.cell.ports)} {port}"] + body + [f".ends {cell}"],
                                before=block.name)
                    nets = nets + [port]
            elif path in members:
                nets = moved
            lines.append(f"{instance.name} {' '.join(nets)} {cell}")
        return lines

    body = rewire(block, {supply}, ())
    netlist.replace(block.name, [f".subckt {block.name} {' '.join(block.ports)} {port}"] + body
                    + [f".ends {block.name}"])
    return netlist.text()


def supply_deck(block, supply, split):
    """Return the text of the AC deck that ripples a supply by 1 V and prints the output at 1 kHz.

    split puts the ripple on the extra port that supply_split_netlist adds, and otherwise on the
    supply port itself.
    """
    missing = [port for port in block.ports if port not in BENCH_NETS]
    if missing:
        raise InputError(f"{block.name}: the supply bench does not know the ports {' '.join(missing)}")
    nets = [BENCH_NETS[port] for port in block.ports]
    if split:
        nets.append(RIPPLE_NET)
    else:
        nets[block.ports.index(supply)] = RIPPLE_NET
    return f"""* Op-amp supply path bench: 1 V ripple on {supply}, {'moved connections' if split else 'whole supply'}

* Supply the op-amp, quiet
Vdd vdd 0 dc {{vdd}}
Vss vss 0 dc 0

* Ripple the connections that carry it by 1 V about the supply's level
Vripple {RIPPLE_NET} 0 dc {SUPPLIES[supply]} ac 1

* Hold INP at half the supply, with no AC
Vinp inp 0 {{vdd/2}}

* Load the output
CL out 0 5p

* Tie INN to OUT for unity gain
Xdut {' '.join(nets)} {block.name}

.control

* Read the output's phasor at {RIPPLE_HZ:g} Hz
ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}
let out_re = real(v(out))
let out_im = imag(v(out))
print out_re
print out_im
.endc

.end
"""


def below_ripple_db(value):
    """Return how far an output phasor per volt of ripple lies below the ripple, in dB."""
    return math.inf if value == 0 else -20 * math.log10(abs(value))


def superposition_error_db(parts, full):
    """Return the dB by which the complex sum of parts can differ from the full response.

    Taken as 20 log10(1 + |sum - full| / |full|), which bounds both the magnitude's and the
    phase's error.
    """
    if full == 0:
        raise StudyError("the full ripple gives no output, so the sum of the groups can't be checked")
    return 20 * math.log10(1 + abs(sum(parts) - full) / abs(full))


def check_superposition(where, parts, full):
    """Return the superposition error in dB, or raise StudyError where it exceeds SUPERPOSITION_DB."""
    error = superposition_error_db(parts, full)
    if not error <= SUPERPOSITION_DB:
        raise StudyError(f"{where}: the groups add to {below_ripple_db(sum(parts)):.2f} dB below the ripple and "
                               f"the full ripple gives {below_ripple_db(full):.2f} dB, {error:.3f} dB apart, "
                               f"above {SUPERPOSITION_DB} dB")
    return error


def supply_case(who, netlist_text, deck_text, folder, corners, root, project_config):
    """Write and run one supply case at every corner, and return {corner: output phasor}."""
    netlist = scratch_netlist(folder, netlist_text)
    deck = folder / f"{SUPPLY_BENCH}.sp"
    deck.write_text(deck_text)
    figures = bench_figures(who, netlist, deck, SUPPLY_BENCH, folder, corners, root, RIPPLE_FIGURES, project_config)
    return {corner: complex(parts["out_re"], parts["out_im"]) for corner, parts in figures.items()}


def slug(text):
    """Return a folder name of a group's label."""
    return re.sub(r"\W+", "_", text.lower()).strip("_")


def instance_label(path):
    """Return an instance's name below the top block, with the blocks above it."""
    return ".".join(path)


def run_supply_paths(sizes, netlist, out, jobs, corners=None, project_config=DEFAULT_OPAMP_CONFIG):
    """Split the rejection of a VDD and a VSS ripple into the groups' paths at each corner, and check superposition.

    Returns 0, 1 when a run or the superposition check fails, or 2 for bad input.
    """
    started = time.monotonic()
    root = Path.cwd()
    try:
        text, block = study_netlist(sizes, netlist, jobs, project_config)
        known = limit_corners(project_config, root)
        corners = corners or known
        unknown = [corner for corner in corners if corner not in known]
        if unknown:
            raise InputError(f"no corner {', '.join(unknown)} in the limits: allowed {', '.join(known)}")
        groups = supply_groups(block, read_sizes(sizes))

        # Write one case a group and a supply, and one of the whole supply
        tasks = []
        pins = {}
        for supply in SUPPLIES:
            reached = supply_pins(block, supply)
            for group, members in groups.items():
                paths = {path for path, _ in members}
                pins[supply, group] = {path: ports for path, ports in reached.items() if path in paths}
                if not pins[supply, group]:
                    continue
                tasks.append(((supply, group), partial(
                    supply_case, f"{supply} {group}", supply_split_netlist(text, block, paths, supply),
                    supply_deck(block, supply, True), Path(out) / "supply" / f"{supply.lower()}_{slug(group)}",
                    corners, root, project_config)))
            tasks.append(((supply, None), partial(
                supply_case, f"{supply} full ripple", text, supply_deck(block, supply, False),
                Path(out) / "supply" / f"{supply.lower()}_full", corners, root, project_config)))
    except (InputError, SizesError) as error:
        print(f"gusla supply-paths: ERROR: {error}", file=sys.stderr)
        return 2

    # Name each group's instances
    print(f"supply-paths: {netlist}, 1 V ripple at {RIPPLE_HZ:g} Hz in unity gain, corners {', '.join(corners)}, "
          f"{jobs} runs at a time", flush=True)
    for group, members in groups.items():
        print(f"  {group}: {' '.join(instance_label(path) for path, _ in members)}")

    # Run every case at every corner
    results, failures = collect(jobs, tasks, label=lambda key: f"{key[0]} {key[1] or 'full ripple'}")
    if failures:
        print(f"gusla supply-paths: FAILED: {len(failures)} of {len(tasks)} runs", file=sys.stderr)
        return 1

    # Print one table a supply, and check that the groups add up to the full ripple
    status = 0
    records = []
    for supply in SUPPLIES:
        print(f"\n{supply} ripple: each group's contribution to the output in dB below the ripple")
        rows = [("group", "moved ports") + tuple(corners)]
        for group in groups:
            moved = sum(len(ports) for ports in pins[supply, group].values())
            if (supply, group) not in results:
                rows.append((group, "0") + tuple("no path" for _ in corners))
                continue
            rows.append((group, str(moved)) + tuple(f"{below_ripple_db(results[supply, group][corner]):.1f}"
                                                    for corner in corners))
        parts = {corner: [results[supply, group][corner] for group in groups if (supply, group) in results]
                 for corner in corners}
        full = results[supply, None]
        rows.append(("full ripple", "") + tuple(f"{below_ripple_db(full[corner]):.1f}" for corner in corners))
        rows.append(("sum of groups", "") + tuple(f"{below_ripple_db(sum(parts[corner])):.1f}" for corner in corners))
        errors = []
        for corner in corners:
            try:
                errors.append(f"{check_superposition(f'{supply} at {corner}', parts[corner], full[corner]):.4f}")
            except StudyError as error:
                errors.append("FAIL")
                failures.append(str(error))
                status = 1
        rows.append(("superposition error dB", "") + tuple(errors))
        print_rows(rows)

        # Name the path that sets the rejection at each corner
        reached = [group for group in groups if (supply, group) in results]
        largest = {corner: max(reached, key=lambda group: abs(results[supply, group][corner]))
                   for corner in corners} if reached else {}
        if len(set(largest.values())) == 1:
            print(f"largest path: {largest[corners[0]]} at every corner")
        elif largest:
            print("largest path: " + ", ".join(f"{corner} {group}" for corner, group in largest.items()))

        # Warn where the groups cancel, as then the largest alone does not set the rejection
        if largest:
            excess = min(below_ripple_db(full[corner]) - below_ripple_db(results[supply, largest[corner]][corner])
                         for corner in corners)
            if excess > CANCELLING_DB:
                print(f"note: the largest path lies at least {excess:.0f} dB above the full ripple's response at "
                      f"every corner, so the groups cancel one another")

        # Keep the figures for the CSV
        for key, values in results.items():
            if key[0] == supply:
                for corner, value in values.items():
                    records.append([supply, key[1] or "full ripple", corner, f"{value.real:.6e}", f"{value.imag:.6e}",
                                    f"{below_ripple_db(value):.3f}"])

    # Write the figures as CSV
    table = Path(out) / "supply_paths.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["supply", "group", "corner", "out_re_v_per_v", "out_im_v_per_v", "below_ripple_db"])
        writer.writerows(records)
    for failure in failures:
        print(f"FAIL: {failure}")
    verdict = f"superposition holds within {SUPERPOSITION_DB} dB" if status == 0 else "superposition FAILS"
    print(f"\nsupply-paths: {verdict}; figures in {table}, {time.monotonic() - started:.0f} s")
    return status
