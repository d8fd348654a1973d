"""Keeper test of the clocked cells: dynamic nodes hold through a long evaluate
with every data input low, at the fast/hot corner, with a noise pulse on the inputs.

    python3 -m shapt.sim.keeper CELL [--netlist hand|pex|rc|PATH] [--t-eval 200n]
                                [--temp 125] [--noise 0.3]

Protocol (one transient, corner mos_ff, 1.32 V, 125 C unless told):
  0 .. t_pre      precharge: clk low, every data input low;
  t_pre           clk rises (t_edge) and stays high for ``t_eval`` (200 ns);
  evaluate        every data input low, except
    - glitches:   one ``noise`` V pulse (0.3 V, ``t_noise`` = 100 ps flat top,
                  20 ps edges) on each data input in turn, input k at
                  t_on + 5 ns + k * 5 ns;
    - DC noise:   then every data input together at ``noise`` V for ``t_dc``
                  (50 ns) from t_on + 5 ns + N * 5 ns + 10 ns (ground bounce /
                  coupling held on the inputs of a domino stage);
    - then all low again to the end (a dropped node has to come back).
Pass: every dynamic node stays above ``node_min`` * VDD (0.8) from the end of
the clk edge to the end of evaluate, and every output stays below
``out_max`` * VDD (0.2) over the same window (the model's outputs for all-low
inputs are 0).

Why the DC noise: leakage alone does not drain most keeper-less nodes at
ff/125 C.  The precharge PMOS's off-current holds the node against the
pull-down's off-current: measured without keepers (hand CDL / pex, 1 us of
evaluate, ff 125 C) only DOM_OR2's X and LEV1_DOM's xp0..xp3 (two parallel
N branches) fall below 0.8 VDD; at fs 125 C (slow PMOS) a few more; at ff 150 C
no more.  The 100 ps glitches move no node by more than ~40 mV.  0.3 V held on
every input for 50 ns drains every keeper-less node to ground (hand, pex and rc)
while every kept node stays above 0.9 VDD: that is the test's teeth
(tests/test_post.py and test_post_drives_dom.py / _cd.py run the test on copies without keepers, planted by
tests/faults/keeper_removed.py).

Dynamic nodes are found in the netlist, not listed by hand: a net on one
source/drain of a PMOS whose gate is the clock and whose other source/drain is
VDD, and that drives a gate (LEV1_DOM_X4's precharged stack inner nodes drive none).  A keeper is a PMOS between a dynamic node and VDD whose gate is not the
clock.  In the R+C netlist a terminal carries a ``.tN``/``.nN`` suffix; nets are
compared without it and the clk PMOS's own terminal node is the one measured.

Products: out/sim/keeper/CELL/<tag>/ (deck, data, log).
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from shapt import model
from shapt.sim import bench
from shapt.sim.bench import SimError

OUT = bench.OUT_DIR / "keeper"
FF_HOT = bench.Corner("ff_hot", "mos_ff", 1.32, 125.0, 2e-9)
PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}
NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}
_SUFFIX = re.compile(r"\.[tn]\d+$")


def base(net: str) -> str:
    """Net name without the R+C netlist's terminal suffix (.t0, .n3)."""
    return _SUFFIX.sub("", net)


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    line_no: int        # index of the logical line in the subckt body


@dataclass
class NodeResult:
    node: str           # netlist node measured
    label: str          # readable name: the hand net, or the keeper gate / output it drives
    vmin: float         # V
    t_min: float        # s
    keeper: str | None  # keeper device name (None: no keeper found)


@dataclass
class KeeperResult:
    ok: bool
    cell: str
    netlist: str
    corner: str
    vdd: float
    temp: float
    t_eval: float
    nodes: list[NodeResult] = field(default_factory=list)
    outputs: dict = field(default_factory=dict)     # output -> max V in evaluate
    failures: list[str] = field(default_factory=list)
    seconds: float = 0.0
    workdir: Path | None = None

    @property
    def vmin(self) -> float:
        return min(n.vmin for n in self.nodes)

    def summary(self) -> str:
        nl = Path(self.netlist)
        head = (f"{self.cell} keeper [{nl.parent.name}/{nl.name}] {self.corner} {self.vdd:g} V "
                f"{self.temp:g} C, {self.t_eval * 1e9:g} ns evaluate:")
        nodes = ", ".join(f"{n.label} {n.vmin:.3f}" for n in self.nodes)
        outs = ", ".join(f"{o} {v:.3f}" for o, v in self.outputs.items())
        verdict = "PASS" if self.ok else "FAIL (" + "; ".join(self.failures) + ")"
        return f"{head} {verdict}\n  min node V: {nodes}\n  max output V: {outs}\n  {self.seconds:.1f} s"


