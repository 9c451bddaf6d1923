import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class FunctionError(Exception):
    pass


class Function:
    """A Liberty function (!, &, |, ^ and parentheses) over named inputs."""

    def __init__(self, text):
        self.text = text
        self.tokens = self.split(text)
        self.position = 0
        self.tree = self.expression()
        if self.position != len(self.tokens):
            raise FunctionError(f"function {text!r}: unexpected {self.tokens[self.position]!r}")
        self.inputs = sorted(set(self.names(self.tree)))

    @staticmethod
    def split(text):
        tokens = []
        position = 0
        stripped = text.rstrip()
        while position < len(stripped):
            match = TOKEN.match(stripped, position)
            if match is None:
                raise FunctionError(f"function {text!r}: cannot read {stripped[position:]!r}")
            tokens.append(match.group(1) or match.group(2))
            position = match.end()
        if not tokens:
            raise FunctionError("empty function")
        return tokens

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends too early")
        self.position += 1
        return token

    # GRAMMAR  or over xor over and over not
    def expression(self):
        tree = self.exclusive()
        while self.peek() == "|":
            self.take()
            tree = ("|", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.product()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.product())
        return tree

    def product(self):
        tree = self.factor()
        while self.peek() == "&":
            self.take()
            tree = ("&", tree, self.factor())
        return tree

    def factor(self):
        token = self.take()
        if token == "!":
            return ("!", self.factor())
        if token == "(":
            tree = self.expression()
            if self.take() != ")":
                raise FunctionError(f"function {self.text!r}: missing )")
            return tree
        if token in "&|^)":
            raise FunctionError(f"function {self.text!r}: unexpected {token!r}")
        return token

    def names(self, tree):
        if isinstance(tree, str):
            yield tree
        else:
            for branch in tree[1:]:
                yield from self.names(branch)

    def __call__(self, values):
        return self.evaluate(self.tree, values)

    def evaluate(self, tree, values):
        if isinstance(tree, str):
            if tree not in values:
                raise FunctionError(f"function {self.text!r}: no value for {tree}")
            return bool(values[tree])
        operator = tree[0]
        if operator == "!":
            return not self.evaluate(tree[1], values)
        left = self.evaluate(tree[1], values)
        right = self.evaluate(tree[2], values)
        if operator == "&":
            return left and right
        if operator == "|":
            return left or right
        return left != right
