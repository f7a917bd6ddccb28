# Run-time budget

CI must finish within 60 minutes and is held under 100 CPU minutes, so that it also fits a machine of two cores. Each figure below names the command that was timed with GNU time, the machine's core count and the state of the build before the run. CPU time is user plus system time of the command and its children.

| command | cores | build before | wall | CPU |
|---|---|---|---|---|
| `make check` (nsampler layout, nsampler sign-off, unit tests) | 8 | none | 7.7 s | 9.5 s |
| `signoff run signoff/nsampler.toml -j 8` (lock, DRC, LVS, extraction) | 8 | layout built | 3.3 s | 5.2 s |
| `make test` (16 cases, one ngspice run) | 8 | any | 3.0 s | 3.0 s |

The nsampler sign-off run has no bench yet, so it spends its time in KLayout's and Magic's DRC. The predict bench will add seven corner runs.
