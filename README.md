# moat-watch

moat-watch measures the single-event-upset critical charge (Qcrit) of ASAP7 storage cells with ngspice, so that you can tell whether a change of model card, ngspice option or corner moved it. It reads the kit's plain transistor netlists, finds every storage node of every latch, strikes it with a double-exponential current pulse and searches the charge at which the stored bit flips on a fixed lattice of charges, 97 points to each doubling, so that every start ends on the same neighbouring pair, 0.7146% wide. Every value in its tables comes from its own ngspice runs, and every value is played back at 0.95 and 1.05 of itself, at charges the search never tried, before it is written.

This release characterises all 33 of the kit's storage cells: the flip-flops DFFHQNx1 to x3, DFFHQx4, DFFLQNx1 to x3 and DFFLQx4, the set and reset flip-flop DFFASRHQNx1, the scan flip-flops SDFHx1 to x4 and SDFLx1 to x4, the latches DHLx1 to x3 and DLLx1 to x3, the clock gates ICGx1 to x5 and the clock gates ICGx2p67DC, ICGx4DC, ICGx5p33DC, ICGx6p67DC and ICGx8DC. It runs them in the kit's three threshold flavours R, L and SL, fresh and at each NBTI age of `config/ageing.toml`, at the kit corners tt, ff and ss, which is 234 entries per flavour, corner and age, 4,212 in all, and at any corner of your own. Every deck holds the set and reset pins (the Liberty's `preset` and `clear`) at their inactive level and the scan enable low; those pins are never struck. An aged entry shifts the threshold of the PMOS under stress in its held state by the variability talk's NBTI model. Every entry is also run once at 1.05 times its supply, to check that Qcrit does not fall when the supply rises. Every run is diffed against the committed baseline in `baseline/`, and each entry that moved names its cause: model, age, option, corner, netlist, pulse or bench. Searches start warm from the baseline values, and a run warm from the baseline writes its values digit for digit when nothing changed. Reference and search runs are cached by a hash of their deck text, so a second run and the sign-off bench simulate only the playback runs. By default each search run is a fork of the entry's run paused just before the strike, in a worker that holds `libngspice.so`; `--engine batch` runs every deck with `ngspice -b` instead. `--views extracted` simulates the cells as laid out, from the kit's extracted netlists with their RC nets and coupling capacitors, matched with the plain cells so that every storage node keeps its plain name; the wiring raises the least Qcrit of the six first-release cells by 37% to 88%. `moat-watch kit` holds the bench's decks to the kit's own timing tables: it simulates each cell's clock-to-output arcs and compares the delays with the kit's NLDM tables. `moat-watch spread` adds a Monte Carlo spread: each device gets its own threshold shift per sample, with a sigma from the area term of the variability talk, and every entry is searched once per sample. It writes the mean, standard deviation and extremes of Qcrit per entry and per cell, a histogram of each cell's least Qcrit, and a diff against `baseline/spread.csv`. `moat-watch window` searches every entry again at strike times from 20 ps before to 100 ps after the clock edge that begins its storing phase, where the keeper is still turning on, and writes each entry's least Qcrit over strike time against its held-state value, played back as every table value is. The method is described in [doc/guide.md](doc/guide.md).

## Commands

| Job | Command |
|---|---|
| Characterise, write `build/qcrit/` and diff against `baseline/` | `cargo build --release && ./target/release/moat-watch run` |
| Spread Qcrit over Monte Carlo samples, after `run` | `./target/release/moat-watch spread` |
| Compare the decks' delays with the kit's timing tables | `./target/release/moat-watch kit` |
| Search every entry at strike times around its closing clock edge, after `run` | `./target/release/moat-watch window` |
| Accept the last run and spread into `baseline/` | `./target/release/moat-watch baseline` |
| Accept the last window study into `baseline/window.csv` | `./target/release/moat-watch baseline --from build/window` |
| Diff two tables | `./target/release/moat-watch diff NEW OLD` |
| Run the tests | `cargo test --release` |
| Sign off | `signoff run signoff/moat-watch.toml` |
| Whole CI pass | `bash .ci/run` |

`moat-watch run` takes these options.

| Option | Does |
|---|---|
| `--jobs N` | Runs N ngspice runs at once (default `RAYON_NUM_THREADS`, else `OMP_NUM_THREADS`, else the cores) |
| `--cells A,B` | Runs only these cells, by short name (`DHLx1`) |
| `--flavours R,L` | Runs only these flavours of `config/cells.toml` (R, L, SL) |
| `--views plain,extracted` | Runs these views: the plain `.cdl` netlists, the kit's extracted `.sp` netlists, or both (default: `views` of `config/cells.toml`, plain in the project's file) |
| `--corners tt,ff` | Runs only these corners of the corner list |
| `--ages fresh` | Runs only these ages, by name; fresh entries always run, because an aged entry takes its stress set from the fresh one |
| `--config DIR` | Reads `cells.toml`, `options.toml`, `pulse.toml`, `corners.toml` and `ageing.toml` from DIR (default `config`) |
| `--options FILE` | Takes the option set from FILE |
| `--out DIR` | Writes the results to DIR (default `build/qcrit`) |
| `--cache DIR` | Keeps the result cache in DIR (default `build/cache`) |
| `--no-cache` | Neither reads nor writes the cache |
| `--dry-run` | Prints the entries and workers of the run, and simulates nothing |
| `--baseline DIR` | Diffs against and starts warm from the baseline in DIR (default `baseline`) |
| `--no-baseline` | Starts every search cold at 0.1 fC, aged ones too, probes below each pair for a flip band, and diffs nothing |
| `--engine shared` or `batch` | Forks each search run at the strike in a libngspice worker (default), or runs every deck with `ngspice -b`; the shared engine pauses 2 ps before the strike, so with `maxstep_ps` of 2 or more an entry can fail with a message that names the max step |
| `--ngspice-library FILE` | Loads FILE as `libngspice.so` for the shared engine (default: the one the system loader finds) |

