use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{Context, Result};
use crate::fail;
use crate::kit::{Cell, Kit};
use crate::model::Edge;
use crate::nets::evaluate::Library;
use crate::nets::generate::pin_group;
use crate::nets::reference::{instance, net_elements, net_node, Models, Window, RAMP_START};
use crate::paths::case::{self, PathCase, Stage, INPUT, OUTPUT};
use crate::paths::generate::connections;
use crate::pool::{Engine, Simulator};
use crate::protocol::{Point, Probe, Reading};
use crate::spef::{self, Spef};
use crate::spice::deck::{self, alter_pwl, number};

pub const PATH_BENCH: &str = include_str!("../../decks/path.sp");

// ONE CASE

/// A case with its SPEF, as read from its files.
pub struct Loaded {
    pub case: PathCase,
    pub spef: Spef,
}

impl Loaded {
    pub fn read(case_file: &Path) -> Result<Loaded> {
        let case = PathCase::read(case_file)?;
        let spef_file = case::sibling(case_file, "spef");
        let text = std::fs::read_to_string(&spef_file).context(|| format!("reading {}", spef_file.display()))?;
        let spef = spef::read(&text).context(|| spef_file.display().to_string())?;
        for net in case.path_nets() {
            spef.net(&net).context(|| format!("path case {}", case.name))?;
        }
        Ok(Loaded { case, spef })
    }
}

pub fn read_cases(folder: &Path) -> Result<Vec<Loaded>> {
    case::case_files(folder)?.iter().map(|file| Loaded::read(file)).collect()
}

/// Whether a stage's output rises with its input in one of its side states.
pub fn positive(library: &Library, stage: &Stage, state: &BTreeMap<String, bool>) -> Result<bool> {
    let pin = pin_group(&library.group, &stage.cell, &stage.output)?;
    let Some(function) = pin.simple("function").map(|value| value.text().to_string()) else {
        fail!("{} pin {} has no function", stage.cell, stage.output);
    };
    let mut levels = state.clone();
    let mut values = Vec::new();
    for level in [false, true] {
        levels.insert(stage.input.clone(), level);
        values.push(crate::benches::disable::evaluate(&function, &levels)?);
    }
    if values[0] == values[1] {
        fail!("stage {} ({}) does not move {} in side state {state:?}", stage.instance, stage.cell, stage.output);
    }
    Ok(values[1])
}

/// The edge at each stage's output for an input edge and a combination of side states.
pub fn stage_edges(library: &Library, case: &PathCase, input_edge: Edge, combination: &[usize]) -> Result<Vec<Edge>> {
    let mut edge = input_edge;
    let mut edges = Vec::new();
    for (stage, &state) in case.stages.iter().zip(combination) {
        if !positive(library, stage, &stage.states[state])? {
            edge = edge.opposite();
        }
        edges.push(edge);
    }
    Ok(edges)
}

// DECK

/// SPICE node of an instance pin: its side port's node for a side input, else its SPEF node.
fn pin_node(instance: &str, pin: &str, net: &str, side_ports: &[String]) -> String {
    if side_ports.iter().any(|port| port == net) {
        net_node(net)
    } else {
        net_node(&format!("{instance}:{pin}"))
    }
}

