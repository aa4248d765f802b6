use std::path::Path;

use crate::config::Corner;
use crate::error::{Context, Result};
use crate::kit::Kit;
use crate::model::Edge;
use crate::nets::case::NetCase;
use crate::nets::driver::Model;
use crate::nets::evaluate::{judge, model_case, Library, Loaded};
use crate::nets::generate::{
    self, drive_resistance, middle_transition, shielding, wire_share, Builder, Jitter, BUF_8, INV_1, O311AI_1,
};
use crate::nets::opensta;
use crate::nets::reference::Models;
use crate::nets::{loaded, ratio, ReceiverLoads};
use crate::pool::Engine;
use crate::spef::{self, Spef};

/// Shielding ratios of the sweep: geometric from the first to the last, this many steps.
pub const RATIOS: (f64, f64, usize) = (0.02, 15.0, 14);
pub const SEGMENTS: [usize; 2] = [1, 10];

/// One line of the sweep: its case, net and shielding ratio.
pub struct SweepCase {
    pub loaded: Loaded,
    pub shielding: f64,
    pub segments: usize,
}

/// The sweep's cases: each driver on lines of 1 and 10 segments into one inv_1, the line's
/// resistance set for each shielding ratio of RATIOS, at a wire capacitance made smaller where
/// the load pin's slew would leave the receiver's transition axis.
pub fn sweep(corner: &Corner, library: &Library, receivers: &dyn ReceiverLoads) -> Result<Vec<SweepCase>> {
    let mut cases = Vec::new();
    for driver in [&BUF_8, &O311AI_1] {
        let probe = generate::case("probe", &corner.name, 1.0, driver, &[&INV_1]);
        let arc = library.arc(&probe)?;
        let transition_ps = middle_transition(&arc);
        let resistance = drive_resistance(&arc, transition_ps * 1e-12)?;
        let farads =
            wire_share(driver) * generate::max_capacitance(&library.group, &library.units, driver.cell, driver.output)?;
        for segments in SEGMENTS {
            let line = |name: &str, ohms: f64, farads: f64| -> (NetCase, spef::Net) {
                let case = generate::case(name, &corner.name, transition_ps, driver, &[&INV_1]);
                let mut builder = Builder::new(&case);
                let pins = case.receiver_pins();
                builder.line(&case.driver_pin(), &pins[0], segments, ohms, farads, &mut Jitter::none());
                (case, builder.finish())
            };
            let (first, last, steps) = RATIOS;
            for step in 0..steps {
                let target = first * (last / first).powf(step as f64 / (steps - 1) as f64);
                let short = driver.cell.trim_start_matches("sky130_fd_sc_hd__");
                let name = format!("sweep_{short}_line{segments}_{step:02}");
                let at_ratio = |farads: f64| -> Result<(NetCase, spef::Net)> {
                    let (probe_case, probe_net) = line("probe", 1e3, farads);
                    let guess = crate::nets::first_guess(&probe_case);
                    let unit = shielding(&loaded(&probe_case, &probe_net, receivers, Edge::Rise, &guess)?, resistance)?;
                    Ok(line(&name, 1e3 * target / unit, farads))
                };

                // Load-pin slew inside the receiver's axis, as the generator keeps it
                let (mut case, mut net) = at_ratio(farads)?;
                let network = loaded(&case, &net, receivers, Edge::Rise, &crate::nets::first_guess(&case))?;
                let slowest = network.elmore()?.into_iter().fold(0.0, f64::max);
                let estimate = generate::slew_estimate(&arc, transition_ps * 1e-12, &network, slowest)?;
                let limit = generate::AXIS_SHARE * generate::max_transition(library)?;
                if estimate > limit {
                    (case, net) = at_ratio(farads * limit / estimate)?;
                }
                let shielding = shielding(
                    &loaded(&case, &net, receivers, Edge::Rise, &crate::nets::first_guess(&case))?,
                    resistance,
                )?;
                cases.push(SweepCase { loaded: Loaded { case, net }, shielding, segments });
            }
        }
    }
    Ok(cases)
}

