use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::Command;

use tilk::measure::input_capacitance;
use tilk::deck::Template;
use tilk::{header, kit};

mod common;
use common::{folder, root, tied_subcircuit};

const CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
const CORNER: &str = "tt_025C_1v80";
const PROCESS: &str = "tt";
const PIN: &str = "A";
const OUTPUT: &str = "Y";
/// The deck's `ac oct 1 500k 2meg`, in the order ngspice prints them.
const FREQUENCIES: [f64; 3] = [0.5e6, 1e6, 2e6];
/// BSIM4's vacuum permittivity.
const EPS0: f64 = 8.85418e-12;
const BUFFER: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";
const BUFFER_OUTPUT: &str = "X";
const VDD: f64 = 1.8;
/// The capacitance deck as doc/characterization.rst defines it: each ramp starts 20 ps into its own 2 ns window,
/// at the kit's input transition nearest 50 ps.
const START: f64 = 20e-12;
const WINDOW: f64 = 2e-9;
const NEAREST: f64 = 50e-12;
/// Largest relative gap between Tilk and the charge deck on one edge.
const AGREEMENT: f64 = 0.01;
/// The `charge NAME VALUE` lines of charge.sp.
const CHARGES: [&str; 8] = ["rise_capacitance", "fall_capacitance", "whole_rise", "whole_fall", "standing_high", "standing_low", "output_high", "output_low"];

fn femto(farads: f64) -> String {
    format!("{:.4} fF", farads * 1e15)
}

fn tilk(folder: &Path) -> (f64, f64) {
    let (rise, fall) = input_capacitance(root(), folder, CELL, CORNER, PIN).unwrap();
    println!("tilk: rise_capacitance {}, fall_capacitance {}", femto(rise), femto(fall));
    (rise, fall)
}

#[test]
fn rise_capacitance_matches_ac_analysis() {
    let run = folder("capacitance-ac");
    let (rise, _) = tilk(&run.join("tilk"));
    let points = ac_capacitance(&run.join("ac"));

    // quasi-static at every frequency
    let averages: Vec<f64> =
        (0..FREQUENCIES.len()).map(|index| average(&points.iter().map(|(volts, values)| (*volts, values[index])).collect::<Vec<_>>())).collect();
    for (frequency, value) in FREQUENCIES.iter().zip(&averages) {
        println!("ac average at {:.1} MHz: {}", frequency / 1e6, femto(*value));
        assert!((value / averages[1] - 1.0).abs() < 1e-3, "the ac average changes with frequency: {averages:?}");
    }

    // measured: rise_capacitance 2.4428 fF, fall_capacitance 2.3479 fF, ac average 2.4522 fF at 0.5, 1 and 2 MHz alike
    // the ac average is the whole quasi-static charge of the swing, and Tilk's window ends with the input ramp and so
    // misses the Miller charge after it, 0.4 % on this edge; 2 % covers that, and a factor of 2 either way lies far outside
    // both edges move the same quasi-static charge, so this cannot tell rise_capacitance from fall_capacitance
    let ratio = rise / averages[1];
    assert!((ratio - 1.0).abs() <= 0.02, "rise_capacitance {} is {ratio:.4} times the ac average {}", femto(rise), femto(averages[1]));
    let _ = fs::remove_dir_all(run);
}

#[test]
fn rise_capacitance_matches_gate_area() {
    let run = folder("capacitance-gate");
    let (rise, _) = tilk(&run);
    let estimate = gate_estimate().unwrap();
    println!("gate-area estimate: {}", femto(estimate));

    // measured: rise_capacitance 2.4428 fF against 3.2905 fF from the gate areas, a ratio of 0.74
    // the estimate is an upper one: it takes the full oxide capacitance over the whole swing and the bias-dependent
    // overlap at its largest, while a channel adds little below threshold (about a third of the swing for each transistor)
    // and less than the oxide capacitance above it; so the ratio belongs in 0.5 to 1.0, and a factor of 2 either way
    // (0.37 or 1.48) falls outside
    let ratio = rise / estimate;
    assert!((0.5..=1.0).contains(&ratio), "rise_capacitance {} is {ratio:.3} times the gate-area estimate {}", femto(rise), femto(estimate));
    let _ = fs::remove_dir_all(run);
}

