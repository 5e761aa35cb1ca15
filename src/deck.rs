use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::Cell;
use crate::corner::Corner;
use crate::error::{setup, Error, Result};
use crate::function::Sense;
use crate::header::Header;
use crate::ngspice::Deck;
use crate::plan::{Setting, Work};
use crate::table;

// ramp start, and the least tail of a point
pub const START: f64 = 20e-12;
// tail doublings before a point counts as unsettled
pub const TRIES: u32 = 10;
// time given to each edge of a capacitance deck
pub const CAPACITANCE_WINDOW: f64 = 2e-9;
// first time after the ramp of an input power edge, doubled until the supplies settle
pub const INPUT_POWER_WINDOW: f64 = 2e-9;
// mean supply current over the last tenth of a run, as a share of its peak, at which a run has drawn its energy; the
// decks stop at half of it, so that their mean and the measured one never disagree at the limit
pub const SETTLED_SHARE: f64 = 1e-2;
// driver waveform rows may differ in shape by this much, relative to 1 + the normalised time
pub const SHAPE_TOLERANCE: f64 = 1e-3;

// SPICE expressions in a template are quoted ('slew*0.6'), so every brace is a placeholder
#[derive(Debug, Clone)]
pub struct Template {
    pub file: String,
    pub text: String,
}

impl Template {
    pub fn read(path: &Path) -> Result<Template> {
        let text = std::fs::read_to_string(path).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
        Ok(Template { file: path.display().to_string(), text })
    }

    pub fn placeholders(&self) -> Result<Vec<(usize, String)>> {
        let mut found = Vec::new();
        for (number, line) in self.text.lines().enumerate() {
            let mut rest = line;
            while let Some(open) = rest.find('{') {
                let Some(close) = rest[open..].find('}') else {
                    return setup(format!("{}:{}: a brace is not closed", self.file, number + 1));
                };
                let name = &rest[open + 1..open + close];
                if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                    return setup(format!("{}:{}: {{{name}}} is no placeholder name", self.file, number + 1));
                }
                found.push((number + 1, name.to_string()));
                rest = &rest[open + close + 1..];
            }
            if rest.contains('}') {
                return setup(format!("{}:{}: a closing brace has no opening one", self.file, number + 1));
            }
        }
        Ok(found)
    }

    pub fn fill(&self, values: &BTreeMap<&str, String>) -> Result<String> {
        let wanted = self.placeholders()?;
        if let Some((line, name)) = wanted.iter().find(|(_, name)| !values.contains_key(name.as_str())) {
            return setup(format!("{}:{line}: no value for the placeholder {{{name}}}", self.file));
        }
        if let Some(unused) = values.keys().find(|key| !wanted.iter().any(|(_, name)| name == *key)) {
            return setup(format!("{}: has no placeholder {{{unused}}}", self.file));
        }
        let mut text = self.text.clone();
        for (name, value) in values {
            text = text.replace(&format!("{{{name}}}"), value);
        }
        Ok(text)
    }
}

#[derive(Debug, Clone)]
pub struct Templates {
    pub sweep: Template,
    pub capacitance: Template,
    pub leakage: Template,
    pub input_power: Template,
}

impl Templates {
    pub fn read(root: &Path) -> Result<Templates> {
        let read = |name: &str| Template::read(&root.join("decks").join(name));
        Ok(Templates { sweep: read("arc.sp")?, capacitance: read("capacitance.sp")?, leakage: read("leakage.sp")?, input_power: read("input_power.sp")? })
    }
}

pub fn node(name: &str) -> String {
    name.to_lowercase()
}

fn number(value: f64) -> String {
    format!("{value:e}")
}