/// Writes a case's TOML and SPEF into `folder`, for OpenSTA and for reading back.
pub fn write_case(folder: &Path, case: &NetCase, net: &spef::Net, comments: &[String]) -> Result<std::path::PathBuf> {
    std::fs::create_dir_all(folder)?;
    let toml_file = folder.join(format!("{}.toml", case.name));
    let mut text: String = comments.iter().map(|line| format!("# {line}\n")).collect();
    text.push_str(&toml::to_string(case).map_err(|error| crate::error!("writing net case {}: {error}", case.name))?);
    std::fs::write(&toml_file, text).context(|| format!("writing {}", toml_file.display()))?;
    let mut spef = Spef::new(&case.name);
    spef.nets.push(net.clone());
    let spef_comments: Vec<String> = comments.iter().map(|line| line.to_string()).collect();
    let spef_file = NetCase::spef_path(&toml_file);
    std::fs::write(&spef_file, spef::write(&spef, &spef_comments))
        .context(|| format!("writing {}", spef_file.display()))?;
    Ok(toml_file)
}

/// One row of the study: our two models and OpenSTA's two-pole calculator against the direct run.
pub struct Row {
    pub case: String,
    pub segments: usize,
    pub shielding: f64,
    pub input_edge: Edge,
    pub direct_delay: f64,
    pub direct_transition: f64,
    /// Delay and transition of one Ceff, two Ceff, the current source and dmp_ceff_two_pole at the receiver pin.
    pub timings: [(f64, f64); 4],
    pub ceff: (f64, f64),
    /// Driver pin delay of the direct run, and of one Ceff, two Ceff and the current source on the net.
    pub driver: (f64, f64, f64, f64),
}

#[allow(clippy::too_many_arguments)]
pub fn run(
    kit: &Kit,
    corner: &Corner,
    library_file: &Path,
    receivers: &dyn ReceiverLoads,
    engine: &Engine,
    workers: usize,
    folder: &Path,
    command: &str,
) -> Result<Vec<Row>> {
    let library = Library::read(library_file)?;
    let cases = sweep(corner, &library, receivers)?;
    let comments = vec![format!("Written by {command}, a shielding sweep; not a committed case.")];
    let mut sta = Vec::new();
    for sweep_case in &cases {
        let case_file = write_case(folder, &sweep_case.loaded.case, &sweep_case.loaded.net, &comments)?;
        let work = folder.join(format!("{}.sta", sweep_case.loaded.case.name));
        sta.push(opensta::time_case(library_file, &sweep_case.loaded.case, &NetCase::spef_path(&case_file), &work)?);
    }

    let models = Models::kit(kit, corner);
    let loaded: Vec<Loaded> =
        cases.iter().map(|case| Loaded { case: case.loaded.case.clone(), net: case.loaded.net.clone() }).collect();
    let judged = judge(&loaded, kit, &models, corner, &library, receivers, &[Model::Current], engine, workers)?;
    // The ramp models may fail where the current source holds; a failure stands in the table.
    let mut ramps = Vec::new();
    for case in &loaded {
        let mut by_model = Vec::new();
        for model in [Model::One, Model::Two] {
            by_model.push(match model_case(case, &library, receivers, &[model], None) {
                Ok(edges) => edges.into_iter().map(|mut edge| Some(edge.remove(0))).collect::<Vec<_>>(),
                Err(error) => {
                    eprintln!("{} ({}): {error}", case.case.name, model.word());
                    vec![None, None]
                }
            });
        }
        ramps.push(by_model);
    }

    let mut rows = Vec::new();
    for (((sweep_case, edges), sta), ramp) in cases.iter().zip(&judged).zip(&sta).zip(&ramps) {
        for (position, edge) in edges.iter().enumerate() {
            let missing = (f64::NAN, f64::NAN);
            let one = ramp[0][position].as_ref();
            let two = ramp[1][position].as_ref();
            let at_pin = |modelled: Option<&crate::nets::Modelled>| {
                modelled.map_or(missing, |modelled| (modelled.loads[0].delay, modelled.loads[0].transition))
            };
            let input_edge = edge.measured.input_edge;
            let pin = &sweep_case.loaded.case.receiver_pins()[0];
            let two_pole = sta
                .timings
                .iter()
                .find(|timing| {
                    timing.calculator == "dmp_ceff_two_pole" && timing.input_edge == input_edge && &timing.pin == pin
                })
                .ok_or_else(|| {
                    crate::error!(
                        "OpenSTA gave no dmp_ceff_two_pole timing of {pin} in {}",
                        sweep_case.loaded.case.name
                    )
                })?;
            rows.push(Row {
                case: sweep_case.loaded.case.name.clone(),
                segments: sweep_case.segments,
                shielding: sweep_case.shielding,
                input_edge,
                direct_delay: edge.measured.loads[0].delay,
                direct_transition: edge.measured.loads[0].transition,
                timings: [
                    at_pin(one),
                    at_pin(two),
                    (edge.modelled[0].loads[0].delay, edge.modelled[0].loads[0].transition),
                    (two_pole.delay, two_pole.slew),
                ],
                ceff: (edge.modelled[0].ceff, edge.modelled[0].reduced.total()),
                driver: (
                    edge.measured.driver.delay,
                    one.map_or(f64::NAN, |modelled| modelled.driver_pin.delay),
                    two.map_or(f64::NAN, |modelled| modelled.driver_pin.delay),
                    edge.modelled[0].driver_pin.delay,
                ),
            });
        }
    }
    Ok(rows)
}

