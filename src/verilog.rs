use crate::cells::Cell;
use crate::error::{setup, Result};
use crate::function::{self, Expr};
use crate::header::KitCell;
use crate::liberty::Group;
use crate::table;

// the kit's grid point of each arc that the specify block takes, and Icarus's resolution
pub const GRID_PLACE: usize = 2;
pub const TIME_PRECISION: f64 = 0.001;

/// One module path: the entries of a written timing group at the kit's third index of each axis.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    pub related_pin: String,
    pub pin: String,
    pub when: String,
    pub timing_sense: String,
    // (input_net_transition, total_output_net_capacitance) of cell_rise and of cell_fall
    pub rise_point: (f64, f64),
    pub fall_point: (f64, f64),
    pub rise: f64,
    pub fall: f64,
}

// a grid index, or an error where the written table lacks it
fn place(index: &[f64], value: f64) -> Option<usize> {
    index.iter().position(|found| (found - value).abs() <= 1e-9 * value.abs().max(1e-12))
}

// the entry of a written table at a kit grid point, which refinement keeps in every table
pub fn entry(table: &table::Table, point: (f64, f64)) -> Option<f64> {
    Some(table.values[place(&table.index_1, point.0)?][place(&table.index_2, point.1)?])
}

// the kit's third input_net_transition and total_output_net_capacitance of one edge of an arc
pub fn kit_point(kit: &KitCell, related_pin: &str, pin: &str, kind: &str) -> Result<(f64, f64)> {
    let Some(arc) = kit.arcs.iter().find(|arc| arc.pin == pin && arc.related_pin == related_pin) else {
        return setup(format!("the kit has no timing group of {} {related_pin} to {pin}", kit.name));
    };
    let Some((_, grid)) = arc.grids.iter().find(|(found, _)| found == kind) else {
        return setup(format!("the kit's {} {related_pin} to {pin} has no {kind}", kit.name));
    };
    match (grid.index_1.get(GRID_PLACE), grid.index_2.get(GRID_PLACE)) {
        (Some(slew), Some(load)) => Ok((*slew, *load)),
        _ => setup(format!("the kit's {kind} of {} {related_pin} to {pin} has fewer than {} points on an axis", kit.name, GRID_PLACE + 1)),
    }
}

/// The module paths of one written cell, in the library's order.
pub fn paths(cell: &Group, kit: &KitCell, file: &str) -> Result<Vec<Path>> {
    let mut found = Vec::new();
    for pin in cell.groups("pin") {
        for timing in pin.groups("timing") {
            let name = &pin.names[0];
            let Some(related_pin) = timing.simple("related_pin") else {
                return setup(format!("{file}:{}: a timing group of {name} has no related_pin", timing.line));
            };
            let timing_sense = timing.simple("timing_sense").unwrap_or("").to_string();
            if timing_sense != "positive_unate" && timing_sense != "negative_unate" {
                return setup(format!("{file}:{}: {related_pin} to {name} has timing_sense \"{timing_sense}\", and a path takes positive_unate or negative_unate", timing.line));
            }
            let read = |kind: &str| -> Result<table::Table> {
                match timing.groups(kind).next() {
                    Some(group) => table::read(group, file),
                    None => setup(format!("{file}:{}: {related_pin} to {name} has no {kind}", timing.line)),
                }
            };
            let (cell_rise, cell_fall) = (read("cell_rise")?, read("cell_fall")?);
            let rise_point = kit_point(kit, related_pin, name, "cell_rise")?;
            let fall_point = kit_point(kit, related_pin, name, "cell_fall")?;
            let at = |table: &table::Table, point: (f64, f64), kind: &str| match entry(table, point) {
                Some(value) => Ok(value),
                None => setup(format!("{file}:{}: the {kind} of {related_pin} to {name} has no entry at the kit's point ({}, {})", timing.line, point.0, point.1)),
            };
            let (rise, fall) = (at(&cell_rise, rise_point, "cell_rise")?, at(&cell_fall, fall_point, "cell_fall")?);
            if rise < 0.0 || fall < 0.0 {
                return setup(format!("{file}:{}: {related_pin} to {name} is {rise} and {fall} at the kit's point, and a path delay cannot be negative", timing.line));
            }
            found.push(Path {
                related_pin: related_pin.to_string(),
                pin: name.clone(),
                when: timing.simple("when").unwrap_or("").to_string(),
                timing_sense,
                rise_point,
                fall_point,
                rise,
                fall,
            });
        }
    }
    Ok(found)
}

// Verilog's form of a Liberty expression, for a specify condition
pub fn condition(expr: &Expr) -> String {
    match expr {
        Expr::Constant(level) => format!("1'b{}", *level as u8),
        Expr::Pin(name) => name.clone(),
        Expr::Not(inner) => match **inner {
            Expr::Pin(_) | Expr::Constant(_) => format!("!{}", condition(inner)),
            _ => format!("!({})", condition(inner)),
        },
        Expr::And(left, right) => format!("{} && {}", operand(left, "&&"), operand(right, "&&")),
        Expr::Or(left, right) => format!("{} || {}", operand(left, "||"), operand(right, "||")),
        Expr::Xor(left, right) => format!("({} ^ {})", condition(left), condition(right)),
    }
}

