# Block simulations that feed the model

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waveform import MeasureError, read_table  # noqa: E402

FRONTEND_DECK = os.path.join(ROOT, "bench", "frontend.sp")
ERRCHARGE_DECK = os.path.join(ROOT, "bench", "errcharge.sp")
SWEEP = (-20, 140, 5)
TRIM_C = 27

# cap_cmim at typical: area and edge capacitance of the kit's cmim_core
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18

# error charge run: offset storage until 3 us, then this many cycles with each bit
ERRCHARGE_CYCLES = 4
CF1 = 2e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A simulation that gives no figure."""


def environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD",
                       "SIGNOFF_TEMP")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in values and not os.path.isfile(values[name]):
            raise BenchError(f"{name} names no file: {values[name]}")
    try:
        for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"):
            if name in values:
                values[name.lower().replace("signoff_", "")] = float(values[name])
    except ValueError as error:
        raise BenchError(f"a corner value is not a number: {error}") from None
    values["folder"] = values["SIGNOFF_DIR"]
    return values


def header_at(env, temperature):
    """A copy of the corner's header with its .temp line set to temperature."""
    source = env["SIGNOFF_HEADER"]
    with open(source) as handle:
        text = handle.read()
    changed, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{source} holds {count} .temp lines, not 1")
    path = os.path.join(env["folder"], f"header_{temperature:g}c.spice")
    with open(path, "w") as handle:
        handle.write(changed)
    return path


