use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::coupling::{self, Crossings, Found, Goal, SearchRun};
use crate::deck::{self, edge_shape, node, Template};
use crate::error::{run, setup, Error, Result};
use crate::function::Sense;
use crate::ngspice::{self, Deck, Slots};
use crate::plan::{self, Setting};
use crate::waveform::{self, Waveform};

pub const XS: [f64; 3] = [0.1, 0.25, 0.5];
// the second and the fifth input transition of the kit grid, and its fifth load
pub const SLEW_INDICES: [usize; 2] = [1, 4];
pub const LOAD_INDEX: usize = 4;
// the aggressor's transition as a share of the victim's uncoupled one
pub const SHARES: [f64; 2] = [1.0, 0.25];
// t0 is where the uncoupled victim has moved this share of V from its rail, and a run has settled within it of the
// other rail
pub const START_SHARE: f64 = 0.01;
// the earliest aggressor starts at least this long after time zero
const GUARD: f64 = 10e-12;
// first tail of the uncoupled run after the input's ramp, doubled until the victim settles
const FIRST_TAIL: f64 = 2e-9;
const TRIES: u32 = 6;
// a crossing of the deck and Tilk's of the same waveform agree to this share of the time
const SAME_TIME: f64 = 1e-6;

/// One victim configuration of a cell's data arc at a corner: the victim's edge, its ground and coupling capacitance,
/// the driver's input transition and the aggressor's share of the victim's transition.
#[derive(Debug, Clone, PartialEq)]
pub struct Configuration {
    pub name: String,
    pub rising: bool,
    pub x: f64,
    pub slew: f64,
    pub ground: f64,
    pub coupling: f64,
    pub share: f64,
}

impl Configuration {
    // one of the k table: x of the total, the kit's slew index counted from 0
    pub fn of_table(rising: bool, x: f64, slew_index: usize, slew: f64, total: f64, share: f64) -> Configuration {
        let name = format!("{}_x{}_s{}_a{}", if rising { "rise" } else { "fall" }, x, slew_index + 1, share);
        Configuration { name, rising, x, slew, ground: (1.0 - x) * total, coupling: x * total, share }
    }

    pub fn name(&self) -> String {
        self.name.clone()
    }

    pub fn total(&self) -> f64 {
        self.ground + self.coupling
    }

    pub fn ground(&self) -> f64 {
        self.ground
    }

    pub fn coupling(&self) -> f64 {
        self.coupling
    }
}

/// A choice of configurations for both edges: x, the slew index from 0 and the aggressor's share, for the named cells
/// or, with none named, for every cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Pick {
    pub cells: Vec<String>,
    pub x: f64,
    pub slew_index: usize,
    pub share: f64,
}

impl Pick {
    // [CELL,...=]X:SLEW:SHARE, SLEW counted from 1 as the kit's index
    pub fn parse(text: &str) -> Result<Pick> {
        let garbled = || Error::Setup(format!("--pick takes [CELL,...=]X:SLEW:SHARE, not {text}"));
        let (cells, rest) = match text.split_once('=') {
            Some((cells, rest)) => (cells.split(',').filter(|cell| !cell.is_empty()).map(str::to_string).collect(), rest),
            None => (Vec::new(), text),
        };
        let [x, slew, share] = rest.split(':').collect::<Vec<_>>()[..] else { return Err(garbled()) };
        let x: f64 = x.parse().map_err(|_| garbled())?;
        let slew: usize = slew.parse().map_err(|_| garbled())?;
        let share: f64 = share.parse().map_err(|_| garbled())?;
        if !XS.contains(&x) || !SLEW_INDICES.contains(&(slew.wrapping_sub(1))) || !SHARES.contains(&share) {
            return setup(format!("--pick {text}: x is one of {XS:?}, the slew index 2 or 5 and the share 1 or 0.25"));
        }
        Ok(Pick { cells, x, slew_index: slew - 1, share })
    }
}

/// The data arc: the one from A, under its one side state.
pub fn data_arc(setting: &Setting, cell: usize) -> Result<crate::function::Arc> {
    let name = &setting.cells[cell].name;
    let arcs: Vec<_> = setting.arcs[cell].iter().filter(|arc| arc.related_pin == "A").collect();
    let [arc] = arcs.as_slice() else { return setup(format!("{name}: a victim is driven through one arc from A, and the cell has {}", arcs.len())) };
    if arc.states.len() != 1 {
        return setup(format!("{name}: the arc from A has {} side states, and a victim takes one", arc.states.len()));
    }
    Ok((*arc).clone())
}

/// The configurations of a cell at a corner: every edge, x, slew and share, or only the picked ones.
pub fn configurations(setting: &Setting, cell: usize, picks: &[Pick]) -> Result<Vec<Configuration>> {
    let arc = data_arc(setting, cell)?;
    let header = &setting.kit.header;
    let mut found = Vec::new();
    for rising in [true, false] {
        let (slews, loads, _) = plan::grid(setting, cell, &arc, rising)?;
        let name = &setting.cells[cell].name;
        let (Some(load), true) = (loads.get(LOAD_INDEX), SLEW_INDICES.iter().all(|index| *index < slews.len())) else {
            return setup(format!("{name}: the kit grid of A to {} is smaller than a victim needs", arc.pin));
        };
        for x in XS {
            for slew_index in SLEW_INDICES {
                for share in SHARES {
                    let wanted = picks.is_empty()
                        || picks.iter().any(|pick| {
                            (pick.cells.is_empty() || pick.cells.contains(&setting.cells[cell].name)) && pick.x == x && pick.slew_index == slew_index && pick.share == share
                        });
                    if wanted {
                        let (slew, total) = (slews[slew_index] * header.time_unit, load * header.capacitance_unit);
                        found.push(Configuration::of_table(rising, x, slew_index, slew, total, share));
                    }
                }
            }
        }
    }
    Ok(found)
}

pub struct Templates {
    pub victim: Template,
    pub search: Template,
    pub grounded: Template,
    pub bisection: Template,
}

impl Templates {
    pub fn read(root: &Path) -> Result<Templates> {
        let read = |name: &str| Template::read(&root.join("decks").join(name));
        Ok(Templates { victim: read("victim.sp")?, search: read("victim_search.sp")?, grounded: read("victim_grounded.sp")?, bisection: read("bisection.sp")? })
    }
}

/// Levels of the victim in its mirrored frame, where it always rises from 0 to vdd.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Frame {
    pub rising: bool,
    pub vdd: f64,
    pub level: f64,
    pub half: f64,
    pub margin: f64,
    pub start: f64,
    pub settled: f64,
    pub lower: f64,
    pub upper: f64,
}

