# gm/ID tables of the g5v0d10v5 devices

import argparse
import math
import os
import re
import subprocess
import sys
import time
from multiprocessing import Pool
from pathlib import Path

import numpy

DEFAULT_OUTPUT = "data/gmid"
DEFAULT_BUILD = "build/gmid"
GENERATOR = "data/gmid/make_tables.py"
KIT_LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

# Sweep these devices, corners and sizes
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
LENGTHS = (0.5, 1, 2, 3, 4, 6, 8, 12, 16, 20)
DRAIN_VOLTAGES = (0.3, 1, 2)

# Draw one finger of 2 um, inside the kit's 1 to 3 um width bin of both devices, where most
# of the op-amp's fingers lie
WIDTH = 2
SUPPLY = 3.3

# Sweep the gate in fine steps and keep every fourth point as a row
FIRST_ROW = 0.3
LAST_ROW = 3.3
FINE_STEP = 0.005
ROW_EVERY = 4

# Step the drain this far either side for gds
DRAIN_STEP = 0.01

# Keep ngspice's gmin of 1e-12 S from drain to body, as the benches run.  Below a drain
# current of a few gmin*VDS it carries the current, and gm there is rounding, so each table
# starts at the first row whose current is 50 times gmin*VDS.
GMIN = 1e-12
LEAKAGE_MARGIN = 50

# Tighten the solver, because gds is a difference of two currents that agree to 1e-4
OPTIONS = f".options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin={GMIN:g}"

# Copy what signoff puts in ngspice's start-up file for sky130
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Give up on one run after this many seconds
RUN_TIMEOUT = 600

# Match the log lines that void a run
ERROR = re.compile(r"^\s*(Error|error:|Fatal)|Simulation interrupted|no simulations run", re.M)

# Head each table with these columns and this note on signs
COLUMNS = "vgs_v,id_w_a_per_um,gm_id_per_v,gm_gds,ft_hz,vdsat_v"
MAGNITUDES = {"nfet": "VGS, VDS and ID", "pfet": "VSG, VSD and |ID| for the pfet"}


class RunError(Exception):
    """An ngspice run that failed or left no usable data."""


def number_text(value):
    """Write a size or voltage for a file name, with p for the decimal point."""
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def temperature_text(temperature):
    """Write a temperature for a file name, m for minus."""
    return f"{temperature}c".replace("-", "m")


def run_name(device, process, temperature):
    """Return the name of one run, for example nfet_tt_27c."""
    return f"{device}_{process}_{temperature_text(temperature)}"


def table_name(device, process, temperature, length, drain):
    """Return the file name of one table, for example pfet_ff_125c_l2_vds2.csv."""
    return f"{run_name(device, process, temperature)}_l{number_text(length)}_vds{number_text(drain)}.csv"


def every_run():
    """Return every (device, process, temperature) that the tables need."""
    return [(device, process, temperature) for device in DEVICES for process in PROCESSES
            for temperature in TEMPERATURES]


def every_bias():
    """Return the number, length and drain voltage of every device in one run."""
    pairs = [(length, drain) for length in LENGTHS for drain in DRAIN_VOLTAGES]
    return [(number, length, drain) for number, (length, drain) in enumerate(pairs, start=1)]


def probe(device, number, parameter):
    """Return the ngspice name of a parameter of the kit's transistor inside device x<number>."""
    return f"@m.x{number}.m{DEVICES[device]}[{parameter}]"


