use std::fmt::Write as _;
use std::path::Path;

use crate::characterize::{Characterizer, Timing};
use crate::config::Config;
use crate::error::{Context, Result};
use crate::fail;
use crate::kit::Kit;
use crate::liberty::header::Header;
use crate::liberty::parser::{self, Group};
use crate::liberty::table::Table;
use crate::library::{self, all_arcs, Shared, Units};
use crate::logic::Arc;
use crate::measure::Thresholds;
use crate::model::{Edge, TimingType};
use crate::pool::Engine;

/// The row's bound: 5% of the direct run, or 2 ps where that is more.
pub const BOUND_SHARE: f64 = 0.05;
pub const BOUND_FLOOR: f64 = 2e-12;

/// Error of a table entry against a direct run, as a ratio to the bound; above 1 is a miss.
pub fn ratio(direct: f64, table: f64) -> f64 {
    (table - direct).abs() / (BOUND_SHARE * direct.abs()).max(BOUND_FLOOR)
}

/// One table entry, on or between grid points, against its direct run. Times in seconds,
/// loads in farads.
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    pub cell: String,
    pub group: String,
    pub figure: String,
    pub transition: f64,
    pub load: f64,
    pub table: f64,
    pub direct: f64,
    pub ratio: f64,
}

/// The check with the largest ratio; a NaN ratio is the worst of all.
pub fn worst(checks: &[Check]) -> Result<&Check> {
    let mut worst: Option<&Check> = None;
    for check in checks {
        if check.ratio.is_nan() {
            fail!("{} {} {} gives no ratio", check.cell, check.group, check.figure);
        }
        if worst.is_none_or(|found| check.ratio > found.ratio) {
            worst = Some(check);
        }
    }
    worst.ok_or_else(|| crate::error!("no three-state table was checked"))
}

/// Grid points of a table and the centres of its grid cells.
pub fn points(transitions: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut found = Vec::new();
    for &transition in transitions {
        for &load in loads {
            found.push((transition, load));
        }
    }
    for pair in transitions.windows(2) {
        for span in loads.windows(2) {
            found.push((0.5 * (pair[0] + pair[1]), 0.5 * (span[0] + span[1])));
        }
    }
    found
}

// LIBERTY

/// Rise and fall capacitance of a pin, in the library's unit.
pub fn pin_capacitance(pin: &Group, place: &str) -> Result<(f64, f64)> {
    let number = |name: &str| -> Result<f64> {
        let Some(value) = pin.simple(name) else {
            fail!("{place} has no {name}");
        };
        match value.text().parse::<f64>() {
            Ok(number) if number.is_finite() && number > 0.0 => Ok(number),
            _ => fail!("{place} has a {name} of {}, not a positive number", value.text()),
        }
    };
    Ok((number("rise_capacitance")?, number("fall_capacitance")?))
}

/// A timing group's table in seconds and farads.
pub fn table(group: &Group, kind: &str, units: &Units, place: &str) -> Result<Table> {
    let Some(found) = group.groups(kind).next() else {
        fail!("{place} has no {kind}");
    };
    let table = Table::from_group(found).context(|| format!("{place}, {kind}"))?;
    Table::new(
        table.index_1.iter().map(|value| value * units.time).collect(),
        table.index_2.iter().map(|value| value * units.capacitance).collect(),
        table.values.iter().map(|row| row.iter().map(|value| value * units.time).collect()).collect(),
    )
}

// BENCH

