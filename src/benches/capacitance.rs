use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use crate::config::Corner;
use crate::error::{Context, Result};
use crate::kit::{Cell, Kit};
use crate::liberty::parser::{self, Group};
use crate::liberty::table::Table;
use crate::model::Edge;
use crate::spice::deck;
use crate::{error, fail};

pub const FIXTURES: &str = include_str!("../../decks/capacitance.sp");

/// Resistor between the step source and a three-state output.
pub const SERIES_RESISTANCE: f64 = 10e3;

/// Load on every output other than the pin, as in the library's definition.
pub const OUTPUT_LOAD: f64 = 1e-15;

/// Start of every edge: the step of a three-state output and the driver waveform of an input.
const STEP_START: f64 = 10e-12;
const STEP_END: f64 = 11e-12;
const STOP: f64 = 10e-9;
const TIME_STEP: f64 = 200e-12;

/// Each source current charges its own integrator capacitor, so a volt on it is a fC delivered.
const INTEGRATOR: f64 = 1e-15;

/// Gives the integrator a path in the operating point. A pin that leaks there starts the
/// integrator at its current times this resistor, so the charge is taken from that start.
/// The integrator loses 10 ppm of its charge by the end.
const INTEGRATOR_LEAK: f64 = 1e12;

/// The charge of a three-state output is also taken here, and the library's figure must hold
/// against the fixture at both readings. A stacked node behind a weak device takes up to 5 ns at
/// 1.2 V and then creeps in subthreshold, so a charge need not settle: ebufn_2's Z falling with
/// its driver off moved by 1.41% from 5 ns to 10 ns at 1.2 V, and by 3.7% from 5 ns to 50 ns
/// (design review R37).
const EARLY: f64 = 5e-9;

// LIBRARY

#[derive(Debug, Clone, PartialEq)]
pub enum Role {
    Input,
    /// A three-state output, measured with the driver off under its condition.
    ThreeState(String),
}

/// A pin's capacitances in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryPin {
    pub name: String,
    pub role: Role,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibraryCell {
    pub name: String,
    pub pins: Vec<LibraryPin>,
}

/// Every input pin and every three-state output of every cell, with its capacitances.
pub fn read_library(library: &Group) -> Result<Vec<LibraryCell>> {
    if library.kind != "library" {
        fail!("the top-level group is {}, not library", library.kind);
    }
    let unit = capacitance_unit(&library)?;

    let mut cells = Vec::new();
    for cell in library.groups("cell") {
        let name = only_argument(cell, "cell")?;
        let mut pins = Vec::new();
        for pin in cell.groups("pin") {
            let pin_name = only_argument(pin, "pin")?;
            let place = || format!("pin {pin_name} of {name}");
            let Some(direction) = pin.simple("direction") else {
                fail!("{} has no direction", place());
            };
            let role = match (direction.text(), pin.simple("three_state")) {
                ("input", _) => Role::Input,
                ("output" | "inout", Some(condition)) => Role::ThreeState(condition.text().to_string()),
                _ => continue,
            };
            let rise = farads(pin, "rise_capacitance", unit).context(place)?;
            let fall = farads(pin, "fall_capacitance", unit).context(place)?;
            pins.push(LibraryPin { name: pin_name, role, rise, fall });
        }
        if !pins.iter().any(|pin| pin.role == Role::Input) {
            fail!("cell {name} has no input pin");
        }
        cells.push(LibraryCell { name, pins });
    }
    if cells.is_empty() {
        fail!("the library has no cell");
    }
    Ok(cells)
}

fn only_argument(group: &Group, kind: &str) -> Result<String> {
    match group.args.as_slice() {
        [name] => Ok(name.clone()),
        args => fail!("a {kind} group has the arguments {args:?}, not one name"),
    }
}

/// Farads per capacitance unit of the library.
fn capacitance_unit(library: &Group) -> Result<f64> {
    let Some(values) = library.complex("capacitive_load_unit") else {
        fail!("the library has no capacitive_load_unit");
    };
    let [number, unit] = values else {
        fail!("capacitive_load_unit has {} values, not two", values.len());
    };
    let number: f64 = number.text().trim().parse().map_err(|_| error!("capacitive_load_unit has a garbled number"))?;
    let scale = match unit.text().to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        other => fail!("capacitive_load_unit names {other}, which is neither ff nor pf"),
    };
    if !(number.is_finite() && number > 0.0) {
        fail!("capacitive_load_unit has the number {number}");
    }
    Ok(number * scale)
}

fn farads(pin: &Group, attribute: &str, unit: f64) -> Result<f64> {
    let Some(value) = pin.simple(attribute) else {
        fail!("no {attribute}");
    };
    match value.text().trim().parse::<f64>() {
        Ok(number) if number.is_finite() && number > 0.0 => Ok(number * unit),
        _ => fail!("{attribute} has the value '{}'", value.text()),
    }
}

// INPUT EDGE

/// The edge that drives an input: the library's driver waveform at the geometric mean of its two
/// transitions, which are the ends of the transition axis, so the middle point of the axis.
#[derive(Debug, Clone, PartialEq)]
pub struct InputEdge {
    pub transition: f64,
    /// Share of the swing travelled and the time it is reached from the start of the edge, in
    /// seconds, at every point of the waveform.
    pub points: Vec<(f64, f64)>,
    /// Slew threshold where each edge ends, rise then fall, as a share of the supply.
    pub thresholds: [f64; 2],
    /// Time from the start of each edge to that threshold.
    pub crossings: [f64; 2],
}

impl InputEdge {
    fn position(edge: Edge) -> usize {
        match edge {
            Edge::Rise => 0,
            Edge::Fall => 1,
        }
    }

    pub fn crossing(&self, edge: Edge) -> f64 {
        self.crossings[Self::position(edge)]
    }

    /// Share of the swing an edge has travelled at the slew threshold where it ends.
    pub fn travelled(&self, edge: Edge) -> f64 {
        travelled(edge, self.thresholds[Self::position(edge)])
    }

    /// Voltage an edge moves from its rail to the slew threshold where it ends; negative for a
    /// falling edge.
    pub fn moved(&self, edge: Edge, vdd: f64) -> f64 {
        match edge {
            Edge::Rise => self.travelled(edge) * vdd,
            Edge::Fall => -self.travelled(edge) * vdd,
        }
    }
}

/// Share of the swing an edge has travelled when it reaches `level`, a share of the supply.
fn travelled(edge: Edge, level: f64) -> f64 {
    match edge {
        Edge::Rise => level,
        Edge::Fall => 1.0 - level,
    }
}

/// The input edge of a library: its one normalized_driver_waveform, its time unit and the slew
/// thresholds where its edges end.
pub fn read_input_edge(library: &Group) -> Result<InputEdge> {
    let mut waveforms = library.groups("normalized_driver_waveform");
    let (Some(waveform), None) = (waveforms.next(), waveforms.next()) else {
        fail!("the library does not hold exactly one normalized_driver_waveform");
    };
    let table = Table::from_group(waveform)?;
    let [first, .., last] = table.index_1[..] else {
        fail!("the driver waveform has no transition index");
    };
    if first <= 0.0 {
        fail!("the driver waveform's first transition is {first}");
    }
    let transition = (first * last).sqrt();
    if table.index_2.first() != Some(&0.0) || table.index_2.last() != Some(&1.0) {
        fail!("the driver waveform's voltages do not run from 0 to 1: {:?}", table.index_2);
    }

    let unit = time_unit(&library)?;
    let mut points = Vec::new();
    for &share in &table.index_2 {
        points.push((share, table.lookup(transition, share)? * unit));
    }
    let mut thresholds = [0.0; 2];
    let mut crossings = [0.0; 2];
    for (position, (name, edge)) in
        [("slew_upper_threshold_pct_rise", Edge::Rise), ("slew_lower_threshold_pct_fall", Edge::Fall)]
            .into_iter()
            .enumerate()
    {
        thresholds[position] = percent(&library, name)? / 100.0;
        crossings[position] = table.lookup(transition, travelled(edge, thresholds[position]))? * unit;
    }
    Ok(InputEdge { transition: transition * unit, points, thresholds, crossings })
}

