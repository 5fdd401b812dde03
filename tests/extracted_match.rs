//! Extracted view of the first-release cells

use moat_watch::cell::Cell;
use moat_watch::flavour::{Flavour, ALL};
use moat_watch::layout::Layout;
use moat_watch::netlist::{parse_subckt, read_subckt, subckt_names, Subckt};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The six cells of the first release, which the bench qcrit holds
const FIRST: [&str; 6] = ["DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx1", "DLLx2", "ICGx3"];

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"))
}

fn plain(name: &str, flavour: Flavour) -> Subckt {
    read_subckt(&flavour.netlist(&pdk()), &flavour.cell(name)).unwrap()
}

/// The flavour's extraction: its path and its text.
fn extraction(flavour: Flavour) -> (PathBuf, String) {
    let path = pdk().join(format!("asap7/netlist/asap7sc7p5t_28_{}.sp", flavour.name()));
    let text = std::fs::read_to_string(&path).unwrap();
    (path, text)
}

/// Pin roles of a cell from the kit Liberty of its flavour at the first kit corner.
fn roles(name: &str, flavour: Flavour) -> moat_watch::kit::PinRoles {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must name the flow folder");
    let liberty = moat_watch::kit::kit_corners(&pdk(), flow.as_ref(), flavour).remove(0).liberty;
    moat_watch::kit::read_pin_roles(&liberty, &flavour.cell(name)).unwrap()
}

/// Latches, joined nodes and probes of a cell, as the finder tables them.
fn table(cell: &Cell) -> (Vec<moat_watch::finder::Latch>, Vec<Vec<String>>, Vec<String>) {
    (cell.latches.clone(), cell.joined.clone(), cell.probes.clone())
}

#[test]
fn first_release_cells_match_and_find_the_same_latches() {
    let mut checked = 0;
    for flavour in ALL {
        let (path, text) = extraction(flavour);
        for name in FIRST {
            let plain = plain(name, flavour);
            let layout = Layout::parse(&text, &path, &plain).unwrap();
            let fingers: usize = plain.devices.iter().map(|d| layout.fingers(&d.name).unwrap().len()).sum();
            eprintln!(
                "match: {name} {flavour}: {} plain devices, {fingers} extracted, {} shorted",
                plain.devices.len(),
                layout.shorted
            );
            for (a, b) in plain.devices.iter().zip(&layout.merged.devices) {
                assert_eq!((&a.name, &a.model, &a.nfin), (&b.name, &b.model, &b.nfin), "{name} {flavour}");
            }
            let roles = roles(name, flavour);
            let plain_cell = Cell::new(plain, roles.clone()).unwrap();
            let extracted = Cell::extracted(layout, roles).unwrap();
            eprintln!("  latches {:?}, probes {:?}", plain_cell.latches.iter().map(|l| l.pair()).collect::<Vec<_>>(), plain_cell.probes);
            assert_eq!(table(&extracted), table(&plain_cell), "{name} {flavour}");
            let layout = extracted.layout.as_ref().unwrap();
            for net in &extracted.probes {
                eprintln!("  {net} is {} at {}", layout.extracted_net(net).unwrap(), layout.terminal(net).unwrap());
            }
            checked += 1;
        }
    }
    assert_eq!(checked, 18);
}

#[test]
fn dhlx1_mh_is_net_8() {
    for flavour in ALL {
        let (path, text) = extraction(flavour);
        let layout = Layout::parse(&text, &path, &plain("DHLx1", flavour)).unwrap();
        eprintln!("DHLx1 {flavour}: MH is {} struck at {}", layout.extracted_net("MH").unwrap(), layout.terminal("MH").unwrap());
        assert_eq!(layout.extracted_net("MH").unwrap(), "%8");
        assert_eq!(layout.terminal("MH").unwrap(), "N_M3_d");
        assert_eq!(layout.shorted, 3, "the three 1e-5 ohm resistors");
        assert_eq!(layout.fingers("NMM4").unwrap(), ["NM3"]);

        // Sum the capacitance on MH to ground and to other nets
        let deck = layout.text(&[], &BTreeMap::new(), &BTreeMap::new()).unwrap();
        let terminals = layout.terminals("MH").unwrap();
        let header = format!(".subckt PM_{}%8 ", flavour.cell("DHLx1"));
        let mut ground = 0.0;
        let mut coupling = 0.0;
        let mut inside = false;
        for line in deck.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if line.starts_with(&header) {
                inside = true;
            } else if line.starts_with(".ends") {
                inside = false;
            } else if inside && words[0].starts_with('c') && words[2] == "vss" {
                ground += femtofarads(words[3]);
            } else if words[0].starts_with("cc_") && words[1..3].iter().any(|n| terminals.iter().any(|t| t == n)) {
                coupling += femtofarads(words[3]);
            }
        }
        eprintln!("DHLx1 {flavour}: MH has {ground:.4} fF to ground and {coupling:.4} fF of coupling");
        assert_eq!(format!("{ground:.2} {coupling:.2}"), "0.19 0.34");
    }
}