#[test]
fn missing_or_garbled_bias_line_fails() {
    let biases = ["0.00".to_string(), "0.01".to_string()];
    let good = "bias 0.00 2.63408E-15 2.63408E-15 2.63407E-15\n\"bias 0.01 2.62193E-15 2.62193E-15 2.62193E-15\"\n";
    assert_eq!(read_biases(good, &biases).unwrap()[1], (0.01, [2.62193e-15; 3]));

    let missing = "bias 0.00 2.63408E-15 2.63408E-15 2.63407E-15\n";
    assert!(read_biases(missing, &biases).unwrap_err().contains("0.01"));
    for garbled in ["", "2.62193E-15 2.62193E-15", "2.62193E-15 2.6x193E-15 2.62193E-15", "2.62193E-15 nan 2.62193E-15", "-2.6E-15 2.6E-15 2.6E-15"] {
        let log = format!("{missing}bias 0.01 {garbled}\n");
        assert!(read_biases(&log, &biases).is_err(), "{garbled} was read");
    }
    let twice = format!("{good}bias 0.01 2.62193E-15 2.62193E-15 2.62193E-15\n");
    assert!(read_biases(&twice, &biases).is_err());
}

#[test]
fn buffer_edges_match_charge_deck() {
    let run = folder("capacitance-charge");
    let (rise, fall) = input_capacitance(root(), &run.join("tilk"), BUFFER, CORNER, PIN).unwrap();
    println!("tilk: rise_capacitance {}, fall_capacitance {}", femto(rise), femto(fall));
    let charges = charge_deck(&run.join("charge"));
    for name in CHARGES {
        println!("charge deck: {name} {:e}", charges[name]);
    }
    let (deck_rise, deck_fall) = (charges["rise_capacitance"], charges["fall_capacitance"]);
    println!("charge deck: rise_capacitance {}, fall_capacitance {}", femto(deck_rise), femto(deck_fall));
    println!("charge deck, whole window: rise {}, fall {}", femto(charges["whole_rise"]), femto(charges["whole_fall"]));

    // settled before each next edge
    settled(charges["output_high"], charges["output_low"]).unwrap();

    // measured: Tilk rise 3.0882 fF, fall 2.8699 fF; this deck rise 3.0875 fF, fall 2.8698 fF, within 0.03 percent
    // rise lies 7.6 percent above fall, so a swapped edge misses the 1 percent agreement by more than 6 percent
    for (edge, tilk, deck) in [("rise", rise, deck_rise), ("fall", fall, deck_fall)] {
        if let Err(error) = agree(tilk, deck) {
            panic!("{edge}_capacitance: {error}");
        }
    }
    assert!(
        agree(rise, deck_fall).is_err() && agree(fall, deck_rise).is_err(),
        "rise {} and fall {} are too close for the agreement to tell a swapped edge",
        femto(deck_rise),
        femto(deck_fall)
    );

    // the written library of the committed sample, which signoff's rebuilt check holds to a fresh build
    let (written_rise, written_fall) = written_capacitance(BUFFER, PIN).unwrap();
    println!("liberty/{CORNER}: rise_capacitance {}, fall_capacitance {}", femto(written_rise), femto(written_fall));
    for (edge, written, deck) in [("rise", written_rise, deck_rise), ("fall", written_fall, deck_fall)] {
        if let Err(error) = agree(written, deck) {
            panic!("written {edge}_capacitance: {error}");
        }
    }
    let _ = fs::remove_dir_all(run);
}

/// rise_capacitance and fall_capacitance of a pin in farads, as the committed sample at CORNER writes them.
fn written_capacitance(cell: &str, pin: &str) -> Result<(f64, f64), String> {
    let path = root().join("liberty").join(CORNER).join(format!("{cell}.lib"));
    let file = path.display().to_string();
    let library = tilk::liberty::read(&path).map_err(|error| error.to_string())?;
    let unit = match library.item("capacitive_load_unit") {
        Some(tilk::liberty::Item::Complex { values, .. }) if values.len() == 2 && values[1] == "pf" => tilk::liberty::number(&values[0]).map(|size| size * 1e-12),
        _ => None,
    };
    let Some(unit) = unit else { return Err(format!("{file}: capacitive_load_unit is not a size in pf")) };
    let group = library.groups("cell").find(|group| group.names.first().map(String::as_str) == Some(cell)).ok_or(format!("{file}: no cell {cell}"))?;
    let pin_group = group.groups("pin").find(|group| group.names.first().map(String::as_str) == Some(pin)).ok_or(format!("{file}: no pin {pin}"))?;
    let value = |name: &str| match pin_group.number(name, &file) {
        Ok(Some(value)) => Ok(value * unit),
        Ok(None) => Err(format!("{file}: pin {pin} has no {name}")),
        Err(error) => Err(error.to_string()),
    };
    Ok((value("rise_capacitance")?, value("fall_capacitance")?))
}

