"""Characterization engine: arcs -> points -> parallel ngspice jobs -> tables."""
from __future__ import annotations

import dataclasses
import hashlib
import json
import math
import os
import statistics
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from alder.tools import cores

from . import ENGINE_VERSION
from .sim import Point, SimError, deck, run, supply_voltages, pin_swing, SLEW_LO, SLEW_HI
from .spec import BoolFunc, CellSpec, ROOT
from tech.corners import Corner, model_lib

# Input transition index (ns, 20-80): the kit's geometric 7-point axis.
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
MIN_LOAD = 0.0005            # pF
LOAD_PER_UM = 0.1657         # pF of max load per um of (weaker-side) output width
BUILD = ROOT / "build" / "char"


@dataclass
class Settings:
    grid: int = 7                          # 7 (full) or fewer (tests): subset of the axes
    slews: list[float] = field(default_factory=lambda: list(SLEWS))
    loads: dict[str, list[float]] | None = None   # per-output override (validation)
    jobs: int = 0                          # 0 = every core this process may use (tools.cores)
    cache: bool = True
    seq: dict = field(default_factory=dict)  # options of the sequential engine

    def axis(self, full: list[float]) -> list[float]:
        n = len(full)
        if self.grid >= n:
            return list(full)
        idx = sorted({round(k * (n - 1) / (self.grid - 1)) for k in range(self.grid)})
        return [full[i] for i in idx]

    def key(self) -> dict:
        return {"grid": self.grid, "slews": self.slews, "loads": self.loads, "seq": self.seq}


def load_axis(cell: CellSpec, out: str, st: Settings) -> list[float]:
    if st.loads and out in st.loads:
        return st.axis(st.loads[out])
    mx = round(LOAD_PER_UM * cell.drive_width(out), 4)
    r = (mx / MIN_LOAD) ** (1 / 6)
    return st.axis([round(MIN_LOAD * r ** k, 7) for k in range(7)])


# --------------------------------------------------------------------------
# Arcs
# --------------------------------------------------------------------------
@dataclass
class CombArc:
    pin: str
    out: str
    sense: str                  # positive_unate | negative_unate
    side: dict                  # values of the other inputs
    when: str | None            # when condition (only for binate pins)

    @property
    def name(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.pin}->{self.out} ({self.sense}{w})"


def _cond(side: dict) -> str:
    return "&".join(f"{k}" if v else f"!{k}" for k, v in side.items())


def comb_arcs(cell: CellSpec) -> list[CombArc]:
    arcs = []
    ins = [p.name for p in cell.inputs]
    for o in cell.outputs:
        if not o.function or o.function.strip() in ("0", "1"):
            continue
        f = BoolFunc(o.function)
        for pin in f.vars():
            if pin not in ins:
                continue              # e.g. internal state IQ (sequential)
            others = [n for n in f.vars() if n != pin and n in ins]
            found: dict[str, list[dict]] = {}
            for bits in range(2 ** len(others)):
                side = {n: (bits >> k) & 1 for k, n in enumerate(others)}
                f0, f1 = f({**side, pin: 0}), f({**side, pin: 1})
                if f0 != f1:
                    found.setdefault("positive_unate" if f1 else "negative_unate", []).append(side)
            binate = len(found) > 1
            for sense, sides in found.items():
                side = sides[0]
                arcs.append(CombArc(pin, o.name, sense, side, _cond(side) if binate and side else None))
    return arcs


# --------------------------------------------------------------------------
# Jobs, cache, parallel runs
# --------------------------------------------------------------------------
def _seq_source() -> str:
    """The Python half of a sequential job's result (bisection post-processing in
    seq.py, everything before the Liberty assembly): its edits invalidate the flop jobs."""
    import inspect
    from . import seq
    text = inspect.getsource(seq)
    return text[:text.index("def assemble_seq(")]


BRACKET_EPS = 1e-13         # s
VDDL_KEY_RATIO = 2 / 3      # canonical VDDL of a corner for cells without a VDDL pin


