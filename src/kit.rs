//! Kit reader

use crate::flavour::Flavour;
use crate::netlist::Subckt;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub text: String,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ChargeUnit {
    pub name: String,
    pub coulombs: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LibertyHeader {
    pub path: PathBuf,
    pub vdd: f64,
    pub temperature: f64,
    pub time_unit: Unit,
    pub current_unit: Unit,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellKind {
    Flop,
    Latch,
    ClockGate,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinRoles {
    pub cell: String,
    pub kind: CellKind,
    pub clock: String,
    pub data: String,
    pub output: String,
    pub scan_enable: Option<String>,
    pub scan_in: Option<String>,
    /// Pins of the ff or latch group's `preset` and `clear`, each with the level that keeps it inactive
    pub preset_clear: Vec<(String, bool)>,
}

impl PinRoles {
    /// The same roles with every pin named as the netlist names its port.
    ///
    /// The kit's Liberty writes SETN and RESETN where the netlist writes SETn and RESETn, so a
    /// pin with no port of its exact name takes the one port whose name differs only in case.
    pub fn on_ports(&self, subckt: &Subckt) -> Result<PinRoles> {
        let port = |pin: &String| -> Result<String> {
            if subckt.pins.contains(pin) {
                return Ok(pin.clone());
            }
            let like: Vec<&String> = subckt.pins.iter().filter(|p| p.eq_ignore_ascii_case(pin)).collect();
            match like.as_slice() {
                [one] => Ok((*one).clone()),
                [] => bail!("{}: Liberty pin {pin} is not a port of the netlist", subckt.name),
                _ => bail!(
                    "{}: Liberty pin {pin} matches several ports of the netlist ({})",
                    subckt.name,
                    like.iter().map(|p| p.as_str()).collect::<Vec<_>>().join(", ")
                ),
            }
        };
        Ok(PinRoles {
            cell: self.cell.clone(),
            kind: self.kind,
            clock: port(&self.clock)?,
            data: port(&self.data)?,
            output: port(&self.output)?,
            scan_enable: self.scan_enable.as_ref().map(port).transpose()?,
            scan_in: self.scan_in.as_ref().map(port).transpose()?,
            preset_clear: self
                .preset_clear
                .iter()
                .map(|(pin, level)| Ok((port(pin)?, *level)))
                .collect::<Result<Vec<_>>>()?,
        })
    }

    /// Levels that the stimulus holds through the whole deck: scan enable low, preset and clear inactive.
    pub fn held(&self) -> BTreeMap<String, bool> {
        let mut held: BTreeMap<String, bool> = self.preset_clear.iter().cloned().collect();
        if let Some(se) = &self.scan_enable {
            held.insert(se.clone(), false);
        }
        held
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct SpiceHeader {
    pub path: PathBuf,
    pub card: PathBuf,
    pub temperature: f64,
    pub vdd: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitCorner {
    pub name: String,
    pub card: PathBuf,
    pub liberty: PathBuf,
}

const CHARGE_NAMES: [(&str, f64); 4] = [("aC", 1e-18), ("fC", 1e-15), ("pC", 1e-12), ("nC", 1e-9)];

impl ChargeUnit {
    /// Look up a charge unit by its SI name, as a table header gives it.
    pub fn named(name: &str) -> Result<ChargeUnit> {
        CHARGE_NAMES
            .iter()
            .find(|(n, _)| *n == name)
            .map(|(n, size)| ChargeUnit { name: n.to_string(), coulombs: *size })
            .with_context(|| format!("charge unit {name} is none of aC, fC, pC and nC"))
    }
}

impl LibertyHeader {
    /// Name the charge of one current unit flowing for one time unit.
    pub fn charge_unit(&self) -> Result<ChargeUnit> {
        let coulombs = self.current_unit.value * self.time_unit.value;
        CHARGE_NAMES
            .iter()
            .find(|(_, size)| ((coulombs - size) / size).abs() < 1e-9)
            .map(|(name, size)| ChargeUnit { name: name.to_string(), coulombs: *size })
            .with_context(|| {
                format!(
                    "{}: current unit {} times time unit {} is {coulombs:e} C, which has no SI name",
                    self.path.display(),
                    self.current_unit.text,
                    self.time_unit.text
                )
            })
    }
}

// Liberty tokens
#[derive(Clone, Copy, Debug, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Text(&'a str),
    Mark(char),
}

impl<'a> Token<'a> {
    fn text(&self) -> &'a str {
        match self {
            Token::Word(s) | Token::Text(s) => s,
            Token::Mark(_) => "",
        }
    }
}

#[derive(Clone, Copy, Debug)]
struct Lexeme<'a> {
    token: Token<'a>,
    line: usize,
}

struct Lexer<'a> {
    text: &'a str,
    position: usize,
    line: usize,
}

impl<'a> Lexer<'a> {
    fn new(text: &'a str) -> Self {
        Lexer { text, position: 0, line: 1 }
    }

    fn next_lexeme(&mut self) -> Result<Option<Lexeme<'a>>> {
        let bytes = self.text.as_bytes();

        // Skip blanks, comments and line continuations
        loop {
            match bytes.get(self.position) {
                None => return Ok(None),
                Some(b'\n') => {
                    self.line += 1;
                    self.position += 1;
                }
                Some(b) if b.is_ascii_whitespace() || *b == b'\\' => self.position += 1,
                Some(b'/') if bytes.get(self.position + 1) == Some(&b'*') => {
                    let start = self.line;
                    let end = self.text[self.position + 2..]
                        .find("*/")
                        .ok_or_else(|| anyhow!("line {start}: comment never closes"))?;
                    let comment = &self.text[self.position..self.position + 2 + end + 2];
                    self.line += comment.matches('\n').count();
                    self.position += comment.len();
                }
                Some(_) => break,
            }
        }

        let line = self.line;
        let start = self.position;
        let token = match bytes[start] {
            b'"' => {
                let end = self.text[start + 1..]
                    .find('"')
                    .ok_or_else(|| anyhow!("line {line}: string never closes"))?;
                let body = &self.text[start + 1..start + 1 + end];
                self.line += body.matches('\n').count();
                self.position = start + end + 2;
                Token::Text(body)
            }
            b @ (b'(' | b')' | b'{' | b'}' | b':' | b';' | b',') => {
                self.position += 1;
                Token::Mark(b as char)
            }
            _ => {
                let length = self.text[start..]
                    .find(|c: char| c.is_ascii_whitespace() || "(){}:;,\"\\".contains(c))
                    .unwrap_or(self.text.len() - start);
                let length = length.max(1);
                self.position += length;
                Token::Word(&self.text[start..start + length])
            }
        };
        Ok(Some(Lexeme { token, line }))
    }
}

// Liberty statements
pub(crate) enum Form<'a> {
    Simple(String),
    Complex(Vec<&'a str>),
    Group(Vec<&'a str>),
}

pub(crate) struct Head<'a> {
    pub(crate) name: &'a str,
    pub(crate) line: usize,
    pub(crate) form: Form<'a>,
}

pub(crate) struct Statement<'a> {
    pub(crate) head: Head<'a>,
    pub(crate) body: Vec<Statement<'a>>,
}

