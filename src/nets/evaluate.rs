use std::path::Path;

use crate::config::Corner;
use crate::error::{Context, Result};
use crate::fail;
use crate::kit::Kit;
use crate::liberty::header::Header;
use crate::liberty::parser::{self, Group};
use crate::library::Units;
use crate::measure::Thresholds;
use crate::model::Edge;
use crate::nets::case::NetCase;
use crate::nets::current::CurrentTable;
use crate::nets::driver::{DriverArc, Model};
use crate::nets::reference::{self, EdgeRun, Job, Measured, Models, Playback, Window};
use crate::nets::{model_edge, ratios, Modelled, Ratios, ReceiverLoads};
use crate::pool::{Engine, Simulator};
use crate::spef;

// LIBRARY

/// A corner's library as the net engine reads it.
pub struct Library {
    pub group: Group,
    pub units: Units,
    pub thresholds: Thresholds,
    pub source: String,
}

impl Library {
    pub fn read(path: &Path) -> Result<Library> {
        let text = std::fs::read_to_string(path).context(|| format!("reading {}", path.display()))?;
        let group = parser::parse(&text).context(|| format!("parsing {}", path.display()))?;
        let source = path.display().to_string();
        let header = Header::from_library(&group, &source);
        let units = Units::from_header(&header)?;
        let thresholds = Thresholds::from_header(&header)?;
        Ok(Library { group, units, thresholds, source })
    }

    pub fn arc(&self, case: &NetCase) -> Result<DriverArc> {
        DriverArc::read(&self.group, &self.units, &case.driver.cell, &case.driver.input, &case.driver.output)
            .context(|| format!("driver of net case {} in {}", case.name, self.source))
    }
}

/// Receivers at the rise_capacitance and fall_capacitance of the library, one figure an edge.
pub struct LibraryPins(pub Library);

