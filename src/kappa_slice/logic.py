"""Boolean functions as Liberty writes them: pin names, 0 and 1, ! (not), & (and), | (or), ^ (xor)
and parentheses; ! binds tightest, then &, then ^, then |.

    f = parse("!(A & B)")
    f.eval({"A": 1, "B": 0})  -> 1
    f.verilog()               -> "~(A & B)"
    f.pins()                  -> {"A", "B"}

Anything else (an unknown character, a missing operand or parenthesis) is a LogicError naming the
expression and the place.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!&|^()]))")


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Expr:
    op: str                  # "pin", "const", "!", "&", "|", "^"
    args: tuple = ()
    name: str = ""
    value: int = 0

    def eval(self, v: dict[str, int]) -> int:
        if self.op == "pin":
            if self.name not in v:
                raise LogicError(f"no value for pin {self.name}")
            return 1 if v[self.name] else 0
        if self.op == "const":
            return self.value
        a = [x.eval(v) for x in self.args]
        if self.op == "!":
            return 1 - a[0]
        if self.op == "&":
            return int(all(a))
        if self.op == "|":
            return int(any(a))
        return a[0] ^ a[1]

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
        parts = []
        for x in self.args:
            s = x.verilog()
            parts.append(f"({s})" if x.op in ("&", "|", "^") and x.op != self.op else s)
        return f" {self.op} ".join(parts)


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise LogicError(f"{text!r}: cannot read from position {pos}")
        out.append(m.group(m.lastindex))
        pos = m.end()
    return out


def parse(text: str) -> Expr:
    toks = _tokens(text)
    if not toks:
        raise LogicError("an empty function")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise LogicError(f"{text!r}: ends where an operand is expected")
        pos += 1
        return toks[pos - 1]

    def binary(op, sub):
        def rule():
            left = sub()
            while peek() == op:
                take()
                left = Expr(op, (left, sub()))
            return left
        return rule

    def atom():
        t = take()
        if t == "!":
            return Expr("!", (atom(),))
        if t == "(":
            e = orr()
            if take() != ")":
                raise LogicError(f"{text!r}: a '(' is not closed")
            return e
        if t in ("0", "1"):
            return Expr("const", value=int(t))
        if t[0].isalpha() or t[0] == "_":
            return Expr("pin", name=t)
        raise LogicError(f"{text!r}: {t!r} where an operand is expected")

    andd = binary("&", atom)
    xor = binary("^", andd)
    orr = binary("|", xor)
    e = orr()
    if pos != len(toks):
        raise LogicError(f"{text!r}: {toks[pos]!r} is left over")
    return e


def states(pins: list[str]):
    """Every assignment of 0/1 to the pins, the first pin the most significant."""
    n = len(pins)
    for k in range(2 ** n):
        yield {p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(pins)}


def when(state: dict[str, int]) -> str:
    """A Liberty `when` string: "A&!B"; "" for no pins."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())
