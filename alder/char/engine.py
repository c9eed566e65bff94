"""Characterization engine: cells x corners -> points (comb.py, seq.py) -> decks -> parallel
ngspice runs (runner.py) -> checked results -> assembled tables (for liberty.py).

Layer 4 of alder.char: imports common, comb, seq and runner; imported by cli.py,
alder.extraction_report, benches and tests.  The layers, each importing only those before it:
    spec (cells) -> common (points, axes, deck circuit) -> comb | seq (plan, controls, check,
    assembly of one job kind) -> engine;  runner (ngspice, cache, pool) and liberty (writer)
    stand beside them and import neither comb nor seq.

Jobs: a flip-flop's points are split into decks by search group (one constraint, pin and
data edge; one clk->Q row; ...) so that one cell's searches run on every worker; a
combinational cell's table points go CHUNK to a deck.  Each deck is one ngspice process
(model section loaded in 0.4 s: alder.spice.model_section).  Jobs start costliest first;
results are collected by job index, so they do not depend on -j.
"""
from __future__ import annotations

import dataclasses
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

from alder.tools import cores
from tech.corners import Corner

from . import comb, runner, seq
from .common import SLEW_SPAN, Point, SimError, Settings, deck, fmt
from .spec import CellSpec

CHUNK = 12                  # combinational table points per deck
PRIMES_PER_DECK = 8         # state-setting runs per deck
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


def _kind(cell: CellSpec):
    """The module that simulates a cell's points: seq for a flip-flop, else comb."""
    return seq if cell.seq is not None else comb


def _family(p: Point) -> tuple | None:
    """Points of one search family share brackets (same constraint, pin and data edge)."""
    if p.kind != "seq" or p.extra.get("what") not in seq.SEARCHES:
        return None
    return (p.extra["what"], p.pin, p.extra.get("dv"))


@dataclass
class Job:
    cell: CellSpec
    corner: Corner
    points: list[Point]
    tag: str
    share: bool = True          # let search points use the results of earlier ones in the deck
    state: dict | None = None   # saved pre-state of the deck's searches (node -> V), or None
    nodes: list[str] | None = None   # prime jobs: the nodes whose voltages they print
    chain: list["Job"] | None = None  # decks to run after this one on the same worker, each
                                      # predicting from the results of those before it

    known: dict | None = None   # {family: {(i, k): value}} solved by earlier decks of the chain

    def controls(self, st: Settings) -> list[str]:
        k = sim_corner(self.cell, self.corner)
        ramps = [s * 1e-9 / SLEW_SPAN for s in st.seq.get("cslews", seq.CSLEWS)]
        solved: dict[tuple, dict] = {f: {ij: fmt(v) for ij, v in d.items()}
                                     for f, d in (self.known or {}).items()}
        C: list[str] = []
        for p in self.points:
            if self.cell.seq is None:
                C += comb.control(self.cell, k, p)
                continue
            if p.kind == "prime":
                C += seq.prime_control(self.cell, k, p, self.nodes or [])
                continue
            fam = _family(p)
            done = solved.setdefault(fam, {}) if fam and self.share else None
            C += seq.control(self.cell, k, p, done, ramps, st.seq.get("search", "secant"),
                             saved=self.state is not None)
            if done is not None:
                done[tuple(p.extra["ij"])] = seq.result_vector(p.pid)
        return C

    def deck(self, st: Settings) -> str:
        extra = seq.ic_lines(self.state) if self.state is not None else None
        return deck(self.cell, sim_corner(self.cell, self.corner), self.controls(st), extra)

    def cost(self) -> float:
        weight = 1 + len(self.cell.netlist_text) / 20000       # extracted flops: ~2-3
        per = seq.cost if self.cell.seq is not None else (lambda p: 1)
        return weight * sum(per(p) for j in [self] + (self.chain or []) for p in j.points)


def sims(cell: CellSpec, p: Point, r: dict | None) -> int:
    """Transient (or operating-point) analyses a finished point took."""
    if r is None:
        return 0
    if p.kind in ("leak", "comb"):
        return 1
    w = p.extra.get("what")
    if w in seq.SEARCHES:
        return 1 + int(r.get("nsteps") or 0)
    return {"clkq": 2, "clkpwr": 2, "pinpwr": 2}.get(w, 1)


def run_chain(job: Job, st: Settings) -> dict:
    """Results of a job and of the decks chained after it, in order: each deck's searches start
    from the predictions the results of the decks before it give (Job.known)."""
    res = run_job(job, st)
    known: dict[tuple, dict] = {}
    for j in job.chain or []:
        for p in [p for d in [job] + (job.chain or []) for p in d.points if p.pid in res]:
            fam = _family(p)
            if fam is not None and res[p.pid].get("res") is not None:
                known.setdefault(fam, {})[tuple(p.extra["ij"])] = res[p.pid]["res"]
        j.known = {f: dict(d) for f, d in known.items()}
        res.update(run_job(j, st))
    return res


