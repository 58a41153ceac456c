"""The runtime of a sign-off run, from its run folders: for the README's runtime table.

    python3 -m ridgeband.runtime build/signoff/ridgeband_lna [more sign-off folders]

A run folder is a folder that holds the command file of its simulation (run.log.cmd for a deck, command.log.cmd
for a command bench). Its time is the span from that file's modification time (written as the run starts) to the
newest modification time of any file in the folder (the last output the run wrote, its post script included). One
ngspice run is one thread, so the span is close to its CPU time on a machine that is not oversubscribed. Folders
are grouped by their bench: the first path part under spec/ (the spec checks) or under faults/ (the faults check,
one group a fault). A folder without a start file, or a sign-off folder with no run folder, raises.
"""

import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from the run's start file to its newest file."""
    folder = Path(folder)
    starts = [folder / s for s in STARTS if (folder / s).is_file()]
    if not starts:
        raise FileNotFoundError(f"{folder}: no {' or '.join(STARTS)}")
    t0 = min(p.stat().st_mtime for p in starts)
    t1 = max(p.stat().st_mtime for p in folder.iterdir() if p.is_file())
    return max(0.0, t1 - t0)


def runs(signoff_folder):
    """{group: [seconds of each run]}; group 'spec BENCH' or 'faults NAME' (and 'CHECK ...' for any other check)."""
    root = Path(signoff_folder)
    groups = defaultdict(list)
    for start in sorted(p for s in STARTS for p in root.rglob(s)):
        rel = start.parent.relative_to(root).parts
        if len(rel) < 2:
            raise ValueError(f"{start}: a run folder right under {root}")
        groups[f"{rel[0]} {rel[1]}"].append(run_seconds(start.parent))
    if not groups:
        raise FileNotFoundError(f"{root}: no run folder")
    return dict(groups)


def table(folders):
    rows, total = [], 0.0
    for folder in folders:
        for group, secs in sorted(runs(folder).items()):
            name = f"{Path(folder).name}: {group}"
            rows.append(f"| {name} | {len(secs)} | {sum(secs) / len(secs):.0f} | {sum(secs) / 60:.1f} |")
            total += sum(secs)
    return "\n".join(["| runs of | count | seconds a run (mean) | minutes in all |", "|---|---|---|---|"] + rows
                     + [f"| all | | | {total / 60:.1f} |"]) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m ridgeband.runtime SIGNOFF_FOLDER [...]")
    print(table(sys.argv[1:]), end="")
