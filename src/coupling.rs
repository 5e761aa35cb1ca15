use std::collections::BTreeMap;

use crate::deck::Template;
use crate::error::{run, setup, Result};
use crate::waveform::{self, Waveform};

// width in k at which the bisection stops
pub const BRACKET: f64 = 0.002;
// first high end of the bracket, and the doublings it may take
pub const HIGH: f64 = 4.0;
pub const DOUBLINGS: usize = 3;
// a run of the deck must ask for the k that the bisection asks for, to this share of max(1, |k|)
const SAME_K: f64 = 1e-9;
// ngspice keeps a meas result to seven digits and writes waveform times to nine
const SAME_DELAY: f64 = 1e-6;
const SAME_DELAY_FLOOR: f64 = 1e-18;

/// A measured factor, or the reason why the measurement gave none.
#[derive(Debug, Clone, PartialEq)]
pub enum Found<T> {
    Value(T),
    Miss(String),
}

/// The bracket of a delay-based search: from zero total load up to the high end, with the halvings that each count of
/// doublings needs to bring it to BRACKET wide.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub low: f64,
    pub high: f64,
    pub halvings: [u32; DOUBLINGS + 1],
}

/// Halvings that bring a bracket of this width to BRACKET or narrower.
pub fn halvings(width: f64) -> Result<u32> {
    if !(width.is_finite() && width > 0.0) {
        return setup(format!("a bracket of width {width} cannot be halved"));
    }
    let mut left = width;
    let mut count = 0;
    // the bracket's ends are sums of halves, so a width that is BRACKET times a power of two may carry a last bit
    while left > BRACKET * (1.0 + 1e-12) {
        left /= 2.0;
        count += 1;
    }
    Ok(count)
}

pub fn plan(ground: f64, coupling: f64) -> Result<Plan> {
    if !(ground.is_finite() && ground >= 0.0 && coupling.is_finite() && coupling > 0.0) {
        return setup(format!("no bisection for Cg = {ground:e} and Cc = {coupling:e}: Cc must be positive and Cg not negative"));
    }
    let low = -ground / coupling;
    let mut counts = [0; DOUBLINGS + 1];
    for (doublings, count) in counts.iter_mut().enumerate() {
        *count = halvings(HIGH * 2f64.powi(doublings as i32) - low)?;
    }
    Ok(Plan { low, high: HIGH, halvings: counts })
}

/// One grounded run: the load Cg + k Cc and the delay that it gave.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Run {
    pub k: f64,
    pub delay: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DelayFactor {
    pub k: f64,
    pub pinned: bool,
    pub doublings: usize,
    pub bracket: (f64, f64),
    pub runs: Vec<Run>,
}

/// The delay-based factor: the k at which the grounded delay equals the coupled one. The zero-load end is run first,
/// and a coupled delay at or below its delay pins k there; the high end is doubled until it brackets the coupled delay,
/// and the bracket is then halved as the plan says. Within the last bracket k is taken where the delay, linear between
/// the bracket's two runs, meets the coupled delay.
pub fn bisect(plan: &Plan, coupled: f64, mut delay_at: impl FnMut(f64) -> Result<f64>) -> Result<Found<DelayFactor>> {
    if !coupled.is_finite() {
        return run(format!("the coupled delay {coupled} is no number"));
    }
    let mut runs = Vec::new();
    let mut measure = |k: f64, runs: &mut Vec<Run>| -> Result<f64> {
        let delay = delay_at(k)?;
        if !delay.is_finite() {
            return run(format!("the grounded run at k = {k} gave the delay {delay}"));
        }
        runs.push(Run { k, delay });
        Ok(delay)
    };

    // zero total load
    let mut low = (plan.low, measure(plan.low, &mut runs)?);
    if coupled <= low.1 {
        return Ok(Found::Value(DelayFactor { k: plan.low, pinned: true, doublings: 0, bracket: (plan.low, plan.low), runs }));
    }

    // high end
    let mut doublings = 0;
    let mut high = (plan.high, measure(plan.high, &mut runs)?);
    while high.1 < coupled {
        if doublings == DOUBLINGS {
            return Ok(Found::Miss(format!(
                "not bracketed after {DOUBLINGS} doublings: the grounded delay at k = {} is {:.6e} s, below the coupled {coupled:.6e} s",
                high.0, high.1
            )));
        }
        doublings += 1;
        let k = high.0 * 2.0;
        high = (k, measure(k, &mut runs)?);
    }

    // halvings
    for _ in 0..plan.halvings[doublings] {
        let k = (low.0 + high.0) / 2.0;
        let delay = measure(k, &mut runs)?;
        if delay < coupled {
            low = (k, delay);
        } else {
            high = (k, delay);
        }
    }

    let k = if high.1 > low.1 { low.0 + (high.0 - low.0) * (coupled - low.1) / (high.1 - low.1) } else { (low.0 + high.0) / 2.0 };
    Ok(Found::Value(DelayFactor { k: k.clamp(low.0, high.0), pinned: false, doublings, bracket: (low.0, high.0), runs }))
}

