# cmldiv2 solver and step comparisons

import argparse
import bisect
import concurrent.futures
import csv
import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CONFIG = os.path.join(ROOT, "signoff", "cmldiv2.toml")
SOLVER = os.path.join(ROOT, "benches", "solver.spi")
NETLIST = os.path.join(ROOT, "build", "sch", "cmldiv2.spice")
LAYOUT = os.path.join(ROOT, "build", "gds", "cmldiv2.gds")
WORK = os.path.join(ROOT, "build", "solver_step")
TABLE = os.path.join(ROOT, "doc", "cmldiv2_solver_step.csv")

# Corners of the step comparison
# ff_1v08_rlo at 85 C needs the largest input on the schematic's
# sensitivity curve, so it has the least margin there. On the extraction the
# top of the band fails first at ff_1v08_rhi, where 2.08 GHz at 200 mVpp does
# not divide at any temperature, so the extraction runs at both.
STEP_CORNERS = {"schematic": [("ff_1v08_rlo", 85)],
                "extraction": [("ff_1v08_rlo", 85), ("ff_1v08_rhi", 85)]}

# Points of the solver comparison
# One divide point at each process corner, and the mismatch samples at row 5's
# corner. signoff runs no fewer than 2 samples, so both are compared.
PROCESS_CORNERS = [("tt_1v08", 27), ("ss_1v08_rlo", 85), ("ff_1v08_rlo", -40)]
SAMPLE_CORNER = ("ss_1v08_rlo", 85)
POINT_MHZ = 1840
AMPLITUDE = 0.2
SAMPLES = 2

# Points of the step comparison
BAND_MHZ = [1600, 1840, 2080]

# Criteria against the reference
SWING_FRACTION = 0.01
SEARCH_STEP_MVPP = 12.5
IQ_DEGREES = 0.1

# Figures of each bench
FIGURES = {"point": ["ratio", "swing_mvpp"], "mc": ["ratio", "swing_mvpp"],
           "iq": ["err_deg"], "sens": ["vmin_mvpp", "transients"]}

# Failing values the measurements print when they find no figure
NO_FIGURE = {"swing_mvpp": 0.0, "err_deg": 999.0}

# Parallel signoff runs, one ngspice each
JOBS = 3

# Variants of benches/solver.spi: its edits and the solver its log must name
# Each sets its step itself, whatever step the file holds.
STEP_LINE = r"^\.csparam time_step=\S+$"
VARIANTS = {
    "klu_5ps": ([(STEP_LINE, ".csparam time_step=5p")], "KLU"),
    "sparse_5ps": ([(r"^\.option klu$", ".option sparse"), (STEP_LINE, ".csparam time_step=5p")], "SPARSE 1.3"),
    "klu_10ps": ([(STEP_LINE, ".csparam time_step=10p")], "KLU"),
}

# Comparisons: name, reference and variant
COMPARISONS = [("solver", "klu_5ps", "sparse_5ps"), ("step", "klu_5ps", "klu_10ps")]

# Merged fingers against Magic's full extraction, at the benches' own step
MERGE_VARIANT = "klu_10ps"
MERGE_SCRIPT = os.path.join(ROOT, "gen", "merge_fingers.py")
MERGE_CHECK = os.path.join(ROOT, "gen", "merge_check.py")
TARGETS = os.path.join(ROOT, "benches", "cmldiv2_wiring.txt")

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print("solver_step: " + text, flush=True)


def read(path):
    with open(path) as f:
        return f.read()


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


# Variants

def check_reference():
    """The benches' own solver.spi must set KLU and a step once each, which the variants edit."""
    text = read(SOLVER)
    for pattern in (r"^\.option klu$", STEP_LINE):
        if len(re.findall(pattern, text, re.M)) != 1:
            sys.exit("solver_step: benches/solver.spi lacks a line %s, so no variant can be written" % pattern)


