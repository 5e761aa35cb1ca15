use std::collections::BTreeMap;

use crate::cells::Cell;
use crate::error::{run, Error, Result};
use crate::function::{self, Arc, SideState};
use crate::plan::{self, InputPower, Setting};
use crate::power::{self, Energy};
use crate::refine::Surface;
use crate::table::{self, Table};

// what one cell's decks other than the sweeps measured, in library units where Liberty takes them
#[derive(Debug, Default)]
pub struct Measures {
    pub capacitance: BTreeMap<String, (f64, f64)>,
    // watts, for every input state
    pub leakage: Vec<(SideState, f64)>,
    pub input_power: Vec<(InputPower, Vec<(Energy, Energy)>)>,
}

pub struct Content {
    pub cell: Cell,
    pub area: f64,
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub timing: Vec<Timing>,
    pub max_capacitance: BTreeMap<String, f64>,
    pub max_transition: f64,
    // (when, value) and their mean
    pub leakage_power: Vec<(String, f64)>,
    pub cell_leakage_power: f64,
    pub input_power: Vec<PinPower>,
}

pub struct Timing {
    pub arc: Arc,
    pub template: String,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub power_template: String,
    pub rise_power: Table,
    pub fall_power: Table,
}

// an input's own internal_power, index_1 the input transition
pub struct PinPower {
    pub pin: String,
    pub when: String,
    pub template: String,
    pub index_1: Vec<f64>,
    pub rise_power: Vec<f64>,
    pub fall_power: Vec<f64>,
}

// energy of one output edge of an arc in library units, the largest over its side states
fn arc_power(arc: &Arc, surface: &Surface, leakage: &[(SideState, f64)], unit: f64) -> Result<Table> {
    let input_rising = surface.output_rising == (arc.sense == function::Sense::Positive);
    let values = surface.energy_table(|state, _, _, energy| {
        let mut before = arc.states[state].clone();
        before.insert(arc.related_pin.clone(), !input_rising);
        let mut after = before.clone();
        after.insert(arc.related_pin.clone(), input_rising);
        Ok(energy.internal(power::state_power(leakage, &before)?, power::state_power(leakage, &after)?) / unit)
    })?;
    Ok(Table { index_1: surface.slews.clone(), index_2: surface.loads.clone(), values })
}

fn pin_power(input: &InputPower, energies: &[(Energy, Energy)], leakage: &[(SideState, f64)], unit: f64) -> Result<PinPower> {
    let mut low = input.held.clone();
    low.insert(input.pin.clone(), false);
    let mut high = input.held.clone();
    high.insert(input.pin.clone(), true);
    let (low, high) = (power::state_power(leakage, &low)?, power::state_power(leakage, &high)?);
    Ok(PinPower {
        pin: input.pin.clone(),
        when: function::when(&input.held),
        template: input.template.clone(),
        index_1: input.slews.clone(),
        rise_power: energies.iter().map(|(rise, _)| rise.internal(low, high) / unit).collect(),
        fall_power: energies.iter().map(|(_, fall)| fall.internal(high, low) / unit).collect(),
    })
}

// bounded by the rise_transition and fall_transition of every arc to the output
fn output_max_capacitance(cell: &str, output: &str, timing: &[Timing], max_transition: f64) -> Result<f64> {
    let tables: Vec<&Table> = timing
        .iter()
        .filter(|found| found.arc.pin == output)
        .flat_map(|found| [&found.rise_transition, &found.fall_transition])
        .collect();
    if tables.is_empty() {
        return run(format!("{cell} {output}: every arc to the output is left out"));
    }
    table::max_capacitance(&tables, max_transition, max_transition).map_err(|error| Error::Run(format!("{cell} {output}: max_capacitance: {error}")))
}

