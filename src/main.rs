use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use uptic::benches::capacitance;
use uptic::config::Config;
use uptic::error::{Context, Result};
use uptic::kit::Kit;
use uptic::library::{self, CellOutcome};
use uptic::pool::Engine;

#[derive(Parser)]
#[command(name = "uptic", version, about = "Characterises sky130_fd_sc_hd cells with ngspice and writes Liberty")]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the configured cells and write one Liberty file per corner.
    Characterize {
        #[arg(long, default_value = "uptic.toml")]
        config: PathBuf,
        /// Corner to characterise; repeat for more. Default: the configuration's default corner.
        #[arg(long)]
        corner: Vec<String>,
        /// Every corner of the configuration that has a library.
        #[arg(long)]
        all: bool,
        #[arg(long)]
        workers: Option<usize>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Cache folder, which several build folders may share. Default: BUILD/cache.
        #[arg(long)]
        cache: Option<PathBuf>,
        /// Run every side state at every check run and write the groups where leaving states
        /// out keeps the worst to BUILD/pruning.toml.
        #[arg(long)]
        pruning_study: bool,
    },
    /// Time the simulation engine on points of one arc of a cell: in one worker session, each in
    /// a fresh ngspice process, and by ngspice's own analysis time.
    Benchmark {
        #[arg(long, default_value = "uptic.toml")]
        config: PathBuf,
        #[arg(long)]
        corner: String,
        /// Any cell of the kit, by its full name.
        #[arg(long)]
        cell: String,
        #[arg(long, default_value_t = 36)]
        points: usize,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Run the inv_1 chain of the driver waveform's rule and write the waveform that every
    /// table input and reference input is driven with.
    Waveform {
        #[arg(long, default_value = "uptic.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "decks/driver_waveform.toml")]
        out: PathBuf,
    },
    /// Print a pending list and fail if an accuracy gate stands on it.
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
        /// Signoff's report of the last run, whose spec rows stand in for 'tool:' rows.
        #[arg(long, default_value = "build/signoff/uptic/report.json")]
        report: PathBuf,
    },
    /// Write error histograms per arc class from signoff's report.
    Report {
        #[arg(long, default_value = "build/signoff/uptic")]
        signoff: PathBuf,
        /// Folder of our libraries, one subfolder per corner.
        #[arg(long, default_value = "build/lib")]
        lib: PathBuf,
        #[arg(long, default_value = "reports")]
        out: PathBuf,
    },
    /// Net cases: our pi model, Ceff and load-pin delays against direct ngspice runs and OpenSTA.
    Nets {
        #[command(subcommand)]
        action: Option<NetsAction>,
        /// Corner whose cases to run; repeat for more. Default: tt_025C_1v80 and tt_025C_1v20.
        #[arg(long)]
        corner: Vec<String>,
        #[arg(long, default_value = "uptic.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "tests/cases/nets")]
        cases: PathBuf,
        #[arg(long, default_value_t = 2)]
        workers: usize,
        #[arg(long, default_value = "reports/nets.md")]
        out: PathBuf,
    },
    /// Three-stage paths: OpenSTA from our Liberty and the paths' SPEF against ngspice at
    /// transistor level, with each stage's error.
    Paths {
        #[command(subcommand)]
        action: Option<PathsAction>,
        /// Corner whose cases to run; repeat for more. Default: tt_025C_1v80 and tt_025C_1v20.
        #[arg(long)]
        corner: Vec<String>,
        #[arg(long, default_value = "uptic.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "tests/cases/paths")]
        cases: PathBuf,
        #[arg(long, default_value_t = 2)]
        workers: usize,
        #[arg(long, default_value = "reports/paths.md")]
        out: PathBuf,
    },
    /// Run one of the project's own signoff benches at one corner and print its figure.
    Bench {
        #[command(subcommand)]
        bench: OwnBench,
    },
    /// Simulate one arc at one point and print delay and transition of each side state.
    #[command(hide = true)]
    Point {
        #[arg(long, default_value = "uptic.toml")]
        config: PathBuf,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// INPUT:OUTPUT
        #[arg(long)]
        arc: String,
        #[arg(long)]
        edge: String,
        /// Input transitions in ps, separated by commas.
        #[arg(long, value_delimiter = ',')]
        transition: Vec<f64>,
        /// Loads in fF, separated by commas.
        #[arg(long, value_delimiter = ',')]
        load: Vec<f64>,
        #[arg(long, default_value_t = 40.0)]
        points_per_edge: f64,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Serve one circuit to the characteriser over stdin and stdout.
    #[command(hide = true)]
    Worker {
        #[arg(long)]
        run_folder: Option<PathBuf>,
        #[arg(long, default_value = "ngspice.log")]
        log: String,
        /// Print the ngspice version and stop.
        #[arg(long)]
        version_only: bool,
    },
}

