//! Finder table of the kit's 33 storage cells in three flavours

use moat_watch::finder::{find_latches, joined_nodes, rejected_pairs, Rejected};
use moat_watch::flavour::{Flavour, ALL};
use moat_watch::netlist::{read_subckt, Subckt};
use std::collections::BTreeMap;
use std::path::PathBuf;

fn kit_netlist(flavour: Flavour) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    flavour.netlist(&PathBuf::from(root))
}

fn cell(name: &str, flavour: Flavour) -> Subckt {
    read_subckt(&kit_netlist(flavour), &flavour.cell(name)).unwrap()
}

/// Cell, latch, keeper node, partner, keeper devices, storing clock level
///
/// The finder names a lone latch "latch"; a clock gate's is renamed "enable latch" by the cell.
/// The rows were written by reading each cell's R netlist: the keeper is the pull path of a
/// pair node through a clocked device in series with a device gated by the partner, and the
/// storing level is the clock level at which both clocked keeper devices conduct. The keeper
/// of DFFASRHQNx1 is the clocked NAND of the partner and the pin held inactive (RESETn for
/// the master, SETn for the slave), so its devices are those of the NAND's paths that hold a
/// device gated by the partner: the parallel device on RESETn (MM11) or SETn (MM16) is off
/// while the pin is held high and belongs to no keeper. The L and
/// SL netlists hold the same devices and nets with lvt and slvt models (tested below), so one
/// table serves every flavour.
const K: &[&str] = &["NMM10", "NMM11", "NMM8", "NMM9"];
const KS: &[&str] = &["NMM16", "NMM17", "NMM18", "NMM19"];
const K_ASR: &[&str] = &["NMM0", "NMM10", "NMM2", "NMM8", "NMM9"];
const KS_ASR: &[&str] = &["NMM14", "NMM17", "NMM18", "NMM28", "NMM29"];
const TABLE: &[(&str, &str, &str, &str, &[&str], bool)] = &[
    ("DFFHQNx1", "master", "MH", "MS", K, true),
    ("DFFHQNx1", "slave", "SH", "SS", KS, false),
    ("DFFHQNx2", "master", "net15", "net29", K, true),
    ("DFFHQNx2", "slave", "net32", "net37", KS, false),
    ("DFFHQNx3", "master", "MH", "MS", K, true),
    ("DFFHQNx3", "slave", "SH", "SS", KS, false),
    ("DFFHQx4", "master", "MH", "MS", K, true),
    ("DFFHQx4", "slave", "SH", "SS", KS, false),
    ("DFFLQNx1", "master", "MH", "net029", K, false),
    ("DFFLQNx1", "slave", "SH", "SS", KS, true),
    ("DFFLQNx2", "master", "MH", "MS", K, false),
    ("DFFLQNx2", "slave", "SH", "SS", KS, true),
    ("DFFLQNx3", "master", "MH", "MS", K, false),
    ("DFFLQNx3", "slave", "SH", "SS", KS, true),
    ("DFFLQx4", "master", "MH", "MS", K, false),
    ("DFFLQx4", "slave", "SH", "SS", KS, true),
    ("SDFHx1", "master", "MH", "MS", K, true),
    ("SDFHx1", "slave", "SH", "SS", KS, false),
    ("SDFHx2", "master", "MH", "MS", K, true),
    ("SDFHx2", "slave", "SH", "SS", KS, false),
    ("SDFHx3", "master", "MH", "MS", K, true),
    ("SDFHx3", "slave", "SH", "SS", KS, false),
    ("SDFHx4", "master", "MH", "MS", K, true),
    ("SDFHx4", "slave", "SH", "SS", KS, false),
    ("SDFLx1", "master", "MH", "MS", K, false),
    ("SDFLx1", "slave", "SH", "SS", KS, true),
    ("SDFLx2", "master", "MH", "MS", K, false),
    ("SDFLx2", "slave", "SH", "SS", KS, true),
    ("SDFLx3", "master", "MH", "MS", K, false),
    ("SDFLx3", "slave", "SH", "SS", KS, true),
    ("SDFLx4", "master", "MH", "MS", K, false),
    ("SDFLx4", "slave", "SH", "SS", KS, true),
    ("DHLx1", "latch", "MH", "net088", K, false),
    ("DHLx2", "latch", "MH", "net088", K, false),
    ("DHLx3", "latch", "MH", "net29", K, false),
    ("DLLx1", "latch", "MH", "net085", K, true),
    ("DLLx2", "latch", "MH", "net085", K, true),
    ("DLLx3", "latch", "MH", "net30", K, true),
    ("ICGx1", "latch", "MH", "MS", K, true),
    ("ICGx2", "latch", "MH", "MS", K, true),
    ("ICGx3", "latch", "MH", "MS", K, true),
    ("ICGx4", "latch", "MH", "MS", K, true),
    ("ICGx5", "latch", "MH", "MS", K, true),
    ("DFFASRHQNx1", "master", "MH", "MS", K_ASR, true),
    ("DFFASRHQNx1", "slave", "SH", "SS", KS_ASR, false),
    ("ICGx2p67DC", "latch", "MH", "MS", K, true),
    ("ICGx4DC", "latch", "MH", "MS", K, true),
    ("ICGx5p33DC", "latch", "MH", "MS", K, true),
    ("ICGx6p67DC", "latch", "MH", "MS", K, true),
    ("ICGx8DC", "latch", "MH", "MS", K, true),
];

