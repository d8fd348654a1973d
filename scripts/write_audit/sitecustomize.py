"""Write audit for `make test` under J workers: every Python process records what it writes
under $SHAPT_AUDIT_ROOT/out (files opened for writing, renames, removals, and the folder and
out/ arguments of every subprocess it starts), one line each in $SHAPT_AUDIT_LOG, with the
step (the first Python process's command line, inherited) and the test (PYTEST_CURRENT_TEST).

    SHAPT_AUDIT_LOG=/tmp/audit.log SHAPT_AUDIT_ROOT=$PWD PYTHONPATH=$PWD/scripts/write_audit make test J=2
    python3 scripts/write_audit/report.py /tmp/audit.log $PWD

Python's audit hooks (sys.addaudithook) see Python's own writes; a tool (ngspice, Magic,
KLayout) writes in the folder it was started in, recorded as that run's folder.
"""
import os
import sys

_LOG = os.environ.get("SHAPT_AUDIT_LOG")
if _LOG:
    import threading
    import time

    _ROOT = os.path.realpath(os.environ["SHAPT_AUDIT_ROOT"]) + "/out"
    _busy = threading.local()
    _WFLAGS = os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_TRUNC | os.O_APPEND

    def _abs(p):
        if p is None or isinstance(p, int):
            return None
        p = p.decode(errors="replace") if isinstance(p, bytes) else os.fspath(p)
        return os.path.normpath(p if os.path.isabs(p) else os.path.join(os.getcwd(), p))

    def _rec(kind, path):
        if path is None or not path.startswith(_ROOT):
            return
        argv = " ".join(getattr(sys, "argv", None) or ["?"])[:160]
        step = os.environ.setdefault("SHAPT_AUDIT_STEP", argv)
        fields = [f"{time.time():.3f}", str(os.getpid()), str(threading.get_ident()), kind, path,
                  step, os.environ.get("PYTEST_CURRENT_TEST", ""), argv]
        fd = os.open(_LOG, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
        try:
            os.write(fd, ("\t".join(f.replace("\t", " ").replace("\n", " ") for f in fields) + "\n").encode())
        finally:
            os.close(fd)

    def _hook(ev, args):
        if getattr(_busy, "on", False):
            return
        _busy.on = True
        try:
            if ev == "open":
                path, mode, flags = args
                if (mode and any(c in mode for c in "wax+")) or (not mode and flags and flags & _WFLAGS):
                    _rec("w", _abs(path))
            elif ev in ("os.remove", "os.rmdir", "shutil.rmtree"):
                _rec("rm", _abs(args[0]))
            elif ev == "os.rename":
                _rec("rm", _abs(args[0]))
                _rec("w", _abs(args[1]))
            elif ev in ("shutil.copyfile", "shutil.copytree", "os.symlink", "os.link"):
                _rec("w", _abs(args[1]))
            elif ev == "subprocess.Popen":
                _exe, argv, cwd, _env = args
                _rec("run", _abs(cwd) if cwd else os.getcwd())
                for a in argv if isinstance(argv, (list, tuple)) else [argv]:
                    a = a.decode(errors="replace") if isinstance(a, bytes) else os.fspath(a)
                    for part in str(a).replace("=", " ").split():
                        if "/out/" in part or part.startswith("out/"):
                            _rec("arg", _abs(part))
        except Exception:       # noqa: BLE001 -- the audit never breaks the run it watches
            pass
        finally:
            _busy.on = False

    sys.addaudithook(_hook)
