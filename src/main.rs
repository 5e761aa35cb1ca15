use std::path::PathBuf;
use std::process::ExitCode;

use tilk::characterize::{self, Options};
use tilk::error::Error;
use tilk::records;

const USAGE: &str = "usage: tilk characterize [--cells CELL,...] [--corners CORNER,...] [--at CORNER=CELL,...]... [--workers N] [--build DIR]\n       tilk decks [--cells CELL,...] [--corners CORNER,...] [--at CORNER=CELL,...]... [--build DIR]\n       tilk views [--cells CELL,...] [--corners CORNER,...] [--at CORNER=CELL,...]... [--build DIR]\n       tilk specify [--cells CELL,...] [--corners CORNER,...] [--at CORNER=CELL,...]... [--build DIR]\n       tilk plots [--cells CELL,...] [--corners CORNER,...] [--at CORNER=CELL,...]... [--build DIR]\n       tilk pending PENDING MISSES REFINED CONFIG...\n       tilk histograms CONFIG SIGNOFF_FOLDER OUT\n       tilk compare BEFORE AFTER\n       tilk merge LIBERTY_FOLDER OUT\n       tilk pin-energy --library PATH --cell CELL --corner CORNER --pin PIN\n       tilk miller step --x X --aggressor opposite|same [--victim rise|fall] [--corner CORNER] [--build DIR]\n       tilk miller ramps --victim-ramp T --aggressor-ramp T --offset T --aggressor opposite|same [--victim rise|fall] [--corner CORNER] [--build DIR]\n       tilk miller benches [--only BENCH,...] [--pending FILE] [--workers N] [--corner CORNER] [--build DIR]\n       tilk victims [--cells CELL,...] [--corners CORNER,...] [--at CORNER=CELL,...]... [--pick [CELL,...=]X:SLEW:SHARE]... [--margin SHARE] [--pending FILE] [--workers N] [--build DIR]\n       tilk design [--corners CORNER,...] [--netlist FILE] [--nets FILE] [--sdc FILE] [--pending FILE] [--workers N] [--build DIR]";

const CELLS: [&str; 6] = [
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
    "sky130_fd_sc_hd__lpflow_isobufsrc_2",
    "sky130_fd_sc_hd__lpflow_isobufsrc_16",
    "sky130_fd_sc_hd__lpflow_inputiso1n_1",
    "sky130_fd_sc_hd__lpflow_inputiso0p_1",
];

fn options(arguments: &[String]) -> Result<Options, String> {
    let mut options = Options { root: PathBuf::from("."), build: PathBuf::from("build"), at: Vec::new(), workers: tilk::ngspice::workers_default() };
    let mut cells: Option<Vec<String>> = None;
    let mut corners: Option<Vec<String>> = None;
    let mut words = arguments.iter();
    let mut seen: Vec<&str> = Vec::new();
    while let Some(word) = words.next() {
        if word != "--at" && seen.contains(&word.as_str()) {
            return Err(format!("{word} is given twice\n{USAGE}"));
        }
        seen.push(word);
        let mut value = || words.next().cloned().ok_or(format!("{word} needs a value\n{USAGE}"));
        let split = |text: &str| text.split(',').filter(|part| !part.is_empty()).map(str::to_string).collect::<Vec<_>>();
        match word.as_str() {
            "--cells" => cells = Some(split(&value()?)),
            "--corners" => corners = Some(split(&value()?)),
            "--at" => {
                let text = value()?;
                let Some((corner, listed)) = text.split_once('=') else { return Err(format!("--at takes CORNER=CELL,...\n{USAGE}")) };
                if corner.is_empty() || split(listed).is_empty() {
                    return Err(format!("--at takes CORNER=CELL,...\n{USAGE}"));
                }
                options.at.push((corner.to_string(), split(listed)));
            }
            "--workers" => options.workers = value()?.parse().map_err(|_| format!("--workers takes a count\n{USAGE}"))?,
            "--build" => options.build = PathBuf::from(value()?),
            other => return Err(format!("unknown argument {other}\n{USAGE}")),
        }
    }

    // --cells and --corners give every pair, --at each corner's own cells
    if !options.at.is_empty() && (cells.is_some() || corners.is_some()) {
        return Err(format!("give --at or --cells and --corners, not both\n{USAGE}"));
    }
    if options.at.is_empty() {
        let cells = cells.unwrap_or(CELLS.iter().map(|cell| cell.to_string()).collect());
        let corners = corners.unwrap_or(tilk::corner::DEFAULT.iter().map(|corner| corner.to_string()).collect());
        options.at = corners.into_iter().map(|corner| (corner, cells.clone())).collect();
    }
    if options.at.is_empty() || options.at.iter().any(|(_, cells)| cells.is_empty()) || options.workers == 0 {
        return Err(format!("give at least one cell, one corner and one worker\n{USAGE}"));
    }
    for (corner, cells) in &options.at {
        if let Some(twice) = cells.iter().enumerate().find_map(|(index, cell)| cells[..index].contains(cell).then_some(cell)) {
            return Err(format!("{twice} is given twice at {corner}\n{USAGE}"));
        }
    }
    for (index, (corner, _)) in options.at.iter().enumerate() {
        if options.at[..index].iter().any(|(earlier, _)| earlier == corner) {
            return Err(format!("corner {corner} is given twice\n{USAGE}"));
        }
    }
    Ok(options)
}

