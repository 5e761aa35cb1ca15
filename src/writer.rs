use crate::content::Content;
use crate::error::{setup, Result};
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

const TEMPLATES: [&str; 2] = ["lu_table_template", "power_lut_template"];

fn index_count(group: &Group, name: &str) -> Option<usize> {
    match group.item(name) {
        Some(Item::Complex { values, .. }) => Some(values.iter().map(|list| list.split(',').count()).sum()),
        _ => None,
    }
}

// del_1_7_7 keeps its stem and takes the new sizes, any other name takes them after it
fn shaped_name(template: &str, sizes: &[usize]) -> String {
    let parts: Vec<&str> = template.rsplitn(3, '_').collect();
    let sized = |part: &str| !part.is_empty() && part.bytes().all(|byte| byte.is_ascii_digit());
    let stem = if sizes.len() == 2 && parts.len() == 3 && sized(parts[0]) && sized(parts[1]) { parts[2] } else { template };
    let sizes: Vec<String> = sizes.iter().map(usize::to_string).collect();
    format!("{stem}_{}", sizes.join("_"))
}

// ABC's Liberty reader stops on a table whose index has another count of points than its template's, so a refined
// table takes a template of its own shape, added after the kit's
fn shape_templates(items: &mut Vec<Item>, cell: &mut Group) -> Result<()> {
    let mut added: Vec<(String, Group)> = Vec::new();
    let mut failure = None;
    visit_tables(cell, &mut |table: &mut Group| {
        if failure.is_some() || table.names.len() != 1 || table.names[0] == "scalar" {
            return;
        }
        let sizes: Vec<usize> = ["index_1", "index_2"].iter().filter_map(|name| index_count(table, name)).collect();
        let found = items.iter().find_map(|item| match item {
            Item::Group(group) if TEMPLATES.contains(&group.kind.as_str()) && group.names == table.names => Some(group.clone()),
            _ => None,
        });
        let Some(template) = found else {
            failure = Some(format!("{} uses the template {}, which the header lacks", table.kind, table.names[0]));
            return;
        };
        let template_sizes: Vec<usize> = ["index_1", "index_2"].iter().filter_map(|name| index_count(&template, name)).collect();
        if template_sizes == sizes {
            return;
        }
        let name = shaped_name(&table.names[0], &sizes);
        let kit = items.iter().filter_map(|item| match item {
            Item::Group(group) if TEMPLATES.contains(&group.kind.as_str()) => Some(group),
            _ => None,
        });
        let existing = kit.chain(added.iter().map(|(_, group)| group)).find(|group| group.names == [name.clone()]).cloned();
        if let Some(existing) = existing {
            let existing_sizes: Vec<usize> = ["index_1", "index_2"].iter().filter_map(|index| index_count(&existing, index)).collect();
            if existing_sizes != sizes || existing.kind != template.kind {
                failure = Some(format!("the template {name} exists with another shape than {} needs", table.kind));
                return;
            }
        } else {
            let mut shaped = template.clone();
            shaped.names = vec![name.clone()];
            for (index, size) in ["index_1", "index_2"].iter().zip(&sizes) {
                let placeholders: Vec<String> = (1..=*size).map(|place| place.to_string()).collect();
                for item in shaped.items.iter_mut() {
                    if let Item::Complex { name: found, values, quoted, .. } = item {
                        if found == index {
                            *values = vec![placeholders.join(", ")];
                            *quoted = vec![true];
                        }
                    }
                }
            }
            added.push((template.names[0].clone(), shaped));
        }
        table.names = vec![name];
    });
    if let Some(text) = failure {
        return setup(text);
    }
    let mut followers: Vec<(String, String)> = Vec::new();
    for (after, shaped) in added {
        let place = items
            .iter()
            .rposition(|item| match item {
                Item::Group(group) if TEMPLATES.contains(&group.kind.as_str()) => {
                    group.names == [after.clone()] || followers.iter().any(|(origin, name)| *origin == after && group.names == [name.clone()])
                }
                _ => false,
            })
            .map_or(items.len(), |place| place + 1);
        followers.push((after, shaped.names[0].clone()));
        items.insert(place, Item::Group(shaped));
    }
    Ok(())
}

fn visit_tables(group: &mut Group, action: &mut dyn FnMut(&mut Group)) {
    for item in group.items.iter_mut() {
        if let Item::Group(inner) = item {
            if inner.item("values").is_some() {
                action(inner);
            } else {
                visit_tables(inner, action);
            }
        }
    }
}

