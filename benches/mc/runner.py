# cmldiv2 Monte Carlo runner

import argparse
import hashlib
import itertools
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import summary

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CONFIG = os.path.join(ROOT, "signoff", "cmldiv2.toml")
WORK = os.path.join(ROOT, "build", "mc")
SOLVER = os.path.join(ROOT, "benches", "solver.spi")
SAMPLE = os.path.join(ROOT, "benches", "mc", "sample.sh")
KIT = "ihp-sg13g2"
CELL = "cmldiv2"

# Rows that the runner takes
# Every row whose figure comes from the mc bench, and the stretch rows of the
# iq bench.
ROW_BENCHES = ["mc", "iq"]

# The deck's lines that the runner replaces
NETLIST_LINE = re.compile(r"^\.include\s+\S*%s\.spice\s*$" % CELL, re.I)
MODEL_LINE = re.compile(r"^\.lib\s", re.I)


def fmt_number(value):
    if isinstance(value, str):
        return value
    return "%.10g" % value


def load_config(path, seen=()):
    """Read a configuration and the files it includes, return its corners, rows and benches."""
    if path in seen:
        raise ValueError("%s includes itself" % os.path.relpath(path, ROOT))
    if not os.path.isfile(path):
        raise ValueError("no configuration %s" % os.path.relpath(path, ROOT))
    with open(path, "rb") as f:
        try:
            config = tomllib.load(f)
        except tomllib.TOMLDecodeError as error:
            raise ValueError("%s: %s" % (os.path.relpath(path, ROOT), error))
    merged = {"corner": [], "spec": [], "bench": []}

    # Take the included files first, as signoff does
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner = load_config(os.path.join(ROOT, name), seen + (path,))
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def as_list(value):
    return value if isinstance(value, list) else [value]


def bench_default(text, name, deck):
    """Return the value of a deck's .param NAME line."""
    found = re.findall(r"(?im)^\.param\s+%s\s*=\s*(\S+)\s*$" % re.escape(name), text)
    if len(found) != 1:
        raise ValueError("%s has %d lines .param %s=VALUE, expected 1" % (deck, len(found), name))
    try:
        return float(found[0])
    except ValueError:
        raise ValueError("%s sets %s to '%s', not a plain number" % (deck, name, found[0]))


def read_conditions(config_path=CONFIG):
    """Return the conditions of the Monte Carlo rows, mc rows first, in row order."""
    config = load_config(config_path)
    corners = {corner.get("name"): corner for corner in config["corner"]}
    decks = {bench.get("name"): bench.get("deck") for bench in config["bench"]}
    conditions = {}
    for bench in ROW_BENCHES:
        rows = [row for row in config["spec"] if str(row.get("figure", "")).startswith(bench + ".")]
        if bench == "iq":
            rows = [row for row in rows if row.get("stretch")]
        if not rows:
            raise ValueError("no [[spec]] row of the %s bench in %s" % (bench, os.path.relpath(config_path, ROOT)))
        if not decks.get(bench):
            raise ValueError("no [[bench]] named %s with a deck" % bench)
        deck = decks[bench]
        deck_path = os.path.join(ROOT, deck)
        if not os.path.isfile(deck_path):
            raise ValueError("no deck %s" % deck)
        with open(deck_path) as f:
            fin = bench_default(f.read(), "fin", deck)

        # Expand each row to its corners and points
        for row in rows:
            name = row.get("name", "?")
            if not row.get("samples"):
                raise ValueError("row %s has no samples, so it is no mismatch row" % name)
            if not row.get("corners"):
                raise ValueError("row %s names no corners" % name)
            at = dict(row.get("at", {}))
            temps = as_list(at.pop("temp")) if "temp" in at else [None]
            at.setdefault("fin", fin)
            names = sorted(at)
            for corner_name in row["corners"]:
                if corner_name not in corners:
                    raise ValueError("row %s names corner %s, which no [[corner]] defines" % (name, corner_name))
                corner = corners[corner_name]
                for key in ("process", "vdd", "temp"):
                    if key not in corner:
                        raise ValueError("corner %s has no %s" % (corner_name, key))
                for temp in temps:
                    for values in itertools.product(*(as_list(at[key]) for key in names)):
                        params = tuple(zip(names, values))
                        condition = make_condition(bench, deck, corner, corner["temp"] if temp is None else temp, params)
                        found = conditions.setdefault(condition["name"], condition)
                        if name not in found["rows"]:
                            found["rows"].append(name)
                        limits = {key: row[key] for key in ("min", "max") if key in row}
                        found["limits"].append({"row": name, "figure": row["figure"].split(".", 1)[1], **limits})
    return list(conditions.values())


