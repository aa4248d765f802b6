use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::{Context, Result};
use crate::fail;
use crate::liberty::parser::{self, Group};
use crate::model::Edge;
use crate::nets::case::NetCase;

pub const CALCULATORS: [&str; 3] = ["dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi"];

const SCRIPT: &str = include_str!("../../tcl/nets.tcl");
const PROGRAM: &str = "sta";
const STIMULUS: &str = "stimulus";

const NETLIST_FILE: &str = "case.v";
const CONSTRAINTS_FILE: &str = "case.sdc";
const HEADER_FILE: &str = "case.tcl";
const SCRIPT_FILE: &str = "nets.tcl";
/// OpenSTA's output in a run's folder, stdout then stderr.
pub const LOG_FILE: &str = "sta.log";

const BEGIN: &str = "timings begin";
const END: &str = "timings end";

/// OpenSTA's timing of one receiver pin for one calculator and input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct StaTiming {
    pub calculator: String,
    pub input_edge: Edge,
    /// INSTANCE:PIN, as the SPEF names it.
    pub pin: String,
    /// From the driver's input 50% crossing to its output 50% crossing, in s.
    pub driver_delay: f64,
    /// From the driver's input 50% crossing to the receiver pin's, in s.
    pub delay: f64,
    /// Liberty transition at the receiver pin, in s.
    pub slew: f64,
}

