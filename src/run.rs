//! Characterisation run

use crate::config::{Options, Pulse};
use crate::deck::{self, CellDeck, Provenance, Source, Strike, Timing};
use crate::finder::{find_latches, joined_nodes, Graph, Latch, Level};
use crate::kit::{CellKind, ChargeUnit, PinRoles};
use crate::netlist::Subckt;
use crate::playback::{self, classify, Playback};
use crate::pool::Pool;
use crate::search::{search, Oracle, Outcome, Polarity, SearchResult, Settings};
use crate::table::Key;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// Delivered charge may differ from the asked charge by this share
pub const CHARGE_TOLERANCE_PCT: f64 = 1.0;
/// Delivered charge of the zero-charge reference run must stay below this
pub const REFERENCE_CHARGE_LIMIT: f64 = 1e-6;

/// Check the delivered charge and return its error in percent.
pub fn charge_error_pct(asked: f64, delivered: f64) -> Result<f64> {
    if asked == 0.0 {
        if delivered.abs() >= REFERENCE_CHARGE_LIMIT {
            bail!("the zero-charge run delivered {delivered:e}");
        }
        return Ok(0.0);
    }
    let error = 100.0 * (delivered - asked).abs() / asked;
    if error.is_nan() || error > CHARGE_TOLERANCE_PCT {
        bail!("delivered {delivered:.5} for {asked:.5} ({error:.2}% off); the window is too short or maxstep too coarse");
    }
    Ok(error)
}

/// One corner as simulated: card, supply, temperature and units.
#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    pub card: PathBuf,
    pub vdd: f64,
    pub temp: f64,
    pub unit: ChargeUnit,
}

impl Corner {
    /// Mark a temperature outside -40 to 125 C.
    pub fn extrapolated(&self) -> bool {
        crate::corners::extrapolated(self.temp)
    }
}

/// One cell ready to simulate.
#[derive(Clone, Debug)]
pub struct Cell {
    pub subckt: Subckt,
    pub roles: PinRoles,
    pub latches: Vec<Latch>,
    /// Nodes joined to each latch by a switch that conducts while it stores
    pub joined: Vec<Vec<String>>,
    pub probes: Vec<String>,
    /// SHA-256 of the subcircuit as read from the netlist, before the bench uses it
    pub netlist_sha: String,
}

impl Cell {
    pub fn new(subckt: Subckt, roles: PinRoles) -> Result<Cell> {
        let netlist_sha = subckt.sha256();
        for pin in [&roles.clock, &roles.data, &roles.output] {
            if !subckt.pins.contains(pin) {
                bail!("{}: Liberty pin {pin} is not a port of the netlist", subckt.name);
            }
        }
        let mut latches = find_latches(&subckt, &roles.clock)?;
        if roles.kind == CellKind::ClockGate && latches.len() == 1 {
            latches[0].name = "enable latch".into();
        }
        let joined = latches
            .iter()
            .map(|l| joined_nodes(&subckt, &roles.clock, l))
            .collect::<Result<Vec<_>>>()?;
        let mut probes: Vec<String> = latches
            .iter()
            .flat_map(|l| l.pair().map(str::to_string))
            .chain(joined.iter().flatten().cloned())
            .collect();
        probes.sort();
        probes.dedup();
        Ok(Cell { subckt, roles, latches, joined, probes, netlist_sha })
    }

