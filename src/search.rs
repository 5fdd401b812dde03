//! Bisection driver

use anyhow::Result;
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

#[derive(Clone, Debug)]
pub struct Settings {
    pub start: f64,
    pub warm: Option<f64>,
    pub ceiling: f64,
    pub resolution: f64,
    pub max_expansions: u32,
    pub max_steps: u32,
    pub max_extra_steps: u32,
    pub collision: f64,
    pub playback: [f64; 2],
    pub window_doublings: u32,
}

impl Settings {
    pub fn new(ceiling: f64) -> Settings {
        Settings {
            start: 0.1,
            warm: None,
            ceiling,
            resolution: 0.01,
            max_expansions: 16,
            max_steps: 40,
            max_extra_steps: 3,
            collision: 0.001,
            playback: [0.95, 1.05],
            window_doublings: 2,
        }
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
    pub extra_steps: u32,
}

/// Return true when a charge lies within the collision band of any evaluated one.
fn collides_with(evaluated: &[(Polarity, f64)], charge: f64, band: f64) -> bool {
    evaluated.iter().any(|(_, q)| (charge - q).abs() <= band * q.abs().max(charge.abs()))
}

impl SearchResult {
    pub fn collides(&self, charge: f64, band: f64) -> bool {
        collides_with(&self.evaluated, charge, band)
    }
}

struct Driver<'a, O: Oracle> {
    oracle: &'a mut O,
    settings: &'a Settings,
    runs: u32,
    evaluated: Vec<(Polarity, f64)>,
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

impl<O: Oracle> Driver<'_, O> {
    /// Run one charge, doubling the window while the outcome is undecided.
    fn flips(&mut self, charge: f64, polarity: Polarity) -> Result<bool, Stop> {
        self.evaluated.push((polarity, charge));
        let mut window = 1;
        for _ in 0..=self.settings.window_doublings {
            self.runs += 1;
            match self.oracle.run(charge, polarity, window)? {
                Outcome::Intact => return Ok(false),
                Outcome::Flipped => return Ok(true),
                Outcome::Undecided => window *= 2,
            }
        }
        Err(Stop::Unconverged(format!(
            "undecided at {charge:.5} ({}) after {} window doublings",
            polarity.name(),
            self.settings.window_doublings
        )))
    }

    /// Grow a bracket from a start point, or from a known flipped charge.
    fn expand(&mut self, polarity: Polarity, flipped_at: Option<f64>) -> Result<Side, Stop> {
        let s = self.settings;
        let (mut lo, mut hi) = match (flipped_at, s.warm) {
            (Some(hi), _) => (None, Some(hi)),
            // Hold both warm points to the ceiling: a warm start near it would otherwise run above it
            (None, Some(b)) => {
                let lo = (0.88 * b).min(s.ceiling);
                let hi = (1.12 * b).min(s.ceiling);
                let lo_flips = self.flips(lo, polarity)?;
                let hi_flips = if lo_flips || hi <= lo { lo_flips } else { self.flips(hi, polarity)? };
                match (lo_flips, hi_flips) {
                    (true, _) => (None, Some(lo)),
                    (false, true) => (Some(lo), Some(hi)),
                    (false, false) => (Some(hi), None),
                }
            }
            (None, None) => {
                let x = s.start.min(s.ceiling);
                if self.flips(x, polarity)? {
                    (None, Some(x))
                } else {
                    (Some(x), None)
                }
            }
        };

        for _ in 0..s.max_expansions {
            match (lo, hi) {
                (Some(l), Some(h)) => return Ok(Side::Bracket { lo: l, hi: h }),
                (Some(l), None) => {
                    if l >= s.ceiling {
                        return Ok(Side::NoFlip);
                    }
                    let next = (2.0 * l).min(s.ceiling);
                    if self.flips(next, polarity)? {
                        hi = Some(next);
                    } else {
                        lo = Some(next);
                    }
                }
                (None, Some(h)) => {
                    let next = h / 2.0;
                    if self.flips(next, polarity)? {
                        hi = Some(next);
                    } else {
                        lo = Some(next);
                    }
                }
                (None, None) => unreachable!("a start point is always evaluated"),
            }
        }
        match (lo, hi) {
            (Some(l), Some(h)) => Ok(Side::Bracket { lo: l, hi: h }),
            (Some(l), None) if l >= s.ceiling => Ok(Side::NoFlip),
            _ => Err(Stop::Unconverged(format!(
                "{}: no bracket after {} expansions",
                polarity.name(),
                s.max_expansions
            ))),
        }
    }

