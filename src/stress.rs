//! NBTI stress set

use crate::card::ModelCard;
use crate::cell::Cell;
use crate::deck::{ModelCopy, SETTLED_SHARE};
use crate::netlist::Channel;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

impl Cell {
    /// Nodes that a PMOS gate or channel touches, measured in every reference run for the stress set.
    pub fn pmos_nodes(&self) -> Vec<String> {
        let mut nodes: Vec<String> = self
            .subckt
            .devices
            .iter()
            .filter(|d| d.channel == Channel::P)
            .flat_map(|d| [d.gate.clone(), d.drain.clone(), d.source.clone()])
            .collect();
        nodes.sort();
        nodes.dedup();
        nodes
    }

    /// Name the PMOS under NBTI stress: gate low and the higher channel terminal high.
    ///
    /// Low and high are the outcome rule's 80% of the swing, read on the node voltages that
    /// the reference run measured before the strike.
    pub fn stressed_devices(&self, voltages: &BTreeMap<String, f64>, vdd: f64) -> Result<Vec<String>> {
        let volts = |node: &str| -> Result<f64> {
            let v = *voltages.get(node).with_context(|| format!("{}: no voltage of node {node} before the strike", self.subckt.name))?;
            anyhow::ensure!(v.is_finite(), "{}: node {node} reads {v} before the strike", self.subckt.name);
            Ok(v)
        };
        let mut stressed = Vec::new();
        for device in self.subckt.devices.iter().filter(|d| d.channel == Channel::P) {
            let gate_low = volts(&device.gate)? <= (1.0 - SETTLED_SHARE) * vdd;
            let source_high = volts(&device.drain)?.max(volts(&device.source)?) >= SETTLED_SHARE * vdd;
            if gate_low && source_high {
                stressed.push(device.name.clone());
            }
        }
        Ok(stressed)
    }
}

/// Read the node voltages of a reference run by node name.
pub fn node_voltages(cell: &Cell, values: &BTreeMap<String, f64>) -> Result<BTreeMap<String, f64>> {
    cell.pmos_nodes()
        .into_iter()
        .enumerate()
        .map(|(k, node)| {
            let v = values.get(&format!("node_{k}")).copied().with_context(|| format!("the reference run did not measure node {node}"))?;
            Ok((node, v))
        })
        .collect()
}

/// One age at one corner: the threshold shift and the PMOS model copy that stressed devices use.
#[derive(Clone, Debug, PartialEq)]
pub struct AgeShift {
    pub name: String,
    pub dvth_mv: f64,
    pub ageing_sha: String,
    /// PMOS model of the cells, which the copy was made from
    pub base: String,
    pub copy: ModelCopy,
}

impl AgeShift {
    /// Copy the cells' PMOS model of a card with `dvtshift` raised by the shift.
    ///
    /// A positive `dvtshift` raises the magnitude of the PMOS threshold in BSIM-CMG.
    pub fn new(name: &str, dvth_mv: f64, ageing_sha: &str, base: &ModelCard) -> Result<AgeShift> {
        // Round as the table does, so that a rerun from the table's value writes the same deck
        let dvth_mv = (dvth_mv * 1e4).round() / 1e4;
        let raised = base.value("dvtshift")? + dvth_mv * 1e-3;
        let copy = base.copy_with(&format!("{}_nbti_{name}", base.name), "dvtshift", raised)?;
        Ok(AgeShift {
            name: name.to_string(),
            dvth_mv,
            ageing_sha: ageing_sha.to_string(),
            base: base.name.clone(),
            copy: ModelCopy::from(&copy),
        })
    }
}

/// Name the one PMOS model that the cells use, which ageing copies.
pub fn pmos_model(cells: &[Cell]) -> Result<String> {
    let mut models: Vec<&str> = cells
        .iter()
        .flat_map(|c| c.subckt.devices.iter())
        .filter(|d| d.channel == Channel::P)
        .map(|d| d.model.as_str())
        .collect();
    models.sort();
    models.dedup();
    match models.as_slice() {
        [one] => Ok(one.to_string()),
        [] => bail!("the cells have no PMOS to age"),
        several => bail!("the cells use several PMOS models ({}); ageing copies one", several.join(", ")),
    }
}

/// Ages of one cell among ages made for several PMOS models: those copied from its own model.
pub fn shifts_of<'s>(shifts: &'s BTreeMap<String, Vec<AgeShift>>, cell: &Cell, corner: &str) -> Result<&'s [AgeShift]> {
    if shifts.is_empty() {
        return Ok(&[]);
    }
    let model = pmos_model(std::slice::from_ref(cell))?;
    shifts
        .get(&model)
        .map(Vec::as_slice)
        .with_context(|| format!("{}: no ages were made from its PMOS model {model} at {corner}", cell.subckt.name))
}

