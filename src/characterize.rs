use std::collections::HashMap;

use crate::bench::{Bench, Breakpoints, Edges, Start, Stimulus, IDLE_LOAD, POINTS_PER_EDGE, START_TOLERANCE};
use crate::error::{Context, Result};
use crate::fail;
use crate::liberty::table::Table;
use crate::logic::{classify, Arc, TruthTable};
use crate::measure::{self, Thresholds, Trace, FIXED};
use crate::model::{Edge, PinCapacitance, TimingType};
use crate::pool::{Pass, Purpose, Simulator};
use crate::protocol::{Observation, Point};

// METHOD

/// Points on each axis of a new table, and the most refinement may reach. Tables grow along the
/// transition axis far more than along load, so the load axis starts with one point fewer. The
/// plan's 12 could not hold inv_1's falling delay at 1.8 V, which bends with load under slow
/// inputs; see the design review.
pub const TRANSITION_POINTS: usize = 7;
pub const LOAD_POINTS: usize = 6;
pub const MAX_POINTS: usize = 16;
/// Share of the time points per edge of a pass over the full window, which only finds the edges.
pub const FIRST_PASS_SHARE: f64 = 0.25;
/// Passes a point may take before one must be accepted: a coarse pass, a pass placed from it
/// that misses its edge, one over the full window and one on its own crossings, and one more.
pub const MAX_PASSES: usize = 5;
/// Smallest load of every table, in farads. A lookup outside an index is an error, and Ceff of a
/// strongly shielded net falls to about 0.3 fF (buf_8 at 1.2 V behind 20 kohm to one inv_1), so
/// the axis starts well below it (design review R20).
pub const MIN_LOAD: f64 = 0.1e-15;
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

// ACCEPTANCE

/// What follows a pass that ran with given breakpoints and stop.
#[derive(Debug, Clone, PartialEq)]
pub enum Verdict {
    Accepted,
    /// Another pass with the breakpoints of this pass's own crossings.
    OwnCrossings(Breakpoints),
    /// Another pass over the full window, because this one found no edge; the reason says what it missed.
    FullWindow(String),
}

/// A pass is accepted only where it found its own edge at every level it measures, its own end
/// lies at or before the stop it ran with, and the trains it ran with cover those its own
/// crossings call for with a quarter edge to spare (design review R38).
pub fn verdict(ran: &Breakpoints, stop: f64, own: std::result::Result<Breakpoints, String>) -> Verdict {
    match own {
        Err(reason) => Verdict::FullWindow(reason),
        Ok(own) if own.end <= stop && ran.covers(&own) => Verdict::Accepted,
        Ok(own) => Verdict::OwnCrossings(own),
    }
}

/// How a table point ran: its side state, transition and attached load, the passes it took, and
/// the transition and load of the record its first pass was placed from (none for the estimate).
#[derive(Debug, Clone, PartialEq)]
pub struct Walked {
    pub arc: String,
    pub state: u32,
    pub transition: f64,
    pub load: f64,
    pub passes: usize,
    pub placed_from: Option<(f64, f64)>,
}

/// A measured point of one side state: transition, attached load, and its edge crossings less
/// the input's 50% crossing, from which the breakpoints of a later point are placed.
#[derive(Debug, Clone, PartialEq)]
pub struct Record {
    pub transition: f64,
    pub load: f64,
    pub offsets: Vec<f64>,
}

/// Shares of the swing, in the order an edge meets them, of the offsets of a record of an output
/// edge, and of a release (its fall to 90% and to half).
const EDGE_SHARES: [f64; 4] = [0.1, 0.2, 0.8, 0.9];
const RELEASE_SHARES: [f64; 2] = [0.1, 0.5];

/// Offsets of a table point's edges from the input's 50% crossing: its measured output's edge or its release.
pub fn offsets(edges: &Edges, input_half: f64) -> Result<Vec<f64>> {
    let times: Vec<f64> = match (&edges.release, edges.outputs.as_slice()) {
        (Some((early, late)), _) => vec![*early, *late],
        (None, [edge]) => edge.to_vec(),
        _ => fail!("a table point's pass must hold one output edge or one release, not {edges:?}"),
    };
    Ok(times.iter().map(|time| time - input_half).collect())
}

/// The record nearest a point by the sum of the logarithmic distances on both axes, the first
/// measured of those as near.
pub fn nearest(records: &[Record], transition: f64, load: f64) -> Option<usize> {
    let distance = |record: &Record| (transition / record.transition).ln().abs() + (load / record.load).ln().abs();
    (0..records.len()).min_by(|&a, &b| distance(&records[a]).total_cmp(&distance(&records[b])))
}

fn edges_at(offsets: &[f64], release: bool, input_half: f64) -> Edges {
    let times: Vec<f64> = offsets.iter().map(|offset| offset + input_half).collect();
    if release {
        Edges { outputs: Vec::new(), release: Some((times[0], times[1])) }
    } else {
        Edges { outputs: vec![[times[0], times[1], times[2], times[3]]], release: None }
    }
}

/// Offsets of a point from a side state's estimate: its delay at the load, and its edge as a
/// straight ramp of the estimated full-swing time around it.
pub fn estimated_offsets(estimate: &Estimate, load: f64, release: bool) -> Vec<f64> {
    let delay = Estimate::at(estimate.delay, load);
    let ramp = Estimate::at(estimate.ramp, load);
    let shares: &[f64] = if release { &RELEASE_SHARES } else { &EDGE_SHARES };
    shares.iter().map(|share| delay + (share - 0.5) * ramp).collect()
}

