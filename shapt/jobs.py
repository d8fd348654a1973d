"""At most J processes in all: the job slots every parallel step takes its workers from.

`make -j J` (the `make test` products) runs several steps at once, and each step runs
jobs of its own (`-j J`).  So that the machine never runs more than J jobs, a step's
first job runs on the step's own make token and every further job takes one more
token from make's jobserver (GNU make 4.4: ``--jobserver-auth=fifo:PATH`` in
MAKEFLAGS), giving it back when it ends.  Outside make, or under `make -j1`, a step
runs at most ``-j`` jobs of its own.

    from shapt import jobs
    results = jobs.pmap(fn, items, j)          # like ThreadPoolExecutor(j).map(fn, items)

``fn`` runs in a thread and may start one external process (ngspice, KLayout,
Magic ...) or do Python work; a ``processes=True`` map runs ``fn`` in a process pool
of the same size, each call holding a slot.  A failing call stops the others from
starting and is raised.
"""
from __future__ import annotations

import os
import re
import select
import threading
from concurrent.futures import ProcessPoolExecutor


def _jobserver_fifo() -> str | None:
    m = re.search(r"--jobserver-auth=fifo:(\S+)", os.environ.get("MAKEFLAGS", ""))
    return m.group(1) if m and os.path.exists(m.group(1)) else None


def pmap(fn, items, j: int, processes: bool = False) -> list:
    """[fn(x) for x in items], at most ``j`` at a time and within make's jobserver.

    One worker runs on the step's own token; each of the j - 1 others takes a jobserver
    token for every item it runs (and gives it back after), or stops waiting once
    every item has been taken."""
    if j < 1:
        raise ValueError(f"job count must be at least 1, not {j}")
    todo = list(enumerate(items))
    out: list = [None] * len(todo)
    n = max(1, min(j, len(todo)))
    fifo = _jobserver_fifo()
    fd = os.open(fifo, os.O_RDWR | os.O_NONBLOCK) if fifo and n > 1 else None
    done_r, done_w = os.pipe()          # readable once every item is taken
    lock = threading.Lock()
    errors: list[BaseException] = []
    procs = ProcessPoolExecutor(n) if processes else None

    def token() -> bytes | None:
        """A jobserver token, or None once there is nothing left to take."""
        while True:
            ready, _, _ = select.select([fd, done_r], [], [])
            if done_r in ready:
                return None
            try:
                b = os.read(fd, 1)
            except BlockingIOError:      # another reader was first
                continue
            if b:
                return b

    def worker(own: bool) -> None:
        while True:
            tok = None if own or fd is None else token()
            if not own and fd is not None and tok is None:
                return
            try:
                with lock:
                    if not todo or errors:
                        return
                    i, x = todo.pop(0)
                    if not todo:
                        os.write(done_w, b".")
                try:
                    out[i] = procs.submit(fn, x).result() if procs else fn(x)
                except BaseException as e:      # noqa: BLE001 -- re-raised below
                    with lock:
                        errors.append(e)
                        if todo:
                            todo.clear()
                            os.write(done_w, b".")
                    return
            finally:
                if tok is not None:
                    os.write(fd, tok)

    try:
        threads = [threading.Thread(target=worker, args=(False,)) for _ in range(n - 1)]
        for t in threads:
            t.start()
        worker(True)
        for t in threads:
            t.join()
    finally:
        if procs:
            procs.shutdown()
        for f in (done_r, done_w) + ((fd,) if fd is not None else ()):
            os.close(f)
    if errors:
        raise errors[0]
    return out
