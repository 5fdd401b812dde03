//! Diff causes on real runs

mod common;

use std::collections::BTreeMap;
use std::panic::AssertUnwindSafe;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Condvar, Mutex, OnceLock};
use std::time::Instant;

const CELL: &str = "DHLx1";
const ENTRIES: usize = 4;

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn main_binary() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_moat-watch"))
}

fn kit_card() -> PathBuf {
    let pdk = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is set");
    PathBuf::from(pdk).join("asap7/models/ngspice/7nm_TT.pm")
}

fn text(path: &Path) -> String {
    path.display().to_string()
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: cannot read: {e}", path.display()))
}

fn write(path: &Path, body: &str) {
    std::fs::write(path, body).unwrap_or_else(|e| panic!("{}: cannot write: {e}", path.display()));
}

// Command slots

/// Commands allowed to run at once. Each simulates on two workers, so the file keeps to four
/// ngspice runs however many test threads cargo starts.
const SLOTS: usize = 2;
static FREE: Mutex<usize> = Mutex::new(SLOTS);
static FREED: Condvar = Condvar::new();

struct Slot;

impl Slot {
    fn take() -> Slot {
        let mut free = FREE.lock().unwrap_or_else(|e| e.into_inner());
        while *free == 0 {
            free = FREED.wait(free).unwrap_or_else(|e| e.into_inner());
        }
        *free -= 1;
        Slot
    }
}

impl Drop for Slot {
    fn drop(&mut self) {
        *FREE.lock().unwrap_or_else(|e| e.into_inner()) += 1;
        FREED.notify_one();
    }
}

// Running moat-watch

struct Ran {
    code: Option<i32>,
    stdout: String,
    stderr: String,
}

impl Ran {
    /// Read the figure `moved = N` from standard output.
    fn moved(&self) -> Option<usize> {
        self.stdout.lines().find_map(|l| l.strip_prefix("moved = ")).and_then(|n| n.trim().parse().ok())
    }

    fn expect_code(&self, label: &str, code: i32) {
        let tail: Vec<&str> = self.stderr.lines().rev().take(40).collect();
        let tail: Vec<&str> = tail.into_iter().rev().collect();
        assert_eq!(self.code, Some(code), "{label}: exit status; stderr ends:\n{}", tail.join("\n"));
    }
}

fn moat_watch(program: &Path, label: &str, args: &[&str]) -> Ran {
    moat_watch_under(program, label, args, None)
}

/// Run moat-watch, with PDK_ROOT set to `pdk` where one is given.
fn moat_watch_under(program: &Path, label: &str, args: &[&str], pdk: Option<&Path>) -> Ran {
    let root = pdk.map_or(String::new(), |p| format!("PDK_ROOT={} ", p.display()));
    eprintln!("{label}: $ {root}{} {}", program.display(), args.join(" "));
    let slot = Slot::take();
    let started = Instant::now();
    let mut command = Command::new(program);
    if let Some(root) = pdk {
        command.env("PDK_ROOT", root);
    }
    let output = command
        .args(args)
        .output()
        .unwrap_or_else(|e| panic!("{label}: cannot start {}: {e}", program.display()));
    drop(slot);
    let ran = Ran {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    };
    eprintln!("{label}: exit {:?} after {:.1} s", ran.code, started.elapsed().as_secs_f64());
    for line in ran.stderr.lines().filter(|l| l.contains("; results in ") || l.starts_with("rerun:")) {
        eprintln!("{label}: {line}");
    }
    ran
}

/// Run DHLx1 at one corner with the shared cache.
fn run(
    program: &Path,
    label: &str,
    config: &Path,
    corner: &str,
    out: &Path,
    baseline: &Path,
    options: Option<&Path>,
) -> Ran {
    run_under(program, label, (config, corner), out, baseline, options, None)
}

/// Run DHLx1 at one corner with the shared cache, with PDK_ROOT set to `pdk` where one is given.
fn run_under(
    program: &Path,
    label: &str,
    (config, corner): (&Path, &str),
    out: &Path,
    baseline: &Path,
    options: Option<&Path>,
    pdk: Option<&Path>,
) -> Ran {
    let cache = text(&common::shared_cache());
    let (config, out, baseline) = (text(config), text(out), text(baseline));
    let mut args = vec!["run", "--config", &config, "--cells", CELL, "--flavours", "R", "--corners", corner];
    args.extend(["--out", &out, "--baseline", &baseline, "--cache", &cache, "--jobs", "2"]);
    let options = options.map(text);
    if let Some(file) = &options {
        args.extend(["--options", file.as_str()]);
    }
    moat_watch_under(program, label, &args, pdk)
}

