use std::path::Path;

use crate::coupling::Found;
use crate::design::netlist::{Instance, Netlist};
use crate::design::sdc::Constraints;
use crate::design::sdf::{self, Iopath};
use crate::design::spef::{self, Fold, SpefNet};
use crate::design::victims::{self, NetResult};
use crate::error::{run, setup, Result};
use crate::liberty::{self, Group};
use crate::plan::Setting;
use crate::table::{self, Table};

/// The SPEF nets of the measured internal nets: the driver, every receiver and any output port on the net.
pub fn spef_nets(setting: &Setting, netlist: &Netlist, results: &[NetResult]) -> Vec<SpefNet> {
    results
        .iter()
        .map(|result| {
            let mut loads: Vec<(String, String)> = Vec::new();
            for instance in &netlist.instances {
                for (pin, connected) in &instance.pins {
                    if connected == &result.net && !victims::is_output(setting, &instance.cell, pin) {
                        loads.push((instance.name.clone(), pin.clone()));
                    }
                }
            }
            if netlist.outputs.contains(&result.net) {
                loads.push((String::new(), result.net.clone()));
            }
            SpefNet {
                name: result.net.clone(),
                driver: result.driver.clone(),
                loads,
                ground: result.ground,
                pins: result.pins,
                coupling: Some((result.aggressor.clone(), result.coupling)),
            }
        })
        .collect()
}

fn k_of(found: &Found<crate::victim::SearchResult>, net: &str, what: &str) -> Result<f64> {
    match found {
        Found::Value(result) => Ok(result.k_delay),
        Found::Miss(reason) => run(format!("the net {net} has no {what} factor: {reason}")),
    }
}

/// The k of each net that a folded file takes: the larger of its two edges' setup factors for the max file, the smaller
/// of its two edges' hold factors for the min file.
pub fn folds(results: &[NetResult]) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut smallest = Vec::new();
    let mut largest = Vec::new();
    for result in results {
        let (rise, fall) = (result.edge(true), result.edge(false));
        smallest.push(k_of(&rise.hold, &result.net, "hold")?.min(k_of(&fall.hold, &result.net, "hold")?));
        largest.push(k_of(&rise.setup, &result.net, "setup")?.max(k_of(&fall.setup, &result.net, "setup")?));
    }
    Ok((smallest, largest))
}

// the cell_rise and cell_fall tables of a cell's arc from a pin to its output in a written library
fn tables(library: &Group, file: &str, cell: &str, output: &str, related: &str) -> Result<(Table, Table)> {
    let Some(cell_group) = library.groups("cell").find(|found| found.names.first().map(String::as_str) == Some(cell)) else {
        return setup(format!("{file}: no cell {cell}"));
    };
    let Some(pin) = cell_group.groups("pin").find(|found| found.names.first().map(String::as_str) == Some(output)) else {
        return setup(format!("{file}: {cell} has no pin {output}"));
    };
    let timings: Vec<&Group> = pin
        .groups("timing")
        .filter(|timing| matches!(timing.item("related_pin"), Some(liberty::Item::Simple { value, .. }) if value.trim_matches('"') == related))
        .collect();
    let [timing] = timings.as_slice() else { return setup(format!("{file}: {cell} {output} has {} timing groups from {related}, and a lookup takes one", timings.len())) };
    let table_of = |kind: &str| -> Result<Table> {
        match timing.groups(kind).next() {
            Some(group) => table::read(group, file),
            None => setup(format!("{file}: {cell} {related} to {output} has no {kind}")),
        }
    };
    Ok((table_of("cell_rise")?, table_of("cell_fall")?))
}

/// An IOPATH for each arc of each instance: the stage's delay at the loads Cg + Cpin + k Cc for k = hold : 1 : setup of
/// its output edge and at the input transitions measured upstream, or at the output port's load.
pub fn iopaths(setting: &Setting, libraries: &Path, netlist: &Netlist, results: &[NetResult], constraints: &Constraints) -> Result<Vec<Iopath>> {
    let mut paths = Vec::new();
    for instance in &netlist.instances {
        paths.extend(instance_paths(setting, libraries, netlist, instance, results, constraints)?);
    }
    Ok(paths)
}

