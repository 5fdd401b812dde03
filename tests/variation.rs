//! Threshold variation on real decks and ngspice runs

mod common;

use moat_watch::deck::Deck;
use moat_watch::engine::Engine;
use moat_watch::pool::Pool;
use moat_watch::search::Polarity;
use moat_watch::setup::{Selection, Setup};
use moat_watch::spread::{cell_sigmas, sample_of};
use moat_watch::variation::{draw, read_variation};
use serde::Serialize;
use std::path::{Path, PathBuf};
use std::process::Command;

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn setup(corner: &str) -> Setup {
    Setup::for_run(&project("config"), None, &Selection { views: Vec::new(), cells: vec!["DHLx1".into()], flavours: vec!["R".into()], corners: vec![corner.to_string()], ages: vec!["fresh".into()] }).unwrap()
}

#[derive(Serialize)]
struct Device {
    model: &'static str,
    gate: f64,
    drain: f64,
    source: &'static str,
    delvtrand: f64,
}

#[test]
fn positive_delvtrand_raises_the_on_current_of_both_channels() {
    let setup = setup("tt");
    let corner = &setup.corners[0];
    let vdd = corner.vdd;
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 1, &setup.osdi, 1).unwrap();

    // Full gate drive on two fins: NMOS from the drain at VDD to ground, PMOS from VDD to a grounded drain
    let devices = [
        Device { model: "nmos_rvt", gate: vdd, drain: vdd, source: "0", delvtrand: 0.0 },
        Device { model: "nmos_rvt", gate: vdd, drain: vdd, source: "0", delvtrand: 0.05 },
        Device { model: "pmos_rvt", gate: 0.0, drain: 0.0, source: "vdd", delvtrand: 0.0 },
        Device { model: "pmos_rvt", gate: 0.0, drain: 0.0, source: "vdd", delvtrand: 0.05 },
    ];
    let template = std::fs::read_to_string(project("tests/cases/decks/channel.sp.j2")).unwrap();
    let mut env = minijinja::Environment::new();
    env.add_template("channel", &template).unwrap();
    let text = env
        .get_template("channel")
        .unwrap()
        .render(minijinja::context! {
            card => corner.card.display().to_string(),
            options => minijinja::value::Serde(&setup.options),
            temp => corner.temp,
            vdd => vdd,
            devices => minijinja::value::Serde(&devices),
        })
        .unwrap()
        + "\n";
    let measures: Vec<String> = (0..devices.len()).map(|k| format!("i_{k}")).collect();
    let values = pool.simulate(&Deck::new("channel", text, measures.clone())).unwrap();
    let current: Vec<f64> = measures.iter().map(|m| values[m].abs()).collect();
    for (name, plain, shifted) in [("nmos_rvt", current[0], current[1]), ("pmos_rvt", current[2], current[3])] {
        eprintln!(
            "device: {name} at tt, two fins, |Vgs| = |Vds| = {vdd} V: {:.2} uA, with delvtrand=0.05 {:.2} uA ({:+.1}%)",
            plain * 1e6,
            shifted * 1e6,
            100.0 * (shifted - plain) / plain
        );
        assert!(plain > 1e-6, "{name} conducts: {plain} A");
        assert!(shifted > 1.05 * plain, "{name}: a positive delvtrand lowers the threshold, so the current rises");
    }
}

/// Read the delvtrand that a deck writes on one device line.
fn written_delvtrand(deck: &str, device: &str) -> f64 {
    let line = deck.lines().find(|l| l.starts_with(&format!("{device} "))).unwrap_or_else(|| panic!("no line of {device}"));
    let value = line.split_whitespace().find_map(|w| w.strip_prefix("delvtrand=")).unwrap_or_else(|| panic!("no delvtrand on {line}"));
    value.parse().unwrap()
}

