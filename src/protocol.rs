use serde::{Deserialize, Serialize};

use crate::model::Edge;

/// One simulation: the exact ordered commands and what to read back.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub commands: Vec<String>,
    /// End of the transient, checked against the time vector; None for an operating point.
    pub stop: Option<f64>,
    pub probes: Vec<Probe>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub enum Probe {
    /// Every crossing of each level, in volts.
    Crossings { vector: String, levels: Vec<f64> },
    /// Time integral of a vector between two times.
    Integral { vector: String, from: f64, to: f64 },
    /// A vector's value at a time (an operating point has one value).
    Value { vector: String, time: f64 },
    /// Last time at which a vector's magnitude falls to a share of its magnitude at `time`.
    Release { vector: String, time: f64, share: f64 },
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Crossing {
    pub time: f64,
    pub edge: Edge,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub enum Reading {
    Crossings(Vec<Vec<Crossing>>),
    Number(f64),
    /// A release that the waveform does not reach.
    Missing,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Observation {
    pub readings: Vec<Reading>,
    pub time_points: usize,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub enum Request {
    Load {
        deck: Vec<String>,
    },
    Run(Point),
    /// ngspice's own statistics of the circuit, named as `rusage` takes them.
    Statistics {
        names: Vec<String>,
    },
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub enum Reply {
    Loaded {
        version: String,
    },
    Observed(Observation),
    Failed(String),
    /// Lines that ngspice printed.
    Printed(Vec<String>),
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_reply_crosses_the_pipe_to_the_last_bit() {
        // 4.371607993305045e-11 came back one unit in the last place low before the fix.
        let times = [4.371607993305045e-11, 7.300703988052812e-12, 1.2993209552065648e-9];
        let reply = Reply::Observed(Observation {
            readings: vec![
                Reading::Crossings(vec![times.iter().map(|&time| Crossing { time, edge: Edge::Fall }).collect()]),
                Reading::Number(-2.4163319468775384e-15),
                Reading::Missing,
            ],
            time_points: 3,
        });
        let line = serde_json::to_string(&reply).unwrap();
        let Reply::Observed(back) = serde_json::from_str::<Reply>(&line).unwrap() else { panic!("{line}") };
        let Reply::Observed(sent) = reply else { unreachable!() };
        let bits = |observation: &Observation| -> Vec<u64> {
            observation
                .readings
                .iter()
                .flat_map(|reading| match reading {
                    Reading::Crossings(levels) => {
                        levels.iter().flatten().map(|crossing| crossing.time.to_bits()).collect()
                    }
                    Reading::Number(number) => vec![number.to_bits()],
                    Reading::Missing => Vec::new(),
                })
                .collect()
        };
        assert_eq!(bits(&back), bits(&sent));
        assert_eq!(back.readings[2], Reading::Missing);
    }

    #[test]
    fn a_garbled_reply_fails() {
        assert!(serde_json::from_str::<Reply>("{\"Observed\":{\"readings\":[{\"Number\":1.0e-9x}]}}").is_err());
        assert!(serde_json::from_str::<Reply>("").is_err());
    }
}
