# ==============================================================================
# run_times.py  time of each simulation of a sign-off run
# ==============================================================================

import sys
from collections import defaultdict
from pathlib import Path

SPEC = Path("build/signoff/enkwad/spec")


def runs(spec):
    """Seconds of every ngspice run below spec, keyed by bench. A run that
    recorded its CPU time (benches/sweep.py) gives that, any other the wall
    time from its deck's writing to its log's last line."""
    times = defaultdict(list)
    for deck in sorted(spec.rglob("run.sp")):
        log = deck.with_name("run.log")
        cpu = deck.with_name("cpu_seconds")
        if cpu.exists():
            seconds, kind = float(cpu.read_text()), "cpu"
        elif log.exists():
            seconds, kind = log.stat().st_mtime - deck.stat().st_mtime, "wall"
        else:
            continue
        bench = deck.relative_to(spec).parts[0]
        times[bench].append((seconds, kind, str(deck.parent.relative_to(spec))))
    return times


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else SPEC
    times = runs(spec)
    if not times:
        print(f"run_times.py: no runs below {spec}", file=sys.stderr)
        return 1
    print(f"{'bench':<10} {'runs':>5} {'total s':>9} {'longest s':>10} {'time':>5}  longest run")
    for bench, entries in sorted(times.items()):
        longest, kind, where = max(entries)
        total = sum(seconds for seconds, _, _ in entries)
        kinds = "/".join(sorted({entry[1] for entry in entries}))
        print(f"{bench:<10} {len(entries):>5} {total:>9.0f} {longest:>10.0f} {kinds:>5}  {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
