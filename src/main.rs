//! moat-watch command line

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use moat_watch::baseline::{self, Baseline, Coverage};
use moat_watch::engine::{self, Engine};
use moat_watch::kit_check;
use moat_watch::playback::play_file;
use moat_watch::pool::Pool;
use moat_watch::setup::{self, diff_tables, kit_cards, osdi_path, write_unbaselined, Setup};
use moat_watch::spread;
use moat_watch::variation::{read_variation, Variation};
use moat_watch::view::View;
use moat_watch::window;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "moat-watch", version, about = "Critical charge of ASAP7 storage cells, measured with ngspice")]
struct Args {
    #[command(subcommand)]
    command: Command,
}

#[derive(clap::Args)]
struct CacheArgs {
    /// Folder of the result cache
    #[arg(long, default_value = "build/cache")]
    cache: PathBuf,
    /// Simulate every reference and search run, and neither read nor write the cache
    #[arg(long)]
    no_cache: bool,
}

impl CacheArgs {
    fn folder(&self) -> Option<&Path> {
        (!self.no_cache).then_some(self.cache.as_path())
    }
}

/// Engine of the reference and search runs.
#[derive(clap::Args)]
struct EngineArgs {
    /// batch runs `ngspice -b` per deck; shared runs libngspice and forks each search run at the strike
    #[arg(long, default_value = engine::DEFAULT, value_parser = ["batch", "shared"])]
    engine: String,
    /// libngspice.so of the shared engine (default: the one the system loader finds)
    #[arg(long)]
    ngspice_library: Option<PathBuf>,
}

impl EngineArgs {
    fn engine(&self) -> Result<Engine> {
        let program = std::env::current_exe().context("cannot find the moat-watch program for its workers")?;
        Engine::from_args(&self.engine, self.ngspice_library.clone(), program)
    }
}

/// Cells, flavours, corners and ages to run.
#[derive(clap::Args)]
struct Selection {
    /// Cells to run, by short name (default: every configured cell)
    #[arg(long, value_delimiter = ',')]
    cells: Vec<String>,
    /// Flavours to run, of R, L and SL (default: every configured flavour)
    #[arg(long, value_delimiter = ',')]
    flavours: Vec<String>,
    /// Views to run, of plain and extracted (default: the views of cells.toml)
    #[arg(long, value_delimiter = ',')]
    views: Vec<String>,
    /// Corners to run (default: every corner of the corner list)
    #[arg(long, value_delimiter = ',')]
    corners: Vec<String>,
    /// Ages to run, fresh or those of ageing.toml (default: fresh and every age)
    #[arg(long, value_delimiter = ',')]
    ages: Vec<String>,
}

