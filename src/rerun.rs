//! Reruns with one input restored

use crate::config::{Options, Pulse};
use crate::deck::{bench_sha, Provenance};
use crate::digest::file_sha;
use crate::diff::{Cause, Rerun, RerunJob, Rerunner};
use crate::engine::Engine;
use crate::kit::{read_pin_roles, ChargeUnit};
use crate::flavour::{flavour_name, Flavour};
use crate::layout::Layout;
use crate::netlist::Subckt;
use crate::view::View;
use crate::netlist::{read_subckt, short_name, subckt_names};
use crate::pool::{ngspice_version, Pool};
use crate::card::read_model;
use crate::cell::Cell;
use crate::corners::Corner;
use crate::entry_deck::CornerRun;
use crate::nbti::FRESH;
use crate::oracle::{reference_run, search_entry};
use crate::stress::{node_voltages, pmos_model, AgeShift, Aged};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Reruns moved entries on this program, which must be the bench that wrote the new table.
pub struct BenchRerunner {
    pub pulse: Pulse,
    /// Kit Liberty that gives pin roles, by flavour name
    pub libraries: BTreeMap<String, PathBuf>,
    pub run_dir: PathBuf,
    pub workers: usize,
    pub cache: Option<PathBuf>,
    pub unit: ChargeUnit,
    pub engine: Engine,
}

/// Inputs of one rerun, taken from the new row with one candidate restored.
#[derive(Clone, Debug, PartialEq)]
struct Inputs {
    card: PathBuf,
    osdi: PathBuf,
    options: Options,
    pulse: Pulse,
    vdd: f64,
    temp: f64,
    netlist: PathBuf,
}

/// Check that a recorded file still holds its recorded hash.
fn recorded_file(path: &str, sha: &str, what: &str) -> Result<PathBuf> {
    let path = PathBuf::from(path);
    if !path.is_file() {
        bail!("the recorded {what} {} is gone", path.display());
    }
    if file_sha(&path)? != sha {
        bail!("the recorded {what} {} no longer holds the recorded hash", path.display());
    }
    Ok(path)
}

/// Find the full subcircuit name of a short cell name and flavour in a netlist file.
fn full_name(netlist: &Path, cell: &str, flavour: &str) -> Result<String> {
    subckt_names(netlist)?
        .into_iter()
        .find(|n| short_name(n) == cell && flavour_name(n) == flavour)
        .with_context(|| format!("{}: no subcircuit for cell {cell} of flavour {flavour}", netlist.display()))
}

/// Read a row's cell from a recorded netlist in the row's view, without its pin roles yet.
///
/// An extracted row records the layout netlist, which is matched with the flavour's plain
/// netlist of the kit, as the run that wrote the row matched it.
fn read_view(netlist: &Path, cell: &str, flavour: &str, view: &str) -> Result<(String, Subckt, Option<Layout>)> {
    let name = full_name(netlist, cell, flavour)?;
    match View::parse(view)? {
        View::Plain => Ok((name.clone(), read_subckt(netlist, &name)?, None)),
        View::Extracted => {
            let pdk = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set, so the plain netlist of an extracted row can't be found")?;
            let plain = read_subckt(&Flavour::parse(flavour)?.netlist(Path::new(&pdk)), &name)?;
            let layout = Layout::read(netlist, &plain)?;
            Ok((name, plain, Some(layout)))
        }
    }
}

