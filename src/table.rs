//! Table and least values

use anyhow::{bail, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// One written entry.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Row {
    pub cell: String,
    pub flavour: String,
    pub view: String,
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub node_level: u8,
    pub clock: u8,
    pub corner: String,
    pub card: String,
    pub vdd: f64,
    pub temp: f64,
    pub extrapolated: bool,
    pub age: String,
    pub dvth_mv: f64,
    pub qcrit: f64,
    pub lo: f64,
    pub hi: f64,
    pub resolution_pct: f64,
    pub polarity: String,
    pub runs: u32,
    pub converged: bool,
    pub card_sha: String,
    pub osdi: String,
    pub osdi_sha: String,
    pub ngspice: String,
    pub options: String,
    pub netlist: String,
    pub netlist_sha: String,
    pub pulse: String,
    pub ageing_sha: String,
    pub bench_sha: String,
    pub deck: String,
}

/// Name a view after the flavour in messages; the plain view, which every table held before the views, goes unnamed.
pub fn shown_view(view: &str) -> String {
    if view == crate::view::DEFAULT.name() {
        String::new()
    } else {
        format!(" {view}")
    }
}

/// Cell, flavour, view, latch, node, held, clock, corner and age: what the diff keys an entry by.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Key {
    pub cell: String,
    pub flavour: String,
    pub view: String,
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
    pub corner: String,
    pub age: String,
}

impl std::fmt::Display for Key {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{} {}{} {} {} held {} clock {} {} {}", self.cell, self.flavour, shown_view(&self.view), self.latch, self.node, self.held, self.clock, self.corner, self.age)
    }
}

impl Key {
    /// Cell, flavour, corner and age of the entry.
    pub fn group(&self) -> Group {
        Group::new(&self.cell, &self.flavour, &self.view, &self.corner, &self.age)
    }

    #[allow(clippy::too_many_arguments)]
    pub fn new(cell: &str, flavour: &str, view: &str, latch: &str, node: &str, held: u8, clock: u8, corner: &str, age: &str) -> Key {
        Key {
            cell: cell.to_string(),
            flavour: flavour.to_string(),
            view: view.to_string(),
            latch: latch.to_string(),
            node: node.to_string(),
            held,
            clock,
            corner: corner.to_string(),
            age: age.to_string(),
        }
    }
}

/// Cell, flavour, view, corner and age: the entries that one least value covers.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Group {
    pub cell: String,
    pub flavour: String,
    pub view: String,
    pub corner: String,
    pub age: String,
}

impl Group {
    pub fn new(cell: &str, flavour: &str, view: &str, corner: &str, age: &str) -> Group {
        Group { cell: cell.to_string(), flavour: flavour.to_string(), view: view.to_string(), corner: corner.to_string(), age: age.to_string() }
    }
}

impl std::fmt::Display for Group {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{} {}{} {} {}", self.cell, self.flavour, shown_view(&self.view), self.corner, self.age)
    }
}

/// Roots that a recorded path is written under, so that a table works under any kit root
pub const ROOTS: [&str; 2] = ["PDK_ROOT", "FLOW_HOME"];

/// Read each root from the environment, leaving out those that are not set.
pub(crate) fn roots() -> Vec<(&'static str, PathBuf)> {
    ROOTS.iter().filter_map(|name| std::env::var_os(name).map(|v| (*name, PathBuf::from(v)))).collect()
}

/// Write a path under one of the roots as `$ROOT/rest`, taking the longest root; keep others as they are.
pub fn contract(path: &str, roots: &[(&str, PathBuf)]) -> String {
    roots
        .iter()
        .filter_map(|(name, root)| Path::new(path).strip_prefix(root).ok().map(|rest| (root.as_os_str().len(), name, rest)))
        .max_by_key(|(length, _, _)| *length)
        .map_or(path.to_string(), |(_, name, rest)| format!("${name}/{}", rest.display()))
}

/// Expand a `$ROOT/rest` path with the root's value here.
pub fn expand(path: &str, roots: &[(&str, PathBuf)]) -> Result<String> {
    let Some(rest) = path.strip_prefix('$') else { return Ok(path.to_string()) };
    let (name, tail) = rest.split_once('/').unwrap_or((rest, ""));
    match roots.iter().find(|(n, _)| *n == name) {
        Some((_, root)) => Ok(root.join(tail).display().to_string()),
        None if ROOTS.contains(&name) => bail!("{path}: {name} is not set"),
        None => bail!("{path}: ${name} is none of {}", ROOTS.map(|r| format!("${r}")).join(", ")),
    }
}

