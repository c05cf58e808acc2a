# ----------------------------------------------------------------------------
# loop_case.py: hand-made corner tables for the loop's tests
# ----------------------------------------------------------------------------

import copy
import json
import math

from gimcap.adc import loop

VDD    = 1.8
C_FF   = 1600.0     # each top plate, every voltage
CU_FF  = 11.25      # one unit: an LSB of VDD * CU_FF / C_FF = 12.656 mV
LSB_V  = VDD * CU_FF / C_FF
CM_V   = VDD / 2


def ideal() -> dict:
    """A table of the binary loop of scheme updown: constant plates, exact weights, no
    coupling, residue, offset or hold drift."""
    grid = [round(0.05 + 0.1 * i, 2) for i in range(18)]
    weights = {"P": [[CU_FF * 2 ** (6 - k), 0.0] for k in range(7)],
               "N": [[0.0, CU_FF * 2 ** (6 - k)] for k in range(7)]}
    moves = {"1": [["N", VDD]] + [["P", -VDD]] * 6, "0": [["P", VDD]] + [["N", -VDD]] * 6}
    vin = [-1.8, -0.9, 0.0, 0.9, 1.8]
    p = [CM_V + v / 2 for v in vin]
    n = [CM_V - v / 2 for v in vin]
    return {"kind": loop.TABLE_KIND, "corner": "tt_cold", "vdd_v": VDD,
            "plates": {"v_v": grid, "c_p_ff": [C_FF] * 18, "c_n_ff": [C_FF] * 18, "c_pn_ff": [0.0] * 18},
            "weights_ff": weights, "moves": moves,
            "hold": {"vin_v": vin, "first_p_v": p, "first_n_v": n, "final_p_v": list(p), "final_n_v": list(n),
                     "feedthrough_p": 0.0, "feedthrough_n": 0.0},
            "kickback": {"a_mv": [0.0] * 7, "b_mv_v": [0.0] * 7, "cm_mv": [0.0] * 7,
                         "decision_ns": [0.45 + 2.3 * k for k in range(8)]},
            "offsets_mv": [0.0] * 8, "full_scale_v": 128 * LSB_V,
            "sine": sine()}


def sine(samples=64, signal_bin=31, backoff_db=0.5, period_s=50e-9):
    """A coherent sine held without error at the sampling instants."""
    amplitude = 128 * LSB_V * 10 ** (-backoff_db / 20)
    frequency = signal_bin / samples / period_s
    t = [13e-9 + period_s * (n + 1) for n in range(samples)]
    ideal = [amplitude * math.sin(2 * math.pi * frequency * x) for x in t]
    return {"amplitude_v": amplitude, "frequency_hz": frequency, "hold_ns": 5.0, "t_s": t, "ideal_v": ideal,
            "final_p_v": [CM_V + v / 2 for v in ideal], "final_n_v": [CM_V - v / 2 for v in ideal]}


def write(path, data: dict):
    path.write_text(json.dumps(data))
    return path


def table(tmp_path, change=None, name="table.json") -> loop.Table:
    """An ideal table, changed in place by `change(data)`, read back."""
    data = copy.deepcopy(ideal())
    if change:
        change(data)
    return loop.Table.read(write(tmp_path / name, data))
