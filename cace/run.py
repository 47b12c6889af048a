# CACE run and table of cmldiv2

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib

import yaml
from cace.common.spiceunits import spice_unit_convert

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Rows that CACE does not run
NOT_RUN = {
    "area": "a layout row, judged by signoff",
}

# Statistics that cace/run.py forms from a parameter's samples
STATISTICS = {"3sigma"}

# Scale of each unit of the locked file, in SI
UNIT_SCALE = {"": 1.0, "uA": 1e-6, "mVpp": 1e-3, "deg": 1.0}

NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


class Refused(Exception):
    """The datasheet, the locked file or a tool does not allow a run."""


def say(text):
    print(f"cace: {text}", flush=True)


def parse_arguments():
    parser = argparse.ArgumentParser(description="Run the CACE datasheet of cmldiv2 and print its rows.")
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "cace", "cmldiv2.yaml"))
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "cmldiv2.limits.toml"))
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "sch", "cmldiv2.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "cace"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--parameter", nargs="+", default=None, help="run only these parameters")
    parser.add_argument("--set", action="append", default=[], metavar="PARAMETER.CONDITION=VALUE[,VALUE]",
                        help="run a parameter at other conditions; its row is then not judged against the specification")
    return parser.parse_args()


# Locked specification

def locked_rows(path):
    with open(path, "rb") as f:
        spec = tomllib.load(f)
    corners = {corner["name"]: corner for corner in spec["corner"]}
    return corners, spec["spec"]


def locked_points(corners, row):
    """The (corner, temperature) pairs at which a row holds."""
    names = row.get("corners") or list(corners)
    temperatures = row.get("at", {}).get("temp")
    return {(name, float(t)) for name in names for t in (temperatures or [corners[name]["temp"]])}


# Datasheet

def conditions_of(datasheet, name):
    """A parameter's conditions, the defaults overridden by its own."""
    merged = {key: dict(value) for key, value in datasheet["default_conditions"].items()}
    for key, value in datasheet["parameters"][name].get("conditions", {}).items():
        merged.setdefault(key, {}).update(value)
    return merged


def values_of(condition, name):
    if "enumerate" not in condition:
        raise Refused(f"condition {name} has no enumerate list")
    return list(condition["enumerate"])


def results_of(datasheet):
    """The locked row name of each spec entry and statistic, from its display.

    Each row maps to its parameter, result, spec entry and statistic, which
    is "worst" for the spec entries that CACE judges.
    """
    entries = [(name, result, spec, "worst") for name, parameter in datasheet["parameters"].items()
               for result, spec in parameter["spec"].items()]
    for row, spec in (datasheet.get("statistics") or {}).items():
        for key in ("parameter", "result", "statistic"):
            if key not in spec:
                raise Refused(f"statistic {row} names no {key}")
        if spec["statistic"] not in STATISTICS:
            raise Refused(f"statistic {row}: cace/run.py forms no {spec['statistic']}")
        parameter = datasheet["parameters"].get(spec["parameter"])
        if parameter is None:
            raise Refused(f"statistic {row}: no parameter {spec['parameter']}")
        if spec["result"] not in parameter["tool"]["ngspice"]["variables"]:
            raise Refused(f"statistic {row}: parameter {spec['parameter']} writes no {spec['result']}")
        entries.append((spec["parameter"], spec["result"], spec, spec["statistic"]))
    found = {}
    for name, result, spec, statistic in entries:
        row = spec.get("display", "")
        if row in found:
            raise Refused(f"two entries show row {row}")
        found[row] = (name, result, spec, statistic)
    return found


def apply_settings(datasheet, settings):
    """Set conditions from --set, returning the parameters changed."""
    changed = set()
    for setting in settings:
        match = re.fullmatch(r"(\w+)\.(\w+)=(.+)", setting)
        if not match:
            raise Refused(f"--set {setting}: write PARAMETER.CONDITION=VALUE[,VALUE]")
        name, condition, text = match.groups()
        if name not in datasheet["parameters"]:
            raise Refused(f"--set {setting}: no parameter {name}")
        if condition not in datasheet["default_conditions"]:
            raise Refused(f"--set {setting}: no condition {condition}")
        values = [float(v) if NUMBER.match(v) else v for v in text.split(",")]
        values = [int(v) if isinstance(v, float) and v.is_integer() else v for v in values]
        conditions = datasheet["parameters"][name].setdefault("conditions", {})
        conditions.setdefault(condition, {})["enumerate"] = values
        changed.add(name)
    return changed


