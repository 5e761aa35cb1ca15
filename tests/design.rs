use std::path::Path;

use tilk::coupling::Found;
use tilk::design::victims::{Edge, NetResult};
use tilk::design::{netlist, nets, sdc, spef, views};
use tilk::plan::Setting;
use tilk::victim::SearchResult;

mod common;
use common::root;

const INVERTER: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
const BUFFER: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";

fn setting(cells: &[&str]) -> Setting {
    let names: Vec<String> = cells.iter().map(|cell| cell.to_string()).collect();
    tilk::plan::setting(&tilk::plan::choose(root(), &names).unwrap(), "tt_025C_1v80", &tilk::kit::read_netlist().unwrap()).unwrap()
}

fn search(k: f64, transition: f64, delay: f64) -> Found<SearchResult> {
    Found::Value(SearchResult { label: String::new(), index: 0, offset: 0.0, delay, transition, k_delay: k, pinned: false, k_charge: k, crossings: 1, excursion: 0.0, runs: 33 })
}

// (setup k, setup transition, hold k, hold transition, uncoupled transition) of the rising and the falling edge, ps
type Figures = [(f64, f64, f64, f64, f64); 2];

fn net(name: &str, driver: (&str, &str), cell: &str, ground: f64, pins: f64, coupling: f64, figures: Figures) -> NetResult {
    let edge = |rising: bool, (setup, setup_transition, hold, hold_transition, uncoupled): (f64, f64, f64, f64, f64)| Edge {
        rising,
        slews: [0.0; 3],
        setup: search(setup, setup_transition * 1e-12, 200e-12),
        hold: search(hold, hold_transition * 1e-12, 50e-12),
        uncoupled_delay: 100e-12,
        uncoupled_transition: uncoupled * 1e-12,
        outcomes: Vec::new(),
    };
    NetResult {
        net: name.into(),
        driver: (driver.0.into(), driver.1.into()),
        cell: cell.into(),
        ground: ground * 1e-15,
        pins: pins * 1e-15,
        coupling: coupling * 1e-15,
        aggressor: format!("agg_{}", &name[2..]),
        edges: vec![edge(true, figures[0]), edge(false, figures[1])],
    }
}

// n_ck: its rising setup k above its falling one; n_ckb: the other way, and a rising hold k of -3.5 below -Cg/Cc = -3
fn results() -> Vec<NetResult> {
    vec![
        net("n_ck", ("u_ckbuf", "X"), BUFFER, 18.0, 2.4, 2.0, [(3.1, 40.0, -0.8, 30.0, 35.0), (2.9, 45.0, -0.6, 28.0, 38.0)]),
        net("n_ckb", ("u_ckinv", "Y"), INVERTER, 9.0, 2.2, 3.0, [(2.7, 60.0, -3.5, 50.0, 55.0), (3.3, 65.0, -1.0, 48.0, 52.0)]),
    ]
}

fn design() -> (netlist::Netlist, sdc::Constraints) {
    (netlist::read(&root().join("tests/cases/lpflow_path.v")).unwrap(), sdc::read(&root().join("tests/cases/lpflow_path.sdc")).unwrap())
}

// the cell_rise or cell_fall table of clkinvkapwr_1 A to Y in the committed library, looked up by hand from the four
// entries around the point (ns and pF)
fn by_hand(kind: &str, slew: f64, load: f64) -> f64 {
    let path = root().join(format!("liberty/tt_025C_1v80/{INVERTER}.lib"));
    let library = tilk::liberty::read(&path).unwrap();
    let cell = library.groups("cell").next().unwrap();
    let pin = cell.groups("pin").find(|pin| pin.names[0] == "Y").unwrap();
    let timing = pin.groups("timing").next().unwrap();
    let table = tilk::table::read(timing.groups(kind).next().unwrap(), "inverter").unwrap();
    let (slew, load) = (slew * 1e9, load * 1e12);
    let row = table.index_1.windows(2).position(|pair| pair[1] >= slew).unwrap();
    let column = table.index_2.windows(2).position(|pair| pair[1] >= load).unwrap();
    let (s0, s1, l0, l1) = (table.index_1[row], table.index_1[row + 1], table.index_2[column], table.index_2[column + 1]);
    let v = &table.values;
    let (a, b) = ((slew - s0) / (s1 - s0), (load - l0) / (l1 - l0));
    let low = v[row][column] * (1.0 - b) + v[row][column + 1] * b;
    let high = v[row + 1][column] * (1.0 - b) + v[row + 1][column + 1] * b;
    (low * (1.0 - a) + high * a) * 1e-9
}

