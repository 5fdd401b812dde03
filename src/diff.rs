//! Baseline diff

use crate::table::{Group, Key, Least, Row};
use anyhow::Result;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::PathBuf;

/// Share of the baseline value that an entry may move by
pub const MOVED_SHARE: f64 = 0.05;

/// What changed between the baseline and the new run.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Cause {
    Model,
    Age,
    Option,
    Corner,
    Netlist,
    Pulse,
    Variation,
    Bench,
}

impl Cause {
    pub fn name(self) -> &'static str {
        match self {
            Cause::Model => "model",
            Cause::Age => "age",
            Cause::Option => "option",
            Cause::Corner => "corner",
            Cause::Netlist => "netlist",
            Cause::Pulse => "pulse",
            Cause::Variation => "variation",
            Cause::Bench => "bench",
        }
    }
}

/// Allowed shift: 5% of the baseline or the wider of the two brackets, whichever is larger.
pub fn moved_limit(old: f64, old_width: f64, new_width: f64) -> f64 {
    (MOVED_SHARE * old.abs()).max(old_width.max(new_width))
}

pub fn has_moved(new: f64, new_width: f64, old: f64, old_width: f64) -> bool {
    (new - old).abs() > moved_limit(old, old_width, new_width)
}

fn width(row: &Row) -> f64 {
    row.hi - row.lo
}

/// Kit card paths by kit corner name, to tell a switch of kit card from an edited card.
pub type KitCards = BTreeMap<PathBuf, String>;

/// Provenance fields that differ, each with the cause it belongs to.
pub fn differing_fields(new: &Row, old: &Row, kit_cards: &KitCards) -> Vec<(&'static str, Cause)> {
    let mut fields = Vec::new();
    if new.card_sha != old.card_sha {
        let kit = |path: &str| kit_cards.get(&PathBuf::from(path));
        match (kit(&new.card), kit(&old.card)) {
            (Some(a), Some(b)) if a != b => fields.push(("card", Cause::Corner)),
            _ => fields.push(("card_sha", Cause::Model)),
        }
    }
    let pairs: [(&str, bool, Cause); 9] = [
        ("osdi_sha", new.osdi_sha != old.osdi_sha, Cause::Model),
        ("ageing_sha", new.ageing_sha != old.ageing_sha, Cause::Age),
        ("options", new.options != old.options, Cause::Option),
        ("vdd", (new.vdd - old.vdd).abs() > 1e-9, Cause::Corner),
        ("temp", (new.temp - old.temp).abs() > 1e-9, Cause::Corner),
        ("netlist_sha", new.netlist_sha != old.netlist_sha, Cause::Netlist),
        ("pulse", new.pulse != old.pulse, Cause::Pulse),
        ("ngspice", new.ngspice != old.ngspice, Cause::Bench),
        ("bench_sha", new.bench_sha != old.bench_sha, Cause::Bench),
    ];
    fields.extend(pairs.iter().filter(|(_, differs, _)| *differs).map(|(name, _, cause)| (*name, *cause)));
    fields
}