/// What a bisection deck printed: the coupled delay and each grounded run in order.
#[derive(Debug, Clone, PartialEq)]
pub struct Trace {
    pub coupled: f64,
    pub runs: Vec<Run>,
}

// "tilk coupled LABEL" then "coupled = X"; "tilk bisection LABEL run N" then "kfactor = K" and "delay = D"; and
// "tilk bisection LABEL end". Lines of other labels and other "tilk" lines belong to other sections of the deck.
pub fn trace(log: &str, deck: &str, label: &str) -> Result<Trace> {
    let complaint = crate::ngspice::complaint(log);
    if complaint != "no error line in the log" {
        return run(format!("{deck}: {complaint}"));
    }
    let lines: Vec<(usize, &str)> = log.lines().enumerate().map(|(number, line)| (number + 1, line.trim())).collect();
    let value = |at: usize, name: &str| -> Result<f64> {
        let Some((number, line)) = lines.get(at) else { return run(format!("{deck}: the log ends before {name}")) };
        let parsed = line.strip_prefix(name).and_then(|rest| rest.trim_start().strip_prefix('=')).map(|rest| rest.trim().parse::<f64>());
        match parsed {
            Some(Ok(value)) if value.is_finite() => Ok(value),
            _ => run(format!("{deck}: log line {number} is not {name} = a number: {line}")),
        }
    };

    let mut coupled = None;
    let mut runs = Vec::new();
    let mut ended = false;
    let mut at = 0;
    while at < lines.len() {
        let (number, line) = lines[at];
        let words: Vec<&str> = line.split_whitespace().collect();
        let own = match words.as_slice() {
            ["tilk", "coupled" | "bisection", found, ..] => *found == label,
            ["tilk", "coupled" | "bisection"] => true,
            _ => false,
        };
        if own {
            if ended {
                return run(format!("{deck}: log line {number} follows the end of bisection {label}: {line}"));
            }
            match &words[2..] {
                [_] if words[1] == "coupled" && coupled.is_none() => {
                    coupled = Some(value(at + 1, "coupled")?);
                    at += 1;
                }
                [_, "run", index] if words[1] == "bisection" && coupled.is_some() && index.parse::<usize>() == Ok(runs.len()) => {
                    runs.push(Run { k: value(at + 1, "kfactor")?, delay: value(at + 2, "delay")? });
                    at += 2;
                }
                [_, "end"] if words[1] == "bisection" && coupled.is_some() => ended = true,
                _ => return run(format!("{deck}: log line {number} is out of order or garbled: {line}")),
            }
        }
        at += 1;
    }
    match (coupled, ended) {
        (Some(coupled), true) => Ok(Trace { coupled, runs }),
        (None, _) => run(format!("{deck}: the log holds no coupled delay of bisection {label}")),
        (Some(_), false) => run(format!("{deck}: bisection {label} did not end after {} runs", runs.len())),
    }
}

/// The bisection again, fed with the runs that the deck made: the deck must have run exactly the k that it asks for, in
/// order, and no more.
pub fn replay(plan: &Plan, trace: &Trace, deck: &str) -> Result<Found<DelayFactor>> {
    let mut next = trace.runs.iter();
    let found = bisect(plan, trace.coupled, |k| match next.next() {
        Some(ran) if (ran.k - k).abs() <= SAME_K * k.abs().max(1.0) => Ok(ran.delay),
        Some(ran) => run(format!("{deck}: the deck ran k = {} where the bisection asks for k = {k}", ran.k)),
        None => run(format!("{deck}: the deck stopped after {} runs, where the bisection asks for k = {k}", trace.runs.len())),
    })?;
    let left = next.count();
    if left > 0 {
        return run(format!("{deck}: the deck ran {left} more runs than the bisection asks for"));
    }
    Ok(found)
}

/// The deck's own coupled delay against Tilk's measure of the same run's waveform.
pub fn same_delay(deck_delay: f64, own: f64, deck: &str) -> Result<()> {
    if (deck_delay - own).abs() <= SAME_DELAY * own.abs() + SAME_DELAY_FLOOR {
        Ok(())
    } else {
        run(format!("{deck}: the deck's coupled delay {deck_delay:.9e} s differs from {own:.9e} s measured on its waveform"))
    }
}

/// decks/bisection.sp filled for a plan: the deck's own grounded run (which sets delay from kfactor) goes in once.
pub fn bisection_section(template: &Template, label: &str, plan: &Plan, grounded: &str) -> Result<String> {
    if label.is_empty() || !label.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return setup(format!("{label:?} is no label of a bisection"));
    }
    let mut values = BTreeMap::new();
    values.insert("label", label.to_string());
    values.insert("low", format!("{:e}", plan.low));
    values.insert("high", format!("{:e}", plan.high));
    values.insert("doublings", DOUBLINGS.to_string());
    values.insert("halvings", plan.halvings.iter().map(u32::to_string).collect::<Vec<_>>().join(" "));
    values.insert("grounded", grounded.trim_end().to_string());
    template.fill(&values)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ChargeFactor {
    pub k: f64,
    pub delta_victim: f64,
    pub delta_aggressor: f64,
}

