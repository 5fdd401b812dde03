//! Deck generator

use crate::config::{Options, Pulse};
use crate::digest::sha256_hex;
use crate::search::Polarity;
use anyhow::{Context, Result};
use minijinja::Environment;
use serde::Serialize;
use std::sync::OnceLock;

/// Edge spacing and ramp of the stimulus, before the time scale
pub const EDGE_PS: f64 = 200.0;
pub const RAMP_PS: f64 = 10.0;

/// Share of the swing that a settled node must reach
pub const SETTLED_SHARE: f64 = 0.8;

fn templates() -> &'static Environment<'static> {
    static ENV: OnceLock<Environment<'static>> = OnceLock::new();
    ENV.get_or_init(|| {
        let mut env = Environment::new();
        for (name, text) in [
            ("pulse.sp.j2", include_str!("../decks/pulse.sp.j2")),
            ("strike.sp.j2", include_str!("../decks/strike.sp.j2")),
            ("capacitor.sp.j2", include_str!("../decks/capacitor.sp.j2")),
            ("model.sp.j2", include_str!("../decks/model.sp.j2")),
            ("vth.sp.j2", include_str!("../decks/vth.sp.j2")),
            ("arc.sp.j2", include_str!("../decks/arc.sp.j2")),
        ] {
            env.add_template(name, text).expect("deck templates parse");
        }
        env
    })
}

/// Hash of src/, decks/ and Cargo.lock, taken when the program was built
pub const SOURCE_SHA: &str = env!("MOAT_SOURCE_SHA");

/// Hash the program's sources with the stimulus and search settings, the charge lattice and the engine.
pub fn bench_sha(pulse: &Pulse, engine: &str) -> String {
    bench_sha_of(pulse, engine, crate::search::LATTICE_STEPS)
}

fn bench_sha_of(pulse: &Pulse, engine: &str, lattice_steps: u32) -> String {
    sha256_hex(format!("source={SOURCE_SHA} engine={engine} lattice={lattice_steps} {}", pulse.settings()).as_bytes())
}

#[derive(Clone, Debug, Default, Serialize)]
pub struct Provenance {
    pub card_sha: String,
    /// Path of the netlist file that holds the cell
    pub netlist: String,
    pub netlist_sha: String,
    pub osdi_sha: String,
    pub ngspice: String,
}

/// One piecewise-linear input, as (time in ps, volts) points.
#[derive(Clone, Debug, Serialize, PartialEq)]
pub struct Source {
    pub node: String,
    pub points: Vec<(f64, f64)>,
}

impl Source {
    /// Build a source from its start level and the edges that follow.
    pub fn from_edges(node: &str, start: bool, edges: &[(f64, bool)], ramp: f64, vdd: f64) -> Source {
        let volts = |bit: bool| if bit { vdd } else { 0.0 };
        let mut points = vec![(0.0, volts(start))];
        let mut level = start;
        for &(time, next) in edges {
            if next == level {
                continue;
            }
            points.push((time, volts(level)));
            points.push((time + ramp, volts(next)));
            level = next;
        }
        Source { node: node.to_string(), points }
    }

    pub fn constant(node: &str, bit: bool, vdd: f64) -> Source {
        Source::from_edges(node, bit, &[], 0.0, vdd)
    }
}

/// Times of one entry's stimulus, in ps.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Timing {
    /// Clock level at time zero and its edges
    pub clock_start: bool,
    pub clock_edges: Vec<(f64, bool)>,
    /// Time at which the data input takes the inverse of the held bit
    pub data_flip: f64,
    pub strike: f64,
    pub stop: f64,
    pub ramp: f64,
}

/// Walk the data through `depth` latches ahead of the one under test, then close it.
pub fn timing(depth: usize, storing_clock: bool, pulse: &Pulse, window: u32) -> Timing {
    let scale = pulse.time_scale;
    let edge = EDGE_PS * scale;

    // Alternate levels so that the last edge closes the latch under test
    let mut level = if depth.is_multiple_of(2) { !storing_clock } else { storing_clock };
    let clock_start = level;
    let mut clock_edges = Vec::new();
    for k in 0..=depth {
        level = !level;
        clock_edges.push((edge * (k + 1) as f64, level));
    }
    let data_flip = edge * (depth + 2) as f64;
    let strike = edge * (depth + 3) as f64;
    let span = (500.0 * scale).max(7.0 * pulse.tau_fall_ps + 300.0 * scale);
    Timing {
        clock_start,
        clock_edges,
        data_flip,
        strike,
        stop: strike + span * window as f64,
        ramp: RAMP_PS * scale,
    }
}

/// Times of an entry struck `offset` ps (times the scale) after the start of its last clock edge;
/// with no offset, the entry is struck in its held state.
pub fn timing_at(depth: usize, storing_clock: bool, pulse: &Pulse, window: u32, offset: Option<f64>) -> Timing {
    let mut t = timing(depth, storing_clock, pulse, window);
    if let Some(offset) = offset {
        let run_on = t.stop - t.strike;
        t.strike = last_edge(&t) + offset * pulse.time_scale;
        t.stop = t.strike + run_on;
    }
    t
}

