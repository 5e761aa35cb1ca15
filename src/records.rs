use std::fs;
use std::path::Path;

use crate::error::{Error, Result};

/// One failed deck or measurement, as build/misses.csv keeps it.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub point: String,
    pub deck: String,
    pub message: String,
}

/// Index points that refinement added to one output edge of one arc.
#[derive(Debug, Clone)]
pub struct Refined {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub slews: usize,
    pub loads: usize,
    /// intervals whose predicted error still passes the bound after the last pass
    pub flagged: usize,
}

#[derive(Debug, Clone)]
pub struct RunRecord {
    pub stage: String,
    pub cell: String,
    pub corner: String,
    pub deck: String,
    pub points: usize,
    pub seconds: f64,
}

pub fn write_misses(path: &Path, misses: &[Miss]) -> Result<()> {
    let quote = |text: &str| format!("\"{}\"", text.replace('"', "\"\""));
    let mut text = String::from("cell,corner,arc,point,deck,message\n");
    for miss in misses {
        text += &[&miss.cell, &miss.corner, &miss.arc, &miss.point, &miss.deck, &miss.message].map(|field| quote(field)).join(",");
        text.push('\n');
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

pub fn write_refined(path: &Path, refined: &[Refined]) -> Result<()> {
    let mut text = String::from("cell,corner,arc,added_input_net_transition,added_total_output_net_capacitance,still_flagged\n");
    for record in refined {
        text += &format!("{},{},{},{},{},{}\n", record.cell, record.corner, record.arc, record.slews, record.loads, record.flagged);
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

pub fn write_runs(path: &Path, runs: &[RunRecord]) -> Result<()> {
    let mut text = String::from("stage,cell,corner,deck,points,seconds\n");
    for record in runs {
        text += &format!("{},{},{},{},{},{:.2}\n", record.stage, record.cell, record.corner, record.deck, record.points, record.seconds);
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}
