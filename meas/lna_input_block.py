"""Input, CG drain pole, noise shares and operating points of the lna_input block bench."""

import os
from pathlib import Path

import numpy as np

from meas.noise import REFERENCE_K, read_spectra, shares
from meas.rx_ac import at, regions
from meas.wrdata import BenchDataError, read, show

CENTRE_HZ = 2.45e9
SOURCE_OHM = 50.0
SOURCE = "onoise_rant"


def parallel(frequency_hz, impedance):
    """Parallel resistance in ohms and capacitance in farads of an impedance."""
    admittance = 1 / np.asarray(impedance)
    if not admittance.real > 0:
        raise BenchDataError("the input has no positive real part")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency_hz)


def port_impedance(v_port, v_source=1.0, source_ohm=SOURCE_OHM):
    """Impedance at a port driven by v_source behind source_ohm, from the port voltage."""
    v_port = np.asarray(v_port)
    return source_ohm * v_port / (v_source - v_port)


def pole_hz(frequency_hz, impedance):
    """Corner of a node seen as a conductance in parallel with a capacitance."""
    resistance, capacitance = parallel(frequency_hz, impedance)
    if not capacitance > 0:
        raise BenchDataError("the node is not capacitive")
    return 1 / (2 * np.pi * resistance * capacitance)


def factor_shares(spectra, temperature_c, reference_k=REFERENCE_K):
    """Each device's share of the noise factor above 1, with the source at reference_k."""
    source = spectra[SOURCE] ** 2 * reference_k / (temperature_c + 273.15)
    total = spectra["onoise_spectrum"] ** 2
    return [(name, part * total / source) for name, part in shares(spectra) if name != SOURCE]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise BenchDataError("SIGNOFF_TEMP is not set")

    table = read(folder / "zin.txt", ["rxs*", "rx*"])
    zin = at(table["scale"], port_impedance(table["rxs"]), CENTRE_HZ)
    resistance, capacitance = parallel(CENTRE_HZ, zin)
    gain = at(table["scale"], table["rx"], CENTRE_HZ)

    drain = read(folder / "drain.txt", ["cgd*"])
    z_drain = at(drain["scale"], drain["cgd"], CENTRE_HZ)
    drain_ohm, drain_farad = parallel(CENTRE_HZ, z_drain)

    spectra = read_spectra(folder / "noise.txt")
    parts = factor_shares(spectra, float(temperature))
    for name, part in parts[:14]:
        print(f"noise factor share: {part:6.3f} {name}")
    factor = sum(part for _, part in parts)

    show("zin_par_ohm", resistance)
    show("zin_par_pf", capacitance * 1e12)
    show("gain_db", 20 * np.log10(2 * abs(gain)))
    show("cg_drain_ohm", drain_ohm)
    show("cg_drain_ff", drain_farad * 1e15)
    show("cg_drain_pole_ghz", pole_hz(CENTRE_HZ, z_drain) / 1e9)
    show("noise_factor_above_one", factor)
    show("nf_db", 10 * np.log10(1 + factor))

    worst = None
    for device, region, margin in regions(folder / "op.txt"):
        print(f"operating point: {device:44s} {region:15s} Vds-Vdsat {1e3 * margin:7.0f} mV")
    for device, region, margin in regions(folder / "op.txt"):
        if device.split(".")[1] == "xcore" and (worst is None or margin < worst):
            worst = margin
    show("core_vds_margin_mv", 1e3 * worst)


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"lna_input_block: {error}")