def ngspice(env, name, text):
    """Run one deck in the bench folder; its log, or BenchError when it fails."""
    path = os.path.join(env["folder"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"model: running {name}", file=sys.stderr, flush=True)
    log_path = os.path.join(env["folder"], f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=env["folder"], stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    problems = [line.strip() for line in text.splitlines() if not line.startswith(("Circuit:", "Reset re-loads"))
                and re.search(r"too small|\berror\b|failed|unknown model|could not find|no such", line, re.IGNORECASE)
                and "Error is" not in line]
    if result.returncode != 0 or problems:
        reason = problems[-1] if problems else f"exit code {result.returncode}"
        raise BenchError(f"ngspice {name} failed: {reason} (see {log_path})")
    return text


def printed(log, names):
    """The last value that the log prints for each name, as 'name = number'."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if not matches:
            raise BenchError(f"the log prints no {name}")
        found[name] = float(matches[-1])
    return found


def netlist_part(path):
    """The circuit of a deck: every line after the title and before .control."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if ".control" not in [line.strip() for line in lines]:
        raise BenchError(f"{path} has no .control section")
    body = lines[1:[line.strip() for line in lines].index(".control")]
    return "\n".join(body)


def deck(env, header, title, body, control):
    lines = [f"* {title}, written by the model bench", f".include {header}", f".include {env['SIGNOFF_NETLIST']}"]
    return "\n".join(lines + [body, ".control", "set wr_singlescale", "set wr_vecnames"] + control
                     + [".endc", ".end"]) + "\n"


# front end
def frontend_sweep(env, header, name="frontend_sweep"):
    """Temperatures and VX, VBE of ptat_core with bjt_frontend, and both at the trim point."""
    low, high, step = SWEEP
    control = [
        f"dc temp {low} {high} {step}",
        f"wrdata {name}.dat v(vx) v(vbe)",
        f"dc temp {TRIM_C} {TRIM_C} 1",
        f"wrdata {name}_trim.dat v(vx) v(vbe)",
    ]
    ngspice(env, name, deck(env, header, "front end over temperature", netlist_part(FRONTEND_DECK), control))
    try:
        sweep = read_table(os.path.join(env["folder"], f"{name}.dat"))
        trim = read_table(os.path.join(env["folder"], f"{name}_trim.dat"))
        temperatures = sweep["temp-sweep"]
        vx, vbe = sweep["v(vx)"], sweep["v(vbe)"]
        vx_trim, vbe_trim = trim["v(vx)"][0], trim["v(vbe)"][0]
    except (MeasureError, KeyError) as error:
        raise BenchError(f"the front end sweep gave no table: {error}") from None
    expected = list(range(low, high + 1, step))
    if [round(value, 6) for value in temperatures] != expected:
        raise BenchError(f"the front end sweep holds {len(temperatures)} temperatures, not {low} to {high} C")
    for value in vx + vbe + [vx_trim, vbe_trim]:
        if not 0.05 < value < 1.2:
            raise BenchError(f"the front end gives {value} V, not a running PTAT core")
    return {"temperatures": [float(value) for value in expected], "vx": vx, "vbe": vbe,
            "vx_trim": vx_trim, "vbe_trim": vbe_trim}


# ota gain
OTA_BODY = """
* supply through the resistance of the chip's analog grid
Vdda vdda_pin 0 {vdd}
Rdda vdda_pin vdda 3

* mid-rail bias through 1 kohm, decoupled as in the IP
Vcms vcms 0 {vdd/2}
Rcm vcms vcm 1k
XCcm vcm 0 cap_cmim w=81u l=81u

* ibias stand-in for the ptat_core mirror, as in the error-charge bench: rppd from vdda, about 5 uA at tt
XRb1 vdda ib1 0 rppd w=0.5u l=90u b=9

* ota closed at DC alone through 1e12 H and driven at its inverting input through 1 F, loaded by Cf1
Xota vdda 0 vcm inn out ib1 ota
Lfb out inn 1e12
Cin inn drive 1
XCload out 0 cap_cmim w=36.4u l=36.4u
Vdrive drive 0 dc 0 ac 1
"""


def ota_gain(env, header):
    """DC gain of the ota, V/V."""

    # noopiter as in the error-charge bench: the direct Newton pass from zero fails on PSP103
    # without voltage limiting, and gmin stepping finds the operating point
    control = [
        "option noopiter",
        "op",
        "let out_v = v(out)",
        "print out_v",
        "ac lin 1 1 1",
        "let gain = mag(v(out)/v(inn))",
        "print gain",
    ]
    log = ngspice(env, "ota_gain", deck(env, header, "ota DC gain", OTA_BODY, control))
    found = printed(log, ["out_v", "gain"])
    if abs(found["out_v"] - env["vdd"] / 2) > 0.05:
        raise BenchError(f"the ota output rests at {found['out_v']} V, not at vcm")
    if not 10 < found["gain"] < 1e8:
        raise BenchError(f"{found['gain']} is no ota gain")
    return found["gain"]


# integrator1 error charge and integrator2 residue
def errcharge_body():
    """The error-charge circuit of its own bench, with the bit switched once between two runs of cycles."""
    body = netlist_part(ERRCHARGE_DECK)
    switch = (3 + ERRCHARGE_CYCLES) * 1e-6 + 100e-9
    replacements = {
        r"^\.param bitset=0$": "",
        r"^Vbit sbit 0 \{bitset\*vdd\}$": f"Vbit sbit 0 pwl(0 0 {switch:.9g} 0 {switch + 1e-9:.9g} {{vdd}})",
        r"^Vbitb sbitb 0 \{\(1-bitset\)\*vdd\}$": f"Vbitb sbitb 0 pwl(0 {{vdd}} {switch:.9g} {{vdd}} {switch + 1e-9:.9g} 0)",
    }
    for pattern, line in replacements.items():
        body, count = re.subn(pattern, line, body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{ERRCHARGE_DECK} has no line matching {pattern}")
    return body


def error_charge(env, header):
    """Error charge a cycle of integrator1 with each bit, and integrator2's summing-node residue."""
    cycles = ERRCHARGE_CYCLES
    start, middle, stop = 3495e-9, (3 + cycles) * 1e-6 + 495e-9, (3 + 2 * cycles) * 1e-6 + 495e-9
    control = [
        "save v(v1) v(vcm) v(xint2.sum)",
        f"tran 1n {stop + 100e-9:.9g}",
        f"meas tran start find v(v1) at={start:.9g}",
        f"meas tran middle find v(v1) at={middle:.9g}",
        f"meas tran stop find v(v1) at={stop:.9g}",
        "let residue_sum = 0",
    ]

    # summing node of integrator2 30 ns before the end of every integrate phase
    for cycle in range(1, 2 * cycles + 1):
        moment = (3 + cycle) * 1e-6 - 30e-9
        control.append(f"meas tran summing{cycle} find v(xint2.sum) at={moment:.9g}")
        control.append(f"meas tran vcm{cycle} find v(vcm) at={moment:.9g}")
        control.append(f"let residue_sum = residue_sum + summing{cycle} - vcm{cycle}")
    control += [
        f"let error_v_bit0 = (middle - start)/{cycles}",
        f"let error_v_bit1 = (stop - middle)/{cycles}",
        f"let residue2_v = residue_sum/{2 * cycles}",
        "print start middle stop error_v_bit0 error_v_bit1 residue2_v",
    ]
    text = deck(env, header, "integrator1 error charge", errcharge_body(), control)
    log = ngspice(env, "error_charge", text)
    found = printed(log, ["start", "middle", "stop", "error_v_bit0", "error_v_bit1", "residue2_v"])
    for name in ("start", "middle", "stop"):
        if abs(found[name] - env["vdd"] / 2) > 0.2:
            raise BenchError(f"v1 reads {found[name]} V at the {name} of the error-charge run, far from vcm")
    bit0, bit1 = CF1 * found["error_v_bit0"], CF1 * found["error_v_bit1"]
    return {"bit0": bit0, "bit1": bit1, "worst": bit1 if abs(bit1) > abs(bit0) else bit0,
            "residue2": found["residue2_v"]}


# comparator trip point and feed-forward weight
COMPARATOR_BODY = """
* supplies and common mode, vcm through 1 kohm onto 10 pF
Vdda vdda 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src inn 1k
XCcm inn 0 cap_cmim w=82u l=82u

* static inputs through 10 kohm onto the integrator outputs' capacitance
.param level_main=0 level_ff=0
Vinp inp_src 0 {vdd/2 + level_main}
Rinp inp_src inp 10k
XCinp inp 0 cap_cmim w=26u l=26u
Vff ff_src 0 {vdd/2 + level_ff}
Rff ff_src inp_ff 10k
XCff inp_ff 0 cap_cmim w=26u l=26u

* two strobes of 20 ns, 100 ns apart, and run low, all through 1 kohm
Vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 20n 100n)
Rstrobe strobe_src strobe 1k
Vrun run_src 0 0
Rrun run_src run 1k

Xcmp vdda 0 inp inn inp_ff strobe run bit bit_b comparator

* bit load, the bit-steered switch gates of integrator1 and ls_down
XLbit 0 bit 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XLbit_b 0 bit_b 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
"""


def _decision(level, name):
    """ngspice lines that strobe twice at one input level and leave the decision in the const plot."""
    return [
        f"alterparam {level}",
        "reset",
        "tran 0.05n 170n",
        "meas tran one find v(xcmp.decide_one) at=165n",
        "meas tran zero find v(xcmp.decide_zero) at=165n",
        "set one_level = \"$&one\"",
        "set zero_level = \"$&zero\"",
        "setplot const",
        f"let {name} = $one_level - $zero_level",
    ]


def _decision_search(name, low, high, fixed, steps):
    """ngspice lines that bisect level_NAME between low and high for the level where the decision flips.

    The decision at low is taken first, so the search holds for either sign of the input's weight.
    """

    # Each transient makes a new plot, so the search keeps its state in the const plot.
    lines = [f"alterparam {fixed}"] + _decision(f"level_{name} = {low}", "low_side")
    lines += _decision(f"level_{name} = {high}", "high_side")
    lines += ["setplot const", f"let low = {low}", f"let high = {high}", "let step = 0", f"while step lt {steps}",
              "  let middle = (low + high)/2"]
    lines += ["  " + line for line in _decision(f"level_{name} = $&middle", "decision")]
    lines += [
        "  if decision*low_side gt 0",
        "    let low = middle",
        "  else",
        "    let high = middle",
        "  end",
        "  let step = step + 1",
        "end",
        f"let {name}_sides = low_side*high_side",
    ]
    return lines


def comparator(env, header):
    """Trip point of v2 above vcm, V, and the weight k of v1 on the feed-forward pair."""
    steps = 9
    main_level = 0.03
    control = ["save v(xcmp.decide_one) v(xcmp.decide_zero)"]

    # trip point of the main pair, which must decide a zero below it and a one above
    control += _decision_search("main", -main_level, main_level, "level_ff = 0", steps)
    control += ["let below = low_side", "let above = high_side", "let trip_main_v = (low + high)/2",
                "print below above trip_main_v"]

    # feed-forward level that balances +30 mV on the main pair, on either side of vcm
    control += _decision_search("ff", -2 * main_level, 2 * main_level, f"level_main = {main_level}", steps)
    control += ["let balance_ff_v = (low + high)/2", "print ff_sides balance_ff_v"]
    log = ngspice(env, "comparator", deck(env, header, "comparator trip point", COMPARATOR_BODY, control))
    found = printed(log, ["below", "above", "trip_main_v", "ff_sides", "balance_ff_v"])
    if not (found["below"] < -1 and found["above"] > 1):
        raise BenchError(f"the comparator decides {found['below']:.3g} V at -30 mV and {found['above']:.3g} V "
                         "at +30 mV, not a zero below and a one above")
    if found["ff_sides"] > 0:
        raise BenchError("the feed-forward input does not move the decision within 60 mV of vcm")
    offset, balance = found["trip_main_v"], found["balance_ff_v"]
    if abs(offset) > 0.029 or not 0.001 < abs(balance) < 0.059:
        raise BenchError(f"the comparator trips at {offset} V and balances at {balance} V, at an end of the search")
    return offset, (main_level - offset) / -balance


# capacitor ratios from the schematics
def capacitance(width_um, length_um):
    return CMIM_AREA_F_PER_UM2 * width_um * length_um + CMIM_EDGE_F_PER_UM * 2 * (width_um + length_um)


def _micrometres(word):
    match = re.fullmatch(r"(" + NUMBER + r")u", word.strip().lower())
    if not match:
        raise BenchError(f"{word!r} is no length in um")
    return float(match.group(1))


def capacitor_ratio(path, cell, sampling, feedback):
    """Sum of the sampling capacitors over the sum of the feedback ones in a subcircuit, by name prefix."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    inside, totals = False, {sampling: 0.0, feedback: 0.0}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or "cap_cmim" not in words:
            continue
        for prefix in totals:
            if words[0].upper().startswith(prefix.upper()):
                values = dict(word.split("=", 1) for word in words if "=" in word)
                if "w" not in values or "l" not in values:
                    raise BenchError(f"{path}: {words[0]} has no w and l")
                totals[prefix] += capacitance(_micrometres(values["w"]), _micrometres(values["l"]))
    if not totals[sampling] or not totals[feedback]:
        raise BenchError(f"{path} holds no {sampling} or no {feedback} capacitor in {cell}")
    return totals[sampling] / totals[feedback]