impl BenchRerunner {
    /// Take the new row's inputs and put one candidate back to its baseline value.
    fn inputs(&self, job: &RerunJob, ngspice: &str) -> Result<Inputs> {
        let (new, old) = (job.new, job.old);
        let current = self.pulse.clone();
        if bench_sha(&current, self.engine.name()) != new.bench_sha {
            bail!("this program is not the bench that wrote the new table (bench_sha differs)");
        }
        if ngspice != new.ngspice {
            bail!("ngspice here is {ngspice}, the new table was made with {}", new.ngspice);
        }
        let mut inputs = Inputs {
            card: PathBuf::from(&new.card),
            osdi: PathBuf::from(&new.osdi),
            options: Options::from_summary(&new.options)?,
            pulse: current.with_summary(&new.pulse)?,
            vdd: new.vdd,
            temp: new.temp,
            netlist: PathBuf::from(&new.netlist),
        };
        match job.cause {
            Cause::Model => {
                if new.card_sha != old.card_sha {
                    inputs.card = recorded_file(&old.card, &old.card_sha, "card")?;
                }
                if new.osdi_sha != old.osdi_sha {
                    inputs.osdi = recorded_file(&old.osdi, &old.osdi_sha, "OSDI model")?;
                }
            }
            Cause::Option => inputs.options = Options::from_summary(&old.options)?,
            Cause::Pulse => inputs.pulse = current.with_summary(&old.pulse)?,
            Cause::Corner => {
                inputs.vdd = old.vdd;
                inputs.temp = old.temp;
                if new.card_sha != old.card_sha {
                    inputs.card = recorded_file(&old.card, &old.card_sha, "card")?;
                }
            }
            Cause::Netlist => {
                let netlist = PathBuf::from(&old.netlist);
                let (_, subckt, layout) = read_view(&netlist, &old.cell, &old.flavour, &old.view)?;
                let sha = layout.map_or_else(|| subckt.sha256(), |l| l.sha);
                if sha != old.netlist_sha {
                    bail!("the recorded netlist {} no longer holds the recorded cell", netlist.display());
                }
                inputs.netlist = netlist;
            }
            // Put back the baseline's threshold shift, which is all an age changes in a deck
            Cause::Age => {}
            Cause::Bench => bail!("the bench is the program that runs, and one ngspice is installed"),
            Cause::Variation => bail!("a table of nominal entries has no threshold variation"),
        }
        Ok(inputs)
    }

    /// Search one entry with the given inputs, starting warm from the baseline value.
    fn search(&self, job: &RerunJob, inputs: &Inputs, pool: &Pool) -> Result<Rerun> {
        let (new, old) = (job.new, job.old);
        let (name, subckt, layout) = read_view(&inputs.netlist, &new.cell, &new.flavour, &new.view)?;
        let liberty = self.libraries.get(&new.flavour).with_context(|| format!("no Liberty of flavour {} for {name}", new.flavour))?;
        let roles = read_pin_roles(liberty, &name)?;
        let cell = match layout {
            None => Cell::new(subckt, roles)?,
            Some(layout) => Cell::extracted(layout, roles)?,
        };
        let entry = cell
            .entries(&inputs.pulse)?
            .into_iter()
            .find(|e| e.key(&new.corner, &new.age) == new.key())
            .with_context(|| format!("{name} has no entry {}", new.key()))?;
        let corner = Corner {
            name: new.corner.clone(),
            card: inputs.card.clone(),
            vdd: inputs.vdd,
            temp: inputs.temp,
            unit: self.unit.clone(),
        };
        let provenance = Provenance {
            card_sha: file_sha(&inputs.card)?,
            netlist: inputs.netlist.display().to_string(),
            netlist_sha: cell.netlist_sha.clone(),
            osdi_sha: file_sha(&inputs.osdi)?,
            ngspice: new.ngspice.clone(),
        };
        let context = CornerRun {
            corner: &corner,
            options: &inputs.options,
            pulse: &inputs.pulse,
            osdi: &inputs.osdi,
            provenance: BTreeMap::from([(cell.id(), provenance)]),
            pool,
            deck_dir: self.run_dir.join("decks"),
            ages: BTreeMap::new(),
        };
        let found = if new.age == FRESH {
            search_entry(&context, &cell, &entry, None, Some(old.qcrit))?
        } else {
            // Take the stress set from the fresh reference run of the rerun's own inputs
            let values = reference_run(&context, &cell, &entry, None, None)?;
            let stressed = cell.stressed_devices(&node_voltages(&cell, &values)?, corner.vdd)?;
            let dvth_mv = if job.cause == Cause::Age { old.dvth_mv } else { new.dvth_mv };
            let base = read_model(&inputs.card, &pmos_model(std::slice::from_ref(&cell))?)?;
            let shift = AgeShift::new(&new.age, dvth_mv, &new.ageing_sha, &base)?;
            search_entry(&context, &cell, &entry, Some(&Aged { shift: &shift, stressed }), Some(old.qcrit))?
        };
        Ok(if found.converged {
            Rerun::Value { qcrit: found.estimate, lo: found.lo, hi: found.hi }
        } else {
            Rerun::Unconverged(found.reason.unwrap_or_else(|| "no reason given".to_string()))
        })
    }
}

