use std::fmt::Write;

use crate::error::{setup, Result};
use crate::table::Table;

// a load this far below zero is rounding, anything further is an error
const ROUNDING: f64 = 1e-21;

/// One IOPATH with its output rise and fall delays in s, each as min, typ and max.
#[derive(Debug, Clone, PartialEq)]
pub struct Iopath {
    pub instance: String,
    pub cell: String,
    pub from: String,
    pub to: String,
    pub rise: [f64; 3],
    pub fall: [f64; 3],
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub design: String,
    pub voltage: f64,
    pub process: String,
    pub temperature: f64,
}

/// The stage delay at each of min, typ and max: the written table looked up with Tilk's interpolation at the input
/// transition and the load of that column, or the measured coupled delay where k is pinned.
pub fn triple(table: &Table, slews: [f64; 3], loads: [f64; 3], pinned: [Option<f64>; 3], time_unit: f64, capacitance_unit: f64) -> Result<[f64; 3]> {
    table.check("the delay table of a stage")?;
    for (what, unit) in [("time", time_unit), ("capacitance", capacitance_unit)] {
        if !unit.is_finite() || unit <= 0.0 {
            return setup(format!("the library's {what} unit is {unit}"));
        }
    }

    let mut delays = [0.0; 3];
    for column in 0..3 {
        let (slew, load) = (slews[column], loads[column]);
        if !slew.is_finite() || slew < 0.0 {
            return setup(format!("input transition {slew} s in column {column} of a triple"));
        }
        if !load.is_finite() || load < -ROUNDING {
            return setup(format!("load {load} F in column {column} of a triple"));
        }
        let delay = match pinned[column] {
            Some(measured) => measured,
            None => table.at(slew / time_unit, load.max(0.0) / capacitance_unit) * time_unit,
        };
        if !delay.is_finite() {
            return setup(format!("delay {delay} s in column {column} of a triple"));
        }
        delays[column] = delay;
    }
    Ok(delays)
}

// ns to 0.01 ps
fn values(delays: &[f64; 3]) -> String {
    let [min, typ, max] = delays.map(|delay| delay * 1e9);
    format!("({min:.5}:{typ:.5}:{max:.5})")
}