pub fn library(header: &Header, content: &Content, command: &str) -> Result<String> {
    let corner = header.library.rsplit("__").next().unwrap_or(&header.library);
    let mut items = header.items.clone();
    let Item::Group(mut written) = cell(content, &header.driver_waveform.name) else { unreachable!("a cell is a group") };
    shape_templates(&mut items, &mut written)?;
    items.push(Item::Group(written));
    let library = Group { kind: "library".into(), names: vec![format!("{}__{corner}", content.cell.name)], items, line: 0 };
    Ok(format!("/* Generated by {command}; written by Tilk, not by hand. */\n{}", library.to_liberty()))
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

    // the small kit library with the power templates of the real one, at 2 points a side
    fn header(name: &str) -> Header {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("tests/cases/kit_reader/small.lib")).unwrap();
        let templates = "    power_lut_template (\"power_inputs_1\") {\n        variable_1 : \"input_transition_time\";\n        index_1(\"1, 2\");\n    }\n    power_lut_template (\"power_outputs_1\") {\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2\");\n    }\n";
        let text = text.replacen("    lu_table_template (\"driver_waveform_template\")", &format!("{templates}    lu_table_template (\"driver_waveform_template\")"), 1);
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let path = std::env::temp_dir().join(format!("tilk-writer-{}-{count}-{name}.lib", std::process::id()));
        std::fs::write(&path, text).unwrap();
        let header = crate::header::read_kit(&path, &["small_inv"]).unwrap().header;
        std::fs::remove_file(&path).unwrap();
        header
    }

    fn read_library(content: &Content, name: &str) -> Group {
        let text = library(&header(name), content, "tilk characterize").unwrap();
        liberty::parse(&text, "written.lib").unwrap()
    }

    fn read_back(content: &Content) -> Group {
        read_library(content, &content.cell.name).groups("cell").next().unwrap().clone()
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
    fn timing(template: &str, table: &Table) -> Timing {
        Timing {
            arc: Arc { pin: "X".into(), related_pin: "A".into(), sense: Sense::Positive, states: vec![BTreeMap::from([("SLEEP".to_string(), false)])] },
            template: template.into(),
            cell_rise: table.clone(),
            cell_fall: table.clone(),
            rise_transition: table.clone(),
            fall_transition: table.clone(),
            power_template: "power_outputs_1".into(),
            rise_power: table.clone(),
            fall_power: table.clone(),
        }
    }

    fn template<'a>(library: &'a Group, kind: &'a str, name: &str) -> Option<&'a Group> {
        library.groups(kind).find(|group| group.names == [name])
    }

    #[test]
    fn shaped_names_keep_the_kit_stem() {
        assert_eq!(shaped_name("del_1_7_7", &[10, 13]), "del_1_10_13");
        assert_eq!(shaped_name("power_outputs_1", &[10, 13]), "power_outputs_1_10_13");
        assert_eq!(shaped_name("power_inputs_1", &[9]), "power_inputs_1_9");
        assert_eq!(shaped_name("del_7", &[3, 4]), "del_7_3_4");
    }

    #[test]
    fn a_table_of_another_shape_takes_its_own_template() {
        // del_1_3_2 fits a 3 by 2 table; a 2 by 3 one and the 2 by 2 power template's 3 by 2 tables do not
        let fits = Table { index_1: vec![0.01, 0.5, 1.5], index_2: vec![0.0005, 0.05], values: vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]] };
        let turned = Table { index_1: vec![0.01, 1.5], index_2: vec![0.0005, 0.01, 0.05], values: vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]] };
        let mut content = content("sky130_fd_sc_hd__lpflow_isobufsrc_2", 0.0018, 0.0017);
        content.timing.push(timing("del_1_3_2", &fits));
        let mut second = timing("del_1_3_2", &turned);
        second.arc.related_pin = "SLEEP".into();
        second.arc.sense = Sense::Negative;
        content.timing.push(second);
        content.input_power.push(PinPower {
            pin: "A".into(),
            when: "SLEEP".into(),
            template: "power_inputs_1".into(),
            index_1: vec![0.01, 0.5, 1.5],
            rise_power: vec![1.0, 2.0, 3.0],
            fall_power: vec![1.0, 2.0, 3.0],
        });
        let library = read_library(&content, "shaped");

        // the new templates follow the kit's, with placeholders of the table's size
        let shaped = template(&library, "lu_table_template", "del_1_2_3").unwrap();
        assert_eq!((lists(shaped, "index_1"), lists(shaped, "index_2")), (vec![vec![1.0, 2.0]], vec![vec![1.0, 2.0, 3.0]]));
        assert_eq!(shaped.simple("variable_1"), Some("input_net_transition"));
        let names: Vec<String> = library.items.iter().filter_map(|item| match item {
            Item::Group(group) if TEMPLATES.contains(&group.kind.as_str()) => Some(group.names[0].clone()),
            _ => None,
        }).collect();
        let place = |name: &str| names.iter().position(|found| found == name).unwrap();
        assert_eq!(place("del_1_2_3"), place("del_1_3_2") + 1);
        assert_eq!(place("power_outputs_1_2_3"), place("power_outputs_1_3_2") + 1);
        assert_eq!(lists(template(&library, "power_lut_template", "power_inputs_1_3").unwrap(), "index_1"), vec![vec![1.0, 2.0, 3.0]]);

        // every table names a template of its own size, and the fitting one keeps the kit's
        let cell = library.groups("cell").next().unwrap();
        let output = cell.groups("pin").find(|pin| pin.names == ["X"]).unwrap();
        let used: Vec<(String, String)> = output.groups("timing").map(|timing| {
            (timing.simple("related_pin").unwrap().to_string(), timing.groups("cell_rise").next().unwrap().names[0].clone())
        }).collect();
        assert_eq!(used, vec![("A".to_string(), "del_1_3_2".to_string()), ("SLEEP".to_string(), "del_1_2_3".to_string())]);
    }

    #[test]
    fn a_table_whose_template_is_missing_fails() {
        let table = Table { index_1: vec![0.01, 0.5, 1.5], index_2: vec![0.0005, 0.05], values: vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]] };
        let mut content = content("sky130_fd_sc_hd__lpflow_isobufsrc_2", 0.0018, 0.0017);
        content.timing.push(timing("del_9_9", &table));
        let error = library(&header("missing"), &content, "tilk characterize").unwrap_err();
        assert!(error.to_string().contains("del_9_9, which the header lacks"), "{error}");
    }
}
