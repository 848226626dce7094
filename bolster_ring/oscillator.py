import pathlib
import re

from bolster_ring import spice

DECK = spice.ROOT / "benches" / "vco.sp"
BANDS = 8


def point_deck(band, vctrl, template=None):
    text = template if template is not None else DECK.read_text()
    bits = {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
    line = f".param vctrl_v={vctrl:.4f} " + " ".join(f"{name}={value}" for name, value in bits.items())
    text, count = re.subn(r"^\.param vctrl_v=.*$", line, text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK}: expected one '.param vctrl_v=' line, found {count}")
    return text


def measure_point(corner, band, vctrl, workdir):
    name = f"b{band}_v{round(vctrl * 1000):04d}"
    log = spice.run(point_deck(band, vctrl), pathlib.Path(workdir) / name,
                    corner.header, corner.netlist)
    values = spice.measures(log)
    for key in ("f_mhz", "duty_pct", "power_mw"):
        if key not in values:
            raise spice.SimulationError(f"{name}: no {key} in the log")
    return values
