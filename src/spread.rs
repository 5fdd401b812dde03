//! Monte Carlo spread

use crate::card::read_model;
use crate::deck::{bench_sha, Provenance};
use crate::diff::{self, Cause, KitCards};
use crate::netlist::short_name;
use crate::playback::Playback;
use crate::plot::{self, Histogram, PLOTS};
use crate::pool::{pool_size, Pool};
use crate::report::{self, round_charge};
use crate::cell::{Cell, Entry};
use crate::view::View;
use crate::entry_deck::{CornerRun, Varied};
use crate::oracle::{play_varied, search_varied, Sampled};
use crate::stress::{shifts_of, AgeShift, Aged};
use crate::nbti::{self, FRESH};
use crate::setup::Setup;
use crate::study::{self, StudyRow};
use crate::table::{self, Key, Miss, Row};
use crate::variation::{self, Fin, Stats, Variation};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// Row kinds of spread.csv
pub use crate::study::{ENTRY, LEAST};

/// Files of a spread, beside the table of the run
pub const SPREAD_CSV: &str = "spread.csv";
pub const SPREAD_MISSES: &str = "spread_misses.csv";
pub const SPREAD_COVERAGE: &str = "spread.toml";
pub const SPREAD_DIFF: &str = "spread_diff.txt";

/// One row of spread.csv: an entry, or a cell's least value over its entries.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SpreadRow {
    pub kind: String,
    pub cell: String,
    pub flavour: String,
    pub view: String,
    /// For a least row, the entry that gave the least sample value
    pub latch: String,
    pub node: String,
    pub held: u8,
    pub clock: u8,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub age: String,
    pub dvth_mv: f64,
    pub nominal: f64,
    pub samples: u32,
    pub seed: u64,
    pub mean: f64,
    pub std: f64,
    pub least: f64,
    pub greatest: f64,
    pub least_sample: u32,
    /// Search bracket of the least sample
    pub least_lo: f64,
    pub least_hi: f64,
    pub card: String,
    pub card_sha: String,
    pub osdi_sha: String,
    pub ngspice: String,
    pub options: String,
    pub netlist_sha: String,
    pub pulse: String,
    pub ageing_sha: String,
    pub variation_sha: String,
    pub bench_sha: String,
    /// Playback deck of the least sample, relative to the output folder
    pub deck: String,
}

pub const SPREAD_FIELDS: &[&str] = &[
    "kind", "cell", "flavour", "view", "latch", "node", "held", "clock", "corner", "vdd", "temp", "age", "dvth_mv", "nominal", "samples",
    "seed", "mean", "std", "least", "greatest", "least_sample", "least_lo", "least_hi", "card", "card_sha", "osdi_sha",
    "ngspice", "options", "netlist_sha", "pulse", "ageing_sha", "variation_sha", "bench_sha", "deck",
];

impl SpreadRow {
    /// The row with the statistics of its samples and its nominal value.
    fn with_stats(&self, stats: &Stats, nominal: f64) -> SpreadRow {
        SpreadRow {
            nominal,
            samples: stats.samples,
            mean: round_charge(stats.mean),
            std: round_charge(stats.std),
            least: round_charge(stats.least),
            greatest: round_charge(stats.greatest),
            least_sample: stats.least_sample,
            ..self.clone()
        }
    }

}


impl StudyRow for SpreadRow {
    const FIELDS: &'static [&'static str] = SPREAD_FIELDS;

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
    fn with_card(&self, card: String) -> SpreadRow {
        SpreadRow { card, ..self.clone() }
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
            qcrit: self.mean,
            lo: self.least_lo,
            hi: self.least_hi,
            resolution_pct: 0.0,
            polarity: String::new(),
            runs: 0,
            converged: true,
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

/// Write spread.csv, with the card under its kit root.
pub fn write_spread(path: &Path, note: Option<&str>, unit: &str, rows: &[SpreadRow]) -> Result<()> {
    study::write_rows(path, note, unit, rows)
}

/// Read spread.csv; every row's id is unique.
pub fn read_spread(path: &Path) -> Result<(String, Vec<SpreadRow>)> {
    study::read_rows(path)
}

/// The printed figures of one spread.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct SpreadFigures {
    pub samples: u32,
    pub unconverged: u32,
    pub failed: u32,
    pub worst_resolution_pct: Option<f64>,
    pub playback_misses: u32,
    pub charge_error_pct: f64,
    /// None when there is no spread baseline to compare with
    pub moved: Option<usize>,
    pub sigma_over_mean: BTreeMap<String, f64>,
}

impl SpreadFigures {
    pub fn lines(&self) -> Vec<String> {
        let mut lines = vec![
            format!("samples = {}", self.samples),
            format!("unconverged = {}", self.unconverged),
            format!("failed = {}", self.failed),
        ];
        if let Some(w) = self.worst_resolution_pct {
            lines.push(format!("worst_resolution_pct = {w:.4}"));
        }
        lines.push(format!("playback_misses = {}", self.playback_misses));
        lines.push(format!("charge_error_pct = {:.4}", self.charge_error_pct));
        if let Some(m) = self.moved {
            lines.push(format!("moved = {m}"));
        }
        for (name, ratio) in &self.sigma_over_mean {
            lines.push(format!("sigma_over_mean_{name} = {ratio:.5}"));
        }
        lines
    }

    /// Nothing unconverged, failed or missed at playback.
    pub fn clean(&self) -> bool {
        self.unconverged == 0 && self.failed == 0 && self.playback_misses == 0
    }
}

/// What one spread wrote.
pub struct SpreadDone {
    pub figures: SpreadFigures,
    pub unit: String,
    pub rows: Vec<SpreadRow>,
    pub misses: Vec<Miss>,
}

/// Read the nominal table: the entries of a run without variation, by key.
pub fn read_nominal(dir: &Path) -> Result<BTreeMap<Key, Row>> {
    let hint = || format!("no nominal table in {}; run `moat-watch run` first, or give --nominal with a table", dir.display());
    if !dir.exists() {
        bail!(hint());
    }
    let file = crate::setup::table_file(dir).with_context(hint)?;
    let (_, rows) = table::read_table(&file)?;
    Ok(rows.into_iter().map(|r| (r.key(), r)).collect())
}

/// Fin geometry of every model the cells use, at each corner.
fn corner_fins(setup: &Setup) -> Result<Vec<BTreeMap<String, Fin>>> {
    let models: BTreeSet<&String> = setup.cells.iter().flat_map(|c| c.subckt.devices.iter().map(|d| &d.model)).collect();
    setup
        .corners
        .iter()
        .map(|corner| models.iter().map(|m| Ok(((*m).clone(), Fin::of(&read_model(&corner.card, m)?)?))).collect())
        .collect()
}

/// Threshold sigma of every device, by corner and cell of the setup, V.
///
/// A card whose device model lacks hfin or tfin stops the spread here, before any simulation.
pub fn cell_sigmas(setup: &Setup, variation: &Variation) -> Result<Vec<Vec<BTreeMap<String, f64>>>> {
    corner_fins(setup)?
        .iter()
        .map(|fins| setup.cells.iter().map(|c| variation::device_sigmas(&c.subckt, variation, fins)).collect())
        .collect()
}

/// The Monte Carlo sample of one cell: each device's delvtrand from its own draw.
pub fn sample_of(cell: &Cell, sigmas: &BTreeMap<String, f64>, variation: &Variation, sample: u32) -> Varied {
    Varied {
        label: format!("Monte Carlo sample {sample} of seed {}", variation.seed),
        delvtrand: variation::sample_delvtrand(&cell.subckt.name, sigmas, variation.seed, sample),
    }
}

