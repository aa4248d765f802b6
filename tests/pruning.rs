use std::path::{Path, PathBuf};

use uptic::bench::Bench;
use uptic::characterize::{geometric, group, Characterizer, Pruning, MIN_LOAD, STUDY_SHARE, TRANSITION_POINTS};
use uptic::config::{Config, Corner};
use uptic::kit::{Cell, Kit};
use uptic::measure::{level_set, Thresholds};
use uptic::model::{Edge, Sense};
use uptic::pool::{Engine, Simulator};

fn kit() -> Kit {
    let root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; these tests simulate its cells");
    Kit::locate(Path::new(&root), "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80", "libs.tech/combined/sky130.lib.spice")
        .unwrap()
}

fn folder() -> PathBuf {
    let folder = std::env::temp_dir().join(format!("uptic-pruning-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn characterizer<'a, 'b>(kit: &Kit, engine: &'b Engine, cell: &'a Cell, corner: &'a Corner) -> Characterizer<'a, 'b> {
    let thresholds = Thresholds::from_header(&kit.header().unwrap()).unwrap();
    let bench = Bench { cell, corner, levels_pct: level_set(&thresholds.percentages()), held: Vec::new() };
    let deck = bench.deck(kit).unwrap();
    let simulator = Simulator::new(engine, 0, &cell.name, deck).unwrap();
    Characterizer::new(bench, simulator, thresholds, 9.41e-12)
}

/// Groups of the recorded study at 1.2 V, run again at three check runs of a grid on the 1.2 V
/// transition axis, in its fastest and slowest rows and in the middle: at every one the worst
/// of the states kept must lie within a tenth of the refinement bound of the worst of all, and
/// every group must stand in the pruning file as the study wrote it.
#[test]
fn the_recorded_study_holds_again_on_a_few_groups() {
    let kit = kit();
    let corner = Corner { name: "tt_025C_1v20".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 };
    let pruned = Config::read(Path::new("uptic.toml")).unwrap().pruned_groups().unwrap();
    let folder = folder();
    let engine = Engine::new(Path::new(env!("CARGO_BIN_EXE_uptic")), &folder, &folder.join("cache")).unwrap();
    let transitions = geometric(9.41e-12, 4.5816e-9, TRANSITION_POINTS).unwrap();
    // Loads up to about the max_capacitance of each cell at 1.2 V.
    let cases = [
        ("sky130_fd_sc_hd__o311ai_1", "C1", "Y", Sense::NegativeUnate, 33e-15),
        ("sky130_fd_sc_hd__a2bb2o_2", "A1_N", "X", Sense::NegativeUnate, 250e-15),
        ("sky130_fd_sc_hd__fa_1", "B", "SUM", Sense::PositiveUnate, 125e-15),
    ];
    let mut left_out = 0;
    for (name, input, output, sense, heaviest) in cases {
        let cell = kit.cell(name).unwrap();
        let mut characterizer = characterizer(&kit, &engine, &cell, &corner);
        let arcs = characterizer.truth_table().unwrap().arcs();
        let arc =
            arcs.iter().find(|arc| arc.input == input && arc.output == output && arc.sense == sense).unwrap().clone();
        assert!(pruned.of(&corner.name, name).contains(&group(&arc)), "{} is not in the pruning file", group(&arc));
        characterizer.pruning = Pruning::Study;
        let loads = geometric(MIN_LOAD, heaviest, 5).unwrap();
        let last = TRANSITION_POINTS - 2;
        let cells = [(0, 3), (last, 0), (3, 3)];
        for edge in [Edge::Rise, Edge::Fall] {
            for (i, j) in cells {
                let around = [transitions[i], transitions[i + 1], loads[j], loads[j + 1]];
                let centre = (0.5 * (around[0] + around[1]), 0.5 * (around[2] + around[3]));
                characterizer.check_timing(&arc, edge, centre.0, centre.1, around).unwrap();
            }
        }
        for entry in &characterizer.study {
            assert!(entry.ratio <= STUDY_SHARE, "{name} {entry:?}");
            left_out += entry.left_out;
        }
        assert_eq!(characterizer.study.len(), 2 * cells.len());
    }
    std::fs::remove_dir_all(&folder).unwrap();
    eprintln!("the rule left out {left_out} states over the check runs of three groups");
    assert!(left_out > 0, "the rule left out no state, so the test judged nothing");
}
