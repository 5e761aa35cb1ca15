use std::path::{Path, PathBuf};

use tilk::error::Error;
use tilk::header::{self, Kit};
use tilk::lef;
use tilk::liberty::{self, Group};

const CLKINV: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
const CLKBUF: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit_reader").join(name)
}

fn kit(corner: &str, cells: &[&str]) -> Kit {
    header::read_kit(&header::liberty_path(corner).unwrap(), cells).unwrap()
}

fn setup_error(result: tilk::error::Result<Kit>) -> String {
    match result {
        Err(Error::Setup(text)) => text,
        Err(other) => panic!("not a setup error: {other:?}"),
        Ok(kit) => panic!("read {}", kit.path.display()),
    }
}

#[test]
fn missing_file_is_named() {
    let path = case("absent.lib");
    let text = setup_error(header::read_kit(&path, &[CLKINV]));
    assert!(text.starts_with(&format!("{}: ", path.display())), "{text}");

    let text = header::liberty_path("nokit").unwrap_err().to_string();
    assert!(text.contains("sky130_fd_sc_hd__nokit.lib"), "{text}");
}

#[test]
fn garbled_lines_are_named() {
    let cases = [
        ("garbled_threshold.lib", 51, "input_threshold_pct_rise \"5O.000000000\" is not a number"),
        ("unterminated_string.lib", 4, "unterminated string"),
        ("missing_brace.lib", 78, "timing group seems not closed"),
        ("neither.lib", 11, "neither an attribute nor a group: \"revision\" 1.0000000000;"),
        ("missing_colon.lib", 54, "missing ':' after nom_voltage"),
        ("missing_derate.lib", 1, "library small_tt_025C_1v80 has no slew_derate_from_library"),
    ];
    for (name, line, what) in cases {
        let path = case(name);
        let text = setup_error(header::read_kit(&path, &["small_inv"]));
        let expected = format!("{}:{line}: {what}", path.display());
        assert!(text.starts_with(&expected), "{text}\nexpected {expected}");
    }
}

#[test]
fn reads_the_small_case_whole() {
    let kit = header::read_kit(&case("small.lib"), &["small_inv"]).unwrap();
    assert_eq!(kit.header.library, "small_tt_025C_1v80");
    assert_eq!(kit.cells["small_inv"].arcs.len(), 1);
}

#[test]
fn reads_the_typical_corner() {
    let kit = kit("tt_025C_1v80", &[CLKINV, CLKBUF]);
    let header = &kit.header;
    assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
    let thresholds = [
        header.input_threshold_pct_rise,
        header.input_threshold_pct_fall,
        header.output_threshold_pct_rise,
        header.output_threshold_pct_fall,
        header.slew_lower_threshold_pct_rise,
        header.slew_lower_threshold_pct_fall,
        header.slew_upper_threshold_pct_rise,
        header.slew_upper_threshold_pct_fall,
    ];
    assert_eq!(thresholds, [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0]);
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert!((header.time_unit - 1e-9).abs() < 1e-21);
    assert!((header.capacitance_unit - 1e-12).abs() < 1e-24);
    assert_eq!((header.voltage_unit, header.nom_voltage, header.nom_temperature, header.default_max_transition), (1.0, 1.8, 25.0, 1.5));
    assert!(header.voltage_map.contains(&("KAPWR".to_string(), 1.8)));
    assert_eq!(header.driver_waveform.name, "ramp");
    assert_eq!(header.driver_waveform.index_1.len(), 8);
    assert_eq!(header.driver_waveform.values.len(), 8);
    assert_eq!(header.driver_waveform.index_2, [0.0, 0.5, 1.0]);

    assert_eq!(kit.cells.keys().collect::<Vec<_>>(), [CLKBUF, CLKINV]);
    let inverter = &kit.cells[CLKINV];
    let pins: Vec<(&str, &str)> = inverter.pins.iter().map(|pin| (pin.name.as_str(), pin.direction.as_str())).collect();
    assert_eq!(pins, [("A", "input"), ("Y", "output")]);
    let [arc] = inverter.arcs.as_slice() else { panic!("{:?}", inverter.arcs) };
    assert_eq!((arc.pin.as_str(), arc.related_pin.as_str()), ("Y", "A"));
    assert_eq!((arc.timing_type.as_str(), arc.timing_sense.as_str(), arc.when.as_deref()), ("combinational", "negative_unate", None));
    let kinds: Vec<&str> = arc.grids.iter().map(|(kind, _)| kind.as_str()).collect();
    assert_eq!(kinds, ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]);
    let (_, cell_rise) = &arc.grids[1];
    assert_eq!(cell_rise.template, "del_1_7_7");
    assert_eq!(cell_rise.index_1.len(), 7);
    assert_eq!((cell_rise.index_1[0], cell_rise.index_1[6]), (0.01, 1.5));
    assert_eq!(cell_rise.index_2.last(), Some(&0.191355));

    let buffer = &kit.cells[CLKBUF];
    assert_eq!(buffer.arcs.len(), 1);
    assert_eq!(buffer.arcs[0].timing_sense, "positive_unate");
}

#[test]
fn reads_the_slow_corner_like_any_other() {
    let kit = kit("ss_100C_1v60", &[CLKINV]);
    assert_eq!(kit.header.nom_voltage, 1.6);
    let (kind, grid) = &kit.cells[CLKINV].arcs[0].grids[1];
    assert_eq!(kind, "cell_rise");
    let last = *grid.index_2.last().unwrap();
    assert!(last > 0.34 && last < 0.35, "{last}");
    assert_eq!(grid.index_1.last(), Some(&5.0));
}

#[test]
fn a_cell_the_kit_lacks_fails() {
    let path = header::liberty_path("tt_025C_1v80").unwrap();
    let text = setup_error(header::read_kit(&path, &[CLKINV, "nokit_cell"]));
    assert!(text.starts_with(&format!("{}: no cell nokit_cell", path.display())), "{text}");
}

#[test]
fn header_round_trips() {
    let kit = kit("tt_025C_1v80", &[CLKINV]);
    let library = Group { kind: "library".into(), names: vec![kit.header.library.clone()], items: kit.header.items.clone(), line: 0 };
    let text = library.to_liberty();
    let again = liberty::parse(&text, "written.lib").unwrap();
    assert_eq!(again, library);
    assert_eq!(again.to_liberty(), text);
    assert!(text.contains("    capacitive_load_unit(1.0000000000, \"pf\");\n"));
    assert!(!text.contains("define(") && !text.contains("wire_load") && !text.contains("driver_model"));
}

#[test]
fn the_whole_kit_file_round_trips() {
    let path = header::liberty_path("tt_025C_1v80").unwrap();
    let library = liberty::read(&path).unwrap();
    let again = liberty::parse(&library.to_liberty(), "written.lib").unwrap();
    assert!(again == library);
}

#[test]
fn lef_area_of_the_inverter() {
    let path = lef::lef_path().unwrap();
    let area = lef::area(&path, CLKINV).unwrap();
    assert!((area - 3.7536).abs() < 1e-6, "{area}");
    let text = lef::area(&path, "nokit_cell").unwrap_err().to_string();
    assert_eq!(text, format!("{}: no MACRO nokit_cell", path.display()));
}