def make_condition(bench, deck, corner, temp, params):
    """Return one condition, its name and label."""
    values = dict(params)
    fin = values["fin"]
    extra = [(key, value) for key, value in params if key != "fin"]
    name = "%s_%s_%gC_%gGHz" % (bench, corner["name"], temp, fin / 1e9)
    name += "".join("_%s_%s" % (key, fmt_number(value)) for key, value in extra)
    label = "%s, %g C, %g GHz" % (corner["name"], temp, fin / 1e9)
    label += "".join(", %s = %s" % (key, fmt_number(value)) for key, value in extra)
    return {"name": name, "label": label, "bench": bench, "deck": deck, "corner": corner["name"],
            "process": corner.get("process"), "vdd": corner.get("vdd"), "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ"),
            "corner_params": list(corner.get("params", {}).items()), "temp": temp, "fin": fin,
            "params": [list(item) for item in params], "rows": [], "limits": []}


def model_lines(condition, models):
    """Return the lines that load the kit's mismatch models at the condition's corner."""
    process = condition["process"]
    sections = [("MOSlv", "mos_%s_mismatch" % process), ("MOShv", "mos_%s_mismatch" % process),
                ("RES", "res_%s_mismatch" % condition["res"]), ("CAP", "cap_%s_mismatch" % condition["cap"]),
                ("HBT", "hbt_%s_mismatch" % condition["hbt"]),
                ("DIO", "dio_%s" % (process if process in ("ss", "ff") else "tt"))]
    lines = []
    for part, section in sections:
        path = os.path.join(models, "corner%s.lib" % part)
        if not os.path.isfile(path):
            raise ValueError("no model library %s" % path)
        with open(path, errors="replace") as f:
            if not re.search(r"(?im)^\.lib\s+%s\s*$" % re.escape(section), f.read()):
                raise ValueError("%s has no section %s (corner %s)" % (path, section, condition["corner"]))
        lines.append(".lib %s %s" % (path, section))
    lines.append(".include %s" % os.path.join(models, "sg13g2_bondpad.lib"))
    return lines


def replace_one(lines, pattern, line, deck):
    """Replace the one line that matches pattern."""
    found = [i for i, text in enumerate(lines) if pattern.match(text)]
    if len(found) != 1:
        raise ValueError("%s has %d lines matching %s, expected 1" % (deck, len(found), pattern.pattern))
    lines[found[0]] = line


def deck_text(bench_text, condition, seed, netlist, models):
    """Write one sample's deck from the bench, as signoff writes it. models holds model_lines' lines."""
    deck = condition["deck"]
    body = bench_text.rstrip("\n").split("\n")[1:]

    # Drop the bench's own models and take the netlist under test
    body = [line for line in body if not MODEL_LINE.match(line)]
    replace_one(body, NETLIST_LINE, '.include "%s"' % netlist, deck)

    # Set the supply, the corner's parameters and the condition's
    settings = [("vdd", condition["vdd"])] + [tuple(item) for item in condition["corner_params"]] \
        + [tuple(item) for item in condition["params"]]
    for name, value in settings:
        pattern = re.compile(r"^\.param\s+%s\s*=" % re.escape(name), re.I)
        replace_one(body, pattern, ".param %s=%s" % (name, fmt_number(value)), deck)

    # Put the title, models, seed and temperature first
    title = "* %s %s sample %d at %s, mismatch, seed %d" % (CELL, condition["bench"], seed, condition["label"], seed)
    head = [title] + models + [".option seed=%d" % seed, ".temp %g" % condition["temp"]]
    return "\n".join(head + body) + "\n"


