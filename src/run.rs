//! Characterisation run

use crate::card::ModelCard;
use crate::config::{Options, Pulse};
use crate::deck::{self, AgedDeck, CellDeck, ModelCopy, Provenance, Source, Strike, Timing, SETTLED_SHARE};
use crate::engine::{Engine, Fork, BASE_CHARGE, PAUSE_BEFORE_PS};
use crate::finder::{find_latches, joined_nodes, Graph, Latch, Level};
use crate::kit::{CellKind, ChargeUnit, PinRoles};
use crate::netlist::{Channel, Subckt};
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

    /// Nodes that a PMOS gate or channel touches, measured in every reference run for the stress set.
    pub fn pmos_nodes(&self) -> Vec<String> {
        let mut nodes: Vec<String> = self
            .subckt
            .devices
            .iter()
            .filter(|d| d.channel == Channel::P)
            .flat_map(|d| [d.gate.clone(), d.drain.clone(), d.source.clone()])
            .collect();
        nodes.sort();
        nodes.dedup();
        nodes
    }

    /// Name the PMOS under NBTI stress: gate low and the higher channel terminal high.
    ///
    /// Low and high are the outcome rule's 80% of the swing, read on the node voltages that
    /// the reference run measured before the strike.
    pub fn stressed_devices(&self, voltages: &BTreeMap<String, f64>, vdd: f64) -> Result<Vec<String>> {
        let volts = |node: &str| -> Result<f64> {
            let v = *voltages.get(node).with_context(|| format!("{}: no voltage of node {node} before the strike", self.subckt.name))?;
            anyhow::ensure!(v.is_finite(), "{}: node {node} reads {v} before the strike", self.subckt.name);
            Ok(v)
        };
        let mut stressed = Vec::new();
        for device in self.subckt.devices.iter().filter(|d| d.channel == Channel::P) {
            let gate_low = volts(&device.gate)? <= (1.0 - SETTLED_SHARE) * vdd;
            let source_high = volts(&device.drain)?.max(volts(&device.source)?) >= SETTLED_SHARE * vdd;
            if gate_low && source_high {
                stressed.push(device.name.clone());
            }
        }
        Ok(stressed)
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

    /// Key of the entry at a corner and age, as the table and the diff name it.
    pub fn key(&self, corner: &str, age: &str) -> Key {
        let cell = crate::netlist::short_name(&self.cell);
        Key::new(cell, &self.latch, &self.node, self.held as u8, self.clock as u8, corner, age)
    }

    pub fn file_stem(&self, corner: &str, age: &str) -> String {
        let cell = crate::netlist::short_name(&self.cell);
        let stem = format!("{corner}_{cell}_{}_{}_h{}", self.latch.replace(' ', "-"), self.node, self.held as u8);
        if age == FRESH {
            stem
        } else {
            format!("{stem}_{age}")
        }
    }
}

/// Name of the unaged entries
pub const FRESH: &str = "fresh";

/// Factor on the corner supply of the supply rule's run
pub const SUPPLY_RISE: f64 = 1.05;

/// One age at one corner: the threshold shift and the PMOS model copy that stressed devices use.
#[derive(Clone, Debug, PartialEq)]
pub struct AgeShift {
    pub name: String,
    pub dvth_mv: f64,
    pub ageing_sha: String,
    /// PMOS model of the cells, which the copy was made from
    pub base: String,
    pub copy: ModelCopy,
}

impl AgeShift {
    /// Copy the cells' PMOS model of a card with `dvtshift` raised by the shift.
    ///
    /// A positive `dvtshift` raises the magnitude of the PMOS threshold in BSIM-CMG.
    pub fn new(name: &str, dvth_mv: f64, ageing_sha: &str, base: &ModelCard) -> Result<AgeShift> {
        // Round as the table does, so that a rerun from the table's value writes the same deck
        let dvth_mv = (dvth_mv * 1e4).round() / 1e4;
        let raised = base.value("dvtshift")? + dvth_mv * 1e-3;
        let copy = base.copy_with(&format!("{}_nbti_{name}", base.name), "dvtshift", raised)?;
        Ok(AgeShift {
            name: name.to_string(),
            dvth_mv,
            ageing_sha: ageing_sha.to_string(),
            base: base.name.clone(),
            copy: ModelCopy::from(&copy),
        })
    }
}

