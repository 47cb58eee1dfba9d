#!/usr/bin/env python3
"""The datasheet of liawake-lna, generated from one sign-off run.

Reads RUN, the folder of one `signoff run signoff/liawake.toml` (default
build/signoff/liawake): report.json (verdict, each row's item, the inputs'
hashes) and, for each bench run, spec/BENCH/POINT/: its log (run.log, or
command.log of a command bench, post.log of a post script) with every line
"name = number" the bench printed, and the files it wrote: lna.s2p
(sparams), nf.dat (noise), wake.dat (wake). POINT is the corner, then temp_T, vdd_V and sample_N where the run
changed them. Also reads CORE/report.json (`signoff run signoff/core.toml`)
for the drawn cells' area and wiring, signoff/liawake.toml with the limits
it includes, signoff/pending and README.md's pin table.

Writes OUT/datasheet.md (default doc/) and its plots (scripts/plots.py).
A part the run lacks is an error naming it; --partial (development only,
never for the committed file) marks it "not in this run" instead.

    python3 scripts/datasheet.py [--run DIR] [--core DIR] [--commit SHA] [--out DIR] [--partial]
"""
import argparse, datetime, hashlib, json, math, os, re, subprocess, sys, tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import plots  # noqa: E402 (matplotlib is imported only when plotting)

CONFIG = Path("signoff/liawake.toml")
# a figure line as signoff reads it from a deck's output ('signoff help spec')
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
# the unit a figure's name ends in; below, the few that name none (meas results in SI, ratios)
SUFFIX = {"db": "dB", "dbm": "dBm", "ns": "ns", "ua": "uA", "ma": "mA", "mw": "mW", "v": "V", "ohm": "ohm", "ps": "ps", "ghz": "GHz", "pj": "pJ"}
NAMED = {"t50a": "s", "t50b": "s", "ivdd": "A", "irefm": "A", "ic1avg": "A", "ic2avg": "A", "ic3avg": "A", "ioff": "A",
         "ioff0": "A", "m_ic1on": "mA", "m_vswon": "V", "m_vsw300": "V", "m_sw": "V", "k_min": "1", "mu_min": "1",
         "im3_slope": "dB/dB", "im3_slope_low": "dB/dB", "im3_slope_high": "dB/dB", "points_ref": "count"}
STATUS = {"pass": "met", "fail": "missed", "error": "no value (error)", "open": "missed, open (signoff/pending)"}
MODEL = ["s21_err_db", "s21_err_3_db", "s21_err_8_db", "model_s21_5p5_db", "sim_s21_5p5_db", "shipped_s21_err_db", "model_wake_ns"]
TYP = "typ = tt at 1.5 V, 27 C"
BOX = f"min over corners and box | where | {TYP} | max over corners and box | where"


class Missing(Exception):
    pass


def fmt(x):
    return "" if x is None else f"{x:.4g}"


def unit_of(name):
    return NAMED.get(name) or SUFFIX.get(name.rsplit("_", 1)[-1].lower(), "?")


def where(p):
    return f"{p[0]} sample {p[3]}" if p[3] else f"{p[0]}, {p[1]:g} V, {p[2]:g} C"


def limit_text(row):
    return " and ".join(f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row) + f" {row.get('unit', '')}".rstrip()


def config():
    """The configuration with what it includes (those first): corners, benches, rows."""
    merged, path = {"corner": [], "bench": [], "spec": []}, CONFIG
    while path:
        part = tomllib.loads(path.read_text())
        for key in merged:
            merged[key] = part.get(key, []) + merged[key]
        path = Path(part["include"]) if "include" in part else None
    merged["corner"] = {c["name"]: c for c in merged["corner"]}
    return merged


