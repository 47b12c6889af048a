# cmldiv2 wiring budget

import argparse
import csv
import glob
import hashlib
import json
import os
import re
import shutil
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from echo import run_echoed

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
NETLIST = os.path.join(ROOT, "build", "sch", "cmldiv2.spice")
CONFIG = os.path.join(ROOT, "signoff", "cmldiv2.toml")
LIMITS = os.path.join(ROOT, "signoff", "cmldiv2.limits.toml")
WORK = os.path.join(ROOT, "build", "wiring_budget")
SOURCE = os.path.join(WORK, "source.spice")
TABLE = os.path.join(ROOT, "doc", "cmldiv2_wiring_budget.csv")

# Wiring of each node kind at k = 1, in fF
# These are the single-node limits of the earlier sweeps at tt and ss 85 C.
# Each capacitor is grounded and stands for the effective wiring, the
# capacitance to everything else plus twice that to the complementary output.
UNIT_FF = {"out": 25.0, "tail": 20.0, "clock": 14.0}
CAPACITORS = [("Cwire_q_p", "q_p", "out"), ("Cwire_q_n", "q_n", "out"),
              ("Cwire_tail", "tail", "tail"),
              ("Cwire_sense", "sense", "clock"), ("Cwire_hold", "hold", "clock")]
TARGET = 0.8

# Search: ascending grid up to the first failing k, then halvings
# Below the grid the search steps down by the grid's spacing, so that the
# halvings start from a bracket of one step wherever the limit lies.
GRID = [0.6, 0.8, 1.0, 1.2, 1.4]
HALVINGS = 2
JOBS = 3

# Points of the divide bench, in MHz and mVpp, as benches/meas/post.tcl reads them
POINTS = [(1600, 200), (1600, 800), (1840, 200), (1840, 800), (2080, 200), (2080, 800)]


def load_row():
    """Read row 1's corners, temperatures and ratio limits from the locked limits."""
    with open(LIMITS, "rb") as f:
        specs = tomllib.load(f)["spec"]
    rows = [spec for spec in specs if spec["name"] == "divides"]
    if len(rows) != 1:
        raise ValueError("%d rows named divides in %s, expected 1" % (len(rows), LIMITS))
    row = rows[0]
    return {"corners": row["corners"], "temps": row["at"]["temp"],
            "min": row["min"], "max": row["max"]}


def capacitances(k):
    """Return the wiring of each node kind at k, in fF."""
    return {kind: k * unit for kind, unit in UNIT_FF.items()}


def add_wiring(text, k):
    """Return the netlist with grounded wiring capacitors inside the cml_latch subckt."""
    if not k > 0:
        raise ValueError("k must be above 0, got %r" % k)
    lines = text.split("\n")

    # Find the one cml_latch subckt
    starts = [i for i, line in enumerate(lines) if re.match(r"^\.subckt\s+cml_latch\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError("%d subckts cml_latch in the netlist, expected 1" % len(starts))
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if re.match(r"^\.ends\b", lines[i], re.I)]
    if not ends:
        raise ValueError("the subckt cml_latch has no .ends")
    end = ends[0]

    # Require each node on a device inside it
    nodes = set()
    for line in lines[start + 1:end]:
        if line[:1] in ("X", "x", "M", "m", "R", "r"):
            nodes.update(line.split()[1:5])
    missing = [node for _, node, _ in CAPACITORS if node not in nodes]
    if missing:
        raise ValueError("the subckt cml_latch has no node %s" % ", ".join(missing))

    # Insert the capacitors before its .ends
    values = capacitances(k)
    added = ["* Wiring estimate, k = %g, from benches/char/wiring_budget.py" % k]
    for name, node, kind in CAPACITORS:
        added.append("%s %s vss %.6gf" % (name, node, values[kind]))
    return "\n".join(lines[:end] + added + lines[end:])


def toml_value(value):
    """Write a string or a list of strings as TOML."""
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list) and all(isinstance(item, str) for item in value):
        return "[" + ", ".join(json.dumps(item) for item in value) + "]"
    raise ValueError("cannot copy the bench value %r" % (value,))


def digest(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()[:12]


def bench_files():
    """Return the decks and measurement scripts a run reads, with their digests."""
    paths = sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp")) + glob.glob(os.path.join(ROOT, "benches", "*.spi"))
                   + glob.glob(os.path.join(ROOT, "benches", "meas", "*")))
    return {os.path.relpath(path, ROOT): digest(path) for path in paths if os.path.isfile(path)}


