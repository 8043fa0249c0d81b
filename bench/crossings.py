# Crossings run, outside CI

import datetime
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bench.revision import revision  # noqa: E402

CONFIG = "bench/crossings.toml"
REPORT = os.path.join(ROOT, "doc", "crossings.rst")

# each block's shortest bench at the crossings of process, supply, temperature and passives
RUNS = [
    ("core, front end, OTA and phase generator", ["startup", "frontend", "stability", "strobe"],
     ["ss_hot_low", "ff_cold_low", "tt_passives_wcs", "tt_passives_bcs"]),
    ("integrator1", ["errcharge", "errcharge_strobing"], ["ss_hot_low", "ff_cold_low", "tt_passives_wcs", "tt_passives_bcs"]),
    ("comparator and level shifters", ["comparator", "strobe"], ["sf_cold_low", "fs_cold_low"]),
    ("operating point of the conversion circuit", ["operating_point"], ["sf", "fs"]),
    ("conversion at the crossings of supply and temperature", ["conversion"],
     ["tt_cold_low", "tt_cold_high", "tt_hot_low", "tt_hot_high", "ss_cold_high", "ss_hot_low", "ss_hot_high",
      "ff_cold_low", "ff_cold_high", "ff_hot_low"]),
]

CORNERS = {
    "ss_hot_low": "ss MOS, wcs passives and HBT, 3.0 V, vddd 1.08 V, 140 °C",
    "ff_cold_low": "ff MOS, bcs passives and HBT, 3.0 V, vddd 1.08 V, -20 °C",
    "tt_passives_wcs": "tt MOS, wcs passives and HBT, 3.3 V, vddd 1.2 V, 27 °C",
    "tt_passives_bcs": "tt MOS, bcs passives and HBT, 3.3 V, vddd 1.2 V, 27 °C",
    "sf_cold_low": "sf MOS, typical passives, 3.0 V, vddd 1.08 V, -20 °C",
    "fs_cold_low": "fs MOS, typical passives, 3.0 V, vddd 1.08 V, -20 °C",
    "sf": "sf MOS, typical passives, 3.3 V, vddd 1.2 V, 27 °C, and the bench's grid of -20 to 140 °C and 3.0 to 3.6 V",
    "fs": "fs MOS, typical passives, 3.3 V, vddd 1.2 V, 27 °C, and the bench's grid of -20 to 140 °C and 3.0 to 3.6 V",
    "tt_cold_low": "tt MOS, typical passives, 3.0 V, vddd 1.08 V, -20 °C",
    "tt_cold_high": "tt MOS, typical passives, 3.6 V, vddd 1.32 V, -20 °C",
    "tt_hot_low": "tt MOS, typical passives, 3.0 V, vddd 1.08 V, 140 °C",
    "tt_hot_high": "tt MOS, typical passives, 3.6 V, vddd 1.32 V, 140 °C",
    "ss_cold_high": "ss MOS, wcs passives and HBT, 3.6 V, vddd 1.32 V, -20 °C",
    "ss_hot_high": "ss MOS, wcs passives and HBT, 3.6 V, vddd 1.32 V, 140 °C",
    "ff_cold_high": "ff MOS, bcs passives and HBT, 3.6 V, vddd 1.32 V, -20 °C",
    "ff_hot_low": "ff MOS, bcs passives and HBT, 3.0 V, vddd 1.08 V, 140 °C",
}


def run(title, benches, corners, index):
    out = os.path.join("build", "crossings", str(index))
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", os.environ.get("CROSSINGS_JOBS", "4"), "--out", out]
    print(f"crossings: {title}: {' '.join(command)}", flush=True)
    # Name the tree as the simulations read it, before any later edit during the run.
    today = f"{datetime.date.today().isoformat()} on {revision()}"
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    for line in lines:
        print(f"  {line}", flush=True)
    with open(os.path.join(ROOT, out + ".summary"), "w") as handle:
        handle.write("\n".join([today, str(done.returncode), " ".join(command)] + lines) + "\n")
    return command, done.returncode, lines


def write_report(results):
    text = [
        "Crossings",
        "=========",
        "",
        "The runs below were made by ``make crossings`` on the schematic benches of",
        "``signoff/gimtherm.toml`` with the drawn core extracted, at the crossings of the specification's",
        "ranges that the three sign-off corners do not reach. Every line is printed by ``signoff sim``;",
        "a missed row says so in its own line. ``signoff sim`` judges every row of the configuration at",
        "every corner it runs, so density_typical and supply_current, which bind at tt alone (3.3 V and",
        "27 °C), print as missed wherever a crossing's figure lies outside them.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process, passives, supply and temperature",
    ]
    for name, words in CORNERS.items():
        text += [f"   * - {name}", f"     - {words}"]
    for title, date, command, code, lines in results:
        text += ["", title, "-" * len(title), ""]
        if code is None:
            text += ["Not run yet."]
            continue
        text += [f"Run on {date}: ``{' '.join(command)}`` ended with exit code {code}.", "", "::", ""]
        text += [f"    {line}" for line in lines]
    with open(REPORT, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"crossings: wrote {REPORT}", flush=True)


def recorded(index):
    """The date, exit code, command and lines of an earlier run of the same group, if any."""
    path = os.path.join(ROOT, "build", "crossings", f"{index}.summary")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        date, code, command, *lines = handle.read().splitlines()
    return date, int(code), command.split(), lines


def main():
    chosen = set(sys.argv[1:])
    results = []
    for index, (title, benches, corners) in enumerate(RUNS):
        if not chosen or str(index) in chosen:
            run(title, benches, corners, index)
        earlier = recorded(index)
        if earlier is None:
            results.append((title, "not run", ["signoff", "sim", CONFIG, *benches], None, []))
        else:
            date, code, command, lines = earlier
            results.append((title, date, command, code, lines))
    write_report(results)
    return 0 if all(code == 0 for _, _, _, code, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
