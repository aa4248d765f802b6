use std::collections::BTreeMap;

use crate::error::Result;
use crate::fail;
use crate::liberty::parser::Group;
use crate::library::Units;
use crate::model::Edge;
use crate::nets::case::{Driver, NetCase, Receiver};
use crate::nets::driver::DriverArc;
use crate::rc::Network;
use crate::spef::{Capacitor, Connection, Direction, Net, Resistor};

// DRIVERS AND RECEIVERS

/// A driver arc with the side levels that make its input move its output.
pub struct DriverChoice {
    pub cell: &'static str,
    pub input: &'static str,
    pub output: &'static str,
    pub side: &'static [(&'static str, bool)],
}

pub const BUF_8: DriverChoice = DriverChoice { cell: "sky130_fd_sc_hd__buf_8", input: "A", output: "X", side: &[] };
/// A1 alone of the OR moves Y, with B1 and C1 high.
pub const O311AI_1: DriverChoice = DriverChoice {
    cell: "sky130_fd_sc_hd__o311ai_1",
    input: "A1",
    output: "Y",
    side: &[("A2", false), ("A3", false), ("B1", true), ("C1", true)],
};
pub const MUX2I_1: DriverChoice =
    DriverChoice { cell: "sky130_fd_sc_hd__mux2i_1", input: "A0", output: "Y", side: &[("A1", true), ("S", false)] };

/// The three-state buffer enabled, TE_B low; its Z pin carries its own capacitance (R59).
pub const EBUFN_2: DriverChoice =
    DriverChoice { cell: "sky130_fd_sc_hd__ebufn_2", input: "A", output: "Z", side: &[("TE_B", false)] };

pub struct ReceiverChoice {
    pub cell: &'static str,
    pub pin: &'static str,
    pub side: &'static [(&'static str, bool)],
}

pub const INV_1: ReceiverChoice = ReceiverChoice { cell: "sky130_fd_sc_hd__inv_1", pin: "A", side: &[] };
pub const NAND2_1: ReceiverChoice = ReceiverChoice { cell: "sky130_fd_sc_hd__nand2_1", pin: "A", side: &[("B", true)] };
pub const BUF_8_INPUT: ReceiverChoice = ReceiverChoice { cell: "sky130_fd_sc_hd__buf_8", pin: "A", side: &[] };

fn levels(side: &[(&str, bool)]) -> BTreeMap<String, bool> {
    side.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
}

pub fn case(
    name: &str,
    corner: &str,
    transition_ps: f64,
    driver: &DriverChoice,
    receivers: &[&ReceiverChoice],
) -> NetCase {
    NetCase {
        name: name.to_string(),
        corner: corner.to_string(),
        net: "n1".to_string(),
        transition_ps,
        driver: Driver {
            cell: driver.cell.to_string(),
            instance: "driver".to_string(),
            input: driver.input.to_string(),
            output: driver.output.to_string(),
            side: levels(driver.side),
        },
        receivers: receivers
            .iter()
            .enumerate()
            .map(|(index, receiver)| Receiver {
                cell: receiver.cell.to_string(),
                instance: format!("load{}", index + 1),
                pin: receiver.pin.to_string(),
                side: levels(receiver.side),
            })
            .collect(),
    }
}

// NET SHAPES

/// Builds a net of named nodes; the driver pin is the case's and each load a receiver's pin.
pub struct Builder {
    net: Net,
    next: usize,
}

impl Builder {
    pub fn new(case: &NetCase) -> Builder {
        let mut connections = vec![Connection { node: case.driver_pin(), port: false, direction: Direction::Output }];
        for pin in case.receiver_pins() {
            connections.push(Connection { node: pin, port: false, direction: Direction::Input });
        }
        Builder::open(&case.net, connections)
    }

    /// A net of any connections, the driver among them.
    pub fn open(name: &str, connections: Vec<Connection>) -> Builder {
        Builder {
            net: Net { name: name.to_string(), total: 0.0, connections, capacitors: Vec::new(), resistors: Vec::new() },
            next: 1,
        }
    }

