"""A small Liberty reader of the project's own checks (alder.datasheet_check, alder.specify_check):
groups, simple attributes (`a : v ;`) and complex attributes (`a (x, y) ;`), strings unquoted.
Standard library only: it shares nothing with the liberty-parser package the writers read tables
with (alder.views) nor with alder.char, so a mistake of theirs is not repeated by a check."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class InputError(Exception):
    """A file that cannot be read or parsed; the message names it."""


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\r?\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, list] = field(default_factory=dict)   # name -> values (a str, or a list of args)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def attr(self, name: str):
        v = self.attrs.get(name)
        return v[0] if v else None

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


def _unquote(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == t[-1] == '"' else t


def _tokens(text: str, path: Path) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise InputError(f"{path}: cannot read Liberty at offset {pos}")
        t = m.group()
        pos = m.end()
        if t.isspace() or t.startswith(("/*", "//", "\\")):
            continue
        out.append(t)
    return out


def read_liberty(path: Path) -> Group:
    """The library group of a Liberty file: groups, simple attributes (`a : v ;`) and complex
    attributes (`a (x, y) ;`), strings unquoted."""
    try:
        toks = _tokens(path.read_text(), path)
    except OSError as e:
        raise InputError(f"{path}: cannot read: {e.strerror or e}") from None
    i = 0

    def need(t: str) -> None:
        nonlocal i
        if i >= len(toks) or toks[i] != t:
            raise InputError(f"{path}: Liberty syntax: expected '{t}' at token {i} "
                             f"({toks[i] if i < len(toks) else 'end of file'})")
        i += 1

    def body(g: Group) -> Group:
        nonlocal i
        while i < len(toks) and toks[i] != "}":
            name = toks[i]
            i += 1
            if i < len(toks) and toks[i] == ":":
                i += 1
                val = []
                while i < len(toks) and toks[i] != ";":
                    if toks[i] in ("{", "}"):
                        raise InputError(f"{path}: Liberty syntax: attribute {name} without its ';'")
                    val.append(_unquote(toks[i]))
                    i += 1
                need(";")
                g.attrs.setdefault(name, []).append(" ".join(val))
                continue
            need("(")
            args = []
            while i < len(toks) and toks[i] != ")":
                if toks[i] != ",":
                    args.append(_unquote(toks[i]))
                i += 1
            need(")")
            if i < len(toks) and toks[i] == "{":
                i += 1
                g.groups.append(body(Group(name, args)))
                need("}")
            else:
                if i < len(toks) and toks[i] == ";":
                    i += 1
                g.attrs.setdefault(name, []).append(args)
        return g

    top = body(Group("", []))
    if i != len(toks) or len(top.groups) != 1 or top.groups[0].kind != "library":
        raise InputError(f"{path}: Liberty syntax: not one library group")
    return top.groups[0]