impl Row {
    /// Apply a path rewrite to the card, device model and netlist columns.
    fn with_paths(&self, rewrite: impl Fn(&str) -> Result<String>) -> Result<Row> {
        Ok(Row { card: rewrite(&self.card)?, osdi: rewrite(&self.osdi)?, netlist: rewrite(&self.netlist)?, ..self.clone() })
    }

    pub fn key(&self) -> Key {
        Key::new(&self.cell, &self.flavour, &self.view, &self.latch, &self.node, self.held, self.clock, &self.corner, &self.age)
    }

    /// Cell, flavour, corner and age: the group that one least value covers.
    pub fn group(&self) -> Group {
        Group::new(&self.cell, &self.flavour, &self.view, &self.corner, &self.age)
    }
}

/// Least Qcrit of one cell at one corner and age, with the entry that gave it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Least {
    pub cell: String,
    pub flavour: String,
    pub view: String,
    pub corner: String,
    pub age: String,
    pub qcrit: f64,
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
}

impl Least {
    pub fn group(&self) -> Group {
        Group::new(&self.cell, &self.flavour, &self.view, &self.corner, &self.age)
    }

    /// Key of the entry that gave the least value.
    pub fn entry_key(&self) -> Key {
        Key::new(&self.cell, &self.flavour, &self.view, &self.latch, &self.node, self.held, self.clock, &self.corner, &self.age)
    }
}

/// An entry left out of the table, with what was measured.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Miss {
    pub cell: String,
    pub flavour: String,
    pub view: String,
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
    pub corner: String,
    pub age: String,
    pub kind: String,
    pub measured: String,
}

impl Miss {
    /// An entry left out, by its key, with the kind of miss and what was measured.
    pub fn new(key: &Key, kind: &str, measured: String) -> Miss {
        Miss {
            cell: key.cell.clone(),
            flavour: key.flavour.clone(),
            view: key.view.clone(),
            latch: key.latch.clone(),
            node: key.node.clone(),
            held: key.held,
            clock: key.clock,
            corner: key.corner.clone(),
            age: key.age.clone(),
            kind: kind.to_string(),
            measured,
        }
    }

    pub fn key(&self) -> Key {
        Key::new(&self.cell, &self.flavour, &self.view, &self.latch, &self.node, self.held, self.clock, &self.corner, &self.age)
    }

    /// Cell, flavour, corner and age, whose least value the miss withholds.
    pub fn group(&self) -> Group {
        Group::new(&self.cell, &self.flavour, &self.view, &self.corner, &self.age)
    }
}

/// The supply rule of one entry, as supply.csv holds it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SupplyRow {
    pub cell: String,
    pub flavour: String,
    pub view: String,
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
    pub corner: String,
    pub age: String,
    /// Raised supply, V
    pub vdd: f64,
    /// Nominal bracket
    pub lo: f64,
    pub hi: f64,
    /// Outcome of the one run at `lo` on the raised supply
    pub outcome: String,
    /// Bracket of the search on the raised supply, empty when there was none
    pub raised_lo: f64,
    pub raised_hi: f64,
    pub verdict: String,
}

/// Take the least Qcrit over the entries of each cell, corner and age.
///
/// Cells named in `withheld` for a corner and age get no least value there, because an
/// entry of theirs is missing from the table.
pub fn least(rows: &[Row], withheld: &BTreeSet<Group>) -> Vec<Least> {
    let mut best: BTreeMap<Group, &Row> = BTreeMap::new();
    for row in rows {
        if withheld.contains(&row.group()) {
            continue;
        }
        let key = row.group();
        match best.get(&key) {
            Some(kept) if kept.qcrit <= row.qcrit => {}
            _ => {
                best.insert(key, row);
            }
        }
    }
    best.into_values()
        .map(|r| Least {
            cell: r.cell.clone(),
            flavour: r.flavour.clone(),
            view: r.view.clone(),
            corner: r.corner.clone(),
            age: r.age.clone(),
            qcrit: r.qcrit,
            latch: r.latch.clone(),
            node: r.node.clone(),
            held: r.held,
            clock: r.clock,
        })
        .collect()
}

