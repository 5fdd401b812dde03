//! Baseline, corner list and diff on the command line

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn moat_watch(args: &[&str]) -> Output {
    eprintln!("moat-watch {}", args.join(" "));
    Command::new(env!("CARGO_BIN_EXE_moat-watch")).args(args).current_dir(project(".")).output().unwrap()
}

/// A result cache of the test's own, so that no test writes into the project's build/cache.
fn cache_in(dir: &Path) -> String {
    dir.join("cache").display().to_string()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Copy the committed baseline into a folder of its own.
fn baseline_copy(dir: &Path) -> PathBuf {
    let copy = dir.join("baseline");
    std::fs::create_dir_all(&copy).unwrap();
    for name in ["qcrit.csv", "least.csv"] {
        std::fs::copy(project("baseline").join(name), copy.join(name)).unwrap();
    }
    copy
}

/// Make a config folder with the project's files and the given corner list.
fn config_with_corners(dir: &Path, corners: &str) -> PathBuf {
    let config = dir.join("config");
    std::fs::create_dir_all(&config).unwrap();
    for name in ["cells.toml", "options.toml", "pulse.toml"] {
        std::fs::copy(project("config").join(name), config.join(name)).unwrap();
    }
    std::fs::write(config.join("corners.toml"), corners).unwrap();
    config
}

/// Rows of a written table, leaving out those of one cell and flavour in the plain view at one corner and age.
fn lines_without<'a>(text: &'a str, (cell, flavour): (&str, &str), corner: &str, age: &str) -> Vec<&'a str> {
    let mut lines = text.lines().skip(1);
    let header: Vec<&str> = lines.next().unwrap().split(',').collect();
    let at = |name: &str| header.iter().position(|h| *h == name).unwrap();
    let (c, f, v, k, a) = (at("cell"), at("flavour"), at("view"), at("corner"), at("age"));
    lines
        .filter(|l| {
            let fields: Vec<&str> = l.split(',').collect();
            !(fields[c] == cell && fields[f] == flavour && fields[v] == "plain" && fields[k] == corner && fields[a] == age)
        })
        .collect()
}

#[test]
fn a_partial_run_keeps_every_other_row_of_the_committed_baseline() {
    let dir = tempfile::tempdir().unwrap();
    let base = baseline_copy(dir.path());
    let out = dir.path().join("qcrit");
    let (b, o, cache) = (base.to_str().unwrap(), out.to_str().unwrap(), common::shared_cache().display().to_string());
    // Run the fresh entries alone: the aged rows of the same cell and corner must stay too
    let args = ["run", "--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--ages", "fresh", "--jobs", "2", "--baseline", b, "--out", o];
    let run = moat_watch(&[&args[..], &["--cache", &cache]].concat());
    assert_eq!(run.status.code(), Some(0), "{}", text(&run.stderr));
    assert!(text(&run.stdout).contains("moved = 0"), "{}", text(&run.stdout));

    let update = moat_watch(&["baseline", "--from", o, "--to", b]);
    let said = text(&update.stderr);
    eprint!("{said}");
    assert!(update.status.success(), "{said}");
    assert!(said.contains("replaced DHLx1 R tt fresh: 4 rows by 4") && !said.contains("replaced DHLx1 R tt 10y"), "{said}");
    assert!(said.contains("kept 4460 rows"), "{said}");

    // Every other row and least value stays as committed
    for name in ["qcrit.csv", "least.csv"] {
        let committed = std::fs::read_to_string(project("baseline").join(name)).unwrap();
        let updated = std::fs::read_to_string(base.join(name)).unwrap();
        assert_eq!(committed.lines().count(), updated.lines().count(), "{name}");
        let (kept, now) = (lines_without(&committed, ("DHLx1", "R"), "tt", "fresh"), lines_without(&updated, ("DHLx1", "R"), "tt", "fresh"));
        assert_eq!(kept.len() + if name == "qcrit.csv" { 4 } else { 1 }, committed.lines().count() - 2, "{name}");
        assert_eq!(kept, now, "{name}");
        assert!(updated.starts_with("# written by moat-watch baseline from the run `moat-watch run --cells DHLx1"), "{updated}");
    }
}

