# CI time

Run: `bash .ci/run` on commit 92ef3b8, 2026-12-18 15:30 UTC, 2 cores: 3367 s.

Written by `bash .ci/run` (ebpcell.citime) at the end of its run: the seconds of its phases, timed by
`.ci/run` itself. The committed copy is that of a run of a clean clone of the commit below, with the
shared folder beside it, on 2 cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`);
`make check` prints the build's own seconds and pytest's.

| run | value |
|---|---|
| commit | 92ef3b8fbcf27c22f4e788ea94b7c14fa2dd9cfa |
| date (UTC) | 2026-12-18 15:30 |
| cores | 2 |
| make setup | 23 s |
| make check | 3344 s |
| total | 3367 s |
| limit | 3600 s on 2 cores |
| verdict | within the 3600 s limit on 2 cores (unmet_targets.toml lists ci.time_2_cores: the row goes when the committed 2-core figure, reports/ci_time.md's, is within; tests/test_ci_time.py) |
