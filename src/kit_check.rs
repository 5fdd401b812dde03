//! Kit timing check

use crate::cell::Cell;
use crate::config::Options;
use crate::corners::Corner;
use crate::deck::{self, Deck, Provenance, Source, Timing, RAMP_PS};
use crate::digest::file_sha;
use crate::engine::Engine;
use crate::finder::{Graph, Level};
use crate::flavour::{self, Flavour};
use crate::kit::{read_spice_header, CellKind};
use crate::liberty_tables::{read_library, select_group, timing_types, CellTiming, Edge, Library, Pin, COMBINATIONAL};
use crate::nbti::FRESH;
use crate::netlist::short_name;
use crate::pool::{pool_size, Pool};
use crate::setup::{Selection, Setup};
use crate::view::{self, View};
use anyhow::{anyhow, bail, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Cells of the first release, which the check takes unless told otherwise
pub const FIRST_RELEASE: [&str; 6] = ["DFFHQNx1", "DFFLQx4", "SDFHx1", "DHLx1", "DLLx2", "ICGx3"];

/// Kit corners, whose Liberty holds the tables
pub const KIT_CORNERS: [&str; 3] = ["tt", "ff", "ss"];

/// Table point: input transition in ps and output load in fF
pub const TRANSITION_PS: f64 = 20.0;
pub const LOAD_FF: f64 = 2.88;

/// Largest time step, ps. Three plain decks run again at 0.2 ps moved by at most 0.4%.
pub const MAX_STEP_PS: f64 = 1.0;

/// Spacing of the stimulus edges, and the time the output has after the measured edge, ps
const EDGE_PS: f64 = 200.0;
const SETTLE_PS: f64 = 400.0;

/// Share of the swing that a linear ramp crosses in one transition, 10% to 90%
const RAMP_SHARE: f64 = 0.8;

const EDGE_TYPES: [&str; 2] = ["rising_edge", "falling_edge"];
const COMBINATIONAL_TYPES: [&str; 1] = [COMBINATIONAL];

/// One edge of one arc of a cell, in one view at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcEdge {
    pub cell: String,
    pub view: View,
    pub corner: String,
    pub related: String,
    pub pin: String,
    pub timing_type: String,
    pub edge: Edge,
}

impl ArcEdge {
    pub fn label(&self) -> String {
        format!("{} {}", self.arc_label(), self.edge.name())
    }

    /// Name of the arc, both edges.
    pub fn arc_label(&self) -> String {
        format!(
            "{} {} {} {} {} to {} {}",
            short_name(&self.cell),
            flavour::flavour_name(&self.cell),
            self.view,
            self.corner,
            self.related,
            self.pin,
            self.timing_type
        )
    }

    fn file_name(&self) -> String {
        format!(
            "{}_{}_{}_{}_{}-{}_{}_{}.sp",
            self.corner,
            short_name(&self.cell),
            flavour::flavour_name(&self.cell),
            self.view,
            self.related,
            self.pin,
            self.timing_type,
            self.edge.name()
        )
    }
}

/// The deck of one arc edge and the kit's delay for it.
#[derive(Clone, Debug)]
pub struct Plan {
    pub arc: ArcEdge,
    pub table_ps: f64,
    /// Line of the timing group in the Liberty
    pub group_line: usize,
    pub deck: Deck,
}

/// One row of kit.csv.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Row {
    pub cell: String,
    pub flavour: String,
    pub view: String,
    pub corner: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub edge: String,
    pub transition_ps: f64,
    pub load_ff: f64,
    pub simulated_ps: f64,
    pub table_ps: f64,
    pub error_pct: f64,
}

/// One row of kit_summary.csv: the error magnitudes of one view at one corner.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Summary {
    pub view: String,
    pub corner: String,
    pub arcs: usize,
    pub median_error_pct: f64,
    pub worst_error_pct: f64,
}

/// Cells, flavours, views and corners to check, and where the results go.
#[derive(Clone, Debug)]
pub struct Request {
    pub config: PathBuf,
    pub cells: Vec<String>,
    pub flavours: Vec<String>,
    pub views: Vec<View>,
    pub corners: Vec<String>,
    /// Sign-off header whose card, supply and temperature replace those of the one corner
    pub header: Option<PathBuf>,
    /// Sign-off netlist, whose cells replace the kit's plain cells and anchor the extraction's match
    pub netlist: Option<PathBuf>,
    pub out: PathBuf,
}

impl Request {
    /// The sign-off request: the corner of $SIGNOFF_CORNER in the extracted view, and at tt in the
    /// plain view too, with the card of the sign-off header and the cells of the sign-off netlist,
    /// written under $SIGNOFF_DIR/kit.
    pub fn signoff(
        config: PathBuf,
        cells: Vec<String>,
        flavours: Vec<String>,
        header: Option<PathBuf>,
        netlist: Option<PathBuf>,
        out: Option<PathBuf>,
    ) -> Result<Request> {
        let corner = std::env::var("SIGNOFF_CORNER").context("--signoff needs SIGNOFF_CORNER")?;
        let header = match header {
            Some(h) => h,
            None => PathBuf::from(std::env::var_os("SIGNOFF_HEADER").context("--signoff needs --header or SIGNOFF_HEADER")?),
        };
        let netlist = match netlist {
            Some(n) => n,
            None => PathBuf::from(std::env::var_os("SIGNOFF_NETLIST").context("--signoff needs --netlist or SIGNOFF_NETLIST")?),
        };
        let out = match out {
            Some(o) => o,
            None => PathBuf::from(std::env::var_os("SIGNOFF_DIR").context("--signoff needs --out or SIGNOFF_DIR")?).join("kit"),
        };
        let views = if corner == "tt" { vec![View::Plain, View::Extracted] } else { vec![View::Extracted] };
        Ok(Request { config, cells, flavours, views, corners: vec![corner], header: Some(header), netlist: Some(netlist), out })
    }
}

