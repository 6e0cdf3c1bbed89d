from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from lark import Lark, UnexpectedInput

from egad import GRAMMARS
from egad.kit.netlist import Subckt
from egad.logic.switchlevel import Level, RefusedCell, Rails, SwitchLevelError, analyse

GRAMMAR = GRAMMARS / "libfunc.lark"


class FunctionSyntaxError(ValueError):
    pass


class FunctionError(Exception):
    pass


# LIBERTY FUNCTION STRINGS

_parser = None


def _lark() -> Lark:
    global _parser
    if _parser is None:
        _parser = Lark(GRAMMAR.read_text(), parser="lalr")
    return _parser


@dataclass(frozen=True)
class LibertyFunction:
    text: str
    tree: tuple  # ("pin", name), ("const", 0|1), ("not", a), ("and"|"or"|"xor", a, b)

    @property
    def pins(self) -> list:
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def __call__(self, values: dict) -> int:
        def value(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "pin":
                if node[1] not in values:
                    raise FunctionError(f"function '{self.text}' names pin {node[1]}, which has no value")
                return 1 if values[node[1]] else 0
            if kind == "not":
                return 1 - value(node[1])
            left, right = value(node[1]), value(node[2])
            if kind == "and":
                return left & right
            if kind == "or":
                return left | right
            return left ^ right

        return value(self.tree)

    def table(self, inputs: list) -> list:
        return [self(vector_of(inputs, index)) for index in range(1 << len(inputs))]


def _build(node) -> tuple:
    kind = node.data
    if kind == "pin":
        return ("pin", str(node.children[0]))
    if kind == "zero":
        return ("const", 0)
    if kind == "one":
        return ("const", 1)
    if kind == "not_op":
        return ("not", _build(node.children[0]))
    operator = {"and_op": "and", "or_op": "or", "xor_op": "xor"}[kind]
    return (operator, _build(node.children[0]), _build(node.children[1]))


def parse_function(text: str) -> LibertyFunction:
    if not isinstance(text, str) or not text.strip():
        raise FunctionSyntaxError(f"empty Liberty function {text!r}")
    try:
        tree = _lark().parse(text)
    except UnexpectedInput as error:
        column = getattr(error, "column", "?")
        raise FunctionSyntaxError(f"cannot read Liberty function '{text}' at column {column}") from None
    return LibertyFunction(text, _build(tree))


# TRUTH TABLES

def vector_of(inputs: list, index: int) -> dict:
    """Input vector number index, the first input being the most significant bit.

    With inputs A1 A2 B1, index 6 (binary 110) is A1=1 A2=1 B1=0.
    """
    count = len(inputs)
    return {pin: (index >> (count - 1 - position)) & 1 for position, pin in enumerate(inputs)}


def index_of(inputs: list, vector: dict) -> int:
    index = 0
    for pin in inputs:
        index = (index << 1) | (1 if vector[pin] else 0)
    return index


def vector_text(vector: dict) -> str:
    return " ".join(f"{pin}={value}" for pin, value in vector.items())


@dataclass
class TruthTable:
    cell: str
    inputs: list  # port order
    outputs: list
    columns: dict  # output -> list of 0/1 indexed as in vector_of

    def vector(self, index: int) -> dict:
        return vector_of(self.inputs, index)

    def value(self, output: str, vector: dict) -> int:
        return self.columns[output][index_of(self.inputs, vector)]


def truth_table(cell: Subckt) -> TruthTable:
    graph = analyse(cell)
    if not graph.outputs:
        raise FunctionError(f"{cell.name}: no output port reaches a transistor channel")

    columns = {output: [] for output in graph.outputs}
    faults = []
    for index in range(1 << len(graph.inputs)):
        vector = vector_of(graph.inputs, index)
        levels = graph.evaluate(vector)
        for output in graph.outputs:
            level = levels[output]
            if level not in (Level.S0, Level.S1):
                faults.append(f"{output}={level} at {vector_text(vector)}")
            columns[output].append(1 if level == Level.S1 else 0)
    if faults:
        raise FunctionError(f"{cell.name}: output not strong 0 or 1: {', '.join(faults)}")
    return TruthTable(cell.name, graph.inputs, graph.outputs, columns)


# DERIVED FUNCTION STRINGS

def function_string(inputs: list, table: list) -> str:
    from sympy import Not, Or, And, Symbol
    from sympy.logic import SOPform

    if len(table) != 1 << len(inputs) or any(bit not in (0, 1) for bit in table):
        raise FunctionError(f"table of {len(table)} entries does not fit inputs {inputs}")
    if not any(table):
        return "0"
    if all(table):
        return "1"

    symbols = [Symbol(pin) for pin in inputs]
    minterms = [list(vector_of(inputs, index).values()) for index, bit in enumerate(table) if bit]
    expression = SOPform(symbols, minterms)

    def literal(term):
        return f"!{term.args[0].name}" if isinstance(term, Not) else term.name

    def literals(term):
        parts = term.args if isinstance(term, And) else (term,)
        return sorted((literal(part) for part in parts), key=lambda text: inputs.index(text.lstrip("!")))

    terms = expression.args if isinstance(expression, Or) else (expression,)
    products = sorted((literals(term) for term in terms),
                      key=lambda parts: (len(parts), [inputs.index(p.lstrip("!")) for p in parts], parts))
    return " | ".join("(" + "&".join(parts) + ")" for parts in products)


# COMPARISON WITH THE KIT

KINDS = ("combinational", "ff", "latch", "three-state", "other")


@dataclass
class OutputCheck:
    output: str
    discovered: str
    shipped: str | None
    mismatches: list = field(default_factory=list)  # (vector, ours, kit)
    error: str | None = None

    @property
    def agrees(self) -> bool:
        return self.shipped is not None and self.error is None and not self.mismatches


@dataclass
class CellCheck:
    cell: str
    outputs: list = field(default_factory=list)
    error: str | None = None
    table: TruthTable | None = None
    model: object = None            # SequentialModel of a cell that holds state
    refused: bool = False           # error is a refusal by name, not a failed comparison
    kind: str = "combinational"     # as our transistors show it

    @property
    def agrees(self) -> bool:
        return self.error is None and bool(self.outputs) and all(o.agrees for o in self.outputs)


def rails_of(cell: str, pg_pins: dict, pins: dict | None = None) -> Rails:
    """Rails of a cell from its pg_pin groups, pg_pin name to pg_type; pins, where given, tell
    which of two primary rails the outputs relate to."""
    from egad.kit.library import supplies

    by_type = supplies({"pg_pins": pg_pins})
    power, ground = by_type.get("primary_power", []), by_type.get("primary_ground", [])
    extra = {kind: names for kind, names in by_type.items()
             if kind not in ("primary_power", "primary_ground", "nwell", "pwell")}
    if len(power) > 1 or len(ground) > 1 or extra:
        named = [f"{name} ({kind})" for kind, names in extra.items() for name in names]
        for kind, rails, key in (("primary_power", power, "related_power_pin"),
                                 ("primary_ground", ground, "related_ground_pin")):
            if len(rails) > 1:
                named.append(_second_rail(kind, rails, key, pins))
        raise RefusedCell(f"{cell}: draws from a second supply, pin {'; '.join(named)}; "
                          "cell refused in this release")
    if not power or not ground:
        raise RefusedCell(f"{cell}: no primary_power or primary_ground pg_pin in the kit")
    bodies = (by_type.get("nwell", ["VPB"])[0], by_type.get("pwell", ["VNB"])[0])
    return Rails(power[0], ground[0], bodies)


def check_clock_gate(cell: str, entry: dict | None):
    """Refuse an integrated clock gate by the kit's mark, before its latch is recognised."""
    kind = (entry or {}).get("clock_gating")
    if kind is not None:
        raise RefusedCell(f"{cell}: an integrated clock gate (clock_gating_integrated_cell "
                          f"\"{kind}\" in the kit's Liberty), which this release does not "
                          "support; cell refused")


def _second_rail(kind: str, rails: list, key: str, pins: dict | None) -> str:
    """The rails of one pg_type beyond the one the outputs relate to, by the kit's pg_type."""
    outputs = {data.get(key) for data in (pins or {}).values() if data["direction"] == "output"}
    if len(outputs) == 1 and outputs <= set(rails):
        main = outputs.pop()
        return (f"{', '.join(rail for rail in rails if rail != main)} ({kind}, beside {main} "
                "of the outputs)")
    return f"{' and '.join(rails)} (each {kind})"


def _compare(check: OutputCheck, ours, kit, variables: list, vectors: list):
    """Truth tables of two Liberty functions over the given vectors."""
    try:
        theirs = parse_function(kit)
        strangers = [pin for pin in theirs.pins if pin not in variables]
        if strangers:
            raise FunctionError(f"shipped function names {', '.join(strangers)}, "
                                "not inputs of the cell")
        for vector in vectors:
            mine, their = ours(vector), theirs(vector)
            if mine != their:
                check.mismatches.append((vector, mine, their))
    except (FunctionSyntaxError, FunctionError) as error:
        check.error = str(error)


def _all_vectors(names: list) -> list:
    return [vector_of(names, index) for index in range(1 << len(names))]


def _sequential_checks(model, state: dict | None, shipped: dict) -> list:
    from egad.logic.sequential import FF

    checks = []
    if state is None or state.get("kind") not in ("ff", "latch"):
        kit_kind = state.get("kind") if state else "no state group"
        check = OutputCheck(model.kind, f"{model.kind} group", None)
        check.error = f"the transistors hold state as an {model.kind}; the kit has {kit_kind}"
        return [check]
    names = list(state.get("names", []))
    if len(names) != 2:
        check = OutputCheck(model.kind, "", None)
        check.error = f"kit {state['kind']} group names {names}, not two"
        return [check]
    attributes = dict(state.get("attributes", {}))
    if state["kind"] != model.kind:
        check = OutputCheck(model.kind, f"{model.kind} group", f"{state['kind']} group")
        check.error = f"the transistors make an {model.kind}, the kit models an {state['kind']}"
        checks.append(check)
        return checks

    # our IQ and IQ_N stand for the kit's own names
    def ours_of(text):
        function = parse_function(text)
        return lambda vector: function({**vector, "IQ": vector[names[0]],
                                        "IQ_N": vector[names[1]]})

    variables = list(model.inputs) + names
    consistent = [vector for vector in _all_vectors(variables)
                  if vector[names[0]] != vector[names[1]]]
    clock, data = ("clocked_on", "next_state") if model.kind == FF else ("enable", "data_in")
    own = {clock: model.clock_function, data: model.next_state,
           "clear": model.clear_function, "preset": model.preset_function}
    for name, text in own.items():
        kit = attributes.get(name)
        check = OutputCheck(name, text or "", kit)
        checks.append(check)
        if text is None and kit is None:
            check.shipped = ""
            continue
        if text is None or kit is None:
            check.error = (f"{name} is {text or 'absent'} from the transistors and "
                           f"{kit or 'absent'} in the kit")
            continue
        _compare(check, ours_of(text), kit, variables, consistent)
    for name in ("clear_preset_var1", "clear_preset_var2"):
        text = getattr(model, name)
        kit = attributes.get(name)
        check = OutputCheck(name, text or "", kit)
        checks.append(check)
        if text is None and kit is None:
            check.shipped = ""
        elif text != kit:
            check.error = f"{name} is {text or 'absent'} from the transistors and " \
                          f"{kit or 'absent'} in the kit"
    for output in model.outputs:
        text = model.output_functions[output]
        check = OutputCheck(output, text, shipped.get(output))
        checks.append(check)
        if check.shipped is None:
            check.error = f"no shipped function for pin {output}"
            continue
        _compare(check, ours_of(text), check.shipped, variables, _all_vectors(variables))
    return checks


def _three_state_checks(graph, levels: list, shipped: dict, three_state: dict) -> list:
    checks = []
    vectors = _all_vectors(graph.inputs)
    for output in graph.outputs:
        function, condition = shipped.get(output), three_state.get(output)
        if condition is None:
            check = OutputCheck(output, "", function)
            check.error = (f"output {output} is not strong 0 or 1 in every vector and the kit "
                           "gives it no three_state")
            checks.append(check)
            continue
        released = [1 if levels[index][output] == Level.Z else 0 for index in range(len(vectors))]
        driven = [1 if levels[index][output] == Level.S1 else 0 for index in range(len(vectors))]
        check = OutputCheck(output, function_string(graph.inputs, driven), function)
        hold = OutputCheck(f"{output} three_state", function_string(graph.inputs, released),
                           condition)
        checks += [check, hold]
        for item in (check, hold):
            if item.shipped is None:
                item.error = f"no shipped function for pin {output}"
        if check.error or hold.error:
            continue
        try:
            kit_function, kit_condition = parse_function(function), parse_function(condition)
            strangers = [pin for pin in kit_function.pins + kit_condition.pins
                         if pin not in graph.inputs]
            if strangers:
                raise FunctionError(f"shipped function names {', '.join(strangers)}, "
                                    "not inputs of the cell")
        except (FunctionSyntaxError, FunctionError) as error:
            check.error = str(error)
            continue
        for index, vector in enumerate(vectors):
            level = levels[index][output]
            off = kit_condition(vector)
            if (level == Level.Z) != bool(off):
                hold.mismatches.append((vector, released[index], off))
            elif not off and level not in (Level.S0, Level.S1):
                check.mismatches.append((vector, str(level), kit_function(vector)))
            elif not off and driven[index] != kit_function(vector):
                check.mismatches.append((vector, driven[index], kit_function(vector)))
    return checks


def check_cell(cell: Subckt, shipped: dict | None, state: dict | None = None,
               pg_pins: dict | None = None, three_state: dict | None = None,
               pins: dict | None = None) -> CellCheck:
    """Our function of one cell against the kit's: output functions, and the ff or latch
    group and three_state conditions where the kit gives them."""
    from egad.logic.sequential import recognise_cell

    result = CellCheck(cell.name)
    try:
        rails = rails_of(cell.name, pg_pins, pins) if pg_pins is not None else None
        graph = analyse(cell, rails)
        if not graph.outputs:
            raise FunctionError(f"{cell.name}: no output port reaches a transistor channel")
        levels = [graph.evaluate(vector_of(graph.inputs, index))
                  for index in range(1 << len(graph.inputs))]
        settled = all(level[output] in (Level.S0, Level.S1) for level in levels
                      for output in graph.outputs)
        unknown = any(level[output] == Level.X for level in levels for output in graph.outputs)
        if not settled and unknown:
            result.model = recognise_cell(graph)
            result.kind = result.model.kind
    except RefusedCell as error:
        result.error, result.refused = str(error), True
        return result
    except (SwitchLevelError, FunctionError) as error:
        result.error = str(error)
        return result

    if shipped is None:
        result.error = f"{cell.name}: no shipped functions given"
        shipped = {}
    if result.model is not None:
        result.outputs = _sequential_checks(result.model, state, shipped)
        return result
    if not settled:
        result.kind = "three-state"
        if not three_state:
            faults = [f"{output}={level[output]} at {vector_text(vector_of(graph.inputs, index))}"
                      for index, level in enumerate(levels) for output in graph.outputs
                      if level[output] not in (Level.S0, Level.S1)]
            result.error = f"{cell.name}: output not strong 0 or 1: {', '.join(faults)}"
            return result
        result.outputs = _three_state_checks(graph, levels, shipped, three_state)
        return result

    table = TruthTable(cell.name, graph.inputs, graph.outputs,
                       {output: [1 if level[output] == Level.S1 else 0 for level in levels]
                        for output in graph.outputs})
    result.table = table
    if state is not None:
        check = OutputCheck(state.get("kind", "state"), "none", f"{state.get('kind')} group")
        check.error = f"the kit models a {state.get('kind')}; the transistors hold no state"
        result.outputs.append(check)

    for output in table.outputs:
        column = table.columns[output]
        check = OutputCheck(output, function_string(table.inputs, column), shipped.get(output))
        result.outputs.append(check)
        if check.shipped is None:
            check.error = f"no shipped function for pin {output}"
            continue
        try:
            kit = parse_function(check.shipped)
            strangers = [pin for pin in kit.pins if pin not in table.inputs]
            if strangers:
                raise FunctionError(f"shipped function names {', '.join(strangers)}, not inputs of the cell")
            expected = kit.table(table.inputs)
        except (FunctionSyntaxError, FunctionError) as error:
            check.error = str(error)
            continue
        for index, (ours, theirs) in enumerate(zip(column, expected)):
            if ours != theirs:
                check.mismatches.append((table.vector(index), ours, theirs))

    for pin in shipped:
        if pin not in table.outputs:
            check = OutputCheck(pin, "", shipped[pin])
            check.error = f"shipped function for {pin}, which drives no transistor channel"
            result.outputs.append(check)
    return result


def _cell(text: str) -> str:
    return text.replace("|", "\\|")


def function_report(results: list, spice: str | None = None, liberty: str | None = None) -> str:
    sources = " and ".join(f"`{source}`" for source in (spice, liberty) if source)
    lines = [f"Generated by `egad function` from {sources or 'the kit'}.", "", "# Cell functions", ""]
    agreeing = sum(result.agrees for result in results)
    lines += [f"{agreeing} of {len(results)} cells agree with the shipped function in every vector.", ""]

    for result in results:
        lines += [f"## {result.cell}", ""]
        if result.error:
            lines += [f"The cell was not compared. The stage reported `{result.error}`.", ""]
        if result.model is not None:
            lines += [describe(result.model), ""]
        if not result.outputs:
            continue
        lines += ["| output | discovered | shipped | disagreeing vectors |", "|---|---|---|---|"]
        for check in result.outputs:
            if check.shipped:
                shipped = f"`{_cell(check.shipped)}`"
            else:
                shipped = "none" if check.shipped == "" else "missing"
            discovered = f"`{_cell(check.discovered)}`" if check.discovered else "none"
            if check.error:
                count = "not compared"
            else:
                count = str(len(check.mismatches)) if check.mismatches else "none"
            lines.append(f"| {check.output} | {discovered} | {shipped} | {count} |")
        lines.append("")

        for check in result.outputs:
            if check.error:
                lines += [f"Output {check.output} was not compared. The stage reported `{check.error}`.", ""]
            if check.mismatches:
                lines += [f"Vectors where {check.output} disagrees:", "",
                          "| vector | discovered | shipped |", "|---|---|---|"]
                lines += [f"| {vector_text(vector)} | {ours} | {kit} |"
                          for vector, ours, kit in check.mismatches]
                lines.append("")
    return "\n".join(lines)


def describe(model) -> str:
    """One sentence on a recognised ff or latch."""
    from egad.logic.sequential import FF

    if model.kind == FF:
        text = (f"The transistors hold state as an ff clocked on the "
                f"{'rising' if model.active else 'falling'} edge of {model.clock}")
    else:
        text = (f"The transistors hold state as a latch open while {model.clock} is "
                f"{'high' if model.active else 'low'}")
    asynchronous = [f"{name} `{function}`" for name, function in
                    (("clear", model.clear_function), ("preset", model.preset_function)) if function]
    if asynchronous:
        text += ", with " + " and ".join(asynchronous)
    return text + ". The rows below compare the recognised group and output functions with the kit's."


def named(cell: str, error: str) -> str:
    return error if error.startswith(f"{cell}:") else f"{cell}: {error}"


def complaints(results: list) -> list:
    """One line per cell that was refused or disagrees, as the report gives it."""
    lines = []
    for result in results:
        if result.error:
            lines.append(named(result.cell, result.error) + "; not compared")
        for check in result.outputs:
            if check.error:
                lines.append(f"{result.cell} {check.output}: {check.error}; not compared")
            elif check.mismatches:
                lines.append(f"{result.cell} {check.output} disagrees with the kit in "
                             f"{len(check.mismatches)} vectors")
    return lines


def run_function(cells, shipped: dict, report_path, liberty: str | None = None,
                 problems: list | None = None, kit_cells: dict | None = None) -> int:
    """kit_cells holds the read_kit_models entries that give state groups and rails."""
    cells = list(cells)
    results = []
    for cell in cells:
        entry = (kit_cells or {}).get(cell.name)
        if kit_cells is not None and entry is None:
            result = CellCheck(cell.name)
            result.error = f"{cell.name}: not a cell of the kit's Liberty"
            results.append(result)
            continue
        try:
            check_clock_gate(cell.name, entry)
        except RefusedCell as error:
            result = CellCheck(cell.name, error=str(error), refused=True)
            results.append(result)
            continue
        three_state = {pin: data["three_state"] for pin, data in entry["pins"].items()
                       if data.get("three_state")} if entry else {}
        results.append(check_cell(cell, shipped.get(cell.name),
                                  entry["state"] if entry else None,
                                  entry["pg_pins"] if entry else None, three_state or None,
                                  entry["pins"] if entry else None))
    if problems is not None:
        problems += complaints(results)
    spice = cells[0].path if cells and cells[0].path else None
    path = Path(report_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(function_report(results, spice, liberty))
    return 0 if results and all(result.agrees for result in results) else 1
