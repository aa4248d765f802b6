use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use uptic::bench::{Bench, Breakpoints, Stimulus};
use uptic::characterize::Characterizer;
use uptic::config::Corner;
use uptic::kit::{Cell, Kit};
use uptic::library::fo4;
use uptic::measure::{level_set, Thresholds};
use uptic::model::Edge;
use uptic::pool::{Engine, Simulator, Worker};
use uptic::spice::deck::{number, render};

// SETTING UP

fn kit() -> Kit {
    let root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; these tests simulate its cells");
    Kit::locate(Path::new(&root), "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80", "libs.tech/combined/sky130.lib.spice")
        .unwrap()
}

fn corner(vdd: f64) -> Corner {
    Corner { name: format!("tt_025C_{vdd}"), process: "tt".to_string(), vdd, temp: 25.0 }
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("uptic-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn program() -> &'static Path {
    Path::new(env!("CARGO_BIN_EXE_uptic"))
}

fn bench<'a>(kit: &Kit, cell: &'a Cell, corner: &'a Corner) -> Bench<'a> {
    let thresholds = Thresholds::from_header(&kit.header().unwrap()).unwrap();
    Bench { cell, corner, thresholds, levels_pct: level_set(&thresholds.percentages()) }
}

fn characterizer<'a, 'b>(kit: &Kit, engine: &'b Engine, cell: &'a Cell, corner: &'a Corner) -> Characterizer<'a, 'b> {
    let bench = bench(kit, cell, corner);
    let deck = bench.deck(kit).unwrap();
    let simulator = Simulator::new(engine, 0, &cell.name, deck).unwrap();
    Characterizer::new(bench, simulator, 20e-12)
}

/// Runs a filled deck template in batch ngspice and returns every `name = value` it printed.
fn batch(template: &str, values: &BTreeMap<&str, String>, folder: &Path) -> BTreeMap<String, f64> {
    let text = render(&std::fs::read_to_string(template).unwrap(), values).unwrap();
    let deck = folder.join("deck.sp");
    std::fs::write(&deck, text).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&deck).current_dir(folder).output().expect("ngspice on PATH");
    let printed = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success() && !printed.contains("rror"), "{printed}");
    let mut found = BTreeMap::new();
    for line in printed.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 3 && words[1] == "=" {
            if let Ok(value) = words[2].parse::<f64>() {
                found.insert(words[0].to_string(), value);
            }
        }
    }
    found
}

fn cell_values<'a>(kit: &Kit, cell: &Cell, corner: &Corner) -> BTreeMap<&'a str, String> {
    let mut values = BTreeMap::new();
    values.insert("cell", cell.name.clone());
    values.insert("models", kit.models.display().to_string());
    values.insert("process", corner.process.clone());
    values.insert("temp", format!("{}", corner.temp));
    values.insert("subcircuit", cell.subcircuit.clone());
    values.insert("vdd", format!("{}", corner.vdd));
    values
}

// ENGINE

