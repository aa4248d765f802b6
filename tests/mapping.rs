use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const CORNER: &str = "tt_025C_1v20";
const LIBRARY: &str = "uptic__tt_025C_1v20";

// SETTING UP

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Every tool the bench runs must be there; a missing one fails the test rather than skip it.
fn require_tools() {
    for tool in ["yosys", "iverilog", "vvp"] {
        let status = Command::new(tool).arg("-V").output();
        assert!(status.is_ok(), "{tool} must be on PATH; the mapping bench runs it");
    }
}

/// A build folder inside the target folder, emptied first, holding the committed sample Liberty
/// at its corner and the committed Verilog models.
fn fixture(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("mapping-{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    let build = folder.join("build");
    let library = build.join("lib").join(CORNER);
    std::fs::create_dir_all(&library).unwrap();
    std::fs::copy(root().join("lib").join(format!("{LIBRARY}.lib")), library.join(format!("{LIBRARY}.lib"))).unwrap();
    let models = build.join("verilog");
    std::fs::create_dir_all(&models).unwrap();
    for entry in std::fs::read_dir(root().join("lib/verilog")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, models.join(path.file_name().unwrap())).unwrap();
    }
    build
}

struct Run {
    success: bool,
    stdout: String,
    stderr: String,
    figures: BTreeMap<String, u64>,
}

/// Runs the bench from the project's root on `build`, as signoff would but with its work folder
/// inside `build`.
fn bench(build: &Path, corners: &[&str], cases: Option<&Path>) -> Run {
    require_tools();
    let mut command = Command::new("bash");
    command.arg("benches/files.sh").arg("--build").arg(build).current_dir(root()).env_remove("SIGNOFF_DIR");
    for corner in corners {
        command.arg("--corner").arg(corner);
    }
    if let Some(cases) = cases {
        command.arg("--cases").arg(cases);
    }
    let output = command.output().expect("bash runs the bench");
    let stdout = String::from_utf8(output.stdout).unwrap();
    let stderr = String::from_utf8(output.stderr).unwrap();

    // Figures are "name = number" lines; any other line with " = " is garbled.
    let mut figures = BTreeMap::new();
    for line in stdout.lines().filter(|line| line.contains(" = ")) {
        let (name, value) = line.split_once(" = ").unwrap();
        let value = value.parse().unwrap_or_else(|_| panic!("unparsed figure line '{line}'"));
        assert!(figures.insert(name.to_string(), value).is_none(), "{name} printed twice:\n{stdout}");
    }
    Run { success: output.status.success(), stdout, stderr, figures }
}

/// The passing run on the committed sample: its netlist and the latest settling time it printed.
struct Reference {
    netlist: String,
    latest_ns: f64,
}

fn reference() -> &'static Reference {
    static REFERENCE: OnceLock<Reference> = OnceLock::new();
    REFERENCE.get_or_init(|| {
        let build = fixture("reference");
        let run = bench(&build, &[CORNER], None);
        assert!(run.success, "{}\n{}", run.stdout, run.stderr);
        let netlist =
            std::fs::read_to_string(build.join("files").join(CORNER).join(LIBRARY).join("netlist.v")).unwrap();
        let latest = run.stdout.split("outputs settled by ").nth(1).and_then(|rest| rest.split(' ').next());
        let latest_ns = latest.and_then(|value| value.parse().ok()).expect("a settling time in the detail line");
        Reference { netlist, latest_ns }
    })
}

/// Library cells that the reference netlist instantiates, in name order.
fn used_cells() -> Vec<String> {
    let mut cells: Vec<String> = reference()
        .netlist
        .lines()
        .filter_map(|line| line.trim_start().split_once(' ').map(|(kind, _)| kind.to_string()))
        .filter(|kind| kind.starts_with("sky130_fd_sc_hd__"))
        .collect();
    cells.sort();
    cells.dedup();
    cells
}

fn model_path(build: &Path, cell: &str) -> PathBuf {
    build.join("verilog").join(format!("{cell}.v"))
}

/// The Liberty text without the group of `cell`.
fn without_cell(library: &str, cell: &str) -> String {
    let start = library.find(&format!("cell (\"{cell}\")")).unwrap_or_else(|| panic!("{cell} is in the sample"));
    let mut depth = 0;
    for (offset, character) in library[start..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return format!("{}{}", &library[..start], &library[start + offset + 1..]);
                }
            }
            _ => {}
        }
    }
    panic!("the group of {cell} never closes");
}

