use std::collections::BTreeMap;

use crate::config::Corner;
use crate::error::Result;
use crate::kit::{Cell, Kit};
use crate::measure::{Trace, FIXED};
use crate::model::Edge;
use crate::protocol::{Observation, Point, Probe};
use crate::spice::deck::{self, alter_pwl, node, number};

/// Time at which an input ramp starts; the operating point before it sets the state.
pub const RAMP_START: f64 = 50e-12;
/// Load on outputs that are not being measured, and on all outputs in capacitance runs.
pub const IDLE_LOAD: f64 = 1e-15;
/// A pull that does nothing, and the 100 kohm pull to VDD/2 that finds floating outputs.
pub const PULL_OFF: f64 = 1e15;
pub const PULL_ON: f64 = 1e5;
/// The slower edge of a transient holds at least this many time points.
pub const POINTS_PER_EDGE: f64 = 40.0;

/// One cell's testbench at one corner.
pub struct Bench<'a> {
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    /// Levels whose crossings every transient records, in percent of the swing.
    pub levels_pct: Vec<f64>,
}

/// One switching event.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub input: String,
    pub edge: Edge,
    /// Values of the other inputs, bit k for input k; the switching input's bit is ignored.
    pub state: u32,
    /// Liberty transition of the input ramp, in seconds.
    pub transition: f64,
    /// The output that carries `load`; the others carry IDLE_LOAD.
    pub output: Option<String>,
    pub load: f64,
    /// Time after the ramp ends at which the transient stops.
    pub settle: f64,
    /// Expected full-swing time of the output edge, for the step limit.
    pub output_ramp: f64,
    /// Time points on the slower edge; the second pass's breakpoints scale with it.
    pub points_per_edge: f64,
}

impl<'a> Bench<'a> {
    pub fn deck(&self, kit: &Kit) -> Result<Vec<String>> {
        let mut values = BTreeMap::new();
        values.insert("cell", self.cell.name.clone());
        values.insert("process", self.corner.process.clone());
        values.insert("temp", format!("{}", self.corner.temp));
        values.insert("models", kit.models.display().to_string());
        values.insert("subcircuit", self.cell.subcircuit.clone());
        values.insert("ports", self.cell.ports.iter().map(|port| node(port)).collect::<Vec<_>>().join(" "));
        values.insert(
            "supplies",
            self.cell.supplies.iter().map(|supply| source(&supply.pin)).collect::<Vec<_>>().join("\n"),
        );
        values.insert("inputs", self.cell.inputs.iter().map(|pin| source(pin)).collect::<Vec<_>>().join("\n"));
        values.insert(
            "outputs",
            self.cell
                .outputs
                .iter()
                .map(|pin| {
                    let name = node(pin);
                    format!(
                        "cload_{name} {name} 0 {}\nrpull_{name} {name} pull_{name} {}\nvpull_{name} pull_{name} 0 pwl(0 0 1 0)",
                        number(IDLE_LOAD),
                        number(PULL_OFF)
                    )
                })
                .collect::<Vec<_>>()
                .join("\n"),
        );
        let text = deck::render(deck::CELL_BENCH, &values)?;
        Ok(text.lines().map(str::to_string).collect())
    }

    pub fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    fn level(&self, high: bool) -> f64 {
        if high {
            self.corner.vdd
        } else {
            0.0
        }
    }

    /// Supplies and, for each output, its load and pull, set in full.
    fn fixed_commands(&self, loads: &dyn Fn(&str) -> f64, pull: f64) -> Vec<String> {
        let mut commands = Vec::new();
        for supply in &self.cell.supplies {
            commands.push(alter_pwl(&format!("v{}", node(&supply.pin)), &[(0.0, self.level(supply.power))]));
        }
        for pin in &self.cell.outputs {
            let name = node(pin);
            commands.push(format!("alter cload_{name} = {}", number(loads(pin))));
            commands.push(format!("alter rpull_{name} = {}", number(pull)));
            commands.push(alter_pwl(&format!("vpull_{name}"), &[(0.0, self.corner.vdd / 2.0)]));
        }
        commands
    }

    /// Operating point at one input vector, with every output pulled to VDD/2 through 100 kohm
    /// when `pulled` and left free otherwise.
    pub fn operating_point(&self, vector: u32, pulled: bool) -> Point {
        let pull = if pulled { PULL_ON } else { PULL_OFF };
        let mut commands = self.fixed_commands(&|_| IDLE_LOAD, pull);
        for (bit, pin) in self.cell.inputs.iter().enumerate() {
            commands.push(alter_pwl(&format!("v{}", node(pin)), &[(0.0, self.level(vector & (1 << bit) != 0))]));
        }
        commands.push("op".to_string());
        let probes = self.cell.outputs.iter().map(|pin| Probe::Value { vector: node(pin), time: 0.0 }).collect();
        Point { commands, stop: None, probes }
    }

