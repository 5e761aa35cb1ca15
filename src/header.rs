use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::error::{setup, Error, Result};
use crate::kit::pdk_root;
use crate::liberty::{self, Group, Item};

#[derive(Debug, Clone)]
pub struct Header {
    pub library: String,
    pub items: Vec<Item>,
    pub time_unit: f64,
    pub capacitance_unit: f64,
    pub voltage_unit: f64,
    pub leakage_power_unit: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub default_max_transition: f64,
    pub voltage_map: Vec<(String, f64)>,
    pub driver_waveform: DriverWaveform,
}

/// index_1 input_net_transition, index_2 normalized_voltage, values times; library units.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitCell {
    pub name: String,
    pub pins: Vec<KitPin>,
    pub arcs: Vec<KitArc>,
    pub powers: Vec<KitPower>,
}

/// One internal_power group: an output's for each related_pin, an input's own with none. Its grid is that of
/// rise_power, which fall_power must share.
#[derive(Debug, Clone, PartialEq)]
pub struct KitPower {
    pub pin: String,
    pub related_pin: Option<String>,
    pub grid: Grid,
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitPin {
    pub name: String,
    pub direction: String,
}

/// timing_sense is empty where Liberty has none: constraint and min_pulse_width arcs.
#[derive(Debug, Clone, PartialEq)]
pub struct KitArc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub grids: Vec<(String, Grid)>,
}

/// Library units. Delay and transition tables index input_net_transition and
/// total_output_net_capacitance; constraint tables related_pin_transition and
/// constrained_pin_transition. A "scalar" table has neither index.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub path: PathBuf,
    pub header: Header,
    pub cells: BTreeMap<String, KitCell>,
}

const KEPT: [&str; 34] = [
    "technology",
    "delay_model",
    "bus_naming_style",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "default_max_transition",
    "default_fanout_load",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_inout_pin_cap",
    "default_cell_leakage_power",
    "default_leakage_power_density",
    "default_operating_conditions",
    "operating_conditions",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
    "voltage_map",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "lu_table_template",
    "power_lut_template",
    "normalized_driver_waveform",
];

// Liberty's unit values
const TIME_UNITS: [&str; 4] = ["1ps", "10ps", "100ps", "1ns"];
const VOLTAGE_UNITS: [&str; 4] = ["1mV", "10mV", "100mV", "1V"];
const LEAKAGE_POWER_UNITS: [&str; 13] = ["1pW", "10pW", "100pW", "1nW", "10nW", "100nW", "1uW", "10uW", "100uW", "1mW", "10mW", "100mW", "1W"];

const DELAY: [&str; 2] = ["input_net_transition", "total_output_net_capacitance"];
const POWER: [&str; 2] = ["input_transition_time", "total_output_net_capacitance"];
const CONSTRAINT: [&str; 2] = ["related_pin_transition", "constrained_pin_transition"];
const TABLES: [(&str, [&str; 2]); 6] = [
    ("cell_rise", DELAY),
    ("cell_fall", DELAY),
    ("rise_transition", DELAY),
    ("fall_transition", DELAY),
    ("rise_constraint", CONSTRAINT),
    ("fall_constraint", CONSTRAINT),
];

pub fn liberty_path(corner: &str) -> Result<PathBuf> {
    let path = pdk_root()?.join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"));
    if !path.is_file() {
        return setup(format!("{}: no kit Liberty for corner {corner}", path.display()));
    }
    Ok(path)
}

pub fn read_kit(path: &Path, cells: &[&str]) -> Result<Kit> {
    let library = liberty::read(path)?;
    let file = path.display().to_string();

    // requested cells
    let mut found = Vec::new();
    for name in cells {
        match library.groups("cell").find(|cell| cell.names.first().map(String::as_str) == Some(*name)) {
            Some(cell) => found.push(cell),
            None => return setup(format!("{file}: no cell {name} in library {}", library.names.join(", "))),
        }
    }

    let header = header(&library, &found, &file)?;
    let mut kit_cells = BTreeMap::new();
    for cell in found {
        let kit_cell = kit_cell(cell, &library, &file)?;
        kit_cells.insert(kit_cell.name.clone(), kit_cell);
    }
    Ok(Kit { path: path.to_path_buf(), header, cells: kit_cells })
}

