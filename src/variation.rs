//! Threshold variation

use crate::card::ModelCard;
use crate::config::{deserialize_keyed, Source};
use crate::digest::sha256_hex;
use crate::netlist::{Channel, Device, Subckt};
use anyhow::{bail, Context, Result};
use rand_chacha::rand_core::SeedableRng;
use rand_chacha::ChaCha20Rng;
use rand_distr::{Distribution, StandardNormal};
use serde::Deserialize;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::Path;
use toml::Spanned;

const FILE_KEYS: [&str; 4] = ["a_vt_nmos_mv_um", "a_vt_pmos_mv_um", "samples", "seed"];

/// Bounds of the second method: the Monte Carlo sigma within this share of sigma_lin
pub const SIGMA_SHARE: f64 = 0.4;
/// and the Monte Carlo mean within this many sigma_lin of the nominal Qcrit
pub const MEAN_SIGMAS: f64 = 0.5;

/// Matching coefficients, samples and seed of a spread study.
#[derive(Clone, Debug, PartialEq)]
pub struct Variation {
    /// A_Vt of NMOS and PMOS, mV um
    pub a_vt_nmos_mv_um: f64,
    pub a_vt_pmos_mv_um: f64,
    pub samples: u32,
    pub seed: u64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct VariationFile {
    a_vt_nmos_mv_um: Spanned<f64>,
    a_vt_pmos_mv_um: Spanned<f64>,
    samples: Spanned<i64>,
    seed: Spanned<i64>,
}

pub fn read_variation(path: &Path) -> Result<Variation> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}:1: cannot read the variation file", path.display()))?;
    parse_variation(&text, &path.display().to_string())
}

pub fn parse_variation(text: &str, name: &str) -> Result<Variation> {
    if text.lines().all(|l| l.trim().is_empty() || l.trim_start().starts_with('#')) {
        bail!("{name}:1: the variation file is empty; it needs {}", FILE_KEYS.join(", "));
    }
    let file: VariationFile = deserialize_keyed(text, name, &FILE_KEYS)?;
    let source = Source { text, name };
    let samples = *file.samples.get_ref();
    if samples < 1 || samples > u32::MAX as i64 {
        bail!("{}: samples ({samples}) must be a whole number from 1", source.at(&file.samples));
    }
    let seed = *file.seed.get_ref();
    if seed < 0 {
        bail!("{}: seed ({seed}) must not be negative", source.at(&file.seed));
    }
    Ok(Variation {
        a_vt_nmos_mv_um: source.positive("a_vt_nmos_mv_um", &file.a_vt_nmos_mv_um)?,
        a_vt_pmos_mv_um: source.positive("a_vt_pmos_mv_um", &file.a_vt_pmos_mv_um)?,
        samples: samples as u32,
        seed: seed as u64,
    })
}

impl Variation {
    /// Hash of the settings that a spread row depends on.
    pub fn sha(&self) -> String {
        sha256_hex(
            format!(
                "model=area a_vt_nmos_mv_um={:e} a_vt_pmos_mv_um={:e} samples={} seed={}",
                self.a_vt_nmos_mv_um, self.a_vt_pmos_mv_um, self.samples, self.seed
            )
            .as_bytes(),
        )
    }

    pub fn a_vt_mv_um(&self, channel: Channel) -> f64 {
        match channel {
            Channel::N => self.a_vt_nmos_mv_um,
            Channel::P => self.a_vt_pmos_mv_um,
        }
    }
}

/// Parse a netlist length such as `20n` or `2e-8`, in metres.
pub fn parse_length(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let (number, factor) = match lower.char_indices().last() {
        Some((i, 'f')) => (&lower[..i], 1e-15),
        Some((i, 'p')) => (&lower[..i], 1e-12),
        Some((i, 'n')) => (&lower[..i], 1e-9),
        Some((i, 'u')) => (&lower[..i], 1e-6),
        Some((i, 'm')) => (&lower[..i], 1e-3),
        _ => (lower.as_str(), 1.0),
    };
    match number.parse::<f64>() {
        Ok(v) if v.is_finite() && v > 0.0 => Ok(v * factor),
        _ => bail!("length \"{text}\" is not a positive number"),
    }
}

/// Fin height and thickness of one device model in one card, m.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fin {
    pub hfin: f64,
    pub tfin: f64,
}

impl Fin {
    /// Read hfin and tfin; a model without them stops the run naming the card and model.
    pub fn of(model: &ModelCard) -> Result<Fin> {
        let read = |key: &str| {
            model.value(key).with_context(|| {
                format!("{}: model {} lacks {key}, so its fin width is unknown", model.card.display(), model.name)
            })
        };
        Ok(Fin { hfin: read("hfin")?, tfin: read("tfin")? })
    }

