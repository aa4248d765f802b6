use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

use crate::error::{Context, Result};
use crate::fail;
use crate::kit::{Cell, Kit};
use crate::model::Edge;
use crate::nets::case::NetCase;
use crate::nets::reduce::{Reduced, Shape};
use crate::pool::{Engine, Simulator};
use crate::protocol::{Point, Probe, Reading};
use crate::spef;
use crate::spice::deck::{self, alter_pwl, number};

pub const NET_BENCH: &str = include_str!("../../decks/net.sp");
/// The input ramp starts after the operating point has held this long.
pub const RAMP_START: f64 = 50e-12;
/// Time points on the fastest edge of a run.
pub const POINTS_PER_EDGE: f64 = 40.0;

// MODELS

/// Where the transistor models and the cells' netlists come from.
#[derive(Debug, Clone)]
pub enum Models {
    /// The kit's combined models by process section, and the kit's cell netlists.
    Kit { models: PathBuf, process: String, temp: f64 },
    /// Signoff's header and cell netlist, whose text goes into the deck as it stands, so that a
    /// copy of the project in another folder gives the same deck and cache keys.
    Signoff { header: String, netlist: String },
}

impl Models {
    /// The kit's combined models at a corner's process section and temperature.
    pub fn kit(kit: &Kit, corner: &crate::config::Corner) -> Models {
        Models::Kit { models: kit.models.clone(), process: corner.process.clone(), temp: corner.temp }
    }

    /// Signoff's header and cell netlist, from the files it names in SIGNOFF_HEADER and SIGNOFF_NETLIST.
    pub fn signoff() -> Result<Models> {
        let read = |variable: &str| -> Result<String> {
            let Some(path) = std::env::var_os(variable) else {
                fail!("{variable} is not set; the nets bench runs under signoff");
            };
            std::fs::read_to_string(&path).context(|| format!("reading {variable} {}", PathBuf::from(&path).display()))
        };
        Ok(Models::Signoff { header: read("SIGNOFF_HEADER")?, netlist: read("SIGNOFF_NETLIST")? })
    }

    pub fn lines(&self) -> String {
        match self {
            Models::Kit { models, process, temp } => format!(".lib \"{}\" {process}\n.temp {temp}", models.display()),
            Models::Signoff { header, .. } => header.trim_end().to_string(),
        }
    }

    pub fn subcircuits(&self, cells: &[&Cell]) -> Result<String> {
        match self {
            Models::Kit { .. } => {
                Ok(cells.iter().map(|cell| cell.subcircuit.trim_end()).collect::<Vec<_>>().join("\n"))
            }
            Models::Signoff { netlist, .. } => {
                for cell in cells {
                    let line = netlist
                        .lines()
                        .find(|line| {
                            let mut words = line.split_whitespace();
                            words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
                                && words.next() == Some(cell.name.as_str())
                        })
                        .ok_or_else(|| crate::error!("signoff's netlist has no subcircuit {}", cell.name))?;
                    let ports: Vec<&str> = line.split_whitespace().skip(2).collect();
                    if ports != cell.ports.iter().map(String::as_str).collect::<Vec<_>>() {
                        fail!("signoff's {} has ports {:?}, the kit's {:?}", cell.name, ports, cell.ports);
                    }
                }
                Ok(netlist.trim_end().to_string())
            }
        }
    }
}

// DECK

/// SPICE node of a SPEF node.
pub fn net_node(name: &str) -> String {
    let cleaned: String =
        name.chars().map(|c| if c.is_ascii_alphanumeric() { c.to_ascii_lowercase() } else { '_' }).collect();
    format!("n_{cleaned}")
}

/// The resistors and grounded capacitors of a SPEF net as SPICE lines, named rnet and cnet with
/// `tag` and their number in the net.
pub fn net_elements(net: &spef::Net, tag: &str) -> Vec<String> {
    let mut lines = Vec::new();
    for (index, resistor) in net.resistors.iter().enumerate() {
        lines.push(format!(
            "rnet{tag}{index} {} {} {}",
            net_node(&resistor.from),
            net_node(&resistor.to),
            number(resistor.ohms)
        ));
    }
    for (index, capacitor) in net.capacitors.iter().enumerate() {
        lines.push(format!("cnet{tag}{index} {} 0 {}", net_node(&capacitor.node), number(capacitor.farads)));
    }
    lines
}

