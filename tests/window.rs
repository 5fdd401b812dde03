//! Strike-time window: references at every offset, strike placement, a second engine and the nominal table

mod common;

use moat_watch::cell::{Cell, Entry};
use moat_watch::engine::Engine;
use moat_watch::oracle::{reference_run, search_entry};
use moat_watch::pool::{pool_size, Pool};
use moat_watch::search::{Lattice, Polarity, LATTICE_STEPS};
use moat_watch::setup::{Selection, Setup};
use moat_watch::stress::{shifts_of, Aged};
use moat_watch::window::{held_state_stress, read_window};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// The six cells of the first release
const CELLS: [&str; 6] = ["DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx1", "DLLx2", "ICGx3"];

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn setup(cells: &[&str], corner: &str, ages: &[&str]) -> Setup {
    let selection = Selection {
        cells: cells.iter().map(|c| c.to_string()).collect(),
        flavours: vec!["R".into()],
        views: Vec::new(),
        corners: vec![corner.into()],
        ages: ages.iter().map(|a| a.to_string()).collect(),
    };
    Setup::for_run(&project("config"), None, &selection).unwrap()
}

fn entry<'a>(entries: &'a [Entry], latch: &str, node: &str, held: bool) -> &'a Entry {
    entries.iter().find(|e| e.latch == latch && e.node == node && e.held == held).unwrap_or_else(|| panic!("no entry {latch} {node} held {held}"))
}

#[test]
fn every_entry_holds_its_state_before_the_strike_at_every_offset() {
    let setup = setup(&CELLS, "tt", &["fresh"]);
    let dir = tempfile::tempdir().unwrap();
    let workers = pool_size(None).unwrap();
    // Other test programs run some of the same decks, so take the cache they share
    let pool = Pool::with_cache(dir.path(), workers, &setup.osdi, 1, Some(&common::shared_cache())).unwrap();
    let contexts = setup.contexts(&pool, dir.path());
    let context = &contexts[0];

    let mut jobs: Vec<(&Cell, Entry, f64)> = Vec::new();
    for cell in &setup.cells {
        for e in cell.entries(&setup.pulse).unwrap() {
            for offset in [-20.0, 0.0, 5.0, 20.0] {
                jobs.push((cell, cell.window_entry(&e, offset, &setup.pulse).unwrap(), offset));
            }
        }
    }
    eprintln!("window references: {} entry times at tt on {workers} workers", jobs.len());
    assert_eq!(jobs.len(), 42 * 4, "42 entries of the six cells, 4 offsets each");

    let threads = rayon::ThreadPoolBuilder::new().num_threads(workers).build().unwrap();
    let failures: Vec<String> = threads.install(|| {
        jobs.par_iter()
            .filter_map(|(cell, e, offset)| {
                let label = format!("{} at {offset:+} ps", e.label("tt"));
                // The reference run fails unless every judged node shows the held state 1 ps before the strike and at the end
                match reference_run(context, cell, e, None, None) {
                    Ok(values) if values["qdel"].abs() < 1e-6 => {
                        eprintln!("window reference: {label} holds");
                        None
                    }
                    Ok(values) => Some(format!("{label}: delivered {}", values["qdel"])),
                    Err(err) => Some(format!("{label}: {err:#}")),
                }
            })
            .collect()
    });
    eprintln!("window references: {}", pool.summary());
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// Start of the ramp and the level reached of the last clock edge in a deck's clock source.
fn last_clock_edge(deck: &str, clock: &str) -> (f64, f64) {
    let line = deck.lines().find(|l| l.starts_with(&format!("V{clock} {clock} 0 PWL("))).expect("a clock source");
    let inner = line.split_once("PWL(").unwrap().1.trim_end_matches(')');
    let numbers: Vec<f64> = inner.split_whitespace().map(|w| w.trim_end_matches('p').parse().unwrap()).collect();
    let points: Vec<(f64, f64)> = numbers.chunks(2).map(|p| (p[0], p[1])).collect();
    let edge = points.windows(2).rfind(|w| w[0].1 != w[1].1).expect("a clock edge");
    (edge[0].0, edge[1].1)
}

/// Delay of the strike current in a deck.
fn strike_delay(deck: &str) -> f64 {
    let line = deck.lines().find(|l| l.starts_with("Istrike")).expect("a strike source");
    let exp = line.split_once("EXP(").unwrap().1;
    exp.split_whitespace().nth(2).unwrap().trim_end_matches('p').parse().unwrap()
}

fn stressed(deck: &str) -> Vec<String> {
    let line = deck.lines().find(|l| l.starts_with("* stressed ")).expect("an aged deck names its stressed devices");
    line["* stressed ".len()..].split_whitespace().map(str::to_string).collect()
}

#[test]
fn window_decks_strike_the_offset_after_the_edge_that_begins_storing() {
    // DHLx1 stores at CLK = 0, the master of DFFHQNx1 and its SH entry at CLK = 1, its slave at CLK = 0
    let setup = setup(&["DHLx1", "DFFHQNx1"], "tt", &["fresh"]);
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 1, &setup.osdi, 1).unwrap();
    let contexts = setup.contexts(&pool, dir.path());
    let context = &contexts[0];
    let vdd = context.corner.vdd;
    let cases = [
        ("DHLx1", "latch", "MH", 200.0, 0.0),
        ("DFFHQNx1", "master", "MH", 200.0, vdd),
        ("DFFHQNx1", "slave", "SS", 400.0, 0.0),
        ("DFFHQNx1", "master", "SH", 200.0, vdd),
    ];
    for (name, latch, node, edge, level) in cases {
        let cell = setup.cells.iter().find(|c| c.subckt.name.starts_with(name)).unwrap();
        let entries = cell.entries(&setup.pulse).unwrap();
        for held in [false, true] {
            let e = entry(&entries, latch, node, held);
            for offset in [-20.0, -5.0, 0.0, 6.0, 100.0] {
                let w = cell.window_entry(e, offset, &setup.pulse).unwrap();
                let deck = context.render(cell, &w, None, "search", 0.5, Polarity::Sink, 1).unwrap().text;
                let (at, to) = last_clock_edge(&deck, &cell.roles.clock);
                let delay = strike_delay(&deck);
                eprintln!("placement: {name} {latch} {node} held {} at {offset:+} ps: clock edge at {at} ps to {to} V, strike at {delay} ps", held as u8);
                assert_eq!((at, to), (edge, level), "{name} {latch} {node}: the edge that begins storing");
                assert_eq!(delay, edge + offset, "{name} {latch} {node} at {offset:+} ps");
                assert!(deck.contains(&format!("{offset:+} ps after the clock")), "the deck says its offset");
            }
        }
    }
}

