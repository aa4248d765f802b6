use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use uptic::config::{Config, Corner};
use uptic::kit::Kit;
use uptic::model::Edge;
use uptic::nets::case::Driver;
use uptic::nets::current::{self, CurrentTable, Fit, Request};
use uptic::nets::driver::DriverArc;
use uptic::nets::evaluate::Library;
use uptic::nets::reference::Models;
use uptic::pool::{Engine, Simulator};

const CORNER: &str = "tt_025C_1v20";
const LIBRARY: &str = "lib/uptic__tt_025C_1v20.lib";

// SETTING UP

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("current-{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

struct Setting {
    kit: Kit,
    models: Models,
    corner: Corner,
    library: Library,
}

fn setting() -> Setting {
    let config = Config::read(&root().join("uptic.toml")).unwrap();
    let pdk_root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; this test simulates driver cells");
    let kit =
        Kit::locate(Path::new(&pdk_root), &config.kit.pdk, &config.kit.library, &config.kit.header, &config.kit.models)
            .unwrap();
    let corner = config.corner(CORNER).unwrap().clone();
    let models = Models::Kit { models: kit.models.clone(), process: corner.process.clone(), temp: corner.temp };
    let library = Library::read(&root().join(LIBRARY)).unwrap();
    Setting { kit, models, corner, library }
}

fn driver(cell: &str, input: &str, output: &str, side: &[(&str, bool)]) -> Driver {
    Driver {
        cell: format!("sky130_fd_sc_hd__{cell}"),
        instance: "driver".to_string(),
        input: input.to_string(),
        output: output.to_string(),
        side: side.iter().map(|&(pin, high)| (pin.to_string(), high)).collect::<BTreeMap<_, _>>(),
    }
}

/// The table of one input edge, from the runs, and its fit.
fn measured(
    setting: &Setting,
    simulator: &mut Simulator,
    driver: &Driver,
    input_edge: Edge,
    input_transition: f64,
) -> (CurrentTable, Fit, Edge) {
    let arc =
        DriverArc::read(&setting.library.group, &setting.library.units, &driver.cell, &driver.input, &driver.output)
            .unwrap();
    let output_edge = arc.output_edge(input_edge);
    let request = Request {
        kit: &setting.kit,
        models: &setting.models,
        corner: &setting.corner,
        driver,
        input_edge,
        input_transition,
        output_edge,
        tables: arc.tables(output_edge),
        thresholds: &setting.library.thresholds,
        own_capacitance: arc.own_capacitance(output_edge),
    };
    let (voltages, times, points) = current::points(&request).unwrap();
    let observations: Vec<_> = points.iter().map(|point| simulator.run(point).unwrap()).collect();
    let mut table = current::table(&request, &observations, voltages, times).unwrap();
    let fit = current::fit_output_capacitance(&mut table, &request).unwrap();
    (table, fit, output_edge)
}

// THE DECK

#[test]
fn the_deck_drives_in_holds_out_and_keeps_the_side_levels() {
    let setting = setting();
    let mux = driver("mux2i_1", "A0", "Y", &[("A1", true), ("S", false)]);
    let deck = current::deck(&setting.kit, &setting.models, &setting.corner, &mux).unwrap();
    let instance: Vec<&String> = deck.iter().filter(|line| line.starts_with("xdriver ")).collect();
    assert_eq!(instance.len(), 1, "{deck:?}");
    let words: Vec<&str> = instance[0].split_whitespace().collect();
    let ports = setting.kit.cell(&mux.cell).unwrap().ports;
    let node = |port: &str| words[1 + ports.iter().position(|name| name == port).unwrap()];
    assert_eq!((node("A0"), node("A1"), node("S"), node("Y")), ("in", "vdd", "0", "out"));
    assert!(deck.iter().any(|line| line == "vout out 0 pwl(0 0 1 0)"));
    assert!(deck.iter().any(|line| line == "vvdd vdd 0 1.2e0"));

    let unheld = driver("mux2i_1", "A0", "Y", &[("A1", true)]);
    assert!(current::deck(&setting.kit, &setting.models, &setting.corner, &unheld).is_err());
    let foreign = driver("mux2i_1", "A0", "Y", &[("A1", true), ("S", false), ("B", true)]);
    assert!(current::deck(&setting.kit, &setting.models, &setting.corner, &foreign).is_err());
    let wrong_output = driver("inv_1", "A", "X", &[]);
    assert!(current::deck(&setting.kit, &setting.models, &setting.corner, &wrong_output).is_err());
}

// ONE REAL DRIVER

/// inv_1 at 1.2 V with a 100 ps input: the current's sign at the rail each output edge leaves,
/// and the model with its fitted output capacitance into 5 fF against the library's delay.
#[test]
fn the_inverter_pushes_toward_its_edge_and_gives_the_library_delay_into_five_femtofarads() {
    let setting = setting();
    let folder = folder("inv_1");
    let engine = Engine::new(Path::new(env!("CARGO_BIN_EXE_uptic")), &folder, &folder.join("cache")).unwrap();
    let inverter = driver("inv_1", "A", "Y", &[]);
    let deck = current::deck(&setting.kit, &setting.models, &setting.corner, &inverter).unwrap();
    let mut simulator = Simulator::new(&engine, 0, "current.inv_1", deck).unwrap();
    let arc = DriverArc::read(&setting.library.group, &setting.library.units, &inverter.cell, "A", "Y").unwrap();

    for input_edge in [Edge::Fall, Edge::Rise] {
        let (table, fit, output_edge) = measured(&setting, &mut simulator, &inverter, input_edge, 100e-12);
        assert_eq!(output_edge, input_edge.opposite());
        let errors: Vec<String> =
            fit.errors.iter().map(|(load, error)| format!("{:.1} fF {:+.2}%", load * 1e15, error * 100.0)).collect();
        eprintln!(
            "inv_1 output {}: C_out {:.2} fF, errors {}",
            output_edge.word(),
            fit.output_capacitance * 1e15,
            errors.join(", ")
        );

        // Sign
        let late = *table.times.last().unwrap();
        let (rest, far) = match output_edge {
            Edge::Rise => (0.0, 1.2),
            Edge::Fall => (1.2, 0.0),
        };
        let pushed = table.current(rest, late).unwrap();
        let held_early = table.current(rest, 10e-12).unwrap();
        let past = table.current(far, late).unwrap();
        match output_edge {
            Edge::Rise => assert!(pushed > 1e-6, "a rising output held at 0 V takes {pushed} A"),
            Edge::Fall => assert!(pushed < -1e-6, "a falling output held at 1.2 V takes {pushed} A"),
        }
        assert!(held_early.abs() < 1e-3 * pushed.abs(), "{held_early} A before the input moves");
        assert!(past.abs() < 1e-2 * pushed.abs(), "{past} A at the rail the output reaches");

        // Delay into 5 fF
        let tables = arc.tables(output_edge);
        let library = tables.delay.lookup(100e-12, 5e-15).unwrap();
        let request = Request {
            kit: &setting.kit,
            models: &setting.models,
            corner: &setting.corner,
            driver: &inverter,
            input_edge,
            input_transition: 100e-12,
            output_edge,
            tables,
            thresholds: &setting.library.thresholds,
            own_capacitance: 0.0,
        };
        let model = current::lumped_delay(&table, 5e-15, &request).unwrap();
        eprintln!(
            "inv_1 output {}: into 5 fF {:.2} ps, library {:.2} ps",
            output_edge.word(),
            model * 1e12,
            library * 1e12
        );
        assert!((model - library).abs() <= 0.02 * library, "{model} s against the library's {library} s");

        // The whole measure gives the same table from the cache.
        let cached = simulator.counts.cached;
        let again = current::measure(&mut simulator, &request).unwrap();
        assert_eq!(again, table);
        assert_eq!(simulator.counts.cached, cached + current::LEVELS);
    }
    simulator.finish();
    std::fs::remove_dir_all(&folder).unwrap();
}

// THE NET DRIVERS

/// Arcs whose fit misses 2% at some load; signoff/pending lists them as tests:driver-fit.
const FIT_MISSES: [&str; 1] = ["sky130_fd_sc_hd__o311ai_1 A1 rise to Y fall"];

/// The three drivers of the net cases at 1.2 V with a 150 ps input, both edges: the fit holds
/// the library's delay within 2% at every load of the index it was fitted over, or the arc
/// stands in FIT_MISSES, and within 3% everywhere.
#[test]
fn the_net_drivers_fit_their_library_delays() {
    let setting = setting();
    let folder = folder("drivers");
    let engine = Engine::new(Path::new(env!("CARGO_BIN_EXE_uptic")), &folder, &folder.join("cache")).unwrap();
    let drivers = [
        driver("buf_8", "A", "X", &[]),
        driver("o311ai_1", "A1", "Y", &[("A2", false), ("A3", false), ("B1", true), ("C1", true)]),
        driver("mux2i_1", "A0", "Y", &[("A1", true), ("S", false)]),
    ];
    for driver in &drivers {
        let deck = current::deck(&setting.kit, &setting.models, &setting.corner, driver).unwrap();
        let mut simulator = Simulator::new(&engine, 0, &format!("current.{}", driver.cell), deck).unwrap();
        for input_edge in [Edge::Rise, Edge::Fall] {
            let (_, fit, output_edge) = measured(&setting, &mut simulator, driver, input_edge, 150e-12);
            let errors: Vec<String> = fit
                .errors
                .iter()
                .map(|(load, error)| format!("{:.1} fF {:+.2}%", load * 1e15, error * 100.0))
                .collect();
            let arc = format!(
                "{} {} {} to {} {}",
                driver.cell,
                driver.input,
                input_edge.word(),
                driver.output,
                output_edge.word()
            );
            eprintln!("{arc}: C_out {:.2} fF, errors {}", fit.output_capacitance * 1e15, errors.join(", "));
            let within = current::worst(&fit.errors[..fit.fitted]) <= 0.02;
            assert_eq!(within, !FIT_MISSES.contains(&arc.as_str()), "{arc}: {errors:?}");
            assert!(current::worst(&fit.errors) <= 0.03, "{arc}: {errors:?}");
        }
        simulator.finish();
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
