"""Writes model_parameters.json, a hand-made example of the loop model's parameter file.

Its curves are simple shapes scaled to the order of the tt corner's figures in the design
notes (K_v near 1.8 GHz/V and K_p near 0.65 GHz/V at 800 MHz, 13.4 uA a pump cell, four cells
in pump 2, gm_r near 0.22 mS, a 215 MHz vbp pole, C1 from 29 to 67 pF). K_p/K_v is 0.36 at
800 MHz and a chosen 0.30 at 400 MHz, so that the table's two columns differ. It is a test
input and not a measured result.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from hoysel.parameters import Parameters  # noqa: E402

# RING
vctrl = [round(0.40 + 0.1 * i, 2) for i in range(9)]
slope_per_v = 2.25                       # K_v / f, so 1.8 GHz/V at 800 MHz
bank_ratio = 2.3                         # code 0 over code 7 at a fixed vctrl
scales = [0.8e9 * bank_ratio ** ((3.5 - band) / 7) for band in range(8)]
tuning = [[round(scale * math.exp(-slope_per_v * (v - 0.75)), -3) for v in vctrl] for scale in scales]

# K_P OVER K_V: measured only where a band reaches the frequency inside the window
window = (0.45, 1.10)
gain_points_hz = (400e6, 800e6)
ratio_at = {400e6: 0.30, 800e6: 0.36}


def reaches(scale, target):
    slowest, fastest = (scale * math.exp(-slope_per_v * (v - 0.75)) for v in reversed(window))
    return slowest <= target <= fastest


kp_over_kv = [[ratio_at[target] if reaches(scale, target) else None for target in gain_points_hz]
              for scale in scales]


# PUMPS: one cell's current follows the ring's tail, 13.4 uA at vctrl = 0.75 V
def cell(v):
    return 13.4e-6 * math.exp(-2.3 * (v - 0.75))


pump_up = [round(cell(v), 10) for v in vctrl]
pump_dn = [round(1.01 * cell(v), 10) for v in vctrl]

# VBP NODE
offsets = [-0.6, -0.4, -0.2, -0.1, -0.05, -0.02, 0.0, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6]
vbp_vctrl = [0.4, 0.6, 0.8, 1.0, 1.2]


def drawn(v, offset):
    gm = 0.22e-3 * math.sqrt(cell(v) / cell(0.75))
    if offset >= 0:
        ceiling = 4 * cell(v)            # the buffer's loads cut off
        return ceiling * math.tanh(gm * offset / ceiling)
    return gm * offset * (1 - offset / 0.2)


vbp_current = [[round(drawn(v, offset), 11) for offset in offsets] for v in vbp_vctrl]

# NOISE
noise_offsets = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]

# C1 AND PRESET
# The release steps are hand-made charges of the order of the tt release at code 0.
c1 = [round(29e-12 * (67 / 29) ** (code / 7), 14) for code in range(8)]
preset = [0.75, 0.45, 1.10]
release_charge = [0.725e-12, 0.551e-12, 0.522e-12]

parameters = Parameters.from_dict({
    "corner": "example",
    "vdd_v": 1.8,
    "window_v": list(window),
    "clamp_v": 0.40,
    "tuning_vctrl_v": vctrl,
    "tuning_hz": tuning,
    "kp_over_kv_hz": list(gain_points_hz),
    "kp_over_kv": kp_over_kv,
    "supply_per_v": -0.096,
    "vbp_vctrl_v": vbp_vctrl,
    "vbp_offset_v": offsets,
    "vbp_current_a": vbp_current,
    "vbp_cap_f": 163e-15,
    "pump_vctrl_v": vctrl,
    "pump1_up_a": pump_up,
    "pump1_dn_a": pump_dn,
    "pump2_up_a": [4 * current for current in pump_up],
    "pump2_dn_a": [4 * current for current in pump_dn],
    "pfd_reset_s": 200e-12,
    "pfd_wide_s": 1e-9,
    "pfd_window_s": 100e-12,
    "c1_f": c1,
    "divider_max_hz": 3.5e9,
    "preset_v": preset,
    "preset_settle_s": 120e-9,
    "preset_release_v": [[round(level + charge / c1[code], 5) for level, charge in zip(preset, release_charge)]
                         for code in (0, 7)],
    "droop_v_per_s": 20.0,
    "droop_rest_v": 1.8,
    "noise_offset_hz": noise_offsets,
    "vco_phase_noise_dbc_hz": [-10.0, -40.0, -70.0, -90.0, -110.0, -130.0],
    "pump_noise_a2_hz": [1e-23, 1e-24, 2e-25, 1e-25, 1e-25, 1e-25],
    "pump2_noise_a2_hz": [4e-23, 4e-24, 8e-25, 4e-25, 4e-25, 4e-25],
    "bias_noise_hz2_hz": [1e5, 1e4, 1e3, 200.0, 150.0, 120.0],
})

if __name__ == "__main__":
    parameters.save(Path(__file__).with_name("model_parameters.json"),
                    "tests/cases/make_model_parameters.py (hand-made example, not a measurement)")
