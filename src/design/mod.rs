pub mod netlist;
pub mod nets;
pub mod sdc;
pub mod sdf;
pub mod spef;
pub mod victims;
pub mod views;

use std::path::{Path, PathBuf};

use crate::error::{setup, Result};

/// The inputs of the path design: the netlist, the nets file and the constraints.
pub struct Inputs {
    pub netlist: netlist::Netlist,
    pub nets: nets::NetsFile,
    pub constraints: sdc::Constraints,
}

pub fn read_inputs(netlist_path: &Path, nets_path: &Path, sdc_path: &Path) -> Result<Inputs> {
    Ok(Inputs { netlist: netlist::read(netlist_path)?, nets: nets::read(nets_path)?, constraints: sdc::read(sdc_path)? })
}

/// The cross-checks of the inputs against each other and against the libraries of the corner: every net of the nets
/// file is a wire of the netlist, every wire between instances is in the nets file, every aggressor is an input port,
/// the checked path's ends are ports, and every instance's cell has a written library.
pub fn check_inputs(inputs: &Inputs, libraries: &Path) -> Result<()> {
    let (netlist, nets) = (&inputs.netlist, &inputs.nets);
    for net in &nets.nets {
        if !netlist.wires.contains(&net.name) {
            return setup(format!("{}:{}: the net {} is no wire of {}", nets.file, net.line, net.name, netlist.file));
        }
        if !netlist.inputs.contains(&net.aggressor) {
            return setup(format!("{}:{}: the aggressor {} is no input port of {}", nets.file, net.line, net.aggressor, netlist.file));
        }
    }
    for wire in &netlist.wires {
        if !nets.nets.iter().any(|net| &net.name == wire) {
            return setup(format!("{}: the internal net {wire} of {} is missing", nets.file, netlist.file));
        }
    }
    for port in [&nets.start, &nets.end] {
        if !netlist.inputs.contains(port) && !netlist.outputs.contains(port) {
            return setup(format!("{}: the checked path's end {port} is no port of {}", nets.file, netlist.file));
        }
    }
    for instance in &netlist.instances {
        if !libraries.join(format!("{}.lib", instance.cell)).is_file() {
            return setup(format!("{}:{}: {} has no written library under {}", netlist.file, instance.line, instance.cell, libraries.display()));
        }
    }
    Ok(())
}

pub fn folder(build: &Path, corner: &str) -> PathBuf {
    build.join("design").join(corner)
}

/// The checks that need the cell file: every instance's pins are its cell's and all connected, no net has two drivers,
/// each aggressor is an input port of its own that no instance reads, every side input of a data arc is a port whose
/// case analysis is the arc's side state, and the checked path runs from its start to its end through the data pins, with
/// at least three stages and two coupled nets and no isobufsrc_16.
pub fn check_design(inputs: &Inputs, setting: &crate::plan::Setting) -> Result<()> {
    let (netlist, nets, constraints) = (&inputs.netlist, &inputs.nets, &inputs.constraints);
    let here = |line: usize| format!("{}:{line}", netlist.file);
    for instance in &netlist.instances {
        let Some(cell) = setting.cells.iter().position(|cell| cell.name == instance.cell) else {
            return setup(format!("{}: {} is no cell of cells/lpflow.toml", here(instance.line), instance.cell));
        };
        let the_cell = &setting.cells[cell];
        for (pin, _) in &instance.pins {
            if the_cell.pin(pin).is_none() {
                return setup(format!("{}: {} has no pin {pin}", here(instance.line), instance.cell));
            }
        }
        for pin in &the_cell.pin {
            if !instance.pins.iter().any(|(connected, _)| connected == &pin.name) {
                return setup(format!("{}: {} leaves {} open", here(instance.line), instance.name, pin.name));
            }
        }
        let arc = crate::victim::data_arc(setting, cell)?;
        for (side, high) in &arc.states[0] {
            let net = &instance.pins.iter().find(|(pin, _)| pin == side).expect("checked above").1;
            match constraints.cases.iter().find(|(port, _)| port == net) {
                Some((_, level)) if level == high => {}
                _ => return setup(format!("{}: {} of {} must be held {} by case analysis, as its data arc needs", here(instance.line), side, instance.name, *high as u8)),
            }
        }
    }
    let mut wires: Vec<&str> = netlist.wires.iter().map(String::as_str).collect();
    wires.extend(netlist.outputs.iter().map(String::as_str));
    for net in wires {
        let drivers = netlist.instances.iter().flat_map(|instance| instance.pins.iter().map(move |pin| (instance, pin))).filter(|(instance, (pin, connected))| connected == net && victims::is_output(setting, &instance.cell, pin)).count();
        if drivers > 1 {
            return setup(format!("{}: the net {net} has {drivers} drivers", netlist.file));
        }
    }
    for net in &nets.nets {
        let read = netlist.instances.iter().any(|instance| instance.pins.iter().any(|(_, connected)| connected == &net.aggressor));
        let shared = nets.nets.iter().filter(|other| other.aggressor == net.aggressor).count();
        if read || shared > 1 {
            return setup(format!("{}:{}: the aggressor {} must be a port of its own that no instance reads", nets.file, net.line, net.aggressor));
        }
    }

    // the checked path through the data pins
    if !netlist.inputs.contains(&nets.start) || !netlist.outputs.contains(&nets.end) {
        return setup(format!("{}: the checked path runs from an input port to an output port, not from {} to {}", nets.file, nets.start, nets.end));
    }
    let (mut net, mut stages, mut coupled) = (nets.start.clone(), 0, 0);
    while net != nets.end {
        let next: Vec<_> = netlist.instances.iter().filter(|instance| instance.pins.iter().any(|(pin, connected)| pin == "A" && connected == &net)).collect();
        let [instance] = next.as_slice() else { return setup(format!("{}: the checked path from {} does not reach {} through one data pin at a time", nets.file, nets.start, nets.end)) };
        if instance.cell.ends_with("isobufsrc_16") {
            return setup(format!("{}: the checked path runs through {}, which it must keep off", nets.file, instance.name));
        }
        let Some((_, output)) = instance.pins.iter().find(|(pin, _)| victims::is_output(setting, &instance.cell, pin)) else { return setup(format!("{}: {} drives nothing", here(instance.line), instance.name)) };
        net = output.clone();
        stages += 1;
        coupled += nets.nets.iter().filter(|entry| entry.name == net).count();
        if stages > netlist.instances.len() {
            return setup(format!("{}: the checked path loops", nets.file));
        }
    }
    if stages < 3 || coupled < 2 {
        return setup(format!("{}: the checked path has {stages} stages and {coupled} coupled nets, where it needs three and two", nets.file));
    }
    Ok(())
}