/// Diff two tables, writing the readable diff to `out`.
fn diff(program: &Path, label: &str, new: &Path, old: &Path, pair: Option<&str>, config: &Path, out: &Path) -> Ran {
    diff_under(program, label, (new, old), pair, config, out, None)
}

/// Diff two tables with PDK_ROOT set to `pdk` where one is given.
fn diff_under(
    program: &Path,
    label: &str,
    (new, old): (&Path, &Path),
    pair: Option<&str>,
    config: &Path,
    out: &Path,
    pdk: Option<&Path>,
) -> Ran {
    let cache = text(&common::shared_cache());
    let (new, old, config, out) = (text(new), text(old), text(config), text(out));
    let mut args = vec!["diff", &new, &old, "--out", &out, "--config", &config, "--cache", &cache, "--jobs", "2"];
    if let Some(pair) = pair {
        args.extend(["--pair", pair]);
    }
    moat_watch_under(program, label, &args, pdk)
}

// Reading diff.txt

#[derive(Debug)]
struct MovedRow {
    entry: String,
    old: f64,
    new: f64,
    shift_pct: f64,
    limit_pct: f64,
    cause: String,
}

#[derive(Debug, Default)]
struct Report {
    moved: Vec<MovedRow>,
    /// Candidate lines of each undetermined row: cause and what its rerun gave
    candidates: BTreeMap<String, Vec<(String, String)>>,
    stale: BTreeMap<String, usize>,
}

#[derive(Clone, Copy, PartialEq)]
enum Section {
    Head,
    Moved,
    Candidates,
    Stale,
    Other,
}

fn heading(line: &str) -> Option<Section> {
    let headings = [
        ("Moved rows", Section::Moved),
        ("Candidates of undetermined rows", Section::Candidates),
        ("Stale provenance", Section::Stale),
        ("Added ", Section::Other),
        ("Removed ", Section::Other),
        ("Missed entries", Section::Other),
        ("No baseline rows", Section::Other),
        ("Re-baseline", Section::Other),
        ("Supply rule", Section::Other),
    ];
    headings.iter().find(|(start, _)| line.starts_with(start)).map(|(_, section)| *section)
}

/// Split a moved row at its four numbers: old, new, shift % and limit %.
fn moved_row(line: &str) -> Option<MovedRow> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let numeric = |w: &&str| w.parse::<f64>().is_ok();
    let at = (0..words.len().saturating_sub(3)).find(|&i| words[i..i + 4].iter().all(numeric))?;
    let number = |k: usize| words[at + k].parse::<f64>().unwrap();
    Some(MovedRow {
        entry: words[..at].join(" "),
        old: number(0),
        new: number(1),
        shift_pct: number(2),
        limit_pct: number(3),
        cause: words[at + 4..].join(" "),
    })
}

fn parse_report(body: &str) -> Report {
    let mut report = Report::default();
    let mut section = Section::Head;
    let mut row = String::new();
    for line in body.lines().filter(|l| !l.trim().is_empty()) {
        if let Some(next) = heading(line) {
            section = next;
            continue;
        }
        match section {
            Section::Moved if !line.starts_with("entry") && !line.starts_with(' ') => {
                report.moved.push(moved_row(line).unwrap_or_else(|| panic!("unreadable moved row: {line}")));
            }
            Section::Candidates if !line.starts_with(' ') => {
                row = line.trim().to_string();
                report.candidates.entry(row.clone()).or_default();
            }
            Section::Candidates => {
                let (cause, what) = line.trim().split_once(char::is_whitespace).unwrap_or((line.trim(), ""));
                report.candidates.entry(row.clone()).or_default().push((cause.to_string(), what.trim().to_string()));
            }
            Section::Stale => {
                let words: Vec<&str> = line.split_whitespace().collect();
                if let [field, count, "rows"] = words.as_slice() {
                    report.stale.insert(field.to_string(), count.parse().unwrap());
                }
            }
            _ => {}
        }
    }
    report
}

/// Read diff.txt, printing every line that is not blank.
fn read_report(label: &str, path: &Path) -> Report {
    let body = read(path);
    for line in body.lines().filter(|l| !l.trim().is_empty()) {
        eprintln!("{label}: | {line}");
    }
    parse_report(&body)
}

// Reading tables

/// Qcrit of each entry of a table, by cell, latch, node, held and clock.
fn qcrit_by_entry(path: &Path) -> BTreeMap<String, f64> {
    let body = read(path);
    let mut lines = body.lines().filter(|l| !l.starts_with('#'));
    let header: Vec<&str> = lines.next().expect("a header").split(',').collect();
    let column = |name: &str| {
        let found = header.iter().position(|h| *h == name || (name == "qcrit" && h.starts_with("qcrit_")));
        found.unwrap_or_else(|| panic!("{}: no column {name}", path.display()))
    };
    let names = ["cell", "flavour", "latch", "node", "held", "clock", "qcrit"].map(column);
    lines
        .map(|line| {
            assert!(!line.contains('"'), "{}: quoted field in {line}", path.display());
            let fields: Vec<&str> = line.split(',').collect();
            let [cell, flavour, latch, node, held, clock, qcrit] = names.map(|k| fields[k]);
            (format!("{cell} {flavour} {latch} {node} held {held} clock {clock}"), qcrit.parse().unwrap())
        })
        .collect()
}

