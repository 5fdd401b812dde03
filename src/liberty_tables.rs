//! Liberty timing tables

use crate::kit::{parse_unit, Form, Parser, Statement};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Timing type of a group that names none
pub const COMBINATIONAL: &str = "combinational";

/// Template variables of the delay tables and the driver waveforms
pub const TRANSITION: &str = "input_net_transition";
pub const LOAD: &str = "total_output_net_capacitance";
pub const VOLTAGE: &str = "normalized_voltage";

/// Largest relative distance at which a point counts as a grid value
const ON_GRID: f64 = 1e-6;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    /// The edge that ends at a level.
    pub fn to_level(high: bool) -> Edge {
        if high {
            Edge::Rise
        } else {
            Edge::Fall
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    /// The delay table of an output edge.
    pub fn table(self) -> &'static str {
        match self {
            Edge::Rise => "cell_rise",
            Edge::Fall => "cell_fall",
        }
    }

    pub fn high_after(self) -> bool {
        self == Edge::Rise
    }
}

/// Delay thresholds of the library, in percent of the supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
}

impl Thresholds {
    pub fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    pub fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }
}

const THRESHOLD_NAMES: [&str; 4] =
    ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall"];

/// A lookup table as the file writes it; its numbers are read when it is looked up.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    /// Group name, such as cell_rise
    pub name: String,
    pub template: String,
    pub line: usize,
    pub index_1: Option<String>,
    pub index_2: Option<String>,
    pub values: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Template {
    pub name: String,
    pub line: usize,
    pub variables: Vec<String>,
    pub index_1: Option<String>,
    pub index_2: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TimingGroup {
    pub line: usize,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub tables: Vec<Table>,
}

impl TimingGroup {
    pub fn table(&self, name: &str) -> Option<&Table> {
        self.tables.iter().find(|t| t.name == name)
    }

    pub fn relates_to(&self, pin: &str) -> bool {
        self.related_pin.split_whitespace().any(|p| p == pin)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub line: usize,
    pub direction: Option<String>,
    pub timing: Vec<TimingGroup>,
    /// Driver waveforms named for a rising and a falling input, and for both
    pub waveform_rise: Option<String>,
    pub waveform_fall: Option<String>,
    pub waveform: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellTiming {
    pub name: String,
    pub line: usize,
    pub pins: Vec<Pin>,
}

impl CellTiming {
    pub fn pin(&self, name: &str) -> Result<&Pin> {
        self.pins
            .iter()
            .find(|p| p.name == name)
            .with_context(|| format!("cell {} (line {}) has no pin {name}", self.name, self.line))
    }
}

/// A normalized driver waveform: the time at which the input reaches each share of its swing.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    /// The library's default waveform has no name
    pub name: Option<String>,
    pub table: Table,
}

/// The parts of a Liberty file that the kit check reads.
#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub path: PathBuf,
    /// One time unit in ps and one capacitance unit in fF
    pub time_ps: f64,
    pub load_ff: f64,
    pub thresholds: Thresholds,
    pub templates: BTreeMap<String, Template>,
    pub waveforms: Vec<DriverWaveform>,
    pub cells: BTreeMap<String, CellTiming>,
}

/// A table's grid read into numbers, each index under its template variable.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub variables: [String; 2],
    pub indices: [Vec<f64>; 2],
    /// One row per value of the first index
    pub values: Vec<Vec<f64>>,
}

impl Grid {
    /// Find a value on the index that carries a variable: the index and the position on it.
    pub fn position(&self, variable: &str, value: f64, unit: &str) -> Result<(usize, usize)> {
        let axis = self
            .variables
            .iter()
            .position(|v| v == variable)
            .with_context(|| format!("its template has no variable {variable} (it has {})", self.variables.join(", ")))?;
        let index = &self.indices[axis];
        match index.iter().position(|x| (x - value).abs() <= ON_GRID * value.abs().max(x.abs())) {
            Some(k) => Ok((axis, k)),
            None => {
                let grid: Vec<String> = index.iter().map(|x| x.to_string()).collect();
                bail!("{variable} {value} {unit} is not on its grid ({})", grid.join(", "))
            }
        }
    }

    /// Value at one position on each index.
    pub fn at(&self, first: usize, second: usize) -> f64 {
        self.values[first][second]
    }
}