fn operand(expr: &Expr, operator: &str) -> String {
    match (expr, operator) {
        (Expr::And(..), "&&") | (Expr::Or(..), "||") | (Expr::Pin(_), _) | (Expr::Not(_), _) | (Expr::Constant(_), _) | (Expr::Xor(..), _) => condition(expr),
        _ => format!("({})", condition(expr)),
    }
}

// gate primitives of an expression, each instance named after its kind as the kit's models do
struct Gates {
    lines: Vec<String>,
    wires: Vec<String>,
    counts: std::collections::BTreeMap<&'static str, usize>,
}

impl Gates {
    fn net(&mut self, expr: &Expr) -> String {
        let (kind, inputs): (&'static str, Vec<String>) = match expr {
            Expr::Constant(level) => return format!("1'b{}", *level as u8),
            Expr::Pin(name) => return name.clone(),
            Expr::Not(inner) => ("not", vec![self.net(inner)]),
            Expr::And(..) => ("and", self.operands(expr)),
            Expr::Or(..) => ("or", self.operands(expr)),
            Expr::Xor(left, right) => ("xor", vec![self.net(left), self.net(right)]),
        };
        let count = self.counts.entry(kind).or_insert(0);
        let instance = format!("{kind}{count}");
        *count += 1;
        let wire = format!("{instance}_out");
        self.lines.push(format!("    {kind} {instance} ({wire}, {});", inputs.join(", ")));
        self.wires.push(wire.clone());
        wire
    }

    // a chain of one operator is one gate with several inputs
    fn operands(&mut self, expr: &Expr) -> Vec<String> {
        let mut leaves = Vec::new();
        gather(expr, expr, &mut leaves);
        leaves.into_iter().map(|leaf| self.net(leaf)).collect()
    }
}

fn gather<'a>(top: &Expr, expr: &'a Expr, leaves: &mut Vec<&'a Expr>) {
    match (top, expr) {
        (Expr::And(..), Expr::And(left, right)) | (Expr::Or(..), Expr::Or(left, right)) => {
            gather(top, left, leaves);
            gather(top, right, leaves);
        }
        _ => leaves.push(expr),
    }
}

fn polarity(timing_sense: &str) -> &'static str {
    if timing_sense == "negative_unate" {
        "-=>"
    } else {
        "+=>"
    }
}

/// A specify path as the model writes it, with the grid points it was taken at.
pub fn path_line(path: &Path) -> Result<String> {
    let guard = if path.when.is_empty() { String::new() } else { format!("if ({}) ", condition(&function::parse(&path.when)?)) };
    Ok(format!(
        "        {guard}({} {} {}) = ({:.3}, {:.3}); // cell_rise at ({}, {}), cell_fall at ({}, {})",
        path.related_pin,
        polarity(&path.timing_sense),
        path.pin,
        path.rise,
        path.fall,
        path.rise_point.0,
        path.rise_point.1,
        path.fall_point.0,
        path.fall_point.1
    ))
}

