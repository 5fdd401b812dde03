//! Result cache against real decks

use moat_watch::cache::Cache;
use moat_watch::deck::Deck;
use moat_watch::pool::Pool;
use moat_watch::stress::{shifts_of, Aged};
use moat_watch::search::Polarity;
use moat_watch::setup::{osdi_path, Selection, Setup};
use std::path::PathBuf;
use std::sync::atomic::Ordering;

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn fixture(name: &str) -> PathBuf {
    project("tests/fixtures").join(name)
}

/// Render the zero-charge reference deck of one entry of one cell at the run's only corner.
fn reference_deck(setup: &Setup, cell: &str, entry: usize) -> Deck {
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 1, &setup.osdi, 1).unwrap();
    let contexts = setup.contexts(&pool, dir.path());
    let cell = setup.cells.iter().find(|c| c.subckt.name == cell).unwrap();
    let entries = cell.entries(&setup.pulse).unwrap();
    contexts[0].render(cell, &entries[entry], None, "search", 0.0, Polarity::Sink, 1).unwrap()
}

fn dhl_tt() -> Setup {
    Setup::for_run(&project("config"), None, &Selection { views: Vec::new(), cells: vec!["DHLx1".into()], flavours: vec!["R".into()], corners: vec!["tt".into()], ages: Vec::new() }).unwrap()
}

#[test]
fn cached_measures_equal_a_second_simulation() {
    let deck = reference_deck(&dhl_tt(), "DHLx1_ASAP7_75t_R", 0);
    let dir = tempfile::tempdir().unwrap();
    let osdi = osdi_path().unwrap();

    eprintln!("cache: simulate {} and store it", deck.label);
    let cached = Pool::with_cache(&dir.path().join("runs"), 1, &osdi, 1, Some(&dir.path().join("cache"))).unwrap();
    let first = cached.simulate(&deck).unwrap();
    eprintln!("cache: read it back");
    let second = cached.simulate(&deck).unwrap();
    assert_eq!(cached.counts.simulated.load(Ordering::Relaxed), 1);
    assert_eq!(cached.counts.cached.load(Ordering::Relaxed), 1);

    eprintln!("cache: simulate it again without the cache");
    let plain = Pool::new(&dir.path().join("plain"), 1, &osdi, 1).unwrap();
    let again = plain.simulate(&deck).unwrap();
    assert_eq!(first, second);
    assert_eq!(second, again);
}

#[test]
fn a_deck_one_byte_off_misses() {
    let deck = reference_deck(&dhl_tt(), "DHLx1_ASAP7_75t_R", 0);
    let dir = tempfile::tempdir().unwrap();
    let cache = Cache::open(dir.path()).unwrap();
    let measures = deck.measures.iter().map(|m| (m.clone(), 0.25)).collect();
    cache.put(&deck, &measures).unwrap();
    assert_eq!(cache.get(&deck).unwrap(), Some(measures));

    // Change one byte of the card hash line, one of the temperature, or add one at the end
    let card_line = deck.text.lines().find(|l| l.starts_with("* card ")).unwrap();
    let last = card_line.chars().last().unwrap();
    let flipped = if last == '0' { '1' } else { '0' };
    let card_changed = card_line[..card_line.len() - 1].to_string() + &flipped.to_string();
    let variants = [
        deck.text.replacen(card_line, &card_changed, 1),
        deck.text.replacen(".temp 25.0", ".temp 25.1", 1),
        deck.text.clone() + " ",
    ];
    for text in variants {
        assert_ne!(text, deck.text, "the variant must differ");
        let other = Deck { text, ..deck.clone() };
        eprintln!("cache: a changed deck must miss");
        assert_eq!(cache.get(&other).unwrap(), None);
    }
}

#[test]
fn check_renders_the_decks_that_run_renders() {
    let config = project("config");
    // Netlists that signoff wrote for the bench qcrit of each flavour's configuration, and for the bench cells
    let flavours = [
        ("R", "rvt", "signoff_cells.spice", 6, 126),
        ("L", "lvt", "signoff_cells_l.spice", 2, 42),
        ("SL", "slvt", "signoff_cells_sl.spice", 2, 42),
        ("R", "rvt", "signoff_cells_other.spice", 4, 102),
    ];
    for (flavour, models, netlist, cells, decks) in flavours {
        for corner in ["tt", "ff", "ss"] {
            eprintln!("run and check: flavour {flavour} at {corner}");
            let check = Setup::for_check(&fixture(&format!("signoff_header_{corner}.spice")), &fixture(netlist), corner, &[], &[moat_watch::view::View::Plain], &[], &config).unwrap();
            let shorts: Vec<String> = check.cells.iter().map(|c| moat_watch::netlist::short_name(&c.subckt.name).to_string()).collect();
            assert_eq!(shorts.len(), cells, "signoff's netlist of flavour {flavour}");
            let selection = Selection { views: Vec::new(), cells: shorts, flavours: vec![flavour.into()], corners: vec![corner.into()], ages: Vec::new() };
            let run = Setup::for_run(&config, None, &selection).unwrap();
            compare_decks(&run, &check, corner, &format!("pmos_{models}"), decks);
        }
    }
}

/// Render every entry's decks by the run's setup and by the check's, which must be the same text.
fn compare_decks(run: &Setup, check: &Setup, corner: &str, pmos: &str, expected: usize) {
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 1, &run.osdi, 1).unwrap();
    let (run_context, check_context) = (&run.contexts(&pool, dir.path())[0], &check.contexts(&pool, dir.path())[0]);

    // Both read the same ages and measure the same shift from the same card
    let (run_shifts, check_shifts) = (run.age_shifts(&pool).unwrap(), check.age_shifts(&pool).unwrap());
    assert_eq!(run_shifts, check_shifts, "{corner}");
    let mut compared = 0;
    for cell in &run.cells {
        let other = check.cells.iter().find(|c| c.subckt.name == cell.subckt.name).unwrap();
        let (entries, other_entries) = (cell.entries(&run.pulse).unwrap(), other.entries(&check.pulse).unwrap());
        assert_eq!(entries, other_entries, "{}", cell.subckt.name);
        let shift = &shifts_of(&run_shifts[0], cell, corner).unwrap()[0];
        assert_eq!(shift.base, pmos, "ageing copies the flavour's own PMOS model");
        assert_eq!(shift.copy.name, format!("{pmos}_nbti_{}", shift.name));
        for entry in &entries {
            for (kind, charge, polarity) in [("search", 0.0, Polarity::Sink), ("search", 0.84375, Polarity::Source)] {
                let a = run_context.render(cell, entry, None, kind, charge, polarity, 1).unwrap();
                let b = check_context.render(other, entry, None, kind, charge, polarity, 1).unwrap();
                assert_eq!(a.text, b.text, "{}", a.label);
                compared += 1;
            }

            // An aged deck, with every PMOS of the cell under stress
            let stressed: Vec<String> =
                cell.subckt.devices.iter().filter(|d| d.model.starts_with("pmos")).map(|d| d.name.clone()).collect();
            let aged = Aged { shift, stressed };
            let a = run_context.render(cell, entry, Some(&aged), "search", 0.84375, Polarity::Sink, 1).unwrap();
            let b = check_context.render(other, entry, Some(&aged), "search", 0.84375, Polarity::Sink, 1).unwrap();
            assert_eq!(a.text, b.text, "{}", a.label);
            compared += 1;
        }
    }
    eprintln!("run and check: {compared} decks at {corner} are the same text");
    assert_eq!(compared, expected, "two fresh decks and one aged deck of each entry");
}
