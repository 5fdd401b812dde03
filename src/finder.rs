//! Storage finder

use crate::netlist::{Channel, Device, Subckt};
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

pub const SUPPLY: &str = "VDD";
pub const GROUND: &str = "VSS";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    Low,
    High,
    Unknown,
}

impl Level {
    pub fn from_bit(bit: bool) -> Level {
        if bit {
            Level::High
        } else {
            Level::Low
        }
    }

    pub fn bit(self) -> Option<bool> {
        match self {
            Level::Low => Some(false),
            Level::High => Some(true),
            Level::Unknown => None,
        }
    }
}

/// One series chain of devices from a node to a rail.
#[derive(Clone, Debug, PartialEq)]
pub struct PullPath {
    pub rail: String,
    pub devices: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Latch {
    pub name: String,
    /// Node that holds the keeper
    pub keeper_node: String,
    /// Node driven by the plain inverter
    pub partner: String,
    pub keeper_devices: Vec<String>,
    pub data_devices: Vec<String>,
    /// Clock level at which the latch stores
    pub storing_clock: bool,
    /// Latches ahead of this one on the data path
    pub depth: usize,
}

impl Latch {
    pub fn pair(&self) -> [&str; 2] {
        [&self.keeper_node, &self.partner]
    }
}

/// Transistor graph of one cell.
pub struct Graph<'a> {
    pub subckt: &'a Subckt,
    pub internal: BTreeSet<String>,
    pub signals: BTreeSet<String>,
    pub paths: BTreeMap<String, Vec<PullPath>>,
    /// Devices whose channel joins two signal nodes
    pub switches: Vec<String>,
}

fn is_rail(node: &str) -> bool {
    node == SUPPLY || node == GROUND
}

