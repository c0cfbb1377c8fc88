"""S12 drop of the extracted core with each group of its wiring capacitance removed."""

import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .merge import NetlistError, value

EXTRACTED = Path("build/extracted/spirx_core_merged.spice")
CONFIG = Path("signoff/spirx.toml")
OUT = Path("build/wiring_groups")
TABLE = Path("build/runs/wiring_groups.rst")
BENCH = "sparam"
FIGURES = ("s12_drop_db", "s21_db", "s11_max_db", "s12_max_db")
RUN_TIMEOUT_S = 900

GROUNDS = ("vss", "vss_stage", "vss_buf")
SUPPLIES = ("vdd", "vdd_stage")
# The decap's gate sits on vdd through its 8 ohm damping resistor, so it counts as a supply. Its
# 1.1 pF to vss lies across the decap's own 43 pF.
DECAP_GATE = "xdecap_damp"
STAGE_NETS = ("rfin", "gate", "source", "drain")
PAIR_FLOOR_FF = 1.0
ROLE_ORDER = ("signal", "supply", "ground")  # how a pair's nets are named


class WiringError(RuntimeError):
    pass


@dataclass(frozen=True)
class Capacitor:
    line: int
    nets: tuple
    farads: float


@dataclass(frozen=True)
class Group:
    name: str
    nets: str
    lines: frozenset
    femtofarads: float
    pair: bool = False


# NETLIST

def parse(text):
    """The wiring capacitors of a merged extraction, and the role of each net they touch."""
    capacitors, connected = [], set()
    subcircuit = False
    for index, line in enumerate(text.splitlines()):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"line {index + 1}"
        if fields[0].startswith("+"):
            raise WiringError(f"{where}: continuation lines are not read")
        head = fields[0].lower()
        if head == ".subckt":
            subcircuit = True
            connected.update(fields[2:])
        elif head[0] == "x":
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
            connected.update(terminals)
        elif head[0] == "c":
            if len(fields) != 4:
                raise WiringError(f"{where}: expected NAME NET NET VALUE, got {line.strip()!r}")
            try:
                farads = value(fields[3])
            except NetlistError as error:
                raise WiringError(f"{where}: {error}") from None
            if not math.isfinite(farads) or farads < 0:
                raise WiringError(f"{where}: {fields[3]} is not a capacitance")
            capacitors.append(Capacitor(index, tuple(sorted(fields[1:3])), farads))
    if not subcircuit:
        raise WiringError("no .subckt line")
    if not capacitors:
        raise WiringError("no wiring capacitance")
    nets = {net for capacitor in capacitors for net in capacitor.nets}
    return capacitors, {net: role(net, connected) for net in nets}


def role(net, connected):
    if net in GROUNDS:
        return "ground"
    if net in SUPPLIES or net == DECAP_GATE:
        return "supply"
    return "signal" if net in connected else "floating"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: missing")
    text = path.read_text()
    try:
        return (text, *parse(text))
    except WiringError as error:
        raise WiringError(f"{path}: {error}") from None


# GROUPS

def groups(capacitors, roles):
    """Aggregate groups first, then every pair of nets of 1 fF or more that touches no floating metal."""
    def of(*kinds):
        return lambda capacitor: sorted(roles[net] for net in capacitor.nets) == sorted(kinds)

    def to(rail):
        return lambda capacitor: rail in capacitor.nets and any(roles[net] == "signal" for net in capacitor.nets)

    # Every capacitor at once is no group, because signoff refuses an extraction that holds under
    # half of Magic's capacitance and the ground and supply wiring alone is more than half.
    aggregates = [
        ("signal_wiring", "every wire of a signal net or of floating metal",
         lambda capacitor: any(roles[net] in ("signal", "floating") for net in capacitor.nets)),
        ("stage_nets", "every wire of " + ", ".join(STAGE_NETS),
         lambda capacitor: any(net in STAGE_NETS for net in capacitor.nets)),
    ]
    aggregates += [(f"signals_to_{rail}", f"signal nets to {rail}", to(rail)) for rail in GROUNDS + SUPPLIES]
    aggregates += [
        ("signal_to_signal", "signal net to signal net", of("signal", "signal")),
        ("floating_metal", "every wire of floating metal",
         lambda capacitor: any(roles[net] == "floating" for net in capacitor.nets)),
        ("ground_to_ground", "between " + ", ".join(GROUNDS), of("ground", "ground")),
        ("supply_wiring", "supply to ground or supply",
         lambda capacitor: of("supply", "ground")(capacitor) or of("supply", "supply")(capacitor)),
    ]

    found = []
    for name, nets, selects in aggregates:
        members = [capacitor for capacitor in capacitors if selects(capacitor)]
        if members:
            found.append(group(name, nets, members))

    pairs = {}
    for capacitor in capacitors:
        if "floating" not in (roles[net] for net in capacitor.nets):
            pairs.setdefault(capacitor.nets, []).append(capacitor)
    for nets, members in sorted(pairs.items(), key=lambda item: -sum(member.farads for member in item[1])):
        if sum(member.farads for member in members) * 1e15 >= PAIR_FLOOR_FF:
            nets = sorted(nets, key=lambda net: (ROLE_ORDER.index(roles[net]), net))
            found.append(group("-".join(nets), " to ".join(nets), members, pair=True))
    return found


def group(name, nets, members, pair=False):
    femtofarads = sum(member.farads for member in members) * 1e15
    return Group(name, nets, frozenset(member.line for member in members), femtofarads, pair)


