use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::cells::{self, Cell};
use crate::corner::{self, Corner};
use crate::deck::Template;
use crate::error::{run, setup, Error, Result};
use crate::function::Arc;
use crate::header::{self, Header, Kit};
use crate::kit::{self, Subcircuit};
use crate::measure::{self, Thresholds, Waveform};
use crate::ngspice::{self, Deck};
use crate::table::Table;
use crate::{lef, writer};

/// Largest relative gap between the requested and the measured input transition or load.
pub const GUARD: f64 = 0.01;
/// Doublings of a point's stop time before it counts as unsettled.
pub const TRIES: u32 = 10;
/// Input transition of the capacitance decks: the kit index point nearest this.
pub const CAPACITANCE_SLEW: f64 = 50e-12;
/// Time given to each edge of a capacitance deck.
pub const CAPACITANCE_WINDOW: f64 = 2e-9;
/// Start of the input ramp in every deck, and the least tail of a sweep point.
pub const START: f64 = 20e-12;

#[derive(Debug, Clone)]
pub struct Options {
    pub root: PathBuf,
    pub build: PathBuf,
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub workers: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub point: String,
    pub deck: String,
    pub message: String,
}

#[derive(Debug, Default)]
pub struct Outcome {
    pub written: Vec<PathBuf>,
    pub misses: Vec<Miss>,
    pub runs: Vec<RunRecord>,
    pub refined: Vec<Refined>,
}

/// Index points that refinement added to one output edge of one arc.
#[derive(Debug, Clone)]
pub struct Refined {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub slews: usize,
    pub loads: usize,
    /// intervals whose predicted error still passes the bound after the last pass
    pub flagged: usize,
}

#[derive(Debug, Clone)]
pub struct RunRecord {
    pub stage: String,
    pub cell: String,
    pub corner: String,
    pub deck: String,
    pub points: usize,
    pub seconds: f64,
}

/// One output edge of one arc under one side state, swept over the kit grid.
#[derive(Debug, Clone)]
struct Sweep {
    cell: usize,
    arc: usize,
    state: usize,
    output_rising: bool,
    slews: Vec<f64>,
    loads: Vec<f64>,
    /// first tail and expected output transition of each point in seconds, 0 where the deck finds its own
    guesses: Vec<(f64, f64)>,
}

#[derive(Debug, Clone)]
struct Capacitance {
    cell: usize,
    pin: String,
    slew: f64,
    load: f64,
}

#[derive(Debug, Clone)]
enum Work {
    Sweep(Sweep),
    Capacitance(Capacitance),
}

/// delay and transition in seconds, row by row
type Points = Vec<Vec<(f64, f64)>>;

enum Measured {
    Sweep(Points),
    Capacitance { rise: f64, fall: f64 },
}

struct Setting {
    corner: Corner,
    kit: Kit,
    cells: Vec<Cell>,
    arcs: Vec<Vec<Arc>>,
    subcircuits: Vec<Subcircuit>,
    areas: Vec<f64>,
    models: PathBuf,
}

fn setting(chosen: &[Cell], corner_name: &str, netlist: &(String, String)) -> Result<Setting> {
    let corner = corner::parse(corner_name)?;
    let names: Vec<&str> = chosen.iter().map(|cell| cell.name.as_str()).collect();
    let kit = header::read_kit(&header::liberty_path(corner_name)?, &names)?;
    let lef_path = lef::lef_path()?;
    let mut setting = Setting { corner, kit, cells: chosen.to_vec(), arcs: Vec::new(), subcircuits: Vec::new(), areas: Vec::new(), models: kit::models()? };
    for cell in chosen {
        setting.arcs.push(cell.arcs()?);
        setting.subcircuits.push(kit::subcircuit(&netlist.1, &netlist.0, &cell.name)?);
        setting.areas.push(lef::area(&lef_path, &cell.name)?);
    }
    Ok(setting)
}

fn choose(root: &Path, names: &[String]) -> Result<Vec<Cell>> {
    let every = cells::read(&root.join("cells/lpflow.toml"))?;
    let mut chosen = Vec::new();
    for name in names {
        match every.iter().find(|cell| &cell.name == name) {
            Some(cell) => chosen.push(cell.clone()),
            None => return setup(format!("cells/lpflow.toml has no cell {name}")),
        }
    }
    Ok(chosen)
}

