"""CPU time of every ngspice run under a signoff output folder."""
import pathlib
import re
import sys

PATTERN = re.compile(r"ngspice cpu seconds:\s*(\S+)")


def parse_times(text):
    # ps prints [[dd-]hh:]mm:ss
    match = PATTERN.search(text)
    if not match:
        return None
    days, _, clock = match.group(1).rpartition("-")
    parts = [int(p) for p in clock.split(":")]
    seconds = 0
    for part in parts:
        seconds = seconds * 60 + part
    return seconds + (int(days) * 86400 if days else 0)


def collect(folder):
    # every ngspice deck that signoff ran, the fault reruns included, left its run.sp
    root = pathlib.Path(folder)
    decks = sorted(root.glob("spec/**/run.sp")) + sorted(root.glob("faults/*/run/spec/**/run.sp"))
    rows = []
    for deck in decks:
        run = str(deck.parent.relative_to(root)).removeprefix("spec/")
        log = deck.with_name("run.log")
        text = log.read_text(errors="replace") if log.exists() else ""
        rows.append((run, parse_times(text)))
    return rows


def main(folder):
    rows = collect(folder)
    if not rows:
        print(f"no ngspice runs under {folder}")
        return 1
    total = 0
    missing = 0
    for run, seconds in rows:
        if seconds is None:
            print(f"{run:40s} no cpu time in its log")
            missing += 1
        else:
            print(f"{run:40s} {seconds:6d} s")
            total += seconds
    print(f"{'total':40s} {total:6d} s")
    longest = max((s for _, s in rows if s is not None), default=0)
    print(f"{'longest run':40s} {longest:6d} s")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
