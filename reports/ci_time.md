# CI time

Run: `bash .ci/run` on commit 8828882, 2026-12-19 20:22 UTC, 2 cores: 6449 s.

Written by `bash .ci/run` (ebpcell.citime) at the end of its run: the seconds of its phases, timed by
`.ci/run` itself. The committed copy is that of a run of a clean clone of the commit below, with the
shared folder beside it, on 2 cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`);
`make check` prints the build's own seconds and pytest's.

| run | value |
|---|---|
| commit | 8828882cd5932fbe3a3a6bfc3c6248e2655c6c9b |
| date (UTC) | 2026-12-19 20:22 |
| cores | 2 |
| make setup | 35 s |
| make check | 6414 s |
| total | 6449 s |
| limit | 3600 s on 2 cores |
| verdict | over the 3600 s limit by 2849 s on 2 cores, and unmet_targets.toml has no row ci.time_2_cores |