/// Seconds per time unit of the library.
fn time_unit(library: &Group) -> Result<f64> {
    let Some(value) = library.simple("time_unit") else {
        fail!("the library has no time_unit");
    };
    match value.text() {
        "1ns" => Ok(1e-9),
        "100ps" => Ok(1e-10),
        "10ps" => Ok(1e-11),
        "1ps" => Ok(1e-12),
        other => fail!("time_unit is '{other}', which is none of 1ns, 100ps, 10ps and 1ps"),
    }
}

fn percent(library: &Group, name: &str) -> Result<f64> {
    let Some(value) = library.simple(name) else {
        fail!("the library has no {name}");
    };
    match value.text().trim().parse::<f64>() {
        Ok(number) if number > 0.0 && number < 100.0 => Ok(number),
        _ => fail!("{name} has the value '{}'", value.text()),
    }
}

// FIXTURES

/// What a fixture measures.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Reading {
    /// An input driven by the input edge: the charge from its rail to the slew threshold where
    /// the edge ends, over the voltage between them.
    Threshold,
    /// A three-state output charged through the series resistor: the charge over the swing.
    Swing,
}

/// One pin of one cell charged over one edge, with every other input held.
#[derive(Debug, Clone, PartialEq)]
pub struct Fixture {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    /// Level of each other input, in the netlist's order.
    pub held: Vec<(String, bool)>,
    pub reading: Reading,
}

/// Every fixture of a pin: both edges in each state of the other inputs. A three-state output
/// is measured only in the states where its condition holds.
pub fn pin_fixtures(cell: &Cell, pin: &LibraryPin) -> Result<Vec<Fixture>> {
    let others: Vec<&String> = match pin.role {
        Role::Input if cell.inputs.contains(&pin.name) => {
            cell.inputs.iter().filter(|name| **name != pin.name).collect()
        }
        Role::ThreeState(_) if cell.outputs.contains(&pin.name) => cell.inputs.iter().collect(),
        _ => fail!("{} of the Liberty is no {} of the netlist's {}", pin.name, role_word(&pin.role), cell.name),
    };

    let mut states = Vec::new();
    for vector in 0..1u32 << others.len() {
        let held: Vec<(String, bool)> =
            others.iter().enumerate().map(|(bit, name)| (name.to_string(), vector & (1 << bit) != 0)).collect();
        if let Role::ThreeState(condition) = &pin.role {
            if !holds(condition, &held).context(|| format!("three_state of {} of {}", pin.name, cell.name))? {
                continue;
            }
        }
        states.push(held);
    }
    if states.is_empty() {
        fail!("the three_state condition of {} of {} holds in no state", pin.name, cell.name);
    }

    let reading = match pin.role {
        Role::Input => Reading::Threshold,
        Role::ThreeState(_) => Reading::Swing,
    };
    let mut fixtures = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for held in &states {
            fixtures.push(Fixture {
                cell: cell.name.clone(),
                pin: pin.name.clone(),
                edge,
                held: held.clone(),
                reading,
            });
        }
    }
    Ok(fixtures)
}

/// Every fixture of a cell; each input of the netlist must have its pin in the Liberty.
pub fn cell_fixtures(cell: &Cell, library_cell: &LibraryCell) -> Result<Vec<Fixture>> {
    for input in &cell.inputs {
        if !library_cell.pins.iter().any(|pin| pin.name == *input && pin.role == Role::Input) {
            fail!("input {input} of {} has no input pin in the Liberty", cell.name);
        }
    }
    let mut fixtures = Vec::new();
    for pin in &library_cell.pins {
        fixtures.extend(pin_fixtures(cell, pin)?);
    }
    Ok(fixtures)
}

fn role_word(role: &Role) -> &'static str {
    match role {
        Role::Input => "input",
        Role::ThreeState(_) => "output",
    }
}

/// What the deck needs besides the cells: the models line (or a comment without models), the
/// corner's name, process, temperature and supply.
pub struct Circuit {
    pub models: String,
    pub corner: String,
    pub process: String,
    pub temp: f64,
    pub vdd: f64,
}

impl Circuit {
    pub fn new(kit: &Kit, corner: &Corner) -> Circuit {
        Circuit {
            models: format!(".lib \"{}\" {}", kit.models.display(), corner.process),
            corner: corner.name.clone(),
            process: corner.process.clone(),
            temp: corner.temp,
            vdd: corner.vdd,
        }
    }
}

/// One deck holding every fixture as its own instance, measured by fixture number.
pub fn deck(circuit: &Circuit, input_edge: &InputEdge, cells: &[Cell], fixtures: &[Fixture]) -> Result<String> {
    let mut subcircuits = String::new();
    for cell in cells {
        subcircuits.push_str(&cell.subcircuit);
        subcircuits.push('\n');
    }

    let mut lines = String::new();
    let mut saves = String::new();
    let mut measures = String::new();
    for (number, fixture) in fixtures.iter().enumerate() {
        let Some(cell) = cells.iter().find(|cell| cell.name == fixture.cell) else {
            fail!("fixture {number} names {}, which the deck does not hold", fixture.cell);
        };
        let _ =
            writeln!(lines, "* {number}: {} {} {}, {}", cell.name, fixture.pin, fixture.edge.word(), state(fixture));

        let mut ports = Vec::new();
        let mut loads = Vec::new();
        for port in &cell.ports {
            if *port == fixture.pin {
                ports.push(format!("p{number}"));
            } else if let Some(supply) = cell.supplies.iter().find(|supply| supply.pin == *port) {
                ports.push(if supply.power { "vdd" } else { "0" }.to_string());
            } else if let Some((_, high)) = fixture.held.iter().find(|(name, _)| name == port) {
                ports.push(if *high { "vdd" } else { "0" }.to_string());
            } else if cell.outputs.contains(port) {
                let node = format!("o{number}_{}", loads.len());
                loads.push(format!("c{node} {node} 0 {}", deck::number(OUTPUT_LOAD)));
                ports.push(node);
            } else {
                fail!("port {port} of {} is neither held, supplied nor loaded in fixture {number}", cell.name);
            }
        }
        let _ = writeln!(lines, "x{number} {} {}", ports.join(" "), cell.name);

        let level = |share: f64| match fixture.edge {
            Edge::Rise => share * circuit.vdd,
            Edge::Fall => (1.0 - share) * circuit.vdd,
        };
        let readings = match fixture.reading {
            Reading::Threshold => {
                // The edge gets a point where it crosses the reading level, on its straight
                // segment, so that ngspice takes a time point there and the integrator is not
                // read between two of them.
                let crossing = input_edge.crossing(fixture.edge);
                let mut edge = input_edge.points.clone();
                if !edge.iter().any(|&(_, time)| (time - crossing).abs() < 1e-18) {
                    edge.push((input_edge.travelled(fixture.edge), crossing));
                    edge.sort_by(|a, b| a.1.total_cmp(&b.1));
                }
                let mut points = vec![format!("0 {}", deck::number(level(0.0)))];
                for &(share, time) in &edge {
                    points.push(format!("{} {}", deck::number(STEP_START + time), deck::number(level(share))));
                }
                let _ = writeln!(lines, "v{number} p{number} 0 pwl({})", points.join(" "));
                vec![("start", 0.0), ("reach", STEP_START + crossing)]
            }
            Reading::Swing => {
                let _ = writeln!(lines, "r{number} d{number} p{number} {}", deck::number(SERIES_RESISTANCE));
                let _ = writeln!(
                    lines,
                    "v{number} d{number} 0 pwl(0 {} {} {} {} {})",
                    deck::number(level(0.0)),
                    deck::number(STEP_START),
                    deck::number(level(0.0)),
                    deck::number(STEP_END),
                    deck::number(level(1.0))
                );
                vec![("start", 0.0), ("early", EARLY), ("charge", STOP)]
            }
        };
        for load in loads {
            let _ = writeln!(lines, "{load}");
        }

        let _ = writeln!(lines, "f{number} 0 q{number} v{number} 1");
        let _ = writeln!(lines, "cq{number} q{number} 0 {}", deck::number(INTEGRATOR));
        let _ = writeln!(lines, "rq{number} q{number} 0 {}", deck::number(INTEGRATOR_LEAK));

        let _ = writeln!(saves, ".save v(q{number})");
        for (name, time) in readings {
            let _ = writeln!(measures, ".meas tran {name}{number} find v(q{number}) at={}", deck::number(time));
        }
    }

    let values = BTreeMap::from([
        ("corner", circuit.corner.clone()),
        ("process", circuit.process.clone()),
        ("temp", circuit.temp.to_string()),
        ("models", circuit.models.clone()),
        ("subcircuits", subcircuits),
        ("vdd", deck::number(circuit.vdd)),
        ("fixtures", lines),
        ("time_step", deck::number(TIME_STEP)),
        ("stop", deck::number(STOP)),
        ("saves", saves),
        ("measures", measures),
    ]);
    deck::render(FIXTURES, &values)
}