impl StaTiming {
    pub fn wire_delay(&self) -> f64 {
        self.delay - self.driver_delay
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaRun {
    pub timings: Vec<StaTiming>,
    /// Every line OpenSTA printed that starts with Warning or Error.
    pub warnings: Vec<String>,
}

// RUNNING

/// Times the case with each of OpenSTA's calculators in `folder`, which keeps the netlist
/// `case.v`, the constraints `case.sdc`, the header `case.tcl`, the script `nets.tcl` and
/// OpenSTA's output `sta.log`.
pub fn time_case(liberty: &Path, case: &NetCase, spef: &Path, folder: &Path) -> Result<StaRun> {
    let text = std::fs::read_to_string(liberty).context(|| format!("reading {}", liberty.display()))?;
    let library = parser::parse(&text).context(|| format!("reading {}", liberty.display()))?;
    let netlist = netlist(case, &library)?;
    let constraints = constraints(case, &library)?;

    let liberty = absolute(liberty)?;
    let spef = absolute(spef)?;
    let header = header(case, &liberty, &spef)?;

    std::fs::create_dir_all(folder).context(|| format!("creating {}", folder.display()))?;
    for (name, text) in [
        (NETLIST_FILE, netlist.as_str()),
        (CONSTRAINTS_FILE, constraints.as_str()),
        (HEADER_FILE, header.as_str()),
        (SCRIPT_FILE, SCRIPT),
    ] {
        let path = folder.join(name);
        std::fs::write(&path, text).context(|| format!("writing {}", path.display()))?;
    }

    let (printed, complained) = run_script(PROGRAM, folder, SCRIPT_FILE)?;
    let warnings = printed
        .lines()
        .chain(complained.lines())
        .filter(|line| line.starts_with("Warning") || line.starts_with("Error"))
        .map(str::to_string)
        .collect();
    let timings = parse(&printed, case)
        .context(|| format!("OpenSTA on net case {} (see {})", case.name, folder.join(LOG_FILE).display()))?;
    Ok(StaRun { timings, warnings })
}

/// Runs the script in `folder`, writes the log and returns what the program printed on stdout
/// and on stderr.
pub fn run_script(program: &str, folder: &Path, script: &str) -> Result<(String, String)> {
    let output = Command::new(program)
        .args(["-no_init", "-no_splash", "-exit", script])
        .current_dir(folder)
        .output()
        .context(|| format!("starting OpenSTA ({program}) in {}", folder.display()))?;
    let printed = String::from_utf8_lossy(&output.stdout).to_string();
    let complained = String::from_utf8_lossy(&output.stderr).to_string();
    let log = folder.join(LOG_FILE);
    std::fs::write(&log, format!("{printed}{complained}")).context(|| format!("writing {}", log.display()))?;

    if !output.status.success() {
        let errors: Vec<&str> =
            printed.lines().chain(complained.lines()).filter(|line| line.starts_with("Error")).collect();
        fail!("OpenSTA ({program}) ended with {} (see {}): {}", output.status, log.display(), errors.join(" | "));
    }
    Ok((printed, complained))
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).context(|| format!("finding {}", path.display()))
}

// OUTPUT

/// The timings between OpenSTA's `timings begin` and `timings end` lines, in the order of
/// CALCULATORS, then rise before fall, then the case's receivers. Warnings inside the block are
/// passed over. Every other line there must be a timing, and every calculator, edge and
/// receiver pin must have exactly one.
pub fn parse(printed: &str, case: &NetCase) -> Result<Vec<StaTiming>> {
    let lines: Vec<&str> = printed.lines().map(str::trim_end).collect();
    let begins: Vec<usize> = (0..lines.len()).filter(|&number| lines[number] == BEGIN).collect();
    let begin = match begins.as_slice() {
        [begin] => *begin,
        [] => fail!("OpenSTA printed no line '{BEGIN}'"),
        _ => fail!("OpenSTA printed '{BEGIN}' {} times", begins.len()),
    };
    let Some(length) = lines[begin + 1..].iter().position(|line| *line == END) else {
        fail!("OpenSTA printed no line '{END}' after line {}", begin + 1);
    };

    let pins = case.receiver_pins();
    let mut found: BTreeMap<(usize, Edge, usize), StaTiming> = BTreeMap::new();
    for (offset, line) in lines[begin + 1..begin + 1 + length].iter().enumerate() {
        if line.starts_with("Warning") {
            continue;
        }
        let number = begin + 2 + offset;
        let (key, timing) = timing(line, &pins).context(|| format!("line {number} of OpenSTA's output"))?;
        if found.insert(key, timing).is_some() {
            fail!("line {number} of OpenSTA's output times {} a second time", key_words(key, &pins));
        }
    }

    let mut timings = Vec::with_capacity(found.len());
    for calculator in 0..CALCULATORS.len() {
        for edge in [Edge::Rise, Edge::Fall] {
            for pin in 0..pins.len() {
                match found.remove(&(calculator, edge, pin)) {
                    Some(timing) => timings.push(timing),
                    None => fail!("OpenSTA gave no timing for {}", key_words((calculator, edge, pin), &pins)),
                }
            }
        }
    }
    Ok(timings)
}

fn key_words((calculator, edge, pin): (usize, Edge, usize), pins: &[String]) -> String {
    format!("{} with a {} input at {}", CALCULATORS[calculator], edge.word(), pins[pin])
}

/// One line `timing CALCULATOR EDGE PIN INPUT DRIVER ARRIVAL SLEW`, arrivals in s.
fn timing(line: &str, pins: &[String]) -> Result<((usize, Edge, usize), StaTiming)> {
    let fields: Vec<&str> = line.split_whitespace().collect();
    let ["timing", calculator, edge, pin, input, driver, arrival, slew] = fields.as_slice() else {
        fail!("unparsed line '{line}'");
    };

    let Some(calculator_number) = CALCULATORS.iter().position(|name| name == calculator) else {
        fail!("unknown calculator {calculator} in '{line}'");
    };
    let edge = match *edge {
        "rise" => Edge::Rise,
        "fall" => Edge::Fall,
        other => fail!("unknown edge {other} in '{line}'"),
    };
    let Some(pin_number) = pins.iter().position(|name| name == pin) else {
        fail!("{pin} in '{line}' is no receiver pin of the case");
    };

    let time = |text: &str| -> Result<f64> {
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => fail!("'{text}' in '{line}' is not a finite time"),
        }
    };
    let input = time(input)?;
    let driver = time(driver)?;
    let arrival = time(arrival)?;
    let slew = time(slew)?;
    if slew <= 0.0 {
        fail!("slew {slew} in '{line}' is not positive");
    }

    let timing = StaTiming {
        calculator: calculator.to_string(),
        input_edge: edge,
        pin: pin.to_string(),
        driver_delay: driver - input,
        delay: arrival - input,
        slew,
    };
    Ok(((calculator_number, edge, pin_number), timing))
}

