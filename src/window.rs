//! Strike-time window

use crate::cell::{Cell, Entry};
use crate::deck::{self, bench_sha, Provenance};
use crate::diff::{self, KitCards};
use crate::entry_deck::CornerRun;
use crate::flavour::flavour_name;
use crate::nbti::{self, FRESH};
use crate::netlist::short_name;
use crate::oracle::{reference, reference_run, search_after, write_and_play, EntryOracle};
use crate::playback::Playback;
use crate::plot::{write_window_svg, WindowCurve};
use crate::pool::{pool_size, Pool};
use crate::report::{self, round_charge};
use crate::search::{Lattice, SearchResult, Side, LATTICE_STEPS};
use crate::setup::Setup;
use crate::stress::{node_voltages, shifts_of, AgeShift, Aged};
use crate::study::{self, StudyRow};
use crate::supply::{supply_check, SupplyCheck};
use crate::table::{self, Group, Key, Miss, Row};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// Coarse strike offsets in ps after the start of the closing edge, in the order they are searched
pub const COARSE_PS: [i32; 12] = [100, 60, 40, 30, 20, 15, 10, 5, 0, -5, -10, -20];
/// Earliest strike offset searched, ps
pub const EARLIEST_PS: i32 = -20;
/// Reach of the fine times either side of the coarse least, ps, at a step of 1 ps
pub const FINE_REACH_PS: i32 = 4;
/// Fine times added at an end of the fine range where the least lies there, ps
pub const EXTENSION_PS: i32 = 4;
/// Extensions of the fine range an entry may take
pub const EXTENSIONS: u32 = 2;
/// Lattice steps that the pair at the latest offset may lie from the held-state pair
pub const CLOSED_STEPS: i32 = 2;

/// Miss kinds of the window rules, and of a time whose runs failed
pub const FAILED: &str = "failed";
pub const NOT_CLOSED: &str = "window not closed";
pub const OPEN: &str = "window open before the edge";
pub const AT_END: &str = "window least at the end of its fine range";

/// Row kinds of window.csv
pub use crate::study::{ENTRY, LEAST};

/// Files of a window study
pub const WINDOW_CSV: &str = "window.csv";
pub const WINDOW_TIMES: &str = "window_times.csv";
pub const WINDOW_MISSES: &str = "window_misses.csv";
pub const WINDOW_COVERAGE: &str = "window.toml";
pub const WINDOW_DIFF: &str = "diff.txt";
pub const WINDOW_SVG: &str = "window.svg";

/// What one strike time gave.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Status {
    /// A neighbouring pair on the lattice
    Pair,
    /// No flip in either polarity below the ceiling
    NoFlip,
    Unconverged,
}

impl Status {
    pub fn name(self) -> &'static str {
        match self {
            Status::Pair => "pair",
            Status::NoFlip => "no_flip",
            Status::Unconverged => "unconverged",
        }
    }

    /// Sort a search into pair, no flip or unconverged.
    pub fn of(search: &SearchResult) -> Status {
        let no_flip = search.sides.len() == 2 && search.sides.iter().all(|(_, side)| *side == Side::NoFlip);
        match (search.converged, no_flip) {
            (true, _) => Status::Pair,
            (false, true) => Status::NoFlip,
            (false, false) => Status::Unconverged,
        }
    }
}

/// One strike time of an entry and its search.
#[derive(Clone, Debug, PartialEq)]
pub struct Time {
    pub offset: i32,
    pub search: SearchResult,
    pub status: Status,
}

/// The searches of one entry at its strike times.
pub trait Times {
    /// Search the entry struck `offset` ps after the start of its closing edge, warm from `warm`.
    fn search(&mut self, offset: i32, warm: f64) -> Result<SearchResult>;
}

/// The outcome of one entry's window: its least time, or a miss with what was measured.
#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Least(i32),
    Miss { kind: &'static str, measured: String },
}

/// Every time of one entry's window and its verdict.
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    /// In the order searched
    pub times: Vec<Time>,
    pub verdict: Verdict,
}

impl Window {
    pub fn time(&self, offset: i32) -> Option<&Time> {
        self.times.iter().find(|t| t.offset == offset)
    }

    pub fn runs(&self) -> u32 {
        self.times.iter().map(|t| t.search.runs).sum()
    }
}

/// The least of (offset, Qcrit) pairs: the lowest Qcrit, the earlier offset on a tie.
pub fn least_of(points: impl IntoIterator<Item = (i32, f64)>) -> Option<(i32, f64)> {
    points.into_iter().fold(None, |best, (offset, q)| match best {
        Some((o, b)) if b < q || (b == q && o < offset) => Some((o, b)),
        _ => Some((offset, q)),
    })
}

/// Search state of one entry's window.
struct Walk<'a, T: Times> {
    times: &'a mut T,
    done: Vec<Time>,
}

impl<T: Times> Walk<'_, T> {
    fn pair(&self, offset: i32) -> Option<f64> {
        self.done.iter().find(|t| t.offset == offset && t.status == Status::Pair).map(|t| t.search.estimate)
    }

    fn ran(&self, offset: i32) -> bool {
        self.done.iter().any(|t| t.offset == offset)
    }

    /// Search one time; one that failed or did not converge stops the entry, and the times before it are kept.
    fn run(&mut self, offset: i32, warm: f64) -> Result<std::result::Result<(), Verdict>> {
        let search = match self.times.search(offset, warm) {
            Ok(search) => search,
            Err(e) => return Ok(Err(Verdict::Miss { kind: FAILED, measured: format!("at {offset:+} ps: {e:#}") })),
        };
        let status = Status::of(&search);
        let reason = search.reason.clone().unwrap_or_default();
        self.done.push(Time { offset, search, status });
        if status == Status::Unconverged {
            return Ok(Err(Verdict::Miss { kind: "unconverged", measured: format!("at {offset:+} ps: {reason}") }));
        }
        Ok(Ok(()))
    }

    /// Search the times of one side of `from` in order, each warm from the last pair before it.
    fn outwards(&mut self, from: i32, offsets: impl IntoIterator<Item = i32>) -> Result<std::result::Result<(), Verdict>> {
        let mut warm = self.pair(from).context("a fine range starts from a time with a pair")?;
        for offset in offsets {
            if offset < EARLIEST_PS {
                break;
            }
            if !self.ran(offset) {
                if let Err(v) = self.run(offset, warm)? {
                    return Ok(Err(v));
                }
            }
            if let Some(q) = self.pair(offset) {
                warm = q;
            }
        }
        Ok(Ok(()))
    }

    fn least_within(&self, low: i32, high: i32) -> Option<(i32, f64)> {
        least_of(self.done.iter().filter(|t| t.status == Status::Pair && (low..=high).contains(&t.offset)).map(|t| (t.offset, t.search.estimate)))
    }
}

/// Search an entry's window on the lattice and judge it.
///
/// `held` is the entry's held-state Qcrit, which starts the search at the latest offset and
/// against whose pair the window must close there.
pub fn search_window<T: Times>(times: &mut T, held: f64, lattice: &Lattice) -> Result<Window> {
    let mut walk = Walk { times, done: Vec::new() };
    let verdict = walk_window(&mut walk, held, lattice)?;
    Ok(Window { times: walk.done, verdict })
}

