#-------------------------------------------------------------------------------
# model_params_tt_gen.py  Writes the model's test dict for tt, wire 1
#-------------------------------------------------------------------------------
# Run from the project's root: python3 tests/cases/model_params_tt_gen.py
import json
import os

import numpy as np

NBANDS = 32
CODES = list(range(0, 256, 16)) + [255]

# Tuning: f = K (1 - s/2 + s c/255) / (C0 + (31 - b) Cu), the dco bench's own sizing estimate, fitted to
# the dco bench's recorded tt, wire 1 figures: band 0 code 0 3.206 GHz, band 31 code 255 6.542 GHz, LSB
# 1.664 MHz at the band holding 5.9375 GHz (fine span s = 7.14 %). Linear in code: no curvature recorded.
SPAN = 0.0714
C0 = 418.0
K = 6.542e9 * C0 / (1 + SPAN / 2)
CU = (K * (1 - SPAN / 2) / 3.206e9 - C0) / 31


def f_hz(band, code):
    return K * (1 - SPAN / 2 + SPAN * code / 255) / (C0 + (NBANDS - 1 - band) * CU)


def flat(level, offsets=(1e4, 1e5, 1e6, 1e7, 1e8)):
    return {"offsets_hz": list(offsets), "l_dbc_hz": [level] * len(offsets)}


OFFSETS = [1e4, 1e5, 1e6, 1e7, 1e8]
# DCO: the architecture's budget, -86 dBc/Hz at 1 MHz from 6 GHz, as thermal (-20 dB/dec) and an
# assumed 1 MHz flicker corner (-30 dB/dec below it); not measured yet
DCO_L = [-89.0 - 20 * np.log10(f / 1e6) + 10 * np.log10(1 + 1e6 / f) for f in OFFSETS]

params = {
    "corner": "tt", "wire": 1, "vdd": 0.70, "temp_c": 25, "f_ref_hz": 250e6,
    "tuning": {"codes": CODES, "f_hz": [[f_hz(b, c) for c in CODES] for b in range(NBANDS)]},
    "dco_push": {"f_hz": [1e6, 10e6, 30e6, 100e6], "s_per_v": [0.225, 0.226, 0.234, 0.283]},
    "delay_push_s_per_v": {"ref_buf": -4.5e-11, "tdc": 8.0e-10, "retime_ff": -3.0e-11, "out_buf": -5.0e-11},
    "dco_pn": {"f_hz": 5.9375e9, "offsets_hz": OFFSETS, "l_dbc_hz": [round(x, 2) for x in DCO_L]},
    "buf_pn": {"ref_buf": flat(-140.0), "retime_ff": flat(-145.0), "out_buf": flat(-140.0)},
    "tdc": {"step_s": 8.7e-12, "noise_s_rms": 0.5e-12,
            "err_curve": {"interval_s": [150e-12, 400e-12, 650e-12], "err_s": [0.0, 0.0, 0.0]}},
    "sources": {
        "generated": "by tests/cases/model_params_tt_gen.py; do not edit by hand",
        "tuning": "dco bench, tt, wire 1 (doc/notes/dco-design.md): fitted ends and LSB, linear in code",
        "dco_push": "supply bench, tt, wire 1, 1/10/30/100 MHz (doc/notes/dco-supply-push.md)",
        "delay_push_s_per_v.ref_buf": ("bufs bench, tt, wire 1, sine input: 0.045 ps/mV; sign assumed "
                                       "(delay falls as vdd rises)"),
        "delay_push_s_per_v.tdc": ("design review P6 estimate at ss_hot: step moves about 2 /V, so 400 ps "
                                   "reads 4 ps long for +5 mV"),
        "delay_push_s_per_v.retime_ff": "placeholder, not measured: of the order of ref_buf's push",
        "delay_push_s_per_v.out_buf": "placeholder, not measured: of the order of ref_buf's push",
        "dco_pn": "architecture budget (-86 dBc/Hz at 1 MHz from 6 GHz), assumed 1 MHz flicker corner; not measured",
        "buf_pn.ref_buf": "bufs design note: about 1.0 ps rms an edge from .noise, white over 125 MHz",
        "buf_pn.retime_ff": "placeholder, not measured",
        "buf_pn.out_buf": "placeholder, not measured: about 0.2 ps rms an edge at 6 GHz",
        "tdc.step_s": "tdc bench short form, tt, wire 1: fitted step 8.7 ps",
        "tdc.noise_s_rms": "placeholder, not measured",
        "tdc.err_curve": "not measured: zero error against interval",
    },
}

if __name__ == "__main__":
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_params_tt.json")
    with open(path, "w") as fh:
        json.dump(params, fh, indent=1)
        fh.write("\n")
    print(f"wrote {path}")