#[test]
fn a_bad_baseline_stops_the_diff_and_the_run_naming_file_and_line() {
    let committed = std::fs::read_to_string(project("baseline/qcrit.csv")).unwrap();
    let lines: Vec<&str> = committed.lines().collect();
    let garbled = {
        let mut l: Vec<String> = lines.iter().map(|s| s.to_string()).collect();
        l[5] = l[5].replacen(",fresh,", ",fresh,x", 1).replacen(",0.", ",O.", 1);
        l.join("\n") + "\n"
    };
    let cases = [
        ("garbled", garbled, "qcrit.csv:6:"),
        ("truncated", committed[..committed.len() / 2].to_string(), "the last line has no line end"),
        ("cut at a line end", lines[..20].join("\n") + "\n", "qcrit.csv:1: the first line counts 4464 rows, the file holds 18"),
        ("empty", String::new(), "qcrit.csv:1: the file is empty"),
    ];
    for (what, body, words) in cases {
        eprintln!("{what} baseline");
        let dir = tempfile::tempdir().unwrap();
        let base = baseline_copy(dir.path());
        std::fs::write(base.join("qcrit.csv"), body).unwrap();
        let report = dir.path().join("diff.txt");

        let cache = cache_in(dir.path());
        let diff = moat_watch(&["diff", "baseline", base.to_str().unwrap(), "--out", report.to_str().unwrap(), "--cache", &cache]);
        let stderr = text(&diff.stderr);
        assert_eq!(diff.status.code(), Some(2), "{what}: {stderr}");
        assert!(stderr.contains(&base.join("qcrit.csv").display().to_string()) && stderr.contains(words), "{what}: {stderr}");
        assert!(!report.exists(), "{what}: a diff was written");

        let out = dir.path().join("qcrit");
        let args = ["run", "--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--baseline", base.to_str().unwrap(), "--out", out.to_str().unwrap(), "--cache", &cache];
        let run = moat_watch(&args);
        let stderr = text(&run.stderr);
        assert_eq!(run.status.code(), Some(2), "{what}: {stderr}");
        assert!(stderr.contains(words), "{what}: {stderr}");
        assert!(!out.exists(), "{what}: the run wrote its output");
    }
}

#[test]
fn a_baseline_in_another_unit_stops_the_run_before_any_simulation() {
    let dir = tempfile::tempdir().unwrap();
    let base = baseline_copy(dir.path());
    for name in ["qcrit.csv", "least.csv"] {
        let body = std::fs::read_to_string(base.join(name)).unwrap();
        std::fs::write(base.join(name), body.replace("qcrit_fC", "qcrit_pC").replace("lo_fC,hi_fC", "lo_pC,hi_pC")).unwrap();
    }
    let out = dir.path().join("qcrit");
    let cache = cache_in(dir.path());
    let run = moat_watch(&["run", "--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--baseline", base.to_str().unwrap(), "--out", out.to_str().unwrap(), "--cache", &cache]);
    let stderr = text(&run.stderr);
    assert_eq!(run.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("the baseline is in pC, the run in fC"), "{stderr}");
    assert!(!out.exists() && !dir.path().join("runs").exists() && !dir.path().join("cache").exists(), "something was written");
}

#[test]
fn the_committed_baseline_diffs_clean_against_itself() {
    let dir = tempfile::tempdir().unwrap();
    let report = dir.path().join("diff.txt");
    let cache = cache_in(dir.path());
    let diff = moat_watch(&["diff", "baseline", "baseline", "--out", report.to_str().unwrap(), "--cache", &cache]);
    assert_eq!(diff.status.code(), Some(0), "{}", text(&diff.stderr));
    assert_eq!(text(&diff.stdout), "moved = 0\ndigits_changed = 0\n");
    let written = std::fs::read_to_string(&report).unwrap();
    assert!(written.contains("compared 4464 entries and 630 least values"), "{written}");
}

