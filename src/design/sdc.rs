use std::path::Path;

use crate::error::{setup, Result};

const NANO: f64 = 1e-9;
const PICO: f64 = 1e-12;

/// The constraints of the path design, with the transition in s and the loads in F.
#[derive(Debug, Clone, PartialEq)]
pub struct Constraints {
    pub input_transition: f64,
    pub loads: Vec<(String, f64)>,
    pub cases: Vec<(String, bool)>,
}

// words of a command, with each bracket a word of its own
fn words(line: &str) -> Vec<&str> {
    let mut found = Vec::new();
    let mut start = None;
    for (at, character) in line.char_indices() {
        let apart = character.is_whitespace() || character == '[' || character == ']';
        if apart {
            if let Some(from) = start.take() {
                found.push(&line[from..at]);
            }
            if !character.is_whitespace() {
                found.push(&line[at..at + 1]);
            }
        } else if start.is_none() {
            start = Some(at);
        }
    }
    if let Some(from) = start {
        found.push(&line[from..]);
    }
    found
}

fn positive(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0)
}

// a port of the netlist, not a pattern or a braced list
fn plain(port: &str) -> bool {
    port.chars().all(|character| character.is_ascii_alphanumeric() || character == '_')
}

pub fn parse(text: &str, file: &str) -> Result<Constraints> {
    let mut input_transition = None;
    let mut loads: Vec<(String, f64)> = Vec::new();
    let mut cases: Vec<(String, bool)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let fail = |what: String| setup(format!("{file}:{}: {what}", index + 1));
        let words = words(trimmed);
        if let ["set_load" | "set_case_analysis", .., "[", "get_ports", port, "]"] = words.as_slice() {
            if !plain(port) {
                return fail(format!("{port} is not a plain port name"));
            }
        }
        match words.as_slice() {
            ["set_input_transition", value, "[", "all_inputs", "]"] => {
                let Some(value) = positive(value) else { return fail(format!("the input transition {value} is not a positive number")) };
                if input_transition.is_some() {
                    return fail("set_input_transition is given twice".into());
                }
                input_transition = Some(value * NANO);
            }
            ["set_load", value, "[", "get_ports", port, "]"] => {
                let Some(value) = positive(value) else { return fail(format!("the load {value} on {port} is not a positive number")) };
                if loads.iter().any(|(found, _)| found == port) {
                    return fail(format!("{port} has a load already"));
                }
                loads.push((port.to_string(), value * PICO));
            }
            ["set_case_analysis", level, "[", "get_ports", port, "]"] => {
                let level = match *level {
                    "0" => false,
                    "1" => true,
                    _ => return fail(format!("the case of {port} is {level}, which is neither 0 nor 1")),
                };
                if cases.iter().any(|(found, _)| found == port) {
                    return fail(format!("{port} has a case already"));
                }
                cases.push((port.to_string(), level));
            }
            _ => return fail(format!("{trimmed} is none of set_input_transition VALUE [all_inputs], set_load VALUE [get_ports NAME] and set_case_analysis 0|1 [get_ports NAME]")),
        }
    }
    let Some(input_transition) = input_transition else { return setup(format!("{file}: the file has no set_input_transition")) };
    Ok(Constraints { input_transition, loads, cases })
}

pub fn read(path: &Path) -> Result<Constraints> {
    let text = std::fs::read_to_string(path).or_else(|error| setup(format!("{}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "# side states\nset_input_transition 0.05 [all_inputs]\n\nset_load 0.002 [get_ports y]\nset_case_analysis 1 [get_ports sleep_b]\n";

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    #[test]
    fn reads_the_path_constraints() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lpflow_path.sdc");
        let read = read(&path).unwrap();
        assert!(close(read.input_transition, 23.0506e-12), "{}", read.input_transition);
        assert_eq!(read.loads.iter().map(|(port, _)| port.as_str()).collect::<Vec<_>>(), vec!["d_out", "iso_out"]);
        assert!(read.loads.iter().all(|(_, load)| close(*load, 5e-15)), "{:?}", read.loads);
        let cases = vec![("sleep_b".to_string(), true), ("sleep".to_string(), false), ("iso_sleep".to_string(), false)];
        assert_eq!(read.cases, cases);
    }

    #[test]
    fn brackets_may_touch_or_stand_apart() {
        let read = parse("set_input_transition 0.05 [ all_inputs ]\nset_load 0.002 [get_ports  y ]\n", "spaced.sdc").unwrap();
        assert_eq!(read.loads.len(), 1);
    }

    #[test]
    fn errors_name_the_line() {
        let error = parse(&GOOD.replace("0.002", "-0.002"), "load.sdc").unwrap_err().to_string();
        assert!(error.starts_with("load.sdc:4:") && error.contains("y"), "{error}");
        let error = parse(&format!("{GOOD}set_clock_uncertainty 0.1\n"), "other.sdc").unwrap_err().to_string();
        assert!(error.starts_with("other.sdc:6: set_clock_uncertainty"), "{error}");
    }

    #[test]
    fn bad_files_fail() {
        for (bad, expected) in [
            (GOOD.replace("set_input_transition 0.05 [all_inputs]\n", ""), "no set_input_transition"),
            (format!("{GOOD}set_input_transition 0.05 [all_inputs]\n"), "given twice"),
            (format!("{GOOD}set_load 0.002 [get_ports y]\n"), "y has a load already"),
            (format!("{GOOD}set_case_analysis 0 [get_ports sleep_b]\n"), "sleep_b has a case already"),
            (GOOD.replace("0.05", "0"), "not a positive number"),
            (GOOD.replace("0.05", "inf"), "not a positive number"),
            (GOOD.replace("0.002", "NaN"), "not a positive number"),
            (GOOD.replace("0.002", "2fF"), "not a positive number"),
            (GOOD.replace("case_analysis 1", "case_analysis rising"), "neither 0 nor 1"),
            (GOOD.replace("[all_inputs]", "[all_inputs] ;# ramp"), "is none of"),
            (GOOD.replace("[get_ports y]", "[get_ports {y}]"), "not a plain port name"),
            (GOOD.replace("[get_ports y]", "[get_pins u1/A]"), "is none of"),
        ] {
            let error = parse(&bad, "bad.sdc").unwrap_err().to_string();
            assert!(error.contains(expected), "{bad}: {error}");
        }
    }
}
