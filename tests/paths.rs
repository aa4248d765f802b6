use std::path::Path;
use std::process::Command;

use uptic::liberty::parser;
use uptic::model::Edge;

const LIBRARY: &str = "lib/uptic__tt_025C_1v20.lib";

// SETTING UP

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

/// Cell types that `netlist` instantiates and `library` does not define, in name order.
fn missing_cells(netlist: &str, library: &str) -> Vec<String> {
    let library = parser::parse(library).unwrap_or_else(|error| panic!("cannot parse the library: {error}"));
    let defined: Vec<&str> = library.groups("cell").filter_map(|cell| cell.args.first()).map(String::as_str).collect();
    let mut missing: Vec<String> = netlist
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter(|kind| kind.starts_with("sky130_fd_sc_hd__") && !defined.contains(kind))
        .map(str::to_string)
        .collect();
    missing.sort();
    missing.dedup();
    missing
}

/// Runs `script` in OpenSTA from a fresh folder; a missing `sta` or a failed run fails the test.
fn opensta(name: &str, script: &str) -> String {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("paths-{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("script.tcl"), script).unwrap();

    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "script.tcl"])
        .current_dir(&folder)
        .output()
        .unwrap_or_else(|error| panic!("cannot run sta: {error}"));
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "sta failed:\n{printed}");
    printed
}

/// The least value of a `report_net` figure, printed as `0.002750` or as a range `0.005060-0.005064`.
fn least(figure: &str, report: &str) -> f64 {
    let low = figure.split('-').next().unwrap_or(figure);
    low.parse().unwrap_or_else(|_| panic!("unparsed capacitance '{figure}' in:\n{report}"))
}

/// Requires the driver pin `driver` to give more than half of its net's total capacitance in
/// OpenSTA's `report_net`, comparing the pin's least value with the net's greatest.
fn assert_driver_dominates(report: &str, driver: &str) {
    let (pin, total) = driver_share(report, driver);
    assert!(pin > 0.5 * total, "{driver} gives {pin} pF of the net's {total} pF:\n{report}");
}

/// The driver pin's least capacitance and its net's greatest total in OpenSTA's `report_net`.
fn driver_share(report: &str, driver: &str) -> (f64, f64) {
    let total = report
        .lines()
        .find_map(|line| line.trim().strip_prefix("Total capacitance: "))
        .unwrap_or_else(|| panic!("no total capacitance in:\n{report}"));
    let total = total.rsplit('-').next().unwrap();
    let total: f64 = total.parse().unwrap_or_else(|_| panic!("unparsed total capacitance '{total}' in:\n{report}"));

    let line = report
        .lines()
        .skip_while(|line| line.trim() != "Driver pins")
        .find(|line| line.trim_start().starts_with(&format!("{driver} ")))
        .unwrap_or_else(|| panic!("no driver pin {driver} in:\n{report}"));
    let pin = least(line.split_whitespace().last().unwrap(), report);
    (pin, total)
}

/// Cases whose three-state driver gives less than half of its net's capacitance, as the case was
/// written for. A case stays in the test and on signoff/pending while it is listed here, and the
/// test fails if a listed case passes or an unlisted one misses.
const DOMINANCE_MISSES: [&str; 0] = [];

// EBUFN_2 AT LIGHT LOAD

