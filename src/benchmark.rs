use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

use crate::characterize::{describe, Characterizer};
use crate::config::Config;
use crate::error::{Context, Result};
use crate::fail;
use crate::kit::Kit;
use crate::library::{self, Shared};
use crate::logic::Arc;
use crate::measure;
use crate::model::Edge;
use crate::pool::Engine;
use crate::protocol::{Crossing, Observation, Point, Probe, Reading};
use crate::spice::deck::PRELUDE;
use crate::spice::session::is_error;

/// Input transitions and loads of the stimuli, in seconds and farads.
pub const TRANSITIONS: [f64; 3] = [10e-12, 100e-12, 1e-9];
pub const LOADS: [f64; 3] = [1e-15, 10e-15, 100e-15];

/// Labels of the `rusage` lines read, and the names that ask for them.
pub const ANALYSIS_TIME: &str = "Total analysis time (seconds)";
pub const ACCEPTED_POINTS: &str = "Accepted timepoints";
const STATISTICS: [&str; 2] = ["time", "accept"];

/// Files of a fresh run, in its run folder.
const FRESH_DECK: &str = "point.sp";
const FRESH_RAW: &str = "point.raw";

/// One point run in the session and in a fresh process.
#[derive(Debug, Clone)]
pub struct Timed {
    pub session_seconds: f64,
    pub fresh_seconds: f64,
    pub analysis_seconds: f64,
    pub session: Observation,
    pub fresh: Observation,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub ngspice_version: String,
    /// Time the worker took to load the circuit, left out of every point.
    pub load_seconds: f64,
    pub points: Vec<Timed>,
}

impl Report {
    fn mean(&self, pick: impl Fn(&Timed) -> f64) -> f64 {
        self.points.iter().map(pick).sum::<f64>() / self.points.len() as f64
    }

    /// Least and greatest of a figure over the points.
    fn range(&self, pick: impl Fn(&Timed) -> f64) -> (f64, f64) {
        let values: Vec<f64> = self.points.iter().map(pick).collect();
        (values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
    }

    pub fn session_mean(&self) -> f64 {
        self.mean(|point| point.session_seconds)
    }

    pub fn fresh_mean(&self) -> f64 {
        self.mean(|point| point.fresh_seconds)
    }

    pub fn analysis_mean(&self) -> f64 {
        self.mean(|point| point.analysis_seconds)
    }

    /// The figures as a short Markdown account.
    pub fn table(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(
            text,
            "Engine benchmark of {} at {}, arc {}, {}\n",
            self.cell, self.corner, self.arc, self.ngspice_version
        );
        let _ = writeln!(
            text,
            "| points | session (ms/point) | fresh process (ms/point) | analysis (ms/point) | fresh/session | session/analysis |"
        );
        let _ = writeln!(text, "|---|---|---|---|---|---|");
        let _ = writeln!(
            text,
            "| {} | {:.2} | {:.1} | {:.2} | {:.0} | {:.2} |\n",
            self.points.len(),
            self.session_mean() * 1e3,
            self.fresh_mean() * 1e3,
            self.analysis_mean() * 1e3,
            self.fresh_mean() / self.session_mean(),
            self.session_mean() / self.analysis_mean()
        );
        let session = self.range(|point| point.session_seconds);
        let fresh = self.range(|point| point.fresh_seconds);
        let analysis = self.range(|point| point.analysis_seconds);
        let _ = writeln!(
            text,
            "The worker loaded the circuit in {:.2} s, which the session figure leaves out. Per point, the session took {:.2} to {:.2} ms, a fresh process {:.1} to {:.1} ms and the analysis {:.2} to {:.2} ms. The points held {:.0} accepted time points on average. Analysis time is ngspice's own total analysis time of each point in the session. Every point gave the same accepted time points and crossing times in the session and in its fresh process.",
            self.load_seconds,
            session.0 * 1e3,
            session.1 * 1e3,
            fresh.0 * 1e3,
            fresh.1 * 1e3,
            analysis.0 * 1e3,
            analysis.1 * 1e3,
            self.mean(|point| point.session.time_points as f64)
        );
        text
    }
}

// BENCHMARK

/// Runs the first `count` points of one arc of a cell in one worker session, then each in a
/// fresh batch ngspice process, and fails unless both runs of every point agree.
pub fn run(config: &Config, kit: &Kit, engine: &Engine, corner: &str, cell: &str, count: usize) -> Result<Report> {
    if count == 0 {
        fail!("the benchmark needs at least one point");
    }
    let corner = config.corner(corner)?;
    let cell = kit.cell(cell)?;
    let shared = Shared::new(kit, engine, &kit.header()?)?;
    let job = format!("benchmark.{}.{}", cell.name, corner.name);
    let mut characterizer = library::characterizer(&shared, &cell, corner, 0, &job, Vec::new())?;
    characterizer.bypass_cache = true;
    let deck = characterizer.bench.deck(kit)?;

    // POINTS
    let arcs = characterizer.truth_table()?.arcs();
    let Some(arc) = arcs.first().cloned() else {
        fail!("{} has no arc", cell.name);
    };
    let points = points(&mut characterizer, &arc, count)?;

    // SESSION
    let mut before = statistics(&characterizer.simulator.statistics(&STATISTICS)?)?;
    let mut session = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let loaded = characterizer.simulator.counts.load_seconds;
        let started = Instant::now();
        let observation = characterizer.simulator.run_uncached(point)?;
        let seconds = started.elapsed().as_secs_f64() - (characterizer.simulator.counts.load_seconds - loaded);
        let after = statistics(&characterizer.simulator.statistics(&STATISTICS)?)?;
        let analysis = after.0 - before.0;
        if analysis <= 0.0 {
            fail!("ngspice counted {analysis} s of analysis for point {index} in the session");
        }
        if after.1.checked_sub(before.1) != Some(observation.time_points) {
            fail!(
                "ngspice counted {} and then {} accepted time points around point {index} in the session, the worker {}",
                before.1,
                after.1,
                observation.time_points
            );
        }
        before = after;
        session.push((seconds, analysis, observation));
    }
    characterizer.simulator.finish();
    let load_seconds = characterizer.simulator.counts.load_seconds;
    drop(characterizer);