#[test]
fn written_capacitance_of_each_edge() {
    // the sample's own figures, read back by name; a cell or pin that is not there fails
    let (rise, fall) = written_capacitance(BUFFER, PIN).unwrap();
    assert!(rise > fall && rise > 1e-15 && fall < 10e-15, "{rise:e} {fall:e}");
    assert!(written_capacitance(BUFFER, "X").unwrap_err().contains("no rise_capacitance"));
    assert!(written_capacitance(BUFFER, "SLEEP").unwrap_err().contains("no pin SLEEP"));
    assert!(written_capacitance("sky130_fd_sc_hd__lpflow_nokit_1", PIN).is_err());
}

#[test]
fn agreement_limit() {
    assert!(agree(1.0099e-15, 1e-15).is_ok());
    assert!(agree(0.9901e-15, 1e-15).is_ok());
    assert!(agree(1.0101e-15, 1e-15).is_err());
    assert!(agree(0.9899e-15, 1e-15).is_err());
    assert!(agree(3.0875e-15, 2.8698e-15).is_err());
    assert!(agree(2.8698e-15, 3.0875e-15).is_err());
    for (tilk, deck) in [(f64::NAN, 1e-15), (1e-15, f64::NAN), (0.0, 0.0), (-1e-15, -1e-15), (1e-15, f64::INFINITY)] {
        assert!(agree(tilk, deck).is_err(), "{tilk} against {deck} was accepted");
    }
}

#[test]
fn settled_limit() {
    assert!(settled(0.991 * VDD, 0.009 * VDD).is_ok());
    assert!(settled(0.989 * VDD, 0.009 * VDD).is_err());
    assert!(settled(0.991 * VDD, 0.011 * VDD).is_err());
    assert!(settled(f64::NAN, 0.0).is_err());
    assert!(settled(VDD, f64::NAN).is_err());
}

#[test]
fn nearest_slew_in_either_order() {
    let index = [0.0230506, 0.0531329, 0.1224745];
    assert_eq!(nearest_slew(&index, 1e-9).unwrap(), 0.0531329);
    let reversed = [0.1224745, 0.0531329, 0.0230506];
    assert_eq!(nearest_slew(&reversed, 1e-9).unwrap(), 0.0531329);
    assert_eq!(nearest_slew(&[0.0501, 0.0498], 1e-9).unwrap(), 0.0501);
    assert_eq!(nearest_slew(&[0.0498, 0.0501], 1e-9).unwrap(), 0.0501);
    assert!(nearest_slew(&[], 1e-9).is_err());
    assert!(nearest_slew(&[0.05, f64::NAN], 1e-9).is_err());
}

#[test]
fn missing_or_garbled_charge_line_fails() {
    let names = ["rise_capacitance", "standing_high"];
    let good = "charge rise_capacitance 3.08753E-15\n\"charge standing_high -1.90114E-15\"\n";
    let read = read_charges(good, &names).unwrap();
    assert_eq!((read["rise_capacitance"], read["standing_high"]), (3.08753e-15, -1.90114e-15));

    let missing = "charge rise_capacitance 3.08753E-15\n";
    assert!(read_charges(missing, &names).unwrap_err().contains("standing_high"));
    for garbled in ["", "-1.9x114E-15", "nan", "inf", "-1.90114E-15 -1.90114E-15", "$&standing_up"] {
        let log = format!("{missing}charge standing_high {garbled}\n");
        assert!(read_charges(&log, &names).is_err(), "{garbled} was read");
    }
    let twice = format!("{good}charge standing_high -1.90114E-15\n");
    assert!(read_charges(&twice, &names).is_err());
}

/// The kit's input transition nearest NEAREST, in library units.
fn nearest_slew(index: &[f64], time_unit: f64) -> Result<f64, String> {
    if index.is_empty() || index.iter().any(|value| !value.is_finite()) {
        return Err(format!("the index {index:?} is empty or garbled"));
    }
    Ok(*index.iter().min_by(|a, b| (*a * time_unit - NEAREST).abs().total_cmp(&(*b * time_unit - NEAREST).abs())).unwrap())
}

