#!/usr/bin/env python3
"""model/params.py: the SystemVerilog model's parameters at one corner.

Every parameter is a device quantity, a resistor, capacitor or coil at the
corner, or the drawn cells' extracted wiring. No gain becomes a parameter
and nothing is fitted to S21. The devices come from the modelparams deck on
the schematic blocks, whose device names it reads (an extraction renames
them), and the wiring from the extraction of lna_input and lna_bias. Only
the wake envelope is fitted, a delay and a time constant for each edge, to
the wake bench's gain against time.

`make model-params` writes the committed model/params_<corner>.svh with it.
The model bench (benches/model.sh) writes its own at the corner it runs,
from its own runs, and takes the wake envelope from the committed file,
because a command bench cannot share the wake bench's run. The model's Av1,
Re[Zin] and S21 are set beside a transistor run's in the file's head, as a
check and never as a parameter.
"""
import argparse
import datetime
import os
import re
import subprocess
import sys

import numpy as np

MODEL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "liawake_lna.sv")
INPUT_NETLIST = "build/extracted/lna_input.spice"
BIAS_NETLIST = "build/extracted/lna_bias.merged.spice"

# lna_input's nets as the model lumps them; vb1 and vddsw are AC ground
INPUT_NETS = {"rfin": "RFIN", "b1": "B1", "c1": "C1", "ld1": "C1", "e1": "E1", "cd": "CD",
              **{f"e{c}": "EX1" for c in "abcdefghijklmnop"},
              "vb1": None, "vddsw": None, "gnd": None, "0": None}
WIRED = ["RFIN", "B1", "C1", "EX1", "E1", "CD"]
WAKE = ["WAKE_DELAY_NS", "WAKE_TAU_NS", "SLEEP_DELAY_NS", "SLEEP_TAU_NS"]
# the check: a transistor run's figures beside the model's
CHECKED = ["av1_3_db", "av1_5p5_db", "av1_8_db", "rezin_8_ohm", "s21_5p5_db"]

# model parameter <- modelparams bench figure
FROM_BENCH = {
    "CIN": "cin_c", "RB1": "rb1_r", "RB1_CEND": "rb1_cend", "CFB": "cfb_c",
    "RE1": "re1_r", "RE1_CEND": "re1_cend", "RSTRAP": "rstrap_r", "LS": "ls_l", "RLS": "ls_r",
    "RC1": "rc1_r", "RC1_CEND": "rc1_cend", "RD": "rd_r", "RD_CEND": "rd_cend",
    "LD": "ld_l", "RLD": "ld_r", "CD": "cd_c",
    "CC2": "cc2_c", "RB2": "rb2_r", "RB2_CEND": "rb2_cend", "CW_B2": "cw_b2_c",
    "RE2": "re2_r", "RE2_CEND": "re2_cend", "LE2": "le2_l", "RLE2": "le2_r",
    "RF": "rf_r", "RF_CEND": "rf_cend", "CF": "cf_c", "RL2": "rl2_r", "RL2_CEND": "rl2_cend",
    "LP": "lp_l", "RLP": "lp_r", "RS2": "rs2_r", "CS2": "cs2_c", "CW_OUT2": "cw_o2_c",
    "LSH": "lsh_l", "RLSH": "lsh_r", "CSH": "csh_c",
    "CC3": "cc3_c", "RB3": "rb3_r", "RB3_CEND": "rb3_cend", "CW_B3": "cw_b3_c", "CW_E3": "cw_e3_c",
    "VB4_G": "vb4_g", "VB4_C": "vb4_c", "RO": "ro_r", "RO_CEND": "ro_cend", "COUT": "cout_c",
    "LO": "lo_l", "RLO": "lo_r",
}
HBT = ["GM", "GO", "GPI", "GMU", "CBE", "CBEX", "CBC", "CBCX", "CBEP", "CBCP", "CBEO", "CBCO",
       "RBX", "RBI", "RE", "RCX", "RCI", "RBP", "RS", "RSUB", "CSUB"]
for q in ("Q1", "Q2", "Q3"):
    FROM_BENCH.update({f"{q}_{k}": f"{q.lower()}_{k.lower()}" for k in HBT})
