//! Corner list

use crate::config::{deserialize_keyed, line_and_column};
use crate::kit::ChargeUnit;
use anyhow::{anyhow, bail, Result};
use serde::Deserialize;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use toml::{Spanned, Value};

/// Card, supply and temperature of one kit corner, read from its Liberty header
#[derive(Clone, Debug, PartialEq)]
pub struct KitValues {
    pub name: String,
    pub card: PathBuf,
    pub vdd: f64,
    pub temp: f64,
}

/// One corner of the list, resolved against the kit
#[derive(Clone, Debug, PartialEq)]
pub struct ListedCorner {
    pub name: String,
    pub card: PathBuf,
    pub card_name: Option<String>,
    pub vdd: f64,
    pub temp: f64,
}

/// One corner as simulated: card, supply, temperature and units.
#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    pub card: PathBuf,
    pub vdd: f64,
    pub temp: f64,
    pub unit: ChargeUnit,
}

impl Corner {
    /// Mark a temperature outside -40 to 125 C.
    pub fn extrapolated(&self) -> bool {
        extrapolated(self.temp)
    }
}

const RESERVED_NAMES: [&str; 3] = ["tt", "ff", "ss"];
const ENTRY_KEYS: [&str; 4] = ["name", "card", "supply", "temp"];
const COLDEST_TEMP: f64 = -40.0;
const HOTTEST_TEMP: f64 = 125.0;
const SAME_VALUE: f64 = 1e-9;

