"""The router's CP-SAT model (shapt/stack.py Router._solve) as built by its faster helpers
(Router.banned: the pairs of choices excluded; near_terms' lookups) is the model of the
plain pair loops it replaced (commit 6fc98db), proto for proto: the solver, one worker with
a fixed seed and a deterministic limit, then gives every cell the same answer.  The data:
CSEL4, the cell with the largest model, in its preferred mirroring, and XOR2_X1 as drawn at
commit f759c49, whose first answer has cuts Magic joins (tests/test_checks.py)."""
import pytest

from shapt import stack
from shapt.rules import R
from shapt.template import T


class _Got(Exception):
    """Carries the router out of stack.build before it solves."""


def _csel4():
    from shapt.cells import csel4
    return csel4.spec(csel4.PREFERRED)


def _former_xor2():
    from shapt.cells.rowgates import xor2
    from test_checks import FORMER_XOR2_X1
    n, p = xor2("A", "B", "Y", **FORMER_XOR2_X1)
    return stack.Spec("XOR2_X1", n=n, p=p, wn=0.74, wp=1.10,
                      pins={"A": "input", "B": "input", "Y": "output"}, land_pins=False)


def _router(monkeypatch, spec):
    def grab(self):
        raise _Got(self)
    monkeypatch.setattr(stack.Router, "solve", grab)
    with pytest.raises(_Got) as got:
        stack.build(spec)
    monkeypatch.undo()
    return got.value.args[0]


def _plain_pairs(r, m, nets, cand, cuts, apart, x):
    """The pair loops of Router._solve at commit 6fc98db."""
    reach = max(T.trk_pitch, r.join_reach)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            shared = {t.slot for t in r.routed[a]} & {t.slot for t in r.routed[b]}
            far = reach + 1e-9 if (a, b) in apart else T.trk_pitch - 1e-9
            for ka, (ta, fa, _) in enumerate(cand[a]):
                if (a, ka) not in x:
                    continue
                for kb, (tb, fb, _) in enumerate(cand[b]):
                    dy = abs(ta[1] - tb[1])
                    if (b, kb) not in x or (not shared and (dy > far if (a, b) in apart else dy >= far)):
                        continue
                    bad = r._clash(fa, ta[1], fb, tb[1])
                    if not bad and shared:
                        bad = not all(r._col_ok(s_, {a: ta, b: tb}) for s_ in shared)
                    if not bad and (a, b) in apart:
                        bad = r.merged(cuts[(a, ka)], cuts[(b, kb)])
                    if bad:
                        m.AddBoolOr([x[(a, ka)].Not(), x[(b, kb)].Not()])


def _plain_near(r, m, nets, cand, x):
    """Router.near_terms at commit 6fc98db."""
    on = {}
    for n in nets:
        by = {}
        for k, (trk, _f, _l) in enumerate(cand[n]):
            if (n, k) in x:
                by.setdefault(trk, []).append(x[(n, k)])
        for trk, vs in by.items():
            u = m.NewBoolVar("")
            m.Add(sum(vs) == u)
            on[(n, trk)] = u
    ext = {n: (min(a0 for f in r.foot_of(n) for a0, _ in f), max(a1 for f in r.foot_of(n) for _, a1 in f))
           for n in nets}
    terms = []
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            if ext[a][1] <= ext[b][0] or ext[b][1] <= ext[a][0]:
                continue
            if not ({a, b} & r.quiet) and frozenset((a, b)) not in r.apart:
                continue
            for (na, ta), ua in on.items():
                if na != a:
                    continue
                for (nb, tb), ub in on.items():
                    if nb != b or abs(ta[1] - tb[1]) >= r.NEAR * T.trk_pitch - 1e-9:
                        continue
                    w = r.near_cost(r.foot[(a, ta[0])], ta, r.foot[(b, tb[0])], tb)
                    if w:
                        z = m.NewBoolVar("")
                        m.AddBoolOr([ua.Not(), ub.Not(), z])
                        terms.append(w * z)
    return terms


