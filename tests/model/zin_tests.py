#!/usr/bin/env python3
"""Zin tests of the SystemVerilog model.

The specification's hand-worked cases, whose numbers are typed into
tests/cases/zin.toml, run on model/liawake_lna.sv under Icarus. The
function cases compare the liawake_zin package with their answers. The
crossings case also moves Ls and Ld in the model at a committed corner's
parameters, and the missing-parameter case leaves each parameter out in
turn and expects the model's own $fatal naming it. A case file that is
missing or garbled ends the run with a message before any case runs, and
the exit status is then non-zero.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

MODEL = "model/liawake_lna.sv"
CASES = "tests/cases/zin.toml"
WORK = "build/zin-tests"
# the model's names for Ls and Ld, its analytic crossings, its message
LS, LD = "LS", "LD"
F_LOWER, F_UPPER = "f_lower_hz", "f_upper_hz"
FATAL = "liawake_lna: parameter {} is not set"
# liawake_zin's functions and their number of arguments
FUNCTIONS = {"re_zin": 3, "c_miller": 3, "f_low": 5, "f_high": 3}
# each case and the keys of its table
FUNCTION_CASE = {"function", "args", "expect", "tolerance"}
SHAPES = {
    "re50": FUNCTION_CASE,
    "miller": FUNCTION_CASE,
    "crossings": {"forms", "tolerance", "params", "raise", "unmoved"},
    "missing-parameter": {"params"},
}


class CaseError(Exception):
    pass


# reading the case file
def number(value, where, above=None, below=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where} is {value!r}, not a number")
    if above is not None and not value > above:
        raise CaseError(f"{where} is {value!r}, not above {above:g}")
    if below is not None and not value < below:
        raise CaseError(f"{where} is {value!r}, not below {below:g}")
    return float(value)


def keys(table, want, where):
    if not isinstance(table, dict):
        raise CaseError(f"{where} is not a table")
    missing, extra = sorted(want - set(table)), sorted(set(table) - want)
    if missing or extra:
        raise CaseError(f"{where}: " + "; ".join(
            ([f"no {', '.join(missing)}"] if missing else []) +
            ([f"unknown {', '.join(extra)}"] if extra else [])))


def call(table, where):
    """(function, args, expect) of a table, checked against liawake_zin."""
    name = table["function"]
    if name not in FUNCTIONS:
        raise CaseError(f"{where}: function {name!r} is not one of {', '.join(FUNCTIONS)}")
    args = table["args"]
    if not isinstance(args, list) or len(args) != FUNCTIONS[name]:
        raise CaseError(f"{where}: {name} takes {FUNCTIONS[name]} arguments, args is {args!r}")
    args = [number(a, f"{where}: argument {i + 1}") for i, a in enumerate(args)]
    expect = number(table["expect"], f"{where}: expect")
    if expect == 0.0:
        raise CaseError(f"{where}: expect is 0, which no relative tolerance can judge")
    return name, args, expect


def params_file(value, where):
    if not isinstance(value, str) or not os.path.isfile(value):
        raise CaseError(f"{where}: params is {value!r}, not a file")
    return value


def read_cases(path):
    """The cases of PATH, every number checked, or CaseError."""
    if not os.path.isfile(path):
        raise CaseError("no such file")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise CaseError(f"not readable as TOML: {e}")
    missing, extra = sorted(set(SHAPES) - set(data)), sorted(set(data) - set(SHAPES))
    if missing:
        raise CaseError(f"no case {', '.join(missing)}")
    if extra:
        raise CaseError(f"unknown case {', '.join(extra)}")
    cases = {}
    for name, shape in SHAPES.items():
        where = f"case {name}"
        table = data[name]
        keys(table, shape, where)
        # a tolerance must catch a factor of 2 with room to spare
        if "tolerance" in table:
            tolerance = number(table["tolerance"], f"{where}: tolerance", above=0.0, below=0.1)
        if shape is FUNCTION_CASE:
            cases[name] = call(table, where) + (tolerance,)
        elif name == "crossings":
            forms = table["forms"]
            if not isinstance(forms, list):
                raise CaseError(f"{where}: forms is not a list")
            calls = []
            for i, form in enumerate(forms):
                keys(form, {"function", "args", "expect"}, f"{where}: form {i + 1}")
                calls.append(call(form, f"{where}: form {i + 1}"))
            if sorted(c[0] for c in calls) != ["f_high", "f_low"]:
                raise CaseError(f"{where}: forms must hold f_high and f_low once each")
            cases[name] = {
                "forms": calls, "tolerance": tolerance,
                "params": params_file(table["params"], where),
                "raise": number(table["raise"], f"{where}: raise", above=1.0),
                "unmoved": number(table["unmoved"], f"{where}: unmoved", above=0.0, below=0.1),
            }
        else:
            cases[name] = {"params": params_file(table["params"], where)}
    return cases


# running the model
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
    """Compile MODEL with a testbench BODY under Icarus and run it.
    Returns (stage, exit status, output): stage is 'compile' or 'run'."""
    src = os.path.join(WORK, name + ".sv")
    vvp = os.path.join(WORK, name + ".vvp")
    with open(src, "w") as f:
        f.write(body)
    # the bench as the only root, because the model alone would elaborate unset
    c = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", vvp, MODEL, src],
                       capture_output=True, text=True)
    if c.returncode != 0:
        return "compile", c.returncode, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    return "run", r.returncode, r.stdout + r.stderr


def figures(out):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def instance(label, pairs, change=None):
    """One instance of the model; change = (NAME, factor) scales one value."""
    lines = []
    for n, v in pairs:
        if change and n == change[0]:
            v = f"({v})*{change[1]!r}"
        lines.append(f"    .{n}({v})")
    return "  liawake_lna #(\n" + ",\n".join(lines) + f"\n  ) {label} ();\n"


def close(a, b, rel):
    return abs(a - b) <= rel * abs(b)


# the cases
def case_functions(name, calls, tolerance):
    """liawake_zin's functions against their hand-worked values."""
    body = "module t_%s;\n  import liawake_zin::*;\n  initial begin\n" % name
    for i, (function, args, _) in enumerate(calls):
        body += f'    $display("r{i} = %.12e", {function}({", ".join(repr(a) for a in args)}));\n'
    body += "    $finish;\n  end\nendmodule\n"
    stage, rc, out = run_sv("t_" + name, body)
    if rc != 0:
        return False, f"{stage} failed: {out.strip()[:300]}"
    got = figures(out)
    bad = [i for i, c in enumerate(calls) if f"r{i}" not in got or not close(got[f"r{i}"], c[2], tolerance)]
    text = ", ".join(f"{c[0]} {got.get(f'r{i}', float('nan')):.6g} (hand {c[2]:.6g})"
                     for i, c in enumerate(calls))
    return not bad, text