/// The output at the end of each window, within 1 percent of the rail that its edge leads to.
fn settled(high: f64, low: f64) -> Result<(), String> {
    if high > 0.99 * VDD && low < 0.01 * VDD {
        Ok(())
    } else {
        Err(format!("{BUFFER_OUTPUT} is at {high} V and {low} V at the ends of its windows, not settled"))
    }
}

fn agree(tilk: f64, deck: f64) -> Result<(), String> {
    if !(tilk.is_finite() && deck.is_finite() && tilk > 0.0 && deck > 0.0) {
        return Err(format!("{tilk:e} F against {deck:e} F is no pair of capacitances"));
    }
    let ratio = tilk / deck;
    if (ratio - 1.0).abs() > AGREEMENT {
        return Err(format!("Tilk's {} is {ratio:.4} times the charge deck's {}", femto(tilk), femto(deck)));
    }
    Ok(())
}

/// The buffer's pin by charge.sp: the documented drive, windows and load, with every charge integrated by ngspice.
fn charge_deck(folder: &Path) -> BTreeMap<String, f64> {
    fs::create_dir_all(folder).unwrap();
    let cell = tied_subcircuit(BUFFER, &["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"], "the charge deck");

    // drive and load from the kit's Liberty
    let kit = header::read_kit(&header::liberty_path(CORNER).unwrap(), &[BUFFER]).unwrap();
    let units = &kit.header;
    assert_eq!(units.nom_voltage, VDD, "the kit's nom_voltage");
    let arc = kit.cells[BUFFER].arcs.iter().find(|arc| arc.related_pin == PIN && arc.pin == BUFFER_OUTPUT).expect("the kit's A to X arc");
    let (_, grid) = arc.grids.iter().find(|(table, _)| table == "cell_rise").expect("the kit's cell_rise of A to X");
    let slew = nearest_slew(&grid.index_1, units.time_unit).unwrap();
    let load = grid.index_2[0] * units.capacitance_unit;
    let driver = &units.driver_waveform;
    let row = driver.index_1.iter().position(|value| (value - slew).abs() <= 1e-9 * slew).expect("a driver waveform row at the chosen transition");
    let times: Vec<f64> = driver.values[row].iter().map(|time| time * units.time_unit).collect();
    let shares = &driver.index_2;
    assert!(times.len() == shares.len() && times[0] == 0.0 && shares[0] == 0.0 && shares[shares.len() - 1] == 1.0, "the driver waveform row {times:?}");
    println!("charge deck: transition {} ps, load {} fF, ramp {} ps", slew * units.time_unit * 1e12, load * 1e15, times[times.len() - 1] * 1e12);

    // windows
    let ramp = times[times.len() - 1];
    let (rise_start, fall_start) = (START, START + WINDOW);
    let (rise_end, fall_end, stop) = (rise_start + ramp, fall_start + ramp, START + 2.0 * WINDOW);
    let mut pwl = vec!["0 0".to_string()];
    pwl.extend(times.iter().zip(shares).map(|(time, share)| format!("{:e} {:e}", rise_start + time, VDD * share)));
    pwl.extend(times.iter().zip(shares).map(|(time, share)| format!("{:e} {:e}", fall_start + time, VDD * (1.0 - share))));

    // the deck, with the time step of Tilk's own deck
    let netlist = format!("{BUFFER}.spice");
    fs::write(folder.join(&netlist), &cell.text).unwrap();
    let template = Template::read(&root().join("tests/cases/capacitance/charge.sp")).unwrap();
    let number = |value: f64| format!("{value:e}");
    let values = BTreeMap::from([
        ("cell", BUFFER.to_string()),
        ("models", kit::models().unwrap().display().to_string()),
        ("netlist", netlist),
        ("ports", cell.ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" ")),
        ("pwl", pwl.join(" ")),
        ("load", number(load)),
        ("step", number(slew * units.time_unit / 50.0)),
        ("stop", number(stop)),
        ("rise_start", number(rise_start)),
        ("rise_end", number(rise_end)),
        ("fall_start", number(fall_start)),
        ("fall_end", number(fall_end)),
        ("settled_high", number(fall_start - 0.1 * (fall_start - rise_end))),
        ("settled_low", number(stop - 0.1 * (stop - fall_end))),
    ]);
    fs::write(folder.join("charge.sp"), template.fill(&values).unwrap()).unwrap();

    let log = ngspice(folder, "charge");
    read_charges(&log, &CHARGES).unwrap()
}

