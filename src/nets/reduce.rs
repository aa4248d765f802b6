use crate::error::{Context, Result};
use crate::rc::{Network, Pi};

/// Resistors from the driver pin that the reduced net keeps as they stand.
pub const KEEP_DEPTH: usize = 2;
/// Resistance of a reduced element that the model lumps, because ngspice takes no 0 ohm resistor.
pub const LUMPED_OHMS: f64 = 1e-3;

/// The net as its driver sees it: every node within KEEP_DEPTH resistors of the driver pin with
/// its own capacitance and the resistors between them, and behind each node at that depth the
/// O'Brien and Savarino pi of the part of the net it leads to. A pi of the whole net misses the
/// driver pin by 14% to 53% where the first segments are a shield themselves (design review
/// R50); keeping one segment held it within 6% and two within 1.2%.
#[derive(Debug, Clone, PartialEq)]
pub struct Reduced {
    /// Node 0 is the driver pin.
    pub capacitance: Vec<f64>,
    pub resistors: Vec<(usize, usize, f64)>,
    /// The net's Elmore delay is below 0.01 ps: all its capacitance sits on the driver pin.
    pub lumped: bool,
}

impl Reduced {
    pub fn total(&self) -> f64 {
        self.capacitance.iter().sum()
    }

    pub fn is_lumped(&self) -> bool {
        self.lumped
    }

    pub fn network(&self) -> Result<Network> {
        if self.lumped {
            return Ok(Network::single(self.total()));
        }
        let names = (0..self.capacitance.len()).map(|node| format!("r{node}")).collect();
        Network::new(names, self.capacitance.clone(), self.resistors.clone(), 0)
    }
}

/// Where the reduced net's nodes come from: kept nodes, and a pi's near and far node per frontier.
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    /// Net node of each kept node; the first is the driver pin.
    pub kept: Vec<usize>,
    /// Each frontier node of the net with the nodes behind it, itself first.
    pub frontier: Vec<Vec<usize>>,
    /// Resistors of the net among kept and frontier nodes, as (reduced node, reduced node, net resistor).
    pub resistors: Vec<(usize, usize, usize)>,
    /// A loop left the driver pin alone with one pi of the whole net, whose near node is tied to it.
    pub whole: bool,
}

impl Shape {
    pub fn nodes(&self) -> usize {
        self.kept.len() + 2 * self.frontier.len()
    }

    /// Every resistor of the reduced net as a pair of its nodes: the kept ones, then one pi a frontier.
    pub fn resistor_pairs(&self) -> Vec<(usize, usize)> {
        let mut pairs: Vec<(usize, usize)> = self.resistors.iter().map(|&(a, b, _)| (a, b)).collect();
        if self.whole {
            pairs.push((0, self.near(0)));
        }
        for index in 0..self.frontier.len() {
            pairs.push((self.near(index), self.far(index)));
        }
        pairs
    }

    fn near(&self, index: usize) -> usize {
        self.kept.len() + 2 * index
    }

    fn far(&self, index: usize) -> usize {
        self.kept.len() + 2 * index + 1
    }
}

