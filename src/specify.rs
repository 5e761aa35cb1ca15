use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::process::Command;

use crate::cells::Cell;
use crate::error::{setup, Error, Result};
use crate::function;
use crate::header::KitCell;
use crate::liberty;
use crate::verilog::{self, TIME_PRECISION};

// Icarus resolves 1 ps, and the model rounds to it
const TOLERANCE: f64 = TIME_PRECISION / 2.0 + 1e-9;
// time an edge may take in the bench before it counts as no change, in ns
const WATCH_NS: u32 = 20;

/// A path of the model's specify block as written.
#[derive(Debug, Clone, PartialEq)]
pub struct Written {
    pub condition: String,
    pub related_pin: String,
    pub polarity: String,
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
    pub rise_point: (f64, f64),
    pub fall_point: (f64, f64),
    pub line: usize,
}

fn number(text: &str) -> Option<f64> {
    liberty::number(text)
}

// "(a, b)" at the start of text, and the rest
fn pair(text: &str) -> Option<((f64, f64), &str)> {
    let inner = text.trim_start().strip_prefix('(')?;
    let (inside, rest) = inner.split_once(')')?;
    let (first, second) = inside.split_once(',')?;
    Some(((number(first)?, number(second)?), rest))
}

fn path_line(line: &str) -> Option<Written> {
    let (code, comment) = line.split_once("//")?;
    let mut code = code.trim();
    let mut condition = String::new();
    if let Some(rest) = code.strip_prefix("if") {
        let rest = rest.trim_start().strip_prefix('(')?;
        // the condition's own parentheses nest
        let mut depth = 1;
        let end = rest.char_indices().find_map(|(at, letter)| {
            match letter {
                '(' => depth += 1,
                ')' => depth -= 1,
                _ => {}
            }
            (depth == 0).then_some(at)
        })?;
        condition = rest[..end].trim().to_string();
        code = rest[end + 1..].trim_start();
    }
    let inner = code.strip_prefix('(')?;
    let (arrow, rest) = inner.split_once(')')?;
    let words: Vec<&str> = arrow.split_whitespace().collect();
    let [related_pin, polarity, pin] = words.as_slice() else { return None };
    if !["+=>", "-=>"].contains(polarity) {
        return None;
    }
    let rest = rest.trim_start().strip_prefix('=')?;
    let ((rise, fall), rest) = pair(rest)?;
    if rest.trim() != ";" {
        return None;
    }
    let comment = comment.trim().strip_prefix("cell_rise at")?;
    let (rise_point, comment) = pair(comment)?;
    let comment = comment.trim_start().strip_prefix(',')?.trim_start().strip_prefix("cell_fall at")?;
    let (fall_point, comment) = pair(comment)?;
    if !comment.trim().is_empty() {
        return None;
    }
    Some(Written { condition, related_pin: related_pin.to_string(), polarity: polarity.to_string(), pin: pin.to_string(), rise, fall, rise_point, fall_point, line: 0 })
}

/// Every path of the model's specify block; any other line inside it fails.
pub fn written_paths(text: &str, file: &str) -> Result<Vec<Written>> {
    let mut found = Vec::new();
    let mut inside = false;
    let mut blocks = 0;
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        match trimmed {
            "specify" => {
                inside = true;
                blocks += 1;
            }
            "endspecify" => inside = false,
            _ if inside => match path_line(trimmed) {
                Some(mut path) => {
                    path.line = number + 1;
                    found.push(path);
                }
                None => return setup(format!("{file}:{}: not a path of the form the model writes: {trimmed}", number + 1)),
            },
            _ => {}
        }
    }
    if blocks != 1 || inside {
        return setup(format!("{file}: {blocks} specify blocks, or one that does not end; the model has one"));
    }
    Ok(found)
}

/// One output edge of a path: Icarus's delay, the specify value and the library's entry at the noted point.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub path: String,
    pub edge: &'static str,
    pub measured: Option<f64>,
    pub written: f64,
    pub liberty: f64,
    pub point: (f64, f64),
    pub faults: Vec<String>,
}

/// An output with one supply switched off, and the level Icarus shows.
#[derive(Debug, Clone, PartialEq)]
pub struct PowerRow {
    pub pin: String,
    pub supply: String,
    pub level: bool,
    // under the inputs that its ground holds it with
    pub held: bool,
    pub seen: String,
    pub faults: Vec<String>,
}

// one state of the power bench
struct PowerCase {
    label: &'static str,
    state: BTreeMap<String, bool>,
    level: bool,
    held: bool,
}

