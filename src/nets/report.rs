use std::fmt::Write;

use crate::error::Result;
use crate::fail;
use crate::nets::evaluate::{Judged, Loaded};
use crate::nets::opensta::{StaRun, CALCULATORS};
use crate::nets::Ratios;

/// The worst of the three ratios over every case and edge, with where it stands.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub ratio: f64,
    pub case: String,
    pub edge: String,
    pub figure: &'static str,
}

pub fn worst(cases: &[Loaded], judged: &[Vec<Judged>]) -> Result<Worst> {
    let mut found: Option<Worst> = None;
    if cases.len() != judged.len() {
        fail!("{} cases against {} judged", cases.len(), judged.len());
    }
    for (loaded, edges) in cases.iter().zip(judged) {
        if edges.is_empty() {
            fail!("net case {} has no judged edge", loaded.case.name);
        }
        for edge in edges {
            let Ratios { load_pin, pi_tree, ceff_pi } = edge.ratios;
            for (figure, ratio) in
                [("load pin", load_pin), ("reduced net against tree", pi_tree), ("Ceff against reduced net", ceff_pi)]
            {
                if !ratio.is_finite() {
                    fail!("net case {} has a {figure} ratio of {ratio}", loaded.case.name);
                }
                if found.as_ref().map_or(true, |worst| ratio > worst.ratio) {
                    found = Some(Worst {
                        ratio,
                        case: loaded.case.name.clone(),
                        edge: edge.measured.input_edge.word().to_string(),
                        figure,
                    });
                }
            }
        }
    }
    found.ok_or_else(|| crate::error!("no net case to judge"))
}

fn picoseconds(value: f64) -> String {
    format!("{:.2}", value * 1e12)
}

fn percent(value: f64, reference: f64) -> String {
    format!("{:+.1}%", 100.0 * (value / reference - 1.0))
}

/// One corner's table: our timing and the direct run at every receiver pin, the three ratios of
/// each edge, and OpenSTA's load-pin errors where it ran.
pub fn table(corner: &str, cases: &[Loaded], judged: &[Vec<Judged>], sta: Option<&[StaRun]>) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "### {corner}\n").unwrap();
    let mut header = "| case | input | pin | Ceff / C total | delay ours (ps) | direct (ps) | transition ours (ps) | direct (ps) | driver pin ours (ps) | into tree (ps) | into reduced net | into Ceff | driver transition ours (ps) | into tree (ps) | load pin | reduced against tree | Ceff against pi |".to_string();
    let mut rule = "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|".to_string();
    if sta.is_some() {
        for calculator in CALCULATORS {
            header.push_str(&format!(" {calculator} |"));
            rule.push_str("---|");
        }
    }
    writeln!(text, "{header}\n{rule}").unwrap();

    let mut notes = Vec::new();
    for (index, (loaded, edges)) in cases.iter().zip(judged).enumerate() {
        for edge in edges {
            let chosen = &edge.modelled[0];
            let total = chosen.reduced.total();
            for (pin_index, (ours, direct)) in chosen.loads.iter().zip(&edge.measured.loads).enumerate() {
                let first = pin_index == 0;
                let ratio_text = |value: f64| if first { format!("{value:.2}") } else { String::new() };
                let driver_text = |value: f64| if first { picoseconds(value) } else { String::new() };
                let mut row = format!(
                    "| {} | {} | {} | {:.3} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                    loaded.case.name,
                    edge.measured.input_edge.word(),
                    ours.pin,
                    chosen.ceff / total,
                    picoseconds(ours.delay),
                    picoseconds(direct.delay),
                    picoseconds(ours.transition),
                    picoseconds(direct.transition),
                    driver_text(chosen.driver_pin.delay),
                    driver_text(edge.measured.driver.delay),
                    driver_text(edge.measured.pi.delay),
                    driver_text(edge.measured.ceff.delay),
                    driver_text(chosen.driver_pin.transition),
                    driver_text(edge.measured.driver.transition),
                    format!("{:.2}", crate::nets::ratio(ours.delay, direct.delay)),
                    ratio_text(edge.ratios.pi_tree),
                    ratio_text(edge.ratios.ceff_pi),
                );
                if let Some(runs) = sta {
                    for calculator in CALCULATORS {
                        let Some(timing) = runs[index].timings.iter().find(|timing| {
                            timing.calculator == calculator
                                && timing.input_edge == edge.measured.input_edge
                                && timing.pin == ours.pin
                        }) else {
                            fail!("OpenSTA gave no {calculator} timing of {} in {}", ours.pin, loaded.case.name);
                        };
                        row.push_str(&format!(" {} |", percent(timing.delay, direct.delay)));
                        let resistive = loaded.net.resistors.iter().any(|resistor| resistor.ohms > 1.0);
                        if resistive && timing.wire_delay() == 0.0 {
                            notes.push(format!(
                                "{calculator} gives no wire delay to {} in {} ({} input), a resistive net.",
                                ours.pin,
                                loaded.case.name,
                                edge.measured.input_edge.word()
                            ));
                        }
                    }
                }
                writeln!(text, "{row}").unwrap();
            }
        }
        if loaded.case.name.starts_with("mesh") && sta.is_some() {
            notes.push(format!(
                "{} is a mesh; OpenSTA's pi and Arnoldi reductions drop the resistor that closes its loop, so its columns time the net reduced to a tree.",
                loaded.case.name
            ));
        }
    }
    let worst = worst(cases, judged)?;
    writeln!(text, "\nWorst ratio {:.3}: {} of {} with a {} input.", worst.ratio, worst.figure, worst.case, worst.edge)
        .unwrap();
    for note in notes {
        writeln!(text, "\n- {note}").unwrap();
    }
    Ok(text)
}