    // FRESH PROCESSES
    let ngspice_version = batch_version()?;
    if version_word(&engine.ngspice_version) != version_word(&ngspice_version) {
        fail!("batch ngspice is {ngspice_version} but the worker loads {}", engine.ngspice_version);
    }
    let folders = engine.build.join("run").join("fresh").join(format!("{}.{}", cell.name, corner.name));
    let mut timed = Vec::new();
    for (index, (point, (session_seconds, analysis_seconds, observation))) in points.iter().zip(session).enumerate() {
        let folder = folders.join(format!("{index:03}"));
        let (fresh_seconds, fresh) =
            fresh_run(&folder, &deck, point).context(|| format!("point {index} in a fresh process"))?;
        compare(&observation, &fresh).context(|| format!("point {index}"))?;
        timed.push(Timed { session_seconds, fresh_seconds, analysis_seconds, session: observation, fresh });
    }

    Ok(Report {
        cell: cell.name.clone(),
        corner: corner.name.clone(),
        arc: format!("{} to {} ({})", arc.input, arc.output, arc.sense.liberty()),
        ngspice_version: engine.ngspice_version.clone(),
        load_seconds,
        points: timed,
    })
}

/// Every pass of the arc's stimuli, over the fixed transitions and loads, both output edges and
/// every side state, until `count` points are found.
fn points(characterizer: &mut Characterizer, arc: &Arc, count: usize) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for transition in TRANSITIONS {
        for load in LOADS {
            for edge in [Edge::Rise, Edge::Fall] {
                for state in arc.states_for(edge) {
                    if points.len() >= count {
                        points.truncate(count);
                        return Ok(points);
                    }
                    let stimulus = characterizer.stimulus_at(arc, edge, state, transition, load)?;
                    let placement = characterizer.placement(arc, edge, state, transition, stimulus.load)?;
                    points.extend(characterizer.passes(&stimulus, false, Some(&placement))?.0);
                }
            }
        }
    }
    if points.len() < count {
        fail!(
            "{} has {} points in the benchmark, fewer than the {count} asked for",
            describe(arc, Edge::Rise),
            points.len()
        );
    }
    points.truncate(count);
    Ok(points)
}

// FRESH PROCESS

