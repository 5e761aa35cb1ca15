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

    pub fn points(&self) -> usize {
        match self {
            Work::Sweep(sweep) => sweep.slews.len() * sweep.loads.len(),
            Work::Capacitance(_) => 2,
            Work::Leakage(leakage) => leakage.states.len(),
            Work::InputPower(power) => 2 * power.slews.len(),
        }
    }
}

// the work of one cell at one corner for one stage, run in one ngspice process so that the models load once
#[derive(Debug, Clone)]
pub struct CellDeck {
    pub cell: usize,
    pub stage: String,
    // place among the decks of a split stage, from 1, or 0 for a whole one
    pub part: usize,
    pub pieces: Vec<Work>,
}

impl CellDeck {
    pub fn name(&self, setting: &Setting) -> String {
        let part = if self.part > 0 { format!("_part{}", self.part) } else { String::new() };
        format!("{}_{}{part}", setting.cells[self.cell].name, self.stage)
    }

    pub fn points(&self) -> usize {
        self.pieces.iter().map(Work::points).sum()
    }
}

// most points a deck holds: the stage's points over the workers that one corner can count on, since the corners of a
// run share the workers; a deck past it would leave workers idle at the end of the stage
pub fn most_points(points: usize, workers: usize, corners: usize) -> usize {
    let share = (workers as f64 / corners.max(1) as f64).max(1.0);
    ((points as f64 / share).ceil() as usize).max(1)
}

// the decks of a stage, one a cell unless its points pass most; a split cell's parts take near equal shares of whole
// pieces, since a sweep's points take their first tail and time step from the points before them, so that a piece
// split in two would measure otherwise than whole
pub fn cell_decks(work: Vec<Work>, stage: &str, most: usize) -> Vec<CellDeck> {
    let mut cells: Vec<usize> = Vec::new();
    for item in &work {
        if !cells.contains(&item.cell()) {
            cells.push(item.cell());
        }
    }
    let mut decks = Vec::new();
    for cell in cells {
        let pieces: Vec<Work> = work.iter().filter(|item| item.cell() == cell).cloned().collect();
        let total: usize = pieces.iter().map(Work::points).sum();
        let count = total.div_ceil(most.max(1)).max(1);
        let share = total.div_ceil(count).max(1);
        let mut parts: Vec<Vec<Work>> = Vec::new();
        let mut current: Vec<Work> = Vec::new();
        let mut held = 0;
        for piece in pieces {
            let points = piece.points();
            if held > 0 && held + points > share {
                parts.push(std::mem::take(&mut current));
                held = 0;
            }
            held += points;
            current.push(piece);
        }
        if !current.is_empty() {
            parts.push(current);
        }
        let whole = parts.len() == 1;
        for (index, pieces) in parts.into_iter().enumerate() {
            decks.push(CellDeck { cell, stage: stage.to_string(), part: if whole { 0 } else { index + 1 }, pieces });
        }
    }
    decks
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
                    let sweep = Sweep { cell, arc: index, state, output_rising, slews: slews.clone(), loads: loads.clone(), guesses };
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

    fn sweep(cell: usize, rows: usize, columns: usize) -> Work {
        let slews: Vec<f64> = (0..rows).map(|row| row as f64 + 1.0).collect();
        let loads: Vec<f64> = (0..columns).map(|column| column as f64 + 1.0).collect();
        Work::Sweep(Sweep { cell, arc: 0, state: 0, output_rising: true, slews, loads, guesses: vec![(0.0, 0.0); rows * columns] })
    }

    fn shape(decks: &[CellDeck]) -> Vec<(usize, usize, Vec<usize>)> {
        decks.iter().map(|deck| (deck.cell, deck.part, deck.pieces.iter().map(Work::points).collect())).collect()
    }

    #[test]
    fn most_points_just_past_a_share() {
        // eight workers for one corner: 16 points give 2 a deck and 17 give 3
        assert_eq!(most_points(16, 8, 1), 2);
        assert_eq!(most_points(17, 8, 1), 3);
        // three corners share eight workers, 8/3 each
        assert_eq!(most_points(100, 8, 3), 38);
        // fewer workers than corners leave one a corner, so nothing splits
        assert_eq!(most_points(100, 2, 3), 100);
        assert_eq!(most_points(0, 8, 1), 1);
    }

    #[test]
    fn a_deck_a_cell_in_the_order_first_seen() {
        let work = vec![sweep(1, 2, 3), sweep(0, 1, 4), sweep(1, 1, 1), Work::Leakage(Leakage { cell: 0, states: vec![Default::default(); 4] })];
        let decks = cell_decks(work, "base", 100);
        assert_eq!(shape(&decks), vec![(1, 0, vec![6, 1]), (0, 0, vec![4, 4])]);
        assert!(decks.iter().all(|deck| deck.stage == "base"));
    }

    #[test]
    fn a_cell_past_most_splits_into_whole_pieces() {
        // 9 + 9 + 6 + 4 = 28 points past 10: three parts of at most 10 each
        let work = vec![sweep(0, 3, 3), sweep(0, 3, 3), sweep(0, 2, 3), Work::Leakage(Leakage { cell: 0, states: vec![Default::default(); 4] })];
        assert_eq!(shape(&cell_decks(work.clone(), "refine1", 10)), vec![(0, 1, vec![9]), (0, 2, vec![9]), (0, 3, vec![6, 4])]);
        // at 28 it stays whole, and at 27 the share of 14 takes three parts of whole pieces
        assert_eq!(shape(&cell_decks(work.clone(), "refine1", 28)), vec![(0, 0, vec![9, 9, 6, 4])]);
        assert_eq!(shape(&cell_decks(work, "refine1", 27)), vec![(0, 1, vec![9]), (0, 2, vec![9]), (0, 3, vec![6, 4])]);
        // a piece past most runs alone and whole
        assert_eq!(shape(&cell_decks(vec![sweep(0, 5, 5), sweep(0, 1, 2)], "base", 4)), vec![(0, 1, vec![25]), (0, 2, vec![2])]);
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