fn walk_window<T: Times>(walk: &mut Walk<T>, held: f64, lattice: &Lattice) -> Result<Verdict> {
    anyhow::ensure!(held.is_finite() && held > 0.0, "a held-state Qcrit of {held} is no charge to start a window from");

    // Coarse times, each warm from the pair before it
    let mut warm = held;
    for (k, &offset) in COARSE_PS.iter().enumerate() {
        if let Err(v) = walk.run(offset, warm)? {
            return Ok(v);
        }
        if k == 0 {
            let latest = &walk.done[0];
            let held_k = lattice.index_below(held);
            let closed = latest.status == Status::Pair && (lattice.index_below(latest.search.lo) - held_k).abs() <= CLOSED_STEPS;
            if !closed {
                let measured = match latest.status {
                    Status::Pair => format!(
                        "at {offset:+} ps Qcrit {:.6}, {} lattice steps from the held state's {held:.6}",
                        latest.search.estimate,
                        lattice.index_below(latest.search.lo) - held_k
                    ),
                    _ => format!("no flip below the ceiling at {offset:+} ps, where the held state has {held:.6}"),
                };
                return Ok(Verdict::Miss { kind: NOT_CLOSED, measured });
            }
        }
        if let Some(q) = walk.pair(offset) {
            warm = q;
        }
    }
    let Some((c, _)) = least_of(walk.done.iter().filter(|t| t.status == Status::Pair).map(|t| (t.offset, t.search.estimate))) else {
        return Ok(Verdict::Miss { kind: NOT_CLOSED, measured: "no flip at any coarse time".to_string() });
    };

    // Fine times outwards from the coarse least, the earlier side first at each distance
    let (mut low, mut high) = ((c - FINE_REACH_PS).max(EARLIEST_PS), c + FINE_REACH_PS);
    for d in 1..=FINE_REACH_PS {
        for offset in [c - d, c + d] {
            let inward = if offset < c { offset + 1 } else { offset - 1 };
            let from = if walk.pair(inward).is_some() { inward } else { c };
            if let Err(v) = walk.outwards(from, [offset])? {
                return Ok(v);
            }
        }
    }

    // Extend the fine range where its least lies at an end
    let mut extensions = 0;
    loop {
        let (f, least) = walk.least_within(low, high).context("the fine range holds the coarse least")?;
        let at_low = f == low && low > EARLIEST_PS;
        let at_high = f == high;
        if !at_low && !at_high {
            break;
        }
        if extensions == EXTENSIONS {
            // A least that ties with its inward neighbour lies on a plateau, not beyond the range
            let inward = if at_low { f + 1 } else { f - 1 };
            if walk.pair(inward) == Some(least) {
                break;
            }
            return Ok(Verdict::Miss {
                kind: AT_END,
                measured: format!("least {least:.6} at {f:+} ps after {EXTENSIONS} extensions of the fine range {low:+} to {high:+} ps"),
            });
        }
        let step = if at_low {
            let next = (low - EXTENSION_PS).max(EARLIEST_PS);
            let r = walk.outwards(low, (next..low).rev())?;
            low = next;
            r
        } else {
            let next = high + EXTENSION_PS;
            let r = walk.outwards(high, high + 1..=next)?;
            high = next;
            r
        };
        if let Err(v) = step {
            return Ok(v);
        }
        extensions += 1;
    }

    let (least, q) = least_of(walk.done.iter().filter(|t| t.status == Status::Pair).map(|t| (t.offset, t.search.estimate)))
        .context("a window with a coarse least has a least")?;
    if least == EARLIEST_PS {
        return Ok(Verdict::Miss { kind: OPEN, measured: format!("least {q:.6} at {least:+} ps, the earliest time searched") });
    }
    Ok(Verdict::Least(least))
}

/// One row of window.csv: an entry's least over strike time, or a cell's least over its entries.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct WindowRow {
    pub kind: String,
    pub cell: String,
    pub flavour: String,
    pub view: String,
    /// For a least row, the entry that gave the least value
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub age: String,
    pub dvth_mv: f64,
    /// Closing clock edge: rise or fall, and the start of its ramp in ps
    pub edge: String,
    pub edge_ps: f64,
    /// Strike offset of the least after the start of the edge, ps
    pub offset_ps: i32,
    pub qcrit: f64,
    pub lo: f64,
    pub hi: f64,
    pub resolution_pct: f64,
    pub polarity: String,
    /// Held-state Qcrit of the entry; of a least row, the cell's least held-state Qcrit
    pub held_qcrit: f64,
    pub ratio: f64,
    pub times: u32,
    pub runs: u32,
    pub converged: bool,
    pub card: String,
    pub card_sha: String,
    pub osdi_sha: String,
    pub ngspice: String,
    pub options: String,
    pub netlist_sha: String,
    pub pulse: String,
    pub ageing_sha: String,
    pub bench_sha: String,
    /// Playback deck of the least time, relative to the output folder
    pub deck: String,
}

pub const WINDOW_FIELDS: &[&str] = &[
    "kind", "cell", "flavour", "view", "latch", "node", "held", "clock", "corner", "vdd", "temp", "age", "dvth_mv", "edge", "edge_ps",
    "offset_ps", "qcrit", "lo", "hi", "resolution_pct", "polarity", "held_qcrit", "ratio", "times", "runs", "converged", "card",
    "card_sha", "osdi_sha", "ngspice", "options", "netlist_sha", "pulse", "ageing_sha", "bench_sha", "deck",
];

impl StudyRow for WindowRow {
    const FIELDS: &'static [&'static str] = WINDOW_FIELDS;

    fn kind(&self) -> &str {
        &self.kind
    }
    fn cell(&self) -> &str {
        &self.cell
    }
    fn flavour(&self) -> &str {
        &self.flavour
    }
    fn view(&self) -> &str {
        &self.view
    }
    fn corner(&self) -> &str {
        &self.corner
    }
    fn age(&self) -> &str {
        &self.age
    }
    fn key(&self) -> Key {
        Key::new(&self.cell, &self.flavour, &self.view, &self.latch, &self.node, self.held, self.clock, &self.corner, &self.age)
    }
    fn card(&self) -> &str {
        &self.card
    }
    fn with_card(&self, card: String) -> WindowRow {
        WindowRow { card, ..self.clone() }
    }

    fn as_row(&self) -> Row {
        Row {
            cell: self.cell.clone(),
            flavour: self.flavour.clone(),
            view: self.view.clone(),
            latch: self.latch.clone(),
            node: self.node.clone(),
            held: self.held,
            node_level: 0,
            clock: self.clock,
            corner: self.corner.clone(),
            card: self.card.clone(),
            vdd: self.vdd,
            temp: self.temp,
            extrapolated: false,
            age: self.age.clone(),
            dvth_mv: self.dvth_mv,
            qcrit: self.qcrit,
            lo: self.lo,
            hi: self.hi,
            resolution_pct: self.resolution_pct,
            polarity: self.polarity.clone(),
            runs: self.runs,
            converged: self.converged,
            card_sha: self.card_sha.clone(),
            osdi: String::new(),
            osdi_sha: self.osdi_sha.clone(),
            ngspice: self.ngspice.clone(),
            options: self.options.clone(),
            netlist: String::new(),
            netlist_sha: self.netlist_sha.clone(),
            pulse: self.pulse.clone(),
            ageing_sha: self.ageing_sha.clone(),
            bench_sha: self.bench_sha.clone(),
            deck: self.deck.clone(),
        }
    }
}

/// One row of window_times.csv: the search of one entry at one strike time.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TimeRow {
    pub cell: String,
    pub flavour: String,
    pub view: String,
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
    pub corner: String,
    pub age: String,
    pub offset_ps: i32,
    pub strike_ps: f64,
    pub status: String,
    pub qcrit: f64,
    pub lo: f64,
    pub hi: f64,
    pub resolution_pct: f64,
    pub polarity: String,
    pub runs: u32,
    pub converged: bool,
    pub reason: String,
}

pub const TIME_FIELDS: &[&str] = &[
    "cell", "flavour", "view", "latch", "node", "held", "clock", "corner", "age", "offset_ps", "strike_ps", "status", "qcrit", "lo", "hi",
    "resolution_pct", "polarity", "runs", "converged", "reason",
];

/// Write window.csv, with the card under its kit root.
pub fn write_window(path: &Path, note: Option<&str>, unit: &str, rows: &[WindowRow]) -> Result<()> {
    study::write_rows(path, note, unit, rows)
}

/// Read window.csv; every row's id is unique and its kind known.
pub fn read_window(path: &Path) -> Result<(String, Vec<WindowRow>)> {
    study::read_rows(path)
}

pub fn write_times(path: &Path, unit: &str, rows: &[TimeRow]) -> Result<()> {
    table::write_csv_after(path, None, TIME_FIELDS, unit, rows)
}

pub fn read_times(path: &Path) -> Result<(String, Vec<TimeRow>)> {
    let (unit, rows) = table::read_csv::<TimeRow>(path, TIME_FIELDS)?;
    Ok((unit, rows.into_iter().map(|(_, r)| r).collect()))
}

/// The printed figures of one window study.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct WindowFigures {
    /// Entry rows by cell name
    pub entries: BTreeMap<String, u32>,
    /// Strike times whose search did not converge
    pub unconverged: u32,
    /// Strike times with no flip below the ceiling
    pub no_flip_times: u32,
    pub failed: u32,
    /// Entries not closed, open before the edge or with the least at an end of the fine range
    pub open: u32,
    pub playback_misses: u32,
    pub worst_resolution_pct: Option<f64>,
    pub charge_error_pct: f64,
    pub supply_deviations: u32,
    /// None when there is no window baseline to compare with
    pub moved: Option<usize>,
    /// Least over strike time against the least held-state value, by cell name
    pub least_ratio: BTreeMap<String, f64>,
}

impl WindowFigures {
    pub fn lines(&self) -> Vec<String> {
        let mut lines: Vec<String> = self.entries.iter().map(|(cell, n)| format!("entries_{cell} = {n}")).collect();
        lines.push(format!("unconverged = {}", self.unconverged));
        lines.push(format!("no_flip_times = {}", self.no_flip_times));
        lines.push(format!("failed = {}", self.failed));
        lines.push(format!("open = {}", self.open));
        lines.push(format!("playback_misses = {}", self.playback_misses));
        if let Some(w) = self.worst_resolution_pct {
            lines.push(format!("worst_resolution_pct = {w:.4}"));
        }
        lines.push(format!("charge_error_pct = {:.4}", self.charge_error_pct));
        lines.push(format!("supply_deviations = {}", self.supply_deviations));
        if let Some(m) = self.moved {
            lines.push(format!("moved = {m}"));
        }
        for (cell, ratio) in &self.least_ratio {
            lines.push(format!("least_ratio_{cell} = {ratio:.4}"));
        }
        lines
    }