def sim_corner(cell: CellSpec, corner: Corner) -> Corner:
    """The corner as the simulation sees it: a cell without a VDDL port does not
    depend on VDDL, so its runs at the two VDDL points of a corner are one run
    (keyed at VDDL = 2/3 VDDH, the first point of every pair)."""
    # one spelling per corner: a parsed name gives temp 27.0, tech/corners.py says 27
    t = int(corner.temp) if float(corner.temp).is_integer() else corner.temp
    corner = dataclasses.replace(corner, temp=t)
    if "VDDL" in cell.ports:
        return corner
    return dataclasses.replace(corner, vddl=round(corner.vddh * VDDL_KEY_RATIO, 2))


@dataclass
class Job:
    cell: CellSpec
    corner: Corner
    points: list[Point]
    tag: str

    def key(self, st: Settings) -> str:
        h = hashlib.sha256()
        h.update(ENGINE_VERSION.encode())
        # the deck itself (what ngspice is given), not the code that writes it: an edit to
        # one kind of deck re-runs only the jobs whose decks it changes
        h.update(deck(self.cell, sim_corner(self.cell, self.corner), self.points).encode())
        if any(p.kind == "seq" for p in self.points):
            h.update(_seq_source().encode())
        h.update(Path(self.cell.netlist).read_bytes() if self.cell.netlist.stat().st_size < 2_000_000
                 else self.cell.netlist_text.encode())
        h.update(repr((self.cell.subckt, self.cell.ports, sim_corner(self.cell, self.corner), model_lib())).encode())
        h.update(json.dumps([p.__dict__ for p in self.points], sort_keys=True, default=str).encode())
        h.update(json.dumps(st.key(), sort_keys=True).encode())
        return h.hexdigest()[:24]


def _check(cell: CellSpec, corner: Corner, p: Point, r: dict | None) -> str | None:
    """None if the point's results are complete and settled, else a reason."""
    if r is None:
        return "no results (ngspice aborted before this point)"
    if p.kind == "leak":
        miss = [k for k, v in r.items() if v is None]
        if cell.seq and r.get("leak_method") != 2:
            return "flip-flop leakage from a DC operating point (superseded by the clocked transient)"
        return f"missing {miss}" if miss or not r else None
    if p.kind == "comb":
        need = ["dl1", "sl1", "dl2", "sl2", "qi1", "qi2", "vf1", "vf2"]
        miss = [k for k in need if r.get(k) is None]
        if miss:
            return f"measurement(s) {', '.join(miss)} failed (output did not switch?)"
        vo = pin_swing(cell, corner, p.out)
        hi1 = p.out_first == "rise"
        for e, want_hi in ((1, hi1), (2, not hi1)):
            v = r[f"vf{e}"]
            if abs(v - (vo if want_hi else 0.0)) > 0.02 * vo:
                return f"output not settled at end of edge {e} window (v={v:.3f} V)"
        if r["sl1"] <= 0 or r["sl2"] <= 0:
            return "non-positive transition"
        return None
    if p.kind == "seq":
        from .seq import check_seq
        why = check_seq(cell, corner, p, r)
        if why is None and r.get("res") is not None and r.get("lo0") is not None \
                and r["res"] < r["lo0"] - BRACKET_EPS:
            # the cycle was too short for this slew: the search bracket came out
            # inverted (hi < lo), so no run passed at the reported value
            why = f"{p.extra.get('what')}: search bracket inverted (cycle too short for the slew)"
        return why
    return None


TIMING_LOG = BUILD / "timing.jsonl"     # one line per simulated job (bench/char_time.py reads it)
_timing_lock = threading.Lock()


def _log_timing(job: Job, seconds: float) -> None:
    rec = {"cell": job.cell.name, "corner": job.corner.name, "tag": job.tag, "points": len(job.points),
           "seconds": round(seconds, 2), "at": round(time.time(), 1)}
    with _timing_lock:
        TIMING_LOG.parent.mkdir(parents=True, exist_ok=True)
        with open(TIMING_LOG, "a") as f:
            f.write(json.dumps(rec) + "\n")


