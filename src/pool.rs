use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

use crate::cache::Cache;
use crate::error::{Context, Result};
use crate::fail;
use crate::protocol::{Observation, Point, Reply, Request};

/// What every job shares: the program to start workers from, the cache, the simulator version
/// and the start of the run.
pub struct Engine {
    pub program: PathBuf,
    pub build: PathBuf,
    pub cache: Cache,
    pub ngspice_version: String,
    pub started: Instant,
}

impl Engine {
    /// Run folders and libraries go under `build`, results into the cache folder `cache`.
    pub fn new(program: &Path, build: &Path, cache: &Path) -> Result<Engine> {
        let ngspice_version = probe_version(program)?;
        Ok(Engine {
            program: program.to_path_buf(),
            build: build.to_path_buf(),
            cache: Cache::new(cache),
            ngspice_version,
            started: Instant::now(),
        })
    }

    pub fn run_folder(&self, slot: usize) -> PathBuf {
        self.build.join("run").join(format!("w{slot}"))
    }
}

/// Asks a short-lived worker for the version of the ngspice library it loads.
fn probe_version(program: &Path) -> Result<String> {
    let output = Command::new(program)
        .args(["worker", "--version-only"])
        .env("HOME", std::env::temp_dir())
        .output()
        .context(|| format!("starting {}", program.display()))?;
    if !output.status.success() {
        fail!("the worker could not report the ngspice version: {}", String::from_utf8_lossy(&output.stderr).trim());
    }
    let version = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if version.is_empty() {
        fail!("the worker printed no ngspice version");
    }
    Ok(version)
}

// BREAKDOWN

/// What a simulated run was for.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Purpose {
    Speed,
    Truth,
    Estimate,
    Capacitance,
    MaxCapacitance,
    Grid,
    Check,
    Probe,
    Inserted,
}

impl Purpose {
    pub const ALL: [Purpose; 9] = [
        Purpose::Speed,
        Purpose::Truth,
        Purpose::Estimate,
        Purpose::Capacitance,
        Purpose::MaxCapacitance,
        Purpose::Grid,
        Purpose::Check,
        Purpose::Probe,
        Purpose::Inserted,
    ];

    pub fn words(&self) -> &'static str {
        match self {
            Purpose::Speed => "speed reference",
            Purpose::Truth => "truth table",
            Purpose::Estimate => "estimates",
            Purpose::Capacitance => "pin capacitance",
            Purpose::MaxCapacitance => "max_capacitance search",
            Purpose::Grid => "grid points",
            Purpose::Check => "check points",
            Purpose::Probe => "axis probes of a miss",
            Purpose::Inserted => "inserted points",
        }
    }
}

/// Which pass of a point a run was: a run of its own (an operating point or a charge run), the
/// coarse pass that only places breakpoints, the first pass that measures, or one repeated after it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Pass {
    Single,
    Coarse,
    Measuring,
    Repeated,
}

impl Pass {
    pub const ALL: [Pass; 4] = [Pass::Single, Pass::Coarse, Pass::Measuring, Pass::Repeated];

    pub fn word(&self) -> &'static str {
        match self {
            Pass::Single => "single",
            Pass::Coarse => "coarse",
            Pass::Measuring => "measuring",
            Pass::Repeated => "repeated",
        }
    }
}

/// Runs and time points of the simulated runs of one purpose and pass.
#[derive(Debug, Default, Clone, Copy, PartialEq)]
pub struct Tally {
    pub runs: usize,
    pub time_points: usize,
}

impl std::ops::AddAssign for Tally {
    fn add_assign(&mut self, other: Tally) {
        self.runs += other.runs;
        self.time_points += other.time_points;
    }
}

/// Simulated runs by purpose and pass.
#[derive(Debug, Default, Clone, Copy, PartialEq)]
pub struct Breakdown {
    tallies: [[Tally; 4]; 9],
}

impl Breakdown {
    pub fn add(&mut self, purpose: Purpose, pass: Pass, time_points: usize) {
        self.tallies[purpose as usize][pass as usize] += Tally { runs: 1, time_points };
    }