/// A capacitance of the extraction, written in fF or in F, in fF.
fn femtofarads(value: &str) -> f64 {
    match value.strip_suffix('f') {
        Some(femto) => femto.parse().unwrap(),
        None => value.parse::<f64>().unwrap() * 1e15,
    }
}

#[test]
fn icgx3_solutions_give_the_same_storage_names() {
    for flavour in ALL {
        let (path, text) = extraction(flavour);
        let plain = plain("ICGx3", flavour);
        let solutions = Layout::solutions(&text, &path, &plain).unwrap();
        eprintln!("ICGx3 {flavour}: {} solutions", solutions.len());
        assert_eq!(solutions.len(), 2);
        assert_eq!(solutions[0], Layout::parse(&text, &path, &plain).unwrap(), "parse takes the first solution");
        let mut stacks = Vec::new();
        let mut tables = Vec::new();
        for layout in solutions {
            let pair = [layout.extracted_net("net056").unwrap().to_string(), layout.extracted_net("net059").unwrap().to_string()];
            eprintln!("  net056 is {}, net059 is {}", pair[0], pair[1]);
            stacks.push(pair);
            tables.push(table(&Cell::extracted(layout, roles("ICGx3", flavour)).unwrap()));
        }
        stacks.sort();
        assert_eq!(stacks, [["%16__2", "%17"], ["%17", "%16__2"]]);
        assert_eq!(tables[0], tables[1]);
        assert_eq!(tables[0], table(&Cell::new(plain, roles("ICGx3", flavour)).unwrap()));
    }
}

#[test]
fn sdfhx1_noxref_nets_are_nets_of_their_own() {
    for flavour in ALL {
        let (path, text) = extraction(flavour);
        let layout = Layout::parse(&text, &path, &plain("SDFHx1", flavour)).unwrap();
        let mut bare = Vec::new();
        for net in ["net0166", "net0167", "net0118"] {
            let terminals = layout.terminals(net).unwrap();
            eprintln!("SDFHx1 {flavour}: {net} is {} with terminals {terminals:?}", layout.extracted_net(net).unwrap());
            assert_eq!(terminals, [layout.extracted_net(net).unwrap()]);
            assert_eq!(layout.terminal(net).unwrap(), terminals[0]);
            bare.push(terminals[0].clone());
        }
        bare.sort();
        assert_eq!(bare, ["noxref_15", "noxref_17", "noxref_21"]);
    }
}

#[test]
fn dfflqx4_fingers_merge_to_the_plain_devices() {
    for flavour in ALL {
        let (path, text) = extraction(flavour);
        let plain = plain("DFFLQx4", flavour);
        let layout = Layout::parse(&text, &path, &plain).unwrap();
        let fins = |s: &Subckt| s.devices.iter().map(|d| d.nfin.parse::<u32>().unwrap()).sum::<u32>();
        let fingers: usize = plain.devices.iter().map(|d| layout.fingers(&d.name).unwrap().len()).sum();
        eprintln!("DFFLQx4 {flavour}: {} plain devices, {fingers} fingers, {} and {} fins", plain.devices.len(), fins(&plain), fins(&layout.merged));
        assert_eq!((plain.devices.len(), fingers, fins(&plain), fins(&layout.merged)), (26, 34, 70, 70));
    }
}

