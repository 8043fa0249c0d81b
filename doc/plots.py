# Datasheet plots

import argparse
import csv
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waveform import MeasureError, read_table  # noqa: E402
CONFIG = "signoff/gimtherm.toml"
BUILD = os.path.join(ROOT, "build", "datasheet")
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 100


class PlotError(Exception):
    """A bench that gave no data for a plot."""


# a finished sign-off run whose folders the plots read in place of new simulations
RUN_FOLDER = None


def simulate(bench, corners, extra=()):
    """Run one bench at the given corners and return its run folder for each."""
    if RUN_FOLDER:
        out = RUN_FOLDER
        print(f"plots: reading {bench} from {out}", flush=True)
    else:
        out = os.path.join(BUILD, bench)
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
                   "--out", out, "-j", str(len(corners)), *extra]
        print("plots: " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout[-2000:], flush=True)
    folders = {}
    for corner in corners:
        matches = [name for name in os.listdir(os.path.join(out, "spec", bench))
                   if name == corner or name.startswith(corner + "_")] \
            if os.path.isdir(os.path.join(out, "spec", bench)) else []
        if not matches:
            raise PlotError(f"{bench} left no run folder at {corner}")
        folders[corner] = os.path.join(out, "spec", bench, sorted(matches)[0])
    return folders


def read_columns(path, pairs):
    """Columns of an ngspice wrdata file, each vector with its own scale column."""
    if not os.path.isfile(path):
        raise PlotError(f"no data file {path}")
    scale, values = [], [[] for _ in range(pairs)]
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * pairs:
                raise PlotError(f"{path}: {len(fields)} columns where {2 * pairs} were expected")
            numbers = [float(field) for field in fields]
            scale.append(numbers[0])
            for index in range(pairs):
                values[index].append(numbers[2 * index + 1])
    if len(scale) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    return scale, values


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote doc/{name}", flush=True)


# VX and VBE over temperature
def plot_frontend():
    folders = simulate("frontend", CORNERS)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        temperature, (vx, vbe) = read_columns(os.path.join(folders[corner], "frontend.dat"), 2)
        axis.plot(temperature, vx, color=COLOURS[corner], label=f"VX {corner}")
        axis.plot(temperature, vbe, color=COLOURS[corner], linestyle="--", label=f"VBE {corner}")
    axis.axvspan(125, 160, color="0.9", zorder=0)
    axis.text(127, 0.74, "npn13G2 card\nextrapolated", fontsize=7)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("VX and VBE, frontend bench, core extracted", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    axis.grid(True, linewidth=0.3)
    save(figure, "vx_vbe.png")


# Start-up of the PTAT core
def plot_startup():
    folders = simulate("startup", CORNERS)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    for corner in CORNERS:
        time, (enable, vx, vbe, ready) = read_columns(os.path.join(folders[corner], "startup.dat"), 4)
        supply = max(enable)
        start = next(t for t, value in zip(time, enable) if value > supply / 2)
        microseconds = [(value - start) * 1e6 for value in time]
        upper.plot(microseconds, vx, color=COLOURS[corner], label=f"VX {corner}")
        upper.plot(microseconds, vbe, color=COLOURS[corner], linestyle="--", label=f"VBE {corner}")
        lower.plot(microseconds, ready, color=COLOURS[corner], label=f"ready {corner}")
    upper.set_xlim(-0.5, 4)
    upper.set_ylabel("voltage (V)")
    upper.legend(fontsize=7, ncol=3)
    upper.grid(True, linewidth=0.3)
    lower.set_xlabel("time after enable (µs)")
    lower.set_ylabel("ready (V)")
    lower.legend(fontsize=7, ncol=3)
    lower.grid(True, linewidth=0.3)
    upper.set_title("Start-up from enable, startup bench, core extracted", fontsize=9)
    save(figure, "startup.png")


# Trimmed temperature error of the model
def plot_model():
    folders = simulate("model", CORNERS)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(folders[corner], "model_sweep.csv")
        if not os.path.isfile(path):
            raise PlotError(f"no data file {path}")
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if len(rows) < 2:
            raise PlotError(f"{path} holds fewer than two points")
        temperature = [float(row["temperature_c"]) for row in rows]
        error = [float(row["error_c"]) for row in rows]
        axis.plot(temperature, error, color=COLOURS[corner], marker=".", label=corner)
    for limit in (-3, 3):
        axis.axhline(limit, color="0.3", linewidth=0.8, linestyle="--")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("error after trim at 27 °C (°C)")
    axis.set_title("Trimmed error, model bench (model fed by block simulations)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    save(figure, "trimmed_error.png")


# v1, v2 and bit of one conversion
def plot_conversion():
    folder = simulate("conversion", ["tt"], ["--at", "latch_preset=0"])["tt"]
    loop = read_table(os.path.join(folder, "loop.dat"))
    record = read_table(os.path.join(folder, "conversion.dat"))
    time = [value * 1e6 for value in loop["time"]]
    vcm = loop["v(vcm)"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    for name, label in (("v(xdut.xmodulator.v1)", "v1 - vcm"), ("v(xdut.xmodulator.v2)", "v2 - vcm")):
        upper.plot(time, [a - b for a, b in zip(loop[name], vcm)], linewidth=0.7, label=label)
    upper.set_ylabel("voltage (V)")
    upper.legend(fontsize=7)
    upper.grid(True, linewidth=0.3)
    lower.plot([value * 1e6 for value in record["time"]], record["v(bit_out)"], color="k", linewidth=0.5,
               label="bit_out")
    lower.plot([value * 1e6 for value in record["time"]], record["v(run)"], color="tab:orange",
               linewidth=0.8, label="run")
    lower.set_ylabel("1.2 V logic (V)")
    lower.set_xlabel("time (µs)")
    lower.legend(fontsize=7, loc="upper right")
    lower.grid(True, linewidth=0.3)
    upper.set_title("One conversion at tt, conversion bench, schematic with core extracted", fontsize=9)
    save(figure, "conversion.png")


PLOTS = {"frontend": plot_frontend, "startup": plot_startup, "model": plot_model,
         "conversion": plot_conversion}


def main():
    global RUN_FOLDER
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--from", dest="run_folder",
                        help="read the run folders of this finished sign-off run, for example build/signoff/gimtherm")
    arguments = parser.parse_args()
    RUN_FOLDER = arguments.run_folder and os.path.abspath(arguments.run_folder)
    failed = []
    for name in arguments.plots or list(PLOTS):
        if name not in PLOTS:
            print(f"plots: no plot named {name}", file=sys.stderr)
            return 2
        try:
            PLOTS[name]()
        except (PlotError, MeasureError, OSError, ValueError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: no plot made for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
