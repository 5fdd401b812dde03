# moat-watch user guide

## Design

moat-watch is one Rust program that drives ngspice through a rayon pool, as `ngspice -b` runs or as forks of libngspice workers (see "Engines"). A run passes through these parts in order.

| Part | Source | Reads | Gives |
|---|---|---|---|
| Setup | `src/setup.rs` | configuration, selection of cells, flavours and corners | cells, corners and provenance, checked before any run |
| Flavours | `src/flavour.rs` | `config/cells.toml`, `--flavours` | each flavour's netlist, Liberty and device models |
| Kit reader | `src/kit.rs` | Liberty header and cell groups, signoff's corner header | supply, temperature, units, pin roles |
| Model card reader | `src/card.rs` | the corner's model card | parameters of the cells' PMOS model, and its aged copy |
| Netlist reader | `src/netlist.rs` | `.cdl` or signoff's copy | devices in one canonical ngspice form |
| Views | `src/view.rs`, `config/cells.toml`, `--views` | the views selected | plain or extracted for each cell |
| Layout reader | `src/layout.rs` | the kit's extracted `.sp` and the plain cell | the merged graph under plain names, strike terminals, the extracted subcircuit text |
| Storage finder | `src/finder.rs` | devices | latches, storage pairs, keepers, storing clock level, switch-joined nodes |
| Entries | `src/cell.rs`, `src/stimulus.rs` | latches, pin roles, pulse | the entries of each cell, with the stimulus and the levels it sets |
| Deck generator | `src/deck.rs`, `src/entry_deck.rs`, `decks/*.sp.j2` | entry, pulse, options | deck text with `.measure` lines |
| Job pool | `src/pool.rs` | deck text | ngspice log, one run folder per worker |
| Shared engine | `src/engine.rs`, `src/worker.rs` | base deck, charge | the measures of one fork of the paused run |
| Result cache | `src/cache.rs` | deck text | measures of an earlier identical run |
| Measure parser | `src/measure.rs` | ngspice log | the declared measures, or an error |
| Bisection driver | `src/search.rs`, `src/oracle.rs` | outcomes of an entry's runs | bracket, estimate, converged flag, evaluated charges |
| NBTI shifter | `src/nbti.rs`, `src/stress.rs`, `decks/vth.sp.j2` | `config/ageing.toml`, card, one threshold run, the fresh reference run | threshold shift of each age at each corner, and the devices under stress |
| Playback | `src/playback.rs` | written deck | intact at 0.95 Qcrit, flipped at 1.05 Qcrit |
| Supply rule | `src/supply.rs` | entry, nominal bracket | one run at 1.05 times the supply, and a search there when it flips |
| Characterisation | `src/run.rs` | entries, corners, ages | every entry fresh and then at each age, through the parts above |
| Table | `src/table.rs`, `src/report.rs` | results | `table.csv`, `least.csv`, `misses.csv`, figures |
| Corner list | `src/corners.rs` | `config/corners.toml`, kit corners | card, supply and temperature of each corner |
| Baseline | `src/baseline.rs` | the last run's output, `baseline/` | `baseline/qcrit.csv`, `baseline/least.csv` |
| Diff | `src/diff.rs`, `src/rerun.rs` | new table, baseline | moved rows with their causes, `diff.txt`, `moved` |
| Kit check | `src/kit_check.rs`, `src/liberty_tables.rs`, `decks/arc.sp.j2` | cells in each view, the kit's SEQ Liberty tables | `kit.csv`, `kit_summary.csv`, the delay error figures |
| Strike-time window | `src/window.rs` | entries, the held-state table | Qcrit at strike times around the closing clock edge, `window.csv`, `window_times.csv`, `window.svg` |

The charge unit is the Liberty current unit times its time unit, 1 mA times 1 ps, which is 1 fC.

## Cells and entries

The finder works on the transistor graph alone. A node that touches only device channels is an internal stack node. Every other node has pull paths, each a chain of devices to VDD or VSS through internal nodes only, and a device whose channel joins two other nodes is a switch. A node drives another when the other has a pull-up path and a pull-down path that each hold a device gated by it; a device whose gate is tied to its own drain or source counts for neither. Two nodes that drive each other are a storage pair. Before it pairs nodes, the finder sets the pins that the stimulus holds (set and reset inactive, scan enable low) with the clock chain at each clock level, and drops every pull path that a device holds off at both levels. The node whose feedback path holds clocked devices carries the keeper, and the latch stores at the clock level where the keeper conducts and every data path is cut.

| Cells | Latch | Pair | Stores at | Entries per corner | Output judged |
|---|---|---|---|---|---|
| DFFHQNx1, DFFHQNx2, DFFHQNx3, DFFHQx4 | master | MH, MS | CLK = 1 | 4, and 2 on SH through the pass gate | QN; Q of DFFHQx4 |
| | slave | SH, SS | CLK = 0 | 4 | |
| DFFLQNx1, DFFLQNx2, DFFLQNx3, DFFLQx4 | master | MH, MS | CLK = 0 | 4, and 2 on SH through the pass gate | QN; Q of DFFLQx4 |
| | slave | SH, SS | CLK = 1 | 4 | |
| DFFASRHQNx1 | master | MH, MS | CLK = 1 | 4, and 2 on SH through the pass gate | QN |
| | slave | SH, SS | CLK = 0 | 4 | |
| SDFHx1, SDFHx2, SDFHx3, SDFHx4 | master | MH, MS | CLK = 1 | 4, and 2 on SH through the pass gate | QN |
| | slave | SH, SS | CLK = 0 | 4 | |
| SDFLx1, SDFLx2, SDFLx3, SDFLx4 | master | MH, MS | CLK = 0 | 4, and 2 on SH through the pass gate | QN |
| | slave | SH, SS | CLK = 1 | 4 | |
| DHLx1, DHLx2, DHLx3 | latch | MH, net088 (net29 in DHLx3) | CLK = 0 | 4 | Q |
| DLLx1, DLLx2, DLLx3 | latch | MH, net085 (net30 in DLLx3) | CLK = 1 | 4 | Q |
| ICGx1, ICGx2, ICGx3, ICGx4, ICGx5 | enable latch | MH, MS | CLK = 1 | 4 | GCLK |
| ICGx2p67DC, ICGx4DC, ICGx5p33DC, ICGx6p67DC, ICGx8DC | enable latch | MH, MS | CLK = 1 | 4 | GCLK |

Some drive strengths name their nets otherwise: DFFHQNx2 holds the master pair in net15 and net29 and the slave pair in net32 and net37, with net32 joined through the pass gate, and DFFLQNx1 names the master's partner net029. The keeper is the clocked inverter MM8 to MM11 of the master or lone latch, and MM16 to MM19 of the slave, in every cell but DFFASRHQNx1.

DFFASRHQNx1 keeps its state through NAND gates. MS is the NAND of MH and SETn, and MH's keeper is the NAND of MS and RESETn, clocked by MM9 and MM10 (MM0, MM2, MM8, MM9 and MM10); in the slave, SS is the NAND of SH and RESETn, and SH's keeper is the NAND of SS and SETn, clocked by MM28 and MM29 (MM14, MM17, MM18, MM28 and MM29). Every deck holds SETn and RESETn at the supply, where each NAND acts as an inverter of its pair. The keeper's pull-up beside MM8 through MM11 (RESETn), and the slave's through MM16 (SETn), are off at those levels and drop out; unheld, they conduct at the keeper's clock level and no level would store the pair. The kit's Liberty names the pins SETN and RESETN (its `clear` and `preset`), the netlist SETn and RESETn, so a pin with no port of its exact name takes the one port whose name differs only in case, and a run stops when there is none or more than one.

The DC clock gates hold two diode-connected pairs beside the enable latch, net0175 with net0212 and net0162 with net0207, the same nets in all five cells and three flavours. net0175 is pulled up by the diode MM55 and by MM54, gated by net0212, and has no pull-down path; net0212 is pulled down by MM57, gated by net0175, and by the diode MM56, and has no pull-up path. Each node is pulled towards one rail only, so the loop has one stable state and is no storage pair. The test `diode_connected_pairs_are_no_storage_pairs` requires the finder to reject both pairs of each DC clock gate with that reason, and no pair in any other cell.

That is 234 entries per flavour, corner and age: 17 flip-flops of 10 and 16 lone latches of 4. In three flavours at three corners, fresh and at the age `10y`, that is 4,212. An entry is one struck node, one held bit (the value captured from the data input) and the storing level. While the master of a flip-flop stores, the pass gate joins MS to SH, so a strike on SH pulls the master through the gate. Such a switch-joined node gets its own entries at that level, judged on both latches and the output. The finder test holds the 33 cells of each flavour, 99 in all, to a table of latches, pairs, keeper devices and storing levels written by reading each netlist, and fails on any cell whose finder result differs from its row.

Each of the 27 cells added after the first release is like one of the first six (DFFASRHQNx1 like DFFHQNx1, the DC clock gates like ICGx3), and a test (`entries_are_those_of_the_cell_each_is_like`) holds its entries to those of that cell with the nodes renamed: the same latches, struck nodes, held bits, storing levels and judged levels. Two differ, as the netlists say. DFFHQx4 and the DFFLQN cells drive the other sense of the output than the cell they are like, so the output's judged level is inverted; the SDFL cells store in the master at CLK = 0 and in the slave at CLK = 1, the levels of SDFHx1 inverted. Apart from SETn and RESETn held high in DFFASRHQNx1, no cell needed another stimulus or outcome rule.

The pin roles come from the kit Liberty cell groups. The scan enable of the scan flip-flops and the clock gates is held low, and the pins of an ff group's `preset` and `clear` are held at the level that keeps each inactive (SETn and RESETn high); none of these pins is ever struck. The scan input of a scan flip-flop holds the inverse of the data input, so a capture through the wrong path of the multiplexer shows as a wrong held state. A clock gate stores the clock enable ENA, and its gated clock GCLK is judged as the output.

CI does not run the new cells' full matrix. It characterises DFFHQx4, SDFLx1, DFFASRHQNx1 and ICGx2p67DC of the R flavour at tt, fresh and aged, from an empty cache (the step `cells` of `.ci/run`), and the bench `cells` of `signoff/moat-watch.toml` then runs `moat-watch check` on the four, taking every search from the cache. Its figures are those of the bench `qcrit` under the name `cells`, such as `cells.unconverged` and `cells.entries_DFFASRHQNx1`, and the locked `signoff/moat-watch-cells.limits.toml` judges them at tt. The full matrix runs outside CI, and the committed baseline holds it.

## Flavours

The kit has each cell in three threshold flavours, R, L and SL. A flavour takes its own netlist, Liberty and device models, from the same model cards.

| Flavour | Netlist | Liberty | Device models | Cell names |
|---|---|---|---|---|
| R | `asap7sc7p5t_28_R.cdl` | `asap7sc7p5t_SEQ_RVT_{TT,FF,SS}_nldm_220123.lib` | `nmos_rvt`, `pmos_rvt` | `DHLx1_ASAP7_75t_R` |
| L | `asap7sc7p5t_28_L.cdl` | `asap7sc7p5t_SEQ_LVT_{TT,FF,SS}_nldm_220123.lib` | `nmos_lvt`, `pmos_lvt` | `DHLx1_ASAP7_75t_L` |
| SL | `asap7sc7p5t_28_SL.cdl` | `asap7sc7p5t_SEQ_SLVT_{TT,FF,SS}_nldm_220123.lib` | `nmos_slvt`, `pmos_slvt` | `DHLx1_ASAP7_75t_SL` |

`config/cells.toml` lists the cells by short name and the flavours to run them in; without `flavours` a run is R alone. `--flavours R,L` selects among them on `run` and `spread`, and on `check` among the flavours of the netlist's cells, which `check` reads from the end of each cell name. The project's file lists all 33 cells and all three flavours, so `moat-watch run` with no selection runs 4,212 entries; name the cells, flavours and corners you want on the command line for anything less.

```
cells = [
    "DFFHQNx1", "DFFHQNx2", "DFFHQNx3", "DFFHQx4",
    ...
    "ICGx1", "ICGx2", "ICGx3", "ICGx4", "ICGx5",
    "DFFASRHQNx1",
    "ICGx2p67DC", "ICGx4DC", "ICGx5p33DC", "ICGx6p67DC", "ICGx8DC",
]
flavours = ["R", "L", "SL"]
```

Every kit corner's supply, temperature and units come from the Liberty header of each flavour run, and all must agree. The LVT and SLVT headers give the same values as the RVT ones; a header that differs stops the run before any simulation and names both files. A cell named with its flavour, such as `DHLx1_ASAP7_75t_L`, in `cells.toml` or `--cells` is refused with a message that says how to give it.

The flavour is a column of `table.csv`, `least.csv`, `misses.csv`, `supply.csv` and `spread.csv`. An entry's key, a least value's group, the diff and the baseline all hold it, so an L entry is never compared with an R one, and a run of one flavour replaces only that flavour's rows of the baseline. Deck names carry it too, as `tt_DHLx1_L_latch_MH_h0.sp`. A run of several flavours names each cell's figures with the flavour, such as `entries_DHLx1_L`; a run of one, as each sign-off bench is, names them by cell alone.

The L and SL netlists of the 33 cells hold the same devices, nets, fins and lengths as the R netlist, with `lvt` or `slvt` models (the test `a_flavour_changes_only_the_device_models`), so the finder finds the same latches and every flavour has the same 234 entries per corner and age. Ageing copies the flavour's own PMOS model (`pmos_lvt_nbti_10y`), and measures the threshold for the shift on it, so one age shifts a lower-threshold flavour more. The Monte Carlo draw is the same rule in every flavour; its seed holds the full cell name, so a device of DHLx1 in L gets another draw than in R.

