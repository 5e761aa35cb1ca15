use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use tilk::corner::{self, Corner};
use tilk::deck::Template;
use tilk::pin_energy::{self, Row, Simulated};
use tilk::{kit, ngspice, waveform};

mod common;
use common::{folder, root};

const CELL: &str = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
const CORNER: &str = "tt_025C_1v80";

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/pin_energy").join(name)
}

fn tt() -> Corner {
    corner::parse(CORNER).unwrap()
}

fn within(simulated: (f64, f64), library: &Path, cell: &str) -> bool {
    let (_, stated) = pin_energy::read_library(library, cell, "A", &tt()).unwrap();
    pin_energy::rows(simulated, (stated.rise, stated.fall)).iter().all(Row::within)
}

#[test]
fn a_doubled_library_figure_fails() {
    // the copy differs from small.lib in one value, fall_power at 10 ps, and there by a factor of 2
    let (original, doubled) = (fs::read_to_string(case("small.lib")).unwrap(), fs::read_to_string(case("small_doubled.lib")).unwrap());
    let changed: Vec<(&str, &str)> = original.lines().zip(doubled.lines()).filter(|(a, b)| a != b).collect();
    assert_eq!(changed, [("                    values(\"0.0016000000, 0.0015000000, 0.0014000000\");", "                    values(\"0.0032000000, 0.0015000000, 0.0014000000\");")]);

    // a second simulation 2 percent above the small library on each edge and on their sum
    let simulated = (-1.4e-15 * 1.02, 1.6e-15 * 1.02);
    assert!(within(simulated, &case("small.lib"), "small_iso"));
    assert!(!within(simulated, &case("small_doubled.lib"), "small_iso"));
    let (_, halved) = pin_energy::read_library(&case("small.lib"), "small_iso", "A", &tt()).unwrap();
    assert!(!pin_energy::rows(simulated, (halved.rise / 2.0, halved.fall / 2.0)).iter().all(Row::within));
}