impl<'a> Statement<'a> {
    pub(crate) fn simple(&self, name: &str) -> Option<&str> {
        self.body.iter().find_map(|s| match &s.head.form {
            Form::Simple(value) if s.head.name == name => Some(value.as_str()),
            _ => None,
        })
    }

    fn flag(&self, name: &str) -> bool {
        self.simple(name).is_some_and(|value| value.eq_ignore_ascii_case("true"))
    }

    pub(crate) fn groups<'s>(&'s self, name: &'s str) -> impl Iterator<Item = &'s Statement<'a>> + 's {
        self.body
            .iter()
            .filter(move |s| s.head.name == name && matches!(s.head.form, Form::Group(_)))
    }
}

pub(crate) struct Parser<'a> {
    lexer: Lexer<'a>,
    peeked: Option<Lexeme<'a>>,
}

impl<'a> Parser<'a> {
    pub(crate) fn new(text: &'a str) -> Self {
        Parser { lexer: Lexer::new(text), peeked: None }
    }

    fn peek(&mut self) -> Result<Option<Lexeme<'a>>> {
        if self.peeked.is_none() {
            self.peeked = self.lexer.next_lexeme()?;
        }
        Ok(self.peeked)
    }

    fn next(&mut self) -> Result<Option<Lexeme<'a>>> {
        let lexeme = self.peek()?;
        self.peeked = None;
        Ok(lexeme)
    }

    fn expect(&mut self, mark: char, after: &str, line: usize) -> Result<()> {
        match self.next()? {
            Some(Lexeme { token: Token::Mark(m), .. }) if m == mark => Ok(()),
            Some(other) => bail!("line {}: expected '{mark}' after {after}", other.line),
            None => bail!("line {line}: file ends after {after}"),
        }
    }

    /// Read the head of the next statement, or None at a closing brace or the end of the text.
    pub(crate) fn head(&mut self) -> Result<Option<Head<'a>>> {
        let (name, line) = match self.peek()? {
            None | Some(Lexeme { token: Token::Mark('}'), .. }) => return Ok(None),
            Some(Lexeme { token: Token::Word(word), line }) => (word, line),
            Some(Lexeme { token, line }) => bail!("line {line}: unexpected {token:?}"),
        };
        self.next()?;

        match self.next()? {
            Some(Lexeme { token: Token::Mark(':'), .. }) => {
                // Take the value up to ';', a brace or the end of the line, which Liberty also allows
                let mut words = Vec::new();
                let mut last_line = line;
                while let Some(lexeme) = self.peek()? {
                    match lexeme.token {
                        Token::Mark(';') => {
                            self.next()?;
                            break;
                        }
                        Token::Mark('}') => break,
                        _ if lexeme.line > last_line && !words.is_empty() => break,
                        token => {
                            words.push(token.text());
                            last_line = lexeme.line;
                            self.next()?;
                        }
                    }
                }
                Ok(Some(Head { name, line, form: Form::Simple(words.join(" ")) }))
            }
            Some(Lexeme { token: Token::Mark('('), .. }) => {
                let mut arguments = Vec::new();
                loop {
                    match self.next()? {
                        Some(Lexeme { token: Token::Mark(')'), .. }) => break,
                        Some(Lexeme { token: Token::Mark(','), .. }) => {}
                        Some(Lexeme { token: Token::Word(s) | Token::Text(s), .. }) => {
                            arguments.push(s)
                        }
                        Some(other) => {
                            bail!("line {}: unexpected {:?} in {name} (", other.line, other.token)
                        }
                        None => bail!("line {line}: {name} ( never closes"),
                    }
                }
                match self.peek()? {
                    Some(Lexeme { token: Token::Mark('{'), .. }) => {
                        self.next()?;
                        Ok(Some(Head { name, line, form: Form::Group(arguments) }))
                    }
                    Some(Lexeme { token: Token::Mark(';'), .. }) => {
                        self.next()?;
                        Ok(Some(Head { name, line, form: Form::Complex(arguments) }))
                    }
                    _ => Ok(Some(Head { name, line, form: Form::Complex(arguments) })),
                }
            }
            Some(other) => bail!("line {}: expected ':' or '(' after {name}", other.line),
            None => bail!("line {line}: file ends after {name}"),
        }
    }

    /// Read statements up to the closing brace of the current group and consume it.
    pub(crate) fn body(&mut self, group: &str, line: usize) -> Result<Vec<Statement<'a>>> {
        let mut statements = Vec::new();
        while let Some(head) = self.head()? {
            let body = match head.form {
                Form::Group(_) => self.body(head.name, head.line)?,
                _ => Vec::new(),
            };
            statements.push(Statement { head, body });
        }
        self.expect('}', &format!("group {group} from line {line}"), line)?;
        Ok(statements)
    }

    /// Pass over the rest of the current group without keeping it.
    pub(crate) fn skip_body(&mut self, line: usize) -> Result<()> {
        let mut depth = 1usize;
        while depth > 0 {
            match self.next()? {
                Some(Lexeme { token: Token::Mark('{'), .. }) => depth += 1,
                Some(Lexeme { token: Token::Mark('}'), .. }) => depth -= 1,
                Some(_) => {}
                None => bail!("line {line}: group never closes"),
            }
        }
        Ok(())
    }

    pub(crate) fn open_library(&mut self) -> Result<()> {
        match self.head()? {
            Some(Head { name: "library", form: Form::Group(_), .. }) => Ok(()),
            Some(head) => {
                bail!("line {}: expected library ( ... ) {{ but found {}", head.line, head.name)
            }
            None => bail!("no library group"),
        }
    }
}

