use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use uptic::bench::{Bench, Breakpoints, Stimulus};
use uptic::characterize::{verdict, Characterizer, Verdict, MIN_LOAD};
use uptic::config::Corner;
use uptic::kit::Kit;
use uptic::library::{self, all_arcs, three_state_outputs, Shared};
use uptic::measure::{level_set, Thresholds};
use uptic::model::{Edge, Sense, TimingType};
use uptic::pool::{Engine, Simulator};
use uptic::protocol::{Observation, Reading};

// RECORDED PASSES

/// One pass as it ran: its stimulus, the breakpoints and stop it ran with, and what it read.
#[derive(Debug, Clone, Serialize, Deserialize)]
struct Recorded {
    generated_by: String,
    cell: String,
    vdd: f64,
    held: Vec<String>,
    stimulus: Stimulus,
    ran: Breakpoints,
    stop: f64,
    observation: Observation,
}

const GENERATOR: &str = "cargo test --release --test acceptance -- --ignored record_the_passes";

fn kit() -> Kit {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; these tests read its cells");
    Kit::locate(Path::new(&root), "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80", "libs.tech/combined/sky130.lib.spice")
        .unwrap()
}

fn corner(vdd: f64) -> Corner {
    Corner { name: "tt_025C_1v20".to_string(), process: "tt".to_string(), vdd, temp: 25.0 }
}

fn case_path(name: &str) -> PathBuf {
    Path::new("tests/cases/acceptance").join(format!("{name}.json"))
}

fn read(name: &str) -> Recorded {
    let text = std::fs::read_to_string(case_path(name)).unwrap();
    serde_json::from_str(&text).unwrap()
}

/// The verdict on a recorded pass, with its own edges found by the bench of its cell.
fn judge(kit: &Kit, recorded: &Recorded, observation: &Observation, ran: &Breakpoints, stop: f64) -> Verdict {
    let cell = kit.cell(&recorded.cell).unwrap();
    let corner = corner(recorded.vdd);
    let thresholds = Thresholds::from_header(&kit.header().unwrap()).unwrap();
    let bench = Bench {
        cell: &cell,
        corner: &corner,
        levels_pct: level_set(&thresholds.percentages()),
        held: recorded.held.clone(),
    };
    let full = bench.stop(&recorded.stimulus);
    let own = bench
        .edges(observation, &recorded.stimulus)
        .unwrap()
        .map(|edges| bench.trains(&edges, &recorded.stimulus, full));
    verdict(ran, stop, own)
}

/// The observation of a pass that had stopped at `at`: crossings after it are dropped.
fn cut(observation: &Observation, at: f64) -> Observation {
    let mut cut = observation.clone();
    for reading in &mut cut.readings {
        match reading {
            Reading::Crossings(levels) => {
                for crossings in levels {
                    crossings.retain(|crossing| crossing.time <= at);
                }
            }
            Reading::Number(time) if *time > at => *reading = Reading::Missing,
            _ => {}
        }
    }
    cut
}

/// Last crossing of the measured output at a level, in percent.
fn output_crossing(recorded: &Recorded, kit: &Kit, level: f64) -> f64 {
    let cell = kit.cell(&recorded.cell).unwrap();
    let position = 1 + cell.outputs.iter().position(|pin| Some(pin) == recorded.stimulus.output.as_ref()).unwrap();
    let Reading::Crossings(levels) = &recorded.observation.readings[position] else { panic!("no crossings") };
    let index = uptic::measure::LEVELS_PCT.iter().position(|pct| *pct == level).unwrap();
    levels[index].last().unwrap().time
}

// THE RULE ON RECORDED PASSES

#[test]
fn a_pass_placed_on_a_lighter_neighbours_trains_that_stops_before_its_edge_is_run_again_over_the_full_window() {
    // inv_1's output rising at 1.2 V, 9.4 ps into 38.67 fF, on the trains of its point at 11.75 fF.
    let kit = kit();
    let recorded = read("inv_1_placed_from_a_lighter_load");
    let verdict = judge(&kit, &recorded, &recorded.observation, &recorded.ran, recorded.stop);
    assert!(matches!(verdict, Verdict::FullWindow(_)), "{verdict:?}");
}

