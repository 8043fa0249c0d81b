# Front-end noise over one conversion, estimated from .noise

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waveform import MeasureError, read_table  # noqa: E402
from model import noise, spice  # noqa: E402
from model.noise import NoiseError  # noqa: E402
from model.spice import BenchError  # noqa: E402

# The rppd units must carry at least this share of the noise power of one conversion.
RPPD_SHARE_MIN = 0.01
LOWEST_HZ = 1
HIGHEST_HZ = 1e9


def rppd_instances(netlist):
    """Noise vector names of every rppd of ptat_core and bjt_frontend, as placed by the deck."""
    placed = {"ptat_core": "xcore", "bjt_frontend": "xfrontend"}
    names, cell = [], None
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1].lower()
            elif words[0].lower() == ".ends":
                cell = None
            elif cell in placed and "rppd" in [word.lower() for word in words[1:]]:
                names.append(f"onoise_n.{placed[cell]}.{words[0].lower()}.nr1")
    if not names:
        raise BenchError(f"{netlist} places no rppd in ptat_core or bjt_frontend")
    return names


def read_ascii_raw(path):
    """Vectors of an ngspice ascii raw file of real values, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is no ascii raw file") from None
    names = [line.split("\t")[2] for line in lines[start + 1:start + 1 + count]]
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if words:
            numbers.append(float(words[-1]))
    if len(numbers) != count * points:
        raise BenchError(f"{path} holds {len(numbers)} values for {count} vectors of {points} points")
    return {name: numbers[index::count] for index, name in enumerate(names)}


def main():
    try:
        env = spice.environment()
        body = spice.netlist_part(spice.FRONTEND_DECK)
        temperature = env["temp"]

        # operating point and slope of the density at the corner
        control = [
            f"dc temp {temperature - 1:g} {temperature + 1:g} 1",
            "wrdata slope.dat v(vx) v(vbe)",
        ]
        spice.ngspice(env, "noise_slope", spice.deck(env, env["SIGNOFF_HEADER"], "front end slope", body, control))
        table = read_table(os.path.join(env["folder"], "slope.dat"))
        vx, vbe = table["v(vx)"], table["v(vbe)"]
        if len(vx) != 3:
            raise BenchError(f"the slope sweep holds {len(vx)} points, not 3")
        densities = [x / (x + b) for x, b in zip(vx, vbe)]
        slope = (densities[2] - densities[0]) / 2
        vx0, vbe0 = vx[1], vbe[1]

        # The probe forms VBE*vx - VX*vbe, whose noise over (VX + VBE)^2 is that of the density.
        probe = [
            "* density probe, noiseless",
            f"Eprobe_x probe_x 0 vx 0 {vbe0:.9g}",
            f"Eprobe probe probe_x vbe 0 {-vx0:.9g}",
            "* reference source of the analysis, connected to nothing else",
            "Vreference reference 0 dc 0 ac 1",
            "Rreference reference 0 1k",
        ]
        control = [
            "option sparse",
            f"noise v(probe) Vreference dec 20 {LOWEST_HZ:g} {HIGHEST_HZ:g} 1",
            "setplot noise1",
            "set filetype=ascii",
            "write noise_spectrum.raw",
        ]
        log = spice.ngspice(env, "noise", spice.deck(env, env["SIGNOFF_HEADER"], "front end noise",
                                                     body + "\n" + "\n".join(probe), control))
        if "Using SPARSE" not in log:
            raise BenchError("the noise run did not use the sparse solver")
        vectors = read_ascii_raw(os.path.join(env["folder"], "noise_spectrum.raw"))
        frequencies, total = vectors["frequency"], vectors["onoise_spectrum"]

        # rppd share of the conversion's noise power
        names = rppd_instances(env["SIGNOFF_NETLIST"])
        missing = [name for name in names if name not in vectors]
        if missing:
            raise BenchError(f"the noise run reports no contribution of {missing[0]}")
        rppd = [sum(vectors[name][index] ** 2 for name in names) ** 0.5 for index in range(len(frequencies))]
        total_rms = noise.sampled_rms(frequencies, total)
        rppd_rms = noise.sampled_rms(frequencies, rppd)
        share = (rppd_rms / total_rms) ** 2
        density_rms = total_rms / (vx0 + vbe0) ** 2
        results = {
            "density_noise": density_rms,
            "slope_per_c": slope,
            "rppd_units": len(names),
            "rppd_noise_share": share,
            "temperature_noise_c": density_rms / abs(slope),
        }
    except (BenchError, NoiseError, MeasureError, KeyError, ValueError, ZeroDivisionError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"noise: an estimate from .noise of the front end from {LOWEST_HZ:g} Hz to {HIGHEST_HZ:g} Hz, "
          "weighted by the counter cascade over 128 samples of 1 us; the switches and the loop are not in it")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if share < RPPD_SHARE_MIN:
        print(f"noise: the rppd units carry {share:.3g} of the noise power, less than {RPPD_SHARE_MIN}, "
              "so the kit's resistors are silent in .noise", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
