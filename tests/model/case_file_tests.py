#!/usr/bin/env python3
"""Case file tests of the Zin tests: a missing or garbled case file must fail.

Each garbled file is the committed tests/cases/zin.toml with one slip. The
Zin tests are run on it as make zin-tests runs them, and must end non-zero
before any case runs, with their message naming the file and the slip. The
committed file itself must read.
"""
import os
import re
import shutil
import subprocess
import sys

CASES = "tests/cases/zin.toml"
ZIN_TESTS = "tests/model/zin_tests.py"
WORK = "build/case-file-tests"


def garble(text, pattern, repl):
    out, n = re.subn(pattern, repl, text, count=1, flags=re.M | re.S)
    if n != 1:
        raise SystemExit(f"case file tests: {CASES} no longer holds {pattern!r} to garble")
    return out


def zin_tests(path, *extra):
    r = subprocess.run([sys.executable, ZIN_TESTS, "--cases", path, *extra], capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr


def main():
    if not os.path.isfile(CASES):
        sys.exit(f"case file tests: no {CASES}")
    text = open(CASES).read()
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    # name: (file text, or None for no file; what the message must say)
    slips = {
        "missing": (None, "no such file"),
        "empty": ("", "no case"),
        "not-toml": (garble(text, r"^\[miller\]$", "[miller"), "not readable as TOML"),
        "text-for-number": (garble(text, r"^expect = 50\.0$", 'expect = "fifty"'), "not a number"),
        "case-left-out": (garble(text, r"^\[miller\]$.*?^\n", ""), "no case miller"),
        "argument-left-out": (garble(text, r"^args = \[32e-15, 64e-3, 10e-15\]", "args = [32e-15, 64e-3]"),
                              "re_zin takes 3 arguments"),
        "loose-tolerance": (garble(text, r"^tolerance = 1e-4$", "tolerance = 2.0"), "not below"),
    }
    results = []
    rc, out, err = zin_tests(CASES, "--read-only")
    results.append(("committed", rc == 0, f"status {rc}: {(out + err).strip()}"))
    for name, (body, says) in slips.items():
        path = os.path.join(WORK, name + ".toml")
        if body is not None:
            with open(path, "w") as f:
                f.write(body)
        rc, out, err = zin_tests(path)
        message = err.strip().splitlines()[-1] if err.strip() else ""
        ok = (rc != 0 and message.startswith(f"zin tests: {path}:") and says in message
              and not re.search(r"^(PASS|FAIL) ", out, re.M))
        results.append((name, ok, f"status {rc}: {message or 'no message'}"))

    for name, ok, text in results:
        print(f"{'PASS' if ok else 'FAIL'} {name}: {text}")
    npass = sum(1 for _, ok, _ in results if ok)
    print(f"case file tests: {npass} passed, {len(results) - npass} failed")
    sys.exit(0 if npass == len(results) else 1)


if __name__ == "__main__":
    main()
