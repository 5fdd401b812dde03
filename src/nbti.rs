//! NBTI shifter

use crate::config::{deserialize_keyed, Source};
use crate::digest::sha256_hex;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::HashMap;
use std::path::Path;
use toml::Spanned;

const CHARGE: f64 = 1.602176634e-19;
const BOLTZMANN_EV: f64 = 8.617333262e-5;
const EPS0: f64 = 8.8541878128e-12;
const ZERO_CELSIUS: f64 = 273.15;
const SECONDS_PER_YEAR: f64 = 365.25 * 86400.0;
const METRES_PER_NM: f64 = 1e-9;
/// Name of the unaged entries
pub const FRESH: &str = "fresh";
const NAME_LIMIT: usize = 16;
const FIT_POINTS: usize = 3;
const FILE_KEYS: [&str; 11] = [
    "a",
    "n",
    "e0_v_per_nm",
    "ea_ev",
    "delta_per_m2",
    "vth_current_na",
    "vth_vds",
    "name",
    "years",
    "stress_vdd",
    "stress_temp",
];

/// Constants of the interface-trap model and the threshold measurement
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Model {
    /// Prefactor, m^-2 s^-n (C m^-2)^-1/2
    pub a: f64,
    /// Time exponent, unitless
    pub n: f64,
    pub e0_v_per_nm: f64,
    pub ea_ev: f64,
    pub delta_per_m2: f64,
    pub vth_current_na: f64,
    pub vth_vds: f64,
}

