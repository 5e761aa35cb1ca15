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