#[test]
fn sdf_triple_against_a_hand_lookup() {
    let setting = setting(&[INVERTER, BUFFER]);
    let (netlist, constraints) = design();
    let instance = netlist.instances.iter().find(|instance| instance.name == "u_ckinv").unwrap();
    let paths = views::instance_paths(&setting, &root().join("liberty/tt_025C_1v80"), &netlist, instance, &results(), &constraints).unwrap();
    let [path] = paths.as_slice() else { panic!("{paths:?}") };
    assert_eq!((path.from.as_str(), path.to.as_str()), ("A", "Y"));

    // a rising Y follows a falling n_ck: its hold, uncoupled and setup transitions, on the loads of n_ckb's rising
    // edge, Cg + Cpin + k Cc = 11.2 fF + k 3 fF for k = -3.5, 1 and 2.7
    let rise = [by_hand("cell_rise", 28e-12, 0.7e-15), by_hand("cell_rise", 38e-12, 14.2e-15), by_hand("cell_rise", 45e-12, 19.3e-15)];
    // a falling Y follows a rising n_ck, on n_ckb's falling loads for k = -1, 1 and 3.3
    let fall = [by_hand("cell_fall", 30e-12, 8.2e-15), by_hand("cell_fall", 35e-12, 14.2e-15), by_hand("cell_fall", 40e-12, 21.1e-15)];
    for column in 0..3 {
        assert!((path.rise[column] - rise[column]).abs() < 0.1e-12, "the IOPATH differs from the hand lookup: rise {column}: {:e} against {:e}", path.rise[column], rise[column]);
        assert!((path.fall[column] - fall[column]).abs() < 0.1e-12, "the IOPATH differs from the hand lookup: fall {column}: {:e} against {:e}", path.fall[column], fall[column]);
    }
}

// the capacitance of one net's driver node in a SPEF text, fF
fn capacitances(text: &str, net: &str) -> Vec<String> {
    let start = text.find(&format!("*D_NET {net} ")).unwrap();
    let section = &text[start..];
    let cap = section.find("*CAP").unwrap();
    section[cap + 4..].lines().skip(1).take_while(|line| !line.starts_with('*')).filter(|line| !line.trim().is_empty()).map(str::to_string).collect()
}

fn last_number(line: &str) -> f64 {
    line.split_whitespace().last().unwrap().parse().unwrap()
}

#[test]
fn folded_spef_against_a_hand_calculation() {
    let setting = setting(&[INVERTER, BUFFER]);
    let (netlist, _) = design();
    let results = results();
    let nets = views::spef_nets(&setting, &netlist, &results);
    let (smallest, largest) = views::folds(&results).unwrap();
    let min = spef::write("lpflow_path", &netlist.inputs, &netlist.outputs, &nets, &spef::Fold::Folded(smallest)).unwrap();
    let max = spef::write("lpflow_path", &netlist.inputs, &netlist.outputs, &nets, &spef::Fold::Folded(largest)).unwrap();
    // n_ck: max with its rising setup k 3.1, 18 + 2.4 + 3.1 * 2; min with its rising hold k -0.8
    // n_ckb: max with its falling setup k 3.3, 9 + 2.2 + 3.3 * 3; min with its rising hold k -3.5, below -Cg/Cc
    for (text, net, hand) in [(&max, "n_ck", 26.6), (&min, "n_ck", 18.8), (&max, "n_ckb", 21.1), (&min, "n_ckb", 0.7)] {
        let found = capacitances(text, net);
        assert_eq!(found.len(), 1, "{net}: {found:?}");
        assert!((last_number(&found[0]) - hand).abs() < 1e-6, "{net}: {} against {hand} fF by hand", found[0]);
    }
}