def without(text, group):
    """The netlist without the group's capacitors, every other line exactly as it was."""
    return "".join(line for index, line in enumerate(text.splitlines(keepends=True)) if index not in group.lines)


# RUNS

def figures_of(output, corner):
    """The figures on the bench's printed line; a run that printed no figure fails, never reads as zero."""
    prefix = f"{BENCH} {corner}: "
    printed = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(printed) != 1:
        raise WiringError(f"{len(printed)} lines begin with {prefix.strip()!r}, expected one")
    figures = {}
    for item in printed[0].split(", "):
        name, equals, text = item.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(text)
            except ValueError:
                raise WiringError(f"{name.strip()} = {text} is not a number") from None
    for name in FIGURES:
        if name not in figures or not math.isfinite(figures[name]):
            raise WiringError(f"the run printed no {name}: {printed[0]}")
    return {name: figures[name] for name in FIGURES}


def run(name, netlist, out, config=CONFIG, corner="tt", signoff="signoff"):
    folder = out / "runs" / name
    command = [signoff, "sim", str(config), BENCH, "--corner", corner, "--samples", "0",
               "-D", f"extracted={netlist}", "--out", str(folder)]
    log = out / "runs" / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WiringError(f"{name}: signoff sim ran over {RUN_TIMEOUT_S} s") from None
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    # signoff sim exits 1 where a row misses, which the S12 drop does on the base design.
    if result.returncode not in (0, 1):
        raise WiringError(f"{name}: signoff sim exited {result.returncode}, see {log}")
    try:
        return figures_of(result.stdout, corner)
    except WiringError as error:
        raise WiringError(f"{name}: {error} (see {log})") from None


# TABLE

COLUMNS = ("group", "nets", "capacitors", "capacitance_ff", "s12_drop_db", "drop_change_db", "s21_db", "s11_max_db", "s12_max_db")
HEADINGS = ("Group", "Nets", "Capacitors", "Capacitance (fF)", "S12 drop (dB)", "Change (dB)", "S21 (dB)", "S11 max (dB)", "S12 max (dB)")


def rows(results):
    """The base first, then the aggregates in order, then the pairs by the size of their change."""
    base = results["base"][1]
    head, pairs = [], []
    for name, (found, figures) in results.items():
        cells = {"group": name, "nets": found.nets if found else "nothing removed",
                 "capacitors": len(found.lines) if found else 0, "capacitance_ff": found.femtofarads if found else 0.0}
        if figures:
            cells.update(figures)
            if base:
                cells["drop_change_db"] = figures["s12_drop_db"] - base["s12_drop_db"]
        (pairs if found and found.pair else head).append(cells)
    pairs.sort(key=lambda cells: -abs(cells.get("drop_change_db", math.inf)))
    return head + pairs


def text_of(cells, column):
    if column not in cells:
        return "no value"
    item = cells[column]
    if isinstance(item, float):
        return f"{item:+.2f}" if column == "drop_change_db" else f"{item:.2f}"
    return str(item)


def markdown(table):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    lines += ["| " + " | ".join(text_of(cells, column) for column in COLUMNS) + " |" for cells in table]
    return "\n".join(lines) + "\n"


def list_table(table, made_by):
    lines = [f".. Generated by make wiring-groups (python3 -m spirx.wiring_groups) from {made_by}.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADINGS] + [[text_of(row, column) for column in COLUMNS] for row in table]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def write_csv(table, path):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for cells in table:
            writer.writerow([f"{cells[column]:.6g}" if isinstance(cells.get(column), float) else cells.get(column, "")
                             for column in COLUMNS])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", nargs="?", type=Path, default=EXTRACTED)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--table", type=Path, default=TABLE, help="list-table; the CSV goes beside it")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    try:
        text, capacitors, roles = read(args.extracted)
    except WiringError as error:
        print(f"wiring_groups: {error}", file=sys.stderr)
        return 1

    found = groups(capacitors, roles)
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = [("base", None, args.extracted)]
    for each in found:
        copy = args.out / f"{each.name}.spice"
        copy.write_text(without(text, each))
        jobs.append((each.name, each, copy))
    print(f"wiring_groups: {len(capacitors)} capacitors, {sum(c.farads for c in capacitors) * 1e15:.0f} fF, "
          f"{len(found)} groups, {args.jobs} runs at a time")

    def attempt(job):
        name, each, netlist = job
        try:
            figures = run(name, netlist, args.out, args.config, args.corner, args.signoff)
            print(f"wiring_groups: {name} S12 drop {figures['s12_drop_db']:.2f} dB", flush=True)
            return name, (each, figures), None
        except WiringError as error:
            print(f"wiring_groups: {error}", file=sys.stderr, flush=True)
            return name, (each, None), str(error)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(attempt, jobs))
    results = {name: result for name, result, _ in outcomes}
    failures = [error for _, _, error in outcomes if error]

    table = rows(results)
    made_by = (f"signoff sim {args.config} {BENCH} --corner {args.corner} --samples 0 on copies of "
               f"{args.extracted} (extracted core) with each group's capacitors removed")
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(list_table(table, made_by))
    write_csv(table, args.table.with_suffix(".csv"))
    print()
    print(markdown(table), end="")
    print(f"\nwiring_groups: {args.table} and {args.table.with_suffix('.csv')}")
    if failures:
        print(f"wiring_groups: {len(failures)} of {len(jobs)} runs gave no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
