"""Wake-up against the TRIM1 code at each corner, outside CI. Results go to build/wakeup_codes/results.md."""

import concurrent.futures
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/culvet.toml"
OUT = ROOT / "build" / "wakeup_codes"

CORNERS = ["tt", "ss_cold"]
TRIM1_CODES = [0, 1, 2, 3, 4, 8, 12, 15]
TRIM2_CODE = 8
FIGURES = ["loop_ok_us", "wakeup_us", "rdy_margin_us", "rdy_edges", "vref1_handover_pct", "vref2_handover_pct"]

# Three runs at a time, each on one core
JOBS = 3
PRINTED = re.compile(r"^wakeup (\S+) trim1=(\S+) trim2=(\S+): (.*)$")


def simulate(corner, code):
    """One fixed-code wakeup run; returns the figures it printed, or the reason it gave none."""
    folder = OUT / "runs" / f"{corner}_{code:02d}"
    command = ["signoff", "sim", CONFIG, "wakeup", "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"trim1={code}", "--at", f"trim2={TRIM2_CODE}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in (done.stdout + done.stderr).splitlines():
        match = PRINTED.match(line)
        if match and "vdd=" not in line:
            text = match[4]
            if "=" not in text.split(",")[0]:
                return None, text
            figures = dict(item.strip().split("=", 1) for item in text.split(","))
            return {name: float(figures[name]) for name in FIGURES if name in figures}, ""
    return None, f"exit {done.returncode}, no figures"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = {(corner, code): pool.submit(simulate, corner, code)
                for corner in CORNERS for code in TRIM1_CODES}
    results = {key: job.result() for key, job in jobs.items()}

    lines = [
        f"Wake-up against the TRIM1 code, TRIM2 at {TRIM2_CODE}, at each corner's own supply and temperature "
        f"(`python3 scripts/wakeup_codes.py`, wakeup bench at fixed codes, extracted core). Times in us after PD falls.",
        "",
        "| Corner | TRIM1 | loop_ok | VREF_RDY and both outputs within 1 % | Margin of VREF_RDY | VREF_RDY edges |",
        "|---|---|---|---|---|---|",
    ]
    failed = 0
    with (OUT / "results.csv").open("w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["corner", "trim1", *FIGURES, "note"])
        for (corner, code), (figures, note) in results.items():
            if figures is None:
                failed += 1
                lines.append(f"| {corner} | {code} | no figure: {note} | | | |")
                writer.writerow([corner, code, *[""] * len(FIGURES), note])
                continue
            lines.append(f"| {corner} | {code} | {figures.get('loop_ok_us', float('nan')):.0f} "
                         f"| {figures.get('wakeup_us', float('nan')):.0f} "
                         f"| {figures.get('rdy_margin_us', float('nan')):.0f} "
                         f"| {figures.get('rdy_edges', float('nan')):.0f} |")
            writer.writerow([corner, code, *[figures.get(name, "") for name in FIGURES], ""])
    (OUT / "results.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(f"wakeup_codes: {failed} runs gave no figure")


if __name__ == "__main__":
    main()