/// Held levels as "B=1 C=0", or "none".
pub fn state(fixture: &Fixture) -> String {
    if fixture.held.is_empty() {
        return "none".to_string();
    }
    let levels: Vec<String> =
        fixture.held.iter().map(|(name, high)| format!("{name}={}", if *high { 1 } else { 0 })).collect();
    levels.join(" ")
}

// THREE-STATE CONDITION

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Invert,
    And,
    Xor,
    Or,
    Open,
    Close,
}

/// Value of a Liberty boolean expression, such as "!A&B | C'", with the named pins at the given
/// levels. Inversion binds first, then ^, then AND (&, * or a blank), then OR (| or +).
pub fn holds(expression: &str, levels: &[(String, bool)]) -> Result<bool> {
    let mut tokens = Vec::new();
    let mut rest = expression;
    while let Some(character) = rest.chars().next() {
        let token = match character {
            '!' => Token::Not,
            '\'' => Token::Invert,
            '&' | '*' => Token::And,
            '^' => Token::Xor,
            '|' | '+' => Token::Or,
            '(' => Token::Open,
            ')' => Token::Close,
            blank if blank.is_whitespace() => {
                rest = &rest[blank.len_utf8()..];
                continue;
            }
            _ => {
                let length = rest.find(|next: char| !parser::is_name_character(next)).unwrap_or(rest.len());
                if length == 0 {
                    fail!("'{expression}' holds the character '{character}'");
                }
                tokens.push(Token::Name(rest[..length].to_string()));
                rest = &rest[length..];
                continue;
            }
        };
        tokens.push(token);
        rest = &rest[character.len_utf8()..];
    }

    let mut reader = Reader { tokens: &tokens, position: 0, levels };
    let value = reader.any()?;
    if reader.position != tokens.len() {
        fail!("'{expression}' has more after its end, at token {}", reader.position + 1);
    }
    Ok(value)
}

struct Reader<'a> {
    tokens: &'a [Token],
    position: usize,
    levels: &'a [(String, bool)],
}

impl Reader<'_> {
    fn next_is(&self, token: &Token) -> bool {
        self.tokens.get(self.position) == Some(token)
    }

    fn any(&mut self) -> Result<bool> {
        let mut value = self.all()?;
        while self.next_is(&Token::Or) {
            self.position += 1;
            value |= self.all()?;
        }
        Ok(value)
    }

    fn all(&mut self) -> Result<bool> {
        let mut value = self.either()?;
        loop {
            match self.tokens.get(self.position) {
                Some(Token::And) => self.position += 1,
                Some(Token::Name(_) | Token::Not | Token::Open) => {}
                _ => return Ok(value),
            }
            value &= self.either()?;
        }
    }

    fn either(&mut self) -> Result<bool> {
        let mut value = self.unary()?;
        while self.next_is(&Token::Xor) {
            self.position += 1;
            value ^= self.unary()?;
        }
        Ok(value)
    }

    fn unary(&mut self) -> Result<bool> {
        if self.next_is(&Token::Not) {
            self.position += 1;
            return Ok(!self.unary()?);
        }
        let mut value = self.primary()?;
        while self.next_is(&Token::Invert) {
            self.position += 1;
            value = !value;
        }
        Ok(value)
    }

    fn primary(&mut self) -> Result<bool> {
        let token = self.tokens.get(self.position).cloned();
        self.position += 1;
        match token {
            Some(Token::Name(name)) if name == "1" => Ok(true),
            Some(Token::Name(name)) if name == "0" => Ok(false),
            Some(Token::Name(name)) => match self.levels.iter().find(|(pin, _)| *pin == name) {
                Some((_, high)) => Ok(*high),
                None => fail!("{name} is no held input"),
            },
            Some(Token::Open) => {
                let value = self.any()?;
                if !self.next_is(&Token::Close) {
                    fail!("a '(' is not closed");
                }
                self.position += 1;
                Ok(value)
            }
            Some(other) => fail!("expected a pin or '(' at token {}, found {other:?}", self.position),
            None => fail!("the expression ends too early"),
        }
    }
}

// NGSPICE

/// Runs `program -b` on the deck in the folder, which is also its HOME, and returns what it printed.
pub fn simulate(program: &str, folder: &Path, text: &str) -> Result<String> {
    std::fs::create_dir_all(folder).context(|| format!("creating {}", folder.display()))?;
    // The kit's own ngspice setup asks for the first two settings.
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")?;
    std::fs::write(folder.join("fixtures.sp"), text)?;

    let output = Command::new(program)
        .args(["-b", "fixtures.sp"])
        .current_dir(folder)
        .env("HOME", folder)
        .output()
        .context(|| format!("starting {program}"))?;
    let printed = String::from_utf8_lossy(&output.stdout).to_string();
    let complained = String::from_utf8_lossy(&output.stderr).to_string();
    std::fs::write(folder.join("fixtures.out"), format!("{printed}{complained}"))?;

    if !output.status.success() {
        fail!("{program} ended with {}; see {}", output.status, folder.join("fixtures.out").display());
    }
    let errors: Vec<&str> =
        printed.lines().chain(complained.lines()).filter(|line| line.trim_start().starts_with("Error")).collect();
    if !errors.is_empty() {
        fail!("{program} reported {}", errors.join(" | "));
    }
    Ok(printed)
}

/// Charge delivered by a fixture's source: an input's by the end of its slew, a three-state
/// output's by the end of the run, with how far it moved over the end of the run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Charge {
    pub delivered: f64,
    /// A three-state output's charge delivered by EARLY, and its drift from there.
    pub early: Option<f64>,
    pub drift_pct: Option<f64>,
}

