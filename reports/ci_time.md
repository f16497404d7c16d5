# CI time

Run: `bash .ci/run` on commit 1e72f34, 2026-12-18 13:18 UTC, 2 cores: 3638 s.

Written by `bash .ci/run` (ebpcell.citime) at the end of its run: the seconds of its phases, timed by
`.ci/run` itself. The committed copy is that of a run of a clean clone of the commit below, with the
shared folder beside it, on 2 cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`);
`make check` prints the build's own seconds and pytest's.

| run | value |
|---|---|
| commit | 1e72f344123e1b1c0f1733c8a0338d755a028560 |
| date (UTC) | 2026-12-18 13:18 |
| cores | 2 |
| make setup | 28 s |
| make check | 3610 s |
| total | 3638 s |
| limit | 3600 s on 2 cores |
| verdict | over the 3600 s limit by 38 s on 2 cores, and unmet_targets.toml has no row ci.time_2_cores |