def _run_job(job: Job, st: Settings) -> dict:
    key = job.key(st)
    cache = BUILD / "cache" / f"{key}.json"
    t_start = time.time()
    rundir = BUILD / "run" / job.corner.name / f"{job.cell.name}_{job.tag}"
    if st.cache and cache.exists():
        # cached results are checked again: a check added since they were made
        # re-runs only the points it rejects
        res = json.loads(cache.read_text())
        bad = [p for p in job.points if _check(job.cell, job.corner, p, res.get(p.pid))]
        if not bad:
            return res
    else:
        res = run(job.cell, job.corner, job.points, rundir)
        if job.points and job.points[0].kind == "seq":
            from .seq import postprocess
            res = postprocess(job.cell, job.corner, job.points, res, rundir)
        bad = [p for p in job.points if _check(job.cell, job.corner, p, res.get(p.pid))]
    if bad:                                    # one retry with a 4x longer window
        for p in bad:
            p.settle *= 4
        res2 = run(job.cell, job.corner, bad, rundir.with_name(rundir.name + "_retry"))
        for p in bad:
            res[p.pid] = res2.get(p.pid)
            why = _check(job.cell, job.corner, p, res[p.pid])
            if why:
                raise SimError(f"simulation failed: cell {job.cell.name}, corner {job.corner.name}, "
                               f"arc {p.arc or p.kind}, point slew={p.slew:g} ns load={p.load:g} pF "
                               f"{p.side or ''}: {why}; see {rundir}_retry/ngspice.log")
    _log_timing(job, time.time() - t_start)
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(".tmp")
    tmp.write_text(json.dumps(res))
    os.replace(tmp, cache)
    return res


def job_cost(job: Job) -> int:
    """Relative cost (transient runs) of a job, for scheduling."""
    from .seq import NBISECT
    c = 0
    for p in job.points:
        w = p.extra.get("what") if p.kind == "seq" else p.kind
        c += {"leak": 0, "comb": 1, "clkq": 2, "clkpwr": 2, "pinpwr": 1}.get(w, NBISECT + 1)
    return c


def run_jobs(jobs: list[Job], st: Settings, log=print, on_done=None) -> list[dict]:
    """Run every job (one ngspice process each) on st.jobs workers.  Within each
    corner the costliest jobs start first; corners are queued in order, and
    on_done(index, result) is called as each job finishes."""
    n = st.jobs or cores()
    out: list[dict | None] = [None] * len(jobs)
    t0 = time.time()
    corner_rank = {k: r for r, k in enumerate(dict.fromkeys(j.corner.name for j in jobs))}
    order = sorted(range(len(jobs)), key=lambda i: (corner_rank[jobs[i].corner.name], -job_cost(jobs[i])))
    # identical jobs (same key: e.g. a single-supply cell at the two VDDL points of a corner) run once
    same: dict[str, list[int]] = {}
    for i in order:
        same.setdefault(jobs[i].key(st), []).append(i)
    with ThreadPoolExecutor(max_workers=n) as ex:   # each job is its own ngspice process
        futs = {ex.submit(_run_job, jobs[ix[0]], st): ix for ix in same.values()}
        k = 0
        for f in as_completed(futs):
            r = f.result()
            for i in futs[f]:
                k += 1
                out[i] = r
                log(f"  [{k}/{len(jobs)}] {jobs[i].cell.name} @ {jobs[i].corner.name} "
                    f"{jobs[i].tag} ({len(jobs[i].points)} pts) {time.time() - t0:.0f}s")
                if on_done:
                    on_done(i, r)
    return out  # type: ignore[return-value]


