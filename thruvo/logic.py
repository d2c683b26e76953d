import re

from thruvo.errors import ThruvoError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


def tokens(text):
    found = []
    for name, symbol in TOKEN.findall(text):
        if name:
            found.append(("name", name))
        elif symbol.strip():
            if symbol not in "!&*|+^()":
                raise ThruvoError(f"function {text!r} holds {symbol!r}, which is no Liberty operator we read")
            found.append(("op", symbol))
    if not found:
        raise ThruvoError("empty function")
    return found


def parse(text):
    """A Liberty function as a nested tuple: ('name', A), ('not', x), ('and'|'xor'|'or', x, y).

    Precedence from high to low, as in Liberty: !, ^, & and *, | and +.
    """
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def primary():
        kind, value = peek()
        if kind == "name":
            take()
            return ("name", value)
        if value == "!":
            take()
            return ("not", primary())
        if value == "(":
            take()
            inner = either()
            if peek()[1] != ")":
                raise ThruvoError(f"function {text!r} lacks a closing parenthesis")
            take()
            return inner
        raise ThruvoError(f"function {text!r} is cut short or has {value!r} out of place")

    def binary(lower, symbols, label):
        def level():
            left = lower()
            while peek()[1] in symbols:
                take()
                left = (label, left, lower())
            return left
        return level

    exclusive = binary(primary, ("^",), "xor")
    both = binary(exclusive, ("&", "*"), "and")
    either = binary(both, ("|", "+"), "or")
    tree = either()
    if position != len(items):
        raise ThruvoError(f"function {text!r} has {items[position][1]!r} left over")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise ThruvoError(f"no value for {tree[1]}")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "xor": left != right, "or": left or right}[kind]


def names(tree):
    if tree[0] == "name":
        return [tree[1]]
    found = []
    for part in tree[1:]:
        for name in names(part):
            if name not in found:
                found.append(name)
    return found


def inputs_of(functions):
    """Input pins of a cell's output functions, in order of first use."""
    found = []
    for function in functions.values():
        for name in names(parse(function)):
            if name not in found:
                found.append(name)
    return found


def arcs_of(function, pin):
    """Sense of the arc from pin for a function of pin alone, and the output edge that a rise of pin makes."""
    tree = parse(function)
    others = [name for name in names(tree) if name != pin]
    if others:
        raise ThruvoError(f"function {function!r} also depends on {', '.join(others)}; side states are not built yet")
    low, high = evaluate(tree, {pin: 0}), evaluate(tree, {pin: 1})
    if low == high:
        raise ThruvoError(f"function {function!r} does not depend on {pin}")
    if high:
        return {"sense": "positive_unate", "on_rise": "rise"}
    return {"sense": "negative_unate", "on_rise": "fall"}
