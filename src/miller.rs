use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::corner;
use crate::coupling::{self, ChargeFactor, DelayFactor, Found, Plan};
use crate::deck::Template;
use crate::error::{run, setup, Error, Result};
use crate::header::{self, Header};
use crate::ngspice::{self, Deck, Slots};
use crate::waveform::Waveform;

// the ideal driver of the step benches: tau = R (Cg + Cc) = 1 ns
pub const RESISTANCE: f64 = 1e3;
pub const TOTAL: f64 = 1e-12;
pub const TAU: f64 = RESISTANCE * TOTAL;
// the step's rise time, and the largest time step, as shares of tau
pub const STEP_RISE: f64 = 1e-4;
pub const STEP_TIME_STEP: f64 = 1e-3;
// where the steps start, and what a grounded run adds to the settling of its own load
const STEP_START: f64 = 10e-12;
const SETTLE: f64 = 3.0;
const TAIL: f64 = 0.1 * TAU;
pub const STEP_XS: [f64; 5] = [0.001, 0.1, 0.25, 0.5, 0.75];
// the plan's bound of 0.02, tightened to half the bisection's last bracket, the resolution that the bisection claims,
// because on an RC load, whose delay is linear in k, 0.02 would pass a bisection that never halved
pub const STEP_BOUND: f64 = coupling::BRACKET / 2.0;

// the ramp benches: equal ramps of 100 ps over offsets from -2 to 2 ramps, and a 40 ps aggressor that starts 5 ps after
// a 100 ps victim; the waveform files hold nine digits
pub const RAMP: f64 = 100e-12;
pub const OFFSETS: usize = 81;
pub const UNEQUAL_VICTIM: f64 = 100e-12;
pub const UNEQUAL_AGGRESSOR: f64 = 40e-12;
pub const UNEQUAL_START: f64 = 5e-12;
pub const RAMP_BOUND: f64 = 1e-6;
// the coupling capacitance of the ramp benches, which ideal sources make irrelevant to k
const RAMP_COUPLING: f64 = 1e-15;
const RAMP_LEAD: f64 = 10e-12;
const RAMP_TIME_STEPS: f64 = 100.0;

pub const DEFAULT_CORNER: &str = "tt_025C_1v80";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Aggressor {
    Opposite,
    Same,
}

impl Aggressor {
    pub fn parse(word: &str) -> Result<Aggressor> {
        match word {
            "opposite" => Ok(Aggressor::Opposite),
            "same" => Ok(Aggressor::Same),
            _ => setup(format!("the aggressor is opposite or same, not {word}")),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Aggressor::Opposite => "opposite",
            Aggressor::Same => "same",
        }
    }

    // the aggressor's motion in the victim's own direction
    fn sign(self) -> f64 {
        match self {
            Aggressor::Opposite => -1.0,
            Aggressor::Same => 1.0,
        }
    }
}

pub fn edge_name(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

pub fn parse_edge(word: &str) -> Result<bool> {
    match word {
        "rise" => Ok(true),
        "fall" => Ok(false),
        _ => setup(format!("the victim edge is rise or fall, not {word}")),
    }
}

/// Supply and thresholds of the library at a corner, as fractions of vdd.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub vdd: f64,
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
}

impl Levels {
    pub fn of(header: &Header, vdd: f64) -> Levels {
        Levels {
            vdd,
            input_rise: header.input_threshold_pct_rise / 100.0,
            input_fall: header.input_threshold_pct_fall / 100.0,
            output_rise: header.output_threshold_pct_rise / 100.0,
            output_fall: header.output_threshold_pct_fall / 100.0,
        }
    }

    pub fn read(corner_name: &str) -> Result<Levels> {
        let corner = corner::parse(corner_name)?;
        let kit = header::read_kit(&header::liberty_path(corner_name)?, &["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"])?;
        Ok(Levels::of(&kit.header, corner.vdd))
    }

    fn input(&self, rising: bool) -> f64 {
        if rising {
            self.input_rise
        } else {
            self.input_fall
        }
    }

    fn output(&self, rising: bool) -> f64 {
        if rising {
            self.output_rise
        } else {
            self.output_fall
        }
    }

    // theta in the mirrored frame, where every victim rises
    pub fn theta(&self, rising: bool) -> f64 {
        if rising {
            self.output_rise
        } else {
            1.0 - self.output_fall
        }
    }
}

pub struct Templates {
    pub step: Template,
    pub grounded: Template,
    pub bisection: Template,
    pub ramps: Template,
}

impl Templates {
    pub fn read(root: &Path) -> Result<Templates> {
        let read = |name: &str| Template::read(&root.join("decks").join(name));
        Ok(Templates {
            step: read("miller_step.sp")?,
            grounded: read("miller_step_grounded.sp")?,
            bisection: read("bisection.sp")?,
            ramps: read("miller_ramps.sp")?,
        })
    }
}

fn number(value: f64) -> String {
    format!("{value:e}")
}

