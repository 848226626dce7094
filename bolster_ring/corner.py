import dataclasses
import os
import pathlib


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    header: pathlib.Path
    netlist: pathlib.Path
    directory: pathlib.Path

    def presets(self):
        # ratiometric ladder of pll_bias: 7/18, 9/18, 11/18 of the supply
        return tuple(self.vdd * share / 18 for share in (7, 9, 11))

    def accepted_window(self):
        # lock points the controller accepts, 0.6 V to 1.2 V at 1.8 V
        return self.vdd * 0.6 / 1.8, self.vdd * 1.2 / 1.8


def from_environment(environ=os.environ):
    keys = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [key for key in keys if not environ.get(key)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    paths = [pathlib.Path(environ[key]) for key in keys[2:]]
    for path in paths[:2]:
        if not path.is_file():
            raise SystemExit(f"{path}: missing")
    return Corner(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), *paths)