/// Columns that hold a charge, whose header names the unit
const CHARGE_COLUMNS: [&str; 13] =
    ["qcrit", "lo", "hi", "raised_lo", "raised_hi", "nominal", "mean", "std", "least", "greatest", "least_lo", "least_hi", "held_qcrit"];

/// Rename the charge columns so the header names the unit.
fn header_with_unit(fields: &[&str], unit: &str) -> Vec<String> {
    fields
        .iter()
        .map(|f| if CHARGE_COLUMNS.contains(f) { format!("{f}_{unit}") } else { f.to_string() })
        .collect()
}

fn write_csv<T: Serialize>(path: &Path, fields: &[&str], unit: &str, rows: &[T]) -> Result<()> {
    write_csv_after(path, None, fields, unit, rows)
}

/// Write a CSV file through a temporary name, with an optional `# ` first line.
pub(crate) fn write_csv_after<T: Serialize>(path: &Path, first: Option<&str>, fields: &[&str], unit: &str, rows: &[T]) -> Result<()> {
    let tmp = path.with_extension("csv.tmp");
    {
        let mut file = std::fs::File::create(&tmp).with_context(|| format!("{}: cannot write", tmp.display()))?;
        if let Some(line) = first {
            use std::io::Write;
            writeln!(file, "# {line}")?;
        }
        let mut writer = csv::WriterBuilder::new().has_headers(false).from_writer(file);
        writer.write_record(header_with_unit(fields, unit))?;
        for row in rows {
            writer.serialize(row)?;
        }
        writer.flush()?;
    }
    std::fs::rename(&tmp, path).with_context(|| format!("{}: cannot write", path.display()))?;
    Ok(())
}

pub const ROW_FIELDS: &[&str] = &[
    "cell", "flavour", "view", "latch", "node", "held", "node_level", "clock", "corner", "card", "vdd", "temp", "extrapolated", "age",
    "dvth_mv", "qcrit", "lo", "hi", "resolution_pct", "polarity", "runs", "converged", "card_sha", "osdi",
    "osdi_sha", "ngspice", "options", "netlist", "netlist_sha", "pulse", "ageing_sha", "bench_sha", "deck",
];
pub const LEAST_FIELDS: &[&str] = &["cell", "flavour", "view", "corner", "age", "qcrit", "latch", "node", "held", "clock"];
pub const MISS_FIELDS: &[&str] = &["cell", "flavour", "view", "latch", "node", "held", "clock", "corner", "age", "kind", "measured"];
pub const SUPPLY_FIELDS: &[&str] = &[
    "cell", "flavour", "view", "latch", "node", "held", "clock", "corner", "age", "vdd", "lo", "hi", "outcome", "raised_lo", "raised_hi", "verdict",
];

/// Rows as written, with recorded paths under a root in `$ROOT/` form.
fn contracted(rows: &[Row]) -> Vec<Row> {
    let roots = roots();
    rows.iter().map(|r| r.with_paths(|p| Ok(contract(p, &roots))).expect("contracting never fails")).collect()
}

pub fn write_table(path: &Path, unit: &str, rows: &[Row]) -> Result<()> {
    write_csv(path, ROW_FIELDS, unit, &contracted(rows))
}

pub fn write_least(path: &Path, unit: &str, least: &[Least]) -> Result<()> {
    write_csv(path, LEAST_FIELDS, unit, least)
}

pub fn write_misses(path: &Path, misses: &[Miss]) -> Result<()> {
    write_csv(path, MISS_FIELDS, "", misses)
}

pub fn write_supply(path: &Path, unit: &str, rows: &[SupplyRow]) -> Result<()> {
    write_csv(path, SUPPLY_FIELDS, unit, rows)
}

/// Write a baseline file whose first line says what wrote it.
pub fn write_table_noted(path: &Path, note: &str, unit: &str, rows: &[Row]) -> Result<()> {
    let first = format!("{note}, {} rows", rows.len());
    write_csv_after(path, Some(&first), ROW_FIELDS, unit, &contracted(rows))
}

