"""Reader for the raw files that ngspice writes, binary and ASCII."""

import re
from pathlib import Path

import numpy as np

REQUIRED = ("title", "date", "plotname", "flags", "no. variables", "no. points")
KNOWN = REQUIRED + ("command", "option")
SCALES = ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep", "res-sweep")
BRANCH = re.compile(r"^(.+)#branch$")


class RawError(ValueError):
    pass


def canonical(name):
    """The form ngspice 45 writes: v(node) for a voltage, i(source) for a current, lower case."""
    key = "".join(name.split()).lower()
    branch = BRANCH.match(key)
    if branch:
        return f"i({branch[1]})"
    if "(" not in key and not key.startswith("@") and key not in SCALES:
        return f"v({key})"
    return key


class Plot:
    def __init__(self, path, header, names, kinds, vectors):
        self.path = path
        self.title = header["title"]
        self.date = header["date"]
        self.plotname = header["plotname"]
        self.flags = header["flags"]
        self.names = names
        self.kinds = kinds
        self._vectors = {canonical(name): vector for name, vector in zip(names, vectors)}
        self.points = len(vectors[0])

    def _key(self, name):
        key = canonical(name)
        # ngspice writes a device's saved current, @name[current], as i(@name[current])
        if key not in self._vectors and key.startswith("@") and f"i({key})" in self._vectors:
            return f"i({key})"
        return key

    def __contains__(self, name):
        return self._key(name) in self._vectors

    def __getitem__(self, name):
        key = self._key(name)
        if key not in self._vectors:
            raise RawError(f"{self.path}: no vector {name} in plot '{self.plotname}' "
                           f"(it holds {', '.join(self.names)})")
        return self._vectors[key]

    @property
    def scale(self):
        return self._vectors[canonical(self.names[0])]


def read(path, plotname=None):
    """The plot of a raw file (the one named plotname if the file holds several)."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file not found")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _plot(path, data, offset)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r", b" ", b"\t"):
            offset += 1
        if offset < len(data) and not data.startswith(b"Title:", offset):
            raise RawError(f"{path}: {len(data) - offset} bytes follow the {plot.points} points of "
                           f"plot '{plot.plotname}'")
    if not plots:
        raise RawError(f"{path}: empty raw file")
    if plotname is None:
        if len(plots) > 1:
            raise RawError(f"{path}: holds {len(plots)} plots ({', '.join(p.plotname for p in plots)}); name one")
        return plots[0]
    chosen = [plot for plot in plots if plot.plotname.lower() == plotname.lower()]
    if len(chosen) != 1:
        raise RawError(f"{path}: {len(chosen)} plots named '{plotname}' "
                       f"(it holds {', '.join(p.plotname for p in plots)})")
    return chosen[0]


def _line(path, data, offset):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{path}: header ends without Binary: or Values:")
    try:
        text = data[offset:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header line at byte {offset} is not text") from None
    return text, end + 1


def _count(path, header, key):
    text = header[key].strip()
    if not text.isdigit():
        raise RawError(f"{path}: '{key}' is '{text}', not a count")
    return int(text)


def _plot(path, data, offset):
    # HEADER
    header = {}
    while True:
        text, offset = _line(path, data, offset)
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: garbled header line '{text}'")
        if key == "variables":
            break
        if key not in KNOWN:
            raise RawError(f"{path}: unknown header line '{text}'")
        if key in header:
            raise RawError(f"{path}: '{key}' given twice in one plot")
        header[key] = value.strip()
    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawError(f"{path}: header has no {', '.join(missing)}")
    flags = header["flags"].lower().split()
    complex_data = "complex" in flags
    if complex_data == ("real" in flags) or set(flags) - {"real", "complex", "padded", "unpadded"}:
        raise RawError(f"{path}: flags '{header['flags']}' are neither real nor complex")
    count = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if count < 1:
        raise RawError(f"{path}: no variables")

    # VARIABLES
    names, kinds = [], []
    for index in range(count):
        text, offset = _line(path, data, offset)
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: variable {index} is garbled ('{text.strip()}')")
        names.append(words[1])
        kinds.append(words[2])
    keys = [canonical(name) for name in names]
    if len(set(keys)) != len(keys):
        raise RawError(f"{path}: a variable name is given twice")
    text, offset = _line(path, data, offset)
    mode = text.strip().lower()
    if mode not in ("binary:", "values:"):
        raise RawError(f"{path}: '{text.strip()}' where Binary: or Values: belongs")

    # DATA
    if mode == "binary:":
        width = 16 if complex_data else 8
        size = points * count * width
        if len(data) - offset < size:
            raise RawError(f"{path}: truncated data, {len(data) - offset} bytes for {points} points of "
                           f"{count} variables ({size} bytes)")
        values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=offset).reshape(points, -1)
        offset += size
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        return Plot(path, header, names, kinds, [values[:, j].copy() for j in range(count)]), offset
    return _ascii(path, header, names, kinds, data, offset, points, complex_data)


def _number(path, word, point, complex_data):
    try:
        if complex_data:
            real, comma, imaginary = word.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawError(f"{path}: point {point} has the garbled value '{word}'") from None


def _ascii(path, header, names, kinds, data, offset, points, complex_data):
    # Another plot may follow, so only the text up to its Title: line is ours.
    following = re.compile(rb"^Title:", re.M).search(data, offset)
    end = following.start() if following else len(data)
    try:
        words = data[offset:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{path}: values are not text") from None
    count = len(names)
    if len(words) < points * (count + 1):
        raise RawError(f"{path}: truncated data, {len(words)} words for {points} points of {count} variables")
    if len(words) > points * (count + 1):
        raise RawError(f"{path}: more values than the {points} points of the header")
    values = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered '{row[0]}'")
        values[point] = [_number(path, word, point, complex_data) for word in row[1:]]
    return Plot(path, header, names, kinds, [values[:, j].copy() for j in range(count)]), end
