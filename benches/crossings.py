# ==============================================================================
# crossings.py: each block's shortest bench at the crossings
# ==============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BLOCKS  = "benches/crossings.toml"
CELLS   = "benches/crossings_cells.toml"
CORNERS = "benches/crossings.corners.toml"
OUT     = Path("build/crossings")
DOC     = Path("doc/crossings.md")

# bench, configuration, extra arguments; cheapest first within each crossing
BENCHES = [
    ("prescaler", BLOCKS, []),
    ("lvlshift", CELLS,  []),
    ("cml23",    CELLS,  []),
    ("pumpdc",   BLOCKS, []),
    ("pumpstep", BLOCKS, []),
    ("pump",     BLOCKS, ["--samples", "0"]),
    ("buffer",   BLOCKS, ["--samples", "0"]),
    ("powerup",  BLOCKS, []),
    ("divider",  BLOCKS, []),
    ("vco",      BLOCKS, []),
]

# run order: slow_cold last, since it is the slow corner at -40 C, which every row with
# temperatures reaches in CI already
LAST    = ["slow_cold"]

FIGURES = re.compile(r"^(\w+) (\S+) temp=(\S+): (.*)$")
ROW     = re.compile(r"^row (\w+), (met|missed)([^:]*): (.*?) \((.*?)\) at (\S+) temp=(\S+)$")


def crossings():
    """Name and temperature of each crossing, in the order of the corners file."""
    data = tomllib.loads((ROOT / CORNERS).read_text())
    return [(c["name"], c["temp"]) for c in data["corner"]]


def benches():
    """The bench list, with the divider's short transition bench where it is configured."""
    text = (ROOT / "signoff/epicycle.toml").read_text()
    short = re.search(r'^name\s*=\s*"divtrans"', text, re.M) is not None
    return [("divtrans" if name == "divider" and short else name, config, extra)
            for name, config, extra in BENCHES]


def now():
    return subprocess.run(["date", "-u"], capture_output=True, text=True).stdout.strip()


def log_path(bench, crossing):
    return ROOT / OUT / f"{crossing}-{bench}.log"


def run_one(bench, config, extra, crossing, temp):
    """One signoff sim of one bench at one crossing, at the crossing's own temperature."""
    out = OUT / f"{crossing}-{bench}"
    command = ["signoff", "sim", config, bench, "--corner", crossing, "--at", f"temp={temp:g}",
               "--out", str(out)] + extra
    print("crossings: " + " ".join(command), flush=True)
    started = now()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = (f"$ {' '.join(command)}\nstarted {started}\nended {now()}\nexit {done.returncode}\n"
            + done.stdout + done.stderr)
    log_path(bench, crossing).write_text(text)
    print(f"crossings: {crossing} {bench} exit {done.returncode}", flush=True)
    return done.returncode


def parse(text, bench):
    """(exit code, {figure: value text}, {row: (status, value, limit)}, failure or None)."""
    code = re.search(r"^exit (-?\d+)$", text, re.M)
    code = int(code.group(1)) if code else None
    figures, rows, failure = {}, {}, None
    for line in text.splitlines():
        m = FIGURES.match(line)
        if m and m.group(1) == bench:
            parts = [part.strip() for part in m.group(4).split(",")]
            pairs = [re.fullmatch(r"(\w+)=(\S+)", part) for part in parts]
            if all(pairs):
                figures.update(pair.groups() for pair in pairs)
            else:
                failure = m.group(4).strip()
        m = ROW.match(line)
        if m:
            rows[m.group(1)] = (m.group(2), m.group(4), m.group(5))
    if code not in (0, None) and failure is None and not rows:
        failure = next((ln for ln in text.splitlines() if ln.strip() and not ln.startswith("$")),
                       "no output")
    return code, figures, rows, failure


def cell(result, row):
    if result is None:
        return "not run"
    code, _, rows, failure = result
    if row in rows:
        status, value, _ = rows[row]
        return f"{value} ({status})"
    if failure:
        return "failed"
    return "no figure"