    pub fn get(&self, purpose: Purpose, pass: Pass) -> Tally {
        self.tallies[purpose as usize][pass as usize]
    }

    pub fn purpose(&self, purpose: Purpose) -> Tally {
        let mut sum = Tally::default();
        for pass in Pass::ALL {
            sum += self.get(purpose, pass);
        }
        sum
    }

    pub fn pass(&self, pass: Pass) -> Tally {
        let mut sum = Tally::default();
        for purpose in Purpose::ALL {
            sum += self.get(purpose, pass);
        }
        sum
    }
}

impl Breakdown {
    /// The same runs, all counted under one purpose.
    pub fn as_purpose(&self, purpose: Purpose) -> Breakdown {
        let mut moved = Breakdown::default();
        for pass in Pass::ALL {
            moved.tallies[purpose as usize][pass as usize] = self.pass(pass);
        }
        moved
    }
}

impl std::ops::AddAssign for Breakdown {
    fn add_assign(&mut self, other: Breakdown) {
        for purpose in Purpose::ALL {
            for pass in Pass::ALL {
                self.tallies[purpose as usize][pass as usize] += other.get(purpose, pass);
            }
        }
    }
}

#[derive(Debug, Default, Clone, Copy)]
pub struct Counts {
    pub simulated: usize,
    pub cached: usize,
    pub failed: usize,
    pub time_points: usize,
    pub simulation_seconds: f64,
    pub load_seconds: f64,
    pub breakdown: Breakdown,
}

impl std::ops::AddAssign for Counts {
    fn add_assign(&mut self, other: Counts) {
        self.simulated += other.simulated;
        self.cached += other.cached;
        self.failed += other.failed;
        self.time_points += other.time_points;
        self.simulation_seconds += other.simulation_seconds;
        self.load_seconds += other.load_seconds;
        self.breakdown += other.breakdown;
    }
}

/// One worker process serving one circuit.
pub struct Worker {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    pub version: String,
}

impl Worker {
    pub fn start(program: &Path, run_folder: &Path, log_name: &str, deck: &[String]) -> Result<Worker> {
        std::fs::create_dir_all(run_folder)?;
        // ngSpice_nospiceinit crashes before ngSpice_Init in ngspice 45, so the worker's HOME is
        // its run folder, where no .spiceinit lies, instead.
        let mut child = Command::new(program)
            .env("HOME", run_folder)
            .args(["worker", "--run-folder"])
            .arg(run_folder)
            .args(["--log", log_name])
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::inherit())
            .spawn()
            .context(|| format!("starting a worker from {}", program.display()))?;
        let input = child.stdin.take().unwrap();
        let output = BufReader::new(child.stdout.take().unwrap());
        let mut worker = Worker { child, input, output, version: String::new() };
        match worker.ask(&Request::Load { deck: deck.to_vec() })? {
            Reply::Loaded { version } => worker.version = version,
            Reply::Failed(message) => fail!("the worker could not load the circuit: {message}"),
            Reply::Observed(_) | Reply::Printed(_) => fail!("the worker answered the circuit with something else"),
        }
        Ok(worker)
    }

    pub fn run(&mut self, point: &Point) -> Result<Observation> {
        match self.ask(&Request::Run(point.clone()))? {
            Reply::Observed(observation) => Ok(observation),
            Reply::Failed(message) => fail!("{message}"),
            Reply::Loaded { .. } | Reply::Printed(_) => fail!("the worker answered a point with something else"),
        }
    }

    /// Lines of ngspice's `rusage` for the named statistics of the circuit.
    pub fn statistics(&mut self, names: &[&str]) -> Result<Vec<String>> {
        let names = names.iter().map(|name| name.to_string()).collect();
        match self.ask(&Request::Statistics { names })? {
            Reply::Printed(lines) => Ok(lines),
            Reply::Failed(message) => fail!("{message}"),
            Reply::Loaded { .. } | Reply::Observed(_) => fail!("the worker answered statistics with something else"),
        }
    }

    fn ask(&mut self, request: &Request) -> Result<Reply> {
        writeln!(self.input, "{}", serde_json::to_string(request)?).context(|| "writing to the worker".to_string())?;
        self.input.flush()?;
        let mut line = String::new();
        let read = self.output.read_line(&mut line)?;
        if read == 0 {
            let status = self.child.wait()?;
            fail!("the worker ended ({status}) without an answer");
        }
        serde_json::from_str(&line).context(|| format!("the worker's answer is unreadable: {}", line.trim()))
    }
}