#[test]
fn written_delvtrand_matches_the_hand_calculation_at_every_corner() {
    let variation = read_variation(&project("config/variation.toml")).unwrap();
    let (seed, sample) = (variation.seed, 5);

    // Fin width 2 hfin + tfin in nm, read by hand from each card: tt 2x32+6.5, ff 2x34+7, ss 2x30+6
    for (corner, fin_nm) in [("tt", 70.5), ("ff", 75.0), ("ss", 66.0)] {
        let setup = setup(corner);
        let sigmas = cell_sigmas(&setup, &variation).unwrap();
        let cell = &setup.cells[0];
        let varied = sample_of(cell, &sigmas[0][0], &variation, sample);
        let dir = tempfile::tempdir().unwrap();
        let pool = Pool::new(dir.path(), 1, &setup.osdi, 1).unwrap();
        let contexts = setup.contexts(&pool, dir.path());
        let entry = &cell.entries(&setup.pulse).unwrap()[0];
        let deck = contexts[0].render_varied(cell, entry, None, Some(&varied), "search", 0.5, Polarity::Sink, 1).unwrap();

        // One-fin and three-fin devices of each channel, l = 20 nm
        for (device, nfin, a_vt) in [
            ("NMM6", 1.0, variation.a_vt_nmos_mv_um),
            ("NMM4", 3.0, variation.a_vt_nmos_mv_um),
            ("NMM7", 1.0, variation.a_vt_pmos_mv_um),
            ("NMM1", 3.0, variation.a_vt_pmos_mv_um),
        ] {
            let area_um2 = nfin * fin_nm * 1e-3 * 20.0 * 1e-3;
            let sigma_mv = a_vt / f64::sqrt(area_um2);
            let z = draw(seed, sample, &cell.subckt.name, device);
            let expected = -sigma_mv * 1e-3 * z;
            let written = written_delvtrand(&deck.text, device);
            eprintln!(
                "{corner} {device}: {nfin} fins of {fin_nm} nm, sigma_Vth {sigma_mv:.3} mV by hand, z {z:+.4}, delvtrand {written:+.6e} V against {expected:+.6e} V"
            );
            assert!((written - expected).abs() <= 1e-3 * expected.abs(), "{corner} {device}: {written} against {expected}");
        }
    }
}

fn spread(args: &[&str], dir: &Path) -> (Option<i32>, String, String) {
    let ran = Command::new(env!("CARGO_BIN_EXE_moat-watch")).arg("spread").args(args).current_dir(project(".")).output().unwrap();
    let (stdout, stderr) = (String::from_utf8_lossy(&ran.stdout).into_owned(), String::from_utf8_lossy(&ran.stderr).into_owned());
    eprintln!("moat-watch spread {} in {}: exit {:?}\n{stdout}", args.join(" "), dir.display(), ran.status.code());
    (ran.status.code(), stdout, stderr)
}

#[test]
fn one_and_four_workers_write_the_same_spread() {
    let dir = tempfile::tempdir().unwrap();
    let cache = common::shared_cache();
    let empty = dir.path().join("no-baseline");
    let nominal = project("baseline");
    let run = |jobs: &str, out: &str| {
        let out = dir.path().join(out);
        let args = [
            "--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--ages", "fresh", "--samples", "2", "--jobs", jobs,
            "--cache", cache.to_str().unwrap(), "--out", out.to_str().unwrap(),
            "--nominal", nominal.to_str().unwrap(), "--baseline", empty.to_str().unwrap(),
        ];
        let (code, stdout, stderr) = spread(&args, dir.path());
        assert_eq!(code, Some(0), "{stderr}");
        (std::fs::read(out.join("spread.csv")).unwrap(), stdout, stderr)
    };
    let (four, _, _) = run("4", "four");
    let (one, stdout, stderr) = run("1", "one");
    assert!(four == one, "spread.csv differs between --jobs 4 and --jobs 1");

    // The second spread takes every search run from the cache and simulates only playback
    let summary = stderr.lines().find(|l| l.starts_with("moat-watch spread: simulated")).unwrap();
    eprintln!("second spread: {summary}");
    assert!(summary.starts_with("moat-watch spread: simulated 0, ") && summary.contains("playback 8,"), "{summary}");
    assert!(stdout.contains("samples = 2") && stdout.contains("unconverged = 0") && !stdout.contains("moved ="), "{stdout}");
    assert!(dir.path().join("one/plots/DHLx1_R_tt_fresh.svg").is_file());
}