def write_variant(name, schematic):
    """Write a variant's solver.spi, its deck copies and its configuration."""
    edits, _ = VARIANTS[name]
    folder = os.path.join(WORK, name)

    # Edit the solver options
    text = read(SOLVER)
    for pattern, line in edits:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            sys.exit("solver_step: %d lines match %s in benches/solver.spi, expected 1" % (count, pattern))
    write(os.path.join(folder, "solver.spi"), text)

    # Copy every bench deck beside it
    # Give the cell's include a path from the copy, since signoff checks that
    # it exists before it drops it.
    with open(CONFIG, "rb") as f:
        benches = tomllib.load(f)["bench"]
    netlist = os.path.relpath(schematic, folder)
    for bench in benches:
        text = read(os.path.join(ROOT, bench["deck"]))
        text, count = re.subn(r"^\.include[ \t]+\S*/cmldiv2\.spice[ \t]*$", ".include " + netlist, text, flags=re.M)
        if count != 1:
            sys.exit("solver_step: %s has %d includes of cmldiv2.spice, expected 1" % (bench["deck"], count))
        if len(re.findall(r"^\.include\s+solver\.spi\s*$", text, re.M)) != 1:
            sys.exit("solver_step: %s does not include solver.spi once" % bench["deck"])
        write(os.path.join(folder, os.path.basename(bench["deck"])), text)

    # Write the configuration
    # The bench point is the mc deck without a row, so it runs without
    # mismatch, one transient whose ratio and swing post.tcl prints.
    lines = ["# Generated by benches/char/solver_step.py (make solver-step), do not edit",
             'include = "signoff/cmldiv2.limits.toml"', "",
             "[vars]", 'divider_layout = ""', 'divider_extracted = ""', "",
             "[library]", 'cells = ["cmldiv2"]', 'layout = "$divider_layout"',
             'schematic = "%s"' % os.path.relpath(schematic, ROOT), 'parasitics = "rc"',
             'extracted = "$divider_extracted"']
    point = dict(next(b for b in benches if b["name"] == "mc"), name="point")
    for bench in benches + [point]:
        lines += ["", "[[bench]]"]
        for key, value in bench.items():
            if key == "deck":
                value = os.path.relpath(os.path.join(folder, os.path.basename(value)), ROOT)
            lines.append('%s = "%s"' % (key, value))
    config = os.path.join(folder, "cmldiv2.toml")
    write(config, "\n".join(lines) + "\n")
    return os.path.relpath(config, ROOT)


# Runs

def figures_of(path, names):
    """The figures of a log, each printed once as 'name = number'."""
    found = {}
    for line in read(path).splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError("%s prints %s twice" % (path, match.group(1)))
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("%s prints no %s" % (path, ", ".join(missing)))
    return found


def solvers_of(path):
    """The linear solvers a run log names."""
    return sorted(set(re.findall(r"^Using (.+?) as Direct Linear Solver\s*$", read(path), re.M)))


def started(path):
    """When a file was made, from its birth time."""
    done = subprocess.run(["stat", "-c", "%.9W", path], capture_output=True, text=True)
    if done.returncode != 0 or float(done.stdout or 0) <= 0:
        raise RuntimeError("no birth time of %s, so its run cannot be timed" % path)
    return float(done.stdout)


