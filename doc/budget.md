# Budget

These are the measured times of one whole CI pass, `bash .ci/run` in a fresh clone of commit f7808f5, with an empty HOME and the process held to two cores by `taskset -c 0,1`. The machine has 8 cores, so the pass ran with the same core count as a 2-core CI machine. When a later change moves a time by more than 50%, update this file.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | checks cargo, ngspice, signoff and the kit |
| build | 84 s | `cargo build --release --locked`, crates from crates.io |
| tests | 20 s | `cargo test --release --locked` |
| characterise | 162 s | `moat-watch run`, 42 entries on 2 workers, 648 ngspice runs |
| signoff | 209 s | `signoff run`, the bench `qcrit` at three corners, one worker each |
| whole pass | 476 s | well inside the 60 minutes |

## Runs per entry

The same `moat-watch run` wrote 42 entries (14 per corner), all converged with no playback miss. Each entry costs one reference run, its search runs and two playback runs.

| Corner | Search runs per entry (least, median, most) | All runs |
|---|---|---|
| tt | 11, 12.5, 13 | 172 search, 14 reference, 28 playback |
| ff | 12, 13, 15 | 184 search, 14 reference, 28 playback |
| ss | 10, 12, 13 | 166 search, 14 reference, 28 playback |

That is 15.4 ngspice runs per converged entry on average, from a cold start at 0.1 fC, and 0.50 s of one core per run (162 s on 2 workers for 648 runs). The sign-off bench repeats every run, because the result cache is not built yet.
