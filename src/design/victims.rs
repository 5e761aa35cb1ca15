use std::collections::BTreeMap;
use std::path::Path;

use crate::coupling::{self, Found};
use crate::design::netlist::Netlist;
use crate::design::nets::NetsFile;
use crate::design::sdc::Constraints;
use crate::error::{run, setup, Error, Result};
use crate::function::Sense;
use crate::liberty;
use crate::ngspice::{self, Slots};
use crate::plan::Setting;
use crate::victim::{self, Configuration, Outcome, SearchResult};

/// A net's figures at one victim edge: its setup and hold searches, each at its own input transition, and the uncoupled
/// run at the typical one.
#[derive(Debug, Clone, PartialEq)]
pub struct Edge {
    pub rising: bool,
    // input transitions of the driver: min (hold), typ, max (setup)
    pub slews: [f64; 3],
    pub setup: Found<SearchResult>,
    pub hold: Found<SearchResult>,
    pub uncoupled_delay: f64,
    pub uncoupled_transition: f64,
    pub outcomes: Vec<Outcome>,
}

/// One internal net measured as its own victim.
#[derive(Debug, Clone, PartialEq)]
pub struct NetResult {
    pub net: String,
    pub driver: (String, String),
    pub cell: String,
    pub ground: f64,
    pub pins: f64,
    pub coupling: f64,
    pub aggressor: String,
    pub edges: Vec<Edge>,
}

impl NetResult {
    pub fn edge(&self, rising: bool) -> &Edge {
        self.edges.iter().find(|edge| edge.rising == rising).expect("both edges are measured")
    }
}

/// The output pins of a cell, from the cell file.
pub fn is_output(setting: &Setting, cell: &str, pin: &str) -> bool {
    setting.cells.iter().find(|found| found.name == cell).and_then(|found| found.pin(pin)).is_some_and(|found| found.direction == "output")
}

/// The receivers' pin capacitance of a net, in F, from the written libraries of the corner.
pub fn pin_capacitance(setting: &Setting, libraries: &Path, netlist: &Netlist, net: &str) -> Result<f64> {
    let mut total = 0.0;
    for instance in &netlist.instances {
        for (pin, connected) in &instance.pins {
            if connected != net || is_output(setting, &instance.cell, pin) {
                continue;
            }
            let path = libraries.join(format!("{}.lib", instance.cell));
            let library = liberty::read(&path)?;
            let file = path.display().to_string();
            let cell = library.groups("cell").find(|found| found.names.first() == Some(&instance.cell));
            let group = cell.and_then(|cell| cell.groups("pin").find(|found| found.names.first() == Some(pin)));
            let Some(group) = group else { return setup(format!("{file}: no pin {pin} of {}", instance.cell)) };
            let Some(value) = group.number("capacitance", &file)? else { return setup(format!("{file}: pin {pin} of {} has no capacitance", instance.cell)) };
            total += value * setting.kit.header.capacitance_unit;
        }
    }
    Ok(total)
}

/// Nets driven by an instance, in an order where each comes after the net on its driver's A pin.
pub fn path_order(setting: &Setting, netlist: &Netlist, nets: &NetsFile) -> Result<Vec<String>> {
    let mut order: Vec<String> = Vec::new();
    let mut left: Vec<&str> = nets.nets.iter().map(|net| net.name.as_str()).collect();
    while !left.is_empty() {
        let before = left.len();
        left.retain(|net| {
            let upstream = netlist.instances.iter().find(|instance| instance.pins.iter().any(|(pin, connected)| connected == net && is_output(setting, &instance.cell, pin)));
            let input = upstream.and_then(|instance| instance.pins.iter().find(|(pin, _)| pin == "A")).map(|(_, connected)| connected.as_str());
            let ready = match input {
                Some(input) => !nets.nets.iter().any(|other| other.name == input) || order.iter().any(|done| done == input),
                None => true,
            };
            if ready {
                order.push(net.to_string());
            }
            !ready
        });
        if left.len() == before {
            return setup(format!("{}: the nets {} form a loop", nets.file, left.join(", ")));
        }
    }
    Ok(order)
}

fn sense(setting: &Setting, cell: usize) -> Result<Sense> {
    Ok(victim::data_arc(setting, cell)?.sense)
}

/// The input transitions of a driver for its output edge: from the SDC for a port, else the upstream net's hold, uncoupled
/// and setup transitions on the edge that causes this one.
pub fn slews(setting: &Setting, cell: usize, input: &str, rising: bool, done: &BTreeMap<String, NetResult>, constraints: &Constraints) -> Result<[f64; 3]> {
    let Some(upstream) = done.get(input) else { return Ok([constraints.input_transition; 3]) };
    let causing = match sense(setting, cell)? {
        Sense::Positive => rising,
        Sense::Negative => !rising,
    };
    let edge = upstream.edge(causing);
    match (&edge.hold, &edge.setup) {
        (Found::Value(hold), Found::Value(setup)) => Ok([hold.transition, edge.uncoupled_transition, setup.transition]),
        _ => run(format!("the net {input} upstream missed, so its transitions are not known")),
    }
}

