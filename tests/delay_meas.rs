use tilk::measure::{measure_points, sweep_deck};
use tilk::ngspice::run_deck;

mod common;
use common::{folder, root};

#[test]
fn cell_rise_matches_ngspice_meas() {
    let (mut deck, spec) = sweep_deck(root(), "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "tt_025C_1v80", "A", true, &[0.1], &[0.005]).unwrap();

    // ngspice measures the same transient at half the supply before it is written
    let half = spec.vdd / 2.0;
    let edge = |rising: bool| if rising { "rise" } else { "fall" };
    let meas = format!(
        "    meas tran checkdelay trig {} val={half} {}=last targ {} val={half} {}=last\n    echo check delay $&checkdelay\n",
        spec.input,
        edge(spec.input_rising),
        spec.output,
        edge(spec.output_rising)
    );
    let write = deck.text.find("    wrdata s0_point").expect("the template no longer writes the point here");
    deck.text.insert_str(write, &meas);

    let run = folder("delay-meas");
    let done = run_deck(&run, &deck).unwrap();
    let points = measure_points(&run, &done.log, &deck.name, &spec).unwrap();
    let checked: f64 = done
        .log
        .lines()
        .find_map(|line| line.trim().strip_prefix("check delay "))
        .unwrap_or_else(|| panic!("no check delay line: {}", tilk::ngspice::complaint(&done.log)))
        .trim()
        .parse()
        .unwrap();
    let delay = points[0][0].0;
    println!("cell_rise {delay:.6e} s, ngspice meas {checked:.6e} s");
    assert!((delay - checked).abs() <= 0.01 * checked.abs(), "cell_rise {delay:.6e} s against ngspice's meas {checked:.6e} s");
    let _ = std::fs::remove_dir_all(run);
}
