"""gm/ID tables of the kit's core MOSFETs from ngspice sweeps, and their lookup."""

import math
import os
import re
import shutil
import sys
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CORNERS = ("tt", "ss", "ff")
COMBINED = Path("libs.tech") / "combined" / "sky130.lib.spice"

# the sweep
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0)
WIDTH = 10.0
TEMPERATURES = (-40.0, 27.0, 85.0)
DRAIN_VOLTAGES = (0.1, 0.3, 0.6, 0.9, 1.2)
GATE_STEP = 0.01
GATE_TOP = 1.8
NOISE_STEP = 0.02
NOISE_FREQUENCIES = (1e3, 1e6)
SUPPLY = 1.8

# drain and source diffusion 0.29 um long, as the kit's xschem symbols draw them
DIFFUSION = 0.29

FORMAT = 1
GENERATOR = "intoc gmid (intoc/gmid.py)"

QUANTITIES = {
    "vgs": ("V", "gate-source voltage"),
    "id_w": ("A/um", "drain current over the drawn width"),
    "gm_id": ("1/V", "gm/ID"),
    "gm_gds": ("", "intrinsic gain gm/gds"),
    "gmbs_gm": ("", "body transconductance over gm"),
    "cgg_w": ("F/um", "gate capacitance over width"),
    "cgd_w": ("F/um", "gate-drain capacitance over width"),
    "cdd_w": ("F/um", "drain capacitance over width"),
    "ft": ("Hz", "transit frequency gm/(2 pi cgg)"),
    "vth": ("V", "threshold voltage"),
    "sid_1k_w": ("A^2/Hz/um", "drain current noise at 1 kHz over width"),
    "sid_1meg_w": ("A^2/Hz/um", "drain current noise at 1 MHz over width"),
}
NOISE = ("sid_1k_w", "sid_1meg_w")
COLUMNS = tuple(name for name in QUANTITIES if name != "vgs")
LINEAR = ("vgs", "vth", "gmbs_gm", "cgd_w")

# what ngspice is asked for at every point of the DC sweeps
VALUES = ("id", "vds", "vth", "gm", "gds", "gmbs",
          "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs",
          "cgso", "cgdo", "cgbo", "capbd", "capbs")
GRID = ("lengths", "temperatures", "drain_voltages", "gate_voltages", "noise_gate_voltages")
MATCH = 1e-9


class GmidError(ValueError):
    pass


def folder():
    """Where the tables are: $INTOC_GMID, or build/gmid under the current directory."""
    setting = os.environ.get("INTOC_GMID")
    return Path(setting) if setting else Path.cwd() / "build" / "gmid"


def table_path(device, corner, where=None):
    return _folder(where) / f"{device}_{corner}.npz"


def _folder(where):
    return Path(where) if where else folder()


# the kit

def kits():
    """The kits under PDK_ROOT that have the combined sky130 library."""
    if not ngspice.PDK_ROOT.is_dir():
        return []
    return sorted(entry.name for entry in ngspice.PDK_ROOT.iterdir() if (entry / COMBINED).is_file())


def library(kit):
    path = ngspice.PDK_ROOT / kit / COMBINED
    if not path.is_file():
        found = kits()
        have = (f"{ngspice.PDK_ROOT} has {', '.join(found)}" if found
                else f"no kit under {ngspice.PDK_ROOT} has {COMBINED}")
        raise GmidError(f"kit {kit} has no {COMBINED} under {ngspice.PDK_ROOT}: {have}")
    return path


def sections(kit):
    """The corners that the kit's combined library defines."""
    text = library(kit).read_text(errors="replace")
    return re.findall(r"^\.lib\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


def models(kit, corner="tt"):
    """The plain MOSFET subcircuits (no RF, ESD or special cells) that a corner's section brings in."""
    path = library(kit)
    text = path.read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if match is None:
        raise GmidError(f"{path} has no section {corner}")
    names = set()
    seen = set()

    def scan(body, base):
        for include in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)\"?", body, re.MULTILINE | re.IGNORECASE):
            child = (base / include).resolve()
            if child in seen or not child.is_file():
                continue
            seen.add(child)
            content = child.read_text(errors="replace")
            names.update(name.lower() for name in
                         re.findall(r"^\s*\.subckt\s+(\S+)", content, re.MULTILINE | re.IGNORECASE)
                         if re.search(r"__[np]fet_", name.lower()))
            scan(content, child.parent)

    scan(match.group(1), path.parent)
    return sorted(names)


