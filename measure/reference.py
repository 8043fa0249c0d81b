# Figures of the source circuit

import math

# Overheat detection circuit built into an IC, section "Answer"
SOURCE_VBE_27C_MV = 714.0
SOURCE_VBE_SLOPE_MV_PER_C = -1.52
SOURCE_TRIP_C = 140.0


def source_vbe_mv(temperature_c):
    """VBE of the source circuit's sensing transistor, linear in temperature."""
    return SOURCE_VBE_27C_MV + SOURCE_VBE_SLOPE_MV_PER_C * (temperature_c - 27.0)


def density(vx, vbe):
    """Bitstream density that balances the charges Cs1*VX and Cs1*VBE."""
    for name, value in (("vx", vx), ("vbe", vbe)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive voltage, not {value!r}")
    return vx / (vx + vbe)
