use std::collections::BTreeMap;
use std::fs;

use tilk::deck::Template;
use tilk::liberty::{self, Group, Item};
use tilk::ngspice::{run_deck, Deck};
use tilk::{header, kit};

mod common;
use common::{folder, named, numbers, root, tied_subcircuit};

const CORNER: &str = "tt_025C_1v80";
const INPUT: &str = "A";
const VDD: f64 = 1.8;
/// Largest relative gap between the written value and the second simulation, set by the issue.
const AGREEMENT: f64 = 0.10;
/// Energy decks: the input holds its operating point this long, and each edge has this long after its ramp.
const HOLD: f64 = 1e-9;
const WINDOW: f64 = 20e-9;
/// The output must end each window this close to its rail, as a share of vdd.
const SETTLED: f64 = 1e-3;
/// leakage.sp: the input edge and its ramp, the stretch that is averaged, the step, and how far the means of the
/// stretch's two halves may differ.
const LEAKAGE_EDGE: f64 = 1e-9;
const LEAKAGE_RAMP: f64 = 10e-12;
const LEAKAGE_FROM: f64 = 50e-9;
const LEAKAGE_RUN: f64 = 250e-9;
const LEAKAGE_STEP: f64 = 0.1e-9;
const STEADY: f64 = 0.01;
const ENERGIES: [&str; 9] =
    ["rise_supply", "fall_supply", "leakage_start", "leakage_risen", "leakage_fallen", "rise_crossing", "fall_crossing", "output_high", "output_low"];
const LEAKAGES: [&str; 6] = ["whole", "first", "second", "input_start", "input_end", "output"];

/// A cell of the decks in tests/cases/power, the output of its arc from A, the ports that its decks tie, and the
/// point of the kit's grid of the arc (index_1, index_2) at which its energy is compared.
struct Case {
    cell: &'static str,
    output: &'static str,
    point: (usize, usize),
    tied: &'static [&'static str],
    energy_deck: &'static str,
    inverting: bool,
}

const CLKINV: Case = Case {
    cell: "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    output: "Y",
    point: (2, 2),
    tied: &["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"],
    energy_deck: "energy.sp",
    inverting: true,
};

// SLEEP is held low, so X follows A. The written rise_power is 0.84 to 0.88 times fall_power across the grid, and
// they lie furthest apart at this point, so that a swapped edge shows most clearly.
const ISOBUF: Case = Case {
    cell: "sky130_fd_sc_hd__lpflow_isobufsrc_2",
    output: "X",
    point: (5, 5),
    tied: &["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"],
    energy_deck: "energy_isobufsrc.sp",
    inverting: false,
};

/// Units of the written library in SI: seconds, farads, volts, watts.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Units {
    time: f64,
    capacitance: f64,
    voltage: f64,
    leakage: f64,
}

impl Units {
    fn energy(&self) -> f64 {
        self.capacitance * self.voltage * self.voltage
    }
}

/// A unit such as "1nW" or "100ps" in the base unit that it ends with.
fn scale(text: &str, base: &str) -> Result<f64, String> {
    let Some(stem) = text.trim().strip_suffix(base) else { return Err(format!("{text:?} is not in {base}")) };
    let digits = stem.trim_end_matches(|c: char| c.is_ascii_alphabetic());
    let prefix = match &stem[digits.len()..] {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        other => return Err(format!("{text:?}: {other} is no prefix")),
    };
    match digits {
        "1" | "10" | "100" => Ok(digits.parse::<f64>().unwrap() * prefix),
        _ => Err(format!("{text:?}: {digits:?} is not 1, 10 or 100")),
    }
}

fn units(library: &Group, file: &str) -> Result<Units, String> {
    let simple = |name: &str| library.simple(name).ok_or(format!("{file}: no {name}"));
    let capacitance = match library.item("capacitive_load_unit") {
        Some(Item::Complex { values, .. }) if values.len() == 2 => match (liberty::number(&values[0]), scale(&format!("1{}", values[1].to_lowercase()), "f")) {
            (Some(size), Ok(unit)) if size > 0.0 => size * unit,
            _ => return Err(format!("{file}: capacitive_load_unit {values:?} is garbled")),
        },
        _ => return Err(format!("{file}: no capacitive_load_unit of a size and a unit")),
    };
    Ok(Units {
        time: scale(simple("time_unit")?, "s").map_err(|error| format!("{file}: time_unit {error}"))?,
        capacitance,
        voltage: scale(simple("voltage_unit")?, "V").map_err(|error| format!("{file}: voltage_unit {error}"))?,
        leakage: scale(simple("leakage_power_unit")?, "W").map_err(|error| format!("{file}: leakage_power_unit {error}"))?,
    })
}

