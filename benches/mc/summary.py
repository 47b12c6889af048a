# cmldiv2 Monte Carlo summary

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
WORK = os.path.join(ROOT, "build", "mc")
MANIFEST = "manifest.json"

# Locked division rule
RATIO_MIN = 1.99
RATIO_MAX = 2.01

# Figures that post.tcl prints for each bench, and their failing values
FIGURES = {"mc": ["ratio", "swing_mvpp"], "iq": ["err_deg"]}
FAILING = {"ratio": 0.0, "swing_mvpp": 0.0, "err_deg": 999.0}

# Lines of post.tcl
FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Lines of an ngspice log that void its run, as signoff reads them
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such command|"
                        r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                        r"^Too (few|many) parameters for subcircuit")

CSV_COLUMNS = ["condition", "bench", "corner", "temp_c", "fin_ghz", "rows", "samples", "failed", "divides",
               "swing_least_mvpp", "swing_least_sample", "swing_mean_mvpp", "swing_sigma_mvpp",
               "err_mean_deg", "err_sigma_deg", "err_3sigma_deg", "err_least_deg", "err_least_sample",
               "err_greatest_deg", "err_greatest_sample", "measured", "commit", "netlist"]


def read_text(path):
    with open(path, errors="replace") as f:
        return f.read()


class SampleFailed(Exception):
    pass


def read_status(folder, name):
    """Return the exit code a sample recorded in name, or raise a failure."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise SampleFailed("no %s" % name)
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise SampleFailed("garbled %s: '%s'" % (name, text[:80]))
    return int(text)


def read_post(text, bench):
    """Read post.tcl's output, return {figure: (value, note)}."""
    figures = FIGURES[bench]
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) != 2 * len(figures):
        raise SampleFailed("post.out holds %d lines, expected %d" % (len(lines), 2 * len(figures)))
    found = {}
    for i, name in enumerate(figures):
        figure_line, note_line = lines[2 * i], lines[2 * i + 1]
        match = FIGURE_LINE.match(figure_line)
        if not match or match.group(1) != name or not NUMBER.match(match.group(2)):
            raise SampleFailed("garbled line %d of post.out: '%s', expected %s = NUMBER"
                               % (2 * i + 1, figure_line[:80], name))
        if not note_line.startswith(bench + ": "):
            raise SampleFailed("garbled line %d of post.out: '%s', expected '%s: ...'"
                               % (2 * i + 2, note_line[:80], bench))
        value = float(match.group(2))
        if not math.isfinite(value):
            raise SampleFailed("%s = %s is not a finite number" % (name, match.group(2)))
        found[name] = (value, note_line[len(bench) + 2:])
    return found


def read_sample(folder, bench):
    """Judge one sample's folder, return its figures, or its failure as reason."""
    result = {name: None for name in FIGURES[bench]}
    result["reason"] = None
    try:
        if not os.path.isdir(folder):
            raise SampleFailed("no run folder")

        # Require a whole ngspice run
        status = read_status(folder, "run.status")
        log = os.path.join(folder, "run.log")
        if not os.path.isfile(log):
            raise SampleFailed("no run.log")
        if status:
            raise SampleFailed("ngspice exited %d" % status)
        errors = [line.strip() for line in read_text(log).split("\n") if ERROR_LINE.search(line)]
        if errors:
            raise SampleFailed("ngspice: %s" % errors[0][:120])

        # Read the figures
        status = read_status(folder, "post.status")
        post = os.path.join(folder, "post.out")
        if not os.path.isfile(post):
            raise SampleFailed("no post.out")
        if status:
            raise SampleFailed("post.tcl exited %d" % status)
        found = read_post(read_text(post), bench)
        for name, (value, note) in found.items():
            if note.startswith("no figure"):
                raise SampleFailed("%s: %s" % (name, note[:160]))
            result[name] = value
    except SampleFailed as failure:
        result = {name: None for name in FIGURES[bench]}
        result["reason"] = str(failure)
    return result


