//! Helpers of the test programs

use std::path::PathBuf;

/// The result cache that the test programs share in cargo's scratch folder, so that a deck that
/// several tests run is simulated once. A test that counts cached runs takes a cache of its own.
pub fn shared_cache() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("shared-cache")
}
