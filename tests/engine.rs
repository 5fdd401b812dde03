//! Shared engine against the batch engine

mod common;

use moat_watch::agreement::{agreement, Bracket, Pair};
use moat_watch::baseline::Baseline;
use moat_watch::deck::Deck;
use moat_watch::engine::{Engine, Shared, Worker};
use moat_watch::pool::{pool_size, Pool};
use moat_watch::cell::{Cell, Entry};
use moat_watch::entry_deck::CornerRun;
use moat_watch::oracle::{judge_charge, reference_run, search_entry};
use moat_watch::stress::{node_voltages, Aged};
use moat_watch::search::{Polarity, SearchResult};
use moat_watch::setup::{Selection, Setup};
use rayon::prelude::*;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn shared(library: Option<&Path>) -> Engine {
    Engine::Shared(Shared { library: library.map(Path::to_path_buf), program: env!("CARGO_BIN_EXE_moat-watch").into() })
}

fn setup(cells: &[&str]) -> Setup {
    let cells: Vec<String> = cells.iter().map(|c| c.to_string()).collect();
    Setup::for_run(&project("config"), None, &Selection { views: Vec::new(), cells: cells.to_vec(), flavours: vec!["R".into()], corners: vec!["tt".into()], ages: Vec::new() }).unwrap()
}

/// Contexts of one pool at tt, with the ages of ageing.toml.
fn contexts<'a>(setup: &'a Setup, pool: &'a Pool, dir: &Path, shifts: &[std::collections::BTreeMap<String, Vec<moat_watch::stress::AgeShift>>]) -> Vec<CornerRun<'a>> {
    let mut contexts = setup.contexts(pool, dir);
    for (context, list) in contexts.iter_mut().zip(shifts) {
        context.ages = list.clone();
    }
    contexts
}

fn bracket(found: &SearchResult) -> Option<Bracket> {
    Some(Bracket { polarity: found.polarity?, lo: found.lo, hi: found.hi, estimate: found.estimate })
}

/// One entry, fresh or at an age, through both engines; return failures, listed charges and the stress set check.
fn compare_entry(
    (batch, shared): (&CornerRun, &CornerRun),
    cell: &Cell,
    entry: &Entry,
    warm: Option<f64>,
    aged: (Option<&Aged>, Option<&Aged>),
    label: &str,
) -> (Vec<String>, Vec<String>) {
    let fail = |e: anyhow::Error| (vec![format!("{label}: {e:#}")], Vec::new());
    let b = match search_entry(batch, cell, entry, aged.0, warm) {
        Ok(found) => found,
        Err(e) => return fail(e),
    };
    let s = match search_entry(shared, cell, entry, aged.1, warm) {
        Ok(found) => found,
        Err(e) => return fail(e),
    };
    let (Some(bb), Some(sb)) = (bracket(&b).filter(|_| b.converged), bracket(&s).filter(|_| s.converged)) else {
        return (vec![format!("{label}: a search did not converge (batch {:?}, shared {:?})", b.reason, s.reason)], Vec::new());
    };

    // Run every charge that either search ran through both engines; the caches answer the repeats
    let charges: BTreeSet<(u8, u64)> =
        b.evaluated.iter().chain(&s.evaluated).map(|(p, q)| ((*p == Polarity::Source) as u8, q.to_bits())).collect();
    let mut pairs = Vec::new();
    for (p, bits) in charges {
        let (polarity, charge) = (if p == 1 { Polarity::Source } else { Polarity::Sink }, f64::from_bits(bits));
        let one = judge_charge(batch, cell, entry, aged.0, None, charge, polarity)
            .and_then(|bo| Ok((bo, judge_charge(shared, cell, entry, aged.1, None, charge, polarity)?)));
        match one {
            Ok((bo, so)) => pairs.push(Pair { polarity, charge, batch: bo, shared: so }),
            Err(e) => return fail(e),
        }
    }
    let found = agreement(&bb, &sb, &pairs);
    let apart = pairs.iter().filter(|p| p.charge > 0.0).map(|p| (p.batch.1 - p.shared.1).abs() / p.charge).fold(0.0, f64::max);
    eprintln!(
        "engine: {label}: {} charges, delivered charges apart by {:.4}% at most, batch {:.6} to {:.6}, shared {:.6} to {:.6}, {} failures, {} listed",
        pairs.len(),
        100.0 * apart,
        bb.lo,
        bb.hi,
        sb.lo,
        sb.hi,
        found.failures.len(),
        found.listed.len()
    );
    let tag = |v: Vec<String>| v.into_iter().map(|t| format!("{label}: {t}")).collect();
    (tag(found.failures), tag(found.listed))
}

