use std::collections::HashSet;
use std::sync::Arc;

use nalgebra::{Cholesky, DMatrix, DVector, Dyn, SymmetricEigen};

use crate::error::Result;
use crate::fail;

/// A net whose largest Elmore delay is below this is treated as one lumped capacitor.
pub const LUMP_ELMORE: f64 = 0.01e-12;

/// Smallest step of the bisection in `Response::crossing`.
const CROSSING_RESOLUTION: f64 = 0.01e-12;

/// How many of the slowest time constants a crossing is looked for after the source's end.
const SETTLING_TIME_CONSTANTS: f64 = 30.0;

/// Largest error of a node's settled voltage, as a share of the source, before the modes are rejected.
const SETTLING_TOLERANCE: f64 = 1e-6;

// NETWORK

/// An RC net of grounded capacitors and resistors, driven at one node.
#[derive(Debug, Clone, PartialEq)]
pub struct Network {
    names: Vec<String>,
    capacitance: Vec<f64>,
    resistors: Vec<(usize, usize, f64)>,
    driver: usize,
}

/// The pi model of O'Brien and Savarino: `near` at the driver, `far` behind `resistance`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pi {
    pub near: f64,
    pub resistance: f64,
    pub far: f64,
}

impl Pi {
    pub fn is_lumped(&self) -> bool {
        self.resistance == 0.0
    }
}

impl Network {
    pub fn new(
        nodes: Vec<String>,
        capacitance: Vec<f64>,
        resistors: Vec<(usize, usize, f64)>,
        driver: usize,
    ) -> Result<Network> {
        if capacitance.len() != nodes.len() {
            fail!("a network of {} nodes was given {} capacitances", nodes.len(), capacitance.len());
        }
        if driver >= nodes.len() {
            fail!("driver node index {driver} is out of range in a network of {} nodes", nodes.len());
        }

        let network = Network { names: nodes, capacitance, resistors, driver };
        network.check()?;
        Ok(network)
    }

    /// The pi circuit as a network, driven at `near`; a lumped pi is one node.
    pub fn from_pi(pi: &Pi) -> Network {
        if pi.is_lumped() {
            return Network::single(pi.near + pi.far);
        }
        Network {
            names: vec!["near".to_string(), "far".to_string()],
            capacitance: vec![pi.near, pi.far],
            resistors: vec![(0, 1, pi.resistance)],
            driver: 0,
        }
    }

    /// One node holding `capacitance`, for an effective capacitance.
    pub fn single(capacitance: f64) -> Network {
        Network { names: vec!["driver".to_string()], capacitance: vec![capacitance], resistors: Vec::new(), driver: 0 }
    }

    /// Checks names, values and connection; `from_pi` and `single` build networks unchecked,
    /// so every solve checks again.
    fn check(&self) -> Result<()> {
        let nodes = &self.names;
        let mut seen = HashSet::new();
        for name in nodes {
            if !seen.insert(name.as_str()) {
                fail!("node {name} appears twice in the network");
            }
        }

        for (name, &farads) in nodes.iter().zip(&self.capacitance) {
            if !(farads.is_finite() && farads >= 0.0) {
                fail!("node {name} has a capacitance of {farads} F");
            }
        }

        for (number, &(a, b, ohms)) in self.resistors.iter().enumerate() {
            if a >= nodes.len() || b >= nodes.len() {
                fail!(
                    "resistor {number} joins node indices {a} and {b}, out of range in a network of {} nodes",
                    nodes.len()
                );
            }
            if a == b {
                fail!("resistor {number} joins node {} to itself", nodes[a]);
            }
            if !(ohms.is_finite() && ohms > 0.0) {
                fail!("resistor {number} between nodes {} and {} has {ohms} ohm", nodes[a], nodes[b]);
            }
        }

        self.check_connected()
    }

    fn check_connected(&self) -> Result<()> {
        let mut neighbours = vec![Vec::new(); self.len()];
        for &(a, b, _) in &self.resistors {
            neighbours[a].push(b);
            neighbours[b].push(a);
        }

        let mut reached = vec![false; self.len()];
        reached[self.driver] = true;
        let mut pending = vec![self.driver];
        while let Some(node) = pending.pop() {
            for &next in &neighbours[node] {
                if !reached[next] {
                    reached[next] = true;
                    pending.push(next);
                }
            }
        }

        if let Some(node) = reached.iter().position(|&found| !found) {
            fail!(
                "node {} is not connected through resistors to the driver node {}",
                self.names[node],
                self.names[self.driver]
            );
        }
        Ok(())
    }

    pub fn len(&self) -> usize {
        self.names.len()
    }

    pub fn is_empty(&self) -> bool {
        self.names.is_empty()
    }

    pub fn names(&self) -> &[String] {
        &self.names
    }

    pub fn capacitances(&self) -> &[f64] {
        &self.capacitance
    }

    pub fn resistors(&self) -> &[(usize, usize, f64)] {
        &self.resistors
    }

    pub fn driver(&self) -> usize {
        self.driver
    }

    pub fn node(&self, name: &str) -> Result<usize> {
        match self.names.iter().position(|node| node == name) {
            Some(node) => Ok(node),
            None => fail!("no node {name} in the network driven at {}", self.names[self.driver]),
        }
    }

    /// Adds a grounded capacitor at `node`, as a receiver's pin.
    pub fn add_capacitance(&mut self, node: usize, farads: f64) -> Result<()> {
        if node >= self.len() {
            fail!("node index {node} is out of range in a network of {} nodes", self.len());
        }
        if !(farads.is_finite() && farads >= 0.0) {
            fail!("a capacitance of {farads} F cannot be added at node {}", self.names[node]);
        }
        self.capacitance[node] += farads;
        Ok(())
    }

    pub fn total_capacitance(&self) -> f64 {
        self.capacitance.iter().sum()
    }

    fn conductance(&self) -> DMatrix<f64> {
        let mut matrix = DMatrix::zeros(self.len(), self.len());
        for &(a, b, ohms) in &self.resistors {
            let siemens = 1.0 / ohms;
            matrix[(a, a)] += siemens;
            matrix[(b, b)] += siemens;
            matrix[(a, b)] -= siemens;
            matrix[(b, a)] -= siemens;
        }
        matrix
    }