pub fn read_liberty_header(path: &Path) -> Result<LibertyHeader> {
    let file = std::fs::File::open(path)
        .with_context(|| format!("{}: cannot read the Liberty file", path.display()))?;

    // Read up to the first cell group only; the kit files hold megabytes of tables
    let mut text = String::new();
    for line in BufReader::new(file).lines() {
        let line =
            line.with_context(|| format!("{}: cannot read the Liberty file", path.display()))?;
        if starts_cell_group(&line) {
            break;
        }
        text.push_str(&line);
        text.push('\n');
    }

    parse_liberty_header(&text, path)
}

fn starts_cell_group(line: &str) -> bool {
    line.trim_start().strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('('))
}

fn parse_liberty_header(text: &str, path: &Path) -> Result<LibertyHeader> {
    let file = path.display();
    let mut parser = Parser::new(text);
    parser.open_library().map_err(|e| anyhow!("{file}: {e}"))?;

    // Collect the library attributes
    let mut vdd = None;
    let mut temperature = None;
    let mut time_unit = None;
    let mut current_unit = None;
    loop {
        let head = match parser.head().map_err(|e| anyhow!("{file}: {e}"))? {
            Some(head) => head,
            None => break,
        };
        let line = head.line;
        match (head.name, head.form) {
            ("voltage_map", Form::Complex(arguments)) if arguments.first() == Some(&"VDD") => {
                let value = arguments
                    .get(1)
                    .and_then(|v| v.parse::<f64>().ok())
                    .filter(|_| arguments.len() == 2);
                let value = value.with_context(|| {
                    format!("{file}:{line}: voltage_map ({}) has no number", arguments.join(", "))
                })?;
                let statement = format!("voltage_map ({})", arguments.join(", "));
                let setting = Setting { line, statement, value };
                settle(&file, &mut vdd, setting, f64::eq)?;
            }
            ("nom_temperature", Form::Simple(value)) => {
                let number = value.parse::<f64>().map_err(|_| {
                    anyhow!("{file}:{line}: nom_temperature : {value} has no number")
                })?;
                let statement = format!("nom_temperature : {value}");
                let setting = Setting { line, statement, value: number };
                settle(&file, &mut temperature, setting, f64::eq)?;
            }
            ("time_unit", Form::Simple(value)) => {
                let unit =
                    parse_unit(&value, 's').map_err(|e| anyhow!("{file}:{line}: time_unit {e}"))?;
                let statement = format!("time_unit : \"{value}\"");
                let setting = Setting { line, statement, value: unit };
                settle(&file, &mut time_unit, setting, same_unit)?;
            }
            ("current_unit", Form::Simple(value)) => {
                let unit = parse_unit(&value, 'A')
                    .map_err(|e| anyhow!("{file}:{line}: current_unit {e}"))?;
                let statement = format!("current_unit : \"{value}\"");
                let setting = Setting { line, statement, value: unit };
                settle(&file, &mut current_unit, setting, same_unit)?;
            }
            (_, Form::Group(_)) => parser.skip_body(line).map_err(|e| anyhow!("{file}: {e}"))?,
            _ => {}
        }
    }

    let missing = |what: &str| anyhow!("{file}: the library header has no {what}");
    Ok(LibertyHeader {
        path: path.to_path_buf(),
        vdd: vdd.ok_or_else(|| missing("voltage_map (VDD, ...)"))?.value,
        temperature: temperature.ok_or_else(|| missing("nom_temperature"))?.value,
        time_unit: time_unit.ok_or_else(|| missing("time_unit"))?.value,
        current_unit: current_unit.ok_or_else(|| missing("current_unit"))?.value,
    })
}

// Library attribute settings
struct Setting<T> {
    line: usize,
    statement: String,
    value: T,
}

/// Keep the first setting of a library attribute and refuse a later one with another value.
fn settle<T>(
    file: &impl std::fmt::Display,
    slot: &mut Option<Setting<T>>,
    setting: Setting<T>,
    same: impl Fn(&T, &T) -> bool,
) -> Result<()> {
    match slot {
        Some(first) if !same(&first.value, &setting.value) => bail!(
            "{file}:{}: {} differs from {} on line {}",
            setting.line,
            setting.statement,
            first.statement,
            first.line
        ),
        Some(_) => Ok(()),
        None => {
            *slot = Some(setting);
            Ok(())
        }
    }
}

/// Compare units by their scaled value, within a relative 1e-9.
///
/// An exact match would refuse "100uA" against "0.1mA", because the prefix product rounds
/// differently in the last bit.
fn same_unit(a: &Unit, b: &Unit) -> bool {
    (a.value - b.value).abs() <= 1e-9 * a.value.abs().max(b.value.abs())
}

/// Parse a Liberty unit such as "1ps" or "100uA" whose last letter is `symbol`.
pub(crate) fn parse_unit(text: &str, symbol: char) -> Result<Unit> {
    let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
    let (number, suffix) = text.split_at(split);
    let scale: f64 =
        number.parse().map_err(|_| anyhow!("\"{text}\" does not start with a number"))?;
    let prefix = suffix
        .strip_suffix(symbol)
        .ok_or_else(|| anyhow!("\"{text}\" does not end in {symbol}"))?;
    let factor = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        other => bail!("\"{text}\" has unknown prefix {other}"),
    };
    Ok(Unit { text: text.to_string(), value: scale * factor })
}

pub fn read_pin_roles(path: &Path, cell: &str) -> Result<PinRoles> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the Liberty file", path.display()))?;
    let file = path.display();

    // Find the cell group and skip every other
    let mut parser = Parser::new(&text);
    parser.open_library().map_err(|e| anyhow!("{file}: {e}"))?;
    let group = loop {
        let head = match parser.head().map_err(|e| anyhow!("{file}: {e}"))? {
            Some(head) => head,
            None => bail!("{file}: no cell {cell}"),
        };
        match &head.form {
            Form::Group(arguments) if head.name == "cell" && arguments.first() == Some(&cell) => {
                let body = parser.body(head.name, head.line).map_err(|e| anyhow!("{file}: {e}"))?;
                break Statement { head, body };
            }
            Form::Group(_) => parser.skip_body(head.line).map_err(|e| anyhow!("{file}: {e}"))?,
            _ => {}
        }
    };

    pin_roles(&group, cell).map_err(|e| anyhow!("{file}:{}: cell {cell} {e}", group.head.line))
}

