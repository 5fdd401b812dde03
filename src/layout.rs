//! Extracted netlists

use crate::digest::sha256_hex;
use crate::netlist::{parse_device, Channel, Device, Subckt};
use anyhow::{bail, Context, Result};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Resistors below this value, ohm, are written as 0 V sources
pub const SHORT_OHMS: f64 = 1e-3;

/// Match steps after which the search gives up
const SEARCH_STEPS: usize = 1_000_000;

/// One cell as the kit extracted it from its layout, matched with its plain netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Layout {
    /// The kit's `.sp` file
    pub file: PathBuf,
    /// SHA-256 of the cell's text in that file: its subcircuit and the RC subcircuits it instantiates
    pub sha: String,
    /// Merged graph: nets collapsed, fingers merged, every net and device under its plain name, pins and devices in the plain order
    pub merged: Subckt,
    /// Resistors below 1 milliohm, written as 0 V sources
    pub shorted: usize,
    /// Cell ports as the extraction spells them, in the plain pin order
    ports: Vec<String>,
    /// RC subcircuits as ngspice reads them, in file order
    rc: Vec<String>,
    /// Extracted devices in file order
    devices: Vec<Finger>,
    instances: Vec<String>,
    elements: Vec<String>,
    shorts: Vec<String>,
    /// Extracted net of each plain net
    nets: BTreeMap<String, Net>,
    /// Fingers of each plain device, in device-number order
    fingers: BTreeMap<String, Vec<String>>,
}

/// One extracted device.
#[derive(Clone, Debug, PartialEq)]
struct Finger {
    device: Device,
    /// Name in the kit file, such as `M12`
    kit_name: String,
    fins: u32,
    /// Device number, then file position
    order: (usize, usize),
    /// Plain name of the merged device it belongs to
    merged: String,
}

/// One extracted net under its plain name.
#[derive(Clone, Debug, PartialEq)]
struct Net {
    /// Collapsed name: `%` and the RC subcircuit's net, or a bare node
    extracted: String,
    terminals: Vec<String>,
    strike: Option<String>,
}

impl Layout {
    /// Read a cell from the kit's `.sp` file and match it with the plain subcircuit of the same name.
    pub fn read(sp: &Path, plain: &Subckt) -> Result<Layout> {
        let text = std::fs::read_to_string(sp).with_context(|| format!("{}: cannot read the extraction", sp.display()))?;
        Layout::parse(&text, sp, plain)
    }

    /// Read a cell from the text of an `.sp` file.
    pub fn parse(text: &str, file: &Path, plain: &Subckt) -> Result<Layout> {
        let mut found = solve(text, file, plain, false)?;
        Ok(found.remove(0))
    }

    /// Every solution of the match, the one that `parse` takes first.
    pub fn solutions(text: &str, file: &Path, plain: &Subckt) -> Result<Vec<Layout>> {
        solve(text, file, plain, true)
    }

    /// Node inside the subcircuit at which a plain net is struck and read.
    pub fn terminal(&self, net: &str) -> Result<&str> {
        self.net(net)?
            .strike
            .as_deref()
            .with_context(|| format!("{}: net {net} reaches no device terminal", self.merged.name))
    }

    /// Every node inside the subcircuit that belongs to a plain net.
    pub fn terminals(&self, net: &str) -> Result<&[String]> {
        Ok(&self.net(net)?.terminals)
    }

    /// Collapsed extracted name of a plain net, such as `%8`.
    pub fn extracted_net(&self, net: &str) -> Result<&str> {
        Ok(&self.net(net)?.extracted)
    }

    /// Extracted devices (fingers) of a merged device, by its plain name.
    pub fn fingers(&self, device: &str) -> Result<&[String]> {
        self.fingers
            .get(device)
            .map(Vec::as_slice)
            .with_context(|| format!("{}: no device {device}", self.merged.name))
    }

    fn net(&self, net: &str) -> Result<&Net> {
        self.nets.get(net).with_context(|| format!("{}: no net {net}", self.merged.name))
    }

    /// Write the cell as ngspice reads it: its RC subcircuits, then the cell subcircuit with the
    /// plain pins and each extra plain net appended as a port at its terminal, the named merged
    /// devices' fingers pointed at other models and given extra instance parameters.
    pub fn text(
        &self,
        extra: &[String],
        models: &BTreeMap<String, String>,
        params: &BTreeMap<String, String>,
    ) -> Result<String> {
        let name = &self.merged.name;
        if let Some(unknown) = models.keys().chain(params.keys()).find(|d| !self.fingers.contains_key(*d)) {
            bail!("{name}: no device {unknown}");
        }
        let mut ports = self.ports.clone();
        for net in extra {
            ports.push(self.terminal(net)?.to_string());
        }

        let mut text = String::new();
        for block in &self.rc {
            text.push_str(block);
        }
        let _ = writeln!(text, ".subckt {name} {}", ports.join(" "));
        for finger in &self.devices {
            let d = &finger.device;
            let model = models.get(&finger.merged).unwrap_or(&d.model);
            let _ = write!(text, "{} {} {} {} {} {model} l={} nfin={}", d.name, d.drain, d.gate, d.source, d.bulk, d.length, d.nfin);
            if let Some(more) = params.get(&finger.merged) {
                let _ = write!(text, " {more}");
            }
            text.push('\n');
        }
        for line in self.instances.iter().chain(&self.elements).chain(&self.shorts) {
            text.push_str(line);
            text.push('\n');
        }
        let _ = writeln!(text, ".ends {name}");
        Ok(text)
    }
}

/// One line as ngspice reads it, numbered by its first line in the file.
#[derive(Clone, Debug)]
struct Line {
    number: usize,
    text: String,
}

impl Line {
    fn words(&self) -> Vec<&str> {
        self.text.split_whitespace().collect()
    }
}

/// One subcircuit of the file.
struct Block {
    /// Index of its `.subckt` line
    start: usize,
    raw: String,
    lines: Vec<Line>,
}

/// The lines of an `.sp` file and where each subcircuit starts.
struct Source<'a> {
    file: &'a Path,
    lines: Vec<&'a str>,
    starts: BTreeMap<String, usize>,
}

