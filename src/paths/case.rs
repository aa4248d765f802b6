use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::error::{Context, Result};
use crate::fail;

/// Input port of every path case.
pub const INPUT: &str = "in";
/// Output port of every path case.
pub const OUTPUT: &str = "out";

/// One path case: stages in order from the input port to the output port, and the off-path
/// receivers on the stages' nets. Stage k drives net n{k}, the last stage drives the output
/// port's net, and the input port's net feeds the first stage. Every side input of an instance
/// is a port of its own, named INSTANCE_PIN.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathCase {
    pub name: String,
    pub corner: String,
    /// Liberty transition of the input port's ramp, in ps.
    pub transition_ps: f64,
    /// Capacitance on the output port, in fF.
    pub load_ff: f64,
    #[serde(rename = "stage")]
    pub stages: Vec<Stage>,
    #[serde(rename = "receiver", default)]
    pub receivers: Vec<Receiver>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub cell: String,
    pub instance: String,
    pub input: String,
    pub output: String,
    /// Every side state under which the input moves the output, as levels of the other
    /// inputs, true for VDD. A cell with no other input has one empty state.
    pub states: Vec<BTreeMap<String, bool>>,
}

/// A receiver off the path, held in one side state that lets its pin move its outputs.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Receiver {
    pub cell: String,
    pub instance: String,
    pub pin: String,
    /// The net it receives, by name.
    pub net: String,
    #[serde(default)]
    pub side: BTreeMap<String, bool>,
    /// Capacitance on each of its outputs, in fF; the characterisation's idle load when absent.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub load_ff: Option<f64>,
}

impl PathCase {
    pub fn parse(text: &str, source: &str) -> Result<PathCase> {
        let case: PathCase = toml::from_str(text).context(|| format!("reading path case {source}"))?;
        if !(case.transition_ps.is_finite() && case.transition_ps > 0.0) {
            fail!("path case {source}: transition_ps {} is not positive", case.transition_ps);
        }
        // A port at the far end of a net needs no load of its own.
        if !(case.load_ff.is_finite() && case.load_ff >= 0.0) {
            fail!("path case {source}: load_ff {} is negative", case.load_ff);
        }
        if case.stages.is_empty() {
            fail!("path case {source} has no stage");
        }
        let mut instances: Vec<&str> = Vec::new();
        for name in case.stages.iter().map(|stage| &stage.instance).chain(case.receivers.iter().map(|r| &r.instance)) {
            if instances.contains(&name.as_str()) {
                fail!("path case {source} names instance {name} twice");
            }
            instances.push(name);
        }
        for stage in &case.stages {
            if stage.states.is_empty() {
                fail!("path case {source}: stage {} has no side state", stage.instance);
            }
            let pins: Vec<&String> = stage.states[0].keys().collect();
            if stage.states.iter().any(|state| state.keys().collect::<Vec<_>>() != pins) {
                fail!("path case {source}: the side states of stage {} hold different pins", stage.instance);
            }
            if pins.iter().any(|pin| **pin == stage.input) {
                fail!("path case {source}: stage {} holds its own input {} as a side pin", stage.instance, stage.input);
            }
        }
        let nets = case.path_nets();
        for receiver in &case.receivers {
            if !nets[1..].contains(&receiver.net) {
                fail!(
                    "path case {source}: receiver {} is on {}, which no stage drives",
                    receiver.instance,
                    receiver.net
                );
            }
            if let Some(load) = receiver.load_ff {
                if !(load.is_finite() && load > 0.0) {
                    fail!("path case {source}: receiver {} has a load of {load} fF", receiver.instance);
                }
            }
        }
        Ok(case)
    }

    pub fn read(path: &Path) -> Result<PathCase> {
        let text = std::fs::read_to_string(path).context(|| format!("reading {}", path.display()))?;
        PathCase::parse(&text, &path.display().to_string())
    }

    /// The nets along the path: the input port's, then each stage's output net.
    pub fn path_nets(&self) -> Vec<String> {
        let mut nets = vec![INPUT.to_string()];
        for number in 1..=self.stages.len() {
            nets.push(if number == self.stages.len() { OUTPUT.to_string() } else { format!("n{number}") });
        }
        nets
    }

