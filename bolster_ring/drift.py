import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re

import numpy as np

from bolster_ring import blocks, oscillator, spice
from bolster_ring import corner as corners
from bolster_ring.model import temperature, trim
from bolster_ring.model.parameters import Ring

# each process at its sign-off supply and passives, over the specification's temperature range
PROCESSES = {"ss": (1.71, "high"), "tt": (1.8, "nom"), "ff": (1.89, "low")}
TEMPERATURES = (-40, 27, 125)
REFERENCE = 27


def drift_pct(frequencies, reference=REFERENCE):
    # fall from the fastest temperature to the slowest, as a share of the frequency at the reference
    frequencies = dict(frequencies)
    if reference not in frequencies or len(frequencies) < 2:
        raise ValueError(f"drift_pct: need {reference} C and one more temperature, got {sorted(frequencies)}")
    values = list(frequencies.values())
    if any(not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0 for f in values):
        raise ValueError(f"drift_pct: frequencies must be positive numbers, got {values!r}")
    return 100 * (max(values) - min(values)) / frequencies[reference]


def corner_at(process, temp, directory, extracted):
    vdd, passives = PROCESSES[process]
    name = f"{process}_{temp}"
    directory = pathlib.Path(directory).resolve() / name
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header.spice"
    header.write_text(f"* {name}\n" + corners.header_text(process, temp, vdd, passives))
    netlist = spice.development_netlist(directory / "cells.spice", extracted)
    return corners.Corner(name, vdd, header, pathlib.Path(netlist), directory)


TEMPERATURE_CARD = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def header_temperature(text):
    # the temperature of a corner's header, from its one .temp card
    found = TEMPERATURE_CARD.findall(text)
    if len(found) != 1:
        raise ValueError(f"header_temperature: {len(found)} .temp cards, expected one")
    try:
        temp = float(found[0])
    except ValueError:
        raise ValueError(f"header_temperature: .temp {found[0]!r} is not a number") from None
    if not math.isfinite(temp):
        raise ValueError(f"header_temperature: .temp {found[0]!r} is not finite")
    return temp


def header_at(text, temp):
    # the same header at another temperature, every other card as it was
    header_temperature(text)
    return TEMPERATURE_CARD.sub(f".temp {temp}", text)


def corner_at_temperature(corner, temp, directory):
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header.spice"
    header.write_text(f"* {corner.name} at {temp} C\n" + header_at(pathlib.Path(corner.header).read_text(), temp))
    return dataclasses.replace(corner, name=f"{corner.name}_{temp}C", header=header, directory=directory)


def ranges_in_use(top, dividers=trim.DIVIDERS):
    return {trim.range_search(lambda trial: top[trial], n)[0] for n in dividers}


@dataclasses.dataclass
class Temperatures:
    corner_temp: float
    rings: dict          # {temp: Ring}, the corner's own among them
    references: dict     # {range: (band, band)} measured at the other temperatures, or None where every band was
    extra_ranges: tuple  # ranges measured at the corner's temperature for the drift alone


def measure_temperatures(corner, workdir, ring, temps=TEMPERATURES, every_band=False):
    # The top band of every range at each other temperature, then two reference bands of each range that some N
    # uses at some temperature, from which the other bands are scaled. every_band measures them all instead.
    workdir = pathlib.Path(workdir)
    value = header_temperature(pathlib.Path(corner.header).read_text())
    own = next((temp for temp in temps if temp == value), None)
    if own is None:
        raise ValueError(f"measure_temperatures: the corner runs at {value:g} C, not one of {temps}")
    others = {temp: corner_at_temperature(corner, temp, workdir / f"t{temp}") for temp in temps if temp != own}

    with concurrent.futures.ThreadPoolExecutor(max(1, len(others))) as pool:
        tops = dict(zip(others, pool.map(spice.carried(lambda temp: blocks.range_tops(
            others[temp], others[temp].directory / "ring")), others)))
    used = ranges_in_use(ring.top) if ring.top else set()
    for top in tops.values():
        used |= ranges_in_use(top)
    if every_band:
        used = set(range(trim.RANGES))

    # a range that only another temperature uses needs its bands here as well
    missing = sorted(range_ for range_ in used if np.isnan(ring.freq[range_, :, 0]).any())
    if missing:
        extra = blocks.ring_curves(corner, workdir / "own", {range_: list(range(trim.BANDS)) for range_ in missing},
                                   blocks.MODEL_GRID, ring.top)
        freq = np.where(np.isnan(ring.freq), extra.freq, ring.freq)
        ring = Ring(ring.vctrl, freq, ring.top)

    def measure_at(temp):
        where = others[temp]
        if every_band:
            return blocks.ring_curves(where, where.directory / "ring", {r: list(range(trim.BANDS)) for r in used},
                                      blocks.MODEL_GRID, tops[temp])
        curves = {range_: oscillator.band_curves(where, range_, list(references[range_]), ring.vctrl[list(points)],
                                                 where.directory / "ring" / f"range{range_}", tops[temp][range_])
                  for range_ in sorted(used)}
        return temperature.scaled_ring(ring, references, curves, tops[temp], points)

    references = None if every_band else temperature.reference_bands(ring, corner.presets(), used)
    points = temperature.preset_points(ring, corner.presets())
    with concurrent.futures.ThreadPoolExecutor(max(1, len(others))) as pool:
        rings = dict(zip(others, pool.map(spice.carried(measure_at), others)))
    rings[own] = ring
    return Temperatures(own, dict(sorted(rings.items())), references, tuple(missing))


