use std::collections::BTreeMap;

use nalgebra::{Cholesky, DMatrix, DVector};

use crate::config::Corner;
use crate::error::{Context, Result};
use crate::fail;
use crate::kit::Kit;
use crate::measure::Thresholds;
use crate::model::Edge;
use crate::nets::case::Driver;
use crate::nets::driver::{EdgeTables, Shares};
use crate::nets::reference::{self, Models, RAMP_START};
use crate::pool::Simulator;
use crate::protocol::{Observation, Point, Probe, Reading};
use crate::rc::Network;
use crate::spice::deck::{self, alter_pwl, number};
use crate::waveform::Waveform;

pub const DRIVER_BENCH: &str = include_str!("../../decks/driver.sp");

/// Held output levels, equally spaced from LOWEST_LEVEL to HIGHEST_LEVEL of VDD.
/// The levels reach half the supply past each rail, because the Miller charge of a fast input
/// drives the model of buf_8 into 0.5 fF to -0.27 VDD before it rises (-0.3 VDD in the fit's
/// trials), and a solve never extrapolates the table.
pub const LEVELS: usize = 41;
pub const LOWEST_LEVEL: f64 = -0.5;
pub const HIGHEST_LEVEL: f64 = 1.5;
/// Samples on the shorter of the input ramp and the library's fastest delay.
pub const SAMPLES_PER_EDGE: f64 = 20.0;
pub const MAX_SAMPLES: usize = 2_000;
/// The integration step is at most this share of the input ramp.
pub const STEPS_PER_RAMP: f64 = 50.0;
pub const MAX_STEPS: usize = 2_000_000;
/// Range and resolution of the output capacitance fit.
pub const LARGEST_OUTPUT_CAPACITANCE: f64 = 20e-15;
pub const FIT_RESOLUTION: f64 = 0.01e-15;
/// The vector of the source that holds the output.
pub const HELD_CURRENT: &str = "vout#branch";

/// A voltage may lie this share of the table's span outside it, to absorb rounding.
const RANGE_TOLERANCE: f64 = 1e-9;
const MAX_ITERATIONS: usize = 200;

// TABLE

/// The current a driver pushes into its output net against the output voltage and the time of
/// the run, for one input edge and transition.
#[derive(Debug, Clone, PartialEq)]
pub struct CurrentTable {
    pub output_edge: Edge,
    pub vdd: f64,
    /// Full-swing time of the input ramp, which bounds the integration step.
    pub ramp: f64,
    pub voltages: Vec<f64>,
    pub times: Vec<f64>,
    /// Amperes into the net, `current[time][voltage]`.
    pub current: Vec<Vec<f64>>,
    /// Capacitance at the driver pin that held outputs never charge, beyond the output's own
    /// pin capacitance. It is negative where that pin holds more than the held runs miss.
    pub output_capacitance: f64,
    /// The output's own pin capacitance for this edge, which the load index and the net hold.
    pub own_capacitance: f64,
}

impl CurrentTable {
    /// Fails unless both axes rise strictly, every current is a finite number and the
    /// table's figures are positive.
    pub fn check(&self) -> Result<()> {
        for (what, value) in [("vdd", self.vdd), ("ramp", self.ramp)] {
            if !(value.is_finite() && value > 0.0) {
                fail!("a current table has a {what} of {value}");
            }
        }
        if !(self.own_capacitance.is_finite() && self.own_capacitance >= 0.0) {
            fail!("a current table has an own pin capacitance of {} F", self.own_capacitance);
        }
        if !(self.output_capacitance.is_finite() && self.output_capacitance + self.own_capacitance >= 0.0) {
            fail!(
                "a current table has an output capacitance of {} F beside a pin of {} F",
                self.output_capacitance,
                self.own_capacitance
            );
        }
        for (axis, values) in [("voltages", &self.voltages), ("times", &self.times)] {
            if values.len() < 2 {
                fail!("a current table needs two or more {axis}, not {}", values.len());
            }
            if let Some(k) = values.iter().position(|value| !value.is_finite()) {
                fail!("the current table's {axis} hold {} at position {k}", values[k]);
            }
            if let Some(k) = (1..values.len()).find(|&k| values[k] <= values[k - 1]) {
                fail!(
                    "the current table's {axis} do not rise: {} follows {} at position {k}",
                    values[k],
                    values[k - 1]
                );
            }
        }
        if self.current.len() != self.times.len() {
            fail!("a current table has {} rows for {} times", self.current.len(), self.times.len());
        }
        for (i, row) in self.current.iter().enumerate() {
            if row.len() != self.voltages.len() {
                fail!("row {i} of a current table has {} currents for {} voltages", row.len(), self.voltages.len());
            }
            if let Some(j) = row.iter().position(|amperes| !amperes.is_finite()) {
                fail!("the current table holds {} A at {} s and {} V", row[j], self.times[i], self.voltages[j]);
            }
        }
        Ok(())
    }

    /// Amperes into the net, bilinear in voltage and time.
    pub fn current(&self, volts: f64, time: f64) -> Result<f64> {
        Ok(self.interpolate(volts, time)?.0)
    }

    /// dI/dV of the bilinear interpolation, in siemens.
    pub fn slope(&self, volts: f64, time: f64) -> Result<f64> {
        Ok(self.interpolate(volts, time)?.1)
    }

    /// Shortest interval between two samples.
    pub fn spacing(&self) -> f64 {
        self.times.windows(2).map(|pair| pair[1] - pair[0]).fold(f64::INFINITY, f64::min)
    }

    /// The integration step of `simulate`.
    pub fn step(&self) -> f64 {
        self.spacing().min(self.ramp / STEPS_PER_RAMP)
    }

    fn interpolate(&self, volts: f64, time: f64) -> Result<(f64, f64)> {
        let (j, share) = self.voltage_interval(volts)?;
        let (i, fraction) = self.time_interval(time)?;
        let (early, late) = (self.row(i)?, self.row(i + 1)?);
        let blend = |k: usize| early[k] + fraction * (late[k] - early[k]);
        let (low, high) = (blend(j), blend(j + 1));
        Ok((low + share * (high - low), (high - low) / (self.voltages[j + 1] - self.voltages[j])))
    }

    fn row(&self, i: usize) -> Result<&[f64]> {
        match self.current.get(i) {
            Some(row) if row.len() == self.voltages.len() => Ok(row),
            _ => fail!("the current table has no full row for sample {i}"),
        }
    }

    /// The voltage interval holding `volts` and the share of the way across it; a voltage
    /// outside the table fails, because the table is never extrapolated.
    fn voltage_interval(&self, volts: f64) -> Result<(usize, f64)> {
        let count = self.voltages.len();
        if count < 2 {
            fail!("a current table needs two or more voltages, not {count}");
        }
        let (first, last) = (self.voltages[0], self.voltages[count - 1]);
        let tolerance = RANGE_TOLERANCE * (last - first);
        if !(volts >= first - tolerance && volts <= last + tolerance) {
            fail!("{volts} V lies outside the current table's voltages, {first} to {last} V");
        }
        let j = self.voltages.partition_point(|&level| level <= volts).saturating_sub(1).min(count - 2);
        let share = (volts - self.voltages[j]) / (self.voltages[j + 1] - self.voltages[j]);
        Ok((j, share.clamp(0.0, 1.0)))
    }