pub fn read_library(path: &Path, cells: &[&str]) -> Result<Library> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the Liberty file", path.display()))?;
    parse_library(&text, path, cells)
}

/// Read the units, thresholds, templates and driver waveforms of a library and the named cells.
pub fn parse_library(text: &str, path: &Path, cells: &[&str]) -> Result<Library> {
    let file = path.display();
    let mut parser = Parser::new(text);
    parser.open_library().map_err(|e| anyhow!("{file}: {e}"))?;

    let mut time_ps = None;
    let mut load_ff = None;
    let mut thresholds: BTreeMap<&str, f64> = BTreeMap::new();
    let mut templates = BTreeMap::new();
    let mut waveforms = Vec::new();
    let mut found = BTreeMap::new();
    while let Some(head) = parser.head().map_err(|e| anyhow!("{file}: {e}"))? {
        let line = head.line;
        match (head.name, &head.form) {
            ("time_unit", Form::Simple(value)) => {
                let unit = parse_unit(value, 's').map_err(|e| anyhow!("{file}:{line}: time_unit {e}"))?;
                time_ps = Some(unit.value / 1e-12);
            }
            ("capacitive_load_unit", Form::Complex(arguments)) => {
                load_ff = Some(load_unit(arguments).map_err(|e| anyhow!("{file}:{line}: capacitive_load_unit {e}"))?);
            }
            (name, Form::Simple(value)) if THRESHOLD_NAMES.contains(&name) => {
                let pct = value.parse::<f64>().map_err(|_| anyhow!("{file}:{line}: {name} : {value} has no number"))?;
                thresholds.insert(name, pct);
            }
            ("lu_table_template", Form::Group(arguments)) => {
                let name = arguments.first().unwrap_or(&"").to_string();
                let body = parser.body(head.name, line).map_err(|e| anyhow!("{file}: {e}"))?;
                let group = Statement { head, body };
                let variables = ["variable_1", "variable_2", "variable_3"]
                    .iter()
                    .filter_map(|v| group.simple(v).map(str::to_string))
                    .collect();
                let template = Template {
                    name: name.clone(),
                    line,
                    variables,
                    index_1: complex(&group, "index_1").map(|a| a.join(",")),
                    index_2: complex(&group, "index_2").map(|a| a.join(",")),
                };
                templates.insert(name, template);
            }
            ("normalized_driver_waveform", Form::Group(_)) => {
                let body = parser.body(head.name, line).map_err(|e| anyhow!("{file}: {e}"))?;
                let group = Statement { head, body };
                let name = group.simple("driver_waveform_name").map(str::to_string);
                waveforms.push(DriverWaveform { name, table: table(&group) });
            }
            ("cell", Form::Group(arguments)) if arguments.first().is_some_and(|c| cells.contains(c)) => {
                let name = arguments[0].to_string();
                let body = parser.body(head.name, line).map_err(|e| anyhow!("{file}: {e}"))?;
                let group = Statement { head, body };
                found.insert(name.clone(), CellTiming { name, line, pins: pins(&group) });
            }
            (_, Form::Group(_)) => parser.skip_body(line).map_err(|e| anyhow!("{file}: {e}"))?,
            _ => {}
        }
    }

    // Refuse a library without the units and thresholds that every delay needs
    let missing = |what: &str| anyhow!("{file}: the library header has no {what}");
    let threshold = |name: &str| thresholds.get(name).copied().ok_or_else(|| missing(name));
    let library = Library {
        path: path.to_path_buf(),
        time_ps: time_ps.ok_or_else(|| missing("time_unit"))?,
        load_ff: load_ff.ok_or_else(|| missing("capacitive_load_unit"))?,
        thresholds: Thresholds {
            input_rise: threshold(THRESHOLD_NAMES[0])?,
            input_fall: threshold(THRESHOLD_NAMES[1])?,
            output_rise: threshold(THRESHOLD_NAMES[2])?,
            output_fall: threshold(THRESHOLD_NAMES[3])?,
        },
        templates,
        waveforms,
        cells: found,
    };
    if let Some(absent) = cells.iter().find(|c| !library.cells.contains_key(**c)) {
        bail!("{file}: no cell {absent}");
    }
    Ok(library)
}