impl<'a> Source<'a> {
    fn new(text: &'a str, file: &'a Path) -> Source<'a> {
        let lines: Vec<&str> = text.split_inclusive('\n').collect();
        let mut starts = BTreeMap::new();
        for (index, line) in lines.iter().enumerate() {
            let mut words = line.split_whitespace();
            if words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) {
                if let Some(name) = words.next() {
                    starts.entry(name.to_ascii_lowercase()).or_insert(index);
                }
            }
        }
        Source { file, lines, starts }
    }

    fn block(&self, name: &str) -> Result<Block> {
        let file = self.file.display();
        let start = *self.starts.get(&name.to_ascii_lowercase()).with_context(|| format!("{file}: no subcircuit {name}"))?;

        // Find the end, before any other subcircuit
        let mut end = None;
        for (index, line) in self.lines.iter().enumerate().skip(start + 1) {
            let first = line.split_whitespace().next().unwrap_or("");
            if first.eq_ignore_ascii_case(".ends") {
                end = Some(index);
                break;
            }
            if first.eq_ignore_ascii_case(".subckt") {
                break;
            }
        }
        let end = end.with_context(|| format!("{file}:{}: subcircuit {name} has no .ends", start + 1))?;

        // Drop comments and join continuations
        let mut lines: Vec<Line> = Vec::new();
        for (index, raw) in self.lines[start..=end].iter().enumerate() {
            let number = start + index + 1;
            let trimmed = raw.trim();
            if trimmed.starts_with('*') {
                continue;
            }
            let kept = trimmed.split('$').next().unwrap_or("").trim();
            if let Some(rest) = kept.strip_prefix('+') {
                let last = lines.last_mut().with_context(|| format!("{file}:{number}: a continuation line with no line before it"))?;
                if !rest.trim().is_empty() {
                    last.text.push(' ');
                    last.text.push_str(rest.trim());
                }
            } else if !kept.is_empty() {
                lines.push(Line { number, text: kept.to_string() });
            }
        }
        Ok(Block { start, raw: self.lines[start..=end].concat(), lines })
    }

    fn at(&self, line: &Line) -> String {
        format!("{}:{}", self.file.display(), line.number)
    }
}

/// An RC subcircuit instance in the cell.
struct Instance {
    subckt: String,
    /// Ports after the ground reference
    ports: Vec<String>,
}

/// The cell subcircuit as read.
struct CellBody {
    pins: Vec<String>,
    devices: Vec<Finger>,
    instances: Vec<Instance>,
    instance_lines: Vec<String>,
    elements: Vec<String>,
    shorts: Vec<String>,
}

/// Read a SPICE value with an optional scale suffix.
fn parse_value(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut end = 0;
    while end < bytes.len() {
        let c = bytes[end];
        let exponent = c == b'e' && end > 0 && bytes.get(end + 1).is_some_and(|n| n.is_ascii_digit() || *n == b'+' || *n == b'-');
        let sign = (c == b'+' || c == b'-') && (end == 0 || bytes[end - 1] == b'e');
        if !(c.is_ascii_digit() || c == b'.' || exponent || sign) {
            break;
        }
        end += 1;
    }
    let number: f64 = lower[..end].parse().ok()?;
    let suffix = &lower[end..];
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('a') => 1e-18,
            Some('f') => 1e-15,
            Some('p') => 1e-12,
            Some('n') => 1e-9,
            Some('u') => 1e-6,
            Some('m') => 1e-3,
            Some('k') => 1e3,
            Some('g') => 1e9,
            Some('t') => 1e12,
            Some(_) => return None,
        }
    };
    Some(number * scale)
}

/// Read a two-terminal element, writing a resistor below `SHORT_OHMS` as a 0 V source.
fn read_element(source: &Source, line: &Line) -> Result<(String, bool)> {
    let words = line.words();
    let name = words[0];
    let kind = name.chars().next().unwrap_or(' ').to_ascii_lowercase();
    if kind != 'r' && kind != 'c' {
        bail!("{}: '{}': unexpected element {name}", source.at(line), line.text);
    }
    if words.len() < 4 {
        bail!("{}: '{}': element {name} needs two nodes and a value", source.at(line), line.text);
    }
    let value = parse_value(words[3]).with_context(|| format!("{}: '{}': {name} has no value '{}'", source.at(line), line.text, words[3]))?;
    if kind == 'r' && value < SHORT_OHMS {
        return Ok((format!("V{name} {} {} 0", words[1], words[2]), true));
    }
    Ok((line.text.clone(), false))
}

/// Device number of a kit name such as `M12`.
fn device_number(name: &str) -> usize {
    let digits = name.len() - name.trim_end_matches(|c: char| c.is_ascii_digit()).len();
    name[name.len() - digits..].parse().unwrap_or(usize::MAX)
}

fn read_cell(source: &Source, block: &Block, cell: &str) -> Result<CellBody> {
    let header = block.lines[0].words();
    let pins: Vec<String> = header.iter().skip(2).map(|p| p.to_string()).collect();
    if pins.is_empty() {
        bail!("{}: subcircuit {cell} has no ports", source.at(&block.lines[0]));
    }
    let mut body = CellBody {
        pins,
        devices: Vec::new(),
        instances: Vec::new(),
        instance_lines: Vec::new(),
        elements: Vec::new(),
        shorts: Vec::new(),
    };
    let last = block.lines.len() - 1;
    for line in &block.lines[1..last] {
        let words = line.words();
        let name = words[0];
        let at = || format!("{}: '{}'", source.at(line), line.text);
        match name.chars().next().unwrap_or(' ').to_ascii_lowercase() {
            'm' => {
                let device = parse_device(&words).with_context(at)?;
                let fins = device.nfin.parse().with_context(|| format!("{}: nfin {} is no whole number", at(), device.nfin))?;
                let order = (device_number(name), body.devices.len());
                body.devices.push(Finger { device, kit_name: name.to_string(), fins, order, merged: String::new() });
            }
            'x' => {
                if words.len() < 4 {
                    bail!("{}: instance {name} needs a ground reference, a port and a subcircuit", at());
                }
                if !words[1].eq_ignore_ascii_case("vss") {
                    bail!("{}: instance {name} starts with {}, not the ground reference vss", at(), words[1]);
                }
                let subckt = words[words.len() - 1].to_string();
                let ports = words[2..words.len() - 1].iter().map(|p| p.to_string()).collect();
                body.instances.push(Instance { subckt, ports });
                body.instance_lines.push(line.text.clone());
            }
            '.' => bail!("{}: unexpected '{name}' inside subcircuit {cell}", at()),
            _ => {
                let (text, short) = read_element(source, line)?;
                if short {
                    body.shorts.push(text);
                } else {
                    body.elements.push(text);
                }
            }
        }
    }
    if body.devices.is_empty() {
        bail!("{}: subcircuit {cell} has no devices", source.file.display());
    }
    Ok(body)
}

