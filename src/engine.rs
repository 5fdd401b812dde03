//! Simulation engines
//!
//! `batch` runs `ngspice -b` once per deck. `shared` keeps one `moat-watch worker`
//! per pool worker, which runs an entry's history to the strike once in
//! `libngspice.so` and forks it for every charge.

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

/// Engine of the command line when none is given
pub const DEFAULT: &str = "shared";

/// Name the system loader is asked for when no library is given
pub const SYSTEM_LIBRARY: &str = "libngspice.so";

/// Time between the pause and the strike, ps; more than the 1 ps largest step, so the pause lands before the strike
pub const PAUSE_BEFORE_PS: f64 = 2.0;

/// Strike charge that a base deck is parsed with, in the corner's charge unit; every fork alters it
pub const BASE_CHARGE: f64 = 1.0;

#[derive(Clone, Debug, PartialEq)]
pub enum Engine {
    Batch,
    Shared(Shared),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shared {
    /// `--ngspice-library`, else the system loader finds `libngspice.so`
    pub library: Option<PathBuf>,
    /// The moat-watch program, started as `moat-watch worker`
    pub program: PathBuf,
}

/// File name of the program that serves `moat-watch worker`
const PROGRAM: &str = "moat-watch";

impl Default for Engine {
    /// The engine of the command line when none is given, with the system's libngspice.
    fn default() -> Engine {
        let program = std::env::current_exe().map(|this| worker_program(&this)).unwrap_or_else(|_| PROGRAM.into());
        Engine::Shared(Shared { library: None, program })
    }
}

/// Find the program that serves the workers: the running program when it is moat-watch, else the
/// moat-watch beside it or one folder up.
///
/// Cargo builds its test programs in `deps/`, one folder below the moat-watch it builds with them.
/// Where neither exists, the sibling path is kept, and starting the first worker fails naming it.
pub fn worker_program(this: &Path) -> PathBuf {
    if this.file_name().is_some_and(|n| n == PROGRAM) {
        return this.to_path_buf();
    }
    let folder = this.parent().unwrap_or(Path::new("."));
    let beside = folder.join(PROGRAM);
    let above = folder.parent().map(|p| p.join(PROGRAM));
    [Some(beside.clone()), above].into_iter().flatten().find(|p| p.is_file()).unwrap_or(beside)
}

impl Engine {
    /// Read `--engine` and `--ngspice-library`.
    pub fn from_args(name: &str, library: Option<PathBuf>, program: PathBuf) -> Result<Engine> {
        match name {
            "batch" if library.is_some() => bail!("--ngspice-library needs --engine shared"),
            "batch" => Ok(Engine::Batch),
            "shared" => Ok(Engine::Shared(Shared { library, program })),
            other => bail!("--engine {other}: give batch or shared"),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Engine::Batch => "batch",
            Engine::Shared(_) => "shared",
        }
    }
}

impl Shared {
    /// The library as the worker asks for it, and how it was chosen.
    pub fn tried(&self) -> String {
        match &self.library {
            Some(path) => format!("{} (--ngspice-library)", path.display()),
            None => format!("{SYSTEM_LIBRARY} through the system loader"),
        }
    }
}

/// One charge of an entry, run as a fork of the entry's paused base deck.
#[derive(Clone, Debug, PartialEq)]
pub struct Fork {
    /// The entry's search deck at the base charge in the sink polarity
    pub base: String,
    pub pause_ps: f64,
    pub strike_ps: f64,
    /// Sets the strike amplitude of this charge; negative for the source polarity
    pub alter: String,
    /// The source polarity runs as a negative sink, so its delivered charge comes out negative
    pub negate_charge: bool,
}

/// A request to a worker: one charge of one base deck.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Request {
    /// Deck label, for messages
    pub label: String,
    /// SHA-256 of the base deck; the worker keeps the paused run while the key repeats
    pub key: String,
    pub deck: String,
    pub pause_ps: f64,
    pub strike_ps: f64,
    /// Commands the fork runs before it resumes
    pub commands: Vec<String>,
    /// `meas` commands the fork runs after the window end
    pub measures: Vec<String>,
}

/// A worker's answer: ready after start, the fork's log, or a failed deck.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(tag = "answer", rename_all = "lowercase")]
pub enum Answer {
    Ready { library: String, version: String },
    Done { log: String },
    Failed { error: String, log: String },
}

/// A worker that died or answered out of turn.
#[derive(Debug)]
pub struct Death(pub String);

/// One running worker and its pipes.
pub struct Worker {
    child: Child,
    stdin: ChildStdin,
    stdout: BufReader<ChildStdout>,
    log: PathBuf,
}

