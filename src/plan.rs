use std::path::{Path, PathBuf};

use crate::cells::{self, Cell};
use crate::corner::{self, Corner};
use crate::error::{setup, Result};
use crate::function::{self, Arc, SideState};
use crate::header::{self, Kit};
use crate::kit::{self, Subcircuit};
use crate::lef;

// capacitance decks take the kit input transition nearest this
pub const CAPACITANCE_SLEW: f64 = 50e-12;

pub struct Setting {
    pub corner: Corner,
    pub kit: Kit,
    pub cells: Vec<Cell>,
    pub arcs: Vec<Vec<Arc>>,
    pub subcircuits: Vec<Subcircuit>,
    pub areas: Vec<f64>,
    pub models: PathBuf,
}

pub fn setting(chosen: &[Cell], corner_name: &str, netlist: &(String, String)) -> Result<Setting> {
    let corner = corner::parse(corner_name)?;
    let names: Vec<&str> = chosen.iter().map(|cell| cell.name.as_str()).collect();
    let kit = header::read_kit(&header::liberty_path(corner_name)?, &names)?;
    let lef_path = lef::lef_path()?;
    let mut setting = Setting { corner, kit, cells: chosen.to_vec(), arcs: Vec::new(), subcircuits: Vec::new(), areas: Vec::new(), models: kit::models()? };
    for cell in chosen {
        setting.arcs.push(cell.arcs()?);
        setting.subcircuits.push(kit::subcircuit(&netlist.1, &netlist.0, &cell.name)?);
        setting.areas.push(lef::area(&lef_path, &cell.name)?);
    }
    Ok(setting)
}

pub fn choose(root: &Path, names: &[String]) -> Result<Vec<Cell>> {
    let every = cells::read(&root.join("cells/lpflow.toml"))?;
    let mut chosen = Vec::new();
    for name in names {
        match every.iter().find(|cell| &cell.name == name) {
            Some(cell) => chosen.push(cell.clone()),
            None => return setup(format!("cells/lpflow.toml has no cell {name}")),
        }
    }
    Ok(chosen)
}

// one output edge of one arc and side state over a rectangle of index points
#[derive(Debug, Clone)]
pub struct Sweep {
    pub cell: usize,
    pub arc: usize,
    pub state: usize,
    pub output_rising: bool,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    // first tail and expected transition of each point in seconds, 0 where the deck finds its own
    pub guesses: Vec<(f64, f64)>,
    // the deck's place among those of a split sweep, from 1, or 0 for a whole one
    pub part: usize,
}

// a deck holds at most this many points, so that one large refinement does not run alone after the others
pub const MOST_POINTS: usize = 100;

impl Sweep {
    // whole rows of input transition, as many as fit in most points, and at least one
    pub fn split(self, most: usize) -> Vec<Sweep> {
        let rows = (most / self.loads.len().max(1)).max(1);
        if self.slews.len() <= rows {
            return vec![self];
        }
        let width = self.loads.len();
        self.slews
            .chunks(rows)
            .enumerate()
            .map(|(chunk, slews)| {
                let first = chunk * rows * width;
                Sweep { slews: slews.to_vec(), guesses: self.guesses[first..first + slews.len() * width].to_vec(), part: chunk + 1, ..self.clone() }
            })
            .collect()
    }
}

#[derive(Debug, Clone)]
pub struct Capacitance {
    pub cell: usize,
    pub pin: String,
    pub slew: f64,
    pub load: f64,
}

// every input state of one cell at its DC operating point
#[derive(Debug, Clone)]
pub struct Leakage {
    pub cell: usize,
    pub states: Vec<SideState>,
}

// one input toggled while the others hold the output, over the kit's input transitions of its internal_power
#[derive(Debug, Clone)]
pub struct InputPower {
    pub cell: usize,
    pub pin: String,
    pub held: SideState,
    pub output: String,
    pub template: String,
    pub slews: Vec<f64>,
    pub load: f64,
}

