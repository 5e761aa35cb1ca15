use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::corner::{self, Corner};
use crate::deck::{self, Template};
use crate::error::{run, setup, Error, Result};
use crate::function::{self, SideState};
use crate::header::{self, Header};
use crate::kit;
use crate::liberty::{self, Group, Item};
use crate::ngspice::{self, Deck};
use crate::waveform::{self, Waveform};

// the point that signoff compares, slew 10 ps and load 0.5 fF
pub const SLEW: f64 = 10e-12;
pub const LOAD: f64 = 0.5e-15;
// largest difference of a library figure from the second simulation's, as a share of the latter
pub const BOUND: f64 = 0.1;
// each edge's window: after A falls, the floating node between the series devices of inputiso0p_1 takes about 2 ms
// to return to its operating point, and the supplies feed it all that time
pub const WINDOW: f64 = 5e-3;
pub const START: f64 = 100e-12;
// energy over the last half of each window, as a share of rise plus fall
pub const SETTLED: f64 = 0.01;
// an output held by the when state may move this share of its rail
pub const HELD: f64 = 0.1;

/// A power pin's source and its voltage; grounds are driven but not integrated.
#[derive(Debug, Clone, PartialEq)]
pub struct Supply {
    pub name: String,
    pub volts: f64,
    pub ground: bool,
}

impl Supply {
    pub fn probe(&self) -> String {
        format!("i(v{})", deck::node(&self.name))
    }
}

/// What the library states of one input's own internal_power at the compared point, in joules and seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Stated {
    pub cell: String,
    pub pin: String,
    pub when: String,
    pub held: SideState,
    pub output: String,
    pub index: usize,
    pub slew: f64,
    pub rise: f64,
    pub fall: f64,
    pub high: f64,
    pub supplies: Vec<Supply>,
    pub rails: BTreeMap<String, f64>,
}

/// The second simulation's energy of each edge, and what it stood on.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Simulated {
    pub rise: f64,
    pub fall: f64,
    pub low: f64,
    pub high: f64,
    // energy over the last half of each window
    pub rise_tail: f64,
    pub fall_tail: f64,
}

fn simple<'a>(group: &'a Group, name: &str, file: &str) -> Result<&'a str> {
    let label = if group.names.is_empty() { group.kind.clone() } else { format!("{} {}", group.kind, group.names.join(",")) };
    group.simple(name).ok_or_else(|| Error::Setup(format!("{file}:{}: {label} has no {name}", group.line)))
}

fn named<'a>(parent: &'a Group, kind: &'a str, name: &str, file: &str) -> Result<&'a Group> {
    let mut found = parent.groups(kind).filter(|group| group.names.first().map(String::as_str) == Some(name));
    match (found.next(), found.next()) {
        (Some(group), None) => Ok(group),
        (None, _) => setup(format!("{file}: no {kind} {name} in {} {}", parent.kind, parent.names.join(","))),
        (Some(_), Some(second)) => setup(format!("{file}:{}: a second {kind} {name}", second.line)),
    }
}

// one row of numbers of a complex attribute
fn row(group: &Group, name: &str, file: &str) -> Result<Vec<f64>> {
    let Some(Item::Complex { values, line, .. }) = group.item(name) else {
        return setup(format!("{file}:{}: {} has no {name}", group.line, group.kind));
    };
    if values.len() != 1 {
        return setup(format!("{file}:{line}: {name} of {} has {} rows where the pin's own table has one", group.kind, values.len()));
    }
    values[0]
        .split(',')
        .map(|entry| liberty::number(entry).ok_or_else(|| Error::Setup(format!("{file}:{line}: {name} entry {:?} is no number", entry.trim()))))
        .collect()
}

// index_1 and values of rise_power or fall_power, on one input transition axis
fn table(power: &Group, kind: &str, file: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let groups: Vec<&Group> = power.groups(kind).collect();
    let [group] = groups.as_slice() else { return setup(format!("{file}:{}: internal_power has {} {kind} tables, where the check reads one", power.line, groups.len())) };
    if group.item("index_2").is_some() {
        return setup(format!("{file}:{}: {kind} has an index_2, where an input's own table indexes the input transition alone", group.line));
    }
    let (index, values) = (row(group, "index_1", file)?, row(group, "values", file)?);
    if index.is_empty() || index.len() != values.len() {
        return setup(format!("{file}:{}: {kind} has {} index entries and {} values", group.line, index.len(), values.len()));
    }
    Ok((index, values))
}

