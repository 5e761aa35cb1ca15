use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{folder, root};

const CORNER: &str = "tt_025C_1v80";
const CELLS: [&str; 3] = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "sky130_fd_sc_hd__lpflow_isobufsrc_2"];
const ISOLATION: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_2";

fn text(output: &Output) -> String {
    format!("status {}\n{}{}", output.status, String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

// a build folder with the committed samples of the three cells and their Verilog models
fn build(name: &str) -> PathBuf {
    let build = folder(name);
    let liberty = build.join("liberty").join(CORNER);
    fs::create_dir_all(&liberty).unwrap();
    for cell in CELLS {
        let file = format!("{cell}.lib");
        fs::copy(root().join("liberty").join(CORNER).join(&file), liberty.join(&file)).unwrap();
    }
    let views = Command::new(env!("CARGO_BIN_EXE_tilk"))
        .current_dir(root())
        .args(["views", "--at", &format!("{CORNER}={}", CELLS.join(",")), "--build"])
        .arg(&build)
        .output()
        .unwrap();
    assert!(views.status.success(), "{}", text(&views));
    build
}

// the library's own function of the isolation cell replaced
fn edit_function(build: &Path, function: &str) {
    let path = build.join("liberty").join(CORNER).join(format!("{ISOLATION}.lib"));
    let library = fs::read_to_string(&path).unwrap();
    let written = "function : \"(A&!SLEEP)\";";
    assert_eq!(library.matches(written).count(), 1, "{}", path.display());
    fs::write(&path, library.replace(written, &format!("function : \"{function}\";"))).unwrap();
}

// the Makefile's own target, clear of any make that runs this test
fn map(build: &Path) -> Output {
    Command::new("make")
        .current_dir(root())
        .env_remove("MAKEFLAGS")
        .env_remove("MFLAGS")
        .env_remove("MAKELEVEL")
        .args(["-s", "map", &format!("CORNERS={CORNER}"), &format!("TILK={}", env!("CARGO_BIN_EXE_tilk"))])
        .arg(format!("BUILD={}", build.display()))
        .output()
        .expect("make runs")
}

fn yosys(build: &Path, merged: &Path, unset: Option<&str>) -> Output {
    let out = build.join("yosys").join(CORNER);
    let mut command = Command::new("yosys");
    command
        .current_dir(root())
        .env("TMPDIR", "/tmp")
        .env("MAP_LIBERTY", build.join("liberty").join(CORNER))
        .env("MAP_MERGED", merged)
        .env("MAP_VERILOG", build.join("verilog").join(CORNER))
        .env("MAP_DESIGN", "tests/cases/iso_mux.v")
        .env("MAP_TOP", "iso_mux")
        .env("MAP_OUT", out.join("again"))
        .args(["-c", "yosys/map.tcl"]);
    if let Some(name) = unset {
        command.env_remove(name);
    }
    command.output().expect("yosys runs")
}

fn log_check(log: &Path) -> Output {
    Command::new("awk").current_dir(root()).args(["-f", "yosys/map_log.awk"]).arg(log).output().expect("awk runs")
}

#[test]
fn clean_samples_map_equal_to_the_rtl() {
    let build = build("mapping-clean");
    let mapped = map(&build);
    let shown = text(&mapped);
    assert!(mapped.status.success(), "{shown}");
    assert!(shown.contains("(3 cells in 3 classes)") && shown.contains(&format!("map: {CORNER}: ")) && shown.contains(" cells, equal to the RTL, in "), "{shown}");

    // lpflow cells only, and some of them
    let out = build.join("yosys").join(CORNER);
    let netlist = fs::read_to_string(out.join("iso_mux.mapped.v")).unwrap();
    let instances: Vec<&str> = netlist.lines().filter_map(|line| line.split_whitespace().next()).filter(|word| word.starts_with("sky130_")).collect();
    assert!(instances.len() >= 10, "{netlist}");
    assert!(instances.iter().all(|cell| CELLS.contains(cell)), "{netlist}");
    assert!(!netlist.contains("$_"), "{netlist}");

    // the log check: the clean log passes, and an extra warning, a skipped cell or a missing proof fails
    let log = fs::read_to_string(out.join("map.log")).unwrap();
    assert!(log_check(&out.join("map.log")).status.success());
    let edits = [
        ("extra ABC warning", format!("{log}ABC: Warning: The network is combinational.\n")),
        ("Yosys warning", format!("{log}Warning: Replacing memory with list of registers.\n")),
        ("located warning", format!("{log}iso_mux.v:3: Warning: Identifier `x' is implicitly declared.\n")),
        ("ABC error", log.replacen("ABC: + strash", "ABC: Error: strash", 1)),
        ("skipped cell", log.replacen("(0 skipped", "(1 skipped", 1)),
        ("no proof", log.replace("SAT proof finished - no model found: SUCCESS!", "")),
        ("empty", String::new()),
    ];
    for (name, edited) in edits {
        assert_ne!(edited, log, "{name}");
        let path = out.join("edited.log");
        fs::write(&path, edited).unwrap();
        assert!(!log_check(&path).status.success(), "{name} passed the log check");
    }
    assert!(!log_check(&out.join("no_such.log")).status.success());

    // Yosys itself fails on a merged library whose function is garbled, and on a missing input
    let merged = out.join("lpflow.lib");
    let garbled = out.join("garbled.lib");
    fs::write(&garbled, fs::read_to_string(&merged).unwrap().replace("function : \"(A&!SLEEP)\";", "function : \"(A&!)\";")).unwrap();
    let run = yosys(&build, &garbled, None);
    assert!(!run.status.success(), "{}", text(&run));
    let run = yosys(&build, &merged, Some("MAP_TOP"));
    assert!(!run.status.success() && text(&run).contains("MAP_TOP is not set"), "{}", text(&run));
    let run = yosys(&build, &out.join("no_such.lib"), None);
    assert!(!run.status.success() && text(&run).contains("MAP_MERGED is "), "{}", text(&run));
    fs::remove_dir_all(&build).unwrap();
}

#[test]
fn garbled_function_fails_the_merge() {
    let build = build("mapping-garbled");
    edit_function(&build, "(A&!)");
    let mapped = map(&build);
    let shown = text(&mapped);
    assert!(!mapped.status.success(), "{shown}");
    assert!(shown.contains(&format!("cell {ISOLATION}: pin X: function \"(A&!)\"")), "{shown}");
    assert!(!build.join("yosys").join(CORNER).join("map.log").exists());
    fs::remove_dir_all(&build).unwrap();
}

#[test]
fn wrong_function_fails_the_merge_and_the_proof() {
    let build = build("mapping-wrong");
    edit_function(&build, "(A&SLEEP)");
    let mapped = map(&build);
    let shown = text(&mapped);
    assert!(!mapped.status.success(), "{shown}");
    assert!(shown.contains(&format!("cell {ISOLATION}: the function \"(A&SLEEP)\" of X differs from the cell file's \"(A&!SLEEP)\"")), "{shown}");

    // past the merge, a netlist mapped onto the wrong function is caught by the proof
    let clean = build_clean("mapping-proof");
    let out = clean.join("yosys").join(CORNER);
    let merged = out.join("lpflow.lib");
    let wrong = out.join("wrong.lib");
    fs::write(&wrong, fs::read_to_string(&merged).unwrap().replace("function : \"(A&!SLEEP)\";", "function : \"(A&SLEEP)\";")).unwrap();
    let run = yosys(&clean, &wrong, None);
    let log = text(&run);
    assert!(!run.status.success(), "{log}");
    assert!(log.contains("SAT proof finished - model found: FAIL!") && log.contains("ERROR: Called with -verify and proof did fail!"), "{log}");
    fs::remove_dir_all(&build).unwrap();
    fs::remove_dir_all(&clean).unwrap();
}

// a build folder whose clean map has run, for its merged library
fn build_clean(name: &str) -> PathBuf {
    let build = build(name);
    let mapped = map(&build);
    assert!(mapped.status.success(), "{}", text(&mapped));
    build
}
