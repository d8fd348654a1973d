"""Read a write audit (sitecustomize.py beside this file) and print what more than one owner
wrote: an owner is a test file (under pytest) or a make step (its command line).

1. files written by two owners, or by two processes/threads of one owner (whole-file
   writers: temporary files renamed over the target and .lock files are left out);
2. run folders (a tool's working folder) used by two owners, or by two of our processes or
   threads of one owner (a tool's own child processes, e.g. the kit's run_drc.py, are not ours);
3. folders a test file wrote in that another owner wrote in too.

    python3 scripts/write_audit/report.py AUDIT.log ROOT
"""
import collections
import os
import sys


def main(log: str, root: str) -> int:
    root = os.path.realpath(root) + "/"
    files = collections.defaultdict(lambda: collections.defaultdict(set))
    runs = collections.defaultdict(lambda: collections.defaultdict(set))
    folders = collections.defaultdict(lambda: collections.defaultdict(set))
    for line in open(log, errors="replace"):
        f = line.rstrip("\n").split("\t")
        if len(f) != 8:
            continue
        _t, pid, tid, kind, path, step, test, argv = f
        owner = test.split("::")[0] if test else "step: " + step.replace(root, "")[:100]
        argv0 = (argv.split() or [""])[0]
        ours = (argv0.startswith(root) and not argv0.startswith(root + ".venv")) or argv0 in ("-c", "-m") \
            or "pytest" in argv0
        p = path.replace(root, "")
        name = os.path.basename(p)
        if kind == "w" and not name.endswith(".tmp") and name != ".lock":
            files[p][owner].add((pid, tid))
            folders[os.path.dirname(p)][owner].add(name)
        elif kind == "run":
            if ours:
                runs[p][owner].add((pid, tid))
            folders[p][owner].add("(run)")
    n = 0
    for title, d in (("files written by two owners or threads", files),
                     ("run folders used by two owners or threads", runs)):
        print("==", title)
        for p in sorted(d):
            own = d[p]
            if len(own) > 1 or len(set().union(*own.values())) > 1:
                n += 1
                print(p)
                for o in sorted(own):
                    print(f"    {o} ({len(own[o])} threads)")
    print("== folders a test file wrote in that another owner wrote in")
    for p in sorted(folders):
        own = folders[p]
        if len(own) > 1 and any(o.startswith("tests/") for o in own):
            n += 1
            print(p)
            for o in sorted(own):
                print(f"    {o}: {', '.join(sorted(own[o])[:4])}")
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
