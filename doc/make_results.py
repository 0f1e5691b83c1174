#!/usr/bin/env python3
"""Records of whole sign-off runs, and README.md's results table made from them.

    python3 doc/make_results.py --save LOG                 # after `signoff run signoff/kul-strobe-pll.toml`
    python3 doc/make_results.py --save LOG --config divbuf # after `signoff run signoff/divbuf.toml`
    python3 doc/make_results.py                            # rewrite README.md's tables (between the markers)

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
import re
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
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
        state = status + (f"; pending: {reason}" if reason else "")
        stretch = " (stretch)" if s.get("stretch") else ""
        stretch += " (project)" if s.get("project") else ""
        rows.append(f"| {name}{stretch} | {limit} {unit} | {fig} | {state} | {bench} | "
                    f"{source.get(bench, 'not built') if worst else 'not built'} |")
    return rows, vline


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
    times = ["Each bench's run time in that run (its own `run_seconds`, wall time of one run; the mismatch "
             "samples' times are in values.csv):", "", "| Bench | Where | run_seconds |", "|---|---|---|"]
    for f in sorted(SAVED.glob("*-*.txt")):
        m = re.findall(rf"^run_seconds\s*=\s*({NUM})", f.read_text(), re.M)
        bench, _, where = f.stem.partition("-")
        times.append(f"| {bench} | {where} | {float(m[-1]):.0f} |" if m else f"| {bench} | {where} | not printed |")
    text = README.read_text()
    for mark, body in (("results", out), ("runtimes", times)):
        text, n = re.subn(rf"(<!-- {mark}:begin -->\n).*?(<!-- {mark}:end -->)",
                          lambda m: m.group(1) + "\n".join(body) + "\n" + m.group(2), text, flags=re.S)
        if n != 1:
            sys.exit(f"README.md has no {mark} markers")
    README.write_text(text)
    print(f"README.md: {sum(l.startswith('| ') for l in out) - 2 * len(CONFIGS)} rows, {len(times) - 4} bench run times")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--save", metavar="LOG", help="the printed output of the whole sign-off run, to save its record")
    ap.add_argument("--config", default="kul-strobe-pll", choices=sorted(CONFIGS), help="the run's configuration")
    a = ap.parse_args()
    if a.save:
        save(a.save, a.config)
    render()
