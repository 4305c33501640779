"""Band gain, input match, trim coverage and tank figures of the rx_ac bench."""

import os
from pathlib import Path

import numpy as np

from meas.wrdata import BenchDataError, read, show

BAND_HZ = (2.40e9, 2.48e9)
CENTRE_HZ = 2.45e9
MATCH_HZ = 2.48e9
CODES = range(8)
Z0 = 50.0


def voltage_gain(v_out, emf=1.0):
    """Gain from half the source EMF, as a magnitude."""
    return np.abs(np.asarray(v_out)) / (emf / 2)


def s11(v_port, emf=1.0):
    """Reflection at a port driven by emf behind Z0, from the port voltage."""
    return 2 * np.asarray(v_port) / emf - 1


def peak(frequency_hz, magnitude):
    """Frequency and height of the largest point, refined by a parabola through its neighbours."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency_hz) < 3 or frequency_hz.shape != magnitude.shape:
        raise BenchDataError("a peak needs three or more points")
    if np.any(np.diff(frequency_hz) <= 0):
        raise BenchDataError("frequencies do not rise")
    top = int(np.argmax(magnitude))
    if top in (0, len(magnitude) - 1):
        raise BenchDataError(f"the peak lies at the sweep's edge, {frequency_hz[top]:.4g} Hz")
    left, middle, right = magnitude[top - 1: top + 2]
    step = frequency_hz[top + 1] - frequency_hz[top]
    curve = left - 2 * middle + right
    shift = 0.5 * (left - right) / curve if curve < 0 else 0.0
    return frequency_hz[top] + shift * step, middle - 0.25 * (left - right) * shift


def crossing(frequency_hz, magnitude, level, start, step):
    """First frequency from index start, walking by step, where magnitude falls to level."""
    index = start
    while 0 <= index + step < len(magnitude):
        upper, lower = magnitude[index], magnitude[index + step]
        if lower <= level < upper:
            share = (upper - level) / (upper - lower)
            return frequency_hz[index] + share * (frequency_hz[index + step] - frequency_hz[index])
        index += step
    raise BenchDataError("the response does not fall 3 dB on both sides within the sweep")


def tank(frequency_hz, impedance):
    """Centre, parallel resistance, Q and capacitance of a tank from its impedance."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    centre, resistance = peak(frequency_hz, magnitude)
    top = int(np.argmax(magnitude))
    level = resistance / np.sqrt(2)
    low = crossing(frequency_hz, magnitude, level, top, -1)
    high = crossing(frequency_hz, magnitude, level, top, 1)
    quality = centre / (high - low)
    capacitance = quality / (2 * np.pi * centre * resistance)
    return centre, resistance, quality, capacitance


def cover_mhz(centres_hz, target_hz=CENTRE_HZ):
    """Margin by which the lowest and highest centre bracket the target; negative if they do not."""
    centres_hz = np.asarray(centres_hz, dtype=float)
    if centres_hz.size < 2 or not np.all(np.isfinite(centres_hz)):
        raise BenchDataError("need a finite centre for every code")
    return min(target_hz - centres_hz.min(), centres_hz.max() - target_hz) / 1e6