    fn wide(&self, lo: f64, hi: f64) -> bool {
        hi - lo > self.settings.resolution * (lo + hi) / 2.0
    }

    /// Bisect a bracket down to the resolution.
    fn bisect(&mut self, polarity: Polarity, mut lo: f64, mut hi: f64) -> Result<(f64, f64), Stop> {
        let mut steps = 0;
        while self.wide(lo, hi) {
            if steps == self.settings.max_steps {
                return Err(Stop::Unconverged(format!(
                    "{}: bracket {lo:.5}..{hi:.5} still wider than the resolution after {steps} steps",
                    polarity.name()
                )));
            }
            let mid = (lo + hi) / 2.0;
            if self.flips(mid, polarity)? {
                hi = mid;
            } else {
                lo = mid;
            }
            steps += 1;
        }
        Ok((lo, hi))
    }

    fn playback_collides(&self, lo: f64, hi: f64) -> bool {
        let estimate = (lo + hi) / 2.0;
        let band = self.settings.collision;
        self.settings.playback.iter().any(|k| collides_with(&self.evaluated, k * estimate, band))
    }

    /// Search one polarity to a bracket at the resolution.
    fn polarity(&mut self, polarity: Polarity, flipped_at: Option<f64>) -> Result<Side, Stop> {
        match self.expand(polarity, flipped_at)? {
            Side::Bracket { lo, hi } => {
                let (lo, hi) = self.bisect(polarity, lo, hi)?;
                Ok(Side::Bracket { lo, hi })
            }
            other => Ok(other),
        }
    }
}

/// Search the critical charge of one entry, first in the given polarity.
///
/// Returns an error only when a simulation could not run. A search that ran out
/// of expansions, steps or extra steps, met a run that stayed undecided, or saw no
/// flip in either polarity below the ceiling, is returned with `converged` false.
pub fn search<O: Oracle>(oracle: &mut O, first: Polarity, settings: &Settings) -> Result<SearchResult> {
    let mut driver = Driver { oracle, settings, runs: 0, evaluated: Vec::new() };
    let mut sides = Vec::new();
    let outcome = run_search(&mut driver, first, &mut sides);
    let runs = driver.runs;
    let evaluated = driver.evaluated.clone();
    let unconverged = |reason: String, sides| SearchResult {
        polarity: None,
        lo: f64::NAN,
        hi: f64::NAN,
        estimate: f64::NAN,
        resolution_pct: f64::NAN,
        runs,
        evaluated: evaluated.clone(),
        converged: false,
        reason: Some(reason),
        sides,
        extra_steps: 0,
    };
    match outcome {
        Ok((polarity, lo, hi, extra_steps)) => {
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
                extra_steps,
            })
        }
        Err(Stop::Unconverged(reason)) => Ok(unconverged(reason, sides)),
        Err(Stop::Failed(e)) => Err(e),
    }
}

