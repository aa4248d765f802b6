use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use uptic::config::Config;
use uptic::kit::Kit;
use uptic::liberty::header::Header;
use uptic::library::{self, Characterized};
use uptic::model::Edge;
use uptic::pool::Engine;
use uptic::receivers::read_receivers;

const CORNER: &str = "tt_025C_1v80";

/// Answers a worker gives before its replies are cut off, well inside inv_1's own job.
const ANSWERS: usize = 400;

// SETTING UP

fn kit() -> Kit {
    let root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; these tests simulate its cells");
    Kit::locate(Path::new(&root), "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80", "libs.tech/combined/sky130.lib.spice")
        .unwrap()
}

/// inv_1 alone at the reference corner: one speed job and one cell job.
fn config() -> Config {
    Config::parse(
        r#"
cells = ["sky130_fd_sc_hd__inv_1"]

[kit]
pdk = "sky130A"
library = "sky130_fd_sc_hd"
header = "tt_025C_1v80"
models = "libs.tech/combined/sky130.lib.spice"

[characterize]
default_corner = "tt_025C_1v80"
reference_corner = "tt_025C_1v80"
speed_cell = "sky130_fd_sc_hd__inv_1"
workers = 2

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
"#,
    )
    .unwrap()
}

/// A folder inside the target folder, emptied first; the reference run's stays until the next test run.
fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("rerun-{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn program() -> &'static Path {
    Path::new(env!("CARGO_BIN_EXE_uptic"))
}

/// Characterises into `build` with results cached in `cache`, by `program`'s workers.
fn characterize(
    program: &Path,
    build: &Path,
    cache: &Path,
    header: &Header,
    workers: usize,
) -> uptic::error::Result<Characterized> {
    let kit = kit();
    let engine = Engine::new(program, build, cache).unwrap();
    library::characterize(&config(), &[CORNER.to_string()], &kit, header, &engine, workers, false)
}

fn library_bytes(build: &Path) -> Vec<u8> {
    std::fs::read(library::library_path(build, CORNER)).unwrap()
}

fn receivers_bytes(build: &Path) -> Vec<u8> {
    std::fs::read(library::receivers_path(build, CORNER)).unwrap()
}

fn entries(cache: &Path) -> usize {
    let mut count = 0;
    for folder in std::fs::read_dir(cache).unwrap() {
        for entry in std::fs::read_dir(folder.unwrap().path()).unwrap() {
            if entry.unwrap().file_name().to_string_lossy().ends_with(".json") {
                count += 1;
            }
        }
    }
    count
}

/// The run every test compares with: two workers from an empty cache.
struct Reference {
    build: PathBuf,
    cache: PathBuf,
    library: Vec<u8>,
    receivers: Vec<u8>,
    simulated: usize,
    cached: usize,
    speed_simulated: usize,
}

fn reference() -> &'static Reference {
    static REFERENCE: OnceLock<Reference> = OnceLock::new();
    REFERENCE.get_or_init(|| {
        let build = folder("reference");
        let cache = build.join("cache");
        let run = characterize(program(), &build, &cache, &kit().header().unwrap(), 2).unwrap();
        assert_eq!(run.counts.failed, 0);
        assert_eq!(entries(&cache), run.counts.simulated, "a point was simulated twice");
        Reference {
            library: library_bytes(&build),
            receivers: receivers_bytes(&build),
            simulated: run.counts.simulated,
            cached: run.counts.cached,
            speed_simulated: run.corners[0].plan.speed_counts[0].1.simulated,
            cache,
            build,
        }
    })
}

// RERUNS

#[test]
fn a_second_run_on_a_shared_cache_simulates_nothing_and_writes_the_same_bytes() {
    let reference = reference();
    for workers in [1, 2] {
        let build = folder(&format!("again-{workers}"));
        let run = characterize(program(), &build, &reference.cache, &kit().header().unwrap(), workers).unwrap();
        assert_eq!(run.counts.simulated, 0, "with {workers} workers");
        assert_eq!(run.counts.cached, reference.simulated + reference.cached);
        assert!(library_bytes(&build) == reference.library, "with {workers} workers the library differs");
        assert!(receivers_bytes(&build) == reference.receivers, "with {workers} workers the receivers differ");
        std::fs::remove_dir_all(&build).unwrap();
    }
}

