# CI run time

The plan's budgets (*wacsizer: architecture*, section 8): `signoff run` under 20 min on 8 cores
and 25 min on 2; `.ci/run` under 30 min on 8 cores and 45 min on 2. Every ngspice run has
`set num_threads=1` (design review R9).

| run | cores | wall | CPU (user) | result |
|---|---|---|---|---|
| `.ci/run` on a clean clone of commit 6664d7c, `HOME=$(mktemp -d)`, under `taskset -c 0,1` | 2 | 28 min 9 s | 39 min 16 s | exit 0, SIGNOFF PASS |
| its `signoff run signoff/lna_core.toml` step | 2 | 27 min 11 s (1631 s) | | spec 810 s, faults 820 s |
| `signoff run signoff/lna_core.toml` at commit 6664d7c in the work tree, under `taskset -c 2-7`, beside the run above | 6 | 12 min 44 s | 41 min 43 s | SIGNOFF PASS |

Commands, as typed:

    d=$(mktemp -d); git clone -q . $d/p && cd $d/p && time taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run
    time taskset -c 2-7 signoff run signoff/lna_core.toml

The 2-core `.ci/run` meets its 45 min budget. The 2-core `signoff run` step (27.2 min) is over its
25 min budget; it is listed in signoff/pending as misses:signoff_2_cores. Most of it is the tran
bench on the extracted core (181 transistor fingers, 618 wiring resistors): three corners for the
t_en row and three more for the en_open fault. In the clone above ../shared did not exist, so the
lock check read N/A; CI has the folder and runs it.
