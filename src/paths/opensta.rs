use std::path::{Path, PathBuf};

use crate::error::{Context, Result};
use crate::fail;
use crate::model::Edge;
use crate::nets::opensta::{run_script, LOG_FILE};
use crate::paths::case::{sibling, PathCase, INPUT, OUTPUT};

pub const CALCULATORS: [&str; 3] = ["dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi"];

const SCRIPT: &str = include_str!("../../tcl/paths.tcl");
const PROGRAM: &str = "sta";

const HEADER_FILE: &str = "case.tcl";
const SCRIPT_FILE: &str = "paths.tcl";

const UNITS: &str = "units";
const CHECKS: &str = "checks";
const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

/// OpenSTA's worst path from `in` to `out` for one calculator and input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct StaPath {
    pub calculator: String,
    pub input_edge: Edge,
    pub end_edge: Edge,
    /// At each stage's input pin in order, then at `out`, from the arrival at `in`, in s.
    pub arrivals: Vec<f64>,
    /// Liberty transitions at the same pins, in s.
    pub slews: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaRun {
    /// In the order of CALCULATORS, rise before fall.
    pub paths: Vec<StaPath>,
    /// Every line OpenSTA printed that starts with Warning or Error.
    pub warnings: Vec<String>,
    /// Every violator line of report_check_types.
    pub violations: Vec<String>,
}

// RUNNING

/// Times the path case with each of OpenSTA's calculators in `folder`, which keeps the header
/// `case.tcl`, the script `paths.tcl` and OpenSTA's output `sta.log`.
pub fn time_case(liberty: &Path, case_file: &Path, folder: &Path) -> Result<StaRun> {
    time_case_with(PROGRAM, liberty, case_file, folder)
}

/// As time_case, with OpenSTA started as `program`.
pub fn time_case_with(program: &str, liberty: &Path, case_file: &Path, folder: &Path) -> Result<StaRun> {
    let case = PathCase::read(case_file)?;
    let log = folder.join(LOG_FILE);
    let within = || format!("OpenSTA on path case {} (see {})", case.name, log.display());

    let header = header(&case, liberty, case_file).context(within)?;
    std::fs::create_dir_all(folder).context(|| format!("creating {}", folder.display()))?;
    for (name, text) in [(HEADER_FILE, header.as_str()), (SCRIPT_FILE, SCRIPT)] {
        let path = folder.join(name);
        std::fs::write(&path, text).context(|| format!("writing {}", path.display()))?;
    }

    let (printed, complained) = run_script(program, folder, SCRIPT_FILE).context(within)?;
    let printed = printed + &complained;
    parse(&printed, &case).context(within)
}

/// The `set` lines that paths.tcl reads. The netlist, SPEF and SDC stand beside the case file.
fn header(case: &PathCase, liberty: &Path, case_file: &Path) -> Result<String> {
    let mut text = format!("set liberty {}\n", tcl_word(&absolute(liberty)?)?);
    text.push_str(&format!("set verilog {}\n", tcl_word(&absolute(&sibling(case_file, "v"))?)?));
    if !case.name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_') {
        fail!("path case name '{}' is not a plain identifier", case.name);
    }
    text.push_str(&format!("set design {}\n", case.name));
    text.push_str(&format!("set spef {}\n", tcl_word(&absolute(&sibling(case_file, "spef"))?)?));
    text.push_str(&format!("set sdc {}\n", tcl_word(&absolute(&sibling(case_file, "sdc"))?)?));
    Ok(text)
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).context(|| format!("finding {}", path.display()))
}

/// A path as one braced Tcl word.
fn tcl_word(path: &Path) -> Result<String> {
    let Some(text) = path.to_str() else {
        fail!("{} is no UTF-8 path", path.display());
    };
    if text.contains(['{', '}', '\\']) {
        fail!("{text} holds a brace or backslash, which the Tcl header cannot quote");
    }
    Ok(format!("{{{text}}}"))
}

// OUTPUT

