//! Measure parser

use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// Problems quoted in full before the rest are only counted.
const QUOTED_PROBLEMS: usize = 5;

/// Return the value of every declared measure from one `ngspice -b` log.
///
/// The run must have exited with status 0, the log must show no ngspice
/// error, and each declared measure must be printed once as a finite number.
pub fn parse_log(
    log: &str,
    declared: &[String],
    exit_code: Option<i32>,
) -> Result<BTreeMap<String, f64>> {
    let mut problems = Vec::new();
    let mut printed = Vec::new();

    // Scan the log
    // ngspice rewrites its progress line with bare carriage returns and may
    // print an error straight after one, so each line is split on them too.
    for (index, line) in log.lines().enumerate() {
        let number = index + 1;
        for segment in line.split('\r') {
            let text = segment.trim();
            if let Some(name) = failed_measure(text) {
                problems.push(format!("measure {name} failed (line {number}: `{text}`)"));
            } else if is_error_line(text) {
                problems.push(format!("line {number}: `{text}`"));
            } else if let Some((name, value)) = measure_line(text) {
                printed.push((number, text, name, value));
            }
        }
    }

    // Check the run
    let summary = summarize(&problems);
    match exit_code {
        Some(0) => {}
        Some(code) => bail!("ngspice exited with status {code}{summary}"),
        None => bail!("ngspice was killed by a signal{summary}"),
    }
    if !problems.is_empty() {
        bail!("ngspice log shows errors{summary}");
    }

    // Collect the measures
    let mut values = BTreeMap::new();
    for (number, text, name, value) in printed {
        let name = name.to_ascii_lowercase();
        let Some(key) = declared.iter().find(|d| d.eq_ignore_ascii_case(&name)) else {
            bail!("measure {name} is not declared by the deck (line {number}: `{text}`)");
        };
        if values.contains_key(key) {
            bail!("measure {name} is printed twice (line {number}: `{text}`)");
        }
        let parsed = match value.parse::<f64>() {
            Ok(v) if v.is_finite() => v,
            _ => bail!("measure {name} has value `{value}`, not a finite number (line {number})"),
        };
        values.insert(key.clone(), parsed);
    }

    // Check for missing measures
    let missing: Vec<&str> = declared
        .iter()
        .filter(|d| !values.contains_key(*d))
        .map(String::as_str)
        .collect();
    if !missing.is_empty() {
        bail!(
            "measure missing from the ngspice log: {}",
            missing.join(", ")
        );
    }

    Ok(values)
}

/// Find the version, such as `ngspice-45`, in what `ngspice --version` or the library's `version -s` prints.
pub fn version_line(text: &str) -> Option<String> {
    text.lines()
        .map(|l| l.trim_matches(|c: char| c == '*' || c.is_whitespace()))
        .find(|l| l.starts_with("ngspice-"))
        .map(|l| l.split(':').next().unwrap_or(l).trim().to_string())
}

/// Split a deck into the lines ngspice loads and its measures as commands.
pub fn split_measures(deck: &str) -> (Vec<&str>, Vec<String>) {
    let mut lines = Vec::new();
    let mut measures = Vec::new();
    for line in deck.lines() {
        match line.strip_prefix(".measure ") {
            Some(rest) => measures.push(format!("meas {rest}")),
            None => lines.push(line),
        }
    }
    (lines, measures)
}

/// Tell whether one line of ngspice output shows an error or a failed measure.
pub fn is_problem(line: &str) -> bool {
    line.split('\r').map(str::trim).any(|text| failed_measure(text).is_some() || is_error_line(text))
}

/// Split `name = value` when the whole line is one identifier, `=` and one token.
fn measure_line(text: &str) -> Option<(&str, &str)> {
    let (left, right) = text.split_once('=')?;
    let name = left.trim_end();
    let value = right.trim_start();
    if !is_identifier(name) || value.is_empty() || value.contains(char::is_whitespace) {
        return None;
    }
    Some((name, value))
}