`moat-watch check --header H --netlist N` is the sign-off bench: one corner, every cell of the netlist in the flavour its name ends with, figures on standard output, the diff against its corner's baseline rows. With `--views extracted` it reads each cell's extracted netlist from the kit, matches it with the cell of N, and also prints `ratio_CELL`, the cell's least fresh Qcrit over the plain view's in the baseline. It takes `--flavours`, `--ages`, `--jobs`, `--baseline`, `--cache`, `--no-cache`, `--engine` and `--ngspice-library` too. `moat-watch playback DECK --scale 1.05` runs one written playback deck at a scaled charge.

`moat-watch diff NEW OLD` takes a table file or its folder for each side, and these options.

| Option | Does |
|---|---|
| `--pair NEW=OLD` | Compares corner NEW of the new table with corner OLD of the old one, for a corner of its own name; give it once per pair |
| `--out FILE` | Writes the readable diff to FILE (default `build/qcrit/diff.txt`) |
| `--config DIR` | Takes the stimulus settings of reruns from DIR/pulse.toml (default `config`) |
| `--jobs N`, `--cache DIR`, `--no-cache`, `--engine`, `--ngspice-library` | As for `run`, for the reruns that settle a cause |

`moat-watch spread` takes `--samples N` and `--seed S` in place of those of `config/variation.toml`, and `--cells`, `--flavours`, `--views`, `--corners`, `--ages`, `--jobs`, `--config`, `--out`, `--cache`, `--no-cache`, `--engine` and `--ngspice-library` as `run` does. It reads each entry's nominal Qcrit from the table of the last run (`--nominal DIR`, default `build/qcrit`), refuses a table made with other inputs before it makes a folder or runs a deck, and diffs against `--baseline DIR` (default `baseline`). `moat-watch check --spread` runs the spread of `config/variation.toml` as a sign-off bench.

`moat-watch window` takes `--cells`, `--flavours`, `--views`, `--corners`, `--ages`, `--jobs`, `--config`, `--cache`, `--no-cache`, `--engine` and `--ngspice-library` as `spread` does. It reads each entry's held-state pair from the last run's table (`--nominal DIR`, default `build/qcrit`), refuses an entry that the table lacks or made with other inputs before it makes a folder or runs a deck, writes to `--out DIR` (default `build/window`) and diffs against `--baseline DIR` (default `baseline`). `moat-watch check --window` runs it as a sign-off bench.

`moat-watch baseline` takes `--from DIR` (default `build/qcrit`) and `--to DIR` (default `baseline`). It takes the run's table where `run.toml` lies in DIR, the spread where `spread.toml` does, and the window study where `window.toml` does.

## Inputs