def check_request(kit, devices, corners):
    """Every device and corner asked for, checked against the kit; raises naming what it has."""
    library(kit)
    devices, corners = list(devices), list(corners)
    if not devices or not corners:
        raise GmidError("intoc gmid needs at least one device and one corner")
    for device in devices:
        if device not in DEVICES:
            raise GmidError(f"unknown device {device}: intoc gmid sweeps "
                            + ", ".join(f"{name} ({model})" for name, model in DEVICES.items())
                            + f"; the kit {kit} has the MOSFET models " + ", ".join(models(kit)))
    defined = sections(kit)
    for corner in corners:
        if corner not in defined:
            raise GmidError(f"the kit {kit} has no corner {corner}: its combined library defines "
                            + ", ".join(defined))
    for corner in dict.fromkeys(corners):
        found = models(kit, corner)
        for device in devices:
            if DEVICES[device] not in found:
                raise GmidError(f"the kit {kit} has no {DEVICES[device]} at {corner}: it has "
                                + ", ".join(found))
    return devices, corners


# the ngspice run

def deck(kit, device, corner):
    """One deck a device and corner: an instance a length, each with its own drain source,
    and a control block that loops over temperature, VDS and the noise points."""
    model = DEVICES[device]
    pfet = device == "pfet"
    lines = [f"* {GENERATOR}: {model} at {corner}",
             f".lib {library(kit)} {corner}"]
    area, perimeter = WIDTH * DIFFUSION, 2 * (WIDTH + DIFFUSION)
    geometry = f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    if pfet:
        lines += [f"vdd s 0 dc {SUPPLY}", "vgs s g dc 0 ac 1"]
    else:
        lines += ["vgs g 0 dc 0 ac 1"]
    for index, length in enumerate(LENGTHS):
        # the drain current through each drain source, as a voltage for the noise analysis
        drain = f"vd{index} s d{index}" if pfet else f"vd{index} d{index} 0"
        terminals = f"d{index} g s s" if pfet else f"d{index} g 0 0"
        lines += [f"{drain} dc {DRAIN_VOLTAGES[0]}",
                  f"h{index} n{index} 0 vd{index} 1",
                  f"xm{index} {terminals} {model} w={WIDTH:g} l={length:g} nf=1 {geometry}"]

    saved = [f"@{_inner(index, device)}[{name}]" for index in range(len(LENGTHS)) for name in VALUES]
    commands = ["set appendwrite", "set numdgt=10", "save onoise_spectrum"]
    commands += ["save " + " ".join(saved[start:start + 12]) for start in range(0, len(saved), 12)]
    for temperature_index, temperature in enumerate(TEMPERATURES):
        commands.append(f"option temp={temperature:g}")
        for drain_index, drain_voltage in enumerate(DRAIN_VOLTAGES):
            commands += [f"alter vd{index} dc={drain_voltage:g}" for index in range(len(LENGTHS))]
            commands += [f"dc vgs 0 {GATE_TOP:g} {GATE_STEP:g}", f"write dc_{temperature_index}_{drain_index}.raw"]
            if temperature_index == 0 and drain_index == 0:
                for index in range(len(LENGTHS)):
                    inner = _inner(index, device)
                    commands += [f"echo intoc_series {index}", f"print @{inner}[nrd] @{inner}[nrs]",
                                 f"showmod {inner} : rsh"]
            commands.append("destroy all")
            for gate in noise_gate_voltages():
                commands.append(f"alter vgs dc={gate:.4g}")
                for index in range(len(LENGTHS)):
                    commands += [f"noise v(n{index}) vgs lin {len(NOISE_FREQUENCIES)} "
                                 f"{NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}",
                                 "setplot noise1", "wrdata noise.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines) + "\n" + ngspice.control(*commands)


def gate_voltages():
    return np.round(np.arange(round(GATE_TOP / GATE_STEP) + 1) * GATE_STEP, 10)


def noise_gate_voltages():
    return np.round(np.arange(round(GATE_TOP / NOISE_STEP) + 1) * NOISE_STEP, 10)


def _inner(index, device):
    return f"m.xm{index}.m{DEVICES[device]}"


def sweep(kit, device, corner, run_folder):
    """Run the deck for one device and corner; return the table's arrays."""
    run_folder = Path(run_folder)
    if run_folder.exists():
        shutil.rmtree(run_folder)
    output = ngspice.run(deck(kit, device, corner), run_folder)
    series = _series_resistances(output, run_folder)
    shape = (len(LENGTHS), len(TEMPERATURES), len(DRAIN_VOLTAGES))
    raw = {name: np.empty(shape + (len(gate_voltages()),)) for name in VALUES}
    for temperature_index in range(len(TEMPERATURES)):
        for drain_index in range(len(DRAIN_VOLTAGES)):
            path = run_folder / f"dc_{temperature_index}_{drain_index}.raw"
            vectors = read_raw(path)
            sweep_values = vectors.get("v-sweep")
            if sweep_values is None or not np.allclose(sweep_values, gate_voltages(), atol=1e-9):
                raise GmidError(f"{path} does not hold the gate sweep 0 to {GATE_TOP} V in {GATE_STEP} V steps")
            for index in range(len(LENGTHS)):
                for name in VALUES:
                    key = f"@{_inner(index, device)}[{name}]"
                    if key not in vectors:
                        raise GmidError(f"{path} has no vector {key}")
                    raw[name][index, temperature_index, drain_index] = vectors[key]
    noise = read_noise(run_folder / "noise.txt", shape + (len(noise_gate_voltages()),))
    arrays = columns(raw, noise, series)
    arrays.update(lengths=np.array(LENGTHS), temperatures=np.array(TEMPERATURES),
                  drain_voltages=np.array(DRAIN_VOLTAGES), gate_voltages=gate_voltages(),
                  noise_gate_voltages=noise_gate_voltages(), width=np.array(WIDTH),
                  series_resistance=series, format=np.array(FORMAT), kit=np.array(kit),
                  device=np.array(device), model=np.array(DEVICES[device]), corner=np.array(corner),
                  generator=np.array(GENERATOR))
    return arrays


def columns(raw, noise, series):
    """The table's columns from ngspice's instance values at every point."""
    conductance, capacitance = terminal(raw, series)
    drain, gate, bulk = 0, 1, 3
    gm = conductance[..., drain, gate]
    current = np.abs(raw["id"])
    return {
        "id_w": current / WIDTH,
        "gm_id": gm / current,
        "gm_gds": gm / conductance[..., drain, drain],
        "gmbs_gm": conductance[..., drain, bulk] / gm,
        "cgg_w": capacitance[..., gate, gate] / WIDTH,
        "cgd_w": -capacitance[..., gate, drain] / WIDTH,
        "cdd_w": capacitance[..., drain, drain] / WIDTH,
        "ft": gm / (2 * math.pi * capacitance[..., gate, gate]),
        "vth": np.abs(raw["vth"]),
        "sid_1k_w": noise[..., 0] ** 2 / WIDTH,
        "sid_1meg_w": noise[..., 1] ** 2 / WIDTH,
    }


def terminal(raw, series):
    """Low-frequency admittance at the terminals d, g, s, b: the conductance and capacitance matrices.

    ngspice reports the channel's gm, gds and gmbs between the kit's series resistors (rsh
    times nrd and nrs, 6 ohm at W = 10 um for the nfet and 21 ohm for the pfet), and the
    intrinsic capacitances as charge derivatives without the overlap and junction terms. The
    device is stamped as intoc's network stamps it, with the two inner nodes, and reduced
    to its terminals: the conductance is the DC term of the admittance and the capacitance
    its first-order term in s. Only the drain row of the conductance is filled.
    The junctions' conductance is left out, as the drain current leaves out their leakage;
    it holds ngspice's gmin of 1 pS, which would set gm/gds below VGS = 0.2 V.
    """
    if np.any(raw["vds"] < 0):
        raise GmidError("ngspice reports a device in the reverse mode, which the tables never sweep")
    shape = raw["gm"].shape
    count = int(np.prod(shape))
    value = {name: np.broadcast_to(raw[name], shape).reshape(count) for name in VALUES}
    G = np.zeros((count, 6, 6))
    C = np.zeros((count, 6, 6))
    # terminals d, g, s, b, then the inner drain and source
    drain, gate, source, bulk, inner_drain, inner_source = range(6)
    channel = (gate, inner_drain, inner_source, bulk)

    intrinsic = np.zeros((count, 4, 4))
    intrinsic[:, 0, :3] = np.stack([value["cgg"], value["cgd"], value["cgs"]], axis=1)
    intrinsic[:, 1, :3] = np.stack([value["cdg"], value["cdd"], value["cds"]], axis=1)
    intrinsic[:, 3, :3] = np.stack([value["cbg"], value["cbd"], value["cbs"]], axis=1)
    intrinsic[:, 2, :3] = -(intrinsic[:, 0, :3] + intrinsic[:, 1, :3] + intrinsic[:, 3, :3])
    intrinsic[:, :, 3] = -intrinsic[:, :, :3].sum(axis=2)
    for i, row in enumerate(channel):
        for j, column in enumerate(channel):
            C[:, row, column] += intrinsic[:, i, j]

    transconductance = {gate: value["gm"], inner_drain: value["gds"], bulk: value["gmbs"],
                        inner_source: -(value["gm"] + value["gds"] + value["gmbs"])}
    for column, entry in transconductance.items():
        G[:, inner_drain, column] += entry
        G[:, inner_source, column] -= entry

    def branch(matrix, first, second, entry):
        matrix[:, first, first] += entry
        matrix[:, second, second] += entry
        matrix[:, first, second] -= entry
        matrix[:, second, first] -= entry

    for first, second, name in ((gate, inner_source, "cgso"), (gate, inner_drain, "cgdo"),
                                (gate, bulk, "cgbo"), (inner_drain, bulk, "capbd"),
                                (inner_source, bulk, "capbs")):
        branch(C, first, second, value[name])
    resistance = np.broadcast_to(series.reshape((len(series), 1, 1, 1, 2)), shape + (2,)).reshape(count, 2)
    if np.any(resistance <= 0):
        raise GmidError("the kit's series resistances are not all above zero")
    branch(G, drain, inner_drain, 1 / resistance[:, 0])
    branch(G, source, inner_source, 1 / resistance[:, 1])

    outer, inner = slice(0, 4), slice(4, 6)
    inverse = np.linalg.inv(G[:, inner, inner])
    into = inverse @ G[:, inner, outer]
    back = G[:, outer, inner] @ inverse
    capacitance = (C[:, outer, outer] - C[:, outer, inner] @ into - back @ C[:, inner, outer]
                   + back @ C[:, inner, inner] @ into)

    # the DC term in closed form: reduced numerically, a gds of 1e-18 S is lost beside 1/Rd
    drain_resistance, source_resistance = resistance[:, 0], resistance[:, 1]
    degeneration = (1 + (value["gm"] + value["gds"] + value["gmbs"]) * source_resistance
                    + value["gds"] * drain_resistance)
    conductance = np.zeros((count, 4, 4))
    conductance[:, drain, gate] = value["gm"] / degeneration
    conductance[:, drain, drain] = value["gds"] / degeneration
    conductance[:, drain, bulk] = value["gmbs"] / degeneration
    conductance[:, drain, source] = -conductance[:, drain, :].sum(axis=1)
    conductance[:, source] = -conductance[:, drain]
    return conductance.reshape(shape + (4, 4)), capacitance.reshape(shape + (4, 4))


def _series_resistances(output, run_folder):
    """Drain and source series resistance of each instance, rsh times nrd and nrs."""
    values = {}
    index = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "intoc_series":
            index = int(words[1])
            values[index] = {}
        elif index is not None and len(words) == 2 and words[0] == "rsh":
            values[index]["rsh"] = float(words[1])
        elif index is not None and len(words) == 3 and words[1] == "=":
            for name in ("nrd", "nrs"):
                if words[0].endswith(f"[{name}]"):
                    values[index][name] = float(words[2])
    series = np.empty((len(LENGTHS), 2))
    for index in range(len(LENGTHS)):
        found = values.get(index, {})
        if set(found) != {"rsh", "nrd", "nrs"}:
            raise GmidError(f"ngspice in {run_folder} printed no sheet resistance and squares for xm{index}")
        series[index] = found["rsh"] * found["nrd"], found["rsh"] * found["nrs"]
    return series


def read_raw(path):
    """The real vectors of an ngspice binary raw file, by name, with i() and v() taken off."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise GmidError(f"ngspice wrote no {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = header.index("Variables:")
        names = [header[start + 1 + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise GmidError(f"{path} has no readable header") from None
    if fields.get("Flags") != "real":
        raise GmidError(f"{path} holds {fields.get('Flags')} data, not real")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise GmidError(f"{path} holds {len(body)} bytes where {count} vectors of {points} points "
                        f"take {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        if re.fullmatch(r"[iv]\(.*\)", name):
            name = name[2:-1]
        vectors[name] = values[:, index].copy()
    return vectors


def read_noise(path, shape):
    """The drain noise from the appended wrdata file, one row a frequency, in the deck's order."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise GmidError(f"cannot read the noise of {path}: {error}") from None
    count = int(np.prod(shape)) * len(NOISE_FREQUENCIES)
    if rows.shape != (count, 2):
        raise GmidError(f"{path} holds {rows.shape[0]} noise rows of {rows.shape[1]} columns, "
                        f"where {count} rows of 2 were expected")
    frequencies = rows[:, 0].reshape(-1, len(NOISE_FREQUENCIES))
    if not np.allclose(frequencies, NOISE_FREQUENCIES, rtol=1e-6):
        raise GmidError(f"{path} holds noise at other frequencies than {NOISE_FREQUENCIES}")
    # written temperature, VDS, gate voltage, length
    ordered = rows[:, 1].reshape(shape[1], shape[2], shape[3], shape[0], len(NOISE_FREQUENCIES))
    return ordered.transpose(3, 0, 1, 2, 4)


def build(kit="sky130A", devices=tuple(DEVICES), corners=CORNERS, folder=None, jobs=None, progress=None):
    """Sweep each device at each corner, one ngspice process each, and write the tables.

    progress, if given, is called with the path and the seconds of each table as it is written.
    """
    devices, corners = check_request(kit, devices, corners)
    if jobs is None:
        jobs = len(os.sched_getaffinity(0))
    if jobs < 1:
        raise GmidError(f"--jobs {jobs} must be at least 1")
    where = _folder(folder)
    where.mkdir(parents=True, exist_ok=True)
    tasks = [(device, corner) for corner in dict.fromkeys(corners) for device in dict.fromkeys(devices)]

    def one(task):
        device, corner = task
        started = time.monotonic()
        run_folder = where / "runs" / f"{device}_{corner}"
        arrays = sweep(kit, device, corner, run_folder)
        table = Table(arrays, f"{device} {corner}")
        path = table_path(device, corner, where)
        partial = path.with_name(f".{path.stem}.partial.npz")
        try:
            write(partial, table.arrays)
            os.replace(partial, path)
        finally:
            partial.unlink(missing_ok=True)
        shutil.rmtree(run_folder)
        if progress:
            progress(path, time.monotonic() - started)
        return path

    with ThreadPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        paths = list(pool.map(one, tasks))
    runs = where / "runs"
    if runs.is_dir() and not any(runs.iterdir()):
        runs.rmdir()
    return paths


def write(path, arrays):
    """An .npz that np.load reads, with every member dated 1980 so that a rebuild gives the same bytes."""
    with zipfile.ZipFile(path, "w", zipfile.ZIP_DEFLATED) as archive:
        for name, value in arrays.items():
            member = zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0))
            member.compress_type = zipfile.ZIP_DEFLATED
            with archive.open(member, "w", force_zip64=True) as handle:
                np.lib.format.write_array(handle, np.asanyarray(value), allow_pickle=False)


