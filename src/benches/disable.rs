use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use crate::config::Corner;
use crate::error::{Context, Result};
use crate::kit::{Cell, Kit};
use crate::liberty::header::Header;
use crate::liberty::parser::{self, Group};
use crate::liberty::table::Table;
use crate::library::Units;
use crate::model::Edge;
use crate::report::error_pct;
use crate::spice::deck::{self, number, render};
use crate::spice::session::is_error;
use crate::waveform::Waveform;
use crate::{error, fail};

pub const DECK: &str = include_str!("../../decks/disable.sp");

/// The library's definition: the driver's current has fallen to this share of its value before the edge.
pub const REMAINING_SHARE: f64 = crate::bench::RELEASE_SHARE;

pub const SENSE_OHMS: f64 = 100.0;

/// The three-state cell of the statement of work, which every library must hold.
pub const REQUIRED_CELL: &str = "sky130_fd_sc_hd__ebufn_2";

/// Bound of the spec row disable, in percent; signoff judges the figure, the report marks each row.
pub const BOUND_PCT: f64 = 20.0;

/// Time before the related pin starts to move; the circuit holds its operating point until then.
const EDGE_START: f64 = 100e-12;

/// Time after the slowest ramp that the drivers are given to stop.
const SETTLING: f64 = 1e-9;

/// A run that takes longer than this is stopped and fails.
const TIME_LIMIT: Duration = Duration::from_secs(30 * 60);

// LIBRARY

/// One `three_state_disable` group, its tables in seconds. Table edges follow Liberty: cell_rise
/// holds the output leaving a driven low (0 to Z), cell_fall the output leaving a driven high.
#[derive(Debug, Clone, PartialEq)]
pub struct DisableGroup {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub three_state: String,
    pub function: String,
    /// Input pins of the cell, in the library's order.
    pub inputs: Vec<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
}

impl DisableGroup {
    pub fn table(&self, edge: Edge) -> &Table {
        match edge {
            Edge::Rise => &self.cell_rise,
            Edge::Fall => &self.cell_fall,
        }
    }
}

/// The header's input thresholds and slew levels, each read here by its own name rather than
/// through the characteriser's measurement code, so that a threshold read wrongly there shows here.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub input_rise_pct: f64,
    pub input_fall_pct: f64,
    pub slew_rise_pct: (f64, f64),
    pub slew_fall_pct: (f64, f64),
    pub slew_derate: f64,
}

impl Levels {
    pub fn from_header(header: &Header) -> Result<Levels> {
        let levels = Levels {
            input_rise_pct: header.percent("input_threshold_pct_rise")?,
            input_fall_pct: header.percent("input_threshold_pct_fall")?,
            slew_rise_pct: (
                header.percent("slew_lower_threshold_pct_rise")?,
                header.percent("slew_upper_threshold_pct_rise")?,
            ),
            slew_fall_pct: (
                header.percent("slew_lower_threshold_pct_fall")?,
                header.percent("slew_upper_threshold_pct_fall")?,
            ),
            slew_derate: header.number("slew_derate_from_library")?,
        };
        for (lower, upper) in [levels.slew_rise_pct, levels.slew_fall_pct] {
            if lower >= upper {
                fail!("a lower slew threshold of {} is not below its upper one", header.source);
            }
        }
        if !(levels.slew_derate > 0.0 && levels.slew_derate <= 1.0) {
            fail!("slew_derate_from_library of {} is {}", header.source, levels.slew_derate);
        }
        Ok(levels)
    }

    /// The related pin's delay threshold, in percent of the swing.
    pub fn input_pct(&self, rising: bool) -> f64 {
        if rising {
            self.input_rise_pct
        } else {
            self.input_fall_pct
        }
    }

    /// Full-swing time of a straight ramp whose Liberty transition is `transition`: the time
    /// between the slew thresholds is the transition times the derate.
    pub fn ramp(&self, transition: f64, rising: bool) -> f64 {
        let (lower, upper) = if rising { self.slew_rise_pct } else { self.slew_fall_pct };
        transition * self.slew_derate / ((upper - lower) / 100.0)
    }

    /// Corners of an input edge in the driver waveform from EDGE_START: time, and share of the
    /// swing from the starting rail.
    pub fn edge(&self, transition: f64, rising: bool) -> Vec<(f64, f64)> {
        let waveform = Waveform::fixed();
        let slew = if rising { self.slew_rise_pct } else { self.slew_fall_pct };
        let edge = if rising { Edge::Rise } else { Edge::Fall };
        waveform.timed(EDGE_START, waveform.unit_between(slew, self.slew_derate, transition, edge))
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibraryView {
    pub levels: Levels,
    pub voltage: f64,
    pub temperature: f64,
    pub groups: Vec<DisableGroup>,
}

/// Every disable group of a written Liberty, with the header figures the fixture needs.
pub fn read_library(text: &str, source: &str) -> Result<LibraryView> {
    let library = parser::parse(text).context(|| format!("reading {source}"))?;
    if library.kind != "library" {
        fail!("{source} holds a {} group where a library group was expected", library.kind);
    }
    let header = Header::from_library(&library, source);
    let levels = Levels::from_header(&header).context(|| source.to_string())?;
    let units = Units::from_header(&header).context(|| source.to_string())?;
    let voltage = header.number("nom_voltage")?;
    let temperature = header.number("nom_temperature")?;

    let mut groups = Vec::new();
    for cell in library.groups("cell") {
        let cell_name = argument(cell)?;
        let inputs: Vec<String> = cell
            .groups("pin")
            .filter(|pin| pin.simple("direction").is_some_and(|direction| direction.text() == "input"))
            .map(argument)
            .collect::<Result<_>>()?;
        for pin in cell.groups("pin") {
            let disables = pin
                .groups("timing")
                .filter(|timing| timing.simple("timing_type").map(|value| value.text()) == Some("three_state_disable"));
            if pin.simple("three_state").is_some() && disables.count() == 0 {
                fail!(
                    "{cell_name} pin {} in {source} is three-state but has no three_state_disable group",
                    argument(pin)?
                );
            }
            for timing in pin.groups("timing") {
                if timing.simple("timing_type").map(|value| value.text()) != Some("three_state_disable") {
                    continue;
                }
                let pin_name = argument(pin)?;
                let place = || format!("the disable group of {cell_name} pin {pin_name} in {source}");
                let text_of = |group: &Group, name: &str| -> Result<String> {
                    match group.simple(name) {
                        Some(value) => Ok(value.text().to_string()),
                        None => fail!("{} has no {name}", place()),
                    }
                };
                let table_of = |name: &str| -> Result<Table> {
                    let mut tables = timing.groups(name);
                    let (Some(group), None) = (tables.next(), tables.next()) else {
                        fail!("{} needs exactly one {name} table", place());
                    };
                    let table = Table::from_group(group).context(place)?;
                    if table.is_scalar() {
                        fail!("{} has a scalar {name}; the bench needs its input transition axis", place());
                    }
                    in_seconds(&table, units.time).context(place)
                };
                groups.push(DisableGroup {
                    cell: cell_name.clone(),
                    pin: pin_name.clone(),
                    related_pin: text_of(timing, "related_pin")?,
                    three_state: text_of(pin, "three_state")?,
                    function: text_of(pin, "function")?,
                    inputs: inputs.clone(),
                    cell_rise: table_of("cell_rise")?,
                    cell_fall: table_of("cell_fall")?,
                });
            }
        }
    }
    if groups.is_empty() {
        fail!("{source} has no three_state_disable group; the bench needs at least ebufn_2");
    }
    if !groups.iter().any(|group| group.cell == REQUIRED_CELL) {
        fail!("{source} has no three_state_disable group of {REQUIRED_CELL}");
    }
    Ok(LibraryView { levels, voltage, temperature, groups })
}

fn argument(group: &Group) -> Result<String> {
    match group.args.as_slice() {
        [name] => Ok(name.clone()),
        other => fail!("a {} group has the arguments ({}) where one name was expected", group.kind, other.join(", ")),
    }
}

fn in_seconds(table: &Table, time_unit: f64) -> Result<Table> {
    Table::new(
        table.index_1.iter().map(|value| value * time_unit).collect(),
        table.index_2.clone(),
        table.values.iter().map(|row| row.iter().map(|value| value * time_unit).collect()).collect(),
    )
}

// LOGIC

/// Value of a Liberty function such as `(A&!B) | C`, with `'` as a trailing negation, `*` or a
/// space for AND, `+` for OR and `^` for XOR.
pub fn evaluate(expression: &str, levels: &BTreeMap<String, bool>) -> Result<bool> {
    let tokens = tokens(expression)?;
    let mut reader = Reader { tokens: &tokens, at: 0, levels, expression };
    let value = reader.or()?;
    if reader.at != tokens.len() {
        fail!("function {expression} has '{}' left over", tokens[reader.at]);
    }
    Ok(value)
}

fn tokens(expression: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let mut characters = expression.chars().peekable();
    while let Some(&character) = characters.peek() {
        if character.is_whitespace() {
            characters.next();
        } else if character.is_ascii_alphanumeric() || character == '_' {
            let mut name = String::new();
            while let Some(&next) = characters.peek() {
                if !(next.is_ascii_alphanumeric() || next == '_') {
                    break;
                }
                name.push(next);
                characters.next();
            }
            tokens.push(name);
        } else if "!'&*|+^()".contains(character) {
            tokens.push(character.to_string());
            characters.next();
        } else {
            fail!("function {expression} holds '{character}', which the bench does not read");
        }
    }
    // Juxtaposed operands mean AND.
    let mut joined: Vec<String> = Vec::new();
    for token in tokens {
        let ends_operand = joined.last().is_some_and(|last| last == ")" || last == "'" || is_operand(last));
        let starts_operand = token == "(" || token == "!" || is_operand(&token);
        if ends_operand && starts_operand {
            joined.push("&".to_string());
        }
        joined.push(token);
    }
    Ok(joined)
}

fn is_operand(token: &str) -> bool {
    token.chars().all(|character| character.is_ascii_alphanumeric() || character == '_')
}

struct Reader<'a> {
    tokens: &'a [String],
    at: usize,
    levels: &'a BTreeMap<String, bool>,
    expression: &'a str,
}

impl Reader<'_> {
    fn next_is(&self, options: &[&str]) -> bool {
        self.tokens.get(self.at).is_some_and(|token| options.contains(&token.as_str()))
    }

