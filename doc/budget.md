# Run-time budget

CI must finish within 60 minutes and is held under 100 CPU minutes, so that it also fits a machine of two cores. Each figure below names the command that was timed with GNU time, the machine's core count and the state of the build before the run. CPU time is user plus system time of the command and its children.

| command | cores | build before | wall | CPU |
|---|---|---|---|---|
| `make check` (nsampler layout, nsampler sign-off with the least_ron fault, unit tests) | 8 | none | 15.2 s | 17.0 s |
| `signoff run signoff/nsampler.toml -j 4` (lock, DRC, LVS, extraction, least_ron fault) | 8 | layout built | 10.3 s | 12.0 s |
| `make test` (128 cases, six ngspice runs) | 8 | any | 6.2 s | 6.1 s |
| `make constants -j2` (seven corner decks, one ngspice thread each) | 8 | any | 8.9 s | 15.2 s |

Figures of the first rows of this table, before the sizer was added: `make check` 7.7 s wall and 9.5 s CPU, the nsampler sign-off 3.3 s and 5.2 s, `make test` (16 cases) 3.0 s and 3.0 s. CI does not run `make constants`, because the constants are committed and test constants-6.1 refits tt alone and compares it with the committed file.

The nsampler sign-off run has no bench yet, so it spends its time in KLayout's and Magic's DRC. The predict bench will add seven corner runs.
