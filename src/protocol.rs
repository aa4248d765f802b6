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
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Observation {
    pub readings: Vec<Reading>,
    pub time_points: usize,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub enum Request {
    Load { deck: Vec<String> },
    Run(Point),
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub enum Reply {
    Loaded { version: String },
    Observed(Observation),
    Failed(String),
}
