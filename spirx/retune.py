"""Search of the match and the tank's and buffer's drawn values over the spread cases at every corner."""
import argparse
import csv
import itertools
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

from .transformer import TransformerError, parse_value

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = Path("build/extracted/spirx_core_merged.spice")
CONFIG = Path("signoff/spirx.toml")
OUT = Path("build/retune")
TABLE = Path("build/runs/retune.csv")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BENCHES = ("sparam", "spread")
RUN_TIMEOUT_S = 600

# Each figure with its limit, and +1 where it must stay above, -1 where below. The margin is in
# the figure's own unit (dB or per cent), worst over corners; mu's is ten times mu - 1.
LIMITS = {
    "s11_guard_max_db": (-10.0, -1),
    "s11_bandwidth_pct": (12.0, 1),
    "s12_drop_db": (12.0, 1),  # the aim at nominal, 2 dB above the row
    "s22_max_db": (-10.0, -1),
    "s21_db": (12.0, 1),  # the aim, 1 dB above the row
    "s11_spread_max_db": (-10.0, -1),
    "s12_drop_spread_db": (10.0, 1),
    "s21_spread_db": (11.0, 1),
}
MU_FIGURES = ("mu_min", "mu_spread_min")


class RetuneError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    lg: float  # nH
    cp: float  # pF
    ct: float  # um, side of the square plate
    rf: float  # um, length of the 2 um wide rppd
    cg: float  # um, length of the 23.4 um wide plate

    @property
    def name(self):
        return "_".join(f"{field.name}{getattr(self, field.name):.3f}" for field in fields(self))


# Steps of the first round, relative for the match and in um for the drawn values; each round
# halves them.
STEPS = {"lg": 0.015, "cp": 0.04, "ct": 1.0, "rf": 0.15, "cg": 3.0}
RELATIVE = ("lg", "cp")
GRIDS = {"ct": 0.1, "rf": 0.05, "cg": 0.1}  # the drawing's snap for each drawn value


# EDITS OF THE CONFIGURED DECKS
# A copy of the extraction keeps the wiring drawn for the committed values, so the chosen values
# are drawn and extracted again before they are signed off.
def edits(candidate):
    return {
        "cells.spice": [
            (r"^(X\S+ drain vdd_stage cap_cmim) l=\S+ w=\S+$", rf"\1 l={candidate.ct:g}u w={candidate.ct:g}u"),
            (r"^(X\S+ xbuf_gate xbuf_drain vss rppd) l=\S+ (w=\S+)$", rf"\1 l={candidate.rf:g}u \2"),
            (r"^(X\S+ xbuf_gate vss_buf cap_cmim) l=\S+ (w=\S+)$", rf"\1 l={candidate.cg:g}u \2"),
        ],
        "run.sp": [
            (r"^\.param lg=\S+$", f".param lg={candidate.lg:g}n"),
            (r"^\.param cp=\S+$", f".param cp={candidate.cp:g}p"),
        ],
    }


def edit(text, pattern, replacement, where):
    new, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise RetuneError(f"{where}: {count} lines match {pattern!r}, one expected")
    return new