#[test]
fn opensta_times_the_light_ebufn_case_without_warnings() {
    let case = root().join("tests/cases/paths/ebufn_light");
    let library = root().join(LIBRARY);
    let missing = missing_cells(&read(&case.join("ebufn_light.v")), &read(&library));
    assert!(
        missing.is_empty(),
        "{LIBRARY} has no cell {}, which the case ebufn_light instantiates",
        missing.join(", ")
    );

    // No clock is set, so the path is reported as unconstrained.
    let script = format!(
        "read_liberty {{{}}}\n\
         read_verilog {{{}}}\n\
         link_design ebufn_light\n\
         read_spef {{{}}}\n\
         read_sdc {{{}}}\n\
         report_checks -unconstrained -fields {{slew cap}} -digits 5\n\
         report_net -digits 6 buffer_output\n\
         report_parasitic_annotation\n",
        library.display(),
        case.join("ebufn_light.v").display(),
        case.join("ebufn_light.spef").display(),
        case.join("ebufn_light.sdc").display(),
    );
    let printed = opensta("ebufn_light", &script);

    for line in printed.lines() {
        assert!(!line.contains("Warning") && !line.contains("Error"), "{printed}");
    }
    assert!(printed.contains("Found 0 unannotated drivers."), "{printed}");
    assert!(printed.contains("Found 0 partially unannotated drivers."), "{printed}");

    // The path runs through all three stages, from the input transition the SDC sets.
    let input = printed.lines().find(|line| line.ends_with(" in (in)")).unwrap_or_else(|| panic!("{printed}"));
    assert!(input.contains(" 0.10000 "), "{printed}");
    for pin in ["first/Y (sky130_fd_sc_hd__inv_1)", "buffer/Z (sky130_fd_sc_hd__ebufn_2)", "out (out)"] {
        assert!(printed.contains(pin), "no {pin} in:\n{printed}");
    }
    assert!(printed.contains("data arrival time"), "{printed}");

    let (pin, total) = driver_share(&printed, "buffer/Z");
    eprintln!("ebufn_light: buffer/Z gives {pin} pF of the net's {total} pF");
    let missed = pin <= 0.5 * total;
    assert_eq!(missed, DOMINANCE_MISSES.contains(&"ebufn_light"), "buffer/Z gives {pin} pF of the net's {total} pF");
}

// LOAD CHECK

const REPORT_NET: &str = "Net buffer_output\n \
                          Pin capacitance: 0.004560-0.004564\n \
                          Wire capacitance: 0.000500\n \
                          Total capacitance: 0.005060-0.005064\n\
                          \n\
                          Driver pins\n \
                          buffer/Z tristate (sky130_fd_sc_hd__ebufn_2) 0.002750\n\
                          \n\
                          Load pins\n \
                          last/A input (sky130_fd_sc_hd__inv_1) 0.001810-0.001814\n";

#[test]
fn a_driver_just_over_half_the_load_dominates() {
    assert_driver_dominates(&REPORT_NET.replace(") 0.002750", ") 0.002533"), "buffer/Z");
}

#[test]
#[should_panic(expected = "buffer/Z gives 0.002531 pF of the net's 0.005064 pF")]
fn a_driver_just_under_half_the_load_fails() {
    assert_driver_dominates(&REPORT_NET.replace(") 0.002750", ") 0.002531"), "buffer/Z");
}

#[test]
#[should_panic(expected = "no driver pin buffer/Z")]
fn a_report_without_the_driver_fails() {
    assert_driver_dominates(&REPORT_NET.replace("buffer/Z", "buffer/X"), "buffer/Z");
}

#[test]
#[should_panic(expected = "unparsed capacitance")]
fn a_garbled_driver_capacitance_fails() {
    assert_driver_dominates(&REPORT_NET.replace(") 0.002750", ") 0.00x750"), "buffer/Z");
}

#[test]
#[should_panic(expected = "no total capacitance")]
fn a_report_without_a_total_fails() {
    assert_driver_dominates(&REPORT_NET.replace("Total capacitance", "Total"), "buffer/Z");
}

#[test]
fn missing_cells_are_named_once() {
    let netlist = "module top (a, y);\n\
                   \x20   sky130_fd_sc_hd__inv_1 first (.A(a), .Y(b));\n\
                   \x20   sky130_fd_sc_hd__ebufn_2 second (.A(b), .TE_B(c), .Z(d));\n\
                   \x20   sky130_fd_sc_hd__ebufn_2 third (.A(b), .TE_B(c), .Z(y));\n\
                   endmodule\n";
    let library = "library (sample) {\n    cell (\"sky130_fd_sc_hd__inv_1\") {\n        area : 1.0;\n    }\n}\n";
    assert_eq!(missing_cells(netlist, library), ["sky130_fd_sc_hd__ebufn_2"]);
}

// PATH CASES

const CORNERS: [&str; 2] = ["tt_025C_1v80", "tt_025C_1v20"];

fn sample() -> uptic::nets::evaluate::Library {
    uptic::nets::evaluate::Library::read(&root().join(LIBRARY)).unwrap_or_else(|error| panic!("{error}"))
}

fn corner_cases(corner: &str) -> Vec<uptic::paths::reference::Loaded> {
    uptic::paths::reference::read_cases(&root().join("tests/cases/paths").join(corner))
        .unwrap_or_else(|error| panic!("{error}"))
}

