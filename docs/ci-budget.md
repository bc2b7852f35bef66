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