/// rise_capacitance and fall_capacitance of one pin in farads, from the capacitance deck alone.
pub fn input_capacitance(root: &Path, folder: &Path, cell: &str, corner: &str, pin: &str) -> Result<(f64, f64)> {
    let chosen = choose(root, &[cell.to_string()])?;
    let setting = setting(&chosen, corner, &kit::read_netlist()?)?;
    let sweep_template = Template::read(&root.join("decks/arc.sp"))?;
    let capacitance_template = Template::read(&root.join("decks/capacitance.sp"))?;
    let Some(item) = plan(&setting)?.into_iter().find(|item| matches!(item, Work::Capacitance(found) if found.pin == pin)) else {
        return setup(format!("{cell} has no input {pin}"));
    };
    let deck = deck(&setting, &item, &sweep_template, &capacitance_template)?;
    fs::create_dir_all(folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    let done = ngspice::run_deck(folder, &deck)?;
    match measure_work(&setting, &item, &done, &deck)? {
        Measured::Capacitance { rise, fall } => Ok((rise, fall)),
        Measured::Sweep(_) => unreachable!("a capacitance deck measures capacitance"),
    }
}

/// One sweep deck of a cell's arc over the given index points (library units), and what it is asked for.
pub fn sweep_deck(root: &Path, cell: &str, corner: &str, related_pin: &str, output_rising: bool, slews: &[f64], loads: &[f64]) -> Result<(Deck, SweepSpec)> {
    let chosen = choose(root, &[cell.to_string()])?;
    let setting = setting(&chosen, corner, &kit::read_netlist()?)?;
    let Some(arc) = setting.arcs[0].iter().position(|arc| arc.related_pin == related_pin) else {
        return setup(format!("{cell} has no arc from {related_pin}"));
    };
    let guesses = vec![(0.0, 0.0); slews.len() * loads.len()];
    let sweep = Sweep { cell: 0, arc, state: 0, output_rising, slews: slews.to_vec(), loads: loads.to_vec(), guesses };
    let item = Work::Sweep(sweep.clone());
    let deck = deck(&setting, &item, &Template::read(&root.join("decks/arc.sp"))?, &Template::read(&root.join("decks/capacitance.sp"))?)?;
    let spec = sweep_spec(&setting, &sweep);
    Ok((deck, spec))
}

/// One output edge of one arc: its grid as refined so far and the measured points of every side state.
struct Surface {
    cell: usize,
    arc: usize,
    output_rising: bool,
    template: String,
    kit_slews: Vec<f64>,
    kit_loads: Vec<f64>,
    slews: Vec<f64>,
    loads: Vec<f64>,
    /// (slew, load) bits to (delay, transition) in seconds, one map for each side state
    points: Vec<BTreeMap<(u64, u64), (f64, f64)>>,
}

impl Surface {
    /// delay and transition in seconds of the side state with the largest delay, and that state's transition
    fn slowest(&self, slew: f64, load: f64) -> Result<(f64, f64)> {
        let key = (slew.to_bits(), load.to_bits());
        let mut worst: Option<(f64, f64)> = None;
        for state in &self.points {
            let Some(found) = state.get(&key) else { return run(format!("no measured point at slew {slew}, load {load}")) };
            if worst.is_none_or(|seen| found.0 > seen.0) {
                worst = Some(*found);
            }
        }
        worst.ok_or_else(|| Error::Run("an arc without a side state".into()))
    }

    /// delay and transition tables in library units
    fn tables(&self, time: f64) -> Result<(Table, Table)> {
        let mut delay = Table { index_1: self.slews.clone(), index_2: self.loads.clone(), values: Vec::new() };
        let mut transition = delay.clone();
        for slew in &self.slews {
            let (mut delays, mut transitions) = (Vec::new(), Vec::new());
            for load in &self.loads {
                let (found_delay, found_transition) = self.slowest(*slew, *load)?;
                delays.push(found_delay / time);
                transitions.push(found_transition / time);
            }
            delay.values.push(delays);
            transition.values.push(transitions);
        }
        Ok((delay, transition))
    }

    /// First tail and expected output transition of a new point from the measured points around it: the longest
    /// settling and the shortest transition, so that neither the stop nor the step is too short. ramp is in seconds.
    fn guess(&self, state: usize, slew: f64, load: f64, ramp: f64) -> (f64, f64) {
        let around = |index: &[f64], value: f64| -> Vec<f64> {
            let below = index.iter().copied().filter(|point| *point <= value).last();
            let above = index.iter().copied().find(|point| *point >= value);
            below.into_iter().chain(above).collect()
        };
        let (mut tail, mut transition) = (0.0f64, f64::INFINITY);
        for near_slew in around(&self.slews, slew) {
            for near_load in around(&self.loads, load) {
                if let Some((delay, found)) = self.points[state].get(&(near_slew.to_bits(), near_load.to_bits())) {
                    tail = tail.max(1.5 * (delay + 3.0 * found - ramp / 2.0));
                    transition = transition.min(*found);
                }
            }
        }
        if transition.is_finite() {
            (tail.max(START), transition)
        } else {
            (0.0, 0.0)
        }
    }

    fn merge(&mut self, state: usize, slews: &[f64], loads: &[f64], points: &Points) {
        for (slew, row) in slews.iter().zip(points) {
            for (load, value) in loads.iter().zip(row) {
                self.points[state].insert((slew.to_bits(), load.to_bits()), *value);
            }
        }
    }
}

fn merge(surfaces: &mut [Surface], sweep: &Sweep, points: &Points) {
    let surface = surfaces.iter_mut().find(|surface| (surface.cell, surface.arc, surface.output_rising) == (sweep.cell, sweep.arc, sweep.output_rising));
    surface.expect("every sweep has its surface").merge(sweep.state, &sweep.slews, &sweep.loads, points);
}

/// Refinement bound, in library time units where the floor applies.
pub fn refinement_bound(time_unit: f64) -> crate::refine::Bound {
    crate::refine::Bound { share: 0.015, floor: 0.6e-12 / time_unit }
}

type Ran = (Work, Deck, Result<f64>, Result<Measured>);

pub fn characterize(options: &Options) -> Result<Outcome> {
    let chosen = choose(&options.root, &options.cells)?;
    let templates = (Template::read(&options.root.join("decks/arc.sp"))?, Template::read(&options.root.join("decks/capacitance.sp"))?);
    let netlist = kit::read_netlist()?;

    let mut outcome = Outcome::default();
    for corner_name in &options.corners {
        let setting = setting(&chosen, corner_name, &netlist)?;
        let time = setting.kit.header.time_unit;
        let bound = refinement_bound(time);
        let mut lost: BTreeMap<usize, Vec<Miss>> = BTreeMap::new();
        let mut capacitance: Vec<BTreeMap<String, (f64, f64)>> = vec![BTreeMap::new(); setting.cells.len()];

        // base grids
        let mut surfaces = Vec::new();
        for (cell, arcs) in setting.arcs.iter().enumerate() {
            for (arc, found) in arcs.iter().enumerate() {
                for output_rising in [true, false] {
                    let (slews, loads, template) = grid(&setting, cell, found, output_rising)?;
                    surfaces.push(Surface {
                        cell,
                        arc,
                        output_rising,
                        template,
                        kit_slews: slews.clone(),
                        kit_loads: loads.clone(),
                        slews,
                        loads,
                        points: vec![BTreeMap::new(); found.states.len()],
                    });
                }
            }
        }
        let results = run_work(options, &setting, &templates, plan(&setting)?, "base", &mut outcome)?;
        for (item, measured) in settle(&setting, results, &mut lost)? {
            match (item, measured) {
                (Work::Sweep(sweep), Measured::Sweep(points)) => {
                    merge(&mut surfaces, &sweep, &points);
                }
                (Work::Capacitance(found), Measured::Capacitance { rise, fall }) => {
                    let unit = setting.kit.header.capacitance_unit;
                    capacitance[found.cell].insert(found.pin, (rise / unit, fall / unit));
                }
                _ => unreachable!("a deck measures what it was planned for"),
            }
        }

        // refinement passes
        let ramp_per_slew = driver_shape(&setting.kit.header, true)?.last().unwrap().0;
        for pass in 1..=crate::refine::PASSES {
            let mut work = Vec::new();
            let mut asked = Vec::new();
            for (index, surface) in surfaces.iter().enumerate() {
                if lost.contains_key(&surface.cell) {
                    continue;
                }
                let (delay, transition) = surface.tables(time)?;
                let (first, second) = crate::refine::flagged(&[&delay, &transition], bound);
                let new_slews = crate::refine::new_points(&surface.slews, &surface.kit_slews, &first);
                let new_loads = crate::refine::new_points(&surface.loads, &surface.kit_loads, &second);
                if new_slews.is_empty() && new_loads.is_empty() {
                    continue;
                }
                let mut every_load = surface.loads.clone();
                every_load.extend(&new_loads);
                every_load.sort_by(f64::total_cmp);
                for state in 0..surface.points.len() {
                    let sweep = |slews: &[f64], loads: &[f64]| {
                        let mut guesses = Vec::new();
                        for slew in slews {
                            for load in loads {
                                guesses.push(surface.guess(state, *slew, *load, slew * time * ramp_per_slew));
                            }
                        }
                        Work::Sweep(Sweep {
                            cell: surface.cell,
                            arc: surface.arc,
                            state,
                            output_rising: surface.output_rising,
                            slews: slews.to_vec(),
                            loads: loads.to_vec(),
                            guesses,
                        })
                    };
                    if !new_slews.is_empty() {
                        work.push(sweep(&new_slews, &every_load));
                    }
                    if !new_loads.is_empty() {
                        work.push(sweep(&surface.slews, &new_loads));
                    }
                }
                asked.push((index, new_slews, new_loads, delay, transition));
            }
            if work.is_empty() {
                break;
            }
            let results = run_work(options, &setting, &templates, work, &format!("refine{pass}"), &mut outcome)?;
            for (item, measured) in settle(&setting, results, &mut lost)? {
                let (Work::Sweep(sweep), Measured::Sweep(points)) = (item, measured) else { unreachable!("refinement runs sweeps") };
                merge(&mut surfaces, &sweep, &points);
            }

            // keep a new index point only where the simulation confirms the predicted error
            for (index, new_slews, new_loads, delay, transition) in asked {
                let surface = &mut surfaces[index];
                if lost.contains_key(&surface.cell) {
                    continue;
                }
                let old_slews = surface.slews.clone();
                let old_loads = surface.loads.clone();
                let confirmed = |surface: &Surface, slew: f64, load: f64| -> Result<bool> {
                    let (found_delay, found_transition) = surface.slowest(slew, load)?;
                    let (found_delay, found_transition) = (found_delay / time, found_transition / time);
                    Ok(bound.exceeded(delay.at(slew, load) - found_delay, found_delay)
                        || bound.exceeded(transition.at(slew, load) - found_transition, found_transition))
                };
                let mut kept_slews = Vec::new();
                let mut kept_loads = Vec::new();
                for slew in &new_slews {
                    for load in &old_loads {
                        if confirmed(surface, *slew, *load)? {
                            kept_slews.push(*slew);
                        }
                    }
                }
                for load in &new_loads {
                    for slew in &old_slews {
                        if confirmed(surface, *slew, *load)? {
                            kept_loads.push(*load);
                        }
                    }
                }

                // a centre confirms both of its new index points
                for slew in &new_slews {
                    for load in &new_loads {
                        if confirmed(surface, *slew, *load)? {
                            kept_slews.push(*slew);
                            kept_loads.push(*load);
                        }
                    }
                }
                for (index, kept) in [(&mut surface.slews, kept_slews), (&mut surface.loads, kept_loads)] {
                    for point in kept {
                        if !index.contains(&point) {
                            index.push(point);
                        }
                    }
                }
                surface.slews.sort_by(f64::total_cmp);
                surface.loads.sort_by(f64::total_cmp);
            }
        }
        for surface in &surfaces {
            if lost.contains_key(&surface.cell) {
                continue;
            }
            let arc = &setting.arcs[surface.cell][surface.arc];
            let (delay, transition) = surface.tables(time)?;
            let (first, second) = crate::refine::flagged(&[&delay, &transition], bound);
            outcome.refined.push(Refined {
                cell: setting.cells[surface.cell].name.clone(),
                corner: corner_name.clone(),
                arc: format!("{} to {} {}", arc.related_pin, arc.pin, if surface.output_rising { "rise" } else { "fall" }),
                slews: surface.slews.len() - surface.kit_slews.len(),
                loads: surface.loads.len() - surface.kit_loads.len(),
                flagged: first.len() + second.len(),
            });
        }

        let folder = options.build.join("liberty").join(corner_name);
        fs::create_dir_all(&folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
        for (index, cell) in setting.cells.iter().enumerate() {
            let path = folder.join(format!("{}.lib", cell.name));
            if let Some(misses) = lost.remove(&index) {
                let _ = fs::remove_file(&path);
                outcome.misses.extend(misses);
                continue;
            }
            let mine: Vec<&Surface> = surfaces.iter().filter(|surface| surface.cell == index).collect();
            match assemble(&setting, index, &mine, &capacitance[index]) {
                Ok(content) => {
                    let text = writer::library(&setting.kit.header, &content, &command_line(options));
                    fs::write(&path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
                    outcome.written.push(path);
                }
                Err(Error::Run(text)) => {
                    let _ = fs::remove_file(&path);
                    outcome.misses.push(Miss {
                        cell: cell.name.clone(),
                        corner: corner_name.clone(),
                        arc: String::new(),
                        point: String::new(),
                        deck: String::new(),
                        message: text,
                    });
                }
                Err(error) => return Err(error),
            }
        }
    }
    Ok(outcome)
}

fn run_work(options: &Options, setting: &Setting, templates: &(Template, Template), work: Vec<Work>, stage: &str, outcome: &mut Outcome) -> Result<Vec<Ran>> {
    let mut jobs = Vec::new();
    for item in work {
        let deck = deck(setting, &item, &templates.0, &templates.1)?;
        jobs.push((item, deck));
    }
    let results = ngspice::pool(jobs, options.workers, &options.build.join("run"), &setting.corner.name, |folder, (item, deck)| {
        let finished = ngspice::run_deck(folder, &deck);
        let measured = finished.as_ref().map_err(Clone::clone).and_then(|done| measure_work(setting, &item, done, &deck));
        (item, deck, finished.map(|done| done.seconds), measured)
    })?;
    for (item, deck, seconds, _) in &results {
        if let Ok(seconds) = seconds {
            let (cell, points) = match item {
                Work::Sweep(sweep) => (sweep.cell, sweep.slews.len() * sweep.loads.len()),
                Work::Capacitance(found) => (found.cell, 2),
            };
            let cell = setting.cells[cell].name.clone();
            outcome.runs.push(RunRecord { stage: stage.to_string(), cell, corner: setting.corner.name.clone(), deck: deck.name.clone(), points, seconds: *seconds });
        }
    }
    Ok(results)
}

/// The measured decks; a failed one loses its cell, and a setup error stops Tilk.
fn settle(setting: &Setting, results: Vec<Ran>, lost: &mut BTreeMap<usize, Vec<Miss>>) -> Result<Vec<(Work, Measured)>> {
    let mut kept = Vec::new();
    for (item, deck, _, measured) in results {
        let index = match &item {
            Work::Sweep(sweep) => sweep.cell,
            Work::Capacitance(found) => found.cell,
        };
        match measured {
            Ok(values) => kept.push((item, values)),
            Err(Error::Setup(text)) => return setup(text),
            Err(Error::Run(text)) => {
                let (arc, point) = describe(setting, &item, &text);
                lost.entry(index).or_default().push(Miss {
                    cell: setting.cells[index].name.clone(),
                    corner: setting.corner.name.clone(),
                    arc,
                    point,
                    deck: deck.name.clone(),
                    message: text,
                });
            }
        }
    }
    Ok(kept)
}

pub fn command_line(options: &Options) -> String {
    format!("tilk characterize --cells {} --corners {}", options.cells.join(","), options.corners.join(","))
}

fn describe(setting: &Setting, item: &Work, text: &str) -> (String, String) {
    let point = text
        .split_whitespace()
        .skip_while(|word| *word != "point")
        .nth(1)
        .map(|word| word.trim_end_matches(':').to_string())
        .unwrap_or_default();
    match item {
        Work::Sweep(sweep) => {
            let arc = &setting.arcs[sweep.cell][sweep.arc];
            let edge = if sweep.output_rising { "rise" } else { "fall" };
            (format!("{} to {} {edge}", arc.related_pin, arc.pin), point)
        }
        Work::Capacitance(capacitance) => (format!("{} capacitance", capacitance.pin), point),
    }
}

fn grid(setting: &Setting, cell: usize, arc: &Arc, output_rising: bool) -> Result<(Vec<f64>, Vec<f64>, String)> {
    let name = &setting.cells[cell].name;
    let kit_cell = &setting.kit.cells[name];
    let Some(kit_arc) = kit_cell.arcs.iter().find(|kit_arc| kit_arc.pin == arc.pin && kit_arc.related_pin == arc.related_pin) else {
        return setup(format!("{}: the kit has no timing group of {name} {} to {}", setting.kit.path.display(), arc.related_pin, arc.pin));
    };
    let edge = if output_rising { "rise" } else { "fall" };
    let find = |table: String| kit_arc.grids.iter().find(|(kind, _)| *kind == table).map(|(_, grid)| grid);
    let (Some(delay), Some(transition)) = (find(format!("cell_{edge}")), find(format!("{edge}_transition"))) else {
        return setup(format!("{}: {name} {} to {} lacks cell_{edge} or {edge}_transition", setting.kit.path.display(), arc.related_pin, arc.pin));
    };
    if delay.index_1 != transition.index_1 || delay.index_2 != transition.index_2 {
        return setup(format!("{}: {name} cell_{edge} and {edge}_transition have different grids", setting.kit.path.display()));
    }
    Ok((delay.index_1.clone(), delay.index_2.clone(), delay.template.clone()))
}

fn plan(setting: &Setting) -> Result<Vec<Work>> {
    let mut work = Vec::new();
    for (cell, arcs) in setting.arcs.iter().enumerate() {
        for (index, arc) in arcs.iter().enumerate() {
            for output_rising in [true, false] {
                let (slews, loads, _) = grid(setting, cell, arc, output_rising)?;
                for state in 0..arc.states.len() {
                    let guesses = vec![(0.0, 0.0); slews.len() * loads.len()];
                    let sweep = Sweep { cell, arc: index, state, output_rising, slews: slews.clone(), loads: loads.clone(), guesses };
                    work.push(Work::Sweep(sweep));
                }
            }
        }
        for pin in setting.cells[cell].inputs() {
            let Some(arc) = arcs.iter().find(|arc| arc.related_pin == pin) else {
                return setup(format!("{}: input {pin} has no arc to sensitise it", setting.cells[cell].name));
            };
            let (slews, loads, _) = grid(setting, cell, arc, true)?;
            let time = setting.kit.header.time_unit;
            let slew = *slews
                .iter()
                .min_by(|a, b| (*a * time - CAPACITANCE_SLEW).abs().total_cmp(&(*b * time - CAPACITANCE_SLEW).abs()))
                .unwrap();
            work.push(Work::Capacitance(Capacitance { cell, pin, slew, load: loads[0] }));
        }
    }
    Ok(work)
}

fn node(name: &str) -> String {
    name.to_lowercase()
}

fn number(value: f64) -> String {
    format!("{value:e}")
}

/// PWL points of the driver waveform, as (time per unit transition, share of the swing), from the lower slew threshold.
pub fn driver_shape(header: &Header, rising: bool) -> Result<Vec<(f64, f64)>> {
    let waveform = &header.driver_waveform;
    let (lower, upper) = if rising {
        (header.slew_lower_threshold_pct_rise / 100.0, header.slew_upper_threshold_pct_rise / 100.0)
    } else {
        (1.0 - header.slew_upper_threshold_pct_fall / 100.0, 1.0 - header.slew_lower_threshold_pct_fall / 100.0)
    };
    let shares = &waveform.index_2;
    if shares.len() < 2 || shares.windows(2).any(|pair| pair[1] <= pair[0]) {
        return setup(format!("normalized_driver_waveform {}: index_2 is not increasing", waveform.name));
    }
    let mut shape: Option<Vec<(f64, f64)>> = None;
    for (row, times) in waveform.values.iter().enumerate() {
        let at = |share: f64| measure::interpolate(shares, times, share);
        let span = at(upper) - at(lower);
        if span <= 0.0 || times.len() != shares.len() {
            return setup(format!("normalized_driver_waveform {}: row {} is garbled", waveform.name, row + 1));
        }
        let points: Vec<(f64, f64)> = times
            .iter()
            .zip(shares)
            .map(|(time, share)| ((time - times[0]) / span * header.slew_derate_from_library, (share - shares[0]) / (shares[shares.len() - 1] - shares[0])))
            .collect();
        match &shape {
            None => shape = Some(points),
            Some(first) => {
                if first.iter().zip(&points).any(|(a, b)| (a.0 - b.0).abs() > 1e-3 * (1.0 + a.0.abs())) {
                    return setup(format!(
                        "normalized_driver_waveform {} changes shape with the input transition; Tilk drives one shape scaled by it",
                        waveform.name
                    ));
                }
            }
        }
    }
    shape.ok_or_else(|| Error::Setup(format!("normalized_driver_waveform {} has no values", waveform.name)))
}

fn supplies(cell: &Cell, corner: &Corner) -> String {
    let mut lines = Vec::new();
    for pg in &cell.pg_pin {
        let volts = if pg.is_ground() { 0.0 } else { corner.vdd };
        lines.push(format!("v{} {} 0 {volts}", node(&pg.name), node(&pg.name)));
    }
    lines.join("\n")
}

fn sides(state: &BTreeMap<String, bool>, corner: &Corner) -> String {
    state
        .iter()
        .map(|(pin, level)| format!("vside_{} {} 0 {}", node(pin), node(pin), if *level { corner.vdd } else { 0.0 }))
        .collect::<Vec<_>>()
        .join("\n")
}

fn ports(setting: &Setting, cell: usize) -> Result<String> {
    let subcircuit = &setting.subcircuits[cell];
    let known: Vec<&str> = setting.cells[cell]
        .pg_pin
        .iter()
        .map(|pg| pg.name.as_str())
        .chain(setting.cells[cell].pin.iter().map(|pin| pin.name.as_str()))
        .collect();
    for port in &subcircuit.ports {
        if !known.contains(&port.as_str()) {
            return setup(format!("{}: the kit's port {port} is no pin or pg_pin of cells/lpflow.toml", subcircuit.name));
        }
    }
    for name in &known {
        if !subcircuit.ports.iter().any(|port| port == name) {
            return setup(format!("{}: {name} of cells/lpflow.toml is no port of the kit's netlist", subcircuit.name));
        }
    }
    Ok(subcircuit.ports.iter().map(|port| node(port)).collect::<Vec<_>>().join(" "))
}

fn deck(setting: &Setting, item: &Work, sweep_template: &Template, capacitance_template: &Template) -> Result<Deck> {
    let header = &setting.kit.header;
    let corner = &setting.corner;
    let (cell_index, name) = match item {
        Work::Sweep(sweep) => (sweep.cell, {
            let arc = &setting.arcs[sweep.cell][sweep.arc];
            let edge = if sweep.output_rising { "rise" } else { "fall" };
            format!("{}_{}_{}_{edge}_{}", setting.cells[sweep.cell].name, arc.related_pin, arc.pin, sweep.state)
        }),
        Work::Capacitance(capacitance) => (capacitance.cell, format!("{}_{}_capacitance", setting.cells[capacitance.cell].name, capacitance.pin)),
    };
    let cell = &setting.cells[cell_index];
    let netlist_file = format!("{}.spice", cell.name);
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", cell.name.clone());
    values.insert("corner", corner.name.clone());
    values.insert("models", setting.models.display().to_string());
    values.insert("process", corner.process.clone());
    values.insert("netlist", netlist_file.clone());
    values.insert("temp", format!("{}", corner.temp));
    values.insert("supplies", supplies(cell, corner));
    values.insert("ports", ports(setting, cell_index)?);

    let text = match item {
        Work::Sweep(sweep) => {
            let arc = &setting.arcs[sweep.cell][sweep.arc];
            let input_rising = sweep.output_rising == (arc.sense == crate::function::Sense::Positive);
            let shape = driver_shape(header, input_rising)?;
            let (from, to) = if input_rising { (0.0, corner.vdd) } else { (corner.vdd, 0.0) };
            let mut pwl = vec![format!("0 {from} {} {from}", number(START))];
            for (time, share) in shape.iter().skip(1) {
                pwl.push(format!("'{}+slew*{time:.9}' {}", number(START), from + share * (to - from)));
            }
            let ramp = shape.last().unwrap().0;
            let rail = if sweep.output_rising { corner.vdd } else { 0.0 };
            let slews: Vec<String> = sweep.slews.iter().flat_map(|slew| sweep.loads.iter().map(move |_| number(slew * header.time_unit))).collect();
            let loads: Vec<String> = sweep.slews.iter().flat_map(|_| sweep.loads.iter().map(|load| number(load * header.capacitance_unit))).collect();
            let output = node(&arc.pin);
            values.insert("related_pin", arc.related_pin.clone());
            values.insert("pin", arc.pin.clone());
            values.insert("edge", if sweep.output_rising { "cell_rise".into() } else { "cell_fall".into() });
            values.insert("slew0", slews[0].clone());
            values.insert("load0", loads[0].clone());
            values.insert("sides", sides(&arc.states[sweep.state], corner));
            values.insert("input", node(&arc.related_pin));
            values.insert("pwl", pwl.join(" "));
            values.insert("ramp", format!("{ramp:.9}"));
            values.insert("output", output.clone());
            values.insert("slews", slews.join(" "));
            values.insert("loads", loads.join(" "));
            values.insert("width", sweep.loads.len().to_string());
            values.insert("tail", number(START));
            values.insert("tailguesses", sweep.guesses.iter().map(|guess| number(guess.0)).collect::<Vec<_>>().join(" "));
            values.insert("transitionguesses", sweep.guesses.iter().map(|guess| number(guess.1)).collect::<Vec<_>>().join(" "));
            let (lower, upper) = (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise);
            let (lower, upper) = if sweep.output_rising { (lower, upper) } else { (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) };
            values.insert("lower", format!("{}", lower / 100.0 * corner.vdd));
            values.insert("upper", format!("{}", upper / 100.0 * corner.vdd));
            values.insert("tries", TRIES.to_string());
            values.insert("start", number(START));
            values.insert(
                "settled",
                if sweep.output_rising { format!("last > {}", 0.99 * rail) } else { format!("last < {}", 0.01 * corner.vdd) },
            );
            values.insert("near", format!("{}", if sweep.output_rising { 0.98 * corner.vdd } else { 0.02 * corner.vdd }));
            values.insert("probes", format!("v({}) v({output}) i(vload) i(vin)", node(&arc.related_pin)));
            sweep_template.fill(&values)?
        }
        Work::Capacitance(capacitance) => {
            let arcs = &setting.arcs[capacitance.cell];
            let arc = arcs.iter().find(|arc| arc.related_pin == capacitance.pin).unwrap();
            let slew = capacitance.slew * header.time_unit;
            let rise = driver_shape(header, true)?;
            let fall = driver_shape(header, false)?;
            let mut edges = vec![format!("0 0 {} 0", number(START))];
            for (time, share) in rise.iter().skip(1) {
                edges.push(format!("{} {}", number(START + slew * time), share * corner.vdd));
            }
            let second = START + CAPACITANCE_WINDOW;
            edges.push(format!("{} {}", number(second), corner.vdd));
            for (time, share) in fall.iter().skip(1) {
                edges.push(format!("{} {}", number(second + slew * time), corner.vdd * (1.0 - share)));
            }
            values.insert("pin", capacitance.pin.clone());
            values.insert("sides", sides(&arc.states[0], corner));
            values.insert("input", node(&capacitance.pin));
            values.insert("edges", edges.join(" "));
            values.insert("output", node(&arc.pin));
            values.insert("load", number(capacitance.load * header.capacitance_unit));
            values.insert("step", number(slew / 50.0));
            values.insert("stop", number(second + CAPACITANCE_WINDOW));
            values.insert("probes", format!("v({}) v({}) i(vin)", node(&capacitance.pin), node(&arc.pin)));
            capacitance_template.fill(&values)?
        }
    };
    Ok(Deck { name, text, files: vec![(netlist_file, setting.subcircuits[cell_index].text.clone())] })
}

fn thresholds(header: &Header, rising: bool, output: bool) -> Thresholds {
    let delay = match (rising, output) {
        (true, true) => header.output_threshold_pct_rise,
        (false, true) => header.output_threshold_pct_fall,
        (true, false) => header.input_threshold_pct_rise,
        (false, false) => header.input_threshold_pct_fall,
    };
    let (lower, upper) = if rising {
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
    } else {
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    };
    Thresholds { delay: delay / 100.0, lower: lower / 100.0, upper: upper / 100.0 }
}

fn measure_work(setting: &Setting, item: &Work, done: &ngspice::Finished, deck: &Deck) -> Result<Measured> {
    match item {
        Work::Sweep(sweep) => measure_sweep(setting, sweep, done, deck).map(Measured::Sweep),
        Work::Capacitance(capacitance) => measure_capacitance(setting, capacitance, done, deck),
    }
}

fn near(measured: f64, wanted: f64, floor: f64) -> bool {
    (measured - wanted).abs() <= GUARD * wanted.abs() + floor
}

/// What a sweep deck was asked for, in seconds and farads, point k at slews[k / width] and loads[k % width].
#[derive(Debug, Clone)]
pub struct SweepSpec {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub input: String,
    pub output: String,
    pub input_rising: bool,
    pub output_rising: bool,
    pub vdd: f64,
    pub input_thresholds: Thresholds,
    pub output_thresholds: Thresholds,
    pub slew_derate: f64,
}

fn sweep_spec(setting: &Setting, sweep: &Sweep) -> SweepSpec {
    let header = &setting.kit.header;
    let arc = &setting.arcs[sweep.cell][sweep.arc];
    let input_rising = sweep.output_rising == (arc.sense == crate::function::Sense::Positive);
    SweepSpec {
        slews: sweep.slews.iter().map(|slew| slew * header.time_unit).collect(),
        loads: sweep.loads.iter().map(|load| load * header.capacitance_unit).collect(),
        input: format!("v({})", node(&arc.related_pin)),
        output: format!("v({})", node(&arc.pin)),
        input_rising,
        output_rising: sweep.output_rising,
        vdd: setting.corner.vdd,
        input_thresholds: thresholds(header, input_rising, false),
        output_thresholds: thresholds(header, sweep.output_rising, true),
        slew_derate: header.slew_derate_from_library,
    }
}

fn measure_sweep(setting: &Setting, sweep: &Sweep, done: &ngspice::Finished, deck: &Deck) -> Result<Points> {
    measure_points(&done.folder, &done.log, &deck.name, &sweep_spec(setting, sweep))
}

/// Delay and transition of every point of a sweep deck, in seconds. A point whose own waveform shows another
/// input transition or load than requested fails the deck: alterparam can leave a sweep repeating its first point.
pub fn measure_points(folder: &Path, log: &str, deck: &str, spec: &SweepSpec) -> Result<Points> {
    let lines = ngspice::point_lines(log, deck)?;
    let mut points = Vec::new();
    for (row, wanted_slew) in spec.slews.iter().enumerate() {
        let mut values = Vec::new();
        for (column, wanted_load) in spec.loads.iter().enumerate() {
            let index = row * spec.loads.len() + column;
            let Some(line) = lines.iter().find(|line| line.index == index) else {
                return run(format!("{deck}: ngspice stopped before point {index}: {}", ngspice::complaint(log)));
            };
            if !line.settled {
                return run(format!("{deck}: point {index}: the output did not settle by {:.4e} s, after {TRIES} doublings", line.stop));
            }
            let wave = Waveform::read(&folder.join(format!("point{index}")))?;

            // the alterparam guard
            let driven = measure::edge(&wave, &spec.input, spec.input_rising, 0.0, spec.vdd, spec.input_thresholds)?;
            let measured_slew = driven.transition / spec.slew_derate;
            if !near(measured_slew, *wanted_slew, 0.0) {
                return run(format!(
                    "{deck}: point {index}: the input transition measured {measured_slew:.4e} s against {wanted_slew:.4e} s requested"
                ));
            }
            let swing = wave.last(&spec.output)? - wave.column(&spec.output)?[0];
            let end = *wave.time().last().unwrap();
            let measured_load = wave.integral("i(vload)", 0.0, end)? / swing;
            if !near(measured_load, *wanted_load, 1e-17) {
                return run(format!("{deck}: point {index}: the load measured {measured_load:.4e} F against {wanted_load:.4e} F requested"));
            }

            let out = measure::edge(&wave, &spec.output, spec.output_rising, 0.0, spec.vdd, spec.output_thresholds)
                .map_err(|error| Error::Run(format!("point {index}: {error}")))?;
            values.push((out.crossing - driven.crossing, out.transition / spec.slew_derate));
        }
        points.push(values);
    }
    Ok(points)
}

fn measure_capacitance(setting: &Setting, capacitance: &Capacitance, done: &ngspice::Finished, deck: &Deck) -> Result<Measured> {
    let arcs = &setting.arcs[capacitance.cell];
    let arc = arcs.iter().find(|arc| arc.related_pin == capacitance.pin).unwrap();
    if !done.log.contains("tilk capacitance written") {
        return run(format!("{}: ngspice wrote no waveform: {}", deck.name, ngspice::complaint(&done.log)));
    }
    let wave = Waveform::read(&done.folder.join("capacitance"))?;
    let output = format!("v({})", node(&arc.pin));
    let header = &setting.kit.header;
    let ramp = |rising: bool| -> Result<f64> { Ok(capacitance.slew * header.time_unit * driver_shape(header, rising)?.last().unwrap().0) };
    let second = START + CAPACITANCE_WINDOW;
    let (rise, fall) = input_charge(&wave, &output, setting.corner.vdd, (START, START + ramp(true)?), (second, second + ramp(false)?))
        .map_err(|error| Error::Run(format!("{}: {error}", deck.name)))?;
    Ok(Measured::Capacitance { rise, fall })
}

/// rise_capacitance and fall_capacitance in farads: the charge into the pin while it ramps, less the standing
/// current of the state that the edge leads to, over the swing. Each window is (start, end) of one input ramp.
pub fn input_charge(wave: &Waveform, output: &str, vdd: f64, rise: (f64, f64), fall: (f64, f64)) -> Result<(f64, f64)> {
    let end = *wave.time().last().unwrap();
    if !(0.0 <= rise.0 && rise.0 < rise.1 && rise.1 < fall.0 && fall.0 < fall.1 && fall.1 < end) {
        return run(format!("{}: the edges {rise:?} and {fall:?} do not fit in the run of {end:.4e} s", wave.file));
    }

    // each edge must have settled before the next
    for at in [fall.0, end] {
        let volts = wave.value_at(output, at)?;
        if volts.min(vdd - volts) > 0.01 * vdd {
            return run(format!("{}: {output} is at {volts:.4} V at {at:.4e} s, not settled", wave.file));
        }
    }
    // standing currents as means over the last tenth of each settled stretch, which ngspice rings across
    let current = wave.column("i(vin)")?;
    let peak = current.iter().fold(0.0f64, |most, value| most.max(value.abs()));
    let mean = |from: f64, to: f64| -> Result<f64> { Ok(wave.integral("i(vin)", from, to)? / (to - from)) };
    let standing_high = mean(fall.0 - 0.1 * (fall.0 - rise.1), fall.0)?;
    let standing_low = mean(end - 0.1 * (end - fall.1), end)?;
    for standing in [standing_high, standing_low] {
        if standing.abs() > 1e-3 * peak {
            return run(format!("{}: the input current {standing:.3e} A has not settled", wave.file));
        }
    }

    // the source's current counts positive into its own terminal, so a rising pin draws a negative one
    let rising = -(wave.integral("i(vin)", rise.0, rise.1)? - standing_high * (rise.1 - rise.0)) / vdd;
    let falling = (wave.integral("i(vin)", fall.0, fall.1)? - standing_low * (fall.1 - fall.0)) / vdd;
    if rising <= 0.0 || falling <= 0.0 {
        return run(format!("{}: the input charge has the wrong sign (rise {rising:.3e} F, fall {falling:.3e} F)", wave.file));
    }
    Ok((rising, falling))
}

/// Measured tables of one cell, ready to write.
pub struct Content {
    pub cell: Cell,
    pub area: f64,
    pub capacitance: BTreeMap<String, (f64, f64)>,
    pub timing: Vec<Timing>,
    pub max_capacitance: BTreeMap<String, f64>,
    pub max_transition: f64,
}

pub struct Timing {
    pub arc: Arc,
    pub template: String,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

fn assemble(setting: &Setting, index: usize, surfaces: &[&Surface], capacitance: &BTreeMap<String, (f64, f64)>) -> Result<Content> {
    let header = &setting.kit.header;
    let cell = &setting.cells[index];
    let mut timing = Vec::new();
    for (arc_index, arc) in setting.arcs[index].iter().enumerate() {
        let edge = |rising: bool| surfaces.iter().find(|surface| surface.arc == arc_index && surface.output_rising == rising);
        let (Some(rise), Some(fall)) = (edge(true), edge(false)) else {
            return run(format!("{}: {} to {} has no measured table", cell.name, arc.related_pin, arc.pin));
        };
        let (cell_rise, rise_transition) = rise.tables(header.time_unit)?;
        let (cell_fall, fall_transition) = fall.tables(header.time_unit)?;
        timing.push(Timing { arc: arc.clone(), template: rise.template.clone(), cell_rise, cell_fall, rise_transition, fall_transition });
    }
    for pin in cell.inputs() {
        if !capacitance.contains_key(&pin) {
            return run(format!("{}: {pin} has no measured capacitance", cell.name));
        }
    }
    let max_transition = header.default_max_transition;
    let mut max_capacitance = BTreeMap::new();
    for output in cell.outputs() {
        let tables: Vec<&Table> = timing
            .iter()
            .filter(|found| found.arc.pin == output.name)
            .flat_map(|found| [&found.rise_transition, &found.fall_transition])
            .collect();
        let limit = crate::table::max_capacitance(&tables, max_transition, max_transition)
            .map_err(|error| Error::Run(format!("{} {}: max_capacitance: {error}", cell.name, output.name)))?;
        max_capacitance.insert(output.name.clone(), limit);
    }
    Ok(Content { cell: cell.clone(), area: setting.areas[index], capacitance: capacitance.clone(), timing, max_capacitance, max_transition })
}

pub fn write_misses(path: &Path, misses: &[Miss]) -> Result<()> {
    let quote = |text: &str| format!("\"{}\"", text.replace('"', "\"\""));
    let mut text = String::from("cell,corner,arc,point,deck,message\n");
    for miss in misses {
        text += &[&miss.cell, &miss.corner, &miss.arc, &miss.point, &miss.deck, &miss.message].map(|field| quote(field)).join(",");
        text.push('\n');
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

pub fn write_refined(path: &Path, refined: &[Refined]) -> Result<()> {
    let mut text = String::from("cell,corner,arc,added_input_net_transition,added_total_output_net_capacitance,still_flagged\n");
    for record in refined {
        text += &format!("{},{},{},{},{},{}\n", record.cell, record.corner, record.arc, record.slews, record.loads, record.flagged);
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

pub fn write_runs(path: &Path, runs: &[RunRecord]) -> Result<()> {
    let mut text = String::from("stage,cell,corner,deck,points,seconds\n");
    for record in runs {
        text += &format!("{},{},{},{},{},{:.2}\n", record.stage, record.cell, record.corner, record.deck, record.points, record.seconds);
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The input rises over [20 ps, 120 ps] and falls over [2020 ps, 2120 ps] drawing constant currents, and the output
    /// falls and rises after each.
    fn charge_wave(rise_farads: f64, fall_farads: f64, settled: bool) -> Waveform {
        let mut text = String::from(" time v(y) i(vin)\n");
        for step in 0..=4000 {
            let time = step as f64 * 1e-12;
            let inside = |from: f64, to: f64| time > from + 0.5e-12 && time < to - 0.5e-12;
            let current = if inside(20e-12, 120e-12) {
                -rise_farads * 1.8 / 100e-12
            } else if inside(2020e-12, 2120e-12) {
                fall_farads * 1.8 / 100e-12
            } else {
                0.0
            };
            let output = if time < 120e-12 || time >= 2120e-12 { 1.8 } else if settled { 0.0 } else { 0.9 };
            text += &format!("{time:e} {output} {current:e}\n");
        }
        Waveform::parse(&text, "charge.txt").unwrap()
    }

    fn charges(wave: &Waveform) -> Result<(f64, f64)> {
        input_charge(wave, "v(y)", 1.8, (20e-12, 120e-12), (2020e-12, 2120e-12))
    }

    #[test]
    fn rise_and_fall_charges_keep_their_edges() {
        let (rise, fall) = charges(&charge_wave(3e-15, 2e-15, true)).unwrap();
        // the sampled edges of the synthetic current lose 1 ps of each 100 ps window
        assert!((rise - 3e-15).abs() < 0.05e-15 && (fall - 2e-15).abs() < 0.05e-15, "{rise:e} {fall:e}");
        let (rise, fall) = charges(&charge_wave(2e-15, 3e-15, true)).unwrap();
        assert!((rise - 2e-15).abs() < 0.05e-15 && (fall - 3e-15).abs() < 0.05e-15, "{rise:e} {fall:e}");
    }

    #[test]
    fn unsettled_or_backward_charge_fails() {
        assert!(charges(&charge_wave(3e-15, 2e-15, false)).unwrap_err().to_string().contains("not settled"));
        assert!(charges(&charge_wave(-3e-15, 2e-15, true)).unwrap_err().to_string().contains("wrong sign"));
        let wave = charge_wave(3e-15, 2e-15, true);
        assert!(input_charge(&wave, "v(x)", 1.8, (20e-12, 120e-12), (2020e-12, 2120e-12)).is_err());
        assert!(input_charge(&wave, "v(y)", 1.8, (20e-12, 120e-12), (2020e-12, 5e-9)).is_err());
    }

    fn surface(states: Vec<BTreeMap<(u64, u64), (f64, f64)>>) -> Surface {
        Surface {
            cell: 0,
            arc: 0,
            output_rising: true,
            template: "del_1_7_7".into(),
            kit_slews: vec![1.0],
            kit_loads: vec![2.0],
            slews: vec![1.0],
            loads: vec![2.0],
            points: states,
        }
    }

    #[test]
    fn slowest_side_state_keeps_its_own_transition() {
        let key = (1.0f64.to_bits(), 2.0f64.to_bits());
        let quick: BTreeMap<_, _> = [(key, (2e-9, 5e-9))].into();
        let slow: BTreeMap<_, _> = [(key, (3e-9, 1e-9))].into();
        for states in [vec![quick.clone(), slow.clone()], vec![slow.clone(), quick.clone()]] {
            let (delay, transition) = surface(states).tables(1e-9).unwrap();
            assert_eq!((delay.values[0][0], transition.values[0][0]), (3.0, 1.0));
        }
        let missing = surface(vec![slow, BTreeMap::new()]);
        assert!(missing.tables(1e-9).is_err());
    }
}