    /// Effective width of one fin, 2 hfin + tfin.
    pub fn width(&self) -> f64 {
        2.0 * self.hfin + self.tfin
    }
}

/// sigma_Vth = A_Vt / sqrt(W L) in volts, with W = nfin (2 hfin + tfin).
pub fn sigma_vth(a_vt_mv_um: f64, nfin: u32, fin: Fin, length_m: f64) -> f64 {
    let area_m2 = nfin as f64 * fin.width() * length_m;
    a_vt_mv_um * 1e-9 / area_m2.sqrt()
}

/// Standard normal draw of one device in one sample, the same wherever and whenever it is made.
pub fn draw(seed: u64, sample: u32, cell: &str, device: &str) -> f64 {
    let key = format!("seed={seed} sample={sample} cell={cell} device={device}");
    let digest: [u8; 32] = Sha256::digest(key.as_bytes()).into();
    let mut rng = ChaCha20Rng::from_seed(digest);
    StandardNormal.sample(&mut rng)
}

/// Threshold sigma of every device of a cell at one corner, by device name, V.
pub fn device_sigmas(subckt: &Subckt, variation: &Variation, fins: &BTreeMap<String, Fin>) -> Result<BTreeMap<String, f64>> {
    let mut sigmas = BTreeMap::new();
    for device in &subckt.devices {
        sigmas.insert(device.name.clone(), device_sigma(device, variation, fins).with_context(|| format!("{}: device {}", subckt.name, device.name))?);
    }
    Ok(sigmas)
}

fn device_sigma(device: &Device, variation: &Variation, fins: &BTreeMap<String, Fin>) -> Result<f64> {
    let fin = fins.get(&device.model).with_context(|| format!("no fin geometry for model {}", device.model))?;
    let nfin: u32 = device.nfin.parse().ok().filter(|&n| n > 0).with_context(|| format!("nfin \"{}\" is not a positive whole number", device.nfin))?;
    Ok(sigma_vth(variation.a_vt_mv_um(device.channel), nfin, *fin, parse_length(&device.length)?))
}

/// Round a written delvtrand to six significant digits, so the deck text stays short.
pub fn round_volts(v: f64) -> f64 {
    format!("{v:.5e}").parse().unwrap_or(v)
}

/// The `delvtrand` of every device in one sample: minus the threshold rise sigma z.
///
/// A positive delvtrand lowers the threshold magnitude in BSIM-CMG, so a rise is written negated.
pub fn sample_delvtrand(cell: &str, sigmas: &BTreeMap<String, f64>, seed: u64, sample: u32) -> BTreeMap<String, f64> {
    sigmas.iter().map(|(device, sigma)| (device.clone(), round_volts(-sigma * draw(seed, sample, cell, device)))).collect()
}

/// Mean, standard deviation and extremes of one row's sample values.
#[derive(Clone, Debug, PartialEq)]
pub struct Stats {
    pub samples: u32,
    pub mean: f64,
    /// Sample standard deviation, n - 1 in the denominator
    pub std: f64,
    pub least: f64,
    /// Sample that gave the least value; the lowest index of equal values
    pub least_sample: u32,
    pub greatest: f64,
}

