# Budget

These are the measured times of whole CI passes, `bash .ci/run` in a fresh clone with an empty HOME and the process held to two cores by `taskset -c 0,1`, with a read-only copy of the shared lock folder beside the clone, as CI has. The machine has 8 cores, so the passes ran with the core count of a 2-core CI machine. When a later change moves a time by more than 50%, update this file.

## Strike-time window

The window adds the CI step `window` (DHLx1 of R at ss, fresh, 4 entries), the bench `window` and the planted fault `window_strike_time` to `signoff/moat-watch.toml`.

A first pass, of commit 2f01216, `bash .ci/run` in a clean clone with an empty HOME, held to two cores by `taskset -c 0,1`, with a read-only copy of the shared lock folder beside the clone, while baseline runs used the other six cores, took 1,523 s (25.4 minutes): build 88 s, tests 302 s, characterise 213 s, cells 103 s, flavours 125 s, extracted 22 s, kit 23 s, window 30 s, spread 38 s and signoff 578 s. For `moat-watch`, lock passed 3 of 3 and spec 46 of 46 in 123 s, with `window.least_ratio_DHLx1` at 0.931, but faults passed 6 of 7 in 383 s: a `pkill` aimed at a baseline run on the other cores matched the program's path and killed the command of the fault `window_strike_time` (exit -15), so that pass is no sign-off. `moat-watch-l` and `moat-watch-sl` ended `SIGNOFF PASS`. The window step compared 5 rows, `moved = 0` and `digits_changed = 0`.

The pass of commit 88b109d, which carries the program of commit e4a8919 and the files written on it, in a clean clone with an empty HOME, held to two cores by `taskset -c 0,1`, with a read-only copy of the shared lock folder beside the clone, alone on the machine.

| Step | Time | Notes |
|---|---|---|
| install | 0 s | as below |
| build | 94 s | `cargo build --release --locked` |
| tests | 314 s | `cargo test --release --locked`, with the window's rules, its 168 references at tt, its placement, stress and nominal-table tests and its second engine at ss |
| characterise | 210 s | as below |
| cells | 78 s | as below |
| flavours | 130 s | as below |
| extracted | 22 s | as below |
| kit | 21 s | as below |
| window | 28 s | `moat-watch window --cells DHLx1 --flavours R --corners ss --ages fresh`, 4 entries, every time simulated, warm from the held-state pairs of the step `characterise`; 5 rows compared, `moved = 0`, `digits_changed = 0` |
| spread | 35 s | as below |
| signoff | 528 s | `moat-watch`: lock 3 of 3, spec 46 of 46 in 118 s with `window.least_ratio_DHLx1` at 0.931, faults 7 of 7 in 352 s; `moat-watch-l` and `moat-watch-sl`: lock 2 of 2, spec 8 of 8 in 27 s and 28 s; all three `SIGNOFF PASS` |
| whole pass | 1,460 s | 24.3 minutes, inside the 60 |

A last pass, of commit 8323392, which carries the final program (commit 3236746) and the files written on it, ran the same way alone on the machine and passed in 1,413 s (23.6 minutes): build 88 s, tests 296 s, characterise 200 s, cells 80 s, flavours 133 s, extracted 23 s, kit 22 s, window 27 s, spread 30 s, and signoff 513 s with lock 3 of 3, spec 46 of 46 in 111 s and faults 7 of 7 in 340 s for `moat-watch`, spec 8 of 8 in 31 s and 28 s for `moat-watch-l` and `moat-watch-sl`, all three `SIGNOFF PASS`, `moved = 0` and `digits_changed = 0` in every step, and no stale provenance.

In the pass of 88b109d every simulating step printed `moved = 0`, each table step `digits_changed = 0`, and none printed stale provenance. Against the pass of commit b93e1a9, the window added its own step of 28 s, where "moat-watch architecture", section "Strike-time window", estimates about 200 s, 1 s to the spec step (118 s against 117 s) and 98 s to the faults (352 s against 254 s) for the fault's build and run, estimated at about 90 s, and the tests step grew by 51 s. The pass stays under 54 minutes, so no cut is named.



### Window study of the six cells

`baseline/window.csv` comes from one full study outside CI, with the shared engine, on 6 workers of the 8-core machine: `moat-watch window --flavours R --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --jobs 6 --nominal build/qcrit-final --out build/window-final --cache build/cache`, on the program of commit 9f7502e.

| Run | Time | Runs |
|---|---|---|
| The study, 252 entries | 897 s wall, 5,037 s of CPU | 4,508 pauses, 29,141 forks, 5,963 runs from the cache, 500 playback runs; 250 entries written, 2 failed (H11 of the design review). The cached runs were made by two trial studies of the same decks, the 42 entries at tt, fresh, and by the held-state references of the aged entries |
| The same study on the program of commit a49b6b8, which runs a failed fork whole, with the cache of the first | 19 s wall on 8 workers | 102 forks, 3 decks run whole, 35,102 runs from the cache, 504 playback runs; all 252 entries written |

The 252 entries searched 5,181 strike times, 20.6 an entry, and made 29,642 search runs, 117.6 an entry, where "moat-watch architecture", section "Strike-time window", estimates 12 coarse and up to 8 fine times and about 113 run-equivalents an entry. It estimates about 26,000 s of one core, 53 minutes on 8 cores. The study took 5,037 s of CPU for 29,141 forks, 0.17 s a fork with its share of pauses and playback, so a study from an empty cache would take about 6,000 s of CPU, some 17 minutes on 6 workers.

### Cost of one window against one held-state entry

Both commands were timed as whole processes on one pinned core, three runs each in turn after one run not counted, from no cache, on the program of commit 2f01216, with the medians quoted.

| Command | Wall | CPU |
|---|---|---|
| `moat-watch window --cells DHLx1 --flavours R --corners ss --ages fresh --jobs 1 --no-cache --nominal baseline` | 52.6 s | 50.7 s |
| `moat-watch run --cells DHLx1 --flavours R --corners ss --ages fresh --jobs 1 --no-cache`, warm from the baseline | 3.57 s | 3.56 s |
| Ratio, window over run | 14.8 | 14.2 |

The window of one DHLx1 entry at ss costs 12.7 s of one core, 14 times its warm held-state entry, where the estimate gives 100 s an entry at 0.9 s a run. The CI sample of 4 entries comes to about 26 s on 2 cores against the estimated 200 s, since each of its 80 strike times is a few forks of one paused deck.

The committed file was written again from the cache on each later program, each time with `moat-watch baseline --from build/window-final` after the steps below.

On the program of commit 3028535, which writes the window diff's offsets in columns of their own, on those of 396686e and e4a8919, and last on that of 3236746, which reads the two studies' diff baselines in one place, all four committed files were written from the cache. On 3236746, with 8 workers and nothing else on the machine, `moat-watch run --flavours R --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --views extracted --out build/qcrit-final-x` took 41 s, `moat-watch run --out build/qcrit-final` 363 s (8,424 playback runs, no search run simulated), the spread of the six cells 19 s and the window study 15 s (35,204 runs from the cache, 504 playback runs, none simulated), each with `moved = 0`, then `moat-watch baseline` from each folder. Every row of `qcrit.csv`, `spread.csv` and `window.csv` differs from the one it replaced in `bench_sha` alone.

## Extracted view

The extracted view adds two steps to CI, `extracted` (DHLx1 and DFFHQNx1 of R at tt, fresh, from the extracted netlists, 14 entries) and `kit` (the 16 arc edges of the six cells in both views at tt, ff and ss, 96 runs), and two benches and one planted fault to `signoff/moat-watch.toml`.

