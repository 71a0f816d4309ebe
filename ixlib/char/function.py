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

STATE = "IQ"  # stored bit of a flop, as in Liberty's ff group
STATE_INVERTED = "IQN"


@dataclass(frozen=True)
class Flop:
    """A rising-edge flip-flop's state: IQ takes next_state at each rise of clock."""
    clock: str
    next_state: object  # expression tree over the inputs
    clear: object = None  # IQ is held at 0 while this is true
    preset: object = None  # IQ is held at 1 while this is true

    @property
    def data(self):
        """The one input that next_state copies."""
        if not isinstance(self.next_state, str):
            raise FunctionError(f"next_state {text(self.next_state)} is not one pin; only such flops are characterised")
        return self.next_state


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict  # output pin: expression tree over the inputs, and over IQ and IQN for a flop
    flop: Flop | None = None

    def value(self, output, state):
        if STATE in state:
            state = {**state, STATE_INVERTED: 1 - state[STATE]}
        return evaluate(self.outputs[output], state)

    def held(self):
        """Levels of the inputs other than clock and data that keep clear and preset inactive."""
        flop = self.flop
        moving = [flop.clock, flop.data]
        others = [name for name in self.inputs if name not in moving]
        for bits in itertools.product((0, 1), repeat=len(others)):
            fixed = dict(zip(others, bits))
            quiet = True
            for moved in itertools.product((0, 1), repeat=len(moving)):
                state = {**fixed, **dict(zip(moving, moved))}
                if any(tree is not None and evaluate(tree, state) for tree in (flop.clear, flop.preset)):
                    quiet = False
            if quiet:
                return fixed
        raise FunctionError(f"{self.name}: no level of {', '.join(others)} keeps clear and preset inactive")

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
# Our cells' functional bodies use gate primitives and continuous assignments, and a flop
# one block `always @(posedge CLK) Q <= D;`.

PRIMITIVES = {"not": "!", "buf": "", "and": "&", "or": "|", "xor": "^", "nand": "!&", "nor": "!|", "xnor": "!^"}
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
STATEMENT = re.compile(r"[^;]*;")
ALWAYS = re.compile(r"\balways\s*@\s*\(\s*(\w+)\s+(\w+)\s*\)\s*(begin\b(.*?)\bend\b|[^;]*;)", re.S)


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

    # FLOP
    flop = None
    registers = {}
    blocks = list(ALWAYS.finditer(body))
    if len(blocks) > 1:
        raise FunctionError(f"{where}: {len(blocks)} always blocks; a cell holds one flop at most")
    for block in blocks:
        edge, clock = block[1], block[2]
        if edge != "posedge":
            raise FunctionError(f"{where}: 'always @({edge} {clock})' is not read; only rising-edge flops are")
        statements = block[4] if block[4] is not None else block[3]
        for statement in STATEMENT.findall(statements):
            words = statement.strip().rstrip(";").strip()
            target, arrow, expression = words.partition("<=")
            if not arrow or not re.fullmatch(r"\s*\w+\s*", target):
                raise FunctionError(f"{where}: cannot read '{words}' in the always block")
            registers[target.strip()] = _verilog_expression(expression, where)
        if len(registers) != 1:
            raise FunctionError(f"{where}: the always block sets {len(registers)} registers; a flop holds one bit")
        body = body[:block.start()] + body[block.end():]
        flop = Flop(clock, next(iter(registers.values())))

    inputs, outputs, definitions = [], [], {}
    for statement in STATEMENT.findall(body):
        words = statement.strip().rstrip(";").strip()
        if not words:
            continue
        keyword, _, rest = words.partition(" ")
        if keyword == "output" and re.match(r"reg\b", rest.strip()):
            rest = rest.strip()[3:]
        if keyword in ("input", "output", "wire", "reg"):
            declared = [name.strip() for name in rest.split(",") if name.strip()]
            if not all(re.fullmatch(r"\w+", name) for name in declared):
                raise FunctionError(f"{where}: cannot read '{words}'")
            if keyword == "reg" and set(declared) - set(registers):
                raise FunctionError(f"{where}: reg {', '.join(sorted(set(declared) - set(registers)))} "
                                    f"is set by no always block")
            {"input": inputs, "output": outputs, "wire": [], "reg": []}[keyword].extend(declared)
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
    for register in registers:
        if register in definitions:
            raise FunctionError(f"{where}: {register} is set by the always block and driven again")
        definitions[register] = STATE
    if flop is not None:
        for name in {flop.clock} | names(flop.next_state):
            if name not in inputs:
                raise FunctionError(f"{where}: the flop reads {name}, which is no input")
        if flop.clock in names(flop.next_state):
            raise FunctionError(f"{where}: the flop's clock {flop.clock} is also its data")
    functions = {}
    for output in outputs:
        if output not in definitions:
            raise FunctionError(f"{where}: output {output} is never driven")
        tree = _substitute(definitions[output], definitions, where)
        stray = names(tree) - set(inputs) - ({STATE} if flop else set())
        if stray:
            raise FunctionError(f"{where}: {output} depends on {', '.join(sorted(stray))}, which is no input")
        if flop and names(tree) & set(inputs):
            raise FunctionError(f"{where}: {output} mixes inputs with the stored bit; only a flop's outputs "
                                f"IQ and !IQ are characterised")
        functions[output] = tree
    return Cell(cell, inputs, functions, flop)


