use std::fs;
use std::path::Path;

use crate::error::{Error, Result};
use crate::refine::Judged;

#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub point: String,
    pub deck: String,
    pub message: String,
}

#[derive(Debug, Clone)]
pub struct Refined {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub slews: usize,
    pub loads: usize,
    // intervals still flagged after the last pass
    pub flagged: usize,
    pub places: usize,
    pub worst: Option<Judged>,
}

#[derive(Debug, Clone)]
pub struct RunRecord {
    pub stage: String,
    pub cell: String,
    pub corner: String,
    pub deck: String,
    pub points: usize,
    // transients run again with a longer stop
    pub reruns: u32,
    pub seconds: f64,
}

pub fn lost_cells(misses: &[Miss]) -> Vec<(String, String)> {
    let mut cells: Vec<(String, String)> = Vec::new();
    for miss in misses {
        let key = (miss.cell.clone(), miss.corner.clone());
        if !cells.contains(&key) {
            cells.push(key);
        }
    }
    cells
}

pub fn left_out(refined: &[Refined]) -> Vec<&Refined> {
    refined.iter().filter(|record| record.worst.as_ref().is_some_and(Judged::missed)).collect()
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
    let mut text = String::from(
        "cell,corner,arc,added_input_net_transition,added_total_output_net_capacitance,still_flagged,places_simulated,\
         worst_table,worst_input_net_transition,worst_total_output_net_capacitance,worst_error_pct,worst_error_ps,left_out\n",
    );
    for record in refined {
        text += &format!("{},{},{},{},{},{},{},", record.cell, record.corner, record.arc, record.slews, record.loads, record.flagged, record.places);
        text += &match &record.worst {
            Some(worst) => format!(
                "{},{},{},{:.3},{:.3},{}\n",
                worst.table,
                worst.slew,
                worst.load,
                worst.error_pct,
                worst.error_seconds * 1e12,
                if worst.missed() { "yes" } else { "no" }
            ),
            None => ",,,,,no\n".to_string(),
        };
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

pub fn write_runs(path: &Path, runs: &[RunRecord]) -> Result<()> {
    let mut text = String::from("stage,cell,corner,deck,points,reruns,seconds\n");
    for record in runs {
        text += &format!("{},{},{},{},{},{},{:.2}\n", record.stage, record.cell, record.corner, record.deck, record.points, record.reruns, record.seconds);
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn miss(cell: &str, corner: &str, deck: &str) -> Miss {
        let text = String::new();
        Miss { cell: cell.into(), corner: corner.into(), arc: text.clone(), point: text.clone(), deck: deck.into(), message: text }
    }

    #[test]
    fn cells_are_counted_once() {
        let inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
        let misses = [miss(inverter, "tt_025C_1v80", "a"), miss(inverter, "tt_025C_1v80", "b"), miss(inverter, "tt_025C_1v80", "c")];
        assert_eq!(lost_cells(&misses).len(), 1);
        let two = [miss(inverter, "tt_025C_1v80", "a"), miss(inverter, "ss_100C_1v60", "a"), miss(inverter, "tt_025C_1v80", "b")];
        assert_eq!(lost_cells(&two).len(), 2);
        assert!(lost_cells(&[]).is_empty());
    }

    fn refined(share: Option<f64>) -> Refined {
        let worst = share.map(|share| Judged { table: "cell_fall".into(), slew: 0.1, load: 0.01, error_pct: 5.0 * share, error_seconds: 1e-12, share });
        Refined { cell: "c".into(), corner: "tt_025C_1v80".into(), arc: "A to X fall".into(), slews: 0, loads: 0, flagged: 1, places: 1, worst }
    }

    #[test]
    fn refined_rows_keep_the_worst_place() {
        let folder = std::env::temp_dir().join(format!("tilk-refined-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("refined.csv");
        write_refined(&path, &[refined(Some(1.01)), refined(Some(0.99)), refined(None)]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let rows: Vec<&str> = text.lines().collect();
        assert_eq!(rows[0].split(',').count(), 13);
        assert!(rows[1].ends_with(",cell_fall,0.1,0.01,5.050,1.000,yes"), "{}", rows[1]);
        assert!(rows[2].ends_with(",no") && rows[3].ends_with(",1,1,,,,,,no"), "{text}");
        let refined = [refined(Some(1.01)), refined(Some(0.99)), refined(None)];
        assert_eq!(left_out(&refined).len(), 1);
        let _ = std::fs::remove_dir_all(folder);
    }
}
