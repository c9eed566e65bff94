"""Liberty Boolean expressions (function, next_state, when): parse once, evaluate on a dict.

Operators as the Liberty reference gives them: ! and postfix ' (not), & * and a blank between
two operands (and), | + (or), ^ (xor), parentheses, the constants 0 and 1.  Standard library
only; nothing of alder.char (the independent check must not share the characterizer's reader).
"""
from __future__ import annotations

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class ExprError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.strip().strip('"')
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        tok = m.group(1) or m.group(2) or m.group(3)
        if tok and not tok.isspace():
            out.append(tok)
    return out


class Expr:
    """A parsed expression: Expr("!(A&B)")({"A": 1, "B": 0}) == 1."""

    def __init__(self, text: str):
        self.text = text
        self._toks = _tokens(text)
        self._i = 0
        self._tree = self._or()
        if self._i != len(self._toks):
            raise ExprError(f"cannot parse {text!r} at {' '.join(self._toks[self._i:])!r}")

    # grammar: or := xor (('|'|'+') xor)* ; xor := and ('^' and)* ; and := unary (('&'|'*'|<juxtaposed>) unary)*
    def _peek(self):
        return self._toks[self._i] if self._i < len(self._toks) else None

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._i += 1
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._i += 1
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            t = self._peek()
            if t in ("&", "*"):
                self._i += 1
            elif t is None or t in ("|", "+", "^", ")", "'"):
                return node
            node = ("and", node, self._unary())

    def _unary(self):
        t = self._peek()
        if t == "!":
            self._i += 1
            node = ("not", self._unary())
        elif t == "(":
            self._i += 1
            node = self._or()
            if self._peek() != ")":
                raise ExprError(f"unbalanced parenthesis in {self.text!r}")
            self._i += 1
        elif t in ("0", "1"):
            self._i += 1
            node = ("const", int(t))
        elif t is not None and re.match(r"[A-Za-z_]", t):
            self._i += 1
            node = ("var", t)
        else:
            raise ExprError(f"unexpected {t!r} in {self.text!r}")
        while self._peek() == "'":
            self._i += 1
            node = ("not", node)
        return node

    def vars(self) -> list[str]:
        seen: list[str] = []

        def walk(n):
            if n[0] == "var" and n[1] not in seen:
                seen.append(n[1])
            for c in n[1:]:
                if isinstance(c, tuple):
                    walk(c)
        walk(self._tree)
        return seen

    def __call__(self, env: dict) -> int:
        def ev(n):
            k = n[0]
            if k == "var":
                return int(bool(env[n[1]]))
            if k == "const":
                return n[1]
            if k == "not":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[k]
        return ev(self._tree)


def assignments(names: list[str]):
    """Every 0/1 assignment of names, in counting order (first name the least significant)."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, reversed(bits)))
