//! Playback

use crate::deck::{self, Deck, SETTLED_SHARE};
use crate::pool::Pool;
use crate::search::{Outcome, SearchResult, COLLISION, POINTS};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Judge measured levels against the held levels.
///
/// Intact: every judged node beyond 80% of the swing on its held side. Flipped:
/// every one beyond 80% on the other side. Anything else is undecided.
pub fn classify(values: &BTreeMap<String, f64>, prefix: &str, expected: &[bool], vdd: f64) -> Result<Outcome> {
    let mut intact = true;
    let mut flipped = true;
    for (k, &held_high) in expected.iter().enumerate() {
        let name = format!("{prefix}_{k}");
        let v = *values.get(&name).with_context(|| format!("measure {name} is missing"))?;
        let high = v >= SETTLED_SHARE * vdd;
        let low = v <= (1.0 - SETTLED_SHARE) * vdd;
        let (held_side, other_side) = if held_high { (high, low) } else { (low, high) };
        intact &= held_side;
        flipped &= other_side;
    }
    Ok(match (intact, flipped) {
        (true, false) => Outcome::Intact,
        (false, true) => Outcome::Flipped,
        _ => Outcome::Undecided,
    })
}

/// Judge the levels before the strike, leaving out the judged nodes named in `unchecked`.
pub fn classify_before(values: &BTreeMap<String, f64>, judged: &[String], expected: &[bool], unchecked: &[String], vdd: f64) -> Result<Outcome> {
    if let Some(node) = unchecked.iter().find(|n| !judged.contains(n)) {
        bail!("{node} is left out of the check before the strike, but is not judged");
    }
    let mut kept = BTreeMap::new();
    let mut levels = Vec::new();
    for (k, (node, &level)) in judged.iter().zip(expected).enumerate() {
        if unchecked.contains(node) {
            continue;
        }
        let name = format!("pre_{k}");
        let v = *values.get(&name).with_context(|| format!("measure {name} is missing"))?;
        kept.insert(format!("pre_{}", levels.len()), v);
        levels.push(level);
    }
    classify(&kept, "pre", &levels, vdd)
}

pub fn levels_text(values: &BTreeMap<String, f64>, prefix: &str, judged: &[String]) -> String {
    judged
        .iter()
        .enumerate()
        .map(|(k, n)| format!("{n}={:.3} V", values.get(&format!("{prefix}_{k}")).copied().unwrap_or(f64::NAN)))
        .collect::<Vec<_>>()
        .join(", ")
}

/// What a playback deck expects, read from its header.
#[derive(Clone, Debug, PartialEq)]
pub struct Expectation {
    pub vdd: f64,
    pub judged: Vec<String>,
    pub levels: Vec<bool>,
    /// Judged nodes left out of the check before the strike
    pub unchecked: Vec<String>,
}

pub fn read_expectation(text: &str) -> Result<Expectation> {
    let line = text
        .lines()
        .find(|l| l.starts_with("* expect "))
        .context("the deck has no '* expect' line")?;
    let mut fields = BTreeMap::new();
    for word in line["* expect ".len()..].split_whitespace() {
        let (key, value) = word.split_once('=').with_context(|| format!("garbled expect field '{word}'"))?;
        fields.insert(key, value);
    }
    let field = |key: &str| fields.get(key).copied().with_context(|| format!("the expect line has no {key}"));
    let vdd: f64 = field("vdd")?.parse().context("expect vdd is not a number")?;
    let judged: Vec<String> = field("judged")?.split(',').map(str::to_string).collect();
    let levels = field("levels")?
        .split(',')
        .map(|l| match l {
            "0" => Ok(false),
            "1" => Ok(true),
            other => bail!("expect level '{other}' is not 0 or 1"),
        })
        .collect::<Result<Vec<bool>>>()?;
    anyhow::ensure!(judged.len() == levels.len(), "expect line names {} nodes and {} levels", judged.len(), levels.len());
    let unchecked: Vec<String> = fields.get("unchecked").map_or(Vec::new(), |list| list.split(',').map(str::to_string).collect());
    if let Some(node) = unchecked.iter().find(|n| !judged.contains(n)) {
        bail!("expect unchecked names {node}, which is not judged");
    }
    Ok(Expectation { vdd, judged, levels, unchecked })
}

/// Run a written playback deck at a scaled charge, uncached.
pub fn play_file(pool: &Pool, path: &Path, scale: f64) -> Result<(Outcome, BTreeMap<String, f64>)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
    let expect = read_expectation(&text).with_context(|| format!("{}", path.display()))?;
    let deck = Deck::new(
        format!("{} at {scale}", path.display()),
        deck::with_scale(&text, scale).with_context(|| format!("{}", path.display()))?,
        deck::declared_measures(&text),
    );
    let values = pool.simulate_playback(&deck)?;
    if classify_before(&values, &expect.judged, &expect.levels, &expect.unchecked, expect.vdd)? != Outcome::Intact {
        bail!("{}: the held state was not set before the strike", path.display());
    }
    Ok((classify(&values, "end", &expect.levels, expect.vdd)?, values))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub scale: f64,
    pub charge: f64,
    /// None when the point lay on an evaluated charge and was not run
    pub outcome: Option<Outcome>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Playback {
    pub points: Vec<Point>,
}