    /// Nothing unconverged, failed, open or missed at playback.
    pub fn clean(&self) -> bool {
        self.unconverged == 0 && self.failed == 0 && self.open == 0 && self.playback_misses == 0
    }
}

/// Read the nominal table: the held-state entries of a run, by key.
pub fn read_nominal(dir: &Path) -> Result<BTreeMap<Key, Row>> {
    crate::spread::read_nominal(dir)
}

/// One entry at one corner and age, the unit of work of the study.
struct Job<'a> {
    corner: usize,
    cell: &'a Cell,
    entry: &'a Entry,
    /// 0 for fresh, else 1 + the index of the age
    age: usize,
    key: Key,
    /// Held-state row of the nominal table
    nominal: &'a Row,
}

/// What one entry's window gave.
struct Outcome {
    window: Option<Window>,
    playback: Option<Playback>,
    supply: Option<SupplyCheck>,
    deck: Option<PathBuf>,
    charge_error_pct: f64,
    failure: Option<String>,
}

/// The strike times of one entry, run as window decks of the entry.
struct EntryTimes<'a> {
    context: &'a CornerRun<'a>,
    cell: &'a Cell,
    entry: &'a Entry,
    aged: Option<&'a Aged<'a>>,
    charge_error_pct: f64,
    /// Widest run of each time's search, by offset, which its playback deck takes
    widest: BTreeMap<i32, u32>,
}

impl Times for EntryTimes<'_> {
    fn search(&mut self, offset: i32, warm: f64) -> Result<SearchResult> {
        let entry = self.cell.window_entry(self.entry, offset as f64, self.context.pulse)?;
        let mut oracle = EntryOracle::new(self.context, self.cell, &entry, self.aged, None);
        let values = reference(&mut oracle)?;
        let found = search_after(&mut oracle, &values, Some(warm))?;
        self.charge_error_pct = self.charge_error_pct.max(oracle.charge_error_pct);
        self.widest.insert(offset, oracle.widest_window);
        Ok(found)
    }
}

/// A window study: the run's setup and the nominal held-state values.
pub struct Study<'a> {
    pub setup: &'a Setup,
    pub nominal: &'a BTreeMap<Key, Row>,
}

/// What one study wrote.
pub struct WindowDone {
    pub figures: WindowFigures,
    pub unit: String,
    pub rows: Vec<WindowRow>,
    pub misses: Vec<Miss>,
}

