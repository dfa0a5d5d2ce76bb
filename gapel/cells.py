"""Cell logic and the events of combinational and three-state cells."""

import itertools
import re
from dataclasses import dataclass, field


class LogicError(Exception):
    pass


# Liberty function parser

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


def _tokens(text):
    position = 0
    out = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"cannot parse function {text!r} at {text[position:]!r}")
        position = match.end()
        kind = match.lastgroup
        out.append((kind, match.group(kind)))
    return out


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self.parse_or()
        if self.position != len(self.tokens):
            raise LogicError(f"trailing text in function {self.text!r}")
        return tree

    def parse_or(self):
        left = self.parse_xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            left = ("or", left, self.parse_xor())
        return left

    def parse_xor(self):
        left = self.parse_and()
        while self.peek() == ("op", "^"):
            self.take()
            left = ("xor", left, self.parse_and())
        return left

    def parse_and(self):
        left = self.parse_not()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                pass  # juxtaposition is AND in Liberty
            else:
                return left
            left = ("and", left, self.parse_not())

    def parse_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value == "1")
        if (kind, value) == ("op", "("):
            node = self.parse_or()
            if self.take() != ("op", ")"):
                raise LogicError(f"unbalanced parenthesis in {self.text!r}")
            return node
        raise LogicError(f"unexpected {value!r} in function {self.text!r}")


def parse_function(text):
    return _Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"function uses {tree[1]}, which has no value")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(child) for child in tree[1:]))


# Events

@dataclass(frozen=True)
class Event:
    """One input pin with the other inputs held: an arc or a hidden event."""

    pin: str
    side: tuple            # ((pin, value), ...) in port order
    outputs: tuple         # ((output, sense), ...) for outputs that switch
    # ((output, level), ...) for three-state outputs that this pin turns off and on: the rising
    # edge releases the output (disable) and the falling edge drives it to level (enable)
    released: tuple = ()

    @property
    def kind(self):
        if self.outputs:
            return "arc"
        return "three_state" if self.released else "hidden"

    def label(self):
        state = "".join(f"{pin}{int(value)}" for pin, value in self.side)
        return f"{self.pin}_{state}" if state else self.pin


@dataclass
class Cell:
    name: str
    full_name: str
    inputs: list
    outputs: list
    functions: dict
    area: float
    combinational: bool
    # An input edge that moves more than one output books its whole energy on the first of
    # them in this order, and only the change with its own load on each of the others.
    booking: tuple = ()
    # output -> parsed condition under which the output is off (high impedance)
    three_state: dict = field(default_factory=dict)

    def output_values(self, values):
        """Each output's level, or None for a three-state output that is off."""
        out = {}
        for output in self.outputs:
            off = output in self.three_state and evaluate(self.three_state[output], values)
            out[output] = None if off else evaluate(self.functions[output], values)
        return out

    def first_moved(self, event):
        """The output that carries an arc event's whole energy: the first that it moves in booking order."""
        moved = {output for output, _ in event.outputs}
        for output in self.booking or self.outputs:
            if output in moved:
                return output
        raise LogicError(f"cell {self.name}: event {event.label()} moves no output")

    def books_second(self, event, output):
        """Whether an event moves the output and books only the change of its own load on it."""
        return output in dict(event.outputs) and output != self.first_moved(event)


def cell_from_spec(spec, name):
    if name not in spec.cells:
        raise LogicError(f"spec has no cell {name!r}")
    entry = spec.cells[name]
    functions = {}
    for out in entry["outputs"]:
        if out not in entry["function"]:
            raise LogicError(f"cell {name}: output {out} has no function")
        functions[out] = parse_function(entry["function"][out])
    three_state = three_state_conditions(name, entry)
    combinational = "ff" not in entry
    if combinational:
        for out, tree in functions.items():
            unknown = pins_of(tree) - set(entry["inputs"])
            if unknown:
                raise LogicError(f"cell {name}: function of {out} uses unknown pins {sorted(unknown)}")
    outputs = list(entry["outputs"])
    first = entry.get("first_output", outputs[0] if len(outputs) == 1 else None)
    if first not in outputs:
        raise LogicError(f"cell {name}: first_output must name one of its outputs {outputs}, "
                         f"since an input edge may move more than one")
    booking = tuple([first] + [out for out in outputs if out != first])
    return Cell(name, spec.full_name(name), list(entry["inputs"]), outputs,
                functions, float(entry["area"]), combinational, booking, three_state)