/// The shape of a net's reduction from its topology alone, so that a deck holds the same
/// elements whatever values the model gives them. A net where two frontier nodes reach each
/// other behind the kept nodes (a loop) keeps the driver pin alone, with one pi of the whole net.
pub fn shape(network: &Network) -> Shape {
    let count = network.len();
    let driver = network.driver();
    let neighbours = |node: usize| -> Vec<usize> {
        network
            .resistors()
            .iter()
            .filter_map(|&(a, b, _)| {
                if a == node {
                    Some(b)
                } else if b == node {
                    Some(a)
                } else {
                    None
                }
            })
            .collect()
    };

    // Depth by resistor hops
    let mut depth = vec![usize::MAX; count];
    depth[driver] = 0;
    let mut queue = std::collections::VecDeque::from([driver]);
    while let Some(node) = queue.pop_front() {
        for next in neighbours(node) {
            if depth[next] == usize::MAX {
                depth[next] = depth[node] + 1;
                queue.push_back(next);
            }
        }
    }
    let mut kept: Vec<usize> = vec![driver];
    kept.extend((0..count).filter(|&node| node != driver && depth[node] < KEEP_DEPTH));
    let frontier_nodes: Vec<usize> = (0..count).filter(|&node| depth[node] == KEEP_DEPTH).collect();

    // Parts behind each frontier node
    let whole = || Shape {
        kept: vec![driver],
        frontier: vec![(0..count).filter(|&node| node != driver).collect()],
        resistors: Vec::new(),
        whole: true,
    };
    let mut owner: Vec<Option<usize>> = vec![None; count];
    let mut frontier = Vec::new();
    for (index, &start) in frontier_nodes.iter().enumerate() {
        let mut members = Vec::new();
        let mut stack = vec![start];
        while let Some(node) = stack.pop() {
            match owner[node] {
                Some(other) if other == index => continue,
                Some(_) => return whole(),
                None => {}
            }
            owner[node] = Some(index);
            members.push(node);
            for next in neighbours(node) {
                if depth[next] >= KEEP_DEPTH {
                    stack.push(next);
                }
            }
        }
        frontier.push(members);
    }

    // Kept resistors
    let position = |node: usize| -> Option<usize> {
        if let Some(at) = kept.iter().position(|&kept_node| kept_node == node) {
            return Some(at);
        }
        frontier.iter().position(|members| members[0] == node).map(|index| kept.len() + 2 * index)
    };
    let mut resistors = Vec::new();
    for (resistor, &(a, b, _)) in network.resistors().iter().enumerate() {
        let inside = |node: usize| depth[node] < KEEP_DEPTH;
        if !(inside(a) || inside(b)) {
            continue;
        }
        match (position(a), position(b)) {
            (Some(from), Some(to)) => resistors.push((from, to, resistor)),
            _ => return whole(),
        }
    }
    if frontier.is_empty() && kept.len() < count {
        return whole();
    }
    Shape { kept, frontier, resistors, whole: false }
}

/// Reduces a loaded net to its shape's elements. A net whose Elmore delay is below 0.01 ps is
/// one capacitor on the driver pin.
pub fn reduce(network: &Network) -> Result<Reduced> {
    let shape = shape(network);
    let whole = network.pi().context(|| "the pi of the whole net".to_string())?;
    let mut capacitance = vec![0.0; shape.nodes()];
    let mut resistors: Vec<(usize, usize, f64)> =
        shape.resistors.iter().map(|&(a, b, resistor)| (a, b, network.resistors()[resistor].2)).collect();
    if whole.is_lumped() {
        capacitance[0] = network.total_capacitance();
        for index in 0..shape.frontier.len() {
            resistors.push((shape.near(index), shape.far(index), LUMPED_OHMS));
        }
        return Ok(Reduced { capacitance, resistors, lumped: true });
    }

    for (at, &node) in shape.kept.iter().enumerate() {
        capacitance[at] = network.capacitances()[node];
    }
    if shape.whole {
        let (near, far) = (shape.near(0), shape.far(0));
        capacitance[0] = whole.near;
        capacitance[far] = whole.far;
        resistors.push((0, near, LUMPED_OHMS));
        resistors.push((near, far, whole.resistance));
        return Ok(Reduced { capacitance, resistors, lumped: false });
    }
    for (index, members) in shape.frontier.iter().enumerate() {
        let pi = part(network, members)?;
        capacitance[shape.near(index)] = pi.near;
        capacitance[shape.far(index)] = pi.far;
        resistors.push((shape.near(index), shape.far(index), if pi.is_lumped() { LUMPED_OHMS } else { pi.resistance }));
    }
    Ok(Reduced { capacitance, resistors, lumped: false })
}