/// Runs one point in batch ngspice in a run folder of its own, which is also its HOME, and
/// returns the wall time of the whole process and what it observed.
fn fresh_run(folder: &Path, deck: &[String], point: &Point) -> Result<(f64, Observation)> {
    if folder.exists() {
        std::fs::remove_dir_all(folder)?;
    }
    std::fs::create_dir_all(folder)?;
    std::fs::write(folder.join(".spiceinit"), spiceinit())?;
    std::fs::write(folder.join(FRESH_DECK), standalone_deck(deck, point, FRESH_RAW)?)?;

    let started = Instant::now();
    let output = Command::new("ngspice")
        .args(["-b", FRESH_DECK])
        .current_dir(folder)
        .env("HOME", folder)
        .output()
        .context(|| "starting ngspice".to_string())?;
    let seconds = started.elapsed().as_secs_f64();

    let printed = String::from_utf8_lossy(&output.stdout).to_string();
    let complained = String::from_utf8_lossy(&output.stderr).to_string();
    std::fs::write(folder.join("point.out"), format!("{printed}{complained}"))?;
    if !output.status.success() {
        fail!("ngspice ended with {}", output.status);
    }
    let bad: Vec<&str> = printed.lines().chain(complained.lines()).filter(|line| is_error(line)).collect();
    if !bad.is_empty() {
        fail!("ngspice reported {}", bad.join(" | "));
    }
    let lines: Vec<String> = printed.lines().map(str::to_string).collect();
    let time_points = accepted_points(&lines)?;

    let vectors = read_raw(&std::fs::read(folder.join(FRESH_RAW))?).context(|| FRESH_RAW.to_string())?;
    let vector = |name: &str| -> Result<&[f64]> {
        match vectors.iter().find(|(found, _)| found == name) {
            Some((_, values)) => Ok(values),
            None => fail!("{FRESH_RAW} holds no vector {name}"),
        }
    };
    let time = vector("time")?;
    let Some(stop) = point.stop else {
        fail!("the point has no transient");
    };
    match time.last() {
        Some(end) if (end - stop).abs() <= 1e-6 * stop => {}
        end => fail!("the transient ended at {end:?} s, not at its stop time {stop} s"),
    }
    let mut readings = Vec::new();
    for probe in &point.probes {
        let Probe::Crossings { vector: name, levels } = probe else {
            fail!("the benchmark compares crossings only, not {probe:?}");
        };
        let values = vector(&format!("v({name})"))?;
        readings
            .push(Reading::Crossings(levels.iter().map(|level| measure::crossings(time, values, *level)).collect()));
    }
    Ok((seconds, Observation { readings, time_points }))
}

/// What the worker sets before its circuit, for batch ngspice to read at its start.
fn spiceinit() -> String {
    let mut text = String::from("set num_threads=1\n");
    for command in PRELUDE {
        text.push_str(command);
        text.push('\n');
    }
    text
}

/// The bench deck with a control block that sends the point's commands in order, prints the
/// accepted time points, writes the probed vectors to `raw` and quits.
pub fn standalone_deck(deck: &[String], point: &Point, raw: &str) -> Result<String> {
    let Some((end, circuit)) = deck.split_last() else {
        fail!("the bench deck is empty");
    };
    if !end.trim().eq_ignore_ascii_case(".end") {
        fail!("the bench deck ends with '{end}', not .end");
    }
    let mut vectors: Vec<&str> = Vec::new();
    for probe in &point.probes {
        match probe {
            Probe::Crossings { vector, .. } if !vectors.contains(&vector.as_str()) => vectors.push(vector),
            Probe::Crossings { .. } => {}
            other => fail!("the benchmark compares crossings only, not {other:?}"),
        }
    }
    if vectors.is_empty() {
        fail!("the point reads no vector");
    }

    let mut lines: Vec<String> = circuit.to_vec();
    lines.push(".control".to_string());
    for command in &point.commands {
        if command.contains('\n') {
            fail!("a command holds a line break: {command:?}");
        }
        lines.push(command.clone());
    }
    lines.push(format!("rusage {}", STATISTICS[1]));
    lines.push("set filetype=binary".to_string());
    lines.push(format!("write {raw} {}", vectors.join(" ")));
    lines.push("quit".to_string());
    lines.push(".endc".to_string());
    lines.push(".end".to_string());
    Ok(lines.join("\n") + "\n")
}

/// Version word of batch ngspice, such as ngspice-45.
fn batch_version() -> Result<String> {
    let output = Command::new("ngspice").arg("--version").output().context(|| "starting ngspice".to_string())?;
    let printed = String::from_utf8_lossy(&output.stdout);
    if !output.status.success() {
        fail!("ngspice --version ended with {}", output.status);
    }
    match printed.lines().find_map(version_word) {
        Some(word) => Ok(word.to_string()),
        None => fail!("ngspice --version printed no version: {}", printed.trim()),
    }
}

fn version_word(text: &str) -> Option<&str> {
    text.split(|c: char| c.is_whitespace() || c == '*').find(|word| word.starts_with("ngspice-"))
}

