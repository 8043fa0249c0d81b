# One conversion on transistors

import array
import glob
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.conversion import figures, ramp_figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

# the reference operating point: enable high, run low, as the source deck holds them
RUN_RISE = 2.003e-6
RUN_FALL = 130.003e-6
EDGE = 1e-9
SOURCES = os.path.join(ROOT, "bench", "conversion.sp")

# the conversion: vdda powers up, the logic wakes the circuit, converts and reports within 146 us
LOGIC = os.path.join(ROOT, "bench", "conversion_logic.sp")
COSIM = os.path.join(ROOT, "bench", "gimtherm_cosim.sv")
POWER_UP = ".param vdd_start=0 ramp_time=2u"
# The step limit of 50 ns spans a tenth of a half cycle. Against 20 ns, a 16-cycle run at tt gave
# every bit the same and v1 within 53 uV at the end of each cycle, a difference that did not grow
# from cycle to cycle, and whole conversions at tt gave the same D at clock shifts of 0 and 0.25 ns,
# with 20 fewer accepted points a cycle.
TRAN = "tran 2n 146u 0 50n"

# the same with vdda ramped over 100 us: a fault at 65 us, a second start at 68 us, ready near
# 78 us, then one conversion whose result comes at about 214 us
RAMP = os.path.join(ROOT, "bench", "conversion_ramp.sp")
TRAN_RAMP = "tran 2n 222u 0 50n"

# KLU in the conversion transient alone. Sparse 1.3 spends most of a conversion at -20 C factoring
# the matrix (1,355 of 1,651 CPU s in the first 24 us at ss_cold, 36 of 214 at tt, with the same
# points), and KLU gives the same D at tt and loop states within 3 uV. The operating points stay
# on Sparse, where KLU failed at some points of the operating_point bench.
KLU = ".option klu"

# The co-simulated logic cannot go back in time. ngspice says so in the log when a rejected analog
# step makes it hand the logic an earlier time than one it already took; the logic's result is
# then not that of the recorded analog side.
COSIM_REVERSAL = "time reversal"
MEASURED = ["v(clk)", "v(run)", "v(bit_out)", "i(vdda)"]
LOOP = ["v(xdut.xmodulator.v1)", "v(xdut.xmodulator.v2)", "v(vcm)", "v(xdut.xmodulator.xint2.sum)",
        "v(xdut.xmodulator.xint1.sum)", "v(xdut.xmodulator.xint1.vcmh)"]
MISMATCH_LIB = re.compile(r"^(\.lib\s+\S+\s+\S+)_mismatch\s*$", re.MULTILINE | re.IGNORECASE)


class BenchError(Exception):
    """A run that gives no conversion."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "PDK_ROOT")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BenchError(f"{name} names no file: {values[name]}")
    values["vdd"] = float(values["SIGNOFF_VDD"])
    values["vddd"] = float(values["SIGNOFF_VDDD"])
    values["clk_shift_ns"] = clock_shift(os.environ.get("SIGNOFF_CLK_SHIFT_NS", "0"))
    return values


def clock_shift(text):
    """Delay of every clock edge in ns, a case of make shifts; 0 in sign-off."""
    try:
        shift = float(text)
    except ValueError:
        raise BenchError(f"clk_shift_ns must be a number, not {text!r}") from None
    if not 0 <= shift < 500:
        raise BenchError(f"clk_shift_ns {shift} lies outside 0 to 500 ns")
    return shift


def nominal_header(text):
    """The header with every mismatch library section swapped for its nominal one."""
    return MISMATCH_LIB.sub(r"\1", text)


def stdcells(env):
    path = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise BenchError(f"the kit has no {path}")
    return path


def run_source(vddd):
    points = [(0.0, 0.0), (RUN_RISE, 0.0), (RUN_RISE + EDGE, vddd), (RUN_FALL, vddd), (RUN_FALL + EDGE, 0.0)]
    pwl = " ".join(f"{moment:.9g} {level:.9g}" for moment, level in points)
    return f"Vrun run_source 0 dc 0 pwl({pwl})"


def deck(env, header, body, control, circuit=SOURCES):
    lines = [
        "* gimtherm conversion, written by bench/conversion.py",
        f".include {header}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {stdcells(env)}",
        f".include {circuit}",
    ]
    if circuit == SOURCES:
        lines.append(run_source(env["vddd"]))
    lines += body + [".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(env, name, text):
    folder = env["SIGNOFF_DIR"]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"conversion: running {name}", file=sys.stderr, flush=True)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        return result.returncode, log.read()


def last_error(log):
    for words in ("too small", "rror", "failed"):
        lines = [line for line in log.splitlines() if words in line]
        if lines:
            return lines[-1].strip()
    return "no message"


def read_raw(path):
    """Names and rows of a binary ngspice raw file of real vectors."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in header[index + 1:index + 1 + (count or 0)]]
        if line.startswith("Flags:") and "complex" in line:
            raise BenchError(f"{path} holds complex vectors")
    if not count or len(names) != count:
        raise BenchError(f"{path} has a garbled header")
    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) % (8 * count):
        raise BenchError(f"{path} ends inside a row")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    rows = [values[i:i + count] for i in range(0, len(values), count)]
    return names, rows


def operating_point_failed(log):
    """True where ngspice reports that its operating point did not converge."""
    words = ("source stepping failed", "transient op started", "timestep too small", "cause unrecorded")
    lower = log.lower()
    return any(word in lower for word in words)