impl Study<'_> {
    /// Find an entry's held-state row, made with the same inputs as this study but for the program.
    fn nominal_of(&self, key: &Key, stamp: &WindowRow) -> Result<&Row> {
        let row = self
            .nominal
            .get(key)
            .with_context(|| format!("the nominal table has no entry {key}; run `moat-watch run` on it first"))?;
        let differ: Vec<&str> = diff::differing_fields(&stamp.as_row(), row, &KitCards::new())
            .into_iter()
            .map(|(name, _)| name)
            .filter(|name| *name != "bench_sha")
            .collect();
        if !differ.is_empty() {
            bail!("the nominal entry {key} was made with other inputs ({} differ); run `moat-watch run` again", differ.join(", "));
        }
        Ok(row)
    }

    /// Search every entry's window, play back each least time, apply the supply rule and write the outputs.
    pub fn execute(&self, run_dir: &Path, out: &Path, jobs: Option<usize>, cache: Option<&Path>) -> Result<WindowDone> {
        let setup = self.setup;
        let unit = report::table_unit(&setup.corners)?;
        let workers = pool_size(jobs)?;
        let lists = setup.entries()?;
        let ages = setup.age_names();
        let provenance = setup.provenance_by_corner();
        let lattice = Lattice::new(LATTICE_STEPS)?;

        // Check every nominal value before a folder is made or a run simulated
        let mut stamps = BTreeMap::new();
        let mut work = Vec::new();
        for (k, corner) in setup.corners.iter().enumerate() {
            for (cell, list) in setup.cells.iter().zip(&lists) {
                for entry in list {
                    for (a, name) in ages.iter().enumerate() {
                        let key = entry.key(&corner.name, name);
                        let stamp = self.stamp(k, cell, entry, a, &provenance)?;
                        let nominal = self.nominal_of(&key, &stamp)?;
                        stamps.insert(key.clone(), stamp);
                        work.push(Job { corner: k, cell, entry, age: a, key, nominal });
                    }
                }
            }
        }

        if run_dir.exists() {
            std::fs::remove_dir_all(run_dir).with_context(|| format!("{}: cannot clear", run_dir.display()))?;
        }
        let pool = Pool::with_engine(run_dir, workers, &setup.osdi, work.len() as u64, cache, &setup.engine)?;
        let cache_text = cache.map_or("no cache".to_string(), |c| format!("cache {}", c.display()));
        eprintln!(
            "moat-watch window: {} cells, {} corners, ages {}, {} entries, {} coarse times each, on {workers} workers, {cache_text}",
            setup.cells.len(),
            setup.corners.len(),
            ages.join(", "),
            work.len(),
            COARSE_PS.len()
        );

        // Measure each age's threshold shift and write it into the aged rows
        let shifts = setup.age_shifts(&pool)?;
        for job in work.iter().filter(|j| j.age > 0) {
            let corner = &setup.corners[job.corner].name;
            let list = shifts_of(&shifts[job.corner], job.cell, corner)?;
            let shift = list.get(job.age - 1).with_context(|| format!("{}: no shift of age {} at {corner}", job.cell.subckt.name, ages[job.age]))?;
            stamps.get_mut(&job.key).context("a stamp of every entry and age")?.dvth_mv = shift.dvth_mv;
        }

        let staging = out.with_extension("partial");
        if staging.exists() {
            std::fs::remove_dir_all(&staging)?;
        }
        let mut contexts = setup.contexts(&pool, &staging.join("decks").join("window"));
        for (context, list) in contexts.iter_mut().zip(shifts) {
            context.ages = list;
            std::fs::create_dir_all(&context.deck_dir).with_context(|| format!("{}: cannot make", context.deck_dir.display()))?;
        }

        // Search every entry's window
        let thread_pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
        let found = Mutex::new(Vec::new());
        thread_pool.install(|| {
            work.par_iter().enumerate().for_each(|(index, job)| {
                let outcome = self.run_job(&contexts[job.corner], job, &lattice);
                let label = format!("{} {}", job.entry.label(&setup.corners[job.corner].name), ages[job.age]);
                let said = match (&outcome.failure, outcome.window.as_ref().map(|w| &w.verdict)) {
                    (Some(why), _) => format!("failed: {why}"),
                    (None, Some(Verdict::Least(o))) => format!("least at {o:+} ps"),
                    (None, Some(Verdict::Miss { kind, measured })) => format!("{kind}: {measured}"),
                    (None, None) => "not run".to_string(),
                };
                pool.entry_done(&format!("{label} window, {said}"));
                found.lock().expect("outcomes").push((index, outcome));
            })
        });
        pool.finish();
        if let Some(reason) = pool.stopped() {
            let _ = std::fs::remove_dir_all(&staging);
            bail!("the window study stopped: {reason}");
        }
        let mut found = found.into_inner().expect("outcomes");
        found.sort_by_key(|(index, _)| *index);

        // Sort the outcomes into rows, times and misses
        let mut figures = WindowFigures::default();
        let naming = Naming::of(setup);
        for cell in &setup.cells {
            figures.entries.insert(naming.cell(short_name(&cell.subckt.name), flavour_name(&cell.subckt.name), cell.view.name()), 0);
        }
        let mut rows = Vec::new();
        let mut time_rows = Vec::new();
        let mut misses = Vec::new();
        let mut curves: BTreeMap<Key, Vec<(f64, f64)>> = BTreeMap::new();
        for ((_, outcome), job) in found.iter().zip(&work) {
            let stamp = &stamps[&job.key];
            figures.charge_error_pct = figures.charge_error_pct.max(outcome.charge_error_pct);
            if let Some(window) = &outcome.window {
                for time in &window.times {
                    time_rows.push(time_row(stamp, time));
                    match time.status {
                        Status::Pair => {
                            let w = figures.worst_resolution_pct.map_or(time.search.resolution_pct, |w| w.max(time.search.resolution_pct));
                            figures.worst_resolution_pct = Some(w);
                        }
                        Status::NoFlip => figures.no_flip_times += 1,
                        Status::Unconverged => figures.unconverged += 1,
                    }
                }
                let points = window.times.iter().filter(|t| t.status == Status::Pair).map(|t| (t.offset as f64, t.search.estimate)).collect();
                curves.insert(job.key.clone(), points);
            }
            if let Some(why) = &outcome.failure {
                figures.failed += 1;
                misses.push(Miss::new(&job.key, "failed", why.clone()));
                continue;
            }
            let window = outcome.window.as_ref().context("a window of every entry that did not fail")?;
            let offset = match &window.verdict {
                Verdict::Least(offset) => *offset,
                Verdict::Miss { kind, measured } => {
                    if [NOT_CLOSED, OPEN, AT_END].contains(kind) {
                        figures.open += 1;
                    }
                    if *kind == FAILED {
                        figures.failed += 1;
                    }
                    misses.push(Miss::new(&job.key, kind, measured.clone()));
                    continue;
                }
            };
            if outcome.supply.as_ref().is_some_and(SupplyCheck::counts) {
                figures.supply_deviations += 1;
            }
            let time = window.time(offset).context("the least time was searched")?;
            let playback = outcome.playback.as_ref().context("a playback of every least time")?;
            if !playback.passed() {
                figures.playback_misses += playback.misses();
                misses.push(Miss::new(&job.key, "playback", format!("at {offset:+} ps Qcrit {:.5}: {}", time.search.estimate, playback.describe())));
                continue;
            }
            let deck = outcome.deck.as_ref().map(|d| d.strip_prefix(&staging).unwrap_or(d).display().to_string()).unwrap_or_default();
            rows.push(entry_row(stamp, job.nominal.qcrit, window, time, deck));
        }
        for row in &rows {
            *figures.entries.entry(naming.cell(&row.cell, &row.flavour, &row.view)).or_default() += 1;
        }

        // Take each cell's least over its entries, where no entry missed
        let missed: BTreeSet<Group> = misses.iter().map(Miss::group).collect();
        let least_rows = least_rows(&rows, &work, &missed);
        for row in &least_rows {
            figures.least_ratio.insert(naming.name(&row.group()), row.ratio);
        }

        // Plot each cell's least entry against strike offset
        let mut plotted = Vec::new();
        for row in &least_rows {
            let points = curves.get(&row.key()).cloned().unwrap_or_default();
            let held = self.nominal.get(&row.key()).map_or(f64::NAN, |r| r.qcrit);
            plotted.push(WindowCurve {
                title: format!("{}: {} {} held {}", row.group(), row.latch, row.node, row.held),
                least: (row.offset_ps as f64, points.iter().find(|p| p.0 == row.offset_ps as f64).map_or(row.qcrit, |p| p.1)),
                points,
                held,
            });
        }

        rows.extend(least_rows);
        rows.sort_by(|a, b| order(setup, &ages, a).cmp(&order(setup, &ages, b)).then(a.kind.cmp(&b.kind)));
        write_window(&staging.join(WINDOW_CSV), None, &unit, &rows)?;
        write_times(&staging.join(WINDOW_TIMES), &unit, &time_rows)?;
        table::write_misses(&staging.join(WINDOW_MISSES), &misses)?;
        setup.coverage(&lists).write_file(&staging.join(WINDOW_COVERAGE), "moat-watch window")?;
        if !plotted.is_empty() {
            let title = "Qcrit against strike offset after the closing clock edge, each cell's least entry".to_string();
            write_window_svg(&staging.join(WINDOW_SVG), &title, &unit, setup.corners.len() * ages.len(), &plotted)?;
        }
        if out.exists() {
            std::fs::remove_dir_all(out).with_context(|| format!("{}: cannot replace", out.display()))?;
        }
        std::fs::rename(&staging, out).with_context(|| format!("{}: cannot write", out.display()))?;

        for m in &misses {
            eprintln!("miss {}: {} {}", m.key(), m.kind, m.measured);
        }
        eprintln!("moat-watch window: {}; results in {}", pool.summary(), out.join(WINDOW_CSV).display());
        Ok(WindowDone { figures, unit, rows, misses })
    }

    /// Provenance columns of an entry's row at one age, with no values yet.
    ///
    /// An aged row's threshold shift needs a threshold run, so it stays NaN here and is written once the pool has measured it.
    fn stamp(&self, corner: usize, cell: &Cell, entry: &Entry, age: usize, provenance: &BTreeMap<(String, String), Provenance>) -> Result<WindowRow> {
        let setup = self.setup;
        let corner = &setup.corners[corner];
        let prov = provenance.get(&(corner.name.clone(), cell.id())).context("provenance of the cell")?;
        let aged = match age {
            0 => None,
            _ => {
                let model = setup.ageing.as_ref().context("ages without an NBTI model")?;
                let age = setup.ages.get(age - 1).context("an age of the setup")?;
                Some((age.name.clone(), nbti::ageing_sha(model, age)))
            }
        };
        let timing = deck::timing(entry.depth, entry.clock, &setup.pulse, 1);
        let rises = timing.clock_edges.last().is_some_and(|&(_, level)| level);
        Ok(WindowRow {
            kind: ENTRY.to_string(),
            cell: short_name(&entry.cell).to_string(),
            flavour: flavour_name(&entry.cell).to_string(),
            view: entry.view.name().to_string(),
            latch: entry.latch.clone(),
            node: entry.node.clone(),
            held: entry.held as u8,
            clock: entry.clock as u8,
            corner: corner.name.clone(),
            vdd: corner.vdd,
            temp: corner.temp,
            age: aged.as_ref().map_or(FRESH.to_string(), |(name, _)| name.clone()),
            dvth_mv: if aged.is_some() { f64::NAN } else { 0.0 },
            edge: if rises { "rise" } else { "fall" }.to_string(),
            edge_ps: deck::last_edge(&timing),
            offset_ps: 0,
            qcrit: f64::NAN,
            lo: f64::NAN,
            hi: f64::NAN,
            resolution_pct: f64::NAN,
            polarity: String::new(),
            held_qcrit: f64::NAN,
            ratio: f64::NAN,
            times: 0,
            runs: 0,
            converged: false,
            card: corner.card.display().to_string(),
            card_sha: prov.card_sha.clone(),
            osdi_sha: prov.osdi_sha.clone(),
            ngspice: prov.ngspice.clone(),
            options: setup.options.summary(),
            netlist_sha: prov.netlist_sha.clone(),
            pulse: setup.pulse.summary(),
            ageing_sha: aged.map_or("none".to_string(), |(_, sha)| sha),
            bench_sha: bench_sha(&setup.pulse, setup.engine.name()),
            deck: String::new(),
        })
    }

    /// Search one entry's window at one age, then play back and apply the supply rule at its least time.
    fn run_job(&self, context: &CornerRun, job: &Job, lattice: &Lattice) -> Outcome {
        let mut outcome =
            Outcome { window: None, playback: None, supply: None, deck: None, charge_error_pct: 0.0, failure: None };
        if let Err(e) = self.window_of(context, job, lattice, &mut outcome) {
            outcome.failure = Some(format!("{e:#}"));
        }
        outcome
    }

    fn window_of(&self, context: &CornerRun, job: &Job, lattice: &Lattice, outcome: &mut Outcome) -> Result<()> {
        // Stress the devices that the held state stresses, at every strike time
        let shifts: &[AgeShift] = if job.age > 0 { context.ages_of(job.cell)? } else { &[] };
        let aged = match job.age {
            0 => None,
            a => {
                let stressed = held_state_stress(context, job.cell, job.entry)?;
                let shift = shifts.get(a - 1).context("a shift of every age")?;
                Some(Aged { shift, stressed })
            }
        };

        let mut times = EntryTimes { context, cell: job.cell, entry: job.entry, aged: aged.as_ref(), charge_error_pct: 0.0, widest: BTreeMap::new() };
        let searched = search_window(&mut times, job.nominal.qcrit, lattice);
        outcome.charge_error_pct = times.charge_error_pct;
        let window = searched?;
        let verdict = window.verdict.clone();
        outcome.window = Some(window);
        let Verdict::Least(offset) = verdict else { return Ok(()) };

        // Play back the least time with whole runs, and apply the supply rule there
        let window = outcome.window.as_ref().context("the window just searched")?;
        let found = &window.time(offset).context("the least time was searched")?.search;
        let polarity = found.polarity.context("a converged search names its polarity")?;
        let entry = job.cell.window_entry(job.entry, offset as f64, context.pulse)?;
        let mut oracle = EntryOracle::new(context, job.cell, &entry, aged.as_ref(), None);
        oracle.widest_window = times.widest.get(&offset).copied().unwrap_or(1);
        let file = format!("{}_at{offset:+}ps.sp", job.entry.file_stem(&context.corner.name, &job.key.age));
        let path = context.deck_dir.join(&file);
        outcome.playback = Some(write_and_play(&oracle, found, &path)?);
        outcome.deck = Some(path);
        let (check, charge_error) = supply_check(&oracle, found, polarity)?;
        outcome.supply = Some(check);
        outcome.charge_error_pct = outcome.charge_error_pct.max(charge_error);
        Ok(())
    }
}

/// The PMOS devices that an entry's held state stresses, from its fresh held-state zero-charge reference.
///
/// Every aged strike time takes this one set: NBTI stress comes from the bias the cell holds for
/// years, not from the bias at the moment of the strike.
pub fn held_state_stress(context: &CornerRun, cell: &Cell, entry: &Entry) -> Result<Vec<String>> {
    anyhow::ensure!(entry.strike_offset.is_none(), "the stress set comes from the held-state deck, not a window deck");
    let held_state = reference_run(context, cell, entry, None, None).context("the held-state reference run")?;
    cell.stressed_devices(&node_voltages(cell, &held_state)?, context.corner.vdd)
}