fn header(library: &Group, cells: &[&Group], file: &str) -> Result<Header> {
    let [name] = library.names.as_slice() else {
        return setup(format!("{file}:{}: the library group needs one name", library.line));
    };
    let missing = |what: &str| Error::Setup(format!("{file}:{}: library {name} has no {what}", library.line));
    let located = |attribute: &str| -> Result<(f64, usize)> {
        let line = library.items.iter().find_map(|item| match item {
            Item::Simple { name, line, .. } if name == attribute => Some(*line),
            _ => None,
        });
        match (library.number(attribute, file)?, line) {
            (Some(value), Some(line)) => Ok((value, line)),
            _ => Err(missing(attribute)),
        }
    };
    let required = |attribute: &str| located(attribute).map(|(value, _)| value);

    // kept items
    let items = library
        .items
        .iter()
        .filter(|item| match item {
            Item::Simple { name, .. } | Item::Complex { name, .. } => KEPT.contains(&name.as_str()),
            Item::Group(group) => KEPT.contains(&group.kind.as_str()),
        })
        .cloned()
        .collect();

    // units
    let unit = |attribute: &str, base: &str, known: &[&str]| match library.item(attribute) {
        Some(Item::Simple { value, line, .. }) => match scaled(value, base) {
            Some(scale) if known.contains(&value.as_str()) => Ok(scale),
            _ => setup(format!("{file}:{line}: {attribute} \"{value}\" is not one of {}", known.join(", "))),
        },
        Some(other) => setup(format!("{file}:{}: {attribute} is not a simple attribute", other.line())),
        None => Err(missing(attribute)),
    };
    let capacitance_unit = match library.item("capacitive_load_unit") {
        Some(Item::Complex { values, line, .. }) => {
            let scale = match values.as_slice() {
                [size, base] => liberty::number(size).filter(|size| *size > 0.0).zip(match base.as_str() {
                    "ff" => Some(1e-15),
                    "pf" => Some(1e-12),
                    _ => None,
                }),
                _ => None,
            };
            match scale {
                Some((size, base)) => Ok(size * base),
                None => setup(format!("{file}:{line}: capacitive_load_unit({}) is not a size above 0 in ff or pf", values.join(", "))),
            }
        }
        Some(other) => setup(format!("{file}:{}: capacitive_load_unit is not a complex attribute", other.line())),
        None => Err(missing("capacitive_load_unit")),
    }?;

    // voltage_map
    let mut voltage_map = Vec::new();
    for item in &library.items {
        let Item::Complex { name, values, line, .. } = item else { continue };
        if name != "voltage_map" {
            continue;
        }
        let voltage = match values.as_slice() {
            [supply, voltage] => liberty::number(voltage).map(|voltage| (supply.clone(), voltage)),
            _ => None,
        };
        match voltage {
            Some(voltage) => voltage_map.push(voltage),
            None => return setup(format!("{file}:{line}: voltage_map({}) needs a supply name and a voltage", values.join(", "))),
        }
    }

    // thresholds and limits
    let percent = |attribute: &str| -> Result<(f64, usize)> {
        let (value, line) = located(attribute)?;
        if value > 0.0 && value < 100.0 {
            Ok((value, line))
        } else {
            setup(format!("{file}:{line}: {attribute} {value} is not strictly between 0 and 100"))
        }
    };
    let slew = |edge: &str| -> Result<(f64, f64)> {
        let (lower, upper) = (format!("slew_lower_threshold_pct_{edge}"), format!("slew_upper_threshold_pct_{edge}"));
        let ((low, low_line), (high, high_line)) = (percent(&lower)?, percent(&upper)?);
        if low < high {
            Ok((low, high))
        } else {
            setup(format!("{file}:{low_line}: {lower} {low} is not below {upper} {high} ({file}:{high_line})"))
        }
    };
    let positive = |attribute: &str| -> Result<f64> {
        let (value, line) = located(attribute)?;
        if value > 0.0 {
            Ok(value)
        } else {
            setup(format!("{file}:{line}: {attribute} {value} is not above 0"))
        }
    };
    let derate = |attribute: &str| -> Result<f64> {
        let (value, line) = located(attribute)?;
        if value > 0.0 && value <= 1.0 {
            Ok(value)
        } else {
            setup(format!("{file}:{line}: {attribute} {value} is not above 0 and at most 1"))
        }
    };
    let (slew_lower_threshold_pct_rise, slew_upper_threshold_pct_rise) = slew("rise")?;
    let (slew_lower_threshold_pct_fall, slew_upper_threshold_pct_fall) = slew("fall")?;

    Ok(Header {
        library: name.clone(),
        items,
        time_unit: unit("time_unit", "s", &TIME_UNITS)?,
        capacitance_unit,
        voltage_unit: unit("voltage_unit", "V", &VOLTAGE_UNITS)?,
        leakage_power_unit: unit("leakage_power_unit", "W", &LEAKAGE_POWER_UNITS)?,
        nom_voltage: required("nom_voltage")?,
        nom_temperature: required("nom_temperature")?,
        input_threshold_pct_rise: percent("input_threshold_pct_rise")?.0,
        input_threshold_pct_fall: percent("input_threshold_pct_fall")?.0,
        output_threshold_pct_rise: percent("output_threshold_pct_rise")?.0,
        output_threshold_pct_fall: percent("output_threshold_pct_fall")?.0,
        slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall,
        slew_derate_from_library: derate("slew_derate_from_library")?,
        default_max_transition: positive("default_max_transition")?,
        voltage_map,
        driver_waveform: driver_waveform(library, cells, file)?,
    })
}