# ------------------------------------------------------------------ netlist
def _subckt_lines(text: str, cell: str) -> tuple[list[str], list[str], int, int]:
    """(all physical lines, pins, first body line index, .ends index) of .subckt cell.
    Continuation lines are not expected in device lines of these netlists; they
    are joined for reading only."""
    lines = text.splitlines()
    start = end = None
    pins: list[str] = []
    for i, ln in enumerate(lines):
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].upper() == cell.upper():
            start = i
            pins = [t for t in tok[2:] if "=" not in t]
        elif start is not None and tok[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise SimError(f"no .subckt {cell} in the netlist")
    return lines, pins, start + 1, end


def devices(text: str, cell: str) -> list[Device]:
    lines, _pins, a, b = _subckt_lines(text, cell)
    out = []
    for i in range(a, b):
        tok = lines[i].split()
        if not tok or tok[0][0] in "*+." or tok[0][0].upper() not in "MX":
            continue
        if len(tok) >= 6 and tok[5] in PMOS | NMOS:
            out.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], i))
    if any(lines[i].lstrip().startswith("+") for i in range(a, b)):
        raise SimError("continuation lines inside the subckt are not supported by the keeper test")
    return out


def dynamic_nodes(devs: list[Device], clock: str = model.CLOCK) -> dict[str, list[Device]]:
    """{measured node: [keeper devices]} for every clk-precharged net that drives a gate
    (a stack's inner node precharged by a clk PMOS of its own drives none: not a node)."""
    dyn: dict[str, str] = {}          # base net -> measured node
    gates = {base(d.g) for d in devs}
    for d in devs:
        if d.model not in PMOS or base(d.g).upper() != clock.upper():
            continue
        for x, y in ((d.d, d.s), (d.s, d.d)):
            if base(y).upper() == "VDD" and base(x).upper() != "VDD" and base(x) in gates:
                dyn.setdefault(base(x), x)
    keepers: dict[str, list[Device]] = {n: [] for n in dyn.values()}
    for d in devs:
        if d.model not in PMOS or base(d.g).upper() == clock.upper():
            continue
        for x, y in ((d.d, d.s), (d.s, d.d)):
            if base(y).upper() == "VDD" and base(x) in dyn:
                keepers[dyn[base(x)]].append(d)
    return keepers


def _signature(node: str, devs: list[Device], pins: set[str]) -> tuple:
    """What a dynamic node touches, in pin names only (layout and hand netlists
    agree on pin names, not on inner ones): the pins on the gates of the devices
    at the node, and the pins on the source/drain of the devices it gates."""
    b = base(node)
    rails = {"VDD", "VSS"}
    gates = {base(d.g) for d in devs if b in (base(d.d), base(d.s))}
    driven = {base(x) for d in devs if base(d.g) == b for x in (d.d, d.s)}
    return (frozenset(g for g in gates if g in pins and g.upper() not in rails),
            frozenset(x for x in driven if x in pins and x.upper() not in rails))


def hand_names(cell: str, text: str) -> dict[str, str]:
    """{measured node of ``text``: hand-CDL net} for the dynamic nodes whose pin
    signature matches exactly one hand-CDL dynamic node (others keep their name)."""
    hand_text = default_netlist(cell).read_text()
    hdevs = devices(hand_text, cell)
    _l, hpins, _a, _b = _subckt_lines(hand_text, cell)
    hsig: dict[tuple, list[str]] = {}
    for n in dynamic_nodes(hdevs):
        hsig.setdefault(_signature(n, hdevs, set(hpins)), []).append(base(n))
    devs = devices(text, cell)
    _l, pins, _a, _b = _subckt_lines(text, cell)
    out = {}
    for n in dynamic_nodes(devs):
        m = hsig.get(_signature(n, devs, set(pins)), [])
        out[n] = m[0] if len(m) == 1 else base(n)
    return out


# ------------------------------------------------------------------ deck
def _node(pin: str) -> str:
    return "n_" + pin.lower()


