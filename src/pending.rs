use std::path::Path;

use crate::config::Configuration;
use crate::error::{setup, Error, Result};

/// One row of signoff/pending: its key and its reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

pub fn parse(text: &str, file: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = trimmed.split_once(char::is_whitespace).unwrap_or((trimmed, ""));
        let reason = reason.trim();
        if !key.contains(':') || reason.split_whitespace().count() < 3 {
            return setup(format!("{file}:{}: a row is a key with a colon and a reason of three words or more", number + 1));
        }
        rows.push(Row { line: number + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// The accuracy gates of the project, which may stand only while their check is not built.
const OWN_ACCURACY: [&str; 3] = ["own:paths", "own:unseen", "own:kit_median"];

// signoff's keys take * in NAME and ITEM, and a check name may be written with one too
fn glob(pattern: &str, text: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == text,
        Some((head, rest)) => text.starts_with(head) && (0..=text.len() - head.len()).any(|skip| glob(rest, &text[head.len() + skip..])),
    }
}

// signoff's accuracy checks under any configuration's name, and an own accuracy gate that is built
pub fn accuracy_rows<'a>(rows: &'a [Row], names: &[String]) -> Vec<&'a Row> {
    rows.iter()
        .filter(|row| {
            let mut fields = row.key.split(':');
            let (name, check) = (fields.next().unwrap_or(""), fields.next().unwrap_or(""));
            let signoffs = names.iter().any(|found| glob(name, found)) && (glob(check, "arcs") || glob(check, "reference"));
            let own = OWN_ACCURACY.contains(&row.key.as_str()) && !row.reason.starts_with("not built:");
            signoffs || own
        })
        .collect()
}

/// (cell, corner) of every failed deck in build/misses.csv.
pub fn lost(text: &str, file: &str) -> Result<Vec<(String, String)>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.starts_with("cell,corner,") => {}
        _ => return setup(format!("{file}:1: the header is not cell,corner,...")),
    }
    let mut found = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.splitn(3, ',').collect();
        let unquote = |field: &str| field.strip_prefix('"').and_then(|inner| inner.strip_suffix('"')).map(str::to_string);
        match (fields.first().and_then(|field| unquote(field)), fields.get(1).and_then(|field| unquote(field))) {
            (Some(cell), Some(corner)) if !cell.is_empty() && !corner.is_empty() && fields.len() == 3 => {
                if !found.contains(&(cell.clone(), corner.clone())) {
                    found.push((cell, corner));
                }
            }
            _ => return setup(format!("{file}:{}: the line is garbled", number + 1)),
        }
    }
    Ok(found)
}

/// Rows of signoff whose NAME matches no configuration, which nothing would ever judge.
pub fn unreached<'a>(rows: &'a [Row], names: &[String]) -> Vec<&'a Row> {
    rows.iter()
        .filter(|row| {
            let name = row.key.split(':').next().unwrap_or("");
            name != "own" && !names.iter().any(|found| glob(name, found))
        })
        .collect()
}

/// The rows that a cell lost in this build needs, one under each configuration that judges it there, which no row
/// keeps open with a reason that says so. A loss that no configuration judges needs a configuration first.
pub fn unlisted_losses(rows: &[Row], lost: &[(String, String)], configurations: &[Configuration]) -> Vec<String> {
    let mut missing = Vec::new();
    for (cell, corner) in lost {
        let judging: Vec<&Configuration> = configurations.iter().filter(|configuration| configuration.judges(cell, corner)).collect();
        if judging.is_empty() {
            missing.push(format!("{cell} at {corner}, which no configuration judges"));
        }
        for configuration in judging {
            let key = format!("{}:liberty:{cell}/{corner}/present", configuration.name);
            if !rows.iter().any(|row| glob(&row.key, &key) && row.reason.starts_with("lost:")) {
                missing.push(key);
            }
        }
    }
    missing
}