#[test]
fn an_ebufn_2_disable_placed_from_the_estimate_of_a_fast_input_is_run_again() {
    let kit = kit();
    let recorded = read("ebufn_2_disable_placed_from_the_estimate");
    let verdict = judge(&kit, &recorded, &recorded.observation, &recorded.ran, recorded.stop);
    assert_ne!(verdict, Verdict::Accepted);
}

#[test]
fn an_accepted_pass_is_rejected_just_past_each_condition() {
    let kit = kit();
    let recorded = read("inv_1_accepted");
    let (observation, ran, stop) = (&recorded.observation, &recorded.ran, recorded.stop);
    assert_eq!(judge(&kit, &recorded, observation, ran, stop), Verdict::Accepted);

    // Its own edge at every level: a pass that stopped just after and just before the output's 90% crossing.
    let last = output_crossing(&recorded, &kit, 90.0);
    assert!(!matches!(judge(&kit, &recorded, &cut(observation, last + 1e-15), ran, stop), Verdict::FullWindow(_)));
    assert!(matches!(judge(&kit, &recorded, &cut(observation, last - 1e-15), ran, stop), Verdict::FullWindow(_)));

    // Its own end within the stop it ran with.
    let own = match judge(&kit, &recorded, observation, ran, 0.0) {
        Verdict::OwnCrossings(own) => own,
        other => panic!("{other:?}"),
    };
    assert_eq!(judge(&kit, &recorded, observation, ran, own.end), Verdict::Accepted);
    assert!(matches!(judge(&kit, &recorded, observation, ran, own.end - 1e-15), Verdict::OwnCrossings(_)));

    // Its edge train starting a quarter edge after its own, or just later.
    let spare = 0.25 * own.width;
    let started = |start: f64| Breakpoints {
        edge: uptic::bench::Train { start, end: ran.edge.end, spacing: own.edge.spacing, pulses: ran.edge.pulses },
        ..*ran
    };
    let early = started(own.edge.start + spare - 1e-15);
    let late = started(own.edge.start + spare + 1e-15);
    assert_eq!(judge(&kit, &recorded, observation, &early, stop), Verdict::Accepted);
    assert!(matches!(judge(&kit, &recorded, observation, &late, stop), Verdict::OwnCrossings(_)));
}

#[test]
fn a_missing_or_garbled_recorded_pass_fails() {
    assert!(std::fs::read_to_string(case_path("no_such_pass")).is_err());
    assert!(serde_json::from_str::<Recorded>("{\"cell\": \"sky130_fd_sc_hd__inv_1\"}").is_err());
}

// GENERATOR

