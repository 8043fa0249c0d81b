# Clock-shift run, outside CI

import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bench.revision import revision  # noqa: E402

CONFIG = "bench/shifts.toml"
REPORT = os.path.join(ROOT, "doc", "clock_shifts.rst")
CORNERS = ["tt", "ss_cold", "ff_hot"]
SHIFTS = ["0", "0.25", "0.5"]
COLUMNS = [("code_d", "D"), ("density_error_pct", "Density error (%)"), ("points_per_cycle", "Points a cycle"),
           ("accepted_points", "Accepted points"), ("rejected_points", "Rejected points"), ("cpu_s", "CPU (s)")]
FIGURES = re.compile(r"^conversion (\S+?)(?: |_)(?:clk_shift_ns[=_])?([0-9.]+)?\s*:\s*(.*)$")


class ShiftError(Exception):
    """A run whose lines cannot be read."""


def parse(lines):
    """Figures of each corner and shift from the lines that signoff sim printed."""
    found = {}
    for line in lines:
        match = FIGURES.match(line.strip())
        if not match:
            continue
        corner, shift, rest = match.groups()
        if corner not in CORNERS or shift is None:
            raise ShiftError(f"cannot tell the corner and shift of: {line.strip()}")
        figures = {}
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures = {"failure": rest.strip()}
                break
        found[(corner, shift.rstrip("0").rstrip(".") or "0")] = figures
    return found


def table(found):
    text = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Clock shift (ns)"]
    text += [f"     - {title}" for _, title in COLUMNS]
    for corner in CORNERS:
        for shift in SHIFTS:
            figures = found.get((corner, shift.rstrip("0").rstrip(".") or "0"))
            text += [f"   * - {corner}", f"     - {shift}"]
            if figures is None or "failure" in figures or "code_d" not in figures:
                words = "no figures" if figures is None else figures.get("failure", "no code")
                text += [f"     - {words}"] + ["     -"] * (len(COLUMNS) - 1)
                continue
            text += [f"     - {figures[name]:.6g}" if name in figures else "     - not printed" for name, _ in COLUMNS]
    return text


def report(command, code, lines, tree):
    """doc/clock_shifts.rst from one run; True when every corner and shift gave a code."""
    found = parse(lines)
    missed = [line.strip() for line in lines if line.strip().startswith("row ") and ", met" not in line]
    today = datetime.date.today().isoformat()
    text = [
        "Clock shifts",
        "============",
        "",
        "Each conversion below is one transient of ``bench/conversion.py`` with the logic in the loop,",
        "the drawn core extracted and the other blocks from their schematics, with every clock edge",
        "delayed by the shift. A stop of the transient at one shift and not at another is a property of",
        "the circuit at those instants, so a change holds only where every shift finishes. The runs",
        "share the machine, so their CPU times are those of a loaded machine.",
        "",
        f"Run on {today} on {tree}: ``{' '.join(command)}`` ended with exit code {code}.",
        "",
    ] + table(found)
    if missed:
        text += ["", "Rows that ``signoff sim`` judged not met in this run, with each case of the shift as a",
                 "corner of its own:", ""] + [f"- {line}" for line in missed]
    text += ["", "Every line that ``signoff sim`` printed:", "", "::", ""]
    text += [f"    {line}" for line in lines]
    with open(REPORT, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"shifts: wrote {REPORT}", flush=True)
    return len(found) == len(CORNERS) * len(SHIFTS) and all("code_d" in f for f in found.values())


def main():
    out = os.path.join("build", "shifts")
    command = ["signoff", "sim", CONFIG, "conversion", "--corner", ",".join(CORNERS), "--samples", "0",
               "--at", "clk_shift_ns=" + ",".join(SHIFTS), "-j", os.environ.get("SHIFTS_JOBS", "8"), "--out", out]
    print(f"shifts: {' '.join(command)}", flush=True)
    # Name the tree as the simulations read it, before any later edit during the run.
    tree = revision()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    for line in lines:
        print(f"  {line}", flush=True)
    try:
        complete = report(command, done.returncode, lines, tree)
    except ShiftError as error:
        print(f"shifts: {error}", file=sys.stderr)
        return 1
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
