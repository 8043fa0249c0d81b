"""One transistor-level conversion of gimtherm at one corner, as a command bench of signoff.

ngspice stops now and then with "timestep too small" at a clock or phase edge of the whole
circuit, at a different edge for every change of tolerance or timing (doc/design_log.rst). The
conversion is therefore simulated in segments. Each segment runs to the end of the conversion;
when one stops early, the next starts from the last quiet moment before the stop (clock low, the
integrate phase settled, no edge near), with every node voltage of that moment as its initial
condition and the sources shifted to the same time. The overlap of the two segments, from the
restart to 50 ns before the stop, is compared and printed as restart_mismatch_mv; segments.log
in the run folder lists every stop. A segment that makes no
progress is retried with node damping, then with a tighter truncation-error tolerance; past a
fixed count of segments the bench fails.

Environment from signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_VDDD and SIGNOFF_LATCH_PRESET (0 when the row sets none). PDK_ROOT names the kit.
"""

import array
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.conversion import figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CYCLE = 1e-6
RUN_RISE = 2.003e-6  # run rises 3 ns after the clock edge that starts cycle 1
RUN_FALL = 130.003e-6  # and falls 3 ns after the edge that ends cycle 128
EDGE = 1e-9
STOP = 130.1e-6
QUIET = (0.90e-6, 0.97e-6)  # part of each cycle where a restart may start
MARGIN = 50e-9  # a restart starts at least this long before the stop
MAX_SEGMENTS = 40
VARIANTS = ["", "nodedamping=1", "nodedamping=1 trtol=1"]
MEASURED = ["v(clk)", "v(run)", "v(bit_out)", "i(vdda)"]
LOOP = ["v(xdut.xmodulator.v1)", "v(xdut.xmodulator.v2)", "v(xdut.vx)", "v(xdut.vbe)"]
SOURCE_NODES = {"v(vdda_pin)", "v(vcm_source)", "v(clk_source)", "v(enable_source)",
                "v(run_source)", "v(vddd)"}
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class BenchError(Exception):
    """A run that gives no conversion."""


def environment():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "PDK_ROOT")
        values = {name: os.environ[name] for name in names}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BenchError(f"{name} names no file: {values[name]}")
    preset = os.environ.get("SIGNOFF_LATCH_PRESET", "0")
    if preset not in ("0", "1", "0.0", "1.0"):
        raise BenchError(f"latch_preset must be 0 or 1, not {preset!r}")
    values["latch_preset"] = int(float(preset))
    values["vdd"] = float(values["SIGNOFF_VDD"])
    values["vddd"] = float(values["SIGNOFF_VDDD"])
    return values


def write_spiceinit(env):
    """ngspice reads .spiceinit from the folder it runs in: one thread and the kit's models."""
    folder = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    for name in OSDI:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise BenchError(f"the kit has no {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_source(start, vddd):
    """The run source of a segment that starts at absolute time start."""
    points = [(0.0, 0.0), (RUN_RISE, 0.0), (RUN_RISE + EDGE, vddd), (RUN_FALL, vddd), (RUN_FALL + EDGE, 0.0)]
    level = points[-1][1]
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= start <= t2:
            level = v1 + (v2 - v1) * (start - t1) / (t2 - t1)
            break
    shifted = [(0.0, level)] + [(t - start, v) for t, v in points if t > start]
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in shifted)
    return f"Vrun run_source 0 dc {level:.9g} pwl({pwl})"


def clock_delay(start):
    """Time from the start of a segment to the next clock edge of the conversion."""
    cycles = int(start / CYCLE + 1e-9)
    edge = cycles * CYCLE
    if edge < start - 1e-15:
        edge += CYCLE
    return max(edge - start, 0.0)


def stdcells(env):
    """The kit's sg13g2_stdcell netlists, for the 1.2 V loads of the bench."""
    path = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise BenchError(f"the kit has no {path}")
    return path