/// Read `capacitive_load_unit (1,ff)` as fF.
fn load_unit(arguments: &[&str]) -> Result<f64> {
    let [scale, unit] = arguments else {
        bail!("({}) is not a number and a unit", arguments.join(", "));
    };
    let scale: f64 = scale.parse().map_err(|_| anyhow!("({scale}, {unit}) has no number"))?;
    let size = match unit.to_ascii_lowercase().as_str() {
        "ff" => 1.0,
        "pf" => 1e3,
        other => bail!("({scale}, {unit}) has unit {other}, neither ff nor pf"),
    };
    Ok(scale * size)
}

fn complex<'s>(group: &'s Statement, name: &str) -> Option<&'s [&'s str]> {
    group.body.iter().find_map(|s| match &s.head.form {
        Form::Complex(arguments) if s.head.name == name => Some(arguments.as_slice()),
        _ => None,
    })
}

fn table(group: &Statement) -> Table {
    let template = match &group.head.form {
        Form::Group(arguments) => arguments.first().unwrap_or(&"").to_string(),
        _ => String::new(),
    };
    Table {
        name: group.head.name.to_string(),
        template,
        line: group.head.line,
        index_1: complex(group, "index_1").map(|a| a.join(",")),
        index_2: complex(group, "index_2").map(|a| a.join(",")),
        values: complex(group, "values").map(|a| a.iter().map(|v| v.to_string()).collect()).unwrap_or_default(),
    }
}

fn pins(cell: &Statement) -> Vec<Pin> {
    let mut pins = Vec::new();
    for group in cell.groups("pin") {
        let Form::Group(names) = &group.head.form else { continue };
        let timing: Vec<TimingGroup> = group
            .groups("timing")
            .map(|t| TimingGroup {
                line: t.head.line,
                related_pin: t.simple("related_pin").unwrap_or_default().to_string(),
                timing_type: t.simple("timing_type").unwrap_or(COMBINATIONAL).to_string(),
                timing_sense: t.simple("timing_sense").map(str::to_string),
                when: t.simple("when").map(str::to_string),
                tables: t.body.iter().filter(|s| matches!(s.head.form, Form::Group(_))).map(table).collect(),
            })
            .collect();
        for name in names {
            pins.push(Pin {
                name: name.to_string(),
                line: group.head.line,
                direction: group.simple("direction").map(str::to_string),
                timing: timing.clone(),
                waveform_rise: group.simple("driver_waveform_rise").map(str::to_string),
                waveform_fall: group.simple("driver_waveform_fall").map(str::to_string),
                waveform: group.simple("driver_waveform").map(str::to_string),
            });
        }
    }
    pins
}

/// Read a comma-separated list of numbers.
fn numbers(text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(str::trim)
        .filter(|t| !t.is_empty())
        .map(|t| t.parse::<f64>().ok().filter(|v| v.is_finite()).with_context(|| format!("\"{t}\" is no number")))
        .collect()
}

impl Library {
    /// Read a table's indices and values, taking an index it leaves out from its template.
    pub fn grid(&self, table: &Table) -> Result<Grid> {
        let name = format!("{} (line {})", table.name, table.line);
        let template = self
            .templates
            .get(&table.template)
            .with_context(|| format!("{name} names template \"{}\", which the library does not define", table.template))?;
        let [first, second] = template.variables.as_slice() else {
            bail!("{name}: template {} (line {}) has {} variables, not two", template.name, template.line, template.variables.len());
        };
        let index = |own: &Option<String>, shared: &Option<String>, which: &str| -> Result<Vec<f64>> {
            let text = own.as_ref().or(shared.as_ref()).with_context(|| format!("{name} has no {which}"))?;
            let values = numbers(text).with_context(|| format!("{name}: {which} is unreadable"))?;
            anyhow::ensure!(!values.is_empty(), "{name}: {which} is empty");
            Ok(values)
        };
        let indices = [
            index(&table.index_1, &template.index_1, "index_1")?,
            index(&table.index_2, &template.index_2, "index_2")?,
        ];
        let mut values = Vec::new();
        for (k, row) in table.values.iter().enumerate() {
            let row = numbers(row).with_context(|| format!("{name}: row {} of its values is unreadable", k + 1))?;
            anyhow::ensure!(
                row.len() == indices[1].len(),
                "{name}: row {} of its values has {} numbers for {} of index_2",
                k + 1,
                row.len(),
                indices[1].len()
            );
            values.push(row);
        }
        anyhow::ensure!(
            values.len() == indices[0].len(),
            "{name} has {} rows of values for {} of index_1",
            values.len(),
            indices[0].len()
        );
        Ok(Grid { variables: [first.clone(), second.clone()], indices, values })
    }

