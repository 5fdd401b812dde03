//! Figures and written results

use crate::config::{Options, Pulse};
use crate::deck::{self, Provenance};
use crate::corners::Corner;
use crate::plot::{write_dots_svg, Dot, LEAST, PLOTS};
use crate::run::EntryResult;
use crate::supply::SupplyCheck;
use crate::table::{self, Least, Miss, Row, SupplyRow};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// The printed figures of one run.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Figures {
    pub unconverged: u32,
    pub worst_resolution_pct: Option<f64>,
    pub playback_misses: u32,
    pub charge_error_pct: f64,
    pub supply_deviations: u32,
    pub failed: u32,
    pub entries: BTreeMap<String, u32>,
    pub least_fc: BTreeMap<String, f64>,
}

impl Figures {
    /// Lines of `name = value`, the only text a command prints on standard output.
    pub fn lines(&self) -> Vec<String> {
        let mut lines = vec![format!("unconverged = {}", self.unconverged)];
        if let Some(w) = self.worst_resolution_pct {
            lines.push(format!("worst_resolution_pct = {w:.4}"));
        }
        lines.push(format!("playback_misses = {}", self.playback_misses));
        lines.push(format!("charge_error_pct = {:.4}", self.charge_error_pct));
        lines.push(format!("supply_deviations = {}", self.supply_deviations));
        for (cell, n) in &self.entries {
            lines.push(format!("entries_{cell} = {n}"));
        }
        for (cell, q) in &self.least_fc {
            lines.push(format!("least_fc_{cell} = {q:.5}"));
        }
        lines
    }

    /// True when the run left nothing unconverged, missed or failed.
    pub fn clean(&self) -> bool {
        self.unconverged == 0 && self.playback_misses == 0 && self.failed == 0
    }
}

/// Name the charge unit of the table, which every corner must share.
pub fn table_unit(corners: &[Corner]) -> Result<String> {
    let first = corners.first().context("no corner to run")?;
    let unit = &first.unit.name;
    if let Some(other) = corners.iter().find(|c| c.unit.name != *unit) {
        bail!("corner {} gives charge unit {}, corner {} gives {unit}", other.name, other.unit.name, first.name);
    }
    Ok(unit.clone())
}

/// Round a charge to 1e-6 of its unit, far below the search resolution.
pub(crate) fn round_charge(q: f64) -> f64 {
    (q * 1e6).round() / 1e6
}

fn short(cell: &str) -> String {
    crate::netlist::short_name(cell).to_string()
}

