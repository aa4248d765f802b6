use std::path::Path;
use std::process::Command;

use uptic::liberty::parser;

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
const DOMINANCE_MISSES: [&str; 1] = ["ebufn_light"];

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
