"""Figures of signoff sim runs, as a table with a column for each corner."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

# figures shown for each bench, in table order
FIGURES = {
    "tx": ["bit_errors", "vpp_mv", "width_ns", "fc_ghz", "energy_dbfj", "extinction_db",
           "line_psd_dbm_mhz", "band_low_ghz_estimate", "band_high_ghz_estimate"],
    "tx_short": ["bit_errors", "vpp_mv", "width_ns", "fc_ghz", "energy_dbfj", "extinction_db",
                 "line_psd_dbm_mhz"],
    "startup": ["margin"],
    "shaper": ["t_en_ns"],
    "resistors": ["rsil_ohm", "rppd_ohm", "rsil_over_rppd"],
    "long": ["bit_errors", "vpp_mv", "energy_dbfj", "line_psd_dbm_mhz", "band_low_ghz_estimate",
             "band_high_ghz_estimate", "energy_step_db"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?$")
SETTING = re.compile(rf"^(\w+)=({NUMBER})$")


class TableError(ValueError):
    pass


def parse_where(text):
    """Corner and settings of a run label such as 'ss_cold temp=85.0'."""
    words = text.split()
    if not words:
        raise TableError("empty run label")
    settings = {}
    for word in words[1:]:
        match = SETTING.match(word)
        if not match:
            raise TableError(f"unread setting {word!r} in run label {text!r}")
        settings[match.group(1)] = float(match.group(2))
    return words[0], settings


def parse_figures(text):
    """Figures of one summary line, each as (least, greatest)."""
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        match = VALUE.match(value)
        if not equals or not name.isidentifier() or not match:
            raise TableError(f"unread figure {item!r}")
        least = float(match.group(1))
        greatest = float(match.group(2)) if match.group(2) else least
        figures[name] = (least, greatest)
    return figures


def read_log(lines, benches):
    """Summary lines of the given benches, the runs that failed and the rows missed.

    A summary line reads 'BENCH LABEL: name=value, ...'. One that holds no
    figures is a run that failed, and its text is kept.
    """
    runs, failures, missed = {}, [], []
    for line in lines:
        if line.startswith("row ") and ", missed" in line:
            missed.append(line)
            continue
        bench, _, rest = line.partition(" ")
        if bench not in benches or ": " not in rest:
            continue
        label, _, text = rest.partition(": ")
        where = parse_where(label)
        try:
            figures = parse_figures(text)
        except TableError:
            failures.append(line)
            continue
        key = (bench, where[0], tuple(sorted(where[1].items())))
        if key in runs:
            raise TableError(f"two runs of {bench} at {label}")
        runs[key] = figures
    return runs, failures, missed


def cell(value):
    least, greatest = value
    return f"{least:g}" if least == greatest else f"{least:g} to {greatest:g}"


def table(runs, benches, columns):
    """Markdown table, a row for each figure and a column for each run label.

    Returns the lines and the figures that are missing.
    """
    keys = [parse_where(column) for column in columns]
    rows, missing = [], []
    for bench in benches:
        for name in FIGURES[bench]:
            cells = []
            for column, (corner, settings) in zip(columns, keys):
                figures = runs.get((bench, corner, tuple(sorted(settings.items()))))
                if figures is None or name not in figures:
                    missing.append(f"{bench}.{name} at {column}")
                    cells.append("missing")
                else:
                    cells.append(cell(figures[name]))
            rows.append([f"{bench}.{name}"] + cells)

    header = ["Figure"] + list(columns)
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]

    def line(row):
        return "| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |"

    lines = [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    return lines + [line(row) for row in rows], missing


def run(commands, log_path, cwd=None):
    """Runs each command, echoing and logging its output. Returns the lines, the failed commands and the times."""
    lines, failed, times = [], [], []
    with open(log_path, "w") as log:
        for command in commands:
            shown = " ".join(command)
            print(f"$ {shown}", flush=True)
            log.write(f"$ {shown}\n")
            start = time.monotonic()
            try:
                process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True)
            except OSError as error:
                failed.append(f"{shown} (cannot start: {error.strerror})")
                continue
            for text in process.stdout:
                print(text, end="", flush=True)
                log.write(text)
                lines.append(text.rstrip("\n"))
            status = process.wait()
            elapsed = time.monotonic() - start
            times.append((shown, elapsed))
            log.write(f"exit {status} after {elapsed:.0f} s\n")
            if status != 0:
                failed.append(f"{shown} (exit {status})")
    return lines, failed, times


def report(lines, failed, times, benches, columns, title):
    """Table and verdict lines, and whether everything ran and was met."""
    try:
        runs, failures, missed = read_log(lines, benches)
    except TableError as error:
        return [f"# {title}", "", f"The log cannot be read: {error}."], False
    body, missing = table(runs, benches, columns)

    text = [f"# {title}", ""] + body + [""]
    text += [f"Run time {elapsed:.0f} s: {command}" for command, elapsed in times]
    text.append("")
    text += [f"Run failed: {line}" for line in failures]
    text += [f"Command failed: {line}" for line in failed]
    text += [f"Figure missing: {name}" for name in missing]
    text += missed if missed else ["No row of the configuration was missed."]
    passed = not (failures or failed or missing or missed)
    text.append("All runs finished, every figure was read and no row was missed." if passed
                else "NOT MET: a run failed, a figure is missing or a row was missed.")
    return text, passed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", required=True, type=Path)
    parser.add_argument("--table", required=True, type=Path)
    parser.add_argument("--title", default="Figures")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--column", action="append", required=True,
                        help="run label, such as 'ss_cold temp=85'")
    parser.add_argument("command", nargs="+", help="signoff sim command, after --")
    options = parser.parse_args()

    benches = options.benches.split(",")
    unknown = [bench for bench in benches if bench not in FIGURES]
    if unknown:
        parser.error(f"no figures known for {', '.join(unknown)}")
    options.log.parent.mkdir(parents=True, exist_ok=True)
    lines, failed, times = run([options.command], options.log)
    text, passed = report(lines, failed, times, benches, options.column, options.title)
    options.table.write_text("\n".join(text) + "\n")
    print("\n" + "\n".join(text))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
