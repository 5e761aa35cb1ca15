use std::collections::BTreeMap;

use tilk::coupling::{self, Found};
use tilk::deck::Template;
use tilk::ngspice::{run_deck, Deck};
use tilk::victim::{self, Configuration, Pick, SearchResult, VictimDeck};
use tilk::waveform::Waveform;

mod common;
use common::{folder, root};

const INVERTER: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

// clkinvkapwr_1 at tt_025C_1v80 at x = 0.5 with the second input transition and the quarter-speed aggressor, where
// the setup search meets a return past the margin
fn measured(rising: bool, test: &str) -> (tilk::plan::Setting, Configuration, VictimDeck, victim::Outcome, std::path::PathBuf, String) {
    let netlist = tilk::kit::read_netlist().unwrap();
    let setting = tilk::plan::setting(&tilk::plan::choose(root(), &[INVERTER.to_string()]).unwrap(), "tt_025C_1v80", &netlist).unwrap();
    let pick = Pick { cells: Vec::new(), x: 0.5, slew_index: 1, share: 0.25 };
    let configuration = victim::configurations(&setting, 0, &[pick]).unwrap().into_iter().find(|found| found.rising == rising).unwrap();
    let templates = victim::Templates::read(root()).unwrap();
    let deck = victim::victim_deck(&setting, 0, &configuration, coupling::NOISE_MARGIN, &victim::BOTH, &templates).unwrap();
    // each test its own folder, since the tests of a file run at once
    let run = folder(&format!("victim-{test}-{rising}"));
    let done = run_deck(&run, &deck.deck).unwrap();
    let outcome = victim::measure(&run, &deck, &configuration, &done.log).unwrap();
    (setting, configuration, deck, outcome, run, done.log)
}

fn result<'a>(outcome: &'a victim::Outcome, label: &str) -> &'a SearchResult {
    match &outcome.searches.iter().find(|(found, _)| found == label).unwrap().1 {
        Found::Value(result) => result,
        Found::Miss(reason) => panic!("{label}: a miss: {reason}"),
    }
}

// the same inverter and input with a grounded load and no aggressor, in a deck written apart from the victim deck
fn grounded_delay(setting: &tilk::plan::Setting, deck: &VictimDeck, load: f64, label: &str) -> f64 {
    let input = deck.deck.text.lines().find(|line| line.starts_with(&format!("vin_{} ", deck.related))).unwrap();
    let netlist = format!("{INVERTER}.spice");
    let edge = |rising: bool| if rising { "rise" } else { "fall" }.to_string();
    let values = BTreeMap::from([
        ("cell", INVERTER.to_string()),
        ("load", format!("{load:e}")),
        ("models", tilk::kit::model_block(&setting.models, "tt").unwrap()),
        ("netlist", netlist.clone()),
        ("temp", "25".to_string()),
        ("supplies", tilk::deck::supplies(&setting.cells[0], &setting.corner)),
        ("input", input.to_string()),
        ("ports", tilk::deck::ports(setting, 0).unwrap()),
        ("output", deck.output.clone()),
        ("related", deck.related.clone()),
        ("step", "1e-13".to_string()),
        ("stop", "3e-9".to_string()),
        ("input_level", format!("{:e}", deck.input_level)),
        ("input_edge", edge(deck.input_rising)),
        ("level", format!("{:e}", if deck.frame.rising { deck.frame.level } else { deck.frame.vdd - deck.frame.level })),
        ("output_edge", edge(deck.frame.rising)),
    ]);
    let template = Template::read(&root().join("tests/cases/victim/grounded.sp")).unwrap();
    let second = Deck { name: label.into(), text: template.fill(&values).unwrap(), files: vec![(netlist, setting.subcircuits[0].simulated.clone())] };
    let done = run_deck(&folder(label), &second).unwrap();
    let at = done.log.lines().position(|line| line.trim() == "tilk grounded").unwrap();
    done.log.lines().nth(at + 1).and_then(|line| line.split('=').nth(1)).unwrap().trim().parse().unwrap()
}