// NETLIST

struct Design {
    inputs: Vec<String>,
    outputs: Vec<String>,
    /// Ports that hold side inputs, with their levels.
    held: Vec<(String, bool)>,
    instances: Vec<Instance>,
}

struct Instance {
    cell: String,
    name: String,
    /// Pins with their signals.
    connections: Vec<(String, String)>,
}

/// The case's Verilog module, named after the case. The input port `stimulus` drives the
/// driver's switching input, each side input has an input port INSTANCE_PIN, each output other
/// than the driver's has an output port INSTANCE_PIN, and the driver's output is the net
/// `case.net`.
pub fn netlist(case: &NetCase, library: &Group) -> Result<String> {
    let design = design(case, library)?;

    let ports: Vec<&str> = design.inputs.iter().chain(&design.outputs).map(String::as_str).collect();
    let mut text = format!("module {} ({});\n", case.name, ports.join(", "));
    for port in &design.inputs {
        text.push_str(&format!("  input {port};\n"));
    }
    for port in &design.outputs {
        text.push_str(&format!("  output {port};\n"));
    }
    text.push_str(&format!("  wire {};\n\n", case.net));

    for instance in &design.instances {
        let connections: Vec<String> =
            instance.connections.iter().map(|(pin, signal)| format!(".{pin}({signal})")).collect();
        text.push_str(&format!("  {} {} ({});\n", instance.cell, instance.name, connections.join(", ")));
    }
    text.push_str("endmodule\n");
    Ok(text)
}

/// The case's SDC: the input transition of `stimulus` in the Liberty's time unit, and the level
/// of each side input's port.
pub fn constraints(case: &NetCase, library: &Group) -> Result<String> {
    let design = design(case, library)?;
    let transition = case.transition_ps / time_unit_ps(library)?;

    let mut text = format!("set_input_transition {transition} [get_ports {STIMULUS}]\n");
    for (port, high) in &design.held {
        text.push_str(&format!("set_case_analysis {} [get_ports {port}]\n", u8::from(*high)));
    }
    Ok(text)
}

fn design(case: &NetCase, library: &Group) -> Result<Design> {
    let mut design =
        Design { inputs: vec![STIMULUS.to_string()], outputs: Vec::new(), held: Vec::new(), instances: Vec::new() };

    identifier(&case.name, "case name", case)?;
    identifier(&case.net, "net", case)?;
    let driver = &case.driver;
    connect(
        library,
        case,
        (&driver.cell, &driver.instance),
        (&driver.input, STIMULUS),
        Some((&driver.output, &case.net)),
        &driver.side,
        &mut design,
    )?;
    for receiver in &case.receivers {
        connect(
            library,
            case,
            (&receiver.cell, &receiver.instance),
            (&receiver.pin, &case.net),
            None,
            &receiver.side,
            &mut design,
        )?;
    }

    // Unique names
    let mut names = BTreeSet::from([case.net.as_str()]);
    for port in design.inputs.iter().chain(&design.outputs) {
        if !names.insert(port) {
            fail!("net case {}: the name {port} is given to two signals", case.name);
        }
    }
    Ok(design)
}

