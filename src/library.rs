use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::bench::Bench;
use crate::characterize::{
    describe, fixed_point, geometric, group, Characterizer, Pruning, Refined, StudyEntry, LOAD_POINTS, MIN_LOAD,
    STUDY_SHARE, TRANSITION_POINTS,
};
use crate::config::{Config, Corner, PrunedGroups};
use crate::error::{Context, Result};
use crate::fail;
use crate::kit::{Cell, Kit};
use crate::liberty::header::Header;
use crate::liberty::table::Table;
use crate::logic::{Arc, TruthTable};
use crate::measure::{level_set, Thresholds, FIXED};
use crate::model::{
    CellModel, Direction, DriverWaveform, Edge, HeaderValue, LibraryModel, PinCapacitance, PinModel, TimingModel,
    TimingType,
};
use crate::pool::{self, Counts, Engine, Pass, Purpose, Simulator};
use crate::receivers::ChargeCurve;
use crate::waveform::Waveform;

/// Header attributes copied by name from the kit's Liberty.
pub const HEADER_ATTRIBUTES: [&str; 16] = [
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
];

/// Input transition of the runs that estimate windows before a corner's own axis is known, at 1.8 V.
const ESTIMATE_TRANSITION: f64 = 20e-12;

/// Points of the transition axis where each input's charge is run for the receivers file: all of
/// them, because every other point read a net's load pins up to 9% early at 1.8 V, where the
/// charge near the threshold grows fast with the transition (design review R52).
const RECEIVER_POSITIONS: [usize; 7] = [0, 1, 2, 3, 4, 5, 6];
const _: () = assert!(RECEIVER_POSITIONS[6] == TRANSITION_POINTS - 1);

/// Point of the transition axis whose charge to the slew threshold that ends the edge is an
/// input's pin capacitance: the middle, the geometric mean of the axis's ends.
pub const CAPACITANCE_POSITION: usize = TRANSITION_POINTS / 2;

// UNITS

/// Seconds and farads per unit of the header's time and capacitance.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
}

impl Units {
    pub fn from_header(header: &Header) -> Result<Units> {
        let time = match header.get("time_unit")? {
            HeaderValue::Simple(text) => match text.trim_matches('"') {
                "1ns" => 1e-9,
                "1ps" => 1e-12,
                "10ps" => 1e-11,
                "100ps" => 1e-10,
                other => fail!("time_unit {other} of {} is not one UPTIC writes", header.source),
            },
            HeaderValue::Complex(_) => fail!("time_unit of {} is not a simple attribute", header.source),
        };
        let capacitance = match header.get("capacitive_load_unit")? {
            HeaderValue::Complex(values) if values.len() == 2 => {
                let scale: f64 = values[0].trim_matches('"').parse().map_err(|_| {
                    crate::error!("capacitive_load_unit of {} has a garbled scale {}", header.source, values[0])
                })?;
                let unit = match values[1].trim_matches('"').to_ascii_lowercase().as_str() {
                    "pf" => 1e-12,
                    "ff" => 1e-15,
                    other => fail!("capacitive_load_unit {other} of {} is not one UPTIC writes", header.source),
                };
                scale * unit
            }
            _ => fail!("capacitive_load_unit of {} is not (scale, unit)", header.source),
        };
        match header.get("voltage_unit")? {
            HeaderValue::Simple(text) if text.trim_matches('"') == "1V" => {}
            _ => fail!("voltage_unit of {} is not 1V", header.source),
        }
        Ok(Units { time, capacitance })
    }

    fn table(&self, table: &Table) -> Result<Table> {
        Table::new(
            table.index_1.iter().map(|value| value / self.time).collect(),
            table.index_2.iter().map(|value| value / self.capacitance).collect(),
            table.values.iter().map(|row| row.iter().map(|value| value / self.time).collect()).collect(),
        )
    }
}

// SPEED REFERENCE

/// Speed figures of a corner from the speed cell: its FO4 delay and its fastest output transition.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Speed {
    pub fo4: f64,
    pub fastest_transition: f64,
}

fn single_arc(arcs: &[Arc], cell: &str) -> Result<Arc> {
    match arcs {
        [arc] => Ok(arc.clone()),
        _ => fail!("the speed cell {cell} must have one arc, not {}", arcs.len()),
    }
}

