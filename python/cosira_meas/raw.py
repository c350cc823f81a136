"""ngspice ASCII raw files and the noise contributions that they hold."""

from pathlib import Path

import numpy as np


def read_raw(path):
    """{name: array} of the first plot in an ASCII raw file; complex data as complex arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError as error:
        raise ValueError(f"no file {path}") from error

    header, index = {}, 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} has no raw header") from None
    if points < 1:
        raise ValueError(f"{path} holds no points")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 4 and len(line.split()) < 3:
            raise ValueError(f"{path}: garbled variable line: {line!r}")
        names.append(fields[2] if len(fields) >= 4 else line.split()[1])
    start = index + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise ValueError(f"{path} has no Values section")

    complex_data = "complex" in header.get("Flags", "")
    words = " ".join(lines[start + 1:]).split()
    width = count + 1
    if len(words) != points * width:
        raise ValueError(f"{path}: {len(words)} values where {points} points of {count} variables need {points * width}")

    # each point starts with its index, then one value (re,im when complex) per variable
    table = np.zeros((points, count), complex)
    try:
        for point in range(points):
            row = words[point * width:(point + 1) * width]
            if int(row[0]) != point:
                raise ValueError(f"{path}: point {point} is numbered {row[0]}")
            for column, word in enumerate(row[1:]):
                real, _, imaginary = word.partition(",")
                if bool(imaginary) != complex_data:
                    raise ValueError(f"{path}: {word!r} does not fit the plot's flags")
                table[point, column] = complex(float(real), float(imaginary or 0))
    except ValueError as error:
        raise ValueError(f"{path}: not a number: {error}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    return {name: (table[:, column] if complex_data else table[:, column].real) for column, name in enumerate(names)}


def device_noise(vectors):
    """{device: output noise density} for the whole-device onoise vectors.

    A generator's own vector (onoise_DEVICE_thermal and the like) extends its
    device's name, so only names that extend no other name are kept.
    """
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {name for name in names
               if not any(name != other and name.startswith(other) and name[len(other)] in "_ " for other in names)}
    if not devices:
        raise ValueError("the noise plot names no device: run .noise with a points-per-summary of 1")
    return {name: vectors["onoise_" + name] for name in sorted(devices)}