/// The charge-based factor delta(v - a) / delta v over the window from t0 to t_theta, with a falling victim and its
/// aggressor mirrored (V - v, V - a) first.
pub fn charge_factor(wave: &Waveform, victim: &str, aggressor: &str, rising: bool, vdd: f64, t0: f64, t_theta: f64) -> Result<Found<ChargeFactor>> {
    if !(t0.is_finite() && t_theta.is_finite()) {
        return run(format!("{}: the window from {t0} to {t_theta} is no window", wave.file));
    }
    if t_theta <= t0 {
        return Ok(Found::Miss(format!("the window ends at {t_theta:.6e} s, at or before its start {t0:.6e} s")));
    }
    let (start, end) = (wave.time()[0], *wave.time().last().unwrap());
    if t0 < start || t_theta > end {
        return run(format!("{}: the window from {t0:e} to {t_theta:e} s lies outside the waveform ({start:e} to {end:e} s)", wave.file));
    }
    let seen = |name: &str, time: f64| -> Result<f64> {
        let value = wave.value_at(name, time)?;
        Ok(if rising { value } else { vdd - value })
    };
    let delta_victim = seen(victim, t_theta)? - seen(victim, t0)?;
    let delta_aggressor = seen(aggressor, t_theta)? - seen(aggressor, t0)?;
    if delta_victim <= 0.0 {
        return Ok(Found::Miss(format!("the victim moves {delta_victim:.6e} V over the window, not towards its crossing")));
    }
    Ok(Found::Value(ChargeFactor { k: (delta_victim - delta_aggressor) / delta_victim, delta_victim, delta_aggressor }))
}

// a return past theta V counts as a crossing only when it goes this far below it, as a share of V
pub const NOISE_MARGIN: f64 = 0.05;
// offsets of the coarse sweep and evaluations of the golden-section search
pub const COARSE: usize = 11;
pub const GOLDEN: usize = 8;
pub const GOLDEN_RATIO: f64 = 0.618_033_988_749_894_9;

/// The threshold crossings of a victim seen rising (a falling one mirrored first): the first upward crossing of the
/// level, and each later one that follows a return below level - margin; the largest excursion back below the level
/// after the first crossing, zero for none.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossings {
    pub first: f64,
    pub last: f64,
    pub count: usize,
    pub excursion: f64,
}

pub fn margin_crossings(time: &[f64], seen: &[f64], level: f64, margin: f64) -> Found<Crossings> {
    let upward = waveform::crossings(time, seen, level, true);
    let Some(first) = upward.first().copied() else {
        return Found::Miss(format!("the victim never crosses {level:.4} V"));
    };
    let mut last = first;
    let mut count = 1;
    loop {
        let dips = waveform::crossings(time, seen, level - margin, false);
        let Some(dip) = dips.into_iter().find(|dip| *dip > last) else { break };
        let Some(next) = upward.iter().copied().find(|up| *up > dip) else {
            return Found::Miss(format!("the victim returns below {:.4} V at {dip:.6e} s and stays there", level - margin));
        };
        last = next;
        count += 1;
    }
    let lowest = time.iter().zip(seen).filter(|(at, _)| **at > first).map(|(_, value)| *value).fold(f64::INFINITY, f64::min);
    let excursion = if lowest.is_finite() { (level - lowest).max(0.0) } else { 0.0 };
    Found::Value(Crossings { first, last, count, excursion })
}

/// Which extreme a search keeps: the setup search the largest delay, the hold search the smallest.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Goal {
    Largest,
    Smallest,
}