fn state(levels: &[(&str, bool)]) -> std::collections::BTreeMap<String, bool> {
    levels.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
}

#[test]
fn the_committed_cases_are_what_the_generator_writes() {
    // Only tt_025C_1v20 has a committed library to generate from before CI builds the libraries.
    let library = sample();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("paths-generated");
    let _ = std::fs::remove_dir_all(&folder);
    let comments =
        vec!["Written by uptic paths generate at tt_025C_1v20; regenerate with that command, do not edit.".to_string()];
    let generated = uptic::paths::generate::cases("tt_025C_1v20", &library).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(generated.len(), corner_cases("tt_025C_1v20").len());
    for one in &generated {
        let file = uptic::paths::generate::write(&folder, one, &comments).unwrap();
        for extension in ["toml", "v", "sdc", "spef"] {
            let committed =
                root().join("tests/cases/paths/tt_025C_1v20").join(format!("{}.{extension}", one.case.name));
            assert_eq!(read(&file.with_extension(extension)), read(&committed), "{}", committed.display());
        }
    }
}

#[test]
fn every_cell_is_a_stage_and_the_cases_cover_their_plan_at_both_corners() {
    let library = parser::parse(&read(&root().join(LIBRARY))).unwrap();
    let cells: Vec<&String> = library.groups("cell").filter_map(|cell| cell.args.first()).collect();
    for corner in CORNERS {
        let cases = corner_cases(corner);
        assert!(cases.len() >= 10, "{corner} has {} path cases", cases.len());
        for cell in &cells {
            assert!(
                cases.iter().any(|one| one.case.stages.iter().any(|stage| &&stage.cell == cell)),
                "no stage of {cell} at {corner}"
            );
        }

        // Fanouts of one to four
        let mut fanouts = std::collections::BTreeSet::new();
        for one in &cases {
            for net in &one.case.path_nets()[1..] {
                fanouts.insert(one.spef.net(net).unwrap().loads().len());
            }
        }
        for fanout in 1..=4 {
            assert!(fanouts.contains(&fanout), "no net of fanout {fanout} at {corner}: {fanouts:?}");
        }

        // Slow inputs and heavy receivers
        assert!(cases.iter().any(|one| one.case.name.starts_with("slow_")), "{corner}");
        assert!(cases.iter().any(|one| one.case.receivers.iter().any(|receiver| receiver.load_ff.is_some())));

        // Resistive nets after every stage, the output port at the far end of the last
        for name in ["resistive_buf_8", "resistive_inv_1"] {
            let one = cases.iter().find(|one| one.case.name == name).unwrap_or_else(|| panic!("no {name} at {corner}"));
            for net in &one.case.path_nets()[1..] {
                let ohms: f64 = one.spef.net(net).unwrap().resistors.iter().map(|resistor| resistor.ohms).sum();
                assert!(ohms >= 4e3, "{corner} {name} net {net} holds {ohms} ohms");
            }
            assert_eq!(one.case.load_ff, 0.0, "{corner} {name}");
        }

        // Paths that end on cell inputs alone, with 10 aF of wire a net
        for name in ["receivers_nand2_1", "receivers_fanout_nand2_1", "receivers_four_inv_1", "receivers_six_inv_1"] {
            let one = cases.iter().find(|one| one.case.name == name).unwrap_or_else(|| panic!("no {name} at {corner}"));
            for net in one.case.path_nets() {
                let total = one.spef.net(&net).unwrap().total;
                assert!(total <= 0.0100001e-15, "{corner} {name} net {net} holds {total} F");
            }
            let last = one.case.path_nets().last().unwrap().clone();
            assert!(!one.case.receivers_on(&last).is_empty(), "{corner} {name}");
            assert_eq!(one.case.load_ff, 0.0, "{corner} {name}");
        }

        // No mesh: every net is a tree, with one resistor fewer than its nodes
        for one in &cases {
            for net in &one.spef.nets {
                let mut nodes: Vec<&str> = net.connections.iter().map(|connection| connection.node.as_str()).collect();
                for resistor in &net.resistors {
                    nodes.extend([resistor.from.as_str(), resistor.to.as_str()]);
                }
                for capacitor in &net.capacitors {
                    nodes.push(capacitor.node.as_str());
                }
                nodes.sort();
                nodes.dedup();
                assert_eq!(net.resistors.len() + 1, nodes.len(), "{corner} {} net {}", one.case.name, net.name);
            }
        }
    }
}

