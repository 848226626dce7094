import argparse

import pytest

from bolster_ring import corner as corners


def parse(argv):
    parser = argparse.ArgumentParser()
    corners.add_arguments(parser)
    return parser, parser.parse_args(argv)


def test_local_corner_written_to_its_folder(tmp_path):
    parser, args = parse(["--local", "ss_hot", "--dir", str(tmp_path / "run")])
    corner = corners.from_arguments(parser, args)
    assert corner.name == "ss_hot"
    assert corner.vdd == pytest.approx(1.71)
    assert corner.directory == (tmp_path / "run").resolve()


def test_local_corner_needs_a_folder():
    parser, args = parse(["--local", "tt"])
    with pytest.raises(SystemExit):
        corners.from_arguments(parser, args)


def test_unknown_corner_refused():
    with pytest.raises(SystemExit):
        parse(["--local", "nokit_tt", "--dir", "x"])


def test_local_corner_takes_the_extracted_ring(tmp_path):
    ring = tmp_path / "ring.spice"
    ring.write_text("* drawn\n.subckt pll_vco vctrl band0 band1 band2 range0 range1 en ring vdd vss\n.ends\n")
    parser, args = parse(["--local", "ss_cold", "--dir", str(tmp_path / "run"), "--extracted", str(ring)])
    corner = corners.from_arguments(parser, args)
    assert "* drawn" in corner.netlist.read_text()


def test_extracted_needs_a_local_corner(tmp_path):
    parser, args = parse(["--extracted", str(tmp_path / "ring.spice")])
    with pytest.raises(SystemExit):
        corners.from_arguments(parser, args)
