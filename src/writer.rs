use crate::content::Content;
use crate::header::Header;
use crate::liberty::{Group, Item};
use crate::table::Table;

fn simple(name: &str, value: impl Into<String>, quoted: bool) -> Item {
    Item::Simple { name: name.into(), value: value.into(), quoted, line: 0 }
}

fn quoted(name: &str, value: impl Into<String>) -> Item {
    simple(name, value, true)
}

fn plain(name: &str, value: f64) -> Item {
    simple(name, format!("{value:.10}"), false)
}

fn group(kind: &str, names: &[&str], items: Vec<Item>) -> Item {
    Item::Group(Group { kind: kind.into(), names: names.iter().map(|name| name.to_string()).collect(), items, line: 0 })
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| format!("{value:.10}")).collect::<Vec<_>>().join(", ")
}

fn table(kind: &str, template: &str, table: &Table) -> Item {
    let index = |name: &str, values: &[f64]| Item::Complex { name: name.into(), values: vec![list(values)], quoted: vec![true], line: 0 };
    let rows: Vec<String> = table.values.iter().map(|row| list(row)).collect();
    let count = rows.len();
    group(kind, &[template], vec![
        index("index_1", &table.index_1),
        index("index_2", &table.index_2),
        Item::Complex { name: "values".into(), values: rows, quoted: vec![true; count], line: 0 },
    ])
}

fn table_1(kind: &str, template: &str, index_1: &[f64], values: &[f64]) -> Item {
    group(kind, &[template], vec![
        Item::Complex { name: "index_1".into(), values: vec![list(index_1)], quoted: vec![true], line: 0 },
        Item::Complex { name: "values".into(), values: vec![list(values)], quoted: vec![true], line: 0 },
    ])
}

fn function(text: &str) -> String {
    format!("({})", text.replace(' ', ""))
}

fn cell(content: &Content, driver_waveform: &str) -> Item {
    let cell = &content.cell;
    let mut items = Vec::new();
    for (when, value) in &content.leakage_power {
        let mut leakage = vec![plain("value", *value)];
        if !when.is_empty() {
            leakage.push(quoted("when", when.clone()));
        }
        items.push(group("leakage_power", &[], leakage));
    }
    items.push(plain("area", content.area));
    if cell.always_on {
        items.push(quoted("always_on", "true"));
    }
    items.push(plain("cell_leakage_power", content.cell_leakage_power));
    if cell.is_isolation_cell {
        items.push(quoted("is_isolation_cell", "true"));
    }

    // the kit names the driver waveform on the cell, which gives it to every input pin
    items.push(quoted("driver_waveform_fall", driver_waveform));
    items.push(quoted("driver_waveform_rise", driver_waveform));
    for pg in &cell.pg_pin {
        let mut pg_items = vec![quoted("pg_type", pg.pg_type.clone())];
        if matches!(pg.pg_type.as_str(), "nwell" | "pwell") {
            pg_items.push(quoted("physical_connection", "device_layer"));
        }
        if let Some(bias) = &pg.related_bias_pin {
            pg_items.push(quoted("related_bias_pin", bias.clone()));
        }
        pg_items.push(quoted("voltage_name", pg.name.clone()));
        items.push(group("pg_pin", &[&pg.name], pg_items));
    }
    for pin in &cell.pin {
        let mut pin_items = Vec::new();
        if let Some((rise, fall)) = content.capacitance.get(&pin.name) {
            pin_items.push(plain("capacitance", (rise + fall) / 2.0));
        }
        pin_items.push(quoted("direction", pin.direction.clone()));

        // OpenSTA reads the driver waveform of a pin group only
        if pin.direction == "input" {
            pin_items.push(quoted("driver_waveform_fall", driver_waveform));
            pin_items.push(quoted("driver_waveform_rise", driver_waveform));
        }
        if let Some((_, fall)) = content.capacitance.get(&pin.name) {
            pin_items.push(plain("fall_capacitance", *fall));
        }
        if let Some(text) = &pin.function {
            pin_items.push(quoted("function", function(text)));
        }
        for power in content.input_power.iter().filter(|power| power.pin == pin.name) {
            let mut power_items = vec![table_1("fall_power", &power.template, &power.index_1, &power.fall_power)];
            power_items.push(table_1("rise_power", &power.template, &power.index_1, &power.rise_power));
            if !power.when.is_empty() {
                power_items.push(quoted("when", power.when.clone()));
            }
            pin_items.push(group("internal_power", &[], power_items));
        }
        for timing in content.timing.iter().filter(|timing| timing.arc.pin == pin.name) {
            pin_items.push(group("internal_power", &[], vec![
                table("fall_power", &timing.power_template, &timing.fall_power),
                quoted("related_pin", timing.arc.related_pin.clone()),
                table("rise_power", &timing.power_template, &timing.rise_power),
            ]));
        }
        if pin.isolation_cell_data_pin {
            pin_items.push(quoted("isolation_cell_data_pin", "true"));
        }
        if pin.isolation_cell_enable_pin {
            pin_items.push(quoted("isolation_cell_enable_pin", "true"));
        }
        if let Some(limit) = content.max_capacitance.get(&pin.name) {
            pin_items.push(plain("max_capacitance", *limit));
        }
        pin_items.push(plain("max_transition", content.max_transition));
        if let Some(text) = &pin.power_down_function {
            pin_items.push(quoted("power_down_function", function(text)));
        }
        pin_items.push(quoted("related_ground_pin", pin.related_ground_pin.clone()));
        pin_items.push(quoted("related_power_pin", pin.related_power_pin.clone()));
        if let Some((rise, _)) = content.capacitance.get(&pin.name) {
            pin_items.push(plain("rise_capacitance", *rise));
        }
        for timing in content.timing.iter().filter(|timing| timing.arc.pin == pin.name) {
            let mut timing_items = vec![
                table("cell_fall", &timing.template, &timing.cell_fall),
                table("cell_rise", &timing.template, &timing.cell_rise),
                table("fall_transition", &timing.template, &timing.fall_transition),
                quoted("related_pin", timing.arc.related_pin.clone()),
                table("rise_transition", &timing.template, &timing.rise_transition),
                quoted("timing_sense", timing.arc.sense.timing_sense()),
                quoted("timing_type", "combinational"),
            ];
            let when = timing.arc.when();
            if !when.is_empty() {
                timing_items.push(quoted("when", when));
            }
            pin_items.push(group("timing", &[], timing_items));
        }
        items.push(group("pin", &[&pin.name], pin_items));
    }
    group("cell", &[&cell.name], items)
}