/// Charge of each fixture from the `.meas` lines of its run.
pub fn charges(printed: &str, fixtures: &[Fixture]) -> Result<Vec<Charge>> {
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for line in printed.lines() {
        let Some((name, rest)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        let numbered = ["start", "early", "charge", "reach"]
            .iter()
            .any(|word| name.strip_prefix(word).is_some_and(|digits| digits.parse::<usize>().is_ok()));
        if !numbered {
            continue;
        }
        let value = match rest.split_whitespace().collect::<Vec<&str>>().as_slice() {
            [value] => value.parse::<f64>().ok().filter(|value| value.is_finite()),
            _ => None,
        };
        let Some(value) = value else {
            fail!("garbled measure line '{}'", line.trim());
        };
        if found.insert(name.to_string(), value).is_some() {
            fail!("measure {name} is printed twice");
        }
    }

    let mut charges = Vec::with_capacity(fixtures.len());
    for (number, fixture) in fixtures.iter().enumerate() {
        let mut reading = |name: &str| -> Result<f64> {
            let name = format!("{name}{number}");
            match found.remove(&name) {
                Some(volts) => Ok(volts),
                None => fail!("measure {name} is missing"),
            }
        };
        // The integrator takes the source current, which flows into the source's positive node,
        // so the charge delivered to the pin is its negative.
        let start = reading("start")?;
        let charge = match fixture.reading {
            Reading::Threshold => {
                let delivered = -(reading("reach")? - start) * INTEGRATOR;
                Charge { delivered, early: None, drift_pct: None }
            }
            Reading::Swing => {
                let early = -(reading("early")? - start) * INTEGRATOR;
                let delivered = -(reading("charge")? - start) * INTEGRATOR;
                let drift_pct = 100.0 * (delivered - early).abs() / delivered.abs();
                Charge { delivered, early: Some(early), drift_pct: Some(drift_pct) }
            }
        };
        if charge.delivered == 0.0 {
            fail!("fixture {number} took no charge");
        }
        charges.push(charge);
    }
    if let Some(name) = found.keys().next() {
        fail!("measure {name} belongs to no fixture");
    }
    Ok(charges)
}

/// Charge over the voltage the pin moved; both are negative for a falling edge.
pub fn capacitance(charge: f64, volts: f64) -> Result<f64> {
    let capacitance = charge / volts;
    if !(capacitance.is_finite() && capacitance > 0.0) {
        fail!("a charge of {charge} C over {volts} V gives {capacitance} F");
    }
    Ok(capacitance)
}

/// Voltage a fixture's pin moves over what it measures.
pub fn moved(fixture: &Fixture, input_edge: &InputEdge, vdd: f64) -> f64 {
    match (fixture.reading, fixture.edge) {
        (Reading::Threshold, edge) => input_edge.moved(edge, vdd),
        (Reading::Swing, Edge::Rise) => vdd,
        (Reading::Swing, Edge::Fall) => -vdd,
    }
}

// COMPARISON

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub library: f64,
    pub fixture: f64,
    /// The state that gave the fixture's figure, and how far its charge moved over the end of the run.
    pub state: String,
    /// A three-state output's figure at EARLY, the largest over the states then, and how far the
    /// chosen fixture's charge moved after it.
    pub fixture_early: Option<f64>,
    pub drift_pct: Option<f64>,
    /// The larger error of the readings.
    pub error_pct: f64,
}

/// 100 |library - fixture| / fixture.
pub fn error_pct(library: f64, fixture: f64) -> Result<f64> {
    if !(library.is_finite() && fixture.is_finite() && fixture > 0.0) {
        fail!("cannot compare {library} F with a fixture figure of {fixture} F");
    }
    Ok(100.0 * (library - fixture).abs() / fixture)
}

/// Index of the largest capacitance, the first of equal ones.
pub fn largest(capacitances: &[f64]) -> Result<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in capacitances.iter().enumerate() {
        if !value.is_finite() {
            fail!("capacitance {index} is {value}");
        }
        if best.map_or(true, |best| *value > capacitances[best]) {
            best = Some(index);
        }
    }
    best.ok_or_else(|| error!("no capacitance to choose from"))
}

/// The row with the largest error, the first of equal ones.
pub fn worst(rows: &[Row]) -> Result<&Row> {
    let mut worst: Option<&Row> = None;
    for row in rows {
        if !row.error_pct.is_finite() {
            fail!("{} {} {} has an error of {}", row.cell, row.pin, row.edge.word(), row.error_pct);
        }
        if worst.map_or(true, |worst| row.error_pct > worst.error_pct) {
            worst = Some(row);
        }
    }
    worst.ok_or_else(|| error!("no pin to compare"))
}

/// One row per pin and edge: the library's figure against the largest over its fixtures, and for
/// a three-state output also at EARLY, the error being the larger of the two.
pub fn compare(
    library: &[LibraryCell],
    fixtures: &[Fixture],
    capacitances: &[f64],
    early: &[Option<f64>],
) -> Result<Vec<Row>> {
    if fixtures.len() != capacitances.len() || fixtures.len() != early.len() {
        fail!("{} fixtures, {} capacitances and {} early ones", fixtures.len(), capacitances.len(), early.len());
    }
    let mut rows = Vec::new();
    for cell in library {
        for pin in &cell.pins {
            for edge in [Edge::Rise, Edge::Fall] {
                let chosen: Vec<usize> = (0..fixtures.len())
                    .filter(|&index| {
                        let fixture = &fixtures[index];
                        fixture.cell == cell.name && fixture.pin == pin.name && fixture.edge == edge
                    })
                    .collect();
                if chosen.is_empty() {
                    fail!("{} {} {} has no fixture", cell.name, pin.name, edge.word());
                }
                let values: Vec<f64> = chosen.iter().map(|&index| capacitances[index]).collect();
                let position = largest(&values)?;
                let best = chosen[position];
                let library = match edge {
                    Edge::Rise => pin.rise,
                    Edge::Fall => pin.fall,
                };
                let fixture = capacitances[best];
                let mut error = error_pct(library, fixture)?;
                let (mut fixture_early, mut drift_pct) = (None, None);
                match fixtures[best].reading {
                    Reading::Threshold => {
                        if let Some(&index) = chosen.iter().find(|&&index| early[index].is_some()) {
                            fail!("input fixture {index} has a reading at {} ns", EARLY * 1e9);
                        }
                    }
                    Reading::Swing => {
                        let values_early = chosen
                            .iter()
                            .map(|&index| early[index].ok_or_else(|| error!("fixture {index} has no early reading")))
                            .collect::<Result<Vec<f64>>>()?;
                        let chosen_early = values_early[largest(&values_early)?];
                        error = error.max(error_pct(library, chosen_early)?);
                        fixture_early = Some(chosen_early);
                        drift_pct = Some(100.0 * (fixture - values_early[position]).abs() / fixture);
                    }
                }
                rows.push(Row {
                    cell: cell.name.clone(),
                    pin: pin.name.clone(),
                    edge,
                    library,
                    fixture,
                    state: state(&fixtures[best]),
                    fixture_early,
                    drift_pct,
                    error_pct: error,
                });
            }
        }
    }
    Ok(rows)
}

// BENCH

#[derive(Debug)]
pub struct Comparison {
    pub corner: String,
    pub rows: Vec<Row>,
    pub input_edge: InputEdge,
    /// Over every three-state output's fixture, not only those that give a row.
    pub largest_drift_pct: f64,
}

/// Reads the corner's Liberty, simulates every fixture in one ngspice run in `folder`, and
/// compares.
pub fn run(kit: &Kit, corner: &Corner, liberty: &Path, folder: &Path) -> Result<Comparison> {
    let text = std::fs::read_to_string(liberty).context(|| format!("reading {}", liberty.display()))?;
    let group = parser::parse(&text).context(|| liberty.display().to_string())?;
    let library = read_library(&group).context(|| liberty.display().to_string())?;
    let input_edge = read_input_edge(&group).context(|| liberty.display().to_string())?;

    let mut cells = Vec::new();
    let mut fixtures = Vec::new();
    for library_cell in &library {
        let cell = kit.cell(&library_cell.name)?;
        fixtures.extend(cell_fixtures(&cell, library_cell)?);
        cells.push(cell);
    }

    let text = deck(&Circuit::new(kit, corner), &input_edge, &cells, &fixtures)?;
    let printed = simulate("ngspice", folder, &text)?;
    let charges = charges(&printed, &fixtures)?;
    let mut capacitances = Vec::new();
    let mut early = Vec::new();
    for (fixture, charge) in fixtures.iter().zip(&charges) {
        let volts = moved(fixture, &input_edge, corner.vdd);
        capacitances.push(capacitance(charge.delivered, volts)?);
        early.push(charge.early.map(|charge| capacitance(charge, volts)).transpose()?);
    }
    let rows = compare(&library, &fixtures, &capacitances, &early)?;
    let largest_drift_pct = charges.iter().filter_map(|charge| charge.drift_pct).fold(0.0f64, f64::max);
    Ok(Comparison { corner: corner.name.clone(), rows, input_edge, largest_drift_pct })
}

impl Comparison {
    pub fn worst(&self) -> Result<&Row> {
        worst(&self.rows)
    }