/// Read an RC subcircuit, returning its text and the count of its shorts.
fn read_rc(source: &Source, block: &Block, ports: usize) -> Result<(String, usize)> {
    let header = &block.lines[0];
    let declared = header.words().len().saturating_sub(3);
    if declared != ports {
        bail!("{}: '{}': {declared} ports after vss, the instance gives {ports}", source.at(header), header.text);
    }
    let mut text = String::new();
    let mut shorted = 0;
    let last = block.lines.len() - 1;
    let _ = writeln!(text, "{}", header.text);
    for line in &block.lines[1..last] {
        let (written, short) = read_element(source, line)?;
        shorted += short as usize;
        let _ = writeln!(text, "{written}");
    }
    let _ = writeln!(text, "{}", block.lines[last].text);
    Ok((text, shorted))
}

/// Nets of the cell after the collapse of each RC subcircuit into one net.
struct Collapse {
    net_of: BTreeMap<String, String>,
    terminals: BTreeMap<String, Vec<String>>,
    pins: Vec<String>,
}

impl Collapse {
    fn new(body: &CellBody, cell: &str) -> Result<Collapse> {
        let mut collapse = Collapse { net_of: BTreeMap::new(), terminals: BTreeMap::new(), pins: body.pins.clone() };
        for instance in &body.instances {
            let net = match instance.subckt.rsplit_once('%') {
                Some((_, tail)) => format!("%{tail}"),
                None => instance.subckt.clone(),
            };
            if collapse.terminals.contains_key(&net) {
                bail!("{cell}: net {net} is instantiated twice");
            }
            let mut nodes = Vec::new();
            for port in &instance.ports {
                match collapse.net_of.get(port) {
                    Some(other) if *other != net => bail!("{cell}: node {port} belongs to both {other} and {net}"),
                    Some(_) => {}
                    None => {
                        collapse.net_of.insert(port.clone(), net.clone());
                        nodes.push(port.clone());
                    }
                }
            }
            collapse.terminals.insert(net, nodes);
        }
        for finger in &body.devices {
            let d = &finger.device;
            for node in [&d.drain, &d.gate, &d.source, &d.bulk] {
                if !collapse.net_of.contains_key(node) {
                    let bare = collapse.bare(node);
                    collapse.terminals.entry(bare.clone()).or_insert_with(|| vec![bare]);
                }
            }
        }
        for pin in body.pins.clone() {
            let net = collapse.net(&pin);
            collapse.terminals.entry(net).or_insert_with(|| vec![pin]);
        }
        Ok(collapse)
    }

    /// Spell a node that no instance names as the pin it equals, if any.
    fn bare(&self, node: &str) -> String {
        self.pins.iter().find(|p| p.eq_ignore_ascii_case(node)).cloned().unwrap_or_else(|| node.to_string())
    }

    fn net(&self, node: &str) -> String {
        self.net_of.get(node).cloned().unwrap_or_else(|| self.bare(node))
    }
}

/// Fingers merged into one device.
#[derive(Clone, Debug, PartialEq)]
struct Group {
    model: String,
    length: String,
    fins: u32,
    gate: String,
    bulk: String,
    channel: [String; 2],
    /// Indices into the fingers, in device-number order
    fingers: Vec<usize>,
}

/// Merge fingers of the same model and length on the same gate, bulk and unordered channel pair,
/// in the order of their lowest device number.
fn merge(fingers: &[Finger], collapse: &Collapse) -> Vec<Group> {
    let mut order: Vec<usize> = (0..fingers.len()).collect();
    order.sort_by_key(|&i| fingers[i].order);
    let mut groups: Vec<Group> = Vec::new();
    let mut index = BTreeMap::new();
    for i in order {
        let d = &fingers[i].device;
        let channel = [collapse.net(&d.drain), collapse.net(&d.source)];
        let gate = collapse.net(&d.gate);
        let bulk = collapse.net(&d.bulk);
        let mut pair = channel.clone();
        pair.sort();
        let key = (d.model.clone(), d.length.clone(), gate.clone(), bulk.clone(), pair);
        match index.get(&key) {
            Some(&g) => {
                let group: &mut Group = &mut groups[g];
                group.fins += fingers[i].fins;
                group.fingers.push(i);
            }
            None => {
                index.insert(key, groups.len());
                groups.push(Group {
                    model: d.model.clone(),
                    length: d.length.clone(),
                    fins: fingers[i].fins,
                    gate,
                    bulk,
                    channel,
                    fingers: vec![i],
                });
            }
        }
    }
    groups
}

/// Transistor graph that the match works on: nets and devices by index.
struct Graph {
    nets: Vec<String>,
    /// Pin name, upper case, of each net that is a pin
    pins: Vec<Option<String>>,
    devices: Vec<Node>,
}

struct Node {
    model: String,
    fins: u32,
    gate: usize,
    bulk: usize,
    channel: [usize; 2],
}

impl Graph {
    fn new<'a>(pins: impl Iterator<Item = (String, String)>, devices: impl Iterator<Item = (String, u32, [&'a str; 4])>) -> Graph {
        let mut graph = Graph { nets: Vec::new(), pins: Vec::new(), devices: Vec::new() };
        let mut index: BTreeMap<String, usize> = BTreeMap::new();
        let mut add = |graph: &mut Graph, net: &str| -> usize {
            *index.entry(net.to_string()).or_insert_with(|| {
                graph.nets.push(net.to_string());
                graph.pins.push(None);
                graph.nets.len() - 1
            })
        };
        for (pin, net) in pins {
            let n = add(&mut graph, &net);
            graph.pins[n] = Some(pin.to_ascii_uppercase());
        }
        for (model, fins, [drain, gate, source, bulk]) in devices {
            let node = Node {
                model,
                fins,
                gate: add(&mut graph, gate),
                bulk: add(&mut graph, bulk),
                channel: [add(&mut graph, drain), add(&mut graph, source)],
            };
            graph.devices.push(node);
        }
        graph
    }

    /// Add the nets that touch no device.
    fn with_nets<'a>(mut self, nets: impl Iterator<Item = &'a String>) -> Graph {
        for net in nets {
            if !self.nets.contains(net) {
                self.nets.push(net.clone());
                self.pins.push(None);
            }
        }
        self
    }
}