fn pending(arguments: &[String]) -> Result<bool, Error> {
    let [list, misses, refined, configs @ ..] = arguments else { return tilk::error::setup(format!("tilk pending takes three files and a configuration\n{USAGE}")) };
    if configs.is_empty() {
        return tilk::error::setup(format!("tilk pending takes at least one configuration\n{USAGE}"));
    }
    let read = |file: &str| tilk::pending::read(std::path::Path::new(file));
    let rows = tilk::pending::parse(&read(list)?, list)?;
    let lost = tilk::pending::lost(&read(misses)?, misses)?;
    let found = tilk::pending::refined(&read(refined)?, refined)?;
    let configurations: Vec<tilk::config::Configuration> = configs.iter().map(|config| tilk::config::read(std::path::Path::new(config))).collect::<Result<_, _>>()?;
    let every = tilk::config::beside(std::path::Path::new(list))?;
    for configuration in &configurations {
        if !every.contains(configuration) {
            return tilk::error::setup(format!("{} is not one of the configurations beside {list}", configuration.name));
        }
    }
    let names: Vec<String> = every.iter().map(|configuration| configuration.name.clone()).collect();
    let arc_rows = tilk::pending::arc_rows(&rows, &found, &lost, &every, list)?;
    let mut clean = true;
    for row in tilk::pending::unreached(&rows, &names) {
        eprintln!("tilk: {list}:{}: the row {} reaches no configuration ({})", row.line, row.key, names.join(", "));
        clean = false;
    }
    for row in tilk::pending::accuracy_rows(&rows, &names) {
        eprintln!("tilk: {list}:{}: the accuracy row {} stands; an accuracy gate may stand only while it is not built", row.line, row.key);
        clean = false;
    }
    for missing in tilk::pending::unlisted_losses(&rows, &lost, &configurations) {
        eprintln!("tilk: a cell was lost ({misses}), and no row {missing} says lost:");
        clean = false;
    }
    for key in tilk::pending::unlisted_arcs(&rows, &found.left_out) {
        eprintln!("tilk: an arc was left out ({refined}), and no row {key} says miss:");
        clean = false;
    }
    for key in &arc_rows.stale {
        eprintln!("tilk: {list}: nothing is left out under {key} ({refined}): remove the row");
        clean = false;
    }
    for key in &arc_rows.unjudged {
        eprintln!("tilk: {list}: no configuration judges the cell and corner of {key}");
        clean = false;
    }
    for key in &arc_rows.not_built {
        eprintln!("tilk: {list}: {key} not judged, since this build did not characterise its cell at its corner");
    }
    Ok(clean)
}

// user and system time of this process and of the ngspice runs it waited for, from /proc/self/stat in clock ticks
// of 1/100 s, which Linux uses on every architecture that Rust builds for here
fn cpu_seconds() -> Result<(f64, f64), String> {
    let text = std::fs::read_to_string("/proc/self/stat").map_err(|error| format!("/proc/self/stat: {error}"))?;
    let after = text.rfind(')').ok_or("/proc/self/stat has no command field")?;
    let fields: Vec<&str> = text[after + 1..].split_whitespace().collect();
    let tick = |at: usize| -> Result<f64, String> {
        fields.get(at).and_then(|field| field.parse::<f64>().ok()).map(|ticks| ticks / 100.0).ok_or(format!("/proc/self/stat field {} is garbled", at + 3))
    };
    // fields 14 to 17 of the whole line: utime, stime, cutime, cstime
    Ok((tick(11)? + tick(12)?, tick(13)? + tick(14)?))
}

fn histograms(arguments: &[String]) -> Result<String, Error> {
    let [config, signoff, out] = arguments else { return tilk::error::setup(format!("tilk histograms takes a configuration and two folders\n{USAGE}")) };
    let found = tilk::kit_error::read(std::path::Path::new(config), std::path::Path::new(signoff))?;
    let mut shown = tilk::kit_error::write(&found.comparison, std::path::Path::new(out))?;
    for corner in &found.not_compared {
        shown.push_str(&format!("{corner:14} not compared: {config} gives it no lib\n"));
    }
    Ok(shown)
}