/// Copy the project's configuration into a folder, with some files replaced.
fn config_with(dir: &Path, replaced: &[(&str, String)]) -> PathBuf {
    let config = dir.join("config");
    std::fs::create_dir_all(&config).unwrap();
    for name in ["cells.toml", "options.toml", "pulse.toml", "ageing.toml", "corners.toml", "variation.toml"] {
        std::fs::copy(project("config").join(name), config.join(name)).unwrap();
    }
    for (name, text) in replaced {
        std::fs::write(config.join(name), text).unwrap();
    }
    config
}

#[test]
fn an_entry_with_an_unconverged_sample_is_a_miss_and_never_averaged() {
    // A ceiling of 0.8 fC lies between the two samples of DHLx1 MH held 1 at tt (0.753 and 0.888 fC)
    let dir = tempfile::tempdir().unwrap();
    let pulse = std::fs::read_to_string(project("config/pulse.toml")).unwrap().replace("ceiling_fc = 10.0", "ceiling_fc = 0.8");
    let config = config_with(dir.path(), &[("pulse.toml", pulse)]);
    let (out, nominal, none, cache) = (dir.path().join("qcrit"), project("baseline"), dir.path().join("none"), common::shared_cache());
    let args = [
        "--config", config.to_str().unwrap(), "--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--ages", "fresh", "--samples", "2",
        "--out", out.to_str().unwrap(), "--nominal", nominal.to_str().unwrap(),
        "--baseline", none.to_str().unwrap(), "--cache", cache.to_str().unwrap(),
    ];
    let (code, stdout, stderr) = spread(&args, dir.path());
    assert_eq!(code, Some(1), "{stderr}");
    assert!(stdout.lines().any(|l| l.starts_with("unconverged = ") && l != "unconverged = 0"), "{stdout}");

    let misses = std::fs::read_to_string(out.join("spread_misses.csv")).unwrap();
    let table = std::fs::read_to_string(out.join("spread.csv")).unwrap();
    eprintln!("{misses}{table}");

    // An entry with one sample converged and one not is a miss, and has no row
    let half = misses
        .lines()
        .find(|l| l.contains(",unconverged,") && l.contains("sample 1:") && !l.contains("sample 0:"))
        .expect("an entry whose sample 0 converged and sample 1 did not");
    let key = half.split(',').take(5).collect::<Vec<_>>().join(",");
    assert!(!table.lines().any(|l| l.starts_with(&format!("entry,{key},"))), "{key} is averaged over its converged sample");
    assert!(table.lines().any(|l| l.starts_with("entry,")), "entries below the ceiling still have rows");
    assert!(!table.lines().any(|l| l.starts_with("least,")), "a cell with a miss gets no least row");
}

#[test]
fn a_card_without_hfin_stops_the_spread_naming_card_and_model() {
    let dir = tempfile::tempdir().unwrap();
    let pdk = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is set");
    let kit = std::fs::read_to_string(PathBuf::from(pdk).join("asap7/models/ngspice/7nm_TT.pm")).unwrap();

    // Drop hfin from nmos_rvt alone
    let start = kit.find(".model nmos_rvt ").unwrap();
    let at = start + kit[start..].find("hfin    = 3.2e-008").unwrap();
    let card = dir.path().join("nohfin.pm");
    std::fs::write(&card, format!("{}{}", &kit[..at], &kit[at + "hfin    = 3.2e-008".len()..])).unwrap();
    let corners = format!("[[corner]]\nname = \"tt_nohfin\"\ncard = \"{}\"\nsupply = 0.70\ntemp = 25\n", card.display());
    let config = config_with(dir.path(), &[("corners.toml", corners)]);

    let (out, nominal, cache) = (dir.path().join("qcrit"), project("baseline"), dir.path().join("cache"));
    let args = [
        "--config", config.to_str().unwrap(), "--cells", "DHLx1", "--flavours", "R", "--ages", "fresh", "--out", out.to_str().unwrap(),
        "--nominal", nominal.to_str().unwrap(), "--cache", cache.to_str().unwrap(),
    ];
    let (code, _, stderr) = spread(&args, dir.path());
    eprint!("{stderr}");
    assert_eq!(code, Some(2), "{stderr}");
    assert!(stderr.contains(&card.display().to_string()) && stderr.contains("nmos_rvt lacks hfin"), "{stderr}");
    assert!(!out.exists() && !dir.path().join("runs").exists() && !cache.exists(), "something was written");
}

