from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from egad import ROOT

MISSION = ROOT / "config" / "mission.toml"
DEFAULT_PROBABILITY = 0.5
KIT_TEMP_RANGE = (-40.0, 125.0)
BTI = {"nbti": "pmos", "pbti": "nmos"}    # mechanism -> the device kind its static stress ages
MECHANISMS = (*BTI, "hci")
CLOCK_MHZ = 10.0
CLOCK_DUTY = 0.5                          # share of the cycle a clock or enable is 1
EDGE = {"slew_ns": 0.1, "load_ff": 5.0}   # the HCI stress edge
SLEW_SHARE = 0.6                          # the kit's slew runs from 20 % to 80 % of the swing


class MissionError(Exception):
    pass


def full_ramp_ns(slew_ns: float) -> float:
    """Time of the 0 to 100 % ramp of an edge of the kit's slew."""
    return slew_ns / SLEW_SHARE


def edge_fault(slew_key: str, slew_ns: float, clock_key: str, clock_mhz: float) -> str | None:
    """Why an edge does not fit in one clock cycle, or None where it does."""
    full, cycle = full_ramp_ns(slew_ns), 1e3 / clock_mhz
    if full < cycle:
        return None
    return (f"{slew_key} {slew_ns:g} ns ramps fully in {full:.4g} ns, which does not fit in the "
            f"{cycle:.4g} ns cycle of {clock_key} = {clock_mhz:g}")


def phase_fault(slew_ns: float, clock_mhz: float, duty: float) -> str | None:
    """Why the stress edge does not fit in the shorter clock phase of a flip-flop or latch, or
    None where it does."""
    full, phase = full_ramp_ns(slew_ns), min(duty, 1.0 - duty) * 1e3 / clock_mhz
    if full < phase:
        return None
    return (f"hci_edge.slew_ns {slew_ns:g} ns ramps fully in {full:.4g} ns, which does not fit in "
            f"the {phase:.4g} ns shorter phase of clock_duty = {duty:g} at clock_mhz = "
            f"{clock_mhz:g}, so a clock edge would start before the last one ends")


def activity_limit(p: float) -> float:
    """Most toggles per cycle an input that is 1 with probability p can make."""
    return 2.0 * min(p, 1.0 - p)


@dataclass
class Profile:
    name: str
    probability: dict = field(default_factory=dict)  # cell -> {pin: p}
    about: str = ""
    activity: dict = field(default_factory=dict)     # cell -> {pin: toggles per cycle}

    def of(self, cell: str, pin: str) -> float:
        return self.probability.get(cell, {}).get(pin, DEFAULT_PROBABILITY)

    def pins(self, cell: str, inputs: list) -> dict:
        return {pin: self.of(cell, pin) for pin in inputs}

    def activity_of(self, cell: str, pin: str) -> float:
        """Toggles per cycle: as given, else 2 p (1 - p), a value drawn afresh each cycle."""
        p = self.of(cell, pin)
        return self.activity.get(cell, {}).get(pin, 2.0 * p * (1.0 - p))