// a subcommand's options, each once and each with a value
fn miller_options(arguments: &[String], known: &[&str]) -> Result<std::collections::BTreeMap<String, String>, Error> {
    let mut found = std::collections::BTreeMap::new();
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        if !known.contains(&word.as_str()) {
            return tilk::error::setup(format!("unknown argument {word}\n{USAGE}"));
        }
        let Some(value) = words.next().filter(|value| !value.is_empty()) else { return tilk::error::setup(format!("{word} needs a value\n{USAGE}")) };
        if found.insert(word.clone(), value.clone()).is_some() {
            return tilk::error::setup(format!("{word} is given twice\n{USAGE}"));
        }
    }
    Ok(found)
}

// status 1 where a bench misses its closed form and signoff/pending does not list it, or lists a bench that passed
fn miller(arguments: &[String]) -> Result<bool, Error> {
    use tilk::miller::{self, Aggressor, Bench};
    let root = std::path::Path::new(".");
    let (command, rest) = arguments.split_first().map(|(command, rest)| (command.as_str(), rest)).unwrap_or(("", &[]));
    let number = |text: &str, what: &str| text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| Error::Setup(format!("{what} takes a number, not {text}")));
    match command {
        "step" => {
            let options = miller_options(rest, &["--x", "--aggressor", "--victim", "--corner", "--build"])?;
            let (Some(x), Some(aggressor)) = (options.get("--x"), options.get("--aggressor")) else { return tilk::error::setup(format!("tilk miller step takes --x and --aggressor\n{USAGE}")) };
            let point = miller::StepPoint {
                x: number(x, "--x")?,
                aggressor: Aggressor::parse(aggressor)?,
                rising: miller::parse_edge(options.get("--victim").map(String::as_str).unwrap_or("rise"))?,
            };
            let corner = options.get("--corner").map(String::as_str).unwrap_or(miller::DEFAULT_CORNER);
            let build = std::path::PathBuf::from(options.get("--build").map(String::as_str).unwrap_or("build"));
            let folder = build.join("miller/step");
            std::fs::create_dir_all(&folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
            let levels = miller::Levels::read(corner)?;
            let (expected, pinned) = miller::step_closed_form(point.x, point.aggressor);
            let closed = if pinned { format!("-Cg/Cc = {expected:.4}") } else { format!("{expected:.4}") };
            match miller::run_step(&folder, &miller::Templates::read(root)?, &levels, &point)? {
                tilk::coupling::Found::Value(factor) => println!(
                    "tilk: miller step: x {}, {} victim, {} aggressor: k_delay {:.4}{} (closed form {closed}), bracket {:.4} to {:.4} after {} doublings, {} runs",
                    point.x,
                    miller::edge_name(point.rising),
                    point.aggressor.name(),
                    factor.k,
                    if factor.pinned { ", pinned" } else { "" },
                    factor.bracket.0,
                    factor.bracket.1,
                    factor.doublings,
                    factor.runs.len()
                ),
                tilk::coupling::Found::Miss(reason) => println!("tilk: miller step: x {}: a miss: {reason} (closed form {closed})", point.x),
            }
            Ok(true)
        }
        "ramps" => {
            let options = miller_options(rest, &["--victim-ramp", "--aggressor-ramp", "--offset", "--aggressor", "--victim", "--corner", "--build"])?;
            let (Some(victim_ramp), Some(aggressor_ramp), Some(offset), Some(aggressor)) =
                (options.get("--victim-ramp"), options.get("--aggressor-ramp"), options.get("--offset"), options.get("--aggressor"))
            else {
                return tilk::error::setup(format!("tilk miller ramps takes --victim-ramp, --aggressor-ramp, --offset and --aggressor\n{USAGE}"));
            };
            let sweep = miller::RampSweep {
                victim_ramp: miller::seconds(victim_ramp)?,
                aggressor_ramp: miller::seconds(aggressor_ramp)?,
                aggressor: Aggressor::parse(aggressor)?,
                rising: miller::parse_edge(options.get("--victim").map(String::as_str).unwrap_or("rise"))?,
                offsets: vec![miller::seconds(offset)?],
            };
            let corner = options.get("--corner").map(String::as_str).unwrap_or(miller::DEFAULT_CORNER);
            let build = std::path::PathBuf::from(options.get("--build").map(String::as_str).unwrap_or("build"));
            let folder = build.join("miller/ramps");
            std::fs::create_dir_all(&folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
            let levels = miller::Levels::read(corner)?;
            let theta = levels.theta(sweep.rising);
            let expected = miller::ramp_closed_form(&sweep, sweep.offsets[0], theta);
            let reach = (sweep.victim_ramp / sweep.aggressor_ramp).min(1.0 / theta);
            let found = miller::run_ramps(&folder, &miller::Templates::read(root)?, &levels, &sweep)?;
            match &found[0] {
                tilk::coupling::Found::Value(factor) => println!(
                    "tilk: miller ramps: {} victim, {} aggressor, offset {:.4e} s: k_charge {:.6} (closed form {expected:.6}, off by {:.1e}; any offset gives {:.4} to {:.4})",
                    miller::edge_name(sweep.rising),
                    sweep.aggressor.name(),
                    sweep.offsets[0],
                    factor.k,
                    (factor.k - expected).abs(),
                    1.0 - reach,
                    1.0 + reach
                ),
                tilk::coupling::Found::Miss(reason) => println!("tilk: miller ramps: a miss: {reason} (closed form {expected:.6})"),
            }
            Ok(true)
        }
        "benches" => {
            let options = miller_options(rest, &["--only", "--pending", "--workers", "--corner", "--build"])?;
            let benches: Vec<Bench> = match options.get("--only") {
                Some(names) => names.split(',').filter(|name| !name.is_empty()).map(Bench::parse).collect::<Result<_, _>>()?,
                None => miller::BENCHES.to_vec(),
            };
            if benches.is_empty() {
                return tilk::error::setup(format!("--only names no bench\n{USAGE}"));
            }
            let workers = match options.get("--workers") {
                Some(count) => count.parse::<usize>().ok().filter(|count| *count > 0).ok_or_else(|| Error::Setup(format!("--workers takes a count, not {count}")))?,
                None => tilk::ngspice::workers_default(),
            };
            let corner = options.get("--corner").map(String::as_str).unwrap_or(miller::DEFAULT_CORNER);
            let build = std::path::PathBuf::from(options.get("--build").map(String::as_str).unwrap_or("build"));
            let rows = match options.get("--pending") {
                Some(file) => tilk::pending::parse(&tilk::pending::read(std::path::Path::new(file))?, file)?,
                None => Vec::new(),
            };
            let points = miller::run_benches(root, &build, corner, &benches, workers)?;
            miller::write_csv(&miller::csv_path(&build), &points)?;
            let verdicts: Vec<miller::Verdict> = benches.iter().map(|bench| miller::judge(*bench, &points)).collect();
            for verdict in &verdicts {
                for line in &verdict.lines {
                    println!("tilk: miller {}: {line}", verdict.bench.name());
                }
                for failure in &verdict.failures {
                    println!("tilk: miller {}: {failure}", verdict.bench.name());
                }
                let worst = verdict.worst.map(|worst| format!("{worst:.2e}")).unwrap_or("none".into());
                if verdict.failures.is_empty() {
                    println!("tilk: miller {}: meets its closed form, largest deviation {worst}", verdict.bench.name());
                } else {
                    println!("tilk: miller {}: misses its closed form, largest deviation {worst}", verdict.bench.name());
                }
            }
            let listing = miller::listing(&verdicts, &rows);
            for (bench, reason) in &listing.listed {
                println!("tilk: miller {}: a listed miss ({}: {reason})", bench.name(), bench.row());
            }
            for bench in &listing.stale {
                eprintln!("tilk: miller {}: meets its closed form, so the row {} must go", bench.name(), bench.row());
            }
            for bench in &listing.unlisted {
                eprintln!("tilk: miller {}: misses, and no row {} lists it", bench.name(), bench.row());
            }
            println!("tilk: miller: wrote {}", miller::csv_path(&build).display());
            Ok(listing.stale.is_empty() && listing.unlisted.is_empty())
        }
        _ => tilk::error::setup(format!("tilk miller takes step, ramps or benches\n{USAGE}")),
    }
}

// status 1 where a search misses without its row on signoff/pending, or a row stands for a search that was met
fn victims(arguments: &[String]) -> Result<bool, Error> {
    let mut picks = Vec::new();
    let mut pending_file = None;
    let mut margin = None;
    let mut rest = Vec::new();
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--pick" => picks.push(tilk::victim::Pick::parse(words.next().ok_or_else(|| Error::Setup(format!("--pick needs a value\n{USAGE}")))?)?),
            "--pending" if pending_file.is_none() => pending_file = Some(words.next().cloned().ok_or_else(|| Error::Setup(format!("--pending needs a value\n{USAGE}")))?),
            "--margin" if margin.is_none() => {
                let text = words.next().ok_or_else(|| Error::Setup(format!("--margin needs a value\n{USAGE}")))?;
                margin = Some(text.parse::<f64>().map_err(|_| Error::Setup(format!("--margin takes a share of V, not {text}")))?);
            }
            _ => rest.push(word.clone()),
        }
    }
    let options = options(&rest).map_err(Error::Setup)?;
    let margin = margin.unwrap_or(tilk::coupling::NOISE_MARGIN);
    if margin != tilk::coupling::NOISE_MARGIN && pending_file.is_some() {
        return tilk::error::setup(format!("--pending judges the k tables at the margin of {}, not a study at {margin}", tilk::coupling::NOISE_MARGIN));
    }
    let started = std::time::Instant::now();
    let ran = tilk::victim::run_all(&options.root, &options.build, &options.at, &picks, margin, options.workers)?;
    for line in &ran.lines {
        println!("tilk: victims {line}");
    }
    let outputs = tilk::victim::Outputs::of(&options.build, margin);
    println!("tilk: victims: wrote the k tables under {} in {:.0} s", outputs.miller.display(), started.elapsed().as_secs_f64());
    let rows = match &pending_file {
        Some(file) => tilk::pending::parse(&tilk::pending::read(std::path::Path::new(file))?, file)?,
        None => Vec::new(),
    };
    let listing = tilk::victim::listing(&ran.misses, &ran.configurations, &rows);
    for (key, reason) in &listing.listed {
        println!("tilk: victims: a listed miss {key} ({reason})");
    }
    for key in &listing.not_judged {
        println!("tilk: victims: {key} not judged, since this run did not measure its configuration");
    }
    for key in &listing.unlisted {
        let reason = ran.misses.iter().find(|miss| &miss.key() == key).map(|miss| miss.reason.as_str()).unwrap_or("");
        eprintln!("tilk: victims: {key} misses, and no row lists it: {reason}");
    }
    for key in &listing.stale {
        eprintln!("tilk: victims: nothing misses under {key}, so its row must go");
    }
    for failure in &ran.failures {
        eprintln!("tilk: victims: {failure}");
    }
    Ok(listing.unlisted.is_empty() && listing.stale.is_empty() && ran.failures.is_empty())
}