/// The D3 test: every search charge of every fresh and aged entry of DHLx1 and DFFHQNx1 at tt, both engines.
/// It also holds each aged entry's stress set to be the same under both engines (D5).
#[test]
fn engines_agree_outside_the_final_brackets() {
    let setup = setup(&["DHLx1", "DFFHQNx1"]);
    let dir = tempfile::tempdir().unwrap();
    let workers = pool_size(None).unwrap();
    let osdi = &setup.osdi;
    let batch_pool = Pool::with_engine(&dir.path().join("batch"), workers, osdi, 1, Some(&dir.path().join("cb")), &Engine::Batch).unwrap();
    // The shared engine's decks are those of other test programs, so its cache is theirs
    let shared_pool = Pool::with_engine(&dir.path().join("shared"), workers, osdi, 1, Some(&common::shared_cache()), &shared(None)).unwrap();
    let shifts = setup.age_shifts(&batch_pool).unwrap();
    let batch = contexts(&setup, &batch_pool, &dir.path().join("db"), &shifts);
    let shared = contexts(&setup, &shared_pool, &dir.path().join("ds"), &shifts);
    let warm = Baseline::read(&project("baseline")).unwrap().expect("the committed baseline, whose values start the searches").warm_starts();

    let jobs: Vec<(&Cell, Entry)> =
        setup.cells.iter().flat_map(|c| c.entries(&setup.pulse).unwrap().into_iter().map(move |e| (c, e))).collect();
    eprintln!("engine: {} entries, fresh and at {} ages, on {workers} workers", jobs.len(), shifts[0]["pmos_rvt"].len());
    assert_eq!(jobs.len(), 14, "4 entries of DHLx1 and 10 of DFFHQNx1");

    let threads = rayon::ThreadPoolBuilder::new().num_threads(workers).build().unwrap();
    let results: Vec<(Vec<String>, Vec<String>)> = threads.install(|| {
        jobs.par_iter()
            .map(|(cell, entry)| {
                let (b, s) = (&batch[0], &shared[0]);
                let label = entry.label("tt");
                let stress = |context: &CornerRun| {
                    reference_run(context, cell, entry, None, None)
                        .and_then(|v| node_voltages(cell, &v))
                        .and_then(|v| cell.stressed_devices(&v, context.corner.vdd))
                };
                let (stressed_b, stressed_s) = match (stress(b), stress(s)) {
                    (Ok(x), Ok(y)) => (x, y),
                    (x, y) => return (vec![format!("{label}: reference failed: {:?} {:?}", x.err(), y.err())], Vec::new()),
                };
                let mut out = compare_entry((b, s), cell, entry, warm.get(&entry.key("tt", "fresh")).copied(), (None, None), &format!("{label} fresh"));
                if stressed_b != stressed_s {
                    out.0.push(format!("{label}: stress set {stressed_b:?} by batch, {stressed_s:?} by shared"));
                }
                for shift in b.ages_of(cell).unwrap() {
                    let aged_b = Aged { shift, stressed: stressed_b.clone() };
                    let aged_s = Aged { shift, stressed: stressed_s.clone() };
                    let start = warm.get(&entry.key("tt", &shift.name)).copied();
                    let (f, l) = compare_entry((b, s), cell, entry, start, (Some(&aged_b), Some(&aged_s)), &format!("{label} {}", shift.name));
                    out.0.extend(f);
                    out.1.extend(l);
                }
                out
            })
            .collect()
    });
    let failures: Vec<String> = results.iter().flat_map(|r| r.0.clone()).collect();
    let listed: Vec<String> = results.iter().flat_map(|r| r.1.clone()).collect();
    eprintln!("engine: {} charges inside a bracket fell differently:", listed.len());
    for line in &listed {
        eprintln!("  {line}");
    }
    eprintln!("engine: batch {}; shared {}", batch_pool.summary(), shared_pool.summary());
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// An entry whose stimulus writes the other state fails its pre-strike check under both engines.
#[test]
fn pre_strike_check_fails_a_stimulus_that_sets_the_other_state() {
    let setup = setup(&["DHLx1"]);
    let cell = &setup.cells[0];
    let mut entry = cell.entries(&setup.pulse).unwrap().remove(0);
    // Write the other state with the stimulus, and still expect the entry's own levels
    entry.held = !entry.held;
    for engine in [Engine::Batch, shared(None)] {
        let dir = tempfile::tempdir().unwrap();
        let pool = Pool::with_engine(dir.path(), 1, &setup.osdi, 1, None, &engine).unwrap();
        let contexts = setup.contexts(&pool, dir.path());
        eprintln!("engine: {} reference of {} with the other stimulus", engine.name(), entry.label("tt"));
        let message = format!("{:#}", reference_run(&contexts[0], cell, &entry, None, None).unwrap_err());
        assert!(message.contains("did not set the held state before the strike"), "{}: {message}", engine.name());
    }
}

/// The reference deck of DHLx1's first entry at a charge, as the shared engine forks it.
fn forked_deck(setup: &Setup, pool: &Pool, dir: &Path, charge: f64) -> Deck {
    let contexts = setup.contexts(pool, dir);
    let cell = &setup.cells[0];
    let entry = &cell.entries(&setup.pulse).unwrap()[0];
    let deck = contexts[0].render(cell, entry, None, "search", charge, Polarity::Sink, 1).unwrap();
    assert!(deck.fork.is_some(), "a first-window search deck of the shared engine is a fork");
    deck
}

/// The fork must run the deck that keys the cache: its base is the same search deck at the base charge in the sink polarity.
#[test]
fn a_fork_runs_the_search_deck_at_its_own_charge() {
    let setup = setup(&["DHLx1"]);
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::with_engine(dir.path(), 1, &setup.osdi, 1, None, &shared(None)).unwrap();
    let contexts = setup.contexts(&pool, dir.path());
    let cell = &setup.cells[0];
    for entry in cell.entries(&setup.pulse).unwrap() {
        let render = |charge, polarity| contexts[0].render(cell, &entry, None, "search", charge, polarity, 1).unwrap();
        let base = render(moat_watch::engine::BASE_CHARGE, Polarity::Sink).text;
        for (polarity, sign) in [(Polarity::Sink, 1.0), (Polarity::Source, -1.0)] {
            let fork = render(0.5, polarity).fork.unwrap();
            assert_eq!(fork.base, base, "{}", entry.label("tt"));
            assert_eq!(fork.negate_charge, polarity == Polarity::Source);
            // 0.5 fC over tau_fall - tau_rise = 18 ps is 27.78 uA, struck at 600 ps for DHLx1
            let amplitude: f64 = fork.alter.split_whitespace().nth(5).unwrap().parse().unwrap();
            assert!((amplitude - sign * 0.5e-15 / 18e-12).abs() < 1e-12, "{}", fork.alter);
            assert_eq!((fork.pause_ps, fork.strike_ps), (598.0, 600.0));
        }
        assert!(render(0.5, Polarity::Sink).fork.is_some() && contexts[0].render(cell, &entry, None, "search", 0.5, Polarity::Sink, 2).unwrap().fork.is_none(), "a longer window runs whole");
    }
}

#[test]
fn a_worker_killed_in_a_request_is_restarted_and_the_request_answered() {
    let setup = setup(&["DHLx1"]);
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::with_engine(dir.path(), 1, &setup.osdi, 1, None, &shared(None)).unwrap();
    let deck = forked_deck(&setup, &pool, dir.path(), 0.5);
    let pid = pool.worker_pids()[0];

    // Kill the worker while it runs the deck to its pause, which takes a few tenths of a second
    let killer = std::thread::spawn(move || {
        std::thread::sleep(std::time::Duration::from_millis(80));
        eprintln!("engine: killing worker {pid}");
        std::process::Command::new("kill").args(["-9", &pid.to_string()]).status().unwrap()
    });
    let values = pool.simulate(&deck).unwrap();
    assert!(killer.join().unwrap().success());
    assert_eq!(pool.counts.restarted.load(Ordering::Relaxed), 1, "{}", pool.summary());
    assert_ne!(pool.worker_pids(), [pid], "a new worker answered");

    // The answer is that of an undisturbed worker
    let calm_dir = tempfile::tempdir().unwrap();
    let calm = Pool::with_engine(calm_dir.path(), 1, &setup.osdi, 1, None, &shared(None)).unwrap();
    assert_eq!(calm.simulate(&deck).unwrap(), values);
}

#[test]
fn a_deck_that_makes_ngspice_exit_kills_two_workers_and_fails_naming_it() {
    let setup = setup(&["DHLx1"]);
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::with_engine(dir.path(), 1, &setup.osdi, 1, Some(&dir.path().join("cache")), &shared(None)).unwrap();
    let mut deck = forked_deck(&setup, &pool, dir.path(), 0.5);
    let fork = deck.fork.as_mut().unwrap();
    fork.base = fork.base.replace("\n.end\n", "\n.control\nquit\n.endc\n.end\n");

    let message = format!("{:#}", pool.simulate(&deck).unwrap_err());
    eprintln!("engine: {message}");
    assert!(message.contains("killed two workers") && message.contains(&deck.label), "{message}");
    assert_eq!(pool.counts.restarted.load(Ordering::Relaxed), 1);
    let kept: Vec<PathBuf> = std::fs::read_dir(dir.path().join("failed")).unwrap().map(|e| e.unwrap().path()).collect();
    assert!(kept.iter().any(|p| std::fs::read_to_string(p).unwrap().contains("quit")), "{kept:?}");
    assert_eq!(std::fs::read_dir(dir.path().join("cache")).unwrap().count(), 0, "nothing cached");
}

#[test]
fn a_missing_library_fails_before_any_run_naming_the_path() {
    let setup = setup(&["DHLx1"]);
    let dir = tempfile::tempdir().unwrap();
    let missing = dir.path().join("nokit").join("libngspice.so");
    let message = format!("{:#}", Pool::with_engine(dir.path(), 1, &setup.osdi, 1, None, &shared(Some(&missing))).err().unwrap());
    eprintln!("engine: {message}");
    assert!(message.contains(&missing.display().to_string()) && message.contains("--ngspice-library"), "{message}");
}

#[test]
fn a_library_of_another_version_than_the_recorded_ngspice_fails() {
    let dir = tempfile::tempdir().unwrap();
    let engine = Shared { library: None, program: env!("CARGO_BIN_EXE_moat-watch").into() };
    std::fs::write(dir.path().join(".spiceinit"), "set num_threads=1\n").unwrap();
    let message = format!("{:#}", Worker::start(&engine, dir.path(), "ngspice-nokit").err().unwrap());
    eprintln!("engine: {message}");
    assert!(message.contains("loaded ngspice-") && message.contains("is ngspice-nokit"), "{message}");
    assert!(Worker::start(&engine, dir.path(), &moat_watch::pool::ngspice_version().unwrap()).is_ok());
}

#[test]
fn a_fork_that_fails_is_run_whole_and_a_deck_that_fails_whole_too_fails() {
    let setup = setup(&["DHLx1"]);
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::with_engine(dir.path(), 1, &setup.osdi, 1, None, &shared(None)).unwrap();
    let mut deck = forked_deck(&setup, &pool, dir.path(), 0.5);
    deck.fork.as_mut().unwrap().alter = "alter @nosuch[exp] = [ 0 1 ]".into();

    // The fork's alter is refused, so the deck runs whole and gives the batch engine's answer
    let values = pool.simulate(&deck).unwrap();
    let counts = |p: &Pool| (p.counts.whole.load(Ordering::Relaxed), p.counts.failed.load(Ordering::Relaxed));
    eprintln!("engine: a refused fork: {}", pool.summary());
    assert_eq!(counts(&pool), (1, 0));
    let batch_dir = tempfile::tempdir().unwrap();
    let batch = Pool::with_engine(batch_dir.path(), 1, &setup.osdi, 1, None, &Engine::Batch).unwrap();
    assert_eq!(batch.simulate(&deck).unwrap(), values);

    // A deck whose whole run fails too fails, naming both and keeping the deck
    deck.text = deck.text.replace(".tran 1p 1100.0p", ".tran 1p 100.0p");
    let message = format!("{:#}", pool.simulate(&deck).unwrap_err());
    eprintln!("engine: {message}");
    assert!(message.contains("failed as a fork") && message.contains("and whole"), "{message}");
    assert_eq!(counts(&pool), (2, 1));
}

#[test]
fn the_fork_that_ngspice_stops_after_a_strike_before_the_edge_is_answered_whole() {
    // DFFHQNx1 master SH held 0 at ff, struck 20 ps before the clock rises with 4.2657 fC
    let setup = Setup::for_run(&project("config"), None, &Selection { views: Vec::new(), cells: vec!["DFFHQNx1".into()], flavours: vec!["R".into()], corners: vec!["ff".into()], ages: Vec::new() }).unwrap();
    let cell = &setup.cells[0];
    let entries = cell.entries(&setup.pulse).unwrap();
    let e = entries.iter().find(|e| e.latch == "master" && e.node == "SH" && !e.held).unwrap();
    let w = cell.window_entry(e, -20.0, &setup.pulse).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::with_engine(dir.path(), 1, &setup.osdi, 1, None, &shared(None)).unwrap();
    let contexts = setup.contexts(&pool, dir.path());
    let deck = contexts[0].render(cell, &w, None, "search", 4.26570295, Polarity::Source, 1).unwrap();
    let values = pool.simulate(&deck).unwrap();
    eprintln!("engine: {}: qdel {:.5}; {}", deck.label, values["qdel"], pool.summary());
    assert_eq!(pool.counts.whole.load(Ordering::Relaxed), 1, "the fork failed and the deck ran whole");
    assert!((values["qdel"] - 4.26570295).abs() < 0.01 * 4.26570295, "the whole run delivered {}", values["qdel"]);
}
