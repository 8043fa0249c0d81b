# Untrimmed readout of the model under front-end mismatch

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waveform import MeasureError  # noqa: E402
from model import icarus, readout, spice  # noqa: E402
from model.icarus import ModelError  # noqa: E402
from model.readout import ReadoutError  # noqa: E402
from model.spice import BenchError  # noqa: E402

INTEGRATOR1 = os.path.join(ROOT, "circuit", "integrator1.spice")
INTEGRATOR2 = os.path.join(ROOT, "circuit", "integrator2.spice")


def main():
    try:
        env = spice.environment()

        # The loop keeps the model's default gains and offsets, so only the front end's draw moves the code.
        values = {
            "a1": spice.capacitor_ratio(INTEGRATOR1, "integrator1_core", "XCS", "XCF"),
            "a2": spice.capacitor_ratio(INTEGRATOR2, "integrator2_core", "XCS", "XCF"),
            "vcm": env["vdd"] / 2,
        }
        cubic = readout.read_cubic()
        sweep = spice.frontend_sweep(env, env["SIGNOFF_HEADER"])
        codes = icarus.convert_sweep(env["folder"], values, sweep)

        # read every point with the typical cubic and no trim
        ratios = [readout.ratio(readout.density(code)) for code in codes]
        errors = readout.errors(sweep["temperatures"] + [readout.TRIM_C], ratios, cubic)
        index, error = readout.worst(errors[:-1])
    except (BenchError, ModelError, ReadoutError, MeasureError, ValueError, OSError) as error:
        print(f"model_mismatch: {error}", file=sys.stderr)
        return 1
    results = {
        "untrimmed_error_c": error,
        "untrimmed_error_at_c": sweep["temperatures"][index],
        "untrimmed_error_27_c": errors[-1],
        "code_27": codes[-1],
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