fn position(index: &[f64], value: f64, what: &str) -> Result<usize, String> {
    index.iter().position(|entry| (entry - value).abs() <= 1e-6 * value.abs()).ok_or(format!("{what}: {value} is not on the index {index:?}"))
}

/// The value of rise_power or fall_power of an output at one grid point, in library units.
fn written_energy(cell: &Group, file: &str, output: &str, kind: &str, slew: f64, load: f64) -> Result<f64, String> {
    let pin = named(cell, "pin", output, file)?;
    let groups: Vec<&Group> = pin.groups("internal_power").filter(|group| group.simple("related_pin") == Some(INPUT)).collect();
    let [power] = groups.as_slice() else {
        return Err(format!("{file}: pin {output} has {} internal_power groups of related_pin {INPUT}", groups.len()));
    };
    let Some(table) = power.groups(kind).next() else { return Err(format!("{file}: pin {output} has no {kind} of {INPUT}")) };
    let what = format!("{file}: {kind}");
    let index = |name: &str| -> Result<Vec<f64>, String> {
        numbers(table.item(name), &format!("{kind} {name}"), file)?.into_iter().next().ok_or(format!("{what}: {name} is empty"))
    };
    let (index_1, index_2) = (index("index_1")?, index("index_2")?);
    let values = numbers(table.item("values"), &format!("{kind} values"), file)?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        return Err(format!("{what}: the values do not match the index"));
    }
    Ok(values[position(&index_1, slew, &what)?][position(&index_2, load, &what)?])
}

/// The leakage_power groups of a cell, as (when, value) in library units.
fn written_leakage(cell: &Group, file: &str) -> Result<Vec<(String, f64)>, String> {
    let mut found = Vec::new();
    for group in cell.groups("leakage_power") {
        let when = group.simple("when").ok_or(format!("{file}: a leakage_power group has no when"))?;
        let value = match group.number("value", file) {
            Ok(Some(value)) => value,
            Ok(None) => return Err(format!("{file}: leakage_power when {when} has no value")),
            Err(error) => return Err(error.to_string()),
        };
        found.push((when.to_string(), value));
    }
    if found.is_empty() {
        return Err(format!("{file}: no leakage_power group"));
    }
    Ok(found)
}

/// The state with the larger leakage.
fn larger(states: &[(String, f64)]) -> Result<(String, f64), String> {
    if states.iter().any(|(_, value)| !value.is_finite()) {
        return Err(format!("{states:?} holds a value that is no number"));
    }
    states.iter().max_by(|a, b| a.1.total_cmp(&b.1)).cloned().ok_or("no leakage state".to_string())
}

/// The level of the input in a `when` of the one input: "A" is high, "!A" low.
fn level(when: &str) -> Result<bool, String> {
    match when.replace(' ', "").as_str() {
        text if text == INPUT => Ok(true),
        text if text.strip_prefix('!') == Some(INPUT) => Ok(false),
        _ => Err(format!("when {when:?} is not {INPUT} or !{INPUT}")),
    }
}