/// Node that the pass gate joins to the storing master of each flop, read from the netlists
const JOINED: &[(&str, &str)] = &[
    ("DFFHQNx1", "SH"),
    ("DFFHQNx2", "net32"),
    ("DFFHQNx3", "SH"),
    ("DFFHQx4", "SH"),
    ("DFFLQNx1", "SH"),
    ("DFFLQNx2", "SH"),
    ("DFFLQNx3", "SH"),
    ("DFFLQx4", "SH"),
    ("SDFHx1", "SH"),
    ("SDFHx2", "SH"),
    ("SDFHx3", "SH"),
    ("SDFHx4", "SH"),
    ("SDFLx1", "SH"),
    ("SDFLx2", "SH"),
    ("SDFLx3", "SH"),
    ("SDFLx4", "SH"),
    ("DFFASRHQNx1", "SH"),
];

/// The six cells of the first release, which the bench qcrit holds
const FIRST: [&str; 6] = ["DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx1", "DLLx2", "ICGx3"];

/// The kit's 33 storage cells
const CELLS: [&str; 33] = [
    "DFFHQNx1", "DFFHQNx2", "DFFHQNx3", "DFFHQx4", "DFFLQNx1", "DFFLQNx2", "DFFLQNx3", "DFFLQx4", "SDFHx1",
    "SDFHx2", "SDFHx3", "SDFHx4", "SDFLx1", "SDFLx2", "SDFLx3", "SDFLx4", "DHLx1", "DHLx2", "DHLx3", "DLLx1",
    "DLLx2", "DLLx3", "ICGx1", "ICGx2", "ICGx3", "ICGx4", "ICGx5", "DFFASRHQNx1", "ICGx2p67DC", "ICGx4DC",
    "ICGx5p33DC", "ICGx6p67DC", "ICGx8DC",
];

/// The clock gates with diode-connected pairs
const DC: [&str; 5] = ["ICGx2p67DC", "ICGx4DC", "ICGx5p33DC", "ICGx6p67DC", "ICGx8DC"];

/// Levels that the stimulus holds in a cell, named as the netlist's ports.
fn held(name: &str, flavour: Flavour, subckt: &Subckt) -> BTreeMap<String, bool> {
    roles(name, flavour).on_ports(subckt).unwrap().held()
}

