# ---------------------------------------------------------------------------
# gmid_tables.py  Build time, P1 figure and gm/ID datasheet
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import shlex
import shutil
import sys
import time
from datetime import datetime
from pathlib import Path

import numpy as np

from clamp_sizer.gmid import COLUMNS, RAW, SWEEP, UNITS, TableError, grid, load_tables, ngspice_version
from clamp_sizer.spice import SpiceError, corner_header, limits_corners, run_deck

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = Path(__file__).resolve().relative_to(ROOT).as_posix()

# P1 of the design review, a tied-gate complementary inverter at ss_cold
P1 = {
    "corner":  "ss_cold",
    "current": 1e-6,
    "length":  0.5,
    "nfet":    ("nfet_01v8", 5.0),
    "pfet":    ("pfet_01v8", 10.0),
    "review":  (0.65, 1.08),
}

# grid midpoints in VGS and VDS, at swept lengths and between them
CHECK_VGS     = [0.3125, 0.5125, 0.7125, 1.0125, 1.4125]
CHECK_VDS     = [0.225, 0.925]
CHECK_LENGTHS = [0.15, 0.5, 1.0, 4.0]
TRIAL_LENGTHS = [0.3, 0.6, 1.25, 2.5]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run_description(argv):
    started = datetime.now().astimezone()
    python  = Path(sys.executable)
    if python.is_relative_to(Path.cwd()):
        python = python.relative_to(Path.cwd())
    arguments = sys.argv[1:] if argv is None else list(argv)
    return {
        "date":    f"{started:%Y-%m-%d}",
        "time":    f"{started:%H:%M %Z}",
        "command": shlex.join([str(python), sys.argv[0]] + arguments),
        "cores":   os.cpu_count(),
        "ngspice": ngspice_version().splitlines()[0].split(" : ")[0],
    }


def run_text(run, quote=""):
    return (f"the run of {run['date']} at {run['time']} on a machine with {run['cores']} cores and "
            f"{run['ngspice']}, started by the command {quote}{run['command']}{quote}")


# ---------------------------------------------------------------------------
# Build time
# ---------------------------------------------------------------------------

def timed_builds(limits, folder, worker_counts):
    times = {}
    for workers in worker_counts:
        cache = folder / f"workers-{workers}"
        if cache.exists():
            shutil.rmtree(cache)
        start = time.monotonic()
        tables = load_tables(limits, cache, workers=workers)
        times[workers] = time.monotonic() - start
        if len(tables.built) != len(tables.tables):
            raise SpiceError(f"the build with {workers} workers read tables from a cache that should be empty")
    return tables, cache, times


def table_size(cache):
    files = sorted(cache.glob("*.npz"))
    return len(files), sum(path.stat().st_size for path in files)


# ---------------------------------------------------------------------------
# P1 figure
# ---------------------------------------------------------------------------

def p1_from_tables(tables, vdd):
    vds = vdd / 2
    rows = {}
    for side in ("nfet", "pfet"):
        device, width = P1[side]
        table = tables.get(device, P1["corner"])
        rows[side] = table.vgs_at(P1["current"] / width, vds, P1["length"])
    return vds, rows


P1_DECK = """
Vgn  gn  0  0
Vdn  dn  0  {vds}
Vgp  gp  0  0
Vdp  dp  0  {minus_vds}
Xn   dn  gn  0  0  sky130_fd_pr__{nfet}  w={wn} l={length} nf=1
Xp   dp  gp  0  0  sky130_fd_pr__{pfet}  w={wp} l={length} nf=1

.save @m.xn.msky130_fd_pr__{nfet}[id] @m.xp.msky130_fd_pr__{pfet}[id]

.control
dc vgn 0.3 1.5 0.001
wrdata p1_nfet.txt @m.xn.msky130_fd_pr__{nfet}[id]
dc vgp -0.3 -1.5 -0.001
wrdata p1_pfet.txt @m.xp.msky130_fd_pr__{pfet}[id]
let done = 1
print done
.endc
.end
"""


