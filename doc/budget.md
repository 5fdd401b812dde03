# Budget

These are the measured times of two whole CI passes, `bash .ci/run` in a fresh clone with an empty HOME and the process held to two cores by `taskset -c 0,1`. The machine has 8 cores, so the passes ran with the same core count as a 2-core CI machine. The second pass, of commit f9654e6, also had a read-only copy of the shared lock folder beside the clone, as CI has. When a later change moves a time by more than 50%, update this file.

| Step | f7808f5 | f9654e6 | Notes |
|---|---|---|---|
| install | 1 s | 1 s | checks cargo, ngspice, signoff and the kit |
| build | 84 s | 115 s | `cargo build --release --locked`, crates from crates.io |
| tests | 20 s | 34 s | `cargo test --release --locked` |
| characterise | 162 s | 196 s | `moat-watch run`, 42 entries on 2 workers, 648 ngspice runs |
| signoff | 209 s | 233 s | `signoff run`, the bench `qcrit` at three corners, one worker each |
| whole pass | 476 s | 579 s | well inside the 60 minutes |

The two passes ran the same 648 ngspice runs, so the spread between them is the machine's load.

## Runs per entry

Both runs of `moat-watch run` wrote the same 42 entries (14 per corner), all converged with no playback miss. Each entry costs one reference run, its search runs and two playback runs.

| Corner | Search runs per entry (least, median, most) | All runs |
|---|---|---|
| tt | 11, 12.5, 13 | 172 search, 14 reference, 28 playback |
| ff | 12, 13, 15 | 184 search, 14 reference, 28 playback |
| ss | 10, 12, 13 | 166 search, 14 reference, 28 playback |

That is 15.4 ngspice runs per converged entry on average, from a cold start at 0.1 fC, and 0.50 to 0.60 s of one core per run (162 s and 196 s on 2 workers for 648 runs). The sign-off bench repeats every run, because the result cache is not built yet.
