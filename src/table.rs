//! Table and least values

use anyhow::{Context, Result};
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// One written entry.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Row {
    pub cell: String,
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
    pub osdi_sha: String,
    pub ngspice: String,
    pub options: String,
    pub netlist_sha: String,
    pub pulse: String,
    pub deck: String,
}

/// Least Qcrit of one cell at one corner and age, with the entry that gave it.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Least {
    pub cell: String,
    pub corner: String,
    pub age: String,
    pub qcrit: f64,
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
}

/// An entry left out of the table, with what was measured.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Miss {
    pub cell: String,
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
    pub corner: String,
    pub kind: String,
    pub measured: String,
}

/// Take the least Qcrit over the entries of each cell, corner and age.
///
/// Cells named in `withheld` for a corner get no least value there, because an
/// entry of theirs is missing from the table.
pub fn least(rows: &[Row], withheld: &BTreeSet<(String, String)>) -> Vec<Least> {
    let mut best: BTreeMap<(String, String, String), &Row> = BTreeMap::new();
    for row in rows {
        if withheld.contains(&(row.cell.clone(), row.corner.clone())) {
            continue;
        }
        let key = (row.cell.clone(), row.corner.clone(), row.age.clone());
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

/// Rename the charge columns so the header names the unit.
fn header_with_unit(fields: &[&str], unit: &str) -> Vec<String> {
    fields
        .iter()
        .map(|f| match *f {
            "qcrit" | "lo" | "hi" => format!("{f}_{unit}"),
            other => other.to_string(),
        })
        .collect()
}

fn write_csv<T: Serialize>(path: &Path, fields: &[&str], unit: &str, rows: &[T]) -> Result<()> {
    let tmp = path.with_extension("csv.tmp");
    {
        let mut writer = csv::WriterBuilder::new()
            .has_headers(false)
            .from_path(&tmp)
            .with_context(|| format!("{}: cannot write", tmp.display()))?;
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
    "cell", "latch", "node", "held", "node_level", "clock", "corner", "card", "vdd", "temp", "extrapolated", "age",
    "dvth_mv", "qcrit", "lo", "hi", "resolution_pct", "polarity", "runs", "converged", "card_sha", "osdi_sha",
    "ngspice", "options", "netlist_sha", "pulse", "deck",
];
pub const LEAST_FIELDS: &[&str] = &["cell", "corner", "age", "qcrit", "latch", "node", "held", "clock"];
pub const MISS_FIELDS: &[&str] = &["cell", "latch", "node", "held", "clock", "corner", "kind", "measured"];

pub fn write_table(path: &Path, unit: &str, rows: &[Row]) -> Result<()> {
    write_csv(path, ROW_FIELDS, unit, rows)
}

pub fn write_least(path: &Path, unit: &str, least: &[Least]) -> Result<()> {
    write_csv(path, LEAST_FIELDS, unit, least)
}

pub fn write_misses(path: &Path, misses: &[Miss]) -> Result<()> {
    write_csv(path, MISS_FIELDS, "", misses)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(cell: &str, node: &str, qcrit: f64) -> Row {
        Row {
            cell: cell.into(),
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
            card_sha: String::new(),
            osdi_sha: String::new(),
            ngspice: String::new(),
            options: String::new(),
            netlist_sha: String::new(),
            pulse: String::new(),
            deck: String::new(),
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
    fn least_is_kept_per_cell() {
        let l = least(&[row("A", "MH", 1.2), row("B", "MH", 0.5), row("A", "MS", 0.9)], &BTreeSet::new());
        assert_eq!(l.iter().map(|x| x.qcrit).collect::<Vec<_>>(), [0.9, 0.5]);
    }

    #[test]
    fn least_is_withheld_for_a_cell_with_a_miss() {
        let withheld = BTreeSet::from([("A".to_string(), "tt".to_string())]);
        let l = least(&[row("A", "MH", 1.2), row("B", "MH", 0.5)], &withheld);
        assert_eq!(l.len(), 1);
        assert_eq!(l[0].cell, "B");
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