/// Results of a whole check.
#[derive(Clone, Debug, Default)]
pub struct Outcome {
    pub rows: Vec<Row>,
    pub summary: Vec<Summary>,
    /// Arc edges whose run failed, each with its reason
    pub failures: Vec<String>,
}

/// Median of a list, the mean of the middle two for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let n = sorted.len();
    match n {
        0 => None,
        _ if n % 2 == 1 => Some(sorted[n / 2]),
        _ => Some((sorted[n / 2 - 1] + sorted[n / 2]) / 2.0),
    }
}

/// Largest magnitude of a list of signed errors.
pub fn worst(errors: &[f64]) -> Option<f64> {
    errors.iter().map(|e| e.abs()).max_by(f64::total_cmp)
}

/// Summarise the error magnitudes of each view at each corner, in the order of the rows.
pub fn summarise(rows: &[Row]) -> Vec<Summary> {
    let mut groups: Vec<((String, String), Vec<f64>)> = Vec::new();
    for row in rows {
        let key = (row.view.clone(), row.corner.clone());
        match groups.iter_mut().find(|(k, _)| *k == key) {
            Some((_, errors)) => errors.push(row.error_pct),
            None => groups.push((key, vec![row.error_pct])),
        }
    }
    groups
        .into_iter()
        .map(|((view, corner), errors)| {
            let magnitudes: Vec<f64> = errors.iter().map(|e| e.abs()).collect();
            let round = |value: f64| (value * 1e4).round() / 1e4;
            Summary {
                view,
                corner,
                arcs: errors.len(),
                median_error_pct: round(median(&magnitudes).unwrap_or_default()),
                worst_error_pct: round(worst(&errors).unwrap_or_default()),
            }
        })
        .collect()
}

/// Figures as `name = number` lines: each view at each corner, or for sign-off the extracted
/// view at its corner and the median of the plain view at tt.
pub fn figure_lines(summary: &[Summary], signoff: Option<&str>) -> Result<Vec<String>> {
    let Some(corner) = signoff else {
        return Ok(summary
            .iter()
            .flat_map(|s| {
                let tag = format!("{}_{}", s.view, s.corner);
                [
                    format!("arcs_{tag} = {}", s.arcs),
                    format!("median_error_pct_{tag} = {:.4}", s.median_error_pct),
                    format!("worst_error_pct_{tag} = {:.4}", s.worst_error_pct),
                ]
            })
            .collect());
    };
    let find = |view: View| {
        summary
            .iter()
            .find(|s| s.view == view.name() && s.corner == corner)
            .with_context(|| format!("no {view} arc edge was compared at {corner}"))
    };
    let extracted = find(View::Extracted)?;
    let mut lines = vec![
        format!("arcs_extracted = {}", extracted.arcs),
        format!("median_error_pct_extracted = {:.4}", extracted.median_error_pct),
        format!("worst_error_pct_extracted = {:.4}", extracted.worst_error_pct),
    ];
    if corner == "tt" {
        lines.push(format!("median_error_pct_plain = {:.4}", find(View::Plain)?.median_error_pct));
    }
    Ok(lines)
}

/// An arc of a cell's output that the check takes: its related pin and its possible timing types.
struct Wanted {
    related: String,
    types: &'static [&'static str],
}

/// Take a flop's clock arc, a latch's data and clock arcs and a clock gate's clock arc.
fn wanted(cell: &Cell) -> Vec<Wanted> {
    let roles = &cell.roles;
    let clock = Wanted { related: roles.clock.clone(), types: &EDGE_TYPES };
    match roles.kind {
        CellKind::Flop => vec![clock],
        CellKind::Latch => vec![Wanted { related: roles.data.clone(), types: &COMBINATIONAL_TYPES }, clock],
        CellKind::ClockGate => vec![Wanted { related: roles.clock.clone(), types: &COMBINATIONAL_TYPES }],
    }
}

/// Find a Liberty pin by its port name: the same name, else the one that differs only in case.
fn liberty_pin<'c>(cell: &'c CellTiming, port: &str) -> Result<&'c Pin> {
    if let Ok(pin) = cell.pin(port) {
        return Ok(pin);
    }
    let like: Vec<&Pin> = cell.pins.iter().filter(|p| p.name.eq_ignore_ascii_case(port)).collect();
    match like.as_slice() {
        [one] => Ok(one),
        _ => bail!("cell {} (line {}) has no pin for port {port}", cell.name, cell.line),
    }
}

/// Input events of one arc edge, the measured edge last.
#[derive(Clone, Debug, PartialEq)]
struct Events {
    timing: Timing,
    /// Data level at the start
    data: bool,
    measured: f64,
    input_edge: Edge,
}