    /// Build the four entries of every latch, and two for each switch-joined node.
    pub fn entries(&self, pulse: &Pulse) -> Result<Vec<Entry>> {
        let graph = Graph::new(&self.subckt)?;
        let mut entries = Vec::new();
        for (latch, joined) in self.latches.iter().zip(&self.joined) {
            // Judge the pair and output; a strike through a switch is judged on every latch
            let pair: Vec<String> = latch.pair().iter().map(|n| n.to_string()).collect();
            let everything: Vec<String> = self.latches.iter().flat_map(|l| l.pair().map(str::to_string)).collect();
            let mut struck: Vec<(String, Vec<String>)> =
                pair.iter().map(|n| (n.clone(), pair.clone())).collect();
            struck.extend(joined.iter().map(|n| (n.clone(), everything.clone())));
            for (node, nodes) in &struck {
                for held in [false, true] {
                    let timing = deck::timing(latch.depth, latch.storing_clock, pulse, 1);
                    let levels = self.settle(&graph, &timing, held);
                    let initial = self.initial_levels(&graph, &timing, held);
                    let mut judged = nodes.clone();
                    if !judged.contains(node) {
                        judged.push(node.clone());
                    }
                    judged.push(self.roles.output.clone());
                    let mut expected = Vec::new();
                    for n in &judged {
                        match levels.get(n).and_then(|l| l.bit()) {
                            Some(bit) => expected.push(bit),
                            None => bail!(
                                "{}: the stimulus leaves {n} unknown for the {} held at {}",
                                self.subckt.name,
                                latch.name,
                                held as u8
                            ),
                        }
                    }
                    entries.push(Entry {
                        cell: self.subckt.name.clone(),
                        latch: latch.name.clone(),
                        node: node.to_string(),
                        held,
                        node_level: expected[judged.iter().position(|n| n == node).context("struck node is judged")?],
                        clock: latch.storing_clock,
                        depth: latch.depth,
                        judged,
                        expected,
                        nodeset: initial,
                    });
                }
            }
        }
        Ok(entries)
    }

    /// Input levels in time order: clock edges and the data flip.
    fn input_phases(&self, timing: &Timing, held: bool) -> Vec<BTreeMap<String, bool>> {
        let mut events: Vec<(f64, Option<bool>, Option<bool>)> =
            timing.clock_edges.iter().map(|&(t, level)| (t, Some(level), None)).collect();
        events.push((timing.data_flip, None, Some(!held)));
        events.sort_by(|a, b| a.0.total_cmp(&b.0));

        let (mut clock, mut data) = (timing.clock_start, held);
        let mut phases = vec![self.inputs(clock, data)];
        for (_, c, d) in events {
            clock = c.unwrap_or(clock);
            data = d.unwrap_or(data);
            phases.push(self.inputs(clock, data));
        }
        phases
    }

    fn inputs(&self, clock: bool, data: bool) -> BTreeMap<String, bool> {
        let mut inputs = BTreeMap::from([(self.roles.clock.clone(), clock), (self.roles.data.clone(), data)]);
        if let Some(se) = &self.roles.scan_enable {
            inputs.insert(se.clone(), false);
        }
        if let Some(si) = &self.roles.scan_in {
            inputs.insert(si.clone(), !data);
        }
        inputs
    }

    /// Settle the switch-level model through the stimulus up to the strike.
    fn settle(&self, graph: &Graph, timing: &Timing, held: bool) -> BTreeMap<String, Level> {
        let mut levels = BTreeMap::new();
        for phase in self.input_phases(timing, held) {
            graph.settle(&phase, &mut levels);
        }
        levels
    }

    /// Levels of every signal node at time zero, where the switch-level model knows them.
    ///
    /// Every known node is given, stack nodes too, not just the judged ones: with
    /// only the pair and output set, ngspice found no operating point at ff for
    /// DFFLQx4 (node QN), SDFHx1 (the scan multiplexer) and ICGx3 (gclkn).
    fn initial_levels(&self, graph: &Graph, timing: &Timing, held: bool) -> Vec<(String, bool)> {
        let mut levels = BTreeMap::new();
        let phases = self.input_phases(timing, held);
        let Some(first) = phases.first() else { return Vec::new() };
        graph.settle(first, &mut levels);

        // Seed a latch that nothing has written yet, as at power-up; the stimulus writes it later
        for latch in &self.latches {
            if latch.pair().iter().all(|n| levels.get(*n).copied().unwrap_or(Level::Unknown) == Level::Unknown) {
                levels.insert(latch.keeper_node.clone(), Level::Low);
                levels.insert(latch.partner.clone(), Level::High);
            }
        }
        graph.settle(first, &mut levels);
        let stacks = graph.stack_levels(&levels);
        graph
            .signals
            .iter()
            .filter(|n| !first.contains_key(*n))
            .filter_map(|n| levels.get(n).and_then(|l| l.bit()).map(|bit| (n.clone(), bit)))
            .chain(stacks.into_iter().filter_map(|(n, l)| l.bit().map(|bit| (n, bit))))
            .collect()
    }