// driver waveform as (time per unit transition, share of the swing)
pub fn driver_shape(header: &Header, rising: bool) -> Result<Vec<(f64, f64)>> {
    let waveform = &header.driver_waveform;
    let (lower, upper) = if rising {
        (header.slew_lower_threshold_pct_rise / 100.0, header.slew_upper_threshold_pct_rise / 100.0)
    } else {
        (1.0 - header.slew_upper_threshold_pct_fall / 100.0, 1.0 - header.slew_lower_threshold_pct_fall / 100.0)
    };
    let shares = &waveform.index_2;
    if shares.len() < 2 || shares.windows(2).any(|pair| pair[1] <= pair[0]) {
        return setup(format!("normalized_driver_waveform {}: index_2 is not increasing", waveform.name));
    }
    let mut shape: Option<Vec<(f64, f64)>> = None;
    for (row, times) in waveform.values.iter().enumerate() {
        let at = |share: f64| table::interpolate(shares, times, share);
        let span = at(upper) - at(lower);
        if span <= 0.0 || times.len() != shares.len() {
            return setup(format!("normalized_driver_waveform {}: row {} is garbled", waveform.name, row + 1));
        }
        let points: Vec<(f64, f64)> = times
            .iter()
            .zip(shares)
            .map(|(time, share)| ((time - times[0]) / span * header.slew_derate_from_library, (share - shares[0]) / (shares[shares.len() - 1] - shares[0])))
            .collect();
        match &shape {
            None => shape = Some(points),
            Some(first) => {
                if first.iter().zip(&points).any(|(a, b)| (a.0 - b.0).abs() > SHAPE_TOLERANCE * (1.0 + a.0.abs())) {
                    return setup(format!(
                        "normalized_driver_waveform {} changes shape with the input transition; Tilk drives one shape scaled by it",
                        waveform.name
                    ));
                }
            }
        }
    }
    shape.ok_or_else(|| Error::Setup(format!("normalized_driver_waveform {} has no values", waveform.name)))
}

fn supplies(cell: &Cell, corner: &Corner) -> String {
    let mut lines = Vec::new();
    for pg in &cell.pg_pin {
        let volts = if pg.is_ground() { 0.0 } else { corner.vdd };
        lines.push(format!("v{} {} 0 {volts}", node(&pg.name), node(&pg.name)));
    }
    lines.join("\n")
}

// current probes of the sources that feed the cell, the grounds aside since they take no power
pub fn supply_probes(cell: &Cell) -> Vec<String> {
    cell.pg_pin.iter().filter(|pg| !pg.is_ground()).map(|pg| format!("i(v{})", node(&pg.name))).collect()
}

fn sides(state: &BTreeMap<String, bool>, corner: &Corner) -> String {
    state
        .iter()
        .map(|(pin, level)| format!("vside_{} {} 0 {}", node(pin), node(pin), if *level { corner.vdd } else { 0.0 }))
        .collect::<Vec<_>>()
        .join("\n")
}

fn ports(setting: &Setting, cell: usize) -> Result<String> {
    let subcircuit = &setting.subcircuits[cell];
    let known: Vec<&str> = setting.cells[cell]
        .pg_pin
        .iter()
        .map(|pg| pg.name.as_str())
        .chain(setting.cells[cell].pin.iter().map(|pin| pin.name.as_str()))
        .collect();
    for port in &subcircuit.ports {
        if !known.contains(&port.as_str()) {
            return setup(format!("{}: the kit's port {port} is no pin or pg_pin of cells/lpflow.toml", subcircuit.name));
        }
    }
    for name in &known {
        if !subcircuit.ports.iter().any(|port| port == name) {
            return setup(format!("{}: {name} of cells/lpflow.toml is no port of the kit's netlist", subcircuit.name));
        }
    }
    Ok(subcircuit.ports.iter().map(|port| node(port)).collect::<Vec<_>>().join(" "))
}

