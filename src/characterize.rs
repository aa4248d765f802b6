use std::collections::HashMap;

use crate::bench::{Bench, Breakpoints, Start, Stimulus, IDLE_LOAD, POINTS_PER_EDGE, START_TOLERANCE};
use crate::error::{Context, Result};
use crate::fail;
use crate::liberty::table::Table;
use crate::logic::{classify, Arc, TruthTable};
use crate::measure::{self, Thresholds, Trace, FIXED};
use crate::model::{Edge, PinCapacitance, TimingType};
use crate::pool::{Pass, Purpose, Simulator};
use crate::protocol::{Observation, Point};

// METHOD

/// Points on each axis of a new table, and the most refinement may reach. The plan's 12 could
/// not hold inv_1's falling delay at 1.8 V, which bends with load under slow inputs; see the
/// design review.
pub const GRID_POINTS: usize = 7;
pub const MAX_POINTS: usize = 16;
/// Share of the time points per edge that the first pass of a point uses.
pub const FIRST_PASS_SHARE: f64 = 0.25;
/// Passes a point may take before its breakpoints must have settled.
pub const MAX_PASSES: usize = 4;
/// Smallest load of every table, in farads.
pub const MIN_LOAD: f64 = 0.5e-15;
/// Refinement inserts a point where interpolation misses by more than half of signoff's 5% or 2 ps.
pub const REFINE_SHARE: f64 = 0.025;
pub const REFINE_FLOOR: f64 = 1e-12;
/// max_capacitance is bracketed to this ratio.
pub const BISECTION_RATIO: f64 = 1.02;
/// Loads of the drive estimate, in farads.
pub const ESTIMATE_LOADS: [f64; 2] = [MIN_LOAD, 10e-15];
/// Window of an estimate run at 1.8 V; it grows with the square of 1.8 V over the supply.
pub const ESTIMATE_WINDOW: f64 = 20e-9;
/// Rounds allowed to each fixed-point search and to the search for an upper load.
pub const SEARCH_ROUNDS: usize = 8;

/// Output delay and full-swing time as straight lines in load, for the window of a transient.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Estimate {
    pub delay: (f64, f64),
    pub ramp: (f64, f64),
}

impl Estimate {
    fn at(line: (f64, f64), load: f64) -> f64 {
        (line.0 + line.1 * load).max(0.0)
    }

    /// Settling time after the input ramp, and the expected output ramp, at a load.
    pub fn window(&self, load: f64) -> (f64, f64) {
        let delay = Estimate::at(self.delay, load);
        let ramp = Estimate::at(self.ramp, load);
        (3.0 * delay + 6.0 * ramp + 50e-12, ramp)
    }
}

/// Delay and transition of one stimulus.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub transition: f64,
}

/// Worst of several timings, delay and transition each their own maximum.
pub fn worst(timings: &[Timing]) -> Result<Timing> {
    if timings.is_empty() {
        fail!("no timing to take the worst of");
    }
    Ok(Timing {
        delay: timings.iter().map(|timing| timing.delay).fold(f64::NEG_INFINITY, f64::max),
        transition: timings.iter().map(|timing| timing.transition).fold(f64::NEG_INFINITY, f64::max),
    })
}

/// Interpolation error as a ratio to the refinement bound; above 1 is a miss.
pub fn miss_ratio(simulated: f64, interpolated: f64) -> f64 {
    (simulated - interpolated).abs() / (REFINE_SHARE * simulated.abs()).max(REFINE_FLOOR)
}

/// `count` points from `first` to `last` in equal ratios.
pub fn geometric(first: f64, last: f64, count: usize) -> Result<Vec<f64>> {
    if !(first > 0.0 && last > first && count >= 2) {
        fail!("no geometric axis from {first} to {last} in {count} points");
    }
    let ratio = (last / first).powf(1.0 / (count - 1) as f64);
    let mut axis: Vec<f64> = (0..count).map(|i| first * ratio.powi(i as i32)).collect();
    axis[count - 1] = last;
    Ok(axis)
}

/// Delay and transition tables of one arc and output edge, on their own indices.
#[derive(Debug, Clone)]
pub struct ArcTables {
    pub delay: Table,
    pub transition: Table,
    pub checks: usize,
    /// Largest interpolation error at the check points of the last round, at the fixed
    /// thresholds, as a ratio to the bound.
    pub worst_check: f64,
}

/// Outcome of refining one arc: tables, or the miss that remained at the largest size.
#[derive(Debug, Clone)]
pub enum Refined {
    Tables(ArcTables),
    Missed { ratio: f64, error_pct: f64, error_ps: f64, at: (f64, f64), sizes: (usize, usize) },
}

// CHARACTERISER

/// Input, output, timing type, output edge, state, and the bits of transition, load and points per edge.
type PointKey = (String, String, TimingType, Edge, u32, u64, u64, u64);

/// One cell's bench and simulator at one corner.
pub struct Characterizer<'a, 'b> {
    pub bench: Bench<'a>,
    pub simulator: Simulator<'b>,
    /// Thresholds of the library whose tables are written. Decks and the choice of points
    /// use the fixed thresholds instead, so these act only on crossings already recorded.
    pub thresholds: Thresholds,
    /// Input transition of the estimate runs.
    pub estimate_transition: f64,
    /// Time points on each edge; halved step limits double it.
    pub points_per_edge: f64,
    /// Simulate every point again and store nothing, as the step test does.
    pub bypass_cache: bool,
    /// Capacitance of each three-state output with its driver off, which its load index includes.
    pub own_capacitance: HashMap<String, PinCapacitance>,
    estimates: HashMap<(String, String, TimingType, Edge, u32), Estimate>,
    observations: HashMap<PointKey, Observation>,
}

impl<'a, 'b> Characterizer<'a, 'b> {
    pub fn new(bench: Bench<'a>, simulator: Simulator<'b>, thresholds: Thresholds, estimate_transition: f64) -> Self {
        Characterizer {
            bench,
            simulator,
            thresholds,
            estimate_transition,
            points_per_edge: POINTS_PER_EDGE,
            bypass_cache: false,
            own_capacitance: HashMap::new(),
            estimates: HashMap::new(),
            observations: HashMap::new(),
        }
    }