/// Name the one PMOS model that the cells use, which ageing copies.
pub fn pmos_model(cells: &[Cell]) -> Result<String> {
    let mut models: Vec<&str> = cells
        .iter()
        .flat_map(|c| c.subckt.devices.iter())
        .filter(|d| d.channel == Channel::P)
        .map(|d| d.model.as_str())
        .collect();
    models.sort();
    models.dedup();
    match models.as_slice() {
        [one] => Ok(one.to_string()),
        [] => bail!("the cells have no PMOS to age"),
        several => bail!("the cells use several PMOS models ({}); ageing copies one", several.join(", ")),
    }
}

/// An aged entry: its age and the devices under stress in its fresh reference run.
#[derive(Clone, Debug, PartialEq)]
pub struct Aged<'a> {
    pub shift: &'a AgeShift,
    pub stressed: Vec<String>,
}

/// Threshold shifts of one cell's devices: a Monte Carlo sample, or one device alone.
#[derive(Clone, Debug, PartialEq)]
pub struct Varied {
    /// Written in the deck header, such as `Monte Carlo sample 3 of seed 1`
    pub label: String,
    /// `delvtrand` by device name, V
    pub delvtrand: BTreeMap<String, f64>,
}

/// Everything one corner's simulations share.
#[derive(Clone)]
pub struct CornerRun<'a> {
    pub corner: &'a Corner,
    pub options: &'a Options,
    pub pulse: &'a Pulse,
    pub osdi: &'a Path,
    pub provenance: BTreeMap<String, Provenance>,
    pub pool: &'a Pool,
    pub deck_dir: PathBuf,
    /// Ages run after each fresh entry; empty for a fresh run
    pub ages: Vec<AgeShift>,
}

/// The supply rule of one entry: one run at the raised supply at the nominal lower bracket end.
#[derive(Clone, Debug, PartialEq)]
pub struct SupplyCheck {
    /// Raised supply, V
    pub vdd: f64,
    /// Nominal bracket
    pub lo: f64,
    pub hi: f64,
    /// Outcome of the run at `lo` on the raised supply
    pub outcome: Outcome,
    /// Search on the raised supply, made when that run did not stay intact
    pub search: Option<SearchResult>,
}

impl SupplyCheck {
    /// Qcrit fell with the supply: the raised supply's upper bracket end lies below the nominal lower end.
    pub fn deviation(&self) -> bool {
        self.search.as_ref().is_some_and(|s| s.converged && s.hi < self.lo)
    }

    /// Why the check could not decide, when its search did not converge.
    pub fn undecided(&self) -> Option<String> {
        match &self.search {
            Some(s) if !s.converged => Some(s.reason.clone().unwrap_or_else(|| "no reason given".to_string())),
            _ => None,
        }
    }

    /// Counted in `supply_deviations`: a deviation, or a check that could not decide.
    pub fn counts(&self) -> bool {
        self.deviation() || self.undecided().is_some()
    }
}

/// The outcome of one entry.
#[derive(Clone, Debug)]
pub struct EntryResult {
    pub entry: Entry,
    pub corner: String,
    /// Age name, `fresh` for the unaged entry
    pub age: String,
    pub dvth_mv: f64,
    /// `none` for a fresh entry
    pub ageing_sha: String,
    pub stressed: Vec<String>,
    /// Node voltages of the zero-charge reference run before the strike
    pub reference: Option<BTreeMap<String, f64>>,
    pub supply: Option<SupplyCheck>,
    pub search: Option<SearchResult>,
    pub playback: Option<Playback>,
    /// Playback deck, relative to the output folder
    pub deck: Option<PathBuf>,
    pub charge_error_pct: f64,
    pub failure: Option<String>,
}