impl Drop for Worker {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

// PROGRESS

/// Seconds between two progress lines of one job.
pub const PROGRESS_SECONDS: u64 = 5;

/// Whether a progress line is due: the first time, then once an interval has passed.
#[derive(Debug, Clone, Copy)]
pub struct Throttle {
    every: Duration,
    last: Option<Instant>,
}

impl Throttle {
    pub fn new(every: Duration) -> Throttle {
        Throttle { every, last: None }
    }

    pub fn due(&mut self, now: Instant) -> bool {
        match self.last {
            Some(last) if now.saturating_duration_since(last) < self.every => false,
            _ => {
                self.last = Some(now);
                true
            }
        }
    }
}

/// One progress line: elapsed time of the run, the job, and its points so far.
pub fn progress_line(elapsed: Duration, job: &str, counts: &Counts, state: &str) -> String {
    let seconds = elapsed.as_secs();
    format!(
        "uptic [{}:{:02}] {job}: points done {}, from the cache {}, failed {}{state}",
        seconds / 60,
        seconds % 60,
        counts.simulated + counts.cached,
        counts.cached,
        counts.failed
    )
}

// SIMULATOR

/// Runs the points of one circuit: from the cache where it holds them, else in a worker started on first need.
pub struct Simulator<'a> {
    engine: &'a Engine,
    deck: Vec<String>,
    circuit_key: String,
    run_folder: PathBuf,
    log_name: String,
    worker: Option<Worker>,
    /// The job as progress lines name it.
    pub label: String,
    throttle: Throttle,
    pub counts: Counts,
    /// Purpose and pass under which the next simulated run is counted.
    pub purpose: Purpose,
    pub pass: Pass,
}