def at(frequency_hz, values, where):
    """A complex value interpolated at one frequency inside the sweep."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if not frequency_hz[0] <= where <= frequency_hz[-1]:
        raise BenchDataError(f"{where:.4g} Hz lies outside the sweep")
    values = np.asarray(values)
    return np.interp(where, frequency_hz, values.real) + 1j * np.interp(where, frequency_hz, values.imag)


def parallel(frequency_hz, impedance):
    """Parallel resistance in ohms and capacitance in farads of an impedance."""
    admittance = 1 / complex(impedance)
    if not admittance.real > 0:
        raise BenchDataError("the impedance has no positive real part")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency_hz)


def pole_hz(frequency_hz, impedance):
    """Corner of a node seen as a conductance in parallel with a capacitance."""
    resistance, capacitance = parallel(frequency_hz, impedance)
    if not capacitance > 0:
        raise BenchDataError("the node is not capacitive")
    return 1 / (2 * np.pi * resistance * capacitance)


def read_code(folder, pick):
    text = (Path(folder) / pick).read_text().split() if (Path(folder) / pick).is_file() else []
    if len(text) != 1 or not text[0].replace(".", "", 1).isdigit() or int(float(text[0])) not in CODES:
        raise BenchDataError(f"{pick}: no code from 0 to 7")
    return int(float(text[0]))


def regions(path):
    """Region and Vds - Vdsat in volts of each device in an operating-point file.

    Each line holds a device name, then Vds, Vdsat, Vgs, Vth and Ids as the model gives
    them (negative for a pMOS). A device whose Vgs is below Vth is in weak inversion,
    where its margin is counted from a few thermal voltages instead of Vdsat.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            vds, vdsat, vgs, vth, ids = (abs(float(word)) for word in words[1:6])
        except ValueError:
            raise BenchDataError(f"{path}: cannot read '{line[:60]}'") from None
        if len(words) != 6:
            raise BenchDataError(f"{path}: expected a name and five numbers in '{line[:60]}'")
        if ids < 1e-9:
            region = "off"
        elif float(words[3]) * float(words[1]) < 0:
            region = "reverse"
        elif vds < vdsat:
            region = "triode"
        elif vgs < vth:
            region = "weak inversion"
        else:
            region = "saturation"
        found.append((words[0], region, vds - vdsat))
    if not found:
        raise BenchDataError(f"{path}: no device")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code = read_code(folder, "pick.txt")

    centres = []
    for number in CODES:
        table = read(folder / f"code{number}.txt", ["rx*", "ant*"])
        centres.append(peak(table["scale"], voltage_gain(table["rx"]))[0])

    band = read(folder / "band.txt", ["rx*", "ant*"])
    low, high = BAND_HZ
    if band["scale"][0] > low or band["scale"][-1] < high:
        raise BenchDataError("band.txt does not cover the band")
    gain_db = 20 * np.log10(voltage_gain(band["rx"]))
    reflection = s11(band["ant"])
    s11_db = 20 * np.log10(np.abs(reflection))
    match = at(band["scale"], reflection, CENTRE_HZ)
    zin = Z0 * (1 + match) / (1 - match)

    edge = at(band["scale"], reflection, MATCH_HZ)
    zin_par_ohm, zin_par_farad = parallel(MATCH_HZ, Z0 * (1 + edge) / (1 - edge))

    drain = read(folder / "drain.txt", ["cgd*"])
    drain_pole = pole_hz(CENTRE_HZ, at(drain["scale"], drain["cgd"], CENTRE_HZ))

    node = read(folder / "tank.txt", ["tank*"])
    centre, resistance, quality, capacitance = tank(node["scale"], node["tank"])

    show("gain_min_db", float(gain_db.min()))
    show("s11_max_db", float(s11_db.max()))
    show("f0_ghz", centres[code] / 1e9)
    show("cover_mhz", cover_mhz(centres))
    for number, centre_hz in enumerate(centres):
        show(f"f0_code{number}_ghz", centre_hz / 1e9)
    show("tank_f0_ghz", centre / 1e9)
    show("tank_rp_ohm", resistance)
    show("tank_q", quality)
    show("tank_c1_ff", capacitance * 1e15)
    show("zin_ant_re_ohm", float(zin.real))
    show("zin_ant_im_ohm", float(zin.imag))
    show("zin_par_ohm", zin_par_ohm)
    show("zin_par_pf", zin_par_farad * 1e12)
    show("cg_drain_pole_ghz", drain_pole / 1e9)

    for device, region, margin in regions(folder / "op.txt"):
        print(f"operating point: {device:48s} {region:15s} Vds-Vdsat {1e3 * margin:7.0f} mV")


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"rx_ac: {error}")