The pass of commit f1e647c, `bash .ci/run` in a clean clone with an empty HOME, held to two cores by `taskset -c 0,1`, with a read-only copy of the shared lock folder beside the clone, alone on the machine.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | as below |
| build | 82 s | `cargo build --release --locked` |
| tests | 275 s | `cargo test --release --locked`, with the match, layout, kit and view cases |
| characterise | 211 s | as below |
| cells | 81 s | as below |
| flavours | 118 s | as below |
| extracted | 18 s | `moat-watch run --flavours R --cells DHLx1,DFFHQNx1 --corners tt --ages fresh --views extracted`, 14 entries warm from the baseline; `moved = 0`, `digits_changed = 0` |
| kit | 20 s | `moat-watch kit`, 96 arc decks, all simulated, since the step `characterise` empties the cache; medians 5.67%, 4.79% and 7.45% extracted, 38.47%, 36.47% and 39.30% plain, at tt, ff and ss |
| spread | 30 s | as below |
| signoff | 447 s | `moat-watch`: lock 3 of 3, spec 38 of 38 in 114 s, faults 6 of 6 in 263 s; `moat-watch-l` and `moat-watch-sl`: lock 2 of 2, spec 8 of 8 in 36 s and 32 s; all three `SIGNOFF PASS` |
| whole pass | 1,283 s | 21.4 minutes, inside the 60 |

Every simulating step printed `moved = 0` and `digits_changed = 0`, and none printed stale provenance. "moat-watch architecture", section "Extracted netlists and the kit's timing tables", estimates 70 to 85 s for the CI sample cold and about 70 s for 64 kit decks; the sample runs warm from the committed extracted rows, and the kit step runs 96 decks.

A third pass, of commit b93e1a9, which carries the files written again on the program of commit c284ac7 (below), passed alone on two cores in 1,255 s (20.9 minutes): build 88 s, tests 263 s, characterise 210 s, cells 76 s, flavours 113 s, extracted 20 s, kit 23 s, spread 32 s, and signoff 430 s with spec 38 of 38 in 117 s and faults 6 of 6 in 254 s for `moat-watch`, spec 8 of 8 in 29 s for each of `moat-watch-l` and `moat-watch-sl`, all three `SIGNOFF PASS`, `moved = 0` and `digits_changed = 0` in every step, and no stale provenance.

A first pass, of commit f18e858, ran every step in the times below and failed sign-off on the bench `kit` alone, whose command did not read `$SIGNOFF_NETLIST`: build 84 s, tests 283 s, characterise 232 s, cells 85 s, flavours 113 s, extracted 24 s, kit 30 s, spread 50 s, and signoff 492 s with spec 36 of 38 in 136 s and faults 6 of 6 in 292 s for `moat-watch`, and `SIGNOFF PASS` for `moat-watch-l` and `moat-watch-sl`, 1,394 s in all. Commit 40706e6 makes the bench take the netlist's cells.

### Extracted study of the six cells

The extracted rows of `baseline/qcrit.csv` and `least.csv` come from one cold run outside CI, on the program of commit 7379921, with the shared engine and the downward probe of a cold start, on 5 workers of the 8-core machine while a second task used up to 3 others.

| Run | Time | Runs |
|---|---|---|
| `moat-watch run --flavours R --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --views extracted --no-baseline --jobs 5 --out build/qcrit-extracted-cold` | 740 s wall, 2,567 s of user CPU | 496 pauses, 6,862 forks, 113 runs from the cache, 504 playback runs; 252 entries, all converged on a 0.7146% bracket, `playback_misses = 0`, `supply_deviations = 0`, `charge_error_pct = 0.0644` |

"moat-watch architecture", section "Extracted netlists and the kit's timing tables", estimates about 19,000 s of one core and 40 minutes on 8 cores for this study. It took 2,567 s of CPU, 27.2 search runs per entry.

The committed files were then written on the program of commit 40706e6 from the cache: `moat-watch run --flavours R --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --views extracted --jobs 8 --out build/qcrit-final-x`, `moat-watch run --jobs 8 --out build/qcrit-final` and `moat-watch spread --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --flavours R --out build/qcrit-final --nominal build/qcrit-final --jobs 8`, then `moat-watch baseline` from each folder, the extracted one first. The extracted run took its 1,263 search runs from the cache and made 504 playback runs, the plain run simulated no search run (21,069 from the cache) and made its 8,424 playback runs in 398 s on 8 workers, and the spread took its 20,024 search runs from the cache and made 504 playback runs in 20 s, each with `moved = 0`. Every plain row differs from those of commit 454a4f9 in `bench_sha` and in the new `view` column alone, and every extracted row from the cold run's in `bench_sha` and in `runs`, which counts the warm search's 3 runs in place of the cold search's. The files were written once more the same way on the program of commit c284ac7, whose kit check adds the cases of a table point just inside and just past the grid tolerance: no search run was simulated, the plain run made its 8,424 playback runs in 366 s on 8 workers and the spread its 504 in 20 s, each with `moved = 0`, and the rows differ from those of commit f1e647c in `bench_sha` alone.

### Cost of an extracted run

A cold run of the extracted DHLx1 at tt, fresh (A), was timed against the same run of the plain DHLx1 (B): each `moat-watch run --cells DHLx1 --flavours R --corners tt --ages fresh --views V --no-cache --no-baseline --jobs 2`, in turn A B A B, three counted pairs after one of each not counted, as whole processes held to two cores.

| Figure | A median | B median | A/B, min to max | A/B median |
|---|---|---|---|---|
| CPU seconds | 18.43 | 13.08 | 1.410 to 1.863 | 1.673 |
| Wall seconds | 9.54 | 7.42 | 1.286 to 1.838 | 1.596 |

The runs were made on the program of commit 7379921. "moat-watch architecture", section "Extracted netlists and the kit's timing tables", estimates 1.3 to 2.1 times a plain run for DHLx1. The kit check's 96 decks ran cold in 20.9 s on 3 workers (`moat-watch kit --no-cache --jobs 3` on commit 48a50d2), and in 20 s and 30 s on CI's two cores.

## Repairs of the sixth review

The repairs add cases and no search, so the simulating steps run the decks of before. The pass of commit e077d66, `bash .ci/run` in a clean clone with an empty HOME, held to two cores by `taskset -c 0,1`, with a read-only copy of the shared lock folder beside the clone, while the baseline run below used the other six cores. Its baselines were those of the earlier program, so each simulating step printed every row as stale in `bench_sha` and none as moved.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | as below |
| build | 99 s | `cargo build --release --locked` |
| tests | 326 s | `cargo test --release --locked`, with the new cases of the sixth review |
| characterise | 257 s | as below |
| cells | 104 s | as below |
| flavours | 152 s | as below |
| spread | 42 s | as below |
| signoff | 380 s | `moat-watch`: lock 3 of 3, spec 28 of 28 in 128 s, faults 5 of 5 in 182 s; `moat-watch-l` and `moat-watch-sl`: lock 2 of 2, spec 8 of 8; all three `SIGNOFF PASS` |
| whole pass | 1,361 s | 22.7 minutes, inside the 60 |

A second pass, of commit 8ea5654, which carries the baselines written again below, passed alone on two cores in 1,144 s (19.1 minutes): build 69 s, tests 254 s, characterise 201 s, cells 86 s, flavours 120 s, spread 40 s, and signoff 373 s with spec 28 of 28 in 112 s and faults 5 of 5 in 188 s for `moat-watch`, spec 8 of 8 in 34 s and 37 s for `moat-watch-l` and `moat-watch-sl`, all three `SIGNOFF PASS`, `moved = 0` and `digits_changed = 0` in every step, and no stale provenance.

### Baseline on this program

