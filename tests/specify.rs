use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use tilk::cells::Cell;
use tilk::header::Kit;
use tilk::specify::{self, Report};

const CELL: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_2";
const CORNER: &str = "tt_025C_1v80";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn library() -> PathBuf {
    root().join("tests/cases/specify").join(format!("{CELL}.lib"))
}

fn cell() -> Cell {
    tilk::cells::read(&root().join("cells/lpflow.toml")).unwrap().into_iter().find(|cell| cell.name == CELL).unwrap()
}

fn kit() -> Kit {
    tilk::header::read_kit(&tilk::header::liberty_path(CORNER).unwrap(), &[CELL]).unwrap()
}

fn folder(name: &str) -> PathBuf {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let path = std::env::temp_dir().join(format!("tilk-specify-{}-{}-{name}", std::process::id(), COUNT.fetch_add(1, Ordering::SeqCst)));
    fs::create_dir_all(&path).unwrap();
    path
}

fn fresh_model() -> String {
    tilk::views::verilog_text(&cell(), &kit(), &tilk::views::read_kit_verilog().unwrap(), &library(), CORNER).unwrap()
}

// the model with one edit, checked in a folder of its own
fn checked(name: &str, edit: impl Fn(&str) -> String) -> tilk::error::Result<Report> {
    let place = folder(name);
    let model = place.join(format!("{CELL}.v"));
    let text = fresh_model();
    let edited = edit(&text);
    assert!(name == "fresh" || edited != text, "the edit of {name} changed nothing");
    fs::write(&model, edited).unwrap();
    let kit = kit();
    specify::check(&cell(), &kit.cells[CELL], &library(), &model, &place.join("run"))
}

fn row<'a>(report: &'a Report, path: &str, edge: &str) -> &'a specify::Row {
    report.rows.iter().find(|row| row.path == path && row.edge == edge).unwrap()
}

const A_TO_X: &str = "if (!SLEEP) (A +=> X) = (0.101, 0.143);";

#[test]
fn a_fresh_model_passes_and_holds_the_entry_read_off_the_library() {
    let report = checked("fresh", |text| text.to_string()).unwrap();
    assert!(report.passed(), "{}", report.text("fresh"));
    assert_eq!((report.rows.len(), report.power.len()), (4, 6));

    // cell_rise of A to X, line 273 of the library, its third row and fifth column (0.0531329 ns, 0.00329298 pF)
    let rise = row(&report, "A to X", "rise");
    assert_eq!(rise.liberty, 0.1011662006);
    assert_eq!((rise.written, rise.measured), (0.101, Some(0.101)));
    assert_eq!(rise.point, (0.0531329, 0.00329298));
}

#[test]
fn one_changed_value_fails() {
    let report = checked("changed", |text| text.replace(A_TO_X, "if (!SLEEP) (A +=> X) = (0.111, 0.143);")).unwrap();
    assert!(!report.passed());
    let rise = row(&report, "A to X", "rise");
    assert_eq!(rise.measured, Some(0.111), "Icarus takes the changed value");
    assert!(rise.faults.iter().any(|fault| fault.contains("not the library's cell_rise")), "{:?}", rise.faults);
    assert!(row(&report, "A to X", "fall").faults.is_empty());
}

#[test]
fn swapped_rise_and_fall_fail() {
    let report = checked("swapped", |text| text.replace(A_TO_X, "if (!SLEEP) (A +=> X) = (0.143, 0.101);")).unwrap();
    assert!(!report.passed());
    for edge in ["rise", "fall"] {
        assert!(!row(&report, "A to X", edge).faults.is_empty(), "{edge}");
    }
}

#[test]
fn a_value_just_past_half_a_picosecond_fails() {
    // the entry is 0.1011662006: 0.1016 lies 0.434 ps away and 0.1017 0.534 ps
    let within = checked("within", |text| text.replace(A_TO_X, "if (!SLEEP) (A +=> X) = (0.1016, 0.143);")).unwrap();
    assert!(within.passed(), "{}", within.text("within"));
    let past = checked("past", |text| text.replace(A_TO_X, "if (!SLEEP) (A +=> X) = (0.1017, 0.143);")).unwrap();
    assert!(!past.passed());
    assert!(row(&past, "A to X", "rise").faults.iter().any(|fault| fault.contains("library's cell_rise")));
}