/// The three decks of a net's edge: the setup search at the upstream setup transition, the hold search at the hold one,
/// and the uncoupled run alone at the typical one; the load is the net's Cg with its receivers' pins.
pub fn deck_configurations(name: &str, rising: bool, net: &crate::design::nets::Net, pins: f64, slews: [f64; 3]) -> Vec<(Configuration, Vec<&'static str>)> {
    let make = |slew: f64, label: &str| Configuration {
        name: format!("{name}_{}_{label}", if rising { "rise" } else { "fall" }),
        rising,
        x: net.coupling / (net.ground + pins + net.coupling),
        slew,
        ground: net.ground + pins,
        coupling: net.coupling,
        share: net.share,
    };
    vec![(make(slews[2], "setup"), vec!["setup"]), (make(slews[0], "hold"), vec!["hold"]), (make(slews[1], "typ"), Vec::new())]
}

pub struct Job {
    pub net: String,
    pub cell: usize,
    pub configuration: Configuration,
    pub searches: Vec<&'static str>,
}

/// Measures every internal net of the design at one corner as its own victim, level by level in path order.
#[allow(clippy::too_many_arguments)]
pub fn measure(
    root: &Path,
    setting: &Setting,
    libraries: &Path,
    netlist: &Netlist,
    nets: &NetsFile,
    constraints: &Constraints,
    folder: &Path,
    workers: usize,
) -> Result<(Vec<NetResult>, usize)> {
    let templates = victim::Templates::read(root)?;
    let order = path_order(setting, netlist, nets)?;
    let slots = Slots::new(workers);
    let mut done: BTreeMap<String, NetResult> = BTreeMap::new();
    let mut runs = 0;
    let mut left = order.clone();
    while !left.is_empty() {
        // the nets whose upstream is measured
        let (ready, waiting): (Vec<String>, Vec<String>) = left.into_iter().partition(|name| {
            let input = driver_input(setting, netlist, name);
            input.is_none_or(|input| !nets.nets.iter().any(|net| net.name == input) || done.contains_key(&input))
        });
        left = waiting;
        let mut jobs = Vec::new();
        let mut partial: BTreeMap<String, NetResult> = BTreeMap::new();
        for name in &ready {
            let net = nets.nets.iter().find(|net| &net.name == name).expect("ordered nets come from the file");
            let Some((instance, pin)) = driver(setting, netlist, name) else { return setup(format!("{}:{}: nothing in {} drives {name}", nets.file, net.line, netlist.file)) };
            let cell = setting.cells.iter().position(|cell| cell.name == instance.cell).ok_or_else(|| Error::Setup(format!("{}:{}: {} is not characterised here", netlist.file, instance.line, instance.cell)))?;
            let input = driver_input(setting, netlist, name).unwrap_or_default();
            let pins = pin_capacitance(setting, libraries, netlist, name)?;
            partial.insert(
                name.clone(),
                NetResult {
                    net: name.clone(),
                    driver: (instance.name.clone(), pin.clone()),
                    cell: instance.cell.clone(),
                    ground: net.ground,
                    pins,
                    coupling: net.coupling,
                    aggressor: net.aggressor.clone(),
                    edges: Vec::new(),
                },
            );
            for rising in [true, false] {
                let slews = match slews(setting, cell, &input, rising, &done, constraints) {
                    Ok(slews) => slews,
                    Err(Error::Run(reason)) => {
                        // nothing downstream of a miss can be measured, and it stands as a miss of its own
                        let missed = Edge {
                            rising,
                            slews: [f64::NAN; 3],
                            setup: Found::Miss(reason.clone()),
                            hold: Found::Miss(reason),
                            uncoupled_delay: f64::NAN,
                            uncoupled_transition: f64::NAN,
                            outcomes: Vec::new(),
                        };
                        partial.get_mut(name).expect("inserted above").edges.push(missed);
                        continue;
                    }
                    Err(error) => return Err(error),
                };
                for (configuration, searches) in deck_configurations(name, rising, net, pins, slews) {
                    jobs.push(Job { net: name.clone(), cell, configuration, searches });
                }
            }
        }
        let finished = ngspice::pool(jobs, workers, &slots, folder, "design nets", |folder, job| -> (String, Configuration, Result<(Outcome, usize)>) {
            let result = victim::victim_deck(setting, job.cell, &job.configuration, coupling::NOISE_MARGIN, &job.searches, &templates).and_then(|deck| {
                match ngspice::run_deck(folder, &deck.deck) {
                    Ok(finished) => {
                        let ran = finished.log.lines().filter(|line| line.trim_start().starts_with("No. of Data Rows")).count();
                        Ok((victim::measure(folder, &deck, &job.configuration, &finished.log)?, ran))
                    }
                    Err(Error::Run(text)) => Ok((victim::missed(&job.configuration, &job.searches, &format!("the deck failed: {text}")), 0)),
                    Err(error) => Err(error),
                }
            });
            (job.net, job.configuration, result)
        })?;
        let mut by_edge: BTreeMap<(String, bool), Vec<Outcome>> = BTreeMap::new();
        for (net, _, result) in finished {
            let (outcome, ran) = result?;
            runs += ran;
            by_edge.entry((net, outcome.configuration.rising)).or_default().push(outcome);
        }
        for ((net, rising), outcomes) in by_edge {
            let pick = |label: &str| -> Found<SearchResult> {
                outcomes
                    .iter()
                    .flat_map(|outcome| outcome.searches.iter())
                    .find(|(found, _)| found == label)
                    .map(|(_, result)| result.clone())
                    .unwrap_or(Found::Miss(format!("no {label} search ran")))
            };
            let Some(typ) = outcomes.iter().find(|outcome| outcome.configuration.name.ends_with("_typ")) else { return run(format!("the net {net} has no typical deck")) };
            let slews = [
                outcomes.iter().find(|outcome| outcome.configuration.name.ends_with("_hold")).map(|outcome| outcome.configuration.slew).unwrap_or(f64::NAN),
                typ.configuration.slew,
                outcomes.iter().find(|outcome| outcome.configuration.name.ends_with("_setup")).map(|outcome| outcome.configuration.slew).unwrap_or(f64::NAN),
            ];
            let edge = Edge {
                rising,
                slews,
                setup: pick("setup"),
                hold: pick("hold"),
                uncoupled_delay: typ.uncoupled_delay,
                uncoupled_transition: typ.uncoupled_transition,
                outcomes: outcomes.clone(),
            };
            partial.get_mut(&net).expect("every job's net").edges.push(edge);
        }
        for (name, mut result) in partial {
            result.edges.sort_by_key(|edge| !edge.rising);
            done.insert(name, result);
        }
    }
    Ok((order.into_iter().map(|name| done.remove(&name).expect("every net measured")).collect(), runs))
}