def simulate(job):
    """Run one bench at one point through signoff sim. Returns its runs, one a sample."""
    variant, netlist, bench, corner, temp, fin_mhz = (job[k] for k in
                                                      ("variant", "netlist", "bench", "corner", "temp", "fin_mhz"))
    out = os.path.join(WORK, variant, netlist, "%s_%s_%g_%d" % (bench, corner, temp, fin_mhz))
    command = ["signoff", "sim", job["config"], bench, "-j", "1", "--corner", corner,
               "--at", "temp=%g" % temp, "--at", "fin=%ge6" % fin_mhz, "--out", out]
    if bench != "sens":
        command += ["--at", "amp=%g" % AMPLITUDE]
    command += ["--samples", str(job["samples"])] if job["samples"] else []
    if netlist == "schematic":
        command.append("--schematic")
    else:
        command += ["-D", "divider_layout=" + job["layout"], "-D", "divider_extracted=" + job["extracted"]]
    say("start %s" % " ".join(command))
    start = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.time() - start
    write(out + ".log", done.stdout + done.stderr)

    # Take exit 1 as a missed row
    # The extraction misses rows, and a comparison needs its figures all the
    # same. The checks below catch a run that failed.
    if done.returncode not in (0, 1):
        raise RuntimeError("signoff sim exited %d, see %s.log" % (done.returncode, os.path.relpath(out, ROOT)))
    if not re.search(r"^%s %s .*: \w+=" % (bench, corner), done.stdout, re.M) or re.search(r"\bvoid", done.stdout, re.I):
        raise RuntimeError("signoff printed no figure of %s or a void run, see %s.log" % (bench, os.path.relpath(out, ROOT)))

    # Check that the run simulated the one extraction
    if netlist != "schematic":
        used = os.path.join(out, "netlists", "cmldiv2.spice")
        strip = lambda path: [line for line in read(path).splitlines() if not line.startswith("*")]
        if not os.path.isfile(used) or strip(used) != strip(os.path.join(ROOT, job["extracted"])):
            raise RuntimeError("%s is not %s" % (used, job["extracted"]))

    # Read each run folder
    folders = sorted(os.path.join(out, "spec", bench, d) for d in os.listdir(os.path.join(out, "spec", bench)))
    want = job["samples"] or 1
    if len(folders) != want:
        raise RuntimeError("%d run folders in %s, expected %d" % (len(folders), out, want))
    runs = []
    for folder in folders:
        sample = re.search(r"_sample_(\d+)$", folder)
        log = os.path.join(folder, "run.log")
        figures = figures_of(os.path.join(folder, "run.log" if bench == "sens" else "post.log"), FIGURES[bench])
        solvers = solvers_of(log)
        if solvers != [VARIANTS[variant][1]]:
            raise RuntimeError("%s names the solvers %s, expected %s" % (log, solvers, VARIANTS[variant][1]))

        # Time ngspice from its log's birth to its last line
        # The samples of one call run one after the other, and every run.sp
        # and run.log.cmd is written at the start.
        seconds = os.path.getmtime(log) - started(log)
        runs.append({"sample": int(sample.group(1)) if sample else 0, "figures": figures,
                     "folder": folder, "seconds": seconds, "wall": wall})
    say("done %s %s %s %s %g C %d MHz in %.0f s: %s" % (
        variant, netlist, bench, corner, temp, fin_mhz, wall,
        "; ".join(", ".join("%s %g" % item for item in run["figures"].items()) for run in runs)))
    return runs


def jobs_of(netlists, configs, layout, extracted, merged=""):
    """Every run of the comparisons, each once."""
    jobs, keys = [], set()

    def add(variant, netlist, bench, corner, temp, fin_mhz, samples=0):
        key = (variant, netlist, bench, corner, temp, fin_mhz)
        if key in keys:
            return
        keys.add(key)
        jobs.append({"variant": variant, "netlist": netlist, "bench": bench, "corner": corner,
                     "temp": temp, "fin_mhz": fin_mhz, "samples": samples, "config": configs[variant],
                     "layout": layout, "extracted": merged if netlist == "merged" else extracted})
    for netlist in [n for n in netlists if n != "merged"]:
        for variant in ("sparse_5ps", "klu_5ps"):
            for corner, temp in PROCESS_CORNERS:
                add(variant, netlist, "point", corner, temp, POINT_MHZ)
            add(variant, netlist, "mc", *SAMPLE_CORNER, POINT_MHZ, SAMPLES)
        for variant in ("klu_5ps", "klu_10ps"):
            for corner, temp in STEP_CORNERS[netlist]:
                for fin_mhz in BAND_MHZ:
                    add(variant, netlist, "point", corner, temp, fin_mhz)
                    add(variant, netlist, "sens", corner, temp, fin_mhz)
                    add(variant, netlist, "iq", corner, temp, fin_mhz, SAMPLES)

    # Run the merge comparison at the extraction's step corners
    if "merged" in netlists:
        for netlist in ("extraction", "merged"):
            for corner, temp in STEP_CORNERS["extraction"]:
                for fin_mhz in BAND_MHZ:
                    add(MERGE_VARIANT, netlist, "point", corner, temp, fin_mhz)
                    add(MERGE_VARIANT, netlist, "sens", corner, temp, fin_mhz)
                    add(MERGE_VARIANT, netlist, "iq", corner, temp, fin_mhz, SAMPLES)
    return jobs


