use tilk::liberty::{self, Group};
use tilk::measure::{measure_points, sweep_deck};
use tilk::ngspice::run_deck;
use tilk::table::{self, Table};

mod common;
use common::{folder, named, numbers, root};

const CORNER: &str = "tt_025C_1v80";
/// Load past the written max_capacitance that must already break the limit.
const ABOVE: f64 = 1.02;
/// Allowed gap between the output transition at max_capacitance and default_max_transition.
const TOLERANCE: f64 = 0.01;

/// Written limits in library units (ns, pF).
#[derive(Debug, Clone, PartialEq)]
struct Limits {
    max_capacitance: f64,
    /// related pins of the output's timing groups, each with its own max_transition
    inputs: Vec<(String, f64)>,
    default_max_transition: f64,
    /// last index_2 point of the output's transition tables
    last_load: f64,
}

fn attribute(group: &Group, name: &str, file: &str) -> Result<f64, String> {
    match group.number(name, file) {
        Ok(Some(value)) => Ok(value),
        Ok(None) => Err(format!("{file}: {} ({}) has no {name}", group.kind, group.names.join(","))),
        Err(error) => Err(error.to_string()),
    }
}

fn limits(library: &Group, file: &str, cell: &str, output: &str) -> Result<Limits, String> {
    if library.simple("time_unit") != Some("1ns") {
        return Err(format!("{file}: time_unit is {:?}, not 1ns", library.simple("time_unit")));
    }
    let Some(group) = library.groups("cell").find(|group| group.names.first().map(String::as_str) == Some(cell)) else {
        return Err(format!("{file}: no cell {cell}"));
    };
    let tables = transitions(named(group, "pin", output, file)?, file)?;
    let Some(last_load) = tables.iter().map(|table| *table.index_2.last().unwrap()).reduce(f64::min) else {
        return Err(format!("{file}: {cell} {output} has no transition table"));
    };
    let mut inputs: Vec<(String, f64)> = Vec::new();
    for timing in named(group, "pin", output, file)?.groups("timing") {
        let Some(related) = timing.simple("related_pin") else { return Err(format!("{file}: a timing group of {cell} {output} has no related_pin")) };
        if !inputs.iter().any(|(name, _)| name == related) {
            inputs.push((related.to_string(), attribute(named(group, "pin", related, file)?, "max_transition", file)?));
        }
    }
    Ok(Limits {
        max_capacitance: attribute(named(group, "pin", output, file)?, "max_capacitance", file)?,
        inputs,
        default_max_transition: attribute(library, "default_max_transition", file)?,
        last_load,
    })
}

/// rise_transition and fall_transition tables of every timing group of an output pin.
fn transitions(pin: &Group, file: &str) -> Result<Vec<Table>, String> {
    let mut found = Vec::new();
    for timing in pin.groups("timing") {
        for kind in ["rise_transition", "fall_transition"] {
            for group in timing.groups(kind) {
                let index = |name: &str| -> Result<Vec<f64>, String> {
                    let rows = numbers(group.item(name), name, file)?;
                    rows.into_iter().next().ok_or(format!("{file}: {name} is empty"))
                };
                let table = Table { index_1: index("index_1")?, index_2: index("index_2")?, values: numbers(group.item("values"), "values", file)? };
                table.check(&format!("{file}: {kind}")).map_err(|error| error.to_string())?;
                found.push(table);
            }
        }
    }
    Ok(found)
}

fn read_limits(corner: &str, cell: &str, output: &str) -> Result<Limits, String> {
    let path = root().join("liberty").join(corner).join(format!("{cell}.lib"));
    let library = liberty::read(&path).map_err(|error| error.to_string())?;
    limits(&library, &path.display().to_string(), cell, output)
}

/// The output edge with the larger transition.
fn worse(rise: f64, fall: f64) -> (&'static str, f64) {
    if fall > rise {
        ("fall", fall)
    } else {
        ("rise", rise)
    }
}