    // MOMENTS AND PI MODEL

    /// Elmore delay of every node from the driver node, with the driver node forced.
    pub fn elmore(&self) -> Result<Vec<f64>> {
        let reduced = Reduced::new(self)?;
        let ones = vec![1.0; self.len()];
        reduced.solve(self, &ones)
    }

    /// y1, y2 and y3 of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3.
    pub fn moments(&self) -> Result<[f64; 3]> {
        let (_, moments) = self.elmore_and_moments()?;
        Ok(moments)
    }

    /// Each voltage moment is found from the one before by a solve on the reduced conductance
    /// matrix, so that meshes need no tree walk.
    fn elmore_and_moments(&self) -> Result<(Vec<f64>, [f64; 3])> {
        let reduced = Reduced::new(self)?;
        let ones = vec![1.0; self.len()];
        let elmore = reduced.solve(self, &ones)?;
        let second = reduced.solve(self, &elmore)?;

        let weighted =
            |values: &[f64]| -> f64 { self.capacitance.iter().zip(values).map(|(farads, value)| farads * value).sum() };
        let moments = [self.total_capacitance(), -weighted(&elmore), weighted(&second)];

        for (order, value) in moments.iter().enumerate() {
            if !value.is_finite() {
                fail!("admittance moment y{} of the net at {} is {value}", order + 1, self.names[self.driver]);
            }
        }
        Ok((elmore, moments))
    }

    pub fn pi(&self) -> Result<Pi> {
        let (elmore, [y1, y2, y3]) = self.elmore_and_moments()?;

        let largest = elmore.iter().fold(0.0f64, |largest, &delay| largest.max(delay));
        if largest < LUMP_ELMORE {
            return Ok(Pi { near: y1, resistance: 0.0, far: 0.0 });
        }

        let far = y2 * y2 / y3;
        let resistance = -y3 * y3 / (y2 * y2 * y2);
        let near = y1 - far;
        for (element, value) in [("near capacitance", near), ("resistance", resistance), ("far capacitance", far)] {
            if !(value.is_finite() && value >= 0.0) {
                fail!("the pi model of the net at {} has a {element} of {value}", self.names[self.driver]);
            }
        }
        Ok(Pi { near, resistance, far })
    }

    // MODAL DECOMPOSITION

    /// Decomposes the network driven at its driver node by a voltage source through `series`
    /// ohms; a series of 0 forces the driver node to the source.
    pub fn modes(&self, series: f64) -> Result<Modes> {
        self.check()?;
        let driver_name = &self.names[self.driver];
        if !(series.is_finite() && series >= 0.0) {
            fail!("a series resistance of {series} ohm cannot drive the net at {driver_name}");
        }
        let conductance = self.conductance();
        let forced = series == 0.0;

        // Free nodes and source vector
        let free: Vec<usize> = (0..self.len()).filter(|&node| !(forced && node == self.driver)).collect();
        let source: Vec<f64> = free
            .iter()
            .map(|&node| {
                if forced {
                    -conductance[(node, self.driver)]
                } else if node == self.driver {
                    1.0 / series
                } else {
                    0.0
                }
            })
            .collect();
        let mut free_conductance = DMatrix::from_fn(free.len(), free.len(), |i, j| conductance[(free[i], free[j])]);
        if !forced {
            let position = free.iter().position(|&node| node == self.driver).unwrap();
            free_conductance[(position, position)] += 1.0 / series;
        }

        // Static condensation
        let massive: Vec<usize> = (0..free.len()).filter(|&i| self.capacitance[free[i]] > 0.0).collect();
        let massless: Vec<usize> = (0..free.len()).filter(|&i| self.capacitance[free[i]] == 0.0).collect();
        let block = |rows: &[usize], columns: &[usize]| {
            DMatrix::from_fn(rows.len(), columns.len(), |i, j| free_conductance[(rows[i], columns[j])])
        };
        let mut stiffness = block(&massive, &massive);
        let mut input = DVector::from_fn(massive.len(), |i, _| source[massive[i]]);
        let mut coupling = DMatrix::zeros(massless.len(), massive.len());
        let mut follower = DVector::zeros(massless.len());
        if !massless.is_empty() {
            let Some(cholesky) = Cholesky::new(block(&massless, &massless)) else {
                fail!("the conductance among the nodes without capacitance of the net at {driver_name} is singular");
            };
            let across = block(&massive, &massless);
            coupling = cholesky.solve(&block(&massless, &massive));
            follower = cholesky.solve(&DVector::from_fn(massless.len(), |i, _| source[massless[i]]));
            stiffness -= &across * &coupling;
            input -= &across * &follower;
        }
        let stiffness = (&stiffness + stiffness.transpose()) * 0.5;

        // Symmetric eigenproblem of C^-1/2 G C^-1/2
        let scale: Vec<f64> = massive.iter().map(|&i| 1.0 / self.capacitance[free[i]].sqrt()).collect();
        let scaled = DMatrix::from_fn(massive.len(), massive.len(), |i, j| scale[i] * stiffness[(i, j)] * scale[j]);
        let (rates, vectors) = if massive.is_empty() {
            (DVector::zeros(0), DMatrix::zeros(0, 0))
        } else {
            let eigen = SymmetricEigen::new(scaled);
            (eigen.eigenvalues, eigen.eigenvectors)
        };

        let mut order: Vec<usize> = (0..rates.len()).collect();
        order.sort_by(|&a, &b| rates[a].total_cmp(&rates[b]));
        for &k in &order {
            if !(rates[k].is_finite() && rates[k] > 0.0) {
                fail!("the net at {driver_name} has a mode of rate {} per second", rates[k]);
            }
        }

        // Node shapes of the modes
        let count = order.len();
        let mut shapes = DMatrix::zeros(self.len(), count);
        let mut projection = DMatrix::zeros(count, self.len());
        let mut inputs = Vec::with_capacity(count);
        for (mode, &k) in order.iter().enumerate() {
            let vector = vectors.column(k);
            let massive_shape = DVector::from_fn(massive.len(), |i, _| scale[i] * vector[i]);
            let massless_shape = -(&coupling * &massive_shape);
            for (i, &position) in massive.iter().enumerate() {
                shapes[(free[position], mode)] = massive_shape[i];
                projection[(mode, free[position])] = vector[i] / scale[i];
            }
            for (i, &position) in massless.iter().enumerate() {
                shapes[(free[position], mode)] = massless_shape[i];
            }
            inputs.push((0..massive.len()).map(|i| vector[i] * scale[i] * input[i]).sum::<f64>());
        }
        let rates: Vec<f64> = order.iter().map(|&k| rates[k]).collect();

        let mut direct = vec![0.0; self.len()];
        if forced {
            direct[self.driver] = 1.0;
        }
        for (i, &position) in massless.iter().enumerate() {
            direct[free[position]] = follower[i];
        }

        // Settled voltages
        // We reject modes that settle a node away from the source voltage, because every node of
        // a net without resistors to ground settles there, and a miss means an eigenproblem too
        // stiff for double precision.
        for node in 0..self.len() {
            let settled = direct[node] + (0..count).map(|k| shapes[(node, k)] * inputs[k] / rates[k]).sum::<f64>();
            if !settled.is_finite() || (settled - 1.0).abs() >= SETTLING_TOLERANCE {
                fail!(
                    "the modes of the net at {driver_name} settle node {} at {settled} of the source",
                    self.names[node]
                );
            }
        }

        Ok(Modes {
            decomposition: Arc::new(Decomposition {
                names: self.names.clone(),
                capacitance: self.capacitance.clone(),
                rates,
                inputs,
                shapes,
                projection,
                direct,
            }),
        })
    }
}

