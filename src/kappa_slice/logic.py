# ------------------------------------------------------------------------------------------
# logic.py   Boolean functions as Liberty writes them
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass

# A token is a pin name, 0 or 1, one of the operators ! (not), & (and), | (or) and ^ (xor), or a
# parenthesis.
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!&|^()]))")


class LogicError(Exception):
    pass


# --- expressions -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Expr:
    op: str                  # "pin", "const", "!", "&", "|", "^"
    args: tuple = ()
    name: str = ""
    value: int = 0

    def eval(self, levels: dict[str, int]) -> int:
        if self.op == "pin":
            if self.name not in levels:
                raise LogicError(f"no value for pin {self.name}")
            return 1 if levels[self.name] else 0
        if self.op == "const":
            return self.value
        operands = [x.eval(levels) for x in self.args]
        if self.op == "!":
            return 1 - operands[0]
        if self.op == "&":
            return int(all(operands))
        if self.op == "|":
            return int(any(operands))
        return operands[0] ^ operands[1]

    def pins(self) -> set[str]:
        if self.op == "pin":
            return {self.name}
        return set().union(*(x.pins() for x in self.args)) if self.args else set()

    def verilog(self) -> str:
        if self.op == "pin":
            return self.name
        if self.op == "const":
            return f"1'b{self.value}"
        if self.op == "!":
            inner = self.args[0].verilog()
            return f"~{inner}" if self.args[0].op in ("pin", "const") else f"~({inner})"

        # An operand with another binary operator is parenthesised.
        parts = []
        for x in self.args:
            inner = x.verilog()
            parts.append(f"({inner})" if x.op in ("&", "|", "^") and x.op != self.op else inner)
        return f" {self.op} ".join(parts)


# --- parser ------------------------------------------------------------------------------------

def _tokens(text: str) -> list[str]:
    out, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"{text!r}: cannot read from position {position}")
        out.append(match.group(match.lastindex))
        position = match.end()
    return out


def parse(text: str) -> Expr:
    """A LogicError, naming the expression and the place, for anything that does not read."""
    tokens = _tokens(text)
    if not tokens:
        raise LogicError("an empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LogicError(f"{text!r}: ends where an operand is expected")
        position += 1
        return tokens[position - 1]

    def binary(operator, operand):
        def rule():
            left = operand()
            while peek() == operator:
                take()
                left = Expr(operator, (left, operand()))
            return left
        return rule

    def atom():
        token = take()
        if token == "!":
            return Expr("!", (atom(),))
        if token == "(":
            inner = disjunction()
            if take() != ")":
                raise LogicError(f"{text!r}: a '(' is not closed")
            return inner
        if token in ("0", "1"):
            return Expr("const", value=int(token))
        if token[0].isalpha() or token[0] == "_":
            return Expr("pin", name=token)
        raise LogicError(f"{text!r}: {token!r} where an operand is expected")

    # precedence
    # ! binds tightest, then &, then ^, then |.
    conjunction = binary("&", atom)
    exclusive = binary("^", conjunction)
    disjunction = binary("|", exclusive)
    expression = disjunction()
    if position != len(tokens):
        raise LogicError(f"{text!r}: {tokens[position]!r} is left over")
    return expression


# --- states ------------------------------------------------------------------------------------

def states(pins: list[str]):
    """Every assignment of 0/1 to the pins, the first pin the most significant."""
    count = len(pins)
    for k in range(2 ** count):
        yield {p: (k >> (count - 1 - i)) & 1 for i, p in enumerate(pins)}


def when(state: dict[str, int]) -> str:
    """A Liberty `when` string such as "A&!B", or "" for no pins."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())
