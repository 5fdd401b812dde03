# moat-watch user guide

## Design

moat-watch is one Rust program that drives `ngspice -b` through a rayon pool. A run passes through these parts in order.

| Part | Source | Reads | Gives |
|---|---|---|---|
| Kit reader | `src/kit.rs` | Liberty header and cell groups, signoff's corner header | supply, temperature, units, pin roles |
| Netlist reader | `src/netlist.rs` | `.cdl` or signoff's copy | devices in one canonical ngspice form |
| Storage finder | `src/finder.rs` | devices | latches, storage pairs, keepers, storing clock level, switch-joined nodes |
| Deck generator | `src/deck.rs`, `decks/*.sp.j2` | entry, pulse, options | deck text with `.measure` lines |
| Job pool | `src/pool.rs` | deck text | ngspice log, one run folder per worker |
| Measure parser | `src/measure.rs` | ngspice log | the declared measures, or an error |
| Bisection driver | `src/search.rs` | outcomes | bracket, estimate, converged flag, evaluated charges |
| Playback | `src/playback.rs` | written deck | intact at 0.95 Qcrit, flipped at 1.05 Qcrit |
| Table | `src/table.rs`, `src/report.rs` | results | `table.csv`, `least.csv`, `misses.csv`, figures |

The charge unit is the Liberty current unit times its time unit, 1 mA times 1 ps, which is 1 fC.

## Cells and entries

The finder works on the transistor graph alone. A node that touches only device channels is an internal stack node. Every other node has pull paths, each a chain of devices to VDD or VSS through internal nodes only, and a device whose channel joins two other nodes is a switch. Two nodes that drive each other through their pull paths are a storage pair. The node whose feedback path holds clocked devices carries the keeper, and the latch stores at the clock level where the keeper conducts and every data path is cut.

| Cell | Latch | Pair | Stores at | Entries per corner |
|---|---|---|---|---|
| DFFHQNx1 | master | MH, MS | CLK = 1 | 4, and 2 on SH through the pass gate |
| DFFHQNx1 | slave | SH, SS | CLK = 0 | 4 |
| DHLx1 | latch | MH, net088 | CLK = 0 | 4 |

An entry is one struck node, one held bit (the value captured from the data input) and the storing level. While the master of a flip-flop stores, the pass gate joins MS to SH, so a strike on SH pulls the master through the gate. Such a switch-joined node gets its own entries at that level, judged on both latches and the output. The finder test also holds DFFLQx4, SDFHx1, DLLx2 and ICGx3 to their table, although they are not simulated yet.

## Stimulus

The clock walks the data through every latch ahead of the one under test, closes it, and stays at the storing level. Edges are 200 ps apart with a 10 ps ramp, and `time_scale` in `config/pulse.toml` multiplies all of these times.

| Latch under test | Clock | Data | Strike |
|---|---|---|---|
| single latch, or master | transparent, closes at 200 ps | held bit until 400 ps, then its inverse | 600 ps |
| slave | master transparent, slave opens at 200 ps and closes at 400 ps | held bit until 600 ps, then its inverse | 800 ps |

A switch-level model of the cell gives the held level of every judged node. The operating point starts from the levels that this model knows at time zero (`.nodeset`). A latch that nothing has written yet is seeded low on its keeper node, as at power-up, and the stimulus writes it before the strike. Without this start, ngspice found no operating point for DFFHQNx1 and DHLx1 at ff in some held states.

## Pulse

The strike current is `I(t) = Q / (tau_fall - tau_rise) * (exp(-t / tau_fall) - exp(-t / tau_rise))`, written as `EXP(0 I0 t_strike tau_rise t_strike tau_fall)` with `I0 = Q / (tau_fall - tau_rise)`. A sink polarity draws the current out of the node and a source polarity pushes it in. The source is in series with a 0 V source whose current feeds a current-controlled source into a capacitor of one charge unit, so the capacitor voltage is the delivered charge. A run whose delivered charge differs from Q by more than 1% stops with an error, and the zero-charge reference run must deliver less than 1e-6 fC.

