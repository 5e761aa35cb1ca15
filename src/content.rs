use std::collections::BTreeMap;

use crate::cells::Cell;
use crate::error::{run, Error, Result};
use crate::function::Arc;
use crate::plan::Setting;
use crate::refine::Surface;
use crate::table::{self, Table};

pub struct Content {
    pub cell: Cell,
    pub area: f64,
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub timing: Vec<Timing>,
    pub max_capacitance: BTreeMap<String, f64>,
    pub max_transition: f64,
}

pub struct Timing {
    pub arc: Arc,
    pub template: String,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

pub fn assemble(setting: &Setting, index: usize, surfaces: &[&Surface], capacitance: &BTreeMap<String, (f64, f64)>, left_out: &[usize]) -> Result<Content> {
    let header = &setting.kit.header;
    let cell = &setting.cells[index];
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
        timing.push(Timing { arc: arc.clone(), template: rise.template.clone(), cell_rise, cell_fall, rise_transition, fall_transition });
    }
    for pin in cell.inputs() {
        if !capacitance.contains_key(&pin) {
            return run(format!("{}: {pin} has no measured capacitance", cell.name));
        }
    }
    let max_transition = header.default_max_transition;
    let mut max_capacitance = BTreeMap::new();
    for output in cell.outputs() {
        let tables: Vec<&Table> = timing
            .iter()
            .filter(|found| found.arc.pin == output.name)
            .flat_map(|found| [&found.rise_transition, &found.fall_transition])
            .collect();
        if tables.is_empty() {
            return run(format!("{} {}: every arc to the output is left out", cell.name, output.name));
        }
        let limit = table::max_capacitance(&tables, max_transition, max_transition)
            .map_err(|error| Error::Run(format!("{} {}: max_capacitance: {error}", cell.name, output.name)))?;
        max_capacitance.insert(output.name.clone(), limit);
    }
    Ok(Content { cell: cell.clone(), area: setting.areas[index], capacitance: capacitance.clone(), timing, max_capacitance, max_transition })
}