impl Selection {
    fn setup(&self) -> setup::Selection {
        setup::Selection {
            cells: self.cells.clone(),
            flavours: self.flavours.clone(),
            views: self.views.clone(),
            corners: self.corners.clone(),
            ages: self.ages.clone(),
        }
    }
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the configured cells at the kit corners and write build/qcrit/
    Run {
        /// Parallel ngspice runs
        #[arg(long)]
        jobs: Option<usize>,
        /// Folder with cells.toml, options.toml and pulse.toml
        #[arg(long, default_value = "config")]
        config: PathBuf,
        /// Option set to use in place of CONFIG/options.toml
        #[arg(long)]
        options: Option<PathBuf>,
        #[arg(long, default_value = "build/qcrit")]
        out: PathBuf,
        #[command(flatten)]
        select: Selection,
        /// Print the entries and workers of the run, and simulate nothing
        #[arg(long)]
        dry_run: bool,
        /// Folder of the committed baseline (qcrit.csv and least.csv)
        #[arg(long, default_value = "baseline")]
        baseline: PathBuf,
        /// Start every search cold, aged ones too, and diff nothing
        #[arg(long)]
        no_baseline: bool,
        #[command(flatten)]
        cache: CacheArgs,
        #[command(flatten)]
        engine: EngineArgs,
    },
    /// Search every entry once per Monte Carlo sample of threshold variation and write spread.csv
    Spread {
        /// Samples per entry (default: samples of CONFIG/variation.toml)
        #[arg(long)]
        samples: Option<u32>,
        /// Seed of the draw (default: seed of CONFIG/variation.toml)
        #[arg(long)]
        seed: Option<u64>,
        #[command(flatten)]
        select: Selection,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "config")]
        config: PathBuf,
        /// Output folder; spread.csv and plots/ go beside the run's table
        #[arg(long, default_value = "build/qcrit")]
        out: PathBuf,
        /// Folder of the nominal table, whose Qcrit starts each search
        #[arg(long, default_value = "build/qcrit")]
        nominal: PathBuf,
        /// Folder of the committed baseline, whose spread.csv the spread is diffed against
        #[arg(long, default_value = "baseline")]
        baseline: PathBuf,
        #[command(flatten)]
        cache: CacheArgs,
        #[command(flatten)]
        engine: EngineArgs,
    },
    /// Search every entry again at strike times around its closing clock edge and write window.csv
    Window {
        #[command(flatten)]
        select: Selection,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "config")]
        config: PathBuf,
        /// Output folder of the study
        #[arg(long, default_value = "build/window")]
        out: PathBuf,
        /// Folder of the held-state table, whose pair starts each entry's window and closes it
        #[arg(long, default_value = "build/qcrit")]
        nominal: PathBuf,
        /// Folder of the committed baseline, whose window.csv the study is diffed against
        #[arg(long, default_value = "baseline")]
        baseline: PathBuf,
        #[command(flatten)]
        cache: CacheArgs,
        #[command(flatten)]
        engine: EngineArgs,
    },
    /// Sign-off bench: one corner from a signoff header, every cell of the netlist
    Check {
        #[arg(long)]
        header: PathBuf,
        #[arg(long)]
        netlist: PathBuf,
        /// Kit corner whose Liberty gives units and pin roles (default: $SIGNOFF_CORNER)
        #[arg(long)]
        corner: Option<String>,
        /// Flavours of the netlist's cells to check, of R, L and SL (default: every flavour it holds)
        #[arg(long, value_delimiter = ',')]
        flavours: Vec<String>,
        /// Views to check, of plain and extracted; the extracted view reads the kit's layout netlist
        #[arg(long, value_delimiter = ',', default_value = "plain")]
        views: Vec<String>,
        /// Ages to check, fresh or those of ageing.toml (default: fresh and every age)
        #[arg(long, value_delimiter = ',')]
        ages: Vec<String>,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "config")]
        config: PathBuf,
        /// Output folder (default: $SIGNOFF_DIR/qcrit, else build/check/CORNER)
        #[arg(long)]
        out: Option<PathBuf>,
        /// Folder of the committed baseline (qcrit.csv and least.csv)
        #[arg(long, default_value = "baseline")]
        baseline: PathBuf,
        /// Run the spread of config/variation.toml in place of the Qcrit table
        #[arg(long, conflicts_with = "window")]
        spread: bool,
        /// Run the strike-time window study in place of the Qcrit table
        #[arg(long)]
        window: bool,
        /// Folder of the nominal table for --spread and --window
        #[arg(long, default_value = "build/qcrit")]
        nominal: PathBuf,
        #[command(flatten)]
        cache: CacheArgs,
        #[command(flatten)]
        engine: EngineArgs,
    },
    /// Simulate the clock-to-output arcs of the cells and compare each delay with the kit's NLDM table
    Kit {
        /// Cells to check, by short name (default: the six of the first release)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavours: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = "plain,extracted")]
        views: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = "tt,ff,ss")]
        corners: Vec<String>,
        #[arg(long)]
        jobs: Option<usize>,
        /// Output folder (default: build/kit, or $SIGNOFF_DIR/kit with --signoff)
        #[arg(long)]
        out: Option<PathBuf>,
        #[command(flatten)]
        cache: CacheArgs,
        #[arg(long, default_value = "config")]
        config: PathBuf,
        /// Sign-off bench: the extracted view at $SIGNOFF_CORNER, and the plain view too at tt
        #[arg(long, conflicts_with_all = ["views", "corners"])]
        signoff: bool,
        /// Sign-off header that gives the corner's card, supply and temperature (default: $SIGNOFF_HEADER)
        #[arg(long, requires = "signoff")]
        header: Option<PathBuf>,
        /// Sign-off netlist whose plain cells the check simulates and matches the extraction with (default: $SIGNOFF_NETLIST)
        #[arg(long, requires = "signoff")]
        netlist: Option<PathBuf>,
    },
    /// Diff two tables and name the cause of every moved row
    Diff {
        /// New table (table.csv or qcrit.csv) or its folder; least.csv sits beside it
        new: PathBuf,
        /// Old table or its folder
        old: PathBuf,
        /// Compare corner NEW of the new table with corner OLD of the old one
        #[arg(long, value_name = "NEW=OLD")]
        pair: Vec<String>,
        #[arg(long, default_value = "build/qcrit/diff.txt")]
        out: PathBuf,
        /// Folder with pulse.toml, whose stimulus settings the reruns use
        #[arg(long, default_value = "config")]
        config: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
        #[command(flatten)]
        cache: CacheArgs,
        #[command(flatten)]
        engine: EngineArgs,
    },
    /// Copy the last run's table, least values, spread or window study into the baseline
    Baseline {
        /// Output folder of the run and the spread, or of the window study
        #[arg(long, default_value = "build/qcrit")]
        from: PathBuf,
        /// Baseline folder
        #[arg(long, default_value = "baseline")]
        to: PathBuf,
    },
    /// Run one playback deck at a scaled charge
    Playback {
        deck: PathBuf,
        #[arg(long, default_value_t = 1.0)]
        scale: f64,
    },
    /// One libngspice worker of the shared engine, started by the pool, never by hand
    Worker {
        #[arg(long)]
        ngspice_library: Option<PathBuf>,
    },
}

