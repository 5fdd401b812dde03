//! Second method for the Monte Carlo spread

mod common;

use moat_watch::baseline::Baseline;
use moat_watch::pool::{pool_size, Pool};
use moat_watch::entry_deck::Varied;
use moat_watch::oracle::{search_entry, search_varied};
use moat_watch::setup::{Selection, Setup};
use moat_watch::spread::{cell_sigmas, sample_of};
use moat_watch::variation::{read_variation, second_method, sigma_lin, summarise, MEAN_SIGMAS, SIGMA_SHARE};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::PathBuf;

/// Monte Carlo samples of the second method: the standard error of a sigma is then about 13%
const SAMPLES: u32 = 32;

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

#[test]
fn monte_carlo_sigma_of_dhlx1_mh_matches_single_device_shifts() {
    let setup = Setup::for_run(&project("config"), None, &Selection { views: Vec::new(), cells: vec!["DHLx1".into()], flavours: vec!["R".into()], corners: vec!["tt".into()], ages: vec!["fresh".into()] }).unwrap();
    let mut variation = read_variation(&project("config/variation.toml")).unwrap();
    variation.samples = SAMPLES;
    let cell = &setup.cells[0];
    let entries = cell.entries(&setup.pulse).unwrap();
    let entry = entries.iter().find(|e| e.node == "MH" && !e.held).expect("DHLx1 has MH held 0");
    let key = entry.key("tt", "fresh");
    let warm = Baseline::read(&project("baseline")).unwrap().unwrap().warm_starts()[&key];

    let workers = pool_size(None).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let sigmas = &cell_sigmas(&setup, &variation).unwrap()[0][0];
    // Other test programs run some of the same decks, so take the cache they share
    let shared = common::shared_cache();
    let pool = Pool::with_cache(dir.path(), workers, &setup.osdi, (1 + sigmas.len() + SAMPLES as usize) as u64, Some(&shared)).unwrap();
    let contexts = setup.contexts(&pool, dir.path());
    let context = &contexts[0];
    eprintln!("second method: {key}, {} devices, {SAMPLES} samples of seed {}, {workers} workers", sigmas.len(), variation.seed);

    // Search the nominal entry, then each device alone one sigma up, then every sample
    let nominal = search_entry(context, cell, entry, None, Some(warm)).unwrap();
    assert!(nominal.converged, "nominal search: {:?}", nominal.reason);
    let q0 = nominal.estimate;
    let mut variants: Vec<(String, Varied)> = sigmas
        .iter()
        .map(|(device, sigma)| {
            let label = format!("device {device} alone, threshold up by one sigma");
            (device.clone(), Varied { label, delvtrand: BTreeMap::from([(device.clone(), -sigma)]) })
        })
        .collect();
    variants.extend((0..SAMPLES).map(|s| (format!("sample {s}"), sample_of(cell, sigmas, &variation, s))));
    let thread_pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build().unwrap();
    let found: Vec<(String, f64)> = thread_pool.install(|| {
        variants
            .par_iter()
            .map(|(name, varied)| {
                let sampled = search_varied(context, cell, entry, None, varied, Some(q0)).unwrap();
                assert!(sampled.search.converged, "{name}: {:?}", sampled.search.reason);
                pool.entry_done(name);
                (name.clone(), sampled.search.estimate)
            })
            .collect()
    });

    // Sum the single-device moves and summarise the samples
    let (shifted, sampled) = found.split_at(sigmas.len());
    for ((device, q), sigma) in shifted.iter().zip(sigmas.values()) {
        eprintln!("  {device}: sigma_Vth {:.2} mV, Qcrit {q:.5} fC, move {:+.5} fC", sigma * 1e3, q - q0);
    }
    let lin = sigma_lin(q0, &shifted.iter().map(|(_, q)| *q).collect::<Vec<_>>()).unwrap();
    let values: Vec<(u32, f64)> = sampled.iter().enumerate().map(|(s, (_, q))| (s as u32, *q)).collect();
    let stats = summarise(&values).unwrap();
    eprintln!(
        "second method: nominal {q0:.5} fC, sigma_lin {lin:.5} fC; Monte Carlo mean {:.5} fC, sigma {:.5} fC over {SAMPLES} samples",
        stats.mean, stats.std
    );
    eprintln!(
        "second method: sigma ratio {:.3} (bound 1 +- {SIGMA_SHARE}), mean offset {:.3} sigma_lin (bound {MEAN_SIGMAS})",
        stats.std / lin,
        (stats.mean - q0).abs() / lin
    );
    eprintln!("second method: {}", pool.summary());
    second_method(&stats, q0, lin).unwrap();
}
