use std::path::Path;

use crate::deck::{self, driver_shape, node, Templates, CAPACITANCE_WINDOW, START, TRIES};
use crate::error::{run, setup, Error, Result};
use crate::function::Sense;
use crate::header::Header;
use crate::kit;
use crate::ngspice::{self, Deck};
use crate::plan::{self, Capacitance, InputPower, Setting, Sweep, Work};
use crate::power::{self, Energy, InputWindows};
use crate::table;

// largest gap between requested and measured input transition or load
pub const GUARD: f64 = 0.01;

// delay and transition in seconds, row by row
pub type Points = Vec<Vec<(f64, f64)>>;

// an energy a point, row by row
pub type Energies = Vec<Vec<Energy>>;

pub enum Measured {
    Sweep(Points, Energies),
    Capacitance { rise: f64, fall: f64 },
    // watts, a state each in the order of the plan
    Leakage(Vec<f64>),
    // the rising and falling edge at each input transition
    InputPower(Vec<(Energy, Energy)>),
}


// one wrdata file, written with wr_singlescale and wr_vecnames
#[derive(Debug, Clone)]
pub struct Waveform {
    pub file: String,
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Waveform {
    pub fn parse(text: &str, file: &str) -> Result<Waveform> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
        let Some((_, header)) = lines.next() else { return run(format!("{file}: the waveform file is empty")) };
        let names: Vec<String> = header.split_whitespace().map(str::to_lowercase).collect();
        if names.first().map(String::as_str) != Some("time") {
            return run(format!("{file}:1: the first column is not time"));
        }
        let mut columns = vec![Vec::new(); names.len()];
        for (number, line) in lines {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return run(format!("{file}:{}: {} fields where the header has {}", number + 1, fields.len(), names.len()));
            }
            for (column, field) in columns.iter_mut().zip(&fields) {
                match field.parse::<f64>() {
                    Ok(value) if value.is_finite() => column.push(value),
                    _ => return run(format!("{file}:{}: {field} is no number", number + 1)),
                }
            }
        }
        if columns[0].len() < 2 {
            return run(format!("{file}: the waveform has fewer than two points"));
        }
        if columns[0].windows(2).any(|pair| pair[1] < pair[0]) {
            return run(format!("{file}: time goes backwards"));
        }
        Ok(Waveform { file: file.to_string(), names, columns })
    }

    pub fn read(path: &Path) -> Result<Waveform> {
        let text = std::fs::read_to_string(path).map_err(|error| Error::Run(format!("{}: {error}", path.display())))?;
        Waveform::parse(&text, &path.display().to_string())
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        match self.names.iter().position(|found| found == &name.to_lowercase()) {
            Some(at) => Ok(&self.columns[at]),
            None => run(format!("{}: no column {name}", self.file)),
        }
    }

    pub fn crossings(&self, name: &str, level: f64, rising: bool) -> Result<Vec<f64>> {
        let values = self.column(name)?;
        Ok(crossings(self.time(), values, level, rising))
    }

    pub fn last_crossing(&self, name: &str, level: f64, rising: bool) -> Result<f64> {
        match self.crossings(name, level, rising)?.last() {
            Some(time) => Ok(*time),
            None => run(format!(
                "{}: {name} never {} through {level:.4} V",
                self.file,
                if rising { "rises" } else { "falls" }
            )),
        }
    }

    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64> {
        let values = self.column(name)?;
        Ok(integral(self.time(), values, from, to))
    }

    pub fn value_at(&self, name: &str, time: f64) -> Result<f64> {
        let values = self.column(name)?;
        Ok(table::interpolate(self.time(), values, time))
    }

    pub fn last(&self, name: &str) -> Result<f64> {
        Ok(*self.column(name)?.last().unwrap())
    }
}

pub fn crossings(time: &[f64], values: &[f64], level: f64, rising: bool) -> Vec<f64> {
    let sign = if rising { 1.0 } else { -1.0 };
    let mut found = Vec::new();
    for at in 1..values.len() {
        let before = sign * (values[at - 1] - level);
        let after = sign * (values[at] - level);
        if before < 0.0 && after >= 0.0 {
            found.push(time[at - 1] + (time[at] - time[at - 1]) * before / (before - after));
        }
    }
    found
}

pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let mut total = 0.0;
    for at in 1..time.len() {
        let (left, right) = (time[at - 1], time[at]);
        let (start, end) = (left.max(from), right.min(to));
        if end <= start {
            continue;
        }
        let slope = (values[at] - values[at - 1]) / (right - left);
        let (low, high) = (values[at - 1] + slope * (start - left), values[at - 1] + slope * (end - left));
        total += (low + high) / 2.0 * (end - start);
    }
    total
}

// fractions of the swing
#[derive(Debug, Clone, Copy)]
pub struct Thresholds {
    pub delay: f64,
    pub lower: f64,
    pub upper: f64,
}

// last crossings of the edge, so that an early kick is not taken for it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub crossing: f64,
    pub transition: f64,
}

pub fn edge(wave: &Waveform, name: &str, rising: bool, low: f64, high: f64, thresholds: Thresholds) -> Result<Edge> {
    let level = |share: f64| low + share * (high - low);
    let crossing = wave.last_crossing(name, level(thresholds.delay), rising)?;
    let (first, second) = if rising { (thresholds.lower, thresholds.upper) } else { (thresholds.upper, thresholds.lower) };
    let end = wave.last_crossing(name, level(second), rising)?;
    let start = wave
        .crossings(name, level(first), rising)?
        .into_iter()
        .filter(|time| *time <= end)
        .last();
    let Some(start) = start else {
        return run(format!("{}: {name} crosses {:.4} V only after {:.4} V", wave.file, level(first), level(second)));
    };
    Ok(Edge { crossing, transition: end - start })
}

fn thresholds(header: &Header, rising: bool, output: bool) -> Thresholds {
    let delay = match (rising, output) {
        (true, true) => header.output_threshold_pct_rise,
        (false, true) => header.output_threshold_pct_fall,
        (true, false) => header.input_threshold_pct_rise,
        (false, false) => header.input_threshold_pct_fall,
    };
    let (lower, upper) = if rising {
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
    } else {
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    };
    Thresholds { delay: delay / 100.0, lower: lower / 100.0, upper: upper / 100.0 }
}

pub fn measure(setting: &Setting, item: &Work, done: &ngspice::Finished, deck: &Deck) -> Result<Measured> {
    match item {
        Work::Sweep(sweep) => {
            let (points, energies) = measure_grid(&done.folder, &done.log, &deck.name, &sweep_spec(setting, sweep))?;
            Ok(Measured::Sweep(points, energies))
        }
        Work::Capacitance(capacitance) => measure_capacitance(setting, capacitance, done, deck),
        Work::Leakage(leakage) => Ok(Measured::Leakage(power::leakage_lines(&done.log, &deck.name, leakage.states.len())?)),
        Work::InputPower(input) => measure_input_power(setting, input, done, deck),
    }
}

fn measure_input_power(setting: &Setting, input: &InputPower, done: &ngspice::Finished, deck: &Deck) -> Result<Measured> {
    let header = &setting.kit.header;
    let windows = InputWindows {
        vdd: setting.corner.vdd,
        input: format!("v({})", node(&input.pin)),
        output: format!("v({})", node(&input.output)),
        probes: deck::supply_probes(&setting.cells[input.cell]),
        thresholds: (thresholds(header, true, false), thresholds(header, false, false)),
    };
    let energies = power::read_input_energies(&done.folder, &done.log, &deck.name, input.slews.len(), &windows)?;
    Ok(Measured::InputPower(energies))
}

fn near(measured: f64, wanted: f64, floor: f64) -> bool {
    (measured - wanted).abs() <= GUARD * wanted.abs() + floor
}

// seconds and farads; point k at slews[k / width] and loads[k % width]
#[derive(Debug, Clone)]
pub struct SweepSpec {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub input: String,
    pub output: String,
    pub input_rising: bool,
    pub output_rising: bool,
    pub vdd: f64,
    pub input_thresholds: Thresholds,
    pub output_thresholds: Thresholds,
    pub slew_derate: f64,
    // current probes of the supplies
    pub probes: Vec<String>,
}

