//! Run configuration

use crate::flavour::{parse_list, Flavour};
use anyhow::{bail, Context, Result};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};
use std::path::Path;
use toml::Spanned;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Method {
    Trap,
    Gear,
}

impl Method {
    fn as_str(&self) -> &'static str {
        match self {
            Method::Trap => "trap",
            Method::Gear => "gear",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Options {
    pub reltol: f64,
    pub abstol: f64,
    pub method: Method,
    pub maxstep_ps: f64,
}

impl Options {
    /// Read back an option summary as written in the table.
    pub fn from_summary(text: &str) -> Result<Options> {
        let method = text
            .split_whitespace()
            .find_map(|word| word.strip_prefix("method="))
            .with_context(|| format!("options \"{text}\": no method"))?;
        let method = match method {
            "trap" => Method::Trap,
            "gear" => Method::Gear,
            other => bail!("options \"{text}\": method {other} is neither trap nor gear"),
        };
        let values = summary_values(
            &text.replace(&format!("method={}", method.as_str()), ""),
            &[("reltol", ""), ("abstol", ""), ("maxstep", "ps")],
        )?;
        if values.iter().any(|v| *v <= 0.0) {
            bail!("options \"{text}\": every tolerance and step must be positive");
        }
        Ok(Options { reltol: values[0], abstol: values[1], method, maxstep_ps: values[2] })
    }

    pub fn summary(&self) -> String {
        format!(
            "reltol={:e} abstol={:e} method={} maxstep={}ps",
            self.reltol,
            self.abstol,
            self.method.as_str(),
            self.maxstep_ps
        )
    }
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Pulse {
    pub tau_rise_ps: f64,
    pub tau_fall_ps: f64,
    pub ceiling_fc: f64,
    pub time_scale: f64,
}

impl Pulse {
    /// The two time constants, the pulse's part of the provenance.
    pub fn summary(&self) -> String {
        format!("tau_rise={}ps tau_fall={}ps", self.tau_rise_ps, self.tau_fall_ps)
    }

    /// The stimulus and search settings, which belong to the bench.
    pub fn settings(&self) -> String {
        format!("time_scale={} ceiling={}fC", self.time_scale, self.ceiling_fc)
    }

    /// Take the time constants from a summary, keeping the settings.
    pub fn with_summary(&self, text: &str) -> Result<Pulse> {
        let values = summary_values(text, &[("tau_rise", "ps"), ("tau_fall", "ps")])?;
        let pulse = Pulse { tau_rise_ps: values[0], tau_fall_ps: values[1], ..self.clone() };
        if !(pulse.tau_rise_ps > 0.0 && pulse.tau_fall_ps > pulse.tau_rise_ps) {
            bail!("pulse \"{text}\": tau_fall must exceed tau_rise and both must be positive");
        }
        Ok(pulse)
    }

    /// Scale factor of the double exponential in mA per fC of charge.
    ///
    /// The pulse is Q / (tau_fall - tau_rise) * (exp(-t/tau_fall) - exp(-t/tau_rise)), and one fC
    /// per ps is one mA. The true peak of the pulse lies below this factor.
    pub fn peak_current_per_fc(&self) -> f64 {
        1.0 / (self.tau_fall_ps - self.tau_rise_ps)
    }
}

/// Read `key=value` words in the given order, each value a finite number with its suffix.
fn summary_values(text: &str, keys: &[(&str, &str)]) -> Result<Vec<f64>> {
    let words: Vec<&str> = text.split_whitespace().collect();
    if words.len() != keys.len() {
        bail!("\"{text}\": expected {} values, found {}", keys.len(), words.len());
    }
    let mut values = Vec::new();
    for (word, (key, suffix)) in words.iter().zip(keys) {
        let value = word
            .strip_prefix(key)
            .and_then(|rest| rest.strip_prefix('='))
            .and_then(|rest| rest.strip_suffix(suffix))
            .and_then(|number| number.parse::<f64>().ok())
            .filter(|v| v.is_finite())
            .with_context(|| format!("\"{text}\": {word} is not {key}=NUMBER{suffix}"))?;
        values.push(value);
    }
    Ok(values)
}

// File layouts
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct OptionsFile {
    reltol: f64,
    abstol: f64,
    method: String,
    maxstep_ps: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PulseFile {
    tau_rise_ps: f64,
    tau_fall_ps: f64,
    ceiling_fc: f64,
    time_scale: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    cells: Vec<String>,
    flavours: Option<Vec<String>>,
    views: Option<Vec<String>>,
}

/// Cells to characterise, by short name, and the flavours to characterise them in.
#[derive(Clone, Debug, PartialEq)]
pub struct CellList {
    pub cells: Vec<String>,
    pub flavours: Vec<Flavour>,
    /// Views that a run without `--views` simulates
    pub views: Vec<crate::view::View>,
}

/// Read the list of cells to characterise; without `flavours` it is R alone.
pub fn read_cells(path: &Path) -> Result<CellList> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the cell list", path.display()))?;
    parse_cells(&text, &path.display().to_string())
}

pub fn parse_cells(text: &str, name: &str) -> Result<CellList> {
    let file: CellsFile = deserialize_keyed(text, name, &["cells", "flavours", "views"])?;
    if file.cells.is_empty() {
        bail!("{name}:{}: the cell list is empty", key_line(text, "cells"));
    }
    let line = key_line(text, "cells");
    for (k, cell) in file.cells.iter().enumerate() {
        if Flavour::of_cell(cell).is_some() {
            let short = crate::netlist::short_name(cell);
            bail!("{name}:{line}: {cell} names its flavour; list the cell as {short} and its flavours in `flavours`");
        }
        if file.cells[..k].contains(cell) {
            bail!("{name}:{line}: cell {cell} is listed twice");
        }
    }
    let flavours = match &file.flavours {
        None => vec![crate::flavour::DEFAULT],
        Some(list) if list.is_empty() => bail!("{name}:{}: the flavour list is empty", key_line(text, "flavours")),
        Some(list) => parse_list(list).map_err(|e| anyhow::anyhow!("{name}:{}: {e}", key_line(text, "flavours")))?,
    };
    let views = match &file.views {
        None => vec![crate::view::DEFAULT],
        Some(list) if list.is_empty() => bail!("{name}:{}: the view list is empty", key_line(text, "views")),
        Some(list) => crate::view::parse_list(list).map_err(|e| anyhow::anyhow!("{name}:{}: {e}", key_line(text, "views")))?,
    };
    Ok(CellList { cells: file.cells, flavours, views })
}

pub fn read_options(path: &Path) -> Result<Options> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the simulator options", path.display()))?;
    parse_options(&text, &path.display().to_string())
}

pub fn read_pulse(path: &Path) -> Result<Pulse> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read the pulse shape", path.display()))?;
    parse_pulse(&text, &path.display().to_string())
}

pub fn parse_options(text: &str, name: &str) -> Result<Options> {
    let file: OptionsFile = deserialize(text, name)?;

    for (key, value) in
        [("reltol", file.reltol), ("abstol", file.abstol), ("maxstep_ps", file.maxstep_ps)]
    {
        check_positive(text, name, key, value)?;
    }

    let method = match file.method.as_str() {
        "trap" => Method::Trap,
        "gear" => Method::Gear,
        other => bail!(
            "{name}:{}: method \"{other}\" is neither \"trap\" nor \"gear\"",
            key_line(text, "method")
        ),
    };

    Ok(Options { reltol: file.reltol, abstol: file.abstol, method, maxstep_ps: file.maxstep_ps })
}

pub fn parse_pulse(text: &str, name: &str) -> Result<Pulse> {
    let file: PulseFile = deserialize(text, name)?;

    for (key, value) in [
        ("tau_rise_ps", file.tau_rise_ps),
        ("tau_fall_ps", file.tau_fall_ps),
        ("ceiling_fc", file.ceiling_fc),
        ("time_scale", file.time_scale),
    ] {
        check_positive(text, name, key, value)?;
    }

    if file.tau_fall_ps <= file.tau_rise_ps {
        bail!(
            "{name}:{}: tau_fall_ps ({}) must be greater than tau_rise_ps ({})",
            key_line(text, "tau_fall_ps"),
            file.tau_fall_ps,
            file.tau_rise_ps
        );
    }

    Ok(Pulse {
        tau_rise_ps: file.tau_rise_ps,
        tau_fall_ps: file.tau_fall_ps,
        ceiling_fc: file.ceiling_fc,
        time_scale: file.time_scale,
    })
}

/// Deserialize a whole file, turning the toml span into a file:line:column prefix.
fn deserialize<T: DeserializeOwned>(text: &str, name: &str) -> Result<T> {
    deserialize_keyed(text, name, &[])
}

/// Deserialize a whole file as `deserialize` does, naming the key when it is one of `keys`.
pub(crate) fn deserialize_keyed<T: DeserializeOwned>(text: &str, name: &str, keys: &[&str]) -> Result<T> {
    toml::from_str(text).map_err(|err| {
        let (line, column) = match err.span() {
            Some(span) => line_and_column(text, span.start),
            None => (1, 1),
        };

        // Name the key when its value does not parse
        let key = text
            .lines()
            .nth(line - 1)
            .and_then(|line| line.split_once('='))
            .map(|(key, _)| key.trim())
            .filter(|key| keys.contains(key));
        match key {
            Some(key) => anyhow::anyhow!("{name}:{line}:{column}: cannot read {key}: {}", err.message()),
            None => anyhow::anyhow!("{name}:{line}:{column}: {}", err.message()),
        }
    })
}

fn check_positive(text: &str, name: &str, key: &str, value: f64) -> Result<()> {
    if !value.is_finite() {
        bail!("{name}:{}: {key} ({value}) must be a finite number", key_line(text, key));
    }
    if value <= 0.0 {
        bail!("{name}:{}: {key} ({value}) must be greater than zero", key_line(text, key));
    }
    Ok(())
}

/// Find the 1-based line that assigns a top-level key; 0 when the key is not written plainly.
fn key_line(text: &str, key: &str) -> usize {
    text.lines()
        .position(|line| {
            line.trim_start()
                .strip_prefix(key)
                .is_some_and(|rest| rest.trim_start().starts_with('='))
        })
        .map_or(0, |index| index + 1)
}

pub(crate) fn line_and_column(text: &str, offset: usize) -> (usize, usize) {
    let before = &text[..offset.min(text.len())];
    let line = before.matches('\n').count() + 1;
    let line_start = before.rfind('\n').map_or(0, |i| i + 1);
    let column = before[line_start..].chars().count() + 1;
    (line, column)
}

/// A keyed file's text and name, to give a value's FILE:LINE.
pub(crate) struct Source<'a> {
    pub text: &'a str,
    pub name: &'a str,
}

