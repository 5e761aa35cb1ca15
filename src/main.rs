use std::path::PathBuf;
use std::process::ExitCode;

use tilk::characterize::{self, Options};
use tilk::error::Error;
use tilk::records;

const USAGE: &str = "usage: tilk characterize [--cells CELL,...] [--corners CORNER,...] [--workers N] [--build DIR]\n       tilk pending PENDING MISSES REFINED";

// cells built so far
const CELLS: [&str; 2] = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"];

fn options(arguments: &[String]) -> Result<Options, String> {
    let mut options = Options {
        root: PathBuf::from("."),
        build: PathBuf::from("build"),
        cells: CELLS.iter().map(|cell| cell.to_string()).collect(),
        corners: tilk::corner::DEFAULT.iter().map(|corner| corner.to_string()).collect(),
        workers: tilk::ngspice::workers_default(),
    };
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().ok_or(format!("{word} needs a value\n{USAGE}"));
        let split = |text: String| text.split(',').filter(|part| !part.is_empty()).map(str::to_string).collect::<Vec<_>>();
        match word.as_str() {
            "--cells" => options.cells = split(value()?),
            "--corners" => options.corners = split(value()?),
            "--workers" => options.workers = value()?.parse().map_err(|_| format!("--workers takes a count\n{USAGE}"))?,
            "--build" => options.build = PathBuf::from(value()?),
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }
    if options.cells.is_empty() || options.corners.is_empty() || options.workers == 0 {
        return Err(format!("give at least one cell, one corner and one worker\n{USAGE}"));
    }
    Ok(options)
}

fn pending(arguments: &[String]) -> Result<bool, Error> {
    let [list, misses, refined] = arguments else { return tilk::error::setup(format!("tilk pending takes three files\n{USAGE}")) };
    let read = |file: &str| tilk::pending::read(std::path::Path::new(file));
    let rows = tilk::pending::parse(&read(list)?, list)?;
    let lost = tilk::pending::lost(&read(misses)?, misses)?;
    let left_out = tilk::pending::left_out(&read(refined)?, refined)?;
    let mut clean = true;
    for row in tilk::pending::accuracy_rows(&rows) {
        eprintln!("tilk: {list}:{}: the accuracy row {} stands; an accuracy gate may stand only while it is not built", row.line, row.key);
        clean = false;
    }
    for (cell, corner) in tilk::pending::unlisted_losses(&rows, &lost) {
        eprintln!("tilk: {cell} was lost at {corner} ({misses}), and no row tilk:liberty:{cell}/{corner}/present says lost:");
        clean = false;
    }
    for key in tilk::pending::unlisted_arcs(&rows, &left_out) {
        eprintln!("tilk: an arc was left out ({refined}), and no row {key} says miss:");
        clean = false;
    }
    Ok(clean)
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if arguments.first().map(String::as_str) == Some("pending") {
        return match pending(&arguments[1..]) {
            Ok(true) => ExitCode::SUCCESS,
            Ok(false) => ExitCode::from(1),
            Err(error) => {
                eprintln!("tilk: {error}");
                ExitCode::from(2)
            }
        };
    }
    if arguments.first().map(String::as_str) != Some("characterize") {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let options = match options(&arguments[1..]) {
        Ok(options) => options,
        Err(text) => {
            eprintln!("tilk: {text}");
            return ExitCode::from(2);
        }
    };
    let outcome = match characterize::characterize(&options) {
        Ok(outcome) => outcome,
        Err(Error::Setup(text)) | Err(Error::Run(text)) => {
            eprintln!("tilk: {text}");
            return ExitCode::from(2);
        }
    };
    let records = [
        records::write_misses(&options.build.join("misses.csv"), &outcome.misses),
        records::write_runs(&options.build.join("runs.csv"), &outcome.runs),
        records::write_refined(&options.build.join("refined.csv"), &outcome.refined),
    ];
    for result in records {
        if let Err(error) = result {
            eprintln!("tilk: {error}");
            return ExitCode::from(2);
        }
    }
    for path in &outcome.written {
        println!("tilk: wrote {}", path.display());
    }
    let lost = records::lost_cells(&outcome.misses);
    let left_out = records::left_out(&outcome.refined);
    if lost.is_empty() && left_out.is_empty() {
        return ExitCode::SUCCESS;
    }
    for miss in &outcome.misses {
        eprintln!("tilk: lost {} at {}: {} {}: {}", miss.cell, miss.corner, miss.arc, miss.point, miss.message);
    }
    for record in &left_out {
        if let Some(worst) = &record.worst {
            eprintln!(
                "tilk: left out {} of {} at {}: {} is {:.2} percent ({:.2} ps) off ngspice at {} and {}",
                record.arc, record.cell, record.corner, worst.table, worst.error_pct, worst.error_seconds * 1e12, worst.slew, worst.load
            );
        }
    }
    if !lost.is_empty() {
        eprintln!("tilk: {} cells lost; see {}", lost.len(), options.build.join("misses.csv").display());
    }
    if !left_out.is_empty() {
        eprintln!("tilk: {} output edges left out with their arcs; see {}", left_out.len(), options.build.join("refined.csv").display());
    }
    ExitCode::from(3)
}