def divides(ratio):
    """Say whether a measured ratio holds the locked rule."""
    return ratio is not None and RATIO_MIN <= ratio <= RATIO_MAX


def extreme(samples, name, pick):
    """Return the least or greatest figure and its sample, a failed sample taking post.tcl's failing value.

    Ties go to the first sample.
    """
    found = None
    for sample in samples:
        value = sample[name] if sample["reason"] is None else FAILING[name]
        if found is None or pick(value, found[0]):
            found = (value, sample["sample"])
    return found


def spread(values):
    """Return the mean and sigma (n - 1) of values, None where too few."""
    mean = statistics.fmean(values) if values else None
    sigma = statistics.stdev(values) if len(values) >= 2 else None
    return mean, sigma


def summarize(condition, samples):
    """Return the figures of one condition from its samples."""
    bench = condition["bench"]
    measured = [sample for sample in samples if sample["reason"] is None]
    result = {"samples": len(samples), "failed": len(samples) - len(measured), "measured": len(measured)}
    if bench == "mc":
        result["divides"] = sum(divides(sample["ratio"]) for sample in measured)
        result["swing_least"] = extreme(samples, "swing_mvpp", lambda a, b: a < b)
        result["swing_mean"], result["swing_sigma"] = spread([sample["swing_mvpp"] for sample in measured])
    if bench == "iq":
        result["err_mean"], result["err_sigma"] = spread([sample["err_deg"] for sample in measured])
        result["err_least"] = extreme(samples, "err_deg", lambda a, b: a < b)
        result["err_greatest"] = extreme(samples, "err_deg", lambda a, b: a > b)
    return result


def read_manifest(work):
    path = os.path.join(work, MANIFEST)
    if not os.path.isfile(path):
        raise ValueError("no %s, run make mc first" % path)
    try:
        with open(path) as f:
            manifest = json.load(f)
        for key in ("commit", "samples", "netlist", "netlist_sha256", "command", "conditions"):
            manifest[key]
        for condition in manifest["conditions"]:
            for key in ("name", "label", "bench", "corner", "temp", "fin", "rows", "limits"):
                condition[key]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError("%s is garbled: %s" % (path, error))
    if not isinstance(manifest["samples"], int) or manifest["samples"] < 1:
        raise ValueError("%s gives %r samples" % (path, manifest["samples"]))
    for condition in manifest["conditions"]:
        if condition["bench"] not in FIGURES:
            raise ValueError("%s names bench %s, which the summary cannot read" % (path, condition["bench"]))
    return manifest


def read_all(work, manifest):
    """Judge every sample of every condition, those that never ran included."""
    results = []
    for condition in manifest["conditions"]:
        samples = []
        for seed in range(1, manifest["samples"] + 1):
            sample = read_sample(os.path.join(work, condition["name"], "sample_%d" % seed), condition["bench"])
            sample["sample"] = seed
            samples.append(sample)
        results.append((condition, samples, summarize(condition, samples)))
    return results


def fmt(value, digits=1):
    return "" if value is None else "%.*f" % (digits, value)


def csv_row(condition, figures, manifest):
    row = {"condition": condition["name"], "bench": condition["bench"], "corner": condition["corner"],
           "temp_c": "%g" % condition["temp"], "fin_ghz": "%g" % (condition["fin"] / 1e9),
           "rows": " ".join(condition["rows"]), "samples": figures["samples"], "failed": figures["failed"],
           "measured": figures["measured"], "commit": manifest["commit"],
           "netlist": "%s sha256 %s" % (manifest["netlist"], manifest["netlist_sha256"])}
    if "divides" in figures:
        row.update({"divides": figures["divides"], "swing_least_mvpp": fmt(figures["swing_least"][0]),
                    "swing_least_sample": figures["swing_least"][1], "swing_mean_mvpp": fmt(figures["swing_mean"]),
                    "swing_sigma_mvpp": fmt(figures["swing_sigma"])})
    if "err_mean" in figures:
        sigma = figures["err_sigma"]
        row.update({"err_mean_deg": fmt(figures["err_mean"], 2), "err_sigma_deg": fmt(sigma, 2),
                    "err_3sigma_deg": fmt(None if sigma is None else 3 * sigma, 2),
                    "err_least_deg": fmt(figures["err_least"][0], 2), "err_least_sample": figures["err_least"][1],
                    "err_greatest_deg": fmt(figures["err_greatest"][0], 2),
                    "err_greatest_sample": figures["err_greatest"][1]})
    return row


