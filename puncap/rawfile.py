# ngspice ASCII raw files

from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """A raw file that cannot be read, with the file name and the reason."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = str(path)
        self.reason = reason


class RawFileMissing(RawFileError, FileNotFoundError):
    """A raw file that does not exist."""


@dataclass
class Plot:
    """One plot of a raw file, with its vectors keyed by the names ngspice wrote."""

    path: str
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def vector(self, name):
        if name not in self.vectors:
            known = ", ".join(self.vectors)
            raise RawFileError(self.path, f"plot '{self.name}' has no vector '{name}' (it has {known})")
        return self.vectors[name]

    def __getitem__(self, name):
        return self.vector(name)


def read_plots(path):
    """Return every plot in an ngspice ASCII raw file, in file order."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except FileNotFoundError:
        raise RawFileMissing(path, "file not found") from None

    # Decode as Latin-1 so that stray bytes surface as unparsable values
    # rather than as a UnicodeDecodeError without a line number.
    lines = data.decode("latin-1").splitlines()
    if not any(line.strip() for line in lines):
        raise RawFileError(path, "file is empty")

    # Check the final newline because a cut inside the last number still parses.
    if not data.endswith(b"\n"):
        raise RawFileError(path, "is truncated, the last line has no newline")

    plots = []
    position = skip_blank(lines, 0)
    while position < len(lines):
        plot, position = read_plot_at(path, lines, position)
        plots.append(plot)
        position = skip_blank(lines, position)
    return plots


def read_plot(path, plotname=None):
    """Return the single plot of a raw file, checking its plot name if one is given."""
    plots = read_plots(path)
    if len(plots) != 1:
        names = ", ".join(f"'{plot.name}'" for plot in plots)
        raise RawFileError(path, f"holds {len(plots)} plots ({names}) where one is expected")

    plot = plots[0]
    if plotname is not None and plot.name != plotname:
        raise RawFileError(path, f"holds plot '{plot.name}' where '{plotname}' is expected")
    return plot


def skip_blank(lines, position):
    while position < len(lines) and not lines[position].strip():
        position += 1
    return position


def read_plot_at(path, lines, position):
    # read header keys up to the variable list
    header = {}
    while True:
        if position >= len(lines):
            raise RawFileError(path, "header ends before 'Variables:'")
        line = lines[position]
        position += 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(path, f"line {position}: expected 'Key: value' in the header, found '{line.strip()}'")
        key = key.strip()
        if key == "Variables":
            break
        header[key] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(path, f"header has no '{key}:' line")

    title = header.get("Title", "")
    plotname = header["Plotname"]
    flags = header["Flags"].split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(path, f"plot '{plotname}' has unknown flags '{header['Flags']}'")

    variable_count = header_count(path, header, "No. Variables")
    point_count = header_count(path, header, "No. Points")
    if variable_count < 1:
        raise RawFileError(path, f"plot '{plotname}' has no variables")
    if point_count < 1:
        raise RawFileError(path, f"plot '{plotname}' has no points")

    # read the variable list
    names = []
    for index in range(variable_count):
        position = skip_blank(lines, position)
        if position >= len(lines) or lines[position].strip() == "Values:":
            raise RawFileError(path, f"plot '{plotname}' lists {index} of {variable_count} variables")
        fields = lines[position].split()
        position += 1
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(path, f"line {position}: expected variable {index}, found '{lines[position - 1].strip()}'")
        if fields[1] in names:
            raise RawFileError(path, f"line {position}: variable '{fields[1]}' is listed twice")
        names.append(fields[1])

    position = skip_blank(lines, position)
    if position >= len(lines):
        raise RawFileError(path, f"plot '{plotname}' ends before 'Values:'")
    if lines[position].strip() == "Binary:":
        raise RawFileError(path, "is a binary raw file, the deck must 'set filetype=ascii' before 'write'")
    if lines[position].strip() != "Values:":
        raise RawFileError(path, f"line {position + 1}: expected 'Values:', found '{lines[position].strip()}'")
    position += 1

    # read the points
    end = position
    while end < len(lines) and not lines[end].startswith("Title:"):
        end += 1
    tokens = [(token, index + 1) for index in range(position, end) for token in lines[index].split()]

    per_point = variable_count + 1
    expected = point_count * per_point
    if len(tokens) < expected:
        point, variable = divmod(len(tokens), per_point)
        if variable == 0:
            reason = f"is truncated, plot '{plotname}' holds {point} of {point_count} points"
        else:
            reason = (f"is truncated, point {point} of plot '{plotname}' is cut "
                      f"after {variable - 1} of {variable_count} values")
        raise RawFileError(path, reason)
    if len(tokens) > expected:
        token, line_number = tokens[expected]
        raise RawFileError(path, f"line {line_number}: '{token}' follows the last of {point_count} points")

    values = np.empty((point_count, variable_count), dtype=complex if is_complex else float)
    for point in range(point_count):
        index_token, line_number = tokens[point * per_point]
        if index_token != str(point):
            raise RawFileError(path, f"line {line_number}: expected point index {point}, found '{index_token}'")
        for variable in range(variable_count):
            token, line_number = tokens[point * per_point + 1 + variable]
            values[point, variable] = parse_value(path, token, line_number, is_complex)

    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    plot = Plot(path=str(path), title=title, name=plotname, complex=is_complex, vectors=vectors)
    return plot, end


def header_count(path, header, key):
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(path, f"'{key}: {header[key]}' is not a whole number") from None


def parse_value(path, token, line_number, is_complex):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        kind = "complex 're,im'" if is_complex else "real"
        raise RawFileError(path, f"line {line_number}: '{token}' is not a {kind} value") from None
