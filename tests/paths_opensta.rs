use std::path::{Path, PathBuf};

use uptic::model::Edge;
use uptic::paths::case::PathCase;
use uptic::paths::opensta::{self, StaPath, StaRun, CALCULATORS};

/// What tcl/paths.tcl printed on mux_select at tt_025C_1v20 with that corner's built library.
const FIXTURE: &str = "tests/fixtures/paths/mux_select.sta.log";
const CASES: &str = "tests/cases/paths";

/// Two violators as report_check_types prints them.
const VIOLATORS: &str = "begin checks
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
stage3/Y                                4.58   17.89  -13.31 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
stage3/Y                                0.13    0.50   -0.37 (VIOLATED)

end checks";

// SETTING UP

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case_file(corner: &str, name: &str) -> PathBuf {
    root().join(CASES).join(corner).join(format!("{name}.toml"))
}

/// The committed sample of tt_025C_1v20, since the tests run before CI builds the libraries;
/// the files bench reads every built library with every case.
fn library() -> PathBuf {
    root().join("lib/uptic__tt_025C_1v20.lib")
}

fn printed() -> String {
    let path = root().join(FIXTURE);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()))
}

fn mux_select() -> PathCase {
    PathCase::read(&case_file("tt_025C_1v20", "mux_select")).unwrap_or_else(|error| panic!("{error}"))
}

fn parse(printed: &str) -> StaRun {
    opensta::parse(printed, &mux_select()).unwrap_or_else(|error| panic!("{error}"))
}

fn parse_error(printed: &str) -> String {
    match opensta::parse(printed, &mux_select()) {
        Ok(run) => panic!("parsed {run:?}"),
        Err(error) => error.0,
    }
}

/// The text with the first line holding `line` replaced by `replacement`.
fn replace_line(text: &str, line: &str, replacement: &str) -> String {
    let found = text.lines().find(|found| found.contains(line)).unwrap_or_else(|| panic!("no line '{line}'"));
    text.replacen(found, replacement, 1)
}

fn assert_times(found: &[f64], expected: &[f64], what: &str) {
    assert_eq!(found.len(), expected.len(), "{what}: {found:?}");
    for (found, expected) in found.iter().zip(expected) {
        assert!((found - expected).abs() < 1e-15, "{what}: {found:e} s against {expected:e} s");
    }
}

fn find<'a>(run: &'a StaRun, calculator: &str, edge: Edge) -> &'a StaPath {
    run.paths
        .iter()
        .find(|path| path.calculator == calculator && path.input_edge == edge)
        .unwrap_or_else(|| panic!("no {calculator} {edge:?} path in {run:?}"))
}

// THE COMMITTED LOG

#[test]
fn the_committed_log_gives_the_reported_arrivals_of_both_input_edges() {
    let run = parse(&printed());
    assert!(run.warnings.is_empty(), "{:?}", run.warnings);
    assert!(run.violations.is_empty(), "{:?}", run.violations);

    let keys: Vec<(&str, Edge)> = run.paths.iter().map(|path| (path.calculator.as_str(), path.input_edge)).collect();
    let expected: Vec<(&str, Edge)> =
        CALCULATORS.iter().flat_map(|calculator| [(*calculator, Edge::Rise), (*calculator, Edge::Fall)]).collect();
    assert_eq!(keys, expected);

    // The select stage is non-unate, and the worst of both ends falls at out for either input edge
    for path in &run.paths {
        assert_eq!(path.end_edge, Edge::Fall, "{path:?}");
    }

    // At stage1/A0, stage2/S, stage3/A and out: 0.000007, 0.525770, 1.211990 and 1.417335 ns
    let path = find(&run, "dmp_ceff_elmore", Edge::Rise);
    assert_times(&path.arrivals, &[0.007e-12, 525.770e-12, 1211.990e-12, 1417.335e-12], "elmore rise arrivals");
    // 0.229013, 0.509283, 0.355895 and 0.079864 ns
    assert_times(&path.slews, &[229.013e-12, 509.283e-12, 355.895e-12, 79.864e-12], "elmore rise slews");

    // 0.000007, 1.983908, 3.128851 and 3.334196 ns
    let path = find(&run, "dmp_ceff_elmore", Edge::Fall);
    assert_times(&path.arrivals, &[0.007e-12, 1983.908e-12, 3128.851e-12, 3334.196e-12], "elmore fall arrivals");
    // 0.229013, 2.344772, 0.355895 and 0.079864 ns
    assert_times(&path.slews, &[229.013e-12, 2344.772e-12, 355.895e-12, 79.864e-12], "elmore fall slews");

    // 0.000007, 1.983928, 3.128812 and 3.334157 ns
    let path = find(&run, "dmp_ceff_two_pole", Edge::Fall);
    assert_times(&path.arrivals, &[0.007e-12, 1983.928e-12, 3128.812e-12, 3334.157e-12], "two_pole fall arrivals");

    // 0.000006, 0.520785, 1.216953 and 1.422301 ns
    let path = find(&run, "arnoldi", Edge::Rise);
    assert_times(&path.arrivals, &[0.006e-12, 520.785e-12, 1216.953e-12, 1422.301e-12], "arnoldi rise arrivals");
}