fn edge_word(rising: bool) -> String {
    edge_name(rising).to_string()
}

// step benches

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StepPoint {
    pub x: f64,
    pub aggressor: Aggressor,
    pub rising: bool,
}

impl StepPoint {
    pub fn ground(&self) -> f64 {
        (1.0 - self.x) * TOTAL
    }

    pub fn coupling(&self) -> f64 {
        self.x * TOTAL
    }
}

/// The closed form of the delay-based factor of an ideal step, and whether it is pinned at -Cg/Cc.
pub fn step_closed_form(x: f64, aggressor: Aggressor) -> (f64, bool) {
    let ln2 = std::f64::consts::LN_2;
    match aggressor {
        Aggressor::Opposite => (1.0 + (1.0 + x).ln() / (x * ln2), false),
        Aggressor::Same if x < 0.5 => (1.0 + (1.0 - x).ln() / (x * ln2), false),
        Aggressor::Same => (-(1.0 - x) / x, true),
    }
}

pub fn step_deck(templates: &Templates, levels: &Levels, point: &StepPoint) -> Result<(Deck, Plan)> {
    if !(point.x > 0.0 && point.x < 1.0) {
        return setup(format!("x = Cc/(Cg + Cc) lies between 0 and 1, not at {}", point.x));
    }
    // the closed forms hold for a threshold at half the supply
    if [levels.input_rise, levels.input_fall, levels.output_rise, levels.output_fall].iter().any(|share| (share - 0.5).abs() > 1e-12) {
        return setup("the step benches' closed forms need every delay threshold at 50 percent");
    }
    let plan = coupling::plan(point.ground(), point.coupling())?;
    let (from, to) = if point.rising { (0.0, levels.vdd) } else { (levels.vdd, 0.0) };
    let (aggressor_from, aggressor_to) = match point.aggressor {
        Aggressor::Same => (from, to),
        Aggressor::Opposite => (to, from),
    };
    let end = STEP_START + STEP_RISE * TAU;
    let step = STEP_TIME_STEP * TAU;

    let mut shared = BTreeMap::new();
    shared.insert("end", number(end));
    shared.insert("step", number(step));
    shared.insert("r", number(RESISTANCE));
    shared.insert("input_level", number(levels.input(point.rising) * levels.vdd));
    shared.insert("output_level", number(levels.output(point.rising) * levels.vdd));
    shared.insert("input_edge", edge_word(point.rising));
    shared.insert("output_edge", edge_word(point.rising));

    let mut grounded = shared.clone();
    grounded.insert("settle", number(SETTLE));
    grounded.insert("tail", number(TAIL));
    let grounded = templates.grounded.fill(&grounded)?;
    let bisection = coupling::bisection_section(&templates.bisection, "step", &plan, &grounded)?;

    let mut values = shared;
    values.insert("x", format!("{}", point.x));
    values.insert("victim", edge_word(point.rising));
    values.insert("aggressor", point.aggressor.name().to_string());
    values.insert("tau", number(TAU));
    values.insert("start", number(STEP_START));
    values.insert("in_from", number(from));
    values.insert("in_to", number(to));
    values.insert("aggressor_from", number(aggressor_from));
    values.insert("aggressor_to", number(aggressor_to));
    values.insert("cg", number(point.ground()));
    values.insert("cc", number(point.coupling()));
    values.insert("stop", number(end + 3.0 * TAU));
    values.insert("bisection", bisection);
    let text = templates.step.fill(&values)?;
    let name = format!("step_{}_{}_{}", point.aggressor.name(), edge_name(point.rising), point.x);
    Ok((Deck { name, text, files: Vec::new() }, plan))
}

/// The coupled run's delay from its waveform file: the input's crossing to the victim's, each the only one.
pub fn step_coupled_delay(wave: &Waveform, levels: &Levels, rising: bool) -> Result<f64> {
    let input = coupling::crossing_once(wave, "v(in)", levels.input(rising) * levels.vdd, rising)?;
    let victim = coupling::crossing_once(wave, "v(victim)", levels.output(rising) * levels.vdd, rising)?;
    Ok(victim - input)
}

pub fn run_step(folder: &Path, templates: &Templates, levels: &Levels, point: &StepPoint) -> Result<Found<DelayFactor>> {
    let (deck, plan) = step_deck(templates, levels, point)?;
    let finished = ngspice::run_deck(folder, &deck)?;
    let trace = coupling::trace(&finished.log, &deck.name, "step")?;
    let own = step_coupled_delay(&Waveform::read(&folder.join("coupled"))?, levels, point.rising)?;
    coupling::same_delay(trace.coupled, own, &deck.name)?;
    coupling::replay(&plan, &trace, &deck.name)
}

// ramp benches

#[derive(Debug, Clone, PartialEq)]
pub struct RampSweep {
    pub victim_ramp: f64,
    pub aggressor_ramp: f64,
    pub aggressor: Aggressor,
    pub rising: bool,
    // the aggressor's 50 percent crossing minus the victim's
    pub offsets: Vec<f64>,
}