/// Capture the data at a first clock edge, flip it, and capture it again at the measured edge.
///
/// A latch's clock arc takes the same events: the first edge opens it, the second closes it
/// and the measured one opens it on the flipped data.
fn clock_events(level: bool, data: bool) -> Events {
    let timing = Timing {
        clock_start: !level,
        clock_edges: vec![(EDGE_PS, level), (2.0 * EDGE_PS, !level), (4.0 * EDGE_PS, level)],
        data_flip: 3.0 * EDGE_PS,
        strike: 4.0 * EDGE_PS,
        stop: 4.0 * EDGE_PS + SETTLE_PS,
        ramp: RAMP_PS,
    };
    Events { timing, data, measured: 4.0 * EDGE_PS, input_edge: Edge::to_level(level) }
}

/// Hold the clock and flip the data once.
fn data_events(clock: bool, data: bool) -> Events {
    let timing = Timing {
        clock_start: clock,
        clock_edges: Vec::new(),
        data_flip: EDGE_PS,
        strike: EDGE_PS,
        stop: EDGE_PS + SETTLE_PS,
        ramp: RAMP_PS,
    };
    Events { timing, data, measured: EDGE_PS, input_edge: Edge::to_level(!data) }
}

/// Find the one stimulus under which the switch-level model moves the output through the edge at
/// the measured input edge, and the levels after it.
fn find_events(cell: &Cell, graph: &Graph, related: &str, timing_type: &str, edge: Edge) -> Result<(Events, BTreeMap<String, Level>)> {
    let clock = related == cell.roles.clock;
    let firsts: &[bool] = match (clock, timing_type) {
        (true, "rising_edge") => &[true],
        (true, "falling_edge") => &[false],
        _ => &[false, true],
    };
    let output = &cell.roles.output;
    let stimulus = cell.stimulus();
    let mut found = Vec::new();
    for &first in firsts {
        for data in [false, true] {
            let events = if clock { clock_events(first, data) } else { data_events(first, data) };
            let phases = stimulus.phase_levels(graph, &events.timing, data);
            let [.., before, after] = phases.as_slice() else { continue };
            let moves = before.get(output) == Some(&Level::from_bit(!edge.high_after()))
                && after.get(output) == Some(&Level::from_bit(edge.high_after()));
            if moves {
                found.push((events, after.clone()));
            }
        }
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => bail!("no stimulus moves {output} to {} at an edge of {related} in the switch-level model", edge.name()),
        n => bail!("{n} stimuli move {output} to {} at an edge of {related} in the switch-level model", edge.name()),
    }
}

/// Input shape of one edge: (ps from the start of the edge, share of the swing) and its name.
struct Shape {
    points: Vec<(f64, f64)>,
    name: String,
}

/// Shapes of a rising and a falling edge of one input.
type Shapes = [Shape; 2];

fn edge_shape(library: &Library, pin: &Pin, edge: Edge) -> Result<Shape> {
    Ok(match library.waveform(pin, edge, TRANSITION_PS)? {
        Some(points) => {
            let own = match edge {
                Edge::Rise => &pin.waveform_rise,
                Edge::Fall => &pin.waveform_fall,
            };
            let name = own.clone().or(pin.waveform.clone()).unwrap_or("the library's driver waveform".into());
            Shape { points, name }
        }
        None => Shape { points: vec![(0.0, 0.0), (TRANSITION_PS / RAMP_SHARE, 1.0)], name: "linear ramp, 10% to 90%".into() },
    })
}

/// Round to a billionth, so that sums of grid values print short.
fn tidy(value: f64) -> f64 {
    (value * 1e9).round() / 1e9
}

/// Shape every edge of one input with the library's waveform for its pin.
fn shaped(node: &str, start: bool, edges: &[(f64, bool)], shapes: &Shapes, vdd: f64) -> Source {
    let volts = |bit: bool| if bit { vdd } else { 0.0 };
    let mut points = vec![(0.0, volts(start))];
    let mut level = start;
    for &(time, next) in edges {
        if next == level {
            continue;
        }
        for &(offset, share) in &shapes[usize::from(!next)].points {
            let v = if next { share * vdd } else { (1.0 - share) * vdd };
            points.push((tidy(time + offset), tidy(v)));
        }
        level = next;
    }
    Source { node: node.to_string(), points }
}

#[derive(Serialize)]
struct ArcDeck<'a> {
    cell: &'a str,
    view: &'static str,
    related: &'a str,
    pin: &'a str,
    timing_type: &'a str,
    edge: &'static str,
    corner: &'a str,
    card: String,
    osdi: String,
    provenance: &'a Provenance,
    options: &'a Options,
    temp: f64,
    vdd: f64,
    subckt: &'a str,
    ports: Vec<String>,
    sources: Vec<Source>,
    load: f64,
    nodeset: Vec<(String, f64)>,
    stop: f64,
    max_step: f64,
    measured: f64,
    input_edge: &'static str,
    waveform: String,
    transition: f64,
    input_volts: f64,
    output_volts: f64,
}

/// One cell in one view at one corner, with what its decks share.
struct CellRun<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    provenance: &'a Provenance,
    library: &'a Library,
    options: &'a Options,
    osdi: &'a Path,
}