/// Offsets of a point at `transition` and `load` from the records of its side state, in the
/// order they were measured.
///
/// Where records lie on both lines through the point, the nearest on each and the record at
/// their other corner give it by a parallelogram: a row of the walk takes its step in transition
/// from the load before it. Where records lie on one line only, the two best on it give it by a
/// straight line, preferring a pair on either side of the point and then the nearest, and a load
/// line with one record takes the estimate's slopes. A point on no line, as a check point is, is
/// carried from the nearest record along each axis by the slope to the best other record on that
/// record's lines, with the cross term where the fourth corner is recorded too. Distances are
/// logarithmic, and ties go to the record measured first, so that a rerun places every point the
/// same way.
pub fn predicted_offsets(
    records: &[Record],
    estimate: &Estimate,
    transition: f64,
    load: f64,
    release: bool,
) -> Option<Vec<f64>> {
    let by_load = |record: &&Record| record.load;
    let by_transition = |record: &&Record| record.transition;
    let same_transition: Vec<&Record> = records.iter().filter(|record| record.transition == transition).collect();
    let same_load: Vec<&Record> = records.iter().filter(|record| record.load == load).collect();
    if let Some(itself) = same_transition.iter().find(|record| record.load == load) {
        return Some(itself.offsets.clone());
    }

    // INSIDE A CELL
    if let Some(offsets) = inside_a_cell(records, transition, load) {
        return Some(offsets);
    }

    // PARALLELOGRAM
    let near_load = closest(&same_transition, by_load, load);
    let near_transition = closest(&same_load, by_transition, transition);
    if let (Some(across), Some(along)) = (near_load, near_transition) {
        let corner = records.iter().find(|record| record.transition == along.transition && record.load == across.load);
        if let Some(corner) = corner {
            return Some(
                (0..corner.offsets.len())
                    .map(|index| across.offsets[index] + along.offsets[index] - corner.offsets[index])
                    .collect(),
            );
        }
    }

    // ONE LINE
    let distance = |from: f64, to: f64| (to / from).ln().abs();
    let load_line_nearer = match (near_load, near_transition) {
        (Some(across), Some(along)) => distance(across.load, load) <= distance(along.transition, transition),
        (Some(_), None) => true,
        (None, _) => false,
    };
    if load_line_nearer {
        let first = near_load?;
        return Some(match pair(&same_transition, first, by_load, load) {
            Some(second) => line(first, second, by_load, load),
            None => {
                let shares: &[f64] = if release { &RELEASE_SHARES } else { &EDGE_SHARES };
                let dc = load - first.load;
                first
                    .offsets
                    .iter()
                    .zip(shares)
                    .map(|(offset, share)| offset + (estimate.delay.1 + (share - 0.5) * estimate.ramp.1) * dc)
                    .collect()
            }
        });
    }
    if let Some(first) = near_transition {
        return Some(match pair(&same_load, first, by_transition, transition) {
            Some(second) => line(first, second, by_transition, transition),
            None => first.offsets.clone(),
        });
    }

    // NO LINE
    let near = &records[nearest(records, transition, load)?];
    let on_near_load: Vec<&Record> = records.iter().filter(|record| record.load == near.load).collect();
    let on_near_transition: Vec<&Record> =
        records.iter().filter(|record| record.transition == near.transition).collect();
    let along_transition = pair(&on_near_load, near, by_transition, transition);
    let along_load = pair(&on_near_transition, near, by_load, load);
    let mut offsets = near.offsets.clone();
    let (dt, dc) = (transition - near.transition, load - near.load);
    if let Some(other) = along_transition {
        for (offset, (far, here)) in offsets.iter_mut().zip(other.offsets.iter().zip(&near.offsets)) {
            *offset += (far - here) / (other.transition - near.transition) * dt;
        }
    }
    match along_load {
        Some(other) => {
            for (offset, (far, here)) in offsets.iter_mut().zip(other.offsets.iter().zip(&near.offsets)) {
                *offset += (far - here) / (other.load - near.load) * dc;
            }
        }
        None => {
            let shares: &[f64] = if release { &RELEASE_SHARES } else { &EDGE_SHARES };
            for (offset, share) in offsets.iter_mut().zip(shares) {
                *offset += (estimate.delay.1 + (share - 0.5) * estimate.ramp.1) * dc;
            }
        }
    }
    if let (Some(across), Some(up)) = (along_transition, along_load) {
        let corner = records.iter().find(|record| record.transition == across.transition && record.load == up.load);
        if let Some(corner) = corner {
            let area = (across.transition - near.transition) * (up.load - near.load);
            for (index, offset) in offsets.iter_mut().enumerate() {
                let twist = corner.offsets[index] - across.offsets[index] - up.offsets[index] + near.offsets[index];
                *offset += twist / area * dt * dc;
            }
        }
    }
    Some(offsets)
}

/// Offsets inside the tightest recorded cell around a point that lies on neither of its lines,
/// by bilinear interpolation of its four corners; the three nearest recorded values on either
/// side of each axis are tried.
fn inside_a_cell(records: &[Record], transition: f64, load: f64) -> Option<Vec<f64>> {
    let sides = |values: Vec<f64>, target: f64| {
        let mut below: Vec<f64> = values.iter().copied().filter(|value| *value < target).collect();
        let mut above: Vec<f64> = values.iter().copied().filter(|value| *value > target).collect();
        below.sort_by(|a, b| b.total_cmp(a));
        above.sort_by(|a, b| a.total_cmp(b));
        below.dedup();
        above.dedup();
        below.truncate(3);
        above.truncate(3);
        (below, above)
    };
    let (low_transitions, high_transitions) =
        sides(records.iter().map(|record| record.transition).collect(), transition);
    let (low_loads, high_loads) = sides(records.iter().map(|record| record.load).collect(), load);
    let at = |t: f64, c: f64| records.iter().find(|record| record.transition == t && record.load == c);
    let mut best: Option<(f64, [&Record; 4])> = None;
    for &t0 in &low_transitions {
        for &t1 in &high_transitions {
            for &c0 in &low_loads {
                for &c1 in &high_loads {
                    let (Some(a), Some(b), Some(c), Some(d)) = (at(t0, c0), at(t0, c1), at(t1, c0), at(t1, c1)) else {
                        continue;
                    };
                    let size = (t1 / t0).ln() + (c1 / c0).ln();
                    if best.as_ref().is_none_or(|(smallest, _)| size < *smallest) {
                        best = Some((size, [a, b, c, d]));
                    }
                }
            }
        }
    }
    let (_, [a, b, c, d]) = best?;
    let u = (transition - a.transition) / (c.transition - a.transition);
    let v = (load - a.load) / (b.load - a.load);
    Some(
        (0..a.offsets.len())
            .map(|index| {
                (1.0 - u) * (1.0 - v) * a.offsets[index]
                    + (1.0 - u) * v * b.offsets[index]
                    + u * (1.0 - v) * c.offsets[index]
                    + u * v * d.offsets[index]
            })
            .collect(),
    )
}

/// The record of a line nearest `target` on a logarithmic axis, the first measured of those as near.
fn closest<'a>(line: &[&'a Record], coordinate: impl Fn(&&Record) -> f64, target: f64) -> Option<&'a Record> {
    line.iter()
        .min_by(|a, b| (target / coordinate(a)).ln().abs().total_cmp(&(target / coordinate(b)).ln().abs()))
        .copied()
}

