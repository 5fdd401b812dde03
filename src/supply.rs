//! Supply rule

use crate::entry_deck::CornerRun;
use crate::oracle::{reference, search_after, EntryOracle};
use crate::search::{run_doubling, Oracle, Outcome, Polarity, SearchResult, WINDOW_DOUBLINGS};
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
    /// Search on the raised supply, made when that run did not stay intact, only to write its bracket
    pub search: Option<SearchResult>,
}

impl SupplyCheck {
    /// Qcrit fell with the supply: the charge that kept the state at the nominal supply lost it at the raised one.
    pub fn deviation(&self) -> bool {
        self.outcome == Outcome::Flipped
    }

    /// Why the check could not decide, when the run at `lo` stayed undecided on every window.
    pub fn undecided(&self) -> Option<String> {
        (self.outcome == Outcome::Undecided).then(|| format!("the run at {} stayed undecided on every window", self.lo))
    }

    /// Counted in `supply_deviations`: a deviation, or a check that could not decide.
    pub fn counts(&self) -> bool {
        self.deviation() || self.undecided().is_some()
    }
}

/// Run `lo` of the nominal bracket on an oracle at the raised supply, doubling the window while
/// undecided, and call `search` when it does not stay intact.
pub(crate) fn raised_rule<O: Oracle>(
    oracle: &mut O,
    found: &SearchResult,
    polarity: Polarity,
    window_doublings: u32,
    search: impl FnOnce(&mut O) -> Result<SearchResult>,
) -> Result<(Outcome, Option<SearchResult>)> {
    let (outcome, _) = run_doubling(oracle, found.lo, polarity, window_doublings)?;
    if outcome == Outcome::Intact {
        return Ok((outcome, None));
    }
    Ok((outcome, Some(search(oracle)?)))
}

/// Run the entry once at the raised supply at the nominal lower bracket end, and search it there, warm from the nominal estimate, if it flips.
pub(crate) fn supply_check(nominal: &EntryOracle, found: &SearchResult, polarity: Polarity) -> Result<(SupplyCheck, f64)> {
    let mut raised = nominal.context.corner.clone();
    raised.vdd = (raised.vdd * SUPPLY_RISE * 1e6).round() / 1e6;
    let context = CornerRun { corner: &raised, ..nominal.context.clone() };
    let mut oracle = nominal.with_context(&context);
    let (outcome, search) = raised_rule(&mut oracle, found, polarity, WINDOW_DOUBLINGS, |o| {
        let values = reference(o)?;
        search_after(o, &values, Some(found.estimate))
    })?;
    let check = SupplyCheck { vdd: raised.vdd, lo: found.lo, hi: found.hi, outcome, search };
    Ok((check, oracle.charge_error_pct))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::search::{search, Lattice, Settings, LATTICE_STEPS};

    /// Flips at or above a threshold in the sink polarity.
    struct Threshold(f64);

    impl Oracle for Threshold {
        fn run(&mut self, q: f64, p: Polarity, _: u32) -> Result<Outcome> {
            Ok(if p == Polarity::Sink && q >= self.0 { Outcome::Flipped } else { Outcome::Intact })
        }
    }

    /// The nominal search of a threshold, then the rule on a raised-supply threshold.
    fn rule(nominal: f64, raised: f64) -> SupplyCheck {
        let settings = Settings::new(10.0);
        let found = search(&mut Threshold(nominal), Polarity::Sink, &settings).unwrap();
        let warm = Settings { warm: Some(found.estimate), ..settings.clone() };
        let (outcome, search) =
            raised_rule(&mut Threshold(raised), &found, Polarity::Sink, 2, |o| search(o, Polarity::Sink, &warm)).unwrap();
        SupplyCheck { vdd: 0.735, lo: found.lo, hi: found.hi, outcome, search }
    }

    #[test]
    fn a_raised_bracket_one_point_lower_counts_one_deviation() {
        let l = Lattice::new(LATTICE_STEPS).unwrap();
        // Nominal pair q_k, q_k+1 with k = 50; at the raised supply q_k flips
        let (k, between) = (50, |a: i32| (l.charge(a) + l.charge(a + 1)) / 2.0);
        let fell = rule(between(k), between(k - 1));
        let s = fell.search.as_ref().unwrap();
        assert_eq!((s.lo, s.hi), (l.charge(k - 1), l.charge(k)));
        assert_eq!((fell.lo, fell.hi), (l.charge(k), l.charge(k + 1)));
        // Just past it: the raised pair is the nominal one, and q_k stays intact
        let same = rule(between(k), between(k));
        assert!(same.search.is_none());
        let checks = [fell, same];
        assert_eq!(checks.iter().filter(|c| c.counts()).count(), 1);
        assert!(checks[0].deviation() && !checks[1].deviation());
    }

    #[test]
    fn a_raised_qcrit_in_both_orders() {
        // A higher raised Qcrit holds; a lower one by a whole bracket is a deviation
        assert!(!rule(0.70, 0.80).counts());
        assert!(rule(0.80, 0.70).deviation());
    }

    #[test]
    fn a_run_undecided_on_every_window_counts_and_says_so() {
        struct Undecided(u32);
        impl Oracle for Undecided {
            fn run(&mut self, _: f64, _: Polarity, _: u32) -> Result<Outcome> {
                self.0 += 1;
                Ok(Outcome::Undecided)
            }
        }
        let found = search(&mut Threshold(0.7), Polarity::Sink, &Settings::new(10.0)).unwrap();
        let mut o = Undecided(0);
        // Three windows, then the search is made, as for a flip
        let result = raised_rule(&mut o, &found, Polarity::Sink, 2, |_| anyhow::bail!("searched"));
        assert_eq!(o.0, 3);
        assert_eq!(result.unwrap_err().to_string(), "searched");
        let check = SupplyCheck { vdd: 0.735, lo: found.lo, hi: found.hi, outcome: Outcome::Undecided, search: None };
        assert!(!check.deviation() && check.counts());
        assert!(check.undecided().unwrap().contains("undecided on every window"));
    }

    #[test]
    fn a_decided_check_gives_no_undecided_reason() {
        let found = search(&mut Threshold(0.7), Polarity::Sink, &Settings::new(10.0)).unwrap();
        for outcome in [Outcome::Flipped, Outcome::Intact] {
            let check = SupplyCheck { vdd: 0.735, lo: found.lo, hi: found.hi, outcome, search: None };
            assert!(check.undecided().is_none(), "{outcome:?}");
        }
    }

    #[test]
    fn the_raised_run_doubles_its_window() {
        struct Slow(Vec<u32>);
        impl Oracle for Slow {
            fn run(&mut self, _: f64, _: Polarity, window: u32) -> Result<Outcome> {
                self.0.push(window);
                Ok(if window < 4 { Outcome::Undecided } else { Outcome::Intact })
            }
        }
        let found = search(&mut Threshold(0.7), Polarity::Sink, &Settings::new(10.0)).unwrap();
        let mut o = Slow(Vec::new());
        let (outcome, raised) = raised_rule(&mut o, &found, Polarity::Sink, 2, |_| anyhow::bail!("searched")).unwrap();
        assert_eq!(o.0, [1, 2, 4]);
        assert_eq!(outcome, Outcome::Intact);
        assert!(raised.is_none());
    }
}