    /// Markdown tables of every pin and edge in fF, the inputs and then the three-state outputs.
    pub fn table(&self) -> String {
        let mut text = String::from(
            "| cell | input | edge | library (fF) | fixture (fF) | fixture's state | error (%) |\n|---|---|---|---|---|---|---|\n",
        );
        for row in self.rows.iter().filter(|row| row.fixture_early.is_none()) {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.4} | {:.4} | {} | {:.2} |",
                row.cell,
                row.pin,
                row.edge.word(),
                row.library * 1e15,
                row.fixture * 1e15,
                row.state,
                row.error_pct
            );
        }
        text.push_str(
            "\n| cell | output | edge | library (fF) | fixture at 5 ns (fF) | fixture (fF) | fixture's state | drift (%) | error (%) |\n|---|---|---|---|---|---|---|---|---|\n",
        );
        for row in &self.rows {
            let (Some(early), Some(drift)) = (row.fixture_early, row.drift_pct) else {
                continue;
            };
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.4} | {:.4} | {:.4} | {} | {:.2} | {:.2} |",
                row.cell,
                row.pin,
                row.edge.word(),
                row.library * 1e15,
                early * 1e15,
                row.fixture * 1e15,
                row.state,
                drift,
                row.error_pct
            );
        }
        text
    }

    pub fn markdown(&self, command: &str) -> Result<String> {
        let worst = self.worst()?;
        let mut text = format!("# Pin capacitance against a second fixture at {}\n\n", self.corner);
        let _ = writeln!(text, "Made by `{command}`.\n");
        let _ = writeln!(
            text,
            "Each input is driven by the library's driver waveform at {:.2} ps, the geometric mean of the \
             waveform's two transitions, with every output on 1 fF. The fixture's figure is the charge the \
             source has delivered when the edge crosses the slew threshold where it ends, over the voltage \
             from the rail to that threshold, the largest over the states of the other inputs.\n",
            self.input_edge.transition * 1e12
        );
        let _ = writeln!(
            text,
            "Each three-state output is charged with its driver off through 10 kohm from a step to full swing. \
             The charge is taken {:.0} ns and {:.0} ns into the run, and the fixture's figure is the charge over the swing, \
             the largest over the states of the inputs that float the output. The error is the larger of the two readings'. \
             Drift is how far the chosen fixture's charge moved between them, \
             and the largest drift of any such fixture is {:.2}%.\n",
            EARLY * 1e9,
            STOP * 1e9,
            self.largest_drift_pct
        );
        text.push_str(&self.table());
        let _ = writeln!(text);
        let _ = writeln!(
            text,
            "The worst error is {:.2}% at {} {} {}.",
            worst.error_pct,
            worst.cell,
            worst.pin,
            worst.edge.word()
        );
        Ok(text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Supply;

    const LIBERTY: &str = include_str!("../../tests/cases/capacitance/two_cells.lib");

    fn supplies() -> Vec<Supply> {
        vec![
            Supply { pin: "VGND".to_string(), power: false, body: false },
            Supply { pin: "VPWR".to_string(), power: true, body: false },
        ]
    }

    fn cell(name: &str, inputs: &[&str], outputs: &[&str], subcircuit: &str) -> Cell {
        let names = |list: &[&str]| -> Vec<String> { list.iter().map(|name| name.to_string()).collect() };
        let mut ports = names(inputs);
        ports.extend(["VGND".to_string(), "VPWR".to_string()]);
        ports.extend(names(outputs));
        Cell {
            name: name.to_string(),
            ports,
            subcircuit: subcircuit.to_string(),
            inputs: names(inputs),
            outputs: names(outputs),
            supplies: supplies(),
            area: 1.0,
        }
    }

    fn enable_buffer() -> Cell {
        cell("sky130_fd_sc_hd__ebufn_2", &["A", "TE_B"], &["Z"], "")
    }

    fn input(name: &str) -> LibraryPin {
        LibraryPin { name: name.to_string(), role: Role::Input, rise: 1e-15, fall: 1e-15 }
    }

    fn row(pin: &str, error_pct: f64) -> Row {
        Row {
            cell: "sky130_fd_sc_hd__nand2_1".to_string(),
            pin: pin.to_string(),
            edge: Edge::Rise,
            library: 1e-15,
            fixture: 1e-15,
            state: "none".to_string(),
            fixture_early: None,
            drift_pct: None,
            error_pct,
        }
    }

    fn cells_of(text: &str) -> Result<Vec<LibraryCell>> {
        read_library(&parser::parse(text)?)
    }

    fn edge_of(text: &str) -> Result<InputEdge> {
        read_input_edge(&parser::parse(text)?)
    }

    /// The input edge of the test library.
    fn input_edge() -> InputEdge {
        edge_of(LIBERTY).unwrap()
    }

    /// A straight edge of 100 ps from 0% to 100%, read at 80% rising and 20% falling.
    fn straight_edge() -> InputEdge {
        InputEdge {
            transition: 60e-12,
            points: vec![(0.0, 0.0), (1.0, 100e-12)],
            thresholds: [0.8, 0.2],
            crossings: [80e-12, 80e-12],
        }
    }

    fn levels(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
        pairs.iter().map(|(name, high)| (name.to_string(), *high)).collect()
    }

    fn circuit() -> Circuit {
        Circuit {
            models: "* no models".to_string(),
            corner: "hand".to_string(),
            process: "tt".to_string(),
            temp: 25.0,
            vdd: 1.2,
        }
    }

    fn folder(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("uptic-capacitance-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    // LIBRARY

    #[test]
    fn library_gives_inputs_and_three_state_outputs_in_farads() {
        let cells = cells_of(LIBERTY).unwrap();
        assert_eq!(cells.len(), 2);
        assert_eq!(
            cells[0].pins,
            vec![LibraryPin { name: "A".to_string(), role: Role::Input, rise: 2.1e-15, fall: 2e-15 }]
        );
        let names: Vec<&str> = cells[1].pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["A", "TE_B", "Z"]);
        let z = &cells[1].pins[2];
        assert_eq!(z.role, Role::ThreeState("TE_B".to_string()));
        assert!((z.rise - 2.8e-15).abs() < 1e-24 && (z.fall - 2.7e-15).abs() < 1e-24);
    }

    #[test]
    fn missing_pin_capacitance_fails_naming_the_pin() {
        let cut = LIBERTY.replacen("            fall_capacitance : 0.0016000000;\n", "", 1);
        let error = cells_of(&cut).unwrap_err();
        assert!(
            error.0.contains("pin A of sky130_fd_sc_hd__ebufn_2") && error.0.contains("fall_capacitance"),
            "{error}"
        );

        let cut = LIBERTY.replace("            rise_capacitance : 0.0028000000;\n", "");
        assert!(cells_of(&cut).unwrap_err().0.contains("pin Z"));
    }

    #[test]
    fn garbled_or_unusable_values_fail() {
        for (from, to) in [
            ("rise_capacitance : 0.0021000000", "rise_capacitance : 0.00x21"),
            ("rise_capacitance : 0.0021000000", "rise_capacitance : -0.0021"),
            ("rise_capacitance : 0.0021000000", "rise_capacitance : 0"),
            ("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(1.0000000000, \"nf\")"),
            ("capacitive_load_unit(1.0000000000, \"pf\");", ""),
            ("library (\"capacitance_test\") {", "library (\"capacitance_test\") {{"),
        ] {
            assert!(LIBERTY.contains(from));
            assert!(cells_of(&LIBERTY.replacen(from, to, 1)).is_err(), "{to}");
        }
    }

    #[test]
    fn missing_liberty_file_fails() {
        let kit = Kit {
            name: "sky130A".to_string(),
            library: "sky130_fd_sc_hd".to_string(),
            netlist: "none".into(),
            lef: "none".into(),
            header: "none".into(),
            models: "none".into(),
        };
        let corner = Corner { name: "hand".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 };
        let missing = folder("missing").join("uptic__hand.lib");
        let error = run(&kit, &corner, &missing, &folder("missing")).unwrap_err();
        assert!(error.0.contains("uptic__hand.lib"), "{error}");
    }

    #[test]
    fn netlist_input_without_a_liberty_pin_fails() {
        let library = LibraryCell { name: "sky130_fd_sc_hd__nand2_1".to_string(), pins: vec![input("A")] };
        let nand = cell("sky130_fd_sc_hd__nand2_1", &["A", "B"], &["Y"], "");
        let error = cell_fixtures(&nand, &library).unwrap_err();
        assert!(error.0.contains("input B"), "{error}");
    }

    // FIXTURES

    #[test]
    fn an_input_is_measured_in_every_state_of_the_others() {
        let nand = cell("sky130_fd_sc_hd__o21ai_1", &["A1", "A2", "B1"], &["Y"], "");
        let fixtures = pin_fixtures(&nand, &input("A2")).unwrap();
        assert_eq!(fixtures.len(), 8);
        assert_eq!(fixtures[0].held, levels(&[("A1", false), ("B1", false)]));
        assert_eq!(fixtures[3].held, levels(&[("A1", true), ("B1", true)]));
        assert_eq!(fixtures[3].edge, Edge::Rise);
        assert_eq!(fixtures[4].edge, Edge::Fall);
    }

    #[test]
    fn a_three_state_output_is_measured_where_its_condition_holds() {
        let z = LibraryPin { name: "Z".to_string(), role: Role::ThreeState("TE_B".to_string()), rise: 1.0, fall: 1.0 };
        let fixtures = pin_fixtures(&enable_buffer(), &z).unwrap();
        assert_eq!(fixtures.len(), 4);
        assert!(fixtures.iter().all(|fixture| fixture.held.contains(&("TE_B".to_string(), true))));

        let never = LibraryPin { role: Role::ThreeState("TE_B & !TE_B".to_string()), ..z };
        assert!(pin_fixtures(&enable_buffer(), &never).unwrap_err().0.contains("holds in no state"));
    }

    /// ebufn_2's input A over one edge, with TE_B held high.
    fn buffer_input(edge: Edge) -> Fixture {
        Fixture {
            cell: "sky130_fd_sc_hd__ebufn_2".to_string(),
            pin: "A".to_string(),
            edge,
            held: levels(&[("TE_B", true)]),
            reading: Reading::Threshold,
        }
    }

    #[test]
    fn deck_drives_the_pin_holds_the_others_and_loads_the_outputs() {
        let input = buffer_input(Edge::Fall);
        let output = Fixture {
            pin: "Z".to_string(),
            edge: Edge::Rise,
            held: levels(&[("A", false), ("TE_B", true)]),
            reading: Reading::Swing,
            ..input.clone()
        };
        let text = deck(&circuit(), &straight_edge(), &[enable_buffer()], &[input, output]).unwrap();
        assert!(text.contains("\nx0 p0 vdd 0 vdd o0_0 sky130_fd_sc_hd__ebufn_2\n"), "{text}");
        // The falling edge gets a point at its 20% crossing, 80% of the way.
        assert!(
            text.contains(
                "\nv0 p0 0 pwl(0 1.2e0 1e-11 1.2e0 9e-11 2.3999999999999994e-1 1.1000000000000001e-10 0e0)\n"
            ),
            "{text}"
        );
        assert!(!text.contains("\nr0 "), "{text}");
        assert!(text.contains("\nco0_0 o0_0 0 1e-15\n"), "{text}");
        assert!(text.contains("\n.meas tran reach0 find v(q0) at=9e-11\n"), "{text}");
        assert!(!text.contains("charge0"), "{text}");

        assert!(text.contains("\nx1 0 vdd 0 vdd p1 sky130_fd_sc_hd__ebufn_2\n"), "{text}");
        assert!(text.contains("\nr1 d1 p1 1e4\n"), "{text}");
        assert!(text.contains("\nv1 d1 0 pwl(0 0e0 1e-11 0e0 1.1e-11 1.2e0)\n"), "{text}");
        assert!(text.contains("\n.meas tran early1 find v(q1) at=5e-9\n"), "{text}");
        assert!(text.contains("\n.meas tran charge1 find v(q1) at=1e-8\n"), "{text}");
    }

    #[test]
    fn an_edge_that_already_has_a_point_at_the_reading_level_keeps_its_points() {
        let edge = InputEdge { points: vec![(0.0, 0.0), (0.8, 80e-12), (1.0, 100e-12)], ..straight_edge() };
        let text = deck(&circuit(), &edge, &[enable_buffer()], &[buffer_input(Edge::Rise)]).unwrap();
        assert!(text.contains("\nv0 p0 0 pwl(0 0e0 1e-11 0e0 9e-11 9.6e-1 1.1000000000000001e-10 1.2e0)\n"), "{text}");
        assert!(text.contains("\n.meas tran reach0 find v(q0) at=9e-11\n"), "{text}");
    }

    // INPUT EDGE

    #[test]
    fn input_edge_is_the_waveform_between_its_transitions() {
        // Geometric mean 0.1 ns, 0.0909 of the way from 0.01 ns to 1 ns.
        let edge = input_edge();
        assert!((edge.transition - 0.1e-9).abs() < 1e-22, "{}", edge.transition);
        let fraction = 0.09 / 0.99;
        let half = 0.012 + fraction * (1.1 - 0.012);
        let whole = 0.03 + fraction * (2.6 - 0.03);
        let expected = [(0.0, 0.0), (0.5, half * 1e-9), (1.0, whole * 1e-9)];
        assert_eq!(edge.points.len(), 3);
        for ((share, time), (want_share, want_time)) in edge.points.iter().zip(expected) {
            assert_eq!(*share, want_share);
            assert!((time - want_time).abs() < 1e-21, "{time} against {want_time}");
        }

        // Rising to 80%, 0.6 into the last interval of the voltages; falling to 30% of the
        // supply, so 70% travelled, 0.4 into it.
        assert_eq!(edge.thresholds, [0.8, 0.3]);
        let slow = 0.012 + 0.6 * (0.03 - 0.012);
        let fast = 1.1 + 0.6 * (2.6 - 1.1);
        let expected = (slow + fraction * (fast - slow)) * 1e-9;
        assert!((edge.crossing(Edge::Rise) - expected).abs() < 1e-21, "{}", edge.crossing(Edge::Rise));
        assert!((edge.crossing(Edge::Rise) - 0.202545e-9).abs() < 1e-15);
        let slow = 0.012 + 0.4 * (0.03 - 0.012);
        let fast = 1.1 + 0.4 * (2.6 - 1.1);
        let expected = (slow + fraction * (fast - slow)) * 1e-9;
        assert!((edge.crossing(Edge::Fall) - expected).abs() < 1e-21, "{}", edge.crossing(Edge::Fall));
        assert!((edge.crossing(Edge::Fall) - 0.172000e-9).abs() < 1e-15);

        assert!((edge.moved(Edge::Rise, 1.2) - 0.96).abs() < 1e-12);
        assert!((edge.moved(Edge::Fall, 1.2) + 0.84).abs() < 1e-12);
    }

    #[test]
    fn a_missing_doubled_or_garbled_input_edge_fails() {
        let waveform = LIBERTY.find("    normalized_driver_waveform").unwrap();
        let end = LIBERTY[waveform..].find("    }\n").unwrap() + waveform + 6;
        let group = &LIBERTY[waveform..end];
        let doubled = LIBERTY.replacen(group, &format!("{group}{group}"), 1);
        for (text, word) in [
            (LIBERTY.replacen(group, "", 1), "exactly one"),
            (doubled, "exactly one"),
            (LIBERTY.replacen("    time_unit : \"1ns\";\n", "", 1), "time_unit"),
            (LIBERTY.replacen("\"1ns\"", "\"1us\"", 1), "time_unit"),
            (
                LIBERTY.replacen(
                    "slew_lower_threshold_pct_fall : 30.000000000",
                    "slew_lower_threshold_pct_fall : 3O",
                    1,
                ),
                "fall",
            ),
            (LIBERTY.replacen("    slew_upper_threshold_pct_rise : 80.000000000;\n", "", 1), "rise"),
            (LIBERTY.replacen("0.0000000000, 0.5000000000, 1.0000000000", "0.0, 0.5, 0.9", 1), "from 0 to 1"),
            (LIBERTY.replacen("index_1(\"0.0100000000, 1.0000000000\")", "index_1(\"0.0, 1.0\")", 1), "first"),
            (LIBERTY.replacen("\"0.0000000000, 1.1000000000, 2.6000000000\"", "\"0.0, 1.1\"", 1), "entries"),
        ] {
            let error = edge_of(&text).unwrap_err();
            assert!(error.0.contains(word), "{word}: {error}");
        }
    }

    // THREE-STATE CONDITION

    #[test]
    fn conditions_follow_liberty_precedence() {
        let at = |a: bool, b: bool, c: bool| levels(&[("A", a), ("B", b), ("C", c)]);
        let cases = [
            ("A", at(true, false, false), true),
            ("!A", at(true, false, false), false),
            ("A'", at(false, false, false), true),
            ("!A&B | C'", at(false, true, true), true),
            ("!A&B | C'", at(true, true, true), false),
            ("A | B & C", at(false, true, false), false),
            ("(A | B) & C", at(true, false, true), true),
            ("A B", at(true, true, false), true),
            ("A B", at(true, false, false), false),
            ("A ^ B * C", at(true, false, false), false),
            ("A + 1", at(false, false, false), true),
        ];
        for (expression, levels, expected) in cases {
            assert_eq!(holds(expression, &levels).unwrap(), expected, "{expression} at {levels:?}");
        }
    }

    #[test]
    fn garbled_conditions_fail() {
        let held = levels(&[("A", true)]);
        for expression in ["", "A &", "(A", "A )", "X", "A # A", "!"] {
            assert!(holds(expression, &held).is_err(), "{expression}");
        }
    }

    // MEASURES

    fn printed(count: usize) -> String {
        let mut text = String::from("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n");
        for number in 0..count {
            text.push_str(&format!("start{number}             =  1.000000e+00\n"));
            text.push_str(&format!("early{number}             =  -1.399000e+00\n"));
            text.push_str(&format!("charge{number}            =  -1.400000e+00\n"));
        }
        text.push_str("Total analysis time (seconds) = 0.0108578\n");
        text
    }

    fn some_fixtures(count: usize, reading: Reading) -> Vec<Fixture> {
        let fixture = Fixture {
            cell: "sky130_fd_sc_hd__inv_1".to_string(),
            pin: "A".to_string(),
            edge: Edge::Rise,
            held: Vec::new(),
            reading,
        };
        vec![fixture; count]
    }

    #[test]
    fn measures_give_the_charge_delivered() {
        let charges = charges(&printed(2), &some_fixtures(2, Reading::Swing)).unwrap();
        assert_eq!(charges.len(), 2);
        assert!((charges[1].delivered - 2.4e-15).abs() < 1e-24);
        assert!((charges[1].early.unwrap() - 2.399e-15).abs() < 1e-24);
        assert!((charges[1].drift_pct.unwrap() - 100.0 * 0.001 / 2.4).abs() < 1e-9);

        let reached = printed(2).replace("charge", "reach").replace("early", "# early");
        let inputs = super::charges(&reached, &some_fixtures(2, Reading::Threshold)).unwrap();
        assert!((inputs[0].delivered - 2.4e-15).abs() < 1e-24);
        assert_eq!((inputs[0].early, inputs[0].drift_pct), (None, None));
    }

    #[test]
    fn missing_garbled_doubled_or_stray_measures_fail() {
        let good = printed(2);
        for (from, to) in [
            ("charge1            =  -1.400000e+00\n", ""),
            ("early0             =  -1.399000e+00\n", ""),
            ("start1             =  1.000000e+00\n", ""),
            ("-1.400000e+00\n", "failed\n"),
            ("-1.400000e+00\n", "-1.4e+00 from= 0\n"),
            ("-1.400000e+00\n", "nan\n"),
            ("-1.400000e+00\n", "\n"),
            ("early1 ", "early2 "),
            ("charge0 ", "charge1 "),
            ("charge0 ", "reach0 "),
        ] {
            assert!(good.contains(from));
            assert!(charges(&good.replacen(from, to, 1), &some_fixtures(2, Reading::Swing)).is_err(), "{to:?}");
        }

        // An input's fixture reads start and reach only.
        let reached = good.replace("charge", "reach").replace("early", "# early");
        assert!(charges(&reached, &some_fixtures(2, Reading::Threshold)).is_ok());
        assert!(charges(&good, &some_fixtures(2, Reading::Threshold)).is_err());
        assert!(charges(&reached.replacen("reach1 ", "# reach1 ", 1), &some_fixtures(2, Reading::Threshold)).is_err());
    }

    #[test]
    fn a_charge_that_still_moves_is_kept_with_its_drift() {
        let moving = printed(1).replace("-1.399000e+00", &format!("{:e}", 1.0 - 2.4 * (1.0 - 0.0141)));
        let charges = charges(&moving, &some_fixtures(1, Reading::Swing)).unwrap();
        assert!((charges[0].drift_pct.unwrap() - 1.41).abs() < 1e-9, "{:?}", charges[0].drift_pct);
    }

    #[test]
    fn the_error_is_the_worse_of_the_two_readings_in_either_order() {
        let z =
            LibraryPin { name: "Z".to_string(), role: Role::ThreeState("TE_B".to_string()), rise: 1e-15, fall: 1e-15 };
        let library = [LibraryCell { name: "sky130_fd_sc_hd__ebufn_2".to_string(), pins: vec![z.clone()] }];
        let fixtures = pin_fixtures(&enable_buffer(), &z).unwrap();
        let end = [1.0e-15, 1.0e-15, 1.0e-15, 1.0e-15];
        // The library's rise of 1 fF is 4.9% above 0.953 fF and 5.1% above 0.9515 fF.
        let inside = [Some(0.953e-15); 4];
        let past = [Some(0.9515e-15); 4];
        let rows = compare(&library, &fixtures, &end, &inside).unwrap();
        assert!(rows[0].error_pct < 5.0 && rows[0].error_pct > 4.9, "{}", rows[0].error_pct);
        assert!((rows[0].drift_pct.unwrap() - 4.7).abs() < 1e-9, "{:?}", rows[0].drift_pct);
        let rows = compare(&library, &fixtures, &end, &past).unwrap();
        assert!(rows[0].error_pct > 5.0, "{}", rows[0].error_pct);
        let rows = compare(&library, &fixtures, &[0.9515e-15; 4], &[Some(1.0e-15); 4]).unwrap();
        assert!(rows[0].error_pct > 5.0, "{}", rows[0].error_pct);
        assert!(compare(&library, &fixtures, &end, &inside[..3]).is_err());
        assert!(compare(&library, &fixtures, &end, &[Some(1.0e-15), None, Some(1.0e-15), Some(1.0e-15)]).is_err());
    }

    #[test]
    fn an_input_has_one_reading_just_inside_or_just_past_the_bound() {
        let library = [LibraryCell { name: "sky130_fd_sc_hd__nand2_1".to_string(), pins: vec![input("A")] }];
        let nand = cell("sky130_fd_sc_hd__nand2_1", &["A", "B"], &["Y"], "");
        let fixtures = pin_fixtures(&nand, &input("A")).unwrap();
        assert!(fixtures.iter().all(|fixture| fixture.reading == Reading::Threshold));
        let rows = compare(&library, &fixtures, &[0.953e-15; 4], &[None; 4]).unwrap();
        assert!(rows[0].error_pct < 5.0 && rows[0].error_pct > 4.9, "{}", rows[0].error_pct);
        assert_eq!((rows[0].fixture_early, rows[0].drift_pct), (None, None));
        let rows = compare(&library, &fixtures, &[0.9515e-15; 4], &[None; 4]).unwrap();
        assert!(rows[0].error_pct > 5.0, "{}", rows[0].error_pct);
        assert!(compare(&library, &fixtures, &[1e-15; 4], &[None, None, Some(1e-15), None]).is_err());
    }

    #[test]
    fn capacitance_takes_the_sign_of_the_edge() {
        assert!((capacitance(2.4e-15, 1.2).unwrap() - 2e-15).abs() < 1e-24);
        assert!((capacitance(-2.4e-15, -1.2).unwrap() - 2e-15).abs() < 1e-24);
        assert!(capacitance(2.4e-15, -1.2).is_err());
        assert!(capacitance(2.4e-15, 0.0).is_err());

        let edge = input_edge();
        let [input, output] = [Reading::Threshold, Reading::Swing]
            .map(|reading| Fixture { edge: Edge::Fall, ..some_fixtures(1, reading).remove(0) });
        assert!((moved(&input, &edge, 1.2) + 0.84).abs() < 1e-12);
        assert!((moved(&output, &edge, 1.2) + 1.2).abs() < 1e-12);
    }

    // COMPARISON

    #[test]
    fn error_just_past_and_just_inside_five_percent() {
        assert!(error_pct(1.0501e-15, 1e-15).unwrap() > 5.0);
        assert!(error_pct(1.0499e-15, 1e-15).unwrap() < 5.0);
        assert!(error_pct(0.9499e-15, 1e-15).unwrap() > 5.0);
        assert!(error_pct(0.9501e-15, 1e-15).unwrap() < 5.0);
        assert!((error_pct(1.05e-15, 1e-15).unwrap() - 5.0).abs() < 1e-9);
        assert!(error_pct(1e-15, 0.0).is_err());
    }

    #[test]
    fn worst_is_picked_in_both_orders() {
        let rows = [row("A", 2.0), row("B", 4.0)];
        assert_eq!(worst(&rows).unwrap().pin, "B");
        let rows = [row("B", 4.0), row("A", 2.0)];
        assert_eq!(worst(&rows).unwrap().pin, "B");
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn largest_state_is_picked_in_both_orders() {
        let library = [LibraryCell { name: "sky130_fd_sc_hd__nand2_1".to_string(), pins: vec![input("A")] }];
        let nand = cell("sky130_fd_sc_hd__nand2_1", &["A", "B"], &["Y"], "");
        let fixtures = pin_fixtures(&nand, &input("A")).unwrap();
        let states: Vec<String> = fixtures.iter().map(state).collect();
        assert_eq!(states, ["B=0", "B=1", "B=0", "B=1"]);
        for (capacitances, chosen) in
            [([1.0e-15, 1.1e-15, 0.9e-15, 1.2e-15], "B=1"), ([1.1e-15, 1.0e-15, 1.2e-15, 0.9e-15], "B=0")]
        {
            let rows = compare(&library, &fixtures, &capacitances, &[None; 4]).unwrap();
            assert_eq!(rows.len(), 2);
            assert_eq!(rows[0].state, chosen);
            assert_eq!(rows[1].state, chosen);
            assert!((rows[0].fixture - 1.1e-15).abs() < 1e-24 && (rows[1].fixture - 1.2e-15).abs() < 1e-24);
        }
    }

    // NGSPICE

    /// Capacitance of every fixture of a subcircuit's pins, each edge, in the order of the fixtures.
    fn measured(name: &str, ports: (&[&str], &[&str]), pins: Vec<LibraryPin>, subcircuit: &str) -> Vec<f64> {
        let capacitor = cell(name, ports.0, ports.1, subcircuit);
        let library = LibraryCell { name: name.to_string(), pins };
        let fixtures = cell_fixtures(&capacitor, &library).unwrap();
        let edge = input_edge();
        let text = deck(&circuit(), &edge, &[capacitor], &fixtures).unwrap();
        let run = folder(name);
        let printed = simulate("ngspice", &run, &text).unwrap();
        std::fs::remove_dir_all(&run).unwrap();
        let charges = charges(&printed, &fixtures).unwrap();
        fixtures
            .iter()
            .zip(&charges)
            .map(|(fixture, charge)| capacitance(charge.delivered, moved(fixture, &edge, 1.2)).unwrap())
            .collect()
    }

    #[test]
    fn a_plain_capacitor_gives_its_value() {
        let farads = measured(
            "capacitor",
            (&["A"], &[]),
            vec![input("A")],
            ".subckt capacitor A VGND VPWR\nc1 A VGND 2f\n.ends",
        );
        eprintln!("a plain 2 fF capacitor on an input: {farads:?} F");
        assert_eq!(farads.len(), 2);
        for value in farads {
            assert!((value / 2e-15 - 1.0).abs() < 0.005, "{value} F");
        }
    }

    #[test]
    fn a_capacitor_that_grows_with_its_voltage_gives_its_charge_to_the_end_of_the_slew() {
        // 1 fF plus 1 fF per volt to ground: charge q(v) = v + v^2 / 2 fC. Rising to 0.96 V gives
        // 1.4208 fC over 0.96 V, 1.48 fF. Falling from 1.2 V to 0.36 V gives 1.92 - 0.4248 =
        // 1.4952 fC over 0.84 V, 1.78 fF. A full swing would give 1.6 fF both ways.
        let growing = ".subckt growing A VGND VPWR\nc1 A VGND c='1f * (1 + v(A))'\n.ends";
        let farads = measured("growing", (&["A"], &[]), vec![input("A")], growing);
        eprintln!("1 fF and 1 fF per volt on an input: {farads:?} F");
        assert!((farads[0] / 1.48e-15 - 1.0).abs() < 0.005, "{} F", farads[0]);
        assert!((farads[1] / 1.78e-15 - 1.0).abs() < 0.005, "{} F", farads[1]);
    }

    #[test]
    fn a_plain_capacitor_on_a_three_state_output_gives_its_value() {
        let z = LibraryPin { name: "Z".to_string(), role: Role::ThreeState("EN".to_string()), rise: 1.0, fall: 1.0 };
        // Z needs a path to ground for the operating point; 1 Pohm takes 0.01 aC by 10 ns.
        let subcircuit = ".subckt floating EN VGND VPWR Z\nc1 Z VGND 2f\nr1 Z VGND 1e15\nc2 EN VGND 1f\n.ends";
        let farads = measured("floating", (&["EN"], &["Z"]), vec![input("EN"), z], subcircuit);
        eprintln!("a plain 2 fF capacitor on a three-state output: {:?} F", &farads[2..]);
        assert_eq!(farads.len(), 4);
        for value in &farads[2..] {
            assert!((value / 2e-15 - 1.0).abs() < 0.005, "{value} F");
        }
    }

    #[test]
    fn a_leaking_pin_gives_its_capacitance() {
        // 12 pA flows in the operating point and adds 0.005% over the run.
        let leaking = ".subckt leaking A VGND VPWR\nc1 A VGND 2f\nr1 A VPWR 1e11\n.ends";
        let farads = measured("leaking", (&["A"], &[]), vec![input("A")], leaking);
        eprintln!("a leaking 2 fF capacitor on an input: {farads:?} F");
        for value in farads {
            assert!((value / 2e-15 - 1.0).abs() < 0.005, "{value} F");
        }
    }

    #[test]
    fn a_failed_ngspice_run_fails() {
        let missing = cell("capacitor_2f", &["A"], &[], "* no subcircuit");
        let library = LibraryCell { name: "capacitor_2f".to_string(), pins: vec![input("A")] };
        let fixtures = cell_fixtures(&missing, &library).unwrap();
        let text = deck(&circuit(), &straight_edge(), &[missing], &fixtures).unwrap();
        let run = folder("failed");
        let error = simulate("ngspice", &run, &text).unwrap_err();
        std::fs::remove_dir_all(&run).unwrap();
        assert!(error.0.contains("ended with"), "{error}");
    }

    #[test]
    fn an_ngspice_error_with_a_clean_exit_fails() {
        let text = "* late measure\nv1 a 0 1\nr1 a 0 1k\n.tran 1p 1n\n.meas tran late find v(a) at=2n\n.end\n";
        let run = folder("late");
        let error = simulate("ngspice", &run, text).unwrap_err();
        std::fs::remove_dir_all(&run).unwrap();
        assert!(error.0.contains("reported"), "{error}");
    }
}