impl<'a> Simulator<'a> {
    pub fn new(engine: &'a Engine, slot: usize, log_name: &str, deck: Vec<String>) -> Result<Simulator<'a>> {
        let circuit_key = engine.cache.circuit_key(&deck, &engine.ngspice_version)?;
        Ok(Simulator {
            engine,
            deck,
            circuit_key,
            run_folder: engine.run_folder(slot),
            log_name: log_name.to_string(),
            worker: None,
            label: log_name.to_string(),
            throttle: Throttle::new(Duration::from_secs(PROGRESS_SECONDS)),
            counts: Counts::default(),
            purpose: Purpose::Grid,
            pass: Pass::Single,
        })
    }

    /// Prints a progress line on stderr where one is due, or at once with `now`.
    fn report(&mut self, state: &str, now: bool) {
        if self.throttle.due(Instant::now()) || now {
            eprintln!("{}", progress_line(self.engine.started.elapsed(), &self.label, &self.counts, state));
        }
    }

    /// Prints the job's last progress line.
    pub fn finish(&mut self) {
        self.report(", finished", true);
    }

    pub fn key(&self, point: &Point) -> Result<String> {
        Cache::point_key(&self.circuit_key, point)
    }

    pub fn run(&mut self, point: &Point) -> Result<Observation> {
        let key = self.key(point)?;
        if let Some(observation) = self.engine.cache.get(&key)? {
            self.counts.cached += 1;
            self.report("", false);
            return Ok(observation);
        }
        let observation = self.simulate(point)?;
        self.engine.cache.put(&key, &observation)?;
        self.report("", false);
        Ok(observation)
    }

    /// Simulates whether or not the cache holds the point, and stores nothing.
    pub fn run_uncached(&mut self, point: &Point) -> Result<Observation> {
        self.simulate(point)
    }

    fn simulate(&mut self, point: &Point) -> Result<Observation> {
        let result = self.simulate_in_worker(point);
        if result.is_err() {
            self.worker = None;
            self.counts.failed += 1;
            self.report("", true);
        }
        result.context(|| format!("point {:?}", point.commands.last().map(String::as_str).unwrap_or("")))
    }

    /// Lines of ngspice's `rusage` for the named statistics of the circuit, from the worker,
    /// which is started if none runs.
    pub fn statistics(&mut self, names: &[&str]) -> Result<Vec<String>> {
        let result = self.started().and_then(|worker| worker.statistics(names));
        if result.is_err() {
            self.worker = None;
        }
        result
    }

    fn started(&mut self) -> Result<&mut Worker> {
        if self.worker.is_none() {
            let started = Instant::now();
            let worker = Worker::start(&self.engine.program, &self.run_folder, &self.log_name, &self.deck)?;
            if worker.version != self.engine.ngspice_version {
                fail!(
                    "the worker loads {} but the cache keys were made with {}",
                    worker.version,
                    self.engine.ngspice_version
                );
            }
            self.counts.load_seconds += started.elapsed().as_secs_f64();
            self.worker = Some(worker);
        }
        Ok(self.worker.as_mut().unwrap())
    }

    fn simulate_in_worker(&mut self, point: &Point) -> Result<Observation> {
        self.started()?;
        let started = Instant::now();
        let observation = self.worker.as_mut().unwrap().run(point)?;
        self.counts.simulated += 1;
        self.counts.time_points += observation.time_points;
        self.counts.breakdown.add(self.purpose, self.pass, observation.time_points);
        self.counts.simulation_seconds += started.elapsed().as_secs_f64();
        Ok(observation)
    }
}

/// Runs `work` on every job with `workers` threads, heaviest first, and returns the results in job order.
pub fn map<J: Sync, T: Send>(
    workers: usize,
    jobs: &[J],
    weight: impl Fn(&J) -> usize,
    work: impl Fn(usize, &J) -> T + Sync,
) -> Vec<T> {
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    order.sort_by_key(|&index| std::cmp::Reverse(weight(&jobs[index])));
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<T>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for slot in 0..workers.max(1).min(jobs.len().max(1)) {
            let (order, next, results, work) = (&order, &next, &results, &work);
            scope.spawn(move || loop {
                let position = next.fetch_add(1, Ordering::SeqCst);
                let Some(&index) = order.get(position) else { break };
                let result = work(slot, &jobs[index]);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every job ran")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_progress_line_is_due_first_and_then_once_an_interval_has_passed() {
        let start = Instant::now();
        let mut throttle = Throttle::new(Duration::from_secs(5));
        assert!(throttle.due(start));
        assert!(!throttle.due(start + Duration::from_millis(4_999)));
        assert!(throttle.due(start + Duration::from_millis(5_000)));
        assert!(!throttle.due(start + Duration::from_millis(9_999)));
        assert!(throttle.due(start + Duration::from_millis(10_001)));
    }

    #[test]
    fn a_progress_line_counts_points_done_with_those_from_the_cache() {
        let counts = Counts { simulated: 700, cached: 112, failed: 1, ..Counts::default() };
        assert_eq!(
            progress_line(Duration::from_secs(65), "inv_1 at tt_025C_1v20", &counts, ", finished"),
            "uptic [1:05] inv_1 at tt_025C_1v20: points done 812, from the cache 112, failed 1, finished"
        );
    }

    #[test]
    fn map_keeps_job_order_and_runs_heaviest_first() {
        let jobs = vec![1usize, 5, 3];
        let started = std::sync::Mutex::new(Vec::new());
        let results = map(
            1,
            &jobs,
            |job| *job,
            |_, job| {
                started.lock().unwrap().push(*job);
                job * 10
            },
        );
        assert_eq!(results, vec![10, 50, 30]);
        assert_eq!(started.into_inner().unwrap(), vec![5, 3, 1]);
    }

    #[test]
    fn map_uses_one_slot_per_worker() {
        let jobs: Vec<usize> = (0..6).collect();
        let results = map(2, &jobs, |_| 1, |slot, _| slot);
        assert!(results.iter().all(|slot| *slot < 2));
    }
}
