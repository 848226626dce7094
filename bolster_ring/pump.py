import pathlib
import re

import numpy as np

from bolster_ring import spice

CURRENT_DECK = spice.ROOT / "benches" / "cp_dc.sp"
LEAK_DECK = spice.ROOT / "benches" / "vctrl_leak.sp"
CHARGE_DECK = spice.ROOT / "benches" / "pump_charge.sp"
CODE_BITS = 6
RESULTS = "points.txt"
CHARGE_RESULTS = "pump_charge.txt"
CHARGE_WIDTHS = (200e-12, 700e-12, 2e-9)

# A free vctrl never takes more charge than a held one by this much, so a larger share means swapped
# columns or a lost pulse.
SHARE_LIMIT = 1.1


def _codes(codes):
    codes = list(np.atleast_1d(codes))
    if not codes:
        raise ValueError("codes: empty")
    for code in codes:
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code < 2 ** CODE_BITS:
            raise ValueError(f"codes: {code!r} is not a pump code of 0 to {2 ** CODE_BITS - 1}")
    return [int(code) for code in codes]


def _voltages(points, vdd):
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if points.ndim != 1 or points.size == 0:
        raise ValueError("vctrl_points: expected a non-empty list of voltages")
    if not np.all(np.isfinite(points)) or np.any(points < 0) or np.any(points > vdd):
        raise ValueError(f"vctrl_points: every point must lie within 0 to {vdd} V")
    return points


def with_control(deck, lines, source="deck"):
    # swap the deck's own .control block for the given commands
    block = "\n".join([".control", *lines, "quit", ".endc"])
    deck, count = re.subn(r"^\.control$.*?^\.endc$", lambda _: block, deck,
                          flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise ValueError(f"{source}: expected one .control block, found {count}")
    return deck


def current_commands(codes, points, vdd):
    lines = []
    for code in codes:
        lines += [f"alter vc{bit} dc={vdd * ((code >> bit) & 1):g}" for bit in range(CODE_BITS)]
        for point in points:
            lines += [f"alter vvctrl dc={point:.6g}", "op",
                      "let i_up = -i(vsense_up)", "let i_dn = i(vsense_dn)",
                      f'echo "pump {code} {point:.6g} $&i_up $&i_dn" >> {RESULTS}']
    return lines


def leak_commands(points):
    lines = []
    for point in points:
        lines += [f"alter vhold dc={point:.6g}", "op", "let i_leak = i(vhold)",
                  f'echo "leak {point:.6g} $&i_leak" >> {RESULTS}']
    return lines


def read_points(path, tag, key_count, value_count):
    # rows of "tag key... value..." as written by the echo commands
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no results, the simulation wrote none")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] != tag or len(fields) != 1 + key_count + value_count:
            raise spice.SimulationError(f"{path}:{number}: expected '{tag}' and {key_count + value_count} "
                                        f"numbers, got {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise spice.SimulationError(f"{path}:{number}: not numeric: {line!r}") from None
        if not all(np.isfinite(values)):
            raise spice.SimulationError(f"{path}:{number}: not finite: {line!r}")
        key = _key(values[:key_count])
        if key in rows:
            raise spice.SimulationError(f"{path}:{number}: {tag} {line.split(maxsplit=1)[1]} repeats a point")
        rows[key] = values[key_count:]
    return rows


def _key(values):
    return tuple(float(f"{value:.6g}") for value in values)


def _lookup(rows, keys, path, tag):
    missing = [key for key in keys if _key(key) not in rows]
    if missing:
        raise spice.SimulationError(f"{path}: no result for {tag} " + ", ".join(
            " ".join(f"{value:g}" for value in key) for key in missing))
    return np.array([rows[_key(key)] for key in keys])


def pump_currents(corner, codes, vctrl_points, workdir):
    codes = _codes(codes)
    points = _voltages(vctrl_points, corner.vdd)
    workdir = pathlib.Path(workdir)
    (workdir / RESULTS).unlink(missing_ok=True)
    deck = with_control(CURRENT_DECK.read_text(), current_commands(codes, points, corner.vdd), CURRENT_DECK)
    spice.run(deck, workdir, corner.header, corner.netlist, name="pump_currents")
    keys = [(code, point) for code in codes for point in points]
    values = _lookup(read_points(workdir / RESULTS, "pump", 2, 2), keys, workdir / RESULTS, "pump")
    i_up = values[:, 0].reshape(len(codes), points.size)
    i_dn = values[:, 1].reshape(len(codes), points.size)
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise spice.SimulationError(f"{workdir}: a pump current is not positive; the pump is off or reversed")
    return i_up, i_dn


def leakage(corner, vctrl, workdir, pump_enabled=False):
    points = _voltages(vctrl, corner.vdd)
    workdir = pathlib.Path(workdir)
    (workdir / RESULTS).unlink(missing_ok=True)
    deck = spice.set_params(LEAK_DECK.read_text(), {"pump_en": int(bool(pump_enabled)), "code": 31}, LEAK_DECK)
    deck = with_control(deck, leak_commands(points), LEAK_DECK)
    spice.run(deck, workdir, corner.header, corner.netlist, name="leakage")
    keys = [(point,) for point in points]
    values = _lookup(read_points(workdir / RESULTS, "leak", 1, 1), keys, workdir / RESULTS, "leak")[:, 0]
    return values if np.ndim(vctrl) else float(values[0])


def with_codes(deck, codes, source="deck"):
    # the deck's one control-language list of codes
    line = "set codes = ( " + " ".join(str(code) for code in codes) + " )"
    deck, count = re.subn(r"^[ \t]*set codes\s*=\s*\(.*\)[ \t]*$", line, deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{source}: expected one 'set codes = ( ... )' line, found {count}")
    return deck


def with_start(deck, vstart, source="deck"):
    # only the value of vstart, since its .param line may hold other names
    deck, count = re.subn(r"^(\.param\b.*?\bvstart\s*=\s*)('[^']*'|\{[^}]*\}|\S+)",
                          lambda match: f"{match.group(1)}{vstart:.4f}", deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{source}: expected one .param line with vstart, found {count}")
    return deck


def charge_shares(corner, codes, workdir, vstart=None):
    # charge of a late fb with vctrl free on pll_lf over that with vctrl held, shape (codes, CHARGE_WIDTHS)
    codes = _codes(codes)
    workdir = pathlib.Path(workdir)
    (workdir / CHARGE_RESULTS).unlink(missing_ok=True)
    deck = with_codes(CHARGE_DECK.read_text(), codes, CHARGE_DECK)
    if vstart is not None:
        deck = with_start(deck, float(_voltages(vstart, corner.vdd)[0]), CHARGE_DECK)
    spice.run(deck, workdir, corner.header, corner.netlist, name="pump_charge")
    keys = [(code, round(width * 1e12)) for code in codes for width in CHARGE_WIDTHS]
    path = workdir / CHARGE_RESULTS
    values = _lookup(read_points(path, "charge", 2, 2), keys, path, "charge")
    free, held = values[:, 0], values[:, 1]
    if np.any(held <= 0) or np.any(free <= 0):
        raise spice.SimulationError(f"{path}: a pulse charge is not positive; the pump is off or reversed")
    shares = free / held
    if np.any(shares > SHARE_LIMIT):
        raise spice.SimulationError(f"{path}: the free vctrl took {shares.max():.3f} of the held charge")
    return shares.reshape(len(codes), len(CHARGE_WIDTHS))
