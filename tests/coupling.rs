use std::collections::BTreeMap;
use std::f64::consts::LN_2;

use tilk::coupling::{self, DelayFactor, Found};
use tilk::deck::Template;
use tilk::ngspice::{run_deck, Deck};

mod common;
use common::{folder, root};

const GROUND: f64 = 0.75e-12;
const COUPLING: f64 = 0.25e-12;

// the grounded delay of the test deck's RC at k, whose load is not linear in k
fn rc_delay(k: f64) -> f64 {
    1e3 * (GROUND + k * (1.0 + k / 64.0) * COUPLING) * LN_2
}

// the real bisection section of the decks, run by ngspice against a given coupled delay and replayed
fn bisect_in_ngspice(label: &str, coupled: f64) -> Found<DelayFactor> {
    let read = |name: &str| Template::read(&root().join("tests/cases/coupling").join(name)).unwrap();
    let plan = coupling::plan(GROUND, COUPLING).unwrap();
    let bisection = Template::read(&root().join("decks/bisection.sp")).unwrap();
    let grounded = read("rc_grounded.sp").fill(&BTreeMap::new()).unwrap();
    let section = coupling::bisection_section(&bisection, "rc", &plan, &grounded).unwrap();
    let values = BTreeMap::from([("coupled", format!("{coupled:e}")), ("bisection", section)]);
    let deck = Deck { name: label.into(), text: read("rc.sp").fill(&values).unwrap(), files: Vec::new() };
    let done = run_deck(&folder(label), &deck).unwrap();
    let trace = coupling::trace(&done.log, label, "rc").unwrap();
    coupling::replay(&plan, &trace, label).unwrap()
}

fn factor(found: Found<DelayFactor>) -> DelayFactor {
    match found {
        Found::Value(factor) => factor,
        Found::Miss(reason) => panic!("a miss: {reason}"),
    }
}

#[test]
fn the_deck_doubles_as_often_as_the_answer_needs() {
    for (k, doublings) in [(2.2877, 0), (5.0, 1), (10.0, 2), (31.99, 3)] {
        let found = factor(bisect_in_ngspice(&format!("bisection-{k}"), rc_delay(k)));
        assert_eq!(found.doublings, doublings, "{k}: {found:?}");
        assert!((found.k - k).abs() < coupling::BRACKET, "{k}: {found:?}");
        assert!(!found.pinned);
    }
}

#[test]
fn the_deck_misses_an_answer_past_the_last_doubling() {
    let found = bisect_in_ngspice("bisection-unbracketed", rc_delay(32.01));
    assert!(matches!(&found, Found::Miss(reason) if reason.contains("not bracketed")), "{found:?}");
}

#[test]
fn the_deck_pins_a_delay_below_zero_load() {
    let found = factor(bisect_in_ngspice("bisection-pinned", -1e-12));
    assert!(found.pinned);
    assert_eq!(found.k, -GROUND / COUPLING);
    assert_eq!(found.runs.len(), 1);
}