/// Reads OpenSTA's output, stdout and stderr, of paths.tcl on `case`. Warning lines inside a
/// block are passed over, and every other line there must be one the report is known to hold.
pub fn parse(printed: &str, case: &PathCase) -> Result<StaRun> {
    let lines: Vec<&str> = printed.lines().map(str::trim_end).collect();
    let warnings = lines
        .iter()
        .filter(|line| line.starts_with("Warning") || line.starts_with("Error"))
        .map(|line| line.to_string())
        .collect();

    // Known blocks only
    let mut names = vec![UNITS.to_string(), CHECKS.to_string()];
    for calculator in CALCULATORS {
        names.extend(EDGES.iter().map(|edge| path_block(calculator, *edge)));
    }
    for (offset, line) in lines.iter().enumerate() {
        if let Some(name) = line.strip_prefix("begin ") {
            if !names.iter().any(|known| known == name) {
                fail!("line {} of OpenSTA's output begins an unknown block '{name}'", offset + 1);
            }
        }
    }

    let (first, units) = block(&lines, UNITS)?;
    let scale = time_scale(first, units)?;

    let mut paths = Vec::with_capacity(CALCULATORS.len() * EDGES.len());
    for calculator in CALCULATORS {
        for edge in EDGES {
            let name = path_block(calculator, edge);
            let (first, report) = block(&lines, &name)?;
            let path = path(first, report, case, scale).context(|| format!("block '{name}'"))?;
            if path.input_edge != edge {
                fail!("block '{name}': the path starts with a {} edge at {INPUT}", path.input_edge.word());
            }
            paths.push(StaPath { calculator: calculator.to_string(), ..path });
        }
    }

    let (first, checks) = block(&lines, CHECKS)?;
    let violations = violations(first, checks)?;
    Ok(StaRun { paths, warnings, violations })
}

fn path_block(calculator: &str, edge: Edge) -> String {
    format!("path {calculator} {}", edge.word())
}

/// The lines between `begin NAME` and `end NAME`, with the line number of the first of them.
fn block<'a>(lines: &'a [&'a str], name: &str) -> Result<(usize, &'a [&'a str])> {
    let begin = format!("begin {name}");
    let end = format!("end {name}");
    let begins: Vec<usize> = (0..lines.len()).filter(|&offset| lines[offset] == begin).collect();
    let start = match begins.as_slice() {
        [offset] => offset + 1,
        [] => fail!("OpenSTA printed no line '{begin}'"),
        _ => fail!("OpenSTA printed '{begin}' {} times", begins.len()),
    };
    let Some(length) = lines[start..].iter().position(|line| *line == end) else {
        fail!("OpenSTA printed no line '{end}' after line {start}");
    };
    let inside = &lines[start..start + length];
    if let Some(offset) = inside.iter().position(|line| line.starts_with("begin ") || line.starts_with("end ")) {
        fail!("line {} of OpenSTA's output, '{}', stands inside block '{name}'", start + offset + 1, inside[offset]);
    }
    Ok((start + 1, inside))
}

/// Seconds per time unit of the report_units block.
fn time_scale(first: usize, lines: &[&str]) -> Result<f64> {
    let mut scale = None;
    for (offset, line) in lines.iter().enumerate() {
        let number = first + offset;
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [] => {}
            _ if line.starts_with("Warning") => {}
            ["time", unit] => {
                let seconds = seconds(unit).context(|| format!("line {number} of OpenSTA's output"))?;
                if scale.replace(seconds).is_some() {
                    fail!("line {number} of OpenSTA's output gives the time unit a second time");
                }
            }
            [_, _] => {}
            _ => fail!("line {number} of OpenSTA's output: unparsed line '{line}'"),
        }
    }
    match scale {
        Some(scale) => Ok(scale),
        None => fail!("OpenSTA's units at line {first} give no time unit"),
    }
}

/// A unit such as `1ns` or `10ps` in seconds.
fn seconds(unit: &str) -> Result<f64> {
    let split = unit.find(|character: char| character.is_ascii_alphabetic()).unwrap_or(unit.len());
    let (number, suffix) = unit.split_at(split);
    let scale = match suffix {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        _ => fail!("unknown time unit '{unit}'"),
    };
    match number.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value * scale),
        _ => fail!("unknown time unit '{unit}'"),
    }
}

/// One pin of a reported path, times in the library's unit.
#[derive(Debug, Clone, PartialEq)]
struct Point {
    name: String,
    edge: Edge,
    time: f64,
    slew: f64,
}

#[derive(Debug, Clone, PartialEq)]
enum Row {
    Other,
    Start(String),
    End(String),
    Point(Point),
    Arrival(f64),
    NoPath,
}