    /// The time interval holding `time`; the table holds its first and last samples outside.
    fn time_interval(&self, time: f64) -> Result<(usize, f64)> {
        let count = self.times.len();
        if count < 2 {
            fail!("a current table needs two or more times, not {count}");
        }
        if !time.is_finite() {
            fail!("a current table cannot be read at {time} s");
        }
        if time <= self.times[0] {
            return Ok((0, 0.0));
        }
        if time >= self.times[count - 1] {
            return Ok((count - 2, 1.0));
        }
        let i = self.times.partition_point(|&sample| sample <= time) - 1;
        Ok((i, (time - self.times[i]) / (self.times[i + 1] - self.times[i])))
    }
}

// RUNS

/// One arc of a driver, one input edge and one input transition, with the library's tables of
/// the output edge.
pub struct Request<'a> {
    pub kit: &'a Kit,
    pub models: &'a Models,
    pub corner: &'a Corner,
    pub driver: &'a Driver,
    pub input_edge: Edge,
    pub input_transition: f64,
    pub output_edge: Edge,
    pub tables: &'a EdgeTables,
    pub thresholds: &'a Thresholds,
    /// The output's own pin capacitance for this edge, which the load index holds.
    pub own_capacitance: f64,
}

impl Request<'_> {
    /// Full-swing time of a straight ramp of the input's transition, which paces the samples
    /// and the model's time steps.
    pub fn ramp(&self) -> f64 {
        self.thresholds.ramp_duration(self.input_transition, self.input_edge)
    }

    /// Full-swing time of the input edge in the driver waveform.
    pub fn duration(&self) -> f64 {
        Waveform::fixed().duration(self.thresholds, self.input_transition, self.input_edge)
    }

    /// Time of the run at which the input crosses its delay threshold.
    pub fn input_crossing(&self) -> f64 {
        let level = self.thresholds.input(self.input_edge);
        RAMP_START + Waveform::fixed().crossing(self.thresholds, self.input_transition, self.input_edge, level)
    }

    fn place(&self) -> String {
        format!(
            "{} {} {} to {} {} at {} ps",
            self.driver.cell,
            self.driver.input,
            self.input_edge.word(),
            self.driver.output,
            self.output_edge.word(),
            self.input_transition * 1e12
        )
    }
}

/// The driver with its input on `in` and its output on `out`, which a source holds.
pub fn deck(kit: &Kit, models: &Models, corner: &Corner, driver: &Driver) -> Result<Vec<String>> {
    let cell = kit.cell(&driver.cell)?;
    if !cell.inputs.contains(&driver.input) {
        fail!("{} has no input {}", cell.name, driver.input);
    }
    if !cell.outputs.contains(&driver.output) {
        fail!("{} has no output {}", cell.name, driver.output);
    }
    for pin in driver.side.keys() {
        if !cell.inputs.contains(pin) || pin == &driver.input {
            fail!("{} cannot hold {pin} as a side input", cell.name);
        }
    }
    let mut pins = reference::held(&driver.side);
    pins.insert(driver.input.clone(), "in".to_string());
    pins.insert(driver.output.clone(), "out".to_string());

    let mut values = BTreeMap::new();
    values.insert("cell", cell.name.clone());
    values.insert("corner", corner.name.clone());
    values.insert("models", models.lines());
    values.insert("subcircuits", models.subcircuits(&[&cell])?);
    values.insert("vdd", number(corner.vdd));
    values.insert("driver", reference::instance("xdriver", &cell, &pins)?);
    Ok(deck::render(DRIVER_BENCH, &values)?.lines().map(str::to_string).collect())
}

/// Sample times from 0 past the input ramp and four times the library's delay and transition
/// at its smallest load, at a twentieth of the shorter of the ramp and that delay, or spread
/// wider where that would take more than MAX_SAMPLES. A slow input into a light load can give a
/// delay of zero or less, and then the transition takes its place.
pub fn sample_times(duration: f64, ramp: f64, delay: f64, transition: f64) -> Result<Vec<f64>> {
    for (what, value) in [("input edge", duration), ("input ramp", ramp), ("transition", transition)] {
        if !(value.is_finite() && value > 0.0) {
            fail!("the samples of a driver's current need a positive {what}, not {value} s");
        }
    }
    if !delay.is_finite() {
        fail!("the samples of a driver's current need a finite delay, not {delay} s");
    }
    let delay = if delay > 0.0 { delay } else { transition };
    let stop = RAMP_START + duration + 4.0 * (delay + transition);
    let mut spacing = ramp.min(delay) / SAMPLES_PER_EDGE;
    let mut intervals = (stop / spacing).ceil() as usize;
    if intervals + 1 > MAX_SAMPLES {
        intervals = MAX_SAMPLES - 1;
        spacing = stop / intervals as f64;
    }
    Ok((0..=intervals).map(|k| k as f64 * spacing).collect())
}

/// The held output levels of a supply.
pub fn levels(vdd: f64) -> Vec<f64> {
    let span = HIGHEST_LEVEL - LOWEST_LEVEL;
    (0..LEVELS).map(|k| vdd * (LOWEST_LEVEL + span * k as f64 / (LEVELS - 1) as f64)).collect()
}

/// The held levels, the sample times and one run per level.
pub fn points(request: &Request) -> Result<(Vec<f64>, Vec<f64>, Vec<Point>)> {
    let vdd = request.corner.vdd;
    if !(vdd.is_finite() && vdd > 0.0) {
        fail!("corner {} has a supply of {vdd} V", request.corner.name);
    }
    let Some(&smallest) = request.tables.delay.index_2.first() else {
        fail!("the delay table of {} has no load index", request.place());
    };
    let ramp = request.ramp();
    let delay = request.tables.delay.lookup(request.input_transition, smallest)?;
    let transition = request.tables.transition.lookup(request.input_transition, smallest)?;
    let times = sample_times(request.duration(), ramp, delay, transition).context(|| request.place())?;

    // The run goes on half a sample past the last one, so that the last sample lies inside
    // the waveform however ngspice rounds the end.
    let max_step = (times[1] - times[0]) / 2.0;
    let stop = times[times.len() - 1] + max_step;

    let (from, to) = match request.input_edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let input = alter_pwl(
        "vin",
        &Waveform::fixed().corners(request.thresholds, request.input_transition, RAMP_START, from, to),
    );
    let transient = format!("tran {} {} 0 {}", number(max_step), number(stop), number(max_step));
    let probes: Vec<Probe> =
        times.iter().map(|&time| Probe::Value { vector: HELD_CURRENT.to_string(), time }).collect();

    let voltages = levels(vdd);
    let points = voltages
        .iter()
        .map(|&level| Point {
            commands: vec![input.clone(), alter_pwl("vout", &[(0.0, level)]), transient.clone()],
            stop: Some(stop),
            probes: probes.clone(),
        })
        .collect();
    Ok((voltages, times, points))
}

