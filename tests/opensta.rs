use std::path::{Path, PathBuf};
use std::process::Command;

use uptic::model::Edge;
use uptic::nets::case::NetCase;
use uptic::nets::opensta::{self, StaRun, StaTiming, CALCULATORS};

const LIBRARY: &str = "lib/uptic__tt_025C_1v20.lib";

const CASE: &str = r#"
name = "line2_buf_8"
corner = "tt_025C_1v20"
net = "n1"
transition_ps = 100.0

[driver]
cell = "sky130_fd_sc_hd__buf_8"
instance = "driver"
input = "A"
output = "X"

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "load1"
pin = "A"
"#;

const TREE: &str = r#"
name = "tree2_mux2i_1"
corner = "tt_025C_1v20"
net = "n1"
transition_ps = 100.0

[driver]
cell = "sky130_fd_sc_hd__mux2i_1"
instance = "driver"
input = "A1"
output = "Y"
side = { A0 = false, S = true }

[[receiver]]
cell = "sky130_fd_sc_hd__nand2_1"
instance = "load1"
pin = "A"
side = { B = true }

[[receiver]]
cell = "sky130_fd_sc_hd__inv_1"
instance = "load2"
pin = "A"
"#;

// SETTING UP

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn header(design: &str) -> String {
    format!(
        "*SPEF \"IEEE 1481-1998\"
*DESIGN \"{design}\"
*DATE \"\"
*VENDOR \"\"
*PROGRAM \"\"
*VERSION \"\"
*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"
    )
}

/// A line of two segments from driver:X to load1:A, each of `ohms` and 10 fF.
fn line(ohms: &str) -> String {
    format!(
        "{}

*D_NET n1 20
*CONN
*I driver:X O
*I load1:A I
*CAP
1 n1:1 10
2 load1:A 10
*RES
1 driver:X n1:1 {ohms}
2 n1:1 load1:A {ohms}
*END
",
        header("line2_buf_8")
    )
}

/// A trunk of 2 kohm and 5 fF from driver:Y with a branch of 2 kohm and 5 fF to load1:A and
/// one of 10 ohm to load2:A.
fn tree() -> String {
    format!(
        "{}

*D_NET n1 10
*CONN
*I driver:Y O
*I load1:A I
*I load2:A I
*CAP
1 n1:1 5
2 load1:A 5
*RES
1 driver:Y n1:1 2000
2 n1:1 load1:A 2000
3 n1:1 load2:A 10
*END
",
        header("tree2_mux2i_1")
    )
}

/// Times the case on the SPEF text in a fresh folder, which also keeps the SPEF as net.spef.
fn time(name: &str, case: &str, spef: &str) -> (StaRun, PathBuf) {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("opensta-{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("net.spef"), spef).unwrap();

    let case = NetCase::parse(case, "test").unwrap();
    let run = opensta::time_case(&root().join(LIBRARY), &case, &folder.join("net.spef"), &folder.join("sta"))
        .unwrap_or_else(|error| panic!("{error}"));
    assert!(run.warnings.is_empty(), "OpenSTA warned:\n{}", run.warnings.join("\n"));
    assert_eq!(run.timings.len(), CALCULATORS.len() * 2 * case.receivers.len());
    (run, folder)
}

fn find<'a>(run: &'a StaRun, calculator: &str, edge: Edge, pin: &str) -> &'a StaTiming {
    run.timings
        .iter()
        .find(|timing| timing.calculator == calculator && timing.input_edge == edge && timing.pin == pin)
        .unwrap_or_else(|| panic!("no {calculator} {edge:?} timing at {pin} in {:?}", run.timings))
}

/// OpenSTA's own report of the path from a rising `stimulus` through `pin` with
/// dmp_ceff_elmore, read from the files that time_case left in the folder.
fn report_checks(folder: &Path, design: &str, pin: &str) -> String {
    let script = format!(
        "read_liberty {}\nread_verilog case.v\nlink_design {design}\nset_delay_calculator dmp_ceff_elmore\n\
         read_spef {}\nread_sdc case.sdc\n\
         report_checks -unconstrained -rise_from stimulus -through {pin} -fields {{slew input_pins}} -digits 6\n",
        root().join(LIBRARY).display(),
        folder.join("net.spef").display(),
    );
    let sta = folder.join("sta");
    std::fs::write(sta.join("check.tcl"), script).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "check.tcl"])
        .current_dir(&sta)
        .output()
        .unwrap_or_else(|error| panic!("cannot run sta: {error}"));
    let report = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "sta failed:\n{report}");
    report
}