#[test]
fn zero_samples_and_a_missing_nominal_table_fail_before_any_run() {
    let dir = tempfile::tempdir().unwrap();
    let out = dir.path().join("qcrit");
    let (code, _, stderr) = spread(&["--cells", "DHLx1", "--flavours", "R", "--samples", "0", "--out", out.to_str().unwrap()], dir.path());
    assert_eq!(code, Some(2));
    assert!(stderr.contains("--samples must be at least 1"), "{stderr}");

    let empty = dir.path().join("nothing");
    let (code, _, stderr) = spread(&["--cells", "DHLx1", "--flavours", "R", "--nominal", empty.to_str().unwrap(), "--out", out.to_str().unwrap()], dir.path());
    assert_eq!(code, Some(2));
    assert!(stderr.contains("no nominal table in") && stderr.contains("moat-watch run"), "{stderr}");
    assert!(!out.exists());
}

/// Under the batch engine, whose `ngspice -b` can't finish one charge of this sample; a fork of the
/// shared engine finishes the same charge, so the case runs both engines.
#[test]
fn a_sample_run_that_ngspice_cannot_finish_fails_and_gives_no_value() {
    // SDFHx1 slave SS held 1 at tt, aged, sample 5 of seed 1: at 2.32223 fC ngspice -b stops with
    // "Timestep too small" 2.5 ps after the strike. The first release's search, warm from 1.036708 fC,
    // doubled its upper warm point 1.12 b to that charge; the lattice search runs no such charge,
    // so the charge is run on its own.
    let failing = 2.0 * (1.12 * 1.036708);
    let setup = Setup::for_run(&project("config"), None, &Selection { views: Vec::new(), cells: vec!["SDFHx1".into()], flavours: vec!["R".into()], corners: vec!["tt".into()], ages: Vec::new() }).unwrap();
    let variation = read_variation(&project("config/variation.toml")).unwrap();
    assert_eq!(variation.seed, 1, "the case was found with seed 1");
    let cell = &setup.cells[0];
    let entries = cell.entries(&setup.pulse).unwrap();
    let entry = entries.iter().find(|e| e.latch == "slave" && e.node == "SS" && e.held).expect("SDFHx1 has slave SS held 1");
    let sigmas = cell_sigmas(&setup, &variation).unwrap();
    let varied = sample_of(cell, &sigmas[0][0], &variation, 5);

    let mut found = Vec::new();
    for engine in [Engine::Batch, Engine::default()] {
        let dir = tempfile::tempdir().unwrap();
        let pool = Pool::with_engine(dir.path(), 1, &setup.osdi, 2, None, &engine).unwrap();
        let shift = setup.age_shifts(&pool).unwrap().remove(0).remove("pmos_rvt").unwrap().remove(0);
        let contexts = setup.contexts(&pool, dir.path());

        // Take the stress set from the sample's own fresh reference run
        eprintln!("aged sample 5 under the {} engine", engine.name());
        let reference = moat_watch::oracle::reference_run(&contexts[0], cell, entry, None, Some(&varied)).unwrap();
        let voltages = moat_watch::stress::node_voltages(cell, &reference).unwrap();
        let stressed = cell.stressed_devices(&voltages, setup.corners[0].vdd).unwrap();
        let aged = moat_watch::stress::Aged { shift: &shift, stressed };
        let run = moat_watch::oracle::judge_charge(&contexts[0], cell, entry, Some(&aged), Some(&varied), failing, Polarity::Source);
        if engine == Engine::Batch {
            let message = format!("{:#}", run.expect_err("the run at 2.32223 fC fails"));
            eprintln!("aged sample 5 at 2.32223 fC: {message}");
            assert!(message.contains("q=2.32223") && message.contains("Timestep too small"), "{message}");
            assert!(dir.path().join("failed").read_dir().unwrap().count() == 2, "the failed deck and its log are kept");
        } else {
            let (outcome, delivered) = run.expect("the fork finishes 2.32223 fC");
            eprintln!("aged sample 5 at 2.32223 fC: {outcome:?}, {delivered:.5} fC delivered");
        }

        // The lattice search of the same sample, which runs no such charge under either engine
        let search = moat_watch::oracle::search_varied(&contexts[0], cell, entry, Some(&aged), &varied, Some(1.036708)).unwrap().search;
        eprintln!("aged sample 5: {:.5} to {:.5} fC in {} runs", search.lo, search.hi, search.runs);
        assert!(search.converged, "{search:?}");
        found.push((search.lo, search.hi));
    }
    assert_eq!(found[0], found[1], "both engines end on the same pair");
}