impl ReceiverLoads for LibraryPins {
    fn charges(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<Vec<(f64, f64)>> {
        let capacitance = self.capacitance(cell, pin, edge, transition)?;
        let vdd = self
            .0
            .group
            .simple("nom_voltage")
            .and_then(|value| value.text().parse::<f64>().ok())
            .ok_or_else(|| crate::error!("{} has no nom_voltage", self.0.source))?;
        Ok(vec![(0.5, capacitance * 0.5 * vdd)])
    }

    fn capacitance(&self, cell: &str, pin: &str, edge: Edge, _transition: f64) -> Result<f64> {
        let found = crate::nets::generate::pin_group(&self.0.group, cell, pin).context(|| self.0.source.clone())?;
        let name = format!("{}_capacitance", edge.word());
        match found.simple(&name).map(|value| value.text().parse::<f64>()) {
            Some(Ok(value)) if value > 0.0 && value.is_finite() => Ok(value * self.0.units.capacitance),
            _ => fail!("{cell} pin {pin} has no usable {name} in {}", self.0.source),
        }
    }
}

// ONE CASE

/// A case with its net, as read from its files.
pub struct Loaded {
    pub case: NetCase,
    pub net: spef::Net,
}

impl Loaded {
    pub fn read(case_file: &Path) -> Result<Loaded> {
        let case = NetCase::read(case_file)?;
        let spef_file = NetCase::spef_path(case_file);
        let text = std::fs::read_to_string(&spef_file).context(|| format!("reading {}", spef_file.display()))?;
        let spef = spef::read(&text).context(|| spef_file.display().to_string())?;
        let net = spef.net(&case.net)?.clone();
        if net.driver()?.node != case.driver_pin() {
            fail!(
                "{} drives net {} from {}, the case from {}",
                spef_file.display(),
                net.name,
                net.driver()?.node,
                case.driver_pin()
            );
        }
        Ok(Loaded { case, net })
    }
}

/// Our timing of both input edges of one case by every model asked for, the first model first.
/// `tables` holds the case's current tables of a rising and a falling input, where a model needs them.
pub fn model_case(
    loaded: &Loaded,
    library: &Library,
    receivers: &dyn ReceiverLoads,
    models: &[Model],
    tables: Option<&[CurrentTable; 2]>,
) -> Result<Vec<Vec<Modelled>>> {
    let arc = library.arc(&loaded.case)?;
    let mut edges = Vec::new();
    for (position, input_edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
        let mut by_model = Vec::new();
        for &model in models {
            by_model.push(
                model_edge(
                    &loaded.case,
                    &loaded.net,
                    &arc,
                    receivers,
                    input_edge,
                    model,
                    &library.thresholds,
                    tables.map(|tables| &tables[position]),
                )
                .context(|| format!("net case {} input {} ({})", loaded.case.name, input_edge.word(), model.word()))?,
            );
        }
        edges.push(by_model);
    }
    Ok(edges)
}

/// The current tables of every case, for a rising and a falling input, from one worker circuit
/// for each driver cell, input and side state.
pub fn current_tables(
    cases: &[Loaded],
    kit: &Kit,
    models: &Models,
    corner: &Corner,
    library: &Library,
    engine: &Engine,
    workers: usize,
) -> Result<Vec<[CurrentTable; 2]>> {
    let mut drivers: Vec<&crate::nets::case::Driver> = Vec::new();
    for loaded in cases {
        if !drivers.contains(&&loaded.case.driver) {
            drivers.push(&loaded.case.driver);
        }
    }
    let arcs: Vec<DriverArc> = cases.iter().map(|loaded| library.arc(&loaded.case)).collect::<Result<_>>()?;
    let results = crate::pool::map(
        workers,
        &drivers,
        |driver| cases.iter().filter(|loaded| &&loaded.case.driver == driver).count(),
        |slot, driver| -> Result<Vec<(usize, [CurrentTable; 2])>> {
            let deck = crate::nets::current::deck(kit, models, corner, driver)?;
            let label = format!("driver.{}.{}.{}", corner.name, driver.cell, driver.input);
            let mut simulator = Simulator::new(engine, slot, &label, deck)?;
            let mut found = Vec::new();
            for (index, loaded) in cases.iter().enumerate().filter(|(_, loaded)| &&loaded.case.driver == driver) {
                let mut pair = Vec::new();
                for input_edge in [Edge::Rise, Edge::Fall] {
                    let output_edge = arcs[index].output_edge(input_edge);
                    let request = crate::nets::current::Request {
                        kit,
                        models,
                        corner,
                        driver,
                        input_edge,
                        input_transition: loaded.case.transition_ps * 1e-12,
                        output_edge,
                        tables: arcs[index].tables(output_edge),
                        thresholds: &library.thresholds,
                        own_capacitance: arcs[index].own_capacitance(output_edge),
                    };
                    pair.push(
                        crate::nets::current::measure(&mut simulator, &request)
                            .context(|| format!("current table of net case {}", loaded.case.name))?,
                    );
                }
                let fall = pair.pop().unwrap();
                let rise = pair.pop().unwrap();
                found.push((index, [rise, fall]));
            }
            simulator.finish();
            Ok(found)
        },
    );
    let mut tables: Vec<Option<[CurrentTable; 2]>> = (0..cases.len()).map(|_| None).collect();
    for result in results {
        for (index, pair) in result? {
            tables[index] = Some(pair);
        }
    }
    tables
        .into_iter()
        .enumerate()
        .map(|(index, pair)| {
            pair.ok_or_else(|| crate::error!("net case {} has no current table", cases[index].case.name))
        })
        .collect()
}

/// The runs of one case. The net's window comes from the driver's tables at the net's whole
/// capacitance and the net's slowest Elmore delay, never from our model, so that a change of
/// model leaves those runs in the cache. The playback's window holds our driver pin's crossings.
pub fn job(
    loaded: &Loaded,
    kit: &Kit,
    models: &Models,
    corner: &Corner,
    library: &Library,
    receivers: &dyn ReceiverLoads,
    modelled: &[Vec<Modelled>],
) -> Result<Job> {
    let shape = crate::nets::reduce::shape(&crate::nets::network(&loaded.net, &loaded.case.driver_pin())?);
    let deck = reference::deck(&loaded.case, &loaded.net, kit, models, corner.vdd, &shape)?;
    let arc = library.arc(&loaded.case)?;
    let input_transition = loaded.case.transition_ps * 1e-12;
    let levels = {
        let (low, high) = library.thresholds.slew(Edge::Rise);
        [low / 100.0, library.thresholds.output(Edge::Rise) / 100.0, high / 100.0]
    };
    let mut runs = Vec::new();
    for by_model in modelled {
        let chosen = &by_model[0];
        let ramp = library.thresholds.ramp_duration(input_transition, chosen.input_edge);
        let waveform = crate::waveform::Waveform::fixed();
        let duration = waveform.duration(&library.thresholds, input_transition, chosen.input_edge);
        let input = waveform.shares(&library.thresholds, input_transition, chosen.input_edge, reference::RAMP_START);
        let network = crate::nets::driven(
            crate::nets::loaded(
                &loaded.case,
                &loaded.net,
                receivers,
                chosen.output_edge,
                &chosen.receiver_transitions,
            )?,
            &arc,
            chosen.output_edge,
        )?;
        let total = network.total_capacitance();
        let tables = arc.tables(chosen.output_edge);
        let slowest = network.elmore()?.into_iter().fold(0.0, f64::max);
        let lumped =
            tables.delay.lookup(input_transition, total)? + tables.transition.lookup(input_transition, total)?;
        let (reduced, ceff) = chosen.playback()?;
        let playback =
            Playback { reduced, ceff, window: Window::holding(duration, ramp, chosen.delay + chosen.transition) };
        runs.push(EdgeRun {
            input_edge: chosen.input_edge,
            output_edge: chosen.output_edge,
            input,
            tree: Window::holding(duration, ramp, lumped + 3.0 * slowest),
            playback,
            shape: shape.clone(),
        });
    }
    Ok(Job {
        name: format!("{}.{}", loaded.case.corner, loaded.case.name),
        deck,
        runs,
        case: loaded.case.clone(),
        vdd: corner.vdd,
        levels,
    })
}

/// One case and edge with our timing, the direct runs and the three ratios of the chosen model.
pub struct Judged {
    pub modelled: Vec<Modelled>,
    pub measured: Measured,
    pub ratios: Ratios,
}

/// Times and runs every case; each case's ratios are those of the first model.
pub fn judge(
    cases: &[Loaded],
    kit: &Kit,
    models: &Models,
    corner: &Corner,
    library: &Library,
    receivers: &dyn ReceiverLoads,
    driver_models: &[Model],
    engine: &Engine,
    workers: usize,
) -> Result<Vec<Vec<Judged>>> {
    let tables = if driver_models.contains(&Model::Current) {
        Some(current_tables(cases, kit, models, corner, library, engine, workers)?)
    } else {
        None
    };
    let mut modelled = Vec::new();
    let mut jobs = Vec::new();
    for (index, loaded) in cases.iter().enumerate() {
        let case_model =
            model_case(loaded, library, receivers, driver_models, tables.as_ref().map(|tables| &tables[index]))?;
        jobs.push(job(loaded, kit, models, corner, library, receivers, &case_model)?);
        modelled.push(case_model);
    }
    let measured = reference::run(engine, &jobs, workers);
    let mut judged = Vec::new();
    for ((loaded, case_model), result) in cases.iter().zip(modelled).zip(measured) {
        let runs = result.context(|| format!("direct runs of net case {}", loaded.case.name))?;
        let mut edges = Vec::new();
        for (by_model, measured) in case_model.into_iter().zip(runs) {
            let ratios = ratios(&by_model[0], &measured)?;
            edges.push(Judged { modelled: by_model, measured, ratios });
        }
        judged.push(edges);
    }
    Ok(judged)
}

// A CORNER'S CASES

/// Reads every case of a corner's folder.
pub fn read_cases(folder: &Path) -> Result<Vec<Loaded>> {
    crate::nets::case::case_files(folder)?.iter().map(|file| Loaded::read(file)).collect()
}

/// Receivers of a corner by their charge to the delay threshold, from the file that
/// characterisation writes beside the library.
pub fn receiver_loads(build: &Path, corner: &str) -> Result<Box<dyn ReceiverLoads>> {
    Ok(Box::new(crate::receivers::read_receivers(&crate::library::receivers_path(build, corner))?))
}

use crate::receivers::Receivers;

impl ReceiverLoads for Receivers {
    fn capacitance(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<f64> {
        self.get(cell, pin, edge, transition)
    }

    fn charges(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<Vec<(f64, f64)>> {
        Receivers::charges(self, cell, pin, edge, transition)
    }
}
