use std::fmt::Write;

use crate::error::{setup, Result};

// a folded capacitance this far below zero is rounding, anything further is an error
const ROUNDING: f64 = 1e-21;

/// One net of the design with its lumped capacitances in F.
#[derive(Debug, Clone, PartialEq)]
pub struct SpefNet {
    pub name: String,
    // (instance, pin), or ("", port) where a port drives the net or takes it
    pub driver: (String, String),
    pub loads: Vec<(String, String)>,
    pub ground: f64,
    pub pins: f64,
    // (aggressor net, Cc)
    pub coupling: Option<(String, f64)>,
}

/// The coupled file keeps every coupling capacitor, a folded file grounds it at one factor k a net.
#[derive(Debug, Clone, PartialEq)]
pub enum Fold {
    Coupled,
    Folded(Vec<f64>),
}

/// Cg + Cpin + k Cc in F.
pub fn folded_capacitance(net: &SpefNet, k: f64) -> Result<f64> {
    check(net)?;
    if !k.is_finite() {
        return setup(format!("net {} has the coupling factor {k}", net.name));
    }
    let coupling = net.coupling.as_ref().map_or(0.0, |(_, value)| *value);
    let total = net.ground + net.pins + k * coupling;
    if total < -ROUNDING {
        return setup(format!("net {} folds to {total} F at k = {k}, below zero", net.name));
    }
    Ok(total.max(0.0))
}

fn check(net: &SpefNet) -> Result<()> {
    let coupling = net.coupling.as_ref().map_or(0.0, |(_, value)| *value);
    for (what, value) in [("ground", net.ground), ("pin", net.pins), ("coupling", coupling)] {
        if !value.is_finite() || value < 0.0 {
            return setup(format!("net {} has the {what} capacitance {value} F", net.name));
        }
    }
    if net.loads.is_empty() {
        return setup(format!("net {} has no loads", net.name));
    }
    Ok(())
}

// fF to ten significant digits, without an exponent
fn femto(farad: f64) -> String {
    let rounded: f64 = format!("{:.9e}", farad * 1e15).parse().unwrap_or(0.0);
    format!("{}", if rounded == 0.0 { 0.0 } else { rounded })
}

fn node((instance, pin): &(String, String)) -> String {
    if instance.is_empty() {
        pin.clone()
    } else {
        format!("{instance}:{pin}")
    }
}

fn connection(text: &mut String, end: &(String, String), direction: &str) {
    let kind = if end.0.is_empty() { "*P" } else { "*I" };
    writeln!(text, "{kind} {} {direction}", node(end)).unwrap();
}