// the output at each level with nothing to hold it, and under the inputs that its ground holds it with
fn power_cases(cell: &Cell, output: &crate::cells::Pin) -> Result<Vec<PowerCase>> {
    let inputs = cell.inputs();
    let function = cell.function(output)?;
    let held = cell.held(output)?;
    let states = function::input_states(&inputs);
    let holds = |state: &BTreeMap<String, bool>| held.as_ref().is_some_and(|held| held.value(state));
    let mut cases = Vec::new();
    for (label, want) in [("1", true), ("0", false)] {
        let Some(state) = states.iter().find(|state| function.value(state) == want && !holds(state)) else {
            return setup(format!("{}: {} is never {} outside held_without_power", cell.name, output.name, want as u8));
        };
        cases.push(PowerCase { label, state: state.clone(), level: want, held: false });
    }
    if held.is_some() {
        let Some(state) = states.iter().find(|state| holds(state)) else {
            return setup(format!("{}: the held_without_power of {} never holds", cell.name, output.name));
        };
        cases.push(PowerCase { label: "held", state: state.clone(), level: function.value(state), held: true });
    }
    Ok(cases)
}

#[derive(Debug, Default)]
pub struct Report {
    pub rows: Vec<Row>,
    pub power: Vec<PowerRow>,
    // faults of the model as a whole
    pub faults: Vec<String>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.faults.is_empty() && self.rows.iter().all(|row| row.faults.is_empty()) && self.power.iter().all(|row| row.faults.is_empty())
    }

    pub fn text(&self, title: &str) -> String {
        let mut text = String::new();
        for fault in &self.faults {
            let _ = writeln!(text, "{title}: {fault}");
        }
        for row in &self.rows {
            let measured = row.measured.map_or("none".to_string(), |value| format!("{value:.3}"));
            let _ = writeln!(
                text,
                "{title}: {} {}: icarus {measured} ns, specify {:.3} ns, liberty {:.6} ns at ({}, {}){}",
                row.path,
                row.edge,
                row.written,
                row.liberty,
                row.point.0,
                row.point.1,
                if row.faults.is_empty() { String::new() } else { format!(": {}", row.faults.join("; ")) }
            );
        }
        for row in &self.power {
            let _ = writeln!(
                text,
                "{title}: {} with {} off from {}{}: {}{}",
                row.pin,
                row.supply,
                row.level as u8,
                if row.held { " held by its inputs" } else { "" },
                row.seen,
                if row.faults.is_empty() { String::new() } else { format!(": {}", row.faults.join("; ")) }
            );
        }
        text
    }
}

fn same_point(a: (f64, f64), b: (f64, f64)) -> bool {
    let close = |x: f64, y: f64| (x - y).abs() <= 1e-9 * x.abs().max(y.abs()).max(1e-12);
    close(a.0, b.0) && close(a.1, b.1)
}

// side inputs that satisfy a when, the first in counting order
fn side_state(cell: &Cell, related: &str, when: &str) -> Result<BTreeMap<String, bool>> {
    let others: Vec<String> = cell.inputs().into_iter().filter(|pin| pin != related).collect();
    let condition = if when.is_empty() { None } else { Some(function::parse(when)?) };
    if let Some(state) = function::input_states(&others).into_iter().find(|state| condition.as_ref().is_none_or(|condition| condition.value(state))) {
        return Ok(state);
    }
    setup(format!("{}: no state of the other inputs meets when \"{when}\"", cell.name))
}

fn level(value: bool) -> &'static str {
    if value {
        "1'b1"
    } else {
        "1'b0"
    }
}

