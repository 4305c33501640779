"""S-parameters from port voltages, and Rollett stability of a 2-port."""

import os
from pathlib import Path

import numpy as np
import skrf

from meas.wrdata import BenchDataError, read, show

BAND_HZ = (2.40e9, 2.48e9)
Z0 = 50.0


def s_matrix(drives, emf=1.0):
    """S matrix, shape (frequencies, ports, ports), from one AC run per driven port.

    drives[j] holds the complex port voltages, shape (frequencies, ports), with
    port j driven by an EMF of emf behind Z0 and every other port terminated in Z0.
    """
    drives = [np.asarray(voltages, dtype=complex) for voltages in drives]
    ports = len(drives)
    if ports == 0:
        raise BenchDataError("no driven port")
    for voltages in drives:
        if voltages.ndim != 2 or voltages.shape[1] != ports or voltages.shape != drives[0].shape:
            raise BenchDataError(f"port voltages of shape {voltages.shape}, expected (n, {ports})")
    if not emf or not np.isfinite(emf):
        raise BenchDataError(f"EMF of {emf}")

    s = np.stack(drives, axis=2) * 2.0 / emf
    s -= np.eye(ports)[None, :, :]
    if not np.all(np.isfinite(s)):
        raise BenchDataError("an S-parameter is not finite")
    return s


def network(frequency_hz, s):
    """scikit-rf Network of an S matrix on Z0 ports."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if frequency_hz.ndim != 1 or len(frequency_hz) != len(s):
        raise BenchDataError("frequencies and S matrices differ in number")
    if np.any(np.diff(frequency_hz) <= 0):
        raise BenchDataError("frequencies do not rise")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency_hz, unit="hz"), s=s, z0=Z0)


def in_band(frequency_hz, low, high):
    """Mask of the points from low to high, which must be covered by the sweep."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    slack = 1e-6 * high
    if frequency_hz.min() > low + slack or frequency_hz.max() < high - slack:
        raise BenchDataError(
            f"sweep {frequency_hz.min():.4g} to {frequency_hz.max():.4g} Hz "
            f"does not cover {low:.4g} to {high:.4g} Hz")
    return (frequency_hz >= low - slack) & (frequency_hz <= high + slack)


def loss_db(net, to_port, from_port, band=BAND_HZ):
    """Least and largest loss -20 log10 |S(to, from)| over the band, in positive dB (ports from 0)."""
    mask = in_band(net.f, *band)
    magnitude = np.abs(net.s[mask, to_port, from_port])
    if np.any(magnitude == 0):
        raise BenchDataError(f"S{to_port + 1}{from_port + 1} is zero in the band")
    loss = -20 * np.log10(magnitude)
    return float(np.min(loss)), float(np.max(loss))


def rollett(s):
    """Rollett K and |Delta| over frequency of a 2-port, from S of shape (n, 2, 2) or a Network."""
    if isinstance(s, skrf.Network):
        s = s.s
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise BenchDataError(f"S of shape {s.shape}, expected (n, 2, 2)")
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(loop == 0):
        raise BenchDataError("S12 S21 is zero, so K is undefined")
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    if not np.all(np.isfinite(k)):
        raise BenchDataError("K is not finite")
    return k, np.abs(delta)


def k_min(frequency_hz, s, low=0.1e9, high=10e9):
    """Smallest Rollett K of a 2-port from low to high."""
    mask = in_band(frequency_hz, low, high)
    k, _ = rollett(np.asarray(s)[mask])
    return float(np.min(k))


def read_drives(folder, names, signals):
    """Frequencies and port voltages of the AC runs written as folder/NAME for each driven port."""
    frequency, drives = None, []
    for name in names:
        table = read(Path(folder) / name, [signal + "*" for signal in signals])
        if frequency is not None and not np.array_equal(table["scale"], frequency):
            raise BenchDataError(f"{name}: frequencies differ from the first run")
        frequency = table["scale"]
        drives.append(np.column_stack([table[signal] for signal in signals]))
    return frequency, drives


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    frequency, drives = read_drives(folder, ["sp_tx.txt", "sp_ant.txt", "sp_rxs.txt"],
                                    ["tx", "ant", "rxs"])
    net = network(frequency, s_matrix(drives))

    # ports TX, ANT, RXS
    # worst is the largest insertion loss and the smallest isolation
    show("il_db", loss_db(net, 1, 0)[1])
    show("iso_db", loss_db(net, 2, 0)[0])


if __name__ == "__main__":
    main()