def carried(text, names):
    """Rows, figures, failures and run times of a table written before, for the benches that
    have no log now: ({(bench, row): (limit, cells)}, {(bench, figure): cells},
    [(crossing, bench, result)], (first, last) or None). A table over other crossings gives
    nothing."""
    rows, figures, failures, section = {}, {}, [], None
    span = re.search(r"The runs were made between (.+?) and (.+?), the last", text)
    header = "| Bench | Row | Limit | " + " | ".join(names) + " |"
    if header not in text.splitlines():
        return {}, {}, [], None
    for line in text.splitlines():
        if line.startswith("## "):
            section = line.split()[1]
        if not line.startswith("| ") or line.startswith("| Bench |") or line.startswith("| Crossing |"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if section == "2." and len(cells) == 3 + len(names):
            rows[cells[0], cells[1]] = (cells[2], cells[3:])
        elif section == "3." and len(cells) == 3:
            failures.append(tuple(cells))
        elif section == "4." and len(cells) == 2 + len(names):
            figures[cells[0], cells[1]] = cells[2:]
    return rows, figures, failures, span.groups() if span else None


def write_doc(jobs):
    names = [name for name, _ in crossings()]
    corners = tomllib.loads((ROOT / CORNERS).read_text())["corner"]
    results, limits, started, ended = {}, {}, [], []
    for bench, _, _ in benches():
        for crossing in names:
            path = log_path(bench, crossing)
            if path.exists():
                text = path.read_text()
                started += re.findall(r"^started (.*)$", text, re.M)
                ended += re.findall(r"^ended (.*)$", text, re.M)
                results[bench, crossing] = parse(text, bench)
                for row, (_, value, limit) in results[bench, crossing][2].items():
                    unit = value.split()[1:]
                    limits[bench, row] = " ".join([limit] + unit)

    # benches with no log keep the rows of the table before
    fresh = {bench for bench, _ in results}
    old_rows, old_figures, old_failures, old_span = carried(
        (ROOT / DOC).read_text() if (ROOT / DOC).exists() else "", names)
    kept = [bench for bench, _, _ in benches() if bench not in fresh
            and any(b == bench for b, _ in list(old_rows) + list(old_figures))]
    if kept and old_span:
        started.append(old_span[0])
        ended.append(old_span[1])

    lines = ["<!-- Generated by benches/crossings.py (make crossings) from its runs; do not edit. -->",
             "# Epicycle-Tx at the crossings of the ranges", "",
             "Each block's shortest bench is run once, outside CI, at the crossings that the "
             "specification's ranges allow, on the schematics of the leaf blocks. Every bench "
             "runs at its crossing's own temperature through `signoff sim`, which judges each "
             "row the bench's figures belong to.", "",
             "## 1. Crossings", "",
             "The crossings are run at the following conditions.", "",
             "| Crossing | Process | vdd (V) | vdd33 (V) | Temperature (C) | res | cap | hbt |",
             "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['params']['vdd33']:g} | "
                     f"{c['temp']:g} | {c['res']} | {c['cap']} | {c['hbt']} |")
    lines += ["", "## 2. Rows at the crossings", "",
              (f"The runs were made between {first(started)} and {last(ended)}, the last "
               f"invocation being {jobs}; each log under build/crossings names its own times."
               if started else
               "No run with its times is recorded under build/crossings.")
              + (f" The rows of {', '.join(kept[:-1]) + ' and ' * (len(kept) > 1) + kept[-1]} "
                 "come from runs before the last invocation, "
                 "whose logs are no longer under build/crossings, and are carried from the table "
                 "written then." if kept else "")
              + " The table gives each row's figure against its limit. A bench that ended "
              "without its figures reads failed, and one that was not run reads so.", "",
              "| Bench | Row | Limit | " + " | ".join(names) + " |",
              "|---|---|---|" + "---|" * len(names)]
    for bench, _, _ in benches():
        if bench in kept:
            lines += [f"| {bench} | {row} | {limit} | " + " | ".join(cells) + " |"
                      for (b, row), (limit, cells) in sorted(old_rows.items()) if b == bench]
            continue
        rows = sorted({row for (b, row) in limits if b == bench})
        if not rows:
            entries = [("failed" if results.get((bench, n)) and results[bench, n][3] else
                        "not run" if (bench, n) not in results else "no row") for n in names]
            lines.append(f"| {bench} | - | - | " + " | ".join(entries) + " |")
        for row in rows:
            lines.append(f"| {bench} | {row} | {limits[bench, row]} | "
                         + " | ".join(cell(results.get((bench, n)), row) for n in names) + " |")

    failures = [(b, n, r[3]) for (b, n), r in sorted(results.items()) if r[3]]
    missed = [(b, n, row, value, limit) for (b, n), r in sorted(results.items())
              for row, (status, value, limit) in r[2].items() if status == "missed"]
    earlier = [(n, b, why) for n, b, why in old_failures if b in kept]
    lines += ["", "## 3. Failures", ""]
    if not failures and not missed and not earlier:
        lines.append("No bench failed and no row was missed in the runs listed above.")
    else:
        lines += ["The following runs failed or missed a row.", "",
                  "| Crossing | Bench | Result |", "|---|---|---|"]
        lines += [f"| {n} | {b} | {row} missed: {value} against {limit} |"
                  for b, n, row, value, limit in missed]
        lines += [f"| {n} | {b} | {why.replace('|', '/')} |" for b, n, why in failures]
        lines += [f"| {n} | {b} | {why} |" for n, b, why in earlier]

    others = {(b, f): [results[b, n][1].get(f, "-") if (b, n) in results else "not run" for n in names]
              for (b, _), r in results.items() for f in r[1] if f not in _row_figures(b)}
    others.update({(b, f): cells for (b, f), cells in old_figures.items() if b in kept})
    if others:
        lines += ["", "## 4. Other figures", "",
                  "The benches also printed the following figures, which no row judges.", "",
                  "| Bench | Figure | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
        for b, f in sorted(others):
            lines.append(f"| {b} | {f} | " + " | ".join(others[b, f]) + " |")
    (ROOT / DOC).write_text("\n".join(lines) + "\n")


def _stamp(text):
    return datetime.strptime(text, "%a %b %d %H:%M:%S %Z %Y")


def first(stamps):
    return min(stamps, key=_stamp)


def last(stamps):
    return max(stamps, key=_stamp)


def _row_figures(bench):
    """Figure names of the bench that a row of the configurations judges."""
    found = set()
    for path in ("signoff/epicycle.limits.toml", "signoff/epicycle.toml",
                 "signoff/cml23.limits.toml", "signoff/lvlshift.limits.toml"):
        data = tomllib.loads((ROOT / path).read_text())
        for spec in data.get("spec", []):
            name, _, figure = spec["figure"].partition(".")
            if name == bench:
                found.add(figure)
    return found


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings")
    parser.add_argument("-j", type=int, default=2, help="benches at once (default 2)")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--table", action="store_true", help="rewrite the table from the logs only")
    args = parser.parse_args()

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    codes = []
    if not args.table:
        only = [f"--bench {b}" for b in args.bench or []] + [f"--crossing {c}" for c in args.crossing or []]
        (ROOT / OUT / "jobs.txt").write_text(" ".join([f"-j {args.j}"] + only) + "\n")
        order = sorted(crossings(), key=lambda crossing: crossing[0] in LAST)
        jobs = [(b, config, extra, n, temp) for n, temp in order for b, config, extra in benches()
                if (not args.bench or b in args.bench) and (not args.crossing or n in args.crossing)]
        with ThreadPoolExecutor(max_workers=args.j) as pool:
            codes = list(pool.map(lambda job: run_one(*job), jobs))
    jobs_file = ROOT / OUT / "jobs.txt"
    jobs = jobs_file.read_text().strip() if jobs_file.exists() else "no run"
    write_doc(f"`python3 benches/crossings.py {jobs}`")
    print(f"crossings: wrote {DOC}")
    sys.exit(1 if any(codes) else 0)


if __name__ == "__main__":
    main()