type Row<'a> = (&'a str, &'a str, &'a str, &'a str, &'a [&'a str], bool);

/// Differences between the finder's latches of one cell and its rows of a table.
fn differences(name: &str, flavour: Flavour, table: &[Row]) -> Vec<String> {
    let subckt = cell(name, flavour);
    let latches = find_latches(&subckt, "CLK", &held(name, flavour, &subckt)).unwrap();
    let expected: Vec<_> = table.iter().filter(|row| row.0 == name).collect();
    if latches.len() != expected.len() {
        return vec![format!("{name} {flavour}: {} latches found, {} rows", latches.len(), expected.len())];
    }
    let mut found = Vec::new();
    for (latch, row) in latches.iter().zip(expected) {
        let got = (latch.name.as_str(), latch.pair(), latch.keeper_devices.clone(), latch.storing_clock);
        let want = (row.1, [row.2, row.3], row.4.iter().map(|d| d.to_string()).collect::<Vec<_>>(), row.5);
        if got != want {
            found.push(format!("{name} {flavour}: found {got:?}, row {want:?}"));
        }
    }
    found
}

#[test]
fn finder_matches_the_table() {
    let mut held = 0;
    let mut wrong = Vec::new();
    for (flavour, name) in ALL.iter().flat_map(|f| CELLS.iter().map(move |n| (*f, *n))) {
        eprintln!("finder: {name} {flavour}");
        held += 1;
        wrong.extend(differences(name, flavour, TABLE));
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
    assert_eq!(held, 99, "33 cells in each of three flavours");
    let rows: std::collections::BTreeSet<&str> = TABLE.iter().map(|row| row.0).collect();
    assert_eq!(rows.len(), CELLS.len(), "every cell has rows and every row names a cell of the list");
}

#[test]
fn a_wrong_row_fails() {
    // Change one field of SDFLx1's master row at a time: each must be told
    let master = *TABLE.iter().find(|row| row.0 == "SDFLx1" && row.1 == "master").unwrap();
    let slave = *TABLE.iter().find(|row| row.0 == "SDFLx1" && row.1 == "slave").unwrap();
    let wrong: [(&str, Row); 4] = [
        ("storing level", (master.0, master.1, master.2, master.3, master.4, !master.5)),
        ("pair order", (master.0, master.1, master.3, master.2, master.4, master.5)),
        ("keeper devices", (master.0, master.1, master.2, master.3, KS, master.5)),
        ("latch name", (master.0, "latch", master.2, master.3, master.4, master.5)),
    ];
    assert!(differences("SDFLx1", Flavour::R, &[master, slave]).is_empty());
    for (what, row) in wrong {
        eprintln!("wrong row: {what}");
        assert_eq!(differences("SDFLx1", Flavour::R, &[row, slave]).len(), 1, "{what}");
    }
    eprintln!("wrong row: slave missing");
    assert_eq!(differences("SDFLx1", Flavour::R, &[master]).len(), 1);
}

#[test]
fn a_flavour_changes_only_the_device_models() {
    for name in CELLS {
        let r = cell(name, Flavour::R);
        for flavour in [Flavour::L, Flavour::SL] {
            let other = cell(name, flavour);
            eprintln!("devices: {name} R against {flavour}");
            assert_eq!(r.pins, other.pins, "{name} {flavour}");
            assert_eq!(r.devices.len(), other.devices.len(), "{name} {flavour}");
            for (a, b) in r.devices.iter().zip(&other.devices) {
                let model = a.model.replace("rvt", flavour.models());
                let left = (&a.name, &a.drain, &a.gate, &a.source, &a.bulk, &model, &a.length, &a.nfin);
                assert_eq!(left, (&b.name, &b.drain, &b.gate, &b.source, &b.bulk, &b.model, &b.length, &b.nfin), "{name} {flavour}");
            }
        }
    }
}

#[test]
fn switch_joined_nodes_of_storing_latches() {
    // The pass gate conducts while the master stores, joining MS to SH; a lone latch joins nothing
    for (flavour, name) in ALL.iter().flat_map(|f| CELLS.iter().map(move |n| (*f, *n))) {
        eprintln!("joined nodes: {name} {flavour}");
        let subckt = cell(name, flavour);
        let held = held(name, flavour, &subckt);
        let latches = find_latches(&subckt, "CLK", &held).unwrap();
        let joined: Vec<Vec<String>> =
            latches.iter().map(|l| joined_nodes(&subckt, "CLK", &held, l).unwrap()).collect();
        let expected = match JOINED.iter().find(|j| j.0 == name) {
            Some(j) => vec![vec![j.1.to_string()], vec![]],
            None => vec![vec![]],
        };
        assert_eq!(joined, expected, "{name}");
    }
}

#[test]
fn signoff_copy_gives_the_same_text() {
    let fixture = |name: &str| PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures").join(name);
    let copies: [(Flavour, &str, &[&str]); 4] = [
        (Flavour::R, "signoff_cells.spice", &FIRST),
        (Flavour::R, "signoff_cells_other.spice", &["DFFHQx4", "SDFLx1", "DFFASRHQNx1", "ICGx2p67DC"]),
        (Flavour::L, "signoff_cells_l.spice", &["DFFHQNx1", "DHLx1"]),
        (Flavour::SL, "signoff_cells_sl.spice", &["DFFHQNx1", "DHLx1"]),
    ];
    for (flavour, copy, cells) in copies {
        for short in cells {
            let name = &flavour.cell(short);
            eprintln!("canonical text: {name}");
            let kit = read_subckt(&kit_netlist(flavour), name).unwrap();
            let signoff = read_subckt(&fixture(copy), name).unwrap();
            assert_eq!(kit.canonical_text(), signoff.canonical_text());
        }
    }
}

#[test]
fn garbled_netlist_fails() {
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("garbled.cdl");
    let text = std::fs::read_to_string(kit_netlist(Flavour::R)).unwrap();
    let garbled = text.replacen("MM17 SH clkn pd5 VSS nmos_rvt w=27.0n l=20n nfin=1", "MM17 SH clkn pd5", 1);
    assert_ne!(text, garbled, "the line to garble was not found");
    std::fs::write(&path, garbled).unwrap();
    let err = read_subckt(&path, "DFFHQNx1_ASAP7_75t_R").unwrap_err();
    let message = format!("{err:#}");
    eprintln!("garbled netlist: {message}");
    assert!(message.contains("garbled.cdl") && message.contains("line"), "{message}");
}

/// Pin roles of a cell from the kit Liberty of its flavour at the first kit corner.
fn roles(name: &str, flavour: Flavour) -> moat_watch::kit::PinRoles {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must name the flow folder");
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let liberty = moat_watch::kit::kit_corners(pdk.as_ref(), flow.as_ref(), flavour).remove(0).liberty;
    moat_watch::kit::read_pin_roles(&liberty, &flavour.cell(name)).unwrap()
}

#[test]
fn clock_gate_latch_is_named_enable_latch() {
    for flavour in ALL {
        let gate = moat_watch::cell::Cell::new(cell("ICGx3", flavour), roles("ICGx3", flavour)).unwrap();
        assert_eq!(gate.latches[0].name, "enable latch", "{flavour}");
    }
}

/// A new cell, the first-release cell it is like, and what differs: its storing levels, its output's sense
const LIKE: &[(&str, &str, bool, bool)] = &[
    ("DFFHQNx2", "DFFHQNx1", false, false),
    ("DFFHQNx3", "DFFHQNx1", false, false),
    ("DFFHQx4", "DFFHQNx1", false, true),
    ("DFFLQNx1", "DFFLQx4", false, true),
    ("DFFLQNx2", "DFFLQx4", false, true),
    ("DFFLQNx3", "DFFLQx4", false, true),
    ("DHLx2", "DHLx1", false, false),
    ("DHLx3", "DHLx1", false, false),
    ("DLLx1", "DLLx2", false, false),
    ("DLLx3", "DLLx2", false, false),
    ("SDFHx2", "SDFHx1", false, false),
    ("SDFHx3", "SDFHx1", false, false),
    ("SDFHx4", "SDFHx1", false, false),
    ("SDFLx1", "SDFHx1", true, false),
    ("SDFLx2", "SDFHx1", true, false),
    ("SDFLx3", "SDFHx1", true, false),
    ("SDFLx4", "SDFHx1", true, false),
    ("ICGx1", "ICGx3", false, false),
    ("ICGx2", "ICGx3", false, false),
    ("ICGx4", "ICGx3", false, false),
    ("ICGx5", "ICGx3", false, false),
    ("DFFASRHQNx1", "DFFHQNx1", false, false),
    ("ICGx2p67DC", "ICGx3", false, false),
    ("ICGx4DC", "ICGx3", false, false),
    ("ICGx5p33DC", "ICGx3", false, false),
    ("ICGx6p67DC", "ICGx3", false, false),
    ("ICGx8DC", "ICGx3", false, false),
];

/// Entries of a cell with its nodes renamed by the table to those of another cell.
fn entries(name: &str, rename_to: &str) -> Vec<moat_watch::cell::Entry> {
    let (roles, target) = (roles(name, Flavour::R), roles(rename_to, Flavour::R));
    let pulse = moat_watch::config::read_pulse(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("config/pulse.toml")).unwrap();
    let cell = moat_watch::cell::Cell::new(cell(name, Flavour::R), roles.clone()).unwrap();
    // Map each pair node, the joined node and the output by the rows of the two cells
    let mut map = std::collections::BTreeMap::new();
    let rows = |c: &str| TABLE.iter().filter(|row| row.0 == c).flat_map(|row| [row.2, row.3]).collect::<Vec<_>>();
    map.extend(rows(name).into_iter().zip(rows(rename_to)));
    let joined = |c: &str| JOINED.iter().find(|j| j.0 == c).map(|j| j.1);
    if let (Some(a), Some(b)) = (joined(name), joined(rename_to)) {
        map.insert(a, b);
    }
    map.insert(roles.output.as_str(), target.output.as_str());
    let mut list = cell.entries(&pulse).unwrap();
    for e in &mut list {
        e.cell = rename_to.to_string();
        e.node = map[e.node.as_str()].to_string();
        e.judged = e.judged.iter().map(|n| map[n.as_str()].to_string()).collect();
        e.nodeset.clear();
    }
    list
}

#[test]
fn entries_are_those_of_the_cell_each_is_like() {
    for &(name, like, clock_inverted, output_inverted) in LIKE {
        eprintln!("entries: {name} like {like}");
        let mut got = entries(name, like);
        let want = entries(like, like);
        // Invert the storing level or the output's sense where the table says they differ
        for e in &mut got {
            if clock_inverted {
                e.clock = !e.clock;
            }
            if output_inverted {
                let last = e.expected.len() - 1;
                e.expected[last] = !e.expected[last];
            }
        }
        assert_eq!(got, want, "{name} like {like}");
    }
    assert_eq!(LIKE.len(), 27, "every cell but the six of the first release");
}

#[test]
fn entries_of_unlike_cells_differ() {
    // DFFHQx4 drives Q, so its entries equal DFFHQNx1's only with the output inverted
    assert_ne!(entries("DFFHQx4", "DFFHQNx1"), entries("DFFHQNx1", "DFFHQNx1"));
    // SDFLx1's master stores at CLK = 0, SDFHx1's at CLK = 1
    assert_ne!(entries("SDFLx1", "SDFHx1"), entries("SDFHx1", "SDFHx1"));
}

/// The diode-connected pairs of every DC clock gate, read from the R netlists: net0175 is pulled
/// up by the diode MM55 and by MM54 (gate net0212) and has no pull-down path; net0212 is pulled
/// down by MM57 (gate net0175) and the diode MM56 and has no pull-up path; net0162 and net0207
/// likewise through MM50 to MM53.
const DIODE_PAIRS: [(&str, &str, &str); 2] = [
    ("net0162", "net0207", "net0207 has no pull-up path gated by net0162; net0162 has no pull-down path gated by net0207"),
    ("net0175", "net0212", "net0212 has no pull-up path gated by net0175; net0175 has no pull-down path gated by net0212"),
];

#[test]
fn diode_connected_pairs_are_no_storage_pairs() {
    let want: Vec<Rejected> = DIODE_PAIRS
        .iter()
        .map(|(a, b, why)| Rejected { pair: [a.to_string(), b.to_string()], reason: why.to_string() })
        .collect();
    for (flavour, name) in ALL.iter().flat_map(|f| CELLS.iter().map(move |n| (*f, *n))) {
        let subckt = cell(name, flavour);
        let rejected = rejected_pairs(&subckt, "CLK", &held(name, flavour, &subckt)).unwrap();
        for r in &rejected {
            eprintln!("rejected: {name} {flavour} {} with {}: {}", r.pair[0], r.pair[1], r.reason);
        }
        if DC.contains(&name) {
            assert_eq!(rejected, want, "{name} {flavour}");
        } else {
            assert!(rejected.is_empty(), "{name} {flavour}: {rejected:?}");
        }
        // No rejected node is a node of a storage pair
        let latches = find_latches(&subckt, "CLK", &held(name, flavour, &subckt)).unwrap();
        for r in &rejected {
            assert!(latches.iter().all(|l| !l.pair().iter().any(|n| r.pair.contains(&n.to_string()))), "{name}");
        }
    }
}

#[test]
fn set_and_reset_held_inactive_give_the_flop_its_storing_levels() {
    let subckt = cell("DFFASRHQNx1", Flavour::R);
    let held = held("DFFASRHQNx1", Flavour::R, &subckt);
    assert_eq!(held, BTreeMap::from([("RESETn".to_string(), true), ("SETn".to_string(), true)]));
    let latches = find_latches(&subckt, "CLK", &held).unwrap();
    let levels: Vec<(&str, bool)> = latches.iter().map(|l| (l.name.as_str(), l.storing_clock)).collect();
    assert_eq!(levels, [("master", true), ("slave", false)]);

    // Unheld, the reset paths share the keepers' clocked devices and no level stores
    let err = find_latches(&subckt, "CLK", &BTreeMap::new()).unwrap_err().to_string();
    eprintln!("unheld: {err}");
    assert!(err.contains("no single clock level stores the pair MH, MS"), "{err}");

    // Each pin held at its active level (low) leaves a keeper without a pull-down or pull-up
    for pin in ["RESETn", "SETn"] {
        let mut active = held.clone();
        active.insert(pin.to_string(), false);
        let found = find_latches(&subckt, "CLK", &active);
        eprintln!("{pin} active: {:?}", found.as_ref().map(|l| l.len()).map_err(|e| e.to_string()));
        assert!(found.map(|l| l.len() != 2).unwrap_or(true), "{pin} held active still gives two latches");
    }
}

#[test]
fn set_and_reset_are_held_high_in_every_deck_and_never_struck() {
    let pulse = moat_watch::config::read_pulse(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("config/pulse.toml")).unwrap();
    let flop = moat_watch::cell::Cell::new(cell("DFFASRHQNx1", Flavour::R), roles("DFFASRHQNx1", Flavour::R)).unwrap();
    let entries = flop.entries(&pulse).unwrap();
    assert_eq!(entries.len(), 10);
    for e in &entries {
        eprintln!("set and reset: {}", e.label("tt"));
        assert!(!["SETn", "RESETn"].contains(&e.node.as_str()), "{}", e.label("tt"));
        let timing = moat_watch::deck::timing(e.depth, e.clock, &pulse, 1);
        let sources = flop.stimulus().sources(&timing, e.held, 0.7);
        for pin in ["SETn", "RESETn"] {
            let held: Vec<_> = sources.iter().filter(|s| s.node == pin).collect();
            assert_eq!(held.len(), 1, "{pin}");
            assert_eq!(held[0].points, [(0.0, 0.7)], "{pin} is held at the supply from time zero");
        }
    }
}