pub fn write_least_noted(path: &Path, note: &str, unit: &str, least: &[Least]) -> Result<()> {
    let first = format!("{note}, {} rows", least.len());
    write_csv_after(path, Some(&first), LEAST_FIELDS, unit, least)
}

/// Read a written CSV file: `#` lines first, then the header, then one record a line.
///
/// Returns the charge unit named by the header (empty for a file without charges).
pub(crate) fn read_csv<T: DeserializeOwned>(path: &Path, fields: &[&str]) -> Result<(String, Vec<(usize, T)>)> {
    let name = path.display();
    let text = std::fs::read_to_string(path).with_context(|| format!("{name}: cannot read"))?;
    if text.trim().is_empty() {
        bail!("{name}:1: the file is empty");
    }
    if !text.ends_with('\n') {
        bail!("{name}:{}: the last line has no line end; the file looks truncated", text.lines().count());
    }
    let mut reader = csv::ReaderBuilder::new().has_headers(false).comment(Some(b'#')).from_reader(text.as_bytes());
    let mut records = reader.records();

    // Check the header and take the unit from the charge columns
    let header = match records.next() {
        Some(record) => record.with_context(|| format!("{name}: unreadable header"))?,
        None => bail!("{name}: no header line"),
    };
    // Count the header's line here: csv gives the line where the skipped comments began
    let line = text.lines().take_while(|l| l.starts_with('#')).count() + 1;
    // Name a table written before the views, or before the flavours, by the columns it lacks
    let older = [(&["view"][..], "view", "views"), (&["flavour", "view"][..], "flavour", "flavours")];
    for (missing, column, release) in older {
        let kept: Vec<&str> = fields.iter().copied().filter(|f| !missing.contains(f)).collect();
        if kept.len() + missing.len() != fields.len() {
            continue;
        }
        if let Some(old_unit) = header_unit(&header, &kept) {
            if header.iter().eq(header_with_unit(&kept, &old_unit).iter().map(String::as_str)) {
                bail!("{name}:{line}: the table has no {column} column, so it was written before the {release}; write it again with this program");
            }
        }
    }
    let unit = header_unit(&header, fields).with_context(|| format!("{name}:{line}: the header is not {}", fields.join(",")))?;
    let expected = header_with_unit(fields, &unit);
    if header.iter().ne(expected.iter().map(String::as_str)) {
        bail!("{name}:{line}: the header is not {}", expected.join(","));
    }

    let mut rows = Vec::new();
    let noted = noted_rows(&text);
    for record in records {
        let record = record.map_err(|e| {
            let line = e.position().map_or(0, |p| p.line());
            anyhow::anyhow!("{name}:{line}: {e}")
        })?;
        let line = record.position().map_or(0, |p| p.line());
        if record.len() != fields.len() {
            bail!("{name}:{line}: {} fields, the header has {}", record.len(), fields.len());
        }
        let row: T = record.deserialize(None).map_err(|e| anyhow::anyhow!("{name}:{line}: {e}"))?;
        rows.push((line as usize, row));
    }
    if let Some(count) = noted {
        if count != rows.len() {
            bail!("{name}:1: the first line counts {count} rows, the file holds {}", rows.len());
        }
    }
    Ok((unit, rows))
}

/// Read the row count that a noted first line ends with (`..., 126 rows`).
fn noted_rows(text: &str) -> Option<usize> {
    let first = text.lines().next()?.strip_prefix('#')?;
    let words: Vec<&str> = first.split_whitespace().collect();
    match words.as_slice() {
        [.., count, "rows"] => count.parse().ok(),
        _ => None,
    }
}

/// Find the unit in a header whose first charge column reads `NAME_UNIT`.
fn header_unit(header: &csv::StringRecord, fields: &[&str]) -> Option<String> {
    let Some(index) = fields.iter().position(|f| CHARGE_COLUMNS.contains(f)) else {
        return Some(String::new());
    };
    header.get(index)?.strip_prefix(&format!("{}_", fields[index])).map(str::to_string)
}

