//! Finder table of the six cells

use moat_watch::finder::{find_latches, joined_nodes};
use moat_watch::netlist::{read_subckt, Subckt};
use std::path::PathBuf;

fn kit_netlist() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    PathBuf::from(root).join("asap7/netlist/asap7sc7p5t_28_R.cdl")
}

fn cell(name: &str) -> Subckt {
    read_subckt(&kit_netlist(), &format!("{name}_ASAP7_75t_R")).unwrap()
}

/// Cell, latch, keeper node, partner, keeper devices, storing clock level
///
/// The finder names a lone latch "latch"; a clock gate's is renamed "enable latch" by the cell.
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
    for name in ["DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx1", "DLLx2", "ICGx3"] {
        eprintln!("finder: {name}");
        let latches = find_latches(&cell(name), "CLK").unwrap();
        let expected: Vec<_> = TABLE.iter().filter(|row| row.0 == name).collect();
        assert_eq!(latches.len(), expected.len(), "{name}: latch count");
        for (latch, row) in latches.iter().zip(expected) {
            assert_eq!(latch.name, row.1, "{name}");
            assert_eq!(latch.pair(), [row.2, row.3], "{name} {}", row.1);
            assert_eq!(latch.keeper_devices, row.4, "{name} {}", row.1);
            assert_eq!(latch.storing_clock, row.5, "{name} {}", row.1);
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
    for (name, rows) in expected {
        eprintln!("joined nodes: {name}");
        let subckt = cell(name);
        let latches = find_latches(&subckt, "CLK").unwrap();
        let joined: Vec<Vec<String>> = latches.iter().map(|l| joined_nodes(&subckt, "CLK", l).unwrap()).collect();
        assert_eq!(joined, rows.iter().map(|r| r.iter().map(|s| s.to_string()).collect::<Vec<_>>()).collect::<Vec<_>>(), "{name}");
    }
}

#[test]
fn signoff_copy_gives_the_same_text() {
    let copy = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/signoff_cells.spice");
    for short in ["DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx1", "DLLx2", "ICGx3"] {
        let name = &format!("{short}_ASAP7_75t_R");
        eprintln!("canonical text: {name}");
        let kit = read_subckt(&kit_netlist(), name).unwrap();
        let signoff = read_subckt(&copy, name).unwrap();
        assert_eq!(kit.canonical_text(), signoff.canonical_text());
    }
}

#[test]
fn garbled_netlist_fails() {
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("garbled.cdl");
    let text = std::fs::read_to_string(kit_netlist()).unwrap();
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
    let liberty = moat_watch::kit::kit_corners(pdk.as_ref(), flow.as_ref()).remove(0).liberty;
    let roles = moat_watch::kit::read_pin_roles(&liberty, "ICGx3_ASAP7_75t_R").unwrap();
    let gate = moat_watch::cell::Cell::new(cell("ICGx3"), roles).unwrap();
    assert_eq!(gate.latches[0].name, "enable latch");
}