# the tables

def load(device, corner, folder=None):
    """The table of a device at a corner, as `intoc gmid` wrote it."""
    path = table_path(device, corner, folder)
    if not path.is_file():
        raise GmidError(f"no gm/ID table {path}: build it with `intoc gmid` (make gmid)")
    try:
        with np.load(path, allow_pickle=False) as content:
            arrays = {name: content[name] for name in content.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise GmidError(f"{path} is not a readable gm/ID table ({error}); rebuild it with `intoc gmid`") from None
    table = Table(arrays, str(path))
    if (table.device, table.corner) != (device, corner):
        raise GmidError(f"{path} holds {table.device} at {table.corner}, not {device} at {corner}; "
                        "rebuild it with `intoc gmid`")
    return table


class Table:
    """One device at one corner: every column on the grid of length, temperature, VDS and VGS.

    Along VGS a row is held as a function of u = ln(ID/W · L). VGS(u) is a cubic Hermite
    with the exact slope 1/(gm/ID), ln(ID/W) is u − ln L, and every other column is a cubic
    Hermite in u (logarithmic where the column is positive). Between grid lengths the rows
    are blended at equal u, linear in ln L, and between grid VDS linear in VDS.
    """

    def __init__(self, arrays, name="table"):
        self.name = name
        missing = [key for key in (*GRID, *COLUMNS, "format", "device", "corner", "model", "kit")
                   if key not in arrays]
        if missing:
            raise GmidError(f"{name} lacks {', '.join(missing)}; rebuild it with `intoc gmid`")
        if int(arrays["format"]) != FORMAT:
            raise GmidError(f"{name} is format {int(arrays['format'])}, not {FORMAT}; rebuild it with `intoc gmid`")
        self.arrays = dict(arrays)
        self.device, self.corner = str(arrays["device"]), str(arrays["corner"])
        self.model, self.kit = str(arrays["model"]), str(arrays["kit"])
        self.lengths = np.asarray(arrays["lengths"], dtype=float)
        self.temperatures = np.asarray(arrays["temperatures"], dtype=float)
        self.drain_voltages = np.asarray(arrays["drain_voltages"], dtype=float)
        self.gate_voltages = np.asarray(arrays["gate_voltages"], dtype=float)
        self.noise_gate_voltages = np.asarray(arrays["noise_gate_voltages"], dtype=float)
        for key in GRID:
            grid = np.asarray(arrays[key], dtype=float)
            if grid.ndim != 1 or grid.size < 1 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
                raise GmidError(f"{name}: the grid {key} is not a rising list of numbers")
        shape = (len(self.lengths), len(self.temperatures), len(self.drain_voltages))
        self.noise_index = np.searchsorted(self.gate_voltages, self.noise_gate_voltages)
        if (np.any(self.noise_index >= len(self.gate_voltages))
                or not np.allclose(self.gate_voltages[np.minimum(self.noise_index, len(self.gate_voltages) - 1)],
                                   self.noise_gate_voltages, atol=1e-9)
                or self.noise_gate_voltages[0] != self.gate_voltages[0]
                or self.noise_gate_voltages[-1] != self.gate_voltages[-1]):
            raise GmidError(f"{name}: the noise gate voltages are not points of the gate sweep, end to end")
        for key in COLUMNS:
            grid = self.noise_gate_voltages if key in NOISE else self.gate_voltages
            values = np.asarray(arrays[key], dtype=float)
            if values.shape != shape + (len(grid),):
                raise GmidError(f"{name}: {key} has the shape {values.shape}, not {shape + (len(grid),)}")
            if not np.all(np.isfinite(values)):
                raise GmidError(f"{name}: {key} holds NaN or infinite values")
            if key not in LINEAR and np.any(values <= 0):
                raise GmidError(f"{name}: {key} holds values at or below zero")
        levels = np.log(np.asarray(arrays["id_w"]) * self.lengths[:, None, None, None])
        if np.any(np.diff(levels, axis=-1) <= 0):
            raise GmidError(f"{name}: ID does not rise with VGS on every row")
        self._rows = {}
        self._ranges = {}

    # public lookups

    def at_vgs(self, quantity, vgs, length, vds=0.6, temp=27):
        """A quantity at a gate voltage."""
        self._check_quantity(quantity)
        blend = self._blend(length, vds, temp)
        low, high = _domain(blend)
        bottom, top = _value(blend, "vgs", low), _value(blend, "vgs", high)
        if not bottom - MATCH <= vgs <= top + MATCH:
            raise GmidError(f"VGS {vgs:g} V is outside the {bottom:.4g} to {top:.4g} V that the "
                            f"{self.device} table at {self.corner} holds at {_where(length, vds, temp)}")
        vgs = min(max(vgs, bottom), top)
        level = _solve(lambda u: _value(blend, "vgs", u), vgs, low, high)
        return _value(blend, quantity, level)

    def lookup(self, quantity, gm_id, length, vds=0.6, temp=27):
        """A quantity where gm/ID equals gm_id, on the strong-inversion side of the gm/ID peak.

        Where gm/ID has a bump on that side (the pfet in moderate inversion), the crossing
        at the highest VGS is taken.
        """
        self._check_quantity(quantity)
        blend = self._blend(length, vds, temp)
        least, greatest, samples, values = self._range(blend, length, vds, temp)
        if not least <= gm_id <= greatest:
            raise GmidError(f"gm/ID {gm_id:g} /V is outside the {least:.5g} to {greatest:.5g} /V that the "
                            f"{self.device} table at {self.corner} holds at {_where(length, vds, temp)}")
        above = int(np.flatnonzero(values >= gm_id)[-1])
        if above == len(samples) - 1:
            level = samples[-1]
        else:
            level = _solve(lambda u: -_value(blend, "gm_id", u), -gm_id, samples[above], samples[above + 1])
        return _value(blend, quantity, level)

    def range(self, length, vds=0.6, temp=27):
        """The least and the greatest gm/ID on the strong-inversion side at a length, VDS and temperature."""
        least, greatest, _, _ = self._range(self._blend(length, vds, temp), length, vds, temp)
        return least, greatest

    # internals

    def _check_quantity(self, quantity):
        if quantity not in QUANTITIES:
            raise GmidError(f"unknown quantity {quantity}: the tables hold {', '.join(QUANTITIES)}")

    def _range(self, blend, length, vds, temp):
        """The least and greatest gm/ID, and gm/ID sampled at every knot from the peak up."""
        key = tuple((weight, row.key) for weight, row in blend)
        if key not in self._ranges:
            low, high = _domain(blend)
            samples = np.concatenate([[low, high]] + [row.knots for _, row in blend])
            samples = np.unique(samples[(samples >= low) & (samples <= high)])
            values = _value(blend, "gm_id", samples)
            index = int(np.argmax(values))
            peak = _peak(lambda u: _value(blend, "gm_id", u), samples[max(index - 1, 0)],
                         samples[min(index + 1, len(samples) - 1)], samples[index])
            samples = np.unique(np.concatenate([[peak], samples[samples > peak]]))
            values = _value(blend, "gm_id", samples)
            least, greatest = float(values[-1]), float(values[0])
            if not least < greatest:
                raise GmidError(f"the {self.device} table at {self.corner} has no strong-inversion side "
                                f"at {_where(length, vds, temp)}")
            self._ranges[key] = (least, greatest, samples, values)
        return self._ranges[key]

    def _blend(self, length, vds, temp):
        """The grid rows and their weights that make up a length, VDS and temperature."""
        length_weights = _weights(np.log(self.lengths), math.log(length) if length > 0 else -math.inf,
                                  f"L {length:g} um", f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")
        drain_weights = _weights(self.drain_voltages, vds, f"VDS {vds:g} V",
                                 f"{self.drain_voltages[0]:g} to {self.drain_voltages[-1]:g} V")
        matches = np.flatnonzero(np.abs(self.temperatures - temp) <= MATCH)
        if len(matches) != 1:
            raise GmidError(f"{temp:g} C is not a temperature of the tables: they hold "
                            + ", ".join(f"{value:g}" for value in self.temperatures) + " C")
        temperature = int(matches[0])
        return [(length_weight * drain_weight, self._row(length_index, temperature, drain_index))
                for length_index, length_weight in length_weights
                for drain_index, drain_weight in drain_weights]

    def _row(self, length_index, temperature_index, drain_index):
        key = (length_index, temperature_index, drain_index)
        if key not in self._rows:
            self._rows[key] = _Row(self, key)
        return self._rows[key]


class _Row:
    """One grid row as cubic Hermite pieces in u = ln(ID/W · L)."""

    def __init__(self, table, key):
        self.key = key
        length = table.lengths[key[0]]
        column = {name: np.asarray(table.arrays[name][key], dtype=float) for name in COLUMNS}
        self.knots = np.log(column["id_w"] * length)
        noise_knots = self.knots[table.noise_index]
        self.pieces = {
            "vgs": (self.knots, table.gate_voltages, 1 / column["gm_id"], False),
            "id_w": (self.knots, self.knots - math.log(length), np.ones_like(self.knots), True),
        }
        for name in COLUMNS:
            if name == "id_w":
                continue
            knots = noise_knots if name in NOISE else self.knots
            logarithmic = name not in LINEAR
            values = np.log(column[name]) if logarithmic else column[name]
            self.pieces[name] = (knots, values, np.gradient(values, knots, edge_order=2), logarithmic)

    def value(self, name, u):
        knots, values, slopes, _ = self.pieces[name]
        return _hermite(u, knots, values, slopes)


def _hermite(x, knots, values, slopes):
    x = np.asarray(x, dtype=float)
    index = np.clip(np.searchsorted(knots, x, side="right") - 1, 0, len(knots) - 2)
    step = knots[index + 1] - knots[index]
    t = (x - knots[index]) / step
    return ((1 + 2 * t) * (1 - t) ** 2 * values[index] + t * (1 - t) ** 2 * step * slopes[index]
            + t * t * (3 - 2 * t) * values[index + 1] + t * t * (t - 1) * step * slopes[index + 1])


def _value(blend, name, u):
    total = sum(weight * row.value(name, u) for weight, row in blend)
    logarithmic = blend[0][1].pieces[name][3]
    result = np.exp(total) if logarithmic else total
    return float(result) if np.ndim(result) == 0 else result


def _domain(blend):
    return max(row.knots[0] for _, row in blend), min(row.knots[-1] for _, row in blend)


def _weights(grid, value, name, span):
    """Grid indices and weights of a value, linear between neighbours; outside the grid raises."""
    if not (grid[0] - MATCH <= value <= grid[-1] + MATCH):
        raise GmidError(f"{name} is outside the {span} of the tables")
    nearest = int(np.argmin(np.abs(grid - value)))
    if abs(grid[nearest] - value) <= MATCH:
        return [(nearest, 1.0)]
    upper = int(np.searchsorted(grid, value))
    fraction = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return [(upper - 1, 1 - fraction), (upper, fraction)]


def _solve(function, target, low, high):
    """The u in [low, high] where a rising function reaches target (Illinois regula falsi)."""
    f_low, f_high = function(low) - target, function(high) - target
    if f_low >= 0:
        return low
    if f_high <= 0:
        return high
    side = 0
    for _ in range(200):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < middle < high:
            middle = 0.5 * (low + high)
        f_middle = function(middle) - target
        if f_middle == 0 or high - low <= 1e-14 * max(1.0, abs(middle)):
            return middle
        if f_middle < 0:
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
    return 0.5 * (low + high)


def _peak(function, low, high, start):
    """The u of the largest value of a function on [low, high], by golden section from a sampled start."""
    ratio = (math.sqrt(5) - 1) / 2
    best, best_value = start, function(start)
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    f_c, f_d = function(c), function(d)
    for _ in range(80):
        if f_c >= f_d:
            b, d, f_d = d, c, f_c
            c = b - ratio * (b - a)
            f_c = function(c)
        else:
            a, c, f_c = c, d, f_d
            d = a + ratio * (b - a)
            f_d = function(d)
        if b - a <= 1e-13:
            break
    for candidate, value in ((c, f_c), (d, f_d)):
        if value > best_value:
            best, best_value = candidate, value
    return best


def _where(length, vds, temp):
    return f"L = {length:g} um, VDS = {vds:g} V, {temp:g} C"


# the command line

def add_arguments(parser):
    parser.add_argument("--kit", default="sky130A", help="the kit under PDK_ROOT (sky130A)")
    parser.add_argument("--device", nargs="+", default=list(DEVICES), help="nfet, pfet or both")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), help="corners (tt ss ff)")
    parser.add_argument("--folder", help="where the tables go (default $INTOC_GMID or build/gmid)")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default: the usable cores)")
    parser.add_argument("--lookup", nargs=2, metavar=("DEVICE", "CORNER"),
                        help="print every quantity at one point of a table instead of building")
    parser.add_argument("--length", type=float, help="L in um, with --lookup")
    parser.add_argument("--gm-id", type=float, help="gm/ID in 1/V, with --lookup")
    parser.add_argument("--vgs", type=float, help="VGS in V, with --lookup, in place of --gm-id")
    parser.add_argument("--vds", type=float, default=0.6, help="VDS in V, with --lookup (0.6)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C, with --lookup (27)")