impl RampSweep {
    // the victim starts late enough that the earliest aggressor starts after the lead
    fn victim_start(&self) -> f64 {
        let earliest = self.offsets.iter().cloned().fold(f64::INFINITY, f64::min);
        RAMP_LEAD + (self.aggressor_ramp / 2.0 - self.victim_ramp / 2.0 - earliest).max(0.0)
    }

    fn aggressor_start(&self, offset: f64) -> f64 {
        self.victim_start() + self.victim_ramp / 2.0 + offset - self.aggressor_ramp / 2.0
    }
}

/// The closed form of the charge-based factor of two ideal ramps: the aggressor moves V over its ramp, and only the part
/// of its ramp inside the victim's window counts.
pub fn ramp_closed_form(sweep: &RampSweep, offset: f64, theta: f64) -> f64 {
    let start = sweep.victim_start();
    let window = (start, start + theta * sweep.victim_ramp);
    let aggressor_start = sweep.aggressor_start(offset);
    let inside = coupling::overlap(window, (aggressor_start, aggressor_start + sweep.aggressor_ramp));
    1.0 - sweep.aggressor.sign() * inside / (sweep.aggressor_ramp * theta)
}

pub fn ramp_deck(templates: &Templates, levels: &Levels, sweep: &RampSweep) -> Result<Deck> {
    if !(sweep.victim_ramp > 0.0 && sweep.aggressor_ramp > 0.0) || sweep.offsets.is_empty() || sweep.offsets.iter().any(|offset| !offset.is_finite()) {
        return setup("a ramp bench needs positive ramps and at least one offset");
    }
    let (from, to) = if sweep.rising { (0.0, levels.vdd) } else { (levels.vdd, 0.0) };
    let (aggressor_from, aggressor_to) = match sweep.aggressor {
        Aggressor::Same => (from, to),
        Aggressor::Opposite => (to, from),
    };
    let starts: Vec<f64> = sweep.offsets.iter().map(|offset| sweep.aggressor_start(*offset)).collect();
    let victim_start = sweep.victim_start();
    let last = starts.iter().cloned().fold(victim_start + sweep.victim_ramp, |end, start| end.max(start + sweep.aggressor_ramp));
    let step = sweep.victim_ramp.min(sweep.aggressor_ramp) / RAMP_TIME_STEPS;

    let mut values = BTreeMap::new();
    values.insert("victim", edge_word(sweep.rising));
    values.insert("aggressor", sweep.aggressor.name().to_string());
    values.insert("victim_ramp", number(sweep.victim_ramp));
    values.insert("aggressor_ramp", number(sweep.aggressor_ramp));
    values.insert("count", sweep.offsets.len().to_string());
    values.insert("start", number(starts[0]));
    values.insert("end", number(starts[0] + sweep.aggressor_ramp));
    values.insert("victim_from", number(from));
    values.insert("victim_to", number(to));
    values.insert("victim_start", number(victim_start));
    values.insert("victim_end", number(victim_start + sweep.victim_ramp));
    values.insert("aggressor_from", number(aggressor_from));
    values.insert("aggressor_to", number(aggressor_to));
    values.insert("cc", number(RAMP_COUPLING));
    values.insert("starts", starts.iter().map(|start| number(*start)).collect::<Vec<_>>().join(" "));
    values.insert("step", number(step));
    values.insert("stop", number(last + RAMP_LEAD));
    let text = templates.ramps.fill(&values)?;
    let name = format!("ramps_{}_{}", sweep.aggressor.name(), edge_name(sweep.rising));
    Ok(Deck { name, text, files: Vec::new() })
}

/// The charge-based factor of one ramp run's waveform file: the window runs from the victim's start to its crossing
/// of theta V.
pub fn ramp_factor(wave: &Waveform, levels: &Levels, sweep: &RampSweep) -> Result<Found<ChargeFactor>> {
    let level = levels.output(sweep.rising) * levels.vdd;
    let crossing = coupling::crossing_once(wave, "v(victim)", level, sweep.rising)?;
    coupling::charge_factor(wave, "v(victim)", "v(aggressor)", sweep.rising, levels.vdd, sweep.victim_start(), crossing)
}

pub fn run_ramps(folder: &Path, templates: &Templates, levels: &Levels, sweep: &RampSweep) -> Result<Vec<Found<ChargeFactor>>> {
    let deck = ramp_deck(templates, levels, sweep)?;
    let finished = ngspice::run_deck(folder, &deck)?;
    let complaint = ngspice::complaint(&finished.log);
    if complaint != "no error line in the log" {
        return run(format!("{}: {complaint}", deck.name));
    }
    let ran = finished.log.lines().filter(|line| line.trim().starts_with("tilk ramp ")).count();
    if ran != sweep.offsets.len() {
        return run(format!("{}: {ran} of {} runs ended", deck.name, sweep.offsets.len()));
    }
    (0..sweep.offsets.len()).map(|index| ramp_factor(&Waveform::read(&folder.join(format!("ramp{index}")))?, levels, sweep)).collect()
}