def build_deck(cell: str, netlist: Path, cor: bench.Corner, *, t_pre: float, t_eval: float,
               t_edge: float, noise: float, t_noise: float, noise_inputs: list[str],
               t_dc: float,
               c_load: float, options: str, measured: list[str], tmax: float = 1e-9
               ) -> tuple[str, float, float]:
    _fn, ins, outs = model.CELL_MODEL[cell]
    sub, pins = bench.load_cdl(netlist, cell)
    want = set(ins) | set(outs) | set(model.SUPPLIES)
    if {p.upper() for p in pins} != {p.upper() for p in want}:
        raise SimError(f"{netlist}: .SUBCKT {cell} pins {' '.join(pins)} differ from the model's")
    vdd = cor.vdd
    t_on = t_pre + t_edge
    t_end = t_pre + t_eval
    L = [f"* SHAPT keeper test: {cell}, {cor.lib} {vdd:g} V {cor.temp:g} C, from {netlist}",
         f".lib cornerMOSlv.lib {cor.lib}",
         f".temp {cor.temp:g}",
         f".option {options}",
         sub.rstrip(),
         f"Vdd vdd_node 0 DC {vdd:g}",
         "Vss vss_node 0 DC 0",
         f"V_clk {_node(model.CLOCK)} 0 {bench.pwl([(0, 0), (t_pre, 0), (t_on, vdd), (t_end + 1e-9, vdd)])}"]
    data = model.data_inputs(cell)
    for p in noise_inputs:
        if p not in data:
            raise SimError(f"{cell}: {p} is not a data input")
    edges = 20e-12
    pulses: dict[str, list[tuple[float, float]]] = {p: [] for p in data}
    for k, p in enumerate(noise_inputs):
        pulses[p].append((t_on + 5e-9 + 5e-9 * k, t_noise))
    t_dc0 = t_on + 5e-9 + 5e-9 * len(noise_inputs) + 10e-9
    if t_dc > 0:
        for p in data:
            pulses[p].append((t_dc0, t_dc))
        last = t_dc0 + t_dc
    else:
        last = t_on + 5e-9 * (len(noise_inputs) + 1)
    if last + 2 * edges + 20e-9 > t_end:
        raise SimError(f"evaluate of {t_eval:g} s too short for the noise schedule (ends {last:g} s)")
    for p in data:
        pts = [(0.0, 0.0)]
        for t0, w in pulses[p]:
            pts += [(t0, 0.0), (t0 + edges, noise), (t0 + edges + w, noise), (t0 + 2 * edges + w, 0.0)]
        pts.append((t_end + 1e-9, 0.0))
        L.append(f"V_{p.lower()} {_node(p)} 0 {bench.pwl(pts)}")
    nodes = []
    for p in pins:
        if p.upper() in ("VDD", "VSS"):
            nodes.append(p.lower() + "_node")
        else:
            nodes.append(_node(next(q for q in ins + outs if q.upper() == p.upper())))
    L.append(f"Xdut {' '.join(nodes)} {cell}")
    for o in outs:
        L.append(f"Cl_{o.lower()} {_node(o)} 0 {c_load:g}")
    by_pin = {q.upper(): q for q in ins + outs}

    def probe(m: str) -> str:
        # a dynamic node that is also a port (a layout short onto a pin) has no
        # inner name: probe the outside node
        return f"v({_node(by_pin[m.upper()])})" if m.upper() in by_pin else f"v(xdut.{m.lower()})"

    vecs = [f"v({_node(o)})" for o in outs] + [probe(m) for m in measured]
    L += [".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=7",
          f"tran {t_edge / 5:g} {t_end:g} 0 {tmax:g}",
          f"wrdata keeper.dat {' '.join(vecs)}",
          "quit",
          ".endc",
          ".end", ""]
    return "\n".join(L), t_on, t_end


SOLVERS = ["method=gear", "method=gear reltol=1e-4"]


def default_netlist(cell: str) -> Path:
    return bench.CELLS_DIR / f"{cell}.cdl"


