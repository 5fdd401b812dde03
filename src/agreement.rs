//! Engine agreement
//!
//! The shared engine is held to the batch engine on outcomes, not digits: the
//! time steps after the pause differ, so a charge close to Qcrit may fall either way.

use crate::search::{Outcome, Polarity};

/// Share of Qcrit by which each engine's final bracket is widened
pub const BRACKET_WIDENING: f64 = 0.002;
/// Largest difference of the delivered charges, as a share of the charge
pub const DELIVERED_SHARE: f64 = 0.001;

/// One engine's final bracket of an entry.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    pub polarity: Polarity,
    pub lo: f64,
    pub hi: f64,
    pub estimate: f64,
}

impl Bracket {
    /// Tell whether a charge of this polarity lies in the widened bracket.
    fn holds(&self, polarity: Polarity, charge: f64) -> bool {
        let margin = BRACKET_WIDENING * self.estimate;
        polarity == self.polarity && charge >= self.lo - margin && charge <= self.hi + margin
    }
}

/// One charge run through both engines: outcome and delivered charge of each.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pair {
    pub polarity: Polarity,
    pub charge: f64,
    pub batch: (Outcome, f64),
    pub shared: (Outcome, f64),
}

/// Failures, and charges inside a bracket whose outcomes differ, which are listed only.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Agreement {
    pub failures: Vec<String>,
    pub listed: Vec<String>,
}

/// Compare the engines on one entry.
pub fn agreement(batch: &Bracket, shared: &Bracket, pairs: &[Pair]) -> Agreement {
    let mut found = Agreement::default();
    if batch.polarity != shared.polarity {
        found.failures.push(format!("batch converged in {:?}, shared in {:?}", batch.polarity, shared.polarity));
    } else if batch.lo > shared.hi || shared.lo > batch.hi {
        found.failures.push(format!(
            "brackets apart: batch {:.6} to {:.6}, shared {:.6} to {:.6}",
            batch.lo, batch.hi, shared.lo, shared.hi
        ));
    }
    for p in pairs {
        let what = format!("{:.6} {}", p.charge, p.polarity.name());
        if p.batch.0 != p.shared.0 {
            let text = format!("{what}: batch {:?}, shared {:?}", p.batch.0, p.shared.0);
            if batch.holds(p.polarity, p.charge) || shared.holds(p.polarity, p.charge) {
                found.listed.push(text);
            } else {
                found.failures.push(format!("{text}, outside both brackets"));
            }
        }
        let apart = (p.batch.1 - p.shared.1).abs();
        if p.charge > 0.0 && (apart.is_nan() || apart > DELIVERED_SHARE * p.charge) {
            found.failures.push(format!("{what}: delivered {:.6} by batch and {:.6} by shared", p.batch.1, p.shared.1));
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;
    use Outcome::{Flipped, Intact};

    fn bracket(lo: f64, hi: f64) -> Bracket {
        Bracket { polarity: Polarity::Sink, lo, hi, estimate: (lo + hi) / 2.0 }
    }

    fn pair(charge: f64, batch: Outcome, shared: Outcome) -> Pair {
        Pair { polarity: Polarity::Sink, charge, batch: (batch, charge), shared: (shared, charge) }
    }

    #[test]
    fn differing_outcome_just_inside_and_past_the_widened_bracket() {
        // Estimate 1.0: widened to 0.990 .. 1.014
        let (b, s) = (bracket(0.992, 1.008), bracket(0.994, 1.012));
        let inside = agreement(&b, &s, &[pair(1.0139, Intact, Flipped)]);
        assert!(inside.failures.is_empty() && inside.listed.len() == 1, "{inside:?}");
        let past = agreement(&b, &s, &[pair(1.0141, Intact, Flipped)]);
        assert_eq!(past.failures.len(), 1, "{past:?}");
        let below = agreement(&b, &s, &[pair(0.9899, Flipped, Intact)]);
        assert_eq!(below.failures.len(), 1, "{below:?}");

        // The other polarity is outside every bracket
        let mut other = pair(1.0, Intact, Flipped);
        other.polarity = Polarity::Source;
        assert_eq!(agreement(&b, &s, &[other]).failures.len(), 1);
    }

    #[test]
    fn differing_outcome_exactly_at_either_widened_end() {
        // Compute each end as the bracket does, so the charge lands on it exactly
        let b = bracket(0.5, 0.75);
        let margin = BRACKET_WIDENING * b.estimate;
        for (end, charge) in [("low", b.lo - margin), ("high", b.hi + margin)] {
            let found = agreement(&b, &b, &[pair(charge, Intact, Flipped)]);
            assert!(found.failures.is_empty() && found.listed.len() == 1, "{end} end: {found:?}");
        }
    }

    #[test]
    fn brackets_must_overlap_in_either_order() {
        let (a, c) = (bracket(0.99, 1.00), bracket(1.0001, 1.01));
        assert_eq!(agreement(&a, &c, &[]).failures.len(), 1);
        assert_eq!(agreement(&c, &a, &[]).failures.len(), 1);
        assert!(agreement(&a, &bracket(1.0, 1.01), &[]).failures.is_empty(), "touching ends overlap");
        let mut source = a;
        source.polarity = Polarity::Source;
        assert_eq!(agreement(&a, &source, &[]).failures.len(), 1, "other polarity");
    }

    #[test]
    fn delivered_charges_just_inside_and_past_a_tenth_of_a_percent() {
        let b = bracket(0.99, 1.01);
        let mut p = pair(2.0, Flipped, Flipped);
        p.shared.1 = 2.0019;
        assert!(agreement(&b, &b, &[p]).failures.is_empty());
        p.shared.1 = 2.0021;
        assert_eq!(agreement(&b, &b, &[p]).failures.len(), 1);
        p.shared.1 = 1.9979;
        assert_eq!(agreement(&b, &b, &[p]).failures.len(), 1, "shared below batch");
        p.shared.1 = f64::NAN;
        assert_eq!(agreement(&b, &b, &[p]).failures.len(), 1, "garbled charge");
    }
}