/// The table of the runs, one observation per held level in the order of `voltages`.
pub fn table(
    request: &Request,
    observations: &[Observation],
    voltages: Vec<f64>,
    times: Vec<f64>,
) -> Result<CurrentTable> {
    let place = request.place();
    if observations.len() != voltages.len() {
        fail!("{place} has {} runs for {} held levels", observations.len(), voltages.len());
    }

    // Currents
    // The holding source absorbs what the driver pushes into the net, and ngspice counts a
    // source's current positive into its positive node, so the reading is the net's current.
    let mut current = vec![vec![0.0; voltages.len()]; times.len()];
    for (j, (observation, level)) in observations.iter().zip(&voltages).enumerate() {
        if observation.readings.len() != times.len() {
            fail!(
                "{place} held at {level} V gave {} readings for {} sample times",
                observation.readings.len(),
                times.len()
            );
        }
        for (i, reading) in observation.readings.iter().enumerate() {
            match reading {
                Reading::Number(amperes) if amperes.is_finite() => current[i][j] = *amperes,
                other => fail!("{place} held at {level} V read {other:?} at {} s, not a current", times[i]),
            }
        }
    }

    let table = CurrentTable {
        output_edge: request.output_edge,
        vdd: request.corner.vdd,
        ramp: request.ramp(),
        voltages,
        times,
        current,
        output_capacitance: 0.0,
        own_capacitance: request.own_capacitance,
    };
    table.check().context(|| place.clone())?;

    // Direction
    let last = table.times[table.times.len() - 1];
    let (rest, sign) = match table.output_edge {
        Edge::Rise => (0.0, 1.0),
        Edge::Fall => (table.vdd, -1.0),
    };
    let settled = table.current(rest, last)?;
    if !(sign * settled > 0.0) {
        fail!("{place} ends pushing {settled} A into the net at {rest} V, against its edge");
    }
    Ok(table)
}

/// Runs the points of a request and fits the output capacitance.
pub fn measure(simulator: &mut Simulator, request: &Request) -> Result<CurrentTable> {
    let (voltages, times, points) = points(request)?;
    let mut observations = Vec::with_capacity(points.len());
    for (point, level) in points.iter().zip(&voltages) {
        observations.push(simulator.run(point).context(|| format!("{} held at {level} V", request.place()))?);
    }
    let mut table = table(request, &observations, voltages, times)?;
    fit_output_capacitance(&mut table, request)?;
    Ok(table)
}

// SOLVER

/// Node voltages of a net at every step of a solve.
#[derive(Debug, Clone, PartialEq)]
pub struct Trajectory {
    pub edge: Edge,
    pub times: Vec<f64>,
    /// `voltages[step][node]`.
    pub voltages: Vec<Vec<f64>>,
}

impl Trajectory {
    /// First crossing of `volts` in the edge's direction at or after `from`, linear between steps.
    pub fn crossing(&self, node: usize, volts: f64, from: f64) -> Result<f64> {
        if self.voltages.first().is_none_or(|first| node >= first.len()) {
            fail!("a trajectory has no node {node}");
        }
        for i in 1..self.times.len() {
            if self.times[i] < from {
                continue;
            }
            let (before, after) = (self.voltages[i - 1][node], self.voltages[i][node]);
            let crossed = match self.edge {
                Edge::Rise => before < volts && after >= volts,
                Edge::Fall => before > volts && after <= volts,
            };
            if crossed {
                let time =
                    self.times[i - 1] + (volts - before) / (after - before) * (self.times[i] - self.times[i - 1]);
                if time >= from {
                    return Ok(time);
                }
            }
        }
        fail!("node {node} does not {} through {volts} V after {from} s", self.edge.word())
    }

    /// Voltage of a node, linear between steps and held outside them.
    pub fn voltage(&self, node: usize, time: f64) -> f64 {
        let last = self.times.len() - 1;
        if time <= self.times[0] {
            return self.voltages[0][node];
        }
        if time >= self.times[last] {
            return self.voltages[last][node];
        }
        let i = self.times.partition_point(|&step| step <= time);
        let fraction = (time - self.times[i - 1]) / (self.times[i] - self.times[i - 1]);
        self.voltages[i - 1][node] + fraction * (self.voltages[i][node] - self.voltages[i - 1][node])
    }
}

/// The net driven by the table's current at its driver node, with the output capacitance
/// added there, from rest at the rail the output leaves until every node has travelled
/// `stop_share` of the swing. Trapezoidal steps of `CurrentTable::step`.
pub fn simulate(network: &Network, table: &CurrentTable, stop_share: f64) -> Result<Trajectory> {
    simulate_with(network, table, stop_share, &[])
}

/// A node whose capacitance grows by `added` farads once its voltage passes `volts` in the
/// direction of the edge, as a receiver's does past its delay threshold.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Switch {
    pub node: usize,
    pub volts: f64,
    pub added: f64,
}