The window ends at `t_strike + max(500 ps, 7 tau_fall + 300 ps)`. The defaults are tau_rise 2 ps, tau_fall 20 ps and a ceiling of 10 fC.

## Outcome

Each deck measures both pair nodes and the cell output 1 ps before the strike and at the window end. A switch-joined entry measures both pairs.

| Outcome | Rule |
|---|---|
| intact | every judged node beyond 80% of the swing on its held side |
| flipped | every judged node beyond 80% of the swing on the other side |
| undecided | anything else |

The pre-strike values must show the held state, or the run stops. An undecided run is repeated with the window doubled, at most twice.

## Search

Every search starts with a reference run at zero charge, which must be intact. The struck node's level in that run picks the first polarity, the one that moves the node towards the other rail.

1. Start at 0.1 fC. Double the upper end or halve the lower end until the bracket holds, at most 16 times, up to the ceiling. No flip at the ceiling settles the polarity as "no flip below the ceiling".
2. Bisect until the bracket is at most 1% of its midpoint, at most 40 steps.
3. If 0.95 or 1.05 of the estimate lies within 0.1% of an evaluated charge, bisect once more, at most three times.
4. Try the other polarity once at the upper bracket end, and search it only if that run flips. Qcrit is the least over both polarities.

A search that runs out of expansions, steps or extra steps, meets a run that stays undecided, or sees no flip in either polarity below the ceiling is unconverged. No value is ever filled in for it.

## Playback

For every converged entry the program writes a standalone playback deck in `decks/CORNER/`. It loads the device model with `pre_osdi` in a `.control` block and includes every file by absolute path. Its first lines give the SHA-256 of the card, netlist and device model, the ngspice version, and the levels it expects. Playback copies the deck with its `.param scale=` line set to 0.95 and then 1.05, and runs each copy uncached. The run at 0.95 must stay intact and the one at 1.05 must flip. A point that lies within 0.1% of an evaluated charge is not run and counts as a miss.

## Results

`table.csv` holds only entries that converged and passed both playback points. Every other entry goes to `misses.csv` with what was measured, and a cell with such an entry gets no least value at that corner.

| Column | Meaning |
|---|---|
| cell, latch, node | cell, latch, struck node |
| held, node_level, clock | held bit, the node's own level, storing clock level |
| corner, card, vdd, temp, extrapolated | corner, and whether its temperature lies outside -40 to 125 C |
| age, dvth_mv | `fresh` and 0 in this release |
| qcrit, lo, hi, resolution_pct | estimate and bracket, in the unit named in the header |
| polarity, runs, converged | polarity that set Qcrit, runs used, convergence |
| card_sha, osdi_sha, ngspice, options, netlist_sha, pulse | provenance |
| deck | playback deck, relative to the output folder |

These figures are printed by `run` and `check`.

| Figure | Meaning |
|---|---|
| `unconverged` | searches that did not converge |
| `worst_resolution_pct` | largest bracket width over its estimate among written entries |
| `playback_misses` | playback points that did not stay intact or flip |
| `charge_error_pct` | largest error of the delivered charge over all runs |
| `entries_CELL` | entries written for the cell |
| `least_fc_CELL` | least fresh Qcrit of the cell, printed only when none of its entries missed |

`run` exits 1 when any entry failed, did not converge or missed playback. `check` exits 0 when every simulation ran and leaves the rest to the figures, and exits 1 when a simulation could not run. Both exit 2 on a wrong input. A failed deck is kept with its log under `failed/` of the run folder, and the message names it.

## Not built yet

The result cache, the baseline diff, the supply rule, the corner list, ageing and the other four cells stand in `signoff/pending`. When the diff is built, its provenance must also hold a hash of the program, the deck templates and the stimulus settings, so that a bench change is never named a model change because a card comment changed too. Where more than one provenance field differs, the diff must name every candidate cause as undetermined rather than pick one.
