//! NBTI ageing on real ngspice runs

use moat_watch::card::ModelCard;
use moat_watch::deck::{render_model, AgedDeck, Deck};
use moat_watch::pool::Pool;
use moat_watch::oracle::reference_run;
use moat_watch::stress::{node_voltages, AgeShift, Aged};
use moat_watch::setup::{Selection, Setup};
use serde::Serialize;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn setup(corners: &[&str]) -> Setup {
    let corners: Vec<String> = corners.iter().map(|c| c.to_string()).collect();
    Setup::for_run(&project("config"), None, &Selection { views: Vec::new(), cells: vec!["DHLx1".into()], flavours: vec!["R".into()], corners: corners.to_vec(), ages: Vec::new() }).unwrap()
}

#[derive(Serialize)]
struct Device {
    gate: f64,
    drain: f64,
    model: String,
}

/// Render the drive deck of tests/cases/decks and return the current of each device, in A.
fn drive_currents(setup: &Setup, pool: &Pool, card: &Path, models: &str, temp: f64, vdd: f64, devices: &[Device]) -> Vec<f64> {
    let template = std::fs::read_to_string(project("tests/cases/decks/drive.sp.j2")).unwrap();
    let mut env = minijinja::Environment::new();
    env.add_template("drive", &template).unwrap();
    let text = env
        .get_template("drive")
        .unwrap()
        .render(minijinja::context! {
            card => card.display().to_string(),
            models => models,
            options => minijinja::value::Serde(&setup.options),
            temp => temp,
            vdd => vdd,
            devices => minijinja::value::Serde(devices),
        })
        .unwrap()
        + "\n";
    let measures: Vec<String> = (0..devices.len()).map(|k| format!("i_{k}")).collect();
    let values = pool.simulate(&Deck::new("drive", text, measures.clone())).unwrap();
    measures.iter().map(|m| values[m].abs()).collect()
}

fn aged_model_text(shift: &AgeShift) -> String {
    render_model(&AgedDeck {
        age: shift.name.clone(),
        dvth_mv: shift.dvth_mv,
        base: shift.base.clone(),
        model: shift.copy.clone(),
        stressed: Vec::new(),
    })
    .unwrap()
}

#[test]
fn aged_pmos_carries_less_current_at_full_gate_drive() {
    for (flavour, pmos) in [("R", "pmos_rvt"), ("L", "pmos_lvt"), ("SL", "pmos_slvt")] {
        aged_pmos_of(flavour, pmos);
    }
}

/// Drive one fin of a flavour's PMOS model and of its aged copy, which must carry less current.
fn aged_pmos_of(flavour: &str, pmos: &str) {
    let selection = Selection { views: Vec::new(), cells: vec!["DHLx1".into()], flavours: vec![flavour.into()], corners: vec!["tt".into()], ages: Vec::new() };
    let setup = Setup::for_run(&project("config"), None, &selection).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 1, &setup.osdi, 1).unwrap();
    let shift = setup.age_shifts(&pool).unwrap().remove(0).remove(pmos).expect("ages made from the flavour's own PMOS model").remove(0);
    assert_eq!(shift.copy.name, format!("{pmos}_nbti_{}", shift.name));
    let (corner, vdd) = (&setup.corners[0], setup.corners[0].vdd);

    // Vgs = Vds = -VDD on one fin of each model
    let devices = [
        Device { gate: 0.0, drain: 0.0, model: shift.base.clone() },
        Device { gate: 0.0, drain: 0.0, model: shift.copy.name.clone() },
    ];
    let currents = drive_currents(&setup, &pool, &corner.card, &aged_model_text(&shift), corner.temp, vdd, &devices);
    let (fresh, aged) = (currents[0], currents[1]);
    eprintln!(
        "device: {} at tt, Vgs = Vds = -{vdd} V: fresh {:.3} uA, aged by {:.2} mV {:.3} uA ({:+.2}%)",
        shift.base,
        fresh * 1e6,
        shift.dvth_mv,
        aged * 1e6,
        100.0 * (aged - fresh) / fresh
    );
    assert!(fresh > 1e-6, "the fresh fin conducts: {fresh} A");
    assert!(aged < fresh, "the aged fin carries less current: fresh {fresh} A, aged {aged} A");
}

