from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from lark import Lark, UnexpectedInput

from egad import GRAMMARS

GRAMMAR = GRAMMARS / "spice.lark"
RAILS = ("VPWR", "VGND")
BODIES = ("VPB", "VNB")

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line
        self.message = message

    def __reduce__(self):
        return type(self), (self.path, self.line, self.message)


def spice_number(text: str) -> float:
    """SPICE value with scale suffix, as in w=1e+06u."""
    low = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if low.endswith(suffix):
            try:
                return float(low[: -len(suffix)]) * _SCALE[suffix]
            except ValueError:
                break
    return float(low)


def device_kind(model: str) -> str:
    if model.startswith(("sky130_fd_pr__nfet_", "sky130_fd_pr__special_nfet_")):
        return "nmos"
    if model.startswith(("sky130_fd_pr__pfet_", "sky130_fd_pr__special_pfet_")):
        return "pmos"
    return "other"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict
    line: int

    @property
    def kind(self) -> str:
        return device_kind(self.model)

    @property
    def is_mos(self) -> bool:
        return self.kind in ("nmos", "pmos") and len(self.nodes) == 4

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def body(self):
        return self.nodes[3]

    @property
    def w(self) -> float:
        return spice_number(self.params["w"])

    @property
    def l(self) -> float:
        return spice_number(self.params["l"])


@dataclass(frozen=True)
class Element:
    name: str
    kind: str                       # "c" or "v"
    nodes: tuple
    value: float
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    line: int = 0
    path: str = ""
    elements: list = field(default_factory=list)

    def nets(self) -> set:
        nets = set(self.ports)
        for device in self.devices:
            nets.update(device.nodes)
        return nets

    def sources(self) -> list:
        return [element for element in self.elements if element.kind == "v"]

    def capacitors(self) -> list:
        return [element for element in self.elements if element.kind == "c"]

    def mos(self) -> list:
        return [d for d in self.devices if d.is_mos]

    def inputs(self, outputs) -> list:
        return [p for p in self.ports if p not in RAILS + BODIES and p not in outputs]


@dataclass
class Netlist:
    path: str
    subckts: dict

    def cell(self, name: str) -> Subckt:
        if name not in self.subckts:
            raise KeyError(f"{self.path}: no subcircuit {name}")
        return self.subckts[name]


_parser = None


def _lark() -> Lark:
    global _parser
    if _parser is None:
        _parser = Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual",
                       propagate_positions=True)
    return _parser


def parse_netlist(text: str, path: str = "<string>") -> Netlist:
    if not text.endswith("\n"):
        text += "\n"
    try:
        tree = _lark().parse(text)
    except UnexpectedInput as error:
        line = getattr(error, "line", "?")
        context = text.splitlines()[line - 1] if isinstance(line, int) and line > 0 else ""
        raise NetlistError(path, line, f"cannot read '{context.strip()}'") from None

    subckts = {}
    current = None
    for statement in tree.children:
        kind = statement.data
        line = statement.meta.line
        if kind == "subckt":
            if current is not None:
                raise NetlistError(path, line, f".subckt inside {current.name}")
            name = str(statement.children[1])
            ports = [str(n.children[0]) for n in statement.children[2:] if n.data == "node"]
            current = Subckt(name, ports, [], line, path)
        elif kind == "ends":
            if current is None:
                raise NetlistError(path, line, ".ends without .subckt")
            if len(statement.children) > 1 and str(statement.children[1]) != current.name:
                raise NetlistError(path, line, f".ends {statement.children[1]} closes {current.name}")
            if current.name in subckts:
                raise NetlistError(path, line, f"subcircuit {current.name} defined twice")
            subckts[current.name] = current
            current = None
        elif kind in ("capacitor", "source"):
            if current is None:
                raise NetlistError(path, line, "element outside a subcircuit")
            name = str(statement.children[0])
            nodes = tuple(str(n.children[0]) for n in statement.children[1:3])
            value = str(statement.children[-1])
            try:
                number = spice_number(value)
            except ValueError:
                raise NetlistError(path, line, f"{name}: value '{value}' is not a number") from None
            current.elements.append(Element(name, {"capacitor": "c", "source": "v"}[kind], nodes,
                                           number, line))
        else:
            if current is None:
                raise NetlistError(path, line, "instance outside a subcircuit")
            name = str(statement.children[0])
            words = [str(n.children[0]) for n in statement.children[1:] if n.data == "node"]
            params = {str(p.children[0]).lower(): str(p.children[1])
                      for p in statement.children[1:] if p.data == "param"}
            if len(words) < 2:
                raise NetlistError(path, line, f"instance {name} has no model")
            current.devices.append(Device(name, words[-1], tuple(words[:-1]), params, line))
    if current is not None:
        raise NetlistError(path, current.line, f"subcircuit {current.name} has no .ends")
    return Netlist(path, subckts)


def subckt_text(subckt: Subckt) -> str:
    """The file's own lines of one subcircuit, unchanged."""
    lines = Path(subckt.path).read_text().splitlines()
    body = []
    for line in lines[subckt.line - 1:]:
        body.append(line)
        if line.lower().startswith(".ends"):
            break
    return "\n".join(body) + "\n"


def read_netlist(path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} not found")
    return parse_netlist(path.read_text(), str(path))


def kit_spice(pdk_root: str | None = None) -> Path:
    import os
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
