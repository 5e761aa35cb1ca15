use std::fs;

use tilk::deck::{cell_deck, piece_mark, Templates};
use tilk::measure::{measure, measure_grid, sweep_spec, Measured, Points};
use tilk::ngspice::{run_deck, Deck, Finished};
use tilk::plan::{self, CellDeck, Setting, Sweep, Work};

mod common;
use common::{folder, root};

const CELL: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_2";
const CORNER: &str = "tt_025C_1v80";

// the four single-arc decks of tests/cases/decks/old: related pin, output rising, input transition (ns), load (pF)
const OLD: [(&str, bool, f64, f64); 4] = [
    ("A", true, 0.0531329, 0.0022880700),
    ("A", false, 0.2823110, 0.0084508100),
    ("SLEEP", true, 0.0230506, 0.0150691050),
    ("SLEEP", false, 0.1224740, 0.0008915800),
];

fn setting() -> Setting {
    let chosen = plan::choose(root(), &[CELL.to_string()]).unwrap();
    plan::setting(&chosen, CORNER, &tilk::kit::read_netlist().unwrap()).unwrap()
}

fn sweep(setting: &Setting, related_pin: &str, output_rising: bool, slews: &[f64], loads: &[f64]) -> Sweep {
    let arc = setting.arcs[0].iter().position(|arc| arc.related_pin == related_pin).unwrap();
    let guesses = vec![(0.0, 0.0); slews.len() * loads.len()];
    Sweep { cell: 0, arc, state: 0, output_rising, slews: slews.to_vec(), loads: loads.to_vec(), guesses }
}

fn build(setting: &Setting, pieces: Vec<Work>, stage: &str) -> Deck {
    cell_deck(setting, &CellDeck { cell: 0, stage: stage.into(), part: 0, pieces }, &Templates::read(root()).unwrap()).unwrap()
}

// two decks at a time, the cores of CI
fn run_all(decks: Vec<(String, Deck)>) -> Vec<Finished> {
    let mut finished = Vec::new();
    for pair in decks.chunks(2) {
        std::thread::scope(|scope| {
            let handles: Vec<_> = pair.iter().map(|(name, deck)| scope.spawn(move || run_deck(&folder(name), deck).unwrap())).collect();
            finished.extend(handles.into_iter().map(|handle| handle.join().unwrap()));
        });
    }
    finished
}

fn points_of(setting: &Setting, item: &Work, done: &Finished, deck: &Deck, index: usize) -> tilk::error::Result<Points> {
    match measure(setting, item, done, deck, &piece_mark(index))? {
        Measured::Sweep(points, _) => Ok(points),
        _ => unreachable!("a sweep measures points"),
    }
}

// a millionth of the value, which the seven digits that the test prints show
fn close(found: f64, wanted: f64) -> bool {
    (found - wanted).abs() <= 1e-6 * wanted.abs()
}

// the old form's log lines lack the moved input, which that form never printed, so the request stands in for it
fn old_log(log: &str, input: usize, rising: bool) -> String {
    let sense = if rising { 1 } else { -1 };
    log.replace("tilk point 0 settled", &format!("tilk s0 point 0 moved 1 input {input} sense {sense} settled"))
}

#[test]
fn two_arcs_and_both_edges_in_one_deck_measure_as_the_single_arc_decks() {
    let setting = setting();
    let netlist = setting.subcircuits[0].simulated.clone();
    let models = setting.models.display().to_string();
    let old_folder = root().join("tests/cases/decks/old");

    let items: Vec<Work> = OLD.iter().map(|(pin, rising, slew, load)| Work::Sweep(sweep(&setting, pin, *rising, &[*slew], &[*load]))).collect();
    let whole = build(&setting, items.clone(), "four");
    let mut decks = vec![("cell-deck-four".to_string(), whole.clone())];
    for (pin, rising, _, _) in OLD {
        let name = format!("{CELL}_{pin}_X_{}_0", if rising { "rise" } else { "fall" });
        let text = fs::read_to_string(old_folder.join(format!("{name}.sp"))).unwrap().replace("{models}", &models);
        decks.push((format!("cell-deck-old-{pin}-{rising}"), Deck { name, text, files: vec![(format!("{CELL}.spice"), netlist.clone())] }));
    }
    let done = run_all(decks);

    let inputs = setting.cells[0].inputs();
    for (index, item) in items.iter().enumerate() {
        let Work::Sweep(found) = item else { unreachable!() };
        let (new_points, new_energies) = match measure(&setting, item, &done[0], &whole, &piece_mark(index)).unwrap() {
            Measured::Sweep(points, energies) => (points, energies),
            _ => unreachable!(),
        };

        // the old deck wrote point0 for its one point
        let old = &done[index + 1];
        let spec = sweep_spec(&setting, found);
        fs::copy(old.folder.join("point0"), old.folder.join("s0_point0")).unwrap();
        let input = inputs.iter().position(|pin| *pin == OLD[index].0).unwrap();
        let (old_points, old_energies) = measure_grid(&old.folder, &old_log(&old.log, input, spec.input_rising), "old", &spec).unwrap();

        let (delay, transition) = new_points[0][0];
        let (old_delay, old_transition) = old_points[0][0];
        let (energy, old_energy) = (new_energies[0][0].supply, old_energies[0][0].supply);
        println!("{} {}: delay {delay:.6e} against {old_delay:.6e}, transition {transition:.6e} against {old_transition:.6e}, supply energy {energy:.6e} against {old_energy:.6e}", OLD[index].0, OLD[index].1);
        assert!(close(delay, old_delay) && close(transition, old_transition), "piece {index}");
        assert!(close(energy, old_energy), "piece {index}");
    }
    for finished in done {
        let _ = fs::remove_dir_all(finished.folder);
    }
}