/// One line of a report_checks path.
fn row(line: &str) -> Result<Row> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let row = match words.as_slice() {
        [] => Row::Other,
        ["Startpoint:", name, ..] => Row::Start(name.to_string()),
        ["Endpoint:", name, ..] => Row::End(name.to_string()),
        ["Path", "Group:", _]
        | ["Path", "Type:", "max"]
        | ["Cap", "Slew", "Delay", "Time", "Description"]
        | ["(Path", "is", "unconstrained)"] => Row::Other,
        [dashes] if dashes.chars().all(|character| character == '-') => Row::Other,
        ["No", "paths", "found."] => Row::NoPath,
        [time, "data", "arrival", "time"] => Row::Arrival(number(time, line)?),
        [delay, time, edge, "input", "external", "delay"] => {
            number(delay, line)?;
            number(time, line)?;
            edge_of(edge, line)?;
            Row::Other
        }
        _ => Row::Point(point(&words, line)?),
    };
    Ok(row)
}

/// `[CAP] SLEW DELAY TIME EDGE PIN (CELL)`
fn point(words: &[&str], line: &str) -> Result<Point> {
    let Some(position) = words.iter().position(|word| *word == "^" || *word == "v") else {
        fail!("unparsed line '{line}'");
    };
    let numbers = &words[..position];
    let described = &words[position + 1..];
    let cell = described.get(1).is_some_and(|word| word.starts_with('(') && word.ends_with(')'));
    if !(numbers.len() == 3 || numbers.len() == 4) || described.len() != 2 || !cell {
        fail!("unparsed line '{line}'");
    }

    let mut values = Vec::with_capacity(numbers.len());
    for text in numbers {
        values.push(number(text, line)?);
    }
    let slew = values[values.len() - 3];
    if slew <= 0.0 {
        fail!("slew {slew} in '{line}' is not positive");
    }
    Ok(Point {
        name: described[0].to_string(),
        edge: edge_of(words[position], line)?,
        time: values[values.len() - 1],
        slew,
    })
}

fn number(text: &str, line: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => fail!("'{text}' in '{line}' is not a finite number"),
    }
}

fn edge_of(text: &str, line: &str) -> Result<Edge> {
    match text {
        "^" => Ok(Edge::Rise),
        "v" => Ok(Edge::Fall),
        _ => fail!("unknown edge '{text}' in '{line}'"),
    }
}

/// The path of one report_checks block, through `in`, each stage's input and output pin and
/// `out`, with times scaled to seconds. The calculator is left empty.
fn path(first: usize, lines: &[&str], case: &PathCase, scale: f64) -> Result<StaPath> {
    let mut start = None;
    let mut end = None;
    let mut arrival = None;
    let mut points: Vec<Point> = Vec::new();
    for (offset, line) in lines.iter().enumerate() {
        if line.starts_with("Warning") {
            continue;
        }
        let number = first + offset;
        let twice = || format!("line {number} of OpenSTA's output repeats '{}'", line.trim());
        match row(line).context(|| format!("line {number} of OpenSTA's output"))? {
            Row::Other => {}
            Row::Start(name) => {
                if start.replace(name).is_some() {
                    fail!("{}", twice());
                }
            }
            Row::End(name) => {
                if end.replace(name).is_some() {
                    fail!("{}", twice());
                }
            }
            Row::Arrival(time) => {
                if arrival.replace(time).is_some() {
                    fail!("{}", twice());
                }
            }
            Row::Point(point) => points.push(point),
            Row::NoPath => fail!("line {number} of OpenSTA's output: no path from {INPUT} to {OUTPUT}"),
        }
    }

    // Start, end and pins
    match start {
        Some(name) if name == INPUT => {}
        Some(name) => fail!("the path starts at {name}, not at {INPUT}"),
        None => fail!("the report names no start point"),
    }
    match end {
        Some(name) if name == OUTPUT => {}
        Some(name) => fail!("the path ends at {name}, not at {OUTPUT}"),
        None => fail!("the report names no end point"),
    }
    let mut expected = vec![INPUT.to_string()];
    for stage in &case.stages {
        expected.push(format!("{}/{}", stage.instance, stage.input));
        expected.push(format!("{}/{}", stage.instance, stage.output));
    }
    expected.push(OUTPUT.to_string());
    let names: Vec<&str> = points.iter().map(|point| point.name.as_str()).collect();
    if names != expected {
        fail!("the path runs through '{}', not through '{}'", names.join(" "), expected.join(" "));
    }

    // Arrival at the end
    let last = &points[points.len() - 1];
    match arrival {
        Some(time) if time == last.time => {}
        Some(time) => fail!("the data arrival time {time} is not the time {} at {OUTPUT}", last.time),
        None => fail!("the report gives no data arrival time"),
    }

    // Stage inputs and the output port
    let origin = points[0].time;
    let pins: Vec<&Point> = points.iter().skip(1).step_by(2).collect();
    Ok(StaPath {
        calculator: String::new(),
        input_edge: points[0].edge,
        end_edge: last.edge,
        arrivals: pins.iter().map(|point| (point.time - origin) * scale).collect(),
        slews: pins.iter().map(|point| point.slew * scale).collect(),
    })
}

