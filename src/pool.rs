//! Job pool

use crate::cache::Cache;
use crate::deck::Deck;
use crate::measure::parse_log;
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
    let text = String::from_utf8_lossy(&out.stdout);
    text.lines()
        .map(|l| l.trim_matches(|c: char| c == '*' || c.is_whitespace()))
        .find(|l| l.starts_with("ngspice-"))
        .map(|l| l.split(':').next().unwrap_or(l).trim().to_string())
        .context("ngspice --version printed no version line")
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
}

/// Worker folders, the cache and the progress of one run.
pub struct Pool {
    pub root: PathBuf,
    pub workers: usize,
    pub counts: Counts,
    cache: Option<Cache>,
    progress: Progress,
    failures: Mutex<Vec<String>>,
    stop: Mutex<Option<String>>,
}

enum Progress {
    Bar(ProgressBar),
    Lines,
}

impl Pool {
    /// Make one run folder per worker, each with a .spiceinit that loads the model.
    pub fn new(root: &Path, workers: usize, osdi: &Path, entries: u64) -> Result<Pool> {
        Pool::with_cache(root, workers, osdi, entries, None)
    }

    /// Make the pool with a result cache for reference and search runs.
    pub fn with_cache(root: &Path, workers: usize, osdi: &Path, entries: u64, cache: Option<&Path>) -> Result<Pool> {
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
            Progress::Lines
        };
        Ok(Pool {
            root: root.to_path_buf(),
            workers,
            counts: Counts::default(),
            cache,
            progress,
            failures: Mutex::new(Vec::new()),
            stop: Mutex::new(None),
        })
    }

    fn worker_dir(&self) -> PathBuf {
        let k = rayon::current_thread_index().unwrap_or(0) % self.workers.max(1);
        self.root.join(format!("w{k}"))
    }

    pub fn summary(&self) -> String {
        let count = |c: &AtomicU64| c.load(Ordering::Relaxed);
        format!(
            "simulated {}, cached {}, playback {}, failed {}",
            count(&self.counts.simulated),
            count(&self.counts.cached),
            count(&self.counts.playback),
            count(&self.counts.failed)
        )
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
            Progress::Lines => eprintln!("done {label}: {}", self.summary()),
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
            return self.run_in(&self.worker_dir(), deck);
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
        let values = self.run_in(&self.worker_dir(), deck)?;
        cache.put(deck, &values)?;
        Ok(values)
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
                self.counts.failed.fetch_add(1, Ordering::Relaxed);
                let kept = self.keep_failed(deck, &log)?;
                self.failures.lock().expect("failure list").push(deck.label.clone());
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