pub fn driver<'a>(setting: &Setting, netlist: &'a Netlist, net: &str) -> Option<(&'a crate::design::netlist::Instance, &'a String)> {
    netlist.instances.iter().find_map(|instance| instance.pins.iter().find(|(pin, connected)| connected == net && is_output(setting, &instance.cell, pin)).map(|(pin, _)| (instance, pin)))
}

// the net on the A pin of a net's driver
pub fn driver_input(setting: &Setting, netlist: &Netlist, net: &str) -> Option<String> {
    let (instance, _) = driver(setting, netlist, net)?;
    instance.pins.iter().find(|(pin, _)| pin == "A").map(|(_, connected)| connected.clone())
}

/// The misses of the design's nets, as the k tables write them.
pub fn misses(results: &[NetResult]) -> Vec<(String, String)> {
    let mut found = Vec::new();
    for result in results {
        for edge in &result.edges {
            for (label, search) in [("setup", &edge.setup), ("hold", &edge.hold)] {
                if let Found::Miss(reason) = search {
                    found.push((format!("{}/{}/{label}", result.net, if edge.rising { "rise" } else { "fall" }), reason.clone()));
                }
            }
            if !edge.uncoupled_transition.is_finite() {
                found.push((format!("{}/{}/typ", result.net, if edge.rising { "rise" } else { "fall" }), "no uncoupled run".into()));
            }
        }
    }
    found
}

/// build/design/CORNER/nets.csv: a row a net, edge and search with the k tables' columns.
pub fn table(results: &[NetResult]) -> String {
    let mut text = format!("net,{}\n", victim::TABLE_HEADER);
    for result in results {
        for edge in &result.edges {
            let rows = victim::table(&edge.outcomes);
            for line in rows.lines().skip(1) {
                text.push_str(&format!("{},{line}\n", result.net));
            }
            // the typical run: its input transition, uncoupled delay and transition
            let edge_name = if edge.rising { "rise" } else { "fall" };
            text.push_str(&format!(
                "{0},{0}_{edge_name}_typ,{edge_name},,{1:.6e},,,typ,,,{2:.6e},{3:.6e},1,,,,,,\n",
                result.net, edge.slews[1], edge.uncoupled_transition, edge.uncoupled_delay
            ));
        }
    }
    text
}