/// Print old, new and shift of every entry.
fn print_shifts(label: &str, new: &Path, old: &Path) {
    let (new, old) = (qcrit_by_entry(new), qcrit_by_entry(old));
    for (entry, before) in &old {
        let Some(after) = new.get(entry) else {
            eprintln!("{label}: shift {entry}: {before:.5} fC, no new value");
            continue;
        };
        let shift = 100.0 * (after - before) / before;
        eprintln!("{label}: shift {entry}: {before:.5} -> {after:.5} fC, {shift:+.2} %");
    }
}

// Configuration folders

fn corner_entry(name: &str, card: &str, supply: f64, temp: f64) -> String {
    format!("[[corner]]\nname = \"{name}\"\ncard = \"{card}\"\nsupply = {supply:.2}\ntemp = {temp}\n\n")
}

const KIT_TT: &str = "[[corner]]\nname = \"tt\"\n\n";

/// Copy the base configuration into `dir`/config with the given corner list.
fn config_copy(dir: &Path, corners: &str) -> PathBuf {
    let config = dir.join("config");
    std::fs::create_dir_all(&config).unwrap();
    for name in ["cells.toml", "options.toml", "pulse.toml"] {
        std::fs::copy(base().config.join(name), config.join(name)).unwrap();
    }
    write(&config.join("corners.toml"), &format!("# Corners of a diff-cause case\n\n{corners}"));
    config
}

/// Set one `key = value` line of a TOML file, checking that exactly one line held the key.
fn set_value(path: &Path, key: &str, value: &str) {
    let body = read(path);
    let mut found = 0;
    let lines: Vec<String> = body
        .lines()
        .map(|line| match line.split_once('=') {
            Some((name, _)) if name.trim() == key => {
                found += 1;
                format!("{key} = {value}")
            }
            _ => line.to_string(),
        })
        .collect();
    assert_eq!(found, 1, "{}: lines setting {key}", path.display());
    write(path, &(lines.join("\n") + "\n"));
}

/// Copy the kit tt card with dvtshift of pmos_rvt raised to 50 mV.
fn shifted_card(to: &Path) {
    let mut model = String::new();
    let mut edits = 0;
    let lines: Vec<String> = read(&kit_card())
        .lines()
        .map(|line| {
            if let Some(rest) = line.strip_prefix(".model ") {
                model = rest.split_whitespace().next().unwrap_or("").to_string();
            }
            if model == "pmos_rvt" && line.starts_with("+k1rsce") && line.contains("dvtshift= 0 ") {
                edits += 1;
                return line.replacen("dvtshift= 0 ", "dvtshift= 0.05 ", 1);
            }
            line.to_string()
        })
        .collect();
    assert_eq!(edits, 1, "dvtshift edits in the pmos_rvt block of {}", kit_card().display());
    write(to, &(lines.join("\n") + "\n"));
}

// Shared base

struct Base {
    config: PathBuf,
    /// Output folder of the base run
    run: PathBuf,
    /// Baseline folder written from it
    dir: PathBuf,
}

/// Initialise a shared value once. A failure is kept, so later callers fail with its message
/// rather than building the value again.
fn once<T>(cell: &'static OnceLock<Result<T, String>>, make: impl FnOnce() -> T) -> &'static T {
    let made = cell.get_or_init(|| {
        std::panic::catch_unwind(AssertUnwindSafe(make)).map_err(|panic| {
            panic
                .downcast_ref::<String>()
                .cloned()
                .or_else(|| panic.downcast_ref::<&str>().map(|s| s.to_string()))
                .unwrap_or_else(|| "a panic without a message".to_string())
        })
    });
    match made {
        Ok(value) => value,
        Err(message) => panic!("shared step failed earlier: {message}"),
    }
}

fn base() -> &'static Base {
    static BASE: OnceLock<Result<Base, String>> = OnceLock::new();
    once(&BASE, make_base)
}

