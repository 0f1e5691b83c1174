#!/usr/bin/env python3
"""Records of whole sign-off runs, and README.md's results table made from them.

    python3 doc/make_results.py --save LOG                 # after `signoff run signoff/kul-strobe-pll.toml`
    python3 doc/make_results.py --save LOG --config divbuf # after `signoff run signoff/divbuf.toml`
    python3 doc/make_results.py                            # rewrite the tables of README.md and doc/datasheet.md

--save copies, from the run's folder (build/, not kept), into doc/runs/signoff/ (the loop) or
doc/runs/signoff-divbuf/ (the drawn divider alone): the verdict line and
the run's date (verdict.txt), the sign-off's own tables (table.md, values.csv), and the printed output of every
bench run but the mismatch samples (BENCH-CORNER[-AT].txt; the samples' figures are in values.csv). Each copied
file opens with a line naming the command that made it. The README's table is then made from these committed
copies only, with the limits from the locked file and the reasons from signoff/pending; its last column says what
each bench simulated (from the configuration's benches and [[cell]] entries), since signoff's own status reads
'on the schematic' whenever any cell of a run is a schematic.
"""
import argparse
import csv
import re
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
CORNERS = ("tt", "slow", "fast")
# self-biased row -> the fallback (mirror) mode's row of the same figure
FALLBACK = {"range_low": "fallback_range_low", "range_high": "fallback_range_high", "rand_jitter": "fallback_rj",
            "startup_margin": "fallback_startup", "vco_mm_startup": "vco_mm_mirror_startup"}
# each configuration: its run folder (not kept), where its record is committed, its locked limits
CONFIGS = {
    "kul-strobe-pll": (ROOT / "build" / "signoff" / "kul-strobe-pll", ROOT / "doc" / "runs" / "signoff",
                       ROOT / "signoff" / "kul-strobe-pll.limits.toml"),
    "divbuf": (ROOT / "build" / "signoff" / "divbuf", ROOT / "doc" / "runs" / "signoff-divbuf",
               ROOT / "signoff" / "divbuf.limits.toml"),
}
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def command(config):
    return f"signoff run signoff/{config}.toml"


def local(text, run):
    """The run's printed output with its run-folder paths shortened to <run>/ (the folder is not committed)."""
    folder = re.escape("/".join(run.parts[-3:]))          # the run folder, relative to the project
    return re.sub(rf"(?:/[\w.\-]+)*/?{folder}/?", "<run>/", text)


def save(log, config):
    """Copy the run's record into its doc/runs/ folder (emptied first, so that no older run's file stays)."""
    RUN, SAVED, _ = CONFIGS[config]
    COMMAND = command(config)
    table = RUN / "spec" / "table.md"
    if not table.exists():
        sys.exit(f"{table.relative_to(ROOT)} is missing: run '{COMMAND}' first")
    text = Path(log).read_text()
    verdicts = re.findall(r"^SIGNOFF (?:PASS|OPEN|FAIL|ERROR|PARTIAL).*$", text, re.M)
    if not verdicts:
        sys.exit(f"{log}: no verdict line")
    if SAVED.exists():
        shutil.rmtree(SAVED)
    SAVED.mkdir(parents=True)
    (SAVED / "verdict.txt").write_text(f"{COMMAND}   (its printed output; <run>/ is the run's folder, not kept)\n"
                                        f"{local(text, RUN)}")
    for name in ["table.md", "values.csv"]:
        (SAVED / name).write_text(f"<!-- {COMMAND} (its spec/{name}) -->\n" if name.endswith(".md")
                                  else f"# {COMMAND} (its spec/{name})\n")
        with open(SAVED / name, "a") as fo:
            fo.write((RUN / "spec" / name).read_text())
    n = 0
    for cmdlog in sorted((RUN / "spec").glob("*/*/command.log")):
        bench, where = cmdlog.parent.parent.name, cmdlog.parent.name
        if re.search(r"sample|seed|mc\d", where):
            continue
        out = SAVED / f"{bench}-{where}.txt"
        out.write_text(f"{COMMAND}   (bench {bench}, {where}: its printed output)\n{local(cmdlog.read_text(), RUN)}")
        n += 1
    print(f"{SAVED.relative_to(ROOT)}/: verdict, table.md, values.csv and {n} bench outputs")


def sources(config):
    """bench -> what its figures were simulated on, from the configuration's benches and [[cell]] entries: signoff's
    own status says 'on the schematic' whenever any cell of a run is a schematic."""
    cfg = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    include = cfg.get("include", [])
    include = [include] if isinstance(include, str) else include
    parts = [cfg] + [tomllib.loads((ROOT / p).read_text()) for p in include if "/parts/" in p]
    extracted = {c["name"] for c in cfg.get("cell", []) if c.get("extracted")}
    out = {}
    for part in parts:
        for b in part.get("bench", []):
            cells = b.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            drawn = sorted(extracted & set(cells))
            if not cells:
                what = "no transistor netlist"
            elif drawn and len(drawn) == len(cells):
                what = "extracted layout"
            elif drawn:
                what = f"{', '.join(drawn)} extracted, the other blocks' schematics"
            else:
                what = "schematics"
            if b["name"] == "model":
                what = f"model, from blocks measured on {what}"
            elif b["name"] == "rtl":
                what = "RTL, with the edge model as its plant"
            out[b["name"]] = what
    return out


