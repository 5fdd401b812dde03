//! Netlist reader

use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    /// Name with the N prefix that ngspice needs for OSDI devices
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub channel: Channel,
    pub length: String,
    pub nfin: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub pins: Vec<String>,
    pub devices: Vec<Device>,
}

impl Device {
    /// Return the two channel terminals.
    pub fn channel_nodes(&self) -> [&str; 2] {
        [&self.drain, &self.source]
    }
}

impl Subckt {
    /// Write the subcircuit in the one canonical ngspice form.
    pub fn canonical_text(&self) -> String {
        self.text_with_ports(&[])
    }

    /// Write the subcircuit with extra inner nodes appended to its ports.
    pub fn text_with_ports(&self, extra: &[String]) -> String {
        let none = std::collections::BTreeMap::new();
        self.text_with_models(extra, &none, &none)
    }

    /// Write the subcircuit with extra ports, pointing the named devices at other models
    /// and giving them extra instance parameters.
    pub fn text_with_models(
        &self,
        extra: &[String],
        models: &std::collections::BTreeMap<String, String>,
        params: &std::collections::BTreeMap<String, String>,
    ) -> String {
        let mut text = String::new();
        let mut ports = self.pins.clone();
        ports.extend(extra.iter().cloned());
        let _ = writeln!(text, ".subckt {} {}", self.name, ports.join(" "));
        for d in &self.devices {
            let _ = write!(
                text,
                "{} {} {} {} {} {} l={} nfin={}",
                d.name,
                d.drain,
                d.gate,
                d.source,
                d.bulk,
                models.get(&d.name).unwrap_or(&d.model),
                d.length,
                d.nfin
            );
            if let Some(more) = params.get(&d.name) {
                let _ = write!(text, " {more}");
            }
            text.push('\n');
        }
        let _ = writeln!(text, ".ends {}", self.name);
        text
    }

    /// SHA-256 of the canonical text: the netlist hash that the table records.
    pub fn sha256(&self) -> String {
        crate::digest::sha256_hex(self.canonical_text().as_bytes())
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }
}

/// Short cell name, without the kit suffix.
pub fn short_name(cell: &str) -> &str {
    cell.split("_ASAP7").next().unwrap_or(cell)
}

/// Read one cell subcircuit from a .cdl or ngspice netlist.
pub fn read_subckt(path: &Path, cell: &str) -> Result<Subckt> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the netlist", path.display()))?;
    parse_subckt(&text, cell).with_context(|| format!("{}: cell {}", path.display(), cell))
}

/// List the subcircuit names of a netlist, in file order.
pub fn subckt_names(path: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the netlist", path.display()))?;
    Ok(logical_lines(&text)
        .into_iter()
        .filter_map(|(_, line)| {
            let mut words = line.split_whitespace();
            match words.next() {
                Some(w) if w.eq_ignore_ascii_case(".subckt") => words.next().map(str::to_string),
                _ => None,
            }
        })
        .collect())
}

/// Join continuation lines and drop comments, keeping the first line number.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        if line.trim_start().starts_with('*') || line.trim().is_empty() {
            continue;
        }
        if let Some(rest) = line.trim_start().strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((index + 1, line.trim().to_string()));
    }
    lines
}

pub fn parse_subckt(text: &str, cell: &str) -> Result<Subckt> {
    let lines = logical_lines(text);
    let start = lines
        .iter()
        .position(|(_, l)| {
            let mut w = l.split_whitespace();
            matches!(w.next(), Some(k) if k.eq_ignore_ascii_case(".subckt")) && w.next() == Some(cell)
        })
        .with_context(|| format!("no subcircuit named {cell}"))?;
    let (_, header) = &lines[start];
    let pins: Vec<String> = header.split_whitespace().skip(2).map(str::to_string).collect();
    if pins.is_empty() {
        bail!("line {}: subcircuit {cell} has no ports", lines[start].0);
    }

    let mut devices = Vec::new();
    let mut ended = false;
    for (number, line) in &lines[start + 1..] {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0];
        if first.eq_ignore_ascii_case(".ends") {
            ended = true;
            break;
        }
        if first.starts_with('.') {
            bail!("line {number}: unexpected '{first}' inside subcircuit {cell}");
        }
        devices.push(parse_device(&words).with_context(|| format!("line {number}: '{line}'"))?);
    }
    if !ended {
        bail!("subcircuit {cell} has no .ends");
    }
    if devices.is_empty() {
        bail!("subcircuit {cell} has no devices");
    }
    Ok(Subckt { name: cell.to_string(), pins, devices })
}

pub(crate) fn parse_device(words: &[&str]) -> Result<Device> {
    let name = words[0];
    let lead = name.chars().next().unwrap_or(' ').to_ascii_uppercase();
    if lead != 'M' && lead != 'N' {
        bail!("device {name} is not a transistor");
    }
    if words.len() < 6 {
        bail!("transistor {name} needs drain, gate, source, bulk and model");
    }
    let model = words[5].to_string();
    let channel = if model.starts_with("nmos") {
        Channel::N
    } else if model.starts_with("pmos") {
        Channel::P
    } else {
        bail!("transistor {name} has unknown model {model}");
    };

    let mut length = None;
    let mut nfin = None;
    for param in &words[6..] {
        let (key, value) = param
            .split_once('=')
            .with_context(|| format!("parameter '{param}' has no value"))?;
        if value.is_empty() {
            bail!("parameter '{key}' has no value");
        }
        match key.to_ascii_lowercase().as_str() {
            "l" => length = Some(value.to_string()),
            "nfin" => nfin = Some(value.to_string()),
            "w" => {}
            other => bail!("transistor {name} has unknown parameter '{other}'"),
        }
    }

    // Prefix N: ngspice binds OSDI devices to names that start with N
    let name = if lead == 'N' { name.to_string() } else { format!("N{name}") };
    Ok(Device {
        name,
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        bulk: words[4].to_string(),
        model,
        channel,
        length: length.with_context(|| format!("transistor {} has no l", words[0]))?,
        nfin: nfin.with_context(|| format!("transistor {} has no nfin", words[0]))?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const CDL: &str = ".SUBCKT INVx1_ASAP7_75t_R A Y VDD VSS\nMM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3\nMM1 Y A VDD VDD pmos_rvt w=81.0n l=20n\n+ nfin=3\n.ENDS\n";

    #[test]
    fn reads_continuation_and_prefixes_names() {
        let s = parse_subckt(CDL, "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(s.pins, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(s.devices[1].name, "NMM1");
        assert_eq!(s.devices[1].nfin, "3");
        assert_eq!(s.devices[1].channel, Channel::P);
    }

    #[test]
    fn missing_length_fails() {
        let bad = CDL.replace(" l=20n nfin=3\nMM1", " nfin=3\nMM1");
        let err = parse_subckt(&bad, "INVx1_ASAP7_75t_R").unwrap_err();
        assert!(format!("{err:#}").contains("no l"), "{err:#}");
    }

    #[test]
    fn missing_ends_fails() {
        let bad = CDL.replace(".ENDS\n", "");
        assert!(parse_subckt(&bad, "INVx1_ASAP7_75t_R").is_err());
    }

    #[test]
    fn unknown_cell_fails() {
        assert!(parse_subckt(CDL, "NAND2x1_ASAP7_75t_R").is_err());
    }
}
