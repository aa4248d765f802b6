use std::collections::BTreeMap;

use crate::config::Corner;
use crate::error::{Context, Result};
use crate::fail;
use crate::kit::Kit;
use crate::model::{Edge, Sense};
use crate::nets::case::{Driver, NetCase, Receiver};
use crate::nets::current::{self, CurrentTable};
use crate::nets::driver::{DriverArc, Model};
use crate::nets::evaluate::Library;
use crate::nets::reference::Models;
use crate::nets::{model_edge, ReceiverLoads};
use crate::paths::case::{PathCase, OUTPUT};
use crate::paths::reference::{positive, stage_edges, Loaded};
use crate::pool::{Engine, Simulator};
use crate::spef::Net;

/// The output port stands on its net as a receiver of this cell, at a fixed capacitance.
pub const PORT_CELL: &str = "port";
const PORT_PIN: &str = "port";

/// Receivers of a corner, with the output port as a plain capacitor.
struct WithPort<'a> {
    receivers: &'a dyn ReceiverLoads,
    port: f64,
    vdd: f64,
}

impl ReceiverLoads for WithPort<'_> {
    fn capacitance(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<f64> {
        if cell == PORT_CELL {
            return Ok(self.port);
        }
        self.receivers.capacitance(cell, pin, edge, transition)
    }

    fn charges(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<Vec<(f64, f64)>> {
        if cell == PORT_CELL {
            return Ok(vec![(1.0, self.port * self.vdd)]);
        }
        self.receivers.charges(cell, pin, edge, transition)
    }
}

// ONE STAGE AS A NET CASE

/// Stage `number` of a case in one combination of side states, as a net case: the stage drives
/// its net into the next stage's input, or the output port, and the off-path receivers.
pub fn stage_case(case: &PathCase, number: usize, combination: &[usize], transition: f64) -> NetCase {
    let stage = &case.stages[number];
    let net = case.path_nets()[number + 1].clone();
    let mut receivers = Vec::new();
    match case.stages.get(number + 1) {
        Some(next) => receivers.push(Receiver {
            cell: next.cell.clone(),
            instance: next.instance.clone(),
            pin: next.input.clone(),
            side: next.states[combination[number + 1]].clone(),
        }),
        None => receivers.push(Receiver {
            cell: PORT_CELL.to_string(),
            instance: OUTPUT.to_string(),
            pin: PORT_PIN.to_string(),
            side: BTreeMap::new(),
        }),
    }
    for receiver in case.receivers_on(&net) {
        receivers.push(Receiver {
            cell: receiver.cell.clone(),
            instance: receiver.instance.clone(),
            pin: receiver.pin.clone(),
            side: receiver.side.clone(),
        });
    }
    NetCase {
        name: format!("{}.stage{}", case.name, number + 1),
        corner: case.corner.clone(),
        net,
        transition_ps: transition * 1e12,
        driver: Driver {
            cell: stage.cell.clone(),
            instance: stage.instance.clone(),
            input: stage.input.clone(),
            output: stage.output.clone(),
            side: stage.states[combination[number]].clone(),
        },
        receivers,
    }
}

/// A stage's net with the output port's node named as the port receiver's pin.
pub fn stage_net(net: &Net) -> Net {
    let port = format!("{OUTPUT}:{PORT_PIN}");
    let rename = |node: &String| if node == OUTPUT { port.clone() } else { node.clone() };
    let mut net = net.clone();
    for connection in &mut net.connections {
        connection.node = rename(&connection.node);
    }
    for capacitor in &mut net.capacitors {
        capacitor.node = rename(&capacitor.node);
    }
    for resistor in &mut net.resistors {
        resistor.from = rename(&resistor.from);
        resistor.to = rename(&resistor.to);
    }
    net
}

// A PATH BY OUR ENGINE

/// One stage by our engine: from its input pin's delay threshold to the next load pin's, and
/// that pin's transition.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageTiming {
    pub input_transition: f64,
    pub delay: f64,
    pub transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct EngineEdge {
    pub input_edge: Edge,
    pub combination: Vec<usize>,
    pub stages: Vec<StageTiming>,
}

impl EngineEdge {
    /// The sum of the stages' delays; the input port's net counts as no delay.
    pub fn total(&self) -> f64 {
        self.stages.iter().map(|stage| stage.delay).sum()
    }
}

/// One path and edge on its way through the stages.
struct Walk<'a> {
    loaded: &'a Loaded,
    input_edge: Edge,
    combination: Vec<usize>,
    edges: Vec<Edge>,
    stages: Vec<StageTiming>,
    failed: Option<String>,
}

