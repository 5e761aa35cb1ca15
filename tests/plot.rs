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

#[test]
fn plots_of_exchanged_cell_rise_and_rise_transition_fail_against_the_true_library() {
    let out = folder("plot-exchanged");
    let exchanged = out.join("exchanged.lib");
    let small = fs::read_to_string(case("small.lib")).unwrap();
    fs::write(&exchanged, small.replace("cell_rise (", "@ (").replace("rise_transition (", "cell_rise (").replace("@ (", "rise_transition (")).unwrap();
    let written = plot::write(&exchanged, &out).unwrap();
    assert_eq!(plot::check(&exchanged, &out).unwrap(), 2);

    let error = failure(plot::check(&case("small.lib"), &out));
    let at = format!("{}: the cell_rise curve of input transition 0.01 at load 0.001 reads ", written[0].display());
    assert!(error.starts_with(&at) && error.contains(", not its table's 1 within "), "{error}");
    fs::remove_dir_all(&out).unwrap();
}

// A to X has the larger rise_transition and SLEEP to X the larger cell_rise, so each kind's shared axis is set by
// rise in one arc and by fall in the other
#[test]
fn rise_above_fall_in_one_kind_and_below_in_the_other_passes() {
    let out = folder("plot-crossed");
    plot::write(&case("crossed.lib"), &out).unwrap();
    assert_eq!(plot::check(&case("crossed.lib"), &out).unwrap(), 2);

    // small.lib's rise_transition axis of A to X ends at 9.45 ns, below the 10 to 18 ns of crossed.lib
    let written = plot::write(&case("small.lib"), &out).unwrap();
    assert_eq!(
        failure(plot::check(&case("crossed.lib"), &out)),
        format!("{}: the rise_transition curve of input transition 0.01 at load 0.001 is 10, beyond the axis, and its point is clipped to the edge of the plotting area", written[0].display())
    );
    fs::remove_dir_all(&out).unwrap();
}

// the plot with one point of its first curve, cell_rise at the first input transition, moved by (x, y) pixels
fn moved(svg: &str, point: usize, by: (i32, i32)) -> String {
    let start = svg.find("stroke-width=\"2\" points=\"").unwrap() + 25;
    let end = start + svg[start..].find('"').unwrap();
    let points: Vec<String> = svg[start..end]
        .split_whitespace()
        .enumerate()
        .map(|(place, pair)| {
            let (x, y) = pair.split_once(',').unwrap();
            let (x, y): (i32, i32) = (x.parse().unwrap(), y.parse().unwrap());
            if place == point { format!("{},{}", x + by.0, y + by.1) } else { pair.to_string() }
        })
        .collect();
    format!("{}{} {}", &svg[..start], points.join(" "), &svg[end..])
}

#[test]
fn a_point_moved_past_the_tolerance_fails() {
    let out = folder("plot-moved");
    let written = plot::write(&case("small.lib"), &out).unwrap();
    let svg = fs::read_to_string(&written[0]).unwrap();

    // the middle point (0.01 pF, 1.1 ns) is drawn 0.36 pixel above its value on the scale of the tick labels and
    // right on its load, so two pixels down put it 1.64 pixels off, just past the tolerance
    for by in [(0, 1), (0, -1), (1, 0), (-1, 0)] {
        fs::write(&written[0], moved(&svg, 1, by)).unwrap();
        assert_eq!(plot::check(&case("small.lib"), &out).unwrap(), 2, "{by:?}");
    }
    let at = format!("{}: the cell_rise curve of input transition 0.01 at load 0.01", written[0].display());
    for (point, by, message) in [
        (1, (0, 2), " reads 1.011 on the axis, not its table's 1.1 within 0.08118"),
        (1, (0, -3), " reads 1.282 on the axis, not its table's 1.1 within 0.08118"),
        (1, (3, 0), " is drawn at load 0.01068"),
        (1, (-3, 0), " is drawn at load 0.009318"),
    ] {
        fs::write(&written[0], moved(&svg, point, by)).unwrap();
        assert_eq!(failure(plot::check(&case("small.lib"), &out)), format!("{at}{message}"), "{by:?}");
    }
    fs::write(&written[0], moved(&svg, 2, (20, 0))).unwrap();
    let error = failure(plot::check(&case("small.lib"), &out));
    assert!(error.ends_with("at load 0.1 is drawn outside the plotting area"), "{error}");
    fs::remove_dir_all(&out).unwrap();
}

// the plot keeping only the listed tick labels of the cell_rise panel's vertical axis, the numbers in the top
// left panel that end left of its axis
fn with_ticks(svg: &str, keep: &[usize]) -> String {
    let number = |line: &str, name: &str| line.split(&format!(" {name}=\"")).nth(1).and_then(|rest| rest.split('"').next()).and_then(|value| value.parse::<i32>().ok());
    let mut kept = Vec::new();
    let (mut seen, mut skip) = (0, 0);
    for line in svg.lines() {
        if line.starts_with("<text ") && line.contains("text-anchor=\"end\"") && number(line, "x") < Some(700) && number(line, "y") < Some(500) {
            if !keep.contains(&seen) {
                skip = 3;
            }
            seen += 1;
        }
        if skip > 0 {
            skip -= 1;
        } else {
            kept.push(line);
        }
    }
    kept.join("\n")
}

#[test]
fn a_panel_without_two_tick_labels_on_an_axis_cannot_be_checked() {
    let out = folder("plot-ticks");
    let written = plot::write(&case("small.lib"), &out).unwrap();
    let svg = fs::read_to_string(&written[0]).unwrap();

    // the first and last of the eleven labels, 0 and 20 ns, are enough
    fs::write(&written[0], with_ticks(&svg, &[0, 10])).unwrap();
    assert_eq!(plot::check(&case("small.lib"), &out).unwrap(), 2);
    for (keep, count) in [(&[10][..], "1 tick label,"), (&[], "0 tick labels,")] {
        fs::write(&written[0], with_ticks(&svg, keep)).unwrap();
        assert_eq!(
            failure(plot::check(&case("small.lib"), &out)),
            format!("{}: the cell_rise panel's vertical axis has {count} and its scale needs two", written[0].display())
        );
    }

    // a garbled label, the first 4.0 written as 5.0
    fs::write(&written[0], svg.replacen(">\n4.0\n</text>", ">\n5.0\n</text>", 1)).unwrap();
    assert_eq!(failure(plot::check(&case("small.lib"), &out)), format!("{}: the tick labels of the cell_rise panel's vertical axis do not lie on one scale", written[0].display()));
    fs::remove_dir_all(&out).unwrap();
}