#[test]
fn a_run_whose_worker_ends_after_a_count_of_answers_reruns_only_the_rest() {
    let reference = reference();
    let build = folder("ended");
    let cache = build.join("cache");

    // The worker's replies pass unbuffered through sed, which ends them after the circuit's
    // reply and ANSWERS points; the worker then fails on its next reply, as a killed one would,
    // and says so in its log rather than in the test's output.
    let wrapper = build.join("worker-ended.sh");
    let log = build.join("worker-ended.log");
    let script =
        format!("#!/bin/sh\n\"{}\" \"$@\" 2>>\"{}\" | sed -u {}q\n", program().display(), log.display(), ANSWERS + 1);
    std::fs::write(&wrapper, script).unwrap();
    std::process::Command::new("chmod").arg("+x").arg(&wrapper).status().unwrap();
    let header = kit().header().unwrap();
    let error = match characterize(&wrapper, &build, &cache, &header, 1) {
        Ok(_) => panic!("the run went on past its ended worker"),
        Err(error) => error,
    };
    assert!(error.0.contains("without an answer"), "{error}");

    // The speed job finished; inv_1's own job stopped after ANSWERS points.
    let answered = entries(&cache);
    assert_eq!(answered, reference.speed_simulated + ANSWERS);

    let rerun = characterize(program(), &build, &cache, &header, 2).unwrap();
    assert_eq!(rerun.counts.simulated, reference.simulated - answered);
    assert!(library_bytes(&build) == reference.library, "the rerun's library differs");
    std::fs::remove_dir_all(&build).unwrap();
}

// THRESHOLDS AFTER THE CACHE

#[test]
fn a_header_read_with_another_input_threshold_measures_from_the_cache_alone() {
    let reference = reference();
    let build = folder("threshold");

    // The planted fault reads the rising input threshold from slew_lower_threshold_pct_rise.
    let header = patched_header(&build, "input_threshold_pct_rise", "20.000000000");

    let run = characterize(program(), &build, &reference.cache, &header, 2).unwrap();
    assert_eq!(run.counts.simulated, 0);
    let written = String::from_utf8(library_bytes(&build)).unwrap();
    let original = String::from_utf8(reference.library.clone()).unwrap();
    assert!(written.contains("input_threshold_pct_rise : 20.000000000;"));
    assert_ne!(table(&written, "cell_fall"), table(&original, "cell_fall"), "the falling delays of a rising input");
    assert_eq!(table(&written, "cell_rise"), table(&original, "cell_rise"));

    // The charge to the delay threshold of a rising input is read at 20% from the same runs.
    let receivers = read_receivers(&library::receivers_path(&build, CORNER)).unwrap();
    let original = read_receivers(&library::receivers_path(&reference.build, CORNER)).unwrap();
    let figure = |receivers: &uptic::receivers::Receivers, edge| {
        let first = receivers.curve("sky130_fd_sc_hd__inv_1", "A").unwrap().transitions[0];
        receivers.get("sky130_fd_sc_hd__inv_1", "A", edge, first).unwrap()
    };
    assert_ne!(figure(&receivers, Edge::Rise), figure(&original, Edge::Rise));
    assert_eq!(figure(&receivers, Edge::Fall), figure(&original, Edge::Fall));
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn a_header_with_another_output_threshold_is_refused() {
    let build = folder("output-threshold");
    let header = patched_header(&build, "output_threshold_pct_fall", "45.000000000");
    let error = match characterize(program(), &build, &build.join("cache"), &header, 1) {
        Ok(_) => panic!("a header with another output threshold was characterised"),
        Err(error) => error,
    };
    assert!(error.0.contains("output_threshold_pct_fall"), "{error}");
    assert!(!build.join("cache").exists(), "a point was simulated before the header was refused");
    std::fs::remove_dir_all(&build).unwrap();
}

/// The kit's header with one threshold written anew, read from a copy in `build`.
fn patched_header(build: &Path, name: &str, value: &str) -> Header {
    let text = std::fs::read_to_string(kit().header).unwrap();
    let line = format!("{name} : 50.000000000;");
    assert_eq!(text.matches(&line).count(), 1, "the kit's header no longer holds {line}");
    let patched = build.join("sky130_fd_sc_hd__tt_025C_1v80.lib");
    std::fs::write(&patched, text.replace(&line, &format!("{name} : {value};"))).unwrap();
    Header::read(&patched).unwrap()
}

/// The text of the first group of a kind in a written library.
fn table<'a>(library: &'a str, kind: &str) -> &'a str {
    let start = library.find(&format!("{kind} (")).unwrap_or_else(|| panic!("no {kind} group"));
    let end = start + library[start..].find('}').unwrap();
    &library[start..end]
}