pub fn deck(loaded: &Loaded, library: &Library, kit: &Kit, models: &Models, vdd: f64) -> Result<Vec<String>> {
    let case = &loaded.case;
    let side_ports = case.side_ports();

    // Cells
    let mut cells: Vec<Cell> = Vec::new();
    let instances = connections(case, library)?;
    for joined in &instances {
        if !cells.iter().any(|known| known.name == joined.cell) {
            cells.push(kit.cell(&joined.cell)?);
        }
    }

    // Instances
    let mut lines = Vec::new();
    for joined in &instances {
        let cell = cells.iter().find(|known| known.name == joined.cell).unwrap();
        let pins: BTreeMap<String, String> = joined
            .pins
            .iter()
            .map(|(pin, net)| (pin.clone(), pin_node(&joined.instance, pin, net, &side_ports)))
            .collect();
        lines.push(instance(&format!("x{}", joined.instance.to_ascii_lowercase()), cell, &pins)?);
    }

    // Nets
    let mut nets = Vec::new();
    for (position, net) in loaded.spef.nets.iter().enumerate() {
        nets.extend(net_elements(net, &format!("{position}_")));
    }

    let sides: Vec<String> = side_ports
        .iter()
        .map(|port| format!("v{} {} 0 pwl(0 0 1 0)", port.to_ascii_lowercase(), net_node(port)))
        .collect();
    let used: Vec<&Cell> = cells.iter().collect();
    let mut values = BTreeMap::new();
    values.insert("case", case.name.clone());
    values.insert("corner", case.corner.clone());
    values.insert("models", models.lines());
    values.insert("subcircuits", models.subcircuits(&used)?);
    values.insert("vdd", number(vdd));
    values.insert("input", net_node(INPUT));
    values.insert("output", net_node(OUTPUT));
    values.insert("sides", sides.join("\n"));
    values.insert("nets", nets.join("\n"));
    values.insert("instances", lines.join("\n"));
    values.insert("load", number(case.load_ff * 1e-15));
    Ok(deck::render(PATH_BENCH, &values)?.lines().map(str::to_string).collect())
}

// POINTS

/// The probed pins of a case in order: the input port, each stage's input and output, and the
/// output port, as SPEF names.
pub fn probed(case: &PathCase) -> Vec<String> {
    let mut pins = vec![INPUT.to_string()];
    for stage in &case.stages {
        pins.push(format!("{}:{}", stage.instance, stage.input));
        pins.push(format!("{}:{}", stage.instance, stage.output));
    }
    pins.push(OUTPUT.to_string());
    pins
}

/// One run: an input edge with one combination of the stages' side states.
#[derive(Debug, Clone, PartialEq)]
pub struct Request {
    pub input_edge: Edge,
    pub combination: Vec<usize>,
}

/// `input` holds the corners of the input edge: time, and share of the swing from the starting rail.
pub fn point(
    case: &PathCase,
    request: &Request,
    input: &[(f64, f64)],
    window: &Window,
    vdd: f64,
    levels: [f64; 3],
) -> Point {
    let (from, to) = match request.input_edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let mut commands = vec![alter_pwl("vin", &crate::waveform::in_volts(input, from, to))];
    let level = |high: bool| if high { vdd } else { 0.0 };
    for (stage, &state) in case.stages.iter().zip(&request.combination) {
        for (pin, &high) in &stage.states[state] {
            let source = format!("v{}", case::side_port(&stage.instance, pin).to_ascii_lowercase());
            commands.push(alter_pwl(&source, &[(0.0, level(high))]));
        }
    }
    for receiver in &case.receivers {
        for (pin, &high) in &receiver.side {
            let source = format!("v{}", case::side_port(&receiver.instance, pin).to_ascii_lowercase());
            commands.push(alter_pwl(&source, &[(0.0, level(high))]));
        }
    }
    commands.push(format!("tran {} {} 0 {}", number(window.max_step), number(window.stop), number(window.max_step)));
    let volts: Vec<f64> = levels.iter().map(|share| share * vdd).collect();
    Point {
        commands,
        stop: Some(window.stop),
        probes: probed(case)
            .iter()
            .map(|pin| Probe::Crossings { vector: net_node(pin), levels: volts.clone() })
            .collect(),
    }
}

// MEASURES

/// One pin's crossing of the delay threshold and its transition between the slew thresholds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinTime {
    pub edge: Edge,
    pub time: f64,
    pub transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub request: Request,
    /// The probed pins in the order of `probed`.
    pub pins: Vec<PinTime>,
    pub time_points: usize,
}

impl Run {
    /// From the input port's delay threshold to the output port's.
    pub fn total(&self) -> f64 {
        self.pins[self.pins.len() - 1].time - self.pins[0].time
    }

    /// Arrival at each stage's input pin and at the output port, from the input port.
    pub fn arrivals(&self) -> Vec<f64> {
        let start = self.pins[0].time;
        let stages = (self.pins.len() - 2) / 2;
        let mut arrivals: Vec<f64> = (0..stages).map(|stage| self.pins[1 + 2 * stage].time - start).collect();
        arrivals.push(self.total());
        arrivals
    }
}

