"""Operating point of the conversion circuit over temperature and supply."""

import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUIT = os.path.join(ROOT, "bench", "conversion.sp")
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

TEMPERATURES = [-20, 0, 20, 40, 60, 80, 100, 120, 140]
SUPPLIES = [3.0, 3.3, 3.6]

# A logic node must sit within this fraction of vdda of a rail of its own domain.
RAIL_MARGIN = 0.1
# VX of the running PTAT core is 0.34 V or more over the range; a stopped core gives about 0 V.
VX_MIN = 0.2

# Every MOS gate in these cells is a logic input, except the analog ports listed.
LOGIC_CELLS = {
    "phase_gen": set(),
    "ls_clock": set(),
    "ls_up": set(),
    "ls_down": set(),
    "comparator": {"inp", "inn", "inp_ff"},
    "integrator1_core": set(),
    "integrator2_core": set(),
}
REQUIRED_CELLS = {"phase_gen", "ls_clock", "ls_up", "ls_down", "comparator"}
# Nodes at vddd level besides the drains of devices whose source is on vddd
LOW_DOMAIN_PORTS = {"ls_clock": {"in"}, "ls_up": {"in"}}
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SOURCE_NODES = {"vdda_pin", "vcm_source", "clk_source", "enable_source", "run_source", "vddd"}