#[test]
fn no_plain_cell_has_parallel_devices() {
    for flavour in ALL {
        let path = flavour.netlist(&pdk());
        let text = std::fs::read_to_string(&path).unwrap();
        let (mut cells, mut empty) = (0, 0);
        for name in subckt_names(&path).unwrap() {
            let Ok(subckt) = parse_subckt(&text, &name) else {
                empty += 1;
                continue;
            };
            cells += 1;
            for (i, a) in subckt.devices.iter().enumerate() {
                for b in &subckt.devices[i + 1..] {
                    let mut pairs = [[&a.drain, &a.source], [&b.drain, &b.source]];
                    pairs.iter_mut().for_each(|p| p.sort());
                    let same = (&a.model, &a.gate, &a.bulk) == (&b.model, &b.gate, &b.bulk) && pairs[0] == pairs[1];
                    assert!(!same, "{name}: {} and {} are in parallel", a.name, b.name);
                }
            }
        }
        eprintln!("parallel devices: {flavour}: none in {cells} cells ({empty} without devices)");
        assert!(cells > 200, "{cells}");
    }
}

/// Values that ngspice prints as `name = value`.
fn printed(log: &str) -> BTreeMap<String, f64> {
    log.lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            Some((name.trim().to_string(), value.split_whitespace().next()?.parse().ok()?))
        })
        .collect()
}

fn run_ngspice(dir: &Path, name: &str, deck: &str) -> (String, bool) {
    let path = dir.join(name);
    std::fs::write(&path, deck).unwrap();
    let out = Command::new("ngspice").arg("-b").arg(&path).current_dir(dir).output().expect("ngspice starts");
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(path.with_extension("log"), &log).unwrap();
    (log, out.status.success())
}

#[test]
fn extracted_dhlx1_runs_in_ngspice() {
    let flavour = Flavour::R;
    let (path, text) = extraction(flavour);
    let layout = Layout::parse(&text, &path, &plain("DHLx1", flavour)).unwrap();
    let osdi = moat_watch::setup::osdi_path().unwrap();
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must name the flow folder");
    let card = moat_watch::kit::kit_corners(&pdk(), flow.as_ref(), flavour).remove(0).card;
    let subckt = layout.text(&["MH".to_string()], &BTreeMap::new(), &BTreeMap::new()).unwrap();
    let ports = [&layout.merged.pins[..], &["MH".to_string()]].concat().join(" ");
    let strike = layout.terminal("MH").unwrap();
    let inner = layout.terminals("MH").unwrap().iter().find(|t| *t != strike).unwrap().to_ascii_lowercase();

    // Hold D high with CLK high, close the latch, drop D, then open it again
    let deck = format!(
        "* moat-watch smoke deck: extracted {cell}, MH exposed
.control
pre_osdi {osdi}
.endc
.include {card}
.option reltol=1e-4 abstol=1e-12 method=gear
.temp 25

{subckt}
Xcell {ports} {cell}

Vdd VDD 0 0.7
Vss VSS 0 0
VCLK CLK 0 PWL(0 0.7 100p 0.7 110p 0 400p 0 410p 0.7)
VD D 0 PWL(0 0.7 200p 0.7 210p 0)

.control
op
print v(q) v(mh) v(xcell.{inner})
tran 1p 700p 0 1p
meas tran q_held find v(q) at=390p
meas tran mh_held find v(mh) at=390p
meas tran q_open find v(q) at=690p
meas tran mh_open find v(mh) at=690p
.endc
.end
",
        cell = layout.merged.name,
        osdi = osdi.display(),
        card = card.display(),
        inner = inner,
    );
    let dir = tempfile::tempdir().unwrap();
    eprintln!("ngspice: extracted DHLx1 R, {} shorted resistors", layout.shorted);
    let (log, ok) = run_ngspice(dir.path(), "dhlx1.sp", &deck);
    let values = printed(&log);
    eprintln!("ngspice: {values:?}");
    assert!(ok, "{log}");
    for (name, want) in [("v(q)", 0.7), ("v(mh)", 0.0), (&format!("v(xcell.{inner})"), 0.0), ("q_held", 0.7), ("mh_held", 0.0), ("q_open", 0.0), ("mh_open", 0.7)] {
        let got = *values.get(name).unwrap_or_else(|| panic!("{name} missing from the log:\n{log}"));
        assert!((got - want).abs() < 0.05, "{name} = {got}, want {want}\n{log}");
    }
}