/// Where a bench runs: the corner, the configuration and the build folder that holds the libraries.
#[derive(clap::Args)]
struct BenchPlace {
    /// Corner; SIGNOFF_CORNER when not given.
    #[arg(long)]
    corner: Option<String>,
    #[arg(long, default_value = "uptic.toml")]
    config: PathBuf,
    #[arg(long, default_value = "build")]
    build: PathBuf,
}

#[derive(Subcommand)]
enum NetsAction {
    /// Read every net case's SPEF into OpenSTA with the corner's Liberty, print each warning on
    /// stderr and their count on stdout as spef_warnings, for the bench of the spec row files.
    Files {
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "tests/cases/nets")]
        cases: PathBuf,
        /// Folder for OpenSTA's files.
        #[arg(long)]
        work: PathBuf,
    },
    /// Write the project's net cases of each corner to CASES/CORNER/, and run the Ceff loop on
    /// each to name any that leaves a table's index.
    Generate {
        #[arg(long)]
        seed: u64,
        #[arg(long, default_value_t = 2)]
        workers: usize,
        #[arg(long)]
        corner: Vec<String>,
        #[arg(long, default_value = "uptic.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "tests/cases/nets")]
        cases: PathBuf,
    },
    /// The shielding sweep of design review R12: buf_8 and o311ai_1 on lines of 1 and 10
    /// segments into one inv_1, timed by one Ceff, two Ceff and OpenSTA's dmp_ceff_two_pole
    /// against direct runs.
    Study {
        #[arg(long, default_value = "tt_025C_1v20")]
        corner: String,
        #[arg(long, default_value = "uptic.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value_t = 2)]
        workers: usize,
        /// Receivers at the library's pin capacitance, one figure an edge, instead of their charge curves.
        #[arg(long)]
        library_pins: bool,
    },
}

#[derive(Subcommand)]
enum PathsAction {
    /// Read every path case into OpenSTA with the corner's Liberty, print each warning and each
    /// slew or capacitance violation on stderr, and their counts on stdout as path_warnings and
    /// path_violations, for the bench of the spec row files.
    Files {
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "tests/cases/paths")]
        cases: PathBuf,
        /// Folder for OpenSTA's files.
        #[arg(long)]
        work: PathBuf,
    },
    /// Write the project's path cases of each corner to CASES/CORNER/: netlist, SPEF, SDC and
    /// the case file that the ngspice reference reads.
    Generate {
        #[arg(long)]
        corner: Vec<String>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "tests/cases/paths")]
        cases: PathBuf,
    },
}

#[derive(Subcommand)]
enum OwnBench {
    /// Three-state tables against direct runs with the output loaded by the index less its own capacitance.
    Tristate {
        #[command(flatten)]
        place: BenchPlace,
    },
    /// Pin capacitances of a written Liberty against a second fixture: an input driven by the
    /// driver waveform and read at the end of its slew, a three-state output charged through
    /// 10 kohm from a step.
    Capacitance {
        #[command(flatten)]
        place: BenchPlace,
    },
    /// Disable delays of three-state outputs against a second fixture, a 100 ohm sense resistor
    /// to VDD/2. Prints the figure error_pct on stdout and its table on stderr.
    /// Net cases against direct runs with signoff's models and netlists: the worst of the load-pin,
    /// pi-against-tree and Ceff-against-pi ratios, each to 5% or 2 ps of its own reference.
    Nets {
        #[command(flatten)]
        place: BenchPlace,
        #[arg(long, default_value = "tests/cases/nets")]
        cases: PathBuf,
    },
    /// Path cases against transistor-level runs with signoff's models and netlists: the worst
    /// error of OpenSTA's default delay calculator at the path end, in percent of ngspice's total.
    Paths {
        #[command(flatten)]
        place: BenchPlace,
        #[arg(long, default_value = "tests/cases/paths")]
        cases: PathBuf,
    },
    Disable {
        #[command(flatten)]
        place: BenchPlace,
        /// One ngspice run per case, each with its own window, to check the shared run's time steps.
        #[arg(long, hide = true)]
        separate: bool,
        /// Time steps over the fastest ramp.
        #[arg(long, hide = true, default_value_t = 40.0)]
        points_per_ramp: f64,
    },
}