/// FO4 delay: the mean rise and fall delay into four times its own full-swing input charge,
/// driven by its own output transition, both at the fixed thresholds.
pub fn fo4(characterizer: &mut Characterizer, arcs: &[Arc]) -> Result<f64> {
    let arc = single_arc(arcs, &characterizer.bench.cell.name)?;
    let start = characterizer.estimate_transition;
    let mut stage = |transition: f64| -> Result<(f64, f64)> {
        let load = 4.0 * characterizer.full_swing_capacitance(&arc.input, arcs, transition)?.capacitance();
        let rise = characterizer.worst_timing(&arc, Edge::Rise, transition, load, &FIXED)?;
        let fall = characterizer.worst_timing(&arc, Edge::Fall, transition, load, &FIXED)?;
        Ok((0.5 * (rise.delay + fall.delay), 0.5 * (rise.transition + fall.transition)))
    };
    let transition = fixed_point(start, |transition| Ok(stage(transition)?.1))?;
    Ok(stage(transition)?.0)
}

/// Fastest output transition at the fixed thresholds: at the smallest load, driven by its own
/// output transition.
pub fn fastest_transition(characterizer: &mut Characterizer, arcs: &[Arc]) -> Result<f64> {
    let arc = single_arc(arcs, &characterizer.bench.cell.name)?;
    let start = characterizer.estimate_transition;
    fixed_point(start, |transition| {
        let rise = characterizer.worst_timing(&arc, Edge::Rise, transition, MIN_LOAD, &FIXED)?;
        let fall = characterizer.worst_timing(&arc, Edge::Fall, transition, MIN_LOAD, &FIXED)?;
        Ok(rise.transition.min(fall.transition))
    })
}

// RESULTS

#[derive(Debug, Clone)]
pub struct TableSummary {
    pub arc: String,
    pub sizes: (usize, usize),
    pub checks: usize,
    pub worst_check: f64,
}

#[derive(Debug, Clone)]
pub struct CellSummary {
    pub cell: String,
    pub corner: String,
    pub counts: Counts,
    pub max_capacitance: f64,
    pub tables: Vec<TableSummary>,
    pub seconds: f64,
    /// What leaving out side states would have changed at each check run, in a study run.
    pub study: Vec<StudyEntry>,
    /// Each input's capacitance to the delay threshold of its edge against its transition, for the
    /// net engine.
    pub receivers: Vec<(String, ChargeCurve)>,
}

#[derive(Debug, Clone)]
pub enum CellOutcome {
    Written(CellModel, CellSummary),
    /// An arc that still misses at the largest table; the cell is not written.
    LeftOut {
        summary: CellSummary,
        misses: Vec<String>,
    },
}

impl CellOutcome {
    pub fn summary(&self) -> &CellSummary {
        match self {
            CellOutcome::Written(_, summary) | CellOutcome::LeftOut { summary, .. } => summary,
        }
    }
}

/// What every cell job of a corner shares.
/// The driver waveform at the first and last transitions of a corner's axis, in library time units.
pub fn driver_waveform(transitions: &[f64], thresholds: &Thresholds, time_unit: f64) -> Result<DriverWaveform> {
    let (Some(&first), Some(&last)) = (transitions.first(), transitions.last()) else {
        fail!("a corner with no transition axis has no driver waveform");
    };
    let waveform = Waveform::fixed();
    let mut times = Vec::new();
    for transition in [first, last] {
        // Both edges take the same shape, so the rising edge's unit stands for both.
        let unit = waveform.unit(thresholds, transition, Edge::Rise);
        if (unit - waveform.unit(thresholds, transition, Edge::Fall)).abs() > 1e-9 * unit {
            fail!("the rising and falling slew thresholds differ, so one driver waveform cannot serve both edges");
        }
        times.push(waveform.points.iter().map(|(time, _)| time * unit / time_unit).collect());
    }
    Ok(DriverWaveform {
        name: waveform.name.clone(),
        transitions: vec![first / time_unit, last / time_unit],
        shares: waveform.points.iter().map(|(_, share)| *share).collect(),
        times,
    })
}

pub struct CornerPlan {
    pub corner: Corner,
    pub speed: Speed,
    pub max_transition: f64,
    pub transitions: Vec<f64>,
    /// Points of the speed reference jobs whose figures this corner uses, by their corner.
    pub speed_counts: Vec<(String, Counts)>,
}

pub struct Shared<'a> {
    pub kit: &'a Kit,
    pub engine: &'a Engine,
    pub thresholds: Thresholds,
    pub levels_pct: Vec<f64>,
    pub units: Units,
}

impl<'a> Shared<'a> {
    /// Thresholds, levels and units of the kit's header.
    pub fn new(kit: &'a Kit, engine: &'a Engine, header: &Header) -> Result<Shared<'a>> {
        let thresholds = Thresholds::from_header(header)?;
        thresholds.judged_at_fixed(&header.source)?;
        Ok(Shared {
            kit,
            engine,
            thresholds,
            levels_pct: level_set(&thresholds.percentages()),
            units: Units::from_header(header)?,
        })
    }
}