// small.lib with one edit, written to a folder of its own
fn edited(folder: &Path, from: &str, to: &str) -> PathBuf {
    let text = fs::read_to_string(case("small.lib")).unwrap();
    assert!(text.contains(from), "{from}");
    let path = folder.join("edited.lib");
    fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

#[test]
fn missing_or_garbled_library_entries_fail() {
    let folder = folder("pin-energy-library");
    let fall = "values(\"0.0016000000, 0.0015000000, 0.0014000000\");";
    let own = "            internal_power () {\n                fall_power";
    for (from, to, expected) in [
        (fall, "", "has no values"),
        (fall, "values(\"0.0016000000, x, 0.0014000000\");", "\"x\" is no number"),
        (fall, "values(\"0.0016000000, 0.0015000000\");", "3 index entries and 2 values"),
        (fall, "values(\"inf, 0.0015000000, 0.0014000000\");", "\"inf\" is no number"),
        (fall, "values(\"0.0016000000, 0.0015000000, 0.0014000000\", \"1, 2, 3\");", "2 rows"),
        ("index_1(\"0.0100000000, 0.1000000000, 1.5000000000\");\n                    values(\"0.0016", "index_1(\"0.0100000000, 0.2000000000, 1.5000000000\");\n                    values(\"0.0016", "different index_1"),
        ("index_1(\"0.0100000000, 0.1000000000, 1.5000000000\");\n                    values(\"0.0016", "index_1(\"0.01, 0.1, 1.5\");\n                    index_2(\"0.0005\");\n                    values(\"0.0016", "index_2"),
        ("fall_power (\"power_inputs_1\")", "rise_power (\"power_inputs_1\")", "2 rise_power tables"),
        ("                when : \"SLEEP\";\n", "", "has no when"),
        ("when : \"SLEEP\"", "when : \"!SLEEP\"", "follows A"),
        ("when : \"SLEEP\"", "when : \"SLEEP&B\"", "names B"),
        ("when : \"SLEEP\"", "when : \"SLEEP&\"", "SLEEP&"),
        (own, "            internal_power () {\n                when : \"!SLEEP\";\n            }\n            internal_power () {\n                fall_power", "2 internal_power groups"),
        ("voltage_map(\"VPB\", 1.8000000000);", "", "voltage_map lacks"),
        ("voltage_map(\"VPB\", 1.8000000000);", "voltage_map(\"VPB\", x);", "voltage_map(VPB, x)"),
        ("default_operating_conditions : \"tt_025C_1v80\"", "default_operating_conditions : \"ss_100C_1v60\"", "default_operating_conditions"),
        ("pin (\"A\") {\n            direction : \"input\";", "pin (\"A\") {\n            direction : \"inout\";", "direction inout"),
        ("related_power_pin : \"VPWR\";", "related_power_pin : \"KAPWR\";", "KAPWR"),
        ("normalized_driver_waveform", "normalized_driver_wave", "normalized_driver_waveform"),
    ] {
        let path = edited(&folder, from, to);
        let error = pin_energy::read_library(&path, "small_iso", "A", &tt()).unwrap_err().to_string();
        assert!(error.contains(expected), "{from:?} to {to:?}: {error}");
    }
    let path = case("small.lib");
    assert!(pin_energy::read_library(&path, "small_iso", "SLEEP", &tt()).is_err());
    assert!(pin_energy::read_library(&path, "small_iso", "X", &tt()).is_err());
    assert!(pin_energy::read_library(&path, "nokit_iso", "A", &tt()).is_err());
    assert!(pin_energy::read_library(&folder.join("none.lib"), "small_iso", "A", &tt()).is_err());
    assert!(corner::parse("nokit_025C_1v80").is_err());
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn inputiso0p_1_a_at_tt() {
    // one run of the second simulation at slew 10 ps, against the case library and its copy with fall_power doubled
    let started = Instant::now();
    let folder = folder("pin-energy-ngspice");
    let (header, stated) = pin_energy::read_library(&case("inputiso0p_1.lib"), CELL, "A", &tt()).unwrap();
    let simulated = pin_energy::simulate(root(), &folder, &header, &stated, &tt()).unwrap();
    println!("{simulated:?} in {:.1} s", started.elapsed().as_secs_f64());
    assert!(within((simulated.rise, simulated.fall), &case("inputiso0p_1.lib"), CELL));
    assert!(!within((simulated.rise, simulated.fall), &case("inputiso0p_1_doubled.lib"), CELL));

    // A rising gives the supplies charge back through the gate overlaps, and the fall takes it and more
    assert!(simulated.rise < 0.0 && simulated.fall > -simulated.rise, "{simulated:?}");
    assert!(simulated.low > 0.0 && simulated.low < 1e-9 && simulated.high > 0.0 && simulated.high < 1e-9, "{simulated:?}");
    assert!(started.elapsed().as_secs_f64() < 60.0);
    let _ = fs::remove_dir_all(&folder);
}

// the deck of the check with one thing changed, and its figures
struct Variant {
    name: &'static str,
    options: Option<&'static str>,
    window: f64,
    // standing power from the last sample of each run instead of the operating point
    last_sample: bool,
}

fn last_sample_power(wave: &waveform::Waveform, stated: &tilk::pin_energy::Stated) -> f64 {
    stated.supplies.iter().filter(|supply| !supply.ground).map(|supply| -supply.volts * wave.last(&supply.probe()).unwrap()).sum()
}

fn variant(folder: &Path, base: &Template, cell: &str, variant: &Variant) -> Simulated {
    let library = case(&format!("{}.lib", cell.trim_start_matches("sky130_fd_sc_hd__lpflow_")));
    let (header, stated) = pin_energy::read_library(&library, cell, "A", &tt()).unwrap();
    let mut template = base.clone();
    if let Some(options) = variant.options {
        let line = template.text.lines().find(|line| line.starts_with(".option")).unwrap().to_string();
        template.text = template.text.replace(&line, &format!(".option {options}"));
    }
    let (file, text) = kit::read_netlist().unwrap();
    let netlist = kit::subcircuit(&text, &file, cell).unwrap();
    let deck = pin_energy::deck(&template, &header, &stated, &tt(), &netlist, variant.window).unwrap();
    let finished = ngspice::run_deck(folder, &deck).unwrap();
    let mut simulated = pin_energy::measure(folder, &finished.log, &deck.name, &header, &stated, variant.window).unwrap();
    if variant.last_sample {
        let read = |edge: &str| waveform::Waveform::read(&folder.join(format!("energy_{edge}"))).unwrap();
        let (rise, fall) = (read("rise"), read("fall"));
        let (low, high) = (last_sample_power(&fall, &stated), last_sample_power(&rise, &stated));
        let stop = *rise.time().last().unwrap();
        simulated.rise = pin_energy::edge_energy(&rise, &stated, &header, true, high, high, stop).unwrap().0;
        simulated.fall = pin_energy::edge_energy(&fall, &stated, &header, false, low, low, stop).unwrap().0;
    }
    simulated
}

// cargo test --release --test pin_energy -- --ignored --nocapture one_thing_at_a_time
#[test]
#[ignore]
fn one_thing_at_a_time() {
    const TILK: &str = "reltol=1e-4";
    const SIGNOFF: &str = "method=gear reltol=1e-3 abstol=1.8e-09 chgtol=1e-16 trtol=0.15";
    let variants = [
        Variant { name: "the check", options: None, window: pin_energy::WINDOW, last_sample: false },
        Variant { name: "window 2 ns", options: None, window: 2e-9, last_sample: false },
        Variant { name: "window 20 ns", options: None, window: 20e-9, last_sample: false },
        Variant { name: "window 2 us", options: None, window: 2e-6, last_sample: false },
        Variant { name: "window 200 us", options: None, window: 200e-6, last_sample: false },
        Variant { name: "window 20 ms", options: None, window: 20e-3, last_sample: false },
        Variant { name: "reltol 1e-7", options: Some("method=gear reltol=1e-7 abstol=1e-15 vntol=1e-9 chgtol=1e-18 gmin=1e-15"), window: pin_energy::WINDOW, last_sample: false },
        Variant { name: "abstol 1e-16, chgtol 1e-19", options: Some("method=gear reltol=1e-6 abstol=1e-16 vntol=1e-9 chgtol=1e-19 gmin=1e-15"), window: pin_energy::WINDOW, last_sample: false },
        Variant { name: "trapezoidal", options: Some("reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 gmin=1e-15"), window: pin_energy::WINDOW, last_sample: false },
        Variant { name: "default gmin", options: Some("method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18"), window: pin_energy::WINDOW, last_sample: false },
        Variant { name: "Tilk's options, 5 ms", options: Some(TILK), window: pin_energy::WINDOW, last_sample: false },
        Variant { name: "Tilk's options, 2 ns", options: Some(TILK), window: 2e-9, last_sample: false },
        Variant { name: "signoff's options, 2 ns", options: Some(SIGNOFF), window: 2e-9, last_sample: false },
        Variant { name: "signoff's options, 2 ns, last sample", options: Some(SIGNOFF), window: 2e-9, last_sample: true },
    ];
    let base = Template::read(&root().join("decks/pin_energy.sp")).unwrap();
    let folder = folder("pin-energy-variants");
    for cell in [CELL, "sky130_fd_sc_hd__lpflow_inputiso1n_1"] {
        println!("{:<40} {:>10} {:>10} {:>10} {:>12} {:>12}", cell.trim_start_matches("sky130_fd_sc_hd__lpflow_"), "rise (fJ)", "fall (fJ)", "sum (fJ)", "rise tail", "fall tail");
        for found in &variants {
            let simulated = variant(&folder, &base, cell, found);
            println!(
                "{:<40} {:>10.5} {:>10.5} {:>10.5} {:>12.5} {:>12.5}",
                found.name,
                simulated.rise * 1e15,
                simulated.fall * 1e15,
                (simulated.rise + simulated.fall) * 1e15,
                simulated.rise_tail * 1e15,
                simulated.fall_tail * 1e15
            );
        }
    }
    let _ = fs::remove_dir_all(&folder);
}
