use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::error::{Context, Result};
use crate::fail;

/// One net case: a driver cell, the net of a SPEF file beside this file, and the receivers on
/// the net. Every pin that is not switching is held at the level given for it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetCase {
    pub name: String,
    pub corner: String,
    /// The net's name in the SPEF file, which holds this net alone.
    pub net: String,
    /// Liberty transition of the driver's input ramp, in ps.
    pub transition_ps: f64,
    pub driver: Driver,
    #[serde(rename = "receiver")]
    pub receivers: Vec<Receiver>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub cell: String,
    pub instance: String,
    pub input: String,
    pub output: String,
    /// Levels of the driver's other inputs, true for VDD.
    #[serde(default)]
    pub side: BTreeMap<String, bool>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Receiver {
    pub cell: String,
    pub instance: String,
    pub pin: String,
    /// Levels of the receiver's other inputs, chosen so that the pin moves its output.
    #[serde(default)]
    pub side: BTreeMap<String, bool>,
}

impl NetCase {
    pub fn parse(text: &str, source: &str) -> Result<NetCase> {
        let case: NetCase = toml::from_str(text).context(|| format!("reading net case {source}"))?;
        if !(case.transition_ps.is_finite() && case.transition_ps > 0.0) {
            fail!("net case {source}: transition_ps {} is not a positive time", case.transition_ps);
        }
        if case.receivers.is_empty() {
            fail!("net case {source} has no receiver");
        }
        let mut instances = vec![case.driver.instance.as_str()];
        for receiver in &case.receivers {
            if instances.contains(&receiver.instance.as_str()) {
                fail!("net case {source} names instance {} twice", receiver.instance);
            }
            instances.push(&receiver.instance);
        }
        Ok(case)
    }

    pub fn read(path: &Path) -> Result<NetCase> {
        let text = std::fs::read_to_string(path).context(|| format!("reading {}", path.display()))?;
        NetCase::parse(&text, &path.display().to_string())
    }

    /// The SPEF file of a case file: the same name with the extension .spef.
    pub fn spef_path(case_file: &Path) -> PathBuf {
        case_file.with_extension("spef")
    }

    /// SPEF names of the driver's output and of each receiver's pin, as INSTANCE:PIN.
    pub fn driver_pin(&self) -> String {
        format!("{}:{}", self.driver.instance, self.driver.output)
    }

    pub fn receiver_pins(&self) -> Vec<String> {
        self.receivers.iter().map(|receiver| format!("{}:{}", receiver.instance, receiver.pin)).collect()
    }
}

/// The case files of one corner's folder, sorted by name; an empty or missing folder fails.
pub fn case_files(folder: &Path) -> Result<Vec<PathBuf>> {
    toml_files(folder, "net case")
}

/// The TOML files of a folder, sorted by name; an empty or missing folder fails, naming `what` it should hold.
pub fn toml_files(folder: &Path, what: &str) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    for entry in std::fs::read_dir(folder).context(|| format!("reading {}", folder.display()))? {
        let path = entry?.path();
        if path.extension().and_then(|extension| extension.to_str()) == Some("toml") {
            files.push(path);
        }
    }
    if files.is_empty() {
        fail!("{} holds no {what}", folder.display());
    }
    files.sort();
    Ok(files)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASE: &str = r#"
name = "line10_buf_8"
corner = "tt_025C_1v20"
net = "n1"
transition_ps = 100.0

[driver]
cell = "sky130_fd_sc_hd__buf_8"
instance = "driver"
input = "A"
output = "X"

[[receiver]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "load1"
pin = "A"
side = { B = true }
"#;

    #[test]
    fn a_case_reads_its_driver_and_receivers() {
        let case = NetCase::parse(CASE, "test").unwrap();
        assert_eq!(case.driver_pin(), "driver:X");
        assert_eq!(case.receiver_pins(), vec!["load1:A".to_string()]);
        assert_eq!(case.receivers[0].side.get("B"), Some(&true));
    }

    #[test]
    fn a_garbled_or_incomplete_case_fails() {
        assert!(NetCase::parse(&CASE.replace("100.0", "-1.0"), "test").is_err());
        assert!(NetCase::parse(&CASE.replace("net = \"n1\"", ""), "test").is_err());
        assert!(NetCase::parse(&CASE.replace("pin = \"A\"", "pin = \"A\"\nload = 1"), "test").is_err());
        assert!(NetCase::parse("name = ", "test").is_err());
        let without = CASE.split("[[receiver]]").next().unwrap().to_string() + "receiver = []\n";
        assert!(NetCase::parse(&without, "test").is_err());
    }
}
