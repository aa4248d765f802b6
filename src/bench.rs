use std::collections::BTreeMap;

use crate::config::Corner;
use crate::error::Result;
use crate::fail;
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
/// Resistance of the pull where it holds an output at its source's voltage: in disable runs,
/// whose current it reads, and in capacitance runs of an output, which it charges.
pub const PROBE_RESISTANCE: f64 = 1e-3;
/// Conductance of the hold that starts a three-state output at a rail, and the times over which
/// it is released, well before the input ramp starts.
pub const HOLD_CONDUCTANCE: f64 = 1e-2;
pub const HOLD_RELEASE: (f64, f64) = (10e-12, 20e-12);
/// A held output must lie within this share of the supply of its rail when the input ramp starts.
pub const START_TOLERANCE: f64 = 0.01;
/// The disable delay ends where the driver's current has fallen to half its value before the
/// edge. At 10%, as first planned, the end fell on the slow tail of the current that the
/// driver's inner node sends into the output after the enable devices are off, and the delay
/// jumped along the transition axis (design review R34).
pub const RELEASE_SHARE: f64 = 0.5;
/// Share at which the fall of the driver's current is taken to start, for breakpoints and windows.
pub const FALL_START_SHARE: f64 = 0.9;

/// One cell's testbench at one corner.
pub struct Bench<'a> {
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    /// Levels whose crossings every transient records, in percent of the swing.
    pub levels_pct: Vec<f64>,
    /// Three-state outputs, which carry a hold in the deck.
    pub held: Vec<String>,
}