impl Frame {
    pub fn of(setting: &Setting, rising: bool, margin: f64) -> Frame {
        let header = &setting.kit.header;
        let vdd = setting.corner.vdd;
        let (theta, lower, upper) = if rising {
            (header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
        } else {
            (100.0 - header.output_threshold_pct_fall, 100.0 - header.slew_upper_threshold_pct_fall, 100.0 - header.slew_lower_threshold_pct_fall)
        };
        Frame {
            rising,
            vdd,
            level: theta / 100.0 * vdd,
            half: 0.5 * vdd,
            margin: margin * vdd,
            start: START_SHARE * vdd,
            settled: (1.0 - START_SHARE) * vdd,
            lower: lower / 100.0 * vdd,
            upper: upper / 100.0 * vdd,
        }
    }

    // the victim as the frame sees it
    pub fn seen(&self, values: &[f64]) -> Vec<f64> {
        values.iter().map(|value| if self.rising { *value } else { self.vdd - value }).collect()
    }
}

/// What a victim deck needs besides its text: the nodes, the frame, the input's edge and the bisection's plan.
#[derive(Debug, Clone)]
pub struct VictimDeck {
    pub deck: Deck,
    pub related: String,
    pub output: String,
    pub frame: Frame,
    pub input_rising: bool,
    pub input_level: f64,
    pub plan: coupling::Plan,
    pub searches: Vec<String>,
}

fn number(value: f64) -> String {
    format!("{value:e}")
}

/// The searches of a deck: both for the k tables; the path design runs each alone, at its own input transition, or
/// neither, for the uncoupled run alone.
pub const BOTH: [&str; 2] = ["setup", "hold"];

pub fn victim_deck(setting: &Setting, cell: usize, configuration: &Configuration, margin: f64, searches: &[&str], templates: &Templates) -> Result<VictimDeck> {
    if let Some(stranger) = searches.iter().find(|label| !BOTH.contains(label)) {
        return setup(format!("no search {stranger}: a victim deck runs setup, hold or both"));
    }
    let header = &setting.kit.header;
    let corner = &setting.corner;
    let the_cell = &setting.cells[cell];
    let arc = data_arc(setting, cell)?;
    let frame = Frame::of(setting, configuration.rising, margin);
    let input_rising = match arc.sense {
        Sense::Positive => configuration.rising,
        Sense::Negative => !configuration.rising,
    };
    let vdd = corner.vdd;
    let input_level = if input_rising { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall } / 100.0 * vdd;
    let related = node(&arc.related_pin);
    let output = node(&arc.pin);
    let seen = if configuration.rising { format!("v({output})") } else { format!("{vdd} - v({output})") };

    // the input: the driver shape scaled by the transition, from a start that the deck may move later
    let shape = edge_shape(header)?;
    let (from, to) = if input_rising { (0.0, vdd) } else { (vdd, 0.0) };
    let mut times = vec![(0.0, from, 0.0), (0.0, from, 1.0)];
    for (time, share) in shape.iter().skip(1) {
        times.push((configuration.slew * time, from + (to - from) * share, 1.0));
    }
    let input_ramp = times.last().map(|point| point.0).unwrap_or(0.0);
    let start = GUARD + input_ramp;
    let initial: Vec<String> = times.iter().map(|(time, level, moved)| format!("{} {}", number(time + start * moved), number(*level))).collect();
    let mut inputs = vec![format!("vin_{related} {related} 0 pwl({})", initial.join(" "))];
    for (pin, high) in &arc.states[0] {
        inputs.push(format!("vin_{0} {0} 0 {1}", node(pin), if *high { vdd } else { 0.0 }));
    }

    // searches and bisections
    let plan = coupling::plan(configuration.ground(), configuration.coupling())?;
    let search = |label: &str, goal: Goal, crossing: &str| -> Result<String> {
        if !searches.contains(&label) {
            return Ok(format!("* no {label} search in this deck\nlet found_{label} = 0\nlet extreme_{label} = 0"));
        }
        let (aggressor_from, aggressor_to) = match (goal, configuration.rising) {
            (Goal::Largest, true) | (Goal::Smallest, false) => (vdd, 0.0),
            (Goal::Largest, false) | (Goal::Smallest, true) => (0.0, vdd),
        };
        let values = BTreeMap::from([
            ("label", label.to_string()),
            ("sign", if goal == Goal::Largest { "1" } else { "-1" }.to_string()),
            ("aggressor_from", number(aggressor_from)),
            ("aggressor_to", number(aggressor_to)),
            ("crossing", crossing.to_string()),
            ("coarse", coupling::COARSE.to_string()),
            ("golden", coupling::GOLDEN.to_string()),
            ("ratio", format!("{:.17}", coupling::GOLDEN_RATIO)),
            ("seen", seen.clone()),
            ("related", related.clone()),
            ("output", output.clone()),
            ("input_edge", if input_rising { "rise" } else { "fall" }.to_string()),
            ("tries", TRIES.to_string()),
        ]);
        templates.search.fill(&values)
    };
    let grounded_values = BTreeMap::from([("seen", seen.clone()), ("related", related.clone()), ("input_edge", if input_rising { "rise" } else { "fall" }.to_string())]);
    let grounded = templates.grounded.fill(&grounded_values)?;

    let netlist_file = format!("{}.spice", the_cell.name);
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", the_cell.name.clone());
    values.insert("related_pin", arc.related_pin.clone());
    values.insert("pin", arc.pin.clone());
    values.insert("edge", if configuration.rising { "rising" } else { "falling" }.to_string());
    values.insert("x", format!("{}", configuration.x));
    values.insert("slew", number(configuration.slew));
    values.insert("share", format!("{}", configuration.share));
    values.insert("corner", corner.name.clone());
    values.insert("models", crate::kit::model_block(&setting.models, &corner.process)?);
    values.insert("netlist", netlist_file.clone());
    values.insert("temp", format!("{}", corner.temp));
    values.insert("supplies", deck::supplies(the_cell, corner));
    values.insert("inputs", inputs.join("\n"));
    values.insert("ports", deck::ports(setting, cell)?);
    values.insert("output", output.clone());
    values.insert("related", related.clone());
    values.insert("cg", number(configuration.ground()));
    values.insert("cc", number(configuration.coupling()));
    values.insert("vdd", number(vdd));
    values.insert("half", number(frame.half));
    values.insert("level", number(frame.level));
    values.insert("margin", number(frame.margin));
    values.insert("start_level", number(frame.start));
    values.insert("settled_level", number(frame.settled));
    values.insert("lower", number(frame.lower));
    values.insert("upper", number(frame.upper));
    values.insert("input_level", number(input_level));
    values.insert("input_edge", if input_rising { "rise" } else { "fall" }.to_string());
    values.insert("guard", number(GUARD));
    values.insert("start", number(start));
    values.insert("input_times", times.iter().map(|(time, level, _)| format!("{} {}", number(*time), number(*level))).collect::<Vec<_>>().join(" "));
    values.insert("input_mask", times.iter().map(|(_, _, moved)| format!("{moved} 0")).collect::<Vec<_>>().join(" "));
    values.insert("input_ramp", number(input_ramp));
    values.insert("first_step", number(configuration.slew.min(FIRST_TAIL) / 40.0));
    values.insert("tail", number(FIRST_TAIL));
    values.insert("tries", TRIES.to_string());
    values.insert("seen", seen.clone());
    values.insert("setup", search("setup", Goal::Largest, "last")?);
    values.insert("hold", search("hold", Goal::Smallest, "first")?);
    values.insert("bisection_setup", coupling::bisection_section(&templates.bisection, "setup", &plan, &grounded)?);
    values.insert("bisection_hold", coupling::bisection_section(&templates.bisection, "hold", &plan, &grounded)?);
    let text = templates.victim.fill(&values)?;
    let name = format!("{}_{}_{}", the_cell.name, corner.name, configuration.name());
    Ok(VictimDeck {
        deck: Deck { name, text, files: vec![(netlist_file, setting.subcircuits[cell].simulated.clone())] },
        related,
        output,
        frame,
        input_rising,
        input_level,
        plan,
        searches: searches.iter().map(|label| label.to_string()).collect(),
    })
}

/// The values that a deck printed after an echo line, as "name = value" lines.
fn printed(lines: &[&str], at: usize, names: &[&str], deck: &str) -> Result<Vec<f64>> {
    names
        .iter()
        .enumerate()
        .map(|(offset, name)| {
            let line = lines.get(at + 1 + offset).map(|line| line.trim()).unwrap_or("");
            match line.strip_prefix(name).and_then(|rest| rest.trim_start().strip_prefix('=')).map(|rest| rest.trim().parse::<f64>()) {
                Some(Ok(value)) if value.is_finite() => Ok(value),
                _ => run(format!("{deck}: log line {} is not {name} = a number: {line}", at + 2 + offset)),
            }
        })
        .collect()
}

/// The uncoupled run as the deck measured it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Uncoupled {
    pub start: f64,
    pub stop: f64,
    pub tin: f64,
    pub t50: f64,
    pub t0: f64,
    pub tlow: f64,
    pub thigh: f64,
    pub tsettle: f64,
}