#[derive(Debug, Clone)]
pub enum Work {
    Sweep(Sweep),
    Capacitance(Capacitance),
    Leakage(Leakage),
    InputPower(InputPower),
}

impl Work {
    pub fn cell(&self) -> usize {
        match self {
            Work::Sweep(sweep) => sweep.cell,
            Work::Capacitance(capacitance) => capacitance.cell,
            Work::Leakage(leakage) => leakage.cell,
            Work::InputPower(power) => power.cell,
        }
    }
}

// kit grid of one arc and edge
pub fn grid(setting: &Setting, cell: usize, arc: &Arc, output_rising: bool) -> Result<(Vec<f64>, Vec<f64>, String)> {
    let name = &setting.cells[cell].name;
    let kit_cell = &setting.kit.cells[name];
    let Some(kit_arc) = kit_cell.arcs.iter().find(|kit_arc| kit_arc.pin == arc.pin && kit_arc.related_pin == arc.related_pin) else {
        return setup(format!("{}: the kit has no timing group of {name} {} to {}", setting.kit.path.display(), arc.related_pin, arc.pin));
    };
    let edge = if output_rising { "rise" } else { "fall" };
    let find = |table: String| kit_arc.grids.iter().find(|(kind, _)| *kind == table).map(|(_, grid)| grid);
    let (Some(delay), Some(transition)) = (find(format!("cell_{edge}")), find(format!("{edge}_transition"))) else {
        return setup(format!("{}: {name} {} to {} lacks cell_{edge} or {edge}_transition", setting.kit.path.display(), arc.related_pin, arc.pin));
    };
    if delay.index_1 != transition.index_1 || delay.index_2 != transition.index_2 {
        return setup(format!("{}: {name} cell_{edge} and {edge}_transition have different grids", setting.kit.path.display()));
    }
    Ok((delay.index_1.clone(), delay.index_2.clone(), delay.template.clone()))
}

// the kit's power template of an arc's output internal_power
pub fn power_template(setting: &Setting, cell: usize, arc: &Arc) -> Result<String> {
    let name = &setting.cells[cell].name;
    let found = setting.kit.cells[name].powers.iter().find(|power| power.pin == arc.pin && power.related_pin.as_deref() == Some(arc.related_pin.as_str()));
    match found {
        Some(power) => Ok(power.grid.template.clone()),
        None => setup(format!("{}: the kit has no internal_power of {name} {} with related_pin {}", setting.kit.path.display(), arc.pin, arc.related_pin)),
    }
}

pub fn nearest(index: &[f64], target: f64) -> Option<f64> {
    index.iter().copied().min_by(|a, b| (a - target).abs().total_cmp(&(b - target).abs()))
}

// base work of a corner
pub fn plan(setting: &Setting) -> Result<Vec<Work>> {
    let mut work = Vec::new();
    for (cell, arcs) in setting.arcs.iter().enumerate() {
        for (index, arc) in arcs.iter().enumerate() {
            power_template(setting, cell, arc)?;
            for output_rising in [true, false] {
                let (slews, loads, _) = grid(setting, cell, arc, output_rising)?;
                for state in 0..arc.states.len() {
                    let guesses = vec![(0.0, 0.0); slews.len() * loads.len()];
                    let sweep = Sweep { cell, arc: index, state, output_rising, slews: slews.clone(), loads: loads.clone(), guesses, part: 0 };
                    work.push(Work::Sweep(sweep));
                }
            }
        }
        for pin in setting.cells[cell].inputs() {
            let Some(arc) = arcs.iter().find(|arc| arc.related_pin == pin) else {
                return setup(format!("{}: input {pin} has no arc to sensitise it", setting.cells[cell].name));
            };
            let (slews, loads, _) = grid(setting, cell, arc, true)?;
            let time = setting.kit.header.time_unit;
            let Some(slew) = nearest(&slews, CAPACITANCE_SLEW / time) else {
                return setup(format!("{}: {pin} has an empty kit grid", setting.cells[cell].name));
            };
            work.push(Work::Capacitance(Capacitance { cell, pin: pin.clone(), slew, load: loads[0] }));
            work.extend(input_power(setting, cell, &pin, loads[0])?);
        }
        work.push(Work::Leakage(Leakage { cell, states: function::input_states(&setting.cells[cell].inputs()) }));
    }
    Ok(work)
}