    /// The off-path receivers on a net, in the case's order.
    pub fn receivers_on(&self, net: &str) -> Vec<&Receiver> {
        self.receivers.iter().filter(|receiver| receiver.net == net).collect()
    }

    /// Every combination of the stages' side states, the first stage's state varying slowest.
    pub fn combinations(&self) -> Vec<Vec<usize>> {
        let mut combinations = vec![Vec::new()];
        for stage in &self.stages {
            combinations = combinations
                .into_iter()
                .flat_map(|head| {
                    (0..stage.states.len()).map(move |state| {
                        let mut next = head.clone();
                        next.push(state);
                        next
                    })
                })
                .collect();
        }
        combinations
    }

    /// The path's side ports: each stage side pin and each receiver side pin, as INSTANCE_PIN.
    pub fn side_ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = Vec::new();
        for stage in &self.stages {
            ports.extend(stage.states[0].keys().map(|pin| side_port(&stage.instance, pin)));
        }
        for receiver in &self.receivers {
            ports.extend(receiver.side.keys().map(|pin| side_port(&receiver.instance, pin)));
        }
        ports
    }
}

pub fn side_port(instance: &str, pin: &str) -> String {
    format!("{instance}_{pin}")
}

/// Files of one case, beside each other: NAME.toml, NAME.v, NAME.spef and NAME.sdc.
pub fn sibling(case_file: &Path, extension: &str) -> PathBuf {
    case_file.with_extension(extension)
}

/// The case files of one corner's folder, sorted by name; an empty or missing folder fails.
pub fn case_files(folder: &Path) -> Result<Vec<PathBuf>> {
    crate::nets::case::toml_files(folder, "path case")
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASE: &str = r#"
name = "mux_select"
corner = "tt_025C_1v20"
transition_ps = 300.0
load_ff = 2.0

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage1"
input = "A"
output = "Y"
states = [{}]

[[stage]]
cell = "sky130_fd_sc_hd__mux2i_1"
instance = "stage2"
input = "S"
output = "Y"
states = [{ A0 = false, A1 = true }, { A0 = true, A1 = false }]

[[stage]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "stage3"
input = "A"
output = "Y"
states = [{ B = true }]

[[receiver]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "fanout1_1"
pin = "A"
net = "n1"
side = { B = true }
load_ff = 80.0
"#;

    #[test]
    fn a_case_reads_its_stages_nets_and_ports() {
        let case = PathCase::parse(CASE, "test").unwrap();
        assert_eq!(case.path_nets(), ["in", "n1", "n2", "out"]);
        assert_eq!(case.receivers_on("n1").len(), 1);
        assert!(case.receivers_on("n2").is_empty());
        assert_eq!(case.side_ports(), ["stage2_A0", "stage2_A1", "stage3_B", "fanout1_1_B"]);
        assert_eq!(case.combinations(), [vec![0, 0, 0], vec![0, 1, 0]]);
    }

    #[test]
    fn combinations_run_over_every_stage() {
        let mut case = PathCase::parse(CASE, "test").unwrap();
        case.stages[0].states = vec![BTreeMap::new(), BTreeMap::new(), BTreeMap::new()];
        let combinations = case.combinations();
        assert_eq!(combinations.len(), 6);
        assert_eq!(combinations[1], [0, 1, 0]);
        assert_eq!(combinations[5], [2, 1, 0]);
    }

    #[test]
    fn a_garbled_or_inconsistent_case_fails() {
        assert!(PathCase::parse(&CASE.replace("300.0", "-1.0"), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("load_ff = 2.0", "load_ff = 0.0"), "test").is_ok());
        assert!(PathCase::parse(&CASE.replace("load_ff = 2.0", "load_ff = -0.001"), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("load_ff = 2.0", "load_ff = nan"), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("net = \"n1\"", "net = \"n7\""), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("net = \"n1\"", "net = \"in\""), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("instance = \"fanout1_1\"", "instance = \"stage2\""), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("{ A0 = true, A1 = false }", "{ A0 = true }"), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("states = [{ B = true }]", "states = []"), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("states = [{ B = true }]", "states = [{ A = true }]"), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("load_ff = 80.0", "load_ff = -1.0"), "test").is_err());
        assert!(PathCase::parse(&CASE.replace("pin = \"A\"", "pin = \"A\"\nextra = 1"), "test").is_err());
        assert!(PathCase::parse("name = ", "test").is_err());
    }
}
