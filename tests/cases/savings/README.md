# before.json

The figures that the CI savings of `docs/ci_time.md` could move, from the products of the
clean-clone `.ci/run` of d3d7256 pinned to 2 cores (`taskset -c 0,1`, J = 2; the run before the
savings), written by

    python3 scripts/savings_before.py /tmp/ci2b/main "clean-clone .ci/run of d3d7256, taskset -c 0,1, J = 2" > tests/cases/savings/before.json

(`/tmp/ci2b/main`: that run's clone). `tests/test_savings.py` holds this run's products to it.

`leakage` was measured again when XOR2_X1 was redrawn (a transmission-gate multiplexer: 217.6 pW
of leakage at tt against 129.1, in the SHAPT adder's sum stage 32 times, +2.8 nW): the d3d7256
figure is of the former cell. On the products of the 6-core clean-clone `.ci/run` of 0ec94f4
(its `out/compare/shapt/MIX_spef/adder.sp`), at the step before the saving (10 ps):

    taskset -c 2 python3 -c "from shapt.compare import shapt_sim as s; s.LEAK_POINTS = 500; print(s.leakage('MIX', 'tt', 'spef', 1, 20e-9, False))"

gave precharge 29.151 nW and evaluate 86.743 nW (306.7 s); that run's own figures at the 50 ps
step were 29.16 and 85.889 nW.

`timing` was measured again when a run at another corner or load came to measure every vector
within `timing.NEAR` of the worst at the search (`timing.near_worst`; before, the worst alone, and
which of two vectors 0.1 ps apart came first followed Magic's netlist order). On the products of
the same d3d7256 run (`/tmp/ci2b/main`), its `shapt/sim/timing.py` given the same rule
(`NEAR`, `near_worst`, `CellTiming.near` and the ref run's candidates, as on main):

    python3 -m shapt.sim.timing --first-corner-vectors -j 8

(636 s); the section `timing` of before.json is that run's report, read as `scripts/savings_before.py`
reads it. It moved LEV1_CD's GG at its rated load from 615.5 to 625.2 ps and at ss 0.8 fF from
943.2 to 948.6 ps; no other figure moved by more than 0.6 ps.
