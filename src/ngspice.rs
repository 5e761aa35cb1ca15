use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};
use std::time::Instant;

use crate::error::{run, setup, Error, Result};

/// A deck and the files that it includes, all written into the worker's run folder.
#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub files: Vec<(String, String)>,
}

#[derive(Debug, Clone)]
pub struct Finished {
    pub folder: PathBuf,
    pub log: String,
    pub seconds: f64,
}

pub fn workers_default() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

/// Run slots shared by pools that run at once, so that no more tasks run together than there are slots.
pub struct Slots {
    free: Mutex<usize>,
    changed: Condvar,
}

struct Slot<'a>(&'a Slots);

impl Slots {
    pub fn new(count: usize) -> Slots {
        Slots { free: Mutex::new(count.max(1)), changed: Condvar::new() }
    }

    fn take(&self) -> Slot<'_> {
        let mut free = self.free.lock().unwrap();
        while *free == 0 {
            free = self.changed.wait(free).unwrap();
        }
        *free -= 1;
        Slot(self)
    }
}

impl Drop for Slot<'_> {
    fn drop(&mut self) {
        *self.0.free.lock().unwrap() += 1;
        self.0.changed.notify_one();
    }
}

/// Runs task on every job, each worker in its own run folder and each task in a slot, and keeps the order of the jobs.
pub fn pool<T, R, F>(jobs: Vec<T>, workers: usize, slots: &Slots, root: &Path, label: &str, task: F) -> Result<Vec<R>>
where
    T: Send,
    R: Send,
    F: Fn(&Path, T) -> R + Sync,
{
    let total = jobs.len();
    let workers = workers.max(1).min(total.max(1));
    let queue: Mutex<Vec<(usize, T)>> = Mutex::new(jobs.into_iter().enumerate().rev().collect());
    let results: Mutex<Vec<Option<R>>> = Mutex::new((0..total).map(|_| None).collect());
    let done = AtomicUsize::new(0);
    let started = Instant::now();
    let mut folders = Vec::new();
    for worker in 0..workers {
        let folder = root.join(format!("worker{worker}"));
        fs::create_dir_all(&folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
        folders.push(folder);
    }

    std::thread::scope(|scope| {
        for folder in &folders {
            let (queue, results, done, task, slots) = (&queue, &results, &done, &task, slots);
            scope.spawn(move || loop {
                let Some((index, job)) = queue.lock().unwrap().pop() else { break };
                let slot = slots.take();
                empty(folder);
                let result = task(folder, job);
                drop(slot);
                results.lock().unwrap()[index] = Some(result);
                let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                if total > workers {
                    eprintln!("tilk: {label} {count}/{total} decks, {:.0} s", started.elapsed().as_secs_f64());
                }
            });
        }
    });
    Ok(results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect())
}

fn empty(folder: &Path) {
    if let Ok(entries) = fs::read_dir(folder) {
        for entry in entries.flatten() {
            let path = entry.path();
            let _ = if path.is_dir() { fs::remove_dir_all(&path) } else { fs::remove_file(&path) };
        }
    }
}

/// Runs one deck in batch mode on one thread.
pub fn run_deck(folder: &Path, deck: &Deck) -> Result<Finished> {
    let write = |name: &str, text: &str| -> Result<()> {
        let path = folder.join(name);
        fs::File::create(&path)
            .and_then(|mut file| file.write_all(text.as_bytes()))
            .map_err(|error| Error::Setup(format!("{}: {error}", path.display())))
    };
    write("deck.sp", &deck.text)?;
    for (name, text) in &deck.files {
        write(name, text)?;
    }
    let log_path = folder.join("deck.log");
    let log = fs::File::create(&log_path).map_err(|error| Error::Setup(format!("{}: {error}", log_path.display())))?;
    let started = Instant::now();
    let status = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone().map_err(|error| Error::Setup(error.to_string()))?)
        .stderr(log)
        .status();
    let status = match status {
        Ok(status) => status,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return setup("ngspice is not on PATH"),
        Err(error) => return setup(format!("ngspice could not start: {error}")),
    };
    let seconds = started.elapsed().as_secs_f64();
    let text = fs::read_to_string(&log_path).unwrap_or_default();
    if !status.success() {
        return run(format!("{}: ngspice exited with {status}: {}", deck.name, complaint(&text)));
    }
    Ok(Finished { folder: folder.to_path_buf(), log: text, seconds })
}

/// ngspice's own error lines, for misses.csv
pub fn complaint(log: &str) -> String {
    let lines: Vec<&str> = log
        .lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("error") || lower.contains("singular") || lower.contains("timestep too small") || lower.contains("aborted")
        })
        .collect();
    let mut unique: Vec<&str> = Vec::new();
    for line in lines {
        if !unique.contains(&line) {
            unique.push(line);
        }
    }
    if unique.is_empty() {
        "no error line in the log".into()
    } else {
        unique.into_iter().take(3).collect::<Vec<_>>().join("; ")
    }
}

/// The per-point lines that a sweep section echoes: "tilk point K moved M input I sense S settled S stop T tries N",
/// M the inputs that moved over the run, I the index of the last in the deck's order (-1 for none) and S its
/// direction, N the runs past the first.
#[derive(Debug, Clone, PartialEq)]
pub struct PointLine {
    pub index: usize,
    pub moved: u32,
    pub input: i64,
    pub sense: i64,
    pub settled: bool,
    pub stop: f64,
    pub tries: u32,
}

