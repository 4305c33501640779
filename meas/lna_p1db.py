"""Input 1 dB compression of the LNA core, from the lna_p1db bench."""

import os

from meas.p1db import p1db_dbm, sweep
from meas.wrdata import BenchDataError, show

# the input coupling and the follower's gate settle within this
SETTLE_S = 6e-9


def main():
    levels, amplitudes = sweep(os.environ.get("SIGNOFF_DIR", "."), "lna*.txt", "emf", "rx", settle=SETTLE_S)
    show("p1db_dbm", p1db_dbm(levels, amplitudes))


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"lna_p1db: {error}")