/// The best record of a line to draw a straight line from `first` to `target` with: one on the
/// other side of the target, and then the nearest to it.
fn pair<'a>(
    line: &[&'a Record],
    first: &Record,
    coordinate: impl Fn(&&Record) -> f64,
    target: f64,
) -> Option<&'a Record> {
    let from = coordinate(&first);
    let score = |record: &&Record| {
        let between = (target - from) * (coordinate(record) - target) >= 0.0;
        (!between, (target / coordinate(record)).ln().abs())
    };
    line.iter()
        .filter(|record| coordinate(record) != from)
        .min_by(|a, b| {
            let (a, b) = (score(a), score(b));
            a.0.cmp(&b.0).then(a.1.total_cmp(&b.1))
        })
        .copied()
}

/// Offsets on the straight line through two records of one line, at `target`.
fn line(first: &Record, second: &Record, coordinate: impl Fn(&&Record) -> f64, target: f64) -> Vec<f64> {
    let (from, to) = (coordinate(&first), coordinate(&second));
    first
        .offsets
        .iter()
        .zip(&second.offsets)
        .map(|(here, far)| here + (far - here) / (to - from) * (target - from))
        .collect()
}

// PRUNING

/// The grid cell around a check run: its lower and upper transition, and its lower and upper load.
pub type Around = [f64; 4];

/// Where check runs may leave out side states.
#[derive(Debug, Clone, PartialEq)]
pub enum Pruning {
    /// Every state at every check run.
    Off,
    /// Left out in the named groups, which a recorded study covers at this corner.
    Groups(std::collections::BTreeSet<String>),
    /// Every state at every check run, recording what leaving them out would have changed.
    Study,
}

impl Pruning {
    /// Whether the check runs of a group judge which states to leave out.
    pub fn covers(&self, group: &str) -> bool {
        match self {
            Pruning::Off => false,
            Pruning::Groups(groups) => groups.contains(group),
            Pruning::Study => true,
        }
    }
}

/// What the rule would have left out at one check run, and how far the worst of the states kept
/// lies from the worst of all, as a ratio to the refinement bound.
#[derive(Debug, Clone, PartialEq)]
pub struct StudyEntry {
    pub group: String,
    pub edge: Edge,
    pub at: (f64, f64),
    pub states: usize,
    pub left_out: usize,
    pub ratio: f64,
}

/// A study covers a group where the worst of the states kept lies within a tenth of the
/// refinement bound of the worst of all states at every check run of the group.
pub const STUDY_SHARE: f64 = 0.1;
/// Margin, as a share of the refinement bound, by which a state must lie below the slowest at
/// each grid point around a check run to be left out there.
pub const PRUNE_MARGIN: f64 = 1.0;

/// Name of a timing group, the same at both output edges.
pub fn group(arc: &Arc) -> String {
    match arc.timing_type {
        TimingType::Combinational => format!("{} to {} ({})", arc.input, arc.output, arc.sense.liberty()),
        kind => format!("{} to {} ({}, {})", arc.input, arc.output, kind.liberty(), arc.sense.liberty()),
    }
}

/// For each side state, from its timings at the four grid points around a check run, whether
/// the run leaves it out: where at each of the four it lies below the slowest state by more
/// than PRUNE_MARGIN of the refinement bound of the slowest, in delay and in transition both.
pub fn left_out(at_corners: &[Vec<Timing>]) -> Result<Vec<bool>> {
    let Some(first) = at_corners.first() else { fail!("no grid point around a check run") };
    if at_corners.len() != 4 || at_corners.iter().any(|timings| timings.len() != first.len() || timings.is_empty()) {
        fail!("a check run needs every state at each of its four grid points");
    }
    let mut out = vec![true; first.len()];
    for timings in at_corners {
        let slowest = worst(timings)?;
        for (state, timing) in timings.iter().enumerate() {
            let below = |value: f64, slowest: f64| value < slowest && miss_ratio(slowest, value) > PRUNE_MARGIN;
            if !(below(timing.delay, slowest.delay) && below(timing.transition, slowest.transition)) {
                out[state] = false;
            }
        }
    }
    Ok(out)
}

// CHARACTERISER