impl Rerunner for BenchRerunner {
    fn rerun(&self, jobs: &[RerunJob]) -> Vec<Rerun> {
        let ngspice = match ngspice_version() {
            Ok(version) => version,
            Err(e) => return jobs.iter().map(|_| Rerun::Failed(format!("{e:#}"))).collect(),
        };
        let inputs: Vec<Result<Inputs>> = jobs.iter().map(|job| self.inputs(job, &ngspice)).collect();
        let mut answers: Vec<Option<Rerun>> = inputs
            .iter()
            .map(|i| i.as_ref().err().map(|e| Rerun::CannotRestore(format!("{e:#}"))))
            .collect();

        // One pool per OSDI file, because each worker's .spiceinit loads it
        let mut by_osdi: BTreeMap<PathBuf, Vec<usize>> = BTreeMap::new();
        for (k, i) in inputs.iter().enumerate() {
            if let Ok(i) = i {
                by_osdi.entry(i.osdi.clone()).or_default().push(k);
            }
        }
        for (n, (osdi, list)) in by_osdi.iter().enumerate() {
            eprintln!("rerun: {} searches with one input restored on {} workers", list.len(), self.workers);
            let root = self.run_dir.join(format!("osdi{n}"));
            let pool = match Pool::with_engine(&root, self.workers, osdi, list.len() as u64, self.cache.as_deref(), &self.engine) {
                Ok(pool) => pool,
                Err(e) => {
                    for &k in list {
                        answers[k] = Some(Rerun::Failed(format!("{e:#}")));
                    }
                    continue;
                }
            };
            let thread_pool = match rayon::ThreadPoolBuilder::new().num_threads(self.workers).build() {
                Ok(p) => p,
                Err(e) => {
                    for &k in list {
                        answers[k] = Some(Rerun::Failed(e.to_string()));
                    }
                    continue;
                }
            };
            let found: Vec<(usize, Rerun)> = thread_pool.install(|| {
                list.par_iter()
                    .map(|&k| {
                        let Ok(i) = &inputs[k] else { unreachable!("only restorable jobs are run") };
                        let answer = self.search(&jobs[k], i, &pool).unwrap_or_else(|e| Rerun::Failed(format!("{e:#}")));
                        pool.entry_done(&format!("rerun {} {}", jobs[k].new.key(), jobs[k].cause.name()));
                        (k, answer)
                    })
                    .collect()
            });
            pool.finish();
            for (k, answer) in found {
                answers[k] = Some(answer);
            }
        }
        answers.into_iter().map(|a| a.unwrap_or_else(|| Rerun::Failed("not run".into()))).collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_gone_or_changed_file_cannot_be_restored() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("card.pm");
        std::fs::write(&path, "* card\n").unwrap();
        let sha = file_sha(&path).unwrap();
        let text = path.display().to_string();
        assert_eq!(recorded_file(&text, &sha, "card").unwrap(), path);

        std::fs::write(&path, "* edited card\n").unwrap();
        let message = recorded_file(&text, &sha, "card").unwrap_err().to_string();
        assert!(message.contains("no longer holds"), "{message}");

        std::fs::remove_file(&path).unwrap();
        let message = recorded_file(&text, &sha, "card").unwrap_err().to_string();
        assert!(message.contains("is gone"), "{message}");
    }
}