# Waveforms

def read_waves(path):
    """Time, iout and qout of a wrdata file with its header."""
    with open(path) as f:
        names = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    columns = {name: [float(row[i]) for row in rows] for i, name in enumerate(names)
               if name in ("time", "iout", "qout")}
    if len(columns) != 3 or len(rows) < 2:
        raise ValueError("%s lacks time, iout or qout" % path)
    return columns


def largest_difference(reference, variant, name):
    """Largest difference of a signal over the run, the variant interpolated to the reference's times."""
    times, values = variant["time"], variant[name]
    largest = 0.0
    for t, v in zip(reference["time"], reference[name]):
        i = min(max(bisect.bisect_left(times, t), 1), len(times) - 1)
        t0, t1 = times[i - 1], times[i]
        w = values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else values[i]
        largest = max(largest, abs(w - v))
    return largest


# Comparison

def judge(figure, reference, variant):
    """Difference, criterion and verdict of one figure."""
    # Allow 1e-9 at the limits, since the printed decimals do not subtract
    # exactly in binary.
    difference = variant - reference
    if figure == "ratio":
        return difference, "same", "pass" if abs(difference) < 5e-5 else "fail"
    if figure in NO_FIGURE and NO_FIGURE[figure] in (reference, variant):
        return difference, "", "no figure"
    if figure == "swing_mvpp":
        return difference, "within 1 %", "pass" if abs(difference) <= SWING_FRACTION * abs(reference) + 1e-9 else "fail"
    if figure == "vmin_mvpp":
        return difference, "within 12.5 mVpp", "pass" if abs(difference) <= SEARCH_STEP_MVPP else "fail"
    if figure == "err_deg":
        return difference, "within 0.1 deg", "pass" if abs(difference) <= IQ_DEGREES + 1e-9 else "fail"
    return difference, "shown", ""


def pairs_of(netlists):
    """Each comparison as its name, reference variant and netlist, and variant and netlist."""
    pairs = [(comparison, reference, netlist, variant, netlist) for netlist in netlists if netlist != "merged"
             for comparison, reference, variant in COMPARISONS]
    if "merged" in netlists:
        pairs.append(("merge", MERGE_VARIANT, "extraction", MERGE_VARIANT, "merged"))
    return pairs


def compare(results, netlists):
    """Rows of every comparison from the runs."""
    rows = []
    for comparison, reference, netlist, variant, other in pairs_of(netlists):
        keys = sorted({key[2:] for key in results if key[0] == variant and key[1] == other})
        for key in keys:
            bench, corner, temp, fin_mhz = key
            base = {run["sample"]: run for run in results[(reference, netlist) + key]}
            for run in results[(variant, other) + key]:
                ref = base[run["sample"]]
                where = {"comparison": comparison, "netlist": other, "bench": bench, "corner": corner,
                         "temp": temp, "fin_mhz": fin_mhz, "sample": run["sample"],
                         "reference_s": ref["seconds"], "variant_s": run["seconds"]}
                for figure in sorted(run["figures"]):
                    if figure == "transients":
                        continue
                    difference, criterion, verdict = judge(figure, ref["figures"][figure], run["figures"][figure])

                    # Show the merge comparison's mismatch samples unjudged
                    # Seed k draws other mismatch on a netlist with other
                    # devices, one a finger against one a merged device.
                    if comparison == "merge" and run["sample"]:
                        criterion, verdict = "other draws", ""
                    rows.append(dict(where, figure=figure, reference=ref["figures"][figure],
                                     variant=run["figures"][figure], difference=difference,
                                     criterion=criterion, verdict=verdict))

                # Compare the waveforms of the solver comparison and the merged points
                if comparison == "solver" or (comparison == "merge" and bench == "point"):
                    data = os.path.basename([f for f in os.listdir(ref["folder"]) if f.endswith(".dat")][0])
                    waves = [read_waves(os.path.join(r["folder"], data)) for r in (ref, run)]
                    for name in ("iout", "qout"):
                        largest = 1000.0 * largest_difference(waves[0], waves[1], name)
                        rows.append(dict(where, figure=name + "_largest_mv", reference=0.0, variant=largest,
                                         difference=largest, criterion="shown", verdict=""))
    return rows