/// Every combinational and enable table of each three-state output in the corner's library,
/// against direct runs that load the output with the index less the pin's own capacitance, as
/// the library gives it for that edge. Disable tables are judged by the disable row.
pub fn run(config: &Config, kit: &Kit, engine: &Engine, corner: &str, library_file: &Path) -> Result<Vec<Check>> {
    let text = std::fs::read_to_string(library_file).context(|| format!("cannot read {}", library_file.display()))?;
    let library = parser::parse(&text).context(|| format!("cannot parse {}", library_file.display()))?;
    let source = library_file.display().to_string();
    let header = Header::from_library(&library, &source);
    let units = Units::from_header(&header)?;
    let thresholds = Thresholds::from_header(&header)?;
    let corner = config.corner(corner)?;
    let shared = Shared::new(kit, engine, &kit.header()?)?;

    let mut checks = Vec::new();
    for cell_group in library.groups("cell") {
        let Some(name) = cell_group.args.first() else {
            fail!("{source} has a cell group without a name");
        };
        let three_state: Vec<&Group> =
            cell_group.groups("pin").filter(|pin| pin.simple("three_state").is_some()).collect();
        if three_state.is_empty() {
            continue;
        }
        let cell = kit.cell(name)?;
        let held: Vec<String> = three_state.iter().map(|pin| pin.args.first().cloned().unwrap_or_default()).collect();
        let job = format!("tristate.{name}.{}", corner.name);
        let mut characterizer = library::characterizer(&shared, &cell, corner, 0, &job, held)?;
        characterizer.bypass_cache = true;
        let arcs = all_arcs(&characterizer.truth_table()?)?;

        for pin in three_state {
            let output = pin.args.first().cloned().unwrap_or_default();
            let place = format!("{name} pin {output} in {source}");
            let (rise, fall) = pin_capacitance(pin, &place)?;
            let own = |edge: Edge| match edge {
                Edge::Rise => rise * units.capacitance,
                Edge::Fall => fall * units.capacitance,
            };
            for group in pin.groups("timing") {
                let attribute = |attribute: &str| -> Result<String> {
                    match group.simple(attribute) {
                        Some(value) => Ok(value.text().to_string()),
                        None => fail!("a timing group of {place} has no {attribute}"),
                    }
                };
                let timing_type = match attribute("timing_type")?.as_str() {
                    "combinational" => TimingType::Combinational,
                    "three_state_enable" => TimingType::ThreeStateEnable,
                    "three_state_disable" => continue,
                    other => fail!("{place} has a {other} group, which this bench does not judge"),
                };
                let related = attribute("related_pin")?;
                let sense = attribute("timing_sense")?;
                let Some(arc) = arcs.iter().find(|arc| {
                    arc.input == related
                        && arc.output == output
                        && arc.timing_type == timing_type
                        && arc.sense.liberty() == sense
                }) else {
                    fail!(
                        "{place} has a {sense} {} group from {related} that the cell's truth table does not give",
                        timing_type.liberty()
                    );
                };
                let label = format!("{related} to {output} {} {sense}", timing_type.liberty());
                for edge in [Edge::Rise, Edge::Fall] {
                    let delay = table(group, &format!("cell_{}", edge.word()), &units, &place)?;
                    let transition = table(group, &format!("{}_transition", edge.word()), &units, &place)?;
                    for (slew, load) in points(&delay.index_1, &delay.index_2) {
                        let direct = direct(&mut characterizer, arc, edge, slew, load - own(edge), &thresholds)
                            .context(|| format!("{label}, output {}", edge.word()))?;
                        for (figure, table, value) in
                            [("cell", &delay, direct.delay), ("transition", &transition, direct.transition)]
                        {
                            let looked_up = table.lookup(slew, load)?;
                            checks.push(Check {
                                cell: name.clone(),
                                group: label.clone(),
                                figure: format!("{figure}_{}", edge.word()),
                                transition: slew,
                                load,
                                table: looked_up,
                                direct: value,
                                ratio: ratio(value, looked_up),
                            });
                        }
                    }
                }
            }
        }
        characterizer.simulator.finish();
    }
    if checks.is_empty() {
        fail!("{source} holds no three-state output to check");
    }
    Ok(checks)
}

/// Worst timing over an arc's side states with `external` attached to the output itself.
fn direct(
    characterizer: &mut Characterizer,
    arc: &Arc,
    edge: Edge,
    transition: f64,
    external: f64,
    thresholds: &Thresholds,
) -> Result<Timing> {
    if external <= 0.0 {
        fail!("a load index leaves {:.4} fF beside the pin's own capacitance", external * 1e15);
    }
    let mut timings = Vec::new();
    for state in arc.states_for(edge) {
        let window = characterizer.estimate(arc, edge, state)?.window(external);
        let stimulus = characterizer.stimulus(arc, edge, state, transition, external, window);
        let placement = characterizer.placement(arc, edge, state, transition, external)?;
        let observation = characterizer.observe(&stimulus, false, Some(&placement))?;
        timings.push(characterizer.read(&observation, arc, edge, thresholds)?);
    }
    crate::characterize::worst(&timings)
}

