use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Context, Result};
use crate::fail;
use crate::model::Edge;

/// Each receiver input's charge from its rail to the delay threshold of its edge over the voltage
/// between them, against the input's transition, by cell and pin. The net engine puts it on a
/// net as a grounded capacitor per edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Receivers {
    source: String,
    cells: BTreeMap<String, BTreeMap<String, ChargeCurve>>,
}

/// One input's figures per edge at increasing input transitions, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct ChargeCurve {
    pub transitions: Vec<f64>,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
    /// Shares of the swing travelled, and at each transition the charge delivered by each share.
    pub shares: Vec<f64>,
    pub rise_charges: Vec<Vec<f64>>,
    pub fall_charges: Vec<Vec<f64>>,
}

/// One input as the file holds it, in ps and fF.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Figures {
    transition: Vec<f64>,
    rise: Vec<f64>,
    fall: Vec<f64>,
    share: Vec<f64>,
    rise_charge: Vec<Vec<f64>>,
    fall_charge: Vec<Vec<f64>>,
}

impl Receivers {
    /// The figures of one input.
    pub fn curve(&self, cell: &str, pin: &str) -> Result<&ChargeCurve> {
        let Some(pins) = self.cells.get(cell) else {
            fail!("the receivers file {} holds no cell {cell}", self.source);
        };
        let Some(curve) = pins.get(pin) else {
            fail!("the receivers file {} holds no input {pin} of {cell}", self.source);
        };
        Ok(curve)
    }