// both output edges of every path, each after a quiet stretch, and every output with each of its supplies off
fn bench(cell: &Cell, paths: &[(Written, String)], power_pins: bool) -> Result<String> {
    let inputs = cell.inputs();
    let supplies: Vec<&str> = cell.pg_pin.iter().map(|pg| pg.name.as_str()).collect();
    let mut ports: Vec<String> = cell.pin.iter().map(|pin| format!(".{0}({0})", pin.name)).collect();
    if power_pins {
        ports.extend(supplies.iter().map(|supply| format!(".{0}({0})", supply)));
    }
    let mut text = vec!["`timescale 1ns / 1ps".to_string(), "module tilk_specify;".to_string()];
    text.push(format!("    reg {};", inputs.join(", ")));
    if power_pins {
        text.push(format!("    reg {};", supplies.join(", ")));
    }
    let outputs: Vec<&str> = cell.outputs().iter().map(|pin| pin.name.as_str()).collect();
    text.push(format!("    wire {};", outputs.join(", ")));
    text.push("    real start;".into());
    text.push(format!("    {} dut ({});", cell.name, ports.join(", ")));
    text.push("    initial begin".into());
    let on = |pg: &crate::cells::PgPin| !pg.is_ground();
    if power_pins {
        for pg in &cell.pg_pin {
            text.push(format!("        {} = {};", pg.name, level(on(pg))));
        }
    }

    if !power_pins {
        for (index, (path, when)) in paths.iter().enumerate() {
            let state = side_state(cell, &path.related_pin, when)?;
            for (pin, value) in &state {
                text.push(format!("        {pin} = {};", level(*value)));
            }
            // output rise first: a negative_unate path starts with its input high
            let rising_input = path.polarity == "+=>";
            text.push(format!("        {} = {}; #{WATCH_NS};", path.related_pin, level(!rising_input)));
            for (edge, input) in [("rise", rising_input), ("fall", !rising_input)] {
                text.push(format!("        $display(\"tilk before {index} {edge} %b\", {});", path.pin));
                text.push(format!("        start = $realtime; {} = {};", path.related_pin, level(input)));
                text.push(format!(
                    "        fork : watch_{index}_{edge} begin @({0}); $display(\"tilk path {index} {edge} %b %0.4f\", {0}, $realtime - start); disable watch_{index}_{edge}; end begin #{WATCH_NS}; $display(\"tilk path {index} {edge} quiet\"); disable watch_{index}_{edge}; end join",
                    path.pin
                ));
                text.push(format!("        #{WATCH_NS};"));
            }
        }
    } else {
        for output in cell.outputs() {
            let Some(down) = &output.power_down_function else {
                return setup(format!("{}: output {} has no power_down_function", cell.name, output.name));
            };
            for case in power_cases(cell, output)? {
                for (pin, value) in &case.state {
                    text.push(format!("        {pin} = {};", level(*value)));
                }
                for supply in function::parse(down)?.pins() {
                    let Some(pg) = cell.pg_pin.iter().find(|pg| pg.name == supply) else {
                        return setup(format!("{}: the power_down_function of {} names {supply}, which is no pg_pin", cell.name, output.name));
                    };
                    let (name, label, off, on) = (&output.name, case.label, level(!on(pg)), level(on(pg)));
                    text.push(format!("        #{WATCH_NS}; $display(\"tilk power {name} {supply} {label} on %b\", {name});"));
                    text.push(format!("        {supply} = {off}; #{WATCH_NS}; $display(\"tilk power {name} {supply} {label} off %b\", {name});"));
                    text.push(format!("        {supply} = {on};"));
                }
            }
        }
    }
    text.push("        $finish;".into());
    text.push("    end".into());
    text.push("endmodule".into());
    Ok(text.join("\n") + "\n")
}

fn run(command: &mut Command, what: &str, log: &Path) -> Result<String> {
    let output = command.output().map_err(|error| Error::Setup(format!("{what}: {error}")))?;
    let mut text = String::from_utf8_lossy(&output.stdout).to_string();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    fs::write(log, &text).map_err(|error| Error::Setup(format!("{}: {error}", log.display())))?;
    if !output.status.success() {
        return setup(format!("{what} failed; see {}", log.display()));
    }
    Ok(text)
}

fn simulate(folder: &Path, model: &Path, name: &str, text: &str, power_pins: bool) -> Result<String> {
    let bench = folder.join(format!("{name}.v"));
    fs::write(&bench, text).map_err(|error| Error::Setup(format!("{}: {error}", bench.display())))?;
    let compiled = folder.join(format!("{name}.vvp"));
    let mut iverilog = Command::new("iverilog");
    iverilog.args(["-gspecify", "-g2012", "-o"]).arg(&compiled);
    if power_pins {
        iverilog.arg("-DUSE_POWER_PINS");
    }
    iverilog.arg(&bench).arg(model);
    run(&mut iverilog, "iverilog", &folder.join(format!("{name}.iverilog.log")))?;
    run(Command::new("vvp").arg("-n").arg(&compiled), "vvp", &folder.join(format!("{name}.vvp.log")))
}

// the words after "tilk KIND" on each printed line, with the lines of other kinds left aside
fn printed<'a>(log: &'a str, kind: &str) -> Vec<Vec<&'a str>> {
    log.lines()
        .filter_map(|line| line.strip_prefix("tilk "))
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .filter(|words| words.first() == Some(&kind))
        .map(|words| words[1..].to_vec())
        .collect()
}

