use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::thread;

use anyhow::{anyhow, bail, Context, Result};

use crate::limits::Corner;

const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

// Lowercase; ngspice -b exits 0 after most deck errors, so its log is searched for these.
const ALARMS: [&str; 6] = [
    "error",
    "fatal",
    "aborted",
    "no such vector",
    "could not find",
    "not found",
];

// KIT
/// The continuous model files of the kit, under `$PDK_ROOT/$PDK/libs.tech/combined/continuous`.
#[derive(Clone, Debug)]
pub struct Kit {
    pub continuous: PathBuf,
}

impl Kit {
    /// The kit named by PDK_ROOT (default /opt/pdk) and PDK (default sky130A).
    pub fn locate() -> Result<Kit> {
        let root = std::env::var_os("PDK_ROOT").map_or_else(|| PathBuf::from("/opt/pdk"), PathBuf::from);
        let pdk = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
        Kit::at(&root, &pdk)
    }

    pub fn at(root: &Path, pdk: &str) -> Result<Kit> {
        let continuous = root.join(pdk).join("libs.tech/combined/continuous");
        if !continuous.is_dir() {
            bail!("no kit models at {}", continuous.display());
        }
        Ok(Kit { continuous })
    }

    /// Corner header for a deck, composed as the sign-off composes its benches but from the
    /// continuous models alone. A `seed` turns the mismatch models on with that seed.
    pub fn header(&self, corner: &Corner, seed: Option<u32>) -> String {
        let model = |file: String| format!(".include {}\n", self.continuous.join(file).display());
        let mut text = format!("* corner {}: {corner}\n", corner.name);
        text += &format!(".param MC_MM_SWITCH={}\n", u8::from(seed.is_some()));
        text += ".param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n";
        text += &model(format!("parameters_fet_{}.spice", corner.process.name()));
        text += &model(format!("parameters_res_{}.spice", corner.res.name()));
        text += &model(format!("parameters_cap_{}.spice", corner.cap.name()));
        for file in ["global", "fet", "resistors", "capacitors", "diodes"] {
            text += &model(format!("models_{file}.spice"));
        }
        if let Some(seed) = seed {
            text += &format!(".option seed={seed}\n");
        }
        text += &format!(".temp {}\n.param vdd={}\n", corner.temp, corner.vdd);
        text
    }
}

// RESULTS
/// Every `name = value` line of a run log, in order; a name repeats once a sweep point.
#[derive(Clone, Debug)]
pub struct Measures {
    folder: PathBuf,
    entries: Vec<(String, String)>,
}

impl Measures {
    pub fn parse(folder: &Path, log: &str) -> Measures {
        let entries = log
            .lines()
            .filter_map(|line| {
                let mut tokens = line.split_whitespace();
                match (tokens.next(), tokens.next(), tokens.next(), tokens.next()) {
                    (Some(name), Some("="), Some(value), None) if is_name(name) => {
                        Some((name.to_string(), value.to_string()))
                    }
                    _ => None,
                }
            })
            .collect();
        Measures {
            folder: folder.to_path_buf(),
            entries,
        }
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// The `count` values printed as `name`, in order.
    pub fn values(&self, name: &str, count: usize) -> Result<Vec<f64>> {
        let place = || format!("{}: {name}", self.folder.display());
        let texts: Vec<&str> = self
            .entries
            .iter()
            .filter(|(n, _)| n == name)
            .map(|(_, v)| v.as_str())
            .collect();
        if texts.is_empty() {
            bail!("{}: no line '{name} = value' in ngspice.log", self.folder.display());
        }
        if texts.len() != count {
            bail!("{}: {} values, expected {count}", place(), texts.len());
        }
        texts
            .into_iter()
            .map(|text| match text.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => Err(anyhow!("{}: '{text}' is not a finite number", place())),
            })
            .collect()
    }

    pub fn value(&self, name: &str) -> Result<f64> {
        Ok(self.values(name, 1)?[0])
    }
}

fn is_name(text: &str) -> bool {
    text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.')
}

/// The first log line that reads like an ngspice complaint, with its line number.
pub fn alarm(log: &str) -> Option<(usize, &str)> {
    log.lines()
        .enumerate()
        .map(|(i, line)| (i + 1, line))
        .find(|(_, line)| {
            let lower = line.to_lowercase();
            ALARMS.iter().any(|word| lower.contains(word))
        })
}

// ONE RUN
#[derive(Clone, Debug)]
pub struct Job {
    pub label: String,
    pub folder: PathBuf,
    pub deck: String,
}

/// Runs `ngspice -b deck.sp` in a fresh job folder, its output going to ngspice.log there.
pub fn run(job: &Job) -> Result<Measures> {
    run_in(&job.folder, &job.deck).with_context(|| format!("run {}", job.folder.display()))
}

