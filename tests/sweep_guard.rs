use tilk::deck::{START, TRIES};
use tilk::measure::{measure_points, sweep_deck};
use tilk::ngspice::{point_lines, run_deck, section_log, Deck};

mod common;
use common::{folder, root};

const CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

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

#[test]
fn missing_or_garbled_point_line_fails() {
    let spec = tilk::measure::SweepSpec {
        slews: vec![10e-12],
        loads: vec![0.5e-15],
        input: "v(a)".into(),
        input_index: 0,
        output: "v(y)".into(),
        input_rising: false,
        output_rising: true,
        vdd: 1.8,
        input_thresholds: tilk::waveform::Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 },
        output_thresholds: tilk::waveform::Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 },
        slew_derate: 1.0,
        probes: vec!["i(vkapwr)".into()],
        mark: "s0".into(),
    };
    let run = folder("guard-lines");
    let missing = measure_points(&run, "Error: no such vector time\n", "deck", &spec).unwrap_err().to_string();
    assert!(missing.contains("stopped before point 0") && missing.contains("no such vector"), "{missing}");
    let garbled = measure_points(&run, "tilk s0 point 0 moved 1 input 0 sense -1 settled yes stop 1e-9 tries 0\n", "deck", &spec).unwrap_err().to_string();
    assert!(garbled.contains("garbled"), "{garbled}");
    let unsettled = measure_points(&run, "tilk s0 point 0 moved 1 input 0 sense -1 settled 0 stop 1e-9 tries 11\n", "deck", &spec).unwrap_err().to_string();
    assert!(unsettled.contains("did not settle"), "{unsettled}");
    let no_file = measure_points(&run, "tilk s0 point 0 moved 1 input 0 sense -1 settled 1 stop 1e-9 tries 0\n", "deck", &spec).unwrap_err().to_string();
    assert!(no_file.contains("s0_point0"), "{no_file}");

    // another section's line is not this one's
    let other = measure_points(&run, "tilk s1 point 0 moved 1 input 0 sense -1 settled 1 stop 1e-9 tries 0\n", "deck", &spec).unwrap_err().to_string();
    assert!(other.contains("stopped before point 0"), "{other}");

    // the printed input and direction must be the falling input 0 alone
    for (moved, input, sense) in [(1, 1, -1), (1, 0, 1), (2, 0, -1), (0, -1, 0)] {
        let line = format!("tilk s0 point 0 moved {moved} input {input} sense {sense} settled 1 stop 1e-9 tries 0\n");
        let error = measure_points(&run, &line, "deck", &spec).unwrap_err().to_string();
        assert!(error.contains("was requested"), "{line}: {error}");
    }
    let _ = std::fs::remove_dir_all(run);
}

#[test]
fn single_heavy_point_settles_from_the_least_tail() {
    // a deck of one point keeps its lists vectors, and 869 fF at 10 ps needs about seven doublings of the 20 ps tail
    let (deck, spec) = sweep_deck(root(), "sky130_fd_sc_hd__lpflow_isobufsrc_16", "ss_100C_1v60", "A", true, &[0.01], &[0.8692]).unwrap();
    let run = folder("guard-heavy");
    let done = run_deck(&run, &deck).unwrap();
    assert!(!done.log.contains("Error"), "{}", tilk::ngspice::complaint(&done.log));
    let points = measure_points(&run, &done.log, &deck.name, &spec).unwrap();
    assert!(points[0][0].0 > 0.0 && points[0][0].1 > 0.0, "{points:?}");
    let _ = std::fs::remove_dir_all(run);
}

/// The deck's own ramp time per unit of input transition.
fn ramp_per_slew(deck: &Deck) -> f64 {
    let line = deck.text.lines().find_map(|line| line.trim().strip_prefix("let ramp = slews[k] * ")).expect("the deck sets no ramp");
    line.trim().parse().unwrap()
}

fn with_limit(deck: &Deck, limit: u32) -> Deck {
    let loop_line = format!("while settled = 0 and tries <= {TRIES}\n");
    assert!(deck.text.contains(&loop_line), "the template no longer limits the tail doublings this way");
    Deck { text: deck.text.replace(&loop_line, &format!("while settled = 0 and tries <= {limit}\n")), ..deck.clone() }
}

#[test]
fn tail_limit_one_short_fails() {
    // the largest tt load of the grid at a 10 ps input settles only after several doublings of the least tail
    let slew = 0.01;
    let (deck, spec) = sweep_deck(root(), CELL, "tt_025C_1v80", "A", true, &[slew], &[0.191355]).unwrap();
    let ramp = slew * 1e-9 * ramp_per_slew(&deck);
    let run = folder("guard-tail");
    let done = run_deck(&run, &deck).unwrap();
    let lines = point_lines(&section_log(&done.log, "s0"), &deck.name).unwrap();
    assert!(lines.len() == 1 && lines[0].settled, "{lines:?}");
    let doublings = ((lines[0].stop - START - ramp) / START).log2();
    let needed = doublings.round();
    println!("stop {:.5e} s, {doublings:.4} doublings of the {START:e} s tail", lines[0].stop);
    assert!((doublings - needed).abs() < 0.01 && needed >= 2.0, "{doublings}");
    let needed = needed as u32;

    // a limit of d doublings settles, and d - 1 stops one doubling short
    let enough = folder("guard-tail-enough");
    let done = run_deck(&enough, &with_limit(&deck, needed)).unwrap();
    let points = measure_points(&enough, &done.log, &deck.name, &spec).unwrap();
    println!("limit {needed}: rise_transition {:.4e} s", points[0][0].1);
    let short = folder("guard-tail-short");
    let done = run_deck(&short, &with_limit(&deck, needed - 1)).unwrap();
    let error = measure_points(&short, &done.log, &deck.name, &spec).unwrap_err().to_string();
    println!("limit {}: {error}", needed - 1);
    assert!(error.contains("did not settle"), "{error}");
    let lines = point_lines(&section_log(&done.log, "s0"), &deck.name).unwrap();
    let last_tail = START * 2f64.powi(needed as i32 - 1);
    assert!((lines[0].stop - (START + ramp + last_tail)).abs() < 1e-4 * lines[0].stop, "{lines:?}");
    for folder in [run, enough, short] {
        let _ = std::fs::remove_dir_all(folder);
    }
}