/// `simulate` with capacitances that change at a voltage; the step after a node passes its
/// voltage runs with its new capacitance.
pub fn simulate_with(
    network: &Network,
    table: &CurrentTable,
    stop_share: f64,
    switches: &[Switch],
) -> Result<Trajectory> {
    table.check()?;
    if !(stop_share > 0.0 && stop_share < 1.0) {
        fail!("a solve cannot stop at {stop_share} of the swing");
    }
    let count = network.len();
    let driver = network.driver();
    let name = network.names().get(driver).map(String::as_str).unwrap_or("");
    let step = table.step();

    // Matrices
    let mut capacitance = network.capacitances().to_vec();
    if capacitance.len() != count || driver >= count {
        fail!("the net at {name} does not hold one capacitance per node");
    }
    if let Some(node) = capacitance.iter().position(|farads| !(farads.is_finite() && *farads >= 0.0)) {
        fail!("node {node} of the net at {name} has a capacitance of {} F", capacitance[node]);
    }
    // The output capacitance may be negative beside a three-state pin, so a net without that pin fails here.
    capacitance[driver] += table.output_capacitance;
    if capacitance[driver] < 0.0 {
        fail!(
            "the driver node of the net at {name} holds {} F less than the driver's pin, which must be on it",
            -capacitance[driver]
        );
    }
    let mut conductance = DMatrix::<f64>::zeros(count, count);
    for &(a, b, ohms) in network.resistors() {
        if a >= count || b >= count || !(ohms.is_finite() && ohms > 0.0) {
            fail!("the net at {name} has a resistor of {ohms} ohm between nodes {a} and {b}");
        }
        let siemens = 1.0 / ohms;
        conductance[(a, a)] += siemens;
        conductance[(b, b)] += siemens;
        conductance[(a, b)] -= siemens;
        conductance[(b, a)] -= siemens;
    }
    for switch in switches {
        if switch.node >= count || !switch.added.is_finite() {
            fail!("the net at {name} cannot switch node {} by {} F", switch.node, switch.added);
        }
    }
    let factored = |capacitance: &[f64]| -> Result<(DMatrix<f64>, Cholesky<f64, nalgebra::Dyn>, DVector<f64>, f64)> {
        let stored = DMatrix::from_diagonal(&DVector::from_vec(capacitance.to_vec())) / step;
        let left = &stored + &conductance / 2.0;
        let right = &stored - &conductance / 2.0;
        let Some(factor) = Cholesky::new(left) else {
            fail!("the net at {name} cannot be stepped: it holds no capacitance or a node floats");
        };
        let response = factor.solve(&DVector::from_fn(count, |node, _| if node == driver { 1.0 } else { 0.0 }));
        let gain = response[driver] / 2.0;
        Ok((right, factor, response, gain))
    };
    let (mut right, mut factor, mut response, mut gain) = factored(&capacitance)?;
    let mut pending: Vec<Switch> = switches.to_vec();

    // Edge
    let (rest, level) = match table.output_edge {
        Edge::Rise => (0.0, stop_share * table.vdd),
        Edge::Fall => (table.vdd, (1.0 - stop_share) * table.vdd),
    };
    let passed = |volts: f64| match table.output_edge {
        Edge::Rise => volts >= level,
        Edge::Fall => volts <= level,
    };

    // Steps
    let mut voltages = DVector::from_element(count, rest);
    let mut current = table.current(rest, 0.0)?;
    let mut trajectory = Trajectory { edge: table.output_edge, times: vec![0.0], voltages: vec![vec![rest; count]] };
    for number in 1..=MAX_STEPS {
        let time = number as f64 * step;
        let free = factor.solve(&(&right * &voltages));
        let base = free[driver] + gain * current;
        let volts =
            driver_voltage(table, base, gain, time, voltages[driver]).context(|| format!("the net at {name}"))?;
        let next = table.current(volts, time)?;
        voltages = free + &response * ((current + next) / 2.0);
        current = next;
        trajectory.times.push(time);
        trajectory.voltages.push(voltages.iter().copied().collect());
        let crossed = |switch: &Switch| match table.output_edge {
            Edge::Rise => voltages[switch.node] >= switch.volts,
            Edge::Fall => voltages[switch.node] <= switch.volts,
        };
        if pending.iter().any(crossed) {
            for switch in pending.iter().filter(|switch| crossed(switch)) {
                capacitance[switch.node] += switch.added;
                if capacitance[switch.node] < 0.0 {
                    fail!("node {} of the net at {name} switches to {} F", switch.node, capacitance[switch.node]);
                }
            }
            pending.retain(|switch| !crossed(switch));
            (right, factor, response, gain) = factored(&capacitance)?;
        }
        if voltages.iter().all(|&volts| passed(volts)) {
            return Ok(trajectory);
        }
    }
    fail!("the net at {name} has not travelled {stop_share} of the swing after {MAX_STEPS} steps of {step} s")
}

/// The driver node's voltage x at `time` that solves x = base + gain I(x, time), by Newton
/// steps kept inside a bracket that bisection narrows where a step would leave it.
fn driver_voltage(table: &CurrentTable, base: f64, gain: f64, time: f64, guess: f64) -> Result<f64> {
    let residual = |volts: f64| -> Result<(f64, f64)> {
        let (current, slope) = table.interpolate(volts, time)?;
        Ok((volts - base - gain * current, 1.0 - gain * slope))
    };
    let mut low = table.voltages[0];
    let mut high = table.voltages[table.voltages.len() - 1];
    if residual(low)?.0 > 0.0 || residual(high)?.0 < 0.0 {
        fail!("the driver node leaves the current table's voltages, {low} to {high} V, at {time} s");
    }
    let tolerance = 1e-12 * table.vdd;
    let mut volts = guess.clamp(low, high);
    for _ in 0..MAX_ITERATIONS {
        let (value, derivative) = residual(volts)?;
        if value == 0.0 {
            return Ok(volts);
        }
        if value < 0.0 {
            low = volts;
        } else {
            high = volts;
        }
        let newton = volts - value / derivative;
        let next = if derivative > 0.0 && newton > low && newton < high { newton } else { 0.5 * (low + high) };
        if (next - volts).abs() <= tolerance {
            return Ok(next);
        }
        volts = next;
    }
    fail!("the driver node's voltage at {time} s does not settle within {MAX_ITERATIONS} iterations")
}

// OUTPUT CAPACITANCE

/// The fitted output capacitance and the model's relative delay error, (model - library) /
/// library, at every load index point; the fit minimised the largest error over the first
/// `fitted` points.
#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    pub output_capacitance: f64,
    pub errors: Vec<(f64, f64)>,
    pub fitted: usize,
}

/// The largest magnitude of the errors.
pub fn worst(errors: &[(f64, f64)]) -> f64 {
    errors.iter().map(|&(_, error)| error.abs()).fold(0.0, f64::max)
}

/// Delay of the model into one capacitor, from the input's delay threshold to the output's.
pub fn lumped_delay(table: &CurrentTable, load: f64, request: &Request) -> Result<f64> {
    if !(load.is_finite() && load >= 0.0) {
        fail!("the model cannot drive a load of {load} F");
    }
    let edge = table.output_edge;
    let percent = request.thresholds.output(edge);
    let shares = Shares::new(edge, percent, request.thresholds.slew(edge))?;
    let trajectory = simulate(&Network::single(load), table, shares.delay)?;
    let crossed = trajectory.crossing(0, percent / 100.0 * table.vdd, 0.0)?;
    Ok(crossed - request.input_crossing())
}