    pub fn inner(&mut self) -> String {
        let name = format!("{}:{}", self.net.name, self.next);
        self.next += 1;
        name
    }

    pub fn capacitor(&mut self, node: &str, farads: f64) {
        if farads > 0.0 {
            self.net.capacitors.push(Capacitor { node: node.to_string(), farads });
        }
    }

    pub fn resistor(&mut self, from: &str, to: &str, ohms: f64) {
        self.net.resistors.push(Resistor { from: from.to_string(), to: to.to_string(), ohms });
    }

    /// A line of `segments` equal pi sections from `from` to `to`, each weighted by `jitter`.
    pub fn line(&mut self, from: &str, to: &str, segments: usize, ohms: f64, farads: f64, jitter: &mut Jitter) {
        let mut at = from.to_string();
        for segment in 0..segments {
            let next = if segment + 1 == segments { to.to_string() } else { self.inner() };
            let share = jitter.factor();
            let (r, c) = (ohms / segments as f64 * share, farads / segments as f64 * share);
            self.capacitor(&at, c / 2.0);
            self.resistor(&at, &next, r);
            self.capacitor(&next, c / 2.0);
            at = next;
        }
    }

    pub fn finish(mut self) -> Net {
        // One capacitor a node, so that the file reads plainly.
        let mut merged: Vec<Capacitor> = Vec::new();
        for capacitor in self.net.capacitors.drain(..) {
            match merged.iter_mut().find(|known| known.node == capacitor.node) {
                Some(known) => known.farads += capacitor.farads,
                None => merged.push(capacitor),
            }
        }
        // Fold from +0 because an empty float sum is -0, which SPEF would print as "-0".
        self.net.total = merged.iter().fold(0.0, |total, capacitor| total + capacitor.farads);
        self.net.capacitors = merged;
        self.net
    }
}

/// A fixed pseudo-random sequence of factors between 0.7 and 1.3, from a seed.
pub struct Jitter {
    state: u64,
    spread: f64,
}

impl Jitter {
    pub fn new(seed: u64) -> Jitter {
        Jitter { state: seed.wrapping_mul(0x9e37_79b9_7f4a_7c15) | 1, spread: 0.6 }
    }

    /// Factors of 1 throughout, for even lines.
    pub fn none() -> Jitter {
        Jitter { state: 1, spread: 0.0 }
    }

    pub fn factor(&mut self) -> f64 {
        if self.spread == 0.0 {
            return 1.0;
        }
        // xorshift64*
        self.state ^= self.state >> 12;
        self.state ^= self.state << 25;
        self.state ^= self.state >> 27;
        let value = self.state.wrapping_mul(0x2545_f491_4f6c_dd1d);
        1.0 - self.spread / 2.0 + self.spread * ((value >> 11) as f64 / (1u64 << 53) as f64)
    }
}

// SHIELDING

/// A driver's resistance as its delay tables give it: the slope of delay with load over the
/// whole load index at the input transition, averaged over both output edges.
pub fn drive_resistance(arc: &DriverArc, input_transition: f64) -> Result<f64> {
    let mut sum = 0.0;
    for edge in [Edge::Rise, Edge::Fall] {
        let table = &arc.tables(edge).delay;
        let first = table.index_2[0];
        let last = table.index_2[table.index_2.len() - 1];
        sum += (table.lookup(input_transition, last)? - table.lookup(input_transition, first)?) / (last - first);
    }
    let resistance = sum / 2.0;
    if !(resistance > 0.0 && resistance.is_finite()) {
        fail!("{} gives a drive resistance of {resistance} ohm", arc.cell);
    }
    Ok(resistance)
}

/// R_pi C_far / (R_drv C_total) of a loaded network.
pub fn shielding(network: &Network, drive_resistance: f64) -> Result<f64> {
    let pi = network.pi()?;
    Ok(pi.resistance * pi.far / (drive_resistance * network.total_capacitance()))
}

/// The cell group of a library by name.
pub fn cell_group<'a>(library: &'a Group, cell: &str) -> Result<&'a Group> {
    match library.groups("cell").find(|group| group.args.first().map(String::as_str) == Some(cell)) {
        Some(group) => Ok(group),
        None => fail!("the library has no cell {cell}"),
    }
}

