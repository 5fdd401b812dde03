//! Source hash

use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

fn files_below(dir: &Path, out: &mut Vec<PathBuf>) {
    let mut entries: Vec<PathBuf> = std::fs::read_dir(dir)
        .unwrap_or_else(|e| panic!("{}: cannot list: {e}", dir.display()))
        .map(|entry| entry.expect("directory entry").path())
        .collect();
    entries.sort();
    for path in entries {
        if path.is_dir() {
            files_below(&path, out);
        } else {
            out.push(path);
        }
    }
}

// Hash the program's sources, templates and locked crate versions into MOAT_SOURCE_SHA
fn main() {
    let mut files = Vec::new();
    files_below(Path::new("src"), &mut files);
    files_below(Path::new("decks"), &mut files);
    files.push(PathBuf::from("Cargo.lock"));

    let mut hasher = Sha256::new();
    for file in &files {
        let bytes = std::fs::read(file).unwrap_or_else(|e| panic!("{}: cannot read: {e}", file.display()));
        let name = file.to_string_lossy().replace('\\', "/");
        hasher.update(format!("{name} {}\n", bytes.len()).as_bytes());
        hasher.update(&bytes);
    }
    let hex: String = hasher.finalize().iter().map(|b| format!("{b:02x}")).collect();
    println!("cargo:rustc-env=MOAT_SOURCE_SHA={hex}");
    for path in ["src", "decks", "Cargo.lock"] {
        println!("cargo:rerun-if-changed={path}");
    }
}