impl Uncoupled {
    pub fn transition(&self) -> f64 {
        self.thigh - self.tlow
    }
}

/// One coupled run as the deck printed it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PrintedRun {
    pub offset: f64,
    pub delay: f64,
    pub tin: f64,
    pub first: f64,
    pub last: f64,
    pub count: usize,
    pub excursion: f64,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct VictimLog {
    pub uncoupled: Option<Uncoupled>,
    pub searches: BTreeMap<String, Vec<PrintedRun>>,
    pub ended: Vec<String>,
    pub unsettled: Option<String>,
    pub finished: bool,
}

pub fn read_log(log: &str, deck: &str) -> Result<VictimLog> {
    let complaint = ngspice::complaint(log);
    if complaint != "no error line in the log" {
        return run(format!("{deck}: {complaint}"));
    }
    let lines: Vec<&str> = log.lines().collect();
    let mut found = VictimLog::default();
    for (at, line) in lines.iter().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["tilk", "uncoupled"] if found.uncoupled.is_none() => {
                let [start, stop, tin, t50, t0, tlow, thigh, tsettle] = printed(&lines, at, &["start", "stop", "tin", "t50", "t0", "tlow", "thigh", "tsettle"], deck)?[..] else { unreachable!() };
                found.uncoupled = Some(Uncoupled { start, stop, tin, t50, t0, tlow, thigh, tsettle });
            }
            ["tilk", "search", label, "run", index] => {
                let runs = found.searches.entry(label.to_string()).or_default();
                if found.ended.iter().any(|ended| ended == label) || index.parse::<usize>() != Ok(runs.len()) {
                    return run(format!("{deck}: log line {} is out of order: {}", at + 1, line.trim()));
                }
                let [offset, delay, tin, first, last, count, excursion] = printed(&lines, at, &["offset", "delay", "tin", "first", "last", "count", "excursion"], deck)?[..] else { unreachable!() };
                if count < 1.0 || count.fract() != 0.0 {
                    return run(format!("{deck}: log line {} gives {count} crossings", at + 7));
                }
                runs.push(PrintedRun { offset, delay, tin, first, last, count: count as usize, excursion });
            }
            ["tilk", "search", label, "end"] if !found.ended.iter().any(|ended| ended == label) => found.ended.push(label.to_string()),
            ["tilk", "unsettled", rest @ ..] => found.unsettled = Some(rest.join(" ")),
            ["tilk", "victim", "end"] => found.finished = true,
            ["tilk", "coupled" | "bisection", ..] => {}
            ["tilk", ..] => return run(format!("{deck}: log line {} is garbled: {}", at + 1, line.trim())),
            _ => {}
        }
    }
    if !found.finished {
        return run(format!("{deck}: the deck did not end"));
    }
    Ok(found)
}

pub fn same_time(deck_time: f64, own: f64, what: &str, deck: &str) -> Result<()> {
    if (deck_time - own).abs() <= SAME_TIME * own.abs().max(deck_time.abs()) + 1e-18 {
        Ok(())
    } else {
        run(format!("{deck}: the deck's {what} {deck_time:.9e} s differs from {own:.9e} s measured on its waveform"))
    }
}

fn first_crossing(time: &[f64], values: &[f64], level: f64, rising: bool, what: &str, file: &str) -> Result<f64> {
    match waveform::crossings(time, values, level, rising).first() {
        Some(found) => Ok(*found),
        None => run(format!("{file}: {what} never crosses {level:.4} V")),
    }
}

/// The coupled transition of the victim seen rising: for the last crossing, the last upper crossing and the last lower
/// crossing before it; for the first, the first lower crossing and the first upper crossing after it.
pub fn coupled_transition(time: &[f64], seen: &[f64], frame: &Frame, last: bool, file: &str) -> Result<f64> {
    let lowers = waveform::crossings(time, seen, frame.lower, true);
    let uppers = waveform::crossings(time, seen, frame.upper, true);
    let found = if last {
        uppers.last().and_then(|upper| lowers.iter().rev().find(|lower| *lower <= upper).map(|lower| upper - lower))
    } else {
        lowers.first().and_then(|lower| uppers.iter().find(|upper| *upper >= lower).map(|upper| upper - lower))
    };
    found.ok_or_else(|| Error::Run(format!("{file}: the victim does not cross both slew thresholds")))
}

