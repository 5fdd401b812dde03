//! Lattice search

use anyhow::{bail, Result};
use std::collections::BTreeMap;
use serde::Serialize;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Polarity {
    /// Current drawn out of the node, pulling it low
    Sink,
    /// Current pushed into the node, pulling it high
    Source,
}

impl Polarity {
    pub fn other(self) -> Polarity {
        match self {
            Polarity::Sink => Polarity::Source,
            Polarity::Source => Polarity::Sink,
        }
    }

    /// Pick the polarity that moves a node towards the other rail.
    pub fn towards_other_rail(node_high: bool) -> Polarity {
        if node_high {
            Polarity::Sink
        } else {
            Polarity::Source
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Polarity::Sink => "sink",
            Polarity::Source => "source",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Outcome {
    Intact,
    Flipped,
    Undecided,
}

/// One simulation at a charge, polarity and window factor (1, 2 or 4).
pub trait Oracle {
    fn run(&mut self, charge: f64, polarity: Polarity, window: u32) -> Result<Outcome>;
}

/// Doublings of the window that an undecided run gets before it stops a search
pub const WINDOW_DOUBLINGS: u32 = 2;

/// Run one charge, doubling the window while the outcome is undecided; return the last outcome and the runs made.
pub(crate) fn run_doubling<O: Oracle>(oracle: &mut O, charge: f64, polarity: Polarity, doublings: u32) -> Result<(Outcome, u32)> {
    let mut window = 1;
    let mut runs = 0;
    loop {
        runs += 1;
        let outcome = oracle.run(charge, polarity, window)?;
        if outcome != Outcome::Undecided || runs > doublings {
            return Ok((outcome, runs));
        }
        window *= 2;
    }
}

/// Playback points as shares of the estimate
pub const POINTS: [f64; 2] = [0.95, 1.05];
/// A playback point this close to an evaluated charge is refused
pub const COLLISION: f64 = 0.001;

/// Lattice points per doubling of the charge: every charge a search runs is `2^(k/M)` fC
pub const LATTICE_STEPS: u32 = 97;
/// Greatest bracket width a lattice may give, in percent of the estimate
pub const RESOLUTION_LIMIT_PCT: f64 = 1.0;
/// Charge of the cold start, fC
pub const COLD_START: f64 = 0.1;
/// Lattice steps between the points of a cold search's downward probe
pub const PROBE_STRIDE: i32 = 7;

/// The charge lattice `q_k = 2^(k/M)`, each point written with nine significant digits.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Lattice {
    steps: i32,
}

impl Lattice {
    /// A lattice of `steps` points per doubling, refused when its resolution passes the limit
    /// or a playback point comes within the playback clearance of a lattice point.
    pub fn new(steps: u32) -> Result<Lattice> {
        if steps == 0 || steps > 100_000 {
            bail!("a lattice of {steps} steps per doubling is out of range");
        }
        let lattice = Lattice { steps: steps as i32 };
        let resolution = lattice.resolution_pct();
        if resolution > RESOLUTION_LIMIT_PCT {
            bail!("a lattice of {steps} steps per doubling resolves {resolution:.4}%, above the {RESOLUTION_LIMIT_PCT}% limit");
        }
        for (point, clearance) in POINTS.iter().zip(lattice.playback_clearances()) {
            if clearance < COLLISION {
                bail!(
                    "a lattice of {steps} steps per doubling puts the {point} playback point {:.4}% from a lattice point, within the {}% clearance",
                    100.0 * clearance,
                    100.0 * COLLISION
                );
            }
        }
        Ok(lattice)
    }

    pub fn steps(&self) -> u32 {
        self.steps as u32
    }

    /// Ratio of neighbouring points.
    pub fn ratio(&self) -> f64 {
        2f64.powf(1.0 / self.steps as f64)
    }

    /// Charge of point `k`, rounded to nine significant digits so that every run writes the same deck text.
    pub fn charge(&self, k: i32) -> f64 {
        let exact = 2f64.powf(k as f64 / self.steps as f64);
        format!("{exact:.8e}").parse().expect("a formatted float parses")
    }

    /// Greatest `k` whose charge is at or below `q`.
    pub fn index_below(&self, q: f64) -> i32 {
        let mut k = (self.steps as f64 * q.log2()).floor() as i32;
        // Step off a rounding of the logarithm or of the nine digits
        while self.charge(k + 1) <= q {
            k += 1;
        }
        while self.charge(k) > q {
            k -= 1;
        }
        k
    }

    /// Width of a neighbouring pair in percent of its midpoint, the same for every pair.
    pub fn resolution_pct(&self) -> f64 {
        let r = self.ratio();
        200.0 * (r - 1.0) / (r + 1.0)
    }

    /// Offsets of the playback points from the pair's lower point, in lattice steps.
    pub fn playback_offsets(&self) -> [f64; 2] {
        let midpoint = (1.0 + self.ratio()) / 2.0;
        POINTS.map(|p| self.steps as f64 * (p * midpoint).log2())
    }

    /// Distance of each playback point from its nearest lattice point, as a share of the point's charge.
    pub fn playback_clearances(&self) -> [f64; 2] {
        let r = self.ratio();
        self.playback_offsets().map(|d| {
            [d.floor(), d.ceil()].iter().map(|j| (1.0 - r.powf(j - d)).abs()).fold(f64::INFINITY, f64::min)
        })
    }
}

#[derive(Clone, Debug)]
pub struct Settings {
    pub lattice: Lattice,
    /// Baseline value of the entry, from which a warm search starts
    pub warm: Option<f64>,
    pub ceiling: f64,
    pub max_expansions: u32,
    pub window_doublings: u32,
}

impl Settings {
    pub fn new(ceiling: f64) -> Settings {
        Settings {
            lattice: Lattice::new(LATTICE_STEPS).expect("the bench lattice meets its limits"),
            warm: None,
            ceiling,
            max_expansions: 16,
            window_doublings: WINDOW_DOUBLINGS,
        }
    }

    /// Lattice point of the ceiling: a polarity intact there is settled as no flip.
    pub fn top(&self) -> i32 {
        self.lattice.index_below(self.ceiling)
    }
}

#[derive(Clone, Debug, PartialEq, Serialize)]
#[serde(tag = "status", rename_all = "snake_case")]
pub enum Side {
    /// Intact at lo, flipped at hi
    Bracket { lo: f64, hi: f64 },
    /// Intact at the ceiling
    NoFlip,
    /// Intact on the one try at the other polarity's upper bracket end
    Holds,
    /// Stopped without a bracket
    Stopped { reason: String },
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct SearchResult {
    pub polarity: Option<Polarity>,
    pub lo: f64,
    pub hi: f64,
    pub estimate: f64,
    pub resolution_pct: f64,
    pub runs: u32,
    pub evaluated: Vec<(Polarity, f64)>,
    pub converged: bool,
    pub reason: Option<String>,
    pub sides: Vec<(Polarity, Side)>,
}

impl SearchResult {
    /// True when a charge lies within `band` of an evaluated one, measured against the larger.
    pub fn collides(&self, charge: f64, band: f64) -> bool {
        self.evaluated.iter().any(|(_, q)| (charge - q).abs() <= band * q.abs().max(charge.abs()))
    }
}

/// Where one polarity's search starts.
#[derive(Clone, Copy, Debug)]
enum Start {
    Cold,
    /// Lattice point at or below the baseline value
    Warm(i32),
    /// A point already seen to flip
    Flipped(i32),
}

struct Driver<'a, O: Oracle> {
    oracle: &'a mut O,
    settings: &'a Settings,
    runs: u32,
    evaluated: Vec<(Polarity, f64)>,
    /// Outcomes by polarity and lattice point, so that no point runs twice
    seen: BTreeMap<(u8, i32), bool>,
}

enum Stop {
    Unconverged(String),
    Failed(anyhow::Error),
}

impl From<anyhow::Error> for Stop {
    fn from(e: anyhow::Error) -> Stop {
        Stop::Failed(e)
    }
}

/// A polarity's bracket on the lattice, or its settling as no flip.
enum Found {
    Pair(i32, i32),
    NoFlip,
}

impl<O: Oracle> Driver<'_, O> {
    fn q(&self, k: i32) -> f64 {
        self.settings.lattice.charge(k)
    }

    /// Run lattice point `k`, doubling the window while the outcome is undecided.
    fn flips(&mut self, k: i32, polarity: Polarity) -> Result<bool, Stop> {
        if let Some(&flipped) = self.seen.get(&(polarity as u8, k)) {
            return Ok(flipped);
        }
        let charge = self.q(k);
        self.evaluated.push((polarity, charge));
        let (outcome, runs) = run_doubling(self.oracle, charge, polarity, self.settings.window_doublings)?;
        self.runs += runs;
        let flipped = match outcome {
            Outcome::Intact => false,
            Outcome::Flipped => true,
            Outcome::Undecided => {
                return Err(Stop::Unconverged(format!(
                    "undecided at {charge} ({}) after {} window doublings",
                    polarity.name(),
                    self.settings.window_doublings
                )))
            }
        };
        self.seen.insert((polarity as u8, k), flipped);
        Ok(flipped)
    }

    /// Find a pair with an intact lower and a flipped upper point, not yet neighbours.
    fn expand(&mut self, polarity: Polarity, start: Start) -> Result<Found, Stop> {
        let s = self.settings;
        let top = s.top();
        let (mut lo, mut hi) = match start {
            Start::Flipped(h) => (None, Some(h)),
            Start::Cold => {
                let k = s.lattice.index_below(COLD_START).min(top);
                if self.flips(k, polarity)? {
                    (None, Some(k))
                } else {
                    (Some(k), None)
                }
            }
            // Hold the warm pair to the ceiling point, and run both points to check monotony
            Start::Warm(k) => {
                let k = k.min(top);
                let below = self.flips(k, polarity)?;
                let above = if k < top { Some(self.flips(k + 1, polarity)?) } else { None };
                match (below, above) {
                    (false, Some(true)) => return Ok(Found::Pair(k, k + 1)),
                    (true, Some(false)) => {
                        return Err(Stop::Unconverged(format!(
                            "{}: not monotonic, flipped at {} and intact at {} above it",
                            polarity.name(),
                            self.q(k),
                            self.q(k + 1)
                        )))
                    }
                    (true, _) => (None, Some(k)),
                    (false, Some(false)) => (Some(k + 1), None),
                    (false, None) => (Some(k), None),
                }
            }
        };

        // Cold searches double the charge; warm ones step 1, 2, 4 ... points from the failing end
        let mut step = if self.cold() { s.lattice.steps } else { 1 };
        for _ in 0..s.max_expansions {
            match (lo, hi) {
                (Some(l), Some(h)) => return Ok(Found::Pair(l, h)),
                (Some(l), None) => {
                    if l >= top {
                        return Ok(Found::NoFlip);
                    }
                    let next = (l + step).min(top);
                    if self.flips(next, polarity)? {
                        hi = Some(next);
                    } else {
                        lo = Some(next);
                    }
                }
                (None, Some(h)) => {
                    let next = h - step;
                    if self.flips(next, polarity)? {
                        hi = Some(next);
                    } else {
                        lo = Some(next);
                    }
                }
                (None, None) => unreachable!("a start point is always evaluated"),
            }
            if !self.cold() {
                step *= 2;
            }
        }
        match (lo, hi) {
            (Some(l), Some(h)) => Ok(Found::Pair(l, h)),
            (Some(l), None) if l >= top => Ok(Found::NoFlip),
            _ => Err(Stop::Unconverged(format!(
                "{}: no bracket after {} expansions",
                polarity.name(),
                s.max_expansions
            ))),
        }
    }

    fn cold(&self) -> bool {
        self.settings.warm.is_none()
    }

    /// Bisect on integers down to a neighbouring pair.
    fn bisect(&mut self, polarity: Polarity, mut lo: i32, mut hi: i32) -> Result<(i32, i32), Stop> {
        while hi - lo > 1 {
            let mid = (lo + hi).div_euclid(2);
            if self.flips(mid, polarity)? {
                hi = mid;
            } else {
                lo = mid;
            }
        }
        Ok((lo, hi))
    }

    /// Search one polarity to a neighbouring pair.
    fn polarity(&mut self, polarity: Polarity, start: Start) -> Result<Found, Stop> {
        match self.expand(polarity, start)? {
            Found::Pair(lo, hi) => {
                let (lo, hi) = self.bisect(polarity, lo, hi)?;
                Ok(Found::Pair(lo, hi))
            }
            Found::NoFlip => Ok(Found::NoFlip),
        }
    }

    /// Run every 7th point below `lo` down to half of it; a flip there breaks monotony.
    fn probe(&mut self, polarity: Polarity, lo: i32, hi: i32) -> Result<(), Stop> {
        let floor = lo - self.settings.lattice.steps;
        let mut k = lo - PROBE_STRIDE;
        while k >= floor {
            if self.flips(k, polarity)? {
                return Err(Stop::Unconverged(format!(
                    "{}: not monotonic, flipped at {} below the bracket {}..{}",
                    polarity.name(),
                    self.q(k),
                    self.q(lo),
                    self.q(hi)
                )));
            }
            k -= PROBE_STRIDE;
        }
        Ok(())
    }

    fn side(&self, found: &Found) -> Side {
        match *found {
            Found::Pair(lo, hi) => Side::Bracket { lo: self.q(lo), hi: self.q(hi) },
            Found::NoFlip => Side::NoFlip,
        }
    }
}

/// Search the critical charge of one entry on the lattice, first in the given polarity.
///
/// Returns an error only when a simulation could not run. A search that ran out
/// of expansions, met a run that stayed undecided, found the outcome not monotonic,
/// or saw no flip in either polarity below the ceiling, is returned with `converged` false.
pub fn search<O: Oracle>(oracle: &mut O, first: Polarity, settings: &Settings) -> Result<SearchResult> {
    let mut driver = Driver { oracle, settings, runs: 0, evaluated: Vec::new(), seen: BTreeMap::new() };
    let mut sides = Vec::new();
    let outcome = run_search(&mut driver, first, &mut sides);
    let runs = driver.runs;
    let evaluated = driver.evaluated.clone();
    match outcome {
        Ok((polarity, lo, hi)) => {
            let (lo, hi) = (driver.q(lo), driver.q(hi));
            let estimate = (lo + hi) / 2.0;
            Ok(SearchResult {
                polarity: Some(polarity),
                lo,
                hi,
                estimate,
                resolution_pct: 100.0 * (hi - lo) / estimate,
                runs,
                evaluated,
                converged: true,
                reason: None,
                sides,
            })
        }
        Err(Stop::Unconverged(reason)) => Ok(SearchResult {
            polarity: None,
            lo: f64::NAN,
            hi: f64::NAN,
            estimate: f64::NAN,
            resolution_pct: f64::NAN,
            runs,
            evaluated,
            converged: false,
            reason: Some(reason),
            sides,
        }),
        Err(Stop::Failed(e)) => Err(e),
    }
}

fn run_search<O: Oracle>(
    driver: &mut Driver<O>,
    first: Polarity,
    sides: &mut Vec<(Polarity, Side)>,
) -> Result<(Polarity, i32, i32), Stop> {
    let second = first.other();
    let start = match driver.settings.warm {
        Some(b) if b.is_finite() && b > 0.0 => Start::Warm(driver.settings.lattice.index_below(b)),
        Some(b) => return Err(Stop::Failed(anyhow::anyhow!("a warm start of {b} is no charge to search from"))),
        None => Start::Cold,
    };
    let first_found = driver.polarity(first, start)?;
    sides.push((first, driver.side(&first_found)));

    // Try the other polarity once at the upper point of the first one's pair
    let (polarity, lo, hi) = match first_found {
        Found::Pair(lo, hi) => {
            if driver.flips(hi, second)? {
                let found = driver.polarity(second, Start::Flipped(hi))?;
                sides.push((second, driver.side(&found)));
                match found {
                    Found::Pair(lo2, hi2) if lo2 < lo => (second, lo2, hi2),
                    _ => (first, lo, hi),
                }
            } else {
                sides.push((second, Side::Holds));
                (first, lo, hi)
            }
        }
        Found::NoFlip => {
            let found = driver.polarity(second, start)?;
            sides.push((second, driver.side(&found)));
            match found {
                Found::Pair(lo, hi) => (second, lo, hi),
                Found::NoFlip => {
                    return Err(Stop::Unconverged(format!(
                        "no flip in either polarity below the ceiling of {}",
                        driver.settings.ceiling
                    )))
                }
            }
        }
    };
    if driver.cold() {
        driver.probe(polarity, lo, hi)?;
    }
    Ok((polarity, lo, hi))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Scripted oracle: flips where `flips` says, in each polarity.
    struct Scripted<F: Fn(f64, Polarity) -> bool> {
        flips: F,
        undecided: Vec<(f64, u32)>,
        calls: Vec<(f64, Polarity, u32)>,
    }

    impl<F: Fn(f64, Polarity) -> bool> Oracle for Scripted<F> {
        fn run(&mut self, q: f64, p: Polarity, window: u32) -> Result<Outcome> {
            self.calls.push((q, p, window));
            if self.undecided.iter().any(|(c, w)| (c - q).abs() < 1e-12 && window <= *w) {
                return Ok(Outcome::Undecided);
            }
            Ok(if (self.flips)(q, p) { Outcome::Flipped } else { Outcome::Intact })
        }
    }

    fn scripted<F: Fn(f64, Polarity) -> bool>(flips: F) -> Scripted<F> {
        Scripted { flips, undecided: Vec::new(), calls: Vec::new() }
    }

    /// Flips at or above a threshold in each polarity.
    fn threshold(sink: f64, source: f64) -> Scripted<impl Fn(f64, Polarity) -> bool> {
        scripted(move |q, p| q >= if p == Polarity::Sink { sink } else { source })
    }

    fn lattice() -> Lattice {
        Lattice::new(LATTICE_STEPS).unwrap()
    }

    fn warm(ceiling: f64, b: f64) -> Settings {
        Settings { warm: Some(b), ..Settings::new(ceiling) }
    }

    /// Lattice indices of a converged result's pair.
    fn pair(r: &SearchResult) -> (i32, i32) {
        assert!(r.converged, "{r:?}");
        let l = lattice();
        (l.index_below(r.lo), l.index_below(r.hi))
    }

    #[test]
    fn resolution_and_playback_distances_of_the_bench_lattice() {
        let l = lattice();
        let [below, above] = l.playback_offsets();
        let [c_below, c_above] = l.playback_clearances();
        eprintln!("M 97: resolution {:.5}%, offsets {below:.3} and {above:.3} steps, clearances {:.4}% and {:.4}%", l.resolution_pct(), 100.0 * c_below, 100.0 * c_above);
        assert!((l.resolution_pct() - 0.7146).abs() < 5e-5);
        assert!((below + 6.677).abs() < 1e-3 && (above - 7.329).abs() < 1e-3);
        // 0.32 of a step from the nearest point, at least 0.23% of the charge
        assert!((below - below.floor() - 0.323).abs() < 1e-3 && (above - above.floor() - 0.329).abs() < 1e-3);
        assert!(c_below > 0.0023 && c_above > 0.0023);
        assert!((c_below - 0.002304).abs() < 1e-5 && (c_above - 0.002346).abs() < 1e-5);
    }

    #[test]
    fn lattice_constant_each_side_of_the_resolution_limit() {
        // 69 steps resolve 1.00455%, 70 steps 0.99020%
        let refused = Lattice::new(69).unwrap_err().to_string();
        assert!(refused.contains("1.0046%") && refused.contains("1% limit"), "{refused}");
        assert!((Lattice::new(70).unwrap().resolution_pct() - 0.9902).abs() < 1e-4);
    }

    #[test]
    fn lattice_constant_each_side_of_the_playback_clearance() {
        // 99 steps put the 0.95 point 0.122% from a lattice point, 100 steps 0.070%
        assert!((Lattice::new(99).unwrap().playback_clearances()[0] - 0.001223).abs() < 1e-6);
        let refused = Lattice::new(100).unwrap_err().to_string();
        assert!(refused.contains("0.95 playback point 0.0699%"), "{refused}");
        assert!(Lattice::new(0).is_err());
    }

    #[test]
    fn lattice_constant_each_side_of_the_step_range() {
        // Every lattice this fine fails the playback clearance, so the range shows in which refusal comes first
        let at_limit = Lattice::new(100_000).unwrap_err().to_string();
        assert!(at_limit.contains("100000 steps per doubling puts the 0.95 playback point"), "{at_limit}");
        let past = Lattice::new(100_001).unwrap_err().to_string();
        assert_eq!(past, "a lattice of 100001 steps per doubling is out of range");
    }

    #[test]
    fn lattice_points_have_nine_digits_and_index_back() {
        let l = lattice();
        assert_eq!(l.charge(0), 1.0);
        assert_eq!(l.charge(97), 2.0);
        assert_eq!(l.charge(-97), 0.5);
        assert_eq!(l.index_below(COLD_START), -323);
        assert_eq!(l.index_below(10.0), 322);
        for k in [-400, -323, -50, -1, 1, 49, 322, 500] {
            let q = l.charge(k);
            assert_eq!(q, format!("{q:.8e}").parse::<f64>().unwrap(), "{q} has more than nine digits");
            assert_eq!(l.index_below(q), k, "{q}");
            assert_eq!(l.index_below(q * (1.0 - 1e-12)), k - 1, "just under {q}");
            // The midpoint of a pair indexes back to its lower point
            assert_eq!(l.index_below((q + l.charge(k + 1)) / 2.0), k);
        }
    }

    #[test]
    fn cold_search_brackets_the_threshold_on_a_neighbouring_pair() {
        let mut o = threshold(0.7321, f64::INFINITY);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        let (lo, hi) = pair(&r);
        assert_eq!(hi, lo + 1);
        assert!(r.lo < 0.7321 && 0.7321 <= r.hi, "{r:?}");
        assert!((r.resolution_pct - lattice().resolution_pct()).abs() < 1e-6);
        assert_eq!(r.polarity, Some(Polarity::Sink));
        // Every run is a lattice point
        for (_, q) in &r.evaluated {
            assert_eq!(lattice().charge(lattice().index_below(*q)), *q);
        }
    }

    #[test]
    fn every_start_ends_on_the_same_pair() {
        let l = lattice();
        // Thresholds between points, and one on a point, which then flips
        for t in [0.3333, 0.7321, 1.9, l.charge(-33)] {
            let cold = pair(&search(&mut threshold(t, f64::INFINITY), Polarity::Sink, &Settings::new(10.0)).unwrap());
            let starts = [0.5 * t, t, 1.5 * t, l.charge(cold.0), l.charge(cold.1)];
            // Starts below, at and above the threshold, in both orders
            for order in [starts.to_vec(), starts.iter().rev().copied().collect()] {
                let mut pairs = vec![cold];
                for b in order {
                    let r = search(&mut threshold(t, f64::INFINITY), Polarity::Sink, &warm(10.0, b)).unwrap();
                    pairs.push(pair(&r));
                }
                eprintln!("threshold {t}: cold {cold:?}, warm {pairs:?}");
                assert!(pairs.iter().all(|p| *p == cold), "threshold {t}: {pairs:?}");
            }
            assert!(l.charge(cold.0) < t && t <= l.charge(cold.1));
        }
    }

    #[test]
    fn an_unchanged_warm_entry_runs_its_pair_and_the_other_polarity_once() {
        let r = search(&mut threshold(0.7321, 3.0), Polarity::Sink, &warm(10.0, 0.7330)).unwrap();
        assert_eq!(r.runs, 3, "{r:?}");
        let moved = search(&mut threshold(0.7321 * 1.05, 3.0), Polarity::Sink, &warm(10.0, 0.7330)).unwrap();
        // 6.8 steps: expansions by 1, 2 and 4, then two or three halvings
        eprintln!("moved 5%: {} runs", moved.runs);
        assert!((6..=8).contains(&moved.runs), "{moved:?}");
    }

    /// Flip band 0.70 to 0.95 fC and a second flip above 1.30 fC.
    fn banded() -> Scripted<impl Fn(f64, Polarity) -> bool> {
        scripted(|q, p| p == Polarity::Sink && ((0.70..0.95).contains(&q) || q >= 1.30))
    }

    #[test]
    fn a_flip_band_is_found_cold_and_warm_from_inside_or_below() {
        let cold = search(&mut banded(), Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(cold.lo < 0.70 && 0.70 <= cold.hi, "{cold:?}");
        for b in [0.60, 0.702, 0.85, 0.94] {
            let r = search(&mut banded(), Polarity::Sink, &warm(10.0, b)).unwrap();
            eprintln!("warm from {b}: {:?}", (r.lo, r.hi));
            assert_eq!(pair(&r), pair(&cold), "warm from {b}");
        }
    }

    #[test]
    fn a_warm_pair_flipped_below_and_intact_above_is_unconverged() {
        let r = search(&mut banded(), Polarity::Sink, &warm(10.0, 0.949)).unwrap();
        assert!(!r.converged);
        assert_eq!(r.runs, 2);
        assert_eq!(r.reason.unwrap(), "sink: not monotonic, flipped at 0.944436545 and intact at 0.951209515 above it");
    }

    #[test]
    fn a_warm_start_in_the_hold_between_the_bands_finds_the_upper_flip() {
        // The warm pair is trusted: from 1.2 fC the search climbs to the flip at 1.30 fC.
        // Only a cold search probes below its pair (design review, E5).
        let r = search(&mut banded(), Polarity::Sink, &warm(10.0, 1.2)).unwrap();
        assert!(r.lo < 1.30 && 1.30 <= r.hi, "{r:?}");
    }

    #[test]
    fn the_cold_probe_finds_a_band_that_the_doubling_skipped() {
        // Doubling from 0.0998 fC runs 0.399 and 0.798 fC, both outside a band of 0.70 to 0.78 fC
        let skipped = |q: f64, _| (0.70..0.78).contains(&q) || q >= 1.30;
        let r = search(&mut scripted(skipped), Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(!r.converged, "{r:?}");
        let reason = r.reason.unwrap();
        assert!(reason.contains("sink: not monotonic, flipped at 0.7") && reason.contains("below the bracket 1.29"), "{reason}");

        // The probe runs every 7th point from lo down to half of it: 13 runs for a clean entry
        let clean = search(&mut threshold(1.3, 9.0), Polarity::Sink, &Settings::new(10.0)).unwrap();
        let lo = lattice().index_below(clean.lo);
        let below: Vec<f64> = clean.evaluated.iter().map(|e| e.1).filter(|q| *q < clean.lo && *q >= clean.lo / 2.0).collect();
        for n in 1..=13 {
            assert!(below.contains(&lattice().charge(lo - 7 * n)), "probe point {n}");
        }
        assert!(!clean.evaluated.iter().any(|e| e.1 == lattice().charge(lo - 98)));
    }

    #[test]
    #[ignore = "listed miss (design review, E6): a band narrower than the probe stride, skipped by the doubling, is not seen"]
    fn a_band_narrower_than_the_probe_stride_is_found_cold() {
        // Doubling runs 0.399 and 0.798 fC; the probe below 1.297 fC runs 0.745 and 0.708 fC, around the band
        let narrow = |q: f64, _| (0.710..0.740).contains(&q) || q >= 1.30;
        let r = search(&mut scripted(narrow), Polarity::Sink, &Settings::new(10.0)).unwrap();
        eprintln!("narrow band: converged {} at {:?}", r.converged, (r.lo, r.hi));
        assert!(!r.converged, "a cold search reported {:.4} fC over a flip band at 0.71 fC", r.estimate);
    }

    #[test]
    fn warm_searches_make_no_probe() {
        let r = search(&mut threshold(1.3, 9.0), Polarity::Sink, &warm(10.0, 1.0)).unwrap();
        assert!(r.converged);
        assert!(r.evaluated.iter().all(|e| e.1 >= 1.0), "{r:?}");
    }

    #[test]
    fn ceiling_settles_a_polarity_and_the_other_is_searched() {
        let mut o = threshold(f64::INFINITY, 2.5);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(r.converged);
        assert_eq!(r.polarity, Some(Polarity::Source));
        assert_eq!(r.sides[0], (Polarity::Sink, Side::NoFlip));
        let top = lattice().charge(322);
        assert!(o.calls.iter().any(|c| c.0 == top && c.1 == Polarity::Sink));
        assert!(o.calls.iter().all(|c| c.0 <= 10.0));
    }

    #[test]
    fn ceiling_reached_on_the_last_expansion_settles_the_polarity() {
        // From point -323, the seventh doubling is held to the ceiling point 322
        for expansions in [7, 8] {
            let mut s = Settings::new(10.0);
            s.max_expansions = expansions;
            let mut o = threshold(f64::INFINITY, 2.5);
            let r = search(&mut o, Polarity::Sink, &s).unwrap();
            assert!(r.converged, "{expansions} expansions: {r:?}");
            assert_eq!(r.sides[0], (Polarity::Sink, Side::NoFlip), "{expansions} expansions");
            assert_eq!(r.polarity, Some(Polarity::Source));
            let top = lattice().charge(322);
            let at_ceiling = o.calls.iter().filter(|c| c.0 == top && c.1 == Polarity::Sink).count();
            assert_eq!(at_ceiling, 1, "{expansions} expansions: the ceiling is run once");
        }
        let mut s = Settings::new(10.0);
        s.max_expansions = 6;
        let r = search(&mut threshold(f64::INFINITY, 2.5), Polarity::Sink, &s).unwrap();
        assert!(!r.converged && r.reason.unwrap().contains("no bracket after 6 expansions"));
    }

    #[test]
    fn no_flip_in_either_polarity_is_unconverged() {
        let mut o = threshold(f64::INFINITY, f64::INFINITY);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(!r.converged);
        assert!(r.estimate.is_nan());
        assert!(r.reason.unwrap().contains("either polarity"));
    }

    #[test]
    fn least_polarity_sets_qcrit_in_both_orders() {
        for (sink, source, expect) in [(0.6, 0.9, Polarity::Sink), (0.9, 0.6, Polarity::Source)] {
            for settings in [Settings::new(10.0), warm(10.0, 0.75)] {
                let mut o = threshold(sink, source);
                let r = search(&mut o, Polarity::Sink, &settings).unwrap();
                assert_eq!(r.polarity, Some(expect), "sink {sink} source {source}");
                assert!(r.lo < 0.6 && 0.6 <= r.hi, "{r:?}");
            }
        }
    }

    #[test]
    fn other_polarity_tried_once_when_it_holds() {
        let mut o = threshold(0.6, 3.0);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        let source_runs: Vec<_> = o.calls.iter().filter(|c| c.1 == Polarity::Source).collect();
        assert_eq!(source_runs.len(), 1);
        assert_eq!(source_runs[0].0, r.hi);
        assert_eq!(r.sides[1], (Polarity::Source, Side::Holds));
    }

    #[test]
    fn no_lattice_point_runs_twice() {
        let mut o = threshold(1.3, 9.0);
        search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        let mut seen: Vec<(u64, Polarity)> = o.calls.iter().map(|c| (c.0.to_bits(), c.1)).collect();
        let n = seen.len();
        seen.sort_by_key(|s| (s.0, s.1 as u8));
        seen.dedup();
        assert_eq!(seen.len(), n);
    }

    #[test]
    fn undecided_run_resolves_on_a_longer_window() {
        let mut o = threshold(0.7321, f64::INFINITY);
        let start = lattice().charge(-323);
        o.undecided.push((start, 1));
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(r.converged);
        assert_eq!(&o.calls[..2], &[(start, Polarity::Sink, 1), (start, Polarity::Sink, 2)]);
    }

    #[test]
    fn undecided_run_that_stays_so_is_unconverged() {
        let mut o = threshold(0.7321, f64::INFINITY);
        o.undecided.push((lattice().charge(-323), 4));
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(!r.converged);
        assert_eq!(o.calls.len(), 3);
        assert_eq!(o.calls[2].2, 4);
        assert!(r.reason.unwrap().contains("undecided"));
    }

    #[test]
    fn expansions_run_out() {
        let mut s = Settings::new(1e9);
        s.max_expansions = 3;
        let r = search(&mut threshold(50.0, f64::INFINITY), Polarity::Sink, &s).unwrap();
        assert!(!r.converged);
        assert!(r.reason.unwrap().contains("expansions"));
        // A warm search steps 1, 2, 4 points: three expansions reach 7 points above the pair
        let mut s = warm(10.0, 1.0);
        s.max_expansions = 3;
        let near = search(&mut threshold(lattice().charge(8), 9.0), Polarity::Sink, &s).unwrap();
        assert!(near.converged, "{near:?}");
        let far = search(&mut threshold(lattice().charge(9), 9.0), Polarity::Sink, &s).unwrap();
        assert!(!far.converged, "{far:?}");
    }

    #[test]
    fn a_warm_start_past_the_ceiling_never_runs_above_it() {
        // Ceiling 1.0 and a warm start of 1.2: the warm pair would lie above the ceiling
        for (truth, converged) in [(0.95, true), (1.05, false)] {
            let mut o = threshold(truth, f64::INFINITY);
            let r = search(&mut o, Polarity::Sink, &warm(1.0, 1.2)).unwrap();
            let highest = o.calls.iter().map(|c| c.0).fold(0.0, f64::max);
            eprintln!("truth {truth}: converged {}, highest charge run {highest}", r.converged);
            assert_eq!(r.converged, converged, "{r:?}");
            assert!(highest <= 1.0, "ran {highest} above the ceiling");
        }
    }

    #[test]
    fn collision_band_just_inside_and_past() {
        let r = SearchResult {
            polarity: None,
            lo: 0.0,
            hi: 0.0,
            estimate: 0.0,
            resolution_pct: 0.0,
            runs: 1,
            evaluated: vec![(Polarity::Sink, 1.0)],
            converged: false,
            reason: None,
            sides: Vec::new(),
        };
        assert!(r.collides(1.00099, 0.001) && r.collides(0.99901, 0.001));
        assert!(!r.collides(1.00101, 0.001) && !r.collides(0.99899, 0.001));

        // Measure the band against the larger charge: exactly at its edge, and just beyond
        assert!(r.collides(1.0010005, 0.001));
        assert!(!r.collides(1.0010015, 0.001));
    }

    #[test]
    fn playback_points_never_meet_an_evaluated_charge() {
        for t in [0.3333, 0.7321, 1.9] {
            for settings in [Settings::new(10.0), warm(10.0, 1.1 * t)] {
                let r = search(&mut threshold(t, 2.0 * t), Polarity::Sink, &settings).unwrap();
                for p in POINTS {
                    assert!(!r.collides(p * r.estimate, 0.002), "{t} {p}: {r:?}");
                }
            }
        }
    }

    #[test]
    fn lattice_constant_refused_when_the_nearest_point_lies_above_a_playback_point() {
        // 78 steps put the 1.05 point 0.0076% below a lattice point
        let refused = Lattice::new(78).unwrap_err().to_string();
        assert!(refused.contains("1.05 playback point 0.0076%"), "{refused}");
    }

    #[test]
    fn a_probe_point_on_a_doubling_point_runs_once() {
        // Point -32 is the fourth doubling and, 35 points below lo = 3, the fifth probe point
        let l = lattice();
        let mut o = threshold((l.charge(3) + l.charge(4)) / 2.0, 9.0);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert_eq!(pair(&r), (3, 4));
        let runs = o.calls.iter().filter(|c| c.0 == l.charge(-32) && c.1 == Polarity::Sink).count();
        assert_eq!(runs, 1);
        assert_eq!(o.calls.len() as u32, r.runs);
    }

    #[test]
    fn a_ceiling_below_the_cold_start_holds_the_start() {
        let mut o = threshold(0.03, f64::INFINITY);
        let r = search(&mut o, Polarity::Sink, &Settings::new(0.05)).unwrap();
        assert!(r.converged, "{r:?}");
        assert!(o.calls.iter().all(|c| c.0 <= 0.05), "{:?}", o.calls);
    }

    #[test]
    fn a_warm_search_steps_down_by_one_two_and_four() {
        let l = lattice();
        let mut s = warm(10.0, 1.0);
        s.max_expansions = 3;
        let near = search(&mut threshold(l.charge(-6), 9.0), Polarity::Sink, &s).unwrap();
        assert!(near.converged, "{near:?}");
        let far = search(&mut threshold(l.charge(-7), 9.0), Polarity::Sink, &s).unwrap();
        assert!(!far.converged, "{far:?}");
    }

    #[test]
    fn bisection_takes_the_lower_middle_of_an_odd_span() {
        let l = lattice();
        let r = search(&mut threshold(0.7321, f64::INFINITY), Polarity::Sink, &Settings::new(10.0)).unwrap();
        let first: Vec<f64> = r.evaluated.iter().take(5).map(|e| e.1).collect();
        assert_eq!(first, [-323, -226, -129, -32, -81].map(|k| l.charge(k)));
    }

    #[test]
    fn the_probe_reaches_half_the_charge_when_the_stride_divides_the_doubling() {
        // On 97 steps no probe point falls on lo - 97; 84 steps are a multiple of the stride
        let l = Lattice::new(84).unwrap();
        let s = Settings { lattice: l, ..Settings::new(10.0) };
        let r = search(&mut threshold(1.3, 9.0), Polarity::Sink, &s).unwrap();
        let lo = l.index_below(r.lo);
        assert_eq!(lo, 31);
        assert!(r.evaluated.contains(&(Polarity::Sink, l.charge(lo - 84))), "{r:?}");
        assert!(!r.evaluated.contains(&(Polarity::Sink, l.charge(lo - 91))), "{r:?}");
    }

    #[test]
    fn a_tie_between_polarities_keeps_the_first() {
        for first in [Polarity::Sink, Polarity::Source] {
            let r = search(&mut threshold(0.7321, 0.7321), first, &Settings::new(10.0)).unwrap();
            assert_eq!(r.polarity, Some(first), "{r:?}");
        }
    }

    #[test]
    fn a_warm_start_that_is_no_charge_is_an_error() {
        for b in [0.0, -0.7, f64::NAN, f64::INFINITY] {
            let mut o = threshold(0.7321, 9.0);
            let message = search(&mut o, Polarity::Sink, &warm(10.0, b)).unwrap_err().to_string();
            assert!(message.contains("is no charge to search from"), "{b}: {message}");
            assert!(o.calls.is_empty());
        }
    }

    #[test]
    fn failed_simulation_is_an_error() {
        struct Broken;
        impl Oracle for Broken {
            fn run(&mut self, _: f64, _: Polarity, _: u32) -> Result<Outcome> {
                anyhow::bail!("ngspice stopped")
            }
        }
        assert!(search(&mut Broken, Polarity::Sink, &Settings::new(10.0)).is_err());
    }
}
