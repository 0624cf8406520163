# ------------------------------------------------------------------
# characteristics.py   datasheet table from a signoff run's values
# ------------------------------------------------------------------

import sys
import tomllib

import numpy as np

from petalyn.data import DataError, read_values_csv, run_main
from petalyn.docs import replace_block, rst_table

# Sources of each row's figure
LAYOUT    = "extracted"
SCHEMATIC = "schematic"
MODEL     = "model"

# Rows in datasheet order: row, parameter, source
ROWS = [
    ("gain_high",                    "Gain at 1 kHz, high range",                 LAYOUT),
    ("gain_low",                     "Gain at 1 kHz, low range",                  LAYOUT),
    ("noise_high",                   "Input noise 300 Hz to 5 kHz, high range",   LAYOUT),
    ("noise_low",                    "Input noise 300 Hz to 5 kHz, low range",    LAYOUT),
    ("nef_high",                     "NEF, high range (stretch)",                 LAYOUT),
    ("upper_corner_high",            "Upper corner, high range",                  LAYOUT),
    ("upper_corner_low",             "Upper corner, low range",                   LAYOUT),
    ("upper_corner_spread",          "Upper corner spread",                       LAYOUT),
    ("upper_corner_spread_mismatch", "Upper corner spread, mismatch",             LAYOUT),
    ("lower_corner_high",            "Lower corner, high range (stretch)",        LAYOUT),
    ("lower_corner_low",             "Lower corner, low range (stretch)",         LAYOUT),
    ("cmrr_high",                    "CMRR at 1 kHz, high range",                 LAYOUT),
    ("cmrr_low",                     "CMRR at 1 kHz, low range",                  LAYOUT),
    ("psrr_high",                    "PSRR at 1 kHz, high range",                 LAYOUT),
    ("psrr_low",                     "PSRR at 1 kHz, low range",                  LAYOUT),
    ("psrr_high_mismatch",           "PSRR at 1 kHz, high range, mismatch",       LAYOUT),
    ("psrr_low_mismatch",            "PSRR at 1 kHz, low range, mismatch",        LAYOUT),
    ("supply_high",                  "Supply current, high range",                LAYOUT),
    ("supply_low",                   "Supply current, low range",                 LAYOUT),
    ("phase_margin_high",            "Phase margin, first stage, high range",     LAYOUT),
    ("phase_margin_low",             "Phase margin, first stage, low range",      LAYOUT),
    ("phase_margin_settle_high",     "Phase margin, settle high, high range",     LAYOUT),
    ("phase_margin_settle_low",      "Phase margin, settle high, low range",      LAYOUT),
    ("phase_margin_antialias",       "Phase margin, antialias follower",          LAYOUT),
    ("enable_settle_high",           "Settling after enable, high range",         LAYOUT),
    ("enable_settle_low",            "Settling after enable, low range",          LAYOUT),
    ("enable_level_out",             "Level error of out after enable, high",     LAYOUT),
    ("enable_level_out1",            "Level error of out1 after enable, low",     LAYOUT),
    ("range_settle_fall",            "Settling after range falls",                LAYOUT),
    ("range_settle_rise",            "Settling after range rises",                LAYOUT),
    ("function_high",                "Spike gain, high range",                    LAYOUT),
    ("function_low",                 "Spike gain, low range",                     LAYOUT),
    ("function_high_tt",             "Spike gain at tt, high range",              LAYOUT),
    ("function_low_tt",              "Spike gain at tt, low range",               LAYOUT),
    ("thd_200hz_high",               "THD, 1 mV peak at 200 Hz, high range",      LAYOUT),
    ("thd_200hz_low",                "THD, 1 mV peak at 200 Hz, low range",       LAYOUT),
    ("thd_1khz_high",                "THD, 1 mV peak at 1 kHz, high range",       LAYOUT),
    ("thd_1khz_low",                 "THD, 1 mV peak at 1 kHz, low range",        LAYOUT),
    ("out1_shift_high",              "Shift of out1 at 200 Hz, high range",       LAYOUT),
    ("out1_shift_low",               "Shift of out1 at 200 Hz, low range",        LAYOUT),
    ("out1_shift_1khz_high",         "Shift of out1 at 1 kHz, high range",        LAYOUT),
    ("out1_shift_1khz_low",          "Shift of out1 at 1 kHz, low range",         LAYOUT),
    ("vref_load_settle",             "vref current while settle is high",         LAYOUT),
    ("model_noise_high",             "Model noise against transistors, high",     MODEL),
    ("model_noise_low",              "Model noise against transistors, low",      MODEL),
    ("pseudo_resistance_n",          "Pseudo-resistance, feedback side",          SCHEMATIC),
    ("pseudo_resistance_p",          "Pseudo-resistance, reference side",         SCHEMATIC),
    ("tail_headroom_high",           "Tail source-drain voltage, high range",     SCHEMATIC),
    ("tail_headroom_low",            "Tail source-drain voltage, low range",      SCHEMATIC),
    ("saturation_margin_high",       "Least saturation margin, high range",       SCHEMATIC),
    ("saturation_margin_low",        "Least saturation margin, low range",        SCHEMATIC),
    ("fold_share_high",              "Least folded branch, high range",           SCHEMATIC),
    ("fold_share_low",               "Least folded branch, low range",            SCHEMATIC),
    ("settle_pulse_enable",          "Settle pulse after enable",                 LAYOUT),
    ("settle_discharge",             "Settle discharge pulse",                    LAYOUT),
    ("settle_quiescent",             "Settle timer current after its pulse",      LAYOUT),
    ("antialias_corner",             "Antialias corner",                          LAYOUT),
    ("replica_phase_margin",         "Phase margin, pseudo-resistor replica loop", LAYOUT),
    ("replica_loop_gain",            "Replica loop gain at 1 mHz",                LAYOUT),
    ("replica_node_range",           "Replica node rep_e at rest",                LAYOUT),
    ("step_recovery_pos10_high",     "Recovery after +10 mV step, high range",    LAYOUT),
    ("step_recovery_neg10_high",     "Recovery after -10 mV step, high range",    LAYOUT),
    ("step_recovery_pos100_high",    "Recovery after +100 mV step, high range",   LAYOUT),
    ("step_recovery_neg100_high",    "Recovery after -100 mV step, high range",   LAYOUT),
    ("step_recovery_cm100_high",     "Recovery after 100 mV CM step, high range", LAYOUT),
    ("step_recovery_pos10_low",      "Recovery after +10 mV step, low range",     LAYOUT),
    ("step_recovery_neg10_low",      "Recovery after -10 mV step, low range",     LAYOUT),
    ("step_recovery_pos100_low",     "Recovery after +100 mV step, low range",    LAYOUT),
    ("step_recovery_neg100_low",     "Recovery after -100 mV step, low range",    LAYOUT),
    ("step_recovery_cm100_low",      "Recovery after 100 mV CM step, low range",  LAYOUT),
    ("blank_recovery_high",          "Recovery after blank falls, high range",    LAYOUT),
    ("blank_recovery_low",           "Recovery after blank falls, low range",     LAYOUT),
    ("tone_false_triggers_high",     "Settle pulses, 3 mV tone, high range",      LAYOUT),
    ("tone_false_triggers_low",      "Settle pulses, 3 mV tone, low range",       LAYOUT),
    ("spike_false_triggers",         "Settle pulses during the spike run",        LAYOUT),
    ("window_margin",                "Detector window margin",                    LAYOUT),
    ("detector_current",             "Detector current",                          LAYOUT),
]


