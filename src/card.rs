//! Model card reader

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// One `.model` of a card with its parameters in card order.
#[derive(Clone, Debug, PartialEq)]
pub struct ModelCard {
    pub card: PathBuf,
    pub name: String,
    pub kind: String,
    pub params: Vec<(String, String)>,
}

impl ModelCard {
    /// Read a parameter as a number, naming the card and model when it is missing or garbled.
    pub fn value(&self, key: &str) -> Result<f64> {
        let text = self
            .params
            .iter()
            .find(|(k, _)| k.eq_ignore_ascii_case(key))
            .map(|(_, v)| v.as_str())
            .with_context(|| format!("{}: model {} has no {key}", self.card.display(), self.name))?;
        match text.parse::<f64>() {
            Ok(v) if v.is_finite() => Ok(v),
            _ => bail!("{}: model {} gives {key} = {text}, not a number", self.card.display(), self.name),
        }
    }

    /// Copy the model under another name with one parameter set to a new value.
    pub fn copy_with(&self, name: &str, key: &str, value: f64) -> Result<ModelCard> {
        self.value(key)?;
        let params = self
            .params
            .iter()
            .map(|(k, v)| if k.eq_ignore_ascii_case(key) { (k.clone(), format!("{value:e}")) } else { (k.clone(), v.clone()) })
            .collect();
        Ok(ModelCard { card: self.card.clone(), name: name.to_string(), kind: self.kind.clone(), params })
    }
}

/// Read one model of a card.
pub fn read_model(card: &Path, name: &str) -> Result<ModelCard> {
    let text = std::fs::read_to_string(card).with_context(|| format!("{}: cannot read the model card", card.display()))?;
    parse_model(&text, name, card)
}