/// The conductance matrix without the driver's row and column, factored once.
struct Reduced {
    others: Vec<usize>,
    cholesky: Option<Cholesky<f64, Dyn>>,
}

impl Reduced {
    fn new(network: &Network) -> Result<Reduced> {
        network.check()?;
        let others: Vec<usize> = (0..network.len()).filter(|&node| node != network.driver).collect();
        if others.is_empty() {
            return Ok(Reduced { others, cholesky: None });
        }
        let conductance = network.conductance();
        let matrix = DMatrix::from_fn(others.len(), others.len(), |i, j| conductance[(others[i], others[j])]);
        let Some(cholesky) = Cholesky::new(matrix) else {
            fail!("the conductance matrix of the net at {} is singular", network.names[network.driver]);
        };
        Ok(Reduced { others, cholesky: Some(cholesky) })
    }

    /// G^-1 (C v) over the nodes other than the driver, which gets zero.
    fn solve(&self, network: &Network, values: &[f64]) -> Result<Vec<f64>> {
        let mut result = vec![0.0; network.len()];
        let Some(cholesky) = &self.cholesky else {
            return Ok(result);
        };
        let right = DVector::from_fn(self.others.len(), |i, _| {
            let node = self.others[i];
            network.capacitance[node] * values[node]
        });
        let solution = cholesky.solve(&right);
        for (i, &node) in self.others.iter().enumerate() {
            if !solution[i].is_finite() {
                fail!(
                    "the solve of the net at {} gives {} at node {}",
                    network.names[network.driver],
                    solution[i],
                    network.names[node]
                );
            }
            result[node] = solution[i];
        }
        Ok(result)
    }
}

// SOURCES

/// A piecewise-linear source of (time in s, volts), held at its first value before its first
/// point and at its last value after its last point.
#[derive(Debug, Clone, PartialEq)]
pub struct Pwl {
    pub points: Vec<(f64, f64)>,
}

/// A ramp from `from` to `to` over `duration`, held flat on either side.
pub fn saturated_ramp(start: f64, duration: f64, from: f64, to: f64) -> Pwl {
    Pwl { points: vec![(start, from), (start + duration, to)] }
}

impl Pwl {
    pub fn new(points: Vec<(f64, f64)>) -> Result<Pwl> {
        let pwl = Pwl { points };
        pwl.check()?;
        Ok(pwl)
    }

    pub fn check(&self) -> Result<()> {
        if self.points.is_empty() {
            fail!("a PWL source has no points");
        }
        for (i, &(time, volts)) in self.points.iter().enumerate() {
            if !(time.is_finite() && volts.is_finite()) {
                fail!("point {i} of a PWL source is ({time} s, {volts} V)");
            }
            if i > 0 && time <= self.points[i - 1].0 {
                fail!("point {i} of a PWL source at {time} s does not come after {} s", self.points[i - 1].0);
            }
        }
        Ok(())
    }

    pub fn start(&self) -> f64 {
        self.points[0].0
    }

    pub fn end(&self) -> f64 {
        self.points[self.points.len() - 1].0
    }

    pub fn value(&self, time: f64) -> f64 {
        let after = self.points.partition_point(|&(point, _)| point <= time);
        if after == 0 {
            return self.points[0].1;
        }
        if after == self.points.len() {
            return self.points[after - 1].1;
        }
        let (start, from) = self.points[after - 1];
        let (end, to) = self.points[after];
        from + (to - from) * (time - start) / (end - start)
    }

    /// Slope of segment `segment`, from point `segment` to the next; zero outside the points.
    fn segment_slope(&self, segment: Option<usize>) -> f64 {
        match segment {
            Some(i) if i + 1 < self.points.len() => {
                let (start, from) = self.points[i];
                let (end, to) = self.points[i + 1];
                (to - from) / (end - start)
            }
            _ => 0.0,
        }
    }

    /// The value at `origin` and the slope changes (time, volts per second) from `origin` on,
    /// the first at `origin` itself, so that value(t) = level + sum of change (t - time) over
    /// the changes before t.
    fn corners(&self, origin: f64) -> (f64, Vec<(f64, f64)>) {
        let after = self.points.partition_point(|&(point, _)| point <= origin);
        let mut corners = Vec::new();
        let initial = self.segment_slope(after.checked_sub(1));
        if initial != 0.0 {
            corners.push((origin, initial));
        }
        for i in after..self.points.len() {
            let change = self.segment_slope(Some(i)) - self.segment_slope(i.checked_sub(1));
            if change != 0.0 {
                corners.push((self.points[i].0, change));
            }
        }
        (self.value(origin), corners)
    }
}