// READING NGSPICE

/// Value of the one `rusage` line with this label, as ngspice prints it in batch mode or through
/// the shared library's `stdout` prefix. A missing, repeated or garbled line fails.
pub fn statistic(lines: &[String], label: &str) -> Result<f64> {
    let mut found = Vec::new();
    for line in lines {
        let text = line.strip_prefix("stdout ").unwrap_or(line).trim();
        let Some(rest) = text.strip_prefix(label) else { continue };
        let Some(value) = rest.trim_start().strip_prefix('=') else {
            fail!("unreadable statistic: {line}");
        };
        match value.trim().parse::<f64>() {
            Ok(number) if number.is_finite() && number >= 0.0 => found.push(number),
            _ => fail!("unreadable statistic: {line}"),
        }
    }
    match found[..] {
        [value] => Ok(value),
        [] => fail!("ngspice printed no line '{label} = ...'"),
        _ => fail!("ngspice printed {} lines '{label} = ...'", found.len()),
    }
}

pub fn analysis_seconds(lines: &[String]) -> Result<f64> {
    statistic(lines, ANALYSIS_TIME)
}

pub fn accepted_points(lines: &[String]) -> Result<usize> {
    let value = statistic(lines, ACCEPTED_POINTS)?;
    if value.fract() != 0.0 {
        fail!("ngspice printed {value} accepted time points");
    }
    Ok(value as usize)
}

/// Total analysis time and accepted time points of the session so far.
fn statistics(lines: &[String]) -> Result<(f64, usize)> {
    Ok((analysis_seconds(lines)?, accepted_points(lines)?))
}

/// Vectors of a binary raw file of real data, by name, the scale first.
pub fn read_raw(bytes: &[u8]) -> Result<Vec<(String, Vec<f64>)>> {
    let marker = b"Binary:\n";
    let Some(start) = bytes.windows(marker.len()).position(|window| window == marker) else {
        fail!("no binary section");
    };
    let header = std::str::from_utf8(&bytes[..start]).map_err(|_| crate::error!("the header is not text"))?;
    let data = &bytes[start + marker.len()..];

    let (mut real, mut count, mut length, mut names) = (false, None, None, None::<Vec<String>>);
    for line in header.lines() {
        if let Some(names) = names.as_mut() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != 3 || words[0] != names.len().to_string() {
                fail!("garbled variable line '{line}'");
            }
            names.push(words[1].to_string());
            continue;
        }
        let number = |value: &str| value.trim().parse::<usize>().map_err(|_| crate::error!("garbled line '{line}'"));
        match line.split_once(':') {
            Some(("Flags", value)) => real = value.split_whitespace().collect::<Vec<_>>() == ["real"],
            Some(("No. Variables", value)) => count = Some(number(value)?),
            Some(("No. Points", value)) => length = Some(number(value)?),
            Some(("Variables", value)) if value.trim().is_empty() => names = Some(Vec::new()),
            _ => {}
        }
    }
    let (Some(count), Some(length), Some(names)) = (count, length, names) else {
        fail!("the header lacks the number of variables, of points or the variables");
    };
    if !real {
        fail!("the data are not flagged real");
    }
    if names.len() != count || count == 0 {
        fail!("{} variables are named where {count} are announced", names.len());
    }
    if data.len() != 8 * count * length {
        fail!("{} bytes of data where {length} points of {count} variables take {}", data.len(), 8 * count * length);
    }

    // ngspice writes each double in the byte order of the machine it runs on.
    let mut vectors: Vec<(String, Vec<f64>)> =
        names.into_iter().map(|name| (name, Vec::with_capacity(length))).collect();
    for (position, chunk) in data.chunks_exact(8).enumerate() {
        vectors[position % count].1.push(f64::from_ne_bytes(chunk.try_into().unwrap()));
    }
    Ok(vectors)
}

// AGREEMENT