def deck(device, process, temperature, library):
    """Return the ngspice deck of one run: every length and drain voltage on one gate sweep.

    Each device has its own drain source, and two more copies sit at the drain voltage plus
    and minus the drain step.  The pfet's source and body are held at the supply, and its
    gate and drain sources count down from the supply, so every source is a magnitude.
    """
    model = DEVICES[device]
    lines = [f"* gm/ID sweep of {model}, {process}, {temperature} C",
             f".lib {library} {process}",
             f".temp {temperature}",
             OPTIONS,
             ""]
    if device == "nfet":
        rail = "0"
        lines += ["* Drive the gate from ground", "Vgate gate 0 0"]
    else:
        rail = "supply"
        lines += ["* Drive the gate down from the supply", f"Vsupply supply 0 {SUPPLY:g}", "Vgate supply gate 0"]
    saves = []
    for number, length, drain in every_bias():
        lines += ["", f"* L {length:g} um, drain at {drain:g} V and either side"]
        for suffix, voltage in (("", drain), ("p", drain + DRAIN_STEP), ("m", drain - DRAIN_STEP)):
            name = f"{number}{suffix}"
            nets = f"d{name} 0" if device == "nfet" else f"supply d{name}"
            lines.append(f"vd{name} {nets} {voltage:.4g}")
            lines.append(f"x{name} d{name} gate {rail} {rail} {model} w={WIDTH:g} l={length:g}")
            saves.append(f"i(vd{name})")

        # Save cgg from the sweep itself, because ngspice fills it at every DC point as an .op does
        saves += [probe(device, number, "cgg"), probe(device, number, "vdsat")]

    # Sweep two fine steps past the end rows, so that each row keeps both neighbours.
    # Write 15 digits, because gds is the difference of two close currents.
    start = FIRST_ROW - 2 * FINE_STEP
    stop = LAST_ROW + 2 * FINE_STEP
    lines += ["",
              ".control",
              "set num_threads=1",
              "set numdgt=15",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(saves)}",
              f"dc vgate {start:.4g} {stop:.4g} {FINE_STEP:g}",
              f"wrdata sweep.txt {' '.join(saves)}",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Read a wrdata file with vector names into {name: array}."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: can't read the sweep data ({error.strerror})")
    lines = text.splitlines()
    if len(lines) < 2:
        raise RunError(f"{path}: holds no sweep data")
    names = lines[0].split()
    try:
        values = numpy.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise RunError(f"{path}: holds a line that is not numbers")
    if values.ndim != 2 or values.shape[1] != len(names):
        raise RunError(f"{path}: has {len(names)} names but rows of another width")
    return {name: values[:, column] for column, name in enumerate(names)}


def column(sweep, name, path):
    """Return one vector of a sweep, or raise RunError naming the file."""
    if name not in sweep:
        raise RunError(f"{path}: has no vector {name}")
    return sweep[name]


def tables(device, sweep, path):
    """Compute the rows of every table of one run, {(length, drain): [row]}."""
    gate = column(sweep, "v-sweep", path)
    start = gate[0]
    result = {}
    count = round((LAST_ROW - FIRST_ROW) / FINE_STEP) // ROW_EVERY + 1
    for number, length, drain in every_bias():
        # Turn each drain source's current into the drain current's magnitude
        current = -column(sweep, f"i(vd{number})", path)
        above = -column(sweep, f"i(vd{number}p)", path)
        below = -column(sweep, f"i(vd{number}m)", path)
        capacitance = column(sweep, probe(device, number, "cgg"), path)
        saturation = column(sweep, probe(device, number, "vdsat"), path)
        rows = []
        for row in range(count):
            voltage = round(FIRST_ROW + row * ROW_EVERY * FINE_STEP, 4)
            index = round((voltage - start) / FINE_STEP)
            if index < 1 or index + 1 >= len(gate) or abs(gate[index] - voltage) > 1e-6:
                raise RunError(f"{path}: the sweep does not hold {voltage:g} V and its neighbours")

            # Take gm and gds from the drain terminal's current
            gm = (current[index + 1] - current[index - 1]) / (gate[index + 1] - gate[index - 1])
            gds = (above[index] - below[index]) / (2 * DRAIN_STEP)

            # Reject a sign that only a broken deck gives, but allow a gm of rounding where gmin carries the current
            floor = GMIN * drain
            if min(current[index], gds, capacitance[index]) <= 0 or (gm <= 0 and current[index] > 2 * floor):
                raise RunError(f"{path}: L {length:g} um at {drain:g} V has ID {current[index]:.3g} A, "
                               f"gm {gm:.3g} S, gds {gds:.3g} S and cgg {capacitance[index]:.3g} F at {voltage:g} V")

            # Leave out the rows that gmin's leakage carries
            if not rows and current[index] < LEAKAGE_MARGIN * floor:
                continue
            rows.append((voltage, current[index] / WIDTH, gm / current[index], gm / gds,
                         gm / (2 * math.pi * capacitance[index]), abs(saturation[index])))
        result[(length, drain)] = rows
    return result


def table_text(device, process, temperature, length, drain, rows):
    """Return the text of one table file."""
    model = DEVICES[device]
    lines = [f"# gm/ID table of {model}, generated by {GENERATOR} (make gmid); do not edit",
             f"# device = {model}",
             f"# process = {process}",
             f"# temp_c = {temperature}",
             f"# w_um = {WIDTH:g}",
             f"# l_um = {length:g}",
             f"# vds_v = {drain:g}",
             f"# magnitudes = {MAGNITUDES[device]}",
             COLUMNS]
    for voltage, current, gm_id, gain, transit, saturation in rows:
        lines.append(f"{voltage:.2f},{current:.6g},{gm_id:.6g},{gain:.6g},{transit:.6g},{saturation:.6g}")
    return "\n".join(lines) + "\n"