def sample_folder(work, condition, seed):
    return os.path.join(work, condition["name"], "sample_%d" % seed)


def describe_commit():
    """Return the commit of the tree, and whether it has uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise RuntimeError("git cannot name the commit: %s" % (head.stderr + status.stderr).strip())
    return head.stdout.strip() + " with uncommitted changes" * bool(status.stdout.strip())


def require_tools():
    """Stop unless ngspice, GNU parallel, tclsh and the kit are here."""
    for tool in ("ngspice", "parallel", "tclsh"):
        if not shutil.which(tool):
            raise RuntimeError("%s is not on PATH" % tool)

    # Refuse moreutils' parallel, which takes other options
    version = subprocess.run(["parallel", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if version.returncode or not version.stdout.startswith("GNU parallel"):
        raise RuntimeError("the parallel on PATH is not GNU parallel (Debian package parallel)")
    pdk_root = os.environ.get("PDK_ROOT", "")
    spiceinit = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not pdk_root or not os.path.isfile(spiceinit):
        raise RuntimeError("PDK_ROOT must name a folder holding %s (no %s)" % (KIT, spiceinit))
    if not os.path.isfile(SOLVER):
        raise RuntimeError("no solver options %s" % SOLVER)
    return pdk_root, spiceinit


def require_netlist(path):
    """Stop unless the netlist holds the divider's subcircuit."""
    if not os.path.isfile(path):
        raise RuntimeError("no netlist %s (make extracted writes it, make views the schematic's)" % path)
    with open(path, errors="replace") as f:
        if not re.search(r"(?im)^\.subckt\s+%s\s" % CELL, f.read()):
            raise RuntimeError("%s holds no .subckt %s" % (path, CELL))


def digest(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()[:12]


def prepare(args, pdk_root, spiceinit):
    """Write every sample's folder, the job list and the manifest, return the manifest."""
    conditions = read_conditions(args.config)
    commit = describe_commit()
    models = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", "models")
    work = os.path.abspath(args.work)

    # Start from an empty folder
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # Copy the netlist once
    # Every deck reads this copy, so that a make extracted during the run
    # changes no sample.
    netlist = os.path.join(work, "%s.spice" % CELL)
    shutil.copyfile(args.netlist, netlist)

    # Write each sample's deck beside the kit's .spiceinit and the solver options
    benches = {}
    sections = {}
    for condition in conditions:
        sections[condition["name"]] = model_lines(condition, models)
        if condition["deck"] not in benches:
            with open(os.path.join(ROOT, condition["deck"])) as f:
                benches[condition["deck"]] = f.read()
    jobs = []
    for seed in range(1, args.samples + 1):
        for condition in conditions:
            folder = sample_folder(work, condition, seed)
            os.makedirs(folder)
            with open(os.path.join(folder, "run.sp"), "w") as f:
                f.write(deck_text(benches[condition["deck"]], condition, seed, netlist, sections[condition["name"]]))
            shutil.copy(spiceinit, folder)
            shutil.copy(SOLVER, folder)
            jobs.append("%s\t%s\n" % (condition["bench"], folder))
    with open(os.path.join(work, "jobs.txt"), "w") as f:
        f.writelines(jobs)

    # Write the manifest
    manifest = {"commit": commit, "samples": args.samples, "netlist": os.path.relpath(os.path.abspath(args.netlist), ROOT),
                "netlist_sha256": digest(args.netlist), "command": args.command, "conditions": conditions}
    with open(os.path.join(work, summary.MANIFEST), "w") as f:
        json.dump(manifest, f, indent=1)
    return manifest


def run_parallel(args, pdk_root, runs):
    """Run every sample with GNU parallel, return its exit code."""
    work = os.path.abspath(args.work)

    # Show progress
    # parallel's bar needs a terminal and floods a log, so a run into a log
    # prints each sample's line as it ends, numbered in start order.
    progress = ["--bar"] if sys.stderr.isatty() else ["--tagstring", "{#}/%d" % runs]
    command = ["parallel"] + progress + ["--jobs", args.jobs, "--joblog", os.path.join(work, "joblog.txt"),
                                         "--colsep", "\t"] + shlex.split(args.parallel_args) \
        + ["env", "PDK_ROOT=%s" % pdk_root, "PDK=%s" % KIT, "bash", SAMPLE, "{1}", "{2}",
           "::::", os.path.join(work, "jobs.txt")]
    print("running: " + " ".join(shlex.quote(word) for word in command), flush=True)
    return subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL).returncode


