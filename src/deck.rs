use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::Cell;
use crate::corner::Corner;
use crate::error::{setup, Error, Result};
use crate::function::{Sense, SideState};
use crate::header::Header;
use crate::kit;
use crate::ngspice::Deck;
use crate::plan::{Capacitance, CellDeck, InputPower, Leakage, Setting, Sweep, Work};
use crate::table;

// ramp start, and the least tail of a point
pub const START: f64 = 20e-12;
// tail doublings before a point counts as unsettled
pub const TRIES: u32 = 10;
// time given to each edge of a capacitance deck
pub const CAPACITANCE_WINDOW: f64 = 2e-9;
// first time after the ramp of an input power edge, doubled until the supplies settle; a floating node of
// inputiso0p_1 took about 2 ms to return after its input fell
pub const INPUT_POWER_WINDOW: f64 = 5e-3;
// options of the input power runs, whose millisecond tails carry a share of a femtojoule; an abstol of 1e-15 A stopped
// isobufsrc_16 with a time step too small at the load's zero-volt source
pub const INPUT_POWER_OPTIONS: &str = "method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9 chgtol=1e-18 gmin=1e-15";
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
    pub cell: Template,
    pub sweep: Template,
    pub capacitance: Template,
    pub leakage: Template,
    pub input_power: Template,
}

