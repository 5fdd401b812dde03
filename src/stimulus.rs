//! Stimulus levels

use crate::deck::{Source, Timing};
use crate::finder::{Graph, Latch, Level};
use crate::kit::PinRoles;
use std::collections::BTreeMap;

/// Inputs of one cell: the pins the stimulus drives and the latches it writes.
#[derive(Clone, Copy, Debug)]
pub struct Stimulus<'a> {
    pub roles: &'a PinRoles,
    pub latches: &'a [Latch],
}

impl Stimulus<'_> {
    /// Input levels in time order: clock edges and the data flip.
    fn input_phases(&self, timing: &Timing, held: bool) -> Vec<BTreeMap<String, bool>> {
        let mut events: Vec<(f64, Option<bool>, Option<bool>)> =
            timing.clock_edges.iter().map(|&(t, level)| (t, Some(level), None)).collect();
        events.push((timing.data_flip, None, Some(!held)));
        events.sort_by(|a, b| a.0.total_cmp(&b.0));

        let (mut clock, mut data) = (timing.clock_start, held);
        let mut phases = vec![self.inputs(clock, data)];
        for (_, c, d) in events {
            clock = c.unwrap_or(clock);
            data = d.unwrap_or(data);
            phases.push(self.inputs(clock, data));
        }
        phases
    }

    /// Levels of every driven pin: the held ones, as the finder takes them, with clock, data and scan input.
    fn inputs(&self, clock: bool, data: bool) -> BTreeMap<String, bool> {
        let mut inputs = self.roles.held();
        inputs.insert(self.roles.clock.clone(), clock);
        inputs.insert(self.roles.data.clone(), data);
        if let Some(si) = &self.roles.scan_in {
            inputs.insert(si.clone(), !data);
        }
        inputs
    }

    /// Settle the switch-level model through the stimulus up to the strike.
    pub fn settle(&self, graph: &Graph, timing: &Timing, held: bool) -> BTreeMap<String, Level> {
        let mut levels = BTreeMap::new();
        for phase in self.input_phases(timing, held) {
            graph.settle(&phase, &mut levels);
        }
        levels
    }

    /// Levels of every node after each phase of the stimulus, from the start to the last edge.
    pub fn phase_levels(&self, graph: &Graph, timing: &Timing, held: bool) -> Vec<BTreeMap<String, Level>> {
        let mut levels = BTreeMap::new();
        self.input_phases(timing, held)
            .iter()
            .map(|phase| {
                graph.settle(phase, &mut levels);
                levels.clone()
            })
            .collect()
    }

    /// Levels of every signal node at time zero, where the switch-level model knows them.
    ///
    /// Every known node is given, stack nodes too, not just the judged ones: with
    /// only the pair and output set, ngspice found no operating point at ff for
    /// DFFLQx4 (node QN), SDFHx1 (the scan multiplexer) and ICGx3 (gclkn).
    pub fn initial_levels(&self, graph: &Graph, timing: &Timing, held: bool) -> Vec<(String, bool)> {
        self.seeded_levels(graph, timing, held, &BTreeMap::new())
    }

    /// Levels at time zero of a window deck, where every latch behind the one at `depth` holds
    /// what it captures from the held bit by the end of the stimulus.
    pub fn window_levels(&self, graph: &Graph, timing: &Timing, held: bool, depth: usize) -> anyhow::Result<Vec<(String, bool)>> {
        let captured = self.settle(graph, timing, held);
        let mut seeds = BTreeMap::new();
        for latch in self.latches.iter().filter(|l| l.depth > depth) {
            for node in latch.pair() {
                let level = captured.get(node).copied().unwrap_or(Level::Unknown);
                anyhow::ensure!(level.bit().is_some(), "the stimulus leaves {node} of the {} unknown at its end", latch.name);
                seeds.insert(node.to_string(), level);
            }
        }
        Ok(self.seeded_levels(graph, timing, held, &seeds))
    }

    /// Levels at time zero, with a latch that nothing has written yet seeded from `seeds`, else as at power-up.
    fn seeded_levels(&self, graph: &Graph, timing: &Timing, held: bool, seeds: &BTreeMap<String, Level>) -> Vec<(String, bool)> {
        let mut levels = BTreeMap::new();
        let phases = self.input_phases(timing, held);
        let Some(first) = phases.first() else { return Vec::new() };
        graph.settle(first, &mut levels);

        // Seed a latch that nothing has written yet; the stimulus writes it later
        for latch in self.latches {
            if latch.pair().iter().all(|n| levels.get(*n).copied().unwrap_or(Level::Unknown) == Level::Unknown) {
                let seed = |node: &str, power_up: Level| seeds.get(node).copied().unwrap_or(power_up);
                levels.insert(latch.keeper_node.clone(), seed(&latch.keeper_node, Level::Low));
                levels.insert(latch.partner.clone(), seed(&latch.partner, Level::High));
            }
        }
        graph.settle(first, &mut levels);
        let stacks = graph.stack_levels(&levels);
        graph
            .signals
            .iter()
            .filter(|n| !first.contains_key(*n))
            .filter_map(|n| levels.get(n).and_then(|l| l.bit()).map(|bit| (n.clone(), bit)))
            .chain(stacks.into_iter().filter_map(|(n, l)| l.bit().map(|bit| (n, bit))))
            .collect()
    }

    /// Sources of the stimulus for one entry.
    pub fn sources(&self, timing: &Timing, held: bool, vdd: f64) -> Vec<Source> {
        let data_edges = [(timing.data_flip, !held)];
        let mut sources = vec![
            Source::from_edges(&self.roles.clock, timing.clock_start, &timing.clock_edges, timing.ramp, vdd),
            Source::from_edges(&self.roles.data, held, &data_edges, timing.ramp, vdd),
        ];
        if let Some(se) = &self.roles.scan_enable {
            sources.push(Source::constant(se, false, vdd));
        }
        if let Some(si) = &self.roles.scan_in {
            sources.push(Source::from_edges(si, !held, &[(timing.data_flip, held)], timing.ramp, vdd));
        }
        for (pin, level) in &self.roles.preset_clear {
            sources.push(Source::constant(pin, *level, vdd));
        }
        sources
    }
}