/// The binding form: the worse transition at the written value lies at the limit, and the one at ABOVE times it past
/// the limit.
fn judge(at_written: f64, above: f64, limit: f64) -> Result<(), String> {
    let mut misses = Vec::new();
    if !((at_written - limit).abs() <= TOLERANCE * limit) {
        misses.push(format!("at max_capacitance the output transition is {at_written:.6} against {limit} within {TOLERANCE}"));
    }
    if !(above > limit) {
        misses.push(format!("at {ABOVE} times max_capacitance the output transition is {above:.6}, not past {limit}"));
    }
    if misses.is_empty() {
        Ok(())
    } else {
        Err(misses.join("; "))
    }
}

/// The capped form: the written value is the last characterised load, and the worse transition there stays within
/// the limit.
fn judge_capped(limits: &Limits, at_written: f64) -> Result<(), String> {
    let limit = limits.default_max_transition;
    if !((limits.max_capacitance - limits.last_load).abs() <= 1e-9 * limits.last_load) {
        return Err(format!("max_capacitance {} is not the last characterised load {}", limits.max_capacitance, limits.last_load));
    }
    if !(at_written <= limit) {
        return Err(format!("at the last characterised load the output transition is {at_written:.6}, past {limit}"));
    }
    Ok(())
}

/// The written value must follow one of the rule's two forms, and never lie past the last characterised load.
fn judge_written(limits: &Limits, at_written: f64, above: f64) -> Result<&'static str, String> {
    if limits.max_capacitance > limits.last_load * (1.0 + 1e-9) {
        return Err(format!("max_capacitance {} lies past the last characterised load {}", limits.max_capacitance, limits.last_load));
    }
    match (judge_capped(limits, at_written), judge(at_written, above, limits.default_max_transition)) {
        (Ok(()), _) => Ok("last characterised load"),
        (_, Ok(())) => Ok("output transition"),
        (Err(capped), Err(binding)) => Err(format!("neither form holds: capped, {capped}; binding, {binding}")),
    }
}

/// Output transitions in ns at a load and ABOVE times it, output rising then falling; label names the run folder.
fn simulate(corner: &str, cell: &str, input: &str, max_transition: f64, load: f64, label: &str) -> [(f64, f64); 2] {
    let loads = [load, ABOVE * load];
    [true, false].map(|output_rising| {
        let (deck, spec) = sweep_deck(root(), cell, corner, input, output_rising, &[max_transition], &loads).unwrap();
        let run = folder(&format!("maxcap-{label}-{corner}-{}", deck.name));
        let done = run_deck(&run, &deck).unwrap();
        let points = measure_points(&run, &done.log, &deck.name, &spec).unwrap();
        let _ = std::fs::remove_dir_all(run);
        (points[0][0].1 * 1e9, points[0][1].1 * 1e9)
    })
}

/// Output transitions in ns at a load and ABOVE times it, each input at its own max_transition, the worst edge and
/// input of each.
fn worse_transitions(corner: &str, cell: &str, output: &str, inputs: &[(String, f64)], load: f64, label: &str) -> (f64, f64) {
    let (mut at, mut above) = (f64::NEG_INFINITY, f64::NEG_INFINITY);
    for (input, max_transition) in inputs {
        let [rise, fall] = simulate(corner, cell, input, *max_transition, load, label);
        let (edge, here) = worse(rise.0, fall.0);
        let (edge_above, here_above) = worse(rise.1, fall.1);
        println!("{cell} {input} to {output}, input {max_transition} ns: at {load:.7} pF rise {:.6} fall {:.6} ns, worse {edge}", rise.0, fall.0);
        println!("{cell} {input} to {output}, input {max_transition} ns: at {:.7} pF rise {:.6} fall {:.6} ns, worse {edge_above}", ABOVE * load, rise.1, fall.1);
        at = at.max(here);
        above = above.max(here_above);
    }
    (at, above)
}

fn check_written(corner: &str, cell: &str, output: &str) {
    let limits = read_limits(corner, cell, output).unwrap();
    let (at_written, above) = worse_transitions(corner, cell, output, &limits.inputs, limits.max_capacitance, "written");
    match judge_written(&limits, at_written, above) {
        Ok(form) => println!("{cell} {output} at {corner}: max_capacitance {} pF is set by the {form}", limits.max_capacitance),
        Err(miss) => panic!("{cell} {output}: {miss}"),
    }
}