/// Colours of one refinement round: one per net and one per device of each graph.
#[derive(Clone, Debug, PartialEq)]
struct Colours {
    nets: [Vec<u32>; 2],
    devices: [Vec<u32>; 2],
}

impl Colours {
    fn histogram(list: &[u32]) -> BTreeMap<u32, usize> {
        let mut counts = BTreeMap::new();
        for c in list {
            *counts.entry(*c).or_insert(0) += 1;
        }
        counts
    }

    fn nets_agree(&self) -> bool {
        Colours::histogram(&self.nets[0]) == Colours::histogram(&self.nets[1])
    }

    fn devices_agree(&self) -> bool {
        Colours::histogram(&self.devices[0]) == Colours::histogram(&self.devices[1])
    }

    fn classes(&self) -> usize {
        let all: BTreeSet<u32> = self.nets.iter().chain(&self.devices).flatten().copied().collect();
        all.len()
    }
}

/// Refine colours on both graphs together until the classes stop splitting.
///
/// An isomorphism maps every net and device to one of the same colour, so the colours prune the
/// search without losing a solution, and a colour that one graph holds more often than the other
/// shows where they differ.
fn refine(graphs: [&Graph; 2]) -> Vec<Colours> {
    let mut names: BTreeMap<Vec<u32>, u32> = BTreeMap::new();
    let mut intern = |key: Vec<u32>| -> u32 {
        let next = names.len() as u32;
        *names.entry(key).or_insert(next)
    };

    // Label pins by name and devices by model and fins
    let mut labels: BTreeMap<String, u32> = BTreeMap::new();
    let mut label = |text: String| -> u32 {
        let next = labels.len() as u32;
        *labels.entry(text).or_insert(next)
    };
    let first = Colours {
        nets: graphs.map(|g| g.pins.iter().map(|p| label(format!("net {}", p.as_deref().unwrap_or("")))).collect()),
        devices: graphs.map(|g| g.devices.iter().map(|d| label(format!("{} {}", d.model, d.fins))).collect()),
    };
    let mut rounds = vec![first];

    // Split by the colours of the neighbours
    let limit = graphs.iter().map(|g| g.nets.len() + g.devices.len()).max().unwrap_or(0) + 1;
    while rounds.len() <= limit {
        let last = rounds.last().expect("a first round");
        let mut next = Colours { nets: [Vec::new(), Vec::new()], devices: [Vec::new(), Vec::new()] };
        for (side, graph) in graphs.iter().enumerate() {
            let nets = &last.nets[side];
            let devices = &last.devices[side];
            let mut touches: Vec<Vec<u32>> = vec![Vec::new(); graph.nets.len()];
            for (i, d) in graph.devices.iter().enumerate() {
                let mut channel = [nets[d.channel[0]], nets[d.channel[1]]];
                channel.sort();
                next.devices[side].push(intern(vec![0, devices[i], nets[d.gate], nets[d.bulk], channel[0], channel[1]]));
                touches[d.gate].push(3 * devices[i]);
                touches[d.bulk].push(3 * devices[i] + 1);
                touches[d.channel[0]].push(3 * devices[i] + 2);
                touches[d.channel[1]].push(3 * devices[i] + 2);
            }
            for (n, mut list) in touches.into_iter().enumerate() {
                list.sort();
                list.splice(0..0, [1, nets[n]]);
                next.nets[side].push(intern(list));
            }
        }
        let stable = next.classes() == last.classes();
        rounds.push(next);
        if stable {
            break;
        }
    }
    rounds
}

/// One solution of the match: the plain device of each merged device and the plain net of each extracted net.
#[derive(Clone, Debug, PartialEq)]
struct Solution {
    devices: Vec<usize>,
    nets: Vec<Option<usize>>,
}

/// Depth-first match of merged devices, in device-number order, with plain candidates in file order.
struct Search<'a> {
    graphs: [&'a Graph; 2],
    colours: &'a Colours,
    to_plain: Vec<Option<usize>>,
    to_layout: Vec<Option<usize>>,
    trail: Vec<usize>,
    used: Vec<bool>,
    devices: Vec<usize>,
    solutions: Vec<Solution>,
    all: bool,
    steps: usize,
    deepest: usize,
}

impl Search<'_> {
    fn bind(&mut self, layout: usize, plain: usize) -> bool {
        if self.to_plain[layout] == Some(plain) {
            return true;
        }
        if self.to_plain[layout].is_some() || self.to_layout[plain].is_some() {
            return false;
        }
        if self.colours.nets[0][layout] != self.colours.nets[1][plain] {
            return false;
        }
        self.to_plain[layout] = Some(plain);
        self.to_layout[plain] = Some(layout);
        self.trail.push(layout);
        true
    }

    fn undo(&mut self, mark: usize) {
        while self.trail.len() > mark {
            let layout = self.trail.pop().expect("a bound net");
            let plain = self.to_plain[layout].take().expect("a bound net");
            self.to_layout[plain] = None;
        }
    }

    /// Match device `i` and those after it; true once the search may stop.
    fn run(&mut self, i: usize) -> bool {
        self.steps += 1;
        if self.steps > SEARCH_STEPS {
            return true;
        }
        self.deepest = self.deepest.max(i);
        let [layout, plain] = self.graphs;
        if i == layout.devices.len() {
            self.solutions.push(Solution { devices: self.devices.clone(), nets: self.to_plain.clone() });
            return !self.all;
        }
        let device = &layout.devices[i];
        for j in 0..plain.devices.len() {
            if self.used[j] || self.colours.devices[0][i] != self.colours.devices[1][j] {
                continue;
            }
            let candidate = &plain.devices[j];
            let symmetric = device.channel[0] == device.channel[1] || candidate.channel[0] == candidate.channel[1];
            let sides: &[[usize; 2]] = if symmetric { &[[0, 1]] } else { &[[0, 1], [1, 0]] };
            for &[a, b] in sides {
                let mark = self.trail.len();
                let bound = self.bind(device.gate, candidate.gate)
                    && self.bind(device.bulk, candidate.bulk)
                    && self.bind(device.channel[0], candidate.channel[a])
                    && self.bind(device.channel[1], candidate.channel[b]);
                if bound {
                    self.used[j] = true;
                    self.devices[i] = j;
                    if self.run(i + 1) {
                        return true;
                    }
                    self.used[j] = false;
                }
                self.undo(mark);
            }
        }
        false
    }
}

