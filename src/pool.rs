//! Job pool

use crate::cache::Cache;
use crate::deck::Deck;
use crate::digest::sha256_hex;
use crate::engine::{Answer, Death, Engine, Fork, Request, Shared, Worker};
use crate::measure::{parse_log, split_measures, version_line};
use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use std::collections::BTreeMap;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::Mutex;

/// Pick the pool size: --jobs, RAYON_NUM_THREADS, OMP_NUM_THREADS, then the cores.
pub fn pool_size(jobs: Option<usize>) -> Result<usize> {
    if let Some(n) = jobs {
        anyhow::ensure!(n > 0, "--jobs must be at least 1");
        return Ok(n);
    }
    for name in ["RAYON_NUM_THREADS", "OMP_NUM_THREADS"] {
        if let Ok(text) = std::env::var(name) {
            let n: usize = text.trim().parse().with_context(|| format!("{name}={text} is not a count"))?;
            anyhow::ensure!(n > 0, "{name} must be at least 1");
            return Ok(n);
        }
    }
    Ok(std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1))
}

/// Read the ngspice version line.
pub fn ngspice_version() -> Result<String> {
    let out = Command::new("ngspice")
        .arg("--version")
        .output()
        .context("cannot start ngspice; is it on PATH?")?;
    version_line(&String::from_utf8_lossy(&out.stdout)).context("ngspice --version printed no version line")
}

#[derive(Default)]
pub struct Counts {
    /// Reference and search runs that ngspice simulated
    pub simulated: AtomicU64,
    /// Reference and search runs answered by the cache
    pub cached: AtomicU64,
    /// Playback runs, never cached
    pub playback: AtomicU64,
    pub failed: AtomicU64,
    /// Shared engine: base decks run to their pause, forks made, and workers restarted
    pub paused: AtomicU64,
    pub forked: AtomicU64,
    pub restarted: AtomicU64,
    /// Shared engine: decks run whole because their fork failed
    pub whole: AtomicU64,
}

/// A worker of the shared engine and the base deck it holds paused.
#[derive(Default)]
struct Slot {
    worker: Option<Worker>,
    key: Option<String>,
}

/// Worker folders, the cache and the progress of one run.
pub struct Pool {
    pub root: PathBuf,
    pub workers: usize,
    pub counts: Counts,
    pub engine: Engine,
    /// Version of `ngspice` on PATH, which the decks and tables record; the shared engine's library must match it
    ngspice: String,
    slots: Vec<Mutex<Slot>>,
    cache: Option<Cache>,
    progress: Progress,
    failures: Mutex<Vec<String>>,
    stop: Mutex<Option<String>>,
}

enum Progress {
    Bar(ProgressBar),
    /// Entries done and planned, for a line per entry when standard error is no terminal
    Lines(AtomicU64, u64),
}

impl Pool {
    /// Make one run folder per worker, each with a .spiceinit that loads the model, for the default engine.
    pub fn new(root: &Path, workers: usize, osdi: &Path, entries: u64) -> Result<Pool> {
        Pool::with_cache(root, workers, osdi, entries, None)
    }

    /// Make the pool with a result cache for reference and search runs.
    pub fn with_cache(root: &Path, workers: usize, osdi: &Path, entries: u64, cache: Option<&Path>) -> Result<Pool> {
        Pool::with_engine(root, workers, osdi, entries, cache, &Engine::default())
    }

    /// Make the pool for an engine; the shared engine starts its first worker here, before any simulation.
    pub fn with_engine(
        root: &Path,
        workers: usize,
        osdi: &Path,
        entries: u64,
        cache: Option<&Path>,
        engine: &Engine,
    ) -> Result<Pool> {
        let cache = cache.map(Cache::open).transpose()?;
        for k in 0..workers {
            let dir = root.join(format!("w{k}"));
            let playback = dir.join("playback");
            std::fs::create_dir_all(&playback)
                .with_context(|| format!("{}: cannot make the run folder", playback.display()))?;
            std::fs::write(
                dir.join(".spiceinit"),
                format!("osdi {}\nset num_threads=1\n", osdi.display()),
            )?;
            // Playback decks load the model themselves
            std::fs::write(playback.join(".spiceinit"), "set num_threads=1\n")?;
        }
        let progress = if std::io::stderr().is_terminal() {
            let bar = ProgressBar::new(entries);
            bar.set_style(
                ProgressStyle::with_template("{bar:30} {pos}/{len} entries  {msg}")
                    .expect("progress template"),
            );
            Progress::Bar(bar)
        } else {
            Progress::Lines(AtomicU64::new(0), entries)
        };
        let slots: Vec<Mutex<Slot>> = (0..workers).map(|_| Mutex::new(Slot::default())).collect();
        let ngspice = match engine {
            Engine::Shared(_) => ngspice_version()?,
            Engine::Batch => String::new(),
        };
        if let (Engine::Shared(shared), Some(first)) = (engine, slots.first()) {
            first.lock().expect("worker slot").worker = Some(Worker::start(shared, &root.join("w0"), &ngspice)?);
        }
        Ok(Pool {
            root: root.to_path_buf(),
            workers,
            counts: Counts::default(),
            engine: engine.clone(),
            ngspice,
            slots,
            cache,
            progress,
            failures: Mutex::new(Vec::new()),
            stop: Mutex::new(None),
        })
    }

