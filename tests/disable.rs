use std::path::{Path, PathBuf};
use std::process::Command;

use uptic::benches::disable::{self, error_figure, read_library, rows, Request, BOUND_PCT};
use uptic::config::Corner;
use uptic::kit::Kit;

// SETTING UP

fn kit() -> Kit {
    let root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; this test simulates ebufn_2");
    Kit::locate(Path::new(&root), "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80", "libs.tech/combined/sky130.lib.spice")
        .unwrap()
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("uptic-disable-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

const LIBERTY: &str = "tests/cases/disable/ebufn_2.tt_025C_1v80.lib";

/// Corners at which the fixture lies 1 ps or more from probe.sp somewhere on the axis, or 5% or
/// more at an end of it. A corner stays in the test and on signoff/pending while it is listed
/// here, and the test fails if a listed corner agrees or an unlisted one does not. With the
/// disable ending at half the current and TE_B on the driver waveform, at 1.8 V and 1.5 ns the
/// 1 to Z delay lies 1.16 ps apart (-436.6 ps in the probe), and every end of the axis lies
/// within 1.75%.
const AGREEMENT_MISSES: [&str; 1] = ["tt_025C_1v80"];

// FIXTURE AGAINST THE KIT

/// One run of the fixture at 1.8 V on the test Liberty, whose tables hold probe-method delays,
/// then the same fixture figures against the Liberty with its tables swapped and doubled.
#[test]
fn the_fixture_agrees_with_the_probe_and_catches_a_swapped_or_doubled_table() {
    let kit = kit();
    let corner = Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 25.0 };
    let folder = folder("fixture");
    let measured = disable::measure(&Request {
        corner: &corner,
        kit: &kit,
        library: Path::new(LIBERTY),
        folder: &folder,
        command: "the disable test",
        separate: false,
        points_per_ramp: 40.0,
    })
    .unwrap();
    let text = std::fs::read_to_string(LIBERTY).unwrap();

    let right = rows(&measured.view.groups, &measured.cases, &measured.delays).unwrap();
    let worst = right.iter().map(|row| row.difference().abs()).fold(0.0, f64::max);
    eprintln!("the fixture is {:.3} ps from the probe at most", worst * 1e12);
    for row in right.iter().filter(|row| row.difference().abs() >= 1e-12) {
        eprintln!(
            "{} edge at {:.1} ps: probe {:.3} ps, fixture {:.3} ps",
            row.edge.word(),
            row.transition * 1e12,
            row.library * 1e12,
            row.fixture * 1e12
        );
    }
    let error = error_figure(&right).unwrap();
    eprintln!("the gated figure against the probe is {error:.2}%");
    let missed = worst >= 1e-12 || error >= 5.0;
    assert_eq!(
        missed,
        AGREEMENT_MISSES.contains(&"tt_025C_1v80"),
        "the fixture is {} ps from the probe and {error}% at the ends of the axis, against the 1 ps and 5% this test was written for",
        worst * 1e12
    );

    let swapped =
        text.replace("cell_rise (", "held (").replace("cell_fall (", "cell_rise (").replace("held (", "cell_fall (");
    let swapped = read_library(&swapped, "swapped").unwrap();
    let swapped = rows(&swapped.groups, &measured.cases, &measured.delays).unwrap();
    assert!(error_figure(&swapped).unwrap() > BOUND_PCT);

    let mut doubled = measured.view.groups.clone();
    for value in doubled[0].cell_rise.values.iter_mut().flatten() {
        *value *= 2.0;
    }
    let doubled = rows(&doubled, &measured.cases, &measured.delays).unwrap();
    assert!(error_figure(&doubled).unwrap() > BOUND_PCT);
}

// COMMAND LINE

fn uptic(arguments: &[&str], corner: Option<&str>) -> (bool, String, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_uptic"));
    command.args(arguments).env_remove("SIGNOFF_DIR");
    match corner {
        Some(corner) => command.env("SIGNOFF_CORNER", corner),
        None => command.env_remove("SIGNOFF_CORNER"),
    };
    let output = command.output().unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

#[test]
fn without_a_corner_the_bench_fails() {
    let (passed, stdout, stderr) = uptic(&["bench", "disable"], None);
    assert!(!passed);
    assert!(stdout.is_empty(), "{stdout}");
    assert!(stderr.contains("SIGNOFF_CORNER"), "{stderr}");
}

#[test]
fn without_a_written_liberty_the_bench_fails() {
    let build = folder("empty");
    let build = build.to_str().unwrap();
    let (passed, stdout, stderr) = uptic(&["bench", "disable", "--build", build], Some("tt_025C_1v80"));
    assert!(!passed);
    assert!(stdout.is_empty(), "{stdout}");
    assert!(stderr.contains("uptic__tt_025C_1v80.lib"), "{stderr}");
}