/// Check that no two rows share a key, naming the line of the second.
pub(crate) fn check_unique<T, K: Ord + std::fmt::Display>(path: &Path, rows: Vec<(usize, T)>, key: impl Fn(&T) -> K) -> Result<Vec<T>> {
    let mut seen = BTreeMap::new();
    for (line, row) in &rows {
        if let Some(first) = seen.insert(key(row), *line) {
            bail!("{}:{line}: repeats {}, first on line {first}", path.display(), key(row));
        }
    }
    Ok(rows.into_iter().map(|(_, row)| row).collect())
}

/// Read a table of entries, which may start with `#` lines.
pub fn read_table(path: &Path) -> Result<(String, Vec<Row>)> {
    let (unit, rows) = read_csv::<Row>(path, ROW_FIELDS)?;
    let roots = roots();
    let rows = rows
        .into_iter()
        .map(|(line, row)| Ok((line, row.with_paths(|p| expand(p, &roots)).with_context(|| format!("{}:{line}", path.display()))?)))
        .collect::<Result<Vec<_>>>()?;
    Ok((unit, check_unique(path, rows, Row::key)?))
}

/// Read a table of least values.
pub fn read_least(path: &Path) -> Result<(String, Vec<Least>)> {
    let (unit, least) = read_csv(path, LEAST_FIELDS)?;
    Ok((unit, check_unique(path, least, Least::group)?))
}

/// A table of entries with the least values that sit beside it, both in one charge unit.
pub struct Written {
    pub unit: String,
    pub rows: Vec<Row>,
    pub least: Vec<Least>,
}

/// Read a table and the `least.csv` in its folder, which must name the same charge unit.
pub fn read_written(table: &Path) -> Result<Written> {
    let least_path = table.with_file_name("least.csv");
    let (unit, rows) = read_table(table)?;
    let (least_unit, least) = read_least(&least_path)?;
    if least_unit != unit {
        bail!("{} is in {least_unit}, {} in {unit}", least_path.display(), table.display());
    }
    Ok(Written { unit, rows, least })
}

