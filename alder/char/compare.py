"""Entry-by-entry comparison of two Liberty files of the same corner (a fresh characterization
against the committed one): every number of every group of the chosen cells, each within
REL_TOL (1 %) of the committed value or within its quantity's absolute floor, and the same
groups, attributes and strings on both sides.

Floors (a relative tolerance means nothing at zero: a hold of 0.2 ps, an internal energy
that changes sign with the slew) are each quantity's resolution:
    setup / hold / pulse width   1 ps     (the constraint search stops at a 1 ps bracket)
    delay, transition            0.1 ps
    capacitance                  0.01 fF
    internal energy              1e-5 pJ
    leakage                      1e-4 nW
Two folders (`python -m alder.char.compare build/lib-ci lib`): every committed file against its
regeneration (compare_dirs), byte for byte and entry by entry.
Layer 3 of alder.char beside liberty.py: imports only the Liberty parser.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

REL_TOL = 0.01
FLOORS = {"constraint": 1e-3, "time": 1e-4, "cap": 1e-5, "energy": 1e-5, "leakage": 1e-4, "other": 1e-9}
# groups whose instances are told apart by these attributes (not by their order)
KEYS = {"timing": ("related_pin", "timing_type", "timing_sense", "when"),
        "internal_power": ("related_pin", "when"), "leakage_power": ("when",)}


def quantity(path: tuple[str, ...], name: str) -> str:
    """The physical quantity of an entry: from its attribute name and the groups it sits in."""
    inner = path[-1].split(" ")[0] if path else ""
    if name == "index_1":
        return "time"                                  # input / related-pin slew
    if name == "index_2":                              # load, or the constrained pin's slew
        return "time" if inner in ("rise_constraint", "fall_constraint") else "cap"
    if inner in ("rise_constraint", "fall_constraint"):
        return "constraint"
    if inner in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        return "time"
    if inner in ("rise_power", "fall_power"):
        return "energy"
    if "capacitance" in name:
        return "cap"
    if "leakage" in name or inner == "leakage_power":
        return "leakage"
    if "transition" in name:
        return "time"
    return "other"


def _s(v) -> str:
    return str(v).strip('"')


def _numbers(v) -> list[float] | None:
    """The numbers of an attribute value (a float, or a list of quoted number strings)."""
    if isinstance(v, bool):
        return None
    if isinstance(v, (int, float)):
        return [float(v)]
    if isinstance(v, list):
        out = []
        for item in v:
            for tok in _s(item).replace(",", " ").split():
                try:
                    out.append(float(tok))
                except ValueError:
                    return None
        return out
    try:
        return [float(_s(v))]
    except ValueError:
        return None


def entries(group, path: tuple[str, ...] = ()) -> dict[tuple, object]:
    """{(group path..., attribute): numbers or string} of a group and everything in it."""
    out: dict[tuple, object] = {}
    for a in group.attributes:
        nums = _numbers(a.value)
        out[path + (a.name,)] = nums if nums is not None else _s(a.value)
    seen: dict[str, int] = {}
    for g in group.groups:
        tag = g.group_name + (f" ({', '.join(_s(x) for x in g.args)})" if g.args else "")
        keys = KEYS.get(g.group_name)
        if keys:
            attrs = {a.name: _s(a.value) for a in g.attributes}
            tag += " [" + " ".join(f"{k}={attrs[k]}" for k in keys if k in attrs) + "]"
        n = seen.get(tag, 0)
        seen[tag] = n + 1
        out.update(entries(g, path + (tag + (f" #{n}" if n else ""),)))
    return out


@dataclass
class Result:
    compared: int                  # numbers compared
    worst: float                   # largest |a - b| / |b| among numbers above their floor
    worst_at: str
    problems: list[str]            # empty when every entry agrees
    # numbers not equal to the last written digit, per quantity: [count, largest |a-b|/|b|, where]
    changed: dict = field(default_factory=dict)

    @property
    def identical(self) -> bool:
        """Every number equal as written and nothing missing (the reproducibility check)."""
        return self.ok and not self.changed

    @property
    def ok(self) -> bool:
        return not self.problems


def compare_groups(fresh, committed, where: str = "") -> Result:
    a, b = entries(fresh), entries(committed)
    problems: list[str] = []
    changed: dict[str, list] = {}
    n, worst, worst_at = 0, 0.0, ""
    for k in sorted(set(a) | set(b)):
        name = f"{where}{'/'.join(k)}"
        if k not in a or k not in b:
            problems.append(f"{name}: only in the {'committed' if k in b else 'fresh'} file")
            continue
        x, y = a[k], b[k]
        if isinstance(x, str) or isinstance(y, str):
            if x != y:
                problems.append(f"{name}: {x!r} vs committed {y!r}")
            continue
        if len(x) != len(y):
            problems.append(f"{name}: {len(x)} numbers vs committed {len(y)}")
            continue
        q = quantity(k[:-1], k[-1])
        floor = FLOORS[q]
        for i, (u, v) in enumerate(zip(x, y)):
            n += 1
            d = abs(u - v)
            if u != v:
                c = changed.setdefault(q, [0, 0.0, ""])
                c[0] += 1
                rel = d / abs(v) if v else math.inf
                if rel > c[1]:
                    c[1], c[2] = rel, f"{name}[{i}]: {u:.6g} vs {v:.6g}"
            if not (math.isfinite(u) and d <= REL_TOL * abs(v) + floor):
                problems.append(f"{name}[{i}]: {u:.6g} vs committed {v:.6g} "
                                f"(off by {d:.3g}, allowed {REL_TOL * abs(v) + floor:.3g})")
            elif abs(v) > floor and d / abs(v) > worst:
                worst, worst_at = d / abs(v), f"{name}[{i}]"
    return Result(n, worst, worst_at, problems, changed)


def cells_of(path: Path) -> dict:
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(path).read_text())
    except Exception as e:           # the parser raises several kinds; name the file
        raise ValueError(f"{path}: not a readable Liberty file ({type(e).__name__}: {e})") from None
    return {_s(c.args[0]): c for c in lib.get_groups("cell")}


def compare_files(fresh: Path, committed: Path, cells: list[str] | None = None) -> Result:
    """Compare the cells (default: every cell of the fresh file) of two Liberty files."""
    a, b = cells_of(fresh), cells_of(committed)
    names = cells if cells is not None else sorted(a)
    total = Result(0, 0.0, "", [])
    for c in names:
        if c not in a or c not in b:
            total.problems.append(f"{c}: missing from the {'fresh' if c not in a else 'committed'} file")
            continue
        r = compare_groups(a[c], b[c], f"{c}/")
        total.compared += r.compared
        total.problems += r.problems
        for q, (cnt, rel, at) in r.changed.items():
            c = total.changed.setdefault(q, [0, 0.0, ""])
            c[0] += cnt
            if rel > c[1]:
                c[1], c[2] = rel, at
        if r.worst > total.worst:
            total.worst, total.worst_at = r.worst, r.worst_at
    return total


def difference(fresh: Path, committed: Path) -> str | None:
    """None if the two files are equal byte for byte, else what differs: the numbers not equal
    as written, per quantity, how many are outside 1 %, and the first differing line."""
    a, b = Path(fresh).read_bytes(), Path(committed).read_bytes()
    if a == b:
        return None
    r = compare_files(fresh, committed)
    la, lb = a.decode().splitlines(), b.decode().splitlines()
    k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
    per = "; ".join(f"{q}: {c} numbers, largest {rel:.3%} ({at})" for q, (c, rel, at) in sorted(r.changed.items()))
    return (f"{fresh} differs from {committed}: {per or 'no number'}; {len(r.problems)} outside 1 %; "
            f"first at line {k + 1}: {la[k] if k < len(la) else '<end>'!r} vs {lb[k] if k < len(lb) else '<end>'!r}")


def compare_dirs(fresh_dir: Path, committed_dir: Path) -> list[str]:
    """Every committed Liberty file (committed_dir/*.lib) against its regeneration in fresh_dir,
    one line per problem, each starting with the committed file's path: a committed file with
    no regenerated counterpart (nothing would hold it), every entry outside 1 % (naming the
    cell and the entry), a file not equal byte for byte, and a regenerated file that is not
    committed.  Empty when the two folders hold the same files, equal byte for byte."""
    fresh_dir, committed_dir = Path(fresh_dir), Path(committed_dir)
    committed = sorted(committed_dir.glob("*.lib"))
    out: list[str] = []
    for c in committed:
        f = fresh_dir / c.name
        if not f.is_file():
            out.append(f"{c}: committed, but not regenerated ({f} missing): no check holds its entries")
            continue
        r = compare_files(f, c)
        out += [f"{c}: {p.replace('vs committed', 'regenerated vs committed')}" for p in r.problems]
        d = difference(f, c)
        if d is not None:
            out.append(f"{c}: not equal to its regeneration byte for byte: {d}")
    names = {c.name for c in committed}
    out += [f"{committed_dir / p.name}: not committed, but regenerated as {p}"
            for p in sorted(fresh_dir.glob("*.lib")) if p.name not in names]
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m alder.char.compare", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("fresh", type=Path, help="a regenerated .lib, or a folder of them")
    ap.add_argument("committed", type=Path, help="the committed .lib, or the folder (lib/)")
    ap.add_argument("--cells", nargs="*", help="full cell names (default: every cell of the fresh file)")
    a = ap.parse_args(argv)
    if a.fresh.is_dir() and a.committed.is_dir():       # every committed file vs its regeneration
        try:
            probs = compare_dirs(a.fresh, a.committed)
        except (OSError, ValueError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        for p in probs[:50]:
            print(p)
        n = len(list(a.committed.glob("*.lib")))
        print(f"{n} committed files in {a.committed}: "
              + ("each equal to its regeneration byte for byte" if not probs else f"{len(probs)} problems"))
        return 0 if not probs else 1
    try:
        r = compare_files(a.fresh, a.committed, a.cells)
    except (OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for p in r.problems[:50]:
        print(p)
    print(f"{r.compared} numbers compared, {len(r.problems)} outside {REL_TOL:.0%} (+ floor); "
          f"largest relative difference {r.worst:.3%} at {r.worst_at or '-'}")
    for q, (cnt, rel, at) in sorted(r.changed.items()):
        print(f"  {q}: {cnt} numbers not equal as written, largest {rel:.3%} ({at})")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