def require_unchanged(before):
    """Stop when a deck or measurement script changed since the study began."""
    changed = sorted(set(before.items()) ^ set(bench_files().items()))
    if changed:
        raise RuntimeError("benches changed during the study (%s), run it again"
                           % ", ".join(sorted({path for path, _ in changed})))


def folder_of(k):
    return os.path.join(WORK, "k%g" % k)


def write_variant(k):
    """Write the loaded netlist of k and a configuration that points at it."""
    folder = folder_of(k)
    os.makedirs(folder, exist_ok=True)
    with open(SOURCE) as f:
        text = f.read()
    netlist = os.path.join(folder, "cmldiv2.spice")
    with open(netlist, "w") as f:
        f.write(add_wiring(text, k))

    # Copy the benches into a configuration of the variant
    with open(CONFIG, "rb") as f:
        benches = tomllib.load(f)["bench"]
    config = os.path.join(folder, "cmldiv2.toml")
    with open(config, "w") as f:
        f.write('include = "signoff/cmldiv2.limits.toml"\n\n[library]\ncells = ["cmldiv2"]\n')
        f.write('layout = ""\nschematic = %s\n' % json.dumps(os.path.relpath(netlist, ROOT)))
        for bench in benches:
            f.write("\n[[bench]]\n")
            for key, value in bench.items():
                f.write("%s = %s\n" % (key, toml_value(value)))
    return os.path.relpath(config, ROOT)


def read_post(text):
    """Read a divide run's post.log, return {(MHz, mVpp): ratio}."""
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) != 2 * len(POINTS):
        raise ValueError("%d lines, expected %d" % (len(lines), 2 * len(POINTS)))
    points = {}
    for figure, label in zip(lines[0::2], lines[1::2]):
        value = re.match(r"^ratio = ([-+0-9.eE]+)$", figure)
        where = re.match(r"^divide (\d+) MHz (\d+) mVpp: (.*)$", label)
        if not value or not where:
            raise ValueError("unparsed lines '%s' and '%s'" % (figure, label))
        key = (int(where.group(1)), int(where.group(2)))
        if key not in POINTS:
            raise ValueError("unknown point %d MHz %d mVpp" % key)
        if key in points:
            raise ValueError("point %d MHz %d mVpp read twice" % key)

        # Refuse a point without a figure, where no waveform could be read
        if where.group(3).startswith("no figure"):
            raise ValueError("no figure at %d MHz %d mVpp: %s" % (key + (where.group(3),)))
        points[key] = float(value.group(1))
    return points


def failing(points, low, high):
    """Return the points whose ratio lies outside low to high, in order."""
    return sorted(key for key, ratio in points.items() if not low <= ratio <= high)


def check_printed(stdout, bench, conditions):
    """Require one line of figures from signoff for each (corner, temp)."""
    seen = {}
    for line in stdout.splitlines():
        match = re.match(r"^%s (\S+) temp=(\S+): \S+=\S+" % re.escape(bench), line)
        if match:
            key = (match.group(1), float(match.group(2)))
            seen[key] = seen.get(key, 0) + 1
    missing = [c for c in conditions if seen.get((c[0], float(c[1]))) != 1]
    if missing:
        raise ValueError("signoff printed no single %s line at %s"
                         % (bench, ", ".join("%s %g C" % c for c in missing)))


def run_signoff(config, bench, row, out, extra=()):
    """Run one bench at every row-1 condition through signoff sim, echo its output."""
    command = ["signoff", "sim", config, bench, "--schematic",
               "--corner", ",".join(row["corners"]),
               "--at", "temp=" + ",".join("%g" % t for t in row["temps"]),
               "-j", str(JOBS), "--out", out] + list(extra)
    benches = bench_files()
    stdout, stderr, rc = run_echoed(command, ROOT)

    # Accept 1 only as a missed row, with every figure printed
    if rc not in (0, 1):
        raise RuntimeError("signoff sim exited %d\n%s" % (rc, stderr))
    require_unchanged(benches)
    return stdout