    /// Look a delay table up at an input transition and an output load, each found by value on
    /// the table's own grid, and return the delay in ps.
    pub fn delay(&self, table: &Table, transition_ps: f64, load_ff: f64) -> Result<f64> {
        let grid = self.grid(table)?;
        let place = |variable: &str, value: f64, unit: &str| {
            grid.position(variable, value, unit).with_context(|| format!("{} (line {})", table.name, table.line))
        };
        let transition = place(TRANSITION, transition_ps / self.time_ps, "time units")?;
        let load = place(LOAD, load_ff / self.load_ff, "load units")?;
        let (first, second) = if transition.0 == 0 { (transition.1, load.1) } else { (load.1, transition.1) };
        Ok(grid.at(first, second) * self.time_ps)
    }

    /// Points of a pin's input waveform for one edge at a transition, as (ps from the start of
    /// the edge, share of the swing); None where the library defines no driver waveform.
    pub fn waveform(&self, pin: &Pin, edge: Edge, transition_ps: f64) -> Result<Option<Vec<(f64, f64)>>> {
        let own = match edge {
            Edge::Rise => &pin.waveform_rise,
            Edge::Fall => &pin.waveform_fall,
        };
        let chosen = match own.as_ref().or(pin.waveform.as_ref()) {
            Some(name) => Some(self.waveforms.iter().find(|w| w.name.as_ref() == Some(name)).with_context(|| {
                format!("pin {} (line {}) names driver waveform {name}, which the library does not define", pin.name, pin.line)
            })?),
            None => self.waveforms.iter().find(|w| w.name.is_none()),
        };
        let Some(waveform) = chosen else { return Ok(None) };
        let table = &waveform.table;
        let name = format!("normalized_driver_waveform {} (line {})", waveform.name.as_deref().unwrap_or("without a name"), table.line);
        let grid = self.grid(table).with_context(|| name.clone())?;
        let (axis, k) = grid.position(TRANSITION, transition_ps / self.time_ps, "time units").with_context(|| name.clone())?;
        let other = 1 - axis;
        anyhow::ensure!(grid.variables[other] == VOLTAGE, "{name}: its template pairs {TRANSITION} with {}", grid.variables[other]);
        let points: Vec<(f64, f64)> = grid.indices[other]
            .iter()
            .enumerate()
            .map(|(j, share)| {
                let time = if axis == 0 { grid.at(k, j) } else { grid.at(j, k) };
                (time * self.time_ps, *share)
            })
            .collect();
        let ordered = points.windows(2).all(|w| w[1].0 >= w[0].0 && w[1].1 > w[0].1);
        let spans = points.first().is_some_and(|p| p.1 == 0.0) && points.last().is_some_and(|p| p.1 == 1.0);
        anyhow::ensure!(ordered && spans, "{name}: the row at {transition_ps} ps does not rise from 0 to 1 in time order");
        Ok(Some(points))
    }
}

/// Timing types of a pin's groups that relate it to a pin, in file order without repeats.
pub fn timing_types<'p>(pin: &'p Pin, related: &str) -> Vec<&'p str> {
    let mut types = Vec::new();
    for group in pin.timing.iter().filter(|g| g.relates_to(related)) {
        if !types.contains(&group.timing_type.as_str()) {
            types.push(group.timing_type.as_str());
        }
    }
    types
}

