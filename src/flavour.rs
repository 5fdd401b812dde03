//! Threshold flavours

use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

/// A threshold flavour of the kit's cells: R, L or SL.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Flavour {
    R,
    L,
    SL,
}

/// Every flavour, in the kit's order
pub const ALL: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

/// Flavour of a cell list that names none
pub const DEFAULT: Flavour = Flavour::R;

/// Cell-name infix before the flavour suffix
const INFIX: &str = "_ASAP7_75t_";

impl Flavour {
    /// Read a flavour by its cell-name suffix, as `--flavours` and `cells.toml` give it.
    pub fn parse(text: &str) -> Result<Flavour> {
        match ALL.iter().find(|f| f.name() == text) {
            Some(f) => Ok(*f),
            None => bail!("no flavour {text}: the kit has R, L and SL"),
        }
    }

    /// Suffix of the cell names: R, L or SL.
    pub fn name(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        }
    }

    /// Device-model infix: rvt, lvt or slvt.
    pub fn models(self) -> &'static str {
        match self {
            Flavour::R => "rvt",
            Flavour::L => "lvt",
            Flavour::SL => "slvt",
        }
    }

    /// Name of the flavour's Liberty libraries: RVT, LVT or SLVT.
    pub fn liberty_tag(self) -> String {
        self.models().to_ascii_uppercase()
    }

    /// Full kit name of a cell, such as `DHLx1_ASAP7_75t_L`.
    pub fn cell(self, short: &str) -> String {
        format!("{short}{INFIX}{}", self.name())
    }

    /// The flavour's plain netlist of every cell.
    pub fn netlist(self, pdk_root: &Path) -> PathBuf {
        pdk_root.join(format!("asap7/netlist/asap7sc7p5t_28_{}.cdl", self.name()))
    }

    /// The flavour's netlist of every cell as extracted from its layout.
    pub fn extracted(self, pdk_root: &Path) -> PathBuf {
        pdk_root.join(format!("asap7/netlist/asap7sc7p5t_28_{}.sp", self.name()))
    }

    /// The flavour's sequential Liberty of one kit corner (TT, FF or SS).
    pub fn liberty(self, flow_home: &Path, corner: &str) -> PathBuf {
        flow_home.join(format!("platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_{}_{corner}_nldm_220123.lib", self.liberty_tag()))
    }

    /// Flavour of a full kit cell name, None for a name without the kit's suffix.
    pub fn of_cell(full: &str) -> Option<Flavour> {
        let (_, suffix) = full.rsplit_once(INFIX)?;
        ALL.iter().copied().find(|f| f.name() == suffix)
    }
}

impl std::fmt::Display for Flavour {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str(self.name())
    }
}

/// Flavour name of a full cell name as the table writes it; empty for a name without the kit's suffix.
pub fn flavour_name(full: &str) -> &'static str {
    Flavour::of_cell(full).map_or("", Flavour::name)
}

/// Short name and flavour name of a full cell name, as the table writes them.
pub fn cell_and_flavour(full: &str) -> (String, String) {
    (crate::netlist::short_name(full).to_string(), flavour_name(full).to_string())
}

/// Read a `--flavours` selection, keeping the given order and refusing a repeat.
pub fn parse_list(names: &[String]) -> Result<Vec<Flavour>> {
    let mut list = Vec::new();
    for name in names {
        let flavour = Flavour::parse(name)?;
        if list.contains(&flavour) {
            bail!("flavour {name} is given twice");
        }
        list.push(flavour);
    }
    Ok(list)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_flavour_names_its_netlist_liberty_and_models() {
        let (pdk, flow) = (Path::new("/opt/pdk"), Path::new("/opt/orfs/flow"));
        assert_eq!(Flavour::L.netlist(pdk), PathBuf::from("/opt/pdk/asap7/netlist/asap7sc7p5t_28_L.cdl"));
        assert_eq!(
            Flavour::SL.liberty(flow, "SS"),
            PathBuf::from("/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib")
        );
        assert_eq!(Flavour::R.liberty_tag(), "RVT");
        assert_eq!([Flavour::R.models(), Flavour::L.models(), Flavour::SL.models()], ["rvt", "lvt", "slvt"]);
        assert_eq!(Flavour::SL.cell("DHLx1"), "DHLx1_ASAP7_75t_SL");
    }

    #[test]
    fn a_cell_name_gives_its_flavour() {
        assert_eq!(Flavour::of_cell("DHLx1_ASAP7_75t_SL"), Some(Flavour::SL));
        assert_eq!(Flavour::of_cell("DHLx1_ASAP7_75t_L"), Some(Flavour::L));
        assert_eq!(Flavour::of_cell("DHLx1_ASAP7_75t_R"), Some(Flavour::R));
        assert_eq!(Flavour::of_cell("DHLx1_ASAP7_75t_XL"), None);
        assert_eq!(Flavour::of_cell("DHLx1_ASAP7_75t_LVT"), None, "a suffix must be the whole flavour name");
        assert_eq!(Flavour::of_cell("DHLx1_ASAP7_75t_SLx"), None);
        assert_eq!(Flavour::of_cell("DHLx1"), None);
        assert_eq!(flavour_name("TWO"), "");
    }

    #[test]
    fn a_list_keeps_its_order_and_refuses_an_unknown_or_repeated_flavour() {
        let list = parse_list(&["SL".to_string(), "R".to_string()]).unwrap();
        assert_eq!(list, [Flavour::SL, Flavour::R]);
        let unknown = parse_list(&["LVT".to_string()]).unwrap_err().to_string();
        assert!(unknown.contains("no flavour LVT"), "{unknown}");
        let twice = parse_list(&["L".to_string(), "L".to_string()]).unwrap_err().to_string();
        assert!(twice.contains("flavour L is given twice"), "{twice}");
        assert!(Flavour::parse("l").is_err(), "a flavour is named in capitals, as the cell names give it");
    }
}
