use std::fmt::Write as _;
use std::path::Path;

use crate::error::{setup, Result};
use crate::histogram;
use crate::reference::{self, Class, Entry};

// width of a histogram bin in percent, and the error from which entries share one bar
pub const BIN_PCT: f64 = 2.0;
pub const CEILING_PCT: f64 = 100.0;

// signoff rounds own_ps and kit_ps to six digits in the csv, which moves an error by about 1e-5 of itself
pub const MEDIAN_AGREEMENT_PCT: f64 = 0.005;

#[derive(Debug)]
pub struct Corner {
    pub name: String,
    pub entries: Vec<Entry>,
    pub reported_pct: f64,
}

#[derive(Debug)]
pub struct Comparison {
    pub corners: Vec<Corner>,
    pub arcs: Vec<reference::ArcItem>,
}

#[derive(Debug)]
pub struct Read {
    pub comparison: Comparison,
    // corners of the configuration that have no lib, so that signoff compared nothing there
    pub not_compared: Vec<String>,
}

// every corner of the configuration with a lib: signoff's reference csv and its figure in report.json
pub fn read(config: &Path, signoff: &Path) -> Result<Read> {
    let configured = crate::config::read(config)?.corners;
    let report_path = signoff.join("report.json");
    let text = std::fs::read_to_string(&report_path).or_else(|error| setup(format!("{}: {error}", report_path.display())))?;
    let report = reference::Report::parse(&text, &report_path.display().to_string())?;
    let models = signoff.join("models");
    let mut corners = Vec::new();
    let mut not_compared = Vec::new();
    for (name, has_lib) in configured {
        let path = models.join(format!("reference.{name}.csv"));
        if !has_lib {
            not_compared.push(name);
            continue;
        }
        let entries = reference::read(&path)?;
        let reported_pct = report.median(&name)?;
        corners.push(Corner { name, entries, reported_pct });
    }
    if corners.is_empty() {
        return setup(format!("{} names no corner with a lib", config.display()));
    }
    let arcs = reference::arc_items(&report)?;
    Ok(Read { comparison: Comparison { corners, arcs }, not_compared })
}

fn percent(values: Vec<f64>) -> Vec<f64> {
    values.into_iter().map(|value| 100.0 * value).collect()
}