The least Qcrit of each cell, in fC, at tt fresh and at ss `10y`, as the committed baseline holds it from the full cold runs `moat-watch run --no-baseline --jobs 6` with the shared engine (see `doc/budget.md`, "The kit's other storage cells" for the first 27 cells and "The set and reset flop and the DC clock gates" for the last six). All 4,212 entries converged on a 0.7146% bracket and passed playback. For every cell and flavour, ss at `10y` gives the least value of the six corners and ages; `build/qcrit/plots/least.svg` draws all six.

| Cell | R tt fresh | L tt fresh | SL tt fresh | R ss 10y | L ss 10y | SL ss 10y |
|---|---|---|---|---|---|---|
| DFFHQNx1 | 0.563 | 0.649 | 0.728 | 0.318 | 0.374 | 0.426 |
| DFFHQNx2 | 0.579 | 0.668 | 0.743 | 0.327 | 0.385 | 0.438 |
| DFFHQNx3 | 0.587 | 0.677 | 0.754 | 0.332 | 0.391 | 0.444 |
| DFFHQx4 | 0.579 | 0.668 | 0.743 | 0.327 | 0.385 | 0.438 |
| DFFLQNx1 | 0.563 | 0.649 | 0.722 | 0.318 | 0.374 | 0.426 |
| DFFLQNx2 | 0.579 | 0.668 | 0.743 | 0.327 | 0.382 | 0.438 |
| DFFLQNx3 | 0.587 | 0.677 | 0.754 | 0.332 | 0.391 | 0.444 |
| DFFLQx4 | 0.579 | 0.668 | 0.743 | 0.327 | 0.382 | 0.435 |
| SDFHx1 | 0.563 | 0.649 | 0.722 | 0.318 | 0.374 | 0.423 |
| SDFHx2 | 0.579 | 0.668 | 0.743 | 0.325 | 0.382 | 0.435 |
| SDFHx3 | 0.587 | 0.677 | 0.754 | 0.332 | 0.391 | 0.444 |
| SDFHx4 | 1.620 | 1.882 | 2.110 | 0.889 | 1.063 | 1.217 |
| SDFLx1 | 0.563 | 0.649 | 0.722 | 0.318 | 0.372 | 0.423 |
| SDFLx2 | 0.579 | 0.663 | 0.743 | 0.325 | 0.382 | 0.435 |
| SDFLx3 | 0.587 | 0.677 | 0.754 | 0.332 | 0.391 | 0.444 |
| SDFLx4 | 1.620 | 1.882 | 2.110 | 0.889 | 1.063 | 1.217 |
| DHLx1 | 0.702 | 0.798 | 0.876 | 0.414 | 0.477 | 0.531 |
| DHLx2 | 0.864 | 0.968 | 1.055 | 0.481 | 0.563 | 0.631 |
| DHLx3 | 0.915 | 1.040 | 1.133 | 0.498 | 0.583 | 0.658 |
| DLLx1 | 0.702 | 0.798 | 0.876 | 0.414 | 0.477 | 0.531 |
| DLLx2 | 0.864 | 0.968 | 1.055 | 0.481 | 0.563 | 0.631 |
| DLLx3 | 0.915 | 1.040 | 1.133 | 0.498 | 0.583 | 0.658 |
| ICGx1 | 0.765 | 0.882 | 0.982 | 0.457 | 0.535 | 0.604 |
| ICGx2 | 0.765 | 0.882 | 0.975 | 0.454 | 0.535 | 0.604 |
| ICGx3 | 0.759 | 0.882 | 0.975 | 0.454 | 0.535 | 0.604 |
| ICGx4 | 0.759 | 0.882 | 0.975 | 0.451 | 0.535 | 0.604 |
| ICGx5 | 0.759 | 0.876 | 0.975 | 0.451 | 0.531 | 0.604 |
| DFFASRHQNx1 | 0.596 | 0.668 | 0.707 | 0.399 | 0.451 | 0.467 |
| ICGx2p67DC | 0.989 | 1.158 | 1.317 | 0.555 | 0.677 | 0.804 |
| ICGx4DC | 0.989 | 1.158 | 1.317 | 0.555 | 0.677 | 0.804 |
| ICGx5p33DC | 0.989 | 1.158 | 1.317 | 0.555 | 0.673 | 0.804 |
| ICGx6p67DC | 0.989 | 1.158 | 1.317 | 0.555 | 0.673 | 0.804 |
| ICGx8DC | 0.989 | 1.158 | 1.317 | 0.555 | 0.673 | 0.804 |

A lower threshold raises Qcrit: against R, the least value of every cell is 6.6% to 24.8% higher in L and 9.0% to 49.2% higher in SL, at every corner and age. The 27 cells of the first release's topologies keep to 9.7% to 19.6% and 17.9% to 36.9%; DFFASRHQNx1 gains least (6.6% to 14.5% and 9.0% to 19.6%) and the DC clock gates most (12.1% to 24.8% and 24.8% to 49.2%). Ageing lowers the low-threshold flavours less in percent, although the same stress shifts their PMOS by more (53.55 and 56.31 mV at tt against 50.67 mV): `10y` changes the least values of the 27 cells by −20.4% to −7.6% in R, −17.5% to −6.2% in L and −16.4% to −5.6% in SL, and those of all 33 by −22.7% to −0.7% in R, −20.4% to −2.1% in L and −19.9% to −2.8% in SL. DFFASRHQNx1 ages least, by −0.7% to −6.2%: its least entry holds MH low, where the NMOS stack of its keeper restores the node and NBTI shifts only the PMOS.

## Extracted view