/// A written entry's row index and its Qcrit by sample.
type EntrySamples = (usize, Vec<(u32, f64)>);

/// One sample search of one entry at one age.
struct Outcome {
    job: usize,
    /// 0 for fresh, else 1 + the index of the age
    age: usize,
    sample: u32,
    stressed: Vec<String>,
    result: std::result::Result<Sampled, String>,
}

/// One entry at one corner, the unit of work of a sample.
struct Job<'a> {
    corner: usize,
    cell: &'a Cell,
    cell_index: usize,
    entry: &'a Entry,
}

/// An entry at one corner and age with all its samples.
struct Group<'a> {
    job: &'a Job<'a>,
    age: usize,
    key: Key,
    samples: Vec<&'a Outcome>,
}

/// A spread study: the run's setup, the variation and the nominal values.
pub struct Study<'a> {
    pub setup: &'a Setup,
    pub variation: &'a Variation,
    pub nominal: &'a BTreeMap<Key, Row>,
}

impl Study<'_> {
    /// Find the nominal Qcrit of an entry, made with the same inputs as this spread but for the program.
    fn nominal_of(&self, key: &Key, expected: &SpreadRow) -> Result<f64> {
        let row = self.nominal.get(key).with_context(|| format!("the nominal table has no entry {key}; run `moat-watch run` on it first"))?;
        let differ: Vec<&str> = diff::differing_fields(&expected.as_row(), row, &KitCards::new())
            .into_iter()
            .map(|(name, _)| name)
            .filter(|name| *name != "bench_sha")
            .collect();
        if !differ.is_empty() {
            bail!("the nominal entry {key} was made with other inputs ({} differ); run `moat-watch run` again", differ.join(", "));
        }
        Ok(row.qcrit)
    }

    /// Search every entry once per sample, play back each entry's least sample and write the outputs.
    pub fn execute(&self, run_dir: &Path, out: &Path, jobs: Option<usize>, cache: Option<&Path>) -> Result<SpreadDone> {
        let setup = self.setup;
        let variation = self.variation;
        let unit = report::table_unit(&setup.corners)?;
        let workers = pool_size(jobs)?;
        let lists = setup.entries()?;
        let ages = setup.age_names();
        let samples = variation.samples;

        let sigmas = cell_sigmas(setup, variation)?;

        let mut work = Vec::new();
        for k in 0..setup.corners.len() {
            for (c, (cell, list)) in setup.cells.iter().zip(&lists).enumerate() {
                for entry in list {
                    work.push(Job { corner: k, cell, cell_index: c, entry });
                }
            }
        }
        let searches = work.len() * ages.len() * samples as usize;

        // Check every nominal value before a folder is made or a run simulated
        let provenance = setup.provenance_by_corner();
        let mut stamps = BTreeMap::new();
        for job in &work {
            for (age, name) in ages.iter().enumerate() {
                let stamp = self.stamp(job, age, &provenance)?;
                let key = job.entry.key(&setup.corners[job.corner].name, name);
                let nominal = self.nominal_of(&key, &stamp)?;
                stamps.insert((key, age), SpreadRow { nominal, ..stamp });
            }
        }

        if run_dir.exists() {
            std::fs::remove_dir_all(run_dir).with_context(|| format!("{}: cannot clear", run_dir.display()))?;
        }
        let pool = Pool::with_engine(run_dir, workers, &setup.osdi, searches as u64, cache, &setup.engine)?;
        let cache_text = cache.map_or("no cache".to_string(), |c| format!("cache {}", c.display()));
        eprintln!(
            "moat-watch spread: {} cells, {} corners, ages {}, {} entries, {samples} samples of seed {}, {searches} searches on {workers} workers, {cache_text}",
            setup.cells.len(),
            setup.corners.len(),
            ages.join(", "),
            work.len() * ages.len(),
            variation.seed
        );

        // Measure each age's threshold shift and write it into the aged rows
        let shifts = setup.age_shifts(&pool)?;
        for job in &work {
            let corner = &setup.corners[job.corner].name;
            let list = shifts_of(&shifts[job.corner], job.cell, corner)?;
            for (age, name) in ages.iter().enumerate().skip(1) {
                let shift = list.get(age - 1).with_context(|| format!("{}: no shift of age {name} at {corner}", job.cell.subckt.name))?;
                let stamp = stamps.get_mut(&(job.entry.key(corner, name), age)).context("a stamp of every entry and age")?;
                stamp.dvth_mv = shift.dvth_mv;
            }
        }

        let staging = out.join("spread.partial");
        if staging.exists() {
            std::fs::remove_dir_all(&staging)?;
        }
        let deck_root = staging.join("decks").join("spread");
        let mut contexts = setup.contexts(&pool, &deck_root);
        for (context, list) in contexts.iter_mut().zip(shifts.clone()) {
            context.ages = list;
            std::fs::create_dir_all(&context.deck_dir).with_context(|| format!("{}: cannot make", context.deck_dir.display()))?;
        }

        // Search every entry at every sample
        let thread_pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
        let found = Mutex::new(Vec::new());
        let units: Vec<(usize, u32)> = (0..work.len()).flat_map(|j| (0..samples).map(move |s| (j, s))).collect();
        thread_pool.install(|| {
            units.par_iter().for_each(|&(j, s)| {
                let outcomes = self.sample_job(&contexts, &work, j, s, &sigmas, &stamps, &ages);
                found.lock().expect("outcomes").extend(outcomes);
            })
        });
        if let Some(reason) = pool.stopped() {
            let _ = std::fs::remove_dir_all(&staging);
            bail!("the spread stopped: {reason}");
        }
        let mut found = found.into_inner().expect("outcomes");
        found.sort_by_key(|o| (o.job, o.age, o.sample));

        // Gather each entry's samples; an entry with a failed or unconverged sample is a miss
        let mut groups: Vec<Group> = Vec::new();
        for outcome in &found {
            let job = &work[outcome.job];
            match groups.last_mut() {
                Some(g) if std::ptr::eq(g.job, job) && g.age == outcome.age => g.samples.push(outcome),
                _ => groups.push(Group {
                    job,
                    age: outcome.age,
                    key: job.entry.key(&setup.corners[job.corner].name, &ages[outcome.age]),
                    samples: vec![outcome],
                }),
            }
        }
        let mut figures = SpreadFigures { samples, ..SpreadFigures::default() };
        let mut misses = Vec::new();
        let mut summaries: Vec<(&Group, Stats)> = Vec::new();
        for group in &groups {
            let (values, problems, failed) = tally(&group.samples, &mut figures);
            if !problems.is_empty() {
                misses.push(Miss::new(&group.key, if failed { "failed" } else { "unconverged" }, problems.join("; ")));
                continue;
            }
            summaries.push((group, variation::summarise(&values)?));
        }

        // Play back each entry's least sample
        eprintln!("moat-watch spread: playing back the least sample of {} entries at 0.95 and 1.05", summaries.len());
        let played: Vec<Result<(PathBuf, Playback)>> = thread_pool.install(|| {
            summaries
                .par_iter()
                .map(|(group, stats)| self.play_least(&contexts, group, stats, &sigmas))
                .collect()
        });
        pool.finish();

        let mut rows = Vec::new();
        let mut sample_values: BTreeMap<table::Group, Vec<EntrySamples>> = BTreeMap::new();
        for ((group, stats), played) in summaries.iter().zip(played) {
            let deck = match played {
                Err(e) => {
                    figures.failed += 1;
                    misses.push(Miss::new(&group.key, "failed", format!("playback of sample {}: {e:#}", stats.least_sample)));
                    continue;
                }
                Ok((_, playback)) if !playback.passed() => {
                    figures.playback_misses += playback.misses();
                    misses.push(Miss::new(&group.key, "playback", format!("sample {} Qcrit {:.5}: {}", stats.least_sample, stats.least, playback.describe())));
                    continue;
                }
                Ok((deck, _)) => deck,
            };
            let stamp = &stamps[&(group.key.clone(), group.age)];
            let least = group.samples.iter().find(|o| o.sample == stats.least_sample).and_then(|o| o.result.as_ref().ok()).context("least sample")?;
            rows.push(SpreadRow {
                least_lo: round_charge(least.search.lo),
                least_hi: round_charge(least.search.hi),
                deck: deck.strip_prefix(&staging).unwrap_or(&deck).display().to_string(),
                ..stamp.with_stats(stats, stamp.nominal)
            });
            let values: Vec<(u32, f64)> = group.samples.iter().filter_map(|o| o.result.as_ref().ok().map(|s| (o.sample, s.search.estimate))).collect();
            let g = group.key.group();
            sample_values.entry(g).or_default().push((rows.len() - 1, values));
        }

        // Take each cell's least over its entries, sample by sample, where no entry missed
        let missed_groups: BTreeSet<table::Group> = misses.iter().map(Miss::group).collect();
        let naming = Naming { flavour: setup.flavours.len() > 1, corner: setup.corners.len() > 1 };
        let CellLeast { rows: mut least_rows, plots, sigma_over_mean } = cell_least(&rows, &sample_values, &missed_groups, samples, naming)?;
        figures.sigma_over_mean = sigma_over_mean;
        let position = |list: &[String], name: &str| list.iter().position(|n| n == name).unwrap_or(usize::MAX);
        let corner_names: Vec<String> = setup.corners.iter().map(|c| c.name.clone()).collect();
        let cell_names: Vec<String> = setup.cells.iter().map(|c| short_name(&c.subckt.name).to_string()).collect();
        let flavour_names: Vec<String> = setup.flavours.iter().map(|f| f.name().to_string()).collect();
        least_rows.sort_by_key(|r| {
            (position(&corner_names, &r.corner), position(&cell_names, &r.cell), position(&flavour_names, &r.flavour), position(&ages, &r.age))
        });
        rows.extend(least_rows);

        // Write the outputs beside the run's table
        std::fs::create_dir_all(&staging)?;
        write_spread(&staging.join(SPREAD_CSV), None, &unit, &rows)?;
        table::write_misses(&staging.join(SPREAD_MISSES), &misses)?;
        setup.coverage(&lists).write_file(&staging.join(SPREAD_COVERAGE), "moat-watch spread")?;
        for (table::Group { cell, flavour, view, corner, age }, values, nominal_least) in &plots {
            // Keep the plain view's names as they were before the views
            let (shown, stem) = if view == View::Plain.name() { (String::new(), String::new()) } else { (format!(" {view}"), format!("_{view}")) };
            let title = format!("{cell} {flavour}{shown} {corner} {age}: least Qcrit over {samples} samples, seed {}", variation.seed);
            let path = staging.join(PLOTS).join(format!("{cell}_{flavour}{stem}_{corner}_{age}.svg"));
            plot::write_svg(&path, &Histogram { title: &title, unit: &unit, values, nominal: *nominal_least })?;
        }
        place(&staging, out)?;

        for m in &misses {
            eprintln!("miss {}: {} {}", m.key(), m.kind, m.measured);
        }
        eprintln!("moat-watch spread: {}; results in {}", pool.summary(), out.join(SPREAD_CSV).display());
        Ok(SpreadDone { figures, unit, rows, misses })
    }

    /// Provenance columns of an entry's row at one age, with no values yet.
    ///
    /// An aged row's threshold shift needs a threshold run, so it stays NaN here and is written once the pool has measured it.
    fn stamp(&self, job: &Job, age: usize, provenance: &BTreeMap<(String, String), Provenance>) -> Result<SpreadRow> {
        let setup = self.setup;
        let corner = &setup.corners[job.corner];
        let prov = provenance.get(&(corner.name.clone(), job.cell.id())).context("provenance of the cell")?;
        let aged = match age {
            0 => None,
            _ => {
                let model = setup.ageing.as_ref().context("ages without an NBTI model")?;
                let age = setup.ages.get(age - 1).context("an age of the setup")?;
                Some((age.name.clone(), nbti::ageing_sha(model, age)))
            }
        };
        let e = job.entry;
        Ok(SpreadRow {
            kind: ENTRY.to_string(),
            cell: short_name(&e.cell).to_string(),
            flavour: crate::flavour::flavour_name(&e.cell).to_string(),
            view: e.view.name().to_string(),
            latch: e.latch.clone(),
            node: e.node.clone(),
            held: e.held as u8,
            clock: e.clock as u8,
            corner: corner.name.clone(),
            vdd: corner.vdd,
            temp: corner.temp,
            age: aged.as_ref().map_or(FRESH.to_string(), |(name, _)| name.clone()),
            dvth_mv: if aged.is_some() { f64::NAN } else { 0.0 },
            nominal: f64::NAN,
            samples: 0,
            seed: self.variation.seed,
            mean: f64::NAN,
            std: f64::NAN,
            least: f64::NAN,
            greatest: f64::NAN,
            least_sample: 0,
            least_lo: f64::NAN,
            least_hi: f64::NAN,
            card: corner.card.display().to_string(),
            card_sha: prov.card_sha.clone(),
            osdi_sha: prov.osdi_sha.clone(),
            ngspice: prov.ngspice.clone(),
            options: setup.options.summary(),
            netlist_sha: prov.netlist_sha.clone(),
            pulse: setup.pulse.summary(),
            ageing_sha: aged.map_or("none".to_string(), |(_, sha)| sha),
            variation_sha: self.variation.sha(),
            bench_sha: bench_sha(&setup.pulse, setup.engine.name()),
            deck: String::new(),
        })
    }

    /// Search one entry at one sample, fresh and then at each age with the sample's own stress set.
    #[allow(clippy::too_many_arguments)]
    fn sample_job(
        &self,
        contexts: &[CornerRun],
        work: &[Job],
        j: usize,
        sample: u32,
        sigmas: &[Vec<BTreeMap<String, f64>>],
        stamps: &BTreeMap<(Key, usize), SpreadRow>,
        ages: &[String],
    ) -> Vec<Outcome> {
        let job = &work[j];
        let context = &contexts[job.corner];
        let varied = sample_of(job.cell, &sigmas[job.corner][job.cell_index], self.variation, sample);
        let warm = |age: usize| stamps.get(&(job.entry.key(&context.corner.name, &ages[age]), age)).map(|stamp| stamp.nominal);
        let done = |outcome: &Outcome| {
            let label = format!("{} {} sample {sample}", job.entry.label(&context.corner.name), ages[outcome.age]);
            context.pool.entry_done(&label);
            if let Err(why) = &outcome.result {
                eprintln!("failed {label}: {why}");
            }
        };

        let fresh = search_varied(context, job.cell, job.entry, None, &varied, warm(0)).map_err(|e| format!("{e:#}"));
        let reference = fresh.as_ref().ok().map(|s| s.reference.clone());
        let mut outcomes = vec![Outcome { job: j, age: 0, sample, stressed: Vec::new(), result: fresh }];
        done(&outcomes[0]);
        // Fail every age of the sample where the cell's ages are missing
        let shifts = match context.ages_of(job.cell) {
            Ok(list) => list,
            Err(e) => {
                let why = format!("{e:#}");
                outcomes.extend((1..ages.len()).map(|a| Outcome { job: j, age: a, sample, stressed: Vec::new(), result: Err(why.clone()) }));
                return outcomes;
            }
        };
        let stressed = match &reference {
            Some(v) => job.cell.stressed_devices(v, context.corner.vdd).map_err(|e| format!("{e:#}")),
            None => Err("no stress set, because the fresh sample's reference run did not complete".to_string()),
        };
        let search = |a: usize, aged: &Aged| search_varied(context, job.cell, job.entry, Some(aged), &varied, warm(a)).map_err(|e| format!("{e:#}"));
        outcomes.extend(aged_samples(j, sample, shifts, stressed, search, done));
        outcomes
    }

    /// Write the playback deck of an entry's least sample and play it at both points.
    fn play_least(&self, contexts: &[CornerRun], group: &Group, stats: &Stats, sigmas: &[Vec<BTreeMap<String, f64>>]) -> Result<(PathBuf, Playback)> {
        let job = group.job;
        let context = &contexts[job.corner];
        let outcome = group.samples.iter().find(|o| o.sample == stats.least_sample).context("least sample")?;
        let sampled = outcome.result.as_ref().map_err(|e| anyhow::anyhow!("{e}"))?;
        let varied = sample_of(job.cell, &sigmas[job.corner][job.cell_index], self.variation, stats.least_sample);
        let shifts = context.ages_of(job.cell)?;
        let aged = (group.age > 0).then(|| Aged { shift: &shifts[group.age - 1], stressed: outcome.stressed.clone() });
        let stem = job.entry.file_stem(&context.corner.name, &group.key.age);
        let path = context.deck_dir.join(format!("{stem}_s{}.sp", stats.least_sample));
        let playback = play_varied(context, job.cell, job.entry, aged.as_ref(), &varied, sampled, &path)?;
        eprintln!("played {} sample {}: {}", group.key, stats.least_sample, playback.describe());
        Ok((path, playback))
    }
}

