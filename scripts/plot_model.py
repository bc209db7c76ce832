"""Model plots for the datasheet: the sine's spectrum and the code-density DNL and INL."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from plot_run import fail, save  # noqa: E402

CYCLES = 497


def spectrum(run_folder, run_name, path):
    codes_file = Path(run_folder) / "model_sine.txt"
    if not codes_file.is_file():
        fail(f"{codes_file} is missing")
    codes = np.array([int(line.split()[0]) for line in codes_file.read_text().splitlines() if line.strip()])
    if len(codes) != 1024:
        fail(f"{codes_file} holds {len(codes)} codes, not 1024")
    spec = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spec[CYCLES]
    noise = spec[1:].sum() - signal
    sndr = 10 * np.log10(signal / noise)
    sfdr = 10 * np.log10(signal / np.delete(spec[1:], CYCLES - 1).max())
    # dBFS: a full-scale sine of 1024 codes peak to peak
    full = (512 * len(codes) / 2) ** 2
    freq = np.arange(len(spec)) * 2.0 / len(codes)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(freq[1:], 10 * np.log10(spec[1:] / full + 1e-20), lw=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, 1.0)
    axes.grid(alpha=0.3)
    axes.set_title(f"model, 1024 conversions at 2 MS/s, 0.9707 MHz at -1 dBFS: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB",
                   fontsize=8)
    figure.tight_layout()
    save(figure, path, "Spectrum of the model's sine", run_name, {"sndr_db": round(float(sndr), 2),
                                                                   "sfdr_db": round(float(sfdr), 2)})


def linearity(nominal, worst, run_name, path):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    data = {}
    for folder, label in ((nominal, "tt, nominal"), (worst, "tt, mismatch sample with the largest DNL")):
        table = Path(folder) / "linearity.txt"
        if not table.is_file():
            fail(f"{table} is missing")
        rows = np.loadtxt(table)
        axes[0].plot(rows[:, 0], rows[:, 1], lw=0.6, label=label)
        axes[1].plot(rows[:, 0], rows[:, 2], lw=0.6, label=label)
        data[label] = {"dnl_max_lsb": round(float(np.abs(rows[:, 1]).max()), 3),
                       "inl_max_lsb": round(float(np.abs(rows[:, 2]).max()), 3)}
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for ax in axes:
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    axes[0].set_title("model, code density of a slow ramp, 256 conversions a code", fontsize=8)
    figure.tight_layout()
    save(figure, path, "DNL and INL of the model", run_name, data)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "spectrum":
        spectrum(sys.argv[2], sys.argv[3], sys.argv[4])
    elif len(sys.argv) == 6 and sys.argv[1] == "linearity":
        linearity(sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5])
    else:
        sys.exit("usage: plot_model.py spectrum RUN_FOLDER RUN_NAME PNG | linearity NOMINAL WORST RUN_NAME PNG")
