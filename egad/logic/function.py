from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from lark import Lark, UnexpectedInput

from egad import GRAMMARS
from egad.kit.netlist import Subckt
from egad.logic.switchlevel import Level, SwitchLevelError, analyse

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

    @property
    def agrees(self) -> bool:
        return self.error is None and bool(self.outputs) and all(o.agrees for o in self.outputs)


def check_cell(cell: Subckt, shipped: dict | None) -> CellCheck:
    result = CellCheck(cell.name)
    try:
        table = truth_table(cell)
    except (SwitchLevelError, FunctionError) as error:
        result.error = str(error)
        return result
    result.table = table
    if shipped is None:
        result.error = f"{cell.name}: no shipped functions given"
        shipped = {}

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
        if not result.outputs:
            continue
        lines += ["| output | discovered | shipped | disagreeing vectors |", "|---|---|---|---|"]
        for check in result.outputs:
            shipped = f"`{_cell(check.shipped)}`" if check.shipped is not None else "missing"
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
                 problems: list | None = None) -> int:
    cells = list(cells)
    results = [check_cell(cell, shipped.get(cell.name)) for cell in cells]
    if problems is not None:
        problems += complaints(results)
    spice = cells[0].path if cells and cells[0].path else None
    path = Path(report_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(function_report(results, spice, liberty))
    return 0 if results and all(result.agrees for result in results) else 1
