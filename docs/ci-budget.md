# CI budget

The plan's budget: the whole CI run under 60 minutes on a 2-core machine. Each table
below is one run of `bash .ci/run` on a fresh clone with an empty HOME, on this project's
8-core machine; "2 cores" is the same command under `taskset -c 0,1`, so that `nproc` and
make's job count are 2:

    env HOME=$(mktemp -d) CI=true [taskset -c 0,1] bash .ci/run

`.ci/run` keeps its output in build/ci.out and, at its end, runs `python3 -m
gobi_slice.cibudget`, which writes the table of that run into build/docs/ci-budget.md (the
region of its core count; the other keeps what it holds). The tables here were copied
from there. They are wall times of single runs, not averages, so this page is not in
signoff's `rebuilt` check: a second run gives other seconds. Each region's first line
names the commit that ran.

## 8 cores

<!-- generated: cores_8 by `python3 -m gobi_slice.cibudget` from `bash .ci/run` on 8 cores at commit 278d20f; do not edit down to the end mark -->
| what | wall |
|---|---|
| `bash .ci/run` (venv, pip install, `make check`) | 446 s |
| of which `make check` | 421 s |
| of which the block's flow (`make block`, cells built) | 124 s |
| pytest's summary | 561 passed, 1 xfailed in 162.34s (0:02:42) |
| signoff's checks as it printed them (they overlap) | spec 88 s (OPEN), arcs 70 s (PASS), faults 57 s (OPEN), logic 48 s (PASS), abutment 47 s (PASS), drc 10 s (PASS), routed 10 s (PASS), liberty 2 s (PASS), rebuilt 2 s (PASS), lef 1 s (PASS), lvs 1 s (PASS), original 1 s (PASS), pex 1 s (PASS), goals (N/A), lock (N/A) |
| signoff's last line | SIGNOFF OPEN |

The characteriser's ngspice runs and their CPU time, as `make` printed them:

| cell | tt | ss |
|---|---|---|
| gobi_tail_1 | 4 runs, 0.7 s CPU | 4 runs, 0.7 s CPU |
| gobi_cs_1 | 14 runs, 14.1 s CPU | 14 runs, 22.0 s CPU |
| gobi_sink_1 | 4 runs, 0.8 s CPU | 4 runs, 0.8 s CPU |
| gobi_ef_1 | 15 runs, 8.2 s CPU | 15 runs, 8.4 s CPU |
| gobi_rlatch_1 | 122 runs, 55.6 s CPU | 122 runs, 48.8 s CPU |
| gobi_tislatch_1 | 122 runs, 53.3 s CPU | 122 runs, 90.4 s CPU |
| gobi_rlatch_lp1 | 122 runs, 54.6 s CPU | 122 runs, 55.4 s CPU |
| gobi_tislatch_lp1 | 126 runs, 78.9 s CPU | 126 runs, 103.2 s CPU |
| all | 1058 runs, 595.8 s CPU (both corners) | |
<!-- end generated: cores_8 -->

Both tables are the runs' own output of `gobi_slice.cibudget`. An earlier version of it
read signoff's check lines from the log, where make's parallel jobs can put pytest's
progress dots in front of some of them, and left those checks out; it now reads them from
build/signoff.out (tests/test_cibudget.py has the case).

## 2 cores

<!-- generated: cores_2 by `python3 -m gobi_slice.cibudget` from `bash .ci/run` on 2 cores at commit ab7e398; do not edit down to the end mark -->
| what | wall |
|---|---|
| `bash .ci/run` (venv, pip install, `make check`) | 1362 s |
| of which `make check` | 1335 s |
| of which the block's flow (`make block`, cells built) | 93 s |
| pytest's summary | 561 passed, 1 xfailed in 314.14s (0:05:14) |
| signoff's checks as it printed them (they overlap) | spec 439 s (OPEN), arcs 344 s (PASS), logic 201 s (PASS), abutment 177 s (PASS), drc 160 s (PASS), lvs 160 s (PASS), pex 160 s (PASS), routed 160 s (PASS), faults 91 s (OPEN), liberty 3 s (PASS), lef 2 s (PASS), original 2 s (PASS), rebuilt 2 s (PASS), goals (N/A), lock (N/A) |
| signoff's last line | SIGNOFF OPEN |

The characteriser's ngspice runs and their CPU time, as `make` printed them:

| cell | tt | ss |
|---|---|---|
| gobi_tail_1 | 4 runs, 0.7 s CPU | 4 runs, 0.7 s CPU |
| gobi_cs_1 | 14 runs, 12.4 s CPU | 14 runs, 20.9 s CPU |
| gobi_sink_1 | 4 runs, 0.6 s CPU | 4 runs, 0.8 s CPU |
| gobi_ef_1 | 15 runs, 6.3 s CPU | 15 runs, 9.2 s CPU |
| gobi_rlatch_1 | 122 runs, 55.4 s CPU | 122 runs, 52.7 s CPU |
| gobi_tislatch_1 | 122 runs, 57.9 s CPU | 122 runs, 93.1 s CPU |
| gobi_rlatch_lp1 | 122 runs, 59.7 s CPU | 122 runs, 54.1 s CPU |
| gobi_tislatch_lp1 | 126 runs, 80.6 s CPU | 126 runs, 94.5 s CPU |
| all | 1058 runs, 599.8 s CPU (both corners) | |
<!-- end generated: cores_2 -->

## Where the time goes

signoff's checks run side by side, so their seconds overlap. The slow ones are `spec`
(every bench at tt and ss with their supply variants, and cs_offset's 30 mismatch
samples), `arcs` and `logic` (ngspice runs of every cell), `drc` and `abutment` (the kit's
KLayout deck; the abutment check lays every pair and flip of the row cells in one array
and runs the deck once, design review R10) and `faults` (each planted fault rebuilt and
judged). `make check` also runs the device gallery (22 runs of the kit's DRC deck), the
generated pages' simulations (`make datasheets`: every bench once more through `signoff
sim`) and the routed block (`make block`).

Earlier runs, before the block and the generated pages (not kept; their logs were not
committed): 11 to 15 minutes on 2 cores at the commits that added the latches and the EF.