def command(arguments):
    """0 when the tables are built or the point is printed, 2 on an error."""
    try:
        if arguments.lookup:
            sys.stdout.write(point_text(arguments))
            return 0
        started = time.monotonic()

        def progress(path, seconds):
            table = load(*path.stem.split("_", 1), path.parent)
            if path.is_relative_to(Path.cwd()):
                path = path.relative_to(Path.cwd())
            print(f"{path}  {table.model} at {table.corner}: {len(table.lengths)} lengths, "
                  f"{len(table.temperatures)} temperatures, {len(table.drain_voltages)} VDS, "
                  f"{len(table.gate_voltages)} VGS, {seconds:.1f} s", flush=True)

        paths = build(arguments.kit, arguments.device, arguments.corner, arguments.folder,
                      arguments.jobs, progress)
        print(f"{len(paths)} tables in {time.monotonic() - started:.1f} s")
        return 0
    except (GmidError, ngspice.NgspiceError, OSError) as error:
        print(f"intoc: error: {error}", file=sys.stderr)
        return 2


def point_text(arguments):
    device, corner = arguments.lookup
    if device not in DEVICES:
        raise GmidError(f"unknown device {device}: the tables are of {', '.join(DEVICES)}")
    if arguments.length is None or (arguments.gm_id is None) == (arguments.vgs is None):
        raise GmidError("--lookup needs --length and one of --gm-id and --vgs")
    table = load(device, corner, arguments.folder)
    where = dict(length=arguments.length, vds=arguments.vds, temp=arguments.temp)
    if arguments.gm_id is not None:
        values = {name: table.lookup(name, arguments.gm_id, **where) for name in QUANTITIES}
        heading = f"gm/ID {arguments.gm_id:g} /V"
    else:
        values = {name: table.at_vgs(name, arguments.vgs, **where) for name in QUANTITIES}
        heading = f"VGS {arguments.vgs:g} V"
    least, greatest = table.range(**where)
    lines = [f"{table.model} at {corner}, {heading}, {_where(**where)} "
             f"(gm/ID {least:.4g} to {greatest:.4g} /V)", ""]
    for name, value in values.items():
        unit, meaning = QUANTITIES[name]
        lines.append(f"{name:<11} {value:>12.5g} {unit:<10} {meaning}")
    return "\n".join(lines) + "\n"