    /// The figure of one input and edge at an input transition in seconds, in farads, linear in
    /// the transition between the file's points.
    pub fn get(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<f64> {
        let curve = self.curve(cell, pin)?;
        let values = match edge {
            Edge::Rise => &curve.rise,
            Edge::Fall => &curve.fall,
        };
        self.interpolate(curve, values, cell, pin, transition)
    }

    /// The charge delivered by each share of the swing travelled, as (share, coulombs), linear in
    /// the transition between the file's points.
    pub fn charges(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<Vec<(f64, f64)>> {
        let curve = self.curve(cell, pin)?;
        let rows = match edge {
            Edge::Rise => &curve.rise_charges,
            Edge::Fall => &curve.fall_charges,
        };
        let mut found = Vec::with_capacity(curve.shares.len());
        for (position, &share) in curve.shares.iter().enumerate() {
            let values: Vec<f64> = rows.iter().map(|row| row[position]).collect();
            found.push((share, self.interpolate(curve, &values, cell, pin, transition)?));
        }
        Ok(found)
    }

    fn interpolate(&self, curve: &ChargeCurve, values: &[f64], cell: &str, pin: &str, transition: f64) -> Result<f64> {
        let points = &curve.transitions;
        let (first, last) = (points[0], points[points.len() - 1]);
        if !(transition >= first && transition <= last) {
            fail!(
                "the receivers file {} gives {cell} {pin} from {:.4} ps to {:.4} ps of input transition, not at {:.4} ps",
                self.source,
                first * 1e12,
                last * 1e12,
                transition * 1e12
            );
        }

        let upper = points.iter().position(|&point| point >= transition).unwrap_or(points.len() - 1).max(1);
        let fraction = (transition - points[upper - 1]) / (points[upper] - points[upper - 1]);
        Ok(values[upper - 1] + fraction * (values[upper] - values[upper - 1]))
    }
}

/// Fails unless the lists are equally long with two points or more, the transitions increase,
/// and every number is positive and finite.
fn check(figures: &Figures, place: &str) -> Result<()> {
    let Figures { transition, rise, fall, share, rise_charge, fall_charge } = figures;
    if transition.len() < 2 {
        fail!("{place} holds {} transitions, and two or more are needed", transition.len());
    }
    for (name, rows) in [("rise_charge", rise_charge), ("fall_charge", fall_charge)] {
        if rows.len() != transition.len() {
            fail!("{place} holds {} transitions but {} {name} rows", transition.len(), rows.len());
        }
        for row in rows {
            if row.len() != share.len() {
                fail!("{place} holds {} shares but a {name} row of {}", share.len(), row.len());
            }
            if row.iter().any(|value| !(value.is_finite() && *value > 0.0))
                || row.windows(2).any(|pair| pair[1] <= pair[0])
            {
                fail!("{place} gives a {name} row {row:?} that is not a positive increasing charge");
            }
        }
    }
    if share.is_empty()
        || share.iter().any(|value| !(*value > 0.0 && *value < 1.0))
        || share.windows(2).any(|pair| pair[1] <= pair[0])
    {
        fail!("{place} gives shares {share:?} that do not increase inside the swing");
    }
    for (name, values) in [("rise", rise), ("fall", fall)] {
        if values.len() != transition.len() {
            fail!("{place} holds {} transitions but {} {name} figures", transition.len(), values.len());
        }
        for value in values {
            if !(value.is_finite() && *value > 0.0) {
                fail!("{place} gives a {name} figure of {value} fF, which is no capacitance");
            }
        }
    }
    for value in transition {
        if !(value.is_finite() && *value > 0.0) {
            fail!("{place} gives a transition of {value} ps");
        }
    }
    for pair in transition.windows(2) {
        if pair[1] <= pair[0] {
            fail!("{place} gives transitions that do not increase, {} ps and then {} ps", pair[0], pair[1]);
        }
    }
    Ok(())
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
        let mut curves = BTreeMap::new();
        for (pin, figures) in pins {
            check(&figures, &format!("the receivers file {source} at [\"{cell}\".{pin}]"))?;
            let scaled = |values: &[f64], unit: f64| values.iter().map(|value| value * unit).collect();
            let curve = ChargeCurve {
                transitions: scaled(&figures.transition, 1e-12),
                rise: scaled(&figures.rise, 1e-15),
                fall: scaled(&figures.fall, 1e-15),
                shares: figures.share.clone(),
                rise_charges: figures.rise_charge.iter().map(|row| scaled(row, 1e-15)).collect(),
                fall_charges: figures.fall_charge.iter().map(|row| scaled(row, 1e-15)).collect(),
            };
            curves.insert(pin, curve);
        }
        cells.insert(cell, curves);
    }
    Ok(Receivers { source: source.to_string(), cells })
}

// WRITING

/// Text of a receivers file for the cells of one corner, from each input's curve in seconds and
/// farads.
pub fn write(corner: &str, cells: &[(String, Vec<(String, ChargeCurve)>)]) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# Written by uptic characterize at {corner}. Each input's charge from its rail to the delay threshold of its edge over the voltage between them (rise, fall), the largest over the states of its pin capacitance runs, in fF, one figure per input transition in ps; and in that state the charge delivered by each share of the swing travelled (rise_charge, fall_charge), in fC, one row per transition."
    );
    let mut first = true;
    for (cell, pins) in cells {
        if cell.contains(['"', '\\']) || cell.chars().any(char::is_control) {
            fail!("the cell name {cell:?} cannot be written as a key of the receivers file");
        }
        for (pin, curve) in pins {
            if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
                fail!("the input name {pin:?} of {cell} cannot be written as a key of the receivers file");
            }

            // The check runs on the rounded numbers, so that a figure rounded to zero fails here.
            let rounded = |values: &[f64], unit: f64| -> Vec<String> {
                values.iter().map(|value| format!("{:.4}", value / unit)).collect()
            };
            let lists = [
                ("transition", rounded(&curve.transitions, 1e-12)),
                ("rise", rounded(&curve.rise, 1e-15)),
                ("fall", rounded(&curve.fall, 1e-15)),
                ("share", curve.shares.iter().map(|value| format!("{value:.4}")).collect()),
            ];
            let rows = |rows: &[Vec<f64>]| -> Vec<Vec<String>> { rows.iter().map(|row| rounded(row, 1e-15)).collect() };
            let charges = [("rise_charge", rows(&curve.rise_charges)), ("fall_charge", rows(&curve.fall_charges))];
            let number =
                |list: &[String]| list.iter().map(|value| value.parse().unwrap_or(f64::NAN)).collect::<Vec<f64>>();
            let figures = Figures {
                transition: number(&lists[0].1),
                rise: number(&lists[1].1),
                fall: number(&lists[2].1),
                share: number(&lists[3].1),
                rise_charge: charges[0].1.iter().map(|row| number(row)).collect(),
                fall_charge: charges[1].1.iter().map(|row| number(row)).collect(),
            };
            check(&figures, &format!("the receivers of {cell} {pin} at {corner}"))?;

            if !first {
                text.push('\n');
            }
            first = false;
            let _ = writeln!(text, "[\"{cell}\".{pin}]");
            for (key, list) in &lists {
                let _ = writeln!(text, "{key} = [{}]", list.join(", "));
            }
            for (key, rows) in &charges {
                let rows: Vec<String> = rows.iter().map(|row| format!("[{}]", row.join(", "))).collect();
                let _ = writeln!(text, "{key} = [{}]", rows.join(", "));
            }
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const WRITTEN: &str = "# Written by uptic characterize at tt_025C_1v20. Each input's charge from its rail to the delay threshold of its edge over the voltage between them (rise, fall), the largest over the states of its pin capacitance runs, in fF, one figure per input transition in ps; and in that state the charge delivered by each share of the swing travelled (rise_charge, fall_charge), in fC, one row per transition.
[\"sky130_fd_sc_hd__inv_1\".A]
transition = [5.0000, 20.0000, 80.0000, 320.0000]
rise = [1.3000, 1.7000, 2.0000, 2.4000]
fall = [1.2000, 1.5000, 1.6000, 1.9000]
share = [0.1000, 0.5000, 0.9000]
rise_charge = [[0.1310, 0.7820, 1.4230], [0.1540, 1.0260, 1.8670], [0.1790, 1.2110, 2.2850], [0.1960, 1.4380, 2.6490]]
fall_charge = [[0.1120, 0.7240, 1.3370], [0.1270, 0.8930, 1.5480], [0.1430, 0.9610, 1.6590], [0.1680, 1.1470, 1.9720]]

[\"sky130_fd_sc_hd__nand2_1\".A]
transition = [6.0000, 30.0000, 150.0000, 750.0000]
rise = [1.5012, 1.8100, 2.0500, 2.2600]
fall = [1.6023, 1.7100, 1.9300, 2.1800]
share = [0.2000, 0.4000, 0.8000]
rise_charge = [[0.2210, 0.4530, 0.9840], [0.2650, 0.5470, 1.1290], [0.3020, 0.6180, 1.2560], [0.3340, 0.6790, 1.3810]]
fall_charge = [[0.2360, 0.4810, 0.9970], [0.2530, 0.5160, 1.0480], [0.2870, 0.5830, 1.1840], [0.3190, 0.6440, 1.3150]]

[\"sky130_fd_sc_hd__nand2_1\".B]
transition = [8.0000, 40.0000, 160.0000, 800.0000]
rise = [1.7034, 2.0100, 2.3300, 2.5500]
fall = [1.8045, 1.9900, 2.1200, 2.4700]
share = [0.1500, 0.6000, 0.8500]
rise_charge = [[0.1870, 0.8260, 1.2140], [0.2130, 0.9420, 1.3860], [0.2490, 1.0930, 1.5970], [0.2740, 1.1980, 1.7560]]
fall_charge = [[0.1950, 0.8570, 1.2380], [0.2080, 0.9150, 1.3240], [0.2290, 1.0040, 1.4510], [0.2560, 1.1230, 1.6420]]
";

    const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
    const NAND: &str = "sky130_fd_sc_hd__nand2_1";
    const INVERTER_KEY: &str = "at [\"sky130_fd_sc_hd__inv_1\".A]";

    /// Whether a figure in farads or coulombs is the expected one in fF or fC.
    fn close(value: f64, expected_femto: f64) -> bool {
        (value - expected_femto * 1e-15).abs() < 1e-21
    }

    /// Whether a charge curve holds exactly the expected shares and the expected charges in fC.
    fn close_charges(found: &[(f64, f64)], expected: &[(f64, f64)]) -> bool {
        found.len() == expected.len()
            && found.iter().zip(expected).all(|(&(share, charge), &(expected_share, expected_charge))| {
                share == expected_share && close(charge, expected_charge)
            })
    }

    fn failure(text: &str) -> String {
        parse(text, "bad").unwrap_err().0
    }

    fn once(text: &str) -> &str {
        assert_eq!(WRITTEN.matches(text).count(), 1, "{text} is not unique in the hand-written file");
        text
    }

    /// The hand-written file with one unique piece of text replaced.
    fn edited(from: &str, to: &str) -> String {
        WRITTEN.replace(once(from), to)
    }

    // READING

    #[test]
    fn a_hand_written_file_is_read_back_at_its_points() {
        let path = std::env::temp_dir().join(format!("uptic-receivers-{}.toml", std::process::id()));
        std::fs::write(&path, WRITTEN).unwrap();
        let receivers = read_receivers(&path).unwrap();
        std::fs::remove_file(&path).unwrap();

        let figure = |cell, pin, edge, picoseconds: f64| receivers.get(cell, pin, edge, picoseconds * 1e-12).unwrap();
        assert!(close(figure(INVERTER, "A", Edge::Rise, 5.0), 1.3));
        assert!(close(figure(INVERTER, "A", Edge::Rise, 20.0), 1.7));
        assert!(close(figure(INVERTER, "A", Edge::Fall, 80.0), 1.6));
        assert!(close(figure(INVERTER, "A", Edge::Fall, 320.0), 1.9));
        assert!(close(figure(NAND, "A", Edge::Fall, 6.0), 1.6023));
        assert!(close(figure(NAND, "B", Edge::Rise, 160.0), 2.33));
        assert!(close(figure(NAND, "B", Edge::Fall, 800.0), 2.47));

        let charges =
            |cell, pin, edge, picoseconds: f64| receivers.charges(cell, pin, edge, picoseconds * 1e-12).unwrap();
        let found = charges(INVERTER, "A", Edge::Rise, 80.0);
        assert!(close_charges(&found, &[(0.1, 0.179), (0.5, 1.211), (0.9, 2.285)]), "{found:?}");
        let found = charges(INVERTER, "A", Edge::Fall, 20.0);
        assert!(close_charges(&found, &[(0.1, 0.127), (0.5, 0.893), (0.9, 1.548)]), "{found:?}");
        let found = charges(NAND, "A", Edge::Fall, 6.0);
        assert!(close_charges(&found, &[(0.2, 0.236), (0.4, 0.481), (0.8, 0.997)]), "{found:?}");
        let found = charges(NAND, "A", Edge::Rise, 750.0);
        assert!(close_charges(&found, &[(0.2, 0.334), (0.4, 0.679), (0.8, 1.381)]), "{found:?}");
        let found = charges(NAND, "B", Edge::Rise, 160.0);
        assert!(close_charges(&found, &[(0.15, 0.249), (0.6, 1.093), (0.85, 1.597)]), "{found:?}");
    }

    #[test]
    fn a_figure_between_points_is_linear_in_the_transition() {
        let receivers = parse(WRITTEN, "written").unwrap();
        let figure = |cell, pin, edge, picoseconds: f64| receivers.get(cell, pin, edge, picoseconds * 1e-12).unwrap();

        // A quarter into the first interval, 8.75 ps between 5 and 20 ps.
        assert!(close(figure(INVERTER, "A", Edge::Rise, 8.75), 1.3 + 0.25 * 0.4));
        assert!(close(figure(INVERTER, "A", Edge::Fall, 8.75), 1.275));

        // A quarter into the last interval, 140 ps between 80 and 320 ps.
        assert!(close(figure(INVERTER, "A", Edge::Rise, 140.0), 2.1));
        assert!(close(figure(INVERTER, "A", Edge::Fall, 140.0), 1.675));

        // Three quarters into the last interval of nand2_1 B, 640 ps between 160 and 800 ps.
        assert!(close(figure(NAND, "B", Edge::Rise, 640.0), 2.33 + 0.75 * 0.22));
        assert!(close(figure(NAND, "B", Edge::Fall, 640.0), 2.12 + 0.75 * 0.35));

        // A third into the middle interval of nand2_1 A, 70 ps between 30 and 150 ps.
        assert!(close(figure(NAND, "A", Edge::Rise, 70.0), 1.81 + 0.24 / 3.0));
    }

    #[test]
    fn a_charge_curve_between_points_is_linear_in_the_transition() {
        let receivers = parse(WRITTEN, "written").unwrap();
        let charges =
            |cell, pin, edge, picoseconds: f64| receivers.charges(cell, pin, edge, picoseconds * 1e-12).unwrap();

        // A quarter into the first interval of inv_1 A, 8.75 ps between 5 and 20 ps.
        let found = charges(INVERTER, "A", Edge::Rise, 8.75);
        assert!(close_charges(&found, &[(0.1, 0.13675), (0.5, 0.843), (0.9, 1.534)]), "{found:?}");
        let found = charges(INVERTER, "A", Edge::Fall, 8.75);
        assert!(close_charges(&found, &[(0.1, 0.11575), (0.5, 0.76625), (0.9, 1.38975)]), "{found:?}");

        // A quarter into the last interval of inv_1 A, 140 ps between 80 and 320 ps.
        let found = charges(INVERTER, "A", Edge::Rise, 140.0);
        assert!(close_charges(&found, &[(0.1, 0.18325), (0.5, 1.26775), (0.9, 2.376)]), "{found:?}");
        let found = charges(INVERTER, "A", Edge::Fall, 140.0);
        assert!(close_charges(&found, &[(0.1, 0.14925), (0.5, 1.0075), (0.9, 1.73725)]), "{found:?}");

        // Three quarters into the last interval of nand2_1 B, 640 ps between 160 and 800 ps.
        let found = charges(NAND, "B", Edge::Rise, 640.0);
        assert!(close_charges(&found, &[(0.15, 0.26775), (0.6, 1.17175), (0.85, 1.71625)]), "{found:?}");
        let found = charges(NAND, "B", Edge::Fall, 640.0);
        assert!(close_charges(&found, &[(0.15, 0.24925), (0.6, 1.09325), (0.85, 1.59425)]), "{found:?}");

        // A quarter into the first interval of nand2_1 A, 12 ps between 6 and 30 ps.
        let found = charges(NAND, "A", Edge::Fall, 12.0);
        assert!(close_charges(&found, &[(0.2, 0.24025), (0.4, 0.48975), (0.8, 1.00975)]), "{found:?}");
    }

    #[test]
    fn a_transition_just_outside_the_points_fails_naming_the_range() {
        let receivers = parse(WRITTEN, "written").unwrap();
        for picoseconds in [4.999, 320.001] {
            let error = receivers.get(INVERTER, "A", Edge::Rise, picoseconds * 1e-12).unwrap_err();
            assert!(error.0.contains("from 5.0000 ps to 320.0000 ps"), "{error}");
            assert!(error.0.contains(&format!("not at {picoseconds:.4} ps")), "{error}");
            for edge in [Edge::Rise, Edge::Fall] {
                let error = receivers.charges(INVERTER, "A", edge, picoseconds * 1e-12).unwrap_err();
                assert!(error.0.contains("from 5.0000 ps to 320.0000 ps"), "{error}");
                assert!(error.0.contains(&format!("not at {picoseconds:.4} ps")), "{error}");
            }
        }
        assert!(receivers.get(NAND, "B", Edge::Fall, 800.001e-12).is_err());
        assert!(receivers.get(NAND, "B", Edge::Fall, 7.999e-12).is_err());
        assert!(receivers.charges(NAND, "B", Edge::Rise, 800.001e-12).is_err());
        assert!(receivers.charges(NAND, "B", Edge::Fall, 7.999e-12).is_err());
        assert!(receivers.get(INVERTER, "A", Edge::Fall, f64::NAN).is_err());
        assert!(receivers.get(INVERTER, "A", Edge::Fall, f64::INFINITY).is_err());
        assert!(receivers.charges(INVERTER, "A", Edge::Fall, f64::NAN).is_err());
    }

    #[test]
    fn a_missing_file_cell_or_pin_fails_naming_it() {
        let error = read_receivers(Path::new("no/such/uptic__tt_025C_1v20.receivers.toml")).unwrap_err();
        assert!(error.0.contains("no/such/uptic__tt_025C_1v20.receivers.toml"), "{error}");

        let receivers = parse(WRITTEN, "written").unwrap();
        let error = receivers.get("sky130_fd_sc_hd__buf_8", "A", Edge::Rise, 20e-12).unwrap_err();
        assert!(error.0.contains("no cell sky130_fd_sc_hd__buf_8"), "{error}");
        let error = receivers.get(INVERTER, "B", Edge::Fall, 20e-12).unwrap_err();
        assert!(error.0.contains("no input B of sky130_fd_sc_hd__inv_1"), "{error}");
        let error = receivers.charges("sky130_fd_sc_hd__buf_8", "A", Edge::Rise, 20e-12).unwrap_err();
        assert!(error.0.contains("no cell sky130_fd_sc_hd__buf_8"), "{error}");
        let error = receivers.charges(NAND, "C", Edge::Fall, 20e-12).unwrap_err();
        assert!(error.0.contains("no input C of sky130_fd_sc_hd__nand2_1"), "{error}");

        assert!(parse("# nothing\n", "empty").is_err());
        assert!(parse("[\"sky130_fd_sc_hd__inv_1\"]\n", "empty").is_err());
    }

    #[test]
    fn a_garbled_line_fails_naming_the_file_and_line() {
        let error = failure(&edited("fall = [1.2000, 1.5000", "fall = [1.2000, 1.5x00"));
        assert!(error.contains("bad") && error.contains("line 5"), "{error}");
        let error = failure(&edited("[[0.1310, 0.7820", "[[0.1310, 0.7x20"));
        assert!(error.contains("bad") && error.contains("line 7"), "{error}");

        assert!(parse(&edited("fall = [1.2000, 1.5000, 1.6000, 1.9000]\n", ""), "bad").is_err());
        assert!(parse(&edited("rise = [1.3000", "high = [1.0]\nrise = [1.3000"), "bad").is_err());
        assert!(parse(&edited("rise = [1.3000, 1.7000", "rise = [1.3000, \"1.7000\""), "bad").is_err());
        assert!(parse(&edited("rise = [1.3000, 1.7000, 2.0000, 2.4000]", "rise = 1.3"), "bad").is_err());
        assert!(parse(&edited("[[0.1120, 0.7240, 1.3370], ", "[0.1120, 0.7240, 1.3370, "), "bad").is_err());
        assert!(parse(&edited("fall_charge = [[0.1950", "fall_charges = [[0.1950"), "bad").is_err());
    }

    // CHECKS

    #[test]
    fn lists_of_unequal_length_fail_naming_the_key() {
        let error = failure(&edited("rise = [1.3000, 1.7000, 2.0000, 2.4000]", "rise = [1.3000, 1.7000, 2.0000]"));
        assert!(error.contains(INVERTER_KEY) && error.contains("4 transitions but 3 rise figures"), "{error}");
        let error = failure(&edited("fall = [1.2000, 1.5000, 1.6000, 1.9000]", "fall = [1.2, 1.5, 1.6, 1.9, 2.0]"));
        assert!(error.contains(INVERTER_KEY) && error.contains("4 transitions but 5 fall figures"), "{error}");

        // A shortened transition list is first caught against the charge rows.
        let error =
            failure(&edited("transition = [5.0000, 20.0000, 80.0000, 320.0000]", "transition = [5.0, 20.0, 80.0]"));
        assert!(error.contains(INVERTER_KEY) && error.contains("3 transitions but 4 rise_charge rows"), "{error}");

        let error = failure(&edited(", [0.1960, 1.4380, 2.6490]]", "]"));
        assert!(error.contains(INVERTER_KEY) && error.contains("4 transitions but 3 rise_charge rows"), "{error}");
        let error =
            failure(&edited("[0.1680, 1.1470, 1.9720]]", "[0.1680, 1.1470, 1.9720], [0.1690, 1.1480, 1.9730]]"));
        assert!(error.contains(INVERTER_KEY) && error.contains("4 transitions but 5 fall_charge rows"), "{error}");

        let single = r#"["sky130_fd_sc_hd__inv_1".A]
transition = [5.0]
rise = [1.3]
fall = [1.2]
share = [0.5]
rise_charge = [[0.78]]
fall_charge = [[0.72]]
"#;
        assert!(failure(single).contains("1 transitions"));
        let empty = r#"["sky130_fd_sc_hd__inv_1".A]
transition = []
rise = []
fall = []
share = []
rise_charge = []
fall_charge = []
"#;
        assert!(failure(empty).contains("0 transitions"));
    }

    #[test]
    fn a_charge_row_of_the_wrong_length_fails_naming_the_key() {
        let error = failure(&edited("[0.1540, 1.0260, 1.8670]", "[0.1540, 1.0260]"));
        assert!(error.contains(INVERTER_KEY) && error.contains("3 shares but a rise_charge row of 2"), "{error}");
        let error = failure(&edited("[0.1430, 0.9610, 1.6590]", "[0.1430, 0.9610, 1.6590, 1.7590]"));
        assert!(error.contains(INVERTER_KEY) && error.contains("3 shares but a fall_charge row of 4"), "{error}");
        let error = failure(&edited("share = [0.1500, 0.6000, 0.8500]", "share = [0.1500, 0.6000]"));
        assert!(
            error.contains("at [\"sky130_fd_sc_hd__nand2_1\".B]")
                && error.contains("2 shares but a rise_charge row of 3"),
            "{error}"
        );
    }

    #[test]
    fn a_charge_row_that_does_not_increase_fails_naming_the_key() {
        for row in ["[0.1540, 1.8670, 1.8670]", "[0.1540, 1.8670, 1.0260]", "[1.0260, 0.1540, 1.8670]"] {
            let error = failure(&edited("[0.1540, 1.0260, 1.8670]", row));
            assert!(error.contains(INVERTER_KEY) && error.contains("rise_charge row"), "{row}: {error}");
        }
        let error = failure(&edited("[0.2560, 1.1230, 1.6420]", "[0.2560, 1.6420, 1.1230]"));
        assert!(error.contains("at [\"sky130_fd_sc_hd__nand2_1\".B]") && error.contains("fall_charge row"), "{error}");
    }

    #[test]
    fn a_non_positive_or_non_finite_charge_fails_naming_the_key() {
        for bad in ["0.0", "-0.1120", "nan"] {
            let error = failure(&edited("[[0.1120", &format!("[[{bad}")));
            assert!(error.contains(INVERTER_KEY) && error.contains("fall_charge row"), "{bad}: {error}");
        }
        let error = failure(&edited("2.6490]", "inf]"));
        assert!(error.contains(INVERTER_KEY) && error.contains("rise_charge row"), "{error}");
    }

    #[test]
    fn a_share_outside_the_swing_or_not_increasing_fails_naming_the_key() {
        let shares = "share = [0.1000, 0.5000, 0.9000]";
        for bad in [
            "share = [0.0, 0.5, 0.9]",
            "share = [-0.1, 0.5, 0.9]",
            "share = [0.1, 0.5, 1.0]",
            "share = [0.1, 0.5, 1.1]",
            "share = [0.1, nan, 0.9]",
            "share = [0.1, 0.5, 0.5]",
            "share = [0.5, 0.1, 0.9]",
        ] {
            let error = failure(&edited(shares, bad));
            assert!(error.contains(INVERTER_KEY) && error.contains("shares"), "{bad}: {error}");
        }

        // Just inside the swing at both ends.
        let receivers = parse(&edited(shares, "share = [0.0001, 0.5000, 0.9999]"), "inside").unwrap();
        let found = receivers.charges(INVERTER, "A", Edge::Rise, 5e-12).unwrap();
        assert!(close_charges(&found, &[(0.0001, 0.131), (0.5, 0.782), (0.9999, 1.423)]), "{found:?}");

        let empty = r#"["sky130_fd_sc_hd__inv_1".A]
transition = [5.0, 20.0]
rise = [1.3, 1.7]
fall = [1.2, 1.5]
share = []
rise_charge = [[], []]
fall_charge = [[], []]
"#;
        let error = failure(empty);
        assert!(error.contains(INVERTER_KEY) && error.contains("shares"), "{error}");
    }

    #[test]
    fn a_missing_share_fails_naming_the_key() {
        let error = failure(&edited("share = [0.2000, 0.4000, 0.8000]\n", ""));
        assert!(error.contains("bad") && error.contains("line 10"), "{error}");
        assert!(
            error.contains("[\"sky130_fd_sc_hd__nand2_1\".A]") && error.contains("missing field `share`"),
            "{error}"
        );

        let without: Vec<&str> = WRITTEN.lines().filter(|line| !line.starts_with("fall_charge = [[0.1120")).collect();
        assert_eq!(without.len(), WRITTEN.lines().count() - 1);
        let error = failure(&without.join("\n"));
        assert!(error.contains("line 2") && error.contains("missing field `fall_charge`"), "{error}");
    }

    #[test]
    fn transitions_that_do_not_increase_fail_naming_the_key() {
        for transitions in ["[5.0, 20.0, 20.0, 320.0]", "[5.0, 80.0, 20.0, 320.0]", "[320.0, 80.0, 20.0, 5.0]"] {
            let error = failure(&edited("[5.0000, 20.0000, 80.0000, 320.0000]", transitions));
            assert!(error.contains(INVERTER_KEY) && error.contains("do not increase"), "{error}");
        }
    }

    #[test]
    fn a_non_positive_or_non_finite_number_fails_naming_the_key() {
        for bad in ["-1.7000", "0.0", "nan", "inf"] {
            let error = failure(&edited("1.7000", bad));
            assert!(error.contains(INVERTER_KEY) && error.contains("rise figure"), "{bad}: {error}");
            let error = failure(&edited("[5.0000", &format!("[{bad}")));
            assert!(error.contains(INVERTER_KEY) && error.contains("transition of"), "{bad}: {error}");
        }
        let error = failure(&edited("[1.8045", "[-1.8045"));
        assert!(error.contains("at [\"sky130_fd_sc_hd__nand2_1\".B]") && error.contains("fall figure"), "{error}");
    }

    // WRITING

    type Rows = [[f64; 3]; 4];

    fn curve(
        transitions: [f64; 4],
        figures: ([f64; 4], [f64; 4]),
        shares: [f64; 3],
        charges: (Rows, Rows),
    ) -> ChargeCurve {
        let scaled = |values: &[f64], unit: f64| values.iter().map(|value| value * unit).collect::<Vec<f64>>();
        ChargeCurve {
            transitions: scaled(&transitions, 1e-12),
            rise: scaled(&figures.0, 1e-15),
            fall: scaled(&figures.1, 1e-15),
            shares: shares.to_vec(),
            rise_charges: charges.0.iter().map(|row| scaled(row, 1e-15)).collect(),
            fall_charges: charges.1.iter().map(|row| scaled(row, 1e-15)).collect(),
        }
    }

    /// The curves of the hand-written file, some numbers a little off their rounded figures.
    fn written_cells() -> Vec<(String, Vec<(String, ChargeCurve)>)> {
        let inverter = curve(
            [5.00001, 19.99996, 80.0, 320.0],
            ([1.30004, 1.69996, 2.0, 2.4], [1.2, 1.5, 1.6, 1.9]),
            [0.1, 0.50004, 0.9],
            (
                [[0.13104, 0.782, 1.423], [0.15396, 1.026, 1.867], [0.179, 1.211, 2.285], [0.196, 1.438, 2.649]],
                [[0.112, 0.724, 1.337], [0.127, 0.893, 1.548], [0.143, 0.961, 1.659], [0.168, 1.147, 1.97204]],
            ),
        );
        let first_nand = curve(
            [6.0, 30.0, 150.0, 750.0],
            ([1.5012, 1.81, 2.05, 2.26], [1.6023, 1.71, 1.93, 2.18]),
            [0.2, 0.4, 0.8],
            (
                [[0.221, 0.453, 0.984], [0.265, 0.547, 1.129], [0.302, 0.618, 1.256], [0.334, 0.679, 1.381]],
                [[0.236, 0.481, 0.997], [0.253, 0.516, 1.048], [0.287, 0.583, 1.184], [0.319, 0.644, 1.315]],
            ),
        );
        let second_nand = curve(
            [8.0, 40.0, 160.0, 800.0],
            ([1.7034, 2.01, 2.33, 2.55], [1.8045, 1.99, 2.12, 2.47]),
            [0.15, 0.6, 0.85],
            (
                [[0.187, 0.826, 1.214], [0.213, 0.942, 1.386], [0.249, 1.093, 1.597], [0.274, 1.198, 1.756]],
                [[0.195, 0.857, 1.238], [0.208, 0.915, 1.324], [0.229, 1.004, 1.451], [0.256, 1.123, 1.642]],
            ),
        );
        vec![
            (INVERTER.to_string(), vec![("A".to_string(), inverter)]),
            (NAND.to_string(), vec![("A".to_string(), first_nand), ("B".to_string(), second_nand)]),
        ]
    }

    #[test]
    fn the_writer_gives_the_hand_written_file() {
        let cells = written_cells();
        assert_eq!(write("tt_025C_1v20", &cells).unwrap(), WRITTEN);
    }

    #[test]
    fn the_writer_fails_on_a_figure_the_reader_would_refuse() {
        let cells = written_cells();

        let mut negative = cells.clone();
        negative[1].1[1].1.fall[2] = -1e-15;
        assert!(write("tt_025C_1v20", &negative).is_err());
        let mut infinite = cells.clone();
        infinite[0].1[0].1.rise[0] = f64::INFINITY;
        assert!(write("tt_025C_1v20", &infinite).is_err());
        let mut vanishing = cells.clone();
        vanishing[0].1[0].1.rise[3] = 0.00004e-15;
        assert!(write("tt_025C_1v20", &vanishing).is_err());
        let mut short = cells.clone();
        short[1].1[0].1.fall.pop();
        let error = write("tt_025C_1v20", &short).unwrap_err();
        assert!(error.0.contains("sky130_fd_sc_hd__nand2_1 A at tt_025C_1v20"), "{error}");
        let mut unordered = cells.clone();
        unordered[0].1[0].1.transitions.swap(1, 2);
        assert!(write("tt_025C_1v20", &unordered).is_err());

        // Charges and shares are checked as rounded, so neighbours that round alike fail.
        let mut vanishing_charge = cells.clone();
        vanishing_charge[1].1[1].1.rise_charges[0][0] = 0.00004e-15;
        let error = write("tt_025C_1v20", &vanishing_charge).unwrap_err();
        assert!(
            error.0.contains("sky130_fd_sc_hd__nand2_1 B at tt_025C_1v20") && error.0.contains("rise_charge"),
            "{error}"
        );
        let mut level = cells.clone();
        level[0].1[0].1.fall_charges[2][1] = 1.65904e-15;
        let error = write("tt_025C_1v20", &level).unwrap_err();
        assert!(error.0.contains("fall_charge"), "{error}");
        let mut full = cells.clone();
        full[1].1[0].1.shares[2] = 0.99996;
        let error = write("tt_025C_1v20", &full).unwrap_err();
        assert!(error.0.contains("shares"), "{error}");
        let mut ragged = cells.clone();
        ragged[1].1[0].1.fall_charges[3].pop();
        let error = write("tt_025C_1v20", &ragged).unwrap_err();
        assert!(error.0.contains("3 shares but a fall_charge row of 2"), "{error}");

        let mut dotted = cells;
        dotted[0].1[0].0 = "A.B".to_string();
        assert!(write("tt_025C_1v20", &dotted).is_err());
    }
}
