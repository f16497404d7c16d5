# CI time

Written by `bash .ci/run` (ebpcell.citime) at the end of its run: the seconds of its phases, timed by
`.ci/run` itself. The committed copy is that of a run of a clean clone of the commit below, with the
shared folder beside it, on 2 cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`);
`make check` prints the build's own seconds and pytest's.

| run | value |
|---|---|
| commit | fcd429bbc28e51b114a9183bd634e1e64da531ac |
| date (UTC) | 2026-12-18 12:17 |
| cores | 2 |
| make setup | 17 s |
| make check | 3409 s |
| total | 3426 s |
| limit | 3600 s on 2 cores |
| verdict | within the 3600 s limit on 2 cores |