/// Characteriser of one cell at one corner, with its simulator in slot `slot` and holds on the
/// three-state outputs `held`.
pub fn characterizer<'a, 'b>(
    context: &'b Shared<'a>,
    cell: &'a Cell,
    corner: &'a Corner,
    slot: usize,
    job: &str,
    held: Vec<String>,
) -> Result<Characterizer<'a, 'b>> {
    let bench = Bench { cell, corner, levels_pct: context.levels_pct.clone(), held };
    let deck = bench.deck(context.kit)?;
    let mut simulator = Simulator::new(context.engine, slot, job, deck)?;
    simulator.label = format!("{} at {}", cell.name, corner.name);
    let estimate_transition = ESTIMATE_TRANSITION * (1.8 / corner.vdd).powi(2);
    Ok(Characterizer::new(bench, simulator, context.thresholds, estimate_transition))
}

/// Characterises one cell at one corner, with check runs pruned as `pruning` says.
pub fn characterize_cell(
    context: &Shared,
    cell: &Cell,
    plan: &CornerPlan,
    slot: usize,
    pruning: Pruning,
) -> Result<CellOutcome> {
    let started = Instant::now();
    let job = format!("{}.{}", cell.name, plan.corner.name);
    let mut characterizer = characterizer(context, cell, &plan.corner, slot, &job, Vec::new())?;
    characterizer.estimate_transition = plan.speed.fastest_transition;

    let truth = characterizer.truth_table()?;
    let held = three_state_outputs(cell, &truth)?;
    let mut earlier = Counts::default();
    if !held.is_empty() {
        // A cell with three-state outputs is simulated on a deck with their holds from here on.
        earlier = characterizer.simulator.counts;
        drop(characterizer);
        characterizer = self::characterizer(context, cell, &plan.corner, slot, &job, held.clone())?;
        characterizer.estimate_transition = plan.speed.fastest_transition;
    }
    let arcs = all_arcs(&truth)?;
    if let Pruning::Groups(groups) = &pruning {
        for name in groups {
            if !arcs.iter().any(|arc| &group(arc) == name && arc.states.len() >= 2) {
                fail!("the pruning file names {name}, which is no group of two or more side states of {}", cell.name);
            }
        }
    }
    characterizer.pruning = pruning;
    for output in &held {
        let own = characterizer.output_capacitance(output, &arcs, &truth.floating(output)?, plan.transitions[0])?;
        characterizer.own_capacitance.insert(output.clone(), own);
    }
    let ends = (plan.transitions[0], plan.max_transition);
    let max_capacitance = characterizer.max_capacitance(&arcs, ends, plan.max_transition)?;
    let smallest = cell.outputs.iter().map(|output| characterizer.smallest_load(output)).fold(MIN_LOAD, f64::max);
    let loads = geometric(smallest, max_capacitance, LOAD_POINTS)?;

    let mut tables = Vec::new();
    let mut summaries = Vec::new();
    let mut misses = Vec::new();
    for arc in &arcs {
        let mut pair = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            match characterizer.refine(arc, edge, &plan.transitions, &loads)? {
                Refined::Tables(result) => {
                    summaries.push(TableSummary {
                        arc: describe(arc, edge),
                        sizes: (result.delay.index_1.len(), result.delay.index_2.len()),
                        checks: result.checks,
                        worst_check: result.worst_check,
                    });
                    pair.push(Some(result));
                }
                Refined::Missed { ratio, error_pct, error_ps, at, sizes } => {
                    misses.push(format!(
                        "{} misses by {error_pct:+.2}% ({error_ps:+.2} ps, {ratio:.2} times the refinement bound) at {:.1} ps and {:.3} fF with {}x{} points",
                        describe(arc, edge),
                        at.0 * 1e12,
                        at.1 * 1e15,
                        sizes.0,
                        sizes.1
                    ));
                    pair.push(None);
                }
            }
        }
        tables.push(pair);
    }

    let mut pins = Vec::new();
    let mut receivers = Vec::new();
    let power = cell.primary(true)?.to_string();
    let ground = cell.primary(false)?.to_string();
    for input in &cell.inputs {
        let charge = characterizer.input_charge(input, &arcs, plan.transitions[0])?;
        let mut capacitance = None;
        let mut curve = ChargeCurve {
            transitions: Vec::new(),
            rise: Vec::new(),
            fall: Vec::new(),
            shares: Vec::new(),
            rise_charges: Vec::new(),
            fall_charges: Vec::new(),
        };
        for position in RECEIVER_POSITIONS {
            let transition = plan.transitions[position];
            let at = match position {
                0 => charge.clone(),
                _ => characterizer.input_charge(input, &arcs, transition)?,
            };
            if position == CAPACITANCE_POSITION {
                capacitance = Some(at.to_slew_end.clone());
            }
            curve.transitions.push(transition);
            curve.rise.push(at.to_threshold.rise);
            curve.fall.push(at.to_threshold.fall);
            let [rise, fall] = &at.curves;
            let shares: Vec<f64> = rise.iter().map(|point| point.0).collect();
            let same = fall.len() == rise.len()
                && fall.iter().zip(&shares).all(|(point, share)| (point.0 - share).abs() < 1e-9);
            if !same {
                fail!("{input} of {} records its rising and falling charge at different shares", cell.name);
            }
            curve.shares = shares;
            curve.rise_charges.push(rise.iter().map(|point| point.1).collect());
            curve.fall_charges.push(fall.iter().map(|point| point.1).collect());
        }
        receivers.push((input.clone(), curve));
        let Some(capacitance) = capacitance else {
            fail!("no charge run of {input} of {} lies at the middle of the transition axis", cell.name);
        };
        pins.push(PinModel {
            name: input.clone(),
            direction: Direction::Input,
            capacitance: Some(PinCapacitance {
                rise: capacitance.rise / context.units.capacitance,
                fall: capacitance.fall / context.units.capacitance,
            }),
            related_power_pin: power.clone(),
            related_ground_pin: ground.clone(),
            function: None,
            three_state: None,
            max_capacitance: None,
            max_transition: None,
            timing: Vec::new(),
        });
    }

    characterizer.simulator.finish();
    let mut counts = characterizer.simulator.counts;
    counts += earlier;
    let summary = CellSummary {
        cell: cell.name.clone(),
        corner: plan.corner.name.clone(),
        counts,
        max_capacitance,
        tables: summaries,
        seconds: started.elapsed().as_secs_f64(),
        study: std::mem::take(&mut characterizer.study),
        receivers,
    };
    if !misses.is_empty() {
        return Ok(CellOutcome::LeftOut { summary, misses });
    }

    for output in &cell.outputs {
        let mut timing = Vec::new();
        for (arc, pair) in arcs.iter().zip(&tables) {
            if &arc.output != output {
                continue;
            }
            let rise = pair[0].as_ref().unwrap();
            let fall = pair[1].as_ref().unwrap();
            // A disable has no output edge: its transitions are a scalar zero, as the kit's are.
            let transition = |table: &Table| -> Result<Table> {
                match arc.timing_type {
                    TimingType::ThreeStateDisable => Ok(Table::scalar(0.0)),
                    _ => context.units.table(table),
                }
            };
            timing.push(TimingModel {
                related_pin: arc.input.clone(),
                sense: arc.sense,
                timing_type: arc.timing_type,
                cell_rise: Some(context.units.table(&rise.delay)?),
                cell_fall: Some(context.units.table(&fall.delay)?),
                rise_transition: Some(transition(&rise.transition)?),
                fall_transition: Some(transition(&fall.transition)?),
            });
        }
        let own = characterizer.own_capacitance.get(output).map(|own| PinCapacitance {
            rise: own.rise / context.units.capacitance,
            fall: own.fall / context.units.capacitance,
        });
        pins.push(PinModel {
            name: output.clone(),
            direction: Direction::Output,
            capacitance: own,
            related_power_pin: power.clone(),
            related_ground_pin: ground.clone(),
            function: Some(truth.function(output)?),
            three_state: truth.three_state(output)?,
            max_capacitance: Some(max_capacitance / context.units.capacitance),
            max_transition: Some(plan.max_transition / context.units.time),
            timing,
        });
    }
    let model = CellModel { name: cell.name.clone(), area: cell.area, pg_pins: cell.pg_pins(), pins };
    Ok(CellOutcome::Written(model, summary))
}