#[test]
fn coupled_spef_holds_the_nets_file() {
    let cells = ["sky130_fd_sc_hd__lpflow_clkbufkapwr_8", INVERTER, "sky130_fd_sc_hd__lpflow_inputiso1n_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_isobufsrc_2", "sky130_fd_sc_hd__lpflow_isobufsrc_16"];
    let setting = setting(&cells);
    let (netlist, _) = design();
    let file = nets::read(&root().join("tests/cases/lpflow_path.nets.toml")).unwrap();
    let figures: Figures = [(3.0, 50.0, -1.0, 40.0, 45.0); 2];
    let results: Vec<NetResult> = file
        .nets
        .iter()
        .map(|entry| {
            let (instance, pin) = tilk::design::victims::driver(&setting, &netlist, &entry.name).unwrap();
            let mut result = net(&entry.name, (&instance.name, pin), &instance.cell, entry.ground * 1e15, 2.0, entry.coupling * 1e15, figures);
            result.aggressor = entry.aggressor.clone();
            result
        })
        .collect();
    let text = spef::write("lpflow_path", &netlist.inputs, &netlist.outputs, &views::spef_nets(&setting, &netlist, &results), &spef::Fold::Coupled).unwrap();
    assert_eq!(file.nets.len(), 4);
    for entry in &file.nets {
        let found = capacitances(&text, &entry.name);
        assert_eq!(found.len(), 2, "{}: {found:?}", entry.name);
        assert!((last_number(&found[0]) - entry.ground * 1e15).abs() < 1e-9, "{}: {}", entry.name, found[0]);
        assert!(found[1].split_whitespace().any(|word| word == entry.aggressor), "{}: {}", entry.name, found[1]);
        assert!((last_number(&found[1]) - entry.coupling * 1e15).abs() < 1e-9, "{}: {}", entry.name, found[1]);
    }
    assert!(Path::new(&root().join("tests/cases/lpflow_path.nets.toml")).is_file());
}

fn inputs_with(nets_text: &str) -> tilk::design::Inputs {
    let (netlist, constraints) = design();
    tilk::design::Inputs { netlist, nets: nets::parse(nets_text, "bad.nets.toml").unwrap(), constraints }
}

fn nets_text() -> String {
    std::fs::read_to_string(root().join("tests/cases/lpflow_path.nets.toml")).unwrap()
}

#[test]
fn inputs_that_disagree_stop_with_the_file_and_line() {
    let libraries = root().join("liberty/tt_025C_1v80");
    let all = |inputs: &tilk::design::Inputs| tilk::design::check_inputs(inputs, &libraries).unwrap_err().to_string();

    // a net that the netlist lacks, at its own line
    let extra = nets_text() + "\n[[net]]\nname = \"n_extra\"\nground = 1.0\ncoupling = 1.0\naggressor = \"agg_ck\"\nshare = 1.0\n";
    let line = extra.lines().position(|line| line.contains("n_extra")).unwrap() + 1;
    let error = all(&inputs_with(&extra));
    assert!(error.contains(&format!("bad.nets.toml:{line}")) && error.contains("n_extra"), "{error}");

    // an internal net missing from the nets file
    let text = nets_text();
    let start = text.find("[[net]]\nname = \"n_iso\"").unwrap();
    let error = all(&inputs_with(&text[..start]));
    assert!(error.contains("n_iso") && error.contains("missing"), "{error}");

    // an aggressor that is no port
    let error = all(&inputs_with(&text.replace("aggressor = \"agg_d1\"", "aggressor = \"agg_nowhere\"")));
    assert!(error.contains("agg_nowhere") && error.contains("bad.nets.toml:"), "{error}");

    // an instance of a cell with no written library: the committed samples hold three of the six cells
    let error = all(&inputs_with(&text));
    assert!(error.contains("lpflow_path.v:") && error.contains("has no written library"), "{error}");
}

#[test]
fn bad_input_writes_no_design_view() {
    let build = common::folder("design-bad-input");
    let corner = build.join("design/tt_025C_1v80");
    std::fs::create_dir_all(&corner).unwrap();
    std::fs::write(corner.join("lpflow_path.sdf"), "a view of an earlier run\n").unwrap();
    let bad = build.join("bad.nets.toml");
    std::fs::write(&bad, nets_text().replace("ground = 6.0", "ground = 0.0")).unwrap();
    let done = std::process::Command::new(env!("CARGO_BIN_EXE_tilk"))
        .args(["design", "--corners", "tt_025C_1v80", "--build"])
        .arg(&build)
        .arg("--nets")
        .arg(&bad)
        .current_dir(root())
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&done.stderr);
    assert_eq!(done.status.code(), Some(2), "{said}");
    assert!(said.contains("bad.nets.toml:"), "{said}");
    assert!(!corner.join("lpflow_path.sdf").exists() && !corner.join("lpflow_path.spef").exists());
}

