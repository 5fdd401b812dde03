//! Finder table of the six cells in three flavours

use moat_watch::finder::{find_latches, joined_nodes};
use moat_watch::flavour::{Flavour, ALL};
use moat_watch::netlist::{read_subckt, Subckt};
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
/// The rows were written by reading the R netlist; the L and SL netlists of these cells hold
/// the same devices and nets with lvt and slvt models, so one table serves every flavour.
const TABLE: &[(&str, &str, &str, &str, &[&str], bool)] = &[
    ("DFFHQNx1", "master", "MH", "MS", &["NMM10", "NMM11", "NMM8", "NMM9"], true),
    ("DFFHQNx1", "slave", "SH", "SS", &["NMM16", "NMM17", "NMM18", "NMM19"], false),
    ("DFFLQx4", "master", "MH", "MS", &["NMM10", "NMM11", "NMM8", "NMM9"], false),
    ("DFFLQx4", "slave", "SH", "SS", &["NMM16", "NMM17", "NMM18", "NMM19"], true),
    ("SDFHx1", "master", "MH", "MS", &["NMM10", "NMM11", "NMM8", "NMM9"], true),
    ("SDFHx1", "slave", "SH", "SS", &["NMM16", "NMM17", "NMM18", "NMM19"], false),
    ("DHLx1", "latch", "MH", "net088", &["NMM10", "NMM11", "NMM8", "NMM9"], false),
    ("DLLx2", "latch", "MH", "net085", &["NMM10", "NMM11", "NMM8", "NMM9"], true),
    ("ICGx3", "latch", "MH", "MS", &["NMM10", "NMM11", "NMM8", "NMM9"], true),
];

#[test]
fn finder_matches_the_table() {
    let mut held = 0;
    for (flavour, name) in ALL.iter().flat_map(|f| CELLS.iter().map(move |n| (*f, *n))) {
        eprintln!("finder: {name} {flavour}");
        held += 1;
        let latches = find_latches(&cell(name, flavour), "CLK").unwrap();
        let expected: Vec<_> = TABLE.iter().filter(|row| row.0 == name).collect();
        assert_eq!(latches.len(), expected.len(), "{name}: latch count");
        for (latch, row) in latches.iter().zip(expected) {
            assert_eq!(latch.name, row.1, "{name}");
            assert_eq!(latch.pair(), [row.2, row.3], "{name} {}", row.1);
            assert_eq!(latch.keeper_devices, row.4, "{name} {}", row.1);
            assert_eq!(latch.storing_clock, row.5, "{name} {}", row.1);
        }
    }
    assert_eq!(held, 18, "six cells in each of three flavours");
}

const CELLS: [&str; 6] = ["DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx1", "DLLx2", "ICGx3"];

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
    // The pass gate conducts while the master stores, joining MS to SH
    let expected: &[(&str, &[&[&str]])] = &[
        ("DFFHQNx1", &[&["SH"], &[]]),
        ("DFFLQx4", &[&["SH"], &[]]),
        ("SDFHx1", &[&["SH"], &[]]),
        ("DHLx1", &[&[]]),
        ("DLLx2", &[&[]]),
        ("ICGx3", &[&[]]),
    ];
    for (flavour, (name, rows)) in ALL.iter().flat_map(|f| expected.iter().map(move |e| (*f, e))) {
        eprintln!("joined nodes: {name} {flavour}");
        let subckt = cell(name, flavour);
        let latches = find_latches(&subckt, "CLK").unwrap();
        let joined: Vec<Vec<String>> = latches.iter().map(|l| joined_nodes(&subckt, "CLK", l).unwrap()).collect();
        assert_eq!(joined, rows.iter().map(|r| r.iter().map(|s| s.to_string()).collect::<Vec<_>>()).collect::<Vec<_>>(), "{name}");
    }
}

#[test]
fn signoff_copy_gives_the_same_text() {
    let fixture = |name: &str| PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures").join(name);
    let copies: [(Flavour, &str, &[&str]); 3] = [
        (Flavour::R, "signoff_cells.spice", &CELLS),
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

#[test]
fn clock_gate_latch_is_named_enable_latch() {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must name the flow folder");
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    for flavour in ALL {
        let liberty = moat_watch::kit::kit_corners(pdk.as_ref(), flow.as_ref(), flavour).remove(0).liberty;
        let roles = moat_watch::kit::read_pin_roles(&liberty, &flavour.cell("ICGx3")).unwrap();
        let gate = moat_watch::cell::Cell::new(cell("ICGx3", flavour), roles).unwrap();
        assert_eq!(gate.latches[0].name, "enable latch", "{flavour}");
    }
}
