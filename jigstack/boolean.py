import re


class ExpressionError(Exception):
    pass


# precedence, tightest first: ! and ', then ^, then & * and juxtaposition, then | and +;
# XOR binds tighter than AND in Liberty, unlike in most languages
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([01])(?![A-Za-z0-9_\[])|([!'&*|+^()])|(\S))")
_NAME, _CONSTANT, _OPERATOR, _STRAY = 1, 2, 3, 4
_OPERAND_START = {"!", "("}


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = []
        for match in _TOKEN.finditer(text):
            kind = match.lastindex
            if kind == _STRAY:
                self.fail(f"unexpected '{match.group(kind)}'", match.start(kind))
            self.tokens.append((kind, match.group(kind), match.start(kind)))
        self.index = 0

    def fail(self, what, position=None):
        if position is None:
            position = self.tokens[self.index][2] if self.index < len(self.tokens) else len(self.text)
        raise ExpressionError(f"{self.text!r}: {what} at column {position + 1}")

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return (None, None, len(self.text))

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.disjunction()
        if self.index < len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek()[1] in ("|", "+"):
            self.index += 1
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("or", *terms)

    def conjunction(self):
        terms = [self.exclusive()]
        while True:
            kind, text, _ = self.peek()
            if text in ("&", "*"):
                self.index += 1
            elif kind not in (_NAME, _CONSTANT) and text not in _OPERAND_START:
                break
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("and", *terms)

    def exclusive(self):
        terms = [self.inversion()]
        while self.peek()[1] == "^":
            self.index += 1
            terms.append(self.inversion())
        return terms[0] if len(terms) == 1 else ("xor", *terms)

    def inversion(self):
        if self.peek()[1] == "!":
            self.index += 1
            return ("not", self.inversion())
        node = self.primary()
        while self.peek()[1] == "'":
            self.index += 1
            node = ("not", node)
        return node

    def primary(self):
        kind, text, _ = self.peek()
        if kind == _NAME:
            self.index += 1
            return ("name", text)
        if kind == _CONSTANT:
            self.index += 1
            return ("constant", text == "1")
        if text == "(":
            self.index += 1
            node = self.disjunction()
            if self.peek()[1] != ")":
                self.fail("missing ')'")
            self.index += 1
            return node
        if text is None:
            self.fail("operand expected at the end")
        self.fail(f"operand expected, found '{text}'")


def _evaluate(node, values):
    operator = node[0]
    if operator == "name":
        return values[node[1]]
    if operator == "constant":
        return node[1]
    if operator == "not":
        return not _evaluate(node[1], values)
    if operator == "and":
        return all(_evaluate(term, values) for term in node[1:])
    if operator == "or":
        return any(_evaluate(term, values) for term in node[1:])
    result = False
    for term in node[1:]:
        result ^= _evaluate(term, values)
    return result


def _names(node, found):
    if node[0] == "name":
        found.add(node[1])
    elif node[0] != "constant":
        for term in node[1:]:
            _names(term, found)
    return found


class Expression:
    def __init__(self, text: str, tree: tuple):
        self.text = text
        self.tree = tree
        self._variables = frozenset(_names(tree, set()))

    def evaluate(self, values: dict[str, bool]) -> bool:
        unbound = self._variables.difference(values)
        if unbound:
            raise ExpressionError(f"{self.text!r}: no value for {', '.join(sorted(unbound))}")
        return _evaluate(self.tree, {name: bool(values[name]) for name in self._variables})

    def variables(self) -> set[str]:
        return set(self._variables)

    def __repr__(self):
        return f"Expression({self.text!r})"


def parse(text: str) -> Expression:
    if not isinstance(text, str):
        raise ExpressionError(f"{text!r} is not an expression string")
    return Expression(text, _Parser(text).parse())


def vectors(names: list[str]) -> list[dict[str, bool]]:
    if len(set(names)) != len(names):
        raise ValueError(f"repeated name in {names}")
    count = len(names)
    return [{name: bool(index >> (count - 1 - position) & 1) for position, name in enumerate(names)}
            for index in range(2 ** count)]