// an input's own internal_power where some state of the others holds every output, on the kit's grid for that pin
fn input_power(setting: &Setting, cell: usize, pin: &str, load: f64) -> Result<Vec<Work>> {
    let found = &setting.cells[cell];
    let inputs = found.inputs();
    let mut held: Option<Vec<SideState>> = None;
    let mut output = String::new();
    for pin_of_output in found.outputs() {
        let states = function::holding_states(&found.function(pin_of_output)?, &inputs, pin);
        held = Some(match held {
            None => states,
            Some(before) => before.into_iter().filter(|state| states.contains(state)).collect(),
        });
        output = pin_of_output.name.clone();
    }
    let held = held.unwrap_or_default();
    let kit = setting.kit.cells[&found.name].powers.iter().find(|power| power.pin == pin && power.related_pin.is_none());
    match (held.is_empty(), kit) {
        (true, None) => Ok(Vec::new()),
        (false, Some(kit)) => Ok(held
            .into_iter()
            .map(|state| {
                let (template, slews) = (kit.grid.template.clone(), kit.grid.index_1.clone());
                Work::InputPower(InputPower { cell, pin: pin.to_string(), held: state, output: output.clone(), template, slews, load })
            })
            .collect()),
        (false, None) => setup(format!("{}: the kit has no internal_power of {} pin {pin}, which a state of the other inputs holds the output through", setting.kit.path.display(), found.name)),
        (true, Some(_)) => setup(format!("{}: the kit has an internal_power of {} pin {pin}, which switches the output in every state", setting.kit.path.display(), found.name)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_large_sweep_splits_by_whole_rows() {
        // 5 rows of 3 loads, 7 points a deck: 2 rows a deck, guesses numbered by point
        let guesses: Vec<(f64, f64)> = (0..15).map(|point| (point as f64, 0.0)).collect();
        let sweep = Sweep { cell: 0, arc: 1, state: 0, output_rising: true, slews: vec![1.0, 2.0, 3.0, 4.0, 5.0], loads: vec![0.1, 0.2, 0.3], guesses, part: 0 };
        let parts = sweep.clone().split(7);
        assert_eq!(parts.iter().map(|part| part.slews.clone()).collect::<Vec<_>>(), vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0]]);
        assert_eq!(parts[1].guesses.iter().map(|guess| guess.0).collect::<Vec<_>>(), vec![6.0, 7.0, 8.0, 9.0, 10.0, 11.0]);
        assert_eq!(parts[2].guesses.len(), 3);
        assert!(parts.iter().all(|part| part.loads == sweep.loads && part.arc == 1));
        assert_eq!(parts.iter().map(|part| part.part).collect::<Vec<_>>(), vec![1, 2, 3]);
        // one row wider than a deck stays whole, and a sweep that fits is kept
        assert_eq!(sweep.clone().split(2).len(), 5);
        assert_eq!(sweep.split(15).len(), 1);
    }

    #[test]
    fn nearest_slew_in_both_orders() {
        // 0.04 is 10 ps from 0.05 and 0.07 is 20 ps away
        assert_eq!(nearest(&[0.04, 0.07], 0.05), Some(0.04));
        assert_eq!(nearest(&[0.07, 0.04], 0.05), Some(0.04));
        // 0.03 is 20 ps away and 0.06 is 10 ps
        assert_eq!(nearest(&[0.03, 0.06], 0.05), Some(0.06));
        assert_eq!(nearest(&[0.06, 0.03], 0.05), Some(0.06));
        assert_eq!(nearest(&[], 0.05), None);
    }
}