/// Figure names of each group: the cell, with its flavour, view, corner and age where the study holds several.
struct Naming {
    flavour: bool,
    view: bool,
    corner: bool,
    age: bool,
}

impl Naming {
    fn of(setup: &Setup) -> Naming {
        Naming { flavour: setup.flavours.len() > 1, view: setup.views.len() > 1, corner: setup.corners.len() > 1, age: !setup.ages.is_empty() }
    }

    fn name(&self, g: &Group) -> String {
        let mut name = self.cell(&g.cell, &g.flavour, &g.view);
        for (several, part) in [(self.corner, &g.corner), (self.age, &g.age)] {
            if several {
                name.push('_');
                name.push_str(part);
            }
        }
        name
    }

    fn cell(&self, cell: &str, flavour: &str, view: &str) -> String {
        let mut name = cell.to_string();
        for (several, part) in [(self.flavour, flavour), (self.view, view)] {
            if several {
                name.push('_');
                name.push_str(part);
            }
        }
        name
    }
}

/// Sort key of a row: corner, cell, flavour, view and age in the study's order, then the entry.
fn order(setup: &Setup, ages: &[String], row: &WindowRow) -> (usize, usize, usize, usize, usize, Key) {
    let position = |list: Vec<String>, name: &str| list.iter().position(|n| n == name).unwrap_or(usize::MAX);
    (
        position(setup.corners.iter().map(|c| c.name.clone()).collect(), &row.corner),
        position(setup.cells.iter().map(|c| short_name(&c.subckt.name).to_string()).collect(), &row.cell),
        position(setup.flavours.iter().map(|f| f.name().to_string()).collect(), &row.flavour),
        position(setup.views.iter().map(|v| v.name().to_string()).collect(), &row.view),
        position(ages.to_vec(), &row.age),
        row.key(),
    )
}

fn time_row(stamp: &WindowRow, time: &Time) -> TimeRow {
    let s = &time.search;
    TimeRow {
        cell: stamp.cell.clone(),
        flavour: stamp.flavour.clone(),
        view: stamp.view.clone(),
        latch: stamp.latch.clone(),
        node: stamp.node.clone(),
        held: stamp.held,
        clock: stamp.clock,
        corner: stamp.corner.clone(),
        age: stamp.age.clone(),
        offset_ps: time.offset,
        strike_ps: stamp.edge_ps + time.offset as f64,
        status: time.status.name().to_string(),
        qcrit: round_charge(s.estimate),
        lo: round_charge(s.lo),
        hi: round_charge(s.hi),
        resolution_pct: (s.resolution_pct * 1e4).round() / 1e4,
        polarity: s.polarity.map_or("none", |p| p.name()).to_string(),
        runs: s.runs,
        converged: s.converged,
        reason: s.reason.clone().unwrap_or_default(),
    }
}

fn entry_row(stamp: &WindowRow, held_qcrit: f64, window: &Window, time: &Time, deck: String) -> WindowRow {
    let s = &time.search;
    let qcrit = round_charge(s.estimate);
    WindowRow {
        offset_ps: time.offset,
        qcrit,
        lo: round_charge(s.lo),
        hi: round_charge(s.hi),
        resolution_pct: (s.resolution_pct * 1e4).round() / 1e4,
        polarity: s.polarity.map_or("none", |p| p.name()).to_string(),
        held_qcrit,
        ratio: ratio(qcrit, held_qcrit),
        times: window.times.len() as u32,
        runs: window.runs(),
        converged: true,
        deck,
        ..stamp.clone()
    }
}

/// Ratio of two charges, to four decimals.
fn ratio(q: f64, held: f64) -> f64 {
    (q / held * 1e4).round() / 1e4
}

/// The least row of each group whose entries all have a row: the least window value, the
/// earlier entry on a tie, against the least held-state value of the group's entries.
fn least_rows(rows: &[WindowRow], work: &[Job], missed: &BTreeSet<Group>) -> Vec<WindowRow> {
    let mut held: BTreeMap<Group, f64> = BTreeMap::new();
    let mut expected: BTreeMap<Group, usize> = BTreeMap::new();
    for job in work {
        let q = held.entry(job.key.group()).or_insert(f64::INFINITY);
        *q = q.min(job.nominal.qcrit);
        *expected.entry(job.key.group()).or_default() += 1;
    }
    pick_least(rows, &held, &expected, missed)
}

fn pick_least(rows: &[WindowRow], held: &BTreeMap<Group, f64>, expected: &BTreeMap<Group, usize>, missed: &BTreeSet<Group>) -> Vec<WindowRow> {
    let mut least: BTreeMap<Group, &WindowRow> = BTreeMap::new();
    let mut counts: BTreeMap<Group, usize> = BTreeMap::new();
    for row in rows {
        *counts.entry(row.group()).or_default() += 1;
        match least.get(&row.group()) {
            Some(best) if best.qcrit <= row.qcrit => {}
            _ => {
                least.insert(row.group(), row);
            }
        }
    }
    let mut out = Vec::new();
    for (group, row) in least {
        if missed.contains(&group) || counts.get(&group) != expected.get(&group) {
            continue;
        }
        let Some(&held) = held.get(&group) else { continue };
        out.push(WindowRow { kind: LEAST.to_string(), held_qcrit: held, ratio: ratio(row.qcrit, held), ..row.clone() });
    }
    out
}

/// A moved window row, with what it moved to and the cause.
#[derive(Clone, Debug, PartialEq)]
pub struct WindowMoved {
    pub label: String,
    pub old: f64,
    /// None where the entry missed
    pub new: Option<f64>,
    pub limit: f64,
    /// Offsets of the least in the baseline and now
    pub offsets: (i32, Option<i32>),
    pub fields: Vec<&'static str>,
    pub cause: String,
}

/// The result of a window diff.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct WindowDiff {
    pub compared: usize,
    pub digits_changed: usize,
    pub moved: Vec<WindowMoved>,
    pub added: Vec<String>,
    pub removed: Vec<String>,
    pub unbaselined: BTreeSet<Group>,
    /// Provenance fields that differ on rows that did not move
    pub stale: BTreeMap<&'static str, usize>,
}

impl WindowDiff {
    /// The figure `moved`: moved, added and removed rows.
    pub fn count(&self) -> usize {
        self.moved.len() + self.added.len() + self.removed.len()
    }
}

/// Cells, views, corners and ages that a study covered, and its misses.
#[derive(Clone, Debug, Default)]
pub struct WindowScope {
    pub cells: BTreeSet<(String, String)>,
    pub views: BTreeSet<String>,
    pub corners: BTreeSet<String>,
    pub ages: BTreeSet<String>,
    pub misses: Vec<Miss>,
}

impl WindowScope {
    fn covers(&self, row: &WindowRow) -> bool {
        self.cells.contains(&(row.cell.clone(), row.flavour.clone()))
            && self.views.contains(&row.view)
            && self.corners.contains(&row.corner)
            && self.ages.contains(&row.age)
    }

    /// What kept a baseline row out of the study: the entry's own miss, or for a least row the first miss of its group.
    fn miss_of(&self, row: &WindowRow) -> Option<&Miss> {
        if row.kind == LEAST {
            self.misses.iter().find(|m| m.group() == row.group())
        } else {
            self.misses.iter().find(|m| m.key() == row.key())
        }
    }
}

/// Compare every row with the baseline by the table's moved rule.
///
/// A baseline row whose entry now misses has moved to no value: a window that closed before and
/// does not now is a change that the diff names, with the miss as what was measured.
pub fn diff_window(new: &[WindowRow], old: &[WindowRow], scope: &WindowScope, kit_cards: &KitCards) -> WindowDiff {
    let mut out = WindowDiff::default();
    let old_by_id: BTreeMap<(String, Key), &WindowRow> = old.iter().filter(|r| scope.covers(r)).map(|r| (r.id(), r)).collect();
    let new_by_id: BTreeMap<(String, Key), &WindowRow> = new.iter().filter(|r| scope.covers(r)).map(|r| (r.id(), r)).collect();
    let old_groups: BTreeSet<Group> = old_by_id.values().map(|r| r.group()).collect();
    for (id, row) in &new_by_id {
        let Some(base) = old_by_id.get(id) else {
            if old_groups.contains(&row.group()) {
                out.added.push(row.label());
            } else {
                out.unbaselined.insert(row.group());
            }
            continue;
        };
        out.compared += 1;
        if row.qcrit != base.qcrit {
            out.digits_changed += 1;
        }
        let (new_width, old_width) = (row.hi - row.lo, base.hi - base.lo);
        let (fields, cause) = study::cause(*row, *base, kit_cards, &[]);
        if diff::has_moved(row.qcrit, new_width, base.qcrit, old_width) {
            out.moved.push(WindowMoved {
                label: row.label(),
                old: base.qcrit,
                new: Some(row.qcrit),
                limit: diff::moved_limit(base.qcrit, old_width, new_width),
                offsets: (base.offset_ps, Some(row.offset_ps)),
                fields,
                cause,
            });
        } else {
            for field in fields {
                *out.stale.entry(field).or_default() += 1;
            }
        }
    }
    for (_, row) in old_by_id.iter().filter(|(id, _)| !new_by_id.contains_key(*id)) {
        match scope.miss_of(row) {
            Some(miss) => out.moved.push(WindowMoved {
                label: row.label(),
                old: row.qcrit,
                new: None,
                limit: diff::moved_limit(row.qcrit, row.hi - row.lo, 0.0),
                offsets: (row.offset_ps, None),
                fields: Vec::new(),
                cause: match row.kind == LEAST {
                    true => format!("missed by {}: {} ({})", miss.key(), miss.kind, miss.measured),
                    false => format!("missed: {} ({})", miss.kind, miss.measured),
                },
            }),
            None => out.removed.push(row.label()),
        }
    }
    out
}