pub fn nearest_index(index: &[f64], target: f64) -> Option<usize> {
    (0..index.len()).min_by(|a, b| (index[*a] - target).abs().total_cmp(&(index[*b] - target).abs()))
}

// the single state of the other inputs that a when string names
fn held_state(when: &str, others: &[String], file: &str) -> Result<SideState> {
    let expression = function::parse(when).map_err(|error| Error::Setup(format!("{file}: when \"{when}\": {error}")))?;
    if let Some(stranger) = expression.pins().into_iter().find(|pin| !others.contains(pin)) {
        return setup(format!("{file}: when \"{when}\" names {stranger}, which is no other input of the pin's cell"));
    }
    let states: Vec<SideState> = function::input_states(others).into_iter().filter(|state| expression.value(state)).collect();
    match states.as_slice() {
        [state] => Ok(state.clone()),
        _ => setup(format!("{file}: when \"{when}\" holds {} states of the other inputs, where the check drives one", states.len())),
    }
}

/// The library's header, and its figures for one input's own internal_power at the input transition nearest SLEW.
pub fn read_library(path: &Path, cell: &str, pin: &str, corner: &Corner) -> Result<(Header, Stated)> {
    let file = path.display().to_string();
    let header = header::read_kit(path, &[])?.header;
    let library = liberty::read(path)?;
    if library.simple("default_operating_conditions") != Some(corner.name.as_str()) {
        return setup(format!("{file}: the library's default_operating_conditions is not {}", corner.name));
    }
    let group = named(&library, "cell", cell, &file)?;
    let rails: BTreeMap<String, f64> = header.voltage_map.iter().cloned().collect();

    // supplies
    let mut supplies = Vec::new();
    for pg in group.groups("pg_pin") {
        let name = pg.names.first().cloned().unwrap_or_default();
        let voltage = simple(pg, "voltage_name", &file)?;
        let Some(volts) = rails.get(voltage) else { return setup(format!("{file}:{}: pg_pin {name} names voltage {voltage}, which voltage_map lacks", pg.line)) };
        let ground = matches!(simple(pg, "pg_type", &file)?, "primary_ground" | "pwell");
        supplies.push(Supply { name, volts: *volts, ground });
    }
    if !supplies.iter().any(|supply| !supply.ground) {
        return setup(format!("{file}: {cell} has no power pg_pin"));
    }

    // pins
    let direction = |found: &Group| simple(found, "direction", &file).map(str::to_string);
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for found in group.groups("pin") {
        let name = found.names.first().cloned().unwrap_or_default();
        match direction(found)?.as_str() {
            "input" => inputs.push(name),
            "output" => outputs.push((name, found)),
            other => return setup(format!("{file}:{}: pin {name} has direction {other}, which the check does not drive", found.line)),
        }
    }
    let [(output, output_group)] = outputs.as_slice() else { return setup(format!("{file}: {cell} has {} outputs, where the check loads one", outputs.len())) };
    let own = named(group, "pin", pin, &file)?;
    if !inputs.iter().any(|input| input == pin) {
        return setup(format!("{file}:{}: {pin} is no input of {cell}", own.line));
    }
    let rail = |found: &Group| -> Result<f64> {
        let power = simple(found, "related_power_pin", &file)?;
        match supplies.iter().find(|supply| supply.name == power) {
            Some(supply) => Ok(supply.volts),
            None => setup(format!("{file}:{}: related_power_pin {power} is no pg_pin of {cell}", found.line)),
        }
    };
    let mut levels = BTreeMap::new();
    for input in &inputs {
        levels.insert(input.clone(), rail(named(group, "pin", input, &file)?)?);
    }

    // the pin's own internal_power
    let powers: Vec<&Group> = own.groups("internal_power").filter(|power| power.simple("related_pin").is_none()).collect();
    let [power] = powers.as_slice() else { return setup(format!("{file}:{}: {pin} has {} internal_power groups of its own, where the check reads one", own.line, powers.len())) };
    let when = simple(power, "when", &file)?.to_string();
    let others: Vec<String> = inputs.iter().filter(|input| *input != pin).cloned().collect();
    let held = held_state(&when, &others, &file)?;
    if let Some(text) = output_group.simple("function") {
        let expression = function::parse(text).map_err(|error| Error::Setup(format!("{file}: function of {output}: {error}")))?;
        let mut state = held.clone();
        let values: Vec<bool> = [false, true].iter().map(|level| {
            state.insert(pin.to_string(), *level);
            expression.value(&state)
        }).collect();
        if values[0] != values[1] {
            return setup(format!("{file}: {output} = {text} follows {pin} when {when}, so the pin's own energy is no internal_power"));
        }
    }
    let (rise_index, rise) = table(power, "rise_power", &file)?;
    let (fall_index, fall) = table(power, "fall_power", &file)?;
    if rise_index != fall_index {
        return setup(format!("{file}:{}: rise_power and fall_power of {pin} have different index_1", power.line));
    }
    let index = nearest_index(&rise_index, SLEW / header.time_unit).unwrap();
    let energy = header.capacitance_unit * header.voltage_unit * header.voltage_unit;
    let stated = Stated {
        cell: cell.to_string(),
        pin: pin.to_string(),
        when,
        held,
        output: output.clone(),
        index,
        slew: rise_index[index] * header.time_unit,
        rise: rise[index] * energy,
        fall: fall[index] * energy,
        high: levels[pin],
        supplies,
        rails: levels,
    };
    Ok((header, stated))
}

