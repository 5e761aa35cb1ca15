use std::fs;
use std::path::{Path, PathBuf};

use crate::cells::Cell;
use crate::error::{setup, Error, Result};
use crate::header::Kit;
use crate::kit;
use crate::liberty;
use crate::verilog;

// the run that remakes one cell's Verilog model and plots from its written library
pub fn command_line(cell: &str, corner: &str) -> String {
    format!("tilk views --cells {cell} --corners {corner}")
}

pub fn library_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("liberty").join(corner).join(format!("{cell}.lib"))
}

pub fn verilog_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("verilog").join(corner).join(format!("{cell}.v"))
}

pub fn plot_folder(build: &Path, corner: &str) -> PathBuf {
    build.join("plots").join(corner)
}

fn create(folder: &Path) -> Result<()> {
    fs::create_dir_all(folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))
}

/// The Verilog model of one written library, its delays read back from the file.
pub fn verilog_text(cell: &Cell, kit: &Kit, kit_verilog: &(String, String), library: &Path, corner: &str) -> Result<String> {
    let file = library.display().to_string();
    let parsed = liberty::read(library)?;
    let Some(group) = parsed.groups("cell").find(|group| group.names == [cell.name.clone()]) else {
        return setup(format!("{file}: no cell {}", cell.name));
    };
    let Some(kit_cell) = kit.cells.get(&cell.name) else {
        return setup(format!("{}: no cell {}", kit.path.display(), cell.name));
    };
    let paths = verilog::paths(group, kit_cell, &file)?;
    let ports = kit::module_ports(&kit_verilog.1, &kit_verilog.0, &cell.name)?;
    let name = parsed.names.first().cloned().unwrap_or_default();
    verilog::model(cell, &ports, &paths, &name, &command_line(&cell.name, corner))
}

pub fn read_kit_verilog() -> Result<(String, String)> {
    let path = kit::verilog_models()?;
    let text = fs::read_to_string(&path).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
    Ok((path.display().to_string(), text))
}

/// Verilog and plots of the cells written at one corner.
pub fn write(build: &Path, corner: &str, cells: &[Cell], kit: &Kit, kit_verilog: &(String, String)) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    let verilog_folder = build.join("verilog").join(corner);
    let plots = plot_folder(build, corner);
    create(&verilog_folder)?;
    create(&plots)?;
    for cell in cells {
        // an arc left out since an earlier run keeps no plot
        remove(build, corner, &cell.name);
        let library = library_path(build, corner, &cell.name);
        let path = verilog_path(build, corner, &cell.name);
        let text = verilog_text(cell, kit, kit_verilog, &library, corner)?;
        fs::write(&path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
        written.push(path);
        written.extend(crate::plot::write(&library, &plots)?);
    }
    Ok(written)
}

/// A lost cell keeps no earlier view at its corner.
pub fn remove(build: &Path, corner: &str, cell: &str) {
    let _ = fs::remove_file(verilog_path(build, corner, cell));
    if let Ok(entries) = fs::read_dir(plot_folder(build, corner)) {
        for entry in entries.flatten() {
            let name = entry.file_name().to_string_lossy().to_string();
            // pins are upper case, so a longer cell name that starts with this one keeps its plots
            let arc = name.strip_prefix(&format!("{cell}_")).and_then(|rest| rest.strip_suffix(".svg"));
            if arc.is_some_and(|arc| arc.starts_with(|letter: char| letter.is_ascii_uppercase())) {
                let _ = fs::remove_file(entry.path());
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_removed_cell_takes_only_its_own_views() {
        let build = std::env::temp_dir().join(format!("tilk-views-{}", std::process::id()));
        let plots = plot_folder(&build, "tt");
        fs::create_dir_all(&plots).unwrap();
        fs::create_dir_all(build.join("verilog/tt")).unwrap();
        let names = ["inv_1_A_Y.svg", "inv_1_SLEEP_B_Y.svg", "inv_16_A_Y.svg", "inv_1_lp_A_Y.svg", "inv_1_A_Y.png"];
        for name in names {
            fs::write(plots.join(name), "").unwrap();
        }
        fs::write(verilog_path(&build, "tt", "inv_1"), "").unwrap();
        fs::write(verilog_path(&build, "tt", "inv_16"), "").unwrap();
        remove(&build, "tt", "inv_1");
        let mut left: Vec<String> = fs::read_dir(&plots).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
        left.sort();
        assert_eq!(left, ["inv_16_A_Y.svg", "inv_1_A_Y.png", "inv_1_lp_A_Y.svg"]);
        assert!(!verilog_path(&build, "tt", "inv_1").exists() && verilog_path(&build, "tt", "inv_16").exists());
        fs::remove_dir_all(&build).unwrap();
    }
}
