#!/usr/bin/env python3
"""Kit-rule script against its test layouts."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import make_cases  # noqa: E402

SCRIPT = "scripts/kit_rules.py"
RUN_ERROR = 2


def run(path, arguments, environment=None):
    result = subprocess.run([sys.executable, SCRIPT, path] + arguments,
                            capture_output=True, text=True, env=environment)
    counts = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+)_violations = (\d+)", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    return result.returncode, counts, result.stderr.strip()


def judge(path, arguments, expected):
    code, counts, error = run(path, arguments)
    want = {figure: expected.get(figure, 0) for figure in make_cases.FIGURES}
    want["total"] = sum(want.values())
    want_code = 1 if want["total"] else 0
    problems = []
    if code != want_code:
        problems.append(f"exit {code}, expected {want_code}" + (f", {error}" if error else ""))
    for figure, count in want.items():
        if figure not in counts:
            problems.append(f"no {figure} line")
        elif counts[figure] != count:
            problems.append(f"{figure} {counts[figure]}, expected {count}")
    return problems


def judge_broken(path, arguments, environment=None):
    code, counts, _ = run(path, arguments, environment)
    problems = []
    if code != RUN_ERROR:
        problems.append(f"exit {code}, expected {RUN_ERROR}")
    if "total" in counts:
        problems.append("printed a total")
    return problems


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "tests/cases"
    results = []
    for name, _, expected in make_cases.DRAWN:
        results.append((name, judge(make_cases.path(folder, name), [], expected)))
    for name, source, arguments, expected in make_cases.NAMED:
        results.append((name, judge(make_cases.path(folder, source), arguments, expected)))
    for name, arguments in make_cases.BROKEN:
        results.append((name, judge_broken(make_cases.path(folder, name), arguments)))

    # a kit without its layer properties
    environment = dict(os.environ, PDK_ROOT=os.path.join(folder, "absent_kit"))
    results.append(("no_kit_layers", judge_broken(make_cases.path(folder, "clean"), [], environment)))

    passed = 0
    for name, problems in results:
        if problems:
            print(f"case {name}: fail ({'; '.join(problems)})")
        else:
            print(f"case {name}: pass")
            passed += 1
    failed = len(results) - passed
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