fn fresh_engine(name: &str) -> (Engine, PathBuf) {
    let folder = std::env::temp_dir().join(format!("uptic-acceptance-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    (Engine::new(Path::new(env!("CARGO_BIN_EXE_uptic")), &folder, &folder.join("cache")).unwrap(), folder)
}

fn write(name: &str, recorded: &Recorded) {
    std::fs::write(case_path(name), serde_json::to_string_pretty(recorded).unwrap() + "\n").unwrap();
}

fn run(characterizer: &mut Characterizer, stimulus: &Stimulus, ran: &Breakpoints) -> (f64, Observation) {
    let full = characterizer.bench.stop(stimulus);
    let stop = full.min(ran.stop);
    let point = characterizer.bench.transient(stimulus, false, ran).unwrap();
    (stop, characterizer.simulator.run(&point).unwrap())
}

/// Writes the recorded passes of tests/cases/acceptance from fresh simulations.
#[test]
#[ignore]
fn record_the_passes() {
    let kit = kit();
    let corner = corner(1.2);
    let thresholds = Thresholds::from_header(&kit.header().unwrap()).unwrap();

    // INV_1
    let (engine, folder) = fresh_engine("inv");
    let cell = kit.cell("sky130_fd_sc_hd__inv_1").unwrap();
    let bench =
        Bench { cell: &cell, corner: &corner, levels_pct: level_set(&thresholds.percentages()), held: Vec::new() };
    let deck = bench.deck(&kit).unwrap();
    let simulator = Simulator::new(&engine, 0, &cell.name, deck).unwrap();
    let mut characterizer = Characterizer::new(bench, simulator, thresholds, 9.41e-12);
    let arcs = characterizer.truth_table().unwrap().arcs();
    let arc = arcs.iter().find(|arc| arc.sense == Sense::NegativeUnate).unwrap().clone();
    let (transition, lighter, heavier) = (9.4e-12, 11.75e-15, 38.67e-15);
    let neighbour = characterizer.stimulus_at(&arc, Edge::Rise, 0, transition, lighter).unwrap();
    let placement = characterizer.placement(&arc, Edge::Rise, 0, transition, lighter).unwrap();
    let (_, _, edges) = characterizer.passes(&neighbour, false, Some(&placement)).unwrap();
    let neighbours_trains = characterizer.bench.trains(&edges, &neighbour, characterizer.bench.stop(&neighbour));
    let target = characterizer.stimulus_at(&arc, Edge::Rise, 0, transition, heavier).unwrap();
    let (stop, observation) = run(&mut characterizer, &target, &neighbours_trains);
    let recorded = |stimulus: &Stimulus, ran: Breakpoints, stop: f64, observation: Observation| Recorded {
        generated_by: GENERATOR.to_string(),
        cell: cell.name.clone(),
        vdd: 1.2,
        held: Vec::new(),
        stimulus: stimulus.clone(),
        ran,
        stop,
        observation,
    };
    write("inv_1_placed_from_a_lighter_load", &recorded(&target, neighbours_trains, stop, observation));

    // The same point on its own crossings, once they settle.
    let full = characterizer.bench.stop(&target);
    let coarse = characterizer.observe(&Stimulus { points_per_edge: 10.0, ..target.clone() }, false, None).unwrap();
    let mut ran =
        characterizer.bench.trains(&characterizer.bench.edges(&coarse, &target).unwrap().unwrap(), &target, full);
    loop {
        let (stop, observation) = run(&mut characterizer, &target, &ran);
        let own = characterizer.bench.trains(
            &characterizer.bench.edges(&observation, &target).unwrap().unwrap(),
            &target,
            full,
        );
        if verdict(&ran, stop, Ok(own)) == Verdict::Accepted {
            write("inv_1_accepted", &recorded(&target, ran, stop, observation));
            break;
        }
        ran = own;
    }
    drop(characterizer);
    std::fs::remove_dir_all(&folder).unwrap();

    // EBUFN_2
    let (engine, folder) = fresh_engine("ebufn");
    let header = kit.header().unwrap();
    let shared = Shared::new(&kit, &engine, &header).unwrap();
    let cell = kit.cell("sky130_fd_sc_hd__ebufn_2").unwrap();
    let mut characterizer = library::characterizer(&shared, &cell, &corner, 0, "ebufn", Vec::new()).unwrap();
    let truth = characterizer.truth_table().unwrap();
    let held = three_state_outputs(&cell, &truth).unwrap();
    drop(characterizer);
    let mut characterizer = library::characterizer(&shared, &cell, &corner, 0, "ebufn", held.clone()).unwrap();
    characterizer.estimate_transition = 9.41e-12;
    let arcs = all_arcs(&truth).unwrap();
    let arc = arcs.iter().find(|arc| arc.timing_type == TimingType::ThreeStateDisable).unwrap().clone();
    let slow = 4.58e-9;
    let estimate = characterizer.estimate(&arc, Edge::Fall, 0b1).unwrap();
    let target = characterizer.stimulus(&arc, Edge::Fall, 0b1, slow, MIN_LOAD, estimate.window(MIN_LOAD));
    let placement = characterizer.placement(&arc, Edge::Fall, 0b1, slow, MIN_LOAD).unwrap();
    let ran = characterizer.bench.trains(&placement, &target, characterizer.bench.stop(&target));
    let (stop, observation) = run(&mut characterizer, &target, &ran);
    write(
        "ebufn_2_disable_placed_from_the_estimate",
        &Recorded {
            generated_by: GENERATOR.to_string(),
            cell: cell.name.clone(),
            vdd: 1.2,
            held,
            stimulus: target,
            ran,
            stop,
            observation,
        },
    );
    drop(characterizer);
    std::fs::remove_dir_all(&folder).unwrap();
}