pub fn instance(name: &str, cell: &Cell, pins: &BTreeMap<String, String>) -> Result<String> {
    let mut nodes = Vec::new();
    for port in &cell.ports {
        if let Some(supply) = cell.supplies.iter().find(|supply| &supply.pin == port) {
            nodes.push(if supply.power { "vdd".to_string() } else { "0".to_string() });
        } else if let Some(node) = pins.get(port) {
            nodes.push(node.clone());
        } else if cell.outputs.contains(port) {
            nodes.push(format!("{}_{}", name, port.to_ascii_lowercase()));
        } else {
            fail!("input {port} of {} in {name} is neither driven nor held", cell.name);
        }
    }
    Ok(format!("{name} {} {}", nodes.join(" "), cell.name))
}

pub fn held(side: &BTreeMap<String, bool>) -> BTreeMap<String, String> {
    side.iter().map(|(pin, high)| (pin.clone(), if *high { "vdd".to_string() } else { "0".to_string() })).collect()
}

/// SPICE node of a node of the reduced net; its node 0 is the driver pin of the playback copy.
fn reduced_node(node: usize) -> String {
    if node == 0 {
        "pi_near".to_string()
    } else {
        format!("red{node}")
    }
}

/// The circuit of one net case: the driver into the SPEF net and the receivers, into the reduced
/// net of that shape and into one capacitor, all from the same input node.
pub fn deck(
    case: &NetCase,
    net: &spef::Net,
    kit: &Kit,
    models: &Models,
    vdd: f64,
    shape: &Shape,
) -> Result<Vec<String>> {
    let driver = kit.cell(&case.driver.cell)?;
    let mut cells: Vec<Cell> = vec![driver.clone()];
    let names: BTreeSet<&str> = case.receivers.iter().map(|receiver| receiver.cell.as_str()).collect();
    for name in names {
        if name != driver.name {
            cells.push(kit.cell(name)?);
        }
    }
    let cell = |name: &str| cells.iter().find(|cell| cell.name == name).unwrap();

    // Driver copies
    let copy = |name: &str, output: &str| -> Result<String> {
        let mut pins = held(&case.driver.side);
        pins.insert(case.driver.input.clone(), "in".to_string());
        pins.insert(case.driver.output.clone(), output.to_string());
        instance(name, &driver, &pins)
    };
    let driver_node = net_node(&case.driver_pin());
    let mut tree = vec![copy("xdriver", &driver_node)?];

    // Net
    tree.extend(net_elements(net, ""));

    // Receivers
    // Each receiver's outputs carry the idle load of the characterisation runs that gave its
    // charge, so that its output moves as fast as it did there.
    for receiver in &case.receivers {
        let name = format!("x{}", receiver.instance.to_ascii_lowercase());
        let mut pins = held(&receiver.side);
        pins.insert(receiver.pin.clone(), net_node(&format!("{}:{}", receiver.instance, receiver.pin)));
        tree.push(instance(&name, cell(&receiver.cell), &pins)?);
        for output in &cell(&receiver.cell).outputs {
            let node = format!("{name}_{}", output.to_ascii_lowercase());
            tree.push(format!("c{node} {node} 0 {}", number(crate::bench::IDLE_LOAD)));
        }
    }

    let used: Vec<&Cell> = cells.iter().collect();
    let mut values = BTreeMap::new();
    values.insert("case", case.name.clone());
    values.insert("corner", case.corner.clone());
    values.insert("models", models.lines());
    values.insert("subcircuits", models.subcircuits(&used)?);
    values.insert("vdd", number(vdd));
    values.insert("tree", tree.join("\n"));
    let mut reduced = vec![copy("xpi", "pi_near")?];
    for node in 0..shape.nodes() {
        reduced.push(format!("cred{node} {} 0 1e-15", reduced_node(node)));
    }
    for (index, (from, to)) in shape.resistor_pairs().into_iter().enumerate() {
        reduced.push(format!("rred{index} {} {} 1e3", reduced_node(from), reduced_node(to)));
    }
    values.insert("pi", reduced.join("\n"));
    values.insert("ceff", copy("xceff", "ceff")?);
    Ok(deck::render(NET_BENCH, &values)?.lines().map(str::to_string).collect())
}