def deck(env, body, control, extra_options=""):
    lines = [
        "* gimtherm conversion segment, written by bench/conversion.py",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {stdcells(env)}",
        f".include {os.path.join(ROOT, 'bench', 'conversion.sp')}",
    ]
    if extra_options:
        lines.append(f".option {extra_options}")
    lines += body + [".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(env, name, text):
    folder = env["SIGNOFF_DIR"]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    return result.returncode, text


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
    usable = len(body) - len(body) % (8 * count)
    values.frombytes(body[:usable])
    if sys.byteorder != "little":
        values.byteswap()
    rows = [values[i:i + count] for i in range(0, len(values), count)]
    return names, rows


def operating_point(env):
    """The awake operating point with run low: the ratio that the density is held to."""
    body = [run_source(0.0, env["vddd"])]
    control = [
        "op",
        "write operating_point.raw",
        "let vx_dc = v(xdut.vx)",
        "let vbe_dc = v(xdut.vbe)",
        "wrdata operating_point.dat vx_dc vbe_dc",
    ]
    code, log = ngspice(env, "operating_point", deck(env, body, control))
    if code != 0:
        raise BenchError(f"the operating point failed: {last_error(log)}")
    names, rows = read_raw(os.path.join(env["SIGNOFF_DIR"], "operating_point.raw"))
    if len(rows) != 1:
        raise BenchError(f"the operating point record holds {len(rows)} points, not 1")
    nodes = [name for name in names if name.startswith("v(") and "#" not in name and name not in SOURCE_NODES
             and name[2:-1] not in ("vx_dc", "vbe_dc")]
    if "v(xdut.vx)" not in nodes:
        raise BenchError("the operating point holds no v(xdut.vx)")
    return nodes


def last_error(log):
    for words in ("too small", "rror"):
        lines = [line for line in log.splitlines() if words in line]
        if lines:
            return lines[-1].strip()
    return "no message"


def segment(env, index, start, nodes, state, variant):
    """Run from start to the end of the conversion; return the names and the rows in absolute time."""
    body = [run_source(start, env["vddd"]), f".param clk_delay={clock_delay(start):.9g}"]
    if state is None:
        preset = env["latch_preset"]
        body.append(f".ic v(xdut.bit)={preset * env['vdd']:.6g} v(xdut.bit_b)={(1 - preset) * env['vdd']:.6g}")
    else:
        body += [f".ic {node}={value:.12g}" for node, value in state.items()]
    saved = list(dict.fromkeys(MEASURED + LOOP + nodes))
    body += [".save " + saved[0]] + [f"+ {name}" for name in saved[1:]]
    control = [f"tran 2n {STOP - start:.9g} 0 20n", f"write segment{index}.raw"]
    code, log = ngspice(env, f"segment{index}", deck(env, body, control, variant))
    path = os.path.join(env["SIGNOFF_DIR"], f"segment{index}.raw")
    if not os.path.isfile(path):
        return None, [], f"no record: {last_error(log)}"
    names, rows = read_raw(path)
    if not rows:
        return names, [], last_error(log)
    for row in rows:
        row[0] += start
    finished = rows[-1][0] >= STOP - 1e-12
    return names, rows, None if finished else last_error(log)


def restart_point(names, rows, start, stop):
    """The last quiet row of a segment at least MARGIN before its stop and after its start."""
    for row in reversed(rows):
        moment = row[0]
        if moment > stop - MARGIN or moment <= start + QUIET[0]:
            continue
        phase = moment - CYCLE * int(moment / CYCLE + 1e-12)
        if QUIET[0] <= phase <= QUIET[1]:
            return row
    return None


def mismatch(names, old_rows, new_rows, until):
    """Largest difference of v1 and v2, in mV, between two segments where both ran."""
    worst = 0.0
    for name in ("v(xdut.xmodulator.v1)", "v(xdut.xmodulator.v2)"):
        k = names.index(name)
        old = [(row[0], row[k]) for row in old_rows]
        for row in new_rows:
            if row[0] > until:
                break
            value = interpolate(old, row[0])
            if value is not None:
                worst = max(worst, abs(value - row[k]) * 1e3)
    return worst


def interpolate(points, moment):
    low, high = 0, len(points) - 1
    if not points or moment < points[0][0] or moment > points[-1][0]:
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= moment:
            low = middle
        else:
            high = middle
    (t1, v1), (t2, v2) = points[low], points[high]
    return v1 if t2 == t1 else v1 + (v2 - v1) * (moment - t1) / (t2 - t1)


def write_table(path, names, rows, columns):
    indices = [names.index(name) for name in columns]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for row in rows:
            handle.write(f"{row[0]:.12e} " + " ".join(f"{row[k]:.9e}" for k in indices) + "\n")


def convert(env):
    write_spiceinit(env)
    nodes = operating_point(env)
    pieces = []
    start, state, names = 0.0, None, None
    variant_index, worst, restarts = 0, 0.0, 0
    previous = None
    for index in range(MAX_SEGMENTS):
        found, rows, stopped = segment(env, index, start, nodes, state, VARIANTS[variant_index])
        names = found or names
        if previous is not None and rows:
            worst = max(worst, mismatch(names, previous[0], rows, previous[1] - MARGIN))
        if stopped is None:
            pieces.append(rows)
            return names, pieces, worst, restarts, index + 1
        stop = rows[-1][0] if rows else start
        point = restart_point(names, rows, start, stop)
        with open(os.path.join(env["SIGNOFF_DIR"], "segments.log"), "a") as log:
            log.write(f"segment {index} from {start * 1e6:.4f} us stopped at {stop * 1e6:.4f} us: {stopped}\n")
        if point is None:
            variant_index += 1
            if variant_index >= len(VARIANTS):
                raise BenchError(f"no segment passes {stop * 1e6:.4f} us: {stopped}")
            continue
        restarts += 1
        variant_index = 0
        cut = point[0]
        pieces.append([row for row in rows if row[0] < cut])
        previous = ([row for row in rows if row[0] >= cut], stop)
        state = {name: point[names.index(name)] for name in nodes}
        start = cut
    raise BenchError(f"the conversion did not finish in {MAX_SEGMENTS} segments")


def main():
    try:
        env = environment()
        names, pieces, worst, restarts, segments = convert(env)
        rows = [row for piece in pieces for row in piece]
        folder = env["SIGNOFF_DIR"]
        write_table(os.path.join(folder, "conversion.dat"), names, rows, MEASURED)
        write_table(os.path.join(folder, "loop.dat"), names, rows, LOOP)
        results = figures(folder, env["vddd"])
    except (BenchError, MeasureError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"segments = {segments}")
    print(f"restarts = {restarts}")
    print(f"restart_mismatch_mv = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
