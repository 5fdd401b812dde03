//! Netlist views

use anyhow::{bail, Result};

/// The netlist a cell is simulated from: the kit's plain schematic or its layout extraction.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum View {
    Plain,
    Extracted,
}

/// Every view, in table order
pub const ALL: [View; 2] = [View::Plain, View::Extracted];

/// View of a run that names none
pub const DEFAULT: View = View::Plain;

impl View {
    /// Read a view by its name, as `--views` and `cells.toml` give it.
    pub fn parse(text: &str) -> Result<View> {
        match ALL.iter().find(|v| v.name() == text) {
            Some(v) => Ok(*v),
            None => bail!("no view {text}: a view is plain or extracted"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            View::Plain => "plain",
            View::Extracted => "extracted",
        }
    }
}

impl std::fmt::Display for View {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str(self.name())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn views_are_read_by_name_and_others_fail() {
        assert_eq!(View::parse("plain").unwrap(), View::Plain);
        assert_eq!(View::parse("extracted").unwrap(), View::Extracted);
        assert!(View::parse("Extracted").is_err());
        assert!(View::parse("").is_err());
    }
}
