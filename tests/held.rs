use std::collections::BTreeMap;

use tilk::deck::Template;
use tilk::ngspice::{run_deck, Deck};

mod common;
use common::{folder, root, tied_subcircuit};

const VDD: f64 = 1.8;
// a held output lies this close to its level against the pull, as a share of vdd
const HELD: f64 = 0.1;

/// A cell with VPWR off, its inputs at the given levels, and the level that its function gives there.
struct Case {
    cell: &'static str,
    inputs: &'static [(&'static str, bool)],
    level: bool,
}

// the output's voltage against 100 kOhm to the other rail
fn output_volts(case: &Case) -> f64 {
    let mut tied = vec!["VGND", "VNB", "VPB", "VPWR", "X"];
    tied.extend(case.inputs.iter().map(|(pin, _)| *pin));
    let cell = tied_subcircuit(case.cell, &tied, "held.sp");
    let netlist = format!("{}.spice", case.cell);
    let inputs: Vec<String> = case.inputs.iter().map(|(pin, high)| format!("v{0} {0} 0 {1}", pin.to_lowercase(), if *high { VDD } else { 0.0 })).collect();
    let values = BTreeMap::from([
        ("cell", case.cell.to_string()),
        ("models", tilk::kit::model_block(&tilk::kit::models().unwrap(), "tt").unwrap()),
        ("netlist", netlist.clone()),
        ("ports", cell.ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" ")),
        ("inputs", inputs.join("\n")),
        ("pull", if case.level { "0".to_string() } else { VDD.to_string() }),
    ]);
    let template = Template::read(&root().join("tests/cases/held/held.sp")).unwrap();
    let deck = Deck { name: "held".into(), text: template.fill(&values).unwrap(), files: vec![(netlist, cell.text)] };
    let label = format!("held-{}-{}", case.cell, case.inputs.iter().map(|(pin, high)| format!("{pin}{}", *high as u8)).collect::<String>());
    let run = folder(&label);
    let done = run_deck(&run, &deck).unwrap();
    let line = done.log.lines().find_map(|line| line.trim().strip_prefix("held output ")).unwrap_or_else(|| panic!("{label}: no output line in the log"));
    let _ = std::fs::remove_dir_all(run);
    line.trim().parse().unwrap_or_else(|_| panic!("{label}: {line} is no number"))
}

fn held(case: &Case) -> bool {
    let target = if case.level { VDD } else { 0.0 };
    let volts = output_volts(case);
    println!("{} {:?}: X at {volts:.4} V against 100 kOhm to {} V", case.cell, case.inputs, VDD - target);
    (volts - target).abs() <= HELD * VDD
}

// the cell file's claim for this state: its output's held_without_power holds there
fn claimed(case: &Case) -> bool {
    let cells = tilk::cells::read(&root().join("cells/lpflow.toml")).unwrap();
    let cell = cells.iter().find(|cell| cell.name == case.cell).unwrap();
    let output = cell.outputs()[0];
    let state: BTreeMap<String, bool> = case.inputs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect();
    assert_eq!(cell.function(output).unwrap().value(&state), case.level, "{}: the case's level", case.cell);
    cell.held(output).unwrap().is_some_and(|held| held.value(&state))
}

#[test]
fn the_cell_file_holds_exactly_the_outputs_that_the_transistors_hold() {
    // each isolation cell in its isolation state, and isobufsrc_2 passing A, with VPWR off
    let cases = [
        Case { cell: "sky130_fd_sc_hd__lpflow_isobufsrc_2", inputs: &[("A", true), ("SLEEP", true)], level: false },
        Case { cell: "sky130_fd_sc_hd__lpflow_isobufsrc_16", inputs: &[("A", true), ("SLEEP", true)], level: false },
        Case { cell: "sky130_fd_sc_hd__lpflow_inputiso0p_1", inputs: &[("A", true), ("SLEEP", true)], level: false },
        Case { cell: "sky130_fd_sc_hd__lpflow_inputiso1n_1", inputs: &[("A", false), ("SLEEP_B", false)], level: true },
        Case { cell: "sky130_fd_sc_hd__lpflow_isobufsrc_2", inputs: &[("A", true), ("SLEEP", false)], level: true },
    ];
    let found: Vec<(bool, bool)> = cases.iter().map(|case| (held(case), claimed(case))).collect();
    assert_eq!(found, [(true, true), (true, true), (false, false), (false, false), (false, false)]);
}