#[test]
fn a_nets_decks_take_its_pins_and_their_own_transitions() {
    let file = nets::read(&root().join("tests/cases/lpflow_path.nets.toml")).unwrap();
    let n_d1 = file.nets.iter().find(|net| net.name == "n_d1").unwrap();
    let decks = tilk::design::victims::deck_configurations("n_d1", true, n_d1, 1e-15, [30e-12, 40e-12, 50e-12]);
    let find = |label: &str| decks.iter().find(|(configuration, _)| configuration.name == format!("n_d1_rise_{label}")).unwrap();
    // the load is Cg 6 fF with the pins' 1 fF, and each search runs at its own upstream transition
    for (label, slew, searches) in [("setup", 50e-12, vec!["setup"]), ("hold", 30e-12, vec!["hold"]), ("typ", 40e-12, Vec::new())] {
        let (configuration, ran) = find(label);
        assert!((configuration.ground - 7e-15).abs() < 1e-24 && (configuration.coupling - 6e-15).abs() < 1e-24, "{configuration:?}");
        assert_eq!((configuration.slew, ran), (slew, &searches), "{label}");
    }
}

#[test]
fn pin_capacitance_of_the_receivers_alone() {
    // n_ck's one receiver is u_ckinv's A; the driver's X does not count
    let setting = setting(&[INVERTER, BUFFER]);
    let (netlist, _) = design();
    let found = tilk::design::victims::pin_capacitance(&setting, &root().join("liberty/tt_025C_1v80"), &netlist, "n_ck").unwrap();
    let text = std::fs::read_to_string(root().join(format!("liberty/tt_025C_1v80/{INVERTER}.lib"))).unwrap();
    let pin = text.find("pin (\"A\")").unwrap();
    let at = text[pin..].find("capacitance :").unwrap() + pin;
    let hand: f64 = text[at..].split(':').nth(1).unwrap().split(';').next().unwrap().trim().parse().unwrap();
    assert!((found - hand * 1e-12).abs() < 1e-21, "{found:e} against {hand} pF");
}

#[test]
fn a_pinned_column_carries_the_measured_delay() {
    let setting = setting(&[INVERTER, BUFFER]);
    let (netlist, constraints) = design();
    let mut results = results();
    let Found::Value(hold) = &mut results[1].edges[0].hold else { panic!() };
    hold.pinned = true;
    hold.delay = 7.7e-12;
    let instance = netlist.instances.iter().find(|instance| instance.name == "u_ckinv").unwrap();
    let paths = views::instance_paths(&setting, &root().join("liberty/tt_025C_1v80"), &netlist, instance, &results, &constraints).unwrap();
    assert_eq!(paths[0].rise[0], 7.7e-12);
    assert!((paths[0].rise[2] - by_hand("cell_rise", 45e-12, 19.3e-15)).abs() < 0.1e-12);
    assert!((paths[0].fall[0] - by_hand("cell_fall", 30e-12, 8.2e-15)).abs() < 0.1e-12);
}

fn check_with(netlist_text: &str, nets_text: &str, sdc_text: &str) -> String {
    let cells = [BUFFER, INVERTER, "sky130_fd_sc_hd__lpflow_inputiso1n_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_isobufsrc_2", "sky130_fd_sc_hd__lpflow_isobufsrc_16"];
    let inputs = tilk::design::Inputs {
        netlist: netlist::parse(netlist_text, "bad.v").unwrap(),
        nets: nets::parse(nets_text, "bad.nets.toml").unwrap(),
        constraints: sdc::parse(sdc_text, "bad.sdc").unwrap(),
    };
    match tilk::design::check_design(&inputs, &setting(&cells)) {
        Ok(()) => "passes".into(),
        Err(error) => error.to_string(),
    }
}

