//! Baseline

use crate::flavour::flavour_name;
use crate::netlist::short_name;
use crate::table::{self, Group, Key, Least, Row};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// The committed table and least values that runs are diffed against.
pub struct Baseline {
    pub dir: PathBuf,
    pub unit: String,
    pub rows: Vec<Row>,
    pub least: Vec<Least>,
}

impl Baseline {
    pub fn table_path(dir: &Path) -> PathBuf {
        dir.join("qcrit.csv")
    }

    pub fn least_path(dir: &Path) -> PathBuf {
        dir.join("least.csv")
    }

    /// Read both files; None when the folder holds neither, an error when one is missing or bad.
    pub fn read(dir: &Path) -> Result<Option<Baseline>> {
        let (table_path, least_path) = (Baseline::table_path(dir), Baseline::least_path(dir));
        match (table_path.exists(), least_path.exists()) {
            (false, false) => return Ok(None),
            (true, false) => bail!("{}: missing beside {}", least_path.display(), table_path.display()),
            (false, true) => bail!("{}: missing beside {}", table_path.display(), least_path.display()),
            (true, true) => {}
        }
        let written = table::read_written(&table_path)?;
        Ok(Some(Baseline { dir: dir.to_path_buf(), unit: written.unit, rows: written.rows, least: written.least }))
    }

    /// Baseline values to start searches from, by entry key.
    pub fn warm_starts(&self) -> BTreeMap<Key, f64> {
        self.rows.iter().map(|r| (r.key(), r.qcrit)).collect()
    }
}

/// What one run covered, written beside its table for `moat-watch baseline`.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Coverage {
    pub command: String,
    /// Cells by full kit name, which ends in the flavour
    pub cells: Vec<String>,
    /// Views of every cell; a coverage written before the views covers the plain view
    #[serde(default = "plain_only")]
    pub views: Vec<String>,
    pub corners: Vec<String>,
    pub ages: Vec<String>,
    /// Entries per cell, by full kit name, at each corner and age
    pub entries: BTreeMap<String, usize>,
}

fn plain_only() -> Vec<String> {
    vec![crate::view::DEFAULT.name().to_string()]
}

impl Coverage {
    pub fn path(out: &Path) -> PathBuf {
        out.join("run.toml")
    }

    pub fn write(&self, out: &Path) -> Result<()> {
        self.write_file(&Coverage::path(out), "moat-watch run")
    }

    /// Write the coverage to a file, naming the command that wrote it.
    pub fn write_file(&self, path: &Path, writer: &str) -> Result<()> {
        let text = format!("# Cells, corners and ages of the run, written by {writer}\n{}", toml::to_string(self)?);
        std::fs::write(path, text).with_context(|| format!("{}: cannot write", path.display()))
    }

    pub fn read(out: &Path) -> Result<Coverage> {
        Coverage::read_file(&Coverage::path(out))
    }

    pub fn read_file(path: &Path) -> Result<Coverage> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        toml::from_str(&text).map_err(|e| anyhow::anyhow!("{}: {}", path.display(), e.message()))
    }

    /// Cell, flavour, corner and age of every group the run covered.
    pub fn groups(&self) -> BTreeSet<Group> {
        let mut groups = BTreeSet::new();
        for cell in &self.cells {
            for corner in &self.corners {
                for age in &self.ages {
                    for view in &self.views {
                        groups.insert(Group::new(short_name(cell), flavour_name(cell), view, corner, age));
                    }
                }
            }
        }
        groups
    }

    /// Entries of a covered group's cell, 0 for a cell the run did not cover.
    pub fn entries_of(&self, group: &Group) -> usize {
        self.cells
            .iter()
            .find(|c| short_name(c) == group.cell && flavour_name(c) == group.flavour)
            .and_then(|c| self.entries.get(c))
            .copied()
            .unwrap_or(0)
    }
}

fn sorted_rows(mut rows: Vec<Row>) -> Vec<Row> {
    rows.sort_by(|a, b| {
        (&a.corner, &a.cell, &a.flavour, &a.view, &a.age).cmp(&(&b.corner, &b.cell, &b.flavour, &b.view, &b.age)).then(a.key().cmp(&b.key()))
    });
    rows
}

