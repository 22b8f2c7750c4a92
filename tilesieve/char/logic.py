"""Liberty Boolean functions: parsing, evaluation and the arcs that they imply."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])\b|(?P<op>[!'&*|+^()]))")


class FunctionError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"function {text!r}: cannot read {text[position:]!r}")
        tokens.append(match.group(match.lastgroup))
        position = match.end()
    if not tokens:
        raise FunctionError("function is empty")
    return tokens


class _Parser:
    # precedence, lowest first: | +, ^, & * and juxtaposition, prefix ! and postfix '
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        tree = self.disjunction()
        if self.peek() is not None:
            raise FunctionError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def disjunction(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.conjunction()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.unary()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", "^", ")", "'"):
                return tree
            tree = ("and", tree, self.unary())

    def unary(self):
        token = self.take()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends too early")
        if token == "!":
            tree = ("not", self.unary())
        elif token == "(":
            tree = self.disjunction()
            if self.take() != ")":
                raise FunctionError(f"function {self.text!r}: unbalanced parenthesis")
        elif token in ("0", "1"):
            tree = ("const", token == "1")
        elif token[0].isalpha() or token[0] == "_":
            tree = ("var", token)
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple

    @property
    def variables(self) -> list[str]:
        found = []

        def walk(node):
            if node[0] == "var":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def __call__(self, values: dict) -> bool:
        def evaluate(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "var":
                if node[1] not in values:
                    raise FunctionError(f"function {self.text!r}: no value for {node[1]}")
                return bool(values[node[1]])
            if kind == "not":
                return not evaluate(node[1])
            left, right = evaluate(node[1]), evaluate(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]
        return evaluate(self.tree)


def parse(text: str) -> Function:
    return Function(text, _Parser(text).parse())


def parse_over(text: str, known: list[str]) -> Function:
    """A function whose variables are all among the known names."""
    function = parse(text)
    unknown = [name for name in function.variables if name not in known]
    if unknown:
        raise FunctionError(f"function {text!r} names {', '.join(unknown)}, "
                            f"which is not one of {', '.join(known) or 'no pin'}")
    return function


def states(names: list[str]):
    """Every assignment of the names, the all-low one first."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str  # positive_unate or negative_unate
    sides: tuple  # side states (dicts frozen as tuples) under which the output follows the related pin


def arcs(function: Function, output: str, inputs: list[str]) -> list[Arc]:
    """The combinational arcs of one output, one for each input that can switch it."""
    found = []
    for related in inputs:
        others = [name for name in inputs if name != related]
        senses, sides = set(), []
        for side in states(others):
            low = function({**side, related: 0})
            high = function({**side, related: 1})
            if low != high:
                senses.add("positive_unate" if high else "negative_unate")
                sides.append(tuple(sorted(side.items())))
        if not sides:
            continue
        if len(senses) > 1:
            raise FunctionError(f"{output} = {function.text} is not unate in {related}; "
                                f"non-unate arcs need a when condition for each side state, which is not built")
        found.append(Arc(related, output, senses.pop(), tuple(sides)))
    return found


def condition(state: dict) -> str:
    """A Liberty when string for a state, in the order given."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())