/// Start of the ramp of the stimulus's last clock edge, which begins the storing phase of the latch under test.
pub fn last_edge(timing: &Timing) -> f64 {
    timing.clock_edges.last().map_or(0.0, |&(t, _)| t)
}

#[derive(Clone, Debug, Serialize)]
pub struct Strike {
    pub node: String,
    pub polarity: &'static str,
    pub charge: f64,
    pub scale: f64,
    pub tau_rise: f64,
    pub tau_fall: f64,
    pub time: f64,
}

impl Strike {
    pub fn new(node: &str, polarity: Polarity, charge: f64, pulse: &Pulse, time: f64) -> Strike {
        Strike {
            node: node.to_string(),
            polarity: polarity.name(),
            charge,
            scale: 1.0,
            tau_rise: pulse.tau_rise_ps,
            tau_fall: pulse.tau_fall_ps,
            time,
        }
    }
}

/// A rendered deck and the measures it declares.
#[derive(Clone, Debug)]
pub struct Deck {
    pub label: String,
    pub text: String,
    pub measures: Vec<String>,
    /// How the shared engine runs this deck as a fork; None for a whole run
    pub fork: Option<crate::engine::Fork>,
}

impl Deck {
    /// A deck that every engine runs whole.
    pub fn new(label: impl Into<String>, text: impl Into<String>, measures: Vec<String>) -> Deck {
        Deck { label: label.into(), text: text.into(), measures, fork: None }
    }
}

/// A model copy, written into a deck as its own `.model`.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct ModelCopy {
    pub name: String,
    pub kind: String,
    pub params: Vec<(String, String)>,
}

impl From<&crate::card::ModelCard> for ModelCopy {
    fn from(model: &crate::card::ModelCard) -> ModelCopy {
        ModelCopy { name: model.name.clone(), kind: model.kind.clone(), params: model.params.clone() }
    }
}

/// The aged PMOS model of an entry and the devices that use it.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct AgedDeck {
    pub age: String,
    pub dvth_mv: f64,
    /// Model the copy was made from
    pub base: String,
    pub model: ModelCopy,
    pub stressed: Vec<String>,
}

/// Render the `.model` lines of an aged copy on their own.
pub fn render_model(aged: &AgedDeck) -> Result<String> {
    let text = templates().get_template("model.sp.j2")?.render(minijinja::context! { aged => minijinja::value::Serde(aged) })?;
    Ok(text + "\n")
}

#[derive(Clone, Debug, Serialize)]
pub struct CellDeck<'a> {
    pub kind: &'static str,
    /// Engine that runs the search decks, named in the header
    pub engine: &'static str,
    pub cell: &'a str,
    pub latch: &'a str,
    pub node: &'a str,
    pub held: u8,
    pub clock: u8,
    pub corner: &'a str,
    pub card: String,
    pub osdi: String,
    pub provenance: &'a Provenance,
    pub options: &'a Options,
    pub temp: f64,
    pub vdd: f64,
    pub subckt: &'a str,
    pub ports: Vec<String>,
    pub sources: Vec<Source>,
    pub strike: Strike,
    pub unit_coulombs: f64,
    pub pre: f64,
    pub stop: f64,
    pub judged: Vec<String>,
    pub nodeset: Vec<(String, f64)>,
    pub expected: Vec<u8>,
    pub aged: Option<AgedDeck>,
    /// Threshold shifts written as delvtrand on the device lines, by their label
    pub variation: Option<String>,
    /// Nodes measured before the strike, in the zero-charge reference deck only
    pub nodes: Vec<String>,
    /// What the extracted view changed in the netlist; none in the plain view
    pub view_note: Option<String>,
    /// Strike time against the closing clock edge, in a window deck only
    pub strike_note: Option<String>,
    /// Judged nodes left out of the check before the strike, in a window deck only
    pub unchecked: Vec<String>,
}

pub fn measure_names(judged: usize, nodes: usize) -> Vec<String> {
    let mut names = Vec::new();
    for k in 0..judged {
        names.push(format!("pre_{k}"));
        names.push(format!("end_{k}"));
    }
    names.push("qdel".into());
    names.extend((0..nodes).map(|k| format!("node_{k}")));
    names
}

pub fn render_cell(label: String, deck: &CellDeck) -> Result<Deck> {
    let text = templates()
        .get_template("strike.sp.j2")?
        .render(minijinja::value::Serde(deck))
        .with_context(|| format!("rendering deck {label}"))?
        + "\n";
    Ok(Deck::new(label, text, measure_names(deck.judged.len(), deck.nodes.len())))
}

/// Constant-current threshold of one PMOS model.
#[derive(Clone, Debug, Serialize)]
pub struct VthDeck {
    pub model: String,
    pub card: String,
    pub card_sha: String,
    pub osdi: String,
    pub osdi_sha: String,
    pub ngspice: String,
    pub temp: f64,
    pub vdd: f64,
    pub drain: f64,
    pub vds: f64,
    pub current: f64,
    pub length_nm: f64,
}