impl Source<'_> {
    pub fn line<T>(&self, spanned: &Spanned<T>) -> usize {
        line_and_column(self.text, spanned.span().start).0
    }

    /// Give the FILE:LINE prefix of a value.
    pub fn at<T>(&self, spanned: &Spanned<T>) -> String {
        format!("{}:{}", self.name, self.line(spanned))
    }

    pub fn finite(&self, key: &str, value: &Spanned<f64>) -> Result<f64> {
        let number = *value.get_ref();
        if !number.is_finite() {
            bail!("{}: {key} ({number}) must be a finite number", self.at(value));
        }
        Ok(number)
    }

    pub fn positive(&self, key: &str, value: &Spanned<f64>) -> Result<f64> {
        let number = self.finite(key, value)?;
        if number <= 0.0 {
            bail!("{}: {key} ({number}) must be greater than zero", self.at(value));
        }
        Ok(number)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn project_file(relative: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
    }

    fn case(file: &str) -> PathBuf {
        project_file("tests/cases/config").join(file)
    }

    #[test]
    fn project_options_parse() {
        let path = project_file("config/options.toml");
        eprintln!("reading {}", path.display());
        let options = read_options(&path).unwrap();
        assert_eq!(
            options,
            Options { reltol: 1e-4, abstol: 1e-12, method: Method::Gear, maxstep_ps: 1.0 }
        );
        assert_eq!(options.summary(), "reltol=1e-4 abstol=1e-12 method=gear maxstep=1ps");
    }

    #[test]
    fn project_pulse_parses() {
        let path = project_file("config/pulse.toml");
        eprintln!("reading {}", path.display());
        let pulse = read_pulse(&path).unwrap();
        assert_eq!(
            pulse,
            Pulse { tau_rise_ps: 2.0, tau_fall_ps: 20.0, ceiling_fc: 10.0, time_scale: 1.0 }
        );
        assert_eq!(pulse.summary(), "tau_rise=2ps tau_fall=20ps");
        assert_eq!(pulse.settings(), "time_scale=1 ceiling=10fC");
        assert!((pulse.peak_current_per_fc() - 1.0 / 18.0).abs() < 1e-15);
    }

    #[test]
    fn small_abstol_set_parses() {
        let path = case("options_abstol_1e-15.toml");
        eprintln!("reading {}", path.display());
        let options = read_options(&path).unwrap();
        assert_eq!(options.abstol, 1e-15);
        assert_eq!(options.method, Method::Gear);
    }

    #[test]
    fn summaries_read_back() {
        for text in ["reltol=1e-4 abstol=1e-12 method=gear maxstep=1ps", "reltol=1e-3 abstol=1e-15 method=trap maxstep=0.5ps"] {
            eprintln!("reading back {text}");
            assert_eq!(Options::from_summary(text).unwrap().summary(), text);
        }
        let pulse = Pulse { tau_rise_ps: 2.0, tau_fall_ps: 20.0, ceiling_fc: 10.0, time_scale: 1.5 };
        let restored = pulse.with_summary("tau_rise=3ps tau_fall=40ps").unwrap();
        assert_eq!((restored.tau_rise_ps, restored.tau_fall_ps, restored.time_scale), (3.0, 40.0, 1.5));
    }

    #[test]
    fn garbled_summaries_fail() {
        for text in [
            "",
            "reltol=1e-4 abstol=1e-12 method=gear",
            "reltol=1e-4 abstol=1e-12 method=euler maxstep=1ps",
            "reltol=x abstol=1e-12 method=gear maxstep=1ps",
            "reltol=1e-4 abstol=1e-12 method=gear maxstep=1",
            "reltol=-1e-4 abstol=1e-12 method=gear maxstep=1ps",
            "abstol=1e-12 reltol=1e-4 method=gear maxstep=1ps",
        ] {
            eprintln!("garbled options {text:?}");
            assert!(Options::from_summary(text).is_err(), "{text}");
        }
        let pulse = Pulse { tau_rise_ps: 2.0, tau_fall_ps: 20.0, ceiling_fc: 10.0, time_scale: 1.0 };
        for text in ["tau_rise=2ps", "tau_rise=2ps tau_fall=inf", "tau_rise=20ps tau_fall=2ps", "tau_fall=20ps tau_rise=2ps"] {
            eprintln!("garbled pulse {text:?}");
            assert!(pulse.with_summary(text).is_err(), "{text}");
        }
    }

    #[test]
    fn integers_count_as_numbers() {
        let text = "tau_rise_ps = 2\ntau_fall_ps = 20\nceiling_fc = 10\ntime_scale = 1\n";
        let pulse = parse_pulse(text, "inline.toml").unwrap();
        assert_eq!(pulse.tau_fall_ps, 20.0);
        assert_eq!(pulse.time_scale, 1.0);
    }

    #[test]
    fn trap_method_parses() {
        let text = "reltol = 1e-3\nabstol = 1e-12\nmethod = \"trap\"\nmaxstep_ps = 0.5\n";
        let options = parse_options(text, "inline.toml").unwrap();
        assert_eq!(options.method, Method::Trap);
        assert_eq!(options.summary(), "reltol=1e-3 abstol=1e-12 method=trap maxstep=0.5ps");
    }

    #[test]
    fn broken_cases_name_file_and_line() {
        // Case file, reader, expected line, expected words
        let cases: [(&str, bool, usize, &str); 9] = [
            (
                "pulse_tau_fall_equal.toml",
                false,
                3,
                "tau_fall_ps (2) must be greater than tau_rise_ps (2)",
            ),
            (
                "pulse_tau_fall_below.toml",
                false,
                3,
                "tau_fall_ps (1.5) must be greater than tau_rise_ps (2)",
            ),
            (
                "pulse_tau_rise_negative.toml",
                false,
                2,
                "tau_rise_ps (-2) must be greater than zero",
            ),
            ("pulse_tau_fall_missing.toml", false, 1, "missing field `tau_fall_ps`"),
            ("pulse_garbled_line.toml", false, 3, "expected"),
            ("options_method_euler.toml", true, 4, "method \"euler\" is neither"),
            ("options_reltol_negative.toml", true, 2, "reltol (-0.0001) must be greater than zero"),
            ("options_maxstep_missing.toml", true, 1, "missing field `maxstep_ps`"),
            ("options_unknown_key.toml", true, 6, "unknown field `itl4`"),
        ];

        let mut misses = Vec::new();
        for (file, is_options, line, words) in cases {
            let path = case(file);
            let result = if is_options {
                read_options(&path).map(|_| ())
            } else {
                read_pulse(&path).map(|_| ())
            };
            let message = match result {
                Ok(()) => {
                    misses.push(format!("{file}: parsed without error"));
                    continue;
                }
                Err(err) => format!("{err:#}"),
            };
            let place = format!("{}:{line}:", path.display());
            let good = message.starts_with(&place) && message.contains(words);
            eprintln!("{} {message}", if good { "ok  " } else { "MISS" });
            if !good {
                misses.push(format!("{file}: expected {place} ... {words}, got {message}"));
            }
        }
        assert!(misses.is_empty(), "{}", misses.join("\n"));
    }

    #[test]
    fn toml_location_is_kept() {
        let text = "# garbled\ntau_rise_ps = 2.0\ntau_fall_ps = = 20.0\nceiling_fc = 10.0\ntime_scale = 1.0\n";
        let err = parse_pulse(text, "inline.toml").unwrap_err().to_string();
        let toml_err = toml::from_str::<PulseFile>(text).err().unwrap().to_string();
        assert!(toml_err.contains("line 3, column 15"), "{toml_err}");
        assert!(err.starts_with("inline.toml:3:15: "), "{err}");
    }

    #[test]
    fn wrong_type_names_line() {
        let text = "reltol = \"small\"\nabstol = 1e-12\nmethod = \"gear\"\nmaxstep_ps = 1.0\n";
        let err = parse_options(text, "inline.toml").unwrap_err().to_string();
        assert!(err.starts_with("inline.toml:1:10: invalid type"), "{err}");
    }

    #[test]
    fn infinite_value_fails() {
        let text = "tau_rise_ps = 2.0\ntau_fall_ps = 20.0\nceiling_fc = inf\ntime_scale = 1.0\n";
        let err = parse_pulse(text, "inline.toml").unwrap_err().to_string();
        assert_eq!(err, "inline.toml:3: ceiling_fc (inf) must be a finite number");
    }

    #[test]
    fn missing_file_is_named() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("absent.toml");
        let err = read_pulse(&path).unwrap_err().to_string();
        assert!(err.contains(&path.display().to_string()), "{err}");
    }

    #[test]
    fn project_cells_list_the_kits_33_storage_cells_in_three_flavours() {
        let list = read_cells(&project_file("config/cells.toml")).unwrap();
        let cells = [
            "DFFHQNx1", "DFFHQNx2", "DFFHQNx3", "DFFHQx4", "DFFLQNx1", "DFFLQNx2", "DFFLQNx3", "DFFLQx4", "SDFHx1",
            "SDFHx2", "SDFHx3", "SDFHx4", "SDFLx1", "SDFLx2", "SDFLx3", "SDFLx4", "DHLx1", "DHLx2", "DHLx3", "DLLx1",
            "DLLx2", "DLLx3", "ICGx1", "ICGx2", "ICGx3", "ICGx4", "ICGx5", "DFFASRHQNx1", "ICGx2p67DC", "ICGx4DC",
            "ICGx5p33DC", "ICGx6p67DC", "ICGx8DC",
        ];
        assert_eq!(list.cells, cells);
        assert_eq!(list.flavours, [Flavour::R, Flavour::L, Flavour::SL]);
    }

    #[test]
    fn a_cell_list_without_flavours_is_r() {
        let list = parse_cells("cells = [\"DHLx1\"]\n", "cells.toml").unwrap();
        assert_eq!(list.flavours, [Flavour::R]);
        assert_eq!(list.views, [crate::view::View::Plain]);
        let list = parse_cells("cells = [\"DHLx1\"]\nflavours = [\"SL\", \"L\"]\n", "cells.toml").unwrap();
        assert_eq!(list.flavours, [Flavour::SL, Flavour::L]);
    }

    #[test]
    fn broken_cell_lists_name_file_and_line() {
        let fails = |text: &str, expected: &str| {
            let message = format!("{:#}", parse_cells(text, "cells.toml").unwrap_err());
            assert!(message.contains(expected), "{message}");
        };
        fails("cells = [\"DHLx1_ASAP7_75t_R\"]\n", "cells.toml:1: DHLx1_ASAP7_75t_R names its flavour; list the cell as DHLx1 and its flavours");
        fails("cells = [\"ICGx2p67DC_ASAP7_75t_SL\"]\n", "ICGx2p67DC_ASAP7_75t_SL names its flavour; list the cell as ICGx2p67DC and");
        fails("cells = [\"DHLx1\", \"DHLx1\"]\n", "cells.toml:1: cell DHLx1 is listed twice");
        fails("cells = []\n", "cells.toml:1: the cell list is empty");
        fails("cells = [\"DHLx1\"]\nflavours = []\n", "cells.toml:2: the flavour list is empty");
        fails("cells = [\"DHLx1\"]\nflavours = [\"R\", \"XL\"]\n", "cells.toml:2: no flavour XL");
        fails("cells = [\"DHLx1\"]\nflavours = [\"L\", \"L\"]\n", "cells.toml:2: flavour L is given twice");
        fails("cells = [\"DHLx1\"]\nviews = []\n", "cells.toml:2: the view list is empty");
        fails("cells = [\"DHLx1\"]\nviews = [\"plain\", \"layout\"]\n", "cells.toml:2: no view layout");
        fails("cells = [\"DHLx1\"]\nflavour = [\"L\"]\n", "cells.toml:2");
        fails("cells = \"DHLx1\"\n", "cells.toml:1:9: cannot read cells");
    }
}