def check_keeper(cell: str, netlist_path: str | Path | None = None, *,
                 corner: bench.Corner | str = FF_HOT, temp: float | None = None,
                 t_pre: float = 2e-9, t_eval: float = 200e-9, t_edge: float = 50e-12,
                 noise: float = 0.3, t_noise: float = 100e-12,
                 noise_inputs: list[str] | None = None, t_dc: float = 50e-9,
                 c_load: float = 0.8e-15,
                 node_min: float = 0.8, out_max: float = 0.2,
                 workdir: str | Path | None = None) -> KeeperResult:
    """Keeper test of ``cell`` on ``netlist_path`` (default: the hand CDL).

    ``corner``: a bench.Corner or a corner name (default mos_ff at 1.32 V, 125 C);
    ``temp`` overrides its temperature."""
    start = time.monotonic()
    if cell not in model.CELL_MODEL or not model.is_clocked(cell):
        raise SimError(f"{cell}: not a clocked cell of shapt.model.CELL_MODEL")
    cor = bench.corner(corner) if isinstance(corner, str) else corner
    if temp is not None:
        cor = bench.Corner(f"{cor.name}@{temp:g}C", cor.lib, cor.vdd, temp, cor.cycle)
    src = Path(netlist_path) if netlist_path is not None else default_netlist(cell)
    if not src.is_file():
        raise SimError(f"netlist not found: {src}")
    text = src.read_text()
    labels = hand_names(cell, text)
    tag = f"{src.stem}-{cor.name}-{t_eval * 1e9:g}ns"
    if src.parent.name in ("pex", "rc"):
        tag = f"{src.parent.name}-{tag}"
    wd = Path(workdir) if workdir is not None else OUT / cell / tag
    wd.mkdir(parents=True, exist_ok=True)
    net = src
    devs = devices(text, cell)
    dyn = dynamic_nodes(devs)
    if not dyn:
        raise SimError(f"{cell}: no clk-precharged node found in {src}")
    measured = list(dyn)
    dat = wd / "keeper.dat"
    for i, opt in enumerate(SOLVERS):
        deck, t_on, t_end = build_deck(
            cell, net, cor, t_pre=t_pre, t_eval=t_eval, t_edge=t_edge, noise=noise,
            t_noise=t_noise, noise_inputs=list(noise_inputs if noise_inputs is not None
                                               else model.data_inputs(cell)),
            t_dc=t_dc,
            c_load=c_load, options=opt, measured=measured)
        dat.unlink(missing_ok=True)
        try:
            bench.run_ngspice(deck, wd, "keeper.sp")
            break
        except bench.ConvergenceError:
            if i == len(SOLVERS) - 1:
                raise
    names, cols = bench.read_wrdata(dat)
    t = cols[0]
    if t[-1] < t_end * (1 - 1e-6):
        raise SimError(f"transient stopped early at {t[-1]:g} s: {wd}")
    _fn, _ins, outs = model.CELL_MODEL[cell]
    if len(names) != 1 + len(outs) + len(measured):
        raise SimError(f"{dat}: expected {1 + len(outs) + len(measured)} columns, got {len(names)}")
    win = [i for i, x in enumerate(t) if t_on <= x <= t_end]
    vdd = cor.vdd
    res = KeeperResult(ok=True, cell=cell, netlist=str(net), corner=cor.lib, vdd=vdd,
                       temp=cor.temp, t_eval=t_eval, workdir=wd)
    expect = model.evaluate(cell, {p: 0 for p in model.data_inputs(cell)})
    for k, o in enumerate(outs):
        v = cols[1 + k]
        vmax = max(v[i] for i in win)
        res.outputs[o] = vmax
        if expect[o] != 0:
            raise SimError(f"{cell}: output {o} is not low for all-low inputs in the model")
        if vmax > out_max * vdd:
            res.failures.append(f"output {o} rose to {vmax:.3f} V > {out_max * vdd:.3f} V")
    for k, m in enumerate(measured):
        v = cols[1 + len(outs) + k]
        i_min = min(win, key=lambda i: v[i])
        ks = dyn[m]
        nr = NodeResult(m, labels.get(m, base(m)), v[i_min], t[i_min],
                        ks[0].name if ks else None)
        res.nodes.append(nr)
        if nr.vmin < node_min * vdd:
            res.failures.append(f"node {nr.label} fell to {nr.vmin:.3f} V < {node_min * vdd:.3f} V"
                                f" at {nr.t_min * 1e9:.2f} ns")
    res.ok = not res.failures
    res.seconds = time.monotonic() - start
    return res


def _time(s: str) -> float:
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    s = s.strip().lower().removesuffix("s")
    if s and s[-1] in units:
        return float(s[:-1]) * units[s[-1]]
    return float(s)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m shapt.sim.keeper", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--netlist", default="hand",
                    help="hand (shapt/cells/CELL.cdl), pex or rc (extracted by shapt.sim.post), or a path")
    ap.add_argument("--t-eval", default="200n")
    ap.add_argument("--temp", type=float, default=None, help="override 125 C")
    ap.add_argument("--noise", type=float, default=0.3, help="noise level, V (0.3)")
    ap.add_argument("--t-dc", default="50n", help="all-input DC noise length (0: none)")
    a = ap.parse_args(argv)
    try:
        if a.netlist == "hand":
            path = None
        elif a.netlist in ("pex", "rc"):
            from shapt.sim import post
            path = post.extracted_netlists(a.cell)[a.netlist]
        else:
            path = Path(a.netlist)
        r = check_keeper(a.cell, path, temp=a.temp, t_eval=_time(a.t_eval), noise=a.noise,
                         t_dc=_time(a.t_dc))
    except (SimError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(r.summary())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
