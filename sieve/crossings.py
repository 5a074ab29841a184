"""Table of the crossing-corner runs, as reStructuredText, from the folders that crossings/run.sh leaves."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROW_LINE = re.compile(r"row (\w[\w.+-]*), ([\w ]+?): (.*)")
STARTED = re.compile(r"started (\d{4}-\d\d-\d\d \d\d:\d\d) UTC")
UNITS = {"vdd": "V", "temp": "C"}


class ConfigError(Exception):
    pass


def configuration(path):
    """Corners of the file itself, corners of its includes, and every row of both, in order."""
    with open(path, "rb") as stream:
        entries = tomllib.load(stream)
    signed, rows = [], []
    included = entries.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        own, inherited, more = configuration(name)
        signed += inherited + own
        rows += more
    return entries.get("corner", []), signed, rows + entries.get("spec", [])


def bench_of(row):
    return row["figure"].split(".")[0]


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    if row.get("at"):
        text += " at " + ", ".join(f"{value:g} {UNITS[name]}" if name in UNITS else f"{name} = {value}"
                                   for name, value in row["at"].items())
    return text


def outcome(folder, bench, corner):
    """Row name to (value or None, status) and the netlist kinds, the start time, and a fault of the whole run."""
    log = folder / corner / f"{bench}.log"
    if not log.is_file():
        return {}, set(), None, "not run"
    text = log.read_text(errors="replace")
    started = STARTED.search(text)
    started = started and started.group(1)
    code = folder / corner / f"{bench}.rc"
    if not code.is_file():
        return {}, set(), started, "unfinished"

    values, netlists = {}, set()
    table = folder / corner / bench / "spec" / "values.csv"
    if table.is_file():
        with open(table, newline="") as stream:
            for entry in csv.DictReader(stream):
                values.setdefault(entry["row"], float(entry["value"]))
                netlists.add(entry["netlist"])

    found = {}
    for line in text.splitlines():
        if match := ROW_LINE.fullmatch(line.strip()):
            name, status, detail = match.groups()
            found[name] = (values.get(name), status if name in values else f"{status} ({detail})")
    if found:
        return found, netlists, started, None
    last = [line.strip() for line in text.splitlines() if line.strip()][-1:]
    return {}, netlists, started, f"failed with exit {code.read_text().strip()}: " + (last[0] if last else "empty log")


def cell(result):
    value, status = result
    if value is None:
        return status
    word = status.split()[0]
    return f"{value:.4g} {word}" if word == "met" else f"**{value:.4g} {word}**"


def miss(result, row):
    value, status = result
    if value is None:
        return status
    return f"{value:.4g} {row.get('unit', '')}".rstrip() + f", {status.split()[0]} (limit {limit(row)})"


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for words in [header, *lines]:
        out += [f"   * - {words[0]}"] + [f"     - {word}" for word in words[1:]]
    return out + [""]


def document(folder, config, benches):
    corners, signed, rows = configuration(config)
    if not corners:
        raise ConfigError(f"{config} defines no corner of its own")
    names = [corner["name"] for corner in corners]
    if unknown := [bench for bench in benches if not any(bench_of(row) == bench for row in rows)]:
        raise ConfigError(f"no row of {config} reads the bench {', '.join(unknown)}")

    # every run of every bench
    results, netlists, dates, faults, broken = {}, set(), [], [], set()
    for bench in benches:
        for name in names:
            found, kinds, started, fault = outcome(folder, bench, name)
            netlists |= kinds
            dates += [started] if started else []
            if fault:
                faults.append(f"{bench} at {name}: {fault}")
                broken.add((bench, name))
            for row in rows:
                if bench_of(row) == bench:
                    results[row["name"], name] = found.get(row["name"], (None, fault or "no figure"))
    ran = [row for bench in benches for row in rows if bench_of(row) == bench]
    left = list(dict.fromkeys(bench_of(row) for row in rows if row not in ran))
    missed = [f"{row['name']} at {name}: {miss(results[row['name'], name], row)}" for row in ran for name in names
              if not results[row["name"], name][1].startswith("met") and (bench_of(row), name) not in broken]

    # design and conditions
    locked = [corner["name"] for corner in signed]
    locked = ", ".join(locked[:-1]) + f" and {locked[-1]}" if len(locked) > 1 else "".join(locked)
    source = ("the schematic netlists of the cells" if netlists <= {"schematic", "configured"}
              else "netlists of these kinds: " + ", ".join(sorted(netlists)))
    out = ["Crossing corners", "================", "",
           f"The channel is signed off at {locked}. The specification's ranges also allow corners that cross "
           "those: slow transistors when cold with typical passives, fast transistors when hot at the lowest "
           "supply, and each transistor extreme against the opposite passives. Each block's shortest testbench "
           "is run once at each of these crossings, outside CI.", ""]
    out += list_table(["Corner", "Process", "Temperature", "Supply", "Resistors and capacitors"],
                      [[corner["name"], corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V",
                        corner.get("res", "typical")] for corner in corners])

    # results
    span = f"from {min(dates)} to {max(dates)} UTC" if dates else "at no recorded time"
    out += ["Results", "-------", "",
            f"The figures come from ``crossings/run.sh`` (``make crossings``), whose runs started {span}. It runs "
            f"``signoff sim`` on the configuration ``{config}``, which takes every testbench and row of the "
            "channel's sign-off configuration and adds the corners above. Every figure is from "
            f"{source}, and signoff judges it against the limit of its row. A figure in bold misses that limit. "
            "A row that the sign-off holds at fewer corners names them in brackets, and is judged here all the "
            "same.", ""]
    out += list_table(["Testbench", "Row", "Limit", *names],
                      [[bench_of(row), row["name"] + (f" ({', '.join(row['corners'])})" if row.get("corners") else ""),
                        limit(row), *[cell(results[row["name"], name]) for name in names]] for row in ran])

    # misses
    out += ["Misses and failed runs", "----------------------", ""]
    if missed or faults:
        out += [f"- {line}" for line in missed + faults]
    else:
        out.append("Every row was met at every crossing corner, and every run finished.")
    out.append("")
    if left:
        out += [f"The rows of the testbenches {', '.join(left)} are not run at the crossings.", ""]

    # causes, written by hand beside the configuration
    notes = Path(config).parent / "notes.rst"
    if notes.is_file():
        out += [notes.read_text().rstrip(), ""]
    return "\n".join(out), bool(missed or faults)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m sieve.crossings RUN_FOLDER CONFIG BENCH...", file=sys.stderr)
        return 2
    try:
        text, failing = document(Path(argv[0]), argv[1], argv[2:])
    except (OSError, KeyError, ConfigError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text)
    return int(failing)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
