"""In-band thermal noise of the modulator, estimated from .noise of the OTA's two configurations.

Every per-cycle error x[n] added to the held error s[n] reaches the output as
c[n] x[n] / k, because the loop state absorbs the rest, so a white error of
variance sigma^2 puts sigma^2 / (k^2 OSR) into the band:

    thermal = (sigma_c^2 + 4 sigma_h^2 + 2 kT (Cu + Cr) / Cf^2 + 2 kT / Cf) / (k^2 OSR)

sigma_c^2  output noise of the compute configuration, frozen on Cf(n) when phi2 ends
sigma_h^2  noise across Cb at the end of the hold, which enters the 2 s[n-1] path at gain 2
Cu, Cr     kT/C of the input and reference samples, scaled by Cu/Cf and Cr/Cf
Cf         kT/C left on Cf(n) by its reset, which becomes part of s[n]

Devices are silent in a transient, so this is an estimate from .noise, not a
measurement of the clocked circuit. Noise below 10 kHz is left out of sigma_c
and sigma_h, because the polarity alternation moves a slow error to fs/2.
"""
import math

from ambef.measure import MeasureError

BOLTZMANN = 1.380649e-23
K_INPUT = 0.25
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
    scale = 1.0 / (K_INPUT ** 2 * OSR)
    return {
        "compute": noise_compute_v2 * scale,
        "hold": 4.0 * noise_hold_v2 * scale,
        "sampling": 2.0 * kt * 2.0 * cu / cf_farad ** 2 * scale,
        "reset": 2.0 * kt / cf_farad * scale,
    }


def thermal_inband_v2(noise_compute_v2, noise_hold_v2, cf_farad, temp_c):
    return sum(thermal_terms(noise_compute_v2, noise_hold_v2, cf_farad, temp_c).values())