PSP = ["GM", "GMB", "GDS", "CDD", "CDG", "CDB", "CGD", "CGG", "CGB", "CBD", "CBG", "CBB",
       "CGDOL", "CGSOL", "CJD", "CJS", "RG", "RBULK", "RWELL", "RJUND", "RJUNS"]
FROM_BENCH.update({f"M4_{k}": f"m4_{k.lower()}" for k in PSP})
FROM_BENCH.update({f"HDR_{k}": f"hdr_{k.lower()}" for k in PSP})
FROM_BENCH.update({"CR": "cr_c", "VDDSW_C": "vddsw_c", "SWN_G": "swn_g", "SWN_C": "swn_c"})


def fail(text):
    sys.exit(f"model/params.py: {text}")


def figures(path):
    """The `name = value` lines of a run's log."""
    if not os.path.isfile(path):
        fail(f"no {path}")
    found = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
            if m:
                try:
                    found[m.group(1).lower()] = float(m.group(2))
                except ValueError:
                    pass
    return found


def run_log(path):
    """An ngspice log: PATH itself, or the one run.log under a `signoff sim
    --out` folder. A log that reports an error ends the script."""
    if os.path.isfile(path):
        log = path
    elif os.path.isdir(path):
        runs = [os.path.join(r, "run.log") for r, _, files in os.walk(path) if "run.log" in files]
        if len(runs) != 1:
            fail(f"{path} holds {len(runs)} runs (run.log), not one")
        log = runs[0]
    else:
        fail(f"no {path}")
    with open(log, errors="replace") as f:
        for line in f:
            if re.match(r"^\s*(Error|ERROR|error:)|.*(simulation\(s\) aborted|Timestep too small)", line):
                fail(f"{log}: the run failed: {line.strip()}")
    return log


def subckt(path, name):
    """The text of subcircuit NAME in a netlist, .subckt to .ends."""
    if not os.path.isfile(path):
        fail(f"no {path}: run make extracted")
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", open(path).read())
    if not m:
        fail(f"{path} has no subcircuit {name}")
    return m.group(0)


def model_parameters():
    """The parameter names of module liawake_lna, in order."""
    text = open(MODEL).read()
    head = re.search(r"module\s+liawake_lna\s*#\((.*?)\)\s*\(", text, re.S)
    if not head:
        fail(f"{MODEL}: no module liawake_lna #(...)")
    names = re.findall(r"parameter\s+real\s+(\w+)", head.group(1))
    guarded = set(re.findall(r'\$fatal\(1, "liawake_lna: parameter (\w+) is not set"\)', text))
    if set(names) != guarded:
        fail(f"{MODEL}: parameters without their $fatal guard: {sorted(set(names) - guarded)}, "
             f"guards without a parameter: {sorted(guarded - set(names))}")
    return names


def input_wiring(path):
    """lna_input's extracted capacitances between the model's lumped nets and
    to gnd, the floating nets (Magic's Rfloat) reduced exactly (a capacitive
    node with no other element: Kron reduction of the capacitance matrix)."""
    text = subckt(path, "lna_input")
    floating = set(n.lower() for n in re.findall(r"(?im)^rfloat\S*\s+(\S+)\s+0\s", text))
    caps = []
    for a, b, c in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        caps.append((a.lower(), b.lower(), float(c)))
    nodes = WIRED + sorted(floating)
    index = {n: i for i, n in enumerate(nodes)}

    def node(net):
        if net in floating:
            return index[net]
        if net not in INPUT_NETS:
            fail(f"{path}: net {net} is not one the model knows (extend INPUT_NETS and the model)")
        return None if INPUT_NETS[net] is None else index[INPUT_NETS[net]]

    n = len(nodes)
    cmat = np.zeros((n, n))
    for a, b, c in caps:
        i, j = node(a), node(b)
        if i is not None:
            cmat[i, i] += c
        if j is not None:
            cmat[j, j] += c
        if i is not None and j is not None:
            cmat[i, j] -= c
            cmat[j, i] -= c
    k = len(WIRED)
    red = cmat[:k, :k]
    if n > k:
        red = red - cmat[:k, k:] @ np.linalg.solve(cmat[k:, k:], cmat[k:, :k])
    out = {}
    for i, a in enumerate(WIRED):
        out[f"CW_{a}"] = float(red[i].sum())          # to gnd: the row sum
        for j in range(i + 1, k):
            out[f"CW_{a}_{WIRED[j]}"] = float(-red[i, j])
    return out