def three_state_conditions(name, entry):
    """The parsed three_state table of a cell: output -> the condition under which it is off.

    The table must name outputs of the cell, each with a condition over its inputs that holds
    for some input values and not for others. A cell without the key has none.
    """
    table = entry.get("three_state")
    if table is None:
        return {}
    where = f"cell {name}: three_state"
    if not isinstance(table, dict) or not table:
        raise LogicError(f"{where} must be a table of outputs and their conditions, such as "
                         f"three_state = {{ Z = \"TE_B\" }}, and is {table!r}")
    inputs = list(entry["inputs"])
    out = {}
    for output, text in table.items():
        if output not in entry["outputs"]:
            raise LogicError(f"{where} names {output}, which is not one of its outputs {list(entry['outputs'])}")
        if not isinstance(text, str) or not text.strip():
            raise LogicError(f"{where} of {output} is {text!r}, where a condition over its inputs was expected")
        try:
            tree = parse_function(text)
        except LogicError as error:
            raise LogicError(f"{where} of {output}: {error}") from error
        unknown = pins_of(tree) - set(inputs)
        if unknown:
            raise LogicError(f"{where} of {output} uses {', '.join(sorted(unknown))}, which are not its inputs")
        levels = {evaluate(tree, dict(zip(inputs, bits)))
                  for bits in itertools.product((False, True), repeat=len(inputs))}
        if levels != {False, True}:
            state = "always" if levels == {True} else "never"
            raise LogicError(f"{where} of {output}, {text!r}, holds {state}, so {output} is no three-state output")
        out[output] = tree
    return out


def enumerate_events(cell):
    """Every input pin under every assignment of the other inputs.

    A three-state output that is off has a level of its own, high impedance. An edge that moves
    an output between 0 and 1 is an arc, one that turns an output off and on is a three-state
    event, and one that moves no output is hidden.
    """
    if not cell.combinational:
        raise LogicError(f"cell {cell.name}: event enumeration covers combinational and three-state cells only")
    events = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((False, True), repeat=len(others)):
            side = dict(zip(others, bits))
            low = cell.output_values({**side, pin: False})
            high = cell.output_values({**side, pin: True})
            switching = []
            released = []
            for out in cell.outputs:
                if low[out] == high[out]:
                    continue
                if low[out] is None or high[out] is None:
                    if high[out] is not None:
                        raise LogicError(f"cell {cell.name}: a rising {pin} turns {out} on, and only a rising "
                                         f"edge that turns an output off is described")
                    released.append((out, low[out]))
                else:
                    switching.append((out, "positive_unate" if high[out] else "negative_unate"))
            if switching and released:
                raise LogicError(f"cell {cell.name}: one edge of {pin} both moves and releases outputs")
            events.append(Event(pin, tuple(side.items()), tuple(switching), tuple(released)))
    return events


def condition(states, pins):
    """Liberty `when` text for the OR of side states, or '' when they cover every state."""
    states = [dict(state) for state in states]
    if not states:
        raise LogicError("no state to write a condition for")
    if not pins:
        return ""
    if len({tuple(sorted(s.items())) for s in states}) == 2 ** len(pins):
        return ""
    terms = _minimise(states, pins)
    return " | ".join("&".join(("" if value else "!") + pin for pin, value in term) for term in terms)


def _minimise(states, pins):
    """Merge minterms that differ in one pin, until none can be merged."""
    terms = {tuple((pin, state[pin]) for pin in pins) for state in states}
    while True:
        merged = set()
        used = set()
        terms_list = sorted(terms)
        for first, second in itertools.combinations(terms_list, 2):
            if len(first) != len(second) or [p for p, _ in first] != [p for p, _ in second]:
                continue
            differ = [i for i, (a, b) in enumerate(zip(first, second)) if a[1] != b[1]]
            if len(differ) == 1:
                merged.add(tuple(item for i, item in enumerate(first) if i != differ[0]))
                used.update((first, second))
        if not merged:
            return sorted(terms, key=lambda term: (len(term), term))
        terms = (terms - used) | merged


def covers(when, values):
    """Whether a written `when` holds for the pin values."""
    if when == "":
        return True
    return evaluate(parse_function(when), values)
