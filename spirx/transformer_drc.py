"""The kit's KLayout DRC decks on the drawn transformer, which signoff does not check."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DECKS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
# The run signoff makes on the core: the main deck in deep mode with every table and the
# recommended rules, then the extra rules of the maximal deck.
RUNS = {
    "main": (DECKS / "ihp-sg13g2.drc", ["run_mode=deep", "no_recommended=false"]),
    "extra": (DECKS / "rule_decks" / "sg13g2_maximal.drc", ["run_mode=flat", "no_recommended=false"]),
}


class DrcError(RuntimeError):
    pass


def violations(report):
    """(rule, count) of each rule that a KLayout report database lists."""
    report = Path(report)
    if not report.is_file():
        raise DrcError(f"{report}: no report")
    text = report.read_text()
    if "<report-database>" not in text:
        raise DrcError(f"{report}: not a KLayout report database")
    counts = {}
    for item in re.findall(r"<item>(.*?)</item>", text, re.S):
        category = re.search(r"<category>'?([^<']*)'?</category>", item)
        if not category:
            raise DrcError(f"{report}: an item without a rule")
        counts[category.group(1)] = counts.get(category.group(1), 0) + 1
    return counts


def run(gds, folder, top="transformer"):
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.is_file():
        raise DrcError(f"{gds}: missing")
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for name, (deck, options) in RUNS.items():
        report = folder / f"{name}.lyrdb"
        report.unlink(missing_ok=True)
        command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report.resolve()}",
                   "-rd", f"topcell={top}", "-rd", f"top_cell={top}"]
        for option in options:
            command += ["-rd", option]
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode:
            raise DrcError(f"KLayout's {deck.name} exited {result.returncode}; see {folder / (name + '.log')}")
        for rule, count in violations(report).items():
            found[rule] = found.get(rule, 0) + count
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", default="build/transformer_drc")
    args = parser.parse_args(argv)
    try:
        found = run(args.gds, args.out)
    except DrcError as error:
        print(f"transformer_drc: {error}", file=sys.stderr)
        return 1
    for rule, count in sorted(found.items()):
        print(f"transformer_drc: {rule}: {count}")
    print(f"transformer_drc: {sum(found.values())} errors in {args.gds}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