/// One search's result against its configuration.
#[derive(Debug, Clone, PartialEq)]
pub struct SearchResult {
    pub label: String,
    // the run of the extreme, counted from 0 in its search
    pub index: usize,
    pub offset: f64,
    pub delay: f64,
    pub transition: f64,
    pub k_delay: f64,
    pub pinned: bool,
    pub k_charge: f64,
    pub crossings: usize,
    pub excursion: f64,
    pub runs: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub configuration: Configuration,
    pub uncoupled: Option<Uncoupled>,
    pub uncoupled_delay: f64,
    pub uncoupled_transition: f64,
    pub aggressor_transition: f64,
    // (label, offsets and delays of its runs) for the plots
    pub runs: Vec<(String, Vec<SearchRun>)>,
    pub searches: Vec<(String, Found<SearchResult>)>,
}

/// Reads and checks what a victim deck left in its folder, and replays its searches and bisections.
pub fn measure(folder: &Path, victim: &VictimDeck, configuration: &Configuration, log: &str) -> Result<Outcome> {
    let deck = &victim.deck.name;
    let frame = &victim.frame;
    let found = read_log(log, deck)?;
    let output = format!("v({})", victim.output);
    let input = format!("v({})", victim.related);
    let read = |name: &str| Waveform::read(&folder.join(name));

    // the uncoupled run, measured again
    let Some(uncoupled) = found.uncoupled else {
        let reason = found.unsettled.clone().map(|what| format!("the {what} did not settle")).unwrap_or("no uncoupled run".into());
        let searches = victim.searches.iter().map(|label| (label.clone(), Found::Miss(reason.clone()))).collect();
        return Ok(Outcome { configuration: configuration.clone(), uncoupled: None, uncoupled_delay: f64::NAN, uncoupled_transition: f64::NAN, aggressor_transition: f64::NAN, runs: Vec::new(), searches });
    };
    let wave = read("uncoupled")?;
    let time = wave.time();
    let seen = frame.seen(wave.column(&output)?);
    let file = &wave.file;
    let tin = first_crossing(time, wave.column(&input)?, victim.input_level, victim.input_rising, "the input", file)?;
    let own = [
        ("input crossing", uncoupled.tin, tin),
        ("50 percent crossing", uncoupled.t50, first_crossing(time, &seen, frame.half, true, "the victim", file)?),
        ("t0", uncoupled.t0, first_crossing(time, &seen, frame.start, true, "the victim", file)?),
        ("lower crossing", uncoupled.tlow, first_crossing(time, &seen, frame.lower, true, "the victim", file)?),
        ("upper crossing", uncoupled.thigh, first_crossing(time, &seen, frame.upper, true, "the victim", file)?),
    ];
    for (what, printed, measured) in own {
        same_time(printed, measured, what, deck)?;
    }
    let uncoupled_delay = first_crossing(time, &seen, frame.level, true, "the victim", file)? - tin;
    let swing = frame.vdd / (frame.upper - frame.lower);
    let ramp = configuration.share * uncoupled.transition() * swing;
    // the range and the aggressor's place from the deck's own numbers, which its runs were set from, once they have been
    // held to the waveform above
    let reference = Reference { t0: own[2].2, t50: uncoupled.t50, range: uncoupled.transition() * swing + ramp, aggressor_transition: configuration.share * uncoupled.transition() };

    let mut outcome = Outcome {
        configuration: configuration.clone(),
        uncoupled: Some(uncoupled),
        uncoupled_delay,
        uncoupled_transition: own[4].2 - own[3].2,
        aggressor_transition: configuration.share * uncoupled.transition(),
        runs: Vec::new(),
        searches: Vec::new(),
    };
    for (label, goal, last) in [("setup", Goal::Largest, true), ("hold", Goal::Smallest, false)] {
        if !victim.searches.iter().any(|ran| ran == label) {
            continue;
        }
        let printed_runs = found.searches.get(label).cloned().unwrap_or_default();
        outcome.runs.push((label.to_string(), printed_runs.iter().map(|one| SearchRun { offset: one.offset, delay: one.delay }).collect()));
        let result = search_result(folder, victim, label, goal, last, &reference, &printed_runs, &found, log)?;
        outcome.searches.push((label.to_string(), result));
    }
    Ok(outcome)
}

/// The uncoupled run as Tilk measured it, which every coupled run is held to.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reference {
    pub t0: f64,
    pub t50: f64,
    pub range: f64,
    pub aggressor_transition: f64,
}

/// The aggressor of a run: at its rail at time zero, one 50 percent crossing in its direction at the given time, and
/// its transition between the slew thresholds as given.
pub fn check_aggressor(wave: &Waveform, frame: &Frame, rising: bool, half_at: f64, transition: f64, what: &str, deck: &str) -> Result<()> {
    let values = wave.column("v(aggressor)")?;
    let from = if rising { 0.0 } else { frame.vdd };
    if (values[0] - from).abs() > 1e-6 * frame.vdd {
        return run(format!("{deck}: the {what} starts at {:.6} V, not at its rail {from} V, so its ramp began before time zero", values[0]));
    }
    let half = coupling::crossing_once(wave, "v(aggressor)", frame.vdd / 2.0, rising)?;
    same_time(half, half_at, &format!("{what}'s 50 percent crossing"), deck)?;
    let (lower, upper) = if rising { (frame.lower, frame.upper) } else { (frame.vdd - frame.lower, frame.vdd - frame.upper) };
    let start = coupling::crossing_once(wave, "v(aggressor)", lower, rising)?;
    let end = coupling::crossing_once(wave, "v(aggressor)", upper, rising)?;
    same_time(start + transition, end, &format!("{what}'s end of transition"), deck)
}

