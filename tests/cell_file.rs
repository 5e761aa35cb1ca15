use std::fs;
use std::os::unix::fs::{symlink, PermissionsExt};
use std::process::Command;

mod common;
use common::{folder, root};

const CELL: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_2";
const FUNCTION: &str = "function = \"A&!SLEEP\", power_down_function = \"!VPWR+VGND\", held_without_power = \"SLEEP\", related_power_pin = \"VPWR\", related_ground_pin = \"VGND\" },\n]\n\n[[cell]]\nname = \"sky130_fd_sc_hd__lpflow_isobufsrc_16\"";

/// Status, stderr and ngspice calls of tilk run in a project copy whose cell file gives isobufsrc_2 another function.
fn tilk(name: &str, function: &str) -> (Option<i32>, String, usize) {
    let folder = folder(&format!("cell-file-{name}"));
    let project = folder.join("project");
    fs::create_dir_all(project.join("cells")).unwrap();
    symlink(root().join("decks"), project.join("decks")).unwrap();
    let text = fs::read_to_string(root().join("cells/lpflow.toml")).unwrap();
    assert_eq!(text.matches(FUNCTION).count(), 1, "the isobufsrc_2 function line moved");
    fs::write(project.join("cells/lpflow.toml"), text.replacen(FUNCTION, &FUNCTION.replacen("A&!SLEEP", function, 1), 1)).unwrap();

    // an ngspice that records each call and fails it
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let calls = folder.join("ngspice.calls");
    fs::write(bin.join("ngspice"), format!("#!/bin/sh\necho \"$*\" >> '{}'\nexit 1\n", calls.display())).unwrap();
    fs::set_permissions(bin.join("ngspice"), fs::Permissions::from_mode(0o755)).unwrap();
    let path = std::env::join_paths(std::iter::once(bin).chain(std::env::split_paths(&std::env::var_os("PATH").unwrap_or_default()))).unwrap();

    let output = Command::new(env!("CARGO_BIN_EXE_tilk"))
        .args(["characterize", "--cells", CELL, "--corners", "tt_025C_1v80", "--workers", "1", "--build"])
        .arg(folder.join("build"))
        .current_dir(&project)
        .env("PATH", path)
        .output()
        .unwrap();
    let count = fs::read_to_string(&calls).map(|text| text.lines().count()).unwrap_or(0);
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    fs::remove_dir_all(&folder).unwrap();
    (output.status.code(), stderr, count)
}

fn refused(name: &str, function: &str, what: &str) {
    let (status, stderr, calls) = tilk(name, function);
    assert_eq!(status, Some(2), "{stderr}");
    let last = stderr.lines().last().unwrap_or_default();
    // the line of the cell's name in the copied file
    let line = fs::read_to_string(root().join("cells/lpflow.toml")).unwrap().lines().position(|line| line.contains(&format!("\"{CELL}\""))).unwrap() + 1;
    assert!(last.starts_with(&format!("tilk: ./cells/lpflow.toml:{line}: {CELL}:")) && last.contains(what), "{stderr}");
    assert_eq!(calls, 0, "ngspice ran before the cell file was refused");
}

#[test]
fn a_garbled_function_stops_tilk() {
    refused("garbled", "A&!", "A&!");
}

#[test]
fn a_function_naming_an_unknown_pin_stops_tilk() {
    refused("unknown-pin", "A&!SLEEP_B", "SLEEP_B");
}

#[test]
fn the_copied_project_runs_as_it_is() {
    let (status, stderr, calls) = tilk("control", "A&!SLEEP");
    assert_eq!(status, Some(3), "{stderr}");
    assert!(calls > 0, "{stderr}");
}
