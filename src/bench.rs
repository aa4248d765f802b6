use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::config::Corner;
use crate::error::Result;
use crate::fail;
use crate::kit::{Cell, Kit};
use crate::measure::{Trace, FIXED};
use crate::model::Edge;
use crate::protocol::{Observation, Point, Probe, Reading};
use crate::spice::deck::{self, alter_pwl, node, number};
use crate::waveform::Waveform;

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
/// Train intervals per time point of the step limit's count. Each corner of a train makes ngspice
/// restart at a tenth of its step, so one interval takes about four time points, and half the
/// intervals of the first design still give two to four time points where it gave one.
pub const TRAIN_SHARE: f64 = 0.5;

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
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub enum Start {
    /// Wherever the input state drives it.
    Driven,
    /// At a rail by the hold, released before the edge: an enable starts at the other rail.
    Rail { high: bool },
    /// Held at VDD/2 through the probe resistance throughout, whose current is read.
    Probe,
}

/// One switching event.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Stimulus {
    pub input: String,
    pub edge: Edge,
    /// Values of the other inputs, bit k for input k; the switching input's bit is ignored.
    pub state: u32,
    /// Liberty transition of the input ramp, in seconds.
    pub transition: f64,
    /// The output that carries `load`; the others carry IDLE_LOAD.
    pub output: Option<String>,
    /// The edge that output makes, where it makes one: not in a probe run.
    pub output_edge: Option<Edge>,
    pub load: f64,
    /// Time after the ramp ends at which the transient stops.
    pub settle: f64,
    /// Expected full-swing time of the output edge, for the step limit.
    pub output_ramp: f64,
    /// Time points on the slower edge; the breakpoint trains scale with it.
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
        for (bit, pin) in self.cell.inputs.iter().enumerate() {
            let source = format!("v{}", node(pin));
            if *pin == stimulus.input {
                let (from, to) = match stimulus.edge {
                    Edge::Rise => (0.0, self.corner.vdd),
                    Edge::Fall => (self.corner.vdd, 0.0),
                };
                let corners = Waveform::fixed().corners(&FIXED, stimulus.transition, RAMP_START, from, to);
                commands.push(alter_pwl(&source, &corners));
            } else {
                commands.push(alter_pwl(&source, &[(0.0, self.level(stimulus.state & (1 << bit) != 0))]));
            }
        }

        commands.push(breakpoints.lead.command("vbreak_lead"));
        commands.push(breakpoints.edge.command("vbreak_edge"));

        let stop = if charge { self.stop(stimulus) } else { self.stop(stimulus).min(breakpoints.stop) };
        let max_step = ramp.max(stimulus.output_ramp) / stimulus.points_per_edge;
        commands.push(format!("tran {} {} 0 {}", number(max_step), number(stop), number(max_step)));

        let levels: Vec<f64> = self.levels_pct.iter().map(|pct| pct / 100.0 * self.corner.vdd).collect();
        let mut probes = vec![Probe::Crossings { vector: node(&stimulus.input), levels: levels.clone() }];
        for pin in &self.cell.outputs {
            probes.push(Probe::Crossings { vector: node(pin), levels: levels.clone() });
        }
        if charge {
            // The charge to the header's delay threshold is read from one integral per recorded
            // level, so that a header with another input threshold finds every point in the cache.
            let source = format!("v{}#branch", node(&stimulus.input));
            probes.push(Probe::Integral { vector: source.clone(), from: 0.0, to: stop });
            for &level in &self.levels_pct {
                let to = input_crossing(stimulus.transition, stimulus.edge, level);
                probes.push(Probe::Integral { vector: source.clone(), from: 0.0, to });
            }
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

    /// Edges of a pass as it measured them, or the reason it found none: the input must cross
    /// every level of the set in its own direction, a measured output must have its last crossing
    /// of every level in the direction of its last 50% crossing, and a probe run must reach both
    /// releases of the driver current. Other outputs count only where they cross every level so.
    pub fn edges(&self, observation: &Observation, stimulus: &Stimulus) -> Result<std::result::Result<Edges, String>> {
        let input = Trace::from_reading(&observation.readings[0], &self.levels_pct, &stimulus.input)?;
        for &level in &self.levels_pct {
            let last = input.crossings[input.levels_pct.iter().position(|pct| *pct == level).unwrap()].last();
            if last.map(|crossing| crossing.edge) != Some(stimulus.edge) {
                return Ok(Err(format!(
                    "{} never {}s through {level}% inside the stop time",
                    stimulus.input,
                    stimulus.edge.word()
                )));
            }
        }

        if stimulus.start == Start::Probe {
            let position = self.start_probe(false);
            let (Some(Reading::Number(early)), Some(Reading::Number(late))) =
                (observation.readings.get(position), observation.readings.get(position + 1))
            else {
                return Ok(Err(
                    "the driver current does not fall to half of its value before the edge inside the stop time"
                        .to_string(),
                ));
            };
            return Ok(Ok(Edges { outputs: Vec::new(), release: Some((*early, *late)) }));
        }

        let mut outputs = Vec::new();
        for (position, output) in self.cell.outputs.iter().enumerate() {
            let measured = stimulus.output.as_deref() == Some(output.as_str());
            if stimulus.output.is_some() && !measured {
                continue;
            }
            let trace = Trace::from_reading(&observation.readings[1 + position], &self.levels_pct, output)?;
            let expected = if measured { stimulus.output_edge } else { None };
            match output_edge(&trace, expected)? {
                Some(edge) => outputs.push(edge),
                None if measured => {
                    return Ok(Err(format!("{output} has no whole edge through every level inside the stop time")))
                }
                None => {}
            }
        }
        Ok(Ok(Edges { outputs, release: None }))
    }

    /// Breakpoints that a pass with these edges calls for.
    ///
    /// The step limit of the slower edge leaves too few time points on an output edge that is
    /// much faster than a slow input ramp, and on the inner stages that switch before it. A pass
    /// therefore carries breakpoints from the input's 20% of swing to the measured output's edge,
    /// and across that edge from two edges before its 20% crossing to half an edge after its 80%
    /// crossing, an edge here being the 20% to 80% time over 0.6. The two edges before hold the
    /// inner stage that drives the output: with half an edge, a2bb2o_2's X rising under a 4.5 ns
    /// input at 1.2 V moved by 3% when the step limit was halved. The spacing is a 20th of 1.6
    /// edges at 40 time points per edge (TRAIN_SHARE). Other outputs are left out, because a
    /// train across two outputs that switch apart at the spacing of the shorter edge took up to
    /// 13,000 time points in one run. A run with no measured output takes every output, with at
    /// most four times as many breakpoints as one edge. Nothing after the last 90% crossing is
    /// measured, so that crossing ends the pass, with the driver current's release in its place
    /// in a probe run, but never before the input ramp has ended, so that the pass holds the
    /// input's crossings at every level.
    pub fn trains(&self, edges: &Edges, stimulus: &Stimulus, stop: f64) -> Breakpoints {
        let waveform = Waveform::fixed();
        let unit = waveform.unit(&FIXED, stimulus.transition, stimulus.edge);
        let mut edge_start = f64::INFINITY;
        let mut edge_end = f64::NEG_INFINITY;
        let mut end = RAMP_START + waveform.span() * unit;
        let mut longest = 0.0f64;
        let mut shortest = f64::INFINITY;
        if let Some((early, late)) = edges.release {
            let inner = Bench::release_span(early, late);
            edge_start = early.min(late) - 2.0 * inner;
            edge_end = early.max(late) + 0.5 * inner;
            end = end.max(early.max(late));
            longest = inner;
            shortest = inner;
        }
        for &[outer_first, inner_first, inner_last, outer_last] in &edges.outputs {
            let outer = (outer_last - outer_first).abs() / 0.8;
            let inner = (inner_last - inner_first).abs() / 0.6;
            edge_start = edge_start.min(inner_first.min(inner_last) - 2.0 * inner);
            edge_end = edge_end.max(inner_first.max(inner_last) + 0.5 * inner);
            end = end.max(outer_first.max(outer_last));
            longest = longest.max(outer);
            shortest = shortest.min(inner);
        }
        let (end, pass_stop) = (end.min(stop), (end + 0.25 * longest).min(stop));
        if !edge_start.is_finite() {
            return Breakpoints { end, stop: pass_stop, ..Breakpoints::none() };
        }
        edge_start = edge_start.max(0.0);
        edge_end = edge_end.min(stop);

        // A falling input crosses 80% where a rising one crosses 20%. No lead is finer than the
        // edge train after it.
        let lead_start = RAMP_START + waveform.time_at(0.2) * unit;
        // A disable ends where a current falls through half, read between time points. ebufn_2's
        // 0 to Z disable at 1.8 V and 1.5 ns, 3.1 ps long, moved by 0.076 ps on halving the step
        // limit with half the intervals and by 0.012 ps with twice the count, so a release has
        // twice the count; disables are few.
        let share = if edges.release.is_some() { 2.0 } else { TRAIN_SHARE };
        let intervals = share * stimulus.points_per_edge;
        let edge = Train::across(
            edge_start,
            edge_end,
            (intervals * (edge_end - edge_start) / (1.6 * shortest)).min(4.0 * intervals),
        );
        let lead = if lead_start < edge_start {
            Train::across(lead_start, edge_start, intervals.min((edge_start - lead_start) / edge.spacing))
        } else {
            Train::off()
        };
        Breakpoints { lead, edge, end, stop: pass_stop, width: shortest }
    }

    /// End time of the transient of a stimulus.
    pub fn stop(&self, stimulus: &Stimulus) -> f64 {
        RAMP_START + Waveform::fixed().duration(&FIXED, stimulus.transition, stimulus.edge) + stimulus.settle
    }

    /// Position of an output among the probes of a transient.
    pub fn output_probe(&self, output: &str) -> usize {
        1 + self.cell.outputs.iter().position(|pin| pin == output).expect("output of this cell")
    }

    /// Position of the input source's charge over the whole run of a charge run.
    pub fn charge_probe(&self) -> usize {
        1 + self.cell.outputs.len()
    }

    /// Position of the input source's charge up to the input ramp's crossing of a recorded level.
    pub fn threshold_charge_probe(&self, level_pct: f64) -> Result<usize> {
        match self.levels_pct.iter().position(|level| (level - level_pct).abs() < 1e-9) {
            Some(position) => Ok(self.charge_probe() + 1 + position),
            None => {
                fail!("no charge run integrates to {level_pct}%, which is not among the levels {:?}", self.levels_pct)
            }
        }
    }

    /// Position of the start level of the measured output, or of the first of its two release
    /// times: the current's fall to 90% and to half of its value before the edge.
    pub fn start_probe(&self, charge: bool) -> usize {
        let charges = if charge { 1 + self.levels_pct.len() } else { 0 };
        1 + self.cell.outputs.len() + charges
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

/// Time at which the input edge of a stimulus crosses `level_pct` of the swing.
pub fn input_crossing(transition: f64, input_edge: Edge, level_pct: f64) -> f64 {
    RAMP_START + Waveform::fixed().crossing(&FIXED, transition, input_edge, level_pct)
}

/// A pulse train on an isolated node whose corners are breakpoints, evenly spaced over a window.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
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

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Breakpoints {
    pub lead: Train,
    pub edge: Train,
    /// Where the pass's edges call for it to run to: its last 90% crossing or release, and at
    /// least the end of the input ramp.
    pub end: f64,
    /// Where a pass placed by these edges and measuring no charge stops: a quarter of the longest
    /// 10% to 90% edge after `end`.
    pub stop: f64,
    /// The shortest 20% to 80% edge over 0.6 that the trains follow, from which the spare of
    /// their cover is taken.
    pub width: f64,
}

impl Breakpoints {
    /// Whether a pass run with these breakpoints holds the trains that its own edges call for:
    /// its edge train spans theirs less a quarter edge at either end and is at most half as
    /// coarse again, and its lead train, or its edge train where it starts first, reaches back to
    /// the start of theirs with the same spare and at most half as coarse again as their lead, or
    /// as their edge train where that is the coarser.
    pub fn covers(&self, own: &Breakpoints) -> bool {
        if own.edge.is_off() {
            return true;
        }
        if self.edge.is_off() {
            return false;
        }
        let spare = 0.25 * own.width;
        let edge = self.edge.start <= own.edge.start + spare
            && self.edge.end >= own.edge.end - spare
            && self.edge.spacing <= 1.5 * own.edge.spacing;
        let lead_spacing = 1.5 * own.lead.spacing.max(own.edge.spacing);
        let lead = own.lead.is_off()
            || (self.edge.start <= own.lead.start + spare && self.edge.spacing <= lead_spacing)
            || (!self.lead.is_off() && self.lead.start <= own.lead.start + spare && self.lead.spacing <= lead_spacing);
        edge && lead
    }

    pub fn none() -> Breakpoints {
        Breakpoints { lead: Train::off(), edge: Train::off(), end: f64::INFINITY, stop: f64::INFINITY, width: f64::NAN }
    }
}

/// Crossings that place a pass's breakpoints, measured by a pass or predicted for one.
#[derive(Debug, Clone, PartialEq)]
pub struct Edges {
    /// Each switching output's crossings of 10%, 20%, 80% and 90% of the swing, in the order
    /// its edge meets them.
    pub outputs: Vec<[f64; 4]>,
    /// The driver current's fall to 90% and to half of its value before the edge, in a probe run.
    pub release: Option<(f64, f64)>,
}

/// An output's last edge: its crossings of 10%, 20%, 80% and 90% in the order the edge meets
/// them, where the last crossing of every recorded level goes the way of its last 50% crossing,
/// and that way is the `expected` one where an edge is expected.
fn output_edge(trace: &Trace, expected: Option<Edge>) -> Result<Option<[f64; 4]>> {
    let Some(direction) = trace.last_edge(50.0)? else { return Ok(None) };
    if expected.is_some_and(|edge| edge != direction) {
        return Ok(None);
    }
    for (position, _) in trace.levels_pct.iter().enumerate() {
        if trace.crossings[position].last().map(|crossing| crossing.edge) != Some(direction) {
            return Ok(None);
        }
    }
    let levels = match direction {
        Edge::Rise => [10.0, 20.0, 80.0, 90.0],
        Edge::Fall => [90.0, 80.0, 20.0, 10.0],
    };
    let mut times = [0.0; 4];
    for (time, level) in times.iter_mut().zip(levels) {
        *time = trace.last(level, direction)?;
    }
    Ok(Some(times))
}

fn source(pin: &str) -> String {
    let name = node(pin);
    format!("v{name} {name} 0 pwl(0 0 1 0)")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::LEVELS_PCT;
    use crate::protocol::Crossing;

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
            output_edge: if start == Start::Probe { None } else { Some(Edge::Fall) },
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
    fn a_charge_run_integrates_to_the_end_and_to_each_levels_crossing_of_the_input_ramp() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: vec![20.0, 50.0], held: Vec::new() };
        // A 60 ps edge of the driver waveform starts at 50 ps. By its points it crosses half
        // 1.0064 units in, at 110.384 ps both ways, 20% rising at share 0.2, 0.56633 units in
        // (83.9798 ps), and 20% falling at share 0.8, 1.56633 units in (143.9798 ps).
        for (edge, twenty) in [(Edge::Rise, 83.9798e-12), (Edge::Fall, 143.9798e-12)] {
            let stimulus = Stimulus {
                input: "A".to_string(),
                edge,
                transition: 60e-12,
                output: None,
                output_edge: None,
                ..enable(Start::Driven)
            };
            let point = bench.transient(&stimulus, true, &Breakpoints::none()).unwrap();
            let to = |position: usize| match &point.probes[position] {
                Probe::Integral { vector, from, to } if vector == "va#branch" && *from == 0.0 => *to,
                other => panic!("{other:?}"),
            };
            assert_eq!(to(bench.charge_probe()), point.stop.unwrap());
            assert!((to(bench.threshold_charge_probe(20.0).unwrap()) - twenty).abs() < 1e-18, "{edge:?}");
            assert!((to(bench.threshold_charge_probe(50.0).unwrap()) - 110.384e-12).abs() < 1e-18, "{edge:?}");
            assert_eq!(bench.start_probe(true), point.probes.len());
        }
        assert!(bench.threshold_charge_probe(45.0).is_err());
    }

    #[test]
    fn the_release_span_scales_the_fall_from_ninety_percent_to_half() {
        // 40 ps from 90% to 50% is a full fall of 100 ps.
        assert!((Bench::release_span(100e-12, 140e-12) - 100e-12).abs() < 1e-18);
    }

    // COVER OF TRAINS

    fn trains(lead: Option<(f64, f64, f64)>, edge: (f64, f64, f64)) -> Breakpoints {
        Breakpoints {
            lead: lead.map_or(Train::off(), |(start, end, count)| Train::across(start, end, count)),
            edge: Train::across(edge.0, edge.1, edge.2),
            end: 2e-9,
            stop: 2e-9,
            width: 100e-12,
        }
    }

    // An edge of 100 ps calls for 310 ps of edge train in 40 intervals of 7.75 ps after a lead
    // of 500 ps in 20 intervals of 25 ps. A quarter edge of 25 ps is spare.
    fn own() -> Breakpoints {
        trains(Some((500e-12, 1000e-12, 20.0)), (1000e-12, 1310e-12, 40.0))
    }

    #[test]
    fn an_edge_train_covers_with_a_quarter_edge_to_spare_at_either_end() {
        assert!(trains(Some((500e-12, 1024e-12, 20.0)), (1024e-12, 1310e-12, 40.0)).covers(&own()));
        assert!(!trains(Some((500e-12, 1026e-12, 20.0)), (1026e-12, 1310e-12, 40.0)).covers(&own()));
        assert!(trains(Some((500e-12, 1000e-12, 20.0)), (1000e-12, 1286e-12, 40.0)).covers(&own()));
        assert!(!trains(Some((500e-12, 1000e-12, 20.0)), (1000e-12, 1284e-12, 40.0)).covers(&own()));
    }

    #[test]
    fn a_train_covers_at_most_half_as_coarse_again() {
        // Against an edge spacing of 7.75 ps, 11.48 ps covers and 11.92 ps does not.
        assert!(trains(Some((500e-12, 1000e-12, 20.0)), (1000e-12, 1310e-12, 27.0)).covers(&own()));
        assert!(!trains(Some((500e-12, 1000e-12, 20.0)), (1000e-12, 1310e-12, 26.0)).covers(&own()));
        // Against a lead spacing of 25 ps, 35.7 ps covers and 38.5 ps does not.
        assert!(trains(Some((500e-12, 1000e-12, 14.0)), (1000e-12, 1310e-12, 40.0)).covers(&own()));
        assert!(!trains(Some((500e-12, 1000e-12, 13.0)), (1000e-12, 1310e-12, 40.0)).covers(&own()));
    }

    #[test]
    fn a_lead_or_an_edge_train_must_reach_back_to_the_start_of_the_lead() {
        assert!(trains(Some((524e-12, 1000e-12, 20.0)), (1000e-12, 1310e-12, 40.0)).covers(&own()));
        assert!(!trains(Some((526e-12, 1000e-12, 20.0)), (1000e-12, 1310e-12, 40.0)).covers(&own()));
        // An edge train that starts first covers the lead at its own spacing.
        assert!(trains(None, (524e-12, 1310e-12, 101.0)).covers(&own()));
        assert!(!trains(None, (526e-12, 1310e-12, 101.0)).covers(&own()));
        assert!(!trains(None, (1000e-12, 1310e-12, 40.0)).covers(&own()));
    }

    #[test]
    fn a_pass_without_an_edge_train_covers_only_where_its_own_edges_call_for_none() {
        assert!(Breakpoints::none().covers(&Breakpoints::none()));
        assert!(own().covers(&Breakpoints::none()));
        assert!(!Breakpoints::none().covers(&own()));
    }

    // EDGES OF A PASS

    fn ramp(start: f64, end: f64, rising: bool) -> Vec<Vec<Crossing>> {
        LEVELS_PCT
            .iter()
            .map(|pct| {
                let share = if rising { pct / 100.0 } else { 1.0 - pct / 100.0 };
                let edge = if rising { Edge::Rise } else { Edge::Fall };
                vec![Crossing { time: start + share * (end - start), edge }]
            })
            .collect()
    }

    fn observation(input: Vec<Vec<Crossing>>, output: Vec<Vec<Crossing>>) -> Observation {
        Observation { readings: vec![Reading::Crossings(input), Reading::Crossings(output)], time_points: 100 }
    }

    fn disable() -> Stimulus {
        Stimulus { input: "TE_B".to_string(), edge: Edge::Rise, output_edge: None, ..enable(Start::Probe) }
    }

    #[test]
    fn a_pass_gives_its_output_edge_in_the_order_the_edge_meets_the_levels() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: LEVELS_PCT.to_vec(), held: Vec::new() };
        // Z falls from 300 ps to 400 ps: 90% at 310 ps, 80% at 320 ps, 20% at 380 ps, 10% at 390 ps.
        let found = bench
            .edges(&observation(ramp(100e-12, 200e-12, false), ramp(300e-12, 400e-12, false)), &enable(Start::Driven))
            .unwrap()
            .unwrap();
        assert_eq!(found.release, None);
        let expected = [310e-12, 320e-12, 380e-12, 390e-12];
        for (time, expected) in found.outputs[0].iter().zip(expected) {
            assert!((time - expected).abs() < 1e-18, "{:?}", found.outputs);
        }
    }

    #[test]
    fn a_pass_finds_no_edge_where_a_level_is_missed_or_crossed_the_wrong_way_last() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: LEVELS_PCT.to_vec(), held: Vec::new() };
        let stimulus = enable(Start::Driven);
        let input = || ramp(100e-12, 200e-12, false);
        let output = || ramp(300e-12, 400e-12, false);

        // The input ramp cut off before it reaches 10%.
        let mut cut = input();
        cut[0].clear();
        let reason = bench.edges(&observation(cut, output()), &stimulus).unwrap().unwrap_err();
        assert!(reason.contains("TE_B never falls through 10%"), "{reason}");

        // The output stopped before 10%.
        let mut short = output();
        short[0].clear();
        assert!(bench.edges(&observation(input(), short), &stimulus).unwrap().is_err());

        // The output falls and comes back up through 10% at the end.
        let mut bounced = output();
        bounced[0].push(Crossing { time: 450e-12, edge: Edge::Rise });
        assert!(bench.edges(&observation(input(), bounced), &stimulus).unwrap().is_err());

        // A whole falling edge where a rising one is expected.
        let rising = Stimulus { output_edge: Some(Edge::Rise), ..stimulus.clone() };
        assert!(bench.edges(&observation(input(), output()), &rising).unwrap().is_err());

        // A reading of the wrong kind is garbled, not a missed edge.
        let garbled = Observation { readings: vec![Reading::Number(1.0), Reading::Number(1.0)], time_points: 1 };
        assert!(bench.edges(&garbled, &stimulus).is_err());
    }

    #[test]
    fn a_probe_pass_finds_its_edge_only_where_both_releases_are_reached() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: LEVELS_PCT.to_vec(), held: Vec::new() };
        let mut reached = observation(ramp(100e-12, 200e-12, true), Vec::new());
        reached.readings.truncate(1);
        reached.readings.push(Reading::Crossings(vec![Vec::new(); LEVELS_PCT.len()]));
        let mut missed = reached.clone();
        reached.readings.extend([Reading::Number(120e-12), Reading::Number(160e-12)]);
        missed.readings.extend([Reading::Number(120e-12), Reading::Missing]);
        let found = bench.edges(&reached, &disable()).unwrap().unwrap();
        assert_eq!(found.release, Some((120e-12, 160e-12)));
        assert!(bench.edges(&missed, &disable()).unwrap().is_err());
    }

    // TRAINS FROM EDGES

    #[test]
    fn trains_of_an_output_edge_by_hand() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: LEVELS_PCT.to_vec(), held: Vec::new() };
        // A 60 ps input edge of the driver waveform crosses 80% falling 0.56633 units after its
        // start at 50 ps, at 83.9798 ps. Z falls with 20% to 80% in 60 ps (an edge of 100 ps) and
        // 10% to 90% in 80 ps (an outer edge of 100 ps).
        let stimulus = Stimulus { transition: 60e-12, ..enable(Start::Driven) };
        let edges = Edges { outputs: vec![[990e-12, 1000e-12, 1060e-12, 1070e-12]], release: None };
        let found = bench.trains(&edges, &stimulus, 10e-9);
        let close = |a: f64, b: f64| (a - b).abs() < 1e-18;
        assert!(close(found.edge.start, 800e-12) && close(found.edge.end, 1110e-12), "{found:?}");
        // 310 ps over 1.6 edges at 20 intervals each is 38.75, so 39 intervals.
        assert!(close(found.edge.spacing, 310e-12 / 39.0), "{found:?}");
        assert!(close(found.lead.start, 83.9798e-12) && close(found.lead.end, 800e-12), "{found:?}");
        assert!(close(found.lead.spacing, 716.0202e-12 / 20.0), "{found:?}");
        assert!(close(found.end, 1070e-12), "{found:?}");
        assert!(close(found.stop, found.end + 25e-12), "{found:?}");
        assert!(close(found.width, 100e-12));
        // The full window bounds every time.
        let short = bench.trains(&edges, &stimulus, 1e-9);
        assert!(close(short.edge.end, 1e-9) && close(short.end, 1e-9) && close(short.stop, 1e-9));
    }

    #[test]
    fn a_short_lead_is_no_finer_than_the_edge_train_after_it() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: LEVELS_PCT.to_vec(), held: Vec::new() };
        // The edge train of the hand case has a spacing of 7.95 ps; a lead of 36.02 ps from
        // 83.98 ps to 120 ps takes 36.02 / 7.95 = 4.53, so 5 intervals instead of 20.
        let stimulus = Stimulus { transition: 60e-12, ..enable(Start::Driven) };
        let edges = Edges { outputs: vec![[310e-12, 320e-12, 380e-12, 390e-12]], release: None };
        let found = bench.trains(&edges, &stimulus, 10e-9);
        assert!((found.edge.start - 120e-12).abs() < 1e-18 && (found.edge.spacing - 310e-12 / 39.0).abs() < 1e-18);
        assert!((found.lead.spacing - 36.0202e-12 / 5.0).abs() < 1e-18, "{found:?}");
    }

    #[test]
    fn a_lead_finer_than_its_edge_train_is_covered_at_the_edge_trains_spacing() {
        // A lead of 40 ps in 4 intervals of 10 ps before an edge train of 20 ps spacing: a lead
        // of 29 ps spacing covers it and one of 31 ps does not.
        let own = trains(Some((500e-12, 540e-12, 4.0)), (540e-12, 1340e-12, 40.0));
        let with_lead = |spacing: f64| Breakpoints {
            lead: Train { start: 500e-12, spacing, pulses: 2, end: 560e-12 },
            ..trains(None, (560e-12, 1340e-12, 39.0))
        };
        assert!(with_lead(29e-12).covers(&own));
        assert!(!with_lead(31e-12).covers(&own));
    }

    #[test]
    fn a_pass_runs_until_its_input_ramp_has_ended_however_early_the_driver_releases() {
        let (cell, corner) = (buffer(), corner());
        let bench = Bench { cell: &cell, corner: &corner, levels_pct: LEVELS_PCT.to_vec(), held: Vec::new() };
        // An 817 ps input edge of the driver waveform lasts 2.72769 units, 2228.5 ps, from 50 ps;
        // the driver has released by 400 ps.
        let stimulus = Stimulus { transition: 817e-12, ..disable() };
        let edges = Edges { outputs: Vec::new(), release: Some((380e-12, 400e-12)) };
        let found = bench.trains(&edges, &stimulus, 20e-9);
        let edge_end = RAMP_START + 2.72769 * 817e-12;
        assert!(found.end >= edge_end - 1e-18 && found.stop >= edge_end - 1e-18, "{found:?}");
        // A later release sets the end itself: 50 ps of span from 90% to half is a fall of 125 ps.
        let late = Edges { outputs: Vec::new(), release: Some((2450e-12, 2.5e-9)) };
        let found = bench.trains(&late, &stimulus, 20e-9);
        assert!(
            (found.end - 2.5e-9).abs() < 1e-18 && (found.stop - (2.5e-9 + 0.25 * 125e-12)).abs() < 1e-18,
            "{found:?}"
        );
        // A release has twice the count: 362.5 ps from 2200 ps over 1.6 falls at 80 each is 145
        // intervals, or 146 where the rounding of the span lands above it; half the count would
        // give 73.
        assert!((found.edge.start - 2200e-12).abs() < 1e-18, "{found:?}");
        let intervals = (362.5e-12 / found.edge.spacing).round();
        assert!(intervals == 145.0 || intervals == 146.0, "{found:?}");
    }
}