// POINTS

/// End and step limit of a transient.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub stop: f64,
    pub max_step: f64,
}

impl Window {
    /// A window that holds the input edge of full-swing time `duration` and `latest`, the
    /// latest crossing expected after the input's delay threshold, four times over, with at
    /// least 20 steps on a straight ramp of the input's transition, `ramp`, and 400 in all.
    pub fn holding(duration: f64, ramp: f64, latest: f64) -> Window {
        let stop = RAMP_START + duration + 4.0 * latest.max(0.0) + 100e-12;
        Window { stop, max_step: (ramp / 20.0).min(stop / 400.0) }
    }
}

/// The reduced net and Ceff that one edge plays back, and the window of that run.
#[derive(Debug, Clone, PartialEq)]
pub struct Playback {
    pub reduced: Reduced,
    pub ceff: f64,
    pub window: Window,
}

/// One input edge of a case: the run of the driver into the net, which depends on nothing of
/// our model, so that it stays cached whatever the model does, and the playback run.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeRun {
    pub input_edge: Edge,
    pub output_edge: Edge,
    /// Corners of the input edge in the driver waveform: time, and share of the swing from
    /// the starting rail.
    pub input: Vec<(f64, f64)>,
    pub tree: Window,
    pub playback: Playback,
    /// Shape of the reduced net in the deck.
    pub shape: Shape,
}

/// Values the playback elements hold while the net runs.
pub const PARKED: f64 = 1e-15;
pub const PARKED_OHMS: f64 = 1e3;

/// `alter` lines that give the deck's reduced net the values of `reduced`, or the parked values.
pub fn reduced_commands(reduced: Option<&Reduced>, shape: &Shape) -> Result<Vec<String>> {
    let pairs = shape.resistor_pairs();
    let (capacitance, resistance): (Vec<f64>, Vec<f64>) = match reduced {
        None => (vec![PARKED; shape.nodes()], vec![PARKED_OHMS; pairs.len()]),
        Some(reduced) => {
            if reduced.capacitance.len() != shape.nodes() || reduced.resistors.len() != pairs.len() {
                fail!(
                    "the reduced net has {} nodes and {} resistors, the deck {} and {}",
                    reduced.capacitance.len(),
                    reduced.resistors.len(),
                    shape.nodes(),
                    pairs.len()
                );
            }
            for (&(from, to, _), pair) in reduced.resistors.iter().zip(&pairs) {
                if (from, to) != *pair {
                    fail!("the reduced net's resistor {from} to {to} stands where the deck has {pair:?}");
                }
            }
            (reduced.capacitance.clone(), reduced.resistors.iter().map(|resistor| resistor.2).collect())
        }
    };
    let mut commands = Vec::new();
    for (node, farads) in capacitance.iter().enumerate() {
        commands.push(format!("alter cred{node} = {}", number(*farads)));
    }
    for (index, ohms) in resistance.iter().enumerate() {
        commands.push(format!("alter rred{index} = {}", number(*ohms)));
    }
    Ok(commands)
}

fn commands(run: &EdgeRun, reduced: Option<&Reduced>, ceff: f64, window: &Window, vdd: f64) -> Result<Vec<String>> {
    let (from, to) = match run.input_edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let mut commands = vec![alter_pwl("vin", &crate::waveform::in_volts(&run.input, from, to))];
    commands.extend(reduced_commands(reduced, &run.shape)?);
    commands.push(format!("alter cceff = {}", number(ceff)));
    commands.push(format!("tran {} {} 0 {}", number(window.max_step), number(window.stop), number(window.max_step)));
    Ok(commands)
}

fn crossings(vectors: Vec<String>, levels: [f64; 3], vdd: f64) -> Vec<Probe> {
    let volts: Vec<f64> = levels.iter().map(|share| share * vdd).collect();
    vectors.into_iter().map(|vector| Probe::Crossings { vector, levels: volts.clone() }).collect()
}