def run_job(job: Job, st: Settings) -> dict:
    """Results {pid: {...}} of one job: its deck run (or read from the cache), every point
    checked; points that fail the check run once more alone with a 4x longer window.  Each
    simulated deck leaves a line in st.build/timing.jsonl (seconds, analyses run)."""
    k = sim_corner(job.cell, job.corner)
    mod = _kind(job.cell)
    rundir = st.build / "run" / job.corner.name / f"{job.cell.name}_{job.tag}"
    cache_dir = st.build / "cache" if st.cache else None
    label = f"{job.cell.name} @ {job.corner.name}"

    def run(j: Job, folder: Path) -> dict:
        try:
            res, seconds = runner.run_deck(j.deck(st), folder, cache_dir, label)
        except runner.DeckError as e:
            raise SimError(str(e)) from None
        if seconds is not None:
            runner.log_timing(st.build / "timing.jsonl", {
                "cell": j.cell.name, "corner": j.corner.name, "tag": j.tag, "points": len(j.points),
                "sims": sum(sims(j.cell, p, res.get(p.pid)) for p in j.points),
                "seconds": round(seconds, 3), "at": round(time.time(), 1)})
        return res

    res = run(job, rundir)
    if job.nodes is not None:                  # a prime job: every node's voltage printed
        for p in job.points:
            r = res.get(p.pid) or {}
            miss = [n for n in job.nodes if r.get(n) is None]
            if miss:
                raise SimError(f"saved state failed: cell {job.cell.name}, corner {job.corner.name}, "
                               f"{p.pid}: no voltage for {miss[:3]}; see {rundir}/ngspice.log")
        return res
    bad = [p for p in job.points if res.get(p.pid) is None or mod.check(job.cell, k, p, res[p.pid])]
    if bad:
        # the retry replays the whole stimulus (no saved state) with a 4x longer window
        again = [dataclasses.replace(p, settle=p.settle * 4) for p in bad]
        retry = Job(job.cell, job.corner, again, job.tag + "_retry", share=False)
        res2 = run(retry, rundir.with_name(rundir.name + "_retry"))
        for p in again:
            r = res2.get(p.pid)
            why = "no results (ngspice aborted before this point)" if r is None else mod.check(job.cell, k, p, r)
            if why:
                raise SimError(f"simulation failed: cell {job.cell.name}, corner {job.corner.name}, "
                               f"arc {p.arc or p.kind}, point slew={p.slew:g} ns load={p.load:g} pF "
                               f"{p.side or ''}: {why}; see {rundir}_retry/ngspice.log")
            res[p.pid] = r
    return res


# --------------------------------------------------------------------------
# Plan -> jobs -> tables
# --------------------------------------------------------------------------
def plan(cell: CellSpec, corner: Corner, st: Settings) -> tuple[list[Point], dict]:
    """All points of a cell at a corner, plus what assembling their tables needs."""
    pts, info = comb.plan(cell, corner, st)
    if cell.seq is not None:
        sp, sinfo = seq.plan(cell, corner, st)
        return pts + sp, {**info, "seq": sinfo}
    return comb.leak_points(cell) + pts, info


def make_jobs(cell: CellSpec, corner: Corner, pts: list[Point], st: Settings,
              states: dict[tuple, dict] | None = None) -> list[Job]:
    """Decks of a cell at a corner: flip-flops one per point group, other cells the leakage
    states in one and the table points CHUNK to a deck.  states: {pre-state: node voltages}
    (saved_states); a search group whose pre-state is there starts from it."""
    share = st.seq.get("share", True)
    if cell.seq is not None:
        groups: dict[str, list[Point]] = {}
        for p in pts:
            groups.setdefault(p.extra.get("group", p.pid), []).append(p)
        jobs = []
        for k, g in enumerate(groups.values()):
            # one deck per saved state (a search family: one per data slew), chained in order
            decks: dict[object, list[Point]] = {}
            for p in g:
                ps = seq.prestate(cell, p)
                key = seq.state_key(p, ps) if ps is not None and states else None
                decks.setdefault(key if key in (states or {}) else None, []).append(p)
            parts = [Job(cell, corner, d, f"s{k}" + (f"_{n}" if len(decks) > 1 else ""), share,
                         states.get(key) if key is not None else None)
                     for n, (key, d) in enumerate(decks.items())]
            jobs.append(dataclasses.replace(parts[0], chain=parts[1:] or None))
        return jobs
    leak = [p for p in pts if p.kind == "leak"]
    rest = [p for p in pts if p.kind != "leak"]
    jobs = [Job(cell, corner, leak, "leak")] if leak else []
    n = max(1, math.ceil(len(rest) / CHUNK))
    size = math.ceil(len(rest) / n) if rest else 0
    jobs += [Job(cell, corner, rest[i:i + size], f"c{i // size}") for i in range(0, len(rest), size or 1)]
    return jobs


