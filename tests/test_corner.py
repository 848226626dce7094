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