// status 1 where a net misses without its row on signoff/pending, or a row stands for a net that was met
fn design(arguments: &[String]) -> Result<bool, Error> {
    use tilk::coupling::Found;
    let found = miller_options(arguments, &["--corners", "--netlist", "--nets", "--sdc", "--pending", "--workers", "--build"])?;
    let text = |key: &str, default: &str| found.get(key).cloned().unwrap_or(default.to_string());
    let corners: Vec<String> = text("--corners", &tilk::corner::DEFAULT.join(",")).split(',').filter(|corner| !corner.is_empty()).map(str::to_string).collect();
    let build = std::path::PathBuf::from(text("--build", "build"));
    let workers = match found.get("--workers") {
        Some(count) => count.parse::<usize>().ok().filter(|count| *count > 0).ok_or_else(|| Error::Setup(format!("--workers takes a count, not {count}")))?,
        None => tilk::ngspice::workers_default(),
    };
    let root = std::path::Path::new(".");
    // no view of an earlier run outlives bad input
    for corner in &corners {
        let _ = std::fs::remove_dir_all(tilk::design::folder(&build, corner));
    }
    let inputs = tilk::design::read_inputs(
        std::path::Path::new(&text("--netlist", "tests/cases/lpflow_path.v")),
        std::path::Path::new(&text("--nets", "tests/cases/lpflow_path.nets.toml")),
        std::path::Path::new(&text("--sdc", "tests/cases/lpflow_path.sdc")),
    )?;
    let rows = match found.get("--pending") {
        Some(file) => tilk::pending::parse(&tilk::pending::read(std::path::Path::new(file))?, file)?,
        None => Vec::new(),
    };
    let netlist = tilk::kit::read_netlist()?;
    let mut cells: Vec<String> = Vec::new();
    for instance in &inputs.netlist.instances {
        if !cells.contains(&instance.cell) {
            cells.push(instance.cell.clone());
        }
    }
    let mut clean = true;
    let mut missed_keys = Vec::new();
    for corner in &corners {
        let started = std::time::Instant::now();
        let folder = tilk::design::folder(&build, corner);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
        let libraries = build.join("liberty").join(corner);
        tilk::design::check_inputs(&inputs, &libraries)?;
        let setting = tilk::plan::setting(&tilk::plan::choose(root, &cells)?, corner, &netlist)?;
        tilk::design::check_design(&inputs, &setting)?;
        let (results, runs) = tilk::design::victims::measure(root, &setting, &libraries, &inputs.netlist, &inputs.nets, &inputs.constraints, &folder.join("run"), workers)?;
        let table = folder.join("nets.csv");
        std::fs::write(&table, tilk::design::victims::table(&results)).map_err(|error| Error::Setup(format!("{}: {error}", table.display())))?;
        for result in &results {
            for edge in &result.edges {
                let shown = |search: &Found<tilk::victim::SearchResult>| match search {
                    Found::Value(found) => format!("{:.3}{}", found.k_delay, if found.pinned { " pinned" } else { "" }),
                    Found::Miss(_) => "a miss".to_string(),
                };
                println!(
                    "tilk: design {corner} {} {}: setup k {}, hold k {}, input transitions {:.1} : {:.1} : {:.1} ps",
                    result.net,
                    if edge.rising { "rise" } else { "fall" },
                    shown(&edge.setup),
                    shown(&edge.hold),
                    edge.slews[0] * 1e12,
                    edge.slews[1] * 1e12,
                    edge.slews[2] * 1e12
                );
            }
        }
        let mut misses = tilk::design::victims::misses(&results);
        println!("tilk: design: wrote {}", tilk::design::views::write_coupled(&setting, &inputs.netlist, &results, &folder)?.display());
        if misses.is_empty() {
            for (net, folded, pins) in tilk::design::views::below_pins(&results)? {
                misses.push((format!("{net}/min_fold"), format!("folded to {:.4} fF, below its pins' {:.4} fF, which OpenSTA keeps", folded * 1e15, pins * 1e15)));
            }
            let (written, paths) = tilk::design::views::write_folded(&setting, &libraries, &inputs.netlist, &results, &inputs.constraints, &folder)?;
            for path in written {
                println!("tilk: design: wrote {}", path.display());
            }
            for line in tilk::design::views::unordered(&paths) {
                println!("tilk: design {corner}: a triple out of order, {line}");
            }
        } else {
            println!("tilk: design {corner}: no SDF and no folded SPEF, since nets missed");
        }
        let mut listed = String::from("key,reason\n");
        for (key, reason) in &misses {
            listed.push_str(&format!("own:design:{corner}/{key},{}\n", reason.replace(',', ";")));
        }
        let misses_file = folder.join("misses.csv");
        std::fs::write(&misses_file, listed).map_err(|error| Error::Setup(format!("{}: {error}", misses_file.display())))?;
        for (key, reason) in &misses {
            let key = format!("own:design:{corner}/{key}");
            match rows.iter().find(|row| row.key == key) {
                Some(row) => println!("tilk: design: a listed miss {key} ({}): {reason}", row.reason),
                None => {
                    eprintln!("tilk: design: {key} misses, and no row lists it: {reason}");
                    clean = false;
                }
            }
            missed_keys.push(key);
        }
        println!("tilk: design {corner}: {} nets in {runs} ngspice runs, {:.0} s", results.len(), started.elapsed().as_secs_f64());
    }
    for row in rows.iter().filter(|row| row.key.starts_with("own:design:")) {
        let judged = corners.iter().any(|corner| row.key.starts_with(&format!("own:design:{corner}/")));
        if judged && !missed_keys.contains(&row.key) {
            eprintln!("tilk: design: nothing misses under {}, so its row must go", row.key);
            clean = false;
        }
    }
    Ok(clean)
}