/// The driver into the net: reads the input, the driver pin and every receiver pin.
pub fn tree_point(case: &NetCase, run: &EdgeRun, vdd: f64, levels: [f64; 3]) -> Result<Point> {
    let mut vectors = vec!["in".to_string(), net_node(&case.driver_pin())];
    vectors.extend(case.receiver_pins().iter().map(|pin| net_node(pin)));
    Ok(Point {
        commands: commands(run, None, PARKED, &run.tree, vdd)?,
        stop: Some(run.tree.stop),
        probes: crossings(vectors, levels, vdd),
    })
}

/// The driver into the reduced net and into Ceff: reads the input and both driver pins.
pub fn playback_point(run: &EdgeRun, vdd: f64, levels: [f64; 3]) -> Result<Point> {
    let vectors = vec!["in".to_string(), "pi_near".to_string(), "ceff".to_string()];
    Ok(Point {
        commands: commands(run, Some(&run.playback.reduced), run.playback.ceff, &run.playback.window, vdd)?,
        stop: Some(run.playback.window.stop),
        probes: crossings(vectors, levels, vdd),
    })
}

// MEASURES

/// Delay from the input's delay threshold and transition between the slew thresholds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub input_edge: Edge,
    /// The driver pin on the net.
    pub driver: Timing,
    pub pi: Timing,
    pub ceff: Timing,
    /// Each receiver pin, in the case's order.
    pub loads: Vec<Timing>,
    pub time_points: usize,
}

/// Last crossing of each level (volts in `levels` order) in the direction of `edge`.
fn last_crossings(reading: &Reading, edge: Edge, what: &str) -> Result<[f64; 3]> {
    let Reading::Crossings(levels) = reading else {
        fail!("{what} was not read as crossings");
    };
    if levels.len() != 3 {
        fail!("{what} has {} levels, not 3", levels.len());
    }
    let mut times = [0.0; 3];
    for (index, crossings) in levels.iter().enumerate() {
        match crossings.iter().rev().find(|crossing| crossing.edge == edge) {
            Some(crossing) => times[index] = crossing.time,
            None => fail!("{what} never crosses level {} {}", index + 1, edge.word()),
        }
        if let Some(last) = crossings.last() {
            if last.edge != edge {
                fail!("{what} crosses level {} against its edge last", index + 1);
            }
        }
    }
    Ok(times)
}

/// Reads both runs of an edge. Probes cross the lower slew, delay and upper slew thresholds as
/// shares of VDD, so a falling edge reaches them in the order upper, delay, lower.
pub fn measure(
    tree: &[Reading],
    playback: &[Reading],
    run: &EdgeRun,
    receivers: usize,
    time_points: usize,
) -> Result<Measured> {
    if tree.len() != 2 + receivers || playback.len() != 3 {
        fail!("a net edge gave {} and {} readings for {} and 3 vectors", tree.len(), playback.len(), 2 + receivers);
    }
    let timing = |input: &Reading, reading: &Reading, what: &str| -> Result<Timing> {
        let input = last_crossings(input, run.input_edge, "the input")?;
        let times = last_crossings(reading, run.output_edge, what)?;
        Ok(Timing { delay: times[1] - input[1], transition: (times[2] - times[0]).abs() })
    };
    Ok(Measured {
        input_edge: run.input_edge,
        driver: timing(&tree[0], &tree[1], "the driver pin")?,
        pi: timing(&playback[0], &playback[1], "the pi circuit")?,
        ceff: timing(&playback[0], &playback[2], "the Ceff capacitor")?,
        loads: (0..receivers)
            .map(|index| timing(&tree[0], &tree[2 + index], &format!("receiver {}", index + 1)))
            .collect::<Result<Vec<_>>>()?,
        time_points,
    })
}

// RUNS

/// One case's circuit and the runs of its edges.
pub struct Job {
    pub name: String,
    pub deck: Vec<String>,
    pub runs: Vec<EdgeRun>,
    pub case: NetCase,
    pub vdd: f64,
    pub levels: [f64; 3],
}

