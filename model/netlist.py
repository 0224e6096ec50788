import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text: str) -> float:
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a value")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def lines(text: str) -> list:
    """Logical lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuit(text: str, name: str) -> list:
    """Logical lines of one subcircuit, its .subckt and .ends lines included."""
    body = None
    for line in lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = [line]
        elif body is not None:
            body.append(line)
            if fields[0].lower() == ".ends":
                return body
    raise NetlistError(f"no subcircuit {name}")


def element_value(body: list, name: str) -> float:
    """Value of a two-node element, a {parameter} taken from the default on the .subckt line."""
    text = element(body, name)[3]
    if text.startswith("{") and text.endswith("}"):
        parameter = text[1:-1].strip().lower()
        defaults = dict(field.lower().split("=", 1) for field in body[0].split()[2:] if "=" in field)
        if parameter not in defaults:
            raise NetlistError(f"{name} takes {text}, which has no default on its .subckt line")
        text = defaults[parameter]
    return value(text)


def element(body: list, name: str) -> list:
    for line in body:
        if line.split()[0].lower() == name.lower():
            return line.split()
    raise NetlistError(f"no element {name}")


def copy_device(body: list, name: str, new_name: str, nodes: list) -> str:
    """An element of a subcircuit placed again with its own name and nodes, parameters kept."""
    fields = element(body, name)
    count = len(nodes)
    if len(fields) < count + 2:
        raise NetlistError(f"{name} has fewer than {count} nodes")
    return " ".join([new_name] + list(nodes) + fields[count + 1:])


def node_capacitance(body: list, node: str) -> float:
    """Sum of the capacitors of a subcircuit that touch one node."""
    total = 0.0
    for line in body:
        fields = line.split()
        if fields[0][0].lower() == "c" and len(fields) >= 4 and node in fields[1:3] and fields[1] != fields[2]:
            total += value(fields[3])
    return total


def rename(body: list, old: str, new: str, substitutions: dict = None) -> str:
    """A subcircuit under a new name, with instances of other subcircuits renamed."""
    substitutions = substitutions or {}
    out = []
    for line in body:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            fields[1] = new
        elif fields[0][0].lower() == "x" and fields[-1] in substitutions:
            fields[-1] = substitutions[fields[-1]]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def read(path) -> str:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    return path.read_text()