def run_k(k, row):
    """Run the divide bench at k, return the failing points and the count run."""
    config = write_variant(k)
    values = capacitances(k)
    print("k %g: C_out %.4g fF, C_tail %.4g fF, C_clock %.4g fF" % (k, values["out"], values["tail"], values["clock"]), flush=True)
    out = os.path.join(folder_of(k), "divide")
    stdout = run_signoff(config, "divide", row, out)
    conditions = [(corner, temp) for corner in row["corners"] for temp in row["temps"]]
    check_printed(stdout, "divide", conditions)

    # Read every point of every condition
    runs = os.path.join(out, "spec", "divide")
    found = sorted(os.listdir(runs))
    expected = sorted("%s_temp_%s" % (corner, float(temp)) for corner, temp in conditions)
    if found != expected:
        raise RuntimeError("run folders in %s are %s, expected %s" % (runs, found, expected))
    fails = []
    count = 0
    for corner, temp in conditions:
        log = os.path.join(runs, "%s_temp_%s" % (corner, float(temp)), "post.log")
        with open(log) as f:
            try:
                points = read_post(f.read())
            except ValueError as error:
                raise RuntimeError("%s: %s" % (os.path.relpath(log, ROOT), error))
        count += len(points)
        fails += [(corner, temp, fmhz, amv) for fmhz, amv in failing(points, row["min"], row["max"])]
    verdict = "passes" if not fails else "fails"
    print("k %g %s: %d of %d points fail" % (k, verdict, len(fails), count), flush=True)
    for point in fails:
        print("  fails at %s %g C, %g GHz, %d mVpp" % (point[0], point[1], point[2] / 1000, point[3]), flush=True)
    return {"fails": fails, "count": count}


def search(passes, grid=GRID, halvings=HALVINGS):
    """Find the greatest passing k, return k_max, the least failing k and the order tried."""
    tried = []
    last_pass = 0.0
    first_fail = None

    # Climb the grid to its first failing k
    for k in grid:
        tried.append(k)
        if passes(k):
            last_pass = k
        else:
            first_fail = k
            break

    # Step down below the grid while its first point fails
    if first_fail == grid[0]:
        step = grid[1] - grid[0]
        k = round(grid[0] - step, 6)
        while k > 0:
            tried.append(k)
            if passes(k):
                last_pass = k
                break
            first_fail = k
            k = round(k - step, 6)

    # Halve between the last pass and the first fail
    if first_fail is not None:
        for _ in range(halvings):
            k = round((last_pass + first_fail) / 2, 6)
            tried.append(k)
            if passes(k):
                last_pass = k
            else:
                first_fail = k
    return last_pass, first_fail, tried


def parse_grid(text):
    """Read an ascending grid of k such as 1.6,2,2.4, or stop naming what is wrong."""
    try:
        grid = [float(item) for item in text.split(",")]
    except ValueError:
        sys.exit("wiring_budget: --grid '%s' is not a list of numbers" % text)
    if len(grid) < 2:
        sys.exit("wiring_budget: --grid '%s' needs at least two values" % text)
    if any(k <= 0 for k in grid) or any(b <= a for a, b in zip(grid, grid[1:])):
        sys.exit("wiring_budget: --grid '%s' must be positive and ascending" % text)
    return grid


def fmt_point(point):
    return "%s %gC %gGHz %dmVpp" % (point[0], point[1], point[2] / 1000, point[3])


def write_table(results, table):
    """Write the committed table, one row for each k tried."""
    with open(table, "w", newline="") as f:
        f.write("# Generated by benches/char/wiring_budget.py (make wiring-budget), do not edit\n")
        writer = csv.writer(f)
        writer.writerow(["k", "c_out_ff", "c_tail_ff", "c_clock_ff", "points_run", "points_failed", "failing_points"])
        for k in sorted(results):
            values = capacitances(k)
            entry = results[k]
            writer.writerow(["%g" % k, "%.4g" % values["out"], "%.4g" % values["tail"], "%.4g" % values["clock"],
                             entry["count"], len(entry["fails"]), "; ".join(fmt_point(p) for p in entry["fails"])])
    print("wrote " + os.path.relpath(table, ROOT))