struct Pin<'s, 'a> {
    name: &'a str,
    group: &'s Statement<'a>,
}

fn pin_roles(cell_group: &Statement, cell: &str) -> Result<PinRoles> {
    let pins: Vec<Pin> = cell_group
        .groups("pin")
        .flat_map(|group| match &group.head.form {
            Form::Group(names) => names.iter().map(|&name| Pin { name, group }).collect(),
            _ => Vec::new(),
        })
        .collect();
    let direction = |pin: &Pin, wanted: &str| pin.group.simple("direction") == Some(wanted);
    let flagged = |flag: &str| -> Vec<&str> {
        pins.iter().filter(|pin| pin.group.flag(flag)).map(|pin| pin.name).collect()
    };
    let single = |names: Vec<&str>, role: &str| -> Result<String> {
        match names.as_slice() {
            [name] => Ok(name.to_string()),
            [] => bail!("has no {role} pin"),
            _ => bail!("has several {role} pins ({})", names.join(", ")),
        }
    };

    // Clock gates name every role with a pin attribute
    if cell_group.simple("clock_gating_integrated_cell").is_some() {
        let scan_enable = flagged("clock_gate_test_pin");
        return Ok(PinRoles {
            cell: cell.to_string(),
            kind: CellKind::ClockGate,
            clock: single(flagged("clock_gate_clock_pin"), "clock")?,
            data: single(flagged("clock_gate_enable_pin"), "data")?,
            output: single(flagged("clock_gate_out_pin"), "output")?,
            scan_enable: if scan_enable.is_empty() {
                None
            } else {
                Some(single(scan_enable, "scan enable")?)
            },
            scan_in: None,
            preset_clear: Vec::new(),
        });
    }

    // Take the state function from the ff or latch group
    let (kind, function, state) = if let Some(ff) = cell_group.groups("ff").next() {
        let next_state =
            ff.simple("next_state").ok_or_else(|| anyhow!("has an ff group with no next_state"))?;
        (CellKind::Flop, next_state, ff)
    } else if let Some(latch) = cell_group.groups("latch").next() {
        let data_in =
            latch.simple("data_in").ok_or_else(|| anyhow!("has a latch group with no data_in"))?;
        (CellKind::Latch, data_in, latch)
    } else {
        bail!("has no ff or latch group and is no clock gate");
    };

    let clock = single(flagged("clock"), "clock")?;
    let named = signal_names(function);
    let named_input = |name: &str| {
        named.contains(&name) && pins.iter().any(|pin| pin.name == name && direction(pin, "input"))
    };
    let scan_enable = named_input("SE").then(|| "SE".to_string());
    let scan_in = named_input("SI").then(|| "SI".to_string());
    let data = named
        .iter()
        .copied()
        .filter(|name| *name != "SE" && *name != "SI" && *name != clock && named_input(name))
        .collect();
    let outputs = pins.iter().filter(|pin| direction(pin, "output")).map(|pin| pin.name).collect();

    // Hold preset and clear at the level that keeps each inactive
    let mut preset_clear = Vec::new();
    for attribute in ["preset", "clear"] {
        if let Some(function) = state.simple(attribute) {
            let (pin, active) = single_pin(function)
                .ok_or_else(|| anyhow!("has a {attribute} function \"{function}\" that is not one pin or its inverse"))?;
            if !pins.iter().any(|p| p.name == pin && direction(p, "input")) {
                bail!("has a {attribute} function \"{function}\" whose pin {pin} is no input pin");
            }
            preset_clear.push((pin.to_string(), !active));
        }
    }

    Ok(PinRoles {
        cell: cell.to_string(),
        kind,
        data: single(data, "data")?,
        output: single(outputs, "output")?,
        clock,
        scan_enable,
        scan_in,
        preset_clear,
    })
}

/// Read a function that is one pin or its inverse: the pin and the level at which it is true.
fn single_pin(function: &str) -> Option<(&str, bool)> {
    let mut text = function.trim();
    while let Some(inner) = text.strip_prefix('(').and_then(|t| t.strip_suffix(')')) {
        text = inner.trim();
    }
    let (name, level) = if let Some(name) = text.strip_prefix('!') {
        (name.trim(), false)
    } else if let Some(name) = text.strip_suffix('\'') {
        (name.trim(), false)
    } else {
        (text, true)
    };
    let is_name = name.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    is_name.then_some((name, level))
}

/// List the signal names of a Liberty function, in order and without repeats.
fn signal_names(function: &str) -> Vec<&str> {
    let mut names = Vec::new();
    for word in function.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')) {
        let is_name = word.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
        if is_name && !names.contains(&word) {
            names.push(word);
        }
    }
    names
}

pub fn read_spice_header(path: &Path) -> Result<SpiceHeader> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the corner header", path.display()))?;
    let file = path.display();

    // Keep each setting with the line that gave it
    let mut card: Option<(usize, PathBuf)> = None;
    let mut temperature: Option<(usize, f64)> = None;
    let mut vdd: Option<(usize, f64)> = None;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        let (directive, rest) = trimmed.split_once(char::is_whitespace).unwrap_or((trimmed, ""));
        let rest = rest.trim();
        match directive.to_ascii_lowercase().as_str() {
            ".include" | ".inc" => {
                let include = rest.trim_matches(|c| c == '"' || c == '\'');
                if include.is_empty() {
                    bail!("{file}:{line}: .include has no path");
                }
                once(&file, line, ".include", &card)?;
                card = Some((line, PathBuf::from(include)));
            }
            ".temp" => {
                let number = rest
                    .parse::<f64>()
                    .map_err(|_| anyhow!("{file}:{line}: .temp {rest} has no number"))?;
                once(&file, line, ".temp", &temperature)?;
                temperature = Some((line, number));
            }
            ".param" => {
                // Join "vdd = 0.7" into "vdd=0.7" before splitting the assignments
                let joined = rest.split('=').map(str::trim).collect::<Vec<_>>().join("=");
                for assignment in joined.split_whitespace() {
                    let (name, value) = assignment.split_once('=').unwrap_or((assignment, ""));
                    if !name.eq_ignore_ascii_case("vdd") {
                        continue;
                    }
                    let number = value
                        .parse::<f64>()
                        .map_err(|_| anyhow!("{file}:{line}: .param vdd={value} has no number"))?;
                    once(&file, line, ".param vdd", &vdd)?;
                    vdd = Some((line, number));
                }
            }
            _ => {}
        }
    }

    Ok(SpiceHeader {
        path: path.to_path_buf(),
        card: card.with_context(|| format!("{file}: no .include line"))?.1,
        temperature: temperature.with_context(|| format!("{file}: no .temp line"))?.1,
        vdd: vdd.with_context(|| format!("{file}: no .param vdd="))?.1,
    })
}

