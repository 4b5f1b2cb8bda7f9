# made up

<!-- ci-times -->
Measured 2026-01-01 10:00 UTC by `make ci-times`: a fresh clone, `make venv` then `make test`, on 2 cores (`taskset`): **31 min 30 s** in all (venv 30 s, tests 31 min 00 s, 10 passed).
<!-- /ci-times -->
