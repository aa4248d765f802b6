use std::path::Path;
use std::process::Command;

use uptic::measure::FIXED;
use uptic::model::Edge;
use uptic::waveform::Waveform;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

/// The corners of every `alter` of a PWL source in a deck, in order.
fn alters(deck: &str, source: &str) -> Vec<Vec<(f64, f64)>> {
    let head = format!("alter @{source}[pwl] = [");
    deck.lines()
        .filter_map(|line| line.strip_prefix(&head))
        .map(|rest| {
            let numbers: Vec<f64> = rest
                .trim_end_matches(']')
                .split_whitespace()
                .map(|word| word.parse().unwrap_or_else(|_| panic!("{word} in {rest}")))
                .collect();
            numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect()
        })
        .collect()
}

// SIGNOFF'S TIME AXIS

/// tests/fixtures/signoff/arcs3-0.sp is the deck that signoff's arcs check wrote for ebufn_2 at
/// tt_025C_1v20 with `[models] waveform` set to these points, its model lines left out. Its
/// falling A edge at the 3.2326753934 ns index must be our edge at that transition, point by
/// point (design review R23b).
#[test]
fn signoff_puts_the_waveforms_slew_thresholds_one_index_apart() {
    let deck = read(&root().join("tests/fixtures/signoff/arcs3-0.sp"));
    let edges = alters(&deck, "va");
    let falling = edges.iter().find(|corners| corners.len() == 15 && corners[0].1 == 1.2).expect("a falling A edge");
    let start = falling[1].0;
    let transition = 3.2326753934e-9;
    let ours = Waveform::fixed().corners(&FIXED, transition, start, 1.2, 0.0);
    assert_eq!(ours.len() + 1, falling.len(), "signoff ends its PWL flat at 1000 s");
    for (theirs, mine) in falling.iter().zip(&ours) {
        assert!((theirs.0 - mine.0).abs() < 1e-16, "{theirs:?} against {mine:?}");
        assert!((theirs.1 - mine.1).abs() < 1e-9, "{theirs:?} against {mine:?}");
    }

    // By hand: 80% of 1.2 V falling is 0.96 V and 20% is 0.24 V, one index apart.
    let at = |volts: f64| falling.iter().find(|corner| (corner.1 - volts).abs() < 1e-9).unwrap().0;
    assert!((at(0.24) - at(0.96) - transition).abs() < 1e-16);
}

#[test]
fn signoffs_waveform_is_the_committed_one() {
    let configuration = read(&root().join("signoff/uptic.toml"));
    let line = configuration.lines().find(|line| line.starts_with("waveform = ")).expect("a [models] waveform");
    assert_eq!(line, Waveform::fixed().signoff_line());
}

#[test]
fn a_deck_without_the_edge_is_found_out() {
    let deck = read(&root().join("tests/fixtures/signoff/arcs3-0.sp"));
    assert!(alters(&deck, "vnothing").is_empty());
    let garbled = deck.replace("alter @va[pwl] = [ 0 1.2", "alter @va[pwl] = [ 0 x1.2");
    assert!(std::panic::catch_unwind(|| alters(&garbled, "va")).is_err());
}

// GENERATOR

/// `uptic waveform` runs the chain again and writes the committed file to the byte.
#[test]
fn the_generator_writes_the_committed_waveform() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("waveform");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let out = folder.join("driver_waveform.toml");
    let status = Command::new(env!("CARGO_BIN_EXE_uptic"))
        .current_dir(root())
        .args(["waveform", "--build"])
        .arg(folder.join("build"))
        .arg("--out")
        .arg(&out)
        .status()
        .expect("uptic runs");
    assert!(status.success());
    assert_eq!(read(&out), read(&root().join("decks/driver_waveform.toml")));
}

#[test]
fn both_edges_reach_the_delay_threshold_at_the_same_share() {
    // The waveform is one shape for both edges, so a falling edge crosses 50% of 0 V to VDD when
    // a rising one does, and its 20% of 0 V at share 0.8.
    let waveform = Waveform::fixed();
    let rise = waveform.crossing(&FIXED, 100e-12, Edge::Rise, 50.0);
    let fall = waveform.crossing(&FIXED, 100e-12, Edge::Fall, 50.0);
    assert_eq!(rise, fall);
    let late = waveform.crossing(&FIXED, 100e-12, Edge::Fall, 20.0);
    assert!((late - waveform.time_at(0.8) * 100e-12).abs() < 1e-24);
}