    /// Sources of the stimulus for one entry.
    fn sources(&self, timing: &Timing, held: bool, vdd: f64) -> Vec<Source> {
        let data_edges = [(timing.data_flip, !held)];
        let mut sources = vec![
            Source::from_edges(&self.roles.clock, timing.clock_start, &timing.clock_edges, timing.ramp, vdd),
            Source::from_edges(&self.roles.data, held, &data_edges, timing.ramp, vdd),
        ];
        if let Some(se) = &self.roles.scan_enable {
            sources.push(Source::constant(se, false, vdd));
        }
        if let Some(si) = &self.roles.scan_in {
            sources.push(Source::from_edges(si, !held, &[(timing.data_flip, held)], timing.ramp, vdd));
        }
        sources
    }
}

/// One storage node, held state and storing clock level.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub latch: String,
    pub node: String,
    pub held: bool,
    pub node_level: bool,
    pub clock: bool,
    pub depth: usize,
    /// Pair nodes and the cell output, with their held levels
    pub judged: Vec<String>,
    pub expected: Vec<bool>,
    /// Known levels at time zero, given to the operating point as a start
    pub nodeset: Vec<(String, bool)>,
}

impl Entry {
    pub fn label(&self, corner: &str) -> String {
        format!("{} {} {} held {} clock {} {corner}", self.cell, self.latch, self.node, self.held as u8, self.clock as u8)
    }

    /// Key of the entry at a corner, as the table and the diff name it.
    pub fn key(&self, corner: &str) -> Key {
        let cell = crate::netlist::short_name(&self.cell);
        Key::new(cell, &self.latch, &self.node, self.held as u8, self.clock as u8, corner, "fresh")
    }

    pub fn file_stem(&self, corner: &str) -> String {
        let cell = crate::netlist::short_name(&self.cell);
        format!("{corner}_{cell}_{}_{}_h{}", self.latch.replace(' ', "-"), self.node, self.held as u8)
    }
}

/// Everything one corner's simulations share.
pub struct CornerRun<'a> {
    pub corner: &'a Corner,
    pub options: &'a Options,
    pub pulse: &'a Pulse,
    pub osdi: &'a Path,
    pub provenance: BTreeMap<String, Provenance>,
    pub pool: &'a Pool,
    pub deck_dir: PathBuf,
}

/// The outcome of one entry.
#[derive(Clone, Debug)]
pub struct EntryResult {
    pub entry: Entry,
    pub corner: String,
    pub search: Option<SearchResult>,
    pub playback: Option<Playback>,
    /// Playback deck, relative to the output folder
    pub deck: Option<PathBuf>,
    pub charge_error_pct: f64,
    pub failure: Option<String>,
}

impl EntryResult {
    /// Written to the table: converged and both playback points behaved.
    pub fn written(&self) -> bool {
        self.failure.is_none()
            && self.search.as_ref().is_some_and(|s| s.converged)
            && self.playback.as_ref().is_some_and(|p| p.passed())
    }
}

struct EntryOracle<'a> {
    context: &'a CornerRun<'a>,
    cell: &'a Cell,
    entry: &'a Entry,
    charge_error_pct: f64,
    widest_window: u32,
}

impl CornerRun<'_> {
    /// Render one deck of an entry: a search deck, or the playback deck that is written out.
    pub fn render(
        &self,
        cell: &Cell,
        entry: &Entry,
        kind: &'static str,
        charge: f64,
        polarity: Polarity,
        window: u32,
    ) -> Result<deck::Deck> {
        let c = self;
        let timing = deck::timing(entry.depth, entry.clock, c.pulse, window);
        let mut ports = cell.subckt.pins.clone();
        ports.extend(cell.probes.iter().cloned());
        let subckt = cell.subckt.text_with_ports(&cell.probes);

        // Name inner nodes through the instance
        let nodeset = entry
            .nodeset
            .iter()
            .map(|(n, bit)| {
                let name = if ports.contains(n) { n.clone() } else { format!("xcell.{n}") };
                (name, if *bit { c.corner.vdd } else { 0.0 })
            })
            .collect();
        let deck = CellDeck {
            kind,
            cell: &cell.subckt.name,
            latch: &entry.latch,
            node: &entry.node,
            held: entry.held as u8,
            clock: entry.clock as u8,
            corner: &c.corner.name,
            card: c.corner.card.display().to_string(),
            osdi: c.osdi.display().to_string(),
            provenance: &c.provenance[&cell.subckt.name],
            options: c.options,
            temp: c.corner.temp,
            vdd: c.corner.vdd,
            subckt: subckt.trim_end(),
            ports,
            sources: cell.sources(&timing, entry.held, c.corner.vdd),
            strike: Strike::new(&entry.node, polarity, charge, c.pulse, timing.strike),
            unit_coulombs: c.corner.unit.coulombs,
            pre: timing.strike - 1.0,
            stop: timing.stop,
            judged: entry.judged.clone(),
            nodeset,
            expected: entry.expected.iter().map(|&b| b as u8).collect(),
        };
        let label = format!("{} q={charge:.5} {} window x{window}", entry.label(&c.corner.name), polarity.name());
        deck::render_cell(label, &deck)
    }
}

