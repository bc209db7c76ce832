#!/usr/bin/env python3
"""Comparator decision delay against overdrive at the four corners (doc/comp_delay.png)."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_run import CONFIG, figures, need, save, simulate

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
OVERDRIVE_MV = [1, 10, 100]
NAMES = ["delay_ns", "delay_10mv_ns", "delay_100mv_ns"]


def main(path):
    delays, runs = {}, []
    for corner in CORNERS:
        folder, name = simulate("comp_delay", corner)
        delays[corner] = need(figures(folder / "run.log"), NAMES, folder / "run.log")
        runs.append(name)

    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for corner in CORNERS:
        axes.plot(OVERDRIVE_MV, delays[corner], marker="o", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("CLKC rise to OUTP or OUTN (ns)")
    axes.set_title("Comparator decision delay, extracted core", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()

    commits = {run.split(" at commit ", 1)[1] for run in runs}
    if len(commits) == 1:
        source = (f"`signoff sim {CONFIG} comp_delay --corner C -j 1` for C = "
                  f"{', '.join(CORNERS)}, at commit {commits.pop()}")
    else:
        source = "; ".join(runs)
    data = {"corners": CORNERS, "overdrive_mv": OVERDRIVE_MV, "delay_ns": delays}
    save(figure, path, "comparator decision delay against overdrive", source, data)


if __name__ == "__main__":
    paths = [a for a in sys.argv[1:] if not a.startswith("--")]
    main(paths[0] if paths else "doc/comp_delay.png")
