//! Run setup

use crate::baseline::{Baseline, Coverage};
use crate::config::{read_cells, read_options, read_pulse, Options, Pulse};
use crate::flavour::{self, Flavour};
use crate::corners::{read_corner_list, KitValues};
use crate::diff::{self, KitCards, Scope};
use crate::engine::Engine;
use crate::kit::{ChargeUnit, LibertyHeader};
use crate::rerun::BenchRerunner;
use crate::table::{self, Key, Least, Miss, Row};
use crate::deck::Provenance;
use crate::digest::file_sha;
use crate::kit::{agreed_header, kit_corners, read_liberty_header, read_pin_roles, read_spice_header};
use crate::netlist::{read_subckt, short_name, subckt_names};
use crate::pool::{ngspice_version, pool_size, Pool};
use crate::report;
use crate::card::{read_model, ModelCard};
use crate::deck::{render_vth, VthDeck};
use crate::nbti::{self, Age, Ageing, Oxide};
use crate::cell::{Cell, Entry};
use crate::corners::Corner;
use crate::entry_deck::CornerRun;
use crate::nbti::FRESH;
use crate::run::run_all;
use crate::stress::{pmos_model, AgeShift};
use crate::layout::Layout;
use crate::view::{self, View};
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
    ageing: Option<Ageing>,
    pdk: PathBuf,
    flow: PathBuf,
    osdi: PathBuf,
    osdi_sha: String,
    ngspice: String,
}

/// Length of the threshold device, the cells' drawn length
const VTH_LENGTH_NM: f64 = 20.0;

/// Read the ageing file where there is one; without it every entry is fresh.
fn read_ageing_file(config: &Path) -> Result<Option<Ageing>> {
    let path = config.join("ageing.toml");
    if !path.exists() {
        eprintln!("moat-watch: no {}; every entry is fresh", path.display());
        return Ok(None);
    }
    Ok(Some(nbti::read_ageing(&path)?))
}

impl Common {
    fn read(config: &Path, options: Option<&Path>) -> Result<Common> {
        let options_file = options.map_or(config.join("options.toml"), Path::to_path_buf);
        let osdi = osdi_path()?;
        Ok(Common {
            options: read_options(&options_file)?,
            pulse: read_pulse(&config.join("pulse.toml"))?,
            ageing: read_ageing_file(config)?,
            pdk: env_path("PDK_ROOT")?,
            flow: env_path("FLOW_HOME")?,
            osdi_sha: file_sha(&osdi)?,
            osdi,
            ngspice: ngspice_version()?,
        })
    }
}

/// Kit card paths by kit corner name.
pub fn kit_cards() -> Result<KitCards> {
    Ok(kit_corners(&env_path("PDK_ROOT")?, &env_path("FLOW_HOME")?, flavour::DEFAULT).into_iter().map(|k| (k.card, k.name)).collect())
}

/// The Liberty that gives each flavour's pin roles: its tt library.
pub fn pin_libraries(flow: &Path, flavours: &[Flavour]) -> BTreeMap<String, PathBuf> {
    flavours.iter().map(|f| (f.name().to_string(), f.liberty(flow, "TT"))).collect()
}

/// Keep the configured cells that a selection names by short name, in configured order.
fn select_cells<'a>(configured: &'a [String], wanted: &[String]) -> Result<Vec<&'a String>> {
    if let Some(full) = wanted.iter().find(|w| Flavour::of_cell(w).is_some()) {
        bail!("--cells {full} names a flavour; give the cell by its short name and the flavour with --flavours");
    }
    select(configured, wanted, "cell")
}

