//! Result cache

use crate::deck::Deck;
use crate::digest::sha256_hex;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

/// Parsed measures of one deck, keyed by the SHA-256 of its text.
pub struct Cache {
    pub dir: PathBuf,
    written: AtomicU64,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct Stored {
    key: String,
    label: String,
    measures: BTreeMap<String, f64>,
}

impl Cache {
    pub fn open(dir: &Path) -> Result<Cache> {
        std::fs::create_dir_all(dir).with_context(|| format!("{}: cannot make the cache folder", dir.display()))?;
        Ok(Cache { dir: dir.to_path_buf(), written: AtomicU64::new(0) })
    }

    pub fn key(deck: &Deck) -> String {
        sha256_hex(deck.text.as_bytes())
    }

    /// Path of the entry for a deck; only this name is ever read.
    pub fn path(&self, deck: &Deck) -> PathBuf {
        self.dir.join(format!("{}.json", Cache::key(deck)))
    }

    /// Return the cached measures of a deck, None on a miss, or an error naming a bad file.
    pub fn get(&self, deck: &Deck) -> Result<Option<BTreeMap<String, f64>>> {
        let path = self.path(deck);
        let text = match std::fs::read_to_string(&path) {
            Ok(text) => text,
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
            Err(e) => return Err(e).with_context(|| format!("{}: cannot read the cache entry", path.display())),
        };
        let stored: Stored = serde_json::from_str(&text)
            .with_context(|| format!("{}: garbled cache entry; delete it or run with --no-cache", path.display()))?;

        // Check that the entry belongs to this deck and holds what it declares
        if stored.key != Cache::key(deck) {
            bail!("{}: the cache entry holds key {}, not its own", path.display(), stored.key);
        }
        let mut names: Vec<&String> = stored.measures.keys().collect();
        let mut declared: Vec<&String> = deck.measures.iter().collect();
        names.sort();
        declared.sort();
        if names != declared {
            bail!(
                "{}: the cache entry holds measures {:?}, the deck declares {:?}",
                path.display(),
                names,
                declared
            );
        }
        Ok(Some(stored.measures))
    }

    /// Store the measures of a cleanly parsed run.
    ///
    /// The entry is written under a temporary name and renamed, so a killed
    /// write leaves only a file that `get` never reads.
    pub fn put(&self, deck: &Deck, measures: &BTreeMap<String, f64>) -> Result<()> {
        let key = Cache::key(deck);
        let stored = Stored { key: key.clone(), label: deck.label.clone(), measures: measures.clone() };
        let text = serde_json::to_string(&stored)?;
        let n = self.written.fetch_add(1, Ordering::Relaxed);
        let temporary = self.dir.join(format!("{key}.tmp.{}.{n}", std::process::id()));
        std::fs::write(&temporary, text).with_context(|| format!("{}: cannot write", temporary.display()))?;
        let path = self.path(deck);
        std::fs::rename(&temporary, &path).with_context(|| format!("{}: cannot write", path.display()))?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn deck(text: &str) -> Deck {
        Deck::new("test deck", text, vec!["end_0".into(), "qdel".into()])
    }

    fn measures() -> BTreeMap<String, f64> {
        BTreeMap::from([("end_0".to_string(), 0.6999871), ("qdel".to_string(), 1.2345678901234567e-3)])
    }

    #[test]
    fn stored_values_come_back_exactly() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::open(dir.path()).unwrap();
        let d = deck("* a\n.end\n");
        assert_eq!(cache.get(&d).unwrap(), None);
        cache.put(&d, &measures()).unwrap();
        assert_eq!(cache.get(&d).unwrap(), Some(measures()));
    }

    #[test]
    fn leftover_temporary_file_is_never_read() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::open(dir.path()).unwrap();
        let d = deck("* a\n.end\n");

        // Leave a whole, valid entry under a temporary name, as a write killed before its rename does
        cache.put(&d, &measures()).unwrap();
        let path = cache.path(&d);
        let temporary = dir.path().join(format!("{}.tmp.1.0", Cache::key(&d)));
        std::fs::rename(&path, &temporary).unwrap();
        assert_eq!(cache.get(&d).unwrap(), None);
    }

    #[test]
    fn garbled_and_truncated_entries_fail_naming_the_file() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::open(dir.path()).unwrap();
        let d = deck("* a\n.end\n");
        cache.put(&d, &measures()).unwrap();
        let path = cache.path(&d);
        let whole = std::fs::read_to_string(&path).unwrap();
        for broken in [&whole[..whole.len() / 2], "not json", ""] {
            std::fs::write(&path, broken).unwrap();
            let message = format!("{:#}", cache.get(&d).unwrap_err());
            assert!(message.contains(&path.display().to_string()), "{message}");
        }
    }

    #[test]
    fn entry_with_other_measures_fails() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::open(dir.path()).unwrap();
        let d = deck("* a\n.end\n");
        let mut fewer = measures();
        fewer.remove("qdel");
        cache.put(&d, &fewer).unwrap();
        assert!(cache.get(&d).is_err());
    }

    #[test]
    fn entry_moved_to_another_key_fails() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::open(dir.path()).unwrap();
        let (a, b) = (deck("* a\n.end\n"), deck("* b\n.end\n"));
        cache.put(&a, &measures()).unwrap();
        std::fs::copy(cache.path(&a), cache.path(&b)).unwrap();
        assert!(cache.get(&b).is_err());
    }
}