    /// Truth table from operating points over every input vector.
    pub fn truth_table(&mut self) -> Result<TruthTable> {
        let cell = self.bench.cell;
        self.simulator.purpose = Purpose::Truth;
        self.simulator.pass = Pass::Single;
        let mut rows = Vec::new();
        for vector in 0..1u32 << cell.inputs.len() {
            let pulled = self.simulator.run(&self.bench.operating_point(vector, true))?;
            let free = self.simulator.run(&self.bench.operating_point(vector, false))?;
            let mut row = Vec::new();
            for (position, output) in cell.outputs.iter().enumerate() {
                let level = classify(
                    measure::number(&pulled, position, output)?,
                    measure::number(&free, position, output)?,
                    self.bench.vdd(),
                );
                row.push(level.context(|| format!("{output} at input vector {vector:#b}"))?);
            }
            rows.push(row);
        }
        TruthTable::new(cell.inputs.clone(), cell.outputs.clone(), rows)
    }

    /// Stimulus of one side state of an arc at a load index, with its window from that state's estimate.
    pub fn stimulus_at(
        &mut self,
        arc: &Arc,
        output_edge: Edge,
        state: u32,
        transition: f64,
        load: f64,
    ) -> Result<Stimulus> {
        let external = self.external_load(arc, output_edge, load)?;
        let window = self.estimate(arc, output_edge, state)?.window(external);
        Ok(self.stimulus(arc, output_edge, state, transition, external, window))
    }

    /// The load a stimulus attaches for a load index. A three-state output's index is the whole
    /// net's capacitance, its own pin's included, because OpenSTA adds that pin to the net (design
    /// review R1); a disable run holds the output at VDD/2 and takes the smallest load.
    pub fn external_load(&self, arc: &Arc, output_edge: Edge, load: f64) -> Result<f64> {
        if arc.timing_type == TimingType::ThreeStateDisable {
            return Ok(MIN_LOAD);
        }
        let Some(own) = self.own_capacitance.get(&arc.output) else {
            return Ok(load);
        };
        let own = match output_edge {
            Edge::Rise => own.rise,
            Edge::Fall => own.fall,
        };
        if load - own < MIN_LOAD * (1.0 - 1e-9) {
            fail!(
                "a load index of {:.4} fF leaves less than {:.2} fF beside {}'s own {:.4} fF",
                load * 1e15,
                MIN_LOAD * 1e15,
                arc.output,
                own * 1e15
            );
        }
        Ok(load - own)
    }

    /// Smallest load index of an output's tables.
    pub fn smallest_load(&self, output: &str) -> f64 {
        match self.own_capacitance.get(output) {
            Some(own) => MIN_LOAD + own.capacitance(),
            None => MIN_LOAD,
        }
    }

    /// Stimulus that attaches `load` itself to the measured output.
    pub fn stimulus(
        &self,
        arc: &Arc,
        output_edge: Edge,
        state: u32,
        transition: f64,
        load: f64,
        window: (f64, f64),
    ) -> Stimulus {
        let start = match arc.timing_type {
            TimingType::Combinational => Start::Driven,
            TimingType::ThreeStateEnable => Start::Rail { high: output_edge == Edge::Fall },
            TimingType::ThreeStateDisable => Start::Probe,
        };
        Stimulus {
            input: arc.input.clone(),
            edge: arc.input_edge(output_edge),
            state,
            transition,
            output: Some(arc.output.clone()),
            load,
            settle: window.0,
            output_ramp: window.1,
            points_per_edge: self.points_per_edge,
            start,
        }
    }

    /// Runs a stimulus until its breakpoints settle: the first pass finds where the outputs
    /// switch, and each later one puts time points across those edges, which the step limit of
    /// the slower edge alone misses. The last pass gives the measurement.
    pub fn observe(&mut self, stimulus: &Stimulus, charge: bool) -> Result<Observation> {
        Ok(self.passes(stimulus, charge)?.1)
    }

    /// Points of every pass of a stimulus, and the observation of the last.
    ///
    /// The first pass has a quarter of the time points on the slower edge. It only has to find
    /// where the outputs switch. Where it misjudges an edge, as a fast output under a slow input
    /// can be, the edge its successor measures calls for other breakpoints, and one more pass
    /// runs with those (design review R30).
    pub fn passes(&mut self, stimulus: &Stimulus, charge: bool) -> Result<(Vec<Point>, Observation)> {
        let stop = self.bench.stop(stimulus);
        let coarse = Stimulus { points_per_edge: FIRST_PASS_SHARE * stimulus.points_per_edge, ..stimulus.clone() };
        let first = self.bench.transient(&coarse, charge, &Breakpoints::none())?;
        self.simulator.pass = Pass::Coarse;
        let observation = self.run(&first)?;
        let mut breakpoints = self.bench.breakpoints(&observation, stimulus, stop)?;
        let mut points = vec![first];
        while points.len() < MAX_PASSES {
            let point = self.bench.transient(stimulus, charge, &breakpoints)?;
            self.simulator.pass = if points.len() == 1 { Pass::Measuring } else { Pass::Repeated };
            let observation = self.run(&point);
            self.simulator.pass = Pass::Single;
            let observation = observation?;
            points.push(point);
            let measured = self.bench.breakpoints(&observation, stimulus, stop)?;
            if breakpoints.settled(&measured) {
                return Ok((points, observation));
            }
            breakpoints = measured;
        }
        fail!("the breakpoints of an edge had not settled after {MAX_PASSES} passes")
    }

    fn run(&mut self, point: &Point) -> Result<Observation> {
        if self.bypass_cache {
            self.simulator.run_uncached(point)
        } else {
            self.simulator.run(point)
        }
    }

