//! Decks of an entry

use crate::cell::{Cell, Entry};
use crate::config::{Options, Pulse};
use crate::corners::Corner;
use crate::deck::{self, AgedDeck, CellDeck, Provenance, Strike};
use crate::engine::{Engine, Fork, BASE_CHARGE, PAUSE_BEFORE_PS};
use crate::nbti::FRESH;
use crate::pool::Pool;
use crate::search::Polarity;
use crate::stress::{AgeShift, Aged};
use anyhow::Result;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Threshold shifts of one cell's devices: a Monte Carlo sample, or one device alone.
#[derive(Clone, Debug, PartialEq)]
pub struct Varied {
    /// Written in the deck header, such as `Monte Carlo sample 3 of seed 1`
    pub label: String,
    /// `delvtrand` by device name, V
    pub delvtrand: BTreeMap<String, f64>,
}

/// Everything one corner's simulations share.
#[derive(Clone)]
pub struct CornerRun<'a> {
    pub corner: &'a Corner,
    pub options: &'a Options,
    pub pulse: &'a Pulse,
    pub osdi: &'a Path,
    pub provenance: BTreeMap<String, Provenance>,
    pub pool: &'a Pool,
    pub deck_dir: PathBuf,
    /// Ages run after each fresh entry, by the PMOS model they copy; empty for a fresh run
    pub ages: BTreeMap<String, Vec<AgeShift>>,
}

impl CornerRun<'_> {
    /// Ages of one cell, made from copies of its own PMOS model; empty for a fresh run.
    pub fn ages_of(&self, cell: &Cell) -> Result<&[AgeShift]> {
        crate::stress::shifts_of(&self.ages, cell, &self.corner.name)
    }

    /// Render one deck of an entry: a search deck, or the playback deck that is written out.
    #[allow(clippy::too_many_arguments)]
    pub fn render(
        &self,
        cell: &Cell,
        entry: &Entry,
        aged: Option<&Aged>,
        kind: &'static str,
        charge: f64,
        polarity: Polarity,
        window: u32,
    ) -> Result<deck::Deck> {
        self.render_varied(cell, entry, aged, None, kind, charge, polarity, window)
    }

    /// Render one deck of an entry with threshold shifts on its devices.
    #[allow(clippy::too_many_arguments)]
    pub fn render_varied(
        &self,
        cell: &Cell,
        entry: &Entry,
        aged: Option<&Aged>,
        varied: Option<&Varied>,
        kind: &'static str,
        charge: f64,
        polarity: Polarity,
        window: u32,
    ) -> Result<deck::Deck> {
        let c = self;
        let timing = deck::timing_at(entry.depth, entry.clock, c.pulse, window, entry.strike_offset);
        let mut ports = cell.subckt.pins.clone();
        ports.extend(cell.probes.iter().cloned());

        // Point the stressed devices at the aged copy
        let models: BTreeMap<String, String> = aged
            .map(|a| a.stressed.iter().map(|d| (d.clone(), a.shift.copy.name.clone())).collect())
            .unwrap_or_default();
        let params: BTreeMap<String, String> = varied
            .map(|v| v.delvtrand.iter().map(|(d, shift)| (d.clone(), format!("delvtrand={shift:e}"))).collect())
            .unwrap_or_default();
        let subckt = cell.subckt_text(&cell.probes, &models, &params)?;

        // Name inner nodes through the instance; an extracted net is seeded on every terminal
        let mut nodeset = Vec::new();
        for (net, bit) in &entry.nodeset {
            let level = if *bit { c.corner.vdd } else { 0.0 };
            nodeset.extend(cell.seed_nodes(net, &ports)?.into_iter().map(|name| (name, level)));
        }
        let nodes = if charge == 0.0 {
            cell.pmos_nodes().iter().map(|n| cell.read_node(n, &ports)).collect::<Result<Vec<_>>>()?
        } else {
            Vec::new()
        };
        let aged_deck = aged.map(|a| AgedDeck {
            age: a.shift.name.clone(),
            dvth_mv: a.shift.dvth_mv,
            base: a.shift.base.clone(),
            model: a.shift.copy.clone(),
            stressed: a.stressed.clone(),
        });
        let deck = CellDeck {
            kind,
            engine: c.pool.engine.name(),
            cell: &cell.subckt.name,
            latch: &entry.latch,
            node: &entry.node,
            held: entry.held as u8,
            clock: entry.clock as u8,
            corner: &c.corner.name,
            card: c.corner.card.display().to_string(),
            osdi: c.osdi.display().to_string(),
            provenance: &c.provenance[&cell.id()],
            options: c.options,
            temp: c.corner.temp,
            vdd: c.corner.vdd,
            subckt: subckt.trim_end(),
            ports,
            sources: cell.stimulus().sources(&timing, entry.held, c.corner.vdd),
            strike: Strike::new(&entry.node, polarity, charge, c.pulse, timing.strike),
            unit_coulombs: c.corner.unit.coulombs,
            pre: timing.strike - 1.0,
            stop: timing.stop,
            judged: entry.judged.clone(),
            nodeset,
            expected: entry.expected.iter().map(|&b| b as u8).collect(),
            aged: aged_deck,
            variation: varied.map(|v| v.label.clone()),
            nodes,
            view_note: cell.layout.as_ref().map(|l| {
                format!("extracted view of {}: {} resistors below 1 milliohm written as 0 V sources", l.file.display(), l.shorted)
            }),
            strike_note: entry.strike_offset.map(|offset| strike_note(&timing, offset)),
            unchecked: entry.unchecked.clone(),
        };
        let age = aged.map_or(FRESH, |a| a.shift.name.as_str());
        let at = entry.strike_offset.map_or(String::new(), |o| format!(" at {o:+} ps"));
        let mut label = format!("{} {age}{at} q={charge:.5} {} window x{window}", entry.label(&c.corner.name), polarity.name());
        if let Some(v) = varied {
            label.push_str(&format!(" {}", v.label));
        }
        let mut rendered = deck::render_cell(label, &deck)?;

        // Run a search charge in the first window as a fork of the entry's base deck
        if matches!(c.pool.engine, Engine::Shared(_)) && kind == "search" && window == 1 {
            rendered.fork = Some(fork(&deck)?);
        }
        Ok(rendered)
    }
}

