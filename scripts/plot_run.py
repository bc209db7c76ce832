"""Datasheet plots: bench runs, their figures and the record kept in each PNG."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/bansar.toml"
OUT = Path("build/datasheet")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def fail(message):
    sys.exit(f"plot: {message}")


def commit(bench):
    """HEAD, and whether the files that the bench's run reads differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    read = ["spice", "layout", "rtl", "tests/rtl", "signoff", "benches/lib", f"benches/{bench}.sp"]
    changed = subprocess.run(["git", "diff", "--name-only", "HEAD", "--"] + read,
                             capture_output=True, text=True, check=True).stdout.split()
    return head + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")


def simulate(bench, corner):
    """One bench at one corner through signoff, in a folder of its own; returns the folder and the run's name.

    With --replot the last run's folder and name are taken as they are.
    """
    out = OUT / f"{bench}_{corner}"
    folder = out / "spec" / bench / corner
    if "--replot" in sys.argv:
        if not (out / "name.txt").is_file():
            fail(f"{out} holds no finished run to plot again")
        return folder, (out / "name.txt").read_text().strip()
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"]
    name = f"`{' '.join(words)}` at commit {commit(bench)}"
    out.parent.mkdir(parents=True, exist_ok=True)
    log = OUT / f"{bench}_{corner}.log"
    with open(log, "w") as f:
        status = subprocess.run(words + ["--out", str(out)], stdout=f,
                                stderr=subprocess.STDOUT).returncode
    # signoff sim exits with 1 when a row is missed, and its figures are still the run's; a row
    # that got no value, or any other failure, stops the plot
    text = log.read_text()
    if status != 0 and not (status == 1 and "not measured" not in text and "ERROR" not in text):
        fail(f"{' '.join(words)} exited with {status}; its log is {log}")
    (out / "name.txt").write_text(name + "\n")
    return folder, name


def figures(run_log):
    """The 'name = number' lines of a bench's log."""
    if not run_log.is_file():
        fail(f"{run_log} is missing")
    found = {}
    for line in run_log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{run_log}: '{line}' is not a number")
    return found


def need(found, names, run_log):
    missing = [n for n in names if n not in found]
    if missing:
        fail(f"{run_log} has no {', '.join(missing)}")
    return [found[n] for n in names]


def ngspice(folder, deck):
    """A deck of our own beside a signoff run, with that run's start-up file."""
    env = dict(os.environ, HOME=str((folder / "../../../spice").resolve()))
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as f:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=f,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"ngspice {deck} exited with {status}; its log is {log}")
    return log


def save(figure, path, title, source, data):
    """The PNG carries the run that made it and its plotted figures, for the datasheet."""
    figure.savefig(path, dpi=100, metadata={"Title": title, "Source": source,
                                            "Comment": json.dumps(data, sort_keys=True)})
    print(f"{path}: {source}")