#[test]
fn a_printed_input_or_direction_unlike_the_request_fails() {
    let setting = setting();
    let items = vec![Work::Sweep(sweep(&setting, "A", true, &[0.05], &[0.005])), Work::Sweep(sweep(&setting, "A", true, &[0.05], &[0.005]))];
    let mut deck = build(&setting, items.clone(), "guard");

    // the first piece switches SLEEP down in place of A up, which still raises X, and the second lowers A
    let request = "alterparam a_from = 0\nalterparam a_to = 1.8\nalterparam a_back = 1.8\nalterparam sleep_from = 0\nalterparam sleep_to = 0\nalterparam sleep_back = 0\n";
    let sleep = "alterparam a_from = 1.8\nalterparam a_to = 1.8\nalterparam a_back = 1.8\nalterparam sleep_from = 1.8\nalterparam sleep_to = 0\nalterparam sleep_back = 0\n";
    let falling = "alterparam a_from = 1.8\nalterparam a_to = 0\nalterparam a_back = 0\nalterparam sleep_from = 0\nalterparam sleep_to = 0\nalterparam sleep_back = 0\n";
    assert_eq!(deck.text.matches(request).count(), 2, "the sections no longer set the levels this way");
    deck.text = deck.text.replacen(request, sleep, 1).replacen(request, falling, 1);

    let done = run_all(vec![("cell-deck-guard".to_string(), deck.clone())]);
    for (index, item) in items.iter().enumerate() {
        let error = points_of(&setting, item, &done[0], &deck, index).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("was requested"), "{error}");
    }
    let _ = fs::remove_dir_all(&done[0].folder);
}

#[test]
fn a_split_deck_measures_as_the_whole() {
    let setting = setting();
    let items = vec![
        Work::Sweep(sweep(&setting, "SLEEP", false, &[0.0230506, 0.2823110], &[0.0008915800])),
        Work::Sweep(sweep(&setting, "A", true, &[0.0531329], &[0.0022880700, 0.0150691050])),
    ];
    let whole = build(&setting, items.clone(), "whole");
    let parts = plan::cell_decks(items.clone(), "split", 2);
    assert_eq!(parts.len(), 2);
    let mut decks = vec![("cell-deck-whole".to_string(), whole.clone())];
    let mut built = Vec::new();
    for part in &parts {
        let deck = cell_deck(&setting, part, &Templates::read(root()).unwrap()).unwrap();
        decks.push((format!("cell-deck-{}", deck.name), deck.clone()));
        built.push(deck);
    }
    let done = run_all(decks);

    for (index, (part, deck)) in parts.iter().zip(&built).enumerate() {
        let all = points_of(&setting, &items[index], &done[0], &whole, index).unwrap();
        let found = points_of(&setting, &part.pieces[0], &done[index + 1], deck, 0).unwrap();
        assert_eq!(all.len(), found.len());
        for (row, (found, all)) in found.iter().zip(&all).enumerate() {
            for (column, ((delay, transition), (whole_delay, whole_transition))) in found.iter().zip(all).enumerate() {
                println!("piece {index} point {row},{column}: delay {delay:.9e} against {whole_delay:.9e}, transition {transition:.9e} against {whole_transition:.9e}");
                assert!((delay - whole_delay).abs() <= 1e-9 * whole_delay.abs() && (transition - whole_transition).abs() <= 1e-9 * whole_transition.abs());
            }
        }
    }
    for finished in done {
        let _ = fs::remove_dir_all(finished.folder);
    }
}