def _plain_solve(r, nets, cand, cuts, apart, solve):
    """Router._solve at commit 6fc98db, its solves handed to `solve`."""
    from ortools.sat.python import cp_model
    coarse = set(r.ys[::2])
    m = cp_model.CpModel()
    x, cost = {}, []
    for n in nets:
        ts = r.routed[n]
        first = 3 if n in r.pins and r.land == "every" else 2
        slots = {t.slot for t in ts}
        keep = []
        for k, (trk, f, land) in enumerate(cand[n]):
            if not all(r._col_ok(s_, {n: trk}) for s_ in slots) or not r.pad_ok(n, trk):
                continue
            v = m.NewBoolVar(f"{n}_{k}")
            x[(n, k)] = v
            keep.append(v)
            added = sum(r.added_m1(t, trk) for t in ts)
            c = 40 * (trk[1] not in coarse) + 20 * (trk[0] != first) + round(r.W_STUB * added / (r.COST_LEN * R.grid))
            if land:
                m0 = r.foot[(n, 2)][2][0]
                c += round(10 * abs(land[0] - (m0[0] + m0[1]) / 2))
            cost.append(c * v)
        m.AddExactlyOne(keep)
    _plain_pairs(r, m, nets, cand, cuts, apart, x)
    m.Minimize(sum(cost))
    chosen = solve(m, r.EFFORT, "")
    near = _plain_near(r, m, nets, cand, x)
    if near:
        for v in x.values():
            m.AddHint(v, chosen[v.Index()])
        m.Minimize(sum(cost) + sum(near))
        solve(m, r.NEAR_EFFORT, "")


@pytest.mark.parametrize("spec,joins", [(_csel4, False), (_former_xor2, True)])
def test_router_model_is_the_plain_loops_model(spec, joins, monkeypatch):
    """A cell's two models (the track choice, then the tracks kept apart from its answer)
    are the same protos from Router._solve as from the plain loops, in a first pass and in
    a second one with every net pair kept apart (Router.bans reused, Magic's joins tested:
    in the former XOR2_X1 they exclude pairs of choices the first pass allows, in CSEL4
    none).  The solver is not run: each model's answer here is its first variable alone.
    One excluded pair fewer is seen as another model."""
    r = _router(monkeypatch, spec())
    nets = sorted(r.routed)
    cand = {n: r.candidates(n) for n in nets}
    cuts = {(n, k): r.cuts(n, trk, land) for n in nets for k, (trk, _f, land) in enumerate(cand[n])}
    apart = {(a, b) for i, a in enumerate(nets) for b in nets[i + 1:]}
    got, want = [], []

    def record(into):
        def solve(m, effort, what):
            into.append((effort, str(m.Proto())))
            return [i == 0 for i in range(len(m.Proto().variables))]
        return solve
    monkeypatch.setattr(stack, "solve_cached", record(got))
    for ap in (set(), apart):
        r._solve(nets, cand, cuts, ap)
        _plain_solve(r, nets, cand, cuts, ap, record(want))
    # CSEL4 keeps cin and cinb apart (a second, near model each pass), the former XOR2_X1 nothing
    assert [e for e, _ in got] == [e for e, _ in want] == ([r.EFFORT, r.NEAR_EFFORT] if r.apart else [r.EFFORT]) * 2
    for (eg, pg), (ew, pw) in zip(got, want):
        assert eg == ew and pg == pw
    more = [k for k, bans in r.bans.items() if k[2] and set(bans) - set(r.bans[(k[0], k[1], False)])]
    assert bool(more) == joins, more
    # and the comparison sees a difference: one excluded pair fewer is another model
    first = next(k for k, bans in r.bans.items() if bans and not k[2])
    r.bans = {first: r.bans[first][1:]}
    got.clear()
    r._solve(nets, cand, cuts, set())
    assert got[0][1] != want[0][1]