fn make_base() -> Base {
    let root = project("target/diff-causes/base");
    if root.exists() {
        std::fs::remove_dir_all(&root).unwrap();
    }
    let config = root.join("config");
    std::fs::create_dir_all(&config).unwrap();

    // Take options and pulse from the project, DHLx1 and the kit tt corner alone
    for name in ["options.toml", "pulse.toml"] {
        std::fs::copy(project("config").join(name), config.join(name)).unwrap();
    }
    write(&config.join("cells.toml"), "cells = [\"DHLx1\"]\n");
    write(&config.join("corners.toml"), KIT_TT);

    // Run warm from the committed baseline, whose DHLx1 rows it must repeat, then baseline the run
    let run_out = root.join("qcrit");
    let ran = run(&main_binary(), "base", &config, "tt", &run_out, &project("baseline"), None);
    ran.expect_code("base", 0);
    assert_eq!(ran.moved(), Some(0), "base: moved against the committed baseline");
    let dir = root.join("baseline");
    let (from, to) = (text(&run_out), text(&dir));
    let made = moat_watch(&main_binary(), "base", &["baseline", "--from", &from, "--to", &to]);
    made.expect_code("base", 0);
    assert_eq!(qcrit_by_entry(&dir.join("qcrit.csv")).len(), ENTRIES, "base entries");
    for (entry, qcrit) in qcrit_by_entry(&dir.join("qcrit.csv")) {
        eprintln!("base: {entry}: {qcrit:.5} fC");
    }
    Base { config, run: run_out, dir }
}

// Patched builds

/// Make `to` hold the files of `from`, rewriting only those whose bytes differ, so that a
/// repeat build keeps cargo's fingerprints and does not compile the crate again.
fn mirror(from: &Path, to: &Path) {
    if from.is_file() {
        let bytes = std::fs::read(from).unwrap();
        if std::fs::read(to).ok().as_deref() != Some(&bytes[..]) {
            std::fs::write(to, bytes).unwrap();
        }
        return;
    }
    std::fs::create_dir_all(to).unwrap();
    let names = |dir: &Path| -> Vec<std::ffi::OsString> {
        std::fs::read_dir(dir).unwrap().map(|e| e.unwrap().file_name()).collect()
    };
    for name in names(to).into_iter().filter(|n| !from.join(n).exists()) {
        let gone = to.join(name);
        let removed = if gone.is_dir() { std::fs::remove_dir_all(&gone) } else { std::fs::remove_file(&gone) };
        removed.unwrap_or_else(|e| panic!("{}: cannot remove: {e}", gone.display()));
    }
    for name in names(from) {
        mirror(&from.join(&name), &to.join(&name));
    }
}

/// Copy the compiled crates of the test's own build into a fresh target folder, leaving out
/// moat-watch's own files, so that a patched build compiles moat-watch alone.
///
/// The files are copied with their modification times, never linked: a crate that cargo did
/// build again would otherwise be written into the test's own target folder.
fn seed_target(target: &Path) {
    let release = target.join("release");
    if release.join("deps").exists() {
        return;
    }
    let own = Path::new(env!("CARGO_BIN_EXE_moat-watch")).parent().expect("the program lies in a profile folder").to_path_buf();
    let ours = |name: &str| name.starts_with("moat-watch") || name.starts_with("moat_watch") || name.starts_with("libmoat_watch");
    let mut copied = 0;
    for folder in ["deps", "build", ".fingerprint"] {
        let from = own.join(folder);
        let entries = std::fs::read_dir(&from).unwrap_or_else(|e| panic!("{}: cannot list: {e}", from.display()));
        for entry in entries {
            let entry = entry.unwrap();
            let name = entry.file_name().to_string_lossy().into_owned();
            if !ours(&name) {
                copy_tree(&entry.path(), &release.join(folder).join(&name));
                copied += 1;
            }
        }
    }
    eprintln!("patched: seeded {} with {copied} compiled files and folders of {}", release.display(), own.display());
}

fn copy_tree(from: &Path, to: &Path) {
    if from.is_dir() {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            copy_tree(&entry.path(), &to.join(entry.file_name()));
        }
    } else {
        std::fs::create_dir_all(to.parent().unwrap()).unwrap();
        std::fs::copy(from, to).unwrap_or_else(|e| panic!("{}: cannot copy: {e}", from.display()));
        // Keep the modification time: cargo compares those of a crate and its dependencies
        let modified = std::fs::metadata(from).and_then(|m| m.modified()).unwrap();
        std::fs::File::options().write(true).open(to).and_then(|f| f.set_modified(modified)).unwrap();
    }
}