    /// Delay and transition of an arc's edge in an observation, at the given thresholds. An enable
    /// fails where its output was not at its starting rail when the input ramp started (design
    /// review R3). A disable's delay ends where the driver's current has fallen to half, and its
    /// transition is zero.
    pub fn read(
        &self,
        observation: &Observation,
        arc: &Arc,
        output_edge: Edge,
        thresholds: &Thresholds,
    ) -> Result<Timing> {
        let levels = &self.bench.levels_pct;
        let input = Trace::from_reading(&observation.readings[0], levels, &arc.input)?;
        let input_edge = arc.input_edge(output_edge);
        if arc.timing_type == TimingType::ThreeStateDisable {
            let (_, released) = self.bench.release(observation, false)?;
            let start = input.last(thresholds.input(input_edge), input_edge)?;
            return Ok(Timing { delay: released - start, transition: 0.0 });
        }
        if arc.timing_type == TimingType::ThreeStateEnable {
            let level = measure::number(observation, self.bench.start_probe(false), "the output's starting level")?;
            check_start(level, output_edge, self.bench.vdd()).context(|| arc.output.clone())?;
        }
        let output =
            Trace::from_reading(&observation.readings[self.bench.output_probe(&arc.output)], levels, &arc.output)?;
        Ok(Timing {
            delay: measure::delay(&input, input_edge, &output, output_edge, thresholds)?,
            transition: measure::transition(&output, output_edge, thresholds)?,
        })
    }

    /// Delay and full-swing time of one side state of an arc at two loads, over a long window,
    /// both at the fixed thresholds. Each state has its own, because the states of one arc can
    /// differ by a stage: fa_1's A to SUM with CIN high waits for the carry.
    pub fn estimate(&mut self, arc: &Arc, output_edge: Edge, state: u32) -> Result<Estimate> {
        let key = (arc.input.clone(), arc.output.clone(), arc.timing_type, output_edge, state);
        if let Some(estimate) = self.estimates.get(&key) {
            return Ok(*estimate);
        }
        let window = ESTIMATE_WINDOW * (1.8 / self.bench.vdd()).powi(2);
        let what = || format!("estimate of {} in state {state:#b}", describe(arc, output_edge));
        let purpose = std::mem::replace(&mut self.simulator.purpose, Purpose::Estimate);
        let mut points = Vec::new();
        for load in ESTIMATE_LOADS {
            // An expected output ramp of a tenth of the window keeps these long runs short;
            // the second pass still puts its points across the output edge.
            let stimulus =
                self.stimulus(arc, output_edge, state, self.estimate_transition, load, (window, window / 10.0));
            let observation = self.observe(&stimulus, false).context(what)?;
            let timing = self.read(&observation, arc, output_edge, &FIXED).context(what)?;
            let ramp = match arc.timing_type {
                TimingType::ThreeStateDisable => {
                    let (early, late) = self.bench.release(&observation, false).context(what)?;
                    Bench::release_span(early, late)
                }
                _ => FIXED.ramp_duration(timing.transition, output_edge),
            };
            points.push((load, timing.delay, ramp));
        }
        self.simulator.purpose = purpose;
        let line = |first: (f64, f64), second: (f64, f64)| {
            let slope = (second.1 - first.1) / (second.0 - first.0);
            (first.1 - slope * first.0, slope.max(0.0))
        };
        let estimate = Estimate {
            delay: line((points[0].0, points[0].1), (points[1].0, points[1].1)),
            ramp: line((points[0].0, points[0].2), (points[1].0, points[1].2)),
        };
        self.estimates.insert(key, estimate);
        Ok(estimate)
    }

    /// Delay and transition of one side state at the given thresholds, from the crossings of
    /// its point, which are simulated once.
    pub fn timing(
        &mut self,
        arc: &Arc,
        output_edge: Edge,
        state: u32,
        transition: f64,
        load: f64,
        thresholds: &Thresholds,
    ) -> Result<Timing> {
        let external = self.external_load(arc, output_edge, load)?;
        let key = (
            arc.input.clone(),
            arc.output.clone(),
            arc.timing_type,
            output_edge,
            state,
            transition.to_bits(),
            external.to_bits(),
            self.points_per_edge.to_bits(),
        );
        let what = || {
            format!(
                "{} in state {state:#b} at {:.2} ps and {:.3} fF",
                describe(arc, output_edge),
                transition * 1e12,
                load * 1e15
            )
        };
        let observation = match self.observations.get(&key).filter(|_| !self.bypass_cache) {
            Some(observation) => observation.clone(),
            None => {
                let estimate = self.estimate(arc, output_edge, state)?;
                let stimulus = self.stimulus(arc, output_edge, state, transition, external, estimate.window(external));
                let observation = self.observe(&stimulus, false).context(what)?;
                if !self.bypass_cache {
                    self.observations.insert(key, observation.clone());
                }
                observation
            }
        };
        self.read(&observation, arc, output_edge, thresholds).context(what)
    }

    /// Worst timing over the arc's side states.
    pub fn worst_timing(
        &mut self,
        arc: &Arc,
        output_edge: Edge,
        transition: f64,
        load: f64,
        thresholds: &Thresholds,
    ) -> Result<Timing> {
        let mut timings = Vec::new();
        for state in arc.states_for(output_edge) {
            timings.push(self.timing(arc, output_edge, state, transition, load, thresholds)?);
        }
        worst(&timings)
    }

    // MAX CAPACITANCE

    /// Largest load at which every arc, edge and side state keeps its output transition, at the
    /// fixed thresholds and at both ends of the transition axis, within the maximum.
    /// A disable has no output transition and takes no part.
    pub fn max_capacitance(&mut self, arcs: &[Arc], transitions: (f64, f64), max_transition: f64) -> Result<f64> {
        let mut cases = Vec::new();
        let mut smallest = MIN_LOAD;
        for (position, arc) in arcs.iter().enumerate() {
            if arc.timing_type == TimingType::ThreeStateDisable {
                continue;
            }
            smallest = smallest.max(self.smallest_load(&arc.output));
            for edge in [Edge::Rise, Edge::Fall] {
                for state in arc.states_for(edge) {
                    for transition in [transitions.0, transitions.1] {
                        cases.push((position, edge, state, transition));
                    }
                }
            }
        }
        self.simulator.purpose = Purpose::MaxCapacitance;
        largest_load(
            smallest,
            cases.len(),
            |case, load| {
                let (position, edge, state, transition) = cases[case];
                Ok(self.timing(&arcs[position], edge, state, transition, load, &FIXED)?.transition)
            },
            max_transition,
        )
    }