#[test]
fn a_second_simulation_of_the_inverter() {
    for rising in [true, false] {
        let (setting, configuration, deck, outcome, run, _) = measured(rising, "second");
        let uncoupled = outcome.uncoupled.unwrap();
        let seen = |values: f64| if rising { values } else { deck.frame.vdd - values };

        // the kit's fifth load and second input transition of clkinvkapwr_1 A to Y at tt_025C_1v80, read off its
        // Liberty: 0.0263562 pF and 0.0230506 ns
        assert!((configuration.total() - 0.0263562e-12).abs() < 1e-21, "{configuration:?}");
        assert!((configuration.slew - 0.0230506e-9).abs() < 1e-18, "{configuration:?}");

        // t0: the uncoupled victim 1 percent of V from its rail
        let quiet = Waveform::read(&run.join("uncoupled")).unwrap();
        let at_t0 = seen(quiet.value_at(&format!("v({})", deck.output), uncoupled.t0).unwrap());
        assert!((at_t0 - 0.01 * deck.frame.vdd).abs() < 1e-4, "{rising}: {at_t0} V at t0");

        for label in ["setup", "hold"] {
            let found = result(&outcome, label);
            if label == "setup" {
                assert_eq!(found.crossings, 2, "{rising}: the setup extreme returns past the margin");
            }

            // the grounded deck at k_delay and 0.05 either side brackets the coupled delay
            let load = |k: f64| configuration.ground() + k * configuration.coupling();
            let name = |side: &str| format!("victim-{rising}-{label}-{side}");
            let below = grounded_delay(&setting, &deck, load(found.k_delay - 0.05), &name("below"));
            let at = grounded_delay(&setting, &deck, load(found.k_delay), &name("at"));
            let above = grounded_delay(&setting, &deck, load(found.k_delay + 0.05), &name("above"));
            assert!(below < found.delay && found.delay < above, "{rising} {label}: {below:e} {:e} {above:e}", found.delay);
            assert!((at - found.delay).abs() <= (above - below) / 20.0, "{rising} {label}: {at:e} against {:e}", found.delay);

            // k_charge by hand: the aggressor is an ideal ramp, so delta a is its swing times the share of the ramp
            // inside the window from t0 to the crossing used, moving against a setup victim and with a hold one;
            // delta v is read off the extreme's waveform
            let swing = deck.frame.vdd / (deck.frame.upper - deck.frame.lower);
            let ramp = configuration.share * uncoupled.transition() * swing;
            let start = uncoupled.t50 + found.offset - ramp / 2.0;
            let t_theta = found.delay + uncoupled.tin;
            let inside = coupling::overlap((uncoupled.t0, t_theta), (start, start + ramp));
            let sign = if label == "setup" { -1.0 } else { 1.0 };
            let delta_aggressor = sign * deck.frame.vdd * inside / ramp;
            let wave = Waveform::read(&run.join(format!("{label}_run{}", found.index))).unwrap();
            let seen_at = |time: f64| seen(wave.value_at(&format!("v({})", deck.output), time).unwrap());
            let delta_victim = seen_at(t_theta) - seen_at(uncoupled.t0);
            let hand = 1.0 - delta_aggressor / delta_victim;
            assert!(inside > 0.0, "{rising} {label}: the aggressor lies outside the window");
            assert!((found.k_charge - hand).abs() < 1e-3, "{rising} {label}: k_charge {} against {hand} by hand", found.k_charge);
        }
    }
}

// a copy of a measured run folder with one file changed
fn copied(run: &std::path::Path, label: &str) -> std::path::PathBuf {
    let copy = folder(label);
    for entry in std::fs::read_dir(run).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, copy.join(path.file_name().unwrap())).unwrap();
    }
    copy
}

#[test]
fn a_missing_or_garbled_waveform_or_log_fails() {
    let (_, configuration, deck, _, run, log) = measured(true, "files");
    let missing = copied(&run, "victim-missing");
    std::fs::remove_file(missing.join("setup_run3")).unwrap();
    assert!(victim::measure(&missing, &deck, &configuration, &log).is_err());

    let garbled = copied(&run, "victim-garbled");
    let text = std::fs::read_to_string(garbled.join("hold_run0")).unwrap();
    let mut lines: Vec<&str> = text.lines().collect();
    lines[5] = "1e-12 0.5";
    std::fs::write(garbled.join("hold_run0"), lines.join("\n")).unwrap();
    assert!(victim::measure(&garbled, &deck, &configuration, &log).is_err());

    // a waveform that another run wrote: its crossings are not the deck's
    let swapped = copied(&run, "victim-swapped");
    std::fs::copy(swapped.join("setup_run0"), swapped.join("setup_run5")).unwrap();
    assert!(victim::measure(&swapped, &deck, &configuration, &log).is_err());

    assert!(victim::measure(&run, &deck, &configuration, &log.replace("tilk victim end", "")).is_err());
    assert!(victim::measure(&run, &deck, &configuration, &log.replacen("tilk search hold run 4", "tilk search hold run 5", 1)).is_err());
    assert!(victim::measure(&run, &deck, &configuration, &log).is_ok());
}
