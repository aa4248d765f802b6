use std::path::{Path, PathBuf};

use uptic::config::Corner;
use uptic::kit::Kit;
use uptic::library::{self, all_arcs, three_state_outputs, Shared};
use uptic::model::{Edge, Sense, TimingType};
use uptic::pool::Engine;

// SETTING UP

fn kit() -> Kit {
    let root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; these tests simulate ebufn_2");
    Kit::locate(Path::new(&root), "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80", "libs.tech/combined/sky130.lib.spice")
        .unwrap()
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("uptic-corners-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A point of ebufn_2's disable from TE_B rising at a corner that uptic.toml does not configure.
struct Point {
    corner: Corner,
    /// The speed reference's fastest transition of inv_1, which is also the first point of the
    /// transition axis.
    fastest_transition: f64,
    transition: f64,
    load: f64,
}

/// Times the disable with Z falling in state 0b1 on a characteriser set up as
/// `library::characterize_cell` sets up the cell's job.
fn disable_at(point: &Point) {
    let kit = kit();
    let header = kit.header().unwrap();
    let folder = folder(&point.corner.name);
    let engine = Engine::new(Path::new(env!("CARGO_BIN_EXE_uptic")), &folder, &folder.join("cache")).unwrap();
    let shared = Shared::new(&kit, &engine, &header).unwrap();
    let cell = kit.cell("sky130_fd_sc_hd__ebufn_2").unwrap();
    let job = format!("{}.{}", cell.name, point.corner.name);

    // TRUTH TABLE
    let mut characterizer = library::characterizer(&shared, &cell, &point.corner, 0, &job, Vec::new()).unwrap();
    characterizer.estimate_transition = point.fastest_transition;
    let truth = characterizer.truth_table().unwrap();
    let held = three_state_outputs(&cell, &truth).unwrap();
    assert_eq!(held, vec!["Z".to_string()]);

    // DECK WITH HOLDS
    drop(characterizer);
    let mut characterizer = library::characterizer(&shared, &cell, &point.corner, 0, &job, held.clone()).unwrap();
    characterizer.estimate_transition = point.fastest_transition;
    let arcs = all_arcs(&truth).unwrap();
    for output in &held {
        let own = characterizer
            .output_capacitance(output, &arcs, &truth.floating(output).unwrap(), point.fastest_transition)
            .unwrap();
        characterizer.own_capacitance.insert(output.clone(), own);
    }

    // DISABLE
    let arc = arcs
        .iter()
        .find(|arc| arc.input == "TE_B" && arc.output == "Z" && arc.timing_type == TimingType::ThreeStateDisable)
        .expect("ebufn_2 has a disable from TE_B")
        .clone();
    let timing = characterizer
        .timing(&arc, Edge::Fall, 0b1, point.transition, point.load, &shared.thresholds)
        .unwrap_or_else(|error| panic!("{error}"));
    assert!(timing.delay.is_finite(), "the disable delay is {}", timing.delay);
    std::fs::remove_dir_all(&folder).unwrap();
}

// CORNERS

#[test]
fn a_disable_that_releases_before_its_input_crosses_half_is_measured_at_ss_n40c_1v28() {
    disable_at(&Point {
        corner: Corner { name: "ss_n40C_1v28".to_string(), process: "ss".to_string(), vdd: 1.28, temp: -40.0 },
        // Speed reference of the ss_n40C_1v28 run of uptic characterize at commit 4fbd9d1.
        fastest_transition: 9.255195367442353e-12,
        // Transition axis point 5 and load axis point 1 of that run, where it stopped.
        transition: 8.171437494376518e-10,
        load: 2.926484670224251e-15,
    });
}

#[test]
fn a_disable_that_releases_before_its_input_crosses_half_is_measured_at_tt_025c_1v00() {
    disable_at(&Point {
        corner: Corner { name: "tt_025C_1v00".to_string(), process: "tt".to_string(), vdd: 1.0, temp: 25.0 },
        // Speed reference of the tt_025C_1v00 run of uptic characterize at commit 4fbd9d1.
        fastest_transition: 1.896634130653937e-11,
        // Transition axis point 5 and load axis point 1 of that run, where it stopped.
        transition: 1.534198111901543e-9,
        load: 2.971337401056352e-15,
    });
}

#[test]
fn an_edge_that_a_pass_placed_from_a_coarse_pass_misses_is_found_over_the_full_window() {
    // fa_1's SUM rising after B falls in 13.8 ns with CIN high, at tt_025C_1v00: the coarse pass
    // put SUM's edge at 23.19 to 23.57 ns, and the pass placed from it stopped at 23.70 ns
    // without a whole edge, every time (design review R44).
    let kit = kit();
    let header = kit.header().unwrap();
    let corner = Corner { name: "tt_025C_1v00".to_string(), process: "tt".to_string(), vdd: 1.0, temp: 25.0 };
    let folder = folder("full-window");
    let engine = Engine::new(Path::new(env!("CARGO_BIN_EXE_uptic")), &folder, &folder.join("cache")).unwrap();
    let shared = Shared::new(&kit, &engine, &header).unwrap();
    let cell = kit.cell("sky130_fd_sc_hd__fa_1").unwrap();
    let mut characterizer = library::characterizer(&shared, &cell, &corner, 0, "fa_1", Vec::new()).unwrap();
    // Speed reference of the tt_025C_1v00 run of uptic characterize at commit 4fbd9d1.
    characterizer.estimate_transition = 1.896634130653937e-11;
    let arcs = characterizer.truth_table().unwrap().arcs();
    let arc = arcs
        .iter()
        .find(|arc| arc.input == "B" && arc.output == "SUM" && arc.sense == Sense::NegativeUnate)
        .expect("fa_1 has a negative_unate arc from B to SUM")
        .clone();
    // The last point of the transition axis of that corner, and the smallest load.
    let timing = characterizer
        .timing(&arc, Edge::Rise, 0b100, 13795.96e-12, 0.5e-15, &shared.thresholds)
        .unwrap_or_else(|error| panic!("{error}"));
    assert!(timing.delay > 0.0 && timing.transition > 0.0, "{timing:?}");
    std::fs::remove_dir_all(&folder).unwrap();
}
