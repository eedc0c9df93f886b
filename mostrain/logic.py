import itertools
import re

from mostrain.errors import Failure

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class Expression:
    """A Liberty function: ! and ' negate, ^ is exclusive or, & and * are and, | and + are or."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for name, constant, symbol in TOKEN.findall(text.strip()):
            if symbol and symbol not in "!'^&*|+()":
                raise Failure(f"function {text!r} holds an unknown symbol {symbol!r}")
            self.tokens.append(name or constant or symbol)
        self.at = 0
        self.tree = self.either()
        if self.at != len(self.tokens):
            raise Failure(f"function {text!r} cannot be read past {' '.join(self.tokens[:self.at])!r}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise Failure(f"function {self.text!r} ends early")
        self.at += 1
        return token

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.differ())
        return tree

    def differ(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            tree = ("not", self.unary())
        elif token == "(":
            tree = self.either()
            if self.take() != ")":
                raise Failure(f"function {self.text!r} has an unclosed parenthesis")
        elif token in ("0", "1"):
            tree = ("constant", token == "1")
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            tree = ("pin", token)
        else:
            raise Failure(f"function {self.text!r} has {token!r} where a pin was expected")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def names(self):
        found, stack = [], [self.tree]
        while stack:
            node = stack.pop()
            if node[0] == "pin":
                found.append(node[1])
            elif node[0] != "constant":
                stack.extend(reversed(node[1:]))
        return list(dict.fromkeys(found))

    def __call__(self, levels):
        def value(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in levels:
                    raise Failure(f"function {self.text!r} reads {node[1]}, which has no level")
                return bool(levels[node[1]])
            if kind == "constant":
                return node[1]
            if kind == "not":
                return not value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]

        return value(self.tree)


def sensitising(function, inputs, pin):
    """The states of the other inputs in which a change of pin changes the output, with the output's sense."""
    expression = Expression(function)
    others = [name for name in inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low, high = expression({**state, pin: 0}), expression({**state, pin: 1})
        if low != high:
            yield state, "positive_unate" if high else "negative_unate"


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())
