//! moat-watch command line

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use moat_watch::config::{read_cells, read_options, read_pulse, Options, Pulse};
use moat_watch::deck::{file_sha, sha256_hex, Provenance};
use moat_watch::kit::{kit_corners, read_liberty_header, read_pin_roles, read_spice_header};
use moat_watch::netlist::{read_subckt, subckt_names};
use moat_watch::playback::play_file;
use moat_watch::pool::{ngspice_version, pool_size, Pool};
use moat_watch::report;
use moat_watch::run::{run_all, Cell, Corner, CornerRun};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "moat-watch", version, about = "Critical charge of ASAP7 storage cells, measured with ngspice")]
struct Args {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise every cell at the three kit corners and write build/qcrit/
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
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "config")]
        config: PathBuf,
        /// Output folder (default: $SIGNOFF_DIR/qcrit, else build/check/CORNER)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Run one playback deck at a scaled charge
    Playback {
        deck: PathBuf,
        #[arg(long, default_value_t = 1.0)]
        scale: f64,
    },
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

fn env_path(name: &str) -> Result<PathBuf> {
    std::env::var_os(name).map(PathBuf::from).with_context(|| format!("{name} is not set"))
}

fn osdi_path() -> Result<PathBuf> {
    let path = env_path("PDK_ROOT")?.join("asap7/models/osdi/bsimcmg.osdi");
    anyhow::ensure!(path.is_file(), "{}: the OSDI model is missing", path.display());
    Ok(path)
}

/// Inputs that every command reads first.
struct Common {
    options: Options,
    pulse: Pulse,
    pdk: PathBuf,
    flow: PathBuf,
    osdi: PathBuf,
    osdi_sha: String,
    ngspice: String,
}

impl Common {
    fn read(config: &Path, options: Option<&Path>) -> Result<Common> {
        let options_file = options.map_or(config.join("options.toml"), Path::to_path_buf);
        let osdi = osdi_path()?;
        Ok(Common {
            options: read_options(&options_file)?,
            pulse: read_pulse(&config.join("pulse.toml"))?,
            pdk: env_path("PDK_ROOT")?,
            flow: env_path("FLOW_HOME")?,
            osdi_sha: file_sha(&osdi)?,
            osdi,
            ngspice: ngspice_version()?,
        })
    }
}

/// Inputs read and checked before any simulation.
struct Setup {
    options: Options,
    pulse: Pulse,
    osdi: PathBuf,
    corners: Vec<Corner>,
    cells: Vec<Cell>,
    provenance: Vec<BTreeMap<String, Provenance>>,
}

fn cells_and_provenance(
    netlist: &Path,
    names: &[String],
    liberty: &Path,
    corners: &[Corner],
    common: &Common,
) -> Result<(Vec<Cell>, Vec<BTreeMap<String, Provenance>>)> {
    let mut cells = Vec::new();
    for name in names {
        let subckt = read_subckt(netlist, name)?;
        let roles = read_pin_roles(liberty, name)?;
        cells.push(Cell::new(subckt, roles)?);
    }
    let mut provenance = Vec::new();
    for corner in corners {
        let card_sha = file_sha(&corner.card)?;
        let map = cells
            .iter()
            .map(|c| {
                (
                    c.subckt.name.clone(),
                    Provenance {
                        card_sha: card_sha.clone(),
                        netlist_sha: sha256_hex(c.subckt.canonical_text().as_bytes()),
                        osdi_sha: common.osdi_sha.clone(),
                        ngspice: common.ngspice.clone(),
                    },
                )
            })
            .collect();
        provenance.push(map);
    }
    Ok((cells, provenance))
}

impl Setup {
    fn for_run(config: &Path, options: Option<&Path>) -> Result<Setup> {
        let common = Common::read(config, options)?;
        let names = read_cells(&config.join("cells.toml"))?;
        let (pdk, flow) = (&common.pdk, &common.flow);

        let kits = kit_corners(pdk, flow);
        let mut corners = Vec::new();
        for kit in &kits {
            let header = read_liberty_header(&kit.liberty)?;
            anyhow::ensure!(kit.card.is_file(), "{}: the model card is missing", kit.card.display());
            corners.push(Corner {
                name: kit.name.clone(),
                card: kit.card.clone(),
                vdd: header.vdd,
                temp: header.temperature,
                unit: header.charge_unit()?,
            });
        }
        let netlist = pdk.join("asap7/netlist/asap7sc7p5t_28_R.cdl");
        let (cells, provenance) = cells_and_provenance(&netlist, &names, &kits[0].liberty, &corners, &common)?;
        Ok(Setup { options: common.options, pulse: common.pulse, osdi: common.osdi, corners, cells, provenance })
    }

