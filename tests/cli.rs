//! Command line: input errors and failed simulations

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// Make a config folder with one cell, and the given files swapped in.
fn config_dir(dir: &Path, swaps: &[(&str, PathBuf)]) -> PathBuf {
    let config = dir.join("config");
    std::fs::create_dir_all(&config).unwrap();
    std::fs::write(config.join("cells.toml"), "cells = [\"DHLx1\"]\n").unwrap();
    for name in ["options.toml", "pulse.toml"] {
        std::fs::copy(project("config").join(name), config.join(name)).unwrap();
    }
    for (name, source) in swaps {
        std::fs::copy(source, config.join(name)).unwrap();
    }
    config
}

fn moat_watch(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_moat-watch")).args(args).output().unwrap()
}

/// Run on a config folder with the output and cache in `dir`.
fn run_config(config: &Path, dir: &Path, extra: &[&str]) -> Output {
    let (out, cache) = (dir.join("qcrit"), dir.join("cache"));
    let mut args = vec!["run", "--config", config.to_str().unwrap(), "--out", out.to_str().unwrap()];
    args.extend(["--cache", cache.to_str().unwrap()]);
    args.extend(extra);
    moat_watch(&args)
}

#[test]
fn broken_inputs_stop_before_any_simulation() {
    let cases = std::fs::read_dir(project("tests/cases/config")).unwrap();
    let mut names: Vec<PathBuf> = cases.map(|c| c.unwrap().path()).collect();
    names.sort();
    let mut tried = 0;
    for case in names {
        let file = case.file_name().unwrap().to_string_lossy().into_owned();
        let target = if file.starts_with("pulse_") { "pulse.toml" } else { "options.toml" };
        if file == "options_abstol_1e-15.toml" {
            continue;
        }
        eprintln!("broken input: {file}");
        let dir = tempfile::tempdir().unwrap();
        let config = config_dir(dir.path(), &[(target, case.clone())]);
        let out = dir.path().join("qcrit");
        let cache = dir.path().join("cache");
        let result = run_config(&config, dir.path(), &[]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert_eq!(result.status.code(), Some(2), "{file}: {stderr}");
        assert!(stderr.contains(&format!("{target}:")), "{file}: message names no file and line: {stderr}");
        assert!(!out.exists() && !dir.path().join("runs").exists() && !cache.exists(), "{file}: something was written");
        tried += 1;
    }
    assert_eq!(tried, 9, "broken input cases");
}

#[test]
fn abstol_1e15_fails_naming_the_deck_and_writes_no_value() {
    eprintln!("abstol 1e-15: every reference run must fail");
    let dir = tempfile::tempdir().unwrap();
    let config = config_dir(dir.path(), &[("options.toml", project("tests/cases/config/options_abstol_1e-15.toml"))]);
    let out = dir.path().join("qcrit");
    let cache = dir.path().join("cache");
    let result = run_config(&config, dir.path(), &["--jobs", "2"]);
    let stderr = String::from_utf8_lossy(&result.stderr);
    let stdout = String::from_utf8_lossy(&result.stdout);
    assert_eq!(result.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("deck DHLx1_ASAP7_75t_R latch"), "{stderr}");
    assert!(stderr.contains("Timestep too small"), "{stderr}");
    assert!(stdout.contains("entries_DHLx1 = 0"), "{stdout}");
    assert!(!stdout.contains("least_fc"), "{stdout}");

    let table = std::fs::read_to_string(out.join("table.csv")).unwrap();
    assert_eq!(table.lines().count(), 1, "only the header: {table}");
    let least = std::fs::read_to_string(out.join("least.csv")).unwrap();
    assert_eq!(least.lines().count(), 1, "only the header: {least}");
    let misses = std::fs::read_to_string(out.join("misses.csv")).unwrap();
    assert_eq!(misses.lines().filter(|l| l.contains(",failed,")).count(), 12, "{misses}");
    let kept = dir.path().join("runs/qcrit/failed");
    assert!(std::fs::read_dir(&kept).unwrap().count() >= 24, "failed decks and logs are kept");
    assert_eq!(std::fs::read_dir(&cache).unwrap().count(), 0, "a failed run leaves nothing in the cache");
}

/// A user's option set with a max step of 20 ps: either engine must name the max step as the cause.
#[test]
fn a_max_step_of_20_ps_is_named_by_either_engine() {
    let options = project("tests/cases/options/maxstep_20_ps.toml");
    for engine in ["batch", "shared"] {
        eprintln!("maxstep 20 ps under the {engine} engine");
        let dir = tempfile::tempdir().unwrap();
        let out = dir.path().join("qcrit");
        let result = moat_watch(&[
            "run", "--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--ages", "fresh", "--options", options.to_str().unwrap(),
            "--engine", engine, "--no-cache", "--jobs", "2", "--out", out.to_str().unwrap(),
        ]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert_eq!(result.status.code(), Some(1), "{stderr}");
        let table = std::fs::read_to_string(out.join("table.csv")).unwrap();
        assert_eq!(table.lines().count(), 1, "no entry is written: {table}");

        let misses = std::fs::read_to_string(out.join("misses.csv")).unwrap();
        let row = misses.lines().find(|l| l.starts_with("DHLx1,R,plain,latch,MH,0,")).unwrap_or_else(|| panic!("MH held 0 is a miss: {misses}"));
        eprintln!("{engine}: {row}");
        assert!(row.contains(",failed,") && row.contains("maxstep") && row.contains("too coarse"), "{row}");
        if engine == "shared" {
            let failed: Vec<&str> = misses.lines().skip(1).collect();
            assert_eq!(failed.len(), 4, "{misses}");
            assert!(failed.iter().all(|l| l.contains("give maxstep_ps below 2")), "{misses}");
        }
    }
}

#[test]
fn garbled_signoff_header_fails_naming_the_line() {
    let dir = tempfile::tempdir().unwrap();
    let header = dir.path().join("header.spice");
    let text = std::fs::read_to_string(project("tests/fixtures/signoff_header_tt.spice")).unwrap();
    std::fs::write(&header, text.replace(".temp 25", ".temp warm")).unwrap();
    let result = moat_watch(&[
        "check",
        "--no-cache",
        "--header",
        header.to_str().unwrap(),
        "--netlist",
        project("tests/fixtures/signoff_cells.spice").to_str().unwrap(),
        "--corner",
        "tt",
        "--out",
        dir.path().join("out").to_str().unwrap(),
    ]);
    let stderr = String::from_utf8_lossy(&result.stderr);
    eprintln!("garbled header: {stderr}");
    assert_eq!(result.status.code(), Some(2));
    assert!(stderr.contains("header.spice:4"), "{stderr}");
    assert!(result.stdout.is_empty());
}

/// Read the counts of the last summary line: simulated, cached, playback, failed.
fn counts(stderr: &str) -> [u64; 4] {
    let line = stderr.lines().rev().find(|l| l.contains(" simulated ")).expect("a summary line");
    let mut numbers = line.split(|c: char| !c.is_ascii_digit()).filter(|w| !w.is_empty());
    let mut take = || numbers.next().expect("four counts").parse().unwrap();
    [take(), take(), take(), take()]
}

fn run_dhl_tt(dir: &Path, out: &str) -> Output {
    let (out, cache) = (dir.join(out), dir.join("cache"));
    moat_watch(&[
        "run",
        "--cells",
        "DHLx1",
        "--flavours",
        "R",
        "--corners",
        "tt",
        "--jobs",
        "2",
        "--out",
        out.to_str().unwrap(),
        "--cache",
        cache.to_str().unwrap(),
        "--engine",
        "shared",
    ])
}

/// With the shared engine, whose search runs are forks, as with the batch engine.
#[test]
fn second_run_takes_every_search_run_from_the_cache() {
    let dir = tempfile::tempdir().unwrap();
    eprintln!("cache: first run of DHLx1 at tt");
    let first = run_dhl_tt(dir.path(), "first");
    let stderr = String::from_utf8_lossy(&first.stderr);
    assert_eq!(first.status.code(), Some(0), "{stderr}");
    let [simulated, cached, playback, failed] = counts(&stderr);
    assert!(simulated >= 4 * 5, "{stderr}");
    assert_eq!((cached, playback, failed), (0, 16, 0), "{stderr}");
    // Number the progress lines 1 to 8 of the 8 entries, whichever order they finish in
    let mut done: Vec<String> = stderr.lines().filter_map(|l| l.strip_prefix("done ")?.split(' ').next().map(String::from)).collect();
    done.sort_by_key(|k| k.split('/').next().and_then(|n| n.parse::<u32>().ok()));
    assert_eq!(done, (1..=8).map(|k| format!("{k}/8")).collect::<Vec<_>>(), "{stderr}");

    eprintln!("cache: second run, only playback simulates");
    let second = run_dhl_tt(dir.path(), "second");
    let stderr = String::from_utf8_lossy(&second.stderr);
    assert_eq!(second.status.code(), Some(0), "{stderr}");
    assert_eq!(counts(&stderr), [0, simulated, 16, 0], "{stderr}");
    assert_eq!(first.stdout, second.stdout, "same figures");
    for file in ["table.csv", "least.csv", "misses.csv", "supply.csv"] {
        let a = std::fs::read_to_string(dir.path().join("first").join(file)).unwrap();
        let b = std::fs::read_to_string(dir.path().join("second").join(file)).unwrap();
        assert_eq!(a, b, "{file}");
    }

    // Garble, then truncate, every entry: either stops the run naming a cache file
    let cache = dir.path().join("cache");
    let entries: Vec<PathBuf> = std::fs::read_dir(&cache).unwrap().map(|e| e.unwrap().path()).collect();
    assert_eq!(entries.len() as u64, simulated, "one entry per simulated deck");
    let whole: Vec<String> = entries.iter().map(|p| std::fs::read_to_string(p).unwrap()).collect();
    for (kind, damage) in [("garbled", 0), ("truncated", 1)] {
        for (path, text) in entries.iter().zip(&whole) {
            let broken = if damage == 0 { text.replace('{', "<") } else { text[..text.len() / 2].to_string() };
            std::fs::write(path, broken).unwrap();
        }
        eprintln!("cache: {kind} entries must stop the run");
        let out = dir.path().join(kind);
        let result = run_dhl_tt(dir.path(), kind);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert_eq!(result.status.code(), Some(2), "{stderr}");
        assert!(stderr.contains(&format!("{}/", cache.display())) && stderr.contains(".json"), "{stderr}");
        assert!(!out.exists() && !out.with_extension("partial").exists(), "{kind}: an output was written");
        assert!(result.stdout.is_empty(), "{kind}: figures were printed");
    }
}

#[test]
fn missing_ngspice_library_stops_before_any_simulation() {
    let dir = tempfile::tempdir().unwrap();
    let (out, missing) = (dir.path().join("qcrit"), dir.path().join("nokit/libngspice.so"));
    let args = ["run", "--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--no-cache", "--engine", "shared"];
    let result = moat_watch(&[&args[..], &["--out", out.to_str().unwrap(), "--ngspice-library", missing.to_str().unwrap()]].concat());
    let stderr = String::from_utf8_lossy(&result.stderr);
    eprintln!("missing library: {}", stderr.trim());
    assert_eq!(result.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains(&format!("tried {} (--ngspice-library)", missing.display())), "{stderr}");
    assert!(!stderr.contains("simulated") && !out.exists() && !out.with_extension("partial").exists(), "{stderr}");
    assert!(!dir.path().join("runs/qcrit/w0/deck.sp").exists(), "a deck was run");
}

#[test]
fn unknown_cell_flavour_or_corner_stops_before_any_simulation() {
    let cases = [("--cells", "DFFx9"), ("--corners", "nokit"), ("--flavours", "XL"), ("--cells", "DHLx1_ASAP7_75t_L")];
    for (flag, name) in cases {
        let dir = tempfile::tempdir().unwrap();
        let out = dir.path().join("qcrit");
        let result = moat_watch(&["run", flag, name, "--out", out.to_str().unwrap(), "--no-cache"]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        eprintln!("selection {flag} {name}: {}", stderr.trim());
        assert_eq!(result.status.code(), Some(2), "{stderr}");
        assert!(stderr.contains(name), "{stderr}");
        assert!(!out.exists());
    }
}

/// Run a dry run with the given environment and return its worker count, or its error.
fn workers(jobs: Option<&str>, env: &[(&str, &str)]) -> Result<u64, String> {
    let mut command = Command::new(env!("CARGO_BIN_EXE_moat-watch"));
    command.args(["run", "--dry-run", "--no-cache"]).env_remove("RAYON_NUM_THREADS").env_remove("OMP_NUM_THREADS");
    if let Some(n) = jobs {
        command.args(["--jobs", n]);
    }
    command.envs(env.iter().copied());
    let out = command.output().unwrap();
    let stdout = String::from_utf8_lossy(&out.stdout);
    match out.status.code() {
        Some(0) => {
            let line = stdout.lines().find(|l| l.starts_with("workers = ")).expect("a workers line");
            Ok(line["workers = ".len()..].parse().unwrap())
        }
        _ => Err(String::from_utf8_lossy(&out.stderr).into_owned()),
    }
}

#[test]
fn pool_size_takes_jobs_then_rayon_then_omp_then_the_cores() {
    let cores = std::thread::available_parallelism().unwrap().get() as u64;
    let cases: &[(Option<&str>, &[(&str, &str)], u64)] = &[
        (Some("3"), &[("RAYON_NUM_THREADS", "5"), ("OMP_NUM_THREADS", "7")], 3),
        (None, &[("RAYON_NUM_THREADS", "5"), ("OMP_NUM_THREADS", "7")], 5),
        (None, &[("OMP_NUM_THREADS", "7")], 7),
        (None, &[("RAYON_NUM_THREADS", "4")], 4),
        (None, &[], cores),
    ];
    for (jobs, env, want) in cases {
        eprintln!("pool size: --jobs {jobs:?} {env:?}");
        assert_eq!(workers(*jobs, env), Ok(*want), "--jobs {jobs:?} {env:?}");
    }
    for (jobs, env, named) in [
        (Some("0"), &[][..], "--jobs"),
        (None, &[("RAYON_NUM_THREADS", "0")][..], "RAYON_NUM_THREADS"),
        (None, &[("RAYON_NUM_THREADS", "two")][..], "RAYON_NUM_THREADS"),
        (None, &[("OMP_NUM_THREADS", "1.5")][..], "OMP_NUM_THREADS"),
    ] {
        eprintln!("pool size: --jobs {jobs:?} {env:?} must fail");
        let message = workers(jobs, env).unwrap_err();
        assert!(message.contains(named), "{message}");
    }
}
