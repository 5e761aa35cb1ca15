use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::cells::Cell;
use crate::error::{setup, Error, Result};
use crate::function;
use crate::liberty::{self, Group, Item};

const TEMPLATES: [&str; 2] = ["lu_table_template", "power_lut_template"];

// ABC's Liberty reader refuses a library of fewer cell classes (distinct functions) than this, and its mapping stops
// without an inverter and a buffer among them
pub const LEAST_CLASSES: usize = 3;
const INVERTER: (usize, [bool; 2]) = (1, [true, false]);
const BUFFER: (usize, [bool; 2]) = (1, [false, true]);

#[derive(Debug)]
pub struct Merged {
    pub text: String,
    pub cells: Vec<String>,
    pub classes: usize,
}

pub fn command_line(folder: &Path, out: &Path) -> String {
    format!("tilk merge {} {}", folder.display(), out.display())
}

fn is_template(item: &Item) -> bool {
    matches!(item, Item::Group(group) if TEMPLATES.contains(&group.kind.as_str()))
}

fn is_cell(item: &Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == "cell")
}

fn label(item: &Item) -> String {
    match item {
        Item::Simple { name, .. } | Item::Complex { name, .. } => name.clone(),
        Item::Group(group) => format!("{} ({})", group.kind, group.names.join(",")),
    }
}