#[allow(clippy::too_many_arguments)]
fn search_result(
    folder: &Path,
    victim: &VictimDeck,
    label: &str,
    goal: Goal,
    last: bool,
    reference: &Reference,
    printed_runs: &[PrintedRun],
    found: &VictimLog,
    log: &str,
) -> Result<Found<SearchResult>> {
    let (range, t0) = (reference.range, reference.t0);
    let deck = &victim.deck.name;
    let frame = &victim.frame;
    let output = format!("v({})", victim.output);
    if let Some(what) = &found.unsettled {
        if what.starts_with(label) || !found.ended.iter().any(|ended| ended == label) {
            return Ok(Found::Miss(format!("the {what} did not settle")));
        }
    }
    if !found.ended.iter().any(|ended| ended == label) {
        return run(format!("{deck}: the {label} search did not end"));
    }

    // every run measured again on its waveform, the aggressor too
    let aggressor_rising = frame.rising != (goal == Goal::Largest);
    for (index, one) in printed_runs.iter().enumerate() {
        let wave = Waveform::read(&folder.join(format!("{label}_run{index}")))?;
        let seen = frame.seen(wave.column(&output)?);
        let what = |thing: &str| format!("{label} run {index} {thing}");
        let tin = first_crossing(wave.time(), wave.column(&format!("v({})", victim.related))?, victim.input_level, victim.input_rising, "the input", &wave.file)?;
        same_time(one.tin, tin, &what("input crossing"), deck)?;
        check_aggressor(&wave, frame, aggressor_rising, reference.t50 + one.offset, reference.aggressor_transition, &what("aggressor"), deck)?;
        let Found::Value(crossings) = coupling::margin_crossings(wave.time(), &seen, frame.level, frame.margin) else {
            return run(format!("{deck}: {label} run {index} has no crossing on its waveform"));
        };
        same_time(one.first, crossings.first, &what("first crossing"), deck)?;
        same_time(one.last, crossings.last, &what("last crossing"), deck)?;
        let used = if last { crossings.last } else { crossings.first };
        same_time(one.tin + one.delay, used, &what(if last { "delay to the last crossing" } else { "delay to the first crossing" }), deck)?;
        if one.count != crossings.count || (one.excursion - crossings.excursion).abs() > 1e-6 * frame.vdd {
            return run(format!(
                "{deck}: {label} run {index}: the deck counts {} crossings and an excursion of {:.6} V, its waveform {} and {:.6} V",
                one.count, one.excursion, crossings.count, crossings.excursion
            ));
        }
    }

    // the search and the bisection replayed
    let runs: Vec<SearchRun> = printed_runs.iter().map(|one| SearchRun { offset: one.offset, delay: one.delay }).collect();
    let extreme = match coupling::replay_search(range, goal, &runs, deck)? {
        Found::Value(extreme) => extreme,
        Found::Miss(reason) => return Ok(Found::Miss(reason)),
    };
    let trace = coupling::trace(log, deck, label)?;
    same_time(trace.coupled, extreme.delay, &format!("{label} coupled delay"), deck)?;
    let factor = match coupling::replay(&victim.plan, &trace, deck)? {
        Found::Value(factor) => factor,
        Found::Miss(reason) => return Ok(Found::Miss(reason)),
    };

    // the extreme's own figures from its waveform
    let wave = Waveform::read(&folder.join(format!("{label}_run{}", extreme.index)))?;
    let seen = frame.seen(wave.column(&output)?);
    let Found::Value(Crossings { first, last: latest, count, excursion }) = coupling::margin_crossings(wave.time(), &seen, frame.level, frame.margin) else {
        return run(format!("{deck}: the {label} extreme has no crossing"));
    };
    let tin = printed_runs[extreme.index].tin;
    let t_theta = if last { latest } else { first };
    let transition = coupled_transition(wave.time(), &seen, frame, last, &wave.file)?;
    let k_charge = match coupling::charge_factor(&wave, &output, "v(aggressor)", frame.rising, frame.vdd, t0, t_theta)? {
        Found::Value(charge) => charge.k,
        Found::Miss(reason) => return Ok(Found::Miss(reason)),
    };
    Ok(Found::Value(SearchResult {
        label: label.to_string(),
        index: extreme.index,
        offset: extreme.offset,
        delay: t_theta - tin,
        transition,
        k_delay: factor.k,
        pinned: factor.pinned,
        k_charge,
        crossings: count,
        excursion,
        runs: runs.len() + factor.runs.len(),
    }))
}

// outputs

// the folders are Outputs' miller and plots
pub fn table_path(miller: &Path, corner: &str, cell: &str) -> PathBuf {
    miller.join(corner).join(format!("{cell}.csv"))
}

pub fn runs_path(miller: &Path, corner: &str, cell: &str) -> PathBuf {
    miller.join(corner).join(format!("{cell}_runs.csv"))
}

pub fn plot_path(plots: &Path, corner: &str, cell: &str) -> PathBuf {
    plots.join(corner).join(format!("{cell}_coupling.svg"))
}

// every search of the configurations whose uncoupled run was measured
pub fn curves(outcomes: &[Outcome]) -> Vec<crate::plot::CouplingCurve> {
    let mut found = Vec::new();
    for outcome in outcomes.iter().filter(|outcome| outcome.uncoupled.is_some()) {
        for (label, runs) in &outcome.runs {
            found.push(crate::plot::CouplingCurve {
                configuration: outcome.configuration.name(),
                search: label.clone(),
                rising: outcome.configuration.rising,
                uncoupled_delay: outcome.uncoupled_delay,
                runs: runs.iter().map(|one| (one.offset, one.delay)).collect(),
            });
        }
    }
    found
}

pub fn misses_path(miller: &Path) -> PathBuf {
    miller.join("misses.csv")
}

pub const TABLE_HEADER: &str = "configuration,edge,x,input_transition,aggressor_transition,aggressor,search,offset,coupled_delay,coupled_transition,uncoupled_delay,k_delay,pinned,k_charge,crossings,excursion,runs,miss";

pub fn table(outcomes: &[Outcome]) -> String {
    let mut text = format!("{TABLE_HEADER}\n");
    for outcome in outcomes {
        let configuration = &outcome.configuration;
        for (label, found) in &outcome.searches {
            let aggressor = if label == "setup" { "opposite" } else { "same" };
            let head = format!(
                "{},{},{},{:.6e},{:.6e},{aggressor},{label}",
                configuration.name(),
                if configuration.rising { "rise" } else { "fall" },
                configuration.x,
                configuration.slew,
                outcome.aggressor_transition
            );
            match found {
                Found::Value(result) => {
                    let _ = writeln!(
                        text,
                        "{head},{:.6e},{:.6e},{:.6e},{:.6e},{:.4},{},{:.4},{},{:.6},{},",
                        result.offset,
                        result.delay,
                        result.transition,
                        outcome.uncoupled_delay,
                        result.k_delay,
                        if result.pinned { "pinned" } else { "no" },
                        result.k_charge,
                        result.crossings,
                        result.excursion,
                        result.runs
                    );
                }
                Found::Miss(reason) => {
                    let _ = writeln!(text, "{head},,,,{:.6e},,,,,,,{}", outcome.uncoupled_delay, reason.replace(',', ";"));
                }
            }
        }
    }
    text
}

