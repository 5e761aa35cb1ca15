use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{setup, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Class {
    Delay,
    Transition,
}

impl Class {
    pub fn name(self) -> &'static str {
        match self {
            Class::Delay => "delay",
            Class::Transition => "transition",
        }
    }
}

// one row of signoff's models/reference.CORNER.csv
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub class: Class,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl Entry {
    // signoff's error: the distance from the kit's entry over the kit's entry
    pub fn error(&self) -> f64 {
        (self.own_ps - self.kit_ps).abs() / self.kit_ps.abs()
    }

    pub fn ratio(&self) -> f64 {
        self.kit_ps / self.own_ps
    }
}

const COLUMNS: [&str; 7] = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"];

pub fn read(path: &Path) -> Result<Vec<Entry>> {
    let text = std::fs::read_to_string(path).or_else(|error| setup(format!("{}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, name: &str) -> Result<Vec<Entry>> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else { return setup(format!("{name} is empty")) };
    let header = fields(header).ok_or_else(|| crate::error::Error::Setup(format!("{name}:1: unbalanced quote in the header")))?;
    let mut at = [0; 7];
    for (slot, column) in at.iter_mut().zip(COLUMNS) {
        match header.iter().position(|field| field == column) {
            Some(place) => *slot = place,
            None => return setup(format!("{name}:1: no column {column}")),
        }
    }
    let mut entries = Vec::new();
    for (number, line) in lines {
        let garbled = |why: &str| setup(format!("{name}:{}: {why}: {line}", number + 1));
        let Some(row) = fields(line) else { return garbled("unbalanced quote") };
        if row.len() != header.len() {
            return garbled(&format!("{} fields where the header has {}", row.len(), header.len()));
        }
        let class = match row[at[3]].as_str() {
            "cell_rise" | "cell_fall" => Class::Delay,
            "rise_transition" | "fall_transition" => Class::Transition,
            _ => return garbled("a table that is neither a delay nor a transition"),
        };
        let number_of = |column: usize| row[at[column]].parse::<f64>().ok().filter(|value| value.is_finite());
        let (Some(own_ps), Some(kit_ps)) = (number_of(5), number_of(6)) else { return garbled("own_ps and kit_ps must be numbers") };
        // a slow input can put the output's crossing before the input's, so a delay may be negative
        if own_ps == 0.0 || kit_ps == 0.0 {
            return garbled("own_ps and kit_ps must not be zero");
        }
        entries.push(Entry { cell: row[at[0]].clone(), arc: row[at[1]].clone(), table: row[at[3]].clone(), class, own_ps, kit_ps });
    }
    if entries.is_empty() {
        return setup(format!("{name} holds no entry"));
    }
    Ok(entries)
}

// the fields of one line as Python's csv module writes them; None for an unbalanced quote
fn fields(line: &str) -> Option<Vec<String>> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    let mut characters = line.chars().peekable();
    while let Some(character) = characters.next() {
        match (character, quoted) {
            ('"', true) if characters.peek() == Some(&'"') => {
                characters.next();
                fields.last_mut()?.push('"');
            }
            ('"', _) => quoted = !quoted,
            (',', false) => fields.push(String::new()),
            (other, _) => fields.last_mut()?.push(other),
        }
    }
    (!quoted).then_some(fields)
}

// numpy's median and linear quantile, on a copy
pub fn quantile(values: &[f64], share: f64) -> Option<f64> {
    sorted(values).map(|sorted| quantile_of_sorted(&sorted, share))
}

fn sorted(values: &[f64]) -> Option<Vec<f64>> {
    if values.is_empty() || values.iter().any(|value| value.is_nan()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(|a, b| a.total_cmp(b));
    Some(sorted)
}

fn quantile_of_sorted(sorted: &[f64], share: f64) -> f64 {
    let place = share * (sorted.len() - 1) as f64;
    let low = place.floor() as usize;
    let high = place.ceil() as usize;
    sorted[low] + (sorted[high] - sorted[low]) * (place - low as f64)
}

pub fn median(values: &[f64]) -> Option<f64> {
    quantile(values, 0.5)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub count: usize,
    pub median: f64,
    pub lower_quartile: f64,
    pub upper_quartile: f64,
    pub least: f64,
    pub greatest: f64,
}

pub fn spread(values: &[f64]) -> Option<Spread> {
    let sorted = sorted(values)?;
    Some(Spread {
        count: values.len(),
        median: quantile_of_sorted(&sorted, 0.5),
        lower_quartile: quantile_of_sorted(&sorted, 0.25),
        upper_quartile: quantile_of_sorted(&sorted, 0.75),
        least: sorted[0],
        greatest: sorted[sorted.len() - 1],
    })
}

// error of every entry of a class, or of all with None
pub fn errors(entries: &[Entry], class: Option<Class>) -> Vec<f64> {
    entries.iter().filter(|entry| class.is_none_or(|wanted| entry.class == wanted)).map(Entry::error).collect()
}

// the cell whose median error is greatest, as signoff names the furthest
pub fn furthest(entries: &[Entry]) -> Option<(String, f64)> {
    let mut by_cell: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for entry in entries {
        by_cell.entry(&entry.cell).or_default().push(entry.error());
    }
    by_cell
        .into_iter()
        .filter_map(|(cell, errors)| Some((cell.to_string(), median(&errors)?)))
        .fold(None, |best: Option<(String, f64)>, next| match best {
            Some(kept) if kept.1 >= next.1 => Some(kept),
            _ => Some(next),
        })
}

// a ratio of two delays means nothing where one of them lies near zero, as at a slow input
pub const RATIO_FLOOR_PS: f64 = 5.0;

#[derive(Debug, Clone, PartialEq)]
pub struct Ratios {
    pub spread: Option<Spread>,
    // entries under the floor
    pub left_out: usize,
}

// kit entry over Tilk's entry, for each cell and class, where both lie at RATIO_FLOOR_PS or more
pub fn ratios(entries: &[Entry]) -> BTreeMap<(String, Class), Ratios> {
    let mut by_cell: BTreeMap<(String, Class), (Vec<f64>, usize)> = BTreeMap::new();
    for entry in entries {
        let found = by_cell.entry((entry.cell.clone(), entry.class)).or_default();
        if entry.own_ps.abs() >= RATIO_FLOOR_PS && entry.kit_ps.abs() >= RATIO_FLOOR_PS {
            found.0.push(entry.ratio());
        } else {
            found.1 += 1;
        }
    }
    by_cell.into_iter().map(|(key, (values, left_out))| (key, Ratios { spread: spread(&values), left_out })).collect()
}

// signoff's report.json, read once
pub struct Report {
    name: String,
    value: serde_json::Value,
}

impl Report {
    pub fn parse(text: &str, name: &str) -> Result<Report> {
        let value = serde_json::from_str(text).or_else(|error| setup(format!("{name}: {error}")))?;
        Ok(Report { name: name.to_string(), value })
    }

    // the figure kit_median_error_CORNER_plain_pct
    pub fn median(&self, corner: &str) -> Result<f64> {
        let key = format!("kit_median_error_{corner}_plain_pct");
        let found = self.value.get("figures").and_then(|figures| figures.get(&key)).and_then(serde_json::Value::as_f64);
        found.ok_or_else(|| crate::error::Error::Setup(format!("{} has no figure {key}", self.name)))
    }
}

// one delay or slew item of signoff's arcs check
#[derive(Debug, Clone, PartialEq)]
pub struct ArcItem {
    pub cell: String,
    pub corner: String,
    pub name: String,
    pub table_ps: f64,
    pub ngspice_ps: f64,
}

impl ArcItem {
    pub fn error(&self) -> f64 {
        self.table_ps / self.ngspice_ps - 1.0
    }
}

// the delay and slew items of report.json, each against the end of ngspice's span nearest the table
pub fn arc_items(report: &Report) -> Result<Vec<ArcItem>> {
    let name = &report.name;
    let Some(items) = report.value.pointer("/checks/arcs/items").and_then(serde_json::Value::as_array) else {
        return setup(format!("{name} has no items of the arcs check"));
    };
    let mut found = Vec::new();
    for item in items {
        let label = item.get("name").and_then(serde_json::Value::as_str).unwrap_or("");
        let parts: Vec<&str> = label.split('/').collect();
        if parts.len() < 3 || !matches!(parts[2], "delay" | "slew") {
            continue;
        }
        let garbled = || setup(format!("{name}: arcs item {label:?} has no table_ps and ngspice_ps"));
        let Some(table_ps) = item.get("table_ps").and_then(serde_json::Value::as_f64) else { return garbled() };
        let span: Vec<f64> = item.get("ngspice_ps").and_then(serde_json::Value::as_array).map(|list| list.iter().filter_map(serde_json::Value::as_f64).collect()).unwrap_or_default();
        let Some(nearest) = span.iter().copied().filter(|value| *value != 0.0).min_by(|a, b| (a - table_ps).abs().total_cmp(&(b - table_ps).abs())) else { return garbled() };
        // signoff passes a table value inside ngspice's span as exact
        let (least, greatest) = span.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(*value), high.max(*value)));
        let nearest = if (least..=greatest).contains(&table_ps) { table_ps } else { nearest };
        found.push(ArcItem { cell: parts[0].to_string(), corner: parts[1].to_string(), name: parts[2..].join("/"), table_ps, ngspice_ps: nearest });
    }
    if found.is_empty() {
        return setup(format!("{name} has no delay or slew item"));
    }
    Ok(found)
}

// the item furthest from ngspice for each cell and corner
pub fn worst_arcs(items: &[ArcItem]) -> BTreeMap<(String, String), ArcItem> {
    let mut worst: BTreeMap<(String, String), ArcItem> = BTreeMap::new();
    for item in items {
        let key = (item.corner.clone(), item.cell.clone());
        match worst.get(&key) {
            Some(kept) if kept.error().abs() >= item.error().abs() => {}
            _ => {
                worst.insert(key, item.clone());
            }
        }
    }
    worst
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

    #[test]
    fn reads_rows_and_errors() {
        let text = format!("{HEADER}inv,A-Y,combinational,cell_rise,0 0,110,100\ninv,A-Y,combinational,fall_transition,0 1,45,50\n");
        let entries = parse(&text, "r.csv").unwrap();
        assert_eq!(entries.len(), 2);
        assert!((entries[0].error() - 0.10).abs() < 1e-12);
        assert!((entries[1].error() - 0.10).abs() < 1e-12);
        assert!((entries[0].ratio() - 100.0 / 110.0).abs() < 1e-12);
        assert_eq!(entries[1].class, Class::Transition);
    }

    #[test]
    fn negative_delays_are_read() {
        let entries = parse(&format!("{HEADER}inv,A-Y,combinational,cell_fall,6 0,-3.5,20\n"), "r.csv").unwrap();
        assert!((entries[0].error() - 23.5 / 20.0).abs() < 1e-12);
    }

    #[test]
    fn quoted_fields_keep_their_commas() {
        let text = format!("{HEADER}inv,\"A,B\",combinational,cell_fall,\"0 0\",1,2\n");
        assert_eq!(parse(&text, "r.csv").unwrap()[0].arc, "A,B");
    }

    #[test]
    fn missing_column_fails() {
        let text = "cell,arc,timing_type,table,index,own_ps\ninv,A-Y,combinational,cell_rise,0 0,110\n";
        assert!(parse(text, "r.csv").unwrap_err().to_string().contains("no column kit_ps"));
    }

    #[test]
    fn unparsed_rows_fail() {
        for row in [
            "inv,A-Y,combinational,cell_rise,0 0,110",
            "inv,A-Y,combinational,cell_rise,0 0,abc,100",
            "inv,A-Y,combinational,cell_rise,0 0,110,0",
            "inv,A-Y,combinational,cell_rise,0 0,0,100",
            "inv,A-Y,combinational,rise_constraint,0 0,110,100",
            "inv,\"A-Y,combinational,cell_rise,0 0,110,100",
        ] {
            assert!(parse(&format!("{HEADER}{row}\n"), "r.csv").is_err(), "{row}");
        }
        assert!(parse(HEADER, "r.csv").unwrap_err().to_string().contains("no entry"));
        assert!(parse("", "r.csv").is_err());
    }

    #[test]
    fn quantiles_by_hand() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]), Some(2.5));
        assert_eq!(quantile(&[10.0, 0.0, 20.0, 30.0, 40.0], 0.25), Some(10.0));
        assert_eq!(quantile(&[0.0, 10.0], 0.75), Some(7.5));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[1.0, f64::NAN]), None);
    }

    #[test]
    fn furthest_cell_in_both_orders() {
        let entry = |cell: &str, own: f64| Entry { cell: cell.into(), arc: "a".into(), table: "cell_rise".into(), class: Class::Delay, own_ps: own, kit_ps: 100.0 };
        let near = [entry("near", 101.0), entry("near", 99.0)];
        let far = [entry("far", 130.0), entry("far", 80.0)];
        let one: Vec<Entry> = near.iter().chain(&far).cloned().collect();
        let other: Vec<Entry> = far.iter().chain(&near).cloned().collect();
        for entries in [one, other] {
            let (cell, error) = furthest(&entries).unwrap();
            assert_eq!(cell, "far");
            assert!((error - 0.25).abs() < 1e-12);
        }
    }

    #[test]
    fn ratio_spread_by_cell_and_class() {
        let entry = |class: Class, own: f64, kit: f64| Entry { cell: "c".into(), arc: "a".into(), table: "t".into(), class, own_ps: own, kit_ps: kit };
        let found = ratios(&[
            entry(Class::Delay, 100.0, 120.0),
            entry(Class::Delay, 120.0, 120.0),
            entry(Class::Delay, 60.0, 120.0),
            entry(Class::Delay, -3.0, 120.0),
            entry(Class::Delay, 50.0, 4.9),
            entry(Class::Delay, 5.0, 5.0),
            entry(Class::Transition, 240.0, 120.0),
        ]);
        let delay = &found[&("c".to_string(), Class::Delay)];
        let spread = delay.spread.as_ref().unwrap();
        // 1.0, 1.0, 1.2 and 2.0, with the two entries under the floor left out
        assert_eq!((spread.count, spread.median, spread.least, spread.greatest, delay.left_out), (4, 1.1, 1.0, 2.0, 2));
        assert_eq!(found[&("c".to_string(), Class::Transition)].spread.as_ref().unwrap().median, 0.5);
    }

    #[test]
    fn worst_arc_item_in_both_orders() {
        let item = |name: &str, table: f64, low: f64, high: f64| {
            format!(r#"{{"name": "inv/tt/{name}", "status": "pass", "table_ps": {table}, "ngspice_ps": [{low}, {high}]}}"#)
        };
        let near = item("delay/A-Y/rise", 101.0, 100.0, 100.0);
        let far = item("slew/A-Y/fall", 95.0, 96.0, 100.0);
        let other = r#"{"name": "inv/tt/energy/Y", "status": "pass"}"#;
        for list in [format!("{near}, {other}, {far}"), format!("{far}, {near}, {other}")] {
            let report = format!(r#"{{"checks": {{"arcs": {{"items": [{list}]}}}}}}"#);
            let items = arc_items(&Report::parse(&report, "report.json").unwrap()).unwrap();
            assert_eq!(items.len(), 2);
            let worst = &worst_arcs(&items)[&("tt".to_string(), "inv".to_string())];
            assert_eq!(worst.name, "slew/A-Y/fall");
            // against the nearer end of the span, 96 ps
            assert!((worst.error() - (95.0 / 96.0 - 1.0)).abs() < 1e-12);
        }
        let inside = format!(r#"{{"checks": {{"arcs": {{"items": [{}]}}}}}}"#, item("delay/A-Y/rise", 98.0, 96.0, 100.0));
        assert_eq!(arc_items(&Report::parse(&inside, "report.json").unwrap()).unwrap()[0].error(), 0.0);
    }

    #[test]
    fn garbled_arc_items_fail() {
        let no_span = r#"{"checks": {"arcs": {"items": [{"name": "inv/tt/delay/A-Y/rise", "table_ps": 10}]}}}"#;
        assert!(arc_items(&Report::parse(no_span, "report.json").unwrap()).is_err());
        assert!(arc_items(&Report::parse(r#"{"checks": {}}"#, "report.json").unwrap()).is_err());
        let none = r#"{"checks": {"arcs": {"items": [{"name": "inv/tt/energy/Y"}]}}}"#;
        assert!(arc_items(&Report::parse(none, "report.json").unwrap()).unwrap_err().to_string().contains("no delay or slew"));
    }

    #[test]
    fn reported_median_is_read_or_refused() {
        let report = r#"{"figures": {"kit_median_error_tt_025C_1v80_plain_pct": 16.58}}"#;
        let report = Report::parse(report, "report.json").unwrap();
        assert_eq!(report.median("tt_025C_1v80").unwrap(), 16.58);
        assert!(report.median("ss_100C_1v60").is_err());
        assert!(Report::parse("{\"figures\": ", "report.json").is_err());
    }
}