# --------------------------------------------------------------------------
# Characterization of one cell at one corner -> result dict for liberty.py
# --------------------------------------------------------------------------
def plan(cell: CellSpec, corner: Corner, st: Settings) -> tuple[list[Point], dict]:
    """All points for a cell, plus the plan data needed to assemble tables."""
    pts: list[Point] = []
    for k, state in enumerate(cell.states()):
        pts.append(Point("leak", f"L{k}", arc="leakage", side=state))
    arcs = comb_arcs(cell) if cell.kind != "seq" else []
    info = {"arcs": arcs, "slews": st.axis(st.slews), "loads": {}}
    for a_i, a in enumerate(arcs):
        loads = load_axis(cell, a.out, st)
        info["loads"][a.out] = loads
        for i, s in enumerate(info["slews"]):
            for j, c in enumerate(loads):
                pts.append(Point("comb", f"A{a_i}_{i}_{j}", arc=a.name, pin=a.pin, out=a.out,
                                 side=dict(a.side),
                                 out_first="rise" if a.sense == "positive_unate" else "fall",
                                 slew=s, load=c))
    if cell.kind == "seq" and cell.seq is not None:
        from .seq import seq_plan
        sp, sinfo = seq_plan(cell, corner, st)
        pts += sp
        info["seq"] = sinfo
    return pts, info


