use std::path::{Path, PathBuf};

use crate::cells::{self, Cell};
use crate::corner::{self, Corner};
use crate::error::{setup, Result};
use crate::function::Arc;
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

#[derive(Debug, Clone)]
pub enum Work {
    Sweep(Sweep),
    Capacitance(Capacitance),
}

impl Work {
    pub fn cell(&self) -> usize {
        match self {
            Work::Sweep(sweep) => sweep.cell,
            Work::Capacitance(capacitance) => capacitance.cell,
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

pub fn nearest(index: &[f64], target: f64) -> Option<f64> {
    index.iter().copied().min_by(|a, b| (a - target).abs().total_cmp(&(b - target).abs()))
}

// base work of a corner
pub fn plan(setting: &Setting) -> Result<Vec<Work>> {
    let mut work = Vec::new();
    for (cell, arcs) in setting.arcs.iter().enumerate() {
        for (index, arc) in arcs.iter().enumerate() {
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
            work.push(Work::Capacitance(Capacitance { cell, pin, slew, load: loads[0] }));
        }
    }
    Ok(work)
}

#[cfg(test)]
mod tests {
    use super::*;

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
