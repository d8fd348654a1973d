# before.json

The figures that the CI savings of `docs/ci_time.md` could move, from the products of the
clean-clone `.ci/run` of d3d7256 pinned to 2 cores (`taskset -c 0,1`, J = 2; the run before the
savings), written by

    python3 scripts/savings_before.py /tmp/ci2b/main "clean-clone .ci/run of d3d7256, taskset -c 0,1, J = 2" > tests/cases/savings/before.json

(`/tmp/ci2b/main`: that run's clone). `tests/test_savings.py` holds this run's products to it.
