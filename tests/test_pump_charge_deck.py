import re
import tomllib

from bolster_ring import spice

DECK = spice.ROOT / "benches" / "pump_charge.sp"


def test_codes_are_one_control_line():
    lines = [line for line in DECK.read_text().splitlines() if line.strip().startswith("set codes")]
    assert len(lines) == 1
    codes = [int(code) for code in re.fullmatch(r"set codes = \( ([\d ]+) \)", lines[0].strip()).group(1).split()]
    assert min(codes) <= 25 and max(codes) >= 62
    assert "foreach code $codes" in DECK.read_text()


def test_deck_writes_charges_and_prints_shares():
    text = DECK.read_text()
    assert not text.splitlines()[0].startswith((".", "*"))
    for width in (200, 700, 2000):
        assert f"echo charge $code {width} $free" in text
    assert "> pump_charge.txt" in text
    for name in ("share_200p", "share_700p", "share_2n", "share"):
        assert f"echo {name} = " in text


def test_share_row_reads_the_bench():
    config = tomllib.loads((spice.ROOT / "signoff" / "pll.toml").read_text())
    bench = [entry for entry in config["bench"] if entry["name"] == "pump_charge"]
    assert bench and bench[0]["deck"] == "benches/pump_charge.sp"
    row = [entry for entry in config["spec"] if entry["name"] == "pump_charge"]
    assert row and row[0]["figure"] == "pump_charge.share" and row[0]["min"] == 0.95
