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

// signoff names a configuration by its name key, else by its file's name; a name with a variable is refused, since
// its value comes from signoff's command line
pub fn parse(text: &str, file: &str) -> Result<Configuration> {
    let value: toml::Value = toml::from_str(text).or_else(|error| setup(format!("{file}: {error}")))?;
    let name = match value.get("name") {
        Some(name) => match name.as_str() {
            Some(name) if !name.is_empty() && !name.contains('$') => name.to_string(),
            _ => return setup(format!("{file}: name is not a plain string")),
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

// included files add up, as signoff reads them, with paths from the project's root
pub fn read(path: &Path) -> Result<Configuration> {
    let text = std::fs::read_to_string(path).or_else(|error| setup(format!("{}: {error}", path.display())))?;
    let file = path.display().to_string();
    let value: toml::Value = toml::from_str(&text).or_else(|error| setup(format!("{file}: {error}")))?;
    let mut merged = value.as_table().cloned().unwrap_or_default();
    let included: Vec<String> = match value.get("include") {
        None => Vec::new(),
        Some(toml::Value::String(one)) => vec![one.clone()],
        Some(toml::Value::Array(many)) => many.iter().map(|one| one.as_str().map(str::to_string)).collect::<Option<_>>().ok_or(crate::error::Error::Setup(format!("{file}: include holds a value that is no path")))?,
        Some(_) => return setup(format!("{file}: include is no path")),
    };
    for include in included {
        let text = std::fs::read_to_string(&include).or_else(|error| setup(format!("{file}: include {include}: {error}")))?;
        let value: toml::Value = toml::from_str(&text).or_else(|error| setup(format!("{include}: {error}")))?;
        for (key, part) in value.as_table().cloned().unwrap_or_default() {
            match (merged.get_mut(&key), part) {
                (Some(toml::Value::Array(list)), toml::Value::Array(more)) => list.extend(more),
                (Some(toml::Value::Table(table)), toml::Value::Table(more)) => {
                    for (inner, part) in more {
                        if table.contains_key(&inner) {
                            return setup(format!("{file}: {include} sets {key}.{inner} again"));
                        }
                        table.insert(inner, part);
                    }
                }
                (Some(_), _) if key != "include" => return setup(format!("{file}: {include} sets {key} again")),
                (Some(_), _) => {}
                (None, part) => {
                    merged.insert(key, part);
                }
            }
        }
    }
    parse(&toml::to_string(&toml::Value::Table(merged)).or_else(|error| setup(format!("{file}: {error}")))?, &file)
}

/// Every configuration in the folder of a file (the pending list's), which holds also the limits files that they
/// include.
pub fn beside(file: &Path) -> Result<Vec<Configuration>> {
    let folder = file.parent().filter(|parent| !parent.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let entries = std::fs::read_dir(folder).or_else(|error| setup(format!("{}: {error}", folder.display())))?;
    let mut paths: Vec<_> = entries.filter_map(|entry| entry.ok().map(|entry| entry.path())).collect();
    paths.retain(|path| {
        let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
        name.ends_with(".toml") && !name.ends_with(".limits.toml")
    });
    paths.sort();
    if paths.is_empty() {
        return setup(format!("{} holds no configuration", folder.display()));
    }
    paths.iter().map(|path| read(path)).collect()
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
        assert!(parse(&format!("name = \"tilk-$variant\"\n{CI}"), "signoff/ci.toml").is_err());
    }

    #[test]
    fn configurations_beside_a_file_leave_out_the_limits() {
        let folder = std::env::temp_dir().join(format!("tilk-beside-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(beside(&folder.join("pending")).unwrap_err().to_string().contains("no configuration"));
        std::fs::write(folder.join("tilk.limits.toml"), "kind = \"models\"\n").unwrap();
        std::fs::write(folder.join("pending"), "").unwrap();
        std::fs::write(folder.join("tilk.toml"), CI).unwrap();
        std::fs::write(folder.join("ci.toml"), CI).unwrap();
        let names: Vec<String> = beside(&folder.join("pending")).unwrap().into_iter().map(|found| found.name).collect();
        assert_eq!(names, vec!["ci".to_string(), "tilk".to_string()]);
        std::fs::write(folder.join("broken.toml"), "[[corner]\n").unwrap();
        assert!(beside(&folder.join("pending")).unwrap_err().to_string().contains("broken.toml"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn included_files_add_up() {
        let folder = std::env::temp_dir().join(format!("tilk-config-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let part = folder.join("part.toml");
        std::fs::write(&part, "kind = \"models\"\n\n[[corner]]\nname = \"ff\"\nlib = [\"f.lib\"]\n\n[library]\ncells = [\"nand\"]\n").unwrap();
        let main = folder.join("ci.toml");
        std::fs::write(&main, format!("include = \"{}\"\n\n[[corner]]\nname = \"tt\"\nlib = [\"a.lib\"]\n", part.display())).unwrap();
        let found = read(&main).unwrap();
        assert_eq!((found.name.as_str(), found.cells.clone()), ("ci", vec!["nand".to_string()]));
        assert_eq!(found.corners, vec![("tt".to_string(), true), ("ff".to_string(), true)]);

        // a key set twice, and an include that is missing
        std::fs::write(&main, format!("include = \"{}\"\nkind = \"cells\"\n", part.display())).unwrap();
        assert!(read(&main).unwrap_err().to_string().contains("sets kind again"));
        std::fs::write(&main, format!("include = [\"{}\", \"nokit.toml\"]\n", part.display())).unwrap();
        assert!(read(&main).unwrap_err().to_string().contains("nokit.toml"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