impl EntryResult {
    /// An entry at a corner and age, with nothing run yet.
    fn unrun(context: &CornerRun, entry: &Entry, shift: Option<&AgeShift>) -> EntryResult {
        EntryResult {
            entry: entry.clone(),
            corner: context.corner.name.clone(),
            age: shift.map_or(FRESH.to_string(), |s| s.name.clone()),
            dvth_mv: shift.map_or(0.0, |s| s.dvth_mv),
            ageing_sha: shift.map_or("none".to_string(), |s| s.ageing_sha.clone()),
            stressed: Vec::new(),
            reference: None,
            supply: None,
            search: None,
            playback: None,
            deck: None,
            charge_error_pct: 0.0,
            failure: None,
        }
    }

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
    aged: Option<&'a Aged<'a>>,
    varied: Option<&'a Varied>,
    charge_error_pct: f64,
    widest_window: u32,
}

impl CornerRun<'_> {
    /// Render one deck of an entry: a search deck, or the playback deck that is written out.
    #[allow(clippy::too_many_arguments)]
    pub fn render(
        &self,
        cell: &Cell,
        entry: &Entry,
        aged: Option<&Aged>,
        kind: &'static str,
        charge: f64,
        polarity: Polarity,
        window: u32,
    ) -> Result<deck::Deck> {
        self.render_varied(cell, entry, aged, None, kind, charge, polarity, window)
    }

    /// Render one deck of an entry with threshold shifts on its devices.
    #[allow(clippy::too_many_arguments)]
    pub fn render_varied(
        &self,
        cell: &Cell,
        entry: &Entry,
        aged: Option<&Aged>,
        varied: Option<&Varied>,
        kind: &'static str,
        charge: f64,
        polarity: Polarity,
        window: u32,
    ) -> Result<deck::Deck> {
        let c = self;
        let timing = deck::timing(entry.depth, entry.clock, c.pulse, window);
        let mut ports = cell.subckt.pins.clone();
        ports.extend(cell.probes.iter().cloned());

        // Point the stressed devices at the aged copy
        let models: BTreeMap<String, String> = aged
            .map(|a| a.stressed.iter().map(|d| (d.clone(), a.shift.copy.name.clone())).collect())
            .unwrap_or_default();
        let params: BTreeMap<String, String> = varied
            .map(|v| v.delvtrand.iter().map(|(d, shift)| (d.clone(), format!("delvtrand={shift:e}"))).collect())
            .unwrap_or_default();
        let subckt = cell.subckt.text_with_models(&cell.probes, &models, &params);

        // Name inner nodes through the instance
        let deck_name = |n: &String| if ports.contains(n) { n.clone() } else { format!("xcell.{n}") };
        let nodeset = entry.nodeset.iter().map(|(n, bit)| (deck_name(n), if *bit { c.corner.vdd } else { 0.0 })).collect();
        let nodes = if charge == 0.0 { cell.pmos_nodes().iter().map(deck_name).collect() } else { Vec::new() };
        let aged_deck = aged.map(|a| AgedDeck {
            age: a.shift.name.clone(),
            dvth_mv: a.shift.dvth_mv,
            base: a.shift.base.clone(),
            model: a.shift.copy.clone(),
            stressed: a.stressed.clone(),
        });
        let deck = CellDeck {
            kind,
            engine: c.pool.engine.name(),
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
            aged: aged_deck,
            variation: varied.map(|v| v.label.clone()),
            nodes,
        };
        let age = aged.map_or(FRESH, |a| a.shift.name.as_str());
        let mut label = format!("{} {age} q={charge:.5} {} window x{window}", entry.label(&c.corner.name), polarity.name());
        if let Some(v) = varied {
            label.push_str(&format!(" {}", v.label));
        }
        let mut rendered = deck::render_cell(label, &deck)?;

        // Run a search charge in the first window as a fork of the entry's base deck
        if matches!(c.pool.engine, Engine::Shared(_)) && kind == "search" && window == 1 {
            rendered.fork = Some(fork(&deck)?);
        }
        Ok(rendered)
    }
}