def nodesets(names, row):
    """A .nodeset line for every plain node voltage of an operating point."""
    lines = []
    for name, value in zip(names, row):
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        if value != value or abs(value) > 10:
            raise BenchError(f"the nominal operating point holds {name} = {value}")
        lines.append(f".nodeset {name}={value:.12g}")
    if not lines:
        raise BenchError("the nominal operating point holds no node voltage")
    return lines


def nominal_nodesets(env):
    """Node voltages of the operating point without mismatch, as .nodeset lines."""
    with open(env["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    nominal = nominal_header(text)
    if nominal == text:
        return []
    path = os.path.join(env["SIGNOFF_DIR"], "nominal_header.spice")
    with open(path, "w") as handle:
        handle.write(nominal)
    control = ["op", "write nominal_point.raw"]
    code, log = ngspice(env, "nominal_point", deck(env, path, [], control))
    if code != 0 or operating_point_failed(log):
        raise BenchError(f"the nominal operating point failed: {last_error(log)}")
    names, rows = read_raw(os.path.join(env["SIGNOFF_DIR"], "nominal_point.raw"))
    if len(rows) != 1:
        raise BenchError(f"the nominal operating point record holds {len(rows)} points, not 1")
    return nodesets(names, rows[0])


def compile_logic(env):
    """The sequencer and decimator with their d_cosim wrapper, as an Icarus image in the run folder."""
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise BenchError("rtl/ holds no SystemVerilog")
    command = ["iverilog", "-g2012", "-o", os.path.join(env["SIGNOFF_DIR"], "logic.vvp"), COSIM] + sources
    print("conversion: " + " ".join(command), file=sys.stderr, flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")


def reference_point(env):
    """VX and VBE of the circuit's own operating point, enable high and run low."""
    body = nominal_nodesets(env)
    body.append(".save v(xdut.vx) v(xdut.vbe)")
    control = [
        "op",
        "let vx_dc = v(xdut.vx)",
        "let vbe_dc = v(xdut.vbe)",
        "wrdata operating_point.dat vx_dc vbe_dc",
    ]
    code, log = ngspice(env, "operating_point", deck(env, env["SIGNOFF_HEADER"], body, control))
    if code != 0 or operating_point_failed(log):
        raise BenchError(f"the reference operating point failed: {last_error(log)}")


def convert(env, circuit=LOGIC, tran=TRAN):
    compile_logic(env)
    reference_point(env)
    body = [] if circuit != LOGIC else [POWER_UP]
    body.append(f".param clk_delay={env['clk_shift_ns']:.6g}n")
    body.append(".save " + " ".join(MEASURED + LOOP))
    body.append(KLU)
    control = [
        tran,
        "rusage all",
        "wrdata conversion.dat " + " ".join(MEASURED),
        "wrdata loop.dat " + " ".join(LOOP),
    ]
    code, log = ngspice(env, "conversion", deck(env, env["SIGNOFF_HEADER"], body, control, circuit))
    if code != 0:
        raise BenchError(f"ngspice failed: {last_error(log)}")
    if operating_point_failed(without_powered_off_start(log)):
        raise BenchError(f"the operating point or the transient failed: {last_error(log)}")
    check_cosim_time(log)
    if log != without_powered_off_start(log):
        check_powered_off_start(env)
    return log


def check_cosim_time(log):
    """Refuse a conversion log in which the co-simulated logic was handed a time it had passed."""
    lines = [line for line in log.splitlines() if COSIM_REVERSAL in line]
    if lines:
        raise BenchError(f"the logic was sent back in time {len(lines)} times, first: {lines[0].strip()}")


def without_powered_off_start(log):
    """The log without the note of a transient operating point that finished.

    The conversion decks start with vdda at 0 V. No latch of the analog side is powered then, so a
    transient operating point cannot leave one metastable; check_powered_off_start shows that every
    recorded node starts at 0 V.
    """
    if "transient op finished successfully" not in log.lower():
        return log
    return re.sub(r"^Note: Transient op started\s*$", "", log, flags=re.MULTILINE | re.IGNORECASE)


def check_powered_off_start(env):
    """Every recorded node within 50 mV of 0 V at the start of the transient."""
    for name in ("conversion.dat", "loop.dat"):
        path = os.path.join(env["SIGNOFF_DIR"], name)
        try:
            with open(path) as handle:
                header, first = handle.readline().split(), handle.readline().split()
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}") from None
        if len(header) != len(first) or not header or header[0] != "time":
            raise BenchError(f"{path} has no first row to check the powered-off start")
        for vector, word in zip(header[1:], first[1:]):
            if vector.startswith("v(") and abs(float(word)) > 0.05:
                raise BenchError(f"the transient operating point left {vector} at {word} V with vdda at 0 V")


def statistics(log):
    """Accepted and rejected time points of the transient from ngspice's rusage."""
    found = {}
    for label, name in (("Accepted timepoints", "accepted_points"), ("Rejected timepoints", "rejected_points")):
        match = re.search(rf"^{label} = ([0-9]+)$", log, re.MULTILINE)
        if match is None:
            raise BenchError(f"the log has no line '{label}'")
        found[name] = int(match.group(1))
    return found


def main(arguments):
    if arguments not in ([], ["ramp"]):
        print("usage: conversion.py [ramp]", file=sys.stderr)
        return 2
    ramp = arguments == ["ramp"]
    try:
        env = environment()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = convert(env, RAMP, TRAN_RAMP) if ramp else convert(env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        results = (ramp_figures if ramp else figures)(env["SIGNOFF_DIR"], env["vddd"])
        results.update(statistics(log))
        results["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