def configure(out, jobs, config=CONFIG, corners=CORNERS, signoff="signoff"):
    """signoff's own decks for the benches, on the extraction, as the base of every copy."""
    base = out / "base"
    command = [signoff, "sim", str(config), *BENCHES, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(base)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RetuneError(f"signoff sim ran over {RUN_TIMEOUT_S} s") from None
    out.mkdir(parents=True, exist_ok=True)
    (out / "base.log").write_text(result.stdout + result.stderr)
    # signoff sim exits 1 where a row misses, as pending rows do.
    if result.returncode not in (0, 1) or "Not a sign-off" not in result.stdout:
        raise RetuneError(f"signoff sim exited {result.returncode}, see {out / 'base.log'}")
    for bench, corner in itertools.product(BENCHES, corners):
        for name in ("run.sp", "cells.spice"):
            if not (base / "spec" / bench / corner / name).is_file():
                raise RetuneError(f"{base}/spec/{bench}/{corner}/{name}: missing")
    if not (base / "spice" / ".spiceinit").is_file():
        raise RetuneError(f"{base}/spice/.spiceinit: missing")
    return base


# RUNS

def figures_of(text, where):
    """{figure: value} from the post's printed lines (name = value)."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise RetuneError(f"{where}: {name.strip()} = {value} is not a number") from None
    return figures


def simulate(base, folder, bench, corner, candidate):
    source, target = base / "spec" / bench / corner, folder / bench / corner
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(base / "spice" / ".spiceinit", target / ".spiceinit")
    for name, changes in edits(candidate).items():
        text = (source / name).read_text()
        for pattern, replacement in changes:
            text = edit(text, pattern, replacement, f"{source / name}")
        (target / name).write_text(text)

    where = f"{candidate.name} {bench} {corner}"
    try:
        with (target / "run.log").open("w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                           timeout=RUN_TIMEOUT_S, check=True)
        post = subprocess.run([sys.executable, "-m", "spirx.post", bench, "--folder", str(target.resolve())],
                              cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RetuneError(f"{where}: ran over {RUN_TIMEOUT_S} s") from None
    except subprocess.CalledProcessError as error:
        raise RetuneError(f"{where}: ngspice exited {error.returncode}, see {target / 'run.log'}") from None
    (target / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode:
        raise RetuneError(f"{where}: post exited {post.returncode}, see {target / 'post.log'}")
    return figures_of(post.stdout, where)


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
            if name not in figures or not math.isfinite(figures[name]):
                raise RetuneError(f"no {name} at {corner}")
            merged[name] = min(merged.get(name, math.inf), 10 * (figures[name] - 1))
    return merged


def score(found):
    """Rows met, then the least margin of those met, then the least margin of all.

    A row that no candidate meets (the band's width) then ranks nothing, and the search keeps to
    the rows that it can still move."""
    values = [found[name] for name in (*LIMITS, *MU_FIGURES)]
    met = [value for value in values if value >= 0]
    return (len(met), min(met, default=-math.inf), min(values))


# SEARCH

def neighbours(centre, round_number):
    axes = []
    for field in fields(Candidate):
        value, step = getattr(centre, field.name), STEPS[field.name] / 2 ** round_number
        if field.name in RELATIVE:
            axes.append([value * (1 + step * index) for index in (-1, 0, 1)])
        else:
            snap = GRIDS[field.name]
            axes.append([round(round((value + step * index) / snap) * snap, 3) for index in (-1, 0, 1)])
    return [Candidate(*values) for values in itertools.product(*axes)]


def search(start, rounds, jobs, runner):
    """A grid of three points on each value about the best so far, finer each round."""
    results = {}

    def evaluate(candidates):
        todo = [candidate for candidate in dict.fromkeys(candidates) if candidate not in results]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for candidate, found in zip(todo, pool.map(runner, todo)):
                results[candidate] = found
                print(f"{candidate.name}: " + " ".join(f"{name}={margin:+.2f}" for name, margin in found.items()),
                      flush=True)
        return max(candidates, key=lambda candidate: score(results[candidate]))

    best = evaluate([start])
    for round_number in range(rounds):
        best = evaluate(neighbours(best, round_number))
    return best, results


def bench_runner(base, out, jobs, corners=CORNERS):
    """One candidate's margins; its runs go through a pool of their own."""
    pool = ThreadPoolExecutor(max_workers=jobs)

    def runner(candidate):
        folder = out / "runs" / candidate.name
        tasks = {(bench, corner): pool.submit(simulate, base, folder, bench, corner, candidate)
                 for bench, corner in itertools.product(BENCHES, corners)}
        return margins({key: task.result() for key, task in tasks.items()}, corners)

    return runner


def write_table(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(LIMITS) + list(MU_FIGURES)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["lg_nh", "cp_pf", "ct_um", "rf_um", "cg_um", "rows_met", "least_met_margin"]
                        + [f"{name}_margin" for name in names])
        for candidate, found in sorted(results.items(), key=lambda item: score(item[1]), reverse=True):
            met, least, _ = score(found)
            writer.writerow([f"{candidate.lg:.4f}", f"{candidate.cp:.4f}", f"{candidate.ct:.2f}", f"{candidate.rf:.2f}",
                             f"{candidate.cg:.2f}", met, f"{least:.3f}"] + [f"{found[name]:.3f}" for name in names])


# STARTING POINT

def committed(root=ROOT):
    """The committed match and the drawn Ct, Rf and Cg, from the netlists."""
    def find(path, pattern):
        match = re.search(pattern, (root / path).read_text(), flags=re.M)
        if not match:
            raise RetuneError(f"{path}: no line matches {pattern!r}")
        return parse_value(match.group(1))

    return Candidate(
        lg=find("lumped/input_match.sp", r"^\.param lg=(\S+)$") * 1e9,
        cp=find("lumped/input_match.sp", r"^\.param cp=(\S+)$") * 1e12,
        ct=find("netlist/lna_stage.sp", r"^xct drain vdd_stage cap_cmim w=(\S+)u "),
        rf=find("netlist/out_buffer.sp", r"^xrf drain gate vss rppd w=\S+ l=(\S+)u "),
        cg=find("netlist/out_buffer.sp", r"^xcg gate vss_buf cap_cmim w=\S+ l=(\S+)u "),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rounds", type=int, default=2)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners of the configuration")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    if not EXTRACTED.is_file():
        parser.error(f"{EXTRACTED}: missing, run make extracted")
    try:
        start = committed()
        corners = tuple(args.corners.split(","))
        base = configure(args.out, args.jobs, args.config, corners)
        best, results = search(start, args.rounds, args.jobs, bench_runner(base, args.out, args.jobs, corners))
    except (RetuneError, TransformerError) as error:
        print(f"retune: {error}", file=sys.stderr)
        return 1
    write_table(results, args.table)
    met, least, worst = score(results[best])
    print(f"start: {start.name}")
    print(f"best: Lg {best.lg:.3f} nH, Cp {best.cp:.3f} pF, Ct {best.ct:.1f} um, Rf {best.rf:.2f} um, "
          f"Cg {best.cg:.1f} um; {met} of {len(LIMITS) + len(MU_FIGURES)} rows met, least margin of those "
          f"{least:+.3f}, of all {worst:+.3f} ({len(results)} candidates, table in {args.table})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