/// Keep the configured flavours that a selection names, in configured order.
fn select_flavours(configured: &[Flavour], wanted: &[String]) -> Result<Vec<Flavour>> {
    let wanted = flavour::parse_list(wanted)?;
    if let Some(f) = wanted.iter().find(|f| !configured.contains(f)) {
        let known: Vec<&str> = configured.iter().map(|c| c.name()).collect();
        bail!("no flavour {f} in the configuration (it has {})", known.join(", "));
    }
    Ok(configured.iter().copied().filter(|f| wanted.is_empty() || wanted.contains(f)).collect())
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

/// Cells, flavours, corners and ages that a command selects; an empty list takes every configured one.
#[derive(Clone, Debug, Default)]
pub struct Selection {
    pub cells: Vec<String>,
    pub flavours: Vec<String>,
    /// Views by name; empty takes the configured ones
    pub views: Vec<String>,
    pub corners: Vec<String>,
    pub ages: Vec<String>,
}

/// Inputs read and checked before any simulation.
pub struct Setup {
    pub options: Options,
    pub pulse: Pulse,
    pub osdi: PathBuf,
    pub corners: Vec<Corner>,
    /// Cells of every flavour, flavour by flavour
    pub cells: Vec<Cell>,
    pub provenance: Vec<BTreeMap<String, Provenance>>,
    /// Flavours of the cells, in run order
    pub flavours: Vec<Flavour>,
    /// Views of the cells, in run order within each flavour
    pub views: Vec<View>,
    /// Kit Liberty that gives each flavour's pin roles, by flavour name
    pub libraries: BTreeMap<String, PathBuf>,
    /// Ageing model and the ages run after each fresh entry
    pub ageing: Option<nbti::Model>,
    pub ages: Vec<Age>,
    /// Each PMOS model of the cells in each corner's card, by corner
    pub pmos: Vec<Vec<ModelCard>>,
    /// Engine of the reference and search runs; the command line's default unless it sets one
    pub engine: Engine,
    ngspice: String,
    osdi_sha: String,
}

/// What one run wrote.
pub struct Done {
    pub figures: report::Figures,
    pub unit: String,
    pub rows: Vec<Row>,
    pub least: Vec<Least>,
    pub misses: Vec<Miss>,
    /// The supply rule's section of diff.txt
    pub supply: String,
}

/// Read the header of a kit corner in each flavour, which must agree, and return the first.
fn corner_header(common: &Common, corner: &str, flavours: &[Flavour]) -> Result<LibertyHeader> {
    let headers = flavours
        .iter()
        .map(|f| read_liberty_header(&f.liberty(&common.flow, &corner.to_ascii_uppercase())))
        .collect::<Result<Vec<_>>>()?;
    agreed_header(corner, headers)
}

/// Read the corners of a run: the corner list where there is one, else the kit corners.
fn run_corners(config: &Path, common: &Common, flavours: &[Flavour]) -> Result<Vec<Corner>> {
    let kits = kit_corners(&common.pdk, &common.flow, flavour::DEFAULT);
    let mut values = Vec::new();
    let mut units = Vec::new();
    for kit in &kits {
        let header = corner_header(common, &kit.name, flavours)?;
        values.push(KitValues { name: kit.name.clone(), card: kit.card.clone(), vdd: header.vdd, temp: header.temperature });
        units.push(header.charge_unit()?);
    }
    let list = config.join("corners.toml");
    if !list.exists() {
        return Ok(values
            .into_iter()
            .zip(units)
            .map(|(k, unit)| Corner { name: k.name, card: k.card, vdd: k.vdd, temp: k.temp, unit })
            .collect());
    }

    // Take the charge unit of the card's kit corner, else of the first
    let listed = read_corner_list(&list, &values)?;
    Ok(listed
        .into_iter()
        .map(|c| {
            let index = kits.iter().position(|k| Some(&k.name) == c.card_name.as_ref()).unwrap_or(0);
            Corner { name: c.name, card: c.card, vdd: c.vdd, temp: c.temp, unit: units[index].clone() }
        })
        .collect())
}

/// Cells read from one flavour's netlist and Liberty, with their provenance at each corner.
struct FlavourCells {
    cells: Vec<Cell>,
    provenance: Vec<BTreeMap<String, Provenance>>,
}

fn cells_and_provenance(
    netlist: &Path,
    names: &[&String],
    liberty: &Path,
    corners: &[Corner],
    common: &Common,
    views: &[View],
    extracted: &Path,
) -> Result<FlavourCells> {
    let mut cells = Vec::new();
    let mut files = BTreeMap::new();
    for view in views {
        let layout_text = match view {
            View::Plain => None,
            View::Extracted => Some(
                std::fs::read_to_string(extracted)
                    .with_context(|| format!("{}: cannot read the extracted netlist", extracted.display()))?,
            ),
        };
        for name in names {
            let subckt = read_subckt(netlist, name)?;
            let roles = read_pin_roles(liberty, name)?;
            let cell = match &layout_text {
                None => Cell::new(subckt, roles)?,
                Some(text) => Cell::extracted(Layout::parse(text, extracted, &subckt)?, roles)?,
            };
            let file = if cell.layout.is_some() { extracted } else { netlist };
            files.insert(cell.id(), file.display().to_string());
            cells.push(cell);
        }
    }
    let mut provenance = Vec::new();
    for corner in corners {
        let card_sha = file_sha(&corner.card)?;
        let map = cells
            .iter()
            .map(|c| {
                (
                    c.id(),
                    Provenance {
                        card_sha: card_sha.clone(),
                        netlist: files[&c.id()].clone(),
                        netlist_sha: c.netlist_sha.clone(),
                        osdi_sha: common.osdi_sha.clone(),
                        ngspice: common.ngspice.clone(),
                    },
                )
            })
            .collect();
        provenance.push(map);
    }
    Ok(FlavourCells { cells, provenance })
}

/// Join the cells of several flavours, flavour by flavour, and their provenance corner by corner.
fn join_flavours(parts: Vec<FlavourCells>, corners: usize) -> (Vec<Cell>, Vec<BTreeMap<String, Provenance>>) {
    let mut cells = Vec::new();
    let mut provenance = vec![BTreeMap::new(); corners];
    for part in parts {
        cells.extend(part.cells);
        for (map, more) in provenance.iter_mut().zip(part.provenance) {
            map.extend(more);
        }
    }
    (cells, provenance)
}

impl Setup {
    /// Read the configuration and the kit corners, keeping the cells, flavours, corners and ages selected.
    pub fn for_run(
        config: &Path,
        options: Option<&Path>,
        selection: &Selection,
    ) -> Result<Setup> {
        let common = Common::read(config, options)?;
        let configured = read_cells(&config.join("cells.toml"))?;
        let names = select_cells(&configured.cells, &selection.cells)?;
        let flavours = select_flavours(&configured.flavours, &selection.flavours)?;
        let views = match selection.views.is_empty() {
            true => configured.views.clone(),
            false => view::parse_list(&selection.views)?,
        };
        let (pdk, flow) = (&common.pdk, &common.flow);

        let listed = run_corners(config, &common, &flavours)?;
        let listed_names: Vec<String> = listed.iter().map(|c| c.name.clone()).collect();
        let chosen = select(&listed_names, &selection.corners, "corner")?;
        let mut selected = Vec::new();
        for corner in listed.into_iter().filter(|c| chosen.contains(&&c.name)) {
            anyhow::ensure!(corner.card.is_file(), "{}: the model card is missing", corner.card.display());
            selected.push(corner);
        }
        let libraries = pin_libraries(flow, &flavours);
        let mut parts = Vec::new();
        for flavour in &flavours {
            let full: Vec<String> = names.iter().map(|n| flavour.cell(n)).collect();
            let full: Vec<&String> = full.iter().collect();
            let liberty = &libraries[flavour.name()];
            parts.push(cells_and_provenance(&flavour.netlist(pdk), &full, liberty, &selected, &common, &views, &flavour.extracted(pdk))?);
        }
        let (cells, provenance) = join_flavours(parts, selected.len());
        Setup::assemble(common, selected, cells, provenance, flavours, libraries, &selection.ages)
    }

    /// Keep the ages selected, read each corner's PMOS models, and check that they can be aged.
    #[allow(clippy::too_many_arguments)]
    fn assemble(
        common: Common,
        corners: Vec<Corner>,
        cells: Vec<Cell>,
        provenance: Vec<BTreeMap<String, Provenance>>,
        flavours: Vec<Flavour>,
        libraries: BTreeMap<String, PathBuf>,
        wanted: &[String],
    ) -> Result<Setup> {
        let (model, ages) = match common.ageing {
            Some(a) => {
                let mut names: Vec<String> = vec![FRESH.to_string()];
                names.extend(a.ages.iter().map(|age| age.name.clone()));
                let chosen = select(&names, wanted, "age")?;
                let ages: Vec<Age> = a.ages.into_iter().filter(|age| chosen.contains(&&age.name)).collect();
                (Some(a.model), ages)
            }
            None => {
                if let Some(age) = wanted.iter().find(|w| *w != FRESH) {
                    bail!("no age {age}: the configuration has no ageing.toml");
                }
                (None, Vec::new())
            }
        };

        // Read each cell's PMOS model once per corner; a card without dvtshift stops the run here
        let mut pmos = Vec::new();
        if !ages.is_empty() {
            let mut bases = Vec::new();
            for cell in &cells {
                let base = pmos_model(std::slice::from_ref(cell))?;
                if !bases.contains(&base) {
                    bases.push(base);
                }
            }
            for corner in &corners {
                let mut cards = Vec::new();
                for base in &bases {
                    let card = read_model(&corner.card, base)?;
                    card.value("dvtshift").with_context(|| format!("{}: the card can't carry an NBTI shift", corner.card.display()))?;
                    for key in ["eot", "epsrox", "hfin", "tfin"] {
                        card.value(key)?;
                    }
                    cards.push(card);
                }
                pmos.push(cards);
            }
        }
        let mut views = Vec::new();
        for cell in &cells {
            if !views.contains(&cell.view) {
                views.push(cell.view);
            }
        }
        Ok(Setup {
            views,
            options: common.options,
            pulse: common.pulse,
            osdi: common.osdi,
            corners,
            cells,
            provenance,
            flavours,
            libraries,
            ageing: model,
            ages,
            pmos,
            engine: Engine::default(),
            ngspice: common.ngspice,
            osdi_sha: common.osdi_sha,
        })
    }

    /// Age names of the run, `fresh` first.
    pub fn age_names(&self) -> Vec<String> {
        std::iter::once(FRESH.to_string()).chain(self.ages.iter().map(|a| a.name.clone())).collect()
    }

    /// Measure each age's threshold shift at every corner for each PMOS model: the threshold by ngspice, then the model.
    ///
    /// Returns, by corner, the shifts of every age by the name of the PMOS model they copy.
    pub fn age_shifts(&self, pool: &Pool) -> Result<Vec<BTreeMap<String, Vec<AgeShift>>>> {
        let Some(model) = self.ageing.as_ref().filter(|_| !self.ages.is_empty()) else {
            return Ok(vec![BTreeMap::new(); self.corners.len()]);
        };
        let mut shifts = Vec::new();
        for (corner, cards) in self.corners.iter().zip(&self.pmos) {
            let mut by_model = BTreeMap::new();
            for card in cards {
                let mut list = Vec::new();
                for age in &self.ages {
                    let vth = self.threshold(pool, card, model, age)?;
                    let oxide = Oxide { eot_m: card.value("eot")?, epsrox: card.value("epsrox")? };
                    let dvth_mv = 1e3
                        * nbti::dvth_v(model, oxide, vth, age)
                            .with_context(|| format!("age {} at {} for {}", age.name, corner.name, card.name))?;
                    eprintln!(
                        "moat-watch: age {} at {}: |Vth| of {} is {vth:.4} V at {} C, Cox {:.4} F/m2, dVth {dvth_mv:.2} mV",
                        age.name,
                        corner.name,
                        card.name,
                        age.stress_temp,
                        oxide.cox()
                    );
                    list.push(AgeShift::new(&age.name, dvth_mv, &nbti::ageing_sha(model, age), card)?);
                }
                by_model.insert(card.name.clone(), list);
            }
            shifts.push(by_model);
        }
        Ok(shifts)
    }

    /// Measure |Vth| of one PMOS fin by the constant-current method at the age's stress temperature.
    pub fn threshold(&self, pool: &Pool, card: &ModelCard, model: &nbti::Model, age: &Age) -> Result<f64> {
        let width_m = 2.0 * card.value("hfin")? + card.value("tfin")?;
        let current = model.vth_current_na * 1e-9 * width_m / (VTH_LENGTH_NM * 1e-9);
        let deck = render_vth(&VthDeck {
            model: card.name.clone(),
            card: card.card.display().to_string(),
            card_sha: file_sha(&card.card)?,
            osdi: self.osdi.display().to_string(),
            osdi_sha: self.osdi_sha.clone(),
            ngspice: self.ngspice.clone(),
            temp: age.stress_temp,
            vdd: age.stress_vdd,
            drain: ((age.stress_vdd - model.vth_vds) * 1e9).round() / 1e9,
            vds: model.vth_vds,
            current,
            length_nm: VTH_LENGTH_NM,
        })?;
        let vg = pool.simulate(&deck)?["vg"];
        Ok(age.stress_vdd - vg)
    }

    /// Read one corner from a signoff header and every cell of its netlist, each in the flavour its name gives.
    ///
    /// The extracted view reads each cell's layout netlist from the kit and matches it with the cell of `netlist`.
    pub fn for_check(
        header: &Path,
        netlist: &Path,
        corner: &str,
        wanted: &[String],
        views: &[View],
        ages: &[String],
        config: &Path,
    ) -> Result<Setup> {
        let common = Common::read(config, None)?;
        let spice = read_spice_header(header)?;
        if !kit_corners(&common.pdk, &common.flow, flavour::DEFAULT).iter().any(|k| k.name == corner) {
            bail!("corner {corner} is not a kit corner (tt, ff, ss)");
        }
        let names = subckt_names(netlist)?;
        if names.is_empty() {
            bail!("{}: no subcircuit", netlist.display());
        }

        // Group the cells by the flavour their names end with
        let mut flavours: Vec<Flavour> = Vec::new();
        for name in &names {
            let f = Flavour::of_cell(name)
                .with_context(|| format!("{}: cell {name} does not end in _ASAP7_75t_R, _L or _SL", netlist.display()))?;
            if !flavours.contains(&f) {
                flavours.push(f);
            }
        }
        flavours.sort();
        let wanted = flavour::parse_list(wanted)?;
        if let Some(f) = wanted.iter().find(|f| !flavours.contains(f)) {
            bail!("{}: no cell of flavour {f}", netlist.display());
        }
        flavours.retain(|f| wanted.is_empty() || wanted.contains(f));
        let liberty = corner_header(&common, corner, &flavours)?;
        let corners = vec![Corner {
            name: corner.to_string(),
            card: spice.card.clone(),
            vdd: spice.vdd,
            temp: spice.temperature,
            unit: liberty.charge_unit()?,
        }];
        let libraries = pin_libraries(&common.flow, &flavours);
        let mut parts = Vec::new();
        for flavour in &flavours {
            let own: Vec<&String> = names.iter().filter(|n| Flavour::of_cell(n) == Some(*flavour)).collect();
            let extracted = flavour.extracted(&common.pdk);
            parts.push(cells_and_provenance(netlist, &own, &libraries[flavour.name()], &corners, &common, views, &extracted)?);
        }
        let (cells, provenance) = join_flavours(parts, corners.len());
        Setup::assemble(common, corners, cells, provenance, flavours, libraries, ages)
    }

    /// Provenance of every cell at every corner, by corner and cell name.
    pub fn provenance_by_corner(&self) -> BTreeMap<(String, String), Provenance> {
        self.corners
            .iter()
            .zip(&self.provenance)
            .flat_map(|(corner, map)| map.iter().map(|(cell, p)| ((corner.name.clone(), cell.clone()), p.clone())))
            .collect()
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
                ages: BTreeMap::new(),
            })
            .collect()
    }

    /// Print what a run would simulate, and simulate nothing.
    pub fn plan(&self, jobs: Option<usize>) -> Result<()> {
        let workers = pool_size(jobs)?;
        let entries = self.entries()?;
        let corners: Vec<&str> = self.corners.iter().map(|c| c.name.as_str()).collect();
        let ages = self.age_names();
        for (cell, list) in self.cells.iter().zip(&entries) {
            eprintln!(
                "plan {} {}: {} entries at each of {}, for each of {}",
                short_name(&cell.subckt.name),
                flavour::flavour_name(&cell.subckt.name),
                list.len(),
                corners.join(", "),
                ages.join(", ")
            );
        }
        println!("workers = {workers}");
        println!("entries = {}", entries.iter().map(Vec::len).sum::<usize>() * self.corners.len() * ages.len());
        Ok(())
    }

    /// Simulate every entry, write the outputs and print the figures.
    ///
    /// Searches start warm from `warm`, the baseline values by entry key; with none, every search starts cold.
    pub fn execute(
        &self,
        run_dir: &Path,
        out: &Path,
        jobs: Option<usize>,
        cache: Option<&Path>,
        warm: Option<&BTreeMap<Key, f64>>,
    ) -> Result<Done> {
        let unit = &report::table_unit(&self.corners)?;
        let workers = pool_size(jobs)?;
        let lists = self.entries()?;
        let ages = self.age_names();
        let entries = lists.iter().map(Vec::len).sum::<usize>() * self.corners.len() * ages.len();
        if run_dir.exists() {
            std::fs::remove_dir_all(run_dir).with_context(|| format!("{}: cannot clear", run_dir.display()))?;
        }
        let pool = Pool::with_engine(run_dir, workers, &self.osdi, entries as u64, cache, &self.engine)?;
        let cache_text = cache.map_or("no cache".to_string(), |c| format!("cache {}", c.display()));
        let starts = lists
            .iter()
            .flatten()
            .flat_map(|e| self.corners.iter().flat_map(|c| ages.iter().map(|a| e.key(&c.name, a))))
            .filter(|k| warm.is_some_and(|w| w.contains_key(k)))
            .count();
        let starts = match warm {
            Some(_) => format!("{starts} warm starts from the baseline"),
            None => "every search cold".to_string(),
        };
        let flavours: Vec<&str> = self.flavours.iter().map(|f| f.name()).collect();
        eprintln!(
            "moat-watch: {} cells of flavours {}, {} corners, ages {}, {entries} entries on {workers} workers, {cache_text}, {starts}",
            self.cells.len(),
            flavours.join(", "),
            self.corners.len(),
            ages.join(", ")
        );
        for corner in self.corners.iter().filter(|c| c.extrapolated()) {
            eprintln!(
                "moat-watch: corner {} at {} C lies outside -40 to 125 C; its entries are marked extrapolated",
                corner.name, corner.temp
            );
        }

        // Write into a fresh folder and move it in place at the end
        let staging = out.with_extension("partial");
        if staging.exists() {
            std::fs::remove_dir_all(&staging)?;
        }
        let shifts = self.age_shifts(&pool)?;
        let mut contexts = self.contexts(&pool, &staging.join("decks"));
        for (context, list) in contexts.iter_mut().zip(shifts) {
            context.ages = list;
        }
        let results = match run_all(&contexts, &self.cells, &lists, warm) {
            Ok(results) => results,
            Err(e) => {
                let _ = std::fs::remove_dir_all(&staging);
                eprintln!("moat-watch: {}", pool.summary());
                return Err(e);
            }
        };

        let provenance = self.provenance_by_corner();
        let (rows, misses) =
            report::sort_results(&results, &self.corners, &provenance, &self.options, &self.pulse, &self.osdi, self.engine.name());
        let least = report::write(&staging, unit, &rows, &misses, &results)?;
        self.coverage(&lists).write(&staging)?;
        if out.exists() {
            std::fs::remove_dir_all(out).with_context(|| format!("{}: cannot replace", out.display()))?;
        }
        std::fs::rename(&staging, out).with_context(|| format!("{}: cannot write", out.display()))?;

        let names: Vec<(String, String)> = self.cells.iter().map(|c| (c.subckt.name.clone(), c.view.name().to_string())).collect();
        let figures = report::figures(&results, &rows, &least, &names);
        for miss in &misses {
            eprintln!("miss {}: {} {}", miss.key(), miss.kind, miss.measured);
        }
        let supply = report::supply_text(&results);
        eprintln!("moat-watch: {}; results in {}", pool.summary(), out.display());
        for line in figures.lines() {
            println!("{line}");
        }
        Ok(Done { figures, unit: unit.clone(), rows, least, misses, supply })
    }

    pub fn coverage(&self, lists: &[Vec<Entry>]) -> Coverage {
        let args: Vec<String> = std::env::args().collect();
        let program = args.first().map_or("moat-watch".to_string(), |a| {
            Path::new(a).file_name().map_or(a.clone(), |n| n.to_string_lossy().into_owned())
        });
        let command = std::iter::once(program).chain(args.iter().skip(1).cloned()).collect::<Vec<_>>().join(" ");
        Coverage {
            command,
            cells: self.cells.iter().filter(|c| c.view == self.views[0]).map(|c| c.subckt.name.clone()).collect(),
            views: self.views.iter().map(|v| v.name().to_string()).collect(),
            corners: self.corners.iter().map(|c| c.name.clone()).collect(),
            ages: self.age_names(),
            entries: self.cells.iter().zip(lists).map(|(c, list)| (c.subckt.name.clone(), list.len())).collect(),
        }
    }

    /// Check that the baseline holds charges in the unit of this run's table.
    pub fn check_unit(&self, baseline: &Baseline) -> Result<()> {
        let unit = report::table_unit(&self.corners)?;
        if baseline.unit != unit {
            bail!("{}: the baseline is in {}, the run in {unit}", Baseline::table_path(&baseline.dir).display(), baseline.unit);
        }
        Ok(())
    }

    /// Diff the run against the baseline, write diff.txt and print `moved`.
    pub fn compare(
        &self,
        done: &Done,
        baseline: &Baseline,
        out: &Path,
        run_dir: &Path,
        jobs: Option<usize>,
        cache: Option<&Path>,
    ) -> Result<usize> {
        let scope = Scope {
            corners: self.corners.iter().map(|c| c.name.clone()).collect(),
            cells: self.cells.iter().map(|c| flavour::cell_and_flavour(&c.subckt.name)).collect(),
            views: self.views.iter().map(|v| v.name().to_string()).collect(),
            ages: self.age_names().into_iter().collect(),
            pairs: BTreeMap::new(),
            missed: done.misses.iter().map(Miss::key).collect(),
        };
        let rerunner = BenchRerunner {
            pulse: self.pulse.clone(),
            libraries: self.libraries.clone(),
            run_dir: run_dir.join("rerun"),
            workers: pool_size(jobs)?,
            cache: cache.map(Path::to_path_buf),
            unit: ChargeUnit::named(&done.unit)?,
            engine: self.engine.clone(),
        };
        let title = format!("{} against {}", out.join("table.csv").display(), Baseline::table_path(&baseline.dir).display());
        let tables = ((&done.rows[..], &done.least[..]), (&baseline.rows[..], &baseline.least[..]));
        diff_and_report(tables, &scope, &rerunner, &title, &done.supply, &out.join("diff.txt"))
    }
}

