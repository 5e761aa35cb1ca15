use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::error::{setup, Result};
use crate::liberty::{self, Group, Item};

// an entry whose before and after values both lie under a thousandth of the largest magnitude in its own table, taken
// over both runs, is judged against that thousandth instead of its own value, so that entries near zero (an energy
// changing sign) do not read as huge relative changes
const FLOOR: f64 = 1e-3;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Delay,
    Energy,
    Leakage,
    Capacitance,
    Other,
}

pub const KINDS: [Kind; 5] = [Kind::Delay, Kind::Energy, Kind::Leakage, Kind::Capacitance, Kind::Other];

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay and transition",
            Kind::Energy => "energy",
            Kind::Leakage => "leakage",
            Kind::Capacitance => "capacitance",
            Kind::Other => "other",
        }
    }

    // largest relative change allowed
    pub fn limit(self) -> f64 {
        match self {
            Kind::Delay => 1e-3,
            Kind::Energy | Kind::Leakage | Kind::Capacitance => 1e-2,
            Kind::Other => 0.0,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Pass,
    PastLimit,
    NoneCompared,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Change {
    pub relative: f64,
    pub before: f64,
    pub after: f64,
    pub place: String,
    pub by_floor: bool,
}

// moved entries by their relative change: under 1e-6, under 1e-4, within the kind's limit, past it
pub const BINS: [&str; 4] = ["under 1e-6", "1e-6 to 1e-4", "1e-4 to limit", "past limit"];

#[derive(Debug, Clone, Default)]
pub struct Tally {
    pub compared: usize,
    pub identical: usize,
    pub by_floor: usize,
    pub bins: [usize; 4],
    pub largest: Option<Change>,
    // the change over the largest magnitude of its own table, which a value near zero does not inflate
    pub largest_of_scale: Option<Change>,
}

impl Tally {
    pub fn moved(&self) -> usize {
        self.compared - self.identical
    }

    pub fn past(&self) -> usize {
        self.bins[3]
    }

    fn add(&mut self, kind: Kind, before: f64, after: f64, scale: f64, place: impl Fn() -> String) {
        self.compared += 1;
        if before == after {
            self.identical += 1;
            return;
        }
        let floor = FLOOR * scale;
        let by_floor = before.abs() < floor && after.abs() < floor;
        let relative = (after - before).abs() / if by_floor { floor } else { before.abs() };
        if by_floor {
            self.by_floor += 1;
        }
        let bin = match relative {
            _ if relative > kind.limit() => 3,
            _ if relative < 1e-6 => 0,
            _ if relative < 1e-4 => 1,
            _ => 2,
        };
        self.bins[bin] += 1;
        if self.largest.as_ref().is_none_or(|largest| relative > largest.relative) {
            self.largest = Some(Change { relative, before, after, place: place(), by_floor });
        }
        let of_scale = (after - before).abs() / scale;
        if self.largest_of_scale.as_ref().is_none_or(|largest| of_scale > largest.relative) {
            self.largest_of_scale = Some(Change { relative: of_scale, before, after, place: place(), by_floor: false });
        }
    }
}

#[derive(Debug, Default)]
pub struct Comparison {
    pub libraries: usize,
    pub cells: usize,
    pub tallies: [Tally; 5],
}

impl Comparison {
    pub fn tally(&self, kind: Kind) -> &Tally {
        &self.tallies[kind as usize]
    }

    pub fn verdict(&self, kind: Kind) -> Verdict {
        let tally = self.tally(kind);
        match &tally.largest {
            _ if tally.compared == 0 => Verdict::NoneCompared,
            Some(change) if change.relative > kind.limit() => Verdict::PastLimit,
            _ => Verdict::Pass,
        }
    }

    pub fn passed(&self) -> bool {
        KINDS.iter().all(|kind| self.verdict(*kind) == Verdict::Pass)
    }

    pub fn report(&self) -> String {
        let mut text = format!("{} libraries, {} cells\n", self.libraries, self.cells);
        text.push_str(&format!(
            "{:<21} {:>9} {:>9} {:>7} {:>8} {:>6}  {:<12} {:<10} {}\n",
            "kind", "compared", "identical", "moved", "by floor", "past", "largest", "limit", "verdict"
        ));
        for kind in KINDS {
            let tally = self.tally(kind);
            let largest = tally.largest.as_ref().map_or("none".to_string(), |change| percent(change.relative));
            let limit = if kind.limit() == 0.0 { "identical".to_string() } else { format!("{} %", 100.0 * kind.limit()) };
            let verdict = match self.verdict(kind) {
                Verdict::Pass => "pass",
                Verdict::PastLimit => "past limit",
                Verdict::NoneCompared => "none compared",
            };
            text.push_str(&format!(
                "{:<21} {:>9} {:>9} {:>7} {:>8} {:>6}  {:<12} {:<10} {}\n",
                kind.name(),
                tally.compared,
                tally.identical,
                tally.moved(),
                tally.by_floor,
                tally.past(),
                largest,
                limit,
                verdict
            ));
        }
        if KINDS.iter().any(|kind| self.tally(*kind).by_floor > 0) {
            text.push_str(&format!("by floor: moved entries under {FLOOR} of their table's largest magnitude, judged against that floor\n"));
        }
        for kind in KINDS {
            let tally = self.tally(kind);
            if tally.moved() > 0 {
                let bins: Vec<String> = BINS.iter().zip(tally.bins).map(|(name, count)| format!("{count} {name}")).collect();
                text.push_str(&format!("{}: moved {}\n", kind.name(), bins.join(", ")));
            }
            if let Some(change) = &tally.largest {
                let floor = if change.by_floor { " (judged by the floor)" } else { "" };
                text.push_str(&format!(
                    "{}: largest change {}{floor} at {}: {} before, {} after\n",
                    kind.name(),
                    percent(change.relative),
                    change.place,
                    change.before,
                    change.after
                ));
            }
            if let Some(change) = &tally.largest_of_scale {
                text.push_str(&format!(
                    "{}: largest change against its table's largest magnitude {} at {}: {} before, {} after\n",
                    kind.name(),
                    percent(change.relative),
                    change.place,
                    change.before,
                    change.after
                ));
            }
        }
        text
    }
}

fn percent(relative: f64) -> String {
    let value = 100.0 * relative;
    match value {
        _ if value == 0.0 => "0 %".to_string(),
        _ if value.is_infinite() => "inf %".to_string(),
        _ if value >= 0.01 => format!("{value:.4} %"),
        _ => format!("{value:.2e} %"),
    }
}

pub fn compare(before: &Path, after: &Path) -> Result<Comparison> {
    let mut problems = Vec::new();
    let found = [libraries(before, &mut problems), libraries(after, &mut problems)];
    let mut comparison = Comparison::default();

    // pairs by corner and file name
    for (key, path) in &found[0] {
        if !found[1].contains_key(key) {
            problems.push(format!("{} is not in {}", path.display(), after.join("liberty").display()));
        }
    }
    for (key, path) in &found[1] {
        if !found[0].contains_key(key) {
            problems.push(format!("{} is not in {}", path.display(), before.join("liberty").display()));
        }
    }
    for (key, path) in &found[0] {
        let Some(other) = found[1].get(key) else { continue };
        let files = [path.display().to_string(), other.display().to_string()];
        let texts: Vec<String> = [path, other]
            .iter()
            .filter_map(|path| std::fs::read_to_string(path).map_err(|error| problems.push(format!("{}: {error}", path.display()))).ok())
            .collect();
        if let [before_text, after_text] = texts.as_slice() {
            Walk { comparison: &mut comparison, problems: &mut problems, library: key.clone(), files }.library([before_text, after_text]);
        }
    }

    if !problems.is_empty() {
        return setup(problems.join("\n"));
    }
    Ok(comparison)
}

// every CORNER/FILE.lib under BUILD/liberty, by CORNER/FILE.lib
fn libraries(build: &Path, problems: &mut Vec<String>) -> BTreeMap<String, PathBuf> {
    let mut found = BTreeMap::new();
    let folder = build.join("liberty");
    let listed = |folder: &Path, problems: &mut Vec<String>| -> Vec<PathBuf> {
        match std::fs::read_dir(folder).and_then(|entries| entries.map(|entry| entry.map(|entry| entry.path())).collect::<std::io::Result<Vec<_>>>()) {
            Ok(paths) => paths,
            Err(error) => {
                problems.push(format!("{}: {error}", folder.display()));
                Vec::new()
            }
        }
    };
    for corner in listed(&folder, problems) {
        if !corner.is_dir() {
            problems.push(format!("{} is not a corner folder", corner.display()));
            continue;
        }
        for path in listed(&corner, problems) {
            let name = path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
            let corner_name = corner.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
            if !path.is_file() || !name.ends_with(".lib") {
                problems.push(format!("{} is not a library", path.display()));
                continue;
            }
            found.insert(format!("{corner_name}/{name}"), path);
        }
    }
    if found.is_empty() && folder.is_dir() {
        problems.push(format!("{} holds no library", folder.display()));
    }
    found
}

// the first line names the command that wrote the library, so it differs between runs
fn parse(text: &str, file: &str) -> Result<Group> {
    let first = text.lines().next().unwrap_or("").trim();
    if !(first.starts_with("/*") && first.ends_with("*/")) {
        return setup(format!("{file}:1: the first line is not the comment naming the command that wrote the library"));
    }
    liberty::parse(&text[text.find('\n').unwrap_or(text.len())..], file)
}

enum Reading {
    Number(f64),
    Garbled,
    Text,
}

fn reading(value: &str, quoted: bool) -> Reading {
    if quoted || !value.starts_with(|first: char| first.is_ascii_digit() || "+-.".contains(first)) {
        return Reading::Text;
    }
    liberty::number(value).map_or(Reading::Garbled, Reading::Number)
}

fn table_kind(kind: &str, parent: &str) -> Kind {
    match kind {
        "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition" => Kind::Delay,
        "rise_power" | "fall_power" if parent == "internal_power" => Kind::Energy,
        _ => Kind::Other,
    }
}

fn attribute_kind(name: &str, group: &str) -> Kind {
    match name {
        "value" if group == "leakage_power" => Kind::Leakage,
        "cell_leakage_power" => Kind::Leakage,
        "capacitance" | "rise_capacitance" | "fall_capacitance" | "rise_capacitance_range" | "fall_capacitance_range" => Kind::Capacitance,
        // read off the transition tables, so it moves with them
        "max_capacitance" => Kind::Delay,
        _ => Kind::Other,
    }
}

// a group's name in messages and its key between the two runs
fn label(group: &Group) -> String {
    let keys: &[&str] = match group.kind.as_str() {
        "timing" => &["related_pin", "timing_type", "when"],
        "internal_power" => &["related_pin", "when"],
        "leakage_power" => &["when"],
        _ => &[],
    };
    // a table is known by its kind alone, since its template's name follows its shape, which the indices compare
    let mut parts = if group.item("values").is_some() { Vec::new() } else { group.names.clone() };
    parts.extend(keys.iter().filter_map(|key| group.simple(key).map(|value| format!("{key} {value}"))));
    if parts.is_empty() && group.item("values").is_some() {
        return group.kind.clone();
    }
    format!("{} ({})", group.kind, parts.join(", "))
}

fn attributes(group: &Group) -> Vec<(String, &Item)> {
    let mut seen: BTreeMap<&str, usize> = BTreeMap::new();
    let mut found = Vec::new();
    for item in &group.items {
        let (Item::Simple { name, .. } | Item::Complex { name, .. }) = item else { continue };
        let count = seen.entry(name).or_default();
        *count += 1;
        let key = if *count == 1 { name.clone() } else { format!("{name} #{count}") };
        found.push((key, item));
    }
    found
}

fn subgroups(group: &Group) -> Vec<(String, &Group)> {
    group
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(group) => Some((label(group), group)),
            _ => None,
        })
        .collect()
}