// --library, --cell, --corner and --pin, each once
fn pin_energy_options(arguments: &[String]) -> Result<[String; 4], String> {
    const NAMES: [&str; 4] = ["--library", "--cell", "--corner", "--pin"];
    let mut found: [Option<String>; 4] = Default::default();
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        let Some(at) = NAMES.iter().position(|name| name == word) else { return Err(format!("unknown argument {word}\n{USAGE}")) };
        if found[at].is_some() {
            return Err(format!("{word} is given twice\n{USAGE}"));
        }
        found[at] = Some(words.next().filter(|value| !value.is_empty()).cloned().ok_or(format!("{word} needs a value\n{USAGE}"))?);
    }
    match found {
        [Some(library), Some(cell), Some(corner), Some(pin)] => Ok([library, cell, corner, pin]),
        _ => Err(format!("tilk pin-energy takes --library, --cell, --corner and --pin\n{USAGE}")),
    }
}

// status 1 where a figure lies past the bound, 2 where the check could not run
fn pin_energy(arguments: &[String]) -> ExitCode {
    let [library, cell, corner, pin] = match pin_energy_options(arguments) {
        Ok(found) => found,
        Err(text) => {
            eprintln!("tilk: {text}");
            return ExitCode::from(2);
        }
    };
    match tilk::pin_energy::check(std::path::Path::new("."), std::path::Path::new(&library), &cell, &corner, &pin) {
        Ok((within, text)) => {
            print!("{text}");
            if within {
                println!("tilk: pin-energy {cell} {pin}: the library lies within {} percent of the second simulation", 100.0 * tilk::pin_energy::BOUND);
                ExitCode::SUCCESS
            } else {
                eprintln!("tilk: pin-energy {cell} {pin}: {library} lies more than {} percent from the second simulation", 100.0 * tilk::pin_energy::BOUND);
                ExitCode::from(1)
            }
        }
        Err(error) => {
            eprintln!("tilk: pin-energy {cell} {pin}: {error}");
            ExitCode::from(2)
        }
    }
}