/// Build the program with tests/cases/diff/template_NAME.patch applied, as target/patched-bin/moat-watch-NAME.
///
/// Both patches build one after the other in one source copy and one target folder, seeded
/// with the crates that the test's own build compiled, so only moat-watch itself compiles.
fn build_patched(name: &str) -> PathBuf {
    static BUILDING: Mutex<()> = Mutex::new(());
    let _one_at_a_time = BUILDING.lock().unwrap_or_else(|e| e.into_inner());
    let label = format!("patched {name}");
    let source = project("target/patched-source");
    let target = project("target/patched");

    // Patch a scratch copy of the templates
    let scratch = tempfile::tempdir().unwrap();
    mirror(&project("decks"), &scratch.path().join("decks"));
    let patch = project(&format!("tests/cases/diff/template_{name}.patch"));
    eprintln!("{label}: $ patch -p1 -i {}", patch.display());
    let patched = Command::new("patch")
        .args(["-p1", "--batch", "--forward", "-i", &text(&patch)])
        .current_dir(scratch.path())
        .output()
        .expect("patch runs");
    let said = String::from_utf8_lossy(&patched.stdout).into_owned() + &String::from_utf8_lossy(&patched.stderr);
    assert!(patched.status.success(), "{label}: patch failed:\n{said}");

    // Mirror the sources with the patched templates
    mirror(&project("src"), &source.join("src"));
    mirror(&scratch.path().join("decks"), &source.join("decks"));
    for file in ["build.rs", "Cargo.toml", "Cargo.lock"] {
        mirror(&project(file), &source.join(file));
    }

    // Build on two jobs in a slot of its own. moat-watch alone is compiled unoptimised, in a third
    // of the time: its runs spend their time in ngspice, and the other release settings stay, so
    // overflow checks and debug assertions are off as in the program under test.
    seed_target(&target);
    let cargo = std::env::var_os("CARGO").unwrap_or_else(|| "cargo".into());
    let args = ["build", "--release", "--locked", "--offline", "--jobs", "2", "--config", "profile.release.package.moat-watch.opt-level=0"];
    eprintln!("{label}: $ CARGO_TARGET_DIR={} cargo {}", target.display(), args.join(" "));
    let slot = Slot::take();
    let started = Instant::now();
    let built = Command::new(cargo)
        .args(args)
        .current_dir(&source)
        .env("CARGO_TARGET_DIR", &target)
        .output()
        .expect("cargo runs");
    drop(slot);
    let said = String::from_utf8_lossy(&built.stderr);
    assert!(built.status.success(), "{label}: build failed:\n{said}");
    eprintln!("{label}: built in {:.1} s", started.elapsed().as_secs_f64());

    // Keep the binary apart from the next build
    let kept = project(&format!("target/patched-bin/moat-watch-{name}"));
    std::fs::create_dir_all(kept.parent().unwrap()).unwrap();
    std::fs::copy(target.join("release/moat-watch"), &kept).unwrap_or_else(|e| panic!("{label}: cannot keep the binary: {e}"));
    kept
}

fn comment_build() -> &'static PathBuf {
    static BUILD: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    once(&BUILD, || build_patched("comment"))
}

fn load_build() -> &'static PathBuf {
    static BUILD: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    once(&BUILD, || build_patched("load"))
}

// Checks

/// Check that rows moved and that each names the expected cause.
fn expect_moved(label: &str, ran: &Ran, report: &Report, cause: &str) {
    ran.expect_code(label, 3);
    assert!(ran.moved().unwrap_or(0) > 0, "{label}: moved = {:?}", ran.moved());
    assert!(!report.moved.is_empty(), "{label}: no moved rows in diff.txt");
    for row in &report.moved {
        eprintln!(
            "{label}: moved {}: {:.5} -> {:.5}, {:+.2} % (limit {:.2} %), {}",
            row.entry, row.old, row.new, row.shift_pct, row.limit_pct, row.cause
        );
    }
    let wrong: Vec<String> =
        report.moved.iter().filter(|r| r.cause != cause).map(|r| format!("{}: {}", r.entry, r.cause)).collect();
    assert!(wrong.is_empty(), "{label}: rows not named {cause}: {wrong:?}");
}

/// Run a corner of its own name and diff it against the base's tt.
fn run_and_pair(label: &str, config: &Path, corner: &str, dir: &Path, base: &Base) -> (Ran, Report) {
    let out = dir.join("qcrit");
    run(&main_binary(), label, config, corner, &out, &base.dir, None).expect_code(label, 0);
    print_shifts(label, &out.join("table.csv"), &base.dir.join("qcrit.csv"));
    let file = dir.join("diff.txt");
    let pair = format!("{corner}=tt");
    let ran = diff(&main_binary(), label, &out.join("table.csv"), &base.dir, Some(&pair), config, &file);
    let report = read_report(label, &file);
    (ran, report)
}

fn elapsed(label: &str, started: Instant) {
    eprintln!("{label}: done in {:.1} s", started.elapsed().as_secs_f64());
}

// Cases

#[test]
fn model_card_edit_names_model() {
    let label = "model";
    let base = base();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();

    // Raise dvtshift of pmos_rvt by 50 mV in a card copy
    let card = dir.path().join("tt_dvt.pm");
    shifted_card(&card);
    let corners = KIT_TT.to_string() + &corner_entry("tt_dvt", &text(&card), 0.70, 25.0);
    let config = config_copy(dir.path(), &corners);
    let (ran, report) = run_and_pair(label, &config, "tt_dvt", dir.path(), base);
    expect_moved(label, &ran, &report, "model");
    elapsed(label, started);
}