pub fn candidates(fields: &[(&'static str, Cause)]) -> Vec<Cause> {
    let set: BTreeSet<Cause> = fields.iter().map(|(_, c)| *c).collect();
    set.into_iter().collect()
}

/// One rerun of a moved entry with one candidate put back to its baseline value.
pub struct RerunJob<'a> {
    pub new: &'a Row,
    pub old: &'a Row,
    pub cause: Cause,
}

/// What a rerun gave.
#[derive(Clone, Debug, PartialEq)]
pub enum Rerun {
    Value { qcrit: f64, lo: f64, hi: f64 },
    Unconverged(String),
    CannotRestore(String),
    Failed(String),
}

/// Runs moved entries again with one candidate restored; the bench does, tests fake it.
pub trait Rerunner {
    fn rerun(&self, jobs: &[RerunJob]) -> Vec<Rerun>;
}

/// A candidate cause with what its rerun gave, and whether that brought the entry back.
#[derive(Clone, Debug, PartialEq)]
pub struct Trial {
    pub cause: Cause,
    pub rerun: Rerun,
    pub back: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Named(Cause),
    Undetermined(Vec<Trial>),
    Unexplained,
}

impl Verdict {
    pub fn text(&self) -> String {
        match self {
            Verdict::Named(cause) => cause.name().to_string(),
            Verdict::Undetermined(trials) => {
                let names: Vec<&str> = trials.iter().map(|t| t.cause.name()).collect();
                format!("undetermined: {}", names.join(", "))
            }
            Verdict::Unexplained => "unexplained".to_string(),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Moved {
    pub key: Key,
    pub old: f64,
    pub new: f64,
    pub limit: f64,
    pub fields: Vec<&'static str>,
    pub verdict: Verdict,
    pub extrapolated: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LeastMoved {
    pub group: Group,
    pub old: f64,
    pub new: f64,
    pub limit: f64,
    pub old_entry: String,
    pub new_entry: String,
    pub verdict: Verdict,
}

/// Which rows a diff compares.
#[derive(Clone, Debug, Default)]
pub struct Scope {
    /// Corners of the new table to compare; empty means every corner it holds
    pub corners: BTreeSet<String>,
    /// Cells to compare, by short name and flavour; empty means every cell of either table
    pub cells: BTreeSet<(String, String)>,
    /// Views to compare; empty means every view of either table
    pub views: BTreeSet<String>,
    /// Ages to compare; empty means every age of either table
    pub ages: BTreeSet<String>,
    /// New corner to baseline corner, for corners of their own names
    pub pairs: BTreeMap<String, String>,
    /// Entries of the new run that were left out of its table
    pub missed: BTreeSet<Key>,
}

/// Width of the label column of moved rows; a longer label widens it for the whole table
pub const LABEL_WIDTH: usize = 52;

/// The result of a diff.
#[derive(Clone, Debug, Default)]
pub struct Diff {
    pub compared: usize,
    /// Compared entries whose value differs at all from the baseline, moved or not
    pub digits_changed: usize,
    pub moved: Vec<Moved>,
    pub added: Vec<Key>,
    pub removed: Vec<Key>,
    pub missed: Vec<Key>,
    pub least_compared: usize,
    pub least_moved: Vec<LeastMoved>,
    pub least_added: Vec<Group>,
    pub least_removed: Vec<Group>,
    /// Groups of the new table with no baseline row at all
    pub unbaselined: Vec<Group>,
    /// Provenance fields that differ on rows that did not move
    pub stale: BTreeMap<&'static str, usize>,
    pub extrapolated: BTreeMap<String, f64>,
}

impl Diff {
    /// The figure `moved`: moved, added and removed rows, entries and least values.
    pub fn count(&self) -> usize {
        self.moved.len()
            + self.added.len()
            + self.removed.len()
            + self.least_moved.len()
            + self.least_added.len()
            + self.least_removed.len()
    }
}

/// The baseline corner that a new corner is compared with.
fn old_corner<'a>(scope: &'a Scope, corner: &'a str) -> &'a str {
    scope.pairs.get(corner).map_or(corner, String::as_str)
}

fn in_scope(scope: &Scope, group: &Group, new_corners: &BTreeSet<String>) -> bool {
    let Group { cell, flavour, view, corner, age } = group;
    (scope.cells.is_empty() || scope.cells.contains(&(cell.clone(), flavour.clone())))
        && (scope.views.is_empty() || scope.views.contains(view))
        && (scope.ages.is_empty() || scope.ages.contains(age))
        && new_corners.contains(corner)
}

/// Compare a new table with the baseline, naming a cause for every moved row.
pub fn diff(
    new: (&[Row], &[Least]),
    old: (&[Row], &[Least]),
    scope: &Scope,
    kit_cards: &KitCards,
    rerunner: &dyn Rerunner,
) -> Result<Diff> {
    let (new_rows, new_least) = new;
    let (old_rows, old_least) = old;
    let mut out = Diff::default();

    // Corners compared, on the new side
    let new_corners: BTreeSet<String> = if !scope.pairs.is_empty() {
        scope.pairs.keys().cloned().collect()
    } else if !scope.corners.is_empty() {
        scope.corners.clone()
    } else {
        new_rows.iter().map(|r| r.corner.clone()).collect()
    };

    // Key old rows by the new corner they are compared with
    let mut old_by_key: BTreeMap<Key, &Row> = BTreeMap::new();
    for corner in &new_corners {
        for row in old_rows.iter().filter(|r| r.corner == old_corner(scope, corner)) {
            let mut key = row.key();
            key.corner = corner.clone();
            if in_scope(scope, &key.group(), &new_corners) {
                old_by_key.insert(key, row);
            }
        }
    }
    let old_groups: BTreeSet<Group> =
        old_by_key.keys().map(Key::group).collect();
    let new_by_key: BTreeMap<Key, &Row> = new_rows
        .iter()
        .filter(|r| in_scope(scope, &r.group(), &new_corners))
        .map(|r| (r.key(), r))
        .collect();

    // Compare entries, collecting reruns for moves with several candidates
    let mut pending: Vec<(usize, Vec<Cause>)> = Vec::new();
    let mut unbaselined = BTreeSet::new();
    for (key, row) in &new_by_key {
        if row.extrapolated {
            out.extrapolated.insert(row.corner.clone(), row.temp);
        }
        let group = key.group();
        let Some(old) = old_by_key.get(key) else {
            if old_groups.contains(&group) {
                out.added.push(key.clone());
            } else {
                unbaselined.insert(group);
            }
            continue;
        };
        out.compared += 1;
        if row.qcrit != old.qcrit {
            out.digits_changed += 1;
        }
        let fields = differing_fields(row, old, kit_cards);
        if !has_moved(row.qcrit, width(row), old.qcrit, width(old)) {
            for (name, _) in &fields {
                *out.stale.entry(name).or_default() += 1;
            }
            continue;
        }
        let causes = candidates(&fields);
        let verdict = match causes.as_slice() {
            [] => Verdict::Unexplained,
            [one] => Verdict::Named(*one),
            _ => Verdict::Undetermined(Vec::new()),
        };
        if causes.len() > 1 {
            pending.push((out.moved.len(), causes));
        }
        out.moved.push(Moved {
            key: key.clone(),
            old: old.qcrit,
            new: row.qcrit,
            limit: moved_limit(old.qcrit, width(old), width(row)),
            fields: fields.iter().map(|(name, _)| *name).collect(),
            verdict,
            extrapolated: row.extrapolated,
        });
    }
    for (key, _) in old_by_key.iter().filter(|(k, _)| !new_by_key.contains_key(*k)) {
        if scope.missed.contains(key) {
            out.missed.push(key.clone());
        } else {
            out.removed.push(key.clone());
        }
    }
    out.unbaselined = unbaselined.into_iter().collect();

    // Run each candidate restored, all at once
    let mut jobs = Vec::new();
    for (index, causes) in &pending {
        let key = &out.moved[*index].key;
        for cause in causes {
            jobs.push((*index, RerunJob { new: new_by_key[key], old: old_by_key[key], cause: *cause }));
        }
    }
    let batch: Vec<RerunJob> = jobs.iter().map(|(_, j)| RerunJob { new: j.new, old: j.old, cause: j.cause }).collect();
    let reruns = if batch.is_empty() { Vec::new() } else { rerunner.rerun(&batch) };
    anyhow::ensure!(reruns.len() == batch.len(), "{} reruns asked, {} answered", batch.len(), reruns.len());
    let mut trials: BTreeMap<usize, Vec<Trial>> = BTreeMap::new();
    for ((index, job), rerun) in jobs.iter().zip(reruns) {
        let back = match &rerun {
            Rerun::Value { qcrit, lo, hi } => !has_moved(*qcrit, hi - lo, job.old.qcrit, width(job.old)),
            _ => false,
        };
        trials.entry(*index).or_default().push(Trial { cause: job.cause, rerun, back });
    }
    for (index, list) in trials {
        let back: Vec<&Trial> = list.iter().filter(|t| t.back).collect();
        out.moved[index].verdict = match back.as_slice() {
            [one] => Verdict::Named(one.cause),
            _ => Verdict::Undetermined(list),
        };
    }

    diff_least(&mut out, (new_least, new_rows), (old_least, old_rows), scope, &new_corners, kit_cards);
    Ok(out)
}

/// Diff the stored least values; they are never recomputed from the entries.
fn diff_least(
    out: &mut Diff,
    new: (&[Least], &[Row]),
    old: (&[Least], &[Row]),
    scope: &Scope,
    new_corners: &BTreeSet<String>,
    kit_cards: &KitCards,
) {
    let (new_least, new_rows) = new;
    let (old_least, old_rows) = old;
    let missed_groups: BTreeSet<Group> =
        scope.missed.iter().map(Key::group).collect();
    let mut old_by_group = BTreeMap::new();
    for corner in new_corners {
        for least in old_least.iter().filter(|l| l.corner == old_corner(scope, corner)) {
            let group = Group::new(&least.cell, &least.flavour, &least.view, corner, &least.age);
            if in_scope(scope, &group, new_corners) {
                old_by_group.insert(group, least);
            }
        }
    }
    let new_by_group: BTreeMap<_, _> = new_least
        .iter()
        .filter(|l| in_scope(scope, &l.group(), new_corners))
        .map(|l| (l.group(), l))
        .collect();
    let unbaselined: BTreeSet<_> = out.unbaselined.iter().cloned().collect();

    let find = |rows: &'_ [Row], key: &Key, corner: &str| -> Option<Row> {
        rows.iter().find(|r| {
            let mut k = r.key();
            k.corner = key.corner.clone();
            k == *key && r.corner == corner
        })
        .cloned()
    };
    for (group, least) in &new_by_group {
        let Some(old) = old_by_group.get(group) else {
            if !unbaselined.contains(group) {
                out.least_added.push(group.clone());
            }
            continue;
        };
        out.least_compared += 1;
        let new_key = least.entry_key();
        let mut old_key = old.entry_key();
        old_key.corner = group.corner.clone();
        let new_row = find(new_rows, &new_key, &least.corner);
        let old_row = find(old_rows, &old_key, &old.corner);
        let new_width = new_row.as_ref().map_or(0.0, width);
        let old_width = old_row.as_ref().map_or(0.0, width);
        if !has_moved(least.qcrit, new_width, old.qcrit, old_width) {
            continue;
        }

        // Take the verdict of the entry that gave the value, else compare the two entries' provenance
        let verdict = match out.moved.iter().find(|m| m.key == new_key) {
            Some(m) => m.verdict.clone(),
            None => match (&new_row, &old_row) {
                (Some(n), Some(o)) => match candidates(&differing_fields(n, o, kit_cards)).as_slice() {
                    [] => Verdict::Unexplained,
                    [one] => Verdict::Named(*one),
                    several => Verdict::Undetermined(
                        several
                            .iter()
                            .map(|c| Trial {
                                cause: *c,
                                rerun: Rerun::CannotRestore("its entries did not move, so no rerun can bring it back".into()),
                                back: false,
                            })
                            .collect(),
                    ),
                },
                _ => Verdict::Unexplained,
            },
        };
        let entry = |l: &Least| format!("{} {} held {} clock {}", l.latch, l.node, l.held, l.clock);
        out.least_moved.push(LeastMoved {
            group: group.clone(),
            old: old.qcrit,
            new: least.qcrit,
            limit: moved_limit(old.qcrit, old_width, new_width),
            old_entry: entry(old),
            new_entry: entry(least),
            verdict,
        });
    }
    for group in old_by_group.keys().filter(|g| !new_by_group.contains_key(*g)) {
        if missed_groups.contains(group) {
            continue;
        }
        out.least_removed.push(group.clone());
    }
}

fn rerun_text(rerun: &Rerun, unit: &str) -> String {
    match rerun {
        Rerun::Value { qcrit, .. } => format!("{qcrit:.5} {unit}"),
        Rerun::Unconverged(why) => format!("no value, the search did not converge ({why})"),
        Rerun::CannotRestore(why) => format!("not rerun, it cannot be restored ({why})"),
        Rerun::Failed(why) => format!("no value, the rerun failed ({why})"),
    }
}

fn shift_pct(new: f64, old: f64) -> f64 {
    100.0 * (new - old) / old
}

/// Write the diff as a table you can read.
pub fn render(diff: &Diff, title: &str, unit: &str) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "moat-watch diff: {title}");
    let _ = writeln!(
        s,
        "compared {} entries and {} least values; moved {}, added {}, removed {}; moved = {}, digits_changed = {}",
        diff.compared,
        diff.least_compared,
        diff.moved.len() + diff.least_moved.len(),
        diff.added.len() + diff.least_added.len(),
        diff.removed.len() + diff.least_removed.len(),
        diff.count(),
        diff.digits_changed
    );
    for (corner, temp) in &diff.extrapolated {
        let _ = writeln!(s, "corner {corner} is extrapolated: {temp} C lies outside -40 to 125 C");
    }

    if !diff.moved.is_empty() || !diff.least_moved.is_empty() {
        let _ = writeln!(s, "\nMoved rows\n");
        let least_label = |g: &Group| format!("least {} {}{} {} {}", g.cell, g.flavour, crate::table::shown_view(&g.view), g.corner, g.age);
        let labels = diff.moved.iter().map(|m| m.key.to_string()).chain(diff.least_moved.iter().map(|m| least_label(&m.group)));
        let width = labels.map(|l| l.chars().count()).max().unwrap_or(0).max(LABEL_WIDTH);
        let _ = writeln!(
            s,
            "{:<width$} {:>10} {:>10} {:>8} {:>8}  cause",
            "entry",
            format!("old {unit}"),
            format!("new {unit}"),
            "shift %",
            "limit %"
        );
        for m in &diff.moved {
            let mark = if m.extrapolated { " (extrapolated)" } else { "" };
            let _ = writeln!(
                s,
                "{:<width$} {:>10.5} {:>10.5} {:>+8.2} {:>8.2}  {}{mark}",
                m.key.to_string(),
                m.old,
                m.new,
                shift_pct(m.new, m.old),
                100.0 * m.limit / m.old,
                m.verdict.text()
            );
        }
        for m in &diff.least_moved {
            let mark = if diff.extrapolated.contains_key(&m.group.corner) { " (extrapolated)" } else { "" };
            let _ = writeln!(
                s,
                "{:<width$} {:>10.5} {:>10.5} {:>+8.2} {:>8.2}  {}{mark}",
                least_label(&m.group),
                m.old,
                m.new,
                shift_pct(m.new, m.old),
                100.0 * m.limit / m.old,
                m.verdict.text()
            );
            let _ = writeln!(s, "    from {} (baseline {})", m.new_entry, m.old_entry);
        }
    }

    // Reruns behind each undetermined row
    let details: Vec<(String, &Vec<Trial>)> = diff
        .moved
        .iter()
        .filter_map(|m| match &m.verdict {
            Verdict::Undetermined(t) => Some((m.key.to_string(), t)),
            _ => None,
        })
        .chain(diff.least_moved.iter().filter_map(|m| match &m.verdict {
            Verdict::Undetermined(t) => Some((format!("least {}", m.group), t)),
            _ => None,
        }))
        .collect();
    if !details.is_empty() {
        let _ = writeln!(s, "\nCandidates of undetermined rows, each rerun with only that input restored\n");
        for (name, trials) in details {
            let _ = writeln!(s, "{name}");
            for t in trials {
                let verdict = if t.back { "back within the limit" } else { "still moved" };
                let verdict = match t.rerun {
                    Rerun::Value { .. } => verdict,
                    _ => "no verdict",
                };
                let _ = writeln!(s, "    {:<8} {}, {verdict}", t.cause.name(), rerun_text(&t.rerun, unit));
            }
        }
    }

    let lists: [(&str, Vec<String>); 5] = [
        ("Added entries", diff.added.iter().map(Key::to_string).collect()),
        ("Removed entries", diff.removed.iter().map(Key::to_string).collect()),
        ("Added least values", diff.least_added.iter().map(Group::to_string).collect()),
        ("Removed least values", diff.least_removed.iter().map(Group::to_string).collect()),
        ("Missed entries, not compared", diff.missed.iter().map(Key::to_string).collect()),
    ];
    for (title, names) in lists.iter().filter(|(_, n)| !n.is_empty()) {
        let _ = writeln!(s, "\n{title}\n");
        for name in names {
            let _ = writeln!(s, "{name}");
        }
    }
    if !diff.unbaselined.is_empty() {
        let _ = writeln!(s, "\nNo baseline rows, not compared\n");
        for group in &diff.unbaselined {
            let _ = writeln!(s, "{group}");
        }
    }
    if !diff.stale.is_empty() {
        let _ = writeln!(s, "\nStale provenance: rows that differ from the baseline without having moved\n");
        for (field, count) in &diff.stale {
            let _ = writeln!(s, "{field:<12} {count} rows");
        }
        let _ = writeln!(s, "\nRe-baseline once you accept the change, or a later move will list these as candidates.");
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::tests::row;
    use std::cell::RefCell;

    /// Answers reruns from a table of causes, and records what was asked.
    struct Fake {
        answers: BTreeMap<Cause, Rerun>,
        asked: RefCell<Vec<(String, Cause)>>,
    }

    impl Fake {
        fn new(answers: &[(Cause, Rerun)]) -> Fake {
            Fake { answers: answers.iter().cloned().collect(), asked: RefCell::new(Vec::new()) }
        }
    }

    impl Rerunner for Fake {
        fn rerun(&self, jobs: &[RerunJob]) -> Vec<Rerun> {
            jobs.iter()
                .map(|j| {
                    self.asked.borrow_mut().push((j.new.node.clone(), j.cause));
                    self.answers.get(&j.cause).cloned().unwrap_or(Rerun::Failed("no answer".into()))
                })
                .collect()
        }
    }

    fn value(q: f64) -> Rerun {
        Rerun::Value { qcrit: q, lo: q * 0.996, hi: q * 1.004 }
    }

    fn with_width(mut r: Row, width: f64) -> Row {
        r.lo = r.qcrit - width / 2.0;
        r.hi = r.qcrit + width / 2.0;
        r
    }

    fn least_of(rows: &[Row]) -> Vec<Least> {
        crate::table::least(rows, &BTreeSet::new())
    }

    fn run_diff(new: &[Row], old: &[Row], rerunner: &dyn Rerunner) -> Diff {
        diff((new, &least_of(new)), (old, &least_of(old)), &Scope::default(), &KitCards::new(), rerunner).unwrap()
    }

    #[test]
    fn a_flavour_is_compared_only_with_itself() {
        let flavoured = |flavour: &str, q: f64| Row { flavour: flavour.into(), ..row("DHLx1", "MH", q) };

        // An L row beside an R baseline of the same cell is a group with no baseline, not a move
        let d = run_diff(&[flavoured("L", 0.5)], &[flavoured("R", 0.7)], &Fake::new(&[]));
        assert_eq!(d.unbaselined, [Group::new("DHLx1", "L", "plain", "tt", "fresh")]);
        assert_eq!((d.compared, d.moved.len(), d.removed.len(), d.least_removed.len(), d.count()), (0, 0, 1, 1, 2));
        assert_eq!(d.removed[0].flavour, "R");

        // A run of L alone leaves the R rows of the baseline alone
        let scope = Scope { cells: BTreeSet::from([("DHLx1".to_string(), "L".to_string())]), ..Scope::default() };
        let old = [flavoured("R", 0.7), flavoured("L", 0.5)];
        let new = [flavoured("L", 0.56)];
        let d = diff((&new, &least_of(&new)), (&old, &least_of(&old)), &scope, &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!((d.compared, d.moved.len(), d.removed.len(), d.least_moved.len()), (1, 1, 0, 1));
        assert_eq!(d.moved[0].key.flavour, "L");
        assert_eq!(d.least_moved[0].group, Group::new("DHLx1", "L", "plain", "tt", "fresh"));

        // A miss of the L entry excuses the L least value only
        let all = Scope::default();
        let missed_l = Scope { missed: BTreeSet::from([flavoured("L", 0.5).key()]), ..Scope::default() };
        let (new, old) = ([flavoured("R", 0.7)], [flavoured("R", 0.7), flavoured("L", 0.5)]);
        let run = |scope: &Scope| diff((&new, &least_of(&new)), (&old, &least_of(&old)), scope, &KitCards::new(), &Fake::new(&[])).unwrap();
        let (d, excused) = (run(&all), run(&missed_l));
        assert_eq!((d.removed.len(), d.least_removed.len()), (1, 1), "without the miss the L row and least value are removed");
        assert_eq!((excused.missed.len(), excused.removed.len(), excused.least_removed.len(), excused.count()), (1, 0, 0, 0));
        let missed_r = Scope { missed: BTreeSet::from([flavoured("R", 0.7).key()]), ..Scope::default() };
        assert_eq!(run(&missed_r).least_removed, [Group::new("DHLx1", "L", "plain", "tt", "fresh")], "an R miss does not excuse L");
    }

    #[test]
    fn moved_just_past_and_under_five_percent_both_ways() {
        // Narrow brackets, so 5% of the baseline sets the limit
        for (new, moved) in [(1.0501, true), (1.0499, false), (0.9499, true), (0.9501, false)] {
            eprintln!("old 1.0, new {new}, widths 0.01: moved {moved}");
            assert_eq!(has_moved(new, 0.01, 1.0, 0.01), moved, "{new}");
        }
    }

    #[test]
    fn moved_just_past_and_under_the_wider_bracket_both_ways() {
        // A bracket of 0.08 exceeds 5% of 1.0, on either side
        for (new_width, old_width) in [(0.08, 0.01), (0.01, 0.08)] {
            for (new, moved) in [(1.0801, true), (1.0799, false), (0.9199, true), (0.9201, false)] {
                eprintln!("old 1.0, new {new}, widths {new_width} and {old_width}: moved {moved}");
                assert_eq!(has_moved(new, new_width, 1.0, old_width), moved, "{new} {new_width} {old_width}");
            }
        }
        assert_eq!(moved_limit(1.0, 0.02, 0.08), 0.08);
        assert_eq!(moved_limit(1.0, 0.08, 0.02), 0.08);
        assert_eq!(moved_limit(2.0, 0.02, 0.03), 0.1);
    }

    #[test]
    fn each_field_belongs_to_one_cause() {
        let old = row("DHLx1", "MH", 0.7);
        let kit = KitCards::from([
            (PathBuf::from("/kit/7nm_TT.pm"), "tt".to_string()),
            (PathBuf::from("/kit/7nm_SS.pm"), "ss".to_string()),
        ]);
        let cases: Vec<(&str, Box<dyn Fn(&mut Row)>, Cause)> = vec![
            ("card_sha", Box::new(|r: &mut Row| r.card_sha = "c2".into()), Cause::Model),
            ("osdi_sha", Box::new(|r: &mut Row| r.osdi_sha = "o2".into()), Cause::Model),
            ("ageing_sha", Box::new(|r: &mut Row| r.ageing_sha = "a2".into()), Cause::Age),
            ("options", Box::new(|r: &mut Row| r.options = "reltol=1e-3 abstol=1e-12 method=gear maxstep=1ps".into()), Cause::Option),
            ("vdd", Box::new(|r: &mut Row| r.vdd = 0.65), Cause::Corner),
            ("temp", Box::new(|r: &mut Row| r.temp = 150.0), Cause::Corner),
            ("netlist_sha", Box::new(|r: &mut Row| r.netlist_sha = "n2".into()), Cause::Netlist),
            ("pulse", Box::new(|r: &mut Row| r.pulse = "tau_rise=2ps tau_fall=40ps".into()), Cause::Pulse),
            ("ngspice", Box::new(|r: &mut Row| r.ngspice = "ngspice-46".into()), Cause::Bench),
            ("bench_sha", Box::new(|r: &mut Row| r.bench_sha = "b2".into()), Cause::Bench),
        ];
        for (field, change, cause) in cases {
            let mut new = old.clone();
            change(&mut new);
            eprintln!("{field} differs: {}", cause.name());
            assert_eq!(differing_fields(&new, &old, &kit), [(field, cause)]);
        }
        assert!(differing_fields(&old, &old, &kit).is_empty());

        // A switch between kit cards is a corner change, an edited or copied card a model change
        let (mut tt, mut ss) = (old.clone(), old.clone());
        tt.card = "/kit/7nm_TT.pm".into();
        ss.card = "/kit/7nm_SS.pm".into();
        ss.card_sha = "s".into();
        assert_eq!(differing_fields(&ss, &tt, &kit), [("card", Cause::Corner)]);
        assert_eq!(differing_fields(&tt, &ss, &kit), [("card", Cause::Corner)]);
        let mut copy = ss.clone();
        copy.card = "/work/7nm_TT_edited.pm".into();
        assert_eq!(differing_fields(&copy, &tt, &kit), [("card_sha", Cause::Model)]);
    }

    #[test]
    fn one_candidate_is_named_and_none_is_unexplained() {
        let old = vec![row("DHLx1", "MH", 0.7)];
        let mut new = old.clone();
        new[0].qcrit = 0.8;
        let d = run_diff(&new, &old, &Fake::new(&[]));
        assert_eq!(d.moved[0].verdict, Verdict::Unexplained);
        assert_eq!(d.count(), 2, "the entry and its least value");

        new[0].pulse = "tau_rise=2ps tau_fall=40ps".into();
        let fake = Fake::new(&[]);
        let d = run_diff(&new, &old, &fake);
        assert_eq!(d.moved[0].verdict, Verdict::Named(Cause::Pulse));
        assert_eq!(d.least_moved[0].verdict, Verdict::Named(Cause::Pulse));
        assert!(fake.asked.borrow().is_empty(), "one candidate needs no rerun");
    }

    #[test]
    fn several_candidates_are_settled_by_the_one_restore_that_brings_it_back() {
        let old = vec![row("DHLx1", "MH", 0.7)];
        let mut new = old.clone();
        new[0].qcrit = 0.8;
        new[0].card_sha = "c2".into();
        new[0].bench_sha = "b2".into();

        // Restoring the card brings it back; the bench cannot be restored
        let fake = Fake::new(&[(Cause::Model, value(0.701)), (Cause::Bench, Rerun::CannotRestore("the bench".into()))]);
        let d = run_diff(&new, &old, &fake);
        assert_eq!(d.moved[0].verdict, Verdict::Named(Cause::Model));
        assert_eq!(fake.asked.borrow().len(), 2);

        // The old card is gone
        let fake = Fake::new(&[
            (Cause::Model, Rerun::CannotRestore("gone".into())),
            (Cause::Bench, Rerun::CannotRestore("the bench".into())),
        ]);
        let d = run_diff(&new, &old, &fake);
        assert_eq!(d.moved[0].verdict.text(), "undetermined: model, bench");

        // Neither restore alone brings it back
        new[0].card_sha = old[0].card_sha.clone();
        new[0].bench_sha = old[0].bench_sha.clone();
        new[0].vdd = 0.65;
        new[0].pulse = "tau_rise=2ps tau_fall=40ps".into();
        let d = run_diff(&new, &old, &Fake::new(&[(Cause::Corner, value(0.75)), (Cause::Pulse, value(0.76))]));
        assert_eq!(d.moved[0].verdict.text(), "undetermined: corner, pulse");
        let text = render(&d, "test", "fC");
        assert!(text.contains("0.75000 fC, still moved") && text.contains("0.76000 fC, still moved"), "{text}");

        // Both restores bring it back, in either order of the answers
        for answers in [[(Cause::Corner, value(0.7)), (Cause::Pulse, value(0.71))], [(Cause::Pulse, value(0.7)), (Cause::Corner, value(0.71))]] {
            let d = run_diff(&new, &old, &Fake::new(&answers));
            assert_eq!(d.moved[0].verdict.text(), "undetermined: corner, pulse");
        }
    }

    #[test]
    fn a_rerun_that_fails_or_does_not_converge_settles_nothing() {
        let old = vec![row("DHLx1", "MH", 0.7)];
        let mut new = old.clone();
        new[0].qcrit = 0.8;
        new[0].options = "reltol=1e-3 abstol=1e-12 method=gear maxstep=1ps".into();
        new[0].pulse = "tau_rise=2ps tau_fall=40ps".into();
        let fake = Fake::new(&[(Cause::Option, Rerun::Unconverged("steps ran out".into())), (Cause::Pulse, Rerun::Failed("ngspice".into()))]);
        let d = run_diff(&new, &old, &fake);
        assert_eq!(d.moved[0].verdict.text(), "undetermined: option, pulse");
    }

    #[test]
    fn stale_fields_are_counted_and_cause_nothing() {
        let old = vec![row("DHLx1", "MH", 0.7), row("DHLx1", "MS", 0.9)];
        let mut new = old.clone();
        for r in &mut new {
            r.bench_sha = "b2".into();
        }
        new[1].qcrit = 0.901;
        let d = run_diff(&new, &old, &Fake::new(&[]));
        assert_eq!(d.count(), 0);
        assert_eq!(d.stale.get("bench_sha"), Some(&2));
        assert!(render(&d, "test", "fC").contains("bench_sha    2 rows"));
    }

    #[test]
    fn digits_changed_counts_every_differing_value_moved_or_not() {
        let old = vec![row("DHLx1", "MH", 0.7), row("DHLx1", "MS", 0.9), row("DHLx1", "net088", 1.0)];
        let mut new = old.clone();
        // Up by the table's last digit, and down by 10%
        new[1].qcrit = 0.900001;
        new[2].qcrit = 0.9;
        let d = run_diff(&new, &old, &Fake::new(&[]));
        assert_eq!((d.digits_changed, d.moved.len()), (2, 1));
        assert!(render(&d, "test", "fC").contains("moved = 1, digits_changed = 2"), "{}", render(&d, "test", "fC"));
        // The same two rows, the other way round
        let back = run_diff(&old, &new, &Fake::new(&[]));
        assert_eq!((back.digits_changed, back.moved.len()), (2, 1));
        assert_eq!(run_diff(&old, &old, &Fake::new(&[])).digits_changed, 0);
    }

    #[test]
    fn added_removed_and_missed_entries_are_named() {
        let old = vec![row("DHLx1", "MH", 0.7), row("DHLx1", "MS", 0.9), row("DHLx1", "net088", 1.0)];
        let new = vec![row("DHLx1", "MH", 0.7), row("DHLx1", "QN", 0.95)];
        let mut scope = Scope::default();
        scope.missed.insert(old[2].key());
        let d = diff((&new, &least_of(&new)), (&old, &least_of(&old)), &scope, &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!(d.added.iter().map(|k| k.node.as_str()).collect::<Vec<_>>(), ["QN"]);
        assert_eq!(d.removed.iter().map(|k| k.node.as_str()).collect::<Vec<_>>(), ["MS"]);
        assert_eq!(d.missed.iter().map(|k| k.node.as_str()).collect::<Vec<_>>(), ["net088"]);
        assert_eq!(d.count(), 2);
    }

    #[test]
    fn a_group_with_no_baseline_row_is_listed_not_counted() {
        let old = vec![row("DHLx1", "MH", 0.7)];
        let mut hot = row("DHLx1", "MH", 0.6);
        hot.corner = "hot".into();
        let d = run_diff(&[hot], &old, &Fake::new(&[]));
        assert_eq!(d.count(), 0);
        assert_eq!(d.unbaselined, [Group::new("DHLx1", "R", "plain", "hot", "fresh")]);
    }

    #[test]
    fn cells_and_corners_outside_the_scope_are_not_compared() {
        let mut ff = row("DHLx1", "MH", 1.0);
        ff.corner = "ff".into();
        let old = vec![row("DHLx1", "MH", 0.7), row("DLLx2", "MH", 0.8), ff];
        let new = vec![row("DHLx1", "MH", 0.7)];
        let scope = Scope { corners: BTreeSet::from(["tt".to_string()]), cells: BTreeSet::from([("DHLx1".to_string(), "R".to_string())]), ..Scope::default() };
        let d = diff((&new, &least_of(&new)), (&old, &least_of(&old)), &scope, &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!((d.compared, d.count()), (1, 0));
    }

    #[test]
    fn ages_outside_the_scope_are_not_compared() {
        let mut aged = row("DHLx1", "MH", 0.6);
        aged.age = "10y".into();
        let old = vec![row("DHLx1", "MH", 0.7), aged.clone()];
        let new = vec![row("DHLx1", "MH", 0.7)];
        let fresh_only = Scope { ages: BTreeSet::from(["fresh".to_string()]), ..Scope::default() };
        let d = diff((&new, &least_of(&new)), (&old, &least_of(&old)), &fresh_only, &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!((d.compared, d.count()), (1, 0));

        // Every age in scope: the aged row and its least value are removed
        let d = diff((&new, &least_of(&new)), (&old, &least_of(&old)), &Scope::default(), &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!((d.removed.len(), d.least_removed.len()), (1, 1));
    }

    #[test]
    fn least_values_are_diffed_as_stored() {
        // Same entries, but the stored least value of the new side took the greatest
        let old = vec![row("DHLx1", "MH", 0.7), row("DHLx1", "MS", 0.9)];
        let mut new = old.clone();
        for r in &mut new {
            r.bench_sha = "b2".into();
        }
        let mut greatest = least_of(&new);
        greatest[0].qcrit = 0.9;
        greatest[0].node = "MS".into();
        let d = diff((&new, &greatest), (&old, &least_of(&old)), &Scope::default(), &KitCards::new(), &Fake::new(&[])).unwrap();
        assert!(d.moved.is_empty());
        assert_eq!(d.least_moved.len(), 1);
        assert_eq!(d.least_moved[0].verdict, Verdict::Named(Cause::Bench));
        assert_eq!(d.count(), 1);

        // The other way round, a baseline holding the greatest
        let d = diff((&old, &least_of(&old)), (&new, &greatest), &Scope::default(), &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!(d.least_moved.len(), 1);

        // A least value that vanished is removed
        let d = diff((&new, &[]), (&old, &least_of(&old)), &Scope::default(), &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!(d.least_removed.len(), 1);
    }

    #[test]
    fn a_pair_compares_a_corner_of_its_own_name() {
        let old = vec![row("DHLx1", "MH", 0.7)];
        let mut hot = row("DHLx1", "MH", 0.6);
        hot.corner = "hot".into();
        hot.temp = 150.0;
        hot.extrapolated = true;
        let scope = Scope { pairs: BTreeMap::from([("hot".to_string(), "tt".to_string())]), ..Scope::default() };
        let new = vec![hot];
        let d = diff((&new, &least_of(&new)), (&old, &least_of(&old)), &scope, &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!(d.moved.len(), 1);
        assert_eq!(d.moved[0].verdict, Verdict::Named(Cause::Corner));
        assert_eq!(d.moved[0].fields, ["temp"]);
        let text = render(&d, "test", "fC");
        assert!(text.contains("corner hot is extrapolated") && text.contains("corner (extrapolated)"), "{text}");
    }

    #[test]
    fn two_corners_may_pair_with_one() {
        let old = vec![row("DHLx1", "MH", 0.7)];
        let (mut hot, mut cold) = (row("DHLx1", "MH", 0.6), row("DHLx1", "MH", 0.8));
        hot.corner = "hot".into();
        hot.temp = 150.0;
        cold.corner = "cold".into();
        cold.temp = -55.0;
        let pairs = BTreeMap::from([("hot".to_string(), "tt".to_string()), ("cold".to_string(), "tt".to_string())]);
        let scope = Scope { pairs, ..Scope::default() };
        let new = vec![hot, cold];
        let d = diff((&new, &least_of(&new)), (&old, &least_of(&old)), &scope, &KitCards::new(), &Fake::new(&[])).unwrap();
        assert_eq!((d.moved.len(), d.least_moved.len(), d.count()), (2, 2, 4));
    }

    #[test]
    fn a_moved_row_reads_old_new_and_cause() {
        let old = vec![with_width(row("DHLx1", "MH", 0.7), 0.006)];
        let mut new = vec![with_width(row("DHLx1", "MH", 0.75), 0.006)];
        new[0].pulse = "tau_rise=2ps tau_fall=40ps".into();
        let text = render(&run_diff(&new, &old, &Fake::new(&[])), "test", "fC");
        eprintln!("{text}");
        let line = text.lines().find(|l| l.starts_with("DHLx1 R master MH")).unwrap();
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(&words[words.len() - 5..], ["0.70000", "0.75000", "+7.14", "5.00", "pulse"]);
    }

    #[test]
    fn a_label_past_the_column_widens_it_for_every_row() {
        let long = |qcrit: f64| Row { view: "extracted".into(), node: "net088".into(), latch: "latch".into(), ..row("DHLx1", "MH", qcrit) };
        let old = vec![long(1.0), row("DHLx1", "MH", 0.7)];
        let mut new = vec![long(1.2), row("DHLx1", "MH", 0.8)];
        for r in &mut new {
            r.pulse = "tau_rise=2ps tau_fall=40ps".into();
        }
        let text = render(&run_diff(&new, &old, &Fake::new(&[])), "test", "fC");
        eprintln!("{text}");
        let label = "DHLx1 R extracted latch net088 held 0 clock 1 tt fresh";
        assert!(label.len() > LABEL_WIDTH);
        let rows: Vec<&str> = text.lines().filter(|l| l.starts_with("entry") || l.starts_with("DHLx1") || l.starts_with("least")).collect();
        assert!(rows.iter().any(|l| l.starts_with(label)), "{text}");
        let columns: Vec<usize> = rows.iter().map(|l| l.find("  cause").map_or_else(|| l.rfind("pulse").unwrap(), |c| c + 2)).collect();
        assert!(rows.len() >= 3 && columns.iter().all(|c| *c == columns[0]), "{columns:?}\n{text}");
    }

    #[test]
    fn a_moved_least_value_reads_shift_and_limit() {
        // 0.600 to 0.690 with a 0.080 baseline bracket: shift 100 x 0.090 / 0.600 = +15.00,
        // limit the bracket, wider than 5% of 0.600, so 100 x 0.080 / 0.600 = 13.33
        let old = vec![with_width(row("DHLx1", "MH", 0.6), 0.08)];
        let mut new = vec![with_width(row("DHLx1", "MH", 0.69), 0.006)];
        new[0].pulse = "tau_rise=2ps tau_fall=40ps".into();
        let text = render(&run_diff(&new, &old, &Fake::new(&[])), "test", "fC");
        eprintln!("{text}");
        for start in ["DHLx1 R master MH", "least DHLx1 R tt fresh"] {
            let line = text.lines().find(|l| l.starts_with(start)).unwrap();
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(&words[words.len() - 5..], ["0.60000", "0.69000", "+15.00", "13.33", "pulse"], "{start}");
        }
    }
}