/// The full 0 to 100 percent time of the library's driver ramp at an input transition, in library units. The
/// waveform must be a straight line whose 20 to 80 percent time (the slew thresholds) is index_1 times
/// slew_derate_from_library on every row.
fn ramp(library: &Group, file: &str, slew: f64) -> Result<f64, String> {
    let number = |name: &str| match library.number(name, file) {
        Ok(Some(value)) => Ok(value),
        Ok(None) => Err(format!("{file}: no {name}")),
        Err(error) => Err(error.to_string()),
    };
    let (lower, upper) = (number("slew_lower_threshold_pct_rise")?, number("slew_upper_threshold_pct_rise")?);
    if (lower, upper) != (number("slew_lower_threshold_pct_fall")?, number("slew_upper_threshold_pct_fall")?) {
        return Err(format!("{file}: the slew thresholds of rise and fall differ"));
    }
    let share = (upper - lower) / 100.0;
    let derate = number("slew_derate_from_library")?;
    if !(share > 0.0 && derate > 0.0) {
        return Err(format!("{file}: slew thresholds {lower} and {upper}, slew_derate_from_library {derate}"));
    }

    let waveforms: Vec<&Group> = library.groups("normalized_driver_waveform").collect();
    let [waveform] = waveforms.as_slice() else { return Err(format!("{file}: {} normalized_driver_waveform groups", waveforms.len())) };
    let index_1 = numbers(waveform.item("index_1"), "normalized_driver_waveform index_1", file)?.concat();
    let index_2 = numbers(waveform.item("index_2"), "normalized_driver_waveform index_2", file)?.concat();
    let values = numbers(waveform.item("values"), "normalized_driver_waveform values", file)?;
    if index_1.is_empty() || values.len() != index_1.len() || index_2.first() != Some(&0.0) || index_2.last() != Some(&1.0) {
        return Err(format!("{file}: normalized_driver_waveform does not run from 0 to 1 on every row"));
    }
    for (transition, times) in index_1.iter().zip(&values) {
        let full = times.last().unwrap() - times[0];
        let straight = times.len() == index_2.len() && times.iter().zip(&index_2).all(|(time, volts)| (time - times[0] - volts * full).abs() <= 1e-6 * full);
        if !straight || !(full > 0.0) {
            return Err(format!("{file}: the driver waveform at {transition} is no straight ramp: {times:?}"));
        }
        if (share * full - transition * derate).abs() > 1e-6 * transition * derate {
            return Err(format!("{file}: the driver ramp at {transition} takes {} between the slew thresholds", share * full));
        }
    }
    Ok(slew * derate / share)
}

/// The deck's `PREFIX NAME VALUE` lines, one for each name; ngspice's echo may quote them.
fn read_values(log: &str, prefix: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for name in names {
        let lines: Vec<Vec<&str>> = log
            .lines()
            .map(|line| line.trim().trim_matches('"').split_whitespace().collect::<Vec<_>>())
            .filter(|words| words.len() >= 2 && words[0] == prefix && words[1] == *name)
            .collect();
        let [words] = lines.as_slice() else {
            return Err(format!("{} lines for {prefix} {name} where one was expected", lines.len()));
        };
        match words.as_slice() {
            [_, _, word] => match liberty::number(word) {
                Some(value) => found.insert(name.to_string(), value),
                None => return Err(format!("{prefix} {name}: {word:?} is no number")),
            },
            _ => return Err(format!("{prefix} {name}: {:?} is not one value", words[2..].join(" "))),
        };
    }
    Ok(found)
}

fn agree(written: f64, simulated: f64) -> Result<(), String> {
    if !(written.is_finite() && simulated.is_finite() && simulated != 0.0) {
        return Err(format!("{written:e} against {simulated:e} is no pair of values"));
    }
    let ratio = written / simulated;
    if (ratio - 1.0).abs() > AGREEMENT {
        return Err(format!("the written {written:e} is {ratio:.4} times the second simulation's {simulated:e}"));
    }
    Ok(())
}

/// The output at the end of the rising window and of the falling one.
fn settled(high: f64, low: f64) -> Result<(), String> {
    if (high - VDD).abs() <= SETTLED * VDD && low.abs() <= SETTLED * VDD {
        Ok(())
    } else {
        Err(format!("the output is at {high} V and {low} V at the ends of its windows, not settled"))
    }
}

/// The means of the two halves of a held run.
fn steady(first: f64, second: f64) -> Result<(), String> {
    if first.is_finite() && second.is_finite() && first > 0.0 && (second / first - 1.0).abs() <= STEADY {
        Ok(())
    } else {
        Err(format!("the supply power moves from {first:e} W to {second:e} W over the run"))
    }
}

/// The decks are written for tt_025C_1v80 and hold its voltage and temperature.
fn corner(library: &Group, file: &str) -> Result<(), String> {
    for (name, wanted) in [("nom_voltage", VDD), ("nom_temperature", 25.0)] {
        match library.number(name, file) {
            Ok(Some(value)) if value == wanted => {}
            other => return Err(format!("{file}: {name} is {other:?}, where the decks hold {wanted}")),
        }
    }
    Ok(())
}

struct Written {
    library: Group,
    file: String,
    units: Units,
    cell: &'static str,
}