/// One named stress state
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Age {
    pub name: String,
    pub years: f64,
    /// Stress supply, V
    pub stress_vdd: f64,
    /// Stress temperature, C
    pub stress_temp: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Ageing {
    pub model: Model,
    pub ages: Vec<Age>,
}

/// Gate oxide of the PMOS card
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Oxide {
    pub eot_m: f64,
    pub epsrox: f64,
}

impl Oxide {
    /// Oxide capacitance per area, F/m^2
    pub fn cox(&self) -> f64 {
        self.epsrox * EPS0 / self.eot_m
    }
}

/// Rate K of interface-trap generation, m^-2 s^-n.
///
/// The overdrive is |Vgs| - |Vth|, so a PMOS threshold may be given with either sign.
pub fn rate(model: &Model, oxide: Oxide, vth_v: f64, age: &Age) -> Result<f64> {
    // Check the inputs
    if !(oxide.eot_m.is_finite() && oxide.eot_m > 0.0) {
        bail!("oxide eot ({} m) must be a finite number greater than zero", oxide.eot_m);
    }
    if !(oxide.epsrox.is_finite() && oxide.epsrox > 0.0) {
        bail!("oxide epsrox ({}) must be a finite number greater than zero", oxide.epsrox);
    }
    if !vth_v.is_finite() {
        bail!("threshold ({vth_v} V) must be a finite number");
    }
    let supply = age.stress_vdd.abs();
    let threshold = vth_v.abs();
    let overdrive = supply - threshold;
    if overdrive <= 0.0 {
        bail!(
            "age {}: overdrive |Vgs| - |Vth| = {supply} V - {threshold} V is not positive, \
             so the stress supply does not turn the PMOS on",
            age.name
        );
    }

    // Combine the three factors
    let cox = oxide.cox();
    let field = supply / oxide.eot_m;
    let e0 = model.e0_v_per_nm / METRES_PER_NM;
    let kelvin = age.stress_temp + ZERO_CELSIUS;
    let arrhenius = (-model.ea_ev / (BOLTZMANN_EV * kelvin)).exp();
    Ok(model.a * (cox * overdrive).sqrt() * (field / e0).exp() * arrhenius)
}

/// Interface traps per area after the age's stress, m^-2
pub fn nit(model: &Model, oxide: Oxide, vth_v: f64, age: &Age) -> Result<f64> {
    let k = rate(model, oxide, vth_v, age)?;
    let seconds = age.years * SECONDS_PER_YEAR;
    Ok(k * seconds.powf(model.n) + model.delta_per_m2)
}

/// Threshold shift, V, positive for a rise in |Vth|
pub fn dvth_v(model: &Model, oxide: Oxide, vth_v: f64, age: &Age) -> Result<f64> {
    Ok(CHARGE * nit(model, oxide, vth_v, age)? / oxide.cox())
}

/// Hash every model constant with the age's name and stress.
pub fn ageing_sha(model: &Model, age: &Age) -> String {
    let text = format!(
        "nbti a={:e} n={:e} e0={:e}V/nm ea={:e}eV delta={:e}/m2 \
         vth_current={:e}nA vth_vds={:e}V age={:?} years={:e} stress_vdd={:e}V stress_temp={:e}C",
        model.a,
        model.n,
        model.e0_v_per_nm,
        model.ea_ev,
        model.delta_per_m2,
        model.vth_current_na,
        model.vth_vds,
        age.name,
        age.years,
        age.stress_vdd,
        age.stress_temp
    );
    sha256_hex(text.as_bytes())
}

/// Fit `Nit = K t^n + delta` by least squares on the logs, returning (K, n).
pub fn fit_power_law(times_s: &[f64], nit: &[f64], delta: f64) -> Result<(f64, f64)> {
    // Check the series
    if times_s.len() != nit.len() {
        bail!("{} times but {} trap densities, the lengths must agree", times_s.len(), nit.len());
    }
    if times_s.len() < FIT_POINTS {
        bail!("{} points are too few for a fit, it needs at least {FIT_POINTS}", times_s.len());
    }
    if !delta.is_finite() {
        bail!("delta ({delta}) must be a finite number");
    }
    for (i, (&time, &traps)) in times_s.iter().zip(nit).enumerate() {
        if !(time.is_finite() && traps.is_finite()) {
            bail!("point {i}: time {time} s and trap density {traps} must both be finite");
        }
        if time <= 0.0 {
            bail!("point {i}: time {time} s must be greater than zero, its log is taken");
        }
        if traps - delta <= 0.0 {
            bail!(
                "point {i}: trap density {traps} is not above delta ({delta}), \
                 so Nit - delta has no log"
            );
        }
    }

    // Regress ln(Nit - delta) on ln t
    let xs: Vec<f64> = times_s.iter().map(|t| t.ln()).collect();
    let ys: Vec<f64> = nit.iter().map(|traps| (traps - delta).ln()).collect();
    let count = xs.len() as f64;
    let x_mean = xs.iter().sum::<f64>() / count;
    let y_mean = ys.iter().sum::<f64>() / count;
    let sxx: f64 = xs.iter().map(|x| (x - x_mean).powi(2)).sum();
    let sxy: f64 = xs.iter().zip(&ys).map(|(x, y)| (x - x_mean) * (y - y_mean)).sum();
    if sxx <= 0.0 {
        bail!("every point is at the same time, so the exponent is not defined");
    }
    let n = sxy / sxx;
    let k = (y_mean - n * x_mean).exp();
    Ok((k, n))
}

/// Percent error of a model value against data
pub fn model_error_pct(data: f64, model: f64) -> f64 {
    100.0 * (model - data).abs() / data.abs()
}

// File layout
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct AgeingFile {
    model: ModelFile,
    #[serde(default)]
    age: Vec<AgeFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ModelFile {
    a: Spanned<f64>,
    n: Spanned<f64>,
    e0_v_per_nm: Spanned<f64>,
    ea_ev: Spanned<f64>,
    delta_per_m2: Spanned<f64>,
    vth_current_na: Spanned<f64>,
    vth_vds: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct AgeFile {
    name: Spanned<String>,
    years: Spanned<f64>,
    stress_vdd: Spanned<f64>,
    stress_temp: Spanned<f64>,
}

/// Read the ageing file.
pub fn read_ageing(path: &Path) -> Result<Ageing> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}:1: cannot read the ageing file", path.display()))?;
    parse_ageing(&text, &path.display().to_string())
}

pub fn parse_ageing(text: &str, name: &str) -> Result<Ageing> {
    let file: AgeingFile = deserialize_keyed(text, name, &FILE_KEYS)?;
    let source = Source { text, name };

    // Check the model constants
    let model = &file.model;
    for (key, value) in [
        ("a", &model.a),
        ("n", &model.n),
        ("e0_v_per_nm", &model.e0_v_per_nm),
        ("ea_ev", &model.ea_ev),
        ("vth_current_na", &model.vth_current_na),
        ("vth_vds", &model.vth_vds),
    ] {
        source.positive(key, value)?;
    }
    let delta = source.finite("delta_per_m2", &model.delta_per_m2)?;
    if delta < 0.0 {
        bail!("{}: delta_per_m2 ({delta}) must not be negative", source.at(&model.delta_per_m2));
    }

    // Check the ages
    if file.age.is_empty() {
        bail!("{name}:1: the file lists no [[age]] table, it needs at least one");
    }
    let mut first_lines = HashMap::new();
    let mut ages = Vec::new();
    for entry in &file.age {
        let label = entry.name.get_ref();
        if let Some(problem) = name_problem(label) {
            bail!("{}: age name \"{label}\" {problem}", source.at(&entry.name));
        }
        if let Some(first) = first_lines.insert(label.clone(), source.line(&entry.name)) {
            bail!("{}: age name \"{label}\" is already used on line {first}", source.at(&entry.name));
        }
        source.positive("years", &entry.years)?;
        source.positive("stress_vdd", &entry.stress_vdd)?;
        let temp = source.finite("stress_temp", &entry.stress_temp)?;
        if temp <= -ZERO_CELSIUS {
            bail!(
                "{}: stress_temp ({temp} C) must be above absolute zero, -{ZERO_CELSIUS} C",
                source.at(&entry.stress_temp)
            );
        }
        ages.push(Age {
            name: label.clone(),
            years: *entry.years.get_ref(),
            stress_vdd: *entry.stress_vdd.get_ref(),
            stress_temp: temp,
        });
    }

    Ok(Ageing {
        model: Model {
            a: *model.a.get_ref(),
            n: *model.n.get_ref(),
            e0_v_per_nm: *model.e0_v_per_nm.get_ref(),
            ea_ev: *model.ea_ev.get_ref(),
            delta_per_m2: delta,
            vth_current_na: *model.vth_current_na.get_ref(),
            vth_vds: *model.vth_vds.get_ref(),
        },
        ages,
    })
}

/// Say what is wrong with an age name, if anything.
fn name_problem(label: &str) -> Option<String> {
    if label == FRESH {
        return Some("is reserved for the unaged entries, which are always run".to_string());
    }
    if label.is_empty() {
        return Some("is empty".to_string());
    }
    if !label.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Some("may hold only letters, digits and _".to_string());
    }
    if label.starts_with('_') {
        return Some("must start with a letter or digit".to_string());
    }
    if label.chars().count() > NAME_LIMIT {
        return Some(format!("is longer than {NAME_LIMIT} characters"));
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn project_file(relative: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
    }

    fn case_folder() -> PathBuf {
        project_file("tests/cases/ageing")
    }

    fn project_model() -> Model {
        Model {
            a: 1.1e21,
            n: 0.16,
            e0_v_per_nm: 0.4,
            ea_ev: 0.5,
            delta_per_m2: 0.0,
            vth_current_na: 100.0,
            vth_vds: 0.05,
        }
    }

    fn ten_years() -> Age {
        Age { name: "10y".to_string(), years: 10.0, stress_vdd: 0.77, stress_temp: 125.0 }
    }

    fn oxide(eot_nm: f64) -> Oxide {
        Oxide { eot_m: eot_nm * 1e-9, epsrox: 3.9 }
    }

    fn relative(got: f64, want: f64) -> f64 {
        ((got - want) / want).abs()
    }

    #[test]
    fn talk_table_errors_recompute() {
        // Data, model and error columns of the four devices, percent
        let rows = [
            (5.43, 5.50, "1.29"),
            (3.51, 3.66, "4.27"),
            (8.02, 8.23, "2.62"),
            (18.26, 18.37, "0.60"),
        ];
        for (device, (data, model, error)) in rows.into_iter().enumerate() {
            let got = format!("{:.2}", model_error_pct(data, model));
            eprintln!("device {}: data {data}% model {model}% error {got}% (talk {error}%)", device + 1);
            assert_eq!(got, error, "device {}", device + 1);
        }
    }

    #[test]
    fn power_law_fit_recovers_model() {
        let (k, n, delta) = (3.2e14, 0.16, 2.0e15);

        // Make a series from 1e2 to 1e8 s, two points a decade
        let times: Vec<f64> = (0..13).map(|i| 10f64.powf(2.0 + 0.5 * i as f64)).collect();
        let traps: Vec<f64> = times.iter().map(|t| k * t.powf(n) + delta).collect();
        eprintln!("fitting {} points from {:e} s to {:e} s", times.len(), times[0], times[12]);

        let (fit_k, fit_n) = fit_power_law(&times, &traps, delta).unwrap();
        eprintln!("K {fit_k:e} (made {k:e}), n {fit_n} (made {n})");
        assert!(relative(fit_k, k) < 1e-9, "K {fit_k:e}");
        assert!(relative(fit_n, n) < 1e-9, "n {fit_n}");
    }

    #[test]
    fn power_law_fit_refuses_bad_series() {
        let delta = 1.0e15;
        let times = [1e2, 1e4, 1e6];
        let traps = [3e15, 5e15, 9e15];

        // Case, times, trap densities, expected words
        let cases: [(&str, &[f64], &[f64], &str); 7] = [
            ("two points", &times[..2], &traps[..2], "too few"),
            ("zero time", &[1e2, 0.0, 1e6], &traps, "greater than zero"),
            ("negative time", &[-1e2, 1e4, 1e6], &traps, "greater than zero"),
            ("NaN value", &times, &[3e15, f64::NAN, 9e15], "finite"),
            ("lengths differ", &times, &traps[..2], "lengths must agree"),
            ("point at delta", &times, &[3e15, delta, 9e15], "not above delta"),
            ("point below delta", &times, &[3e15, 5e15, 0.5e15], "not above delta"),
        ];
        let mut misses = Vec::new();
        for (case, times, traps, words) in cases {
            let good = match fit_power_law(times, traps, delta) {
                Ok(fit) => {
                    eprintln!("MISS {case}: fitted {fit:?}");
                    false
                }
                Err(err) => {
                    let message = err.to_string();
                    let good = message.contains(words);
                    eprintln!("{} {case}: {message}", if good { "ok  " } else { "MISS" });
                    good
                }
            };
            if !good {
                misses.push(case);
            }
        }
        assert!(misses.is_empty(), "{misses:?}");
    }

    #[test]
    fn ten_year_tt_shift_matches_hand_calculation() {
        // Oxide capacitance, F/m^2
        let cox: f64 = 3.9 * 8.8541878128e-12 / 1.0e-9;
        eprintln!("Cox = 3.9 * 8.8541878128e-12 / 1.0e-9 = {cox} F/m^2");

        // Overdrive, V
        let overdrive: f64 = 0.77 - 0.243;
        eprintln!("|Vgs| - |Vth| = 0.77 - 0.243 = {overdrive} V");

        // Field factor, V/nm over V/nm
        let field = f64::exp(0.77 / 1.0 / 0.4);
        eprintln!("exp(Eox / E0) = exp(0.77 / 1.0 / 0.4) = {field}");

        // Temperature factor at 398.15 K
        let arrhenius = f64::exp(-0.5 / (8.617333262e-5 * (125.0 + 273.15)));
        eprintln!("exp(-Ea / kT) = exp(-0.5 / (8.617333262e-5 * 398.15)) = {arrhenius:e}");

        // Rate, m^-2 s^-0.16
        let k = 1.1e21 * (cox * overdrive).sqrt() * field * arrhenius;
        eprintln!("K = 1.1e21 * sqrt({cox} * {overdrive}) * {field} * {arrhenius:e} = {k:e}");

        // Trap density after ten years, m^-2
        let seconds = 10.0 * 365.25 * 86400.0;
        let traps = k * f64::powf(seconds, 0.16) + 0.0;
        eprintln!("Nit = {k:e} * {seconds:e}^0.16 + 0 = {traps:e} m^-2");

        // Shift, mV
        let hand_mv = 1e3 * 1.602176634e-19 * traps / cox;
        eprintln!("dVth = 1e3 * 1.602176634e-19 * {traps:e} / {cox} = {hand_mv} mV");
        assert!((hand_mv - 50.6735).abs() < 1e-3, "hand value {hand_mv} mV");

        let got_mv = 1e3 * dvth_v(&project_model(), oxide(1.0), 0.243, &ten_years()).unwrap();
        eprintln!("dvth_v gives {got_mv} mV");
        assert!(relative(got_mv, hand_mv) < 1e-6, "{got_mv} mV against {hand_mv} mV");
        assert!(got_mv > 0.9 * hand_mv && got_mv < 1.1 * hand_mv, "{got_mv} mV");
    }

    #[test]
    fn corner_oxides_scale_the_shift() {
        let (model, age) = (project_model(), ten_years());
        let shift = |eot_nm: f64, vth: f64| dvth_v(&model, oxide(eot_nm), vth, &age).unwrap();
        let tt = shift(1.0, 0.243);
        let ff = shift(0.75, 0.231);
        let ss = shift(1.25, 0.258);
        eprintln!("tt {:.4} mV, ff {:.4} mV, ss {:.4} mV", 1e3 * tt, 1e3 * ff, 1e3 * ss);
        assert!(ff > tt && ss < tt, "tt {tt} ff {ff} ss {ss}");

        // Scale by sqrt(eot), sqrt(overdrive) and the field factor
        // With delta zero, the shift is q A sqrt(overdrive / Cox) exp(Eox / E0) exp(-Ea / kT) t^n,
        // so the temperature and time factors cancel in a ratio.
        let ff_hand = f64::sqrt(0.75 / 1.0)
            * f64::sqrt((0.77 - 0.231) / (0.77 - 0.243))
            * f64::exp((0.77 / 0.75 - 0.77 / 1.0) / 0.4);
        let ss_hand = f64::sqrt(1.25 / 1.0)
            * f64::sqrt((0.77 - 0.258) / (0.77 - 0.243))
            * f64::exp((0.77 / 1.25 - 0.77 / 1.0) / 0.4);
        eprintln!("ff/tt {} (hand {ff_hand}), ss/tt {} (hand {ss_hand})", ff / tt, ss / tt);
        assert!(relative(ff / tt, ff_hand) < 1e-9, "ff/tt {}", ff / tt);
        assert!(relative(ss / tt, ss_hand) < 1e-9, "ss/tt {}", ss / tt);
    }

    #[test]
    fn pmos_threshold_sign_does_not_matter() {
        let (model, age) = (project_model(), ten_years());
        let negative = dvth_v(&model, oxide(1.0), -0.243, &age).unwrap();
        let positive = dvth_v(&model, oxide(1.0), 0.243, &age).unwrap();
        eprintln!("Vth -0.243 V: {negative:e} V, Vth 0.243 V: {positive:e} V");
        assert_eq!(negative, positive);
    }

    #[test]
    fn overdrive_must_be_positive() {
        let (model, age) = (project_model(), ten_years());

        // Accept a threshold just below the supply
        let shift = dvth_v(&model, oxide(1.0), -0.769, &age).unwrap();
        eprintln!("|Vth| 0.769 V: {shift:e} V");
        assert!(shift > 0.0);

        // Refuse one at or above it
        for vth in [0.77, -0.77, 0.8, -0.8] {
            let message = dvth_v(&model, oxide(1.0), vth, &age).unwrap_err().to_string();
            eprintln!("Vth {vth} V: {message}");
            let threshold = format!("{} V", f64::abs(vth));
            assert!(message.contains("0.77 V") && message.contains(&threshold), "{message}");
            assert!(message.contains("not positive"), "{message}");
        }
    }

    #[test]
    fn project_ageing_file_parses() {
        let path = project_file("config/ageing.toml");
        eprintln!("reading {}", path.display());
        let ageing = read_ageing(&path).unwrap();
        assert_eq!(ageing, Ageing { model: project_model(), ages: vec![ten_years()] });
    }

    #[test]
    fn broken_ageing_files_name_file_and_line() {
        // Case file, expected line, expected words
        let expected: [(&str, usize, &str); 10] = [
            ("garbled_line.toml", 15, "cannot read stress_vdd"),
            ("missing_key.toml", 12, "missing field `stress_temp`"),
            ("name_characters.toml", 19, "\"10 y.hot\" may hold only letters, digits and _"),
            ("name_fresh.toml", 13, "\"fresh\" is reserved for the unaged entries"),
            ("name_long.toml", 19, "\"10y_125c_0v77_hot\" is longer than 16 characters"),
            ("name_twice.toml", 25, "\"10y\" is already used on line 13"),
            ("no_age.toml", 1, "no [[age]] table"),
            ("stress_vdd_zero.toml", 15, "stress_vdd (0) must be greater than zero"),
            ("unknown_key.toml", 11, "unknown field `tox`"),
            ("years_negative.toml", 14, "years (-10) must be greater than zero"),
        ];

        let mut paths: Vec<PathBuf> =
            std::fs::read_dir(case_folder()).unwrap().map(|entry| entry.unwrap().path()).collect();
        paths.sort();
        let mut misses = Vec::new();
        let mut tried = 0;
        for path in paths {
            let file = path.file_name().unwrap().to_string_lossy().into_owned();
            let Some(&(_, line, words)) = expected.iter().find(|(name, _, _)| *name == file) else {
                eprintln!("MISS {file} has no expected message");
                misses.push(format!("{file}: no expected message"));
                continue;
            };
            tried += 1;

            // Check the heading
            let text = std::fs::read_to_string(&path).unwrap();
            if !text.starts_with('#') {
                misses.push(format!("{file}: the first line is not a # line"));
            }

            let message = match read_ageing(&path) {
                Ok(_) => {
                    eprintln!("MISS {file} parsed without error");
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
        assert_eq!(tried, expected.len(), "broken ageing cases");
    }

    #[test]
    fn missing_ageing_file_is_named() {
        let path = case_folder().join("absent.toml");
        eprintln!("reading {}", path.display());
        let message = format!("{:#}", read_ageing(&path).unwrap_err());
        eprintln!("{message}");
        assert!(message.starts_with(&format!("{}:1:", path.display())), "{message}");
        assert!(message.contains("cannot read the ageing file"), "{message}");
    }

    #[test]
    fn ageing_sha_follows_every_value() {
        let (model, age) = (project_model(), ten_years());
        let base = ageing_sha(&model, &age);
        assert_eq!(base, ageing_sha(&model.clone(), &age.clone()));
        eprintln!("base {base}");

        // Change one value at a time
        let mut variants: Vec<(&str, Model, Age)> = Vec::new();
        let mut vary_model = |label, change: fn(&mut Model)| {
            let mut changed = model.clone();
            change(&mut changed);
            variants.push((label, changed, age.clone()));
        };
        vary_model("a", |m| m.a = 1.2e21);
        vary_model("n", |m| m.n = 0.25);
        vary_model("e0_v_per_nm", |m| m.e0_v_per_nm = 0.5);
        vary_model("ea_ev", |m| m.ea_ev = 0.49);
        vary_model("delta_per_m2", |m| m.delta_per_m2 = 1e14);
        vary_model("vth_current_na", |m| m.vth_current_na = 300.0);
        vary_model("vth_vds", |m| m.vth_vds = 0.025);
        let mut vary_age = |label, change: fn(&mut Age)| {
            let mut changed = age.clone();
            change(&mut changed);
            variants.push((label, model.clone(), changed));
        };
        vary_age("name", |a| a.name = "10y_b".to_string());
        vary_age("years", |a| a.years = 5.0);
        vary_age("stress_vdd", |a| a.stress_vdd = 0.7);
        vary_age("stress_temp", |a| a.stress_temp = 105.0);

        let mut seen = vec![base];
        for (label, model, age) in &variants {
            let sha = ageing_sha(model, age);
            eprintln!("{label}: {sha}");
            assert!(!seen.contains(&sha), "changing {label} gives a hash already seen");
            seen.push(sha);
        }
        assert_eq!(seen.len(), 12);
    }
}