/// Runs every job's edges, one worker circuit a job, and returns each job's measures in order.
pub fn run(engine: &Engine, jobs: &[Job], workers: usize) -> Vec<Result<Vec<Measured>>> {
    crate::pool::map(
        workers,
        jobs,
        |job| job.runs.len(),
        |slot, job| -> Result<Vec<Measured>> {
            let mut simulator = Simulator::new(engine, slot, &format!("net.{}", job.name), job.deck.clone())?;
            simulator.label = format!("net case {}", job.name);
            let mut measured = Vec::new();
            for run in &job.runs {
                let tree = simulator
                    .run(&tree_point(&job.case, run, job.vdd, job.levels)?)
                    .context(|| format!("net case {}", job.name))?;
                let playback = simulator
                    .run(&playback_point(run, job.vdd, job.levels)?)
                    .context(|| format!("net case {}", job.name))?;
                measured.push(
                    measure(
                        &tree.readings,
                        &playback.readings,
                        run,
                        job.case.receivers.len(),
                        tree.time_points + playback.time_points,
                    )
                    .context(|| format!("net case {} input {}", job.name, run.input_edge.word()))?,
                );
            }
            simulator.finish();
            Ok(measured)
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

    fn edge_run(input_edge: Edge, output_edge: Edge) -> EdgeRun {
        let window = Window::holding(100e-12, 100e-12, 200e-12);
        EdgeRun {
            input_edge,
            output_edge,
            input: vec![(0.0, 0.0), (RAMP_START, 0.0), (RAMP_START + 100e-12, 1.0)],
            tree: window,
            playback: Playback {
                reduced: Reduced { capacitance: vec![1e-15], resistors: Vec::new(), lumped: true },
                ceff: 1e-15,
                window,
            },
            shape: Shape { kept: vec![0], frontier: Vec::new(), resistors: Vec::new(), whole: false },
        }
    }

    #[test]
    fn a_falling_output_is_timed_from_the_rising_input() {
        // Input crosses 50% at 100 ps; the output falls through 80%, 50%, 20% at 150, 170, 200 ps.
        let tree = vec![
            crossings([90e-12, 100e-12, 110e-12], Edge::Rise),
            crossings([200e-12, 170e-12, 150e-12], Edge::Fall),
            crossings([300e-12, 250e-12, 210e-12], Edge::Fall),
        ];
        let playback = vec![
            crossings([91e-12, 101e-12, 111e-12], Edge::Rise),
            crossings([201e-12, 171e-12, 151e-12], Edge::Fall),
            crossings([202e-12, 181e-12, 152e-12], Edge::Fall),
        ];
        let measured = measure(&tree, &playback, &edge_run(Edge::Rise, Edge::Fall), 1, 10).unwrap();
        assert!((measured.driver.delay - 70e-12).abs() < 1e-18);
        assert!((measured.driver.transition - 50e-12).abs() < 1e-18);
        assert!((measured.loads[0].delay - 150e-12).abs() < 1e-18);
        assert!((measured.loads[0].transition - 90e-12).abs() < 1e-18);
        assert!((measured.pi.delay - 70e-12).abs() < 1e-18);
        assert!((measured.ceff.delay - 80e-12).abs() < 1e-18);
    }

    #[test]
    fn a_missing_or_backward_crossing_fails() {
        let rising = crossings([90e-12, 100e-12, 110e-12], Edge::Rise);
        let playback = vec![rising.clone(); 3];
        let tree = vec![rising.clone(), rising.clone(), crossings([300e-12, 250e-12, 210e-12], Edge::Fall)];
        assert!(measure(&tree, &playback, &edge_run(Edge::Rise, Edge::Rise), 1, 10).is_err());
        assert!(measure(&tree[..2], &playback, &edge_run(Edge::Rise, Edge::Rise), 1, 10).is_err());
        let mut back = vec![rising.clone(); 3];
        back[2] = Reading::Crossings(vec![
            vec![Crossing { time: 1e-10, edge: Edge::Rise }, Crossing { time: 2e-10, edge: Edge::Fall }],
            vec![Crossing { time: 1e-10, edge: Edge::Rise }],
            vec![Crossing { time: 1e-10, edge: Edge::Rise }],
        ]);
        assert!(measure(&back, &playback, &edge_run(Edge::Rise, Edge::Rise), 1, 10).is_err());
        assert!(measure(&vec![rising.clone(); 3], &playback, &edge_run(Edge::Rise, Edge::Rise), 1, 10).is_ok());
    }

    #[test]
    fn spef_nodes_become_plain_spice_nodes() {
        assert_eq!(net_node("driver:X"), "n_driver_x");
        assert_eq!(net_node("n1:12"), "n_n1_12");
    }
}