def run(args):
    pdk_root, spiceinit = require_tools()
    require_netlist(args.netlist)
    if not args.no_plots:
        summary.require_pyplot()

    # Write the decks
    manifest = prepare(args, pdk_root, spiceinit)
    conditions = manifest["conditions"]
    print("mc: %d samples at each of %d conditions, %d runs, %s at a time, netlist %s, commit %s"
          % (args.samples, len(conditions), args.samples * len(conditions), args.jobs,
             manifest["netlist"], manifest["commit"]), flush=True)
    for condition in conditions:
        print("  %-40s %s bench, rows %s" % (condition["label"], condition["bench"], ", ".join(condition["rows"])))

    # Run the samples
    # A sample that fails is the summary's to count. parallel exits non-zero
    # only when a job could not record its outcome, which is the runner's
    # failure.
    start = time.monotonic()
    runs = args.samples * len(conditions)
    rc = run_parallel(args, pdk_root, runs)
    print("mc: %d runs ended after %.0f s, parallel exited %d" % (runs, time.monotonic() - start, rc), flush=True)

    # Summarize them, failed samples counted
    written = summary.main(["--work", args.work] + ["--no-plots"] * args.no_plots)
    if rc:
        print("mc: GNU parallel exited %d, see %s" % (rc, os.path.join(args.work, "joblog.txt")), file=sys.stderr)
        return 1
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="cmldiv2 Monte Carlo samples with plain ngspice and GNU parallel")
    parser.add_argument("--samples", type=int, required=True, help="samples at each condition, seeds 1 to N")
    parser.add_argument("--jobs", default=str(len(os.sched_getaffinity(0))),
                        help="parallel ngspice runs on each host, or a share of its cores such as 100%% (default: the cores)")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "merged", "%s.spice" % CELL),
                        help="the divider's netlist (default build/merged/cmldiv2.spice)")
    parser.add_argument("--parallel-args", default="", help="more options for GNU parallel, such as --sshloginfile FILE")
    parser.add_argument("--config", default=CONFIG, help="the sign-off configuration (default signoff/cmldiv2.toml)")
    parser.add_argument("--work", default=WORK, help="the run folder (default build/mc)")
    parser.add_argument("--no-plots", action="store_true", help="write no histograms")
    args = parser.parse_args(argv)
    args.command = " ".join(["benches/mc/runner.py"] + (sys.argv[1:] if argv is None else argv))
    if args.samples < 1:
        parser.error("--samples must be 1 or more")
    if not re.fullmatch(r"[1-9]\d*%?", args.jobs):
        parser.error("--jobs takes a count of 1 or more, or a percentage of the cores")
    try:
        return run(args)
    except (ValueError, RuntimeError, OSError) as error:
        # Flush the progress first, so that the error ends a merged log
        sys.stdout.flush()
        print("mc: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
