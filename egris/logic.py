import re
from itertools import product

from .errors import EgrisError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*+|^()]))\s*")


class _FunctionReader:
    """Liberty function syntax with OpenSTA's precedence: ! and ' bind tightest, then ^,
    then & * and a space, then + and |."""

    def __init__(self, text, source):
        self.text = text
        self.source = source
        self.tokens = []
        position = 0
        while position < len(text):
            match = _TOKEN.match(text, position)
            if not match or match.end() == position:
                self.fail(f"unexpected {text[position]!r}")
            name, constant, symbol = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", constant == "1"))
            elif symbol:
                self.tokens.append(("op", symbol))
            position = match.end()
        self.position = 0

    def fail(self, why):
        raise EgrisError(f"{self.source}: cannot read the expression {self.text!r} ({why})")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def read(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.read_or()
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def read_or(self):
        tree = self.read_and()
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            tree = ("or", tree, self.read_and())
        return tree

    def read_and(self):
        tree = self.read_xor()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif token is None or not (token[0] != "op" or token[1] in "!("):
                return tree
            tree = ("and", tree, self.read_xor())

    def read_xor(self):
        tree = self.read_unary()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.read_unary())
        return tree

    def read_unary(self):
        token = self.take()
        if token == ("op", "!"):
            return ("not", self.read_unary())
        if token == ("op", "("):
            tree = self.read_or()
            if self.take() != ("op", ")"):
                self.fail("unbalanced parentheses")
        elif token is not None and token[0] in ("name", "const"):
            tree = token
        else:
            self.fail("operand missing")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse_checked(text, inputs, source):
    if not isinstance(text, str):
        raise EgrisError(f"{source}: expression {text!r} is not a string")
    tree = _FunctionReader(text, source).read()
    unknown = names(tree) - set(inputs)
    if unknown:
        raise EgrisError(f"{source}: {text!r} names {', '.join(sorted(unknown))}, "
                         f"which are not input pins ({', '.join(inputs)})")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(child) for child in tree[1:]))


def evaluate(tree, state):
    kind = tree[0]
    if kind == "name":
        return state[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], state)
    left = evaluate(tree[1], state)
    right = evaluate(tree[2], state)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def states(inputs):
    for levels in product((False, True), repeat=len(inputs)):
        yield dict(zip(inputs, levels))


def minterms(tree, inputs):
    return frozenset(tuple(state.values()) for state in states(inputs) if evaluate(tree, state))


def timing_sense(function, pin, inputs, when=None, source="function"):
    """Sense of pin towards the output of function over every input state that satisfies when."""
    inputs = list(inputs)
    if pin not in inputs:
        raise EgrisError(f"{source}: {pin} is not an input pin ({', '.join(inputs)})")
    tree = parse_checked(function, inputs, source)
    condition = None
    if when is not None:
        condition = parse_checked(when, inputs, source)
        if pin in names(condition):
            raise EgrisError(f"{source}: the condition {when!r} of the {pin} arc names {pin} itself")

    rising = falling = False
    side = [name for name in inputs if name != pin]
    for state in states(side):
        if condition is not None and not evaluate(condition, state):
            continue
        low = evaluate(tree, {**state, pin: False})
        high = evaluate(tree, {**state, pin: True})
        if low != high:
            rising |= high
            falling |= low

    if rising and falling:
        return "non_unate"
    if rising:
        return "positive_unate"
    if falling:
        return "negative_unate"
    state_text = f" when {when}" if when is not None else ""
    raise EgrisError(f"{source}: {pin} never moves the output {function!r}{state_text}")


def sdf_condition(when, inputs, source="when"):
    """Verilog form of a product of pin literals, e.g. A0&!A1 gives A0 == 1'b1 && A1 == 1'b0."""
    tree = parse_checked(when, list(inputs), source)
    literals = []
    pending = [tree]
    while pending:
        node = pending.pop(0)
        if node[0] == "and":
            pending[:0] = [node[1], node[2]]
        elif node[0] == "name":
            literals.append(f"{node[1]} == 1'b1")
        elif node[0] == "not" and node[1][0] == "name":
            literals.append(f"{node[1][1]} == 1'b0")
        else:
            raise EgrisError(f"{source}: the condition {when!r} is not a product of pin states")
    return " && ".join(literals)




def parse(text, source="function"):
    return _FunctionReader(text, source).read()


def condition(state):
    """Liberty `when` text of a state, in pin order."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def sensitising_states(function, pin, inputs):
    """Side-input states in which an edge on pin moves the output, with the output's
    direction for a rising pin (+1 or -1)."""
    tree = parse(function)
    side = [name for name in inputs if name != pin]
    found = []
    for state in states(side):
        low = evaluate(tree, {**state, pin: False})
        high = evaluate(tree, {**state, pin: True})
        if low != high:
            found.append(({name: int(level) for name, level in state.items()}, 1 if high else -1))
    return found


def still_states(function, pin, inputs):
    """Side-input states in which the output stays still whatever pin does."""
    tree = parse(function)
    side = [name for name in inputs if name != pin]
    return [{name: int(level) for name, level in state.items()} for state in states(side)
            if evaluate(tree, {**state, pin: False}) == evaluate(tree, {**state, pin: True})]