def read_sens(stdout, row, frequencies):
    """Read the least dividing amplitude at each condition and frequency."""
    figures = {}
    for line in stdout.splitlines():
        match = re.match(r"^sens (\S+)((?: \S+=\S+)+): (.*)$", line)
        if not match:
            continue
        where = dict(item.split("=") for item in match.group(2).split())
        values = dict(item.strip().split("=") for item in match.group(3).split(","))
        if "vmin_mvpp" not in values or "fin" not in where or "temp" not in where:
            raise ValueError("unparsed line '%s'" % line)
        key = (match.group(1), float(where["temp"]), round(float(where["fin"]) / 1e6))
        if key in figures:
            raise ValueError("sens printed twice at %s %g C %d MHz" % key)
        figures[key] = float(values["vmin_mvpp"].split("..")[0])
    expected = [(c, float(t), round(f * 1000)) for c in row["corners"] for t in row["temps"] for f in frequencies]
    missing = [key for key in expected if key not in figures]
    if missing:
        raise ValueError("no sens figure at %s" % ", ".join("%s %g C %d MHz" % key for key in missing))
    return figures


def weakest(figures, count):
    """Return the count points needing the most amplitude, greatest first."""
    return sorted(figures.items(), key=lambda item: (-item[1], item[0]))[:count]


def margins(k, row):
    """Run the sensitivity search at k at every condition and row-1 frequency."""
    frequencies = sorted({fmhz / 1000 for fmhz, _ in POINTS})
    config = write_variant(k)
    out = os.path.join(folder_of(k), "sens")
    sweep = "fin=" + ",".join("%ge9" % f for f in frequencies)
    stdout = run_signoff(config, "sens", row, out, ["--at", sweep])
    figures = read_sens(stdout, row, frequencies)
    print("least dividing amplitude at k %g, greatest first (999: none up to 800 mVpp)" % k)
    for (corner, temp, fmhz), vmin in weakest(figures, len(figures)):
        print("  %-12s %4g C  %.2f GHz  %6.1f mVpp" % (corner, temp, fmhz / 1000, vmin))


def main():
    parser = argparse.ArgumentParser(description="cmldiv2 wiring budget, every node loaded together")
    parser.add_argument("--margins", type=float, metavar="K",
                        help="run only the sensitivity search at k = K at every row-1 condition")
    parser.add_argument("--netlist", default=NETLIST, help="the schematic's netlist (default build/sch/cmldiv2.spice)")
    parser.add_argument("--table", default=TABLE, help="the table to write (default doc/cmldiv2_wiring_budget.csv)")
    parser.add_argument("--grid", default=",".join("%g" % k for k in GRID),
                        help="k to climb, ascending, commas between them (default %(default)s)")
    args = parser.parse_args()
    row = load_row()
    grid = parse_grid(args.grid)

    # Run the margins on the search's own netlist
    if args.margins is not None:
        if not os.path.exists(SOURCE):
            sys.exit("wiring_budget: no %s, run the search first" % os.path.relpath(SOURCE, ROOT))
        print("netlist %s, sha256 %s" % (os.path.relpath(SOURCE, ROOT), digest(SOURCE)))
        margins(args.margins, row)
        return 0

    # Take one copy of the netlist for every k
    # Others may netlist the schematic again while the study runs, so every
    # variant comes from this copy, not from build/sch.
    if not os.path.exists(args.netlist):
        sys.exit("wiring_budget: no %s, run make views" % args.netlist)
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    shutil.copyfile(args.netlist, SOURCE)
    print("netlist %s, sha256 %s" % (args.netlist, digest(SOURCE)), flush=True)

    # Search k, keeping each run's failing points
    results = {}

    def passes(k):
        results[k] = run_k(k, row)
        return not results[k]["fails"]

    k_max, first_fail, tried = search(passes, grid)
    write_table(results, args.table)

    # Print the tolerance and the targets
    print("k tried, in order: " + ", ".join("%g" % k for k in tried))
    if k_max == 0:
        print("no k passed, and the least tried, %g, fails" % first_fail)
        return 1
    tolerance = capacitances(k_max)
    print("k_max %g" % k_max)
    print("%-22s %10s %10s" % ("node", "tolerated", "target"))
    for kind, label in [("out", "output (q_p, q_n)"), ("tail", "tail"), ("clock", "clock-pair drain")]:
        print("%-22s %7.4g fF %7.4g fF" % (label, tolerance[kind], TARGET * tolerance[kind]))
    if first_fail is None:
        print("every k of the grid passed, so k_max is a lower bound only")
        return 1
    print("first failing k %g fails at:" % first_fail)
    for point in results[first_fail]["fails"]:
        print("  " + fmt_point(point))
    return 0


if __name__ == "__main__":
    sys.exit(main())
