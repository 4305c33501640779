"""Noise figure of the chain referred to a 290 K source, from the rx_noise bench."""

import os
import re
from pathlib import Path

import numpy as np

from meas.wrdata import BenchDataError, show

REFERENCE_K = 290.0
SOURCE = "onoise_rant"
SHOWN = 8


def read_spectra(path, required=("onoise_spectrum", SOURCE)):
    """Output noise densities in V/sqrt(Hz) by name, from ngspice's 'print all' of a one-point noise run."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    spectra = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchDataError(f"{path}: cannot read '{line[:60]}'")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchDataError(f"{path}: '{match[2]}' is not a number") from None
        if not np.isfinite(value) or value < 0:
            raise BenchDataError(f"{path}: {match[1]} is {value}")
        # the PSP model lists its 1/f part twice; every value of a name is kept, the last wins
        spectra[match[1].lower()] = value
    for name in required:
        if name not in spectra:
            raise BenchDataError(f"{path}: no {name}")
    return spectra


def noise_figure_db(total, source, temperature_c, reference_k=REFERENCE_K):
    """NF with the source's noise taken at reference_k, from output densities at the bench's temperature."""
    if not source > 0:
        raise BenchDataError("the source makes no noise at the output")
    if total < source:
        raise BenchDataError("the total output noise is below the source's share")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise BenchDataError(f"temperature {temperature_c} C")
    added = total**2 - source**2
    return 10 * np.log10(1 + added / (source**2 * reference_k / kelvin))


def shares(spectra):
    """Each device's share of the output noise power, largest first.

    A device's own sources are listed under its name followed by '_' and the source, so
    only names that extend no other name are devices.
    """
    total = spectra["onoise_spectrum"] ** 2
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    parts = {name: spectra[name] ** 2 / total for name in devices}
    return sorted(parts.items(), key=lambda item: item[1], reverse=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spectra = read_spectra(folder / "noise.txt")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise BenchDataError("SIGNOFF_TEMP is not set")
    for name, share in shares(spectra)[:SHOWN]:
        print(f"share of output noise: {100 * share:5.1f} % {name}")
    show("nf_db", noise_figure_db(spectra["onoise_spectrum"], spectra[SOURCE], float(temperature)))


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"noise: {error}")