# A sweep of the devices at their drawn widths in 1 mV steps checks the
# tables' scaling by width.
def p1_direct(corner, vds, folder):
    deck = corner_header(corner) + P1_DECK.format(
        vds=vds, minus_vds=-vds, nfet=P1["nfet"][0], pfet=P1["pfet"][0],
        wn=P1["nfet"][1], wp=P1["pfet"][1], length=P1["length"])
    run_deck(deck, folder, "p1", expect=("done",))
    rows = {}
    for side in ("nfet", "pfet"):
        data = np.loadtxt(folder / f"p1_{side}.txt")
        voltage, current = np.abs(data[:, 0]), np.abs(data[:, 1])
        if not np.all(np.diff(current) > 0):
            raise SpiceError(f"the direct P1 sweep of the {side} is not monotonic")
        if not current[0] < P1["current"] < current[-1]:
            raise SpiceError(f"the direct P1 sweep of the {side} does not reach {P1['current']:g} A")
        rows[side] = float(np.interp(math.log(P1["current"]), np.log(current), voltage))
    return rows


# ---------------------------------------------------------------------------
# Interpolation check
# ---------------------------------------------------------------------------

def check_points(lengths):
    return list(itertools.product(CHECK_VGS, CHECK_VDS, lengths))


def check_deck(device, polarity, width, points):
    sign = 1 if polarity == "n" else -1
    lines, names = [], []
    for index, (vgs, vds, length) in enumerate(points):
        lines += [f"Vg{index}  g{index}  0  {sign * vgs}",
                  f"Vd{index}  d{index}  0  {sign * vds}",
                  f"Xm{index}  d{index}  g{index}  0  0  sky130_fd_pr__{device}  w={width} l={length} nf=1"]
        names += [(index, name) for name in RAW]
    control = [".control", "op"]
    for index, name in names:
        control.append(f"let p{index}_{name} = @m.xm{index}.msky130_fd_pr__{device}[{name}]")
    control.append("print " + " ".join(f"p{index}_{name}" for index, name in names))
    control += [".endc", ".end", ""]
    return "\n".join(lines + control), [f"p{index}_{name}" for index, name in names]


def overlap(figures, index):
    return sum(figures[f"p{index}_{name}"] for name in ("cgso", "cgdo", "cgbo"))


def direct_columns(figures, index):
    current, gm, gds = (abs(figures[f"p{index}_{name}"]) for name in ("id", "gm", "gds"))
    cgg = figures[f"p{index}_cgg"] + overlap(figures, index)
    return {"id_w": current / SWEEP["width"], "gm_id": gm / current, "gds_id": gds / current,
            "cgg_w": cgg / SWEEP["width"], "ft": gm / (2 * math.pi * cgg)}


def swept_lookup(table, column, vgs, vds, length):
    return table.lookup(column, vgs, vds, length)


# The trial interpolates linearly in log L between the neighbouring swept
# lengths, which the tables refuse to do.
def between_lengths(table, column, vgs, vds, length):
    upper = int(np.searchsorted(table.length, length))
    short, long = table.length[upper - 1], table.length[upper]
    fraction = math.log(length / short) / math.log(long / short)
    low, high = (math.log(table.lookup(column, vgs, vds, swept)) for swept in (short, long))
    return math.exp(low + fraction * (high - low))


def interpolation_errors(tables, corner, folder, name, lengths, lookup):
    errors, shares = {}, []
    for device in ("nfet_01v8", "pfet_01v8"):
        spec   = SWEEP["devices"][device]
        table  = tables.get(device, corner["name"])
        points = check_points(lengths)
        deck, names = check_deck(device, spec["polarity"], SWEEP["width"], points)
        figures = run_deck(corner_header(corner) + deck, folder, f"{name}_{device}", expect=names)
        worst = {vds: dict.fromkeys(COLUMNS, 0.0) for vds in CHECK_VDS}
        for index, (vgs, vds, length) in enumerate(points):
            direct = direct_columns(figures, index)
            shares.append(overlap(figures, index) / (direct["cgg_w"] * SWEEP["width"]))
            for column in COLUMNS:
                error = abs(lookup(table, column, vgs, vds, length) / direct[column] - 1)
                worst[vds][column] = max(worst[vds][column], error)
        errors[device] = worst
    return errors, (min(shares), max(shares))


def error_table(errors):
    return list_table([20, 10] + [14] * len(COLUMNS), ["device", "VDS (V)"] + list(COLUMNS), [
        [device, f"{vds:g}"] + [f"{worst[column] * 100:.2f} %" for column in COLUMNS]
        for device, by_vds in errors.items() for vds, worst in by_vds.items()])


def largest(errors, column):
    return max(worst[column] for by_vds in errors.values() for worst in by_vds.values())


# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for width in widths), ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "-" * len(heading), ""]