/// Write diff.txt of a run that had no baseline: the supply rule alone.
pub fn write_unbaselined(done: &Done, out: &Path) -> Result<()> {
    let path = out.join("diff.txt");
    let text = format!("moat-watch diff: no baseline, nothing compared\n{}", done.supply);
    eprint!("{text}");
    std::fs::write(&path, text).with_context(|| format!("{}: cannot write", path.display()))
}

/// Find a table file: the file given, or the table.csv or qcrit.csv of a folder.
pub fn table_file(path: &Path) -> Result<PathBuf> {
    if !path.is_dir() {
        return Ok(path.to_path_buf());
    }
    ["table.csv", "qcrit.csv"]
        .iter()
        .map(|name| path.join(name))
        .find(|p| p.is_file())
        .with_context(|| format!("{}: holds neither table.csv nor qcrit.csv", path.display()))
}

/// Read `NEW=OLD` corner pairs.
fn read_pairs(pairs: &[String]) -> Result<BTreeMap<String, String>> {
    let mut map = BTreeMap::new();
    for pair in pairs {
        let (new, old) = pair
            .split_once('=')
            .filter(|(a, b)| !a.is_empty() && !b.is_empty())
            .with_context(|| format!("--pair {pair}: give NEW=OLD, two corner names"))?;
        if map.insert(new.to_string(), old.to_string()).is_some() {
            bail!("--pair {pair}: corner {new} is paired twice");
        }
    }
    Ok(map)
}