/// The corners asked for, or both that signoff judges.
fn corners_or_both(corner: Vec<String>) -> Vec<String> {
    if corner.is_empty() {
        vec!["tt_025C_1v80".to_string(), "tt_025C_1v20".to_string()]
    } else {
        corner
    }
}

/// The corner a bench is asked for, or the one signoff runs it at.
fn bench_corner(corner: Option<String>) -> Result<String> {
    match corner.or_else(|| std::env::var("SIGNOFF_CORNER").ok()) {
        Some(corner) if !corner.is_empty() => Ok(corner),
        _ => uptic::fail!("no --corner given and SIGNOFF_CORNER is not set"),
    }
}

/// Where a bench writes its account: signoff's folder for the run, or the build folder.
fn bench_report(build: &Path, name: &str, corner: &str) -> PathBuf {
    match std::env::var_os("SIGNOFF_DIR") {
        Some(folder) => PathBuf::from(folder).join(format!("{name}.{corner}.md")),
        None => build.join("bench").join(format!("{name}.{corner}.md")),
    }
}

fn main() -> ExitCode {
    match run(Arguments::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("uptic: {error}");
            ExitCode::FAILURE
        }
    }
}

fn run(arguments: Arguments) -> Result<()> {
    match arguments.command {
        Command::Worker { run_folder, log, version_only } => {
            if version_only {
                let mut session = uptic::spice::session::Session::start()?;
                println!("{}", session.version()?);
                return Ok(());
            }
            let Some(run_folder) = run_folder else {
                uptic::fail!("a worker needs --run-folder");
            };
            uptic::worker::serve(&run_folder, &log)
        }
        Command::Waveform { config, build, out } => {
            let config = Config::read(&config)?;
            let kit = locate(&config)?;
            let corner = config.corner(uptic::waveform::CORNER)?.clone();
            let cell = kit.cell(uptic::waveform::CELL)?;
            let models = uptic::nets::reference::Models::kit(&kit, &corner);
            let deck = uptic::waveform::chain_deck(&models, &cell, corner.vdd)?;
            let engine = Engine::new(&std::env::current_exe()?, &build, &build.join("cache"))?;
            let mut simulator = uptic::pool::Simulator::new(&engine, 0, "waveform", deck)?;
            let observation = simulator.run(&uptic::waveform::chain_point(corner.vdd))?;
            simulator.finish();
            let Some(reading) = observation.readings.first() else {
                uptic::fail!("the chain run gave no reading");
            };
            let (rise, fall) = uptic::waveform::chain_edges(reading, corner.vdd)?;
            let waveform = uptic::waveform::Waveform::from_edges(&rise, &fall)?;
            let comments = vec![
                "Written by uptic waveform; regenerate with that command, do not edit.".to_string(),
                format!(
                    "Third stage of an inv_1 chain at {}, every stage driving four inv_1 inputs: time from the start in units of the 20% to 80% time, and share of the swing.",
                    uptic::waveform::CORNER
                ),
                format!("The chain run took {} time points.", observation.time_points),
            ];
            std::fs::write(&out, waveform.to_toml(&comments)).context(|| format!("writing {}", out.display()))?;
            println!("wrote {}", out.display());
            println!("{}", waveform.signoff_line());
            Ok(())
        }
        Command::Benchmark { config, corner, cell, points, build } => {
            let config = Config::read(&config)?;
            let kit = locate(&config)?;
            let engine = Engine::new(&std::env::current_exe()?, &build, &build.join("cache"))?;
            let report = uptic::benchmark::run(&config, &kit, &engine, &corner, &cell, points)?;
            print!("{}", report.table());
            Ok(())
        }
        Command::Bench { bench: OwnBench::Tristate { place: BenchPlace { corner, config, build } } } => {
            let corner = bench_corner(corner)?;
            let config = Config::read(&config)?;
            let kit = locate(&config)?;
            let work = build.join("bench").join(format!("tristate.{corner}"));
            let engine = Engine::new(&std::env::current_exe()?, &work, &work.join("cache"))?;
            let library_file = library::library_path(&build, &corner);
            let checks = uptic::benches::tristate::run(&config, &kit, &engine, &corner, &library_file)?;
            let command = format!("uptic bench tristate --corner {corner}");
            let text = uptic::benches::tristate::report(&corner, &checks, &command)?;
            let report = bench_report(&build, "tristate", &corner);
            std::fs::create_dir_all(report.parent().unwrap())?;
            std::fs::write(&report, &text).context(|| format!("writing {}", report.display()))?;
            eprint!("{text}");
            println!("ratio = {:.4}", uptic::benches::tristate::worst(&checks)?.ratio);
            Ok(())
        }
        Command::Bench { bench: OwnBench::Nets { place: BenchPlace { corner, config, build }, cases } } => {
            let corner = bench_corner(corner)?;
            let config = Config::read(&config)?;
            let corner = config.corner(&corner)?.clone();
            let kit = locate(&config)?;
            let models = uptic::nets::reference::Models::signoff()?;
            let library = uptic::nets::evaluate::Library::read(&library::library_path(&build, &corner.name))?;
            let receivers = uptic::nets::evaluate::receiver_loads(&build, &corner.name)?;
            let loaded = uptic::nets::evaluate::read_cases(&cases.join(&corner.name))?;
            let work = build.join("bench").join(format!("nets.{}", corner.name));
            let engine = Engine::new(&std::env::current_exe()?, &work, &work.join("cache"))?;
            let judged = uptic::nets::evaluate::judge(
                &loaded,
                &kit,
                &models,
                &corner,
                &library,
                &*receivers,
                &[uptic::nets::CHOSEN],
                &engine,
                2,
            )?;
            let command = format!("uptic bench nets --corner {}", corner.name);
            let text = format!(
                "# Net cases at {}\n\nWritten by `{command}` with signoff's models and cell netlists.\n\n{}",
                corner.name,
                uptic::nets::report::table(&corner.name, &loaded, &judged, None)?
            );
            let report = bench_report(&build, "nets", &corner.name);
            std::fs::create_dir_all(report.parent().unwrap())?;
            std::fs::write(&report, &text).context(|| format!("writing {}", report.display()))?;
            eprint!("{text}");
            println!("ratio = {:.4}", uptic::nets::report::worst(&loaded, &judged)?.ratio);
            Ok(())
        }
        Command::Bench { bench: OwnBench::Paths { place: BenchPlace { corner, config, build }, cases } } => {
            let corner = bench_corner(corner)?;
            let config = Config::read(&config)?;
            let corner = config.corner(&corner)?.clone();
            let kit = locate(&config)?;
            let models = uptic::nets::reference::Models::signoff()?;
            let work = build.join("bench").join(format!("paths.{}", corner.name));
            let engine = Engine::new(&std::env::current_exe()?, &work, &work.join("cache"))?;
            let timed = uptic::paths::time_corner(&uptic::paths::Place {
                kit: &kit,
                models: &models,
                corner: &corner,
                build: &build,
                cases: &cases.join(&corner.name),
                work: &work,
                engine: &engine,
                workers: 2,
                receivers: None,
            })?;
            let command = format!("uptic bench paths --corner {}", corner.name);
            let text = format!(
                "# Paths at {}\n\nWritten by `{command}` with signoff's models and cell netlists. Our engine is not run here.\n\n{}",
                corner.name,
                uptic::paths::report::tables(&corner.name, &timed)?
            );
            let report = bench_report(&build, "paths", &corner.name);
            std::fs::create_dir_all(report.parent().unwrap())?;
            std::fs::write(&report, &text).context(|| format!("writing {}", report.display()))?;
            eprint!("{text}");
            // Warnings and violations are counted by the files row, so that this row's figure stays one error.
            let worst = uptic::paths::report::worst_error(&timed)?;
            eprintln!("worst: {} {} input, {:+.2}%", worst.case, worst.input_edge.word(), worst.error_pct);
            println!("error_pct = {:.3}", worst.error_pct.abs());
            Ok(())
        }
        Command::Bench {
            bench: OwnBench::Disable { place: BenchPlace { corner, config, build }, separate, points_per_ramp },
        } => {
            let corner = uptic::benches::disable::corner_name(corner, std::env::var("SIGNOFF_CORNER").ok())?;
            let config = Config::read(&config)?;
            let kit = locate(&config)?;
            let folder = match std::env::var_os("SIGNOFF_DIR") {
                Some(folder) if !folder.is_empty() => PathBuf::from(folder),
                _ => build.join("bench"),
            };
            let mut command = format!("uptic bench disable --corner {corner} --build {}", build.display());
            if separate {
                command.push_str(" --separate");
            }
            if points_per_ramp != 40.0 {
                command.push_str(&format!(" --points-per-ramp {points_per_ramp}"));
            }
            let outcome = uptic::benches::disable::run(&uptic::benches::disable::Request {
                corner: config.corner(&corner)?,
                kit: &kit,
                library: &library::library_path(&build, &corner),
                folder: &folder,
                command: &command,
                separate,
                points_per_ramp,
            })?;
            eprint!("{}", outcome.table);
            eprintln!(
                "not gated: largest |library - fixture| over every transition point = {:.1} ps",
                outcome.largest_difference * 1e12
            );
            eprintln!("wrote {}", outcome.report.display());
            println!("{}", uptic::benches::disable::figure_line(outcome.error_pct));
            Ok(())
        }
        Command::Bench { bench: OwnBench::Capacitance { place: BenchPlace { corner, config, build } } } => {
            let corner = bench_corner(corner)?;
            let config = Config::read(&config)?;
            let corner = config.corner(&corner)?.clone();
            let kit = locate(&config)?;
            let report = bench_report(&build, "capacitance", &corner.name);
            let folder = report.with_extension("");
            let liberty = library::library_path(&build, &corner.name);
            let comparison = capacitance::run(&kit, &corner, &liberty, &folder)?;
            let worst = comparison.worst()?;

            let command = format!("uptic bench capacitance --corner {} --build {}", corner.name, build.display());
            std::fs::write(&report, comparison.markdown(&command)?)
                .context(|| format!("writing {}", report.display()))?;
            eprint!("{}", comparison.table());
            eprintln!("wrote {}", report.display());
            // Signoff names the figure capacitance.error_pct after the bench.
            println!("error_pct = {:.3}", worst.error_pct);
            Ok(())
        }
        Command::Nets {
            action: Some(NetsAction::Generate { seed, corner, config, build, cases, workers }), ..
        } => {
            let config = Config::read(&config)?;
            let kit = locate(&config)?;
            let engine = Engine::new(&std::env::current_exe()?, &build, &build.join("cache"))?;
            let corners = corners_or_both(corner);
            let mut left = Vec::new();
            for name in &corners {
                let corner = config.corner(name)?.clone();
                let library = uptic::nets::evaluate::Library::read(&library::library_path(&build, &corner.name))?;
                let receivers = uptic::nets::evaluate::receiver_loads(&build, &corner.name)?;
                let models = uptic::nets::reference::Models::kit(&kit, &corner);
                let folder = cases.join(&corner.name);
                let command = format!("uptic nets generate --seed {seed}");
                let comments = vec![format!(
                    "Written by {command} at {}; regenerate with that command, do not edit.",
                    corner.name
                )];
                if folder.is_dir() {
                    std::fs::remove_dir_all(&folder).context(|| format!("emptying {}", folder.display()))?;
                }
                let mut loaded = Vec::new();
                let mut ratios = Vec::new();
                for (case, net, shielding) in uptic::nets::generate::cases(&corner.name, &library, &*receivers, seed)? {
                    uptic::nets::study::write_case(&folder, &case, &net, &comments)?;
                    loaded.push(uptic::nets::evaluate::Loaded { case, net });
                    ratios.push(shielding);
                }
                let tables =
                    uptic::nets::evaluate::current_tables(&loaded, &kit, &models, &corner, &library, &engine, workers)?;
                for ((case, shielding), pair) in loaded.iter().zip(&ratios).zip(&tables) {
                    let name = &case.case.name;
                    match uptic::nets::evaluate::model_case(
                        case,
                        &library,
                        &*receivers,
                        &[uptic::nets::CHOSEN],
                        Some(pair),
                    ) {
                        Ok(_) => println!("{} {name}: shielding {shielding:.3}, inside every index", corner.name),
                        Err(error) => {
                            println!("{} {name}: shielding {shielding:.3}, fails: {error}", corner.name);
                            left.push(format!("{} {name}", corner.name));
                        }
                    }
                }
            }
            if !left.is_empty() {
                uptic::fail!("{} cases leave a table's index or fail the Ceff loop: {}", left.len(), left.join(", "));
            }
            Ok(())
        }
        Command::Paths { action: Some(PathsAction::Generate { corner, build, cases }), .. } => {
            let corners = corners_or_both(corner);
            for name in &corners {
                let library = uptic::nets::evaluate::Library::read(&library::library_path(&build, name))?;
                let folder = cases.join(name);
                let comments = vec![format!(
                    "Written by uptic paths generate at {name}; regenerate with that command, do not edit."
                )];
                if folder.is_dir() {
                    std::fs::remove_dir_all(&folder).context(|| format!("emptying {}", folder.display()))?;
                }
                for generated in uptic::paths::generate::cases(name, &library)? {
                    let file = uptic::paths::generate::write(&folder, &generated, &comments)?;
                    println!("wrote {}", file.display());
                }
            }
            Ok(())
        }
        Command::Paths { action: None, corner, config, build, cases, workers, out } => {
            let config = Config::read(&config)?;
            let kit = locate(&config)?;
            let corners = corners_or_both(corner);
            let engine = Engine::new(&std::env::current_exe()?, &build, &build.join("cache"))?;
            let command = format!("uptic paths --corner {} --workers {workers}", corners.join(" --corner "));
            let mut text = format!("# Paths\n\n{}\n\n", uptic::paths::report::preamble(&command));
            for name in &corners {
                let corner = config.corner(name)?.clone();
                let models = uptic::nets::reference::Models::kit(&kit, &corner);
                let receivers = uptic::nets::evaluate::receiver_loads(&build, &corner.name)?;
                let timed = uptic::paths::time_corner(&uptic::paths::Place {
                    kit: &kit,
                    models: &models,
                    corner: &corner,
                    build: &build,
                    cases: &cases.join(&corner.name),
                    work: &build.join("paths").join(&corner.name),
                    engine: &engine,
                    workers,
                    receivers: Some(&*receivers),
                })?;
                for one in &timed {
                    if !one.sta.warnings.is_empty() || !one.sta.violations.is_empty() {
                        uptic::fail!(
                            "OpenSTA warned or found violations on path case {}: {}",
                            one.case.name,
                            one.sta.warnings.iter().chain(&one.sta.violations).cloned().collect::<Vec<_>>().join("; ")
                        );
                    }
                }
                text.push_str(&uptic::paths::report::tables(&corner.name, &timed)?);
                text.push('\n');
            }
            if let Some(parent) = out.parent() {
                std::fs::create_dir_all(parent)?;
            }
            std::fs::write(&out, &text).context(|| format!("writing {}", out.display()))?;
            print!("{text}");
            Ok(())
        }
        Command::Paths { action: Some(PathsAction::Files { corner, build, cases, work }), .. } => {
            let library_file = library::library_path(&build, &corner);
            let (mut warnings, mut violations) = (0, 0);
            for file in uptic::paths::case::case_files(&cases.join(&corner))? {
                let name = file.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
                let run = uptic::paths::opensta::time_case(&library_file, &file, &work.join(&name))?;
                for line in run.warnings.iter().chain(&run.violations) {
                    eprintln!("{}: {line}", file.display());
                }
                warnings += run.warnings.len();
                violations += run.violations.len();
            }
            println!("path_warnings = {warnings}");
            println!("path_violations = {violations}");
            Ok(())
        }
        Command::Nets { action: Some(NetsAction::Files { corner, build, cases, work }), .. } => {
            let library_file = library::library_path(&build, &corner);
            let folder = cases.join(&corner);
            let mut warnings = 0;
            for file in uptic::nets::case::case_files(&folder)? {
                let loaded = uptic::nets::evaluate::Loaded::read(&file)?;
                let spef = uptic::nets::case::NetCase::spef_path(&file);
                let run =
                    uptic::nets::opensta::time_case(&library_file, &loaded.case, &spef, &work.join(&loaded.case.name))?;
                for warning in &run.warnings {
                    eprintln!("{}: {warning}", spef.display());
                }
                warnings += run.warnings.len();
            }
            println!("spef_warnings = {warnings}");
            Ok(())
        }
        Command::Nets { action: None, corner, config, build, cases, workers, out } => {
            let config = Config::read(&config)?;
            let kit = locate(&config)?;
            let corners = corners_or_both(corner);
            let engine = Engine::new(&std::env::current_exe()?, &build, &build.join("cache"))?;
            let command = format!("uptic nets --corner {} --workers {workers}", corners.join(" --corner "));
            let mut text = format!(
                "# Net cases\n\nWritten by `{command}`. Each case and input edge gives our load-pin delay and transition ({}), the direct ngspice run of the driver into the whole net and its receivers, and the three ratios of the spec row ceff, each error over 5% or 2 ps of its own reference. OpenSTA's columns are its load-pin delay errors against the same direct run, from our Liberty and the case's SPEF. prima is not run, because it needs CCS data and falls back to dmp_ceff_elmore without a message.\n\n",
                uptic::nets::CHOSEN.word()
            );
            for name in &corners {
                let corner = config.corner(name)?.clone();
                let library_file = library::library_path(&build, &corner.name);
                let library = uptic::nets::evaluate::Library::read(&library_file)?;
                let receivers = uptic::nets::evaluate::receiver_loads(&build, &corner.name)?;
                let folder = cases.join(&corner.name);
                let loaded = uptic::nets::evaluate::read_cases(&folder)?;
                let models = uptic::nets::reference::Models::kit(&kit, &corner);
                let judged = uptic::nets::evaluate::judge(
                    &loaded,
                    &kit,
                    &models,
                    &corner,
                    &library,
                    &*receivers,
                    &[uptic::nets::CHOSEN],
                    &engine,
                    workers,
                )?;
                let mut sta = Vec::new();
                for (file, case) in uptic::nets::case::case_files(&folder)?.iter().zip(&loaded) {
                    let work = build.join("nets").join(&corner.name).join(&case.case.name);
                    let run = uptic::nets::opensta::time_case(
                        &library_file,
                        &case.case,
                        &uptic::nets::case::NetCase::spef_path(file),
                        &work,
                    )?;
                    if !run.warnings.is_empty() {
                        uptic::fail!("OpenSTA warned on net case {}: {}", case.case.name, run.warnings.join("; "));
                    }
                    sta.push(run);
                }
                text.push_str(&uptic::nets::report::table(&corner.name, &loaded, &judged, Some(&sta))?);
                text.push('\n');
            }
            if let Some(parent) = out.parent() {
                std::fs::create_dir_all(parent)?;
            }
            std::fs::write(&out, &text).context(|| format!("writing {}", out.display()))?;
            print!("{text}");
            Ok(())
        }
        Command::Nets { action: Some(NetsAction::Study { corner, config, build, workers, library_pins }), .. } => {
            let config = Config::read(&config)?;
            let corner = config.corner(&corner)?.clone();
            let kit = locate(&config)?;
            let library_file = library::library_path(&build, &corner.name);
            let folder = build.join("nets").join("study").join(&corner.name);
            let engine = Engine::new(&std::env::current_exe()?, &build, &build.join("cache"))?;
            let library = uptic::nets::evaluate::Library::read(&library_file)?;
            let mut command = format!("uptic nets study --corner {} --workers {workers}", corner.name);
            if library_pins {
                command.push_str(" --library-pins");
            }
            let receivers: Box<dyn uptic::nets::ReceiverLoads> = if library_pins {
                Box::new(uptic::nets::evaluate::LibraryPins(library))
            } else {
                uptic::nets::evaluate::receiver_loads(&build, &corner.name)?
            };
            let rows = uptic::nets::study::run(
                &kit,
                &corner,
                &library_file,
                &*receivers,
                &engine,
                workers,
                &folder,
                &command,
            )?;
            let text = uptic::nets::study::table(&rows, &command);
            let report = folder.join("study.md");
            std::fs::write(&report, &text).context(|| format!("writing {}", report.display()))?;
            let notes = folder.join("study.rst");
            std::fs::write(&notes, uptic::nets::study::rst(&rows, &command))
                .context(|| format!("writing {}", notes.display()))?;
            print!("{text}");
            Ok(())
        }
        Command::Pending { file, report } => {
            let text = std::fs::read_to_string(&file).context(|| format!("reading {}", file.display()))?;
            print!("{text}");
            // A missing report leaves every 'tool:' row unadmitted, which fails below.
            let spec = match std::fs::read_to_string(&report) {
                Ok(json) => Some(uptic::pending::spec_results(&json).context(|| report.display().to_string())?),
                Err(_) => None,
            };
            let rows = uptic::pending::check(&text, spec.as_deref())?;
            println!("{} pending rows; none is an accuracy gate", rows.len());
            Ok(())
        }
        Command::Report { signoff, lib, out } => {
            let command =
                format!("uptic report --signoff {} --lib {} --out {}", signoff.display(), lib.display(), out.display());
            for path in uptic::report::run(&signoff, &lib, &out, &command)? {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Point { config, corner, cell, arc, edge, transition, load, points_per_edge, build } => {
            let config = Config::read(&config)?;
            let kit = locate(&config)?;
            let engine = Engine::new(&std::env::current_exe()?, &build, &build.join("cache"))?;
            let edge = match edge.as_str() {
                "rise" => uptic::model::Edge::Rise,
                "fall" => uptic::model::Edge::Fall,
                other => uptic::fail!("edge {other} is neither rise nor fall"),
            };
            let Some((input, output)) = arc.split_once(':') else {
                uptic::fail!("--arc takes INPUT:OUTPUT");
            };
            let transitions: Vec<f64> = transition.iter().map(|value| value * 1e-12).collect();
            let loads: Vec<f64> = load.iter().map(|value| value * 1e-15).collect();
            for line in library::point(
                &config,
                &kit,
                &engine,
                &corner,
                &cell,
                (input, output),
                edge,
                &transitions,
                &loads,
                points_per_edge,
            )? {
                println!("{line}");
            }
            Ok(())
        }
        Command::Characterize { config, corner, all, workers, build, cache, pruning_study } => {
            let config = Config::read(&config)?;
            let corners: Vec<String> = if all {
                config.corners.iter().map(|corner| corner.name.clone()).collect()
            } else if corner.is_empty() {
                vec![config.characterize.default_corner.clone()]
            } else {
                corner
            };
            for name in &corners {
                config.corner(name)?;
            }
            let kit = locate(&config)?;
            let header = kit.header()?;
            let program = std::env::current_exe()?;
            let cache = cache.unwrap_or_else(|| build.join("cache"));
            let engine = Engine::new(&program, &build, &cache)?;
            let workers = workers.unwrap_or(config.characterize.workers);
            let run = library::characterize(&config, &corners, &kit, &header, &engine, workers, pruning_study)?;
            println!("simulated {} points and took {} from the cache", run.counts.simulated, run.counts.cached);
            for result in &run.corners {
                println!("wrote {}", result.library.display());
                for outcome in &result.outcomes {
                    if let CellOutcome::LeftOut { summary, misses } = outcome {
                        for miss in misses {
                            println!("left out {} at {}: {miss}", summary.cell, summary.corner);
                        }
                    }
                }
            }
            Ok(())
        }
    }
}

fn locate(config: &Config) -> Result<Kit> {
    let pdk_root = std::env::var_os("PDK_ROOT").ok_or_else(|| uptic::error!("PDK_ROOT is not set"))?;
    Kit::locate(&PathBuf::from(pdk_root), &config.kit.pdk, &config.kit.library, &config.kit.header, &config.kit.models)
}