The committed files were written again for the program of commit e077d66, outside CI, from an empty cache, with the shared engine, warm from the files they replace. The cache of the cold runs that made the values was not at hand, and a cold run of all 4,212 entries costs about 23 runs an entry more.

| Run | Time | Runs |
|---|---|---|
| `taskset -c 2-7 moat-watch run --jobs 6 --out build/qcrit-final --cache build/cache` | 1,771 s (29.5 minutes) | 8,424 pauses, 21,060 forks, 9 threshold runs, 8,424 playback runs; all 4,212 entries converged on their baseline pairs, `moved = 0`, `digits_changed = 0`, `playback_misses = 0`, `supply_deviations = 0`, `charge_error_pct = 0.1191` |
| `moat-watch spread --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --flavours R --out build/qcrit-final --nominal build/qcrit-final --jobs 8`, then `moat-watch baseline --from build/qcrit-final` | 406 s | 2,016 pauses, 20,021 forks, 504 playback runs; `moved = 0` against the spread baseline |

Against the files they replaced, the 594 least values are equal, the 288 spread rows differ in `bench_sha` alone, and the 4,212 entry rows differ in `bench_sha` and in `runs`, which now counts 3 search runs for every entry, the warm search's pair and its other polarity, where it counted 22 to 28 runs of the cold run. Every value is that of the cold runs under "The set and reset flop and the DC clock gates" and "The kit's other storage cells", so a warm run from the committed files writes them digit for digit on every entry of the matrix.

The files were written once more on the program of commit 58fc86b, whose worker places its tests at the end of the file, from the cache of those runs: `moat-watch run --jobs 8 --out build/qcrit-final --cache build/cache` simulated no search run (21,069 from the cache) and made its 8,424 playback runs in 382 s on 8 workers, with `moved = 0` and `digits_changed = 0`, and the spread of the same cells took its 20,024 search runs from the cache and made 504 playback runs in 27 s, `moved = 0`. Their rows differ from those of commit 8ea5654 in `bench_sha` alone.

A third pass, of commit 0bde7dd, which carries these files, passed alone on two cores in 1,190 s (19.8 minutes): build 85 s, tests 252 s, characterise 217 s, cells 89 s, flavours 130 s, spread 38 s, and signoff 378 s with spec 28 of 28 in 131 s and faults 5 of 5 in 178 s for `moat-watch`, spec 8 of 8 in 30 s and 36 s for `moat-watch-l` and `moat-watch-sl`, all three `SIGNOFF PASS`, `moved = 0` and `digits_changed = 0` in every step, and no stale provenance.

## The set and reset flop and the DC clock gates

The pass of commit 6533a13 characterised the six cells of the first release as before and, in the step `cells`, the CI sample DFFHQx4, SDFLx1, DFFASRHQNx1 and ICGx2p67DC of R at tt, fresh and aged, from an empty cache, warm from the committed baseline. It signed off all three configurations, each `SIGNOFF PASS`.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | as below |
| build | 66 s | `cargo build --release --locked` |
| tests | 242 s | `cargo test --release --locked`; the finder test now holds 99 cells |
| characterise | 218 s | `moat-watch run --flavours R --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3`, 252 entries |
| cells | 73 s | `moat-watch run --flavours R --cells DFFHQx4,SDFLx1,DFFASRHQNx1,ICGx2p67DC --corners tt --out build/qcrit-cells`, 68 entries: 136 pauses, 340 forks, 136 playback runs; `moved = 0`, `digits_changed = 0` |
| flavours | 112 s | as before, 168 entries |
| spread | 34 s | as before |
| signoff | 358 s | `moat-watch`: lock 3 of 3, spec 28 of 28 in 115 s, faults 5 of 5 in 173 s, `SIGNOFF PASS`; `moat-watch-l` and `moat-watch-sl`: lock 2 of 2, spec 8 of 8 in 31 s and 38 s, `SIGNOFF PASS` |
| whole pass | 1,104 s | 18.4 minutes, inside the 60 |

Its runs printed no stale provenance. A second pass, of commit 0fe2669, whose program words the finder's message for a missing clock or held port and which carries the baselines written again on it, passed alone on two cores in 1,217 s (20.3 minutes): build 91 s, tests 321 s, characterise 234 s, cells 90 s, flavours 115 s, spread 36 s, and signoff 329 s with spec 28 of 28 in 113 s and faults 5 of 5 in 161 s for `moat-watch`, spec 8 of 8 in 28 s and 26 s for `moat-watch-l` and `moat-watch-sl`, all three `SIGNOFF PASS`, and no stale provenance. A third pass, of commit c7ee6ab, whose stimulus takes its held pins from the roles' one list and which carries the baselines written again on it, passed alone on two cores in 1,200 s (20.0 minutes): build 86 s, tests 266 s, characterise 216 s, cells 83 s, flavours 124 s, spread 38 s, and signoff 385 s with spec 28 of 28 in 122 s and faults 5 of 5 in 181 s for `moat-watch`, spec 8 of 8 in 36 s and 44 s for `moat-watch-l` and `moat-watch-sl`, all three `SIGNOFF PASS`, and no stale provenance.

The step `cells` took 73 s for 68 entries, against 40 to 50 s for the 40 entries of DFFHQx4 and SDFLx1 in the passes under "The kit's other storage cells"; "moat-watch architecture", section "The kit's other storage cells", estimates about 150 s for the sample of four cells and 60 s for its 136 bench playback runs, which the spec step holds.

### Full matrix of 33 cells

`baseline/qcrit.csv` and `least.csv` hold all 33 cells of every flavour at tt, ff and ss, fresh and aged, 4,212 entries and 594 least values. The six cells added here, DFFASRHQNx1 and the five DC clock gates, come from one full run outside CI, with the shared engine and the downward probe of a cold start, on 6 workers of the 8-core machine, whose other two cores ran the test step for part of the time. The cache held every run of the 27 cells before them from the runs under "The kit's other storage cells", so those searches came from it, and every search of the six new cells ran cold.

| Run | Time | Runs |
|---|---|---|
| `moat-watch run --no-baseline --jobs 6 --out build/qcrit-full26 --cache build/cache` | 1,612 s (26.9 minutes) | 1,052 pauses, 14,555 forks, 101,143 runs from the cache, 8,424 playback runs; 23 to 27 search runs per new entry, 25.7 on average; all 4,212 entries converged, every bracket 0.7146%, `playback_misses = 0`, `supply_deviations = 0`, `charge_error_pct = 0.1193` |

Against the committed files it replaced, the 3,672 rows of the 27 earlier cells differ in `bench_sha` alone, so the finder's new rules (a pull-up and a pull-down path for a drive, paths off at the held levels dropped) changed no deck of those cells. The run's 540 new entries cost 6 workers 1,612 s, with the 3,672 cached entries' playback and supply runs in the same time. "moat-watch architecture", section "The kit's other storage cells", estimates about 80 minutes on 8 cores for a first cold R matrix of all 33 cells.

The committed files were then written again from the cache, on the program of commit 6533a13, on that of 0fe2669, whose program words the finder's message for a missing clock or held port, and last on that of the commit after 8ac6a54, whose stimulus takes its held pins from the one list that the finder takes: each time `moat-watch run --no-baseline --jobs 8 --out build/qcrit-final --cache build/cache` and `moat-watch spread --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --flavours R --out build/qcrit-final --nominal build/qcrit-final`, then `moat-watch baseline --from build/qcrit-final`. The last run simulated no search run (115,698 from the cache) and made its 8,424 playback runs in 356 s on 8 workers, and the spread took its 20,024 search runs from the cache and made 504 playback runs in 19 s, `moved = 0`. Their rows differ from those of the first run in `bench_sha` alone.

### Cost of the new cells