#[test]
fn a_point_gives_the_same_numbers_in_a_fresh_worker_and_after_another_arc() {
    let kit = kit();
    let cell = kit.cell("sky130_fd_sc_hd__nand2_1").unwrap();
    let corner = corner(1.2);
    let bench = bench(&kit, &cell, &corner);
    assert_eq!(cell.inputs, ["A", "B"]);
    let deck = bench.deck(&kit).unwrap();
    let stimulus = |input: &str, edge: Edge, state: u32| Stimulus {
        input: input.to_string(),
        edge,
        state,
        transition: 100e-12,
        output: Some("Y".to_string()),
        load: 5e-15,
        settle: 1e-9,
        output_ramp: 100e-12,
        points_per_edge: 40.0,
    };
    // B rises with A high; before it, A falls with B high.
    let point = bench.transient(&stimulus("B", Edge::Rise, 0b01), true, &Breakpoints::none());
    let other = bench.transient(&stimulus("A", Edge::Fall, 0b10), true, &Breakpoints::none());

    let folder = folder("fresh-worker");
    let fresh = Worker::start(program(), &folder.join("w0"), "fresh", &deck).unwrap().run(&point).unwrap();
    let mut used = Worker::start(program(), &folder.join("w1"), "used", &deck).unwrap();
    let before = used.run(&other).unwrap();
    let after = used.run(&point).unwrap();
    assert_ne!(before, after);
    assert_eq!(fresh, after);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn halving_the_step_limit_moves_delay_and_transition_little() {
    let kit = kit();
    let corner = corner(1.2);
    let folder = folder("step");
    let engine = Engine::new(program(), &folder).unwrap();
    // Ends of the 1.2 V axes: transitions of 10 ps and 4.5 ns, the smallest load and one near max_capacitance.
    let samples = [("sky130_fd_sc_hd__inv_1", 120e-15), ("sky130_fd_sc_hd__buf_8", 1e-12)];
    let mut failures = Vec::new();
    let mut largest = (0.0f64, String::new());
    for (name, heavy) in samples {
        let cell = kit.cell(name).unwrap();
        let mut characterizer = characterizer(&kit, &engine, &cell, &corner);
        let arcs = characterizer.truth_table().unwrap().arcs();
        let arc = &arcs[0];
        for transition in [10e-12, 4.5e-9] {
            for load in [0.5e-15, heavy] {
                for edge in [Edge::Rise, Edge::Fall] {
                    let state = arc.states[0];
                    let normal = characterizer.timing(arc, edge, state, transition, load).unwrap();
                    let stimulus = characterizer.stimulus_at(arc, edge, state, transition, load).unwrap();
                    let normal_points = characterizer.passes(&stimulus, false).unwrap();

                    characterizer.points_per_edge = 80.0;
                    characterizer.bypass_cache = true;
                    let simulated = characterizer.simulator.counts.simulated;
                    let halved = characterizer.timing(arc, edge, state, transition, load).unwrap();
                    assert!(
                        characterizer.simulator.counts.simulated >= simulated + 2,
                        "the halved run came from the cache"
                    );
                    let stimulus = characterizer.stimulus_at(arc, edge, state, transition, load).unwrap();
                    let halved_points = characterizer.passes(&stimulus, false).unwrap();
                    characterizer.points_per_edge = 40.0;
                    characterizer.bypass_cache = false;

                    for (first, second) in normal_points.iter().zip(&halved_points) {
                        assert_ne!(
                            characterizer.simulator.key(first).unwrap(),
                            characterizer.simulator.key(second).unwrap()
                        );
                    }
                    for (what, a, b) in
                        [("delay", normal.delay, halved.delay), ("transition", normal.transition, halved.transition)]
                    {
                        let share = (a - b).abs() / (0.005 * a.abs()).max(0.1e-12);
                        if share > largest.0 {
                            largest = (
                                share,
                                format!(
                                    "{name} {what} {} at {:.0} ps {:.1} fF",
                                    edge.word(),
                                    transition * 1e12,
                                    load * 1e15
                                ),
                            );
                        }
                        if (a - b).abs() > (0.005 * a.abs()).max(0.1e-12) {
                            failures.push(format!(
                                "{name} {} at {:.0} ps {:.1} fF: {what} {:.3} ps with the step limit, {:.3} ps with half",
                                edge.word(),
                                transition * 1e12,
                                load * 1e15,
                                a * 1e12,
                                b * 1e12
                            ));
                        }
                    }
                }
            }
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
    eprintln!("largest change on halving the step limit: {:.2} of 0.5% or 0.1 ps, {}", largest.0, largest.1);
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// SECOND SIMULATIONS

#[test]
fn fo4_delay_agrees_with_a_chain_of_fanout_four() {
    let kit = kit();
    let corner = corner(1.2);
    let cell = kit.cell("sky130_fd_sc_hd__inv_1").unwrap();
    let folder = folder("fo4");
    let engine = Engine::new(program(), &folder).unwrap();
    let mut characterizer = characterizer(&kit, &engine, &cell, &corner);
    let arcs = characterizer.truth_table().unwrap().arcs();
    let ours = fo4(&mut characterizer, &arcs).unwrap();

    let mut values = cell_values(&kit, &cell, &corner);
    values.insert("half", format!("{}", corner.vdd / 2.0));
    let printed = batch("tests/cases/fo4_chain.sp", &values, &folder);
    let chain = 0.5 * (printed["rise_delay"] + printed["fall_delay"]);
    std::fs::remove_dir_all(&folder).unwrap();
    eprintln!("inv_1 at 1.2 V: FO4 {:.2} ps, chain of fanout four {:.2} ps", ours * 1e12, chain * 1e12);
    assert!((ours - chain).abs() <= 0.1 * chain, "FO4 {:.2} ps, chain {:.2} ps", ours * 1e12, chain * 1e12);
}

#[test]
fn max_capacitance_brackets_the_maximum_transition_in_a_second_simulation() {
    let kit = kit();
    let corner = corner(1.2);
    let cell = kit.cell("sky130_fd_sc_hd__inv_1").unwrap();
    let folder = folder("max-capacitance");
    let engine = Engine::new(program(), &folder).unwrap();
    let mut characterizer = characterizer(&kit, &engine, &cell, &corner);
    let arcs = characterizer.truth_table().unwrap().arcs();
    let (fastest, slowest, maximum) = (10e-12, 1e-9, 1e-9);
    let found = characterizer.max_capacitance(&arcs, (fastest, slowest), maximum).unwrap();

    let worst_at = |load: f64| {
        let mut worst: f64 = 0.0;
        for transition in [fastest, slowest] {
            let ramp = transition / 0.6;
            let mut values = cell_values(&kit, &cell, &corner);
            for (name, value) in [
                ("load", load),
                ("ramp", ramp),
                ("rise_end", 100e-12 + ramp),
                ("fall_start", 20e-9),
                ("fall_end", 20e-9 + ramp),
                ("step", 1e-12),
                ("stop", 40e-9),
                ("upper", 0.8 * corner.vdd),
                ("lower", 0.2 * corner.vdd),
            ] {
                values.insert(name, number(value));
            }
            let printed = batch("tests/cases/max_capacitance.sp", &values, &folder);
            worst = worst.max(printed["fall_transition"]).max(printed["rise_transition"]);
        }
        worst
    };
    let at_found = worst_at(found);
    let above = worst_at(1.04 * found);
    std::fs::remove_dir_all(&folder).unwrap();
    eprintln!(
        "inv_1 at 1.2 V: max_capacitance {:.3} fF; batch ngspice gives {:.1} ps there and {:.1} ps at 4% more",
        found * 1e15,
        at_found * 1e12,
        above * 1e12
    );
    assert!(at_found <= 1.005 * maximum, "{:.1} ps at {:.2} fF", at_found * 1e12, found * 1e15);
    assert!(above > maximum, "{:.1} ps at {:.2} fF", above * 1e12, 1.04 * found * 1e15);
}
