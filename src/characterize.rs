use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::PathBuf;

use crate::cells::Cell;
use crate::content;
use crate::deck::{self, driver_shape, piece_mark, Templates};
use crate::error::{setup, Error, Result};
use crate::kit;
use crate::measure::{self, Measured};
use crate::ngspice;
use crate::plan::{self, CellDeck, Setting, Work};
use crate::records::{Miss, Refined, RunRecord};
use crate::refine::{self, Surface};
use crate::views;
use crate::writer;

#[derive(Debug, Clone)]
pub struct Options {
    pub root: PathBuf,
    pub build: PathBuf,
    // each corner with its own cells
    pub at: Vec<(String, Vec<String>)>,
    pub workers: usize,
}

#[derive(Debug, Default)]
pub struct Outcome {
    pub written: Vec<PathBuf>,
    pub misses: Vec<Miss>,
    pub runs: Vec<RunRecord>,
    pub refined: Vec<Refined>,
}

// each piece of a deck that ran, with the deck's name and what the piece measured
type Ran = (Work, String, Result<Measured>);

pub fn characterize(options: &Options) -> Result<Outcome> {
    let templates = Templates::read(&options.root)?;
    let netlist = kit::read_netlist()?;

    // every corner's kit header and grids, so that a bad one stops Tilk before any run
    let mut settings = Vec::new();
    for (corner_name, cells) in &options.at {
        settings.push(plan::setting(&plan::choose(&options.root, cells)?, corner_name, &netlist)?);
    }

    // corners run at once and share the workers, so that no worker waits at the end of a corner's stage
    let slots = ngspice::Slots::new(options.workers);
    let found: Vec<Result<Outcome>> = std::thread::scope(|scope| {
        let handles: Vec<_> = settings.iter().map(|setting| scope.spawn(|| corner(options, setting, &templates, &slots))).collect();
        handles.into_iter().map(|handle| handle.join().expect("a corner's thread ends without a panic")).collect()
    });
    let mut outcome = Outcome::default();
    for one in found {
        let one = one?;
        outcome.written.extend(one.written);
        outcome.misses.extend(one.misses);
        outcome.runs.extend(one.runs);
        outcome.refined.extend(one.refined);
    }
    Ok(outcome)
}

