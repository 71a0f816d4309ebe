"""Logic functions of cells, read from our Verilog bodies or from a kit Liberty file."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path


class FunctionError(ValueError):
    pass


# EXPRESSIONS
# An expression is kept in Liberty syntax (! & | ^ and parentheses), which both
# readers produce and the Liberty writer copies as it is.

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w]*)|(.))")
OPERATORS = {"!", "&", "|", "^", "(", ")"}
ALIASES = {"*": "&", "+": "|"}  # Liberty's other spellings of AND and OR


def _tokens(text, where):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, symbol = match.groups()
        if name:
            tokens.append(name)
        elif symbol in OPERATORS or symbol in ALIASES:
            tokens.append(ALIASES.get(symbol, symbol))
        elif symbol and not symbol.isspace():
            raise FunctionError(f"{where}: '{symbol}' is not an operator of a cell function")
        position = match.end()
    if not tokens:
        raise FunctionError(f"{where}: empty function")
    return tokens


class _Parser:
    """Recursive descent over ! (highest), &, ^ and | (lowest)."""

    def __init__(self, tokens, where):
        self.tokens = tokens
        self.position = 0
        self.where = where

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"{self.where}: the function ends too early")
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"{self.where}: unexpected '{self.peek()}'")
        return tree

    def binary(self, symbol, lower):
        tree = lower()
        while self.peek() == symbol:
            self.take()
            tree = (symbol, tree, lower())
        return tree

    def either(self):
        return self.binary("|", self.exclusive)

    def exclusive(self):
        return self.binary("^", self.both)

    def both(self):
        return self.binary("&", self.unary)

    def unary(self):
        token = self.take()
        if token == "!":
            return ("!", self.unary())
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"{self.where}: missing ')'")
            return tree
        if token in OPERATORS:
            raise FunctionError(f"{self.where}: unexpected '{token}'")
        return token


def parse(text, where="function"):
    return _Parser(_tokens(text, where), where).parse()


def names(tree):
    if isinstance(tree, str):
        return {tree}
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values):
    if isinstance(tree, str):
        return values[tree]
    if tree[0] == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]


def _operands(tree, symbol):
    if isinstance(tree, tuple) and tree[0] == symbol:
        return _operands(tree[1], symbol) + _operands(tree[2], symbol)
    return [tree]


def text(tree, outer=True):
    """Liberty text of a tree, with chains of one operator written flat, as in (A&B)|(A&C)|(B&C)."""
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return f"!{tree[1]}" if isinstance(tree[1], str) else f"!({text(tree[1])})"
    joined = tree[0].join(text(operand, outer=False) for operand in _operands(tree, tree[0]))
    return joined if outer else f"({joined})"


# CELLS

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict  # output pin: expression tree over the inputs

    def value(self, output, state):
        return evaluate(self.outputs[output], state)

    def states(self):
        """Every input vector, as {pin: 0 or 1}, in counting order with the first input as the high bit."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def side_states(self, pin, output):
        """States of the other inputs in which a change on pin changes output."""
        others = [name for name in self.inputs if name != pin]
        found = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if self.value(output, {**side, pin: 0}) != self.value(output, {**side, pin: 1}):
                found.append(side)
        return found

    def sense(self, pin, output):
        senses = set()
        for side in self.side_states(pin, output):
            senses.add("positive_unate" if self.value(output, {**side, pin: 1}) else "negative_unate")
        if not senses:
            raise FunctionError(f"{self.name}: output {output} does not depend on {pin}")
        if len(senses) > 1:
            raise FunctionError(f"{self.name}: {pin} to {output} is not unate; such arcs are not characterised")
        return senses.pop()


