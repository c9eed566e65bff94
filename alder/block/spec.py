"""The block's timing sign-off spec (flow/block/spec.toml) and the comparison of what the timer
holds with it.

The SDC is compared as OpenSTA read it: the sign-off's STA writes it back with write_sdc
(one command per port and clock) and diff() compares that text, constraint by constraint, with
the values the spec states, both ways (a constraint missing, extra, or of another value). The
RC corner of each process corner is compared the same way (rc_differences).
"""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "flow/block/spec.toml"


class SpecError(ValueError):
    pass


def load(path: Path = SPEC) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{path}: {e}") from None


def _match(pattern: str, names: list[str]) -> list[str]:
    """Ports named by a spec pattern: '*' is the only wildcard (brackets are literal: din[*])."""
    rx = re.compile("^" + re.escape(pattern).replace(r"\*", ".*") + "$")
    got = [n for n in names if rx.match(n)]
    if not got:
        raise SpecError(f"{SPEC}: port pattern {pattern!r} names no port of the block")
    return got


def _num(v) -> float:
    return round(float(v), 4)


def expected(spec: dict, inputs: list[str], outputs: list[str]) -> dict[str, object]:
    """{constraint key: value} the SDC must give, keys as read() makes them."""
    e: dict[str, object] = {}
    for name, c in spec["clocks"].items():
        e[f"clock {name}"] = (c["port"], _num(c["period_ns"]))
        if c.get("propagated"):
            e[f"propagated {name}"] = True
        e[f"uncertainty setup {name}"] = _num(c["uncertainty_setup_ns"])
        e[f"uncertainty hold {name}"] = _num(c["uncertainty_hold_ns"])
    for kind, group in (("input_delay", "input_delay"), ("output_delay", "output_delay")):
        ports = inputs if kind == "input_delay" else outputs
        for d in spec.get(group, []):
            for pat in d["ports"]:
                for p in _match(pat, ports):
                    e[f"{kind} {p}"] = (d["clock"], d["edge"], _num(d["delay_ns"]))
    for p in inputs:
        e[f"input_transition {p}"] = _num(spec["io"]["input_transition_ns"])
    for p in outputs:
        e[f"load {p}"] = _num(spec["io"]["output_load_pf"])
    for x in spec.get("exceptions", []):
        key = f"{x['kind']} {x['check']} {x['from_clock']} {x['to_clock']}"
        e[key] = int(x["cycles"]) if x["kind"] == "multicycle" else True
    e["derate early"] = _num(spec["derate"]["early"])
    e["derate late"] = _num(spec["derate"]["late"])
    lim = spec["limits"]
    e["max_transition design"] = _num(lim["max_transition_ns"])
    if lim.get("max_capacitance") != "liberty":
        e["max_capacitance design"] = _num(lim["max_capacitance"])
    if lim.get("max_fanout") != "none":
        e["max_fanout design"] = _num(lim["max_fanout"])
    return e


def _logical_lines(text: str) -> list[str]:
    text = re.sub(r"\\\n\s*", " ", text)
    return [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]


def _objs(arg: str) -> list[str]:
    """'[get_ports {a b}]' or '[get_clocks {clk}]' or a bare name -> names."""
    m = re.fullmatch(r"\[get_\w+ (?:\{([^}]*)\}|([^\s{}\[\]]+))\]", arg.strip())
    return (m.group(1) or m.group(2) if m else arg).split()


def read(text: str) -> dict[str, object]:
    """OpenSTA's write_sdc text -> {constraint key: value}; a command this reader does not know
    becomes a key 'unrecognized: <line>' (so an extra kind of constraint is a difference too)."""
    got: dict[str, object] = {}
    for ln in _logical_lines(text):
        m = None
        if ln.startswith("current_design"):
            continue
        if (m := re.fullmatch(r"create_clock -name (\S+) -period (\S+)(?: -waveform \{[^}]*\})? (\[.*\])", ln)):
            got[f"clock {m.group(1)}"] = (" ".join(_objs(m.group(3))), _num(m.group(2)))
        elif (m := re.fullmatch(r"set_propagated_clock (\[.*\])", ln)):
            for c in _objs(m.group(1)):
                got[f"propagated {c}"] = True
        elif (m := re.fullmatch(r"set_clock_uncertainty -(setup|hold) (\S+) (.+)", ln)):
            for c in _objs(m.group(3)):
                got[f"uncertainty {m.group(1)} {c}"] = _num(m.group(2))
        elif (m := re.fullmatch(r"set_(input|output)_delay (\S+) -clock (\[[^\]]*\])( -clock_fall)?( -add_delay)? (\[.*\])", ln)):
            clk = " ".join(_objs(m.group(3)))
            for p in _objs(m.group(6)):
                got[f"{m.group(1)}_delay {p}"] = (clk, "fall" if m.group(4) else "rise", _num(m.group(2)))
        elif (m := re.fullmatch(r"set_load -pin_load (\S+) (\[.*\])", ln)):
            for p in _objs(m.group(2)):
                got[f"load {p}"] = _num(m.group(1))
        elif (m := re.fullmatch(r"set_input_transition (\S+) (\[.*\])", ln)):
            for p in _objs(m.group(2)):
                got[f"input_transition {p}"] = _num(m.group(1))
        elif (m := re.fullmatch(r"set_multicycle_path -(setup|hold)\s+-from (\[[^\]]*\])\s+-to (\[[^\]]*\]) (\d+)", ln)):
            got[f"multicycle {m.group(1)} {' '.join(_objs(m.group(2)))} {' '.join(_objs(m.group(3)))}"] = int(m.group(4))
        elif (m := re.fullmatch(r"set_false_path -(setup|hold)\s+-from (\[[^\]]*\])\s+-to (\[[^\]]*\])", ln)):
            got[f"false_path {m.group(1)} {' '.join(_objs(m.group(2)))} {' '.join(_objs(m.group(3)))}"] = True
        elif (m := re.fullmatch(r"set_timing_derate -(early|late) (\S+)", ln)):
            got[f"derate {m.group(1)}"] = _num(m.group(2))
        elif (m := re.fullmatch(r"set_max_(transition|capacitance|fanout) (\S+) \[current_design\]", ln)):
            got[f"max_{m.group(1)} design"] = _num(m.group(2))
        else:
            got[f"unrecognized: {ln}"] = True
    return got


def diff(want: dict, got: dict, missing: str = "{k}: missing (spec {w})",
         extra: str = "{k}: not in the spec (SDC {g})", other: str = "{k}: SDC {g}, spec {w}") -> list[str]:
    """One line per key the two do not share with the same value (formats: k key, w want, g got)."""
    out = []
    for k in sorted(set(want) | set(got)):
        if k not in got:
            out.append(missing.format(k=k, w=want[k]))
        elif k not in want:
            out.append(extra.format(k=k, g=got[k]))
        elif want[k] != got[k]:
            out.append(other.format(k=k, w=want[k], g=got[k]))
    return out


def sdc_differences(sdc_read: Path, inputs: list[str], outputs: list[str], spec: dict | None = None) -> list[str]:
    return diff(expected(spec or load(), inputs, outputs), read(sdc_read.read_text()))


def rc_differences(pairs: dict[str, str], spec: dict | None = None) -> list[str]:
    """pairs: {corner name: RC corner} as timed; both ways against the spec's [corners]."""
    return diff((spec or load())["corners"], pairs, missing="{k}: not timed (spec RC {w})",
                extra="{k}: timed with RC {g}, not in the spec", other="{k}: timed with RC {g}, spec {w}")


def signoff_limits(spec: dict | None = None) -> dict:
    return dict((spec or load())["signoff"])