    fn or(&mut self) -> Result<bool> {
        let mut value = self.xor()?;
        while self.next_is(&["|", "+"]) {
            self.at += 1;
            value |= self.xor()?;
        }
        Ok(value)
    }

    fn xor(&mut self) -> Result<bool> {
        let mut value = self.and()?;
        while self.next_is(&["^"]) {
            self.at += 1;
            value ^= self.and()?;
        }
        Ok(value)
    }

    fn and(&mut self) -> Result<bool> {
        let mut value = self.unary()?;
        while self.next_is(&["&", "*"]) {
            self.at += 1;
            value &= self.unary()?;
        }
        Ok(value)
    }

    fn unary(&mut self) -> Result<bool> {
        if self.next_is(&["!"]) {
            self.at += 1;
            return Ok(!self.unary()?);
        }
        let mut value = self.primary()?;
        while self.next_is(&["'"]) {
            self.at += 1;
            value = !value;
        }
        Ok(value)
    }

    fn primary(&mut self) -> Result<bool> {
        let Some(token) = self.tokens.get(self.at) else {
            fail!("function {} ends where an operand was expected", self.expression);
        };
        self.at += 1;
        match token.as_str() {
            "(" => {
                let value = self.or()?;
                if !self.next_is(&[")"]) {
                    fail!("function {} has an unclosed parenthesis", self.expression);
                }
                self.at += 1;
                Ok(value)
            }
            "0" => Ok(false),
            "1" => Ok(true),
            name if is_operand(name) => match self.levels.get(name) {
                Some(level) => Ok(*level),
                None => fail!("function {} names {name}, which is not an input of the cell", self.expression),
            },
            other => fail!("function {} has '{other}' where an operand was expected", self.expression),
        }
    }
}

/// Input levels under which the related pin disables the output from one driven level.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    /// The table this state checks: cell_rise leaves a driven low, cell_fall a driven high.
    pub edge: Edge,
    /// Whether the related pin rises to disable the output.
    pub related_rises: bool,
    /// Every other input and its level.
    pub side: Vec<(String, bool)>,
}

/// Every side state of the other inputs under which the related pin alone disables the output.
pub fn stimuli(group: &DisableGroup) -> Result<Vec<Stimulus>> {
    let place = || format!("the disable group of {} pin {} from {}", group.cell, group.pin, group.related_pin);
    if !group.inputs.contains(&group.related_pin) {
        fail!("{}: the related pin is not an input of the cell", place());
    }
    let others: Vec<&String> = group.inputs.iter().filter(|input| **input != group.related_pin).collect();
    if others.len() > 12 {
        fail!("{}: {} side inputs are more than the bench enumerates", place(), others.len());
    }

    let mut found = Vec::new();
    for vector in 0..1u32 << others.len() {
        let mut levels: BTreeMap<String, bool> =
            others.iter().enumerate().map(|(bit, name)| (name.to_string(), vector & (1 << bit) != 0)).collect();
        let mut floating = [false; 2];
        for related in [false, true] {
            levels.insert(group.related_pin.clone(), related);
            floating[related as usize] = evaluate(&group.three_state, &levels).context(place)?;
        }
        if floating[0] == floating[1] {
            continue;
        }
        let related_rises = floating[1];
        levels.insert(group.related_pin.clone(), !related_rises);
        let driven_high = evaluate(&group.function, &levels).context(place)?;
        let side = others.iter().map(|name| (name.to_string(), levels[name.as_str()])).collect();
        found.push(Stimulus { edge: if driven_high { Edge::Fall } else { Edge::Rise }, related_rises, side });
    }

    for edge in [Edge::Rise, Edge::Fall] {
        if !found.iter().any(|stimulus| stimulus.edge == edge) {
            fail!("{}: no input state disables a driven {}", place(), if edge == Edge::Rise { "low" } else { "high" });
        }
    }
    Ok(found)
}

// CASES

/// One simulation: a disable group's stimulus at one input transition of its table.
#[derive(Debug, Clone, PartialEq)]
pub struct Case {
    pub group: usize,
    pub stimulus: Stimulus,
    /// Position on the table's transition axis.
    pub point: usize,
    pub transition: f64,
    /// Full-swing duration of a straight ramp of the related pin's transition, which paces the step.
    pub ramp: f64,
    /// Corners of the related pin's edge in the driver waveform, as shares of the swing.
    pub edge: Vec<(f64, f64)>,
    /// The related pin's delay threshold, in volts.
    pub threshold: f64,
}

