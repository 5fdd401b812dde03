//! Zero-charge reference runs of every entry

use moat_watch::config::{read_options, read_pulse};
use moat_watch::deck::Provenance;
use moat_watch::kit::{kit_corners, read_liberty_header, read_pin_roles};
use moat_watch::netlist::read_subckt;
use moat_watch::pool::Pool;
use moat_watch::run::{reference_run, Cell, Corner, CornerRun};
use std::collections::BTreeMap;
use std::path::PathBuf;

fn env_path(name: &str) -> PathBuf {
    PathBuf::from(std::env::var(name).unwrap_or_else(|_| panic!("{name} must be set")))
}

#[test]
fn every_entry_holds_its_state_without_a_strike() {
    let project = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let options = read_options(&project.join("config/options.toml")).unwrap();
    let pulse = read_pulse(&project.join("config/pulse.toml")).unwrap();
    let pdk = env_path("PDK_ROOT");
    let kit = kit_corners(&pdk, &env_path("FLOW_HOME")).remove(0);
    let header = read_liberty_header(&kit.liberty).unwrap();
    let corner = Corner {
        name: kit.name.clone(),
        card: kit.card.clone(),
        vdd: header.vdd,
        temp: header.temperature,
        unit: header.charge_unit().unwrap(),
    };
    let osdi = pdk.join("asap7/models/osdi/bsimcmg.osdi");
    let dir = tempfile::tempdir().unwrap();
    let pool = Pool::new(dir.path(), 1, &osdi, 1).unwrap();
    let netlist = pdk.join("asap7/netlist/asap7sc7p5t_28_R.cdl");

    let mut runs = 0;
    for name in ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"] {
        let cell = Cell::new(read_subckt(&netlist, name).unwrap(), read_pin_roles(&kit.liberty, name).unwrap()).unwrap();
        let provenance = Provenance {
            card_sha: "test".into(),
            netlist_sha: "test".into(),
            osdi_sha: "test".into(),
            ngspice: "test".into(),
        };
        let context = CornerRun {
            corner: &corner,
            options: &options,
            pulse: &pulse,
            osdi: &osdi,
            provenance: BTreeMap::from([(name.to_string(), provenance)]),
            pool: &pool,
            deck_dir: dir.path().join("decks"),
        };
        for entry in cell.entries(&pulse).unwrap() {
            eprintln!("reference: {}", entry.label("tt"));
            let values = reference_run(&context, &cell, &entry).unwrap();
            assert!(values["qdel"].abs() < 1e-6);
            runs += 1;
        }
    }
    assert_eq!(runs, 14, "10 entries of DFFHQNx1 and 4 of DHLx1");
}
