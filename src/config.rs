use std::path::Path;

use crate::error::{setup, Result};

/// What Tilk reads of a signoff configuration: its name, the cells of [library] and each corner with whether it
/// names a lib.
#[derive(Debug, Clone, PartialEq)]
pub struct Configuration {
    pub name: String,
    pub cells: Vec<String>,
    pub corners: Vec<(String, bool)>,
}

impl Configuration {
    // the configuration judges this cell at this corner
    pub fn judges(&self, cell: &str, corner: &str) -> bool {
        self.cells.iter().any(|found| found == cell) && self.corners.iter().any(|(found, has_lib)| found == corner && *has_lib)
    }
}

// signoff names a configuration by its name key, else by its file's name
pub fn parse(text: &str, file: &str) -> Result<Configuration> {
    let value: toml::Value = toml::from_str(text).or_else(|error| setup(format!("{file}: {error}")))?;
    let name = match value.get("name") {
        Some(name) => match name.as_str() {
            Some(name) if !name.is_empty() => name.to_string(),
            _ => return setup(format!("{file}: name is not a string")),
        },
        None => match Path::new(file).file_stem().and_then(|stem| stem.to_str()) {
            Some(stem) if !stem.is_empty() => stem.to_string(),
            _ => return setup(format!("{file}: the file has no name")),
        },
    };

    let Some(corners) = value.get("corner").and_then(toml::Value::as_array) else { return setup(format!("{file} has no [[corner]]")) };
    let mut found = Vec::new();
    for corner in corners {
        let Some(corner_name) = corner.get("name").and_then(toml::Value::as_str) else { return setup(format!("{file}: a [[corner]] has no name")) };
        found.push((corner_name.to_string(), corner.get("lib").is_some()));
    }

    let mut cells = Vec::new();
    if let Some(listed) = value.get("library").and_then(|library| library.get("cells")) {
        let Some(listed) = listed.as_array() else { return setup(format!("{file}: library.cells is not a list")) };
        for cell in listed {
            let Some(cell) = cell.as_str() else { return setup(format!("{file}: library.cells holds {cell}, not a cell name")) };
            cells.push(cell.to_string());
        }
    }
    Ok(Configuration { name, cells, corners: found })
}

pub fn read(path: &Path) -> Result<Configuration> {
    let text = std::fs::read_to_string(path).or_else(|error| setup(format!("{}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CI: &str = "include = \"signoff/tilk.limits.toml\"\n\n[[corner]]\nname = \"tt\"\nlib = [\"a.lib\"]\n\n[[corner]]\nname = \"ss\"\n\n[library]\ncells = [\"inv\", \"buf\"]\n";

    #[test]
    fn name_cells_and_corners() {
        let found = parse(CI, "signoff/ci.toml").unwrap();
        assert_eq!(found.name, "ci");
        assert_eq!(found.cells, vec!["inv".to_string(), "buf".to_string()]);
        assert_eq!(found.corners, vec![("tt".to_string(), true), ("ss".to_string(), false)]);
        assert!(found.judges("buf", "tt") && !found.judges("buf", "ss") && !found.judges("nand", "tt"));
        assert_eq!(parse(&format!("name = \"tilk-ci\"\n{CI}"), "signoff/ci.toml").unwrap().name, "tilk-ci");
    }

    #[test]
    fn garbled_configurations_fail() {
        for text in [
            "[library]\ncells = [\"inv\"]\n".to_string(),
            "[[corner]]\nlib = [\"a.lib\"]\n".to_string(),
            CI.replace("cells = [\"inv\", \"buf\"]", "cells = \"inv\""),
            CI.replace("\"buf\"", "3"),
            format!("name = 3\n{CI}"),
            CI.replace("[[corner]]", "[[corner]"),
        ] {
            assert!(parse(&text, "signoff/ci.toml").is_err(), "{text}");
        }
        assert!(read(Path::new("signoff/nokit.toml")).unwrap_err().to_string().contains("nokit.toml"));
    }
}
