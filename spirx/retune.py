"""Search of the input match over the spread cases at every corner, on the extraction."""
import argparse
import csv
import itertools
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .transformer import TransformerError, parse_value

EXTRACTED = Path("build/extracted/spirx_core_merged.spice")
CONFIG = Path("signoff/spirx.toml")
OUT = Path("build/retune")
TABLE = Path("build/runs/retune.csv")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BENCHES = ("sparam", "spread")
RUN_TIMEOUT_S = 1800

# Each figure with its limit, and +1 where it must stay above, -1 where below. The margin in its
# own unit (dB or per cent) is what the search maximises, worst over corners.
LIMITS = {
    "s11_guard_max_db": (-10.0, -1),
    "s11_bandwidth_pct": (12.0, 1),
    "s12_drop_db": (12.0, 1),  # the aim at nominal, 2 dB above the row
    "s11_spread_max_db": (-10.0, -1),
    "s12_drop_spread_db": (10.0, 1),
    "s21_spread_db": (11.0, 1),  # the row; the buffer sets the rest of S21
}
MU_FIGURES = ("mu_min", "mu_spread_min")

# Cex and Ct are held at the drawing's values: signoff takes only an extraction that matches the
# schematic, so a copy of the extraction with another Cex is refused, and each step would need a
# redrawn core.


class RetuneError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    lg: float  # H
    cp: float  # F

    @property
    def name(self):
        return f"lg{self.lg * 1e9:.3f}_cp{self.cp * 1e12:.3f}"


# RUNS

def figures_of(output):
    """{(bench, corner): {figure: value}} from the printed lines of signoff sim."""
    found = {}
    for line in output.splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        # the run's own --at values follow the corner
        if not colon or len(words) < 2 or words[0] not in BENCHES or line.startswith("row "):
            continue
        figures = {}
        for item in rest.split(", "):
            name, equals, text = item.partition("=")
            if not equals:
                raise RetuneError(f"unparsed item {item!r} in {line!r}")
            try:
                figures[name.strip()] = float(text)
            except ValueError:
                raise RetuneError(f"{name.strip()} = {text} is not a number") from None
        found[(words[0], words[1])] = figures
    return found


def margins(found, corners=CORNERS):
    """Least margin of each limited figure over the corners; a figure missing at a corner fails."""
    merged = {}
    for corner in corners:
        figures = {}
        for bench in BENCHES:
            if (bench, corner) not in found:
                raise RetuneError(f"no {bench} figures at {corner}")
            figures.update(found[(bench, corner)])
        for name, (limit, sign) in LIMITS.items():
            if name not in figures or not math.isfinite(figures[name]):
                raise RetuneError(f"no {name} at {corner}")
            merged[name] = min(merged.get(name, math.inf), sign * (figures[name] - limit))
        for name in MU_FIGURES:
            if name not in figures:
                raise RetuneError(f"no {name} at {corner}")
            merged[name] = min(merged.get(name, math.inf), 10 * (figures[name] - 1))
    return merged


def run(candidate, out, config=CONFIG, corners=CORNERS, signoff="signoff"):
    folder = out / candidate.name
    folder.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", str(config), *BENCHES, "--corner", ",".join(corners), "--samples", "0", "-j", "1",
               "--at", f"lg={candidate.lg:.6g}", "--at", f"cp={candidate.cp:.6g}",
               "--out", str(folder / "signoff")]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RetuneError(f"{candidate.name}: signoff sim ran over {RUN_TIMEOUT_S} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    # signoff sim exits 1 where a row misses, which is what the search is for.
    if result.returncode not in (0, 1) or "Not a sign-off" not in result.stdout:
        raise RetuneError(f"{candidate.name}: signoff sim exited {result.returncode}, see {folder / 'run.log'}")
    return margins(figures_of(result.stdout), corners)


def score(found):
    """The least margin of the limited figures. mu is recorded beside it, since the buffer sets it."""
    return min(found[name] for name in LIMITS)


# SEARCH

def grid(centre, steps, step):
    return [centre * (1 + step * index) for index in range(-steps, steps + 1)]


def search(out, start, rounds, jobs, corners=CORNERS, runner=run):
    """Grid about the best so far, finer each round."""
    results = {}

    def evaluate(candidates):
        todo = [candidate for candidate in candidates if candidate not in results]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for candidate, found in zip(todo, pool.map(lambda c: runner(c, out, corners=corners), todo)):
                results[candidate] = found
                print(f"{candidate.name}: score {score(found):+.3f} " +
                      " ".join(f"{name}={margin:+.2f}" for name, margin in found.items()), flush=True)
        return max(candidates, key=lambda candidate: score(results[candidate]))

    best = evaluate([start])
    for round_number in range(rounds):
        step = 0.02 / (round_number + 1)
        best = evaluate([Candidate(lg, cp)
                         for lg, cp in itertools.product(grid(best.lg, 2, step), grid(best.cp, 2, 3 * step))])
    return best, results


def write_table(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(LIMITS) + list(MU_FIGURES)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["lg_nh", "cp_pf", "score"] + [f"{name}_margin" for name in names])
        for candidate, found in sorted(results.items(), key=lambda item: -score(item[1])):
            writer.writerow([f"{candidate.lg * 1e9:.4f}", f"{candidate.cp * 1e12:.4f}", f"{score(found):.3f}"]
                            + [f"{found[name]:.3f}" for name in names])


def spice_value(text):
    try:
        return parse_value(text)
    except TransformerError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lg", type=spice_value, required=True, help="starting Lg (9.9n)")
    parser.add_argument("--cp", type=spice_value, required=True, help="starting Cp (1.3p)")
    parser.add_argument("--rounds", type=int, default=2)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    if not EXTRACTED.is_file():
        parser.error(f"{EXTRACTED}: missing, run make extracted")
    try:
        best, results = search(args.out, Candidate(args.lg, args.cp), args.rounds, args.jobs)
    except RetuneError as error:
        print(f"retune: {error}", file=sys.stderr)
        return 1
    write_table(results, args.table)
    print(f"best: Lg {best.lg * 1e9:.3f} nH, Cp {best.cp * 1e12:.3f} pF, "
          f"score {score(results[best]):+.3f} ({len(results)} candidates, table in {args.table})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