/// Runs NAME.sp in the folder in batch mode and returns its standard output; a failed run fails the test.
fn ngspice(folder: &Path, name: &str) -> String {
    let output = Command::new("ngspice")
        .args(["-b", &format!("{name}.sp")])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|error| panic!("ngspice could not start: {error}"));
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    let complaint = String::from_utf8_lossy(&output.stderr).into_owned();
    fs::write(folder.join(format!("{name}.log")), format!("{log}{complaint}")).unwrap();
    assert!(output.status.success(), "ngspice exited with {}: {complaint}", output.status);
    log
}

/// The deck's `charge NAME VALUE` lines, one for each name; ngspice's echo may quote them.
fn read_charges(log: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for name in names {
        let lines: Vec<Vec<&str>> = log
            .lines()
            .map(|line| line.trim().trim_matches('"').split_whitespace().collect::<Vec<_>>())
            .filter(|words| words.len() >= 2 && words[0] == "charge" && words[1] == *name)
            .collect();
        let [words] = lines.as_slice() else {
            return Err(format!("{} lines for {name} where one was expected", lines.len()));
        };
        let value = match words.as_slice() {
            [_, _, word] => word.parse::<f64>().ok().filter(|value| value.is_finite()),
            _ => None,
        };
        match value {
            Some(value) => found.insert(name.to_string(), value),
            None => return Err(format!("{name}: {:?} is no number", words[2..].join(" "))),
        };
    }
    Ok(found)
}

/// Capacitance of the pin at each bias, one value for each of FREQUENCIES.
fn ac_capacitance(folder: &Path) -> Vec<(f64, [f64; 3])> {
    fs::create_dir_all(folder).unwrap();
    let cell = tied_subcircuit(CELL, &["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"], "the ac deck");
    // 10 mV steps: the Miller peak at the switching point is under 0.1 V wide
    let biases: Vec<String> = (0..=180).map(|step| format!("{:.2}", step as f64 * 0.01)).collect();

    // the deck
    let netlist = format!("{CELL}.spice");
    fs::write(folder.join(&netlist), &cell.text).unwrap();
    let template = Template::read(&root().join("tests/cases/capacitance/ac.sp")).unwrap();
    let values = BTreeMap::from([
        ("cell", CELL.to_string()),
        ("models", kit::models().unwrap().display().to_string()),
        ("netlist", netlist),
        ("ports", cell.ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" ")),
        ("biases", biases.join(" ")),
    ]);
    fs::write(folder.join("ac.sp"), template.fill(&values).unwrap()).unwrap();

    let log = ngspice(folder, "ac");
    read_biases(&log, &biases).unwrap()
}

/// The deck's `bias VOLTS C C C` lines, one for each bias; ngspice's echo may quote them.
fn read_biases(log: &str, biases: &[String]) -> Result<Vec<(f64, [f64; 3])>, String> {
    let mut points = Vec::new();
    for bias in biases {
        let lines: Vec<Vec<&str>> = log
            .lines()
            .map(|line| line.trim().trim_matches('"').split_whitespace().collect::<Vec<_>>())
            .filter(|words| words.len() >= 2 && words[0] == "bias" && words[1] == bias)
            .collect();
        let [words] = lines.as_slice() else {
            return Err(format!("{} lines for the bias {bias} V where one was expected", lines.len()));
        };
        let volts: f64 = bias.parse().map_err(|_| format!("the bias {bias} is no number"))?;
        let mut values = [0.0; 3];
        if words.len() != 2 + values.len() {
            return Err(format!("bias {bias} V: {} values where {} were expected", words.len() - 2, values.len()));
        }
        for (value, word) in values.iter_mut().zip(&words[2..]) {
            *value = match word.parse::<f64>() {
                Ok(number) if number.is_finite() && number > 0.0 => number,
                _ => return Err(format!("bias {bias} V: {word} is no capacitance")),
            };
        }
        points.push((volts, values));
    }
    Ok(points)
}

/// Mean over the swing, by the trapezoid rule.
fn average(points: &[(f64, f64)]) -> f64 {
    let area: f64 = points.windows(2).map(|pair| (pair[1].0 - pair[0].0) * (pair[0].1 + pair[1].1) / 2.0).sum();
    area / (points[points.len() - 1].0 - points[0].0)
}