// the four benches

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Bench {
    StepOpposite,
    StepSame,
    RampsEqual,
    RampsUnequal,
}

pub const BENCHES: [Bench; 4] = [Bench::StepOpposite, Bench::StepSame, Bench::RampsEqual, Bench::RampsUnequal];

impl Bench {
    pub fn name(self) -> &'static str {
        match self {
            Bench::StepOpposite => "step_opposite",
            Bench::StepSame => "step_same",
            Bench::RampsEqual => "ramps_equal",
            Bench::RampsUnequal => "ramps_unequal",
        }
    }

    pub fn parse(word: &str) -> Result<Bench> {
        match BENCHES.iter().find(|bench| bench.name() == word) {
            Some(bench) => Ok(*bench),
            None => setup(format!("no bench {word}: the benches are {}", BENCHES.map(Bench::name).join(", "))),
        }
    }

    // the row of signoff/pending that stands for a bench not met
    pub fn row(self) -> String {
        format!("own:miller_{}", self.name())
    }
}

/// One measured point of a bench against its closed form.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub bench: Bench,
    pub rising: bool,
    pub aggressor: Aggressor,
    pub x: Option<f64>,
    pub victim_ramp: Option<f64>,
    pub aggressor_ramp: Option<f64>,
    pub offset: Option<f64>,
    pub found: Found<f64>,
    pub expected: f64,
    pub bound: f64,
    pub pinned: Option<bool>,
    pub runs: usize,
}

impl Point {
    pub fn deviation(&self) -> Option<f64> {
        match self.found {
            Found::Value(k) => Some((k - self.expected).abs()),
            Found::Miss(_) => None,
        }
    }

    pub fn passed(&self) -> bool {
        self.deviation().is_some_and(|deviation| deviation <= self.bound)
    }
}

enum Job {
    Step(StepPoint),
    Ramps(Bench, RampSweep),
}

pub fn equal_offsets() -> Vec<f64> {
    let middle = (OFFSETS / 2) as f64;
    (0..OFFSETS).map(|index| (index as f64 - middle) * 2.0 * RAMP / middle).collect()
}

pub fn unequal_sweep(rising: bool) -> RampSweep {
    // the aggressor's start 5 ps after the victim's, as an offset of the 50 percent crossings
    let offset = UNEQUAL_START + UNEQUAL_AGGRESSOR / 2.0 - UNEQUAL_VICTIM / 2.0;
    RampSweep { victim_ramp: UNEQUAL_VICTIM, aggressor_ramp: UNEQUAL_AGGRESSOR, aggressor: Aggressor::Opposite, rising, offsets: vec![offset] }
}

fn jobs(benches: &[Bench]) -> Vec<Job> {
    let mut jobs = Vec::new();
    for bench in benches {
        for rising in [true, false] {
            match bench {
                Bench::StepOpposite | Bench::StepSame => {
                    let aggressor = if *bench == Bench::StepOpposite { Aggressor::Opposite } else { Aggressor::Same };
                    jobs.extend(STEP_XS.iter().map(|x| Job::Step(StepPoint { x: *x, aggressor, rising })));
                }
                Bench::RampsEqual => {
                    for aggressor in [Aggressor::Opposite, Aggressor::Same] {
                        jobs.push(Job::Ramps(*bench, RampSweep { victim_ramp: RAMP, aggressor_ramp: RAMP, aggressor, rising, offsets: equal_offsets() }));
                    }
                }
                Bench::RampsUnequal => jobs.push(Job::Ramps(*bench, unequal_sweep(rising))),
            }
        }
    }
    jobs
}