fn number(value: f64) -> String {
    format!("{value:e}")
}

// a pwl of one edge from the kit's normalized driver waveform, scaled to the slew
fn edge(header: &Header, rising: bool, slew: f64, high: f64) -> Result<String> {
    let shape = deck::driver_shape(header, rising)?;
    let level = |share: f64| if rising { share * high } else { (1.0 - share) * high };
    let mut points = vec![format!("0 {}", level(0.0))];
    for (time, share) in &shape {
        points.push(format!("{} {}", number(START + slew * time), level(*share)));
    }
    Ok(points.join(" "))
}

fn ramp(header: &Header, slew: f64) -> Result<f64> {
    Ok(slew * deck::driver_shape(header, true)?.last().unwrap().0.max(deck::driver_shape(header, false)?.last().unwrap().0))
}

/// The deck of the second simulation, and the netlist that it includes.
pub fn deck(template: &Template, header: &Header, stated: &Stated, corner: &Corner, netlist: &kit::Subcircuit, window: f64) -> Result<Deck> {
    let known: Vec<&str> = stated.supplies.iter().map(|supply| supply.name.as_str()).chain(stated.rails.keys().map(String::as_str)).chain([stated.output.as_str()]).collect();
    if let Some(port) = netlist.ports.iter().find(|port| !known.contains(&port.as_str())) {
        return setup(format!("{}: the kit's port {port} is no pin or pg_pin of the library", netlist.name));
    }
    if let Some(name) = known.iter().find(|name| !netlist.ports.iter().any(|port| port == *name)) {
        return setup(format!("{}: {name} of the library is no port of the kit's netlist", netlist.name));
    }
    let slew = stated.slew;
    let stop = START + ramp(header, slew)? + window;
    let powered: Vec<&Supply> = stated.supplies.iter().filter(|supply| !supply.ground).collect();
    let netlist_file = format!("{}.spice", netlist.name);
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", stated.cell.clone());
    values.insert("pin", stated.pin.clone());
    values.insert("when", stated.when.clone());
    values.insert("corner", corner.name.clone());
    values.insert("models", kit::models()?.display().to_string());
    values.insert("process", corner.process.clone());
    values.insert("netlist", netlist_file.clone());
    values.insert("temp", format!("{}", corner.temp));
    values.insert("supplies", stated.supplies.iter().map(|supply| format!("v{} {} 0 {}", deck::node(&supply.name), deck::node(&supply.name), supply.volts)).collect::<Vec<_>>().join("\n"));
    values.insert(
        "sides",
        stated.held.iter().map(|(pin, level)| format!("vside_{} {} 0 {}", deck::node(pin), deck::node(pin), if *level { stated.rails[pin] } else { 0.0 })).collect::<Vec<_>>().join("\n"),
    );
    values.insert("input", deck::node(&stated.pin));
    values.insert("rise", edge(header, true, slew, stated.high)?);
    values.insert("fall", edge(header, false, slew, stated.high)?);
    values.insert("ports", netlist.ports.iter().map(|port| deck::node(port)).collect::<Vec<_>>().join(" "));
    values.insert("output", deck::node(&stated.output));
    values.insert("load", number(LOAD));
    values.insert("power", powered.iter().map(|supply| format!("{} * {}", supply.volts, supply.probe())).collect::<Vec<_>>().join(" + "));
    values.insert("step", number(slew / 50.0));
    values.insert("stop", number(stop));
    values.insert("most", number(window / 1000.0));
    values.insert("wave", "energy".into());
    values.insert(
        "probes",
        format!("v({}) v({}) {}", deck::node(&stated.pin), deck::node(&stated.output), powered.iter().map(|supply| supply.probe()).collect::<Vec<_>>().join(" ")),
    );
    let text = template.fill(&values)?;
    Ok(Deck { name: format!("{}_{}_pin_energy", stated.cell, stated.pin), text, files: vec![(netlist_file, netlist.text.clone())] })
}