impl EntryOracle<'_> {
    fn render(&self, kind: &'static str, charge: f64, polarity: Polarity, window: u32) -> Result<deck::Deck> {
        self.context.render(self.cell, self.entry, kind, charge, polarity, window)
    }

    /// Run one search deck and judge it.
    fn judge(&mut self, charge: f64, polarity: Polarity, window: u32) -> Result<(Outcome, BTreeMap<String, f64>)> {
        let deck = self.render("search", charge, polarity, window)?;
        let values = self.context.pool.simulate(&deck)?;
        let vdd = self.context.corner.vdd;

        let error = charge_error_pct(charge, values["qdel"]).with_context(|| format!("deck {}", deck.label))?;
        self.charge_error_pct = self.charge_error_pct.max(error);

        // Check that the stimulus set the held state
        if classify(&values, "pre", &self.entry.expected, vdd)? != Outcome::Intact {
            bail!(
                "deck {}: the stimulus did not set the held state before the strike ({})",
                deck.label,
                playback::levels_text(&values, "pre", &self.entry.judged)
            );
        }
        self.widest_window = self.widest_window.max(window);
        Ok((classify(&values, "end", &self.entry.expected, vdd)?, values))
    }
}

impl Oracle for EntryOracle<'_> {
    fn run(&mut self, charge: f64, polarity: Polarity, window: u32) -> Result<Outcome> {
        Ok(self.judge(charge, polarity, window)?.0)
    }
}

/// Characterise one entry: reference run, search, playback deck and playback.
///
/// The search starts warm from `warm`, the entry's baseline value, where there is one.
pub fn run_entry(context: &CornerRun, cell: &Cell, entry: &Entry, warm: Option<f64>) -> EntryResult {
    let mut result = EntryResult {
        entry: entry.clone(),
        corner: context.corner.name.clone(),
        search: None,
        playback: None,
        deck: None,
        charge_error_pct: 0.0,
        failure: None,
    };
    let mut oracle = EntryOracle { context, cell, entry, charge_error_pct: 0.0, widest_window: 1 };
    let outcome = characterise(&mut oracle, &mut result, warm);
    result.charge_error_pct = oracle.charge_error_pct;
    if let Err(e) = outcome {
        result.failure = Some(format!("{e:#}"));
    }
    result
}

/// Run the zero-charge reference of an entry, which must hold the state to the window end.
pub fn reference_run(context: &CornerRun, cell: &Cell, entry: &Entry) -> Result<BTreeMap<String, f64>> {
    let mut oracle = EntryOracle { context, cell, entry, charge_error_pct: 0.0, widest_window: 1 };
    reference(&mut oracle)
}

fn reference(oracle: &mut EntryOracle) -> Result<BTreeMap<String, f64>> {
    let (outcome, values) = oracle.judge(0.0, Polarity::Sink, 1)?;
    if outcome != Outcome::Intact {
        bail!("{}: the zero-charge reference run is {outcome:?}", oracle.entry.label(&oracle.context.corner.name));
    }
    Ok(values)
}

/// Search an entry's Qcrit after its reference run, with no playback.
pub fn search_entry(context: &CornerRun, cell: &Cell, entry: &Entry, warm: Option<f64>) -> Result<SearchResult> {
    let mut oracle = EntryOracle { context, cell, entry, charge_error_pct: 0.0, widest_window: 1 };
    reference_and_search(&mut oracle, warm)
}