// MODAL RESPONSE

/// The network's modes under one driver resistance, shared by every response computed from them.
#[derive(Debug, Clone)]
pub struct Modes {
    decomposition: Arc<Decomposition>,
}

#[derive(Debug)]
struct Decomposition {
    names: Vec<String>,
    capacitance: Vec<f64>,
    /// Decay rate of each mode in 1/s, slowest first.
    rates: Vec<f64>,
    /// Source gain of each mode's equation z' = -rate z + input u.
    inputs: Vec<f64>,
    /// Node voltage per unit of each mode (nodes by modes).
    shapes: DMatrix<f64>,
    /// Mode amplitude per node voltage (modes by nodes), zero on nodes without capacitance.
    projection: DMatrix<f64>,
    /// Node voltage per source volt that follows the source at once.
    direct: Vec<f64>,
}

impl Modes {
    /// Time constant of every mode, slowest first.
    pub fn time_constants(&self) -> Vec<f64> {
        self.decomposition.rates.iter().map(|rate| 1.0 / rate).collect()
    }

    /// The exact response of every node to `source`, from rest at the source's first level, or
    /// from the node voltages of `start` at its time with the source counted from then on.
    pub fn response(&self, source: &Pwl, start: Option<(f64, Vec<f64>)>) -> Result<Response> {
        source.check()?;
        let decomposition = &self.decomposition;
        let count = decomposition.rates.len();

        let (origin, initial) = match start {
            None => (source.start(), None),
            Some((time, voltages)) => {
                if !time.is_finite() {
                    fail!("a response cannot start at {time} s");
                }
                if voltages.len() != decomposition.names.len() {
                    fail!(
                        "a response of {} nodes was started from {} node voltages",
                        decomposition.names.len(),
                        voltages.len()
                    );
                }
                if let Some(node) = voltages.iter().position(|volts| !volts.is_finite()) {
                    fail!("a response was started with node {} at {} V", decomposition.names[node], voltages[node]);
                }
                (time, Some(&decomposition.projection * DVector::from_vec(voltages)))
            }
        };
        let (level, corners) = source.corners(origin);

        let start = match initial {
            Some(amplitudes) => amplitudes.iter().copied().collect(),
            None => (0..count).map(|k| decomposition.inputs[k] * level / decomposition.rates[k]).collect(),
        };

        Ok(Response { modes: self.clone(), source: source.clone(), origin, level, corners, start })
    }
}

/// The response of a network to one source, evaluated in closed form at any time.
#[derive(Debug, Clone)]
pub struct Response {
    modes: Modes,
    source: Pwl,
    origin: f64,
    level: f64,
    corners: Vec<(f64, f64)>,
    start: Vec<f64>,
}

impl Response {
    /// Each mode solves z' = -rate z + input u; a slope change c of the source at t_j adds
    /// c (t - t_j) to u, which the source gives exactly, and -c (1 - e^(-rate (t - t_j))) / rate
    /// to the part still relaxing.
    fn amplitudes(&self, time: f64) -> (f64, Vec<f64>) {
        let decomposition = &self.modes.decomposition;
        let time = time.max(self.origin);
        let source = self.source.value(time);
        let amplitudes = (0..decomposition.rates.len())
            .map(|k| {
                let rate = decomposition.rates[k];
                let decay = (-rate * (time - self.origin)).exp();
                let lag: f64 = self
                    .corners
                    .iter()
                    .take_while(|&&(corner, _)| corner < time)
                    .map(|&(corner, change)| change * -(-rate * (time - corner)).exp_m1() / rate)
                    .sum();
                self.start[k] * decay + decomposition.inputs[k] / rate * (source - self.level * decay - lag)
            })
            .collect();
        (source, amplitudes)
    }

    /// Node voltage at `time`; before its start the response holds its starting state.
    pub fn voltage(&self, node: usize, time: f64) -> f64 {
        let decomposition = &self.modes.decomposition;
        let (source, amplitudes) = self.amplitudes(time);
        let modal: f64 =
            amplitudes.iter().enumerate().map(|(k, amplitude)| decomposition.shapes[(node, k)] * amplitude).sum();
        decomposition.direct[node] * source + modal
    }

    pub fn voltages(&self, time: f64) -> Vec<f64> {
        let decomposition = &self.modes.decomposition;
        let (source, amplitudes) = self.amplitudes(time);
        (0..decomposition.names.len())
            .map(|node| {
                let modal: f64 = amplitudes
                    .iter()
                    .enumerate()
                    .map(|(k, amplitude)| decomposition.shapes[(node, k)] * amplitude)
                    .sum();
                decomposition.direct[node] * source + modal
            })
            .collect()
    }

    /// Sum of C v over every node at `time`.
    pub fn charge(&self, time: f64) -> f64 {
        let capacitance = &self.modes.decomposition.capacitance;
        self.voltages(time).iter().zip(capacitance).map(|(volts, farads)| volts * farads).sum()
    }

    /// Last time at which the source or the starting state still drives the response.
    fn last_event(&self) -> f64 {
        self.corners.last().map_or(self.origin, |&(corner, _)| corner.max(self.origin))
    }