/// The standing power of the pin low and high, from the deck's "pin_energy standing LEVEL WATTS" lines, which a run
/// that got through ends with "pin_energy done".
pub fn standing(log: &str, deck: &str) -> Result<(f64, f64)> {
    let mut found: BTreeMap<&str, f64> = BTreeMap::new();
    let mut done = false;
    for (number, line) in log.lines().enumerate() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix("pin_energy ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        match words.as_slice() {
            ["done"] if !done => done = true,
            ["standing", level @ ("low" | "high"), power] if !found.contains_key(level) => match liberty::number(power) {
                Some(power) if power >= 0.0 => {
                    found.insert(level, power);
                }
                Some(power) => return run(format!("{deck}: log line {}: the supplies take {power:e} W back with the pin {level}, which a passive cell cannot", number + 1)),
                None => return run(format!("{deck}: log line {} is garbled: {line}", number + 1)),
            },
            _ => return run(format!("{deck}: log line {} is garbled: {line}", number + 1)),
        }
    }
    match (found.get("low"), found.get("high"), done) {
        (Some(low), Some(high), true) => Ok((*low, *high)),
        _ => run(format!("{deck}: ngspice stopped before the end of the deck: {}", ngspice::complaint(log))),
    }
}

/// Joules that the powered supplies deliver from one time to another; a source's current counts positive into its
/// own terminal, so a supply that feeds the cell reads negative.
pub fn supply_energy(wave: &Waveform, supplies: &[Supply], from: f64, to: f64) -> Result<f64> {
    let mut total = 0.0;
    for supply in supplies.iter().filter(|supply| !supply.ground) {
        total -= supply.volts * wave.integral(&supply.probe(), from, to)?;
    }
    Ok(total)
}

/// The energy of one edge less the standing power before and after the input's crossing, over the whole run and
/// over its last half.
pub fn edge_energy(wave: &Waveform, stated: &Stated, header: &Header, rising: bool, before: f64, after: f64, stop: f64) -> Result<(f64, f64)> {
    let time = wave.time();
    let end = *time.last().unwrap();
    if end < stop * (1.0 - 1e-9) {
        return run(format!("{}: the run ends at {end:e} s, short of {stop:e} s", wave.file));
    }
    let output = wave.column(&format!("v({})", deck::node(&stated.output)))?;
    let moved = output.iter().fold(0.0f64, |most, value| most.max((value - output[0]).abs()));
    if moved > HELD * stated.high {
        return run(format!("{}: {} moves {moved:.4} V while {} should hold it", wave.file, stated.output, stated.when));
    }
    let share = if rising { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall } / 100.0;
    let input = wave.column(&format!("v({})", deck::node(&stated.pin)))?;
    let crossings = waveform::crossings(time, input, share * stated.high, rising);
    let [crossing] = crossings.as_slice() else {
        return run(format!("{}: {} crosses {:.3} V {} times on its {} edge", wave.file, stated.pin, share * stated.high, crossings.len(), if rising { "rising" } else { "falling" }));
    };
    let whole = supply_energy(wave, &stated.supplies, 0.0, end)? - before * crossing - after * (end - crossing);
    let early = (end + crossing) / 2.0;
    let tail = supply_energy(wave, &stated.supplies, early, end)? - after * (end - early);
    Ok((whole, tail))
}