/// How the measured output starts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Start {
    /// Wherever the input state drives it.
    Driven,
    /// At a rail by the hold, released before the edge: an enable starts at the other rail.
    Rail { high: bool },
    /// Held at VDD/2 through the probe resistance throughout, whose current is read.
    Probe,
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
    pub start: Start,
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
        // Three-state outputs get their holds in a section of their own, and other cells' decks
        // stay as they were, so that their cached points still serve.
        let holds: Vec<String> = self
            .held
            .iter()
            .map(|pin| {
                let name = node(pin);
                format!(
                    "bhold_{name} {name} 0 i=v(hold_{name})*(v({name})-v(level_{name}))*{}\nvhold_{name} hold_{name} 0 pwl(0 0 1 0)\nvlevel_{name} level_{name} 0 pwl(0 0 1 0)",
                    number(HOLD_CONDUCTANCE)
                )
            })
            .collect();
        let section = if holds.is_empty() {
            String::new()
        } else {
            format!(
                "\n\n* HOLDS\n* A conductance from each three-state output to a level, switched by a control source.\n{}",
                holds.join("\n")
            )
        };
        values.insert("holds", section);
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

    /// Supplies and, for each output, its load, pull and hold, set in full.
    fn fixed_commands(&self, loads: &dyn Fn(&str) -> f64, pulls: &dyn Fn(&str) -> f64) -> Vec<String> {
        let mut commands = Vec::new();
        for supply in &self.cell.supplies {
            commands.push(alter_pwl(&format!("v{}", node(&supply.pin)), &[(0.0, self.level(supply.power))]));
        }
        for pin in &self.cell.outputs {
            let name = node(pin);
            commands.push(format!("alter cload_{name} = {}", number(loads(pin))));
            commands.push(format!("alter rpull_{name} = {}", number(pulls(pin))));
            commands.push(alter_pwl(&format!("vpull_{name}"), &[(0.0, self.corner.vdd / 2.0)]));
        }
        for pin in &self.held {
            let name = node(pin);
            commands.push(alter_pwl(&format!("vhold_{name}"), &[(0.0, 0.0)]));
            commands.push(alter_pwl(&format!("vlevel_{name}"), &[(0.0, 0.0)]));
        }
        commands
    }

    /// Operating point at one input vector, with every output pulled to VDD/2 through 100 kohm
    /// when `pulled` and left free otherwise.
    pub fn operating_point(&self, vector: u32, pulled: bool) -> Point {
        let pull = if pulled { PULL_ON } else { PULL_OFF };
        let mut commands = self.fixed_commands(&|_| IDLE_LOAD, &|_| pull);
        for (bit, pin) in self.cell.inputs.iter().enumerate() {
            commands.push(alter_pwl(&format!("v{}", node(pin)), &[(0.0, self.level(vector & (1 << bit) != 0))]));
        }
        commands.push("op".to_string());
        let probes = self.cell.outputs.iter().map(|pin| Probe::Value { vector: node(pin), time: 0.0 }).collect();
        Point { commands, stop: None, probes }
    }

    /// Transient of one input edge; reads the crossings of the input and every output, with
    /// `charge` the integral of the switching source's current, and after those the measured
    /// output's level as the ramp starts (a rail start) or the time of its release (a probe).
    pub fn transient(&self, stimulus: &Stimulus, charge: bool, breakpoints: &Breakpoints) -> Result<Point> {
        let measured = stimulus.output.as_deref();
        let loads = |pin: &str| if measured == Some(pin) { stimulus.load } else { IDLE_LOAD };
        let pulls = |pin: &str| {
            if measured == Some(pin) && stimulus.start == Start::Probe {
                PROBE_RESISTANCE
            } else {
                PULL_OFF
            }
        };
        let mut commands = self.fixed_commands(&loads, &pulls);
        if stimulus.start != Start::Driven {
            match measured {
                Some(pin) if self.held.iter().any(|held| held == pin) => {}
                _ => fail!("only a three-state output can start at a rail or on the probe, not {measured:?}"),
            }
        }
        if let (Some(pin), Start::Rail { high }) = (measured, stimulus.start) {
            let name = node(pin);
            let (release_start, release_end) = HOLD_RELEASE;
            commands.push(alter_pwl(&format!("vhold_{name}"), &[(0.0, 1.0), (release_start, 1.0), (release_end, 0.0)]));
            commands.push(alter_pwl(&format!("vlevel_{name}"), &[(0.0, self.level(high))]));
        }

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
        match (measured, stimulus.start) {
            (Some(pin), Start::Rail { .. }) => probes.push(Probe::Value { vector: node(pin), time: RAMP_START }),
            (Some(pin), Start::Probe) => {
                for share in [FALL_START_SHARE, RELEASE_SHARE] {
                    probes.push(Probe::Release {
                        vector: format!("vpull_{}#branch", node(pin)),
                        time: RAMP_START,
                        share,
                    });
                }
            }
            _ => {}
        }
        Ok(Point { commands, stop: Some(stop), probes })
    }

    /// Transient that ramps an output from its pull source through the probe resistance, with
    /// the inputs held at `state`; reads the integral of that source's current.
    pub fn output_charge(
        &self,
        output: &str,
        edge: Edge,
        state: u32,
        transition: f64,
        settle: f64,
        points_per_edge: f64,
    ) -> Point {
        let pulls = |pin: &str| if pin == output { PROBE_RESISTANCE } else { PULL_OFF };
        let mut commands = self.fixed_commands(&|_| IDLE_LOAD, &pulls);
        for (bit, pin) in self.cell.inputs.iter().enumerate() {
            commands.push(alter_pwl(&format!("v{}", node(pin)), &[(0.0, self.level(state & (1 << bit) != 0))]));
        }
        let ramp = FIXED.ramp_duration(transition, edge);
        let (from, to) = match edge {
            Edge::Rise => (0.0, self.corner.vdd),
            Edge::Fall => (self.corner.vdd, 0.0),
        };
        let name = node(output);
        commands.push(alter_pwl(&format!("vpull_{name}"), &[(0.0, from), (RAMP_START, from), (RAMP_START + ramp, to)]));
        let stop = RAMP_START + ramp + settle;
        let max_step = ramp / points_per_edge;
        commands.push(format!("tran {} {} 0 {}", number(max_step), number(stop), number(max_step)));
        let probes = vec![Probe::Integral { vector: format!("vpull_{name}#branch"), from: 0.0, to: stop }];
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
        // A probe run has no output edge: its breakpoints cross the fall of the driver's current.
        let released = match stimulus.start {
            Start::Probe => Some(self.release(first, false)?),
            _ => None,
        };
        if let Some((early, late)) = released {
            let inner = Bench::release_span(early, late);
            edge_start = early.min(late) - 2.0 * inner;
            edge_end = early.max(late) + 0.5 * inner;
            end = early.max(late) + 1.5 * inner;
            shortest = inner;
        }
        for (position, output) in self.cell.outputs.iter().enumerate() {
            if released.is_some() {
                break;
            }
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

    /// Position of the start level of the measured output, or of the first of its two release
    /// times: the current's fall to 90% and to half of its value before the edge.
    pub fn start_probe(&self, charge: bool) -> usize {
        1 + self.cell.outputs.len() + usize::from(charge)
    }

    /// The driver current's fall to 90% and to half in a probe run.
    pub fn release(&self, observation: &Observation, charge: bool) -> Result<(f64, f64)> {
        let position = self.start_probe(charge);
        Ok((
            crate::measure::number(observation, position, "the driver current's fall to 90%")?,
            crate::measure::number(observation, position + 1, "the driver current's fall to half")?,
        ))
    }

    /// Time the driver's current would take to fall from all to nothing at the pace of its fall
    /// from 90% to half: a probe run's counterpart of an output's full swing.
    pub fn release_span(early: f64, late: f64) -> f64 {
        (late - early).abs() / (FALL_START_SHARE - RELEASE_SHARE)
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

    fn buffer() -> Cell {
        Cell {
            name: "sky130_fd_sc_hd__ebufn_2".to_string(),
            ports: ["A", "TE_B", "VGND", "VPWR", "Z"].iter().map(|port| port.to_string()).collect(),
            subcircuit: String::new(),
            inputs: vec!["A".to_string(), "TE_B".to_string()],
            outputs: vec!["Z".to_string()],
            supplies: Vec::new(),
            area: 1.0,
        }
    }

    fn corner() -> Corner {
        Corner { name: "tt_025C_1v20".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 }
    }

    fn enable(start: Start) -> Stimulus {
        Stimulus {
            input: "TE_B".to_string(),
            edge: Edge::Fall,
            state: 0b01,
            transition: 100e-12,
            output: Some("Z".to_string()),
            load: 2e-15,
            settle: 1e-9,
            output_ramp: 100e-12,
            points_per_edge: POINTS_PER_EDGE,
            start,
        }
    }

    #[test]
    fn a_rail_start_holds_the_output_until_before_the_ramp_and_reads_its_level() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: vec![50.0], held: vec!["Z".to_string()] };
        let point = bench.transient(&enable(Start::Rail { high: false }), false, &Breakpoints::none()).unwrap();
        assert!(point.commands.contains(&"alter @vhold_z[pwl] = [ 0e0 1e0 1e-11 1e0 2e-11 0e0 1 0e0 ]".to_string()));
        assert!(point.commands.contains(&"alter @vlevel_z[pwl] = [ 0e0 0e0 1 0e0 ]".to_string()));
        assert!(point.commands.contains(&"alter rpull_z = 1e15".to_string()));
        assert_eq!(point.probes[bench.start_probe(false)], Probe::Value { vector: "z".to_string(), time: RAMP_START });
        assert!(HOLD_RELEASE.1 < RAMP_START);
    }

    #[test]
    fn a_probe_start_holds_the_output_at_half_the_supply_and_reads_two_release_times() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: vec![50.0], held: vec!["Z".to_string()] };
        let point = bench.transient(&enable(Start::Probe), false, &Breakpoints::none()).unwrap();
        assert!(point.commands.contains(&"alter rpull_z = 1e-3".to_string()));
        assert!(point.commands.contains(&"alter @vpull_z[pwl] = [ 0e0 6e-1 1 6e-1 ]".to_string()));
        let position = bench.start_probe(false);
        let shares: Vec<f64> = point.probes[position..]
            .iter()
            .map(|probe| match probe {
                Probe::Release { vector, share, .. } if vector == "vpull_z#branch" => *share,
                other => panic!("{other:?}"),
            })
            .collect();
        assert_eq!(shares, vec![FALL_START_SHARE, RELEASE_SHARE]);
    }

    #[test]
    fn only_a_held_output_starts_at_a_rail_or_on_the_probe() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: vec![50.0], held: Vec::new() };
        assert!(bench.transient(&enable(Start::Rail { high: true }), false, &Breakpoints::none()).is_err());
        assert!(bench.transient(&enable(Start::Probe), false, &Breakpoints::none()).is_err());
        assert!(bench.transient(&enable(Start::Driven), false, &Breakpoints::none()).is_ok());
    }

    #[test]
    fn the_release_span_scales_the_fall_from_ninety_percent_to_half() {
        // 40 ps from 90% to 50% is a full fall of 100 ps.
        assert!((Bench::release_span(100e-12, 140e-12) - 100e-12).abs() < 1e-18);
    }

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