/// An arc as (cell, corner, related_pin, pin).
pub type ArcKey = (String, String, String, String);

/// What build/refined.csv says: every cell and corner characterised, and every arc left out.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Refined {
    pub built: Vec<(String, String)>,
    pub left_out: Vec<ArcKey>,
}

pub fn refined(text: &str, file: &str) -> Result<Refined> {
    let mut lines = text.lines().enumerate();
    let Some((_, header)) = lines.next() else { return setup(format!("{file}:1: the file is empty")) };
    let names: Vec<&str> = header.split(',').collect();
    let column = |name: &str| names.iter().position(|found| *found == name).ok_or(Error::Setup(format!("{file}:1: no column {name}")));
    let (cell, corner, arc, flag) = (column("cell")?, column("corner")?, column("arc")?, column("left_out")?);
    let mut found = Refined::default();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let garbled = || setup(format!("{file}:{}: the line is garbled", number + 1));
        if fields.len() != names.len() {
            return garbled();
        }
        let words: Vec<&str> = fields[arc].split(' ').collect();
        let [related_pin, "to", pin, "rise" | "fall"] = words.as_slice() else { return garbled() };
        if fields[cell].is_empty() || fields[corner].is_empty() {
            return garbled();
        }
        match fields[flag] {
            "no" => {}
            "yes" => {
                let key = (fields[cell].to_string(), fields[corner].to_string(), related_pin.to_string(), pin.to_string());
                if !found.left_out.contains(&key) {
                    found.left_out.push(key);
                }
            }
            _ => return garbled(),
        }
        let pair = (fields[cell].to_string(), fields[corner].to_string());
        if !found.built.contains(&pair) {
            found.built.push(pair);
        }
    }
    Ok(found)
}

/// Arcs left out in this build that no row own:arc:CELL/CORNER/RELATED-PIN keeps open with a reason that says so.
pub fn unlisted_arcs(rows: &[Row], left_out: &[ArcKey]) -> Vec<String> {
    left_out
        .iter()
        .map(|(cell, corner, related_pin, pin)| format!("own:arc:{cell}/{corner}/{related_pin}-{pin}"))
        .filter(|key| !rows.iter().any(|row| &row.key == key && row.reason.starts_with("miss:")))
        .collect()
}

/// The own:arc rows judged against this build: those under which no arc was left out (stale), those of a cell and
/// corner that no configuration judges, and those that another build judges. A row that is not
/// own:arc:CELL/CORNER/PIN-PIN fails.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct ArcRows {
    pub stale: Vec<String>,
    pub unjudged: Vec<String>,
    pub not_built: Vec<String>,
}

pub fn arc_rows(rows: &[Row], refined: &Refined, lost: &[(String, String)], every: &[Configuration], file: &str) -> Result<ArcRows> {
    let mut found = ArcRows::default();
    for row in rows {
        let Some(rest) = row.key.strip_prefix("own:arc:") else { continue };
        let parts: Vec<&str> = rest.split('/').collect();
        let pins = parts.get(2).and_then(|pins| pins.split_once('-'));
        let key = match (parts.as_slice(), pins) {
            ([cell, corner, _], Some((related_pin, pin)))
                if [*cell, *corner, related_pin, pin].iter().all(|word| !word.is_empty() && !word.contains(['*', '-'])) =>
            {
                (cell.to_string(), corner.to_string(), related_pin.to_string(), pin.to_string())
            }
            _ => return setup(format!("{file}:{}: {} is not own:arc:CELL/CORNER/RELATED_PIN-PIN", row.line, row.key)),
        };
        let pair = (key.0.clone(), key.1.clone());
        if !every.iter().any(|configuration| configuration.judges(&key.0, &key.1)) {
            found.unjudged.push(row.key.clone());
        } else if !refined.built.contains(&pair) && !lost.contains(&pair) {
            found.not_built.push(row.key.clone());
        } else if !refined.left_out.contains(&key) {
            found.stale.push(row.key.clone());
        }
    }
    Ok(found)
}