/// Outputs that float under some input vector.
pub fn three_state_outputs(cell: &Cell, truth: &TruthTable) -> Result<Vec<String>> {
    let mut held = Vec::new();
    for output in &cell.outputs {
        if truth.three_state(output)?.is_some() {
            held.push(output.clone());
        }
    }
    Ok(held)
}

/// Combinational arcs, then three-state ones.
pub fn all_arcs(truth: &TruthTable) -> Result<Vec<Arc>> {
    let mut arcs = truth.arcs();
    arcs.extend(truth.three_state_arcs()?);
    Ok(arcs)
}

// LIBRARIES

pub struct CornerResult {
    pub plan: CornerPlan,
    pub library: PathBuf,
    pub outcomes: Vec<CellOutcome>,
}

/// Libraries of one run, and the points of all its jobs.
pub struct Characterized {
    pub corners: Vec<CornerResult>,
    pub counts: Counts,
}

pub fn library_path(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(corner).join(format!("uptic__{corner}.lib"))
}

/// The receivers file beside a corner's library.
pub fn receivers_path(build: &Path, corner: &str) -> PathBuf {
    library_path(build, corner).with_file_name(format!("uptic__{corner}.receivers.toml"))
}

/// Characterises every cell at the named corners and writes one library per corner. A pruning
/// study simulates every side state at every check run and writes the groups it covers.
pub fn characterize(
    config: &Config,
    corners: &[String],
    kit: &Kit,
    header: &Header,
    engine: &Engine,
    workers: usize,
    study: bool,
) -> Result<Characterized> {
    let context = Shared::new(kit, engine, header)?;
    let pruned = config.pruned_groups()?;
    let default_max_transition = header.number("default_max_transition")? * context.units.time;

    // SPEED OF EACH CORNER
    let reference = &config.characterize.reference_corner;
    let mut speed_corners: Vec<String> = vec![reference.clone()];
    for corner in corners {
        if !speed_corners.contains(corner) {
            speed_corners.push(corner.clone());
        }
    }
    let speed_cell = kit.cell(&config.characterize.speed_cell)?;
    let speeds = pool::map(
        workers,
        &speed_corners,
        |_| 1,
        |slot, name| -> Result<(Speed, Counts)> {
            let corner = config.corner(name)?;
            let job = format!("speed.{}.{}", speed_cell.name, name);
            let mut characterizer = characterizer(&context, &speed_cell, corner, slot, &job, Vec::new())?;
            characterizer.simulator.label = format!("speed reference {} at {name}", speed_cell.name);
            let arcs = characterizer.truth_table()?.arcs();
            let speed = Speed {
                fo4: fo4(&mut characterizer, &arcs).context(|| format!("FO4 of {} at {name}", speed_cell.name))?,
                fastest_transition: fastest_transition(&mut characterizer, &arcs)
                    .context(|| format!("fastest transition of {} at {name}", speed_cell.name))?,
            };
            characterizer.simulator.finish();
            let mut counts = characterizer.simulator.counts;
            counts.breakdown = counts.breakdown.as_purpose(Purpose::Speed);
            Ok((speed, counts))
        },
    );
    let speeds: Vec<(Speed, Counts)> = speeds.into_iter().collect::<Result<_>>()?;
    let reference_fo4 = speeds[0].0.fo4;
    let mut total = Counts::default();
    for (_, counts) in &speeds {
        total += *counts;
    }

    let mut plans = Vec::new();
    for name in corners {
        let position = speed_corners.iter().position(|corner| corner == name).unwrap();
        let speed = speeds[position].0;
        let max_transition = default_max_transition * speed.fo4 / reference_fo4;
        let mut speed_counts = vec![(speed_corners[0].clone(), speeds[0].1)];
        if position != 0 {
            speed_counts.push((name.clone(), speeds[position].1));
        }
        plans.push(CornerPlan {
            corner: config.corner(name)?.clone(),
            speed,
            max_transition,
            transitions: geometric(speed.fastest_transition, max_transition, TRANSITION_POINTS)?,
            speed_counts,
        });
    }

    // CELLS AT EACH CORNER
    let cells: Vec<Cell> = config.cells.iter().map(|name| kit.cell(name)).collect::<Result<_>>()?;
    let jobs: Vec<(usize, usize)> =
        (0..plans.len()).flat_map(|corner| (0..cells.len()).map(move |cell| (corner, cell))).collect();
    let weight = |&(_, cell): &(usize, usize)| {
        let cell = &cells[cell];
        (cell.outputs.len() * cell.inputs.len()) << cell.inputs.len()
    };
    let outcomes = pool::map(workers, &jobs, weight, |slot, &(corner, cell)| {
        let (cell, plan) = (&cells[cell], &plans[corner]);
        let groups = pruned.of(&plan.corner.name, &cell.name);
        let pruning = match (study, groups.is_empty()) {
            (true, _) => Pruning::Study,
            (false, true) => Pruning::Off,
            (false, false) => Pruning::Groups(groups),
        };
        characterize_cell(&context, cell, plan, slot, pruning)
            .context(|| format!("{} at {}", cell.name, plan.corner.name))
    });
    let mut outcomes = outcomes.into_iter();

    let mut results = Vec::new();
    for plan in plans {
        let corner_outcomes: Vec<CellOutcome> =
            (0..cells.len()).map(|_| outcomes.next().unwrap()).collect::<Result<_>>()?;
        for outcome in &corner_outcomes {
            total += outcome.summary().counts;
        }
        let library = library_path(&engine.build, &plan.corner.name);
        let model = LibraryModel {
            name: format!("uptic__{}", plan.corner.name),
            command: format!("uptic characterize --corner {}", plan.corner.name),
            header: HEADER_ATTRIBUTES
                .iter()
                .map(|name| Ok((name.to_string(), header.get(name)?.clone())))
                .collect::<Result<_>>()?,
            corner: plan.corner.name.clone(),
            process: 1.0,
            voltage: plan.corner.vdd,
            temperature: plan.corner.temp,
            default_max_transition: plan.max_transition / context.units.time,
            driver_waveform: driver_waveform(&plan.transitions, &context.thresholds, context.units.time)?,
            cells: corner_outcomes
                .iter()
                .filter_map(|outcome| match outcome {
                    CellOutcome::Written(model, _) => Some(model.clone()),
                    CellOutcome::LeftOut { .. } => None,
                })
                .collect(),
        };
        std::fs::create_dir_all(library.parent().unwrap())?;
        let text = crate::liberty::writer::write(&model)?;
        let temporary = library.with_extension("lib.tmp");
        std::fs::write(&temporary, text)?;
        std::fs::rename(&temporary, &library)?;
        let report = report(&plan, &corner_outcomes, reference_fo4);
        std::fs::write(library.with_file_name("characterize.md"), report)?;
        let written: Vec<(String, Vec<(String, ChargeCurve)>)> = corner_outcomes
            .iter()
            .filter_map(|outcome| match outcome {
                CellOutcome::Written(_, summary) => Some((summary.cell.clone(), summary.receivers.clone())),
                CellOutcome::LeftOut { .. } => None,
            })
            .collect();
        let receivers = crate::receivers::write(&plan.corner.name, &written)?;
        std::fs::write(receivers_path(&engine.build, &plan.corner.name), receivers)?;
        results.push(CornerResult { plan, library, outcomes: corner_outcomes });
    }

    // PRUNING STUDY
    if study {
        let mut covered = PrunedGroups::default();
        for result in &results {
            for outcome in &result.outcomes {
                let summary = outcome.summary();
                covered.insert(&summary.corner, &summary.cell, covered_groups(&summary.study));
            }
        }
        let command = format!(
            "uptic characterize --pruning-study {}",
            corners.iter().map(|corner| format!("--corner {corner}")).collect::<Vec<_>>().join(" ")
        );
        std::fs::write(engine.build.join("pruning.toml"), covered.write(&command))?;
    }

    // VERILOG MODELS
    let default_corner = &config.characterize.default_corner;
    if let Some(result) = results.iter().find(|result| &result.plan.corner.name == default_corner) {
        write_verilog(&engine.build, result)?;
    }
    Ok(Characterized { corners: results, counts: total })
}

