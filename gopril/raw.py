"""ngspice raw files."""

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


def read(path, names=None):
    """Return {name: array} of one real plot, binary or ASCII.

    Names are lowered. With names given, each must be present.
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"can't read {path}: {error}") from None

    # Parse header
    header, variables, count, points, body, ascii_body = {}, [], None, None, None, None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without Binary: or Values:")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            if count is None:
                raise RawError(f"{path}: Variables before No. Variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawError(f"{path}: bad variable line {fields}")
                variables.append(fields[1].lower())
            continue
        if key == "binary":
            body = data[position:]
            break
        if key == "values":
            ascii_body = data[position:].decode("latin-1")
            break
        header[key] = value.strip()
        if key == "no. variables":
            count = _integer(path, value)
        elif key == "no. points":
            points = _integer(path, value)

    if count is None or points is None or len(variables) != count:
        raise RawError(f"{path}: header lacks the variable or point count")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read here")

    # Read values
    if body is not None:
        expected = count * points * 8
        if len(body) < expected:
            raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected")
        table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    else:
        words = ascii_body.split()
        values = []
        index = 0
        try:
            for _ in range(points):
                if int(words[index]) != len(values) // count:
                    raise RawError(f"{path}: point index out of order")
                values.extend(float(word) for word in words[index + 1:index + 1 + count])
                index += 1 + count
        except (IndexError, ValueError):
            raise RawError(f"{path}: ASCII values cut short or garbled") from None
        if len(values) != count * points:
            raise RawError(f"{path}: ASCII values cut short")
        table = np.array(values).reshape(points, count)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    result = {name: table[:, column].copy() for column, name in enumerate(variables)}
    for name in names or []:
        if name.lower() not in result:
            raise RawError(f"{path}: no vector {name}")
    return result


def _integer(path, text):
    try:
        return int(text.strip())
    except ValueError:
        raise RawError(f"{path}: not a count: {text.strip()}") from None