impl Written {
    fn read(cell: &'static str) -> Result<Written, String> {
        let path = root().join("liberty").join(CORNER).join(format!("{cell}.lib"));
        let file = path.display().to_string();
        let library = liberty::read(&path).map_err(|error| error.to_string())?;
        let units = units(&library, &file)?;
        corner(&library, &file)?;
        Ok(Written { library, file, units, cell })
    }

    fn cell(&self) -> Result<&Group, String> {
        named(&self.library, "cell", self.cell, &self.file)
    }
}

/// Runs a deck of tests/cases/power on the kit's cell and returns the named values of its log.
fn simulate(case: &Case, label: &str, deck: &str, mut values: BTreeMap<&str, String>, prefix: &str, names: &[&str]) -> BTreeMap<String, f64> {
    let cell = tied_subcircuit(case.cell, case.tied, deck);
    let netlist = format!("{}.spice", case.cell);
    values.insert("cell", case.cell.to_string());
    values.insert("models", kit::models().unwrap().display().to_string());
    values.insert("netlist", netlist.clone());
    values.insert("ports", cell.ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" "));
    let template = Template::read(&root().join("tests/cases/power").join(deck)).unwrap();
    let deck = Deck { name: deck.to_string(), text: template.fill(&values).unwrap(), files: vec![(netlist, cell.text)] };

    let run = folder(label);
    let done = run_deck(&run, &deck).unwrap();
    println!("{}: {:.1} s", deck.name, done.seconds);
    let found = read_values(&done.log, prefix, names).unwrap_or_else(|error| panic!("{}: {error}", deck.name));
    let _ = fs::remove_dir_all(run);
    found
}

/// Internal energy of each output edge at one grid point, as written and by the energy deck, in pJ.
struct Energies {
    rise_written: f64,
    fall_written: f64,
    rise: f64,
    fall: f64,
}

fn second_simulation(case: &Case) -> Energies {
    let written = Written::read(case.cell).unwrap();
    let (cell, file, units) = (written.cell().unwrap(), &written.file, written.units);
    assert_eq!(units.time, 1e-9, "{file}: time_unit");

    // a point of the kit's grid of the arc
    let kit = header::read_kit(&header::liberty_path(CORNER).unwrap(), &[case.cell]).unwrap();
    assert_eq!((kit.header.time_unit, kit.header.capacitance_unit), (units.time, units.capacitance), "the kit's units");
    let output = case.output;
    let arc = kit.cells[case.cell].arcs.iter().find(|arc| arc.related_pin == INPUT && arc.pin == output).expect("the kit's arc from A");
    let (_, grid) = arc.grids.iter().find(|(table, _)| table == "cell_rise").expect("the kit's cell_rise of the arc");
    let (slew, load) = (grid.index_1[case.point.0], grid.index_2[case.point.1]);
    let rise_written = written_energy(cell, file, output, "rise_power", slew, load).unwrap();
    let fall_written = written_energy(cell, file, output, "fall_power", slew, load).unwrap();
    println!("{file}: {INPUT} to {output} at {slew} ns and {load} pF rise_power {rise_written}, fall_power {fall_written}");

    // the input leaves its operating point so that the output rises, then returns once the output is long settled
    let ramp = ramp(&written.library, file, slew).unwrap() * units.time;
    let capacitance = load * units.capacitance;
    let second = HOLD + ramp + WINDOW;
    let stop = second + ramp + WINDOW;
    let number = |value: f64| format!("{value:e}");
    let (start, end) = if case.inverting { (VDD, 0.0) } else { (0.0, VDD) };
    let pwl = format!("0 {start} {} {start} {} {end} {} {end} {} {start}", number(HOLD), number(HOLD + ramp), number(second), number(second + ramp));
    println!("{}: ramp {:.3} ps, load {:.4} fF, run {:.3} ns", case.energy_deck, ramp * 1e12, capacitance * 1e15, stop * 1e9);
    let values = BTreeMap::from([
        ("pwl", pwl),
        ("load", number(capacitance)),
        ("step", number(slew * units.time / 50.0)),
        ("second", number(second)),
        ("stop", number(stop)),
        ("settled_high", number(second - 0.1 * WINDOW)),
        ("settled_low", number(stop - 0.1 * WINDOW)),
    ]);
    let found = simulate(case, &format!("power-energy-{}", case.cell), case.energy_deck, values, "energy", &ENERGIES);
    for name in ENERGIES {
        println!("{}: {name} {:e}", case.energy_deck, found[name]);
    }

    // each window ends settled, and the run back at its operating point
    settled(found["output_high"], found["output_low"]).unwrap();
    steady(found["leakage_start"], found["leakage_fallen"]).unwrap_or_else(|error| panic!("the run ends off its operating point: {error}"));
    let (rise_crossing, fall_crossing) = (found["rise_crossing"], found["fall_crossing"]);
    assert!(HOLD < rise_crossing && rise_crossing < second && second < fall_crossing && fall_crossing < stop, "the input crossings lie outside their windows");

    // internal energy: supply energy less leakage of the state before and after the crossing, less C V squared
    // where the output rises
    let rise = found["rise_supply"] - found["leakage_start"] * rise_crossing - found["leakage_risen"] * (second - rise_crossing) - capacitance * VDD * VDD;
    let fall = found["fall_supply"] - found["leakage_risen"] * (fall_crossing - second) - found["leakage_fallen"] * (stop - fall_crossing);
    let (rise, fall) = (rise * 1e12, fall * 1e12);
    println!("{}: internal energy rise {rise:.7} pJ, fall {fall:.7} pJ, C V squared {:.7} pJ", case.energy_deck, capacitance * VDD * VDD * 1e12);
    let (rise_written, fall_written) = (rise_written * units.energy() * 1e12, fall_written * units.energy() * 1e12);
    println!("written: rise_power {rise_written:.7} pJ, fall_power {fall_written:.7} pJ");
    println!("gap: rise {:+.3} %, fall {:+.3} %", (rise_written / rise - 1.0) * 100.0, (fall_written / fall - 1.0) * 100.0);
    Energies { rise_written, fall_written, rise, fall }
}

