# Scratch runs of the studies

import json
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

# Name the project's sign-off configuration
DEFAULT_OPAMP_CONFIG = "signoff/opamp.toml"

# Give each signoff run 10 minutes, far above the 2 s that one operating point takes
RUN_TIMEOUT_S = 600

# Match the figures that the benches print
FIGURE_LINE = re.compile(r"^(\w+)\s*=(.*)$", re.M)


class StudyError(Exception):
    """A run or a check that failed, named with its device, group or trial."""


class InputError(StudyError):
    """An input that a study can't use, named with its file, line or device."""


# Read the project's sign-off configuration

def toml_value(value):
    """Return a TOML value of a string, number or list of them."""
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def read_project(project_config, root):
    """Read the project's sign-off configuration, or raise InputError naming it."""
    try:
        return tomllib.loads((Path(root) / project_config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{project_config}: can't read the sign-off configuration ({error})") from None


def project_cell(project, project_config):
    """Return the name of the one cell of the project's sign-off configuration."""
    cells = project.get("cell", [])
    if len(cells) != 1 or "name" not in cells[0]:
        raise InputError(f"{project_config}: {len(cells)} [[cell]] entries, not one with a name")
    return cells[0]["name"]


def project_decks(project_config, root, benches):
    """Return {bench: deck} of some benches from the project's configuration."""
    decks = {entry.get("name"): entry.get("deck") for entry in read_project(project_config, root).get("bench", [])}
    missing = [bench for bench in benches if not decks.get(bench)]
    if missing:
        raise InputError(f"{project_config}: no [[bench]] with a deck named {', '.join(missing)}")
    return {bench: Path(root) / decks[bench] for bench in benches}


def limit_corners(config, root):
    """Return the corner names of the limits that a sign-off configuration includes, in order."""
    project = read_project(config, root)
    try:
        includes = project.get("include", [])
        names = []
        for include in [includes] if isinstance(includes, str) else includes:
            limits = tomllib.loads((root / include).read_text())
            names += [corner["name"] for corner in limits.get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise InputError(f"{config}: can't read the corners of its limits ({error})") from None
    if not names:
        raise InputError(f"{config}: its limits hold no [[corner]]")
    return names


# Write and run a scratch configuration

def scratch_netlist(folder, text):
    """Write a case's netlist into its folder and return its path."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "opamp.spice"
    netlist.write_text(text)
    return netlist


def scratch_config(folder, netlist, deck, bench, project_config, root):
    """Write a sign-off configuration that runs one deck on a netlist, with the project's limits and [spice]."""
    project = read_project(project_config, root)
    lines = [f"# Scratch configuration of gusla.studies: {bench} on {Path(netlist).name}"]
    if "include" in project:
        lines.append(f"include = {toml_value(project['include'])}")
    lines += ["", "[[cell]]", f'name = "{project_cell(project, project_config)}"', 'layout = ""',
              f"schematic = {toml_value(str(Path(netlist).resolve()))}", "", "[[bench]]",
              f'name = "{bench}"', f"deck = {toml_value(str(Path(deck).resolve()))}"]
    if project.get("spice"):
        lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in project["spice"].items()]
    config = folder / f"{bench}.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def run_signoff(who, argv, log, root, allowed=(0,), timeout_s=RUN_TIMEOUT_S):
    """Run a signoff command from the project's root, copy its output to a log, and return its exit status.

    Raises StudyError naming who when signoff is missing, runs past its time or exits with a
    status that is not allowed.
    """
    command = " ".join(argv[:2])
    try:
        done = subprocess.run(argv, cwd=root, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise StudyError(f"{who}: signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{who}: {command} had not finished after {timeout_s} s; see {Path(log).parent}") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode not in allowed:
        said = (done.stdout + done.stderr).strip().splitlines()
        raise StudyError(f"{who}: {command} exited with {done.returncode}: {said[0] if said else 'no output'}; "
                         f"see {log}")
    return done.returncode


def run_bench(who, netlist, deck, bench, folder, corners, root, project_config=DEFAULT_OPAMP_CONFIG, samples=0,
              jobs=1, allowed=(0,)):
    """Run one deck on a netlist's schematic at some corners with signoff sim, and return the run's folder.

    samples 0 runs the nominal netlist alone, whatever samples the limits' rows ask for.
    """
    config = scratch_config(folder, netlist, deck, bench, project_config, root)
    run = folder / "run"
    run_signoff(who, ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "--schematic",
                      "-j", str(jobs), "--out", str(run), "--samples", str(samples)], folder / "signoff.log", root,
                allowed)
    return run


def run_log(run, bench, where):
    """Return the log of one run of a bench, where a corner or a sample such as ff_hot_sample_3."""
    return Path(run) / "spec" / bench / where / "run.log"


def bench_figures(who, netlist, deck, bench, folder, corners, root, names, project_config=DEFAULT_OPAMP_CONFIG):
    """Run one deck on a netlist at some corners and return {corner: {name: value}} of the figures it printed."""
    run = run_bench(who, netlist, deck, bench, folder, corners, root, project_config)
    return {corner: read_figures(f"{who} at {corner}", run_log(run, bench, corner), names) for corner in corners}


def read_figures(who, log, names):
    """Return {name: number} of figures that a run printed once each, or raise StudyError naming who."""
    log = Path(log)
    if not log.exists():
        raise StudyError(f"{who}: the run left no log {log}")
    printed = {}
    for name, value in FIGURE_LINE.findall(log.read_text(errors="replace")):
        printed.setdefault(name, []).append(value.strip())
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise StudyError(f"{who}: the run printed {name} {len(values)} times, not once; see {log}")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise StudyError(f"{who}: {name} = {values[0]!r} is not a number; see {log}") from None
        if not math.isfinite(figures[name]):
            raise StudyError(f"{who}: {name} = {figures[name]} is not finite; see {log}")
    return figures


# Run the cases side by side

def default_jobs():
    """Return the number of cores this process may run on."""
    return len(os.sched_getaffinity(0))


def check_jobs(jobs):
    """Refuse a number of runs at a time below 1."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise InputError(f"-j {jobs}: allowed whole numbers from 1")


def run_all(jobs, tasks):
    """Run (label, function) tasks side by side, yielding (label, result or error) as each ends."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(function): label for label, function in tasks}
        for future in as_completed(futures):
            try:
                yield futures[future], future.result()
            except StudyError as error:
                yield futures[future], error


def collect(jobs, tasks, label=str, summary=lambda result: "done"):
    """Run the tasks, print a line as each ends, and return the results and the failures' messages."""
    results, failures = {}, []
    for count, (key, result) in enumerate(run_all(jobs, tasks), start=1):
        if isinstance(result, StudyError):
            failures.append(str(result))
            print(f"[{count}/{len(tasks)}] {label(key)}: FAILED: {result}", flush=True)
        else:
            results[key] = result
            print(f"[{count}/{len(tasks)}] {label(key)}: {summary(result)}", flush=True)
    return results, failures


def print_rows(rows):
    """Print rows of text in aligned columns, numbers to the right."""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    for row in rows:
        cells = [text.ljust(width) if index < 2 else text.rjust(width)
                 for index, (text, width) in enumerate(zip(row, widths))]
        print("  ".join(cells).rstrip())