/// Give every aged row of a table another ageing hash, as if made with other NBTI settings.
fn other_ageing(table: &str) -> String {
    let header = table.lines().find(|l| l.starts_with("cell,")).unwrap();
    let column = header.split(',').position(|f| f == "ageing_sha").unwrap();
    let aged = table.lines().find(|l| l.contains(",10y,")).unwrap();
    let sha = aged.split(',').nth(column).unwrap();
    table.replace(sha, &"0".repeat(64))
}

/// A nominal table made with other inputs stops the spread before it makes a folder or runs a deck,
/// also where only its aged rows differ, which need their threshold runs before they can be searched.
#[test]
fn a_nominal_entry_made_with_other_options_stops_the_spread() {
    let other_options = |table: &str| table.replace("reltol=1e-4", "reltol=1e-3");
    let cases: [(&[&str], fn(&str) -> String, &str); 3] = [
        (&["--ages", "fresh"], other_options, "fresh was made with other inputs (options differ)"),
        (&[], other_options, "fresh was made with other inputs (options differ)"),
        (&[], other_ageing, "10y was made with other inputs (ageing_sha differ)"),
    ];
    for (ages, edit, words) in cases {
        eprintln!("nominal table made with other inputs, ages {ages:?}: expecting \"{words}\"");
        let dir = tempfile::tempdir().unwrap();
        let nominal = dir.path().join("nominal");
        std::fs::create_dir_all(&nominal).unwrap();
        let table = std::fs::read_to_string(project("baseline/qcrit.csv")).unwrap();
        std::fs::write(nominal.join("qcrit.csv"), edit(&table)).unwrap();
        std::fs::copy(project("baseline/least.csv"), nominal.join("least.csv")).unwrap();

        let (out, cache) = (dir.path().join("qcrit"), dir.path().join("cache"));
        let mut args = vec!["--cells", "DHLx1", "--flavours", "R", "--corners", "tt", "--nominal", nominal.to_str().unwrap()];
        args.extend(ages);
        args.extend(["--out", out.to_str().unwrap(), "--cache", cache.to_str().unwrap()]);
        let (code, _, stderr) = spread(&args, dir.path());
        eprint!("{stderr}");
        assert_eq!(code, Some(2));
        assert!(stderr.contains(words), "{stderr}");
        assert!(!stderr.contains("|Vth|"), "no threshold run was made: {stderr}");
        let made: Vec<String> = std::fs::read_dir(dir.path()).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        assert_eq!(made, ["nominal"], "no output, run or cache folder is made");
    }
}