pub fn read_misses(path: &Path) -> Result<Vec<Miss>> {
    Ok(read_csv::<Miss>(path, MISS_FIELDS)?.1.into_iter().map(|(_, m)| m).collect())
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub fn row(cell: &str, node: &str, qcrit: f64) -> Row {
        Row {
            cell: cell.into(),
            flavour: "R".into(),
            view: "plain".into(),
            latch: "master".into(),
            node: node.into(),
            held: 0,
            node_level: 0,
            clock: 1,
            corner: "tt".into(),
            card: "7nm_TT.pm".into(),
            vdd: 0.7,
            temp: 25.0,
            extrapolated: false,
            age: "fresh".into(),
            dvth_mv: 0.0,
            qcrit,
            lo: qcrit * 0.996,
            hi: qcrit * 1.004,
            resolution_pct: 0.8,
            polarity: "sink".into(),
            runs: 12,
            converged: true,
            card_sha: "c".into(),
            osdi: "/kit/bsimcmg.osdi".into(),
            osdi_sha: "o".into(),
            ngspice: "ngspice-45".into(),
            options: "reltol=1e-4 abstol=1e-12 method=gear maxstep=1ps".into(),
            netlist: "/kit/cells.cdl".into(),
            netlist_sha: "n".into(),
            pulse: "tau_rise=2ps tau_fall=20ps".into(),
            ageing_sha: "none".into(),
            bench_sha: "b".into(),
            deck: "decks/tt/x.sp".into(),
        }
    }

    #[test]
    fn least_takes_the_smaller_in_both_orders() {
        for rows in [vec![row("A", "MH", 1.2), row("A", "MS", 0.7)], vec![row("A", "MS", 0.7), row("A", "MH", 1.2)]] {
            let l = least(&rows, &BTreeSet::new());
            assert_eq!(l.len(), 1);
            assert_eq!((l[0].qcrit, l[0].node.as_str()), (0.7, "MS"));
        }
    }

    #[test]
    fn of_equal_values_the_first_row_keeps_the_least() {
        for (first, second) in [("MH", "MS"), ("MS", "MH")] {
            let l = least(&[row("A", first, 0.7), row("A", second, 0.7)], &BTreeSet::new());
            assert_eq!(l[0].node, first, "the earlier of two equal entries names the least value");
        }
    }

    #[test]
    fn least_is_kept_per_flavour_in_either_order() {
        let flavoured = |flavour: &str, node: &str, q: f64| Row { flavour: flavour.into(), ..row("A", node, q) };
        let rows = [flavoured("R", "MH", 1.2), flavoured("L", "MH", 0.5), flavoured("R", "MS", 0.9), flavoured("L", "MS", 0.6)];
        for order in [rows.to_vec(), rows.iter().rev().cloned().collect()] {
            let l = least(&order, &BTreeSet::new());
            let got: Vec<(&str, f64)> = l.iter().map(|x| (x.flavour.as_str(), x.qcrit)).collect();
            assert_eq!(got, [("L", 0.5), ("R", 0.9)], "each flavour keeps its own least");
        }

        // A miss withholds the least of its own flavour only
        let l = least(&rows, &BTreeSet::from([Group::new("A", "L", "plain", "tt", "fresh")]));
        assert_eq!(l.iter().map(|x| (x.flavour.as_str(), x.qcrit)).collect::<Vec<_>>(), [("R", 0.9)]);
    }

    #[test]
    fn least_is_kept_per_cell() {
        let l = least(&[row("A", "MH", 1.2), row("B", "MH", 0.5), row("A", "MS", 0.9)], &BTreeSet::new());
        assert_eq!(l.iter().map(|x| x.qcrit).collect::<Vec<_>>(), [0.9, 0.5]);
    }

    #[test]
    fn least_is_withheld_for_a_cell_with_a_miss() {
        let withheld = BTreeSet::from([Group::new("A", "R", "plain", "tt", "fresh")]);
        let l = least(&[row("A", "MH", 1.2), row("B", "MH", 0.5)], &withheld);
        assert_eq!(l.len(), 1);
        assert_eq!(l[0].cell, "B");
    }

    #[test]
    fn paths_under_a_root_are_written_in_its_name() {
        let roots = [("PDK_ROOT", PathBuf::from("/opt/pdk")), ("FLOW_HOME", PathBuf::from("/opt/pdk/orfs/flow"))];
        let card = "/opt/pdk/asap7/models/ngspice/7nm_TT.pm";
        assert_eq!(contract(card, &roots), "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm");
        assert_eq!(contract("/opt/pdk/orfs/flow/platforms/x.lib", &roots), "$FLOW_HOME/platforms/x.lib", "the longer root wins");
        assert_eq!(contract("/opt/pdk2/asap7/x.pm", &roots), "/opt/pdk2/asap7/x.pm", "a root is matched by whole folders");
        assert_eq!(contract("/tmp/old.pm", &roots), "/tmp/old.pm");

        // Expand under another kit root
        let elsewhere = [("PDK_ROOT", PathBuf::from("/srv/kits")), ("FLOW_HOME", PathBuf::from("/srv/flow"))];
        assert_eq!(expand("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm", &elsewhere).unwrap(), "/srv/kits/asap7/models/ngspice/7nm_TT.pm");
        assert_eq!(expand("/tmp/old.pm", &elsewhere).unwrap(), "/tmp/old.pm");
        assert!(expand("$PDK_ROOT/asap7/x.pm", &elsewhere[1..]).unwrap_err().to_string().contains("PDK_ROOT is not set"));
        assert!(expand("$HOME/x.pm", &elsewhere).unwrap_err().to_string().contains("$HOME is none of $PDK_ROOT, $FLOW_HOME"));
    }

    #[test]
    fn header_names_the_unit() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("table.csv");
        write_table(&path, "fC", &[row("A", "MH", 1.2)]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.lines().next().unwrap().contains(",qcrit_fC,lo_fC,hi_fC,"), "{text}");
        assert_eq!(text.lines().count(), 2);
    }
}

#[cfg(test)]
mod reading {
    use super::tests::row;
    use super::*;

    /// Write a noted table of three rows and return its path and text.
    fn written(dir: &Path) -> (std::path::PathBuf, String) {
        let path = dir.join("qcrit.csv");
        let rows = [row("DHLx1", "MH", 0.7), row("DHLx1", "MS", 0.9), row("DLLx2", "MH", 0.8)];
        write_table_noted(&path, "written by a test", "fC", &rows).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        (path, text)
    }

