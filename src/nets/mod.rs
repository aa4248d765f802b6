pub mod case;
pub mod current;
pub mod driver;
pub mod evaluate;
pub mod generate;
pub mod opensta;
pub mod reduce;
pub mod reference;
pub mod report;
pub mod study;

use crate::error::{Context, Result};
use crate::fail;
use crate::model::Edge;
use crate::rc::Network;
use crate::spef;

use case::NetCase;
use driver::{Drive, DriverArc, Model, Shares, Waveform};

/// The driver model the shielding study chose (doc/nets.rst).
pub const CHOSEN: Model = Model::Current;

// NETWORK

/// The RC network of a SPEF net, driven at the case's driver pin, with every node the net names.
pub fn network(net: &spef::Net, driver_pin: &str) -> Result<Network> {
    let mut names: Vec<String> = vec![driver_pin.to_string()];
    let named = net
        .connections
        .iter()
        .map(|connection| connection.node.as_str())
        .chain(net.resistors.iter().flat_map(|resistor| [resistor.from.as_str(), resistor.to.as_str()]))
        .chain(net.capacitors.iter().map(|capacitor| capacitor.node.as_str()));
    for name in named {
        if !names.iter().any(|known| known == name) {
            names.push(name.to_string());
        }
    }
    let index = |name: &str| names.iter().position(|known| known == name).unwrap();

    let resistors =
        net.resistors.iter().map(|resistor| (index(&resistor.from), index(&resistor.to), resistor.ohms)).collect();
    let mut capacitance = vec![0.0; names.len()];
    for capacitor in &net.capacitors {
        capacitance[index(&capacitor.node)] += capacitor.farads;
    }
    Network::new(names.clone(), capacitance, resistors, 0).context(|| format!("net {}", net.name))
}

// RECEIVERS