impl Energies {
    fn compare(&self) {
        for (edge, written, simulated) in [("rise_power", self.rise_written, self.rise), ("fall_power", self.fall_written, self.fall)] {
            if let Err(error) = agree(written, simulated) {
                panic!("{edge}: {error}");
            }
        }
        assert!(
            agree(self.rise_written, self.fall).is_err() && agree(self.fall_written, self.rise).is_err(),
            "rise {} pJ and fall {} pJ are too close for the agreement to tell a swapped edge",
            self.rise,
            self.fall
        );
    }
}

#[test]
fn clkinvkapwr_1_energy_by_second_simulation() {
    let energies = second_simulation(&CLKINV);
    // measured: written rise_power 0.0066723 pJ and fall_power -0.0031919 pJ against 0.0066751 pJ and -0.0031914 pJ
    // here (-0.041 and +0.017 percent); the edges differ in sign, so a swapped pair gives ratios of -0.48 and -2.09, a
    // factor of 2 gives 2 or 0.5, and C V squared (0.0117618 pJ) left on the rising edge 2.76, each far past 10 percent
    energies.compare();
}

#[test]
fn isobufsrc_2_energy_by_second_simulation() {
    let energies = second_simulation(&ISOBUF);
    // measured: written rise_power 0.0110145 pJ and fall_power 0.0131443 pJ against 0.0110202 pJ and 0.0131519 pJ
    // here (-0.051 and -0.057 percent) over 20 ns after each edge; a swapped pair gives ratios of 0.837 and 1.193, a
    // factor of 2 gives 2 or 0.5, and C V squared (0.1803274 pJ) left on the rising edge 17.4, each past 10 percent
    energies.compare();
}