    // TABLES AND REFINEMENT

    /// Tables of the library's thresholds on axes refined at the fixed thresholds, so that
    /// the points simulated do not depend on the header.
    pub fn refine(&mut self, arc: &Arc, edge: Edge, transitions: &[f64], loads: &[f64]) -> Result<Refined> {
        let judged = refine(
            |transition, load, purpose| {
                self.simulator.purpose = purpose;
                self.worst_timing(arc, edge, transition, load, &FIXED)
            },
            transitions,
            loads,
        )?;
        let Refined::Tables(judged) = judged else {
            return Ok(judged);
        };
        let thresholds = self.thresholds;
        let (transitions, loads) = (judged.delay.index_1.clone(), judged.delay.index_2.clone());
        let values = grid(
            &mut |transition, load| self.worst_timing(arc, edge, transition, load, &thresholds),
            &transitions,
            &loads,
        )?;
        Ok(Refined::Tables(ArcTables {
            delay: table(&transitions, &loads, &values, |timing| timing.delay)?,
            transition: table(&transitions, &loads, &values, |timing| timing.transition)?,
            ..judged
        }))
    }

    // PIN CAPACITANCE

    /// Charge the input source delivers over each edge, until the outputs settle, over the swing;
    /// the largest over every state of the other inputs.
    pub fn capacitance(&mut self, pin: &str, arcs: &[Arc], transition: f64) -> Result<PinCapacitance> {
        let cell = self.bench.cell;
        let Some(bit) = cell.inputs.iter().position(|input| input == pin) else {
            fail!("{pin} is not an input of {}", cell.name);
        };
        let mut settle = 0.0f64;
        let mut output_ramp = 0.0f64;
        let from_pin: Vec<&Arc> = arcs.iter().filter(|arc| arc.input == pin).collect();
        if from_pin.is_empty() {
            fail!("input {pin} of {} moves no output", cell.name);
        }
        for arc in from_pin {
            for edge in [Edge::Rise, Edge::Fall] {
                for state in arc.states_for(edge) {
                    let (after, ramp) = self.estimate(arc, edge, state)?.window(IDLE_LOAD);
                    settle = settle.max(after);
                    output_ramp = output_ramp.max(ramp);
                }
            }
        }

        self.simulator.purpose = Purpose::Capacitance;
        let mut largest = [0.0f64; 2];
        for (position, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            for state in (0..1u32 << cell.inputs.len()).filter(|vector| vector & (1 << bit) == 0) {
                let stimulus = Stimulus {
                    input: pin.to_string(),
                    edge,
                    state,
                    transition,
                    output: None,
                    load: IDLE_LOAD,
                    settle,
                    output_ramp,
                    points_per_edge: self.points_per_edge,
                    start: Start::Driven,
                };
                let observation = self.observe(&stimulus, true)?;
                let integral = measure::number(&observation, self.bench.charge_probe(), "the input charge")?;
                let swing = match edge {
                    Edge::Rise => self.bench.vdd(),
                    Edge::Fall => -self.bench.vdd(),
                };
                // ngspice's source current flows into its positive node, so charge delivered is its negative.
                let capacitance = -integral / swing;
                if capacitance.is_nan() || capacitance <= 0.0 {
                    fail!("{pin} {} in state {state:#b} gives a capacitance of {capacitance} F", edge.word());
                }
                largest[position] = largest[position].max(capacitance);
            }
        }
        Ok(PinCapacitance { rise: largest[0], fall: largest[1] })
    }

    /// Capacitance of a three-state output with its driver off: the charge its own source
    /// delivers through the probe resistance over each edge, less the idle load's, over the
    /// swing; the largest over every input vector that floats it. The window is the longest of
    /// its enable arcs', because the driver's inner nodes follow the output through the devices
    /// that the input holds on.
    pub fn output_capacitance(
        &mut self,
        output: &str,
        arcs: &[Arc],
        floating: &[u32],
        transition: f64,
    ) -> Result<PinCapacitance> {
        let cell = self.bench.cell;
        if floating.is_empty() {
            fail!("output {output} of {} never floats", cell.name);
        }
        let mut settle = 0.0f64;
        for arc in arcs.iter().filter(|arc| arc.output == output && arc.timing_type == TimingType::ThreeStateEnable) {
            for edge in [Edge::Rise, Edge::Fall] {
                for state in arc.states_for(edge) {
                    settle = settle.max(self.estimate(arc, edge, state)?.window(IDLE_LOAD).0);
                }
            }
        }
        if settle == 0.0 {
            fail!("output {output} of {} has no enable arc to take a window from", cell.name);
        }

        self.simulator.purpose = Purpose::Capacitance;
        self.simulator.pass = Pass::Single;
        let mut largest = [0.0f64; 2];
        for (position, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            for &state in floating {
                let point = self.bench.output_charge(output, edge, state, transition, settle, self.points_per_edge);
                let observation = self.run(&point)?;
                let integral = measure::number(&observation, 0, "the output charge")?;
                let swing = match edge {
                    Edge::Rise => self.bench.vdd(),
                    Edge::Fall => -self.bench.vdd(),
                };
                let capacitance = -integral / swing - IDLE_LOAD;
                if capacitance.is_nan() || capacitance <= 0.0 {
                    fail!("{output} {} in state {state:#b} gives a capacitance of {capacitance} F", edge.word());
                }
                largest[position] = largest[position].max(capacitance);
            }
        }
        Ok(PinCapacitance { rise: largest[0], fall: largest[1] })
    }
}