/// "1ns" in seconds, "1mV" in volts; base is the unit's last letter.
fn scaled(value: &str, base: &str) -> Option<f64> {
    let split = value.find(|c: char| c.is_ascii_alphabetic())?;
    let (size, unit) = value.split_at(split);
    let prefix = unit.strip_suffix(base).or_else(|| unit.strip_suffix(&base.to_ascii_uppercase()))?;
    let scale = match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    Some(liberty::number(size)? * scale)
}

fn waveform_names<'a>(cells: impl Iterator<Item = &'a Group>) -> BTreeSet<String> {
    cells.flat_map(|cell| [cell.simple("driver_waveform_rise"), cell.simple("driver_waveform_fall")]).flatten().map(String::from).collect()
}

fn driver_waveform(library: &Group, cells: &[&Group], file: &str) -> Result<DriverWaveform> {
    // decaps and a read without cells name no waveform, so the library's other cells decide
    let mut names = waveform_names(cells.iter().copied());
    if names.is_empty() {
        names = waveform_names(library.groups("cell"));
    }
    let names: Vec<String> = names.into_iter().collect();
    let [name] = names.as_slice() else {
        return setup(format!(
            "{file}:{}: the cells name {} driver waveforms ({}); Tilk drives every input with one",
            library.line,
            names.len(),
            names.join(", ")
        ));
    };

    let matching: Vec<&Group> = library.groups("normalized_driver_waveform").filter(|group| group.simple("driver_waveform_name") == Some(name)).collect();
    let [waveform] = matching.as_slice() else {
        return setup(format!("{file}:{}: {} normalized_driver_waveform groups named {name}, not one", library.line, matching.len()));
    };
    let index = |index: &str| match indices(waveform, index, file)? {
        Some(values) => Ok(values),
        None => setup(format!("{file}:{}: normalized_driver_waveform {name} has no {index}", waveform.line)),
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;

    // values
    let Some(Item::Complex { values: rows, line, .. }) = waveform.item("values") else {
        return setup(format!("{file}:{}: normalized_driver_waveform {name} has no values", waveform.line));
    };
    let mut values = Vec::new();
    for row in rows {
        let times = numbers(row, "values", *line, file)?;
        if times.len() != index_2.len() {
            return setup(format!("{file}:{line}: normalized_driver_waveform {name} values row of {} for {} index_2 points", times.len(), index_2.len()));
        }
        values.push(times);
    }
    if values.len() != index_1.len() {
        return setup(format!("{file}:{line}: normalized_driver_waveform {name} has {} values rows for {} index_1 points", values.len(), index_1.len()));
    }
    Ok(DriverWaveform { name: name.clone(), index_1, index_2, values })
}

fn numbers(text: &str, name: &str, line: usize, file: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|entry| match liberty::number(entry) {
            Some(value) => Ok(value),
            None => setup(format!("{file}:{line}: {name} entry \"{}\" is not a number", entry.trim())),
        })
        .collect()
}

/// An index_1 or index_2: one quoted list, increasing.
fn indices(group: &Group, name: &str, file: &str) -> Result<Option<Vec<f64>>> {
    let Some(item) = group.item(name) else { return Ok(None) };
    let line = item.line();
    let Item::Complex { values, .. } = item else {
        return setup(format!("{file}:{line}: {name} is not a list"));
    };
    let [text] = values.as_slice() else {
        return setup(format!("{file}:{line}: {name} needs one quoted list"));
    };
    let index = numbers(text, name, line, file)?;
    if !index.windows(2).all(|pair| pair[1] > pair[0]) {
        return setup(format!("{file}:{line}: {name} is not increasing"));
    }
    Ok(Some(index))
}