#[test]
fn the_design_checks_against_the_cells() {
    let read = |name: &str| std::fs::read_to_string(root().join(format!("tests/cases/lpflow_path.{name}"))).unwrap();
    let (verilog, nets_file, constraints) = (read("v"), read("nets.toml"), read("sdc"));
    assert_eq!(check_with(&verilog, &nets_file, &constraints), "passes");

    // the limits of the checked path: three stages and two coupled nets pass, one coupled net fewer fails
    let shorter = verilog.replace("  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u_ckbuf (.A(clk_in), .X(n_ck));\n", "").replace(".A(n_ck), .Y(n_ckb)", ".A(clk_in), .Y(n_ckb)");
    assert_eq!(check_with(&shorter, &nets_file, &constraints), "passes");
    let start = nets_file.find("[[net]]\nname = \"n_ckb\"").unwrap();
    let end = nets_file[start..].find("[[net]]\nname = \"n_d1\"").unwrap() + start;
    let fewer = format!("{}{}", &nets_file[..start], &nets_file[end..]);
    assert!(check_with(&shorter, &fewer, &constraints).contains("3 stages and 1 coupled nets"));
    for (what, verilog, nets_file, constraints, says) in [
        ("a side input without its case", verilog.clone(), nets_file.clone(), constraints.replace("set_case_analysis 0 [get_ports sleep]\n", ""), "by case analysis"),
        ("a case against the side state", verilog.clone(), nets_file.clone(), constraints.replace("set_case_analysis 1 [get_ports sleep_b]", "set_case_analysis 0 [get_ports sleep_b]"), "by case analysis"),
        ("a pin the cell lacks", verilog.replace(".A(clk_in), .X(n_ck)", ".A(clk_in), .B(sleep), .X(n_ck)"), nets_file.clone(), constraints.clone(), "has no pin B"),
        ("a net with two drivers", verilog.replace(".A(a_in), .SLEEP(iso_sleep), .X(n_iso)", ".A(a_in), .SLEEP(iso_sleep), .X(n_d1)"), nets_file.clone(), constraints.clone(), "drivers"),
        ("an aggressor that an instance reads", verilog.replace(".A(a_in), .SLEEP", ".A(agg_iso), .SLEEP"), nets_file.clone(), constraints.clone(), "no instance reads"),
        ("an aggressor of two nets", verilog.clone(), nets_file.replace("aggressor = \"agg_ckb\"", "aggressor = \"agg_ck\""), constraints.clone(), "of its own"),
        ("a path through isobufsrc_16", verilog.clone(), nets_file.replace("start = \"clk_in\"\nend = \"d_out\"", "start = \"a_in\"\nend = \"iso_out\""), constraints.clone(), "keep off"),
        ("a path that does not reach its end", verilog.clone(), nets_file.replace("start = \"clk_in\"", "start = \"sleep\""), constraints.clone(), "does not reach"),
    ] {
        let said = check_with(&verilog, &nets_file, &constraints);
        assert!(said.contains(says), "{what}: {said}");
    }
}

#[test]
fn a_net_downstream_of_a_miss_is_a_miss() {
    let setting = setting(&[INVERTER, BUFFER]);
    let (_, constraints) = design();
    let mut done = std::collections::BTreeMap::new();
    let mut upstream = results().remove(0);
    upstream.edges[1].setup = Found::Miss("the largest delay lies at the end of the offset range".into());
    done.insert("n_ck".to_string(), upstream.clone());
    let inverter = setting.cells.iter().position(|cell| cell.name == INVERTER).unwrap();
    // a rising n_ckb follows a falling n_ck, whose setup missed; a falling one follows its rising edge, which was met
    let error = tilk::design::victims::slews(&setting, inverter, "n_ck", true, &done, &constraints).unwrap_err();
    assert!(matches!(error, tilk::error::Error::Run(_)) && error.to_string().contains("n_ck"), "{error}");
    assert_eq!(tilk::design::victims::slews(&setting, inverter, "n_ck", false, &done, &constraints).unwrap(), [30e-12, 35e-12, 40e-12]);
    let listed = tilk::design::victims::misses(&[upstream]);
    assert_eq!(listed.len(), 1);
    assert_eq!(listed[0].0, "n_ck/fall/setup");
}