/// Sort results into written rows and misses.
pub fn sort_results(
    results: &[EntryResult],
    corners: &[Corner],
    provenance: &BTreeMap<(String, String), Provenance>,
    options: &Options,
    pulse: &Pulse,
    osdi: &Path,
    engine: &str,
) -> (Vec<Row>, Vec<Miss>) {
    let bench_sha = deck::bench_sha(pulse, engine);
    let mut rows = Vec::new();
    let mut misses = Vec::new();
    for r in results {
        let e = &r.entry;
        let miss = |kind: &str, measured: String| Miss::new(&e.key(&r.corner, &r.age), kind, measured);
        if let Some(why) = &r.failure {
            misses.push(miss("failed", why.clone()));
            continue;
        }
        let Some(s) = &r.search else { continue };
        if !s.converged {
            let reason = s.reason.clone().unwrap_or_else(|| "no reason given".to_string());
            misses.push(miss("unconverged", reason));
            continue;
        }
        let Some(p) = &r.playback else { continue };
        if !p.passed() {
            misses.push(miss("playback", format!("Qcrit {:.5}: {}", s.estimate, p.describe())));
            continue;
        }
        let Some(corner) = corners.iter().find(|c| c.name == r.corner) else { continue };
        let Some(prov) = provenance.get(&(corner.name.clone(), e.cell_id())) else { continue };
        rows.push(Row {
            cell: short(&e.cell),
            flavour: crate::flavour::flavour_name(&e.cell).to_string(),
            view: e.view.name().to_string(),
            latch: e.latch.clone(),
            node: e.node.clone(),
            held: e.held as u8,
            node_level: e.node_level as u8,
            clock: e.clock as u8,
            corner: corner.name.clone(),
            card: corner.card.display().to_string(),
            vdd: corner.vdd,
            temp: corner.temp,
            extrapolated: corner.extrapolated(),
            age: r.age.clone(),
            dvth_mv: r.dvth_mv,
            qcrit: round_charge(s.estimate),
            lo: round_charge(s.lo),
            hi: round_charge(s.hi),
            resolution_pct: (s.resolution_pct * 1e4).round() / 1e4,
            polarity: s.polarity.map_or("none", |p| p.name()).to_string(),
            runs: s.runs,
            converged: s.converged,
            card_sha: prov.card_sha.clone(),
            osdi: osdi.display().to_string(),
            osdi_sha: prov.osdi_sha.clone(),
            ngspice: prov.ngspice.clone(),
            options: options.summary(),
            netlist: prov.netlist.clone(),
            netlist_sha: prov.netlist_sha.clone(),
            pulse: pulse.summary(),
            ageing_sha: r.ageing_sha.clone(),
            bench_sha: bench_sha.clone(),
            deck: r.deck.as_ref().map_or(String::new(), |d| d.display().to_string()),
        });
    }
    (rows, misses)
}

/// Compute the figures from the results and the written rows.
///
/// A run of one flavour names each cell's figures by its short name; a run of several adds the flavour, as `DHLx1_L`.
pub fn figures(results: &[EntryResult], rows: &[Row], least: &[Least], cells: &[(String, String)]) -> Figures {
    let mut flavours: Vec<&str> = cells.iter().map(|(c, _)| crate::flavour::flavour_name(c)).collect();
    flavours.sort();
    flavours.dedup();
    let mut views: Vec<&String> = cells.iter().map(|(_, v)| v).collect();
    views.sort();
    views.dedup();
    let (several, several_views) = (flavours.len() > 1, views.len() > 1);
    let name = |cell: &str, flavour: &str, view: &str| {
        let mut name = cell.to_string();
        if several {
            name.push_str(&format!("_{flavour}"));
        }
        if several_views {
            name.push_str(&format!("_{view}"));
        }
        name
    };
    let mut f = Figures::default();
    for (cell, view) in cells {
        f.entries.insert(name(&short(cell), crate::flavour::flavour_name(cell), view), 0);
    }
    for r in results {
        f.charge_error_pct = f.charge_error_pct.max(r.charge_error_pct);
        if r.failure.is_some() {
            f.failed += 1;
        }
        if let Some(s) = &r.search {
            if !s.converged {
                f.unconverged += 1;
            }
        }
        if let Some(p) = &r.playback {
            f.playback_misses += p.misses();
        }
        if r.supply.as_ref().is_some_and(SupplyCheck::counts) {
            f.supply_deviations += 1;
        }
    }
    for row in rows {
        *f.entries.entry(name(&row.cell, &row.flavour, &row.view)).or_default() += 1;
        let worst = f.worst_resolution_pct.map_or(row.resolution_pct, |w| w.max(row.resolution_pct));
        f.worst_resolution_pct = Some(worst);
    }
    for l in least.iter().filter(|l| l.age == "fresh") {
        let q = f.least_fc.entry(name(&l.cell, &l.flavour, &l.view)).or_insert(f64::INFINITY);
        *q = q.min(l.qcrit);
    }
    f
}

