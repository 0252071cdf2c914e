"""In-band thermal noise of the modulator from .noise of the OTA's two configurations."""
import math

from ambef.measure import LOOP_GAIN, MeasureError

BOLTZMANN = 1.380649e-23
OSR = 128
UNITS_CU = 1
UNITS_CF = 4


def thermal_terms(noise_compute_v2, noise_hold_v2, cf_farad, temp_c):
    for name, value in (("noise_compute_v2", noise_compute_v2), ("noise_hold_v2", noise_hold_v2),
                        ("cf", cf_farad)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} = {value} is not a positive number")
    if not (math.isfinite(temp_c) and -60 < temp_c < 200):
        raise MeasureError(f"temperature {temp_c} C is out of range")
    kt = BOLTZMANN * (273.15 + temp_c)
    cu = cf_farad * UNITS_CU / UNITS_CF
    scale = 1.0 / (LOOP_GAIN ** 2 * OSR)
    return {
        "compute": noise_compute_v2 * scale,
        "hold": 4.0 * noise_hold_v2 * scale,
        "sampling": 2.0 * kt * 2.0 * cu / cf_farad ** 2 * scale,
        "reset": 2.0 * kt / cf_farad * scale,
    }


def thermal_inband_v2(noise_compute_v2, noise_hold_v2, cf_farad, temp_c):
    return sum(thermal_terms(noise_compute_v2, noise_hold_v2, cf_farad, temp_c).values())