# LIBERTY

def from_liberty(path, cell):
    from ixlib import liberty

    path = Path(path)
    group = liberty.find_cell(liberty.parse(path, FunctionError), cell, path, FunctionError)
    flop = None
    for kind in ("latch", "statetable", "ff_bank", "latch_bank"):
        if group.get_groups(kind):
            raise FunctionError(f"{path}: {cell} has a {kind} group; only ff cells are characterised")
    ffs = group.get_groups("ff")
    variables = {}
    if len(ffs) > 1:
        raise FunctionError(f"{path}: {cell} has {len(ffs)} ff groups")
    if ffs:
        where = f"{path}: {cell} ff"
        declared = [str(name).strip('"') for name in ffs[0].args]
        if len(declared) != 2:
            raise FunctionError(f"{where}: needs two state names, not {len(declared)}")
        variables = dict(zip(declared, (STATE, STATE_INVERTED)))
        fields = {}
        for key in ("clocked_on", "next_state", "clear", "preset"):
            value = ffs[0][key]
            fields[key] = None if value is None else parse(str(value).strip('"'), f"{where} {key}")
        if fields["clocked_on"] is None or fields["next_state"] is None:
            raise FunctionError(f"{where}: needs clocked_on and next_state")
        if not isinstance(fields["clocked_on"], str):
            raise FunctionError(f"{where}: clocked_on {text(fields['clocked_on'])} is not one pin; "
                                f"only rising-edge flops are characterised")
        if ffs[0]["clear_preset_var1"] is not None or ffs[0]["clocked_on_also"] is not None:
            raise FunctionError(f"{where}: clear_preset_var1 and clocked_on_also are not characterised")
        flop = Flop(fields["clocked_on"], fields["next_state"], fields["clear"], fields["preset"])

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
            outputs[name] = _rename(parse(str(function).strip('"'), f"{path}: {cell}/{name}"), variables)
    if not inputs or not outputs:
        raise FunctionError(f"{path}: {cell} needs at least one input and one output")
    for output, tree in outputs.items():
        stray = names(tree) - set(inputs) - set(variables.values())
        if stray:
            raise FunctionError(f"{path}: {cell}/{output} depends on {', '.join(sorted(stray))}, which is no input")
    if flop is not None:
        for tree in (flop.next_state, flop.clear, flop.preset, flop.clock):
            if tree is not None and names(tree) - set(inputs):
                raise FunctionError(f"{path}: {cell} ff reads {', '.join(sorted(names(tree) - set(inputs)))}, "
                                    f"which is no input")
    return Cell(cell, inputs, outputs, flop)


def _rename(tree, variables):
    if isinstance(tree, str):
        return variables.get(tree, tree)
    return (tree[0],) + tuple(_rename(branch, variables) for branch in tree[1:])