// status 1 where a model differs from its library or from Icarus, 2 where the check could not run
fn specify(options: &Options) -> ExitCode {
    let mut passed = true;
    for (corner, cells) in &options.at {
        let checked = (|| -> Result<bool, Error> {
            let chosen = tilk::plan::choose(&options.root, cells)?;
            let names: Vec<&str> = cells.iter().map(String::as_str).collect();
            let kit = tilk::header::read_kit(&tilk::header::liberty_path(corner)?, &names)?;
            let mut all = true;
            let mut checked = 0;
            for cell in &chosen {
                let library = tilk::views::library_path(&options.build, corner, &cell.name);
                let model = tilk::views::verilog_path(&options.build, corner, &cell.name);
                if !library.is_file() {
                    eprintln!("tilk: specify: no library of {} at {corner}, so it is left out", cell.name);
                    continue;
                }
                checked += 1;
                let folder = options.build.join("specify").join(corner).join(&cell.name);
                let kit_cell = kit.cells.get(&cell.name).ok_or_else(|| Error::Setup(format!("{}: no cell {}", kit.path.display(), cell.name)))?;
                let report = tilk::specify::check(cell, kit_cell, &library, &model, &folder)?;
                print!("{}", report.text(&format!("{corner} {}", cell.name)));
                all &= report.passed();
            }
            if checked == 0 {
                return tilk::error::setup(format!("no library of the given cells at {corner} under {}", options.build.display()));
            }
            Ok(all)
        })();
        match checked {
            Ok(all) => passed &= all,
            Err(error) => {
                eprintln!("tilk: specify at {corner}: {error}");
                return ExitCode::from(2);
            }
        }
    }
    if passed {
        println!("tilk: specify: every path equals its library entry and Icarus's delay, and every output is x with a supply off");
        ExitCode::SUCCESS
    } else {
        eprintln!("tilk: specify: a model differs from its library or from Icarus");
        ExitCode::from(1)
    }
}