pub fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIST: &str = "# open items\n\ntilk:liberty:ss_100C_1v60/present    corner not characterised yet\nown:paths   not built: the path check\n";

    fn names() -> Vec<String> {
        vec!["tilk".to_string()]
    }

    fn configuration(name: &str, cells: &[&str], corners: &[&str]) -> Configuration {
        Configuration {
            name: name.to_string(),
            cells: cells.iter().map(|cell| cell.to_string()).collect(),
            corners: corners.iter().map(|corner| (corner.to_string(), true)).collect(),
        }
    }

    #[test]
    fn reads_rows_and_skips_comments() {
        let rows = parse(LIST, "pending").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!((rows[1].line, rows[1].key.as_str()), (4, "own:paths"));
        assert!(accuracy_rows(&rows, &names()).is_empty());
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("own:paths\n", "pending").is_err());
        assert!(parse("own:paths  two words\n", "pending").is_err());
        assert!(parse("nocolon  a reason here\n", "pending").unwrap_err().to_string().contains("pending:1"));
    }

    #[test]
    fn accuracy_rows_are_found() {
        let text = "tilk:arcs:cell/tt/delay/A-Y/rise  5.1 percent off the table\n\
                    tilk:reference:ss_100C_1v60/plain  median of 35 percent here\n\
                    own:paths  12 percent past the bound\n\
                    own:unseen  not built: the held-out points\n\
                    own:sdf  12 percent past the bound\n";
        let rows = parse(text, "pending").unwrap();
        let keys: Vec<&str> = accuracy_rows(&rows, &names()).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(keys, vec!["tilk:arcs:cell/tt/delay/A-Y/rise", "tilk:reference:ss_100C_1v60/plain", "own:paths"]);
    }

    #[test]
    fn accuracy_rows_behind_a_glob_are_found() {
        let text = "*:arcs:buf/tt_025C_1v80/*  6.1 percent off at 1.5 ns\n\
                    t*:reference:tt_025C_1v80/plain  median of 31 percent here\n\
                    tilk:ar*:buf/tt_025C_1v80/delay  6.1 percent off there\n\
                    tilk:*:buf/tt_025C_1v80/present  a row of every check\n\
                    other:arcs:buf/tt_025C_1v80/*  another configuration's row\n\
                    tilk:liberty:buf/tt_025C_1v80/present  lost: no crossing at all\n";
        let rows = parse(text, "pending").unwrap();
        let keys: Vec<&str> = accuracy_rows(&rows, &names()).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(keys, vec!["*:arcs:buf/tt_025C_1v80/*", "t*:reference:tt_025C_1v80/plain", "tilk:ar*:buf/tt_025C_1v80/delay", "tilk:*:buf/tt_025C_1v80/present"]);

        // the same rows against the CI configurations: other: is one of them now, t* none
        let ci = vec!["ci".to_string(), "other".to_string()];
        let keys: Vec<&str> = accuracy_rows(&rows, &ci).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(keys, vec!["*:arcs:buf/tt_025C_1v80/*", "other:arcs:buf/tt_025C_1v80/*"]);
        assert!(glob("t*k", "tilk") && glob("*", "tilk") && !glob("t*x", "tilk") && !glob("tilk2", "tilk"));
    }

    #[test]
    fn lost_cells_need_a_row_that_says_so() {
        let misses = "cell,corner,arc,point,deck,message\n\"inv\",\"tt_025C_1v80\",\"A to Y rise\",\"3\",\"d\",\"no crossing, at all\"\n\"inv\",\"tt_025C_1v80\",\"A to Y fall\",\"\",\"d\",\"x\"\n\"buf\",\"tt_025C_1v80\",\"\",\"\",\"\",\"x\"\n";
        let lost = lost(misses, "misses.csv").unwrap();
        assert_eq!(lost.len(), 2);
        let rows = parse("tilk:liberty:inv/tt_025C_1v80/present  lost: A to Y rise never crosses\ntilk:liberty:buf/tt_025C_1v80/present  not characterised yet here\n", "pending").unwrap();
        let whole = [configuration("tilk", &["inv", "buf"], &["tt_025C_1v80", "ss_100C_1v60"])];
        assert_eq!(unlisted_losses(&rows, &lost, &whole), vec!["tilk:liberty:buf/tt_025C_1v80/present".to_string()]);

        // each configuration that judges the cell there needs its own row; one that does not judge it needs none
        let sample = [configuration("ci", &["inv", "buf"], &["tt_025C_1v80"]), configuration("ci_corners", &["inv"], &["ss_100C_1v60", "ff_n40C_1v95"])];
        let both = parse("ci:liberty:inv/tt_025C_1v80/present  lost: A to Y rise never crosses\nc*:liberty:buf/tt_025C_1v80/present  lost: no crossing at all\n", "pending").unwrap();
        assert!(unlisted_losses(&both, &lost, &sample).is_empty());
        assert_eq!(unlisted_losses(&rows, &lost, &sample).len(), 2);

        // a loss that no configuration judges
        let elsewhere = [configuration("ci_corners", &["inv"], &["ss_100C_1v60"])];
        assert!(unlisted_losses(&both, &lost, &elsewhere)[0].contains("which no configuration judges"));
    }

    #[test]
    fn garbled_misses_fail() {
        assert!(lost("", "misses.csv").is_err());
        assert!(lost("cell,corner\ninv,tt\n", "misses.csv").is_err());
        assert!(lost("cell,corner,arc\n\"inv\"\n", "misses.csv").unwrap_err().to_string().contains("misses.csv:2"));
        assert_eq!(lost("cell,corner,arc,point,deck,message\n", "misses.csv").unwrap(), vec![]);
    }

    const REFINED: &str = "cell,corner,arc,added_input_net_transition,added_total_output_net_capacitance,still_flagged,places_simulated,\
                           worst_table,worst_input_net_transition,worst_total_output_net_capacitance,worst_error_pct,worst_error_ps,left_out\n\
                           buf,tt_025C_1v80,A to X rise,3,5,0,0,,,,,,no\n\
                           buf,tt_025C_1v80,A to X fall,2,5,2,2,fall_transition,1.5,0.61,5.2,2.7,yes\n";

    #[test]
    fn left_out_arcs_need_a_row_that_says_so() {
        let found = refined(REFINED, "refined.csv").unwrap();
        assert_eq!(found.built, vec![("buf".to_string(), "tt_025C_1v80".to_string())]);
        let arcs = found.left_out;
        assert_eq!(arcs, vec![("buf".into(), "tt_025C_1v80".into(), "A".into(), "X".into())]);
        let listed = parse("own:arc:buf/tt_025C_1v80/A-X  miss: fall_transition 5.2 percent off at 1.5 ns\n", "pending").unwrap();
        assert!(unlisted_arcs(&listed, &arcs).is_empty());
        let unsaid = parse("own:arc:buf/tt_025C_1v80/A-X  not built yet here\n", "pending").unwrap();
        assert_eq!(unlisted_arcs(&unsaid, &arcs), vec!["own:arc:buf/tt_025C_1v80/A-X".to_string()]);
    }

    #[test]
    fn garbled_refined_records_fail() {
        assert!(refined("", "refined.csv").is_err());
        assert!(refined("cell,corner,arc\nbuf,tt,A to X rise\n", "refined.csv").unwrap_err().to_string().contains("left_out"));
        assert!(refined(&REFINED.replace(",yes\n", ",maybe\n"), "refined.csv").unwrap_err().to_string().contains("refined.csv:3"));
        assert!(refined(&REFINED.replace("A to X fall", "A X fall"), "refined.csv").is_err());
        assert!(refined(&REFINED.replace(",2.7,yes", ",yes"), "refined.csv").is_err());
        assert!(refined(&REFINED.replace("buf,tt_025C_1v80,A to X fall", ",tt_025C_1v80,A to X fall"), "refined.csv").is_err());
    }

    #[test]
    fn rows_that_reach_no_configuration() {
        let text = "ci_corner:liberty:inv/ss_100C_1v60/present  lost: a name that is misspelt\n\
                    ci_corners:liberty:inv/ss_100C_1v60/present  lost: no crossing at all\n\
                    c*:liberty:inv/tt_025C_1v80/present  lost: no crossing at all\n\
                    own:paths  not built: the path check\n";
        let rows = parse(text, "pending").unwrap();
        let names: Vec<String> = ["tilk", "ci", "ci_corners"].iter().map(|name| name.to_string()).collect();
        let keys: Vec<&str> = unreached(&rows, &names).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(keys, vec!["ci_corner:liberty:inv/ss_100C_1v60/present"]);
        assert_eq!(unreached(&rows, &names[..1]).len(), 3);
    }

    #[test]
    fn stale_arc_rows_fail_and_live_ones_pass() {
        let found = refined(REFINED, "refined.csv").unwrap();
        let every = [configuration("tilk", &["buf", "inv"], &["tt_025C_1v80", "ss_100C_1v60"])];
        let live = parse("own:arc:buf/tt_025C_1v80/A-X  miss: fall_transition 5.2 percent off at 1.5 ns\n", "pending").unwrap();
        assert_eq!(arc_rows(&live, &found, &[], &every, "pending").unwrap(), ArcRows::default());

        // built here with nothing left out, or lost here: the row is stale
        let stale = parse("own:arc:buf/tt_025C_1v80/SLEEP-X  miss: an arc that this build kept\nown:arc:inv/tt_025C_1v80/A-Y  miss: a cell lost here\n", "pending").unwrap();
        let lost = vec![("inv".to_string(), "tt_025C_1v80".to_string())];
        let judged = arc_rows(&stale, &found, &lost, &every, "pending").unwrap();
        assert_eq!(judged.stale, vec!["own:arc:buf/tt_025C_1v80/SLEEP-X".to_string(), "own:arc:inv/tt_025C_1v80/A-Y".to_string()]);

        // a corner that this build did not characterise is another build's to judge, and one that no configuration
        // judges is nobody's
        let elsewhere = parse("own:arc:buf/ss_100C_1v60/A-X  miss: 6.0 percent off at 1.5 ns\nown:arc:buf/ff_n40C_1v95/A-X  miss: 6.0 percent off at 1.5 ns\n", "pending").unwrap();
        let judged = arc_rows(&elsewhere, &found, &[], &every, "pending").unwrap();
        assert_eq!(judged.not_built, vec!["own:arc:buf/ss_100C_1v60/A-X".to_string()]);
        assert_eq!(judged.unjudged, vec!["own:arc:buf/ff_n40C_1v95/A-X".to_string()]);
    }

    #[test]
    fn garbled_arc_rows_fail() {
        let found = refined(REFINED, "refined.csv").unwrap();
        for key in ["own:arc:buf/tt_025C_1v80", "own:arc:buf/tt_025C_1v80/AX", "own:arc:buf/tt_025C_1v80/A-", "own:arc:buf/*/A-X", "own:arc:buf/tt_025C_1v80/A-X/rise", "own:arc:/tt_025C_1v80/A-X", "own:arc:buf/tt_025C_1v80/A-X-Y"] {
            let rows = parse(&format!("{key}  miss: a row of the wrong form\n"), "pending").unwrap();
            assert!(arc_rows(&rows, &found, &[], &[], "pending").unwrap_err().to_string().contains("pending:1"), "{key}");
        }
    }
}