// File layout
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ListFile {
    #[serde(default)]
    corner: Vec<Spanned<EntryFile>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct EntryFile {
    name: Option<Spanned<String>>,
    card: Option<Spanned<String>>,
    supply: Option<Spanned<Value>>,
    temp: Option<Spanned<Value>>,
}

/// True for a temperature outside -40 to 125 C
pub fn extrapolated(temp: f64) -> bool {
    !(COLDEST_TEMP..=HOTTEST_TEMP).contains(&temp)
}

/// Read the corner list and resolve every corner against the kit.
pub fn read_corner_list(path: &Path, kit: &[KitValues]) -> Result<Vec<ListedCorner>> {
    let text = std::fs::read_to_string(path)
        .map_err(|err| anyhow!("{}:1: cannot read the corner list: {err}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new(""));
    parse_corner_list(&text, &path.display().to_string(), folder, kit)
}

/// Parse a corner list, taking relative card paths from `folder`.
pub fn parse_corner_list(
    text: &str,
    name: &str,
    folder: &Path,
    kit: &[KitValues],
) -> Result<Vec<ListedCorner>> {
    let file: ListFile = deserialize_keyed(text, name, &ENTRY_KEYS)?;
    if file.corner.is_empty() {
        let line =
            text.lines().position(|line| assigned_key(line) == Some("corner")).map_or(1, |i| i + 1);
        bail!("{name}:{line}: the corner list is empty, it needs at least one [[corner]] table");
    }

    let source = Source { text, name, folder, kit };
    let mut first_lines = HashMap::new();
    file.corner.iter().map(|entry| source.resolve(entry, &mut first_lines)).collect()
}

struct Source<'a> {
    text: &'a str,
    name: &'a str,
    folder: &'a Path,
    kit: &'a [KitValues],
}

struct Card {
    path: PathBuf,
    kit_name: Option<String>,
}

impl Source<'_> {
    fn line<T>(&self, spanned: &Spanned<T>) -> usize {
        line_and_column(self.text, spanned.span().start).0
    }

    /// Give the FILE:LINE prefix of a key or header.
    fn at<T>(&self, spanned: &Spanned<T>) -> String {
        format!("{}:{}", self.name, self.line(spanned))
    }

    fn resolve(
        &self,
        entry: &Spanned<EntryFile>,
        first_lines: &mut HashMap<String, usize>,
    ) -> Result<ListedCorner> {
        let fields = entry.get_ref();

        // Check the name
        let Some(name) = &fields.name else {
            bail!("{}: this [[corner]] table has no name", self.at(entry));
        };
        let label = name.get_ref();
        if !plain_word(label) {
            bail!(
                "{}: corner name \"{label}\" may hold only letters, digits, _ and -",
                self.at(name)
            );
        }
        if let Some(first) = first_lines.insert(label.clone(), self.line(name)) {
            bail!("{}: corner name \"{label}\" is already used on line {first}", self.at(name));
        }

        // Read the values given
        let card = fields.card.as_ref().map(|card| self.card(card)).transpose()?;
        let supply = match &fields.supply {
            Some(spanned) => {
                let volts = self.number(spanned, "supply", "volts")?;
                if volts <= 0.0 {
                    bail!("{}: supply ({volts} V) must be greater than zero", self.at(spanned));
                }
                Some(volts)
            }
            None => None,
        };
        let temp =
            fields.temp.as_ref().map(|temp| self.number(temp, "temp", "degrees C")).transpose()?;

        if RESERVED_NAMES.contains(&label.as_str()) || self.kit.iter().any(|k| k.name == *label) {
            return self.kit_corner(fields, name, card, supply, temp);
        }

        // Require every value of a corner of its own
        let missing: Vec<&str> =
            [("card", card.is_none()), ("supply", supply.is_none()), ("temp", temp.is_none())]
                .into_iter()
                .filter_map(|(key, absent)| absent.then_some(key))
                .collect();
        match (card, supply, temp) {
            (Some(card), Some(vdd), Some(temp)) => Ok(ListedCorner {
                name: label.clone(),
                card: card.path,
                card_name: card.kit_name,
                vdd,
                temp,
            }),
            _ => bail!(
                "{}: corner \"{label}\" gives no {}, and a corner of your own needs card, supply and temp",
                self.at(entry),
                missing.join(" and ")
            ),
        }
    }

    /// Resolve a reserved name to the kit corner, accepting only values equal to the kit's.
    fn kit_corner(
        &self,
        fields: &EntryFile,
        name: &Spanned<String>,
        card: Option<Card>,
        supply: Option<f64>,
        temp: Option<f64>,
    ) -> Result<ListedCorner> {
        let label = name.get_ref().as_str();
        let Some(kit) = self.kit.iter().find(|k| k.name == label) else {
            bail!("{}: the kit gives no corner {label}", self.at(name));
        };
        let reserved = format!(
            "The name {label} is reserved for the kit's card, supply and temperature, \
             so a revised corner needs a name of its own"
        );

        if let (Some(spanned), Some(card)) = (&fields.card, &card) {
            let same = card.kit_name.as_deref() == Some(label) || same_file(&kit.card, &card.path);
            if !same {
                bail!(
                    "{}: card {} is not the kit's {label} card {}. {reserved}",
                    self.at(spanned),
                    card.path.display(),
                    kit.card.display()
                );
            }
        }
        if let (Some(spanned), Some(volts)) = (&fields.supply, supply) {
            if (volts - kit.vdd).abs() > SAME_VALUE {
                bail!(
                    "{}: supply {volts} V is not the kit's {} V at {label}. {reserved}",
                    self.at(spanned),
                    kit.vdd
                );
            }
        }
        if let (Some(spanned), Some(degrees)) = (&fields.temp, temp) {
            if (degrees - kit.temp).abs() > SAME_VALUE {
                bail!(
                    "{}: temp {degrees} C is not the kit's {} C at {label}. {reserved}",
                    self.at(spanned),
                    kit.temp
                );
            }
        }

        Ok(ListedCorner {
            name: kit.name.clone(),
            card: kit.card.clone(),
            card_name: Some(kit.name.clone()),
            vdd: kit.vdd,
            temp: kit.temp,
        })
    }

    /// Take a kit corner name or a path from the list's folder.
    fn card(&self, spanned: &Spanned<String>) -> Result<Card> {
        let text = spanned.get_ref();
        if let Some(kit) = self.kit.iter().find(|k| k.name == *text) {
            return Ok(Card { path: kit.card.clone(), kit_name: Some(kit.name.clone()) });
        }

        let joined = self.folder.join(text);
        let path = match joined.canonicalize() {
            Ok(path) => path,
            Err(_) if plain_word(text) => {
                let names: Vec<&str> = self.kit.iter().map(|k| k.name.as_str()).collect();
                bail!(
                    "{}: card \"{text}\" is neither a kit corner ({}) nor an existing file ({})",
                    self.at(spanned),
                    names.join(", "),
                    joined.display()
                );
            }
            Err(err) if err.kind() == std::io::ErrorKind::NotFound => {
                bail!("{}: card file {} does not exist", self.at(spanned), joined.display());
            }
            Err(err) => {
                bail!("{}: cannot open card file {}: {err}", self.at(spanned), joined.display())
            }
        };
        if !path.is_file() {
            bail!("{}: card {} is not a file", self.at(spanned), path.display());
        }

        let kit_name = self.kit.iter().find(|k| same_file(&k.card, &path)).map(|k| k.name.clone());
        Ok(Card { path, kit_name })
    }

    fn number(&self, spanned: &Spanned<Value>, key: &str, unit: &str) -> Result<f64> {
        let number = match spanned.get_ref() {
            Value::Float(x) => *x,
            Value::Integer(n) => *n as f64,
            other => bail!("{}: {key} {other} is not a number of {unit}", self.at(spanned)),
        };
        if !number.is_finite() {
            bail!("{}: {key} ({number}) must be a finite number", self.at(spanned));
        }
        Ok(number)
    }
}

fn same_file(kit_card: &Path, canonical: &Path) -> bool {
    kit_card.canonicalize().is_ok_and(|path| path == canonical)
}

fn plain_word(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-')
}

/// Name the key a line assigns, if it assigns a bare key.
fn assigned_key(line: &str) -> Option<&str> {
    let key = line.split_once('=')?.0.trim();
    plain_word(key).then_some(key)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case_folder() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/corners")
    }

    fn pdk_root() -> PathBuf {
        let root =
            std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the ASAP7 kit directory");
        PathBuf::from(root)
    }

    fn kit_card(corner: &str) -> PathBuf {
        pdk_root().join(format!("asap7/models/ngspice/7nm_{corner}.pm"))
    }

    fn kit() -> Vec<KitValues> {
        [("tt", "TT", 0.70, 25.0), ("ff", "FF", 0.77, 0.0), ("ss", "SS", 0.63, 100.0)]
            .into_iter()
            .map(|(name, corner, vdd, temp)| KitValues {
                name: name.to_string(),
                card: kit_card(corner),
                vdd,
                temp,
            })
            .collect()
    }

    /// Parse a case file under its own name and folder.
    ///
    /// Case files write the kit location as $PDK_ROOT, which the reader does not expand, so the
    /// test puts in this machine's kit before parsing.
    fn read_case(file: &str) -> Result<Vec<ListedCorner>> {
        let path = case_folder().join(file);
        eprintln!("reading {}", path.display());
        let text = std::fs::read_to_string(&path).unwrap();
        let text = text.replace("$PDK_ROOT", &pdk_root().display().to_string());
        parse_corner_list(&text, &path.display().to_string(), &case_folder(), &kit())
    }

    fn corner(name: &str, card: PathBuf, card_name: &str, vdd: f64, temp: f64) -> ListedCorner {
        ListedCorner {
            name: name.to_string(),
            card,
            card_name: Some(card_name.to_string()),
            vdd,
            temp,
        }
    }

    #[test]
    fn project_list_gives_kit_corners() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("config/corners.toml");
        eprintln!("reading {}", path.display());
        let corners = read_corner_list(&path, &kit()).unwrap();
        assert_eq!(
            corners,
            vec![
                corner("tt", kit_card("TT"), "tt", 0.70, 25.0),
                corner("ff", kit_card("FF"), "ff", 0.77, 0.0),
                corner("ss", kit_card("SS"), "ss", 0.63, 100.0),
            ]
        );
    }

    #[test]
    fn good_list_resolves_every_corner() {
        let corners = read_case("good.toml").unwrap();
        let ss_card = kit_card("SS").canonicalize().unwrap();
        let expected = vec![
            corner("tt", kit_card("TT"), "tt", 0.70, 25.0),
            corner("ff", kit_card("FF"), "ff", 0.77, 0.0),
            corner("ss", kit_card("SS"), "ss", 0.63, 100.0),
            corner("hot", kit_card("TT"), "tt", 0.70, 150.0),
            corner("ss_cold-1", ss_card, "ss", 0.6, -55.0),
        ];
        for (got, want) in corners.iter().zip(&expected) {
            eprintln!(
                "{} card={} ({:?}) vdd={} temp={} extrapolated={}",
                got.name,
                got.card.display(),
                got.card_name,
                got.vdd,
                got.temp,
                extrapolated(got.temp)
            );
            assert_eq!(got, want);
        }
        assert_eq!(corners.len(), expected.len());
    }

    #[test]
    fn relative_card_is_taken_from_folder() {
        let folder = pdk_root().join("asap7/models");
        let text =
            "[[corner]]\nname = \"slow\"\ncard = \"ngspice/7nm_SS.pm\"\nsupply = 1\ntemp = 25\n";
        eprintln!("reading ngspice/7nm_SS.pm from {}", folder.display());
        let corners = parse_corner_list(text, "inline.toml", &folder, &kit()).unwrap();
        assert_eq!(
            corners,
            vec![corner("slow", kit_card("SS").canonicalize().unwrap(), "ss", 1.0, 25.0)]
        );
    }

    #[test]
    fn broken_lists_name_file_and_line() {
        // Case file, expected line, expected words
        let cases: [(&str, usize, &[&str]); 16] = [
            (
                "reserved_supply.toml",
                5,
                &["supply 0.75 V is not the kit's 0.7 V at tt", "reserved", "name of its own"],
            ),
            (
                "reserved_temp.toml",
                7,
                &["temp 125 C is not the kit's 0 C at ff", "reserved", "name of its own"],
            ),
            (
                "reserved_card.toml",
                4,
                &["7nm_FF.pm is not the kit's tt card", "reserved", "name of its own"],
            ),
            (
                "supply_missing.toml",
                5,
                &["corner \"hot\" gives no supply", "needs card, supply and temp"],
            ),
            ("supply_negative.toml", 5, &["supply (-0.7 V) must be greater than zero"]),
            ("supply_zero.toml", 5, &["supply (0 V) must be greater than zero"]),
            ("supply_word.toml", 5, &["supply \"high\" is not a number of volts"]),
            ("supply_garbled.toml", 5, &["cannot read supply"]),
            ("temp_word.toml", 6, &["temp \"hot\" is not a number of degrees C"]),
            ("card_absent.toml", 4, &["card file", "models/nokit.pm does not exist"]),
            (
                "card_nokit.toml",
                4,
                &["card \"nokit\" is neither a kit corner (tt, ff, ss) nor an existing file"],
            ),
            ("name_twice.toml", 9, &["corner name \"hot\" is already used on line 3"]),
            (
                "name_characters.toml",
                3,
                &["corner name \"hot 0.7\" may hold only letters, digits, _ and -"],
            ),
            ("name_missing.toml", 5, &["has no name"]),
            ("key_unknown.toml", 5, &["unknown field `voltage`"]),
            ("empty.toml", 1, &["the corner list is empty"]),
        ];

        let mut misses = Vec::new();
        for (file, line, words) in cases {
            let message = match read_case(file) {
                Ok(_) => {
                    eprintln!("MISS {file} parsed without error");
                    misses.push(format!("{file}: parsed without error"));
                    continue;
                }
                Err(err) => format!("{err:#}"),
            };
            let place = format!("{}:{line}:", case_folder().join(file).display());
            let good = message.starts_with(&place) && words.iter().all(|w| message.contains(w));
            eprintln!("{} {message}", if good { "ok  " } else { "MISS" });
            if !good {
                misses.push(format!("{file}: expected {place} ... {words:?}, got {message}"));
            }
        }
        assert!(misses.is_empty(), "{}", misses.join("\n"));
    }

    #[test]
    fn missing_file_is_named() {
        let path = case_folder().join("absent.toml");
        eprintln!("reading {}", path.display());
        let message = format!("{:#}", read_corner_list(&path, &kit()).unwrap_err());
        eprintln!("{message}");
        let place = format!("{}:1:", path.display());
        assert!(message.starts_with(&place), "{message}");
        assert!(message.contains("cannot read the corner list"), "{message}");
    }

    #[test]
    fn infinite_temp_fails() {
        let text = "[[corner]]\nname = \"hot\"\ncard = \"tt\"\nsupply = 0.7\ntemp = inf\n";
        let message =
            parse_corner_list(text, "inline.toml", &case_folder(), &kit()).unwrap_err().to_string();
        eprintln!("{message}");
        assert_eq!(message, "inline.toml:5: temp (inf) must be a finite number");
    }

    #[test]
    fn hot_limit_is_125() {
        for (temp, beyond) in [(125.0, false), (125.1, true)] {
            eprintln!("{temp} C extrapolated={}", extrapolated(temp));
            assert_eq!(extrapolated(temp), beyond, "{temp} C");
        }
    }

    #[test]
    fn cold_limit_is_minus_40() {
        for (temp, beyond) in [(-40.0, false), (-40.1, true)] {
            eprintln!("{temp} C extrapolated={}", extrapolated(temp));
            assert_eq!(extrapolated(temp), beyond, "{temp} C");
        }
    }
}