fn is_identifier(text: &str) -> bool {
    let mut chars = text.chars();
    match chars.next() {
        Some(c) if c.is_ascii_alphabetic() || c == '_' => {}
        _ => return false,
    }
    chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Return the measure name from a ` .measure tran NAME ... failed!` line.
fn failed_measure(text: &str) -> Option<&str> {
    if !text.ends_with("failed!") {
        return None;
    }
    let mut words = text.split_whitespace();
    let keyword = words.next()?;
    if !keyword.to_ascii_lowercase().starts_with(".meas") {
        return None;
    }
    words.nth(1)
}

fn is_error_line(text: &str) -> bool {
    if text.contains("Error") {
        return true;
    }

    // Match the fixed phrases in any case
    let lower = text.to_ascii_lowercase();
    let phrases = [
        "timestep too small",
        "simulation interrupted",
        "no such vector",
        "no such command",
    ];
    if phrases.iter().any(|p| lower.contains(p)) {
        return true;
    }

    // Match the word error at the start or after a colon
    std::iter::once(lower.as_str())
        .chain(lower.split(':').skip(1))
        .any(|part| starts_with_word(part.trim_start(), "error"))
}

fn starts_with_word(text: &str, word: &str) -> bool {
    match text.strip_prefix(word) {
        Some(rest) => !rest.starts_with(|c: char| c.is_ascii_alphanumeric() || c == '_'),
        None => false,
    }
}

fn summarize(problems: &[String]) -> String {
    if problems.is_empty() {
        return String::new();
    }
    let mut text = format!(
        ": {}",
        problems[..problems.len().min(QUOTED_PROBLEMS)].join("; ")
    );
    if problems.len() > QUOTED_PROBLEMS {
        text.push_str(&format!("; and {} more", problems.len() - QUOTED_PROBLEMS));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = include_str!("../tests/cases/logs/good.txt");
    const MEASURE_FAILED: &str = include_str!("../tests/cases/logs/measure_failed.txt");
    const TIMESTEP_TOO_SMALL: &str = include_str!("../tests/cases/logs/timestep_too_small.txt");
    const NO_SUCH_VECTOR: &str = include_str!("../tests/cases/logs/no_such_vector.txt");

    fn declared() -> Vec<String> {
        [
            "mh_pre", "ms_pre", "qn_pre", "mh_end", "ms_end", "qn_end", "qdel",
        ]
        .iter()
        .map(|s| s.to_string())
        .collect()
    }

    fn failure(log: &str, exit_code: Option<i32>) -> String {
        let message = parse_log(log, &declared(), exit_code)
            .expect_err("log should be rejected")
            .to_string();
        println!("rejected: {message}");
        message
    }

    #[test]
    fn version_line_of_the_program_and_the_library() {
        assert_eq!(version_line("******\n** ngspice-45 : Circuit level simulation program\n").as_deref(), Some("ngspice-45"));
        assert_eq!(version_line("stdout ******\n** ngspice-45\n** Creation Date\n").as_deref(), Some("ngspice-45"));
        assert_eq!(version_line("** Please get your ngspice manual\n"), None);
    }

    #[test]
    fn measures_leave_the_deck_as_commands() {
        let (lines, measures) = split_measures("* t\nR1 a 0 1\n.measure tran end_0 find v(a) at=1p\n.end\n");
        assert_eq!(lines, ["* t", "R1 a 0 1", ".end"]);
        assert_eq!(measures, ["meas tran end_0 find v(a) at=1p"]);
    }

    #[test]
    fn good_log_gives_every_measure() {
        let values = parse_log(GOOD, &declared(), Some(0)).unwrap();
        let expected = [
            ("mh_pre", -1.778656e-05),
            ("ms_pre", 6.999860e-01),
            ("qn_pre", 1.199331e-07),
            ("mh_end", -6.570657e-07),
            ("ms_end", 6.999925e-01),
            ("qn_end", 1.092913e-07),
            ("qdel", 5.005166e-01),
        ];
        assert_eq!(values.len(), expected.len());
        for (name, value) in expected {
            println!("{name} = {:e}", values[name]);
            assert_eq!(values[name], value);
        }
    }

    #[test]
    fn nonzero_exit_is_rejected() {
        assert!(failure(GOOD, Some(1)).contains("status 1"));
        assert!(failure(GOOD, None).contains("signal"));
    }

    #[test]
    fn ngspice_error_is_rejected() {
        let message = failure(TIMESTEP_TOO_SMALL, Some(1));
        assert!(message.contains("status 1") && message.contains("Timestep too small"));
        assert!(failure(TIMESTEP_TOO_SMALL, Some(0)).contains("Timestep too small"));
        for line in [
            "ERROR: bad card",
            "doAnalyses: error in tran",
            "Simulation interrupted",
        ] {
            assert!(failure(&format!("{GOOD}{line}\n"), Some(0)).contains(line));
        }
    }

    #[test]
    fn unknown_node_is_rejected() {
        let message = failure(NO_SUCH_VECTOR, Some(0));
        assert!(message.contains("no such vector as v(qbad)"));
        assert!(message.contains("measure qdel failed"));
    }

    #[test]
    fn failed_measure_is_rejected() {
        let message = failure(MEASURE_FAILED, Some(0));
        assert!(message.contains("measure qn_end failed"));
        assert!(message.contains("out of interval"));

        // Drop the Error line so that only the failed! line is left
        let log: String = MEASURE_FAILED
            .lines()
            .filter(|l| !l.starts_with("Error"))
            .map(|l| format!("{l}\n"))
            .collect();
        assert!(failure(&log, Some(0)).contains("measure qn_end failed"));
    }

    #[test]
    fn missing_measure_is_rejected() {
        let log = GOOD.replace("qdel                =  5.005166e-01\n", "");
        assert!(failure(&log, Some(0)).contains("missing from the ngspice log: qdel"));
    }

    #[test]
    fn duplicate_measure_is_rejected() {
        let line = "mh_pre              =  -1.778656e-05\n";
        let log = GOOD.replace(line, &line.repeat(2));
        assert!(failure(&log, Some(0)).contains("measure mh_pre is printed twice"));
    }

    #[test]
    fn bad_value_is_rejected() {
        for value in ["nan", "-inf", "1.2.3", "failed"] {
            let log = GOOD.replace("=  5.005166e-01", &format!("=  {value}"));
            let message = failure(&log, Some(0));
            assert!(message.contains(&format!("measure qdel has value `{value}`")));
        }
    }

    #[test]
    fn undeclared_measure_is_rejected() {
        let log = GOOD.replace("qdel    ", "qdrop   ");
        assert!(failure(&log, Some(0)).contains("measure qdrop is not declared"));
    }

    #[test]
    fn report_lines_are_not_measures() {
        let log = "\
Warning: Model issue on line 99 :
unrecognized parameter (version) - ignored
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
 Reference value :  3.11500e-10\r Reference value :  7.43500e-10
No. of Data Rows : 1120
Total analysis time (seconds) = 0.68
Total DRAM available = 24103.859 MB.
Stack = 0 bytes.
";
        let values = parse_log(log, &[], Some(0)).unwrap();
        println!("measures found: {}", values.len());
        assert!(values.is_empty());
    }

    #[test]
    fn an_unknown_command_is_a_problem() {
        assert!(is_problem("nokitcommand: no such command available in ngspice"));
        assert!(is_problem("Error: no such device or model name inokit"));
        assert!(!is_problem("qdel                =  3.001930e-01"));
    }
}