/// Diff two written tables, write the diff and print `moved`.
#[allow(clippy::too_many_arguments)]
pub fn diff_tables(
    new: &Path,
    old: &Path,
    pairs: &[String],
    out: &Path,
    config: &Path,
    jobs: Option<usize>,
    cache: Option<&Path>,
    engine: &Engine,
) -> Result<usize> {
    let pairs = read_pairs(pairs)?;
    let (new_table, old_table) = (table_file(new)?, table_file(old)?);
    let table::Written { unit, rows: new_rows, least: new_least } = table::read_written(&new_table)?;
    let table::Written { unit: old_unit, rows: old_rows, least: old_least } = table::read_written(&old_table)?;
    if unit != old_unit {
        bail!("{} is in {unit}, {} in {old_unit}", new_table.display(), old_table.display());
    }
    for (a, b) in &pairs {
        if !new_rows.iter().any(|r| r.corner == *a) {
            bail!("--pair {a}={b}: {} has no corner {a}", new_table.display());
        }
        if !old_rows.iter().any(|r| r.corner == *b) {
            bail!("--pair {a}={b}: {} has no corner {b}", old_table.display());
        }
    }

    // Entries the new run left out, where its misses sit beside it
    let misses = new_table.with_file_name("misses.csv");
    let missed = if misses.is_file() { table::read_misses(&misses)?.iter().map(Miss::key).collect() } else { Default::default() };
    // Compare the cells, corners and ages that the new run covered, else those its table holds
    let coverage = Coverage::path(new_table.parent().unwrap_or(Path::new(".")));
    let (cells, views, corners, ages) = if coverage.is_file() {
        let c = Coverage::read(new_table.parent().unwrap_or(Path::new(".")))?;
        let cells = c.cells.iter().map(|n| flavour::cell_and_flavour(n)).collect();
        (cells, c.views.into_iter().collect(), c.corners.into_iter().collect(), c.ages.into_iter().collect())
    } else {
        let column = |f: fn(&Row) -> &String| new_rows.iter().map(|r| f(r).clone()).collect();
        let cells = new_rows.iter().map(|r| (r.cell.clone(), r.flavour.clone())).collect();
        (cells, column(|r| &r.view), column(|r| &r.corner), column(|r| &r.age))
    };
    let scope = Scope { corners, cells, views, ages, pairs, missed };

    let run_dir = out.parent().unwrap_or(Path::new(".")).join("runs").join("diff");
    let rerunner = BenchRerunner {
        pulse: read_pulse(&config.join("pulse.toml"))?,
        libraries: pin_libraries(&env_path("FLOW_HOME")?, &flavour::ALL),
        run_dir,
        workers: pool_size(jobs)?,
        cache: cache.map(Path::to_path_buf),
        unit: ChargeUnit::named(&unit)?,
        engine: engine.clone(),
    };
    let title = format!("{} against {}", new_table.display(), old_table.display());
    diff_and_report(((&new_rows, &new_least), (&old_rows, &old_least)), &scope, &rerunner, &title, "", out)
}