#[test]
fn side_states_follow_the_cells_functions() {
    let library = sample();
    let states = |cell: &str, input: &str, output: &str| {
        uptic::paths::generate::side_states(&library.group, &format!("sky130_fd_sc_hd__{cell}"), input, output)
            .unwrap_or_else(|error| panic!("{error}"))
    };
    assert_eq!(states("nand2_1", "A", "Y"), [state(&[("B", true)])]);
    assert_eq!(states("ebufn_2", "A", "Z"), [state(&[("TE_B", false)])]);
    assert_eq!(
        states("mux2i_1", "S", "Y"),
        [state(&[("A0", false), ("A1", true)]), state(&[("A0", true), ("A1", false)])]
    );
    // X = (!A1_N & !A2_N) | (B1 & B2): A1_N moves X with A2_N low and B1 B2 not both high.
    assert_eq!(
        states("a2bb2o_2", "A1_N", "X"),
        [
            state(&[("A2_N", false), ("B1", false), ("B2", false)]),
            state(&[("A2_N", false), ("B1", false), ("B2", true)]),
            state(&[("A2_N", false), ("B1", true), ("B2", false)]),
        ]
    );
    assert_eq!(states("fa_1", "CIN", "SUM").len(), 4);
    assert_eq!(
        states("fa_1", "A", "COUT"),
        [state(&[("B", false), ("CIN", true)]), state(&[("B", true), ("CIN", false)])]
    );
    assert!(uptic::paths::generate::side_states(&library.group, "sky130_fd_sc_hd__inv_1", "B", "Y").is_err());
    assert!(uptic::paths::generate::side_states(&library.group, "sky130_fd_sc_hd__nokit_1", "A", "Y").is_err());
}

#[test]
fn a_stage_edge_follows_its_side_state() {
    let library = sample();
    let case = corner_cases("tt_025C_1v20").into_iter().find(|one| one.case.name == "mux_select").unwrap().case;
    // Stage 1 is mux2i_1 A0 to Y (inverting), stage 2 its S, stage 3 inv_1.
    // With A0 = 0 and A1 = 1 a rising S takes Y from !A0 = 1 to !A1 = 0.
    let select = case.stages[1].states.iter().position(|levels| levels == &state(&[("A0", false), ("A1", true)]));
    let edges = uptic::paths::reference::stage_edges(&library, &case, Edge::Rise, &[0, select.unwrap(), 0]).unwrap();
    assert_eq!(edges, [Edge::Fall, Edge::Rise, Edge::Fall]);
    let other = 1 - select.unwrap();
    let edges = uptic::paths::reference::stage_edges(&library, &case, Edge::Rise, &[0, other, 0]).unwrap();
    assert_eq!(edges, [Edge::Fall, Edge::Fall, Edge::Rise]);
}

#[test]
fn a_three_state_driver_carries_its_own_capacitance_for_each_edge() {
    let library = sample();
    let arc =
        uptic::nets::driver::DriverArc::read(&library.group, &library.units, "sky130_fd_sc_hd__ebufn_2", "A", "Z")
            .unwrap_or_else(|error| panic!("{error}"));
    // Z's rise_capacitance and fall_capacitance in the sample, 0.0027237543 and 0.0025039270 pF.
    assert!((arc.own_capacitance(Edge::Rise) - 2.7237543e-15).abs() < 1e-24);
    assert!((arc.own_capacitance(Edge::Fall) - 2.503927e-15).abs() < 1e-24);
    let inverter =
        uptic::nets::driver::DriverArc::read(&library.group, &library.units, "sky130_fd_sc_hd__inv_1", "A", "Y")
            .unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(inverter.own_capacitance(Edge::Rise), 0.0);

    // The driven net holds it on the driver node only.
    let network = uptic::rc::Network::new(
        vec!["buffer:Z".into(), "last:A".into()],
        vec![0.25e-15, 0.25e-15],
        vec![(0, 1, 5.0)],
        0,
    )
    .unwrap();
    let driven = uptic::nets::driven(network, &arc, Edge::Fall).unwrap();
    assert!((driven.capacitances()[0] - (0.25e-15 + 2.503927e-15)).abs() < 1e-24);
    assert_eq!(driven.capacitances()[1], 0.25e-15);
}
