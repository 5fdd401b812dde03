//! Study files

use crate::baseline::Coverage;
use crate::diff::{self, KitCards};
use crate::table::{self, Group, Key, Miss, Row};
use anyhow::{bail, Context, Result};
use serde::de::DeserializeOwned;
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::Path;

/// Row kinds of a study file
pub const ENTRY: &str = "entry";
pub const LEAST: &str = "least";

/// One row of a study file, spread.csv or window.csv: an entry, or a cell's least value over its entries.
pub trait StudyRow: Clone + Serialize + DeserializeOwned {
    /// Columns of the file, in order
    const FIELDS: &'static [&'static str];

    fn kind(&self) -> &str;
    fn cell(&self) -> &str;
    fn flavour(&self) -> &str;
    fn view(&self) -> &str;
    fn corner(&self) -> &str;
    fn age(&self) -> &str;
    /// Key of the entry; of a least row, the entry that gave the least value
    fn key(&self) -> Key;
    /// Card path, written under its kit root
    fn card(&self) -> &str;
    fn with_card(&self, card: String) -> Self;
    /// The provenance as a table row, to name causes as the table's diff does
    fn as_row(&self) -> Row;

    fn group(&self) -> Group {
        Group::new(self.cell(), self.flavour(), self.view(), self.corner(), self.age())
    }

    /// Kind and key; a least row's key names only its cell, flavour, view, corner and age.
    fn id(&self) -> (String, Key) {
        if self.kind() == LEAST {
            (self.kind().to_string(), Key::new(self.cell(), self.flavour(), self.view(), "", "", 0, 0, self.corner(), self.age()))
        } else {
            (self.kind().to_string(), self.key())
        }
    }

    fn label(&self) -> String {
        if self.kind() == LEAST {
            format!("least {}", self.group())
        } else {
            self.key().to_string()
        }
    }
}

/// Write a study file, with each card under its kit root and an optional first line that counts the rows.
pub fn write_rows<R: StudyRow>(path: &Path, note: Option<&str>, unit: &str, rows: &[R]) -> Result<()> {
    let roots = table::roots();
    let rows: Vec<R> = rows.iter().map(|r| r.with_card(table::contract(r.card(), &roots))).collect();
    let first = note.map(|n| format!("{n}, {} rows", rows.len()));
    table::write_csv_after(path, first.as_deref(), R::FIELDS, unit, &rows)
}

/// Read a study file; every row's id is unique and its kind known.
pub fn read_rows<R: StudyRow>(path: &Path) -> Result<(String, Vec<R>)> {
    let (unit, rows) = table::read_csv::<R>(path, R::FIELDS)?;
    let roots = table::roots();
    let mut checked = Vec::new();
    for (line, row) in rows {
        if row.kind() != ENTRY && row.kind() != LEAST {
            bail!("{}:{line}: kind {} is neither {ENTRY} nor {LEAST}", path.display(), row.kind());
        }
        let card = table::expand(row.card(), &roots).with_context(|| format!("{}:{line}", path.display()))?;
        checked.push((line, row.with_card(card)));
    }
    Ok((unit, table::check_unique(path, checked, |r| r.label())?))
}

