//! Run setup

use crate::config::{read_cells, read_options, read_pulse, Options, Pulse};
use crate::deck::{file_sha, sha256_hex, Provenance};
use crate::kit::{kit_corners, read_liberty_header, read_pin_roles, read_spice_header};
use crate::netlist::{read_subckt, subckt_names};
use crate::pool::{ngspice_version, pool_size, Pool};
use crate::report;
use crate::run::{run_all, Cell, Corner, CornerRun, Entry};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

fn env_path(name: &str) -> Result<PathBuf> {
    std::env::var_os(name).map(PathBuf::from).with_context(|| format!("{name} is not set"))
}

pub fn osdi_path() -> Result<PathBuf> {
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

/// Short cell name, without the kit suffix.
pub fn short_name(cell: &str) -> &str {
    cell.split("_ASAP7").next().unwrap_or(cell)
}

/// Keep the configured names that a selection names, by full or short name, in configured order.
pub fn select<'a>(configured: &'a [String], wanted: &[String], what: &str) -> Result<Vec<&'a String>> {
    for name in wanted {
        if !configured.iter().any(|c| c == name || short_name(c) == name) {
            let known: Vec<&str> = configured.iter().map(|c| short_name(c)).collect();
            bail!("no {what} {name} in the configuration (it has {})", known.join(", "));
        }
    }
    Ok(configured
        .iter()
        .filter(|c| wanted.is_empty() || wanted.iter().any(|w| w == *c || w == short_name(c)))
        .collect())
}

/// Inputs read and checked before any simulation.
pub struct Setup {
    pub options: Options,
    pub pulse: Pulse,
    pub osdi: PathBuf,
    pub corners: Vec<Corner>,
    pub cells: Vec<Cell>,
    pub provenance: Vec<BTreeMap<String, Provenance>>,
}