#[test]
fn a_point_other_than_the_kits_third_fails() {
    // the entry at the kit's fourth input transition, with the value that the library holds there
    let report = checked("point", |text| {
        text.replace(A_TO_X, "if (!SLEEP) (A +=> X) = (0.123, 0.143);").replacen("cell_rise at (0.0531329, 0.00329298)", "cell_rise at (0.122474, 0.00329298)", 1)
    })
    .unwrap();
    assert!(!report.passed());
    assert!(row(&report, "A to X", "rise").faults.iter().any(|fault| fault.contains("not the kit's")));
}

#[test]
fn a_missing_path_a_wrong_condition_and_a_wrong_sense_fail() {
    let missing = checked("missing", |text| text.lines().filter(|line| !line.contains("(SLEEP -=> X)")).collect::<Vec<_>>().join("\n")).unwrap();
    assert!(missing.faults.iter().any(|fault| fault.contains("SLEEP to X has 0 paths")), "{:?}", missing.faults);
    let condition = checked("condition", |text| text.replace("if (!SLEEP) (A +=> X)", "if (SLEEP) (A +=> X)")).unwrap();
    assert!(condition.faults.iter().any(|fault| fault.contains("when is \"!SLEEP\"")), "{:?}", condition.faults);
    let sense = checked("sense", |text| text.replace("(SLEEP -=> X)", "(SLEEP +=> X)")).unwrap();
    assert!(sense.faults.iter().any(|fault| fault.contains("negative_unate")), "{:?}", sense.faults);
    assert!(!missing.passed() && !condition.passed() && !sense.passed());
}

#[test]
fn an_output_that_ignores_its_supplies_fails() {
    let report = checked("unpowered", |text| {
        text.replace("    bufif0 low0 (X, 1'b0, or1_out);\n    bufif0 high0 (X, 1'b1, or1_out);\n", "").replace("bufif1 powered0 (X, and0_out, or1_out);", "buf powered0 (X, and0_out);")
    })
    .unwrap();
    assert!(!report.passed());
    // every case of a supply off but the held one with VPWR off, where 0 is right
    assert_eq!(report.power.iter().filter(|row| !row.faults.is_empty()).count(), 5);
    assert!(report.rows.iter().all(|row| row.faults.is_empty()));
}

#[test]
fn an_isolated_output_that_its_ground_does_not_hold_fails() {
    // the enable of the drivers without the term of SLEEP and VGND
    let report = checked("unheld", |text| text.replace("(X, and0_out, or1_out)", "(X, and0_out, not2_out)").replace("(X, 1'b0, or1_out)", "(X, 1'b0, not2_out)").replace("(X, 1'b1, or1_out)", "(X, 1'b1, not2_out)")).unwrap();
    let failed: Vec<(String, bool)> = report.power.iter().filter(|row| !row.faults.is_empty()).map(|row| (row.supply.clone(), row.held)).collect();
    assert_eq!(failed, [("VPWR".to_string(), true)]);
}

#[test]
fn delays_in_another_timescale_fail_in_icarus_alone() {
    // the written values still match the library, and Icarus takes them in picoseconds
    let report = checked("timescale", |text| text.replace("`timescale 1ns / 1ps", "`timescale 1ps / 1ps")).unwrap();
    assert!(!report.passed());
    for row in &report.rows {
        assert_eq!(row.faults.len(), 1, "{:?}", row.faults);
        assert!(row.faults[0].starts_with("Icarus gives 0.000"), "{:?}", row.faults);
    }
}

#[test]
fn a_garbled_path_and_a_missing_model_cannot_be_checked() {
    assert!(checked("garbled", |text| text.replace(A_TO_X, "if (!SLEEP) (A +=> X) = (0.101 0.143);")).is_err());
    let kit = kit();
    let place = folder("absent");
    assert!(specify::check(&cell(), &kit.cells[CELL], &library(), &place.join("none.v"), &place).is_err());
    assert!(specify::check(&cell(), &kit.cells[CELL], &place.join("none.lib"), &library(), &place).is_err());
}