fn count_fins(fins: impl std::fmt::Display) -> String {
    let text = fins.to_string();
    if text == "1" {
        "1 fin".to_string()
    } else {
        format!("{text} fins")
    }
}

/// Describe a merged device by its lowest finger.
fn describe(group: &Group, fingers: &[Finger]) -> String {
    let names: Vec<&str> = group.fingers.iter().map(|&f| fingers[f].kit_name.as_str()).collect();
    let mut text = format!("extracted device {} ({} {}, gate {}", names[0], group.model, count_fins(group.fins), group.gate);
    if names.len() > 1 {
        let _ = write!(text, ", fingers {}", names.join(" "));
    }
    text.push(')');
    text
}

/// Name the first device, else the first net, that the two graphs hold in unequal numbers.
fn first_unmatched(rounds: &[Colours], layout: &Graph, plain: &Subckt, groups: &[Group], fingers: &[Finger]) -> String {
    let surplus = |list: &[u32], other: &[u32]| -> Option<usize> {
        let (mine, theirs) = (Colours::histogram(list), Colours::histogram(other));
        list.iter().position(|c| mine[c] > theirs.get(c).copied().unwrap_or(0))
    };
    let start = rounds.iter().position(|r| !r.nets_agree() || !r.devices_agree()).unwrap_or(0);
    for round in &rounds[start..] {
        if let Some(i) = surplus(&round.devices[0], &round.devices[1]) {
            return describe(&groups[i], fingers);
        }
        if let Some(j) = surplus(&round.devices[1], &round.devices[0]) {
            let d = &plain.devices[j];
            return format!("plain device {} ({} {}, gate {})", d.name, d.model, count_fins(&d.nfin), d.gate);
        }
    }
    let round = &rounds[start];
    match surplus(&round.nets[0], &round.nets[1]) {
        Some(n) => format!("extracted net {}", layout.nets[n]),
        None => "no single device".to_string(),
    }
}

/// Pick the terminal at which a net is struck and read.
fn strike_terminal(fingers: &[Finger], nodes: &[String]) -> Option<String> {
    let on = |node: &String| nodes.contains(node);
    let channel = fingers
        .iter()
        .filter_map(|f| {
            let d = &f.device;
            let node = [&d.drain, &d.source].into_iter().find(|n| on(n))?;
            Some(((Reverse(f.fins), d.channel != Channel::N, f.order), node))
        })
        .min_by(|a, b| a.0.cmp(&b.0));
    // A net on no drain or source, an input pin, is taken at the gate of its lowest-numbered device
    let gate = || fingers.iter().filter(|f| on(&f.device.gate)).min_by_key(|f| f.order).map(|f| &f.device.gate);
    channel.map(|(_, node)| node).or_else(gate).cloned()
}

