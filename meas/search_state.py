"""Switch gate and detector enable levels at the operating point of a bench's trim search."""

from pathlib import Path

from meas.wrdata import BenchDataError

# as the deck writes them after VDD
NETS = ("gtx", "gtxsh", "grx", "grxsh", "glb", "det_en")
RECEIVE = {"gtx": 0, "gtxsh": 1, "grx": 1, "grxsh": 0, "glb": 0, "det_en": 0}

# a level counts when it sits this close to its rail, as a fraction of VDD
TOLERANCE = 0.1


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchDataError(f"{path}: not a list of numbers") from None
    if len(values) != len(NETS) + 1:
        raise BenchDataError(f"{path}: {len(values)} values, expected VDD and {len(NETS)} levels")
    vdd = values[0]
    if not vdd > 0:
        raise BenchDataError(f"{path}: VDD of {vdd}")
    return vdd, dict(zip(NETS, values[1:]))


def check_receive(path):
    """Fails unless the search saw every switch and the detector in the RX state."""
    vdd, levels = read_levels(path)
    wrong = [f"{net} at {levels[net]:.3g} V" for net, high in RECEIVE.items()
             if abs(levels[net] - high * vdd) > TOLERANCE * vdd]
    if wrong:
        raise BenchDataError(f"the trim search did not see the RX state: {', '.join(wrong)}")