pub fn runs_table(outcomes: &[Outcome]) -> String {
    let mut text = String::from("configuration,search,run,offset,delay\n");
    for outcome in outcomes {
        for (label, runs) in &outcome.runs {
            for (index, one) in runs.iter().enumerate() {
                let _ = writeln!(text, "{},{label},{index},{:.9e},{:.9e}", outcome.configuration.name(), one.offset, one.delay);
            }
        }
    }
    text
}

/// A miss of one search: cell, corner, configuration, search and reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub corner: String,
    pub configuration: String,
    pub search: String,
    pub reason: String,
}

impl Miss {
    // its row on signoff/pending
    pub fn key(&self) -> String {
        format!("own:victim:{}/{}/{}/{}", self.cell, self.corner, self.configuration, self.search)
    }
}

pub fn misses_table(misses: &[Miss]) -> String {
    let mut text = String::from("cell,corner,configuration,search,reason\n");
    for miss in misses {
        let _ = writeln!(text, "{},{},{},{},{}", miss.cell, miss.corner, miss.configuration, miss.search, miss.reason.replace(',', ";"));
    }
    text
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).map_err(|error| Error::Setup(format!("{}: {error}", parent.display())))?;
    }
    fs::write(path, text).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

// a k_delay and its configuration
pub type Kept = (f64, String);

/// The cell's largest setup k_delay and smallest hold k_delay at a corner, with their configurations: report figures,
/// never applied to a net.
pub fn extremes(outcomes: &[Outcome]) -> (Option<Kept>, Option<Kept>) {
    let mut largest: Option<Kept> = None;
    let mut smallest: Option<Kept> = None;
    for outcome in outcomes {
        for (label, found) in &outcome.searches {
            let Found::Value(result) = found else { continue };
            let entry = (result.k_delay, outcome.configuration.name());
            if label == "setup" && largest.as_ref().is_none_or(|kept| result.k_delay > kept.0) {
                largest = Some(entry);
            } else if label == "hold" && smallest.as_ref().is_none_or(|kept| result.k_delay < kept.0) {
                smallest = Some(entry);
            }
        }
    }
    (largest, smallest)
}

pub struct Job {
    pub corner: usize,
    pub cell: usize,
    pub configuration: Configuration,
}

/// Runs every configuration of the chosen cells at each corner, writes the k tables, the runs and the misses.
/// What a run of the victims gives: report lines, the misses, the failures, and the key prefix of each configuration
/// that ran, for the pending list.
pub struct Ran {
    pub lines: Vec<String>,
    pub misses: Vec<Miss>,
    // decks whose log or waveforms disagree with Tilk's measure, which fail the run
    pub failures: Vec<String>,
    pub configurations: Vec<String>,
}

pub fn run_all(root: &Path, build: &Path, at: &[(String, Vec<String>)], picks: &[Pick], margin: f64, workers: usize) -> Result<Ran> {
    if !(margin > 0.0 && margin < 0.5) {
        return setup(format!("a noise margin of {margin} of V is no margin"));
    }
    let outputs = Outputs::of(build, margin);
    let templates = Templates::read(root)?;
    let netlist = crate::kit::read_netlist()?;
    let mut settings = Vec::new();
    for (corner, cells) in at {
        settings.push(plan::setting(&plan::choose(root, cells)?, corner, &netlist)?);
    }
    let mut jobs = Vec::new();
    let mut ran = Vec::new();
    for (corner, setting) in settings.iter().enumerate() {
        for cell in 0..setting.cells.len() {
            for configuration in configurations(setting, cell, picks)? {
                ran.push(format!("own:victim:{}/{}/{}/", setting.cells[cell].name, setting.corner.name, configuration.name()));
                jobs.push(Job { corner, cell, configuration });
            }
        }
    }
    // the costliest cells first, so that none starts last
    jobs.sort_by_key(|job| std::cmp::Reverse(settings[job.corner].subcircuits[job.cell].devices()));

    // a deck that ngspice could not run is a miss of its configuration; a deck whose log or waveforms disagree with
    // Tilk's measure of them fails the run, since no measured figure stands behind it
    let slots = Slots::new(workers);
    let folder = outputs.miller.join("run");
    let finished = ngspice::pool(jobs, workers, &slots, &folder, "victims", |folder, job| -> (usize, usize, Result<Outcome>) {
        let setting = &settings[job.corner];
        let result = victim_deck(setting, job.cell, &job.configuration, margin, &BOTH, &templates).and_then(|victim| match ngspice::run_deck(folder, &victim.deck) {
            Ok(done) => measure(folder, &victim, &job.configuration, &done.log),
            Err(Error::Run(text)) => Ok(missed(&job.configuration, &BOTH, &format!("the deck failed: {text}"))),
            Err(error) => Err(error),
        });
        (job.corner, job.cell, result)
    })?;

    let mut grouped: BTreeMap<(usize, usize), Vec<Outcome>> = BTreeMap::new();
    let mut misses = Vec::new();
    let mut failures = Vec::new();
    for (corner, cell, result) in finished {
        let setting = &settings[corner];
        match result {
            Ok(outcome) => grouped.entry((corner, cell)).or_default().push(outcome),
            Err(Error::Setup(text)) => return setup(text),
            Err(Error::Run(text)) => failures.push(format!("{} at {}: {text}", setting.cells[cell].name, setting.corner.name)),
        }
    }
    let mut lines = Vec::new();
    for ((corner, cell), mut outcomes) in grouped {
        let setting = &settings[corner];
        let (cell_name, corner_name) = (&setting.cells[cell].name, &setting.corner.name);
        outcomes.sort_by_key(|outcome| outcome.configuration.name());
        write(&table_path(&outputs.miller, corner_name, cell_name), &table(&outcomes))?;
        write(&runs_path(&outputs.miller, corner_name, cell_name), &runs_table(&outcomes))?;
        let curves = curves(&outcomes);
        if curves.is_empty() {
            lines.push(format!("{corner_name} {cell_name}: no coupling plot, since no configuration has an uncoupled run"));
        } else {
            let path = plot_path(&outputs.plots, corner_name, cell_name);
            crate::plot::write_coupling(cell_name, corner_name, &curves, &path)?;
            crate::plot::check_coupling(&path, &curves)?;
        }
        let mut events = 0;
        for outcome in &outcomes {
            for (label, found) in &outcome.searches {
                lines.push(match found {
                    Found::Value(result) => format!(
                        "{corner_name} {cell_name} {} {label}: k_delay {:.3}{}, k_charge {:.3}, delay {:.1} ps against {:.1} ps uncoupled, {} crossing{}, excursion {:.0} mV",
                        outcome.configuration.name(),
                        result.k_delay,
                        if result.pinned { " pinned" } else { "" },
                        result.k_charge,
                        result.delay * 1e12,
                        outcome.uncoupled_delay * 1e12,
                        result.crossings,
                        if result.crossings == 1 { "" } else { "s" },
                        result.excursion * 1e3
                    ),
                    Found::Miss(reason) => format!("{corner_name} {cell_name} {} {label}: a miss: {reason}", outcome.configuration.name()),
                });
                match found {
                    Found::Value(result) if result.crossings > 1 => events += 1,
                    Found::Value(_) => {}
                    Found::Miss(reason) => misses.push(Miss {
                        cell: cell_name.clone(),
                        corner: corner_name.clone(),
                        configuration: outcome.configuration.name(),
                        search: label.clone(),
                        reason: reason.clone(),
                    }),
                }
            }
        }
        let (largest, smallest) = extremes(&outcomes);
        let shown = |found: &Option<Kept>| found.as_ref().map(|(k, name)| format!("{k:.3} ({name})")).unwrap_or("none".into());
        lines.push(format!(
            "{corner_name} {cell_name}: {} configurations, largest setup k_delay {}, smallest hold k_delay {}, {events} searches with a noise event",
            outcomes.len(),
            shown(&largest),
            shown(&smallest)
        ));
    }
    misses.sort_by(|a, b| (&a.corner, &a.cell, &a.configuration, &a.search).cmp(&(&b.corner, &b.cell, &b.configuration, &b.search)));
    write(&misses_path(&outputs.miller), &misses_table(&misses))?;
    Ok(Ran { lines, misses, failures, configurations: ran })
}