def read_corner_file(path):
    """Model sections, vdd and vicm of one corner include file."""
    if not os.path.isfile(path):
        raise Refused(f"no corner file {os.path.relpath(path, ROOT)}")
    with open(path) as f:
        text = f.read()
    found = {}
    for key, pattern in (("mos", r"^\.lib cornerMOSlv\.lib mos_(\w+)$"), ("res", r"^\.lib cornerRES\.lib res_(\w+)$"),
                         ("vdd", r"^\.param vdd=(\S+)$"), ("vicm", r"^\.param vicm=(\S+)$")):
        matches = re.findall(pattern, text, re.M)
        if len(matches) != 1:
            raise Refused(f"{os.path.relpath(path, ROOT)} needs one line for {key}, it has {len(matches)}")
        found[key] = matches[0]
    return found


def check_corner_files(corners):
    """Each corner file must hold its locked corner's models and values."""
    for folder, end in (("corners", ""), ("mismatch", "_mismatch")):
        for file in sorted(os.listdir(os.path.join(ROOT, "cace", folder))):
            name = file.removesuffix(".spice")
            if name not in corners:
                raise Refused(f"cace/{folder}/{file} names no corner of the locked file")
            corner, found = corners[name], read_corner_file(os.path.join(ROOT, "cace", folder, file))
            want = {"mos": corner["process"] + end, "res": corner.get("res", "typ") + end,
                    "vdd": corner["vdd"], "vicm": corner["params"]["vicm"]}
            for key, value in want.items():
                same = found[key] == value if isinstance(value, str) else math.isclose(float(found[key]), value)
                if not same:
                    raise Refused(f"cace/{folder}/{file}: {key} is {found[key]}, the locked corner has {value}")


def check_against_locked(datasheet, corners, rows, narrowed):
    """Each row of the locked file against the datasheet: limits and conditions."""
    shown = results_of(datasheet)
    for row in rows:
        name = row["name"]
        if name not in shown:
            if name not in NOT_RUN:
                raise Refused(f"row {name} of the locked file is missing from the datasheet")
            continue
        parameter, result, spec, statistic = shown[name]

        # Compare the limits
        unit = row.get("unit", "")
        if unit not in UNIT_SCALE:
            raise Refused(f"row {name}: no scale for the unit {unit}")
        if not math.isclose(float(spice_unit_convert((str(spec.get("unit", "")), "1"))), UNIT_SCALE[unit]):
            raise Refused(f"row {name}: the datasheet's unit {spec.get('unit')} is not the locked {unit}")
        for key, entry in (("min", "minimum"), ("max", "maximum")):
            want = row.get(key)
            have = spec.get(entry, {}).get("value")
            if (want is None) != (have is None) or (want is not None and not math.isclose(float(have), want)):
                raise Refused(f"row {name}: the datasheet's {entry} is {have}, the locked {key} is {want}")
        if row.get("statistic", "worst") != statistic:
            raise Refused(f"row {name}: the datasheet forms {statistic}, the locked row {row.get('statistic', 'worst')}")
        if parameter in narrowed:
            continue

        # Compare the conditions
        conditions = conditions_of(datasheet, parameter)
        points = {(corner, float(t)) for corner in values_of(conditions["corner"], "corner")
                  for t in values_of(conditions["temperature"], "temperature")}
        if points != locked_points(corners, row):
            raise Refused(f"row {name}: the datasheet's corners and temperatures differ from the locked file's")
        samples = values_of(conditions["sample"], "sample")
        models = values_of(conditions["models"], "models")
        if "samples" in row:
            # Take signoff's seeds, 1 to N for its default --seed 0
            if models != ["mismatch"] or sorted(samples) != list(range(1, row["samples"] + 1)):
                raise Refused(f"row {name}: needs the seeds 1 to {row['samples']} with the mismatch models")
        elif models != ["corners"] or len(samples) != 1:
            raise Refused(f"row {name}: needs one run for each condition with the corner models")