/// An enabled output must start within START_TOLERANCE of the supply from the rail it leaves.
pub fn check_start(level: f64, output_edge: Edge, vdd: f64) -> Result<()> {
    let rail = match output_edge {
        Edge::Rise => 0.0,
        Edge::Fall => vdd,
    };
    if !((level - rail).abs() <= START_TOLERANCE * vdd) {
        fail!(
            "the output sat at {level:.4} V when the input ramp started, not within {}% of its starting rail at {rail} V",
            100.0 * START_TOLERANCE
        );
    }
    Ok(())
}

/// Load at which the worst case is chosen before the bisection.
pub const PROBE_LOAD: f64 = 64.0 * MIN_LOAD;

/// Largest load at which the worst of `count` cases keeps its transition within `max_transition`,
/// bracketed as by `bisect_load`.
///
/// The bisection follows only the cases chosen so far, starting with the worst at PROBE_LOAD.
/// Every case is then simulated at the load found, and one that exceeds the maximum there
/// joins the chosen ones for another bisection. The bracket holds for the worst of all cases,
/// because at its lower end every case was simulated within the maximum and at its upper end
/// a chosen case exceeds it.
pub fn largest_load(
    smallest: f64,
    count: usize,
    mut transition_at: impl FnMut(usize, f64) -> Result<f64>,
    max_transition: f64,
) -> Result<f64> {
    if count == 0 {
        fail!("no case to find a largest load for");
    }
    let worst_of = |transition_at: &mut dyn FnMut(usize, f64) -> Result<f64>,
                    cases: &mut dyn Iterator<Item = usize>,
                    load: f64|
     -> Result<(usize, f64)> {
        let mut worst = (usize::MAX, f64::NEG_INFINITY);
        for case in cases {
            let transition = transition_at(case, load)?;
            if transition > worst.1 {
                worst = (case, transition);
            }
        }
        Ok(worst)
    };

    let mut chosen = vec![worst_of(&mut transition_at, &mut (0..count), PROBE_LOAD)?.0];
    loop {
        let found = bisect_load(
            smallest,
            |load| Ok(worst_of(&mut transition_at, &mut chosen.iter().copied(), load)?.1),
            max_transition,
        )?;
        let (case, transition) = worst_of(&mut transition_at, &mut (0..count), found)?;
        if transition <= max_transition {
            return Ok(found);
        }
        chosen.push(case);
    }
}