    /// First time after `from` at which `node` crosses `level` in the given direction; a node
    /// already past the level at `from` has to come back first. A `from` of minus infinity
    /// searches from the response's start.
    pub fn crossing(&self, node: usize, level: f64, rising: bool, from: f64) -> Result<f64> {
        let decomposition = &self.modes.decomposition;
        let direction = if rising { "rising" } else { "falling" };
        if node >= decomposition.names.len() {
            fail!("node index {node} is out of range in a response of {} nodes", decomposition.names.len());
        }
        let name = &decomposition.names[node];
        if !level.is_finite() || from.is_nan() {
            fail!("no {direction} crossing of {level} V can be sought at node {name} from {from} s");
        }

        let past = |time: f64| -> Result<f64> {
            let volts = self.voltage(node, time);
            if !volts.is_finite() {
                fail!("node {name} reaches {volts} V at {time} s");
            }
            Ok(if rising { volts - level } else { level - volts })
        };

        // Scan
        // The step restarts at a quarter of the fastest time constant at each event of the source
        // and grows with the time since, so that fast modes are resolved without a fixed tiny step.
        let time_constants = self.modes.time_constants();
        let slowest = time_constants.first().copied().unwrap_or(0.0);
        let fastest = time_constants.last().copied().unwrap_or(0.0);
        let end = self.last_event().max(self.source.end()) + SETTLING_TIME_CONSTANTS * slowest;
        let mut events: Vec<f64> =
            std::iter::once(self.origin).chain(self.corners.iter().map(|&(corner, _)| corner)).collect();
        events.dedup();

        let mut time = from.max(self.origin);
        let mut armed = past(time)? < 0.0;
        while time < end {
            let previous_event = events.iter().rev().find(|&&event| event <= time).copied().unwrap_or(self.origin);
            let next_event = events.iter().find(|&&event| event > time).copied().unwrap_or(end);
            let mut step = if fastest > 0.0 {
                (0.25 * (time - previous_event).max(fastest)).min(0.25 * slowest)
            } else {
                f64::INFINITY
            };
            step = step.max(time.abs() * 1e-14);
            let next = (time + step).min(next_event).min(end);

            let value = past(next)?;
            if armed && value >= 0.0 {
                return self.bisect(&past, time, next);
            }
            armed |= value < 0.0;
            time = next;
        }
        fail!(
            "node {name} does not cross {level} V {direction} between {from} s and {end} s, 30 of its slowest time constants after the source ends"
        );
    }