pub fn verilog_folder(build: &Path) -> PathBuf {
    build.join("verilog")
}

/// Verilog models of the cells written at one corner, with that corner's delays; the folder is
/// written afresh so that no model of an earlier run remains.
fn write_verilog(build: &Path, result: &CornerResult) -> Result<()> {
    let folder = verilog_folder(build);
    if folder.exists() {
        std::fs::remove_dir_all(&folder)?;
    }
    std::fs::create_dir_all(&folder)?;
    let corner = &result.plan.corner.name;
    let command = format!("uptic characterize --corner {corner}");
    for outcome in &result.outcomes {
        if let CellOutcome::Written(model, _) = outcome {
            let text = crate::verilog::write(model, corner, &command)
                .context(|| format!("Verilog model of {}", model.name))?;
            std::fs::write(folder.join(format!("{}.v", model.name)), text)?;
        }
    }
    Ok(())
}

/// Groups whose every check run kept the worst within a tenth of the refinement bound.
pub fn covered_groups(study: &[StudyEntry]) -> std::collections::BTreeSet<String> {
    let mut groups = std::collections::BTreeSet::new();
    for entry in study {
        groups.insert(entry.group.clone());
    }
    groups.retain(|name| study.iter().filter(|entry| &entry.group == name).all(|entry| entry.ratio <= STUDY_SHARE));
    groups
}