fn cells_and_provenance(
    netlist: &Path,
    names: &[&String],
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
    /// Read the configuration and the kit corners, keeping the cells and corners selected.
    pub fn for_run(config: &Path, options: Option<&Path>, cells: &[String], corners: &[String]) -> Result<Setup> {
        let common = Common::read(config, options)?;
        let configured = read_cells(&config.join("cells.toml"))?;
        let names = select(&configured, cells, "cell")?;
        let (pdk, flow) = (&common.pdk, &common.flow);

        let kits = kit_corners(pdk, flow);
        let kit_names: Vec<String> = kits.iter().map(|k| k.name.clone()).collect();
        let chosen = select(&kit_names, corners, "corner")?;
        let mut selected = Vec::new();
        for kit in kits.iter().filter(|k| chosen.contains(&&k.name)) {
            let header = read_liberty_header(&kit.liberty)?;
            anyhow::ensure!(kit.card.is_file(), "{}: the model card is missing", kit.card.display());
            selected.push(Corner {
                name: kit.name.clone(),
                card: kit.card.clone(),
                vdd: header.vdd,
                temp: header.temperature,
                unit: header.charge_unit()?,
            });
        }
        let netlist = pdk.join("asap7/netlist/asap7sc7p5t_28_R.cdl");
        let (cells, provenance) = cells_and_provenance(&netlist, &names, &kits[0].liberty, &selected, &common)?;
        Ok(Setup { options: common.options, pulse: common.pulse, osdi: common.osdi, corners: selected, cells, provenance })
    }

    /// Read one corner from a signoff header and every cell of its netlist.
    pub fn for_check(header: &Path, netlist: &Path, corner: &str, config: &Path) -> Result<Setup> {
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
        let names: Vec<&String> = names.iter().collect();
        let (cells, provenance) = cells_and_provenance(netlist, &names, &kit.liberty, &corners, &common)?;
        Ok(Setup { options: common.options, pulse: common.pulse, osdi: common.osdi, corners, cells, provenance })
    }

    /// Build the entries of every cell, in cell order; they are the same at every corner.
    pub fn entries(&self) -> Result<Vec<Vec<Entry>>> {
        self.cells.iter().map(|cell| cell.entries(&self.pulse)).collect()
    }

    /// One context per corner, sharing the pool, with decks written below `deck_root`.
    pub fn contexts<'a>(&'a self, pool: &'a Pool, deck_root: &Path) -> Vec<CornerRun<'a>> {
        self.corners
            .iter()
            .zip(&self.provenance)
            .map(|(corner, provenance)| CornerRun {
                corner,
                options: &self.options,
                pulse: &self.pulse,
                osdi: &self.osdi,
                provenance: provenance.clone(),
                pool,
                deck_dir: deck_root.join(&corner.name),
            })
            .collect()
    }

    /// Print what a run would simulate, and simulate nothing.
    pub fn plan(&self, jobs: Option<usize>) -> Result<()> {
        let workers = pool_size(jobs)?;
        let entries = self.entries()?;
        let corners: Vec<&str> = self.corners.iter().map(|c| c.name.as_str()).collect();
        for (cell, list) in self.cells.iter().zip(&entries) {
            eprintln!("plan {}: {} entries at each of {}", short_name(&cell.subckt.name), list.len(), corners.join(", "));
        }
        println!("workers = {workers}");
        println!("entries = {}", entries.iter().map(Vec::len).sum::<usize>() * self.corners.len());
        Ok(())
    }

    /// Simulate every entry, write the outputs and print the figures.
    pub fn execute(&self, run_dir: &Path, out: &Path, jobs: Option<usize>, cache: Option<&Path>) -> Result<report::Figures> {
        let unit = &report::table_unit(&self.corners)?;
        let workers = pool_size(jobs)?;
        let lists = self.entries()?;
        let entries = lists.iter().map(Vec::len).sum::<usize>() * self.corners.len();
        if run_dir.exists() {
            std::fs::remove_dir_all(run_dir).with_context(|| format!("{}: cannot clear", run_dir.display()))?;
        }
        let pool = Pool::with_cache(run_dir, workers, &self.osdi, entries as u64, cache)?;
        let cache_text = cache.map_or("no cache".to_string(), |c| format!("cache {}", c.display()));
        eprintln!(
            "moat-watch: {} cells, {} corners, {entries} entries on {workers} workers, {cache_text}",
            self.cells.len(),
            self.corners.len()
        );

        // Write into a fresh folder and move it in place at the end
        let staging = out.with_extension("partial");
        if staging.exists() {
            std::fs::remove_dir_all(&staging)?;
        }
        let contexts = self.contexts(&pool, &staging.join("decks"));
        let results = match run_all(&contexts, &self.cells, &lists) {
            Ok(results) => results,
            Err(e) => {
                let _ = std::fs::remove_dir_all(&staging);
                eprintln!("moat-watch: {}", pool.summary());
                return Err(e);
            }
        };

        let provenance: BTreeMap<String, Provenance> = self.provenance.iter().flat_map(|m| m.clone()).collect();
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

#[cfg(test)]
mod tests {
    use super::*;

    fn names() -> Vec<String> {
        vec!["DFFHQNx1_ASAP7_75t_R".into(), "DHLx1_ASAP7_75t_R".into(), "DLLx2_ASAP7_75t_R".into()]
    }

    #[test]
    fn selection_by_short_or_full_name_keeps_the_configured_order() {
        let configured = names();
        let wanted = vec!["DLLx2".to_string(), "DFFHQNx1_ASAP7_75t_R".to_string()];
        let chosen = select(&configured, &wanted, "cell").unwrap();
        assert_eq!(chosen, [&configured[0], &configured[2]]);
        assert_eq!(select(&configured, &[], "cell").unwrap().len(), 3);
    }

    #[test]
    fn unknown_selection_fails_naming_it() {
        let message = select(&names(), &["DFFx9".to_string()], "cell").unwrap_err().to_string();
        assert!(message.contains("DFFx9") && message.contains("DHLx1"), "{message}");
    }
}