/// Both edges of one run folder of the deck.
pub fn measure(folder: &Path, log: &str, deck: &str, header: &Header, stated: &Stated, window: f64) -> Result<Simulated> {
    let (low, high) = standing(log, deck)?;
    let stop = START + ramp(header, stated.slew)? + window;
    let read = |edge: &str| Waveform::read(&folder.join(format!("energy_{edge}")));
    let (rise, rise_tail) = edge_energy(&read("rise")?, stated, header, true, low, high, stop)?;
    let (fall, fall_tail) = edge_energy(&read("fall")?, stated, header, false, high, low, stop)?;
    Ok(Simulated { rise, fall, low, high, rise_tail, fall_tail })
}

/// The tails of both windows must be small beside the energy that the check compares.
pub fn settled(simulated: &Simulated) -> Result<()> {
    let sum = (simulated.rise + simulated.fall).abs();
    for (edge, tail) in [("rise", simulated.rise_tail), ("fall", simulated.fall_tail)] {
        // a NaN tail or sum fails here too
        let small = tail.abs() <= SETTLED * sum;
        if !small {
            return run(format!(
                "the {edge} window has not settled: its last half holds {:.4} fJ, past {SETTLED} of rise plus fall ({:.4} fJ)",
                tail * 1e15,
                sum * 1e15
            ));
        }
    }
    Ok(())
}

/// The second simulation of one pin at the library's point: deck, run and measurement.
pub fn simulate(root: &Path, folder: &Path, header: &Header, stated: &Stated, corner: &Corner) -> Result<Simulated> {
    let template = Template::read(&root.join("decks/pin_energy.sp"))?;
    let (file, text) = kit::read_netlist()?;
    let netlist = kit::subcircuit(&text, &file, &stated.cell)?;
    let deck = deck(&template, header, stated, corner, &netlist, WINDOW)?;
    let finished = ngspice::run_deck(folder, &deck)?;
    let simulated = measure(folder, &finished.log, &deck.name, header, stated, WINDOW)?;
    settled(&simulated)?;
    Ok(simulated)
}

/// One compared figure, in joules.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    pub name: &'static str,
    pub simulated: f64,
    pub stated: f64,
}

impl Row {
    // the library's distance from the second simulation, as a share of the latter
    pub fn difference(&self) -> f64 {
        if self.stated == self.simulated {
            0.0
        } else {
            (self.stated - self.simulated).abs() / self.simulated.abs()
        }
    }

    pub fn within(&self) -> bool {
        self.difference() <= BOUND
    }
}

pub fn rows(simulated: (f64, f64), stated: (f64, f64)) -> [Row; 3] {
    [
        Row { name: "rise_power", simulated: simulated.0, stated: stated.0 },
        Row { name: "fall_power", simulated: simulated.1, stated: stated.1 },
        Row { name: "sum", simulated: simulated.0 + simulated.1, stated: stated.0 + stated.1 },
    ]
}

pub fn table_text(rows: &[Row]) -> String {
    let mut text = format!("{:<12} {:>18} {:>14} {:>12}\n", "", "simulation (fJ)", "library (fJ)", "difference");
    for row in rows {
        let verdict = if row.within() { "" } else { "  past the bound" };
        let _ = writeln!(text, "{:<12} {:>18.5} {:>14.5} {:>10.1} %{verdict}", row.name, row.simulated * 1e15, row.stated * 1e15, 100.0 * row.difference());
    }
    text
}

