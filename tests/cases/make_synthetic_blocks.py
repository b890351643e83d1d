"""Writes blocks_synthetic.json: block figures shaped like the first loop's tt runs, for the model's own tests."""
import dataclasses
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model import blocks as b  # noqa: E402

# BAND CURVES
# 840 MHz for band 8 at 0.9 V, (8 + code) scaling, 0.43 of f per volt, clamped 15% above vmid.
vctrl = list(np.round(np.arange(0.5, 1.45, 0.05), 3))
bands = []
for code in range(16):
    centre = 840e6 * (8 + code) / 16
    freq = [float(centre * (1 + min(0.43 * (v - 0.9), 0.15))) for v in vctrl]
    bands.append(b.Band(code, [float(v) for v in vctrl], freq))

# PUMP
# 11.8 uA up and 11.5 uA down a unit, falling off outside 0.6 to 1.2 V.
pump_v = [float(v) for v in np.round(np.arange(0.3, 1.55, 0.05), 3)]
def roll(v, edge, width):
    return 1 / (1 + np.exp((edge - v) / width))
up_unit = [float(11.8e-6 * roll(-v, -1.3, 0.03)) for v in pump_v]
down_unit = [float(11.5e-6 * roll(v, 0.5, 0.03)) for v in pump_v]
pump = b.Pump(100e6, pump_v, [[w * x for x in up_unit] for w in (1, 2, 4)],
              [[w * x for x in down_unit] for w in (1, 2, 4)], 0.75)

# PUMP REFERENCE SETTLING
times = [float(t) for t in np.linspace(0, 2e-6, 41)]
settling = [b.Settling(f, times, [float(1 - np.exp(-t / tau)) for t in times]) for f, tau in ((75e6, 0.30e-6), (100e6, 0.25e-6))]

blocks = b.Blocks(
    corner="tt", vdd=1.8, temp=27.0, n_div=8, window_v=[0.6, 1.2], bands=bands, pump=pump, settling=settling,
    filter=b.Filter(prop_v_per_c=1 / 0.68e-12, int_v_per_c=1 / 11.9e-12, hold_s=5.6e-9, cint_f=11.9e-12,
                    cp_f=0.54e-12, cvctrl_f=0.14e-12, vmid_v=0.9),
    timing=b.Timing(ref_d_s=0.22e-9, reset_s=0.25e-9, lock_window_s=[-0.2e-9, 0.2e-9], offset_charge_c=0.0),
    divider=b.Divider(max_ring_hz=1.8e9, count_ok=True),
    source="synthetic: tests/cases/make_synthetic_blocks.py, shaped like the first loop's tt runs",
)
b.save(blocks, pathlib.Path(__file__).with_name("blocks_synthetic.json"))