/// Sum over the transistors gated by the pin of W L Cox + W (cgso + cf + cgsl) on each side + cgbo L, with BSIM4's capacitance
/// length L + xl - 2 dlc and width W + xw - 2 dwc. The overlap on the output counts twice (a Miller factor of 2): the
/// output swings the full supply against the pin, so the gate-to-output voltage moves by twice the swing.
fn gate_estimate() -> Result<f64, String> {
    let (file, text) = kit::read_netlist().map_err(|error| error.to_string())?;
    let cell = kit::subcircuit(&text, &file, CELL).map_err(|error| error.to_string())?;
    let models = Models::read()?;
    let mut total = 0.0;
    for statement in cell.text.lines() {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let device = words.first().is_some_and(|word| word.to_lowercase().starts_with(['x', 'm']));
        if !device || words.len() < 6 || !words[2].eq_ignore_ascii_case(PIN) {
            continue;
        }

        // drawn size, in metres
        let sizes = assignments(statement);
        if let Some(name) = ["nf", "m", "mult"].iter().find(|name| sizes.contains_key(**name)) {
            return Err(format!("{}: {name} is set, which this estimate leaves out", words[0]));
        }
        let size = |name: &str| match sizes.get(name) {
            Some(value) => Ok(evaluate(value, &BTreeMap::new(), 0)? * models.scale),
            None => Err(format!("{}: no {name}", words[0])),
        };
        let (width, length) = (size("w")?, size("l")?);

        // the model card
        let card = models.card(words[5], length, width)?;
        let value = |name: &str| match card.get(name) {
            Some(text) => evaluate(text, &models.parameters, 0),
            None => Err(format!("{}: the card has no {name}", words[5])),
        };
        let optional = |name: &str| card.get(name).map_or(Ok(0.0), |text| evaluate(text, &models.parameters, 0));
        for name in ["llc", "lwc", "lwlc", "wlc", "wwc", "wwlc"] {
            if optional(name)? != 0.0 {
                return Err(format!("{}: {name} is not zero, which this estimate leaves out", words[5]));
            }
        }
        for name in ["cf", "cgsl", "cgdl"].iter().flat_map(|name| ["l", "w", "p"].map(|prefix| format!("{prefix}{name}"))) {
            if card.contains_key(&name) {
                return Err(format!("{}: {name} bins a capacitance, which this estimate leaves out", words[5]));
            }
        }

        // gate capacitance
        let length = length + optional("xl")? - 2.0 * value("dlc")?;
        let width = width + optional("xw")? - 2.0 * value("dwc")?;
        let channel = width * length * value("epsrox")? * EPS0 / value("toxe")?;
        let miller = |node: &str| if node.eq_ignore_ascii_case(OUTPUT) { 2.0 } else { 1.0 };
        let overlap = width
            * (miller(words[1]) * (value("cgdo")? + value("cf")? + optional("cgdl")?)
                + miller(words[3]) * (value("cgso")? + value("cf")? + optional("cgsl")?))
            + optional("cgbo")? * length;
        println!(
            "{} {}: W {:.4} um, L {:.4} um, channel {}, overlap {}",
            words[0],
            words[5],
            width * 1e6,
            length * 1e6,
            femto(channel),
            femto(overlap)
        );
        total += channel + overlap;
    }
    if total == 0.0 {
        return Err(format!("{CELL}: no transistor is gated by {PIN}"));
    }
    Ok(total)
}

/// The statements that `.lib MODELS PROCESS` loads, with the global parameters and the length scale.
struct Models {
    statements: Vec<String>,
    parameters: BTreeMap<String, String>,
    scale: f64,
}

