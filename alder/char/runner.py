"""Runs ngspice decks: one process per deck, its `@R <point> <name> <value>` lines parsed into
{point: {name: value}}, results cached by what ngspice is given, a pool of workers.

Knows nothing of cells, corners or job kinds (a leaf of alder.char beside spec.py: it imports
only alder.spice and alder.tools).  The cache key is the deck text, the engine version and the
bytes of every file the deck includes (netlist, model section), so an edit of one kind of deck
re-runs only the jobs whose decks it changes.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import Callable, Sequence

from alder import spice
from alder.tools import cores

ENGINE_VERSION = "2"
_INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)
_timing_lock = threading.Lock()


class DeckError(RuntimeError):
    """ngspice failed on a deck and printed no result."""


def deck_key(text: str) -> str:
    """Cache key of a deck: its text, the engine version and every included file's bytes."""
    h = hashlib.sha256()
    h.update(ENGINE_VERSION.encode())
    h.update(text.encode())
    for inc in _INCLUDE.findall(text):
        try:
            h.update(Path(inc.strip("\"'")).read_bytes())
        except OSError:
            h.update(f"<missing {inc}>".encode())
    return h.hexdigest()[:24]


def parse(log_text: str) -> dict[str, dict]:
    """{pid: {name: value}} from the `@R pid name value...` lines of an ngspice log; a value
    ngspice could not compute is None; `window` keeps its list of numbers."""
    res: dict[str, dict] = {}
    for ln in log_text.splitlines():
        if not ln.startswith("@R "):
            continue
        f = ln.split()
        if len(f) < 3:
            continue
        d = res.setdefault(f[1], {})
        if f[2] == "window":
            d["window"] = [float(x) for x in f[3:]]
            continue
        try:
            d[f[2]] = float(f[3]) if len(f) > 3 else None
        except ValueError:
            d[f[2]] = None
    return res


def simulate(text: str, rundir: Path) -> tuple[dict[str, dict], int]:
    """Run one ngspice process on `text` in rundir (one-thread init file: alder/spice.py);
    returns (parsed results, return code)."""
    rc = spice.run(text, rundir).returncode
    return parse((Path(rundir) / "ngspice.log").read_text(errors="replace")), rc


def log_timing(timing_log: Path, rec: dict) -> None:
    with _timing_lock:
        timing_log.parent.mkdir(parents=True, exist_ok=True)
        with open(timing_log, "a") as f:
            f.write(json.dumps(rec) + "\n")


def run_deck(text: str, rundir: Path, cache_dir: Path | None, label: str) -> tuple[dict[str, dict], float | None]:
    """Results of one deck: from cache_dir when the key is there (cache_dir None: always run),
    else from ngspice (then stored, atomically).  Returns (results, seconds of the ngspice run,
    None when read from the cache).  A run that printed nothing and failed raises DeckError
    naming `label` and the log."""
    key = deck_key(text)
    cache = Path(cache_dir) / f"{key}.json" if cache_dir is not None else None
    if cache is not None and cache.is_file():
        return json.loads(cache.read_text()), None
    t0 = time.time()
    res, rc = simulate(text, rundir)
    seconds = time.time() - t0
    if rc != 0 and not res:
        raise DeckError(f"ngspice failed (rc={rc}) for {label}; see {rundir}/ngspice.log")
    if cache is not None:
        cache.parent.mkdir(parents=True, exist_ok=True)
        tmp = cache.with_name(f"{cache.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(json.dumps(res))
        os.replace(tmp, cache)
    return res, seconds


def parallel(fn: Callable, items: Sequence, jobs: int = 0, order: Sequence[int] | None = None,
             on_done: Callable[[int, object], None] | None = None) -> list:
    """fn(item) for every item on `jobs` worker threads (each call runs its own ngspice
    processes); items start in `order` (indices; default as given); on_done(index, result) runs
    in the caller's thread as each finishes.  Results come back in item order, so they do not
    depend on the number of workers or on which one ran what."""
    n = jobs or cores()
    out: list = [None] * len(items)
    idx = list(order) if order is not None else list(range(len(items)))
    with ThreadPoolExecutor(max_workers=max(1, n)) as ex:
        futs = {ex.submit(fn, items[i]): i for i in idx}
        try:
            for f in as_completed(futs):
                i = futs[f]
                out[i] = f.result()
                if on_done:
                    on_done(i, out[i])
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    return out