/// Largest load, from `smallest` up, at which `transition_at` stays at or below `max_transition`,
/// bracketed to BISECTION_RATIO; the lower end of the bracket is returned.
pub fn bisect_load(
    smallest: f64,
    mut transition_at: impl FnMut(f64) -> Result<f64>,
    max_transition: f64,
) -> Result<f64> {
    let at_least = transition_at(smallest)?;
    if at_least > max_transition {
        fail!(
            "the output transition at the smallest load is {:.1} ps, above the maximum of {:.1} ps",
            at_least * 1e12,
            max_transition * 1e12
        );
    }
    let mut low = smallest;
    let mut high = 8.0 * smallest;
    let mut rounds = 0;
    while transition_at(high)? <= max_transition {
        low = high;
        high *= 8.0;
        rounds += 1;
        if rounds > SEARCH_ROUNDS {
            fail!("the output transition stays below the maximum up to {:.1} pF", high * 1e12);
        }
    }
    while high / low > BISECTION_RATIO {
        let middle = (low * high).sqrt();
        if transition_at(middle)? <= max_transition {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(low)
}

/// Value where `next(value)` comes back to within 0.5% of `value`, from `start`, in SEARCH_ROUNDS rounds.
pub fn fixed_point(start: f64, mut next: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    let mut value = start;
    for _ in 0..SEARCH_ROUNDS {
        let following = next(value)?;
        if (following - value).abs() <= 0.005 * value.abs() {
            return Ok(value);
        }
        value = following;
    }
    fail!("no value settled to 0.5% in {SEARCH_ROUNDS} rounds from {start}")
}

fn grid(
    measure: &mut impl FnMut(f64, f64) -> Result<Timing>,
    transitions: &[f64],
    loads: &[f64],
) -> Result<Vec<Vec<Timing>>> {
    let mut rows = Vec::new();
    for &transition in transitions {
        let mut row = Vec::new();
        for &load in loads {
            row.push(measure(transition, load)?);
        }
        rows.push(row);
    }
    Ok(rows)
}

/// Tables of one arc and edge, refined until interpolation holds at every check point, or
/// the miss that remains when no axis may grow.
pub fn refine(
    mut measure: impl FnMut(f64, f64, Purpose) -> Result<Timing>,
    transitions: &[f64],
    loads: &[f64],
) -> Result<Refined> {
    let mut transitions = transitions.to_vec();
    let mut loads = loads.to_vec();
    let mut round_purpose = Purpose::Grid;
    loop {
        let values = grid(&mut |x, y| measure(x, y, round_purpose), &transitions, &loads)?;
        round_purpose = Purpose::Inserted;
        let delay = table(&transitions, &loads, &values, |timing| timing.delay)?;
        let transition = table(&transitions, &loads, &values, |timing| timing.transition)?;

        // CHECK POINTS
        let mut misses = Vec::new();
        let mut worst_check = 0.0f64;
        let points = check_points(&transitions, &loads);
        for &(x, y, i, j) in &points {
            let simulated = measure(x, y, Purpose::Check)?;
            let interpolated = Timing { delay: delay.lookup(x, y)?, transition: transition.lookup(x, y)? };
            let ratio = miss_ratio(simulated.delay, interpolated.delay)
                .max(miss_ratio(simulated.transition, interpolated.transition));
            worst_check = worst_check.max(ratio);
            if ratio > 1.0 {
                misses.push(Miss { ratio, at: (x, y), cell: (i, j), simulated, interpolated });
            }
        }
        if misses.is_empty() {
            return Ok(Refined::Tables(ArcTables { delay, transition, checks: points.len(), worst_check }));
        }

        // CHOOSE AXES
        misses.sort_by(|a, b| b.ratio.partial_cmp(&a.ratio).unwrap());
        let mut new_transitions: Vec<(usize, f64)> = Vec::new();
        let mut new_loads: Vec<(usize, f64)> = Vec::new();
        for miss in &misses {
            let (i, j) = miss.cell;
            let mut check = |x, y| measure(x, y, Purpose::Check);
            let along_transition = axis_miss(&mut check, &values, &transitions, &loads, miss, true)?;
            let along_load = axis_miss(&mut check, &values, &transitions, &loads, miss, false)?;
            let (want_transition, want_load) = if along_transition > 1.0 || along_load > 1.0 {
                (along_transition > 1.0, along_load > 1.0)
            } else {
                (along_transition >= along_load, along_load > along_transition)
            };
            if want_transition && !new_transitions.iter().any(|(interval, _)| *interval == i) {
                new_transitions.push((i, miss.at.0));
            }
            if want_load && !new_loads.iter().any(|(interval, _)| *interval == j) {
                new_loads.push((j, miss.at.1));
            }
        }

        let room_transition = MAX_POINTS.saturating_sub(transitions.len());
        let room_load = MAX_POINTS.saturating_sub(loads.len());
        if (new_transitions.is_empty() || room_transition == 0) && (new_loads.is_empty() || room_load == 0) {
            let worst = &misses[0];
            let (error, reference) = if miss_ratio(worst.simulated.delay, worst.interpolated.delay)
                >= miss_ratio(worst.simulated.transition, worst.interpolated.transition)
            {
                (worst.simulated.delay - worst.interpolated.delay, worst.simulated.delay)
            } else {
                (worst.simulated.transition - worst.interpolated.transition, worst.simulated.transition)
            };
            return Ok(Refined::Missed {
                ratio: worst.ratio,
                error_pct: 100.0 * error / reference.abs(),
                error_ps: error * 1e12,
                at: worst.at,
                sizes: (transitions.len(), loads.len()),
            });
        }
        for (_, value) in new_transitions.into_iter().take(room_transition) {
            transitions.push(value);
        }
        for (_, value) in new_loads.into_iter().take(room_load) {
            loads.push(value);
        }
        transitions.sort_by(|a, b| a.partial_cmp(b).unwrap());
        loads.sort_by(|a, b| a.partial_cmp(b).unwrap());
    }
}

struct Miss {
    ratio: f64,
    at: (f64, f64),
    cell: (usize, usize),
    simulated: Timing,
    interpolated: Timing,
}

/// Interpolation error along one axis alone: at the miss's coordinate on that axis, on the
/// two grid lines of the other axis around it.
fn axis_miss(
    measure: &mut impl FnMut(f64, f64) -> Result<Timing>,
    values: &[Vec<Timing>],
    transitions: &[f64],
    loads: &[f64],
    miss: &Miss,
    along_transition: bool,
) -> Result<f64> {
    let (i, j) = miss.cell;
    let mut worst_ratio = 0.0f64;
    for side in 0..2 {
        let (simulated, first, second, share) = if along_transition {
            let share = (miss.at.0 - transitions[i]) / (transitions[i + 1] - transitions[i]);
            (measure(miss.at.0, loads[j + side])?, values[i][j + side], values[i + 1][j + side], share)
        } else {
            let share = (miss.at.1 - loads[j]) / (loads[j + 1] - loads[j]);
            (measure(transitions[i + side], miss.at.1)?, values[i + side][j], values[i + side][j + 1], share)
        };
        let delay = first.delay + share * (second.delay - first.delay);
        let transition = first.transition + share * (second.transition - first.transition);
        worst_ratio =
            worst_ratio.max(miss_ratio(simulated.delay, delay)).max(miss_ratio(simulated.transition, transition));
    }
    Ok(worst_ratio)
}

pub fn describe(arc: &Arc, edge: Edge) -> String {
    match arc.timing_type {
        TimingType::Combinational => {
            format!("{} to {} ({}, output {})", arc.input, arc.output, arc.sense.liberty(), edge.word())
        }
        kind => format!(
            "{} to {} ({}, {}, output {})",
            arc.input,
            arc.output,
            kind.liberty(),
            arc.sense.liberty(),
            edge.word()
        ),
    }
}

fn table(transitions: &[f64], loads: &[f64], grid: &[Vec<Timing>], pick: impl Fn(&Timing) -> f64) -> Result<Table> {
    let values = grid.iter().map(|row| row.iter().map(&pick).collect()).collect();
    Table::new(transitions.to_vec(), loads.to_vec(), values)
}

/// Where refinement compares a table with simulation: the centre of every grid cell, and
/// three quarters into the last interval of each axis, where the two axes' errors add up most.
/// Each point comes with the grid cell (i, j) it lies in.
pub fn check_points(transitions: &[f64], loads: &[f64]) -> Vec<(f64, f64, usize, usize)> {
    let centre = |axis: &[f64], i: usize| 0.5 * (axis[i] + axis[i + 1]);
    let quarter = |axis: &[f64]| {
        let n = axis.len();
        axis[n - 2] + 0.75 * (axis[n - 1] - axis[n - 2])
    };
    let (last_i, last_j) = (transitions.len() - 2, loads.len() - 2);
    let mut points = Vec::new();
    for i in 0..=last_i {
        for j in 0..=last_j {
            points.push((centre(transitions, i), centre(loads, j), i, j));
        }
    }
    for j in 0..=last_j {
        points.push((quarter(transitions), centre(loads, j), last_i, j));
    }
    for i in 0..=last_i {
        points.push((centre(transitions, i), quarter(loads), i, last_j));
    }
    points.push((quarter(transitions), quarter(loads), last_i, last_j));
    points
}

#[cfg(test)]
mod tests {
    use super::*;

    fn at(delay: f64, transition: f64) -> Timing {
        Timing { delay, transition }
    }

    #[test]
    fn worst_takes_each_maximum_in_either_order() {
        let first = at(10e-12, 30e-12);
        let second = at(12e-12, 25e-12);
        assert_eq!(worst(&[first, second]).unwrap(), at(12e-12, 30e-12));
        assert_eq!(worst(&[second, first]).unwrap(), at(12e-12, 30e-12));
    }

    #[test]
    fn worst_of_nothing_fails() {
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn an_enabled_output_starts_within_one_percent_of_the_other_rail() {
        // 1% of 1.2 V is 12 mV.
        assert!(check_start(0.0119, Edge::Rise, 1.2).is_ok());
        assert!(check_start(0.0121, Edge::Rise, 1.2).is_err());
        assert!(check_start(1.1881, Edge::Fall, 1.2).is_ok());
        assert!(check_start(1.1879, Edge::Fall, 1.2).is_err());
        // A rising output that starts high has swapped rails.
        assert!(check_start(1.2, Edge::Rise, 1.2).is_err());
        assert!(check_start(f64::NAN, Edge::Rise, 1.2).is_err());
    }

    #[test]
    fn miss_ratio_limits() {
        // 2.5% of 100 ps is 2.5 ps
        assert!(miss_ratio(100e-12, 97.6e-12) < 1.0);
        assert!(miss_ratio(100e-12, 97.4e-12) > 1.0);
        assert!(miss_ratio(100e-12, 102.6e-12) > 1.0);
        // below 40 ps the 1 ps floor holds
        assert!(miss_ratio(20e-12, 20.99e-12) < 1.0);
        assert!(miss_ratio(20e-12, 21.01e-12) > 1.0);
        assert!(miss_ratio(20e-12, 18.99e-12) > 1.0);
    }

    #[test]
    fn geometric_axis_ends_exactly() {
        let axis = geometric(0.5e-15, 100e-15, 7).unwrap();
        assert_eq!(axis.len(), 7);
        assert_eq!(axis[0], 0.5e-15);
        assert_eq!(axis[6], 100e-15);
        let ratio = axis[1] / axis[0];
        assert!((axis[4] / axis[3] - ratio).abs() < 1e-9);
        assert!(geometric(1.0, 1.0, 7).is_err());
        assert!(geometric(0.0, 1.0, 7).is_err());
    }

    #[test]
    fn check_points_cover_centres_and_last_intervals() {
        let points = check_points(&[1.0, 2.0, 4.0], &[10.0, 20.0, 40.0]);
        assert_eq!(points.len(), 4 + 2 + 2 + 1);
        assert!(points.contains(&(1.5, 15.0, 0, 0)));
        assert!(points.contains(&(3.0, 30.0, 1, 1)));
        assert!(points.contains(&(3.5, 15.0, 1, 0)));
        assert!(points.contains(&(1.5, 35.0, 0, 1)));
        assert!(points.contains(&(3.5, 35.0, 1, 1)));
    }

    #[test]
    fn estimate_window_grows_with_load() {
        let estimate = Estimate { delay: (20e-12, 2e3), ramp: (30e-12, 4e3) };
        let (light, light_ramp) = estimate.window(1e-15);
        let (heavy, heavy_ramp) = estimate.window(100e-15);
        assert!(heavy > light && heavy_ramp > light_ramp);
        // 3 x 22 ps + 6 x 34 ps + 50 ps
        assert!((light - 320e-12).abs() < 1e-15);
    }

    // BISECTION AND FIXED POINT

    #[test]
    fn bisection_brackets_the_load_of_the_maximum_transition() {
        // 10 ps plus 10 ps per fF reaches 1 ns at 99 fF.
        let line = |load: f64| Ok(10e-12 + load * 1e4);
        let found = bisect_load(MIN_LOAD, line, 1e-9).unwrap();
        assert!(found <= 99e-15 && found * BISECTION_RATIO > 99e-15, "{found}");
    }

    #[test]
    fn bisection_starts_at_the_smallest_load_it_is_given() {
        // A three-state output's axis starts above its own capacitance: 3.25 fF here.
        let mut smallest_asked = f64::INFINITY;
        let found = bisect_load(
            3.25e-15,
            |load| {
                smallest_asked = smallest_asked.min(load);
                Ok(10e-12 + load * 1e4)
            },
            1e-9,
        )
        .unwrap();
        assert_eq!(smallest_asked, 3.25e-15);
        assert!(found <= 99e-15 && found * BISECTION_RATIO > 99e-15, "{found}");
        // 0.5 fF would pass, 3.25 fF does not.
        assert!(bisect_load(3.25e-15, |load| Ok(if load > 1e-15 { 1.1e-9 } else { 0.5e-9 }), 1e-9).is_err());
    }

    #[test]
    fn bisection_fails_when_the_smallest_load_is_already_too_slow() {
        // 1.001 ns at the smallest load against a maximum of 1 ns.
        let error = bisect_load(MIN_LOAD, |_| Ok(1.001e-9), 1e-9).unwrap_err();
        assert!(error.0.contains("smallest load"), "{error}");
        assert!(bisect_load(MIN_LOAD, |_| Ok(0.999e-9), 1e-9).is_err());
    }

    #[test]
    fn bisection_fails_when_the_maximum_is_never_reached() {
        assert!(bisect_load(MIN_LOAD, |load| Ok(load * 1e-6), 1e-9).is_err());
    }

    #[test]
    fn bisection_passes_on_a_failing_measure() {
        assert!(bisect_load(MIN_LOAD, |_| Err(crate::error!("no crossing")), 1e-9).is_err());
    }

    /// Two cases whose transitions cross at 20 fF: the first is worse below, the second above.
    fn crossing_cases(case: usize, load: f64) -> Result<f64> {
        Ok(match case {
            0 => 300e-12 + 5e3 * load,
            _ => 200e-12 + 10e3 * load,
        })
    }

    #[test]
    fn the_largest_load_holds_for_the_worst_case_in_either_order() {
        // The probe load of 32 fF chooses the steeper case, which reaches 1 ns at 80 fF.
        for order in [[0, 1], [1, 0]] {
            let found = largest_load(MIN_LOAD, 2, |case, load| crossing_cases(order[case], load), 1e-9).unwrap();
            assert!(found <= 80e-15 && found * BISECTION_RATIO > 80e-15, "{order:?}: {found}");
        }
    }

    #[test]
    fn a_case_past_the_maximum_at_the_found_load_joins_the_bisection() {
        // At the probe load the first case is the worst, but the second reaches 330 ps first,
        // at 13 fF, where the first still gives 315 ps.
        for order in [[0, 1], [1, 0]] {
            let cases = |case: usize, load: f64| -> Result<f64> {
                Ok(match order[case] {
                    0 => 300e-12 + 1.2e3 * load,
                    _ => 200e-12 + 10e3 * load.min(13e-15) + 1e2 * load,
                })
            };
            // The first case alone would allow 25 fF.
            let found = largest_load(MIN_LOAD, 2, cases, 330e-12).unwrap();
            assert!(cases(0, found).unwrap() <= 330e-12 && cases(1, found).unwrap() <= 330e-12, "{found}");
            assert!(found > 12.5e-15 && found <= 13e-15 + 1e-18, "{order:?}: {found}");
        }
    }

    #[test]
    fn the_largest_load_fails_without_cases_or_on_a_failing_measure() {
        assert!(largest_load(MIN_LOAD, 0, crossing_cases, 1e-9).is_err());
        assert!(largest_load(MIN_LOAD, 2, |_, _| Err(crate::error!("no crossing")), 1e-9).is_err());
        // Just past the maximum at the smallest load.
        assert!(largest_load(MIN_LOAD, 2, |case, load| Ok(1.001e-9 + case as f64 * 1e-12 + load), 1e-9).is_err());
    }

    #[test]
    fn fixed_point_settles_and_fails_just_past_its_limit() {
        // 0.1 x + 18 settles at 20
        let settled = fixed_point(100.0, |value| Ok(0.1 * value + 18.0)).unwrap();
        assert!((settled - 20.0).abs() < 0.1, "{settled}");
        // a step of 0.4% is settled, one of 0.6% never is
        assert_eq!(fixed_point(10.0, |value| Ok(value * 1.004)).unwrap(), 10.0);
        assert!(fixed_point(10.0, |value| Ok(value * 1.006)).is_err());
    }

    // REFINEMENT

    fn axes() -> (Vec<f64>, Vec<f64>) {
        (geometric(5e-12, 1.5e-9, GRID_POINTS).unwrap(), geometric(MIN_LOAD, 100e-15, GRID_POINTS).unwrap())
    }

    #[test]
    fn a_bilinear_surface_needs_no_refinement() {
        let (transitions, loads) = axes();
        let surface = |slew: f64, load: f64| {
            Ok(Timing { delay: 20e-12 + 0.3 * slew + 4e3 * load + 1e13 * slew * load, transition: 10e-12 + 8e3 * load })
        };
        match refine(|x, y, _| surface(x, y), &transitions, &loads).unwrap() {
            Refined::Tables(tables) => {
                assert_eq!(tables.delay.index_1.len(), GRID_POINTS);
                assert_eq!(tables.delay.index_2.len(), GRID_POINTS);
                assert!(tables.worst_check < 1e-6, "{}", tables.worst_check);
            }
            Refined::Missed { .. } => panic!("a bilinear surface missed"),
        }
    }

    #[test]
    fn a_curved_surface_is_refined_until_every_centre_holds() {
        let (transitions, loads) = axes();
        // Delay grows with the square root of load times input transition, as an inverter's does under slow inputs.
        let surface = |slew: f64, load: f64| {
            Ok(Timing {
                delay: 15e-12 + (slew * load * 2e3).sqrt() * 3.0,
                transition: 10e-12 + 6e3 * load + 0.1 * slew,
            })
        };
        let Refined::Tables(tables) = refine(|x, y, _| surface(x, y), &transitions, &loads).unwrap() else {
            panic!("the curved surface missed");
        };
        assert!(tables.delay.index_1.len() > GRID_POINTS || tables.delay.index_2.len() > GRID_POINTS);
        let (x, y) = (&tables.delay.index_1, &tables.delay.index_2);
        for i in 0..x.len() - 1 {
            for j in 0..y.len() - 1 {
                let (slew, load) = (0.5 * (x[i] + x[i + 1]), 0.5 * (y[j] + y[j + 1]));
                let truth = surface(slew, load).unwrap();
                assert!(miss_ratio(truth.delay, tables.delay.lookup(slew, load).unwrap()) <= 1.0);
                assert!(miss_ratio(truth.transition, tables.transition.lookup(slew, load).unwrap()) <= 1.0);
            }
        }
    }

    #[test]
    fn a_step_that_no_table_follows_is_reported_with_its_miss() {
        let (transitions, loads) = axes();
        // A step of 50 ps in the delay at 0.3137 ns of input transition: the centre of the
        // interval holding it is always about 25 ps off, however short the interval.
        let surface = |slew: f64, load: f64| {
            let step = if slew > 0.3137e-9 { 50e-12 } else { 0.0 };
            Ok(Timing { delay: 100e-12 + 1e4 * load + step, transition: 20e-12 + 6e3 * load })
        };
        match refine(|x, y, _| surface(x, y), &transitions, &loads).unwrap() {
            Refined::Missed { ratio, error_ps, sizes, .. } => {
                assert!(ratio > 1.0);
                assert!(error_ps.abs() > 1.0);
                assert_eq!(sizes.0, MAX_POINTS);
            }
            Refined::Tables(_) => panic!("a step was followed to 2.5% or 1 ps"),
        }
    }

    #[test]
    fn refinement_fails_on_a_failing_measure() {
        let (transitions, loads) = axes();
        assert!(refine(|_, _, _| Err(crate::error!("no crossing")), &transitions, &loads).is_err());
    }
}