def make_jobs(cell: CellSpec, corner: Corner, pts: list[Point], nchunks: int) -> list[Job]:
    if not pts:
        return []
    seq = [p for p in pts if p.kind == "seq"]
    rest = [p for p in pts if p.kind != "seq"]
    jobs = []
    if rest:
        size = max(8, math.ceil(len(rest) / max(1, nchunks)))
        jobs += [Job(cell, corner, rest[i:i + size], f"c{i // size}") for i in range(0, len(rest), size)]
    # sequential points carry their own bisection: one job per point group
    groups: dict[str, list[Point]] = {}
    for p in seq:
        groups.setdefault(p.extra.get("group", p.pid), []).append(p)
    # Each ngspice process pays the model load (~10-20 s for the sky130 lib),
    # which dominates a group's simulation time, so the groups are packed into
    # about nchunks/2 jobs of similar cost (longest first, least loaded bin).
    def cost(g: list[Point]) -> int:
        from .seq import NBISECT
        return sum(2 if p.extra.get("what") in ("clkq", "clkpwr") else 1 if p.extra.get("what") == "pinpwr"
                   else NBISECT + 1 for p in g)
    nb = max(1, min(len(groups), nchunks // 2))
    bins: list[list[Point]] = [[] for _ in range(nb)]
    load = [0] * nb
    for g in sorted(groups.values(), key=cost, reverse=True):
        k = load.index(min(load))
        bins[k] += g
        load[k] += cost(g)
    jobs += [Job(cell, corner, b, f"s{k}") for k, b in enumerate(bins) if b]
    return jobs


def assemble(cell: CellSpec, corner: Corner, pts: list[Point], info: dict, res: dict) -> dict:
    sv = supply_voltages(cell, corner)
    out: dict = {"cell": cell, "corner": corner, "leakage": [], "timing": [], "power": [],
                 "cap": {}, "slews": info["slews"], "loads": info["loads"]}
    # leakage (nW): power delivered by all supplies
    for p in pts:
        if p.kind == "leak":
            r = res[p.pid]
            pw = -sum(sv[s] * r[f"i_{s}"] for s in sv) * 1e9
            out["leakage"].append((dict(p.side), max(pw, 0.0)))
    if out["leakage"]:
        out["cell_leakage"] = sum(v for _, v in out["leakage"]) / len(out["leakage"])
    else:
        out["cell_leakage"] = 0.0
    caps: dict[str, dict[str, list[float]]] = {}
    for a_i, a in enumerate(info["arcs"]):
        slews, loads = info["slews"], info["loads"][a.out]
        vo = pin_swing(cell, corner, a.out)
        vin = pin_swing(cell, corner, a.pin)
        T = {k: [[0.0] * len(loads) for _ in slews] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        P = {k: [[0.0] * len(loads) for _ in slews] for k in ("rise_power", "fall_power")}
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = res[f"A{a_i}_{i}_{j}"]
                tr, th, t2, tstop = r["window"]
                win = {1: t2 - 20e-12, 2: tstop - t2}
                e_of = {}
                for e in (1, 2):
                    en = 0.0
                    for sname in ("VPWR", "VDDL"):
                        if sname in sv and r.get(f"q{sname}{e}") is not None:
                            en += -sv[sname] * (r[f"q{sname}{e}"] - r[f"i{sname}{e}"] * win[e])
                    e_of[e] = en
                # edge 1 = input rise, edge 2 = input fall
                rise_e = 1 if a.sense == "positive_unate" else 2
                fall_e = 3 - rise_e
                T["cell_rise"][i][j] = r[f"dl{rise_e}"] * 1e9
                T["cell_fall"][i][j] = r[f"dl{fall_e}"] * 1e9
                T["rise_transition"][i][j] = r[f"sl{rise_e}"] * 1e9
                T["fall_transition"][i][j] = r[f"sl{fall_e}"] * 1e9
                # internal energy (pJ): supply energy minus the energy delivered to the load
                # (C V^2 on the rising output edge); the tool adds 1/2 C V^2 per toggle.
                P["rise_power"][i][j] = (e_of[rise_e] - c * 1e-12 * vo * vo) * 1e12
                P["fall_power"][i][j] = e_of[fall_e] * 1e12
                if j == 0 and s <= 0.3:
                    cc = caps.setdefault(a.pin, {"rise": [], "fall": []})
                    cc["rise"].append(-r["qi1"] / vin * 1e12)
                    cc["fall"].append(r["qi2"] / vin * 1e12)
        out["timing"].append({"arc": a, "tables": T, "power": P})
    for pin, cc in caps.items():
        out["cap"][pin] = {k: statistics.median(v) for k, v in cc.items()}
    if "seq" in info:
        from .seq import assemble_seq
        assemble_seq(cell, corner, pts, info["seq"], res, out)
    return out


def characterize(cells: list[CellSpec], corners: list[Corner], st: Settings, log=print,
                 on_corner=None) -> dict:
    """{corner.name: [cell result, ...]} for all cells x corners (one parallel batch).
    on_corner(corner, results) is called as soon as every job of a corner is done
    (the CLI writes that corner's Liberty then, so long runs deliver files early)."""
    n = st.jobs or cores()
    pairs = [(c, k) for k in corners for c in cells]
    nchunks = max(1, math.ceil(2 * n / max(1, len(pairs))))
    plans, jobs = [], []
    for c, k in pairs:
        pts, info = plan(c, k, st)
        js = make_jobs(c, k, pts, nchunks)
        plans.append((c, k, pts, info, len(jobs), len(js)))
        jobs += js
    log(f"characterizing {len(cells)} cell(s) x {len(corners)} corner(s): {len(jobs)} ngspice jobs, -j {n}")
    left = {k.name: sum(1 for j in jobs if j.corner.name == k.name) for k in corners}
    results: list[dict | None] = [None] * len(jobs)
    out: dict[str, list] = {k.name: [] for k in corners}

    def assemble_corner(k: Corner) -> None:
        for c, kk, pts, info, j0, nj in plans:
            if kk.name != k.name:
                continue
            res: dict = {}
            for r in results[j0:j0 + nj]:
                res.update(r)
            out[k.name].append(assemble(c, k, pts, info, res))
        if on_corner:
            on_corner(k, out[k.name])

    def done(i: int, r: dict) -> None:
        results[i] = r
        name = jobs[i].corner.name
        left[name] -= 1
        if left[name] == 0:
            assemble_corner(next(k for k in corners if k.name == name))

    run_jobs(jobs, st, log, on_done=done)
    for k in corners:                      # corners without any job (no cells)
        if not left[k.name] and not out[k.name] and cells:
            assemble_corner(k)
    return out
