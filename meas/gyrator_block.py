"""Tank frequency, capacitance, impedance, code cover and noise share of the gyrator block bench."""

import os
import re
from pathlib import Path

import numpy as np

from meas import noise
from meas.wrdata import BenchDataError, read, show

CODES = range(8)
TARGET_HZ = 2.45e9
BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
# Rs times gm_c squared: 50 ohm and 22 mS
INPUT_GAIN_S = 50 * 0.022**2
GYRATOR = ".xg."


def resonance(freq, impedance):
    """Lowest frequency where the tank's phase falls through zero, by linear interpolation."""
    freq = np.asarray(freq, dtype=float)
    phase = np.angle(np.asarray(impedance))
    falls = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if falls.size == 0:
        raise BenchDataError("the tank's phase never falls through zero")
    i = falls[0]
    return freq[i] + (freq[i + 1] - freq[i]) * phase[i] / (phase[i] - phase[i + 1])


def capacitance(freq, impedance, f0, span=(0.7, 1.4)):
    """C1 as the slope of omega times Im(Y) against omega squared around f0."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= span[0] * f0) & (freq <= span[1] * f0)
    if inside.sum() < 5:
        raise BenchDataError("too few points around f0 to fit C1")
    omega = 2 * np.pi * freq[inside]
    susceptance = np.imag(1 / np.asarray(impedance)[inside])
    slope, _ = np.polyfit(omega**2, omega * susceptance, 1)
    return slope


def cover(f0_by_code, target=TARGET_HZ):
    """Distance by which the lowest and highest codes bracket the target, negative when they do not."""
    low = min(f0_by_code.values())
    high = max(f0_by_code.values())
    return min(target - low, high - target)


def nearest_code(f0_by_code, target=TARGET_HZ):
    return min(f0_by_code, key=lambda code: abs(f0_by_code[code] - target))


def read_spectra(path):
    """Output noise densities by name; the block bench has no source resistor's line."""
    return noise.read_spectra(path, required=("onoise_spectrum",))


# a device's total, not one of its parts: a MOS, an r3_cmc resistor, or a plain resistor
TOTAL = re.compile(r"onoise_(n\.\S+\.(nsg13_lv_nmos|nsg13_lv_pmos|nr1)|r\.\S+)")


def gyrator_noise(spectra, prefix=GYRATOR):
    """Output noise density squared (V^2/Hz) of the gyrator's own devices."""
    parts = [value**2 for name, value in spectra.items() if TOTAL.fullmatch(name) and prefix in name]
    if not parts:
        raise BenchDataError(f"no noise source under {prefix}")
    return sum(parts)


def noise_share(current_density):
    """Noise factor added by a tank noise current density (A^2/Hz)."""
    return current_density / (4 * BOLTZMANN * REFERENCE_K * INPUT_GAIN_S)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    f0, tables, supply = {}, {}, {}
    for code in CODES:
        table = read(folder / f"z{code}.txt", ["tank*"])
        tables[code] = table
        f0[code] = resonance(table["scale"], table["tank"])
        supply[code] = read(folder / f"supply{code}.txt", ["supply"])["supply"][0]
    picked = nearest_code(f0)
    table = tables[picked]
    impedance = np.interp(f0[picked], table["scale"], np.abs(table["tank"]))
    at_target = np.interp(TARGET_HZ, table["scale"], table["tank"].real) + 1j * np.interp(
        TARGET_HZ, table["scale"], table["tank"].imag)
    current = gyrator_noise(read_spectra(folder / "noise.txt")) / abs(at_target) ** 2

    for code in CODES:
        show(f"f0_code{code}_ghz", f0[code] / 1e9)
    show("code_near", picked)
    show("cover_mhz", cover(f0) / 1e6)
    show("tank_c1_ff", capacitance(table["scale"], table["tank"], f0[picked]) * 1e15)
    show("tank_z_ohm", impedance)
    show("gyr_noise_pa", np.sqrt(current) * 1e12)
    show("gyr_nf_share", noise_share(current))
    show("supply_ma", supply[picked] * 1e3)
    show("supply_top_ma", supply[7] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"gyrator_block: {error}")