/// Least fresh Qcrit of each extracted cell over that of its plain view in the baseline, by short cell name.
///
/// A cell whose plain value the baseline lacks gets no ratio and is named in the error.
pub fn view_ratios(new: &[Least], baseline: &[Least]) -> Result<BTreeMap<String, f64>> {
    let mut ratios = BTreeMap::new();
    for l in new.iter().filter(|l| l.age == crate::nbti::FRESH && l.view == crate::view::View::Extracted.name()) {
        let plain = baseline
            .iter()
            .find(|b| b.view == crate::view::View::Plain.name() && (&b.cell, &b.flavour, &b.corner, &b.age) == (&l.cell, &l.flavour, &l.corner, &l.age))
            .with_context(|| format!("the baseline has no plain least value of {} {} {} fresh to compare the extracted view with", l.cell, l.flavour, l.corner))?;
        ratios.insert(l.cell.clone(), l.qcrit / plain.qcrit);
    }
    Ok(ratios)
}

/// Path of the plot of least values in an output folder.
pub fn least_plot(out: &Path) -> std::path::PathBuf {
    out.join(PLOTS).join(LEAST)
}

/// Write table.csv, least.csv, misses.csv, supply.csv and the plot of least values into the output folder.
pub fn write(out: &Path, unit: &str, rows: &[Row], misses: &[Miss], results: &[EntryResult]) -> Result<Vec<Least>> {
    let withheld: BTreeSet<table::Group> = misses.iter().map(|m| m.group()).collect();
    let least = table::least(rows, &withheld);
    table::write_table(&out.join("table.csv"), unit, rows)?;
    table::write_least(&out.join("least.csv"), unit, &least)?;
    table::write_misses(&out.join("misses.csv"), misses)?;
    table::write_supply(&out.join("supply.csv"), unit, &supply_rows(results))?;
    // Plot the least values, when any entry gave one, with the series in the table's order of corners and ages
    if !least.is_empty() {
        let (mut corners, mut ages): (Vec<&str>, Vec<&str>) = (Vec::new(), Vec::new());
        for r in rows {
            if !corners.contains(&r.corner.as_str()) {
                corners.push(&r.corner);
            }
            if !ages.contains(&r.age.as_str()) {
                ages.push(&r.age);
            }
        }
        let place = |list: &[&str], name: &str| list.iter().position(|n| *n == name);
        let mut sorted: Vec<&Least> = least.iter().collect();
        sorted.sort_by_key(|l| (place(&corners, &l.corner), place(&ages, &l.age)));
        let dots: Vec<Dot> = sorted
            .iter()
            .map(|l| Dot { row: format!("{} {}", l.cell, l.flavour), series: format!("{} {}", l.corner, l.age), value: l.qcrit })
            .collect();
        write_dots_svg(&least_plot(out), "Least Qcrit of each cell at each corner and age", unit, &dots)?;
    }
    Ok(least)
}

/// One row of supply.csv per entry whose search converged.
fn supply_rows(results: &[EntryResult]) -> Vec<SupplyRow> {
    results
        .iter()
        .filter_map(|r| {
            let check = r.supply.as_ref()?;
            let e = &r.entry;
            let search = check.search.as_ref();
            let bracket = |f: fn(&crate::search::SearchResult) -> f64| search.filter(|s| s.converged).map_or(f64::NAN, |s| round_charge(f(s)));
            let verdict = if check.deviation() {
                "deviation".to_string()
            } else if let Some(why) = check.undecided() {
                format!("undecided: {why}")
            } else {
                "holds".to_string()
            };
            Some(SupplyRow {
                cell: short(&e.cell),
                flavour: crate::flavour::flavour_name(&e.cell).to_string(),
                view: e.view.name().to_string(),
                latch: e.latch.clone(),
                node: e.node.clone(),
                held: e.held as u8,
                clock: e.clock as u8,
                corner: r.corner.clone(),
                age: r.age.clone(),
                vdd: check.vdd,
                lo: round_charge(check.lo),
                hi: round_charge(check.hi),
                outcome: format!("{:?}", check.outcome).to_lowercase(),
                raised_lo: bracket(|s| s.lo),
                raised_hi: bracket(|s| s.hi),
                verdict,
            })
        })
        .collect()
}