pub fn assemble(setting: &Setting, index: usize, surfaces: &[&Surface], measures: &Measures, left_out: &[usize]) -> Result<Content> {
    let header = &setting.kit.header;
    let cell = &setting.cells[index];
    let capacitance = &measures.capacitance;
    let energy_unit = header.capacitance_unit * header.voltage_unit * header.voltage_unit;
    let mut timing = Vec::new();
    for (arc_index, arc) in setting.arcs[index].iter().enumerate() {
        if left_out.contains(&arc_index) {
            continue;
        }
        let edge = |rising: bool| surfaces.iter().find(|surface| surface.arc == arc_index && surface.output_rising == rising);
        let (Some(rise), Some(fall)) = (edge(true), edge(false)) else {
            return run(format!("{}: {} to {} has no measured table", cell.name, arc.related_pin, arc.pin));
        };
        let (cell_rise, rise_transition) = rise.tables(header.time_unit)?;
        let (cell_fall, fall_transition) = fall.tables(header.time_unit)?;
        let rise_power = arc_power(arc, rise, &measures.leakage, energy_unit)?;
        let fall_power = arc_power(arc, fall, &measures.leakage, energy_unit)?;
        let power_template = plan::power_template(setting, index, arc)?;
        timing.push(Timing { arc: arc.clone(), template: rise.template.clone(), cell_rise, cell_fall, rise_transition, fall_transition, power_template, rise_power, fall_power });
    }

    // leakage of every input state
    let states = function::input_states(&cell.inputs());
    let mut leakage_power = Vec::new();
    for state in &states {
        leakage_power.push((function::when(state), power::state_power(&measures.leakage, state)? / header.leakage_power_unit));
    }
    let cell_leakage_power = leakage_power.iter().map(|(_, value)| value).sum::<f64>() / leakage_power.len() as f64;
    let mut input_power = Vec::new();
    for (input, energies) in &measures.input_power {
        input_power.push(pin_power(input, energies, &measures.leakage, energy_unit)?);
    }
    for pin in cell.inputs() {
        if !capacitance.contains_key(&pin) {
            return run(format!("{}: {pin} has no measured capacitance", cell.name));
        }
    }
    let max_transition = header.default_max_transition;
    let mut max_capacitance = BTreeMap::new();
    for output in cell.outputs() {
        let limit = output_max_capacitance(&cell.name, &output.name, &timing, max_transition)?;
        max_capacitance.insert(output.name.clone(), limit);
    }
    Ok(Content {
        cell: cell.clone(),
        area: setting.areas[index],
        capacitance: capacitance.clone(),
        timing,
        max_capacitance,
        max_transition,
        leakage_power,
        cell_leakage_power,
        input_power,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::function::Sense;

    fn state(pairs: &[(&str, bool)]) -> SideState {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    // leakage of 1 nW with A low and 4 nW with A high, SLEEP low; 8 nW and 16 nW with SLEEP high
    fn leakage() -> Vec<(SideState, f64)> {
        vec![
            (state(&[("A", false), ("SLEEP", false)]), 1e-9),
            (state(&[("A", true), ("SLEEP", false)]), 4e-9),
            (state(&[("A", false), ("SLEEP", true)]), 8e-9),
            (state(&[("A", true), ("SLEEP", true)]), 16e-9),
        ]
    }

    const ENERGY: Energy = Energy { supply: 1e-15, charged: 0.0, start: 0.0, crossing: 1e-9, end: 3e-9 };

    #[test]
    fn arc_power_takes_leakage_before_and_after_the_edge() {
        // A to X positive with SLEEP low: a rising output follows a rising A, so 1 nW for 1 ns, then 4 nW for 2 ns
        let arc = Arc { pin: "X".into(), related_pin: "A".into(), sense: Sense::Positive, states: vec![state(&[("SLEEP", false)])] };
        for (output_rising, leaked) in [(true, 1e-18 + 8e-18), (false, 4e-18 + 2e-18)] {
            let mut surface = Surface::new(0, 0, output_rising, (vec![0.1], vec![0.01], "del".into()), 1);
            surface.merge(0, &[0.1], &[0.01], &vec![vec![(1e-10, 1e-10)]], &vec![vec![ENERGY]]);
            let table = arc_power(&arc, &surface, &leakage(), 1e-12).unwrap();
            assert!((table.values[0][0] - (1e-15 - leaked) / 1e-12).abs() < 1e-12, "{output_rising}: {:?}", table.values);
        }

        // SLEEP to X negative with A high: a rising output follows a falling SLEEP, so 16 nW for 1 ns, then 4 nW
        let arc = Arc { pin: "X".into(), related_pin: "SLEEP".into(), sense: Sense::Negative, states: vec![state(&[("A", true)])] };
        let mut surface = Surface::new(0, 0, true, (vec![0.1], vec![0.01], "del".into()), 1);
        surface.merge(0, &[0.1], &[0.01], &vec![vec![(1e-10, 1e-10)]], &vec![vec![ENERGY]]);
        let table = arc_power(&arc, &surface, &leakage(), 1e-12).unwrap();
        assert!((table.values[0][0] - (1e-15 - 16e-18 - 8e-18) / 1e-12).abs() < 1e-12, "{:?}", table.values);
    }

    #[test]
    fn pin_power_rises_from_the_low_state() {
        // A toggles with SLEEP high: 8 nW low, 16 nW high
        let input = InputPower {
            cell: 0,
            pin: "A".into(),
            held: state(&[("SLEEP", true)]),
            output: "X".into(),
            template: "power_inputs_1".into(),
            slews: vec![0.1],
            load: 0.0005,
        };
        let power = pin_power(&input, &[(ENERGY, ENERGY)], &leakage(), 1e-12).unwrap();
        assert!((power.rise_power[0] - (1e-15 - 8e-18 - 32e-18) / 1e-12).abs() < 1e-12, "{:?}", power.rise_power);
        assert!((power.fall_power[0] - (1e-15 - 16e-18 - 16e-18) / 1e-12).abs() < 1e-12, "{:?}", power.fall_power);
        assert_eq!(power.when, "SLEEP");
        assert!(pin_power(&input, &[(ENERGY, ENERGY)], &leakage()[..2], 1e-12).is_err());
    }

    fn timing(delay: &Table, rise_transition: &Table, fall_transition: &Table) -> Timing {
        Timing {
            arc: Arc { pin: "X".into(), related_pin: "A".into(), sense: Sense::Positive, states: vec![state(&[("SLEEP", false)])] },
            template: "del_1_3_3".into(),
            cell_rise: delay.clone(),
            cell_fall: delay.clone(),
            rise_transition: rise_transition.clone(),
            fall_transition: fall_transition.clone(),
            power_template: "power_outputs_1".into(),
            rise_power: delay.clone(),
            fall_power: delay.clone(),
        }
    }

    #[test]
    fn max_capacitance_comes_from_the_transition_tables() {
        let grid = |values: Vec<Vec<f64>>| Table { index_1: vec![0.1, 1.0, 2.0], index_2: vec![0.01, 0.05, 0.2], values };
        let binding = grid(vec![vec![0.05, 0.3, 1.1], vec![0.4, 0.7, 1.4], vec![0.8, 1.1, 2.0]]);
        let within = grid(vec![vec![0.04, 0.25, 0.9], vec![0.35, 0.6, 1.2], vec![0.7, 1.0, 1.6]]);
        let delay = grid(vec![vec![0.5, 1.0, 1.8], vec![0.9, 1.3, 2.2], vec![1.2, 1.6, 2.6]]);

        // max_transition 1.5 lies halfway between the rows at 1.0 and 2.0
        // binding: that row is 0.6, 0.9, 1.7 and crosses 1.5 at 0.05 + 0.15 * (1.5 - 0.9) / (1.7 - 0.9) = 0.1625
        // within: that row is 0.525, 0.8, 1.4, so it is capped at the last load of 0.2
        // the delays would cross 1.5 near 0.058
        for (rise_transition, fall_transition) in [(&binding, &within), (&within, &binding)] {
            let found = output_max_capacitance("cell", "X", &[timing(&delay, rise_transition, fall_transition)], 1.5).unwrap();
            assert!((found - 0.1625).abs() < 1e-12, "max_capacitance {found}, not 0.1625 from the transitions");
        }
        let found = output_max_capacitance("cell", "X", &[timing(&delay, &within, &within)], 1.5).unwrap();
        assert_eq!(found, 0.2, "max_capacitance {found}, not the last load");

        // an output with no arc
        assert!(output_max_capacitance("cell", "Y", &[timing(&delay, &binding, &within)], 1.5).is_err());
    }

    #[test]
    fn two_side_states_of_a_made_up_function_give_the_slower() {
        // X = A&(B^C) follows A with B high and C low, or B low and C high
        let inputs: Vec<String> = ["A", "B", "C"].iter().map(|pin| pin.to_string()).collect();
        let arcs = function::arcs("X", &function::parse("A&(B^C)").unwrap(), &inputs).unwrap();
        let arc = &arcs[0];
        assert_eq!((arc.related_pin.as_str(), arc.states.len()), ("A", 2));
        assert_eq!(arc.when(), "(B&!C)|(!B&C)");

        // 80 ps with a 30 ps transition and 120 ps with a 20 ps one, fed to the states in both orders
        for (first, second) in [((80e-12, 30e-12), (120e-12, 20e-12)), ((120e-12, 20e-12), (80e-12, 30e-12))] {
            let mut surface = Surface::new(0, 0, true, (vec![0.1], vec![0.01], "del".into()), arc.states.len());
            surface.merge(0, &[0.1], &[0.01], &vec![vec![first]], &vec![vec![ENERGY]]);
            surface.merge(1, &[0.1], &[0.01], &vec![vec![second]], &vec![vec![ENERGY]]);
            let (delay, transition) = surface.tables(1e-9).unwrap();
            assert!((delay.values[0][0] - 0.12).abs() < 1e-12 && (transition.values[0][0] - 0.02).abs() < 1e-12, "{delay:?} {transition:?}");
        }
    }
}
