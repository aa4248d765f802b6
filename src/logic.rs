use crate::error::Result;
use crate::fail;
use crate::model::{Edge, Sense, TimingType};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    Low,
    High,
    Floating,
}

/// An output's logic level from two operating points at one input vector: `pulled` with a
/// 100 kohm pull to VDD/2 and `free` with none.
///
/// An output that the pull moves to within 10% of VDD/2 is not driven. Any other output must
/// lie within 10% of a rail without the pull, because a weak stack (the three series pull-ups of
/// o311ai_1 at 1.2 V) sits well inside the swing against 100 kohm.
pub fn classify(pulled: f64, free: f64, vdd: f64) -> Result<Level> {
    if (pulled - vdd / 2.0).abs() <= 0.1 * vdd / 2.0 {
        Ok(Level::Floating)
    } else if free.abs() <= 0.1 * vdd {
        Ok(Level::Low)
    } else if (free - vdd).abs() <= 0.1 * vdd {
        Ok(Level::High)
    } else {
        fail!(
            "an output settles at {free:.4} V without a pull and {pulled:.4} V with one, which is neither a rail nor VDD/2 at {vdd} V"
        )
    }
}

/// Output levels for every input vector; bit k of a row's index is the value of input k.
#[derive(Debug, Clone, PartialEq)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub rows: Vec<Vec<Level>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub timing_type: TimingType,
    /// Input vectors, with the switching input's bit clear, under which the input moves the output.
    pub states: Vec<u32>,
    /// The output edge each state serves in a three-state group, None where a state serves both.
    pub edges: Vec<Option<Edge>>,
}

impl Arc {
    /// States that give this output edge.
    pub fn states_for(&self, edge: Edge) -> Vec<u32> {
        self.states
            .iter()
            .zip(&self.edges)
            .filter(|(_, serves)| serves.is_none_or(|serves| serves == edge))
            .map(|(state, _)| *state)
            .collect()
    }

    /// The input edge that gives this output edge. Both edges of a three-state group come from
    /// one input edge, the rising one where the group is positive_unate.
    pub fn input_edge(&self, output: Edge) -> Edge {
        match (self.timing_type, self.sense) {
            (TimingType::Combinational, sense) => sense.input_edge(output),
            (_, Sense::PositiveUnate) => Edge::Rise,
            (_, Sense::NegativeUnate) => Edge::Fall,
        }
    }
}

impl TruthTable {
    pub fn new(inputs: Vec<String>, outputs: Vec<String>, rows: Vec<Vec<Level>>) -> Result<TruthTable> {
        if rows.len() != 1 << inputs.len() || rows.iter().any(|row| row.len() != outputs.len()) {
            fail!(
                "a truth table of {} inputs and {} outputs needs {} full rows",
                inputs.len(),
                outputs.len(),
                1 << inputs.len()
            );
        }
        Ok(TruthTable { inputs, outputs, rows })
    }

    fn output_index(&self, output: &str) -> Result<usize> {
        match self.outputs.iter().position(|name| name == output) {
            Some(index) => Ok(index),
            None => fail!("no output {output}"),
        }
    }

    /// Liberty function of an output as a sum of products; vectors where it floats are free.
    pub fn function(&self, output: &str) -> Result<String> {
        let column = self.output_index(output)?;
        let ones = self.vectors(column, Level::High);
        let free = self.vectors(column, Level::Floating);
        if ones.is_empty() {
            fail!("output {output} is never high");
        }
        if self.vectors(column, Level::Low).is_empty() {
            fail!("output {output} is never low");
        }
        Ok(sum_of_products(&self.inputs, &ones, &free))
    }

    /// Liberty three_state condition of an output, or None where it is always driven.
    pub fn three_state(&self, output: &str) -> Result<Option<String>> {
        let column = self.output_index(output)?;
        let floating = self.vectors(column, Level::Floating);
        if floating.is_empty() {
            return Ok(None);
        }
        Ok(Some(sum_of_products(&self.inputs, &floating, &[])))
    }

    /// Input vectors under which an output floats.
    pub fn floating(&self, output: &str) -> Result<Vec<u32>> {
        Ok(self.vectors(self.output_index(output)?, Level::Floating))
    }

    fn vectors(&self, column: usize, level: Level) -> Vec<u32> {
        (0..self.rows.len() as u32).filter(|&vector| self.rows[vector as usize][column] == level).collect()
    }