fn solve(text: &str, file: &Path, plain: &Subckt, all: bool) -> Result<Vec<Layout>> {
    let cell = plain.name.as_str();
    let source = Source::new(text, file);

    // Read the cell and its RC subcircuits
    let cell_block = source.block(cell)?;
    let mut body = read_cell(&source, &cell_block, cell)?;
    let mut blocks = Vec::new();
    for instance in &body.instances {
        let block = source.block(&instance.subckt).with_context(|| format!("{cell}: instance of {}", instance.subckt))?;
        let (rc, shorted) = read_rc(&source, &block, instance.ports.len())?;
        blocks.push((block.start, block.raw, rc, shorted));
    }
    blocks.sort_by_key(|b| b.0);
    let mut raw: Vec<(usize, &str)> = blocks.iter().map(|b| (b.0, b.1.as_str())).collect();
    raw.push((cell_block.start, &cell_block.raw));
    raw.sort_by_key(|r| r.0);
    let sha = sha256_hex(raw.iter().map(|r| r.1).collect::<String>().as_bytes());
    let shorted = body.shorts.len() + blocks.iter().map(|b| b.3).sum::<usize>();
    // ngspice 45 reads the % in the RC subcircuit and instance names, so they keep the kit's names
    let rc: Vec<String> = blocks.into_iter().map(|b| b.2).collect();

    // Collapse the nets and merge the fingers
    let collapse = Collapse::new(&body, cell)?;
    let groups = merge(&body.devices, &collapse);

    // Anchor the pins by name
    let mut pairs = Vec::new();
    for pin in &plain.pins {
        let spelled = body
            .pins
            .iter()
            .find(|p| p.eq_ignore_ascii_case(pin))
            .with_context(|| format!("{cell}: plain pin {pin} is no port of the extraction"))?;
        pairs.push((pin.clone(), spelled.clone()));
    }
    if let Some(extra) = body.pins.iter().find(|p| !plain.pins.iter().any(|q| q.eq_ignore_ascii_case(p))) {
        bail!("{cell}: extracted port {extra} is no pin of the plain netlist");
    }
    let layout_graph = Graph::new(
        pairs.iter().map(|(pin, spelled)| (pin.clone(), collapse.net(spelled))),
        groups.iter().map(|g| (g.model.clone(), g.fins, [g.channel[0].as_str(), g.gate.as_str(), g.channel[1].as_str(), g.bulk.as_str()])),
    )
    .with_nets(collapse.terminals.keys());
    let mut plain_fins = Vec::new();
    for d in &plain.devices {
        plain_fins.push(d.nfin.parse::<u32>().with_context(|| format!("{cell}: plain device {} has nfin {}", d.name, d.nfin))?);
    }
    let plain_graph = Graph::new(
        plain.pins.iter().map(|p| (p.clone(), p.clone())),
        plain.devices.iter().zip(&plain_fins).map(|(d, fins)| (d.model.clone(), *fins, [d.drain.as_str(), d.gate.as_str(), d.source.as_str(), d.bulk.as_str()])),
    );
    if layout_graph.pins.iter().flatten().count() != plain.pins.len() {
        bail!("{cell}: two pins of the extraction share one net");
    }
    for (i, a) in plain_graph.devices.iter().enumerate() {
        for (j, b) in plain_graph.devices.iter().enumerate().skip(i + 1) {
            let pair = |n: &Node| BTreeSet::from(n.channel);
            if (&a.model, a.gate, a.bulk) == (&b.model, b.gate, b.bulk) && pair(a) == pair(b) {
                bail!("{cell}: plain devices {} and {} are in parallel", plain.devices[i].name, plain.devices[j].name);
            }
        }
    }

    // Match, or name the first device left unmatched
    let rounds = refine([&layout_graph, &plain_graph]);
    let unmatched = |what: String| anyhow::anyhow!("{cell}: the extraction does not match the plain netlist: {what} is left unmatched");
    if rounds.iter().any(|r| !r.nets_agree() || !r.devices_agree()) {
        return Err(unmatched(first_unmatched(&rounds, &layout_graph, plain, &groups, &body.devices)));
    }
    let colours = rounds.last().expect("a first round");
    let mut search = Search {
        graphs: [&layout_graph, &plain_graph],
        colours,
        to_plain: vec![None; layout_graph.nets.len()],
        to_layout: vec![None; plain_graph.nets.len()],
        trail: Vec::new(),
        used: vec![false; plain_graph.devices.len()],
        devices: vec![0; layout_graph.devices.len()],
        solutions: Vec::new(),
        all,
        steps: 0,
        deepest: 0,
    };
    for (n, pin) in layout_graph.pins.iter().enumerate() {
        if let Some(pin) = pin {
            let p = plain_graph.pins.iter().position(|q| q.as_deref() == Some(pin.as_str())).expect("a plain pin of that name");
            if !search.bind(n, p) {
                return Err(unmatched(format!("pin {pin}")));
            }
        }
    }
    search.run(0);
    if search.steps > SEARCH_STEPS {
        bail!("{cell}: the match gave up after {SEARCH_STEPS} steps");
    }
    if search.solutions.is_empty() {
        let at = search.deepest.min(groups.len() - 1);
        return Err(unmatched(describe(&groups[at], &body.devices)));
    }

    // Name every net and device as the plain netlist does
    let mut layouts = Vec::new();
    for solution in &search.solutions {
        let mut nets = BTreeMap::new();
        for (n, plain_net) in solution.nets.iter().enumerate() {
            let extracted = &layout_graph.nets[n];
            let p = plain_net.with_context(|| format!("{cell}: extracted net {extracted} joins no device"))?;
            let terminals = collapse.terminals[extracted].clone();
            let strike = strike_terminal(&body.devices, &terminals);
            nets.insert(plain_graph.nets[p].clone(), Net { extracted: extracted.clone(), terminals, strike });
        }
        let mut group_of = vec![0; plain.devices.len()];
        for (g, &j) in solution.devices.iter().enumerate() {
            group_of[j] = g;
        }
        let mut fingers = BTreeMap::new();
        for (g, &j) in solution.devices.iter().enumerate() {
            let names = groups[g].fingers.iter().map(|&f| body.devices[f].device.name.clone()).collect();
            fingers.insert(plain.devices[j].name.clone(), names);
            for &f in &groups[g].fingers {
                body.devices[f].merged = plain.devices[j].name.clone();
            }
        }
        let devices = plain
            .devices
            .iter()
            .zip(&group_of)
            .map(|(d, &g)| Device { length: groups[g].length.clone(), nfin: groups[g].fins.to_string(), ..d.clone() })
            .collect();
        layouts.push(Layout {
            file: file.to_path_buf(),
            sha: sha.clone(),
            merged: Subckt { name: plain.name.clone(), pins: plain.pins.clone(), devices },
            shorted,
            ports: pairs.iter().map(|(_, spelled)| spelled.clone()).collect(),
            rc: rc.clone(),
            devices: body.devices.clone(),
            instances: body.instance_lines.clone(),
            elements: body.elements.clone(),
            shorts: body.shorts.clone(),
            nets,
            fingers,
        });
    }
    Ok(layouts)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_subckt;

    const CELL: &str = "BUFx1_ASAP7_75t_R";

    const PLAIN: &str = "\
.SUBCKT BUFx1_ASAP7_75t_R A Y VDD VSS
MM0 net5 A VSS VSS nmos_rvt w=27.0n l=20n nfin=1
MM1 net5 A VDD VDD pmos_rvt w=27n l=20n nfin=1
MM2 Y net5 VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM3 Y net5 VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
";

    /// A buffer as the kit would extract it: the output pull-down in two fingers, the second
    /// with drain and source swapped, and two resistors either side of 1 milliohm on net 5
    const SP: &str = "\
* Design:\tBUFx1_ASAP7_75t_R
.subckt PM_BUFx1_ASAP7_75t_R%A vss 4 2 3 1
c1 1 vss 0.02f $X=0.1 $Y=0.1
r1 4 1 5.0 $w=1.3e-08 $l=5e-09 $layer=M1
r2 2 1 12.5 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
+ $X=0.081 $Y=0.216 $X2=0.081 $Y2=0.173
r3 3 1 12.5
.ends

.subckt PM_BUFx1_ASAP7_75t_R%5 vss 2 3 4 5
+ 6 1
c1 1 vss 0.1f
r1 2 1 0.000999 $l=2e-09 $X=0.054 $Y=0.216
r2 3 1 0.001001 $l=2e-09 $X=0.054 $Y=0.054
r3 4 1 8.0
r4 5 1 8.0
r5 6 1 8.0
.ends

.subckt PM_BUFx1_ASAP7_75t_R%Y vss 5 2 3 4 1
c1 1 vss 0.2f
r1 2 1 1.0
r2 3 1 1.0
r3 4 1 1.0
r4 5 1 1.0
.ends

*
.subckt BUFx1_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.125 $Y=0.027
M2 VSS N_M2_g N_M2_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.179
+ $Y=0.027
M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.189
M4 N_M4_d N_M4_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.189
x_PM_BUFx1_ASAP7_75t_R%A vss A N_M0_g N_M3_g N_A_1 PM_BUFx1_ASAP7_75t_R%A
x_PM_BUFx1_ASAP7_75t_R%5 vss N_M0_d N_M3_d N_M1_g N_M2_g N_M4_g
+ N_5_1 PM_BUFx1_ASAP7_75t_R%5
x_PM_BUFx1_ASAP7_75t_R%Y vss Y N_M1_d N_M2_s N_M4_d N_Y_1 PM_BUFx1_ASAP7_75t_R%Y
cc_1 N_5_1 N_A_1 0.01f $X=0.1 $Y=0.1
cc_2 N_Y_1 N_5_1 0.02f
.ends
*
";

    fn plain(text: &str) -> Subckt {
        parse_subckt(text, CELL).unwrap()
    }

    fn layout(sp: &str, cdl: &str) -> Result<Layout> {
        Layout::parse(sp, Path::new("made_up.sp"), &plain(cdl))
    }

    fn none() -> BTreeMap<String, String> {
        BTreeMap::new()
    }

    #[test]
    fn resistors_either_side_of_a_milliohm() {
        let l = layout(SP, PLAIN).unwrap();
        let text = l.text(&[], &none(), &none()).unwrap();
        eprintln!("{text}");
        assert_eq!(l.shorted, 1);
        assert!(text.contains("\nVr1 2 1 0\n"), "0.999 milliohm becomes a 0 V source");
        assert!(text.contains("\nr2 3 1 0.001001\n"), "1.001 milliohm stays a resistor");
    }

    #[test]
    fn fingers_with_swapped_drain_and_source_merge() {
        let l = layout(SP, PLAIN).unwrap();
        assert_eq!(l.fingers("NMM2").unwrap(), ["NM1", "NM2"]);
        assert_eq!(l.merged.device("NMM2").unwrap().nfin, "2");
        assert_eq!(l.fingers("NMM3").unwrap(), ["NM4"]);
        assert_eq!(l.merged.pins, ["A", "Y", "VDD", "VSS"]);
        let names: Vec<&str> = l.merged.devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["NMM0", "NMM1", "NMM2", "NMM3"]);
        assert_eq!(l.extracted_net("net5").unwrap(), "%5");
        assert_eq!(l.extracted_net("Y").unwrap(), "%Y");
        assert_eq!(l.extracted_net("VSS").unwrap(), "VSS");
    }

    #[test]
    fn fingers_on_different_gates_stay_apart() {
        // M2 moves to gate A, so the plain output pull-down is two devices
        let sp = SP
            .replace("vss A N_M0_g N_M3_g N_A_1", "vss A N_M0_g N_M3_g N_M2_g N_A_1")
            .replace("%A vss 4 2 3 1", "%A vss 4 2 3 5 1\nr4 5 1 1.0")
            .replace("N_M1_g N_M2_g N_M4_g\n+ N_5_1", "N_M1_g N_M4_g\n+ N_5_1")
            .replace("%5 vss 2 3 4 5\n+ 6 1", "%5 vss 2 3 4\n+ 6 1");
        let cdl = PLAIN.replace(
            "MM2 Y net5 VSS VSS nmos_rvt w=54.0n l=20n nfin=2",
            "MM2 Y net5 VSS VSS nmos_rvt w=27.0n l=20n nfin=1\nMM4 VSS A Y VSS nmos_rvt w=27.0n l=20n nfin=1",
        );
        let l = layout(&sp, &cdl).unwrap();
        assert_eq!(l.fingers("NMM2").unwrap(), ["NM1"]);
        assert_eq!(l.fingers("NMM4").unwrap(), ["NM2"]);
    }

    #[test]
    fn merge_keeps_gates_apart_and_joins_swapped_channels() {
        let body = |lines: &[&str]| {
            let text = format!(".subckt {CELL} VSS VDD A B Y\n{}\n.ends\n", lines.join("\n"));
            let source = Source::new(&text, Path::new("made_up.sp"));
            let block = source.block(CELL).unwrap();
            read_cell(&source, &block, CELL).unwrap()
        };
        let swapped = body(&["M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1", "M1 VSS A Y VSS nmos_rvt L=2e-08 nfin=2"]);
        let groups = merge(&swapped.devices, &Collapse::new(&swapped, CELL).unwrap());
        assert_eq!(groups.len(), 1);
        assert_eq!((groups[0].fins, groups[0].fingers.clone()), (3, vec![0, 1]));
        let gates = body(&["M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1", "M1 Y B VSS VSS nmos_rvt L=2e-08 nfin=1"]);
        assert_eq!(merge(&gates.devices, &Collapse::new(&gates, CELL).unwrap()).len(), 2);
    }

    #[test]
    fn strike_terminal_takes_the_most_fins_in_either_file_order() {
        let m1 = "M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.125 $Y=0.027\n";
        let m4 = "M4 N_M4_d N_M4_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.189\n";
        let swapped = SP.replace(m1, "").replace(m4, &format!("{m4}{m1}"));
        assert_ne!(swapped, SP);
        for sp in [SP, swapped.as_str()] {
            let l = layout(sp, PLAIN).unwrap();
            // The 2-fin PMOS wins over the 1-fin NMOS fingers
            assert_eq!(l.terminal("Y").unwrap(), "N_M4_d");
            // Equal fins: NMOS first
            assert_eq!(l.terminal("net5").unwrap(), "N_M0_d");
            // Gates alone: the lowest-numbered device's gate
            assert_eq!(l.terminal("A").unwrap(), "N_M0_g");
            assert_eq!(l.terminal("VSS").unwrap(), "VSS");
        }
    }

    #[test]
    fn terminals_are_the_instance_ports_or_the_bare_name() {
        let l = layout(SP, PLAIN).unwrap();
        assert_eq!(l.terminals("A").unwrap(), ["A", "N_M0_g", "N_M3_g", "N_A_1"]);
        assert_eq!(l.terminals("net5").unwrap(), ["N_M0_d", "N_M3_d", "N_M1_g", "N_M2_g", "N_M4_g", "N_5_1"]);
        assert_eq!(l.terminals("VDD").unwrap(), ["VDD"]);
        assert!(l.terminals("MH").is_err());
    }

    #[test]
    fn continuation_lines_and_dollar_comments() {
        let l = layout(SP, PLAIN).unwrap();
        let text = l.text(&[], &none(), &none()).unwrap();
        assert!(!text.contains('$') && !text.contains("\n+"), "{text}");
        assert!(text.contains("\n.subckt PM_BUFx1_ASAP7_75t_R%5 vss 2 3 4 5 6 1\n"), "{text}");
        assert!(text.contains("\nr2 2 1 12.5\n"), "{text}");
        assert!(text.contains("\nNM2 VSS N_M2_g N_M2_s VSS nmos_rvt l=2e-08 nfin=1\n"), "{text}");
        assert!(text.contains("\nx_PM_BUFx1_ASAP7_75t_R%5 vss N_M0_d N_M3_d N_M1_g N_M2_g N_M4_g N_5_1 PM_BUFx1_ASAP7_75t_R%5\n"));
    }

    #[test]
    fn sha_covers_the_cell_and_its_rc_subcircuits_as_read() {
        let l = layout(SP, PLAIN).unwrap();
        let mut read = String::new();
        let mut rest = SP;
        while let Some(start) = rest.find(".subckt") {
            let end = start + rest[start..].find(".ends\n").unwrap() + ".ends\n".len();
            read.push_str(&rest[start..end]);
            rest = &rest[end..];
        }
        assert_eq!(l.sha, sha256_hex(read.as_bytes()));
        let other = layout(&SP.replace("$X=0.179", "$X=0.180"), PLAIN).unwrap();
        assert_ne!(other.sha, l.sha, "a comment is part of the text as read");
    }

    #[test]
    fn text_exposes_nets_and_points_fingers_at_models() {
        let l = layout(SP, PLAIN).unwrap();
        let models = BTreeMap::from([("NMM2".to_string(), "nmos_aged".to_string())]);
        let params = BTreeMap::from([("NMM2".to_string(), "delvtrand=0.01".to_string())]);
        let text = l.text(&["net5".to_string()], &models, &params).unwrap();
        assert!(text.contains("\n.subckt BUFx1_ASAP7_75t_R A Y VDD VSS N_M0_d\n"), "{text}");
        assert!(text.contains("\nNM1 N_M1_d N_M1_g VSS VSS nmos_aged l=2e-08 nfin=1 delvtrand=0.01\n"), "{text}");
        assert!(text.contains("\nNM2 VSS N_M2_g N_M2_s VSS nmos_aged l=2e-08 nfin=1 delvtrand=0.01\n"), "{text}");
        assert!(text.contains("\nNM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=1\n"), "{text}");
        assert!(text.ends_with("cc_2 N_Y_1 N_5_1 0.02f\n.ends BUFx1_ASAP7_75t_R\n"), "{text}");

        let err = l.text(&["MH".to_string()], &none(), &none()).unwrap_err().to_string();
        assert!(err.contains("no net MH"), "{err}");
        let unknown = BTreeMap::from([("NMM9".to_string(), "nmos_aged".to_string())]);
        let err = l.text(&[], &unknown, &none()).unwrap_err().to_string();
        assert!(err.contains("no device NMM9"), "{err}");
        assert!(l.text(&[], &none(), &unknown).is_err());
        assert!(l.fingers("NMM9").is_err());
    }

    #[test]
    fn a_missing_cell_fails() {
        let other = PLAIN.replace(CELL, "BUFx2_ASAP7_75t_R");
        let err = Layout::parse(SP, Path::new("made_up.sp"), &parse_subckt(&other, "BUFx2_ASAP7_75t_R").unwrap()).unwrap_err();
        let message = format!("{err:#}");
        eprintln!("missing cell: {message}");
        assert!(message.contains("made_up.sp: no subcircuit BUFx2_ASAP7_75t_R"), "{message}");
    }

    #[test]
    fn a_garbled_line_fails() {
        let cases = [
            ("M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1", "M3 N_M3_d N_M3_g", "made_up.sp:36:"),
            ("r3 4 1 8.0", "r3 4 1 eight", "made_up.sp:15:"),
            ("cc_2 N_Y_1 N_5_1 0.02f", "cc_2 N_Y_1", "made_up.sp:43:"),
            ("x_PM_BUFx1_ASAP7_75t_R%Y vss Y", "x_PM_BUFx1_ASAP7_75t_R%Y Y", "made_up.sp:41:"),
            ("N_5_1 PM_BUFx1_ASAP7_75t_R%5", "N_5_1 PM_BUFx1_ASAP7_75t_R%6", "no subcircuit PM_BUFx1_ASAP7_75t_R%6"),
            ("\n.ends\n*\n", "\n*\n", "has no .ends"),
        ];
        for (good, bad, want) in cases {
            let garbled = SP.replacen(good, bad, 1);
            assert_ne!(garbled, SP, "{good}");
            let message = format!("{:#}", layout(&garbled, PLAIN).unwrap_err());
            eprintln!("garbled: {message}");
            assert!(message.contains(want), "{message}");
        }
    }

    #[test]
    fn a_cell_unlike_its_plain_graph_names_the_first_unmatched_device() {
        let cdl = PLAIN.replace("MM2 Y net5 VSS", "MM2 Y A VSS");
        let message = format!("{:#}", layout(SP, &cdl).unwrap_err());
        eprintln!("unmatched: {message}");
        assert!(message.starts_with("BUFx1_ASAP7_75t_R: the extraction does not match"), "{message}");
        assert!(message.contains("extracted device M1 (nmos_rvt 2 fins, gate %5, fingers M1 M2) is left unmatched"), "{message}");

        let cdl = PLAIN.replace("MM3 Y net5 VDD VDD pmos_rvt w=54.0n l=20n nfin=2", "MM3 Y net5 VDD VDD pmos_rvt w=81.0n l=20n nfin=3");
        let message = format!("{:#}", layout(SP, &cdl).unwrap_err());
        eprintln!("unmatched: {message}");
        assert!(message.contains("extracted device M4 (pmos_rvt 2 fins, gate %5) is left unmatched"), "{message}");
    }

    #[test]
    fn values_with_scale_suffixes() {
        assert_eq!(parse_value("1e-05"), Some(1e-5));
        assert_eq!(parse_value("0.62963"), Some(0.62963));
        assert_eq!(parse_value("2f"), Some(2e-15));
        assert_eq!(parse_value("2meg"), Some(2e6));
        assert_eq!(parse_value("1.5E+3"), Some(1.5e3));
        assert_eq!(parse_value("eight"), None);
        assert_eq!(parse_value("3x"), None);
    }

    #[test]
    fn device_numbers_order_the_fingers() {
        assert_eq!(device_number("M12"), 12);
        assert_eq!(device_number("M0"), 0);
        assert_eq!(device_number("Mx"), usize::MAX);
    }
}