// the searches of a configuration whose deck gave no measurement
pub fn missed(configuration: &Configuration, searches: &[&str], reason: &str) -> Outcome {
    Outcome {
        configuration: configuration.clone(),
        uncoupled: None,
        uncoupled_delay: f64::NAN,
        uncoupled_transition: f64::NAN,
        aggressor_transition: f64::NAN,
        runs: Vec::new(),
        searches: searches.iter().map(|label| (label.to_string(), Found::Miss(reason.to_string()))).collect(),
    }
}

/// Where a run's tables and plots go: build/miller and build/plots at the noise margin of the plan, and folders of
/// their own at any other, so that a margin study never takes the place of the k tables.
pub struct Outputs {
    pub miller: PathBuf,
    pub plots: PathBuf,
}

impl Outputs {
    pub fn of(build: &Path, margin: f64) -> Outputs {
        if margin == coupling::NOISE_MARGIN {
            Outputs { miller: build.join("miller"), plots: build.join("plots") }
        } else {
            let tag = format!("margin_{margin}");
            Outputs { miller: build.join("miller").join(&tag), plots: build.join("plots").join(&tag) }
        }
    }
}

/// What signoff/pending says of a run's misses: a miss with its row stands as listed, one without fails, and a row of a
/// configuration that ran and met must go; rows of configurations that did not run are not judged.
#[derive(Debug, Default, PartialEq)]
pub struct Listing {
    pub listed: Vec<(String, String)>,
    pub unlisted: Vec<String>,
    pub stale: Vec<String>,
    pub not_judged: Vec<String>,
}

