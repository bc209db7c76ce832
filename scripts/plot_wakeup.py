#!/usr/bin/env python3
"""Wake-up at typical: bias settling and each conversion's code error after PD release (doc/wakeup.png)."""
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from plot_run import fail, figures, need, ngspice, save, simulate

CONVERSION = re.compile(r"^conversion (\d+): code (\d+)\s*$")
NODES = ["v(pd)", "v(drdy)", "v(vdda)", "v(xdut.xana.vcmt)", "v(xdut.xana.vbn)"]


def wave_deck(folder):
    """The run's own deck with its control replaced by one that writes the waveforms."""
    deck = (folder / "run.sp").read_text().splitlines()
    start = [k for k, line in enumerate(deck) if line.strip().lower() == ".control"]
    end = [k for k, line in enumerate(deck) if line.strip().lower() == ".endc"]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        fail(f"{folder / 'run.sp'} has no single control block")
    control = [
        ".save " + " ".join(NODES),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata wave.txt " + " ".join(NODES),
        "quit 0",
        ".endc",
    ]
    lines = deck[:start[0]] + control + deck[end[0] + 1:]
    (folder / "wave.sp").write_text("* wakeup waveforms: the run's deck, writing PD, DRDY, VCMT and VBN\n"
                                    + "\n".join(lines[1:]) + "\n")


def crossings(time, value, level, rising):
    above = value > level
    edges = numpy.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in edges:
        if bool(above[k + 1]) != rising:
            continue
        share = (level - value[k]) / (value[k + 1] - value[k])
        found.append(time[k] + share * (time[k + 1] - time[k]))
    return numpy.array(found)


def wake_limit_us():
    with open("signoff/bansar.limits.toml", "rb") as f:
        rows = tomllib.load(f)["spec"]
    for row in rows:
        if row["name"] == "wakeup":
            return row["max"]
    fail("the limits have no wakeup row")


def main(path):
    folder, name = simulate("wakeup", "tt")
    log = folder / "run.log"
    settled, first, t_wake_us = need(figures(log),
                                     ["settled_code", "first_good_conversion", "t_wake_us"], log)
    codes = {}
    for line in log.read_text().splitlines():
        match = CONVERSION.match(line)
        if match:
            codes[int(match.group(1))] = int(match.group(2))
    count = len(codes)
    if count < 2 or sorted(codes) != list(range(1, count + 1)):
        fail(f"{log} does not give the codes of conversions 1 to N")

    if "--replot" not in sys.argv:
        wave_deck(folder)
        ngspice(folder, "wave.sp")
    table = numpy.loadtxt(folder / "wave.txt", skiprows=1)
    time, pd, drdy, vdda, vcmt, vbn = (table[:, k] for k in range(6))
    half = vdda[0] / 2
    release = crossings(time, pd, half, rising=False)
    ready = crossings(time, drdy, half, rising=True)
    if len(release) != 1 or len(ready) < count:
        fail(f"wave.txt has {len(release)} PD releases and {len(ready)} DRDY rises")
    after_ns = (ready[:count] - release[0]) * 1e9

    # the waveform deck must repeat the signoff run's wake-up time
    wake_ns = after_ns[int(first) - 1]
    if abs(wake_ns - 1e3 * t_wake_us) > 1:
        fail(f"wave.sp gives {wake_ns:.1f} ns to conversion {int(first)}, the run {1e3 * t_wake_us:.1f} ns")

    errors = [codes[k] - settled for k in range(1, count + 1)]
    shown = (time >= release[0] - 100e-9) & (time <= ready[count - 1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.4), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 1.2]})
    top.plot((time[shown] - release[0]) * 1e9, vcmt[shown], label="VCMT")
    top.plot((time[shown] - release[0]) * 1e9, vbn[shown], label="VBN")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="lower right")
    top.grid(True, alpha=0.3)
    top.set_title("Wake-up at tt", fontsize=10)

    bottom.axhspan(-2, 2, color="tab:green", alpha=0.15, label="within 2 LSB")
    bottom.plot(after_ns, errors, marker="o", linestyle="none", color="tab:blue",
                label="conversion")
    bottom.axvline(1e3 * wake_limit_us(), color="tab:red", linestyle="--", label="limit")
    bottom.axvline(wake_ns, color="tab:gray", linestyle=":", label=f"wake-up {wake_ns:.0f} ns")
    bottom.set_xlabel("time after PD falls (ns)")
    bottom.set_ylabel("code - settled code (LSB)")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()

    data = {"drdy_after_pd_ns": [round(t, 2) for t in after_ns], "codes": [codes[k] for k in range(1, count + 1)],
            "settled_code": settled, "first_good_conversion": first, "t_wake_us": t_wake_us}
    source = f"{name}, with the waveforms of its deck rerun in the run folder"
    save(figure, path, "wake-up at tt", source, data)


if __name__ == "__main__":
    paths = [a for a in sys.argv[1:] if not a.startswith("--")]
    main(paths[0] if paths else "doc/wakeup.png")