class Run:
    """The figures and folders of one run, by bench and point (corner, vdd, temp, sample)."""

    def __init__(self, folder, corners):
        self.folder, self.corners = Path(folder), corners
        if not self.folder.is_dir():
            raise SystemExit(f"datasheet: no run folder {self.folder}; run `signoff run {CONFIG}` first, or give RUN=")
        report = self.folder / "report.json"
        if not report.is_file():
            raise SystemExit(f"datasheet: {report} is missing: {self.folder} is not the folder of a finished `signoff run`")
        self.report = json.loads(report.read_text())
        self.date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        self.figures, self.dirs = {}, {}
        for log in sorted(self.folder.glob("spec/*/*/*.log")):
            if log.name not in ("run.log", "command.log", "post.log"):
                continue
            bench, point = log.parent.parent.name, self.point(log.parent.name)
            self.dirs.setdefault(bench, {})[point] = log.parent
            values = self.figures.setdefault(bench, {}).setdefault(point, {})
            for match in filter(None, map(LINE.match, log.read_text(errors="replace").split("\n"))):
                if re.fullmatch(NUMBER, match[2]) and match[3].strip() != "bytes.":
                    values[match[1].lower()] = float(match[2])

    def point(self, name):
        """(corner, vdd, temp, sample) of a run folder's name, as signoff writes it."""
        corner = next((c for c in sorted(self.corners, key=len, reverse=True) if name == c or name.startswith(c + "_")), None)
        words = name[len(corner or ""):].split("_")[1:]
        got = dict(zip(words[::2], map(float, words[1::2]))) if corner and len(words) % 2 == 0 else None
        if got is None or set(got) - {"vdd", "temp", "sample"}:
            raise SystemExit(f"datasheet: can't read the point of the run folder {name} (corners: {', '.join(self.corners)})")
        own = self.corners[corner]
        return (corner, round(got.get("vdd", own["vdd"]), 6), round(got.get("temp", own["temp"]), 6),
                int(got["sample"]) if "sample" in got else None)

    def own(self, corner):
        return (corner, round(self.corners[corner]["vdd"], 6), round(self.corners[corner]["temp"], 6), None)

    def box(self, bench):
        return {p: v for p, v in self.figures.get(bench, {}).items() if p[3] is None}

    def points(self, row):
        """The points a row is judged at: its corners (default all) x its at-box, or its samples at tt."""
        if row.get("samples"):
            return [self.own("tt")[:3] + (n,) for n in range(1, row["samples"] + 1)]
        listed = lambda v: v if isinstance(v, list) else [v]
        at = row.get("at", {})
        return [(c, round(self.corners[c]["vdd"] if v is None else v, 6), round(self.corners[c]["temp"] if t is None else t, 6), None)
                for c in row.get("corners", list(self.corners)) for v in listed(at.get("vdd")) for t in listed(at.get("temp"))]