/// Take the least value over a cell's entries in each sample, with the entry's row that gave it.
///
/// `entries` holds each entry's row and its values by sample; every entry must have every sample.
/// Of equal values, the first entry keeps it.
pub fn least_by_sample(entries: &[EntrySamples], samples: u32) -> Result<Vec<(u32, f64, usize)>> {
    let mut least = Vec::new();
    for s in 0..samples {
        let mut best: Option<(u32, f64, usize)> = None;
        for (row, values) in entries {
            let v = values.iter().find(|(k, _)| *k == s).map(|(_, v)| *v).with_context(|| format!("row {row} has no sample {s}"))?;
            if best.is_none_or(|(_, b, _)| v < b) {
                best = Some((s, v, *row));
            }
        }
        least.push(best.context("no entry to take the least of")?);
    }
    Ok(least)
}

/// Sort one entry's samples into values and the problems that make it a miss, and add them to the figures.
///
/// Returns the converged values by sample, the problems, and whether a sample failed.
fn tally(samples: &[&Outcome], figures: &mut SpreadFigures) -> (Vec<(u32, f64)>, Vec<String>, bool) {
    let mut values = Vec::new();
    let mut problems = Vec::new();
    let mut failed = false;
    for o in samples {
        match &o.result {
            Err(why) => {
                figures.failed += 1;
                failed = true;
                problems.push(format!("sample {}: {why}", o.sample));
            }
            Ok(s) => {
                figures.charge_error_pct = figures.charge_error_pct.max(s.charge_error_pct);
                if s.search.converged {
                    values.push((o.sample, s.search.estimate));
                    let w = figures.worst_resolution_pct.map_or(s.search.resolution_pct, |w| w.max(s.search.resolution_pct));
                    figures.worst_resolution_pct = Some(w);
                } else {
                    figures.unconverged += 1;
                    let why = s.search.reason.clone().unwrap_or_else(|| "no reason given".to_string());
                    problems.push(format!("sample {}: {why}", o.sample));
                }
            }
        }
    }
    (values, problems, failed)
}