def rows_of(config, pending):
    """The README's rows of one configuration's saved record, and its verdict line."""
    _, SAVED, LIMITS = CONFIGS[config]
    table = SAVED / "table.md"
    verdict = SAVED / "verdict.txt"
    if not table.exists() or not verdict.exists():
        sys.exit(f"{SAVED.relative_to(ROOT)}/ holds no saved run: run 'python3 doc/make_results.py --save LOG "
                 f"--config {config}' after '{command(config)}'")
    vline = re.findall(r"^SIGNOFF \w+.*$", verdict.read_text(), re.M)[-1]
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    if config == "kul-strobe-pll":
        for part in sorted((ROOT / "signoff" / "parts").glob("*.toml")):      # the project's own rows
            specs += [dict(r, project=True) for r in tomllib.loads(part.read_text()).get("spec", [])]
    by_about = {s["about"]: s for s in specs}
    source = sources(config)
    rows = []
    for line in table.read_text().splitlines():
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) < 8 or cells[0] in ("Row", "---") or set(cells[0]) <= set("-"):
            continue
        about, limit, worst, unit, where, least, greatest, status = cells[:8]
        s = by_about.get(about)
        if s is None:
            sys.exit(f"table row not in the limits file: {about}")
        name = s["name"]
        bench = s["figure"].split(".")[0]
        reason = pending.get(f"{config}:spec:{name}", "")
        fig = f"{worst} {unit} ({where})" if worst else "not measured"
        part = {} if worst else printed(SAVED, s["figure"])
        if part:
            got = sorted(v for vals in part.values() for _, v in vals)
            fig = f"{got[0]:.4g} to {got[-1]:.4g} {unit} where measured ({', '.join(sorted(part))}; signoff reads the row as not measured)"
        state = status + (f"; pending: {reason}" if reason else "")
        stretch = " (stretch)" if s.get("stretch") else ""
        stretch += " (project)" if s.get("project") else ""
        rows.append(f"| {name}{stretch} | {limit} {unit} | {fig} | {state} | {bench} | "
                    f"{source.get(bench, 'not built') if worst or part else 'not built'} |")
    return rows, vline


def values_of(config):
    """row -> corner -> [(where, value)] from the saved values.csv."""
    _, SAVED, _ = CONFIGS[config]
    lines = [l for l in (SAVED / "values.csv").read_text().splitlines() if not l.startswith("#")]
    out = {}
    for r in csv.DictReader(lines):
        corner = r["where"].split()[0].strip(",")
        if corner in CORNERS and r["value"]:
            out.setdefault(r["row"], {}).setdefault(corner, []).append((r["where"], float(r["value"])))
    return out


def figure(vals):
    """One cell: the value, or the range over temperatures or samples."""
    if not vals:
        return "not measured"
    v = sorted(x for _, x in vals)
    fmt = lambda x: f"{x:.4g}"
    sigma = " (mean ± 3σ)" if any("3sigma" in w for w, _ in vals) else ""
    return fmt(v[0]) if len(v) == 1 or fmt(v[0]) == fmt(v[-1]) else f"{fmt(v[0])} to {fmt(v[-1])}{sigma}"


def printed(saved, fig):
    """corner -> [(record, value)] of a figure read from the bench records, for a row signoff left without values
    (a row with some runs unprinted is left out of values.csv whole)."""
    bench, _, name = fig.partition(".")
    out = {}
    for f in sorted(saved.glob(f"{bench}-*.txt")):
        corner = f.stem[len(bench) + 1:].split("_")[0]
        m = re.findall(rf"^{re.escape(name)}\s*=\s*({NUM})\s*$", f.read_text(), re.M)
        if corner in CORNERS and m:
            out.setdefault(corner, []).append((f.name, float(m[-1])))
    return out