/// Read the baseline before any simulation, saying so when there is none.
fn read_baseline(dir: &Path, setup: &Setup) -> Result<Option<Baseline>> {
    let stored = Baseline::read(dir)?;
    match &stored {
        Some(b) => setup.check_unit(b)?,
        None => eprintln!("moat-watch: no baseline in {}; searches start cold and nothing is diffed", dir.display()),
    }
    Ok(stored)
}

/// Read variation.toml, with the samples and seed of the command line in place of its own.
fn read_study_variation(config: &Path, samples: Option<u32>, seed: Option<u64>) -> Result<Variation> {
    let mut variation = read_variation(&config.join("variation.toml"))?;
    if let Some(n) = samples {
        anyhow::ensure!(n > 0, "--samples must be at least 1");
        variation.samples = n;
    }
    if let Some(s) = seed {
        variation.seed = s;
    }
    Ok(variation)
}

/// Exit 3 when a study's row moved, else 1 when it left something unconverged, failed or missed.
fn study_exit(moved: Option<usize>, clean: bool) -> ExitCode {
    if moved.is_some_and(|m| m > 0) {
        ExitCode::from(3)
    } else if clean {
        ExitCode::SUCCESS
    } else {
        ExitCode::FAILURE
    }
}

/// Run a window study, diff it against the baseline's window and print the figures.
///
/// Exit 3 when a row moved, 1 when an entry missed or failed.
fn window_and_diff(setup: &Setup, nominal: &Path, runs: &Path, out: &Path, baseline: &Path, jobs: Option<usize>, cache: Option<&Path>) -> Result<ExitCode> {
    let nominal = window::read_nominal(nominal)?;
    let study = window::Study { setup, nominal: &nominal };
    let mut done = study.execute(runs, out, jobs, cache)?;
    done.figures.moved = window::compare(&done, setup, baseline, out, &kit_cards()?)?;
    for line in done.figures.lines() {
        println!("{line}");
    }
    Ok(study_exit(done.figures.moved, done.figures.clean()))
}