// the histograms, summary.csv, ratios.csv and arcs.csv; the median of all entries must be signoff's own
pub fn write(comparison: &Comparison, out: &Path) -> Result<String> {
    let corners = &comparison.corners;
    if out.exists() {
        std::fs::remove_dir_all(out).or_else(|error| setup(format!("{}: {error}", out.display())))?;
    }
    std::fs::create_dir_all(out).or_else(|error| setup(format!("{}: {error}", out.display())))?;
    let mut summary = String::from("corner,class,entries,median_pct,lower_quartile_pct,upper_quartile_pct,worst_cell,worst_cell_median_pct\n");
    let mut ratios = String::from("corner,cell,class,entries,left_out,median,lower_quartile,upper_quartile\n");
    let mut shown = String::new();
    for corner in corners {
        for class in [None, Some(Class::Delay), Some(Class::Transition)] {
            let chosen: Vec<Entry> = corner.entries.iter().filter(|entry| class.is_none_or(|wanted| entry.class == wanted)).cloned().collect();
            let label = class.map_or("all", Class::name);
            if chosen.is_empty() {
                return setup(format!("{} has no {label} entry", corner.name));
            }
            let errors = percent(reference::errors(&chosen, None));
            let spread = reference::spread(&errors).expect("entries are finite and present");
            let (worst, worst_pct) = reference::furthest(&chosen).expect("entries are present");
            if class.is_none() && (spread.median - corner.reported_pct).abs() > MEDIAN_AGREEMENT_PCT {
                return setup(format!(
                    "{}: the median of reference.{}.csv is {:.4} percent, and report.json gives {:.4} percent",
                    corner.name, corner.name, spread.median, corner.reported_pct
                ));
            }
            let title = format!("{} {label}: {} entries against the kit", corner.name, chosen.len());
            histogram::write(&out.join(format!("{}_{label}.svg", corner.name)), &title, &errors, spread.median, BIN_PCT, CEILING_PCT)?;
            let (name, count, median, low, high, furthest) =
                (&corner.name, spread.count, spread.median, spread.lower_quartile, spread.upper_quartile, 100.0 * worst_pct);
            let _ = writeln!(summary, "{name},{label},{count},{median:.4},{low:.4},{high:.4},{worst},{furthest:.4}");
            let _ = writeln!(
                shown,
                "{name:14} {label:10} {count:5} entries, median {median:6.2} percent (quartiles {low:.2} to {high:.2}), furthest {worst} at {furthest:.2}"
            );
        }
        for ((cell, class), found) in reference::ratios(&corner.entries) {
            let figures = match &found.spread {
                Some(spread) => format!("{:.4},{:.4},{:.4}", spread.median, spread.lower_quartile, spread.upper_quartile),
                None => ",,".to_string(),
            };
            let kept = found.spread.as_ref().map_or(0, |spread| spread.count);
            let _ = writeln!(ratios, "{},{cell},{},{kept},{},{figures}", corner.name, class.name(), found.left_out);
        }
    }
    let mut arcs = String::from("corner,cell,item,table_ps,ngspice_ps,error_pct\n");
    for ((corner, cell), item) in reference::worst_arcs(&comparison.arcs) {
        let _ = writeln!(arcs, "{corner},{cell},{},{:.4},{:.4},{:.3}", item.name, item.table_ps, item.ngspice_ps, 100.0 * item.error());
        let _ = writeln!(shown, "{corner:14} {cell:40} worst arc item {} {:+.3} percent ({:+.2} ps)", item.name, 100.0 * item.error(), item.table_ps - item.ngspice_ps);
    }
    for (file, text) in [("summary.csv", &summary), ("ratios.csv", &ratios), ("arcs.csv", &arcs)] {
        std::fs::write(out.join(file), text).or_else(|error| setup(format!("{}: {error}", out.join(file).display())))?;
    }
    Ok(shown)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(reported_pct: f64) -> Comparison {
        let entry = |table: &str, class: Class, own: f64| Entry { cell: "inv".into(), arc: "A-Y".into(), table: table.into(), class, own_ps: own, kit_ps: 100.0 };
        let entries = vec![entry("cell_rise", Class::Delay, 110.0), entry("cell_fall", Class::Delay, 80.0), entry("rise_transition", Class::Transition, 130.0)];
        let arcs = vec![reference::ArcItem { cell: "inv".into(), corner: "tt".into(), name: "delay/A-Y/rise".into(), table_ps: 101.0, ngspice_ps: 100.0 }];
        Comparison { corners: vec![Corner { name: "tt".into(), entries, reported_pct }], arcs }
    }

    #[test]
    fn median_agrees_with_the_report_or_fails() {
        let out = std::env::temp_dir().join(format!("tilk-kit-error-{}", std::process::id()));
        // errors 10, 20 and 30 percent
        std::fs::create_dir_all(&out).unwrap();
        std::fs::write(out.join("stale.svg"), "").unwrap();
        let shown = write(&corner(20.0), &out).unwrap();
        assert!(!out.join("stale.svg").exists());
        assert!(shown.contains("median  20.00 percent"), "{shown}");
        let summary = std::fs::read_to_string(out.join("summary.csv")).unwrap();
        assert!(summary.contains("tt,delay,2,15.0000,"), "{summary}");
        assert!(out.join("tt_all.svg").is_file() && out.join("tt_transition.svg").is_file());
        let just_past = write(&corner(20.0 + 1.01 * MEDIAN_AGREEMENT_PCT), &out).unwrap_err().to_string();
        assert!(just_past.contains("report.json gives"), "{just_past}");
        assert!(write(&corner(20.0 + 0.99 * MEDIAN_AGREEMENT_PCT), &out).is_ok());
        std::fs::remove_dir_all(&out).unwrap();
    }

    #[test]
    fn a_folder_without_config_report_or_csv_fails() {
        let folder = std::env::temp_dir().join(format!("tilk-kit-error-empty-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("models")).unwrap();
        let config = folder.join("tilk.toml");
        assert!(read(&config, &folder).unwrap_err().to_string().contains("tilk.toml"));
        std::fs::write(&config, "[[corner]]\nname = \"tt\"\nlib = [\"a.lib\"]\n\n[[corner]]\nname = \"ss\"\n").unwrap();
        assert!(read(&config, &folder).unwrap_err().to_string().contains("report.json"));
        std::fs::write(folder.join("report.json"), r#"{"figures": {}}"#).unwrap();
        assert!(read(&config, &folder).unwrap_err().to_string().contains("reference.tt.csv"));
        std::fs::write(folder.join("models/reference.tt.csv"), "cell,arc,timing_type,table,index,own_ps,kit_ps\ninv,A-Y,c,cell_rise,0 0,1,2\n").unwrap();
        assert!(read(&config, &folder).unwrap_err().to_string().contains("no figure kit_median_error_tt_plain_pct"));
        let report = r#"{"figures": {"kit_median_error_tt_plain_pct": 50.0}, "checks": {"arcs": {"items": [{"name": "inv/tt/delay/A-Y/rise", "table_ps": 1, "ngspice_ps": [1, 1]}]}}}"#;
        std::fs::write(folder.join("report.json"), report).unwrap();
        let found = read(&config, &folder).unwrap();
        assert_eq!((found.comparison.corners.len(), found.not_compared), (1, vec!["ss".to_string()]));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