fn kit_cell(cell: &Group, library: &Group, file: &str) -> Result<KitCell> {
    let name = cell.names[0].clone();
    if let Some(bus) = cell.groups("bus").chain(cell.groups("bundle")).next() {
        return setup(format!("{file}:{}: cell {name} has a {} group, which Tilk does not read", bus.line, bus.kind));
    }

    let mut pins = Vec::new();
    let mut arcs = Vec::new();
    let mut powers = Vec::new();
    for pin in cell.groups("pin") {
        let Some(direction) = pin.simple("direction") else {
            return setup(format!("{file}:{}: pin {} of {name} has no direction", pin.line, pin.names.join(",")));
        };
        for pin_name in &pin.names {
            pins.push(KitPin { name: pin_name.clone(), direction: direction.to_string() });
        }

        // timing arcs
        for timing in pin.groups("timing") {
            let attribute = |attribute: &str| match timing.simple(attribute) {
                Some(value) => Ok(value.to_string()),
                None => setup(format!("{file}:{}: timing group of {name} pin {} has no {attribute}", timing.line, pin.names.join(","))),
            };
            let related_pin = attribute("related_pin")?;
            let timing_type = attribute("timing_type")?;
            let timing_sense = timing.simple("timing_sense").unwrap_or_default().to_string();
            let when = timing.simple("when").map(String::from);
            let mut grids = Vec::new();
            for item in &timing.items {
                let Item::Group(table) = item else { continue };
                if let Some((_, variables)) = TABLES.iter().find(|(kind, _)| *kind == table.kind) {
                    grids.push((table.kind.clone(), grid(table, variables, "lu_table_template", library, file)?));
                }
            }
            for pin_name in &pin.names {
                let (related_pin, timing_type, timing_sense) = (related_pin.clone(), timing_type.clone(), timing_sense.clone());
                arcs.push(KitArc { pin: pin_name.clone(), related_pin, timing_type, timing_sense, when: when.clone(), grids: grids.clone() });
            }
        }

        // internal power
        for power in pin.groups("internal_power") {
            let related_pin = power.simple("related_pin").map(String::from);
            let table = |kind: &str| power.groups(kind).next().map(|table| grid(table, &POWER, "power_lut_template", library, file)).transpose();
            let (Some(rise), Some(fall)) = (table("rise_power")?, table("fall_power")?) else {
                return setup(format!("{file}:{}: internal_power of {name} pin {} lacks rise_power or fall_power", power.line, pin.names.join(",")));
            };
            if rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2 {
                return setup(format!("{file}:{}: rise_power and fall_power of {name} pin {} have different grids", power.line, pin.names.join(",")));
            }
            for pin_name in &pin.names {
                powers.push(KitPower { pin: pin_name.clone(), related_pin: related_pin.clone(), grid: rise.clone() });
            }
        }
    }
    Ok(KitCell { name, pins, arcs, powers })
}