pub fn deck(setting: &Setting, item: &Work, templates: &Templates) -> Result<Deck> {
    let header = &setting.kit.header;
    let corner = &setting.corner;
    let (cell_index, name) = match item {
        Work::Sweep(sweep) => (sweep.cell, {
            let arc = &setting.arcs[sweep.cell][sweep.arc];
            let edge = if sweep.output_rising { "rise" } else { "fall" };
            let part = if sweep.part > 0 { format!("_part{}", sweep.part) } else { String::new() };
            format!("{}_{}_{}_{edge}_{}{part}", setting.cells[sweep.cell].name, arc.related_pin, arc.pin, sweep.state)
        }),
        Work::Capacitance(capacitance) => (capacitance.cell, format!("{}_{}_capacitance", setting.cells[capacitance.cell].name, capacitance.pin)),
        Work::Leakage(leakage) => (leakage.cell, format!("{}_leakage", setting.cells[leakage.cell].name)),
        Work::InputPower(power) => {
            let when = crate::function::when(&power.held).replace('!', "n").replace('&', "_");
            (power.cell, format!("{}_{}_power_{when}", setting.cells[power.cell].name, power.pin))
        }
    };
    let cell = &setting.cells[cell_index];
    let netlist_file = format!("{}.spice", cell.name);
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", cell.name.clone());
    values.insert("corner", corner.name.clone());
    values.insert("models", setting.models.display().to_string());
    values.insert("process", corner.process.clone());
    values.insert("netlist", netlist_file.clone());
    values.insert("temp", format!("{}", corner.temp));
    values.insert("supplies", supplies(cell, corner));
    values.insert("ports", ports(setting, cell_index)?);

    let text = match item {
        Work::Sweep(sweep) => {
            let arc = &setting.arcs[sweep.cell][sweep.arc];
            let input_rising = sweep.output_rising == (arc.sense == Sense::Positive);
            let shape = driver_shape(header, input_rising)?;
            let (from, to) = if input_rising { (0.0, corner.vdd) } else { (corner.vdd, 0.0) };
            let mut pwl = vec![format!("0 {from} {} {from}", number(START))];
            for (time, share) in shape.iter().skip(1) {
                pwl.push(format!("'{}+slew*{time:.9}' {}", number(START), from + share * (to - from)));
            }
            let ramp = shape.last().unwrap().0;
            let rail = if sweep.output_rising { corner.vdd } else { 0.0 };
            let slews: Vec<String> = sweep.slews.iter().flat_map(|slew| sweep.loads.iter().map(move |_| number(slew * header.time_unit))).collect();
            let loads: Vec<String> = sweep.slews.iter().flat_map(|_| sweep.loads.iter().map(|load| number(load * header.capacitance_unit))).collect();
            let output = node(&arc.pin);
            values.insert("related_pin", arc.related_pin.clone());
            values.insert("pin", arc.pin.clone());
            values.insert("edge", if sweep.output_rising { "cell_rise".into() } else { "cell_fall".into() });
            values.insert("slew0", slews[0].clone());
            values.insert("load0", loads[0].clone());
            values.insert("sides", sides(&arc.states[sweep.state], corner));
            values.insert("input", node(&arc.related_pin));
            values.insert("pwl", pwl.join(" "));
            values.insert("ramp", format!("{ramp:.9}"));
            values.insert("output", output.clone());
            values.insert("slews", slews.join(" "));
            values.insert("loads", loads.join(" "));
            values.insert("width", sweep.loads.len().to_string());
            values.insert("tail", number(START));
            values.insert("tailguesses", sweep.guesses.iter().map(|guess| number(guess.0)).collect::<Vec<_>>().join(" "));
            values.insert("transitionguesses", sweep.guesses.iter().map(|guess| number(guess.1)).collect::<Vec<_>>().join(" "));
            let (lower, upper) = (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise);
            let (lower, upper) = if sweep.output_rising { (lower, upper) } else { (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) };
            values.insert("lower", format!("{}", lower / 100.0 * corner.vdd));
            values.insert("upper", format!("{}", upper / 100.0 * corner.vdd));
            values.insert("tries", TRIES.to_string());
            values.insert("start", number(START));
            values.insert(
                "settled",
                if sweep.output_rising { format!("last > {}", 0.99 * rail) } else { format!("last < {}", 0.01 * corner.vdd) },
            );
            values.insert("near", format!("{}", if sweep.output_rising { 0.98 * corner.vdd } else { 0.02 * corner.vdd }));
            values.insert("probes", format!("v({}) v({output}) i(vload) i(vin) {}", node(&arc.related_pin), supply_probes(cell).join(" ")));
            values.insert("total", supply_probes(cell).join(" + "));
            values.insert("share", format!("{:e}", SETTLED_SHARE / 2.0));
            templates.sweep.fill(&values)?
        }
        Work::Capacitance(capacitance) => {
            let arcs = &setting.arcs[capacitance.cell];
            let arc = arcs.iter().find(|arc| arc.related_pin == capacitance.pin).unwrap();
            let slew = capacitance.slew * header.time_unit;
            let rise = driver_shape(header, true)?;
            let fall = driver_shape(header, false)?;
            let mut edges = vec![format!("0 0 {} 0", number(START))];
            for (time, share) in rise.iter().skip(1) {
                edges.push(format!("{} {}", number(START + slew * time), share * corner.vdd));
            }
            let second = START + CAPACITANCE_WINDOW;
            edges.push(format!("{} {}", number(second), corner.vdd));
            for (time, share) in fall.iter().skip(1) {
                edges.push(format!("{} {}", number(second + slew * time), corner.vdd * (1.0 - share)));
            }
            values.insert("pin", capacitance.pin.clone());
            values.insert("sides", sides(&arc.states[0], corner));
            values.insert("input", node(&capacitance.pin));
            values.insert("edges", edges.join(" "));
            values.insert("output", node(&arc.pin));
            values.insert("load", number(capacitance.load * header.capacitance_unit));
            values.insert("step", number(slew / 50.0));
            values.insert("stop", number(second + CAPACITANCE_WINDOW));
            values.insert("probes", format!("v({}) v({}) i(vin)", node(&capacitance.pin), node(&arc.pin)));
            templates.capacitance.fill(&values)?
        }
        Work::Leakage(leakage) => {
            let inputs = cell.inputs();
            values.insert("inputs", inputs.iter().map(|pin| format!("vside_{} {} 0 0", node(pin), node(pin))).collect::<Vec<_>>().join("\n"));
            let probes = supply_probes(cell);
            let mut lines = Vec::new();
            for (index, state) in leakage.states.iter().enumerate() {
                for (pin, level) in state {
                    lines.push(format!("alter vside_{} dc={}", node(pin), if *level { corner.vdd } else { 0.0 }));
                }
                // a failed op leaves no vectors, so the negative mark stands and the state fails
                lines.push("destroy all".into());
                lines.push("let power = -1".into());
                lines.push("op".into());
                lines.push(format!("let power = -{} * ({})", corner.vdd, probes.join(" + ")));
                lines.push(format!("echo tilk state {index} power $&power"));
            }
            values.insert("states", lines.join("\n"));
            templates.leakage.fill(&values)?
        }
        Work::InputPower(power) => {
            let slews: Vec<f64> = power.slews.iter().map(|slew| slew * header.time_unit).collect();

            // one ramp serves both edges, from the parameter first to last
            let rise = driver_shape(header, true)?;
            let fall = driver_shape(header, false)?;
            let same = rise.len() == fall.len()
                && rise.iter().zip(&fall).all(|(a, b)| (a.0 - b.0).abs() <= SHAPE_TOLERANCE * (1.0 + a.0.abs()) && (a.1 - b.1).abs() <= SHAPE_TOLERANCE);
            if !same {
                return setup(format!("normalized_driver_waveform {} rises and falls in different shapes", header.driver_waveform.name));
            }
            let mut pwl = vec![format!("0 'first' {} 'first'", number(START))];
            for (time, share) in rise.iter().skip(1) {
                pwl.push(format!("'{}+slew*{time:.9}' 'first+(last-first)*{share:.9}'", number(START)));
            }
            let ramp = rise.last().unwrap().0;
            values.insert("vdd", format!("{}", corner.vdd));
            values.insert("pin", power.pin.clone());
            values.insert("when", crate::function::when(&power.held));
            values.insert("slew0", number(slews[0]));
            values.insert("sides", sides(&power.held, corner));
            values.insert("input", node(&power.pin));
            values.insert("pwl", pwl.join(" "));
            values.insert("output", node(&power.output));
            values.insert("load", number(power.load * header.capacitance_unit));
            values.insert("slews", slews.iter().map(|slew| number(*slew)).collect::<Vec<_>>().join(" "));
            values.insert("start", number(START));
            values.insert("ramp", format!("{ramp:.9}"));
            values.insert("window", number(INPUT_POWER_WINDOW));
            values.insert("tries", TRIES.to_string());
            values.insert("total", supply_probes(cell).join(" + "));
            values.insert("share", format!("{:e}", SETTLED_SHARE / 2.0));
            values.insert("probes", format!("v({}) v({}) {}", node(&power.pin), node(&power.output), supply_probes(cell).join(" ")));
            templates.input_power.fill(&values)?
        }
    };
    Ok(Deck { name, text, files: vec![(netlist_file, setting.subcircuits[cell_index].simulated.clone())] })
}