#[test]
fn arrivals_are_taken_from_the_input_port_in_the_reported_unit() {
    // An arrival of 0.1 ns at in moves out from 1.417335 to 1.317335 ns
    let printed =
        replace_line(&printed(), "0.000000 ^ in (in)", "   0.002023    0.229000    0.000000    0.100000 ^ in (in)");
    let path = find(&parse(&printed), "dmp_ceff_elmore", Edge::Rise).clone();
    assert_times(&path.arrivals, &[-99.993e-12, 425.770e-12, 1111.990e-12, 1317.335e-12], "shifted arrivals");

    // The same figures in ps
    let run = parse(&printed.replace(" time 1ns", " time 1ps"));
    let path = find(&run, "dmp_ceff_elmore", Edge::Rise);
    assert_times(&path.arrivals, &[-0.099993e-12, 0.425770e-12, 1.111990e-12, 1.317335e-12], "arrivals in ps");
    assert_times(&path.slews[3..], &[0.079864e-12], "slew in ps");
}

// WARNINGS AND VIOLATIONS

#[test]
fn warnings_inside_and_outside_blocks_are_collected() {
    let inside = "Warning: mux_select.v line 3, module sky130_fd_sc_hd__dummy not found.";
    let outside = "Error: a line on stderr.";
    let printed = printed().replacen("Path Type: max", &format!("Path Type: max\n{inside}"), 1);
    let run = parse(&format!("{printed}{outside}\n"));
    assert_eq!(run.warnings, [inside, outside]);
    assert_eq!(run.paths.len(), 6);
}

#[test]
fn each_violator_line_is_counted() {
    let run = parse(&printed().replace("begin checks\nend checks", VIOLATORS));
    assert_eq!(
        run.violations,
        [
            "stage3/Y                                4.58   17.89  -13.31 (VIOLATED)",
            "stage3/Y                                0.13    0.50   -0.37 (VIOLATED)"
        ]
    );
}

// FAILURES

#[test]
fn an_unparsed_line_inside_a_block_fails_with_its_number() {
    let text = printed();

    // After the line Path Type of the last path block
    let mut lines: Vec<&str> = text.lines().collect();
    let number = lines.iter().position(|line| *line == "begin path arnoldi fall").unwrap() + 6;
    lines.insert(number - 1, "Info: something else");
    let error = parse_error(&lines.join("\n"));
    assert!(
        error.contains(&format!("line {number} of OpenSTA's output: unparsed line 'Info: something else'")),
        "{error}"
    );

    for (line, garbled) in [
        (" voltage 1v", " voltage is 1v"),
        ("begin checks", "begin checks\nmax slew violations 1"),
        ("1.417335 v out (out)", "               0.079864    0.000016    1.417335nS v out (out)"),
        ("1.417335 v out (out)", "               0.079864    0.000016    nan v out (out)"),
        ("1.417335 v out (out)", "               0.079864    0.000016    1.417335 v out"),
    ] {
        let error = parse_error(&replace_line(&text, line, garbled));
        assert!(error.contains("of OpenSTA's output"), "{garbled}: {error}");
    }
}

#[test]
fn a_missing_doubled_or_unknown_block_fails() {
    let text = printed();
    for marker in ["begin path dmp_ceff_two_pole fall", "end path arnoldi rise", "begin units", "end checks"] {
        let error = parse_error(&text.replace(&format!("{marker}\n"), ""));
        assert!(error.contains(&format!("no line '{marker}'")), "{error}");
    }

    let block: String = text
        .lines()
        .take_while(|line| *line != "begin path dmp_ceff_elmore fall")
        .map(|line| format!("{line}\n"))
        .collect();
    assert!(parse_error(&format!("{text}{block}")).contains("'begin path dmp_ceff_elmore rise' 2 times"));
    let error = parse_error(&text.replacen("Path Type: max", "Path Type: max\nend units", 1));
    assert!(error.contains("stands inside block 'path dmp_ceff_elmore rise'"), "{error}");
    let error = parse_error(&text.replace("begin checks", "begin path prima rise\nend path prima rise\nbegin checks"));
    assert!(error.contains("unknown block 'path prima rise'"), "{error}");
    assert!(parse_error("").contains("no line 'begin units'"));
}