fn run_search<O: Oracle>(
    driver: &mut Driver<O>,
    first: Polarity,
    sides: &mut Vec<(Polarity, Side)>,
) -> Result<(Polarity, f64, f64, u32), Stop> {
    let second = first.other();
    let first_side = driver.polarity(first, None)?;
    sides.push((first, first_side.clone()));

    // Try the other polarity once at the upper bracket end
    let (polarity, mut lo, mut hi) = match first_side {
        Side::Bracket { lo, hi } => {
            if driver.flips(hi, second)? {
                let side = driver.polarity(second, Some(hi))?;
                sides.push((second, side.clone()));
                match side {
                    Side::Bracket { lo: lo2, hi: hi2 } if (lo2 + hi2) < (lo + hi) => (second, lo2, hi2),
                    _ => (first, lo, hi),
                }
            } else {
                sides.push((second, Side::Holds));
                (first, lo, hi)
            }
        }
        Side::NoFlip => match driver.polarity(second, None)? {
            Side::Bracket { lo, hi } => {
                sides.push((second, Side::Bracket { lo, hi }));
                (second, lo, hi)
            }
            other => {
                sides.push((second, other));
                return Err(Stop::Unconverged(format!(
                    "no flip in either polarity below the ceiling of {}",
                    driver.settings.ceiling
                )));
            }
        },
        Side::Holds | Side::Stopped { .. } => unreachable!("a first search brackets or settles"),
    };

    // Step off charges that playback would repeat
    let mut extra = 0;
    while driver.playback_collides(lo, hi) {
        if extra == driver.settings.max_extra_steps {
            return Err(Stop::Unconverged(format!(
                "playback points still within {}% of an evaluated charge after {extra} extra steps",
                100.0 * driver.settings.collision
            )));
        }
        let mid = (lo + hi) / 2.0;
        if driver.flips(mid, polarity)? {
            hi = mid;
        } else {
            lo = mid;
        }
        extra += 1;
    }
    Ok((polarity, lo, hi, extra))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Scripted oracle: flips at or above a threshold in each polarity.
    struct Threshold {
        sink: f64,
        source: f64,
        undecided: Vec<(f64, u32)>,
        calls: Vec<(f64, Polarity, u32)>,
    }

    impl Threshold {
        fn new(sink: f64, source: f64) -> Threshold {
            Threshold { sink, source, undecided: Vec::new(), calls: Vec::new() }
        }
    }

    impl Oracle for Threshold {
        fn run(&mut self, q: f64, p: Polarity, window: u32) -> Result<Outcome> {
            self.calls.push((q, p, window));
            if self.undecided.iter().any(|(c, w)| (c - q).abs() < 1e-12 && window <= *w) {
                return Ok(Outcome::Undecided);
            }
            let t = if p == Polarity::Sink { self.sink } else { self.source };
            Ok(if q >= t { Outcome::Flipped } else { Outcome::Intact })
        }
    }

    #[test]
    fn cold_search_brackets_the_threshold() {
        let mut o = Threshold::new(0.7321, f64::INFINITY);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(r.converged);
        assert!(r.lo < 0.7321 && 0.7321 <= r.hi, "{r:?}");
        assert!(r.resolution_pct <= 1.0);
        assert_eq!(r.polarity, Some(Polarity::Sink));
    }

    #[test]
    fn resolution_limit_is_exact() {
        // Bracket widths of 1.0049% and 0.9950% of the estimate
        let mut s = Settings::new(10.0);
        s.max_steps = 0;
        let mut d = Driver { oracle: &mut Threshold::new(1.0, 5.0), settings: &s, runs: 0, evaluated: vec![] };
        assert!(d.wide(0.995, 1.005049));
        assert!(!d.wide(0.995, 1.004950));
        assert!(matches!(d.bisect(Polarity::Sink, 0.995, 1.005049), Err(Stop::Unconverged(_))));
        assert!(d.bisect(Polarity::Sink, 0.995, 1.004950).is_ok());
    }

    #[test]
    fn ceiling_settles_a_polarity_and_the_other_is_searched() {
        let mut o = Threshold::new(f64::INFINITY, 2.5);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(r.converged);
        assert_eq!(r.polarity, Some(Polarity::Source));
        assert_eq!(r.sides[0], (Polarity::Sink, Side::NoFlip));
        assert!(o.calls.iter().any(|c| c.0 == 10.0 && c.1 == Polarity::Sink));
        assert!(o.calls.iter().all(|c| c.0 <= 10.0));
    }

    #[test]
    fn ceiling_reached_on_the_last_expansion_settles_the_polarity() {
        // From 0.1 fC, the seventh expansion lands on the 10 fC ceiling
        for expansions in [7, 8] {
            let mut s = Settings::new(10.0);
            s.max_expansions = expansions;
            let mut o = Threshold::new(f64::INFINITY, 2.5);
            let r = search(&mut o, Polarity::Sink, &s).unwrap();
            assert!(r.converged, "{expansions} expansions: {r:?}");
            assert_eq!(r.sides[0], (Polarity::Sink, Side::NoFlip), "{expansions} expansions");
            assert_eq!(r.polarity, Some(Polarity::Source));
            let at_ceiling = o.calls.iter().filter(|c| c.0 == 10.0 && c.1 == Polarity::Sink).count();
            assert_eq!(at_ceiling, 1, "{expansions} expansions: the ceiling is run once");
        }
    }

    #[test]
    fn no_flip_in_either_polarity_is_unconverged() {
        let mut o = Threshold::new(f64::INFINITY, f64::INFINITY);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(!r.converged);
        assert!(r.estimate.is_nan());
        assert!(r.reason.unwrap().contains("either polarity"));
    }

    #[test]
    fn least_polarity_sets_qcrit_in_both_orders() {
        for (sink, source, expect) in [(0.6, 0.9, Polarity::Sink), (0.9, 0.6, Polarity::Source)] {
            let mut o = Threshold::new(sink, source);
            let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
            assert_eq!(r.polarity, Some(expect), "sink {sink} source {source}");
            assert!((r.estimate - 0.6).abs() < 0.01);
        }
    }

    #[test]
    fn other_polarity_tried_once_when_it_holds() {
        let mut o = Threshold::new(0.6, 3.0);
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        let source_runs: Vec<_> = o.calls.iter().filter(|c| c.1 == Polarity::Source).collect();
        assert_eq!(source_runs.len(), 1);
        assert_eq!(source_runs[0].0, r.sides[0].1.clone().hi());
        assert_eq!(r.sides[1], (Polarity::Source, Side::Holds));
    }

    #[test]
    fn undecided_run_resolves_on_a_longer_window() {
        let mut o = Threshold::new(0.7321, f64::INFINITY);
        o.undecided.push((0.1, 1));
        let r = search(&mut o, Polarity::Sink, &Settings::new(10.0)).unwrap();
        assert!(r.converged);
        assert_eq!(&o.calls[..2], &[(0.1, Polarity::Sink, 1), (0.1, Polarity::Sink, 2)]);
    }

    #[test]
    fn undecided_run_that_stays_so_is_unconverged() {
        let mut o = Threshold::new(0.7321, f64::INFINITY);
        o.undecided.push((0.1, 4));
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
        let mut o = Threshold::new(50.0, f64::INFINITY);
        let r = search(&mut o, Polarity::Sink, &s).unwrap();
        assert!(!r.converged);
        assert!(r.reason.unwrap().contains("expansions"));
    }

    #[test]
    fn steps_run_out() {
        let mut s = Settings::new(10.0);
        s.max_steps = 2;
        let mut o = Threshold::new(0.7321, f64::INFINITY);
        let r = search(&mut o, Polarity::Sink, &s).unwrap();
        assert!(!r.converged);
        assert!(r.reason.unwrap().contains("steps"));
    }

    fn warm_case(truth: f64) -> (SearchResult, Settings) {
        let mut s = Settings::new(10.0);
        s.warm = Some(1.0);
        let mut o = Threshold::new(truth, f64::INFINITY);
        (search(&mut o, Polarity::Sink, &s).unwrap(), s)
    }

    #[test]
    fn a_warm_start_past_the_ceiling_never_runs_above_it() {
        // Ceiling 1.0 and a warm start of 1.2: both warm points would lie above the ceiling
        for (truth, converged) in [(0.95, true), (1.05, false)] {
            let mut s = Settings::new(1.0);
            s.warm = Some(1.2);
            let mut o = Threshold::new(truth, f64::INFINITY);
            let r = search(&mut o, Polarity::Sink, &s).unwrap();
            let highest = o.calls.iter().map(|c| c.0).fold(0.0, f64::max);
            eprintln!("truth {truth}: converged {}, highest charge run {highest}", r.converged);
            assert_eq!(r.converged, converged, "{r:?}");
            assert!(highest <= 1.0, "ran {highest} above the ceiling");
        }
    }

    #[test]
    fn playback_collision_at_099b_is_stepped_off() {
        let (r, s) = warm_case(0.99);
        assert!(r.converged);
        assert!(r.extra_steps >= 1, "{r:?}");
        for k in s.playback {
            assert!(!r.collides(k * r.estimate, s.collision), "{k}: {r:?}");
        }
        // Without the extra step the estimate is 0.98875 b, whose 0.95 point is 0.07% from 0.94 b
        assert!(r.evaluated.iter().any(|(_, q)| (q - 0.94).abs() < 1e-12));
    }

    #[test]
    fn playback_collision_at_1115b_is_stepped_off() {
        let (r, s) = warm_case(1.115);
        assert!(r.converged);
        assert!(r.extra_steps >= 1, "{r:?}");
        for k in s.playback {
            assert!(!r.collides(k * r.estimate, s.collision), "{k}: {r:?}");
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
            extra_steps: 0,
        };
        assert!(r.collides(1.00099, 0.001) && r.collides(0.99901, 0.001));
        assert!(!r.collides(1.00101, 0.001) && !r.collides(0.99899, 0.001));

        // Measure the band against the larger charge: exactly at its edge, and just beyond
        assert!(r.collides(1.0010005, 0.001));
        assert!(!r.collides(1.0010015, 0.001));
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

    impl Side {
        fn hi(self) -> f64 {
            match self {
                Side::Bracket { hi, .. } => hi,
                _ => f64::NAN,
            }
        }
    }
}
