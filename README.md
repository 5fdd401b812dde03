# moat-watch

moat-watch measures the single-event-upset critical charge (Qcrit) of ASAP7 storage cells with ngspice, so that you can tell whether a change of model card, ngspice option or corner moved it. It reads the kit's plain transistor netlists, finds every storage node of every latch, strikes it with a double-exponential current pulse and bisects the charge at which the stored bit flips. Every value in its tables comes from its own ngspice runs, and every value is played back at 0.95 and 1.05 of itself, at charges the search never tried, before it is written.

This release characterises the six storage cells DFFHQNx1, DFFLQx4, SDFHx1, DHLx1, DLLx2 and ICGx3 of the R flavour, fresh, at the kit corners tt, ff and ss, which is 42 entries per corner. Reference and search runs are cached by a hash of their deck text, so a second run and the sign-off bench simulate only the playback runs. The method is described in [doc/guide.md](doc/guide.md).

## Commands

| Job | Command |
|---|---|
| Characterise and write `build/qcrit/` | `cargo build --release && ./target/release/moat-watch run` |
| Run the tests | `cargo test --release` |
| Sign off | `signoff run signoff/moat-watch.toml` |
| Whole CI pass | `bash .ci/run` |

`moat-watch run` takes these options.

| Option | Does |
|---|---|
| `--jobs N` | Runs N ngspice runs at once (default `RAYON_NUM_THREADS`, else `OMP_NUM_THREADS`, else the cores) |
| `--cells A,B` | Runs only these cells, by short or full name |
| `--corners tt,ff` | Runs only these kit corners |
| `--config DIR` | Reads `cells.toml`, `options.toml` and `pulse.toml` from DIR (default `config`) |
| `--options FILE` | Takes the option set from FILE |
| `--out DIR` | Writes the results to DIR (default `build/qcrit`) |
| `--cache DIR` | Keeps the result cache in DIR (default `build/cache`) |
| `--no-cache` | Neither reads nor writes the cache |
| `--dry-run` | Prints the entries and workers of the run, and simulates nothing |

`moat-watch check --header H --netlist N` is the sign-off bench: one corner, every cell of the netlist, figures on standard output. It takes `--jobs`, `--cache` and `--no-cache` too. `moat-watch playback DECK --scale 1.05` runs one written playback deck at a scaled charge.

## Inputs

| Input | Where |
|---|---|
| Cell netlists | `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.cdl` |
| Model cards and device model | `$PDK_ROOT/asap7/models/ngspice/7nm_{TT,FF,SS}.pm`, `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` |
| Supply, temperature, units, pin roles | `$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_{TT,FF,SS}_nldm_220123.lib` |
| Cell list | `config/cells.toml` |
| ngspice option set | `config/options.toml` |
| Pulse and stimulus time scale | `config/pulse.toml` |

A missing, empty or garbled input stops the run with a message that names the file and the line, before any simulation starts, and nothing is written to the output folder.

## Outputs

| File | Holds |
|---|---|
| `build/qcrit/table.csv` | One row per written entry, with the charge unit in the header |
| `build/qcrit/least.csv` | Least Qcrit of each cell at each corner and age, with the entry that gave it |
| `build/qcrit/misses.csv` | Entries left out of the table (failed, unconverged or missed playback), with what was measured |
| `build/qcrit/decks/CORNER/*.sp` | One standalone playback deck per written entry |
| `build/runs/qcrit/` | Worker folders, and every failed deck with its log under `failed/` |
| `build/cache/` | One JSON file of parsed measures per simulated reference or search deck, named by the SHA-256 of the deck text |

Figures go to standard output as `name = value` lines. Progress goes to standard error with the counts of runs simulated, answered by the cache, played back and failed. `moat-watch run` exits 0 only when every entry converged and passed playback, 1 when one did not, and 2 when an input or a cache file is wrong.

## Sign-off

The project needs the machine's `signoff` command, which judges what the project builds and is not part of it. `signoff/moat-watch.toml` includes the locked `signoff/moat-watch.limits.toml` and defines the bench `qcrit`, which runs `moat-watch check` at each corner. Run `moat-watch run` first: the bench then takes every reference and search run from its cache. What is not built yet stands in `signoff/pending`, a row each, and CI prints that list. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list.

## Requirements

ngspice 45 with OSDI, the ASAP7 kit in `$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME`, and a Rust toolchain. The crates (rayon, minijinja, serde, toml, csv, sha2, clap, indicatif, anyhow, serde_json, tempfile) all come from crates.io as named.