#[test]
fn a_missing_or_unknown_time_unit_fails() {
    let text = printed();
    let error = parse_error(&text.replace(" time 1ns", " time 1xs"));
    assert!(error.contains("unknown time unit '1xs'"), "{error}");
    let error = parse_error(&text.replace(" time 1ns\n", ""));
    assert!(error.contains("give no time unit"), "{error}");
}

#[test]
fn a_path_off_the_case_fails() {
    let text = printed();
    let error = parse_error(&text.replacen("stage2/S (", "stage2/A1 (", 1));
    assert!(error.contains("block 'path dmp_ceff_elmore rise'"), "{error}");
    assert!(error.contains("runs through 'in stage1/A0 stage1/Y stage2/A1"), "{error}");

    let error = parse_error(&replace_line(&text, "^ stage3/A (", ""));
    assert!(error.contains("runs through 'in stage1/A0 stage1/Y stage2/S stage2/Y stage3/Y out'"), "{error}");

    let error = parse_error(&text.replacen("Startpoint: in (input port)", "Startpoint: stage1_A1 (input port)", 1));
    assert!(error.contains("starts at stage1_A1, not at in"), "{error}");
    let error = parse_error(&text.replacen("Endpoint: out (output port)", "Endpoint: n2 (internal pin)", 1));
    assert!(error.contains("ends at n2, not at out"), "{error}");

    // A falling input in the rise block
    let error = parse_error(&text.replacen("0.000000 ^ in (in)", "0.000000 v in (in)", 1));
    assert!(error.contains("block 'path dmp_ceff_elmore rise': the path starts with a fall edge"), "{error}");

    let error = parse_error(&text.replacen("1.417335   data arrival time", "1.417336   data arrival time", 1));
    assert!(error.contains("data arrival time 1.417336"), "{error}");

    let begin = text.find("begin path arnoldi fall\n").unwrap() + "begin path arnoldi fall\n".len();
    let end = text.find("end path arnoldi fall").unwrap();
    let error = parse_error(&format!("{}No paths found.\n{}", &text[..begin], &text[end..]));
    assert!(error.contains("no path from in to out"), "{error}");
}

// RUNNING

#[test]
fn a_missing_program_or_library_fails_naming_the_case() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("paths-opensta-missing");
    let case = case_file("tt_025C_1v20", "mux_select");

    let error = opensta::time_case_with("uptic-no-such-sta", &library(), &case, &folder).unwrap_err().0;
    assert!(error.contains("OpenSTA on path case mux_select"), "{error}");
    assert!(error.contains("sta.log"), "{error}");
    assert!(error.contains("starting OpenSTA (uptic-no-such-sta)"), "{error}");

    let error = opensta::time_case(&folder.join("none.lib"), &case, &folder).unwrap_err().0;
    assert!(error.contains("OpenSTA on path case mux_select") && error.contains("none.lib"), "{error}");
    assert!(opensta::time_case(&library(), &folder.join("none.toml"), &folder).is_err());
}

#[test]
fn two_cases_run_without_warnings_or_violations() {
    for (corner, name) in [("tt_025C_1v20", "heavy_o311ai_1"), ("tt_025C_1v20", "shielded_buf_8")] {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("paths-opensta-{corner}-{name}"));
        let _ = std::fs::remove_dir_all(&folder);
        let case = PathCase::read(&case_file(corner, name)).unwrap_or_else(|error| panic!("{error}"));

        let run =
            opensta::time_case(&library(), &case_file(corner, name), &folder).unwrap_or_else(|error| panic!("{error}"));
        assert!(run.warnings.is_empty(), "{corner} {name}: {:?}", run.warnings);
        assert!(run.violations.is_empty(), "{corner} {name}: {:?}", run.violations);
        assert_eq!(run.paths.len(), CALCULATORS.len() * 2);
        for path in &run.paths {
            assert_eq!(path.arrivals.len(), case.stages.len() + 1, "{path:?}");
            assert!(path.arrivals[0] >= 0.0, "{path:?}");
            assert!(path.arrivals.windows(2).all(|pair| pair[1] > pair[0]), "{path:?}");
        }
    }
}