#[cfg(test)]
mod tests {

    use super::*;

    fn template(text: &str) -> Template {
        Template { file: "t.sp".into(), text: text.into() }
    }

    fn values(pairs: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        pairs.iter().map(|(key, value)| (*key, value.to_string())).collect()
    }

    #[test]
    fn fills_every_placeholder() {
        let text = template("* {cell}\n.temp {temp}\ncload y 0 'load'\n").fill(&values(&[("cell", "inv"), ("temp", "25")])).unwrap();
        assert_eq!(text, "* inv\n.temp 25\ncload y 0 'load'\n");
    }

    #[test]
    fn missing_placeholder_value_fails_with_line() {
        let error = template("* {cell}\n.temp {temp}\n").fill(&values(&[("cell", "inv")])).unwrap_err().to_string();
        assert!(error.contains("t.sp:2") && error.contains("{temp}"), "{error}");
    }

    #[test]
    fn value_without_placeholder_fails() {
        assert!(template("* {cell}\n").fill(&values(&[("cell", "inv"), ("vdd", "1.8")])).is_err());
    }

    #[test]
    fn stray_braces_fail() {
        assert!(template("cload y 0 {load\n").placeholders().is_err());
        assert!(template("cload y 0 load}\n").placeholders().is_err());
        assert!(template("cload y 0 {2*load}\n").placeholders().is_err());
    }