#[test]
fn option_set_change_names_option_or_stays_stale() {
    let label = "option";
    let base = base();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();
    let config = config_copy(dir.path(), KIT_TT);

    let mut misses = Vec::new();
    for (name, key, value) in [("reltol", "reltol", "1e-3"), ("maxstep", "maxstep_ps", "2.0")] {
        let step = format!("{label} {key}={value}");

        // Write the option set with one value changed
        let options = dir.path().join(format!("options_{name}.toml"));
        std::fs::copy(config.join("options.toml"), &options).unwrap();
        set_value(&options, key, value);

        // Run at tt against the base
        let out = dir.path().join(format!("qcrit_{name}"));
        let ran = run(&main_binary(), &step, &config, "tt", &out, &base.dir, Some(&options));
        print_shifts(&step, &out.join("table.csv"), &base.dir.join("qcrit.csv"));
        let report = read_report(&step, &out.join("diff.txt"));
        if report.moved.is_empty() {
            eprintln!("{step}: nothing moved; stale options on {:?} rows", report.stale.get("options"));
            if ran.code != Some(0) || report.stale.get("options") != Some(&ENTRIES) {
                misses.push(format!("{step}: exit {:?}, stale {:?}", ran.code, report.stale));
            }
        } else {
            eprintln!("{step}: {} rows moved", report.moved.len());
            let wrong: Vec<&MovedRow> = report.moved.iter().filter(|r| r.cause != "option").collect();
            if ran.code != Some(3) || !wrong.is_empty() {
                misses.push(format!("{step}: exit {:?}, rows not named option {wrong:?}", ran.code));
            }
        }
    }
    assert!(misses.is_empty(), "{misses:#?}");
    elapsed(label, started);
}

#[test]
fn pulse_change_names_pulse() {
    let label = "pulse";
    let base = base();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();

    // Double tau_fall
    let config = config_copy(dir.path(), KIT_TT);
    set_value(&config.join("pulse.toml"), "tau_fall_ps", "40.0");

    // Run at tt against the base
    let out = dir.path().join("qcrit");
    let ran = run(&main_binary(), label, &config, "tt", &out, &base.dir, None);
    print_shifts(label, &out.join("table.csv"), &base.dir.join("qcrit.csv"));
    let report = read_report(label, &out.join("diff.txt"));
    expect_moved(label, &ran, &report, "pulse");
    elapsed(label, started);
}

#[test]
fn supply_change_names_corner() {
    let label = "corner";
    let base = base();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();

    // Take the kit tt card at 0.65 V
    let corners = KIT_TT.to_string() + &corner_entry("tt_lowv", "tt", 0.65, 25.0);
    let config = config_copy(dir.path(), &corners);
    let (ran, report) = run_and_pair(label, &config, "tt_lowv", dir.path(), base);
    expect_moved(label, &ran, &report, "corner");
    elapsed(label, started);
}

#[test]
fn template_comment_leaves_bench_sha_stale() {
    let label = "bench comment";
    let base = base();
    let program = comment_build();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();
    let config = config_copy(dir.path(), KIT_TT);

    // Run the comment-patched program at tt against the base
    let out = dir.path().join("qcrit");
    let ran = run(program, label, &config, "tt", &out, &base.dir, None);
    print_shifts(label, &out.join("table.csv"), &base.dir.join("qcrit.csv"));
    let report = read_report(label, &out.join("diff.txt"));
    ran.expect_code(label, 0);
    assert_eq!(ran.moved(), Some(0), "{label}: moved");
    assert!(report.moved.is_empty(), "{label}: {:?}", report.moved);
    assert_eq!(report.stale.get("bench_sha"), Some(&ENTRIES), "{label}: stale {:?}", report.stale);
    elapsed(label, started);
}

