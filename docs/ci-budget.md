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

<!-- generated: cores_8 by `python3 -m gobi_slice.cibudget` from `bash .ci/run` on 8 cores at commit fb516bb; do not edit down to the end mark -->
| what | wall |
|---|---|
| `bash .ci/run` (venv, pip install, `make check`) | 970 s |
| of which `make check` | 945 s |
| of which the block's flow (`make block`, cells built) | 88 s |
| pytest's summary | 775 passed, 1 xfailed in 525.82s (0:08:45) |
| signoff's checks as it printed them (they overlap) | spec 248 s (OPEN), arcs 196 s (PASS), abutment 138 s (OPEN), faults 88 s (OPEN), logic 58 s (PASS), routed 26 s (PASS), drc 20 s (PASS), liberty 3 s (PASS), lvs 3 s (PASS), pex 3 s (PASS), lef 2 s (PASS), rebuilt 2 s (PASS), original 1 s (PASS), goals (N/A), lock (N/A) |
| signoff's last line | SIGNOFF OPEN |

The characteriser's ngspice runs and their CPU time, as `make` printed them:

| cell | tt | ss |
|---|---|---|
| gobi_tail_1 | 4 runs, 0.7 s CPU | 4 runs, 0.8 s CPU |
| gobi_cs_1 | 14 runs, 12.3 s CPU | 14 runs, 17.7 s CPU |
| gobi_sink_1 | 4 runs, 0.7 s CPU | 4 runs, 0.8 s CPU |
| gobi_ef_1 | 15 runs, 6.4 s CPU | 15 runs, 7.5 s CPU |
| gobi_rlatch_1 | 122 runs, 51.9 s CPU | 122 runs, 46.0 s CPU |
| gobi_tislatch_1 | 122 runs, 50.1 s CPU | 122 runs, 80.7 s CPU |
| gobi_rlatch_lp1 | 122 runs, 48.7 s CPU | 122 runs, 49.2 s CPU |
| gobi_tislatch_lp1 | 146 runs, 108.3 s CPU | 146 runs, 110.7 s CPU |
| gobi_msr_1 | 113 runs, 127.7 s CPU | 113 runs, 138.8 s CPU |
| gobi_mstis_1 | 137 runs, 273.7 s CPU | 137 runs, 278.6 s CPU |
| gobi_ckbuf_1 | 15 runs, 6.8 s CPU | 15 runs, 7.2 s CPU |
| gobi_cs_lp1 | 14 runs, 12.7 s CPU | 14 runs, 16.8 s CPU |
| gobi_ef_lp1 | 15 runs, 6.3 s CPU | 15 runs, 8.3 s CPU |
| all | 1686 runs, 1469.7 s CPU (both corners) | |
<!-- end generated: cores_8 -->

Both tables are the runs' own output of `gobi_slice.cibudget`. The 8-core table is of
0614653, which differs from the 2-core table's commit in two tests and in text only. The
commit of the 2-core table as the 2-core table (9d2ad4e,
thirteen cells) also ran on 6 cores (`taskset -c 0-5`) beside it: 1077 s in all, of which
pytest took 580 s (that run's own printout; the page has no 6-core region). An earlier version of it
read signoff's check lines from the log, where make's parallel jobs can put pytest's
progress dots in front of some of them, and left those checks out; it now reads them from
build/signoff.out (tests/test_cibudget.py has the case).

## 2 cores

<!-- generated: cores_2 by `python3 -m gobi_slice.cibudget` from `bash .ci/run` on 2 cores at commit 771b648; do not edit down to the end mark -->
| what | wall |
|---|---|
| `bash .ci/run` (venv, pip install, `make check`) | 3287 s |
| of which `make check` | 3255 s |
| of which the block's flow (`make block`, cells built) | 88 s |
| pytest's summary | 775 passed, 1 xfailed in 1049.62s (0:17:29) |
| signoff's checks as it printed them (they overlap) | spec 798 s (OPEN), arcs 501 s (PASS), logic 235 s (PASS), abutment 147 s (OPEN), lvs 128 s (PASS), pex 128 s (PASS), faults 126 s (OPEN), drc 107 s (PASS), routed 49 s (PASS), liberty 4 s (PASS), rebuilt 4 s (PASS), lef 1 s (PASS), original 1 s (PASS), goals (N/A), lock (N/A) |
| signoff's last line | SIGNOFF OPEN |

The characteriser's ngspice runs and their CPU time, as `make` printed them:

| cell | tt | ss |
|---|---|---|
| gobi_tail_1 | 4 runs, 1.2 s CPU | 4 runs, 1.2 s CPU |
| gobi_cs_1 | 14 runs, 20.6 s CPU | 14 runs, 25.5 s CPU |
| gobi_sink_1 | 4 runs, 1.2 s CPU | 4 runs, 0.9 s CPU |
| gobi_ef_1 | 15 runs, 10.7 s CPU | 15 runs, 9.4 s CPU |
| gobi_rlatch_1 | 122 runs, 75.5 s CPU | 122 runs, 63.9 s CPU |
| gobi_tislatch_1 | 122 runs, 69.3 s CPU | 122 runs, 107.3 s CPU |
| gobi_rlatch_lp1 | 122 runs, 67.0 s CPU | 122 runs, 66.3 s CPU |
| gobi_tislatch_lp1 | 146 runs, 140.9 s CPU | 146 runs, 133.6 s CPU |
| gobi_msr_1 | 113 runs, 142.7 s CPU | 113 runs, 149.5 s CPU |
| gobi_mstis_1 | 137 runs, 289.1 s CPU | 137 runs, 302.9 s CPU |
| gobi_ckbuf_1 | 15 runs, 7.7 s CPU | 15 runs, 8.4 s CPU |
| gobi_cs_lp1 | 14 runs, 15.6 s CPU | 14 runs, 19.9 s CPU |
| gobi_ef_lp1 | 15 runs, 8.0 s CPU | 15 runs, 10.3 s CPU |
| all | 1686 runs, 1748.5 s CPU (both corners) | |
<!-- end generated: cores_2 -->

## Where the time goes

signoff's checks run side by side, so their seconds overlap. The slow ones are `spec`
(every bench at tt and ss with their supply variants, and cs_offset's 30 mismatch
samples), `arcs` and `logic` (ngspice runs of every cell), `drc` and `abutment` (the kit's
KLayout deck; the abutment check lays every pair and flip of the row cells in one array
and runs the deck once, design review R10) and `faults` (each planted fault rebuilt and
judged). `make check` also runs the device gallery (22 runs of the kit's DRC deck), the
generated pages' simulations (`make datasheets`: every bench once more through `signoff
sim`), the latch study's runs (`make study-runs`, `make study-rc`), the routed block
(`make block`) and the abutment check on three groups of the cells (`make
abutment-groups`, signoff/pending says why). On 2 cores pytest is the longest single part
(944 s in the table's run): its latch, flip-flop and study tests run ngspice.

Earlier runs, before the block and the generated pages (not kept; their logs were not
committed): 11 to 15 minutes on 2 cores at the commits that added the latches and the EF.
