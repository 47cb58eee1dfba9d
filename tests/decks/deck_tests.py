#!/usr/bin/env python3
"""Deck tests: a bench's measuring fragment on known inputs.

    python3 tests/decks/deck_tests.py NAME DECK

Runs DECK in ngspice. Each of its cases starts with a line "case CASE" and
states its answer: "expect FIGURE VALUE" for each figure it must print, or
"expect withheld: REASON" when it must print none. A case with figures
passes when the fragment printed exactly those, each within 1e-5 of its
answer (relative, or absolute below 1; the fragments print six significant
digits), and withheld nothing. A withheld case passes when the fragment
printed no "name = value" line and one line "... withheld: REASON ...". An
ngspice error or warning, a case the deck holds but the output lacks, or a
case without an answer fails. Prints "NAME tests: N passed, M failed".
"""
import re
import shutil
import subprocess
import sys

TOLERANCE = 1e-5


def judge(lines):
    expect, reason, printed, withheld = {}, None, {}, []
    for line in lines:
        if m := re.fullmatch(r"expect withheld: (.+)", line):
            reason = m[1]
        elif m := re.fullmatch(r"expect (\w+) (\S+)", line):
            expect[m[1]] = float(m[2])
        elif m := re.fullmatch(r"(\w+) = (\S+)", line):
            printed[m[1]] = m[2]
        elif m := re.fullmatch(r".+? withheld: (.+)", line):
            withheld.append(m[1])
    if reason is None and not expect:
        return False, "the deck states no answer"
    if reason is not None:
        if expect:
            return False, "the deck states figures and a reason to withhold them"
        if printed:
            return False, "printed " + ", ".join(f"{k} = {v}" for k, v in printed.items()) + " where nothing may be printed"
        if len(withheld) != 1 or not withheld[0].startswith(reason):
            return False, f"withheld lines {withheld}, expected one starting '{reason}'"
        return True, "withheld: " + withheld[0]
    if withheld:
        return False, "withheld: " + "; ".join(withheld)
    wrong = []
    for figure, value in sorted(expect.items()):
        got = printed.get(figure)
        try:
            ok = got is not None and abs(float(got) - value) <= TOLERANCE * max(1.0, abs(value))
        except ValueError:
            ok = False
        if not ok:
            wrong.append(f"{figure} {got if got is not None else 'missing'} (expected {value:g})")
    extra = sorted(set(printed) - set(expect))
    if extra:
        wrong.append("also printed " + ", ".join(extra))
    if wrong:
        return False, "; ".join(wrong)
    return True, ", ".join(f"{k} {printed[k]}" for k in sorted(printed))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: deck_tests.py NAME DECK")
    name, path = sys.argv[1:]
    if shutil.which("ngspice") is None:
        sys.exit(f"{name} tests: ngspice is not on PATH")
    try:
        deck = open(path).read()
    except OSError as e:
        sys.exit(f"{name} tests: {e}")
    named = re.findall(r'^echo "case (\S+)"', deck, re.M)
    if not named:
        sys.exit(f"{name} tests: {path} holds no case")
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"{name} tests: ngspice ended with status {run.returncode}: {(run.stderr or run.stdout).strip()[-300:]}")

    cases, current = {}, None
    for line in run.stdout.split("\n"):
        line = line.strip()
        if m := re.fullmatch(r"case (\S+)", line):
            current = m[1]
            cases[current] = []
        elif current is not None:
            cases[current].append(line)

    results = [(case, *judge(cases[case])) if case in cases else (case, False, "no output") for case in named]
    results += [(case, False, "printed, but not in the deck") for case in cases if case not in named]
    # ngspice's messages come unbuffered on stderr, out of step with the cases
    errors = [line.strip() for line in (run.stdout + "\n" + run.stderr).split("\n") if re.match(r"\s*(error|warning)", line, re.I)]
    if errors:
        results.append(("ngspice", False, "; ".join(errors)[:500]))
    for case, ok, text in results:
        print(f"{'PASS' if ok else 'FAIL'} {case}: {text}")
    passed = sum(ok for _, ok, _ in results)
    print(f"{name} tests: {passed} passed, {len(results) - passed} failed")
    sys.exit(0 if passed == len(results) else 1)


if __name__ == "__main__":
    main()