/// Multiplies every specify delay of every model in `build` by `factor`.
fn scale_delays(build: &Path, factor: f64) {
    for entry in std::fs::read_dir(build.join("verilog")).unwrap() {
        let path = entry.unwrap().path();
        let text = std::fs::read_to_string(&path).unwrap();
        let mut scaled = String::new();
        for line in text.lines() {
            match line.split_once(") = (") {
                Some((path_part, delays)) => {
                    let delays = delays.strip_suffix(");").expect("a specify line ends in ');'");
                    let values: Vec<String> = delays
                        .split(", ")
                        .map(|value| format!("{:.4}", value.parse::<f64>().unwrap() * factor))
                        .collect();
                    scaled.push_str(&format!("{path_part}) = ({});\n", values.join(", ")));
                }
                None => {
                    scaled.push_str(line);
                    scaled.push('\n');
                }
            }
        }
        std::fs::write(&path, scaled).unwrap();
    }
}

/// A case folder with the committed design and a testbench of its own.
fn cases_with_testbench(name: &str, testbench: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("mapping-cases-{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(root().join("tests/cases/mapping/mapping_design.v"), folder.join("mapping_design.v")).unwrap();
    std::fs::write(folder.join("mapping_testbench.v"), testbench).unwrap();
    folder
}

fn assert_failed_without_total(run: &Run, says: &str) {
    assert!(!run.success, "{}\n{}", run.stdout, run.stderr);
    assert!(run.stderr.contains(says), "expected '{says}' in:\n{}", run.stderr);
    assert!(!run.figures.contains_key("problems"), "{}", run.stdout);
    assert!(!run.figures.contains_key("mismatches"), "{}", run.stdout);
}

// PASSING CASE

#[test]
fn the_sample_library_and_models_map_and_match_the_rtl() {
    let build = fixture("sample");
    let run = bench(&build, &[CORNER], None);
    assert!(run.success, "{}\n{}", run.stdout, run.stderr);
    for name in ["yosys_errors", "unmapped_cells", "mismatches", "problems"] {
        assert_eq!(run.figures.get(name), Some(&0), "{name} in:\n{}", run.stdout);
    }
    // ABC needs both inv_1 and nand2_1.
    assert!(used_cells().len() >= 2, "{:?}", used_cells());
}

// WRONG MODELS

#[test]
fn a_model_with_a_flipped_operator_gives_mismatches() {
    let build = fixture("flipped");

    // Flip the first operator of the first used cell whose function has one.
    let mut flipped = None;
    for cell in used_cells() {
        let path = model_path(&build, &cell);
        let text = std::fs::read_to_string(&path).unwrap();
        let Some(assign) = text.lines().find(|line| line.trim_start().starts_with("assign ")) else { continue };
        let wrong = if assign.contains('|') {
            assign.replacen('|', "&", 1)
        } else if assign.contains('&') {
            assign.replacen('&', "|", 1)
        } else {
            continue;
        };
        std::fs::write(&path, text.replace(assign, &wrong)).unwrap();
        flipped = Some(cell);
        break;
    }
    assert!(flipped.is_some(), "no used cell has an operator to flip: {:?}", used_cells());

    let run = bench(&build, &[CORNER], None);
    assert!(run.success, "{}\n{}", run.stdout, run.stderr);
    let mismatches = run.figures["mismatches"];
    assert!(mismatches > 0, "{flipped:?} flipped:\n{}", run.stdout);
    assert_eq!(run.figures["problems"], mismatches, "{}", run.stdout);
}

#[test]
fn a_model_that_does_not_compile_fails() {
    let build = fixture("garbled-model");
    let cell = &used_cells()[0];
    let path = model_path(&build, cell);
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, text.replace("endmodule", "")).unwrap();
    let run = bench(&build, &[CORNER], None);
    assert_failed_without_total(&run, "iverilog failed");
}

// SETTLING TIME

#[test]
fn models_that_settle_just_inside_the_settling_time_pass() {
    let build = fixture("settle-inside");
    scale_delays(&build, 49.5 / reference().latest_ns);
    let run = bench(&build, &[CORNER], None);
    assert!(run.success, "{}\n{}", run.stdout, run.stderr);
    assert_eq!(run.figures["problems"], 0, "{}", run.stdout);
}

#[test]
fn models_that_settle_just_past_the_settling_time_fail() {
    let build = fixture("settle-past");
    scale_delays(&build, 50.5 / reference().latest_ns);
    let run = bench(&build, &[CORNER], None);
    assert_failed_without_total(&run, "moved after the settling time");
}