| Input | Where |
|---|---|
| Cell netlists | `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.cdl`, one per flavour; the extracted view reads `asap7sc7p5t_28_{R,L,SL}.sp` beside it |
| Model cards and device model | `$PDK_ROOT/asap7/models/ngspice/7nm_{TT,FF,SS}.pm`, `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`; a flavour's cells use the models `nmos_`/`pmos_` `rvt`, `lvt` or `slvt` of the same cards |
| Supply, temperature, units, pin roles | `$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_{RVT,LVT,SLVT}_{TT,FF,SS}_nldm_220123.lib`; a kit corner whose header differs between flavours stops the run, naming both files |
| Cell list, flavours and views | `config/cells.toml`: `cells` by short name, `flavours` of R, L and SL (R alone when absent), `views` of plain and extracted (plain alone when absent) |
| ngspice option set | `config/options.toml` |
| Pulse and stimulus time scale | `config/pulse.toml` |
| Corner list | `config/corners.toml`; without it, the kit corners tt, ff and ss |
| NBTI model and ages | `config/ageing.toml`; without it, every entry is fresh |
| Threshold variation: A_Vt, samples and seed | `config/variation.toml`, read by `spread` |
| Baseline | `baseline/qcrit.csv` and `baseline/least.csv`; `baseline/spread.csv` for `spread`; `baseline/window.csv` for `window` |

A missing, empty or garbled input stops the run with a message that names the file and the line, before any simulation starts, and nothing is written to the output folder.

## Outputs

| File | Holds |
|---|---|
| `build/qcrit/table.csv` | One row per written entry, with the charge unit in the header |
| `build/qcrit/least.csv` | Least Qcrit of each cell at each corner and age, with the entry that gave it |
| `build/qcrit/misses.csv` | Entries left out of the table (failed, unconverged or missed playback), with what was measured |
| `build/qcrit/supply.csv` | The supply rule of each entry: the run at 1.05 times the supply, and its search where it flipped |
| `build/qcrit/diff.txt` | The diff against the baseline, with the cause of each moved row, and every supply deviation |
| `build/qcrit/run.toml` | The cells, corners and ages the run covered, for `moat-watch baseline` |
| `build/qcrit/decks/CORNER/*.sp` | One standalone playback deck per written entry; an extracted entry's name carries `_extracted` after the flavour |
| `build/qcrit/spread.csv`, `spread_misses.csv`, `spread_diff.txt`, `spread.toml` | The spread: one row per entry and per cell's least value, its misses, its diff and its coverage |
| `build/qcrit/plots/least.svg` | The least Qcrit of every cell and flavour of the run, a row each, sorted with the least at the top, a dot for each corner and age; the values hold for an unloaded output (guide, section "Stimulus"), so a loaded latch or unbuffered flop flips at less charge |
| `build/qcrit/plots/CELL_FLAVOUR_CORNER_AGE.svg` | Histogram of a cell's least Qcrit over the samples, with the nominal value marked |
| `build/qcrit/decks/spread/CORNER/*.sp` | The playback deck of each entry's least sample |
| `build/window/window.csv`, `window_times.csv`, `window_misses.csv`, `diff.txt`, `window.toml`, `window.svg` | The window study: each entry's least over strike time and each cell's least row, every strike time's search, its misses, its diff, its coverage and the plot of each cell's least entry against strike offset |
| `build/window/decks/window/CORNER/*.sp` | The playback deck of each entry's least strike time, named with its offset |
| `build/kit/kit.csv`, `kit_summary.csv`, `decks/` | The kit check: each arc edge's simulated and tabled delay and their error, the median and worst error per view and corner, and each arc deck |
| `build/runs/qcrit/` | Worker folders, each with the log of its libngspice worker, and every failed deck with its log under `failed/` |
| `build/cache/` | One JSON file of parsed measures per simulated reference, search, supply or threshold deck, named by the SHA-256 of the deck text |

Figures go to standard output as `name = value` lines. Progress goes to standard error, a line per finished entry with its number of the run's entries (`done 145/4212 ...`) and the counts of runs simulated, answered by the cache, played back and failed; on a terminal it is a bar. `moat-watch run` exits 0 only when every entry converged, passed playback and did not move against the baseline. It exits 3 when a row moved, else 1 when an entry did not converge or pass playback, and 2 when an input, the baseline or a cache file is wrong. A supply deviation leaves the exit code alone; the figure `supply_deviations` and the sign-off row `supply` judge it. `moat-watch diff` exits 3 when a row moved. `moat-watch kit` exits 2 and prints no figure when an arc can't be planned or simulated, naming the arc. `moat-watch spread` exits 3 when a spread row moved, else 1 when a sample failed or did not converge or a least sample missed playback. `moat-watch window` exits 3 when a window row moved, else 1 when an entry failed, a strike time did not converge, a window stayed open or a least time missed playback.