/// Merge the last run into the baseline, returning the lines that say what was replaced.
///
/// Only the groups (cell, corner, age) that the run covered are replaced; every other
/// row and least value of the baseline is kept.
pub fn update(run: &Path, dir: &Path) -> Result<Vec<String>> {
    let coverage = Coverage::read(run)?;
    let misses = table::read_misses(&run.join("misses.csv"))?;
    if !misses.is_empty() {
        let mut message = format!(
            "refused: the run in {} left {} entries out of its table, and a baseline holds only converged entries that passed playback",
            run.display(),
            misses.len()
        );
        for m in &misses {
            message.push_str(&format!("\n  {}: {} ({})", m.key(), m.kind, m.measured));
        }
        bail!(message);
    }
    let (unit, rows) = table::read_table(&run.join("table.csv"))?;
    let (_, least) = table::read_least(&run.join("least.csv"))?;

    // Check that every covered group was run in full
    let covered = coverage.groups();
    let mut counts: BTreeMap<Group, usize> = BTreeMap::new();
    for row in &rows {
        if !covered.contains(&row.group()) {
            bail!("{}: row {} lies outside the run's cells, corners and ages", run.join("table.csv").display(), row.key());
        }
        *counts.entry(row.group()).or_default() += 1;
    }
    for group in &covered {
        let expected = coverage.entries_of(group);
        let found = counts.get(group).copied().unwrap_or(0);
        if found != expected || expected == 0 {
            bail!("refused: {group} has {found} of its {expected} entries in the table");
        }
    }

    let old = Baseline::read(dir)?;
    if let Some(old) = &old {
        if old.unit != unit {
            bail!("refused: the baseline is in {}, the run in {unit}", old.unit);
        }
    }
    let (old_rows, old_least) = old.map_or((Vec::new(), Vec::new()), |b| (b.rows, b.least));

    // Replace the covered groups, keep the rest
    let mut lines = Vec::new();
    for group in &covered {
        let before = old_rows.iter().filter(|r| r.group() == *group).count();
        lines.push(format!("replaced {group}: {before} rows by {}", counts[group]));
        let old_value = old_least.iter().find(|l| l.group() == *group).map(|l| l.qcrit);
        match (old_value, least.iter().find(|l| l.group() == *group)) {
            (Some(a), Some(b)) => lines.push(format!("  least value {a:.5} {unit}, now {:.5} {unit}", b.qcrit)),
            (None, Some(b)) => lines.push(format!("  least value none, now {:.5} {unit}", b.qcrit)),
            (_, None) => bail!("refused: {group} was run in full but has no least value"),
        }
    }
    let kept: Vec<Row> = old_rows.into_iter().filter(|r| !covered.contains(&r.group())).collect();
    lines.push(format!("kept {} rows of other cells, corners and ages", kept.len()));
    let merged = sorted_rows(kept.into_iter().chain(rows).collect());
    let mut merged_least: Vec<Least> =
        old_least.into_iter().filter(|l| !covered.contains(&l.group())).chain(least).collect();
    merged_least.sort_by(|a, b| (&a.corner, &a.cell, &a.flavour, &a.age).cmp(&(&b.corner, &b.cell, &b.flavour, &b.age)));

    std::fs::create_dir_all(dir).with_context(|| format!("{}: cannot make the folder", dir.display()))?;
    let note = format!("written by moat-watch baseline from the run `{}`", coverage.command);
    table::write_table_noted(&Baseline::table_path(dir), &note, &unit, &merged)?;
    table::write_least_noted(&Baseline::least_path(dir), &note, &unit, &merged_least)?;
    lines.push(format!("wrote {} rows and {} least values to {}", merged.len(), merged_least.len(), dir.display()));
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::tests::row;

    fn at(cell: &str, node: &str, corner: &str, q: f64) -> Row {
        let mut r = row(cell, node, q);
        r.corner = corner.into();
        r
    }

    /// Write a run folder as `moat-watch run` leaves it.
    fn run_folder(dir: &Path, rows: &[Row], misses: &[table::Miss], cells: &[&str], corners: &[&str], per_cell: usize) {
        std::fs::create_dir_all(dir).unwrap();
        table::write_table(&dir.join("table.csv"), "fC", rows).unwrap();
        table::write_least(&dir.join("least.csv"), "fC", &table::least(rows, &BTreeSet::new())).unwrap();
        table::write_misses(&dir.join("misses.csv"), misses).unwrap();
        Coverage {
            command: "moat-watch run --cells DHLx1 --corners tt".into(),
            cells: cells.iter().map(|c| format!("{c}_ASAP7_75t_R")).collect(),
            views: vec!["plain".into()],
            corners: corners.iter().map(|c| c.to_string()).collect(),
            ages: vec!["fresh".into()],
            entries: cells.iter().map(|c| (format!("{c}_ASAP7_75t_R"), per_cell)).collect(),
        }
        .write(dir)
        .unwrap();
    }

    fn committed() -> Vec<Row> {
        vec![
            at("DHLx1", "MH", "tt", 0.70),
            at("DHLx1", "MS", "tt", 0.90),
            at("DLLx2", "MH", "tt", 0.86),
            at("DLLx2", "MS", "tt", 0.95),
            at("DHLx1", "MH", "ff", 1.04),
            at("DHLx1", "MS", "ff", 1.20),
        ]
    }

    /// Write the committed rows and their least values as a baseline folder.
    fn write_committed(base: &Path) -> Vec<Row> {
        let old = committed();
        std::fs::create_dir_all(base).unwrap();
        table::write_table_noted(&Baseline::table_path(base), "first", "fC", &old).unwrap();
        table::write_least_noted(&Baseline::least_path(base), "first", "fC", &table::least(&old, &BTreeSet::new())).unwrap();
        old
    }

    #[test]
    fn a_partial_run_replaces_only_its_groups() {
        let dir = tempfile::tempdir().unwrap();
        let (run, base) = (dir.path().join("run"), dir.path().join("baseline"));
        let old = write_committed(&base);

        let new = [at("DHLx1", "MH", "tt", 0.72), at("DHLx1", "MS", "tt", 0.91)];
        run_folder(&run, &new, &[], &["DHLx1"], &["tt"], 2);
        let lines = update(&run, &base).unwrap();
        for line in &lines {
            eprintln!("baseline: {line}");
        }
        assert!(lines.contains(&"replaced DHLx1 R tt fresh: 2 rows by 2".to_string()), "{lines:?}");
        assert!(lines.contains(&"kept 4 rows of other cells, corners and ages".to_string()), "{lines:?}");

        let stored = Baseline::read(&base).unwrap().unwrap();
        assert_eq!(stored.rows.len(), 6);
        for kept in old.iter().filter(|r| !(r.cell == "DHLx1" && r.corner == "tt")) {
            assert!(stored.rows.contains(kept), "lost {}", kept.key());
        }
        let least: BTreeMap<String, f64> = stored.least.iter().map(|l| (format!("{} {}", l.cell, l.corner), l.qcrit)).collect();
        assert_eq!(least, BTreeMap::from([("DHLx1 tt".into(), 0.72), ("DLLx2 tt".into(), 0.86), ("DHLx1 ff".into(), 1.04)]));
        let first = std::fs::read_to_string(Baseline::table_path(&base)).unwrap();
        assert!(first.starts_with("# written by moat-watch baseline from the run `moat-watch run --cells DHLx1 --corners tt`, 6 rows\n"));
    }

    #[test]
    fn a_run_of_one_flavour_keeps_the_other_flavours_rows() {
        let dir = tempfile::tempdir().unwrap();
        let (run, base) = (dir.path().join("run"), dir.path().join("baseline"));
        let old = write_committed(&base);

        // The L rows of DHLx1 at tt, under a coverage that names the L cell
        let new: Vec<Row> =
            [at("DHLx1", "MH", "tt", 0.62), at("DHLx1", "MS", "tt", 0.81)].into_iter().map(|r| Row { flavour: "L".into(), ..r }).collect();
        run_folder(&run, &new, &[], &["DHLx1"], &["tt"], 2);
        let mut coverage = Coverage::read(&run).unwrap();
        coverage.cells = vec!["DHLx1_ASAP7_75t_L".into()];
        coverage.entries = BTreeMap::from([("DHLx1_ASAP7_75t_L".to_string(), 2)]);
        coverage.write(&run).unwrap();
        assert_eq!(coverage.groups(), BTreeSet::from([Group::new("DHLx1", "L", "plain", "tt", "fresh")]));
        assert_eq!(coverage.entries_of(&Group::new("DHLx1", "R", "plain", "tt", "fresh")), 0, "R was not covered");

        let lines = update(&run, &base).unwrap();
        assert!(lines.contains(&"replaced DHLx1 L tt fresh: 0 rows by 2".to_string()), "{lines:?}");
        assert!(lines.contains(&"kept 6 rows of other cells, corners and ages".to_string()), "{lines:?}");
        let stored = Baseline::read(&base).unwrap().unwrap();
        assert_eq!(stored.rows.len(), 8);
        for kept in &old {
            assert!(stored.rows.contains(kept), "lost {}", kept.key());
        }
        let least: Vec<(&str, &str, f64)> =
            stored.least.iter().filter(|l| l.cell == "DHLx1" && l.corner == "tt").map(|l| (l.flavour.as_str(), l.node.as_str(), l.qcrit)).collect();
        assert_eq!(least, [("L", "MH", 0.62), ("R", "MH", 0.70)]);
    }

    #[test]
    fn a_run_with_a_miss_is_refused() {
        let dir = tempfile::tempdir().unwrap();
        let (run, base) = (dir.path().join("run"), dir.path().join("baseline"));
        let miss = table::Miss {
            cell: "DHLx1".into(),
            flavour: "R".into(),
            view: "plain".into(),
            latch: "latch".into(),
            node: "MS".into(),
            held: 1,
            clock: 0,
            corner: "tt".into(),
            age: "fresh".into(),
            kind: "playback".into(),
            measured: "Qcrit 0.9: 1.05 qcrit intact".into(),
        };
        run_folder(&run, &[at("DHLx1", "MH", "tt", 0.72)], &[miss], &["DHLx1"], &["tt"], 2);
        let message = format!("{:#}", update(&run, &base).unwrap_err());
        eprintln!("{message}");
        assert!(message.starts_with("refused: ") && message.contains("DHLx1 R latch MS held 1 clock 0 tt fresh: playback"), "{message}");
        assert!(!base.exists(), "nothing is written");
    }

    #[test]
    fn a_group_short_of_entries_is_refused() {
        let dir = tempfile::tempdir().unwrap();
        let (run, base) = (dir.path().join("run"), dir.path().join("baseline"));
        run_folder(&run, &[at("DHLx1", "MH", "tt", 0.72)], &[], &["DHLx1"], &["tt"], 2);
        let message = format!("{:#}", update(&run, &base).unwrap_err());
        assert!(message.contains("has 1 of its 2 entries"), "{message}");
    }

    #[test]
    fn a_run_without_its_coverage_is_refused() {
        let dir = tempfile::tempdir().unwrap();
        let run = dir.path().join("run");
        run_folder(&run, &[at("DHLx1", "MH", "tt", 0.72)], &[], &["DHLx1"], &["tt"], 1);
        std::fs::remove_file(Coverage::path(&run)).unwrap();
        let message = format!("{:#}", update(&run, &dir.path().join("baseline")).unwrap_err());
        assert!(message.contains("run.toml: cannot read"), "{message}");
    }

    #[test]
    fn one_file_of_two_is_an_error_and_none_is_no_baseline() {
        let dir = tempfile::tempdir().unwrap();
        assert!(Baseline::read(dir.path()).unwrap().is_none());
        table::write_table(&Baseline::table_path(dir.path()), "fC", &committed()).unwrap();
        let message = format!("{:#}", Baseline::read(dir.path()).err().unwrap());
        assert!(message.contains("least.csv: missing beside"), "{message}");
    }
}
