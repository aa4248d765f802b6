use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Context, Result};
use crate::fail;
use crate::model::{Edge, PinCapacitance};

/// Each receiver input's charge from its rail to the delay threshold of its edge over the voltage
/// between them, by cell and pin, in farads. The net engine puts it on a net as a grounded
/// capacitor per edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Receivers {
    source: String,
    cells: BTreeMap<String, BTreeMap<String, PinCapacitance>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Figures {
    rise: f64,
    fall: f64,
}

impl Receivers {
    /// The figure of one input and edge, in farads.
    pub fn get(&self, cell: &str, pin: &str, edge: Edge) -> Result<f64> {
        let Some(pins) = self.cells.get(cell) else {
            fail!("the receivers file {} holds no cell {cell}", self.source);
        };
        let Some(figures) = pins.get(pin) else {
            fail!("the receivers file {} holds no input {pin} of {cell}", self.source);
        };
        Ok(match edge {
            Edge::Rise => figures.rise,
            Edge::Fall => figures.fall,
        })
    }
}

// READING

pub fn read_receivers(path: &Path) -> Result<Receivers> {
    let text =
        std::fs::read_to_string(path).context(|| format!("cannot read the receivers file {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// Receivers from the text of a receivers file; `source` names it in errors.
pub fn parse(text: &str, source: &str) -> Result<Receivers> {
    let tables: BTreeMap<String, BTreeMap<String, Figures>> =
        toml::from_str(text).context(|| format!("the receivers file {source}"))?;
    if tables.is_empty() {
        fail!("the receivers file {source} holds no cell");
    }
    let mut cells = BTreeMap::new();
    for (cell, pins) in tables {
        if pins.is_empty() {
            fail!("the receivers file {source} holds no input of {cell}");
        }
        let mut figures = BTreeMap::new();
        for (pin, Figures { rise, fall }) in pins {
            for (edge, value) in [(Edge::Rise, rise), (Edge::Fall, fall)] {
                if !(value.is_finite() && value > 0.0) {
                    fail!(
                        "the receivers file {source} gives {cell} {pin} a {} figure of {value} fF, which is no capacitance",
                        edge.word()
                    );
                }
            }
            figures.insert(pin, PinCapacitance { rise: rise * 1e-15, fall: fall * 1e-15 });
        }
        cells.insert(cell, figures);
    }
    Ok(Receivers { source: source.to_string(), cells })
}

// WRITING

/// Text of a receivers file for the cells of one corner, from each input's figures in farads.
pub fn write(corner: &str, cells: &[(String, Vec<(String, PinCapacitance)>)]) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# Written by uptic characterize at {corner}. Each input's charge from its rail to the delay threshold of its edge over the voltage between them, in fF, the largest over the states of its pin capacitance runs."
    );
    let mut first = true;
    for (cell, pins) in cells {
        if cell.contains(['"', '\\']) || cell.chars().any(char::is_control) {
            fail!("the cell name {cell:?} cannot be written as a key of the receivers file");
        }
        for (pin, figures) in pins {
            if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
                fail!("the input name {pin:?} of {cell} cannot be written as a key of the receivers file");
            }
            if !first {
                text.push('\n');
            }
            first = false;
            let _ = writeln!(text, "[\"{cell}\".{pin}]");
            for (edge, value) in [(Edge::Rise, figures.rise), (Edge::Fall, figures.fall)] {
                if !(value.is_finite() && value > 0.0) {
                    fail!("{cell} {pin} has a {} figure of {value} F, which is no capacitance", edge.word());
                }
                let _ = writeln!(text, "{} = {:.4}", edge.word(), value * 1e15);
            }
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const WRITTEN: &str = "# Written by uptic characterize at tt_025C_1v20. Each input's charge from its rail to the delay threshold of its edge over the voltage between them, in fF, the largest over the states of its pin capacitance runs.
[\"sky130_fd_sc_hd__inv_1\".A]
rise = 1.2345
fall = 1.3456

[\"sky130_fd_sc_hd__nand2_1\".A]
rise = 1.5012
fall = 1.6023

[\"sky130_fd_sc_hd__nand2_1\".B]
rise = 1.7034
fall = 1.8045
";

    #[test]
    fn a_hand_written_file_is_read_back_per_cell_pin_and_edge() {
        let path = std::env::temp_dir().join(format!("uptic-receivers-{}.toml", std::process::id()));
        std::fs::write(&path, WRITTEN).unwrap();
        let receivers = read_receivers(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        let close = |value: f64, expected: f64| (value - expected).abs() < 1e-24;
        assert!(close(receivers.get("sky130_fd_sc_hd__inv_1", "A", Edge::Rise).unwrap(), 1.2345e-15));
        assert!(close(receivers.get("sky130_fd_sc_hd__inv_1", "A", Edge::Fall).unwrap(), 1.3456e-15));
        assert!(close(receivers.get("sky130_fd_sc_hd__nand2_1", "A", Edge::Fall).unwrap(), 1.6023e-15));
        assert!(close(receivers.get("sky130_fd_sc_hd__nand2_1", "B", Edge::Rise).unwrap(), 1.7034e-15));
    }

    #[test]
    fn the_writer_gives_the_hand_written_file() {
        let figures = |rise: f64, fall: f64| PinCapacitance { rise: rise * 1e-15, fall: fall * 1e-15 };
        let cells = vec![
            ("sky130_fd_sc_hd__inv_1".to_string(), vec![("A".to_string(), figures(1.23449, 1.34561))]),
            (
                "sky130_fd_sc_hd__nand2_1".to_string(),
                vec![("A".to_string(), figures(1.5012, 1.6023)), ("B".to_string(), figures(1.7034, 1.8045))],
            ),
        ];
        assert_eq!(write("tt_025C_1v20", &cells).unwrap(), WRITTEN);
        let mut negative = cells.clone();
        negative[1].1[1].1.fall = -1e-15;
        assert!(write("tt_025C_1v20", &negative).is_err());
        let mut infinite = cells.clone();
        infinite[0].1[0].1.rise = f64::INFINITY;
        assert!(write("tt_025C_1v20", &infinite).is_err());
        let mut dotted = cells;
        dotted[0].1[0].0 = "A.B".to_string();
        assert!(write("tt_025C_1v20", &dotted).is_err());
    }

    #[test]
    fn a_missing_file_cell_or_pin_fails_naming_it() {
        let error = read_receivers(Path::new("no/such/uptic__tt_025C_1v20.receivers.toml")).unwrap_err();
        assert!(error.0.contains("no/such/uptic__tt_025C_1v20.receivers.toml"), "{error}");
        let receivers = parse(WRITTEN, "written").unwrap();
        let error = receivers.get("sky130_fd_sc_hd__buf_8", "A", Edge::Rise).unwrap_err();
        assert!(error.0.contains("no cell sky130_fd_sc_hd__buf_8"), "{error}");
        let error = receivers.get("sky130_fd_sc_hd__inv_1", "B", Edge::Fall).unwrap_err();
        assert!(error.0.contains("no input B of sky130_fd_sc_hd__inv_1"), "{error}");
        assert!(parse("# nothing\n", "empty").is_err());
    }

    #[test]
    fn a_garbled_or_impossible_figure_fails() {
        let garbled = WRITTEN.replace("fall = 1.3456", "fall = 1.34x6");
        let error = parse(&garbled, "garbled").unwrap_err();
        assert!(error.0.contains("garbled") && error.0.contains("line 4"), "{error}");
        for bad in ["fall = -1.3456", "fall = 0.0", "fall = nan", "fall = inf", "fall = \"1.3456\""] {
            assert!(parse(&WRITTEN.replace("fall = 1.3456", bad), "bad").is_err(), "{bad}");
        }
        assert!(parse(&WRITTEN.replace("fall = 1.3456\n", ""), "short").is_err());
        assert!(parse(&WRITTEN.replace("fall = 1.3456", "fall = 1.3456\nhigh = 1.0"), "long").is_err());
    }
}
