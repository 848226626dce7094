import argparse
import contextlib
import os
import pathlib
import re
import resource
import subprocess
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice often exits 0 after these
FATAL = re.compile(r"^(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*no such vector"
                   r"|.*measure .* failed|.*=\s*failed|.*could not find|.*unknown subckt|.*no such command)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Slots:
    # simultaneous simulations of one bench; a background run waits while any foreground run waits

    def __init__(self, count):
        if count < 1:
            raise ValueError(f"slots: need at least one, got {count}")
        self.count = count
        self.busy = 0
        self.waiting = 0
        self.most = 0
        self.changed = threading.Condition()

    @contextlib.contextmanager
    def take(self, background=False):
        with self.changed:
            self.waiting += not background
            try:
                self.changed.wait_for(lambda: self.busy < self.count and (not background or not self.waiting))
            finally:
                self.waiting -= not background
            self.busy += 1
            self.most = max(self.most, self.busy)
            self.changed.notify_all()
        try:
            yield
        finally:
            with self.changed:
                self.busy -= 1
                self.changed.notify_all()


# BOLSTER_RING_SLOTS lowers it where several benches share the machine
SIMULTANEOUS_RUNS = int(os.environ.get("BOLSTER_RING_SLOTS", "3"))
SLOTS = Slots(SIMULTANEOUS_RUNS)
_thread = threading.local()


def in_background(function, *args, **kwargs):
    # function's simulations give way to the bench's critical ones
    before = getattr(_thread, "background", False)
    _thread.background = True
    try:
        return function(*args, **kwargs)
    finally:
        _thread.background = before


def carried(function):
    # function as run in a pool's thread, with the calling thread's standing
    if getattr(_thread, "background", False):
        return lambda *args, **kwargs: in_background(function, *args, **kwargs)
    return function


def set_params(deck, params, source="deck"):
    # replace the deck's one .param line that starts with the first name
    first = next(iter(params))
    line = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    deck, count = re.subn(rf"^\.param {re.escape(first)}=.*$", line, deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{source}: expected one '.param {first}=' line, found {count}")
    return deck


def compose(deck, header, netlist, includes=()):
    title, _, body = deck.partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {pathlib.Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n" + body


def run(deck, workdir, header, netlist, includes=(), name="run"):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / f"{name}.sp").write_text(compose(deck, header, netlist, includes))
    with SLOTS.take(getattr(_thread, "background", False)):
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                                capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.match(line.strip())]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{workdir / name}.sp: exit {result.returncode}; "
                              + "; ".join(bad[:5]))
    return log


def cpu_seconds():
    # this process and every simulation it has waited for
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measures(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_table(path):
    # wrdata with wr_singlescale and wr_vecnames
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names against {data.shape[1]} columns")

    # At a breakpoint ngspice can take steps shorter than the 9 digits that wrdata prints, so a time can
    # repeat. The first row of each time is kept. A time that goes back is left for the caller to refuse.
    if names and names[0].lower() == "time":
        data = data[np.concatenate(([True], np.diff(data[:, 0]) != 0))]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def development_netlist(path, cells=None):
    # every block plus the kit's cell library, for runs outside signoff; cells maps a block to another file
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = cells or {}
    files = [pathlib.Path(cells.get(cell, ROOT / "circuits" / f"{cell}.spice"))
             for cell in ("pll_pfd", "pll_cp", "pll_lf", "pll_vco", "pll_buf", "pll_div", "pll_bias")]
    for cell, file in cells.items():
        if not pathlib.Path(file).is_file():
            raise SimulationError(f"{file}: no netlist for {cell}")
    parts = [file.read_text() for file in files if file.is_file()]
    parts.append(f".include {pdk}/{KIT_CELLS}\n")
    pathlib.Path(path).write_text("\n".join(parts))
    return path


def main():
    parser = argparse.ArgumentParser(description="run one bench deck with a corner header")
    parser.add_argument("deck")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--include", action="append", default=[])
    args = parser.parse_args()
    if not args.header:
        parser.error("no header: give --header or set SIGNOFF_HEADER")
    workdir = pathlib.Path(args.dir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = args.netlist or development_netlist(workdir / "cells.spice")
    log = run(pathlib.Path(args.deck).read_text(), workdir, pathlib.Path(args.header).resolve(),
              pathlib.Path(netlist).resolve(), args.include)
    for name, value in measures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