A cold run of the CI sample's two new cells, DFFASRHQNx1 and ICGx2p67DC (A), was timed against the same run of the two first-release cells they are like, DFFHQNx1 and ICGx3 (B): each `moat-watch run --flavours R --corners tt --no-cache --no-baseline --jobs 2`, 28 entries, fresh and aged. The two ran in turn, A B A B, three counted pairs after one of each not counted, as whole processes held to two cores while a CI pass used two others.

| Figure | A median | B median | A/B, min to max | A/B median |
|---|---|---|---|---|
| CPU seconds | 202.2 | 112.6 | 1.787 to 1.816 | 1.796 |
| Wall seconds | 109.0 | 57.6 | 1.872 to 1.918 | 1.904 |

Both made about the same search runs (716 and 699 in the last run), so the new cells cost 1.8 times as much per run. They hold 32 and 56 devices against 24 and 24, 1.83 times as many.

## The kit's other storage cells

The pass of commit ca2a8f8 characterised the six cells of the first release as before and, in the step `cells`, the CI sample DFFHQx4 and SDFLx1 of R at tt, fresh and aged, from an empty cache, warm from the committed baseline. It signed off all three configurations with the bench `cells` in the R one.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | as below |
| build | 92 s | `cargo build --release --locked` |
| tests | 275 s | `cargo test --release --locked`; the finder test now holds 81 cells, and the reference test the six cells of the first release |
| characterise | 254 s | `moat-watch run --flavours R --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3`, 252 entries |
| cells | 50 s | `moat-watch run --flavours R --cells DFFHQx4,SDFLx1 --corners tt --out build/qcrit-cells`, 40 entries: 80 pauses, 200 forks, 80 playback runs; `moved = 0`, `digits_changed = 0` |
| flavours | 160 s | as before, 168 entries |
| spread | 47 s | as before |
| signoff | 383 s | `moat-watch`: lock 3 of 3, spec 26 of 28 in 114 s (the entries rows of DFFASRHQNx1 and ICGx2p67DC open, as `signoff/pending` lists them), faults 5 of 5 in 191 s, `SIGNOFF OPEN`; `moat-watch-l` and `moat-watch-sl`: lock 2 of 2, spec 8 of 8 in 36 s and 39 s, `SIGNOFF PASS` |
| whole pass | 1,262 s | 21.0 minutes, inside the 60 |

A second pass, of commit 05a49fc, whose program differs from that of ca2a8f8 in the legend routine of the plots and which carries the table and spread baselines written again on it, passed in 1,236 s (20.6 minutes) beside the first, on two other cores: build 88 s, tests 315 s, characterise 257 s, cells 48 s, flavours 134 s, spread 43 s, and signoff 351 s with spec 26 of 28 in 115 s and faults 5 of 5 in 173 s for `moat-watch` (`SIGNOFF OPEN`, the same two rows open), spec 8 of 8 in 31 s each for `moat-watch-l` and `moat-watch-sl` (`SIGNOFF PASS`). Its runs printed no stale provenance. A third pass, of commit 92b8ccb, whose program names the plots folder once and which carries the baselines written again on it, passed alone on two cores in 1,121 s (18.7 minutes): build 80 s, tests 258 s, characterise 208 s, cells 40 s, flavours 117 s, spread 35 s, and signoff 383 s with spec 26 of 28 in 106 s and faults 5 of 5 in 193 s for `moat-watch` (`SIGNOFF OPEN`), spec 8 of 8 in 40 s and 41 s for `moat-watch-l` and `moat-watch-sl` (`SIGNOFF PASS`), and no stale provenance.

The sample and its bench added 50 s of characterisation, and the bench's playback of 40 entries fits in the spec step, which took 114 s against 135 s in the pass of commit 271b329. "moat-watch architecture", section "The kit's other storage cells", estimates 150 s and 60 s for a sample of four cells.

### Full matrix of 27 cells

`baseline/qcrit.csv` and `least.csv` hold all 27 cells of every flavour at tt, ff and ss, fresh and aged, 3,672 entries and 486 least values. They come from one full run outside CI, with the shared engine and the downward probe of a cold start, on 6 workers of the 8-core machine, which ran the test step and the timing pair below on its other two cores for part of the time. The cache held the runs of the six cells of the first release from the run under "Baseline on this program", so those searches came from it, and every search of the 21 new cells ran cold.

| Run | Time | Runs |
|---|---|---|
| `moat-watch run --no-baseline --jobs 6 --out build/qcrit-full --cache build/cache`, then `moat-watch baseline --from build/qcrit-full` | 2,856 s (47.6 minutes) | 5,832 pauses, 80,180 forks, 20,578 runs from the cache, 7,344 playback runs; 22 to 28 search runs per entry, 25.4 on average; all 3,672 entries converged, every bracket 0.7146%, `playback_misses = 0`, `supply_deviations = 0`, `charge_error_pct = 0.0644` |

That is 5.9 s of a worker for each of the 2,916 new entries (2,856 s on 6 workers). "moat-watch architecture", section "The kit's other storage cells", estimates about 80 minutes on 8 cores for the first R matrix alone; this run made all three flavours in 47.6 minutes on 6.

After three later changes of the source, each of which gives the program another `bench_sha`, `moat-watch run --no-baseline --out build/qcrit-final` ran again with the cache of that run, and `moat-watch baseline --from build/qcrit-final` wrote the files committed in ca2a8f8 (8 workers, 424 s), in f40ab77 (6 workers, about 280 s, while a CI pass held two other cores) and last on the program of commit 234fc82 (8 workers, 368 s). Each simulated no search run (100,758 from the cache) and made only its 7,344 playback runs, and its rows differ from the first run's in `bench_sha` alone. On the programs of f40ab77 and 234fc82, `moat-watch spread --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --flavours R --out build/qcrit-final --nominal build/qcrit-final` took 52 s on 4 workers and 27 s on 8, every sample search from the cache of the spread under "Baseline on this program", with `moved = 0`; `moat-watch baseline` wrote its 288 rows, which differ from the ones they replaced in `bench_sha` alone. No spread of the new cells has been run.

### Cost of a new cell

A cold run of the CI sample of the new cells, DFFHQx4 and SDFLx1 (A), was timed against the same run of the two first-release cells they are like, DFFHQNx1 and SDFHx1 (B): each `moat-watch run --flavours R --corners tt --no-cache --no-baseline --jobs 2`, 40 entries, fresh and aged. The two ran in turn, A B A B, three counted pairs after one of each not counted, as whole processes held to two cores while the full run above used six others.

| Figure | A median | B median | A/B, min to max | A/B median |
|---|---|---|---|---|
| CPU seconds | 202.5 | 202.4 | 0.924 to 1.038 | 0.977 |
| Wall seconds | 116.5 | 107.4 | 1.018 to 1.121 | 1.028 |

A new cell of a known topology costs what the cell it is like costs. In CI the step `cells` runs A from an empty cache but warm from the committed baseline, so it makes fewer search runs than this cold pair, and the bench `cells` then takes every search run from the cache.

## Repairs of the fifth review

The fifth review asked for the test step to be cut to at most 500 s on 2 cores without dropping a case or a check. Each test program's time was measured in a clean clone of commit 862fec8, before the repairs, and in the CI pass of commit 7cf8086 below, after them. Both ran at the same time on this machine, each held to two cores of its own (`taskset -c 2,3` and `taskset -c 0,1`), while the other four cores stood idle. The times are those that each test program prints as `finished in`, and the compile line is the rest of the step: building the test programs and starting them.

