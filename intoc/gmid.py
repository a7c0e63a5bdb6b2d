"""gm/ID tables of the kit's core MOSFETs from ngspice sweeps."""

import math
import os
import re
import shutil
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import network, ngspice
from .lookup import FORMAT, GmidError, Table, table_path, tables_folder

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

GENERATOR = "intoc gmid (intoc/gmid.py)"

# what ngspice is asked for at every point of the DC sweeps
VALUES = ("id", "vds", "vth", "gm", "gds", "gmbs",
          "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs",
          "cgso", "cgdo", "cgbo", "capbd", "capbs")

# the kit

def kits():
    """The kits under PDK_ROOT that have the combined sky130 library."""
    if not ngspice.pdk_root().is_dir():
        return []
    return sorted(entry.name for entry in ngspice.pdk_root().iterdir() if (entry / COMBINED).is_file())


def library(kit):
    path = ngspice.pdk_root() / kit / COMBINED
    if not path.is_file():
        found = kits()
        have = (f"{ngspice.pdk_root()} has {', '.join(found)}" if found
                else f"no kit under {ngspice.pdk_root()} has {COMBINED}")
        raise GmidError(f"kit {kit} has no {COMBINED} under {ngspice.pdk_root()}: {have}")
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
    output = ngspice.run(deck(kit, device, corner), run_folder, kept=True)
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
    times nrd and nrs, 6 ohm at W = 10 um for the nfet and 21 ohm for the pfet). The device
    is stamped by network.mosfet between the two inner nodes and reduced to its terminals: the
    conductance is the DC term of the admittance and the capacitance its first-order term in s.
    Only the drain row of the conductance is filled. The junctions' conductance is left out, as
    the drain current leaves out their leakage, because it holds ngspice's gmin of 1 pS, which
    would set gm/gds below VGS = 0.2 V.
    """
    if np.any(raw["vds"] < 0):
        raise GmidError("ngspice reports a device in the reverse mode, which the tables never sweep")
    shape = raw["gm"].shape
    count = int(np.prod(shape))
    value = {name: np.broadcast_to(raw[name], shape).reshape(count) for name in VALUES}
    value.update(gbd=np.zeros(count), gbs=np.zeros(count))
    stamp_conductance, stamp_charge = network.mosfet(value)

    # terminals d, g, s, b, then the inner drain and source
    drain, gate, source, bulk, inner_drain, inner_source = range(6)
    inner = np.array([inner_drain, gate, inner_source, bulk])
    G = np.zeros((count, 6, 6))
    C = np.zeros((count, 6, 6))
    G[:, inner[:, None], inner[None, :]] += stamp_conductance
    C[:, inner[:, None], inner[None, :]] += stamp_charge

    resistance = np.broadcast_to(series.reshape((len(series), 1, 1, 1, 2)), shape + (2,)).reshape(count, 2)
    if np.any(resistance <= 0):
        raise GmidError("the kit's series resistances are not all above zero")
    for outer, inside, entry in ((drain, inner_drain, 1 / resistance[:, 0]),
                                 (source, inner_source, 1 / resistance[:, 1])):
        G[:, outer, outer] += entry
        G[:, inside, inside] += entry
        G[:, outer, inside] -= entry
        G[:, inside, outer] -= entry

    outer, inside = slice(0, 4), slice(4, 6)
    inverse = np.linalg.inv(G[:, inside, inside])
    into = inverse @ G[:, inside, outer]
    back = G[:, outer, inside] @ inverse
    capacitance = (C[:, outer, outer] - C[:, outer, inside] @ into - back @ C[:, inside, outer]
                   + back @ C[:, inside, inside] @ into)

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
    where = tables_folder(folder)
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