// WRONG LIBRARIES

#[test]
fn a_library_without_inv_1_and_nand2_1_counts_a_yosys_error_and_fails() {
    let build = fixture("no-inverter");
    let path = build.join("lib").join(CORNER).join(format!("{LIBRARY}.lib"));
    let library = std::fs::read_to_string(&path).unwrap();
    let library = without_cell(&without_cell(&library, "sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd__nand2_1");
    std::fs::write(&path, library).unwrap();
    let run = bench(&build, &[CORNER], None);
    assert!(!run.success, "{}\n{}", run.stdout, run.stderr);
    assert_eq!(run.figures.get("yosys_errors"), Some(&1), "{}", run.stdout);
    assert_eq!(run.figures.get("problems"), Some(&1), "{}", run.stdout);
    assert!(!run.figures.contains_key("mismatches"), "{}", run.stdout);
    assert!(run.stderr.contains("mismatches not counted"), "{}", run.stderr);
}

#[test]
fn a_design_with_a_flip_flop_counts_unmapped_cells_and_fails() {
    // No flip-flop is mapped, so the register is left as Yosys's own cell.
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mapping-cases-register");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(
        folder.join("mapping_design.v"),
        "module mapping_design (input clock, input d, output reg q);\n    always @(posedge clock) q <= ~d;\nendmodule\n",
    )
    .unwrap();
    std::fs::write(folder.join("mapping_testbench.v"), "module mapping_testbench;\nendmodule\n").unwrap();
    let build = fixture("register");
    let run = bench(&build, &[CORNER], Some(&folder));
    assert!(!run.success, "{}\n{}", run.stdout, run.stderr);
    assert_eq!(run.figures.get("yosys_errors"), Some(&0), "{}", run.stdout);
    let unmapped = run.figures["unmapped_cells"];
    assert!(unmapped >= 1, "{}", run.stdout);
    assert_eq!(run.figures.get("problems"), Some(&unmapped), "{}", run.stdout);
    assert!(!run.figures.contains_key("mismatches"), "{}", run.stdout);
}

// MISSING INPUTS

#[test]
fn a_missing_liberty_fails() {
    let build = fixture("no-liberty");
    std::fs::remove_file(build.join("lib").join(CORNER).join(format!("{LIBRARY}.lib"))).unwrap();
    assert_failed_without_total(&bench(&build, &[CORNER], None), "no Liberty written for tt_025C_1v20");
}

#[test]
fn a_corner_without_a_liberty_beside_one_with_it_fails() {
    let build = fixture("one-corner-missing");
    assert_failed_without_total(&bench(&build, &[CORNER, "tt_025C_1v00"], None), "no Liberty written for tt_025C_1v00");
}

#[test]
fn a_missing_model_folder_fails() {
    let build = fixture("no-models");
    std::fs::remove_dir_all(build.join("verilog")).unwrap();
    assert_failed_without_total(&bench(&build, &[CORNER], None), "no Verilog model");
}

#[test]
fn no_corner_fails() {
    let build = fixture("no-corner");
    assert_failed_without_total(&bench(&build, &[], None), "no corner given");
}

// RESULT LINE

#[test]
fn a_missing_duplicated_or_garbled_result_line_fails() {
    let cases = [
        ("none", "", "holds 0 result lines"),
        (
            "twice",
            "$display(\"mapping: vectors 32768 mismatches 0 unsettled 0 latest 1.000 ns\");\n",
            "holds 2 result lines",
        ),
        ("garbled", "$display(\"mapping: vectors 32768 mismatches x unsettled 0 latest 1.000 ns\");\n", "unparsed"),
        ("short", "$display(\"mapping: vectors 32767 mismatches 0 unsettled 0 latest 1.000 ns\");\n", "not 32768"),
        ("unsettled", "$display(\"mapping: vectors 32768 mismatches 0 unsettled 1 latest 60.000 ns\");\n", "settling"),
    ];
    for (name, lines, says) in cases {
        let repeated = if name == "twice" { lines.repeat(2) } else { lines.to_string() };
        let testbench = format!("module mapping_testbench;\ninitial begin\n{repeated}$finish;\nend\nendmodule\n");
        let folder = cases_with_testbench(name, &testbench);
        let build = fixture(&format!("line-{name}"));
        assert_failed_without_total(&bench(&build, &[CORNER], Some(&folder)), says);
    }
}
