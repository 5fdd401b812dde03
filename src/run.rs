//! Characterisation run

use crate::cell::{Cell, Entry};
use crate::entry_deck::CornerRun;
use crate::nbti::FRESH;
use crate::oracle::{reference, search_after, write_and_play, EntryOracle};
use crate::playback::Playback;
use crate::search::SearchResult;
use crate::stress::{node_voltages, AgeShift, Aged};
use crate::supply::{supply_check, SupplyCheck};
use crate::table::Key;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::Mutex;

/// The outcome of one entry.
#[derive(Clone, Debug)]
pub struct EntryResult {
    pub entry: Entry,
    pub corner: String,
    /// Age name, `fresh` for the unaged entry
    pub age: String,
    pub dvth_mv: f64,
    /// `none` for a fresh entry
    pub ageing_sha: String,
    pub stressed: Vec<String>,
    /// Node voltages of the zero-charge reference run before the strike
    pub reference: Option<BTreeMap<String, f64>>,
    pub supply: Option<SupplyCheck>,
    pub search: Option<SearchResult>,
    pub playback: Option<Playback>,
    /// Playback deck, relative to the output folder
    pub deck: Option<PathBuf>,
    pub charge_error_pct: f64,
    pub failure: Option<String>,
}

impl EntryResult {
    /// An entry at a corner and age, with nothing run yet.
    fn unrun(context: &CornerRun, entry: &Entry, shift: Option<&AgeShift>) -> EntryResult {
        EntryResult {
            entry: entry.clone(),
            corner: context.corner.name.clone(),
            age: shift.map_or(FRESH.to_string(), |s| s.name.clone()),
            dvth_mv: shift.map_or(0.0, |s| s.dvth_mv),
            ageing_sha: shift.map_or("none".to_string(), |s| s.ageing_sha.clone()),
            stressed: Vec::new(),
            reference: None,
            supply: None,
            search: None,
            playback: None,
            deck: None,
            charge_error_pct: 0.0,
            failure: None,
        }
    }

    /// Written to the table: converged and both playback points behaved.
    pub fn written(&self) -> bool {
        self.failure.is_none()
            && self.search.as_ref().is_some_and(|s| s.converged)
            && self.playback.as_ref().is_some_and(|p| p.passed())
    }
}

/// Characterise one entry: reference run, search, playback deck, playback and the supply rule.
///
/// The search starts warm from `warm`, the entry's baseline value, where there is one.
pub fn run_entry(context: &CornerRun, cell: &Cell, entry: &Entry, aged: Option<&Aged>, warm: Option<f64>) -> EntryResult {
    let mut result = EntryResult::unrun(context, entry, aged.map(|a| a.shift));
    result.stressed = aged.map_or(Vec::new(), |a| a.stressed.clone());
    let mut oracle = EntryOracle::new(context, cell, entry, aged, None);
    let outcome = characterise(&mut oracle, &mut result, warm);
    result.charge_error_pct = result.charge_error_pct.max(oracle.charge_error_pct);
    if let Err(e) = outcome {
        result.failure = Some(format!("{e:#}"));
    }
    result
}

/// Characterise a fresh entry, then the same entry at each age of its corner.
///
/// An aged entry takes its stress set from the fresh reference run, and its search starts
/// warm from its own baseline value, else from the fresh Qcrit of this run. With no
/// baseline at all (`warm` None) every search starts cold.
/// `done` is called with each result as it is made, for progress.
pub fn run_ages(
    context: &CornerRun,
    cell: &Cell,
    entry: &Entry,
    shifts: &[AgeShift],
    warm: Option<&BTreeMap<Key, f64>>,
    done: &dyn Fn(&EntryResult),
) -> Vec<EntryResult> {
    let corner = &context.corner.name;
    let baseline = |age: &str| warm.and_then(|w| w.get(&entry.key(corner, age)).copied());
    let fresh = run_entry(context, cell, entry, None, baseline(FRESH));
    done(&fresh);
    let fresh_qcrit = fresh.search.as_ref().filter(|s| s.converged).map(|s| s.estimate);
    let mut results = Vec::new();
    for shift in shifts {
        let start = aged_start(warm.is_some(), baseline(&shift.name), fresh_qcrit);
        let stressed = match &fresh.reference {
            Some(voltages) => cell.stressed_devices(voltages, context.corner.vdd),
            None => Err(anyhow::anyhow!("no stress set, because the fresh entry's reference run did not complete")),
        };
        let aged = match stressed {
            Ok(stressed) => run_entry(context, cell, entry, Some(&Aged { shift, stressed }), start),
            Err(e) => EntryResult { failure: Some(format!("{e:#}")), ..EntryResult::unrun(context, entry, Some(shift)) },
        };
        done(&aged);
        results.push(aged);
    }
    results.insert(0, fresh);
    results
}