impl Models {
    fn read() -> Result<Models, String> {
        let library = kit::models().map_err(|error| error.to_string())?;
        let read = |path: &Path| fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()));
        let mut inside = false;
        let mut loaded = Vec::new();
        for statement in statements(&read(&library)?) {
            let words: Vec<String> = statement.split_whitespace().map(str::to_lowercase).collect();
            match words.first().map(String::as_str) {
                Some(".lib") if words.len() == 2 && words[1] == PROCESS => inside = true,
                Some(".endl") if inside => break,
                Some(".include") if inside => {
                    let path = library.parent().unwrap().join(statement.split_whitespace().nth(1).unwrap().trim_matches('"'));
                    loaded.extend(statements(&read(&path)?));
                }
                _ if inside => loaded.push(statement),
                _ => {}
            }
        }

        // parameters outside subcircuits, last one wins
        let mut parameters = BTreeMap::new();
        let mut scale = None;
        let mut depth = 0;
        for statement in &loaded {
            let first = statement.split_whitespace().next().unwrap_or("").to_lowercase();
            match first.as_str() {
                ".subckt" => depth += 1,
                ".ends" => depth -= 1,
                ".param" if depth == 0 => parameters.extend(assignments(statement)),
                ".option" | ".options" if depth == 0 => {
                    if let Some(value) = assignments(statement).get("scale") {
                        scale = Some(evaluate(value, &BTreeMap::new(), 0)?);
                    }
                }
                _ => {}
            }
        }
        let scale = scale.ok_or(format!("{}: section {PROCESS} sets no scale", library.display()))?;
        Ok(Models { statements: loaded, parameters, scale })
    }

    /// The binned card that the subcircuit `device` uses at this length and width, in metres.
    fn card(&self, device: &str, length: f64, width: f64) -> Result<BTreeMap<String, String>, String> {
        let Some(start) = self.statements.iter().position(|statement| {
            let words: Vec<&str> = statement.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == device
        }) else {
            return Err(format!("the models have no subcircuit {device}"));
        };
        let Some(instance) = self.statements[start + 1..]
            .iter()
            .take_while(|statement| !statement.to_lowercase().starts_with(".ends"))
            .find(|statement| statement.to_lowercase().starts_with('m'))
        else {
            return Err(format!("{device} holds no transistor"));
        };
        let sizes = assignments(instance);
        if sizes.get("l").map(String::as_str) != Some("{l}") || sizes.get("w").map(String::as_str) != Some("{w}") {
            return Err(format!("{device} does not pass l and w through unchanged"));
        }
        let base = instance.split_whitespace().nth(5).unwrap_or("").to_lowercase();

        // the bin holding this size
        let mut found = Vec::new();
        for statement in &self.statements {
            let words: Vec<&str> = statement.split_whitespace().collect();
            if words.len() < 2 || !words[0].eq_ignore_ascii_case(".model") || !words[1].to_lowercase().starts_with(&format!("{base}.")) {
                continue;
            }
            let card = assignments(statement);
            let limit = |name: &str| match card.get(name) {
                Some(text) => evaluate(text, &self.parameters, 0),
                None => Err(format!("{}: no {name}", words[1])),
            };
            let within = |value: f64, low: f64, high: f64| value >= low * (1.0 - 1e-9) && value < high * (1.0 - 1e-9);
            if within(length, limit("lmin")?, limit("lmax")?) && within(width, limit("wmin")?, limit("wmax")?) {
                found.push((words[1].to_string(), card));
            }
        }
        match found.len() {
            1 => {
                let (name, card) = found.remove(0);
                println!("{device}: card {name}");
                Ok(card)
            }
            count => Err(format!("{count} cards of {base} hold L {length:e} m, W {width:e} m")),
        }
    }
}

/// Statements of a SPICE file: continuations joined, comments dropped.
fn statements(text: &str) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.split(';').next().unwrap().trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), found.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => found.push(line.to_string()),
        }
    }
    found
}

/// The `name = value` pairs of a statement, names in lower case; a value in braces is kept whole.
fn assignments(statement: &str) -> BTreeMap<String, String> {
    let mut words = Vec::new();
    let mut word = String::new();
    let mut depth = 0;
    for character in statement.chars() {
        match character {
            '{' | '}' => {
                depth += if character == '{' { 1 } else { -1 };
                word.push(character);
            }
            '=' if depth == 0 => {
                words.push(std::mem::take(&mut word));
                words.push("=".to_string());
            }
            blank if blank.is_whitespace() && depth == 0 => words.push(std::mem::take(&mut word)),
            other => word.push(other),
        }
    }
    words.push(word);
    words.retain(|word| !word.is_empty());
    words.windows(3).filter(|three| three[1] == "=" && three[0] != "=").map(|three| (three[0].to_lowercase(), three[2].clone())).collect()
}

#[derive(Debug, Clone)]
enum Token {
    Number(f64),
    Name(String),
    Operator(char),
}