/// The supply rule's section of diff.txt: every deviation and undecided check, with both brackets.
pub fn supply_text(results: &[EntryResult]) -> String {
    let checks: Vec<(&EntryResult, &SupplyCheck)> = results.iter().filter_map(|r| r.supply.as_ref().map(|c| (r, c))).collect();
    let searched = checks.iter().filter(|(_, c)| c.search.is_some()).count();
    let counted: Vec<&(&EntryResult, &SupplyCheck)> = checks.iter().filter(|(_, c)| c.counts()).collect();
    let mut text = format!(
        "\nSupply rule\n\n{} entries run once at {}x their supply at the nominal lower bracket end; {searched} did not stay intact and were searched there; supply_deviations = {}\n",
        checks.len(),
        crate::supply::SUPPLY_RISE,
        counted.len()
    );
    for (r, c) in counted {
        let label = format!("{} {}", r.entry.label(&r.corner), r.age);
        let raised = match &c.search {
            Some(s) if s.converged => format!("{:.5} to {:.5}", s.lo, s.hi),
            Some(s) => format!("unconverged ({})", s.reason.as_deref().unwrap_or("no reason given")),
            None => "not searched".to_string(),
        };
        match c.undecided() {
            Some(why) => text.push_str(&format!("{label}: undecided at {} V ({why}); bracket {raised} there\n", c.vdd)),
            None => text.push_str(&format!(
                "{label}: Qcrit fell with the supply, flipped at {:.5} at {} V; nominal bracket {:.5} to {:.5}, raised bracket {raised}\n",
                c.lo, c.vdd, c.lo, c.hi
            )),
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::playback::{Playback, Point};
    use crate::cell::Entry;
    use crate::search::{Outcome, Polarity, SearchResult};
    use crate::supply::SupplyCheck;

    #[test]
    fn figures_print_as_name_value_lines() {
        let mut f = Figures { worst_resolution_pct: Some(0.81234), ..Figures::default() };
        f.entries.insert("DHLx1".into(), 4);
        f.least_fc.insert("DHLx1".into(), 0.61234567);
        let lines = f.lines();
        assert!(lines.contains(&"worst_resolution_pct = 0.8123".to_string()));
        assert!(lines.contains(&"entries_DHLx1 = 4".to_string()));
        assert!(lines.contains(&"least_fc_DHLx1 = 0.61235".to_string()));
        assert!(lines.iter().all(|l| l.split(" = ").count() == 2));
    }

    fn result(qcrit: f64, playback: [Outcome; 2], converged: bool) -> EntryResult {
        let entry = Entry {
            cell: "DHLx1_ASAP7_75t_R".into(),
            view: crate::view::View::Plain,
            latch: "latch".into(),
            node: "MH".into(),
            held: false,
            node_level: true,
            clock: false,
            depth: 0,
            judged: vec!["MH".into(), "net088".into(), "Q".into()],
            expected: vec![true, false, false],
            nodeset: Vec::new(),
            strike_offset: None,
            unchecked: Vec::new(),
        };
        let search = SearchResult {
            polarity: Some(Polarity::Sink),
            lo: qcrit * 0.996,
            hi: qcrit * 1.004,
            estimate: qcrit,
            resolution_pct: 0.8,
            runs: 11,
            evaluated: Vec::new(),
            converged,
            reason: (!converged).then(|| "steps ran out".to_string()),
            sides: Vec::new(),
        };
        let points = [0.95, 1.05]
            .iter()
            .zip(playback)
            .map(|(&scale, outcome)| Point { scale, charge: scale * qcrit, outcome: Some(outcome) })
            .collect();
        EntryResult {
            entry,
            corner: "tt".into(),
            age: "fresh".into(),
            dvth_mv: 0.0,
            ageing_sha: "none".into(),
            stressed: Vec::new(),
            reference: None,
            supply: None,
            search: Some(search),
            playback: converged.then_some(Playback { points }),
            deck: None,
            charge_error_pct: 0.1,
            failure: None,
        }
    }

    fn corner(name: &str, unit: &str, coulombs: f64) -> Corner {
        Corner {
            name: name.into(),
            card: "7nm_TT.pm".into(),
            vdd: 0.7,
            temp: 25.0,
            unit: crate::kit::ChargeUnit { name: unit.into(), coulombs },
        }
    }

    #[test]
    fn corners_must_share_the_charge_unit() {
        let tt = corner("tt", "fC", 1e-15);
        let ss = corner("ss", "pC", 1e-12);
        assert_eq!(table_unit(&[tt.clone(), tt.clone()]).unwrap(), "fC");
        for pair in [[tt.clone(), ss.clone()], [ss, tt]] {
            assert!(table_unit(&pair).is_err());
        }
        assert!(table_unit(&[]).is_err());
    }

    fn sort(results: &[EntryResult]) -> (Vec<Row>, Vec<Miss>) {
        let corner = corner("tt", "fC", 1e-15);
        let prov = Provenance {
            card_sha: "c".into(),
            netlist: "cells.cdl".into(),
            netlist_sha: "n".into(),
            osdi_sha: "o".into(),
            ngspice: "ngspice-45".into(),
        };
        let provenance = BTreeMap::from([(("tt".to_string(), "DHLx1_ASAP7_75t_R".to_string()), prov)]);
        let options = Options { reltol: 1e-4, abstol: 1e-12, method: crate::config::Method::Gear, maxstep_ps: 1.0 };
        let pulse = Pulse { tau_rise_ps: 2.0, tau_fall_ps: 20.0, ceiling_fc: 10.0, time_scale: 1.0 };
        sort_results(results, &[corner], &provenance, &options, &pulse, Path::new("bsimcmg.osdi"), "batch")
    }

    #[test]
    fn playback_miss_and_unconverged_are_left_out_of_the_table() {
        let good = result(0.9, [Outcome::Intact, Outcome::Flipped], true);
        let missed = result(0.5, [Outcome::Intact, Outcome::Intact], true);
        let unconverged = result(f64::NAN, [Outcome::Intact, Outcome::Flipped], false);
        let (rows, misses) = sort(&[good.clone(), missed.clone(), unconverged.clone()]);
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].qcrit, 0.9);
        assert_eq!(misses.iter().map(|m| m.kind.as_str()).collect::<Vec<_>>(), ["playback", "unconverged"]);
        assert!(misses[0].measured.contains("1.05 qcrit intact"), "{}", misses[0].measured);

        // The cell with a miss gets no least value, although its good entry is lower
        let dir = tempfile::tempdir().unwrap();
        let least = write(dir.path(), "fC", &rows, &misses, &[]).unwrap();
        assert!(least.is_empty());
        let f = figures(&[good, missed, unconverged], &rows, &least, &plain(&["DHLx1_ASAP7_75t_R"]));
        assert_eq!((f.unconverged, f.playback_misses, f.entries["DHLx1"]), (1, 1, 1));
        assert!(f.least_fc.is_empty());
        assert!(!f.clean());
    }

    #[test]
    fn the_least_plot_places_each_cell_by_its_least_value() {
        eprintln!("write: plots/least.svg holds each cell and flavour at its place, least first");
        let dir = tempfile::tempdir().unwrap();
        let tt = crate::table::tests::row("DHLx1", "MH", 0.70);
        let rows = [
            tt.clone(),
            Row { node: "net088".into(), qcrit: 1.04, ..tt.clone() },
            Row { corner: "ss".into(), qcrit: 0.52, ..tt.clone() },
            Row { cell: "SDFLx1".into(), qcrit: 0.61, ..tt.clone() },
            Row { cell: "SDFLx1".into(), age: "10y".into(), qcrit: 0.58, ..tt.clone() },
            Row { cell: "ICGx3".into(), flavour: "L".into(), qcrit: 0.55, ..tt.clone() },
        ];
        let least = write(dir.path(), "fC", &rows, &[], &[]).unwrap();
        assert_eq!(least.len(), 5);
        let svg = std::fs::read_to_string(least_plot(dir.path())).unwrap();
        let labels = crate::plot::dot_tests::labels_top_down(&svg);
        let want = [("DHLx1 R", 0.52), ("ICGx3 L", 0.55), ("SDFLx1 R", 0.58)];
        assert_eq!(labels, want.map(|(n, v)| (n.to_string(), v)));
        // Series by corner, then age, each in the table's order
        let (tt_fresh, tt_aged, ss_fresh) = (svg.find(">\ntt fresh"), svg.find(">\ntt 10y"), svg.find(">\nss fresh"));
        assert!(tt_fresh.is_some() && tt_fresh < tt_aged && tt_aged < ss_fresh, "{tt_fresh:?} {tt_aged:?} {ss_fresh:?}");
    }

    #[test]
    fn no_written_row_writes_no_plot() {
        let dir = tempfile::tempdir().unwrap();
        write(dir.path(), "fC", &[], &[], &[]).unwrap();
        assert!(!least_plot(dir.path()).exists());
    }

    #[test]
    fn figures_of_several_flavours_name_the_flavour() {
        let r = crate::table::tests::row("DHLx1", "MH", 0.70);
        let l = Row { flavour: "L".into(), qcrit: 0.80, ..r.clone() };
        let rows = [r.clone(), l.clone(), Row { node: "net088".into(), qcrit: 1.04, ..r.clone() }];
        let least = crate::table::least(&rows, &BTreeSet::new());
        let both = plain(&["DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_L"]);
        let f = figures(&[], &rows, &least, &both);
        assert_eq!(f.entries, BTreeMap::from([("DHLx1_L".to_string(), 1), ("DHLx1_R".to_string(), 2)]));
        assert_eq!(f.least_fc, BTreeMap::from([("DHLx1_L".to_string(), 0.80), ("DHLx1_R".to_string(), 0.70)]));

        // One flavour keeps the short names that the sign-off rows use, however many cells it runs
        let f = figures(&[], &[l.clone()], &crate::table::least(&[l], &BTreeSet::new()), &both[1..]);
        assert_eq!((f.entries["DHLx1"], f.least_fc["DHLx1"]), (1, 0.80));
        let two = plain(&["DHLx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R"]);
        let f = figures(&[], &[r.clone()], &[], &two);
        assert_eq!(f.entries, BTreeMap::from([("DHLx1".to_string(), 1), ("DLLx2".to_string(), 0)]));

        // A cell of several flavours with no written row still gets its own zero
        let f = figures(&[], &[r], &[], &plain(&["DHLx1_ASAP7_75t_L", "DHLx1_ASAP7_75t_SL", "DHLx1_ASAP7_75t_R"]));
        assert_eq!(f.entries, BTreeMap::from([("DHLx1_L".to_string(), 0), ("DHLx1_R".to_string(), 1), ("DHLx1_SL".to_string(), 0)]));
    }

    #[test]
    fn the_view_ratio_is_extracted_over_plain_and_needs_the_plain_value() {
        let least = |view: &str, q: f64| Least {
            cell: "DHLx1".into(),
            flavour: "R".into(),
            view: view.into(),
            corner: "tt".into(),
            age: "fresh".into(),
            qcrit: q,
            latch: "latch".into(),
            node: "MH".into(),
            held: 0,
            clock: 1,
        };
        // 1.112 / 0.701 by hand: 1.58631
        let ratios = view_ratios(&[least("extracted", 1.112)], &[least("plain", 0.701), least("extracted", 2.0)]).unwrap();
        assert!((ratios["DHLx1"] - 1.58631).abs() < 1e-5, "{ratios:?}");
        let aged = Least { age: "10y".into(), ..least("plain", 0.5) };
        let err = view_ratios(&[least("extracted", 1.112)], &[least("extracted", 1.0), aged]).unwrap_err().to_string();
        assert!(err.contains("no plain least value of DHLx1 R tt"), "{err}");
    }

    fn plain(cells: &[&str]) -> Vec<(String, String)> {
        cells.iter().map(|c| (c.to_string(), "plain".to_string())).collect()
    }

    #[test]
    fn figures_of_two_views_name_the_view_and_one_view_keeps_the_short_names() {
        let r = crate::table::tests::row("DHLx1", "MH", 0.70);
        let x = Row { view: "extracted".into(), qcrit: 1.11, ..r.clone() };
        let rows = [r.clone(), x.clone()];
        let least = crate::table::least(&rows, &BTreeSet::new());
        let cells = [("DHLx1_ASAP7_75t_R".to_string(), "plain".to_string()), ("DHLx1_ASAP7_75t_R".to_string(), "extracted".to_string())];
        let f = figures(&[], &rows, &least, &cells);
        assert_eq!(f.entries, BTreeMap::from([("DHLx1_extracted".to_string(), 1), ("DHLx1_plain".to_string(), 1)]));
        assert_eq!(f.least_fc, BTreeMap::from([("DHLx1_extracted".to_string(), 1.11), ("DHLx1_plain".to_string(), 0.70)]));
        let f = figures(&[], std::slice::from_ref(&x), &crate::table::least(std::slice::from_ref(&x), &BTreeSet::new()), &cells[1..]);
        assert_eq!((f.entries["DHLx1"], f.least_fc["DHLx1"]), (1, 1.11));
    }

    #[test]
    fn supply_text_lists_a_flip_at_lo_and_an_undecided_run_but_no_intact_one() {
        let nominal = result(0.702076, [Outcome::Intact, Outcome::Flipped], true).search.unwrap();
        let raised = SearchResult { lo: 0.694594, hi: 0.699568, estimate: 0.697081, ..nominal.clone() };
        let check = |outcome, search: Option<SearchResult>| SupplyCheck { vdd: 0.735, lo: 0.699568, hi: 0.704585, outcome, search };
        let mut fell = result(0.702076, [Outcome::Intact, Outcome::Flipped], true);
        fell.supply = Some(check(Outcome::Flipped, Some(raised)));
        let mut held = fell.clone();
        held.supply = Some(check(Outcome::Intact, None));
        let mut undecided = fell.clone();
        undecided.supply = Some(check(Outcome::Undecided, Some(SearchResult { converged: false, reason: Some("no bracket after 16 expansions".into()), ..nominal })));

        let text = supply_text(&[fell, held, undecided]);
        eprint!("{text}");
        assert!(text.contains("3 entries run once at 1.05x"), "{text}");
        assert!(text.contains("2 did not stay intact and were searched there; supply_deviations = 2"), "{text}");
        assert!(text.contains(
            "DHLx1_ASAP7_75t_R latch MH held 0 clock 0 tt fresh: Qcrit fell with the supply, flipped at 0.69957 at 0.735 V; nominal bracket 0.69957 to 0.70459, raised bracket 0.69459 to 0.69957\n"
        ), "{text}");
        assert!(text.contains("undecided at 0.735 V (the run at 0.699568 stayed undecided on every window); bracket unconverged (no bracket after 16 expansions) there"), "{text}");
        assert_eq!(text.lines().filter(|l| l.starts_with("DHLx1")).count(), 2);
    }

    #[test]
    fn no_written_entry_prints_no_resolution() {
        let f = Figures::default();
        assert!(!f.lines().iter().any(|l| l.starts_with("worst_resolution_pct")));
    }
}
