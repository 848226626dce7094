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


MODELS = "sky130A/libs.tech/combined"
EXTRACTED_RING = pathlib.Path(__file__).resolve().parent.parent / "build" / "layout" / "pll_vco.fingers.spice"


def header_text(process, temp, vdd, passives="nom"):
    # the same cards as the header that signoff writes, for runs outside it
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    rescap = "res_typical__cap_typical" if passives == "nom" else f"res_{passives}__cap_{passives}"
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    lines += [f".include {pdk}/continuous/{name}.spice" for name in (
        f"parameters_fet_{process}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {pdk}/corners/{process}.spice", f".include {pdk}/corners/{process}/specialized_cells.spice",
              f".include {pdk}/rescap/{rescap}.spice", f".include {pdk}/rescap/{rescap}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# corners of the locked limits and the crossings that the specification's ranges allow
CORNERS = {
    "tt": ("tt", 27, 1.8, "nom"),
    "ss_hot": ("ss", 125, 1.71, "high"),
    "ff_cold": ("ff", -40, 1.89, "low"),
    "ss_cold": ("ss", -40, 1.71, "high"),
    "ff_hot_low_supply": ("ff", 125, 1.71, "low"),
    "ss_hot_low_passives": ("ss", 125, 1.71, "low"),
    "ff_cold_high_passives": ("ff", -40, 1.89, "high"),
}


def local(name, directory, cells=None):
    # a corner for runs outside signoff, with its own header and the project's netlist
    from bolster_ring import spice

    process, temp, vdd, passives = CORNERS[name]
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header.spice"
    header.write_text(f"* {name}\n" + header_text(process, temp, vdd, passives))
    netlist = spice.development_netlist(directory / "cells.spice", cells)
    return Corner(name, vdd, header, pathlib.Path(netlist), directory)


def add_arguments(parser):
    parser.add_argument("--local", choices=sorted(CORNERS), help="a corner for a run outside signoff")
    parser.add_argument("--dir", help="work folder for a run outside signoff")
    parser.add_argument("--extracted", action="store_true",
                        help="with --local, the drawn ring's extraction from make layout in place of its schematic")


def from_arguments(parser, args):
    # --local with its folder, else the corner that signoff sets
    if not args.local:
        return from_environment()
    if not args.dir:
        parser.error("--local needs --dir")
    cells = {"pll_vco": EXTRACTED_RING} if getattr(args, "extracted", False) else None
    return local(args.local, pathlib.Path(args.dir).resolve(), cells)