#[test]
fn clkinvkapwr_1_leakage_after_an_input_edge() {
    let written = Written::read(CLKINV.cell).unwrap();
    let states = written_leakage(written.cell().unwrap(), &written.file).unwrap();
    let (when, value) = larger(&states).unwrap();
    let high = level(&when).unwrap();
    let power = value * written.units.leakage;
    println!("{}: leakage_power when {when} {value}, the larger of {states:?}", written.file);

    // the run starts in the other state, and only its late stretch is averaged
    let (measured, other) = if high { (VDD, 0.0) } else { (0.0, VDD) };
    let number = |value: f64| format!("{value:e}");
    let pwl = format!("0 {other} {} {other} {} {measured}", number(LEAKAGE_EDGE), number(LEAKAGE_EDGE + LEAKAGE_RAMP));
    let values = BTreeMap::from([
        ("pwl", pwl),
        ("level", measured.to_string()),
        ("step", number(LEAKAGE_STEP)),
        ("from", number(LEAKAGE_FROM)),
        ("half", number((LEAKAGE_FROM + LEAKAGE_RUN) / 2.0)),
        ("stop", number(LEAKAGE_RUN)),
    ]);
    let found = simulate(&CLKINV, "power-leakage", "leakage.sp", values, "leakage", &LEAKAGES);
    for name in LEAKAGES {
        println!("leakage.sp: {name} {:e}", found[name]);
    }

    // the input switched, the output sits at the rail of the measured state, and the stretch is steady
    for (name, wanted) in [("input_start", other), ("input_end", measured)] {
        assert!((found[name] - wanted).abs() <= SETTLED * VDD, "{INPUT} is at {} V at the {name}, not at {wanted} V", found[name]);
    }
    let rail = if high { 0.0 } else { VDD };
    assert!((found["output"] - rail).abs() <= SETTLED * VDD, "{} is at {} V, not at {rail} V", CLKINV.output, found["output"]);
    steady(found["first"], found["second"]).unwrap();

    println!("leakage: written {:.4} pW, after the edge {:.4} pW, gap {:+.3} %", power * 1e12, found["whole"] * 1e12, (power / found["whole"] - 1.0) * 100.0);
    // measured: written 5.3393 pW against 5.3393 pW from 50 to 250 ns after A rose at 1 ns (gap +0.000 percent);
    // the other state, !A, leaks 0.0756 pW, so taking it or a factor of 2 misses by far more than 10 percent
    if let Err(error) = agree(power, found["whole"]) {
        panic!("leakage_power when {when}: {error}");
    }
}

const SMALL: &str = r#"library ("small") {
    time_unit : "1ns";
    voltage_unit : "1V";
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        values("0.0000000000, 0.0083333333, 0.0166666670", \
               "0.0000000000, 0.4166666667, 0.8333333333");
    }
    cell ("inv") {
        leakage_power () {
            value : 0.0033123600;
            when : "!A";
        }
        leakage_power () {
            value : 0.0118127000;
            when : "A";
        }
        pin ("Y") {
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0531329000");
                    index_2("0.0005000000, 0.0036301700, 0.0097814900");
                    values("-0.0031, -0.0030, -0.0029", "-0.0033, -0.0032, -0.0031");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0531329000");
                    index_2("0.0005000000, 0.0036301700, 0.0097814900");
                    values("0.0066, 0.0067, 0.0068", "0.0069, 0.0070, 0.0071");
                }
            }
        }
    }
}
"#;

fn small(text: &str) -> Group {
    liberty::parse(text, "small.lib").unwrap()
}

#[test]
fn units_are_read_in_si() {
    let found = units(&small(SMALL), "small.lib").unwrap();
    assert_eq!(found, Units { time: 1e-9, capacitance: 1e-12, voltage: 1.0, leakage: 1e-9 });
    assert_eq!(found.energy(), 1e-12);
    assert_eq!(scale("100ps", "s"), Ok(100e-12));
    assert_eq!(scale("10mV", "V"), Ok(10e-3));
    for garbled in ["1nw", "2nW", "1xW", "nW", "1.0nW", "1 nW", ""] {
        assert!(scale(garbled, "W").is_err(), "{garbled} was read");
    }
    let cases = [
        SMALL.replace("leakage_power_unit : \"1nW\";", ""),
        SMALL.replace("\"1V\"", "\"1W\""),
        SMALL.replace("\"pf\"", "\"pw\""),
        SMALL.replace("1.0000000000, \"pf\"", "\"pf\""),
        SMALL.replace("1.0000000000, \"pf\"", "1.x, \"pf\""),
    ];
    for text in cases {
        assert!(units(&small(&text), "small.lib").is_err());
    }
}

#[test]
fn corner_of_the_decks() {
    assert!(corner(&small(SMALL), "small.lib").is_ok());
    for text in [
        SMALL.replace("nom_voltage : 1.8000000000;", "nom_voltage : 1.6000000000;"),
        SMALL.replace("nom_voltage : 1.8000000000;", ""),
        SMALL.replace("nom_temperature : 25.000000000;", "nom_temperature : 100.00000000;"),
        SMALL.replace("nom_temperature : 25.000000000;", "nom_temperature : 25x;"),
    ] {
        assert!(corner(&small(&text), "small.lib").is_err());
    }
}