/// How a receiver pin loads the net for an edge of the net.
pub trait ReceiverLoads {
    /// The capacitance of a receiver pin for an edge of the net arriving with `transition`, up
    /// to the delay threshold.
    fn capacitance(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<f64>;

    /// The charge the pin takes by each share of its swing, as (share, coulombs).
    fn charges(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<Vec<(f64, f64)>>;
}

/// The net of a case with its receivers as grounded capacitors for one edge of the net, each at
/// the transition it sees, in the case's order.
pub fn loaded(
    case: &NetCase,
    net: &spef::Net,
    receivers: &dyn ReceiverLoads,
    edge: Edge,
    transitions: &[f64],
) -> Result<Network> {
    if transitions.len() != case.receivers.len() {
        fail!("{} transitions for the {} receivers of {}", transitions.len(), case.receivers.len(), case.name);
    }
    let mut network = network(net, &case.driver_pin())?;
    for (receiver, &transition) in case.receivers.iter().zip(transitions) {
        let node = network.node(&format!("{}:{}", receiver.instance, receiver.pin))?;
        let farads = receivers
            .capacitance(&receiver.cell, &receiver.pin, edge, transition)
            .context(|| format!("receiver {} of {}", receiver.instance, case.name))?;
        network.add_capacitance(node, farads)?;
    }
    Ok(network)
}

/// The loaded net with the driver's own output capacitance on its driver node, as OpenSTA adds
/// it; only a three-state output has one. The table lookups and the current source take this
/// net, because the load index holds the pin; a transistor-level driver takes the net without it.
pub fn driven(mut network: Network, arc: &DriverArc, output_edge: Edge) -> Result<Network> {
    let own = arc.own_capacitance(output_edge);
    if own > 0.0 {
        network.add_capacitance(network.driver(), own)?;
    }
    Ok(network)
}

/// Every receiver at the case's own input transition, as a first guess of the pins' transitions.
pub fn first_guess(case: &NetCase) -> Vec<f64> {
    vec![case.transition_ps * 1e-12; case.receivers.len()]
}

/// Rounds of the receivers' transitions before the model of an edge fails.
pub const RECEIVER_ROUNDS: usize = 10;
/// The receivers' transitions settle when none moves by more than this share.
pub const RECEIVER_TOLERANCE: f64 = 0.01;

/// The network merged into its driver node, every pin named on it.
pub fn lumped(network: &Network) -> Result<Network> {
    let names = network.names().to_vec();
    let driver = network.driver();
    let mut capacitance = vec![0.0; names.len()];
    capacitance[driver] = network.total_capacitance();
    // Pins other than the driver's hang from it by a resistance of no consequence, with no capacitance.
    let resistors = (0..names.len()).filter(|&node| node != driver).map(|node| (driver, node, LUMPED_LINK)).collect();
    Network::new(names, capacitance, resistors, driver)
}

/// Resistance that ties a lumped net's pins to its driver node; with no capacitance on them it
/// carries no current.
pub const LUMPED_LINK: f64 = 1.0;

// OUR MODEL OF ONE EDGE

#[derive(Debug, Clone, PartialEq)]
pub struct PinTiming {
    pub pin: String,
    pub delay: f64,
    pub transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Modelled {
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub reduced: reduce::Reduced,
    /// Ceff of the delay, and the driver pin's delay and transition from the tables at it.
    pub ceff: f64,
    pub delay: f64,
    pub transition: f64,
    /// The ramp sources of a Ceff model.
    pub drive: Option<Drive>,
    /// The driver pin as the model's response of the whole net gives it.
    pub driver_pin: PinTiming,
    pub loads: Vec<PinTiming>,
    /// The transitions at which the receivers were loaded.
    pub receiver_transitions: Vec<f64>,
    /// The driver's own output capacitance, which `reduced` holds on its driver node and `ceff` holds.
    pub own_capacitance: f64,
}

impl Modelled {
    /// The reduced net and Ceff that the driver's transistor netlist drives in the playback runs.
    /// Take the driver's own output capacitance off both, because the netlist holds the pin already.
    pub fn playback(&self) -> Result<(reduce::Reduced, f64)> {
        let own = self.own_capacitance;
        let mut reduced = self.reduced.clone();
        let near = reduced.capacitance[0] - own;
        let ceff = self.ceff - own;
        // A pin larger than the driver node or Ceff was never put on them.
        if near < -1e-6 * own || ceff <= 0.0 {
            fail!(
                "the driver's own {} F is more than the reduced net's driver node ({} F) or Ceff ({} F) holds",
                own,
                reduced.capacitance[0],
                self.ceff
            );
        }
        reduced.capacitance[0] = near.max(0.0);
        Ok((reduced, ceff))
    }
}

/// Our timing of one input edge of a case: the reduced net, the driver model, and the response
/// of the whole net to it at every receiver pin. The current source model needs its table.
/// Each receiver is loaded at the transition the model gives its pin, from rounds that start at
/// the case's input transition.
#[allow(clippy::too_many_arguments)]
pub fn model_edge(
    case: &NetCase,
    net: &spef::Net,
    arc: &DriverArc,
    receivers: &dyn ReceiverLoads,
    input_edge: Edge,
    model: Model,
    thresholds: &crate::measure::Thresholds,
    table: Option<&current::CurrentTable>,
) -> Result<Modelled> {
    let mut transitions = first_guess(case);
    for _ in 0..RECEIVER_ROUNDS {
        let modelled = model_edge_at(case, net, arc, receivers, input_edge, model, thresholds, table, &transitions)?;
        let found: Vec<f64> = modelled.loads.iter().map(|pin| pin.transition).collect();
        let settled = found.iter().zip(&transitions).all(|(new, old)| ((new - old) / old).abs() <= RECEIVER_TOLERANCE);
        if settled {
            return Ok(Modelled { receiver_transitions: transitions, ..modelled });
        }
        transitions = found;
    }
    fail!(
        "the receivers' transitions of {} did not settle within {RECEIVER_ROUNDS} rounds (last {transitions:?})",
        case.name
    )
}

#[allow(clippy::too_many_arguments)]
fn model_edge_at(
    case: &NetCase,
    net: &spef::Net,
    arc: &DriverArc,
    receivers: &dyn ReceiverLoads,
    input_edge: Edge,
    model: Model,
    thresholds: &crate::measure::Thresholds,
    table: Option<&current::CurrentTable>,
    transitions: &[f64],
) -> Result<Modelled> {
    if model == Model::Current {
        let Some(table) = table else {
            fail!("the current source model of {} has no table", case.name);
        };
        return model_current(case, net, arc, receivers, input_edge, thresholds, table, transitions);
    }
    let output_edge = arc.output_edge(input_edge);
    let network = driven(loaded(case, net, receivers, output_edge, transitions)?, arc, output_edge)?;
    let reduced = reduce::reduce(&network)?;
    let shares = Shares::new(output_edge, thresholds.output(output_edge), thresholds.slew(output_edge))?;
    let input_transition = case.transition_ps * 1e-12;
    let drive = driver::drive(model, arc.tables(output_edge), input_transition, &reduced.network()?, shares)?;
    // A lumped net is one node, so every pin follows the driver pin.
    let network = if reduced.is_lumped() { lumped(&network)? } else { network };
    let waveform = Waveform::new(&network, &drive, shares)?;

    let slowest = network.elmore()?.into_iter().fold(0.0, f64::max);
    let until = drive.head.source.start + drive.head.source.duration + 40.0 * (slowest + drive.transition) + 1e-9;
    let from = drive.head.source.start;
    let timing = |pin: String| -> Result<PinTiming> {
        let node = network.node(&pin)?;
        let lower = waveform.crossing(node, shares.lower, from, until)?;
        let middle = waveform.crossing(node, shares.delay, from, until)?;
        let upper = waveform.crossing(node, shares.upper, from, until)?;
        Ok(PinTiming { pin, delay: middle, transition: upper - lower })
    };
    let driver_pin = timing(case.driver_pin())?;
    let loads = case.receiver_pins().into_iter().map(timing).collect::<Result<Vec<_>>>()?;
    Ok(Modelled {
        input_edge,
        output_edge,
        reduced,
        ceff: drive.head.capacitance,
        delay: drive.delay,
        transition: drive.transition,
        drive: Some(drive),
        driver_pin,
        loads,
        receiver_transitions: transitions.to_vec(),
        own_capacitance: arc.own_capacitance(output_edge),
    })
}

/// Share of the swing at which a current-source solve stops: past the upper slew threshold.
pub const SOLVE_SHARE: f64 = 0.9;

/// The current source model of one edge. Ceff by charge: Ceff at the delay threshold holds the
/// charge that the source has delivered into the reduced net when its driver pin reaches that
/// threshold. A source that drives both alike needs no loop for it, and the study found Ceff
/// within 2.5% of the delay into the reduced net this way, against 6.7% for a loop that took the
/// time at which the source brings Ceff itself to the threshold (design review R51). Every pin
/// comes from the source's solve of the whole net.
#[allow(clippy::too_many_arguments)]
fn model_current(
    case: &NetCase,
    net: &spef::Net,
    arc: &DriverArc,
    receivers: &dyn ReceiverLoads,
    input_edge: Edge,
    thresholds: &crate::measure::Thresholds,
    table: &current::CurrentTable,
    transitions: &[f64],
) -> Result<Modelled> {
    let output_edge = arc.output_edge(input_edge);
    if table.output_edge != output_edge {
        fail!("the current table of {} is for a {} output", case.name, table.output_edge.word());
    }
    let network = driven(loaded(case, net, receivers, output_edge, transitions)?, arc, output_edge)?;
    let reduced = reduce::reduce(&network)?;
    let shares = Shares::new(output_edge, thresholds.output(output_edge), thresholds.slew(output_edge))?;
    let input_transition = case.transition_ps * 1e-12;
    let tables = arc.tables(output_edge);
    let rest = match output_edge {
        Edge::Rise => 0.0,
        Edge::Fall => table.vdd,
    };
    let volts = |share: f64| match output_edge {
        Edge::Rise => share * table.vdd,
        Edge::Fall => (1.0 - share) * table.vdd,
    };

    // Ceff by charge
    let load = reduced.network()?;
    let into_load = current::simulate(&load, table, SOLVE_SHARE)?;
    let ceff = if reduced.is_lumped() {
        load.total_capacitance()
    } else {
        let crossed = into_load.crossing(0, volts(shares.delay), f64::NEG_INFINITY)?;
        let charge: f64 = load
            .capacitances()
            .iter()
            .enumerate()
            .map(|(node, farads)| farads * (into_load.voltage(node, crossed) - rest))
            .sum();
        charge / (volts(shares.delay) - rest)
    };

    // Every pin
    // Each receiver's capacitance follows its charge from one recorded share of the swing to
    // the next, from the first share's on, in place of its charge to the delay threshold.
    let mut capacitance = network.capacitances().to_vec();
    let mut switches = Vec::new();
    for (receiver, &transition) in case.receivers.iter().zip(transitions) {
        let node = network.node(&format!("{}:{}", receiver.instance, receiver.pin))?;
        let linear = receivers.capacitance(&receiver.cell, &receiver.pin, output_edge, transition)?;
        let curve = receivers.charges(&receiver.cell, &receiver.pin, output_edge, transition)?;
        let mut steps = Vec::new();
        let mut before = (0.0, 0.0);
        for &(share, charge) in &curve {
            steps.push((before.0, (charge - before.1) / ((share - before.0) * table.vdd)));
            before = (share, charge);
        }
        capacitance[node] += steps[0].1 - linear;
        for pair in steps.windows(2) {
            switches.push(current::Switch { node, volts: volts(pair[1].0), added: pair[1].1 - pair[0].1 });
        }
    }
    let whole_network =
        Network::new(network.names().to_vec(), capacitance, network.resistors().to_vec(), network.driver())?;
    let whole = current::simulate_with(&whole_network, table, SOLVE_SHARE, &switches)?;
    let input = crate::nets::reference::RAMP_START
        + crate::waveform::Waveform::fixed().crossing(
            thresholds,
            input_transition,
            input_edge,
            thresholds.input(input_edge),
        );
    let timing = |pin: String| -> Result<PinTiming> {
        let node = network.node(&pin)?;
        let lower = whole.crossing(node, volts(shares.lower), f64::NEG_INFINITY)?;
        let middle = whole.crossing(node, volts(shares.delay), f64::NEG_INFINITY)?;
        let upper = whole.crossing(node, volts(shares.upper), f64::NEG_INFINITY)?;
        Ok(PinTiming { pin, delay: middle - input, transition: upper - lower })
    };
    let driver_pin = timing(case.driver_pin())?;
    let loads = case.receiver_pins().into_iter().map(timing).collect::<Result<Vec<_>>>()?;
    Ok(Modelled {
        input_edge,
        output_edge,
        reduced,
        ceff,
        delay: tables.delay.lookup(input_transition, ceff)?,
        transition: tables.transition.lookup(input_transition, ceff)?,
        drive: None,
        driver_pin,
        loads,
        receiver_transitions: transitions.to_vec(),
        own_capacitance: arc.own_capacitance(output_edge),
    })
}

// RATIOS

/// Error over the larger of 5% of the reference and 2 ps.
pub fn ratio(value: f64, reference: f64) -> f64 {
    (value - reference).abs() / (0.05 * reference.abs()).max(2e-12)
}

/// The three figures of one case and edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ratios {
    pub load_pin: f64,
    pub pi_tree: f64,
    pub ceff_pi: f64,
}

impl Ratios {
    pub fn worst(&self) -> f64 {
        self.load_pin.max(self.pi_tree).max(self.ceff_pi)
    }
}

pub fn ratios(modelled: &Modelled, measured: &reference::Measured) -> Result<Ratios> {
    if modelled.loads.len() != measured.loads.len() {
        fail!("{} modelled pins against {} measured", modelled.loads.len(), measured.loads.len());
    }
    let load_pin = modelled
        .loads
        .iter()
        .zip(&measured.loads)
        .map(|(ours, direct)| ratio(ours.delay, direct.delay))
        .fold(0.0, f64::max);
    let figures = Ratios {
        load_pin,
        pi_tree: ratio(measured.pi.delay, measured.driver.delay),
        ceff_pi: ratio(measured.ceff.delay, measured.pi.delay),
    };
    if !(figures.load_pin.is_finite() && figures.pi_tree.is_finite() && figures.ceff_pi.is_finite()) {
        fail!("a ratio is not finite: {figures:?}");
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_ratio_is_over_five_percent_or_two_picoseconds() {
        assert!((ratio(105e-12, 100e-12) - 1.0).abs() < 1e-9);
        assert!((ratio(12e-12, 10e-12) - 1.0).abs() < 1e-9);
        assert!(ratio(105.1e-12, 100e-12) > 1.0);
        assert!(ratio(12.01e-12, 10e-12) > 1.0);
        assert!((ratio(95e-12, 100e-12) - 1.0).abs() < 1e-9);
    }

    #[test]
    fn the_worst_ratio_is_found_in_any_order() {
        let orders = [(0.2, 0.9, 0.5), (0.9, 0.5, 0.2), (0.5, 0.2, 0.9)];
        for (load_pin, pi_tree, ceff_pi) in orders {
            assert_eq!(Ratios { load_pin, pi_tree, ceff_pi }.worst(), 0.9);
        }
    }
}