impl Walk<'_> {
    fn transition(&self) -> f64 {
        match self.stages.last() {
            Some(stage) => stage.transition,
            None => self.loaded.case.transition_ps * 1e-12,
        }
    }

    fn stage_input_edge(&self, number: usize) -> Edge {
        if number == 0 {
            self.input_edge
        } else {
            self.edges[number - 1]
        }
    }
}

/// Times each case's input edges in the given combinations of side states, stage by stage: each
/// stage's driver is a current source tabulated from its own runs at the transition that our
/// engine gave its input, into the stage's net and receivers. A walk that fails keeps its reason.
#[allow(clippy::too_many_arguments)]
pub fn time_paths(
    cases: &[Loaded],
    combinations: &[[Vec<usize>; 2]],
    library: &Library,
    receivers: &dyn ReceiverLoads,
    kit: &Kit,
    models: &Models,
    corner: &Corner,
    engine: &Engine,
    workers: usize,
) -> Result<Vec<[std::result::Result<EngineEdge, String>; 2]>> {
    let mut walks = Vec::new();
    for (loaded, pair) in cases.iter().zip(combinations) {
        for (input_edge, combination) in [Edge::Rise, Edge::Fall].into_iter().zip(pair) {
            walks.push(Walk {
                loaded,
                input_edge,
                combination: combination.clone(),
                edges: stage_edges(library, &loaded.case, input_edge, combination)?,
                stages: Vec::new(),
                failed: None,
            });
        }
    }
    let longest = cases.iter().map(|loaded| loaded.case.stages.len()).max().unwrap_or(0);

    for number in 0..longest {
        // Drivers of this round
        let mut requests: Vec<(usize, NetCase, DriverArc)> = Vec::new();
        for (index, walk) in walks.iter_mut().enumerate() {
            if walk.failed.is_some() || number >= walk.loaded.case.stages.len() {
                continue;
            }
            let case = &walk.loaded.case;
            let stage = &case.stages[number];
            let sense = match positive(library, stage, &stage.states[walk.combination[number]]) {
                Ok(true) => Sense::PositiveUnate,
                Ok(false) => Sense::NegativeUnate,
                Err(error) => {
                    walk.failed = Some(error.to_string());
                    continue;
                }
            };
            let net_case = stage_case(case, number, &walk.combination, walk.transition());
            match DriverArc::read_in_state(
                &library.group,
                &library.units,
                &stage.cell,
                &stage.input,
                &stage.output,
                sense,
            ) {
                Ok(arc) => requests.push((index, net_case, arc)),
                Err(error) => walk.failed = Some(error.to_string()),
            }
        }

        // Current tables, one worker circuit a driver
        let mut drivers: Vec<&Driver> = Vec::new();
        for (_, net_case, _) in &requests {
            if !drivers.contains(&&net_case.driver) {
                drivers.push(&net_case.driver);
            }
        }
        let measured = crate::pool::map(
            workers,
            &drivers,
            |driver| requests.iter().filter(|(_, net_case, _)| &&net_case.driver == driver).count(),
            |slot, driver| -> Result<Vec<(usize, Result<CurrentTable>)>> {
                let deck = current::deck(kit, models, corner, driver)?;
                let label = format!("driver.{}.{}.{}", corner.name, driver.cell, driver.input);
                let mut simulator = Simulator::new(engine, slot, &label, deck)?;
                let mut found = Vec::new();
                for (position, (index, net_case, arc)) in requests.iter().enumerate() {
                    if &&net_case.driver != driver {
                        continue;
                    }
                    let input_edge = walks[*index].stage_input_edge(number);
                    let output_edge = arc.output_edge(input_edge);
                    let request = current::Request {
                        kit,
                        models,
                        corner,
                        driver,
                        input_edge,
                        input_transition: net_case.transition_ps * 1e-12,
                        output_edge,
                        tables: arc.tables(output_edge),
                        thresholds: &library.thresholds,
                        own_capacitance: arc.own_capacitance(output_edge),
                    };
                    found.push((position, current::measure(&mut simulator, &request)));
                }
                simulator.finish();
                Ok(found)
            },
        );
        let mut tables: Vec<Option<Result<CurrentTable>>> = requests.iter().map(|_| None).collect();
        for result in measured {
            for (position, table) in result? {
                tables[position] = Some(table);
            }
        }

        // Each stage into its net
        for ((index, net_case, arc), table) in requests.into_iter().zip(tables) {
            let walk = &mut walks[index];
            let Some(table) = table else {
                fail!("no current table was measured for {}", net_case.name);
            };
            let timed = table.and_then(|table| {
                let net = stage_net(walk.loaded.spef.net(&net_case.net)?);
                let with_port = WithPort { receivers, port: walk.loaded.case.load_ff * 1e-15, vdd: corner.vdd };
                let modelled = model_edge(
                    &net_case,
                    &net,
                    &arc,
                    &with_port,
                    walk.stage_input_edge(number),
                    Model::Current,
                    &library.thresholds,
                    Some(&table),
                )?;
                let on_path = &modelled.loads[0];
                Ok(StageTiming {
                    input_transition: net_case.transition_ps * 1e-12,
                    delay: on_path.delay,
                    transition: on_path.transition,
                })
            });
            match timed.context(|| format!("{} input {}", net_case.name, walk.input_edge.word())) {
                Ok(timing) => walk.stages.push(timing),
                Err(error) => walk.failed = Some(error.to_string()),
            }
        }
    }

    let mut results = Vec::new();
    let mut walks = walks.into_iter();
    for _ in cases {
        let mut pair = Vec::new();
        for _ in 0..2 {
            let walk = walks.next().unwrap();
            pair.push(match walk.failed {
                Some(reason) => Err(reason),
                None => {
                    Ok(EngineEdge { input_edge: walk.input_edge, combination: walk.combination, stages: walk.stages })
                }
            });
        }
        let fall = pair.pop().unwrap();
        let rise = pair.pop().unwrap();
        results.push([rise, fall]);
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spef::{Capacitor, Connection, Direction, Resistor};

    #[test]
    fn the_output_port_becomes_a_receiver_pin() {
        let net = Net {
            name: "out".to_string(),
            total: 1e-15,
            connections: vec![
                Connection { node: "stage3:Y".to_string(), port: false, direction: Direction::Output },
                Connection { node: "out".to_string(), port: true, direction: Direction::Output },
            ],
            capacitors: vec![Capacitor { node: "out".to_string(), farads: 1e-15 }],
            resistors: vec![Resistor { from: "stage3:Y".to_string(), to: "out".to_string(), ohms: 5.0 }],
        };
        let renamed = stage_net(&net);
        assert_eq!(renamed.connections[0].node, "stage3:Y");
        assert_eq!(renamed.connections[1].node, "out:port");
        assert_eq!(renamed.capacitors[0].node, "out:port");
        assert_eq!((renamed.resistors[0].from.as_str(), renamed.resistors[0].to.as_str()), ("stage3:Y", "out:port"));
    }
}