impl<'a> Graph<'a> {
    pub fn new(subckt: &'a Subckt) -> Result<Graph<'a>> {
        for rail in [SUPPLY, GROUND] {
            if !subckt.pins.iter().any(|p| p == rail) {
                bail!("{}: no port named {rail}", subckt.name);
            }
        }

        // Sort nodes into internal stack nodes and signal nodes
        let mut gates = BTreeSet::new();
        let mut channels = BTreeSet::new();
        for d in &subckt.devices {
            gates.insert(d.gate.clone());
            for n in d.channel_nodes() {
                channels.insert(n.to_string());
            }
        }
        let ports: BTreeSet<String> = subckt.pins.iter().cloned().collect();
        let mut internal = BTreeSet::new();
        let mut signals = BTreeSet::new();
        for n in channels.iter().chain(gates.iter()) {
            if is_rail(n) {
                continue;
            }
            if !gates.contains(n) && !ports.contains(n) {
                internal.insert(n.clone());
            } else {
                signals.insert(n.clone());
            }
        }

        let switches = subckt
            .devices
            .iter()
            .filter(|d| d.channel_nodes().iter().all(|n| signals.contains(*n)))
            .map(|d| d.name.clone())
            .collect();

        let mut graph = Graph { subckt, internal, signals, paths: BTreeMap::new(), switches };
        let mut paths = BTreeMap::new();
        for node in &graph.signals {
            let mut found = Vec::new();
            graph.walk(node, &mut Vec::new(), &mut found);
            paths.insert(node.clone(), found);
        }
        graph.paths = paths;
        Ok(graph)
    }

    /// Collect pull paths from a node through internal nodes only.
    fn walk(&self, node: &str, chain: &mut Vec<String>, found: &mut Vec<PullPath>) {
        for d in &self.subckt.devices {
            if chain.contains(&d.name) {
                continue;
            }
            let [a, b] = d.channel_nodes();
            let other = if a == node {
                b
            } else if b == node {
                a
            } else {
                continue;
            };
            chain.push(d.name.clone());
            if is_rail(other) {
                found.push(PullPath { rail: other.to_string(), devices: chain.clone() });
            } else if self.internal.contains(other) {
                self.walk(other, chain, found);
            }
            chain.pop();
        }
    }

    pub fn device(&self, name: &str) -> &Device {
        self.subckt.device(name).expect("device of this graph")
    }

    fn path_gates(&self, path: &PullPath) -> BTreeSet<String> {
        path.devices.iter().map(|d| self.device(d).gate.clone()).collect()
    }

    /// True when a pull path of `to` holds a device gated by `from`.
    fn touches(&self, from: &str, to: &str) -> bool {
        self.paths[to].iter().any(|p| self.path_gates(p).contains(from))
    }

    /// True when a path of `to` to `rail` holds a device gated by `from` that is no diode.
    fn pulls(&self, from: &str, to: &str, rail: &str) -> bool {
        self.paths[to].iter().filter(|p| p.rail == rail).any(|p| {
            p.devices.iter().map(|d| self.device(d)).any(|d| d.gate == from && d.gate != d.drain && d.gate != d.source)
        })
    }

    /// Why `from` does not drive `to`, or None where it does.
    ///
    /// A node drives another only through a pull-up and a pull-down path that each hold a
    /// device gated by it, and a device whose gate is tied to its own drain or source counts
    /// for neither: the diode-connected pairs of the DC clock gates pull each node towards
    /// one rail only, so their loop has one stable state.
    pub fn not_driven(&self, from: &str, to: &str) -> Option<String> {
        let missing: Vec<&str> = [(SUPPLY, "pull-up"), (GROUND, "pull-down")]
            .into_iter()
            .filter(|(rail, _)| !self.pulls(from, to, rail))
            .map(|(_, side)| side)
            .collect();
        (!missing.is_empty()).then(|| format!("{to} has no {} path gated by {from}", missing.join(" or ")))
    }

    pub fn drives(&self, from: &str, to: &str) -> bool {
        self.not_driven(from, to).is_none()
    }

    /// Drop every pull path that a device holds off at each of the given levels.
    ///
    /// The levels are those of the clock chain at each clock level with the pins that the
    /// stimulus holds (preset and clear inactive, scan enable low), so a dropped path never
    /// conducts in a deck. The reset path of DFFASRHQNx1's master keeper through MM11 is one.
    pub fn drop_paths_off(&mut self, levels: &[BTreeMap<String, Level>]) {
        let mut paths = std::mem::take(&mut self.paths);
        for list in paths.values_mut() {
            list.retain(|p| !levels.iter().all(|l| self.path_conducts(p, l) == Level::Low));
        }
        self.paths = paths;
    }

    /// Nodes driven only through the inverter chain from the clock pin.
    pub fn clock_nodes(&self, clock: &str) -> BTreeSet<String> {
        let mut set = BTreeSet::from([clock.to_string()]);
        loop {
            let mut grown = false;
            for node in &self.signals {
                if set.contains(node) || self.paths[node].is_empty() {
                    continue;
                }
                if self.paths[node].iter().all(|p| self.path_gates(p).iter().all(|g| set.contains(g))) {
                    set.insert(node.clone());
                    grown = true;
                }
            }
            if !grown {
                return set;
            }
        }
    }

    /// Return whether a device conducts for the given gate level.
    fn conducts(&self, device: &str, levels: &BTreeMap<String, Level>) -> Level {
        let d = self.device(device);
        let gate = levels.get(&d.gate).copied().unwrap_or(Level::Unknown);
        match (d.channel, gate) {
            (Channel::N, Level::High) | (Channel::P, Level::Low) => Level::High,
            (Channel::N, Level::Low) | (Channel::P, Level::High) => Level::Low,
            _ => Level::Unknown,
        }
    }

    /// Return High when every device of the path conducts, Low when one is off.
    fn path_conducts(&self, path: &PullPath, levels: &BTreeMap<String, Level>) -> Level {
        let mut all_on = true;
        for d in &path.devices {
            match self.conducts(d, levels) {
                Level::Low => return Level::Low,
                Level::Unknown => all_on = false,
                Level::High => {}
            }
        }
        if all_on {
            Level::High
        } else {
            Level::Unknown
        }
    }

    /// Settle node levels for fixed inputs, starting from the levels held before.
    ///
    /// A node whose pull paths are all off keeps its charge, or takes the level
    /// of a conducting switch.
    pub fn settle(&self, inputs: &BTreeMap<String, bool>, levels: &mut BTreeMap<String, Level>) {
        for (pin, bit) in inputs {
            levels.insert(pin.clone(), Level::from_bit(*bit));
        }
        levels.insert(SUPPLY.into(), Level::High);
        levels.insert(GROUND.into(), Level::Low);

        for _ in 0..4 * self.signals.len() + 4 {
            let mut changed = false;
            for node in &self.signals {
                if inputs.contains_key(node) {
                    continue;
                }
                let next = self.next_level(node, levels);
                if levels.get(node).copied().unwrap_or(Level::Unknown) != next {
                    levels.insert(node.clone(), next);
                    changed = true;
                }
            }
            if !changed {
                return;
            }
        }
    }

    /// Levels of the internal stack nodes, given settled signal levels.
    ///
    /// Stack nodes joined by conducting devices form a group, which takes the level of
    /// the rails and signal nodes that conducting devices join it to, and none when
    /// those levels differ. A node cut off on every side takes the rail of its stack
    /// (low for NMOS, high for PMOS), which is only a start for the operating point:
    /// ngspice found none at ff for ICGx3 while such nodes had no start level.
    pub fn stack_levels(&self, levels: &BTreeMap<String, Level>) -> BTreeMap<String, Level> {
        let mut found: BTreeMap<String, Level> = BTreeMap::new();
        let touching = |node: &str| -> Vec<&Device> {
            self.subckt.devices.iter().filter(|d| d.channel_nodes().contains(&node)).collect()
        };

        // Walk each group through conducting devices and collect the levels at its edge
        let mut done: BTreeSet<&String> = BTreeSet::new();
        for start in &self.internal {
            if done.contains(start) {
                continue;
            }
            let mut group = vec![start];
            let mut edge = Vec::new();
            let mut k = 0;
            done.insert(start);
            while k < group.len() {
                let node = group[k];
                k += 1;
                for d in touching(node) {
                    if self.conducts(&d.name, levels) != Level::High {
                        continue;
                    }
                    let [a, b] = d.channel_nodes();
                    let other = if a == node { b } else { a };
                    if let Some(inner) = self.internal.get(other) {
                        if done.insert(inner) {
                            group.push(inner);
                        }
                        continue;
                    }
                    let level = match other {
                        SUPPLY => Level::High,
                        GROUND => Level::Low,
                        _ => levels.get(other).copied().unwrap_or(Level::Unknown),
                    };
                    if level != Level::Unknown && !edge.contains(&level) {
                        edge.push(level);
                    }
                }
            }
            if let [level] = edge.as_slice() {
                found.extend(group.iter().map(|n| ((*n).clone(), *level)));
            }
        }

        // Take the stack's rail where every device is off; a group in a fight has a conducting one
        for node in &self.internal {
            if found.contains_key(node) {
                continue;
            }
            let devices = touching(node);
            let all_off = devices.iter().all(|d| self.conducts(&d.name, levels) == Level::Low);
            let channel = devices.first().map(|d| d.channel);
            if all_off && devices.iter().all(|d| Some(d.channel) == channel) {
                found.insert(node.clone(), if channel == Some(Channel::P) { Level::High } else { Level::Low });
            }
        }
        found
    }

    fn next_level(&self, node: &str, levels: &BTreeMap<String, Level>) -> Level {
        let mut up = Level::Low;
        let mut down = Level::Low;
        for path in &self.paths[node] {
            let on = self.path_conducts(path, levels);
            let side = if path.rail == SUPPLY { &mut up } else { &mut down };
            *side = match (*side, on) {
                (Level::High, _) | (_, Level::High) => Level::High,
                (Level::Unknown, _) | (_, Level::Unknown) => Level::Unknown,
                _ => Level::Low,
            };
        }
        match (up, down) {
            (Level::High, Level::Low) => return Level::High,
            (Level::Low, Level::High) => return Level::Low,
            (Level::Low, Level::Low) => {}
            _ => return Level::Unknown,
        }

        // Take the level through conducting switches, else keep the charge
        let mut through = None;
        for name in &self.switches {
            let d = self.device(name);
            let [a, b] = d.channel_nodes();
            let other = if a == node {
                b
            } else if b == node {
                a
            } else {
                continue;
            };
            match self.conducts(name, levels) {
                Level::High => {
                    let level = levels.get(other).copied().unwrap_or(Level::Unknown);
                    if through.is_some_and(|t| t != level) {
                        return Level::Unknown;
                    }
                    through = Some(level);
                }
                Level::Unknown => return Level::Unknown,
                Level::Low => {}
            }
        }
        through.unwrap_or_else(|| levels.get(node).copied().unwrap_or(Level::Unknown))
    }
}

/// Nodes joined to a latch's pair by a switch that conducts while the latch stores.
///
/// A strike on such a node pulls the storing latch through the switch, so it gets
/// entries of its own at that clock level.
pub fn joined_nodes(subckt: &Subckt, clock: &str, held: &BTreeMap<String, bool>, latch: &Latch) -> Result<Vec<String>> {
    let graph = Graph::new(subckt)?;
    let mut levels = BTreeMap::new();
    graph.settle(&with_clock(held, clock, latch.storing_clock), &mut levels);
    let pair = latch.pair();
    let mut joined = Vec::new();
    for name in &graph.switches {
        let [a, b] = graph.device(name).channel_nodes();
        let other = match (pair.contains(&a), pair.contains(&b)) {
            (true, false) => b,
            (false, true) => a,
            _ => continue,
        };
        if graph.conducts(name, &levels) == Level::High && !joined.iter().any(|j| j == other) {
            joined.push(other.to_string());
        }
    }
    joined.sort();
    Ok(joined)
}

/// The held levels with the clock at one level.
fn with_clock(held: &BTreeMap<String, bool>, clock: &str, bit: bool) -> BTreeMap<String, bool> {
    let mut inputs = held.clone();
    inputs.insert(clock.to_string(), bit);
    inputs
}

/// A cell's graph with the paths that the held levels keep off dropped, its clock nodes
/// and the levels at each clock level.
struct Storage<'a> {
    graph: Graph<'a>,
    clocked: BTreeSet<String>,
    clock_levels: Vec<BTreeMap<String, Level>>,
}

