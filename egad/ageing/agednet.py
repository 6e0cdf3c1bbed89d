from __future__ import annotations

from pathlib import Path

from egad.kit.netlist import Subckt


class AgedNetlistError(Exception):
    pass


# A weaker device in either kind: the PMOS gate net rises by the shift, the NMOS one falls.
SIGN = {"pmos": 1.0, "nmos": -1.0}


def offset_net(gate: str, instance: str) -> str:
    return f"{gate}_aged_{instance}"


def source_name(instance: str, schematic: str) -> str:
    """The source carries the finger group's name, then the instance it drives."""
    return f"V{schematic}_aged_{instance}"


def offset(kind: str, shift: float) -> float:
    """Voltage of the offset source, new gate net against the original one."""
    return SIGN[kind] * shift


def aged_cell_text(cell_text: str, subckt: Subckt, shifts: dict, labels: dict,
                   comment: str = "") -> str:
    """The cell's own lines with each shifted gate moved behind a DC offset source.

    shifts maps instance name to the threshold shift in V (|Vth| grows by it), labels maps it
    to its finger group; instances at 0 stay as they are.
    """
    lines = cell_text.splitlines()
    by_name = {device.name: device for device in subckt.devices}
    for name, value in shifts.items():
        if name not in by_name:
            raise AgedNetlistError(f"{subckt.name}: no device {name} to age")
        if by_name[name].kind not in SIGN:
            raise AgedNetlistError(f"{subckt.name}: {name} is {by_name[name].kind}, not a MOS")
        if not value >= 0.0:
            raise AgedNetlistError(f"{subckt.name}: {name} shift {value} V is not 0 or above")

    extra = {}
    for name, value in shifts.items():
        if value == 0.0:
            continue
        device = by_name[name]
        row = device.line - subckt.line
        if not 0 <= row < len(lines):
            raise AgedNetlistError(f"{subckt.name}: line of {name} not in the cell text")
        words = lines[row].split()
        if len(words) < 3 or words[0] != name or words[2] != device.gate:
            raise AgedNetlistError(f"{subckt.name}: line {device.line} does not start "
                                   f"'{name} {device.drain} {device.gate}'")
        net = offset_net(device.gate, name)
        words[2] = net
        lines[row] = " ".join(words)
        extra[row] = (f"{source_name(name, labels[name])} {net} {device.gate} "
                      f"DC {offset(device.kind, value):.6e}")

    out = [f"* {line}" for line in comment.splitlines()] if comment else []
    for row, line in enumerate(lines):
        out.append(line)
        if row in extra:
            out.append(extra[row])
    return "\n".join(out) + "\n"


def write_aged(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.resolve()
