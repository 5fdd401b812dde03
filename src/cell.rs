//! Cells and their entries

use crate::config::Pulse;
use crate::deck;
use crate::finder::{find_latches, joined_nodes, Graph, Latch};
use crate::kit::{CellKind, PinRoles};
use crate::layout::Layout;
use crate::nbti::FRESH;
use crate::netlist::Subckt;
use crate::stimulus::Stimulus;
use crate::table::Key;
use crate::view::View;
use std::collections::BTreeMap;
use std::sync::Arc;
use anyhow::{bail, Context, Result};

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
    pub view: View,
    /// The extraction that the decks simulate in the extracted view
    pub layout: Option<Arc<Layout>>,
}

impl Cell {
    pub fn new(subckt: Subckt, roles: PinRoles) -> Result<Cell> {
        let netlist_sha = subckt.sha256();
        let roles = roles.on_ports(&subckt)?;
        let held = roles.held();
        let mut latches = find_latches(&subckt, &roles.clock, &held)?;
        if roles.kind == CellKind::ClockGate && latches.len() == 1 {
            latches[0].name = "enable latch".into();
        }
        let joined = latches
            .iter()
            .map(|l| joined_nodes(&subckt, &roles.clock, &held, l))
            .collect::<Result<Vec<_>>>()?;
        let mut probes: Vec<String> = latches
            .iter()
            .flat_map(|l| l.pair().map(str::to_string))
            .chain(joined.iter().flatten().cloned())
            .collect();
        probes.sort();
        probes.dedup();
        Ok(Cell { subckt, roles, latches, joined, probes, netlist_sha, view: View::Plain, layout: None })
    }

    /// Name of the cell in its view.
    pub fn id(&self) -> String {
        crate::view::cell_id(&self.subckt.name, self.view)
    }

    /// Build a cell in the extracted view: the finder works on the merged graph under plain names.
    pub fn extracted(layout: Layout, roles: PinRoles) -> Result<Cell> {
        let mut cell = Cell::new(layout.merged.clone(), roles)?;
        cell.netlist_sha = layout.sha.clone();
        cell.view = View::Extracted;
        cell.layout = Some(Arc::new(layout));
        Ok(cell)
    }

    /// Write the cell subcircuit as the decks simulate it, with extra inner nets as ports, the
    /// named devices pointed at other models and given extra instance parameters.
    pub fn subckt_text(
        &self,
        extra: &[String],
        models: &BTreeMap<String, String>,
        params: &BTreeMap<String, String>,
    ) -> Result<String> {
        match &self.layout {
            None => Ok(self.subckt.text_with_models(extra, models, params)),
            Some(layout) => layout.text(extra, models, params),
        }
    }

    /// Deck name at which a net is read, given the ports of the cell's instance.
    pub fn read_node(&self, net: &str, ports: &[String]) -> Result<String> {
        if ports.iter().any(|p| p == net) {
            return Ok(net.to_string());
        }
        match &self.layout {
            None => Ok(format!("xcell.{net}")),
            Some(layout) => Ok(format!("xcell.{}", layout.terminal(net)?)),
        }
    }

    /// Deck names that hold a net's level at the operating point: every terminal of the net in
    /// the extracted view, so the RC nodes between them follow through its resistors.
    pub fn seed_nodes(&self, net: &str, ports: &[String]) -> Result<Vec<String>> {
        let Some(layout) = &self.layout else {
            return Ok(vec![self.read_node(net, ports)?]);
        };
        let exposed = ports.iter().any(|p| p == net);
        let pin = self.subckt.pins.iter().any(|p| p.eq_ignore_ascii_case(net));
        let at_port = if exposed && !pin { Some(layout.terminal(net)?) } else { None };
        let mut names = Vec::new();
        if exposed {
            names.push(net.to_string());
        }
        for t in layout.terminals(net)? {
            let is_port = Some(t.as_str()) == at_port || self.subckt.pins.iter().any(|p| p.eq_ignore_ascii_case(t));
            if !is_port {
                names.push(format!("xcell.{t}"));
            }
        }
        Ok(names)
    }