pub fn cases(view: &LibraryView, vdd: f64) -> Result<Vec<Case>> {
    let mut cases = Vec::new();
    for (index, group) in view.groups.iter().enumerate() {
        for stimulus in stimuli(group)? {
            let threshold = view.levels.input_pct(stimulus.related_rises) / 100.0 * vdd;
            for (point, &transition) in group.table(stimulus.edge).index_1.iter().enumerate() {
                if transition <= 0.0 {
                    fail!("{} pin {} has an input transition of {transition} s", group.cell, group.pin);
                }
                cases.push(Case {
                    group: index,
                    stimulus: stimulus.clone(),
                    point,
                    transition,
                    ramp: view.levels.ramp(transition, stimulus.related_rises),
                    edge: view.levels.edge(transition, stimulus.related_rises),
                    threshold,
                });
            }
        }
    }
    Ok(cases)
}

/// Time window of one run: its step limit, the time at which every output must have settled,
/// and the stop time a few steps later.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub step: f64,
    pub settled: f64,
    pub stop: f64,
}

impl Window {
    /// The fastest ramp gets `points_per_ramp` steps; the slowest ends `SETTLING` before the stop.
    ///
    /// The step comes from the fastest ramp of the run, not from each case's own ramp, because the
    /// driver turns off as quickly under a slow input as under a fast one, and a step taken from a
    /// slow ramp steps over that turn-off.
    pub fn for_cases(cases: &[Case], points_per_ramp: f64) -> Result<Window> {
        let fastest = cases.iter().map(|case| case.ramp).fold(f64::INFINITY, f64::min);
        let slowest = cases.iter().map(|case| case.edge[case.edge.len() - 1].0 - EDGE_START).fold(0.0, f64::max);
        if cases.is_empty() || !(points_per_ramp >= 1.0) {
            fail!("no window for {} cases at {points_per_ramp} points a ramp", cases.len());
        }
        let step = fastest / points_per_ramp;
        let settled = EDGE_START + slowest + SETTLING;
        Ok(Window { step, settled, stop: settled + 10.0 * step })
    }
}

/// Measure names of one case.
fn names(k: usize) -> [String; 4] {
    [format!("cross_{k}"), format!("before_{k}"), format!("after_{k}"), format!("last_{k}")]
}

pub struct Setting<'a> {
    pub corner: &'a Corner,
    pub kit: &'a Kit,
    pub cells: &'a BTreeMap<String, Cell>,
    pub groups: &'a [DisableGroup],
}

/// The deck of `cases`, numbered from 0 in the order given.
pub fn render_deck(setting: &Setting, cases: &[&Case], window: Window) -> Result<String> {
    let vdd = setting.corner.vdd;
    let mut subcircuits = BTreeMap::new();
    let mut instances = String::new();
    let mut measures = String::new();
    for (k, case) in cases.iter().enumerate() {
        let group = &setting.groups[case.group];
        let Some(cell) = setting.cells.get(&group.cell) else {
            fail!("no netlist was read for {}", group.cell);
        };
        subcircuits.insert(cell.name.clone(), cell.subcircuit.clone());

        // INSTANCE
        let stimulus = &case.stimulus;
        let table = if stimulus.edge == Edge::Rise { "cell_rise, 0 to Z" } else { "cell_fall, 1 to Z" };
        let mut levels =
            vec![format!("{} {}", group.related_pin, if stimulus.related_rises { "rising" } else { "falling" })];
        levels.extend(stimulus.side.iter().map(|(name, level)| format!("{name}={}", u8::from(*level))));
        let _ = writeln!(
            instances,
            "* case {k}: {} {}, {table}, {}, input transition {:.1} ps",
            cell.name,
            group.pin,
            levels.join(", "),
            case.transition * 1e12
        );
        let mut nodes = Vec::new();
        for port in &cell.ports {
            if let Some(supply) = cell.supplies.iter().find(|supply| &supply.pin == port) {
                nodes.push(if supply.power { "supply".to_string() } else { "0".to_string() });
                continue;
            }
            let node = format!("{}_{k}", deck::node(port));
            if cell.inputs.contains(port) {
                let level = |high: bool| number(if high { vdd } else { 0.0 });
                if *port == group.related_pin {
                    let (from, to) = if stimulus.related_rises { (0.0, vdd) } else { (vdd, 0.0) };
                    let corners: Vec<String> = crate::waveform::in_volts(&case.edge, from, to)
                        .iter()
                        .map(|&(time, volts)| format!("{} {}", number(time), number(volts)))
                        .collect();
                    let _ = writeln!(instances, "v{node} {node} 0 pwl(0 {} {})", number(from), corners.join(" "));
                } else {
                    let Some((_, high)) = stimulus.side.iter().find(|(name, _)| name == port) else {
                        fail!("input {port} of {} is not a pin of its Liberty cell", cell.name);
                    };
                    let _ = writeln!(instances, "v{node} {node} 0 {}", level(*high));
                }
            }
            nodes.push(node);
        }
        let output = format!("{}_{k}", deck::node(&group.pin));
        if !nodes.contains(&output) {
            fail!("{} has no port {}", cell.name, group.pin);
        }
        let _ = writeln!(instances, "xcase_{k} {} {}", nodes.join(" "), cell.name);
        let _ = writeln!(instances, "rsense_{k} {output} half {}", number(SENSE_OHMS));
        let _ = writeln!(instances);

        // MEASURES
        let related = format!("{}_{k}", deck::node(&group.related_pin));
        let [cross, before, after, last] = names(k);
        let direction = if stimulus.related_rises { "rise" } else { "fall" };
        let _ = writeln!(measures, "let offset_{k} = v({output}) - v(half)");
        let _ = writeln!(measures, "let size_{k} = abs(offset_{k})");
        let _ = writeln!(measures, "meas tran {cross} when v({related})={} {direction}=1", number(case.threshold));
        let _ = writeln!(measures, "meas tran {before} find offset_{k} at={}", number(EDGE_START / 2.0));
        let _ = writeln!(measures, "meas tran {after} find offset_{k} at={}", number(window.settled));
        let _ = writeln!(measures, "let level_{k} = {} * abs({before})", number(REMAINING_SHARE));
        let _ = writeln!(measures, "meas tran {last} when size_{k}=$&level_{k} fall=last");
    }

    let mut values = BTreeMap::new();
    values.insert("corner", setting.corner.name.clone());
    values.insert("sense", SENSE_OHMS.to_string());
    values.insert("count", cases.len().to_string());
    values.insert("models", setting.kit.models.display().to_string());
    values.insert("process", setting.corner.process.clone());
    values.insert("temp", number(setting.corner.temp));
    values.insert("subcircuits", subcircuits.into_values().collect::<Vec<_>>().join("\n"));
    values.insert("vdd", number(vdd));
    values.insert("half", number(vdd / 2.0));
    values.insert("cases", instances.trim_end().to_string());
    values.insert("step", number(window.step));
    values.insert("stop", number(window.stop));
    values.insert("measures", measures.trim_end().to_string());
    render(DECK, &values)
}

// NGSPICE

