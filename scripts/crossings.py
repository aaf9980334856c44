"""Shortest bench of each block at the crossings of the specification's ranges, outside CI."""

import concurrent.futures
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "scripts/crossings.toml"
OUT = ROOT / "build" / "crossings"

CORNERS = ["ss_cold", "ss_cold_high", "ff_hot_low", "ss_cold_cap_low", "ff_hot_cap_high"]
BENCHES = ["spread", "gmin", "startup", "pd", "idle"]
FIXED_CODES = [(0, 0), (15, 15)]

# Three benches at a time, each on one core, keeps to three ngspice processes.
JOBS = 3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def corner_settings():
    corners = {}
    for path in (ROOT / "signoff" / "culvet.limits.toml", ROOT / CONFIG):
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            corners[corner["name"]] = corner
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        sys.exit(f"crossings: no corner {', '.join(missing)}")
    return corners


def simulate(bench, corner, conditions, codes=None):
    """One bench at one corner; returns the command, its exit status and what it printed about the bench."""
    name = f"{corner}_{bench}" + (f"_{codes[0]}_{codes[1]}" if codes else "")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(OUT / "runs" / name)]
    for key, value in conditions.items():
        command += ["--at", f"{key}={value}"]
    if codes:
        command += ["--at", f"trim1={codes[0]}", "--at", f"trim2={codes[1]}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    printed = (done.stdout + done.stderr).splitlines()
    lines = [line for line in printed if line.startswith((f"{bench} {corner}", "row ", "SIGNOFF"))]
    return " ".join(command), done.returncode, lines or printed[-3:]


def best_codes(folder):
    """TRIM1 and TRIM2 codes printed by a tc run, or None."""
    figures = {}
    for log in folder.glob("spec/tc/*/command.log"):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = match[2]
    try:
        return int(float(figures["trim1_code"])), int(float(figures["trim2_code"]))
    except (KeyError, ValueError):
        return None


def main():
    corners = corner_settings()
    OUT.mkdir(parents=True, exist_ok=True)
    rows = []

    # best codes of each corner
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        searches = {corner: pool.submit(simulate, "tc", corner, {}) for corner in CORNERS}
    codes = {}
    for corner, search in searches.items():
        command, status, lines = search.result()
        codes[corner] = best_codes(OUT / "runs" / f"{corner}_tc")
        rows.append((corner, "tc", "search", status, lines))

    # short benches at the corner's own supply and temperature
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for corner in CORNERS:
            settings = corners[corner]
            conditions = {"vdd": settings["vdd"], "temp": settings["temp"], "vccd": settings["params"]["vccd"]}
            sets = list(dict.fromkeys(([codes[corner]] if codes[corner] else []) + FIXED_CODES))
            for bench in BENCHES:
                for code in sets:
                    label = f"{code[0]}/{code[1]}" + (" (best)" if code == codes[corner] else "")
                    jobs.append((corner, bench, label, pool.submit(simulate, bench, corner, conditions, code)))
            if not codes[corner]:
                rows.append((corner, "tc", "best", 1, ["no best codes, the tc run failed"]))
    for corner, bench, label, job in jobs:
        command, status, lines = job.result()
        rows.append((corner, bench, label, status, lines))

    # results
    lines = ["| Corner | Bench | Codes | Exit | Printed |", "|---|---|---|---|---|"]
    for corner, bench, label, status, printed in rows:
        text = " ".join(printed).replace("|", "/")
        lines.append(f"| {corner} | {bench} | {label} | {status} | {text} |")
    (OUT / "results.md").write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(rows)} runs, {sum(1 for row in rows if row[3])} with a non-zero exit; "
          f"see {(OUT / 'results.md').relative_to(ROOT)}")


if __name__ == "__main__":
    main()