def case_crossings(case):
    ok, text = case_functions("forms", case["forms"], case["tolerance"])
    if not ok:
        return False, "the forms: " + text
    pairs = read_params(case["params"])
    names = [n for n, _ in pairs]
    for n in (LS, LD):
        if n not in names:
            return False, f"{case['params']} has no parameter {n}"
    factor = case["raise"]
    body = "module t_crossings;\n"
    body += instance("base", pairs)
    body += instance("ld_up", pairs, (LD, factor))
    body += instance("ls_up", pairs, (LS, factor))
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
              ("Ld up leaves f_L", close(fl_ld, fl0, case["unmoved"]))]
    text = (f"f_L {fl0/1e9:.4f} GHz (Ls x{factor:g}: {fl_ls/1e9:.4f}, Ld x{factor:g}: "
            f"{fl_ld/1e9:.4f}), f_H {fh0/1e9:.4f} GHz (Ld x{factor:g}: {fh_ld/1e9:.4f})")
    failed = [c for c, good in checks if not good]
    if failed:
        text += "; not so: " + ", ".join(failed)
    return not failed, text


def case_missing(case):
    pairs = read_params(case["params"])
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
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", default=CASES, help=f"the case file (default {CASES})")
    ap.add_argument("--read-only", action="store_true", help="read and check the case file, run no case")
    args = ap.parse_args()

    try:
        cases = read_cases(args.cases)
    except CaseError as e:
        sys.exit(f"zin tests: {args.cases}: {e}")
    if args.read_only:
        print(f"zin tests: {args.cases}: {len(cases)} cases read")
        return

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"zin tests: {tool} (Icarus Verilog) is not on PATH")
    if not os.path.isfile(MODEL):
        sys.exit(f"zin tests: no {MODEL}")
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    re50, miller = cases["re50"], cases["miller"]
    results = [
        ("re50",) + case_functions("re50", [re50[:3]], re50[3]),
        ("miller",) + case_functions("miller", [miller[:3]], miller[3]),
        ("crossings",) + case_crossings(cases["crossings"]),
        ("missing-parameter",) + case_missing(cases["missing-parameter"]),
    ]
    for name, ok, text in results:
        print(f"{'PASS' if ok else 'FAIL'} {name}: {text}")
    npass = sum(1 for _, ok, _ in results if ok)
    print(f"zin tests: {npass} passed, {len(results) - npass} failed")
    sys.exit(0 if npass == len(results) else 1)


if __name__ == "__main__":
    main()