pub fn write(design: &str, inputs: &[String], outputs: &[String], nets: &[SpefNet], fold: &Fold) -> Result<String> {
    if let Fold::Folded(factors) = fold {
        if factors.len() != nets.len() {
            return setup(format!("{} folding factors for {} nets", factors.len(), nets.len()));
        }
    }

    // header
    let pin_cap = match fold {
        Fold::Coupled => "NONE",
        Fold::Folded(_) => "INPUT_ONLY",
    };
    let mut text = String::new();
    writeln!(text, "*SPEF \"IEEE 1481-1998\"").unwrap();
    writeln!(text, "*DESIGN \"{design}\"").unwrap();
    writeln!(text, "*DATE \"\"").unwrap();
    writeln!(text, "*VENDOR \"tilk\"").unwrap();
    writeln!(text, "*PROGRAM \"tilk\"").unwrap();
    writeln!(text, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION")).unwrap();
    writeln!(text, "*DESIGN_FLOW \"PIN_CAP {pin_cap}\"").unwrap();
    writeln!(text, "*DIVIDER /").unwrap();
    writeln!(text, "*DELIMITER :").unwrap();
    writeln!(text, "*BUS_DELIMITER [ ]").unwrap();
    writeln!(text, "*T_UNIT 1 NS").unwrap();
    writeln!(text, "*C_UNIT 1 FF").unwrap();
    writeln!(text, "*R_UNIT 1 OHM").unwrap();
    writeln!(text, "*L_UNIT 1 HENRY").unwrap();

    // ports
    writeln!(text, "\n*PORTS").unwrap();
    for port in inputs {
        writeln!(text, "{port} I").unwrap();
    }
    for port in outputs {
        writeln!(text, "{port} O").unwrap();
    }

    for (index, net) in nets.iter().enumerate() {
        check(net)?;
        let driver = node(&net.driver);
        let coupling = net.coupling.as_ref().map_or(0.0, |(_, value)| *value);
        let (total, capacitors) = match fold {
            Fold::Coupled => {
                let mut capacitors = vec![format!("{driver} {}", femto(net.ground))];
                if let Some((aggressor, value)) = &net.coupling {
                    capacitors.push(format!("{driver} {aggressor} {}", femto(*value)));
                }
                (net.ground + coupling, capacitors)
            }
            Fold::Folded(factors) => {
                let folded = folded_capacitance(net, factors[index])?;
                (folded, vec![format!("{driver} {}", femto(folded))])
            }
        };

        writeln!(text, "\n*D_NET {} {}", net.name, femto(total)).unwrap();
        writeln!(text, "*CONN").unwrap();
        connection(&mut text, &net.driver, if net.driver.0.is_empty() { "I" } else { "O" });
        for load in &net.loads {
            connection(&mut text, load, if load.0.is_empty() { "O" } else { "I" });
        }

        writeln!(text, "*CAP").unwrap();
        for (number, capacitor) in capacitors.iter().enumerate() {
            writeln!(text, "{} {capacitor}", number + 1).unwrap();
        }

        // a negligible resistor to each load, so that the net is one connected network
        writeln!(text, "*RES").unwrap();
        for (number, load) in net.loads.iter().enumerate() {
            writeln!(text, "{} {driver} {} 0.001", number + 1, node(load)).unwrap();
        }
        writeln!(text, "*END").unwrap();
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn end(instance: &str, pin: &str) -> (String, String) {
        (instance.to_string(), pin.to_string())
    }

    fn net() -> SpefNet {
        SpefNet {
            name: "n_ckb".into(),
            driver: end("u_ckinv", "Y"),
            loads: vec![end("u_iso1n", "A")],
            ground: 9.0e-15,
            pins: 1.75e-15,
            coupling: Some(("agg_ckb".into(), 3.0e-15)),
        }
    }

    fn ports() -> (Vec<String>, Vec<String>) {
        (vec!["clk_in".into(), "agg_ckb".into()], vec!["d_out".into()])
    }

    #[test]
    fn coupled_file_holds_ground_and_coupling_as_given() {
        let (inputs, outputs) = ports();
        let text = write("lpflow_path", &inputs, &outputs, &[net()], &Fold::Coupled).unwrap();
        assert!(text.contains("*DESIGN_FLOW \"PIN_CAP NONE\"\n"));
        assert!(text.contains("\n*D_NET n_ckb 12\n"));
        assert!(text.contains("\n*CAP\n1 u_ckinv:Y 9\n2 u_ckinv:Y agg_ckb 3\n*RES\n1 u_ckinv:Y u_iso1n:A 0.001\n"));
        assert!(text.contains("\n*I u_ckinv:Y O\n*I u_iso1n:A I\n"));
        assert!(text.contains("\nclk_in I\nagg_ckb I\nd_out O\n"));
    }

    #[test]
    fn folded_capacitance_by_hand() {
        let net = net();
        // 9 + 1.75 + 1.6 * 3 = 15.55 fF
        assert!((folded_capacitance(&net, 1.6).unwrap() - 15.55e-15).abs() < 1e-27);
        // 9 + 1.75 - 0.5 * 3 = 9.25 fF
        assert!((folded_capacitance(&net, -0.5).unwrap() - 9.25e-15).abs() < 1e-27);
        // k = -(9 + 1.75) / 3 leaves nothing, and 0.5e-6 fF below zero reads as zero
        let empty = folded_capacitance(&net, -(9.0e-15 + 1.75e-15) / 3.0e-15).unwrap();
        assert!((0.0..1e-27).contains(&empty), "{empty}");
        assert_eq!(folded_capacitance(&net, -(9.0e-15 + 1.75e-15 + 0.5e-21) / 3.0e-15).unwrap(), 0.0);
        assert!(folded_capacitance(&net, -3.59).is_err());

        let (inputs, outputs) = ports();
        let text = write("lpflow_path", &inputs, &outputs, std::slice::from_ref(&net), &Fold::Folded(vec![1.6])).unwrap();
        assert!(text.contains("*DESIGN_FLOW \"PIN_CAP INPUT_ONLY\"\n"));
        assert!(text.contains("\n*D_NET n_ckb 15.55\n"));
        assert!(text.contains("\n*CAP\n1 u_ckinv:Y 15.55\n*RES\n"));
        assert!(!text.contains("agg_ckb 3"));
    }

    #[test]
    fn bad_nets_and_folds_fail() {
        let (inputs, outputs) = ports();
        let fails = |net: SpefNet| write("d", &inputs, &outputs, &[net], &Fold::Coupled).is_err();
        assert!(fails(SpefNet { ground: -1.0e-15, ..net() }));
        assert!(fails(SpefNet { pins: f64::NAN, ..net() }));
        assert!(fails(SpefNet { coupling: Some(("agg_ckb".into(), -2.0e-15)), ..net() }));
        assert!(fails(SpefNet { coupling: Some(("agg_ckb".into(), f64::INFINITY)), ..net() }));
        assert!(fails(SpefNet { loads: Vec::new(), ..net() }));
        assert!(folded_capacitance(&SpefNet { ground: f64::NAN, ..net() }, 1.0).is_err());
        assert!(folded_capacitance(&net(), f64::NAN).is_err());
        assert!(write("d", &inputs, &outputs, &[net()], &Fold::Folded(vec![1.0, 1.0])).is_err());
        assert!(write("d", &inputs, &outputs, &[net()], &Fold::Folded(Vec::new())).is_err());
    }
}