impl CellRun<'_> {
    /// Plan both edges of every wanted arc, or name the arc that can't be planned.
    fn plans(&self) -> Vec<Result<Plan>> {
        let cell = self.cell;
        let arc = |related: &str, timing_type: &str, edge: Edge| ArcEdge {
            cell: cell.subckt.name.clone(),
            view: cell.view,
            corner: self.corner.name.clone(),
            related: related.to_string(),
            pin: cell.roles.output.clone(),
            timing_type: timing_type.to_string(),
            edge,
        };
        let mut plans = Vec::new();
        for want in wanted(cell) {
            let types = want.types.join("|");
            match self.timing_type(&want) {
                Ok(timing_type) => {
                    for edge in Edge::BOTH {
                        let arc = arc(&want.related, timing_type, edge);
                        let label = arc.label();
                        plans.push(self.plan(arc).with_context(|| label));
                    }
                }
                Err(e) => {
                    let label = arc(&want.related, &types, Edge::Rise).arc_label();
                    plans.push(Err(e.context(label)));
                }
            }
        }
        plans
    }

    /// Find the one timing type of a wanted arc that the Liberty gives.
    fn timing_type(&self, want: &Wanted) -> Result<&'static str> {
        let timing = self.liberty_cell()?;
        let pin = liberty_pin(timing, &self.cell.roles.output)?;
        let related = liberty_pin(timing, &want.related)?;
        let given = timing_types(pin, &related.name);
        let found: Vec<&'static str> = want.types.iter().copied().filter(|t| given.contains(t)).collect();
        match found.as_slice() {
            [one] => Ok(one),
            [] => bail!(
                "missing arc: {}:{}: pin {} has no {} group of {}",
                self.library.path.display(),
                pin.line,
                pin.name,
                want.types.join(" or "),
                related.name
            ),
            _ => bail!("pin {} (line {}) has groups of {} of both types {}", pin.name, pin.line, related.name, found.join(" and ")),
        }
    }

    fn liberty_cell(&self) -> Result<&CellTiming> {
        self.library
            .cells
            .get(&self.cell.subckt.name)
            .with_context(|| format!("{}: no cell {}", self.library.path.display(), self.cell.subckt.name))
    }

    fn plan(&self, arc: ArcEdge) -> Result<Plan> {
        let (cell, corner, library) = (self.cell, self.corner, self.library);
        let timing = self.liberty_cell()?;
        let file = library.path.display();
        let pin = liberty_pin(timing, &arc.pin)?;
        let related = liberty_pin(timing, &arc.related)?;

        // Find the stimulus, then the group whose when holds at its levels
        let graph = Graph::new(&cell.subckt)?;
        let (events, after) = find_events(cell, &graph, &arc.related, &arc.timing_type, arc.edge)?;
        let level = |name: &str| {
            let bit = |n: &String| after.get(n).and_then(|l| l.bit());
            after.keys().find(|n| n.as_str() == name).or_else(|| after.keys().find(|n| n.eq_ignore_ascii_case(name))).and_then(bit)
        };
        let group = select_group(pin, &related.name, &arc.timing_type, arc.edge, &level).with_context(|| format!("{file}"))?;
        let table = group.table(arc.edge.table()).context("the chosen group holds the edge's table")?;
        let table_ps = library.delay(table, TRANSITION_PS, LOAD_FF).with_context(|| format!("{file}: timing group of line {}", group.line))?;

        // Shape the clock and data edges with their pins' waveforms; the other inputs are held
        let vdd = corner.vdd;
        let roles = &cell.roles;
        let mut sources = cell.stimulus().sources(&events.timing, events.data, vdd);
        let shapes = |port: &str| -> Result<Shapes> {
            let pin = liberty_pin(timing, port)?;
            Ok([edge_shape(library, pin, Edge::Rise)?, edge_shape(library, pin, Edge::Fall)?])
        };
        let clock_shapes = shapes(&roles.clock)?;
        let data_shapes = shapes(&roles.data)?;
        let timing_of = &events.timing;
        for source in &mut sources {
            if source.node == roles.clock {
                *source = shaped(&roles.clock, timing_of.clock_start, &timing_of.clock_edges, &clock_shapes, vdd);
            } else if source.node == roles.data {
                *source = shaped(&roles.data, events.data, &[(timing_of.data_flip, !events.data)], &data_shapes, vdd);
            }
        }
        let measured_shapes = if arc.related == roles.clock { &clock_shapes } else { &data_shapes };
        let waveform = measured_shapes[usize::from(events.input_edge == Edge::Fall)].name.clone();

        // Seed the operating point with the switch-level levels at time zero
        let ports = cell.subckt.pins.clone();
        let mut nodeset = Vec::new();
        for (net, bit) in cell.stimulus().initial_levels(&graph, &events.timing, events.data) {
            let volts = if bit { vdd } else { 0.0 };
            nodeset.extend(cell.seed_nodes(&net, &ports)?.into_iter().map(|name| (name, volts)));
        }

        let subckt = cell.subckt_text(&[], &BTreeMap::new(), &BTreeMap::new())?;
        let thresholds = library.thresholds;
        let deck = ArcDeck {
            cell: &cell.subckt.name,
            view: cell.view.name(),
            related: &arc.related,
            pin: &arc.pin,
            timing_type: &arc.timing_type,
            edge: arc.edge.name(),
            corner: &corner.name,
            card: corner.card.display().to_string(),
            osdi: self.osdi.display().to_string(),
            provenance: self.provenance,
            options: self.options,
            temp: corner.temp,
            vdd,
            subckt: subckt.trim_end(),
            ports,
            sources,
            load: LOAD_FF,
            nodeset,
            stop: events.timing.stop,
            max_step: MAX_STEP_PS,
            measured: events.measured,
            input_edge: events.input_edge.name(),
            waveform,
            transition: TRANSITION_PS,
            input_volts: tidy(thresholds.input(events.input_edge) / 100.0 * vdd),
            output_volts: tidy(thresholds.output(arc.edge) / 100.0 * vdd),
        };
        let deck = deck::render_arc(arc.label(), &deck)?;
        Ok(Plan { arc, table_ps, group_line: group.line, deck })
    }
}