    fn for_check(header: &Path, netlist: &Path, corner: &str, config: &Path) -> Result<Setup> {
        let common = Common::read(config, None)?;
        let spice = read_spice_header(header)?;
        let kit = kit_corners(&common.pdk, &common.flow)
            .into_iter()
            .find(|k| k.name == corner)
            .with_context(|| format!("corner {corner} is not a kit corner (tt, ff, ss)"))?;
        let liberty = read_liberty_header(&kit.liberty)?;
        let corners = vec![Corner {
            name: corner.to_string(),
            card: spice.card.clone(),
            vdd: spice.vdd,
            temp: spice.temperature,
            unit: liberty.charge_unit()?,
        }];
        let names = subckt_names(netlist)?;
        if names.is_empty() {
            bail!("{}: no subcircuit", netlist.display());
        }
        let (cells, provenance) = cells_and_provenance(netlist, &names, &kit.liberty, &corners, &common)?;
        Ok(Setup { options: common.options, pulse: common.pulse, osdi: common.osdi, corners, cells, provenance })
    }

    /// Simulate every entry, write the outputs and print the figures.
    fn execute(&self, run_dir: &Path, out: &Path, jobs: Option<usize>) -> Result<report::Figures> {
        let unit = &report::table_unit(&self.corners)?;
        let workers = pool_size(jobs)?;
        let mut entries = 0;
        for cell in &self.cells {
            entries += cell.entries(&self.pulse)?.len() * self.corners.len();
        }
        if run_dir.exists() {
            std::fs::remove_dir_all(run_dir).with_context(|| format!("{}: cannot clear", run_dir.display()))?;
        }
        let pool = Pool::new(run_dir, workers, &self.osdi, entries as u64)?;
        eprintln!(
            "moat-watch: {} cells, {} corners, {entries} entries on {workers} workers",
            self.cells.len(),
            self.corners.len()
        );

        // Write into a fresh folder and move it in place at the end
        let staging = out.with_extension("partial");
        if staging.exists() {
            std::fs::remove_dir_all(&staging)?;
        }
        let contexts: Vec<CornerRun> = self
            .corners
            .iter()
            .zip(&self.provenance)
            .map(|(corner, provenance)| CornerRun {
                corner,
                options: &self.options,
                pulse: &self.pulse,
                osdi: &self.osdi,
                provenance: provenance.clone(),
                pool: &pool,
                deck_dir: staging.join("decks").join(&corner.name),
            })
            .collect();
        let results = run_all(&contexts, &self.cells)?;

        let provenance: BTreeMap<String, Provenance> =
            self.provenance.iter().flat_map(|m| m.clone()).collect();
        let (rows, misses) = report::sort_results(&results, &self.corners, &provenance, &self.options, &self.pulse);
        let least = report::write(&staging, unit, &rows, &misses)?;
        if out.exists() {
            std::fs::remove_dir_all(out).with_context(|| format!("{}: cannot replace", out.display()))?;
        }
        std::fs::rename(&staging, out).with_context(|| format!("{}: cannot write", out.display()))?;

        let names: Vec<String> = self.cells.iter().map(|c| c.subckt.name.clone()).collect();
        let figures = report::figures(&results, &rows, &least, &names);
        for miss in &misses {
            eprintln!(
                "miss {} {} {} held {} clock {} {}: {} {}",
                miss.cell, miss.latch, miss.node, miss.held, miss.clock, miss.corner, miss.kind, miss.measured
            );
        }
        eprintln!("moat-watch: {}; results in {}", pool.summary(), out.display());
        for line in figures.lines() {
            println!("{line}");
        }
        Ok(figures)
    }
}

impl Command {
    fn execute(self) -> Result<ExitCode> {
        match self {
            Command::Run { jobs, config, options, out } => {
                let setup = Setup::for_run(&config, options.as_deref())?;
                let name = out.file_name().context("--out must name a folder")?;
                let runs = out.parent().unwrap_or(Path::new(".")).join("runs").join(name);
                let figures = setup.execute(&runs, &out, jobs)?;
                Ok(if figures.clean() { ExitCode::SUCCESS } else { ExitCode::FAILURE })
            }
            Command::Check { header, netlist, corner, jobs, config, out } => {
                let corner = match corner {
                    Some(c) => c,
                    None => std::env::var("SIGNOFF_CORNER").context("give --corner or set SIGNOFF_CORNER")?,
                };
                let setup = Setup::for_check(&header, &netlist, &corner, &config)?;
                let base = match std::env::var_os("SIGNOFF_DIR") {
                    Some(dir) => PathBuf::from(dir),
                    None => PathBuf::from("build/check").join(&corner),
                };
                let out = out.unwrap_or(base.join("qcrit"));
                let figures = setup.execute(&base.join("runs"), &out, jobs)?;
                // Unconverged searches and misses are judged by their figures
                Ok(if figures.failed == 0 { ExitCode::SUCCESS } else { ExitCode::FAILURE })
            }
            Command::Playback { deck, scale } => {
                let pool = Pool::new(Path::new("build/runs/playback"), 1, &osdi_path()?, 1)?;
                let (outcome, values) = play_file(&pool, &deck, scale)?;
                for (name, value) in &values {
                    eprintln!("{name} = {value:e}");
                }
                println!("outcome = {}", format!("{outcome:?}").to_lowercase());
                Ok(ExitCode::SUCCESS)
            }
        }
    }
}
