import argparse
import concurrent.futures
import math
import pathlib

from bolster_ring import corner as corners
from bolster_ring import oscillator, spice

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


def main():
    parser = argparse.ArgumentParser(description="band 7 at vref_hi of every range from -40 to 125 C")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--extracted", nargs="?", const=spice.EXTRACTED_RING)
    args = parser.parse_args()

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