def write_datasheet(datasheet, netlist, out):
    """The datasheet that CACE runs: paths from the project root, the netlist condition, no statistics."""
    derived = {key: value for key, value in datasheet.items() if key != "statistics"}
    derived["paths"] = dict(datasheet["paths"], root=ROOT,
                            runs=os.path.relpath(os.path.join(out, "runs"), ROOT),
                            netlist=os.path.relpath(os.path.join(out, "netlist"), ROOT))
    derived["default_conditions"] = dict(datasheet["default_conditions"])
    derived["default_conditions"]["netlist"] = dict(datasheet["default_conditions"]["netlist"],
                                                    enumerate=[os.path.relpath(netlist, ROOT)])
    path = os.path.join(out, datasheet["name"] + ".yaml")
    with open(path, "w") as f:
        yaml.safe_dump(derived, f, sort_keys=False, allow_unicode=True)
    return path


# Tools

def check_tools(netlist):
    for tool in ("ngspice", "xschem", "tclsh"):
        if not shutil.which(tool):
            raise Refused(f"{tool} is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not os.path.isfile(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")):
        raise Refused(f"no kit .spiceinit under PDK_ROOT '{pdk_root}'")
    if not os.path.isfile(netlist):
        raise Refused(f"no netlist {netlist}")


# Run

def count_runs(run_dir, names, templates):
    """Runs of each parameter, and how many of them wrote a result."""
    counts = {}
    for name in names:
        folder = os.path.join(run_dir, "parameters", name)
        runs = sorted(d for d in os.listdir(folder) if d.startswith("run_")) if os.path.isdir(folder) else []
        done = sum(os.path.isfile(os.path.join(folder, run, f"{templates[name]}_{run[4:].lstrip('0') or '0'}.data"))
                   for run in runs)
        counts[name] = (done, len(runs))
    return counts


def run_cace(path, names, templates, out, jobs):
    """Run CACE on the datasheet, printing progress. Returns its exit code and run folder."""
    runs = os.path.join(out, "runs")
    os.makedirs(runs, exist_ok=True)
    before = set(os.listdir(runs))
    command = [os.path.join(os.path.dirname(sys.executable), "cace"), path, "-j", str(jobs), "--no-progress-bar",
               "--max-runs", "2", "-p", *names]
    log = os.path.join(out, "cace.log")
    say(f"running {', '.join(names)} with {jobs} jobs, log in {os.path.relpath(log, ROOT)}")
    start = time.time()
    with open(log, "w") as f:
        process = subprocess.Popen(command, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=dict(os.environ, COLUMNS="160"))

        # Print progress every 10 s when it changes
        shown, run_dir, last = None, None, start
        while process.poll() is None:
            time.sleep(1)
            if run_dir is None:
                new = sorted(set(os.listdir(runs)) - before)
                run_dir = os.path.join(runs, new[-1]) if new else None
            if run_dir and time.time() - last >= 10:
                last = time.time()
                counts = count_runs(run_dir, names, templates)
                if counts != shown:
                    shown = counts
                    parts = [f"{name} {done}/{total}" for name, (done, total) in counts.items()]
                    say(f"{int(last - start)} s: " + ", ".join(parts))
    if run_dir is None:
        new = sorted(set(os.listdir(runs)) - before)
        run_dir = os.path.join(runs, new[-1]) if new else None
    say(f"CACE exited {process.returncode} after {int(time.time() - start)} s")
    return process.returncode, run_dir


# Results

def expected_runs(datasheet, name):
    """Runs that CACE makes for a parameter, one for each combination of its conditions."""
    return math.prod(len(values_of(condition, key)) for key, condition in conditions_of(datasheet, name).items())