/// Read the delay of a run, naming the arc where the run failed or the output never crossed.
pub fn delay_of(arc: &ArcEdge, run: Result<BTreeMap<String, f64>>) -> Result<f64> {
    let label = arc.label();
    let values = run.map_err(|e| {
        let text = format!("{e:#}");
        if text.contains("measure output_at failed") {
            anyhow!("{label}: {} never crosses its threshold after the input edge ({text})", arc.pin)
        } else {
            anyhow!("{label}: {text}")
        }
    })?;
    let time = |name: &str| values.get(name).copied().with_context(|| format!("{label}: the run gave no {name}"));
    let seconds = time("output_at")? - time("input_at")?;
    anyhow::ensure!(seconds > 0.0, "{label}: the output crossed {:.3} ps before the input", -seconds * 1e12);
    Ok(seconds * 1e12)
}

/// Row of one measured arc edge.
pub fn row(arc: &ArcEdge, simulated_ps: f64, table_ps: f64) -> Row {
    let round = |value: f64, digits: i32| {
        let scale = 10f64.powi(digits);
        (value * scale).round() / scale
    };
    Row {
        cell: short_name(&arc.cell).to_string(),
        flavour: flavour::flavour_name(&arc.cell).to_string(),
        view: arc.view.name().to_string(),
        corner: arc.corner.clone(),
        related_pin: arc.related.clone(),
        pin: arc.pin.clone(),
        timing_type: arc.timing_type.clone(),
        edge: arc.edge.name().to_string(),
        transition_ps: TRANSITION_PS,
        load_ff: LOAD_FF,
        simulated_ps: round(simulated_ps, 4),
        table_ps,
        error_pct: round(100.0 * (simulated_ps / table_ps - 1.0), 4),
    }
}

fn env_path(name: &str) -> Result<PathBuf> {
    std::env::var_os(name).map(PathBuf::from).with_context(|| format!("{name} is not set"))
}

/// Plan every arc edge of the request, simulate them and write kit.csv and kit_summary.csv.
pub fn run(request: &Request, jobs: Option<usize>, cache: Option<&Path>) -> Result<Outcome> {
    let cells = if request.cells.is_empty() { FIRST_RELEASE.iter().map(|c| c.to_string()).collect() } else { request.cells.clone() };
    if let Some(corner) = request.corners.iter().find(|c| !KIT_CORNERS.contains(&c.as_str())) {
        bail!("corner {corner} is no kit corner: the kit's tables are those of tt, ff and ss");
    }
    let selection = Selection {
        cells,
        flavours: request.flavours.clone(),
        views: request.views.iter().map(|v| v.name().to_string()).collect(),
        corners: request.corners.clone(),
        ages: vec![FRESH.to_string()],
    };
    let mut setup = match (&request.header, &request.netlist) {
        // Take the sign-off netlist's cells and header's corner, as the Qcrit bench does
        (Some(header), Some(netlist)) => {
            let [corner] = request.corners.as_slice() else { bail!("a sign-off header serves one corner") };
            let setup = Setup::for_check(header, netlist, corner, &request.flavours, &request.views, &selection.ages, &request.config)?;
            if let Some(cell) = setup.cells.iter().find(|c| !selection.cells.iter().any(|s| s == short_name(&c.subckt.name))) {
                bail!("{}: cell {} is not one the kit check was asked for", netlist.display(), cell.subckt.name);
            }
            setup
        }
        _ => Setup::for_run(&request.config, None, &selection)?,
    };
    let flow_home = env_path("FLOW_HOME")?;

    // Take the sign-off header's card, supply and temperature for its one corner
    if let (Some(header), None) = (&request.header, &request.netlist) {
        let spice = read_spice_header(header)?;
        let [corner] = setup.corners.as_mut_slice() else { bail!("a sign-off header serves one corner") };
        if (&spice.card, spice.vdd, spice.temperature) != (&corner.card, corner.vdd, corner.temp) {
            eprintln!(
                "moat-watch kit: {} gives {} at {} V and {} C where kit corner {} has {} at {} V and {} C; the decks differ from those of a kit run",
                header.display(),
                spice.card.display(),
                spice.vdd,
                spice.temperature,
                corner.name,
                corner.card.display(),
                corner.vdd,
                corner.temp
            );
        }
        corner.card = spice.card;
        corner.vdd = spice.vdd;
        corner.temp = spice.temperature;
    }

    // Read each flavour's Liberty at each corner once
    let names: Vec<&str> = setup.cells.iter().map(|c| c.subckt.name.as_str()).collect();
    let mut libraries: BTreeMap<(Flavour, String), Library> = BTreeMap::new();
    for flavour in &setup.flavours {
        let own: Vec<&str> = names.iter().copied().filter(|n| Flavour::of_cell(n) == Some(*flavour)).collect();
        for corner in &setup.corners {
            let path = flavour.liberty(&flow_home, &corner.name.to_ascii_uppercase());
            libraries.insert((*flavour, corner.name.clone()), read_library(&path, &own)?);
        }
    }

    // Plan every arc edge, and stop before any run where one can't be planned
    let mut plans = Vec::new();
    let mut problems = Vec::new();
    for (corner, provenance) in setup.corners.iter().zip(&setup.provenance) {
        let card_sha = file_sha(&corner.card)?;
        for cell in &setup.cells {
            let flavour = Flavour::of_cell(&cell.subckt.name).context("a configured cell has a flavour")?;
            let recorded = provenance.get(&cell.id()).context("every configured cell has its provenance")?;
            let provenance = Provenance { card_sha: card_sha.clone(), ..recorded.clone() };
            let context = CellRun {
                cell,
                corner,
                provenance: &provenance,
                library: &libraries[&(flavour, corner.name.clone())],
                options: &setup.options,
                osdi: &setup.osdi,
            };
            for plan in context.plans() {
                match plan {
                    Ok(plan) => plans.push(plan),
                    Err(e) => problems.push(format!("{e:#}")),
                }
            }
        }
    }
    if !problems.is_empty() {
        for problem in &problems {
            eprintln!("moat-watch kit: {problem}");
        }
        let count = match problems.len() {
            1 => "one planning error".to_string(),
            n => format!("{n} planning errors"),
        };
        bail!("nothing was simulated: {count}, listed above");
    }
    plans.sort_by_key(|p| (view::ALL.iter().position(|v| *v == p.arc.view), KIT_CORNERS.iter().position(|c| *c == p.arc.corner)));
    execute(&plans, &request.out, jobs, cache, &setup.osdi)
}

