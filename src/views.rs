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
            if name.starts_with(&format!("{cell}_")) && name.ends_with(".svg") {
                let _ = fs::remove_file(entry.path());
            }
        }
    }
}