/// Pick the timing group of one arc edge: of the groups of the related pin and timing type that
/// hold the edge's table, the one whose `when` holds at the levels, or the unconditional one where
/// no group has a `when`.
pub fn select_group<'p>(
    pin: &'p Pin,
    related: &str,
    timing_type: &str,
    edge: Edge,
    level: &dyn Fn(&str) -> Option<bool>,
) -> Result<&'p TimingGroup> {
    let candidates: Vec<&TimingGroup> = pin
        .timing
        .iter()
        .filter(|g| g.relates_to(related) && g.timing_type == timing_type && g.table(edge.table()).is_some())
        .collect();
    let lines = |groups: &[&TimingGroup]| groups.iter().map(|g| g.line.to_string()).collect::<Vec<_>>().join(", ");
    if candidates.is_empty() {
        bail!("pin {} (line {}) has no {timing_type} group of {related} with {}", pin.name, pin.line, edge.table());
    }

    // Take the unconditional group where no group has a when
    if candidates.iter().all(|g| g.when.is_none()) {
        return match candidates.as_slice() {
            [one] => Ok(one),
            _ => bail!("{} unconditional {timing_type} groups of {related} with {} (lines {})", candidates.len(), edge.table(), lines(&candidates)),
        };
    }

    // Else take the one conditional group whose when holds
    let mut holding = Vec::new();
    for group in candidates.iter().filter(|g| g.when.is_some()) {
        let when = group.when.as_deref().unwrap_or_default();
        if holds(when, level).with_context(|| format!("when \"{when}\" (line {})", group.line))? {
            holding.push(*group);
        }
    }
    match holding.as_slice() {
        [one] => Ok(one),
        [] => bail!("no {timing_type} group of {related} with {} has a when that holds (lines {})", edge.table(), lines(&candidates)),
        _ => bail!("{} {timing_type} groups of {related} with {} have a when that holds (lines {})", holding.len(), edge.table(), lines(&holding)),
    }
}

/// Evaluate a Liberty function at the levels of its pins.
pub fn holds(function: &str, level: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
    let tokens = tokens(function)?;
    let mut reader = Reader { tokens: &tokens, position: 0, level };
    let value = reader.or()?;
    if let Some(token) = tokens.get(reader.position) {
        bail!("unexpected {token:?} in \"{function}\"");
    }
    Ok(value)
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Mark(char),
}

fn tokens(function: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let mut chars = function.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if c.is_ascii_alphabetic() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek().filter(|c| c.is_ascii_alphanumeric() || **c == '_') {
                name.push(c);
                chars.next();
            }
            tokens.push(Token::Name(name));
        } else if c == '0' || c == '1' {
            tokens.push(Token::Constant(c == '1'));
            chars.next();
        } else if "!'*&+|^()".contains(c) {
            tokens.push(Token::Mark(c));
            chars.next();
        } else {
            bail!("\"{function}\" holds '{c}', which no Liberty function uses");
        }
    }
    Ok(tokens)
}

struct Reader<'t, 'l> {
    tokens: &'t [Token],
    position: usize,
    level: &'l dyn Fn(&str) -> Option<bool>,
}