/// Write the window diff as text you can read.
pub fn render_diff(diff: &WindowDiff, title: &str, unit: &str) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "moat-watch window diff: {title}");
    let _ = writeln!(
        s,
        "compared {} rows; moved {}, added {}, removed {}; moved = {}, digits_changed = {}",
        diff.compared,
        diff.moved.len(),
        diff.added.len(),
        diff.removed.len(),
        diff.count(),
        diff.digits_changed
    );
    if !diff.moved.is_empty() {
        let _ = writeln!(s, "\nMoved rows\n");
        let width = diff.moved.iter().map(|m| m.label.chars().count()).max().unwrap_or(0).max(diff::LABEL_WIDTH);
        let _ = writeln!(
            s,
            "{:<width$} {:>10} {:>10} {:>8} {:>8} {:>7} {:>7}  cause",
            "row",
            format!("old {unit}"),
            format!("new {unit}"),
            "shift %",
            "limit %",
            "old ps",
            "new ps"
        );
        for m in &diff.moved {
            let (old_at, new_at) = (format!("{:+}", m.offsets.0), m.offsets.1.map_or("miss".to_string(), |o| format!("{o:+}")));
            match m.new {
                Some(new) => {
                    let _ = writeln!(
                        s,
                        "{:<width$} {:>10.5} {new:>10.5} {:>+8.2} {:>8.2} {old_at:>7} {new_at:>7}  {}",
                        m.label,
                        m.old,
                        100.0 * (new - m.old) / m.old,
                        100.0 * m.limit / m.old,
                        m.cause
                    );
                }
                None => {
                    let _ = writeln!(
                        s,
                        "{:<width$} {:>10.5} {:>10} {:>8} {:>8.2} {old_at:>7} {new_at:>7}  {}",
                        m.label,
                        m.old,
                        "miss",
                        "",
                        100.0 * m.limit / m.old,
                        m.cause
                    );
                }
            }
            if !m.fields.is_empty() {
                let _ = writeln!(s, "    differs: {}", m.fields.join(", "));
            }
        }
    }
    for (heading, list) in [("Added rows", &diff.added), ("Removed rows", &diff.removed)] {
        if !list.is_empty() {
            let _ = writeln!(s, "\n{heading}\n");
            for label in list {
                let _ = writeln!(s, "{label}");
            }
        }
    }
    if !diff.stale.is_empty() {
        let fields: Vec<String> = diff.stale.iter().map(|(f, n)| format!("{f} on {n}")).collect();
        let _ = writeln!(s, "\nStale provenance on rows that did not move: {}", fields.join(", "));
    }
    if !diff.unbaselined.is_empty() {
        let _ = writeln!(s, "\nNot in the window baseline, so not compared\n");
        for group in &diff.unbaselined {
            let _ = writeln!(s, "{group}");
        }
    }
    s
}

/// Diff a study against the baseline's window.csv and write diff.txt; None when there is no window baseline.
pub fn compare(done: &WindowDone, setup: &Setup, baseline: &Path, out: &Path, kit_cards: &KitCards) -> Result<Option<usize>> {
    let path = baseline.join(WINDOW_CSV);
    let diff_path = out.join(WINDOW_DIFF);
    let Some(old) = study::baseline_rows::<WindowRow>(&path, &diff_path, &done.unit, "window", "study")? else { return Ok(None) };
    let scope = WindowScope {
        cells: setup.cells.iter().map(|c| crate::flavour::cell_and_flavour(&c.subckt.name)).collect(),
        views: setup.views.iter().map(|v| v.name().to_string()).collect(),
        corners: setup.corners.iter().map(|c| c.name.clone()).collect(),
        ages: setup.age_names().into_iter().collect(),
        misses: done.misses.clone(),
    };
    let result = diff_window(&done.rows, &old, &scope, kit_cards);
    let title = format!("{} against {}", out.join(WINDOW_CSV).display(), path.display());
    let text = render_diff(&result, &title, &done.unit);
    std::fs::write(&diff_path, &text).with_context(|| format!("{}: cannot write", diff_path.display()))?;
    eprint!("{text}");
    Ok(Some(result.count()))
}