# ------------------------------------------------------------------ inputs

def read_limits(paths):
    limits = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                document = tomllib.load(handle)
        except OSError as error:
            raise DataError(f"{path}: cannot read ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise DataError(f"{path}: {error}") from None
        for row in document.get("spec", []):
            limits[row["name"]] = (row.get("min"), row.get("max"))
    return limits


# ------------------------------------------------------------------ table

def summary(values):
    figures = np.array([value for _, _, value in values])
    typical = [value for where, _, value in values if where == "tt"]
    if not typical:
        raise DataError("no value at tt")
    return float(figures.min()), float(np.median(typical)), float(figures.max())


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def table(values, limits):
    unknown = sorted(set(values) - {row for row, _, _ in ROWS})
    if unknown:
        raise DataError(f"rows with no datasheet line: {', '.join(unknown)}")
    header = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Source"]
    lines = []
    for row, parameter, source in ROWS:
        if row not in values:
            raise DataError(f"row {row} has no value")
        if row not in limits:
            raise DataError(f"row {row} has no limit")
        try:
            least, typical, greatest = summary(values[row]["values"])
        except DataError as error:
            raise DataError(f"row {row}: {error}") from None
        lines.append([parameter, limit_text(*limits[row]), f"{least:.4g}", f"{typical:.4g}",
                      f"{greatest:.4g}", values[row]["unit"] or "", source])

    return rst_table(header, lines) + "\n"


def main():
    if len(sys.argv) < 4:
        raise DataError("usage: python3 -m petalyn.characteristics VALUES.csv DATASHEET.rst "
                        "CONFIG.toml...")
    values = read_values_csv(sys.argv[1])
    limits = read_limits(sys.argv[3:])
    text = table(values, limits)
    replace_block(sys.argv[2], "characteristics", text)
    print(text)


if __name__ == "__main__":
    run_main(main)