COLUMNS = ["comparison", "netlist", "bench", "corner", "temp", "fin_mhz", "sample", "figure",
           "reference", "variant", "difference", "criterion", "verdict", "reference_s", "variant_s"]


def print_table(rows):
    """Print the table, one line a figure."""
    print("%-7s %-10s %-6s %-12s %4s %5s %2s %-16s %9s %9s %8s %-17s %-9s %6s %6s" % (
        "compare", "netlist", "bench", "corner", "C", "MHz", "sa", "figure", "reference", "variant",
        "diff", "criterion", "verdict", "ref s", "var s"))
    for row in rows:
        print("%-7s %-10s %-6s %-12s %4g %5d %2d %-16s %9.4g %9.4g %8.3g %-17s %-9s %6.1f %6.1f" % tuple(
            row[c] for c in COLUMNS))


def write_table(path, rows, inputs):
    with open(path, "w", newline="") as f:
        f.write("# Generated by benches/char/solver_step.py (make solver-step), do not edit\n")
        f.write("# %s\n" % inputs)
        writer = csv.writer(f)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([("%.6g" % row[c]) if isinstance(row[c], float) else row[c] for c in COLUMNS])
    print("wrote " + os.path.relpath(path, ROOT))


def copy_input(path, folder, name, what):
    """Copy one input into the work folder. Returns the copy and a line naming it."""
    if not os.path.isfile(path):
        sys.exit("solver_step: no %s %s, run make views" % (what, path))
    copy = os.path.join(WORK, folder, name)
    os.makedirs(os.path.dirname(copy), exist_ok=True)
    shutil.copyfile(path, copy)
    with open(copy, "rb") as f:
        digest = hashlib.md5(f.read()).hexdigest()
    text = "%s %s, md5 %s" % (what, os.path.relpath(os.path.abspath(path), ROOT), digest)
    say(text)
    return copy, text


