use std::path::{Path, PathBuf};

use crate::error::{Context, Result};
use crate::fail;
use crate::liberty::header::Header;
use crate::model::PgPin;

/// Files of one standard-cell library of a process kit under $PDK_ROOT.
#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub library: String,
    pub netlist: PathBuf,
    pub lef: PathBuf,
    pub header: PathBuf,
    pub models: PathBuf,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// Subcircuit ports in the netlist's order.
    pub ports: Vec<String>,
    pub subcircuit: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub supplies: Vec<Supply>,
    pub area: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Supply {
    pub pin: String,
    pub power: bool,
    /// Whether the pin only reaches transistor bodies (a well or substrate tie).
    pub body: bool,
}

impl Kit {
    pub fn locate(pdk_root: &Path, pdk: &str, library: &str, header_corner: &str, models: &str) -> Result<Kit> {
        let root = pdk_root.join(pdk);
        if !root.is_dir() {
            fail!("kit {pdk} is not installed under the PDK root {}", pdk_root.display());
        }
        let reference = root.join("libs.ref").join(library);
        let kit = Kit {
            name: pdk.to_string(),
            library: library.to_string(),
            netlist: reference.join("spice").join(format!("{library}.spice")),
            lef: reference.join("lef").join(format!("{library}.lef")),
            header: reference.join("lib").join(format!("{library}__{header_corner}.lib")),
            models: root.join(models),
        };
        for file in [&kit.netlist, &kit.lef, &kit.header, &kit.models] {
            if !file.is_file() {
                fail!("kit {pdk} has no file {}", file.display());
            }
        }
        Ok(kit)
    }

    pub fn header(&self) -> Result<Header> {
        Header::read(&self.header)
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let netlist =
            std::fs::read_to_string(&self.netlist).context(|| format!("reading {}", self.netlist.display()))?;
        let lef = std::fs::read_to_string(&self.lef).context(|| format!("reading {}", self.lef.display()))?;
        cell_from_views(name, &netlist, &lef).context(|| format!("cell {name} of {}", self.library))
    }
}

/// A cell's ports and subcircuit from the SPICE netlist, its pins and size from the LEF.
pub fn cell_from_views(name: &str, netlist: &str, lef: &str) -> Result<Cell> {
    let (ports, subcircuit) = subcircuit(name, netlist)?;
    let macro_pins = lef_macro(name, lef)?;

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    let mut supplies = Vec::new();
    for port in &ports {
        let Some(pin) = macro_pins.pins.iter().find(|pin| &pin.name == port) else {
            fail!("port {port} of the netlist has no pin in the LEF");
        };
        match (pin.use_.as_str(), pin.direction.as_str()) {
            ("SIGNAL", "INPUT") => inputs.push(port.clone()),
            ("SIGNAL", "OUTPUT") => outputs.push(port.clone()),
            ("POWER", _) | ("GROUND", _) => supplies.push(Supply {
                pin: port.clone(),
                power: pin.use_ == "POWER",
                body: only_body(port, &subcircuit),
            }),
            (use_, direction) => {
                fail!("pin {port} has USE {use_} and DIRECTION {direction}, which UPTIC does not handle")
            }
        }
    }
    if macro_pins.pins.len() != ports.len() {
        fail!("the LEF has {} pins and the netlist {} ports", macro_pins.pins.len(), ports.len());
    }
    if inputs.is_empty() || outputs.is_empty() {
        fail!("cell has no signal input or no signal output");
    }
    Ok(Cell { name: name.to_string(), ports, subcircuit, inputs, outputs, supplies, area: macro_pins.area })
}

impl Cell {
    /// Liberty pg_pin groups: wells are named as such and tied to their supply.
    pub fn pg_pins(&self) -> Vec<PgPin> {
        let well = |power: bool| self.supplies.iter().find(|supply| supply.body && supply.power == power);
        let mut pins: Vec<PgPin> = self
            .supplies
            .iter()
            .map(|supply| PgPin {
                name: supply.pin.clone(),
                pg_type: match (supply.power, supply.body) {
                    (true, false) => "primary_power",
                    (false, false) => "primary_ground",
                    (true, true) => "nwell",
                    (false, true) => "pwell",
                }
                .to_string(),
                related_bias_pin: if supply.body { None } else { well(supply.power).map(|pin| pin.pin.clone()) },
                physical_connection: supply.body.then(|| "device_layer".to_string()),
            })
            .collect();
        pins.sort_by(|a, b| a.name.cmp(&b.name));
        pins
    }

    pub fn primary(&self, power: bool) -> Result<&str> {
        match self.supplies.iter().find(|supply| !supply.body && supply.power == power) {
            Some(supply) => Ok(&supply.pin),
            None => fail!("cell {} has no primary {} pin", self.name, if power { "power" } else { "ground" }),
        }
    }
}

// NETLIST

fn subcircuit(name: &str, netlist: &str) -> Result<(Vec<String>, String)> {
    let mut lines = netlist.lines().peekable();
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        if !words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) || words.next() != Some(name) {
            continue;
        }
        let mut header: Vec<String> = words.map(str::to_string).collect();
        let mut text = vec![line.to_string()];
        while lines.peek().is_some_and(|next| next.trim_start().starts_with('+')) {
            let next = lines.next().unwrap();
            header.extend(next.trim_start()[1..].split_whitespace().map(str::to_string));
            text.push(next.to_string());
        }
        for body in lines.by_ref() {
            text.push(body.to_string());
            if body.trim_start().to_ascii_lowercase().starts_with(".ends") {
                let ports: Vec<String> = header.into_iter().filter(|word| !word.contains('=')).collect();
                if ports.is_empty() {
                    fail!("subcircuit {name} has no ports");
                }
                return Ok((ports, text.join("\n")));
            }
        }
        fail!("subcircuit {name} has no .ends");
    }
    fail!("the netlist has no subcircuit {name}")
}

