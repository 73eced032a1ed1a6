import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|(.))")


class FunctionError(Exception):
    pass


def parse(text):
    """Function string to a nested tuple: ("pin", name), ("const", v), ("not", e),
    ("and" | "or" | "xor", left, right)."""
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, operator = match.groups()
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif operator and not operator.isspace():
            tokens.append(("op", operator))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        left = both()
        while peek() in (("op", "+"), ("op", "|")):
            take()
            left = ("or", left, both())
        return left

    # Two operands side by side are ANDed, as Liberty allows.
    def both():
        left = exclusive()
        while True:
            following = peek()
            if following in (("op", "*"), ("op", "&")):
                take()
            elif not (following and (following[0] != "op" or following[1] in "(!")):
                return left
            left = ("and", left, exclusive())

    def exclusive():
        left = unary()
        while peek() == ("op", "^"):
            take()
            left = ("xor", left, unary())
        return left

    def unary():
        if peek() == ("op", "!"):
            take()
            return ("not", unary())
        token = take() if peek() else None
        if token is None:
            raise FunctionError(f"function {text!r} ends early")
        if token == ("op", "("):
            inner = either()
            if peek() != ("op", ")"):
                raise FunctionError(f"function {text!r} has an unclosed bracket")
            take()
            node = inner
        elif token[0] in ("pin", "const"):
            node = token
        else:
            raise FunctionError(f"function {text!r} has {token[1]!r} where an operand belongs")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    tree = either()
    if position != len(tokens):
        raise FunctionError(f"function {text!r} does not parse past {tokens[position][1]!r}")
    return tree


def names_in(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names_in(branch) for branch in tree[1:]))


def evaluate(tree, values):
    """0 or 1 for a parsed function, with a value for every name in it."""
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for {tree[1]}")
        return int(bool(values[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def value(text, values):
    """0 or 1 for a function string."""
    return evaluate(parse(text), values)