pub fn write(header: &Header, paths: &[Iopath]) -> Result<String> {
    if !header.voltage.is_finite() || !header.temperature.is_finite() {
        return setup(format!("SDF of {} at {} V and {} C", header.design, header.voltage, header.temperature));
    }

    // header
    let (voltage, temperature) = (header.voltage, header.temperature);
    let mut text = String::new();
    writeln!(text, "(DELAYFILE").unwrap();
    writeln!(text, "  (SDFVERSION \"3.0\")").unwrap();
    writeln!(text, "  (DESIGN \"{}\")", header.design).unwrap();
    writeln!(text, "  (VENDOR \"tilk\")").unwrap();
    writeln!(text, "  (PROGRAM \"tilk\")").unwrap();
    writeln!(text, "  (VERSION \"{}\")", env!("CARGO_PKG_VERSION")).unwrap();
    writeln!(text, "  (DIVIDER /)").unwrap();
    writeln!(text, "  (VOLTAGE {voltage}:{voltage}:{voltage})").unwrap();
    writeln!(text, "  (PROCESS \"{}\")", header.process).unwrap();
    writeln!(text, "  (TEMPERATURE {temperature}:{temperature}:{temperature})").unwrap();
    writeln!(text, "  (TIMESCALE 1ns)").unwrap();

    // one cell entry a path
    for path in paths {
        if path.rise.iter().chain(&path.fall).any(|delay| !delay.is_finite()) {
            return setup(format!("{} {} to {} has a delay that is not a number", path.instance, path.from, path.to));
        }
        writeln!(text, "  (CELL").unwrap();
        writeln!(text, "    (CELLTYPE \"{}\")", path.cell).unwrap();
        writeln!(text, "    (INSTANCE {})", path.instance).unwrap();
        writeln!(text, "    (DELAY").unwrap();
        writeln!(text, "      (ABSOLUTE").unwrap();
        writeln!(text, "        (IOPATH {} {} {} {})", path.from, path.to, values(&path.rise), values(&path.fall)).unwrap();
        writeln!(text, "      )").unwrap();
        writeln!(text, "    )").unwrap();
        writeln!(text, "  )").unwrap();
    }
    writeln!(text, ")").unwrap();
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    // ns against pF, and every entry differs
    fn table() -> Table {
        Table {
            index_1: vec![0.02, 0.1, 0.5],
            index_2: vec![0.002, 0.01, 0.05],
            values: vec![vec![0.031, 0.052, 0.140], vec![0.045, 0.068, 0.161], vec![0.090, 0.118, 0.225]],
        }
    }

    #[test]
    fn triple_against_a_hand_lookup() {
        // min at 60 ps and 4 fF, halfway across the first rows and a quarter along the first columns:
        // 0.031 + 0.25 * 0.021 = 0.03625 and 0.045 + 0.25 * 0.023 = 0.05075, so 0.0435 ns
        // max at 400 ps and 40 fF, three quarters into the last interval of each axis:
        // 0.068 + 0.75 * 0.093 = 0.13775 and 0.118 + 0.75 * 0.107 = 0.19825, so 0.183125 ns
        let found = triple(&table(), [60e-12, 250e-12, 400e-12], [4e-15, 30e-15, 40e-15], [None, Some(77.7e-12), None], 1e-9, 1e-12).unwrap();
        let expected = [43.5e-12, 77.7e-12, 183.125e-12];
        for (found, expected) in found.iter().zip(expected) {
            assert!((found - expected).abs() < 1e-20, "{found} against {expected}");
        }
    }

    #[test]
    fn triple_fails_bad_loads_and_values() {
        let lookup = |slews: [f64; 3], loads: [f64; 3], pinned: [Option<f64>; 3]| triple(&table(), slews, loads, pinned, 1e-9, 1e-12);
        let slews = [60e-12; 3];
        assert!(lookup(slews, [4e-15, -1e-18, 4e-15], [None; 3]).is_err());
        assert!(lookup(slews, [4e-15, f64::NAN, 4e-15], [None; 3]).is_err());
        assert!(lookup([60e-12, f64::INFINITY, 60e-12], [4e-15; 3], [None; 3]).is_err());
        assert!(lookup(slews, [4e-15; 3], [None, Some(f64::NAN), None]).is_err());
        // a rounding error below zero is a load of zero
        let at_zero = lookup(slews, [-0.5e-21, 0.0, 0.0], [None; 3]).unwrap();
        assert_eq!(at_zero[0], at_zero[1]);
    }

    #[test]
    fn iopath_holds_the_triples_in_ns() {
        let header = Header { design: "lpflow_path".into(), voltage: 1.8, process: "tt".into(), temperature: 25.0 };
        let path = Iopath {
            instance: "u_ckinv".into(),
            cell: "sky130_fd_sc_hd__lpflow_clkinvkapwr_1".into(),
            from: "A".into(),
            to: "Y".into(),
            rise: [12.34e-12, 15.67e-12, 20.01e-12],
            fall: [9.87e-12, 11.11e-12, 13.57e-12],
        };
        let text = write(&header, std::slice::from_ref(&path)).unwrap();
        assert!(text.contains("(INSTANCE u_ckinv)"));
        assert!(text.contains("(IOPATH A Y (0.01234:0.01567:0.02001) (0.00987:0.01111:0.01357))"), "{text}");
        assert!(text.contains("(VOLTAGE 1.8:1.8:1.8)") && text.contains("(TEMPERATURE 25:25:25)"));

        let broken = Iopath { fall: [9.87e-12, f64::NAN, 13.57e-12], ..path };
        assert!(write(&header, &[broken]).is_err());
    }
}