    /// Transient of one input edge; reads the crossings of the input and every output,
    /// and with `charge` the integral of the switching source's current.
    pub fn transient(&self, stimulus: &Stimulus, charge: bool, breakpoints: &Breakpoints) -> Point {
        let loads = |pin: &str| {
            if stimulus.output.as_deref() == Some(pin) {
                stimulus.load
            } else {
                IDLE_LOAD
            }
        };
        let mut commands = self.fixed_commands(&loads, PULL_OFF);

        let ramp = FIXED.ramp_duration(stimulus.transition, stimulus.edge);
        let end = RAMP_START + ramp;
        for (bit, pin) in self.cell.inputs.iter().enumerate() {
            let source = format!("v{}", node(pin));
            if *pin == stimulus.input {
                let (from, to) = match stimulus.edge {
                    Edge::Rise => (0.0, self.corner.vdd),
                    Edge::Fall => (self.corner.vdd, 0.0),
                };
                commands.push(alter_pwl(&source, &[(0.0, from), (RAMP_START, from), (end, to)]));
            } else {
                commands.push(alter_pwl(&source, &[(0.0, self.level(stimulus.state & (1 << bit) != 0))]));
            }
        }

        commands.push(breakpoints.lead.command("vbreak_lead"));
        commands.push(breakpoints.edge.command("vbreak_edge"));

        let stop = if charge { self.stop(stimulus) } else { self.stop(stimulus).min(breakpoints.end) };
        let max_step = ramp.max(stimulus.output_ramp) / stimulus.points_per_edge;
        commands.push(format!("tran {} {} 0 {}", number(max_step), number(stop), number(max_step)));

        let levels: Vec<f64> = self.levels_pct.iter().map(|pct| pct / 100.0 * self.corner.vdd).collect();
        let mut probes = vec![Probe::Crossings { vector: node(&stimulus.input), levels: levels.clone() }];
        for pin in &self.cell.outputs {
            probes.push(Probe::Crossings { vector: node(pin), levels: levels.clone() });
        }
        if charge {
            probes.push(Probe::Integral { vector: format!("v{}#branch", node(&stimulus.input)), from: 0.0, to: stop });
        }
        Point { commands, stop: Some(stop), probes }
    }

    /// Breakpoints for the second pass, from the crossings of the first.
    ///
    /// The step limit of the slower edge leaves too few time points on an output edge that is
    /// much faster than a slow input ramp, and on the inner stages that switch before it. The
    /// second pass therefore puts breakpoints from the input's 20% of swing to the measured
    /// output's edge, and across that edge from two edges before its 20% crossing to half an
    /// edge after its 80% crossing, an edge here being the 20% to 80% time over 0.6. The two
    /// edges before hold the inner stage that drives the output: with half an edge, a2bb2o_2's X
    /// rising under a 4.5 ns input at 1.2 V moved by 3% when the step limit was halved. The
    /// spacing is a 40th of 1.6 edges, at 40 time points per edge. Other outputs are left out,
    /// because a train across two outputs that switch apart at the spacing of the shorter edge
    /// took up to 13,000 time points in one run. A run with no measured output takes every
    /// output, with at most four times as many breakpoints as one edge. The pass stops one and a
    /// half 10% to 90% edges after the last 90% crossing, because nothing after it is measured
    /// and the settling time of the first pass is most of its length.
    pub fn breakpoints(&self, first: &Observation, stimulus: &Stimulus, stop: f64) -> Result<Breakpoints> {
        let mut edge_start = f64::INFINITY;
        let mut edge_end = f64::NEG_INFINITY;
        let mut end = f64::NEG_INFINITY;
        let mut shortest = f64::INFINITY;
        for (position, output) in self.cell.outputs.iter().enumerate() {
            if stimulus.output.as_ref().is_some_and(|measured| measured != output) {
                continue;
            }
            let trace = Trace::from_reading(&first.readings[1 + position], &self.levels_pct, output)?;
            let Some(direction) = trace.last_edge(50.0)? else { continue };
            let (Ok(outer_first), Ok(outer_last)) = (trace.last(10.0, direction), trace.last(90.0, direction)) else {
                continue;
            };
            let (Ok(inner_first), Ok(inner_last)) = (trace.last(20.0, direction), trace.last(80.0, direction)) else {
                continue;
            };
            let outer = (outer_last - outer_first).abs() / 0.8;
            let inner = (inner_last - inner_first).abs() / 0.6;
            edge_start = edge_start.min(inner_first.min(inner_last) - 2.0 * inner);
            edge_end = edge_end.max(inner_first.max(inner_last) + 0.5 * inner);
            end = end.max(outer_first.max(outer_last) + 1.5 * outer);
            shortest = shortest.min(inner);
        }
        if !edge_start.is_finite() {
            return Ok(Breakpoints::none());
        }
        edge_start = edge_start.max(0.0);
        edge_end = edge_end.min(stop);

        let input = Trace::from_reading(&first.readings[0], &self.levels_pct, &stimulus.input)?;
        let lead_level = match stimulus.edge {
            Edge::Rise => 20.0,
            Edge::Fall => 80.0,
        };
        let lead_start = input.last(lead_level, stimulus.edge)?;
        let lead = if lead_start < edge_start {
            Train::across(lead_start, edge_start, stimulus.points_per_edge)
        } else {
            Train::off()
        };
        Ok(Breakpoints {
            lead,
            edge: Train::across(
                edge_start,
                edge_end,
                (stimulus.points_per_edge * (edge_end - edge_start) / (1.6 * shortest))
                    .min(4.0 * stimulus.points_per_edge),
            ),
            end: end.min(stop),
        })
    }