/// An error against its reference and its ratio to 5% or 2 ps, or "fails" where the model
/// could not time the edge.
fn error(value: f64, reference: f64) -> String {
    if value.is_nan() {
        "fails".to_string()
    } else {
        format!("{:+.1}% {:.2}", 100.0 * (value / reference - 1.0), ratio(value, reference))
    }
}

/// The study as a Markdown table, with the worst ratio of each model's delay and transition.
pub fn table(rows: &[Row], command: &str) -> String {
    let names = ["one Ceff", "two Ceff", "current source", "dmp_ceff_two_pole"];
    let mut text = format!("Made by `{command}`.\n\n");
    text.push_str("| case | shielding | input | direct delay (ps) |");
    for name in names {
        text.push_str(&format!(" {name} |"));
    }
    text.push_str(" direct transition (ps) |");
    for name in names {
        text.push_str(&format!(" {name} |"));
    }
    text.push_str(" Ceff / C total | driver pin direct (ps) | one Ceff | two Ceff | current source |\n");
    text.push_str(&format!("|{}\n", "---|".repeat(4 + 4 + 1 + 4 + 5)));
    let mut worst = [[0.0f64; 2]; 4];
    let mut failed = [0usize; 4];
    for row in rows {
        for (model, (delay, transition)) in row.timings.iter().enumerate() {
            if delay.is_nan() {
                failed[model] += 1;
                continue;
            }
            worst[model][0] = worst[model][0].max(ratio(*delay, row.direct_delay));
            worst[model][1] = worst[model][1].max(ratio(*transition, row.direct_transition));
        }
        text.push_str(&format!(
            "| {} | {:.3} | {} | {:.2} |",
            row.case,
            row.shielding,
            row.input_edge.word(),
            row.direct_delay * 1e12
        ));
        for (delay, _) in &row.timings {
            text.push_str(&format!(" {} |", error(*delay, row.direct_delay)));
        }
        text.push_str(&format!(" {:.2} |", row.direct_transition * 1e12));
        for (_, transition) in &row.timings {
            text.push_str(&format!(" {} |", error(*transition, row.direct_transition)));
        }
        text.push_str(&format!(
            " {:.3} | {:.2} | {} | {} | {} |\n",
            row.ceff.0 / row.ceff.1,
            row.driver.0 * 1e12,
            error(row.driver.1, row.driver.0),
            error(row.driver.2, row.driver.0),
            error(row.driver.3, row.driver.0),
        ));
    }
    text.push_str("\nEach error is our figure against the direct run, then its ratio to 5% or 2 ps. Ceff is the current source's.\n\n");
    text.push_str(
        "| model | worst delay ratio | worst transition ratio | edges it failed to time |\n|---|---|---|---|\n",
    );
    for (model, name) in names.iter().enumerate() {
        text.push_str(&format!("| {name} | {:.2} | {:.2} | {} |\n", worst[model][0], worst[model][1], failed[model]));
    }
    text
}

/// The delay columns of the study as a reStructuredText csv-table, for the notes.
pub fn rst(rows: &[Row], command: &str) -> String {
    let mut text = format!(
        ".. csv-table:: Load-pin delay against the direct run, error and its ratio to 5% or 2 ps, made by ``{command}``\n   :header: \"case\", \"shielding\", \"input\", \"direct (ps)\", \"one Ceff\", \"two Ceff\", \"current source\", \"dmp_ceff_two_pole\"\n\n"
    );
    for row in rows {
        text.push_str(&format!(
            "   \"{}\", \"{:.3}\", \"{}\", \"{:.2}\"",
            row.case,
            row.shielding,
            row.input_edge.word(),
            row.direct_delay * 1e12
        ));
        for (delay, _) in &row.timings {
            text.push_str(&format!(", \"{}\"", error(*delay, row.direct_delay)));
        }
        text.push('\n');
    }
    text
}
