import argparse
import pathlib

import numpy as np

from bolster_ring.model.parameters import LoopParameters, Pump, Ring

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# corner: supply, ring frequency at range 0, band 7 and mid-supply in Hz, Kvco/f per volt
CORNERS = {
    "tt": (1.8, 920e6, 0.37),
    "ss_hot": (1.71, 700e6, 0.30),
    "ff_cold": (1.89, 1150e6, 0.40),
}
RANGE_STEP = 1.2
BAND_STEP = 1.15


def ring_table(vdd, f_top, gain, vctrl):
    ranges = RANGE_STEP ** np.arange(4)[:, None, None]
    bands = BAND_STEP ** (np.arange(8) - 7)[None, :, None]
    tuning = 1 + gain * (vctrl - 0.5 * vdd)[None, None, :]
    return np.clip(f_top * ranges * bands * tuning, 0.0, None)


def parameter_set(corner):
    vdd, f_top, gain = CORNERS[corner]
    vctrl = np.round(np.arange(0.3, 1.501, 0.05), 3)
    ring = Ring(vctrl=vctrl, freq=ring_table(vdd, f_top, gain, vctrl))
    codes = tuple(range(1, 64))
    pump_v = np.array([0.3, 0.9, 1.5])
    current = 4e-6 * np.array(codes, dtype=float)[:, None] * np.ones_like(pump_v)[None, :]
    pump = Pump(codes=codes, vctrl=pump_v, i_up=current, i_dn=current)
    return LoopParameters(
        corner=f"synthetic {corner}, not from a simulation",
        vdd=vdd, fref=50e6, ring=ring, pump=pump,
        r2=8.3e3, c2=41e-12, c3=1.0e-12, t_reset=150e-12, i_leak=-50e-12,
        presets=tuple(vdd * share / 18 for share in (7, 9, 11)),
        slip_window=1.4e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the synthetic chip parameter sets of the logic bench")
    parser.add_argument("--dir", type=pathlib.Path, default=CASES)
    args = parser.parse_args(argv)
    for corner in CORNERS:
        (args.dir / f"chip_synthetic_{corner}.json").write_text(parameter_set(corner).to_json() + "\n")


if __name__ == "__main__":
    main()