/// A SPICE number or a braced expression of + - * / and parameters.
fn evaluate(text: &str, parameters: &BTreeMap<String, String>, depth: usize) -> Result<f64, String> {
    if depth > 16 {
        return Err(format!("{text}: parameters nest too deep"));
    }
    let tokens = tokens(text.trim().trim_start_matches('{').trim_end_matches('}'))?;
    let mut expression = Expression { tokens: &tokens, at: 0, parameters, depth };
    let value = expression.sum()?;
    if expression.at != tokens.len() {
        return Err(format!("{text}: cannot evaluate"));
    }
    Ok(value)
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let characters: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut at = 0;
    while at < characters.len() {
        let character = characters[at];
        let start = at;
        if character.is_whitespace() {
            at += 1;
        } else if "+-*/()".contains(character) {
            found.push(Token::Operator(character));
            at += 1;
        } else if character.is_ascii_digit() || character == '.' {
            while at < characters.len() && (characters[at].is_ascii_digit() || characters[at] == '.') {
                at += 1;
            }
            if at < characters.len() && characters[at].eq_ignore_ascii_case(&'e') {
                let sign = usize::from(characters.get(at + 1).is_some_and(|next| *next == '+' || *next == '-'));
                if characters.get(at + 1 + sign).is_some_and(char::is_ascii_digit) {
                    at += 1 + sign;
                    while at < characters.len() && characters[at].is_ascii_digit() {
                        at += 1;
                    }
                }
            }
            let number: String = characters[start..at].iter().collect();
            let mantissa: f64 = number.parse().map_err(|_| format!("{text}: {number} is no number"))?;
            let unit_start = at;
            while at < characters.len() && characters[at].is_ascii_alphabetic() {
                at += 1;
            }
            let unit: String = characters[unit_start..at].iter().collect::<String>().to_lowercase();
            let factor = match unit.chars().next() {
                None => 1.0,
                Some(_) if unit.starts_with("meg") => 1e6,
                Some('t') => 1e12,
                Some('g') => 1e9,
                Some('k') => 1e3,
                Some('m') => 1e-3,
                Some('u') => 1e-6,
                Some('n') => 1e-9,
                Some('p') => 1e-12,
                Some('f') => 1e-15,
                Some(_) => return Err(format!("{text}: {unit} is no scale")),
            };
            found.push(Token::Number(mantissa * factor));
        } else if character.is_ascii_alphabetic() || character == '_' {
            while at < characters.len() && (characters[at].is_ascii_alphanumeric() || characters[at] == '_') {
                at += 1;
            }
            found.push(Token::Name(characters[start..at].iter().collect::<String>().to_lowercase()));
        } else {
            return Err(format!("{text}: cannot read {character}"));
        }
    }
    Ok(found)
}

struct Expression<'a> {
    tokens: &'a [Token],
    at: usize,
    parameters: &'a BTreeMap<String, String>,
    depth: usize,
}

impl Expression<'_> {
    fn next_operator(&self, choices: &str) -> Option<char> {
        match self.tokens.get(self.at) {
            Some(Token::Operator(operator)) if choices.contains(*operator) => Some(*operator),
            _ => None,
        }
    }

    fn sum(&mut self) -> Result<f64, String> {
        let mut value = self.product()?;
        while let Some(operator) = self.next_operator("+-") {
            self.at += 1;
            let right = self.product()?;
            value = if operator == '+' { value + right } else { value - right };
        }
        Ok(value)
    }

    fn product(&mut self) -> Result<f64, String> {
        let mut value = self.unary()?;
        while let Some(operator) = self.next_operator("*/") {
            self.at += 1;
            let right = self.unary()?;
            value = if operator == '*' { value * right } else { value / right };
        }
        Ok(value)
    }

    fn unary(&mut self) -> Result<f64, String> {
        match self.next_operator("+-") {
            Some(operator) => {
                self.at += 1;
                let value = self.unary()?;
                Ok(if operator == '-' { -value } else { value })
            }
            None => self.primary(),
        }
    }

    fn primary(&mut self) -> Result<f64, String> {
        let token = self.tokens.get(self.at).cloned();
        self.at += 1;
        match token {
            Some(Token::Number(value)) => Ok(value),
            Some(Token::Name(name)) => {
                if self.next_operator("(").is_some() {
                    return Err(format!("{name}: functions are not evaluated here"));
                }
                match self.parameters.get(&name) {
                    Some(text) => evaluate(text, self.parameters, self.depth + 1),
                    None => Err(format!("no parameter {name}")),
                }
            }
            Some(Token::Operator('(')) => {
                let value = self.sum()?;
                if self.next_operator(")").is_none() {
                    return Err("a parenthesis is not closed".to_string());
                }
                self.at += 1;
                Ok(value)
            }
            other => Err(format!("{other:?} where a value was expected")),
        }
    }
}