    /// Build the four entries of every latch, and two for each switch-joined node.
    pub fn entries(&self, pulse: &Pulse) -> Result<Vec<Entry>> {
        let graph = Graph::new(&self.subckt)?;
        let stimulus = self.stimulus();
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
                    let levels = stimulus.settle(&graph, &timing, held);
                    let initial = stimulus.initial_levels(&graph, &timing, held);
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
                        view: self.view,
                        latch: latch.name.clone(),
                        node: node.to_string(),
                        held,
                        node_level: expected[judged.iter().position(|n| n == node).context("struck node is judged")?],
                        clock: latch.storing_clock,
                        depth: latch.depth,
                        judged,
                        expected,
                        nodeset: initial,
                        strike_offset: None,
                        unchecked: Vec::new(),
                    });
                }
            }
        }
        Ok(entries)
    }

    /// The stimulus of the cell's entries.
    pub fn stimulus(&self) -> Stimulus<'_> {
        Stimulus { roles: &self.roles, latches: &self.latches }
    }

    /// The entry struck `offset` ps after the start of its last clock edge, for the window study.
    ///
    /// Every latch behind the one under test starts as if it had captured the held bit in the
    /// cycle before, since one seeded as at power-up would hold the same value for both held bits
    /// while the window's edge comes. A clock gate's output follows the clock, so it is judged at
    /// the end of the run only.
    pub fn window_entry(&self, entry: &Entry, offset: f64, pulse: &Pulse) -> Result<Entry> {
        let graph = Graph::new(&self.subckt)?;
        let timing = deck::timing(entry.depth, entry.clock, pulse, 1);
        let nodeset = self
            .stimulus()
            .window_levels(&graph, &timing, entry.held, entry.depth)
            .with_context(|| format!("{}: the window deck of the {} held at {}", self.subckt.name, entry.latch, entry.held as u8))?;
        let unchecked = match self.roles.kind {
            CellKind::ClockGate => vec![self.roles.output.clone()],
            _ => Vec::new(),
        };
        Ok(Entry { nodeset, strike_offset: Some(offset), unchecked, ..entry.clone() })
    }
}

/// One storage node, held state and storing clock level.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub view: View,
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
    /// Strike time in ps after the start of the last clock edge, before the time scale; None strikes in the held state
    pub strike_offset: Option<f64>,
    /// Judged nodes left out of the check before the strike
    pub unchecked: Vec<String>,
}

impl Entry {
    /// Name of the entry's cell in its view.
    pub fn cell_id(&self) -> String {
        crate::view::cell_id(&self.cell, self.view)
    }

    pub fn label(&self, corner: &str) -> String {
        let view = if self.view == View::Plain { String::new() } else { format!(" {}", self.view) };
        format!("{}{view} {} {} held {} clock {} {corner}", self.cell, self.latch, self.node, self.held as u8, self.clock as u8)
    }

    /// Key of the entry at a corner and age, as the table and the diff name it.
    pub fn key(&self, corner: &str, age: &str) -> Key {
        let cell = crate::netlist::short_name(&self.cell);
        let flavour = crate::flavour::flavour_name(&self.cell);
        Key::new(cell, flavour, self.view.name(), &self.latch, &self.node, self.held as u8, self.clock as u8, corner, age)
    }

    pub fn file_stem(&self, corner: &str, age: &str) -> String {
        let cell = crate::netlist::short_name(&self.cell);
        let flavour = crate::flavour::flavour_name(&self.cell);
        // Keep the plain view's names as they were before the views
        let view = if self.view == View::Plain { String::new() } else { format!("_{}", self.view) };
        let stem = format!("{corner}_{cell}_{flavour}{view}_{}_{}_h{}", self.latch.replace(' ', "-"), self.node, self.held as u8);
        if age == FRESH {
            stem
        } else {
            format!("{stem}_{age}")
        }
    }
}
