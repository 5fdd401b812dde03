//! Hand check of the charge chain on a capacitor

use moat_watch::config::{Options, Pulse};
use moat_watch::deck::{render_capacitor, CapacitorDeck, Strike};
use moat_watch::pool::Pool;
use moat_watch::search::{search, Oracle, Outcome, Polarity, Settings, Side};
use std::path::PathBuf;

const VDD: f64 = 0.7;
const CAPACITANCE_FF: f64 = 1.0;
/// One charge unit of the kit's Liberty: 1 mA times 1 ps
const UNIT_COULOMBS: f64 = 1e-15;

/// A 1 fF node held at VDD; it flips when a strike takes it below mid-rail.
struct Capacitor {
    pool: Pool,
    options: Options,
    pulse: Pulse,
    runs: u32,
}

impl Capacitor {
    fn new(dir: &std::path::Path) -> Capacitor {
        let osdi = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"))
            .join("asap7/models/osdi/bsimcmg.osdi");
        Capacitor {
            pool: Pool::new(dir, 1, &osdi, 1).unwrap(),
            options: moat_watch::config::read_options(&project("config/options.toml")).unwrap(),
            pulse: moat_watch::config::read_pulse(&project("config/pulse.toml")).unwrap(),
            runs: 0,
        }
    }
}

fn project(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

impl Oracle for Capacitor {
    fn run(&mut self, charge: f64, polarity: Polarity, window: u32) -> anyhow::Result<Outcome> {
        let stop = 100.0 + (7.0 * self.pulse.tau_fall_ps + 300.0) * window as f64;
        let deck = render_capacitor(&CapacitorDeck {
            capacitance_ff: CAPACITANCE_FF,
            vdd: VDD,
            options: &self.options,
            strike: Strike::new("node", polarity, charge, &self.pulse, 100.0),
            unit_coulombs: UNIT_COULOMBS,
            stop,
        })?;
        let values = self.pool.simulate(&deck)?;
        self.runs += 1;
        let delivered = values["qdel"];
        anyhow::ensure!(
            (delivered - charge).abs() <= 0.01 * charge,
            "delivered {delivered} for {charge}"
        );
        let v = values["end_0"];
        eprintln!("  capacitor {charge:.5} {}: {v:.4} V, delivered {delivered:.5}", polarity.name());

        // Compare the delivered-charge measure with C times the voltage step
        let moved = CAPACITANCE_FF * 1e-15 * (v - VDD).abs() / UNIT_COULOMBS;
        anyhow::ensure!(
            charge == 0.0 || (moved - delivered).abs() <= 0.005 * charge,
            "delivered {delivered} but C dV is {moved}"
        );
        Ok(if v < VDD / 2.0 { Outcome::Flipped } else { Outcome::Intact })
    }
}

/// C VDD / 2 in the charge unit
fn hand_value() -> f64 {
    CAPACITANCE_FF * 1e-15 * VDD / 2.0 / UNIT_COULOMBS
}

#[test]
fn capacitor_qcrit_matches_c_vdd_over_two() {
    eprintln!("hand check: 1 fF at 0.7 V, expecting {:.3} fC", hand_value());
    let dir = tempfile::tempdir().unwrap();
    let mut cap = Capacitor::new(dir.path());
    let result = search(&mut cap, Polarity::towards_other_rail(true), &Settings::new(10.0)).unwrap();
    eprintln!("hand check: {:.5} fC in {} runs", result.estimate, result.runs);
    assert!(result.converged, "{result:?}");
    assert_eq!(result.polarity, Some(Polarity::Sink), "a node held high flips by sinking current");
    assert!((result.estimate - hand_value()).abs() <= 0.01 * hand_value(), "{result:?}");
}

#[test]
fn wrong_first_polarity_settles_at_the_ceiling() {
    eprintln!("hand check: pushing the high node first");
    let dir = tempfile::tempdir().unwrap();
    let mut cap = Capacitor::new(dir.path());
    let result = search(&mut cap, Polarity::Source, &Settings::new(10.0)).unwrap();
    assert_eq!(result.sides[0], (Polarity::Source, Side::NoFlip));
    assert!(result.converged);
    assert_eq!(result.polarity, Some(Polarity::Sink));
    assert!((result.estimate - hand_value()).abs() <= 0.01 * hand_value(), "{result:?}");
}
