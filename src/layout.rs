//! Extracted netlists

use crate::netlist::Subckt;
use anyhow::{bail, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Resistors below this value, ohm, are written as 0 V sources
pub const SHORT_OHMS: f64 = 1e-3;

/// One cell as the kit extracted it from its layout, matched with its plain netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Layout {
    /// The kit's `.sp` file
    pub file: PathBuf,
    /// SHA-256 of the cell's text in that file: its subcircuit and the RC subcircuits it instantiates
    pub sha: String,
    /// Merged graph: nets collapsed, fingers merged, every net and device under its plain name, pins in the plain order
    pub merged: Subckt,
    /// Resistors below 1 milliohm, written as 0 V sources
    pub shorted: usize,
}

impl Layout {
    /// Read a cell from the kit's `.sp` file and match it with the plain subcircuit of the same name.
    pub fn read(sp: &Path, plain: &Subckt) -> Result<Layout> {
        let text = std::fs::read_to_string(sp)?;
        Layout::parse(&text, sp, plain)
    }

    /// Read a cell from the text of an `.sp` file.
    pub fn parse(_text: &str, _file: &Path, plain: &Subckt) -> Result<Layout> {
        bail!("{}: the extracted view is not built yet", plain.name)
    }

    /// Node inside the subcircuit at which a plain net is struck and read.
    pub fn terminal(&self, net: &str) -> Result<&str> {
        bail!("{}: no terminal for {net}", self.merged.name)
    }

    /// Every node inside the subcircuit that belongs to a plain net.
    pub fn terminals(&self, net: &str) -> Result<&[String]> {
        bail!("{}: no terminals for {net}", self.merged.name)
    }

    /// Extracted devices (fingers) of a merged device, by its plain name.
    pub fn fingers(&self, device: &str) -> Result<&[String]> {
        bail!("{}: no fingers for {device}", self.merged.name)
    }

    /// Write the cell as ngspice reads it: its RC subcircuits, then the cell subcircuit with the
    /// plain pins and each extra plain net appended as a port at its terminal, the named merged
    /// devices' fingers pointed at other models and given extra instance parameters.
    pub fn text(
        &self,
        _extra: &[String],
        _models: &BTreeMap<String, String>,
        _params: &BTreeMap<String, String>,
    ) -> Result<String> {
        bail!("{}: the extracted view is not built yet", self.merged.name)
    }
}
