//! Supply rule

use crate::entry_deck::CornerRun;
use crate::oracle::{reference, search_after, EntryOracle};
use crate::search::{Oracle, Outcome, Polarity, SearchResult, Settings};
use anyhow::Result;

/// Factor on the corner supply of the supply rule's run
pub const SUPPLY_RISE: f64 = 1.05;

/// The supply rule of one entry: one run at the raised supply at the nominal lower bracket end.
#[derive(Clone, Debug, PartialEq)]
pub struct SupplyCheck {
    /// Raised supply, V
    pub vdd: f64,
    /// Nominal bracket
    pub lo: f64,
    pub hi: f64,
    /// Outcome of the run at `lo` on the raised supply
    pub outcome: Outcome,
    /// Search on the raised supply, made when that run did not stay intact
    pub search: Option<SearchResult>,
}

impl SupplyCheck {
    /// Qcrit fell with the supply: the raised supply's upper bracket end lies below the nominal lower end.
    pub fn deviation(&self) -> bool {
        self.search.as_ref().is_some_and(|s| s.converged && s.hi < self.lo)
    }

    /// Why the check could not decide, when its search did not converge.
    pub fn undecided(&self) -> Option<String> {
        match &self.search {
            Some(s) if !s.converged => Some(s.reason.clone().unwrap_or_else(|| "no reason given".to_string())),
            _ => None,
        }
    }

    /// Counted in `supply_deviations`: a deviation, or a check that could not decide.
    pub fn counts(&self) -> bool {
        self.deviation() || self.undecided().is_some()
    }
}

/// Run the entry once at the raised supply at the nominal lower bracket end, and search it there if it flips.
pub(crate) fn supply_check(nominal: &EntryOracle, found: &SearchResult, polarity: Polarity) -> Result<(SupplyCheck, f64)> {
    let mut raised = nominal.context.corner.clone();
    raised.vdd = (raised.vdd * SUPPLY_RISE * 1e6).round() / 1e6;
    let context = CornerRun { corner: &raised, ..nominal.context.clone() };
    let mut oracle = nominal.with_context(&context);

    // Repeat an undecided run on a longer window, as the search does
    let mut outcome = Outcome::Undecided;
    let mut window = 1;
    for _ in 0..=Settings::new(context.pulse.ceiling_fc).window_doublings {
        outcome = oracle.run(found.lo, polarity, window)?;
        if outcome != Outcome::Undecided {
            break;
        }
        window *= 2;
    }
    let search = if outcome == Outcome::Intact {
        None
    } else {
        let values = reference(&mut oracle)?;
        Some(search_after(&mut oracle, &values, Some(found.estimate))?)
    };
    let check = SupplyCheck { vdd: raised.vdd, lo: found.lo, hi: found.hi, outcome, search };
    Ok((check, oracle.charge_error_pct))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(lo: f64, raised: Option<(f64, f64, bool)>) -> SupplyCheck {
        let search = raised.map(|(l, h, converged)| SearchResult {
            polarity: Some(Polarity::Sink),
            lo: l,
            hi: h,
            estimate: (l + h) / 2.0,
            resolution_pct: 0.8,
            runs: 9,
            evaluated: Vec::new(),
            converged,
            reason: (!converged).then(|| "steps ran out".to_string()),
            sides: Vec::new(),
            extra_steps: 0,
        });
        let outcome = if search.is_some() { Outcome::Flipped } else { Outcome::Intact };
        SupplyCheck { vdd: 0.735, lo, hi: lo * 1.008, outcome, search }
    }

    #[test]
    fn supply_deviation_needs_the_raised_bracket_below_the_nominal_one() {
        assert!(!check(0.70, None).counts(), "intact at the raised supply");
        assert!(check(0.70, Some((0.690, 0.6999, true))).deviation(), "upper end just below lo");
        assert!(!check(0.70, Some((0.695, 0.70, true))).deviation(), "upper end on lo");
        assert!(!check(0.70, Some((0.698, 0.7050, true))).deviation(), "brackets overlap");

        // Unequal values in both orders: only the raised bracket below lo counts
        assert!(check(0.80, Some((0.60, 0.61, true))).deviation());
        assert!(!check(0.60, Some((0.80, 0.81, true))).deviation());

        // A raised search that did not converge is undecided, and counts
        let undecided = check(0.70, Some((f64::NAN, f64::NAN, false)));
        assert!(!undecided.deviation() && undecided.counts());
        assert_eq!(undecided.undecided().as_deref(), Some("steps ran out"));
    }
}
