import pathlib

from bolster_ring import spice

DECK = spice.ROOT / "benches" / "vco.sp"
BANDS = 8


def point_deck(band, vctrl, template=None):
    text = template if template is not None else DECK.read_text()
    params = {"vctrl_v": f"{vctrl:.4f}"} | {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
    return spice.set_params(text, params, DECK)


def measure_point(corner, band, vctrl, workdir):
    name = f"b{band}_v{round(vctrl * 1000):04d}"
    log = spice.run(point_deck(band, vctrl), pathlib.Path(workdir) / name,
                    corner.header, corner.netlist)
    values = spice.measures(log)
    for key in ("f_mhz", "duty_pct", "power_mw"):
        if key not in values:
            raise spice.SimulationError(f"{name}: no {key} in the log")
    return values