    /// End time of the transient of a stimulus.
    pub fn stop(&self, stimulus: &Stimulus) -> f64 {
        RAMP_START + FIXED.ramp_duration(stimulus.transition, stimulus.edge) + stimulus.settle
    }

    /// Position of an output among the probes of a transient.
    pub fn output_probe(&self, output: &str) -> usize {
        1 + self.cell.outputs.iter().position(|pin| pin == output).expect("output of this cell")
    }

    pub fn charge_probe(&self) -> usize {
        1 + self.cell.outputs.len()
    }
}

/// A pulse train on an isolated node whose corners are breakpoints, evenly spaced over a window.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Train {
    pub start: f64,
    pub spacing: f64,
    pub pulses: usize,
    /// End of the span the train was asked to cover.
    pub end: f64,
}

impl Train {
    pub fn off() -> Train {
        Train { start: 1.0, spacing: 1.0, pulses: 1, end: 1.0 }
    }

    pub fn is_off(&self) -> bool {
        *self == Train::off()
    }

    /// `count` intervals from `start` to `end`; each pulse has four corners.
    pub fn across(start: f64, end: f64, count: f64) -> Train {
        let count = count.ceil().max(4.0);
        Train { start, spacing: (end - start) / count, pulses: (count / 4.0).ceil() as usize + 1, end }
    }

    fn command(&self, source: &str) -> String {
        let spacing = number(self.spacing);
        format!(
            "alter @{source}[pulse] = [ 0 1 {} {spacing} {spacing} {spacing} {} {} ]",
            number(self.start),
            number(4.0 * self.spacing),
            self.pulses
        )
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Breakpoints {
    pub lead: Train,
    pub edge: Train,
    /// Where a later pass that measures no charge may stop: one and a half 10% to 90% edges
    /// after the last 90% crossing.
    pub end: f64,
}

impl Breakpoints {
    /// Whether a pass run with these breakpoints needs no other: its edge train spans the train
    /// that the pass's own edges call for, less a quarter edge at either end, and is at most
    /// half as coarse again.
    pub fn settled(&self, measured: &Breakpoints) -> bool {
        if measured.edge.is_off() {
            return true;
        }
        if self.edge.is_off() {
            return false;
        }
        // A measured train spans 20% to 80%, two edges before and half an edge after: 3.1 edges.
        let spare = 0.25 * (measured.edge.end - measured.edge.start) / 3.1;
        self.edge.start <= measured.edge.start + spare
            && self.edge.end >= measured.edge.end - spare
            && self.edge.spacing <= 1.5 * measured.edge.spacing
    }

    pub fn none() -> Breakpoints {
        Breakpoints { lead: Train::off(), edge: Train::off(), end: f64::INFINITY }
    }
}

fn source(pin: &str) -> String {
    let name = node(pin);
    format!("v{name} {name} 0 pwl(0 0 1 0)")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn with_edge(start: f64, end: f64, count: f64) -> Breakpoints {
        Breakpoints { lead: Train::off(), edge: Train::across(start, end, count), end: f64::INFINITY }
    }

    // A measured train over 310 ps is an edge of 100 ps, so a quarter edge of 25 ps is spare.
    fn measured() -> Breakpoints {
        with_edge(1000e-12, 1310e-12, 40.0)
    }

    #[test]
    fn breakpoints_settle_with_a_quarter_edge_to_spare_either_side() {
        assert!(with_edge(1024e-12, 1286e-12, 40.0).settled(&measured()));
        assert!(!with_edge(1026e-12, 1310e-12, 40.0).settled(&measured()));
        assert!(!with_edge(1000e-12, 1284e-12, 40.0).settled(&measured()));
    }

    #[test]
    fn breakpoints_settle_at_most_half_as_coarse_again() {
        // Against a measured spacing of 7.75 ps, 11.48 ps settles and 11.92 ps does not.
        assert!(with_edge(1000e-12, 1310e-12, 27.0).settled(&measured()));
        assert!(!with_edge(1000e-12, 1310e-12, 26.0).settled(&measured()));
        // A wide train of the right spacing also settles.
        assert!(with_edge(500e-12, 2000e-12, 1500.0 / 7.0).settled(&measured()));
    }

    #[test]
    fn a_pass_without_an_edge_train_settles_only_where_no_edge_was_measured() {
        assert!(Breakpoints::none().settled(&Breakpoints::none()));
        assert!(measured().settled(&Breakpoints::none()));
        assert!(!Breakpoints::none().settled(&measured()));
    }
}