#[test]
fn threshold_current_matches_a_second_simulation() {
    for name in ["tt", "ff", "ss"] {
        let setup = setup(&[name]);
        let dir = tempfile::tempdir().unwrap();
        let pool = Pool::new(dir.path(), 1, &setup.osdi, 1).unwrap();
        let (model, age, card) = (setup.ageing.as_ref().unwrap(), &setup.ages[0], &setup.pmos[0][0]);
        let vth = setup.threshold(&pool, card, model, age).unwrap();

        // The criterion: vth_current_na times W/L, one fin at 20 nm
        let width = 2.0 * card.value("hfin").unwrap() + card.value("tfin").unwrap();
        let criterion = model.vth_current_na * 1e-9 * width / 20e-9;

        // Run the fin at Vgs = -|Vth|, and 20 mV beyond it
        let drain = age.stress_vdd - model.vth_vds;
        let at = |gate: f64| Device { gate, drain, model: card.name.clone() };
        let devices = [at(age.stress_vdd - vth), at(age.stress_vdd - vth - 0.02)];
        let currents = drive_currents(&setup, &pool, &card.card, "", age.stress_temp, age.stress_vdd, &devices);
        eprintln!(
            "threshold at {name}: |Vth| {vth:.4} V at {} C, criterion {:.2} nA, second run {:.2} nA, 20 mV beyond {:.2} nA",
            age.stress_temp,
            criterion * 1e9,
            currents[0] * 1e9,
            currents[1] * 1e9
        );
        assert!((currents[0] - criterion).abs() <= 0.01 * criterion, "{name}: {} A against {criterion} A", currents[0]);
        assert!(currents[1] > 1.2 * criterion, "{name}: more gate drive, more current");
    }
}

/// Read a parameter of a model card, which the test expects to be there.
fn value(card: &ModelCard, key: &str) -> f64 {
    card.value(key).unwrap()
}

#[test]
fn one_age_shifts_each_kit_corner_by_its_own_oxide() {
    let setup = setup(&["tt", "ff", "ss"]);
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 1, &setup.osdi, 1).unwrap();
    let shifts = setup.age_shifts(&pool).unwrap();
    let (model, age) = (setup.ageing.as_ref().unwrap(), &setup.ages[0]);

    // Hand calculation: dVth is proportional to sqrt(eot) sqrt(|Vgs| - |Vth|) exp(|Vgs| / (eot E0)),
    // because Cox is epsrox eps0 / eot and epsrox is the same at every corner
    let mut terms = Vec::new();
    for (corner, cards) in setup.corners.iter().zip(&setup.pmos) {
        let card = &cards[0];
        let vth = setup.threshold(&pool, card, model, age).unwrap();
        let eot_nm = value(card, "eot") * 1e9;
        assert_eq!(value(card, "epsrox"), 3.9, "{}", corner.name);
        let term = eot_nm.sqrt() * (age.stress_vdd - vth).sqrt() * (age.stress_vdd / (eot_nm * model.e0_v_per_nm)).exp();
        terms.push((corner.name.clone(), eot_nm, vth, term));
    }
    let dvth: Vec<f64> = shifts.iter().map(|by_model| by_model["pmos_rvt"][0].dvth_mv).collect();
    for ((name, eot_nm, vth, term), shift) in terms.iter().zip(&dvth) {
        let (hand, code) = (term / terms[0].3, shift / dvth[0]);
        eprintln!("oxide: {name} eot {eot_nm} nm, |Vth| {vth:.4} V, dVth {shift:.4} mV, ratio to tt {code:.6}, by hand {hand:.6}");
        assert!((code - hand).abs() <= 1e-5 * hand, "{name}: ratio {code} against {hand}");
    }
    assert!(dvth[1] > dvth[0] && dvth[0] > dvth[2], "ff, thinnest oxide, shifts most; ss least: {dvth:?}");
}