    /// Combinational arcs: one per input, output and sense, with its side states.
    pub fn arcs(&self) -> Vec<Arc> {
        let mut arcs = Vec::new();
        for (column, output) in self.outputs.iter().enumerate() {
            for (bit, input) in self.inputs.iter().enumerate() {
                for sense in [Sense::PositiveUnate, Sense::NegativeUnate] {
                    let states: Vec<u32> = (0..self.rows.len() as u32)
                        .filter(|vector| vector & (1 << bit) == 0)
                        .filter(|&vector| {
                            let low = self.rows[vector as usize][column];
                            let high = self.rows[(vector | 1 << bit) as usize][column];
                            matches!(
                                (low, high, sense),
                                (Level::Low, Level::High, Sense::PositiveUnate)
                                    | (Level::High, Level::Low, Sense::NegativeUnate)
                            )
                        })
                        .collect();
                    if !states.is_empty() {
                        let edges = vec![None; states.len()];
                        arcs.push(Arc {
                            input: input.clone(),
                            output: output.clone(),
                            sense,
                            timing_type: TimingType::Combinational,
                            states,
                            edges,
                        });
                    }
                }
            }
        }
        arcs
    }

    /// Three-state arcs: for each input that switches an output between driven and floating, an
    /// enable group and a disable group. A state's output edge is the driven level it enables to
    /// (cell_rise is Z to 1) or disables from (cell_rise is 0 to Z), as Liberty has it.
    pub fn three_state_arcs(&self) -> Result<Vec<Arc>> {
        let mut arcs = Vec::new();
        for (column, output) in self.outputs.iter().enumerate() {
            for (bit, input) in self.inputs.iter().enumerate() {
                let mut states = Vec::new();
                let mut levels = Vec::new();
                let mut floats_high = Vec::new();
                for vector in (0..self.rows.len() as u32).filter(|vector| vector & (1 << bit) == 0) {
                    let low = self.rows[vector as usize][column];
                    let high = self.rows[(vector | 1 << bit) as usize][column];
                    let (driven, floating_when_high) = match (low, high) {
                        (Level::Floating, Level::Floating) => continue,
                        (Level::Floating, driven) => (driven, false),
                        (driven, Level::Floating) => (driven, true),
                        _ => continue,
                    };
                    states.push(vector);
                    levels.push(driven);
                    floats_high.push(floating_when_high);
                }
                if states.is_empty() {
                    continue;
                }
                if floats_high.iter().any(|&high| high != floats_high[0]) {
                    fail!("{input} of {output} disables it from both of its levels, which UPTIC does not handle");
                }
                let edge_of = |level: &Level, enable: bool| match (level, enable) {
                    (Level::High, true) | (Level::Low, false) => Some(Edge::Rise),
                    _ => Some(Edge::Fall),
                };
                // Where the output floats with the input high, a falling input enables it.
                let (enable_sense, disable_sense) = if floats_high[0] {
                    (Sense::NegativeUnate, Sense::PositiveUnate)
                } else {
                    (Sense::PositiveUnate, Sense::NegativeUnate)
                };
                for (timing_type, sense, enable) in [
                    (TimingType::ThreeStateEnable, enable_sense, true),
                    (TimingType::ThreeStateDisable, disable_sense, false),
                ] {
                    arcs.push(Arc {
                        input: input.clone(),
                        output: output.clone(),
                        sense,
                        timing_type,
                        states: states.clone(),
                        edges: levels.iter().map(|level| edge_of(level, enable)).collect(),
                    });
                }
            }
        }
        Ok(arcs)
    }
}

// SUM OF PRODUCTS

/// An implicant: `care` bits must equal `value`, the others are free.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct Implicant {
    care: u32,
    value: u32,
}

impl Implicant {
    fn covers(&self, vector: u32) -> bool {
        vector & self.care == self.value
    }
}