def simulate(job):
    """Run one ngspice sweep in its own folder and return its tables, or the error and the log."""
    device, process, temperature, build, library = job
    folder = build / run_name(device, process, temperature)
    log = folder / "run.log"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for stale in (log, folder / "sweep.txt"):
            stale.unlink(missing_ok=True)
        (folder / "run.sp").write_text(deck(device, process, temperature, library))
        (folder / ".spiceinit").write_text(SPICE_INIT)

        # Run one ngspice on one thread
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=folder,
                                  env=environment, timeout=RUN_TIMEOUT)
        except FileNotFoundError:
            raise RunError("ngspice is not on PATH")
        except subprocess.TimeoutExpired as timeout:
            log.write_text(f"{timeout.stdout or ''}{timeout.stderr or ''}")
            raise RunError(f"ngspice ran longer than {RUN_TIMEOUT} s")

        # Void the run on an error line or a failed exit
        output = done.stdout + done.stderr
        log.write_text(output)
        found = ERROR.search(output)
        if found:
            raise RunError(f"ngspice reported '{output[found.start():].strip().splitlines()[0]}'")
        if done.returncode:
            raise RunError(f"ngspice exited with {done.returncode}")
        return job[:3], tables(device, read_sweep(folder / "sweep.txt"), folder / "sweep.txt"), None
    except (RunError, OSError) as error:
        return job[:3], None, f"{error}, see {log}" if log.exists() else str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the gm/ID tables of the g5v0d10v5 devices")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs side by side (default the cores this process may use)")
    parser.add_argument("--only", action="append", metavar="RUN",
                        help="run only this device, process and temperature, for example nfet_tt_27c")
    parser.add_argument("--out", default=DEFAULT_OUTPUT, help=f"folder of the tables (default {DEFAULT_OUTPUT})")
    parser.add_argument("--build", default=DEFAULT_BUILD, help=f"folder of the ngspice runs (default {DEFAULT_BUILD})")
    arguments = parser.parse_args(argv)

    # Choose the runs
    runs = every_run()
    if arguments.only:
        known = {run_name(*run): run for run in runs}
        unknown = [name for name in arguments.only if name not in known]
        if unknown:
            print(f"make_tables.py: no run named {', '.join(unknown)}: allowed {', '.join(known)}", file=sys.stderr)
            return 2
        runs = [known[name] for name in dict.fromkeys(arguments.only)]
    if arguments.jobs < 1:
        print(f"make_tables.py: --jobs = {arguments.jobs} is out of range: allowed 1 and more", file=sys.stderr)
        return 2

    # Find the kit
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("make_tables.py: PDK_ROOT is not set, so the kit's models can't be found", file=sys.stderr)
        return 2
    library = Path(pdk) / KIT_LIBRARY
    if not library.is_file():
        print(f"make_tables.py: {library}: the kit's model library is missing", file=sys.stderr)
        return 2

    # Run the sweeps side by side and write each run's tables as it ends
    output = Path(arguments.out)
    output.mkdir(parents=True, exist_ok=True)
    build = Path(arguments.build).resolve()
    jobs = [run + (build, library) for run in runs]
    print(f"gmid: {len(jobs)} ngspice runs on {min(arguments.jobs, len(jobs))} cores", flush=True)
    started = time.monotonic()
    written = 0
    failures = []
    with Pool(min(arguments.jobs, len(jobs))) as pool:
        for (device, process, temperature), result, error in pool.imap_unordered(simulate, jobs):
            if error:
                name = run_name(device, process, temperature)
                failures.append(f"{name}: {error}")
                print(f"gmid: run {name} failed: {error}", file=sys.stderr, flush=True)
                continue
            for (length, drain), rows in result.items():
                path = output / table_name(device, process, temperature, length, drain)
                partial = path.with_suffix(".partial")
                partial.write_text(table_text(device, process, temperature, length, drain, rows))
                partial.replace(path)
                written += 1
                print(f"gmid: wrote {path} ({len(rows)} rows)", flush=True)

    # Report the count and every failed run
    print(f"gmid: wrote {written} tables of {len(jobs) * len(every_bias())} in {time.monotonic() - started:.1f} s")
    for failure in failures:
        print(f"make_tables.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