@dataclass
class Mission:
    path: str
    lifetime_years: float
    stress_temp_c: float
    stress_vdd: dict  # corner -> V
    profiles: list
    mechanisms: list
    sets: dict                      # mechanism -> name of its parameter set
    clock_mhz: float = CLOCK_MHZ
    edge: dict = field(default_factory=lambda: dict(EDGE))
    clock_duty: float = CLOCK_DUTY

    def stressed_kinds(self) -> list:
        """Device kinds under static stress, in the order of the mechanisms."""
        return [BTI[mechanism] for mechanism in self.mechanisms if mechanism in BTI]

    def names(self) -> str:
        names = [mechanism.upper() for mechanism in self.mechanisms]
        return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"

    @property
    def lifetime_s(self) -> float:
        return self.lifetime_years * 365.25 * 86400.0

    @property
    def extrapolated(self) -> bool:
        return extrapolated(self.stress_temp_c)

    @property
    def period_s(self) -> float:
        return 1e-6 / self.clock_mhz

    def check_cells(self, inputs_of: dict, kit_cells, states_of: dict | None = None):
        """One check over the run's cells; a kit cell outside the run is left for its own run.

        states_of holds the CellStates of the run's flip-flops and latches, whose clock takes
        the duty and whose clear, preset or scan enable sits inactive unless a profile gives it.
        """
        if states_of and "hci" in self.mechanisms:
            fault = phase_fault(self.edge["slew_ns"], self.clock_mhz, self.clock_duty)
            if fault:
                raise MissionError(f"{self.path}: {fault}, in the flip-flops and latches "
                                   f"{', '.join(states_of)}")
        states_of = states_of or {}
        for profile in self.profiles:
            named = [(cell, pins) for table in (profile.probability, profile.activity)
                     for cell, pins in table.items()]
            for cell, pins in named:
                if cell not in kit_cells:
                    raise MissionError(f"{self.path}: profile {profile.name} names {cell}, "
                                       "which is not a cell of the kit")
                if cell not in inputs_of:
                    continue
                strangers = [pin for pin in pins if pin not in inputs_of[cell]]
                if strangers:
                    raise MissionError(
                        f"{self.path}: profile {profile.name} names {', '.join(strangers)}, "
                        f"not an input of {cell} (inputs {', '.join(inputs_of[cell])})")
            for cell, table in states_of.items():
                self.check_sequential(profile, table)
            for cell, toggles in profile.activity.items():
                if cell in inputs_of and cell not in states_of:
                    self.check_activities(profile, cell, toggles, profile.pins(cell, list(toggles)))

    def check_activities(self, profile, cell: str, toggles: dict, probability: dict,
                         table=None):
        """Each data input's activity within 2 min(p, 1 - p) of its probability; table holds the
        CellStates of a flip-flop or latch, whose clear, preset or scan enable sits at its
        inactive level unless given."""
        for pin, value in toggles.items():
            p = probability[pin]
            if value > activity_limit(p):
                held = (f", the inactive level at which the {table.role_name(pin)} {pin} sits "
                        "unless the profile gives it a probability"
                        if table is not None and table.held(profile, pin) else "")
                raise MissionError(
                    f"{self.path}: profile {profile.name} gives {cell} {pin} an activity of "
                    f"{value:g} toggles per cycle, above 2 min(p, 1 - p) = "
                    f"{activity_limit(p):g} for p = {p:g}{held}")

    def check_sequential(self, profile, table):
        """A clock pin takes the duty and no activity; every other input's activity stays
        within 2 min(p, 1 - p) of its probability, the inactive level of a clear, preset or
        scan enable unless given."""
        cell = table.cell
        given = profile.probability.get(cell, {})
        toggles = profile.activity.get(cell, {})
        clock = table.model.clock
        if clock in given and given[clock] != self.clock_duty:
            raise MissionError(f"{self.path}: profile {profile.name} gives {cell} clock pin "
                               f"{clock} a probability of {given[clock]:g}; a clock or enable is 1 "
                               f"for the clock duty, {self.clock_duty:g}")
        if clock in toggles:
            raise MissionError(f"{self.path}: profile {profile.name} gives {cell} clock pin "
                               f"{clock} an activity of {toggles[clock]:g} toggles per cycle; a "
                               "clock or enable toggles twice a cycle and takes no activity")
        self.check_activities(profile, cell, toggles,
                              table.probabilities(profile, self.clock_duty), table)


def kit_corners() -> list:
    from egad.kit.library import LIBRARY, kit_liberty_path

    folder = kit_liberty_path("tt_025C_1v80").parent
    return [path.stem.removeprefix(f"{LIBRARY}__") for path in folder.glob(f"{LIBRARY}__*.lib")]


def highest_supply(corners: list) -> tuple:
    """The highest supply that the kit's corner names spell, and the first corner of it by name.

    A name that spells no corner, as a noise variant's file, is left out.
    """
    from egad.flow import ConfigError, name_conditions

    supplies = {}
    for name in corners:
        try:
            supplies[name] = name_conditions(name)[2]
        except ConfigError:
            continue
    if not supplies:
        raise MissionError(f"no corner of the kit spells its supply: {', '.join(corners) or 'none'}")
    highest = max(supplies.values())
    return highest, min(name for name, volts in supplies.items() if volts == highest)


def supply_fault(key: str, volts: float) -> str | None:
    """Why a supply above 0 lies beyond the kit's shipped corners, or None where it does not."""
    from egad.kit.library import LIBRARY

    highest, corner = highest_supply(kit_corners())
    if volts <= highest:
        return None
    return (f"{key} is {volts:g} V, above {highest:g} V, the highest supply of the kit's corners "
            f"of {LIBRARY} ({corner}); the library ships no corner beyond it")


def extrapolated(temp_c: float) -> bool:
    low, high = KIT_TEMP_RANGE
    return not low <= temp_c <= high


# READING