/// The kit's templates carry placeholder indices (1, 2, 3 ...), so each table must give its own.
fn grid(table: &Group, variables: &[&str; 2], templates: &str, library: &Group, file: &str) -> Result<Grid> {
    let [template] = table.names.as_slice() else {
        return setup(format!("{file}:{}: {} needs one template name", table.line, table.kind));
    };
    if template == "scalar" {
        return Ok(Grid { template: template.clone(), index_1: Vec::new(), index_2: Vec::new() });
    }
    let Some(found) = library.groups(templates).find(|group| group.names == [template.as_str()]) else {
        return setup(format!("{file}:{}: {} uses {templates} {template}, which the library lacks", table.line, table.kind));
    };
    let used = [found.simple("variable_1"), found.simple("variable_2"), found.simple("variable_3")];
    let expected = [Some(variables[0]), Some(variables[1]), None];
    let fits = used[0] == expected[0] && used.iter().zip(expected).skip(1).all(|(used, expected)| used.is_none() || *used == expected);
    if !fits {
        let used: Vec<&str> = used.into_iter().flatten().collect();
        return setup(format!("{file}:{}: {} of {templates} {template} indexes {}, not {}", table.line, table.kind, used.join(", "), variables.join(", ")));
    }

    let index_1 = indices(table, "index_1", file)?;
    let index_2 = indices(table, "index_2", file)?;
    match (index_1, index_2, used[1].is_some()) {
        (Some(index_1), Some(index_2), true) => Ok(Grid { template: template.clone(), index_1, index_2 }),
        (Some(index_1), None, false) => Ok(Grid { template: template.clone(), index_1, index_2: Vec::new() }),
        _ => setup(format!("{file}:{}: {} gives other indices than {templates} {template} has variables", table.line, table.kind)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = include_str!("../tests/cases/kit_reader/small.lib");

    fn kit(text: &str) -> Result<(Header, KitCell)> {
        let library = liberty::parse(text, "small.lib")?;
        let cell = library.groups("cell").next().unwrap();
        Ok((header(&library, &[cell], "small.lib")?, kit_cell(cell, &library, "small.lib")?))
    }

    fn error(from: &str, to: &str) -> String {
        assert!(SMALL.contains(from), "{from}");
        kit(&SMALL.replacen(from, to, 1)).unwrap_err().to_string()
    }

    #[test]
    fn units_scale_to_si() {
        assert_eq!(scaled("1ns", "s"), Some(1e-9));
        assert_eq!(scaled("100ps", "s"), Some(100.0 * 1e-12));
        assert_eq!(scaled("1V", "V"), Some(1.0));
        assert_eq!(scaled("1mV", "V"), Some(1e-3));
        assert_eq!(scaled("1nW", "W"), Some(1e-9));
        assert_eq!(scaled("1pf", "f"), Some(1e-12));
        assert_eq!(scaled("1fF", "f"), Some(1e-15));
        for garbled in ["ns", "1", "1xs", "1nV", "l1ns"] {
            assert_eq!(scaled(garbled, "s"), None, "{garbled}");
        }
    }

    #[test]
    fn reads_the_small_library() {
        let (header, cell) = kit(SMALL).unwrap();
        assert_eq!(header.library, "small_tt_025C_1v80");
        assert_eq!((header.time_unit, header.capacitance_unit, header.voltage_unit, header.leakage_power_unit), (1e-9, 1e-12, 1.0, 1e-9));
        assert_eq!(header.voltage_map, [("VPWR".to_string(), 1.8), ("VGND".to_string(), 0.0)]);
        assert_eq!(header.driver_waveform.values[1], [0.0, 1.25, 2.5]);
        let kept: Vec<String> = header
            .items
            .iter()
            .map(|item| match item {
                Item::Simple { name, .. } | Item::Complex { name, .. } => name.clone(),
                Item::Group(group) => group.kind.clone(),
            })
            .collect();
        for dropped in ["define", "revision", "wire_load", "default_wire_load", "default_wire_load_mode", "library_features", "driver_model"] {
            assert!(!kept.contains(&dropped.to_string()), "{dropped} kept");
        }
        assert_eq!(kept[..4], ["technology", "delay_model", "time_unit", "voltage_unit"]);
        assert_eq!(kept.last().map(String::as_str), Some("slew_upper_threshold_pct_rise"));

        assert_eq!(cell.pins, [KitPin { name: "A".into(), direction: "input".into() }, KitPin { name: "Y".into(), direction: "output".into() }]);
        let arc = &cell.arcs[0];
        assert_eq!((arc.pin.as_str(), arc.related_pin.as_str(), arc.timing_sense.as_str(), arc.when.as_deref()), ("Y", "A", "negative_unate", None));
        assert_eq!(arc.grids, [("cell_fall".to_string(), Grid { template: "del_1_3_2".into(), index_1: vec![0.01, 0.1, 1.5], index_2: vec![0.0005, 0.191355] })]);
    }

    #[test]
    fn femtofarad_loads() {
        let (header, _) = kit(&SMALL.replace("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(2, \"ff\")")).unwrap();
        assert_eq!(header.capacitance_unit, 2e-15);
    }

    #[test]
    fn a_header_it_cannot_use_fails() {
        assert_eq!(error("    time_unit : \"1ns\";\n", ""), "small.lib:1: library small_tt_025C_1v80 has no time_unit");
        assert_eq!(error("\"1ns\"", "\"1nss\""), "small.lib:5: time_unit \"1nss\" is not one of 1ps, 10ps, 100ps, 1ns");
        assert_eq!(error("(1.0000000000, \"pf\")", "(1.0, \"pv\")"), "small.lib:10: capacitive_load_unit(1.0, pv) is not a size above 0 in ff or pf");
        assert_eq!(error("voltage_map(\"VGND\", 0.0000000000)", "voltage_map(\"VGND\")"), "small.lib:48: voltage_map(VGND) needs a supply name and a voltage");
        assert_eq!(error("nom_voltage : 1.8000000000", "nom_voltage : 1.8.0"), "small.lib:54: nom_voltage \"1.8.0\" is not a number");
        assert_eq!(error("driver_waveform_name : \"ramp\"", "driver_waveform_name : \"step\""), "small.lib:1: 0 normalized_driver_waveform groups named ramp, not one");
        assert_eq!(error("driver_waveform_fall : \"ramp\"", "driver_waveform_fall : \"step\""), "small.lib:1: the cells name 2 driver waveforms (ramp, step); Tilk drives every input with one");
        assert_eq!(error("\"0.0000000000, 1.2500000000, 2.5000000000\"", "\"0.0, 1.25\""), "small.lib:43: normalized_driver_waveform ramp values row of 2 for 3 index_2 points");
        assert_eq!(error("index_1(\"0.0100000000, 1.5000000000\")", "index_1(\"1.5, 0.01\")"), "small.lib:40: index_1 is not increasing");
    }

    /// small.lib with one simple attribute of the library given another value, on the same line
    fn set(text: &str, attribute: &str, value: &str) -> String {
        let start = text.find(&format!("\n    {attribute} :")).unwrap_or_else(|| panic!("no {attribute}")) + 1;
        let end = start + text[start..].find('\n').unwrap();
        format!("{}    {attribute} : {value};{}", &text[..start], &text[end..])
    }

    fn read(settings: &[(&str, &str)]) -> Result<Header> {
        let text = settings.iter().fold(SMALL.to_string(), |text, (attribute, value)| set(&text, attribute, value));
        kit(&text).map(|(header, _)| header)
    }

    fn refused(settings: &[(&str, &str)]) -> String {
        match read(settings) {
            Err(Error::Setup(text)) => text,
            Err(other) => panic!("not a setup error: {other:?}"),
            Ok(_) => panic!("{settings:?} read"),
        }
    }

    const THRESHOLDS: [(&str, usize); 8] = [
        ("input_threshold_pct_fall", 50),
        ("input_threshold_pct_rise", 51),
        ("output_threshold_pct_fall", 55),
        ("output_threshold_pct_rise", 56),
        ("slew_lower_threshold_pct_fall", 58),
        ("slew_lower_threshold_pct_rise", 59),
        ("slew_upper_threshold_pct_fall", 60),
        ("slew_upper_threshold_pct_rise", 61),
    ];

    fn threshold(header: &Header, attribute: &str) -> f64 {
        match attribute {
            "input_threshold_pct_fall" => header.input_threshold_pct_fall,
            "input_threshold_pct_rise" => header.input_threshold_pct_rise,
            "output_threshold_pct_fall" => header.output_threshold_pct_fall,
            "output_threshold_pct_rise" => header.output_threshold_pct_rise,
            "slew_lower_threshold_pct_fall" => header.slew_lower_threshold_pct_fall,
            "slew_lower_threshold_pct_rise" => header.slew_lower_threshold_pct_rise,
            "slew_upper_threshold_pct_fall" => header.slew_upper_threshold_pct_fall,
            "slew_upper_threshold_pct_rise" => header.slew_upper_threshold_pct_rise,
            _ => panic!("{attribute} is no threshold"),
        }
    }

    #[test]
    fn thresholds_lie_strictly_between_0_and_100() {
        for (attribute, line) in THRESHOLDS {
            for (value, shown) in [("0.0", "0"), ("100.0", "100"), ("-0.1", "-0.1"), ("100.1", "100.1")] {
                assert_eq!(refused(&[(attribute, value)]), format!("small.lib:{line}: {attribute} {shown} is not strictly between 0 and 100"));
            }

            // a slew threshold just inside a limit takes its partner along, so the pair stays in order
            let lower = attribute.replace("upper", "lower");
            let upper = attribute.replace("lower", "upper");
            let inside: [Vec<(&str, &str)>; 2] = if attribute.starts_with("slew_lower") {
                [vec![(attribute, "0.1")], vec![(attribute, "99.9"), (&upper, "99.95")]]
            } else if attribute.starts_with("slew_upper") {
                [vec![(&lower, "0.05"), (attribute, "0.1")], vec![(attribute, "99.9")]]
            } else {
                [vec![(attribute, "0.1")], vec![(attribute, "99.9")]]
            };
            for (settings, value) in inside.iter().zip([0.1, 99.9]) {
                let header = read(settings).unwrap_or_else(|error| panic!("{settings:?}: {error}"));
                assert_eq!(threshold(&header, attribute), value, "{attribute}");
            }
        }
        assert_eq!(refused(&[("input_threshold_pct_rise", "500.0")]), "small.lib:51: input_threshold_pct_rise 500 is not strictly between 0 and 100");
        assert_eq!(refused(&[("input_threshold_pct_rise", "5O.0")]), "small.lib:51: input_threshold_pct_rise \"5O.0\" is not a number");
        assert_eq!(error("    slew_upper_threshold_pct_rise :  80.00000000;\n", ""), "small.lib:1: library small_tt_025C_1v80 has no slew_upper_threshold_pct_rise");
    }

    #[test]
    fn slew_lower_threshold_sits_below_upper() {
        for (edge, lower_line, upper_line) in [("rise", 59, 61), ("fall", 58, 60)] {
            let (lower, upper) = (format!("slew_lower_threshold_pct_{edge}"), format!("slew_upper_threshold_pct_{edge}"));
            for (low, high, low_shown, high_shown) in [("80.0", "80.0", "80", "80"), ("80.1", "80.0", "80.1", "80"), ("80.0", "20.0", "80", "20")] {
                assert_eq!(
                    refused(&[(&lower, low), (&upper, high)]),
                    format!("small.lib:{lower_line}: {lower} {low_shown} is not below {upper} {high_shown} (small.lib:{upper_line})")
                );
            }
            let header = read(&[(&lower, "79.9"), (&upper, "80.0")]).unwrap();
            assert_eq!((threshold(&header, &lower), threshold(&header, &upper)), (79.9, 80.0));
            let header = read(&[(&lower, "20.0"), (&upper, "80.0")]).unwrap();
            assert_eq!((threshold(&header, &lower), threshold(&header, &upper)), (20.0, 80.0));
        }
    }

    #[test]
    fn derate_and_max_transition_are_above_0() {
        assert_eq!(refused(&[("slew_derate_from_library", "0.0")]), "small.lib:57: slew_derate_from_library 0 is not above 0 and at most 1");
        assert_eq!(refused(&[("slew_derate_from_library", "-0.001")]), "small.lib:57: slew_derate_from_library -0.001 is not above 0 and at most 1");
        assert_eq!(read(&[("slew_derate_from_library", "0.001")]).unwrap().slew_derate_from_library, 0.001);
        assert_eq!(refused(&[("slew_derate_from_library", "1.0001")]), "small.lib:57: slew_derate_from_library 1.0001 is not above 0 and at most 1");
        assert_eq!(read(&[("slew_derate_from_library", "1.0")]).unwrap().slew_derate_from_library, 1.0);

        assert_eq!(refused(&[("default_max_transition", "-1.5")]), "small.lib:12: default_max_transition -1.5 is not above 0");
        assert_eq!(refused(&[("default_max_transition", "0.0")]), "small.lib:12: default_max_transition 0 is not above 0");
        assert_eq!(read(&[("default_max_transition", "0.001")]).unwrap().default_max_transition, 0.001);
    }

    #[test]
    fn units_are_liberty_values() {
        let cases = [
            ("time_unit", 5, "1ps, 10ps, 100ps, 1ns", ["1ps", "1ns"], [1e-12, 1e-9], ["100fs", "10ns", "0ns", "-1ns", "1000ps"]),
            ("voltage_unit", 6, "1mV, 10mV, 100mV, 1V", ["1mV", "1V"], [1e-3, 1.0], ["100uV", "10V", "0V", "-1V", "1000mV"]),
            ("leakage_power_unit", 7, "1pW, 10pW, 100pW, 1nW, 10nW, 100nW, 1uW, 10uW, 100uW, 1mW, 10mW, 100mW, 1W", ["1pW", "1W"], [1e-12, 1.0], ["100fW", "10W", "0nW", "-1nW", "1000pW"]),
        ];
        for (attribute, line, known, inside, scales, outside) in cases {
            for (value, scale) in inside.into_iter().zip(scales) {
                let header = read(&[(attribute, &format!("\"{value}\""))]).unwrap();
                let read = match attribute {
                    "time_unit" => header.time_unit,
                    "voltage_unit" => header.voltage_unit,
                    _ => header.leakage_power_unit,
                };
                assert_eq!(read, scale, "{value}");
            }
            for value in outside {
                assert_eq!(refused(&[(attribute, &format!("\"{value}\""))]), format!("small.lib:{line}: {attribute} \"{value}\" is not one of {known}"));
            }
        }

        let capacitance = |size: &str, base: &str| SMALL.replacen("capacitive_load_unit(1.0000000000, \"pf\")", &format!("capacitive_load_unit({size}, \"{base}\")"), 1);
        for (size, base, scale) in [("0.001", "pf", 1e-15), ("1.0", "ff", 1e-15), ("1.0", "pf", 1e-12)] {
            assert_eq!(kit(&capacitance(size, base)).unwrap().0.capacitance_unit, scale, "{size} {base}");
        }
        for (size, base) in [("0.0", "pf"), ("-1.0", "pf"), ("1.0", "nf"), ("1.0", "pF"), ("1.0", "")] {
            assert_eq!(kit(&capacitance(size, base)).unwrap_err().to_string(), format!("small.lib:10: capacitive_load_unit({size}, {base}) is not a size above 0 in ff or pf"));
        }
    }

    #[test]
    fn a_grid_it_cannot_read_fails() {
        let swapped = SMALL.replacen("\"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\"", "\"total_output_net_capacitance\";\n        variable_2 : \"input_net_transition\"", 1);
        assert_eq!(
            kit(&swapped).unwrap_err().to_string(),
            "small.lib:79: cell_fall of lu_table_template del_1_3_2 indexes total_output_net_capacitance, input_net_transition, not input_net_transition, total_output_net_capacitance"
        );
        assert_eq!(error("                    index_2(\"0.0005000000, 0.1913550000\");\n", ""), "small.lib:79: cell_fall gives other indices than lu_table_template del_1_3_2 has variables");
        assert_eq!(error("cell_fall (\"del_1_3_2\")", "cell_fall (\"del_9\")"), "small.lib:79: cell_fall uses lu_table_template del_9, which the library lacks");
        assert_eq!(error("index_1(\"0.0100000000, 0.1000000000", "index_1(\"0.0100000000, O.1000000000"), "small.lib:80: index_1 entry \"O.1000000000\" is not a number");
        assert_eq!(error("            direction : \"output\";\n", ""), "small.lib:75: pin Y of small_inv has no direction");
        assert_eq!(error("                related_pin : \"A\";\n", ""), "small.lib:78: timing group of small_inv pin Y has no related_pin");
    }

    #[test]
    fn scalar_and_constraint_tables_keep_their_kind() {
        let text = SMALL.replacen(
            "                related_pin : \"A\";",
            "                rise_transition (\"scalar\") {\n                    values(\"0.0000000000\");\n                }\n                related_pin : \"A\";",
            1,
        );
        let (_, cell) = kit(&text).unwrap();
        assert_eq!(cell.arcs[0].grids[1], ("rise_transition".to_string(), Grid { template: "scalar".into(), index_1: Vec::new(), index_2: Vec::new() }));
    }

    // power templates ahead of the driver waveform, an output's power after its timing group, an input's own power
    fn with_power(output_fall: &str, input_kind: &str) -> String {
        let templates = "    power_lut_template (\"power_inputs_1\") {\n        variable_1 : \"input_transition_time\";\n        index_1(\"1, 2\");\n    }\n    power_lut_template (\"power_outputs_1\") {\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2\");\n    }\n";
        let output = format!(
            "            internal_power () {{\n                {output_fall}\n                related_pin : \"A\";\n                rise_power (\"power_outputs_1\") {{\n                    index_1(\"0.01, 1.5\");\n                    index_2(\"0.0005, 0.19\");\n                    values(\"1, 2\", \"3, 4\");\n                }}\n            }}\n"
        );
        let input = format!(
            "            internal_power () {{\n                {input_kind} (\"power_inputs_1\") {{\n                    index_1(\"0.01, 0.2, 1.5\");\n                    values(\"1, 2, 3\");\n                }}\n                rise_power (\"power_inputs_1\") {{\n                    index_1(\"0.01, 0.2, 1.5\");\n                    values(\"1, 2, 3\");\n                }}\n            }}\n"
        );
        let text = SMALL.replacen("    lu_table_template (\"driver_waveform_template\")", &format!("{templates}    lu_table_template (\"driver_waveform_template\")"), 1);
        let text = text.replacen("            direction : \"input\";\n", &format!("            direction : \"input\";\n{input}"), 1);
        text.replacen("                timing_type : \"combinational\";\n            }\n", &format!("                timing_type : \"combinational\";\n            }}\n{output}"), 1)
    }

    const OUTPUT_FALL: &str = "fall_power (\"power_outputs_1\") {\n                    index_1(\"0.01, 1.5\");\n                    index_2(\"0.0005, 0.19\");\n                    values(\"1, 2\", \"3, 4\");\n                }";

    #[test]
    fn reads_internal_power_grids() {
        let (_, cell) = kit(&with_power(OUTPUT_FALL, "fall_power")).unwrap();
        let input = KitPower { pin: "A".into(), related_pin: None, grid: Grid { template: "power_inputs_1".into(), index_1: vec![0.01, 0.2, 1.5], index_2: Vec::new() } };
        let output = KitPower {
            pin: "Y".into(),
            related_pin: Some("A".into()),
            grid: Grid { template: "power_outputs_1".into(), index_1: vec![0.01, 1.5], index_2: vec![0.0005, 0.19] },
        };
        assert_eq!(cell.powers, [input, output]);
        assert!(kit(SMALL).unwrap().1.powers.is_empty());
    }

    #[test]
    fn internal_power_it_cannot_read_fails() {
        let lacking = kit(&with_power("", "fall_power")).unwrap_err().to_string();
        assert!(lacking.contains("internal_power of small_inv pin Y lacks rise_power or fall_power"), "{lacking}");
        let other = OUTPUT_FALL.replace("0.0005, 0.19", "0.0005, 0.2");
        let differs = kit(&with_power(&other, "fall_power")).unwrap_err().to_string();
        assert!(differs.contains("rise_power and fall_power of small_inv pin Y have different grids"), "{differs}");
        let unknown = kit(&with_power(&OUTPUT_FALL.replace("power_outputs_1", "power_outputs_9"), "fall_power")).unwrap_err().to_string();
        assert!(unknown.contains("fall_power uses power_lut_template power_outputs_9, which the library lacks"), "{unknown}");
        let garbled = kit(&with_power(OUTPUT_FALL, "fall_powr")).unwrap_err().to_string();
        assert!(garbled.contains("internal_power of small_inv pin A lacks rise_power or fall_power"), "{garbled}");
    }
}