// every written library of the selection has its plots, each curve in place
fn plots(options: &Options) -> ExitCode {
    let mut checked = 0;
    for (corner, cells) in &options.at {
        let mut written = 0;
        for cell in cells {
            let library = tilk::views::library_path(&options.build, corner, cell);
            if !library.is_file() {
                eprintln!("tilk: plots: no library of {cell} at {corner}, so it is left out");
                continue;
            }
            written += 1;
            match tilk::plot::check(&library, &tilk::views::plot_folder(&options.build, corner)) {
                Ok(count) => checked += count,
                Err(error) => {
                    eprintln!("tilk: plots: {error}");
                    return ExitCode::from(1);
                }
            }
        }
        if written == 0 {
            eprintln!("tilk: plots: no library of the given cells at {corner} under {}", options.build.display());
            return ExitCode::from(2);
        }
    }
    println!("tilk: plots: {checked} plots, every curve on its own table within {} pixels", tilk::plot::TOLERANCE);
    ExitCode::SUCCESS
}

// status 0 where a check passed, 1 where it failed and 2 where it could not run
fn verdict(command: &str, result: Result<bool, Error>) -> ExitCode {
    match result {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::from(1),
        Err(error) => {
            eprintln!("tilk: {command}: {error}");
            ExitCode::from(2)
        }
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if arguments.first().map(String::as_str) == Some("pin-energy") {
        return pin_energy(&arguments[1..]);
    }
    if arguments.first().map(String::as_str) == Some("miller") {
        return verdict("miller", miller(&arguments[1..]));
    }
    if arguments.first().map(String::as_str) == Some("victims") {
        return verdict("victims", victims(&arguments[1..]));
    }
    if arguments.first().map(String::as_str) == Some("design") {
        return verdict("design", design(&arguments[1..]));
    }
    if arguments.first().map(String::as_str) == Some("histograms") {
        return match histograms(&arguments[1..]) {
            Ok(shown) => {
                print!("{shown}");
                ExitCode::SUCCESS
            }
            Err(error) => {
                eprintln!("tilk: {error}");
                ExitCode::from(2)
            }
        };
    }
    if arguments.first().map(String::as_str) == Some("compare") {
        let [before, after] = &arguments[1..] else {
            eprintln!("tilk: tilk compare takes two build folders\n{USAGE}");
            return ExitCode::from(2);
        };
        return match tilk::compare::compare(std::path::Path::new(before), std::path::Path::new(after)) {
            Ok(comparison) => {
                print!("{}", comparison.report());
                if comparison.passed() {
                    ExitCode::SUCCESS
                } else {
                    ExitCode::from(1)
                }
            }
            Err(error) => {
                eprintln!("tilk: {error}");
                ExitCode::from(2)
            }
        };
    }
    if arguments.first().map(String::as_str) == Some("merge") {
        let [folder, out] = &arguments[1..] else {
            eprintln!("tilk: tilk merge takes a folder of libraries and the merged library's path\n{USAGE}");
            return ExitCode::from(2);
        };
        let stated = match tilk::cells::read(std::path::Path::new("cells/lpflow.toml")) {
            Ok(cells) => cells,
            Err(error) => {
                eprintln!("tilk: {error}");
                return ExitCode::from(2);
            }
        };
        return match tilk::merge::write(std::path::Path::new(folder), std::path::Path::new(out), &stated) {
            Ok(merged) => {
                println!("tilk: wrote {out} ({} cells in {} classes)", merged.cells.len(), merged.classes);
                ExitCode::SUCCESS
            }
            Err(error) => {
                eprintln!("tilk: {error}");
                ExitCode::from(2)
            }
        };
    }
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
    let command = arguments.first().map(String::as_str);
    if !matches!(command, Some("characterize" | "decks" | "views" | "specify" | "plots")) {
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
    if command == Some("specify") {
        return specify(&options);
    }
    if command == Some("plots") {
        return plots(&options);
    }
    if command == Some("views") {
        return match characterize::write_views(&options) {
            Ok(written) => {
                for path in &written {
                    println!("tilk: wrote {}", path.display());
                }
                ExitCode::SUCCESS
            }
            Err(Error::Setup(text)) | Err(Error::Run(text)) => {
                eprintln!("tilk: {text}");
                ExitCode::from(2)
            }
        };
    }
    if command == Some("decks") {
        return match characterize::write_decks(&options) {
            Ok(written) => {
                println!("tilk: wrote {} decks under {}", written.len(), options.build.join("decks").display());
                ExitCode::SUCCESS
            }
            Err(Error::Setup(text)) | Err(Error::Run(text)) => {
                eprintln!("tilk: {text}");
                ExitCode::from(2)
            }
        };
    }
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
    match cpu_seconds() {
        Ok((own, children)) => eprintln!("tilk: CPU time {own:.1} s in tilk, {children:.1} s in ngspice ({:.2} percent)", 100.0 * own / children.max(f64::MIN_POSITIVE)),
        Err(text) => eprintln!("tilk: CPU time not read: {text}"),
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

#[cfg(test)]
mod tests {
    use super::*;

    fn words(text: &str) -> Vec<String> {
        text.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn cells_and_corners_give_every_pair() {
        let found = options(&words("--cells inv,buf --corners tt,ss")).unwrap().at;
        assert_eq!(found, vec![("tt".to_string(), vec!["inv".to_string(), "buf".to_string()]), ("ss".to_string(), vec!["inv".to_string(), "buf".to_string()])]);
        let default = options(&[]).unwrap().at;
        assert_eq!((default.len(), default[0].1.len()), (3, 6));
    }

    #[test]
    fn each_corner_its_own_cells() {
        let found = options(&words("--at tt=inv,buf --at ss=inv --workers 2")).unwrap();
        assert_eq!(found.at, vec![("tt".to_string(), vec!["inv".to_string(), "buf".to_string()]), ("ss".to_string(), vec!["inv".to_string()])]);
        assert_eq!(found.workers, 2);
    }

    #[test]
    fn pin_energy_takes_four_options_once() {
        let found = pin_energy_options(&words("--pin A --library x.lib --corner tt_025C_1v80 --cell inv")).unwrap();
        assert_eq!(found, ["x.lib", "inv", "tt_025C_1v80", "A"].map(String::from));
        for text in ["--library x.lib --cell inv --corner tt", "--library x.lib --library y.lib --cell inv --corner tt --pin A", "--library x.lib --cell inv --corner tt --pin", "--library x.lib --cell inv --corner tt --pin A --load 1"] {
            assert!(pin_energy_options(&words(text)).is_err(), "{text}");
        }
    }

    #[test]
    fn garbled_options_fail() {
        for text in [
            "--at tt",
            "--at =inv",
            "--at tt=",
            "--at tt=inv --cells buf",
            "--corners ss --at tt=inv",
            "--at tt=inv --at tt=buf",
            "--at tt=inv,inv",
            "--cells inv,buf,inv",
            "--cells inv --cells buf",
            "--corners tt,ss,tt",
            "--corners ,",
            "--cells ,",
            "--workers 0",
            "--workers x",
            "--at",
            "--sample tt",
        ] {
            assert!(options(&words(text)).is_err(), "{text}");
        }
    }
}