/// Say where a window deck strikes: the offset, the edge it counts from and its direction.
fn strike_note(timing: &deck::Timing, offset: f64) -> String {
    let edge = deck::last_edge(timing);
    let rises = timing.clock_edges.last().is_some_and(|&(_, level)| level);
    let sense = if rises { "rise" } else { "fall" };
    format!("at {}p, {offset:+} ps after the clock {sense} that starts at {edge}p", timing.strike)
}

/// Describe a search deck as a fork: its base deck, the same deck at the base charge in the
/// sink polarity, and the strike amplitude that the deck's `i0` gives its own charge.
///
/// Both come from the deck's own strike, never from the entry, so the fork strikes what the
/// deck, its cache key, strikes.
fn fork(deck: &CellDeck) -> Result<Fork> {
    let strike = &deck.strike;
    let base = CellDeck {
        strike: Strike { polarity: Polarity::Sink.name(), charge: BASE_CHARGE, ..strike.clone() },
        nodes: Vec::new(),
        ..deck.clone()
    };
    let source = strike.polarity == Polarity::Source.name();
    let sign = if source { -1.0 } else { 1.0 };
    let amplitude = sign * strike.charge * strike.scale * deck.unit_coulombs / (strike.tau_fall * 1e-12 - strike.tau_rise * 1e-12);
    let t = strike.time;
    Ok(Fork {
        base: deck::render_cell(String::new(), &base)?.text,
        pause_ps: t - PAUSE_BEFORE_PS,
        strike_ps: t,
        alter: format!("alter @istrike[exp] = [ 0 {amplitude:e} {t}p {}p {t}p {}p ]", strike.tau_rise, strike.tau_fall),
        negate_charge: source,
    })
}