    fn bisect(&self, past: &dyn Fn(f64) -> Result<f64>, before: f64, after: f64) -> Result<f64> {
        let (mut before, mut after) = (before, after);
        let (mut below, mut above) = (past(before)?, past(after)?);
        while after - before > CROSSING_RESOLUTION {
            let middle = 0.5 * (before + after);
            let value = past(middle)?;
            if value >= 0.0 {
                (after, above) = (middle, value);
            } else {
                (before, below) = (middle, value);
            }
        }
        Ok(before + (after - before) * -below / (above - below))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn assert_close(actual: f64, expected: f64, relative: f64, what: &str) {
        assert!((actual - expected).abs() <= relative * expected.abs(), "{what}: {actual} against {expected}");
    }

    // Driver between two segments in the node list, so that a swapped index shows.
    fn two_segment_line() -> Network {
        Network::new(names(&["far", "driver", "middle"]), vec![3e-15, 2e-15, 5e-15], vec![(1, 2, 1e3), (2, 0, 4e3)], 1)
            .unwrap()
    }

    fn rc_line(driver_capacitance: f64) -> Network {
        Network::new(
            names(&["driver", "middle", "far"]),
            vec![driver_capacitance, 4e-15, 6e-15],
            vec![(0, 1, 3e3), (1, 2, 5e3)],
            0,
        )
        .unwrap()
    }

    // MOMENTS AND PI MODEL

    #[test]
    fn two_segment_line_moments_and_pi_match_closed_forms() {
        let (c0, c1, c2, r1, r2) = (2e-15, 5e-15, 3e-15, 1e3, 4e3);
        let network = two_segment_line();

        // T1 = R1 (C1 + C2) = 8 ps, T2 = T1 + R2 C2 = 20 ps.
        let elmore = network.elmore().unwrap();
        assert_eq!(elmore[1], 0.0);
        assert_close(elmore[2], r1 * (c1 + c2), 1e-12, "Elmore of the middle");
        assert_close(elmore[0], r1 * (c1 + c2) + r2 * c2, 1e-12, "Elmore of the far end");

        // y1 = C0 + C1 + C2
        // y2 = -(R1 (C1 + C2)^2 + R2 C2^2)
        // y3 = R1^2 (C1 + C2)^3 + 2 R1 R2 (C1 + C2) C2^2 + R2^2 C2^3
        let downstream = c1 + c2;
        let y1 = c0 + c1 + c2;
        let y2 = -(r1 * downstream.powi(2) + r2 * c2.powi(2));
        let y3 = r1.powi(2) * downstream.powi(3) + 2.0 * r1 * r2 * downstream * c2.powi(2) + r2.powi(2) * c2.powi(3);
        let moments = network.moments().unwrap();
        assert_close(moments[0], y1, 1e-12, "y1");
        assert_close(moments[1], y2, 1e-12, "y2");
        assert_close(moments[2], y3, 1e-12, "y3");

        // far = 6.579 fF, resistance = 2310.4 ohm, near = 3.421 fF.
        let pi = network.pi().unwrap();
        assert_close(pi.far, y2 * y2 / y3, 1e-12, "far");
        assert_close(pi.resistance, -y3 * y3 / y2.powi(3), 1e-12, "resistance");
        assert_close(pi.near, y1 - y2 * y2 / y3, 1e-12, "near");
        assert_close(pi.resistance, 2310.4, 1e-9, "resistance by hand");
        assert_close(pi.far, 1e-50 / 1.52e-36, 1e-9, "far by hand");

        // The pi circuit keeps the first three moments.
        let circuit = Network::from_pi(&pi).moments().unwrap();
        for order in 0..3 {
            assert_close(circuit[order], moments[order], 1e-9, "moment of the pi circuit");
        }
    }

    #[test]
    fn a_net_without_resistance_or_below_the_elmore_limit_is_lumped() {
        let single = Network::single(7e-15);
        assert_eq!(single.pi().unwrap(), Pi { near: 7e-15, resistance: 0.0, far: 0.0 });
        assert_eq!(single.moments().unwrap(), [7e-15, 0.0, 0.0]);

        let segment =
            |ohms: f64| Network::new(names(&["driver", "load"]), vec![1e-15, 10e-15], vec![(0, 1, ohms)], 0).unwrap();
        let lumped = Pi { near: 11e-15, resistance: 0.0, far: 0.0 };
        assert_eq!(segment(1e-3).pi().unwrap(), lumped);
        assert_eq!(segment(0.999).pi().unwrap(), lumped);

        // 1.001 ohm and 10 fF give 0.01001 ps, just past the limit: the pi is the segment itself.
        let pi = segment(1.001).pi().unwrap();
        assert_close(pi.near, 1e-15, 1e-9, "near");
        assert_close(pi.resistance, 1.001, 1e-9, "resistance");
        assert_close(pi.far, 10e-15, 1e-9, "far");

        let lumped_circuit = Network::from_pi(&lumped);
        assert_eq!(lumped_circuit.len(), 1);
        assert_eq!(lumped_circuit.total_capacitance(), 11e-15);
    }

    #[test]
    fn the_largest_elmore_delay_decides_lumping_in_either_order() {
        // Branch a has 0.005 ps, branch b 0.02 ps.
        for (first, second) in [((0.5, 10e-15), (2.0, 10e-15)), ((2.0, 10e-15), (0.5, 10e-15))] {
            let network = Network::new(
                names(&["driver", "a", "b"]),
                vec![1e-15, first.1, second.1],
                vec![(0, 1, first.0), (0, 2, second.0)],
                0,
            )
            .unwrap();
            let pi = network.pi().unwrap();
            assert!(pi.resistance > 0.0 && pi.far > 0.0, "{pi:?}");
        }
    }

    #[test]
    fn two_parallel_paths_give_the_moments_of_one_equivalent_resistor() {
        let mesh =
            Network::new(names(&["driver", "far"]), vec![1e-15, 4e-15], vec![(0, 1, 3e3), (1, 0, 6e3)], 0).unwrap();
        let equivalent = Network::new(names(&["driver", "far"]), vec![1e-15, 4e-15], vec![(0, 1, 2e3)], 0).unwrap();
        let (mesh_moments, equivalent_moments) = (mesh.moments().unwrap(), equivalent.moments().unwrap());
        for order in 0..3 {
            assert_close(mesh_moments[order], equivalent_moments[order], 1e-12, "moment of the mesh");
        }
        // y2 = -R C^2 with R = 2 kohm, C = 4 fF.
        assert_close(mesh_moments[1], -2e3 * 16e-30, 1e-12, "y2 by hand");
    }

    #[test]
    fn a_balanced_bridge_gives_the_moments_of_its_folded_line() {
        // Both sides of the loop carry the same voltage, so they fold into one line of R/2.
        let bridge = Network::new(
            names(&["driver", "left", "right", "far"]),
            vec![1e-15, 3e-15, 3e-15, 5e-15],
            vec![(0, 1, 2e3), (0, 2, 2e3), (1, 3, 4e3), (2, 3, 4e3)],
            0,
        )
        .unwrap();
        let folded = Network::new(
            names(&["driver", "sides", "far"]),
            vec![1e-15, 6e-15, 5e-15],
            vec![(0, 1, 1e3), (1, 2, 2e3)],
            0,
        )
        .unwrap();
        let (bridge_moments, folded_moments) = (bridge.moments().unwrap(), folded.moments().unwrap());
        for order in 0..3 {
            assert_close(bridge_moments[order], folded_moments[order], 1e-12, "moment of the bridge");
        }
        let bridge_pi = bridge.pi().unwrap();
        let folded_pi = folded.pi().unwrap();
        assert_close(bridge_pi.resistance, folded_pi.resistance, 1e-12, "bridge resistance");
    }

    // NETWORK CHECKS

    #[test]
    fn a_bad_network_fails() {
        let three = || names(&["driver", "a", "b"]);
        let unreached = Network::new(three(), vec![1e-15; 3], vec![(0, 1, 1e3)], 0);
        assert!(unreached.unwrap_err().0.contains("node b is not connected"));
        assert!(Network::new(three(), vec![1e-15, -1e-18, 1e-15], vec![(0, 1, 1e3), (1, 2, 1e3)], 0).is_err());
        assert!(Network::new(three(), vec![1e-15, f64::NAN, 1e-15], vec![(0, 1, 1e3), (1, 2, 1e3)], 0).is_err());
        assert!(Network::new(three(), vec![1e-15; 3], vec![(0, 1, f64::NAN), (1, 2, 1e3)], 0).is_err());
        assert!(Network::new(three(), vec![1e-15; 3], vec![(0, 1, 0.0), (1, 2, 1e3)], 0).is_err());
        assert!(Network::new(three(), vec![1e-15; 3], vec![(0, 1, 1e3), (1, 2, -1e3)], 0).is_err());
        assert!(Network::new(three(), vec![1e-15; 3], vec![(0, 1, 1e3), (2, 2, 1e3), (1, 2, 1e3)], 0).is_err());
        assert!(Network::new(three(), vec![1e-15; 3], vec![(0, 1, 1e3), (1, 3, 1e3)], 0).is_err());
        assert!(Network::new(three(), vec![1e-15; 3], vec![(0, 1, 1e3), (1, 2, 1e3)], 3).is_err());
        assert!(Network::new(three(), vec![1e-15; 2], vec![(0, 1, 1e3), (1, 2, 1e3)], 0).is_err());
        assert!(Network::new(names(&["a", "a"]), vec![1e-15; 2], vec![(0, 1, 1e3)], 0).is_err());
        assert!(Network::new(three(), vec![1e-15; 3], vec![(0, 1, 1e3), (1, 2, 1e3)], 0).is_ok());
    }

    #[test]
    fn nodes_are_found_by_name_and_take_receivers() {
        let mut network = two_segment_line();
        assert_eq!(network.node("middle").unwrap(), 2);
        assert!(network.node("nowhere").is_err());
        network.add_capacitance(0, 1.5e-15).unwrap();
        assert_close(network.total_capacitance(), 11.5e-15, 1e-12, "total");
        assert!(network.add_capacitance(3, 1e-15).is_err());
        assert!(network.add_capacitance(0, -1e-15).is_err());
        assert!(network.add_capacitance(0, f64::INFINITY).is_err());
    }

    // SOURCES

    #[test]
    fn a_pwl_source_interpolates_and_holds_its_ends() {
        let source = Pwl::new(vec![(1e-9, 0.2), (2e-9, 1.0), (4e-9, 0.4)]).unwrap();
        assert_eq!(source.value(0.0), 0.2);
        assert_close(source.value(1.25e-9), 0.4, 1e-12, "first interval");
        assert_close(source.value(3.5e-9), 0.55, 1e-12, "last interval");
        assert_eq!(source.value(2e-9), 1.0);
        assert_eq!(source.value(9e-9), 0.4);

        assert!(Pwl::new(vec![]).is_err());
        assert!(Pwl::new(vec![(1e-9, 0.0), (1e-9, 1.0)]).is_err());
        assert!(Pwl::new(vec![(2e-9, 0.0), (1e-9, 1.0)]).is_err());
        assert!(Pwl::new(vec![(0.0, f64::NAN)]).is_err());

        let ramp = saturated_ramp(1e-9, 0.5e-9, 1.2, 0.0);
        assert_eq!(ramp.points, vec![(1e-9, 1.2), (1e-9 + 0.5e-9, 0.0)]);
    }

    // MODAL RESPONSE

    /// RC = 100 ps, ramp of 50 ps to 1.2 V from 10 ps. With x = t - 10 ps:
    /// v = V/T (x - RC (1 - e^(-x/RC))) on the ramp, V - V RC/T e^(-x/RC) (e^(T/RC) - 1) after.
    fn ramp_closed_form(x: f64) -> f64 {
        let (rc, duration, swing) = (100e-12, 50e-12, 1.2);
        if x <= duration {
            swing / duration * (x - rc * (1.0 - (-x / rc).exp()))
        } else {
            swing - swing * rc / duration * (-x / rc).exp() * ((duration / rc).exp() - 1.0)
        }
    }

    #[test]
    fn a_single_rc_follows_its_closed_form_and_crosses_half_on_time() {
        let forced = Network::new(names(&["driver", "load"]), vec![0.0, 10e-15], vec![(0, 1, 10e3)], 0).unwrap();
        let forced_modes = forced.modes(0.0).unwrap();
        let series_modes = Network::single(10e-15).modes(10e3).unwrap();
        assert_close(forced_modes.time_constants()[0], 100e-12, 1e-12, "time constant");

        let rising = saturated_ramp(10e-12, 50e-12, 0.0, 1.2);
        let falling = saturated_ramp(10e-12, 50e-12, 1.2, 0.0);
        // 50% lies after the ramp: x = RC ln(2 RC (e^(T/RC) - 1) / T) = 95.35 ps.
        let half = 10e-12 + 100e-12 * (2.0 * 100.0 / 50.0 * (0.5f64.exp() - 1.0)).ln();
        for (modes, node) in [(&forced_modes, 1), (&series_modes, 0)] {
            let response = modes.response(&rising, None).unwrap();
            for x in [20e-12, 80e-12, 300e-12] {
                assert_close(response.voltage(node, 10e-12 + x), ramp_closed_form(x), 1e-9, "rising voltage");
            }
            assert_eq!(response.voltage(node, 0.0), 0.0);
            assert!((response.crossing(node, 0.6, true, 0.0).unwrap() - half).abs() < 0.01e-12);
            assert!((response.crossing(node, 0.6, true, f64::NEG_INFINITY).unwrap() - half).abs() < 0.01e-12);

            let response = modes.response(&falling, None).unwrap();
            assert_close(response.voltage(node, 90e-12), 1.2 - ramp_closed_form(80e-12), 1e-9, "falling voltage");
            assert!((response.crossing(node, 0.6, false, 0.0).unwrap() - half).abs() < 0.01e-12);
        }
        assert_close(half, 105.35e-12, 1e-4, "half by hand");
    }

    #[test]
    fn the_two_modes_of_a_forced_line_match_the_trace_and_determinant() {
        // Rates sum to (G1 + G2)/C1 + G2/C2 and multiply to G1 G2 / (C1 C2).
        let (g1, g2, c1, c2) = (1.0 / 3e3, 1.0 / 5e3, 4e-15, 6e-15);
        let modes = rc_line(1e-15).modes(0.0).unwrap();
        let rates: Vec<f64> = modes.time_constants().iter().map(|tau| 1.0 / tau).collect();
        assert_eq!(rates.len(), 2);
        assert!(rates[0] < rates[1]);
        assert_close(rates[0] + rates[1], (g1 + g2) / c1 + g2 / c2, 1e-9, "sum of rates");
        assert_close(rates[0] * rates[1], g1 * g2 / (c1 * c2), 1e-9, "product of rates");
    }

    #[test]
    fn a_handover_from_the_same_source_continues_the_response() {
        let modes = rc_line(2e-15).modes(2e3).unwrap();
        let source = saturated_ramp(5e-12, 60e-12, 0.0, 1.2);
        let whole = modes.response(&source, None).unwrap();
        let handover = 30e-12;
        let continued = modes.response(&source, Some((handover, whole.voltages(handover)))).unwrap();
        for time in [handover, 40e-12, 65e-12, 90e-12, 400e-12] {
            let (expected, actual) = (whole.voltages(time), continued.voltages(time));
            for node in 0..3 {
                assert!((actual[node] - expected[node]).abs() < 1e-12, "node {node} at {time}");
            }
        }
        let expected = whole.crossing(2, 0.6, true, 0.0).unwrap();
        assert!((continued.crossing(2, 0.6, true, handover).unwrap() - expected).abs() < 0.01e-12);
    }

    #[test]
    fn a_node_without_capacitance_in_a_line_is_merged() {
        let with_node = Network::new(
            names(&["driver", "bare", "middle", "far"]),
            vec![1e-15, 0.0, 4e-15, 6e-15],
            vec![(0, 1, 1e3), (1, 2, 2e3), (2, 3, 5e3)],
            0,
        )
        .unwrap();
        let merged = Network::new(
            names(&["driver", "middle", "far"]),
            vec![1e-15, 4e-15, 6e-15],
            vec![(0, 1, 3e3), (1, 2, 5e3)],
            0,
        )
        .unwrap();
        let source = saturated_ramp(0.0, 40e-12, 0.0, 1.2);
        for series in [0.0, 1.5e3] {
            let (with_modes, merged_modes) = (with_node.modes(series).unwrap(), merged.modes(series).unwrap());
            assert_eq!(with_modes.time_constants().len(), 3 - usize::from(series == 0.0));
            let with_response = with_modes.response(&source, None).unwrap();
            let merged_response = merged_modes.response(&source, None).unwrap();
            for time in [10e-12, 40e-12, 75e-12, 300e-12] {
                let (with_voltages, merged_voltages) = (with_response.voltages(time), merged_response.voltages(time));
                assert!((with_voltages[0] - merged_voltages[0]).abs() < 1e-12);
                assert!((with_voltages[2] - merged_voltages[1]).abs() < 1e-12);
                assert!((with_voltages[3] - merged_voltages[2]).abs() < 1e-12);
                // The bare node divides driver to middle as 1 kohm to 2 kohm.
                let divided = merged_voltages[0] + (merged_voltages[1] - merged_voltages[0]) / 3.0;
                assert!((with_voltages[1] - divided).abs() < 1e-12, "bare node at {time}");
            }
        }
    }

    #[test]
    fn the_charge_is_the_integral_of_the_source_current() {
        let series = 2e3;
        let network = rc_line(2e-15);
        let modes = network.modes(series).unwrap();
        let source = saturated_ramp(0.0, 50e-12, 0.0, 1.2);
        let response = modes.response(&source, None).unwrap();

        // Simpson's rule on each side of the ramp's end, where the current has a kink.
        let current = |time: f64| (source.value(time) - response.voltage(0, time)) / series;
        let simpson = |from: f64, to: f64| {
            let steps = 2000;
            let width = (to - from) / steps as f64;
            let inner: f64 =
                (1..steps).map(|i| current(from + i as f64 * width) * if i % 2 == 1 { 4.0 } else { 2.0 }).sum();
            (current(from) + inner + current(to)) * width / 3.0
        };
        let until = 120e-12;
        let integral = simpson(0.0, 50e-12) + simpson(50e-12, until);
        assert_close(response.charge(until) - response.charge(0.0), integral, 1e-8, "charge");

        // Settled, the charge is C_total V = 12 fF times 1.2 V.
        assert_close(response.charge(10e-9), 12e-15 * 1.2, 1e-9, "settled charge");
    }

    #[test]
    fn crossing_fails_on_a_level_never_reached() {
        let modes = Network::single(10e-15).modes(10e3).unwrap();
        let response = modes.response(&saturated_ramp(10e-12, 50e-12, 0.0, 1.2), None).unwrap();
        assert!(response.crossing(0, 1.2 * 1.001, true, 0.0).is_err());
        assert!(response.crossing(0, 1.2 * 0.999, true, 0.0).is_ok());
        assert!(response.crossing(0, 0.6, false, 0.0).is_err());
        assert!(response.crossing(0, -0.1, true, 0.0).is_err());
        assert!(response.crossing(1, 0.6, true, 0.0).is_err());
        assert!(response.crossing(0, f64::NAN, true, 0.0).is_err());

        let held = Network::single(10e-15).modes(0.0).unwrap();
        let response = held.response(&saturated_ramp(10e-12, 50e-12, 0.0, 1.2), None).unwrap();
        assert!((response.crossing(0, 0.3, true, 0.0).unwrap() - 22.5e-12).abs() < 0.01e-12);
        assert!(response.crossing(0, 1.3, true, 0.0).is_err());
    }

    #[test]
    fn crossing_finds_the_first_crossing_in_its_direction() {
        // From 1 V at rest source, the node falls through 0.5 V at RC ln 2 = 69.31 ps, then the
        // ramp from 200 ps brings it back up through 0.5 V.
        let modes = Network::single(10e-15).modes(10e3).unwrap();
        let source = saturated_ramp(200e-12, 100e-12, 0.0, 1.2);
        let response = modes.response(&source, Some((0.0, vec![1.0]))).unwrap();
        let falling = response.crossing(0, 0.5, false, 0.0).unwrap();
        assert!((falling - 100e-12 * 2f64.ln()).abs() < 0.01e-12);
        let rising = response.crossing(0, 0.5, true, 0.0).unwrap();
        assert!(rising > 200e-12);
        assert!((response.voltage(0, rising) - 0.5).abs() < 1e-6);
        assert!(response.voltage(0, rising + 1e-12) > 0.5);
        assert!(response.crossing(0, 0.5, false, falling + 1e-12).is_err());
    }

    #[test]
    fn bad_modes_and_responses_fail() {
        let network = rc_line(1e-15);
        assert!(network.modes(-1.0).is_err());
        assert!(network.modes(f64::NAN).is_err());
        let modes = network.modes(1e3).unwrap();
        let source = saturated_ramp(0.0, 10e-12, 0.0, 1.2);
        assert!(modes.response(&source, Some((0.0, vec![0.0; 2]))).is_err());
        assert!(modes.response(&source, Some((0.0, vec![0.0, f64::NAN, 0.0]))).is_err());
        assert!(modes.response(&source, Some((f64::INFINITY, vec![0.0; 3]))).is_err());
        assert!(modes.response(&saturated_ramp(0.0, 0.0, 0.0, 1.2), None).is_err());

        let negative = Pi { near: 2e-15, resistance: 1e3, far: -1e-15 };
        assert!(Network::from_pi(&negative).modes(1e3).is_err());
        assert!(Network::from_pi(&negative).moments().is_err());
        assert!(Network::single(f64::NAN).modes(1e3).is_err());
        assert!(Network::from_pi(&Pi { near: 2e-15, resistance: 1e3, far: 1e-15 }).modes(1e3).is_ok());
    }
}
