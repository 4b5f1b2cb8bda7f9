# made up

| machine | wall time |
|---|--:|
| 8 cores | 20 min 0 s (10 tests) |
| 2 cores (`taskset -c 0,1`) | 31 min 30 s (10 tests) |