    fn worker_index(&self) -> usize {
        rayon::current_thread_index().unwrap_or(0) % self.workers.max(1)
    }

    fn worker_dir(&self) -> PathBuf {
        self.root.join(format!("w{}", self.worker_index()))
    }

    pub fn summary(&self) -> String {
        let count = |c: &AtomicU64| c.load(Ordering::Relaxed);
        let mut text = format!(
            "simulated {}, cached {}, playback {}, failed {}",
            count(&self.counts.simulated),
            count(&self.counts.cached),
            count(&self.counts.playback),
            count(&self.counts.failed)
        );
        if let Engine::Shared(_) = self.engine {
            text.push_str(&format!(
                ", paused {}, forked {}, restarted {}, whole {}",
                count(&self.counts.paused),
                count(&self.counts.forked),
                count(&self.counts.restarted),
                count(&self.counts.whole)
            ));
        }
        text
    }

    /// Process ids of the running workers of the shared engine.
    pub fn worker_pids(&self) -> Vec<u32> {
        self.slots
            .iter()
            .filter_map(|s| s.lock().ok().and_then(|s| s.worker.as_ref().map(Worker::pid)))
            .collect()
    }

    /// The reason the run was stopped, if a worker stopped it.
    pub fn stopped(&self) -> Option<String> {
        self.stop.lock().expect("stop reason").clone()
    }

    /// Report one finished entry.
    pub fn entry_done(&self, label: &str) {
        match &self.progress {
            Progress::Bar(bar) => {
                bar.inc(1);
                bar.set_message(self.summary());
            }
            Progress::Lines(done, planned) => {
                let k = done.fetch_add(1, Ordering::Relaxed) + 1;
                eprintln!("done {k}/{planned} {label}: {}", self.summary())
            }
        }
    }

    pub fn finish(&self) {
        if let Progress::Bar(bar) = &self.progress {
            bar.finish_with_message(self.summary());
        }
    }

    pub fn failures(&self) -> Vec<String> {
        self.failures.lock().expect("failure list").clone()
    }

    /// Answer a reference or search deck from the cache, else run it in this worker's folder.
    ///
    /// A cache entry that can't be read stops the whole run: it is never taken as a miss.
    pub fn simulate(&self, deck: &Deck) -> Result<BTreeMap<String, f64>> {
        if let Some(reason) = self.stopped() {
            bail!("the run was stopped: {reason}");
        }
        let Some(cache) = &self.cache else {
            self.counts.simulated.fetch_add(1, Ordering::Relaxed);
            return self.run_deck(deck);
        };
        match cache.get(deck) {
            Ok(Some(values)) => {
                self.counts.cached.fetch_add(1, Ordering::Relaxed);
                return Ok(values);
            }
            Ok(None) => {}
            Err(e) => {
                let reason = format!("{e:#}");
                self.stop.lock().expect("stop reason").get_or_insert(reason.clone());
                bail!(reason);
            }
        }
        self.counts.simulated.fetch_add(1, Ordering::Relaxed);
        let values = self.run_deck(deck)?;
        cache.put(deck, &values)?;
        Ok(values)
    }

    /// Run a deck with the pool's engine: a fork where the deck has one, else a whole run.
    fn run_deck(&self, deck: &Deck) -> Result<BTreeMap<String, f64>> {
        match (&self.engine, &deck.fork) {
            (Engine::Shared(shared), Some(fork)) => self.run_forked(shared, deck, fork),
            _ => self.run_in(&self.worker_dir(), deck),
        }
    }