## Sign-off

The project needs the machine's `signoff` command, which judges what the project builds and is not part of it. `signoff/moat-watch.toml` signs off the R flavour: it includes the locked `signoff/moat-watch.limits.toml`, `signoff/moat-watch-spread.limits.toml`, `signoff/moat-watch-cells.limits.toml`, `signoff/moat-watch-extracted.limits.toml` and `signoff/moat-watch-window.limits.toml`, and defines the bench `qcrit`, which runs `moat-watch check` on the six cells of the first release at each corner, the bench `cells`, which runs it on the sample DFFHQx4, SDFLx1, DFFASRHQNx1 and ICGx2p67DC of the other cells at tt, the bench `spread`, which runs `moat-watch check --spread` on DHLx1 at tt, the bench `extracted`, which runs `moat-watch check --views extracted --ages fresh` on DHLx1 and DFFHQNx1 at tt, the bench `kit`, which runs `moat-watch kit --signoff` on the six cells, the extracted view at each corner and the plain view at tt, and the bench `window`, which runs `moat-watch check --window --ages fresh` on DHLx1 at ss. The signoff configurations list only cells of the CI sample; the full matrix runs outside CI. `signoff/moat-watch-l.toml` and `signoff/moat-watch-sl.toml` sign off the L and SL flavours: each includes the locked `signoff/moat-watch-flavour.limits.toml` and runs the bench `qcrit` on the fixed sample DFFHQNx1 and DHLx1 of its flavour, with its flavour's `.cdl` as schematic. Run the commands of the characterise, cells, flavours, extracted, kit, window and spread steps of `.ci/run` first (`moat-watch run` with no selection runs every cell): the benches then take every reference and search run from the cache. CI signs off all three configurations and fails when any of them fails. The seven planted faults of `tests/faults/` are `[[fault]]` entries there: `signoff run` applies each patch to a copy of the project, rebuilds the program and checks that the fault moves Qcrit past the limit (see "Planted faults" in the guide). What is not built yet, and each listed miss with its measured error, stands in `signoff/pending`, a row each, and CI prints that list. The locked `signoff/moat-watch-window-previous.limits.toml` and `signoff/moat-watch-extracted-cells.limits.toml` specify parts that are not built yet, so no configuration includes them (guide, section "Not built yet"). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list.

CI characterises the six R cells of the first release, and of L and SL only the sample DFFHQNx1 and DHLx1, fresh and aged at tt, ff and ss, the R sample DFFHQx4, SDFLx1, DFFASRHQNx1 and ICGx2p67DC of the other cells, fresh and aged at tt, the extracted view of R DHLx1 and DFFHQNx1 at tt, fresh, and the strike-time window of R DHLx1 at ss, fresh. It runs the kit check of the six R cells in the extracted view at tt, ff and ss and in the plain view at tt. The committed baseline also holds the extracted view of the six R cells at tt, ff and ss, fresh and aged, from the run named in `doc/budget.md`. The committed `baseline/qcrit.csv` holds all 33 cells of every flavour, 4,212 entries, from the full run named in `doc/budget.md`. CI runs the spread on its sample only, R DHLx1 at tt with the 8 samples of `config/variation.toml`. The spread is built for every cell and corner you can select, and the committed `baseline/spread.csv` holds the six R cells at tt, ff and ss, fresh and aged, from the full run named in `doc/budget.md` and in the guide, section "Monte Carlo spread". The committed `baseline/window.csv` holds the window of the six R cells at tt, ff and ss, fresh and aged, from the study named in `doc/budget.md` and in the guide, section "Strike-time window".

## Requirements

ngspice 45 with OSDI and its shared library `libngspice.so`, which the system loader must find for the default engine (or name it with `--ngspice-library`), the ASAP7 kit in `$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME`, and a Rust toolchain. The crates (rayon, minijinja, serde, toml, csv, sha2, clap, indicatif, anyhow, serde_json, rand_chacha, rand_distr, plotters, libloading, libc, tempfile) all come from the Rust package registry as named, fetched through cargo. plotters is built with its SVG backend alone, so it needs no font library.
