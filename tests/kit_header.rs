use std::fs;
use std::os::unix::fs::{symlink, PermissionsExt};
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::folder;

const CELL: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
const LIBERTY: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib";

/// A corner's kit Liberty with one attribute line given another value.
struct Edit {
    corner: &'static str,
    from: &'static str,
    to: &'static str,
}

/// A PDK root of symlinks into $PDK_ROOT, with each edited Liberty copied in; returns the edited files and the line of each edit.
fn fake_root(folder: &Path, edits: &[Edit]) -> (PathBuf, Vec<(PathBuf, usize)>) {
    let real = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set"));
    let root = folder.join("pdk");

    // real folders down to the Liberty folder, links beside them
    let mut from = real.clone();
    let mut to = root.clone();
    fs::create_dir_all(&to).unwrap();
    for step in LIBERTY.split('/') {
        for entry in fs::read_dir(&from).unwrap() {
            let name = entry.unwrap().file_name();
            if name != *step {
                symlink(from.join(&name), to.join(&name)).unwrap();
            }
        }
        from = from.join(step);
        to = to.join(step);
        fs::create_dir(&to).unwrap();
    }

    // the Liberty folder, with the edited corners copied
    let mut edited = Vec::new();
    for entry in fs::read_dir(&from).unwrap() {
        let name = entry.unwrap().file_name();
        let edit = edits.iter().find(|edit| name.to_str() == Some(&format!("sky130_fd_sc_hd__{}.lib", edit.corner)));
        let Some(edit) = edit else {
            symlink(from.join(&name), to.join(&name)).unwrap();
            continue;
        };
        let text = fs::read_to_string(from.join(&name)).unwrap();
        let matches: Vec<_> = text.match_indices(edit.from).collect();
        assert_eq!(matches.len(), 1, "{} in {}", edit.from, name.to_string_lossy());
        let line = text[..matches[0].0].matches('\n').count() + 1;
        fs::write(to.join(&name), text.replacen(edit.from, edit.to, 1)).unwrap();
        edited.push((to.join(&name), line));
    }
    assert_eq!(edited.len(), edits.len(), "a corner to edit is not in the kit");
    (root, edited)
}

/// An ngspice that records each call and fails it.
fn fake_ngspice(folder: &Path) -> PathBuf {
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let calls = folder.join("ngspice.calls");
    let script = bin.join("ngspice");
    fs::write(&script, format!("#!/bin/sh\necho \"$PWD $*\" >> '{}'\nexit 1\n", calls.display())).unwrap();
    fs::set_permissions(&script, fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

/// Status, stderr and ngspice calls of tilk run on the fake root, with the fake ngspice first on PATH.
fn tilk(folder: &Path, root: &Path, corners: &str) -> (Option<i32>, String, usize) {
    let bin = fake_ngspice(folder);
    let path = std::env::join_paths(std::iter::once(bin).chain(std::env::split_paths(&std::env::var_os("PATH").unwrap_or_default()))).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_tilk"))
        .args(["characterize", "--cells", CELL, "--corners", corners, "--build"])
        .arg(folder.join("build"))
        .args(["--workers", "1"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", root)
        .env("PATH", path)
        .output()
        .unwrap();
    let calls = fs::read_to_string(folder.join("ngspice.calls")).map(|text| text.lines().count()).unwrap_or(0);
    (output.status.code(), String::from_utf8_lossy(&output.stderr).into_owned(), calls)
}

#[test]
fn an_impossible_header_stops_tilk_before_ngspice() {
    let cases = [
        ("threshold", "input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : 500.0;", "input_threshold_pct_rise 500 is not strictly between 0 and 100"),
        ("derate", "slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0.0;", "slew_derate_from_library 0 is not above 0 and at most 1"),
        ("max-transition", "default_max_transition : 1.5000000000;", "default_max_transition : -1.5;", "default_max_transition -1.5 is not above 0"),
    ];
    for (name, from, to, what) in cases {
        let folder = folder(&format!("kit-header-{name}"));
        let (root, edited) = fake_root(&folder, &[Edit { corner: "tt_025C_1v80", from, to }]);
        let (status, stderr, calls) = tilk(&folder, &root, "tt_025C_1v80");
        let (file, line) = &edited[0];
        fs::remove_dir_all(&folder).unwrap();
        assert_eq!(status, Some(2), "{stderr}");
        assert_eq!(stderr.lines().last(), Some(format!("tilk: {}:{line}: {what}", file.display()).as_str()), "{stderr}");
        assert_eq!(calls, 0, "ngspice ran before the header was refused");
    }
}

#[test]
fn a_bad_second_corner_stops_tilk_before_ngspice() {
    let folder = folder("kit-header-second-corner");
    let edit = Edit { corner: "ss_100C_1v60", from: "slew_derate_from_library : 1.0000000000;", to: "slew_derate_from_library : 0.0;" };
    let (root, edited) = fake_root(&folder, &[edit]);
    let (status, stderr, calls) = tilk(&folder, &root, "tt_025C_1v80,ss_100C_1v60");
    let (file, line) = &edited[0];
    fs::remove_dir_all(&folder).unwrap();
    assert_eq!(status, Some(2), "{stderr}");
    let expected = format!("tilk: {}:{line}: slew_derate_from_library 0 is not above 0 and at most 1", file.display());
    assert_eq!(stderr.lines().last(), Some(expected.as_str()), "{stderr}");
    assert_eq!(calls, 0, "ngspice ran {calls} times before the header of ss_100C_1v60 was refused");
}

#[test]
fn the_fake_ngspice_is_the_one_tilk_calls() {
    let folder = folder("kit-header-control");
    let (root, _) = fake_root(&folder, &[]);
    let (status, stderr, calls) = tilk(&folder, &root, "tt_025C_1v80");
    fs::remove_dir_all(&folder).unwrap();
    assert_eq!(status, Some(3), "{stderr}");
    assert!(calls > 0, "{stderr}");
}