fn once<T>(
    file: &impl std::fmt::Display,
    line: usize,
    what: &str,
    earlier: &Option<(usize, T)>,
) -> Result<()> {
    match earlier {
        Some((first, _)) => bail!("{file}:{line}: second {what}, the first is on line {first}"),
        None => Ok(()),
    }
}

/// The kit corners tt, ff and ss of one flavour: the card, which every flavour shares, and the flavour's Liberty.
pub fn kit_corners(pdk_root: &Path, flow_home: &Path, flavour: Flavour) -> Vec<KitCorner> {
    ["TT", "FF", "SS"]
        .iter()
        .map(|corner| KitCorner {
            name: corner.to_ascii_lowercase(),
            card: pdk_root.join(format!("asap7/models/ngspice/7nm_{corner}.pm")),
            liberty: flavour.liberty(flow_home, corner),
        })
        .collect()
}

/// Take the header of a kit corner that every flavour's header agrees with: the first one read.
pub fn agreed_header(corner: &str, headers: Vec<LibertyHeader>) -> Result<LibertyHeader> {
    let mut headers = headers.into_iter();
    let first = headers.next().with_context(|| format!("kit corner {corner}: no flavour's header to read"))?;
    for other in headers {
        same_corner(corner, &first, &other)?;
    }
    Ok(first)
}