/// Adds an instance whose input `switching.0` is on the signal `switching.1`, whose output
/// `driven.0`, if any, drives `driven.1`, and whose other inputs are held at `side`.
fn connect(
    library: &Group,
    case: &NetCase,
    (cell, instance): (&str, &str),
    switching: (&str, &str),
    driven: Option<(&str, &str)>,
    side: &BTreeMap<String, bool>,
    design: &mut Design,
) -> Result<()> {
    identifier(instance, "instance", case)?;
    let pins = cell_pins(library, cell)?;
    let inputs: Vec<&str> =
        pins.iter().filter(|(_, direction)| direction == "input").map(|(pin, _)| pin.as_str()).collect();
    let outputs: Vec<&str> =
        pins.iter().filter(|(_, direction)| direction == "output").map(|(pin, _)| pin.as_str()).collect();

    // Pins the case names
    if !inputs.contains(&switching.0) {
        fail!("net case {}: {} is no input of {cell}, which {instance} is", case.name, switching.0);
    }
    if let Some((output, _)) = driven {
        if !outputs.contains(&output) {
            fail!("net case {}: {output} is no output of {cell}, which {instance} is", case.name);
        }
    }
    for pin in side.keys() {
        if pin == switching.0 || !inputs.contains(&pin.as_str()) {
            fail!("net case {}: {instance} holds {pin}, which is no side input of {cell}", case.name);
        }
    }

    // Connections in the Liberty's pin order
    let mut connections = Vec::new();
    for (pin, direction) in &pins {
        let signal = match (direction.as_str(), driven) {
            ("input", _) if pin.as_str() == switching.0 => switching.1.to_string(),
            ("input", _) => {
                let Some(high) = side.get(pin) else {
                    fail!("net case {}: input {pin} of {instance} ({cell}) is neither switching nor held", case.name);
                };
                let port = format!("{instance}_{pin}");
                design.inputs.push(port.clone());
                design.held.push((port.clone(), *high));
                port
            }
            ("output", Some((output, net))) if pin.as_str() == output => net.to_string(),
            ("output", _) => {
                let port = format!("{instance}_{pin}");
                design.outputs.push(port.clone());
                port
            }
            ("internal", _) => continue,
            (other, _) => {
                fail!("net case {}: pin {pin} of {cell} has direction {other}, which a net case cannot hold", case.name)
            }
        };
        identifier(pin, "pin", case)?;
        connections.push((pin.clone(), signal));
    }
    design.instances.push(Instance { cell: cell.to_string(), name: instance.to_string(), connections });
    Ok(())
}

/// Pins of a Liberty cell with their directions, in the Liberty's order.
fn cell_pins(library: &Group, cell: &str) -> Result<Vec<(String, String)>> {
    let Some(group) = library.groups("cell").find(|group| group.args.first().map(String::as_str) == Some(cell)) else {
        fail!("cell {cell} is not in the Liberty");
    };

    let mut pins = Vec::new();
    for pin in group.groups("pin") {
        let Some(direction) = pin.simple("direction") else {
            fail!("pin {} of {cell} has no direction in the Liberty", pin.args.join(", "));
        };
        for name in &pin.args {
            pins.push((name.clone(), direction.text().to_string()));
        }
    }
    Ok(pins)
}

/// The Liberty's time unit in ps.
fn time_unit_ps(library: &Group) -> Result<f64> {
    let Some(unit) = library.simple("time_unit") else {
        fail!("the Liberty gives no time_unit");
    };
    let text = unit.text().trim();
    let split = text.find(|character: char| character.is_ascii_alphabetic()).unwrap_or(text.len());
    let (number, suffix) = text.split_at(split);
    let scale = match suffix {
        "ps" => 1.0,
        "ns" => 1e3,
        "us" => 1e6,
        _ => fail!("the Liberty's time_unit {text} is not in ps, ns or us"),
    };
    match number.trim().parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value * scale),
        _ => fail!("the Liberty's time_unit {text} has no positive number"),
    }
}

/// Requires a plain Verilog identifier, which Tcl and SDC also take without quoting.
fn identifier(name: &str, what: &str, case: &NetCase) -> Result<()> {
    let mut characters = name.chars();
    let first = characters.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_');
    if !first || !characters.all(|character| character.is_ascii_alphanumeric() || character == '_') {
        fail!("net case {}: {what} '{name}' is not a plain Verilog identifier", case.name);
    }
    Ok(())
}

// HEADER