def net_wiring(path, net):
    """Everything on one net in lna_bias's extraction, the other nets taken
    as AC ground (supplies, decoupled bias nodes, the PMOS gate line)."""
    total = 0.0
    for a, b, c in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", subckt(path, "lna_bias")):
        if (a.lower() == net) != (b.lower() == net):
            total += float(c)
    if total <= 0.0:
        fail(f"{path}: no capacitance on {net}")
    return total


def en_edges(run_sp):
    """en's 50 % times (ns) in the wake run (ena = 0): rises and falls."""
    text = open(run_sp).read().replace("\n+", " ")
    m = re.search(r"(?im)^ven\s+en\s+0\s+pwl\((.*?)\)", text)
    if not m:
        fail(f"{run_sp}: no pwl for en")
    words = m.group(1).replace("{ena*vdd}", "0").replace("{vdd}", "1").split()
    scale = {"n": 1.0, "u": 1e3, "p": 1e-3}
    pts = []
    for t, v in zip(words[0::2], words[1::2]):
        t = float(t[:-1]) * scale[t[-1]] if t[-1] in scale else float(t) * 1e9
        pts.append((t, float(v)))
    rises, falls = [], []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v1 != v0:
            (rises if v1 > v0 else falls).append(0.5 * (t0 + t1))
    return rises, falls


def fit_wake(folder):
    """Delay and time constant of the gain envelope after each en edge.
    Up:   a = 1 - exp(-(t - D) / tau) after D, 0 before, with its 1 dB
          point D + tau ln(1 / (1 - 10^(-1/20))) pinned to the bench's
          printed wake_ns (the later of its two wakes), and D by least
          squares on the amplitude (relative to the final gain) over the
          150 ns after the edge of that wake. One exponential cannot follow
          both the fast rise and the slow corner's slow tail (design note
          25), so the 1 dB point, which is what a receiver waits for, is
          the one kept.
    Down: a = exp(-(t - Ds) / taus) after Ds, 1 before: least squares over
          50 ns after both falls."""
    dat = os.path.join(folder, "wake.dat")
    if not os.path.isfile(dat):
        fail(f"no {dat}")
    d = np.loadtxt(dat, skiprows=1)
    t, g = d[:, 0] * 1e9, d[:, 1]
    log = figures(os.path.join(folder, "run.log"))
    for key in ("wake_gain_db", "wake_ns", "wake1_ns", "wake2_ns"):
        if key not in log:
            fail(f"{folder}/run.log has no {key}")
    fin, wake = log["wake_gain_db"], log["wake_ns"]
    a = 10.0 ** ((g - fin) / 20.0)
    rises, falls = en_edges(os.path.join(folder, "run.sp"))
    if len(rises) != 2 or len(falls) < 1:
        fail(f"{folder}: en does not rise twice and fall")
    rise = rises[0] if log["wake1_ns"] >= log["wake2_ns"] else rises[1]
    k1 = np.log(1.0 / (1.0 - 10.0 ** (-1.0 / 20.0)))
    win = (t >= rise) & (t < rise + 150.0)
    x0 = t[win] - rise

    def err_up(dl):
        tau = (wake - dl) / k1
        mod = np.where(x0 >= dl, 1.0 - np.exp(-np.maximum(x0 - dl, 0.0) / tau), 0.0)
        return ((mod - a[win]) ** 2).sum()

    grid = np.arange(0.0, wake - 0.1, 0.1)
    dw = grid[int(np.argmin([err_up(dl) for dl in grid]))]
    grid = np.arange(max(dw - 0.2, 0.0), min(dw + 0.2, wake - 0.01), 0.005)
    dw = grid[int(np.argmin([err_up(dl) for dl in grid]))]
    tw = (wake - dw) / k1

    def best_down(delays, taus):
        found = None
        for dl in delays:
            for tau in taus:
                err = 0.0
                for e in falls:
                    w = (t >= e) & (t < e + 50.0)
                    x = t[w] - e
                    mod = np.where(x >= dl, np.exp(-np.maximum(x - dl, 0.0) / tau), 1.0)
                    err += ((mod - a[w]) ** 2).sum()
                if found is None or err < found[0]:
                    found = (err, dl, tau)
        return found[1], found[2]

    ds, ts = best_down(np.arange(0.0, 20.0, 0.1), np.arange(0.1, 20.0, 0.05))
    ds, ts = best_down(np.arange(max(ds - 0.15, 0), ds + 0.15, 0.01),
                       np.arange(max(ts - 0.08, 0.01), ts + 0.08, 0.005))
    return {"WAKE_DELAY_NS": round(float(dw), 3), "WAKE_TAU_NS": round(float(tw), 4),
            "SLEEP_DELAY_NS": round(float(ds), 3), "SLEEP_TAU_NS": round(float(ts), 4)}, fin, wake