def main():
    parser = argparse.ArgumentParser(description="Compare KLU with the default solver, 10 ps with 5 ps and merged fingers with Magic's full extraction on cmldiv2.")
    parser.add_argument("--netlist", choices=["schematic", "extraction", "merged", "all"], default="all",
                        help="merged runs the merge comparison alone")
    parser.add_argument("--schematic", default=NETLIST, help="the divider's schematic netlist, copied before the runs")
    parser.add_argument("--layout", default=LAYOUT, help="the divider's GDS, copied before the runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help="parallel signoff runs, one ngspice each (default 3)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        sys.exit("solver_step: --jobs must be at least 1")
    netlists = ["schematic", "extraction", "merged"] if arguments.netlist == "all" else [arguments.netlist]

    # Check the tools and inputs
    check_reference()
    if not shutil.which("signoff"):
        sys.exit("solver_step: signoff is not on PATH")

    # Copy the netlist and the layout
    # Every run then simulates the same design while make views rewrites
    # build/.
    schematic, schematic_text = copy_input(arguments.schematic, "netlist", "cmldiv2.spice", "schematic")
    layout, layout_text = "", "no layout"
    if "extraction" in netlists or "merged" in netlists:
        copy, layout_text = copy_input(arguments.layout, "layout", "cmldiv2.gds", "layout")
        layout = os.path.relpath(os.path.join(os.path.dirname(copy), "{cell}.gds"), ROOT)
    inputs = "%s; %s" % (schematic_text, layout_text)

    # Write the variants
    configs = {name: write_variant(name, schematic) for name in VARIANTS}

    # Extract the layout once
    # signoff's rc extraction names the pieces of a net in another order on
    # each run, and the reordered matrix moves a divider that does not lock
    # by about 1 mVpp. Every run on the extraction simulates this one netlist.
    extracted = ""
    if layout:
        path = os.path.join(WORK, "extracted", "cmldiv2.spice")
        if os.path.exists(path):
            os.remove(path)
        command = ["signoff", "extract", configs["klu_5ps"], "cmldiv2", "-D", "divider_layout=" + layout,
                   "--out", os.path.join(WORK, "extracted", "signoff"), "--to", os.path.dirname(path)]
        say("running " + " ".join(command))
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0 or not os.path.isfile(path):
            sys.exit("solver_step: signoff extract failed (exit %d)\n%s%s" % (done.returncode, done.stdout, done.stderr))
        extracted = os.path.relpath(path, ROOT)
        text = read(path)
        say("extracted %s: %d devices, %d resistors, %d capacitors" % (
            extracted, len(re.findall(r"^X", text, re.M)), len(re.findall(r"^R", text, re.M)),
            len(re.findall(r"^C", text, re.M))))

    # Merge its fingers
    merged = ""
    if "merged" in netlists:
        path = os.path.join(WORK, "merged", "cmldiv2.spice")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        for command in ([sys.executable, MERGE_SCRIPT, extracted, path],
                        [sys.executable, MERGE_CHECK, extracted, path, TARGETS]):
            say("running " + " ".join(os.path.relpath(c, ROOT) if os.path.isabs(c) else c for c in command))
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            if done.returncode != 0:
                sys.exit("solver_step: %s failed (exit %d)\n%s%s" % (
                    os.path.basename(command[1]), done.returncode, done.stdout, done.stderr))
        merged = os.path.relpath(path, ROOT)
        inputs += "; merged by gen/merge_fingers.py"
    jobs = jobs_of(netlists, configs, layout, extracted, merged)
    say("%d signoff runs, %d at a time" % (len(jobs), arguments.jobs))

    # Run the slowest first
    # The default solver on the extraction and the searches take longest.
    order = sorted(jobs, key=lambda j: (j["netlist"] != "extraction", j["variant"] != "sparse_5ps", j["bench"] != "sens"))
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(simulate, job): job for job in order}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            key = (job["variant"], job["netlist"], job["bench"], job["corner"], job["temp"], job["fin_mhz"])
            try:
                results[key] = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                failures.append("%s: %s" % (" ".join(map(str, key)), error))
                say("failed %s: %s" % (" ".join(map(str, key)), error))
            say("%d of %d runs finished" % (count, len(jobs)))
    if failures:
        sys.exit("solver_step: %d runs failed\n%s" % (len(failures), "\n".join(failures)))

    # Compare and write the table
    rows = compare(results, netlists)
    print_table(rows)
    path = TABLE if arguments.netlist == "all" else os.path.join(WORK, "table_%s.csv" % arguments.netlist)
    write_table(path, rows, inputs)

    # Print the verdict of each comparison and netlist
    for comparison, _, _, variant, netlist in pairs_of(netlists):
        judged = [r for r in rows if r["netlist"] == netlist and r["comparison"] == comparison and r["verdict"]]
        missed = [r for r in judged if r["verdict"] != "pass"]
        say("%s on the %s: %d of %d criteria pass, %s" % (
            comparison, netlist, len(judged) - len(missed), len(judged),
            "%s agrees" % (netlist if comparison == "merge" else variant) if not missed
            else "%s differs or has no figure" % (netlist if comparison == "merge" else variant)))


if __name__ == "__main__":
    main()