/// Which parts of a group the name of its figure holds besides the cell.
#[derive(Clone, Copy)]
struct Naming {
    flavour: bool,
    corner: bool,
}

/// Each cell's least rows, their histograms and the spread of the fresh ones.
struct CellLeast {
    rows: Vec<SpreadRow>,
    plots: Vec<(table::Group, Vec<f64>, f64)>,
    sigma_over_mean: BTreeMap<String, f64>,
}

/// Take each cell's least over its entries, sample by sample, for every group where no entry missed.
///
/// `sample_values` holds each group's entries as rows of `rows` with their values by sample.
fn cell_least(
    rows: &[SpreadRow],
    sample_values: &BTreeMap<table::Group, Vec<EntrySamples>>,
    missed: &BTreeSet<table::Group>,
    samples: u32,
    naming: Naming,
) -> Result<CellLeast> {
    let mut least = CellLeast { rows: Vec::new(), plots: Vec::new(), sigma_over_mean: BTreeMap::new() };
    for (g, entries) in sample_values {
        if missed.contains(g) {
            continue;
        }
        let per_sample = least_by_sample(entries, samples)?;
        let stats = variation::summarise(&per_sample.iter().map(|(s, v, _)| (*s, *v)).collect::<Vec<_>>())?;
        let giver = &rows[per_sample[stats.least_sample as usize].2];
        let nominal_least = entries.iter().map(|(row, _)| rows[*row].nominal).fold(f64::INFINITY, f64::min);
        least.rows.push(SpreadRow { kind: LEAST.to_string(), ..giver.with_stats(&stats, nominal_least) });
        least.plots.push((g.clone(), per_sample.iter().map(|(_, v, _)| *v).collect::<Vec<f64>>(), nominal_least));
        if g.age == FRESH && stats.mean > 0.0 {
            let mut name = g.cell.clone();
            if naming.flavour {
                name = format!("{name}_{}", g.flavour);
            }
            if naming.corner {
                name = format!("{name}_{}", g.corner);
            }
            least.sigma_over_mean.insert(name, stats.std / stats.mean);
        }
    }
    Ok(least)
}

/// Search one sample at each age with the stress set of its fresh reference run.
///
/// Without a stress set every age of the sample fails, each under its own age, with the reason.
fn aged_samples(
    job: usize,
    sample: u32,
    shifts: &[AgeShift],
    stressed: std::result::Result<Vec<String>, String>,
    search: impl Fn(usize, &Aged) -> std::result::Result<Sampled, String>,
    done: impl Fn(&Outcome),
) -> Vec<Outcome> {
    let mut outcomes = Vec::new();
    for (a, shift) in shifts.iter().enumerate() {
        let outcome = match &stressed {
            Ok(stressed) => {
                let aged = Aged { shift, stressed: stressed.clone() };
                let result = search(a + 1, &aged);
                Outcome { job, age: a + 1, sample, stressed: stressed.clone(), result }
            }
            Err(why) => Outcome { job, age: a + 1, sample, stressed: Vec::new(), result: Err(why.clone()) },
        };
        done(&outcome);
        outcomes.push(outcome);
    }
    outcomes
}