#[test]
fn template_load_names_bench() {
    let label = "bench load";
    let base = base();
    let program = load_build();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();
    let config = config_copy(dir.path(), KIT_TT);

    // Run the load-patched program at tt against the base
    let out = dir.path().join("qcrit");
    let ran = run(program, label, &config, "tt", &out, &base.dir, None);
    print_shifts(label, &out.join("table.csv"), &base.dir.join("qcrit.csv"));

    // Check that each playback deck loads the node it strikes
    let decks: Vec<PathBuf> =
        std::fs::read_dir(out.join("decks/tt")).unwrap().map(|e| e.unwrap().path()).collect();
    assert_eq!(decks.len(), ENTRIES, "{label}: playback decks");
    for deck in &decks {
        let body = read(deck);
        let struck = body.lines().find_map(|l| l.strip_prefix("Istrike ")).map(|l| {
            let words: Vec<&str> = l.split_whitespace().collect();
            if words[0] == "strike_ret" { words[1] } else { words[0] }.to_string()
        });
        let loads: Vec<&str> = body.lines().filter(|l| l.starts_with("Cload ")).collect();
        eprintln!("{label}: {}: struck {struck:?}, {loads:?}", deck.file_name().unwrap().to_string_lossy());
        let expected = format!("Cload {} 0 0.5f", struck.expect("an Istrike line"));
        assert_eq!(loads, [expected.as_str()], "{label}: {}", deck.display());
    }

    let report = read_report(label, &out.join("diff.txt"));
    expect_moved(label, &ran, &report, "bench");
    elapsed(label, started);
}

#[test]
fn pulse_and_supply_together_are_undetermined() {
    let label = "two changes";
    let base = base();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();

    // Double tau_fall and take 0.65 V in one corner
    let corners = KIT_TT.to_string() + &corner_entry("tt_lowv", "tt", 0.65, 25.0);
    let config = config_copy(dir.path(), &corners);
    set_value(&config.join("pulse.toml"), "tau_fall_ps", "40.0");
    let (ran, report) = run_and_pair(label, &config, "tt_lowv", dir.path(), base);
    expect_moved(label, &ran, &report, "undetermined: corner, pulse");

    // Check that both candidates of every moved row were rerun to a value
    for row in &report.moved {
        let trials = report.candidates.get(&row.entry);
        let trials = trials.unwrap_or_else(|| panic!("{label}: no candidates for {}", row.entry));
        let causes: Vec<&str> = trials.iter().map(|(c, _)| c.as_str()).collect();
        assert_eq!(causes, ["corner", "pulse"], "{label}: {}", row.entry);
        for (cause, what) in trials {
            let value = what.split_whitespace().next().and_then(|w| w.parse::<f64>().ok());
            assert!(value.is_some(), "{label}: {} {cause}: no rerun value: {what}", row.entry);
        }
    }
    elapsed(label, started);
}

#[test]
fn edited_baseline_value_is_unexplained() {
    let label = "unexplained";
    let base = base();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();

    // Scale the largest entry by 1.3 in a copy of the baseline, keeping the least value
    let edited = dir.path().join("baseline");
    std::fs::create_dir_all(&edited).unwrap();
    std::fs::copy(base.dir.join("least.csv"), edited.join("least.csv")).unwrap();
    let (target, _) = qcrit_by_entry(&base.dir.join("qcrit.csv"))
        .into_iter()
        .max_by(|a, b| a.1.total_cmp(&b.1))
        .unwrap();
    let body = read(&base.dir.join("qcrit.csv"));
    let mut lines = body.lines();
    let note = lines.next().unwrap();
    let header = lines.next().unwrap();
    let columns: Vec<&str> = header.split(',').collect();
    let scaled: Vec<usize> =
        ["qcrit_fC", "lo_fC", "hi_fC"].iter().map(|c| columns.iter().position(|h| h == c).unwrap()).collect();
    let mut rows = Vec::new();
    let mut edits = 0;
    for line in lines {
        let mut fields: Vec<String> = line.split(',').map(str::to_string).collect();
        let at = |name: &str| &fields[columns.iter().position(|h| *h == name).unwrap()];
        let entry = format!("{} {} {} {} held {} clock {}", at("cell"), at("flavour"), at("latch"), at("node"), at("held"), at("clock"));
        if entry == target {
            for &k in &scaled {
                fields[k] = format!("{}", fields[k].parse::<f64>().unwrap() * 1.3);
            }
            edits += 1;
        }
        rows.push(fields.join(","));
    }
    assert_eq!(edits, 1, "{label}: edited rows");
    assert!(note.starts_with('#') && note.ends_with(&format!(", {} rows", rows.len())), "{label}: {note}");
    write(&edited.join("qcrit.csv"), &format!("{note}\n{header}\n{}\n", rows.join("\n")));
    eprintln!("{label}: scaled {target} by 1.3 on the old side");

    // Diff the base run against the edited copy
    let file = dir.path().join("diff.txt");
    let ran = diff(&main_binary(), label, &base.run.join("table.csv"), &edited, None, &base.config, &file);
    let report = read_report(label, &file);
    expect_moved(label, &ran, &report, "unexplained");
    assert_eq!(report.moved.len(), 1, "{label}: moved rows");
    assert_eq!(report.moved[0].entry, format!("{target} tt fresh"), "{label}: moved entry");
    elapsed(label, started);
}

