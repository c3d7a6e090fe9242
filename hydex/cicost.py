"""CPU cost of the last signoff run, read from the reports and command logs that signoff leaves."""

import dataclasses
import json
import math
import pathlib
import re
import sys
import tomllib

BUDGET_DECK_NS = 2000.0
UNIT_BENCH = "loop"
UNIT_CORNER = "tt_1v20_27C"
BUILD = pathlib.Path("build/signoff")  # signoff's paths are from the project's root


class CostError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Run:
    """One command bench run: in the main run when FAULT is None, else in that fault's rerun."""
    bench: str
    where: str  # corner, or corner and sample
    cpu_s: float
    fault: str = None
    config: str = ""


# READING

def printed(path, name):
    """The one value that a command log printed as 'NAME = number'."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise CostError(f"{path}: can't be read ({failure})") from None
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not values:
        raise CostError(f"{path}: the bench printed no {name}")
    if len(values) > 1:
        raise CostError(f"{path}: the bench printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise CostError(f"{path}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CostError(f"{path}: {name} = {values[0]} is not a CPU time")
    return value


def read_report(folder):
    """report.json of a whole signoff run in FOLDER, with its spec and faults checks."""
    path = pathlib.Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CostError(f"{path}: no report, so no signoff run to count") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as failure:
        raise CostError(f"{path}: can't be read ({failure})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CostError(f"{path}: holds no checks")
    for check in ("spec", "faults"):
        if check in report.get("not_run", []) or not isinstance(report["checks"].get(check), dict):
            raise CostError(f"{path}: the {check} check did not run, so this was not a whole run")
    return report


def bench_runs(spec_folder, fault=None, config=""):
    """Every command run under SPEC_FOLDER (spec/BENCH/CORNER/...), each with the cpu_s it printed.

    signoff writes each tool's command line beside its log as NAME.log.cmd, so a folder holding
    one is a run. A bench's own files and sub-folders have none.
    """
    spec_folder = pathlib.Path(spec_folder)
    runs = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        folders = sorted({command.parent for command in bench.rglob("*.log.cmd")})
        if not folders:
            raise CostError(f"{bench}: bench {bench.name} left no run")
        for folder in folders:
            runs.append(Run(bench.name, str(folder.relative_to(bench)), printed(folder / "command.log", "cpu_s"),
                            fault, config))
    return runs


def config_runs(folder, config=""):
    """Runs of one configuration's report folder: the main run's benches, then each fault's reruns."""
    folder = pathlib.Path(folder)
    report = read_report(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec}: missing, so no bench run to count")
    runs = bench_runs(spec, config=config)
    if not runs:
        raise CostError(f"{spec}: no bench ran")
    items = report["checks"]["faults"].get("items", [])
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not name:
            raise CostError(f"{folder / 'report.json'}: a fault item has no name")
        rerun = folder / "faults" / name / "run" / "spec"
        if not rerun.is_dir():
            raise CostError(f"{rerun}: fault {name} left no bench run to count")
        fault_runs = bench_runs(rerun, fault=name, config=config)
        if not fault_runs:
            raise CostError(f"{rerun}: fault {name} reran no bench")
        runs += fault_runs
    return runs


def deck_ns(folder):
    """CPU seconds of one nanosecond of the whole transistor deck at typical, from the loop bench's slice."""
    log = pathlib.Path(folder) / "spec" / UNIT_BENCH / UNIT_CORNER / "command.log"
    if not log.exists():
        raise CostError(f"{log}: missing, so the run has no loop slice to set the unit")
    slice_cpu, slice_ns = printed(log, "slice_cpu_s"), printed(log, "slice_ns")
    if slice_cpu <= 0 or slice_ns <= 0:
        raise CostError(f"{log}: a slice of {slice_cpu:g} s over {slice_ns:g} ns gives no unit")
    return slice_cpu / slice_ns, slice_cpu, slice_ns


def read_configuration(path, root="."):
    """Name and corner order of a signoff configuration, its includes read too from ROOT."""
    path = pathlib.Path(root) / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise CostError(f"{path}: can't be read ({failure})") from None
    corners = [corner["name"] for corner in data.get("corner", [])]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners += read_configuration(include, root)[1]
    return data.get("name", path.stem), corners


# TABLE

def label(run, configs):
    name = run.bench if run.fault is None else f"fault {run.fault}: {run.bench}"
    return f"{run.config}: {name}" if len(configs) > 1 else name


def table(runs, unit, corners=()):
    """Lines of the cost table: CPU seconds by bench and corner, each row's sum in seconds and
    deck-ns, then the unit, the total and the budget."""
    unit_s, slice_cpu, slice_ns = unit
    configs = {run.config for run in runs}
    seen = {run.where for run in runs}
    columns = [corner for corner in corners if corner in seen] + sorted(seen - set(corners))

    # main runs first, then each fault's reruns
    rows = {}
    for run in sorted(runs, key=lambda run: (run.config, run.fault is not None, run.fault or "")):
        cells = rows.setdefault(label(run, configs), {})
        if run.where in cells:
            raise CostError(f"{label(run, configs)} ran twice at {run.where}")
        cells[run.where] = run.cpu_s

    name_width = max([len("bench"), len("budget")] + [len(name) for name in rows])
    widths = [max(len(column), 8) for column in columns]

    def line(name, cells, cpu_s, deck):
        text = f"{name:<{name_width}}" + "".join(f"  {cell:>{width}}" for cell, width in zip(cells, widths))
        return text + f"  {cpu_s:>9}  {deck:>9}"

    lines = [line("bench", columns, "cpu_s", "deck-ns")]
    for name, cells in rows.items():
        total = sum(cells.values())
        lines.append(line(name, [f"{cells[column]:.1f}" if column in cells else "-" for column in columns],
                          f"{total:.1f}", f"{total / unit_s:.1f}"))
    total = sum(run.cpu_s for run in runs)
    empty = [""] * len(columns)
    lines += [
        f"one deck-ns is {unit_s:.3f} s of CPU: the {UNIT_BENCH} bench's slice at {UNIT_CORNER} took "
        f"{slice_cpu:g} s over {slice_ns:g} ns",
        line("total", empty, f"{total:.1f}", f"{total / unit_s:.1f}"),
        line("budget", empty, f"{BUDGET_DECK_NS * unit_s:.1f}", f"{BUDGET_DECK_NS:.1f}"),
    ]
    return lines


def main(argv):
    if not argv:
        print("usage: python3 -m hydex.cicost signoff/NAME.toml ...", file=sys.stderr)
        return 2
    try:
        runs, corners, unit = [], [], None
        for path in argv:
            name, config_corners = read_configuration(path)
            corners += [corner for corner in config_corners if corner not in corners]
            runs += config_runs(BUILD / name, name)
            if unit is None and (BUILD / name / "spec" / UNIT_BENCH).is_dir():
                unit = deck_ns(BUILD / name)
        if unit is None:
            raise CostError(f"no configuration ran the {UNIT_BENCH} bench, so the run has no deck-ns")
        lines = table(runs, unit, corners)
    except CostError as failure:
        print(f"ci-cost: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