/// Fits the output capacitance by golden section from less the output's own pin capacitance to
/// LARGEST_OUTPUT_CAPACITANCE and leaves it in the table. The range starts where the driver node
/// holds nothing of its own, pin included, which is the least a driver can hold. A fit that
/// reaches the top of the range fails, because the best value may lie past it.
pub fn fit_output_capacitance(table: &mut CurrentTable, request: &Request) -> Result<Fit> {
    let place = request.place();
    if table.own_capacitance != request.own_capacitance {
        fail!(
            "{place}: the current table holds a pin of {} F, the request {} F",
            table.own_capacitance,
            request.own_capacitance
        );
    }
    let lowest = -table.own_capacitance;
    let delay = &request.tables.delay;
    let mut targets = Vec::new();
    for &load in &delay.index_2 {
        let target = delay.lookup(request.input_transition, load).context(|| place.clone())?;
        if !(target.is_finite() && target > 0.0) {
            fail!("{place} has a library delay of {target} s at {load} F, which no relative error can judge");
        }
        targets.push((load, target));
    }
    if targets.is_empty() {
        fail!("the delay table of {place} has no load index");
    }
    // Every point counts, because net cases load a driver anywhere from a fraction of its
    // smallest load to a third of its max_capacitance.
    let fitted = targets.len();

    let mut errors = |capacitance: f64, points: &[(f64, f64)]| -> Result<Vec<(f64, f64)>> {
        table.output_capacitance = capacitance;
        let mut found = Vec::with_capacity(points.len());
        for &(load, target) in points {
            let model = lumped_delay(table, load, request)
                .context(|| format!("{place}, output capacitance {capacitance} F into {load} F"))?;
            found.push((load, (model - target) / target));
        }
        Ok(found)
    };

    // Golden section
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut low, mut high) = (lowest, LARGEST_OUTPUT_CAPACITANCE);
    let (mut left, mut right) = (high - ratio * (high - low), low + ratio * (high - low));
    let mut left_worst = worst(&errors(left, &targets[..fitted])?);
    let mut right_worst = worst(&errors(right, &targets[..fitted])?);
    while high - low > FIT_RESOLUTION {
        if left_worst <= right_worst {
            (high, right, right_worst) = (right, left, left_worst);
            left = high - ratio * (high - low);
            left_worst = worst(&errors(left, &targets[..fitted])?);
        } else {
            (low, left, left_worst) = (left, right, right_worst);
            right = low + ratio * (high - low);
            right_worst = worst(&errors(right, &targets[..fitted])?);
        }
    }

    let best = 0.5 * (low + high);
    if best > LARGEST_OUTPUT_CAPACITANCE - FIT_RESOLUTION {
        fail!("{place} fits an output capacitance at the end of its range, {LARGEST_OUTPUT_CAPACITANCE} F");
    }
    let all = errors(best, &targets)?;
    table.output_capacitance = best;
    Ok(Fit { output_capacitance: best, errors: all, fitted })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::table::Table;
    use crate::measure::FIXED;
    use crate::rc::saturated_ramp;
    use std::path::PathBuf;

    const VDD: f64 = 1.2;

    fn table_of(
        output_edge: Edge,
        voltages: Vec<f64>,
        times: Vec<f64>,
        amperes: impl Fn(f64, f64) -> f64,
    ) -> CurrentTable {
        let current = times.iter().map(|&time| voltages.iter().map(|&volts| amperes(volts, time)).collect()).collect();
        CurrentTable {
            output_edge,
            vdd: VDD,
            ramp: 100e-12,
            voltages,
            times,
            current,
            output_capacitance: 0.0,
            own_capacitance: 0.0,
        }
    }

    fn grid(spacing: f64, stop: f64) -> Vec<f64> {
        let intervals = (stop / spacing).round() as usize;
        (0..=intervals).map(|k| k as f64 * spacing).collect()
    }

    fn assert_close(actual: f64, expected: f64, tolerance: f64, what: &str) {
        assert!((actual - expected).abs() <= tolerance, "{what}: {actual} against {expected}");
    }

    // INTERPOLATION

    /// Corners all differ, and no plane passes through them.
    fn small_table() -> CurrentTable {
        let rows = [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [5.0, 13.0, 29.0]];
        CurrentTable {
            output_edge: Edge::Rise,
            vdd: VDD,
            ramp: 100e-12,
            voltages: vec![0.0, 0.5, 1.2],
            times: vec![0.0, 10e-12, 30e-12],
            current: rows.iter().map(|row| row.iter().map(|value| value * 1e-6).collect()).collect(),
            output_capacitance: 0.0,
            own_capacitance: 0.0,
        }
    }

    #[test]
    fn the_table_is_bilinear_off_the_grid_and_holds_its_times() {
        let table = small_table();
        // Last intervals: 4/7 of the way from 0.5 V to 1.2 V, 3/4 from 10 ps to 30 ps.
        // At 10 ps 7 + 4/7 4 = 65/7, at 30 ps 13 + 4/7 16 = 155/7; blended 132.5/7 uA.
        assert_close(table.current(0.9, 25e-12).unwrap(), 132.5 / 7.0 * 1e-6, 1e-15, "last intervals");
        // dI/dV: 4 and 16 uA over 0.7 V, blended (4 + 0.75 12) / 0.7.
        assert_close(table.slope(0.9, 25e-12).unwrap(), 13.0 / 0.7 * 1e-6, 1e-15, "slope");
        // First intervals: 0.4 of each; 1.4 at 0 ps, 4.6 at 10 ps, blended 2.68 uA.
        assert_close(table.current(0.2, 4e-12).unwrap(), 2.68e-6, 1e-15, "first intervals");
        // Outside the times the first and last samples hold.
        assert_close(table.current(0.2, -5e-12).unwrap(), 1.4e-6, 1e-15, "before");
        assert_close(table.current(0.2, 1e-9).unwrap(), 8.2e-6, 1e-15, "after");
        assert_close(table.current(1.2, 30e-12).unwrap(), 29e-6, 1e-15, "last corner");
    }

    #[test]
    fn a_voltage_outside_the_table_fails() {
        let table = small_table();
        assert!(table.current(1.2 + 1e-6, 10e-12).is_err());
        assert!(table.current(-1e-6, 10e-12).is_err());
        assert!(table.slope(1.3, 10e-12).is_err());
        assert!(table.current(f64::NAN, 10e-12).is_err());
        assert!(table.current(0.5, f64::NAN).is_err());
        assert!(table.current(1.2, 10e-12).is_ok());
        assert!(table.current(0.0, 10e-12).is_ok());
    }

    #[test]
    fn a_garbled_table_fails_its_check() {
        assert!(small_table().check().is_ok());
        let mut table = small_table();
        table.current[1][2] = f64::INFINITY;
        assert!(table.check().is_err());
        let mut table = small_table();
        table.current[2].pop();
        assert!(table.check().is_err());
        assert!(table.current(1.0, 29e-12).is_err());
        let mut table = small_table();
        table.times = vec![0.0, 30e-12, 10e-12];
        assert!(table.check().is_err());
        let mut table = small_table();
        table.voltages = vec![0.0];
        assert!(table.check().is_err());
        assert!(table.current(0.0, 0.0).is_err());
        let mut table = small_table();
        table.output_capacitance = -1e-15;
        assert!(table.check().is_err());
    }

    // SAMPLES

    #[test]
    fn samples_follow_the_shorter_of_ramp_and_delay_up_to_their_limit() {
        // 20 ps delay, 100 ps ramp: 1 ps apart. The stop of 150 ps + 4 (20 ps + T) takes 1998.5
        // intervals at T = 442.125 ps, which 2,000 samples hold, and 1999.5 at T = 442.375 ps.
        let held = sample_times(100e-12, 100e-12, 20e-12, 442.125e-12).unwrap();
        assert_eq!(held.len(), 2_000);
        assert_close(held[1], 1e-12, 1e-24, "spacing below the limit");
        let spread = sample_times(100e-12, 100e-12, 20e-12, 442.375e-12).unwrap();
        assert_eq!(spread.len(), 2_000);
        assert_close(spread[1999], 1999.5e-12, 1e-21, "stop past the limit");
        // The ramp is the shorter: 60 ps / 20 = 3 ps.
        assert_close(sample_times(60e-12, 60e-12, 80e-12, 10e-12).unwrap()[1], 3e-12, 1e-24, "spacing of a fast ramp");
        assert!(sample_times(60e-12, 60e-12, 10e-12, f64::NAN).is_err());
        assert!(sample_times(60e-12, 60e-12, f64::NAN, 10e-12).is_err());
        assert!(sample_times(0.0, 0.0, 10e-12, 10e-12).is_err());
    }

    #[test]
    fn a_delay_of_zero_or_less_is_spaced_by_the_transition() {
        // 900 ps ramp, -35 ps delay, 40 ps transition: 40 ps / 20 = 2 ps apart, to 50 + 900 + 4 (40 + 40) ps.
        let times = sample_times(900e-12, 900e-12, -35e-12, 40e-12).unwrap();
        assert_close(times[1], 2e-12, 1e-24, "spacing by the transition");
        assert_close(times[times.len() - 1], 1270e-12, 1e-21, "stop by the transition");
        assert_eq!(sample_times(900e-12, 900e-12, 0.0, 40e-12).unwrap(), times);
    }

    #[test]
    fn the_levels_run_from_below_ground_to_above_the_supply() {
        let levels = levels(1.2);
        assert_eq!(levels.len(), 41);
        assert_close(levels[0], -0.6, 1e-15, "lowest");
        assert_close(levels[1] - levels[0], 0.06, 1e-15, "spacing");
        assert_close(levels[10], 0.0, 1e-15, "ground");
        assert_close(levels[30], 1.2, 1e-15, "supply");
        assert_close(levels[40], 1.8, 1e-15, "highest");
    }

    // SOLVER

    fn line() -> Network {
        let names = ["driver", "middle", "far"].iter().map(|name| name.to_string()).collect();
        Network::new(names, vec![2e-15, 5e-15, 8e-15], vec![(0, 1, 1e3), (1, 2, 2e3)], 0).unwrap()
    }

    /// A saturated ramp behind 3 kohm, from 50 ps over 100 ps, on samples `spacing` apart.
    fn thevenin(edge: Edge, spacing: f64) -> CurrentTable {
        let (from, to) = match edge {
            Edge::Rise => (0.0, VDD),
            Edge::Fall => (VDD, 0.0),
        };
        let source = saturated_ramp(50e-12, 100e-12, from, to);
        table_of(edge, levels(VDD), grid(spacing, 200e-12), |volts, time| (source.value(time) - volts) / 3e3)
    }

    #[test]
    fn a_thevenin_table_gives_the_exact_response_of_the_line() {
        let network = line();
        let modes = network.modes(3e3).unwrap();
        for (edge, from, to) in [(Edge::Rise, 0.0, VDD), (Edge::Fall, VDD, 0.0)] {
            let exact = modes.response(&saturated_ramp(50e-12, 100e-12, from, to), None).unwrap();
            let rising = edge == Edge::Rise;
            for node in [0, 2] {
                let expected = exact.crossing(node, 0.6, rising, 0.0).unwrap();
                let coarse = thevenin(edge, 2e-12);
                assert_close(coarse.step(), 2e-12, 1e-24, "step");
                let ours = simulate(&network, &coarse, 0.9).unwrap().crossing(node, 0.6, 0.0).unwrap();
                assert_close(ours, expected, 0.1e-12, "against the modes");
                let fine = thevenin(edge, 1e-12);
                let halved = simulate(&network, &fine, 0.9).unwrap().crossing(node, 0.6, 0.0).unwrap();
                assert_close(halved, ours, 0.05e-12, "halving the step");
            }
        }
    }

    /// 50 uA into the net from 60 ps on, ramped in from 50 ps.
    fn constant(edge: Edge) -> CurrentTable {
        let sign = if edge == Edge::Rise { 1.0 } else { -1.0 };
        let times = vec![0.0, 50e-12, 60e-12, 1e-9];
        table_of(edge, levels(VDD), times, move |_, time| sign * 50e-6 * ((time - 50e-12) / 10e-12).clamp(0.0, 1.0))
    }

    #[test]
    fn a_constant_current_charges_the_load_and_the_output_capacitance() {
        // The charge is 50 uA (t - 55 ps) after 60 ps; 0.6 V on 4 fF + 1 fF takes 3 fC, so
        // the node crosses at 55 ps + 60 ps = 115 ps.
        for edge in [Edge::Rise, Edge::Fall] {
            let mut table = constant(edge);
            table.output_capacitance = 1e-15;
            let trajectory = simulate(&Network::single(4e-15), &table, 0.9).unwrap();
            assert_close(trajectory.crossing(0, 0.6, 0.0).unwrap(), 115e-12, 1e-16, edge.word());
            let last = trajectory.voltages.last().unwrap()[0];
            let travelled = if edge == Edge::Rise { last } else { VDD - last };
            assert!((0.9 * VDD..0.9 * VDD + 0.2).contains(&travelled), "{last} V at the end");
        }
    }

    #[test]
    fn a_net_the_driver_cannot_move_or_that_leaves_the_table_fails() {
        let mut table = constant(Edge::Rise);
        for row in &mut table.current {
            row.iter_mut().for_each(|amperes| *amperes = 0.0);
        }
        let error = simulate(&Network::single(4e-15), &table, 0.9).unwrap_err();
        assert!(error.0.contains("2000000 steps"), "{error}");

        let mut narrow = constant(Edge::Rise);
        narrow.voltages = vec![-0.1, 0.5];
        for row in &mut narrow.current {
            row.truncate(2);
        }
        let error = simulate(&Network::single(4e-15), &narrow, 0.9).unwrap_err();
        assert!(error.0.contains("leaves the current table"), "{error}");

        let table = constant(Edge::Rise);
        assert!(simulate(&Network::single(4e-15), &table, 1.0).is_err());
        assert!(simulate(&Network::single(4e-15), &table, 0.0).is_err());
        assert!(simulate(&Network::single(0.0), &table, 0.9).is_err());
        assert!(simulate(&Network::single(f64::NAN), &table, 0.9).is_err());
    }

    #[test]
    fn a_crossing_is_found_in_the_edge_direction_between_steps() {
        let times = vec![0.0, 1e-12, 2e-12, 3e-12];
        let voltages = vec![vec![0.0], vec![0.4], vec![1.0], vec![0.2]];
        let rising = Trajectory { edge: Edge::Rise, times: times.clone(), voltages: voltages.clone() };
        assert_close(rising.crossing(0, 0.5, 0.0).unwrap(), 1e-12 + 1e-12 / 6.0, 1e-24, "rising");
        assert!(rising.crossing(0, 0.5, 1.5e-12).is_err());
        assert!(rising.crossing(1, 0.5, 0.0).is_err());
        let falling = Trajectory { edge: Edge::Fall, times, voltages };
        assert_close(falling.crossing(0, 0.5, 0.0).unwrap(), 2.625e-12, 1e-24, "falling");
        assert_close(falling.voltage(0, 1.5e-12), 0.7, 1e-12, "between steps");
        assert_eq!(falling.voltage(0, -1e-12), 0.0);
        assert_eq!(falling.voltage(0, 9e-12), 0.2);
    }

    // RUNS

    struct Fixture {
        kit: Kit,
        models: Models,
        corner: Corner,
        driver: Driver,
    }

    fn fixture() -> Fixture {
        let nowhere = PathBuf::from("nowhere");
        Fixture {
            kit: Kit {
                name: "sky130A".to_string(),
                library: "sky130_fd_sc_hd".to_string(),
                netlist: nowhere.clone(),
                lef: nowhere.clone(),
                header: nowhere.clone(),
                models: nowhere.clone(),
            },
            models: Models::Kit { models: nowhere, process: "tt".to_string(), temp: 25.0 },
            corner: Corner { name: "tt_025C_1v20".to_string(), process: "tt".to_string(), vdd: VDD, temp: 25.0 },
            driver: Driver {
                cell: "sky130_fd_sc_hd__inv_1".to_string(),
                instance: "driver".to_string(),
                input: "A".to_string(),
                output: "Y".to_string(),
                side: BTreeMap::new(),
            },
        }
    }

    fn request<'a>(fixture: &'a Fixture, tables: &'a EdgeTables, output_edge: Edge) -> Request<'a> {
        Request {
            kit: &fixture.kit,
            models: &fixture.models,
            corner: &fixture.corner,
            driver: &fixture.driver,
            input_edge: output_edge.opposite(),
            input_transition: 100e-12,
            output_edge,
            tables,
            thresholds: &FIXED,
            own_capacitance: 0.0,
        }
    }

    /// 20 ps delay and 30 ps transition at every point.
    fn flat_tables() -> EdgeTables {
        let flat =
            |value: f64| Table::new(vec![10e-12, 500e-12], vec![1e-15, 50e-15], vec![vec![value; 2]; 2]).unwrap();
        EdgeTables { delay: flat(20e-12), transition: flat(30e-12) }
    }

    fn observations(count: usize, samples: usize, amperes: impl Fn(usize, usize) -> f64) -> Vec<Observation> {
        (0..count)
            .map(|j| Observation {
                readings: (0..samples).map(|i| Reading::Number(amperes(i, j))).collect(),
                time_points: 10,
            })
            .collect()
    }

    #[test]
    fn points_hold_each_level_and_read_the_holding_source_at_every_sample() {
        let fixture = fixture();
        let tables = flat_tables();
        let request = request(&fixture, &tables, Edge::Rise);
        let (voltages, times, points) = points(&request).unwrap();
        assert_eq!(voltages.len(), 41);
        assert_eq!(points.len(), 41);
        // Ramp 100 ps / 0.6; 20 ps delay is shorter, so samples lie 1 ps apart up to the end of
        // the input edge, 50 ps + 2.72769 x 100 ps, and 4 (20 ps + 30 ps) after it: 522.77 ps.
        assert_close(times[1], 1e-12, 1e-24, "spacing");
        assert_eq!(times.len(), 524);
        let point = &points[3];
        let corners = Waveform::fixed().corners(&FIXED, 100e-12, 50e-12, VDD, 0.0);
        assert_close(corners[2].0, 50e-12 + 0.16576 * 100e-12, 1e-21, "the input's 5% corner");
        assert_close(corners[2].1, 0.95 * VDD, 1e-12, "the input's 5% corner");
        assert_eq!(point.commands[0], alter_pwl("vin", &corners));
        assert_eq!(point.commands[1], alter_pwl("vout", &[(0.0, voltages[3])]));
        let half = times[1] / 2.0;
        assert_close(half, 0.5e-12, 1e-24, "step limit");
        assert_eq!(
            point.commands[2],
            format!("tran {} {} 0 {}", number(half), number(times[523] + half), number(half))
        );
        assert_eq!(point.stop, Some(times[523] + half));
        assert_eq!(point.probes.len(), times.len());
        assert_eq!(point.probes[7], Probe::Value { vector: "vout#branch".to_string(), time: times[7] });
    }

    #[test]
    fn the_table_takes_each_level_from_its_own_run() {
        let fixture = fixture();
        let tables = flat_tables();
        let rising = request(&fixture, &tables, Edge::Rise);
        let voltages = levels(VDD);
        let times = vec![0.0, 1e-10, 2e-10];
        let amperes = |i: usize, j: usize| 1e-6 * (100.0 * i as f64 + 30.0 - j as f64);
        let table = table(&rising, &observations(LEVELS, 3, amperes), voltages.clone(), times.clone()).unwrap();
        assert_eq!(table.current[2][5], 225e-6);
        assert_eq!(table.current[1][24], 106e-6);
        assert_eq!(table.output_capacitance, 0.0);
        assert_close(table.ramp, 100e-12 / 0.6, 1e-24, "ramp");

        // Pushing out of the net at the end of a rising edge is a sign error.
        let against = |i: usize, j: usize| -amperes(i, j);
        assert!(super::table(&rising, &observations(LEVELS, 3, against), voltages.clone(), times.clone()).is_err());
        let falling = request(&fixture, &tables, Edge::Fall);
        assert!(super::table(&falling, &observations(LEVELS, 3, amperes), voltages.clone(), times.clone()).is_err());
        assert!(super::table(&falling, &observations(LEVELS, 3, against), voltages, times).is_ok());
    }

    #[test]
    fn a_garbled_observation_fails() {
        let fixture = fixture();
        let tables = flat_tables();
        let request = request(&fixture, &tables, Edge::Rise);
        let good = observations(LEVELS, 3, |i, _| 1e-6 * (i + 1) as f64);
        let voltages = levels(VDD);
        let times = vec![0.0, 1e-10, 2e-10];
        let table =
            |observations: &[Observation]| super::table(&request, observations, voltages.clone(), times.clone());
        assert!(table(&good).is_ok());

        assert!(table(&good[..LEVELS - 1]).is_err());
        let mut short = good.clone();
        short[4].readings.pop();
        assert!(table(&short).is_err());
        for bad in [
            Reading::Missing,
            Reading::Number(f64::NAN),
            Reading::Number(f64::INFINITY),
            Reading::Crossings(Vec::new()),
        ] {
            let mut garbled = good.clone();
            garbled[7].readings[1] = bad;
            let error = table(&garbled).unwrap_err();
            assert!(error.0.contains("not a current"), "{error}");
        }
    }

    // OUTPUT CAPACITANCE

    /// A driver that turns on with the square of the input's progress, saturating through a
    /// tanh of the voltage left to go.
    fn made(edge: Edge, ramp: f64) -> CurrentTable {
        // The current turns on over a straight ramp's time centred on the input's 50% crossing
        // in the driver waveform, so that the delays stay those of a ramp-driven cell.
        let half = Waveform::fixed().crossing(&crate::measure::FIXED, 0.6 * ramp, edge.opposite(), 50.0);
        let start = RAMP_START + half - 0.5 * ramp;
        let mut table = table_of(edge, levels(VDD), grid(2e-12, 600e-12), move |volts, time| {
            let on = ((time - start) / ramp).clamp(0.0, 1.0).powi(2);
            match edge {
                Edge::Rise => 80e-6 * on * ((VDD - volts) / 0.25).tanh(),
                Edge::Fall => -80e-6 * on * (volts / 0.25).tanh(),
            }
        });
        table.ramp = ramp;
        table
    }

    #[test]
    fn the_fit_gives_back_a_planted_output_capacitance() {
        let fixture = fixture();
        let loads = vec![0.5e-15, 1.5e-15, 4e-15, 10e-15, 25e-15, 60e-15];
        for (edge, planted) in [(Edge::Rise, 3.3e-15), (Edge::Fall, 11.2e-15), (Edge::Rise, 19.9e-15)] {
            let flat = flat_tables();
            let ramp = request(&fixture, &flat, edge).ramp();
            let mut source = made(edge, ramp);
            source.output_capacitance = planted;
            let delays: Vec<f64> = loads
                .iter()
                .map(|&load| lumped_delay(&source, load, &request(&fixture, &flat, edge)).unwrap())
                .collect();
            let delay = Table::new(vec![50e-12, 200e-12], loads.clone(), vec![delays.clone(), delays]).unwrap();
            let tables = EdgeTables { delay, transition: flat.transition.clone() };

            let mut fitted = made(edge, ramp);
            let fit = fit_output_capacitance(&mut fitted, &request(&fixture, &tables, edge)).unwrap();
            assert_close(fit.output_capacitance, planted, 0.02e-15, edge.word());
            assert_eq!(fitted.output_capacitance, fit.output_capacitance);
            assert_eq!(fit.fitted, 6);
            assert_eq!(fit.errors.len(), 6);
            assert!(worst(&fit.errors) < 1e-3, "{:?}", fit.errors);
        }
    }

    /// Delays of a cell with `inner` farads the held runs miss, into each load index value less
    /// `pin` and `short` farads, as a table.
    fn pinned_tables(edge: Edge, inner: f64, pin: f64, short: f64, beyond: &[f64]) -> EdgeTables {
        let fixture = fixture();
        let flat = flat_tables();
        let mut cell = made(edge, request(&fixture, &flat, edge).ramp());
        cell.output_capacitance = inner;
        let index: Vec<f64> = beyond.iter().map(|load| load + pin + short).collect();
        let delays: Vec<f64> =
            beyond.iter().map(|&load| lumped_delay(&cell, load, &request(&fixture, &flat, edge)).unwrap()).collect();
        let delay = Table::new(vec![50e-12, 200e-12], index, vec![delays.clone(), delays]).unwrap();
        EdgeTables { delay, transition: flat.transition }
    }

    #[test]
    fn a_pin_in_the_load_index_is_left_out_of_the_fitted_output_capacitance() {
        // Every load index value holds a three-state pin of 2.72 fF, as OpenSTA reads the index,
        // so the fit holds only what lies beyond the pin, and less than nothing where the pin
        // holds more than the held runs miss (ebufn_2, design review R62).
        let fixture = fixture();
        let pin = 2.72e-15;
        let beyond = [0.5e-15, 1.5e-15, 4e-15, 10e-15, 25e-15, 60e-15];
        for (edge, inner) in [(Edge::Rise, 6e-15), (Edge::Fall, 6e-15), (Edge::Rise, 1e-15), (Edge::Fall, 1.5e-15)] {
            let tables = pinned_tables(edge, inner, pin, 0.0, &beyond);
            let pinned = Request { own_capacitance: pin, ..request(&fixture, &tables, edge) };
            let mut fitted = made(edge, pinned.ramp());
            fitted.own_capacitance = pin;
            let fit = fit_output_capacitance(&mut fitted, &pinned).unwrap();
            assert_close(fit.output_capacitance, inner - pin, 0.02e-15, edge.word());
            // Within 0.5% only, because the fit's step of 0.01 fF is 0.7% of the 1.5 fF that
            // the lightest point holds in all when the cell misses 1 fF.
            assert!(worst(&fit.errors) < 5e-3, "{:?}", fit.errors);

            // A net of 7 fF behind the pin: the source gives the cell's delay with the pin on the net.
            let mut cell = made(edge, pinned.ramp());
            cell.output_capacitance = inner;
            let net = 7e-15;
            let cell_delay = lumped_delay(&cell, net, &pinned).unwrap();
            let with_pin = lumped_delay(&fitted, net + pin, &pinned).unwrap();
            let without_pin = lumped_delay(&fitted, net, &pinned).unwrap();
            assert_close(with_pin, cell_delay, 0.002 * cell_delay, "the source into the net and the pin");
            assert!(cell_delay - without_pin > 0.1 * cell_delay, "{without_pin} s against {cell_delay} s");
        }

        // A cell that holds less than its pin keeps the driver node at nothing of its own
        let past = pinned_tables(Edge::Rise, 0.0, pin, 1e-15, &beyond[1..]);
        let past_request = Request { own_capacitance: pin, ..request(&fixture, &past, Edge::Rise) };
        let mut fitted = made(Edge::Rise, past_request.ramp());
        fitted.own_capacitance = pin;
        let fit = fit_output_capacitance(&mut fitted, &past_request).unwrap();
        assert_close(fit.output_capacitance, -pin, FIT_RESOLUTION, "the start of the range");
        assert!(fit.output_capacitance + pin >= 0.0, "{fit:?}");

        // A net that lacks the pin
        let inside = pinned_tables(Edge::Rise, 1e-15, pin, 0.0, &beyond);
        let inside_request = Request { own_capacitance: pin, ..request(&fixture, &inside, Edge::Rise) };
        let mut fitted = made(Edge::Rise, inside_request.ramp());
        fitted.own_capacitance = pin;
        fit_output_capacitance(&mut fitted, &inside_request).unwrap();
        let error = simulate(&Network::single(1e-15), &fitted, 0.5).unwrap_err();
        assert!(error.0.contains("less than the driver's pin"), "{error}");

        // A table and a request that disagree on the pin
        let mut other = made(Edge::Rise, inside_request.ramp());
        let error = fit_output_capacitance(&mut other, &inside_request).unwrap_err();
        assert!(error.0.contains("holds a pin of 0 F"), "{error}");
    }

    #[test]
    fn a_fit_past_the_top_of_its_range_fails() {
        let fixture = fixture();
        let flat = flat_tables();
        let rising = request(&fixture, &flat, Edge::Rise);
        let mut source = made(Edge::Rise, rising.ramp());
        source.output_capacitance = 20.5e-15;
        let loads = vec![0.5e-15, 4e-15, 25e-15];
        let delays: Vec<f64> = loads.iter().map(|&load| lumped_delay(&source, load, &rising).unwrap()).collect();
        let delay = Table::new(vec![50e-12, 200e-12], loads, vec![delays.clone(), delays]).unwrap();
        let tables = EdgeTables { delay, transition: flat.transition.clone() };
        let mut fitted = made(Edge::Rise, rising.ramp());
        let error = fit_output_capacitance(&mut fitted, &request(&fixture, &tables, Edge::Rise)).unwrap_err();
        assert!(error.0.contains("end of its range"), "{error}");
    }

    #[test]
    fn the_worst_error_is_the_largest_magnitude_in_either_order() {
        let errors = [(1e-15, 0.01), (2e-15, -0.03), (3e-15, 0.02)];
        assert_eq!(worst(&errors), 0.03);
        let reversed: Vec<(f64, f64)> = errors.iter().rev().copied().collect();
        assert_eq!(worst(&reversed), 0.03);
        assert_eq!(worst(&[(1e-15, 0.04), (2e-15, -0.03)]), 0.04);
    }

    #[test]
    fn a_library_delay_that_no_relative_error_can_judge_fails_the_fit() {
        let fixture = fixture();
        let flat = flat_tables();
        let delay = Table::new(vec![10e-12, 500e-12], vec![1e-15, 50e-15], vec![vec![0.0, 20e-12]; 2]).unwrap();
        let tables = EdgeTables { delay, transition: flat.transition };
        let request = request(&fixture, &tables, Edge::Rise);
        let mut table = made(Edge::Rise, request.ramp());
        assert!(fit_output_capacitance(&mut table, &request).is_err());
    }
}