def write_csv(path, results, manifest):
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, CSV_COLUMNS, restval="")
        writer.writeheader()
        for condition, samples, figures in results:
            writer.writerow(csv_row(condition, figures, manifest))


def write_samples(path, results):
    """Write every sample's figures or failure."""
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["condition", "sample", "ratio", "swing_mvpp", "err_deg", "failed"])
        for condition, samples, figures in results:
            for sample in samples:
                writer.writerow([condition["name"], sample["sample"],
                                 "" if sample.get("ratio") is None else "%.4f" % sample["ratio"],
                                 fmt(sample.get("swing_mvpp")), fmt(sample.get("err_deg"), 2),
                                 sample["reason"] or ""])


def picture_name(condition):
    figure = {"mc": "swing", "iq": "error"}[condition["bench"]]
    return "%s_%s.png" % (figure, condition["name"])


def fmt_extreme(found, unit, digits=1):
    return "%s %s (sample %d)" % (fmt(found[0], digits), unit, found[1])


def markdown(results, manifest, plots):
    """Return the summary as Markdown."""
    n = manifest["samples"]
    lines = ["# cmldiv2 Monte Carlo", "",
             "Commit %s, %d samples at each condition (seeds 1 to %d), netlist %s (sha256 %s), made by "
             "`%s`." % (manifest["commit"], n, n, manifest["netlist"], manifest["netlist_sha256"], manifest["command"]),
             "",
             "A sample divides when its ratio lies within %g to %g. A sample fails when its run or its "
             "measurement gives no figure. It counts among the samples, never among those that divide, and it "
             "enters the least swing as 0 mVpp and the range of the I/Q error as 999 degrees, post.tcl's failing "
             "values. The means and sigmas cover the measured samples." % (RATIO_MIN, RATIO_MAX), ""]

    # Division and swing
    mc = [(c, s, f) for c, s, f in results if c["bench"] == "mc"]
    if mc:
        lines += ["## Division and swing", "",
                  "| condition | rows | samples | failed | divide | least swing | mean swing | sigma |",
                  "|---|---|---|---|---|---|---|---|"]
        for condition, samples, figures in mc:
            lines.append("| %s | %s | %d | %d | %d | %s | %s | %s |" % (
                condition["label"], ", ".join(condition["rows"]), figures["samples"], figures["failed"],
                figures["divides"], fmt_extreme(figures["swing_least"], "mVpp"),
                fmt(figures["swing_mean"]) + " mVpp" * (figures["swing_mean"] is not None),
                fmt(figures["swing_sigma"]) + " mVpp" * (figures["swing_sigma"] is not None)))
        lines.append("")

    # I/Q phase error
    iq = [(c, s, f) for c, s, f in results if c["bench"] == "iq"]
    if iq:
        lines += ["## I/Q phase error", "",
                  "| condition | rows | samples | failed | mean | sigma | 3 sigma | range |",
                  "|---|---|---|---|---|---|---|---|"]
        for condition, samples, figures in iq:
            sigma = figures["err_sigma"]
            lines.append("| %s | %s | %d | %d | %s | %s | %s | %s to %s |" % (
                condition["label"], ", ".join(condition["rows"]), figures["samples"], figures["failed"],
                fmt(figures["err_mean"], 2) + " deg" * (figures["err_mean"] is not None),
                fmt(sigma, 2) + " deg" * (sigma is not None),
                "" if sigma is None else "%.2f deg" % (3 * sigma),
                fmt_extreme(figures["err_least"], "deg", 2), fmt_extreme(figures["err_greatest"], "deg", 2)))
        lines.append("")

    # Failed samples
    failures = [(condition, sample) for condition, samples, figures in results for sample in samples
                if sample["reason"]]
    lines += ["## Failed samples", ""]
    if failures:
        lines += ["| condition | sample | failure |", "|---|---|---|"]
        lines += ["| %s | %d | %s |" % (condition["label"], sample["sample"], sample["reason"].replace("|", "/"))
                  for condition, sample in failures]
    else:
        lines.append("None.")
    lines.append("")

    # Histograms
    if plots:
        lines += ["## Histograms", ""]
        lines += ["![%s](%s)" % (condition["label"], picture_name(condition)) for condition, samples, figures in results]
        lines.append("")
    return "\n".join(lines)


