"""alder_sc characterization corners: defined once, used by the char engine,
the Liberty writer and the flow scripts.

Name pattern: alder_sc__<proc>_<temp>_<vddh>_lv<vddl>, e.g.
alder_sc__tt_027C_1v80_lv1v20 (negative temperatures as n40C).

Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <section>`
with $PDK_ROOT/sky130A/libs.tech/combined/spinit plus `set num_threads=1` written as
`.spiceinit` in the run directory (build/char/run/...) by alder/spice.py.

sf / fs section mapping (measured, not taken from the header comment):
the combined sky130.lib.spice header says "sf --- Slow N/Fast P", but the
measured Idsat (W/L = 1/0.15, |Vgs| = |Vds| = 1.8 V, 27 C) is
    section tt: nfet 475.6 uA, pfet 183.3 uA
    section sf: nfet 513.8 uA, pfet 158.9 uA   -> fast N / slow P
    section fs: nfet 437.6 uA, pfet 207.2 uA   -> slow N / fast P
i.e. the behaviour is opposite to the comment.  Our process names follow the
usual convention (first letter = nfet, second = pfet): corner "sf" (slow N,
fast P) therefore loads section "fs", and corner "fs" loads section "sf".
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass

LIB_PREFIX = "alder_sc__"

# process name (nfet/pfet convention) -> combined-lib section (see docstring)
MODEL_SECTION = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "fs", "fs": "sf"}


def pdk_root() -> str:
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def model_lib() -> str:
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def spinit() -> str:
    """The PDK's ngspice init file (alder/spice.py writes it, plus one thread, as .spiceinit)."""
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "combined", "spinit")


def _v(x: float) -> str:
    return f"{x:.2f}".replace(".", "v")


def _t(t: float) -> str:
    return (f"n{abs(int(t)):02d}C" if t < 0 else f"{int(t):03d}C")


@dataclass(frozen=True)
class Corner:
    proc: str        # tt ss ff sf fs (nfet letter first)
    temp: float      # degC
    vddh: float      # VPWR (V)
    vddl: float      # VDDL (V), low-side supply of the level converters

    @property
    def name(self) -> str:
        return f"{LIB_PREFIX}{self.proc}_{_t(self.temp)}_{_v(self.vddh)}_lv{_v(self.vddl)}"

    @property
    def opcond(self) -> str:
        """operating_conditions name (library name without the prefix)."""
        return self.name[len(LIB_PREFIX):]

    @property
    def section(self) -> str:
        return MODEL_SECTION[self.proc]

    def model_line(self) -> str:
        return f".lib {model_lib()} {self.section}"


_NAME_RE = re.compile(r"^(?:alder_sc__)?(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)_lv(\d)v(\d\d)$")


def parse(name: str) -> Corner:
    """Corner from its name (prefix optional); any valid name is accepted."""
    m = _NAME_RE.match(name)
    if not m:
        raise ValueError(f"bad corner name {name!r} (want e.g. alder_sc__tt_027C_1v80_lv1v20)")
    proc, neg, t, h1, h2, l1, l2 = m.groups()
    temp = -float(t) if neg else float(t)
    return Corner(proc, temp, float(f"{h1}.{h2}"), float(f"{l1}.{l2}"))


def _pair(proc, temp, vddh, vddls):
    return [Corner(proc, temp, vddh, vl) for vl in vddls]


CI = (_pair("tt", 27, 1.80, (1.20, 0.90))
      + _pair("ss", 125, 1.62, (1.08, 0.81)))

FULL = (CI
        + _pair("tt", -40, 1.80, (1.20, 0.90))
        + _pair("ss", -40, 1.62, (1.08, 0.81))
        + _pair("ff", -40, 1.98, (1.32, 0.99))
        + _pair("ff", 125, 1.98, (1.32, 0.99))
        + _pair("sf", 27, 1.80, (1.20, 0.90))
        + _pair("fs", 27, 1.80, (1.20, 0.90)))

assert len(CI) == 4 and len(FULL) == 16 and len({c.name for c in FULL}) == 16

SETS = {"ci": CI, "full": FULL}


def ls_voltage_ranges(corners: list[Corner] | tuple[Corner, ...] = FULL) -> tuple[tuple[float, float], tuple[float, float]]:
    """Liberty input_voltage_range / output_voltage_range of the level converters:
    the span of VDDL and of VPWR over the corners they are characterized at (the
    full set: VDDL 0.81-1.32 V, VPWR 1.62-1.98 V).  Every converter holds full
    swing at each of these points (reports/level_converters.md); outside them
    nothing is measured, so nothing is claimed."""
    lo = (min(c.vddl for c in corners), max(c.vddl for c in corners))
    hi = (min(c.vddh for c in corners), max(c.vddh for c in corners))
    return lo, hi


def select(spec: str) -> list[Corner]:
    """'ci', 'full', or a comma-separated list of corner names."""
    if spec in SETS:
        return list(SETS[spec])
    return [parse(s.strip()) for s in spec.split(",") if s.strip()]

# VDDL-domain corners (issue 6, the block's VDDL register): cells whose VPWR is the VDDL net,
# one per CI corner with VPWR = VDDL = that corner's low supply. Only the cells the VDDL
# register uses are characterized here (alder/block).
VDDL_DOMAIN = [Corner(c.proc, c.temp, c.vddl, c.vddl) for c in CI]
SETS["vddl_domain"] = VDDL_DOMAIN
