#!/usr/bin/env python3
"""The Zin tests of the SystemVerilog model: the specification's four
hand-worked cases, run by `make zin-tests` (and so by `make check`).

  re50               re_zin(Cd 32 fF, Gm 64 mS, Ccb 10 fF) = 50 ohm
                     (32e-15 / (64e-3 * 10e-15) = 50)
  miller             c_miller(Ccb 10 fF, Gm 64 mS, Rd 100 ohm) = 74 fF
                     (10 fF * (1 + 6.4) = 74 fF)
  crossings          the forms on round values: f_high(0.2 nH, 0.2 nH, 1 pF)
                     = 1/(2 pi 2e-11 s) = 7.9577 GHz and f_low(0.1 nH, 0.1 pF,
                     0.9 pF, 0.2 S, 50 ohm) = 1/(2 pi sqrt(1e-21) s)
                     = 5.0329 GHz; then on the model with the tt parameters:
                     Ld raised by half lowers the upper crossing, Ls raised by
                     half lowers the lower one, and Ld raised leaves the lower
                     one where it was (review R18: f_high is symmetric in Ls
                     and Ld, so only f_low can show a swapped argument)
  missing-parameter  the model with every parameter of model/params_tt.svh
                     runs; with each one left out in turn it ends in its own
                     $fatal naming that parameter ("liawake_lna: parameter
                     NAME is not set"); any other end (a run, a compile error,
                     another message) fails the case

Each case prints PASS or FAIL with its figures; the last line is
"zin tests: N passed, M failed", and the exit status is 1 if any failed.
Work files go to build/zin-tests/ (never committed).
"""
import os
import re
import shutil
import subprocess
import sys

MODEL = "model/liawake_lna.sv"
PARAMS = "model/params_tt.svh"
WORK = "build/zin-tests"
# the model's names for Ls and Ld, and its analytic crossings (Hz)
LS, LD = "LS", "LD"
F_LOWER, F_UPPER = "f_lower_hz", "f_upper_hz"
FATAL = "liawake_lna: parameter {} is not set"


def read_params(path):
    """The ordered (name, value) list of a generated .svh: `.NAME(value),`."""
    pairs = []
    with open(path) as f:
        for line in f:
            line = line.split("//")[0].strip()
            if not line:
                continue
            m = re.fullmatch(r"\.(\w+)\(([^()]+)\),?", line)
            if not m:
                raise SystemExit(f"zin tests: {path}: unreadable line {line!r}")
            pairs.append((m.group(1), m.group(2).strip()))
    if not pairs:
        raise SystemExit(f"zin tests: {path} holds no parameters")
    return pairs


def run_sv(name, body):
    """Compile MODEL with a test bench BODY under Icarus and run it.
    Returns (stage, exit status, output): stage is 'compile' or 'run'."""
    src = os.path.join(WORK, name + ".sv")
    vvp = os.path.join(WORK, name + ".vvp")
    with open(src, "w") as f:
        f.write(body)
    # -s: the bench is the only root (the model alone would elaborate unset)
    c = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", vvp, MODEL, src],
                       capture_output=True, text=True)
    if c.returncode != 0:
        return "compile", c.returncode, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    return "run", r.returncode, r.stdout + r.stderr


