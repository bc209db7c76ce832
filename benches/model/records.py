"""Tables of the model's long records from their run folders (make linearity, make sine-transistor)."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def figures(folder):
    log = folder / "command.log"
    if not log.exists():
        sys.exit("ERROR records: no command log in %s" % folder)
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def runs(out, bench):
    folders = sorted(out.glob("%s_*/spec/%s/*" % (bench, bench)))
    if not folders:
        sys.exit("ERROR records: no %s runs under %s" % (bench, out))
    return folders


def linearity(out):
    rows, worst = [], None
    for folder in runs(out, "linearity"):
        found = figures(folder)
        for name in ("dnl_max_lsb", "inl_max_lsb", "missing_codes"):
            if name not in found:
                sys.exit("ERROR records: %s printed no %s" % (folder, name))
        if "sample" in folder.name:
            if worst is None or found["dnl_max_lsb"] > worst[1]["dnl_max_lsb"]:
                worst = (folder.name, found)
        else:
            rows.append((folder.name + ", nominal", found))
    if worst is None:
        sys.exit("ERROR records: no mismatch sample among the linearity runs")
    rows.append((worst[0] + " (largest DNL of the samples)", worst[1]))
    print("| run | DNL max (LSB) | INL max (LSB) | missing codes |")
    print("|---|---|---|---|")
    for name, found in rows:
        print("| %s | %.3f | %.3f | %d |" % (name, found["dnl_max_lsb"], found["inl_max_lsb"], found["missing_codes"]))


def sine(out):
    names = ["sndr_transistor_db", "sndr_model_db", "code_difference_max_lsb", "codes_different",
             "code_difference_quiet_max_lsb", "codes_different_quiet", "sampling_lead_ns", "top_lag_ns"]
    folders = runs(out, "sine_transistor")
    found = []
    for folder in folders:
        figures_here = figures(folder)
        missing = [n for n in names if n not in figures_here]
        if missing:
            sys.exit("ERROR records: %s printed no %s" % (folder, ", ".join(missing)))
        found.append(figures_here)
    print("| figure | " + " | ".join(folder.name for folder in folders) + " |")
    print("|---|" + "---|" * len(folders))
    for name in names:
        print("| %s | " % name + " | ".join("%.4g" % f[name] for f in found) + " |")
    for folder in folders:
        print()
        print("%s:" % folder.name)
        print()
        print("| sample | transistors | model | model without noise |")
        print("|---|---|---|---|")
        for line in (folder / "sine32.txt").read_text().splitlines()[1:]:
            print("| %s | %s | %s | %s |" % tuple(line.split()))


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("linearity", "sine"):
        sys.exit("usage: records.py linearity|sine OUT")
    {"linearity": linearity, "sine": sine}[sys.argv[1]](Path(sys.argv[2]))