| Test program | Before, 862fec8 | After, 7cf8086 | What changed |
|---|---|---|---|
| compiling the test programs | 47 s | 48 s | one more program, `tests/imports.rs` |
| `tests/diff_causes.rs` | 191.4 s | 75.3 s | each patched build starts from a copy of the compiled crates and compiles moat-watch alone, unoptimised; the base runs warm from the committed baseline, and the card and the ageing cases warm from the base; the cache is the one the test programs share |
| `tests/reference.rs` | 71.2 s | 68.4 s | the shared cache, for reference decks that earlier programs run too |
| `tests/engine.rs` | 33.4 s | 28.9 s | the shared engine's searches take the shared cache |
| `tests/second_method.rs` | 32.6 s | 24.5 s | the shared cache, for the nominal search |
| `tests/variation.rs` | 30.5 s | 12.8 s | B16's stress set from one reference run in place of a search of the fresh sample; the two spread cases share one cache |
| `tests/baseline_cli.rs` | 12.2 s | 11.5 s | the partial run and the extrapolated corner share their tt decks through the shared cache |
| `tests/cli.rs` | 11.7 s | 11.4 s | unchanged |
| `tests/lattice.rs` | 7.0 s | 4.5 s | the shared cache, for the warm searches |
| `tests/ageing.rs`, `cache.rs`, `finder_table.rs`, `hand_check.rs`, `imports.rs`, the library and program units | 3.3 s | 3.7 s | `tests/imports.rs` is new |
| whole step | 440 s | 289 s | 0.66 of the time before |

The programs whose only change is the shared cache moved by less than two passes of the same commit differ: in an earlier clean clone of commit 862fec8, `tests/reference.rs` took 57.9 s, `tests/second_method.rs` 23.8 s and `tests/engine.rs` 30.9 s. The whole step took 415 s in that earlier clone, and 832 s in the pass of commit 716cdd1 below, whose program is that of commit 862fec8 and whose machine ran baseline runs on its other six cores. The simulating steps of the pass below took 0.49 to 0.61 of their time in that pass, so this machine, or its load, differs from the one of the earlier passes, and the cut is stated against the measurement made beside it. Run alone on two cores, `tests/diff_causes.rs` of commit 862fec8 built its two patched programs in 90 s and 33 s, the first compiling every crate of the program, while its cases ran beside them; they now build in 9 to 12 s each. Which case moved to a warm start or to a single run is named in `doc/design_review.rst`, row K5.

The whole pass of commit 7cf8086, `bash .ci/run` in a clean clone with an empty HOME, held to two cores by `taskset -c 0,1`, with a read-only copy of the shared lock folder beside the clone:

| Step | Time | Notes |
|---|---|---|
| install | 1 s | as below |
| build | 91 s | `cargo build --release --locked` |
| tests | 289 s | `cargo test --release --locked`, with the program times of the table above |
| characterise | 256 s | `moat-watch run --flavours R`, 252 entries; `moved = 0`, `digits_changed = 0`, no stale provenance |
| flavours | 122 s | the L and SL sample, 168 entries |
| spread | 44 s | `moat-watch spread --cells DHLx1 --flavours R --corners tt` |
| signoff | 395 s | `moat-watch`: lock 3 of 3, spec 18 of 18 in 124 s, faults 5 of 5 in 187 s; `moat-watch-l`: lock 2 of 2, spec 8 of 8 in 38 s; `moat-watch-sl`: lock 2 of 2, spec 8 of 8 in 44 s; all three `SIGNOFF PASS` |
| whole pass | 1,198 s | 20.0 minutes, inside the 60 |

### Baseline on this program

Every source change gives the program another `bench_sha`, so the baseline was made again for commit 7cf8086, outside CI, from an empty cache, with the shared engine on 6 workers of the 8-core machine.

| Run | Time | Runs |
|---|---|---|
| `moat-watch run --no-baseline --jobs 6 --out build/qcrit --cache build/cache`, every search cold | 705 s | 1,512 pauses, 20,569 forks, 9 threshold runs, 1,512 playback runs; all 756 entries converged, `supply_deviations = 0` |
| `moat-watch spread --flavours R --jobs 6` on that run's table, then `moat-watch baseline` | 650 s | 2,016 pauses, 20,021 forks, 504 playback runs; `moved = 0` against the spread baseline |

Both wrote every value as before: against the files they replaced, the 756 entry rows, the 108 least values and the 288 spread rows differ in `bench_sha` alone. The cold run made exactly the runs of the cold run recorded under "Baseline of three flavours" below, in 705 s against 1,350 s there.

## L and SL flavours

The pass of commit 5afce5b characterised every R cell as before and, in a step of its own, the fixed sample of L and SL, DFFHQNx1 and DHLx1 at tt, ff and ss, fresh and aged, and signed off all three configurations.

| Step | Time | Notes |
|---|---|---|
| install | 2 s | as below |
| build | 153 s | `cargo build --release --locked` |
| tests | 656 s | `cargo test --release --locked`; `tests/reference.rs` now runs the reference of 378 entries, 42 in each flavour at each corner |
| characterise | 517 s | `moat-watch run --flavours R`, 252 entries on 2 workers: 504 pauses, 1,260 forks, 3 threshold runs, 504 playback runs; `moved = 0`, `digits_changed = 0` |
| flavours | 291 s | `moat-watch run --flavours L,SL --cells DFFHQNx1,DHLx1 --out build/qcrit-flavours`, 168 entries: 336 pauses, 840 forks, 6 threshold runs, 336 playback runs; `moved = 0`, `digits_changed = 0` |
| spread | 63 s | `moat-watch spread --cells DHLx1 --flavours R --corners tt`, `moved = 0` |
| signoff | 672 s | `moat-watch`: lock 3 of 3, spec 18 of 18 in 188 s, faults 5 of 5 in 342 s; `moat-watch-l`: lock 2 of 2, spec 8 of 8 in 70 s; `moat-watch-sl`: lock 2 of 2, spec 8 of 8 in 67 s; all three `SIGNOFF PASS` |
| whole pass | 2,354 s | 39.2 minutes, inside the 60 |

A second pass, of commit 94b6ee3, which adds the tests of review row G8 and the baseline written again on the final program, passed in 2,212 s (36.9 minutes): build 172 s, tests 689 s, characterise 370 s, flavours 248 s, spread 87 s, and signoff 644 s with spec 18 of 18 in 208 s and faults 5 of 5 in 311 s for `moat-watch`, spec 8 of 8 in 57 s for `moat-watch-l` and in 65 s for `moat-watch-sl`, all three `SIGNOFF PASS`. Its runs printed no stale provenance, because the baseline's `bench_sha` is that program's. A third pass, of commit 716cdd1, which changes a message of the cell list and carries the baseline written again on it, passed in 2,415 s (40.3 minutes): build 169 s, tests 832 s, characterise 433 s, flavours 243 s, spread 89 s, and signoff 648 s with spec 18 of 18 in 226 s and faults 5 of 5 in 318 s for `moat-watch`, spec 8 of 8 in 55 s and 45 s for `moat-watch-l` and `moat-watch-sl`, all three `SIGNOFF PASS`, with no stale provenance. All three passes shared the machine with other work on the other six cores.

The flavour sample added 291 s of characterisation and 137 s of sign-off, 428 s against the 720 s that "moat-watch architecture", section "Budgets", estimates for them. The characterise step took 517 s for the same 252 entries that took 383 s in the pass of 42942fe and 482 s in that of fa0c6ba, within the spread of earlier passes, so the sections below keep their figures.

### Baseline of three flavours

`baseline/qcrit.csv` and `least.csv` hold all six cells of every flavour, fresh and aged, 756 entries and 108 least values. They come from one full run outside CI, from an empty cache, with the shared engine and the downward probe of a cold start, on 6 workers of the 8-core machine while other work shared it:

