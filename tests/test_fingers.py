import pytest

from bolster_ring.fingers import merged_fingers

NETLIST = """* extracted
.subckt cell a b y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=3.0 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.4 ps=4.0 w=1 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=6.0 as=0.8 ps=8.0 w=1 l=0.15
X3 y b vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15
X4 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=2 l=0.15
X5 y vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 y vss 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def values(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device_with_their_mean_junctions():
    merged = devices(merged_fingers(NETLIST))
    assert sorted(merged) == ["X0", "X3", "X4", "X5"]
    first = values(merged["X0"])
    assert first["m"] == "3"
    # X1 has its drain on vss, so its source figures count as the drain's
    assert float(first["ad"]) == pytest.approx((0.1 + 0.4 + 0.6) / 3)
    assert float(first["as"]) == pytest.approx((0.3 + 0.2 + 0.8) / 3)
    assert float(first["pd"]) == pytest.approx((1.0 + 4.0 + 6.0) / 3)
    assert float(first["ps"]) == pytest.approx((3.0 + 2.0 + 8.0) / 3)
    assert merged["X0"][1:6] == ["y", "a", "vss", "vss", "sky130_fd_pr__nfet_01v8"]


def test_other_gates_widths_and_elements_are_kept():
    text = merged_fingers(NETLIST)
    merged = devices(text)
    assert values(merged["X3"])["m"] == "1"
    assert values(merged["X4"])["w"] == "2"
    assert merged["X5"] == "X5 y vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2".split()
    assert "C0 y vss 1.5e-15" in text.splitlines()


@pytest.mark.parametrize("line, message", [
    ("X9 y a vss vss sky130_fd_pr__nfet_01v8 pd=1 as=0.1 ps=1 w=1 l=0.15", "no ad"),
    ("X9 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 m=2", "multiplier"),
    ("X9 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as ps=1 w=1 l=0.15", "not name=value"),
    ("+ w=1 l=0.15", "continuation"),
])
def test_garbled_devices_are_refused(line, message):
    with pytest.raises(ValueError, match=message):
        merged_fingers(NETLIST.replace(".ends", line + "\n.ends"))