def read_results(run_dir, datasheet, name):
    """Values of each variable of one parameter, with their conditions. Returns (values, faults)."""
    parameter = datasheet["parameters"][name]
    tool = parameter["tool"]["ngspice"]
    stem = os.path.splitext(tool["template"])[0]
    variables = tool["variables"]
    folder = os.path.join(run_dir, "parameters", name)
    values, faults = [], []
    if not os.path.isdir(folder):
        return values, [f"{name}: CACE wrote no results"]
    runs = sorted(d for d in os.listdir(folder) if d.startswith("run_"))
    for run in runs:
        where = os.path.join(folder, run)
        conditions_file = os.path.join(where, "conditions.yaml")
        if not os.path.isfile(conditions_file):
            faults.append(f"{name} {run}: no conditions.yaml")
            continue
        with open(conditions_file) as f:
            conditions = yaml.safe_load(f)
        result = os.path.join(where, f"{stem}_{conditions['N']}{tool.get('suffix', '.data')}")
        if not os.path.isfile(result):
            faults.append(f"{name} {run} ({describe(conditions)}): no result file, see {os.path.relpath(where, ROOT)}")
            continue
        with open(result) as f:
            lines = [line.split() for line in f.read().splitlines() if line.strip()]
        if len(lines) != 1 or len(lines[0]) != len(variables) or not all(NUMBER.match(v) for v in lines[0]):
            faults.append(f"{name} {run} ({describe(conditions)}): unparsed result {lines}")
            continue
        values.append((conditions, dict(zip(variables, map(float, lines[0])))))

    # Count the runs against the conditions
    expected = expected_runs(datasheet, name)
    if len(runs) != expected:
        faults.append(f"{name}: CACE made {len(runs)} runs, the conditions give {expected}")
    return values, faults


def describe(conditions, seed=True):
    parts = [conditions["corner"], f"{float(conditions['temperature']):g} C"]
    if "frequency" in conditions:
        parts.append(f"{float(conditions['frequency']) / 1e6:g} MHz")
    if "amplitude" in conditions:
        parts.append(f"{float(conditions['amplitude']) * 1e3:g} mVpp")
    if seed and conditions.get("models") == "mismatch":
        parts.append(f"seed {conditions['sample']}")
    return " ".join(parts)


def margin(value, row):
    return min([value - row[key] if key == "min" else row[key] - value for key in ("min", "max") if key in row])


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def value_text(value, unit):
    if not unit:
        return f"{value:.4f}"
    return f"{two_places(value)} {unit}" if unit == "deg" else f"{value:.1f} {unit}"