/// Move the staged spread outputs into the output folder, replacing an earlier spread's.
///
/// The plots folder also holds the run's plot of least values, which stays.
fn place(staging: &Path, out: &Path) -> Result<()> {
    std::fs::create_dir_all(out.join("decks")).with_context(|| format!("{}: cannot make", out.display()))?;
    let plots = out.join(PLOTS);
    std::fs::create_dir_all(&plots).with_context(|| format!("{}: cannot make", plots.display()))?;
    for entry in std::fs::read_dir(&plots).with_context(|| format!("{}: cannot read", plots.display()))? {
        let path = entry?.path();
        if path.file_name() != Some(plot::LEAST.as_ref()) {
            std::fs::remove_file(&path).with_context(|| format!("{}: cannot replace", path.display()))?;
        }
    }
    if staging.join(PLOTS).is_dir() {
        for entry in std::fs::read_dir(staging.join(PLOTS))? {
            let source = entry?.path();
            let target = plots.join(source.file_name().context("a plot has a file name")?);
            std::fs::rename(&source, &target).with_context(|| format!("{}: cannot write", target.display()))?;
        }
    }
    for name in [SPREAD_CSV, SPREAD_MISSES, SPREAD_COVERAGE, "decks/spread"] {
        let target = out.join(name);
        if target.is_dir() {
            std::fs::remove_dir_all(&target).with_context(|| format!("{}: cannot replace", target.display()))?;
        } else if target.exists() {
            std::fs::remove_file(&target).with_context(|| format!("{}: cannot replace", target.display()))?;
        }
        let source = staging.join(name);
        if source.exists() {
            std::fs::rename(&source, &target).with_context(|| format!("{}: cannot write", target.display()))?;
        }
    }
    std::fs::remove_dir_all(staging).with_context(|| format!("{}: cannot remove", staging.display()))
}

/// A moved spread row, with what moved and the cause.
#[derive(Clone, Debug, PartialEq)]
pub struct SpreadMoved {
    pub label: String,
    /// `mean`, `least` or both
    pub what: Vec<(&'static str, f64, f64, f64)>,
    pub fields: Vec<&'static str>,
    pub cause: String,
}

/// The result of a spread diff.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct SpreadDiff {
    pub compared: usize,
    pub moved: Vec<SpreadMoved>,
    pub added: Vec<String>,
    pub removed: Vec<String>,
    pub missed: Vec<String>,
    pub unbaselined: BTreeSet<table::Group>,
}

impl SpreadDiff {
    /// The figure `moved`: moved, added and removed rows.
    pub fn count(&self) -> usize {
        self.moved.len() + self.added.len() + self.removed.len()
    }
}

/// Cells, corners and ages that a spread covered.
#[derive(Clone, Debug, Default)]
pub struct SpreadScope {
    /// Cells by short name and flavour
    pub cells: BTreeSet<(String, String)>,
    pub views: BTreeSet<String>,
    pub corners: BTreeSet<String>,
    pub ages: BTreeSet<String>,
    /// Groups with a miss, whose rows are left out
    pub missed: BTreeSet<table::Group>,
}

impl SpreadScope {
    fn covers(&self, row: &SpreadRow) -> bool {
        self.cells.contains(&(row.cell.clone(), row.flavour.clone()))
            && self.views.contains(&row.view)
            && self.corners.contains(&row.corner)
            && self.ages.contains(&row.age)
    }
}

/// Name the cause of a moved row from the provenance that differs, with `variation` for the draw.
fn spread_cause(new: &SpreadRow, old: &SpreadRow, kit_cards: &KitCards) -> (Vec<&'static str>, String) {
    let variation: &[(&'static str, Cause)] = if new.variation_sha != old.variation_sha { &[("variation_sha", Cause::Variation)] } else { &[] };
    study::cause(new, old, kit_cards, variation)
}

/// Compare mean and least sample of each row with the table's moved rule.
pub fn diff_spread(new: &[SpreadRow], old: &[SpreadRow], scope: &SpreadScope, kit_cards: &KitCards) -> SpreadDiff {
    let mut out = SpreadDiff::default();
    let old_by_id: BTreeMap<(String, Key), &SpreadRow> = old.iter().filter(|r| scope.covers(r)).map(|r| (r.id(), r)).collect();
    let new_by_id: BTreeMap<(String, Key), &SpreadRow> = new.iter().filter(|r| scope.covers(r)).map(|r| (r.id(), r)).collect();
    let old_groups: BTreeSet<table::Group> = old_by_id.values().map(|r| r.group()).collect();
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
        let mut what = Vec::new();
        let limit_mean = diff::moved_limit(base.mean, 0.0, 0.0);
        if diff::has_moved(row.mean, 0.0, base.mean, 0.0) {
            what.push(("mean", base.mean, row.mean, limit_mean));
        }
        let (new_width, old_width) = (row.least_hi - row.least_lo, base.least_hi - base.least_lo);
        if diff::has_moved(row.least, new_width, base.least, old_width) {
            what.push(("least", base.least, row.least, diff::moved_limit(base.least, old_width, new_width)));
        }
        if what.is_empty() {
            continue;
        }
        let (fields, cause) = spread_cause(row, base, kit_cards);
        out.moved.push(SpreadMoved { label: row.label(), what, fields, cause });
    }
    for (_, row) in old_by_id.iter().filter(|(id, _)| !new_by_id.contains_key(*id)) {
        if scope.missed.contains(&row.group()) {
            out.missed.push(row.label());
        } else {
            out.removed.push(row.label());
        }
    }
    out
}

/// Write the spread diff as text you can read.
pub fn render_diff(diff: &SpreadDiff, title: &str, unit: &str) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "moat-watch spread diff: {title}");
    let _ = writeln!(
        s,
        "compared {} rows on mean and least sample; moved {}, added {}, removed {}; moved = {}",
        diff.compared,
        diff.moved.len(),
        diff.added.len(),
        diff.removed.len(),
        diff.count()
    );
    if !diff.moved.is_empty() {
        let _ = writeln!(s, "\nMoved rows\n");
        let width = diff.moved.iter().map(|m| m.label.chars().count()).max().unwrap_or(0).max(diff::LABEL_WIDTH);
        let _ = writeln!(s, "{:<width$} {:<6} {:>10} {:>10} {:>8} {:>8}  cause", "row", "value", format!("old {unit}"), format!("new {unit}"), "shift %", "limit %");
        for m in &diff.moved {
            for (what, old, new, limit) in &m.what {
                let _ = writeln!(
                    s,
                    "{:<width$} {:<6} {old:>10.5} {new:>10.5} {:>+8.2} {:>8.2}  {}",
                    m.label,
                    what,
                    100.0 * (new - old) / old,
                    100.0 * limit / old,
                    m.cause
                );
            }
            if !m.fields.is_empty() {
                let _ = writeln!(s, "    differs: {}", m.fields.join(", "));
            }
        }
    }
    for (heading, list) in [("Added rows", &diff.added), ("Removed rows", &diff.removed), ("Rows left out by a miss", &diff.missed)] {
        if !list.is_empty() {
            let _ = writeln!(s, "\n{heading}\n");
            for label in list {
                let _ = writeln!(s, "{label}");
            }
        }
    }
    if !diff.unbaselined.is_empty() {
        let _ = writeln!(s, "\nNot in the spread baseline, so not compared\n");
        for group in &diff.unbaselined {
            let _ = writeln!(s, "{group}");
        }
    }
    s
}

/// Diff a spread against the baseline's spread.csv and write the diff; None when there is none.
pub fn compare(done: &SpreadDone, setup: &Setup, baseline: &Path, out: &Path, kit_cards: &KitCards) -> Result<Option<usize>> {
    let path = baseline.join(SPREAD_CSV);
    let diff_path = out.join(SPREAD_DIFF);
    let Some(old) = study::baseline_rows::<SpreadRow>(&path, &diff_path, &done.unit, "spread", "spread")? else { return Ok(None) };
    let scope = SpreadScope {
        cells: setup.cells.iter().map(|c| crate::flavour::cell_and_flavour(&c.subckt.name)).collect(),
        views: setup.views.iter().map(|v| v.name().to_string()).collect(),
        corners: setup.corners.iter().map(|c| c.name.clone()).collect(),
        ages: setup.age_names().into_iter().collect(),
        missed: done.misses.iter().map(Miss::group).collect(),
    };
    let result = diff_spread(&done.rows, &old, &scope, kit_cards);
    let title = format!("{} against {}", out.join(SPREAD_CSV).display(), path.display());
    let text = render_diff(&result, &title, &done.unit);
    std::fs::write(&diff_path, &text).with_context(|| format!("{}: cannot write", diff_path.display()))?;
    eprint!("{text}");
    Ok(Some(result.count()))
}