/// Whether a net appears only as the body terminal of the subcircuit's transistors.
fn only_body(net: &str, subcircuit: &str) -> bool {
    let mut seen = false;
    for line in subcircuit.lines().skip(1) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 || !words[0].to_ascii_uppercase().starts_with(['X', 'M']) {
            continue;
        }
        for (position, word) in words[1..5].iter().enumerate() {
            if *word == net {
                if position != 3 {
                    return false;
                }
                seen = true;
            }
        }
    }
    seen
}

// LEF

struct MacroPins {
    area: f64,
    pins: Vec<LefPin>,
}

struct LefPin {
    name: String,
    direction: String,
    use_: String,
}

fn lef_macro(name: &str, lef: &str) -> Result<MacroPins> {
    let mut lines = lef.lines();
    let start = format!("MACRO {name}");
    if !lines.by_ref().any(|line| line.trim() == start) {
        fail!("the LEF has no macro {name}");
    }
    let mut size = None;
    let mut pins: Vec<LefPin> = Vec::new();
    let mut in_pin = false;
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["END", end] if *end == name => {
                let Some((width, height)) = size else {
                    fail!("macro {name} has no SIZE");
                };
                return Ok(MacroPins { area: width * height, pins });
            }
            ["SIZE", width, "BY", height, ..] => {
                let width: f64 = width.parse().map_err(|_| crate::error!("macro {name} has a garbled SIZE: {line}"))?;
                let height: f64 =
                    height.parse().map_err(|_| crate::error!("macro {name} has a garbled SIZE: {line}"))?;
                size = Some((width, height));
            }
            ["PIN", pin] => {
                pins.push(LefPin { name: pin.to_string(), direction: String::new(), use_: "SIGNAL".to_string() });
                in_pin = true;
            }
            ["END", pin] if in_pin && pins.last().is_some_and(|last| last.name == *pin) => in_pin = false,
            ["DIRECTION", direction, ..] if in_pin => pins.last_mut().unwrap().direction = direction.to_string(),
            ["USE", use_, ..] if in_pin => pins.last_mut().unwrap().use_ = use_.to_string(),
            _ => {}
        }
    }
    fail!("macro {name} has no END")
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* test\n.subckt other A Y\n.ends\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";

    fn lef(pins: &str) -> String {
        format!("MACRO sky130_fd_sc_hd__inv_1\n  SIZE 1.380 BY 2.720 ;\n{pins}END sky130_fd_sc_hd__inv_1\n")
    }

    fn pin(name: &str, direction: &str, use_: &str) -> String {
        format!("  PIN {name}\n    DIRECTION {direction} ;\n    USE {use_} ;\n  END {name}\n")
    }

    fn inverter_lef() -> String {
        lef(&[
            pin("A", "INPUT", "SIGNAL"),
            pin("VGND", "INOUT", "GROUND"),
            pin("VNB", "INOUT", "GROUND"),
            pin("VPB", "INOUT", "POWER"),
            pin("VPWR", "INOUT", "POWER"),
            pin("Y", "OUTPUT", "SIGNAL"),
        ]
        .concat())
    }

    #[test]
    fn inverter_ports_pins_and_area() {
        let cell = cell_from_views("sky130_fd_sc_hd__inv_1", NETLIST, &inverter_lef()).unwrap();
        assert_eq!(cell.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(cell.inputs, ["A"]);
        assert_eq!(cell.outputs, ["Y"]);
        assert!((cell.area - 3.7536).abs() < 1e-12);
        let pg = cell.pg_pins();
        let find = |name: &str| pg.iter().find(|pin| pin.name == name).unwrap().clone();
        assert_eq!(find("VPWR").pg_type, "primary_power");
        assert_eq!(find("VPWR").related_bias_pin.as_deref(), Some("VPB"));
        assert_eq!(find("VGND").related_bias_pin.as_deref(), Some("VNB"));
        assert_eq!(find("VPB").pg_type, "nwell");
        assert_eq!(find("VNB").pg_type, "pwell");
        assert!(cell.subcircuit.starts_with(".subckt sky130_fd_sc_hd__inv_1"));
        assert!(cell.subcircuit.ends_with(".ends"));
    }

    #[test]
    fn missing_cell_fails_naming_it() {
        let error = cell_from_views("sky130_fd_sc_hd__nand9_1", NETLIST, &inverter_lef()).unwrap_err();
        assert!(error.0.contains("sky130_fd_sc_hd__nand9_1"), "{error}");
    }

    #[test]
    fn garbled_size_fails() {
        let garbled = inverter_lef().replace("1.380", "1,38");
        assert!(cell_from_views("sky130_fd_sc_hd__inv_1", NETLIST, &garbled).is_err());
    }

    #[test]
    fn netlist_without_ends_fails() {
        let cut = NETLIST.trim_end().trim_end_matches(".ends");
        assert!(cell_from_views("sky130_fd_sc_hd__inv_1", cut, &inverter_lef()).is_err());
    }

    #[test]
    fn port_missing_from_lef_fails() {
        let short = inverter_lef().replace("  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n  END Y\n", "");
        let error = cell_from_views("sky130_fd_sc_hd__inv_1", NETLIST, &short).unwrap_err();
        assert!(error.0.contains("Y"), "{error}");
    }

    #[test]
    fn wrong_kit_name_fails_naming_it() {
        let error = Kit::locate(Path::new("/"), "nokit", "sky130_fd_sc_hd", "tt_025C_1v80", "x").unwrap_err();
        assert!(error.0.contains("nokit"), "{error}");
    }
}