/// The edge each probed pin makes, in the order of `probed`.
pub fn expected_edges(input_edge: Edge, stage_edges: &[Edge]) -> Vec<Edge> {
    let mut edges = vec![input_edge, input_edge];
    for (number, &edge) in stage_edges.iter().enumerate() {
        edges.push(edge);
        if number + 1 < stage_edges.len() {
            edges.push(edge);
        }
    }
    edges.push(*stage_edges.last().unwrap_or(&input_edge));
    edges
}

/// Reads one run. Probes cross the lower slew, delay and upper slew thresholds as shares of
/// VDD, so a falling edge meets them in the order upper, delay, lower; each pin is taken at its
/// last crossing of each level, which must be in the pin's own direction.
pub fn measure(readings: &[Reading], edges: &[Edge], request: &Request, time_points: usize) -> Result<Run> {
    if readings.len() != edges.len() {
        fail!("a path run gave {} readings for {} pins", readings.len(), edges.len());
    }
    let mut pins = Vec::new();
    for (number, (reading, &edge)) in readings.iter().zip(edges).enumerate() {
        let Reading::Crossings(levels) = reading else {
            fail!("pin {} of the path was not read as crossings", number + 1);
        };
        if levels.len() != 3 {
            fail!("pin {} of the path has {} levels, not 3", number + 1, levels.len());
        }
        let mut times = [0.0; 3];
        for (index, crossings) in levels.iter().enumerate() {
            match crossings.last() {
                Some(last) if last.edge == edge => times[index] = last.time,
                Some(_) => fail!(
                    "pin {} of the path crosses level {} against its {} edge last",
                    number + 1,
                    index + 1,
                    edge.word()
                ),
                None => fail!("pin {} of the path never crosses level {} {}", number + 1, index + 1, edge.word()),
            }
        }
        pins.push(PinTime { edge, time: times[1], transition: (times[2] - times[0]).abs() });
    }
    Ok(Run { request: request.clone(), pins, time_points })
}

/// Every run of one input edge and the one with the latest total, which is the reference.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeRuns {
    pub input_edge: Edge,
    pub runs: Vec<Run>,
    pub worst: usize,
}

impl EdgeRuns {
    pub fn new(input_edge: Edge, runs: Vec<Run>) -> Result<EdgeRuns> {
        let Some(worst) = latest(&runs.iter().map(Run::total).collect::<Vec<_>>()) else {
            fail!("no run of a {} input", input_edge.word());
        };
        Ok(EdgeRuns { input_edge, runs, worst })
    }

    pub fn reference(&self) -> &Run {
        &self.runs[self.worst]
    }
}

/// Position of the latest of some totals, the first of equals; none for no totals or one that is not finite.
pub fn latest(totals: &[f64]) -> Option<usize> {
    if totals.iter().any(|total| !total.is_finite()) {
        return None;
    }
    let mut best: Option<usize> = None;
    for (index, total) in totals.iter().enumerate() {
        if best.is_none_or(|known| *total > totals[known]) {
            best = Some(index);
        }
    }
    best
}

// WINDOW

/// Looks a table up with its arguments held inside its indices; the window estimate only.
fn held_lookup(table: &crate::liberty::table::Table, x1: f64, x2: f64) -> Result<f64> {
    if table.is_scalar() {
        return Ok(table.values[0][0]);
    }
    let clamp = |value: f64, index: &[f64]| value.clamp(index[0], index[index.len() - 1]);
    table.lookup(clamp(x1, &table.index_1), clamp(x2, &table.index_2))
}

/// Capacitance of a library input pin, in farads.
pub fn pin_capacitance(library: &Library, cell: &str, pin: &str) -> Result<f64> {
    match pin_group(&library.group, cell, pin)?.simple("capacitance").map(|value| value.text().parse::<f64>()) {
        Some(Ok(value)) if value > 0.0 => Ok(value * library.units.capacitance),
        _ => fail!("{cell} pin {pin} has no usable capacitance"),
    }
}