pub fn sweep_spec(setting: &Setting, sweep: &Sweep) -> SweepSpec {
    let header = &setting.kit.header;
    let arc = &setting.arcs[sweep.cell][sweep.arc];
    let input_rising = sweep.output_rising == (arc.sense == Sense::Positive);
    SweepSpec {
        slews: sweep.slews.iter().map(|slew| slew * header.time_unit).collect(),
        loads: sweep.loads.iter().map(|load| load * header.capacitance_unit).collect(),
        input: format!("v({})", node(&arc.related_pin)),
        output: format!("v({})", node(&arc.pin)),
        input_rising,
        output_rising: sweep.output_rising,
        vdd: setting.corner.vdd,
        input_thresholds: thresholds(header, input_rising, false),
        output_thresholds: thresholds(header, sweep.output_rising, true),
        slew_derate: header.slew_derate_from_library,
        probes: deck::supply_probes(&setting.cells[sweep.cell]),
    }
}

pub fn measure_points(folder: &Path, log: &str, deck: &str, spec: &SweepSpec) -> Result<Points> {
    measure_grid(folder, log, deck, spec).map(|(points, _)| points)
}

// alterparam can leave a sweep repeating its first point, so each point's own waveform must show the input
// transition and load that were requested
pub fn measure_grid(folder: &Path, log: &str, deck: &str, spec: &SweepSpec) -> Result<(Points, Energies)> {
    let lines = ngspice::point_lines(log, deck)?;
    let mut points = Vec::new();
    let mut energies = Vec::new();
    for (row, wanted_slew) in spec.slews.iter().enumerate() {
        let mut values = Vec::new();
        let mut row_energies = Vec::new();
        for (column, wanted_load) in spec.loads.iter().enumerate() {
            let index = row * spec.loads.len() + column;
            let Some(line) = lines.iter().find(|line| line.index == index) else {
                return run(format!("{deck}: ngspice stopped before point {index}: {}", ngspice::complaint(log)));
            };
            if !line.settled {
                return run(format!("{deck}: point {index}: the output or the supplies did not settle by {:.4e} s, after {TRIES} doublings", line.stop));
            }
            let wave = Waveform::read(&folder.join(format!("point{index}")))?;

            // the alterparam guard
            let driven = edge(&wave, &spec.input, spec.input_rising, 0.0, spec.vdd, spec.input_thresholds)?;
            let measured_slew = driven.transition / spec.slew_derate;
            if !near(measured_slew, *wanted_slew, 0.0) {
                return run(format!(
                    "{deck}: point {index}: the input transition measured {measured_slew:.4e} s against {wanted_slew:.4e} s requested"
                ));
            }
            let swing = wave.last(&spec.output)? - wave.column(&spec.output)?[0];
            let end = *wave.time().last().unwrap();
            let measured_load = wave.integral("i(vload)", 0.0, end)? / swing;
            if !near(measured_load, *wanted_load, 1e-17) {
                return run(format!("{deck}: point {index}: the load measured {measured_load:.4e} F against {wanted_load:.4e} F requested"));
            }

            let out = edge(&wave, &spec.output, spec.output_rising, 0.0, spec.vdd, spec.output_thresholds)
                .map_err(|error| Error::Run(format!("point {index}: {error}")))?;
            values.push((out.crossing - driven.crossing, out.transition / spec.slew_derate));

            // energy over the whole run, from the operating point before the edge to the settled supplies
            power::settled(&wave, &spec.probes).map_err(|error| Error::Run(format!("point {index}: {error}")))?;
            let supply = power::supply_energy(&wave, &spec.probes, spec.vdd, 0.0, end)?;
            let charged = if spec.output_rising { spec.vdd * wave.integral("i(vload)", 0.0, end)? } else { 0.0 };
            row_energies.push(Energy { supply, charged, start: 0.0, crossing: driven.crossing, end });
        }
        points.push(values);
        energies.push(row_energies);
    }
    Ok((points, energies))
}