    #[test]
    fn project_templates_parse() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        for name in ["arc.sp", "capacitance.sp", "leakage.sp", "input_power.sp"] {
            let found = Template::read(&folder.join(name)).unwrap().placeholders().unwrap();
            assert!(found.iter().any(|(_, name)| name == "cell"));
        }
    }

    fn small_header() -> Header {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit_reader/small.lib");
        crate::header::read_kit(&path, &["small_inv"]).unwrap().header
    }

    #[test]
    fn driver_shape_of_a_straight_ramp() {
        // times 0, 1.25 and 2.5 ns at 0, 0.5 and 1 of the swing, 20 to 80 percent over 1.5 ns
        let shape = driver_shape(&small_header(), true).unwrap();
        let expected = [(0.0, 0.0), (1.25 / 1.5, 0.5), (2.5 / 1.5, 1.0)];
        for (found, wanted) in shape.iter().zip(expected) {
            assert!((found.0 - wanted.0).abs() < 1e-6 && found.1 == wanted.1, "{shape:?}");
        }
    }

    #[test]
    fn driver_rows_just_inside_and_past_the_shape_tolerance() {
        // the second row's middle time moves the middle point alone, since its span from 20 to 80 percent stays 1.5 ns
        let header = small_header();
        let middle = driver_shape(&header, true).unwrap()[1].0;
        for (factor, holds) in [(0.99, true), (1.01, false)] {
            let mut changed = header.clone();
            let moved = middle + factor * SHAPE_TOLERANCE * (1.0 + middle);
            changed.driver_waveform.values[1][1] = 1.5 * moved;
            assert_eq!(driver_shape(&changed, true).is_ok(), holds, "{factor}");
        }
        let mut garbled = header.clone();
        garbled.driver_waveform.values[1] = vec![0.0, 2.5, 1.25];
        assert!(driver_shape(&garbled, true).is_err());
        let mut empty = header;
        empty.driver_waveform.values.clear();
        assert!(driver_shape(&empty, false).is_err());
    }
}
