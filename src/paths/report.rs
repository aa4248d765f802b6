use std::fmt::Write as _;

use crate::error::Result;
use crate::fail;
use crate::model::Edge;
use crate::paths::case::PathCase;
use crate::paths::engine::EngineEdge;
use crate::paths::opensta::{StaPath, StaRun, CALCULATORS};
use crate::paths::reference::EdgeRuns;
use crate::paths::{error_pct, worst};

/// OpenSTA's default delay calculator, whose error the spec row paths gates.
pub const DEFAULT_CALCULATOR: &str = CALCULATORS[0];

/// One case timed every way: ngspice's runs of each input edge, OpenSTA, and our engine where it ran.
pub struct Timed {
    pub case: PathCase,
    pub reference: [EdgeRuns; 2],
    pub sta: StaRun,
    pub ours: Option<[std::result::Result<EngineEdge, String>; 2]>,
}

fn edge_index(edge: Edge) -> usize {
    match edge {
        Edge::Rise => 0,
        Edge::Fall => 1,
    }
}

impl Timed {
    pub fn sta_path(&self, calculator: &str, input_edge: Edge) -> Result<&StaPath> {
        let found: Vec<&StaPath> = self
            .sta
            .paths
            .iter()
            .filter(|path| path.calculator == calculator && path.input_edge == input_edge)
            .collect();
        match found.as_slice() {
            [path] => Ok(path),
            _ => fail!(
                "OpenSTA gave {} paths of case {} for {calculator} and a {} input",
                found.len(),
                self.case.name,
                input_edge.word()
            ),
        }
    }

    /// OpenSTA's error at the path end against ngspice's worst total, in percent, signed.
    pub fn sta_error(&self, calculator: &str, input_edge: Edge) -> Result<f64> {
        let path = self.sta_path(calculator, input_edge)?;
        let Some(arrival) = path.arrivals.last() else {
            fail!("OpenSTA's {calculator} path of case {} has no arrival", self.case.name);
        };
        let reference = self.reference[edge_index(input_edge)].reference().total();
        Ok(error_pct(*arrival, reference))
    }
}

impl Timed {
    /// The latest ngspice run that ends on the same edge as OpenSTA's path, against which the
    /// stages are compared. With one stage of both senses on a path, as in every case here, the
    /// end edge fixes the edge at every pin.
    pub fn stage_reference(&self, input_edge: Edge) -> Result<&crate::paths::reference::Run> {
        let end_edge = self.sta_path(DEFAULT_CALCULATOR, input_edge)?.end_edge;
        let runs = &self.reference[edge_index(input_edge)].runs;
        let matching: Vec<&crate::paths::reference::Run> =
            runs.iter().filter(|run| run.pins.last().map(|pin| pin.edge) == Some(end_edge)).collect();
        let totals: Vec<f64> = matching.iter().map(|run| run.total()).collect();
        match crate::paths::reference::latest(&totals) {
            Some(index) => Ok(matching[index]),
            None => fail!(
                "no ngspice run of case {} with a {} input ends {} as OpenSTA's path does",
                self.case.name,
                input_edge.word(),
                end_edge.word()
            ),
        }
    }
}

/// The case and input edge of the worst error of the default calculator, and that error.
pub struct Worst {
    pub case: String,
    pub input_edge: Edge,
    pub error_pct: f64,
}

pub fn worst_error(timed: &[Timed]) -> Result<Worst> {
    let mut places = Vec::new();
    let mut errors = Vec::new();
    for one in timed {
        for edge in [Edge::Rise, Edge::Fall] {
            places.push((one.case.name.clone(), edge));
            errors.push(one.sta_error(DEFAULT_CALCULATOR, edge)?);
        }
    }
    let Some(index) = worst(&errors) else {
        fail!("no path error to judge, or one that is not finite: {errors:?}");
    };
    let (case, input_edge) = places.swap_remove(index);
    Ok(Worst { case, input_edge, error_pct: errors[index] })
}

// TABLES

pub fn preamble(command: &str) -> String {
    format!(
        "Written by `{command}`. Each path and input edge gives ngspice's total from the input port to the output port, the worst over every combination of the stages' side states, with the states that gave it. OpenSTA times the same netlist, SPEF and SDC from our Liberty with each of its delay calculators, and our engine sums its stage delays (the current-source driver of the nets into each stage's net) in the worst states. The spec row paths gates the default calculator, {DEFAULT_CALCULATOR}; the other columns gate nothing."
    )
}

fn states(case: &PathCase, combination: &[usize]) -> String {
    let mut words = Vec::new();
    for (stage, &state) in case.stages.iter().zip(combination) {
        let levels: Vec<String> =
            stage.states[state].iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
        if !levels.is_empty() {
            words.push(format!("{} {}", stage.instance, levels.join(" ")));
        }
    }
    if words.is_empty() {
        "none".to_string()
    } else {
        words.join(", ")
    }
}