/// Short Markdown account of one corner's run.
pub fn report(plan: &CornerPlan, outcomes: &[CellOutcome], reference_fo4: f64) -> String {
    let mut text = String::new();
    let corner = &plan.corner.name;
    let _ = writeln!(text, "# Characterisation at {corner}\n");
    let _ = writeln!(
        text,
        "FO4 delay of the speed cell is {:.2} ps ({:.3} times the reference corner's {:.2} ps). The maximum transition is {:.4} ns and the transition axis starts at {:.2} ps.\n",
        plan.speed.fo4 * 1e12,
        plan.speed.fo4 / reference_fo4,
        reference_fo4 * 1e12,
        plan.max_transition * 1e9,
        plan.transitions[0] * 1e12
    );
    let _ = writeln!(text, "| cell | written | max_capacitance (fF) | simulated | cached | time points | simulation (s) | worker load (s) | wall (s) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|");
    let mut total = Counts::default();
    for (speed_corner, counts) in &plan.speed_counts {
        total += *counts;
        let _ = writeln!(
            text,
            "| speed reference at {speed_corner} | | | {} | {} | {} | {:.1} | {:.1} | |",
            counts.simulated, counts.cached, counts.time_points, counts.simulation_seconds, counts.load_seconds
        );
    }
    for outcome in outcomes {
        let (summary, written) = match outcome {
            CellOutcome::Written(_, summary) => (summary, "yes"),
            CellOutcome::LeftOut { summary, .. } => (summary, "no"),
        };
        total += summary.counts;
        let _ = writeln!(
            text,
            "| {} | {written} | {:.2} | {} | {} | {} | {:.1} | {:.1} | {:.1} |",
            summary.cell,
            summary.max_capacitance * 1e15,
            summary.counts.simulated,
            summary.counts.cached,
            summary.counts.time_points,
            summary.counts.simulation_seconds,
            summary.counts.load_seconds,
            summary.seconds
        );
    }
    let _ = writeln!(
        text,
        "| all | | | {} | {} | {} | {:.1} | {:.1} | |\n",
        total.simulated, total.cached, total.time_points, total.simulation_seconds, total.load_seconds
    );
    let _ = writeln!(text, "| cell | arc | transitions x loads | check points | worst check / bound |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for outcome in outcomes {
        let summary = outcome.summary();
        for table in &summary.tables {
            let _ = writeln!(
                text,
                "| {} | {} | {}x{} | {} | {:.2} |",
                summary.cell, table.arc, table.sizes.0, table.sizes.1, table.checks, table.worst_check
            );
        }
    }
    let _ = writeln!(text, "\n## Simulated runs by purpose and pass\n");
    let _ = writeln!(
        text,
        "Time points of each pass are given with the runs of that pass in brackets. A coarse pass only places the breakpoints of the pass after it, and a single run is an operating point or a charge run of its own.\n"
    );
    let _ = writeln!(text, "| cell | purpose | runs | time points | coarse | measuring | repeated | single |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    let mut rows: Vec<(String, Counts)> =
        plan.speed_counts.iter().map(|(corner, counts)| (format!("speed reference at {corner}"), *counts)).collect();
    rows.extend(outcomes.iter().map(|outcome| (outcome.summary().cell.clone(), outcome.summary().counts)));
    rows.push(("all".to_string(), total));
    for (cell, counts) in &rows {
        for purpose in Purpose::ALL {
            let tally = counts.breakdown.purpose(purpose);
            if tally.runs == 0 {
                continue;
            }
            let passes: Vec<String> = Pass::ALL[1..]
                .iter()
                .chain(&Pass::ALL[..1])
                .map(|pass| {
                    let tally = counts.breakdown.get(purpose, *pass);
                    format!("{} ({})", tally.time_points, tally.runs)
                })
                .collect();
            let _ = writeln!(
                text,
                "| {cell} | {} | {} | {} | {} |",
                purpose.words(),
                tally.runs,
                tally.time_points,
                passes.join(" | ")
            );
        }
    }
    let _ = writeln!(text);

    if outcomes.iter().any(|outcome| !outcome.summary().study.is_empty()) {
        let _ = writeln!(text, "## Pruning study\n");
        let _ = writeln!(
            text,
            "Every side state ran at every check run. A group is covered where at each of its check runs the worst of the states that the rule keeps lies within {STUDY_SHARE} of the refinement bound of the worst of all.\n"
        );
        let _ = writeln!(text, "| cell | group | check runs | states | runs leaving states out | states left out | worst kept against all / bound | covered |");
        let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
        for outcome in outcomes {
            let summary = outcome.summary();
            let covered = covered_groups(&summary.study);
            let mut names: Vec<&String> = summary.study.iter().map(|entry| &entry.group).collect();
            names.dedup();
            names.sort();
            names.dedup();
            for name in names {
                let entries: Vec<&StudyEntry> = summary.study.iter().filter(|entry| &entry.group == name).collect();
                let _ = writeln!(
                    text,
                    "| {} | {name} | {} | {} | {} | {} | {:.3} | {} |",
                    summary.cell,
                    entries.len(),
                    entries[0].states,
                    entries.iter().filter(|entry| entry.left_out > 0).count(),
                    entries.iter().map(|entry| entry.left_out).sum::<usize>(),
                    entries.iter().map(|entry| entry.ratio).fold(0.0, f64::max),
                    if covered.contains(name) { "yes" } else { "no" }
                );
            }
        }
        let _ = writeln!(text);
    }

    let left_out: Vec<&CellOutcome> =
        outcomes.iter().filter(|outcome| matches!(outcome, CellOutcome::LeftOut { .. })).collect();
    if !left_out.is_empty() {
        let _ = writeln!(text, "\nLeft out of the library:\n");
        for outcome in left_out {
            if let CellOutcome::LeftOut { summary, misses } = outcome {
                for miss in misses {
                    let _ = writeln!(text, "- {} {miss}", summary.cell);
                }
            }
        }
    }
    text
}

/// Delay and transition of one arc at one point, for each side state and the worst, as lines of text.
#[allow(clippy::too_many_arguments)]
pub fn point(
    config: &Config,
    kit: &Kit,
    engine: &Engine,
    corner: &str,
    cell: &str,
    arc: (&str, &str),
    edge: Edge,
    transitions: &[f64],
    loads: &[f64],
    points_per_edge: f64,
) -> Result<Vec<String>> {
    let shared = Shared::new(kit, engine, &kit.header()?)?;
    let cell = kit.cell(cell)?;
    let corner = config.corner(corner)?;
    let mut characterizer = characterizer(&shared, &cell, corner, 0, "point", Vec::new())?;
    let truth = characterizer.truth_table()?;
    let held = three_state_outputs(&cell, &truth)?;
    if !held.is_empty() {
        drop(characterizer);
        characterizer = self::characterizer(&shared, &cell, corner, 0, "point", held.clone())?;
        for output in &held {
            let transition = characterizer.estimate_transition;
            let own =
                characterizer.output_capacitance(output, &all_arcs(&truth)?, &truth.floating(output)?, transition)?;
            characterizer.own_capacitance.insert(output.clone(), own);
        }
    }
    characterizer.points_per_edge = points_per_edge;
    let arcs: Vec<Arc> = all_arcs(&truth)?
        .into_iter()
        .filter(|candidate| candidate.input == arc.0 && candidate.output == arc.1)
        .collect();
    if arcs.is_empty() {
        fail!("{} has no arc from {} to {}", cell.name, arc.0, arc.1);
    }
    let mut lines = Vec::new();
    for &transition in transitions {
        for &load in loads {
            for candidate in &arcs {
                for state in candidate.states_for(edge) {
                    let timing = characterizer.timing(candidate, edge, state, transition, load, &shared.thresholds)?;
                    lines.push(format!(
                        "{} state {state:#b} at {:.4} ps {:.4} fF: delay {:.4} ps, transition {:.4} ps",
                        describe(candidate, edge),
                        transition * 1e12,
                        load * 1e15,
                        timing.delay * 1e12,
                        timing.transition * 1e12
                    ));
                }
            }
        }
    }
    lines.push(format!(
        "simulated {}, cached {}",
        characterizer.simulator.counts.simulated, characterizer.simulator.counts.cached
    ));
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_driver_waveform_is_written_at_the_ends_of_the_axis_in_library_units() {
        let written = driver_waveform(&[1e-11, 2e-10, 1e-9], &FIXED, 1e-9).unwrap();
        assert!((written.transitions[0] - 0.01).abs() < 1e-15 && written.transitions[1] == 1.0);
        assert_eq!(written.transitions.len(), 2);
        assert_eq!(written.shares.len(), written.times[0].len());
        assert_eq!(written.shares[0], 0.0);
        assert_eq!(written.shares[written.shares.len() - 1], 1.0);
        // By the committed points: the edge ends 2.72769 transitions after its start, and its
        // 20% and 80% points lie one transition apart.
        let last = written.times[1].len() - 1;
        assert!((written.times[0][last] - 0.0272769).abs() < 1e-12, "{:?}", written.times[0]);
        assert!((written.times[1][last] - 2.72769).abs() < 1e-12, "{:?}", written.times[1]);
        let at = |row: usize, share: f64| written.times[row][written.shares.iter().position(|s| *s == share).unwrap()];
        assert!((at(1, 0.8) - at(1, 0.2) - 1.0).abs() < 1e-12);
        assert!((at(0, 0.8) - at(0, 0.2) - 0.01).abs() < 1e-12);
    }

    #[test]
    fn the_pin_capacitance_point_is_the_geometric_mean_of_the_driver_waveforms_transitions() {
        // The capacitance bench finds the point from the two transitions of the Liberty's
        // driver waveform, so both must name the same input transition.
        let axis = geometric(5.85e-12, 4.88e-9, TRANSITION_POINTS).unwrap();
        let written = driver_waveform(&axis, &FIXED, 1e-9).unwrap();
        let mean = (written.transitions[0] * written.transitions[1]).sqrt() * 1e-9;
        assert!((axis[CAPACITANCE_POSITION] / mean - 1.0).abs() < 1e-12, "{} against {mean}", axis[3]);
        assert!((mean - 168.96e-12).abs() < 0.01e-12, "{mean}");
    }

    #[test]
    fn a_driver_waveform_without_an_axis_or_with_uneven_slews_fails() {
        assert!(driver_waveform(&[], &FIXED, 1e-9).is_err());
        let uneven = Thresholds { slew_lower_fall: 10.0, slew_upper_fall: 90.0, ..FIXED };
        assert!(driver_waveform(&[1e-11, 1e-9], &uneven, 1e-9).is_err());
    }
}