impl Reader<'_, '_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn take(&mut self, mark: char) -> bool {
        if self.peek() == Some(&Token::Mark(mark)) {
            self.position += 1;
            true
        } else {
            false
        }
    }

    fn or(&mut self) -> Result<bool> {
        let mut value = self.xor()?;
        while self.take('+') || self.take('|') {
            value |= self.xor()?;
        }
        Ok(value)
    }

    fn xor(&mut self) -> Result<bool> {
        let mut value = self.and()?;
        while self.take('^') {
            value ^= self.and()?;
        }
        Ok(value)
    }

    /// Read a product, whose factors may stand side by side.
    fn and(&mut self) -> Result<bool> {
        let mut value = self.unary()?;
        loop {
            if self.take('*') || self.take('&') {
                value &= self.unary()?;
                continue;
            }
            match self.peek() {
                Some(Token::Name(_) | Token::Constant(_) | Token::Mark('(' | '!')) => value &= self.unary()?,
                _ => return Ok(value),
            }
        }
    }

    fn unary(&mut self) -> Result<bool> {
        if self.take('!') {
            return Ok(!self.unary()?);
        }
        let mut value = self.primary()?;
        while self.take('\'') {
            value = !value;
        }
        Ok(value)
    }

    fn primary(&mut self) -> Result<bool> {
        let token = self.peek().cloned();
        self.position += 1;
        match token {
            Some(Token::Constant(bit)) => Ok(bit),
            Some(Token::Name(name)) => (self.level)(&name).with_context(|| format!("pin {name} has no level")),
            Some(Token::Mark('(')) => {
                let value = self.or()?;
                anyhow::ensure!(self.take(')'), "a parenthesis never closes");
                Ok(value)
            }
            Some(other) => bail!("unexpected {other:?}"),
            None => bail!("the function ends early"),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flow_home() -> PathBuf {
        PathBuf::from(std::env::var_os("FLOW_HOME").expect("FLOW_HOME must name the OpenROAD flow directory"))
    }

    fn kit_tt() -> PathBuf {
        crate::flavour::Flavour::R.liberty(&flow_home(), "TT")
    }

    fn levels(pairs: &[(&str, bool)]) -> impl Fn(&str) -> Option<bool> {
        let map: BTreeMap<String, bool> = pairs.iter().map(|(p, b)| (p.to_string(), *b)).collect();
        move |pin: &str| map.get(pin).copied()
    }

    #[test]
    fn kit_tables_give_the_values_of_the_file_at_20_ps_and_2p88_ff() {
        let path = kit_tt();
        eprintln!("reading {}", path.display());
        let cells = ["DFFHQNx1_ASAP7_75t_R", "DFFLQx4_ASAP7_75t_R", "ICGx3_ASAP7_75t_R"];
        let library = read_library(&path, &cells).unwrap();
        let none = levels(&[]);
        let look = |cell: &str, pin: &str, timing_type: &str, edge: Edge| {
            let pin = library.cells[cell].pin(pin).unwrap();
            let group = select_group(pin, "CLK", timing_type, edge, &none).unwrap();
            let value = library.delay(group.table(edge.table()).unwrap(), 20.0, 2.88).unwrap();
            eprintln!("{cell} {} {timing_type} {} (group of line {}): {value} ps", pin.name, edge.table(), group.line);
            (group.line, value)
        };

        // DFFHQNx1 QN, the rising_edge group of line 2807: cell_rise row 3 (20 ps), third load of 0.72, 1.44, 2.88
        assert_eq!(look("DFFHQNx1_ASAP7_75t_R", "QN", "rising_edge", Edge::Rise), (2807, 64.6866));

        // DFFLQx4 Q, the falling_edge group of line 6622: cell_rise row 3 (20 ps), first load of 2.88, 5.76
        assert_eq!(look("DFFLQx4_ASAP7_75t_R", "Q", "falling_edge", Edge::Rise), (6622, 79.3378));

        // ICGx3 GCLK, the unconditional group of line 13382: row 3, second load of 1.44, 2.88;
        // cell_rise on line 13391, cell_fall on line 13417
        assert_eq!(look("ICGx3_ASAP7_75t_R", "GCLK", COMBINATIONAL, Edge::Rise), (13382, 22.7699));
        assert_eq!(look("ICGx3_ASAP7_75t_R", "GCLK", COMBINATIONAL, Edge::Fall), (13382, 22.9026));

        // Header of lines 55 to 61 and the PreDriver20.5 waveform of line 117
        assert_eq!(library.thresholds, Thresholds { input_rise: 50.0, input_fall: 50.0, output_rise: 50.0, output_fall: 50.0 });
        assert_eq!((library.time_ps, library.load_ff), (1.0, 1.0));
        let clock = library.cells["DFFHQNx1_ASAP7_75t_R"].pin("CLK").unwrap();
        let points = library.waveform(clock, Edge::Rise, 20.0).unwrap().unwrap();
        eprintln!("PreDriver20.5:rise at 20 ps: {points:?}");
        assert_eq!(points.len(), 17);
        assert_eq!((points[2], points[14], points[16]), ((2.5, 0.1), (22.5, 0.9), (26.625, 1.0)));
    }

    const SMALL: &str = r#"library (small) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 40;
  output_threshold_pct_fall : 60;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell (GATE) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational_fall;
        when : "B";
        cell_fall (delay) {
          index_1 ("10, 20");
          index_2 ("1.44, 2.88");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational_fall;
        when : "B + C";
        cell_fall (delay) {
          index_1 ("10, 20");
          index_2 ("1.44, 2.88");
          values ("5, 6", "7, 8");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (swapped) {
          index_1 ("2.88, 5.76");
          index_2 ("10, 20");
          values ("11, 12", "13, 14");
        }
        cell_fall (delay) {
          index_1 ("10, 20");
          index_2 ("0.72, 1.44");
          values ("9, 10", "1x, 12");
        }
      }
    }
  }
}
"#;

    fn small() -> Library {
        parse_library(SMALL, Path::new("small.lib"), &["GATE"]).unwrap()
    }

    #[test]
    fn a_table_is_read_in_its_template_order_and_a_load_off_its_grid_fails() {
        let library = small();
        let pin = library.cells["GATE"].pin("Y").unwrap();
        let group = select_group(pin, "A", COMBINATIONAL, Edge::Rise, &levels(&[])).unwrap();
        let value = library.delay(group.table("cell_rise").unwrap(), 20.0, 2.88).unwrap();
        eprintln!("swapped template: {value}");
        assert_eq!(value, 12.0);
        assert_eq!(library.thresholds.output(Edge::Fall), 60.0);

        let err = format!("{:#}", library.delay(group.table("cell_rise").unwrap(), 20.0, 1.44).unwrap_err());
        eprintln!("off the grid: {err}");
        assert!(err.contains("total_output_net_capacitance 1.44 load units is not on its grid (2.88, 5.76)"), "{err}");

        // Take a load within a millionth of a grid value, and refuse one just past it
        let table = group.table("cell_rise").unwrap();
        assert_eq!(library.delay(table, 20.0, 2.88 * (1.0 + 0.9e-6)).unwrap(), 12.0);
        assert_eq!(library.delay(table, 20.0 * (1.0 - 0.9e-6), 2.88).unwrap(), 12.0);
        assert!(library.delay(table, 20.0, 2.88 * (1.0 + 1.1e-6)).is_err());
        assert!(library.delay(table, 20.0 * (1.0 - 1.1e-6), 2.88).is_err());
    }

    #[test]
    fn garbled_values_name_the_table_and_row() {
        let library = small();
        let pin = library.cells["GATE"].pin("Y").unwrap();
        let group = select_group(pin, "A", COMBINATIONAL, Edge::Fall, &levels(&[])).unwrap();
        let err = format!("{:#}", library.delay(group.table("cell_fall").unwrap(), 10.0, 0.72).unwrap_err());
        eprintln!("garbled: {err}");
        assert!(err.contains("cell_fall (line 46): row 2 of its values is unreadable: \"1x\" is no number"), "{err}");
    }

    #[test]
    fn the_group_whose_when_holds_is_taken_and_two_that_hold_fail() {
        let library = small();
        let pin = library.cells["GATE"].pin("Y").unwrap();
        let fall = |pairs: &[(&str, bool)]| select_group(pin, "A", "combinational_fall", Edge::Fall, &levels(pairs));
        assert_eq!(fall(&[("B", false), ("C", true)]).unwrap().line, 29);
        let err = format!("{:#}", fall(&[("B", true), ("C", false)]).unwrap_err());
        eprintln!("both hold: {err}");
        assert_eq!(err, "2 combinational_fall groups of A with cell_fall have a when that holds (lines 19, 29)");
        let err = format!("{:#}", fall(&[("B", false), ("C", false)]).unwrap_err());
        eprintln!("none holds: {err}");
        assert!(err.starts_with("no combinational_fall group of A with cell_fall has a when that holds"), "{err}");
        let err = format!("{:#}", fall(&[("C", false)]).unwrap_err());
        assert!(err.contains("pin B has no level"), "{err}");
        let err = format!("{:#}", select_group(pin, "B", COMBINATIONAL, Edge::Rise, &levels(&[])).unwrap_err());
        assert!(err.contains("has no combinational group of B with cell_rise"), "{err}");
    }

    #[test]
    fn functions_follow_the_liberty_operators() {
        let at = levels(&[("A", true), ("B", false), ("C", true)]);
        for (function, want) in [
            ("A", true),
            ("!A", false),
            ("A'", false),
            ("A * B", false),
            ("A & C", true),
            ("A C", true),
            ("A B + C", true),
            ("(B) + (!B * C)", true),
            ("!(A + B)", false),
            ("A ^ C", false),
            ("1 * !0", true),
        ] {
            eprintln!("{function}");
            assert_eq!(holds(function, &at).unwrap(), want, "{function}");
        }
        assert!(holds("A +", &at).is_err());
        assert!(holds("(A", &at).is_err());
        assert!(holds("A ? B", &at).is_err());
    }

    #[test]
    fn a_library_without_thresholds_or_the_cell_fails() {
        let cut = SMALL.replace("  output_threshold_pct_rise : 40;\n", "");
        let err = parse_library(&cut, Path::new("cut.lib"), &["GATE"]).unwrap_err().to_string();
        assert_eq!(err, "cut.lib: the library header has no output_threshold_pct_rise");
        let err = parse_library(SMALL, Path::new("small.lib"), &["NOKIT"]).unwrap_err().to_string();
        assert_eq!(err, "small.lib: no cell NOKIT");
    }
}
