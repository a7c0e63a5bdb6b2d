#!/usr/bin/env python3
"""Input-referred noise of colamp, from the spectra that the noise bench writes."""

import math
import os
import sys

SPECTRA = "noise_spectra.raw"
BAND_HZ = (1e3, 10e6)
DUT = "xdut"

# every source's spectrum must add up to ngspice's own total
TOTAL_TOLERANCE = 1e-3


class SpectraError(Exception):
    pass


def read_raw(path):
    """Vectors of a real ASCII rawfile, by name."""
    try:
        with open(path) as raw:
            lines = raw.read().splitlines()
    except OSError as err:
        raise SpectraError(f"cannot read {path}: {err.strerror}")

    header = {}
    row = 0
    while row < len(lines) and lines[row] != "Variables:":
        key, _, value = lines[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    if header.get("Flags") != "real":
        raise SpectraError(f"{path}: expected a real ASCII rawfile, flags are {header.get('Flags')!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SpectraError(f"{path}: no variable or point count in the header")
    if points < 2:
        raise SpectraError(f"{path}: {points} points, too few to integrate")

    names = []
    for line in lines[row + 1:row + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise SpectraError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    row += 1 + count
    if len(names) != count or row >= len(lines) or lines[row] != "Values:":
        raise SpectraError(f"{path}: variable list does not end in 'Values:'")
    if len(set(names)) != count:
        raise SpectraError(f"{path}: a variable name appears twice")

    # each point is its index followed by one value per variable
    tokens = " ".join(lines[row + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise SpectraError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    columns = [[] for _ in names]
    for point in range(points):
        start = point * (count + 1)
        if tokens[start] != str(point):
            raise SpectraError(f"{path}: point {point} is labelled {tokens[start]!r}")
        for index in range(count):
            text = tokens[start + 1 + index]
            try:
                value = float(text)
            except ValueError:
                raise SpectraError(f"{path}: unreadable value {text!r} in {names[index]}")
            if not math.isfinite(value):
                raise SpectraError(f"{path}: {names[index]} is {text} at point {point}")
            columns[index].append(value)
    return dict(zip(names, columns))


def noise_sources(vectors):
    """Map each elementary noise source to the device it belongs to.

    ngspice names a device's spectrum onoise.DEVICE (BSIM4) or onoise_DEVICE
    (others) and its parts DEVICE.id, DEVICE_thermal and so on. The parts are
    the names that no other name extends.
    """
    names = {name for name in vectors
             if name[:7] in ("onoise.", "onoise_") and name != "onoise_spectrum"}

    def parents(name):
        return [name[:end] for end, char in enumerate(name) if char in "._" and name[:end] in names]

    extended = {parent for name in names for parent in parents(name)}
    sources = {}
    for name in sorted(names - extended):
        device = max(parents(name), key=len, default=name)
        sources[name] = device[7:]
    return sources


def integrate(frequency, density):
    return sum((frequency[k + 1] - frequency[k]) * (density[k] + density[k + 1]) / 2
               for k in range(len(frequency) - 1))


def summarize(path):
    vectors = read_raw(path)
    for name in ("frequency", "column_frequency", "column_gain", "onoise_spectrum"):
        if name not in vectors:
            raise SpectraError(f"{path}: no vector {name}")
    frequency = vectors["frequency"]
    gain = vectors["column_gain"]

    # the grid must be the band, and the transfer run's grid the same
    low, high = BAND_HZ
    if abs(frequency[0] / low - 1) > 1e-6 or abs(frequency[-1] / high - 1) > 1e-6:
        raise SpectraError(f"{path}: sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {low:g} to {high:g} Hz")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise SpectraError(f"{path}: frequency does not rise monotonically")
    if any(abs(c / f - 1) > 1e-9 for f, c in zip(frequency, vectors["column_frequency"])):
        raise SpectraError(f"{path}: the transfer run and the noise run have different grids")
    if min(gain) <= 0:
        raise SpectraError(f"{path}: column_gain is not positive")

    sources = noise_sources(vectors)
    points = range(len(frequency))
    for k in points:
        listed = sum(vectors[name][k] ** 2 for name in sources)
        total = vectors["onoise_spectrum"][k] ** 2
        if abs(listed - total) > TOTAL_TOLERANCE * total:
            raise SpectraError(f"{path}: the sources add up to {listed:.4g} V^2/Hz against "
                               f"{total:.4g} at {frequency[k]:g} Hz")

    # ngspice's own inoise_total integrals are referred to Vpix, so they carry the pixel's
    # roll-off inside the band. We refer each source to the column line point by point instead.
    devices = {}
    for name, device in sources.items():
        density = devices.setdefault(device, [0.0] * len(frequency))
        for k in points:
            density[k] += (vectors[name][k] / gain[k]) ** 2
    power = {device: integrate(frequency, density) for device, density in devices.items()}

    own = {device: value for device, value in power.items() if device.split(".")[1:2] == [DUT]}
    if not own:
        raise SpectraError(f"{path}: no noise source inside {DUT}")
    colamp = sum(own.values())
    pixel = sum(value for device, value in power.items() if device not in own)
    return {
        "in_uv": 1e6 * math.sqrt(colamp),
        "pixel_uv": 1e6 * math.sqrt(pixel),
        "total_uv": 1e6 * math.sqrt(colamp + pixel),
        "largest": sorted(((1e6 * math.sqrt(value), device) for device, value in own.items()),
                          reverse=True)[:5],
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder as an argument or in SIGNOFF_DIR")
        return 1
    try:
        figures = summarize(os.path.join(folder, SPECTRA))
    except SpectraError as err:
        print(f"error: {err}")
        return 1

    for value, device in figures["largest"]:
        print(f"largest colamp source {device}: {value:.2f} uV")
    for name in ("in_uv", "pixel_uv", "total_uv"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