/// The latest a path's output can cross, from its input port's delay threshold: the stages'
/// worst table delays at each net's whole capacitance plus three times the net's slowest Elmore
/// delay, the transition passed on as the worst table transition plus ln 4 times that Elmore.
pub fn latest_estimate(loaded: &Loaded, library: &Library) -> Result<f64> {
    let case = &loaded.case;
    let nets = case.path_nets();
    let mut transition = case.transition_ps * 1e-12;
    let mut total = 0.0;
    for (number, stage) in case.stages.iter().enumerate() {
        let net = loaded.spef.net(&nets[number + 1])?;
        let mut capacitance: f64 = net.capacitors.iter().map(|capacitor| capacitor.farads).sum();
        if number + 1 == case.stages.len() {
            capacitance += case.load_ff * 1e-15;
        } else {
            let next = &case.stages[number + 1];
            capacitance += pin_capacitance(library, &next.cell, &next.input)?;
        }
        for receiver in case.receivers_on(&nets[number + 1]) {
            capacitance += pin_capacitance(library, &receiver.cell, &receiver.pin)?;
        }
        let network = crate::nets::network(net, &format!("{}:{}", stage.instance, stage.output))?;
        let slowest = network.elmore()?.into_iter().fold(0.0, f64::max);

        let place = format!("{} {} to {}", stage.cell, stage.input, stage.output);
        let pin = pin_group(&library.group, &stage.cell, &stage.output)?;
        let Some(timing) = pin.groups("timing").find(|timing| {
            timing.simple("related_pin").map(|value| value.text()) == Some(stage.input.as_str())
                && timing.simple("timing_type").map_or("combinational", |value| value.text()) == "combinational"
        }) else {
            fail!("{place} has no combinational timing group");
        };
        let (mut delay, mut slew) = (0.0_f64, 0.0_f64);
        for edge in [Edge::Rise, Edge::Fall] {
            let table = |kind: String| crate::benches::tristate::table(timing, &kind, &library.units, &place);
            delay = delay.max(held_lookup(&table(format!("cell_{}", edge.word()))?, transition, capacitance)?);
            slew = slew.max(held_lookup(&table(format!("{}_transition", edge.word()))?, transition, capacitance)?);
        }
        total += delay + 3.0 * slowest;
        transition = slew + crate::nets::generate::SLEW_PER_TIME_CONSTANT * slowest;
    }
    Ok(total + transition)
}

// RUNS

/// One case's circuit and its runs.
pub struct Job {
    pub name: String,
    pub deck: Vec<String>,
    pub case: PathCase,
    /// Corners of the rising and the falling input edge, as shares of the swing.
    pub inputs: [Vec<(f64, f64)>; 2],
    pub window: Window,
    pub vdd: f64,
    pub levels: [f64; 3],
    /// Each request with the edges its probed pins make.
    pub requests: Vec<(Request, Vec<Edge>)>,
}

pub fn job(loaded: &Loaded, library: &Library, kit: &Kit, models: &Models, vdd: f64) -> Result<Job> {
    let case = &loaded.case;
    let transition = case.transition_ps * 1e-12;
    let waveform = crate::waveform::Waveform::fixed();
    let thresholds = &library.thresholds;
    let ramp = thresholds.ramp_duration(transition, Edge::Rise).max(thresholds.ramp_duration(transition, Edge::Fall));
    let duration = waveform.duration(thresholds, transition, Edge::Rise).max(waveform.duration(
        thresholds,
        transition,
        Edge::Fall,
    ));
    let inputs = [Edge::Rise, Edge::Fall].map(|edge| waveform.shares(thresholds, transition, edge, RAMP_START));
    let window = Window::holding(duration, ramp, latest_estimate(loaded, library)?);
    let levels = {
        let (low, high) = library.thresholds.slew(Edge::Rise);
        [low / 100.0, library.thresholds.output(Edge::Rise) / 100.0, high / 100.0]
    };
    let mut requests = Vec::new();
    for input_edge in [Edge::Rise, Edge::Fall] {
        for combination in case.combinations() {
            let edges = expected_edges(input_edge, &stage_edges(library, case, input_edge, &combination)?);
            requests.push((Request { input_edge, combination }, edges));
        }
    }
    Ok(Job {
        name: format!("{}.{}", case.corner, case.name),
        deck: deck(loaded, library, kit, models, vdd)?,
        case: case.clone(),
        inputs,
        window,
        vdd,
        levels,
        requests,
    })
}