/// The pin group of a cell by name.
pub fn pin_group<'a>(library: &'a Group, cell: &str, pin: &str) -> Result<&'a Group> {
    match cell_group(library, cell)?.groups("pin").find(|group| group.args.first().map(String::as_str) == Some(pin)) {
        Some(group) => Ok(group),
        None => fail!("{cell} has no pin {pin} in the library"),
    }
}

/// max_capacitance of a cell's output pin, in farads.
pub fn max_capacitance(library: &Group, units: &Units, cell: &str, output: &str) -> Result<f64> {
    let pin = pin_group(library, cell, output)?;
    match pin.simple("max_capacitance").map(|value| value.text().parse::<f64>()) {
        Some(Ok(value)) if value > 0.0 => Ok(value * units.capacitance),
        _ => fail!("{cell} pin {output} has no usable max_capacitance"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn jitter_is_fixed_by_its_seed_and_stays_in_range() {
        let mut first = Jitter::new(1);
        let mut second = Jitter::new(1);
        let mut other = Jitter::new(2);
        let a: Vec<f64> = (0..100).map(|_| first.factor()).collect();
        let b: Vec<f64> = (0..100).map(|_| second.factor()).collect();
        let c: Vec<f64> = (0..100).map(|_| other.factor()).collect();
        assert_eq!(a, b);
        assert_ne!(a, c);
        assert!(a.iter().all(|factor| (0.7..1.3).contains(factor)));
    }
}

// THE PROJECT'S CASES

/// How a case's net is laid out.
#[derive(Debug, Clone, Copy)]
pub enum Shape {
    /// Every receiver on one node, joined to the driver by a milliohm.
    Single,
    /// A line of this many segments to the receivers at its far end.
    Line(usize),
    /// A line with the receivers tapped along it, the last at its end.
    Tapped(usize),
    /// A trunk of two segments to a branch point and one branch of this many segments a receiver.
    Tree(usize),
    /// A short line to a node, two paths of different length to a second node, and a line on.
    Mesh,
}

/// One case of the set: its driver, net shape, receivers and shielding ratio.
pub struct Plan {
    pub driver: &'static DriverChoice,
    pub shape: Shape,
    pub receivers: &'static [&'static ReceiverChoice],
    pub shielding: f64,
}

pub const PLANS: [Plan; 17] = [
    Plan { driver: &MUX2I_1, shape: Shape::Single, receivers: &[&INV_1], shielding: 0.0 },
    Plan { driver: &BUF_8, shape: Shape::Line(1), receivers: &[&INV_1], shielding: 0.03 },
    Plan { driver: &O311AI_1, shape: Shape::Line(3), receivers: &[&NAND2_1], shielding: 0.3 },
    Plan { driver: &MUX2I_1, shape: Shape::Line(6), receivers: &[&INV_1], shielding: 1.0 },
    Plan { driver: &BUF_8, shape: Shape::Line(10), receivers: &[&BUF_8_INPUT], shielding: 2.0 },
    Plan { driver: &BUF_8, shape: Shape::Line(20), receivers: &[&INV_1], shielding: 6.0 },
    Plan { driver: &O311AI_1, shape: Shape::Line(20), receivers: &[&INV_1], shielding: 6.0 },
    Plan { driver: &MUX2I_1, shape: Shape::Line(12), receivers: &[&NAND2_1], shielding: 9.0 },
    Plan { driver: &O311AI_1, shape: Shape::Tapped(8), receivers: &[&INV_1, &NAND2_1, &INV_1], shielding: 1.0 },
    Plan { driver: &BUF_8, shape: Shape::Tree(3), receivers: &[&INV_1, &NAND2_1], shielding: 1.0 },
    Plan { driver: &O311AI_1, shape: Shape::Tree(2), receivers: &[&INV_1, &NAND2_1, &BUF_8_INPUT], shielding: 0.5 },
    Plan {
        driver: &BUF_8,
        shape: Shape::Tree(4),
        receivers: &[&INV_1, &NAND2_1, &INV_1, &BUF_8_INPUT],
        shielding: 5.0,
    },
    Plan { driver: &MUX2I_1, shape: Shape::Tree(3), receivers: &[&NAND2_1, &INV_1, &NAND2_1, &INV_1], shielding: 2.0 },
    Plan { driver: &BUF_8, shape: Shape::Mesh, receivers: &[&INV_1], shielding: 2.0 },
    Plan { driver: &EBUFN_2, shape: Shape::Single, receivers: &[&INV_1], shielding: 0.0 },
    Plan { driver: &EBUFN_2, shape: Shape::Line(2), receivers: &[&INV_1], shielding: 0.3 },
    Plan { driver: &EBUFN_2, shape: Shape::Tapped(10), receivers: &[&INV_1, &BUF_8_INPUT], shielding: 6.0 },
];

/// 20% to 80% time of a single pole over its time constant, ln 4, for the slew estimate.
pub const SLEW_PER_TIME_CONSTANT: f64 = 1.386;
/// Share of the receivers' transition axis that a case's estimated load-pin slew may reach.
pub const AXIS_SHARE: f64 = 0.5;

/// A load pin's slew as the driver's transition into the whole net plus ln 4 times the net's
/// slowest Elmore delay, the larger of both edges; it only sizes a case's net.
pub fn slew_estimate(arc: &DriverArc, input_transition: f64, network: &Network, slowest: f64) -> Result<f64> {
    let total = network.total_capacitance();
    let mut transition: f64 = 0.0;
    for edge in [Edge::Rise, Edge::Fall] {
        transition = transition.max(arc.tables(edge).transition.lookup(input_transition, total)?);
    }
    Ok(transition + SLEW_PER_TIME_CONSTANT * slowest)
}

/// The library's default_max_transition, the end of every transition axis, in seconds.
pub fn max_transition(library: &crate::nets::evaluate::Library) -> Result<f64> {
    match library.group.simple("default_max_transition").map(|value| value.text().parse::<f64>()) {
        Some(Ok(value)) if value > 0.0 => Ok(value * library.units.time),
        _ => fail!("{} has no usable default_max_transition", library.source),
    }
}

/// Milliohms that join a single node's pins.
pub const SINGLE_NODE_OHMS: f64 = 1e-3;

impl Plan {
    pub fn name(&self) -> String {
        let driver = self.driver.cell.trim_start_matches("sky130_fd_sc_hd__");
        let shape = match self.shape {
            Shape::Single => "single".to_string(),
            Shape::Line(segments) => format!("line{segments}"),
            Shape::Tapped(segments) => format!("tapped{segments}"),
            Shape::Tree(segments) => format!("tree{}x{segments}", self.receivers.len()),
            Shape::Mesh => "mesh".to_string(),
        };
        format!("{shape}_{driver}")
    }
}

/// Wire capacitance of a case as a share of its driver's max_capacitance: small for the
/// strong buf_8, so that its load-pin slews stay inside the receivers' transition axes.
pub fn wire_share(driver: &DriverChoice) -> f64 {
    if driver.cell == BUF_8.cell {
        0.05
    } else {
        0.3
    }
}

/// The net of a plan with unit resistance scale; `scale` multiplies every resistor.
fn lay_out(plan: &Plan, case: &NetCase, farads: f64, scale: f64, seed: u64) -> Net {
    let mut jitter = Jitter::new(seed);
    let mut builder = Builder::new(case);
    let driver = case.driver_pin();
    let pins = case.receiver_pins();
    let ohms = 1e3 * scale;
    match plan.shape {
        Shape::Single => {
            for pin in &pins {
                builder.resistor(&driver, pin, SINGLE_NODE_OHMS);
            }
            builder.capacitor(&driver, farads);
        }
        Shape::Line(segments) => {
            builder.line(&driver, &pins[0], segments, ohms, farads, &mut jitter);
            for pin in &pins[1..] {
                builder.line(&pins[0], pin, 1, ohms * 0.05, farads * 0.05, &mut jitter);
            }
        }
        Shape::Tapped(segments) => {
            let mut at = driver.clone();
            let share = 1.0 / pins.len() as f64;
            let each = (segments / pins.len()).max(1);
            for pin in &pins {
                builder.line(&at, pin, each, ohms * share, farads * share, &mut jitter);
                at = pin.clone();
            }
        }
        Shape::Tree(segments) => {
            let branch = builder.inner();
            builder.line(&driver, &branch, 2, ohms * 0.4, farads * 0.4, &mut jitter);
            let share = 0.6 / pins.len() as f64;
            for pin in &pins {
                let length = jitter.factor();
                builder.line(&branch, pin, segments, ohms * share * length, farads * share * length, &mut jitter);
            }
        }
        Shape::Mesh => {
            let (first, second) = (builder.inner(), builder.inner());
            builder.line(&driver, &first, 2, ohms * 0.2, farads * 0.2, &mut jitter);
            builder.line(&first, &second, 3, ohms * 0.3, farads * 0.2, &mut jitter);
            builder.line(&first, &second, 4, ohms * 0.5, farads * 0.3, &mut jitter);
            for pin in &pins {
                builder.line(&second, pin, 2, ohms * 0.2, farads * 0.3 / pins.len() as f64, &mut jitter);
            }
        }
    }
    builder.finish()
}

/// Input transition of a case: the middle of the driver's transition index, geometrically.
pub fn middle_transition(arc: &DriverArc) -> f64 {
    let index = &arc.rise.delay.index_1;
    ((index[0] * index[index.len() - 1]).sqrt() * 1e12).round()
}

/// The project's cases of one corner, each net scaled to its plan's shielding ratio.
pub fn cases(
    corner: &str,
    library: &crate::nets::evaluate::Library,
    receivers: &dyn crate::nets::ReceiverLoads,
    seed: u64,
) -> Result<Vec<(NetCase, Net, f64)>> {
    let mut cases = Vec::new();
    for (position, plan) in PLANS.iter().enumerate() {
        let probe = case("probe", corner, 1.0, plan.driver, plan.receivers);
        let arc = library.arc(&probe)?;
        let transition_ps = middle_transition(&arc);
        let built = case(&plan.name(), corner, transition_ps, plan.driver, plan.receivers);
        let farads = wire_share(plan.driver)
            * max_capacitance(&library.group, &library.units, plan.driver.cell, plan.driver.output)?;
        let case_seed = seed.wrapping_mul(1000).wrapping_add(position as u64);
        let resistance = drive_resistance(&arc, transition_ps * 1e-12)?;
        let guess = crate::nets::first_guess(&built);
        let scaled = |farads: f64| -> Result<Net> {
            if plan.shielding == 0.0 {
                return Ok(lay_out(plan, &built, farads, 1.0, case_seed));
            }
            let unit = lay_out(plan, &built, farads, 1.0, case_seed);
            let ratio = shielding(&crate::nets::loaded(&built, &unit, receivers, Edge::Rise, &guess)?, resistance)?;
            Ok(lay_out(plan, &built, farads, plan.shielding / ratio, case_seed))
        };

        // Load-pin slews inside the receivers' axis
        // Scaling the wire's capacitance keeps the shielding ratio and scales the net's time
        // constants with it, so a net whose estimated slew passes half the axis is made smaller.
        let mut net = scaled(farads)?;
        let network = crate::nets::loaded(&built, &net, receivers, Edge::Rise, &guess)?;
        let network = crate::nets::driven(network, &arc, Edge::Rise)?;
        let slowest = network.elmore()?.into_iter().fold(0.0, f64::max);
        let estimate = slew_estimate(&arc, transition_ps * 1e-12, &network, slowest)?;
        let limit = AXIS_SHARE * max_transition(library)?;
        if estimate > limit {
            net = scaled(farads * limit / estimate)?;
        }
        let ratio = shielding(&crate::nets::loaded(&built, &net, receivers, Edge::Rise, &guess)?, resistance)?;
        cases.push((built, net, ratio));
    }
    Ok(cases)
}