def wake_from(svh):
    """The wake envelope's constants as a parameter file holds them."""
    if not os.path.isfile(svh):
        fail(f"no {svh}: make model-params writes it")
    found = dict(re.findall(r"(?m)^\.(\w+)\(([^()]+)\),?\s*$", open(svh).read()))
    out = {}
    for name in WAKE:
        try:
            out[name] = float(found[name])
        except (KeyError, ValueError):
            fail(f"{svh} has no number for {name}")
    return out


def tree_state():
    """The commit the inputs are at, or 'uncommitted tree' where they differ."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        # its own outputs excluded: the first corner's file would mark the next two
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches", "layout",
                                "model", "signoff", "Makefile", ":(exclude)model/params_*.svh"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "uncommitted tree (no git)"
    return f"uncommitted tree (on {head})" if dirty else f"commit {head}"


def model_figures(svh, work):
    """Run the model with these parameters under Icarus: Av1, Re[Zin], S21."""
    os.makedirs(work, exist_ok=True)
    tb = os.path.join(work, "check.sv")
    with open(tb, "w") as f:
        f.write('module check;\n  liawake_lna #(\n`include "%s"\n  ) dut ();\n  initial begin\n'
                % os.path.abspath(svh))
        for tag, fr in (("3", 3e9), ("5p5", 5.5e9), ("8", 8e9)):
            f.write(f'    $display("av1_{tag}_db = %.6f", dut.av1_db({fr}));\n')
            f.write(f'    $display("rezin_{tag}_ohm = %.6f", dut.rezin_ohm({fr}));\n')
            f.write(f'    $display("s21_{tag}_db = %.6f", dut.s21_db({fr}));\n')
        f.write('    $display("wake_ns = %.6f", dut.wake_ns());\n    $finish;\n  end\nendmodule\n')
    vvp = os.path.join(work, "check.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-s", "check", "-o", vvp, MODEL, tb],
                       capture_output=True, text=True)
    if c.returncode != 0:
        fail(f"the model does not compile with {svh}: {c.stdout}{c.stderr}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"the model did not run with {svh}: {r.stdout}{r.stderr}")
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--vdd", required=True)
    ap.add_argument("--temp", required=True)
    ap.add_argument("--params", required=True, help="the modelparams deck's log, or a signoff sim --out folder of it")
    source = ap.add_mutually_exclusive_group(required=True)
    source.add_argument("--wake", help="signoff sim --out folder of the wake bench, to fit the envelope to")
    source.add_argument("--wake-from", help="a committed parameter file to copy the envelope from (the model bench)")
    ap.add_argument("--sparams", required=True,
                    help="a transistor run's log, or a signoff sim --out folder of sparams, for the check")
    ap.add_argument("--input-netlist", default=INPUT_NETLIST, help="a netlist holding lna_input as extracted")
    ap.add_argument("--bias-netlist", default=BIAS_NETLIST, help="a netlist holding lna_bias as extracted")
    ap.add_argument("--work", help="folder of the check's model run (default build/model/CORNER.check)")
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    in_bench = args.wake_from is not None
    where = f"--corner {args.corner} --at vdd={args.vdd} --at temp={args.temp} --samples 0"

    names = model_parameters()
    plog, slog = run_log(args.params), run_log(args.sparams)
    bench = figures(plog)
    values = {}
    for name, fig in FROM_BENCH.items():
        if fig not in bench:
            fail(f"{plog} printed no {fig} (for {name})")
        values[name] = bench[fig]
    values.update(input_wiring(args.input_netlist))
    values["CW_VB4"] = net_wiring(args.bias_netlist, "vb4")
    values["CW_SWN"] = net_wiring(args.bias_netlist, "sw_n")
    if in_bench:
        values.update(wake_from(args.wake_from))
    else:
        wrun = os.path.dirname(run_log(args.wake))
        wake, final_db, bench_wake = fit_wake(wrun)
        values.update(wake)
    if set(values) != set(names):
        fail(f"the model's parameters and this script's differ: model only "
             f"{sorted(set(names) - set(values))}, script only {sorted(set(values) - set(names))}")

    if in_bench:
        head = [
            f"// {os.path.basename(args.out)}: GENERATED by the model bench (benches/model.sh, model/params.py) "
            f"from its own runs; do not edit.",
            f"// Corner {args.corner}, vdd {args.vdd} V, temp {args.temp} C; "
            f"{tree_state()}; {datetime.date.today().isoformat()}.",
            f"// Devices: benches/modelparams.sp on the schematic blocks (ip/*.sp) at this corner ({plog}).",
            f"// Wiring: lna_input and lna_bias as extracted in "
            f"{' and '.join(dict.fromkeys([args.input_netlist, args.bias_netlist]))}.",
            # the wake bench's run is not this bench's to read
            f"// Wake envelope: {', '.join(WAKE)} copied from {args.wake_from}, the committed file; "
            f"a command bench cannot share the wake bench's run, and S21 does not use them.",
        ]
    else:
        head = [
            f"// model/params_{args.corner}.svh: GENERATED by `make model-params` (model/params.py); do not edit.",
            f"// Corner {args.corner} at its own point, vdd {args.vdd} V, temp {args.temp} C; "
            f"{tree_state()}; {datetime.date.today().isoformat()}.",
            f"// Devices: signoff sim signoff/liawake.toml modelparams --schematic {where} ({plog}).",
            f"// Wiring: {args.input_netlist} and {args.bias_netlist} (make extracted).",
            f"// Wake envelope: fitted to wake.dat of signoff sim signoff/liawake.toml wake {where} "
            f"({wrun}); final gain {final_db:.4f} dB.",
        ]
    body = [f".{n}({values[n]:.8g})" for n in names]
    text = "\n".join(head) + "\n" + ",\n".join(body) + "\n"
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)

    # the check
    got = model_figures(tmp, args.work or os.path.join("build", "model", args.corner + ".check"))
    sp = figures(slog)
    rows = []
    for key in CHECKED:
        if key not in sp:
            fail(f"{slog} printed no {key}")
        rows.append(f"{key} model {got[key]:.3f} bench {sp[key]:.3f} (model - bench {got[key] - sp[key]:+.3f})")
    if in_bench:
        against = f"the transistors of this run ({slog})"
        wake_line = (f"//   Wake time: model {got['wake_ns']:.3f} ns, the 1 dB point of the envelope "
                     f"copied from {args.wake_from}.")
    else:
        against = f"signoff sim signoff/liawake.toml sparams {where} ({os.path.dirname(slog)})"
        wake_line = (f"//   Wake time: model {got['wake_ns']:.3f} ns (the fitted envelope's 1 dB point), "
                     f"the wake bench's wake_ns {bench_wake:.3f} ns (the fit pins the one to the other).")
    check = [f"// Check, not a parameter: the model against {against}:",
             "//   " + "; ".join(rows[:3]) + ";",
             "//   " + rows[3] + "; Re[Zin] at 5.5 GHz (model) " + f"{got['rezin_5p5_ohm']:.3f} ohm; "
             + rows[4] + ".",
             wake_line]
    text = "\n".join(head + check) + "\n" + ",\n".join(body) + "\n"
    with open(args.out, "w") as f:
        f.write(text)
    os.remove(tmp)
    print(f"{args.out}: {len(names)} parameters")
    for line in check:
        print(line[3:])


if __name__ == "__main__":
    main()