/// Summarise values by sample index; every value must be finite.
pub fn summarise(values: &[(u32, f64)]) -> Result<Stats> {
    if values.is_empty() {
        bail!("no sample values to summarise");
    }
    if let Some((sample, v)) = values.iter().find(|(_, v)| !v.is_finite()) {
        bail!("sample {sample} gave {v}");
    }
    let n = values.len() as f64;
    let mean = values.iter().map(|(_, v)| v).sum::<f64>() / n;
    let std = if values.len() > 1 { (values.iter().map(|(_, v)| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt() } else { 0.0 };
    let (mut least_sample, mut least) = values[0];
    for &(sample, v) in &values[1..] {
        if v < least || (v == least && sample < least_sample) {
            (least_sample, least) = (sample, v);
        }
    }
    let greatest = values.iter().map(|(_, v)| *v).fold(f64::NEG_INFINITY, f64::max);
    Ok(Stats { samples: values.len() as u32, mean, std, least, least_sample, greatest })
}

/// Linear estimate of sigma from single-device shifts: sqrt of the summed squared moves.
pub fn sigma_lin(nominal: f64, shifted: &[f64]) -> Result<f64> {
    if shifted.is_empty() {
        bail!("no single-device shift to sum");
    }
    if let Some(q) = shifted.iter().find(|q| !q.is_finite()) {
        bail!("a single-device shift gave {q}");
    }
    Ok(shifted.iter().map(|q| (q - nominal).powi(2)).sum::<f64>().sqrt())
}

/// Hold the Monte Carlo sigma and mean to the linear estimate; returns the two ratios.
pub fn second_method(stats: &Stats, nominal: f64, sigma_lin: f64) -> Result<(f64, f64)> {
    if !(sigma_lin > 0.0 && sigma_lin.is_finite()) {
        bail!("sigma_lin is {sigma_lin}; the second method needs a positive value");
    }
    let sigma_ratio = stats.std / sigma_lin;
    let mean_offset = (stats.mean - nominal).abs() / sigma_lin;
    if (sigma_ratio - 1.0).abs() > SIGMA_SHARE {
        bail!("Monte Carlo sigma {:.5} is {:.1}% off sigma_lin {sigma_lin:.5}, past {:.0}%", stats.std, 100.0 * (sigma_ratio - 1.0), 100.0 * SIGMA_SHARE);
    }
    if mean_offset > MEAN_SIGMAS {
        bail!("Monte Carlo mean {:.5} lies {mean_offset:.2} sigma_lin from the nominal {nominal:.5}, past {MEAN_SIGMAS}", stats.mean);
    }
    Ok((sigma_ratio, mean_offset))
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "a_vt_nmos_mv_um = 1.2\na_vt_pmos_mv_um = 1.3\nsamples = 8\nseed = 7\n";

    fn failure(text: &str) -> String {
        let message = format!("{:#}", parse_variation(text, "variation.toml").unwrap_err());
        eprintln!("refused: {message}");
        message
    }

    #[test]
    fn the_file_reads_and_its_hash_follows_every_setting() {
        let v = parse_variation(GOOD, "variation.toml").unwrap();
        assert_eq!(v, Variation { a_vt_nmos_mv_um: 1.2, a_vt_pmos_mv_um: 1.3, samples: 8, seed: 7 });
        let edits = [
            GOOD.replace("1.2", "1.25"),
            GOOD.replace("1.3", "1.35"),
            GOOD.replace("samples = 8", "samples = 9"),
            GOOD.replace("seed = 7", "seed = 8"),
        ];
        for edit in edits {
            assert_ne!(parse_variation(&edit, "v").unwrap().sha(), v.sha(), "{edit}");
        }
    }

    #[test]
    fn bad_files_fail_with_file_and_line() {
        assert!(failure("").starts_with("variation.toml:1: the variation file is empty"));
        assert!(failure("# only a comment\n").starts_with("variation.toml:1:"));
        assert!(failure("a_vt_nmos_mv_um = 1.2\na_vt_pmos_mv_um = 1.3\nsamples = 8\n").contains("seed"));
        assert!(failure(&GOOD.replace("1.3", "0.0")).starts_with("variation.toml:2: a_vt_pmos_mv_um (0) must be greater than zero"));
        assert!(failure(&GOOD.replace("1.2", "-1.2")).starts_with("variation.toml:1: a_vt_nmos_mv_um (-1.2)"));
        assert!(failure(&GOOD.replace("samples = 8", "samples = 0")).starts_with("variation.toml:3: samples (0)"));
        assert!(failure(&GOOD.replace("seed = 7", "seed = 7.5")).starts_with("variation.toml:4:"));
        assert!(failure(&GOOD.replace("seed = 7", "seed = -1")).starts_with("variation.toml:4: seed (-1)"));
        assert!(failure(&GOOD.replace("samples = 8", "samples = 8 8")).starts_with("variation.toml:3:"));
        assert!(failure(&format!("{GOOD}sigma = 1\n")).starts_with("variation.toml:5:"));
        let missing = format!("{:#}", read_variation(Path::new("no/variation.toml")).unwrap_err());
        assert!(missing.starts_with("no/variation.toml:1: cannot read"), "{missing}");
    }

    #[test]
    fn seed_zero_is_accepted_and_minus_one_refused() {
        let zero = parse_variation(&GOOD.replace("seed = 7", "seed = 0"), "variation.toml").unwrap();
        assert_eq!(zero.seed, 0);
        let message = failure(&GOOD.replace("seed = 7", "seed = -1"));
        assert!(message.starts_with("variation.toml:4: seed (-1) must not be negative"), "{message}");
    }

    #[test]
    fn lengths_read_with_their_suffix() {
        assert!((parse_length("20n").unwrap() - 20e-9).abs() < 1e-21);
        assert!((parse_length("2e-8").unwrap() - 20e-9).abs() < 1e-21);
        assert!((parse_length("0.02u").unwrap() - 20e-9).abs() < 1e-21);
        for bad in ["", "n", "-20n", "20x", "0n"] {
            assert!(parse_length(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn sigma_is_the_area_term() {
        // One tt fin is 2 x 32 + 6.5 = 70.5 nm; W L = 1410 nm2 = 1.41e-3 um2
        let tt = Fin { hfin: 32e-9, tfin: 6.5e-9 };
        let one = sigma_vth(1.2, 1, tt, 20e-9);
        assert!((one - 1.2e-3 / 1.41e-3_f64.sqrt()).abs() < 1e-12, "{one}");
        let three = sigma_vth(1.2, 3, tt, 20e-9);
        assert!((one / three - 3f64.sqrt()).abs() < 1e-12);
    }

    #[test]
    fn the_same_key_gives_the_same_draw_and_any_other_key_another() {
        let z = draw(7, 3, "DHLx1_ASAP7_75t_R", "NMM4");
        assert_eq!(z, draw(7, 3, "DHLx1_ASAP7_75t_R", "NMM4"));
        for other in [
            draw(8, 3, "DHLx1_ASAP7_75t_R", "NMM4"),
            draw(7, 4, "DHLx1_ASAP7_75t_R", "NMM4"),
            draw(7, 3, "DLLx2_ASAP7_75t_R", "NMM4"),
            draw(7, 3, "DHLx1_ASAP7_75t_R", "NMM5"),
        ] {
            assert_ne!(z, other);
        }
    }

    #[test]
    fn ten_thousand_draws_are_standard_normal() {
        let draws: Vec<(u32, f64)> = (0..10_000).map(|s| (s, draw(1, s, "DHLx1_ASAP7_75t_R", "NMM4"))).collect();
        let stats = summarise(&draws).unwrap();
        eprintln!("10,000 draws: mean {:.4}, standard deviation {:.4}", stats.mean, stats.std);
        assert!(stats.mean.abs() < 0.03);
        assert!((stats.std - 1.0).abs() < 0.03);
    }

    #[test]
    fn the_least_sample_is_found_in_either_order() {
        let forward = summarise(&[(0, 0.71), (1, 0.64), (2, 0.80)]).unwrap();
        let backward = summarise(&[(2, 0.80), (1, 0.64), (0, 0.71)]).unwrap();
        for s in [&forward, &backward] {
            assert_eq!((s.least, s.least_sample, s.greatest, s.samples), (0.64, 1, 0.80, 3));
        }
        assert!((forward.mean - 0.7166666666666667).abs() < 1e-12);
        assert!((forward.std - backward.std).abs() < 1e-15);
        assert!((forward.std - 0.0802080628).abs() < 1e-9, "{}", forward.std);

        // Ties go to the lower sample, whatever order they come in
        assert_eq!(summarise(&[(5, 0.6), (2, 0.6)]).unwrap().least_sample, 2);
        assert_eq!(summarise(&[(2, 0.6), (5, 0.6)]).unwrap().least_sample, 2);
        assert!(summarise(&[]).is_err());
        assert!(summarise(&[(0, 0.6), (1, f64::NAN)]).unwrap_err().to_string().contains("sample 1"));
    }

    fn stats(mean: f64, std: f64) -> Stats {
        Stats { samples: 32, mean, std, least: mean - 2.0 * std, least_sample: 0, greatest: mean + 2.0 * std }
    }

    #[test]
    fn second_method_bounds_just_inside_and_past() {
        // sigma_lin 0.05 about a nominal 0.70: sigma from 0.03 to 0.07, mean within 0.025
        assert!(second_method(&stats(0.70, 0.0699), 0.70, 0.05).is_ok());
        assert!(second_method(&stats(0.70, 0.0701), 0.70, 0.05).is_err());
        assert!(second_method(&stats(0.70, 0.0301), 0.70, 0.05).is_ok());
        assert!(second_method(&stats(0.70, 0.0299), 0.70, 0.05).is_err());
        assert!(second_method(&stats(0.7249, 0.05), 0.70, 0.05).is_ok());
        assert!(second_method(&stats(0.7251, 0.05), 0.70, 0.05).is_err());
        assert!(second_method(&stats(0.6751, 0.05), 0.70, 0.05).is_ok());
        assert!(second_method(&stats(0.6749, 0.05), 0.70, 0.05).is_err());
        assert!(second_method(&stats(0.70, 0.05), 0.70, 0.0).is_err());
    }

    #[test]
    fn sigma_lin_sums_the_squared_moves() {
        let s = sigma_lin(0.70, &[0.73, 0.66, 0.70]).unwrap();
        assert!((s - 0.05).abs() < 1e-12, "{s}");
        assert!(sigma_lin(0.70, &[]).is_err());
        assert!(sigma_lin(0.70, &[f64::NAN]).is_err());
    }
}