/// Describe a search deck as a fork: its base deck, the same deck at the base charge in the
/// sink polarity, and the strike amplitude that the deck's `i0` gives its own charge.
///
/// Both come from the deck's own strike, never from the entry, so the fork strikes what the
/// deck, its cache key, strikes.
fn fork(deck: &CellDeck) -> Result<Fork> {
    let strike = &deck.strike;
    let base = CellDeck {
        strike: Strike { polarity: Polarity::Sink.name(), charge: BASE_CHARGE, ..strike.clone() },
        nodes: Vec::new(),
        ..deck.clone()
    };
    let source = strike.polarity == Polarity::Source.name();
    let sign = if source { -1.0 } else { 1.0 };
    let amplitude = sign * strike.charge * strike.scale * deck.unit_coulombs / (strike.tau_fall * 1e-12 - strike.tau_rise * 1e-12);
    let t = strike.time;
    Ok(Fork {
        base: deck::render_cell(String::new(), &base)?.text,
        pause_ps: t - PAUSE_BEFORE_PS,
        strike_ps: t,
        alter: format!("alter @istrike[exp] = [ 0 {amplitude:e} {t}p {}p {t}p {}p ]", strike.tau_rise, strike.tau_fall),
        negate_charge: source,
    })
}

impl EntryOracle<'_> {
    fn render(&self, kind: &'static str, charge: f64, polarity: Polarity, window: u32) -> Result<deck::Deck> {
        self.context.render_varied(self.cell, self.entry, self.aged, self.varied, kind, charge, polarity, window)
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

/// Characterise one entry: reference run, search, playback deck, playback and the supply rule.
///
/// The search starts warm from `warm`, the entry's baseline value, where there is one.
pub fn run_entry(context: &CornerRun, cell: &Cell, entry: &Entry, aged: Option<&Aged>, warm: Option<f64>) -> EntryResult {
    let mut result = EntryResult::unrun(context, entry, aged.map(|a| a.shift));
    result.stressed = aged.map_or(Vec::new(), |a| a.stressed.clone());
    let mut oracle = EntryOracle { context, cell, entry, aged, varied: None, charge_error_pct: 0.0, widest_window: 1 };
    let outcome = characterise(&mut oracle, &mut result, warm);
    result.charge_error_pct = result.charge_error_pct.max(oracle.charge_error_pct);
    if let Err(e) = outcome {
        result.failure = Some(format!("{e:#}"));
    }
    result
}

/// Characterise a fresh entry, then the same entry at each age of its corner.
///
/// An aged entry takes its stress set from the fresh reference run, and its search starts
/// warm from its own baseline value, else from the fresh Qcrit of this run.
/// `done` is called with each result as it is made, for progress.
pub fn run_ages(
    context: &CornerRun,
    cell: &Cell,
    entry: &Entry,
    warm: &BTreeMap<Key, f64>,
    done: &dyn Fn(&EntryResult),
) -> Vec<EntryResult> {
    let corner = &context.corner.name;
    let fresh = run_entry(context, cell, entry, None, warm.get(&entry.key(corner, FRESH)).copied());
    done(&fresh);
    let fresh_qcrit = fresh.search.as_ref().filter(|s| s.converged).map(|s| s.estimate);
    let mut results = Vec::new();
    for shift in &context.ages {
        let start = warm.get(&entry.key(corner, &shift.name)).copied().or(fresh_qcrit);
        let stressed = match &fresh.reference {
            Some(voltages) => cell.stressed_devices(voltages, context.corner.vdd),
            None => Err(anyhow::anyhow!("no stress set, because the fresh entry's reference run did not complete")),
        };
        let aged = match stressed {
            Ok(stressed) => run_entry(context, cell, entry, Some(&Aged { shift, stressed }), start),
            Err(e) => EntryResult { failure: Some(format!("{e:#}")), ..EntryResult::unrun(context, entry, Some(shift)) },
        };
        done(&aged);
        results.push(aged);
    }
    results.insert(0, fresh);
    results
}

/// Run the zero-charge reference of an entry, which must hold the state to the window end.
pub fn reference_run(context: &CornerRun, cell: &Cell, entry: &Entry, aged: Option<&Aged>) -> Result<BTreeMap<String, f64>> {
    let mut oracle = EntryOracle { context, cell, entry, aged, varied: None, charge_error_pct: 0.0, widest_window: 1 };
    reference(&mut oracle)
}

fn reference(oracle: &mut EntryOracle) -> Result<BTreeMap<String, f64>> {
    let (outcome, values) = oracle.judge(0.0, Polarity::Sink, 1)?;
    if outcome != Outcome::Intact {
        bail!("{}: the zero-charge reference run is {outcome:?}", oracle.entry.label(&oracle.context.corner.name));
    }
    Ok(values)
}

/// Run one charge of an entry in the first window and judge it as a search run; return its outcome and delivered charge.
pub fn judge_charge(
    context: &CornerRun,
    cell: &Cell,
    entry: &Entry,
    aged: Option<&Aged>,
    charge: f64,
    polarity: Polarity,
) -> Result<(Outcome, f64)> {
    let mut oracle = EntryOracle { context, cell, entry, aged, varied: None, charge_error_pct: 0.0, widest_window: 1 };
    let (outcome, values) = oracle.judge(charge, polarity, 1)?;
    Ok((outcome, values["qdel"]))
}

/// Read the node voltages of a reference run by node name.
pub fn node_voltages(cell: &Cell, values: &BTreeMap<String, f64>) -> Result<BTreeMap<String, f64>> {
    cell.pmos_nodes()
        .into_iter()
        .enumerate()
        .map(|(k, node)| {
            let v = values.get(&format!("node_{k}")).copied().with_context(|| format!("the reference run did not measure node {node}"))?;
            Ok((node, v))
        })
        .collect()
}

/// Search an entry's Qcrit after its reference run, with no playback.
pub fn search_entry(context: &CornerRun, cell: &Cell, entry: &Entry, aged: Option<&Aged>, warm: Option<f64>) -> Result<SearchResult> {
    let mut oracle = EntryOracle { context, cell, entry, aged, varied: None, charge_error_pct: 0.0, widest_window: 1 };
    let values = reference(&mut oracle)?;
    search_after(&mut oracle, &values, warm)
}

/// Search from a reference run, first in the polarity that moves the struck node towards the other rail.
fn search_after(oracle: &mut EntryOracle, reference: &BTreeMap<String, f64>, warm: Option<f64>) -> Result<SearchResult> {
    let context = oracle.context;
    let index = oracle.entry.judged.iter().position(|n| *n == oracle.entry.node).context("struck node is judged")?;
    let node_high = reference[&format!("pre_{index}")] > context.corner.vdd / 2.0;
    let first = Polarity::towards_other_rail(node_high);
    let mut settings = Settings::new(context.pulse.ceiling_fc);
    settings.warm = warm;
    search(oracle, first, &settings)
}

fn characterise(oracle: &mut EntryOracle, result: &mut EntryResult, warm: Option<f64>) -> Result<()> {
    let context = oracle.context;
    let values = reference(oracle)?;
    result.reference = Some(node_voltages(oracle.cell, &values)?);
    let found = search_after(oracle, &values, warm)?;
    let converged = found.converged;
    result.search = Some(found.clone());
    if !converged {
        return Ok(());
    }
    let polarity = found.polarity.context("a converged search names its polarity")?;

    // Write the playback deck and play it at both points
    let file = format!("{}.sp", oracle.entry.file_stem(&context.corner.name, &result.age));
    result.deck = Some(PathBuf::from("decks").join(&context.corner.name).join(&file));
    result.playback = Some(write_and_play(oracle, &found, &context.deck_dir.join(&file))?);

    let (check, charge_error) = supply_check(oracle, &found, polarity)?;
    result.supply = Some(check);
    result.charge_error_pct = result.charge_error_pct.max(charge_error);
    Ok(())
}

/// Write an entry's playback deck at its Qcrit and play it at 0.95 and 1.05 of it.
fn write_and_play(oracle: &EntryOracle, found: &SearchResult, path: &Path) -> Result<Playback> {
    let polarity = found.polarity.context("a converged search names its polarity")?;
    let deck = oracle.render("playback", found.estimate, polarity, oracle.widest_window)?;
    std::fs::write(path, &deck.text).with_context(|| format!("{}: cannot write", path.display()))?;
    playback::play_entry(oracle.context.pool, path, found)
}

/// What one search of a varied entry gave.
#[derive(Clone, Debug)]
pub struct Sampled {
    pub search: SearchResult,
    /// Node voltages of the sample's own reference run before the strike
    pub reference: BTreeMap<String, f64>,
    pub charge_error_pct: f64,
    /// Widest window of the search, which its playback deck takes
    pub window: u32,
}

/// Search an entry with threshold shifts on its devices, warm from `warm`, with no playback.
pub fn search_varied(
    context: &CornerRun,
    cell: &Cell,
    entry: &Entry,
    aged: Option<&Aged>,
    varied: &Varied,
    warm: Option<f64>,
) -> Result<Sampled> {
    let mut oracle = EntryOracle { context, cell, entry, aged, varied: Some(varied), charge_error_pct: 0.0, widest_window: 1 };
    let values = reference(&mut oracle)?;
    let search = search_after(&mut oracle, &values, warm)?;
    Ok(Sampled {
        search,
        reference: node_voltages(cell, &values)?,
        charge_error_pct: oracle.charge_error_pct,
        window: oracle.widest_window,
    })
}

/// Write the playback deck of a varied entry at its Qcrit, and play it at both points.
pub fn play_varied(
    context: &CornerRun,
    cell: &Cell,
    entry: &Entry,
    aged: Option<&Aged>,
    varied: &Varied,
    sampled: &Sampled,
    path: &Path,
) -> Result<Playback> {
    let oracle = EntryOracle { context, cell, entry, aged, varied: Some(varied), charge_error_pct: 0.0, widest_window: sampled.window };
    write_and_play(&oracle, &sampled.search, path)
}

/// Run the entry once at the raised supply at the nominal lower bracket end, and search it there if it flips.
fn supply_check(nominal: &EntryOracle, found: &SearchResult, polarity: Polarity) -> Result<(SupplyCheck, f64)> {
    let mut raised = nominal.context.corner.clone();
    raised.vdd = (raised.vdd * SUPPLY_RISE * 1e6).round() / 1e6;
    let context = CornerRun { corner: &raised, ..nominal.context.clone() };
    let mut oracle = EntryOracle { context: &context, ..*nominal };
    oracle.charge_error_pct = 0.0;

    // Repeat an undecided run on a longer window, as the search does
    let mut outcome = Outcome::Undecided;
    let mut window = 1;
    for _ in 0..=Settings::new(context.pulse.ceiling_fc).window_doublings {
        outcome = oracle.run(found.lo, polarity, window)?;
        if outcome != Outcome::Undecided {
            break;
        }
        window *= 2;
    }
    let search = if outcome == Outcome::Intact {
        None
    } else {
        let values = reference(&mut oracle)?;
        Some(search_after(&mut oracle, &values, Some(found.estimate))?)
    };
    let check = SupplyCheck { vdd: raised.vdd, lo: found.lo, hi: found.hi, outcome, search };
    Ok((check, oracle.charge_error_pct))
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
            let done = |result: &EntryResult| {
                let label = format!("{} {}", entry.label(&context.corner.name), result.age);
                pool.entry_done(&label);
                if let Some(why) = &result.failure {
                    eprintln!("failed {label}: {why}");
                }
            };
            for (age, result) in run_ages(context, cell, entry, warm, &done).into_iter().enumerate() {
                results.lock().expect("result list").push(((index, age), result));
            }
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

    /// A cell of two PMOS: one from VDD to n1 gated by g1, one between n1 and n2 gated by g2.
    fn two_pmos() -> Cell {
        let text = ".SUBCKT TWO g1 g2 n2 VDD VSS\nMM1 n1 g1 VDD VDD pmos_rvt w=27n l=20n nfin=1\nMM2 n2 g2 n1 VDD pmos_rvt w=27n l=20n nfin=1\nMM3 n2 g2 VSS VSS nmos_rvt w=27n l=20n nfin=1\n.ENDS\n";
        let subckt = crate::netlist::parse_subckt(text, "TWO").unwrap();
        Cell { netlist_sha: subckt.sha256(), subckt, roles: roles(), latches: Vec::new(), joined: Vec::new(), probes: Vec::new() }
    }

    fn roles() -> PinRoles {
        PinRoles {
            cell: "TWO".into(),
            kind: CellKind::Latch,
            clock: "g1".into(),
            data: "g2".into(),
            output: "n2".into(),
            scan_enable: None,
            scan_in: None,
        }
    }

    fn volts(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    #[test]
    fn pmos_nodes_are_gates_and_channels() {
        assert_eq!(two_pmos().pmos_nodes(), ["VDD", "g1", "g2", "n1", "n2"]);
    }

    #[test]
    fn stress_needs_the_gate_low_and_the_source_high() {
        // At 0.7 V the gate is low at or below 0.14 V and a channel terminal high at or above 0.56 V
        let cell = two_pmos();
        let stressed = |g1: f64, n1: f64, n2: f64| {
            let v = volts(&[("VDD", 0.7), ("g1", g1), ("g2", 0.0), ("n1", n1), ("n2", n2)]);
            cell.stressed_devices(&v, 0.7).unwrap()
        };
        assert_eq!(stressed(0.1399, 0.7, 0.7), ["NMM1", "NMM2"]);
        assert_eq!(stressed(0.1401, 0.7, 0.7), ["NMM2"], "gate just above the low limit");
        assert_eq!(stressed(0.0, 0.5601, 0.0), ["NMM1", "NMM2"], "n1 high enough for MM2");
        assert_eq!(stressed(0.0, 0.5599, 0.0), ["NMM1"], "n1 just below the high limit");

        // The higher terminal counts, on either side of the channel
        assert_eq!(stressed(0.0, 0.0, 0.7), ["NMM1", "NMM2"]);
        assert_eq!(stressed(0.0, 0.7, 0.0), ["NMM1", "NMM2"]);
    }

    #[test]
    fn a_missing_or_garbled_voltage_fails() {
        let cell = two_pmos();
        let missing = volts(&[("VDD", 0.7), ("g1", 0.0), ("g2", 0.0), ("n1", 0.7)]);
        let message = cell.stressed_devices(&missing, 0.7).unwrap_err().to_string();
        assert!(message.contains("no voltage of node n2"), "{message}");
        let garbled = volts(&[("VDD", 0.7), ("g1", f64::NAN), ("g2", 0.0), ("n1", 0.7), ("n2", 0.7)]);
        assert!(cell.stressed_devices(&garbled, 0.7).unwrap_err().to_string().contains("node g1 reads NaN"));
    }

    fn check(lo: f64, raised: Option<(f64, f64, bool)>) -> SupplyCheck {
        let search = raised.map(|(l, h, converged)| SearchResult {
            polarity: Some(Polarity::Sink),
            lo: l,
            hi: h,
            estimate: (l + h) / 2.0,
            resolution_pct: 0.8,
            runs: 9,
            evaluated: Vec::new(),
            converged,
            reason: (!converged).then(|| "steps ran out".to_string()),
            sides: Vec::new(),
            extra_steps: 0,
        });
        let outcome = if search.is_some() { Outcome::Flipped } else { Outcome::Intact };
        SupplyCheck { vdd: 0.735, lo, hi: lo * 1.008, outcome, search }
    }

    #[test]
    fn supply_deviation_needs_the_raised_bracket_below_the_nominal_one() {
        assert!(!check(0.70, None).counts(), "intact at the raised supply");
        assert!(check(0.70, Some((0.690, 0.6999, true))).deviation(), "upper end just below lo");
        assert!(!check(0.70, Some((0.695, 0.70, true))).deviation(), "upper end on lo");
        assert!(!check(0.70, Some((0.698, 0.7050, true))).deviation(), "brackets overlap");

        // Unequal values in both orders: only the raised bracket below lo counts
        assert!(check(0.80, Some((0.60, 0.61, true))).deviation());
        assert!(!check(0.60, Some((0.80, 0.81, true))).deviation());

        // A raised search that did not converge is undecided, and counts
        let undecided = check(0.70, Some((f64::NAN, f64::NAN, false)));
        assert!(!undecided.deviation() && undecided.counts());
        assert_eq!(undecided.undecided().as_deref(), Some("steps ran out"));
    }

    #[test]
    fn reference_charge_just_inside_and_past_its_limit() {
        assert_eq!(charge_error_pct(0.0, 0.9e-6).unwrap(), 0.0);
        assert!(charge_error_pct(0.0, 1.1e-6).is_err());
        assert!(charge_error_pct(0.0, -1.1e-6).is_err());
    }
}