| Run | Time | Runs |
|---|---|---|
| `moat-watch run --no-baseline --jobs 6`, every search cold, then `moat-watch baseline` | 1,350 s (22.5 minutes; 7,568 s of user CPU) | 1,512 pauses, 20,569 forks, 9 threshold runs (3 PMOS models at 3 corners), 1,512 playback runs: 27.2 runs per entry; all 756 entries converged, no probe flipped, every bracket 0.7146%, `supply_deviations = 0` |
| `moat-watch spread --flavours R --jobs 7` on that run's table, then `moat-watch baseline` | 52 s | 20,024 sample searches from the cache of the R spread on the lattice, 504 playback runs; every row equal to the one it replaced but `bench_sha` and the deck name |

The R entries of the cold run equal the lattice baseline's entry by entry in value, bracket, runs and every provenance column but `bench_sha`. The R run alone took 433 s on 6 workers ("Baseline on the lattice" below), so three flavours took 3.1 times as long for 3 times the entries. The estimate for a full matrix of three flavours in "moat-watch architecture", section "Budgets", about 8,300 runs and 38 minutes on 2 cores with the callback engine, takes 11 runs per warm entry; this cold run made 27.2 per entry, and its 7,568 s of user CPU are 126 minutes of one core. No spread of L or SL has been run, and `baseline/spread.csv` holds R alone.

On commit a732c51 the same two commands ran again with 6 workers and the cache that the first run filled: `moat-watch run --no-baseline --jobs 6` simulated no search run (20,578 from the cache) and made its 1,512 playback runs, the spread its 504, and `moat-watch baseline` wrote the committed files, whose values equal the first run's. They ran once more on commit 1af90e9, after a change to a message of the cell list, and the committed files come from that run, again with every value as before.

## Charge lattice

The pass of commit 42942fe searched every entry on the charge lattice, warm from the lattice baseline, and judged the charge-unit and least-reduction faults by the one-cell command of the other faults.

| Step | Time | Notes |
|---|---|---|
| install | 2 s | as below |
| build | 145 s | `cargo build --release --locked` |
| tests | 631 s | `cargo test --release --locked`, with the real-run test `tests/lattice.rs` |
| characterise | 383 s | `moat-watch run`, 252 entries on 2 workers: 504 pauses, 1,260 forks, 3 threshold runs and 504 playback runs; `moved = 0`, `digits_changed = 0`, `supply_deviations = 0` |
| spread | 80 s | `moat-watch spread --cells DHLx1 --corners tt`: 64 searches in 64 pauses and 657 forks, and 16 playback runs; `moved = 0` |
| signoff | 476 s | lock 3 of 3, spec 18 of 18 in 175 s, faults 5 of 5 in 300 s, `SIGNOFF PASS` |
| whole pass | 1,717 s | 28.6 minutes, inside the 60 |

The characterise step took 0.47 of the 812 s of the pass of commit 313aac9 and 0.52 of the 738 s of commit 183f0f7 below, for the same 252 entries. Each entry now makes 5 runs and 2 playback runs: a reference, the lattice pair, one run at the other polarity and the supply run, against 10 runs and 2 playback runs before. The faults step took 300 s against 762 s in the pass of commit 183f0f7, 0.39 of it, because the charge-unit and least faults each make only the 41 cached runs and 16 playback runs of DHLx1 at tt, where each replayed the sign-off bench at three corners, 504 playback runs. The spread step grew from 70 to 80 s, because a sample takes 10.3 forks on the lattice against 9.6 before. A second pass, of commit 36a554f, which adds the check of a warm start that is no charge, ran alongside the first on two other cores and passed in 1,826 s: build 134 s, tests 587 s, characterise 429 s, spread 74 s, and signoff 600 s with faults 5 of 5 in 355 s, `SIGNOFF PASS`.

### Baseline on the lattice

`baseline/qcrit.csv`, `least.csv` and `spread.csv` were made again on the charge lattice, from cold starts with the downward probe, outside CI, with the shared engine. The first three runs started from an empty cache, on the program of the working tree that became commits 1a7b7c7 and 5f9d0fc. The later edits of those commits change no deck and no search.

| Run | Time | Runs |
|---|---|---|
| `moat-watch run --no-baseline --jobs 6`, every search cold, then `moat-watch baseline` | 433 s | 504 pauses, 6,823 forks, 3 threshold runs, 504 playback runs: 27.1 runs per entry, 22 to 27 search runs each; all 252 entries converged, no probe flipped, every bracket 0.7146%, `supply_deviations = 0` |
| `moat-watch run --jobs 6 --no-cache --out build/warm`, warm from that baseline | 165 s | 504 pauses, 1,260 forks, 3 threshold runs, 504 playback runs: 3 search runs per entry, the pair and the other polarity's one try; `moved = 0`, `digits_changed = 0` |
| `moat-watch spread --jobs 6` on the cold run's table, then `moat-watch baseline` | 1,187 s | 2,016 searches: 2,016 pauses, 20,021 forks, 504 playback runs; `moved = 0` against the spread that the baseline held before |

On commit 62b7847 the same commands ran again with 7 workers and the cache that the first runs filled, and `moat-watch baseline` wrote the committed files. `moat-watch run --no-baseline --jobs 7` took 43 s and `moat-watch spread --jobs 7` 47 s, each simulating no search run (6,826 and 20,024 from the cache) and only its 504 playback runs, and both wrote every value as before. Then `moat-watch run --jobs 6 --no-cache --out build/warm`, warm from the committed baseline, took 155 s for 1,263 runs and 504 playback runs, and wrote `moved = 0` and `digits_changed = 0`. Every column of its `table.csv` and every row of its `least.csv` equal the baseline's, but `runs`, which is 3 for every entry.

Against the baseline that it replaced, the cold run moved no entry, and every value lay within −0.63% to +0.71% of the old one, inside one old bisection step. A sample search costs 9.9 forks on the lattice against 8.4 in the last full spread (commit 0127f37), because a sample that lies 5% to 15% from its nominal value takes expansions by 1, 2, 4 and 8 points where the old warm bracket of ±12% held it at once. The spread shared the machine with other work, so its time is an upper bound.

## Repairs of the fourth review

The pass of commit 183f0f7 ran the library tests on the shared engine, where they had run on the batch engine before, with the characterisation split into one source file per step. It made the same runs as the pass of df10f63 below in every step but the tests.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | as below |
| build | 123 s | `cargo build --release --locked` |
| tests | 701 s | of this, 295 s are `tests/diff_causes.rs`, 144 s `tests/engine.rs`, 60 s `tests/second_method.rs` (106 s on the batch engine), 44 s `tests/reference.rs` and 39 s `tests/variation.rs`, whose sample of B16 now runs under both engines |
| characterise | 738 s | `moat-watch run`, 252 entries on 2 workers, `moved = 0` |
| spread | 70 s | `moat-watch spread --cells DHLx1 --corners tt`, `moved = 0` |
| signoff | 981 s | lock 3 of 3, spec 18 of 18 in 217 s, faults 5 of 5 in 762 s, `SIGNOFF PASS` |
| whole pass | 2,614 s | 43.6 minutes, inside the 60 |

The characterise and signoff steps took 40% and 38% longer than in the pass of df10f63 for the same runs, as in the pass of 313aac9 (812 s and 1,176 s), and no cause was found. Neither moved by more than 50%, so the sections below keep their figures.

## Shared engine

The pass of commit df10f63 ran every reference, search and supply run with the shared engine, the default.

