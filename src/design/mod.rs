pub mod netlist;
pub mod nets;
pub mod sdc;
pub mod sdf;
pub mod spef;