fn rows(values: &[String], file: &str, line: usize, place: &str) -> std::result::Result<Vec<Vec<f64>>, String> {
    values
        .iter()
        .enumerate()
        .map(|(row, text)| {
            text.split(',')
                .map(|entry| liberty::number(entry).ok_or(format!("{file}:{line}: {place} row {row} entry \"{}\" is not a number", entry.trim())))
                .collect()
        })
        .collect()
}

fn shape(rows: &[Vec<f64>]) -> String {
    let lengths: Vec<String> = rows.iter().map(|row| row.len().to_string()).collect();
    match rows.first() {
        Some(first) if rows.iter().all(|row| row.len() == first.len()) => format!("{} rows of {}", rows.len(), first.len()),
        _ => format!("rows of {}", lengths.join(", ")),
    }
}

struct Walk<'a> {
    comparison: &'a mut Comparison,
    problems: &'a mut Vec<String>,
    library: String,
    files: [String; 2],
}

impl Walk<'_> {
    fn library(&mut self, texts: [&str; 2]) {
        let mut parsed = Vec::new();
        for (text, file) in texts.iter().zip(&self.files) {
            match parse(text, file) {
                Ok(library) => parsed.push(library),
                Err(error) => self.problems.push(error.to_string()),
            }
        }
        let [before, after] = parsed.as_slice() else { return };
        self.comparison.libraries += 1;

        let cells = [before, after].map(|library| library.groups("cell").map(|cell| (label(cell), cell)).collect());
        for (label, before_cell, after_cell) in self.matched(cells, |cell| cell.line, "library") {
            self.comparison.cells += 1;
            self.group(before_cell, after_cell, "library", &mut vec![label]);
        }
    }

    // the pairs of equal keys; a key on one side only or twice on one side is a problem
    fn matched<'g, T>(&mut self, sides: [Vec<(String, &'g T)>; 2], line: fn(&T) -> usize, place: &str) -> Vec<(String, &'g T, &'g T)> {
        let mut twice = Vec::new();
        for (side, file) in sides.iter().zip(&self.files) {
            for (index, (key, found)) in side.iter().enumerate() {
                if side[..index].iter().any(|(earlier, _)| earlier == key) {
                    self.problems.push(format!("{file}:{}: {place}: {key} is given twice", line(found)));
                    twice.push(key.clone());
                }
            }
        }
        for (this, other) in [(0, 1), (1, 0)] {
            for (key, found) in &sides[this] {
                if !sides[other].iter().any(|(other_key, _)| other_key == key) {
                    self.problems.push(format!("{}:{}: {place}: {key} is not in {}", self.files[this], line(found), self.files[other]));
                }
            }
        }
        sides[0]
            .iter()
            .filter(|(key, _)| !twice.contains(key))
            .filter_map(|(key, before)| sides[1].iter().find(|(other, _)| other == key).map(|(_, after)| (key.clone(), *before, *after)))
            .collect()
    }

    fn group(&mut self, before: &Group, after: &Group, parent: &str, trail: &mut Vec<String>) {
        let place = trail.join(", ");
        for (key, before_item, after_item) in self.matched([attributes(before), attributes(after)], Item::line, &place) {
            self.attribute(&key, [before_item, after_item], before, parent, &place);
        }
        for (key, before_group, after_group) in self.matched([subgroups(before), subgroups(after)], |group| group.line, &place) {
            trail.push(key);
            self.group(before_group, after_group, &before.kind, trail);
            trail.pop();
        }
    }

    fn attribute(&mut self, key: &str, items: [&Item; 2], group: &Group, parent: &str, place: &str) {
        let lines = [items[0].line(), items[1].line()];
        match items {
            [Item::Simple { value, quoted, .. }, Item::Simple { value: other, quoted: other_quoted, .. }] => {
                self.scalar(attribute_kind(key, &group.kind), [(value, *quoted), (other, *other_quoted)], lines, &format!("{place}, {key}"));
            }
            [Item::Complex { name, values, .. }, Item::Complex { values: others, .. }] if name == "values" => {
                self.table(table_kind(&group.kind, parent), [values, others], lines, group, &format!("{place}, {key}"));
            }
            [Item::Complex { name, values, .. }, Item::Complex { values: others, .. }] if name.starts_with("index_") => {
                let read = [0, 1].map(|side| rows([values, others][side], &self.files[side], lines[side], &format!("{place}, {key}")));
                match read {
                    [Ok(before), Ok(after)] if before == after => {}
                    [Ok(_), Ok(_)] => self.problems.push(format!("{}:{}: {place}: {key} differs from {}:{}", self.files[0], lines[0], self.files[1], lines[1])),
                    [before, after] => self.problems.extend([before.err(), after.err()].into_iter().flatten()),
                }
            }
            [Item::Complex { values, quoted, .. }, Item::Complex { values: others, quoted: others_quoted, .. }] => {
                if values.len() != others.len() {
                    self.problems.push(format!(
                        "{}:{}: {place}: {key} has {} values, {} in {}:{}",
                        self.files[0],
                        lines[0],
                        values.len(),
                        others.len(),
                        self.files[1],
                        lines[1]
                    ));
                    return;
                }
                for index in 0..values.len() {
                    let pair = [(&values[index], quoted[index]), (&others[index], others_quoted[index])];
                    self.scalar(attribute_kind(key, &group.kind), pair, lines, &format!("{place}, {key} [{index}]"));
                }
            }
            _ => self.problems.push(format!("{}:{}: {place}: {key} is written differently in {}:{}", self.files[0], lines[0], self.files[1], lines[1])),
        }
    }

    fn scalar(&mut self, kind: Kind, values: [(&String, bool); 2], lines: [usize; 2], place: &str) {
        let readings = values.map(|(value, quoted)| reading(value, quoted));
        match readings {
            [Reading::Number(before), Reading::Number(after)] => {
                let library = &self.library;
                self.comparison.tallies[kind as usize].add(kind, before, after, before.abs().max(after.abs()), || format!("{library}, {place}"));
            }
            [Reading::Text, Reading::Text] if values[0].0 == values[1].0 => {}
            [Reading::Text, Reading::Text] => self.problems.push(format!(
                "{}:{}: {place}: \"{}\" differs from \"{}\" in {}:{}",
                self.files[0], lines[0], values[0].0, values[1].0, self.files[1], lines[1]
            )),
            _ => {
                for side in 0..2 {
                    if !matches!(readings[side], Reading::Number(_)) {
                        self.problems.push(format!("{}:{}: {place} \"{}\" is not a number", self.files[side], lines[side], values[side].0));
                    }
                }
            }
        }
    }

    fn table(&mut self, kind: Kind, values: [&Vec<String>; 2], lines: [usize; 2], group: &Group, place: &str) {
        let read = [0, 1].map(|side| rows(values[side], &self.files[side], lines[side], place));
        let [before, after] = match read {
            [Ok(before), Ok(after)] => [before, after],
            [before, after] => {
                self.problems.extend([before.err(), after.err()].into_iter().flatten());
                return;
            }
        };
        if shape(&before) != shape(&after) {
            self.problems.push(format!(
                "{}:{}: {place}: {} differ from {} in {}:{}",
                self.files[0],
                lines[0],
                shape(&before),
                shape(&after),
                self.files[1],
                lines[1]
            ));
            return;
        }

        // index values only name the entry here, and are compared as attributes of their own
        let index = |name: &str| -> Option<Vec<f64>> {
            match group.item(name) {
                Some(Item::Complex { values, .. }) => values.iter().flat_map(|row| row.split(',')).map(liberty::number).collect(),
                _ => None,
            }
        };
        let (index_1, index_2) = (index("index_1"), index("index_2"));
        let name = |row: usize, column: usize| -> String {
            let at = |index: &Option<Vec<f64>>, position: usize| index.as_ref().and_then(|index| index.get(position).copied());
            let points = match before.len() {
                1 => at(&index_1, column).map(|point| format!(" (index_1 {point})")),
                _ => at(&index_1, row).zip(at(&index_2, column)).map(|(first, second)| format!(" (index_1 {first}, index_2 {second})")),
            };
            let position = if before.len() == 1 { format!("[{column}]") } else { format!("[{row},{column}]") };
            format!("{position}{}", points.unwrap_or_default())
        };

        let largest = before.iter().chain(&after).flatten().fold(0.0_f64, |largest, value| largest.max(value.abs()));
        let library = &self.library;
        let tally = &mut self.comparison.tallies[kind as usize];
        for (row, (before_row, after_row)) in before.iter().zip(&after).enumerate() {
            for (column, (before_value, after_value)) in before_row.iter().zip(after_row).enumerate() {
                tally.add(kind, *before_value, *after_value, largest, || format!("{library}, {place} {}", name(row, column)));
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = include_str!("../tests/cases/compare/small.lib");

    fn edited(text: &str, edits: &[(&str, &str)]) -> String {
        let mut text = text.to_string();
        for (from, to) in edits {
            assert_eq!(text.matches(from).count(), 1, "{from}");
            text = text.replacen(from, to, 1);
        }
        text
    }

    fn compared(before: &str, after: &str) -> std::result::Result<Comparison, String> {
        let mut comparison = Comparison::default();
        let mut problems = Vec::new();
        let files = ["before/small.lib".to_string(), "after/small.lib".to_string()];
        Walk { comparison: &mut comparison, problems: &mut problems, library: "tt/small.lib".into(), files }.library([before, after]);
        if problems.is_empty() {
            Ok(comparison)
        } else {
            Err(problems.join("\n"))
        }
    }

    fn failure(after: &str) -> String {
        compared(SMALL, after).unwrap_err()
    }

    #[test]
    fn same_text_is_identical() {
        let comparison = compared(SMALL, SMALL).unwrap();
        let counts: Vec<(usize, usize)> = KINDS.iter().map(|kind| (comparison.tally(*kind).compared, comparison.tally(*kind).identical)).collect();
        assert_eq!(counts, [(17, 17), (8, 8), (2, 2), (3, 3), (1, 1)]);
        assert!(comparison.passed());
        assert_eq!((comparison.libraries, comparison.cells), (1, 1));
        assert!(
            comparison.report().contains("delay and transition         17        17       0        0      0  none         0.1 %      pass"),
            "{}",
            comparison.report()
        );
    }

    #[test]
    fn changes_just_inside_and_past_each_limit() {
        let cases = [
            (
                Kind::Delay,
                "0.2000000000",
                ["0.2001990000", "0.1998010000"],
                ["0.2002010000", "0.1997990000"],
                "cell_rise, values [0,1] (index_1 0.01, index_2 0.1)",
            ),
            (
                Kind::Energy,
                "0.0045000000",
                ["0.0045440000", "0.0044560000"],
                ["0.0045460000", "0.0044540000"],
                "rise_power, values [0,0] (index_1 0.01, index_2 0.001)",
            ),
            (Kind::Leakage, "0.0050000000", ["0.0050490000", "0.0049510000"], ["0.0050510000", "0.0049490000"], "leakage_power (when A), value"),
            (Kind::Capacitance, "0.0020000000", ["0.0020190000", "0.0019810000"], ["0.0020210000", "0.0019790000"], "pin (A), capacitance"),
            (Kind::Delay, "0.1000000000", ["0.1000990000", "0.0999010000"], ["0.1001010000", "0.0998990000"], "pin (Y), max_capacitance"),
            (Kind::Other, "3.7536000000", ["3.75360", "3.7536e0"], ["3.7536000001", "3.7535999999"], "cell (small_inv), area"),
        ];
        for (kind, from, inside, past, place) in cases {
            for to in inside {
                let comparison = compared(SMALL, &edited(SMALL, &[(from, to)])).unwrap();
                assert!(comparison.passed(), "{from} to {to}\n{}", comparison.report());
            }
            for to in past {
                let comparison = compared(SMALL, &edited(SMALL, &[(from, to)])).unwrap();
                assert_eq!(comparison.verdict(kind), Verdict::PastLimit, "{from} to {to}");
                assert!(KINDS.iter().all(|other| *other == kind || comparison.verdict(*other) == Verdict::Pass));
                assert!(!comparison.passed());
                let change = comparison.tally(kind).largest.clone().unwrap();
                assert!(change.place.ends_with(place), "{}", change.place);
                assert!(change.place.starts_with("tt/small.lib, cell (small_inv)"), "{}", change.place);
                assert_eq!((change.before, change.after), (from.parse().unwrap(), to.parse().unwrap()));
                assert_eq!(comparison.tally(kind).moved(), 1);
                assert_eq!(comparison.tally(kind).past(), 1);
            }
        }
    }

    #[test]
    fn moved_entries_by_bin_and_against_their_table() {
        // relative changes of 1e-5, 9.3e-8, 5e-4 and 2e-3; against their tables' largest magnitudes (0.41, 0.5, 0.36 and
        // 0.29) the rise_transition move of 3.05e-5 is the largest, 8.47e-5
        let edits = [
            ("0.0210000000", "0.0210002100"),
            ("0.0430000000", "0.0430000040"),
            ("0.0610000000", "0.0610305000"),
            ("0.0090000000", "0.0090180000"),
        ];
        let after = edited(SMALL, &edits);
        for (before, after) in [(SMALL, after.as_str()), (after.as_str(), SMALL)] {
            let comparison = compared(before, after).unwrap();
            let tally = comparison.tally(Kind::Delay);
            assert_eq!(tally.bins, [1, 1, 1, 1]);
            assert_eq!(tally.past(), 1);
            let scaled = tally.largest_of_scale.clone().unwrap();
            assert!(scaled.place.contains("rise_transition, values [1,0]"), "{}", scaled.place);
            assert!((scaled.relative - 3.05e-5 / 0.36).abs() < 1e-9, "{}", scaled.relative);
            assert!(tally.largest.as_ref().unwrap().place.contains("fall_transition"));
            assert!(comparison.report().contains("delay and transition: moved 1 under 1e-6, 1 1e-6 to 1e-4, 1 1e-4 to limit, 1 past limit"), "{}", comparison.report());
        }
    }

    #[test]
    fn largest_change_kept_in_either_order() {
        let small = ("0.2000000000", "0.2000600000");
        let large = ("0.3000000000", "0.3002400000");
        for edits in [[small, large], [large, small]] {
            let after = edited(SMALL, &edits);
            for (before, after) in [(SMALL, after.as_str()), (after.as_str(), SMALL)] {
                let comparison = compared(before, after).unwrap();
                let change = comparison.tally(Kind::Delay).largest.clone().unwrap();
                assert!(change.place.contains("rise_transition, values [0,1]"), "{}", change.place);
                assert!((change.relative - 0.0008).abs() < 1e-6, "{}", change.relative);
                assert_eq!(comparison.tally(Kind::Delay).moved(), 2);
                assert!(comparison.passed());
            }
        }
    }

    #[test]
    fn tiny_entries_are_judged_by_the_floor() {
        // the floor of the cell_fall table is 1e-3 of 0.5, so 1e-5 may move by 5e-7 within 0.1 percent
        for to in ["0.0000104000", "0.0000096000"] {
            let comparison = compared(SMALL, &edited(SMALL, &[("0.0000100000", to)])).unwrap();
            let tally = comparison.tally(Kind::Delay);
            assert_eq!((tally.moved(), tally.by_floor), (1, 1));
            assert!(comparison.passed(), "{}", comparison.report());
            assert!(comparison.report().contains("(judged by the floor)"));
        }
        for to in ["0.0000106000", "0.0000094000"] {
            let comparison = compared(SMALL, &edited(SMALL, &[("0.0000100000", to)])).unwrap();
            assert_eq!(comparison.tally(Kind::Delay).by_floor, 1);
            assert_eq!(comparison.verdict(Kind::Delay), Verdict::PastLimit);
        }

        // an entry leaving the floor is judged by its own value
        let comparison = compared(SMALL, &edited(SMALL, &[("0.0000100000", "0.0006000000")])).unwrap();
        assert_eq!(comparison.tally(Kind::Delay).by_floor, 0);
        assert!((comparison.tally(Kind::Delay).largest.as_ref().unwrap().relative - 59.0).abs() < 1e-9);
    }

    #[test]
    fn missing_or_different_structure_fails() {
        let cases = [
            (vec![("cell (\"small_inv\")", "cell (\"small_buf\")")], "cell (small_inv) is not in after/small.lib"),
            (
                vec![("fall_transition (\"del_1_2_2\") {", "rise_transition (\"del_1_2_2\") {")],
                "before/small.lib:57: cell (small_inv), pin (Y), timing (related_pin A, timing_type combinational): fall_transition is not in after/small.lib",
            ),
            (vec![("timing_type : \"combinational\";", "timing_type : \"combinational\";\n                when : \"A\";")], "timing (related_pin A, timing_type combinational) is not in"),
            (vec![("related_pin : \"A\";\n                rise_power", "related_pin : \"B\";\n                rise_power")], "internal_power (related_pin A) is not in"),
            (vec![("when : \"A\";", "when : \"!A\";")], "leakage_power (when A) is not in"),
            (vec![("max_capacitance : 0.1000000000;\n", "")], "max_capacitance is not in after/small.lib"),
            (vec![("cell_rise (\"del_1_2_2\") {\n                    index_1(\"0.01, 0.5\");", "cell_rise (\"del_1_2_2\") {\n                    index_1(\"0.01, 0.6\");")], "cell_rise: index_1 differs from after/small.lib:40"),
            (vec![("0.0520000000, 0.4100000000", "0.0520000000")], "cell_rise, values: 2 rows of 2 differ from rows of 2, 1 in after/small.lib:42"),
            (vec![("0.0520000000", "0.O520000000")], "after/small.lib:42: cell (small_inv), pin (Y), timing (related_pin A, timing_type combinational), cell_rise, values row 1 entry \"0.O520000000\" is not a number"),
            (vec![("area : 3.7536000000", "area : 3.75S6000000")], "after/small.lib:9: cell (small_inv), area \"3.75S6000000\" is not a number"),
            (vec![("area : 3.7536000000", "area : \"3.7536000000\"")], "after/small.lib:9: cell (small_inv), area \"3.7536000000\" is not a number"),
            (vec![("function : \"(!A)\"", "function : \"(A)\"")], "before/small.lib:19: cell (small_inv), pin (Y), function: \"(!A)\" differs from \"(A)\" in after/small.lib:19"),
            (vec![("area : 3.7536000000;", "area 3.7536000000;")], "after/small.lib:9: missing ':' after area"),
            (vec![("/* Generated", "/ Generated")], "after/small.lib:1: the first line is not the comment"),
            (vec![("        area", "        area : 1;\n        area")], "cell (small_inv): area #2 is not in before/small.lib"),
        ];
        for (edits, expected) in cases {
            let found = failure(&edited(SMALL, &edits));
            assert!(found.contains(expected), "{found}\nexpected {expected}");
        }
    }

    #[test]
    fn a_template_renamed_alone_is_no_change() {
        let comparison = compared(SMALL, &edited(SMALL, &[("fall_transition (\"del_1_2_2\") {", "fall_transition (\"del_1_2_2_shaped\") {")])).unwrap();
        assert!(comparison.passed(), "{}", comparison.report());
    }

    #[test]
    fn quoting_alone_is_no_change() {
        let comparison = compared(SMALL, &edited(SMALL, &[("direction : \"input\"", "direction : input")])).unwrap();
        assert!(comparison.passed(), "{}", comparison.report());
    }

    #[test]
    fn a_group_twice_fails() {
        let twice = edited(SMALL, &[("        area", "        pin (\"A\") {\n        }\n        area")]);
        let found = compared(&twice, &twice).unwrap_err();
        assert!(found.contains("before/small.lib:13: cell (small_inv): pin (A) is given twice"), "{found}");
    }

    #[test]
    fn nothing_of_a_kind_is_no_pass() {
        let without = edited(SMALL, &[("            value : 0.0050000000;\n", ""), ("        cell_leakage_power : 0.0027000000;\n", "")]);
        let comparison = compared(&without, &without).unwrap();
        assert_eq!(comparison.verdict(Kind::Leakage), Verdict::NoneCompared);
        assert!(!comparison.passed());
        assert!(comparison.report().contains("none compared"));
    }

    #[test]
    fn percent_reads_at_every_size() {
        assert_eq!(percent(0.0), "0 %");
        assert_eq!(percent(1e-3), "0.1000 %");
        assert_eq!(percent(1e-2), "1.0000 %");
        assert_eq!(percent(2.5e-7), "2.50e-5 %");
        assert_eq!(percent(f64::INFINITY), "inf %");
    }
}