/// Check that two flavours' headers of one kit corner give the same supply, temperature and units.
pub fn same_corner(corner: &str, first: &LibertyHeader, other: &LibertyHeader) -> Result<()> {
    let mut differ = Vec::new();
    if first.vdd != other.vdd {
        differ.push(format!("nom_voltage {} against {}", first.vdd, other.vdd));
    }
    if first.temperature != other.temperature {
        differ.push(format!("nom_temperature {} against {}", first.temperature, other.temperature));
    }
    if !same_unit(&first.time_unit, &other.time_unit) {
        differ.push(format!("time_unit {} against {}", first.time_unit.text, other.time_unit.text));
    }
    if !same_unit(&first.current_unit, &other.current_unit) {
        differ.push(format!("current_unit {} against {}", first.current_unit.text, other.current_unit.text));
    }
    if !differ.is_empty() {
        bail!(
            "kit corner {corner}: {} and {} differ in {}; a corner must be the same in every flavour",
            first.path.display(),
            other.path.display(),
            differ.join(", ")
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flow_home() -> PathBuf {
        let home =
            std::env::var_os("FLOW_HOME").expect("FLOW_HOME must name the OpenROAD flow directory");
        PathBuf::from(home)
    }

    fn kit_liberty(corner: &str) -> PathBuf {
        let corners = kit_corners(Path::new("/pdk"), &flow_home(), Flavour::R);
        corners.into_iter().find(|c| c.name == corner).unwrap().liberty
    }

    fn unit(text: &str, symbol: char) -> Unit {
        parse_unit(text, symbol).unwrap()
    }

    fn header(current: &str, time: &str) -> LibertyHeader {
        LibertyHeader {
            path: PathBuf::from("units.lib"),
            vdd: 0.7,
            temperature: 25.0,
            time_unit: unit(time, 's'),
            current_unit: unit(current, 'A'),
        }
    }

    /// Find the 1-based line of the first occurrence of a snippet.
    fn line_of(text: &str, snippet: &str) -> usize {
        text[..text.find(snippet).unwrap()].matches('\n').count() + 1
    }

    #[test]
    fn units_scale_to_seconds_and_amperes() {
        assert_eq!(unit("1ps", 's').value, 1e-12);
        assert_eq!(unit("1mA", 'A').value, 1e-3);
        assert_eq!(unit("1ns", 's').value, 1e-9);
        assert_eq!(unit("1uA", 'A').value, 1e-6);
        assert!((unit("100ps", 's').value - 1e-10).abs() < 1e-22);
        assert!(parse_unit("1xA", 'A').is_err());
        assert!(parse_unit("ps", 's').is_err());
        assert!(parse_unit("1pA", 's').is_err());
    }

    #[test]
    fn charge_units_are_named() {
        let charge = header("1mA", "1ps").charge_unit().unwrap();
        assert_eq!(charge, ChargeUnit { name: "fC".to_string(), coulombs: 1e-15 });
        let charge = header("1uA", "1ns").charge_unit().unwrap();
        assert_eq!(charge, ChargeUnit { name: "fC".to_string(), coulombs: 1e-15 });
        let charge = header("1mA", "1ns").charge_unit().unwrap();
        assert_eq!(charge, ChargeUnit { name: "pC".to_string(), coulombs: 1e-12 });
        let charge = header("1uA", "1ps").charge_unit().unwrap();
        assert_eq!(charge.name, "aC");
        let err = header("10uA", "1ps").charge_unit().unwrap_err().to_string();
        assert!(err.starts_with("units.lib: current unit 10uA times time unit 1ps"), "{err}");
    }

    #[test]
    fn kit_headers_match_the_corners() {
        for (corner, vdd, temperature) in
            [("tt", 0.7, 25.0), ("ff", 0.77, 0.0), ("ss", 0.63, 100.0)]
        {
            let path = kit_liberty(corner);
            eprintln!("reading the header of {}", path.display());
            let header = read_liberty_header(&path).unwrap();
            assert_eq!(header.vdd, vdd, "{corner}");
            assert_eq!(header.temperature, temperature, "{corner}");
            assert_eq!(header.time_unit, Unit { text: "1ps".to_string(), value: 1e-12 });
            assert_eq!(header.current_unit, Unit { text: "1mA".to_string(), value: 1e-3 });
            assert_eq!(header.charge_unit().unwrap().name, "fC");
        }
    }

    #[test]
    fn every_flavour_gives_each_kit_corner_the_same_header() {
        for flavour in crate::flavour::ALL {
            for (r, other) in kit_corners(Path::new("/pdk"), &flow_home(), Flavour::R)
                .iter()
                .zip(kit_corners(Path::new("/pdk"), &flow_home(), flavour))
            {
                eprintln!("comparing {} with {}", r.liberty.display(), other.liberty.display());
                let (first, second) = (read_liberty_header(&r.liberty).unwrap(), read_liberty_header(&other.liberty).unwrap());
                same_corner(&r.name, &first, &second).unwrap();
            }
        }
    }

    #[test]
    fn the_agreed_header_is_the_first_and_a_later_one_that_differs_stops_it() {
        let named = |path: &str, vdd: f64| LibertyHeader { path: PathBuf::from(path), vdd, ..header("1mA", "1ps") };
        let agreed = agreed_header("tt", vec![named("/nokit/R.lib", 0.7), named("/nokit/L.lib", 0.7), named("/nokit/SL.lib", 0.7)]).unwrap();
        assert_eq!(agreed.path, PathBuf::from("/nokit/R.lib"));

        // The third differs from the first; the message names the first file, then the third
        let third = agreed_header("tt", vec![named("/nokit/R.lib", 0.7), named("/nokit/L.lib", 0.7), named("/nokit/SL.lib", 0.63)]);
        let message = third.unwrap_err().to_string();
        assert!(message.contains("kit corner tt: /nokit/R.lib and /nokit/SL.lib differ in nom_voltage 0.7 against 0.63"), "{message}");
        assert!(agreed_header("tt", Vec::new()).unwrap_err().to_string().contains("no flavour's header"));
    }

    #[test]
    fn a_header_that_differs_between_flavours_names_both_files() {
        let first = LibertyHeader { path: PathBuf::from("/nokit/SEQ_RVT_TT.lib"), ..header("1mA", "1ps") };
        let mut other = LibertyHeader { path: PathBuf::from("/nokit/SEQ_LVT_TT.lib"), ..header("1mA", "1ps") };
        same_corner("tt", &first, &other).unwrap();
        other.vdd += 0.001;
        let message = same_corner("tt", &first, &other).unwrap_err().to_string();
        assert!(message.contains("/nokit/SEQ_RVT_TT.lib") && message.contains("/nokit/SEQ_LVT_TT.lib"), "{message}");
        assert!(message.contains("nom_voltage 0.7 against 0.701"), "{message}");
        let message = same_corner("tt", &other, &first).unwrap_err().to_string();
        assert!(message.contains("nom_voltage 0.701 against 0.7"), "{message}");
        let hot = LibertyHeader { temperature: 26.0, ..first.clone() };
        assert!(same_corner("tt", &first, &hot).unwrap_err().to_string().contains("nom_temperature 25 against 26"));
        assert!(same_corner("tt", &hot, &first).unwrap_err().to_string().contains("nom_temperature 26 against 25"));
        let slow = LibertyHeader { time_unit: unit("1ns", 's'), ..first.clone() };
        assert!(same_corner("tt", &first, &slow).unwrap_err().to_string().contains("time_unit 1ps against 1ns"));
        assert!(same_corner("tt", &slow, &first).unwrap_err().to_string().contains("time_unit 1ns against 1ps"));
        let small = LibertyHeader { current_unit: unit("1uA", 'A'), ..first.clone() };
        assert!(same_corner("tt", &first, &small).unwrap_err().to_string().contains("current_unit 1mA against 1uA"));
        assert!(same_corner("tt", &small, &first).unwrap_err().to_string().contains("current_unit 1uA against 1mA"));
    }

    #[test]
    fn garbled_headers_name_the_line() {
        let original = std::fs::read_to_string(kit_liberty("tt")).unwrap();
        let dir = tempfile::tempdir().unwrap();
        let cases = [
            (
                "bad_vdd.lib",
                "voltage_map (VDD, 0.7);",
                "voltage_map (VDD, abc);",
                "voltage_map (VDD, abc) has no number",
            ),
            (
                "bad_current.lib",
                "current_unit : \"1mA\";",
                "current_unit : \"1xA\";",
                "current_unit \"1xA\" has unknown prefix x",
            ),
            (
                "bad_temperature.lib",
                "nom_temperature : 25;",
                "nom_temperature : hot;",
                "nom_temperature : hot has no number",
            ),
        ];
        for (name, good, bad, words) in cases {
            let path = dir.path().join(name);
            eprintln!("writing {} with {bad}", path.display());
            std::fs::write(&path, original.replacen(good, bad, 1)).unwrap();
            let err = read_liberty_header(&path).unwrap_err().to_string();
            let place = format!("{}:{}: ", path.display(), line_of(&original, good));
            assert!(err.starts_with(&place) && err.contains(words), "{err}");
        }

        // Drop time_unit, which leaves no line to name
        let path = dir.path().join("no_time_unit.lib");
        eprintln!("writing {} without time_unit", path.display());
        std::fs::write(&path, original.replacen("time_unit : \"1ps\";", "", 1)).unwrap();
        let err = read_liberty_header(&path).unwrap_err().to_string();
        assert_eq!(err, format!("{}: the library header has no time_unit", path.display()));
    }

    #[test]
    fn a_value_of_two_words_on_one_line_is_read_whole() {
        let text = "library (small) {\n  a : b c ;\n  d : e\n  f : g h\n  i : j;\n}\n";
        let mut parser = Parser::new(text);
        parser.open_library().unwrap();
        let mut read = Vec::new();
        while let Some(head) = parser.head().unwrap() {
            match head.form {
                Form::Simple(value) => read.push((head.name, head.line, value)),
                _ => panic!("line {}: {} is no simple attribute", head.line, head.name),
            }
        }
        eprintln!("read {read:?}");
        let want = [("a", 2, "b c"), ("d", 3, "e"), ("f", 4, "g h"), ("i", 5, "j")];
        assert_eq!(read.iter().map(|(n, l, v)| (*n, *l, v.as_str())).collect::<Vec<_>>(), want);
    }

    #[test]
    fn a_liberty_that_ends_in_a_bare_word_names_the_line() {
        let text = "library (small) {\n  time_unit : \"1ps\";\n  dangling";
        let err = parse_liberty_header(text, Path::new("cut.lib")).unwrap_err().to_string();
        eprintln!("header: {err}");
        assert_eq!(err, "cut.lib: line 3: file ends after dangling");

        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("cut.lib");
        let cut = format!("{}  cell", SMALL_LIBRARY.trim_end().strip_suffix('}').unwrap());
        std::fs::write(&path, &cut).unwrap();
        let err = read_pin_roles(&path, "ABSENT").unwrap_err().to_string();
        eprintln!("pin roles: {err}");
        assert_eq!(err, format!("{}: line {}: file ends after cell", path.display(), cut.lines().count()));
    }

    fn liberty_case(name: &str) -> PathBuf {
        Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/liberty")).join(name)
    }

    #[test]
    fn repeated_attributes_that_differ_name_both_lines() {
        let cases = [
            (
                "nom_temperature_twice_differs.lib",
                "nom_temperature",
                "nom_temperature : 25;",
                "nom_temperature : 30;",
            ),
            (
                "voltage_map_twice_differs.lib",
                "voltage_map",
                "voltage_map (VDD, 0.7);",
                "voltage_map (VDD, 0.77);",
            ),
            (
                "time_unit_twice_differs.lib",
                "time_unit",
                "time_unit : \"1ps\";",
                "time_unit : \"1ns\";",
            ),
        ];
        for (name, attribute, first, second) in cases {
            let path = liberty_case(name);
            eprintln!("reading {} with {attribute} given twice", path.display());
            let text = std::fs::read_to_string(&path).unwrap();
            let (first, second) = (line_of(&text, first), line_of(&text, second));
            let err = read_liberty_header(&path).unwrap_err().to_string();
            eprintln!("{name}: {err}");
            assert!(err.starts_with(&format!("{}:{second}: ", path.display())), "{err}");
            assert!(err.contains(attribute) && err.contains(&format!("line {first}")), "{err}");
        }
    }

    #[test]
    fn repeated_attribute_with_the_same_value_parses() {
        let path = liberty_case("nom_temperature_twice_same.lib");
        eprintln!("reading {} with nom_temperature given twice alike", path.display());
        let header = read_liberty_header(&path).unwrap();
        assert_eq!(header.temperature, 25.0);
        assert_eq!(header.vdd, 0.7);
        assert_eq!(header.time_unit, unit("1ps", 's'));
        assert_eq!(header.current_unit, unit("1mA", 'A'));

        eprintln!("comparing units written with different prefixes");
        assert!(same_unit(&unit("100uA", 'A'), &unit("0.1mA", 'A')));
        assert!(!same_unit(&unit("1ps", 's'), &unit("1ns", 's')));
    }

    #[test]
    fn missing_liberty_is_named() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("absent.lib");
        let err = read_liberty_header(&path).unwrap_err().to_string();
        assert!(err.contains(&path.display().to_string()), "{err}");
        let err = read_pin_roles(&path, "DHLx1_ASAP7_75t_R").unwrap_err().to_string();
        assert!(err.contains(&path.display().to_string()), "{err}");
    }

    fn roles(cell: &str, kind: CellKind, pins: [&str; 3], scan: [Option<&str>; 2]) -> PinRoles {
        PinRoles {
            cell: cell.to_string(),
            kind,
            clock: pins[0].to_string(),
            data: pins[1].to_string(),
            output: pins[2].to_string(),
            scan_enable: scan[0].map(str::to_string),
            scan_in: scan[1].map(str::to_string),
            preset_clear: Vec::new(),
        }
    }

    #[test]
    fn kit_cells_have_expected_roles() {
        use CellKind::*;
        let expected = [
            roles("DFFHQNx1_ASAP7_75t_R", Flop, ["CLK", "D", "QN"], [None, None]),
            roles("DFFLQx4_ASAP7_75t_R", Flop, ["CLK", "D", "Q"], [None, None]),
            roles("SDFHx1_ASAP7_75t_R", Flop, ["CLK", "D", "QN"], [Some("SE"), Some("SI")]),
            roles("DHLx1_ASAP7_75t_R", Latch, ["CLK", "D", "Q"], [None, None]),
            roles("DLLx2_ASAP7_75t_R", Latch, ["CLK", "D", "Q"], [None, None]),
            roles("ICGx3_ASAP7_75t_R", ClockGate, ["CLK", "ENA", "GCLK"], [Some("SE"), None]),
            roles("ICGx2p67DC_ASAP7_75t_R", ClockGate, ["CLK", "ENA", "GCLK"], [Some("SE"), None]),
            PinRoles {
                preset_clear: vec![("RESETN".into(), true), ("SETN".into(), true)],
                ..roles("DFFASRHQNx1_ASAP7_75t_R", Flop, ["CLK", "D", "QN"], [None, None])
            },
        ];
        for corner in ["tt", "ff", "ss"] {
            let path = kit_liberty(corner);
            for want in &expected {
                eprintln!("reading {} from {}", want.cell, path.display());
                assert_eq!(&read_pin_roles(&path, &want.cell).unwrap(), want, "{corner}");
            }
        }
    }

    const SMALL_LIBRARY: &str = "library (small) {
  time_unit : \"1ps\";
  cell (GOOD) {
    pin (Q) { direction : output; }
    pin (CLK) { clock : true; direction : input; }
    pin (D) { direction : input; }
    ff (IQ, IQN) { clocked_on : \"CLK\"; next_state : \"D\"; }
  }
  cell (NOCLOCK) {
    pin (Q) { direction : output; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    ff (IQ, IQN) { clocked_on : \"CLK\"; next_state : \"D\"; }
  }
  cell (NODATA) {
    pin (Q) { direction : output; }
    pin (CLK) { clock : true; direction : input; }
    latch (IQ, IQN) { enable : \"CLK\"; data_in : \"1\"; }
  }
  cell (SETRESET) {
    pin (QN) { direction : output; }
    pin (CLK) { clock : true; direction : input; }
    pin (D) { direction : input; }
    pin (R) { direction : input; }
    pin (S) { direction : input; }
    ff (IQN, IQNN) { clocked_on : \"CLK\"; next_state : \"!D\"; preset : \"(R')\"; clear : \"S\"; }
  }
  cell (TWOPINRESET) {
    pin (QN) { direction : output; }
    pin (CLK) { clock : true; direction : input; }
    pin (D) { direction : input; }
    pin (R) { direction : input; }
    pin (S) { direction : input; }
    ff (IQN, IQNN) { clocked_on : \"CLK\"; next_state : \"!D\"; clear : \"!R & !S\"; }
  }
  cell (NORESETPIN) {
    pin (QN) { direction : output; }
    pin (CLK) { clock : true; direction : input; }
    pin (D) { direction : input; }
    ff (IQN, IQNN) { clocked_on : \"CLK\"; next_state : \"!D\"; clear : \"!R\"; }
  }
}
";

    #[test]
    fn broken_cells_name_file_cell_and_line() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("small.lib");
        eprintln!("writing {}", path.display());
        std::fs::write(&path, SMALL_LIBRARY).unwrap();
        let file = path.display();

        assert_eq!(read_pin_roles(&path, "GOOD").unwrap().data, "D");
        assert!(read_pin_roles(&path, "GOOD").unwrap().preset_clear.is_empty());
        eprintln!("SETRESET: preset active low, clear active high");
        let both = read_pin_roles(&path, "SETRESET").unwrap();
        assert_eq!(both.preset_clear, [("R".to_string(), true), ("S".to_string(), false)]);
        assert_eq!(both.held(), BTreeMap::from([("R".to_string(), true), ("S".to_string(), false)]));
        let cases = [
            ("NOCLOCK", format!("{file}:9: cell NOCLOCK has no clock pin")),
            ("NODATA", format!("{file}:15: cell NODATA has no data pin")),
            ("ABSENT", format!("{file}: no cell ABSENT")),
            (
                "TWOPINRESET",
                format!("{file}:28: cell TWOPINRESET has a clear function \"!R & !S\" that is not one pin or its inverse"),
            ),
            (
                "NORESETPIN",
                format!("{file}:36: cell NORESETPIN has a clear function \"!R\" whose pin R is no input pin"),
            ),
        ];
        for (cell, want) in cases {
            let err = read_pin_roles(&path, cell).unwrap_err().to_string();
            eprintln!("{cell}: {err}");
            assert_eq!(err, want);
        }
    }

    #[test]
    fn pins_take_the_port_that_differs_only_in_case() {
        let netlist = ".SUBCKT SR CLK D QN RESETn SETn Rx rx VDD VSS\nMM1 QN D VSS VSS nmos_rvt w=27n l=20n nfin=1\n.ENDS\n";
        let subckt = crate::netlist::parse_subckt(netlist, "SR").unwrap();
        let liberty = PinRoles {
            preset_clear: vec![("RESETN".into(), true), ("SETN".into(), true)],
            ..roles("SR", CellKind::Flop, ["CLK", "D", "QN"], [None, None])
        };
        let on = liberty.on_ports(&subckt).unwrap();
        assert_eq!(on.preset_clear, [("RESETn".to_string(), true), ("SETn".to_string(), true)]);
        assert_eq!((on.clock.as_str(), on.data.as_str(), on.output.as_str()), ("CLK", "D", "QN"));

        // An exact name wins over a name that differs in case
        let exact = PinRoles { preset_clear: vec![("Rx".into(), true)], ..liberty.clone() };
        assert_eq!(exact.on_ports(&subckt).unwrap().preset_clear, [("Rx".to_string(), true)]);

        // No port, or two that differ only in case, fail with the pin named
        let none = PinRoles { preset_clear: vec![("SET".into(), true)], ..liberty.clone() };
        let err = none.on_ports(&subckt).unwrap_err().to_string();
        eprintln!("no port: {err}");
        assert_eq!(err, "SR: Liberty pin SET is not a port of the netlist");
        let two = PinRoles { preset_clear: vec![("RX".into(), true)], ..liberty };
        let err = two.on_ports(&subckt).unwrap_err().to_string();
        eprintln!("two ports: {err}");
        assert_eq!(err, "SR: Liberty pin RX matches several ports of the netlist (Rx, rx)");
    }

    fn write_header(dir: &Path, name: &str, text: &str) -> PathBuf {
        let path = dir.join(name);
        eprintln!("writing {}", path.display());
        std::fs::write(&path, text).unwrap();
        path
    }

    const SIGNOFF_HEADER: &str = "* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 
.temp 25
.param vdd=0.7
";

    #[test]
    fn signoff_header_parses() {
        let dir = tempfile::tempdir().unwrap();
        let path = write_header(dir.path(), "tt.sp", SIGNOFF_HEADER);
        let header = read_spice_header(&path).unwrap();
        assert_eq!(
            header,
            SpiceHeader {
                path: path.clone(),
                card: PathBuf::from("/opt/pdk/asap7/models/ngspice/7nm_TT.pm"),
                temperature: 25.0,
                vdd: 0.7,
            }
        );
    }

    #[test]
    fn broken_signoff_headers_fail() {
        let dir = tempfile::tempdir().unwrap();
        let cases = [
            (
                "two_temps.sp",
                format!("{SIGNOFF_HEADER}.temp 100\n"),
                ":6: second .temp, the first is on line 4",
            ),
            (
                "no_include.sp",
                SIGNOFF_HEADER.replace(".include", "*.include"),
                ": no .include line",
            ),
            ("no_vdd.sp", SIGNOFF_HEADER.replace("vdd=0.7", "vss=0"), ": no .param vdd="),
            (
                "bad_temp.sp",
                SIGNOFF_HEADER.replace(".temp 25", ".temp hot"),
                ":4: .temp hot has no number",
            ),
            (
                "bad_vdd.sp",
                SIGNOFF_HEADER.replace("vdd=0.7", "vdd=high"),
                ":5: .param vdd=high has no number",
            ),
            (
                "two_vdds.sp",
                format!("{SIGNOFF_HEADER}.param vdd = 0.77\n"),
                ":6: second .param vdd, the first is on line 5",
            ),
        ];
        for (name, text, words) in cases {
            let path = write_header(dir.path(), name, &text);
            let err = read_spice_header(&path).unwrap_err().to_string();
            assert_eq!(err, format!("{}{words}", path.display()));
        }

        let err = read_spice_header(&dir.path().join("absent.sp")).unwrap_err().to_string();
        assert!(err.contains("absent.sp"), "{err}");
    }

    #[test]
    fn corners_follow_the_kit_layout() {
        let corners = kit_corners(Path::new("/opt/pdk"), Path::new("/opt/orfs/flow"), Flavour::R);
        let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt", "ff", "ss"]);
        assert_eq!(corners[1].card, PathBuf::from("/opt/pdk/asap7/models/ngspice/7nm_FF.pm"));
        assert_eq!(
            corners[2].liberty,
            PathBuf::from(
                "/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"
            )
        );
    }
}