#[test]
fn one_age_shifts_each_flavour_by_its_own_threshold() {
    let selection = Selection { views: Vec::new(), cells: vec!["DHLx1".into()], flavours: Vec::new(), corners: vec!["tt".into(), "ff".into(), "ss".into()], ages: Vec::new() };
    let setup = Setup::for_run(&project("config"), None, &selection).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 1, &setup.osdi, 1).unwrap();
    let shifts = setup.age_shifts(&pool).unwrap();
    let (model, age) = (setup.ageing.as_ref().unwrap(), &setup.ages[0]);

    // Hand calculation: on one card the flavours share eot and epsrox, so dVth scales as sqrt(|Vgs| - |Vth|) alone
    for ((corner, cards), by_model) in setup.corners.iter().zip(&setup.pmos).zip(&shifts) {
        let names: Vec<&str> = cards.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["pmos_rvt", "pmos_lvt", "pmos_slvt"], "{}", corner.name);
        let r = &cards[0];
        let vth_r = setup.threshold(&pool, r, model, age).unwrap();
        for card in &cards[1..] {
            assert_eq!((value(card, "eot"), value(card, "epsrox")), (value(r, "eot"), value(r, "epsrox")), "{} {}", corner.name, card.name);
            let vth = setup.threshold(&pool, card, model, age).unwrap();
            let hand = ((age.stress_vdd - vth) / (age.stress_vdd - vth_r)).sqrt();
            let code = by_model[&card.name][0].dvth_mv / by_model["pmos_rvt"][0].dvth_mv;
            eprintln!("flavour: {} {}, |Vth| {vth:.4} V against {vth_r:.4} V, dVth ratio to pmos_rvt {code:.6}, by hand {hand:.6}", corner.name, card.name);
            assert!(vth < vth_r, "{} {}: a lower threshold flavour", corner.name, card.name);
            assert!((code - hand).abs() <= 1e-5 * hand, "{} {}: ratio {code} against {hand}", corner.name, card.name);
        }
    }
}

/// Names of the PMOS that an aged deck points at the aged copy.
fn aged_devices(text: &str, copy: &str) -> BTreeSet<String> {
    text.lines()
        .filter(|l| l.starts_with('N') && l.split_whitespace().nth(5) == Some(copy))
        .map(|l| l.split_whitespace().next().unwrap().to_string())
        .collect()
}

#[test]
fn only_the_stressed_pmos_of_dhlx1_are_aged() {
    let setup = setup(&["tt"]);
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 2, &setup.osdi, 1).unwrap();
    let shift = setup.age_shifts(&pool).unwrap().remove(0).remove("pmos_rvt").unwrap().remove(0);
    let context = &setup.contexts(&pool, dir.path())[0];
    let cell = &setup.cells[0];

    // Read from the netlist: the latch stores at CLK = 0, so clkn is high and clkb low, and D
    // holds the inverse of the held bit. Held 0 leaves MH high and net088 low: MM12 (gate CLK),
    // MM11 (gate net088) and MM10 (gate clkb, between pd2 and MH, both high) are stressed.
    // Held 1 leaves MH low and net088 high: MM12, MM25 and MM7 (gate MH) and MM3 (gate D, from
    // VDD to pu1) are stressed; MM10 conducts but pd2 sits at MH's low level.
    let expected = |held: bool| -> BTreeSet<String> {
        let names: &[&str] = if held { &["NMM12", "NMM25", "NMM7", "NMM3"] } else { &["NMM12", "NMM11", "NMM10"] };
        names.iter().map(|n| n.to_string()).collect()
    };
    let entries = cell.entries(&setup.pulse).unwrap();
    for entry in &entries {
        let values = reference_run(context, cell, entry, None, None).unwrap();
        let stressed = cell.stressed_devices(&node_voltages(cell, &values).unwrap(), context.corner.vdd).unwrap();
        let found: BTreeSet<String> = stressed.iter().cloned().collect();
        eprintln!("stress: {} held {}: {}", entry.node, entry.held as u8, stressed.join(" "));
        assert_eq!(found, expected(entry.held), "{} held {}", entry.node, entry.held as u8);

        // Only those devices point at the aged copy in the entry's decks
        let aged = Aged { shift: &shift, stressed };
        let deck = context.render(cell, entry, Some(&aged), "search", 0.5, moat_watch::search::Polarity::Sink, 1).unwrap();
        assert_eq!(aged_devices(&deck.text, &shift.copy.name), found);
        let fresh = context.render(cell, entry, None, "search", 0.5, moat_watch::search::Polarity::Sink, 1).unwrap();
        assert!(aged_devices(&fresh.text, &shift.copy.name).is_empty() && !fresh.text.contains(&shift.copy.name));
    }
    assert_eq!(entries.len(), 4);
}