#[test]
fn energy_is_read_at_its_grid_point() {
    let library = small(SMALL);
    let cell = named(&library, "cell", "inv", "small.lib").unwrap();
    assert_eq!(written_energy(cell, "small.lib", "Y", "rise_power", 0.0531329, 0.00363017), Ok(0.0070));
    assert_eq!(written_energy(cell, "small.lib", "Y", "fall_power", 0.0531329, 0.00363017), Ok(-0.0032));
    assert_eq!(written_energy(cell, "small.lib", "Y", "rise_power", 0.01, 0.0097814900), Ok(0.0068));
}

#[test]
fn missing_or_garbled_energy_fails() {
    let read = |text: &str, kind: &str, slew: f64| {
        let library = small(text);
        let cell = named(&library, "cell", "inv", "small.lib").unwrap();
        written_energy(cell, "small.lib", "Y", kind, slew, 0.00363017)
    };
    assert!(read(SMALL, "rise_power", 0.0531).unwrap_err().contains("not on the index"));
    let cases = [
        (SMALL.replace("rise_power (", "cell_rise ("), "no rise_power"),
        (SMALL.replace("related_pin : \"A\";", "related_pin : \"B\";"), "0 internal_power"),
        (SMALL.replace("\"0.0069, 0.0070, 0.0071\"", "\"0.0069, 0.0070\""), "do not match"),
        (SMALL.replace("0.0070,", "0.00x70,"), "no number"),
        (SMALL.replace("pin (\"Y\")", "pin (\"X\")"), "no pin Y"),
    ];
    for (text, expected) in cases {
        let error = read(&text, "rise_power", 0.0531329).unwrap_err();
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn larger_leakage_in_either_order() {
    let states = |first: (&str, f64), second: (&str, f64)| vec![(first.0.to_string(), first.1), (second.0.to_string(), second.1)];
    assert_eq!(larger(&states(("!A", 0.0033), ("A", 0.0118))), Ok(("A".to_string(), 0.0118)));
    assert_eq!(larger(&states(("A", 0.0118), ("!A", 0.0033))), Ok(("A".to_string(), 0.0118)));
    assert_eq!(larger(&states(("A", 0.0033), ("!A", 0.0118))), Ok(("!A".to_string(), 0.0118)));
    assert!(larger(&[]).is_err());
    assert!(larger(&states(("A", f64::NAN), ("!A", 0.0118))).is_err());

    let library = small(SMALL);
    let cell = named(&library, "cell", "inv", "small.lib").unwrap();
    assert_eq!(written_leakage(cell, "small.lib").unwrap().len(), 2);
    for (text, expected) in [
        (SMALL.replace("when : \"A\";", ""), "no when"),
        (SMALL.replace("value : 0.0118127000;", ""), "no value"),
        (SMALL.replace("value : 0.0118127000;", "value : 0.01x;"), "not a number"),
        (SMALL.replace("leakage_power ()", "power ()"), "no leakage_power"),
    ] {
        let library = small(&text);
        let cell = named(&library, "cell", "inv", "small.lib").unwrap();
        let error = written_leakage(cell, "small.lib").unwrap_err();
        assert!(error.contains(expected), "{error}");
    }
}

#[test]
fn input_level_of_a_state() {
    assert_eq!(level("A"), Ok(true));
    assert_eq!(level("!A"), Ok(false));
    assert_eq!(level("! A"), Ok(false));
    for garbled in ["B", "!B", "A&B", "!!A", ""] {
        assert!(level(garbled).is_err(), "{garbled} was read");
    }
}

#[test]
fn driver_ramp_from_the_header() {
    let library = small(SMALL);
    let full = ramp(&library, "small.lib", 0.0531329).unwrap();
    assert!((full - 0.0531329 / 0.6).abs() < 1e-15, "{full}");

    // a derate of one half with the same waveform misses; with its times halved it holds
    let derated = SMALL.replace("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0.5000000000;");
    assert!(ramp(&small(&derated), "small.lib", 0.01).unwrap_err().contains("between the slew thresholds"));
    let halved = derated.replace(
        "\"0.0000000000, 0.0083333333, 0.0166666670\", \\\n               \"0.0000000000, 0.4166666667, 0.8333333333\"",
        "\"0.0000000000, 0.0041666667, 0.0083333333\", \\\n               \"0.0000000000, 0.2083333333, 0.4166666667\"",
    );
    assert_ne!(halved, derated);
    let full = ramp(&small(&halved), "small.lib", 0.0531329).unwrap();
    assert!((full - 0.5 * 0.0531329 / 0.6).abs() < 1e-15, "{full}");

    let cases = [
        (SMALL.replace("0.0083333333", "0.0070000000"), "no straight ramp"),
        (SMALL.replace("0.0166666670", "0.0200000000").replace("0.0083333333", "0.0100000000"), "between the slew thresholds"),
        (SMALL.replace("slew_upper_threshold_pct_fall : 80.00000000;", "slew_upper_threshold_pct_fall : 70.00000000;"), "differ"),
        (SMALL.replace("slew_derate_from_library : 1.0000000000;", ""), "no slew_derate_from_library"),
        (SMALL.replace("normalized_driver_waveform", "driver_waveform"), "0 normalized_driver_waveform"),
        (SMALL.replace("1.0000000000\");", "0.9000000000\");"), "from 0 to 1"),
        (SMALL.replace("0.4166666667,", "0.41x,"), "no number"),
    ];
    for (text, expected) in cases {
        let error = ramp(&small(&text), "small.lib", 0.01).unwrap_err();
        assert!(error.contains(expected), "{expected}: {error}");
    }
}

#[test]
fn missing_or_garbled_value_line_fails() {
    let names = ["rise_supply", "leakage_start"];
    let good = "energy rise_supply 1.84369E-14\n\"energy leakage_start 1.18127E-11\"\n";
    let read = read_values(good, "energy", &names).unwrap();
    assert_eq!((read["rise_supply"], read["leakage_start"]), (1.84369e-14, 1.18127e-11));

    let missing = "energy rise_supply 1.84369E-14\n";
    assert!(read_values(missing, "energy", &names).unwrap_err().contains("leakage_start"));
    assert!(read_values(good, "leakage", &names).is_err());
    for garbled in ["", "1.1x8E-11", "nan", "inf", "1.18E-11 1.18E-11", "$&leakage_start"] {
        let log = format!("{missing}energy leakage_start {garbled}\n");
        assert!(read_values(&log, "energy", &names).is_err(), "{garbled} was read");
    }
    let twice = format!("{good}energy leakage_start 1.18127E-11\n");
    assert!(read_values(&twice, "energy", &names).is_err());
}

#[test]
fn agreement_limit() {
    // just inside and just past 10 percent on both sides, for either sign
    for simulated in [0.00667, -0.00319] {
        assert!(agree(1.0999 * simulated, simulated).is_ok());
        assert!(agree(0.9001 * simulated, simulated).is_ok());
        assert!(agree(1.1001 * simulated, simulated).is_err());
        assert!(agree(0.8999 * simulated, simulated).is_err());
        assert!(agree(2.0 * simulated, simulated).is_err());
        assert!(agree(0.5 * simulated, simulated).is_err());
        assert!(agree(-simulated, simulated).is_err());
    }
    assert!(agree(0.00667, -0.00319).is_err());
    assert!(agree(-0.00319, 0.00667).is_err());
    for (written, simulated) in [(f64::NAN, 1.0), (1.0, f64::NAN), (0.0, 0.0), (1.0, 0.0), (1.0, f64::INFINITY)] {
        assert!(agree(written, simulated).is_err(), "{written} against {simulated} was accepted");
    }
}

#[test]
fn settled_and_steady_limits() {
    assert!(settled(VDD * (1.0 - 0.99 * SETTLED), 0.99 * SETTLED * VDD).is_ok());
    assert!(settled(VDD * (1.0 - 1.01 * SETTLED), 0.0).is_err());
    assert!(settled(VDD, 1.01 * SETTLED * VDD).is_err());
    assert!(settled(f64::NAN, 0.0).is_err());
    assert!(settled(VDD, f64::NAN).is_err());

    assert!(steady(1.0e-11, 1.0099e-11).is_ok());
    assert!(steady(1.0099e-11, 1.0e-11).is_ok());
    assert!(steady(1.0e-11, 1.0101e-11).is_err());
    assert!(steady(1.0e-11, 0.9899e-11).is_err());
    assert!(steady(0.0, 0.0).is_err());
    assert!(steady(f64::NAN, 1.0e-11).is_err());
}
