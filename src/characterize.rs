use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::PathBuf;

use crate::content;
use crate::deck::{self, driver_shape, Templates};
use crate::error::{setup, Error, Result};
use crate::kit;
use crate::measure::{self, Measured};
use crate::ngspice::{self, Deck};
use crate::plan::{self, Setting, Work};
use crate::records::{Miss, Refined, RunRecord};
use crate::refine::{self, Surface};
use crate::writer;

#[derive(Debug, Clone)]
pub struct Options {
    pub root: PathBuf,
    pub build: PathBuf,
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub workers: usize,
}

#[derive(Debug, Default)]
pub struct Outcome {
    pub written: Vec<PathBuf>,
    pub misses: Vec<Miss>,
    pub runs: Vec<RunRecord>,
    pub refined: Vec<Refined>,
}

type Ran = (Work, Deck, Result<f64>, Result<Measured>);

pub fn characterize(options: &Options) -> Result<Outcome> {
    let chosen = plan::choose(&options.root, &options.cells)?;
    let templates = Templates::read(&options.root)?;
    let netlist = kit::read_netlist()?;

    // every corner's kit header and grids, so that a bad one stops Tilk before any run
    let mut settings = Vec::new();
    for corner_name in &options.corners {
        settings.push(plan::setting(&chosen, corner_name, &netlist)?);
    }

    let mut outcome = Outcome::default();
    for setting in &settings {
        let corner_name = &setting.corner.name;
        let time = setting.kit.header.time_unit;
        let bound = refine::bound(time);
        let mut lost: BTreeMap<usize, Vec<Miss>> = BTreeMap::new();
        let mut capacitance: Vec<BTreeMap<String, (f64, f64)>> = vec![BTreeMap::new(); setting.cells.len()];

        // base grids
        let mut surfaces = Vec::new();
        for (cell, arcs) in setting.arcs.iter().enumerate() {
            for (arc, found) in arcs.iter().enumerate() {
                for output_rising in [true, false] {
                    surfaces.push(Surface::new(cell, arc, output_rising, plan::grid(setting, cell, found, output_rising)?, found.states.len()));
                }
            }
        }
        let results = run_work(options, setting, &templates, plan::plan(setting)?, "base", &mut outcome)?;
        for (item, measured) in settle(setting, results, &mut lost)? {
            match (item, measured) {
                (Work::Sweep(sweep), Measured::Sweep(points)) => refine::merge(&mut surfaces, &sweep, &points),
                (Work::Capacitance(found), Measured::Capacitance { rise, fall }) => {
                    let unit = setting.kit.header.capacitance_unit;
                    capacitance[found.cell].insert(found.pin, (rise / unit, fall / unit));
                }
                _ => unreachable!("a deck measures what it was planned for"),
            }
        }

        // refinement passes
        let ramp_per_slew = driver_shape(&setting.kit.header, true)?.last().unwrap().0;
        for pass in 1..=refine::PASSES {
            let mut work = Vec::new();
            let mut asked = Vec::new();
            for (index, surface) in surfaces.iter().enumerate() {
                if lost.contains_key(&surface.cell) {
                    continue;
                }
                if let Some((question, sweeps)) = surface.ask(index, bound, time, ramp_per_slew)? {
                    asked.push(question);
                    work.extend(sweeps);
                }
            }
            if work.is_empty() {
                break;
            }
            let results = run_work(options, setting, &templates, work, &format!("refine{pass}"), &mut outcome)?;
            for (item, measured) in settle(setting, results, &mut lost)? {
                let (Work::Sweep(sweep), Measured::Sweep(points)) = (item, measured) else { unreachable!("refinement runs sweeps") };
                refine::merge(&mut surfaces, &sweep, &points);
            }
            for question in &asked {
                let surface = &mut surfaces[question.surface];
                if !lost.contains_key(&surface.cell) {
                    surface.keep(question, bound, time)?;
                }
            }
        }

        // places still flagged after the last pass, simulated and judged against the specification's bound
        let mut places = vec![Vec::new(); surfaces.len()];
        let mut work = Vec::new();
        for (index, surface) in surfaces.iter().enumerate() {
            if !lost.contains_key(&surface.cell) {
                places[index] = surface.unresolved(bound, time)?;
                if !places[index].is_empty() {
                    work.extend(surface.place_sweeps(&places[index], time, ramp_per_slew));
                }
            }
        }
        if !work.is_empty() {
            let results = run_work(options, setting, &templates, work, "unresolved", &mut outcome)?;
            for (item, measured) in settle(setting, results, &mut lost)? {
                let (Work::Sweep(sweep), Measured::Sweep(points)) = (item, measured) else { unreachable!("unresolved places run sweeps") };
                refine::merge(&mut surfaces, &sweep, &points);
            }
        }
        let mut left_out: BTreeSet<(usize, usize)> = BTreeSet::new();
        for (index, surface) in surfaces.iter().enumerate() {
            if lost.contains_key(&surface.cell) {
                continue;
            }
            let arc = &setting.arcs[surface.cell][surface.arc];
            let (delay, transition) = surface.tables(time)?;
            let (first, second) = refine::flagged(&[&delay, &transition], bound);
            let worst = surface.judge(&places[index], time)?;
            if worst.as_ref().is_some_and(|worst| worst.missed()) {
                left_out.insert((surface.cell, surface.arc));
            }
            outcome.refined.push(Refined {
                cell: setting.cells[surface.cell].name.clone(),
                corner: corner_name.clone(),
                arc: format!("{} to {} {}", arc.related_pin, arc.pin, if surface.output_rising { "rise" } else { "fall" }),
                slews: surface.slews.len() - surface.kit_slews.len(),
                loads: surface.loads.len() - surface.kit_loads.len(),
                flagged: first.len() + second.len(),
                places: places[index].len(),
                worst,
            });
        }

        // libraries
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
            let dropped: Vec<usize> = left_out.iter().filter(|(found, _)| *found == index).map(|(_, arc)| *arc).collect();
            match content::assemble(setting, index, &mine, &capacitance[index], &dropped) {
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

fn run_work(options: &Options, setting: &Setting, templates: &Templates, work: Vec<Work>, stage: &str, outcome: &mut Outcome) -> Result<Vec<Ran>> {
    let mut jobs = Vec::new();
    for item in work {
        let deck = deck::deck(setting, &item, templates)?;
        jobs.push((item, deck));
    }
    let results = ngspice::pool(jobs, options.workers, &options.build.join("run"), &setting.corner.name, |folder, (item, deck)| {
        let finished = ngspice::run_deck(folder, &deck);
        let measured = finished.as_ref().map_err(Clone::clone).and_then(|done| measure::measure(setting, &item, done, &deck));
        (item, deck, finished.map(|done| done.seconds), measured)
    })?;
    for (item, deck, seconds, _) in &results {
        if let Ok(seconds) = seconds {
            let points = match item {
                Work::Sweep(sweep) => sweep.slews.len() * sweep.loads.len(),
                Work::Capacitance(_) => 2,
            };
            let cell = setting.cells[item.cell()].name.clone();
            outcome.runs.push(RunRecord { stage: stage.to_string(), cell, corner: setting.corner.name.clone(), deck: deck.name.clone(), points, seconds: *seconds });
        }
    }
    Ok(results)
}

// a failed deck loses its cell, and a setup error stops Tilk
fn settle(setting: &Setting, results: Vec<Ran>, lost: &mut BTreeMap<usize, Vec<Miss>>) -> Result<Vec<(Work, Measured)>> {
    let mut kept = Vec::new();
    for (item, deck, _, measured) in results {
        let index = item.cell();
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