pub fn run_benches(root: &Path, build: &Path, corner_name: &str, benches: &[Bench], workers: usize) -> Result<Vec<Point>> {
    let templates = Templates::read(root)?;
    let levels = Levels::read(corner_name)?;
    let folder = build.join("miller/benches");
    let slots = Slots::new(workers);
    let found = ngspice::pool(jobs(benches), workers, &slots, &folder, "miller benches", |folder, job| -> Result<Vec<Point>> {
        match job {
            Job::Step(point) => {
                let bench = if point.aggressor == Aggressor::Opposite { Bench::StepOpposite } else { Bench::StepSame };
                let (expected, _) = step_closed_form(point.x, point.aggressor);
                let factor = run_step(folder, &templates, &levels, &point)?;
                let (found, pinned, runs) = match factor {
                    Found::Value(factor) => (Found::Value(factor.k), Some(factor.pinned), factor.runs.len()),
                    Found::Miss(reason) => (Found::Miss(reason), None, 0),
                };
                Ok(vec![Point {
                    bench,
                    rising: point.rising,
                    aggressor: point.aggressor,
                    x: Some(point.x),
                    victim_ramp: None,
                    aggressor_ramp: None,
                    offset: None,
                    found,
                    expected,
                    bound: STEP_BOUND,
                    pinned,
                    runs,
                }])
            }
            Job::Ramps(bench, sweep) => {
                let factors = run_ramps(folder, &templates, &levels, &sweep)?;
                let theta = levels.theta(sweep.rising);
                Ok(sweep
                    .offsets
                    .iter()
                    .zip(factors)
                    .map(|(offset, factor)| Point {
                        bench,
                        rising: sweep.rising,
                        aggressor: sweep.aggressor,
                        x: None,
                        victim_ramp: Some(sweep.victim_ramp),
                        aggressor_ramp: Some(sweep.aggressor_ramp),
                        offset: Some(*offset),
                        found: match factor {
                            Found::Value(factor) => Found::Value(factor.k),
                            Found::Miss(reason) => Found::Miss(reason),
                        },
                        expected: ramp_closed_form(&sweep, *offset, theta),
                        bound: RAMP_BOUND,
                        pinned: None,
                        runs: 1,
                    })
                    .collect())
            }
        }
    })?;
    let mut points = Vec::new();
    for one in found {
        points.extend(one?);
    }
    Ok(points)
}

/// A bench's verdict: every point within its bound of its closed form, and for the equal ramps every k inside 0 to 2
/// with both ends reached on each victim edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub bench: Bench,
    pub lines: Vec<String>,
    pub worst: Option<f64>,
    pub failures: Vec<String>,
}

fn describe(point: &Point) -> String {
    let mut text = format!("{} victim, {} aggressor", edge_name(point.rising), point.aggressor.name());
    if let Some(x) = point.x {
        let _ = write!(text, ", x {x}");
    }
    if let (Some(victim), Some(aggressor), Some(offset)) = (point.victim_ramp, point.aggressor_ramp, point.offset) {
        let _ = write!(text, ", ramps {:.0} and {:.0} ps, offset {:.1} ps", victim * 1e12, aggressor * 1e12, offset * 1e12);
    }
    text
}

// four decimals without a sign on a rounding error about zero
fn shown(value: f64) -> f64 {
    if value.abs() < 5e-5 {
        0.0
    } else {
        value
    }
}

fn kind(bench: Bench) -> &'static str {
    match bench {
        Bench::StepOpposite | Bench::StepSame => "k_delay",
        Bench::RampsEqual | Bench::RampsUnequal => "k_charge",
    }
}

pub fn judge(bench: Bench, points: &[Point]) -> Verdict {
    let own: Vec<&Point> = points.iter().filter(|point| point.bench == bench).collect();
    let mut lines = Vec::new();
    let mut failures = Vec::new();
    if own.is_empty() {
        failures.push("no point was measured".to_string());
    }
    for point in &own {
        match &point.found {
            Found::Miss(reason) => failures.push(format!("{}: a miss: {reason}", describe(point))),
            Found::Value(k) if !point.passed() => failures.push(format!(
                "{}: {} {k:.6} lies {:.6} from the closed form {:.6}, past the bound {}",
                describe(point),
                kind(bench),
                (k - point.expected).abs(),
                point.expected,
                point.bound
            )),
            Found::Value(_) => {}
        }
    }
    let worst = own.iter().filter_map(|point| point.deviation()).fold(None, |worst: Option<f64>, deviation| Some(worst.map_or(deviation, |worst| worst.max(deviation))));

    match bench {
        Bench::StepOpposite | Bench::StepSame | Bench::RampsUnequal => {
            for point in &own {
                let measured = match &point.found {
                    Found::Value(k) => format!("{} {:.4}", kind(bench), shown(*k)),
                    Found::Miss(_) => "a miss".to_string(),
                };
                let pinned = match point.pinned {
                    Some(true) => ", pinned",
                    _ => "",
                };
                let runs = if point.runs > 1 { format!(", {} runs", point.runs) } else { String::new() };
                lines.push(format!("{}: {measured}{pinned} against {:.4}{runs}", describe(point), point.expected));
            }
        }
        Bench::RampsEqual => {
            for rising in [true, false] {
                for aggressor in [Aggressor::Opposite, Aggressor::Same] {
                    let sweep: Vec<&&Point> = own.iter().filter(|point| point.rising == rising && point.aggressor == aggressor).collect();
                    let values: Vec<f64> = sweep.iter().filter_map(|point| match point.found {
                        Found::Value(k) => Some(k),
                        Found::Miss(_) => None,
                    }).collect();
                    if let Some((least, greatest)) = coupling::extremes(&values) {
                        let worst = sweep.iter().filter_map(|point| point.deviation()).fold(0.0, f64::max);
                        lines.push(format!(
                            "{} victim, {} aggressor: {} offsets, k_charge {:.4} to {:.4}, at most {worst:.1e} from the closed form",
                            edge_name(rising),
                            aggressor.name(),
                            sweep.len(),
                            shown(values[least]),
                            shown(values[greatest])
                        ));
                    }
                }
                let values: Vec<f64> = own.iter().filter(|point| point.rising == rising).filter_map(|point| match point.found {
                    Found::Value(k) => Some(k),
                    Found::Miss(_) => None,
                }).collect();
                match coupling::extremes(&values) {
                    Some((least, greatest)) => {
                        let (least, greatest) = (values[least], values[greatest]);
                        if least < -RAMP_BOUND || greatest > 2.0 + RAMP_BOUND {
                            failures.push(format!("{} victim: k_charge runs from {least:.6} to {greatest:.6}, outside 0 to 2", edge_name(rising)));
                        }
                        if least.abs() > RAMP_BOUND || (greatest - 2.0).abs() > RAMP_BOUND {
                            failures.push(format!("{} victim: k_charge runs from {least:.6} to {greatest:.6}, so 0 and 2 are not both reached", edge_name(rising)));
                        }
                        lines.push(format!("{} victim: k_charge from {:.4} to {:.4}, against 0 to 2, both reached", edge_name(rising), shown(least), shown(greatest)));
                    }
                    None => failures.push(format!("{} victim: no k_charge was measured", edge_name(rising))),
                }
            }
        }
    }
    Verdict { bench, lines, worst, failures }
}