fn measure_capacitance(setting: &Setting, capacitance: &Capacitance, done: &ngspice::Finished, deck: &Deck) -> Result<Measured> {
    let arcs = &setting.arcs[capacitance.cell];
    let arc = arcs.iter().find(|arc| arc.related_pin == capacitance.pin).unwrap();
    if !done.log.contains("tilk capacitance written") {
        return run(format!("{}: ngspice wrote no waveform: {}", deck.name, ngspice::complaint(&done.log)));
    }
    let wave = Waveform::read(&done.folder.join("capacitance"))?;
    let output = format!("v({})", node(&arc.pin));
    let header = &setting.kit.header;
    let ramp = |rising: bool| -> Result<f64> { Ok(capacitance.slew * header.time_unit * driver_shape(header, rising)?.last().unwrap().0) };
    let second = START + CAPACITANCE_WINDOW;
    let follows = arc.sense == Sense::Positive;
    let (rise, fall) = input_charge(&wave, &output, follows, setting.corner.vdd, (START, START + ramp(true)?), (second, second + ramp(false)?))
        .map_err(|error| Error::Run(format!("{}: {error}", deck.name)))?;
    Ok(Measured::Capacitance { rise, fall })
}

// rise_capacitance and fall_capacitance in farads, each window (start, end) of one input ramp; follows is true where
// the output rises with the input
pub fn input_charge(wave: &Waveform, output: &str, follows: bool, vdd: f64, rise: (f64, f64), fall: (f64, f64)) -> Result<(f64, f64)> {
    let end = *wave.time().last().unwrap();
    if !(0.0 <= rise.0 && rise.0 < rise.1 && rise.1 < fall.0 && fall.0 < fall.1 && fall.1 < end) {
        return run(format!("{}: the edges {rise:?} and {fall:?} do not fit in the run of {end:.4e} s", wave.file));
    }

    // each edge must have reached its own rail before the next, so that a stuck output loses the pin
    for (at, high) in [(fall.0, follows), (end, !follows)] {
        let volts = wave.value_at(output, at)?;
        let rail = if high { vdd } else { 0.0 };
        if (volts - rail).abs() > 0.01 * vdd {
            return run(format!("{}: {output} is at {volts:.4} V at {at:.4e} s, not settled at {rail} V", wave.file));
        }
    }
    // standing currents as means over the last tenth of each settled stretch, which ngspice rings across
    let current = wave.column("i(vin)")?;
    let peak = current.iter().fold(0.0f64, |most, value| most.max(value.abs()));
    let mean = |from: f64, to: f64| -> Result<f64> { Ok(wave.integral("i(vin)", from, to)? / (to - from)) };
    let standing_high = mean(fall.0 - 0.1 * (fall.0 - rise.1), fall.0)?;
    let standing_low = mean(end - 0.1 * (end - fall.1), end)?;
    for standing in [standing_high, standing_low] {
        if standing.abs() > 1e-3 * peak {
            return run(format!("{}: the input current {standing:.3e} A has not settled", wave.file));
        }
    }

    // the source's current counts positive into its own terminal, so a rising pin draws a negative one
    let rising = -(wave.integral("i(vin)", rise.0, rise.1)? - standing_high * (rise.1 - rise.0)) / vdd;
    let falling = (wave.integral("i(vin)", fall.0, fall.1)? - standing_low * (fall.1 - fall.0)) / vdd;
    if rising <= 0.0 || falling <= 0.0 {
        return run(format!("{}: the input charge has the wrong sign (rise {rising:.3e} F, fall {falling:.3e} F)", wave.file));
    }
    Ok((rising, falling))
}


