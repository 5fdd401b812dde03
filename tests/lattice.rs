//! Lattice searches of one real entry

mod common;

use moat_watch::oracle::search_entry;
use moat_watch::pool::{pool_size, Pool};
use moat_watch::search::{Lattice, Side, LATTICE_STEPS};
use moat_watch::setup::{Selection, Setup};
use rayon::prelude::*;
use std::path::PathBuf;

#[test]
fn dhlx1_mh_ends_on_one_pair_from_every_start() {
    let config = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("config");
    let setup = Setup::for_run(&config, None, &Selection { views: Vec::new(), cells: vec!["DHLx1".into()], flavours: vec!["R".into()], corners: vec!["tt".into()], ages: vec!["fresh".into()] }).unwrap();
    let cell = &setup.cells[0];
    let entries = cell.entries(&setup.pulse).unwrap();
    let entry = entries.iter().find(|e| e.node == "MH" && !e.held).expect("DHLx1 has MH held 0");
    let workers = pool_size(None).unwrap().min(3);
    let dir = tempfile::tempdir().unwrap();
    // Other test programs run some of the same decks, so take the cache they share
    let shared = common::shared_cache();
    let pool = Pool::with_cache(dir.path(), workers, &setup.osdi, 4, Some(&shared)).unwrap();
    let contexts = setup.contexts(&pool, dir.path());
    let context = &contexts[0];
    let lattice = Lattice::new(LATTICE_STEPS).unwrap();
    let pair = |lo: f64, hi: f64| (lattice.index_below(lo), lattice.index_below(hi));

    // Cold, with the downward probe
    let cold = search_entry(context, cell, entry, None, None).unwrap();
    assert!(cold.converged, "cold: {:?}", cold.reason);
    let cold_pair = pair(cold.lo, cold.hi);
    eprintln!("lattice: cold {} .. {} fC, points {cold_pair:?}, {} runs", cold.lo, cold.hi, cold.runs);
    assert_eq!(cold_pair.1, cold_pair.0 + 1);
    pool.entry_done("cold");

    // Warm from 0.5, 1.0 and 1.5 times the cold value
    let warm: Vec<_> = rayon::ThreadPoolBuilder::new().num_threads(workers).build().unwrap().install(|| {
        [0.5, 1.0, 1.5]
            .par_iter()
            .map(|&share| {
                let found = search_entry(context, cell, entry, None, Some(share * cold.estimate)).unwrap();
                pool.entry_done(&format!("warm from {share} Qcrit"));
                (share, found)
            })
            .collect()
    });
    pool.finish();
    for (share, found) in &warm {
        assert!(found.converged, "warm from {share}: {:?}", found.reason);
        eprintln!("lattice: warm from {share} Qcrit: {} .. {} fC, {} runs", found.lo, found.hi, found.runs);
        assert_eq!(pair(found.lo, found.hi), cold_pair, "warm from {share}");
        assert_eq!(found.estimate, cold.estimate, "warm from {share}");
    }

    // A second warm run: the pair, and the other polarity's one try
    let (_, again) = &warm[1];
    let first = again.sides[0].0;
    let first_runs = again.evaluated.iter().filter(|(p, _)| *p == first).count();
    assert_eq!(first_runs, 2, "{again:?}");
    assert_eq!(again.sides[1], (first.other(), Side::Holds));
    assert_eq!(again.runs, 3);
}