pub fn csv(points: &[Point]) -> String {
    let optional = |value: Option<f64>| value.map(|value| format!("{value:.6e}")).unwrap_or_default();
    let mut text = String::from("bench,victim,aggressor,x,victim_ramp,aggressor_ramp,offset,factor,k,expected,deviation,bound,pinned,runs,miss\n");
    for point in points {
        let (k, miss) = match &point.found {
            Found::Value(k) => (format!("{k:.9}"), String::new()),
            Found::Miss(reason) => (String::new(), reason.replace(',', ";")),
        };
        let pinned = match point.pinned {
            Some(true) => "pinned",
            Some(false) => "no",
            None => "",
        };
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{k},{:.9},{},{},{pinned},{},{miss}",
            point.bench.name(),
            edge_name(point.rising),
            point.aggressor.name(),
            point.x.map(|x| x.to_string()).unwrap_or_default(),
            optional(point.victim_ramp),
            optional(point.aggressor_ramp),
            optional(point.offset),
            kind(point.bench),
            point.expected,
            point.deviation().map(|deviation| format!("{deviation:.3e}")).unwrap_or_default(),
            point.bound,
            point.runs
        );
    }
    text
}

pub fn write_csv(path: &Path, points: &[Point]) -> Result<()> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).map_err(|error| Error::Setup(format!("{}: {error}", parent.display())))?;
    }
    fs::write(path, csv(points)).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

pub fn csv_path(build: &Path) -> PathBuf {
    build.join("miller/benches.csv")
}

/// A time on the command line: seconds, or a number with a SPICE scale (f, p, n, u, m) and an optional s.
pub fn seconds(text: &str) -> Result<f64> {
    let lower = text.trim().to_lowercase();
    let bare = lower.strip_suffix('s').unwrap_or(&lower);
    let (digits, scale) = match bare.char_indices().last() {
        Some((at, 'f')) => (&bare[..at], 1e-15),
        Some((at, 'p')) => (&bare[..at], 1e-12),
        Some((at, 'n')) => (&bare[..at], 1e-9),
        Some((at, 'u')) => (&bare[..at], 1e-6),
        Some((at, 'm')) => (&bare[..at], 1e-3),
        _ => (bare, 1.0),
    };
    match digits.parse::<f64>() {
        Ok(value) if value.is_finite() && !digits.is_empty() => Ok(value * scale),
        _ => setup(format!("{text} is no time")),
    }
}

/// What signoff/pending says of the benches that ran: a missed bench with its row stands as a listed miss, one
/// without a row fails, and a row of a bench that passed must go.
#[derive(Debug, Default, PartialEq)]
pub struct Listing {
    pub listed: Vec<(Bench, String)>,
    pub unlisted: Vec<Bench>,
    pub stale: Vec<Bench>,
}

pub fn listing(verdicts: &[Verdict], rows: &[crate::pending::Row]) -> Listing {
    let mut listing = Listing::default();
    for verdict in verdicts {
        let row = rows.iter().find(|row| row.key == verdict.bench.row());
        match (verdict.failures.is_empty(), row) {
            (true, Some(_)) => listing.stale.push(verdict.bench),
            (false, Some(row)) => listing.listed.push((verdict.bench, row.reason.clone())),
            (false, None) => listing.unlisted.push(verdict.bench),
            (true, None) => {}
        }
    }
    listing
}

#[cfg(test)]
mod tests {
    use super::*;