/// Name the cause of a moved row from the provenance that differs; a study row is never rerun.
///
/// `more` adds fields that the table's rows lack, such as the spread's `variation_sha`.
pub fn cause<R: StudyRow>(new: &R, old: &R, kit_cards: &KitCards, more: &[(&'static str, diff::Cause)]) -> (Vec<&'static str>, String) {
    let mut fields = diff::differing_fields(&new.as_row(), &old.as_row(), kit_cards);
    fields.extend_from_slice(more);
    let cause = match diff::candidates(&fields).as_slice() {
        [] => "unexplained".to_string(),
        [one] => one.name().to_string(),
        several => format!("undetermined: {}", several.iter().map(|c| c.name()).collect::<Vec<_>>().join(", ")),
    };
    (fields.iter().map(|(name, _)| *name).collect(), cause)
}

/// Read the baseline file that a study is diffed against, in the study's unit, or say in the
/// diff file that there is none and return None.
///
/// `what` names the diff in its first line, such as "spread"; `name` names the study in the unit message.
pub fn baseline_rows<R: StudyRow>(path: &Path, diff_path: &Path, unit: &str, what: &str, name: &str) -> Result<Option<Vec<R>>> {
    if !path.exists() {
        let text = format!("moat-watch {what} diff: no {}, nothing compared\n", path.display());
        eprint!("{text}");
        std::fs::write(diff_path, text).with_context(|| format!("{}: cannot write", diff_path.display()))?;
        return Ok(None);
    }
    let (old_unit, old) = read_rows::<R>(path)?;
    if old_unit != unit {
        bail!("{}: the {what} baseline is in {old_unit}, the {name} in {unit}", path.display());
    }
    Ok(Some(old))
}

/// The files of one study in its output folder, and the words that name it in messages.
pub struct StudyFiles<'a> {
    pub coverage: &'a str,
    pub misses: &'a str,
    pub rows: &'a str,
    /// Such as "spread" or "window study"
    pub name: &'a str,
}

/// Merge a study into its baseline file, replacing the groups it covered.
///
/// An entry with a miss has no row, and its cell gets no least row at that corner and age;
/// every other entry of the group must be there.
pub fn update_baseline<R: StudyRow>(run: &Path, dir: &Path, files: &StudyFiles) -> Result<Vec<String>> {
    let name = files.name;
    let coverage = Coverage::read_file(&run.join(files.coverage))?;
    let misses = table::read_misses(&run.join(files.misses))?;
    let (unit, rows) = read_rows::<R>(&run.join(files.rows))?;
    let covered = coverage.groups();
    let mut counts: BTreeMap<Group, usize> = BTreeMap::new();
    for row in rows.iter().filter(|r| r.kind() == ENTRY) {
        if !covered.contains(&row.group()) {
            bail!("{}: row {} lies outside the {name}'s cells, corners and ages", run.join(files.rows).display(), row.label());
        }
        *counts.entry(row.group()).or_default() += 1;
    }
    let mut lines = Vec::new();
    for group in &covered {
        let expected = coverage.entries_of(group);
        let found = counts.get(group).copied().unwrap_or(0);
        let missed: Vec<&Miss> = misses.iter().filter(|m| m.group() == *group).collect();
        let least = rows.iter().any(|r| r.kind() == LEAST && r.group() == *group);
        if found + missed.len() != expected || expected == 0 {
            bail!("refused: {group} has {found} of its {expected} entries in the {name} and {} misses", missed.len());
        }
        match (missed.is_empty(), least) {
            (true, false) => bail!("refused: {group} has no least row in the {name}"),
            (false, true) => bail!("refused: {group} has a least row beside a miss"),
            _ => {}
        }
        for m in missed {
            lines.push(format!("left out {}: {} ({}), with the least row of {group}", m.key(), m.kind, m.measured));
        }
    }

    let path = dir.join(files.rows);
    let old = if path.exists() {
        let (old_unit, old) = read_rows::<R>(&path)?;
        if old_unit != unit {
            bail!("refused: the {name} baseline is in {old_unit}, the {name} in {unit}");
        }
        old
    } else {
        Vec::new()
    };
    let kept: Vec<R> = old.into_iter().filter(|r| !covered.contains(&r.group())).collect();
    lines.push(format!("replaced {} groups of the {name} baseline; kept {} rows of other groups", covered.len(), kept.len()));
    let mut merged: Vec<R> = kept.into_iter().chain(rows).collect();
    let order = |r: &R| (r.corner().to_string(), r.cell().to_string(), r.flavour().to_string(), r.view().to_string(), r.age().to_string(), r.kind().to_string());
    merged.sort_by(|a, b| order(a).cmp(&order(b)).then(a.id().cmp(&b.id())));
    std::fs::create_dir_all(dir).with_context(|| format!("{}: cannot make the folder", dir.display()))?;
    let note = format!("written by moat-watch baseline from the {name} `{}`", coverage.command);
    write_rows(&path, Some(&note), &unit, &merged)?;
    lines.push(format!("wrote {} {name} rows to {}", merged.len(), path.display()));
    Ok(lines)
}
