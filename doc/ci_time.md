# CI time

CI must finish within 60 minutes on a two-core machine, and we plan for 45. Each change that adds or lengthens a bench measures `.ci/run` from a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`.

| Change | Contents | Install to verdict | `make test` | Of which sign-off |
|---|---|---|---|---|
| aad6267 | 14 primitive cells, two on-resistance benches at three corners, two planted faults | 69 s | 44 s | about 30 s |

The run of aad6267 was made on 2026-12-21 on an 8-core machine pinned to cores 0 and 1. Its sign-off spent 8 s in LVS and extraction, 11 s in DRC and 13 s on the planted faults, with the groups running side by side.