impl<'a> Storage<'a> {
    fn new(subckt: &'a Subckt, clock: &str, held: &BTreeMap<String, bool>) -> Result<Storage<'a>> {
        let mut graph = Graph::new(subckt)?;
        if !subckt.pins.iter().any(|p| p == clock) {
            bail!("{}: no clock port {clock}", subckt.name);
        }
        if let Some(pin) = held.keys().find(|pin| !subckt.pins.contains(pin)) {
            bail!("{}: no port {pin} to hold", subckt.name);
        }
        let clocked = graph.clock_nodes(clock);

        // Evaluate the clock chain and the held pins at both clock levels
        let mut clock_levels = Vec::new();
        for bit in [false, true] {
            let mut levels = BTreeMap::new();
            graph.settle(&with_clock(held, clock, bit), &mut levels);
            clock_levels.push(levels);
        }
        graph.drop_paths_off(&clock_levels);
        Ok(Storage { graph, clocked, clock_levels })
    }

    /// Unclocked node pairs each with a pull path through a device gated by the other.
    fn candidates(&self) -> Vec<(&String, &String)> {
        let nodes: Vec<&String> = self.graph.signals.iter().filter(|n| !self.clocked.contains(*n)).collect();
        let mut pairs = Vec::new();
        for (i, a) in nodes.iter().enumerate() {
            for b in &nodes[i + 1..] {
                if self.graph.touches(a, b) && self.graph.touches(b, a) {
                    pairs.push((*a, *b));
                }
            }
        }
        pairs
    }
}

/// A node pair that gates each other's pull paths but is no storage pair, and why.
#[derive(Clone, Debug, PartialEq)]
pub struct Rejected {
    pub pair: [String; 2],
    pub reason: String,
}

/// Node pairs that gate each other's pull paths and do not drive each other.
pub fn rejected_pairs(subckt: &Subckt, clock: &str, held: &BTreeMap<String, bool>) -> Result<Vec<Rejected>> {
    let storage = Storage::new(subckt, clock, held)?;
    let graph = &storage.graph;
    Ok(storage
        .candidates()
        .into_iter()
        .filter_map(|(a, b)| {
            let reasons: Vec<String> = [graph.not_driven(a, b), graph.not_driven(b, a)].into_iter().flatten().collect();
            (!reasons.is_empty()).then(|| Rejected { pair: [a.clone(), b.clone()], reason: reasons.join("; ") })
        })
        .collect())
}

/// Find the latches of a cell, with their storage pairs, keepers and storing levels.
///
/// `held` holds the pins that the stimulus keeps at one level for the whole deck.
pub fn find_latches(subckt: &Subckt, clock: &str, held: &BTreeMap<String, bool>) -> Result<Vec<Latch>> {
    let storage = Storage::new(subckt, clock, held)?;
    let Storage { graph, clocked, clock_levels } = &storage;

    // Pair nodes that drive each other
    let mut latches = Vec::new();
    for (a, b) in storage.candidates() {
        if graph.drives(a, b) && graph.drives(b, a) {
            latches.push(pair_latch(graph, clocked, clock_levels, a, b)?);
        }
    }
    if latches.is_empty() {
        bail!("{}: no storage pair found", subckt.name);
    }

    // Order latches along the data path
    let pair_nodes: Vec<[String; 2]> =
        latches.iter().map(|l| [l.keeper_node.clone(), l.partner.clone()]).collect();
    for _ in 0..latches.len() {
        for i in 0..latches.len() {
            let ahead = latches[i]
                .data_devices
                .iter()
                .flat_map(|d| {
                    let dev = graph.device(d);
                    [dev.gate.clone(), dev.drain.clone(), dev.source.clone()]
                })
                .filter_map(|n| pair_nodes.iter().position(|p| p.contains(&n)))
                .filter(|&j| j != i)
                .map(|j| latches[j].depth + 1)
                .max()
                .unwrap_or(0);
            latches[i].depth = ahead;
        }
    }
    latches.sort_by_key(|l| l.depth);
    let count = latches.len();
    for l in &mut latches {
        l.name = match (count, l.depth) {
            (1, _) => "latch".into(),
            (2, 0) => "master".into(),
            (2, 1) => "slave".into(),
            (_, k) => format!("stage{k}"),
        };
    }
    Ok(latches)
}

fn pair_latch(
    graph: &Graph,
    clocked: &BTreeSet<String>,
    clock_levels: &[BTreeMap<String, Level>],
    a: &str,
    b: &str,
) -> Result<Latch> {
    let cell = &graph.subckt.name;
    let is_clocked = |d: &String| clocked.contains(&graph.device(d).gate);

    // Split each node's pull paths into feedback and data paths
    let keeper_of = |node: &str, partner: &str| -> (Vec<&PullPath>, Vec<&PullPath>) {
        graph.paths[node].iter().partition(|p| graph.path_gates(p).contains(partner))
    };
    let (feedback_a, data_a) = keeper_of(a, b);
    let (feedback_b, data_b) = keeper_of(b, a);
    let clocked_a = feedback_a.iter().any(|p| p.devices.iter().any(is_clocked));
    let clocked_b = feedback_b.iter().any(|p| p.devices.iter().any(is_clocked));
    let (keeper_node, partner, feedback, data) = match (clocked_a, clocked_b) {
        (true, false) => (a, b, feedback_a, data_a),
        (false, true) => (b, a, feedback_b, data_b),
        _ => bail!("{cell}: pair {a}, {b} has no single clocked keeper"),
    };

    let keeper_devices: Vec<String> = feedback.iter().flat_map(|p| p.devices.clone()).collect();
    let switches: Vec<&String> = graph
        .switches
        .iter()
        .filter(|s| graph.device(s).channel_nodes().contains(&keeper_node))
        .collect();
    let mut data_devices: Vec<String> = data.iter().flat_map(|p| p.devices.clone()).collect();
    data_devices.extend(switches.iter().map(|s| s.to_string()));
    if data_devices.is_empty() {
        bail!("{cell}: pair {keeper_node}, {partner} has no data path");
    }

    // Store where the keeper's clocked devices conduct and no data path does
    let mut storing = Vec::new();
    for (bit, levels) in [false, true].iter().zip(clock_levels) {
        let keeper_on = keeper_devices
            .iter()
            .filter(|d| is_clocked(d))
            .all(|d| graph.conducts(d, levels) == Level::High);
        let paths_cut = data.iter().all(|p| {
            p.devices.iter().any(|d| is_clocked(d) && graph.conducts(d, levels) == Level::Low)
        });
        let switches_off = switches.iter().all(|s| graph.conducts(s, levels) == Level::Low);
        if keeper_on && paths_cut && switches_off {
            storing.push(*bit);
        }
    }
    let storing_clock = match storing.as_slice() {
        [bit] => *bit,
        _ => bail!("{cell}: no single clock level stores the pair {keeper_node}, {partner}"),
    };

    let mut keeper_devices = keeper_devices;
    keeper_devices.sort();
    keeper_devices.dedup();
    data_devices.sort();
    data_devices.dedup();
    Ok(Latch {
        name: String::new(),
        keeper_node: keeper_node.to_string(),
        partner: partner.to_string(),
        keeper_devices,
        data_devices,
        storing_clock,
        depth: 0,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_subckt;

    const DHL: &str = "\
.SUBCKT DHLx1_ASAP7_75t_R CLK D Q VDD VSS
MM5 pd1 D VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM4 MH clkb pd1 VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 clkb clkn VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM0 clkn CLK VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM24 Q MH VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM6 net088 MH VSS VSS nmos_rvt w=27.0n l=20n nfin=1
MM9 MH clkn pd3 VSS nmos_rvt w=27.0n l=20n nfin=1
MM8 pd3 net088 VSS VSS nmos_rvt w=27.0n l=20n nfin=1
MM1 MH clkn pu1 VDD pmos_rvt w=81.0n l=20n nfin=3
MM3 pu1 D VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM13 clkb clkn VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM25 Q MH VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM12 clkn CLK VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM7 net088 MH VDD VDD pmos_rvt w=27.0n l=20n nfin=1
MM11 pd2 net088 VDD VDD pmos_rvt w=27.0n l=20n nfin=1
MM10 MH clkb pd2 VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
";

    #[test]
    fn internal_nodes_and_paths() {
        let s = parse_subckt(DHL, "DHLx1_ASAP7_75t_R").unwrap();
        let g = Graph::new(&s).unwrap();
        assert!(g.internal.contains("pd1") && g.internal.contains("pu1"));
        assert!(!g.internal.contains("MH"));
        assert_eq!(g.paths["MH"].len(), 4);
        assert!(g.drives("net088", "MH") && g.drives("MH", "net088"));
        assert!(!g.drives("MH", "clkn"));
    }

    #[test]
    fn clock_chain_levels() {
        let s = parse_subckt(DHL, "DHLx1_ASAP7_75t_R").unwrap();
        let g = Graph::new(&s).unwrap();
        let nodes = g.clock_nodes("CLK");
        assert!(nodes.contains("clkn") && nodes.contains("clkb") && !nodes.contains("MH"));
        let mut levels = BTreeMap::new();
        g.settle(&BTreeMap::from([("CLK".to_string(), true)]), &mut levels);
        assert_eq!(levels["clkn"], Level::Low);
        assert_eq!(levels["clkb"], Level::High);
    }

    #[test]
    fn latch_stores_at_low_clock() {
        let s = parse_subckt(DHL, "DHLx1_ASAP7_75t_R").unwrap();
        let latches = find_latches(&s, "CLK", &BTreeMap::new()).unwrap();
        assert_eq!(latches.len(), 1);
        assert_eq!(latches[0].pair(), ["MH", "net088"]);
        assert!(!latches[0].storing_clock);
    }

    #[test]
    fn stack_nodes_follow_conducting_devices_else_their_rail() {
        let s = parse_subckt(DHL, "DHLx1_ASAP7_75t_R").unwrap();
        let g = Graph::new(&s).unwrap();
        let (low, high) = (Level::Low, Level::High);

        // Transparent with D = 1 and D = 0: MH takes the inverse of D
        for (d, expected) in [(true, [low, low, high, low]), (false, [high, high, high, low])] {
            let mut levels = BTreeMap::new();
            g.settle(&BTreeMap::from([("CLK".to_string(), true), ("D".to_string(), d)]), &mut levels);
            let stacks = g.stack_levels(&levels);
            let got: Vec<Level> = ["pd1", "pu1", "pd2", "pd3"].iter().map(|n| stacks[*n]).collect();
            assert_eq!(got, expected, "D = {d}");
        }

        // A stack node joined to both rails through conducting devices gets no level
        let mut levels = BTreeMap::new();
        g.settle(&BTreeMap::from([("CLK".to_string(), true), ("D".to_string(), true)]), &mut levels);
        levels.insert("MH".into(), Level::High);
        assert!(!g.stack_levels(&levels).contains_key("pd1"));

        // A fight seen only once a neighbouring stack node resolves also drops the level
        let chain = "\
.SUBCKT CHAIN A Y VDD VSS
MM1 Y A s1 VSS nmos_rvt w=27n l=20n nfin=1
MM2 s1 A s2 VSS nmos_rvt w=27n l=20n nfin=1
MM3 s2 A VSS VSS nmos_rvt w=27n l=20n nfin=1
MM4 Y A VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
";
        let s = parse_subckt(chain, "CHAIN").unwrap();
        let g = Graph::new(&s).unwrap();
        let levels = BTreeMap::from([("A".to_string(), Level::High), ("Y".to_string(), Level::High)]);
        let stacks = g.stack_levels(&levels);
        assert!(!stacks.contains_key("s1") && !stacks.contains_key("s2"), "{stacks:?}");
    }

    #[test]
    fn unclocked_keeper_fails() {
        // Tie the keeper's clocked devices to D: no level stores the pair
        let bad = DHL.replace("MM9 MH clkn", "MM9 MH D").replace("MM10 MH clkb", "MM10 MH D");
        let s = parse_subckt(&bad, "DHLx1_ASAP7_75t_R").unwrap();
        let err = find_latches(&s, "CLK", &BTreeMap::new()).unwrap_err().to_string();
        assert!(err.contains("MH") && err.contains("net088"), "{err}");
    }

    /// Two diode-connected pairs as in the DC clock gates, and one pair of inverters
    const DIODES: &str = "\
.SUBCKT DIODES A VDD VSS
MM55 n75 n75 VDD VDD pmos_rvt w=162n l=20n nfin=6
MM54 n75 n12 VDD VDD pmos_rvt w=162n l=20n nfin=6
MM57 n12 n75 VSS VSS nmos_rvt w=162n l=20n nfin=6
MM56 n12 n12 VSS VSS nmos_rvt w=162n l=20n nfin=6
MM1 x y VDD VDD pmos_rvt w=27n l=20n nfin=1
MM2 x y VSS VSS nmos_rvt w=27n l=20n nfin=1
MM3 y x VDD VDD pmos_rvt w=27n l=20n nfin=1
MM4 y x VSS VSS nmos_rvt w=27n l=20n nfin=1
MM5 y x VSS VSS nmos_rvt w=27n l=20n nfin=1
.ENDS
";

    #[test]
    fn a_node_drives_another_through_both_rails() {
        let s = parse_subckt(DIODES, "DIODES").unwrap();
        let g = Graph::new(&s).unwrap();

        // Each diode pair gates a path of the other towards one rail only, in both orders
        assert_eq!(g.not_driven("n12", "n75").unwrap(), "n75 has no pull-down path gated by n12");
        assert_eq!(g.not_driven("n75", "n12").unwrap(), "n12 has no pull-up path gated by n75");
        assert!(g.touches("n12", "n75") && g.touches("n75", "n12"));
        assert!(g.drives("x", "y") && g.drives("y", "x"));

        // A diode counts for neither side: n75 does not drive itself through MM55
        assert_eq!(g.not_driven("n75", "n75").unwrap(), "n75 has no pull-up or pull-down path gated by n75");

        // The pair is rejected with both reasons; x and y are no candidate of rejection
        let rejected = rejected_pairs(&s, "A", &BTreeMap::new()).unwrap();
        assert_eq!(
            rejected,
            [Rejected {
                pair: ["n12".into(), "n75".into()],
                reason: "n75 has no pull-down path gated by n12; n12 has no pull-up path gated by n75".into()
            }]
        );

        // Without its pull-down path y is driven by x towards one rail only
        let one_sided = DIODES.replace("MM4 y x VSS", "MM4 y A VSS").replace("MM5 y x VSS", "MM5 y A VSS");
        let s = parse_subckt(&one_sided, "DIODES").unwrap();
        let g = Graph::new(&s).unwrap();
        assert_eq!(g.not_driven("x", "y").unwrap(), "y has no pull-down path gated by x");
    }

    #[test]
    fn paths_off_at_held_levels_drop_out() {
        // Put a reset device beside MH's keeper pull-up, as MM11 of DFFASRHQNx1
        let reset = DHL.replace(".SUBCKT DHLx1_ASAP7_75t_R CLK D Q VDD VSS", ".SUBCKT DHLx1_ASAP7_75t_R CLK D Q RN VDD VSS")
            .replace("MM11 pd2 net088 VDD VDD", "MM11 pd2 net088 VDD VDD pmos_rvt w=27n l=20n nfin=1\nMM30 pd2 RN VDD VDD");
        let s = parse_subckt(&reset, "DHLx1_ASAP7_75t_R").unwrap();

        // Unheld, the reset path conducts while the keeper does, so no level stores
        let err = find_latches(&s, "CLK", &BTreeMap::new()).unwrap_err().to_string();
        assert!(err.contains("no single clock level stores the pair MH, net088"), "{err}");

        // Held inactive (high) it drops out; held active (low) it conducts, as unheld
        let latches = find_latches(&s, "CLK", &BTreeMap::from([("RN".to_string(), true)])).unwrap();
        assert_eq!((latches[0].pair(), latches[0].storing_clock), (["MH", "net088"], false));
        assert!(find_latches(&s, "CLK", &BTreeMap::from([("RN".to_string(), false)])).is_err());

        // A held pin that is no port fails
        let err = find_latches(&s, "CLK", &BTreeMap::from([("SETn".to_string(), true)])).unwrap_err().to_string();
        assert_eq!(err, "DHLx1_ASAP7_75t_R: no port SETn to hold");
        let err = find_latches(&s, "CK", &BTreeMap::new()).unwrap_err().to_string();
        assert_eq!(err, "DHLx1_ASAP7_75t_R: no clock port CK");
    }

    #[test]
    fn missing_rail_fails() {
        let bad = DHL.replace("CLK D Q VDD VSS", "CLK D Q VDD GND");
        let s = parse_subckt(&bad, "DHLx1_ASAP7_75t_R").unwrap();
        assert!(find_latches(&s, "CLK", &BTreeMap::new()).is_err());
    }
}
