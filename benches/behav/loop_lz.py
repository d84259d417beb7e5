#-------------------------------------------------------------------------------
# loop_lz.py  L(z) of the phase loop for the decks
#-------------------------------------------------------------------------------
# The decks' view of model/loop.py (one L(z) for the model and the decks): sampled at the divider edge k
# (phi_k in UI), the fine word F_k = Kp*phi_k + I_k, I_k = I_{k-1} + Ki*phi_k, is registered d reference
# cycles later (d = 1.4: ckl rising, 1.5 cycles after the ref edge, the divider edge 0.1 cycle after it):
#     theta_{k+1} - theta_k = Kd * ((1 - r) F_{k-m} + r F_{k-m-1}),     d = m + r
#     L(z) = (Kp + Ki / (1 - z^-1)) * Kd * ((1 - r) z^-(m+1) + r z^-(m+2)) / (1 - z^-1)
# The loop is set by a = Kp*Kd and b = Ki*Kd: Kp = a f_ref / K_DCO, Ki = b f_ref / K_DCO.
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model import loop  # noqa: E402

FREF = 250e6      # Hz
A = loop.A        # Kp * K_DCO / f_ref
B = loop.B        # Ki * K_DCO / f_ref
D = loop.D        # design latency, cycles


def gains(kdco_hz_per_lsb):
    """Kp and Ki in fine LSB per UI for a measured K_DCO (Hz per fine LSB)."""
    return A * FREF / kdco_hz_per_lsb, B * FREF / kdco_hz_per_lsb


def gains_q88(kdco_hz_per_lsb):
    """The register codes (Q8.8) for the kp and ki ports."""
    kp, ki = gains(kdco_hz_per_lsb)
    return int(round(kp * 256)), int(round(ki * 256))


def loop_gain(f_hz, a=A, b=B, d=D):
    return loop.open_loop(f_hz, FREF, a, b, d)


def figures(a=A, b=B, d=D):
    """Closed-loop -3 dB bandwidth (Hz), peaking (dB), phase margin (deg), crossover (Hz)."""
    f = np.logspace(4, np.log10(FREF / 2 * 0.999), 40000)
    lg = loop_gain(f, a, b, d)
    h = 20 * np.log10(np.abs(lg / (1 + lg)))
    bw = f[np.where(h >= -3)[0][-1]]
    ic = np.where(np.abs(lg) < 1)[0][0]
    pm = 180 + np.degrees(np.angle(lg[ic]))
    return bw, h.max(), pm, f[ic]


def step_error(n, a=A, b=B, d=D):
    """phi_k / S for a reference phase step of S UI seen from sample 0 on (k = 0 .. n-1), continuous gains."""
    return loop.step(n, a, b, d)


if __name__ == "__main__":
    bw, pk, pm, fc = figures()
    kp, ki = gains(2e6)
    print(f"a = {A}, b = {B:.6f}, D = {D}: bandwidth {bw / 1e6:.2f} MHz, peaking {pk:.2f} dB, "
          f"phase margin {pm:.1f} deg, crossover {fc / 1e6:.2f} MHz")
    print(f"K_DCO = 2 MHz/LSB: Kp = {kp:.3f}, Ki = {ki:.4f} LSB/UI; Q8.8 codes {gains_q88(2e6)}")
    for g in (0.85, 1.2):
        bw, pk, pm, _ = figures(A * g, B * g)
        print(f"loop gain x{g}: bandwidth {bw / 1e6:.2f} MHz, peaking {pk:.2f} dB, phase margin {pm:.1f} deg")