def listed(values):
    return ", ".join(f"{value:g}" for value in values)


def axis_text(axis):
    points = grid(axis)
    return f"{axis['start']:g} V to {axis['stop']:g} V in steps of {axis['step'] * 1e3:g} mV ({len(points)} points)"


def datasheet(figures):
    corners   = figures["corners"]
    p1        = figures["p1"]
    direct    = figures["p1_direct"]
    vdd       = figures["vdd"]
    table_sum = p1["nfet"] + p1["pfet"]
    direct_sum = direct["nfet"] + direct["pfet"]
    review_sum = sum(P1["review"])
    run        = figures["run"]

    lines = [
        f".. This file is generated by {SCRIPT} (.venv/bin/python {SCRIPT}).",
        ".. Edits are overwritten by the next run.",
        f".. This edition comes from {run_text(run)}.",
        "",
        "gm/ID tables of the SKY130 1.8 V devices",
        "========================================",
        "",
    ]

    lines += section(1, "Scope")
    lines += [
        f"This datasheet is generated by {SCRIPT}, which builds the tables from an empty cache, times the build "
        "and reads the figures below from the result. The tables of clamp_sizer/gmid.py give ID/W, gm/ID, gds/ID, "
        "Cgg/W and fT of four devices of the kit at every corner of signoff/integrator1.limits.toml. They are the "
        "device data of the OTA sizer. All figures come from the one run named in section 6.",
        "",
    ]

    top_vdd = max(corner["vdd"] for corner in corners.values())
    lvt_min = min(min(spec["lengths"]) for device, spec in SWEEP["devices"].items() if device.endswith("_lvt"))
    lines += section(2, "Sweep")
    lines += [
        f"Each device is one finger of W = {SWEEP['width']:g} µm with VSB = 0 V. VGS runs from "
        f"{axis_text(SWEEP['vgs'])} and VDS from {axis_text(SWEEP['vds'])}. The PMOS devices are swept in "
        f"magnitudes, so their tables read VSG, VSD and |ID|. The voltages reach {SWEEP['vds']['stop']:.1f} V to "
        f"cover the highest supply of the corners, {top_vdd:.2f} V. VDS starts at "
        f"{SWEEP['vds']['start'] * 1e3:g} mV because ID, and with it gm/ID and gds/ID, vanish at 0 V.",
        "",
        f"The devices and their lengths are listed below. The lvt devices are not drawn below L = {lvt_min:g} µm.",
        "",
    ]
    lines += list_table([25, 10, 65], ["device", "polarity", "lengths (µm)"], [
        [f"sky130_fd_pr__{device}", spec["polarity"], " ".join(f"{length:g}" for length in spec["lengths"])]
        for device, spec in SWEEP["devices"].items()])
    lines += ["The corners are read from the limits file and are listed below.", ""]
    lines += list_table([20, 20, 20, 20, 20], ["corner", "process", "VDD (V)", "temperature (°C)", "res and cap"], [
        [name, corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
         f"{corner.get('res', 'nom')} {corner.get('cap', 'nom')}"] for name, corner in corners.items()])
    lines += [
        "ngspice runs once per device and corner in batch mode with one thread. All lengths of a device are "
        "parallel instances on a shared gate source and a shared drain source, and a nested DC sweep covers the "
        "grid. The runs are spread over a worker count that defaults to the number of cores, each worker in its "
        "own run folder.",
        "",
    ]

    lines += section(3, "Columns")
    lines += ["Each table holds the columns below on the grid of VGS, VDS and L.", ""]
    definitions = {
        "id_w":   "drain current per µm of W",
        "gm_id":  "transconductance over drain current",
        "gds_id": "output conductance over drain current",
        "cgg_w":  "gate capacitance per µm of W, BSIM4's cgg plus the overlap capacitances cgso, cgdo and cgbo",
        "ft":     "gm / (2π Cgg)",
    }
    lines += list_table([20, 15, 65], ["column", "unit", "definition"], [
        [column, UNITS[column].replace("um", "µm"), definitions[column]] for column in COLUMNS])
    lines += [
        "BSIM4's cgg as ngspice reports it leaves out the gate overlap capacitances, which are "
        f"{figures['overlap'][0] * 100:.0f} % to {figures['overlap'][1] * 100:.0f} % of Cgg at the points of "
        "section 7. The tables add them, so that Cgg/W matches the gate's AC input capacitance, as the pytest case "
        "test_table_point_against_operating_point checks. "
        "ngspice reports ID, gm and gds of the PMOS devices as positive magnitudes. The instances carry no source "
        "and drain areas, so junction capacitance and leakage are not in the tables.",
        "",
    ]

    lines += section(4, "Cache")
    lines += [
        "The tables are stored under build/gmid as one .npz file per device and corner, with a JSON file that "
        "holds the cache key, its parts, and the size and SHA-256 hash of the .npz file. The JSON file is written "
        "last. The key hashes every file that the deck reads, the sweep of the "
        "device, the corner with all its fields, the deck text and the output of ngspice -v. The files are found "
        "by following .include and .lib from the corner header, with relative names resolved as ngspice resolves "
        "them, and include the kit's spinit. A table is read only when its JSON file names the current key and "
        "its .npz file has the recorded size and hash. Any other table is swept again, and the reason is printed "
        "on stderr with the name of the file. A table that does not read back right after its sweep fails the "
        "load.",
        "",
    ]

    lines += section(5, "Lookups")
    lines += ["The sizer reads the tables through the calls below.", ""]
    lines += list_table([45, 55], ["call", "result"], [
        ["``load_tables(limits_path, cache_dir='build/gmid', workers=None)``",
         "Tables, sweeping every table that is not read from the cache"],
        ["``tables.get(device, corner)``", "Table of one device at one corner"],
        ["``table.lookup(column, vgs, vds, length)``", "interpolated column, scalar or array"],
        ["``table.vgs_at(id_w, vds, length)``", "VGS that gives id_w, the inverse of lookup"],
    ])
    lines += [
        "Every column is interpolated linearly as its logarithm over VGS and VDS. The interpolation is "
        "exact at swept points, follows an exponential ID in weak inversion, and keeps gm/ID, ID/W, Cgg/W and fT "
        "consistent with one another. The length must be one of the swept lengths, for the reason given in "
        "section 7. A point outside the swept range of any axis, or a length that was not swept, raises "
        "OutOfRange and is never extrapolated.",
        "",
    ]

    lines += section(6, "Build time and size")
    lines += [f"The full set was built from an empty cache by {run_text(run, '``')}. The wall times are "
              "listed below.", ""]
    lines += list_table([40, 30, 30], ["workers", "runs", "wall time (s)"], [
        [str(workers), str(figures["tables"]), f"{seconds:.1f}"] for workers, seconds in figures["times"].items()])
    points = figures["points"]
    lines += [
        f"The set holds {figures['tables']} tables of up to {points} grid points each, stored in "
        f"{figures['bytes'] / 1e6:.1f} MB of compressed .npz files. Reading the set from a valid cache takes "
        f"{figures['read_time']:.1f} s, most of it in following and hashing the files of the cache keys.",
        "",
    ]
    if run["cores"] not in figures["times"]:
        lines += [f"No build with all {run['cores']} cores was run for this edition.", ""]

    lines += section(7, "Interpolation accuracy")
    lines += [
        f"Lookups away from the grid were compared with ngspice operating points of the same devices at "
        f"{figures['check_corner']}. The {len(check_points(CHECK_LENGTHS))} points per device lie midway between "
        f"grid voltages (VGS {listed(CHECK_VGS)} V, VDS {listed(CHECK_VDS)} V) at the swept lengths "
        f"{listed(CHECK_LENGTHS)} µm. The largest relative errors are listed below. The errors of gds/ID are "
        "largest at the lower VDS, on the knee between triode and saturation.",
        "",
    ]
    lines += error_table(figures["errors"])
    trial = figures["trial"]
    lines += [
        f"The same points at lengths between the swept ones ({listed(TRIAL_LENGTHS)} µm), interpolated linearly "
        "in log L from the two neighbouring swept lengths, give the errors below. "
        f"ID/W is up to {largest(trial, 'id_w') * 100:.0f} % and gds/ID up to "
        f"{largest(trial, 'gds_id') * 100:.0f} % wrong, because threshold roll-off and the kit's length bins do "
        "not follow a power law in L. The tables therefore accept swept lengths only.",
        "",
    ]
    lines += error_table(trial)

    lines += section(8, "P1 figure")
    lines += [
        f"Finding P1 of the design review rejects a tied-gate complementary inverter because its two gate "
        f"voltages at {P1['current'] * 1e6:g} µA exceed the supply at {P1['corner']}. The tables give the "
        f"figures below at VDS = VSD = {p1['vds']:.2f} V, half of the {vdd:.2f} V supply. The direct column "
        f"comes from a DC sweep of the devices at their drawn widths in 1 mV steps at the same VDS.",
        "",
    ]
    lines += list_table([40, 20, 20, 20], ["quantity", "tables (V)", "direct (V)", "design review (V)"], [
        [f"VGS of {P1['nfet'][0]} W/L = {P1['nfet'][1]:g}/{P1['length']:g}",
         f"{p1['nfet']:.3f}", f"{direct['nfet']:.3f}", f"{P1['review'][0]:.2f}"],
        [f"VSG of {P1['pfet'][0]} W/L = {P1['pfet'][1]:g}/{P1['length']:g}",
         f"{p1['pfet']:.3f}", f"{direct['pfet']:.3f}", f"{P1['review'][1]:.2f}"],
        ["sum", f"{table_sum:.3f}", f"{direct_sum:.3f}", f"{review_sum:.2f}"],
        ["supply at ss_cold", f"{vdd:.2f}", f"{vdd:.2f}", f"{vdd:.2f}"],
        ["sum less supply", f"{table_sum - vdd:+.3f}", f"{direct_sum - vdd:+.3f}", f"{review_sum - vdd:+.2f}"],
    ])
    lines += [
        f"The tables hold a {SWEEP['width']:g} µm finger, and a device of another width is read at the same "
        f"current per µm. This accounts for the {abs(direct['pfet'] - p1['pfet']) * 1e3:.0f} mV between the "
        f"tables and the direct sweep of the {P1['pfet'][1]:g} µm {P1['pfet'][0]}.",
        "",
    ]
    verdict = "exceeds" if table_sum > vdd else "does not exceed"
    lines += [
        f"The sum {verdict} the supply before any cascode or starving device is added.",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gm/ID tables from empty caches and write their datasheet")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "integrator1.limits.toml"))
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "gmid_tables.rst"))
    parser.add_argument("--workers", type=int, nargs="+", default=sorted({2, os.cpu_count()}))
    arguments = parser.parse_args(argv)
    run = run_description(argv)

    folder  = Path(arguments.build) / "gmid-benchmark"
    corners = limits_corners(arguments.limits)
    tables, cache, times = timed_builds(arguments.limits, folder, arguments.workers)
    count, size = table_size(cache)
    start = time.monotonic()
    reread = load_tables(arguments.limits, cache)
    read_time = time.monotonic() - start
    if reread.built:
        raise TableError(f"reading the cache {cache} swept {len(reread.built)} tables again")

    corner = corners[P1["corner"]]
    vds, p1 = p1_from_tables(tables, corner["vdd"])
    direct = p1_direct(corner, vds, folder / "check")
    errors, shares = interpolation_errors(tables, corners["tt"], folder / "check", "swept", CHECK_LENGTHS,
                                          swept_lookup)
    trial, _ = interpolation_errors(tables, corners["tt"], folder / "check", "trial", TRIAL_LENGTHS,
                                    between_lengths)

    points = max(len(table.vgs) * len(table.vds) * len(table.length) for table in tables.tables.values())
    figures = {"run": run, "corners": corners, "times": times, "tables": count, "bytes": size, "points": points,
               "p1": {**p1, "vds": vds}, "p1_direct": direct, "vdd": corner["vdd"],
               "errors": errors, "trial": trial, "check_corner": "tt", "read_time": read_time,
               "overlap": shares}
    Path(arguments.doc).write_text(datasheet(figures))

    # summary
    print(f"run: {run_text(run)}")
    for workers, seconds in times.items():
        print(f"build with {workers} workers: {seconds:.1f} s")
    print(f"tables: {count} files, {size / 1e6:.1f} MB")
    print(f"P1 at {P1['corner']}, VDS {vds:.2f} V: VGS {p1['nfet']:.3f} V + VSG {p1['pfet']:.3f} V = "
          f"{p1['nfet'] + p1['pfet']:.3f} V against {corner['vdd']:.2f} V "
          f"(direct {direct['nfet']:.3f} + {direct['pfet']:.3f} V)")
    for name, found in (("swept lengths", errors), ("between lengths", trial)):
        for device, by_vds in found.items():
            for drain, worst in by_vds.items():
                print(f"interpolation at {name}, {device}, VDS {drain:g} V: "
                      + ", ".join(f"{column} {worst[column] * 100:.2f} %" for column in COLUMNS))
    print(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