def _number(where: str, value, positive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MissionError(f"{where} is {value!r}, not a number")
    if positive and value <= 0:
        raise MissionError(f"{where} is {value!r}, not above 0")
    return float(value)


def _probability(where: str, value) -> float:
    p = _number(where, value)
    if not 0.0 <= p <= 1.0:
        raise MissionError(f"{where} is {value!r}, outside 0 to 1")
    return p


def _table(where: str, value) -> dict:
    if not isinstance(value, dict):
        raise MissionError(f"{where} is not a table")
    return value


def _strangers(where: str, table: dict, known: set):
    unknown = sorted(set(table) - known)
    if unknown:
        raise MissionError(f"{where}: unknown key {', '.join(unknown)}")


def parse_mission(text: str, path: str, corners: list) -> Mission:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MissionError(f"{path}: {error}") from None
    _strangers(path, data, {"lifetime_years", "stress_temp_c", "stress_vdd", "profile",
                            "mechanisms", "clock_mhz", "clock_duty", "hci_edge", *MECHANISMS})
    for key in ("lifetime_years", "stress_temp_c", "stress_vdd", "profile", "mechanisms"):
        if key not in data:
            raise MissionError(f"{path}: no '{key}'")

    mechanisms = data["mechanisms"]
    if not isinstance(mechanisms, list) or not all(isinstance(m, str) for m in mechanisms):
        raise MissionError(f"{path}: mechanisms is {mechanisms!r}, not a list of names")
    if not mechanisms:
        raise MissionError(f"{path}: mechanisms is empty; name one or more of "
                           f"{', '.join(MECHANISMS)}")
    for mechanism in mechanisms:
        if mechanism not in MECHANISMS:
            raise MissionError(f"{path}: unknown mechanism {mechanism!r}; the known ones are "
                               f"{', '.join(MECHANISMS)}")
        if mechanisms.count(mechanism) > 1:
            raise MissionError(f"{path}: mechanism {mechanism} named twice")
    sets = {}
    for mechanism in MECHANISMS:
        name = data.get(mechanism)
        if mechanism not in mechanisms:
            if name is not None:
                raise MissionError(f"{path}: {mechanism} names a parameter set, but {mechanism} "
                                   "is not among the mechanisms")
            continue
        if not isinstance(name, str) or not name.strip() or "/" in name:
            raise MissionError(f"{path}: {mechanism} is {name!r}, not the name of a set in "
                               f"config/{mechanism}")
        sets[mechanism] = name

    clock = _number(f"{path}: clock_mhz", data.get("clock_mhz", CLOCK_MHZ), positive=True)
    duty = _number(f"{path}: clock_duty", data.get("clock_duty", CLOCK_DUTY))
    if not 0.0 < duty < 1.0:
        raise MissionError(f"{path}: clock_duty is {duty:g}, not between 0 and 1")
    given = _table(f"{path}: hci_edge", data.get("hci_edge", {}))
    _strangers(f"{path}: hci_edge", given, set(EDGE))
    edge = {key: _number(f"{path}: hci_edge.{key}", given.get(key, value), positive=True)
            for key, value in EDGE.items()}
    fault = edge_fault("hci_edge.slew_ns", edge["slew_ns"], "clock_mhz", clock)
    if fault:
        raise MissionError(f"{path}: {fault}")
    lifetime = _number(f"{path}: lifetime_years", data["lifetime_years"], positive=True)
    temp = _number(f"{path}: stress_temp_c", data["stress_temp_c"])
    if temp <= -273.15:
        raise MissionError(f"{path}: stress_temp_c is {temp}, below absolute zero")

    supplies = _table(f"{path}: stress_vdd", data["stress_vdd"])
    # supplies of other kit corners serve other cell lists
    _strangers(f"{path}: stress_vdd", supplies, set(corners) | set(kit_corners()))
    missing = [corner for corner in corners if corner not in supplies]
    if missing:
        raise MissionError(f"{path}: stress_vdd has no supply for {', '.join(missing)}")
    stress_vdd = {corner: _number(f"{path}: stress_vdd.{corner}", supplies[corner], positive=True)
                  for corner in corners}
    for corner, volts in stress_vdd.items():
        fault = supply_fault(f"stress_vdd.{corner}", volts)
        if fault:
            raise MissionError(f"{path}: {fault}")

    entries = data["profile"]
    if not isinstance(entries, list) or not entries:
        raise MissionError(f"{path}: 'profile' must be one or more [[profile]] tables")
    profiles = []
    for number, entry in enumerate(entries, 1):
        entry = _table(f"{path}: profile {number}", entry)
        _strangers(f"{path}: profile {number}", entry, {"name", "about", "probability", "activity"})
        name = entry.get("name")
        if not isinstance(name, str) or not name.strip():
            raise MissionError(f"{path}: profile {number} has no name")
        if any(profile.name == name for profile in profiles):
            raise MissionError(f"{path}: profile {name} given twice")
        probability = {}
        for cell, pins in _table(f"{path}: profile {name} probability",
                                 entry.get("probability", {})).items():
            pins = _table(f"{path}: profile {name} probability.{cell}", pins)
            probability[cell] = {pin: _probability(f"{path}: profile {name} {cell} {pin}", value)
                                 for pin, value in pins.items()}
        activity = {}
        for cell, pins in _table(f"{path}: profile {name} activity",
                                 entry.get("activity", {})).items():
            pins = _table(f"{path}: profile {name} activity.{cell}", pins)
            activity[cell] = {}
            # The upper bound is checked by check_cells, where the clock pins are known.
            for pin, value in pins.items():
                toggles = _number(f"{path}: profile {name} {cell} {pin} activity", value)
                if toggles < 0:
                    raise MissionError(f"{path}: profile {name} gives {cell} {pin} an activity "
                                       f"of {toggles:g} toggles per cycle, below 0")
                activity[cell][pin] = toggles
        about = entry.get("about", "")
        if not isinstance(about, str):
            raise MissionError(f"{path}: profile {name} about is not text")
        profiles.append(Profile(name, probability, about, activity))
    return Mission(path, lifetime, temp, stress_vdd, profiles, list(mechanisms), sets, clock, edge,
                   duty)


def load_mission(corners: list, path: Path = MISSION) -> Mission:
    path = Path(path)
    if not path.is_file():
        raise MissionError(f"mission profile {path} not found")
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return parse_mission(path.read_text(), str(shown), corners)