pub fn point_lines(log: &str, deck: &str) -> Result<Vec<PointLine>> {
    let mut found = Vec::new();
    for (number, line) in log.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("tilk point ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let parsed = match words.as_slice() {
            [index, "moved", moved, "input", input, "sense", sense, "settled", settled, "stop", stop, "tries", tries] => {
                let integer = |word: &str| word.parse::<i64>().ok();
                match (index.parse::<usize>(), moved.parse::<u32>(), integer(input), integer(sense), settled.parse::<u32>(), stop.parse::<f64>(), tries.parse::<u32>()) {
                    (Ok(index), Ok(moved), Some(input), Some(sense @ -1..=1), Ok(settled @ 0..=1), Ok(stop), Ok(tries)) if stop.is_finite() && input >= -1 => {
                        Some(PointLine { index, moved, input, sense, settled: settled == 1, stop, tries })
                    }
                    _ => None,
                }
            }
            _ => None,
        };
        match parsed {
            Some(point) => found.push(point),
            None => return run(format!("{deck}: log line {} is garbled: {}", number + 1, line.trim())),
        }
    }
    Ok(found)
}

/// The log as one section of a deck sees it: its own lines with their mark taken off, and ngspice's own lines, which
/// name no section
pub fn section_log(log: &str, mark: &str) -> String {
    let own = format!("tilk {mark} ");
    let mut kept = String::new();
    for line in log.lines() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix(&own) {
            kept.push_str("tilk ");
            kept.push_str(rest);
        } else if trimmed.starts_with("tilk ") {
            continue;
        } else {
            kept.push_str(line);
        }
        kept.push('\n');
    }
    kept
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_point_lines() {
        let log = "Circuit: x\ntilk point 0 moved 1 input 0 sense 1 settled 1 stop 8.66667E-11 tries 0\nnoise\ntilk point 1 moved 0 input -1 sense 0 settled 0 stop 1.2E-09 tries 11\n";
        let found = point_lines(log, "d").unwrap();
        assert_eq!(found, vec![
            PointLine { index: 0, moved: 1, input: 0, sense: 1, settled: true, stop: 8.66667e-11, tries: 0 },
            PointLine { index: 1, moved: 0, input: -1, sense: 0, settled: false, stop: 1.2e-9, tries: 11 },
        ]);
    }

    #[test]
    fn garbled_point_lines_fail() {
        for line in [
            "tilk point x moved 1 input 0 sense 1 settled 1 stop 1e-9 tries 0",
            "tilk point 0 moved 1 input 0 sense 1 settled 2 stop 1e-9 tries 0",
            "tilk point 0 moved 1 input 0 sense 1 settled 1",
            "tilk point 0 moved 1 input 0 sense 1 settled 1 stop nan tries 0",
            "tilk point 0 moved 1 input 0 sense 1 settled 1 stop 1e-9",
            "tilk point 0 moved 1 input 0 sense 1 settled 1 stop 1e-9 tries -1",
            "tilk point 0 moved 1 input 0 sense 2 settled 1 stop 1e-9 tries 0",
            "tilk point 0 moved 1 input -2 sense 1 settled 1 stop 1e-9 tries 0",
            "tilk point 0 moved -1 input 0 sense 1 settled 1 stop 1e-9 tries 0",
            "tilk point 0 moved 1 input a sense 1 settled 1 stop 1e-9 tries 0",
            "tilk point 0 settled 1 stop 1e-9 tries 0",
        ] {
            assert!(point_lines(line, "d").is_err(), "{line}");
        }
    }

    #[test]
    fn a_section_sees_its_own_lines_and_ngspice_lines() {
        let log = "Circuit: x\ntilk s0 point 0 a\ntilk s1 point 0 b\nError: no such vector\ntilk s10 point 0 c\n";
        assert_eq!(section_log(log, "s1"), "Circuit: x\ntilk point 0 b\nError: no such vector\n");
        assert_eq!(section_log(log, "s10"), "Circuit: x\nError: no such vector\ntilk point 0 c\n");
    }

    #[test]
    fn complaint_keeps_ngspice_words() {
        let log = "ok\nError: no such vector time\nError: no such vector time\ndoAnalyses: TRAN:  Timestep too small\n";
        assert_eq!(complaint(log), "Error: no such vector time; doAnalyses: TRAN:  Timestep too small");
    }

    #[test]
    fn pool_keeps_order() {
        let root = std::env::temp_dir().join(format!("tilk-pool-{}", std::process::id()));
        let found = pool((0..20).collect(), 3, &Slots::new(3), &root, "test", |folder, job: usize| {
            assert!(folder.starts_with(&root));
            job * 2
        })
        .unwrap();
        assert_eq!(found, (0..20).map(|job| job * 2).collect::<Vec<_>>());
        let _ = fs::remove_dir_all(root);
    }

    #[test]
    fn pools_at_once_share_their_slots() {
        let root = std::env::temp_dir().join(format!("tilk-slots-{}", std::process::id()));
        let slots = Slots::new(2);
        let (running, most) = (AtomicUsize::new(0), AtomicUsize::new(0));
        let task = |_: &Path, job: usize| {
            let now = running.fetch_add(1, Ordering::SeqCst) + 1;
            most.fetch_max(now, Ordering::SeqCst);
            std::thread::sleep(std::time::Duration::from_millis(5));
            running.fetch_sub(1, Ordering::SeqCst);
            job
        };
        std::thread::scope(|scope| {
            for pool_index in 0..3 {
                let (slots, root, task) = (&slots, root.join(format!("p{pool_index}")), &task);
                scope.spawn(move || pool((0..8).collect(), 2, slots, &root, "test", task).unwrap());
            }
        });
        assert_eq!(most.load(Ordering::SeqCst), 2);
        let _ = fs::remove_dir_all(root);
    }
}