The kit ships each cell twice: the plain schematic netlist (`.cdl`) and the netlist extracted from its layout (`asap7sc7p5t_28_{R,L,SL}.sp`), from which the kit characterised its Liberty tables. The plain netlist carries no wiring, so every plain-view Qcrit leaves out the capacitance of the nets that the strike charges. A view is `plain` or `extracted`. `views` in `config/cells.toml` names what a run without `--views` simulates (plain alone in the project's file), and `--views plain,extracted` selects on `run`, `spread` and `check`. The view is a column of every table, after the flavour, and the entry key, the least value's group, the diff and the baseline hold it as they hold the flavour, so an extracted entry is only ever compared with an extracted one. Messages and deck names name the view when it is not plain, as `tt_DHLx1_R_extracted_latch_MH_h0.sp`, so the plain view's names are those it had before the views.

| Step | What `src/layout.rs` does |
|---|---|
| Read | Takes the cell's subcircuit from the `.sp` file with the RC subcircuits of its nets (`PM_<cell>%<net>`) and its coupling capacitors (`cc_`), drops `$` comments and joins continuation lines. Devices are written as in the plain view (prefixed N, `w` dropped, `l` and `nfin` kept). |
| Short | Writes every resistor below 1 milliohm as a 0 V source, an exact short. DHLx1 holds three of 1e-5 ohm. The deck header counts them. |
| Collapse | Makes each RC subcircuit instance one net, named after its subcircuit (`%8`), with its ports but the ground reference as the net's terminals. A device terminal that no instance names is a net of its own, such as `noxref_15` of the scan multiplexer. |
| Merge | Merges fingers with the same model, length, gate, bulk and pair of channel nets into one device with the fins summed. DFFLQx4 has 34 devices in the `.sp` and 26 in the `.cdl`, 70 fins on each side. |
| Match | Matches the merged graph with the plain graph of the same cell, anchored on the pins and rails and labelled by model and fins, so every net and device takes its plain name. MH of DHLx1 is the net `%8`. Where the match has several solutions, the first in device-number order is taken. |

The finder then works on the merged graph as on a plain netlist. A cell whose graphs do not match stops the run, naming the cell and the first device left unmatched. The test `first_release_cells_match_and_find_the_same_latches` requires the match and the finder's table of latches, joined nodes and probes of the six first-release cells, in all three flavours, to be the same in both views. ICGx3's two identical stacks on CLK and MH match either way, and `icgx3_solutions_give_the_same_storage_names` requires both solutions to name every storage net alike.

| Point | Rule in the extracted view |
|---|---|
| Strike terminal | One terminal per net for both polarities, the drain or source on that net of the device with the most fins, NMOS before PMOS, then the lowest device number. The shared engine forks the other polarity as a negative amplitude of the same source, so a terminal that changed with the polarity would strike another node in the forks than in the deck text. |
| Judged voltages | A pin is read at the pin, every other net at its strike terminal. The deck names the net by its plain name, because the subcircuit takes the terminal as an extra port. |
| Seeds | The switch-level level of each net is held on every terminal of the net in the operating point, and the RC nodes inside the net follow through its resistors. |
| Ageing and spread | Every finger of a stressed device gets the aged model, and every finger of a device gets its sample's threshold shift. The stress rule reads the merged device's terminals. |
| Provenance | `netlist` names the `.sp` file and `netlist_sha` is the SHA-256 of the cell's text in it, its subcircuit and the RC subcircuits it instantiates. |

The kit's other storage cells follow once the match holds them. SDFLx1 to SDFLx3 do not match: the layout stacks the scan-in branch as VSS, SE, SI, where the plain netlist has VSS, SI, SE, so a run of SDFL cells in the extracted view stops with that message.

### Extracted Qcrit

The least Qcrit of the six first-release cells of R in the extracted view, in fC, with the ratio to the plain view's least value in brackets. These come from the cold run `moat-watch run --flavours R --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3 --views extracted --no-baseline --jobs 5` on the program of commit 7379921 (see `doc/budget.md`, "Extracted view"). All 252 entries converged on a 0.7146% bracket, passed playback and held the supply rule.

| Cell | tt fresh | tt 10y | ff fresh | ff 10y | ss fresh | ss 10y |
|---|---|---|---|---|---|---|
| DFFHQNx1 | 0.876 (1.56) | 0.770 (1.59) | 1.208 (1.41) | 0.996 (1.44) | 0.626 (1.76) | 0.571 (1.80) |
| DFFLQx4 | 0.895 (1.55) | 0.787 (1.59) | 1.235 (1.41) | 1.011 (1.44) | 0.644 (1.76) | 0.587 (1.80) |
| SDFHx1 | 0.882 (1.57) | 0.782 (1.61) | 1.217 (1.42) | 1.004 (1.45) | 0.635 (1.78) | 0.579 (1.82) |
| DHLx1 | 1.109 (1.58) | 1.004 (1.61) | 1.508 (1.44) | 1.289 (1.47) | 0.816 (1.80) | 0.754 (1.82) |
| DLLx2 | 1.280 (1.48) | 1.109 (1.44) | 1.790 (1.42) | 1.466 (1.37) | 0.934 (1.70) | 0.816 (1.70) |
| ICGx3 | 1.244 (1.64) | 1.133 (1.65) | 1.679 (1.46) | 1.466 (1.48) | 0.921 (1.88) | 0.839 (1.85) |

The wiring raises every cell's least value by 37% to 88%. The ratio is largest at ss and smallest at ff for every cell. `10y` lowers the extracted least values by 7.6% to 18.1%, against 7.6% to 19.9% in the plain view. For DHLx1 at tt, the extraction puts 0.19 fF to ground and 0.34 fF of coupling on MH, and MH held 0 rises from 0.702 to 1.109 fC.

CI runs the extracted sample, DHLx1 and DFFHQNx1 of R at tt, fresh (the step `extracted` of `.ci/run`), and the bench `extracted` of `signoff/moat-watch.toml` then runs `moat-watch check --views extracted --ages fresh` on the same cells from the cache. Its figures are those of the bench `qcrit` under the name `extracted`, judged by the locked `signoff/moat-watch-extracted.limits.toml` at tt, and it records `extracted.ratio_DHLx1`, DHLx1's least value in the extracted view over the plain one, 1.5799 in the two-core CI pass of commit f18e858.

Every plain-view Qcrit in this guide therefore lies below the cell as laid out. The plain netlists are also 37% to 50% fast against the kit's own timing tables (section "Kit check"), while the extracted ones lie within a few percent. Size a hardened block on the extracted view. Its values too hold for an unloaded output.

## Kit check

The kit characterised its Liberty tables from the extracted netlists, so those tables are a reference for the bench's own decks that the project did not make. `moat-watch kit` simulates the clock-to-output arcs that the kit's SEQ Liberty gives for each selected cell's output, in each selected view and corner, and compares every delay with the table. It checks that the card, device model, options, supply, temperature, thresholds and the reading of the extraction reproduce the cells as the kit characterised them. The Qcrit tables have no kit table of their own, and playback against direct runs of the same netlist holds them.

| Cell | Arcs | Edges |
|---|---|---|
| DFFHQNx1, SDFHx1 | CLK `rising_edge` to QN | rise, fall |
| DFFLQx4 | CLK `falling_edge` to Q | rise, fall |
| DHLx1 | D to Q while transparent (`combinational`), CLK `rising_edge` to Q | rise, fall of each |
| DLLx2 | D to Q while transparent (`combinational`), CLK `falling_edge` to Q | rise, fall of each |
| ICGx3 | CLK to GCLK, the unconditional `combinational` group | rise, fall |

That is 16 arc edges per view and corner for the six first-release cells.

| Point | Rule |
|---|---|
| Table point | The input transition of 20 ps and the load of 2.88 fF, found by value in each table's own indices in its template's order. The load grids start at 0.72, 1.44 or 2.88 fF, so a fixed position would read 11.52 fF for DFFLQx4. A value off a table's grid is an error. |
| Timing group | Where a pin has several groups for the same related pin and type, the one whose `when` holds at the stimulus's levels, else the unconditional one. No match, or more than one, is an error. |
| Input | The Liberty's normalized driver waveform for the transition (`PreDriver20.5`) as a PWL source, or a linear ramp whose 10% to 90% time is the transition where the library defines none. |
| Stimulus | The switch-level model picks the stimulus that moves the output through the wanted edge. A flop or a latch's clock arc captures one bit, flips the data and captures again, and a latch's data arc holds the latch open and flips D once. |
| Start | The switch-level levels as `.ic`, as in the Qcrit decks, with scan enable low and scan input the inverse of the data. Without them DFFHQNx1's rising QN arc at ff found no operating point in either view. |
| Load and thresholds | The load as a capacitor on the output, the delay between the input and output thresholds of the Liberty header, and a maximum step of 1 ps. |

`moat-watch kit` takes `--cells` (default the six first-release cells), `--flavours` (default R), `--views` (default plain and extracted), `--corners` (default tt, ff and ss), `--jobs`, `--config`, `--out` (default `build/kit`), `--cache` and `--no-cache`. Its decks go through the result cache, so a second run and the sign-off bench simulate nothing. It writes `kit.csv`, one row per arc edge with the cell, flavour, view, corner, related pin, pin, timing type, edge, transition, load, simulated and tabled delay in ps and their error in percent (simulated over tabled, minus one), and `kit_summary.csv` with the median and worst error magnitude per view and corner, and prints those as figures. A missing arc, an unreadable table, a run without an operating point or an output that never crosses stops the check with a message that names the arc, and no figure is printed. With `--signoff` it is the bench `kit`: the extracted view at `$SIGNOFF_CORNER`, the plain view too at tt, the corner's card, supply and temperature from `$SIGNOFF_HEADER`, and the figures `arcs_extracted`, `median_error_pct_extracted`, `worst_error_pct_extracted` and, at tt, `median_error_pct_plain`.

These are the figures of `moat-watch kit --views extracted` and `moat-watch kit --views plain` on the program of commit 48a50d2, the six R cells at tt, ff and ss. Every arc edge ran in both views at every corner.

| View | Corner | Arc edges | Median error | Worst error | Errors |
|---|---|---|---|---|---|
| extracted | tt | 16 | 5.67% | 6.87% | +4.9% to +6.9% |
| extracted | ff | 16 | 4.79% | 5.69% | +4.0% to +5.7% |
| extracted | ss | 16 | 7.45% | 8.84% | +6.7% to +8.8% |
| plain | tt | 16 | 38.47% | 46.14% | −46.1% to −24.8% |
| plain | ff | 16 | 36.47% | 43.39% | −43.4% to −24.1% |
| plain | ss | 16 | 39.30% | 48.89% | −48.9% to −25.2% |

The extracted view must hold a median of at most 10% at every kit corner, the specification's bound for extracted netlists against the kit's tables, and the locked row `kit_median_extracted` judges it. The plain view's median is recorded and gates nothing. The specification's bounds for the kit's tables are written for timing models, and the project writes none. The plain netlists' clock arcs lie 33% to 49% below the tables, and their data arcs, the latches' D to Q and the clock gate's, 24% to 36% below. The plain median, 36% to 39%, lies past the specification's 25% for plain netlists at every corner. The measured reason is the missing wiring, because the extracted netlists of the same arcs lie 4.0% to 8.8% above the tables. The probes behind "moat-watch architecture", section "Extracted netlists and the kit's timing tables", had put the plain median at 43.8% and the worst arc at 49.8%, beyond even a doubled bound. These decks give less, within the doubled 50%, and the plain figure still gates nothing, because the project writes no timing model. Read every plain-view Qcrit in this guide with that in mind.

Two checks of the project's own hold the kit check. `kit_tables_give_the_values_of_the_file_at_20_ps_and_2p88_ff` requires the reader to return values read from the kit's TT RVT Liberty file into the test: DFFHQNx1 QN `cell_rise` 64.6866 ps (third load of its grid), DFFLQx4 Q `cell_rise` 79.3378 ps (first load of its grid), and ICGx3 GCLK rise 22.7699 ps and fall 22.9026 ps from its unconditional group. `tests/kit_check.rs` measures DFFHQNx1's rising QN arc at tt a second time from a deck written in the test, with its own device lines, no `.ic`, a 0.5 ps step and its own `.measure` lines: 37.651 ps against the command's 37.683 ps, 0.08% apart. Rerunning three plain decks at a 0.2 ps step moved their delays by up to 0.4% (ICGx3 fall at ff, 13.292 to 13.239 ps), more than the 0.03% that the architecture's probes measured, and far below the errors above.

## Stimulus

The clock walks the data through every latch ahead of the one under test, closes it, and stays at the storing level. Edges are 200 ps apart with a 10 ps ramp, and `time_scale` in `config/pulse.toml` multiplies all of these times.

| Latch under test | Clock | Data | Strike |
|---|---|---|---|
| single latch, or master | transparent, closes at 200 ps | held bit until 400 ps, then its inverse | 600 ps |
| slave | master transparent, slave opens at 200 ps and closes at 400 ps | held bit until 600 ps, then its inverse | 800 ps |

Every deck leaves the cell's output (Q, QN or GCLK) unloaded and drives the inputs from ideal sources. A load on the output lowers the Qcrit of a node that the output inverter hangs on (MH of the DHL and DLL latches, SH of the flops whose output is not buffered), so the tables hold for an unloaded output.

A switch-level model of the cell gives the held level of every judged node. The operating point is solved with the levels that this model knows at time zero held (`.ic`), for every signal node of the cell and every stack node between series devices, and the transient then starts from it with those nodes released. A stack node takes the level of a neighbour that a conducting device joins it to, and one that is cut off on every side takes the rail of its stack. A latch that nothing has written yet is seeded low on its keeper node, as at power-up, and the stimulus writes it before the strike. Every node that the model does not know, such as a stack node between two cut-off devices, is still solved by the operating point, so it sits at its leakage level when the clock starts.

Without held levels, ngspice found no operating point for some decks. With only the pair and output levels given as a start (`.nodeset`), DFFLQx4, SDFHx1 and ICGx3 failed at ff. With every node given as a start and 400 Newton iterations, every fresh deck passed, but 16 aged decks failed, their Newton iteration running into NaN. With the levels held, all of them pass, and every fresh Qcrit stayed within its bracket of the earlier value (see B1 and B8 in `doc/design_review.rst`).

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

## Corners

Without a corner list, a run takes the kit's three corners from the Liberty headers: tt at 0.70 V and 25 C, ff at 0.77 V and 0 C, ss at 0.63 V and 100 C, each on its own card. `config/corners.toml` lists the corners you want instead, one `[[corner]]` table each.

| Key | Meaning |
|---|---|
| `name` | Corner name, of letters, digits, `_` and `-` |
| `card` | A kit corner name (tt, ff or ss) or the path of a model card, taken from the folder of `corners.toml` when relative |
| `supply` | Supply in V, greater than zero |
| `temp` | Temperature in C |

The names tt, ff and ss are reserved for the kit's card, supply and temperature, because the sign-off bench runs them from its own header. Give such an entry its name alone. An entry of those names with any other card, supply or temperature stops the run, naming the file and line. A revised card or supply gets a corner of its own name, and `moat-watch diff --pair NEW=OLD` compares it with a kit corner. A missing, negative or garbled supply, a card path that does not exist and an unknown key stop the run the same way.

A temperature outside -40 to 125 C lies outside the range the kit's cards are given for. Such a corner still runs, and its rows, its diff lines and the run's summary say `extrapolated`. In the test `an_extrapolated_corner_runs_and_is_marked`, a corner on the tt card and supply at 150 C gave DHLx1 a Qcrit 7.7% to 11.8% below tt's, entry by entry.

## Search

Every charge that a search runs is a point of one fixed lattice, `q_k = 2^(k/97)` fC for integer `k`, written into the deck with nine significant digits. Two neighbouring points lie 0.717% apart. A search ends on the neighbouring pair `q_k`, `q_k+1` where the entry changes from intact to flipped, and its estimate is their midpoint. The resolution is then 0.7146% of the estimate for every entry, and where the outcome rises with the charge, the pair depends only on the cell, the inputs and the engine, never on where the search started. A cold, a warm and a cached run of the same inputs write the same digits.

Every search starts with a reference run at zero charge, which must be intact. The struck node's level in that run picks the first polarity, the one that moves the node towards the other rail.

| Step | Warm, from the baseline value b of the entry | Cold, with no baseline |
|---|---|---|
| Start | Run `q_k` and `q_k+1` with `k = floor(97 log2 b)`. An unchanged entry needs only these two | Run `q_-323`, the point at or below 0.1 fC |
| Expand | Step away from the failing end by 1, 2, 4, 8 ... points until a pair is intact below and flipped above | Double or halve the charge, 97 points at a time |
| Bisect | On integers, `k_mid = (k_lo + k_hi) / 2` rounded down, until the points are neighbours | The same |
| Check monotony | `q_k` flipped and `q_k+1` intact makes the search unconverged | Run every 7th point below `lo` down to half of `lo`. A flip there makes the search unconverged |
| Other polarity | Run once at `hi` of the first polarity's pair, and search it, from that flipped point, only if it flips. Qcrit is the least over both polarities | The same |

Each polarity expands at most 16 times. The ceiling point is `floor(97 log2 ceiling)`, 9.98379 fC for the 10 fC ceiling, and a polarity still intact there is settled as "no flip below the ceiling". No lattice point runs twice in one search.

The cold probe costs 13 runs and catches a flip band wider than about 5% that the doubling jumped over. A band narrower than the probe's stride can still pass between its points: with a band from 0.710 to 0.740 fC and a second flip above 1.30 fC, a cold search reports 1.298 fC. That case is a listed miss, and it stands in `signoff/pending` until it passes. A warm search trusts the band of its baseline value: it checks only its own pair, so a run warm from a baseline made above a flip band finds the upper band again. For that reason the committed values come from a cold run, `moat-watch run --no-baseline`. When only the program changes, the files are written again by a run warm from them, which keeps every value and records its own run counts (`doc/budget.md`, "Repairs of the sixth review").

A search that runs out of expansions, meets a run that stays undecided, finds the outcome not monotonic, or sees no flip in either polarity below the ceiling is unconverged, and its reason is named in `misses.csv`. No value is ever filled in for it.

The lattice is a bench setting of 97 points per doubling. Its resolution must stay within the 1% limit, and both playback points must lie at least 0.1% from every lattice point. With 97 points the playback points 0.95 and 1.05 of the estimate lie 6.68 points below and 7.33 points above `q_k`, at least 0.23% of the charge from the nearest point, so playback never repeats an evaluated charge. The test `lattice_constant_each_side_of_the_resolution_limit` shows that 69 points (1.0046%) are refused and 70 (0.9902%) accepted. A lattice of more than 100,000 points per doubling is refused as out of range before any other check.

## Engines

An engine runs the reference, search and supply runs. Playback runs and threshold runs are always whole runs of `ngspice -b`, whatever the engine.

| Engine | How it runs a search charge |
|---|---|
| `shared` (default) | Forks the entry's run, paused 2 ps before the strike, in a `moat-watch worker` that holds `libngspice.so` |
| `batch` | Runs `ngspice -b` on the whole deck |

Every search run of an entry repeats the same history up to the strike, because the strike source gives no current before it whatever its charge. The shared engine runs that history once per entry:

1. The pool starts one worker per pool worker, in that worker's run folder. The worker loads `libngspice.so` once, and ngspice reads the folder's `.spiceinit`, which loads the device model, as for `ngspice -b`. It runs ngspice synchronously, with `num_threads=1` and `OMP_NUM_THREADS=1`, so it has one thread when it forks.
2. For an entry, the worker loads the base deck: the search deck at 1 fC in the sink polarity, without its `.measure` lines. It sets `stop when time > T` with T 2 ps before the strike and runs the transient, which pauses there. A pause that does not land after T and before the strike fails the deck, and the message gives the time step that reached it. A step of 2 ps or more can reach the strike itself, and only a `maxstep_ps` of 2 or more allows one, so such a message tells you that maxstep is too coarse for the shared engine and to give `maxstep_ps` below 2 or run with `--engine batch`. A pause at the strike itself is refused too, although the pulse carries no current yet there: resumed from it, ngspice 45 stopped each zero-charge fork of DHLx1 at tt with "Timestep too small".
3. For each charge, the worker forks. The child sets the strike amplitude with `alter @istrike[exp]`, negative for the source polarity, deletes the stop, resumes to the window end, takes the search deck's own measures with `meas` and hands their text back through a pipe. The parent keeps the paused run for the next charge of the same base deck.
4. The pool parses the child's text as it parses an `ngspice -b` log, with the same checks, and negates the delivered charge of the source polarity.

The zero-charge reference run is the fork at zero charge. Its measures include the voltages of the judged nodes and of every node that a PMOS gate or channel touches, 1 ps before the strike, which the pre-strike check and the stress set of an aged entry read, as under the batch engine. A charge that the search repeats on a longer window runs whole, as do all playback runs, so playback still proves each written entry against an independent simulation of its deck.

### Choosing the engine

| Option | Does |
|---|---|
| `--engine shared` | Forks each search run at the strike (default) |
| `--engine batch` | Runs every deck with `ngspice -b` |
| `--ngspice-library FILE` | Loads FILE as `libngspice.so`; without it the system loader finds `libngspice.so` |

`run`, `check`, `spread` and `diff` take these options. With `--engine shared`, the pool starts its first worker before any simulation, so a library that can't be loaded stops the command with exit code 2, naming the file tried. The library must be the ngspice version of `ngspice` on PATH, which every deck and table records; a worker that loads another version stops the command the same way, naming both. Each worker's run folder keeps `worker.log`, what the worker said about itself, and `fork.log`, the output of its last fork.

The library's `Setup` and `Pool` take the same default engine, so the tests check the engine that you run. Their workers are the running program when it is `moat-watch`, else the `moat-watch` beside it or one folder up, which is where cargo builds it for its test programs. Where there is none, the first worker fails to start and the message names the path tried. Only the tests that compare the two engines name the batch engine, and `moat-watch playback` runs `ngspice -b`, as every playback does.

A worker that dies in a request is started again and given the same request, once. A request that kills two workers fails: its deck and the base deck are kept under `failed/` beside the worker folders, with the worker log, and nothing is cached.

A fork that ngspice can't finish after a clean pause is run again whole, as the batch engine runs it, and the progress line counts it under `whole`. The window study met two such forks: DFFHQNx1 and SDFHx1 master SH held 0 at ff, struck 20 ps before the clock rises with 4.27 and 6.01 fC, where ngspice 45 stopped the fork with "Timestep too small" 3 ps after the strike and `ngspice -b` finished the same deck. The whole run's answer is cached like any other, and a deck whose whole run fails too fails as it does under the batch engine. A base deck that can't pause is not run whole: it fails with its reason, such as a `maxstep_ps` too coarse to pause before the strike.

### What the engine changes

Each deck names its engine in its header, so the cache keeps the two engines apart, and `bench_sha` covers the engine: a table made with one engine lists every row of a table made with the other as stale `bench_sha` provenance. The two engines do not agree digit for digit, because the time steps after the pause differ. They are held to the same outcomes by the test `engines_agree_outside_the_final_brackets` of `tests/engine.rs`.

| Rule of the outcome test | Limit |
|---|---|
| Charges compared | every search charge of either engine, for the 14 entries of DHLx1 and DFFHQNx1 at tt, fresh and at 10y |
| Outcomes | equal outside both engines' final brackets, each widened by 0.2% of Qcrit; a charge inside one that falls differently is listed |
| Brackets | the two engines' final brackets overlap |
| Delivered charge | within 0.1% of the charge |
| Stress set | equal under both engines for every aged entry |

On the program of commit ce70b39 (`cargo test --release --test engine engines_agree -- --nocapture`, 6 workers, warm from the committed baseline) the test ran 28 searches in each engine, fresh and aged, and every charge of either through the other.

| Result | Value |
|---|---|
| Brackets equal to the last digit | 27 of 28 |
| Brackets one bisection step apart | DFFHQNx1 slave SH held 1 at tt, fresh: batch 0.673011 to 0.678097 fC, shared 0.678097 to 0.683183 fC |
| Charges that fell differently | one, listed: 0.678097 fC on that entry flipped under batch and stayed intact under shared |
| Delivered charges, largest difference | 0.039% of the charge |
| Stress sets | equal for all 14 aged entries |

On these entries the engine moved one value by one step of the bisection, 0.75% of Qcrit, at a charge that lies within the engines' small difference of the threshold.

A coarser max step widens the engines' difference. With `maxstep_ps = 2` (`tests/cases/options/maxstep_2_ps.toml`), both engines wrote all four entries of DHLx1 at tt, fresh, and three of them lie one lattice step apart.

| DHLx1 at tt, fresh, `maxstep_ps = 2` | shared | batch | default option set, baseline |
|---|---|---|---|
| MH held 0 | 0.707111 fC | 0.702076 fC | 0.702076 fC |
| MH held 1 | 0.86374 fC | 0.85759 fC | 0.85759 fC |
| net088 held 0 | 1.04755 fC | 1.040091 fC | 1.040091 fC |
| net088 held 1 | 0.882456 fC | 0.882456 fC | 0.876173 fC |
| Least value | 0.70711 fC | 0.70208 fC | 0.70208 fC |
| `charge_error_pct` | 0.6100 | 0.4036 | |

These are the tables of `moat-watch run --cells DHLx1 --flavours R --corners tt --ages fresh --options tests/cases/options/maxstep_2_ps.toml --engine shared` and of the same command with `--engine batch`, each with `--no-cache --jobs 1`, on the program of commit e077d66. Both played every entry back and count no supply deviation. The shared engine's least value lies one step, 0.72%, above the batch engine's, which equals the baseline's at the default 1 ps. Keep the default max step when you compare engines, and compare a changed max step under one engine.

With `maxstep_ps = 20` (`tests/cases/options/maxstep_20_ps.toml`) the same two commands on the same program write no entry under either engine. The batch engine fails MH held 0, MH held 1 and net088 held 1 on their delivered charge, 2.80% to 6.98% off, with "the window is too short or maxstep too coarse". It fails net088 held 0 at 1.03638 fC in the source polarity with ngspice's "Timestep too small", which does not name the max step, because that message has other causes too. The shared engine refuses all four pauses with the max step named. The test `a_max_step_of_20_ps_is_named_by_either_engine` of `tests/cli.rs` holds MH held 0 under both engines and all four entries under the shared one.

On DFFHQNx1 at tt, fresh, the same option set (`--jobs 4`, same program) leaves more entries with ngspice's message alone. The batch engine names the max step for master MH held 0 and held 1, on their delivered charge, and fails the other eight entries with "Timestep too small". The shared engine names it for seven entries, the six master entries by their refused pause and slave SS held 0 on its delivered charge, and fails slave SH held 0 in a fork at 0.84240 fC and SH and SS held 1 in the run to the pause at 615 ps with "Timestep too small". When you see that message after you changed the option set, run the same entries with the default option set, which finishes every one of them, before you look for another cause.

The progress line of the shared engine adds three counts: base decks run to their pause, forks, and workers restarted.

## Ageing

An age shifts the threshold of the PMOS that hold the stored state under stress, and the entry is searched again on the aged cell. The shift follows the NBTI model of the variability talk, slides "Temporal Shift: NBTI" and "Time and Technology Dependence".

| Quantity | Formula or source |
|---|---|
| Interface traps | `Nit = K t^n + delta` |
| Threshold shift | `dVth = q Nit / Cox` |
| Rate | `K = A sqrt(Cox (|Vgs| - |Vth|)) exp(Eox / E0) exp(-Ea / (k T))` |
| Oxide field | `Eox = |Vgs| / eot` |
| Cox | `epsrox eps0 / eot`, from the PMOS model of the corner's card |
| Vth | measured by ngspice on one fin of the card's PMOS at the stress temperature, where the drain current reaches `vth_current_na` times W/L at `vth_vds` (W = 2 hfin + tfin, L = 20 nm) |
| t, Vgs, T | the age's years, stress supply and stress temperature |

The overdrive takes the magnitudes of both voltages, so the sign of a PMOS threshold can't enter it. `config/ageing.toml` holds the constants and the ages. The constants are the project's own choice, not kit data and not fitted to silicon. The exponent n = 0.16 is the talk's value for H2, and A was set so that the tt card gives about 50 mV after 10 years at 125 C and 0.77 V.

| Key | Value | Meaning |
|---|---|---|
| `a` | 1.1e21 | A, in m^-2 s^-n (C m^-2)^-1/2 |
| `n` | 0.16 | time exponent |
| `e0_v_per_nm` | 0.4 | field constant E0, V/nm |
| `ea_ev` | 0.5 | activation energy Ea, eV |
| `delta_per_m2` | 0 | interface traps at t = 0, m^-2 |
| `vth_current_na` | 100 | threshold current per square, nA |
| `vth_vds` | 0.05 | drain voltage of the threshold run, V |
| `[[age]]` | `10y`: 10 years, 0.77 V, 125 C | one stress state each; `fresh` is always run and never listed |

Because Cox and Vth come from each corner's card and each flavour's PMOS model, one age shifts each corner and flavour by its own amount. The kit's PMOS `eot` is 1.0 nm at tt, 0.75 nm at ff and 1.25 nm at ss in every flavour, so the thin ff oxide shifts most, and a lower threshold gives more overdrive and a larger shift. The run that wrote the committed baseline printed these.

| Corner | eot | Cox | \|Vth\| at 125 C, R, L, SL | dVth of `10y`, R, L, SL |
|---|---|---|---|---|
| tt | 1.0 nm | 0.0345 F/m2 | 0.2431, 0.1814, 0.1191 V | 50.67, 53.55, 56.31 mV |
| ff | 0.75 nm | 0.0460 F/m2 | 0.2343, 0.1731, 0.1111 V | 84.05, 88.72, 93.21 mV |
| ss | 1.25 nm | 0.0276 F/m2 | 0.2535, 0.1911, 0.1286 V | 38.17, 40.40, 42.53 mV |

The test `one_age_shifts_each_flavour_by_its_own_threshold` holds each flavour's shift to a hand calculation: on one card the flavours share `eot` and `epsrox`, so dVth scales as the square root of `|Vgs| - |Vth|` alone.

A PMOS is under stress when, in the fresh entry's zero-charge reference run 1 ps before the strike, its gate lies at or below 20% of the supply and the higher of its two channel terminals at or above 80%. The reference deck measures every node that a PMOS gate or channel touches for this. The aged deck holds a copy of the cell's PMOS model, named for the age (`pmos_rvt_nbti_10y`), with `dvtshift` raised by dVth, and only the stressed devices use it. A positive `dvtshift` raises the magnitude of the PMOS threshold in BSIM-CMG, and the test `aged_pmos_carries_less_current_at_full_gate_drive` confirms it: at Vgs = Vds = -0.7 V on the tt card, one aged fin carried 26.7 uA against 31.9 uA fresh. The header of each aged playback deck names the stressed devices. In DHLx1 held 0, with MH high, they are MM12 on the clock input and the keeper's pull-up MM10 and MM11. Held 1, with MH low, they are MM12, MM25 and MM7 on MH, and MM3 on the data input.

A card whose PMOS model lacks `dvtshift`, `eot`, `epsrox`, `hfin` or `tfin` stops the run before any simulation, naming the card. Without `config/ageing.toml` every entry is fresh. `--ages fresh` runs the fresh entries alone, and an aged entry always runs after its fresh one, whose reference run gives the stress set. An aged search starts warm from its own baseline value, else from the fresh Qcrit of the same run.

In the run that wrote the committed baseline, `10y` lowered the least Qcrit of every cell at every corner in every flavour. That run is the cold `moat-watch run --no-baseline --jobs 6` of all three flavours with the shared engine (see `doc/budget.md`, "L and SL flavours"), made again with the same values on commit 7cf8086; its R values equal, digit for digit, those of the earlier R run on the lattice. These are the R values; the section "Flavours" has those of L and SL.

| Cell | tt fresh, 10y | ff fresh, 10y | ss fresh, 10y |
|---|---|---|---|
| DFFHQNx1 | 0.563, 0.484 (−13.9%) | 0.858, 0.692 (−19.3%) | 0.356, 0.318 (−10.8%) |
| DFFLQx4 | 0.579, 0.495 (−14.5%) | 0.876, 0.702 (−19.9%) | 0.366, 0.327 (−10.8%) |
| SDFHx1 | 0.563, 0.484 (−13.9%) | 0.858, 0.692 (−19.3%) | 0.356, 0.318 (−10.8%) |
| DHLx1 | 0.702, 0.622 (−11.4%) | 1.048, 0.876 (−16.4%) | 0.454, 0.414 (−8.9%) |
| DLLx2 | 0.864, 0.770 (−10.8%) | 1.261, 1.070 (−15.2%) | 0.551, 0.481 (−12.7%) |
| ICGx3 | 0.759, 0.687 (−9.5%) | 1.150, 0.989 (−13.9%) | 0.491, 0.454 (−7.6%) |

Entry by entry, DHLx1 at tt shows which node each stressed device holds. Held 0, MH is high and held by the keeper pull-up MM10 and MM11, both stressed, and MH's Qcrit falls from 0.702 to 0.622 fC (−11.4%), while net088 held 0 stays on the same lattice pair, 1.040 fC. Held 1, net088 is high and held by MM7, which is stressed, and net088's Qcrit falls from 0.876 to 0.754 fC (−13.9%), while MH held 1 moves from 0.858 to 0.851 fC (−0.7%), one lattice step. Across the 126 aged entries of R the shift runs from −19.9% to +0.7%. SDFHx1 and DFFHQNx1 give the same least values, fresh and aged, at every corner.

## Supply rule

Qcrit must not fall when the supply rises on the same card. After each search, the entry is run once more at 1.05 times the corner supply, at the nominal lower point `lo` of its pair and in the polarity that set Qcrit. `lo` stayed intact at the nominal supply, so a flip there at the higher supply proves that Qcrit fell, and it is counted as a deviation at once. A run that stays undecided after two window doublings counts too, because the check could not decide. In either case the entry is also searched at the higher supply, warm from its nominal Qcrit, only so that `diff.txt` can show both pairs. If the run at `lo` stays intact, nothing more is run.

Each entry's check is a row of `supply.csv`, and each deviation or undecided check is listed in the "Supply rule" section of `diff.txt` with both brackets. The figure `supply_deviations` counts them. In the run that wrote the committed baseline, none of the 756 runs at the higher supply flipped, so no entry was searched there and `supply_deviations` was 0. A deviation does not change the exit code of `run`, because it is a finding about the cell, which the sign-off row `supply` judges.

## Monte Carlo spread

`moat-watch spread` gives every device of a cell its own threshold shift in each sample and searches every entry again, so you see how far Qcrit spreads over the process. The shift of a device follows the area term of the variance model in the variability talk, slide "Predictive Modeling".

| Quantity | Formula or source |
|---|---|
| Threshold sigma | `sigma_Vth = A_Vt / sqrt(W L)` |
| W | `nfin (2 hfin + tfin)`, with `hfin` and `tfin` read from the device's model in the corner's card: 70.5 nm per fin at tt, 75 nm at ff and 66 nm at ss |
| L | the device's `l` in the netlist, 20 nm |
| A_Vt | `a_vt_nmos_mv_um` and `a_vt_pmos_mv_um` of `config/variation.toml`, both 1.2 mV um |
| Draw | a standard normal `z` per device and sample, from a ChaCha generator seeded with the SHA-256 of seed, sample, cell and device |
| Deck | `delvtrand = -sigma_Vth z` on the device line |

The A_Vt values are the project's own setting, not kit data, because the ASAP7 kit has no mismatch models. At 1.2 mV um a one-fin device at tt has a sigma of 32.0 mV and a three-fin device 18.5 mV. The talk's second term, from the non-rectangular gate, does not scale with area and is not modelled. A device keeps its draw across the entries, corners and ages of one sample, and the order in which the workers run changes nothing. Its sigma still differs by corner, because the fin does.

A positive `delvtrand` lowers the threshold magnitude in BSIM-CMG, so a threshold rise is written negated. The test `positive_delvtrand_raises_the_on_current_of_both_channels` confirms the sense: `delvtrand=0.05` raised the current of two fins at |Vgs| = |Vds| = 0.7 V on the tt card from 71.73 to 81.83 uA for `nmos_rvt` and from 63.72 to 73.16 uA for `pmos_rvt`. An aged sample carries both shifts, ageing through `dvtshift` on the stressed devices' model copy and variation through `delvtrand`, and its stress set comes from the sample's own fresh reference run.

| `config/variation.toml` key | Default | Meaning |
|---|---|---|
| `a_vt_nmos_mv_um` | 1.2 | A_Vt of NMOS, mV um |
| `a_vt_pmos_mv_um` | 1.2 | A_Vt of PMOS, mV um |
| `samples` | 8 | samples per entry, the CI sample and the sign-off bench |
| `seed` | 1 | seed of the draw, a whole number |

A missing, empty or garbled file, an A_Vt that is not positive, zero samples and a seed that is not a whole number each stop the command with the file and line. A card whose device model lacks `hfin` or `tfin` stops it before any simulation, naming the card and the model.

### Running a spread

Run `moat-watch run` first. The spread reads its nominal Qcrit from the run's `build/qcrit/table.csv` and refuses an entry that the table lacks or that was made with another card, netlist, device model, ngspice, option set, pulse, supply, temperature or age. It checks every entry of the selection, aged ones too, before it makes a folder or runs a deck, so a wrong table costs you no threshold run and leaves no run, cache or output folder behind. Each sample's search starts warm from that nominal value.

```
./target/release/moat-watch run --cells DHLx1 --flavours R --corners tt
./target/release/moat-watch spread --cells DHLx1 --flavours R --corners tt
```

| Option | Does |
|---|---|
| `--samples N`, `--seed S` | Override `samples` and `seed` of `config/variation.toml` |
| `--cells`, `--flavours`, `--corners`, `--ages` | Select as for `run` |
| `--jobs N`, `--cache DIR`, `--no-cache` | As for `run` |
| `--out DIR` | Writes beside the run's table (default `build/qcrit`) |
| `--nominal DIR` | Takes the nominal values from the table in DIR (default `build/qcrit`) |
| `--baseline DIR` | Diffs against `DIR/spread.csv` (default `baseline`) |

Every sample's search must converge. An entry with a sample that failed or did not converge is never averaged over its other samples. It goes to `spread_misses.csv` with each bad sample and why, its row and its cell's least row are left out, and the command exits 1. The sample that gave an entry its least Qcrit is played back at 0.95 and 1.05 of that value, and its playback deck is written to `decks/spread/CORNER/`, named with the sample. A playback miss leaves the entry out in the same way. The supply rule is not run on samples.

### Spread results

| File | Holds |
|---|---|
| `spread.csv` | One `entry` row per entry, corner and age, then one `least` row per cell, flavour, corner and age |
| `spread_misses.csv` | Entries left out, with the samples that failed, did not converge or missed playback |
| `spread_diff.txt` | The diff against `baseline/spread.csv` |
| `spread.toml` | The cells (by full kit name, so with their flavour), corners and ages the spread covered, for `moat-watch baseline` |
| `plots/CELL_FLAVOUR_CORNER_AGE.svg` | A histogram of the cell's least Qcrit over the samples, with the nominal value marked in red |
| `decks/spread/CORNER/*.sp` | The playback deck of each entry's least sample |

| Column | Meaning |
|---|---|
| `kind` | `entry`, or `least` for a cell's least value over its entries |
| `cell`, `flavour`, `latch`, `node`, `held`, `clock` | The entry; for a least row, the entry that gave the least sample value |
| `corner`, `vdd`, `temp`, `age`, `dvth_mv` | As in the table |
| `nominal` | Qcrit without variation, from the nominal table; for a least row, the cell's least nominal value |
| `samples`, `seed` | The draw |
| `mean`, `std` | Mean and sample standard deviation (n - 1) over the samples |
| `least`, `greatest`, `least_sample` | Extremes over the samples, and the sample that gave the least |
| `least_lo`, `least_hi` | The search bracket of the least sample |
| `card` to `bench_sha` | Provenance as in the table, with `variation_sha`, the hash of the A_Vt values, samples and seed |
| `deck` | The playback deck of the least sample |

A least row takes, in each sample, the least Qcrit over the cell's entries, and then the statistics of those per-sample values. Its histogram shows the same values. The figures on standard output are `samples`, `unconverged`, `failed`, `worst_resolution_pct`, `playback_misses`, `charge_error_pct`, `moved` when there is a spread baseline, and `sigma_over_mean_CELL` for each fresh least row (with `_FLAVOUR` added when the spread runs more than one flavour, and `_CORNER` when it runs more than one corner).

`moat-watch baseline` takes `spread.csv` into `baseline/spread.csv` when `spread.toml` lies beside it, replacing only the cells, corners and ages that the spread covered. An entry with a miss is left out of the baseline with its cell's least row, and the command lists it. A group short of an entry that is neither written nor a miss is refused. The diff compares the mean and the least sample of each row with the table's moved rule, 5% of the baseline value or the wider bracket. The mean has no bracket, so its limit is 5%. It names the cause from the provenance that differs, as the table's diff does, and `variation` for a changed `variation_sha`. A spread row is never rerun, so a row with two candidate causes is reported as undetermined between them. A spread exits 3 when a row moved.

The CI sample, `moat-watch spread --cells DHLx1 --flavours R --corners tt`, runs 64 searches, 8 samples of 8 entries, warm from the lattice pair of each entry in the table of CI's `moat-watch run`. These are the least rows of DHLx1 at tt in the committed `baseline/spread.csv`, which came from the full run below.

| Least row | Nominal | Mean | Std | Least (sample) | Greatest |
|---|---|---|---|---|---|
| DHLx1 tt fresh | 0.702 fC | 0.686 fC | 0.065 fC | 0.587 fC (4) | 0.759 fC |
| DHLx1 tt 10y | 0.622 fC | 0.599 fC | 0.048 fC | 0.520 fC (4) | 0.658 fC |

Entry by entry, the standard deviation runs from 0.070 to 0.103 fC, 8% to 14% of the mean. With 8 samples the least sample of a cell lies some 15% below its nominal value.

The committed `baseline/spread.csv` holds the R flavour alone. It comes from one full spread of R, `moat-watch spread --jobs 6`, on the table of the cold R run on the lattice (see `doc/budget.md`, "Charge lattice"): 2,016 searches on the charge lattice, every one converged, every least sample passed playback, and every bracket was 0.7146% of its estimate. Against the spread that the baseline held before, no row moved. The spread of commit 7cf8086, on the table of a cold run from an empty cache, wrote every row again but `bench_sha` (`doc/budget.md`, "Baseline on this program"). Each cell's least row reads nominal, mean ± standard deviation, and least sample, in fC.

| Cell | tt fresh | ff fresh | ss fresh |
|---|---|---|---|
| DFFHQNx1 | 0.563, 0.572 ± 0.052, 0.513 | 0.858, 0.871 ± 0.066, 0.793 | 0.356, 0.362 ± 0.037, 0.320 |
| DFFLQx4 | 0.579, 0.592 ± 0.051, 0.516 | 0.876, 0.896 ± 0.064, 0.798 | 0.366, 0.378 ± 0.036, 0.325 |
| SDFHx1 | 0.563, 0.569 ± 0.035, 0.516 | 0.858, 0.867 ± 0.044, 0.798 | 0.356, 0.360 ± 0.026, 0.320 |
| DHLx1 | 0.702, 0.686 ± 0.065, 0.587 | 1.048, 1.038 ± 0.091, 0.902 | 0.454, 0.425 ± 0.038, 0.366 |
| DLLx2 | 0.864, 0.803 ± 0.056, 0.687 | 1.261, 1.214 ± 0.069, 1.055 | 0.551, 0.505 ± 0.050, 0.435 |
| ICGx3 | 0.759, 0.752 ± 0.033, 0.702 | 1.150, 1.141 ± 0.055, 1.070 | 0.491, 0.477 ± 0.022, 0.448 |

| Cell | tt 10y | ff 10y | ss 10y |
|---|---|---|---|
| DFFHQNx1 | 0.484, 0.494 ± 0.052, 0.438 | 0.692, 0.704 ± 0.067, 0.631 | 0.318, 0.322 ± 0.035, 0.281 |
| DFFLQx4 | 0.495, 0.510 ± 0.049, 0.438 | 0.702, 0.718 ± 0.062, 0.626 | 0.327, 0.337 ± 0.035, 0.285 |
| SDFHx1 | 0.484, 0.490 ± 0.033, 0.438 | 0.692, 0.696 ± 0.041, 0.631 | 0.318, 0.320 ± 0.024, 0.281 |
| DHLx1 | 0.622, 0.599 ± 0.048, 0.520 | 0.876, 0.869 ± 0.069, 0.759 | 0.414, 0.377 ± 0.026, 0.334 |
| DLLx2 | 0.770, 0.697 ± 0.060, 0.609 | 1.070, 1.007 ± 0.065, 0.895 | 0.481, 0.444 ± 0.047, 0.399 |
| ICGx3 | 0.687, 0.674 ± 0.029, 0.631 | 0.989, 0.973 ± 0.038, 0.915 | 0.454, 0.432 ± 0.016, 0.411 |

For the fresh least rows of that run, the figures `sigma_over_mean_*` run from 4.3% (ICGx3 at tt) to 10.1% (DFFHQNx1 at ss), and the clock gate ICGx3 spreads least at every corner. The nominal values are the lattice values of the committed `baseline/qcrit.csv`, which a run warm from the baseline writes again digit for digit.

With the flavours, the R spread was written again with its `flavour` column: `moat-watch spread --flavours R` on the table of the full run of three flavours took all 20,024 sample searches from the cache and played back 504 least samples, and every value and provenance column but `bench_sha` and the deck name equals the row it replaced. No spread of L or SL has been run for the baseline. `moat-watch spread --flavours L` runs one, and lists its groups as not in the spread baseline until `moat-watch baseline` takes them in.

An earlier full spread, of the program of commit 0127f37 before the lattice, had one failed sample. In SDFHx1 slave SS held 1 at tt, aged, sample 5, the search ran 2.32223 fC and ngspice stopped with "Timestep too small" 2.5 ps after the strike, although runs at 2.0 and 2.6 fC of the same deck finish. The entry went to `spread_misses.csv` as failed, and its cell had no least row at tt and 10y. The test `a_sample_run_that_ngspice_cannot_finish_fails_and_gives_no_value` keeps that deck. The failure belongs to `ngspice -b`: under the shared engine the fork finishes the same charge, so the test runs both engines. The lattice search of that sample runs no such charge and converges under both, but a failed run is never given a value, so an entry whose search meets one stays out until its searches run clean.

### Checks of the spread

Two tests check the spread, because a second method that uses the same `sigma_Vth` shares its errors.

The hand calculation, `written_delvtrand_matches_the_hand_calculation_at_every_corner`, takes the one-fin devices MM6 and MM7 and the three-fin devices MM4 and MM1 of DHLx1 at tt, ff and ss. It computes `A_Vt / sqrt(nfin W L)` from fin widths written into the test, and the `delvtrand` that the deck writes for sample 5 matches `-sigma_Vth z` to within 0.1%. A fin counted as the device width, or a variance written as a sigma, fails it.

The second method, `monte_carlo_sigma_of_dhlx1_mh_matches_single_device_shifts`, checks the sampling and the statistics on DHLx1 MH held 0 at tt. Each of the 16 devices alone is shifted by one sigma up and the entry searched again, which gives `sigma_lin = sqrt(sum over devices of (Q_d - Q_0)^2)`. The Monte Carlo standard deviation over 32 samples must lie within 40% of `sigma_lin`, three standard errors of a 32-sample sigma, and the mean within 0.5 `sigma_lin` of the nominal Qcrit. The bounds catch a variance written as a sigma, a draw that is not standard normal, and one draw shared by every device.

| Second method, DHLx1 MH held 0 at tt | Value |
|---|---|
| Nominal Qcrit Q_0 | 0.70208 fC |
| sigma_lin from 16 single-device shifts | 0.07685 fC |
| Monte Carlo mean over 32 samples | 0.70235 fC |
| Monte Carlo standard deviation | 0.07075 fC |
| Sigma over sigma_lin | 0.921, bound 0.6 to 1.4 |
| Mean offset | 0.004 sigma_lin, bound 0.5 |

These figures are the lines that `RAYON_NUM_THREADS=6 cargo test --release --test second_method -- --nocapture` printed on the program of commit 62b7847, with 6 workers. The test runs on the shared engine, the library's default as it is the command line's: its 441 search runs were forks of 49 paused base decks. CI runs the same test, which passes there, but cargo does not print a passing test's lines. Six devices carry all but one lattice step of `sigma_lin`: the keeper pull-up MM10 and MM11, the inverter MM6 and MM7 that drives net088, and the output inverter MM24 and MM25, whose shifts move Qcrit by 0.010 to 0.047 fC. Of the other ten, MM9 moves it by one lattice step, 0.005 fC, and nine leave it on the same lattice pair.

## Strike-time window

Every entry of the table is struck 400 ps after the clock edge that closed its latch, when its keeper has long settled. A strike near that edge meets a keeper that is still turning on, and a strike before it meets a latch that is still transparent, so a cell's least Qcrit over strike time can lie below every held-state value. A hardened block is sized on the least value, so the held-state table would overstate its margin. The window's decks leave the output unloaded too, so its least values hold for an unloaded output. `moat-watch window` searches every selected entry again at strike times around the edge that begins its storing phase, the last clock edge of the entry's stimulus, and writes each entry's least over those times against its held-state value.

The edge lies at 200 ps for single latches, masters and the masters' switch-joined SH entries, and at 400 ps for slaves, times `time_scale`. Offsets count from the start of that edge's ramp, in ps times `time_scale`, and every time is searched on the charge lattice with a reference run at zero charge, both polarities and the warm start below, as every entry is.

| Step | Rule |
|---|---|
| Coarse times | +100, +60, +40, +30, +20, +15, +10, +5, 0, -5, -10 and -20 ps, in this order, each warm from the pair of the time before it, the first from the held-state pair |
| Fine times | every 1 ps from c - 4 to c + 4 around the coarse time c of least Qcrit (the earlier one on a tie), none before -20 ps, outwards from c with the earlier side first, each warm from its inward neighbour's pair |
| Extension | where the least fine time lies at an end of the fine range, 4 more ps on that side, at most twice and never before -20 ps |
| No flip | a time with no flip below the ceiling is recorded as such and gives no least |
| Least | the least Qcrit over all times, the earlier offset on a tie |
| Unconverged or failed | a time whose search does not converge, or whose runs fail, stops the entry, which is a miss; the times before it are kept in `window_times.csv` |
| Closed window | the pair at +100 ps must lie within 2 lattice steps of the held-state pair, else the entry is a miss, "window not closed" |
| Open window | a least at -20 ps is a miss, "window open before the edge"; a least still at an end of the fine range after the second extension is a miss, "window least at the end of its fine range", unless it ties with its inward neighbour |

The last exception is a plateau. Where the curve is flat to the lattice's resolution, the tie rule walks the fine least to the earlier end of each range, and DLLx2 net085 held 0 at tt, flat at its held-state value from +48 to +100 ps, would otherwise be a miss. A least that ties with the time inside it lies on that plateau, not beyond the range, and is taken.

A window deck differs from the entry's held-state deck in its strike time and in two points of its stimulus.

- Every latch behind the latch under test starts at the level it captures from the held bit by the end of the stimulus, so the slave of a flop holds the held value while its master's window edge comes. Seeded as at power-up, it would hold the same value for both held bits, which made the pre-strike check of DFFHQNx1 master MH held 1 fail near the edge in the runs behind finding H1 of `doc/design_review.rst`.
- A clock gate's output (GCLK) follows the clock, so it is left out of the check before the strike and judged at the window end only. The deck's `* expect` line names it as `unchecked`, and `moat-watch playback` reads it there. Every other judged node must show the held state 1 ps before the strike.

An aged time takes the stress set of the entry's held state at every offset, from the fresh held-state zero-charge reference, because NBTI stress comes from the bias that the cell holds for years, not from the bias at the moment of the strike. Each deck's header says where it strikes, such as `* strike at 206p, +6 ps after the clock fall that starts at 200p`.

The least time of each entry is written as a playback deck and played back at 0.95 and 1.05 of its Qcrit with whole runs, which must stay intact and flip. A miss there leaves the entry out as in the table. The supply rule runs at the least time too: one run at `q_k` of its bracket at 1.05 times the supply must stay intact, and a flip counts in `supply_deviations`.

### Running a window study

Run `moat-watch run` first. The study reads each entry's held-state pair from the run's table and refuses an entry that the table lacks or that was made with another card, netlist, device model, ngspice, option set, pulse, supply, temperature or age, naming it, before it makes a folder or runs a deck.

```
./target/release/moat-watch run --cells DHLx1 --flavours R --corners ss
./target/release/moat-watch window --cells DHLx1 --flavours R --corners ss --ages fresh
```

| Option | Does |
|---|---|
| `--cells`, `--flavours`, `--views`, `--corners`, `--ages` | Select as for `run` |
| `--jobs N`, `--cache DIR`, `--no-cache`, `--engine`, `--ngspice-library` | As for `run` |
| `--out DIR` | Writes the study to DIR (default `build/window`), replacing it |
| `--nominal DIR` | Takes the held-state pairs from the table in DIR (default `build/qcrit`) |
| `--baseline DIR` | Diffs against `DIR/window.csv` (default `baseline`) |

Progress comes a line per entry and age, with the offset of its least or the miss. An entry's times run in order on one worker, so a study runs as many entries at once as it has workers.

### Window results

| File | Holds |
|---|---|
| `window.csv` | One `entry` row per entry, corner and age, then one `least` row per cell, flavour, view, corner and age |
| `window_times.csv` | The search of every strike time of every entry: offset, strike time, status (`pair`, `no_flip` or `unconverged`), bracket, runs and converged flag |
| `window_misses.csv` | Entries left out, with what was measured |
| `diff.txt` | The diff against `baseline/window.csv` |
| `window.toml` | The cells, views, corners and ages the study covered, for `moat-watch baseline` |
| `window.svg` | Qcrit against strike offset for each cell's least entry, a panel per cell, flavour, view, corner and age, with the held-state value as a red line and the least time ringed |
| `decks/window/CORNER/*.sp` | The playback deck of each entry's least time, named with its offset, such as `ss_DHLx1_R_latch_MH_h0_at+9ps.sp` |

| Column | Meaning |
|---|---|
| `kind` | `entry`, or `least` for a cell's least over its entries |
| `cell` to `clock`, `corner`, `vdd`, `temp`, `age`, `dvth_mv` | As in the table; for a least row, the entry that gave the least |
| `edge`, `edge_ps` | The edge that begins the storing phase, `rise` or `fall`, and the start of its ramp |
| `offset_ps` | The strike offset of the least |
| `qcrit`, `lo`, `hi`, `resolution_pct`, `polarity` | The least time's estimate and bracket |
| `held_qcrit` | The entry's held-state Qcrit; for a least row, the cell's least held-state Qcrit |
| `ratio` | `qcrit` over `held_qcrit`, to four decimals |
| `times`, `runs` | Strike times searched and search runs made |
| `converged`, `card` to `bench_sha` | As in the table |
| `deck` | The playback deck of the least time |

| Figure | Meaning |
|---|---|
| `entries_CELL` | Entry rows of the cell, with `_FLAVOUR` and `_VIEW` where the study holds several |
| `unconverged` | Strike times whose search did not converge |
| `no_flip_times` | Strike times with no flip below the ceiling, which give no least |
| `failed` | Entries whose runs failed |
| `open` | Entries whose window did not close at +100 ps, whose least lies at -20 ps, or whose least stayed at an end of its fine range |
| `playback_misses` | Playback points of least times that did not stay intact or flip |
| `worst_resolution_pct`, `charge_error_pct` | Over every strike time |
| `supply_deviations` | Least times whose Qcrit fell when the supply rose |
| `moved` | Rows that moved against `baseline/window.csv`, when there is one |
| `least_ratio_CELL` | The ratio of each least row, named as `entries_CELL`, with `_CORNER` and `_AGE` where the study holds several |

The diff compares each row's `qcrit` with the baseline row by the table's moved rule, 5% of the baseline value or the wider bracket, names the cause from the provenance that differs, and prints `moved` and `digits_changed`. A window row is never rerun, so a row with two candidate causes reads undetermined. A baseline row whose entry now misses has moved to no value, and the diff lists it under "Moved rows" with the miss: a window that closed before and is open now is a change that you must see. The window exits 3 when a row moved, else 1 when an entry failed, a time did not converge, a window stayed open or a least time missed playback.

`moat-watch baseline --from build/window` takes `window.csv` into `baseline/window.csv` when `window.toml` lies beside it, replacing only the groups that the study covered. An entry with a miss is left out with its cell's least row, and a group short of an entry that is neither written nor a miss is refused.

### Window of the six first-release cells

The committed `baseline/window.csv` holds every entry of the six first-release cells of R at tt, ff and ss, fresh and at 10y, 252 entry rows and 36 least rows. They come from `moat-watch window --flavours R --cells DFFHQNx1,DFFLQx4,SDFHx1,DHLx1,DLLx2,ICGx3`, run first on the program of commit 9f7502e, again with its cache on that of a49b6b8, which runs the two forks of finding H11 whole, and written last from the cache on the program of 3236746 (`doc/budget.md`, "Strike-time window"). Every entry closed its window, no time stayed unconverged or had no flip, every least time passed playback and none fell with the supply. Each cell reads its least Qcrit over strike time, its least held-state Qcrit, their ratio, and the entry and offset that gave the least.

| Cell | tt fresh | ff fresh | ss fresh |
|---|---|---|---|
| DFFHQNx1 | 0.505 / 0.563 fC, 0.8984 (MH held 1 at +6 ps) | 0.787 / 0.858 fC, 0.9178 (MH held 1 at +6 ps) | 0.309 / 0.356 fC, 0.8668 (MH held 1 at +8 ps) |
| DFFLQx4 | 0.461 / 0.579 fC, 0.7956 (MH held 0 at +8 ps) | 0.728 / 0.876 fC, 0.8304 (MH held 0 at +6 ps) | 0.285 / 0.366 fC, 0.7787 (MH held 0 at +9 ps) |
| SDFHx1 | 0.509 / 0.563 fC, 0.9048 (MH held 1 at +6 ps) | 0.787 / 0.858 fC, 0.9178 (MH held 1 at +5 ps) | 0.313 / 0.356 fC, 0.8793 (MH held 1 at +7 ps) |
| DHLx1 | 0.663 / 0.702 fC, 0.9444 (MH held 0 at +7 ps) | 1.011 / 1.048 fC, 0.9649 (MH held 0 at +6 ps) | 0.423 / 0.454 fC, 0.9310 (MH held 0 at +8 ps) |
| DLLx2 | 0.864 / 0.864 fC, 1.0000 (MH held 0 at +31 ps) | 1.261 / 1.261 fC, 1.0000 (MH held 0 at +26 ps) | 0.535 / 0.551 fC, 0.9718 (net085 held 1 at +5 ps) |
| ICGx3 | 0.702 / 0.759 fC, 0.9244 (MH held 1 at +6 ps) | 1.063 / 1.150 fC, 0.9244 (MH held 1 at +4 ps) | 0.451 / 0.491 fC, 0.9178 (MH held 1 at +9 ps) |

| Cell | tt 10y | ff 10y | ss 10y |
|---|---|---|---|
| DFFHQNx1 | 0.471 / 0.484 fC, 0.9718 (MH held 1 at +7 ps) | 0.687 / 0.692 fC, 0.9929 (MH held 0 at +15 ps) | 0.292 / 0.318 fC, 0.9178 (MH held 1 at +8 ps) |
| DFFLQx4 | 0.396 / 0.495 fC, 0.8013 (MH held 0 at +8 ps) | 0.583 / 0.702 fC, 0.8304 (MH held 0 at +8 ps) | 0.253 / 0.327 fC, 0.7732 (MH held 0 at +10 ps) |
| SDFHx1 | 0.474 / 0.484 fC, 0.9788 (MH held 1 at +6 ps) | 0.687 / 0.692 fC, 0.9929 (MH held 0 at +15 ps) | 0.296 / 0.318 fC, 0.9310 (MH held 1 at +7 ps) |
| DHLx1 | 0.591 / 0.622 fC, 0.9512 (MH held 0 at +8 ps) | 0.851 / 0.876 fC, 0.9718 (MH held 0 at +8 ps) | 0.385 / 0.414 fC, 0.9310 (MH held 0 at +9 ps) |
| DLLx2 | 0.754 / 0.770 fC, 0.9788 (net085 held 1 at +9 ps) | 1.070 / 1.070 fC, 1.0000 (MH held 0 at +39 ps) | 0.471 / 0.481 fC, 0.9788 (net085 held 1 at +4 ps) |
| ICGx3 | 0.631 / 0.687 fC, 0.9178 (MH held 1 at +5 ps) | 0.908 / 0.989 fC, 0.9178 (MH held 1 at +4 ps) | 0.414 / 0.454 fC, 0.9113 (MH held 1 at +8 ps) |

The held-state table overstates the margin of every cell but DLLx2 at tt and ff. The flops lose most: DFFLQx4's least lies 17% to 23% below its held-state least, a few ps after its master closes, and DFFHQNx1's and SDFHx1's 3% to 13%. Where a cell's least comes from another entry than its held-state least, the ratio compares the two cell values, so an entry can fall further: DFFHQNx1 master MH held 1 at ss, 10y, falls from 0.454 to 0.292 fC, a ratio of 0.6421, the lowest of the 252 entries. The median entry ratio is 0.9512, and 20 entries keep their held-state value. Most leasts lie 4 to 10 ps after the edge starts, while its ramp of 10 ps is still running. The master and slave SH entries of the flops take theirs 1 to 15 ps before the edge, where the pass gate that joins SH to the master opens.

For DHLx1 MH held 0 the window runs as the probes behind "moat-watch architecture", section "Strike-time window", found it: at tt, -5 ps 0.921, 0 ps 0.770, +3 ps 0.707, +6 ps 0.668, +10 ps 0.682, +30 ps 0.697 and +100 ps 0.697 fC, with the least 0.663 fC at +7 ps, 5.6% below the held state's 0.702 fC, where the probes found 0.671 fC at +6 ps. At ss the least is 0.423 fC at +8 ps, 6.9% below the held state (probes: about 9 ps and 6.7%). The sign-off bench records that ratio as `window.least_ratio_DHLx1`.

The study runs in the views you select, and the committed study holds the plain view. One run of DHLx1 in the extracted view at tt, fresh, `moat-watch window --cells DHLx1 --flavours R --corners tt --ages fresh --views extracted --nominal build/qcrit-final-x` on the program of commit 2f01216, wrote all four entries in 29 s on 4 workers. Its least, MH held 0 at +9 ps, is 0.948 fC against the extracted held state's 1.109 fC, a ratio of 0.8545, so the wiring deepens DHLx1's window from 5.6% to 14.5%. No committed test or baseline row covers the extracted window.

### Checks of the window

| Test | Holds |
|---|---|
| `every_entry_holds_its_state_before_the_strike_at_every_offset` | The zero-charge reference of each of the 42 entries of the six R cells at tt, at -20, 0, +5 and +20 ps, stays intact and shows the held state 1 ps before the strike |
| `window_decks_strike_the_offset_after_the_edge_that_begins_storing` | In the rendered decks of DHLx1 (CLK falls at 200 ps), DFFHQNx1's master (rises at 200 ps), its slave (falls at 400 ps) and its SH entry at CLK = 1 (the master's edge), both held bits, at -20, -5, 0, +6 and +100 ps, the strike delay is the edge time plus the offset, and the last clock edge starts at that time and goes to the latch's storing level; a swapped edge or sense fails it |
| `aged_window_decks_of_dhlx1_take_the_held_state_stress_set` | The aged decks of DHLx1 MH held 0 at tt at -5, +6 and +100 ps stress exactly NMM10, NMM11 and NMM12 (the kit's MM10 to MM12) |
| `the_batch_engine_gives_the_window_pairs_of_dhlx1_at_ss` | DHLx1 MH held 0 at ss, fresh, searched at its least offset of the committed window and at -5 ps with the batch engine, lies on the shared engine's pair or one step from it, and the shared engine gives the committed least pair |
| `window::tests` | The rules on made-up curves: open towards earlier times, a minimum at -18 ps that is not open, ties in both orders, at most two extensions, a plateau at the range's end, the closed window 2 and 3 steps from the held pair, a time with no flip, an unconverged time, and the least row's ratio by hand (0.663067 over 0.702076 fC is 0.9444) |
| `a_missing_garbled_or_short_nominal_table_stops_the_window_before_any_run` | A missing, garbled or truncated nominal table, or one without an entry, stops the study with exit 2 before any folder is made |

## Result cache

A reference, search, supply or threshold run is cached by the SHA-256 of its deck text. The cache holds one small JSON file of the parsed measures per deck in `build/cache/`, and nothing else. Each deck names the SHA-256 of the card, netlist and device model it includes, the ngspice version and the engine, so a changed card or netlist or the other engine gives another key, and a hit is the same simulation. A file is written under a temporary name and renamed, only after a clean parse, so a killed run leaves no half-written entry and a failed run leaves none at all. Playback runs are never cached.

A cache file that can't be read, or that holds another key or other measures than its deck declares, stops the run with exit code 2 and a message that names the file. It is never taken as a miss. Delete the file, or run with `--no-cache`, which neither reads nor writes the cache.

The test programs keep a cache of their own in cargo's scratch folder, `target/tmp/shared-cache`, so that a deck that several tests run is simulated once. A test that counts cached runs takes a cache of its own.

`moat-watch check` renders exactly the decks that `moat-watch run` renders for the same entry, from signoff's corner header and its copy of the netlist, and both start warm from the same baseline. So the sign-off bench that follows `moat-watch run` simulates only the playback runs.

## Playback

For every converged entry the program writes a standalone playback deck in `decks/CORNER/`. It loads the device model with `pre_osdi` in a `.control` block and includes every file by absolute path. Its first lines give the SHA-256 of the card, netlist and device model, the ngspice version, the engine that searched it, and the levels it expects. Playback copies the deck with its `.param scale=` line set to 0.95 and then 1.05, and runs each copy uncached. The run at 0.95 must stay intact and the one at 1.05 must flip. A point that lies within 0.1% of an evaluated charge is not run and counts as a miss.

## Results

`table.csv` holds only entries that converged and passed both playback points. Every other entry goes to `misses.csv` with what was measured, and a cell with such an entry gets no least value at that corner.

| Column | Meaning |
|---|---|
| cell, flavour, view, latch, node | cell by short name, its flavour (R, L or SL), its view (plain or extracted), latch, struck node |
| held, node_level, clock | held bit, the node's own level, storing clock level |
| corner, card, vdd, temp, extrapolated | corner, and whether its temperature lies outside -40 to 125 C |
| age, dvth_mv | `fresh` or the age's name, and the threshold shift in mV (0 when fresh) |
| qcrit, lo, hi, resolution_pct | estimate and bracket, in the unit named in the header |
| polarity, runs, converged | polarity that set Qcrit, runs used, convergence |
| card_sha, osdi, osdi_sha, ngspice, options, netlist, netlist_sha, pulse, ageing_sha, bench_sha | provenance, see the diff below; a path under `$PDK_ROOT` or `$FLOW_HOME` is written in that form |
| deck | playback deck, relative to the output folder |

These figures are printed by `run` and `check`.

| Figure | Meaning |
|---|---|
| `unconverged` | searches that did not converge |
| `worst_resolution_pct` | largest bracket width over its estimate among written entries |
| `playback_misses` | playback points that did not stay intact or flip |
| `charge_error_pct` | largest error of the delivered charge over all runs |
| `supply_deviations` | entries whose Qcrit fell with the higher supply, or whose check could not decide |
| `entries_CELL` | entries written for the cell, fresh and aged; `entries_CELL_FLAVOUR` in a run of several flavours, and `_VIEW` after it in a run of both views |
| `least_fc_CELL` | least fresh Qcrit of the cell over the corners, printed only when none of its entries missed; named as `entries_CELL` |
| `ratio_CELL` | printed by `check --views extracted` alone: the cell's least fresh Qcrit over the plain view's in the baseline, at the bench's corner |
| `moved` | rows that moved against the baseline, added or removed, entries and least values together |
| `digits_changed` | compared entries whose value differs at all from the baseline, moved or not; a reported figure that no limit judges |

`run` exits 3 when a row moved against the baseline, else 1 when any entry failed, did not converge or missed playback. `check` exits 0 when every simulation ran and leaves the rest to the figures, and exits 1 when a simulation could not run. Both exit 2 on a wrong input or an unreadable cache file. A failed deck is kept with its log under `failed/` of the run folder, and the message names it.

Progress goes to standard error, as a bar on a terminal and as one line per finished entry otherwise, which starts with the entry's number and the run's count, such as `done 145/4212`. Each gives the ngspice runs simulated, the runs answered by the cache, the playback runs and the failed runs so far, and under the shared engine the base decks run to their pause, the forks and the restarted workers.

The least fresh Qcrit of each R cell in the plain view, in fC, as the committed baseline holds it. The plain netlists carry no wiring: their clock-to-output delays lie 36% to 39% (median) below the kit's tables, against 4.8% to 7.5% above for the extracted netlists (section "Kit check"), and the extracted view raises these least values by 37% to 88% (section "Extracted view"). The baseline was written by `moat-watch baseline` after the full cold run named in `doc/budget.md`, "The kit's other storage cells". A run that starts warm from the baseline ends on the same lattice pairs when nothing changed, so it prints these values digit for digit. The aged values are in the section "Ageing", and those of L and SL in "Flavours".

| Cell | tt | ff | ss | Entry that gives it |
|---|---|---|---|---|
| DFFHQNx1 | 0.563 | 0.858 | 0.356 | master MH, held 0 |
| DFFHQNx2 | 0.579 | 0.876 | 0.366 | master net15, held 0 |
| DFFHQNx3 | 0.587 | 0.889 | 0.374 | master MH, held 0 |
| DFFHQx4 | 0.579 | 0.876 | 0.366 | master MH, held 0 |
| DFFLQNx1 | 0.563 | 0.858 | 0.356 | master MH, held 0 |
| DFFLQNx2 | 0.579 | 0.876 | 0.366 | master MH, held 0 |
| DFFLQNx3 | 0.587 | 0.889 | 0.374 | master MH, held 0 |
| DFFLQx4 | 0.579 | 0.876 | 0.366 | master MH, held 0 |
| SDFHx1 | 0.563 | 0.858 | 0.356 | master MH, held 0 |
| SDFHx2 | 0.579 | 0.876 | 0.366 | master MH, held 0 |
| SDFHx3 | 0.587 | 0.889 | 0.374 | master MH, held 0 |
| SDFHx4 | 1.620 | 2.505 | 1.011 | master MH, held 0 |
| SDFLx1 | 0.563 | 0.858 | 0.356 | master MH, held 0 |
| SDFLx2 | 0.579 | 0.876 | 0.366 | master MH, held 0 |
| SDFLx3 | 0.587 | 0.889 | 0.374 | master MH, held 0 |
| SDFLx4 | 1.620 | 2.487 | 1.011 | master MH, held 0 |
| DHLx1 | 0.702 | 1.048 | 0.454 | latch MH, held 0 |
| DHLx2 | 0.864 | 1.261 | 0.551 | latch MH held 0 at tt and ff, net088 held 1 at ss |
| DHLx3 | 0.915 | 1.414 | 0.575 | latch net29, held 1 |
| DLLx1 | 0.702 | 1.048 | 0.454 | latch MH, held 0 |
| DLLx2 | 0.864 | 1.261 | 0.551 | latch MH held 0 at tt and ff, net085 held 1 at ss |
| DLLx3 | 0.915 | 1.414 | 0.575 | latch net30, held 1 |
| ICGx1 | 0.765 | 1.150 | 0.495 | enable latch MH, held 1 |
| ICGx2 | 0.765 | 1.150 | 0.491 | enable latch MH, held 1 |
| ICGx3 | 0.759 | 1.150 | 0.491 | enable latch MH, held 1 |
| ICGx4 | 0.759 | 1.150 | 0.488 | enable latch MH, held 1 |
| ICGx5 | 0.759 | 1.141 | 0.488 | enable latch MH, held 1 |
| DFFASRHQNx1 | 0.596 | 0.851 | 0.402 | master MH, held 1 |
| ICGx2p67DC | 0.989 | 1.519 | 0.668 | enable latch MS, held 0 |
| ICGx4DC | 0.989 | 1.519 | 0.668 | enable latch MS, held 0 |
| ICGx5p33DC | 0.989 | 1.519 | 0.668 | enable latch MS, held 0 |
| ICGx6p67DC | 0.989 | 1.519 | 0.668 | enable latch MS, held 0 |
| ICGx8DC | 0.989 | 1.519 | 0.668 | enable latch MS, held 0 |

A drive strength changes Qcrit only where its larger devices touch a storage node. SDFHx4 and SDFLx4 build the whole master latch, keeper and inverter, of 3-fin devices where every other flop uses 1 fin, and their least value is 2.9 times that of SDFHx1 at tt. The latches DHLx2, DHLx3, DLLx2 and DLLx3 hang an output inverter of 6 and 9 fins on MH, against 3 in DHLx1 and DLLx1, which loads MH and raises its Qcrit by 23% and 30%. The flops of one topology differ by at most 4.3% from x1 to x3, and DFFHQx4 gives the least values of DFFHQNx2 at all 18 flavours, corners and ages: its Q stage hangs on SH, not on the master node that sets the least value.

The NAND keepers of DFFASRHQNx1 move the least value from MH held 0 to MH held 1. With RESETn high, MH's keeper pulls up through MM10 and MM8 of 2 fins each, against 1 fin in DFFHQNx1, so MH held 0 (MH high) rises from 0.563 to 1.070 fC at tt; it pulls down through a stack of three 1-fin devices, MM9, MM0 and MM2, against two, so MH held 1 falls from 0.702 to 0.596 fC and gives the cell's least value, 6% above DFFHQNx1's. The DC clock gates hang four NAND gates of 3- and 4-fin devices on MH, which raises MH's Qcrit to 1.41 and 1.59 fC at tt against 0.76 and 0.91 in ICGx3, so MS held 0 gives their least value, 0.989 fC, 30% above ICGx3's. The five differ only in the fins of the final GCLK drivers, and give the same least value at all 18 flavours, corners and ages within one lattice step: ICGx5p33DC, ICGx6p67DC and ICGx8DC lie one step lower than ICGx2p67DC and ICGx4DC in L at ss `10y` and in SL at ss fresh.

SDFHx1 gives the same values as DFFHQNx1 on 59 of their 60 entries, on the same lattice pair. The other, master MS held 0 at ss, fresh, lies one lattice step lower in SDFHx1 (0.882 against 0.889 fC). Its master has the same keeper and inverter as DFFHQNx1's, and the scan multiplexer ahead of MH is cut off while the master stores.

## Baseline

The baseline is the table you accepted last, committed as `baseline/qcrit.csv` and `baseline/least.csv`. Each file's first line says which run wrote it and how many rows it holds, so a file cut at a line end is caught. After a run, `moat-watch baseline` copies the run's rows into the baseline.

- It refuses a run that left any entry out of its table (failed, unconverged or missed playback), and lists those entries.
- It replaces only the rows of the cells, corners and ages that the run covered, which `run.toml` in the output folder records, and keeps every other row. A least value is replaced only where its cell was run in full at that corner and age.
- It prints what it replaced, group by group, with the old and new least value.

A run with `--cells DHLx1 --flavours R --corners tt` followed by `moat-watch baseline` therefore changes the 8 R rows of DHLx1 at tt, fresh and aged, and keeps the other 3,664. With `--ages fresh` as well it changes the 4 fresh rows and keeps the aged ones. Re-baseline after every change you accept. A difference you leave in the baseline becomes a false candidate at the next real move.

## Diff

`moat-watch run` diffs the entries it ran against `baseline/`, writes `diff.txt` beside the table, prints it on standard error and prints `moved = N` and `digits_changed = N` on standard output. On the lattice a run warm from the baseline with nothing changed writes `digits_changed = 0`. `moat-watch check` does the same for its corner. `moat-watch diff NEW OLD` diffs two written tables. Each of NEW and OLD is a table file or its folder, and `least.csv` sits beside it.

An entry is keyed by cell, flavour, view, latch, node, held, clock, corner and age, so an entry is compared only with the same flavour's and view's. It has moved when it differs from the baseline by more than 5% of the baseline value, or by more than the wider of its two brackets where that is larger. Least values are diffed against the stored `least.csv` by the same rule, with the brackets of the entries that gave them, and are never recomputed from the entries. An entry or least value that appears or vanishes is named as added or removed. All of these count in `moved`. An entry that the new run missed is listed apart and not counted, because `unconverged` and `playback_misses` count it already. A cell, corner and age with no baseline row at all, such as a corner you just added, is listed as not compared.

Each moved row names one cause from its provenance.

| Cause | Provenance that differs |
|---|---|
| model | `card_sha` (an edited or copied card) or `osdi_sha` |
| age | `ageing_sha` |
| option | `options` |
| corner | `vdd`, `temp`, or a switch from one kit card to another |
| netlist | `netlist_sha` |
| pulse | `pulse`, the two time constants |
| bench | `ngspice`, or `bench_sha` |

`bench_sha` is the SHA-256 of the program's sources, templates and `Cargo.lock`, taken when the program was built, and of the stimulus and search settings `time_scale` and `ceiling_fc`. Every setting belongs to one cause only.

When one cause matches, the row names it. When several match, the entry is run again once per candidate, with only that input put back to its baseline value: the option set, the pulse, the supply and temperature, the card, netlist or device model file where its recorded path still holds the recorded hash, or an aged entry's threshold shift. A path recorded under `$PDK_ROOT` or `$FLOW_HOME` is read under that variable's value here, so a baseline made with the kit under another root still restores its kit files. An aged rerun takes its stress set from a fresh reference run on the rerun's own inputs, and the shift that the new row records, or the baseline's when the age is the candidate. The cause is the one candidate whose rerun alone comes back within the moved limit. When none or more than one comes back, the row reads `undetermined` with every candidate, and the diff lists what each rerun gave. The bench, the ngspice version and a file that is gone can't be put back. Reruns need the program that wrote the new table, because its `bench_sha` is part of what is compared. When no provenance differs, the row is `unexplained`: the same inputs gave another value, which points at a nondeterministic run.

Rows whose provenance differs without having moved are counted by field under "Stale provenance".

### Reading a diff

Suppose you want to know what a 50 mV higher PMOS threshold does to DFFHQNx1 and DHLx1. The run below was made for this guide, with the program of the commit that added this section. It copies the tt card with `dvtshift` of `pmos_rvt` set to 0.05, gives the copy a corner of its own, `tt_dvt`, on the tt supply and temperature, runs DFFHQNx1 and DHLx1 there, and compares the result with the baseline's tt rows.

```
moat-watch run --config config --cells DHLx1,DFFHQNx1 --corners tt_dvt
moat-watch diff build/qcrit baseline --pair tt_dvt=tt
```

The run itself reports nothing moved, because the baseline holds no `tt_dvt` row, and lists the two groups as not compared. The paired diff writes this `diff.txt`.

```
moat-watch diff: build/qcrit/table.csv against baseline/qcrit.csv
compared 14 entries and 2 least values; moved 8, added 0, removed 0; moved = 8

Moved rows

entry                                                    old fC     new fC  shift %  limit %  cause
DFFHQNx1 master MH held 0 clock 1 tt_dvt fresh          0.56406    0.51406    -8.86     5.00  model
DFFHQNx1 master SH held 1 clock 1 tt_dvt fresh          1.28125    1.20938    -5.61     5.00  model
DFFHQNx1 slave SH held 1 clock 0 tt_dvt fresh           0.67812    0.62813    -7.37     5.00  model
DFFHQNx1 slave SS held 0 clock 0 tt_dvt fresh           0.88438    0.81563    -7.77     5.00  model
DHLx1 latch MH held 0 clock 0 tt_dvt fresh              0.70312    0.65312    -7.11     5.00  model
DHLx1 latch net088 held 1 clock 0 tt_dvt fresh          0.87813    0.80312    -8.54     5.00  model
least DFFHQNx1 tt_dvt fresh                             0.56406    0.51406    -8.86     5.00  model
    from master MH held 0 clock 1 (baseline master MH held 0 clock 1)
least DHLx1 tt_dvt fresh                                0.70312    0.65312    -7.11     5.00  model
    from latch MH held 0 clock 0 (baseline latch MH held 0 clock 0)

Stale provenance: rows that differ from the baseline without having moved

card_sha     8 rows

Re-baseline once you accept the change, or a later move will list these as candidates.
```

Read it from the top. The second line gives the count of compared entries and least values and the figure `moved`. Each moved row gives the baseline value, the new value, the shift and the limit in percent of the baseline, and the cause. Here only the card differs, so every moved row names `model` without a rerun. The least values moved with the entries that give them, and the line under each names that entry on both sides. The 8 entries whose shift stayed within the limit differ in `card_sha` alone, so they count as stale. Had you meant the card to replace the kit's, you would now re-baseline. As a revised card it keeps its own corner name, so the sign-off bench still judges tt on the kit's card.

Where a row reads `undetermined`, the section "Candidates of undetermined rows" follows, with one line per candidate and what its rerun gave. A tau_fall of 40 ps together with a supply of 0.65 V, in the test `pulse_and_supply_together_are_undetermined`, gives both lines "still moved", because each change alone moves every DHLx1 entry by more than 5%.

## Planted faults

Seven bugs are planted in copies of the project to show that a real bench bug moves Qcrit past the limit and that the diff says so. Each is a patch in `tests/faults/` whose first lines say it is a deliberate test bug, and `signoff run` applies it to a copy, rebuilds the program there with `cargo build --release --locked`, and judges it. Nothing in the product switches a fault on.

| Fault | Patch | Judged by |
|---|---|---|
| Wrong storage node | `wrong_storage_node.patch`: the strike goes into the other node of the pair | `moat-watch run --cells DHLx1 --flavours R --corners tt` exits 3 and prints `Moved rows` |
| Keeper length | `keeper_length.patch`: every keeper device is written into the decks with twice its length | the same command |
| NBTI sign | `nbti_sign.patch`: the aged model copy lowers `dvtshift` by dVth instead of raising it | the same command, which runs DHLx1 fresh and aged |
| Charge unit | `charge_unit.patch`: Qcrit and its bracket are written in pC under an fC header | the same command |
| Least reduction | `least_reduction.patch`: `least.csv` keeps the greatest Qcrit of a cell instead of the least | the same command |
| Coupling dropped | `coupling_dropped.patch`: the extracted view leaves out every coupling capacitor of the cell | `moat-watch run --cells DHLx1 --flavours R --corners tt --views extracted --ages fresh` exits 3 and prints `Moved rows` |
| Window strike time | `window_strike_time.patch`: every window deck keeps its entry's held-state strike time | `moat-watch window --cells DHLx1 --flavours R --corners ss --ages fresh --nominal baseline` exits 3 and prints `Moved rows` |

Every fault but the window's is judged on one fixed cell, flavour and corner, DHLx1 of R at tt, so that the command is short on one worker. The window fault runs DHLx1 of R at ss, fresh, where the window is deepest, and takes its held-state pairs from the committed baseline, so it needs no run of its own first. DHLx1 is the smallest cell whose pair nodes differ by more than 5% in one held state. The charge-unit fault scales every value that the command writes, and the least fault picks net088 held 0 in place of MH held 0 for both least values of DHLx1. Those two leave every deck alone, so their command takes its searches from the cache and makes only its 16 playback runs.

These are the moved rows of each fault, from runs of the program of commit ecb8d79 with each patch applied, on copies of the project (`moat-watch run --cells DHLx1 --corners tt --jobs 1` for the first two, `moat-watch run --jobs 4` for the others). Every moved row names `bench`, because only the program differs from the baseline's.

| Fault | Moved | Shift | What physics predicts |
|---|---|---|---|
| Wrong storage node | MH held 0 (0.703 to 1.038 fC) and net088 held 0 (1.041 to 0.699 fC) | +47.7%, −32.8% | Each entry gets its partner's Qcrit in the same held state: 1.041 and 0.703 fC in the baseline, within 0.6%. The held-1 entries swap too (0.876 and 0.855 fC), but the two nodes differ by only 2.2% there, within the limit. |
| Keeper length | all four DHLx1 entries and the least value | MH −14.4% and −12.3%, net088 +9.4% and +15.1% | The keeper restores MH, so MH's Qcrit falls. net088's rises: the longer keeper's gates load it, and the weaker keeper pulls MH over more slowly once net088 has flipped. |
| Charge unit | all 126 entries and 18 least values | −99.9% each | Each value is 1/1000 of the same program's value in fC: the ratios lie from 999.0 to 1001.3, the spread being the table's rounding to 1e-6 of its unit. |
| Least reduction | all 18 least values, no entry | +20.7% to +268% | `least.csv` names each cell's greatest entry, checked against the run's table for all 18, for example DFFHQNx1 at tt master SH held 0 (1.575 fC) for master MH held 0 (0.564 fC). |

These runs were made before ageing, on 126 fresh entries. The NBTI-sign fault was run with `moat-watch run --cells DHLx1 --corners tt --jobs 1` on a patched copy of commit e560c44, with the cache of an unpatched run. It moved only aged entries.

| Fault | Moved | Shift | What physics predicts |
|---|---|---|---|
| NBTI sign | aged MH held 0 (0.619 to 0.777 fC), aged net088 held 1 (0.755 to 0.994 fC), and the aged least value | +25.6%, +31.7% | The stressed keeper pull-up MM10 and MM11 (held 0) and MM7 (held 1) get stronger instead of weaker. Against the fresh values the two entries rise by 10.5% and 13.6%, close to the mirror of the correct shifts, −11.6% and −13.7%. The other two aged entries move by +2.6% and −0.4%, within the limit. |

Since the charge lattice, the charge-unit and least faults are judged by the one-cell command too. They were run with `moat-watch run --cells DHLx1 --corners tt --jobs 1` on patched copies of commit 62b7847, against the lattice baseline and with its cache, so both simulated no search run.

| Fault | Moved | Shift | What physics predicts |
|---|---|---|---|
| Charge unit | all 8 DHLx1 entries at tt, fresh and aged, and both least values | −99.90% each | Each value is 1/1000 of the baseline's, for example MH held 0 from 0.70208 to 0.00070 fC. |
| Least reduction | both least values of DHLx1 at tt, no entry | +48.15% fresh, +67.28% aged | Each least value is DHLx1's greatest entry at that age, net088 held 0 at 1.04009 fC, in place of MH held 0 (0.70208 and 0.62177 fC). |

The coupling fault takes 0.34 of the 0.53 fF that the extraction puts on MH of DHLx1. It was run with its own command on a patched copy of commit 7379921, against a baseline that held the extracted rows of the cold run under "Extracted view", with 3 workers; its decks differ from the baseline's, so every search ran.

| Fault | Moved | Shift | What physics predicts |
|---|---|---|---|
| Coupling dropped | all four extracted DHLx1 entries at tt, fresh, and the least value, `bench` | MH held 0 −25.9% (1.109 to 0.822 fC), MH held 1 −24.9%, net088 held 0 −15.2%, net088 held 1 −20.4% | The probes of "moat-watch architecture", section "Extracted netlists and the kit's timing tables", put MH held 0 at 0.818 to 0.820 fC without the coupling, about −26%. Less capacitance on a node lowers the charge that flips it, so every entry falls. |

The window fault was run with its own command on a patched copy of commit 2f01216, with 2 workers and an empty cache. Its 256 forks took 13 s.

| Fault | Moved | Shift | What physics predicts |
|---|---|---|---|
| Window strike time | all four DHLx1 entries at ss, fresh, and the least value, each to a miss, "window open before the edge", `moved = 5` | MH held 0's least from 0.42271 fC at +8 ps to 0.45402 fC at -20 ps, +7.4% | Every deck strikes 400 ps after the edge, so every time gives the entry's held-state value, and the window loses its dip. The tie then takes -20 ps, so the rules call each window open and the diff names each row as moved to that miss (design review, H10). |

`doc/design_review.rst` keeps these runs with the findings they answer (F4, F5, C7, H10).

## Not built yet

The parts that are not built stand in `signoff/pending`, a row each. They are the window with both previous bits of the latches behind, the extracted view and kit check of every cell and flavour, the LET threshold, the extracted baseline of every cell, and spread, run, window and kit studies as shards on Slurm. The list also names the listed miss of the cold search, a flip band narrower than the probe's stride (section "Search").