| Step | Time | Notes |
|---|---|---|
| install | 3 s | checks cargo, ngspice, signoff, the kit, and that the system loader finds `libngspice.so` |
| build | 190 s | `cargo build --release --locked`, with libloading and libc added |
| tests | 827 s | `cargo test --release --locked`; of this, 342 s are `tests/diff_causes.rs`, 138 s `tests/engine.rs` (the outcome test runs 28 searches in each engine on 2 workers), 106 s `tests/second_method.rs` and 51 s `tests/reference.rs` |
| characterise | 528 s | `moat-watch run`, 252 entries on 2 workers: 504 base decks run to their pause, 2,520 forks, 3 threshold runs and 504 playback runs, `moved = 0`, `supply_deviations = 0` |
| spread | 46 s | `moat-watch spread --cells DHLx1 --corners tt`: 64 searches in 64 pauses and 616 forks, and 16 playback runs; `moved = 0`, and its 10 rows equal those of `baseline/spread.csv` field by field |
| signoff | 713 s | `signoff run`: the benches `qcrit` at three corners and `spread` at tt in 186 s, then the faults check in 526 s, 5 of 5 caught |
| whole pass | 2,307 s | 38.5 minutes, inside the 60 |

The characterise step made the same entries as the batch engine's pass of commit 48e64d9 in 0.51 of its 1,040 s. Taken in that pass's CPU time per run, 0.69 s, the step cost 6.1 run-equivalents per entry, against 12 whole runs under the batch engine: 2 pauses, 10 forks and 2 playback runs. The pass of commit 83ad34f, which failed its faults check (B19 in `doc/design_review.rst`), took 558 s to characterise and 78 s for the spread while other runs used the remaining six cores.

### The two engines on the same entries

Outside CI, on the program of commit abbb69d, `moat-watch run --cells DHLx1,DFFHQNx1 --corners tt --no-cache --jobs 2` ran with `--engine shared` and with `--engine batch` in turn, three pairs, each process pinned to the same two cores while the other six stood idle. These are whole-process figures, the median of the three pairs.

| Figure | shared | batch | shared / batch |
|---|---|---|---|
| Wall time | 49.3 s | 81.7 s | 0.622 |
| CPU time, user and system | 88.4 s | 149.3 s | 0.612 |

Both engines wrote all 28 entries (14 fresh and 14 at 10y), `moved = 0` against the baseline.

| Runs of the 28 entries | shared | batch |
|---|---|---|
| Base decks run to their pause | 56, one for the search and one for the supply run of each entry | none |
| Search, reference and supply runs | 280 forks | 280 whole runs |
| Threshold runs, whole | 1 | 1 |
| Playback runs, whole | 56 | 56 |
| Run-equivalents per entry, from the CPU time | 7.1 | 12.0 |

A run-equivalent is the batch engine's CPU time per run in that comparison, 0.443 s (149.3 s for 337 runs). Each entry makes 10 runs and 2 playback runs under either engine. A fork pays only for the part of a run after the strike, so the saving is largest where the strike comes late: DFFHQNx1's slave entries strike at 800 ps of 1,300. The supply run gains nothing, because its base deck is run to the pause for one fork.

### Baseline of the shared engine

`baseline/qcrit.csv`, `least.csv` and `spread.csv` were made again with the shared engine, because `bench_sha` covers the engine and the program. These runs used 6 or 7 of the 8 cores, outside CI.

| Run | Program | Time | Runs |
|---|---|---|---|
| `moat-watch run --jobs 7` from the batch engine's baseline, no shared-engine result in the cache | d202aba | 186 s | 504 pauses, 2,520 forks, 504 playback runs, 3 threshold runs from the cache; `moved = 0` |
| `moat-watch run --jobs 6 --baseline DIR`, warm from the table of an earlier shared-engine run (commit 8cbdd0f) whose values lie one step from the batch engine's baseline, then `moat-watch baseline` | 0127f37 | 191 s | 504 pauses, 2,268 forks, 255 runs from the cache, 504 playback runs; `moved = 0` |
| `moat-watch run --jobs 6`, warm from the new baseline, as CI runs it | 0127f37 | 184 s | 504 pauses, 2,268 forks, 255 runs from the cache, 504 playback runs; `moved = 0` |
| `moat-watch spread --jobs 6` on that run's table, then `moat-watch baseline` with the spread alone | 0127f37 | 955 s | 2,016 searches: 2,016 pauses, 16,842 forks, 2,019 runs from the cache, 504 playback runs; `moved = 0` against the batch engine's spread |

After the fix of B19 (commit 9f30921), and again after that of B21 (commit 73e2aa6), neither of which changes a deck, the same two runs and the spread ran again from the cache, each in under a minute with only their playback runs simulated, and wrote the same values under the new `bench_sha`; the committed files are those of commit 73e2aa6.

A search warm from one set of values lands on a grid one step of the bisection away, within 0.375% of each entry, so runs warm from each other's tables alternate between two sets. `baseline/qcrit.csv` holds the set that a run warm from the batch engine's baseline gives: it equals that baseline within 0.004% for 247 entries and lies one step (0.75%) above it for 5, where a charge at a bracket end fell the other way under the shared engine. CI's run, warm from it, writes the other set, and the spread was made from that set, so CI's spread of DHLx1 at tt repeats its rows. The spread of the batch engine (commit 8d27b4d) took 1,841 s on 7 workers for the same 2,016 searches, with as many runs from the cache. The charge lattice ended the two sets: every start now ends on the same pair (section "Charge lattice").

## Monte Carlo spread

The pass of commit 48e64d9 added the spread of the CI sample and its sign-off bench, and the tests of the spread.

| Step | Time | Notes |
|---|---|---|
| install | 2 s | checks cargo, ngspice, signoff and the kit |
| build | 146 s | `cargo build --release --locked`, with rand_chacha, rand_distr and plotters added |
| tests | 777 s | `cargo test --release --locked`; of this, 416 s are `tests/diff_causes.rs`, 121 s the second method of `tests/second_method.rs` (463 runs on 2 workers) and 48 s `tests/variation.rs` |
| characterise | 1,040 s | `moat-watch run`, 252 entries on 2 workers: 2,523 simulated runs and 504 playback runs, `moved = 0`, `supply_deviations = 0` |
| spread | 141 s | `moat-watch spread --cells DHLx1 --corners tt`: 64 searches in 618 simulated runs and 16 playback runs, `moved = 0` |
| signoff | 899 s | `signoff run`: the benches `qcrit` at three corners and `spread` at tt in 228 s, then the faults check in 670 s, 5 of 5 caught |
| whole pass | 3,005 s | 50.1 minutes, inside the 60 |

The spread added 141 s in its own step, about 4 minutes with its tests (169 s), and the bench `spread` took every one of its 619 search and threshold runs from the cache and ran only its 16 playback runs. The spread's runs took 0.44 s of one core each (141 s on 2 workers for 634 runs), against 0.69 s for the characterise step, because DHLx1 is the smallest cell and its window the shortest. At 0.9 s a run, the rate that the budget of the next release takes for every estimate, the spread step would take about 290 s, and the simulation in the tests, characterise and signoff steps would grow by about 30%, which puts the whole pass past 60 minutes. The margin is gone, so the callback engine is needed before the flavours add their runs.

### Full spread of the baseline

The committed `baseline/spread.csv` comes from `moat-watch run --jobs 7` and then `moat-watch spread --jobs 7` on the program of commit 8d27b4d, on all 8 cores of this machine, outside CI. The run took 63 s, all its searches from the cache. The spread searched 252 entries at 8 samples each, 2,016 searches in 16,840 simulated runs, 2,019 cache hits and 504 playback runs, in 1,841 s: 0.74 s of one core per run on 7 workers.

## Ageing and the supply rule