/// The model of one cell against the written library and the kit's grid, and in Icarus.
pub fn check(cell: &Cell, kit: &KitCell, library: &Path, model: &Path, folder: &Path) -> Result<Report> {
    let file = library.display().to_string();
    let parsed = liberty::read(library)?;
    let Some(group) = parsed.groups("cell").find(|group| group.names == [cell.name.clone()]) else {
        return setup(format!("{file}: no cell {}", cell.name));
    };
    let expected = verilog::paths(group, kit, &file)?;
    let text = fs::read_to_string(model).map_err(|error| Error::Setup(format!("{}: {error}", model.display())))?;
    let written = written_paths(&text, &model.display().to_string())?;
    let mut report = Report::default();

    // each timing group has its path, with its condition, sense and kit point
    for path in &written {
        if !expected.iter().any(|found| found.related_pin == path.related_pin && found.pin == path.pin) {
            report.faults.push(format!("line {}: ({} => {}) has no timing group in {file}", path.line, path.related_pin, path.pin));
        }
    }
    for found in &expected {
        let name = format!("{} to {}", found.related_pin, found.pin);
        let matching: Vec<&Written> = written.iter().filter(|path| path.related_pin == found.related_pin && path.pin == found.pin).collect();
        let [path] = matching.as_slice() else {
            report.faults.push(format!("{name} has {} paths in the model, and one is needed", matching.len()));
            continue;
        };
        let condition = if found.when.is_empty() { String::new() } else { verilog::condition(&function::parse(&found.when)?) };
        if path.condition != condition {
            report.faults.push(format!("line {}: {name} holds if ({}), and the library's when is \"{}\"", path.line, path.condition, found.when));
        }
        let polarity = if found.timing_sense == "negative_unate" { "-=>" } else { "+=>" };
        if path.polarity != polarity {
            report.faults.push(format!("line {}: {name} is {}, and the library's timing_sense is {}", path.line, path.polarity, found.timing_sense));
        }
        for (edge, value, point, entry, kit_point) in
            [("rise", path.rise, path.rise_point, found.rise, found.rise_point), ("fall", path.fall, path.fall_point, found.fall, found.fall_point)]
        {
            let mut faults = Vec::new();
            if !same_point(point, kit_point) {
                faults.push(format!("the noted point is not the kit's ({}, {})", kit_point.0, kit_point.1));
            }
            if (value - entry).abs() > TOLERANCE {
                faults.push(format!("the specify value is not the library's cell_{edge} {entry:.6}"));
            }
            report.rows.push(Row { path: name.clone(), edge, measured: None, written: value, liberty: entry, point, faults });
        }
    }

    // delays
    fs::create_dir_all(folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    let ordered: Vec<(Written, String)> = expected
        .iter()
        .filter_map(|found| written.iter().find(|path| path.related_pin == found.related_pin && path.pin == found.pin).map(|path| (path.clone(), found.when.clone())))
        .collect();
    let log = simulate(folder, model, "delay", &bench(cell, &ordered, false)?, false)?;
    let before = printed(&log, "before");
    let seen = printed(&log, "path");
    for (index, (path, _)) in ordered.iter().enumerate() {
        let name = format!("{} to {}", path.related_pin, path.pin);
        for (edge, start, end) in [("rise", "0", "1"), ("fall", "1", "0")] {
            let Some(row) = report.rows.iter_mut().find(|row| row.path == name && row.edge == edge) else { continue };
            let index = index.to_string();
            let mine = |lines: &Vec<Vec<&str>>| -> Vec<Vec<String>> {
                lines.iter().filter(|words| words.len() >= 2 && words[0] == index && words[1] == edge).map(|words| words[2..].iter().map(|word| word.to_string()).collect()).collect()
            };
            match mine(&before).as_slice() {
                [level] if level.len() == 1 && level[0] == start => {}
                other => row.faults.push(format!("{} was {:?} before the edge, not {start}", path.pin, other)),
            }
            match mine(&seen).as_slice() {
                [words] if words.len() == 2 && words[0] == end => match number(&words[1]) {
                    Some(delay) => {
                        row.measured = Some(delay);
                        if (delay - row.written).abs() > TOLERANCE {
                            row.faults.push(format!("Icarus gives {delay:.4}, not the specify value"));
                        }
                    }
                    None => return setup(format!("{}: the delay \"{}\" of {name} {edge} is not a number", folder.display(), words[1])),
                },
                [words] if words.len() == 1 && words[0] == "quiet" => row.faults.push(format!("{} did not change within {WATCH_NS} ns", path.pin)),
                [words] => row.faults.push(format!("{} went to {}, not {end}", path.pin, words[0])),
                other => return setup(format!("{}: {} lines for {name} {edge} in the delay bench's log, and one is needed", folder.display(), other.len())),
            }
        }
    }

    // supplies
    let log = simulate(folder, model, "power", &bench(cell, &ordered, true)?, true)?;
    let lines = printed(&log, "power");
    for output in cell.outputs() {
        let Some(down) = &output.power_down_function else { continue };
        for supply in function::parse(down)?.pins() {
            for case in power_cases(cell, output)? {
                let level = (case.level as u8).to_string();
                let values = |state: &str| -> Vec<&str> {
                    lines.iter().filter(|words| words.len() == 5 && words[0] == output.name && words[1] == supply && words[2] == case.label && words[3] == state).map(|words| words[4]).collect()
                };
                let (on, off) = (values("on"), values("off"));
                let mut faults = Vec::new();
                let ([on], [off]) = (on.as_slice(), off.as_slice()) else {
                    return setup(format!("{}: the power bench printed {} and {} lines for {} with {supply} off", folder.display(), on.len(), off.len(), output.name));
                };
                if *on != level {
                    faults.push(format!("{} is {on} with every supply on, not {level}", output.name));
                }
                // a held output keeps its level without its power, never without its ground
                let expected = if case.held && supply != output.related_ground_pin { level.as_str() } else { "x" };
                if *off != expected {
                    faults.push(format!("{} is {off} with {supply} off, not {expected}", output.name));
                }
                report.power.push(PowerRow { pin: output.name.clone(), supply: supply.clone(), level: case.level, held: case.held, seen: off.to_string(), faults });
            }
        }
    }
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_the_written_path_forms() {
        let text = "    specify\n        if (!SLEEP) (A +=> X) = (0.101, 0.143); // cell_rise at (0.0531329, 0.00329298), cell_fall at (0.0531329, 0.00329298)\n        (A -=> Y) = (0.031, 0.025); // cell_rise at (0.05, 0.002), cell_fall at (0.06, 0.003)\n    endspecify\n";
        let found = written_paths(text, "m.v").unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!((found[0].condition.as_str(), found[0].related_pin.as_str(), found[0].polarity.as_str(), found[0].pin.as_str()), ("!SLEEP", "A", "+=>", "X"));
        assert_eq!((found[0].rise, found[0].fall, found[0].line), (0.101, 0.143, 2));
        assert_eq!((found[1].condition.as_str(), found[1].rise_point, found[1].fall_point), ("", (0.05, 0.002), (0.06, 0.003)));
    }

    #[test]
    fn any_other_line_in_the_block_fails() {
        for line in [
            "(A => X) = (0.1, 0.2); // cell_rise at (0.05, 0.002), cell_fall at (0.05, 0.002)",
            "(A +=> X) = (0.1); // cell_rise at (0.05, 0.002), cell_fall at (0.05, 0.002)",
            "(A +=> X) = (0.1, 0.2);",
            "(A +=> X) = (0.1, 0.2); // cell_fall at (0.05, 0.002), cell_rise at (0.05, 0.002)",
            "if (!SLEEP (A +=> X) = (0.1, 0.2); // cell_rise at (0.05, 0.002), cell_fall at (0.05, 0.002)",
            "(A +=> X) = (0.1, x); // cell_rise at (0.05, 0.002), cell_fall at (0.05, 0.002)",
            "$setup(A, posedge CLK, 0.1);",
        ] {
            let text = format!("specify\n{line}\nendspecify\n");
            assert!(written_paths(&text, "m.v").is_err(), "{line}");
        }
        assert!(written_paths("module m; endmodule\n", "m.v").is_err());
        assert!(written_paths("specify\nendspecify\nspecify\nendspecify\n", "m.v").is_err());
    }

    #[test]
    fn side_state_meets_the_when() {
        let cells = crate::cells::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/lpflow.toml")).unwrap();
        let cell = cells.iter().find(|cell| cell.name == "sky130_fd_sc_hd__lpflow_isobufsrc_2").unwrap();
        assert_eq!(side_state(cell, "A", "!SLEEP").unwrap(), BTreeMap::from([("SLEEP".to_string(), false)]));
        assert_eq!(side_state(cell, "SLEEP", "A").unwrap(), BTreeMap::from([("A".to_string(), true)]));
        assert!(side_state(cell, "SLEEP", "A&!A").is_err());
    }
}
