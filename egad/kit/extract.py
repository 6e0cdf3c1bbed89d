from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from egad import ROOT, flow
from egad.kit.netlist import NetlistError, Subckt, read_netlist

CONFIG = "signoff/egad.toml"


class ExtractError(Exception):
    pass


# EXTRACTION

def extracted_path(folder: Path, cell: str) -> Path:
    return folder / f"{cell}.spice"


def run_extract(cells: list, folder: Path, log_folder: Path, signoff: str = "signoff") -> dict:
    """signoff extract (C only) for the cells; each netlist read back and checked."""
    if shutil.which(signoff) is None:
        raise ExtractError(f"{signoff} not found on PATH; extraction needs `signoff extract`")
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        extracted_path(folder, cell).unlink(missing_ok=True)
    command = [signoff, "extract", CONFIG, *cells, "--to", str(folder), "--out", str(log_folder)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    missing = [cell for cell in cells if not extracted_path(folder, cell).is_file()]
    if run.returncode != 0 or missing:
        tail = " | ".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        named = ", ".join(missing) if missing else ", ".join(cells)
        raise ExtractError(f"signoff extract exited with {run.returncode}; no netlist for "
                           f"{named} ({tail})")
    return {cell: read_extracted(folder, cell) for cell in cells}


def read_extracted(folder: Path, cell: str) -> Subckt:
    path = extracted_path(folder, cell)
    if not path.is_file():
        raise ExtractError(f"{cell}: extracted netlist {flow.shown(path)} not found; run "
                           f"{flow.command('extract', '--cells', cell)}")
    try:
        netlist = read_netlist(path)
    except NetlistError as error:
        raise ExtractError(f"{cell}: extracted netlist does not read: {error}") from None
    if cell not in netlist.subckts:
        raise ExtractError(f"{cell}: {path} holds no subcircuit {cell}")
    return netlist.cell(cell)


# DEVICE MAP

def normal_net(net: str) -> str:
    """A schematic net name as the extraction writes it."""
    return net.replace("#", "").replace("/", "_")


def device_key(device, normal=lambda net: net) -> tuple:
    return (device.kind, normal(device.gate),
            tuple(sorted((normal(device.drain), normal(device.source)))),
            round(device.w, 6), round(device.l, 6))


@dataclass
class DeviceMap:
    cell: str
    groups: list = field(default_factory=list)        # (schematic names, extracted names, key)
    schematic_of: dict = field(default_factory=dict)  # extracted name -> schematic group label

    def instances(self, schematic: str) -> list:
        for names, extracted, _ in self.groups:
            if schematic in names:
                return list(extracted)
        raise ExtractError(f"{self.cell}: schematic device {schematic} is not in the map")

    def label(self, schematic_names: list) -> str:
        """A finger group is named after its first schematic device, in every file."""
        return schematic_names[0]


def device_map(schematic: Subckt, extracted: Subckt) -> DeviceMap:
    if extracted.ports != schematic.ports:
        raise ExtractError(f"{schematic.name}: extracted ports {' '.join(extracted.ports)} differ "
                           f"from the schematic's {' '.join(schematic.ports)}")
    ours = {}
    for device in schematic.devices:
        if not device.is_mos:
            raise ExtractError(f"{schematic.name}: schematic device {device.name} is not a transistor")
        ours.setdefault(device_key(device, normal_net), []).append(device.name)
    theirs = {}
    for device in extracted.devices:
        if not device.is_mos:
            raise ExtractError(f"{schematic.name}: extracted device {device.name} "
                               f"({device.model}) is not a transistor")
        theirs.setdefault(device_key(device), []).append(device.name)

    result = DeviceMap(schematic.name)
    for key, extracted_names in theirs.items():
        if key not in ours:
            raise ExtractError(f"{schematic.name}: extracted {extracted_names[0]} ({_text(key)}) "
                               f"matches no schematic device")
        schematic_names = ours[key]
        if len(schematic_names) != len(extracted_names):
            raise ExtractError(f"{schematic.name}: extracted {', '.join(extracted_names)} and "
                               f"schematic {', '.join(schematic_names)} share {_text(key)} but "
                               "differ in count, so the match is ambiguous")
        result.groups.append((schematic_names, extracted_names, key))
        for name in extracted_names:
            result.schematic_of[name] = result.label(schematic_names)
    unmatched = [names for key, names in ours.items() if key not in theirs]
    if unmatched:
        raise ExtractError(f"{schematic.name}: schematic {', '.join(unmatched[0])} "
                           f"({_text(next(k for k, v in ours.items() if v == unmatched[0]))}) "
                           "has no extracted transistor")
    result.groups.sort(key=lambda group: _order(group[0][0]))
    return result


def _order(name: str):
    digits = "".join(ch for ch in name if ch.isdigit())
    return (name.rstrip("0123456789"), int(digits) if digits else -1, name)


def _text(key: tuple) -> str:
    kind, gate, channel, w, l = key
    return f"{kind}, gate {gate}, channel {channel[0]} and {channel[1]}, W {w:g}, L {l:g}"


MAP_HEADER = "| cell | schematic | extracted |"


def mapped_cells(text: str) -> list:
    """The cells that a device map table names, in the order of its rows."""
    cells, inside = [], False
    for line in text.splitlines():
        if line.startswith(MAP_HEADER):
            inside = True
        elif inside and line.startswith("| "):
            cells.append(line.split("|")[1].strip())
        elif inside and not line.startswith("|"):
            inside = False
    return list(dict.fromkeys(cells))


def map_report(maps: list) -> list:
    lines = [f"{MAP_HEADER} kind | gate | channel | W/L (um) |",
             "|---|---|---|---|---|---|---|"]
    for dmap in maps:
        for schematic_names, extracted_names, (kind, gate, channel, w, l) in dmap.groups:
            lines.append(f"| {dmap.cell} | {' '.join(schematic_names)} | {' '.join(extracted_names)} "
                         f"| {kind} | {gate} | {channel[0]}, {channel[1]} | {w:g}/{l:g} |")
    return lines