/// Minimal-looking sum of products by Quine-McCluskey with a greedy cover.
pub fn sum_of_products(inputs: &[String], ones: &[u32], free: &[u32]) -> String {
    let all = (1u32 << inputs.len()) - 1;
    let mut current: Vec<Implicant> =
        ones.iter().chain(free).map(|&vector| Implicant { care: all, value: vector }).collect();
    current.sort();
    current.dedup();
    let mut primes: Vec<Implicant> = Vec::new();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next = Vec::new();
        for i in 0..current.len() {
            for j in i + 1..current.len() {
                let (a, b) = (current[i], current[j]);
                let difference = a.value ^ b.value;
                if a.care == b.care && difference.count_ones() == 1 {
                    next.push(Implicant { care: a.care & !difference, value: a.value & !difference });
                    merged[i] = true;
                    merged[j] = true;
                }
            }
        }
        for (i, implicant) in current.iter().enumerate() {
            if !merged[i] && !primes.contains(implicant) {
                primes.push(*implicant);
            }
        }
        next.sort();
        next.dedup();
        current = next;
    }

    // COVER
    let mut left: Vec<u32> = ones.to_vec();
    let mut chosen: Vec<Implicant> = Vec::new();
    while !left.is_empty() {
        let essential = left.iter().find_map(|&vector| {
            let covering: Vec<&Implicant> = primes.iter().filter(|prime| prime.covers(vector)).collect();
            (covering.len() == 1).then(|| *covering[0])
        });
        let pick = essential.unwrap_or_else(|| {
            *primes
                .iter()
                .max_by_key(|prime| {
                    let count = left.iter().filter(|&&vector| prime.covers(vector)).count();
                    (count, std::cmp::Reverse(prime.care.count_ones()), std::cmp::Reverse(prime.value))
                })
                .unwrap()
        });
        chosen.push(pick);
        primes.retain(|prime| *prime != pick);
        left.retain(|&vector| !pick.covers(vector));
    }
    // Terms in input order: fewer literals first, then by the inputs they name.
    let literals = |implicant: &Implicant| -> Vec<(u32, bool)> {
        (0..inputs.len() as u32)
            .filter(|bit| implicant.care & (1 << bit) != 0)
            .map(|bit| (bit, implicant.value & (1 << bit) == 0))
            .collect()
    };
    chosen.sort_by_key(|implicant| (implicant.care.count_ones(), literals(implicant)));

    let terms: Vec<String> = chosen
        .iter()
        .map(|implicant| {
            let literals: Vec<String> =
                (0..inputs.len())
                    .filter(|bit| implicant.care & (1 << bit) != 0)
                    .map(|bit| {
                        if implicant.value & (1 << bit) != 0 {
                            inputs[bit].clone()
                        } else {
                            format!("!{}", inputs[bit])
                        }
                    })
                    .collect();
            match literals.len() {
                0 => "1".to_string(),
                1 => literals[0].clone(),
                _ if chosen.len() == 1 => literals.join("&"),
                _ => format!("({})", literals.join("&")),
            }
        })
        .collect();
    terms.join(" | ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use Level::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn classify_levels_and_limits() {
        // Driven levels are judged without the pull, just inside and past 10% of a rail.
        assert_eq!(classify(0.5, 0.17, 1.8).unwrap(), Low);
        assert!(classify(0.5, 0.19, 1.8).is_err());
        assert_eq!(classify(1.2, 1.63, 1.8).unwrap(), High);
        assert!(classify(1.2, 1.61, 1.8).is_err());
        // A weak pull-up that the pull drags to 85% of the supply is still high.
        assert_eq!(classify(1.02, 1.199, 1.2).unwrap(), High);
        // Floating is judged with the pull, just inside and past 10% of VDD/2.
        assert_eq!(classify(0.9, 0.3, 1.8).unwrap(), Floating);
        assert_eq!(classify(0.99, 1.7, 1.8).unwrap(), Floating);
        assert_eq!(classify(0.81, 0.0, 1.8).unwrap(), Floating);
        assert_eq!(classify(1.00, 1.7, 1.8).unwrap(), High);
        assert_eq!(classify(0.79, 0.05, 1.8).unwrap(), Low);
        assert!(classify(f64::NAN, f64::NAN, 1.8).is_err());
    }

    #[test]
    fn inverter_function_and_arc() {
        let table = TruthTable::new(names(&["A"]), names(&["Y"]), vec![vec![High], vec![Low]]).unwrap();
        assert_eq!(table.function("Y").unwrap(), "!A");
        assert_eq!(table.three_state("Y").unwrap(), None);
        let arcs = table.arcs();
        assert_eq!(arcs.len(), 1);
        assert_eq!(arcs[0].sense, Sense::NegativeUnate);
        assert_eq!(arcs[0].states, vec![0]);
    }

    #[test]
    fn nand_function_and_side_states() {
        let rows = vec![vec![High], vec![High], vec![High], vec![Low]];
        let table = TruthTable::new(names(&["A", "B"]), names(&["Y"]), rows).unwrap();
        assert_eq!(table.function("Y").unwrap(), "!A | !B");
        let arcs = table.arcs();
        assert_eq!(arcs.len(), 2);
        assert_eq!((arcs[0].input.as_str(), arcs[0].states.clone()), ("A", vec![2]));
        assert_eq!((arcs[1].input.as_str(), arcs[1].states.clone()), ("B", vec![1]));
    }

    #[test]
    fn xor_gives_both_senses_on_each_input() {
        let rows = vec![vec![Low], vec![High], vec![High], vec![Low]];
        let table = TruthTable::new(names(&["A", "B"]), names(&["X"]), rows).unwrap();
        assert_eq!(table.function("X").unwrap(), "(A&!B) | (!A&B)");
        let senses: Vec<(String, Sense, Vec<u32>)> =
            table.arcs().into_iter().map(|arc| (arc.input, arc.sense, arc.states)).collect();
        assert_eq!(
            senses,
            vec![
                ("A".to_string(), Sense::PositiveUnate, vec![0]),
                ("A".to_string(), Sense::NegativeUnate, vec![2]),
                ("B".to_string(), Sense::PositiveUnate, vec![0]),
                ("B".to_string(), Sense::NegativeUnate, vec![1]),
            ]
        );
    }

    #[test]
    fn three_state_output_gives_its_condition() {
        // Z = !A while TE_B is low, floating while it is high.
        let rows = vec![vec![High], vec![Low], vec![Floating], vec![Floating]];
        let table = TruthTable::new(names(&["A", "TE_B"]), names(&["Z"]), rows).unwrap();
        assert_eq!(table.function("Z").unwrap(), "!A");
        assert_eq!(table.three_state("Z").unwrap().as_deref(), Some("TE_B"));
    }

    #[test]
    fn three_state_groups_pair_each_state_with_its_edge() {
        // Z = A while TE_B is low: A low disables from 0 (cell_rise) and enables to 0 (cell_fall).
        let rows = vec![vec![Low], vec![High], vec![Floating], vec![Floating]];
        let table = TruthTable::new(names(&["A", "TE_B"]), names(&["Z"]), rows).unwrap();
        assert_eq!(table.arcs().len(), 1);
        let arcs = table.three_state_arcs().unwrap();
        assert_eq!(arcs.len(), 2);
        let (enable, disable) = (&arcs[0], &arcs[1]);
        assert_eq!((enable.timing_type, enable.sense), (TimingType::ThreeStateEnable, Sense::NegativeUnate));
        assert_eq!((disable.timing_type, disable.sense), (TimingType::ThreeStateDisable, Sense::PositiveUnate));
        assert_eq!(enable.states_for(Edge::Rise), vec![1]);
        assert_eq!(enable.states_for(Edge::Fall), vec![0]);
        assert_eq!(disable.states_for(Edge::Rise), vec![0]);
        assert_eq!(disable.states_for(Edge::Fall), vec![1]);
        assert_eq!(enable.input_edge(Edge::Rise), Edge::Fall);
        assert_eq!(enable.input_edge(Edge::Fall), Edge::Fall);
        assert_eq!(disable.input_edge(Edge::Fall), Edge::Rise);
    }

    #[test]
    fn an_active_high_enable_gives_the_other_senses() {
        // Z = !A while EN is high, floating while it is low.
        let rows = vec![vec![Floating], vec![Floating], vec![High], vec![Low]];
        let table = TruthTable::new(names(&["A", "EN"]), names(&["Z"]), rows).unwrap();
        let arcs = table.three_state_arcs().unwrap();
        assert_eq!(arcs[0].sense, Sense::PositiveUnate);
        assert_eq!(arcs[1].sense, Sense::NegativeUnate);
        assert_eq!(arcs[0].states_for(Edge::Rise), vec![0]);
        assert_eq!(arcs[0].input_edge(Edge::Fall), Edge::Rise);
    }

    #[test]
    fn a_control_that_floats_the_output_from_both_sides_fails() {
        // B floats Z when high with A low, and when low with A high.
        let rows = vec![vec![Low], vec![Floating], vec![Floating], vec![High]];
        let table = TruthTable::new(names(&["A", "B"]), names(&["Z"]), rows).unwrap();
        assert!(table.three_state_arcs().is_err());
    }

    #[test]
    fn a_combinational_table_has_no_three_state_arcs() {
        let rows = vec![vec![High], vec![High], vec![High], vec![Low]];
        let table = TruthTable::new(names(&["A", "B"]), names(&["Y"]), rows).unwrap();
        assert!(table.three_state_arcs().unwrap().is_empty());
    }

    #[test]
    fn majority_is_three_products() {
        let ones: Vec<u32> = (0..8).filter(|vector: &u32| vector.count_ones() >= 2).collect();
        assert_eq!(sum_of_products(&names(&["A", "B", "CIN"]), &ones, &[]), "(A&B) | (A&CIN) | (B&CIN)");
    }

    #[test]
    fn short_table_fails() {
        assert!(TruthTable::new(names(&["A", "B"]), names(&["Y"]), vec![vec![High]; 3]).is_err());
    }

    #[test]
    fn constant_output_fails() {
        let table = TruthTable::new(names(&["A"]), names(&["Y"]), vec![vec![High], vec![High]]).unwrap();
        assert!(table.function("Y").is_err());
    }
}