class BenchError(Exception):
    """A fault of the bench itself, not of a point."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD",
             "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BenchError(f"{name} names no file: {values[name]}")
    values["vdd"] = float(values["SIGNOFF_VDD"])
    values["vddd"] = float(values["SIGNOFF_VDDD"])
    values["temp"] = float(values["SIGNOFF_TEMP"])
    values["folder"] = values["SIGNOFF_DIR"]
    return values


def write_spiceinit(env):
    folder = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    for name in OSDI:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise BenchError(f"the kit has no {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(env["folder"], ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stdcells(env):
    path = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise BenchError(f"the kit has no {path}")
    return path


def nominal_header(env):
    """The corner's header without mismatch, or None when the header draws none."""
    with open(env["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    pattern = re.compile(r"^(\.lib\s+\S+\s+\S+)_mismatch\s*$", re.MULTILINE | re.IGNORECASE)
    if not pattern.search(text):
        return None
    path = os.path.join(env["folder"], "nominal_header.spice")
    with open(path, "w") as handle:
        handle.write(pattern.sub(r"\1", text))
    return path


# netlist hierarchy
def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = re.split(r"\s[$;]", raw.rstrip("\n"), maxsplit=1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
    return lines


def read_netlists(paths):
    """Subcircuits as {name: (ports, [(instance, nodes, model)])} and the top-level instances."""
    cells, top, current = {}, [], None
    pending = list(paths)
    while pending:
        path = pending.pop(0)
        if not os.path.isfile(path):
            raise BenchError(f"no netlist {path}")
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                included = words[1].strip("'\"")
                pending.append(included if os.path.isabs(included) else os.path.join(ROOT, included))
            elif keyword == ".subckt":
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = cells.setdefault(name, (ports, []))[1]
            elif keyword == ".ends":
                current = None
            elif keyword[0] == "x":
                plain = [word.lower() for word in words if "=" not in word]
                entry = (plain[0], plain[1:-1], plain[-1])
                (top if current is None else current).append(entry)
    return cells, top


def logic_nodes(cells, top):
    """Full names of the nodes that drive MOS gates in the logic cells, and those of them at vddd level."""
    nodes, low_domain, seen = set(), set(), set()

    def walk(path, cell, binding):
        entries = cells[cell][1]
        for instance, pins, model in entries:
            if model in MOS_MODELS and cell in LOGIC_CELLS:
                if len(pins) != 4:
                    raise BenchError(f"{cell}.{instance} has {len(pins)} pins")
                drain, gate, source = (resolve(path, pin, binding) for pin in pins[:3])
                if pins[1] not in LOGIC_CELLS[cell]:
                    nodes.add(gate)
                if source == "vddd":
                    low_domain.add(drain)
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(pins):
                    raise BenchError(f"{cell}.{instance} has {len(pins)} pins for {model}")
                inner = {port: resolve(path, pin, binding) for port, pin in zip(inner_ports, pins)}
                walk(f"{path}.{instance}", model, inner)
        if cell in LOGIC_CELLS:
            seen.add(cell)
            low_domain.update(resolve(path, port, binding) for port in LOW_DOMAIN_PORTS.get(cell, ()))

    def resolve(path, node, binding):
        if node in binding:
            return binding[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{path}.{node}" if path else node

    for instance, pins, model in top:
        if model in cells:
            ports = cells[model][0]
            if len(ports) != len(pins):
                raise BenchError(f"{instance} has {len(pins)} pins for {model}")
            walk(instance, model, dict(zip(ports, pins)))
    missing = REQUIRED_CELLS - seen
    if missing:
        raise BenchError(f"no instance of {', '.join(sorted(missing))} in the circuit")
    nodes.discard("0")
    low_domain.add("vddd")
    return {node: node in low_domain for node in sorted(nodes)}


# ngspice tries a transient operating point after gmin and source stepping fail, and method()
# counts a point found that way as failed from zero all the same. Switching it off (step 0; the
# first three fields keep the direct try and one gmin and one source stepping, ngspice's own
# choice) leaves every judged point as it was: ss_cold's 0 C, 3.0 V point failed from zero in
# 36 CPU s against about 110 with the transient op, and its 20 C, 3.0 V point gave the same
# record, node for node.
OPTRAN_OFF = "optran 1 1 1 0 10u 0"


# one point
def deck(env, header, temp, vdd, nodeset, raw):
    lines = [
        f"* gimtherm operating point at {temp:g} C and {vdd:g} V",
        f".include {header}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {stdcells(env)}",
        f".include {CIRCUIT}",
        "Vrun run_source 0 dc 0",
    ]
    if nodeset:
        lines += [f".nodeset v({node})={value:.12g}" for node, value in sorted(nodeset.items())]
    lines += [
        ".control",
        f"alterparam vdd = {vdd:g}",
        "reset",
        f"option temp = {temp:g}",
        OPTRAN_OFF,
        "op",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(env, name, text):
    """Run one deck; return the exit code, the log and the CPU seconds."""
    path = os.path.join(env["folder"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(env["folder"], f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=env["folder"], stdout=log,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(env["folder"], f"{name}.log")) as log:
        text = log.read()
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result.returncode, text, seconds


def read_ascii_raw(path):
    """Node voltages of an ascii ngspice operating point as {name: value}."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ascii raw file") from None
    if points != 1:
        raise BenchError(f"{path} holds {points} points, not 1")
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if words:
            numbers.append(float(words[-1]))
    if len(names) != count or len(numbers) != count:
        raise BenchError(f"{path} has {len(numbers)} values for {count} names")
    return {name[2:-1]: value for name, value in zip(names, numbers) if name.startswith("v(")}


def method(log):
    """How ngspice found the operating point, or None when the plain op failed."""
    if "Transient op started" in log:
        return None
    if "source stepping failed" in log.lower() and "Source stepping completed" not in log:
        return None
    if "Source stepping completed" in log:
        return "source stepping"
    if "gmin stepping completed" in log.lower():
        return "gmin stepping"
    return "direct"


def fallback(log):
    """What ngspice did after gmin and source stepping failed."""
    if "Transient op started" not in log:
        return "transient op off"
    singular = re.findall(r"singular matrix:\s+check nodes? (\S+)", log)
    first = f", first singular node {singular[0]}" if singular else ""
    if "Transient op finished successfully" in log:
        return f"transient op converged{first}"
    return f"transient op failed{first}"


def last_error(log):
    for words in ("rror", "failed", "singular"):
        lines = [line.strip() for line in log.splitlines() if words in line]
        if lines:
            return lines[-1]
    return "no message"


def judge(env, log, values, temp, vdd, logic):
    """Every reason why a converged point is in a wrong state."""
    reasons = []
    analysed = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not analysed or abs(float(analysed[-1]) - temp) > 1e-6:
        reasons.append(f"analysed at {analysed[-1] if analysed else 'no'} C")
    wanted = ["vdda_pin", "xdut.vx", "xdut.vbe", "xdut.bit", "ready_out"] + list(logic)
    absent = [node for node in wanted if node not in values]
    if absent:
        return reasons + [f"no value for {', '.join(absent[:4])}"]
    broken = sorted(node for node, value in values.items() if not math.isfinite(value))
    if broken:
        reasons.append(f"{len(broken)} nodes not finite ({', '.join(broken[:4])})")
    if not abs(values["vdda_pin"] - vdd) < 1e-6:
        reasons.append(f"vdda at {values['vdda_pin']:.4g} V")
    if not values["xdut.vx"] >= VX_MIN:
        reasons.append(f"PTAT current off (vx {values['xdut.vx']:.4g} V)")
    margin = RAIL_MARGIN * vdd
    if not values["ready_out"] >= env["vddd"] - margin:
        reasons.append(f"ready low ({values['ready_out']:.4g} V)")
    if not values["xdut.bit"] <= margin:
        reasons.append(f"bit not held at 0 ({values['xdut.bit']:.4g} V)")
    stuck = []
    for node, low_domain in logic.items():
        rails = (0.0, env["vddd"] if low_domain else vdd)
        if not any(abs(values[node] - rail) <= margin for rail in rails):
            stuck.append(node)
    if stuck:
        shown = ", ".join(f"{node} {values[node]:.3g} V" for node in stuck[:6])
        reasons.append(f"{len(stuck)} logic nodes between rails ({shown})")
    return reasons


def ratio(vx, vbe):
    """VX/(VX+VBE), the density the loop balances to."""
    if not (vx > 0 and vbe > 0):
        raise BenchError(f"no ratio of vx {vx} V and vbe {vbe} V")
    return vx / (vx + vbe)


def point(env, header, temp, vdd, logic, nodeset, name):
    """Run and judge one point; return (reasons, values, method, CPU seconds)."""
    raw = f"{name}.raw"
    path = os.path.join(env["folder"], raw)
    if os.path.exists(path):
        os.remove(path)
    code, log, seconds = ngspice(env, name, deck(env, header, temp, vdd, nodeset, raw))
    found = method(log)
    if found is None:
        return [f"plain op failed, {fallback(log)}"], None, found, seconds
    if code != 0:
        return [f"ngspice exit {code}: {last_error(log)}"], None, found, seconds
    if not os.path.isfile(path):
        return [f"no record: {last_error(log)}"], None, found, seconds
    values = read_ascii_raw(path)
    return judge(env, log, values, temp, vdd, logic), values, found, seconds


def starting_guess(values):
    """A nodeset of every circuit node of a solved point."""
    return {node: value for node, value in values.items() if "#" not in node and node not in SOURCE_NODES}


def nearest(solved, key):
    """The solved point closest to key, a step of 20 C counting as much as 0.3 V, or None."""
    if not solved:
        return None
    temp, vdd = key
    return min(solved, key=lambda other: (abs(other[0] - temp) / 20 + abs(other[1] - vdd) / 0.3, other))


def grid(env, mismatch):
    """The nominal circuit runs the whole grid, a mismatch sample only its corner's own point."""
    own = (env["temp"], env["vdd"])
    if mismatch:
        return [own]
    points = [(temp, vdd) for vdd in SUPPLIES for temp in TEMPERATURES]
    if not any(abs(temp - own[0]) < 1e-9 and abs(vdd - own[1]) < 1e-9 for temp, vdd in points):
        points.append(own)
    return points


def main():
    try:
        env = environment()
        write_spiceinit(env)
        cells, top = read_netlists([env["SIGNOFF_NETLIST"], CIRCUIT])
        logic = logic_nodes(cells, top)
        nominal = nominal_header(env)
    except (BenchError, OSError) as error:
        print(f"operating_point: {error}", file=sys.stderr)
        return 1
    points = grid(env, nominal is not None)
    print(f"operating point of the conversion circuit at {len(points)} points, "
          f"{len(logic)} logic nodes checked, {'mismatch sample with a nominal nodeset' if nominal else 'nominal'}",
          flush=True)

    results, total = {}, 0.0
    for index, (temp, vdd) in enumerate(points):
        try:
            nodeset = None
            if nominal:
                reasons, values, _, seconds = point(env, nominal, temp, vdd, logic, None, f"nominal{index}")
                total += seconds
                if reasons:
                    raise BenchError(f"the nominal point for the nodeset failed: {'; '.join(reasons)}")
                nodeset = starting_guess(values)
            reasons, values, found, seconds = point(env, env["SIGNOFF_HEADER"], temp, vdd, logic, nodeset,
                                                    f"point{index}")
            total += seconds
        except (BenchError, OSError, ValueError) as error:
            reasons, values, found, seconds = [str(error)], None, None, 0.0
        results[(temp, vdd)] = (reasons, values, found, seconds)

    # solve each point that found no solution from zero again, from its nearest solved neighbour
    # ngspice's own homotopies (gmin and source stepping, the transient operating point) end
    # with every node at NaN at scattered points of the sf, fs and ff grids, and which points
    # fail changes with any edit of the netlist. A nodeset only starts Newton; the point must
    # still converge and is judged as any other.
    guessed = 0
    if not nominal:
        solved = {key: result[1] for key, result in results.items() if not result[0]}
        for index, key in enumerate(points):
            reasons, values, found, seconds = results[key]
            neighbour = nearest(solved, key) if found is None else None
            if neighbour is None:
                continue
            try:
                retry = point(env, env["SIGNOFF_HEADER"], key[0], key[1], logic,
                              starting_guess(solved[neighbour]), f"point{index}_guess")
            except (BenchError, OSError, ValueError) as error:
                retry = ([str(error)], None, None, 0.0)
            total += retry[3]
            guessed += 1
            label = f"nodeset from {neighbour[0]:g} C, {neighbour[1]:g} V"
            if retry[0]:
                results[key] = (reasons + [f"with a {label}: {'; '.join(retry[0])}"], None, None, seconds)
            else:
                results[key] = ([], retry[1], f"{retry[2]} with a {label}", seconds + retry[3])

    failures, corner_values = 0, None
    for temp, vdd in points:
        reasons, values, found, seconds = results[(temp, vdd)]
        label = f"{temp:g} C, {vdd:g} V"
        if reasons:
            failures += 1
            print(f"failed at {label}: {'; '.join(reasons)}", flush=True)
        else:
            print(f"point {label}: {found}, vx {values['xdut.vx']:.5f} V, vbe {values['xdut.vbe']:.5f} V, "
                  f"{seconds:.1f} s", flush=True)
        if abs(temp - env["temp"]) < 1e-9 and abs(vdd - env["vdd"]) < 1e-9 and values and not reasons:
            corner_values = values

    print(f"CPU time of ngspice {total:.1f} s", flush=True)
    print(f"op_failures = {failures}")
    print(f"op_from_neighbour = {guessed}")
    if corner_values:
        print(f"vx_v = {corner_values['xdut.vx']:.6g}")
        print(f"vbe_v = {corner_values['xdut.vbe']:.6g}")
        try:
            print(f"ratio = {ratio(corner_values['xdut.vx'], corner_values['xdut.vbe']):.6g}")
        except BenchError as error:
            print(f"operating_point: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
