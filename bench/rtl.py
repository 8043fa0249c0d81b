"""Logic bench in Icarus."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/clock_gate.sv", "rtl/sequencer.sv", "rtl/decimator.sv", "rtl/gimtherm_logic.sv"]
MODULATOR = ["model/modulator_model.sv"]

TESTBENCHES = {
    "tb_gimtherm": ["bench/rtl/tb_gimtherm.sv"] + MODULATOR + RTL,
    "tb_reset": ["bench/rtl/tb_reset.sv"] + RTL,
}
# summary counts that each testbench must print exactly once
REQUIRED = {
    "tb_gimtherm": ("checks", "failures"),
    "tb_reset": ("samples", "unknown_outputs", "failures"),
}


class BenchError(Exception):
    """The bench could not run or could not read its own output."""


def parse_summary(name, text):
    """Read the counts that testbench NAME printed, after its closing line."""
    lines = [line.strip() for line in text.splitlines()]
    if f"{name}: finished" not in lines:
        raise BenchError(f"{name} did not finish")
    counts = {}
    for key in REQUIRED[name]:
        pattern = re.compile(rf"^{name}: {key} (\S+)$")
        found = [match.group(1) for match in map(pattern.match, lines) if match]
        if len(found) != 1:
            raise BenchError(f"{name} printed {key} {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} printed {key} as {found[0]!r}")
        counts[key] = int(found[0])
    return counts


def figures(summaries):
    """Bench figures from the summaries of both testbenches."""
    bench, reset = summaries["tb_gimtherm"], summaries["tb_reset"]
    if bench["checks"] == 0:
        raise BenchError("tb_gimtherm made no check")
    if reset["samples"] == 0:
        raise BenchError("tb_reset sampled no output")
    return {
        "failures": bench["failures"] + reset["failures"],
        "unknown_outputs": reset["unknown_outputs"],
    }


def run(command, folder, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rtl")
    os.makedirs(folder, exist_ok=True)
    summaries = {}
    for name, sources in TESTBENCHES.items():
        missing = [path for path in sources if not os.path.isfile(os.path.join(ROOT, path))]
        if missing:
            raise BenchError(f"missing {', '.join(missing)}")

        # compile
        image = os.path.join(folder, f"{name}.vvp")
        print(f"rtl: compiling {name}", flush=True)
        command = ["iverilog", "-g2012", "-o", image, "-s", name] + sources
        run(command, folder, f"{name}_compile.log")

        # simulate
        print(f"rtl: running {name}", flush=True)
        output = run(["vvp", "-n", image], folder, f"{name}.log")
        for line in output.splitlines():
            if line.startswith(f"{name}:"):
                print(line, flush=True)
        summaries[name] = parse_summary(name, output)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"rtl: CPU time {usage.ru_utime + usage.ru_stime:.2f} s")
    for key, value in figures(summaries).items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"rtl: error: {error}", file=sys.stderr)
        sys.exit(1)