/// Merge a study into the baseline's window.csv, replacing the groups it covered.
pub fn update_baseline(run: &Path, dir: &Path) -> Result<Vec<String>> {
    let files = study::StudyFiles { coverage: WINDOW_COVERAGE, misses: WINDOW_MISSES, rows: WINDOW_CSV, name: "window study" };
    study::update_baseline::<WindowRow>(run, dir, &files)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::baseline::Coverage;
    use crate::search::{search, Oracle, Outcome, Polarity, Settings};

    /// A made-up entry: its threshold at each offset, None for no flip, and the offsets searched.
    struct Curve<F: Fn(i32) -> Option<f64>> {
        threshold: F,
        searched: Vec<i32>,
        undecided_at: Option<i32>,
        failing_at: Option<i32>,
    }

    /// Flips in the sink polarity at or above a threshold; the source polarity never flips.
    struct Threshold(Option<f64>, bool);

    impl Oracle for Threshold {
        fn run(&mut self, q: f64, p: Polarity, _: u32) -> Result<Outcome> {
            if self.1 {
                return Ok(Outcome::Undecided);
            }
            Ok(match self.0 {
                Some(t) if p == Polarity::Sink && q >= t => Outcome::Flipped,
                _ => Outcome::Intact,
            })
        }
    }

    impl<F: Fn(i32) -> Option<f64>> Times for Curve<F> {
        fn search(&mut self, offset: i32, warm: f64) -> Result<SearchResult> {
            self.searched.push(offset);
            if self.failing_at == Some(offset) {
                anyhow::bail!("ngspice stopped with \"Timestep too small\"");
            }
            let settings = Settings { warm: Some(warm), ..Settings::new(10.0) };
            search(&mut Threshold((self.threshold)(offset), self.undecided_at == Some(offset)), Polarity::Sink, &settings)
        }
    }

    fn curve<F: Fn(i32) -> Option<f64>>(threshold: F) -> Curve<F> {
        Curve { threshold, searched: Vec::new(), undecided_at: None, failing_at: None }
    }

    fn lattice() -> Lattice {
        Lattice::new(LATTICE_STEPS).unwrap()
    }

    /// Search a curve's window, starting from its own value at the latest offset.
    fn window_of<F: Fn(i32) -> Option<f64>>(c: &mut Curve<F>) -> Window {
        let held = (c.threshold)(COARSE_PS[0]).unwrap_or(0.7);
        let w = search_window(c, held, &lattice()).unwrap();
        eprintln!("searched {:?}: {:?}", c.searched, w.verdict);
        w
    }

    #[test]
    fn ties_pick_the_earlier_offset_in_both_orders() {
        for points in [vec![(5, 0.7), (-5, 0.7), (20, 0.8)], vec![(20, 0.8), (-5, 0.7), (5, 0.7)]] {
            assert_eq!(least_of(points.clone()), Some((-5, 0.7)), "{points:?}");
        }
        // Unequal values pick the lower whatever its offset, in both orders
        for points in [vec![(5, 0.69), (-5, 0.7)], vec![(-5, 0.7), (5, 0.69)]] {
            assert_eq!(least_of(points.clone()), Some((5, 0.69)), "{points:?}");
        }
        assert_eq!(least_of(Vec::new()), None);

        // A plateau from 0 to +10 ps takes its earliest time
        let mut plateau = curve(|t| Some(if (0..=10).contains(&t) { 0.65 } else { 0.70 }));
        assert_eq!(window_of(&mut plateau).verdict, Verdict::Least(0));
    }

    #[test]
    fn a_curve_that_keeps_falling_towards_earlier_times_is_open() {
        let mut falling = curve(|t| Some(0.7 + 0.005 * t as f64));
        let w = window_of(&mut falling);
        match &w.verdict {
            Verdict::Miss { kind, measured } => {
                assert_eq!(*kind, OPEN);
                assert!(measured.contains("at -20 ps"), "{measured}");
            }
            other => panic!("a falling curve is reported {other:?}"),
        }
        assert!(falling.searched.iter().all(|&t| t >= EARLIEST_PS), "{:?}", falling.searched);
    }

    #[test]
    fn a_minimum_at_minus_18_ps_is_not_open() {
        let mut dip = curve(|t| Some(0.6 + 0.02 * (t + 18).abs() as f64));
        let w = window_of(&mut dip);
        assert_eq!(w.verdict, Verdict::Least(-18));
        // The coarse least lay at -20 ps, and no time before it was run
        assert_eq!(w.times.iter().filter(|t| COARSE_PS.contains(&t.offset)).min_by(|a, b| a.search.estimate.total_cmp(&b.search.estimate)).unwrap().offset, -20);
        assert!(dip.searched.iter().all(|&t| t >= EARLIEST_PS));
        // One step later the least is just inside the range: -17 ps
        let mut later = curve(|t| Some(0.6 + 0.02 * (t + 17).abs() as f64));
        assert_eq!(window_of(&mut later).verdict, Verdict::Least(-17));
    }

    #[test]
    fn the_fine_range_is_extended_at_most_twice() {
        // Steeper after the minimum, so the coarse least is +40 and the fine range runs from +36 to +44
        let dip = |m: i32| move |t: i32| Some(0.6 + if t < m { 0.02 * (m - t) as f64 } else { 0.1 * (t - m) as f64 });
        let mut two = curve(dip(50));
        let w = window_of(&mut two);
        assert_eq!(w.verdict, Verdict::Least(50));
        let fine: Vec<i32> = two.searched.iter().copied().filter(|t| !COARSE_PS.contains(t)).collect();
        assert_eq!(fine, [39, 41, 38, 42, 37, 43, 36, 44, 45, 46, 47, 48, 49, 50, 51, 52]);

        // A least one ps past the second extension stays at the end and is a miss
        let mut past = curve(dip(53));
        let w = window_of(&mut past);
        match &w.verdict {
            Verdict::Miss { kind, measured } => {
                assert_eq!(*kind, AT_END);
                assert!(measured.contains("at +52 ps"), "{measured}");
            }
            other => panic!("a least past the second extension is reported {other:?}"),
        }
        assert!(past.searched.iter().all(|t| !(53..60).contains(t)), "a third extension ran: {:?}", past.searched);

        // A plateau that the tie rule walks down to the range's earlier end is no least beyond it
        let mut plateau = curve(|t| Some(if t >= 45 { 1.04 } else { 1.06 + 0.001 * (45 - t) as f64 }));
        let w = window_of(&mut plateau);
        assert_eq!(w.verdict, Verdict::Least(48), "the plateau's earliest time within the range");
        assert_eq!(plateau.searched.iter().min(), Some(&-20));
        assert!(!plateau.searched.iter().any(|t| (41..48).contains(t)), "{:?}", plateau.searched);
        // One ps lower at the end than inside it, the same curve is a miss
        let mut falling = curve(|t| Some(if t == 48 { 1.03 } else if t >= 45 { 1.04 } else { 1.06 }));
        assert!(matches!(window_of(&mut falling).verdict, Verdict::Miss { kind, .. } if kind == AT_END));
    }

    #[test]
    fn an_extension_towards_earlier_times_stops_at_minus_20_ps() {
        // Coarse least at -5 ps; its fine range ends at -9, the extensions at -13 and -17
        let mut early = curve(|t| Some(0.6 + 0.02 * (t + 16).abs() as f64 + if t > -5 { 1.0 } else { 0.0 }));
        assert_eq!(window_of(&mut early).verdict, Verdict::Least(-16));
        assert!(early.searched.iter().all(|&t| t >= EARLIEST_PS));
    }

    #[test]
    fn a_closed_window_pair_two_steps_from_the_held_pair_and_not_three() {
        let l = lattice();
        let between = |k: i32| (l.charge(k) + l.charge(k + 1)) / 2.0;
        let k = -30;
        for (steps, closed) in [(2, true), (3, false), (-2, true), (-3, false)] {
            let mut c = curve(move |t| Some(between(if t == 100 { k + steps } else if t == 10 { k - 10 } else { k })));
            let w = search_window(&mut c, between(k), &l).unwrap();
            eprintln!("+100 ps pair {steps} steps from the held pair: {:?}", w.verdict);
            match (&w.verdict, closed) {
                (Verdict::Least(offset), true) => assert_eq!(*offset, 10),
                (Verdict::Miss { kind, measured }, false) => {
                    assert_eq!(*kind, NOT_CLOSED);
                    assert!(measured.contains(&format!("{steps} lattice steps")), "{measured}");
                    assert_eq!(c.searched, [100], "the study goes on past an unclosed window");
                }
                (other, _) => panic!("{steps} steps: {other:?}"),
            }
        }
    }

    #[test]
    fn a_time_with_no_flip_gives_no_least() {
        let mut gap = curve(|t| if t == -20 { None } else { Some(0.6 + 0.02 * (t - 10).abs() as f64) });
        let w = window_of(&mut gap);
        assert_eq!(w.verdict, Verdict::Least(10));
        assert_eq!(w.time(-20).unwrap().status, Status::NoFlip);
        assert_eq!(w.times.iter().filter(|t| t.status == Status::NoFlip).count(), 1);

        // No flip at the latest time: the window never closed
        let mut none = curve(|t| if t == 100 { None } else { Some(0.7) });
        match search_window(&mut none, 0.7, &lattice()).unwrap().verdict {
            Verdict::Miss { kind, measured } => assert!(kind == NOT_CLOSED && measured.contains("no flip"), "{measured}"),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn an_unconverged_time_makes_the_entry_a_miss() {
        let mut c = curve(|_| Some(0.7));
        c.undecided_at = Some(5);
        let w = window_of(&mut c);
        match &w.verdict {
            Verdict::Miss { kind, measured } => assert!(*kind == "unconverged" && measured.starts_with("at +5 ps"), "{measured}"),
            other => panic!("{other:?}"),
        }
        assert_eq!(w.time(5).unwrap().status, Status::Unconverged);
        assert_eq!(c.searched.last(), Some(&5), "the entry stops at its unconverged time");
    }

    #[test]
    fn a_time_whose_runs_fail_stops_the_entry_and_keeps_the_times_before_it() {
        let mut c = curve(|_| Some(0.7));
        c.failing_at = Some(10);
        let w = window_of(&mut c);
        match &w.verdict {
            Verdict::Miss { kind, measured } => assert!(*kind == FAILED && measured == "at +10 ps: ngspice stopped with \"Timestep too small\"", "{measured}"),
            other => panic!("{other:?}"),
        }
        assert_eq!(w.times.iter().map(|t| t.offset).collect::<Vec<_>>(), [100, 60, 40, 30, 20, 15]);
    }

    #[test]
    fn a_held_state_value_that_is_no_charge_is_an_error() {
        for held in [0.0, -0.7, f64::NAN] {
            let mut c = curve(|_| Some(0.7));
            assert!(search_window(&mut c, held, &lattice()).is_err(), "{held}");
            assert!(c.searched.is_empty());
        }
    }

    #[test]
    fn a_flat_curve_ties_everywhere_and_is_open() {
        // Every time gives the held-state value, as when no window deck moves its strike: the
        // earliest time takes the tie, and each search runs only its warm pair and the other polarity
        let mut flat = curve(|_| Some(0.7));
        let w = window_of(&mut flat);
        assert!(matches!(&w.verdict, Verdict::Miss { kind, .. } if *kind == OPEN), "{:?}", w.verdict);
        assert_eq!(flat.searched.len(), COARSE_PS.len() + 4);
        assert!(w.times.iter().all(|t| t.search.runs == 3), "{:?}", w.times.iter().map(|t| t.search.runs).collect::<Vec<_>>());
    }

    /// A written entry row of DHLx1 at tt, fresh.
    fn row(node: &str, held: u8, qcrit: f64, held_qcrit: f64) -> WindowRow {
        WindowRow {
            kind: ENTRY.into(),
            cell: "DHLx1".into(),
            flavour: "R".into(),
            view: "plain".into(),
            latch: "latch".into(),
            node: node.into(),
            held,
            clock: 0,
            corner: "tt".into(),
            vdd: 0.7,
            temp: 25.0,
            age: FRESH.into(),
            dvth_mv: 0.0,
            edge: "fall".into(),
            edge_ps: 200.0,
            offset_ps: 7,
            qcrit,
            lo: qcrit * 0.99643,
            hi: qcrit * 1.00357,
            resolution_pct: 0.7146,
            polarity: "sink".into(),
            held_qcrit,
            ratio: ratio(qcrit, held_qcrit),
            times: 20,
            runs: 125,
            converged: true,
            card: "/kit/7nm_TT.pm".into(),
            card_sha: "c".into(),
            osdi_sha: "o".into(),
            ngspice: "ngspice-45".into(),
            options: "reltol=1e-4".into(),
            netlist_sha: "n".into(),
            pulse: "tau".into(),
            ageing_sha: "none".into(),
            bench_sha: "b".into(),
            deck: String::new(),
        }
    }

    /// Least rows of rows whose held-state values are given by entry, with every entry expected.
    fn least_of_rows(rows: &[WindowRow]) -> Vec<WindowRow> {
        let mut expected = BTreeMap::new();
        let mut held = BTreeMap::new();
        for r in rows {
            *expected.entry(r.group()).or_insert(0) += 1;
            let q = held.entry(r.group()).or_insert(f64::INFINITY);
            *q = f64::min(*q, r.held_qcrit);
        }
        pick_least(rows, &held, &expected, &BTreeSet::new())
    }

    #[test]
    fn the_least_row_takes_the_least_entry_in_both_orders_against_the_least_held_value() {
        // DHLx1 at tt: MH held 0 0.663067 fC at +7 ps against its 0.702076 held, net088 held 0 1.003586 against 1.040091
        let mh = row("MH", 0, 0.663067, 0.702076);
        let net = row("net088", 0, 1.003586, 1.040091);
        for rows in [vec![mh.clone(), net.clone()], vec![net.clone(), mh.clone()]] {
            let least = least_of_rows(&rows);
            assert_eq!(least.len(), 1);
            assert_eq!((least[0].node.as_str(), least[0].qcrit, least[0].held_qcrit), ("MH", 0.663067, 0.702076));
            // By hand: 0.663067 / 0.702076 = 0.94444
            assert_eq!(least[0].ratio, 0.9444);
            assert_eq!(least[0].kind, LEAST);
        }
        // The least held value may come from another entry than the least window value
        let low_held = row("net088", 1, 0.70, 0.65);
        let least = least_of_rows(&[mh.clone(), low_held.clone()]);
        assert_eq!((least[0].node.as_str(), least[0].held_qcrit), ("MH", 0.65));
        assert_eq!(least[0].ratio, 1.0201, "0.663067 / 0.65");
        // A tie keeps the first entry, in either order
        let twin = row("net088", 1, 0.663067, 0.9);
        assert_eq!(least_of_rows(&[mh.clone(), twin.clone()])[0].node, "MH");
        assert_eq!(least_of_rows(&[twin, mh.clone()])[0].node, "net088");
    }

    #[test]
    fn a_group_with_a_miss_or_a_missing_entry_gets_no_least_row() {
        let rows = [row("MH", 0, 0.663067, 0.702076), row("net088", 0, 1.003586, 1.040091)];
        let group = rows[0].group();
        let mut expected = BTreeMap::from([(group.clone(), 2)]);
        let held = BTreeMap::from([(group.clone(), 0.702076)]);
        assert_eq!(pick_least(&rows, &held, &expected, &BTreeSet::new()).len(), 1);
        assert!(pick_least(&rows, &held, &expected, &BTreeSet::from([group.clone()])).is_empty());
        expected.insert(group, 3);
        assert!(pick_least(&rows, &held, &expected, &BTreeSet::new()).is_empty());
    }

    fn scope(misses: Vec<Miss>) -> WindowScope {
        WindowScope {
            cells: BTreeSet::from([("DHLx1".to_string(), "R".to_string())]),
            views: BTreeSet::from(["plain".to_string()]),
            corners: BTreeSet::from(["tt".to_string()]),
            ages: BTreeSet::from([FRESH.to_string()]),
            misses,
        }
    }

    #[test]
    fn a_row_moves_past_five_percent_either_way_and_names_its_cause() {
        let old = row("MH", 0, 0.663067, 0.702076);
        // Just inside and just past 5% in both directions
        for (factor, moved) in [(1.0499, false), (1.0501, true), (0.9501, false), (0.9499, true)] {
            let new = WindowRow { qcrit: old.qcrit * factor, lo: old.lo * factor, hi: old.hi * factor, ..old.clone() };
            let d = diff_window(&[new], std::slice::from_ref(&old), &scope(Vec::new()), &KitCards::new());
            eprintln!("window diff at x{factor}: moved {}, digits changed {}", d.moved.len(), d.digits_changed);
            assert_eq!((d.moved.len() == 1, d.digits_changed, d.compared), (moved, 1, 1), "x{factor}");
        }
        // A moved row names the provenance that differs
        let new = WindowRow { qcrit: 0.75, card_sha: "other".into(), ..old.clone() };
        let d = diff_window(&[new], std::slice::from_ref(&old), &scope(Vec::new()), &KitCards::new());
        assert_eq!((d.moved[0].cause.as_str(), d.moved[0].fields.clone()), ("model", vec!["card_sha"]));
        assert!(render_diff(&d, "t", "fC").contains("Moved rows"));
        // A row that did not move but differs in its bench is stale, not moved
        let same = WindowRow { bench_sha: "newer".into(), ..old.clone() };
        let d = diff_window(&[same], &[old], &scope(Vec::new()), &KitCards::new());
        assert_eq!((d.count(), d.digits_changed, d.stale.get("bench_sha").copied()), (0, 0, Some(1)));
    }

    #[test]
    fn a_baseline_row_whose_entry_now_misses_has_moved_and_says_why() {
        let old = row("MH", 0, 0.663067, 0.702076);
        let least = WindowRow { kind: LEAST.into(), ..old.clone() };
        let miss = Miss::new(&old.key(), OPEN, "least 0.70 at -20 ps, the earliest time searched".into());
        let d = diff_window(&[], &[old.clone(), least.clone()], &scope(vec![miss]), &KitCards::new());
        assert_eq!(d.count(), 2);
        assert!(d.moved.iter().all(|m| m.new.is_none()));
        let text = render_diff(&d, "t", "fC");
        eprintln!("{text}");
        assert!(text.contains("Moved rows") && text.contains("window open before the edge") && text.contains("miss"), "{text}");
        let line = text.lines().find(|l| l.starts_with("DHLx1 R latch MH held 0")).unwrap();
        assert!(line.contains(" 0.66307       miss ") && line.contains("     +7    miss  missed: "), "{line}");
        // Without a miss the same rows are removed
        let d = diff_window(&[], &[old, least], &scope(Vec::new()), &KitCards::new());
        assert_eq!((d.moved.len(), d.removed.len()), (0, 2));
    }

    #[test]
    fn window_files_round_trip_and_a_garbled_one_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join(WINDOW_CSV);
        let rows = vec![row("MH", 0, 0.663067, 0.702076), WindowRow { kind: LEAST.into(), ..row("MH", 0, 0.663067, 0.702076) }];
        write_window(&path, Some("a note"), "fC", &rows).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.lines().nth(1).unwrap().contains("qcrit_fC,lo_fC,hi_fC") && text.contains("held_qcrit_fC"), "{text}");
        assert_eq!(read_window(&path).unwrap(), ("fC".to_string(), rows.clone()));
        for (name, broken) in [
            ("kind", text.replacen("\nleast,", "\nsmallest,", 1)),
            ("count", text.replacen(", 2 rows", ", 3 rows", 1)),
            ("repeat", format!("{}{}", text.replacen(", 2 rows", ", 3 rows", 1), text.lines().last().unwrap()) + "\n"),
            ("offset", text.replacen(",7,", ",seven,", 1)),
            ("truncated", text[..text.len() - 1].to_string()),
        ] {
            std::fs::write(&path, broken).unwrap();
            let e = read_window(&path).unwrap_err().to_string();
            eprintln!("garbled window.csv ({name}): {e}");
            assert!(e.contains(WINDOW_CSV), "{name}: {e}");
        }
    }

    #[test]
    fn the_baseline_takes_a_whole_study_and_refuses_a_short_one() {
        let dir = tempfile::tempdir().unwrap();
        let (run, base) = (dir.path().join("window"), dir.path().join("baseline"));
        std::fs::create_dir_all(&run).unwrap();
        let coverage = Coverage {
            command: "moat-watch window --cells DHLx1".into(),
            cells: vec!["DHLx1_ASAP7_75t_R".into()],
            views: vec!["plain".into()],
            corners: vec!["tt".into()],
            ages: vec![FRESH.into()],
            entries: BTreeMap::from([("DHLx1_ASAP7_75t_R".to_string(), 2)]),
        };
        coverage.write_file(&run.join(WINDOW_COVERAGE), "moat-watch window").unwrap();
        let entries = [row("MH", 0, 0.663067, 0.702076), row("net088", 0, 1.003586, 1.040091)];
        let least = WindowRow { kind: LEAST.into(), ..entries[0].clone() };
        table::write_misses(&run.join(WINDOW_MISSES), &[]).unwrap();
        write_window(&run.join(WINDOW_CSV), None, "fC", &[entries[0].clone(), entries[1].clone(), least.clone()]).unwrap();
        let said = update_baseline(&run, &base).unwrap();
        eprintln!("{}", said.join("\n"));
        assert_eq!(read_window(&base.join(WINDOW_CSV)).unwrap().1.len(), 3);

        // One entry short, or no least row, is refused
        write_window(&run.join(WINDOW_CSV), None, "fC", &[entries[0].clone(), least]).unwrap();
        assert!(update_baseline(&run, &base).unwrap_err().to_string().contains("has 1 of its 2 entries"));
        write_window(&run.join(WINDOW_CSV), None, "fC", &entries).unwrap();
        assert!(update_baseline(&run, &base).unwrap_err().to_string().contains("no least row"));
    }
}
