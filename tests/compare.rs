use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use tilk::compare::{self, Kind, Verdict, KINDS};

mod common;
use common::{folder, root};

const CORNER: &str = "tt_025C_1v80";

// a build folder holding each case under liberty/CORNER/FILE
fn build(parent: &Path, name: &str, libraries: &[(&str, &str, &str)]) -> PathBuf {
    let build = parent.join(name);
    for (corner, file, case) in libraries {
        let corner = build.join("liberty").join(corner);
        fs::create_dir_all(&corner).unwrap();
        fs::copy(root().join("tests/cases/compare").join(case), corner.join(file)).unwrap();
    }
    build
}

fn failure(before: &Path, after: &Path) -> String {
    match compare::compare(before, after) {
        Ok(comparison) => panic!("compared\n{}", comparison.report()),
        Err(error) => error.to_string(),
    }
}

// clkinvkapwr_1.lib is a copy of the committed sample liberty/tt_025C_1v80/sky130_fd_sc_hd__lpflow_clkinvkapwr_1.lib,
// and clkinvkapwr_1_edited.lib the same copy with cell_fall [0,8] raised by hand from 0.0332160848 by 0.5 percent
#[test]
fn one_edited_entry_of_a_real_library() {
    let parent = folder("compare-real");
    let file = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1.lib";
    let before = build(&parent, "before", &[(CORNER, file, "clkinvkapwr_1.lib")]);
    let after = build(&parent, "after", &[(CORNER, file, "clkinvkapwr_1_edited.lib")]);

    let same = compare::compare(&before, &before).unwrap();
    assert!(same.passed(), "{}", same.report());
    assert!(KINDS.iter().all(|kind| same.tally(*kind).moved() == 0 && same.tally(*kind).compared > 0));
    assert_eq!((same.libraries, same.cells), (1, 1));

    let comparison = compare::compare(&before, &after).unwrap();
    assert_eq!(comparison.tally(Kind::Delay).compared, same.tally(Kind::Delay).compared);
    assert_eq!(comparison.tally(Kind::Delay).moved(), 1);
    assert_eq!(comparison.verdict(Kind::Delay), Verdict::PastLimit);
    assert!(KINDS[1..].iter().all(|kind| comparison.verdict(*kind) == Verdict::Pass && comparison.tally(*kind).moved() == 0));
    let change = comparison.tally(Kind::Delay).largest.clone().unwrap();
    assert_eq!(
        change.place,
        format!(
            "{CORNER}/{file}, cell (sky130_fd_sc_hd__lpflow_clkinvkapwr_1), pin (Y), timing (related_pin A, timing_type combinational), cell_fall, values [0,8] (index_1 0.01, index_2 0.00363017)"
        )
    );
    assert_eq!((change.before, change.after), (0.0332160848, 0.0333821652));
    assert!((change.relative - 0.005).abs() < 1e-9, "{}", change.relative);
    fs::remove_dir_all(&parent).unwrap();
}

#[test]
fn every_kind_just_inside_its_limit_passes() {
    let parent = folder("compare-inside");
    let before = build(&parent, "before", &[(CORNER, "small.lib", "small.lib")]);
    let after = build(&parent, "after", &[(CORNER, "small.lib", "small_inside.lib")]);
    let comparison = compare::compare(&before, &after).unwrap();
    assert!(comparison.passed(), "{}", comparison.report());
    let moved: Vec<usize> = KINDS.iter().map(|kind| comparison.tally(*kind).moved()).collect();
    assert_eq!(moved, [3, 2, 2, 2, 0]);
    assert_eq!(comparison.tally(Kind::Delay).by_floor, 1);
    fs::remove_dir_all(&parent).unwrap();
}

#[test]
fn missing_library_table_different_index_and_garbled_number_fail() {
    let parent = folder("compare-fail");
    let before = build(&parent, "before", &[(CORNER, "small.lib", "small.lib"), (CORNER, "other.lib", "small.lib")]);
    let after = build(&parent, "after", &[(CORNER, "small.lib", "small.lib")]);
    let found = failure(&before, &after);
    assert_eq!(found, format!("{}/liberty/{CORNER}/other.lib is not in {}/liberty", before.display(), after.display()));
    let found = failure(&after, &before);
    assert_eq!(found, format!("{}/liberty/{CORNER}/other.lib is not in {}/liberty", before.display(), after.display()));

    let base = build(&parent, "base", &[(CORNER, "small.lib", "small.lib")]);
    let cases = [
        ("small_no_table.lib", "base", 57, "fall_transition is not in"),
        ("small_index.lib", "base", 47, "cell_fall: index_2 differs from"),
        ("small_garbled.lib", "small_garbled.lib", 54, "rise_transition, values row 1 entry \"0.06l0000000\" is not a number"),
    ];
    for (case, named, line, expected) in cases {
        let edited = build(&parent, case.trim_end_matches(".lib"), &[(CORNER, "small.lib", case)]);
        let file = if named == "base" { &base } else { &edited };
        let found = failure(&base, &edited);
        let head = format!("{}/liberty/{CORNER}/small.lib:{line}: ", file.display());
        assert!(found.starts_with(&head) && found.contains(expected), "{found}\nexpected {head}...{expected}");
    }

    let empty = parent.join("empty");
    fs::create_dir_all(empty.join("liberty")).unwrap();
    assert!(failure(&base, &empty).contains("empty/liberty holds no library"));
    assert!(failure(&base, &parent.join("absent")).contains("absent/liberty: "));
    fs::remove_dir_all(&parent).unwrap();
}

#[test]
fn exit_status_and_printout() {
    let parent = folder("compare-status");
    let base = build(&parent, "base", &[(CORNER, "small.lib", "small.lib")]);
    let inside = build(&parent, "inside", &[(CORNER, "small.lib", "small_inside.lib")]);
    let garbled = build(&parent, "garbled", &[(CORNER, "small.lib", "small_garbled.lib")]);
    let real = build(&parent, "real", &[(CORNER, "clkinvkapwr_1.lib", "clkinvkapwr_1.lib")]);
    let edited = build(&parent, "edited", &[(CORNER, "clkinvkapwr_1.lib", "clkinvkapwr_1_edited.lib")]);
    let tilk = |arguments: &[&Path]| {
        let output = Command::new(env!("CARGO_BIN_EXE_tilk")).arg("compare").args(arguments).output().unwrap();
        (output.status.code(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
    };

    let (status, stdout, _) = tilk(&[&base, &inside]);
    assert_eq!(status, Some(0), "{stdout}");
    assert!(stdout.contains("delay and transition         17        14       3        1      0  0.0995 %     0.1 %      pass"), "{stdout}");

    let (status, stdout, _) = tilk(&[&edited, &real]);
    assert_eq!(status, Some(1), "{stdout}");
    assert!(stdout.contains("delay and transition: largest change 0.4975 % at "), "{stdout}");

    let (status, _, stderr) = tilk(&[&base, &garbled]);
    assert_eq!(status, Some(2));
    assert!(stderr.contains("is not a number"), "{stderr}");

    let (status, _, stderr) = tilk(&[&base]);
    assert_eq!(status, Some(2));
    assert!(stderr.contains("tilk compare BEFORE AFTER"), "{stderr}");
    fs::remove_dir_all(&parent).unwrap();
}