/// Runs `program -b` on a deck in `folder` and gives back everything it printed.
///
/// HOME and the working folder are the run folder, so that no other .spiceinit is read; the one
/// written here sends the characteriser's session settings, which ngspice reads before the deck.
pub fn run_ngspice(program: &str, folder: &Path, name: &str, deck: &str, limit: Duration) -> Result<String> {
    std::fs::create_dir_all(folder).context(|| format!("creating {}", folder.display()))?;
    let mut init: Vec<&str> = deck::PRELUDE.to_vec();
    init.push("set num_threads=1");
    std::fs::write(folder.join(".spiceinit"), init.join("\n") + "\n")?;
    let deck_file = format!("{name}.sp");
    let log_file = folder.join(format!("{name}.log"));
    std::fs::write(folder.join(&deck_file), deck)?;
    let log = std::fs::File::create(&log_file).context(|| format!("creating {}", log_file.display()))?;

    let mut child = Command::new(program)
        .arg("-b")
        .arg(&deck_file)
        .current_dir(folder)
        .env("HOME", folder)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .spawn()
        .context(|| format!("starting {program}"))?;
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if started.elapsed() > limit {
            let _ = child.kill();
            let _ = child.wait();
            fail!("{program} on {} ran past its limit of {} s and was stopped", deck_file, limit.as_secs());
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let output = std::fs::read_to_string(&log_file).context(|| format!("reading {}", log_file.display()))?;
    if !status.success() {
        fail!("{program} on {} ended with {status}; its log is {}", deck_file, log_file.display());
    }
    Ok(output)
}

/// The value of every named measure; any ngspice error, a missing, repeated or garbled result fails.
pub fn parse_measures(output: &str, names: &[String]) -> Result<BTreeMap<String, f64>> {
    let errors: Vec<&str> = output.lines().filter(|line| is_error(line)).collect();
    if !errors.is_empty() {
        fail!("ngspice reported: {}", errors.join(" | "));
    }
    let mut values = BTreeMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if !names.iter().any(|wanted| wanted == name) {
            continue;
        }
        let mut words = rest.split_whitespace();
        let (Some(word), None) = (words.next(), words.next()) else {
            fail!("measure {name} printed '{}', not one number", rest.trim());
        };
        let value: f64 = match word.parse() {
            Ok(value) if f64::is_finite(value) => value,
            _ => fail!("measure {name} printed '{word}', not a finite number"),
        };
        if values.insert(name.to_string(), value).is_some() {
            fail!("measure {name} was printed twice");
        }
    }
    if let Some(missing) = names.iter().find(|name| !values.contains_key(name.as_str())) {
        fail!("ngspice printed no result for measure {missing}");
    }
    Ok(values)
}

/// Disable time of each case, in the deck's order, from its measures.
pub fn delays(cases: &[&Case], values: &BTreeMap<String, f64>) -> Result<Vec<f64>> {
    let mut delays = Vec::new();
    for (k, case) in cases.iter().enumerate() {
        let [cross, before, after, last] = names(k).map(|name| values[&name]);
        let driven_high = case.stimulus.edge == Edge::Fall;
        if (before > 0.0) != driven_high || before == 0.0 {
            fail!(
                "case {k}: the output sits {} mV from VDD/2 before the edge, but should be driven {}",
                before * 1e3,
                if driven_high { "high" } else { "low" }
            );
        }
        // An output still near the level at the end could cross it again after the run.
        if after.abs() >= REMAINING_SHARE * before.abs() / 2.0 {
            fail!(
                "case {k}: the output is still {:.1}% of its offset from VDD/2 at the end of the run",
                100.0 * after.abs() / before.abs()
            );
        }
        delays.push(last - cross);
    }
    Ok(delays)
}

/// Runs `cases` in one deck and gives their disable times.
pub fn simulate(setting: &Setting, cases: &[&Case], window: Window, folder: &Path, name: &str) -> Result<Vec<f64>> {
    let text = render_deck(setting, cases, window)?;
    let output = run_ngspice("ngspice", folder, name, &text, TIME_LIMIT)?;
    let names: Vec<String> = (0..cases.len()).flat_map(names).collect();
    let values = parse_measures(&output, &names).context(|| format!("{name}.sp in {}", folder.display()))?;
    delays(cases, &values)
}

// COMPARISON

/// One table row of one disable group against the fixture.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub edge: Edge,
    pub transition: f64,
    /// The entry of the table's row farthest from the fixture.
    pub library: f64,
    pub fixture: f64,
    /// Whether the transition is the first or last of the axis, where the row is gated.
    pub end: bool,
}

impl Row {
    pub fn difference(&self) -> f64 {
        self.library - self.fixture
    }

    pub fn error_pct(&self) -> Result<f64> {
        Ok(error_pct(self.library, self.fixture)
            .context(|| format!("{} {} {} at {} s", self.cell, self.pin, table_name(self.edge), self.transition))?
            .abs())
    }
}

pub fn table_name(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "cell_rise (0 to Z)",
        Edge::Fall => "cell_fall (1 to Z)",
    }
}

/// Rows of every group and edge. The fixture figure of a point is its slowest side state, as the
/// library keeps the worst over side states.
pub fn rows(groups: &[DisableGroup], cases: &[Case], delays: &[f64]) -> Result<Vec<Row>> {
    if cases.len() != delays.len() {
        fail!("{} cases and {} disable times", cases.len(), delays.len());
    }
    let mut rows = Vec::new();
    for (index, group) in groups.iter().enumerate() {
        for edge in [Edge::Rise, Edge::Fall] {
            let table = group.table(edge);
            for (point, &transition) in table.index_1.iter().enumerate() {
                let fixture = cases
                    .iter()
                    .zip(delays)
                    .filter(|(case, _)| case.group == index && case.stimulus.edge == edge && case.point == point)
                    .map(|(_, delay)| *delay)
                    .fold(f64::NEG_INFINITY, f64::max);
                if !fixture.is_finite() {
                    fail!("no case ran {} {} {} at {transition} s", group.cell, group.pin, table_name(edge));
                }
                let library = table.values[point]
                    .iter()
                    .copied()
                    .fold(None, |worst: Option<f64>, value| match worst {
                        Some(worst) if (worst - fixture).abs() >= (value - fixture).abs() => Some(worst),
                        _ => Some(value),
                    })
                    .ok_or_else(|| error!("{} {} {} has an empty row", group.cell, group.pin, table_name(edge)))?;
                rows.push(Row {
                    cell: group.cell.clone(),
                    pin: group.pin.clone(),
                    related_pin: group.related_pin.clone(),
                    edge,
                    transition,
                    library,
                    fixture,
                    end: point == 0 || point + 1 == table.index_1.len(),
                });
            }
        }
    }
    Ok(rows)
}

/// The gated figure: the worst relative error over the rows at the ends of each axis.
pub fn error_figure(rows: &[Row]) -> Result<f64> {
    let mut worst: Option<f64> = None;
    for row in rows.iter().filter(|row| row.end) {
        let error = row.error_pct()?;
        worst = Some(worst.map_or(error, |worst| worst.max(error)));
    }
    worst.ok_or_else(|| error!("no row at the end of a transition axis was compared"))
}

/// For the report only: the largest absolute difference over every row, in seconds.
pub fn largest_difference(rows: &[Row]) -> Result<f64> {
    rows.iter()
        .map(|row| row.difference().abs())
        .fold(None, |worst: Option<f64>, value| Some(worst.map_or(value, |worst| worst.max(value))))
        .ok_or_else(|| error!("no row was compared"))
}

/// The one line of stdout, which signoff reads as the figure disable.error_pct. It is written in
/// full, so that no rounding brings a figure just past the bound within it.
pub fn figure_line(error_pct: f64) -> String {
    format!("error_pct = {error_pct}")
}