/// The violator lines of report_check_types.
fn violations(first: usize, lines: &[&str]) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for (offset, line) in lines.iter().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [] => {}
            _ if line.starts_with("Warning") => {}
            [.., "(VIOLATED)"] => found.push(line.trim().to_string()),
            ["max", "slew"] | ["max", "capacitance"] | ["Pin", "Limit", _, "Slack"] => {}
            [dashes] if dashes.chars().all(|character| character == '-') => {}
            _ => fail!("line {} of OpenSTA's output: unparsed line '{line}'", first + offset),
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn failure<T: std::fmt::Debug>(result: Result<T>) -> String {
        match result {
            Ok(value) => panic!("read {value:?}"),
            Err(error) => error.0,
        }
    }

    // UNITS

    #[test]
    fn a_time_unit_is_read_with_its_number() {
        assert!((seconds("1ns").unwrap() - 1e-9).abs() < 1e-24);
        assert!((seconds("10ps").unwrap() - 1e-11).abs() < 1e-26);
        assert!((seconds("1fs").unwrap() - 1e-15).abs() < 1e-30);
        assert!((seconds("1us").unwrap() - 1e-6).abs() < 1e-21);
        for unit in ["1xs", "ns", "0ns", "-1ns", "1", "1nsec", "1e-9s", ""] {
            assert!(failure(seconds(unit)).contains("unknown time unit"), "{unit}");
        }
    }

    #[test]
    fn the_units_block_needs_one_time_line() {
        let block = [" time 1ps", " capacitance 1pF", ""];
        assert!((time_scale(10, &block).unwrap() - 1e-12).abs() < 1e-27);
        assert!(failure(time_scale(10, &block[1..])).contains("units at line 10 give no time unit"));
        assert!(failure(time_scale(10, &[" time 1ns", " time 1ns"])).contains("line 11"));
        assert!(failure(time_scale(10, &[" time 1ns", " time is 1ns"])).contains("line 11"));
    }

    // ROWS

    #[test]
    fn a_pin_line_gives_its_name_edge_time_and_slew() {
        let line = "   0.027116    0.508077    0.505176    0.505183 v stage1/Y (sky130_fd_sc_hd__mux2i_1)";
        let expected = Point { name: "stage1/Y".to_string(), edge: Edge::Fall, time: 0.505183, slew: 0.508077 };
        assert_eq!(row(line).unwrap(), Row::Point(expected));

        let line = "               0.509283    0.020587    0.525770 ^ stage2/S (sky130_fd_sc_hd__mux2i_1)";
        let expected = Point { name: "stage2/S".to_string(), edge: Edge::Rise, time: 0.525770, slew: 0.509283 };
        assert_eq!(row(line).unwrap(), Row::Point(expected));

        assert_eq!(row("                 1.417335   data arrival time").unwrap(), Row::Arrival(1.417335));
        assert_eq!(row("Startpoint: in (input port)").unwrap(), Row::Start("in".to_string()));
        assert_eq!(row("No paths found.").unwrap(), Row::NoPath);
    }

    #[test]
    fn a_garbled_pin_line_fails() {
        let line = "               0.509283    0.020587    0.525770 ^ stage2/S (sky130_fd_sc_hd__mux2i_1)";
        for garbled in [
            line.replace(" ^ ", " r "),
            line.replace("0.525770", "nan"),
            line.replace("0.525770", "0.525770ns"),
            line.replace("0.509283", "0.000000"),
            line.replace("0.509283    ", ""),
            line.replace(" (sky130_fd_sc_hd__mux2i_1)", ""),
            format!("{line} extra"),
            "Info: something else".to_string(),
        ] {
            assert!(row(&garbled).is_err(), "{garbled}");
        }
    }

    // HEADER

    #[test]
    fn a_path_with_a_brace_cannot_stand_in_the_header() {
        assert_eq!(tcl_word(Path::new("/a b/c.lib")).unwrap(), "{/a b/c.lib}");
        assert!(failure(tcl_word(Path::new("/a{b}/c.lib"))).contains("brace"));
    }
}