/// Merge a spread into the baseline's spread.csv, replacing the groups it covered.
pub fn update_baseline(run: &Path, dir: &Path) -> Result<Vec<String>> {
    let files = study::StudyFiles { coverage: SPREAD_COVERAGE, misses: SPREAD_MISSES, rows: SPREAD_CSV, name: "spread" };
    study::update_baseline::<SpreadRow>(run, dir, &files)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::baseline::Coverage;

    fn row(kind: &str, node: &str, mean: f64, least: f64) -> SpreadRow {
        SpreadRow {
            kind: kind.into(),
            cell: "DHLx1".into(),
            flavour: "R".into(),
            view: "plain".into(),
            latch: "latch".into(),
            node: node.into(),
            held: 0,
            clock: 0,
            corner: "tt".into(),
            vdd: 0.7,
            temp: 25.0,
            age: "fresh".into(),
            dvth_mv: 0.0,
            nominal: 0.70,
            samples: 8,
            seed: 1,
            mean,
            std: 0.05,
            least,
            greatest: mean + 0.1,
            least_sample: 3,
            least_lo: least - 0.003,
            least_hi: least + 0.003,
            card: "7nm_TT.pm".into(),
            card_sha: "c".into(),
            osdi_sha: "o".into(),
            ngspice: "ngspice-45".into(),
            options: "reltol=1e-4".into(),
            netlist_sha: "n".into(),
            pulse: "tau_rise=2ps tau_fall=20ps".into(),
            ageing_sha: "none".into(),
            variation_sha: "v".into(),
            bench_sha: "b".into(),
            deck: String::new(),
        }
    }

    #[test]
    fn a_spread_covers_its_own_cells_flavours_corners_and_ages() {
        let base = row(ENTRY, "MH", 0.7, 0.6);
        assert!(scope().covers(&base));
        for other in [
            SpreadRow { flavour: "L".into(), ..base.clone() },
            SpreadRow { cell: "DLLx2".into(), ..base.clone() },
            SpreadRow { corner: "ff".into(), ..base.clone() },
            SpreadRow { age: "10y".into(), ..base.clone() },
        ] {
            assert!(!scope().covers(&other), "{}", other.label());
        }
    }

    fn scope() -> SpreadScope {
        SpreadScope {
            cells: [("DHLx1".to_string(), "R".to_string())].into(),
            views: ["plain".to_string()].into(),
            corners: ["tt".to_string()].into(),
            ages: ["fresh".to_string()].into(),
            missed: BTreeSet::new(),
        }
    }

    fn moved(new: SpreadRow, old: SpreadRow) -> Vec<&'static str> {
        let d = diff_spread(&[new], &[old], &scope(), &KitCards::new());
        eprintln!("{}", render_diff(&d, "case", "fC").trim_end());
        d.moved.first().map_or(Vec::new(), |m| m.what.iter().map(|w| w.0).collect())
    }

    #[test]
    fn mean_and_least_move_just_past_five_percent_either_way() {
        // The mean has no bracket, so its limit is 5% of 1.0; the least's is 5% of 0.8, wider than its 0.006 bracket
        let old = row(ENTRY, "MH", 1.0, 0.8);
        let cases: [(f64, f64, &[&str]); 9] = [
            (1.0499, 0.8, &[]),
            (1.0501, 0.8, &["mean"]),
            (0.9501, 0.8, &[]),
            (0.9499, 0.8, &["mean"]),
            (1.0, 0.8399, &[]),
            (1.0, 0.8401, &["least"]),
            (1.0, 0.7601, &[]),
            (1.0, 0.7599, &["least"]),
            (1.2, 0.9, &["mean", "least"]),
        ];
        for (mean, least, expected) in cases {
            assert_eq!(moved(row(ENTRY, "MH", mean, least), old.clone()), expected, "mean {mean}, least {least}");
        }
    }

    #[test]
    fn a_moved_row_prints_shift_and_limit_in_percent() {
        // Mean 0.700 to 0.770: shift 100 x 0.070 / 0.700 = +10.00, limit 5% of 0.700, so 5.00
        // Least 0.600 to 0.690 in a 0.080 bracket: shift 100 x 0.090 / 0.600 = +15.00,
        // limit the bracket, wider than 5% of 0.600, so 100 x 0.080 / 0.600 = 13.33
        let mut old = row(ENTRY, "MH", 0.700, 0.600);
        (old.least_lo, old.least_hi) = (0.560, 0.640);
        let d = diff_spread(&[row(ENTRY, "MH", 0.770, 0.690)], &[old], &scope(), &KitCards::new());
        let text = render_diff(&d, "case", "fC");
        eprintln!("{}", text.trim_end());
        let printed: Vec<Vec<&str>> = text
            .lines()
            .filter(|l| l.starts_with("DHLx1 R latch MH"))
            .map(|l| {
                let words: Vec<&str> = l.split_whitespace().collect();
                words[words.len() - 6..].to_vec()
            })
            .collect();
        assert_eq!(
            printed,
            [
                ["mean", "0.70000", "0.77000", "+10.00", "5.00", "unexplained"],
                ["least", "0.60000", "0.69000", "+15.00", "13.33", "unexplained"],
            ]
        );
    }

    #[test]
    fn a_changed_variation_file_is_named() {
        let old = row(ENTRY, "MH", 1.0, 0.8);
        let mut new = row(ENTRY, "MH", 1.2, 0.8);
        new.variation_sha = "w".into();
        let d = diff_spread(std::slice::from_ref(&new), std::slice::from_ref(&old), &scope(), &KitCards::new());
        assert_eq!((d.moved[0].cause.as_str(), d.moved[0].fields.clone()), ("variation", vec!["variation_sha"]));

        new.pulse = "tau_rise=3ps tau_fall=20ps".into();
        let d = diff_spread(&[new], std::slice::from_ref(&old), &scope(), &KitCards::new());
        assert_eq!(d.moved[0].cause, "undetermined: pulse, variation");
        let d = diff_spread(&[row(ENTRY, "MH", 1.2, 0.8)], &[old], &scope(), &KitCards::new());
        assert_eq!(d.moved[0].cause, "unexplained");
    }

    #[test]
    fn added_removed_missed_and_unbaselined_rows() {
        let old = [row(ENTRY, "MH", 1.0, 0.8), row(ENTRY, "MS", 1.0, 0.8), row(LEAST, "MH", 1.0, 0.8)];
        let new = [row(ENTRY, "MH", 1.0, 0.8), row(ENTRY, "QN", 1.0, 0.8), row(LEAST, "MS", 1.0, 0.8)];
        let d = diff_spread(&new, &old, &scope(), &KitCards::new());
        assert_eq!((d.compared, d.added.clone(), d.removed.clone()), (2, vec!["DHLx1 R latch QN held 0 clock 0 tt fresh".to_string()], vec!["DHLx1 R latch MS held 0 clock 0 tt fresh".to_string()]));
        assert_eq!(d.count(), 2);

        // A group with a miss reports its absent rows as missed, not removed
        let mut missed = scope();
        missed.missed.insert(table::Group::new("DHLx1", "R", "plain", "tt", "fresh"));
        let d = diff_spread(&new[..1], &old, &missed, &KitCards::new());
        assert_eq!((d.removed.len(), d.missed.len()), (0, 2));

        // A group the baseline never held is not compared
        let mut other = row(ENTRY, "MH", 1.0, 0.8);
        other.age = "10y".into();
        let mut wide = scope();
        wide.ages.insert("10y".into());
        let d = diff_spread(&[other], &old, &wide, &KitCards::new());
        assert_eq!((d.added.len(), d.unbaselined.len()), (0, 1));
    }

    #[test]
    fn a_spread_replaces_its_own_plots_and_keeps_the_runs_plot_of_least_values() {
        let dir = tempfile::tempdir().unwrap();
        let (out, staging) = (dir.path().join("qcrit"), dir.path().join("spread.partial"));
        for (folder, name) in [(&out, "least.svg"), (&out, "DHLx1_R_tt_fresh.svg"), (&staging, "DLLx2_R_tt_fresh.svg")] {
            std::fs::create_dir_all(folder.join(PLOTS)).unwrap();
            std::fs::write(folder.join(PLOTS).join(name), name).unwrap();
        }
        std::fs::write(staging.join(SPREAD_CSV), "rows").unwrap();
        place(&staging, &out).unwrap();
        let mut left: Vec<String> =
            std::fs::read_dir(out.join(PLOTS)).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        left.sort();
        eprintln!("place: plots left {left:?}");
        assert_eq!(left, ["DLLx2_R_tt_fresh.svg", "least.svg"]);
        assert_eq!(std::fs::read_to_string(out.join(PLOTS).join("least.svg")).unwrap(), "least.svg");
        assert!(out.join(SPREAD_CSV).is_file() && !staging.exists());
    }

    #[test]
    fn the_cell_least_is_taken_sample_by_sample_in_either_order() {
        let a = (0, vec![(0, 0.70), (1, 0.62), (2, 0.90)]);
        let b = (1, vec![(0, 0.65), (1, 0.80), (2, 0.88)]);
        for entries in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let least = least_by_sample(&entries, 3).unwrap();
            assert_eq!(least, [(0, 0.65, 1), (1, 0.62, 0), (2, 0.88, 1)]);
        }
        assert!(least_by_sample(&[(0, vec![(0, 0.7)])], 2).unwrap_err().to_string().contains("no sample 1"));
        assert!(least_by_sample(&[], 1).is_err());
    }

    /// A converged sample search with its estimate, charge error and resolution.
    fn sampled(estimate: f64, charge_error_pct: f64, resolution_pct: f64) -> Sampled {
        let search = crate::search::SearchResult {
            polarity: Some(crate::search::Polarity::Sink),
            lo: estimate * 0.996,
            hi: estimate * 1.004,
            estimate,
            resolution_pct,
            runs: 4,
            evaluated: Vec::new(),
            converged: true,
            reason: None,
            sides: Vec::new(),
        };
        Sampled { search, reference: BTreeMap::new(), charge_error_pct, window: 1 }
    }

    fn outcome(sample: u32, result: std::result::Result<Sampled, String>) -> Outcome {
        Outcome { job: 0, age: 0, sample, stressed: Vec::new(), result }
    }

    #[test]
    fn charge_error_and_resolution_are_the_worst_over_samples_in_either_order() {
        let (small, large) = (outcome(0, Ok(sampled(0.70, 0.0121, 0.7146))), outcome(1, Ok(sampled(0.72, 0.0644, 0.7150))));
        for order in [[&small, &large], [&large, &small]] {
            let mut figures = SpreadFigures::default();
            let (values, problems, failed) = tally(&order, &mut figures);
            eprintln!("samples {:?}: charge error {}, resolution {:?}", values, figures.charge_error_pct, figures.worst_resolution_pct);
            assert_eq!(figures.charge_error_pct, 0.0644);
            assert_eq!(figures.worst_resolution_pct, Some(0.7150));
            assert_eq!((values.len(), problems.len(), failed), (2, 0, false));
        }

        // A worse figure of an earlier entry stays
        let mut figures = SpreadFigures { charge_error_pct: 0.09, worst_resolution_pct: Some(0.72), ..SpreadFigures::default() };
        tally(&[&small, &large], &mut figures);
        assert_eq!((figures.charge_error_pct, figures.worst_resolution_pct), (0.09, Some(0.72)));

        // A failed and an unconverged sample are problems, counted apart
        let mut unconverged = sampled(0.71, 0.03, 0.7146);
        unconverged.search.converged = false;
        unconverged.search.reason = Some("no flip below the ceiling".into());
        let (failed_sample, open_sample) = (outcome(2, Err("ngspice failed".into())), outcome(3, Ok(unconverged)));
        let mut figures = SpreadFigures::default();
        let (values, problems, failed) = tally(&[&small, &failed_sample, &open_sample], &mut figures);
        assert_eq!(values, [(0, 0.70)]);
        assert_eq!(problems, ["sample 2: ngspice failed", "sample 3: no flip below the ceiling"]);
        assert!(failed);
        assert_eq!((figures.failed, figures.unconverged, figures.charge_error_pct), (1, 1, 0.03));
    }

    #[test]
    fn sigma_over_mean_is_the_fresh_groups_in_either_order_of_spread() {
        let fresh = row(ENTRY, "MH", 0.7, 0.6);
        let aged = SpreadRow { age: "10y".into(), ..fresh.clone() };
        let narrow = vec![(0, 0.70), (1, 0.71), (2, 0.72)];
        let wide = vec![(0, 0.60), (1, 0.70), (2, 0.80)];
        let ratio = |values: &[(u32, f64)]| {
            let stats = variation::summarise(values).unwrap();
            stats.std / stats.mean
        };
        let naming = Naming { flavour: false, corner: false };
        for (fresh_values, aged_values) in [(&narrow, &wide), (&wide, &narrow)] {
            let rows = vec![fresh.clone(), aged.clone()];
            let values = BTreeMap::from([(fresh.group(), vec![(0, fresh_values.clone())]), (aged.group(), vec![(1, aged_values.clone())])]);
            let least = cell_least(&rows, &values, &BTreeSet::new(), 3, naming).unwrap();
            eprintln!("fresh {:.5}, aged {:.5}: figures {:?}", ratio(fresh_values), ratio(aged_values), least.sigma_over_mean);
            assert_eq!(least.sigma_over_mean, BTreeMap::from([("DHLx1".to_string(), ratio(fresh_values))]));
            assert_eq!(least.rows.len(), 2, "both groups get a least row");
        }

        // Several flavours and corners name both, and a missed group gets no row
        let rows = vec![fresh.clone()];
        let values = BTreeMap::from([(fresh.group(), vec![(0, narrow.clone())])]);
        let named = cell_least(&rows, &values, &BTreeSet::new(), 3, Naming { flavour: true, corner: true }).unwrap();
        assert_eq!(named.sigma_over_mean.keys().collect::<Vec<_>>(), ["DHLx1_R_tt"]);
        let missed = cell_least(&rows, &values, &BTreeSet::from([fresh.group()]), 3, naming).unwrap();
        assert!(missed.rows.is_empty() && missed.sigma_over_mean.is_empty());
    }

    #[test]
    fn a_sample_without_a_stress_set_fails_every_age_under_its_own_age() {
        let copy = crate::deck::ModelCopy { name: "pmos_rvt_nbti".into(), kind: "pmos".into(), params: Vec::new() };
        let shift = |name: &str| AgeShift { name: name.into(), dvth_mv: 50.0, ageing_sha: "a".into(), base: "pmos_rvt".into(), copy: copy.clone() };
        let shifts = [shift("5y"), shift("10y")];
        let searched = Mutex::new(Vec::new());
        let search = |age: usize, aged: &Aged| {
            searched.lock().unwrap().push((age, aged.shift.name.clone(), aged.stressed.clone()));
            Ok(sampled(0.6, 0.01, 0.7146))
        };
        let reported = Mutex::new(Vec::new());
        let done = |o: &Outcome| reported.lock().unwrap().push(o.age);

        let reason = "no stress set, because the fresh sample's reference run did not complete".to_string();
        let failed = aged_samples(4, 5, &shifts, Err(reason.clone()), search, done);
        assert_eq!(failed.iter().map(|o| (o.job, o.age, o.sample)).collect::<Vec<_>>(), [(4, 1, 5), (4, 2, 5)]);
        assert!(failed.iter().all(|o| o.result.as_ref().err() == Some(&reason)));
        assert!(searched.lock().unwrap().is_empty(), "nothing is searched without a stress set");
        assert_eq!(*reported.lock().unwrap(), [1, 2]);

        let stressed = vec!["MM10".to_string(), "MM11".to_string()];
        let aged = aged_samples(4, 5, &shifts, Ok(stressed.clone()), search, done);
        assert_eq!(aged.iter().map(|o| o.age).collect::<Vec<_>>(), [1, 2]);
        assert!(aged.iter().all(|o| o.result.is_ok() && o.stressed == stressed));
        assert_eq!(*searched.lock().unwrap(), [(1, "5y".to_string(), stressed.clone()), (2, "10y".to_string(), stressed)]);
    }

    #[test]
    fn spread_csv_reads_back_and_refuses_a_bad_kind_or_a_repeat() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join(SPREAD_CSV);
        let rows = [row(ENTRY, "MH", 1.0, 0.8), row(LEAST, "MH", 1.0, 0.8)];
        write_spread(&path, Some("case"), "fC", &rows).unwrap();
        let (unit, back) = read_spread(&path).unwrap();
        assert_eq!((unit.as_str(), back.as_slice()), ("fC", &rows[..]));

        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replace("\nleast,", "\nlowest,")).unwrap();
        let message = format!("{:#}", read_spread(&path).unwrap_err());
        assert!(message.contains(":4: kind lowest"), "{message}");

        write_spread(&path, None, "fC", &[rows[0].clone(), rows[0].clone()]).unwrap();
        let message = format!("{:#}", read_spread(&path).unwrap_err());
        assert!(message.contains(":3: repeats"), "{message}");
    }

    #[test]
    fn figures_print_as_name_value_lines() {
        let mut f = SpreadFigures { samples: 8, worst_resolution_pct: Some(0.8345), moved: Some(0), ..SpreadFigures::default() };
        f.sigma_over_mean.insert("DHLx1".into(), 0.0287);
        let lines = f.lines();
        for expected in ["samples = 8", "moved = 0", "sigma_over_mean_DHLx1 = 0.02870", "worst_resolution_pct = 0.8345"] {
            assert!(lines.contains(&expected.to_string()), "{lines:?}");
        }
        f.moved = None;
        assert!(!f.lines().iter().any(|l| l.starts_with("moved")), "no baseline prints no moved figure");
    }

    /// Write a spread folder as `moat-watch spread` leaves it.
    fn spread_folder(dir: &Path, rows: &[SpreadRow], misses: &[Miss], per_cell: usize) {
        std::fs::create_dir_all(dir).unwrap();
        write_spread(&dir.join(SPREAD_CSV), None, "fC", rows).unwrap();
        table::write_misses(&dir.join(SPREAD_MISSES), misses).unwrap();
        Coverage {
            command: "moat-watch spread --cells DHLx1 --corners tt --ages fresh".into(),
            cells: vec!["DHLx1_ASAP7_75t_R".into()],
            views: vec!["plain".into()],
            corners: vec!["tt".into()],
            ages: vec!["fresh".into()],
            entries: BTreeMap::from([("DHLx1_ASAP7_75t_R".to_string(), per_cell)]),
        }
        .write_file(&dir.join(SPREAD_COVERAGE), "moat-watch spread")
        .unwrap();
    }

    #[test]
    fn the_baseline_takes_a_complete_spread_and_keeps_other_groups() {
        let dir = tempfile::tempdir().unwrap();
        let (run, base) = (dir.path().join("run"), dir.path().join("baseline"));
        let mut kept = row(ENTRY, "MH", 1.0, 0.8);
        kept.corner = "ss".into();
        std::fs::create_dir_all(&base).unwrap();
        write_spread(&base.join(SPREAD_CSV), Some("first"), "fC", &[kept.clone(), row(ENTRY, "MH", 0.5, 0.4)]).unwrap();

        spread_folder(&run, &[row(ENTRY, "MH", 1.0, 0.8), row(LEAST, "MH", 1.0, 0.8)], &[], 1);
        let lines = update_baseline(&run, &base).unwrap();
        eprintln!("{lines:?}");
        let (_, stored) = read_spread(&base.join(SPREAD_CSV)).unwrap();
        assert_eq!(stored.len(), 3);
        assert!(stored.contains(&kept) && stored.iter().any(|r| r.corner == "tt" && r.mean == 1.0));
        let text = std::fs::read_to_string(base.join(SPREAD_CSV)).unwrap();
        assert!(text.starts_with("# written by moat-watch baseline from the spread `moat-watch spread --cells DHLx1"), "{text}");
    }

    #[test]
    fn the_baseline_leaves_out_a_miss_and_refuses_a_short_group() {
        let dir = tempfile::tempdir().unwrap();
        let (run, base) = (dir.path().join("run"), dir.path().join("baseline"));
        let miss = Miss {
            cell: "DHLx1".into(),
            flavour: "R".into(),
            view: "plain".into(),
            latch: "latch".into(),
            node: "MS".into(),
            held: 0,
            clock: 0,
            corner: "tt".into(),
            age: "fresh".into(),
            kind: "failed".into(),
            measured: "sample 5: Timestep too small".into(),
        };

        // A miss beside a least row, or a group short of an entry, is refused
        spread_folder(&run, &[row(ENTRY, "MH", 1.0, 0.8), row(LEAST, "MH", 1.0, 0.8)], std::slice::from_ref(&miss), 2);
        let message = format!("{:#}", update_baseline(&run, &base).unwrap_err());
        assert!(message.contains("a least row beside a miss"), "{message}");
        spread_folder(&run, &[row(ENTRY, "MH", 1.0, 0.8), row(LEAST, "MH", 1.0, 0.8)], &[], 2);
        let message = format!("{:#}", update_baseline(&run, &base).unwrap_err());
        assert!(message.contains("has 1 of its 2 entries"), "{message}");
        spread_folder(&run, &[row(ENTRY, "MH", 1.0, 0.8)], &[], 1);
        let message = format!("{:#}", update_baseline(&run, &base).unwrap_err());
        assert!(message.contains("no least row"), "{message}");
        assert!(!base.exists(), "nothing is written");

        // The missed entry is left out with its cell's least row, and said so
        spread_folder(&run, &[row(ENTRY, "MH", 1.0, 0.8)], &[miss], 2);
        let lines = update_baseline(&run, &base).unwrap();
        eprintln!("{lines:?}");
        assert!(lines[0].starts_with("left out DHLx1 R latch MS held 0 clock 0 tt fresh: failed (sample 5: Timestep too small)"), "{lines:?}");
        let (_, stored) = read_spread(&base.join(SPREAD_CSV)).unwrap();
        assert_eq!(stored, [row(ENTRY, "MH", 1.0, 0.8)]);
    }
}