    /// Run one charge as a fork of the paused base deck in this worker.
    ///
    /// A worker that dies is restarted once for the request; a request that kills
    /// two workers fails with its deck kept.
    fn run_forked(&self, shared: &Shared, deck: &Deck, fork: &Fork) -> Result<BTreeMap<String, f64>> {
        let k = self.worker_index();
        let dir = self.root.join(format!("w{k}"));
        let (_, measures) = split_measures(&deck.text);
        let request = Request {
            label: deck.label.clone(),
            key: sha256_hex(fork.base.as_bytes()),
            deck: fork.base.clone(),
            pause_ps: fork.pause_ps,
            strike_ps: fork.strike_ps,
            commands: vec![fork.alter.clone()],
            measures,
        };
        let mut slot = self.slots[k].lock().expect("worker slot");
        let mut deaths = Vec::new();
        let (log, error) = loop {
            if slot.worker.is_none() {
                slot.worker = Some(Worker::start(shared, &dir, &self.ngspice)?);
                slot.key = None;
            }
            if slot.key.as_ref() != Some(&request.key) {
                self.counts.paused.fetch_add(1, Ordering::Relaxed);
            }
            let worker = slot.worker.as_mut().expect("a started worker");
            match worker.ask(&request) {
                Ok(Answer::Ready { .. }) => deaths.push("the worker answered ready out of turn".to_string()),
                Ok(Answer::Done { log, .. }) => break (log, None),
                Ok(Answer::Failed { error, log }) => break (log, Some(error)),
                Err(Death(why)) => deaths.push(why),
            }
            let log = std::fs::read_to_string(worker.log())
                .unwrap_or_else(|e| format!("cannot read {}: {e}", worker.log().display()));
            *slot = Slot::default();
            if deaths.len() == 2 {
                let text = format!("{}\n* Base deck of the fork:\n{}", deck.text, fork.base);
                let kept = self.fail(&Deck { text, ..deck.clone() }, &log)?;
                bail!("deck {} killed two workers ({}): {}", deck.label, kept.display(), deaths.join("; then "));
            }
            self.counts.restarted.fetch_add(1, Ordering::Relaxed);
            eprintln!("moat-watch: worker {k} died on {} ({}); restarting it once", deck.label, deaths[0]);
        };
        slot.key = error.is_none().then(|| request.key.clone());
        drop(slot);
        if error.is_none() {
            self.counts.forked.fetch_add(1, Ordering::Relaxed);
        }
        std::fs::write(dir.join("fork.log"), &log)?;
        let resumed = error.is_none();
        let parsed = match error {
            None => parse_log(&log, &deck.measures, Some(0)),
            Some(e) => Err(anyhow::anyhow!(e)),
        };
        match parsed {
            Ok(mut values) => {
                if fork.negate_charge {
                    if let Some(q) = values.get_mut("qdel") {
                        *q = -*q;
                    }
                }
                Ok(values)
            }
            // Run the deck whole where its fork failed after a clean pause. ngspice 45 stopped the
            // forks of DFFHQNx1 and SDFHx1 SH held 0 at ff, struck 20 ps before the edge with 4.3 and
            // 6.0 fC, with "Timestep too small" 3 ps after the strike, where whole runs of the same
            // decks finished. A base deck that could not pause fails here with its reason.
            Err(e) if resumed => {
                self.counts.whole.fetch_add(1, Ordering::Relaxed);
                eprintln!("moat-watch: the fork of {} failed ({e:#}); running the deck whole", deck.label);
                self.run_in(&dir, deck).with_context(|| format!("deck {} failed as a fork ({e:#}), and whole", deck.label))
            }
            Err(e) => {
                let kept = self.fail(deck, &log)?;
                bail!("deck {} failed ({}): {e:#}", deck.label, kept.display())
            }
        }
    }

    /// Count a failed deck, list it and keep it with its log.
    fn fail(&self, deck: &Deck, log: &str) -> Result<PathBuf> {
        self.counts.failed.fetch_add(1, Ordering::Relaxed);
        let kept = self.keep_failed(deck, log)?;
        self.failures.lock().expect("failure list").push(deck.label.clone());
        Ok(kept)
    }

    /// Run a playback deck, uncached, in the worker's folder that does not preload the model.
    pub fn simulate_playback(&self, deck: &Deck) -> Result<BTreeMap<String, f64>> {
        if let Some(reason) = self.stopped() {
            bail!("the run was stopped: {reason}");
        }
        self.counts.playback.fetch_add(1, Ordering::Relaxed);
        self.run_in(&self.worker_dir().join("playback"), deck)
    }

    fn run_in(&self, dir: &Path, deck: &Deck) -> Result<BTreeMap<String, f64>> {
        let path = dir.join("deck.sp");
        std::fs::write(&path, &deck.text).with_context(|| format!("{}: cannot write", path.display()))?;
        let out = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(dir)
            .output()
            .context("cannot start ngspice")?;
        let mut log = String::from_utf8_lossy(&out.stdout).into_owned();
        log.push_str(&String::from_utf8_lossy(&out.stderr));
        std::fs::write(dir.join("deck.log"), &log)?;

        match parse_log(&log, &deck.measures, out.status.code()) {
            Ok(values) => Ok(values),
            Err(e) => {
                let kept = self.fail(deck, &log)?;
                bail!("deck {} failed ({}): {e:#}", deck.label, kept.display())
            }
        }
    }

    /// Keep a failed deck and its log beside the worker folders.
    fn keep_failed(&self, deck: &Deck, log: &str) -> Result<PathBuf> {
        let dir = self.root.join("failed");
        std::fs::create_dir_all(&dir)?;
        let stem: String = deck
            .label
            .chars()
            .map(|c| if c.is_ascii_alphanumeric() || c == '.' || c == '-' { c } else { '_' })
            .collect();
        let n = self.counts.failed.load(Ordering::Relaxed);
        let path = dir.join(format!("{n:04}_{stem}.sp"));
        std::fs::write(&path, &deck.text)?;
        std::fs::write(path.with_extension("log"), log)?;
        Ok(path)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn jobs_flag_wins_and_zero_fails() {
        assert_eq!(pool_size(Some(3)).unwrap(), 3);
        assert!(pool_size(Some(0)).is_err());
    }
}