pub fn listing(misses: &[Miss], ran: &[String], rows: &[crate::pending::Row]) -> Listing {
    let mut found = Listing::default();
    for miss in misses {
        match rows.iter().find(|row| row.key == miss.key()) {
            Some(row) => found.listed.push((miss.key(), row.reason.clone())),
            None => found.unlisted.push(miss.key()),
        }
    }
    for row in rows.iter().filter(|row| row.key.starts_with("own:victim:")) {
        if !ran.iter().any(|prefix| row.key.starts_with(prefix.as_str())) {
            found.not_judged.push(row.key.clone());
        } else if !misses.iter().any(|miss| miss.key() == row.key) {
            found.stale.push(row.key.clone());
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn picks_on_the_command_line() {
        assert_eq!(Pick::parse("0.25:2:0.25").unwrap(), Pick { cells: Vec::new(), x: 0.25, slew_index: 1, share: 0.25 });
        assert_eq!(Pick::parse("inv,buf=0.5:5:1").unwrap(), Pick { cells: vec!["inv".into(), "buf".into()], x: 0.5, slew_index: 4, share: 1.0 });
        for garbled in ["0.3:2:0.25", "0.25:3:0.25", "0.25:0:0.25", "0.25:2:0.5", "0.25:2", "a:b:c", ""] {
            assert!(Pick::parse(garbled).is_err(), "{garbled}");
        }
    }

    fn log() -> String {
        let mut text = String::from("Circuit: victim\ntilk uncoupled\nstart = 1e-11\nstop = 3e-9\ntin = 5e-11\nt50 = 1.5e-10\nt0 = 1e-10\ntlow = 1.2e-10\nthigh = 1.8e-10\ntsettle = 3e-10\n");
        for label in ["setup", "hold"] {
            for index in 0..2 {
                text += &format!("tilk search {label} run {index}\noffset = {index}e-11\ndelay = 1e-10\ntin = 5e-11\nfirst = 1.5e-10\nlast = 1.5e-10\ncount = 1\nexcursion = 0\n");
            }
            text += &format!("tilk search {label} end\n");
        }
        text + "tilk bisection setup run 0\nkfactor = -3\ndelay = 1e-11\ntilk victim end\n"
    }

    #[test]
    fn a_victim_log_and_its_garbled_forms() {
        let found = read_log(&log(), "deck").unwrap();
        assert_eq!(found.uncoupled.unwrap().transition(), 1.8e-10 - 1.2e-10);
        assert_eq!(found.searches["setup"].len(), 2);
        assert_eq!(found.searches["hold"][1].offset, 1e-11);
        assert_eq!(found.ended, vec!["setup".to_string(), "hold".to_string()]);
        for (from, to) in [
            ("tilk victim end\n", ""),
            ("tilk search setup run 1", "tilk search setup run 2"),
            ("count = 1\nexcursion = 0\ntilk search setup end", "count = 1.5\nexcursion = 0\ntilk search setup end"),
            ("tin = 5e-11\nt50", "tin = x\nt50"),
            ("thigh = 1.8e-10\n", ""),
            ("tilk search hold end\n", "tilk search hold end\ntilk search hold run 2\n"),
            ("tilk victim end", "Error: measure found failed!\ntilk victim end"),
            ("tilk victim end", "tilk victims end"),
        ] {
            let garbled = log().replacen(from, to, 1);
            assert_ne!(garbled, log(), "{from}");
            assert!(read_log(&garbled, "deck").is_err(), "{from} -> {to}");
        }
        let unsettled = log().replace("tilk victim end", "tilk unsettled hold run 1\ntilk victim end");
        assert_eq!(read_log(&unsettled, "deck").unwrap().unsettled.as_deref(), Some("hold run 1"));
    }

    #[test]
    fn times_agree_to_a_millionth() {
        assert!(same_time(1e-9 * (1.0 + 0.9e-6), 1e-9, "t", "deck").is_ok());
        assert!(same_time(1e-9 * (1.0 + 1.1e-6), 1e-9, "t", "deck").is_err());
        assert!(same_time(1e-9, 1e-9 * (1.0 + 1.1e-6), "t", "deck").is_err());
    }

    fn frame() -> Frame {
        Frame { rising: true, vdd: 1.8, level: 0.9, half: 0.9, margin: 0.09, start: 0.018, settled: 1.782, lower: 0.36, upper: 1.44 }
    }

    #[test]
    fn coupled_transition_of_the_first_and_the_last_crossing() {
        // rises 0 -> 1.8 V over 1 to 2 ns, falls back to 0 at 3 ns and rises again over 4 to 6 ns
        let time = [0.0, 1e-9, 2e-9, 2.5e-9, 3e-9, 4e-9, 6e-9, 7e-9];
        let seen = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8];
        let first = coupled_transition(&time, &seen, &frame(), false, "w").unwrap();
        let last = coupled_transition(&time, &seen, &frame(), true, "w").unwrap();
        assert!((first - 0.6e-9).abs() < 1e-18 && (last - 1.2e-9).abs() < 1e-18, "{first} {last}");
        assert!(coupled_transition(&time, &[0.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], &frame(), true, "w").is_err());
    }

    #[test]
    fn a_falling_frame_mirrors_its_thresholds() {
        let frame = Frame { rising: false, ..frame() };
        assert_eq!(frame.seen(&[1.8, 0.3]), vec![0.0, 1.5]);
    }

    fn outcome(name_x: f64, setup: f64, hold: f64) -> Outcome {
        let result = |label: &str, k: f64| SearchResult { label: label.into(), index: 0, offset: 0.0, delay: 1e-10, transition: 1e-10, k_delay: k, pinned: false, k_charge: k, crossings: 1, excursion: 0.0, runs: 33 };
        Outcome {
            configuration: Configuration::of_table(true, name_x, 1, 2e-11, 1e-13, 0.25),
            uncoupled: None,
            uncoupled_delay: 1e-10,
            uncoupled_transition: 1e-10,
            aggressor_transition: 2.5e-11,
            runs: Vec::new(),
            searches: vec![("setup".into(), Found::Value(result("setup", setup))), ("hold".into(), Found::Value(result("hold", hold)))],
        }
    }

    #[test]
    fn the_largest_setup_and_smallest_hold_in_both_orders() {
        for outcomes in [vec![outcome(0.1, 3.0, -1.0), outcome(0.5, 3.4, -0.5)], vec![outcome(0.5, 3.4, -0.5), outcome(0.1, 3.0, -1.0)]] {
            let (largest, smallest) = extremes(&outcomes);
            assert_eq!(largest, Some((3.4, "rise_x0.5_s2_a0.25".to_string())));
            assert_eq!(smallest, Some((-1.0, "rise_x0.1_s2_a0.25".to_string())));
        }
        assert_eq!(extremes(&[]), (None, None));
    }

    #[test]
    fn pending_rows_of_the_victims() {
        let miss = |configuration: &str| Miss { cell: "inv".into(), corner: "tt".into(), configuration: configuration.into(), search: "hold".into(), reason: "at the end".into() };
        let row = |key: &str| crate::pending::Row { line: 1, key: key.into(), reason: "miss: measured at the end".into() };
        let misses = [miss("rise_x0.1_s2_a1"), miss("rise_x0.5_s2_a1")];
        let ran = ["own:victim:inv/tt/rise_x0.1_s2_a1/".to_string(), "own:victim:inv/tt/rise_x0.5_s2_a1/".to_string(), "own:victim:inv/tt/fall_x0.1_s2_a1/".to_string()];
        let rows = [
            row("own:victim:inv/tt/rise_x0.1_s2_a1/hold"),
            row("own:victim:inv/tt/fall_x0.1_s2_a1/hold"),
            row("own:victim:inv/ss/rise_x0.1_s2_a1/hold"),
            row("own:paths"),
        ];
        let found = listing(&misses, &ran, &rows);
        assert_eq!(found.listed, vec![("own:victim:inv/tt/rise_x0.1_s2_a1/hold".to_string(), "miss: measured at the end".to_string())]);
        assert_eq!(found.unlisted, vec!["own:victim:inv/tt/rise_x0.5_s2_a1/hold".to_string()]);
        assert_eq!(found.stale, vec!["own:victim:inv/tt/fall_x0.1_s2_a1/hold".to_string()]);
        assert_eq!(found.not_judged, vec!["own:victim:inv/ss/rise_x0.1_s2_a1/hold".to_string()]);
    }

    #[test]
    fn a_margin_study_writes_apart() {
        let plan = Outputs::of(Path::new("build"), coupling::NOISE_MARGIN);
        assert_eq!((plan.miller, plan.plots), (PathBuf::from("build/miller"), PathBuf::from("build/plots")));
        let study = Outputs::of(Path::new("build"), 0.03);
        assert_eq!((study.miller, study.plots), (PathBuf::from("build/miller/margin_0.03"), PathBuf::from("build/plots/margin_0.03")));
    }

    #[test]
    fn a_miss_keeps_its_reason_in_the_table() {
        let mut missed = outcome(0.25, 3.0, -1.0);
        missed.searches[1].1 = Found::Miss("the smallest delay, at the end".into());
        let text = table(&[missed]);
        assert_eq!(text.lines().count(), 3);
        assert!(text.lines().nth(2).unwrap().ends_with(",the smallest delay; at the end"), "{text}");
        assert_eq!(text.lines().nth(1).unwrap().split(',').count(), TABLE_HEADER.split(',').count());
        assert_eq!(text.lines().nth(2).unwrap().split(',').count(), TABLE_HEADER.split(',').count());
    }
}
