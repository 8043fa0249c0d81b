# Real-number model against the blocks

import importlib.util
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.conversion import figures as conversion_figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from model import icarus, readout, spice  # noqa: E402
from model.icarus import ModelError  # noqa: E402
from model.readout import ReadoutError  # noqa: E402
from model.spice import BenchError  # noqa: E402

INTEGRATOR1 = os.path.join(ROOT, "circuit", "integrator1.spice")
INTEGRATOR2 = os.path.join(ROOT, "circuit", "integrator2.spice")
FAILURES = (BenchError, ModelError, ReadoutError, MeasureError, ValueError, OSError)


def load_conversion_bench():
    spec = importlib.util.spec_from_file_location("conversion_bench", os.path.join(ROOT, "bench", "conversion.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def coefficients(env, header):
    """Model coefficients from block simulations with one header, and from the schematics."""
    gain = spice.ota_gain(env, header)
    charge = spice.error_charge(env, header)
    offset, weight = spice.comparator(env, header)
    values = {
        "a1": spice.capacitor_ratio(INTEGRATOR1, "integrator1_core", "XCS", "XCF"),
        "a2": spice.capacitor_ratio(INTEGRATOR2, "integrator2_core", "XCS", "XCF"),
        "k": weight,
        "vcm": env["vdd"] / 2,
        "error_charge": charge["worst"],
        "cf1": spice.CF1,
        "gain1": gain,
        "gain2": gain,
        "offset2": charge["residue2"],
        "offset_comparator": offset,
    }
    return values, charge


def coefficient_figures(values, charge):
    return {
        "a1": values["a1"],
        "a2": values["a2"],
        "k": values["k"],
        "error_charge_fc": 1e15 * values["error_charge"],
        "error_charge_bit0_fc": 1e15 * charge["bit0"],
        "error_charge_bit1_fc": 1e15 * charge["bit1"],
        "ota_gain": values["gain1"],
        "int2_offset_mv": 1e3 * values["offset2"],
        "comparator_offset_mv": 1e3 * values["offset_comparator"],
    }


def temperature_figures(env, values):
    """Model codes over the front-end sweep and the readout after the one-point trim."""
    cubic = readout.read_cubic()
    sweep = spice.frontend_sweep(env, env["SIGNOFF_HEADER"])
    codes = icarus.convert_sweep(env["folder"], values, sweep)
    ratios = [readout.ratio(readout.density(code)) for code in codes]
    factor = readout.trim_factor(ratios[-1], cubic)
    errors = readout.errors(sweep["temperatures"], ratios[:-1], cubic, factor)
    index, error = readout.worst(errors)

    # table for the datasheet
    with open(os.path.join(env["folder"], "model_sweep.csv"), "w") as handle:
        handle.write("temperature_c,vx_v,vbe_v,code,mu,reading_c,error_c\n")
        for temperature, vx, vbe, code, value in zip(sweep["temperatures"], sweep["vx"], sweep["vbe"], codes, errors):
            handle.write(f"{temperature:g},{vx:.9g},{vbe:.9g},{code},{code / readout.FULL_SCALE:.9g},"
                         f"{temperature + value:.6f},{value:.6f}\n")
    return {
        "temperature_error_c": abs(error),
        "worst_error_signed_c": error,
        "worst_error_at_c": sweep["temperatures"][index],
        "trim_factor": factor,
        "code_at_trim": codes[-1],
        "vx_27_v": sweep["vx_trim"],
        "vbe_27_v": sweep["vbe_trim"],
    }


def agreement_figures(env, values):
    """One transistor conversion at 27 C against the model at that conversion's operating point."""
    bench = load_conversion_bench()
    conversion_env = bench.environment()
    conversion_env["SIGNOFF_HEADER"] = spice.header_at(env, readout.TRIM_C)
    before = cpu_seconds()
    try:
        bench.convert(conversion_env)
        transistor = conversion_figures(env["folder"], env["vddd"])
    except bench.BenchError as error:
        raise BenchError(f"the transistor conversion at 27 C gave no code: {error}") from None
    finally:
        print(f"conversion_cpu_s = {cpu_seconds() - before:.6g}", flush=True)

    # coefficients at 27 C where the corner is at another temperature
    if abs(env["temp"] - readout.TRIM_C) > 1e-9:
        values, _ = coefficients(env, conversion_env["SIGNOFF_HEADER"])
    point = {"vx": transistor["vx_v"], "vbe": transistor["vbe_v"]}
    # run holds the latch at 0 until the conversion starts
    code = icarus.convert(env["folder"], values, [point], latch_state=0, name="agreement_bench")[0]
    return {
        "code_model": code,
        "code_transistor": transistor["code_d"],
        "agreement_pct": readout.agreement_pct(code, int(transistor["code_d"])),
    }


def report(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    start = cpu_seconds()
    try:
        env = spice.environment()
        values, charge = coefficients(env, env["SIGNOFF_HEADER"])
        report(coefficient_figures(values, charge))
        report(temperature_figures(env, values))
    except FAILURES as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report({"model_cpu_s": cpu_seconds() - start})

    # The transistor conversion runs last, so that every model figure is printed even when it stops.
    try:
        report(agreement_figures(env, values))
    except FAILURES as error:
        print(f"model: agreement_pct not measured: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