impl Playback {
    /// Count points that did not stay intact below or flip above.
    pub fn misses(&self) -> u32 {
        self.points
            .iter()
            .filter(|p| {
                let want = if p.scale < 1.0 { Outcome::Intact } else { Outcome::Flipped };
                p.outcome != Some(want)
            })
            .count() as u32
    }

    pub fn passed(&self) -> bool {
        self.misses() == 0
    }

    pub fn describe(&self) -> String {
        self.points
            .iter()
            .map(|p| match p.outcome {
                Some(o) => format!("{:.2} Qcrit {o:?}", p.scale).to_lowercase(),
                None => format!("{:.2} Qcrit lies on an evaluated charge", p.scale),
            })
            .collect::<Vec<_>>()
            .join(", ")
    }
}

/// Play an entry's deck at 0.95 and 1.05 of its estimate.
pub fn play_entry(pool: &Pool, path: &Path, found: &SearchResult) -> Result<Playback> {
    let mut points = Vec::new();
    for scale in POINTS {
        let charge = scale * found.estimate;
        let outcome = if found.collides(charge, COLLISION) {
            None
        } else {
            Some(play_file(pool, path, scale)?.0)
        };
        points.push(Point { scale, charge, outcome });
    }
    Ok(Playback { points })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(prefix: &str, v: &[f64]) -> BTreeMap<String, f64> {
        v.iter().enumerate().map(|(k, x)| (format!("{prefix}_{k}"), *x)).collect()
    }

    #[test]
    fn classify_at_the_80_percent_limits() {
        // Limits at 0.7 V: low at or below 0.14 V, high at or above 0.56 V
        let held = [false, true];
        let judge = |v: &[f64]| classify(&values("end", v), "end", &held, 0.7).unwrap();
        assert_eq!(judge(&[0.1399, 0.5601]), Outcome::Intact);
        assert_eq!(judge(&[0.1401, 0.5601]), Outcome::Undecided);
        assert_eq!(judge(&[0.1399, 0.5599]), Outcome::Undecided);
        assert_eq!(judge(&[0.5601, 0.1399]), Outcome::Flipped);
        assert_eq!(judge(&[0.5599, 0.1399]), Outcome::Undecided);
    }

    #[test]
    fn classify_needs_every_measure() {
        assert!(classify(&values("end", &[0.0]), "end", &[false, true], 0.7).is_err());
    }

    #[test]
    fn expectation_round_trip_and_garbles() {
        let e = read_expectation("* t\n* expect vdd=0.7 judged=MH,MS,QN levels=0,1,1\n").unwrap();
        assert_eq!(e.judged, ["MH", "MS", "QN"]);
        assert_eq!(e.levels, [false, true, true]);
        assert!(read_expectation("* expect vdd=0.7 judged=MH,MS levels=0,2\n").is_err());
        assert!(read_expectation("* expect vdd=0.7 judged=MH,MS levels=0\n").is_err());
        assert!(read_expectation("* no line\n").is_err());
        assert!(e.unchecked.is_empty());
    }

    #[test]
    fn a_window_deck_leaves_its_clock_gated_output_out_of_the_check_before_the_strike() {
        let e = read_expectation("* expect vdd=0.7 judged=MH,MS,GCLK levels=1,0,1 unchecked=GCLK\n").unwrap();
        assert_eq!(e.unchecked, ["GCLK"]);
        assert!(read_expectation("* expect vdd=0.7 judged=MH,MS levels=1,0 unchecked=GCLK\n").is_err());

        // GCLK still low before the clock rises: intact with it left out, undecided with it judged
        let before = values("pre", &[0.7, 0.0, 0.0]);
        let judge = |unchecked: &[String]| classify_before(&before, &e.judged, &e.levels, unchecked, 0.7).unwrap();
        assert_eq!(judge(&e.unchecked), Outcome::Intact);
        assert_eq!(judge(&[]), Outcome::Undecided);
        // A pair node off its level still fails, whichever node is left out
        let off = values("pre", &[0.3, 0.0, 0.7]);
        assert_eq!(classify_before(&off, &e.judged, &e.levels, &e.unchecked, 0.7).unwrap(), Outcome::Undecided);
        assert!(classify_before(&before, &e.judged, &e.levels, &["Q".to_string()], 0.7).is_err());
        assert!(classify_before(&values("pre", &[0.7]), &e.judged, &e.levels, &e.unchecked, 0.7).is_err());
    }

    #[test]
    fn misses_count_each_point() {
        let point = |scale, outcome| Point { scale, charge: scale, outcome };
        let good = Playback { points: vec![point(0.95, Some(Outcome::Intact)), point(1.05, Some(Outcome::Flipped))] };
        assert_eq!(good.misses(), 0);
        let swapped = Playback { points: vec![point(0.95, Some(Outcome::Flipped)), point(1.05, Some(Outcome::Intact))] };
        assert_eq!(swapped.misses(), 2);
        let collided = Playback { points: vec![point(0.95, None), point(1.05, Some(Outcome::Flipped))] };
        assert_eq!(collided.misses(), 1);
    }
}