    fn fails(path: &Path, text: &str, words: &str) {
        std::fs::write(path, text).unwrap();
        let message = format!("{:#}", read_table(path).unwrap_err());
        eprintln!("{message}");
        assert!(message.starts_with(&path.display().to_string()) && message.contains(words), "{message}");
    }

    #[test]
    fn a_noted_table_reads_back() {
        let dir = tempfile::tempdir().unwrap();
        let (path, text) = written(dir.path());
        assert!(text.starts_with("# written by a test, 3 rows\n"), "{text}");
        let (unit, rows) = read_table(&path).unwrap();
        assert_eq!(unit, "fC");
        assert_eq!(rows, [row("DHLx1", "MH", 0.7), row("DHLx1", "MS", 0.9), row("DLLx2", "MH", 0.8)]);
    }

    #[test]
    fn a_garbled_value_names_its_line() {
        let dir = tempfile::tempdir().unwrap();
        let (path, text) = written(dir.path());
        let lines: Vec<&str> = text.lines().collect();
        let garbled = lines[3].replacen(",0.9,", ",0.9x,", 1);
        assert_ne!(garbled, lines[3]);
        let edited = [lines[0], lines[1], lines[2], &garbled, lines[4]].join("\n") + "\n";
        fails(&path, &edited, ":4:");
    }

    #[test]
    fn a_truncated_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        let (path, text) = written(dir.path());

        // Cut inside the last line
        fails(&path, &text[..text.len() - 20], ":5: the last line has no line end");

        // Cut at a line end: the noted count no longer matches
        let cut: String = text.lines().take(4).map(|l| format!("{l}\n")).collect();
        fails(&path, &cut, ":1: the first line counts 3 rows, the file holds 2");

        // Cut inside a field of a row that still ends its line
        let lines: Vec<&str> = text.lines().collect();
        let short = format!("{}\n{}\n{}\n", lines[0], lines[1], &lines[2][..40]);
        fails(&path, &short, ":3:");
    }

    #[test]
    fn an_empty_file_or_header_only_fails() {
        let dir = tempfile::tempdir().unwrap();
        let (path, text) = written(dir.path());
        fails(&path, "", ":1: the file is empty");
        fails(&path, "# written by a test, 0 rows\n", "no header");
        let header_only: String = text.lines().skip(1).take(1).map(|l| format!("{l}\n")).collect();
        std::fs::write(&path, &header_only).unwrap();
        assert!(read_table(&path).unwrap().1.is_empty(), "a header with no rows is an empty table");
    }

    #[test]
    fn a_wrong_header_or_repeated_key_fails() {
        let dir = tempfile::tempdir().unwrap();
        let (path, text) = written(dir.path());
        fails(&path, &text.replacen("qcrit_fC", "qcrit", 1), ":2: the header is not");
        fails(&path, &text.replacen(",bench_sha,", ",bench,", 1), ":2: the header is not");
        fails(&path, &text.replacen("cell,flavour,view,", "cell,", 1), ":2: the table has no flavour column");
        fails(&path, &text.replacen("cell,flavour,view,", "cell,flavour,", 1), ":2: the table has no view column, so it was written before the views");
        let lines: Vec<&str> = text.lines().collect();
        let repeated = [lines[1], lines[2], lines[2]].join("\n") + "\n";
        fails(&path, &repeated, ":3: repeats DHLx1 R master MH held 0 clock 1 tt fresh, first on line 2");
    }

    #[test]
    fn least_values_in_another_unit_fail() {
        let dir = tempfile::tempdir().unwrap();
        let (path, _) = written(dir.path());
        write_least(&path.with_file_name("least.csv"), "pC", &least(&[row("DHLx1", "MH", 0.7)], &BTreeSet::new())).unwrap();
        let message = format!("{:#}", read_written(&path).err().unwrap());
        eprintln!("{message}");
        assert!(message.contains("least.csv is in pC") && message.contains("qcrit.csv in fC"), "{message}");
        write_least(&path.with_file_name("least.csv"), "fC", &[]).unwrap();
        assert_eq!(read_written(&path).unwrap().rows.len(), 3);
    }

    #[test]
    fn a_missing_file_is_named() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("qcrit.csv");
        let message = format!("{:#}", read_table(&path).unwrap_err());
        assert!(message.contains(&path.display().to_string()), "{message}");
    }
}
