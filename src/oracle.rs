//! Runs of an entry

use crate::cell::{Cell, Entry};
use crate::deck;
use crate::entry_deck::{CornerRun, Varied};
use crate::playback::{self, classify, Playback};
use crate::search::{search, Oracle, Outcome, Polarity, SearchResult, Settings};
use crate::stress::{node_voltages, Aged};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Delivered charge may differ from the asked charge by this share
pub const CHARGE_TOLERANCE_PCT: f64 = 1.0;
/// Delivered charge of the zero-charge reference run must stay below this
pub const REFERENCE_CHARGE_LIMIT: f64 = 1e-6;

/// Check the delivered charge and return its error in percent.
pub fn charge_error_pct(asked: f64, delivered: f64) -> Result<f64> {
    if asked == 0.0 {
        if delivered.abs() >= REFERENCE_CHARGE_LIMIT {
            bail!("the zero-charge run delivered {delivered:e}");
        }
        return Ok(0.0);
    }
    let error = 100.0 * (delivered - asked).abs() / asked;
    if error.is_nan() || error > CHARGE_TOLERANCE_PCT {
        bail!("delivered {delivered:.5} for {asked:.5} ({error:.2}% off); the window is too short or maxstep too coarse");
    }
    Ok(error)
}

/// One entry as the search sees it: its decks, their outcomes, and the largest charge error and window so far.
pub(crate) struct EntryOracle<'a> {
    pub(crate) context: &'a CornerRun<'a>,
    pub(crate) cell: &'a Cell,
    pub(crate) entry: &'a Entry,
    pub(crate) aged: Option<&'a Aged<'a>>,
    pub(crate) varied: Option<&'a Varied>,
    pub(crate) charge_error_pct: f64,
    pub(crate) widest_window: u32,
}

impl<'a> EntryOracle<'a> {
    pub(crate) fn new(context: &'a CornerRun<'a>, cell: &'a Cell, entry: &'a Entry, aged: Option<&'a Aged<'a>>, varied: Option<&'a Varied>) -> Self {
        EntryOracle { context, cell, entry, aged, varied, charge_error_pct: 0.0, widest_window: 1 }
    }

    /// The same entry in another context, such as a raised supply, with its charge error counted afresh.
    pub(crate) fn with_context<'b>(&self, context: &'b CornerRun<'b>) -> EntryOracle<'b>
    where
        'a: 'b,
    {
        EntryOracle { context, charge_error_pct: 0.0, ..*self }
    }

    pub(crate) fn render(&self, kind: &'static str, charge: f64, polarity: Polarity, window: u32) -> Result<deck::Deck> {
        self.context.render_varied(self.cell, self.entry, self.aged, self.varied, kind, charge, polarity, window)
    }

    /// Run one search deck and judge it.
    pub(crate) fn judge(&mut self, charge: f64, polarity: Polarity, window: u32) -> Result<(Outcome, BTreeMap<String, f64>)> {
        let deck = self.render("search", charge, polarity, window)?;
        let values = self.context.pool.simulate(&deck)?;
        let vdd = self.context.corner.vdd;

        let error = charge_error_pct(charge, values["qdel"]).with_context(|| format!("deck {}", deck.label))?;
        self.charge_error_pct = self.charge_error_pct.max(error);

        // Check that the stimulus set the held state
        let entry = self.entry;
        if playback::classify_before(&values, &entry.judged, &entry.expected, &entry.unchecked, vdd)? != Outcome::Intact {
            bail!(
                "deck {}: the stimulus did not set the held state before the strike ({})",
                deck.label,
                playback::levels_text(&values, "pre", &self.entry.judged)
            );
        }
        self.widest_window = self.widest_window.max(window);
        Ok((classify(&values, "end", &self.entry.expected, vdd)?, values))
    }
}

impl Oracle for EntryOracle<'_> {
    fn run(&mut self, charge: f64, polarity: Polarity, window: u32) -> Result<Outcome> {
        Ok(self.judge(charge, polarity, window)?.0)
    }
}

/// Run the zero-charge reference of an entry, aged or varied or neither, which must hold the state to the window end.
pub fn reference_run(context: &CornerRun, cell: &Cell, entry: &Entry, aged: Option<&Aged>, varied: Option<&Varied>) -> Result<BTreeMap<String, f64>> {
    let mut oracle = EntryOracle::new(context, cell, entry, aged, varied);
    reference(&mut oracle)
}

pub(crate) fn reference(oracle: &mut EntryOracle) -> Result<BTreeMap<String, f64>> {
    let (outcome, values) = oracle.judge(0.0, Polarity::Sink, 1)?;
    if outcome != Outcome::Intact {
        bail!("{}: the zero-charge reference run is {outcome:?}", oracle.entry.label(&oracle.context.corner.name));
    }
    Ok(values)
}