/// The arrival time in s and the edge of `pin` in a `report_checks` path in ns.
fn reported(report: &str, pin: &str) -> (f64, &'static str) {
    let line = report
        .lines()
        .find(|line| line.split_whitespace().any(|word| word == pin))
        .unwrap_or_else(|| panic!("no {pin} in:\n{report}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    let edge = words.iter().position(|word| *word == "^" || *word == "v").unwrap();
    let nanoseconds: f64 = words[edge - 1].parse().unwrap_or_else(|_| panic!("unparsed line '{line}'"));
    (nanoseconds * 1e-9, if words[edge] == "^" { "rise" } else { "fall" })
}

// OPENSTA

#[test]
fn every_calculator_gives_a_positive_wire_delay_and_dmp_ceff_elmore_matches_report_checks() {
    let (run, folder) = time("line", CASE, &line("1000"));
    for timing in &run.timings {
        assert!(timing.wire_delay() > 0.0, "{timing:?}");
    }

    let report = report_checks(&folder, "line2_buf_8", "load1/A");
    let timing = find(&run, "dmp_ceff_elmore", Edge::Rise, "load1:A");
    let (arrival, _) = reported(&report, "load1/A");
    assert!((timing.delay - arrival).abs() < 0.1e-12, "{timing:?} against {arrival} s in:\n{report}");
    let (arrival, _) = reported(&report, "driver/X");
    assert!((timing.driver_delay - arrival).abs() < 0.1e-12, "{timing:?} against {arrival} s in:\n{report}");
}

#[test]
fn a_one_milliohm_net_gives_the_driver_table_at_the_whole_load() {
    let (run, _) = time("lumped", CASE, &line("0.001"));

    // buf_8 cell_rise of the sample at 0.1 ns and 20 fF plus inv_1's A rise_capacitance
    // 1.6612784 fF, between slews 0.0550704025 and 0.1689276896 ns and loads 0.0041140859 and
    // 0.0263882158 pF. By hand this is 248.347 ps.
    let slew: f64 = (0.1 - 0.0550704025) / (0.1689276896 - 0.0550704025);
    let load = (0.0216612784 - 0.0041140859) / (0.0263882158 - 0.0041140859);
    let faster = 0.1581481492 + load * (0.2350587975 - 0.1581481492);
    let slower = 0.2331099712 + load * (0.3101140028 - 0.2331099712);
    let expected = (faster + slew * (slower - faster)) * 1e-9;
    assert!((expected - 248.347e-12).abs() < 0.001e-12, "{expected}");

    for calculator in CALCULATORS {
        let timing = find(&run, calculator, Edge::Rise, "load1:A");
        assert!((timing.driver_delay - expected).abs() < 0.5e-12, "{timing:?} against {expected} s");
    }
}

#[test]
fn an_inverting_driver_with_held_side_inputs_times_both_receivers() {
    let (run, folder) = time("tree", TREE, &tree());
    for timing in &run.timings {
        assert!(timing.wire_delay() > 0.0, "{timing:?}");
    }

    // The far receiver sees more wire than the near one
    for calculator in CALCULATORS {
        for edge in [Edge::Rise, Edge::Fall] {
            let far = find(&run, calculator, edge, "load1:A");
            let near = find(&run, calculator, edge, "load2:A");
            assert!(far.wire_delay() > near.wire_delay() + 1e-12, "{far:?} against {near:?}");
        }
    }

    // A rising A1 with S high makes Y fall
    let report = report_checks(&folder, "tree2_mux2i_1", "load1/A");
    let timing = find(&run, "dmp_ceff_elmore", Edge::Rise, "load1:A");
    let (arrival, edge) = reported(&report, "load1/A");
    assert_eq!(edge, "fall", "{report}");
    assert!((timing.delay - arrival).abs() < 0.1e-12, "{timing:?} against {arrival} s in:\n{report}");
    let (arrival, _) = reported(&report, "driver/Y");
    assert!((timing.driver_delay - arrival).abs() < 0.1e-12, "{timing:?} against {arrival} s in:\n{report}");
}
