"""Liberty boolean functions of the cell table: evaluate them and derive timing arcs.

A function is the Liberty `function` string of an output pin: pin names, `!` (or a trailing
`'`) for NOT, `&` / `*` / a space for AND, `|` / `+` for OR, `^` for XOR, parentheses and the
constants 0 / 1.  Everything that needs to know how an output follows its inputs (the bench's
vectors and side inputs, characterisation arcs, Liberty timing_sense and `when`) asks here.
"""
import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def _tokens(fn: str):
    out = []
    for name, const, op in _TOKEN.findall(fn.strip()):
        if name:
            out.append(("name", name))
        elif const:
            out.append(("const", int(const)))
        elif op.strip():
            if op not in "!'&*|+^()":
                raise LogicError(f"function {fn!r}: unknown operator {op!r}")
            out.append(("op", op))
    return out


class _Parser:
    """Recursive descent: or := xor ('|'|'+' xor)*; xor := and ('^' and)*;
    and := unary (('&'|'*'|juxtaposition) unary)*; unary := '!' unary | atom "'"*."""

    def __init__(self, fn):
        self.fn, self.toks, self.i = fn, _tokens(fn), 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self):
        tree = self.or_()
        if self.i != len(self.toks):
            raise LogicError(f"function {self.fn!r}: unexpected {self.peek()[1]!r}")
        return tree

    def or_(self):
        node = self.xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.xor())
        return node

    def xor(self):
        node = self.and_()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.and_())
        return node

    def and_(self):
        node = self.unary()
        while True:
            kind, val = self.peek()
            if (kind, val) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, val) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.unary())

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        kind, val = self.take()
        if kind == "name":
            node = ("pin", val)
        elif kind == "const":
            node = ("const", val)
        elif (kind, val) == ("op", "("):
            node = self.or_()
            if self.take() != ("op", ")"):
                raise LogicError(f"function {self.fn!r}: missing ')'")
        else:
            raise LogicError(f"function {self.fn!r}: unexpected {val!r}")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


def _eval(node, values):
    op = node[0]
    if op == "pin":
        if node[1] not in values:
            raise LogicError(f"function uses {node[1]!r}, not an input ({sorted(values)})")
        return bool(values[node[1]])
    if op == "const":
        return bool(node[1])
    if op == "not":
        return not _eval(node[1], values)
    a, b = _eval(node[1], values), _eval(node[2], values)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]


def pins_of(fn: str) -> set:
    names = set()

    def walk(node):
        if node[0] == "pin":
            names.add(node[1])
        for child in node[1:]:
            if isinstance(child, tuple):
                walk(child)
    walk(_Parser(fn).parse())
    return names


def evaluate(fn: str, values: dict) -> int:
    """The function's value (0/1) for input values {pin: 0/1}."""
    return int(_eval(_Parser(fn).parse(), values))


def states(inputs) -> list:
    """Every input state as a dict, in binary order of `inputs` (the first input the most
    significant)."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(state: dict) -> str:
    """Liberty `when` string of an input state, e.g. "!A & ISO"."""
    return " & ".join(p if v else f"!{p}" for p, v in state.items())


@dataclass(frozen=True)
class Arc:
    """A timing arc: `out` follows `pin` while the other inputs are held at `side`."""
    pin: str
    out: str
    sense: str            # positive_unate / negative_unate
    side: tuple = ()      # ((input, 0/1), ...)

    @property
    def inverting(self) -> bool:
        return self.sense == "negative_unate"

    @property
    def side_values(self) -> dict:
        return dict(self.side)

    @property
    def when(self) -> str:
        """Liberty `when` of the side inputs ("" for a one-input cell)."""
        return when(self.side_values)


def arc(fn: str, out: str, inputs, pin: str) -> Arc:
    """The arc from `pin` to `out`: the first side-input state (binary order) under which `out`
    follows `pin`.  A binate (xor-like) or absent dependence is an error: it has no one sense."""
    others = [p for p in inputs if p != pin]
    senses = set()
    first = None
    for side in states(others):
        lo, hi = evaluate(fn, {**side, pin: 0}), evaluate(fn, {**side, pin: 1})
        if lo != hi:
            senses.add("positive_unate" if hi else "negative_unate")
            first = first or side
    if not senses:
        raise LogicError(f"{out} = {fn!r} does not depend on {pin}")
    if len(senses) > 1:
        raise LogicError(f"{out} = {fn!r} is binate in {pin}: no single timing sense")
    return Arc(pin, out, senses.pop(), tuple(first.items()))