impl Templates {
    pub fn read(root: &Path) -> Result<Templates> {
        let read = |name: &str| Template::read(&root.join("decks").join(name));
        Ok(Templates {
            cell: read("cell.sp")?,
            sweep: read("arc.sp")?,
            capacitance: read("capacitance.sp")?,
            leakage: read("leakage.sp")?,
            input_power: read("input_power.sp")?,
        })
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

pub fn supplies(cell: &Cell, corner: &Corner) -> String {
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

pub fn ports(setting: &Setting, cell: usize) -> Result<String> {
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

// a piece's files and log lines carry this mark
pub fn piece_mark(piece: usize) -> String {
    format!("s{piece}")
}

// every input ramps from its _from level to _to, and from _to to _back one second later
fn input_sources(inputs: &[String], shape: &[(f64, f64)]) -> String {
    let mut lines = Vec::new();
    for pin in inputs {
        let name = node(pin);
        let mut pwl = vec![format!("0 '{name}_from' {} '{name}_from'", number(START))];
        for (time, share) in shape.iter().skip(1) {
            pwl.push(format!("'{}+slew*{time:.9}' '{name}_from+({name}_to-{name}_from)*{share:.9}'", number(START)));
        }
        pwl.push(format!("'{}+second' '{name}_to'", number(START)));
        for (time, share) in shape.iter().skip(1) {
            pwl.push(format!("'{}+second+slew*{time:.9}' '{name}_to+({name}_back-{name}_to)*{share:.9}'", number(START)));
        }
        lines.push(format!("vin_{name} {name} 0 pwl({})", pwl.join(" ")));
    }
    lines.join("\n")
}

// alterparam lines that set every input's three levels and the time of the second edge
fn level_lines(inputs: &[String], levels: &BTreeMap<String, (f64, f64, f64)>, second: f64) -> Result<String> {
    let mut lines = Vec::new();
    for pin in inputs {
        let Some((from, to, back)) = levels.get(pin) else {
            return setup(format!("no level of input {pin} in a deck section"));
        };
        let name = node(pin);
        lines.push(format!("alterparam {name}_from = {from}\nalterparam {name}_to = {to}\nalterparam {name}_back = {back}"));
    }
    if let Some(stray) = levels.keys().find(|pin| !inputs.contains(pin)) {
        return setup(format!("{stray} is no input of the deck's cell"));
    }
    lines.push(format!("alterparam second = {}", number(second)));
    Ok(lines.join("\n"))
}

fn held(state: &SideState, vdd: f64) -> BTreeMap<String, (f64, f64, f64)> {
    state.iter().map(|(pin, high)| (pin.clone(), if *high { (vdd, vdd, vdd) } else { (0.0, 0.0, 0.0) })).collect()
}

// the inputs that moved over a run: how many, the index of the last in the deck's order, and its direction
fn moved_lines(inputs: &[String], vdd: f64) -> String {
    let mut lines = vec!["    let moved = 0".to_string(), "    let input = -1".to_string(), "    let sense = 0".to_string()];
    for (index, pin) in inputs.iter().enumerate() {
        let probe = format!("v({})", node(pin));
        lines.push(format!("    let swing = {probe}[length({probe}) - 1] - {probe}[0]"));
        lines.push(format!("    if abs(swing) > {}", vdd / 2.0));
        lines.push("      let moved = moved + 1".into());
        lines.push(format!("      let input = {index}"));
        lines.push("      let sense = swing / abs(swing)".into());
        lines.push("    end".into());
    }
    lines.join("\n")
}

fn sweep_section(setting: &Setting, sweep: &Sweep, mark: &str, templates: &Templates, shape: &[(f64, f64)]) -> Result<String> {
    let header = &setting.kit.header;
    let corner = &setting.corner;
    let cell = &setting.cells[sweep.cell];
    let inputs = cell.inputs();
    let arc = &setting.arcs[sweep.cell][sweep.arc];
    let input_rising = sweep.output_rising == (arc.sense == Sense::Positive);
    let (from, to) = if input_rising { (0.0, corner.vdd) } else { (corner.vdd, 0.0) };
    let mut levels = held(&arc.states[sweep.state], corner.vdd);
    levels.insert(arc.related_pin.clone(), (from, to, to));

    let ramp = shape.last().unwrap().0;
    let rail = if sweep.output_rising { corner.vdd } else { 0.0 };
    let slews: Vec<String> = sweep.slews.iter().flat_map(|slew| sweep.loads.iter().map(move |_| number(slew * header.time_unit))).collect();
    let loads: Vec<String> = sweep.slews.iter().flat_map(|_| sweep.loads.iter().map(|load| number(load * header.capacitance_unit))).collect();
    let output = node(&arc.pin);
    let (lower, upper) = if sweep.output_rising {
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
    } else {
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    };
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("related_pin", arc.related_pin.clone());
    values.insert("pin", arc.pin.clone());
    values.insert("edge", if sweep.output_rising { "cell_rise".into() } else { "cell_fall".into() });
    values.insert("state", sweep.state.to_string());
    values.insert("points", slews.len().to_string());
    values.insert("levels", level_lines(&inputs, &levels, 1.0)?);
    values.insert("slews", slews.join(" "));
    values.insert("loads", loads.join(" "));
    values.insert("tailguesses", sweep.guesses.iter().map(|guess| number(guess.0)).collect::<Vec<_>>().join(" "));
    values.insert("transitionguesses", sweep.guesses.iter().map(|guess| number(guess.1)).collect::<Vec<_>>().join(" "));
    values.insert("width", sweep.loads.len().to_string());
    values.insert("tail", number(START));
    values.insert("ramp", format!("{ramp:.9}"));
    values.insert("start", number(START));
    values.insert("tries", TRIES.to_string());
    values.insert("moved", moved_lines(&inputs, corner.vdd));
    values.insert("output", output.clone());
    values.insert("total", supply_probes(cell).join(" + "));
    values.insert(
        "settled",
        if sweep.output_rising { format!("last > {}", 0.99 * rail) } else { format!("last < {}", 0.01 * corner.vdd) },
    );
    values.insert("share", format!("{:e}", SETTLED_SHARE / 2.0));
    values.insert("near", format!("{}", if sweep.output_rising { 0.98 * corner.vdd } else { 0.02 * corner.vdd }));
    values.insert("lower", format!("{}", lower / 100.0 * corner.vdd));
    values.insert("upper", format!("{}", upper / 100.0 * corner.vdd));
    values.insert("piece", mark.to_string());
    values.insert("probes", format!("v({}) v({output}) i(vload) {}", node(&arc.related_pin), supply_probes(cell).join(" ")));
    templates.sweep.fill(&values)
}

fn capacitance_section(setting: &Setting, capacitance: &Capacitance, mark: &str, templates: &Templates) -> Result<String> {
    let header = &setting.kit.header;
    let corner = &setting.corner;
    let inputs = setting.cells[capacitance.cell].inputs();
    let arc = setting.arcs[capacitance.cell].iter().find(|arc| arc.related_pin == capacitance.pin).unwrap();
    let slew = capacitance.slew * header.time_unit;
    let mut levels = held(&arc.states[0], corner.vdd);
    levels.insert(capacitance.pin.clone(), (0.0, corner.vdd, 0.0));
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("pin", capacitance.pin.clone());
    values.insert("levels", level_lines(&inputs, &levels, CAPACITANCE_WINDOW)?);
    values.insert("slew", number(slew));
    values.insert("load", number(capacitance.load * header.capacitance_unit));
    values.insert("step", number(slew / 50.0));
    values.insert("stop", number(START + 2.0 * CAPACITANCE_WINDOW));
    values.insert("piece", mark.to_string());
    let pin = node(&capacitance.pin);
    values.insert("probes", format!("v({pin}) v({}) i(vin_{pin})", node(&arc.pin)));
    templates.capacitance.fill(&values)
}

fn leakage_section(setting: &Setting, leakage: &Leakage, mark: &str, templates: &Templates) -> Result<String> {
    let corner = &setting.corner;
    let cell = &setting.cells[leakage.cell];
    let inputs = cell.inputs();
    let probes = supply_probes(cell);
    let mut lines = Vec::new();
    for (index, state) in leakage.states.iter().enumerate() {
        lines.push(level_lines(&inputs, &held(state, corner.vdd), 1.0)?);
        lines.push("reset".into());
        lines.push("option gmin=1e-15".into());

        // a failed op leaves no vectors, so the negative mark stands and the state fails
        lines.push("let power = -1".into());
        lines.push("op".into());
        lines.push(format!("let power = -{} * ({})", corner.vdd, probes.join(" + ")));
        lines.push(format!("echo tilk {mark} state {index} power $&power"));
        lines.push("destroy all".into());
    }
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("count", leakage.states.len().to_string());
    values.insert("states", lines.join("\n"));
    templates.leakage.fill(&values)
}

fn input_power_section(setting: &Setting, power: &InputPower, mark: &str, templates: &Templates, shape: &[(f64, f64)]) -> Result<String> {
    let header = &setting.kit.header;
    let corner = &setting.corner;
    let cell = &setting.cells[power.cell];
    let mut levels = held(&power.held, corner.vdd);
    levels.insert(power.pin.clone(), (0.0, corner.vdd, corner.vdd));
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("pin", power.pin.clone());
    values.insert("when", crate::function::when(&power.held));
    values.insert("levels", level_lines(&cell.inputs(), &levels, 1.0)?);
    values.insert("load", number(power.load * header.capacitance_unit));
    values.insert("slews", power.slews.iter().map(|slew| number(slew * header.time_unit)).collect::<Vec<_>>().join(" "));
    values.insert("vdd", format!("{}", corner.vdd));
    values.insert("input", node(&power.pin));
    values.insert("tries", TRIES.to_string());
    values.insert("window", number(INPUT_POWER_WINDOW));
    values.insert("options", INPUT_POWER_OPTIONS.to_string());
    values.insert("start", number(START));
    values.insert("ramp", format!("{:.9}", shape.last().unwrap().0));
    values.insert("total", supply_probes(cell).join(" + "));
    values.insert("share", format!("{:e}", SETTLED_SHARE / 2.0));
    values.insert("piece", mark.to_string());
    values.insert("probes", format!("v({}) v({}) {}", node(&power.pin), node(&power.output), supply_probes(cell).join(" ")));
    templates.input_power.fill(&values)
}

// one driver shape serves both edges, since a level parameter sets each input's direction
pub fn edge_shape(header: &Header) -> Result<Vec<(f64, f64)>> {
    let rise = driver_shape(header, true)?;
    let fall = driver_shape(header, false)?;
    let same = rise.len() == fall.len()
        && rise.iter().zip(&fall).all(|(a, b)| (a.0 - b.0).abs() <= SHAPE_TOLERANCE * (1.0 + a.0.abs()) && (a.1 - b.1).abs() <= SHAPE_TOLERANCE);
    if !same {
        return setup(format!("normalized_driver_waveform {} rises and falls in different shapes", header.driver_waveform.name));
    }
    Ok(rise)
}

pub fn cell_deck(setting: &Setting, deck: &CellDeck, templates: &Templates) -> Result<Deck> {
    let header = &setting.kit.header;
    let corner = &setting.corner;
    let cell = &setting.cells[deck.cell];
    let inputs = cell.inputs();
    let outputs = cell.outputs();
    let [output] = outputs.as_slice() else {
        return setup(format!("{}: a cell deck loads one output, and the cell has {}", cell.name, outputs.len()));
    };
    if deck.pieces.iter().any(|piece| piece.cell() != deck.cell) {
        return setup(format!("{}: a deck holds the work of one cell", cell.name));
    }
    let shape = edge_shape(header)?;

    let mut sections = Vec::new();
    for (index, piece) in deck.pieces.iter().enumerate() {
        let mark = piece_mark(index);
        sections.push(match piece {
            Work::Sweep(sweep) => sweep_section(setting, sweep, &mark, templates, &shape)?,
            Work::Capacitance(capacitance) => capacitance_section(setting, capacitance, &mark, templates)?,
            Work::Leakage(leakage) => leakage_section(setting, leakage, &mark, templates)?,
            Work::InputPower(power) => input_power_section(setting, power, &mark, templates, &shape)?,
        });
    }

    // first values only, since every section sets its own before a run
    let (time, capacitance) = (header.time_unit, header.capacitance_unit);
    let (slew0, load0) = match deck.pieces.first() {
        Some(Work::Sweep(sweep)) => (sweep.slews[0] * time, sweep.loads[0] * capacitance),
        Some(Work::Capacitance(found)) => (found.slew * time, found.load * capacitance),
        Some(Work::InputPower(power)) => (power.slews[0] * time, power.load * capacitance),
        Some(Work::Leakage(_)) | None => (START, 1e-15),
    };
    let netlist_file = format!("{}.spice", cell.name);
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", cell.name.clone());
    values.insert("stage", deck.stage.clone());
    values.insert("corner", corner.name.clone());
    values.insert("models", kit::model_block(&setting.models, &corner.process)?);
    values.insert("netlist", netlist_file.clone());
    values.insert("temp", format!("{}", corner.temp));
    values.insert("slew0", number(slew0));
    values.insert("load0", number(load0));
    values.insert("levels", inputs.iter().map(|pin| format!("{0}_from=0 {0}_to=0 {0}_back=0", node(pin))).collect::<Vec<_>>().join(" "));
    values.insert("supplies", supplies(cell, corner));
    values.insert("inputs", input_sources(&inputs, &shape));
    values.insert("ports", ports(setting, deck.cell)?);
    values.insert("output", node(&output.name));
    values.insert("analyses", sections.join("\n"));
    let text = templates.cell.fill(&values)?;
    Ok(Deck { name: deck.name(setting), text, files: vec![(netlist_file, setting.subcircuits[deck.cell].simulated.clone())] })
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
        let cell = Template::read(&folder.join("cell.sp")).unwrap().placeholders().unwrap();
        assert!(["cell", "analyses", "inputs"].iter().all(|wanted| cell.iter().any(|(_, name)| name == wanted)), "{cell:?}");
        for name in ["arc.sp", "capacitance.sp", "leakage.sp", "input_power.sp"] {
            let found = Template::read(&folder.join(name)).unwrap().placeholders().unwrap();
            assert!(found.iter().any(|(_, name)| name == "levels" || name == "states"), "{name}");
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