pub fn library(header: &Header, content: &Content, command: &str) -> String {
    let corner = header.library.rsplit("__").next().unwrap_or(&header.library);
    let mut items = header.items.clone();
    items.push(cell(content, &header.driver_waveform.name));
    let library = Group { kind: "library".into(), names: vec![format!("{}__{corner}", content.cell.name)], items, line: 0 };
    format!("/* Generated by {command}; written by Tilk, not by hand. */\n{}", library.to_liberty())
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;
    use std::path::Path;

    use super::*;
    use crate::content::{PinPower, Timing};
    use crate::function::{Arc, Sense};
    use crate::liberty::{self, Group};

    fn content(name: &str, rise: f64, fall: f64) -> Content {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = crate::cells::read(&root.join("cells/lpflow.toml")).unwrap();
        let cell = cells.into_iter().find(|cell| cell.name == name).unwrap();
        Content {
            cell,
            area: 11.26,
            capacitance: BTreeMap::from([("A".to_string(), (rise, fall))]),
            timing: Vec::new(),
            max_capacitance: BTreeMap::from([("X".to_string(), 0.95)]),
            max_transition: 1.5,
            leakage_power: vec![("!A".into(), 0.25), ("A".into(), 0.5)],
            cell_leakage_power: 0.375,
            input_power: Vec::new(),
        }
    }

    fn read_back(content: &Content) -> Group {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let header = crate::header::read_kit(&root.join("tests/cases/kit_reader/small.lib"), &["small_inv"]).unwrap().header;
        let text = library(&header, content, "tilk characterize");
        let parsed = liberty::parse(&text, "written.lib").unwrap();
        let cell = parsed.groups("cell").next().unwrap().clone();
        cell
    }

    fn written(rise: f64, fall: f64) -> Group {
        read_back(&content("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", rise, fall))
    }

    // every quoted list of one attribute as numbers
    fn lists(group: &Group, name: &str) -> Vec<Vec<f64>> {
        let Some(Item::Complex { values, .. }) = group.item(name) else {
            panic!("{} has no {name}", group.kind);
        };
        values.iter().map(|list| list.split(',').map(|entry| liberty::number(entry).unwrap()).collect()).collect()
    }

    #[test]
    fn each_edge_keeps_its_capacitance() {
        for (rise, fall) in [(0.0031, 0.0029), (0.0029, 0.0031)] {
            let cell = written(rise, fall);
            let pin = cell.groups("pin").find(|pin| pin.names == ["A"]).unwrap();
            let number = |name: &str| pin.number(name, "written.lib").unwrap().unwrap();
            assert_eq!((number("rise_capacitance"), number("fall_capacitance")), (rise, fall));
            assert!((number("capacitance") - 0.003).abs() < 1e-12);
        }
    }

    #[test]
    fn driver_waveform_on_the_cell_and_every_input() {
        let cell = written(0.0031, 0.0029);
        assert_eq!((cell.simple("driver_waveform_rise"), cell.simple("driver_waveform_fall")), (Some("ramp"), Some("ramp")));
        let pin = |name: &str| cell.groups("pin").find(|pin| pin.names == [name]).unwrap().clone();
        assert_eq!((pin("A").simple("driver_waveform_rise"), pin("A").simple("driver_waveform_fall")), (Some("ramp"), Some("ramp")));
        assert_eq!(pin("X").simple("driver_waveform_rise"), None);
    }

    #[test]
    fn rise_power_and_fall_power_keep_their_own_tables() {
        let grid = |values: Vec<Vec<f64>>| Table { index_1: vec![0.01, 0.5, 1.5], index_2: vec![0.0005, 0.05], values };
        let rise_power = grid(vec![vec![0.0021, 0.0034], vec![0.0025, 0.0041], vec![0.0032, 0.0057]]);
        let fall_power = grid(vec![vec![0.0043, 0.0018], vec![0.0049, 0.0012], vec![0.0061, -0.0007]]);
        let delay = grid(vec![vec![0.1, 0.2], vec![0.3, 0.4], vec![0.5, 0.6]]);

        // A to X with SLEEP low, and A's own power with SLEEP high
        let mut content = content("sky130_fd_sc_hd__lpflow_isobufsrc_2", 0.0018, 0.0017);
        content.timing.push(Timing {
            arc: Arc { pin: "X".into(), related_pin: "A".into(), sense: Sense::Positive, states: vec![BTreeMap::from([("SLEEP".to_string(), false)])] },
            template: "del_1_3_2".into(),
            cell_rise: delay.clone(),
            cell_fall: delay.clone(),
            rise_transition: delay.clone(),
            fall_transition: delay,
            power_template: "power_outputs_1".into(),
            rise_power: rise_power.clone(),
            fall_power: fall_power.clone(),
        });
        content.input_power.push(PinPower {
            pin: "A".into(),
            when: "SLEEP".into(),
            template: "power_inputs_1".into(),
            index_1: vec![0.01, 0.5, 1.5],
            rise_power: vec![0.0012, 0.0015, 0.0021],
            fall_power: vec![-0.0004, 0.0003, 0.0009],
        });
        let cell = read_back(&content);
        let pin = |name: &str| cell.groups("pin").find(|pin| pin.names == [name]).unwrap().clone();

        // output, for its related_pin
        let output = pin("X");
        let powers: Vec<&Group> = output.groups("internal_power").collect();
        assert_eq!(powers.len(), 1);
        assert_eq!(powers[0].simple("related_pin"), Some("A"));
        let read = |kind: &str| {
            let table = powers[0].groups(kind).next().unwrap();
            Table { index_1: lists(table, "index_1").remove(0), index_2: lists(table, "index_2").remove(0), values: lists(table, "values") }
        };
        assert_eq!(read("rise_power"), rise_power, "output rise_power");
        assert_eq!(read("fall_power"), fall_power, "output fall_power");

        // input, with its when
        let input = pin("A");
        let powers: Vec<&Group> = input.groups("internal_power").collect();
        assert_eq!(powers.len(), 1);
        assert_eq!(powers[0].simple("when"), Some("SLEEP"));
        let read = |kind: &str| {
            let table = powers[0].groups(kind).next().unwrap();
            (lists(table, "index_1").remove(0), lists(table, "values").remove(0))
        };
        assert_eq!(read("rise_power"), (vec![0.01, 0.5, 1.5], vec![0.0012, 0.0015, 0.0021]), "input rise_power");
        assert_eq!(read("fall_power"), (vec![0.01, 0.5, 1.5], vec![-0.0004, 0.0003, 0.0009]), "input fall_power");
    }
}