/// Simulate the planned decks, print each arc edge as it finishes, and write the results.
pub fn execute(plans: &[Plan], out: &Path, jobs: Option<usize>, cache: Option<&Path>, osdi: &Path) -> Result<Outcome> {
    let workers = pool_size(jobs)?;
    let name = out.file_name().context("--out must name a folder")?;
    let runs = out.parent().unwrap_or(Path::new(".")).join("runs").join(name);
    if runs.exists() {
        std::fs::remove_dir_all(&runs).with_context(|| format!("{}: cannot clear", runs.display()))?;
    }
    let pool = Pool::with_engine(&runs, workers, osdi, plans.len() as u64, cache, &Engine::Batch)?;
    let cache_text = cache.map_or("no cache".to_string(), |c| format!("cache {}", c.display()));
    eprintln!("moat-watch kit: {} arc edges on {workers} workers, {cache_text}", plans.len());

    // Write the decks first, so that each can be run again by hand
    let staging = out.with_extension("partial");
    if staging.exists() {
        std::fs::remove_dir_all(&staging)?;
    }
    let decks = staging.join("decks");
    std::fs::create_dir_all(&decks).with_context(|| format!("{}: cannot make the folder", decks.display()))?;
    for plan in plans {
        std::fs::write(decks.join(plan.arc.file_name()), &plan.deck.text)?;
    }

    let thread_pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
    let measured: Vec<Result<Row>> = thread_pool.install(|| {
        plans
            .par_iter()
            .map(|plan| {
                let result = delay_of(&plan.arc, pool.simulate(&plan.deck)).map(|ps| row(&plan.arc, ps, plan.table_ps));
                match &result {
                    Ok(r) => pool.entry_done(&format!(
                        "{}: {:.3} ps against {} ps of line {}, {:+.2}%",
                        plan.arc.label(),
                        r.simulated_ps,
                        r.table_ps,
                        plan.group_line,
                        r.error_pct
                    )),
                    Err(_) => pool.entry_done(&format!("{}: failed", plan.arc.label())),
                }
                result
            })
            .collect()
    });
    pool.finish();

    let mut outcome = Outcome::default();
    for result in measured {
        match result {
            Ok(row) => outcome.rows.push(row),
            Err(e) => outcome.failures.push(format!("{e:#}")),
        }
    }
    eprintln!("moat-watch kit: {}", pool.summary());
    if !outcome.failures.is_empty() {
        let _ = std::fs::remove_dir_all(&staging);
        return Ok(outcome);
    }

    outcome.summary = summarise(&outcome.rows);
    write_csv(&staging.join("kit.csv"), &outcome.rows)?;
    write_csv(&staging.join("kit_summary.csv"), &outcome.summary)?;
    if out.exists() {
        std::fs::remove_dir_all(out).with_context(|| format!("{}: cannot replace", out.display()))?;
    }
    std::fs::rename(&staging, out).with_context(|| format!("{}: cannot write", out.display()))?;
    for s in &outcome.summary {
        eprintln!(
            "moat-watch kit: {} {}: {} arc edges, median error {:.2}%, worst {:.2}%",
            s.view, s.corner, s.arcs, s.median_error_pct, s.worst_error_pct
        );
    }
    eprintln!("moat-watch kit: results in {}", out.display());
    Ok(outcome)
}

fn write_csv<T: Serialize>(path: &Path, rows: &[T]) -> Result<()> {
    let mut writer = csv::Writer::from_path(path).with_context(|| format!("{}: cannot write", path.display()))?;
    for row in rows {
        writer.serialize(row)?;
    }
    writer.flush()?;
    Ok(())
}

