use std::path::Path;

use crate::deck::{self, driver_shape, node, piece_mark, Templates, CAPACITANCE_WINDOW, START, TRIES};
use crate::error::{run, setup, Error, Result};
use crate::function::Sense;
use crate::header::Header;
use crate::kit;
use crate::ngspice::{self, Deck};
use crate::plan::{self, Capacitance, CellDeck, InputPower, Setting, Sweep, Work};
use crate::power::{self, Energy, InputWindows};
use crate::waveform::{edge, Thresholds, Waveform};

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

// one piece of a deck, by its mark in the deck's files and log lines
pub fn measure(setting: &Setting, item: &Work, done: &ngspice::Finished, deck: &Deck, mark: &str) -> Result<Measured> {
    let log = ngspice::section_log(&done.log, mark);
    let name = format!("{} {mark}", deck.name);
    match item {
        Work::Sweep(sweep) => {
            let mut spec = sweep_spec(setting, sweep);
            spec.mark = mark.to_string();
            let (points, energies) = measure_grid(&done.folder, &done.log, &deck.name, &spec)?;
            Ok(Measured::Sweep(points, energies))
        }
        Work::Capacitance(capacitance) => measure_capacitance(setting, capacitance, &done.folder, &log, &name, mark),
        Work::Leakage(leakage) => Ok(Measured::Leakage(power::leakage_lines(&log, &name, leakage.states.len())?)),
        Work::InputPower(input) => measure_input_power(setting, input, &done.folder, &log, &name, mark),
    }
}

fn measure_input_power(setting: &Setting, input: &InputPower, folder: &Path, log: &str, name: &str, mark: &str) -> Result<Measured> {
    let header = &setting.kit.header;
    let windows = InputWindows {
        vdd: setting.corner.vdd,
        input: format!("v({})", node(&input.pin)),
        output: format!("v({})", node(&input.output)),
        probes: deck::supply_probes(&setting.cells[input.cell]),
        thresholds: (thresholds(header, true, false), thresholds(header, false, false)),
    };
    let energies = power::read_input_energies(folder, &format!("{mark}_"), log, name, input.slews.len(), &windows)?;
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
    // the switching input's place among the cell's inputs, which the deck prints for the guard
    pub input_index: usize,
    pub output: String,
    pub input_rising: bool,
    pub output_rising: bool,
    pub vdd: f64,
    pub input_thresholds: Thresholds,
    pub output_thresholds: Thresholds,
    pub slew_derate: f64,
    // current probes of the supplies
    pub probes: Vec<String>,
    // the section's mark in its deck's files and log lines
    pub mark: String,
}

pub fn sweep_spec(setting: &Setting, sweep: &Sweep) -> SweepSpec {
    let header = &setting.kit.header;
    let arc = &setting.arcs[sweep.cell][sweep.arc];
    let input_rising = sweep.output_rising == (arc.sense == Sense::Positive);
    SweepSpec {
        slews: sweep.slews.iter().map(|slew| slew * header.time_unit).collect(),
        loads: sweep.loads.iter().map(|load| load * header.capacitance_unit).collect(),
        input: format!("v({})", node(&arc.related_pin)),
        input_index: setting.cells[sweep.cell].inputs().iter().position(|pin| *pin == arc.related_pin).expect("an arc's related pin is an input"),
        output: format!("v({})", node(&arc.pin)),
        input_rising,
        output_rising: sweep.output_rising,
        vdd: setting.corner.vdd,
        input_thresholds: thresholds(header, input_rising, false),
        output_thresholds: thresholds(header, sweep.output_rising, true),
        slew_derate: header.slew_derate_from_library,
        probes: deck::supply_probes(&setting.cells[sweep.cell]),
        mark: piece_mark(0),
    }
}

pub fn measure_points(folder: &Path, log: &str, deck: &str, spec: &SweepSpec) -> Result<Points> {
    measure_grid(folder, log, deck, spec).map(|(points, _)| points)
}