/// Input, output, timing type, output edge, state, and the bits of transition, load and points per edge.
type PointKey = (String, String, TimingType, Edge, u32, u64, u64, u64);
/// Input, output, timing type, output edge and state.
type StateKey = (String, String, TimingType, Edge, u32);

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
    estimates: HashMap<StateKey, Estimate>,
    observations: HashMap<PointKey, Observation>,
    /// Measured edges of every side state, in the order its points were measured.
    records: HashMap<StateKey, Vec<Record>>,
    /// Where check runs leave out side states, and what a study run recorded.
    pub pruning: Pruning,
    pub study: Vec<StudyEntry>,
    /// Every table point simulated, in the order of the walk.
    pub walk: Vec<Walked>,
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
            records: HashMap::new(),
            pruning: Pruning::Off,
            study: Vec::new(),
            walk: Vec::new(),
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
            output_edge: if start == Start::Probe { None } else { Some(output_edge) },
            load,
            settle: window.0,
            output_ramp: window.1,
            points_per_edge: self.points_per_edge,
            start,
        }
    }

    /// Runs a stimulus until a pass is accepted, and gives that pass's observation. The first
    /// pass is placed by `placement` where given, and runs over the full window otherwise.
    pub fn observe(&mut self, stimulus: &Stimulus, charge: bool, placement: Option<&Edges>) -> Result<Observation> {
        Ok(self.passes(stimulus, charge, placement)?.1)
    }

    /// Points of every pass of a stimulus, and the observation and edges of the accepted one.
    ///
    /// A placed pass runs with the breakpoints of the edges it is placed from and stops a
    /// quarter edge after they end. It is accepted or followed by another pass (see `verdict`):
    /// one on its own crossings, or, where it found no edge, one over the full window with no
    /// breakpoints, whose crossings place the pass after it. A pass that is not accepted is never
    /// read. With nothing to place it from, the first pass runs over the full window with a
    /// quarter of the time points on the slower edge and only places the next.
    pub fn passes(
        &mut self,
        stimulus: &Stimulus,
        charge: bool,
        placement: Option<&Edges>,
    ) -> Result<(Vec<Point>, Observation, Edges)> {
        let stop = self.bench.stop(stimulus);
        let mut next = placement.map(|edges| self.bench.trains(edges, stimulus, stop));
        let mut points = Vec::new();
        while points.len() < MAX_PASSES {
            let (point, ran, ran_stop) = match next {
                Some(breakpoints) => {
                    let ran_stop = if charge { stop } else { stop.min(breakpoints.stop) };
                    (self.bench.transient(stimulus, charge, &breakpoints)?, Some(breakpoints), ran_stop)
                }
                None => {
                    let coarse =
                        Stimulus { points_per_edge: FIRST_PASS_SHARE * stimulus.points_per_edge, ..stimulus.clone() };
                    (self.bench.transient(&coarse, charge, &Breakpoints::none())?, None, stop)
                }
            };
            self.simulator.pass = match (&ran, points.is_empty()) {
                (None, _) => Pass::Coarse,
                (Some(_), true) => Pass::Measuring,
                (Some(_), false) => Pass::Repeated,
            };
            let observation = self.run(&point);
            self.simulator.pass = Pass::Single;
            let observation = observation?;
            points.push(point);
            let edges = self.bench.edges(&observation, stimulus)?;
            let own = edges.clone().map(|edges| self.bench.trains(&edges, stimulus, stop));

            let Some(ran) = ran else {
                match own {
                    Ok(own) => next = Some(own),
                    Err(reason) => fail!("{reason}"),
                }
                continue;
            };
            match verdict(&ran, ran_stop, own) {
                Verdict::Accepted => return Ok((points, observation, edges.unwrap())),
                Verdict::OwnCrossings(own) => next = Some(own),
                Verdict::FullWindow(reason) if ran_stop >= stop => fail!("{reason}"),
                Verdict::FullWindow(_) => next = Some(Breakpoints::none()),
            }
        }
        fail!("no pass of a point was accepted in {MAX_PASSES} passes")
    }

    /// Edges that place the first pass of a table point: predicted from the side state's points
    /// measured so far, or from its estimate before the first.
    pub fn placement(
        &mut self,
        arc: &Arc,
        output_edge: Edge,
        state: u32,
        transition: f64,
        external: f64,
    ) -> Result<Edges> {
        let estimate = self.estimate(arc, output_edge, state)?;
        let release = arc.timing_type == TimingType::ThreeStateDisable;
        let key = (arc.input.clone(), arc.output.clone(), arc.timing_type, output_edge, state);
        let records = self.records.get(&key).map(Vec::as_slice).unwrap_or(&[]);
        let offsets = predicted_offsets(records, &estimate, transition, external, release)
            .unwrap_or_else(|| estimated_offsets(&estimate, external, release));
        Ok(edges_at(&offsets, release, input_half(transition, arc.input_edge(output_edge))))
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
            // the pass placed from the coarse one still puts its points across the output edge.
            let stimulus =
                self.stimulus(arc, output_edge, state, self.estimate_transition, load, (window, window / 10.0));
            let observation = self.observe(&stimulus, false, None).context(what)?;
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
                let placement = self.placement(arc, output_edge, state, transition, external)?;
                let state_key = (key.0.clone(), key.1.clone(), key.2, key.3, key.4);
                let records = self.records.get(&state_key).map(Vec::as_slice).unwrap_or(&[]);
                let placed_from = nearest(records, transition, external)
                    .map(|index| (records[index].transition, records[index].load));
                let (points, observation, edges) = self.passes(&stimulus, false, Some(&placement)).context(what)?;
                self.walk.push(Walked {
                    arc: describe(arc, output_edge),
                    state,
                    transition,
                    load: external,
                    passes: points.len(),
                    placed_from,
                });
                if !self.bypass_cache {
                    let record = Record {
                        transition,
                        load: external,
                        offsets: offsets(&edges, input_half(transition, stimulus.edge))?,
                    };
                    self.records.entry(state_key).or_default().push(record);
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

    /// Worst timing at a check run, at the fixed thresholds. In a group that the pruning study
    /// covers, a side state that lies more than the margin below the slowest state at each of
    /// the four grid points around the check run, in delay and in transition, is left out
    /// (design review R40). A study run simulates every state and records what leaving them out
    /// would have changed.
    pub fn check_timing(
        &mut self,
        arc: &Arc,
        output_edge: Edge,
        transition: f64,
        load: f64,
        around: Around,
    ) -> Result<Timing> {
        let states = arc.states_for(output_edge);
        if !self.pruning.covers(&group(arc)) || states.len() < 2 {
            return self.worst_timing(arc, output_edge, transition, load, &FIXED);
        }

        // STATES AT THE GRID POINTS AROUND
        let [transition_low, transition_high, load_low, load_high] = around;
        let mut at_corners = Vec::new();
        for (corner_transition, corner_load) in [
            (transition_low, load_low),
            (transition_low, load_high),
            (transition_high, load_low),
            (transition_high, load_high),
        ] {
            let mut timings = Vec::new();
            for &state in &states {
                timings.push(self.timing(arc, output_edge, state, corner_transition, corner_load, &FIXED)?);
            }
            at_corners.push(timings);
        }
        let left = left_out(&at_corners)?;

        // CHECK RUN
        let mut kept = Vec::new();
        let mut all = Vec::new();
        for (&state, &out) in states.iter().zip(&left) {
            if out && !matches!(self.pruning, Pruning::Study) {
                continue;
            }
            let timing = self.timing(arc, output_edge, state, transition, load, &FIXED)?;
            all.push(timing);
            if !out {
                kept.push(timing);
            }
        }
        let worst_kept = worst(&kept)?;
        if matches!(self.pruning, Pruning::Study) {
            let worst_all = worst(&all)?;
            self.study.push(StudyEntry {
                group: group(arc),
                edge: output_edge,
                at: (transition, load),
                states: states.len(),
                left_out: left.iter().filter(|out| **out).count(),
                ratio: miss_ratio(worst_all.delay, worst_kept.delay)
                    .max(miss_ratio(worst_all.transition, worst_kept.transition)),
            });
            return Ok(worst_all);
        }
        Ok(worst_kept)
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
            |transition, load, purpose, around| {
                self.simulator.purpose = purpose;
                match around {
                    Some(around) => self.check_timing(arc, edge, transition, load, around),
                    None => self.worst_timing(arc, edge, transition, load, &FIXED),
                }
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

    /// Full-swing capacitance of an input; see `input_charge`.
    pub fn full_swing_capacitance(&mut self, pin: &str, arcs: &[Arc], transition: f64) -> Result<PinCapacitance> {
        Ok(self.input_charge(pin, arcs, transition)?.capacitance)
    }

    /// Charge the input source delivers over each edge, until the outputs settle, over the swing,
    /// and the charge it has delivered when its ramp crosses the library's delay threshold of
    /// that edge and the slew threshold where the edge ends, each over the voltage from the rail
    /// to that level; each the largest over every state of the other inputs.
    pub fn input_charge(&mut self, pin: &str, arcs: &[Arc], transition: f64) -> Result<InputCharge> {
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
        let vdd = self.bench.vdd();
        let mut largest = [0.0f64; 2];
        let mut largest_to_threshold = [0.0f64; 2];
        let mut largest_to_slew_end = [0.0f64; 2];
        let mut curves: [Vec<(f64, f64)>; 2] = [Vec::new(), Vec::new()];
        for (position, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            let threshold = self.thresholds.input(edge);
            let threshold_probe = self.bench.threshold_charge_probe(threshold)?;
            let slew_end = self.thresholds.slew_end(edge);
            let slew_end_probe = self.bench.threshold_charge_probe(slew_end)?;
            for state in (0..1u32 << cell.inputs.len()).filter(|vector| vector & (1 << bit) == 0) {
                let stimulus = Stimulus {
                    input: pin.to_string(),
                    edge,
                    state,
                    transition,
                    output: None,
                    output_edge: None,
                    load: IDLE_LOAD,
                    settle,
                    output_ramp,
                    points_per_edge: self.points_per_edge,
                    start: Start::Driven,
                };
                let placement = self.charge_placement(arcs, pin, edge, state, transition)?;
                let observation = self.observe(&stimulus, true, Some(&placement))?;
                let what = || format!("{pin} {} in state {state:#b}", edge.word());
                let integral = measure::number(&observation, self.bench.charge_probe(), "the input charge")?;
                let early = measure::number(&observation, threshold_probe, "the input charge to the delay threshold")?;
                let late = measure::number(&observation, slew_end_probe, "the input charge to the end of the slew")?;
                let capacitance = charge_capacitance(integral, edge, full_swing(edge), vdd).context(what)?;
                let to_threshold = charge_capacitance(early, edge, threshold, vdd).context(what)?;
                let to_slew_end = charge_capacitance(late, edge, slew_end, vdd).context(what)?;
                largest[position] = largest[position].max(capacitance);
                largest_to_slew_end[position] = largest_to_slew_end[position].max(to_slew_end);
                if to_threshold > largest_to_threshold[position] {
                    largest_to_threshold[position] = to_threshold;
                    let mut curve = Vec::new();
                    for &level in &self.bench.levels_pct {
                        let probe = self.bench.threshold_charge_probe(level)?;
                        let integral = measure::number(&observation, probe, "the input charge to a level")?;
                        let share = match edge {
                            Edge::Rise => level / 100.0,
                            Edge::Fall => 1.0 - level / 100.0,
                        };
                        let charge = charge_capacitance(integral, edge, level, vdd).context(what)? * share * vdd;
                        curve.push((share, charge));
                    }
                    curve.sort_by(|a, b| a.0.total_cmp(&b.0));
                    curves[position] = curve;
                }
            }
        }
        Ok(InputCharge {
            capacitance: PinCapacitance { rise: largest[0], fall: largest[1] },
            to_threshold: PinCapacitance { rise: largest_to_threshold[0], fall: largest_to_threshold[1] },
            to_slew_end: PinCapacitance { rise: largest_to_slew_end[0], fall: largest_to_slew_end[1] },
            curves,
        })
    }

    /// Edges of a charge run from the estimates of the combinational arcs that the input's edge
    /// moves in this state, each at the idle load; none where the state moves no output.
    fn charge_placement(&mut self, arcs: &[Arc], pin: &str, edge: Edge, state: u32, transition: f64) -> Result<Edges> {
        let mut outputs = Vec::new();
        for arc in arcs.iter().filter(|arc| arc.input == pin && arc.timing_type == TimingType::Combinational) {
            for output_edge in [Edge::Rise, Edge::Fall] {
                if arc.input_edge(output_edge) != edge || !arc.states_for(output_edge).contains(&state) {
                    continue;
                }
                let estimate = self.estimate(arc, output_edge, state)?;
                let offsets = estimated_offsets(&estimate, IDLE_LOAD, false);
                outputs.extend(edges_at(&offsets, false, input_half(transition, edge)).outputs);
            }
        }
        Ok(Edges { outputs, release: None })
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

/// Capacitance of an input per edge over the full swing, to the library's delay threshold of the
/// edge, and to the slew threshold where the edge ends, all in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct InputCharge {
    pub capacitance: PinCapacitance,
    pub to_threshold: PinCapacitance,
    pub to_slew_end: PinCapacitance,
    /// For each edge, rise then fall, the charge delivered by the time the input has travelled
    /// each share of its swing, at every level the runs record, in the state of the largest
    /// charge to the delay threshold: (share, coulombs).
    pub curves: [Vec<(f64, f64)>; 2],
}

/// Level an input ramp ends at, in percent of the swing.
pub fn full_swing(edge: Edge) -> f64 {
    match edge {
        Edge::Rise => 100.0,
        Edge::Fall => 0.0,
    }
}

/// Capacitance that took the charge an input source delivered while its ramp moved from its rail
/// to `reached_pct` of the swing: that charge over the voltage moved. ngspice's source current
/// flows into its positive node, so the charge delivered is the negative of its integral.
pub fn charge_capacitance(integral: f64, edge: Edge, reached_pct: f64, vdd: f64) -> Result<f64> {
    let rail = match edge {
        Edge::Rise => 0.0,
        Edge::Fall => vdd,
    };
    let swing = reached_pct / 100.0 * vdd - rail;
    let capacitance = -integral / swing;
    if !(capacitance.is_finite() && capacitance > 0.0) {
        fail!(
            "a {} to {reached_pct}% gives a capacitance of {capacitance} F from a charge integral of {integral} C",
            edge.word()
        );
    }
    Ok(capacitance)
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

/// Time at which a stimulus's input edge crosses half the swing.
pub fn input_half(transition: f64, input_edge: Edge) -> f64 {
    crate::bench::input_crossing(transition, input_edge, 50.0)
}

/// Load at which the worst case is chosen before the bisection.
pub const PROBE_LOAD: f64 = 32e-15;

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
    mut measure: impl FnMut(f64, f64, Purpose, Option<Around>) -> Result<Timing>,
    transitions: &[f64],
    loads: &[f64],
) -> Result<Refined> {
    let mut transitions = transitions.to_vec();
    let mut loads = loads.to_vec();
    let mut round_purpose = Purpose::Grid;
    loop {
        let values = grid(&mut |x, y| measure(x, y, round_purpose, None), &transitions, &loads)?;
        round_purpose = Purpose::Inserted;
        let delay = table(&transitions, &loads, &values, |timing| timing.delay)?;
        let transition = table(&transitions, &loads, &values, |timing| timing.transition)?;

        // CHECK POINTS
        let mut misses = Vec::new();
        let mut worst_check = 0.0f64;
        let points = check_points(&transitions, &loads);
        let around = |i: usize, j: usize| Some([transitions[i], transitions[i + 1], loads[j], loads[j + 1]]);
        for &(x, y, i, j) in &points {
            let simulated = measure(x, y, Purpose::Check, around(i, j))?;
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
        // The transition axis is probed first, because tables grow along it far more often than
        // along load. A miss whose transition interval gets a point needs no load probe this
        // round: the new cells are checked again in the next one.
        for miss in &misses {
            let (i, j) = miss.cell;
            let transition_planned = new_transitions.iter().any(|(interval, _)| *interval == i);
            let load_planned = new_loads.iter().any(|(interval, _)| *interval == j);
            let mut check = |x, y| measure(x, y, Purpose::Probe, around(i, j));
            let along_transition = match transition_planned {
                true => None,
                false => Some(axis_miss(&mut check, &values, &transitions, &loads, miss, true)?),
            };
            if along_transition.is_some_and(|ratio| ratio > 1.0) {
                new_transitions.push((i, miss.at.0));
                continue;
            }
            let along_load = match load_planned {
                true => None,
                false => Some(axis_miss(&mut check, &values, &transitions, &loads, miss, false)?),
            };
            match (along_transition, along_load) {
                (_, Some(load)) if load > 1.0 => new_loads.push((j, miss.at.1)),
                (Some(transition), Some(load)) if transition >= load => new_transitions.push((i, miss.at.0)),
                (Some(_), Some(_)) => new_loads.push((j, miss.at.1)),
                _ => {}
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
    use crate::bench::RAMP_START;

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
        let axis = geometric(MIN_LOAD, 100e-15, 7).unwrap();
        assert_eq!(axis.len(), 7);
        assert_eq!(axis[0], 0.1e-15);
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

    // ACCEPTANCE

    fn ran() -> Breakpoints {
        Breakpoints {
            lead: crate::bench::Train::off(),
            edge: crate::bench::Train::across(1000e-12, 1310e-12, 40.0),
            end: 1.5e-9,
            stop: 1.6e-9,
            width: 100e-12,
        }
    }

    #[test]
    fn a_pass_is_accepted_only_where_it_found_its_edge_ran_long_enough_and_its_trains_cover() {
        assert_eq!(verdict(&ran(), 1.6e-9, Ok(ran())), Verdict::Accepted);
        // No edge at some level.
        let missed = verdict(&ran(), 1.6e-9, Err("Y never falls through 10% inside the stop time".to_string()));
        assert_eq!(missed, Verdict::FullWindow("Y never falls through 10% inside the stop time".to_string()));
        // Its own end just inside and just past the stop it ran with.
        let ending = |end: f64| Breakpoints { end, ..ran() };
        assert_eq!(verdict(&ran(), 1.6e-9, Ok(ending(1.6e-9))), Verdict::Accepted);
        assert_eq!(verdict(&ran(), 1.6e-9, Ok(ending(1.6001e-9))), Verdict::OwnCrossings(ending(1.6001e-9)));
        // Trains that cover its own with the quarter edge to spare, and just not.
        let moved = |start: f64| Breakpoints { edge: crate::bench::Train::across(start, 1310e-12, 40.0), ..ran() };
        assert_eq!(verdict(&ran(), 1.6e-9, Ok(moved(976e-12))), Verdict::Accepted);
        assert_eq!(verdict(&ran(), 1.6e-9, Ok(moved(974e-12))), Verdict::OwnCrossings(moved(974e-12)));
    }

    // PRUNING

    /// Four grid points of two states: the first at `first` each time, the second `below`
    /// margins lower in delay and transition, except at the grid point `odd`, where it lies
    /// `odd_below` margins lower.
    fn corners(first: f64, below: f64, odd: usize, odd_below: f64, swap: bool) -> Vec<Vec<Timing>> {
        (0..4)
            .map(|corner| {
                let share = PRUNE_MARGIN * if corner == odd { odd_below } else { below };
                let slowest = at(first, first);
                let other = at(first * (1.0 - REFINE_SHARE * share), first * (1.0 - REFINE_SHARE * share));
                if swap {
                    vec![other, slowest]
                } else {
                    vec![slowest, other]
                }
            })
            .collect()
    }

    #[test]
    fn a_state_below_the_slowest_by_more_than_the_margin_everywhere_is_left_out_in_either_order() {
        // 200 ps: the bound is 5 ps, and the margin PRUNE_MARGIN of it.
        assert_eq!(left_out(&corners(200e-12, 1.01, 0, 1.01, false)).unwrap(), vec![false, true]);
        assert_eq!(left_out(&corners(200e-12, 1.01, 0, 1.01, true)).unwrap(), vec![true, false]);
    }

    #[test]
    fn a_state_within_the_margin_at_one_grid_point_is_kept_in_either_order() {
        for odd in 0..4 {
            assert_eq!(left_out(&corners(200e-12, 2.0, odd, 0.99, false)).unwrap(), vec![false, false]);
            assert_eq!(left_out(&corners(200e-12, 2.0, odd, 0.99, true)).unwrap(), vec![false, false]);
        }
        // Below 40 ps the 1 ps floor is the bound, so the margin is PRUNE_MARGIN times 1 ps.
        let small = |below: f64| vec![vec![at(20e-12, 20e-12), at(20e-12 - below, 20e-12 - below)]; 4];
        assert_eq!(left_out(&small(1.02 * PRUNE_MARGIN * 1e-12)).unwrap(), vec![false, true]);
        assert_eq!(left_out(&small(0.98 * PRUNE_MARGIN * 1e-12)).unwrap(), vec![false, false]);
    }

    #[test]
    fn a_state_slower_in_transition_at_one_grid_point_is_kept() {
        let mut grid = corners(200e-12, 2.0, 0, 2.0, false);
        grid[2][1].transition = 201e-12;
        assert_eq!(left_out(&grid).unwrap(), vec![false, false]);
    }

    #[test]
    fn pruning_needs_every_state_at_four_grid_points() {
        let grid = corners(200e-12, 2.0, 0, 2.0, false);
        assert!(left_out(&grid[..3]).is_err());
        assert!(left_out(&[]).is_err());
        let mut ragged = grid.clone();
        ragged[3].pop();
        assert!(left_out(&ragged).is_err());
    }

    #[test]
    fn a_group_that_no_study_covers_keeps_every_state() {
        let covered = Pruning::Groups(["B1 to Y (negative_unate)".to_string()].into());
        assert!(covered.covers("B1 to Y (negative_unate)"));
        assert!(!covered.covers("C1 to Y (negative_unate)"));
        assert!(!Pruning::Off.covers("B1 to Y (negative_unate)"));
        assert!(Pruning::Study.covers("C1 to Y (negative_unate)"));
    }

    #[test]
    fn a_study_covers_a_group_only_where_every_check_run_keeps_the_worst_within_a_tenth_of_the_bound() {
        let entry = |group: &str, ratio: f64| StudyEntry {
            group: group.to_string(),
            edge: Edge::Rise,
            at: (1e-10, 1e-15),
            states: 2,
            left_out: 1,
            ratio,
        };
        let study = [entry("A", 0.0), entry("A", 0.1), entry("B", 0.0), entry("B", 0.1001)];
        let covered = crate::library::covered_groups(&study);
        assert_eq!(covered, ["A".to_string()].into());
        let reversed: Vec<StudyEntry> = study.iter().rev().cloned().collect();
        assert_eq!(crate::library::covered_groups(&reversed), covered);
    }

    // PIN CAPACITANCE

    /// Current of an input source whose pin takes 1 fF + 2 fF x v / VDD at 1.2 V, under a 60 ps
    /// edge of the driver waveform from RAMP_START; it is straight in time along each segment.
    fn pin_current(edge: Edge) -> (Vec<f64>, Vec<f64>) {
        let vdd = 1.2;
        let (from, to) = match edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        let current = |volts: f64, slope: f64| -(1e-15 + 2e-15 * volts / vdd) * slope;
        let corners = crate::waveform::Waveform::fixed().corners(&FIXED, 60e-12, RAMP_START, from, to);
        let mut time = vec![0.0, RAMP_START];
        let mut values = vec![0.0, 0.0];
        for pair in corners[1..].windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            let slope = (v1 - v0) / (t1 - t0);
            time.extend([t0, t1]);
            values.extend([current(v0, slope), current(v1, slope)]);
        }
        let end = corners[corners.len() - 1].0;
        time.extend([end, 600e-12]);
        values.extend([0.0, 0.0]);
        (time, values)
    }

    #[test]
    fn the_charge_to_the_delay_threshold_by_hand() {
        // Rising to p of the swing the pin takes (1 + p) fF on average, and falling to p, (2 + p)
        // fF. Over the whole swing it takes 2 fF either way.
        let (vdd, transition) = (1.2, 60e-12);
        for (edge, at_half, at_forty) in [(Edge::Rise, 1.5e-15, 1.4e-15), (Edge::Fall, 2.5e-15, 2.4e-15)] {
            let (time, values) = pin_current(edge);
            let figure = |level: f64| {
                let to = crate::bench::input_crossing(transition, edge, level);
                let integral = measure::integral(&time, &values, 0.0, to).unwrap();
                charge_capacitance(integral, edge, level, vdd).unwrap()
            };
            assert!((figure(50.0) - at_half).abs() < 1e-21, "{edge:?}: {}", figure(50.0));
            assert!((figure(40.0) - at_forty).abs() < 1e-21, "{edge:?}: {}", figure(40.0));
            let whole = measure::integral(&time, &values, 0.0, 600e-12).unwrap();
            let full = charge_capacitance(whole, edge, full_swing(edge), vdd).unwrap();
            assert!((full - 2e-15).abs() < 1e-21, "{edge:?}: {full}");
        }
        // A charge of the wrong sign, none, or a garbled one fails.
        assert!(charge_capacitance(1e-15, Edge::Rise, 50.0, 1.2).is_err());
        assert!(charge_capacitance(-1e-15, Edge::Fall, 50.0, 1.2).is_err());
        assert!(charge_capacitance(0.0, Edge::Fall, 50.0, 1.2).is_err());
        assert!(charge_capacitance(f64::NAN, Edge::Rise, 50.0, 1.2).is_err());
        assert!(charge_capacitance(-1e-15, Edge::Rise, 0.0, 1.2).is_err());
    }

    // PLACEMENT

    fn record(transition: f64, load: f64, offsets: &[f64]) -> Record {
        Record { transition, load, offsets: offsets.to_vec() }
    }

    /// An offset that is bilinear in transition and load, with every corner of a cell different.
    fn bilinear(transition: f64, load: f64) -> f64 {
        10e-12 + 0.3 * transition + 2e3 * load + 4e12 * transition * load
    }

    fn on_grid(transitions: &[f64], loads: &[f64]) -> Vec<Record> {
        let mut records = Vec::new();
        for &transition in transitions {
            for &load in loads {
                records.push(record(transition, load, &[bilinear(transition, load), 2.0 * bilinear(transition, load)]));
            }
        }
        records
    }

    const FLAT: Estimate = Estimate { delay: (0.0, 0.0), ramp: (0.0, 0.0) };

    #[test]
    fn a_point_inside_recorded_corners_is_placed_bilinearly_off_the_grid_and_in_the_last_interval() {
        let transitions = [10e-12, 40e-12, 160e-12];
        let loads = [1e-15, 5e-15, 20e-15];
        let records = on_grid(&transitions, &loads);
        for (transition, load) in [(25e-12, 2.2e-15), (130e-12, 3e-15), (20e-12, 17e-15), (150e-12, 19e-15)] {
            let placed = predicted_offsets(&records, &FLAT, transition, load, true).unwrap();
            let expected = bilinear(transition, load);
            assert!((placed[0] - expected).abs() < 1e-6 * expected, "{transition} {load}: {placed:?} {expected}");
            assert!((placed[1] - 2.0 * expected).abs() < 2e-6 * expected);
        }
    }

    /// An offset that is a sum of a part in transition and a part in load.
    fn additive(transition: f64, load: f64) -> f64 {
        10e-12 + 0.3 * transition + 0.2 * (transition * 1e10).powi(2) * 1e-12 + 2e3 * load
    }

    #[test]
    fn a_point_with_records_on_both_its_lines_is_placed_by_a_parallelogram_in_either_order() {
        let point = |transition: f64, load: f64| {
            record(transition, load, &[additive(transition, load), 3.0 * additive(transition, load)])
        };
        let records = vec![point(10e-12, 1e-15), point(10e-12, 4e-15), point(40e-12, 1e-15), point(90e-12, 30e-15)];
        for order in [records.clone(), records.iter().rev().cloned().collect()] {
            let placed = predicted_offsets(&order, &FLAT, 40e-12, 4e-15, true).unwrap();
            let expected = additive(40e-12, 4e-15);
            assert!((placed[0] - expected).abs() < 1e-9 * expected, "{placed:?} {expected}");
            assert!((placed[1] - 3.0 * expected).abs() < 3e-9 * expected, "{placed:?}");
        }
        // A recorded point is placed on itself.
        assert_eq!(predicted_offsets(&records, &FLAT, 90e-12, 30e-15, true).unwrap(), records[3].offsets);
    }

    #[test]
    fn a_point_between_records_on_a_line_takes_the_record_on_its_other_side() {
        // Offsets 1, 2 and 6 at transitions 1, 2 and 4: at 3 the line from 2 to 4 gives 4, the
        // one from 2 back to 1 would give 3.
        let records = vec![record(1.0, 1.0, &[1.0, 1.0]), record(2.0, 1.0, &[2.0, 2.0]), record(4.0, 1.0, &[6.0, 6.0])];
        let placed = predicted_offsets(&records, &FLAT, 2.9, 1.0, true).unwrap();
        assert!((placed[0] - 3.8).abs() < 1e-12, "{placed:?}");
        let reversed: Vec<Record> = records.iter().rev().cloned().collect();
        let placed = predicted_offsets(&reversed, &FLAT, 2.9, 1.0, true).unwrap();
        assert!((placed[0] - 3.8).abs() < 1e-12, "{placed:?}");
    }

    #[test]
    fn a_load_line_with_one_record_takes_the_estimates_slopes() {
        // 2 ps per fF of delay and 4 ps per fF of ramp: 3 fF more moves an edge's 10% crossing by
        // 6 ps - 0.4 x 12 ps and its 90% crossing by 6 ps + 0.4 x 12 ps.
        let estimate = Estimate { delay: (50e-12, 2e3), ramp: (30e-12, 4e3) };
        let records = vec![record(100e-12, 1e-15, &[100e-12, 110e-12, 170e-12, 180e-12])];
        let placed = predicted_offsets(&records, &estimate, 100e-12, 4e-15, false).unwrap();
        let expected = [101.2e-12, 112.4e-12, 179.6e-12, 190.8e-12];
        for (offset, expected) in placed.iter().zip(expected) {
            assert!((offset - expected).abs() < 1e-18, "{placed:?}");
        }
        // No record at all places nothing; the estimate itself does then.
        assert_eq!(predicted_offsets(&[], &estimate, 100e-12, 4e-15, false), None);
        let estimated = estimated_offsets(&estimate, 10e-15, true);
        // A delay of 70 ps with a fall of 70 ps: 90% at 42 ps and half at 70 ps.
        assert!((estimated[0] - 42e-12).abs() < 1e-18 && (estimated[1] - 70e-12).abs() < 1e-18, "{estimated:?}");
    }

    #[test]
    fn the_nearest_record_places_the_point_and_of_two_as_near_the_first_measured() {
        // At (2, 2) the record at (1, 2) lies nearer than the one at (4, 3), in either order.
        let records = vec![record(1.0, 2.0, &[5.0, 5.0]), record(4.0, 3.0, &[9.0, 9.0])];
        assert_eq!(predicted_offsets(&records, &FLAT, 2.0, 2.0, true).unwrap(), vec![5.0, 5.0]);
        let reversed: Vec<Record> = records.iter().rev().cloned().collect();
        assert_eq!(predicted_offsets(&reversed, &FLAT, 2.0, 2.0, true).unwrap(), vec![5.0, 5.0]);
        // (1, 1) and (4, 4) lie as far from (2, 2) on logarithmic axes and share no line.
        let tied = vec![record(1.0, 1.0, &[5.0, 5.0]), record(4.0, 4.0, &[9.0, 9.0])];
        assert_eq!(predicted_offsets(&tied, &FLAT, 2.0, 2.0, true).unwrap(), vec![5.0, 5.0]);
        let reversed: Vec<Record> = tied.iter().rev().cloned().collect();
        assert_eq!(predicted_offsets(&reversed, &FLAT, 2.0, 2.0, true).unwrap(), vec![9.0, 9.0]);
    }

    #[test]
    fn a_table_points_edges_become_offsets_from_its_input_and_back() {
        let edges = Edges { outputs: vec![[1.0e-9, 1.1e-9, 1.7e-9, 1.8e-9]], release: None };
        let offsets = offsets(&edges, 0.5e-9).unwrap();
        assert_eq!(edges_at(&offsets, false, 0.5e-9), edges);
        let two = Edges { outputs: vec![[1.0e-9; 4], [2.0e-9; 4]], release: None };
        assert!(super::offsets(&two, 0.5e-9).is_err());
        assert!(super::offsets(&Edges { outputs: Vec::new(), release: None }, 0.5e-9).is_err());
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
        (geometric(5e-12, 1.5e-9, TRANSITION_POINTS).unwrap(), geometric(MIN_LOAD, 100e-15, LOAD_POINTS).unwrap())
    }

    #[test]
    fn a_bilinear_surface_needs_no_refinement() {
        let (transitions, loads) = axes();
        let surface = |slew: f64, load: f64| {
            Ok(Timing { delay: 20e-12 + 0.3 * slew + 4e3 * load + 1e13 * slew * load, transition: 10e-12 + 8e3 * load })
        };
        match refine(|x, y, _, _| surface(x, y), &transitions, &loads).unwrap() {
            Refined::Tables(tables) => {
                assert_eq!(tables.delay.index_1.len(), TRANSITION_POINTS);
                assert_eq!(tables.delay.index_2.len(), LOAD_POINTS);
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
        let Refined::Tables(tables) = refine(|x, y, _, _| surface(x, y), &transitions, &loads).unwrap() else {
            panic!("the curved surface missed");
        };
        assert!(tables.delay.index_1.len() > TRANSITION_POINTS || tables.delay.index_2.len() > LOAD_POINTS);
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
        match refine(|x, y, _, _| surface(x, y), &transitions, &loads).unwrap() {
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
        assert!(refine(|_, _, _, _| Err(crate::error!("no crossing")), &transitions, &loads).is_err());
    }
}
