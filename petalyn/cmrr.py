# ------------------------------------------------------------------
# cmrr.py   common-mode rejection from two output phasors
# ------------------------------------------------------------------

import os

from petalyn.data import print_figures, run_main, signoff_dir
from petalyn.rejection import FREQUENCY, rejection_db, rejection_from_file


def cmrr_db(out_dm, out_cm):
    return rejection_db(out_dm, out_cm, "common-mode")


def cmrr_from_file(path, frequency=FREQUENCY):
    return rejection_from_file(path, "out_cm", "common-mode", frequency)


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    print_figures({
        "cmrr_high_db": cmrr_from_file(os.path.join(folder, "cmrr_high.txt")),
        "cmrr_low_db":  cmrr_from_file(os.path.join(folder, "cmrr_low.txt")),
    })


if __name__ == "__main__":
    run_main(main)
