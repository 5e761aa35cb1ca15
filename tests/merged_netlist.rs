use std::collections::BTreeMap;

use tilk::deck::Template;
use tilk::kit;
use tilk::ngspice::{run_deck, Deck};

mod common;
use common::{folder, root, tied_subcircuit};

const CELL: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_16";
const TIED: [&str; 7] = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"];
const NAMES: [&str; 8] = ["rise_delay", "fall_delay", "rise_transition", "fall_transition", "supply_charge", "body_charge", "input_charge", "points"];
// ngspice echoes six significant digits
const AGREEMENT: f64 = 1e-5;

fn values(log: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let ["tilk", "value", name, word] = words.as_slice() {
            let value = word.parse::<f64>().map_err(|_| format!("{name}: {word:?} is no number"))?;
            if found.insert(name.to_string(), value).is_some() {
                return Err(format!("{name} is echoed twice"));
            }
        }
    }
    match NAMES.iter().find(|name| !found.contains_key(**name)) {
        Some(name) => Err(format!("no value of {name}")),
        None => Ok(found),
    }
}

fn simulate(label: &str, netlist_text: String) -> BTreeMap<String, f64> {
    let cell = tied_subcircuit(CELL, &TIED, "isobufsrc_16.sp");
    let netlist = format!("{label}.spice");
    let mut fill = BTreeMap::new();
    fill.insert("cell", CELL.to_string());
    fill.insert("models", kit::models().unwrap().display().to_string());
    fill.insert("netlist", netlist.clone());
    fill.insert("ports", cell.ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" "));
    let template = Template::read(&root().join("tests/cases/merge/isobufsrc_16.sp")).unwrap();
    let deck = Deck { name: format!("isobufsrc_16_{label}"), text: template.fill(&fill).unwrap(), files: vec![(netlist, netlist_text)] };
    let run = folder(&format!("merge-{label}"));
    let done = run_deck(&run, &deck).unwrap();
    let found = values(&done.log).unwrap_or_else(|error| panic!("{}: {error}", deck.name));
    println!("{} netlist: {:.1} s, {found:?}", label, done.seconds);
    let _ = std::fs::remove_dir_all(run);
    found
}

// the decks' netlist, with parallel fingers merged, against the kit's own: the same solution at the same time points
#[test]
fn merged_fingers_give_the_kit_netlist_solution() {
    let cell = tied_subcircuit(CELL, &TIED, "isobufsrc_16.sp");
    assert_eq!((cell.text.lines().filter(|line| line.starts_with('X')).count(), cell.devices()), (72, 12));
    let kit = simulate("kit", cell.text.clone());
    let merged = simulate("merged", cell.simulated.clone());
    for name in NAMES {
        let (one, other) = (kit[name], merged[name]);
        let gap = (one - other).abs() / one.abs().max(f64::MIN_POSITIVE);
        println!("{name}: kit {one:e}, merged {other:e}, gap {gap:.1e}");
        assert!(gap <= AGREEMENT, "{name}: kit netlist {one:e}, merged {other:e}");
    }
}

#[test]
fn garbled_or_missing_values_fail() {
    let good: String = NAMES.iter().map(|name| format!("tilk value {name} 1.5e-10\n")).collect();
    assert!(values(&good).is_ok());
    assert!(values(&good.replace("points 1.5e-10", "points abc")).is_err());
    assert!(values(&good.replace("tilk value points 1.5e-10\n", "")).is_err());
    assert!(values(&format!("{good}tilk value points 2\n")).is_err());
}
