from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REAL = np.dtype("<f8")
COMPLEX = np.dtype("<c16")
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded", "forward", "log"}


class RawFileError(Exception):
    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")
        self.path = path
        self.message = message

    def __reduce__(self):
        return type(self), (self.path, self.message)


@dataclass
class Plot:
    title: str
    date: str
    plotname: str
    flags: tuple
    names: list
    types: list
    data: dict = field(repr=False)
    source: str = ""

    def __post_init__(self):
        self._lower = {name.lower(): name for name in self.names}

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            vector = self.data[self._lower[name.lower()]]
        except KeyError:
            raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; "
                           f"it holds {', '.join(self.names)}") from None
        bad = np.nonzero(~np.isfinite(vector))[0]
        if len(bad):
            raise RawFileError(self.source, f"plot {self.plotname!r}: vector {name} is not "
                                            f"finite at point {bad[0]}")
        return vector

    def __contains__(self, name: str) -> bool:
        return name.lower() in self._lower

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.names[0]]

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    def __len__(self) -> int:
        return len(self.scale)


def read_raw(path) -> list[Plot]:
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(path, "no such file") from None
    except OSError as error:
        raise RawFileError(path, f"cannot read: {error.strerror}") from None
    if not blob:
        raise RawFileError(path, "empty file")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(path, blob, position, len(plots) + 1)
        plots.append(plot)
    return plots


# HEADER

def _lines(path, blob, position, number):
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(path, f"plot {number}: header ends without 'Binary:' "
                                     f"at byte {position}")
        raw = blob[position:end].rstrip(b"\r")
        try:
            line = raw.decode("utf-8")
        except UnicodeDecodeError:
            raise RawFileError(path, f"plot {number}: garbled header line at byte "
                                     f"{position}") from None
        yield line, end + 1
        position = end + 1


def _count(path, number, key, value):
    try:
        count = int(value)
    except ValueError:
        raise RawFileError(path, f"plot {number}: bad {key} {value!r}") from None
    if count < 0:
        raise RawFileError(path, f"plot {number}: negative {key} {count}")
    return count


def _variable(path, number, line, expected):
    fields = line.split()
    if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != expected:
        raise RawFileError(path, f"plot {number}: bad variable line {line.strip()!r}, "
                                 f"expected variable {expected}")
    length = None
    for option in fields[3:]:
        if option.lower().startswith("dims="):
            try:
                length = int(np.prod([int(d) for d in option[5:].split(",")]))
            except ValueError:
                raise RawFileError(path, f"plot {number}: bad dims in "
                                         f"{line.strip()!r}") from None
    return fields[1], fields[2], length


def _read_plot(path, blob, position, number):
    header = {}
    names, types, lengths = [], [], []
    lines = _lines(path, blob, position, number)

    line, position = next(lines)
    if not line.lower().startswith("title:"):
        raise RawFileError(path, f"plot {number}: expected 'Title:', found {line[:40]!r}")
    header["title"] = line.partition(":")[2].strip()

    for line, position in lines:
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(path, f"plot {number}: garbled header line {line[:40]!r}")
        if key == "variables":
            if "no. variables" not in header or "no. points" not in header:
                raise RawFileError(path, f"plot {number}: 'Variables:' before the counts")
            for index in range(header["no. variables"]):
                line, position = next(lines)
                name, kind, length = _variable(path, number, line, index)
                names.append(name)
                types.append(kind)
                lengths.append(length)
            continue
        if key == "binary":
            break
        if key == "values":
            raise RawFileError(path, f"plot {number}: ASCII raw data, write with "
                                     "'set filetype=binary'")
        if key in ("no. variables", "no. points"):
            header[key] = _count(path, number, key, value)
        elif key in header and key in ("title", "plotname", "flags"):
            raise RawFileError(path, f"plot {number}: '{key}' given twice before 'Binary:'")
        else:
            header[key] = value.strip()

    # REQUIRED FIELDS
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(path, f"plot {number}: header lacks '{key}'")
    if not names:
        raise RawFileError(path, f"plot {number}: no variables listed")

    flags = tuple(header["flags"].lower().split())
    unknown = set(flags) - KNOWN_FLAGS
    if unknown:
        raise RawFileError(path, f"plot {number}: unknown flags {sorted(unknown)}")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(path, f"plot {number}: flags {header['flags']!r} "
                                 "must name one of real or complex")
    # Unpadded vectors of unequal length interleave irregularly, so refuse them.
    if "unpadded" in flags and any(length is not None for length in lengths):
        raise RawFileError(path, f"plot {number}: unpadded plot with vectors of "
                                 "unequal length")

    # BINARY PART
    dtype = COMPLEX if "complex" in flags else REAL
    points = header["no. points"]
    size = points * len(names) * dtype.itemsize
    available = len(blob) - position
    if available < size:
        raise RawFileError(path, f"plot {number} ({header['plotname']}): truncated binary "
                                 f"part, {available} of {size} bytes for {points} points "
                                 f"of {len(names)} vectors")
    table = np.frombuffer(blob, dtype=dtype, count=points * len(names), offset=position)
    table = table.reshape(points, len(names))

    # Writing an op plot's scale by name lists it twice, so keep one copy of a
    # repeated vector whose columns match and refuse one whose columns differ.
    data, kept, kinds = {}, {}, []
    for column, (name, kind, length) in enumerate(zip(names, types, lengths)):
        vector = table[:length, column].copy()
        earlier = kept.get(name.lower())
        if earlier is not None:
            if not np.array_equal(data[earlier], vector):
                raise RawFileError(path, f"plot {number}: vector {name} listed twice "
                                         "with different data")
            continue
        kept[name.lower()] = name
        data[name] = vector
        kinds.append(kind)

    # A corrupt payload of the right length still parses, so time must make sense.
    scale = names[0]
    if scale.lower() == "time":
        time = data[scale].real if dtype == COMPLEX else data[scale]
        if not np.isfinite(time).all():
            raise RawFileError(path, f"plot {number}: time is not finite at point "
                                     f"{np.nonzero(~np.isfinite(time))[0][0]}")
        if len(time) > 1 and (np.diff(time) <= 0).any():
            raise RawFileError(path, f"plot {number}: time does not increase strictly at point "
                                     f"{np.nonzero(np.diff(time) <= 0)[0][0] + 1}")

    plot = Plot(title=header["title"], date=header.get("date", ""),
                plotname=header["plotname"], flags=flags, names=list(data), types=kinds,
                data=data, source=str(path))
    return plot, position + size