def draw(results, manifest, work, pyplot):
    """Draw a small histogram of each condition's swing or I/Q error."""
    for condition, samples, figures in results:
        name = {"mc": "swing_mvpp", "iq": "err_deg"}[condition["bench"]]
        values = [sample[name] for sample in samples if sample["reason"] is None]
        figure, axes = pyplot.subplots(figsize=(4.0, 2.8), dpi=100)
        if values:
            axes.hist(values, bins="auto", color="0.55", edgecolor="0.2", linewidth=0.5)

        # Mark the limits of the rows on this figure
        for limit in condition["limits"]:
            if limit["figure"] == name:
                for key in ("min", "max"):
                    if key in limit:
                        axes.axvline(limit[key], color="0.2", linestyle="--", linewidth=1)
        unit = {"swing_mvpp": "swing (mVpp)", "err_deg": "I/Q phase error (degrees)"}[name]
        axes.set_xlabel(unit, fontsize=8)
        axes.set_ylabel("samples", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.yaxis.set_major_locator(pyplot.MaxNLocator(integer=True))
        title = "%s, %d samples" % (condition["label"], len(samples))
        if figures["failed"]:
            title += ", %d failed" % figures["failed"]
        axes.set_title("%s\ncommit %s" % (title, manifest["commit"]), fontsize=8)
        figure.tight_layout()
        path = os.path.join(work, picture_name(condition))
        figure.savefig(path)
        pyplot.close(figure)
        print("wrote " + os.path.relpath(path))


def require_pyplot():
    """Return matplotlib's pyplot, or fail naming the venv."""
    # Import matplotlib here, since the tests read samples without the plot
    # venv.
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise ValueError("no matplotlib: run under build/plot-venv/bin/python, or give --no-plots")
    return pyplot


def main(argv=None):
    parser = argparse.ArgumentParser(description="summary of the cmldiv2 Monte Carlo samples")
    parser.add_argument("--work", default=WORK, help="the run folder (default build/mc)")
    parser.add_argument("--no-plots", action="store_true", help="draw no histograms")
    args = parser.parse_args(argv)
    try:
        pyplot = None if args.no_plots else require_pyplot()

        # Read and summarize every sample
        manifest = read_manifest(args.work)
        results = read_all(args.work, manifest)

        # Write the tables, the pictures and the summary
        write_csv(os.path.join(args.work, "summary.csv"), results, manifest)
        write_samples(os.path.join(args.work, "samples.csv"), results)
        if pyplot:
            draw(results, manifest, args.work, pyplot)
        text = markdown(results, manifest, pyplot is not None)
        with open(os.path.join(args.work, "summary.md"), "w") as f:
            f.write(text)
        print(text)
        print("wrote %s, %s, %s" % tuple(os.path.relpath(os.path.join(args.work, name))
                                         for name in ("summary.csv", "samples.csv", "summary.md")))
    except (ValueError, OSError) as error:
        # Flush the progress first, so that the error ends a merged log
        sys.stdout.flush()
        print("mc summary: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