/// The model of one cell at one corner: gate primitives of the cell file's functions, the supplies as ports under
/// USE_POWER_PINS in the kit's order, and the written library's delays.
pub fn model(cell: &Cell, ports: &[String], paths: &[Path], library: &str, command: &str) -> Result<String> {
    let supplies: Vec<&str> = cell.pg_pin.iter().map(|pg| pg.name.as_str()).collect();
    let signals: Vec<&String> = ports.iter().filter(|port| !supplies.contains(&port.as_str())).collect();
    let powers: Vec<&String> = ports.iter().filter(|port| supplies.contains(&port.as_str())).collect();
    let mut named: Vec<&str> = cell.pin.iter().map(|pin| pin.name.as_str()).chain(supplies.iter().copied()).collect();
    let mut listed: Vec<&str> = ports.iter().map(String::as_str).collect();
    named.sort();
    listed.sort();
    if named != listed {
        return setup(format!("{}: the kit's Verilog ports ({}) differ from the cell file's pins and supplies ({})", cell.name, listed.join(", "), named.join(", ")));
    }

    let mut text = vec![
        format!("// Generated by {command}; written by Tilk, not by hand."),
        format!("// {} at {library}", cell.name),
        "`timescale 1ns / 1ps".to_string(),
        "`default_nettype none".to_string(),
        String::new(),
        "`celldefine".to_string(),
        format!("module {} (", cell.name),
    ];
    let signal_lines: Vec<String> = signals.iter().map(|port| format!("    {port}")).collect();
    text.push(signal_lines.join(",\n"));
    if !powers.is_empty() {
        text.push("`ifdef USE_POWER_PINS".into());
        let power_lines: Vec<String> = powers.iter().map(|port| format!("    , {port}")).collect();
        text.extend(power_lines);
        text.push("`endif".into());
    }
    text.push(");".into());
    for port in &signals {
        let pin = cell.pin(port).expect("every signal port is a pin of the cell");
        text.push(format!("    {} {port};", pin.direction));
    }
    text.push("`ifdef USE_POWER_PINS".into());
    for port in &powers {
        text.push(format!("    input {port};"));
    }
    text.push("`else".into());
    for port in &powers {
        let pg = cell.pg_pin.iter().find(|pg| pg.name == **port).expect("every supply port is a pg_pin");
        text.push(format!("    {} {port};", if pg.is_ground() { "supply0" } else { "supply1" }));
    }
    text.push("`endif".into());

    // logic, then the powered output
    let mut gates = Gates { lines: Vec::new(), wires: Vec::new(), counts: Default::default() };
    let mut outputs = Vec::new();
    for output in cell.outputs() {
        let logic = gates.net(&cell.function(output)?);
        let Some(down) = &output.power_down_function else {
            return setup(format!("{}: output {} has no power_down_function", cell.name, output.name));
        };
        let down = function::parse(down)?;
        if let Some(stranger) = down.pins().into_iter().find(|pin| !supplies.contains(&pin.as_str())) {
            return setup(format!("{}: the power_down_function of {} names {stranger}, which is no pg_pin", cell.name, output.name));
        }
        outputs.push((output.name.clone(), logic, down));
    }
    let mut powered = Gates { lines: Vec::new(), wires: Vec::new(), counts: gates.counts.clone() };
    let mut drivers = Vec::new();
    for (name, logic, down) in &outputs {
        // an output that its ground holds keeps its level with the power off, as the kit's isobufsrc model does
        let pin = cell.pin(name).expect("an output of the cell");
        let mut powered_expr = Expr::Not(Box::new(down.clone()));
        if let Some(held) = cell.held(pin)? {
            let ground = Expr::Not(Box::new(Expr::Pin(pin.related_ground_pin.clone())));
            powered_expr = Expr::Or(Box::new(powered_expr), Box::new(Expr::And(Box::new(held), Box::new(ground))));
        }
        let good = powered.net(&powered_expr);
        drivers.push((name, logic.clone(), good));
    }
    text.push(String::new());
    if !gates.wires.is_empty() {
        text.push(format!("    wire {};", gates.wires.join(", ")));
    }
    text.extend(gates.lines);
    text.push("`ifdef USE_POWER_PINS".into());
    text.push("    // an output is x while its power_down_function holds, from two opposed drivers".into());
    text.push(format!("    wire {};", powered.wires.join(", ")));
    text.extend(powered.lines);
    for (index, (name, logic, good)) in drivers.iter().enumerate() {
        text.push(format!("    bufif1 powered{index} ({name}, {logic}, {good});"));
        text.push(format!("    bufif0 low{index} ({name}, 1'b0, {good});"));
        text.push(format!("    bufif0 high{index} ({name}, 1'b1, {good});"));
    }
    text.push("`else".into());
    for (index, (name, logic, _)) in drivers.iter().enumerate() {
        text.push(format!("    buf buf{index} ({name}, {logic});"));
    }
    text.push("`endif".into());

    // delays
    text.push(String::new());
    text.push(format!(
        "    // cell_rise and cell_fall in ns at the point noted on each path: the kit's index_1 (input_net_transition, ns) and index_2 (total_output_net_capacitance, pF) at place {} of each axis",
        GRID_PLACE + 1
    ));
    text.push("    specify".into());
    for path in paths {
        text.push(path_line(path)?);
    }
    text.push("    endspecify".into());
    text.push("endmodule".into());
    text.push("`endcelldefine".into());
    text.push(String::new());
    text.push("`default_nettype wire".into());
    Ok(text.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn conditions_in_verilog_form() {
        let form = |text: &str| condition(&function::parse(text).unwrap());
        assert_eq!(form("!SLEEP"), "!SLEEP");
        assert_eq!(form("A&!SLEEP"), "A && !SLEEP");
        assert_eq!(form("!A|B"), "!A || B");
        assert_eq!(form("(A|B)&C"), "(A || B) && C");
        assert_eq!(form("!(A&B)"), "!(A && B)");
    }

    #[test]
    fn entries_only_at_grid_points() {
        let table = table::Table { index_1: vec![0.01, 0.05, 0.2], index_2: vec![0.001, 0.004], values: vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]] };
        assert_eq!(entry(&table, (0.05, 0.004)), Some(4.0));
        assert_eq!(entry(&table, (0.2, 0.001)), Some(5.0));
        assert_eq!(entry(&table, (0.06, 0.004)), None);
        assert_eq!(entry(&table, (0.05, 0.003)), None);
    }

    #[test]
    fn gates_follow_the_function() {
        let mut gates = Gates { lines: Vec::new(), wires: Vec::new(), counts: Default::default() };
        let out = gates.net(&function::parse("A&!SLEEP&B").unwrap());
        assert_eq!(out, "and0_out");
        assert_eq!(gates.lines, ["    not not0 (not0_out, SLEEP);", "    and and0 (and0_out, A, not0_out, B);"]);
        let mut gates = Gates { lines: Vec::new(), wires: Vec::new(), counts: Default::default() };
        assert_eq!(gates.net(&function::parse("A").unwrap()), "A");
        assert!(gates.lines.is_empty());
    }
}