fn short(cell: &str) -> &str {
    cell.trim_start_matches("sky130_fd_sc_hd__")
}

/// The path table and the stage table of one corner, in Markdown.
pub fn tables(corner: &str, timed: &[Timed]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "## {corner}\n").unwrap();
    writeln!(
        text,
        "| path | input | worst side states | ends | ngspice ps | {} ps | {} % | {} % | {} % | ours % |",
        DEFAULT_CALCULATOR, CALCULATORS[0], CALCULATORS[1], CALCULATORS[2]
    )
    .unwrap();
    writeln!(text, "|---|---|---|---|---:|---:|---:|---:|---:|---:|").unwrap();
    for one in timed {
        for edge in [Edge::Rise, Edge::Fall] {
            let reference = one.reference[edge_index(edge)].reference();
            let path = one.sta_path(DEFAULT_CALCULATOR, edge)?;
            let arrival = path.arrivals.last().copied().unwrap_or(f64::NAN);
            let ends =
                format!("{} {}", reference.pins.last().map_or("none", |pin| pin.edge.word()), path.end_edge.word());
            let mut cells = Vec::new();
            for calculator in CALCULATORS {
                cells.push(format!("{:+.1}", one.sta_error(calculator, edge)?));
            }
            let ours = match &one.ours {
                None => "not run".to_string(),
                Some(pair) => match &pair[edge_index(edge)] {
                    Ok(timing) => format!("{:+.1}", error_pct(timing.total(), reference.total())),
                    Err(_) => "failed".to_string(),
                },
            };
            writeln!(
                text,
                "| {} | {} | {} | {ends} | {:.1} | {:.1} | {} | {} |",
                one.case.name,
                edge.word(),
                states(&one.case, &reference.request.combination),
                reference.total() * 1e12,
                arrival * 1e12,
                cells.join(" | "),
                ours
            )
            .unwrap();
        }
    }

    writeln!(text, "\nThe column ends gives the output port's edge in ngspice's worst run and in OpenSTA's path. Each stage runs from its input pin to the next stage's input pin, or to the output port, in ngspice's latest run that ends on OpenSTA's edge. Errors are signed against ngspice, in ps and in percent of the stage's delay.\n").unwrap();
    writeln!(text, "| path | input | stage | cell | ngspice ps | {DEFAULT_CALCULATOR} ps | % | ours ps | % |").unwrap();
    writeln!(text, "|---|---|---|---|---:|---:|---:|---:|---:|").unwrap();
    for one in timed {
        for edge in [Edge::Rise, Edge::Fall] {
            let reference = one.stage_reference(edge)?.arrivals();
            let sta = &one.sta_path(DEFAULT_CALCULATOR, edge)?.arrivals;
            if sta.len() != reference.len() {
                fail!("OpenSTA gives {} arrivals on case {} and ngspice {}", sta.len(), one.case.name, reference.len());
            }
            for (number, stage) in one.case.stages.iter().enumerate() {
                let direct = reference[number + 1] - reference[number];
                let timed = sta[number + 1] - sta[number];
                let ours = match &one.ours {
                    Some(pair) => match &pair[edge_index(edge)] {
                        Ok(timing) => {
                            // Our engine ran in the worst states, so it is compared with that run.
                            let worst = one.reference[edge_index(edge)].reference().arrivals();
                            let direct = worst[number + 1] - worst[number];
                            let delay = timing.stages[number].delay;
                            format!("{:+.1} | {:+.1}", (delay - direct) * 1e12, error_pct(delay, direct))
                        }
                        Err(_) => "failed | ".to_string(),
                    },
                    None => "not run | ".to_string(),
                };
                writeln!(
                    text,
                    "| {} | {} | {} | {} | {:.1} | {:+.1} | {:+.1} | {} |",
                    one.case.name,
                    edge.word(),
                    stage.instance,
                    short(&stage.cell),
                    direct * 1e12,
                    (timed - direct) * 1e12,
                    error_pct(timed, direct),
                    ours
                )
                .unwrap();
            }
        }
    }

    let runs: usize = timed.iter().map(|one| one.reference.iter().map(|edge| edge.runs.len()).sum::<usize>()).sum();
    let points: usize = timed
        .iter()
        .flat_map(|one| one.reference.iter().flat_map(|edge| edge.runs.iter().map(|run| run.time_points)))
        .sum();
    writeln!(text, "\nngspice ran {runs} combinations of side states and input edges, {points} time points.").unwrap();

    let failures: Vec<String> = timed
        .iter()
        .filter_map(|one| one.ours.as_ref().map(|pair| (one, pair)))
        .flat_map(|(one, pair)| {
            [Edge::Rise, Edge::Fall].into_iter().filter_map(move |edge| match &pair[edge_index(edge)] {
                Err(reason) => Some(format!("- {} {}: {reason}", one.case.name, edge.word())),
                Ok(_) => None,
            })
        })
        .collect();
    if !failures.is_empty() {
        writeln!(text, "\nOur engine could not time these:\n\n{}", failures.join("\n")).unwrap();
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::paths::reference::{PinTime, Request, Run};

    const CASE: &str = r#"
name = "one"
corner = "tt_025C_1v20"
transition_ps = 100.0
load_ff = 2.0

[[stage]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "stage1"
input = "A"
output = "Y"
states = [{}]
"#;

    fn run(input_edge: Edge, total: f64) -> Run {
        let pin = |time: f64, edge: Edge| PinTime { edge, time, transition: 10e-12 };
        let output_edge = input_edge.opposite();
        Run {
            request: Request { input_edge, combination: vec![0] },
            pins: vec![
                pin(100e-12, input_edge),
                pin(101e-12, input_edge),
                pin(100e-12 + total, output_edge),
                pin(100e-12 + total, output_edge),
            ],
            time_points: 1,
        }
    }

    fn sta_path(calculator: &str, input_edge: Edge, arrival: f64) -> StaPath {
        StaPath {
            calculator: calculator.to_string(),
            input_edge,
            end_edge: input_edge.opposite(),
            arrivals: vec![1e-12, arrival],
            slews: vec![10e-12, 10e-12],
        }
    }

    /// A case whose default calculator gives `rise` and `fall` against ngspice totals of 100 ps.
    fn timed(name: &str, rise: f64, fall: f64) -> Timed {
        let mut paths = Vec::new();
        for calculator in CALCULATORS {
            paths.push(sta_path(calculator, Edge::Rise, rise));
            paths.push(sta_path(calculator, Edge::Fall, fall));
        }
        Timed {
            case: PathCase::parse(&CASE.replace("\"one\"", &format!("\"{name}\"")), "test").unwrap(),
            reference: [
                EdgeRuns::new(Edge::Rise, vec![run(Edge::Rise, 100e-12)]).unwrap(),
                EdgeRuns::new(Edge::Fall, vec![run(Edge::Fall, 90e-12), run(Edge::Fall, 100e-12)]).unwrap(),
            ],
            sta: StaRun { paths, warnings: Vec::new(), violations: Vec::new() },
            ours: None,
        }
    }

    #[test]
    fn an_error_is_taken_at_the_path_end_against_the_latest_run() {
        let one = timed("one", 105e-12, 89.99e-12);
        assert!((one.sta_error(DEFAULT_CALCULATOR, Edge::Rise).unwrap() - 5.0).abs() < 1e-9);
        // The falling input's reference is its later run of 100 ps, not the 90 ps one.
        assert!((one.sta_error(DEFAULT_CALCULATOR, Edge::Fall).unwrap() + 10.01).abs() < 1e-9);
    }

    #[test]
    fn the_worst_error_is_found_in_either_order_and_keeps_its_place() {
        let early = timed("early", 105e-12, 89.99e-12);
        let late = timed("late", 103e-12, 104e-12);
        for order in [[&early, &late], [&late, &early]] {
            let list: Vec<Timed> = order
                .iter()
                .map(|one| timed(&one.case.name, arrival(one, Edge::Rise), arrival(one, Edge::Fall)))
                .collect();
            let worst = worst_error(&list).unwrap();
            assert_eq!((worst.case.as_str(), worst.input_edge), ("early", Edge::Fall));
            assert!((worst.error_pct + 10.01).abs() < 1e-9, "{}", worst.error_pct);
        }
    }

    fn arrival(one: &Timed, edge: Edge) -> f64 {
        *one.sta_path(DEFAULT_CALCULATOR, edge).unwrap().arrivals.last().unwrap()
    }

    #[test]
    fn a_missing_doubled_or_unfinished_path_fails() {
        let mut one = timed("one", 105e-12, 95e-12);
        one.sta.paths.retain(|path| !(path.calculator == DEFAULT_CALCULATOR && path.input_edge == Edge::Fall));
        assert!(worst_error(&[one]).is_err());

        let mut one = timed("one", 105e-12, 95e-12);
        one.sta.paths.push(sta_path(DEFAULT_CALCULATOR, Edge::Rise, 105e-12));
        assert!(worst_error(&[one]).is_err());

        let one = timed("one", f64::NAN, 95e-12);
        assert!(worst_error(&[one]).is_err());
        assert!(worst_error(&[]).is_err());
    }

    #[test]
    fn the_tables_give_each_stage_and_the_path_end() {
        let text = tables("tt_025C_1v20", &[timed("one", 105e-12, 95e-12)]).unwrap();
        assert!(
            text.contains("| one | rise | none | fall fall | 100.0 | 105.0 | +5.0 | +5.0 | +5.0 | not run |"),
            "{text}"
        );
        // The stage runs from its input pin at 1 ps to the output port at 100 ps: 99 ps, and OpenSTA's 104 ps.
        assert!(text.contains("| one | rise | stage1 | inv_1 | 99.0 | +5.0 | +5.1 | not run |  |"), "{text}");
    }
}