impl Worker {
    /// Start a worker in `dir` and wait for it to load the library.
    ///
    /// The folder's .spiceinit loads the model, as for the batch engine. The library must be
    /// the version of `ngspice` on PATH, `ngspice`, which every deck and table records.
    pub fn start(shared: &Shared, dir: &Path, ngspice: &str) -> Result<Worker> {
        let log = dir.join("worker.log");
        let stderr = std::fs::OpenOptions::new()
            .create(true)
            .append(true)
            .open(&log)
            .with_context(|| format!("{}: cannot open", log.display()))?;
        let mut command = Command::new(&shared.program);
        command.arg("worker");
        if let Some(library) = &shared.library {
            command.arg("--ngspice-library").arg(library);
        }
        let mut child = command
            .current_dir(dir)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(stderr)
            .spawn()
            .with_context(|| format!("cannot start {} worker", shared.program.display()))?;
        let (Some(stdin), Some(stdout)) = (child.stdin.take(), child.stdout.take()) else {
            bail!("the worker's pipes are missing");
        };
        let mut worker = Worker { child, stdin, stdout: BufReader::new(stdout), log };
        match worker.read() {
            Ok(Answer::Ready { version, .. }) if version == ngspice => Ok(worker),
            Ok(Answer::Ready { version, .. }) => bail!(
                "the shared engine loaded {version} from {}, but ngspice on PATH, which the decks and tables record, is {ngspice}",
                shared.tried()
            ),
            Ok(Answer::Failed { error, .. }) => bail!("the shared engine cannot load libngspice, tried {}: {error}", shared.tried()),
            Ok(other) => bail!("the worker answered {other:?} when it started"),
            Err(Death(why)) => bail!("the worker died as it started ({why}); see {}", worker.log.display()),
        }
    }

    pub fn pid(&self) -> u32 {
        self.child.id()
    }

    /// Send one request and wait for its answer.
    pub fn ask(&mut self, request: &Request) -> Result<Answer, Death> {
        let line = serde_json::to_string(request).map_err(|e| Death(format!("cannot write the request: {e}")))?;
        writeln!(self.stdin, "{line}")
            .and_then(|_| self.stdin.flush())
            .map_err(|e| Death(format!("cannot send the request: {e}")))?;
        self.read()
    }

    fn read(&mut self) -> Result<Answer, Death> {
        let mut line = String::new();
        match self.stdout.read_line(&mut line) {
            Ok(0) => {
                let status = self.child.wait().map(|s| s.to_string()).unwrap_or_else(|e| e.to_string());
                Err(Death(format!("the worker exited: {status}")))
            }
            Ok(_) => serde_json::from_str(&line).map_err(|e| Death(format!("garbled answer ({e}): {}", line.trim_end()))),
            Err(e) => Err(Death(format!("cannot read the answer: {e}"))),
        }
    }

    /// The worker's own log, where it says why it died.
    pub fn log(&self) -> &Path {
        &self.log
    }
}

impl Drop for Worker {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn engine_names_and_library_flag() {
        let program = PathBuf::from("moat-watch");
        assert_eq!(Engine::from_args("batch", None, program.clone()).unwrap(), Engine::Batch);
        let shared = Engine::from_args("shared", Some("/x/libngspice.so".into()), program.clone()).unwrap();
        assert_eq!(shared.name(), "shared");
        assert!(Engine::from_args("batch", Some("/x/libngspice.so".into()), program.clone()).is_err());
        let message = Engine::from_args("nokit", None, program).unwrap_err().to_string();
        assert!(message.contains("--engine nokit"), "{message}");
    }

    #[test]
    fn the_default_engine_is_the_command_line_default() {
        assert_eq!(Engine::default().name(), DEFAULT);
        assert!(matches!(Engine::default(), Engine::Shared(Shared { library: None, .. })));
    }

    #[test]
    fn worker_program_is_this_one_or_found_beside_or_above() {
        let dir = tempfile::tempdir().unwrap();
        let release = dir.path().join("release");
        let deps = release.join("deps");
        std::fs::create_dir_all(&deps).unwrap();

        // Missing everywhere: the sibling path, which fails when the first worker starts
        let test = deps.join("second_method-0123");
        assert_eq!(worker_program(&test), deps.join("moat-watch"));

        // One folder up, as cargo lays out test programs
        std::fs::write(release.join("moat-watch"), "").unwrap();
        assert_eq!(worker_program(&test), release.join("moat-watch"));

        // Beside it wins over one folder up
        std::fs::write(deps.join("moat-watch"), "").unwrap();
        assert_eq!(worker_program(&test), deps.join("moat-watch"));

        // The program itself, found or not
        assert_eq!(worker_program(&dir.path().join("bin/moat-watch")), dir.path().join("bin/moat-watch"));
    }

    #[test]
    fn answers_round_trip_as_one_line() {
        let answer = Answer::Done { log: "end_0 = 1\nqdel = 2\n".into() };
        let line = serde_json::to_string(&answer).unwrap();
        assert!(!line.contains('\n'));
        assert!(matches!(serde_json::from_str(&line).unwrap(), Answer::Done { log } if log == "end_0 = 1\nqdel = 2\n"));
    }
}