// alterparam can leave a sweep repeating its first point, so each point's own waveform must show the input
// transition and load that were requested, and the deck must print the input and direction requested
pub fn measure_grid(folder: &Path, log: &str, deck: &str, spec: &SweepSpec) -> Result<(Points, Energies)> {
    let deck = &format!("{deck} {}", spec.mark);
    let lines = ngspice::point_lines(&ngspice::section_log(log, &spec.mark), deck)?;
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
            let sense = if spec.input_rising { 1 } else { -1 };
            if line.moved != 1 || line.input != spec.input_index as i64 || line.sense != sense {
                return run(format!(
                    "{deck}: point {index}: the deck printed {} inputs moved, the last input {} with sense {}, where input {} with sense {sense} was requested",
                    line.moved, line.input, line.sense, spec.input_index
                ));
            }
            if !line.settled {
                return run(format!("{deck}: point {index}: the output or the supplies did not settle by {:.4e} s, after {TRIES} doublings", line.stop));
            }
            let wave = Waveform::read(&folder.join(format!("{}_point{index}", spec.mark)))?;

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

fn measure_capacitance(setting: &Setting, capacitance: &Capacitance, folder: &Path, log: &str, name: &str, mark: &str) -> Result<Measured> {
    let arcs = &setting.arcs[capacitance.cell];
    let arc = arcs.iter().find(|arc| arc.related_pin == capacitance.pin).unwrap();
    if !log.lines().any(|line| line.trim() == "tilk capacitance written") {
        return run(format!("{name}: ngspice wrote no waveform: {}", ngspice::complaint(log)));
    }
    let wave = Waveform::read(&folder.join(format!("{mark}_capacitance")))?;
    let output = format!("v({})", node(&arc.pin));
    let header = &setting.kit.header;
    let ramp = |rising: bool| -> Result<f64> { Ok(capacitance.slew * header.time_unit * driver_shape(header, rising)?.last().unwrap().0) };
    let second = START + CAPACITANCE_WINDOW;
    let follows = arc.sense == Sense::Positive;
    let current = format!("i(vin_{})", node(&capacitance.pin));
    let (rise, fall) = input_charge(&wave, &output, &current, follows, setting.corner.vdd, (START, START + ramp(true)?), (second, second + ramp(false)?))
        .map_err(|error| Error::Run(format!("{name}: {error}")))?;
    Ok(Measured::Capacitance { rise, fall })
}

// rise_capacitance and fall_capacitance in farads, each window (start, end) of one input ramp; follows is true where
// the output rises with the input
pub fn input_charge(wave: &Waveform, output: &str, current: &str, follows: bool, vdd: f64, rise: (f64, f64), fall: (f64, f64)) -> Result<(f64, f64)> {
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
    let peak = wave.column(current)?.iter().fold(0.0f64, |most, value| most.max(value.abs()));
    let mean = |from: f64, to: f64| -> Result<f64> { Ok(wave.integral(current, from, to)? / (to - from)) };
    let standing_high = mean(fall.0 - 0.1 * (fall.0 - rise.1), fall.0)?;
    let standing_low = mean(end - 0.1 * (end - fall.1), end)?;
    for standing in [standing_high, standing_low] {
        if standing.abs() > 1e-3 * peak {
            return run(format!("{}: the input current {standing:.3e} A has not settled", wave.file));
        }
    }

    // the source's current counts positive into its own terminal, so a rising pin draws a negative one
    let rising = -(wave.integral(current, rise.0, rise.1)? - standing_high * (rise.1 - rise.0)) / vdd;
    let falling = (wave.integral(current, fall.0, fall.1)? - standing_low * (fall.1 - fall.0)) / vdd;
    if rising <= 0.0 || falling <= 0.0 {
        return run(format!("{}: the input charge has the wrong sign (rise {rising:.3e} F, fall {falling:.3e} F)", wave.file));
    }
    Ok((rising, falling))
}


// a deck of one sweep outside the corner loop, index points in library units
pub fn sweep_deck(root: &Path, cell: &str, corner: &str, related_pin: &str, output_rising: bool, slews: &[f64], loads: &[f64]) -> Result<(Deck, SweepSpec)> {
    let chosen = plan::choose(root, &[cell.to_string()])?;
    let setting = plan::setting(&chosen, corner, &kit::read_netlist()?)?;
    let Some(arc) = setting.arcs[0].iter().position(|arc| arc.related_pin == related_pin) else {
        return setup(format!("{cell} has no arc from {related_pin}"));
    };
    let guesses = vec![(0.0, 0.0); slews.len() * loads.len()];
    let sweep = Sweep { cell: 0, arc, state: 0, output_rising, slews: slews.to_vec(), loads: loads.to_vec(), guesses };
    let cell_deck = CellDeck { cell: 0, stage: "sweep".into(), part: 0, pieces: vec![Work::Sweep(sweep.clone())] };
    let deck = deck::cell_deck(&setting, &cell_deck, &Templates::read(root)?)?;
    Ok((deck, sweep_spec(&setting, &sweep)))
}

// a deck of one capacitance piece outside the corner loop
pub fn input_capacitance(root: &Path, folder: &Path, cell: &str, corner: &str, pin: &str) -> Result<(f64, f64)> {
    let chosen = plan::choose(root, &[cell.to_string()])?;
    let setting = plan::setting(&chosen, corner, &kit::read_netlist()?)?;
    let Some(item) = plan::plan(&setting)?.into_iter().find(|item| matches!(item, Work::Capacitance(found) if found.pin == pin)) else {
        return setup(format!("{cell} has no input {pin}"));
    };
    let cell_deck = CellDeck { cell: 0, stage: "capacitance".into(), part: 0, pieces: vec![item.clone()] };
    let deck = deck::cell_deck(&setting, &cell_deck, &Templates::read(root)?)?;
    std::fs::create_dir_all(folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    let done = ngspice::run_deck(folder, &deck)?;
    match measure(&setting, &item, &done, &deck, &piece_mark(0))? {
        Measured::Capacitance { rise, fall } => Ok((rise, fall)),
        _ => unreachable!("a capacitance deck measures capacitance"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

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
        input_charge(wave, "v(y)", "i(vin)", false, 1.8, (20e-12, 120e-12), (2020e-12, 2120e-12))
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
        assert!(input_charge(&wave, "v(x)", "i(vin)", false, 1.8, (20e-12, 120e-12), (2020e-12, 2120e-12)).is_err());
        assert!(input_charge(&wave, "v(y)", "i(vin)", false, 1.8, (20e-12, 120e-12), (2020e-12, 5e-9)).is_err());

        // an inverting wave judged as a buffer's ends each edge at the wrong rail
        assert!(input_charge(&wave, "v(y)", "i(vin)", true, 1.8, (20e-12, 120e-12), (2020e-12, 2120e-12)).unwrap_err().to_string().contains("not settled"));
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

    /// The small kit header with its eight thresholds all apart.
    fn distinct_header() -> Header {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit_reader/small.lib");
        let mut header = crate::header::read_kit(&path, &["small_inv"]).unwrap().header;
        header.input_threshold_pct_rise = 41.0;
        header.input_threshold_pct_fall = 43.0;
        header.output_threshold_pct_rise = 47.0;
        header.output_threshold_pct_fall = 53.0;
        header.slew_lower_threshold_pct_rise = 17.0;
        header.slew_lower_threshold_pct_fall = 19.0;
        header.slew_upper_threshold_pct_rise = 83.0;
        header.slew_upper_threshold_pct_fall = 79.0;
        header
    }

    fn shares(found: Thresholds) -> (f64, f64, f64) {
        (found.delay * 100.0, found.lower * 100.0, found.upper * 100.0)
    }

    fn close(found: (f64, f64, f64), wanted: (f64, f64, f64)) -> bool {
        (found.0 - wanted.0).abs() < 1e-9 && (found.1 - wanted.1).abs() < 1e-9 && (found.2 - wanted.2).abs() < 1e-9
    }

    #[test]
    fn thresholds_of_each_edge() {
        let header = distinct_header();
        let cases = [
            (true, true, (47.0, 17.0, 83.0)),
            (false, true, (53.0, 19.0, 79.0)),
            (true, false, (41.0, 17.0, 83.0)),
            (false, false, (43.0, 19.0, 79.0)),
        ];
        for (rising, output, wanted) in cases {
            let found = shares(thresholds(&header, rising, output));
            assert!(close(found, wanted), "rising {rising} output {output}: {found:?} against {wanted:?}");
        }
    }

    #[test]
    fn sweep_spec_thresholds_follow_the_sense() {
        // isobufsrc_2 has a positive arc from A and a negative one from SLEEP, so the four sweeps meet every pair of edges
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut kit = crate::header::read_kit(&root.join("tests/cases/kit_reader/small.lib"), &["small_inv"]).unwrap();
        kit.header = distinct_header();
        let cells = plan::choose(root, &["sky130_fd_sc_hd__lpflow_isobufsrc_2".to_string()]).unwrap();
        let arcs = vec![cells[0].arcs().unwrap()];
        let corner = crate::corner::parse("tt_025C_1v80").unwrap();
        let setting = Setting { corner, kit, cells, arcs, subcircuits: Vec::new(), areas: Vec::new(), models: std::path::PathBuf::new() };

        let input = |rising: bool| if rising { (41.0, 17.0, 83.0) } else { (43.0, 19.0, 79.0) };
        let output = |rising: bool| if rising { (47.0, 17.0, 83.0) } else { (53.0, 19.0, 79.0) };
        for (related_pin, output_rising, input_rising) in [("A", true, true), ("A", false, false), ("SLEEP", true, false), ("SLEEP", false, true)] {
            let arc = setting.arcs[0].iter().position(|arc| arc.related_pin == related_pin).unwrap();
            let sweep = Sweep { cell: 0, arc, state: 0, output_rising, slews: vec![0.1], loads: vec![0.005], guesses: vec![(0.0, 0.0)] };
            let spec = sweep_spec(&setting, &sweep);
            let label = format!("{related_pin} output rising {output_rising}");
            assert_eq!(spec.input_rising, input_rising, "{label}");
            assert!(close(shares(spec.input_thresholds), input(input_rising)), "{label}: input {:?}", shares(spec.input_thresholds));
            assert!(close(shares(spec.output_thresholds), output(output_rising)), "{label}: output {:?}", shares(spec.output_thresholds));
        }
    }

    #[test]
    fn output_transition_is_divided_by_the_derate() {
        // tests/cases/measure/derate/point0, in ps: v(a) rises 0 to 1.8 V from 20 to 120, so it crosses 50 percent at 70
        // and takes 60 from 20 to 80 percent, which over the derate of 0.5 is the 120 requested. v(y) rises from 200 to
        // 400 while i(vload) carries 90 uA, 18 fC over 1.8 V, the 10 fF requested. v(y) crosses 20, 50 and 80 percent
        // at 240, 300 and 360, so cell_rise is 300 - 70 = 230 and rise_transition (360 - 240) / 0.5 = 240.
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/measure/derate");
        let library = Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 };
        let spec = SweepSpec {
            slews: vec![120e-12],
            loads: vec![10e-15],
            input: "v(a)".into(),
            input_index: 0,
            output: "v(y)".into(),
            input_rising: true,
            output_rising: true,
            vdd: 1.8,
            input_thresholds: library,
            output_thresholds: library,
            slew_derate: 0.5,
            probes: vec!["i(vkapwr)".into()],
            mark: "s0".into(),
        };
        let points = measure_points(&folder, "tilk s0 point 0 moved 1 input 0 sense 1 settled 1 stop 1e-9 tries 0\n", "derate", &spec).unwrap();
        let (delay, transition) = points[0][0];
        assert!((delay - 230e-12).abs() < 1e-18, "cell_rise {delay:e} s against 230 ps");
        assert!((transition - 240e-12).abs() < 1e-18, "rise_transition {transition:e} s against 240 ps");
    }

    /// Input current of a made-up inverter in 1 ps steps to 4000 ps: 54 uA out of the pin from 21 to 119 ps and 36 uA into
    /// it from 2021 to 2119 ps, with a stray current on each settled stretch up to 85 percent of it.
    fn stray_wave(stray: f64) -> Waveform {
        let mut text = String::from(" time v(y) i(vin)\n");
        for step in 0..=4000 {
            let current = match step {
                21..=119 => -54e-6,
                2021..=2119 => 36e-6,
                1000..=1734 | 3000..=3717 => stray,
                _ => 0.0,
            };
            let output = if (121..=2120).contains(&step) { 0.0 } else { 1.8 };
            text += &format!("{:e} {output} {current:e}\n", step as f64 * 1e-12);
        }
        Waveform::parse(&text, "stray.txt").unwrap()
    }

    #[test]
    fn standing_current_is_read_over_the_last_tenth() {
        // The high stretch runs from 120 to 2020 ps and the low one from 2120 to 4000 ps. Its last tenth begins at
        // 1830 and 3812 ps, after the stray current of 1 uA has stopped at 1735 and 3718 ps, so the standing current
        // is zero. A last fifth from 1640 and 3624 ps would take in about 94 ps of the stray current, a mean of 0.25 uA,
        // past the limit of 1e-3 of the 54 uA peak. The charges are 54 uA and 36 uA times 99 ps over 1.8 V.
        let (rise, fall) = charges(&stray_wave(1e-6)).unwrap();
        assert!((rise - 2.97e-15).abs() < 1e-24 && (fall - 1.98e-15).abs() < 1e-24, "{rise:e} {fall:e}");
        let (rise, fall) = charges(&stray_wave(0.0)).unwrap();
        assert!((rise - 2.97e-15).abs() < 1e-24 && (fall - 1.98e-15).abs() < 1e-24, "{rise:e} {fall:e}");
    }
}