class Sheet:
    def __init__(self, args):
        self.args, self.cfg = args, config()
        self.run = Run(args.run, self.cfg["corner"])
        self.missing, self.out = [], []
        spec = self.run.report.get("checks", {}).get("spec", {})
        # {row: (status, text)}: rows are items of the check spec, stretch rows its notes
        self.judged = {i["name"]: ("open" if "pending" in i else i["status"], i["text"]) for i in spec.get("items", [])}
        for note in spec.get("notes", []):
            if m := re.match(r"stretch row (\w+), ([^:]+): (.*)", note):
                self.judged[m[1]] = (m[2], m[3])
        lines = [l.split(None, 1) for l in Path(args.pending or "signoff/pending").read_text().split("\n") if l.strip() and not l.startswith("#")]
        self.pending = {l[0]: (l[1] if len(l) > 1 else "") for l in lines}

    def need(self, ok, what):
        """Go on if ok; otherwise an error, or with --partial a mark in the text and the header."""
        if ok:
            return True
        if not self.args.partial:
            raise Missing(what)
        self.missing.append(what)
        self.out += [f"*Not in this run: {what}.*", ""]
        return False

    def w(self, *lines):
        self.out += lines

    def commit(self):
        """The run's commit: the one given, or that of the checkout the run folder is in, if the tracked inputs the run read
        are unchanged there (report.json holds their hashes)."""
        if self.args.commit:
            return self.args.commit
        git = lambda *a: subprocess.run(["git", *a], capture_output=True, text=True, check=True).stdout
        tracked = set(git("ls-files").split())
        inputs = {p: h for p, h in self.run.report.get("inputs", {}).items() if p in tracked}
        differ = [p for p, h in inputs.items() if not Path(p).is_file() or hashlib.sha256(Path(p).read_bytes()).hexdigest() != h]
        if differ or not inputs:
            raise SystemExit(f"datasheet: the run's inputs differ from the files of {Path.cwd()} ({', '.join(differ[:4]) or 'none listed'}): "
                             "give the run's commit, COMMIT=...")
        dirty = [line[3:] for line in git("status", "--porcelain", "--", *inputs).split("\n") if line.strip()]
        if dirty and not self.args.partial:
            raise SystemExit(f"datasheet: the run read uncommitted files ({', '.join(dirty[:4])}): commit, run again, or give COMMIT=")
        return git("rev-parse", "--short", "HEAD").strip() + (f" with uncommitted changes to {', '.join(dirty)}" if dirty else "")

    # the rows
    def row(self, row):
        """(values [(value, point)], points wanted, worst (value, point) or None) of a row, from the run's figures."""
        bench, figure = row["figure"].split(".")
        runs, wanted = self.run.figures.get(bench, {}), self.run.points(row)
        got = [(runs[p][figure], p) for p in wanted if figure in runs.get(p, {})]
        margin = lambda g: min(g[0] - row.get("min", -math.inf), row.get("max", math.inf) - g[0])
        return got, len(wanted), min(got, key=margin) if got else None

    def rows(self):
        self.w("## The specification's rows", "",
               f"Every row of {CONFIG} (first the locked limits, then the project's own rows), as `signoff run` judged it "
               "(status from report.json); worst, least and greatest over the row's own points, from the figures its bench printed "
               "in the run. Stretch rows gate nothing: a missed one stands here, and under Missed and open, as missed.", "",
               "| row | what | limit | worst | where | least | greatest | points | status |", "|---|---|---|---|---|---|---|---|---|")
        for row in self.cfg["spec"]:
            got, wanted, worst = self.row(row)
            status, text = self.judged.get(row["name"], (None, None))
            if not self.args.partial and status is None:
                raise Missing(f"row {row['name']}'s verdict in report.json")
            if not self.args.partial and len(got) < wanted and status in ("pass", "met"):
                raise Missing(f"row {row['name']}'s figures: {len(got)} of {wanted} points in the run folders")
            if status is None:
                self.missing.append(f"row {row['name']}'s verdict")
            told = re.match(NUMBER, text or "")
            if worst and told and abs(float(told[0]) - worst[0]) > 1e-4 * max(1, abs(worst[0])):
                raise SystemExit(f"datasheet: row {row['name']}: report.json gives {told[0]}, the run folders {worst[0]}")
            cells = [fmt(worst[0]), where(worst[1]), fmt(min(got)[0]), fmt(max(got)[0])] if got else ["", (text or "")[:80], "", ""]
            words = STATUS.get(status, status or "not judged in this run") + " (stretch)" * bool(row.get("stretch"))
            self.w(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | " + " | ".join(cells) + f" | {len(got)} of {wanted} | {words} |")
        self.w("")

    def missed(self):
        self.w("## Missed and open", "",
               "Every stretch row that missed, and every row of signoff/pending"
               + (" as brought up to date after this run" if self.args.pending else "")
               + " (keys NAME:CHECK:ITEM are the sign-off's rows, the "
               "others the project's own, whose text carries its figures and names their run), with its figures.", "",
               "| key | kind | figures in this run | limit, or the list's text |", "|---|---|---|---|")
        summary = lambda r, g, n, worst: (f"worst {fmt(worst[0])} {r.get('unit', '')} at {where(worst[1])}; {fmt(min(g)[0])} to "
                                          f"{fmt(max(g)[0])} over {len(g)} of {n} points" if worst else "no value in this run")
        by_name = {r["name"]: r for r in self.cfg["spec"]}
        for r in self.cfg["spec"]:
            got, wanted, worst = self.row(r)
            status = self.judged.get(r["name"], ("",))[0]
            lost = not worst or worst[0] < r.get("min", -math.inf) or worst[0] > r.get("max", math.inf)
            if r.get("stretch") and (status.startswith("missed") or not status and lost):
                self.w(f"| {r['name']} | stretch row, {status or 'not judged in this run'} | {summary(r, got, wanted, worst)} | {limit_text(r)} |")
        for key, reason in self.pending.items():
            r = by_name.get(key.split(":")[-1]) if key.count(":") == 2 else None
            figures = summary(r, *self.row(r)) if r else ""
            kind = "sign-off row" if ":" in key else "the project's own"
            self.w(f"| {key} | {kind} | {figures} | {reason.replace('|', '/')} |")
        self.w("")

    # every printed figure
    def describe(self, points):
        """The points of a bench in words: a grid of corners x vdd x temp where they make one, and the own points outside it."""
        own = {self.run.own(c) for c in self.run.corners}
        grid_of = [p for p in points if p not in own]
        corners = sorted({p[0] for p in grid_of}, key=list(self.run.corners).index)
        vdds, temps = sorted({p[1] for p in grid_of}), sorted({p[2] for p in grid_of})
        grid = {(c, v, t, None) for c in corners for v in vdds for t in temps}
        if grid_of and grid <= set(points):
            text = f"{', '.join(corners)} x vdd {{{', '.join(f'{v:g}' for v in vdds)}}} V x temp {{{', '.join(f'{t:g}' for t in temps)}}} C"
            rest = sorted(set(points) - grid)
        else:
            text, rest = "", sorted(points)
        more = "; ".join(where(p) + " (its own point)" * (p in own) for p in rest)
        return "; and ".join(filter(None, [text, more])) + f" ({len(points)} run{'s' * (len(points) > 1)})"

    def table(self, rows, last):
        self.w(f"| figure | unit | {BOX} | {last} |", "|---|---|---|---|---|---|---|---|")
        for name, unit, values, typ, note in rows:
            lo, hi = min(values, key=lambda v: v[0]), max(values, key=lambda v: v[0])
            self.w(f"| {name} | {unit} | {fmt(lo[0])} | {where(lo[1])} | {fmt(typ)} | {fmt(hi[0])} | {where(hi[1])} | {note} |")
        self.w("")

    def benches(self):
        self.w("## Every printed figure", "",
               "Every figure each bench printed in the run (the lines \"name = number\" of its log), over all its runs outside the "
               f"mismatch samples: min and max with the point where each occurs, and typ, the run at the typical corner's own point "
               "(tt, 1.5 V, 27 C; blank where the bench has no run there). The rows' limits stand beside their figures. The unit is "
               "the one the name ends in; the few names without one are ngspice measures in SI units or ratios (1).", "")
        # a bench no row uses is not run by `signoff run` (modelparams: the model's parameters, make model-params)
        used = {r["figure"].split(".")[0] for r in self.cfg["spec"]}
        for bench in (b for b in self.cfg["bench"] if b["name"] in used):
            name, box = bench["name"], self.run.box(bench["name"])
            deck = Path(bench.get("deck", "")).read_text().split("\n") if bench.get("deck") else [name]
            title = deck[0].lstrip("* ") + (" " + deck[1].lstrip("* ") if deck[0].endswith(",") else "")
            self.w(f"### {title}", "")
            if not self.need(box, f"bench {name}"):
                continue
            self.w(f"Runs: {self.describe(box)}.", "")
            typ = box.get(self.run.own("tt"), {})
            names = list(dict.fromkeys(n for v in box.values() for n in v))
            self.table([(n, unit_of(n), [(v[n], p) for p, v in box.items() if n in v], typ.get(n), self.limits(name, n)) for n in names], "limit (row)")
            mismatch = [r for r in self.cfg["spec"] if r.get("samples") and r["figure"].startswith(name + ".")]
            samples = {p: v for p, v in self.run.figures[name].items() if p[3]}
            if mismatch and self.need(samples, f"bench {name}'s mismatch samples"):
                self.w(f"Mismatch, {len(samples)} samples at tt, 1.5 V, 27 C: each mismatch row's figure over the samples.", "",
                       "| row | figure | unit | min over samples | sample | max over samples | sample | limit |", "|---|---|---|---|---|---|---|---|")
                for r in mismatch:
                    f, (got, wanted, _) = r["figure"].split(".")[1], self.row(r)
                    if self.need(len(got) == wanted, f"{r['name']}: {len(got)} of {wanted} samples"):
                        lo, hi = min(got), max(got)
                        self.w(f"| {r['name']} | {f} | {unit_of(f)} | {fmt(lo[0])} | {lo[1][3]} | {fmt(hi[0])} | {hi[1][3]} | {limit_text(r)} |")
                self.w("")

    def touchstone(self):
        self.w("## Computed from the run's Touchstone files", "",
               "Computed by scripts/datasheet.py (scripts/plots.py) from the lna.s2p the sparams bench wrote at each of its runs "
               "(0.5 to 20 GHz, 50 ohm), named s2p.NAME: figures the specification does not bound but an integrator needs. Flatness is the highest "
               "less the lowest S21 from 3 to 8 GHz; group delay is -d(phase of S21)/d(omega), from the unwrapped phase; out-of-band "
               "gain is the highest S21 below 3 GHz and above 8 GHz. K and mu are recomputed from each file and held against the "
               "bench's printed k_min and mu_min, S21 at 5.5 GHz against its s21_5p5_db, and the flatness against its s21_ripple_db "
               "(they must agree within 0.2 %).", "")
        dirs = {p: d for p, d in self.run.dirs.get("sparams", {}).items() if p[3] is None}
        computed = {}
        for p, d in dirs.items():
            if self.need((d / "lna.s2p").is_file(), f"{d}/lna.s2p"):
                f, sp = plots.read_s2p(d / "lna.s2p")
                computed[p] = c = plots.sparam_figures(f, sp)
                c["s21_5p5_db"] = float(plots.db(sp[abs(f - 5.5e9).argmin(), 1, 0]))
                for name, printed in (("k_min", "k_min"), ("mu_min", "mu_min"), ("s21_5p5_db", "s21_5p5_db"), ("s21_flatness_db", "s21_ripple_db")):
                    told = self.run.figures["sparams"][p].get(printed)
                    if told is not None and abs(c[name] - told) > 2e-3 * max(1, abs(told)):
                        raise SystemExit(f"datasheet: {d}/lna.s2p gives {name} {c[name]:.4g}, the bench printed {printed} {told:.4g}")
        if not self.need(computed, "the sparams bench's Touchstone files"):
            return
        typ = computed.get(self.run.own("tt"), {})
        self.table([(f"s2p.{n}", unit_of(n), [(c[n], p) for p, c in computed.items()], typ.get(n), plots.NOTES[n]) for n in plots.NOTES], "over")

    # key figures, the core, the model
    def limits(self, bench, figure):
        """The rows' limits on a figure: "<= -6 dB (s11, s11_tt); stretch <= -10 dB (s11_stretch)"."""
        by = {}
        for r in self.cfg["spec"]:
            if r["figure"] == f"{bench}.{figure}":
                by.setdefault("stretch " * bool(r.get("stretch")) + limit_text(r), []).append(r["name"])
        return "; ".join(f"{limit} ({', '.join(names)})" for limit, names in by.items())

    def key(self):
        self.w("## Main figures", "",
               f"Columns: min and max over each bench's runs outside the mismatch samples, {TYP}. "
               "S21's row figure is its lowest from 3 to 8 GHz; its highest and its value at 5.5 GHz are printed figures of their own.", "",
               "| figure | printed as | unit | min | typ | max | over | limit (row) |", "|---|---|---|---|---|---|---|---|")
        for text, bench, name in (("S21 at 5.5 GHz", "sparams", "s21_5p5_db"), ("S21, lowest from 3 to 8 GHz", "sparams", "s21_min_db"),
                                  ("S21, highest from 3 to 8 GHz", "sparams", "s21_max_db"), ("S11, highest from 3 to 8 GHz", "sparams", "s11_max_db"),
                                  ("S22, highest from 3 to 8 GHz", "sparams", "s22_max_db"),
                                  ("S21, highest less lowest from 3 to 8 GHz", "sparams", "s21_ripple_db"),
                                  ("S21, highest from 0.5 to 2.4 GHz less lowest from 3 to 8 GHz", "sparams", "s21_below_db"),
                                  ("Q2's collector current", "sparams", "ic2_ma"), ("noise figure at 5.5 GHz", "noise", "nf_5p5_db"),
                                  ("noise figure, highest from 3 to 8 GHz", "noise", "nf_max_db"), ("input IP3, tones at 5.4 and 5.6 GHz", "twotone", "iip3_dbm"),
                                  ("supply power, enabled: vdd x (supply current + iref)", "wake", "power_mw"),
                                  ("off current, en low, iref on", "off", "off_ua"), ("off current, en low, iref stopped", "off", "off_iref0_ua"),
                                  ("wake: en edge to gain within 1 dB of final", "wake", "wake_ns"),
                                  ("supply current settled within 1 % after en", "wake", "idd_settle_ns"),
                                  ("energy above the settled supply current, first wake", "wake", "wake1_energy_pj"),
                                  ("energy above the settled supply current, wake after 100 ns of sleep", "wake", "wake2_energy_pj")):
            box = {p: v[name] for p, v in self.run.box(bench).items() if name in v}
            if self.need(box, f"{bench}.{name}"):
                self.w(f"| {text} | {bench}.{name} | {unit_of(name)} | {fmt(min(box.values()))} | {fmt(box.get(self.run.own('tt')))} | "
                       f"{fmt(max(box.values()))} | {self.describe(box)} | {self.limits(bench, name)} |")
        self.w("", "### The drawn core", "", "Each cell's drawn area and the wiring capacitance of its extraction (capacitance only).", "",
               "| cell | area (um2) | wiring (fF) | from |", "|---|---|---|---|")
        figures, source, core = self.run.report.get("figures", {}), "the run's report", self.args.core / "report.json"
        if not any(k.endswith(".area_um2") for k in figures) and core.is_file():
            core_report = json.loads(core.read_text())
            figures = core_report.get("figures", {})
            source = f"`signoff run signoff/core.toml` of the same checkout, verdict SIGNOFF {core_report.get('verdict')}"
        for cell in ("lna_input", "lna_bias"):
            if self.need(f"{cell}.area_um2" in figures and f"{cell}.wiring_fF" in figures, f"{cell}'s area and wiring (nor in {self.args.core_shown}/report.json)"):
                self.w(f"| {cell} | {figures[f'{cell}.area_um2']:.0f} | {figures[f'{cell}.wiring_fF']:.0f} | {source} |")
        self.w("")

    def model(self):
        self.w("## The SystemVerilog model and its error", "",
               "model/liawake_lna.sv is a real-number model: its band gain comes from the circuit's small-signal equations, its wake "
               "transient is a delay and a settling fitted to the wake bench. At each corner's own point the model bench makes the "
               "model's parameters in its own run (the modelparams deck on the schematic blocks, the drawn cells' wiring from their "
               "extraction) and runs the model and the transistors. s21_err_db, |model - transistors| of S21 at 5.5 GHz, is the "
               "locked row model_s21 (<= 1 dB), and the model's own S21 there is held to the specification's 12 dB (row model_gain). "
               "shipped_s21_err_db is the same error with the committed parameters (row model_shipped, <= 1 dB). The other figures "
               "are printed, not gated. The wake envelope is the committed one in both. Beside them, the wake bench's wake_ns at the "
               "same point: the committed fit pins the envelope's 1 dB point to it (model/params.py, design note 25), so the two "
               "wake times agree while the committed parameters are this circuit's, and the envelope's early part is the fit's own.", "")
        runs, rows = self.run.figures.get("model", {}), []
        for corner in self.run.corners:
            p = self.run.own(corner)
            if self.need(p in runs, f"the model bench at {where(p)}"):
                wake = self.run.figures.get("wake", {}).get(p, {}).get("wake_ns")
                rows.append(f"| {where(p)} | " + " | ".join(fmt(runs[p].get(n)) for n in MODEL) + f" | {fmt(wake)} |")
        if rows:
            self.w("| point | " + " | ".join(f"model.{n} ({unit_of(n)})" for n in MODEL) + " | wake.wake_ns (ns) |",
                   "|---" * (len(MODEL) + 2) + "|", *rows, "")

    def crossings(self):
        """The rows of `make crossings` (passives against transistors), when its folder is given."""
        if not self.args.crossings:
            return
        runs = ["blocks.slow", "blocks.fast", "blocks.slow_bcs", "blocks.fast_wcs", "macro.slow_bcs", "macro.fast_wcs"]
        self.w("## Crossings", "",
               f"`make crossings` of commit {self.args.crossings_commit}, outside CI: each block's shortest bench with the passives "
               "crossed against the transistors (slow_bcs: ss MOS, wcs HBT, bcs resistors and capacitors; fast_wcs: ff MOS, bcs HBT, "
               "wcs resistors and capacitors), and lna_input's and lna_bias's block rows over the box at slow and fast too. "
               "Each row is the worst over its points; the rows named \"typical corner\" are left out.", "",
               "| run | row | limit | worst | unit | where | status |", "|---|---|---|---|---|---|---|")
        for name in runs:
            table = self.args.crossings / name / "spec" / "table.md"
            if not self.need(table.is_file(), f"{table} (make crossings)"):
                continue
            rows = [l.strip("|").split("|") for l in table.read_text().split("\n")[2:] if l.startswith("|")]
            if not rows:
                raise SystemExit(f"datasheet: {table} has no rows")
            for cells in rows:
                if len(cells) != 8:
                    raise SystemExit(f"datasheet: {table}: a row of {len(cells)} cells, not 8")
                row, limit, worst, unit, where, _, _, status = (c.strip() for c in cells)
                if "typical corner" not in row:
                    self.w(f"| {name} | {row} | {limit} | {worst} | {unit} | {where} | {status} |")
        self.w("")

    # the page
    def write(self, commit):
        run, out = self.run, Path(self.args.out)
        label = f"`signoff run {CONFIG}` of commit {commit}, ended {run.date:%Y-%m-%d %H:%M} UTC"
        self.w("## What it is", "",
               "liawake-lna is a 3 to 8 GHz wideband low-noise amplifier macro on IHP SG13G2 for the front end of a duty-cycled "
               "impulse-radio receiver. Its npn13G2 input stage has no passive ladder ahead of it: the input is matched through "
               "Q1's base-collector capacitance Ccb, loaded by a series Rd-Ld-Cd network whose Cd synthesises a noiseless real "
               "input part. A second common-emitter stage with rsil shunt feedback and an emitter follower into 50 ohm follow. "
               "A bias cell of sg13_hv devices mirrors a 100 uA reference and precharges the bias nodes, so that the macro wakes "
               "from zero bias to full gain in under 150 ns; en is a pin and there is no logic.", "")
        pins = re.search(r"## Pins of lna_top\n(.*?)\n## ", Path("README.md").read_text(), re.S)
        if not pins:
            raise SystemExit("datasheet: README.md has no section 'Pins of lna_top'")
        self.w("## Pins", "", "As README.md gives them (Pins of lna_top).", "", pins[1].strip(), "")
        self.w("## Operating conditions", "", "| corner | process | resistors, capacitors, HBT | vdd (V) | temp (C) |", "|---|---|---|---|---|")
        for c in self.cfg["corner"].values():
            self.w(f"| {c['name']} | {c['process']} | {c.get('res', 'typ')}, {c.get('cap', 'typ')}, {c.get('hbt', 'typ')} | {c['vdd']:g} | {c['temp']:g} |")
        listed = lambda v: v if isinstance(v, list) else [v]
        span = {k: [c[k] for c in self.cfg["corner"].values()] + [x for r in self.cfg["spec"] for x in listed(r.get("at", {}).get(k, []))]
                for k in ("vdd", "temp")}
        box = next(r["at"] for r in self.cfg["spec"] if isinstance(r.get("at", {}).get("vdd"), list) and isinstance(r["at"].get("temp"), list))
        self.w("", f"Supply {min(span['vdd']):g} to {max(span['vdd']):g} V, {min(span['temp']):g} to {max(span['temp']):g} C. The locked "
               f"rows hold at every corner over the box vdd {{{', '.join(map(str, box['vdd']))}}} V x temp {{{', '.join(map(str, box['temp']))}}} C "
               "(the off current at 85 C, the power at tt); wcs and bcs are the kit's worst- and best-case sets. Mismatch rows run at "
               "tt, 1.5 V, 27 C.", "",
               "The VCE rule is shown for RF inputs up to -35 dBm a tone (the twotone bench). Larger inputs, still below the 1 dB "
               "compression point, fail it. With en high, vdd must ramp from 0 in 1 us or longer (the vddramp bench). Faster ramps "
               "with en high fail the VCE rule.", "")
        self.key(); self.rows(); self.missed(); self.benches(); self.touchstone(); self.model(); self.crossings()
        self.w("## Touchstone files", "",
               "The run's files are spec/sparams/POINT/lna.s2p in its folder: 2-port, S as real and imaginary parts, 50 ohm, 0.5 to "
               "20 GHz in 0.1 GHz steps. They are not committed. To make one at any point: `make sparams CORNER=slow TEMP=85` leaves "
               "build/lna_<corner>_<vdd>V_<temp>C.s2p, here build/lna_slow_1.35V_85C.s2p (VDD and TEMP default to the corner's own).", "")
        self.w("## Plots", "")
        # the drawn cells' pictures beside the datasheet (doc/), else in the run's checkout
        pics = out if (out / "lna_input.png").is_file() else Path.cwd() / "doc"
        layouts = [cell for cell in ("lna_input", "lna_bias") if self.need((pics / f"{cell}.png").is_file(), f"{pics}/{cell}.png (make png)")]
        for png, caption in plots.make_all(self, out, label):
            self.w(f"![{png}]({png})", "", f"*{caption}. Run: {label}.*", "")
        for cell in layouts:
            self.w(f"![{cell}]({os.path.relpath(pics / f'{cell}.png', out)})", "",
                   f"*{cell} as layout/core.py draws it (picture by layout/png.py, `make png`; not from this run).*", "")
        head = [f"<!-- generated by `make datasheet` (python3 scripts/datasheet.py{' --partial' * self.args.partial}) on "
                f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d} from {label}; do not edit by hand -->", "",
                "# liawake-lna: datasheet", "",
                f"Generated by scripts/datasheet.py from one run: {label}; signoff {run.report.get('version')}, verdict "
                f"SIGNOFF {run.report.get('verdict')}" + (f" (not run: {', '.join(run.report['not_run'])})" if run.report.get("not_run") else "") + ".", ""]
        if self.args.partial:
            head += ["**DEVELOPMENT CUT (--partial), not for commit.** Not in this run: " + ("; ".join(self.missing) or "nothing") + ".", ""]
        (out / "datasheet.md").write_text("\n".join(head + self.out) + "\n")
        print(f"datasheet: wrote {out / 'datasheet.md'} from {self.args.shown}" + (f"; not in this run: {len(self.missing)} parts" if self.missing else ""))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default="build/signoff/liawake", help="the folder of `signoff run signoff/liawake.toml`")
    parser.add_argument("--core", default="build/signoff/core", help="the folder of `signoff run signoff/core.toml`")
    parser.add_argument("--commit", help="the commit of the run (default: this checkout's, if the run's tracked inputs equal it)")
    parser.add_argument("--out", default="doc", help="where datasheet.md and the plots go")
    parser.add_argument("--pending", help="the open list to print (default: the run checkout's signoff/pending); the list as brought up to date after that run")
    parser.add_argument("--crossings", help="the folder of `make crossings` (build/crossings), whose rows the datasheet lists")
    parser.add_argument("--crossings-commit", help="the commit that `make crossings` ran on")
    parser.add_argument("--partial", action="store_true", help="development only: mark what the run lacks instead of stopping")
    args = parser.parse_args()
    # The project's own files (configuration, pending list, README, decks) are read from the checkout the run folder
    # is in (else this script's), so that the text is of the run's commit; the datasheet goes to --out.
    args.shown, args.core_shown = args.run, args.core
    if not Path(args.run).is_dir():
        raise SystemExit(f"datasheet: no run folder {args.run}; run `signoff run {CONFIG}` first (make check), or give RUN=")
    args.run, args.core, args.out = (Path(a).resolve() for a in (args.run, args.core, args.out))
    if args.crossings:
        args.crossings = Path(args.crossings).resolve()
        if not args.crossings.is_dir():
            raise SystemExit(f"datasheet: no crossings folder {args.crossings}; run make crossings first")
        if not args.crossings_commit:
            raise SystemExit("datasheet: give the commit that make crossings ran on (CROSSINGS_COMMIT=)")
    if args.pending:
        args.pending = Path(args.pending).resolve()
        if not args.pending.is_file():
            raise SystemExit(f"datasheet: no open list {args.pending}")
    top = subprocess.run(["git", "-C", str(args.run), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if top.returncode and not args.commit:
        raise SystemExit(f"datasheet: {args.run} is in no git checkout, so its commit is unknown: give COMMIT=")
    os.chdir(top.stdout.strip() if top.returncode == 0 else Path(__file__).resolve().parent.parent)
    for need in (CONFIG, Path("signoff/pending"), Path("README.md")):
        if not need.is_file():
            raise SystemExit(f"datasheet: no {need} in {Path.cwd()}, the checkout the run was made in")
    args.out.mkdir(parents=True, exist_ok=True)
    sheet = Sheet(args)
    try:
        sheet.write(sheet.commit())
    except Missing as error:
        raise SystemExit(f"datasheet: the run {args.shown} lacks {error} (--partial marks it instead, for development only)")


if __name__ == "__main__":
    main()
