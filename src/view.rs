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

/// Read a list of views, each given once.
pub fn parse_list(names: &[String]) -> Result<Vec<View>> {
    let mut list = Vec::new();
    for name in names {
        let view = View::parse(name)?;
        if list.contains(&view) {
            bail!("view {name} is given twice");
        }
        list.push(view);
    }
    Ok(list)
}

/// Name of a cell in one view, as provenance and progress name it: the plain view keeps the kit name.
pub fn cell_id(cell: &str, view: View) -> String {
    match view {
        View::Plain => cell.to_string(),
        _ => format!("{cell} {view}"),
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

    #[test]
    fn a_view_list_keeps_its_order_and_refuses_a_repeat() {
        let list = |names: &[&str]| parse_list(&names.iter().map(|n| n.to_string()).collect::<Vec<_>>());
        assert_eq!(list(&["extracted", "plain"]).unwrap(), [View::Extracted, View::Plain]);
        assert_eq!(list(&["plain", "plain"]).unwrap_err().to_string(), "view plain is given twice");
        assert_eq!(list(&["plain", "layout"]).unwrap_err().to_string(), "no view layout: a view is plain or extracted");
    }
}
