use serde::{Deserialize, Serialize};

use crate::liberty::table::Table;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize, PartialOrd, Ord)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }

    /// The input edge that gives this output edge.
    pub fn input_edge(self, output: Edge) -> Edge {
        match self {
            Sense::PositiveUnate => output,
            Sense::NegativeUnate => output.opposite(),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum TimingType {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
}

impl TimingType {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
        }
    }
}

/// Operating point and header of one written library. Times in ns, capacitances in pF.
#[derive(Debug, Clone)]
pub struct LibraryModel {
    pub name: String,
    pub command: String,
    /// Header attributes copied by name from the kit header, in this order.
    pub header: Vec<(String, HeaderValue)>,
    pub corner: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub default_max_transition: f64,
    /// The input edge of every table, written as `normalized_driver_waveform` and named on every cell.
    pub driver_waveform: DriverWaveform,
    pub cells: Vec<CellModel>,
}

/// A normalized driver waveform in library units: the time at which an input of each
/// transition reaches each share of the swing.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    pub transitions: Vec<f64>,
    pub shares: Vec<f64>,
    pub times: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum HeaderValue {
    /// `name : value ;`, written as the kit has it, quoted or bare.
    Simple(String),
    /// `name (a, b) ;`
    Complex(Vec<String>),
}

#[derive(Debug, Clone)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<PinModel>,
}

#[derive(Debug, Clone)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone)]
pub struct PinModel {
    pub name: String,
    pub direction: Direction,
    pub capacitance: Option<PinCapacitance>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub timing: Vec<TimingModel>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

impl PinCapacitance {
    pub fn capacitance(&self) -> f64 {
        self.rise.max(self.fall)
    }
}

#[derive(Debug, Clone)]
pub struct TimingModel {
    pub related_pin: String,
    pub sense: Sense,
    pub timing_type: TimingType,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}