/// Run a spread, diff it against the baseline's spread and print the figures.
///
/// Exit 3 when a row moved, 1 when a sample missed or failed.
#[allow(clippy::too_many_arguments)]
fn spread_and_diff(
    setup: &Setup,
    variation: &Variation,
    nominal: &Path,
    runs: &Path,
    out: &Path,
    baseline: &Path,
    jobs: Option<usize>,
    cache: Option<&Path>,
) -> Result<ExitCode> {
    let nominal = spread::read_nominal(nominal)?;
    let study = spread::Study { setup, variation, nominal: &nominal };
    let mut done = study.execute(runs, out, jobs, cache)?;
    done.figures.moved = spread::compare(&done, setup, baseline, out, &kit_cards()?)?;
    for line in done.figures.lines() {
        println!("{line}");
    }
    Ok(study_exit(done.figures.moved, done.figures.clean()))
}

fn main() -> ExitCode {
    match Args::parse().command.execute() {
        Ok(code) => code,
        Err(e) => {
            eprintln!("moat-watch: {e:#}");
            ExitCode::from(2)
        }
    }
}

impl Command {
    fn execute(self) -> Result<ExitCode> {
        match self {
            Command::Run { jobs, config, options, out, select, dry_run, baseline, no_baseline, cache, engine } => {
                let mut setup = Setup::for_run(&config, options.as_deref(), &select.setup())?;
                setup.engine = engine.engine()?;
                if dry_run {
                    setup.plan(jobs)?;
                    return Ok(ExitCode::SUCCESS);
                }
                let stored = if no_baseline {
                    eprintln!("moat-watch: searches start cold and nothing is diffed (--no-baseline)");
                    None
                } else {
                    read_baseline(&baseline, &setup)?
                };
                let name = out.file_name().context("--out must name a folder")?;
                let runs = out.parent().unwrap_or(Path::new(".")).join("runs").join(name);
                let warm = stored.as_ref().map(Baseline::warm_starts);
                let done = setup.execute(&runs, &out, jobs, cache.folder(), warm.as_ref())?;
                let moved = match &stored {
                    Some(b) => setup.compare(&done, b, &out, &runs, jobs, cache.folder())?,
                    None => {
                        write_unbaselined(&done, &out)?;
                        0
                    }
                };
                Ok(if moved > 0 {
                    ExitCode::from(3)
                } else if done.figures.clean() {
                    ExitCode::SUCCESS
                } else {
                    ExitCode::FAILURE
                })
            }
            Command::Spread { samples, seed, select, jobs, config, out, nominal, baseline, cache, engine } => {
                let mut setup = Setup::for_run(&config, None, &select.setup())?;
                setup.engine = engine.engine()?;
                let variation = read_study_variation(&config, samples, seed)?;
                let runs = out.parent().unwrap_or(Path::new(".")).join("runs").join("spread");
                spread_and_diff(&setup, &variation, &nominal, &runs, &out, &baseline, jobs, cache.folder())
            }
            Command::Window { select, jobs, config, out, nominal, baseline, cache, engine } => {
                let mut setup = Setup::for_run(&config, None, &select.setup())?;
                setup.engine = engine.engine()?;
                let name = out.file_name().context("--out must name a folder")?;
                let runs = out.parent().unwrap_or(Path::new(".")).join("runs").join(name);
                window_and_diff(&setup, &nominal, &runs, &out, &baseline, jobs, cache.folder())
            }
            Command::Check { header, netlist, corner, flavours, views, ages, jobs, config, out, baseline, spread, window, nominal, cache, engine } => {
                let corner = match corner {
                    Some(c) => c,
                    None => std::env::var("SIGNOFF_CORNER").context("give --corner or set SIGNOFF_CORNER")?,
                };
                let views = moat_watch::view::parse_list(&views)?;
                let mut setup = Setup::for_check(&header, &netlist, &corner, &flavours, &views, &ages, &config)?;
                setup.engine = engine.engine()?;
                let base = match std::env::var_os("SIGNOFF_DIR") {
                    Some(dir) => PathBuf::from(dir),
                    None => PathBuf::from("build/check").join(&corner),
                };
                if window {
                    let out = out.unwrap_or(base.join("window"));
                    return window_and_diff(&setup, &nominal, &base.join("runs"), &out, &baseline, jobs, cache.folder());
                }
                if spread {
                    let variation = read_study_variation(&config, None, None)?;
                    let out = out.unwrap_or(base.join("spread"));
                    return spread_and_diff(&setup, &variation, &nominal, &base.join("runs"), &out, &baseline, jobs, cache.folder());
                }
                let out = out.unwrap_or(base.join("qcrit"));
                let stored = read_baseline(&baseline, &setup)?;
                let warm = stored.as_ref().map(Baseline::warm_starts);
                let runs = base.join("runs");
                let done = setup.execute(&runs, &out, jobs, cache.folder(), warm.as_ref())?;
                match &stored {
                    Some(b) => setup.compare(&done, b, &out, &runs, jobs, cache.folder()).map(|_| ())?,
                    None => write_unbaselined(&done, &out)?,
                }
                // Record the extracted view against the baseline's plain view
                if setup.views.contains(&moat_watch::view::View::Extracted) {
                    let stored = stored.as_ref().context("the extracted view's ratio needs the baseline's plain least values")?;
                    for (cell, ratio) in moat_watch::report::view_ratios(&done.least, &stored.least)? {
                        println!("ratio_{cell} = {ratio:.4}");
                    }
                }
                // Unconverged searches, misses and moved entries are judged by their figures
                Ok(if done.figures.failed == 0 { ExitCode::SUCCESS } else { ExitCode::FAILURE })
            }
            Command::Kit { cells, flavours, views, corners, jobs, out, cache, config, signoff, header, netlist } => {
                let request = if signoff {
                    kit_check::Request::signoff(config, cells, flavours, header, netlist, out)?
                } else {
                    let views = views.iter().map(|v| View::parse(v)).collect::<Result<Vec<_>>>()?;
                    let out = out.unwrap_or(PathBuf::from("build/kit"));
                    kit_check::Request { config, cells, flavours, views, corners, header: None, netlist: None, out }
                };
                let outcome = kit_check::run(&request, jobs, cache.folder())?;
                if !outcome.failures.is_empty() {
                    for failure in &outcome.failures {
                        eprintln!("moat-watch kit: failed {failure}");
                    }
                    anyhow::bail!("{} of the arc edges failed", outcome.failures.len());
                }
                let corner = signoff.then(|| request.corners[0].as_str());
                for line in kit_check::figure_lines(&outcome.summary, corner)? {
                    println!("{line}");
                }
                Ok(ExitCode::SUCCESS)
            }
            Command::Diff { new, old, pair, out, config, jobs, cache, engine } => {
                let moved = diff_tables(&new, &old, &pair, &out, &config, jobs, cache.folder(), &engine.engine()?)?;
                Ok(if moved > 0 { ExitCode::from(3) } else { ExitCode::SUCCESS })
            }
            Command::Baseline { from, to } => {
                let (table, spread) = (Coverage::path(&from).is_file(), from.join(spread::SPREAD_COVERAGE).is_file());
                let window = from.join(window::WINDOW_COVERAGE).is_file();
                if !table && !spread && !window {
                    anyhow::bail!("{} holds no run (run.toml), spread (spread.toml) or window study (window.toml)", from.display());
                }
                // Say what each part wrote before the next can refuse
                let say = |lines: Vec<String>| lines.iter().for_each(|line| eprintln!("baseline: {line}"));
                if table {
                    say(baseline::update(&from, &to)?);
                }
                if spread {
                    say(spread::update_baseline(&from, &to)?);
                }
                if window {
                    say(window::update_baseline(&from, &to)?);
                }
                Ok(ExitCode::SUCCESS)
            }
            Command::Playback { deck, scale } => {
                // Play back with ngspice -b, as every playback runs whatever the engine; no worker is started
                let pool = Pool::with_engine(Path::new("build/runs/playback"), 1, &osdi_path()?, 1, None, &Engine::Batch)?;
                let (outcome, values) = play_file(&pool, &deck, scale)?;
                for (name, value) in &values {
                    eprintln!("{name} = {value:e}");
                }
                println!("outcome = {}", format!("{outcome:?}").to_lowercase());
                Ok(ExitCode::SUCCESS)
            }
            Command::Worker { ngspice_library } => {
                moat_watch::worker::main(ngspice_library.as_deref())?;
                Ok(ExitCode::SUCCESS)
            }
        }
    }
}