def figures(out):
    """The `name = value` lines a bench printed."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def instance(label, pairs, change=None):
    """One instance of the model; change = (NAME, factor) scales one value."""
    lines = []
    for n, v in pairs:
        if change and n == change[0]:
            v = f"({v})*{change[1]}"
        lines.append(f"    .{n}({v})")
    return "  liawake_lna #(\n" + ",\n".join(lines) + f"\n  ) {label} ();\n"


def close(a, b, rel=1e-9):
    return abs(a - b) <= rel * abs(b)


def case_functions(name, calls, want):
    """Package functions against hand-worked values (relative 1e-4)."""
    body = "module t_%s;\n  import liawake_zin::*;\n  initial begin\n" % name
    for key, call in calls.items():
        body += f'    $display("{key} = %.12e", {call});\n'
    body += "    $finish;\n  end\nendmodule\n"
    stage, rc, out = run_sv("t_" + name, body)
    if rc != 0:
        return False, f"{stage} failed: {out.strip()[:300]}"
    got = figures(out)
    bad = [k for k in want if k not in got or not close(got[k], want[k], 1e-4)]
    text = ", ".join(f"{k} {got.get(k, float('nan')):.6g} (hand {want[k]:.6g})"
                     for k in want)
    return not bad, text


def case_crossings(pairs):
    ok, text = case_functions("forms", {
        "fh_round": "f_high(0.2e-9, 0.2e-9, 1e-12)",
        "fl_round": "f_low(0.1e-9, 0.1e-12, 0.9e-12, 0.2, 50.0)"},
        {"fh_round": 7.957747e9, "fl_round": 5.032921e9})
    if not ok:
        return False, "the forms: " + text
    names = [n for n, _ in pairs]
    for n in (LS, LD):
        if n not in names:
            return False, f"{PARAMS} has no parameter {n}"
    body = "module t_crossings;\n"
    body += instance("base", pairs)
    body += instance("ld_up", pairs, (LD, 1.5))
    body += instance("ls_up", pairs, (LS, 1.5))
    body += "  initial begin\n"
    for inst in ("base", "ld_up", "ls_up"):
        for fn in (F_LOWER, F_UPPER):
            body += f'    $display("{inst}_{fn} = %.12e", {inst}.{fn}());\n'
    body += "    $finish;\n  end\nendmodule\n"
    stage, rc, out = run_sv("t_crossings", body)
    if rc != 0:
        return False, f"{stage} failed: {out.strip()[:300]}"
    g = figures(out)
    try:
        fl0, fh0 = g[f"base_{F_LOWER}"], g[f"base_{F_UPPER}"]
        fl_ld, fh_ld = g[f"ld_up_{F_LOWER}"], g[f"ld_up_{F_UPPER}"]
        fl_ls = g[f"ls_up_{F_LOWER}"]
    except KeyError as e:
        return False, f"the model printed no {e}"
    checks = [("Ld up lowers f_H", fh_ld < fh0),
              ("Ls up lowers f_L", fl_ls < fl0),
              ("Ld up leaves f_L", close(fl_ld, fl0))]
    text = (f"f_L {fl0/1e9:.4f} GHz (Ls x1.5: {fl_ls/1e9:.4f}, Ld x1.5: "
            f"{fl_ld/1e9:.4f}), f_H {fh0/1e9:.4f} GHz (Ld x1.5: {fh_ld/1e9:.4f})")
    failed = [c for c, good in checks if not good]
    if failed:
        text += "; not so: " + ", ".join(failed)
    return not failed, text


def case_missing(pairs):
    body = "module t_all;\n" + instance("dut", pairs)
    body += '  initial begin\n    #1 $display("ran = 1");\n    $finish;\n  end\nendmodule\n'
    stage, rc, out = run_sv("t_all", body)
    if rc != 0 or "ran = 1" not in out:
        return False, f"the full parameter set does not run ({stage}): {out.strip()[:300]}"
    missed = []
    for n, _ in pairs:
        rest = [p for p in pairs if p[0] != n]
        body = f"module t_no_{n};\n" + instance("dut", rest)
        body += '  initial begin\n    #1 $display("ran = 1");\n    $finish;\n  end\nendmodule\n'
        stage, rc, out = run_sv(f"t_no_{n}", body)
        if not (stage == "run" and rc != 0 and FATAL.format(n) in out):
            how = ("ran to its end" if stage == "run" and rc == 0 else
                   f"{stage} ended with status {rc}, without the model's message")
            missed.append(f"{n} ({how})")
    if missed:
        return False, "left out, these gave no $fatal naming them: " + ", ".join(missed)
    return True, f"each of the {len(pairs)} parameters, left out, ended in the model's $fatal naming it"


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"zin tests: {tool} (Icarus Verilog) is not on PATH")
    for path in (MODEL, PARAMS):
        if not os.path.isfile(path):
            sys.exit(f"zin tests: no {path}")
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    pairs = read_params(PARAMS)
    results = [
        ("re50",) + case_functions("re50", {"re_zin": "re_zin(32e-15, 64e-3, 10e-15)"},
                                   {"re_zin": 50.0}),
        ("miller",) + case_functions("miller", {"c_miller": "c_miller(10e-15, 64e-3, 100.0)"},
                                     {"c_miller": 74e-15}),
        ("crossings",) + case_crossings(pairs),
        ("missing-parameter",) + case_missing(pairs),
    ]
    for name, ok, text in results:
        print(f"{'PASS' if ok else 'FAIL'} {name}: {text}")
    npass = sum(1 for _, ok, _ in results if ok)
    print(f"zin tests: {npass} passed, {len(results) - npass} failed")
    sys.exit(0 if npass == len(results) else 1)


if __name__ == "__main__":
    main()