pub fn render_vth(deck: &VthDeck) -> Result<Deck> {
    let text = templates().get_template("vth.sp.j2")?.render(minijinja::value::Serde(deck))? + "\n";
    Ok(Deck::new(format!("threshold of {} in {} at {} C", deck.model, deck.card, deck.temp), text, vec!["vg".into()]))
}

#[derive(Clone, Debug, Serialize)]
pub struct CapacitorDeck<'a> {
    pub capacitance_ff: f64,
    pub vdd: f64,
    pub options: &'a Options,
    pub strike: Strike,
    pub unit_coulombs: f64,
    pub stop: f64,
}

pub fn render_capacitor(deck: &CapacitorDeck) -> Result<Deck> {
    let text = templates().get_template("capacitor.sp.j2")?.render(minijinja::value::Serde(deck))? + "\n";
    Ok(Deck::new(format!("capacitor {} fC {}", deck.strike.charge, deck.strike.polarity), text, vec!["end_0".into(), "qdel".into()]))
}

/// Render the deck of one arc edge, which measures when its input and output cross their thresholds.
pub fn render_arc(label: String, deck: &impl Serialize) -> Result<Deck> {
    let text = templates()
        .get_template("arc.sp.j2")?
        .render(minijinja::value::Serde(deck))
        .with_context(|| format!("rendering deck {label}"))?
        + "\n";
    Ok(Deck::new(label, text, vec!["input_at".into(), "output_at".into()]))
}

/// Replace the charge scale of a written playback deck.
pub fn with_scale(text: &str, scale: f64) -> Result<String> {
    let mut found = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if line.starts_with(".param scale=") {
                found += 1;
                format!(".param scale={scale}")
            } else {
                line.to_string()
            }
        })
        .collect();
    anyhow::ensure!(found == 1, "the deck has {found} '.param scale=' lines, not one");
    Ok(lines.join("\n") + "\n")
}

/// Read the measure names that a written deck declares.
pub fn declared_measures(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            (words.next()? == ".measure").then(|| words.nth(1).map(str::to_lowercase))?
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pulse() -> Pulse {
        Pulse { tau_rise_ps: 2.0, tau_fall_ps: 20.0, ceiling_fc: 10.0, time_scale: 1.0 }
    }

    #[test]
    fn master_timing_closes_at_200ps() {
        let t = timing(0, true, &pulse(), 1);
        assert!(!t.clock_start);
        assert_eq!(t.clock_edges, vec![(200.0, true)]);
        assert_eq!((t.data_flip, t.strike, t.stop), (400.0, 600.0, 1100.0));
    }

    #[test]
    fn slave_timing_captures_then_closes() {
        let t = timing(1, false, &pulse(), 2);
        assert!(!t.clock_start);
        assert_eq!(t.clock_edges, vec![(200.0, true), (400.0, false)]);
        assert_eq!((t.data_flip, t.strike), (600.0, 800.0));
        assert_eq!(t.stop, 800.0 + 1000.0);
    }

    #[test]
    fn a_strike_offset_counts_from_the_last_edge_and_keeps_the_run_on() {
        let mut p = pulse();
        let master = timing_at(0, true, &p, 1, Some(-5.0));
        assert_eq!((master.strike, master.stop), (195.0, 695.0));
        let slave = timing_at(1, false, &p, 2, Some(6.0));
        assert_eq!((slave.strike, slave.stop), (406.0, 1406.0));
        assert_eq!(timing_at(1, false, &p, 2, None), timing(1, false, &p, 2));
        // The offset scales with the stimulus
        p.time_scale = 2.0;
        let slow = timing_at(0, true, &p, 1, Some(10.0));
        assert_eq!((slow.strike, slow.data_flip), (420.0, 800.0));
    }

    #[test]
    fn long_fall_time_sets_the_window() {
        let mut p = pulse();
        p.tau_fall_ps = 200.0;
        let t = timing(0, true, &p, 1);
        assert_eq!(t.stop - t.strike, 1700.0);
    }

    #[test]
    fn source_points_ramp_each_edge() {
        let s = Source::from_edges("CLK", false, &[(200.0, true), (400.0, false)], 10.0, 0.7);
        assert_eq!(s.points, vec![(0.0, 0.0), (200.0, 0.0), (210.0, 0.7), (400.0, 0.7), (410.0, 0.0)]);
    }

    #[test]
    fn bench_sha_names_the_lattice() {
        let p = pulse();
        assert_eq!(bench_sha(&p, "shared"), bench_sha_of(&p, "shared", 97));
        assert_ne!(bench_sha_of(&p, "shared", 97), bench_sha_of(&p, "shared", 98));
        assert_ne!(bench_sha(&p, "shared"), bench_sha(&p, "batch"));
    }

    #[test]
    fn scale_line_is_replaced_once() {
        let text = "* t\n.param q=1\n.param scale=1\n.end\n";
        assert!(with_scale(text, 1.05).unwrap().contains(".param scale=1.05\n"));
        assert!(with_scale("* t\n.end\n", 1.05).is_err());
    }
}