/// The IOPATHs of one instance.
pub fn instance_paths(setting: &Setting, libraries: &Path, netlist: &Netlist, instance: &Instance, results: &[NetResult], constraints: &Constraints) -> Result<Vec<Iopath>> {
    let header = &setting.kit.header;
    let done: std::collections::BTreeMap<String, NetResult> = results.iter().map(|result| (result.net.clone(), result.clone())).collect();
    let mut paths = Vec::new();
    {
        let Some(cell) = setting.cells.iter().position(|cell| cell.name == instance.cell) else {
            return setup(format!("{}:{}: {} is not characterised here", netlist.file, instance.line, instance.cell));
        };
        let path = libraries.join(format!("{}.lib", instance.cell));
        let library = liberty::read(&path)?;
        let file = path.display().to_string();
        let Some((output, net)) = instance.pins.iter().find(|(pin, _)| victims::is_output(setting, &instance.cell, pin)) else {
            return setup(format!("{}:{}: {} drives nothing", netlist.file, instance.line, instance.name));
        };
        for arc in &setting.arcs[cell] {
            let Some((_, input)) = instance.pins.iter().find(|(pin, _)| pin == &arc.related_pin) else {
                return setup(format!("{}:{}: {} leaves {} open", netlist.file, instance.line, instance.name, arc.related_pin));
            };
            let (rise_table, fall_table) = tables(&library, &file, &instance.cell, output, &arc.related_pin)?;
            let mut edges = [[0.0; 3]; 2];
            for (slot, rising) in [(0, true), (1, false)] {
                // loads and pinned delays of the output edge
                let (loads, pinned) = match done.get(net) {
                    Some(result) => {
                        let edge = result.edge(rising);
                        let base = result.ground + result.pins;
                        let hold = k_of(&edge.hold, net, "hold")?;
                        let setup = k_of(&edge.setup, net, "setup")?;
                        let measured = |found: &Found<crate::victim::SearchResult>| match found {
                            Found::Value(found) if found.pinned && arc.related_pin == "A" => Some(found.delay),
                            _ => None,
                        };
                        ([base + hold * result.coupling, base + result.coupling, base + setup * result.coupling], [measured(&edge.hold), None, measured(&edge.setup)])
                    }
                    None => {
                        let Some((_, load)) = constraints.loads.iter().find(|(port, _)| port == net) else {
                            return setup(format!("{}:{}: the net {net} is neither measured nor a loaded output port", netlist.file, instance.line));
                        };
                        ([*load; 3], [None; 3])
                    }
                };
                // the data input takes the transitions measured upstream, a side input the primary inputs'
                let slews = if arc.related_pin == "A" { victims::slews(setting, cell, input, rising, &done, constraints)? } else { [constraints.input_transition; 3] };
                let table = if rising { &rise_table } else { &fall_table };
                edges[slot] = sdf::triple(table, slews, loads.map(|load| load.max(0.0)), pinned, header.time_unit, header.capacitance_unit)?;
            }
            paths.push(Iopath { instance: instance.name.clone(), cell: instance.cell.clone(), from: arc.related_pin.clone(), to: output.clone(), rise: edges[0], fall: edges[1] });
        }
    }
    Ok(paths)
}

/// The nets whose min fold lies below their receivers' pin capacitance, with the fold and the pins in F: OpenSTA keeps
/// the library's pins and floors the wire at zero, so it would see more load than the file gives.
pub fn below_pins(results: &[NetResult]) -> Result<Vec<(String, f64, f64)>> {
    let (smallest, _) = folds(results)?;
    Ok(results
        .iter()
        .zip(smallest)
        .map(|(result, k)| (result.net.clone(), result.ground + result.pins + k * result.coupling, result.pins))
        .filter(|(_, folded, pins)| folded < pins)
        .collect())
}

fn save(folder: &Path, name: &str, text: &str) -> Result<std::path::PathBuf> {
    let path = folder.join(name);
    std::fs::write(&path, text).map_err(|error| crate::error::Error::Setup(format!("{}: {error}", path.display())))?;
    Ok(path)
}

/// The coupled SPEF, which needs no factor.
pub fn write_coupled(setting: &Setting, netlist: &Netlist, results: &[NetResult], folder: &Path) -> Result<std::path::PathBuf> {
    let design = &netlist.module;
    save(folder, &format!("{design}.spef"), &spef::write(design, &netlist.inputs, &netlist.outputs, &spef_nets(setting, netlist, results), &Fold::Coupled)?)
}

/// The folded SPEF files and the SDF, which every net's factors must stand behind; the min file only where no net's
/// min fold lies below its pins. The SDF's paths come back with the files written.
pub fn write_folded(setting: &Setting, libraries: &Path, netlist: &Netlist, results: &[NetResult], constraints: &Constraints, folder: &Path) -> Result<(Vec<std::path::PathBuf>, Vec<Iopath>)> {
    let nets = spef_nets(setting, netlist, results);
    let (smallest, largest) = folds(results)?;
    let design = &netlist.module;
    let mut written = Vec::new();
    if below_pins(results)?.is_empty() {
        written.push(save(folder, &format!("{design}.min.spef"), &spef::write(design, &netlist.inputs, &netlist.outputs, &nets, &Fold::Folded(smallest))?)?);
    }
    written.push(save(folder, &format!("{design}.max.spef"), &spef::write(design, &netlist.inputs, &netlist.outputs, &nets, &Fold::Folded(largest))?)?);
    let header = sdf::Header { design: design.clone(), voltage: setting.corner.vdd, process: setting.corner.process.clone(), temperature: setting.corner.temp };
    let paths = iopaths(setting, libraries, netlist, results, constraints)?;
    written.push(save(folder, &format!("{design}.sdf"), &sdf::write(&header, &paths)?)?);
    Ok((written, paths))
}

/// Triples whose minimum lies above their typical value or their typical value above their maximum: the hold column
/// takes the hold search's transition from upstream, which can be the slower one.
pub fn unordered(paths: &[Iopath]) -> Vec<String> {
    let mut found = Vec::new();
    for path in paths {
        for (edge, triple) in [("rise", path.rise), ("fall", path.fall)] {
            if triple[0] > triple[1] || triple[1] > triple[2] {
                found.push(format!(
                    "{} {} to {} {edge}: {:.2} : {:.2} : {:.2} ps",
                    path.instance,
                    path.from,
                    path.to,
                    triple[0] * 1e12,
                    triple[1] * 1e12,
                    triple[2] * 1e12
                ));
            }
        }
    }
    found
}
