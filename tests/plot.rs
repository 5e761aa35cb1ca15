use std::fs;
use std::path::PathBuf;

use tilk::plot;

mod common;
use common::{folder, root};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/plot").join(name)
}

fn failure(result: tilk::error::Result<impl std::fmt::Debug>) -> String {
    match result {
        Ok(found) => panic!("passed: {found:?}"),
        Err(error) => error.to_string(),
    }
}

#[test]
fn small_library_gives_one_plot_each_arc_that_passes_its_check() {
    let out = folder("plot-small");
    let written = plot::write(&case("small.lib"), &out).unwrap();
    assert_eq!(written, [out.join("small_iso_A_X.svg"), out.join("small_iso_SLEEP_X.svg")]);
    let mut files: Vec<_> = fs::read_dir(&out).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    files.sort();
    assert_eq!(files, ["small_iso_A_X.svg", "small_iso_SLEEP_X.svg"]);
    assert_eq!(plot::check(&case("small.lib"), &out).unwrap(), 2);

    let svg = fs::read_to_string(&written[1]).unwrap();
    for text in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "total_output_net_capacitance (pF)", "delay (ns)", "transition (ns)", "SLEEP to X"] {
        assert!(svg.contains(text), "{text}");
    }
    // the legend names each input transition of the cell_fall table of SLEEP to X by its value
    for slew in ["0.02", "0.2", "0.5"] {
        assert!(svg.contains(&format!(">\n{slew}\n</text>")), "{slew}");
    }
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn variants_of_the_small_library_differ_from_it_in_one_edit() {
    let small = fs::read_to_string(case("small.lib")).unwrap();
    let variants: [(&str, &[&str], &[&str]); 3] = [
        ("missing_row.lib", &["                        \"1.0500000000, 1.2000000000, 1.6000000000\", \\"], &[]),
        ("no_time_unit.lib", &["    time_unit : \"1ns\";"], &[]),
        ("same_arc.lib", &["                related_pin : \"SLEEP\";"], &["                related_pin : \"A\";"]),
    ];
    for (variant, removed, added) in variants {
        let text = fs::read_to_string(case(variant)).unwrap();
        // the lines between the longest common start and end
        let (before, after): (Vec<&str>, Vec<&str>) = (small.lines().collect(), text.lines().collect());
        let head = before.iter().zip(&after).take_while(|(a, b)| a == b).count();
        let tail = before[head..].iter().rev().zip(after[head..].iter().rev()).take_while(|(a, b)| a == b).count();
        assert_eq!(&before[head..before.len() - tail], removed, "{variant}");
        assert_eq!(&after[head..after.len() - tail], added, "{variant}");
    }
}

#[test]
fn a_table_with_a_missing_row_fails() {
    let out = folder("plot-row");
    let error = failure(plot::write(&case("missing_row.lib"), &out));
    assert_eq!(error, format!("{}:37: cell_rise: the values do not match the index", case("missing_row.lib").display()));
    assert!(!out.join("small_iso_A_X.svg").exists() && !out.join("small_iso_SLEEP_X.svg").exists());
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn a_missing_library_unit_or_a_shared_arc_fails() {
    let out = folder("plot-fail");
    let missing = out.join("missing.lib");
    assert!(failure(plot::write(&missing, &out)).starts_with(&format!("{}: ", missing.display())));
    assert!(failure(plot::check(&missing, &out)).starts_with(&format!("{}: ", missing.display())));
    assert_eq!(failure(plot::write(&case("no_time_unit.lib"), &out)), format!("{}:2: the library has no time_unit", case("no_time_unit.lib").display()));
    let same = case("same_arc.lib").display().to_string();
    assert_eq!(
        failure(plot::write(&case("same_arc.lib"), &out)),
        format!("{same}:30 and {same}:63: two timing groups of pin X have related_pin A, and one plot small_iso_A_X.svg cannot hold both")
    );
    assert_eq!(fs::read_dir(&out).unwrap().count(), 0);
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn check_fails_on_a_missing_plot_or_a_missing_curve() {
    let out = folder("plot-check");
    let written = plot::write(&case("small.lib"), &out).unwrap();
    let svg = fs::read_to_string(&written[0]).unwrap();

    // the first curve drawn is the first input transition of cell_rise, drawn two pixels wide
    let start = svg.find("<polyline fill=\"none\" opacity=\"1\" stroke=\"#0D0887\" stroke-width=\"2\"").unwrap();
    let end = start + svg[start..].find("/>\n").unwrap() + 3;
    fs::write(&written[0], format!("{}{}", &svg[..start], &svg[end..])).unwrap();
    assert_eq!(
        failure(plot::check(&case("small.lib"), &out)),
        format!("{}: the cell_rise panel draws 2 curves, not one for each of the 3 input transitions", written[0].display())
    );

    fs::remove_file(&written[0]).unwrap();
    let error = failure(plot::check(&case("small.lib"), &out));
    assert!(error.starts_with(&format!("{}: no plot of A to X: ", written[0].display())), "{error}");
    fs::remove_dir_all(&out).unwrap();
}