    fn step_point(bench: Bench, k: Found<f64>, expected: f64) -> Point {
        Point {
            bench,
            rising: true,
            aggressor: if bench == Bench::StepSame { Aggressor::Same } else { Aggressor::Opposite },
            x: Some(0.25),
            victim_ramp: None,
            aggressor_ramp: None,
            offset: None,
            found: k,
            expected,
            bound: STEP_BOUND,
            pinned: Some(false),
            runs: 14,
        }
    }

    fn ramp_point(rising: bool, aggressor: Aggressor, k: f64) -> Point {
        Point {
            bench: Bench::RampsEqual,
            rising,
            aggressor,
            x: None,
            victim_ramp: Some(RAMP),
            aggressor_ramp: Some(RAMP),
            offset: Some(0.0),
            found: Found::Value(k),
            expected: k,
            bound: RAMP_BOUND,
            pinned: None,
            runs: 1,
        }
    }

    #[test]
    fn closed_forms_of_the_steps() {
        let opposite = [2.442, 2.375, 2.288, 2.170, 2.077];
        let same = [-0.443, -0.520, -0.660, -1.0, -1.0 / 3.0];
        for (index, x) in STEP_XS.iter().enumerate() {
            let (k, pinned) = step_closed_form(*x, Aggressor::Opposite);
            assert!((k - opposite[index]).abs() < 6e-4 && !pinned, "{x}: {k}");
            let (k, pinned) = step_closed_form(*x, Aggressor::Same);
            assert!((k - same[index]).abs() < 6e-4, "{x}: {k}");
            assert_eq!(pinned, *x >= 0.5, "{x}");
        }
    }

    #[test]
    fn closed_forms_of_the_ramps() {
        for rising in [true, false] {
            let unequal = unequal_sweep(rising);
            assert!((ramp_closed_form(&unequal, unequal.offsets[0], 0.5) - 3.0).abs() < 1e-12);
        }
        let equal = |aggressor| RampSweep { victim_ramp: RAMP, aggressor_ramp: RAMP, aggressor, rising: true, offsets: equal_offsets() };
        assert!((ramp_closed_form(&equal(Aggressor::Opposite), 0.0, 0.5) - 2.0).abs() < 1e-12);
        assert!(ramp_closed_form(&equal(Aggressor::Same), 0.0, 0.5).abs() < 1e-12);
        // an aggressor a whole ramp late is quiet over the window; one that starts 25 ps after the victim moves over
        // the last 25 ps of the 50 ps window
        assert!((ramp_closed_form(&equal(Aggressor::Opposite), RAMP, 0.5) - 1.0).abs() < 1e-12);
        assert!((ramp_closed_form(&equal(Aggressor::Opposite), 25e-12, 0.5) - 1.5).abs() < 1e-12);
        let offsets = equal_offsets();
        assert_eq!(offsets.len(), 81);
        assert!((offsets[0] + 2.0 * RAMP).abs() < 1e-24 && (offsets[80] - 2.0 * RAMP).abs() < 1e-24 && offsets[40].abs() < 1e-24);
    }

    #[test]
    fn a_step_just_past_its_bound_fails() {
        let inside = judge(Bench::StepOpposite, &[step_point(Bench::StepOpposite, Found::Value(2.2877 + 0.00099), 2.2877)]);
        assert!(inside.failures.is_empty(), "{inside:?}");
        for k in [2.2877 + 0.00101, 2.2877 - 0.00101] {
            let past = judge(Bench::StepOpposite, &[step_point(Bench::StepOpposite, Found::Value(k), 2.2877)]);
            assert_eq!(past.failures.len(), 1, "{past:?}");
        }
        let missed = judge(Bench::StepSame, &[step_point(Bench::StepSame, Found::Miss("not bracketed".into()), -0.66)]);
        assert!(missed.failures[0].contains("not bracketed"), "{missed:?}");
        assert!(!judge(Bench::StepSame, &[]).failures.is_empty());
    }

    #[test]
    fn equal_ramps_must_reach_both_ends_inside_them() {
        let sweep = |opposite: &[f64], same: &[f64]| -> Vec<Point> {
            let mut points = Vec::new();
            for rising in [true, false] {
                points.extend(opposite.iter().map(|k| ramp_point(rising, Aggressor::Opposite, *k)));
                points.extend(same.iter().map(|k| ramp_point(rising, Aggressor::Same, *k)));
            }
            points
        };
        assert!(judge(Bench::RampsEqual, &sweep(&[1.0, 2.0], &[0.0, 1.0])).failures.is_empty());
        assert!(judge(Bench::RampsEqual, &sweep(&[2.0, 1.0], &[1.0, 0.0])).failures.is_empty());
        // the greatest short of 2, in both orders
        for opposite in [[1.0, 1.9], [1.9, 1.0]] {
            let short = judge(Bench::RampsEqual, &sweep(&opposite, &[0.0, 1.0]));
            assert!(short.failures.iter().any(|failure| failure.contains("not both reached")), "{short:?}");
        }
        // the least just below 0
        let below = judge(Bench::RampsEqual, &sweep(&[1.0, 2.0], &[-2e-6, 1.0]));
        assert!(below.failures.iter().any(|failure| failure.contains("outside 0 to 2")), "{below:?}");
        let above = judge(Bench::RampsEqual, &sweep(&[1.0, 2.0 + 2e-6], &[0.0, 1.0]));
        assert!(above.failures.iter().any(|failure| failure.contains("outside 0 to 2")), "{above:?}");
    }