fn run_in(folder: &Path, deck: &str) -> Result<Measures> {
    if folder.exists() {
        fs::remove_dir_all(folder).context("cannot empty the folder")?;
    }
    fs::create_dir_all(folder).context("cannot create the folder")?;
    fs::write(folder.join("deck.sp"), deck).context("cannot write deck.sp")?;
    fs::write(folder.join(".spiceinit"), SPICEINIT).context("cannot write .spiceinit")?;

    let log_path = folder.join("ngspice.log");
    let log = fs::File::create(&log_path).context("cannot write ngspice.log")?;
    let status = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .context("cannot start ngspice")?;

    let text = fs::read_to_string(&log_path).context("cannot read ngspice.log")?;
    if !status.success() {
        bail!("ngspice exited with {status}, see ngspice.log");
    }
    if let Some((number, line)) = alarm(&text) {
        bail!("ngspice.log line {number} reads '{}'", line.trim());
    }
    Ok(Measures::parse(folder, &text))
}

// POOL
/// Worker threads for `jobs` runs: no more than the jobs, the cores this process may use and `limit`.
pub fn workers(jobs: usize, limit: Option<usize>) -> usize {
    let cores = thread::available_parallelism().map_or(1, |n| n.get());
    jobs.min(cores).min(limit.unwrap_or(usize::MAX)).max(1)
}

/// Runs every job on a pool, printing `tag: [done/total] label` on stderr as each run ends. After
/// the first failure no job is started, and every failed run is reported with its folder.
pub fn run_all(tag: &str, jobs: &[Job], limit: Option<usize>) -> Result<Vec<Measures>> {
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let stop = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<Measures>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());

    thread::scope(|scope| {
        for _ in 0..workers(jobs.len(), limit) {
            scope.spawn(|| {
                while !stop.load(Ordering::SeqCst) {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(job) = jobs.get(index) else { break };
                    let result = run(job);
                    if result.is_err() {
                        stop.store(true, Ordering::SeqCst);
                    }
                    let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                    let verdict = if result.is_err() { " failed" } else { "" };
                    eprintln!("{tag}: [{count}/{}] {}{verdict}", jobs.len(), job.label);
                    results.lock().unwrap()[index] = Some(result);
                }
            });
        }
    });

    let results = results.into_inner().unwrap();
    let mut measures = Vec::new();
    let mut failures = Vec::new();
    let mut skipped = 0;
    for (job, result) in jobs.iter().zip(results) {
        match result {
            Some(Ok(values)) => measures.push(values),
            Some(Err(error)) => failures.push(format!("{}: {error:#}", job.label)),
            None => skipped += 1,
        }
    }
    if !failures.is_empty() {
        bail!(
            "{} of {} runs failed and {skipped} were not started:\n  {}",
            failures.len(),
            jobs.len(),
            failures.join("\n  ")
        );
    }
    Ok(measures)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "\nNote: Compatibility modes selected: hs a\n\nNo. of Data Rows : 3\n\
                       half.gm = 1.5e-4\nhalf.gm = 1.6E-04\nhalf.gm = 1.7e-4\nbad.dots = 1.2.3\n\
                       bad.nan = nan\nbad.inf = inf\ncheck.id = 1.20645E-05\n";

    fn measures() -> Measures {
        Measures::parse(Path::new("build/runs/tables/tt/example"), LOG)
    }

    #[test]
    fn values_come_in_order() {
        assert_eq!(measures().values("half.gm", 3).unwrap(), [1.5e-4, 1.6e-4, 1.7e-4]);
        assert_eq!(measures().value("check.id").unwrap(), 1.20645e-5);
    }

    #[test]
    fn a_missing_name_fails_naming_it_and_the_folder() {
        let error = format!("{:#}", measures().values("low.gm", 3).unwrap_err());
        assert!(
            error.contains("low.gm") && error.contains("build/runs/tables/tt/example"),
            "{error}"
        );
    }

    #[test]
    fn a_wrong_count_fails() {
        let error = format!("{:#}", measures().values("half.gm", 4).unwrap_err());
        assert!(
            error.contains("half.gm") && error.contains("3 values, expected 4"),
            "{error}"
        );
        assert!(measures().values("half.gm", 2).is_err());
    }

    #[test]
    fn garbled_or_infinite_values_fail() {
        for name in ["bad.dots", "bad.nan", "bad.inf"] {
            let error = format!("{:#}", measures().value(name).unwrap_err());
            assert!(error.contains(name) && error.contains("example"), "{error}");
        }
    }

    #[test]
    fn only_name_equals_value_lines_count() {
        let log = "No. of Data Rows : 121\nv(out) = 3\nhalf.gm = 1 2\n a.b = 4 \n";
        let measures = Measures::parse(Path::new("run"), log);
        assert!(measures.value("v(out)").is_err());
        assert!(measures.value("half.gm").is_err());
        assert_eq!(measures.value("a.b").unwrap(), 4.0);
    }

    #[test]
    fn alarms_are_found_in_any_case() {
        assert_eq!(
            alarm("fine\nError: unknown subckt\n"),
            Some((2, "Error: unknown subckt"))
        );
        assert!(alarm("x\nvector vgs: no such vector\n").is_some());
        assert!(alarm("Could not find include file\n").is_some());
        assert!(alarm("ABORTED\n").is_some());
        assert!(alarm("Note: Simulation executed from .control section\nNo. of Data Rows : 121\n").is_none());
    }
}