def band_spread(rings, own):
    # {(temp, range): largest spread over the bands of f(temp) / f(own), in per cent of the mean, at any point}
    spreads = {}
    for temp, ring in rings.items():
        if temp == own:
            continue
        ratio = ring.freq / rings[own].freq
        for range_ in range(ratio.shape[0]):
            rows = ratio[range_][~np.isnan(ratio[range_, :, 0])]
            if rows.size:
                spreads[temp, range_] = float(np.max(100 * (rows.max(axis=0) - rows.min(axis=0)) / rows.mean(axis=0)))
    return spreads


def write_rings(name, directory, extracted, output):
    # every band of every range at the three temperatures, at a corner's process, supply and passives
    directory = pathlib.Path(directory).resolve()
    corner = corners.local(name, directory / "own", extracted)
    ring = blocks.model_ring(corner, corner.directory / "ring", every_range=True)
    found = measure_temperatures(corner, directory, ring, every_band=True)
    kind = "the drawn ring extracted" if extracted else "the schematic ring"
    made_by = (f"python -m bolster_ring.drift --rings {name}{' --extracted' if extracted else ''} --output FILE, "
               f"from oscillator runs of {kind} at {', '.join(str(temp) for temp in found.rings)} C")
    pathlib.Path(output).write_text(temperature.Drifting(found.rings).to_json(made_by, corner=name, vdd=corner.vdd,
                                                                  own_temp=found.corner_temp) + "\n")
    for (temp, range_), spread in band_spread(found.rings, found.corner_temp).items():
        print(f"{name} range {range_} at {temp} C: ratio to {found.corner_temp} C spreads {spread:.2f}% over the bands")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


def main():
    parser = argparse.ArgumentParser(description="band 7 at vref_hi of every range from -40 to 125 C, or with "
                                                 "--rings every band of every range at one corner")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--extracted", nargs="?", const=spice.EXTRACTED_RING)
    parser.add_argument("--rings", choices=sorted(corners.CORNERS), help="a corner whose process, supply and "
                        "passives the rings take")
    parser.add_argument("--output", help="with --rings, the JSON file of the rings")
    args = parser.parse_args()
    if args.rings:
        if not args.output:
            parser.error("--rings needs --output")
        write_rings(args.rings, args.dir, args.extracted, args.output)
        return

    cases = [(process, temp) for process in PROCESSES for temp in TEMPERATURES]

    def run(case):
        corner = corner_at(*case, args.dir, args.extracted)
        return oscillator.range_frequencies(corner, corner.directory)

    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        results = dict(zip(cases, pool.map(spice.carried(run), cases)))

    for process in PROCESSES:
        for code in range(oscillator.RANGES):
            found = {temp: results[(process, temp)][code] for temp in TEMPERATURES}
            cells = ", ".join(f"{temp} C {1e-6 * f:.1f}" if isinstance(f, float) else f"{temp} C none"
                              for temp, f in found.items())
            spreads = []
            for label, temps in (("-40 to 125 C", TEMPERATURES), ("27 to -40 C", (REFERENCE, -40))):
                try:
                    spreads.append(f"{label} {drift_pct({temp: found[temp] for temp in temps}):.2f}%")
                except ValueError:
                    spreads.append(f"{label} none")
            print(f"{process} range {code}: {cells} MHz, drift {', '.join(spreads)}")


if __name__ == "__main__":
    main()
