# ------------------------------------------------------------------
# psrr.py   supply rejection from two output phasors
# ------------------------------------------------------------------

import os

from petalyn.data import print_figures, run_main, signoff_dir
from petalyn.rejection import FREQUENCY, rejection_db, rejection_from_file


def psrr_db(out_dm, out_supply):
    return rejection_db(out_dm, out_supply, "supply")


def psrr_from_file(path, frequency=FREQUENCY):
    return rejection_from_file(path, "out_supply", "supply", frequency)


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    print_figures({
        "psrr_high_db": psrr_from_file(os.path.join(folder, "psrr_high.txt")),
        "psrr_low_db":  psrr_from_file(os.path.join(folder, "psrr_low.txt")),
    })


if __name__ == "__main__":
    run_main(main)
