#![allow(dead_code)]

use std::path::{Path, PathBuf};

use tilk::liberty::{Group, Item};

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

// an empty run folder of this test process
pub fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("tilk-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// the kit's subcircuit of a cell, each of whose ports a hand-written deck must tie
pub fn tied_subcircuit(cell: &str, tied: &[&str], deck: &str) -> tilk::kit::Subcircuit {
    let (file, text) = tilk::kit::read_netlist().unwrap();
    let found = tilk::kit::subcircuit(&text, &file, cell).unwrap();
    if let Some(port) = found.ports.iter().find(|port| !tied.contains(&port.as_str())) {
        panic!("{cell}: {deck} leaves the port {port} open");
    }
    found
}

// the group of one kind and first name under a parent
pub fn named<'a>(parent: &'a Group, kind: &'a str, name: &str, file: &str) -> Result<&'a Group, String> {
    parent.groups(kind).find(|group| group.names.first().map(String::as_str) == Some(name)).ok_or(format!("{file}: no {kind} {name}"))
}

// the rows of numbers of an index or values attribute
pub fn numbers(item: Option<&Item>, what: &str, file: &str) -> Result<Vec<Vec<f64>>, String> {
    let Some(Item::Complex { values, .. }) = item else { return Err(format!("{file}: {what} is missing")) };
    values
        .iter()
        .map(|row| row.split(',').map(|entry| tilk::liberty::number(entry).ok_or(format!("{file}: {what} entry {entry:?} is no number"))).collect())
        .collect()
}