/// Start of an aged search: its baseline value, else the fresh Qcrit of this run; cold in a run with no baseline.
fn aged_start(has_baseline: bool, baseline: Option<f64>, fresh_qcrit: Option<f64>) -> Option<f64> {
    if has_baseline {
        baseline.or(fresh_qcrit)
    } else {
        None
    }
}

fn characterise(oracle: &mut EntryOracle, result: &mut EntryResult, warm: Option<f64>) -> Result<()> {
    let context = oracle.context;
    let values = reference(oracle)?;
    result.reference = Some(node_voltages(oracle.cell, &values)?);
    let found = search_after(oracle, &values, warm)?;
    let converged = found.converged;
    result.search = Some(found.clone());
    if !converged {
        return Ok(());
    }
    let polarity = found.polarity.context("a converged search names its polarity")?;

    // Write the playback deck and play it at both points
    let file = format!("{}.sp", oracle.entry.file_stem(&context.corner.name, &result.age));
    result.deck = Some(PathBuf::from("decks").join(&context.corner.name).join(&file));
    result.playback = Some(write_and_play(oracle, &found, &context.deck_dir.join(&file))?);

    let (check, charge_error) = supply_check(oracle, &found, polarity)?;
    result.supply = Some(check);
    result.charge_error_pct = result.charge_error_pct.max(charge_error);
    Ok(())
}

/// Characterise every entry of every cell at one or more corners.
///
/// `entries` holds each cell's entries, which are the same at every corner, and
/// `warm` the baseline values that searches start from, None for a cold run.
pub fn run_all(
    contexts: &[CornerRun],
    cells: &[Cell],
    entries: &[Vec<Entry>],
    warm: Option<&BTreeMap<Key, f64>>,
) -> Result<Vec<EntryResult>> {
    anyhow::ensure!(cells.len() == entries.len(), "{} cells but {} entry lists", cells.len(), entries.len());
    let mut jobs = Vec::new();
    for (k, context) in contexts.iter().enumerate() {
        std::fs::create_dir_all(&context.deck_dir)
            .with_context(|| format!("{}: cannot make the deck folder", context.deck_dir.display()))?;
        for (cell, list) in cells.iter().zip(entries) {
            let shifts = context.ages_of(cell)?;
            for entry in list {
                jobs.push((k, cell, entry, shifts));
            }
        }
    }
    let pool = contexts.first().map(|c| c.pool).context("no corner to run")?;
    let results = Mutex::new(Vec::new());
    let thread_pool = rayon::ThreadPoolBuilder::new().num_threads(pool.workers).build()?;
    thread_pool.install(|| {
        jobs.par_iter().enumerate().for_each(|(index, (k, cell, entry, shifts))| {
            let context = &contexts[*k];
            let done = |result: &EntryResult| {
                let label = format!("{} {}", entry.label(&context.corner.name), result.age);
                pool.entry_done(&label);
                if let Some(why) = &result.failure {
                    eprintln!("failed {label}: {why}");
                }
            };
            for (age, result) in run_ages(context, cell, entry, shifts, warm, &done).into_iter().enumerate() {
                results.lock().expect("result list").push(((index, age), result));
            }
        })
    });
    pool.finish();
    if let Some(reason) = pool.stopped() {
        bail!("the run stopped: {reason}");
    }

    // Keep the order of the jobs, whatever order they finished in
    let mut results = results.into_inner().expect("result list");
    results.sort_by_key(|(index, _)| *index);
    Ok(results.into_iter().map(|(_, r)| r).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_aged_search_starts_from_its_baseline_else_the_fresh_value_and_cold_without_a_baseline() {
        assert_eq!(aged_start(true, Some(0.62), Some(0.70)), Some(0.62));
        assert_eq!(aged_start(true, None, Some(0.70)), Some(0.70));
        assert_eq!(aged_start(true, None, None), None);
        assert_eq!(aged_start(false, None, Some(0.70)), None);
    }
}