/// The rule applied to the written transition tables with a limit that binds inside the grid.
fn check_binding(cell: &str, output: &str, limit: f64) {
    let path = root().join("liberty").join(CORNER).join(format!("{cell}.lib"));
    let file = path.display().to_string();
    let library = liberty::read(&path).unwrap();
    let group = library.groups("cell").find(|group| group.names.first().map(String::as_str) == Some(cell)).unwrap();
    let limits = read_limits(CORNER, cell, output).unwrap();
    let tables = transitions(named(group, "pin", output, &file).unwrap(), &file).unwrap();
    let slew_limit = limits.inputs.iter().map(|(_, max_transition)| *max_transition).fold(f64::INFINITY, f64::min);
    let load = table::max_capacitance(&tables.iter().collect::<Vec<_>>(), limit, slew_limit).unwrap();
    assert!(load < 0.95 * limits.last_load, "a limit of {limit} ns does not bind inside the grid ({load} pF)");
    let (at, above) = worse_transitions(CORNER, cell, output, &limits.inputs, load, "binding");
    if let Err(miss) = judge(at, above, limit) {
        panic!("{cell} {output} with a limit of {limit} ns: {miss}");
    }
}

#[test]
fn clkinvkapwr_1_max_capacitance_by_simulation() {
    check_written(CORNER, "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "Y");
}

#[test]
fn clkinvkapwr_1_max_capacitance_at_ss_by_simulation() {
    check_written("ss_100C_1v60", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "Y");
}

#[test]
fn clkinvkapwr_1_max_capacitance_at_ff_by_simulation() {
    check_written("ff_n40C_1v95", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "Y");
}

#[test]
fn clkbufkapwr_8_max_capacitance_by_simulation() {
    check_written(CORNER, "sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "X");
}

#[test]
fn isobufsrc_2_max_capacitance_by_simulation() {
    check_written(CORNER, "sky130_fd_sc_hd__lpflow_isobufsrc_2", "X");
}

#[test]
fn clkinvkapwr_1_binding_limit_by_simulation() {
    check_binding("sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "Y", 1.0);
}

#[test]
fn clkbufkapwr_8_binding_limit_by_simulation() {
    check_binding("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "X", 1.0);
}

#[test]
fn written_rule_in_both_forms() {
    // capped: the transition at the last load may reach the limit and no further
    let capped = Limits { max_capacitance: 0.19, inputs: vec![("A".into(), 1.5)], default_max_transition: 1.5, last_load: 0.19 };
    assert_eq!(judge_written(&capped, 1.34, 1.36), Ok("last characterised load"));
    assert_eq!(judge_written(&capped, 1.5, 1.5), Ok("last characterised load"));
    assert!(judge_capped(&capped, 1.5).is_ok());
    assert!(judge_capped(&capped, 1.5001).unwrap_err().contains("past 1.5"));

    // a hair above the limit at the last load is left to the binding form, which fails where 2 percent above is not past it
    assert_eq!(judge_written(&capped, 1.5001, 1.5002), Ok("output transition"));
    assert!(judge_written(&capped, 1.5001, 1.5).unwrap_err().contains("neither form holds"));
    assert!(judge_written(&capped, f64::NAN, 1.6).is_err());

    // binding: at the limit within 1 percent, and past it 2 percent above
    let binding = Limits { max_capacitance: 0.12, ..capped.clone() };
    assert_eq!(judge_written(&binding, 1.5, 1.53), Ok("output transition"));
    assert_eq!(judge_written(&binding, 1.5 * 1.0099, 1.53), Ok("output transition"));
    assert_eq!(judge_written(&binding, 1.5 * 0.9901, 1.53), Ok("output transition"));
    assert!(judge_written(&binding, 1.5 * 1.0101, 1.53).is_err());
    assert!(judge_written(&binding, 1.5 * 0.9899, 1.53).is_err());
    assert!(judge_written(&binding, 1.5, 1.5).unwrap_err().contains("not past"));

    // below the last load with the transition far under the limit, and past the last load
    let halved = Limits { max_capacitance: 0.095, ..capped.clone() };
    assert!(judge_written(&halved, 0.7, 0.71).unwrap_err().contains("neither form holds"));
    let doubled = Limits { max_capacitance: 0.38, ..capped.clone() };
    assert!(judge_written(&doubled, 1.5, 1.53).unwrap_err().contains("past the last characterised load"));
    let over = Limits { max_capacitance: 0.19 * 1.0001, ..capped };
    assert!(judge_written(&over, 1.34, 1.36).unwrap_err().contains("past the last characterised load"));
}

#[test]
fn worse_edge_is_the_larger_in_either_order() {
    assert_eq!(worse(1.2, 1.4), ("fall", 1.4));
    assert_eq!(worse(1.4, 1.2), ("rise", 1.4));
}

#[test]
fn judge_limits() {
    // at the limit within 1 percent, just inside and just past on both sides
    assert!(judge(1.5, 1.6, 1.5).is_ok());
    assert!(judge(1.5 * 1.0099, 1.6, 1.5).is_ok());
    assert!(judge(1.5 * 0.9901, 1.6, 1.5).is_ok());
    assert!(judge(1.5 * 1.0101, 1.6, 1.5).is_err());
    assert!(judge(1.5 * 0.9899, 1.6, 1.5).is_err());

    // the load above must pass the limit, and reaching it is not enough
    assert!(judge(1.5, 1.5001, 1.5).is_ok());
    assert!(judge(1.5, 1.5, 1.5).is_err());
    assert!(judge(1.5, 1.4, 1.5).is_err());

    // a number that is no number never passes
    assert!(judge(f64::NAN, 1.6, 1.5).is_err());
    assert!(judge(1.5, f64::NAN, 1.5).is_err());
}

const SMALL: &str = r#"library ("small") {
    time_unit : "1ns";
    default_max_transition : 1.5;
    cell ("inv") {
        pin ("A") {
            direction : "input";
            max_transition : 1.25;
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                rise_transition ("del") {
                    index_1("0.1, 1.25");
                    index_2("0.01, 0.2");
                    values("0.1, 0.9", "0.3, 1.2");
                }
            }
        }
    }
}
"#;

#[test]
fn limits_are_read_from_their_groups() {
    let library = liberty::parse(SMALL, "small.lib").unwrap();
    let found = limits(&library, "small.lib", "inv", "Y").unwrap();
    assert_eq!(found, Limits { max_capacitance: 0.2, inputs: vec![("A".into(), 1.25)], default_max_transition: 1.5, last_load: 0.2 });
}

#[test]
fn missing_or_garbled_limits_fail() {
    let cases = [
        (SMALL.replace("max_capacitance : 0.2;", ""), "no max_capacitance"),
        (SMALL.replace("max_transition : 1.25;", ""), "no max_transition"),
        (SMALL.replace("default_max_transition : 1.5;", ""), "no default_max_transition"),
        (SMALL.replace("max_capacitance : 0.2;", "max_capacitance : 0.2x;"), "not a number"),
        (SMALL.replace("\"1ns\"", "\"1ps\""), "time_unit"),
        (SMALL.replace("pin (\"Y\")", "pin (\"Z\")"), "no pin Y"),
        (SMALL.replace("values(\"0.1, 0.9\", \"0.3, 1.2\");", "values(\"0.1, 0.9\");"), "do not match"),
        (SMALL.replace("values(\"0.1, 0.9\"", "values(\"0.1, 0.x9\""), "no number"),
        (SMALL.replace("rise_transition", "rise_power"), "no transition table"),
    ];
    for (text, expected) in cases {
        let library = liberty::parse(&text, "small.lib").unwrap();
        let error = limits(&library, "small.lib", "inv", "Y").unwrap_err();
        assert!(error.contains(expected), "{error}");
    }
    assert!(limits(&liberty::parse(SMALL, "small.lib").unwrap(), "small.lib", "buf", "X").unwrap_err().contains("no cell buf"));
    assert!(read_limits(CORNER, "sky130_fd_sc_hd__lpflow_nokit_1", "Y").is_err());
}
