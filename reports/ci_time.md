# CI time

Run: `bash .ci/run` on commit a53aee0, 2026-12-18 20:18 UTC, 2 cores: 3201 s.

Written by `bash .ci/run` (ebpcell.citime) at the end of its run: the seconds of its phases, timed by
`.ci/run` itself. The committed copy is that of a run of a clean clone of the commit below, with the
shared folder beside it, on 2 cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`);
`make check` prints the build's own seconds and pytest's.

| run | value |
|---|---|
| commit | a53aee0b750ecb23d2d3569d45ffe43521eae673 |
| date (UTC) | 2026-12-18 20:18 |
| cores | 2 |
| make setup | 23 s |
| make check | 3178 s |
| total | 3201 s |
| limit | 3600 s on 2 cores |
| verdict | within the 3600 s limit on 2 cores |