fn libraries(folder: &Path) -> Result<Vec<PathBuf>> {
    let entries = std::fs::read_dir(folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    let mut found = Vec::new();
    for entry in entries {
        let path = entry.map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?.path();
        if path.extension().is_some_and(|extension| extension == "lib") {
            found.push(path);
        }
    }
    if found.is_empty() {
        return setup(format!("{}: no .lib file to merge", folder.display()));
    }
    found.sort();
    Ok(found)
}

// library names are CELL__CORNER, and every file must be of one corner
fn corner(library: &Group, file: &str) -> Result<String> {
    let name = library.names.first().map(String::as_str).unwrap_or("");
    match name.rsplit_once("__") {
        Some((_, corner)) if !corner.is_empty() => Ok(corner.to_string()),
        _ => setup(format!("{file}: the library name \"{name}\" does not end in __CORNER")),
    }
}

fn same_header(header: &[&Item], first: &[&Item], file: &str, first_file: &str) -> Result<()> {
    for place in 0..header.len().max(first.len()) {
        match (header.get(place), first.get(place)) {
            (Some(item), Some(other)) if item == other => {}
            (Some(item), Some(_)) => return setup(format!("{file}: the header attribute {} differs from {first_file}", label(item))),
            (Some(item), None) => return setup(format!("{file}: the header attribute {} is not in {first_file}", label(item))),
            (None, Some(other)) => return setup(format!("{file}: the header attribute {} of {first_file} is missing", label(other))),
            (None, None) => unreachable!("a place within the longer header"),
        }
    }
    Ok(())
}

fn direction(pin: &Group) -> &str {
    pin.simple("direction").unwrap_or("")
}

// the cell's class for ABC: its input count and the truth table of its one output over the inputs in order
fn class(cell: &Group, stated: &[Cell], file: &str) -> Result<(usize, Vec<bool>)> {
    let name = cell.names.join(",");
    let pins: Vec<(&String, &Group)> = cell.groups("pin").flat_map(|pin| pin.names.iter().map(move |name| (name, pin))).collect();
    let inputs: Vec<String> = pins.iter().filter(|(_, pin)| direction(pin) == "input").map(|(name, _)| (*name).clone()).collect();
    let outputs: Vec<&(&String, &Group)> = pins.iter().filter(|(_, pin)| direction(pin) == "output").collect();

    // ABC skips a cell of two outputs or none without failing
    let [(output, pin)] = outputs.as_slice() else {
        return setup(format!("{file}: cell {name} has {} output pins, and ABC maps cells of exactly one", outputs.len()));
    };
    let Some(text) = pin.simple("function") else {
        return setup(format!("{file}: cell {name}: pin {output} has no function"));
    };
    let expr = function::parse(text).map_err(|error| Error::Setup(format!("{file}: cell {name}: pin {output}: {error}")))?;
    if let Some(stranger) = expr.pins().into_iter().find(|pin| !inputs.contains(pin)) {
        return setup(format!("{file}: cell {name}: the function \"{text}\" of {output} names {stranger}, which is no input pin of the cell"));
    }
    if inputs.len() > 16 {
        return setup(format!("{file}: cell {name} has {} inputs, and its class is found by enumeration up to 16", inputs.len()));
    }
    let table: Vec<bool> = function::input_states(&inputs).iter().map(|state| expr.value(state)).collect();

    // a valid function other than the cell file's would map silently wherever ABC does not place the cell
    let Some(stated) = stated.iter().find(|cell| cell.name == name) else {
        return setup(format!("{file}: cell {name} is not in the cell file"));
    };
    let stated_inputs = stated.inputs();
    let mut sorted = inputs.clone();
    sorted.sort();
    let mut stated_sorted = stated_inputs.clone();
    stated_sorted.sort();
    let stated_output = stated.outputs().into_iter().find(|pin| pin.name == **output);
    let (true, Some(stated_output)) = (sorted == stated_sorted, stated_output) else {
        return setup(format!("{file}: cell {name} has other pins than the cell file's"));
    };
    let stated_function = stated.function(stated_output)?;
    if function::input_states(&inputs).iter().any(|state| expr.value(state) != stated_function.value(state)) {
        return setup(format!("{file}: cell {name}: the function \"{text}\" of {output} differs from the cell file's \"{}\"", stated_function.liberty()));
    }
    Ok((inputs.len(), table))
}

/// One library of every cell in the folder's libraries, for ABC.
pub fn merge(folder: &Path, out: &Path, stated: &[Cell]) -> Result<Merged> {
    let paths = libraries(folder)?;
    let stem = out.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
    let mut first: Option<(String, Group, String)> = None;
    let mut templates: Vec<(Group, String)> = Vec::new();
    let mut cells: BTreeMap<String, (Group, String)> = BTreeMap::new();
    let mut classes = BTreeSet::new();
    for path in &paths {
        let file = path.display().to_string();
        let library = liberty::read(path)?;
        let corner = corner(&library, &file)?;

        // header against the first file's
        let header: Vec<&Item> = library.items.iter().filter(|item| !is_template(item) && !is_cell(item)).collect();
        if let Some((first_file, first_library, first_corner)) = &first {
            if corner != *first_corner {
                return setup(format!("{file}: the library is of corner {corner}, and {first_file} of {first_corner}"));
            }
            let first_header: Vec<&Item> = first_library.items.iter().filter(|item| !is_template(item) && !is_cell(item)).collect();
            same_header(&header, &first_header, &file, first_file)?;
        }

        // templates, one of each name
        for item in library.items.iter().filter(|item| is_template(item)) {
            let Item::Group(template) = item else { unreachable!("a template is a group") };
            match templates.iter().find(|(known, _)| known.kind == template.kind && known.names == template.names) {
                Some((known, _)) if known == template => {}
                Some((_, known_file)) => {
                    return setup(format!("{file}: {} ({}) differs from the one in {known_file}", template.kind, template.names.join(",")));
                }
                None => templates.push((template.clone(), file.clone())),
            }
        }

        // cells
        let mut found = 0;
        for cell in library.groups("cell") {
            let name = cell.names.join(",");
            if let Some((_, other)) = cells.get(&name) {
                return setup(format!("{file}: cell {name} is also in {other}"));
            }
            classes.insert(class(cell, stated, &file)?);
            cells.insert(name, (cell.clone(), file.clone()));
            found += 1;
        }
        if found == 0 {
            return setup(format!("{file}: no cell"));
        }
        if first.is_none() {
            first = Some((file, library, corner));
        }
    }
    if classes.len() < LEAST_CLASSES {
        return setup(format!(
            "{}: the cells fall in {} cell classes (distinct functions), and ABC refuses a library of fewer than {LEAST_CLASSES}",
            folder.display(),
            classes.len()
        ));
    }
    for (class, name) in [(INVERTER, "an inverter"), (BUFFER, "a buffer")] {
        if !classes.contains(&(class.0, class.1.to_vec())) {
            return setup(format!("{}: no cell is {name}, and ABC stops without one", folder.display()));
        }
    }

    // the first header with every template where its own stood, then the cells by name
    let Some((_, library, corner)) = first else { unreachable!("at least one library was read") };
    let mut items = Vec::new();
    let mut placed = false;
    for item in library.items {
        if is_cell(&item) {
            continue;
        }
        if is_template(&item) {
            if !placed {
                items.extend(templates.iter().map(|(template, _)| Item::Group(template.clone())));
                placed = true;
            }
            continue;
        }
        items.push(item);
    }
    if !placed {
        items.extend(templates.iter().map(|(template, _)| Item::Group(template.clone())));
    }
    let names: Vec<String> = cells.keys().cloned().collect();
    items.extend(cells.into_values().map(|(cell, _)| Item::Group(cell)));
    let merged = Group { kind: "library".into(), names: vec![format!("{stem}__{corner}")], items, line: 0 };
    let text = format!("/* Generated by {}; written by Tilk, not by hand. */\n{}", command_line(folder, out), merged.to_liberty());
    Ok(Merged { text, cells: names, classes: classes.len() })
}

pub fn write(folder: &Path, out: &Path, stated: &[Cell]) -> Result<Merged> {
    let merged = merge(folder, out, stated)?;
    if let Some(parent) = out.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).map_err(|error| Error::Setup(format!("{}: {error}", parent.display())))?;
    }
    std::fs::write(out, &merged.text).map_err(|error| Error::Setup(format!("{}: {error}", out.display())))?;
    Ok(merged)
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "    delay_model : \"table_lookup\";\n    nom_voltage : 1.8000000000;\n";

    fn template(name: &str, size: usize) -> String {
        let index: Vec<String> = (1..=size).map(|place| place.to_string()).collect();
        format!("    lu_table_template (\"{name}\") {{\n        variable_1 : \"input_net_transition\";\n        index_1(\"{}\");\n    }}\n", index.join(", "))
    }

    fn cell(name: &str, inputs: &[&str], function: &str) -> String {
        let mut pins: Vec<String> = inputs.iter().map(|pin| format!("        pin (\"{pin}\") {{\n            direction : \"input\";\n        }}\n")).collect();
        pins.push(format!("        pin (\"X\") {{\n            direction : \"output\";\n            function : \"{function}\";\n        }}\n"));
        format!("    cell (\"{name}\") {{\n{}    }}\n", pins.concat())
    }

    fn library(name: &str, header: &str, templates: &[String], cell: &str) -> String {
        format!("library (\"{name}__tt_025C_1v80\") {{\n{header}{}{cell}}}\n", templates.concat())
    }

    // a folder of this test process holding each (file, text)
    fn folder(name: &str, files: &[(&str, String)]) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("tilk-merge-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        for (file, text) in files {
            std::fs::write(folder.join(file), text).unwrap();
        }
        folder
    }

    // read in the order buf, inv, iso, with the given header in iso.lib
    fn three(header: &str, buffer_function: &str, isolation_function: &str) -> Vec<(&'static str, String)> {
        vec![
            ("inv.lib", library("inv", HEADER, &[template("del_1_7", 7)], &cell("inv", &["A"], "(!A)"))),
            ("buf.lib", library("buf", HEADER, &[template("del_1_7", 7), template("del_1_9", 9)], &cell("buf", &["A"], buffer_function))),
            ("iso.lib", library("iso", header, &[template("del_1_8", 8)], &cell("iso", &["A", "SLEEP"], isolation_function))),
        ]
    }

    // the cell file of the libraries' cells, with the functions that it states
    fn stated(functions: &[(&str, &[&str], &str)]) -> Vec<Cell> {
        let mut text = String::new();
        for (name, inputs, function) in functions {
            text.push_str(&format!("[[cell]]\nname = \"{name}\"\npg_pin = [{{ name = \"VPWR\", pg_type = \"primary_power\" }}, {{ name = \"VGND\", pg_type = \"primary_ground\" }}]\npin = [\n"));
            for input in *inputs {
                text.push_str(&format!("  {{ name = \"{input}\", direction = \"input\", related_power_pin = \"VPWR\", related_ground_pin = \"VGND\" }},\n"));
            }
            text.push_str(&format!("  {{ name = \"X\", direction = \"output\", function = \"{function}\", related_power_pin = \"VPWR\", related_ground_pin = \"VGND\" }},\n]\n"));
        }
        crate::cells::parse(&text, "cells.toml").unwrap()
    }

    // the cell file of three()'s usual functions
    fn usual() -> Vec<Cell> {
        stated(&[("inv", &["A"], "!A"), ("buf", &["A"], "A"), ("iso", &["A", "SLEEP"], "A&!SLEEP")])
    }

    fn failure(name: &str, files: &[(&str, String)]) -> String {
        failure_against(name, files, &usual())
    }

    fn failure_against(name: &str, files: &[(&str, String)], cells: &[Cell]) -> String {
        let folder = folder(name, files);
        let found = merge(&folder, &folder.join("lpflow.lib"), cells);
        std::fs::remove_dir_all(&folder).unwrap();
        match found {
            Ok(merged) => panic!("merged\n{}", merged.text),
            Err(error) => error.to_string(),
        }
    }

    #[test]
    fn equal_headers_merge() {
        let folder = folder("equal", &three(HEADER, "(A)", "(A&!SLEEP)"));
        let out = folder.join("lpflow.lib");
        let merged = write(&folder, &out, &usual()).unwrap();
        assert_eq!(merged.cells, ["buf", "inv", "iso"]);
        assert_eq!(merged.classes, 3);

        let text = std::fs::read_to_string(&out).unwrap();
        assert_eq!(text.lines().next().unwrap(), format!("/* Generated by tilk merge {} {}; written by Tilk, not by hand. */", folder.display(), out.display()));
        let library = liberty::parse(&text, "lpflow.lib").unwrap();
        assert_eq!(library.names, ["lpflow__tt_025C_1v80"]);
        assert_eq!(library.simple("nom_voltage"), Some("1.8000000000"));
        let templates: Vec<String> = library.groups("lu_table_template").map(|group| group.names[0].clone()).collect();
        assert_eq!(templates, ["del_1_7", "del_1_9", "del_1_8"]);
        let cells: Vec<String> = library.groups("cell").map(|group| group.names[0].clone()).collect();
        assert_eq!(cells, ["buf", "inv", "iso"]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn unequal_header_fails() {
        let other = "    delay_model : \"table_lookup\";\n    nom_voltage : 1.6000000000;\n";
        let found = failure("header", &three(other, "(A)", "(A&!SLEEP)"));
        assert!(found.contains("iso.lib: the header attribute nom_voltage differs from ") && found.ends_with("buf.lib"), "{found}");

        // the first file read is the odd one
        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files[1].1 = files[1].1.replace("1.8000000000", "1.6000000000");
        let found = failure("header-first", &files);
        assert!(found.contains("inv.lib: the header attribute nom_voltage differs from ") && found.ends_with("buf.lib"), "{found}");

        let found = failure("header-short", &three("    delay_model : \"table_lookup\";\n", "(A)", "(A&!SLEEP)"));
        assert!(found.contains("iso.lib: the header attribute nom_voltage of ") && found.ends_with(" is missing"), "{found}");
        let longer = format!("{HEADER}    nom_temperature : 25.0000000000;\n");
        let found = failure("header-long", &three(&longer, "(A)", "(A&!SLEEP)"));
        assert!(found.contains("iso.lib: the header attribute nom_temperature is not in "), "{found}");
    }

    #[test]
    fn another_corner_fails() {
        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files[2].1 = files[2].1.replace("__tt_025C_1v80", "__ss_100C_1v60");
        let found = failure("corner", &files);
        assert!(found.contains("iso.lib: the library is of corner ss_100C_1v60"), "{found}");
    }

    #[test]
    fn conflicting_template_fails() {
        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files[2].1 = library("iso", HEADER, &[template("del_1_7", 8)], &cell("iso", &["A", "SLEEP"], "(A&!SLEEP)"));
        let found = failure("template", &files);
        assert!(found.contains("iso.lib: lu_table_template (del_1_7) differs from the one in ") && found.ends_with("buf.lib"), "{found}");
    }

    #[test]
    fn garbled_function_fails() {
        let found = failure("garbled", &three(HEADER, "(A)", "(A&!)"));
        assert!(found.contains("iso.lib: cell iso: pin X: function \"(A&!)\""), "{found}");
    }

    #[test]
    fn function_of_a_missing_pin_fails() {
        let found = failure("stranger", &three(HEADER, "(A)", "(A&!SLEEP_B)"));
        assert!(found.contains("iso.lib: cell iso: the function \"(A&!SLEEP_B)\" of X names SLEEP_B, which is no input pin"), "{found}");
    }

    #[test]
    fn missing_function_and_two_outputs_fail() {
        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files[0].1 = files[0].1.replace("            function : \"(!A)\";\n", "");
        assert!(failure("no-function", &files).contains("inv.lib: cell inv: pin X has no function"));

        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files[0].1 = files[0].1.replace("        pin (\"X\")", "        pin (\"Y\") {\n            direction : \"output\";\n            function : \"A\";\n        }\n        pin (\"X\")");
        assert!(failure("two-outputs", &files).contains("inv.lib: cell inv has 2 output pins"));
    }

    #[test]
    fn two_classes_fail_and_three_pass() {
        let two = stated(&[("inv", &["A"], "!A"), ("buf", &["A"], "!A"), ("iso", &["A", "SLEEP"], "A&!SLEEP")]);
        let found = failure_against("two", &three(HEADER, "(!A)", "(A&!SLEEP)"), &two);
        assert!(found.ends_with("the cells fall in 2 cell classes (distinct functions), and ABC refuses a library of fewer than 3"), "{found}");

        // the same function over other pin names is the same class
        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files.push(("iso_b.lib", library("iso_b", HEADER, &[], &cell("iso_b", &["D", "E"], "(D&!E)"))));
        let folder = folder("four", &files);
        let mut cells = usual();
        cells.extend(stated(&[("iso_b", &["D", "E"], "(D&!E)")]));
        assert_eq!(merge(&folder, &folder.join("lpflow.lib"), &cells).unwrap().classes, 3);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_cell_twice_fails() {
        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files.push(("inv_again.lib", files[0].1.clone()));
        assert!(failure("twice", &files).contains("inv_again.lib: cell inv is also in "));
    }

    #[test]
    fn missing_or_empty_folder_fails() {
        let missing = std::env::temp_dir().join(format!("tilk-merge-none-{}", std::process::id()));
        let found = merge(&missing, Path::new("lpflow.lib"), &[]).unwrap_err().to_string();
        assert!(found.starts_with(&missing.display().to_string()), "{found}");

        let found = failure("empty", &[("notes.txt", "no library".to_string())]);
        assert!(found.ends_with("no .lib file to merge"), "{found}");

        let found = failure("garbled-file", &[("inv.lib", "library (\"inv__tt_025C_1v80\") {\n".to_string())]);
        assert!(found.contains("inv.lib:1: library group opened here is not closed"), "{found}");
    }
    #[test]
    fn a_function_other_than_the_cell_files_fails() {
        // valid, and of three classes, but not what the cell file states; and one that leaves out an input
        for (function, expected) in [("(A&SLEEP)", "the function \"(A&SLEEP)\" of X differs from the cell file's \"(A&!SLEEP)\""), ("(!A)", "differs from the cell file's")] {
            let files = three(HEADER, "(A)", function);
            let folder = folder("stated", &files);
            let cells = stated(&[("inv", &["A"], "!A"), ("buf", &["A"], "A"), ("iso", &["A", "SLEEP"], "A&!SLEEP")]);
            let found = merge(&folder, &folder.join("lpflow.lib"), &cells).unwrap_err().to_string();
            std::fs::remove_dir_all(&folder).unwrap();
            assert!(found.contains(expected), "{function}: {found}");
        }

        // a cell that the cell file lacks, and one whose pins differ
        let files = three(HEADER, "(A)", "(A&!SLEEP)");
        let folder = folder("unstated", &files);
        let found = merge(&folder, &folder.join("lpflow.lib"), &stated(&[("inv", &["A"], "!A"), ("buf", &["A"], "A")])).unwrap_err().to_string();
        assert!(found.contains("cell iso is not in the cell file"), "{found}");
        let cells = stated(&[("inv", &["A"], "!A"), ("buf", &["A"], "A"), ("iso", &["A", "SLEEP_B"], "A&SLEEP_B")]);
        let found = merge(&folder, &folder.join("lpflow.lib"), &cells).unwrap_err().to_string();
        assert!(found.contains("cell iso has other pins than the cell file's"), "{found}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn three_classes_without_an_inverter_or_a_buffer_fail() {
        let or_not = ("orn.lib", library("orn", HEADER, &[], &cell("orn", &["A", "SLEEP_B"], "(A|!SLEEP_B)")));
        let orn = ("orn", &["A", "SLEEP_B"][..], "A|!SLEEP_B");
        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files.remove(0);
        files.push(or_not.clone());
        let folder_buf = folder("no-inverter", &files);
        let cells = stated(&[("buf", &["A"], "A"), ("iso", &["A", "SLEEP"], "A&!SLEEP"), orn]);
        let found = merge(&folder_buf, &folder_buf.join("lpflow.lib"), &cells).unwrap_err().to_string();
        assert!(found.ends_with("no cell is an inverter, and ABC stops without one"), "{found}");
        std::fs::remove_dir_all(&folder_buf).unwrap();

        let mut files = three(HEADER, "(A)", "(A&!SLEEP)");
        files.remove(1);
        files.push(or_not);
        let folder_inv = folder("no-buffer", &files);
        let cells = stated(&[("inv", &["A"], "!A"), ("iso", &["A", "SLEEP"], "A&!SLEEP"), orn]);
        let found = merge(&folder_inv, &folder_inv.join("lpflow.lib"), &cells).unwrap_err().to_string();
        assert!(found.ends_with("no cell is a buffer, and ABC stops without one"), "{found}");
        std::fs::remove_dir_all(&folder_inv).unwrap();
    }
}
