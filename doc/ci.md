# CI run time

The plan's budgets (*wacsizer: architecture*, section 8): `signoff run` under 20 min on 8 cores
and 25 min on 2; `.ci/run` under 30 min on 8 cores and 45 min on 2. Every ngspice run has
`set num_threads=1` (design review R9).

| run | cores | wall | CPU (user) | result |
|---|---|---|---|---|
| `.ci/run` on a clean clone of commit a6141ad (the repairs of the review of steps 1-4), `HOME=$(mktemp -d)`, under `taskset -c 0,1` | 2 | 28 min 7 s | 39 min 10 s | exit 0, SIGNOFF PASS, lock PASS |
| its `signoff run signoff/lna_core.toml` step | 2 | 26 min 1 s (1561 s) | | spec 752 s, faults 808 s |
| `.ci/run` on a clean clone of commit 6996986 (the repairs of the review of steps 1-4), `HOME=$(mktemp -d)`, alone on the machine | 8 | 14 min 21 s | 44 min 49 s | exit 0, SIGNOFF PASS, lock PASS |
| its `signoff run signoff/lna_core.toml` step | 8 | 12 min 48 s (768 s) | | spec 418 s, faults 350 s |
| `.ci/run` on a clean clone of commit 4007baa (wac_lna steps 1-4 added), `HOME=$(mktemp -d)`, under `taskset -c 0,1` | 2 | 36 min 38 s | 50 min 0 s | exit 0, SIGNOFF PASS, lock PASS |
| its `signoff run signoff/lna_core.toml` step | 2 | 34 min 43 s (2083 s) | | spec 958 s, faults 1123 s |
| `.ci/run` on a clean clone of commit 5b3d874 (wac_lna steps 1-4), `HOME=$(mktemp -d)`, alone on the machine | 8 | 16 min 59 s | | exit 0, SIGNOFF PASS, lock PASS |
| its `signoff run signoff/lna_core.toml` step | 8 | 15 min 22 s (922 s) | | spec 529 s, faults 392 s |
| `.ci/run` on a clean clone of commit e821614 (wac_char added), `HOME=$(mktemp -d)`, under `taskset -c 0,1` | 2 | 36 min 47 s | 49 min 57 s | exit 0, SIGNOFF PASS, lock PASS |
| its `signoff run signoff/lna_core.toml` step | 2 | 35 min 22 s (2122 s) | | spec 943 s, faults 1177 s |
| `.ci/run` on a clean clone of commit e821614, `HOME=$(mktemp -d)`, alone on the machine | 8 | 19 min 2 s | 57 min 57 s | exit 0, SIGNOFF PASS, lock PASS |
| its `signoff run signoff/lna_core.toml` step | 8 | 17 min 39 s (1059 s) | | spec 585 s, faults 472 s |
| `.ci/run` on a clean clone of commit 6664d7c, `HOME=$(mktemp -d)`, under `taskset -c 0,1` | 2 | 28 min 9 s | 39 min 16 s | exit 0, SIGNOFF PASS |
| its `signoff run signoff/lna_core.toml` step | 2 | 27 min 11 s (1631 s) | | spec 810 s, faults 820 s |
| `signoff run signoff/lna_core.toml` at commit 6664d7c in the work tree, under `taskset -c 2-7`, beside the run above | 6 | 12 min 44 s | 41 min 43 s | SIGNOFF PASS |

Commands, as typed (the first two for 4007baa and 5b3d874, and with /work/ci2 and /work/ci8
for a6141ad and 6996986). The clones of 4007baa, 5b3d874 and
e821614 sat in /work, beside the shared folder, so the lock check ran; the clone of 6664d7c sat
in a temporary folder, where it read N/A.

    git clone -q /work/main /work/ci2 && cd /work/ci2 && HOME=$(mktemp -d) /usr/bin/time -f "%e s wall %U s user %S s sys" taskset -c 0,1 bash .ci/run
    git clone -q /work/main /work/ci1 && cd /work/ci1 && HOME=$(mktemp -d) /usr/bin/time -f "%e s wall" bash .ci/run
    git clone -q . /work/ci2 && cd /work/ci2 && time taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run
    git clone -q . /work/ci8 && cd /work/ci8 && time HOME=$(mktemp -d) bash .ci/run
    d=$(mktemp -d); git clone -q . $d/p && cd $d/p && time taskset -c 0,1 env HOME=$(mktemp -d) bash .ci/run
    time taskset -c 2-7 signoff run signoff/lna_core.toml

The repairs of the review of wac_char and steps 1-4 added to `make test` only: the README's
wac_char command at three corners in place of two, three wac_lna runs side by side in place of
one (the user's request twice from one folder, and the 1.10 V case), the headroom refusal at
three supplies, a `.noise` fit of two designs and the limit cases on saved output. `make test`
took 66 s on 8 cores (its tcltest part about 30 s of it) and 81 s on 2. Both runs meet their
`.ci/run` budgets; the 2-core sign-off step, at 26.0 min, stays over its 25 min budget.

wac_lna's steps 1-4 added three things: `make -B char` now also writes the 2 um set, side by
side with the 1 um one (the first step took 16 s on 8 cores and 34 s on 2), `tests/lna.test`
in `make test` (one shared run of the user's request with its characterisation at 0.50 V, and
a `.noise` deck; `make test` as a whole took 67 s on 8 cores and 69 s on 2), and nothing to the
sign-off. Both runs meet their `.ci/run` budgets; the 2-core sign-off step stays over its 25 min budget (below).

wac_char added two things to `.ci/run`: `make -B char` in the first step, which regenerates the
committed characterisation and compares it (that step now takes 14 s on 8 cores and 22 s on 2),
and its tests in `make test` (about 6 s of tcltest). The 2-core `.ci/run` of e821614 meets its
45 min budget; the 8-core one meets 30 min.

The 2-core `signoff run` step is over its 25 min budget: 27.2 min at 6664d7c, 35.4 min at
e821614, 34.7 min at 4007baa and 26.0 min at a6141ad. The benches, the sizing and the layout are
the same in all four commits, yet at e821614 the spec and fault groups took 16% and 44% longer
than at 6664d7c; on 8 cores too they took 585 s and 472 s at e821614 against 459 s and 362 s at
011bbaa. The cause of the difference between the days is not separated. The
miss is listed in signoff/pending as misses:signoff_2_cores. Most of the sign-off is the tran bench
on the extracted core (181 transistor fingers, 618 wiring resistors): three corners for the t_en
row and three more for the en_open fault.