pub fn table(rows: &[Row]) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "| cell | pin | related pin | table | input transition (ps) | library (ps) | fixture (ps) | difference (ps) | error (%) |"
    );
    let _ = writeln!(text, "|---|---|---|---|---:|---:|---:|---:|---:|");
    for row in rows {
        let error = if row.end {
            let error = row.error_pct()?;
            format!("{error:.2}{}", if error > BOUND_PCT { " (over the bound)" } else { "" })
        } else {
            "not gated".to_string()
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.1} | {:.1} | {:.1} | {:.1} | {error} |",
            row.cell,
            row.pin,
            row.related_pin,
            table_name(row.edge),
            row.transition * 1e12,
            row.library * 1e12,
            row.fixture * 1e12,
            row.difference() * 1e12
        );
    }
    Ok(text)
}

// BENCH

/// The corner given on the command line, else the one signoff names.
pub fn corner_name(given: Option<String>, signoff: Option<String>) -> Result<String> {
    match given.or(signoff) {
        Some(corner) if !corner.is_empty() => Ok(corner),
        _ => fail!("no corner: give --corner or set SIGNOFF_CORNER"),
    }
}

pub struct Request<'a> {
    pub corner: &'a Corner,
    pub kit: &'a Kit,
    pub library: &'a Path,
    /// Folder of the decks, their logs and the report.
    pub folder: &'a Path,
    pub command: &'a str,
    /// One ngspice run per case, each with the window of its own ramp, in place of one run for all.
    pub separate: bool,
    pub points_per_ramp: f64,
}

/// The library's disable groups, the cases run and the fixture's disable time of each.
pub struct Measured {
    pub view: LibraryView,
    pub cases: Vec<Case>,
    pub delays: Vec<f64>,
}

pub fn measure(request: &Request) -> Result<Measured> {
    let corner = request.corner;
    let text = std::fs::read_to_string(request.library)
        .context(|| format!("reading the Liberty of {}, {}", corner.name, request.library.display()))?;
    let view = read_library(&text, &request.library.display().to_string())?;
    if (view.voltage - corner.vdd).abs() > 1e-9 * corner.vdd || (view.temperature - corner.temp).abs() > 1e-9 {
        fail!(
            "{} is for {} V and {} C, but corner {} is {} V and {} C",
            request.library.display(),
            view.voltage,
            view.temperature,
            corner.name,
            corner.vdd,
            corner.temp
        );
    }

    // NETLISTS
    let mut cells = BTreeMap::new();
    for group in &view.groups {
        if !cells.contains_key(&group.cell) {
            let cell = request.kit.cell(&group.cell)?;
            for input in &cell.inputs {
                if !group.inputs.contains(input) {
                    fail!("input {input} of {} has no pin in {}", cell.name, request.library.display());
                }
            }
            cells.insert(group.cell.clone(), cell);
        }
    }
    let setting = Setting { corner, kit: request.kit, cells: &cells, groups: &view.groups };

    // SIMULATION
    let cases = cases(&view, corner.vdd)?;
    let stem = format!("disable.{}", corner.name);
    let delays = if request.separate {
        let mut delays = Vec::new();
        for (k, case) in cases.iter().enumerate() {
            let window = Window::for_cases(std::slice::from_ref(case), request.points_per_ramp)?;
            let name = format!("{stem}.case{k}");
            delays.extend(simulate(&setting, &[case], window, request.folder, &name)?);
        }
        delays
    } else {
        let window = Window::for_cases(&cases, request.points_per_ramp)?;
        let all: Vec<&Case> = cases.iter().collect();
        simulate(&setting, &all, window, request.folder, &stem)?
    };
    Ok(Measured { view, cases, delays })
}

pub struct Outcome {
    pub error_pct: f64,
    pub largest_difference: f64,
    pub table: String,
    pub report: PathBuf,
}