#[test]
fn aged_window_decks_of_dhlx1_take_the_held_state_stress_set() {
    let setup = setup(&["DHLx1"], "tt", &["fresh", "10y"]);
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::with_cache(dir.path(), 1, &setup.osdi, 1, Some(&common::shared_cache())).unwrap();
    let shifts = setup.age_shifts(&pool).unwrap();
    let mut contexts = setup.contexts(&pool, dir.path());
    contexts[0].ages = shifts[0].clone();
    let context = &contexts[0];
    let cell = &setup.cells[0];
    let entries = cell.entries(&setup.pulse).unwrap();
    let e = entry(&entries, "latch", "MH", false);
    let shift = &shifts_of(&context.ages, cell, "tt").unwrap()[0];

    // The decks name the kit's MM devices with the N of an OSDI instance
    let held_set = ["NMM12", "NMM11", "NMM10"];
    let set = held_state_stress(context, cell, e).unwrap();
    eprintln!("stress of DHLx1 MH held 0 at tt in the held state: {set:?}");
    assert_eq!(set, held_set);
    let aged = Aged { shift, stressed: set };
    for offset in [-5.0, 6.0, 100.0] {
        let w = cell.window_entry(e, offset, &setup.pulse).unwrap();
        let deck = context.render(cell, &w, Some(&aged), "search", 0.5, Polarity::Sink, 1).unwrap().text;
        eprintln!("aged window deck at {offset:+} ps stresses {:?}", stressed(&deck));
        assert_eq!(stressed(&deck), held_set, "at {offset:+} ps");
    }
    // A window deck is never the source of a stress set
    let w = cell.window_entry(e, -5.0, &setup.pulse).unwrap();
    assert!(held_state_stress(context, cell, &w).is_err());
}