The pass of commit ea76dff characterised the six cells fresh and at the age `10y`, 252 entries, ran the supply rule on each, and signed off with five planted faults.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | checks cargo, ngspice, signoff and the kit |
| build | 150 s | `cargo build --release --locked`, crates fetched through cargo |
| tests | 672 s | `cargo test --release --locked`; of this, 452 s are the real-run diff cases of `tests/diff_causes.rs` and 63 s `tests/baseline_cli.rs` |
| characterise | 1,117 s | `moat-watch run`, 252 entries on 2 workers, warm from the baseline: 2,523 simulated runs and 504 playback runs, `moved = 0`, `supply_deviations = 0` |
| signoff | 991 s | `signoff run`: the bench `qcrit` at three corners in 254 s, then the faults check in 736 s, 5 of 5 caught |
| whole pass | 2,931 s | 48.9 minutes, inside the 60 |

That is 0.74 s of one core per run (1,117 s on 2 workers for 3,027 runs). At the slowest rate measured so far, 0.91 s a run, the simulation steps grow by about a quarter and the pass would take about 57 minutes, so the margin is small. The tests step has since lost about a minute: the age case of `tests/diff_causes.rs` takes its fresh runs from the cache of the base run, and the partial-baseline case of `tests/baseline_cli.rs` runs the fresh entries alone.

### Runs per aged entry

With the baseline holding every entry, each of the 252 entries made one reference run, 8 search runs, one supply run at 1.05 times its supply and two playback runs: 12 runs, fresh or aged. The 2,523 simulated runs are 252 reference, 2,016 search, 252 supply and 3 threshold runs. No supply run flipped, so no entry was searched at the higher supply.

Before the baseline held aged rows, each aged search started warm from the fresh Qcrit of the same run. In that first run (`moat-watch run --jobs 7`, outside CI, with the program as it stood just before commit e560c44 and the same deck templates), aged entries took 8.38 search runs on average at tt, 8.62 at ff and 8.12 at ss, at most 9, against 8 for fresh entries starting from their baseline.

### Sign-off

The bench simulated no reference, search or supply run at any corner: each corner took 841 runs from the cache and made its 168 playback runs. Signoff ran two faults at a time. The rebuilds took 68 to 90 s. On one worker, the keeper command made 90 runs and 16 playback runs, the wrong-node command 134 and 16, and the NBTI-sign command 46 and 16, its 41 fresh decks coming from the cache. The charge-unit and least faults each ran the bench at three corners from the cache, 504 playback runs each.

## Planted faults

The pass of commit 827259a ran the four planted faults in `signoff run` for the first time.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | checks cargo, ngspice, signoff and the kit |
| build | 121 s | `cargo build --release --locked`, crates fetched through cargo |
| tests | 469 s | `cargo test --release --locked` |
| characterise | 630 s | `moat-watch run`, 126 entries on 2 workers, warm from the baseline, `moved = 0` |
| signoff | 543 s | `signoff run`: the bench `qcrit` at three corners in 104 s, then the faults check in 437 s |
| whole pass | 1,764 s | 29.4 minutes, inside the 60 |

Signoff runs two faults at a time on the two cores. Each copy rebuilds the program in 70 to 80 s. The wrong-node command then took 37 s on one worker (62 reference and search runs, 8 playback runs, DHLx1 at tt, no cache hit since every deck changed), and the keeper command 27 s (41 and 8). The charge-unit and least faults each ran the sign-off bench at three corners on their copies, both in about 240 s together: every search was a cache hit, and only the 84 playback runs of each corner simulated. The rest of the 437 s is the clean copies, on which each fault's check must pass.

The characterise step made the same 1,386 runs as in the passes of commits 3db90ec (352 s), 499bda0 (431 s) and 11d5283 (494 s), but took 630 s. No deck or run count changed, and the cause of the longer time was not found.

## Baseline diff and warm starts

The pass of commit 3db90ec characterised the six cells from an empty cache, starting every search warm from the committed baseline, and diffed the result against it: `moved = 0` in the run and at each corner of the sign-off bench.

| Step | Time | Notes |
|---|---|---|
| install | 2 s | checks cargo, ngspice, signoff and the kit |
| build | 134 s | `cargo build --release --locked`, crates fetched through cargo |
| tests | 438 s | `cargo test --release --locked`; of this, 299 s are the real-run diff cases of `tests/diff_causes.rs` with the two patched builds, 41 s the 126 reference runs and 32 s the baseline and corner-list runs |
| characterise | 352 s | `moat-watch run`, 126 entries on 2 workers, 1,386 ngspice runs |
| signoff | 107 s | `signoff run`, the bench `qcrit` at three corners, one worker each, from the cache |
| whole pass | 1,033 s | well inside the 60 minutes |

That is 0.51 s of one core per ngspice run (352 s on 2 workers for 1,386 runs). The pass of commit 499bda0 made the same runs and took 130 s to build, 428 s for the tests, 431 s to characterise and 101 s to sign off, 1,092 s in all. The spread in the characterise step is the load of the machine.

### Runs per entry with a warm start

Every entry made one reference run, 8 search runs and two playback runs, at each of the three corners: 2 runs for the warm bracket at 0.88 and 1.12 of the baseline value, 5 halvings to 1%, and 1 run at the other polarity. That is 11 runs per entry against 15.4 from a cold start at 0.1 fC, and 1,386 runs for the 126 entries against 1,937. The sign-off bench simulated 0 runs and took 378 from the cache and made 84 playback runs at each corner.

## Six cells with the result cache

The pass of commit 679fa62 characterised the six cells, 42 entries per corner, from an empty cache.

| Step | Time | Notes |
|---|---|---|
| install | 1 s | checks cargo, ngspice, signoff and the kit |
| build | 94 s | `cargo build --release --locked`, crates fetched through cargo |
| tests | 67 s | `cargo test --release --locked`, with the 126 reference runs and the cache runs |
| characterise | 545 s | `moat-watch run`, 126 entries on 2 workers, 1,937 ngspice runs |
| signoff | 119 s | `signoff run`, the bench `qcrit` at three corners, one worker each, from the cache |
| whole pass | 826 s | well inside the 60 minutes |

That is 0.56 s of one core per ngspice run (545 s on 2 workers for 1,937 runs).

### Runs per entry

All 126 entries converged and passed playback. Each entry costs one reference run, its search runs and two playback runs.

| Corner | Search runs per entry (least, median, most) | All runs |
|---|---|---|
| tt | 11, 13, 14 | 520 search, 42 reference, 84 playback |
| ff | 12, 13, 15 | 544 search, 42 reference, 84 playback |
| ss | 10, 12, 13 | 495 search, 42 reference, 84 playback |

That is 15.4 ngspice runs per entry on average, from a cold start at 0.1 fC.

### Cache hits of the sign-off bench

The bench renders the same decks as `moat-watch run`, so every reference and search run is a cache hit and only the playback runs simulate. These counts are the last progress line of each corner's `moat-watch check` in that pass.

| Corner | Simulated | Cached | Playback | Failed |
|---|---|---|---|---|
| tt | 0 | 562 | 84 | 0 |
| ff | 0 | 586 | 84 | 0 |
| ss | 0 | 537 | 84 | 0 |

A second `moat-watch run --cells DHLx1 --corners tt --jobs 1` from a filled cache took 0.126 of the wall time of the same run with `--no-cache` (median of three pairs, 2.16 s against 17.2 s, whole process, pinned to one core while the pass above ran on two others). The cached run makes the 8 playback runs and the cold one 62 runs.

## Two cells, before the cache

The passes of commits f7808f5 and f9654e6 characterised DFFHQNx1 and DHLx1, 14 entries per corner, and the sign-off bench repeated every run.

| Step | f7808f5 | f9654e6 |
|---|---|---|
| build | 84 s | 115 s |
| tests | 20 s | 34 s |
| characterise | 162 s | 196 s |
| signoff | 209 s | 233 s |
| whole pass | 476 s | 579 s |