pub fn run(request: &Request) -> Result<Outcome> {
    let measured = measure(request)?;

    // COMPARISON
    let rows = rows(&measured.view.groups, &measured.cases, &measured.delays)?;
    let error_pct = error_figure(&rows)?;
    let largest_difference = largest_difference(&rows)?;
    let table = table(&rows)?;

    // REPORT
    let mut markdown = String::new();
    let _ = writeln!(markdown, "# Disable delays at {}\n", request.corner.name);
    let _ = writeln!(
        markdown,
        "Made by `{}`. Each output is tied to VDD/2 through {SENSE_OHMS} ohm, and its disable time runs from the related pin's threshold crossing until the output's offset from VDD/2 has last fallen to {}% of its value before the edge. {}\n",
        request.command,
        REMAINING_SHARE * 100.0,
        if request.separate { "Each case had its own ngspice run." } else { "All cases ran in one ngspice run." }
    );
    markdown.push_str(&table);
    let _ = writeln!(
        markdown,
        "\nThe gated figure is the worst error at the two ends of each transition axis, {error_pct:.2}% against a bound of {BOUND_PCT}%. Between the ends the 1 to Z delay passes through zero, so those rows are compared by difference only. The largest difference over every row is {:.1} ps and gates nothing.",
        largest_difference * 1e12
    );
    let report = request.folder.join(format!("disable.{}.md", request.corner.name));
    std::fs::write(&report, &markdown).context(|| format!("writing {}", report.display()))?;

    Ok(Outcome { error_pct, largest_difference, table, report })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Supply;

    const LIBERTY: &str = include_str!("../../tests/cases/disable/ebufn_2.tt_025C_1v80.lib");

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    // LIBRARY

    #[test]
    fn the_test_liberty_gives_one_group_in_seconds() {
        let view = read_library(LIBERTY, "test").unwrap();
        assert_eq!(view.voltage, 1.8);
        assert_eq!(view.levels.input_rise_pct, 50.0);
        assert!((view.levels.ramp(0.6e-9, true) - 1e-9).abs() < 1e-21);
        let [group] = view.groups.as_slice() else { panic!("{} groups", view.groups.len()) };
        assert_eq!((group.pin.as_str(), group.related_pin.as_str()), ("Z", "TE_B"));
        assert_eq!((group.three_state.as_str(), group.function.as_str()), ("TE_B", "A"));
        assert_eq!(group.inputs, ["A", "TE_B"]);
        assert!((group.cell_rise.index_1[0] - 8e-12).abs() < 1e-18);
        assert!((group.cell_fall.values[0][0] - 12.0598e-12).abs() < 1e-17);
        assert!((group.cell_rise.values[0][0] - 19.7856e-12).abs() < 1e-17);
    }

    #[test]
    fn a_library_without_a_disable_group_fails() {
        let text = LIBERTY.replace("three_state_disable", "three_state_enable");
        let error = read_library(&text, "test").unwrap_err();
        assert!(error.0.contains("no three_state_disable"), "{error}");
    }

    #[test]
    fn a_three_state_pin_without_a_disable_group_fails() {
        let start = LIBERTY.find("    cell (").unwrap();
        let copy = LIBERTY[start..LIBERTY.rfind('}').unwrap()]
            .replace("sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__ebufn_1")
            .replace("three_state_disable", "three_state_enable");
        let text = format!("{}{copy}}}\n", &LIBERTY[..LIBERTY.rfind('}').unwrap()]);
        let error = read_library(&text, "test").unwrap_err();
        assert!(error.0.contains("ebufn_1 pin Z"), "{error}");
    }

    #[test]
    fn a_library_whose_only_disable_group_is_another_cells_fails() {
        let text = LIBERTY.replace("sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__ebufn_1");
        let error = read_library(&text, "test").unwrap_err();
        assert!(error.0.contains("sky130_fd_sc_hd__ebufn_2"), "{error}");
        let start = LIBERTY.find("    cell (").unwrap();
        let copy =
            LIBERTY[start..LIBERTY.rfind('}').unwrap()].replace("sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__ebufn_1");
        let text = format!("{}{copy}}}\n", &LIBERTY[..LIBERTY.rfind('}').unwrap()]);
        assert_eq!(read_library(&text, "test").unwrap().groups.len(), 2);
    }

    #[test]
    fn a_missing_table_fails() {
        let text = LIBERTY.replace("cell_fall (", "fall_power (");
        let error = read_library(&text, "test").unwrap_err();
        assert!(error.0.contains("cell_fall"), "{error}");
    }

    #[test]
    fn a_garbled_value_fails() {
        let text = LIBERTY.replacen("0.0197856000", "0.01978x6000", 1);
        assert!(read_library(&text, "test").is_err());
    }

    #[test]
    fn a_scalar_table_fails() {
        let start = LIBERTY.find("cell_rise (").unwrap();
        let end = start + LIBERTY[start..].find('}').unwrap() + 1;
        let text = format!("{}cell_rise (\"scalar\") {{ values(\"0.03\"); }}{}", &LIBERTY[..start], &LIBERTY[end..]);
        let error = read_library(&text, "test").unwrap_err();
        assert!(error.0.contains("scalar"), "{error}");
    }

    #[test]
    fn a_swapped_library_swaps_the_tables_read() {
        let view = read_library(LIBERTY, "test").unwrap();
        let swapped = LIBERTY
            .replace("cell_rise (", "held (")
            .replace("cell_fall (", "cell_rise (")
            .replace("held (", "cell_fall (");
        let swapped = read_library(&swapped, "test").unwrap();
        assert_eq!(swapped.groups[0].cell_rise, view.groups[0].cell_fall);
        assert_eq!(swapped.groups[0].cell_fall, view.groups[0].cell_rise);
    }

    // LOGIC

    #[test]
    fn liberty_operators_evaluate() {
        let state = levels(&[("A", true), ("B", false), ("C", true)]);
        assert!(evaluate("A", &state).unwrap());
        assert!(!evaluate("!A", &state).unwrap());
        assert!(!evaluate("A'", &state).unwrap());
        assert!(evaluate("(A&!B) | C", &state).unwrap());
        assert!(!evaluate("A B", &state).unwrap());
        assert!(evaluate("A B' C", &state).unwrap());
        assert!(evaluate("A*C + B", &state).unwrap());
        assert!(!evaluate("A ^ C", &state).unwrap());
        assert!(evaluate("!(B | 0) & 1", &state).unwrap());
    }

    #[test]
    fn an_unknown_pin_or_a_garbled_function_fails() {
        let state = levels(&[("A", true)]);
        assert!(evaluate("A & D", &state).is_err());
        assert!(evaluate("(A", &state).is_err());
        assert!(evaluate("A &", &state).is_err());
        assert!(evaluate("A ? A", &state).is_err());
        assert!(evaluate("A )", &state).is_err());
    }

    fn ebufn(three_state: &str, function: &str) -> DisableGroup {
        let view = read_library(LIBERTY, "test").unwrap();
        DisableGroup { three_state: three_state.to_string(), function: function.to_string(), ..view.groups[0].clone() }
    }

    #[test]
    fn ebufn_2_disables_a_low_with_a_low_and_a_high_with_a_high() {
        let stimuli = stimuli(&ebufn("TE_B", "A")).unwrap();
        assert_eq!(
            stimuli,
            [
                Stimulus { edge: Edge::Rise, related_rises: true, side: vec![("A".to_string(), false)] },
                Stimulus { edge: Edge::Fall, related_rises: true, side: vec![("A".to_string(), true)] },
            ]
        );
    }

    #[test]
    fn an_active_high_enable_falls_to_disable() {
        let stimuli = stimuli(&ebufn("!TE_B", "!A")).unwrap();
        assert_eq!(stimuli.len(), 2);
        assert!(stimuli.iter().all(|stimulus| !stimulus.related_rises));
        assert_eq!(
            stimuli[0],
            Stimulus { edge: Edge::Fall, related_rises: false, side: vec![("A".to_string(), false)] }
        );
    }

    #[test]
    fn a_related_pin_that_never_disables_fails() {
        assert!(stimuli(&ebufn("A", "A")).is_err());
        assert!(stimuli(&ebufn("TE_B", "1")).is_err());
    }

    // NGSPICE

    fn names_of(cases: usize) -> Vec<String> {
        (0..cases).flat_map(names).collect()
    }

    #[test]
    fn each_measure_is_read_once() {
        let output = "Circuit: * disable\ncross_0             =  1.006667e-09\nbefore_0 = 1.5e-02\nafter_0 = -2.6e-09\nlast_0 = 1.035e-09\n";
        let values = parse_measures(output, &names_of(1)).unwrap();
        assert_eq!(values["cross_0"], 1.006667e-09);
        assert_eq!(values["after_0"], -2.6e-09);
    }

    #[test]
    fn a_missing_garbled_or_repeated_measure_fails() {
        let good = "cross_0 = 1e-09\nbefore_0 = 1.5e-02\nafter_0 = 1e-09\nlast_0 = 1.035e-09\n";
        assert!(parse_measures(&good.replace("last_0 = 1.035e-09\n", ""), &names_of(1)).is_err());
        assert!(parse_measures(&good.replace("1.035e-09", "1.0.35e-09"), &names_of(1)).is_err());
        assert!(parse_measures(&good.replace("1.035e-09", "failed"), &names_of(1)).is_err());
        assert!(parse_measures(&good.replace("1.035e-09", "nan"), &names_of(1)).is_err());
        assert!(parse_measures(&good.replace("1.035e-09", "1e-9 at=2e-9"), &names_of(1)).is_err());
        assert!(parse_measures(&format!("{good}last_0 = 2e-09\n"), &names_of(1)).is_err());
        assert!(
            parse_measures(&format!("{good}Error: measure  last_0  (WHEN) : out of interval\n"), &names_of(1)).is_err()
        );
        assert!(parse_measures(good, &names_of(1)).is_ok());
    }

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("uptic-disable-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn a_failed_ngspice_run_fails() {
        let limit = Duration::from_secs(60);
        let deck = "* bad\nxdut a b sky130_fd_sc_hd__nothing\n.control\ntran 1p 1n\nmeas tran cross_0 when v(a)=0.5 rise=1\n.endc\n.end\n";
        let run = run_ngspice("ngspice", &folder("bad"), "bad", deck, limit);
        assert!(run.and_then(|output| parse_measures(&output, &names_of(1))).is_err());
        assert!(run_ngspice("false", &folder("false"), "false", deck, limit).is_err());
        assert!(run_ngspice("uptic-no-such-program", &folder("none"), "none", deck, limit).is_err());

        // ngspice ends well after a measure that fails.
        let measures =
            names_of(1).iter().map(|name| format!("meas tran {name} find v(a) at=0.5n\n")).collect::<String>();
        let circuit =
            format!("* measure\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 1n\n{measures}.endc\n.end\n");
        let output = run_ngspice("ngspice", &folder("measure"), "measure", &circuit, limit).unwrap();
        assert!(parse_measures(&output, &names_of(1)).is_ok());
        let failing = circuit.replace("cross_0 find v(a) at=0.5n", "cross_0 when v(a)=2 rise=1");
        let output = run_ngspice("ngspice", &folder("failing"), "failing", &failing, limit).unwrap();
        let error = parse_measures(&output, &names_of(1)).unwrap_err();
        assert!(error.0.contains("cross_0"), "{error}");
    }

    #[test]
    fn a_run_past_its_limit_fails() {
        // bash takes -b as an option and runs the deck file as a script.
        let error = run_ngspice("bash", &folder("slow"), "slow", "sleep 5\n", Duration::from_millis(300)).unwrap_err();
        assert!(error.0.contains("limit"), "{error}");
    }

    fn case(edge: Edge, point: usize, transition: f64) -> Case {
        Case {
            group: 0,
            stimulus: Stimulus { edge, related_rises: true, side: vec![("A".to_string(), edge == Edge::Fall)] },
            point,
            transition,
            ramp: transition / 0.6,
            edge: vec![(EDGE_START, 0.0), (EDGE_START + transition / 0.6, 1.0)],
            threshold: 0.9,
        }
    }

    fn measured(before: f64, after: f64) -> BTreeMap<String, f64> {
        let mut values = BTreeMap::new();
        values.insert("cross_0".to_string(), 1.0e-9);
        values.insert("before_0".to_string(), before);
        values.insert("after_0".to_string(), after);
        values.insert("last_0".to_string(), 1.03e-9);
        values
    }

    #[test]
    fn a_disable_time_runs_from_the_crossing() {
        let low = case(Edge::Rise, 0, 8e-12);
        let delays = delays(&[&low], &measured(-0.03, 1e-6)).unwrap();
        assert!((delays[0] - 30e-12).abs() < 1e-18);
    }

    #[test]
    fn an_output_on_the_wrong_side_of_vdd_2_fails() {
        let low = case(Edge::Rise, 0, 8e-12);
        let high = case(Edge::Fall, 0, 8e-12);
        assert!(delays(&[&low], &measured(0.03, 1e-6)).is_err());
        assert!(delays(&[&high], &measured(-0.03, 1e-6)).is_err());
        assert!(delays(&[&high], &measured(0.0, 0.0)).is_err());
    }

    #[test]
    fn an_output_not_settled_at_the_end_fails() {
        let high = case(Edge::Fall, 0, 8e-12);
        // Half of the share of the 30 mV offset before the edge is 7.5 mV.
        assert!(delays(&[&high], &measured(0.03, 0.0075 - 1e-6)).is_ok());
        assert!(delays(&[&high], &measured(0.03, 0.0075)).is_err());
        assert!(delays(&[&high], &measured(0.03, -0.0076)).is_err());
    }

    // COMPARISON

    /// A group with two transitions whose tables repeat each row's value over two loads.
    fn group(rise: [f64; 2], fall: [f64; 2]) -> DisableGroup {
        let table = |values: [f64; 2]| {
            Table::new(vec![8e-12, 1.5e-9], vec![0.0005, 0.05], values.iter().map(|value| vec![*value; 2]).collect())
                .unwrap()
        };
        DisableGroup { cell_rise: table(rise), cell_fall: table(fall), ..ebufn("TE_B", "A") }
    }

    /// Rows of a group against fixture figures, both in ps, in the order rise then fall.
    fn rows_of(group: &DisableGroup, rise: [f64; 2], fall: [f64; 2]) -> Vec<Row> {
        let cases = vec![
            case(Edge::Rise, 0, 8e-12),
            case(Edge::Rise, 1, 1.5e-9),
            case(Edge::Fall, 0, 8e-12),
            case(Edge::Fall, 1, 1.5e-9),
        ];
        let delays = [rise[0], rise[1], fall[0], fall[1]].map(|value| value * 1e-12);
        rows(std::slice::from_ref(group), &cases, &delays).unwrap()
    }

    fn ps(values: [f64; 2]) -> [f64; 2] {
        values.map(|value| value * 1e-12)
    }

    #[test]
    fn the_worst_end_is_picked_in_both_orders() {
        let fixture = ([50.0, 100.0], [40.0, -100.0]);
        let first = rows_of(&group(ps([55.0, 100.0]), ps([40.0, -101.0])), fixture.0, fixture.1);
        let last = rows_of(&group(ps([50.5, 100.0]), ps([40.0, -110.0])), fixture.0, fixture.1);
        assert!((error_figure(&first).unwrap() - 10.0).abs() < 1e-9);
        assert!((error_figure(&last).unwrap() - 10.0).abs() < 1e-9);
        assert!((largest_difference(&first).unwrap() - 5e-12).abs() < 1e-18);
        assert!((largest_difference(&last).unwrap() - 10e-12).abs() < 1e-18);
    }

    #[test]
    fn the_row_entry_farthest_from_the_fixture_is_compared() {
        let mut group = group(ps([50.0, 100.0]), ps([40.0, -100.0]));
        group.cell_rise.values[1][1] = 90e-12;
        let rows = rows_of(&group, [50.0, 100.0], [40.0, -100.0]);
        assert!((error_figure(&rows).unwrap() - 10.0).abs() < 1e-9);
    }

    #[test]
    fn rows_between_the_ends_are_not_gated() {
        let cases: Vec<Case> = [8e-12, 100e-12, 1.5e-9]
            .iter()
            .enumerate()
            .flat_map(|(point, &transition)| [case(Edge::Rise, point, transition), case(Edge::Fall, point, transition)])
            .collect();
        let axis = |values: [f64; 3]| {
            Table::new(
                vec![8e-12, 100e-12, 1.5e-9],
                vec![0.0005, 0.05],
                values.iter().map(|value| vec![*value; 2]).collect(),
            )
            .unwrap()
        };
        let group = DisableGroup {
            cell_rise: axis([30e-12, 50e-12, 60e-12]),
            cell_fall: axis([35e-12, 3e-12, -100e-12]),
            ..ebufn("TE_B", "A")
        };
        // The middle 1 to Z point is 1 ps from zero and 2 ps off, a relative error of 200%.
        let delays: Vec<f64> = cases
            .iter()
            .map(|case| match (case.stimulus.edge, case.point) {
                (Edge::Fall, 1) => 1e-12,
                (edge, point) => group.table(edge).values[point][0],
            })
            .collect();
        let rows = rows(&[group], &cases, &delays).unwrap();
        assert_eq!(rows.iter().filter(|row| row.end).count(), 4);
        assert_eq!(error_figure(&rows).unwrap(), 0.0);
        assert!((largest_difference(&rows).unwrap() - 2e-12).abs() < 1e-18);
        assert!(table(&rows).unwrap().contains("not gated"));
    }

    #[test]
    fn just_inside_and_just_past_the_bound() {
        let fixture = ([28.9, 56.2], [34.5, -108.5]);
        for (scale, inside) in [(1.1999, true), (1.2001, false), (0.8001, true), (0.7999, false)] {
            let rise = group(ps([28.9, 56.2 * scale]), ps([34.5, -108.5]));
            let fall = group(ps([28.9, 56.2]), ps([34.5, -108.5 * scale]));
            for rows in [rows_of(&rise, fixture.0, fixture.1), rows_of(&fall, fixture.0, fixture.1)] {
                assert_eq!(error_figure(&rows).unwrap() <= BOUND_PCT, inside, "scale {scale}");
                assert_eq!(table(&rows).unwrap().contains("over the bound"), !inside, "scale {scale}");
            }
        }
    }

    /// Test numbers shaped like disable delays, in ps: 0 to Z and 1 to Z at the first and last
    /// input transition, at 1.8 V and at 1.2 V, from the probe method with its end at 10%.
    const PROTOTYPE: [([f64; 2], [f64; 2]); 2] = [([28.9, 56.2], [34.5, -108.5]), ([59.8, 1075.6], [91.9, -1755.6])];

    #[test]
    fn swapped_edges_and_doubled_tables_are_caught() {
        for (rise, fall) in PROTOTYPE {
            let right = rows_of(&group(ps(rise), ps(fall)), rise, fall);
            assert!(error_figure(&right).unwrap() < 1e-9);
            let swapped = rows_of(&group(ps(fall), ps(rise)), rise, fall);
            assert!(error_figure(&swapped).unwrap() > BOUND_PCT);
            let doubled = rows_of(&group(ps(rise.map(|value| 2.0 * value)), ps(fall)), rise, fall);
            assert!(error_figure(&doubled).unwrap() > BOUND_PCT);
            let halved = rows_of(&group(ps(rise), ps(fall.map(|value| 0.5 * value))), rise, fall);
            assert!(error_figure(&halved).unwrap() > BOUND_PCT);
        }
    }

    #[test]
    fn a_fixture_of_zero_at_an_end_fails() {
        let rows = rows_of(&group(ps([28.9, 56.2]), ps([34.5, -108.5])), [28.9, 56.2], [34.5, 0.0]);
        assert!(error_figure(&rows).is_err());
    }

    #[test]
    fn a_case_left_without_a_delay_fails() {
        let group = group(ps([28.9, 56.2]), ps([34.5, -108.5]));
        let cases = vec![case(Edge::Rise, 0, 8e-12), case(Edge::Rise, 1, 1.5e-9), case(Edge::Fall, 0, 8e-12)];
        assert!(rows(&[group.clone()], &cases, &[1e-11, 1e-11, 1e-11]).is_err());
        assert!(rows(&[group], &cases, &[1e-11, 1e-11]).is_err());
    }

    #[test]
    fn the_slowest_side_state_gives_the_fixture_figure() {
        let group = group(ps([30.0, 56.2]), ps([34.5, -108.5]));
        let mut cases = vec![
            case(Edge::Rise, 0, 8e-12),
            case(Edge::Rise, 1, 1.5e-9),
            case(Edge::Fall, 0, 8e-12),
            case(Edge::Fall, 1, 1.5e-9),
        ];
        cases.push(cases[0].clone());
        for delays in
            [[28e-12, 56.2e-12, 34.5e-12, -108.5e-12, 30e-12], [30e-12, 56.2e-12, 34.5e-12, -108.5e-12, 28e-12]]
        {
            let rows = rows(&[group.clone()], &cases, &delays).unwrap();
            assert!(error_figure(&rows).unwrap() < 1e-9);
        }
    }

    // DECK

    #[test]
    fn the_window_steps_on_the_fastest_ramp_and_outlasts_the_slowest() {
        let cases = [case(Edge::Rise, 1, 1.5e-9), case(Edge::Rise, 0, 12e-12)];
        let window = Window::for_cases(&cases, 40.0).unwrap();
        assert!((window.step - 0.5e-12).abs() < 1e-20);
        assert!((window.settled - (EDGE_START + 2.5e-9 + SETTLING)).abs() < 1e-20);
        assert!(window.stop > window.settled);
        assert!(Window::for_cases(&[], 40.0).is_err());
    }

    #[test]
    fn the_deck_holds_each_case_and_its_measures() {
        let view = read_library(LIBERTY, "test").unwrap();
        let corner = Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 25.0 };
        let kit = Kit {
            name: "kit".to_string(),
            library: "library".to_string(),
            netlist: PathBuf::from("netlist"),
            lef: PathBuf::from("lef"),
            header: PathBuf::from("header"),
            models: PathBuf::from("models.lib"),
        };
        let supply = |pin: &str, power: bool, body: bool| Supply { pin: pin.to_string(), power, body };
        let cell = Cell {
            name: "sky130_fd_sc_hd__ebufn_2".to_string(),
            ports: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].map(str::to_string).to_vec(),
            subcircuit: ".subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\n.ends".to_string(),
            inputs: vec!["A".to_string(), "TE_B".to_string()],
            outputs: vec!["Z".to_string()],
            supplies: vec![
                supply("VGND", false, false),
                supply("VNB", false, true),
                supply("VPB", true, true),
                supply("VPWR", true, false),
            ],
            area: 1.0,
        };
        let cells = BTreeMap::from([(cell.name.clone(), cell)]);
        let setting = Setting { corner: &corner, kit: &kit, cells: &cells, groups: &view.groups };
        let cases = cases(&view, 1.8).unwrap();
        assert_eq!(cases.len(), 14);
        let chosen = [&cases[0], &cases[13]];
        let window = Window::for_cases(&cases, 40.0).unwrap();
        let text = render_deck(&setting, &chosen, window).unwrap();
        assert!(text.contains(".lib \"models.lib\" tt"));
        assert!(text.contains("xcase_0 a_0 te_b_0 0 0 supply supply z_0 sky130_fd_sc_hd__ebufn_2"));
        assert!(text.contains("va_0 a_0 0 0e0"));
        assert!(text.contains("va_1 a_1 0 1.8e0"));
        // The driver waveform from 100 ps: 0.16576 units of the transition after it, 5% of 1.8 V.
        let line = text.lines().find(|line| line.starts_with("vte_b_1 ")).unwrap();
        let unit = cases[13].transition;
        let numbers: Vec<f64> =
            line["vte_b_1 te_b_1 0 pwl(".len()..line.len() - 1].split(' ').map(|word| word.parse().unwrap()).collect();
        assert_eq!(numbers.len(), 28, "{line}");
        assert_eq!(&numbers[..4], &[0.0, 0.0, 100e-12, 0.0], "{line}");
        assert!((numbers[4] - (100e-12 + 0.16576 * unit)).abs() < 1e-21 && (numbers[5] - 0.09).abs() < 1e-12, "{line}");
        assert!((numbers[26] - (100e-12 + 2.72769 * unit)).abs() < 1e-21 && numbers[27] == 1.8, "{line}");
        assert!(text.contains("rsense_1 z_1 half 1e2"));
        assert!(text.contains("meas tran cross_1 when v(te_b_1)=9e-1 rise=1"));
        assert!(text.contains("meas tran last_1 when size_1=$&level_1 fall=last"));
        assert_eq!(text.matches("\nxcase_").count(), 2);
        assert_eq!(text.matches(".subckt").count(), 1);
    }

    #[test]
    fn the_figure_line_is_the_one_signoff_reads() {
        assert_eq!(figure_line(0.9394), "error_pct = 0.9394");
        let past = 20.0 + 1e-9;
        let printed: f64 = figure_line(past).strip_prefix("error_pct = ").unwrap().parse().unwrap();
        assert_eq!(printed, past);
    }

    #[test]
    fn the_corner_comes_from_the_option_else_from_signoff() {
        assert_eq!(corner_name(Some("a".to_string()), Some("b".to_string())).unwrap(), "a");
        assert_eq!(corner_name(None, Some("b".to_string())).unwrap(), "b");
        assert!(corner_name(None, None).is_err());
        assert!(corner_name(None, Some(String::new())).is_err());
    }
}
