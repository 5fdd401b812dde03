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
    std::fs::write(config.join("cells.toml"), "cells = [\"DHLx1_ASAP7_75t_R\"]\n").unwrap();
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
        let result = moat_watch(&["run", "--config", config.to_str().unwrap(), "--out", out.to_str().unwrap()]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert_eq!(result.status.code(), Some(2), "{file}: {stderr}");
        assert!(stderr.contains(&format!("{target}:")), "{file}: message names no file and line: {stderr}");
        assert!(!out.exists() && !dir.path().join("runs").exists(), "{file}: something was written");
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
    let result = moat_watch(&["run", "--config", config.to_str().unwrap(), "--out", out.to_str().unwrap(), "--jobs", "2"]);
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
}

#[test]
fn garbled_signoff_header_fails_naming_the_line() {
    let dir = tempfile::tempdir().unwrap();
    let header = dir.path().join("header.spice");
    let text = std::fs::read_to_string(project("tests/fixtures/signoff_header_tt.spice")).unwrap();
    std::fs::write(&header, text.replace(".temp 25", ".temp warm")).unwrap();
    let result = moat_watch(&[
        "check",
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