type Tables<'a> = ((&'a [Row], &'a [Least]), (&'a [Row], &'a [Least]));

/// Diff new against old, write the readable diff and print `moved` and `digits_changed`.
fn diff_and_report(
    tables: Tables,
    scope: &Scope,
    rerunner: &BenchRerunner,
    title: &str,
    supply: &str,
    out: &Path,
) -> Result<usize> {
    let (new, old) = tables;
    let result = diff::diff(new, old, scope, &kit_cards()?, rerunner)?;
    let text = diff::render(&result, title, &rerunner.unit.name) + supply;
    if let Some(folder) = out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make the folder", folder.display()))?;
    }
    std::fs::write(out, &text).with_context(|| format!("{}: cannot write", out.display()))?;
    eprint!("{text}");
    eprintln!("moat-watch: diff written to {}", out.display());
    println!("moved = {}", result.count());
    println!("digits_changed = {}", result.digits_changed);
    Ok(result.count())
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
    fn flavours_are_selected_in_configured_order() {
        let configured = [Flavour::R, Flavour::L, Flavour::SL];
        let chosen = select_flavours(&configured, &["SL".to_string(), "R".to_string()]).unwrap();
        assert_eq!(chosen, [Flavour::R, Flavour::SL]);
        assert_eq!(select_flavours(&configured, &[]).unwrap(), configured);
        let message = select_flavours(&[Flavour::R], &["L".to_string()]).unwrap_err().to_string();
        assert!(message.contains("no flavour L in the configuration (it has R)"), "{message}");
        assert!(select_flavours(&configured, &["XL".to_string()]).unwrap_err().to_string().contains("no flavour XL"));
    }

    #[test]
    fn a_cell_is_selected_by_short_name_and_a_full_name_is_refused() {
        let configured = vec!["DFFHQNx1".to_string(), "DHLx1".to_string()];
        assert_eq!(select_cells(&configured, &["DHLx1".to_string()]).unwrap(), [&configured[1]]);
        let message = select_cells(&configured, &["DHLx1_ASAP7_75t_SL".to_string()]).unwrap_err().to_string();
        assert!(message.contains("--cells DHLx1_ASAP7_75t_SL names a flavour") && message.contains("--flavours"), "{message}");
    }

    #[test]
    fn flavours_join_cell_by_cell_and_corner_by_corner() {
        let part = |name: &str| FlavourCells {
            cells: Vec::new(),
            provenance: vec![
                BTreeMap::from([(name.to_string(), Provenance { netlist: format!("{name} tt"), ..Provenance::default() })]),
                BTreeMap::from([(name.to_string(), Provenance { netlist: format!("{name} ff"), ..Provenance::default() })]),
            ],
        };
        let (_, provenance) = join_flavours(vec![part("DHLx1_ASAP7_75t_R"), part("DHLx1_ASAP7_75t_L")], 2);
        assert_eq!(provenance[1]["DHLx1_ASAP7_75t_L"].netlist, "DHLx1_ASAP7_75t_L ff");
        assert_eq!(provenance[0]["DHLx1_ASAP7_75t_R"].netlist, "DHLx1_ASAP7_75t_R tt");
        assert_eq!(provenance[0].len(), 2);
    }

    #[test]
    fn unknown_selection_fails_naming_it() {
        let message = select(&names(), &["DFFx9".to_string()], "cell").unwrap_err().to_string();
        assert!(message.contains("DFFx9") && message.contains("DHLx1"), "{message}");
    }
}