/// The pi of the part of a net made of `members`, seen from the first of them.
fn part(network: &Network, members: &[usize]) -> Result<Pi> {
    let names: Vec<String> = members.iter().map(|&node| network.names()[node].clone()).collect();
    let capacitance: Vec<f64> = members.iter().map(|&node| network.capacitances()[node]).collect();
    let position = |node: usize| members.iter().position(|&member| member == node);
    let resistors: Vec<(usize, usize, f64)> =
        network.resistors().iter().filter_map(|&(a, b, value)| Some((position(a)?, position(b)?, value))).collect();
    let part = Network::new(names, capacitance, resistors, 0)?;
    part.pi().context(|| format!("the pi behind {}", network.names()[members[0]]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(resistances: &[f64], capacitances: &[f64]) -> Network {
        let names = (0..capacitances.len()).map(|node| format!("n{node}")).collect();
        let resistors = resistances.iter().enumerate().map(|(index, &ohms)| (index, index + 1, ohms)).collect();
        Network::new(names, capacitances.to_vec(), resistors, 0).unwrap()
    }

    #[test]
    fn a_line_keeps_two_segments_and_a_pi_behind_them() {
        // n0 - 10k - n1 - 20k - n2 - 30k - n3, with 1, 2, 3 and 4 fF.
        let network = line(&[10e3, 20e3, 30e3], &[1e-15, 2e-15, 3e-15, 4e-15]);
        let reduced = reduce(&network).unwrap();
        assert_eq!(&reduced.capacitance[..2], &[1e-15, 2e-15]);
        // Behind n2: one segment of 30k into 4 fF with 3 fF at n2, whose pi is the segment itself.
        assert!((reduced.capacitance[2] - 3e-15).abs() < 1e-21, "{reduced:?}");
        assert!((reduced.capacitance[3] - 4e-15).abs() < 1e-21, "{reduced:?}");
        assert_eq!(reduced.resistors[..2], [(0, 1, 10e3), (1, 2, 20e3)]);
        assert!((reduced.resistors[2].2 - 30e3).abs() < 1e-6, "{reduced:?}");
        assert!((reduced.total() - 10e-15).abs() < 1e-21);
        // The reduced net of a line this short has the moments of the line.
        let moments = network.moments().unwrap();
        let kept = reduced.network().unwrap().moments().unwrap();
        for (ours, theirs) in kept.iter().zip(moments) {
            assert!((ours / theirs - 1.0).abs() < 1e-9, "{kept:?} {moments:?}");
        }
    }

    #[test]
    fn a_short_line_is_kept_whole_and_a_loop_takes_the_pi_of_the_whole_net() {
        let short = line(&[10e3], &[1e-15, 2e-15]);
        let reduced = reduce(&short).unwrap();
        assert_eq!(reduced.capacitance, vec![1e-15, 2e-15]);
        assert_eq!(reduced.resistors, vec![(0, 1, 10e3)]);

        // A loop behind the kept nodes: n2 and n3 both at depth 2 and joined.
        let looped = Network::new(
            (0..4).map(|node| format!("n{node}")).collect(),
            vec![1e-15, 2e-15, 3e-15, 4e-15],
            vec![(0, 1, 10e3), (1, 2, 5e3), (1, 3, 7e3), (2, 3, 9e3)],
            0,
        )
        .unwrap();
        let reduced = reduce(&looped).unwrap();
        let whole = looped.pi().unwrap();
        assert_eq!(shape(&looped).kept, vec![0]);
        assert_eq!(reduced.capacitance[0], whole.near);
        assert_eq!(reduced.capacitance[2], whole.far);
        assert_eq!(reduced.resistors, vec![(0, 1, LUMPED_OHMS), (1, 2, whole.resistance)]);
        assert!((reduced.total() - looped.total_capacitance()).abs() < 1e-27);
    }

    #[test]
    fn a_net_below_the_elmore_limit_is_one_capacitor() {
        let short = line(&[1e-3, 1e-3, 1e-3], &[1e-15, 2e-15, 3e-15, 4e-15]);
        let reduced = reduce(&short).unwrap();
        assert!(reduced.is_lumped());
        assert!((reduced.capacitance[0] - 10e-15).abs() < 1e-24);
        assert_eq!(reduced.network().unwrap().len(), 1);
    }
}