/// An aged entry: its age and the devices under stress in its fresh reference run.
#[derive(Clone, Debug, PartialEq)]
pub struct Aged<'a> {
    pub shift: &'a AgeShift,
    pub stressed: Vec<String>,
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::kit::{CellKind, PinRoles};

    /// A cell of two PMOS: one from VDD to n1 gated by g1, one between n1 and n2 gated by g2.
    fn two_pmos() -> Cell {
        let text = ".SUBCKT TWO g1 g2 n2 VDD VSS\nMM1 n1 g1 VDD VDD pmos_rvt w=27n l=20n nfin=1\nMM2 n2 g2 n1 VDD pmos_rvt w=27n l=20n nfin=1\nMM3 n2 g2 VSS VSS nmos_rvt w=27n l=20n nfin=1\n.ENDS\n";
        let subckt = crate::netlist::parse_subckt(text, "TWO").unwrap();
        Cell { netlist_sha: subckt.sha256(), subckt, roles: roles(), latches: Vec::new(), joined: Vec::new(), probes: Vec::new(), view: crate::view::View::Plain, layout: None }
    }

    fn roles() -> PinRoles {
        PinRoles {
            cell: "TWO".into(),
            kind: CellKind::Latch,
            clock: "g1".into(),
            data: "g2".into(),
            output: "n2".into(),
            scan_enable: None,
            scan_in: None,
            preset_clear: Vec::new(),
        }
    }

    fn volts(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    /// The cell of two PMOS with its devices on another threshold flavour's models.
    fn two_pmos_of(models: &str) -> Cell {
        let mut cell = two_pmos();
        for device in &mut cell.subckt.devices {
            device.model = device.model.replace("rvt", models);
        }
        cell
    }

    fn shift(base: &str, dvth_mv: f64) -> AgeShift {
        let copy = ModelCopy { name: format!("{base}_nbti_10y"), kind: "bsimcmg_va".into(), params: Vec::new() };
        AgeShift { name: "10y".into(), dvth_mv, ageing_sha: "a".into(), base: base.into(), copy }
    }

    #[test]
    fn each_cell_takes_the_ages_of_its_own_pmos_model() {
        let shifts = BTreeMap::from([
            ("pmos_lvt".to_string(), vec![shift("pmos_lvt", 53.55)]),
            ("pmos_rvt".to_string(), vec![shift("pmos_rvt", 50.67)]),
            ("pmos_slvt".to_string(), vec![shift("pmos_slvt", 56.31)]),
        ]);
        for (models, dvth_mv) in [("rvt", 50.67), ("lvt", 53.55), ("slvt", 56.31)] {
            let found = shifts_of(&shifts, &two_pmos_of(models), "tt").unwrap();
            assert_eq!((found.len(), found[0].base.as_str(), found[0].dvth_mv), (1, format!("pmos_{models}").as_str(), dvth_mv));
        }

        // A fresh run has no ages; a model with none fails, naming it
        assert!(shifts_of(&BTreeMap::new(), &two_pmos(), "tt").unwrap().is_empty());
        let only_lvt = BTreeMap::from([("pmos_lvt".to_string(), vec![shift("pmos_lvt", 53.55)])]);
        let message = shifts_of(&only_lvt, &two_pmos(), "ss").unwrap_err().to_string();
        assert!(message.contains("TWO: no ages were made from its PMOS model pmos_rvt at ss"), "{message}");
    }

    #[test]
    fn pmos_nodes_are_gates_and_channels() {
        assert_eq!(two_pmos().pmos_nodes(), ["VDD", "g1", "g2", "n1", "n2"]);
    }

    #[test]
    fn stress_needs_the_gate_low_and_the_source_high() {
        // At 0.7 V the gate is low at or below 0.14 V and a channel terminal high at or above 0.56 V
        let cell = two_pmos();
        let stressed = |g1: f64, n1: f64, n2: f64| {
            let v = volts(&[("VDD", 0.7), ("g1", g1), ("g2", 0.0), ("n1", n1), ("n2", n2)]);
            cell.stressed_devices(&v, 0.7).unwrap()
        };
        assert_eq!(stressed(0.1399, 0.7, 0.7), ["NMM1", "NMM2"]);
        assert_eq!(stressed(0.1401, 0.7, 0.7), ["NMM2"], "gate just above the low limit");
        assert_eq!(stressed(0.0, 0.5601, 0.0), ["NMM1", "NMM2"], "n1 high enough for MM2");
        assert_eq!(stressed(0.0, 0.5599, 0.0), ["NMM1"], "n1 just below the high limit");

        // The higher terminal counts, on either side of the channel
        assert_eq!(stressed(0.0, 0.0, 0.7), ["NMM1", "NMM2"]);
        assert_eq!(stressed(0.0, 0.7, 0.0), ["NMM1", "NMM2"]);
    }

    #[test]
    fn a_missing_or_garbled_voltage_fails() {
        let cell = two_pmos();
        let missing = volts(&[("VDD", 0.7), ("g1", 0.0), ("g2", 0.0), ("n1", 0.7)]);
        let message = cell.stressed_devices(&missing, 0.7).unwrap_err().to_string();
        assert!(message.contains("no voltage of node n2"), "{message}");
        let garbled = volts(&[("VDD", 0.7), ("g1", f64::NAN), ("g2", 0.0), ("n1", 0.7), ("n2", 0.7)]);
        assert!(cell.stressed_devices(&garbled, 0.7).unwrap_err().to_string().contains("node g1 reads NaN"));
    }
}