/// The `set` lines that nets.tcl reads.
fn header(case: &NetCase, liberty: &Path, spef: &Path) -> Result<String> {
    let receivers: Vec<String> =
        case.receivers.iter().map(|receiver| format!("{{{} {}}}", receiver.instance, receiver.pin)).collect();
    let driver = &case.driver;
    Ok(format!(
        "set liberty {}\nset verilog {NETLIST_FILE}\nset design {}\nset spef {}\nset sdc {CONSTRAINTS_FILE}\n\
         set stimulus {STIMULUS}\nset driver {{{} {} {}}}\nset receivers {{{}}}\n",
        tcl_word(liberty)?,
        case.name,
        tcl_word(spef)?,
        driver.instance,
        driver.input,
        driver.output,
        receivers.join(" "),
    ))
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::nets::case::{Driver, Receiver};

    // SETTING UP

    const LIBRARY: &str = r#"
library (test) {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A0&!S) | (!A1&S)"; }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A | !B"; }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "!A"; }
    }
}
"#;

    fn library(time_unit: &str) -> Group {
        parser::parse(&LIBRARY.replace("1ns", time_unit)).unwrap()
    }

    /// A weak driver on two receivers, one of them with a held side input.
    fn case() -> NetCase {
        NetCase {
            name: "tree2_mux2i_1".to_string(),
            corner: "tt_025C_1v20".to_string(),
            net: "n1".to_string(),
            transition_ps: 100.0,
            driver: Driver {
                cell: "sky130_fd_sc_hd__mux2i_1".to_string(),
                instance: "driver".to_string(),
                input: "A1".to_string(),
                output: "Y".to_string(),
                side: BTreeMap::from([("A0".to_string(), false), ("S".to_string(), true)]),
            },
            receivers: vec![
                Receiver {
                    cell: "sky130_fd_sc_hd__nand2_1".to_string(),
                    instance: "load1".to_string(),
                    pin: "A".to_string(),
                    side: BTreeMap::from([("B".to_string(), true)]),
                },
                Receiver {
                    cell: "sky130_fd_sc_hd__inv_1".to_string(),
                    instance: "load2".to_string(),
                    pin: "A".to_string(),
                    side: BTreeMap::new(),
                },
            ],
        }
    }

    /// Every calculator, edge and pin of `case()`, in an order other than the parsed one. The
    /// line of step N has the input at 1 ps, the driver output at 201 + N ps, the receiver pin
    /// at 231 + 2N ps and a slew of 50 + N ps.
    fn printed() -> String {
        let mut lines =
            vec!["Warning: case.v line 3, module sky130_fd_sc_hd__dummy not found.".to_string(), BEGIN.to_string()];
        for (calculator_number, calculator) in CALCULATORS.iter().enumerate().rev() {
            for (pin_number, pin) in ["load1:A", "load2:A"].iter().enumerate() {
                for (edge_number, edge) in ["fall", "rise"].iter().enumerate() {
                    let step = (calculator_number * 4 + pin_number * 2 + edge_number) as f64;
                    let input = 1e-12;
                    let driver = 201e-12 + step * 1e-12;
                    let arrival = 231e-12 + step * 2e-12;
                    let slew = 50e-12 + step * 1e-12;
                    lines.push(format!("timing {calculator} {edge} {pin} {input:e} {driver:e} {arrival:e} {slew:e}"));
                }
            }
        }
        lines.insert(4, "Warning: a warning inside the block.".to_string());
        lines.push(END.to_string());
        lines.push(String::new());
        lines.join("\n")
    }

    fn parse_error(printed: &str) -> String {
        match parse(printed, &case()) {
            Ok(_) => panic!("parsed:\n{printed}"),
            Err(error) => error.0,
        }
    }

    // OUTPUT

    #[test]
    fn every_calculator_edge_and_pin_is_parsed_in_order() {
        let timings = parse(&printed(), &case()).unwrap();

        let keys: Vec<(String, Edge, String)> =
            timings.iter().map(|timing| (timing.calculator.clone(), timing.input_edge, timing.pin.clone())).collect();
        let mut expected = Vec::new();
        for calculator in CALCULATORS {
            for edge in [Edge::Rise, Edge::Fall] {
                for pin in ["load1:A", "load2:A"] {
                    expected.push((calculator.to_string(), edge, pin.to_string()));
                }
            }
        }
        assert_eq!(keys, expected);

        // dmp_ceff_elmore, load2:A, rise is step 3
        let timing = &timings[1];
        assert_eq!(
            (timing.calculator.as_str(), timing.input_edge, timing.pin.as_str()),
            ("dmp_ceff_elmore", Edge::Rise, "load2:A")
        );
        assert!((timing.driver_delay - 203e-12).abs() < 1e-18, "{timing:?}");
        assert!((timing.delay - 236e-12).abs() < 1e-18, "{timing:?}");
        assert!((timing.wire_delay() - 33e-12).abs() < 1e-18, "{timing:?}");
        assert!((timing.slew - 53e-12).abs() < 1e-18, "{timing:?}");

        // arnoldi, load1:A, fall is step 8
        let timing = &timings[10];
        assert_eq!(
            (timing.calculator.as_str(), timing.input_edge, timing.pin.as_str()),
            ("arnoldi", Edge::Fall, "load1:A")
        );
        assert!((timing.driver_delay - 208e-12).abs() < 1e-18, "{timing:?}");
        assert!((timing.delay - 246e-12).abs() < 1e-18, "{timing:?}");
        assert!((timing.wire_delay() - 38e-12).abs() < 1e-18, "{timing:?}");
    }

    #[test]
    fn a_missing_timing_fails_naming_it() {
        let printed = printed().replace("timing arnoldi rise load2:A", "Warning: timing arnoldi rise load2:A");
        let error = parse_error(&printed);
        assert!(error.contains("no timing for arnoldi with a rise input at load2:A"), "{error}");
    }

    #[test]
    fn a_doubled_timing_fails() {
        let line = printed()
            .lines()
            .find(|line| line.starts_with("timing dmp_ceff_two_pole fall load1:A"))
            .unwrap()
            .to_string();
        let printed = printed().replace(END, &format!("{line}\n{END}"));
        let error = parse_error(&printed);
        assert!(error.contains("dmp_ceff_two_pole with a fall input at load1:A a second time"), "{error}");
    }

    #[test]
    fn a_garbled_line_fails_with_its_number() {
        let printed = printed();
        let line = printed.lines().find(|line| line.starts_with("timing dmp_ceff_elmore rise load1:A")).unwrap();
        let number = printed.lines().position(|found| found == line).unwrap() + 1;
        let fields: Vec<&str> = line.split_whitespace().collect();

        let mut garbled = vec![
            line.replace("timing ", "timings "),
            line.replace("dmp_ceff_elmore", "prima"),
            line.replace(" rise ", " up "),
            line.replace("load1:A", "load1:B"),
            line.replace(fields[5], "2.01e-10ps"),
            line.replace(fields[6], "nan"),
            line.replace(fields[6], "inf"),
            line.replace(fields[7], "0"),
            format!("{line} 1e-12"),
            fields[..7].join(" "),
            "Info: something else".to_string(),
        ];
        garbled.push(String::new());
        for replacement in garbled {
            let error = parse_error(&printed.replace(line, &replacement));
            if replacement.is_empty() {
                assert!(error.contains("unparsed line ''"), "{error}");
            }
            assert!(error.contains(&format!("line {number} of OpenSTA's output")), "{replacement}: {error}");
        }
    }

    #[test]
    fn a_missing_or_doubled_block_marker_fails() {
        assert!(parse_error(&printed().replace(BEGIN, "")).contains("no line 'timings begin'"));
        assert!(parse_error(&printed().replace(END, "")).contains("no line 'timings end'"));
        let doubled = format!("{}\n{}", printed(), printed());
        assert!(parse_error(&doubled).contains("'timings begin' 2 times"));
        assert!(parse_error("").contains("no line 'timings begin'"));
    }

    // NETLIST

    #[test]
    fn the_netlist_ties_side_inputs_to_ports_and_leaves_outputs_to_ports() {
        let expected = "\
module tree2_mux2i_1 (stimulus, driver_A0, driver_S, load1_B, load1_Y, load2_Y);
  input stimulus;
  input driver_A0;
  input driver_S;
  input load1_B;
  output load1_Y;
  output load2_Y;
  wire n1;

  sky130_fd_sc_hd__mux2i_1 driver (.A0(driver_A0), .A1(stimulus), .S(driver_S), .Y(n1));
  sky130_fd_sc_hd__nand2_1 load1 (.A(n1), .B(load1_B), .Y(load1_Y));
  sky130_fd_sc_hd__inv_1 load2 (.A(n1), .Y(load2_Y));
endmodule
";
        assert_eq!(netlist(&case(), &library("1ns")).unwrap(), expected);
    }

    #[test]
    fn the_constraints_give_the_transition_in_the_liberty_unit_and_hold_the_side_inputs() {
        let expected = "\
set_input_transition 0.1 [get_ports stimulus]
set_case_analysis 0 [get_ports driver_A0]
set_case_analysis 1 [get_ports driver_S]
set_case_analysis 1 [get_ports load1_B]
";
        assert_eq!(constraints(&case(), &library("1ns")).unwrap(), expected);

        // 100 ps is 10 units of 10 ps
        let text = constraints(&case(), &library("10ps")).unwrap();
        assert!(text.starts_with("set_input_transition 10 [get_ports stimulus]\n"), "{text}");
    }

    #[test]
    fn the_header_names_the_files_and_pins() {
        let text = header(&case(), Path::new("/lib/a.lib"), Path::new("/nets/a b.spef")).unwrap();
        let expected = "\
set liberty {/lib/a.lib}
set verilog case.v
set design tree2_mux2i_1
set spef {/nets/a b.spef}
set sdc case.sdc
set stimulus stimulus
set driver {driver A1 Y}
set receivers {{load1 A} {load2 A}}
";
        assert_eq!(text, expected);
        assert!(header(&case(), Path::new("/lib/{a}.lib"), Path::new("/a.spef")).is_err());
    }

    #[test]
    fn a_case_the_liberty_cannot_build_fails() {
        let failures = |change: &dyn Fn(&mut NetCase), time_unit: &str| -> String {
            let mut case = case();
            change(&mut case);
            let library = library(time_unit);
            match netlist(&case, &library).and_then(|_| constraints(&case, &library)) {
                Ok(text) => panic!("built:\n{text}"),
                Err(error) => error.0,
            }
        };

        let error = failures(&|case| _ = case.receivers[0].side.remove("B"), "1ns");
        assert!(error.contains("input B of load1 (sky130_fd_sc_hd__nand2_1) is neither switching nor held"), "{error}");
        let error = failures(&|case| _ = case.receivers[1].side.insert("B".to_string(), true), "1ns");
        assert!(error.contains("load2 holds B"), "{error}");
        let error = failures(&|case| _ = case.driver.side.insert("A1".to_string(), true), "1ns");
        assert!(error.contains("driver holds A1"), "{error}");
        let error = failures(&|case| case.driver.output = "S".to_string(), "1ns");
        assert!(error.contains("S is no output"), "{error}");
        let error = failures(&|case| case.receivers[0].pin = "Y".to_string(), "1ns");
        assert!(error.contains("Y is no input"), "{error}");
        let error = failures(&|case| case.receivers[1].cell = "sky130_fd_sc_hd__buf_8".to_string(), "1ns");
        assert!(error.contains("cell sky130_fd_sc_hd__buf_8 is not in the Liberty"), "{error}");
        let error = failures(&|case| case.net = "n1[0]".to_string(), "1ns");
        assert!(error.contains("net 'n1[0]' is not a plain Verilog identifier"), "{error}");
        let error = failures(&|case| case.net = "load1_Y".to_string(), "1ns");
        assert!(error.contains("load1_Y is given to two signals"), "{error}");
        let error = failures(&|_| (), "1fs");
        assert!(error.contains("time_unit 1fs"), "{error}");
        let error = failures(&|_| (), "ns");
        assert!(error.contains("no positive number"), "{error}");
    }

    // RUNNING

    #[test]
    fn a_missing_program_or_a_failed_run_fails() {
        let folder = std::env::temp_dir().join(format!("uptic-opensta-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();

        let error = run_script("uptic-no-such-sta", &folder, SCRIPT_FILE).unwrap_err().0;
        assert!(error.starts_with("starting OpenSTA (uptic-no-such-sta)"), "{error}");
        let error = run_script("false", &folder, SCRIPT_FILE).unwrap_err().0;
        assert!(error.contains("OpenSTA (false) ended with exit status: 1"), "{error}");

        std::fs::remove_dir_all(&folder).unwrap();
    }
}
