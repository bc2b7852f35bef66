# CI budget

The plan's budget: the whole CI run under 60 minutes on a 2-core machine. Measured on
2026-12-22 on this project's 8-core machine, at commit b68ff0f (gobi_tail_1 and
gobi_cs_1); "2 cores" means the same command under `taskset -c 0,1`, so `nproc` and
make's job count were 2.

| what | 8 cores | 2 cores | run |
|---|---|---|---|
| `bash .ci/run` on a fresh clone, empty HOME (venv, pip install, `make check`) | 138 s | 231 s | `env HOME=$(mktemp -d) CI=true [taskset -c 0,1] bash .ci/run` in a clone under /tmp |
| of which `make check` (build, tests, device gallery, signoff) | 123 s | 221 s | printed by .ci/run as `ci: make check took ... s` |
| `signoff run signoff/gobi.toml`, whole, views already built | 7.6 s | 25.0 s | `/usr/bin/time signoff run signoff/gobi.toml` |
| `signoff run signoff/gobi.toml --only abutment` (design review R10) | 8.3 s | 9.4 s | same, `--only abutment` |

The abutment check laid the two cells' junctions in one array (10 side-by-side
junctions in 5 rows) and ran the kit's deck once on it. Most of `make check`'s time is
the device gallery: 22 DRC runs of the kit's deck, 15 to 33 s each. The 2-core run of
`.ci/run` was made once; the figures above are single runs, not averages.

## With the latches and the EF (plan step 2)

Measured on 2026-12-22 at commit b9b87cb (six cells: gobi_tail_1, gobi_cs_1, gobi_sink_1,
gobi_ef_1, gobi_rlatch_1, gobi_tislatch_1; benches tail, cs, cs_offset with 30 mismatch
samples, ef, rlatch, tislatch; 12 fault entries). One run, 2 cores
(`env HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run'` in a fresh
clone under /tmp, started 21:03 UTC; its log was not kept in the project):

| what | 2 cores |
|---|---|
| `bash .ci/run`, wall | 664 s (11 min 4 s; 20 CPU-min user) |
| of which `make check` | 648 s |
| of which pytest (291 passed, 1 listed miss) | 181 s |
| signoff's checks as it printed them: spec 325 s, arcs 232 s, logic 141 s, drc and abutment 125 s, faults 93 s | (they overlap) |

In that clone signoff's `lock` was N/A: the clone has no locked specification beside it to compare. The
run ended SIGNOFF OPEN, exit 0. No 8-core run of .ci/run was timed for this commit.

A second run of the same command at commit 1fea673 (the headroom module and its tests
added), started 21:26 UTC: `bash .ci/run` 899 s wall (27 CPU-min user), of which
`make check` 876 s and pytest 258 s (307 passed, 1 listed miss); SIGNOFF OPEN, exit 0.
The two runs are single runs, not averages.

