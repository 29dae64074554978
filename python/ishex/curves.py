"""Curves and points for the datasheet's plots, read from the run folders that signoff leaves
(OUT/spec/BENCH/CORNER)."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

EXTRACTED = re.compile(r"^\*\s+(\S+), extracted by (\S+)\s*$")
CONDITIONS = re.compile(r"^\*\s+run at (.+?)\s*$")
THD_LEVEL = re.compile(r"^thd_at_(\d+)mvpp_pct$")
RFI_PARTS = ("shift_mv", "pair_mv", "switch_mv", "rps_mv")
BAND_REQUIRED = ("frequency_hz", "shift_mv")


@dataclass
class Source:
    out: Path
    bench: str
    corner: str
    folder: Path
    netlist: str
    conditions: str


def source(out, bench, corner):
    """The run folder of bench at corner, with the netlist it ran on and its conditions."""
    folder = Path(out) / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        raise FileNotFoundError(f"{folder}: no run.log, so no run of {bench} at {corner}")
    return Source(Path(out), bench, corner, folder, netlist(folder), conditions(folder))


def netlist(folder):
    """'extracted CELL' when a cell comes from its layout, else 'schematic'."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise FileNotFoundError(f"{cells}: not there, so the netlist is not known")
    extracted = [match.group(1) for line in cells.read_text(errors="replace").splitlines()
                 if (match := EXTRACTED.match(line))]
    return f"extracted {', '.join(extracted)}" if extracted else "schematic"


def conditions(folder):
    """Corner, supply and temperature from the deck's first line (tt, 1.8 V, 27 C)."""
    deck = Path(folder) / "run.sp"
    lines = deck.read_text(errors="replace").splitlines() if deck.is_file() else []
    match = CONDITIONS.match(lines[0]) if lines else None
    if not match:
        raise ValueError(f"{deck}: no line '* run at ...' at the top")
    return match.group(1)


def values(folder):
    """Figures printed by the deck and its post step; the post step wins."""
    folder = Path(folder)
    found = spice.read_values(folder / "run.log")
    if (folder / "post.log").is_file():
        found.update(spice.read_values(folder / "post.log"))
    return found


def _columns(folder, name, wanted):
    table = spice.read_wrdata(Path(folder) / name)
    missing = [column for column in wanted if column not in table]
    if missing:
        raise ValueError(f"{Path(folder) / name}: no column {', '.join(missing)}")
    return [np.real(table[column]) for column in wanted]


def gain(folder):
    """Frequency and differential gain in dB (ac bench)."""
    return _columns(folder, "ac_gain.txt", ("frequency", "gdb"))


def noise_density(folder):
    """Frequency and input-referred noise density in V/sqrt(Hz) (noise bench)."""
    return _columns(folder, "noise_density.txt", ("frequency", "inoise_spectrum"))


def thd(folder):
    """Input levels in mVpp and THD in percent, from the thd post step, sorted by level."""
    points = sorted((int(match.group(1)), value) for name, value in values(folder).items()
                    if (match := THD_LEVEL.match(name)))
    if len(points) < 2:
        raise ValueError(f"{folder}: fewer than two thd_at_*mvpp_pct figures")
    levels, percents = zip(*points)
    return np.array(levels, dtype=float), np.array(percents)


def test_mode(folder):
    """Time, differential output and the state code 0 to 3 (channel bench)."""
    time, vd, high, low = _columns(folder, "channel.txt", ("time", "vd", "v(state1)", "v(state0)"))
    half = 0.5 * max(high.max(), low.max())
    if half <= 0:
        raise ValueError(f"{folder}: the state pins never rise")
    return time, vd, 2 * (high > half) + (low > half)


def rfi_points(outs, corner):
    """Transistor points of the rfi bench and its band copies, one per carrier frequency.

    The benches are rfi and rfi_band_*; the electrode copies hold other conditions and are left
    out. A frequency already found in an earlier folder is not taken again."""
    points = {}
    for out in outs:
        base = Path(out) / "spec"
        benches = sorted(path.name for path in base.glob("rfi*") if path.is_dir()) if base.is_dir() else []
        for bench in benches:
            if bench != "rfi" and not bench.startswith("rfi_band_"):
                continue
            if not (base / bench / corner / "run.log").is_file():
                continue
            run = source(out, bench, corner)
            figures = values(run.folder)
            if "carrier_hz" not in figures:
                raise ValueError(f"{run.folder}: no carrier_hz in run.log (a deck from before the band copies)")
            missing = [name for name in RFI_PARTS if name not in figures]
            if missing:
                raise ValueError(f"{run.folder}: no {', '.join(missing)} (did the post step run?)")
            frequency = figures["carrier_hz"]
            if frequency <= 0:
                raise ValueError(f"{run.folder}: carrier_hz is {frequency}")
            if frequency not in points:
                points[frequency] = (run, {name: figures[name] for name in RFI_PARTS})
    if not points:
        raise FileNotFoundError(f"no rfi run at {corner} in {', '.join(str(out) for out in outs)}")
    return [(frequency, *points[frequency]) for frequency in sorted(points)]


def oriented(pair_mv, switch_mv=0.0, rps_mv=0.0):
    """Parts of a shift as they add to its magnitude: pair and switch turned by the sign of their
    sum, which may be either entry's, and the pseudo-resistor's part as a magnitude, as the shift
    takes it."""
    pair_mv, switch_mv, rps_mv = (np.asarray(value, dtype=float) for value in (pair_mv, switch_mv, rps_mv))
    sign = np.where(pair_mv + switch_mv < 0, -1.0, 1.0)
    return pair_mv * sign, switch_mv * sign, np.abs(rps_mv)


def model_band(path):
    """Columns of the model's band file: a header of names, then rows of numbers.

    frequency_hz and shift_mv must be there; other columns are kept as they come."""
    rows = [line.replace(",", " ").split() for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) < 2:
        raise ValueError(f"{path}: no header and data")
    names = rows[0]
    missing = [name for name in BAND_REQUIRED if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column name appears twice")
    try:
        data = np.array([[float(token) for token in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} header names")
    order = np.argsort(data[:, names.index("frequency_hz")])
    return {name: data[order, column] for column, name in enumerate(names)}