fn corner(options: &Options, setting: &Setting, templates: &Templates, slots: &ngspice::Slots) -> Result<Outcome> {
    let mut outcome = Outcome::default();
    let corner_name = &setting.corner.name;
    let time = setting.kit.header.time_unit;
    let bound = refine::bound(time);
    let mut lost: BTreeMap<usize, Vec<Miss>> = BTreeMap::new();
    let mut measures: Vec<content::Measures> = (0..setting.cells.len()).map(|_| content::Measures::default()).collect();

    // base grids
    let mut surfaces = Vec::new();
    for (cell, arcs) in setting.arcs.iter().enumerate() {
        for (arc, found) in arcs.iter().enumerate() {
            for output_rising in [true, false] {
                surfaces.push(Surface::new(cell, arc, output_rising, plan::grid(setting, cell, found, output_rising)?, found.states.len()));
            }
        }
    }
    let results = run_work(options, setting, templates, slots, plan::plan(setting)?, "base", &mut outcome)?;
    for (item, measured) in settle(setting, results, &mut lost)? {
        match (item, measured) {
            (Work::Sweep(sweep), Measured::Sweep(points, energies)) => refine::merge(&mut surfaces, &sweep, &points, &energies),
            (Work::Capacitance(found), Measured::Capacitance { rise, fall }) => {
                let unit = setting.kit.header.capacitance_unit;
                measures[found.cell].capacitance.insert(found.pin, (rise / unit, fall / unit));
            }
            (Work::Leakage(found), Measured::Leakage(powers)) => {
                measures[found.cell].leakage = found.states.into_iter().zip(powers).collect();
            }
            (Work::InputPower(found), Measured::InputPower(energies)) => measures[found.cell].input_power.push((found, energies)),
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
        let results = run_work(options, setting, templates, slots, work, &format!("refine{pass}"), &mut outcome)?;
        for (item, measured) in settle(setting, results, &mut lost)? {
            let (Work::Sweep(sweep), Measured::Sweep(points, energies)) = (item, measured) else { unreachable!("refinement runs sweeps") };
            refine::merge(&mut surfaces, &sweep, &points, &energies);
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
        let results = run_work(options, setting, templates, slots, work, "unresolved", &mut outcome)?;
        for (item, measured) in settle(setting, results, &mut lost)? {
            let (Work::Sweep(sweep), Measured::Sweep(points, energies)) = (item, measured) else { unreachable!("unresolved places run sweeps") };
            refine::merge(&mut surfaces, &sweep, &points, &energies);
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

    // libraries, then the views read back from them
    let folder = options.build.join("liberty").join(corner_name);
    fs::create_dir_all(&folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    for (index, cell) in setting.cells.iter().enumerate() {
        let path = folder.join(format!("{}.lib", cell.name));
        if let Some(misses) = lost.remove(&index) {
            let _ = fs::remove_file(&path);
            views::remove(&options.build, corner_name, &cell.name);
            outcome.misses.extend(misses);
            continue;
        }
        let mine: Vec<&Surface> = surfaces.iter().filter(|surface| surface.cell == index).collect();
        let dropped: Vec<usize> = left_out.iter().filter(|(found, _)| *found == index).map(|(_, arc)| *arc).collect();
        match content::assemble(setting, index, &mine, &measures[index], &dropped) {
            Ok(content) => {
                let text = writer::library(&setting.kit.header, &content, &command_line(&cell.name, corner_name))?;
                fs::write(&path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
                outcome.written.push(path);
            }
            Err(Error::Run(text)) => {
                let _ = fs::remove_file(&path);
                views::remove(&options.build, corner_name, &cell.name);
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
    let written: Vec<Cell> = setting.cells.iter().filter(|cell| outcome.written.contains(&views::library_path(&options.build, corner_name, &cell.name))).cloned().collect();
    outcome.written.extend(views::write(&options.build, corner_name, &written, &setting.kit, &views::read_kit_verilog()?)?);
    Ok(outcome)
}

// the Verilog models and plots of libraries already written, each corner's cells as given
pub fn write_views(options: &Options) -> Result<Vec<PathBuf>> {
    let kit_verilog = views::read_kit_verilog()?;
    let mut written = Vec::new();
    for (corner_name, cells) in &options.at {
        let chosen = plan::choose(&options.root, cells)?;
        let names: Vec<&str> = cells.iter().map(String::as_str).collect();
        let kit = crate::header::read_kit(&crate::header::liberty_path(corner_name)?, &names)?;
        written.extend(views::write(&options.build, corner_name, &chosen, &kit, &kit_verilog)?);
    }
    Ok(written)
}

// cost of a point of each cell: its measured seconds at this corner where every cell has some, else its device count
fn rates(cells: &[String], devices: &[usize], corner: &str, runs: &[RunRecord]) -> Vec<f64> {
    let measured: Vec<Option<f64>> = cells
        .iter()
        .map(|name| {
            let mine: Vec<&RunRecord> = runs.iter().filter(|run| &run.cell == name && run.corner == corner).collect();
            let points: usize = mine.iter().map(|run| run.points).sum();
            (points > 0).then(|| mine.iter().map(|run| run.seconds).sum::<f64>() / points as f64)
        })
        .collect();
    if measured.iter().all(Option::is_some) {
        measured.into_iter().flatten().collect()
    } else {
        devices.iter().map(|count| *count as f64).collect()
    }
}

// the costliest decks go first, so that no long one starts last
fn longest_first(decks: &mut [CellDeck], rates: &[f64]) {
    let cost = |deck: &CellDeck| rates[deck.cell] * deck.points() as f64;
    decks.sort_by(|a, b| cost(b).total_cmp(&cost(a)));
}

fn run_work(options: &Options, setting: &Setting, templates: &Templates, slots: &ngspice::Slots, work: Vec<Work>, stage: &str, outcome: &mut Outcome) -> Result<Vec<Ran>> {
    let total: usize = work.iter().map(Work::points).sum();
    let mut decks = plan::cell_decks(work, stage, plan::most_points(total, options.workers, options.at.len()));
    let cells: Vec<String> = setting.cells.iter().map(|cell| cell.name.clone()).collect();
    let devices: Vec<usize> = setting.subcircuits.iter().map(|subcircuit| subcircuit.devices()).collect();
    longest_first(&mut decks, &rates(&cells, &devices, &setting.corner.name, &outcome.runs));
    let mut jobs = Vec::new();
    for cell_deck in decks {
        let deck = deck::cell_deck(setting, &cell_deck, templates)?;
        jobs.push((cell_deck, deck));
    }
    let results = ngspice::pool(jobs, options.workers, slots, &options.build.join("run").join(&setting.corner.name), &setting.corner.name, |folder, (cell_deck, deck)| {
        let finished = ngspice::run_deck(folder, &deck);
        let measured: Vec<Result<Measured>> = cell_deck
            .pieces
            .iter()
            .enumerate()
            .map(|(index, item)| finished.as_ref().map_err(Clone::clone).and_then(|done| measure::measure(setting, item, done, &deck, &piece_mark(index))))
            .collect();
        let reruns = |done: &ngspice::Finished| -> Result<u32> {
            let mut count = 0;
            for (index, item) in cell_deck.pieces.iter().enumerate() {
                let log = ngspice::section_log(&done.log, &piece_mark(index));
                count += match item {
                    Work::Sweep(_) => ngspice::point_lines(&log, &deck.name)?.iter().map(|line| line.tries).sum(),
                    Work::InputPower(_) => crate::power::edge_lines(&log, &deck.name)?.iter().map(|line| line.tries).sum(),
                    Work::Capacitance(_) | Work::Leakage(_) => 0,
                };
            }
            Ok(count)
        };
        let ran = finished.and_then(|done| Ok((done.seconds, reruns(&done)?)));
        (cell_deck, deck, ran, measured)
    })?;
    let mut pieces = Vec::new();
    for (cell_deck, deck, ran, measured) in results {
        if let Ok((seconds, reruns)) = ran {
            let cell = setting.cells[cell_deck.cell].name.clone();
            let points = cell_deck.points();
            outcome.runs.push(RunRecord { stage: stage.to_string(), cell, corner: setting.corner.name.clone(), deck: deck.name.clone(), points, reruns, seconds });
        }
        for (item, measured) in cell_deck.pieces.into_iter().zip(measured) {
            pieces.push((item, deck.name.clone(), measured));
        }
    }
    Ok(pieces)
}

// a failed deck loses its cell, and a setup error stops Tilk
fn settle(setting: &Setting, results: Vec<Ran>, lost: &mut BTreeMap<usize, Vec<Miss>>) -> Result<Vec<(Work, Measured)>> {
    let mut kept = Vec::new();
    for (item, deck, measured) in results {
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
                    deck,
                    message: text,
                });
            }
        }
    }
    Ok(kept)
}

// the base decks of every corner with their netlists, split as a run on the same workers would split them, to be
// run by hand, and a deck that only loads the models
pub fn write_decks(options: &Options) -> Result<Vec<PathBuf>> {
    let templates = Templates::read(&options.root)?;
    let netlist = kit::read_netlist()?;
    let mut written = Vec::new();
    for (corner_name, cells) in &options.at {
        let setting = plan::setting(&plan::choose(&options.root, cells)?, corner_name, &netlist)?;
        let folder = options.build.join("decks").join(corner_name);
        fs::create_dir_all(&folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
        let mut values = BTreeMap::new();
        values.insert("corner", corner_name.clone());
        values.insert("models", kit::model_block(&setting.models, &setting.corner.process)?);
        let path = folder.join("model_load.sp");
        let text = deck::Template::read(&options.root.join("decks/model_load.sp"))?.fill(&values)?;
        fs::write(&path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;

        let work = plan::plan(&setting)?;
        let total: usize = work.iter().map(Work::points).sum();
        for cell_deck in plan::cell_decks(work, "base", plan::most_points(total, options.workers, options.at.len())) {
            let deck = deck::cell_deck(&setting, &cell_deck, &templates)?;
            for (name, text) in &deck.files {
                fs::write(folder.join(name), text).map_err(|error| Error::Setup(format!("{}: {error}", folder.join(name).display())))?;
            }
            let path = folder.join(format!("{}.sp", deck.name));
            fs::write(&path, &deck.text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
            written.push(path);
        }
    }
    Ok(written)
}

// the run that remakes one library alone, which no other cell or corner of a run changes
pub fn command_line(cell: &str, corner: &str) -> String {
    format!("tilk characterize --cells {cell} --corners {corner}")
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
        Work::Leakage(_) => ("leakage_power".into(), point),
        Work::InputPower(power) => (format!("{} internal_power when {}", power.pin, crate::function::when(&power.held)), point),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::plan::{Capacitance, Leakage};

    fn run(cell: &str, corner: &str, points: usize, seconds: f64) -> RunRecord {
        RunRecord { stage: "base".into(), cell: cell.into(), corner: corner.into(), deck: "d".into(), points, reruns: 0, seconds }
    }

    #[test]
    fn rates_are_measured_only_where_every_cell_has_runs() {
        let cells = ["a".to_string(), "b".to_string()];
        let runs = [run("a", "tt", 10, 2.0), run("a", "tt", 10, 4.0), run("b", "tt", 5, 5.0), run("b", "ss", 5, 50.0)];
        assert_eq!(rates(&cells, &[3, 72], "tt", &runs), vec![0.3, 1.0]);
        assert_eq!(rates(&cells, &[3, 72], "tt", &runs[..2]), vec![3.0, 72.0]);
        assert_eq!(rates(&cells, &[3, 72], "ff", &runs), vec![3.0, 72.0]);
    }

    #[test]
    fn costliest_deck_first_in_both_orders() {
        let leakage = |cell: usize| Work::Leakage(Leakage { cell, states: vec![Default::default(); 4] });
        let capacitance = Work::Capacitance(Capacitance { cell: 0, pin: "A".into(), slew: 0.05, load: 0.0005 });
        let deck = |pieces: Vec<Work>| CellDeck { cell: pieces[0].cell(), stage: "base".into(), part: 0, pieces };
        // cell 0 at 1 a point and cell 1 at 10: four states cost 4 and 40, two capacitance points 2
        let (first, second, third) = (deck(vec![leakage(0)]), deck(vec![leakage(1)]), deck(vec![capacitance.clone()]));
        for mut decks in [vec![first.clone(), second.clone(), third.clone()], vec![third.clone(), second.clone(), first.clone()]] {
            longest_first(&mut decks, &[1.0, 10.0]);
            let cells: Vec<(usize, usize)> = decks.iter().map(|deck| (deck.cell, deck.points())).collect();
            assert_eq!(cells, vec![(1, 4), (0, 4), (0, 2)]);
        }
    }
}