/// Run one charge of an entry, varied or not, in the first window and judge it as a search run; return its outcome and delivered charge.
pub fn judge_charge(
    context: &CornerRun,
    cell: &Cell,
    entry: &Entry,
    aged: Option<&Aged>,
    varied: Option<&Varied>,
    charge: f64,
    polarity: Polarity,
) -> Result<(Outcome, f64)> {
    let mut oracle = EntryOracle::new(context, cell, entry, aged, varied);
    let (outcome, values) = oracle.judge(charge, polarity, 1)?;
    Ok((outcome, values["qdel"]))
}

/// Search an entry's Qcrit after its reference run, with no playback.
pub fn search_entry(context: &CornerRun, cell: &Cell, entry: &Entry, aged: Option<&Aged>, warm: Option<f64>) -> Result<SearchResult> {
    let mut oracle = EntryOracle::new(context, cell, entry, aged, None);
    let values = reference(&mut oracle)?;
    search_after(&mut oracle, &values, warm)
}

/// Search from a reference run, first in the polarity that moves the struck node towards the other rail.
pub(crate) fn search_after(oracle: &mut EntryOracle, reference: &BTreeMap<String, f64>, warm: Option<f64>) -> Result<SearchResult> {
    let context = oracle.context;
    let index = oracle.entry.judged.iter().position(|n| *n == oracle.entry.node).context("struck node is judged")?;
    let node_high = reference[&format!("pre_{index}")] > context.corner.vdd / 2.0;
    let first = Polarity::towards_other_rail(node_high);
    let mut settings = Settings::new(context.pulse.ceiling_fc);
    settings.warm = warm;
    search(oracle, first, &settings)
}

/// Write an entry's playback deck at its Qcrit and play it at 0.95 and 1.05 of it.
pub(crate) fn write_and_play(oracle: &EntryOracle, found: &SearchResult, path: &Path) -> Result<Playback> {
    let polarity = found.polarity.context("a converged search names its polarity")?;
    let deck = oracle.render("playback", found.estimate, polarity, oracle.widest_window)?;
    std::fs::write(path, &deck.text).with_context(|| format!("{}: cannot write", path.display()))?;
    playback::play_entry(oracle.context.pool, path, found)
}

/// What one search of a varied entry gave.
#[derive(Clone, Debug)]
pub struct Sampled {
    pub search: SearchResult,
    /// Node voltages of the sample's own reference run before the strike
    pub reference: BTreeMap<String, f64>,
    pub charge_error_pct: f64,
    /// Widest window of the search, which its playback deck takes
    pub window: u32,
}

/// Search an entry with threshold shifts on its devices, warm from `warm`, with no playback.
pub fn search_varied(
    context: &CornerRun,
    cell: &Cell,
    entry: &Entry,
    aged: Option<&Aged>,
    varied: &Varied,
    warm: Option<f64>,
) -> Result<Sampled> {
    let mut oracle = EntryOracle::new(context, cell, entry, aged, Some(varied));
    let values = reference(&mut oracle)?;
    let search = search_after(&mut oracle, &values, warm)?;
    Ok(Sampled {
        search,
        reference: node_voltages(cell, &values)?,
        charge_error_pct: oracle.charge_error_pct,
        window: oracle.widest_window,
    })
}

/// Write the playback deck of a varied entry at its Qcrit, and play it at both points.
pub fn play_varied(
    context: &CornerRun,
    cell: &Cell,
    entry: &Entry,
    aged: Option<&Aged>,
    varied: &Varied,
    sampled: &Sampled,
    path: &Path,
) -> Result<Playback> {
    let mut oracle = EntryOracle::new(context, cell, entry, aged, Some(varied));
    oracle.widest_window = sampled.window;
    write_and_play(&oracle, &sampled.search, path)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn charge_error_just_inside_and_past_one_percent() {
        assert!((charge_error_pct(1.0, 1.0099).unwrap() - 0.99).abs() < 1e-9);
        assert!((charge_error_pct(1.0, 0.9901).unwrap() - 0.99).abs() < 1e-9);
        assert!(charge_error_pct(1.0, 1.0101).is_err());
        assert!(charge_error_pct(1.0, 0.9899).is_err());
        assert!(charge_error_pct(1.0, f64::NAN).is_err());
    }

    #[test]
    fn reference_charge_just_inside_and_past_its_limit() {
        assert_eq!(charge_error_pct(0.0, 0.9e-6).unwrap(), 0.0);
        assert!(charge_error_pct(0.0, 1.1e-6).is_err());
        assert!(charge_error_pct(0.0, -1.1e-6).is_err());
    }

    #[test]
    fn reference_charge_exactly_at_its_limit_is_refused() {
        let below = f64::from_bits(REFERENCE_CHARGE_LIMIT.to_bits() - 1);
        for delivered in [below, -below] {
            assert_eq!(charge_error_pct(0.0, delivered).unwrap(), 0.0, "{delivered:e}");
        }
        for delivered in [REFERENCE_CHARGE_LIMIT, -REFERENCE_CHARGE_LIMIT] {
            let err = charge_error_pct(0.0, delivered).unwrap_err().to_string();
            assert!(err.contains("zero-charge run delivered"), "{delivered:e}: {err}");
        }
    }
}