def two_places(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def cace_status(run_dir):
    """CACE's status of each row, from its summary."""
    status = {}
    path = os.path.join(run_dir, "summary.md") if run_dir else ""
    if os.path.isfile(path):
        with open(path) as f:
            for line in f:
                cells = [cell.strip().replace("\u200b", "") for cell in line.strip().strip("|").split("|")]
                if len(cells) == 10 and cells[0] not in ("Parameter", "") and not cells[0].startswith(":"):
                    status[cells[0]] = cells[-1].split()[0]
    return status


# Statistics

def three_sigma(values):
    """Mean, sample standard deviation, and the mean minus and plus 3 sigma.

    signoff forms its 3sigma rows so: the standard deviation with n - 1, and
    both ends about the mean.
    """
    if len(values) < 2:
        raise ValueError(f"a 3 sigma needs at least 2 samples, there are {len(values)}")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def judged_end(low, high, row):
    """The end judged and its margin, as (margin, figure).

    A minimum is judged against the mean minus 3 sigma and a maximum against
    the mean plus 3 sigma, as signoff judges them. With both, the end with
    the lesser margin.
    """
    ends = []
    if "min" in row:
        ends.append((low - row["min"], low))
    if "max" in row:
        ends.append((row["max"] - high, high))
    if not ends:
        raise ValueError(f"row {row['name']} has no limit")
    return min(ends)


# Judging

def judge_worst(row, points, cace):
    """Judge a row at its worst point. Returns (table line, value lines, problems, misses)."""
    name, unit = row["name"], row.get("unit", "")
    conditions, worst = min(points, key=lambda point: margin(point[1], row))
    missed = sum(margin(value, row) < 0 for _, value in points)
    status = "met" if not missed else f"missed at {missed} of {len(points)}"
    problems = []
    if (cace == "Pass") != (not missed):
        problems.append(f"row {name}: CACE says {cace}, the values say {status}")
    line = [name, value_text(worst, unit), limit_text(row), f"{len(points)}",
            status, f"(CACE {cace}), worst at {describe(conditions)}"]
    values = [(describe(conditions), value) for conditions, value in points]
    return line, values, problems, missed


def judge_three_sigma(row, points):
    """Judge a 3sigma row for each group of samples at equal conditions.

    Returns (table line, value lines, problems, misses).
    """
    name, unit = row["name"], row.get("unit", "")
    groups = {}
    for conditions, value in points:
        groups.setdefault(describe(conditions, seed=False), []).append(value)
    formed, values, problems = [], [], []
    for where, samples in groups.items():
        if len(samples) < 2:
            problems.append(f"row {name}: {len(samples)} sample at {where}, a 3 sigma needs at least 2")
            continue
        mean, sigma, low, high = three_sigma(samples)
        end_margin, figure = judged_end(low, high, row)
        formed.append((end_margin, figure, where, len(samples), mean, sigma, low, high))
        for label, value in (("mean", mean), ("sigma", sigma), ("mean-3sigma", low), ("mean+3sigma", high)):
            values.append((f"{where} {label} of {len(samples)} samples", value))
    if not formed:
        return [name, "no figure", limit_text(row), f"{len(points)}", "error", ""], values, problems, 0
    end_margin, figure, where, count, mean, sigma, low, high = min(formed)
    missed = sum(entry[0] < 0 for entry in formed)
    status = "met" if not missed else ("missed" if len(formed) == 1 else f"missed at {missed} of {len(formed)}")
    line = [name, value_text(figure, unit), limit_text(row), f"{count}", status,
            f"(cace/run.py), mean {two_places(mean)}, sigma {two_places(sigma)}, mean - 3 sigma {two_places(low)}, "
            f"mean + 3 sigma {two_places(high)} at {where}"]
    return line, values, problems, missed


def judge_rows(rows, shown, names, results, incomplete, statuses, narrowed):
    """Judge every locked row. Returns (table, value lines, failures).

    results holds each parameter's (conditions, values) pairs, and
    incomplete names the parameters that lack a result. A stretch row that
    misses is printed and fails nothing.
    """
    table, csv_lines, failures = [], ["row,parameter,result,conditions,value,unit"], []
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        if name not in shown:
            table.append((name, "not run", limit_text(row) if "min" in row or "max" in row else "", "", NOT_RUN[name]))
            continue
        parameter, result, spec, statistic = shown[name]
        if parameter not in names:
            table.append((name, "not selected", limit_text(row), "", ""))
            continue

        # Take the row's values
        points = [(conditions, value[result] / UNIT_SCALE[unit]) for conditions, value in results[parameter]]
        if not points:
            table.append((name, "no result", limit_text(row), "", "error"))
            failures.append(f"row {name}: no result")
            continue

        # Judge them
        # A 3 sigma of fewer samples than were drawn would hide a failed
        # sample, so a parameter that lacks a result forms none.
        if statistic == "worst":
            line, values, problems, missed = judge_worst(row, points, statuses.get(name, "none"))
        elif parameter in incomplete:
            line = [name, "no figure", limit_text(row), f"{len(points)}", "error", f"{parameter} lacks a sample"]
            values, problems, missed = [], [f"row {name}: no 3 sigma, {parameter} lacks a sample"], 0
        else:
            line, values, problems, missed = judge_three_sigma(row, points)
        failures += problems
        for where, value in values:
            csv_lines.append(f"{name},{parameter},{result},{where},{value:.6g},{unit}")

        # Mark the status
        if parameter in narrowed:
            line[4] += " at conditions set by --set"
        if row.get("stretch"):
            line[4] += ", stretch"
        elif missed:
            failures.append(f"row {name}: {line[4]}")
        table.append((line[0], line[1], line[2], line[3], " ".join(line[4:]).strip()))
    return table, csv_lines, failures


def accepted_exit(code, shown, names, statuses, rows):
    """Whether CACE's exit code leaves the run passing.

    CACE exits 2 when a result misses its limit, a stretch row's too, so an
    exit 2 passes when every row of the selected parameters that CACE does
    not pass is a stretch row that it fails.
    """
    if code == 0:
        return True
    stretch = {row["name"] for row in rows if row.get("stretch")}
    judged = [row for row, (parameter, _, _, statistic) in shown.items() if parameter in names and statistic == "worst"]
    failing = [row for row in judged if statuses.get(row) != "Pass"]
    return code == 2 and bool(failing) and all(statuses.get(row) == "Fail" and row in stretch for row in failing)


def main():
    arguments = parse_arguments()
    out = os.path.abspath(arguments.out)
    netlist = os.path.abspath(arguments.netlist)
    os.makedirs(out, exist_ok=True)
    failures = []

    # Read and check the datasheet against the locked file
    try:
        with open(arguments.datasheet) as f:
            datasheet = yaml.safe_load(f)
        corners, rows = locked_rows(arguments.limits)
        narrowed = apply_settings(datasheet, arguments.set)
        check_corner_files(corners)
        check_against_locked(datasheet, corners, rows, narrowed)
        check_tools(netlist)
    except (Refused, OSError, KeyError, yaml.YAMLError, tomllib.TOMLDecodeError) as error:
        say(f"refused: {error}")
        return 1
    names = arguments.parameter or list(datasheet["parameters"])
    unknown = [name for name in names if name not in datasheet["parameters"]]
    if unknown:
        say(f"refused: no parameter {', '.join(unknown)}")
        return 1
    say(f"netlist {os.path.relpath(netlist, ROOT)}")

    # Run CACE
    path = write_datasheet(datasheet, netlist, out)
    templates = {name: os.path.splitext(datasheet["parameters"][name]["tool"]["ngspice"]["template"])[0]
                 for name in names}
    code, run_dir = run_cace(path, names, templates, out, arguments.jobs)
    if run_dir is None:
        say("CACE made no run folder")
        return 1

    # Read every result
    results, incomplete = {}, set()
    for name in names:
        values, faults = read_results(run_dir, datasheet, name)
        results[name] = values
        if faults:
            incomplete.add(name)
        failures += faults

    # Judge CACE's exit
    shown = results_of(datasheet)
    statuses = cace_status(run_dir)
    if code != 0 and accepted_exit(code, shown, names, statuses, rows):
        say(f"CACE exited {code} for stretch rows alone, which gate nothing")
    elif code != 0:
        failures.append(f"CACE exited {code}, see {os.path.relpath(os.path.join(out, 'cace.log'), ROOT)}")

    # Judge each locked row
    # Judge the values here, since CACE 2.13 exits 0 when a result that misses
    # its limit is exactly 0, such as the ratio of a divider that does not
    # divide.
    table, csv_lines, problems = judge_rows(rows, shown, names, results, incomplete, statuses, narrowed)
    failures += problems

    # Print and keep the table
    header = ("row", "worst", "limit", "runs", "status")
    widths = [max(len(str(line[i])) for line in [header, *table]) for i in range(5)]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in [header, tuple("-" * width for width in widths), *table]]
    print("\n".join(lines), flush=True)
    with open(os.path.join(out, "table.md"), "w") as f:
        f.write(f"# CACE rows of cmldiv2\n\nNetlist {os.path.relpath(netlist, ROOT)}, run {os.path.relpath(run_dir, ROOT)}.\n\n")
        f.write("\n".join(lines) + "\n")
    with open(os.path.join(out, "values.csv"), "w") as f:
        f.write("\n".join(csv_lines) + "\n")
    if os.path.isfile(os.path.join(run_dir, "summary.md")):
        shutil.copyfile(os.path.join(run_dir, "summary.md"), os.path.join(out, "summary.md"))
    else:
        failures.append("CACE wrote no summary.md")

    # Report the outcome
    for failure in failures:
        say(f"FAIL {failure}")
    say(f"table in {os.path.relpath(os.path.join(out, 'table.md'), ROOT)}, "
        f"CACE summary in {os.path.relpath(os.path.join(out, 'summary.md'), ROOT)}")
    say("passed" if not failures else f"failed, {len(failures)} problem" + "s" * (len(failures) > 1))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
