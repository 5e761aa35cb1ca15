use std::path::{Path, PathBuf};

use tilk::characterize::{measure_points, sweep_deck};
use tilk::ngspice::run_deck;

const CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("tilk-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn sweep_with_scalar_copy_measures_every_point() {
    let (deck, spec) = sweep_deck(root(), CELL, "tt_025C_1v80", "A", true, &[0.01, 0.1224740], &[0.0005, 0.0097814900]).unwrap();
    let run = folder("guard-good");
    let done = run_deck(&run, &deck).unwrap();
    let points = measure_points(&run, &done.log, &deck.name, &spec).unwrap();
    assert_eq!(points.len(), 2);
    assert!(points[1][1].0 > points[0][0].0, "{points:?}");
    let _ = std::fs::remove_dir_all(run);
}

#[test]
fn sweep_whose_points_repeat_fails() {
    // the hazard form: ngspice accepts it and every point repeats the first circuit
    let (mut deck, spec) = sweep_deck(root(), CELL, "tt_025C_1v80", "A", true, &[0.01, 0.1224740], &[0.0005, 0.0097814900]).unwrap();
    let scalar = "  let value = slews[k]\n  alterparam slew = $&value\n  let value = loads[k]\n  alterparam load = $&value\n";
    assert!(deck.text.contains(scalar), "the template no longer copies to a scalar");
    deck.text = deck.text.replace(scalar, "  alterparam slew = $&slews[$&k]\n  alterparam load = $&loads[$&k]\n");
    let run = folder("guard-hazard");
    let done = run_deck(&run, &deck).unwrap();
    let error = measure_points(&run, &done.log, &deck.name, &spec).unwrap_err().to_string();
    assert!(error.contains("requested"), "{error}");
    let _ = std::fs::remove_dir_all(run);
}