/// Markdown account: the worst entry of every table and the figure.
pub fn report(corner: &str, checks: &[Check], command: &str) -> Result<String> {
    let overall = worst(checks)?;
    let mut text = String::new();
    let _ = writeln!(text, "# Three-state tables at {corner}\n");
    let _ = writeln!(text, "Written by `{command}`. Each table is compared with direct runs on its grid points and at the centres of its grid cells.\n");
    let _ = writeln!(
        text,
        "| cell | group | table | points | worst at (ps, fF) | table (ps) | direct (ps) | ratio to 5% or 2 ps |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    let mut keys: Vec<(&str, &str, &str)> = Vec::new();
    for check in checks {
        let key = (check.cell.as_str(), check.group.as_str(), check.figure.as_str());
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    for (cell, group, figure) in keys {
        let same: Vec<Check> = checks
            .iter()
            .filter(|check| check.cell == cell && check.group == group && check.figure == figure)
            .cloned()
            .collect();
        let found = worst(&same)?;
        let _ = writeln!(
            text,
            "| {cell} | {group} | {figure} | {} | {:.2}, {:.3} | {:.2} | {:.2} | {:.3} |",
            same.len(),
            found.transition * 1e12,
            found.load * 1e15,
            found.table * 1e12,
            found.direct * 1e12,
            found.ratio
        );
    }
    let _ =
        writeln!(text, "\nWorst ratio {:.3} ({} {} {}).", overall.ratio, overall.cell, overall.group, overall.figure);
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(ratio: f64) -> Check {
        Check {
            cell: "cell".to_string(),
            group: "A to Z".to_string(),
            figure: "cell_rise".to_string(),
            transition: 0.0,
            load: 0.0,
            table: 0.0,
            direct: 0.0,
            ratio,
        }
    }

    #[test]
    fn ratio_is_five_percent_or_two_picoseconds() {
        // 5% of 100 ps is 5 ps.
        assert!(ratio(100e-12, 104.9e-12) < 1.0);
        assert!(ratio(100e-12, 105.1e-12) > 1.0);
        assert!(ratio(100e-12, 94.9e-12) > 1.0);
        // Below 40 ps the 2 ps floor holds.
        assert!(ratio(20e-12, 21.9e-12) < 1.0);
        assert!(ratio(20e-12, 22.1e-12) > 1.0);
        assert!(ratio(-20e-12, -22.1e-12) > 1.0);
    }

    #[test]
    fn worst_takes_the_largest_ratio_in_either_order() {
        let (small, large) = (check(0.2), check(0.7));
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().ratio, 0.7);
        assert_eq!(worst(&[large, small]).unwrap().ratio, 0.7);
    }

    #[test]
    fn worst_fails_on_nothing_or_a_missing_ratio() {
        assert!(worst(&[]).is_err());
        assert!(worst(&[check(0.2), check(f64::NAN)]).is_err());
    }

    #[test]
    fn points_are_the_grid_and_the_centres() {
        let found = points(&[1.0, 2.0, 4.0], &[10.0, 30.0]);
        assert_eq!(found.len(), 6 + 2);
        assert!(found.contains(&(4.0, 30.0)));
        assert!(found.contains(&(3.0, 20.0)));
        assert!(found.contains(&(1.5, 20.0)));
    }

    fn pin(text: &str) -> Group {
        let library = parser::parse(&format!("library (test) {{ cell (c) {{ pin (Z) {{ {text} }} }} }}")).unwrap();
        let found = library.groups("cell").next().unwrap().groups("pin").next().unwrap().clone();
        found
    }

    #[test]
    fn pin_capacitance_reads_both_edges_and_fails_on_a_missing_or_garbled_one() {
        let both = pin("rise_capacitance : 0.0031; fall_capacitance : 0.0029;");
        assert_eq!(pin_capacitance(&both, "Z").unwrap(), (0.0031, 0.0029));
        assert!(pin_capacitance(&pin("rise_capacitance : 0.0031;"), "Z").is_err());
        assert!(pin_capacitance(&pin("rise_capacitance : 0.0031; fall_capacitance : 0.00x9;"), "Z").is_err());
        assert!(pin_capacitance(&pin("rise_capacitance : 0.0031; fall_capacitance : -0.0029;"), "Z").is_err());
    }
}