#[test]
fn the_batch_engine_gives_the_window_pairs_of_dhlx1_at_ss() {
    // The least offset and its pair come from the committed window baseline, the -5 ps pair from the shared engine here
    let (_, rows) = read_window(&project("baseline/window.csv")).unwrap();
    let row = rows
        .iter()
        .find(|r| r.kind == "entry" && r.cell == "DHLx1" && r.flavour == "R" && r.view == "plain" && r.node == "MH" && r.held == 0 && r.corner == "ss" && r.age == "fresh")
        .expect("the window baseline holds DHLx1 MH held 0 at ss, fresh");
    let setup = setup(&["DHLx1"], "ss", &["fresh"]);
    let cell = &setup.cells[0];
    let entries = cell.entries(&setup.pulse).unwrap();
    let e = entry(&entries, "latch", "MH", false);
    let lattice = Lattice::new(LATTICE_STEPS).unwrap();
    let workers = pool_size(None).unwrap().min(2);
    let dir = tempfile::tempdir().unwrap();
    let shared = Pool::with_engine(&dir.path().join("shared"), workers, &setup.osdi, 2, Some(&common::shared_cache()), &setup.engine).unwrap();
    let batch = Pool::with_engine(&dir.path().join("batch"), workers, &setup.osdi, 2, Some(&common::shared_cache()), &Engine::Batch).unwrap();
    let (shared_contexts, batch_contexts) = (setup.contexts(&shared, dir.path()), setup.contexts(&batch, dir.path()));

    for offset in [row.offset_ps, -5] {
        let w = cell.window_entry(e, offset as f64, &setup.pulse).unwrap();
        let warm = Some(row.held_qcrit);
        let one = search_entry(&shared_contexts[0], cell, &w, None, warm).unwrap();
        let two = search_entry(&batch_contexts[0], cell, &w, None, warm).unwrap();
        assert!(one.converged && two.converged, "{:?} {:?}", one.reason, two.reason);
        let (k1, k2) = (lattice.index_below(one.lo), lattice.index_below(two.lo));
        eprintln!(
            "second engine: DHLx1 MH held 0 ss at {offset:+} ps: shared {:.6}..{:.6} fC, batch {:.6}..{:.6} fC, {} steps apart",
            one.lo,
            one.hi,
            two.lo,
            two.hi,
            k2 - k1
        );
        assert!((k1 - k2).abs() <= 1, "at {offset:+} ps the engines lie {} lattice steps apart", k2 - k1);
        if offset == row.offset_ps {
            assert_eq!(lattice.index_below(row.qcrit), k1, "the shared engine gives the committed least pair");
        }
    }
    eprintln!("second engine: shared {}; batch {}", shared.summary(), batch.summary());
}

fn moat_watch(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_moat-watch")).args(args).output().unwrap()
}

/// Run the window of DHLx1 at tt, fresh, on a nominal folder; return the exit code and standard error.
fn window_on(nominal: &Path, dir: &Path) -> (Option<i32>, String) {
    let (out, cache, none) = (dir.join("window"), dir.join("cache"), dir.join("none"));
    let args = [
        "window", "--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--ages", "fresh", "--nominal", nominal.to_str().unwrap(),
        "--out", out.to_str().unwrap(), "--cache", cache.to_str().unwrap(), "--baseline", none.to_str().unwrap(),
    ];
    let result = moat_watch(&args);
    (result.status.code(), String::from_utf8_lossy(&result.stderr).into_owned())
}

#[test]
fn a_missing_garbled_or_short_nominal_table_stops_the_window_before_any_run() {
    let table = std::fs::read_to_string(project("baseline/qcrit.csv")).unwrap();
    let dropped = "DHLx1,R,plain,latch,MH,0,1,0,tt,";
    let short: String = table.lines().filter(|l| !l.starts_with(dropped) || !l.contains(",fresh,")).map(|l| format!("{l}\n")).collect();
    let short = short.replacen(&format!("{} rows", table.lines().count() - 2), &format!("{} rows", short.lines().count() - 2), 1);
    let garbled = table.replacen(dropped, "DHLx1,R,plain,latch,MH,zero,1,0,tt,", 1);
    let cases: [(&str, Option<String>, &str); 4] = [
        ("missing folder", None, "no nominal table in"),
        ("garbled held bit", Some(garbled), "qcrit.csv:"),
        ("truncated", Some(table[..table.len() - 20].to_string()), "looks truncated"),
        ("entry left out", Some(short), "the nominal table has no entry DHLx1 R latch MH held 0 clock 0 tt fresh"),
    ];
    for (name, text, expected) in cases {
        let dir = tempfile::tempdir().unwrap();
        let nominal = dir.path().join("nominal");
        if let Some(text) = text {
            std::fs::create_dir_all(&nominal).unwrap();
            std::fs::write(nominal.join("qcrit.csv"), text).unwrap();
        }
        let (code, stderr) = window_on(&nominal, dir.path());
        eprintln!("nominal table {name}: exit {code:?}: {}", stderr.lines().last().unwrap_or(""));
        assert_eq!(code, Some(2), "{name}: {stderr}");
        assert!(stderr.contains(expected), "{name}: {stderr}");
        for made in ["window", "cache", "runs"] {
            assert!(!dir.path().join(made).exists(), "{name}: {made} was made");
        }
    }
}