/// Find `.model NAME KIND` and collect `key = value` pairs up to the next line that is neither `+` nor `*`.
pub fn parse_model(text: &str, name: &str, card: &Path) -> Result<ModelCard> {
    let file = card.display();
    let mut found: Option<(usize, ModelCard)> = None;
    let mut inside = false;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let mut words = trimmed.split_whitespace();
        let first = words.next().unwrap_or_default();
        let body = if first.eq_ignore_ascii_case(".model") {
            inside = false;
            if !words.next().is_some_and(|w| w.eq_ignore_ascii_case(name)) {
                continue;
            }
            if let Some((first_line, _)) = &found {
                bail!("{file}:{line}: second .model {name}, the first is on line {first_line}");
            }
            let kind = words.next().with_context(|| format!("{file}:{line}: .model {name} has no kind"))?;
            let model = ModelCard { card: card.to_path_buf(), name: name.to_string(), kind: kind.to_string(), params: Vec::new() };
            found = Some((line, model));
            inside = true;
            let rest: Vec<&str> = words.collect();
            rest.join(" ")
        } else if let Some(rest) = trimmed.strip_prefix('+') {
            if !inside {
                continue;
            }
            rest.to_string()
        } else {
            inside = false;
            continue;
        };

        // Split `key = value` pairs, with or without blanks around the sign
        let spaced = body.replace('=', " = ");
        let tokens: Vec<&str> = spaced.split_whitespace().collect();
        if !tokens.len().is_multiple_of(3) || tokens.chunks(3).any(|t| t[1] != "=" || t[0] == "=" || t[2] == "=") {
            bail!("{file}:{line}: parameters of .model {name} are not key = value pairs");
        }
        let model = &mut found.as_mut().expect("a model is open").1;
        for pair in tokens.chunks(3) {
            if model.params.iter().any(|(k, _)| k.eq_ignore_ascii_case(pair[0])) {
                bail!("{file}:{line}: .model {name} gives {} twice", pair[0]);
            }
            model.params.push((pair[0].to_string(), pair[2].to_string()));
        }
    }
    found.map(|(_, m)| m).with_context(|| format!("{file}: no .model {name}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_card(corner: &str) -> PathBuf {
        let pdk = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set");
        PathBuf::from(pdk).join(format!("asap7/models/ngspice/7nm_{corner}.pm"))
    }

    #[test]
    fn kit_pmos_models_give_their_oxide_and_fins() {
        for (corner, eot, hfin, tfin) in [("TT", 1.0e-9, 32e-9, 6.5e-9), ("FF", 0.75e-9, 34e-9, 7e-9), ("SS", 1.25e-9, 30e-9, 6e-9)] {
            let model = read_model(&kit_card(corner), "pmos_rvt").unwrap();
            eprintln!("card {corner}: pmos_rvt has {} parameters", model.params.len());
            assert_eq!(model.kind, "bsimcmg_va");
            assert_eq!(model.value("type").unwrap(), -1.0);
            assert_eq!(model.value("eot").unwrap(), eot);
            assert_eq!(model.value("epsrox").unwrap(), 3.9);
            assert_eq!(model.value("dvtshift").unwrap(), 0.0);
            assert_eq!(model.value("hfin").unwrap(), hfin);
            assert_eq!(model.value("tfin").unwrap(), tfin);
            assert!(model.params.len() > 100, "{corner}");
        }
    }

    #[test]
    fn a_copy_changes_one_value_and_the_name() {
        let model = read_model(&kit_card("TT"), "pmos_rvt").unwrap();
        let copy = model.copy_with("pmos_rvt_nbti_10y", "dvtshift", 0.05).unwrap();
        assert_eq!(copy.name, "pmos_rvt_nbti_10y");
        assert_eq!(copy.value("dvtshift").unwrap(), 0.05);
        let changed: Vec<&String> =
            copy.params.iter().zip(&model.params).filter(|(a, b)| a != b).map(|(a, _)| &a.0).collect();
        assert_eq!(changed, ["dvtshift"]);
        assert!(model.copy_with("x", "nosuchkey", 1.0).is_err());
    }

    fn fails(text: &str, words: &str) {
        let message = format!("{:#}", parse_model(text, "pmos_rvt", Path::new("card.pm")).unwrap_err());
        eprintln!("{message}");
        assert!(message.contains(words), "{message}");
    }

    #[test]
    fn broken_cards_name_the_card_and_line() {
        let good = "* card\n.model pmos_rvt bsimcmg_va type = -1\n+eot = 1e-9  epsrox= 3.9\n*****\n+dvtshift =0\n.model nmos_rvt bsimcmg_va type = 1\n+eot = 2e-9\n";
        let model = parse_model(good, "pmos_rvt", Path::new("card.pm")).unwrap();
        assert_eq!(model.params.len(), 4, "the nmos_rvt eot is not taken: {model:?}");
        assert_eq!(model.value("eot").unwrap(), 1e-9);
        fails(&good.replace("pmos_rvt", "pmos_lvt"), "card.pm: no .model pmos_rvt");
        fails(&good.replace("+eot = 1e-9", "+eot = "), "card.pm:3:");
        fails(&good.replace("+dvtshift =0", "+dvtshift =0 eot = 1"), "card.pm:5: .model pmos_rvt gives eot twice");
        fails(&format!("{good}.model pmos_rvt bsimcmg_va\n"), "card.pm:8: second .model pmos_rvt");

        // A missing or garbled parameter names the card and model
        let message = model.value("hfin").unwrap_err().to_string();
        assert!(message.contains("card.pm: model pmos_rvt has no hfin"), "{message}");
        let garbled = parse_model(&good.replace("1e-9", "1x-9"), "pmos_rvt", Path::new("card.pm")).unwrap();
        assert!(garbled.value("eot").unwrap_err().to_string().contains("eot = 1x-9, not a number"));
        assert!(read_model(Path::new("/nokit/7nm_TT.pm"), "pmos_rvt").unwrap_err().to_string().contains("/nokit/7nm_TT.pm"));
    }
}
