# Synthetic parameter sets for the model's tests. They are shaped like the plan's operating points
# (Kvco/f 0.37 per volt, 4 uA code steps, 0.97 of each pulse's charge reaching the filter, R2 8.3 kohm,
# C2 41 pF, C3 1 pF, t_reset 150 ps) and are not measurements of any corner.

import numpy as np

from bolster_ring.model.parameters import LoopParameters, Pump, Ring

VCTRL = np.round(np.arange(0.5, 1.3001, 0.05), 3)
RANGE_SCALES = (0.7, 1.0, 1.3, 1.6)
BAND_CENTRES = 520e6 * 1.13 ** np.arange(8)
GAIN = 0.37


def ring(gain=GAIN, scales=RANGE_SCALES):
    freq = np.array([[scale * centre * (1 + gain * (VCTRL - 0.9)) for centre in BAND_CENTRES] for scale in scales])
    return Ring(VCTRL, freq)


def pump(codes=range(1, 64), up_share=1.01, dn_share=0.99, slope=0.02, charge=0.97):
    # charge: share of each pulse's charge at 0.2, 0.7 and 2 ns, the same for every code, or None
    codes = tuple(codes)
    unit = 4e-6 * np.array(codes, dtype=float)[:, None]
    i_up = unit * (up_share - slope * (VCTRL - 0.9))
    i_dn = unit * (dn_share + slope * (VCTRL - 0.9))
    if charge is None:
        return Pump(codes, VCTRL, i_up, i_dn)
    share = np.broadcast_to(np.asarray(charge, dtype=float), (len(codes), 3))
    return Pump(codes, VCTRL, i_up, i_dn, (200e-12, 700e-12, 2e-9), share)


def parameters(**changes):
    values = dict(corner="synthetic", vdd=1.8, fref=50e6, ring=ring(), pump=pump(), r2=8.3e3, c2=41e-12,
                  c3=1.0e-12, t_reset=150e-12, i_leak=-1e-9, presets=(0.7, 0.9, 1.1), slip_window=1.4e-9,
                  skew=0.0)
    values.update(changes)
    return LoopParameters(**values)