/// Make a folder whose asap7 entry links to the kit, to stand for the kit under another root.
fn kit_link(folder: &Path) -> PathBuf {
    let pdk = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is set"));
    std::fs::create_dir_all(folder).unwrap();
    std::os::unix::fs::symlink(pdk.join("asap7"), folder.join("asap7")).unwrap();
    folder.to_path_buf()
}

#[test]
fn card_edit_with_template_edit_restores_the_card() {
    let label = "card and template";
    let base = base();
    let program = comment_build();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();

    // Run the kit corner tt under one kit root, warm from the base, and a copy of its card with the
    // dvtshift edit on the comment-patched program
    let first_root = kit_link(&dir.path().join("kit_a"));
    let new_card = dir.path().join("new.pm");
    shifted_card(&new_card);
    let corners = KIT_TT.to_string() + &corner_entry("tt_new", &text(&new_card), 0.70, 25.0);
    let config = config_copy(dir.path(), &corners);
    let empty = dir.path().join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    let (out_a, out_b) = (dir.path().join("qcrit_a"), dir.path().join("qcrit_b"));
    let root = Some(first_root.as_path());
    run_under(&main_binary(), label, (&config, "tt"), &out_a, &base.dir, None, root).expect_code(label, 0);
    run_under(program, label, (&config, "tt_new"), &out_b, &empty, None, root).expect_code(label, 0);
    print_shifts(label, &out_b.join("table.csv"), &out_a.join("table.csv"));
    let (new_table, old_table) = (out_b.join("table.csv"), out_a.join("table.csv"));
    assert!(read(&old_table).contains(",$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm,"), "{label}: the kit card is recorded under $PDK_ROOT");

    // Move the kit to another root: restoring the recorded kit card must still bring the rows back
    std::fs::remove_dir_all(&first_root).unwrap();
    let second_root = kit_link(&dir.path().join("kit_b"));
    let file = dir.path().join("diff.txt");
    let tables = (new_table.as_path(), old_table.as_path());
    let ran = diff_under(program, label, tables, Some("tt_new=tt"), &config, &file, Some(&second_root));
    let report = read_report(label, &file);
    expect_moved(label, &ran, &report, "model");

    // Diff under a root without the kit: neither candidate can be restored
    let step = format!("{label}, kit gone");
    let bare = dir.path().join("kit_none");
    std::fs::create_dir_all(&bare).unwrap();
    let file = dir.path().join("diff_gone.txt");
    let ran = diff_under(program, &step, tables, Some("tt_new=tt"), &config, &file, Some(&bare));
    let report = read_report(&step, &file);
    expect_moved(&step, &ran, &report, "undetermined: model, bench");
    for row in &report.moved {
        let trials = report.candidates.get(&row.entry);
        let trials = trials.unwrap_or_else(|| panic!("{step}: no candidates for {}", row.entry));
        assert!(trials.iter().all(|(_, what)| what.contains("cannot be restored")), "{step}: {trials:?}");
    }
    elapsed(label, started);
}

#[test]
fn ageing_change_with_template_comment_restores_the_age() {
    let label = "age and template";
    let base = base();
    let program = comment_build();
    let started = Instant::now();
    let dir = tempfile::tempdir().unwrap();

    // Age the base configuration, the second time with twice the NBTI prefactor A
    let (config_a, config_b) = (config_copy(&dir.path().join("a"), KIT_TT), config_copy(&dir.path().join("b"), KIT_TT));
    for config in [&config_a, &config_b] {
        std::fs::copy(project("config/ageing.toml"), config.join("ageing.toml")).unwrap();
    }
    set_value(&config_b.join("ageing.toml"), "a", "2.2e21");

    // Run both warm from the base, which has no aged rows, so each aged search starts from its fresh
    // Qcrit; the fresh decks are the base run's and come from the cache. The second runs on the
    // comment-patched program.
    let (out_a, out_b) = (dir.path().join("qcrit_a"), dir.path().join("qcrit_b"));
    run(&main_binary(), label, &config_a, "tt", &out_a, &base.dir, None).expect_code(label, 0);
    run(program, label, &config_b, "tt", &out_b, &base.dir, None).expect_code(label, 0);
    print_shifts(label, &out_b.join("table.csv"), &out_a.join("table.csv"));

    // The bench can't be restored; restoring the age brings the aged entries back
    let file = dir.path().join("diff.txt");
    let ran = diff(program, label, &out_b.join("table.csv"), &out_a.join("table.csv"), None, &config_b, &file);
    let report = read_report(label, &file);
    expect_moved(label, &ran, &report, "age");
    assert!(report.moved.iter().all(|r| r.entry.ends_with(" 10y")), "{label}: only aged rows move: {:?}", report.moved);
    let stale = report.stale.get("bench_sha").copied().unwrap_or(0);
    assert!(stale >= ENTRIES, "{label}: the fresh rows differ in the program alone ({stale} stale)");
    elapsed(label, started);
}