/// Fails unless two runs of a point accepted the same number of time points and crossed every
/// level at the same times, to the last bit.
pub fn compare(session: &Observation, fresh: &Observation) -> Result<()> {
    if session.time_points != fresh.time_points {
        fail!(
            "{} accepted time points in the session and {} in the fresh process",
            session.time_points,
            fresh.time_points
        );
    }
    if session.readings.len() != fresh.readings.len() {
        fail!("{} probes in the session and {} in the fresh process", session.readings.len(), fresh.readings.len());
    }
    let bits = |crossings: &[Crossing]| -> Vec<(u64, Edge)> {
        crossings.iter().map(|crossing| (crossing.time.to_bits(), crossing.edge)).collect()
    };
    for (probe, pair) in session.readings.iter().zip(&fresh.readings).enumerate() {
        let (Reading::Crossings(ours), Reading::Crossings(theirs)) = pair else {
            fail!("probe {probe} holds no crossings");
        };
        if ours.len() != theirs.len() {
            fail!("probe {probe} has {} levels in the session and {} in the fresh process", ours.len(), theirs.len());
        }
        for (level, (ours, theirs)) in ours.iter().zip(theirs).enumerate() {
            if bits(ours) != bits(theirs) {
                fail!("probe {probe} crosses level {level} at {ours:?} in the session and at {theirs:?} in the fresh process");
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lines(text: &[&str]) -> Vec<String> {
        text.iter().map(|line| line.to_string()).collect()
    }

    // STANDALONE DECK

    fn point() -> Point {
        Point {
            commands: lines(&[
                "alter @vvpwr[pwl] = [ 0e0 1.2e0 1 1.2e0 ]",
                "alter cload_y = 1e-14",
                "alter @va[pwl] = [ 0e0 0e0 5e-11 0e0 1e-10 1.2e0 1 1.2e0 ]",
                "tran 1e-12 1e-9 0 1e-12",
            ]),
            stop: Some(1e-9),
            probes: vec![
                Probe::Crossings { vector: "a".to_string(), levels: vec![0.6] },
                Probe::Crossings { vector: "y".to_string(), levels: vec![0.6] },
            ],
        }
    }

    fn deck() -> Vec<String> {
        lines(&["* bench", "xdut a y vpwr vgnd inv", "cload_y y 0 1e-15", ".end"])
    }

    #[test]
    fn a_standalone_deck_sends_every_command_in_order_and_quits_at_the_end() {
        let point = point();
        let text = standalone_deck(&deck(), &point, "point.raw").unwrap();
        let deck_lines: Vec<&str> = text.lines().collect();
        assert_eq!(&deck_lines[..3], &["* bench", "xdut a y vpwr vgnd inv", "cload_y y 0 1e-15"]);
        let control = deck_lines.iter().position(|line| *line == ".control").unwrap();
        let mut last = control;
        for command in &point.commands {
            let position = deck_lines.iter().position(|line| line == command).unwrap();
            assert!(position > last, "{command} out of order");
            last = position;
        }
        assert_eq!(
            &deck_lines[last + 1..],
            &["rusage accept", "set filetype=binary", "write point.raw a y", "quit", ".endc", ".end"]
        );
        assert_eq!(deck_lines.iter().filter(|line| line.eq_ignore_ascii_case(".end")).count(), 1);
    }

    #[test]
    fn a_standalone_deck_needs_an_ended_deck_and_crossings() {
        assert!(standalone_deck(&deck()[..3], &point(), "point.raw").is_err());
        assert!(standalone_deck(&[], &point(), "point.raw").is_err());
        let mut charge = point();
        charge.probes.push(Probe::Integral { vector: "va#branch".to_string(), from: 0.0, to: 1e-9 });
        assert!(standalone_deck(&deck(), &charge, "point.raw").is_err());
    }

    // ANALYSIS TIME

    #[test]
    fn the_analysis_time_is_read_from_its_line() {
        let batch = lines(&["No. of Data Rows : 419", "Total analysis time (seconds) = 0.0151394", "ngspice-45 done"]);
        assert_eq!(analysis_seconds(&batch).unwrap(), 0.0151394);
        let shared = lines(&["stdout Total analysis time (seconds) = 1.25E-02", "stdout Accepted timepoints = 419"]);
        assert_eq!(analysis_seconds(&shared).unwrap(), 0.0125);
        assert_eq!(accepted_points(&shared).unwrap(), 419);
    }

    #[test]
    fn a_garbled_analysis_time_fails() {
        for garbled in [
            "Total analysis time (seconds) = 0.01x5",
            "Total analysis time (seconds) = ",
            "Total analysis time (seconds) 0.0151394",
            "Total analysis time (seconds) = nan",
            "Total analysis time (seconds) = -0.01",
        ] {
            assert!(analysis_seconds(&lines(&[garbled])).is_err(), "{garbled}");
        }
        assert!(accepted_points(&lines(&["Accepted timepoints = 41.5"])).is_err());
    }

    #[test]
    fn a_missing_or_repeated_analysis_time_fails() {
        assert!(analysis_seconds(&lines(&["Transient analysis time = 0.0151394", "ngspice-45 done"])).is_err());
        assert!(analysis_seconds(&[]).is_err());
        let twice = lines(&["Total analysis time (seconds) = 0.01", "Total analysis time (seconds) = 0.02"]);
        assert!(analysis_seconds(&twice).is_err());
    }

    // RAW FILE

    fn raw(flags: &str, points: usize, values: &[f64]) -> Vec<u8> {
        let mut bytes = format!(
            "Title: * bench\nDate: today\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: 2\nNo. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(y)\tvoltage\nBinary:\n"
        )
        .into_bytes();
        for value in values {
            bytes.extend_from_slice(&value.to_ne_bytes());
        }
        bytes
    }

    #[test]
    fn a_raw_file_gives_back_every_vector() {
        let vectors = read_raw(&raw("real", 3, &[0.0, 1.2, 1e-12, 0.6, 2e-12, 0.0])).unwrap();
        assert_eq!(vectors[0], ("time".to_string(), vec![0.0, 1e-12, 2e-12]));
        assert_eq!(vectors[1], ("v(y)".to_string(), vec![1.2, 0.6, 0.0]));
    }

    #[test]
    fn a_short_complex_or_headless_raw_file_fails() {
        assert!(read_raw(&raw("real", 3, &[0.0, 1.2, 1e-12, 0.6, 2e-12])).is_err());
        assert!(read_raw(&raw("real", 2, &[0.0, 1.2, 1e-12, 0.6, 2e-12, 0.0])).is_err());
        assert!(read_raw(&raw("complex", 3, &[0.0, 1.2, 1e-12, 0.6, 2e-12, 0.0])).is_err());
        let bytes = raw("real", 3, &[0.0, 1.2, 1e-12, 0.6, 2e-12, 0.0]);
        let text = String::from_utf8_lossy(&bytes).replace("No. Points: 3\n", "");
        assert!(read_raw(text.as_bytes()).is_err());
        assert!(read_raw(b"Title: * bench\n").is_err());
    }

    // TABLE

    #[test]
    fn the_table_gives_means_ratios_and_ranges() {
        let timed = |session: f64, fresh: f64, analysis: f64| Timed {
            session_seconds: session,
            fresh_seconds: fresh,
            analysis_seconds: analysis,
            session: observation(400, &[1e-10]),
            fresh: observation(400, &[1e-10]),
        };
        let mut report = Report {
            cell: "sky130_fd_sc_hd__inv_1".to_string(),
            corner: "tt_025C_1v20".to_string(),
            arc: "A to Y (negative_unate)".to_string(),
            ngspice_version: "ngspice-45".to_string(),
            load_seconds: 6.5,
            points: vec![timed(0.010, 7.0, 0.008), timed(0.014, 9.0, 0.012)],
        };
        let text = report.table();
        assert!(text.contains("| 2 | 12.00 | 8000.0 | 10.00 | 667 | 1.20 |"), "{text}");
        assert!(text.contains("the session took 10.00 to 14.00 ms, a fresh process 7000.0 to 9000.0 ms"), "{text}");
        report.points.reverse();
        assert!(report.table().contains("the session took 10.00 to 14.00 ms, a fresh process 7000.0 to 9000.0 ms"));
    }

    // AGREEMENT

    fn observation(time_points: usize, times: &[f64]) -> Observation {
        let crossings = times.iter().map(|&time| Crossing { time, edge: Edge::Rise }).collect();
        Observation { readings: vec![Reading::Crossings(vec![crossings])], time_points }
    }

    #[test]
    fn equal_runs_agree() {
        assert!(compare(&observation(419, &[1e-10, 3e-10]), &observation(419, &[1e-10, 3e-10])).is_ok());
    }

    #[test]
    fn runs_apart_by_a_time_point_or_a_bit_disagree_either_way() {
        let base = observation(419, &[1e-10, 3e-10]);
        let next = f64::from_bits(3e-10f64.to_bits() + 1);
        for other in [observation(420, &[1e-10, 3e-10]), observation(419, &[1e-10, next]), observation(419, &[1e-10])] {
            assert!(compare(&base, &other).is_err());
            assert!(compare(&other, &base).is_err());
        }
        let mut falling = base.clone();
        falling.readings = vec![Reading::Crossings(vec![vec![
            Crossing { time: 1e-10, edge: Edge::Fall },
            Crossing { time: 3e-10, edge: Edge::Rise },
        ]])];
        assert!(compare(&base, &falling).is_err());
    }
}