#[test]
fn a_reserved_corner_name_with_other_values_stops_the_run() {
    let cases = [
        ("[[corner]]\nname = \"tt\"\n\n[[corner]]\nname = \"ss\"\ncard = \"ss\"\nsupply = 0.70\ntemp = 100\n", "corners.toml:7:"),
        ("[[corner]]\nname = \"ff\"\ntemp = 25\n", "corners.toml:3:"),
        ("[[corner]]\nname = \"hot\"\ncard = \"/nokit/7nm_TT.pm\"\nsupply = 0.70\ntemp = 150\n", "corners.toml:3:"),
        ("[[corner]]\nname = \"low\"\ncard = \"tt\"\nsupply = -0.6\ntemp = 25\n", "corners.toml:4:"),
    ];
    for (list, place) in cases {
        let dir = tempfile::tempdir().unwrap();
        let config = config_with_corners(dir.path(), list);
        let out = dir.path().join("qcrit");
        let cache = cache_in(dir.path());
        let run = moat_watch(&["run", "--config", config.to_str().unwrap(), "--cells", "DHLx1", "--flavours", "R", "--out", out.to_str().unwrap(), "--cache", &cache]);
        let stderr = text(&run.stderr);
        eprint!("{stderr}");
        assert_eq!(run.status.code(), Some(2), "{stderr}");
        assert!(stderr.contains(place), "{place}: {stderr}");
        assert!(!out.exists() && !dir.path().join("runs").exists() && !dir.path().join("cache").exists(), "something was written");
    }
}

#[test]
fn an_extrapolated_corner_runs_and_is_marked() {
    let dir = tempfile::tempdir().unwrap();
    let list = "[[corner]]\nname = \"tt\"\n\n[[corner]]\nname = \"hot\"\ncard = \"tt\"\nsupply = 0.70\ntemp = 150\n";
    let config = config_with_corners(dir.path(), list);
    let out = dir.path().join("qcrit");
    let (c, o) = (config.to_str().unwrap(), out.to_str().unwrap());
    let cache = common::shared_cache().display().to_string();
    let run = moat_watch(&["run", "--config", c, "--cells", "DHLx1", "--flavours", "R", "--corners", "tt,hot", "--jobs", "2", "--out", o, "--cache", &cache]);
    let stderr = text(&run.stderr);
    assert_eq!(run.status.code(), Some(0), "{stderr}");
    assert!(stderr.contains("corner hot at 150 C lies outside -40 to 125 C"), "{stderr}");
    assert!(stderr.contains("DHLx1 R hot fresh"), "the hot rows are listed as having no baseline: {stderr}");

    // Report each entry at 150 C beside tt
    let table = std::fs::read_to_string(out.join("table.csv")).unwrap();
    let rows: Vec<Vec<&str>> = table.lines().skip(1).map(|l| l.split(',').collect()).collect();
    let header: Vec<&str> = table.lines().next().unwrap().split(',').collect();
    let column = |name: &str| header.iter().position(|h| *h == name).unwrap();
    let (corner, extrapolated, qcrit) = (column("corner"), column("extrapolated"), column("qcrit_fC"));
    let (latch, node, held) = (column("latch"), column("node"), column("held"));
    let mut pairs = 0;
    for hot in rows.iter().filter(|r| r[corner] == "hot") {
        assert_eq!(hot[extrapolated], "true", "hot rows are extrapolated");
        let tt = rows.iter().find(|r| r[corner] == "tt" && r[1..corner] == hot[1..corner]).unwrap();
        assert_eq!(tt[extrapolated], "false");
        let (q_hot, q_tt): (f64, f64) = (hot[qcrit].parse().unwrap(), tt[qcrit].parse().unwrap());
        eprintln!("DHLx1 {} {} held {}: tt {q_tt:.5} fC, hot (150 C) {q_hot:.5} fC, {:+.2}%", hot[latch], hot[node], hot[held], 100.0 * (q_hot - q_tt) / q_tt);
        pairs += 1;
    }
    assert_eq!(pairs, 4);

    // Diff the hot corner with tt: every shift is a corner change, marked extrapolated
    let report = dir.path().join("diff.txt");
    let diff = moat_watch(&["diff", o, "baseline", "--pair", "hot=tt", "--out", report.to_str().unwrap(), "--cache", &cache]);
    let written = std::fs::read_to_string(&report).unwrap();
    eprint!("{written}");
    assert!(written.contains("corner hot is extrapolated: 150 C lies outside -40 to 125 C"), "{written}");
    let moved: Vec<&str> = written.lines().filter(|l| l.starts_with("DHLx1 ") || l.starts_with("least DHLx1 R hot")).collect();
    for line in &moved {
        assert!(line.ends_with("corner (extrapolated)"), "{line}");
    }
    assert!(!written.contains("Removed"), "only DHLx1 was run: {written}");
    let figure = format!("moved = {}\n", moved.len());
    assert!(text(&diff.stdout).starts_with(&figure), "{}", text(&diff.stdout));
    assert_eq!(diff.status.code(), Some(if moved.is_empty() { 0 } else { 3 }));
}