    #[test]
    fn pending_rows_of_the_benches() {
        let verdict = |bench: Bench, failed: bool| Verdict { bench, lines: Vec::new(), worst: None, failures: if failed { vec!["off".into()] } else { Vec::new() } };
        let row = |bench: Bench| crate::pending::Row { line: 1, key: bench.row(), reason: "not met: measured k 2.5".into() };
        let verdicts = [verdict(Bench::StepOpposite, true), verdict(Bench::StepSame, true), verdict(Bench::RampsEqual, false), verdict(Bench::RampsUnequal, false)];
        let rows = [row(Bench::StepOpposite), row(Bench::RampsEqual)];
        let found = listing(&verdicts, &rows);
        assert_eq!(found.listed, vec![(Bench::StepOpposite, "not met: measured k 2.5".to_string())]);
        assert_eq!(found.unlisted, vec![Bench::StepSame]);
        assert_eq!(found.stale, vec![Bench::RampsEqual]);
    }

    #[test]
    fn times_on_the_command_line() {
        assert_eq!(seconds("100p").unwrap(), 100e-12);
        assert_eq!(seconds("40ps").unwrap(), 40e-12);
        assert_eq!(seconds("-25p").unwrap(), -25e-12);
        assert_eq!(seconds("1e-10").unwrap(), 1e-10);
        assert_eq!(seconds("2n").unwrap(), 2e-9);
        for garbled in ["", "p", "x", "1x", "nan", "inf"] {
            assert!(seconds(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn a_garbled_or_missing_ramp_file_fails() {
        let levels = Levels { vdd: 1.8, input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5 };
        let sweep = unequal_sweep(true);
        assert!(Waveform::parse(" time v(victim) v(aggressor)\n0 0 1.8\n1e-12 0.1\n", "ramp0").is_err());
        let without = Waveform::parse(" time v(victim)\n0 0\n1e-10 1.8\n", "ramp0").unwrap();
        assert!(ramp_factor(&without, &levels, &sweep).is_err());
        assert!(Waveform::read(Path::new("no/such/ramp0")).is_err());
    }

    #[test]
    fn a_falling_threshold_other_than_half() {
        // a victim falling from 1.8 V over 10 to 110 ps crosses 40 percent of V at 70 ps, so the mirrored window is
        // 0.6 of its ramp; the 40 ps aggressor rises over 15 to 55 ps, inside it: k = 1 + 1.8 / (0.6 * 1.8)
        let levels = Levels { vdd: 1.8, input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.4 };
        assert!((levels.theta(false) - 0.6).abs() < 1e-12 && levels.theta(true) == 0.5);
        let sweep = RampSweep { rising: false, ..unequal_sweep(false) };
        let mut text = String::from(" time v(victim) v(aggressor)\n");
        for step in 0..=150 {
            let time = step as f64 * 1e-12;
            let victim = 1.8 - 1.8 * ((time - 10e-12) / 100e-12).clamp(0.0, 1.0);
            let aggressor = 1.8 * ((time - 15e-12) / 40e-12).clamp(0.0, 1.0);
            text += &format!("{time:e} {victim:e} {aggressor:e}\n");
        }
        let wave = Waveform::parse(&text, "ramp0").unwrap();
        let Found::Value(found) = ramp_factor(&wave, &levels, &sweep).unwrap() else { panic!() };
        let hand = 1.0 + 1.0 / 0.6;
        assert!((found.k - hand).abs() < 1e-9, "{found:?}");
        assert!((ramp_closed_form(&sweep, sweep.offsets[0], levels.theta(false)) - hand).abs() < 1e-12);
    }

    #[test]
    fn the_step_benches_need_half_supply_thresholds() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let templates = Templates::read(root).unwrap();
        let levels = Levels { vdd: 1.8, input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5 };
        let point = StepPoint { x: 0.25, aggressor: Aggressor::Opposite, rising: true };
        let (deck, plan) = step_deck(&templates, &levels, &point).unwrap();
        assert_eq!(plan.halvings[0], 12);
        assert!(deck.text.starts_with("* Miller step bench: x = 0.25, rise victim, opposite aggressor"));
        assert!(step_deck(&templates, &Levels { output_fall: 0.4, ..levels }, &point).is_err());
        for x in [0.0, 1.0, -0.1] {
            assert!(step_deck(&templates, &levels, &StepPoint { x, ..point }).is_err(), "{x}");
        }
    }
}
