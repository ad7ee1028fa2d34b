# CI run time

Every landing runs `.ci/run`, which builds every view, runs `make test` and then `signoff run
signoff/lna_core.toml` whole. The budgets are: each block's sign-off at most 15 CPU-minutes and
10 minutes of wall time on 2 cores; `.ci/run` under 30 minutes on 8 cores and under 45 on 2 (60
once four blocks sign off). CPU time is user plus system time of the whole process tree; `.ci/run`
prints it for the sign-off step with bash's `time` keyword. Every ngspice run has `set
num_threads=1` (design review R9).

## Runs of commits 92f1b3a and 0676986

These commits gave the corner check its crossings, LG's placement, the walk for every request
and the IDD rows (design review R30, R31). `tests/lna.test` now sizes thirteen requests, 5 mA and
4 mA being new, at most half the cores' count of them at a time, and most requests walk to eight
times their first width over eleven corners; the IDD rows size 5 mA and 4 mA two or three times.
`tests/py/test_mutations.py` applies four deliberate test bugs to copies. The two commits differ
only in comments and documents. Both runs were on clean clones in /tmp with an empty HOME and
nothing else on the machine.

| run | cores | wall | CPU | result |
|---|---|---|---|---|
| `.ci/run` at 92f1b3a | 8 | 11 min 35 s (695 s) | | exit 0, SIGNOFF PASS |
| its `make test` step | 8 | 548 s | | tcltest 377 passed, 1 skipped (the listed miss), pytest 194 passed in 107 s |
| its `signoff run` step | 8 | 2 min 2 s (122 s) | 10 min 9 s (609 s) | |
| `.ci/run` at 0676986 under `taskset -c 0,1` | 2 | 26 min 0 s (1560 s) | | exit 0, SIGNOFF PASS |
| its `make test` step | 2 | 1040 s | | tcltest 377 passed, 1 skipped, in about 900 s; pytest 194 passed in 131 s |
| its `signoff run` step | 2 | 7 min 58 s (478 s) | 12 min 24 s (744 s) | spec 269 s, faults 207 s |

`make test` on 2 cores grew from 370 s to 1040 s; `.ci/run` stays under its 45 minutes there.

    git clone -q /work/main /tmp/ci2 && cd /tmp/ci2 && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

## Runs of commit 19012d2

Commit 19012d2 added wac_lna's corner check: `make test` now sizes eleven requests side by side in
`tests/lna.test` (the 1 GHz, 2 mA and 0.6 mA requests are new and `-q 60` took the place of `-q
20`; 0.6 mA runs the least IDD search, five more sizings), the pure tests of the check in
`tests/check.test` and the 62-run mismatch comparison of `tests/mirror.test`; `tests/lna.test`
also builds the layout from two of the tool's sizings. Both runs were on clean clones in /work
with an empty HOME and nothing else on the machine.

| run | cores | wall | CPU | result |
|---|---|---|---|---|
| `.ci/run` | 8 | 7 min 29 s (449 s) | 24 min 21 s (1461 s) | exit 0, SIGNOFF PASS |
| its `make test` step | 8 | 296 s | | tcltest 364 of 364 in 188 s, pytest 142 passed in 107 s |
| its `signoff run` step | 8 | 2 min 10 s (130 s) | 11 min 0 s (660 s) | spec 70 s, faults 58 s |
| `.ci/run` under `taskset -c 0,1` | 2 | 11 min 39 s (699 s) | 18 min 30 s (1110 s) | exit 0, SIGNOFF PASS |
| its `make test` step | 2 | 370 s | | tcltest 364 of 364 in 274 s, pytest 142 passed in 95 s |
| its `signoff run` step | 2 | 4 min 55 s (295 s) | 7 min 57 s (477 s) | spec 182 s, faults 112 s |

    git clone -q /work/main /work/ci_wfXO/p && cd /work/ci_wfXO/p && HOME=$(mktemp -d) bash .ci/run

## Run of commit a28873d

Commit a28873d brought the documents and comments to the team's style and added seven quick
tests of the bench parasitics to `make test`. One run, on a clean clone in /work with an empty
HOME and nothing else on the machine; no 2-core run was made for this commit.

| run | cores | wall | CPU | result |
|---|---|---|---|---|
| `.ci/run` | 8 | 5 min 5 s (305 s) | 17 min 4 s (1025 s) | exit 0, SIGNOFF PASS |
| its `make test` step | 8 | 152 s | | tcltest 304 of 304 in 54 s, pytest 142 passed in 97 s |
| its `signoff run` step | 8 | 2 min 7 s (127 s) | 10 min 28 s (628 s) | spec 75 s, faults 51 s |

    git clone -q /work/main /work/ci_z4m7/p && cd /work/ci_z4m7/p && HOME=$(mktemp -d) bash -c "time bash .ci/run"

## Runs of commit fc6739f

Commit fc6739f repaired the findings of the review of steps 5-7 (R21-R28, T7-T9): `make test`
gained two more wac_lna requests beside the shared one (the 4.2 GHz request of R21 and the 50 mA
request of R27), the start-up script's new cases and the tests of the Makefile, the layout race
and the RF-card study. Both runs were on clean clones in /work with an empty HOME and nothing else
on the machine; the clones had no shared folder beside them, so the lock check read N/A.

| run | cores | wall | CPU | result |
|---|---|---|---|---|
| `.ci/run` | 8 | 4 min 32 s (272 s) | 15 min 25 s (925 s) | exit 0, SIGNOFF PASS |
| its `make test` step | 8 | 133 s | | tcltest 297 of 297 in 44 s, pytest 142 passed in 89 s |
| its `signoff run` step | 8 | 1 min 55 s (115 s) | 9 min 30 s (570 s) | spec 68 s, faults 47 s |
| `.ci/run` under `taskset -c 0,1` | 2 | 9 min 49 s (589 s) | 14 min 52 s (892 s) | exit 0, SIGNOFF PASS |
| its `make test` step | 2 | 183 s | | tcltest 297 of 297 in 93 s, pytest 142 passed in 90 s |
| its `signoff run` step | 2 | 6 min 11 s (371 s) | 9 min 34 s (574 s) | spec 203 s, faults 167 s |

Commands, as typed; the sign-off figures are the `ci: signoff run took` line of each log, the
whole run's the `time` of bash:

    git clone -q /work/main /work/ci_BwHq/p && cd /work/ci_BwHq/p && HOME=$(mktemp -d) bash -c "time bash .ci/run"
    git clone -q /work/main /work/ci2_lWqZ/p && cd /work/ci2_lWqZ/p && HOME=$(mktemp -d) taskset -c 0,1 bash -c "time bash .ci/run"

The sign-off stays inside its budget of 15 CPU-minutes and 10 minutes on 2 cores, and `.ci/run`
inside 30 minutes on 8 cores and 45 on 2.

## Runs of commit 8f83486

Commit 8f83486 put t_en on a 40 ns reference and a 120 ns step window (design review N5). Both
runs were on clean clones in /work, so the lock check ran, with nothing else on the machine.

| run | cores | wall | CPU | result |
|---|---|---|---|---|
| `.ci/run` | 8 | 4 min 50 s (290 s) | 15 min 21 s (921 s) | exit 0, SIGNOFF PASS, lock PASS |
| its `signoff run` step | 8 | 2 min 13 s (133 s) | 11 min 16 s (676 s) | spec 75 s, faults 57 s |
| `.ci/run` under `taskset -c 0,1` | 2 | 9 min 23 s (562 s) | 14 min 14 s (854 s) | exit 0, SIGNOFF PASS, lock PASS |
| its `signoff run` step | 2 | 6 min 24 s (384 s) | 10 min 17 s (617 s) | spec 232 s, faults 152 s |

Commands, as typed; the sign-off figures are the `ci: signoff run took` line of each log:

    git clone -q /work/main /work/ci8 && cd /work/ci8 && HOME=$(mktemp -d) /usr/bin/time -f "%e s wall %U s user %S s sys" bash .ci/run
    git clone -q /work/main /work/ci2 && cd /work/ci2 && HOME=$(mktemp -d) /usr/bin/time -f "%e s wall %U s user %S s sys" taskset -c 0,1 bash .ci/run

The sign-off meets its budget on both counts. `make test` took 100 s of pytest on 8 cores and 92 s
on 2; about a minute of it is `tests/py/test_t_en_bench.py`, which simulates the short tran bench on
the extracted core at typ.

## Where the sign-off's CPU time goes

Each bench alone, `signoff sim signoff/lna_core.toml BENCH --out build/sim_BENCH` in the 8-core
clone of 8f83486 after its CI run, timed with bash's `time`; each figure holds about 4 s of
extraction (pd at one corner took 4.6 s).

| bench | runs | CPU |
|---|---|---|
| sp | 3 corners and 30 mismatch samples | 58 s |
| noise | 3 corners | 8 s |
| op | 3 corners and 30 mismatch samples | 54 s |
| pd | the hot corner | 4 s |
| tran | 3 corners | 162 s |
| iip3 | 3 corners | 179 s |

Of the sign-off's 676 CPU-seconds, four parts take more than a fifth:

- **The spec group**, about 465 s (69%, the sum of the table): every bench above at every corner
  it binds.
- **The iip3 bench**, 179 s (26%): a two-tone tran of 150 ns at a 20 ps step with reltol 1e-4.
  The record must hold whole periods of both tones 10 MHz apart and of both third-order products
  (100 ns), after 50 ns of settling; the tighter reltol keeps the products, 60 dB under the tones,
  above the simulator's error. The row is a stretch row; it gates nothing.
- **The tran bench**, 162 s (24%): t_en at three corners, a 40 ns reference and a 146 ns step run
  each, at the 20 ps step that the 2.44 GHz envelope needs.
- **The faults group**, 57 s of wall time on 8 cores and, not timed apart, about 165 CPU-seconds
  (25%): the en_open fault rebuilds the layout and runs the tran bench again at three corners,
  since a fault simulates its row at every corner.

## Earlier runs, with the 1.4 us tran bench

Before 8f83486 the tran bench ran a 0.3 us reference and a 1.1 us step run at every corner; six of
those trans (three for the t_en row, three for the en_open fault) were most of the sign-off.

| commit | `.ci/run`, 2 cores | its sign-off, 2 cores | `.ci/run`, 8 cores | its sign-off, 8 cores |
|---|---|---|---|---|
| a6141ad / 6996986 | 28 min 7 s | 26 min 1 s | 14 min 21 s | 12 min 48 s |
| 4007baa / 5b3d874 | 36 min 38 s | 34 min 43 s | 16 min 59 s | 15 min 22 s |
| e821614 | 36 min 47 s | 35 min 22 s | 19 min 2 s | 17 min 39 s |
| 6664d7c | 28 min 9 s | 27 min 11 s | | |

The long bench's t_en at aa8c71c, run once outside CI with `signoff run signoff/lna_core.toml
--only =spec --items=t_en --out build/t_en_long`, took 448.8 s of wall time and 1271.6 CPU-seconds
for its three corners side by side; its figures (tests/cases/t_en_long_bench.json) equal those of
the short bench in both CI runs above at all three corners, to the six digits printed (0.0437623,
0.0384344 and 0.047041 us at typ, ff and ss), and `tests/py/test_t_en_bench.py` holds the short
bench's typ figure to those six digits on every `make test`.

## Layout builds at once (design review R28)

The kit's PCell library writes some of its modules, preprocessed, to fixed names in the temporary
folder (`via_stack_code_pre.py` and the like, in TMPDIR), loads each and deletes it. Two KLayout
processes that load the library at once can delete each other's file, and the one that loses stops
with `FileNotFoundError`. The sign-off starts its two fault builds side by side, so `make layout`,
and every KLayout run of the tests, gives KLayout a TMPDIR of its own and removes it afterwards.

`scripts/layout_race.sh N ROUNDS [REPOSITORY]` measures this outside CI: it clones the repository
into N folders, starts `make layout` in all N at once, ROUNDS times, and counts the failed builds,
each with its first error. The runs below had other work on the machine.

| run | failed builds |
|---|---|
| `scripts/layout_race.sh 8 6` on a clone of 2c79c4b | 6 of 48 |
| the same, again | 5 of 48 |
| `scripts/layout_race.sh 8 6` on 2c79c4b with the change of 5edcc4a | 0 of 48 |
| `scripts/layout_race.sh 8 30` on the same | 0 of 240 |

The six failures of the first run were each the kit's `FileNotFoundError` for one of its
preprocessed modules: pnpMPA twice, rfpmos, via_stack, SVaricap and NoFillerStack.