def datasheet_tables(pending, config="kul-strobe-pll"):
    """The datasheet's row table (every row, each corner, its source and record) and the modes table."""
    _, SAVED, LIMITS = CONFIGS[config]
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    if config == "kul-strobe-pll":
        for part in sorted((ROOT / "signoff" / "parts").glob("*.toml")):
            specs += [dict(r, project=True) for r in tomllib.loads(part.read_text()).get("spec", [])]
    vals = values_of(config)
    source = sources(config)
    where = SAVED.relative_to(ROOT)
    rows = ["| Row | Limit | tt | slow | fast | From | Record |", "|---|---|---|---|---|---|---|"]
    for s in specs:
        name, bench = s["name"], s["figure"].split(".")[0]
        unit = s.get("unit", "")
        limit = " and ".join(x for x in (f"at least {s['min']:g}" if "min" in s else "",
                                          f"at most {s['max']:g}" if "max" in s else "") if x) or "no limit"
        tags = " (stretch)" if s.get("stretch") else " (project)" if s.get("project") else ""
        got = vals.get(name) or printed(SAVED, s["figure"])
        cells = [figure(got.get(k, [])) for k in CORNERS]
        state = "pending" if f"{config}:spec:{name}" in pending else ""
        record = ("none" if not got else f"{where}/{bench}-CORNER.txt" if list(SAVED.glob(f"{bench}-*.txt"))
                  else f"{where}/values.csv")
        rows.append(f"| {name}{tags} | {limit} {unit} | " + " | ".join(cells) +
                    f" | {source.get(bench, 'not built') if got else 'not built'} | {record}"
                    f"{'; ' + state if state else ''} |")
    modes = ["| Figure | Mode | tt | slow | fast |", "|---|---|---|---|---|"]
    for self_row, fb_row in FALLBACK.items() if config == "kul-strobe-pll" else ():
        for row, mode in ((self_row, "self-biased"), (fb_row, "fallback (mirror tail)")):
            spec = next(x for x in specs if x["name"] == row)
            got = vals.get(row) or printed(SAVED, spec["figure"])
            modes.append(f"| {self_row} | {mode} | " + " | ".join(figure(got.get(k, [])) for k in CORNERS) + " |")
    head = (f"Generated by `doc/make_results.py` from the committed record of the last whole `{command(config)}` "
            f"({where}/); a range is over the row's temperatures or samples at that corner.")
    return [head, ""] + rows, [head, ""] + modes


def render():
    pending = {}
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key.strip()] = reason.strip()
    out = []
    for config, (_, SAVED, _) in CONFIGS.items():
        rows, vline = rows_of(config, pending)
        where = SAVED.relative_to(ROOT)
        out += [f"Generated by `doc/make_results.py` from the committed record of the last whole `{command(config)}` "
                f"({where}/: `{vline}`); each bench's printed output is in {where}/BENCH-CORNER.txt.", "",
                "| Row | Limit | Figure (worst, where) | Status (signoff's words) | Bench | Simulated on |",
                "|---|---|---|---|---|---|"] + rows + [""]
    out.append("Pending rows and their reasons are in `signoff/pending`.")
    SAVED = CONFIGS["kul-strobe-pll"][1]
    times = ["Each bench's run time in that run (its own `run_seconds`, or `total_seconds` where it prints both, wall "
             "time of one run; the mismatch samples' times are in values.csv):", "", "| Bench | Where | run_seconds |", "|---|---|---|"]
    for f in sorted(SAVED.glob("*-*.txt")):
        text = f.read_text()
        m = re.findall(rf"^total_seconds\s*=\s*({NUM})", text, re.M) or re.findall(rf"^run_seconds\s*=\s*({NUM})", text, re.M)
        bench, _, where = f.stem.partition("-")
        times.append(f"| {bench} | {where} | {float(m[-1]):.0f} |" if m else f"| {bench} | {where} | not printed |")
    text = README.read_text()
    for mark, body in (("results", out), ("runtimes", times)):
        text, n = re.subn(rf"(<!-- {mark}:begin -->\n).*?(<!-- {mark}:end -->)",
                          lambda m: m.group(1) + "\n".join(body) + "\n" + m.group(2), text, flags=re.S)
        if n != 1:
            sys.exit(f"README.md has no {mark} markers")
    README.write_text(text)
    rows, modes = datasheet_tables(pending)
    divbuf_rows, _ = datasheet_tables(pending, "divbuf")
    text = DATASHEET.read_text()
    for mark, body in (("rows", rows), ("modes", modes), ("divbuf-rows", divbuf_rows)):
        text, n = re.subn(rf"(<!-- {mark}:begin -->\n).*?(<!-- {mark}:end -->)",
                          lambda m: m.group(1) + "\n".join(body) + "\n" + m.group(2), text, flags=re.S)
        if n != 1:
            sys.exit(f"doc/datasheet.md has no {mark} markers")
    DATASHEET.write_text(text)
    print(f"doc/datasheet.md: {len(rows) - 4} rows")
    print(f"README.md: {sum(l.startswith('| ') for l in out) - 2 * len(CONFIGS)} rows, {len(times) - 4} bench run times")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--save", metavar="LOG", help="the printed output of the whole sign-off run, to save its record")
    ap.add_argument("--config", default="kul-strobe-pll", choices=sorted(CONFIGS), help="the run's configuration")
    a = ap.parse_args()
    if a.save:
        save(a.save, a.config)
    render()