/// The pin-energy check as the command runs it; Ok(false) where a figure lies past the bound.
pub fn check(root: &Path, library: &Path, cell: &str, corner_name: &str, pin: &str) -> Result<(bool, String)> {
    let corner = corner::parse(corner_name)?;
    let (header, stated) = read_library(library, cell, pin, &corner)?;
    let folder = std::env::temp_dir().join(format!("tilk-pin-energy-{}", std::process::id()));
    std::fs::create_dir_all(&folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    let simulated = simulate(root, &folder, &header, &stated, &corner).map_err(|error| match error {
        Error::Run(text) => Error::Run(format!("{text} (run folder {})", folder.display())),
        other => other,
    })?;
    let _ = std::fs::remove_dir_all(&folder);
    let rows = rows((simulated.rise, simulated.fall), (stated.rise, stated.fall));
    let mut text = format!(
        "{cell} {pin} when {} at {}, input transition {:.4} ps (index {} of the table), load {} fF, window {} ms an edge\n",
        stated.when,
        corner.name,
        stated.slew * 1e12,
        stated.index,
        LOAD * 1e15,
        WINDOW * 1e3
    );
    let _ = writeln!(text, "standing power {:.4} pW with {pin} low, {:.4} pW with it high", simulated.low * 1e12, simulated.high * 1e12);
    let _ = writeln!(text, "last half of each window {:.5} fJ after the rise, {:.5} fJ after the fall", simulated.rise_tail * 1e15, simulated.fall_tail * 1e15);
    text.push_str(&table_text(&rows));
    Ok((rows.iter().all(Row::within), text))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn small() -> (Header, Stated) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pin_energy/small.lib");
        read_library(&path, "small_iso", "A", &corner::parse("tt_025C_1v80").unwrap()).unwrap()
    }

    #[test]
    fn bound_just_inside_and_past_in_both_orders() {
        // 1 fJ simulated, the library at 0.9 and 1.1 of it, then just past either side
        for (stated, within) in [(1.0999e-15, true), (0.9001e-15, true), (1.1001e-15, false), (0.8999e-15, false)] {
            let row = Row { name: "sum", simulated: 1e-15, stated };
            assert_eq!(row.within(), within, "{stated:e}");
        }
        // the simulation larger than the library and smaller, with a negative rise
        for (simulated, stated, within) in [(-1.5e-15, -1.36e-15, true), (-1.5e-15, -1.34e-15, false), (-1.36e-15, -1.495e-15, true), (-1.36e-15, -1.5e-15, false)] {
            assert_eq!(Row { name: "rise_power", simulated, stated }.within(), within, "{simulated:e} {stated:e}");
        }
    }

    #[test]
    fn a_factor_of_two_fails_either_way() {
        let simulated = (-1.39e-15, 1.63e-15);
        assert!(rows(simulated, simulated).iter().all(Row::within));
        for factor in [2.0, 0.5] {
            for stated in [(simulated.0 * factor, simulated.1), (simulated.0, simulated.1 * factor), (simulated.0 * factor, simulated.1 * factor)] {
                let found = rows(simulated, stated);
                assert!(!found.iter().all(Row::within), "{factor} {stated:?}");
            }
        }
        // rise and fall each within the bound, their sum doubled
        let found = rows(simulated, (-1.39e-15, 1.87e-15));
        assert!(found[0].within() && !found[1].within() || !found[2].within());
        assert!(!found[2].within(), "{:?}", found[2]);
    }

    #[test]
    fn zero_simulated_takes_no_library_figure() {
        assert!(Row { name: "sum", simulated: 0.0, stated: 0.0 }.within());
        assert!(!Row { name: "sum", simulated: 0.0, stated: 1e-18 }.within());
    }

    #[test]
    fn small_library_at_ten_picoseconds() {
        let (header, stated) = small();
        assert_eq!((stated.index, stated.when.as_str(), stated.output.as_str()), (0, "SLEEP", "X"));
        assert!((stated.slew - 10e-12).abs() < 1e-18 && (stated.rise + 1.4e-15).abs() < 1e-24 && (stated.fall - 1.6e-15).abs() < 1e-24, "{stated:?}");
        assert_eq!(stated.held, SideState::from([("SLEEP".to_string(), true)]));
        assert_eq!(stated.supplies.iter().filter(|supply| !supply.ground).map(|supply| supply.name.as_str()).collect::<Vec<_>>(), ["VPB", "VPWR"]);
        assert_eq!(header.time_unit, 1e-9);
    }

    #[test]
    fn nearest_index_of_either_side() {
        assert_eq!(nearest_index(&[0.01, 0.023, 0.053], 0.01), Some(0));
        assert_eq!(nearest_index(&[0.005, 0.02], 0.01), Some(0));
        assert_eq!(nearest_index(&[0.02, 0.005], 0.01), Some(1));
        assert_eq!(nearest_index(&[], 0.01), None);
    }

    #[test]
    fn when_names_one_state() {
        let others = vec!["B".to_string(), "SLEEP".to_string()];
        assert_eq!(held_state("!B&SLEEP", &others, "f").unwrap(), SideState::from([("B".to_string(), false), ("SLEEP".to_string(), true)]));
        for when in ["SLEEP", "B|SLEEP", "C", "B&", "A&B&SLEEP"] {
            assert!(held_state(when, &others, "f").is_err(), "{when}");
        }
    }

    #[test]
    fn standing_lines_and_their_faults() {
        let log = "noise\npin_energy standing low 6.8e-12\npin_energy standing high 6.9e-12\npin_energy done\n";
        assert_eq!(standing(log, "d").unwrap(), (6.8e-12, 6.9e-12));
        for log in [
            "pin_energy standing low 6.8e-12\npin_energy standing high 6.9e-12\n",
            "pin_energy standing low 6.8e-12\npin_energy done\n",
            "pin_energy standing low 6.8e-12\npin_energy standing high x\npin_energy done\n",
            "pin_energy standing low 6.8e-12\npin_energy standing high $&power\npin_energy done\n",
            "pin_energy standing low 6.8e-12\npin_energy standing high -1e-12\npin_energy done\n",
            "pin_energy standing low 6.8e-12\npin_energy standing low 6.8e-12\npin_energy standing high 6.9e-12\npin_energy done\n",
            "pin_energy standing low 6.8e-12\npin_energy standing high inf\npin_energy done\n",
            "pin_energy standing middle 6.8e-12\npin_energy standing high 6.9e-12\npin_energy done\n",
        ] {
            assert!(standing(log, "d").is_err(), "{log:?}");
        }
    }

    // 4 uA from VPWR and 1 uA from VPB from 1 to 2 ns of a 4 ns run, the input rising through 0.9 V at 0.5 ns
    fn pulse(rising: bool, output: f64, end: f64) -> Waveform {
        let mut text = String::from(" time v(a) v(x) i(vvpb) i(vvpwr)\n");
        let steps = (end / 10e-12).round() as usize;
        for step in 0..=steps {
            let time = step as f64 * 10e-12;
            let share = ((time - 0.4e-9) / 0.2e-9).clamp(0.0, 1.0);
            let input = 1.8 * if rising { share } else { 1.0 - share };
            let (vpb, vpwr) = if (100..=200).contains(&step) { (-1e-6, -4e-6) } else { (0.0, 0.0) };
            let moved = if step > 300 { output } else { 0.0 };
            text += &format!("{time:e} {input:e} {moved:e} {vpb:e} {vpwr:e}\n");
        }
        Waveform::parse(&text, "pulse.txt").unwrap()
    }

    #[test]
    fn supply_integral_by_hand() {
        // (1 uA + 4 uA) at 1.8 V for 1 ns and half of each 10 ps step, 9.09 fJ
        let (_, stated) = small();
        let energy = supply_energy(&pulse(true, 0.0, 4e-9), &stated.supplies, 0.0, 4e-9).unwrap();
        assert!((energy - 1.8 * 5e-6 * 1.01e-9).abs() < 1e-24, "{energy:e}");
        // from 1.5 ns on, half the pulse and half a step
        let energy = supply_energy(&pulse(true, 0.0, 4e-9), &stated.supplies, 1.5e-9, 4e-9).unwrap();
        assert!((energy - 1.8 * 5e-6 * 0.505e-9).abs() < 1e-24, "{energy:e}");
        // a supply without its column
        let mut missing = stated.clone();
        missing.supplies.push(Supply { name: "KAPWR".into(), volts: 1.8, ground: false });
        assert!(supply_energy(&pulse(true, 0.0, 4e-9), &missing.supplies, 0.0, 4e-9).is_err());
    }

    #[test]
    fn edge_energy_takes_standing_power_off_at_the_crossing() {
        let (header, stated) = small();
        // 1 nW before the crossing at 0.5 ns and 3 nW for the 3.5 ns after it; the last half (2.25 to 4 ns) has no
        // pulse, so it holds only its standing power
        for rising in [true, false] {
            let (whole, tail) = edge_energy(&pulse(rising, 0.0, 4e-9), &stated, &header, rising, 1e-9, 3e-9, 4e-9).unwrap();
            let expected = 1.8 * 5e-6 * 1.01e-9 - 1e-9 * 0.5e-9 - 3e-9 * 3.5e-9;
            assert!((whole - expected).abs() < 1e-24, "{whole:e} {expected:e}");
            assert!((tail + 3e-9 * 1.75e-9).abs() < 1e-24, "{tail:e}");
        }
    }

    #[test]
    fn broken_runs_fail() {
        let (header, stated) = small();
        // ended early, the edge of the other sense, and the output moving 0.19 V against a limit of 0.18 V
        assert!(edge_energy(&pulse(true, 0.0, 3.5e-9), &stated, &header, true, 0.0, 0.0, 4e-9).unwrap_err().to_string().contains("short of"));
        assert!(edge_energy(&pulse(false, 0.0, 4e-9), &stated, &header, true, 0.0, 0.0, 4e-9).unwrap_err().to_string().contains("0 times"));
        assert!(edge_energy(&pulse(true, 0.17, 4e-9), &stated, &header, true, 0.0, 0.0, 4e-9).is_ok());
        assert!(edge_energy(&pulse(true, 0.19, 4e-9), &stated, &header, true, 0.0, 0.0, 4e-9).unwrap_err().to_string().contains("moves 0.19"));
        let mut other = stated.clone();
        other.output = "Y".into();
        assert!(edge_energy(&pulse(true, 0.0, 4e-9), &other, &header, true, 0.0, 0.0, 4e-9).is_err());
    }

    #[test]
    fn missing_or_garbled_waveform_fails() {
        let folder = std::env::temp_dir().join(format!("tilk-pin-energy-unit-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let (header, stated) = small();
        let log = "pin_energy standing low 1e-12\npin_energy standing high 1e-12\npin_energy done\n";
        // no waveform, then a row short of a field
        assert!(measure(&folder, log, "d", &header, &stated, WINDOW).unwrap_err().to_string().contains("energy_rise"));
        std::fs::write(folder.join("energy_rise"), " time v(a) v(x) i(vvpb) i(vvpwr)\n0 0 0 0 0\n1e-9 1.8 0 0\n").unwrap();
        assert!(measure(&folder, log, "d", &header, &stated, WINDOW).unwrap_err().to_string().contains("4 fields"));
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn tails_just_inside_and_past_the_settled_share() {
        // rise plus fall 0.2 fJ allows 2e-18 J in the last half of either window
        let simulated = |rise_tail: f64, fall_tail: f64| Simulated { rise: -1.4e-15, fall: 1.6e-15, low: 0.0, high: 0.0, rise_tail, fall_tail };
        assert!(settled(&simulated(1.99e-18, -1.99e-18)).is_ok());
        assert!(settled(&simulated(2.01e-18, 0.0)).is_err());
        assert!(settled(&simulated(0.0, -2.01e-18)).unwrap_err().to_string().contains("fall"));
        assert!(settled(&simulated(f64::NAN, 0.0)).is_err());
    }

    #[test]
    fn template_fills() {
        let (header, stated) = small();
        let template = Template::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/pin_energy.sp")).unwrap();
        let netlist = kit::subcircuit(".subckt small_iso A SLEEP VGND VNB VPB VPWR X\n.ends\n", "n.spice", "small_iso").unwrap();
        let corner = corner::parse("tt_025C_1v80").unwrap();
        let Ok(models) = kit::models() else { return };
        let found = deck(&template, &header, &stated, &corner, &netlist, WINDOW).unwrap();
        assert!(found.text.starts_with("* small_iso A pin energy when SLEEP tt_025C_1v80\n"), "{}", found.text);
        assert!(found.text.contains(&format!(".lib \"{}\" tt", models.display())));
        assert!(found.text.contains("vside_sleep sleep 0 1.8\n") && found.text.contains("vvpb vpb 0 1.8\n") && found.text.contains("cout x 0 5e-16\n"));
        assert!(found.text.contains("let power = -(1.8 * i(vvpb) + 1.8 * i(vvpwr))"));
        // 10 ps from 20 to 80 percent is a ramp of 16.7 ps, starting 100 ps in
        assert!(found.text.contains("vpin a 0 pwl(0 0 1e-10 0 1.0833333"), "{}", found.text);
        let wrong = kit::subcircuit(".subckt small_iso A SLEEP VGND VNB VPB VPWR X KAPWR\n.ends\n", "n.spice", "small_iso").unwrap();
        assert!(deck(&template, &header, &stated, &corner, &wrong, WINDOW).is_err());
    }
}