/// Read a written kit.csv.
pub fn read_rows(path: &Path) -> Result<Vec<Row>> {
    let mut reader = csv::Reader::from_path(path).with_context(|| format!("{}: cannot read", path.display()))?;
    reader.deserialize().map(|r| r.with_context(|| format!("{}: unreadable row", path.display()))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::read_options;
    use crate::kit::{ChargeUnit, PinRoles};
    use crate::liberty_tables::parse_library;
    use crate::netlist::read_subckt;

    #[test]
    fn the_worst_error_is_the_largest_magnitude_in_either_order() {
        for errors in [[-41.7, 3.1], [3.1, -41.7]] {
            eprintln!("worst of {errors:?}");
            assert_eq!(worst(&errors), Some(41.7));
        }
        for errors in [[8.0, -3.1], [-3.1, 8.0]] {
            assert_eq!(worst(&errors), Some(8.0));
        }
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn the_median_of_an_even_count_is_the_mean_of_the_middle_two() {
        assert_eq!(median(&[4.0, 1.0, 3.0]), Some(3.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[7.0]), Some(7.0));
        assert_eq!(median(&[]), None);
    }

    fn arc_row(view: &str, corner: &str, error_pct: f64) -> Row {
        Row {
            cell: "DHLx1".into(),
            flavour: "R".into(),
            view: view.into(),
            corner: corner.into(),
            related_pin: "CLK".into(),
            pin: "Q".into(),
            timing_type: "rising_edge".into(),
            edge: "rise".into(),
            transition_ps: TRANSITION_PS,
            load_ff: LOAD_FF,
            simulated_ps: 0.0,
            table_ps: 0.0,
            error_pct,
        }
    }

    #[test]
    fn figures_summarise_magnitudes_per_view_and_corner() {
        let rows = [
            arc_row("plain", "tt", -40.0),
            arc_row("plain", "tt", -44.0),
            arc_row("extracted", "tt", 3.0),
            arc_row("extracted", "tt", -5.0),
            arc_row("extracted", "tt", 8.0),
        ];
        let summary = summarise(&rows);
        eprintln!("{summary:?}");
        let lines = figure_lines(&summary, Some("tt")).unwrap();
        assert_eq!(
            lines,
            [
                "arcs_extracted = 3",
                "median_error_pct_extracted = 5.0000",
                "worst_error_pct_extracted = 8.0000",
                "median_error_pct_plain = 42.0000"
            ]
        );
        let lines = figure_lines(&summary, None).unwrap();
        assert_eq!(lines[..3], ["arcs_plain_tt = 2", "median_error_pct_plain_tt = 42.0000", "worst_error_pct_plain_tt = 44.0000"]);
        let err = figure_lines(&summary, Some("ff")).unwrap_err().to_string();
        assert_eq!(err, "no extracted arc edge was compared at ff");
    }

    const LIBERTY: &str = r#"library (cases) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20");
    index_2 ("1.44, 2.88");
  }
  cell (DHLx1_ASAP7_75t_R) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) { index_2 ("1.44, 2.88"); values ("1, 2", "3, 34"); }
        cell_fall (delay) { values ("1, 2", "3, 38"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) { values ("1, 2", "3, 50"); }
        cell_fall (delay) { values ("1, 2", "3, 47"); }
      }
    }
    pin (CLK) { clock : true; direction : input; }
    pin (D) { direction : input; }
  }
}
"#;

    fn dhl() -> Cell {
        let pdk = env_path("PDK_ROOT").unwrap();
        let name = "DHLx1_ASAP7_75t_R";
        let subckt = read_subckt(&Flavour::R.netlist(&pdk), name).unwrap();
        let roles = PinRoles {
            cell: name.into(),
            kind: CellKind::Latch,
            clock: "CLK".into(),
            data: "D".into(),
            output: "Q".into(),
            scan_enable: None,
            scan_in: None,
            preset_clear: Vec::new(),
        };
        Cell::new(subckt, roles).unwrap()
    }

    /// Plan DHLx1's four arc edges at tt against a Liberty text.
    fn plan_with(liberty: &str) -> Vec<Result<Plan>> {
        let pdk = env_path("PDK_ROOT").unwrap();
        let library = parse_library(liberty, Path::new("cases.lib"), &["DHLx1_ASAP7_75t_R"]).unwrap();
        let corner = Corner {
            name: "tt".into(),
            card: pdk.join("asap7/models/ngspice/7nm_TT.pm"),
            vdd: 0.7,
            temp: 25.0,
            unit: ChargeUnit::named("fC").unwrap(),
        };
        let options = read_options(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/config/options.toml"))).unwrap();
        let osdi = pdk.join("asap7/models/osdi/bsimcmg.osdi");
        let cell = dhl();
        let provenance = Provenance::default();
        let run = CellRun { cell: &cell, corner: &corner, provenance: &provenance, library: &library, options: &options, osdi: &osdi };
        run.plans()
    }

    fn failures(plans: &[Result<Plan>]) -> Vec<String> {
        plans.iter().filter_map(|p| p.as_ref().err()).map(|e| format!("{e:#}")).collect()
    }

    #[test]
    fn a_good_liberty_plans_four_edges_with_a_linear_ramp() {
        let plans = plan_with(LIBERTY);
        let failed = failures(&plans);
        assert!(failed.is_empty(), "{failed:?}");
        let found: Vec<(String, f64)> = plans.iter().flatten().map(|p| (p.arc.label(), p.table_ps)).collect();
        eprintln!("{found:?}");
        assert_eq!(
            found,
            [
                ("DHLx1 R plain tt D to Q combinational rise".to_string(), 34.0),
                ("DHLx1 R plain tt D to Q combinational fall".to_string(), 38.0),
                ("DHLx1 R plain tt CLK to Q rising_edge rise".to_string(), 50.0),
                ("DHLx1 R plain tt CLK to Q rising_edge fall".to_string(), 47.0),
            ]
        );
        let text = &plans[0].as_ref().unwrap().deck.text;
        assert!(text.contains("* input D rise at 200.0 ps: linear ramp, 10% to 90%, transition 20.0 ps"), "{text}");
        assert!(text.contains("VD D 0 PWL(0.0p 0.0 200.0p 0.0 225.0p 0.7)"), "{text}");
        assert!(text.contains("VCLK CLK 0 PWL(0.0p 0.7)"), "{text}");
    }

    /// Plan with one snippet of the Liberty replaced, and return the failures.
    fn failing(good: &str, bad: &str) -> Vec<String> {
        assert!(LIBERTY.contains(good), "{good}");
        let failed = failures(&plan_with(&LIBERTY.replacen(good, bad, 1)));
        for message in &failed {
            eprintln!("{message}");
        }
        failed
    }

    #[test]
    fn a_load_off_the_grid_names_the_arc() {
        let failed = failing(r#"cell_rise (delay) { index_2 ("1.44, 2.88");"#, r#"cell_rise (delay) { index_2 ("1.44, 5.76");"#);
        assert_eq!(failed.len(), 1);
        assert!(failed[0].starts_with("DHLx1 R plain tt D to Q combinational rise: cases.lib: timing group of line 17: cell_rise (line 21)"), "{}", failed[0]);
        assert!(failed[0].ends_with("total_output_net_capacitance 2.88 load units is not on its grid (1.44, 5.76)"), "{}", failed[0]);
    }

    #[test]
    fn two_groups_whose_when_holds_name_the_arc() {
        let group = "      timing () {\n        related_pin : \"CLK\";";
        let twice = format!(
            "      timing () {{ related_pin : \"D\"; when : \"D\"; cell_rise (delay) {{ values (\"1, 2\", \"3, 4\"); }} }}\n      timing () {{ related_pin : \"D\"; when : \"CLK\"; cell_rise (delay) {{ values (\"1, 2\", \"3, 4\"); }} }}\n{group}"
        );
        let text = LIBERTY.replace("        timing_type : combinational;\n", "").replacen(group, &twice, 1);
        let failed = failures(&plan_with(&text));
        eprintln!("{failed:?}");

        // D and CLK are both high once D rises through the open latch; at the fall D is low
        assert_eq!(failed.len(), 1, "{failed:?}");
        assert_eq!(
            failed[0],
            "DHLx1 R plain tt D to Q combinational rise: cases.lib: 2 combinational groups of D with cell_rise have a when that holds (lines 23, 24)"
        );
    }

    #[test]
    fn a_missing_arc_names_the_arc() {
        let failed = failing("related_pin : \"CLK\";\n        timing_type : rising_edge;", "related_pin : \"D\";\n        timing_type : rising_edge;");
        assert_eq!(
            failed,
            ["DHLx1 R plain tt CLK to Q rising_edge|falling_edge: missing arc: cases.lib:15: pin Q has no rising_edge or falling_edge group of CLK"]
        );
    }

    #[test]
    fn an_unreadable_table_names_the_arc() {
        let failed = failing(r#"values ("1, 2", "3, 47")"#, r#"values ("1, 2", "3, 4 7")"#);
        assert_eq!(failed.len(), 1);
        assert!(failed[0].starts_with("DHLx1 R plain tt CLK to Q rising_edge fall: cases.lib: timing group of line 24: cell_fall (line 28): row 2"), "{}", failed[0]);
        assert!(failed[0].ends_with("\"4 7\" is no number"), "{}", failed[0]);
    }

    #[test]
    fn an_output_that_never_crosses_names_the_arc() {
        let plans = plan_with(LIBERTY);
        let plan = plans[2].as_ref().unwrap();

        // Load the output with 2.88 nF, which the latch can't swing within the deck
        let heavy = Deck { text: plan.deck.text.replace("Cload Q 0 2.88f", "Cload Q 0 2.88n"), ..plan.deck.clone() };
        assert_ne!(heavy.text, plan.deck.text);
        let dir = tempfile::tempdir().unwrap();
        let pool = Pool::with_engine(dir.path(), 1, &env_path("PDK_ROOT").unwrap().join("asap7/models/osdi/bsimcmg.osdi"), 2, None, &Engine::Batch).unwrap();
        eprintln!("running {} with 2.88 nF on Q", plan.arc.label());
        let err = delay_of(&plan.arc, pool.simulate(&heavy)).unwrap_err().to_string();
        eprintln!("{err}");
        assert!(err.starts_with("DHLx1 R plain tt CLK to Q rising_edge rise: Q never crosses its threshold after the input edge"), "{err}");

        // The same deck with its own load crosses
        let delay = delay_of(&plan.arc, pool.simulate(&plan.deck)).unwrap();
        eprintln!("with 2.88 fF: {delay:.3} ps");
        assert!(delay > 10.0 && delay < 100.0, "{delay}");
    }
}
