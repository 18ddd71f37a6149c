"""Run each block's shortest bench at the range crossings and write doc/crossings.rst."""
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

CONFIG = Path("crossings/ccii_crossings.toml")
OUT = Path("doc/crossings.rst")

# block, bench
BENCHES = [
    ("fcs_convey, convey_bias", "ai"),
    ("fcs_gain, fcs_fast, follower_load", "rx"),
    ("follower loop", "pm"),
    ("bias", "startup"),
    ("trimdac", "trimdac"),
    ("integrator", "channel"),
    ("zclamp", "clamp"),
    ("zclamp, integrator", "pulse"),
    ("conveyor stack", "headroom"),
]

# one bench a worker, its corners in turn, so that no two runs share a build folder
WORKERS = 3


def crossing_corners(config):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["corner"]


def parse(bench, corner, text):
    """Figures and row verdicts that signoff sim printed for one run."""
    prefix = f"{bench} {corner}"
    figures, rows = [], []
    for line in text.splitlines():
        # a row with fixed conditions prints them after the corner, as in "trimdac ss_hot temp=27 vdd=3.3:"
        head, colon, rest = line.partition(":")
        conditions = head[len(prefix):].split()
        if colon and head.startswith(prefix) and (head == prefix or head[len(prefix)] == " ") \
                and all("=" in condition for condition in conditions):
            figures.append(" ".join(conditions + [rest.strip()]))
        elif line.startswith("row "):
            rows.append(line[4:].strip())
    return figures, rows


def run_bench(bench, corners):
    results = []
    for corner in corners:
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner["name"], "--samples", "0"]
        proc = subprocess.run(command, capture_output=True, text=True)
        figures, rows = parse(bench, corner["name"], proc.stdout)
        # signoff sim exits 1 on a missed row too, so only a run with no figure counts as failed
        if not figures:
            rows.append(f"no figure printed (exit {proc.returncode}): " + (proc.stdout + proc.stderr).strip()[-300:])
        results.append((corner["name"], figures, rows))
        print(f"{bench} {corner['name']}: {'; '.join(rows) if rows else 'done'}", flush=True)
    return bench, results


def passives(corner):
    return ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner) or "typical"


def cell(text):
    return text.replace("|", "/").replace("\n", " ")


def write(corners, results, out):
    lines = [
        "Crossings",
        "=========",
        "",
        f"Written by tools/crossings.py (``make crossings``) on {date.today().isoformat()}, from",
        "``signoff sim crossings/ccii_crossings.toml BENCH --corner CORNER --samples 0``, which simulates",
        "fcs_gain, fcs_fast, fcs_convey and bias from their extracted layout (capacitance only) and the other",
        "blocks from their schematics, each block's shortest bench, and the pulse bench for the clamp's",
        "dynamics, once at each corner below. The locked rows and the clamp, pulse and headroom rows judge",
        "every run; a row that a corner does not cover (power and channel_typical hold at tt only) is not",
        "printed.",
        "Failures and misses are listed as they came.",
        "",
        ".. list-table:: Crossing corners",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - MOS",
        "     - VDD (V)",
        "     - Temperature (C)",
        "     - Passives",
        "     - Y (V)",
    ]
    for corner in corners:
        lines += [
            f"   * - {corner['name']}",
            f"     - {corner['process']}",
            f"     - {corner['vdd']}",
            f"     - {corner['temp']}",
            f"     - {passives(corner)}",
            f"     - {corner['params']['yv']}",
        ]
    for block, bench in BENCHES:
        lines += ["", f"{bench} ({block})", "-" * (len(bench) + len(block) + 3), "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 15 40 45", "",
                  "   * - Corner", "     - Figures", "     - Rows"]
        for corner, figures, rows in results[bench]:
            lines += [f"   * - {corner}",
                      f"     - {cell('; '.join(figures)) or 'none'}",
                      f"     - {cell('; '.join(rows)) or 'none'}"]
    out.write_text("\n".join(lines) + "\n")


def main():
    corners = crossing_corners(CONFIG)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(lambda item: run_bench(item[1], corners), BENCHES))
    write(corners, results, OUT)
    runs = [rows for bench_runs in results.values() for _, _, rows in bench_runs]
    failed = sum(1 for rows in runs if any(row.startswith("no figure") or "not measured" in row for row in rows))
    missed = sum(1 for rows in runs if any(", missed on" in row for row in rows))
    print(f"{OUT}: {len(runs)} runs, {missed} with a missed row, {failed} without a figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