def condition(state):
    """A Liberty `when` string for an input state."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


# VERILOG BODIES
# Our cells' functional bodies use gate primitives and continuous assignments only.

PRIMITIVES = {"not": "!", "buf": "", "and": "&", "or": "|", "xor": "^", "nand": "!&", "nor": "!|", "xnor": "!^"}
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
STATEMENT = re.compile(r"[^;]*;")


def _verilog_expression(text, where):
    text = text.replace("~", "!")
    if re.search(r"&&|\|\||[?:{}\[\]'+\-*/<>=]", text):
        raise FunctionError(f"{where}: '{text.strip()}' uses an operator the function reader does not take")
    return parse(text, where)


def _substitute(tree, definitions, where, depth=0):
    if depth > 50:
        raise FunctionError(f"{where}: the wires form a loop")
    if isinstance(tree, str):
        if tree in definitions:
            return _substitute(definitions[tree], definitions, where, depth + 1)
        return tree
    return (tree[0],) + tuple(_substitute(branch, definitions, where, depth + 1) for branch in tree[1:])


def from_verilog(path, cell):
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"{path}: Verilog file not found")
    source = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    body = None
    for match in MODULE.finditer(source):
        if match[1] == cell:
            body = match[3]
    if body is None:
        raise FunctionError(f"{path}: no module {cell}")
    where = f"{path}: {cell}"
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", " ", body, flags=re.S)

    inputs, outputs, definitions = [], [], {}
    for statement in STATEMENT.findall(body):
        words = statement.strip().rstrip(";").strip()
        if not words:
            continue
        keyword, _, rest = words.partition(" ")
        if keyword in ("input", "output", "wire"):
            declared = [name.strip() for name in rest.split(",") if name.strip()]
            if not all(re.fullmatch(r"\w+", name) for name in declared):
                raise FunctionError(f"{where}: cannot read '{words}'")
            {"input": inputs, "output": outputs, "wire": []}[keyword].extend(declared)
        elif keyword == "assign":
            target, equals, expression = rest.partition("=")
            if not equals or not re.fullmatch(r"\s*\w+\s*", target):
                raise FunctionError(f"{where}: cannot read '{words}'")
            definitions[target.strip()] = _verilog_expression(expression, where)
        elif keyword in PRIMITIVES:
            match = re.fullmatch(r"\w+\s*(?:\w+\s*)?\(([^)]*)\)", words)
            if not match:
                raise FunctionError(f"{where}: cannot read '{words}'")
            terminals = [name.strip() for name in match[1].split(",")]
            operator = PRIMITIVES[keyword]
            if len(terminals) < 2 or (operator in ("!", "") and len(terminals) != 2):
                raise FunctionError(f"{where}: wrong terminal count in '{words}'")
            target, sources = terminals[0], terminals[1:]
            if operator in ("!", ""):
                tree = sources[0]
            else:
                tree = sources[0]
                for source_name in sources[1:]:
                    tree = (operator[-1], tree, source_name)
            definitions[target] = ("!", tree) if operator.startswith("!") else tree
        elif keyword == "`timescale":
            continue
        else:
            raise FunctionError(f"{where}: '{keyword}' is not read; only primitives and assign are combinational")

    if not inputs or not outputs:
        raise FunctionError(f"{where}: needs at least one input and one output")
    functions = {}
    for output in outputs:
        if output not in definitions:
            raise FunctionError(f"{where}: output {output} is never driven")
        tree = _substitute(definitions[output], definitions, where)
        stray = names(tree) - set(inputs)
        if stray:
            raise FunctionError(f"{where}: {output} depends on {', '.join(sorted(stray))}, which is no input")
        functions[output] = tree
    return Cell(cell, inputs, functions)


# LIBERTY

def from_liberty(path, cell):
    from ixlib import liberty

    path = Path(path)
    group = liberty.find_cell(liberty.parse(path, FunctionError), cell, path, FunctionError)
    inputs, outputs = [], {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        direction = str(pin["direction"]).strip('"')
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            function = pin["function"]
            if function is None:
                raise FunctionError(f"{path}: {cell} output {name} has no function")
            outputs[name] = parse(str(function).strip('"'), f"{path}: {cell}/{name}")
    if not inputs or not outputs:
        raise FunctionError(f"{path}: {cell} needs at least one input and one output")
    for output, tree in outputs.items():
        stray = names(tree) - set(inputs)
        if stray:
            raise FunctionError(f"{path}: {cell}/{output} depends on {', '.join(sorted(stray))}, which is no input")
    return Cell(cell, inputs, outputs)