#[test]
fn a_card_without_dvtshift_stops_the_run_naming_the_card() {
    let dir = tempfile::tempdir().unwrap();
    let pdk = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is set");
    let kit = std::fs::read_to_string(PathBuf::from(pdk).join("asap7/models/ngspice/7nm_TT.pm")).unwrap();

    // Drop dvtshift from pmos_rvt alone
    let start = kit.find(".model pmos_rvt ").unwrap();
    let at = start + kit[start..].find("dvtshift= 0").unwrap();
    let card = dir.path().join("nodvt.pm");
    std::fs::write(&card, format!("{}{}", &kit[..at], &kit[at + "dvtshift= 0".len()..])).unwrap();

    let config = dir.path().join("config");
    std::fs::create_dir_all(&config).unwrap();
    for name in ["cells.toml", "options.toml", "pulse.toml", "ageing.toml"] {
        std::fs::copy(project("config").join(name), config.join(name)).unwrap();
    }
    let list = format!("[[corner]]\nname = \"tt_nodvt\"\ncard = \"{}\"\nsupply = 0.70\ntemp = 25\n", card.display());
    std::fs::write(config.join("corners.toml"), list).unwrap();

    let out = dir.path().join("qcrit");
    let (c, o) = (config.to_str().unwrap(), out.to_str().unwrap());
    let cache = dir.path().join("cache");
    let args = ["run", "--config", c, "--cells", "DHLx1", "--flavours", "R", "--out", o, "--cache", cache.to_str().unwrap()];
    eprintln!("card without dvtshift: moat-watch {}", args.join(" "));
    let ran = Command::new(env!("CARGO_BIN_EXE_moat-watch")).args(args).output().unwrap();
    let stderr = String::from_utf8_lossy(&ran.stderr);
    eprint!("{stderr}");
    assert_eq!(ran.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains(&card.display().to_string()) && stderr.contains("dvtshift"), "{stderr}");
    assert!(!out.exists() && !dir.path().join("runs").exists() && !cache.exists(), "something was written");
}

#[test]
fn ages_and_flavours_are_selected_by_name() {
    let count = |ages: &str| count_of(&["--ages", ages]);
    // 17 flops of 10 entries and 16 lone latches of 4: 234 entries a flavour at each corner and age
    assert!(count("fresh,10y").1.contains("entries = 4212"), "33 cells, three flavours, three corners, two ages");
    assert!(count("fresh").1.contains("entries = 2106"));
    assert!(count_of(&["--flavours", "R"]).1.contains("entries = 1404"));
    let sample = ["--flavours", "R", "--cells", "DFFHQx4,SDFLx1,DFFASRHQNx1,ICGx2p67DC", "--corners", "tt"];
    assert!(count_of(&sample).1.contains("entries = 68"), "the CI sample of the other cells");
    assert!(count_of(&["--flavours", "SL,L", "--cells", "DHLx1,DFFHQNx1"]).1.contains("entries = 168"), "the CI sample of L and SL");
    let (code, _, stderr) = count("20y");
    assert_eq!(code, Some(2));
    assert!(stderr.contains("no age 20y") && stderr.contains("10y"), "{stderr}");
}

/// Run a dry run of the project's configuration with extra options; exit code, standard output and error.
fn count_of(extra: &[&str]) -> (Option<i32>, String, String) {
    let ran = Command::new(env!("CARGO_BIN_EXE_moat-watch"))
        .args(["run", "--dry-run", "--no-cache", "--jobs", "1"])
        .args(extra)
        .current_dir(project("."))
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&ran.stdout).into_owned();
    eprintln!("dry run {}: exit {:?}, {}", extra.join(" "), ran.status.code(), stdout.trim().replace('\n', ", "));
    (ran.status.code(), stdout, String::from_utf8_lossy(&ran.stderr).into_owned())
}
