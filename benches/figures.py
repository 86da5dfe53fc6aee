import argparse
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"{NUMBER}|{NUMBER}\.\.{NUMBER}\(sigma {NUMBER}\)")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(.+)")
HEADER = ("bench", "figure", "where", "value", "unit", "limit")
LOGS = Path("build/figures")


class FigureError(Exception):
    pass


@dataclass
class Figure:
    bench: str
    name: str
    where: str
    value: str
    mismatch: bool


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"cannot read {path}: {error}")


def read_config(config):
    """Bench names and [[spec]] rows of a configuration and the files it includes."""
    benches, rows = [], []
    pending, seen = [Path(config)], set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        data = load(path)

        for bench in data.get("bench", []):
            if not isinstance(bench, dict) or not isinstance(bench.get("name"), str):
                raise FigureError(f"{path}: a [[bench]] has no name")
            benches.append(bench["name"])
        for row in data.get("spec", []):
            if not isinstance(row, dict) or not isinstance(row.get("figure"), str):
                raise FigureError(f"{path}: a [[spec]] row has no figure")
            rows.append(row)

        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]

    if not benches:
        raise FigureError(f"{config}: no [[bench]]")
    return benches, rows


def read_figures(bench, corner, text):
    """Figures from the printed lines of one signoff sim run."""
    figures = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith(("row ", "note:", "Not a sign-off.")):
            continue

        head, separator, body = line.partition(": ")
        words = head.split()
        if not separator or len(words) < 2 or words[0] != bench or words[1] != corner:
            raise FigureError(f"{bench}: line {number} is not a figure line of {bench} at {corner}: {line}")
        for item in body.split(", "):
            match = FIGURE.fullmatch(item)
            if not match or not VALUE.fullmatch(match[2]):
                raise FigureError(f"{bench}: line {number} holds '{item}', not a figure: {line}")
            figures.append(Figure(bench, match[1], " ".join(words[1:]), match[2], "mismatch" in words[2:]))

    if not figures:
        raise FigureError(f"{bench}: signoff sim printed no figure")
    return figures


def bound(row, key):
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"the [[spec]] row {row.get('name', '?')} has {key} = {value!r}")
    return f"{key} {value:g}"


def limit_text(row):
    parts = [bound(row, key) for key in ("min", "max") if key in row]
    if "statistic" in row:
        parts.append(str(row["statistic"]))
    if row.get("stretch"):
        parts.append("stretch")
    return ", ".join(parts) or "-"


def table_row(figure, rows):
    # a mismatch line takes the limits of rows with samples, any other line those of rows without
    named = [row for row in rows if row["figure"] == f"{figure.bench}.{figure.name}"]
    chosen = [row for row in named if ("samples" in row) == figure.mismatch] or named
    if not chosen:
        unit, limit = "-", "no row"
    elif len(chosen) == 1:
        unit, limit = chosen[0].get("unit", "-"), limit_text(chosen[0])
    else:
        unit = ", ".join(dict.fromkeys(row.get("unit", "-") for row in chosen))
        limit = "; ".join(f"{row.get('name', '?')} {limit_text(row)}" for row in chosen)
    return (figure.bench, figure.name, figure.where, figure.value, unit, limit)


def print_table(lines):
    widths = [max(len(line[column]) for line in [HEADER, *lines]) for column in range(len(HEADER))]
    for line in [HEADER, *lines]:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


def mismatch_bench(bench, rows):
    """True for a bench whose every row is a statistic of mismatch samples, such as the mc bench."""
    named = [row for row in rows if row["figure"].split(".")[0] == bench]
    return bool(named) and all("samples" in row for row in named)


def simulate(config, bench, corner, samples=True):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic"]
    if not samples:
        command += ["--samples", "0"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise FigureError(f"{bench}: cannot run signoff: {error}")

    log = LOGS / f"{bench}.txt"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise FigureError(f"{bench}: signoff sim exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="Prints every figure of every bench of a signoff configuration.")
    parser.add_argument("config", nargs="?", default="signoff/bandgap.toml")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    try:
        benches, rows = read_config(arguments.config)
    except FigureError as error:
        sys.exit(f"figures: {error}")

    # every bench runs, so that one failure does not hide the others
    LOGS.mkdir(parents=True, exist_ok=True)
    table, failures = [], []
    for bench in benches:
        start = time.monotonic()
        print(f"figures: signoff sim {bench} at {arguments.corner}", file=sys.stderr, flush=True)
        try:
            printed = simulate(arguments.config, bench, arguments.corner, mismatch_bench(bench, rows))
            figures = read_figures(bench, arguments.corner, printed)
            table += [table_row(figure, rows) for figure in figures]
        except FigureError as error:
            failures.append(str(error))
            continue
        count = f"{len(figures)} figure" + ("s" if len(figures) > 1 else "")
        print(f"figures: {bench} printed {count} in {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)

    print_table(table)
    for failure in failures:
        print(f"figures: {failure}", file=sys.stderr)
    if failures:
        sys.exit(f"figures: {len(failures)} of {len(benches)} benches failed")


if __name__ == "__main__":
    main()