fn reference_and_search(oracle: &mut EntryOracle, warm: Option<f64>) -> Result<SearchResult> {
    let context = oracle.context;
    let values = reference(oracle)?;
    let index = oracle.entry.judged.iter().position(|n| *n == oracle.entry.node).context("struck node is judged")?;
    let node_high = values[&format!("pre_{index}")] > context.corner.vdd / 2.0;
    let first = Polarity::towards_other_rail(node_high);
    let mut settings = Settings::new(context.pulse.ceiling_fc);
    settings.warm = warm;
    search(oracle, first, &settings)
}

fn characterise(oracle: &mut EntryOracle, result: &mut EntryResult, warm: Option<f64>) -> Result<()> {
    let context = oracle.context;
    let found = reference_and_search(oracle, warm)?;
    let converged = found.converged;
    result.search = Some(found.clone());
    if !converged {
        return Ok(());
    }
    let polarity = found.polarity.context("a converged search names its polarity")?;

    // Write the playback deck and play it at both points
    let deck = oracle.render("playback", found.estimate, polarity, oracle.widest_window)?;
    let file = format!("{}.sp", oracle.entry.file_stem(&context.corner.name));
    let path = context.deck_dir.join(&file);
    std::fs::write(&path, &deck.text).with_context(|| format!("{}: cannot write", path.display()))?;
    result.deck = Some(PathBuf::from("decks").join(&context.corner.name).join(file));
    result.playback = Some(playback::play_entry(context.pool, &path, &found)?);
    Ok(())
}

/// Characterise every entry of every cell at one or more corners.
///
/// `entries` holds each cell's entries, which are the same at every corner, and
/// `warm` the baseline values that searches start from.
pub fn run_all(
    contexts: &[CornerRun],
    cells: &[Cell],
    entries: &[Vec<Entry>],
    warm: &BTreeMap<Key, f64>,
) -> Result<Vec<EntryResult>> {
    anyhow::ensure!(cells.len() == entries.len(), "{} cells but {} entry lists", cells.len(), entries.len());
    let mut jobs = Vec::new();
    for (k, context) in contexts.iter().enumerate() {
        std::fs::create_dir_all(&context.deck_dir)
            .with_context(|| format!("{}: cannot make the deck folder", context.deck_dir.display()))?;
        for (cell, list) in cells.iter().zip(entries) {
            for entry in list {
                jobs.push((k, cell, entry));
            }
        }
    }
    let pool = contexts.first().map(|c| c.pool).context("no corner to run")?;
    let results = Mutex::new(Vec::new());
    let thread_pool = rayon::ThreadPoolBuilder::new().num_threads(pool.workers).build()?;
    thread_pool.install(|| {
        jobs.par_iter().enumerate().for_each(|(index, (k, cell, entry))| {
            let context = &contexts[*k];
            let start = warm.get(&entry.key(&context.corner.name)).copied();
            let result = run_entry(context, cell, entry, start);
            pool.entry_done(&entry.label(&context.corner.name));
            if let Some(why) = &result.failure {
                eprintln!("failed {}: {why}", entry.label(&context.corner.name));
            }
            results.lock().expect("result list").push((index, result));
        })
    });
    pool.finish();
    if let Some(reason) = pool.stopped() {
        bail!("the run stopped: {reason}");
    }

    // Keep the order of the jobs, whatever order they finished in
    let mut results = results.into_inner().expect("result list");
    results.sort_by_key(|(index, _)| *index);
    Ok(results.into_iter().map(|(_, r)| r).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn charge_error_just_inside_and_past_one_percent() {
        assert!((charge_error_pct(1.0, 1.0099).unwrap() - 0.99).abs() < 1e-9);
        assert!((charge_error_pct(1.0, 0.9901).unwrap() - 0.99).abs() < 1e-9);
        assert!(charge_error_pct(1.0, 1.0101).is_err());
        assert!(charge_error_pct(1.0, 0.9899).is_err());
        assert!(charge_error_pct(1.0, f64::NAN).is_err());
    }

    #[test]
    fn reference_charge_just_inside_and_past_its_limit() {
        assert_eq!(charge_error_pct(0.0, 0.9e-6).unwrap(), 0.0);
        assert!(charge_error_pct(0.0, 1.1e-6).is_err());
        assert!(charge_error_pct(0.0, -1.1e-6).is_err());
    }
}