impl Goal {
    fn better(self, candidate: f64, kept: f64) -> bool {
        match self {
            Goal::Largest => candidate > kept,
            Goal::Smallest => candidate < kept,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SearchRun {
    pub offset: f64,
    pub delay: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Extreme {
    pub offset: f64,
    pub delay: f64,
    // the run that gave it
    pub index: usize,
    pub runs: Vec<SearchRun>,
}

pub fn coarse_offsets(range: f64) -> Vec<f64> {
    (0..COARSE).map(|index| -range + 2.0 * range * index as f64 / (COARSE - 1) as f64).collect()
}

/// The search over aggressor offsets: COARSE offsets evenly over [-range, range], then GOLDEN golden-section
/// evaluations between the two neighbours of the coarse extreme. An extreme at an end of the coarse range is a miss.
/// The kept extreme is the best of every run, the first of equal ones.
pub fn search(range: f64, goal: Goal, mut delay_at: impl FnMut(f64) -> Result<f64>) -> Result<Found<Extreme>> {
    if !(range.is_finite() && range > 0.0) {
        return run(format!("an offset range of {range} s cannot be searched"));
    }
    let mut runs: Vec<SearchRun> = Vec::new();
    let mut measure = |offset: f64, runs: &mut Vec<SearchRun>| -> Result<f64> {
        let delay = delay_at(offset)?;
        if !delay.is_finite() {
            return run(format!("the coupled run at offset {offset:e} s gave the delay {delay}"));
        }
        runs.push(SearchRun { offset, delay });
        Ok(delay)
    };

    // coarse sweep
    let offsets = coarse_offsets(range);
    for offset in &offsets {
        measure(*offset, &mut runs)?;
    }
    let mut best = 0;
    for (index, one) in runs.iter().enumerate() {
        if goal.better(one.delay, runs[best].delay) {
            best = index;
        }
    }
    if best == 0 || best == COARSE - 1 {
        let what = if goal == Goal::Largest { "largest" } else { "smallest" };
        return Ok(Found::Miss(format!("the {what} delay of the coarse sweep lies at the end of the offset range ({:.6e} s)", offsets[best])));
    }

    // golden section between the neighbours
    let (mut low, mut high) = (offsets[best - 1], offsets[best + 1]);
    let mut left = high - GOLDEN_RATIO * (high - low);
    let mut right = low + GOLDEN_RATIO * (high - low);
    let mut at_left = measure(left, &mut runs)?;
    let mut at_right = measure(right, &mut runs)?;
    for _ in 2..GOLDEN {
        if !goal.better(at_right, at_left) {
            high = right;
            right = left;
            at_right = at_left;
            left = high - GOLDEN_RATIO * (high - low);
            at_left = measure(left, &mut runs)?;
        } else {
            low = left;
            left = right;
            at_left = at_right;
            right = low + GOLDEN_RATIO * (high - low);
            at_right = measure(right, &mut runs)?;
        }
    }

    let mut index = 0;
    for (at, one) in runs.iter().enumerate() {
        if goal.better(one.delay, runs[index].delay) {
            index = at;
        }
    }
    Ok(Found::Value(Extreme { offset: runs[index].offset, delay: runs[index].delay, index, runs }))
}

/// The search again, fed with a deck's runs in order: each must be at the offset that the search asks for, to 1e-9 of
/// the range, and none may be missing or left over.
pub fn replay_search(range: f64, goal: Goal, runs: &[SearchRun], deck: &str) -> Result<Found<Extreme>> {
    let mut next = runs.iter();
    let found = search(range, goal, |offset| match next.next() {
        Some(ran) if (ran.offset - offset).abs() <= 1e-9 * range => Ok(ran.delay),
        Some(ran) => run(format!("{deck}: the deck ran offset {:e} s where the search asks for {offset:e} s", ran.offset)),
        None => run(format!("{deck}: the deck stopped after {} runs, where the search asks for offset {offset:e} s", runs.len())),
    })?;
    let left = next.count();
    if left > 0 {
        return run(format!("{deck}: the deck ran {left} more runs than the search asks for"));
    }
    Ok(found)
}

/// Indices of the least and of the greatest value, the first of equal ones; none for an empty list or one that holds
/// no number.
pub fn extremes(values: &[f64]) -> Option<(usize, usize)> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        return None;
    }
    let mut least = 0;
    let mut greatest = 0;
    for (index, value) in values.iter().enumerate() {
        if *value < values[least] {
            least = index;
        }
        if *value > values[greatest] {
            greatest = index;
        }
    }
    Some((least, greatest))
}

/// The length of the part of an interval that lies inside another.
pub fn overlap(first: (f64, f64), second: (f64, f64)) -> f64 {
    (first.1.min(second.1) - first.0.max(second.0)).max(0.0)
}

pub fn crossing_once(wave: &Waveform, name: &str, level: f64, rising: bool) -> Result<f64> {
    let found = waveform::crossings(wave.time(), wave.column(name)?, level, rising);
    match found.as_slice() {
        [time] => Ok(*time),
        [] => run(format!("{}: {name} never crosses {level:.4} V", wave.file)),
        _ => run(format!("{}: {name} crosses {level:.4} V {} times", wave.file, found.len())),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // a delay that grows by 1 ps for each unit of k, 10 ps at k = 0
    fn linear(k: f64) -> f64 {
        10e-12 + 1e-12 * k
    }

    #[test]
    fn halvings_stop_at_the_bracket() {
        assert_eq!(halvings(BRACKET * 2048.0).unwrap(), 11);
        assert_eq!(halvings(BRACKET * 2048.0 * (1.0 + 1e-9)).unwrap(), 12);
        assert_eq!(halvings(BRACKET).unwrap(), 0);
        assert_eq!(halvings(BRACKET * 1.01).unwrap(), 1);
        for width in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(halvings(width).is_err(), "{width}");
        }
    }

    #[test]
    fn plans_of_the_bench_points() {
        // x = 0.25: Cg/Cc = 3, 12 halvings with no doubling; x = 0.001: 19
        assert_eq!(plan(3.0, 1.0).unwrap(), Plan { low: -3.0, high: 4.0, halvings: [12, 13, 14, 15] });
        assert_eq!(plan(999.0, 1.0).unwrap().halvings[0], 19);
        assert!(plan(1.0, 0.0).is_err());
        assert!(plan(-1.0, 1.0).is_err());
        assert!(plan(f64::NAN, 1.0).is_err());
    }

    fn run_count(found: &Found<DelayFactor>) -> usize {
        match found {
            Found::Value(factor) => factor.runs.len(),
            Found::Miss(_) => 0,
        }
    }

    #[test]
    fn an_answer_just_inside_the_last_doubling_is_found() {
        let plan = plan(3.0, 1.0).unwrap();
        let found = bisect(&plan, linear(31.99), |k| Ok(linear(k))).unwrap();
        let Found::Value(factor) = &found else { panic!("{found:?}") };
        assert_eq!(factor.doublings, 3);
        assert!((factor.k - 31.99).abs() < 1e-9, "{factor:?}");
        assert!(!factor.pinned);
        assert!(factor.bracket.1 - factor.bracket.0 <= BRACKET * (1.0 + 1e-12));
        assert!(factor.bracket.0 <= 31.99 && 31.99 <= factor.bracket.1);
        // the zero-load end, 4, 8, 16 and 32, then the halvings of a bracket from -3 to 32
        assert_eq!(run_count(&found), 5 + plan.halvings[3] as usize);
    }

    #[test]
    fn an_answer_just_outside_the_last_doubling_is_a_miss() {
        let plan = plan(3.0, 1.0).unwrap();
        let found = bisect(&plan, linear(32.01), |k| Ok(linear(k))).unwrap();
        let Found::Miss(reason) = found else { panic!("{found:?}") };
        assert!(reason.contains("not bracketed after 3 doublings") && reason.contains("k = 32"), "{reason}");
    }

    #[test]
    fn the_last_halving_brings_the_bracket_to_its_width() {
        let plan = plan(3.0, 1.0).unwrap();
        let found = bisect(&plan, linear(2.2877), |k| Ok(linear(k))).unwrap();
        let Found::Value(factor) = found else { panic!() };
        let width = factor.bracket.1 - factor.bracket.0;
        assert!(width <= BRACKET && width * 2.0 > BRACKET, "{width}");
        assert_eq!(factor.runs.len(), 2 + 12);
        assert_eq!(factor.doublings, 0);
    }

    #[test]
    fn a_coupled_delay_at_or_below_zero_load_is_pinned() {
        let plan = plan(1.0, 3.0).unwrap();
        for coupled in [linear(plan.low), linear(plan.low) - 1e-15] {
            let found = bisect(&plan, coupled, |k| Ok(linear(k))).unwrap();
            let Found::Value(factor) = found else { panic!() };
            assert!(factor.pinned);
            assert_eq!(factor.k, -1.0 / 3.0);
            assert_eq!(factor.runs.len(), 1);
        }
        let found = bisect(&plan, linear(plan.low) + 1e-15, |k| Ok(linear(k))).unwrap();
        let Found::Value(factor) = found else { panic!() };
        assert!(!factor.pinned && factor.k > plan.low && factor.k < plan.low + BRACKET);
    }

    #[test]
    fn a_run_without_a_number_fails() {
        let plan = plan(3.0, 1.0).unwrap();
        assert!(bisect(&plan, linear(1.0), |_| Ok(f64::NAN)).is_err());
        assert!(bisect(&plan, f64::NAN, |k| Ok(linear(k))).is_err());
        assert!(bisect(&plan, linear(1.0), |_| run("no delay")).is_err());
    }

    fn labelled(label: &str, coupled: f64, runs: &[Run]) -> String {
        let mut text = format!("tilk coupled {label}\ncoupled = {coupled:e}\n");
        for (index, one) in runs.iter().enumerate() {
            text += &format!("tilk bisection {label} run {index}\nkfactor = {:e}\ndelay = {:e}\n", one.k, one.delay);
        }
        text + &format!("tilk bisection {label} end\n")
    }

    fn log_of(coupled: f64, runs: &[Run]) -> String {
        format!("Circuit: bench\n{}", labelled("setup", coupled, runs))
    }

    #[test]
    fn a_replay_follows_the_deck() {
        let plan = plan(3.0, 1.0).unwrap();
        let Found::Value(factor) = bisect(&plan, linear(5.5), |k| Ok(linear(k))).unwrap() else { panic!() };
        assert_eq!(factor.doublings, 1);
        let log = log_of(linear(5.5), &factor.runs);
        let trace = trace(&log, "deck", "setup").unwrap();
        assert_eq!(replay(&plan, &trace, "deck").unwrap(), Found::Value(factor.clone()));

        // a run at another k, one run short, one run more
        let mut wrong = factor.runs.clone();
        wrong[3].k += 0.01;
        assert!(replay(&plan, &trace_of(&log_of(linear(5.5), &wrong)), "deck").unwrap_err().to_string().contains("where the bisection asks"));
        let short = &factor.runs[..factor.runs.len() - 1];
        assert!(replay(&plan, &trace_of(&log_of(linear(5.5), short)), "deck").unwrap_err().to_string().contains("stopped after"));
        let mut long = factor.runs.clone();
        long.push(Run { k: 1.0, delay: linear(1.0) });
        assert!(replay(&plan, &trace_of(&log_of(linear(5.5), &long)), "deck").unwrap_err().to_string().contains("more runs"));
    }

    fn trace_of(log: &str) -> Trace {
        trace(log, "deck", "setup").unwrap()
    }

    #[test]
    fn garbled_traces_fail() {
        let good = log_of(1e-11, &[Run { k: -3.0, delay: 2e-12 }]);
        assert!(trace(&good, "deck", "setup").is_ok());
        for (from, to) in [
            ("coupled = 1e-11", "coupled = x"),
            ("tilk coupled setup\n", ""),
            ("tilk bisection setup end\n", ""),
            ("tilk bisection setup run 0", "tilk bisection setup run 1"),
            ("kfactor = -3e0", "kfactor = nan"),
            ("delay = 2e-12", "delay ="),
            ("delay = 2e-12", "delay = 2e-12\nError: measure found failed!"),
            ("tilk bisection setup end", "tilk bisection setup end\ntilk bisection setup run 1"),
            ("tilk coupled setup", "tilk coupled setup twice"),
            ("tilk coupled setup", "tilk coupled"),
        ] {
            let garbled = good.replace(from, to);
            assert_ne!(garbled, good, "{from}");
            assert!(trace(&garbled, "deck", "setup").is_err(), "{from} -> {to}");
        }
        assert!(trace("", "deck", "setup").is_err());
        assert!(trace(&good, "deck", "hold").is_err());
    }

    #[test]
    fn two_bisections_in_one_log() {
        let setup = [Run { k: -3.0, delay: 2e-12 }, Run { k: 4.0, delay: 9e-12 }];
        let hold = [Run { k: -1.0, delay: 3e-12 }];
        let log = format!("Circuit: bench\ntilk search setup 0\n{}tilk search hold 0\n{}", labelled("setup", 5e-12, &setup), labelled("hold", 1e-12, &hold));
        assert_eq!(trace(&log, "deck", "setup").unwrap(), Trace { coupled: 5e-12, runs: setup.to_vec() });
        assert_eq!(trace(&log, "deck", "hold").unwrap(), Trace { coupled: 1e-12, runs: hold.to_vec() });
        // a line of its own label after its end, or a garbled one, still fails
        assert!(trace(&format!("{log}tilk bisection hold run 1\n"), "deck", "hold").is_err());
        assert!(trace(&log.replace("tilk bisection hold run 0", "tilk bisection hold rnu 0"), "deck", "hold").is_err());
    }

    // victim 0 -> 1.8 V over 0 to 100 ps, aggressor 1.8 -> 0 V over 20 to 60 ps
    fn ramps(victim_rising: bool, aggressor_rising: bool) -> Waveform {
        let mut text = String::from(" time v(victim) v(aggressor)\n");
        for step in 0..=100 {
            let time = step as f64 * 1e-12;
            let victim = 1.8 * (time / 100e-12).clamp(0.0, 1.0);
            let aggressor = 1.8 * ((time - 20e-12) / 40e-12).clamp(0.0, 1.0);
            let victim = if victim_rising { victim } else { 1.8 - victim };
            let aggressor = if aggressor_rising { aggressor } else { 1.8 - aggressor };
            text += &format!("{time:e} {victim:e} {aggressor:e}\n");
        }
        Waveform::parse(&text, "ramps.txt").unwrap()
    }

    fn charge(wave: &Waveform, rising: bool, t0: f64, t_theta: f64) -> Found<ChargeFactor> {
        charge_factor(wave, "v(victim)", "v(aggressor)", rising, 1.8, t0, t_theta).unwrap()
    }

    #[test]
    fn charge_factor_by_hand() {
        // up to 50 ps the aggressor has fallen over 30 of its 40 ps: delta a = -1.35 V against delta v = 0.9 V, so
        // k = 1 + 1.35 / 0.9 = 2.5
        let Found::Value(opposite) = charge(&ramps(true, false), true, 0.0, 50e-12) else { panic!() };
        assert!((opposite.k - 2.5).abs() < 1e-12, "{opposite:?}");
        assert!((opposite.delta_aggressor + 1.35).abs() < 1e-12 && (opposite.delta_victim - 0.9).abs() < 1e-12);
        // the same direction: 1 - 1.35 / 0.9
        let Found::Value(same) = charge(&ramps(true, true), true, 0.0, 50e-12) else { panic!() };
        assert!((same.k + 0.5).abs() < 1e-12, "{same:?}");
        // a falling victim and a rising aggressor are the opposite case mirrored
        let Found::Value(mirrored) = charge(&ramps(false, true), false, 0.0, 50e-12) else { panic!() };
        assert!((mirrored.k - 2.5).abs() < 1e-12, "{mirrored:?}");
        let Found::Value(mirrored_same) = charge(&ramps(false, false), false, 0.0, 50e-12) else { panic!() };
        assert!((mirrored_same.k + 0.5).abs() < 1e-12, "{mirrored_same:?}");
    }

    #[test]
    fn a_window_that_ends_at_or_before_its_start_is_a_miss() {
        let wave = ramps(true, false);
        for t_theta in [20e-12, 19e-12] {
            let found = charge(&wave, true, 20e-12, t_theta);
            assert!(matches!(&found, Found::Miss(reason) if reason.contains("at or before")), "{found:?}");
        }
        // a victim that moves away from its crossing
        let found = charge(&ramps(false, false), true, 0.0, 50e-12);
        assert!(matches!(&found, Found::Miss(reason) if reason.contains("not towards")), "{found:?}");
    }

    #[test]
    fn a_window_off_the_waveform_or_a_missing_column_fails() {
        let wave = ramps(true, false);
        assert!(charge_factor(&wave, "v(victim)", "v(aggressor)", true, 1.8, 0.0, 200e-12).is_err());
        assert!(charge_factor(&wave, "v(victim)", "v(aggressor)", true, 1.8, -1e-12, 50e-12).is_err());
        assert!(charge_factor(&wave, "v(victim)", "v(other)", true, 1.8, 0.0, 50e-12).is_err());
        assert!(charge_factor(&wave, "v(victim)", "v(aggressor)", true, 1.8, f64::NAN, 50e-12).is_err());
    }

    #[test]
    fn the_decks_delay_must_be_the_waveforms() {
        assert!(same_delay(1.0e-10, 1.0e-10 * (1.0 + 0.9e-6), "deck").is_ok());
        assert!(same_delay(1.0e-10 * (1.0 + 1.1e-6), 1.0e-10, "deck").is_err());
        assert!(same_delay(1.0e-10 * (1.0 - 1.1e-6), 1.0e-10, "deck").is_err());
        assert!(same_delay(f64::NAN, 1.0e-10, "deck").is_err());
    }

    // a victim that rises through 0.9 V at 1 ns and returns at 2 ns and 4 ns to the given depths below 0.9 V
    fn dipping(depths: [f64; 2]) -> (Vec<f64>, Vec<f64>) {
        let mut points = vec![(0.0, 0.0), (0.5e-9, 0.0), (1.5e-9, 1.8)];
        for (at, depth) in [(2e-9, depths[0]), (4e-9, depths[1])] {
            points.extend([(at, 1.8), (at + 0.5e-9, 0.9 - depth), (at + 1e-9, 1.8)]);
        }
        points.push((7e-9, 1.8));
        points.into_iter().unzip()
    }

    fn crossings_of(depths: [f64; 2]) -> Crossings {
        let (time, seen) = dipping(depths);
        match margin_crossings(&time, &seen, 0.9, NOISE_MARGIN * 1.8) {
            Found::Value(found) => found,
            Found::Miss(reason) => panic!("{reason}"),
        }
    }

    #[test]
    fn a_return_counts_only_past_the_margin() {
        let (inside, past) = (0.089, 0.091);
        // 1 ns: the first crossing at 1 ns; a return past the margin adds the crossing on its way back up
        let none = crossings_of([inside, inside]);
        assert_eq!(none.count, 1);
        assert!((none.first - 1e-9).abs() < 1e-18 && none.last == none.first, "{none:?}");
        assert!((none.excursion - inside).abs() < 1e-12, "{none:?}");
        for (depths, last) in [([inside, past], 4.5e-9 + 0.5e-9 * 0.091 / 0.991), ([past, inside], 2.5e-9 + 0.5e-9 * 0.091 / 0.991)] {
            let found = crossings_of(depths);
            assert_eq!(found.count, 2, "{depths:?}: {found:?}");
            assert!((found.first - 1e-9).abs() < 1e-18);
            assert!((found.last - last).abs() < 1e-15, "{depths:?}: {found:?}");
            assert!((found.excursion - past).abs() < 1e-12, "{depths:?}: {found:?}");
        }
        let both = crossings_of([past, past]);
        assert_eq!(both.count, 3);
    }

    #[test]
    fn a_victim_that_never_crosses_or_stays_back_is_a_miss() {
        let time = [0.0, 1e-9, 2e-9];
        assert!(matches!(margin_crossings(&time, &[0.0, 0.8, 0.85], 0.9, 0.09), Found::Miss(_)));
        assert!(matches!(margin_crossings(&time, &[0.0, 1.8, 0.5], 0.9, 0.09), Found::Miss(reason) if reason.contains("stays")));
    }

    // a delay that peaks (or dips) at the given offset, with unequal slopes on its two sides
    fn peaked(at: f64, sign: f64) -> impl Fn(f64) -> Result<f64> {
        move |offset: f64| Ok(100e-12 + sign * (20e-12 - if offset < at { 0.3 * (at - offset) } else { 0.7 * (offset - at) }))
    }

    #[test]
    fn the_search_keeps_the_largest_and_the_smallest() {
        let range = 100e-12;
        for at in [-23e-12, 31e-12] {
            let Found::Value(largest) = search(range, Goal::Largest, peaked(at, 1.0)).unwrap() else { panic!() };
            assert_eq!(largest.runs.len(), COARSE + GOLDEN);
            assert!((largest.offset - at).abs() < 2e-12, "{at}: {largest:?}");
            assert!(largest.runs.iter().all(|one| one.delay <= largest.delay));
            let Found::Value(smallest) = search(range, Goal::Smallest, peaked(at, -1.0)).unwrap() else { panic!() };
            assert!((smallest.offset - at).abs() < 2e-12, "{at}: {smallest:?}");
            assert!(smallest.runs.iter().all(|one| one.delay >= smallest.delay));
        }
    }

    #[test]
    fn unequal_delays_in_both_orders() {
        // two coarse neighbours of unequal delay, the larger first and then last; the search keeps the larger
        for (first, second) in [(5e-12, 3e-12), (3e-12, 5e-12)] {
            let delays = move |offset: f64| -> Result<f64> {
                let index = ((offset + 100e-12) / 20e-12).round() as i64;
                Ok(match index {
                    4 if (offset + 20e-12).abs() < 1e-18 => 100e-12 + first,
                    5 if offset.abs() < 1e-18 => 100e-12 + second,
                    _ => 100e-12,
                })
            };
            let Found::Value(largest) = search(100e-12, Goal::Largest, delays).unwrap() else { panic!() };
            assert_eq!(largest.delay, 100e-12 + first.max(second));
            let Found::Value(smallest) = search(100e-12, Goal::Smallest, move |offset| delays(offset).map(|delay| 200e-12 - delay)).unwrap() else { panic!() };
            assert_eq!(smallest.delay, 100e-12 - first.max(second));
        }
    }

    #[test]
    fn an_extreme_at_the_end_of_the_range_is_a_miss() {
        for (goal, sign, at) in [(Goal::Largest, 1.0, -150e-12), (Goal::Largest, 1.0, 150e-12), (Goal::Smallest, -1.0, 100e-12)] {
            let found = search(100e-12, goal, peaked(at, sign)).unwrap();
            assert!(matches!(&found, Found::Miss(reason) if reason.contains("end of the offset range")), "{at}: {found:?}");
        }
        // one coarse step inside the end is searched
        assert!(matches!(search(100e-12, Goal::Largest, peaked(80e-12, 1.0)).unwrap(), Found::Value(_)));
        assert!(search(0.0, Goal::Largest, peaked(0.0, 1.0)).is_err());
        assert!(search(100e-12, Goal::Largest, |_| Ok(f64::NAN)).is_err());
    }

    #[test]
    fn a_search_replay_follows_the_deck() {
        let Found::Value(found) = search(100e-12, Goal::Largest, peaked(31e-12, 1.0)).unwrap() else { panic!() };
        assert_eq!(replay_search(100e-12, Goal::Largest, &found.runs, "deck").unwrap(), Found::Value(found.clone()));
        let mut moved = found.runs.clone();
        moved[12].offset += 1e-15;
        assert!(replay_search(100e-12, Goal::Largest, &moved, "deck").unwrap_err().to_string().contains("asks for"));
        assert!(replay_search(100e-12, Goal::Largest, &found.runs[..18], "deck").is_err());
        let mut more = found.runs.clone();
        more.push(found.runs[0]);
        assert!(replay_search(100e-12, Goal::Largest, &more, "deck").is_err());
    }

    #[test]
    fn extremes_in_both_orders() {
        assert_eq!(extremes(&[1.0, 3.0, 2.0]), Some((0, 1)));
        assert_eq!(extremes(&[2.0, 3.0, 1.0]), Some((2, 1)));
        assert_eq!(extremes(&[3.0, 1.0]), Some((1, 0)));
        assert_eq!(extremes(&[1.0, 3.0]), Some((0, 1)));
        assert_eq!(extremes(&[]), None);
        assert_eq!(extremes(&[1.0, f64::NAN]), None);
    }

    #[test]
    fn overlaps() {
        assert_eq!(overlap((0.0, 50.0), (20.0, 60.0)), 30.0);
        assert_eq!(overlap((20.0, 60.0), (0.0, 50.0)), 30.0);
        assert_eq!(overlap((0.0, 10.0), (20.0, 60.0)), 0.0);
        assert_eq!(overlap((0.0, 100.0), (20.0, 60.0)), 40.0);
    }

    #[test]
    fn one_crossing_or_none() {
        let wave = ramps(true, false);
        assert!((crossing_once(&wave, "v(victim)", 0.9, true).unwrap() - 50e-12).abs() < 1e-18);
        assert!(crossing_once(&wave, "v(victim)", 0.9, false).is_err());
        let glitch = Waveform::parse(" time v(y)\n0 0\n1e-12 1\n2e-12 0\n3e-12 1\n", "glitch.txt").unwrap();
        assert!(crossing_once(&glitch, "v(y)", 0.5, true).unwrap_err().to_string().contains("2 times"));
    }
}