// one sweep deck outside the corner loop, index points in library units
pub fn sweep_deck(root: &Path, cell: &str, corner: &str, related_pin: &str, output_rising: bool, slews: &[f64], loads: &[f64]) -> Result<(Deck, SweepSpec)> {
    let chosen = plan::choose(root, &[cell.to_string()])?;
    let setting = plan::setting(&chosen, corner, &kit::read_netlist()?)?;
    let Some(arc) = setting.arcs[0].iter().position(|arc| arc.related_pin == related_pin) else {
        return setup(format!("{cell} has no arc from {related_pin}"));
    };
    let guesses = vec![(0.0, 0.0); slews.len() * loads.len()];
    let sweep = Sweep { cell: 0, arc, state: 0, output_rising, slews: slews.to_vec(), loads: loads.to_vec(), guesses, part: 0 };
    let deck = deck::deck(&setting, &Work::Sweep(sweep.clone()), &Templates::read(root)?)?;
    Ok((deck, sweep_spec(&setting, &sweep)))
}

// one capacitance deck outside the corner loop
pub fn input_capacitance(root: &Path, folder: &Path, cell: &str, corner: &str, pin: &str) -> Result<(f64, f64)> {
    let chosen = plan::choose(root, &[cell.to_string()])?;
    let setting = plan::setting(&chosen, corner, &kit::read_netlist()?)?;
    let Some(item) = plan::plan(&setting)?.into_iter().find(|item| matches!(item, Work::Capacitance(found) if found.pin == pin)) else {
        return setup(format!("{cell} has no input {pin}"));
    };
    let deck = deck::deck(&setting, &item, &Templates::read(root)?)?;
    std::fs::create_dir_all(folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    let done = ngspice::run_deck(folder, &deck)?;
    match measure(&setting, &item, &done, &deck)? {
        Measured::Capacitance { rise, fall } => Ok((rise, fall)),
        _ => unreachable!("a capacitance deck measures capacitance"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp_wave() -> Waveform {
        // input ramps 0 to 1.8 V from 10 ps to 110 ps, output falls from 60 ps to 260 ps
        let mut text = String::from(" time v(a) v(y) i(vload)\n");
        for step in 0..=300 {
            let time = step as f64 * 1e-12;
            let input = (1.8 * (time - 10e-12) / 100e-12).clamp(0.0, 1.8);
            let output = (1.8 - 1.8 * (time - 60e-12) / 200e-12).clamp(0.0, 1.8);
            text += &format!("{time:e} {input:e} {output:e} 0\n");
        }
        Waveform::parse(&text, "ramp.txt").unwrap()
    }

    const LIBRARY: Thresholds = Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 };

    #[test]
    fn crossing_and_transition_of_ramps() {
        let wave = ramp_wave();
        let input = edge(&wave, "v(a)", true, 0.0, 1.8, LIBRARY).unwrap();
        assert!((input.crossing - 60e-12).abs() < 1e-16, "{input:?}");
        assert!((input.transition - 60e-12).abs() < 1e-16, "{input:?}");
        let output = edge(&wave, "v(y)", false, 0.0, 1.8, LIBRARY).unwrap();
        assert!((output.crossing - 160e-12).abs() < 1e-16, "{output:?}");
        assert!((output.transition - 120e-12).abs() < 1e-16, "{output:?}");
    }

    #[test]
    fn wrong_direction_never_crosses() {
        let wave = ramp_wave();
        let error = edge(&wave, "v(y)", true, 0.0, 1.8, LIBRARY).unwrap_err().to_string();
        assert!(error.contains("never rises"), "{error}");
    }

    #[test]
    fn flat_waveform_fails() {
        let wave = Waveform::parse(" time v(y)\n0 0.3\n1e-9 0.3\n", "flat.txt").unwrap();
        assert!(edge(&wave, "v(y)", true, 0.0, 1.8, LIBRARY).is_err());
        assert!(edge(&wave, "v(y)", false, 0.0, 1.8, LIBRARY).is_err());
    }

    #[test]
    fn last_crossing_counts_after_a_glitch() {
        let text = " time v(y)\n0 0\n1e-12 1.0\n2e-12 0\n3e-12 0\n4e-12 1.8\n";
        let wave = Waveform::parse(text, "glitch.txt").unwrap();
        let found = wave.last_crossing("v(y)", 0.9, true).unwrap();
        assert!((found - 3.5e-12).abs() < 1e-18, "{found}");
    }

    #[test]
    fn integral_of_a_triangle() {
        let time = [0.0, 1.0, 2.0];
        let values = [0.0, 2.0, 0.0];
        assert!((integral(&time, &values, 0.0, 2.0) - 2.0).abs() < 1e-12);
        assert!((integral(&time, &values, 0.5, 1.5) - 1.5).abs() < 1e-12);
    }

    #[test]
    fn garbled_waveforms_fail() {
        assert!(Waveform::parse("", "empty.txt").is_err());
        assert!(Waveform::parse(" volts v(y)\n0 0\n1 1\n", "header.txt").is_err());
        assert!(Waveform::parse(" time v(y)\n0 0\n1e-9\n", "short.txt").unwrap_err().to_string().contains("short.txt:3"));
        assert!(Waveform::parse(" time v(y)\n0 0\n1e-9 nan\n", "nan.txt").is_err());
        assert!(Waveform::parse(" time v(y)\n0 0\n1e-9 1.x\n", "text.txt").is_err());
        assert!(Waveform::parse(" time v(y)\n0 0\n", "one.txt").is_err());
        assert!(Waveform::read(Path::new("no/such/point.txt")).is_err());
    }

    /// The input rises over [20 ps, 120 ps] and falls over [2020 ps, 2120 ps] drawing constant currents, and the output
    /// falls and rises after each.
    fn charge_wave(rise_farads: f64, fall_farads: f64, settled: bool) -> Waveform {
        let mut text = String::from(" time v(y) i(vin)\n");
        for step in 0..=4000 {
            let time = step as f64 * 1e-12;
            let inside = |from: f64, to: f64| time > from + 0.5e-12 && time < to - 0.5e-12;
            let current = if inside(20e-12, 120e-12) {
                -rise_farads * 1.8 / 100e-12
            } else if inside(2020e-12, 2120e-12) {
                fall_farads * 1.8 / 100e-12
            } else {
                0.0
            };
            let output = if time < 120e-12 || time >= 2120e-12 { 1.8 } else if settled { 0.0 } else { 0.9 };
            text += &format!("{time:e} {output} {current:e}\n");
        }
        Waveform::parse(&text, "charge.txt").unwrap()
    }

    fn charges(wave: &Waveform) -> Result<(f64, f64)> {
        input_charge(wave, "v(y)", false, 1.8, (20e-12, 120e-12), (2020e-12, 2120e-12))
    }

    #[test]
    fn rise_and_fall_charges_keep_their_edges() {
        let (rise, fall) = charges(&charge_wave(3e-15, 2e-15, true)).unwrap();
        // the sampled edges of the synthetic current lose 1 ps of each 100 ps window
        assert!((rise - 3e-15).abs() < 0.05e-15 && (fall - 2e-15).abs() < 0.05e-15, "{rise:e} {fall:e}");
        let (rise, fall) = charges(&charge_wave(2e-15, 3e-15, true)).unwrap();
        assert!((rise - 2e-15).abs() < 0.05e-15 && (fall - 3e-15).abs() < 0.05e-15, "{rise:e} {fall:e}");
    }

    #[test]
    fn unsettled_or_backward_charge_fails() {
        assert!(charges(&charge_wave(3e-15, 2e-15, false)).unwrap_err().to_string().contains("not settled"));
        assert!(charges(&charge_wave(-3e-15, 2e-15, true)).unwrap_err().to_string().contains("wrong sign"));
        let wave = charge_wave(3e-15, 2e-15, true);
        assert!(input_charge(&wave, "v(x)", false, 1.8, (20e-12, 120e-12), (2020e-12, 2120e-12)).is_err());
        assert!(input_charge(&wave, "v(y)", false, 1.8, (20e-12, 120e-12), (2020e-12, 5e-9)).is_err());

        // an inverting wave judged as a buffer's ends each edge at the wrong rail
        assert!(input_charge(&wave, "v(y)", true, 1.8, (20e-12, 120e-12), (2020e-12, 2120e-12)).unwrap_err().to_string().contains("not settled"));
    }

    #[test]
    fn guard_just_inside_and_past_one_percent() {
        // input transition, no floor
        assert!(near(100e-12 * 1.0099, 100e-12, 0.0) && near(100e-12 * 0.9901, 100e-12, 0.0));
        assert!(!near(100e-12 * 1.0101, 100e-12, 0.0) && !near(100e-12 * 0.9899, 100e-12, 0.0));
        // load, with its 0.01 fF floor: 1 fF may be off by 0.02 fF
        assert!(near(1.0199e-15, 1e-15, 1e-17) && !near(1.0201e-15, 1e-15, 1e-17));
        assert!(!near(f64::NAN, 1e-15, 1e-17));
    }

    /// A charge wave whose output has not settled by this many volts at the end, and with this standing current.
    fn standing_wave(offset: f64, standing: f64) -> Waveform {
        let mut text = String::from(" time v(y) i(vin)\n");
        for step in 0..=4000 {
            let time = step as f64 * 1e-12;
            let inside = |from: f64, to: f64| time > from + 0.5e-12 && time < to - 0.5e-12;
            let current = if inside(20e-12, 120e-12) {
                -3e-15 * 1.8 / 100e-12
            } else if inside(2020e-12, 2120e-12) {
                2e-15 * 1.8 / 100e-12
            } else {
                standing
            };
            let output = if time < 120e-12 || time >= 2120e-12 { 1.8 - offset } else { 0.0 };
            text += &format!("{time:e} {output} {current:e}\n");
        }
        Waveform::parse(&text, "standing.txt").unwrap()
    }

    #[test]
    fn a_stuck_output_fails() {
        // the output sits at one rail through both windows, as a clamped cell's would
        for level in [0.0, 1.8] {
            let mut text = String::from(" time v(y) i(vin)\n");
            for step in 0..=4000 {
                let time = step as f64 * 1e-12;
                let current = if time > 20.5e-12 && time < 119.5e-12 { -3e-15 * 1.8 / 100e-12 } else { 0.0 };
                text += &format!("{time:e} {level} {current:e}\n");
            }
            let wave = Waveform::parse(&text, "stuck.txt").unwrap();
            assert!(charges(&wave).unwrap_err().to_string().contains("not settled"), "{level}");
        }
    }

    #[test]
    fn settle_check_just_inside_and_past_one_percent() {
        // the output ends 0.99 or 1.01 percent of 1.8 V short of its rail
        assert!(charges(&standing_wave(0.0099 * 1.8, 0.0)).is_ok());
        assert!(charges(&standing_wave(0.0101 * 1.8, 0.0)).unwrap_err().to_string().contains("not settled"));
    }

    #[test]
    fn standing_current_just_inside_and_past_its_limit() {
        // the peak current is 3 fF * 1.8 V / 100 ps = 54 uA, so the limit is 54 nA
        let peak = 3e-15 * 1.8 / 100e-12;
        assert!(charges(&standing_wave(0.0, 0.99e-3 * peak)).is_ok());
        assert!(charges(&standing_wave(0.0, 1.01e-3 * peak)).unwrap_err().to_string().contains("has not settled"));
    }

    #[test]
    fn value_at_off_the_samples_and_in_the_last_interval() {
        // samples whose steps all differ: 0 -> 1 V over 1 ps, 1 -> 4 V over 2 ps, 4 -> 2 V over 4 ps
        let wave = Waveform::parse(" time v(y)\n0 0\n1e-12 1\n3e-12 4\n7e-12 2\n", "steps.txt").unwrap();
        let at = |time: f64| wave.value_at("v(y)", time).unwrap();
        assert!((at(0.5e-12) - 0.5).abs() < 1e-12);
        assert!((at(2e-12) - 2.5).abs() < 1e-12);
        // last interval: 4 - 2 * 3 / 4 = 2.5
        assert!((at(6e-12) - 2.5).abs() < 1e-12);
        assert_eq!((at(-1e-12), at(9e-12)), (0.0, 2.0));
        assert!(wave.value_at("v(x)", 1e-12).is_err());
    }
}