/// Runs every job in one worker circuit each and returns each job's rising and falling input.
pub fn run(engine: &Engine, jobs: &[Job], workers: usize) -> Vec<Result<[EdgeRuns; 2]>> {
    crate::pool::map(
        workers,
        jobs,
        |job| job.requests.len(),
        |slot, job| -> Result<[EdgeRuns; 2]> {
            let mut simulator = Simulator::new(engine, slot, &format!("path.{}", job.name), job.deck.clone())?;
            simulator.label = format!("path case {}", job.name);
            let mut rising = Vec::new();
            let mut falling = Vec::new();
            for (request, edges) in &job.requests {
                let input = match request.input_edge {
                    Edge::Rise => &job.inputs[0],
                    Edge::Fall => &job.inputs[1],
                };
                let point = point(&job.case, request, input, &job.window, job.vdd, job.levels);
                let observation = simulator.run(&point).context(|| format!("path case {}", job.name))?;
                let run = measure(&observation.readings, edges, request, observation.time_points).context(|| {
                    format!(
                        "path case {} input {} states {:?}",
                        job.name,
                        request.input_edge.word(),
                        request.combination
                    )
                })?;
                match request.input_edge {
                    Edge::Rise => rising.push(run),
                    Edge::Fall => falling.push(run),
                }
            }
            simulator.finish();
            Ok([EdgeRuns::new(Edge::Rise, rising)?, EdgeRuns::new(Edge::Fall, falling)?])
        },
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::protocol::Crossing;

    fn crossings(times: [f64; 3], edge: Edge) -> Reading {
        Reading::Crossings(times.iter().map(|&time| vec![Crossing { time, edge }]).collect())
    }

    fn request() -> Request {
        Request { input_edge: Edge::Rise, combination: vec![0] }
    }

    #[test]
    fn a_probed_pin_takes_its_edge_from_the_stage_before() {
        let edges = expected_edges(Edge::Rise, &[Edge::Fall, Edge::Fall, Edge::Rise]);
        assert_eq!(
            edges,
            [Edge::Rise, Edge::Rise, Edge::Fall, Edge::Fall, Edge::Fall, Edge::Fall, Edge::Rise, Edge::Rise]
        );
    }

    #[test]
    fn a_run_is_timed_from_the_input_ports_delay_threshold() {
        // One inverting stage: input crosses 50% at 100 ps, the output port at 250 ps.
        let readings = vec![
            crossings([90e-12, 100e-12, 110e-12], Edge::Rise),
            crossings([91e-12, 101e-12, 111e-12], Edge::Rise),
            crossings([240e-12, 200e-12, 170e-12], Edge::Fall),
            crossings([300e-12, 250e-12, 210e-12], Edge::Fall),
        ];
        let edges = expected_edges(Edge::Rise, &[Edge::Fall]);
        let run = measure(&readings, &edges, &request(), 10).unwrap();
        assert!((run.total() - 150e-12).abs() < 1e-18);
        assert!((run.pins[3].transition - 90e-12).abs() < 1e-18);
        let arrivals = run.arrivals();
        assert!((arrivals[0] - 1e-12).abs() < 1e-18);
        assert!((arrivals[1] - 150e-12).abs() < 1e-18);
    }

    #[test]
    fn a_missing_or_backward_crossing_fails() {
        let rising = crossings([90e-12, 100e-12, 110e-12], Edge::Rise);
        let edges = expected_edges(Edge::Rise, &[Edge::Fall]);
        let mut readings = vec![rising.clone(), rising.clone(), rising.clone(), rising.clone()];
        assert!(measure(&readings, &edges, &request(), 10).is_err());
        readings[2] = Reading::Crossings(vec![Vec::new(), Vec::new(), Vec::new()]);
        assert!(measure(&readings, &edges, &request(), 10).is_err());
        assert!(measure(&readings[..3], &edges, &request(), 10).is_err());
    }

    #[test]
    fn the_latest_total_is_found_in_any_order() {
        assert_eq!(latest(&[1.0, 3.0, 2.0]), Some(1));
        assert_eq!(latest(&[3.0, 1.0, 2.0]), Some(0));
        assert_eq!(latest(&[1.0, 2.0, 3.0]), Some(2));
        assert_eq!(latest(&[2.0, 2.0]), Some(0));
        assert_eq!(latest(&[]), None);
        assert_eq!(latest(&[1.0, f64::NAN]), None);
    }
}