#[test]
fn the_committed_baseline_records_each_corners_own_files() {
    let table = std::fs::read_to_string(project("baseline/qcrit.csv")).unwrap();
    let mut lines = table.lines().skip(1);
    let header: Vec<&str> = lines.next().unwrap().split(',').collect();
    let column = |name: &str| header.iter().position(|h| *h == name).unwrap();
    let (corner, card, card_sha, osdi, osdi_sha) = (column("corner"), column("card"), column("card_sha"), column("osdi"), column("osdi_sha"));

    // Hash every recorded file once and compare it with every row that names it
    let mut hashes = std::collections::BTreeMap::new();
    let mut sha = |path: &str| -> String {
        hashes
            .entry(path.to_string())
            .or_insert_with(|| {
                let out = Command::new("sha256sum").arg(path).output().unwrap();
                text(&out.stdout).split_whitespace().next().unwrap().to_string()
            })
            .clone()
    };
    // Hash each cell's subcircuit as read from the kit netlist
    let (cell, flavour, view, netlist, netlist_sha) = (column("cell"), column("flavour"), column("view"), column("netlist"), column("netlist_sha"));
    let mut read = std::collections::BTreeMap::new();
    let mut cell_sha = |path: &str, name: &str, flavour: &str| -> String {
        read.entry((path.to_string(), format!("{name}_ASAP7_75t_{flavour}")))
            .or_insert_with_key(|(path, full)| {
                // Hash an extracted cell as the layout reader does, matched with its plain cell
                let plain_path = path.replace(".sp", ".cdl");
                let plain = moat_watch::netlist::read_subckt(Path::new(&plain_path), full).unwrap();
                match path.ends_with(".sp") {
                    true => moat_watch::layout::Layout::read(Path::new(path), &plain).unwrap().sha,
                    false => plain.sha256(),
                }
            })
            .clone()
    };
    // Read each kit path in its $PDK_ROOT form, so that the baseline holds under another kit root
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let expand = |path: &str| -> String {
        assert!(path.starts_with("$PDK_ROOT/"), "{path} is not written under $PDK_ROOT");
        path.replacen("$PDK_ROOT", &pdk, 1)
    };
    let mut cards = std::collections::BTreeMap::new();
    for line in lines {
        let row: Vec<&str> = line.split(',').collect();
        let (card_path, osdi_path, netlist_path) = (expand(row[card]), expand(row[osdi]), expand(row[netlist]));
        assert_eq!(row[card_sha], sha(&card_path), "{} {}", row[corner], row[card]);
        assert_eq!(row[osdi_sha], sha(&osdi_path), "{}", row[osdi]);
        let suffix = if row[view] == "extracted" { "sp" } else { "cdl" };
        assert!(netlist_path.ends_with(&format!("asap7sc7p5t_28_{}.{suffix}", row[flavour])), "{} {} {}: {}", row[cell], row[flavour], row[view], row[netlist]);
        assert_eq!(row[netlist_sha], cell_sha(&netlist_path, row[cell], row[flavour]), "{} {} {}", row[cell], row[flavour], row[netlist]);
        cards.insert(row[corner].to_string(), row[card_sha].to_string());
    }
    eprintln!("card hashes by corner: {cards:?}");
    let distinct: std::collections::BTreeSet<&String> = cards.values().collect();
    assert_eq!((cards.len(), distinct.len()), (3, 3), "each corner records its own card");
}
