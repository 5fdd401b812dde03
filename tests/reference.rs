//! Zero-charge reference runs of every entry

mod common;

use moat_watch::pool::{pool_size, Pool};
use moat_watch::oracle::reference_run;
use moat_watch::stress::node_voltages;
use moat_watch::setup::{Selection, Setup};
use rayon::prelude::*;
use std::path::PathBuf;

#[test]
fn every_entry_holds_its_state_without_a_strike() {
    let config = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("config");
    // The six cells of the first release in every flavour. In the full run that wrote the baseline,
    // every search of the other cells starts with the same reference run, which fails the entry
    // unless it stays intact
    let cells = ["DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx1", "DLLx2", "ICGx3"].map(String::from).to_vec();
    let setup = Setup::for_run(&config, None, &Selection { cells, ..Selection::default() }).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let workers = pool_size(None).unwrap();
    // Other test programs run some of the same decks, so take the cache they share
    let shared = common::shared_cache();
    let pool = Pool::with_cache(dir.path(), workers, &setup.osdi, 1, Some(&shared)).unwrap();
    let contexts = setup.contexts(&pool, dir.path());

    let mut jobs = Vec::new();
    for context in &contexts {
        for cell in &setup.cells {
            for entry in cell.entries(&setup.pulse).unwrap() {
                jobs.push((context, cell, entry));
            }
        }
    }
    eprintln!("reference: {} entries on {workers} workers", jobs.len());
    assert_eq!(jobs.len(), 3 * 3 * 42, "42 entries of each flavour at each kit corner");

    let threads = rayon::ThreadPoolBuilder::new().num_threads(workers).build().unwrap();
    let failures: Vec<String> = threads.install(|| {
        jobs.par_iter()
            .filter_map(|(context, cell, entry)| {
                let label = entry.label(&context.corner.name);
                match reference_run(context, cell, entry, None, None) {
                    Ok(values) if values["qdel"].abs() < 1e-6 => {
                        // Read the stress set of the entry's ages from the same run
                        let stressed = node_voltages(cell, &values)
                            .and_then(|v| cell.stressed_devices(&v, context.corner.vdd))
                            .map_err(|e| format!("{label}: {e:#}"));
                        match stressed {
                            Ok(list) if !list.is_empty() => {
                                eprintln!("reference: {label} holds; {} PMOS under stress", list.len());
                                None
                            }
                            Ok(_) => Some(format!("{label}: no PMOS under stress")),
                            Err(e) => Some(e),
                        }
                    }
                    Ok(values) => Some(format!("{label}: delivered {}", values["qdel"])),
                    Err(e) => Some(format!("{label}: {e:#}")),
                }
            })
            .collect()
    });
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}