def assemble(cell: CellSpec, corner: Corner, pts: list[Point], info: dict, res: dict) -> dict:
    out: dict = {"cell": cell, "corner": corner, "leakage": [], "timing": [], "power": [],
                 "cap": {}, "slews": info["slews"], "loads": {}}
    comb.assemble_leakage(cell, corner, pts, res, out)
    comb.assemble(cell, corner, info, res, out)
    if "seq" in info:
        seq.assemble(cell, corner, info["seq"], res, out, pts)
    return out


def saved_states(planned: list[tuple], st: Settings, n: int, log=print) -> dict[tuple, dict]:
    """{(cell, corner): {pre-state: {node: V}}}: the settled states the flip-flop searches start
    from, each reached once by a prime run (seq.prime_control), all cells and corners in one
    parallel batch.  Off with Settings.seq["saved"] = False, and for netlists whose nodes a
    `.ic` cannot name (seq.state_nodes)."""
    if not st.seq.get("saved", True):
        return {}
    primes = []
    for c, k, pts, _ in planned:
        if c.seq is None:
            continue
        nodes = seq.state_nodes(c)
        pp = seq.prime_points(c, pts)
        if nodes and pp:
            for m in range(0, len(pp), PRIMES_PER_DECK):
                primes.append(Job(c, k, pp[m:m + PRIMES_PER_DECK], f"prime{m // PRIMES_PER_DECK}",
                                  False, None, nodes))
    if not primes:
        return {}
    t0 = time.time()
    texts = [j.deck(st) for j in primes]
    first: dict[str, int] = {}
    alias = [first.setdefault(tx, i) for i, tx in enumerate(texts)]
    unique = sorted(set(alias))
    res = runner.parallel(lambda j: run_job(j, st), [primes[i] for i in unique], n)
    by = dict(zip(unique, res))
    out: dict[tuple, dict] = {}
    for i, j in enumerate(primes):
        r = by[alias[i]]
        out.setdefault((j.cell.name, j.corner.name), {}).update(
            {p.extra["key"]: {nd: r[p.pid][nd] for nd in j.nodes} for p in j.points})
    log(f"saved states: {sum(len(j.points) for j in primes)} in {len(unique)} decks, "
        f"{time.time() - t0:.0f}s")
    return out


def characterize(cells: list[CellSpec], corners: list[Corner], st: Settings, log=print,
                 on_corner=None) -> dict:
    """{corner.name: [cell result, ...]} for all cells x corners (one parallel batch).
    on_corner(corner, results) is called as soon as every job of a corner is done
    (the CLI writes that corner's Liberty then, so long runs deliver files early)."""
    n = st.jobs or cores()
    planned = [(c, k) + plan(c, k, st) for k in corners for c in cells]
    states = saved_states(planned, st, n, log)
    plans, jobs = [], []
    for c, k, pts, info in planned:
        js = make_jobs(c, k, pts, st, states.get((c.name, k.name)))
        plans.append((c, k, pts, info, len(jobs), len(js)))
        jobs += js
    # identical decks (a single-supply cell at the two VDDL points of a corner) run once
    texts = [j.deck(st) + "".join(repr(([p.pid for p in c.points], sorted((c.state or {}).items())))
                                  for c in j.chain or []) for j in jobs]
    first: dict[str, int] = {}
    alias = [first.setdefault(t, i) for i, t in enumerate(texts)]
    unique = sorted(set(alias))
    rank = {k.name: r for r, k in enumerate(corners)}
    order = sorted(range(len(unique)), key=lambda u: (rank[jobs[unique[u]].corner.name], -jobs[unique[u]].cost(),
                                                      unique[u]))
    log(f"characterizing {len(cells)} cell(s) x {len(corners)} corner(s): {len(jobs)} decks "
        f"({len(unique)} distinct), -j {n}")
    results: list[dict | None] = [None] * len(jobs)
    left = {k.name: sum(1 for j in jobs if j.corner.name == k.name) for k in corners}
    out: dict[str, list] = {k.name: [] for k in corners}
    t0 = time.time()
    done_n = [0]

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

    def finished(u: int, r: dict) -> None:
        for i in (i for i, a in enumerate(alias) if a == unique[u]):
            results[i] = r
            done_n[0] += 1
            j = jobs[i]
            log(f"  [{done_n[0]}/{len(jobs)}] {j.cell.name} @ {j.corner.name} {j.tag} "
                f"({len(j.points)} pts) {time.time() - t0:.0f}s")
            left[j.corner.name] -= 1
            if left[j.corner.name] == 0:
                assemble_corner(next(k for k in corners if k.name == j.corner.name))

    runner.parallel(lambda job: run_chain(job, st), [jobs[i] for i in unique], n, order, finished)
    for k in corners:                      # corners without any job (no cells)
        if not left[k.name] and not out[k.name] and cells:
            assemble_corner(k)
    return out


def timing_records(path: Path) -> list[dict]:
    """The timing log's records (one per simulated deck)."""
    if not Path(path).is_file():
        return []
    recs = []
    for ln in Path(path).read_text().splitlines():
        try:
            recs.append(json.loads(ln))
        except json.JSONDecodeError:
            continue
    return recs
