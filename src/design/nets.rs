use std::path::Path;

use serde::Deserialize;
use toml::Spanned;

use crate::error::{setup, Error, Result};

const FEMTO: f64 = 1e-15;

// the aggressor's transition as a share of the victim's
const SHARES: [f64; 2] = [1.0, 0.25];

/// One internal net of the path design, with its capacitances in F.
#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub ground: f64,
    pub coupling: f64,
    pub aggressor: String,
    pub share: f64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct NetsFile {
    pub file: String,
    pub start: String,
    pub end: String,
    pub nets: Vec<Net>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PathEnds {
    start: Option<String>,
    end: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    name: Spanned<String>,
    ground: f64,
    coupling: f64,
    aggressor: String,
    share: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Layout {
    path: Option<Spanned<PathEnds>>,
    #[serde(default)]
    net: Vec<Entry>,
}

fn line_at(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

pub fn parse(text: &str, file: &str) -> Result<NetsFile> {
    let layout: Layout = toml::from_str(text).map_err(|error| {
        let line = error.span().map_or(1, |span| line_at(text, span.start));
        Error::Setup(format!("{file}:{line}: {}", error.message()))
    })?;

    // path ends
    let Some(path) = layout.path else { return setup(format!("{file}: the file has no [path]")) };
    let path_line = line_at(text, path.span().start);
    let ends = path.into_inner();
    let named = |key: &str, value: Option<String>| match value {
        Some(value) if !value.is_empty() => Ok(value),
        Some(_) => setup(format!("{file}:{path_line}: [path] has an empty {key}")),
        None => setup(format!("{file}:{path_line}: [path] has no {key}")),
    };
    let start = named("start", ends.start)?;
    let end = named("end", ends.end)?;

    // nets
    let mut nets: Vec<Net> = Vec::new();
    for entry in layout.net {
        let line = line_at(text, entry.name.span().start);
        let name = entry.name.into_inner();
        let fail = |what: String| setup(format!("{file}:{line}: net {name}: {what}"));
        if nets.iter().any(|net| net.name == name) {
            return fail("the net is given twice".into());
        }
        for (key, value) in [("ground", entry.ground), ("coupling", entry.coupling)] {
            if !value.is_finite() || value <= 0.0 {
                return fail(format!("{key} is {value} fF, which is not a positive capacitance"));
            }
        }
        if !SHARES.contains(&entry.share) {
            return fail(format!("share is {}, which is neither 1 nor 0.25", entry.share));
        }
        if entry.aggressor.is_empty() {
            return fail("the aggressor is empty".into());
        }
        nets.push(Net { name, ground: entry.ground * FEMTO, coupling: entry.coupling * FEMTO, aggressor: entry.aggressor, share: entry.share, line });
    }
    Ok(NetsFile { file: file.to_string(), start, end, nets })
}

pub fn read(path: &Path) -> Result<NetsFile> {
    let text = std::fs::read_to_string(path).or_else(|error| setup(format!("{}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[path]
start = "a"
end = "y"

[[net]]
name = "n1"
ground = 4.0
coupling = 1.0
aggressor = "agg"
share = 0.25
"#;

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs()
    }

    #[test]
    fn reads_the_path_nets() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lpflow_path.nets.toml");
        let read = read(&path).unwrap();
        assert_eq!((read.start.as_str(), read.end.as_str()), ("clk_in", "d_out"));
        assert_eq!(read.nets.iter().map(|net| net.name.as_str()).collect::<Vec<_>>(), vec!["n_ck", "n_ckb", "n_d1", "n_iso"]);
        let d1 = &read.nets[2];
        assert!(close(d1.ground, 6e-15) && close(d1.coupling, 6e-15), "{d1:?}");
        assert_eq!((d1.aggressor.as_str(), d1.share, d1.line), ("agg_d1", 0.25, 23));
        assert_eq!(read.nets[0].share, 1.0);
    }

    #[test]
    fn net_errors_name_the_line() {
        let error = parse(&GOOD.replace("ground = 4.0", "ground = 0.0"), "zero.toml").unwrap_err().to_string();
        assert!(error.starts_with("zero.toml:7: net n1:") && error.contains("ground"), "{error}");
        let twice = format!("{GOOD}{}", &GOOD[GOOD.find("[[net]]").unwrap()..]);
        let error = parse(&twice, "twice.toml").unwrap_err().to_string();
        assert!(error.starts_with("twice.toml:13: net n1:") && error.contains("twice"), "{error}");
        let error = parse(&GOOD.replace("share = 0.25", "share = 0.25\ncolour = 1"), "key.toml").unwrap_err().to_string();
        assert!(error.starts_with("key.toml:12:") && error.contains("colour"), "{error}");
        let error = parse(&GOOD.replace("end = \"y\"\n", ""), "end.toml").unwrap_err().to_string();
        assert_eq!(error, "end.toml:2: [path] has no end");
        let error = parse(&GOOD.replace("name = \"n1\"\n", ""), "name.toml").unwrap_err().to_string();
        assert!(error.starts_with("name.toml:6:") && error.contains("name"), "{error}");
    }

    #[test]
    fn bad_files_fail() {
        for (from, to, expected) in [
            ("[path]\nstart = \"a\"\nend = \"y\"\n", "", "no [path]"),
            ("start = \"a\"\n", "", "no start"),
            ("start = \"a\"", "start = \"\"", "empty start"),
            ("start = \"a\"", "start = \"a\"\nstop = \"y\"", "unknown field"),
            ("ground = 4.0", "ground = -4.0", "ground is -4"),
            ("ground = 4.0", "ground = nan", "ground is NaN"),
            ("coupling = 1.0", "coupling = 0.0", "coupling is 0"),
            ("coupling = 1.0", "coupling = inf", "coupling is inf"),
            ("share = 0.25", "share = 0.5", "neither 1 nor 0.25"),
            ("aggressor = \"agg\"", "aggressor = \"\"", "aggressor is empty"),
        ] {
            assert!(GOOD.contains(from), "{from}");
            let error = parse(&GOOD.replacen(from, to, 1), "bad.toml").unwrap_err().to_string();
            assert!(error.contains(expected), "{from} -> {to}: {error}");
        }
    }
}
