use std::path::{Path, PathBuf};
use std::process::Command;

use uptic::config::Config;
use uptic::error::Result;
use uptic::kit::Kit;
use uptic::liberty::table::Table;
use uptic::model::Edge;
use uptic::nets::case::NetCase;
use uptic::nets::current::CurrentTable;
use uptic::nets::driver::{self, Drive, EdgeTables, Effective, Model, Shares, Source, Waveform};
use uptic::nets::evaluate::{self, Judged, Library, Loaded};
use uptic::nets::generate::{self, Builder, Jitter, BUF_8, EBUFN_2, INV_1, NAND2_1, O311AI_1, PLANS};
use uptic::nets::reduce::{self, Reduced, Shape, KEEP_DEPTH, LUMPED_OHMS};
use uptic::nets::reference::{self, EdgeRun, Measured, Models, Playback, Timing, Window};
use uptic::nets::{self, report, study, Modelled, PinTiming, ReceiverLoads};
use uptic::protocol::{Point, Probe};
use uptic::rc::{saturated_ramp, Network, Pi};
use uptic::spef;

const CORNER: &str = "tt_025C_1v20";
const LIBRARY: &str = "lib/uptic__tt_025C_1v20.lib";

// SETTING UP

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("nets-{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

fn rising() -> Shares {
    Shares::new(Edge::Rise, 50.0, (20.0, 80.0)).unwrap()
}

fn assert_close(actual: f64, expected: f64, relative: f64, what: &str) {
    assert!((actual - expected).abs() <= relative * expected.abs(), "{what}: {actual} against {expected}");
}

/// A fixed 1.5 fF rising and 1.7 fF falling per receiver pin.
struct FixedLoads;

impl ReceiverLoads for FixedLoads {
    fn charges(&self, cell: &str, pin: &str, edge: Edge, transition: f64) -> Result<Vec<(f64, f64)>> {
        // One share at the threshold keeps the receiver linear.
        Ok(vec![(0.5, self.capacitance(cell, pin, edge, transition)? * 0.5 * 1.2)])
    }

    fn capacitance(&self, _cell: &str, _pin: &str, edge: Edge, _transition: f64) -> Result<f64> {
        Ok(match edge {
            Edge::Rise => 1.5e-15,
            Edge::Fall => 1.7e-15,
        })
    }
}

/// A buf_8 into a line of two segments and one inv_1, all elements different.
fn line_case(name: &str) -> (NetCase, spef::Net) {
    let case = generate::case(name, CORNER, 100.0, &BUF_8, &[&INV_1]);
    let mut builder = Builder::new(&case);
    let middle = builder.inner();
    builder.capacitor(&case.driver_pin(), 1.1e-15);
    builder.resistor(&case.driver_pin(), &middle, 420.0);
    builder.capacitor(&middle, 2.3e-15);
    builder.resistor(&middle, "load1:A", 680.0);
    builder.capacitor("load1:A", 3.7e-15);
    (case, builder.finish())
}

// LOAD-PIN DELAY AGAINST NGSPICE

const TREE_NODES: [&str; 6] = ["driver", "trunk", "branch", "long_middle", "long_end", "short_end"];
const TREE_CAPACITANCES: [f64; 6] = [2.1e-15, 3.3e-15, 4.7e-15, 5.2e-15, 6.4e-15, 3.9e-15];
/// A trunk of two segments to `branch`, a long branch of two segments and a short one of one.
const TREE_RESISTORS: [(usize, usize, f64); 5] =
    [(0, 1, 300.0), (1, 2, 450.0), (2, 3, 800.0), (3, 4, 1200.0), (2, 5, 650.0)];
const SERIES: f64 = 2e3;
const RAMP_START: f64 = 10e-12;
const RAMP: f64 = 80e-12;
const SWING: f64 = 1.2;

fn tree() -> Network {
    Network::new(names(&TREE_NODES), TREE_CAPACITANCES.to_vec(), TREE_RESISTORS.to_vec(), 0).unwrap()
}

/// Runs a linear deck of the tree in ngspice and returns each measure by name.
fn ngspice_crossings(measures: &[(&str, &str, f64)]) -> Vec<f64> {
    let mut deck = vec![
        "* RC tree behind a series resistance".to_string(),
        format!("vsource source 0 pwl(0 0 {:e} 0 {:e} {:e})", RAMP_START, RAMP_START + RAMP, SWING),
        format!("rseries source {} {:e}", TREE_NODES[0], SERIES),
    ];
    for (number, &(from, to, ohms)) in TREE_RESISTORS.iter().enumerate() {
        deck.push(format!("r{number} {} {} {ohms:e}", TREE_NODES[from], TREE_NODES[to]));
    }
    for (number, farads) in TREE_CAPACITANCES.iter().enumerate() {
        deck.push(format!("c{number} {} 0 {farads:e}", TREE_NODES[number]));
    }
    deck.push(".option reltol=1e-7 abstol=1e-15 vntol=1e-9".to_string());
    deck.push(".tran 1e-14 1.5e-9 0 1e-14".to_string());
    for (name, node, volts) in measures {
        deck.push(format!(".measure tran {name} when v({node})={volts:e} rise=1"));
    }
    deck.push(".end".to_string());

    let work = folder("load-pin");
    let deck_file = work.join("tree.sp");
    std::fs::write(&deck_file, deck.join("\n") + "\n").unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck_file)
        .current_dir(&work)
        .output()
        .expect("ngspice must be on the PATH; this test checks the RC engine against it");
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "ngspice failed on {}:\n{text}", deck_file.display());

    let mut values = Vec::new();
    for (name, _, _) in measures {
        let found: Vec<f64> = text
            .lines()
            .filter_map(|line| line.split_once('='))
            .filter(|(left, _)| left.trim() == *name)
            .map(|(_, right)| {
                let word = right.split_whitespace().next().unwrap_or("");
                word.parse::<f64>().unwrap_or_else(|_| panic!("measure {name} reads '{word}' in:\n{text}"))
            })
            .collect();
        assert_eq!(found.len(), 1, "measure {name} appears {} times in:\n{text}", found.len());
        assert!(found[0].is_finite(), "measure {name} is {}", found[0]);
        values.push(found[0]);
    }
    values
}

#[test]
fn load_pin_crossings_of_a_tree_match_ngspice() {
    let network = tree();
    let (long_end, short_end) = (network.node("long_end").unwrap(), network.node("short_end").unwrap());
    let measures = [
        ("long_half", "long_end", 0.5 * SWING),
        ("short_half", "short_end", 0.5 * SWING),
        ("short_lower", "short_end", 0.2 * SWING),
        ("short_upper", "short_end", 0.8 * SWING),
    ];
    let direct = ngspice_crossings(&measures);

    // Modal response
    let ramp = saturated_ramp(RAMP_START, RAMP, 0.0, SWING);
    let response = network.modes(SERIES).unwrap().response(&ramp, None).unwrap();
    let nodes = [long_end, short_end, short_end, short_end];
    let ours: Vec<f64> = measures
        .iter()
        .zip(nodes)
        .map(|(&(_, _, volts), node)| response.crossing(node, volts, true, 0.0).unwrap())
        .collect();
    for ((name, _, _), (ours, direct)) in measures.iter().zip(ours.iter().zip(&direct)) {
        eprintln!("{name}: ours {:.4} ps, ngspice {:.4} ps", ours * 1e12, direct * 1e12);
        assert!((ours - direct).abs() < 0.05e-12, "{name}: ours {ours} s against ngspice {direct} s");
    }
    let (our_transition, direct_transition) = (ours[3] - ours[2], direct[3] - direct[2]);
    assert!((our_transition - direct_transition).abs() < 0.05e-12, "{our_transition} against {direct_transition}");

    // The longer branch is the later
    assert!(ours[0] > ours[1] + 1e-12, "long end {} s, short end {} s", ours[0], ours[1]);

    // Same through the driver waveform
    let drive = Drive {
        model: Model::One,
        head: Effective {
            capacitance: network.total_capacitance(),
            source: Source { start: RAMP_START, duration: RAMP, resistance: SERIES },
            iterations: 1,
        },
        tail: None,
        delay: 0.0,
        transition: 0.0,
    };
    let waveform = Waveform::new(&network, &drive, rising()).unwrap();
    let shares = [0.5, 0.5, 0.2, 0.8];
    for (index, (node, share)) in nodes.iter().zip(shares).enumerate() {
        let crossing = waveform.crossing(*node, share, 0.0, 1.5e-9).unwrap();
        assert!(
            (crossing - ours[index]).abs() < 0.01e-12,
            "{}: waveform {crossing} s against the response {} s",
            measures[index].0,
            ours[index]
        );
    }
}

// EFFECTIVE CAPACITANCE

/// A 2 kohm source whose ramp lengthens with the input transition, tabulated on a grid where
/// every corner differs.
fn resistive_tables() -> EdgeTables {
    let transitions = vec![10e-12, 60e-12, 250e-12];
    let loads = vec![0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15, 60e-15];
    let offset = |transition: f64| 8e-12 + 0.35 * transition;
    let duration = |transition: f64| 30e-12 + 0.6 * transition;
    let delay = |transition: f64, load: f64| {
        offset(transition) + driver::ramp_crossing(0.5, 0.0, duration(transition), 2e3 * load)
    };
    let slew = |transition: f64, load: f64| {
        let tau = 2e3 * load;
        driver::ramp_crossing(0.8, 0.0, duration(transition), tau)
            - driver::ramp_crossing(0.2, 0.0, duration(transition), tau)
    };
    let grid = |value: &dyn Fn(f64, f64) -> f64| -> Vec<Vec<f64>> {
        transitions.iter().map(|&transition| loads.iter().map(|&load| value(transition, load)).collect()).collect()
    };
    EdgeTables {
        delay: Table::new(transitions.clone(), loads.clone(), grid(&delay)).unwrap(),
        transition: Table::new(transitions.clone(), loads.clone(), grid(&slew)).unwrap(),
    }
}

const INPUT_TRANSITION: f64 = 40e-12;

#[test]
fn ceff_of_a_net_without_resistance_is_its_total() {
    let tables = resistive_tables();
    let lumped = Network::from_pi(&Pi { near: 9e-15, resistance: 0.0, far: 0.0 });
    let ceff = driver::head_ceff(&tables, INPUT_TRANSITION, &lumped, rising()).unwrap();
    assert_close(ceff.capacitance, 9e-15, 1e-3, "Ceff of a lumped pi");

    let shielded = Network::from_pi(&Pi { near: 2e-15, resistance: 10e3, far: 20e-15 });
    let ceff = driver::head_ceff(&tables, INPUT_TRANSITION, &shielded, rising()).unwrap();
    eprintln!("Ceff of the shielded pi is {:.3} fF of 22 fF", ceff.capacitance * 1e15);
    assert!(ceff.capacitance < 0.6 * 22e-15, "Ceff {} F", ceff.capacitance);
    assert!(ceff.capacitance > 2e-15, "Ceff {} F", ceff.capacitance);
}

#[test]
fn a_source_is_fitted_only_inside_the_load_axis() {
    let tables = resistive_tables();
    let (first, last) = (0.5e-15, 60e-15);

    let below = driver::fit_source(&tables, INPUT_TRANSITION, first * (1.0 - 1e-3), rising()).unwrap_err();
    assert!(below.0.contains("index_2 (load)"), "{below}");
    let above = driver::fit_source(&tables, INPUT_TRANSITION, last * (1.0 + 1e-3), rising()).unwrap_err();
    assert!(above.0.contains("index_2 (load)"), "{above}");

    for inside in [first * (1.0 + 1e-3), last * (1.0 - 1e-3)] {
        let source = driver::fit_source(&tables, INPUT_TRANSITION, inside, rising()).unwrap();
        assert!(source.resistance > 0.0 && source.resistance.is_finite(), "{source:?} at {inside} F");
    }
}

// REDUCED NET

/// Coefficients of s^0 to s^4 of a driving-point admittance.
type Series = [f64; 5];

/// Y / (1 + R Y) by series division, for an admittance Y seen through R.
fn through(ohms: f64, admittance: &Series) -> Series {
    let mut divisor = admittance.map(|value| ohms * value);
    divisor[0] += 1.0;
    let mut quotient = [0.0; 5];
    for order in 0..5 {
        let known: f64 = (1..=order).map(|k| divisor[k] * quotient[order - k]).sum();
        quotient[order] = (admittance[order] - known) / divisor[0];
    }
    quotient
}

/// Admittance at the first node of a line whose resistance k runs from node k to node k + 1, with
/// capacitance k at node k and `behind` at the node past the last resistance, by the ladder
/// Y_k = s C_k + Y_(k+1) / (1 + R_k Y_(k+1)) from the far end.
fn ladder(capacitances: &[f64], resistances: &[f64], behind: Series) -> Series {
    assert_eq!(capacitances.len(), resistances.len());
    let mut admittance = behind;
    for (farads, ohms) in capacitances.iter().zip(resistances).rev() {
        admittance = through(*ohms, &admittance);
        admittance[1] += farads;
    }
    admittance
}

fn capacitor(farads: f64) -> Series {
    [0.0, farads, 0.0, 0.0, 0.0]
}

/// A line of 20 segments whose resistances and capacitances all differ.
fn long_line() -> (Network, Vec<f64>, Vec<f64>) {
    let resistances: Vec<f64> = (0..20).map(|k| 150.0 + 17.0 * k as f64).collect();
    let capacitances: Vec<f64> = (0..21).map(|k| (0.5 + 0.07 * k as f64) * 1e-15).collect();
    let resistors = resistances.iter().enumerate().map(|(k, &ohms)| (k, k + 1, ohms)).collect();
    let line_names = (0..21).map(|k| format!("n{k}")).collect();
    (Network::new(line_names, capacitances.clone(), resistors, 0).unwrap(), resistances, capacitances)
}

#[test]
fn a_long_line_keeps_two_segments_and_the_first_three_moments() {
    let (network, resistances, capacitances) = long_line();
    let reduced = reduce::reduce(&network).unwrap();
    assert_eq!(KEEP_DEPTH, 2);
    assert!(!reduced.is_lumped());

    // Kept segments
    assert_eq!(reduced.capacitance.len(), 4, "{reduced:?}");
    assert_eq!(reduced.capacitance[..2], capacitances[..2]);
    assert_eq!(reduced.resistors[..2], [(0, 1, resistances[0]), (1, 2, resistances[1])]);
    assert_eq!((reduced.resistors.len(), reduced.resistors[2].0, reduced.resistors[2].1), (3, 2, 3));
    let total: f64 = capacitances.iter().sum();
    assert_close(reduced.total(), total, 1e-12, "total capacitance");
    assert_close(network.total_capacitance(), total, 1e-12, "total capacitance of the line");

    // Pi behind the frontier by hand
    // The part from node 2 on has Y = a1 s + a2 s^2 + a3 s^3, and its pi is C_far = a2^2 / a3,
    // R = -a3^2 / a2^3 and C_near = a1 - C_far.
    let part = ladder(&capacitances[2..20], &resistances[2..], capacitor(capacitances[20]));
    let far = part[2] * part[2] / part[3];
    let resistance = -part[3] * part[3] / (part[2] * part[2] * part[2]);
    let near = part[1] - far;
    assert_close(reduced.capacitance[2], near, 1e-9, "near capacitance");
    assert_close(reduced.capacitance[3], far, 1e-9, "far capacitance");
    assert_close(reduced.resistors[2].2, resistance, 1e-9, "pi resistance");

    // Moments
    // Y = Y' / (1 + R Y') takes its s^k term from those of Y' up to s^k alone, so a pi that
    // keeps a1, a2 and a3 of the part keeps y1, y2 and y3 of the whole net through both kept
    // segments, and y4 moves.
    let whole = ladder(&capacitances[..20], &resistances, capacitor(capacitances[20]));
    let mut pi = through(resistance, &capacitor(far));
    pi[1] += near;
    let kept = ladder(&capacitances[..2], &resistances[..2], pi);
    for order in 1..=3 {
        assert_close(kept[order], whole[order], 1e-9, &format!("y{order} of the hand reduction"));
    }
    assert!((kept[4] / whole[4] - 1.0).abs() > 1e-4, "y4 {} against {}", kept[4], whole[4]);

    let line_moments = network.moments().unwrap();
    let reduced_moments = reduced.network().unwrap().moments().unwrap();
    eprintln!("line {line_moments:?}, reduced {reduced_moments:?}, y4 {:e} against {:e}", kept[4], whole[4]);
    for order in 0..3 {
        assert_close(line_moments[order], whole[order + 1], 1e-9, &format!("y{} of the line", order + 1));
        assert_close(reduced_moments[order], line_moments[order], 1e-6, &format!("y{} of the reduced net", order + 1));
    }
}

/// Five nodes whose two nodes at depth 2 meet again at node 4.
fn mesh() -> Network {
    Network::new(
        names(&["driver", "first", "left", "right", "join"]),
        vec![1.3e-15, 2.2e-15, 3.1e-15, 4.6e-15, 5.4e-15],
        vec![(0, 1, 400.0), (1, 2, 700.0), (1, 3, 900.0), (2, 4, 1100.0), (3, 4, 1300.0)],
        0,
    )
    .unwrap()
}

#[test]
fn a_mesh_behind_the_kept_nodes_takes_the_pi_of_the_whole_net() {
    let network = mesh();
    let shape = reduce::shape(&network);
    assert!(shape.whole, "{shape:?}");
    assert_eq!(shape.kept, [0]);
    assert_eq!(shape.resistor_pairs(), [(0, 1), (1, 2)]);

    let reduced = reduce::reduce(&network).unwrap();
    let whole = network.pi().unwrap();
    assert_eq!(reduced.capacitance, [whole.near, 0.0, whole.far]);
    assert_eq!(reduced.resistors, [(0, 1, LUMPED_OHMS), (1, 2, whole.resistance)]);
    assert_close(reduced.total(), 16.6e-15, 1e-12, "total capacitance");

    // A loop among the kept nodes alone stays as it stands.
    let kept_loop = Network::new(
        names(&["driver", "first", "second", "third", "fourth"]),
        vec![1.3e-15, 2.2e-15, 3.1e-15, 4.6e-15, 5.4e-15],
        vec![(0, 1, 400.0), (0, 2, 700.0), (1, 2, 900.0), (2, 3, 1100.0), (3, 4, 1300.0)],
        0,
    )
    .unwrap();
    let shape = reduce::shape(&kept_loop);
    assert!(!shape.whole, "{shape:?}");
    assert_eq!(shape.kept, [0, 1, 2]);
    let reduced = reduce::reduce(&kept_loop).unwrap();
    assert_eq!(reduced.resistors[..4], [(0, 1, 400.0), (0, 2, 700.0), (1, 2, 900.0), (2, 3, 1100.0)]);
    assert_eq!(reduced.capacitance[..3], [1.3e-15, 2.2e-15, 3.1e-15]);
    // One segment behind the frontier is its own pi.
    assert_close(reduced.capacitance[3], 4.6e-15, 1e-9, "near capacitance");
    assert_close(reduced.capacitance[4], 5.4e-15, 1e-9, "far capacitance");
    assert_close(reduced.resistors[4].2, 1300.0, 1e-9, "pi resistance");
}

#[test]
fn reduced_commands_fail_where_the_reduced_net_does_not_match_the_deck() {
    let (line, _, _) = long_line();
    let shape = reduce::shape(&line);
    let reduced = reduce::reduce(&line).unwrap();
    let commands = reference::reduced_commands(Some(&reduced), &shape).unwrap();
    assert_eq!(commands.len(), 4 + 3);
    assert_eq!(altered(&commands, "cred1"), reduced.capacitance[1]);
    assert_eq!(altered(&commands, "rred2"), reduced.resistors[2].2);

    // Same counts, other pairs
    let mut swapped = reduced.clone();
    swapped.resistors.swap(0, 1);
    let error = reference::reduced_commands(Some(&swapped), &shape).unwrap_err();
    assert!(error.0.contains("resistor 1 to 2 stands where the deck has (0, 1)"), "{error}");
    let mut reversed = reduced.clone();
    reversed.resistors[2] = (3, 2, reversed.resistors[2].2);
    let error = reference::reduced_commands(Some(&reversed), &shape).unwrap_err();
    assert!(error.0.contains("resistor 3 to 2 stands where the deck has (2, 3)"), "{error}");

    // Other counts
    let meshed = reduce::reduce(&mesh()).unwrap();
    let error = reference::reduced_commands(Some(&meshed), &shape).unwrap_err();
    assert!(error.0.contains("3 nodes and 2 resistors, the deck 4 and 3"), "{error}");
    let error = reference::reduced_commands(Some(&reduced), &reduce::shape(&mesh())).unwrap_err();
    assert!(error.0.contains("4 nodes and 3 resistors, the deck 3 and 2"), "{error}");

    // Through a playback point
    let mut run = edge_run(&line);
    run.shape = Shape { kept: vec![0], frontier: vec![(1..21).collect()], resistors: Vec::new(), whole: true };
    assert!(reference::playback_point(&run, 1.2, [0.2, 0.5, 0.8]).is_err());
    assert!(reference::tree_point(&tree_case().0, &run, 1.2, [0.2, 0.5, 0.8]).is_ok());
}

// CURRENT SOURCE

/// A ramp of THEVENIN_RAMP from THEVENIN_START behind THEVENIN_OHMS stands in for the driver. Its
/// times are those of the case's runs, whose input crosses its delay threshold at INPUT_CROSSING.
const THEVENIN_OHMS: f64 = 2e3;
const THEVENIN_START: f64 = 150e-12;
const THEVENIN_RAMP: f64 = 60e-12;
const CASE_TRANSITION: f64 = 100e-12;
/// 50 ps of hold, then the driver waveform's 50% point, 1.0064 of its 100 ps 20% to 80% time in.
const INPUT_CROSSING: f64 = 50e-12 + 1.0064 * 100e-12;

fn thevenin_ramp(output_edge: Edge) -> uptic::rc::Pwl {
    match output_edge {
        Edge::Rise => saturated_ramp(THEVENIN_START, THEVENIN_RAMP, 0.0, SWING),
        Edge::Fall => saturated_ramp(THEVENIN_START, THEVENIN_RAMP, SWING, 0.0),
    }
}

/// The Thevenin source as a current table, I = (Vs(t) - v) / R, from -0.5 to 1.5 times the
/// supply and on samples 0.5 ps apart, with the ramp's corners on samples. The table is exact,
/// because the current is linear in the voltage and in time between samples.
fn thevenin_table(output_edge: Edge) -> CurrentTable {
    let source = thevenin_ramp(output_edge);
    let voltages: Vec<f64> = (0..=40).map(|k| SWING * (-0.5 + 0.05 * k as f64)).collect();
    let times: Vec<f64> = (0..=2400).map(|k| k as f64 * 0.5e-12).collect();
    let current = times
        .iter()
        .map(|&time| voltages.iter().map(|&volts| (source.value(time) - volts) / THEVENIN_OHMS).collect())
        .collect();
    CurrentTable {
        output_edge,
        vdd: SWING,
        ramp: CASE_TRANSITION / 0.6,
        voltages,
        times,
        current,
        output_capacitance: 0.0,
        own_capacitance: 0.0,
    }
}

/// A buf_8 into 7.3 fF on its pin, a milliohm from an inv_1.
fn single_case() -> (NetCase, spef::Net) {
    let case = generate::case("single_buf_8", CORNER, CASE_TRANSITION * 1e12, &BUF_8, &[&INV_1]);
    let mut builder = Builder::new(&case);
    builder.capacitor(&case.driver_pin(), 7.3e-15);
    builder.resistor(&case.driver_pin(), "load1:A", 1e-3);
    (case, builder.finish())
}

/// A buf_8 into an even line of four segments, 10 kohm and 20 fF, to an inv_1.
fn shielded_case() -> (NetCase, spef::Net) {
    let case = generate::case("line4_buf_8", CORNER, CASE_TRANSITION * 1e12, &BUF_8, &[&INV_1]);
    let mut builder = Builder::new(&case);
    builder.line(&case.driver_pin(), "load1:A", 4, 10e3, 20e-15, &mut Jitter::none());
    (case, builder.finish())
}

fn receiver(edge: Edge) -> f64 {
    FixedLoads.capacitance("", "", edge, 100e-12).unwrap()
}

fn current_model(case: &NetCase, net: &spef::Net, library: &Library, input_edge: Edge) -> Modelled {
    let arc = library.arc(case).unwrap();
    let table = thevenin_table(arc.output_edge(input_edge));
    nets::model_edge(case, net, &arc, &FixedLoads, input_edge, Model::Current, &library.thresholds, Some(&table))
        .unwrap()
}

fn sample_library() -> Library {
    let library = Library::read(&root().join(LIBRARY)).unwrap();
    assert_eq!(reference::RAMP_START, 50e-12);
    for edge in [Edge::Rise, Edge::Fall] {
        assert_eq!(library.thresholds.input(edge), 50.0);
        assert_eq!(library.thresholds.output(edge), 50.0);
        assert_eq!(library.thresholds.slew(edge), (20.0, 80.0));
    }
    library
}

#[test]
fn current_source_ceff_of_a_single_node_is_its_total() {
    let library = sample_library();
    let (case, net) = single_case();
    for edge in [Edge::Rise, Edge::Fall] {
        let modelled = current_model(&case, &net, &library, edge);
        let total = 7.3e-15 + receiver(edge);
        assert_eq!(modelled.output_edge, edge);
        assert!(modelled.reduced.is_lumped());
        assert!(modelled.drive.is_none());
        assert_close(modelled.ceff, total, 1e-3, &format!("Ceff of a {} output", edge.word()));

        // Both pins follow the closed form of a ramp through R into the whole capacitance.
        let tau = THEVENIN_OHMS * total;
        let delay = THEVENIN_START + driver::ramp_crossing(0.5, 0.0, THEVENIN_RAMP, tau) - INPUT_CROSSING;
        let transition =
            driver::ramp_crossing(0.8, 0.0, THEVENIN_RAMP, tau) - driver::ramp_crossing(0.2, 0.0, THEVENIN_RAMP, tau);
        for pin in [&modelled.driver_pin, &modelled.loads[0]] {
            eprintln!("{} {}: delay {:.3} ps against {:.3} ps", edge.word(), pin.pin, pin.delay * 1e12, delay * 1e12);
            assert!((pin.delay - delay).abs() < 0.5e-12, "{} delay {} s against {delay} s", pin.pin, pin.delay);
            assert!((pin.transition - transition).abs() < 0.5e-12, "{} transition {} s", pin.pin, pin.transition);
        }
    }
}

#[test]
fn current_source_ceff_of_a_shielded_line_and_its_load_pin_follow_the_exact_response() {
    let library = sample_library();
    let (case, net) = shielded_case();
    for edge in [Edge::Rise, Edge::Fall] {
        let modelled = current_model(&case, &net, &library, edge);
        let network = nets::loaded(&case, &net, &FixedLoads, edge, &nets::first_guess(&case)).unwrap();
        let total = 20e-15 + receiver(edge);
        assert_close(network.total_capacitance(), total, 1e-12, "total capacitance");
        let driver_pin = network.capacitances()[network.driver()];
        assert_close(driver_pin, 2.5e-15, 1e-12, "capacitance on the driver pin");
        eprintln!("{} Ceff {:.3} fF of {:.3} fF", edge.word(), modelled.ceff * 1e15, total * 1e15);
        assert!(modelled.ceff < 0.6 * total, "Ceff {} F of {total} F", modelled.ceff);
        assert!(modelled.ceff > driver_pin, "Ceff {} F below the driver pin's {driver_pin} F", modelled.ceff);

        // Ceff by charge
        // The source brings the reduced net's driver pin to half swing at t; by then the reduced
        // net holds the charge of Ceff at half swing, which its exact response gives.
        let source = thevenin_ramp(edge);
        let rest = source.value(0.0);
        let reduced = modelled.reduced.network().unwrap();
        let response = reduced.modes(THEVENIN_OHMS).unwrap().response(&source, None).unwrap();
        let rising = edge == Edge::Rise;
        let crossed = response.crossing(reduced.driver(), 0.5 * SWING, rising, f64::NEG_INFINITY).unwrap();
        let charge = response.charge(crossed) - rest * reduced.total_capacitance();
        let by_hand = charge / (0.5 * SWING - rest);
        eprintln!(
            "{} Ceff {:.4} fF, by the charge of the exact response {:.4} fF",
            edge.word(),
            modelled.ceff * 1e15,
            by_hand * 1e15
        );
        assert_close(modelled.ceff, by_hand, 1e-3, "Ceff against the charge of the exact response");

        // Every pin against the exact response of the whole net
        let exact = network.modes(THEVENIN_OHMS).unwrap().response(&source, None).unwrap();
        let rising = edge == Edge::Rise;
        let volts = |share: f64| if rising { share * SWING } else { (1.0 - share) * SWING };
        for pin in [&modelled.driver_pin, &modelled.loads[0]] {
            let node = network.node(&pin.pin).unwrap();
            let crossing = |share: f64| exact.crossing(node, volts(share), rising, f64::NEG_INFINITY).unwrap();
            let delay = crossing(0.5) - INPUT_CROSSING;
            let transition = crossing(0.8) - crossing(0.2);
            eprintln!(
                "{} {}: delay {:.3} ps against {:.3} ps, transition {:.3} ps against {:.3} ps",
                edge.word(),
                pin.pin,
                pin.delay * 1e12,
                delay * 1e12,
                pin.transition * 1e12,
                transition * 1e12
            );
            assert!((pin.delay - delay).abs() < 0.5e-12, "{} delay {} s against {delay} s", pin.pin, pin.delay);
            assert!(
                (pin.transition - transition).abs() < 0.5e-12,
                "{} transition {} s against {transition} s",
                pin.pin,
                pin.transition
            );
        }
        assert!(modelled.loads[0].delay > modelled.driver_pin.delay + 100e-12, "{modelled:?}");

        // Library timing at Ceff
        let tables = library.arc(&case).unwrap();
        let tables = tables.tables(edge);
        assert_eq!(modelled.delay, tables.delay.lookup(CASE_TRANSITION, modelled.ceff).unwrap());
        assert_eq!(modelled.transition, tables.transition.lookup(CASE_TRANSITION, modelled.ceff).unwrap());
    }
}

// A THREE-STATE DRIVER'S OWN PIN

/// An enabled ebufn_2 into an even line of two segments, 2 kohm and 6 fF, to an inv_1.
fn three_state_case() -> (NetCase, spef::Net) {
    let case = generate::case("line2_ebufn_2", CORNER, CASE_TRANSITION * 1e12, &EBUFN_2, &[&INV_1]);
    let mut builder = Builder::new(&case);
    builder.line(&case.driver_pin(), "load1:A", 2, 2e3, 6e-15, &mut Jitter::none());
    (case, builder.finish())
}

#[test]
fn a_three_state_driver_pin_is_counted_once_in_every_circuit_and_lookup() {
    let library = sample_library();
    let (case, net) = three_state_case();
    let (kit, config) = kit_and_config();
    let corner = config.corner(CORNER).unwrap();
    let models = Models::Kit { models: kit.models.clone(), process: corner.process.clone(), temp: corner.temp };
    let arc = library.arc(&case).unwrap();
    let mut bare = arc.clone();
    bare.own_capacitance = [0.0, 0.0];

    for input_edge in [Edge::Rise, Edge::Fall] {
        let output_edge = arc.output_edge(input_edge);
        let own = arc.own_capacitance(output_edge);
        assert!(own > 2e-15, "Z's own {} capacitance is {own} F", output_edge.word());
        let table = thevenin_table(output_edge);
        let model = |arc: &driver::DriverArc, net: &spef::Net| {
            nets::model_edge(
                &case,
                net,
                arc,
                &FixedLoads,
                input_edge,
                Model::Current,
                &library.thresholds,
                Some(&table),
            )
            .unwrap()
        };

        // The same net with the pin put on by hand once, for a driver that has none
        let mut by_hand = net.clone();
        by_hand.capacitors.push(spef::Capacitor { node: case.driver_pin(), farads: own });
        let pinned = model(&bare, &by_hand);
        let without = model(&bare, &net);

        // Table lookup and the current source's net
        let ours = model(&arc, &net);
        assert_eq!(ours.own_capacitance, own);
        assert_eq!(ours.reduced, pinned.reduced);
        assert_close(ours.reduced.capacitance[0], without.reduced.capacitance[0] + own, 1e-12, "driver node");
        assert_close(ours.ceff, pinned.ceff, 1e-9, "Ceff with the pin once");
        assert!(
            ours.ceff > without.ceff + 0.9 * own,
            "Ceff {} F against {} F without the pin",
            ours.ceff,
            without.ceff
        );
        assert_eq!(ours.delay, arc.tables(output_edge).delay.lookup(CASE_TRANSITION, ours.ceff).unwrap());
        assert_close(ours.driver_pin.delay, pinned.driver_pin.delay, 1e-6, "driver pin");
        assert_close(ours.loads[0].delay, pinned.loads[0].delay, 1e-6, "load pin");

        // Both playback nets leave the pin to the transistor netlist
        let (reduced, ceff) = ours.playback().unwrap();
        assert_eq!(reduced.resistors, without.reduced.resistors);
        for (node, (&played, &bare_node)) in reduced.capacitance.iter().zip(&without.reduced.capacitance).enumerate() {
            assert!((played - bare_node).abs() < 1e-24, "node {node}: {played} F against {bare_node} F");
        }
        assert_close(ceff, ours.ceff - own, 1e-12, "Ceff of the playback");
        let loaded = Loaded { case: case.clone(), net: net.clone() };
        let job = evaluate::job(&loaded, &kit, &models, corner, &library, &FixedLoads, &[vec![ours.clone()]]).unwrap();
        let playback = &job.runs[0].playback;
        assert_eq!(playback.reduced, reduced);
        assert_eq!(playback.ceff, ceff);
        let point = reference::playback_point(&job.runs[0], corner.vdd, [0.2, 0.5, 0.8]).unwrap();
        assert_eq!(altered(&point.commands, "cred0"), reduced.capacitance[0]);
        assert_eq!(altered(&point.commands, "cceff"), ceff);
        for (instance, output) in
            [("xdriver", reference::net_node("driver:Z")), ("xpi", "pi_near".into()), ("xceff", "ceff".into())]
        {
            let ports = ports(&job.deck, instance, &kit, EBUFN_2.cell);
            assert_eq!(node_of(&ports, "Z"), output, "{instance}");
            assert_eq!(node_of(&ports, "TE_B"), "0", "{instance}");
        }
        let on_driver: f64 = elements(&job.deck, "cnet")
            .iter()
            .filter(|(node, _, _)| *node == reference::net_node("driver:Z"))
            .map(|(_, _, farads)| farads)
            .sum();
        assert_close(on_driver, 1.5e-15, 1e-9, "the tree's capacitance on Z, the SPEF's alone");

        // A pin that was never put on the model is refused
        let mut unpinned = without.clone();
        unpinned.own_capacitance = without.ceff * 1.01;
        assert!(unpinned.playback().is_err());
    }
}

#[test]
fn the_current_source_model_without_its_table_or_with_the_other_edge_fails() {
    let library = sample_library();
    let (case, net) = shielded_case();
    let arc = library.arc(&case).unwrap();
    let model = |table: Option<&CurrentTable>| {
        nets::model_edge(&case, &net, &arc, &FixedLoads, Edge::Rise, Model::Current, &library.thresholds, table)
    };
    let error = model(None).unwrap_err();
    assert!(error.0.contains("current source model of line4_buf_8 has no table"), "{error}");
    let error = model(Some(&thevenin_table(Edge::Fall))).unwrap_err();
    assert!(error.0.contains("current table of line4_buf_8 is for a fall output"), "{error}");
    let mut garbled = thevenin_table(Edge::Rise);
    garbled.current[7][3] = f64::NAN;
    assert!(model(Some(&garbled)).is_err());
    assert!(model(Some(&thevenin_table(Edge::Rise))).is_ok());

    // Both edges of a case, each with its own table
    let loaded = Loaded { case: case.clone(), net: net.clone() };
    let tables = [thevenin_table(Edge::Rise), thevenin_table(Edge::Fall)];
    let edges = evaluate::model_case(&loaded, &library, &FixedLoads, &[Model::Current], Some(&tables)).unwrap();
    let found: Vec<(Edge, Edge)> =
        edges.iter().map(|by_model| (by_model[0].input_edge, by_model[0].output_edge)).collect();
    assert_eq!(found, [(Edge::Rise, Edge::Rise), (Edge::Fall, Edge::Fall)]);
    let error = evaluate::model_case(&loaded, &library, &FixedLoads, &[Model::Current], None).unwrap_err();
    assert!(error.0.contains("has no table") && error.0.contains("input rise"), "{error}");
    let swapped = [thevenin_table(Edge::Fall), thevenin_table(Edge::Rise)];
    assert!(evaluate::model_case(&loaded, &library, &FixedLoads, &[Model::Current], Some(&swapped)).is_err());
}

// RATIOS AND THE WORST

fn timing(delay: f64) -> Timing {
    Timing { delay, transition: 30e-12 }
}

/// Our load-pin delays against direct ones, and the driver pin into the tree, pi and Ceff.
fn judged(input_edge: Edge, ours: &[f64], direct: &[f64], driver_pin: f64, pi: f64, ceff: f64) -> Judged {
    let modelled = Modelled {
        input_edge,
        output_edge: input_edge,
        reduced: Reduced { capacitance: vec![2e-15, 3e-15], resistors: vec![(0, 1, 1e3)], lumped: false },
        ceff: 4e-15,
        delay: driver_pin,
        transition: 30e-12,
        drive: Some(Drive {
            model: Model::One,
            head: Effective {
                capacitance: 4e-15,
                source: Source { start: 10e-12, duration: 40e-12, resistance: 1e3 },
                iterations: 3,
            },
            tail: None,
            delay: driver_pin,
            transition: 30e-12,
        }),
        driver_pin: PinTiming { pin: "driver:X".to_string(), delay: driver_pin, transition: 30e-12 },
        loads: ours
            .iter()
            .enumerate()
            .map(|(index, &delay)| PinTiming { pin: format!("load{}:A", index + 1), delay, transition: 30e-12 })
            .collect(),
        receiver_transitions: vec![30e-12; ours.len()],
        own_capacitance: 0.0,
    };
    let measured = Measured {
        input_edge,
        driver: timing(driver_pin),
        pi: timing(pi),
        ceff: timing(ceff),
        loads: direct.iter().map(|&delay| timing(delay)).collect(),
        time_points: 1000,
    };
    let ratios = nets::ratios(&modelled, &measured).unwrap();
    Judged { modelled: vec![modelled], measured, ratios }
}

/// Delays whose load-pin, pi-against-tree and Ceff-against-pi errors are the given shares of 5%.
fn judged_at(input_edge: Edge, load_pin: f64, pi_tree: f64, ceff_pi: f64) -> Judged {
    let driver_pin = 100e-12;
    let pi = driver_pin * (1.0 + 0.05 * pi_tree);
    let ceff = pi * (1.0 + 0.05 * ceff_pi);
    judged(input_edge, &[200e-12 * (1.0 + 0.05 * load_pin)], &[200e-12], driver_pin, pi, ceff)
}

fn loaded(name: &str) -> Loaded {
    let (case, net) = line_case(name);
    Loaded { case, net }
}

#[test]
fn the_worst_of_three_ratios_is_found_in_each_order() {
    let orders = [
        ((0.9, 0.5, 0.2), "load pin"),
        ((0.2, 0.9, 0.5), "reduced net against tree"),
        ((0.5, 0.2, 0.9), "Ceff against reduced net"),
    ];
    for ((load_pin, pi_tree, ceff_pi), figure) in orders {
        let edge = judged_at(Edge::Fall, load_pin, pi_tree, ceff_pi);
        assert_close(edge.ratios.load_pin, load_pin, 1e-9, "load-pin ratio");
        assert_close(edge.ratios.pi_tree, pi_tree, 1e-9, "pi-against-tree ratio");
        assert_close(edge.ratios.ceff_pi, ceff_pi, 1e-9, "Ceff-against-pi ratio");

        let worst = report::worst(&[loaded("line2_buf_8")], &[vec![edge]]).unwrap();
        assert_close(worst.ratio, 0.9, 1e-9, figure);
        assert_eq!((worst.figure, worst.case.as_str(), worst.edge.as_str()), (figure, "line2_buf_8", "fall"));
    }
}

#[test]
fn the_worst_case_and_edge_is_found_in_either_order() {
    let first = || vec![judged_at(Edge::Rise, 0.2, 0.5, 0.3), judged_at(Edge::Fall, 0.4, 0.1, 0.6)];
    let second = || vec![judged_at(Edge::Rise, 0.7, 0.3, 0.1), judged_at(Edge::Fall, 0.2, 0.8, 0.5)];

    let worst = report::worst(&[loaded("first"), loaded("second")], &[first(), second()]).unwrap();
    assert_close(worst.ratio, 0.8, 1e-9, "worst");
    assert_eq!(
        (worst.case.as_str(), worst.edge.as_str(), worst.figure),
        ("second", "fall", "reduced net against tree")
    );

    let worst = report::worst(&[loaded("second"), loaded("first")], &[second(), first()]).unwrap();
    assert_close(worst.ratio, 0.8, 1e-9, "worst");
    assert_eq!(
        (worst.case.as_str(), worst.edge.as_str(), worst.figure),
        ("second", "fall", "reduced net against tree")
    );

    let second_reversed = || {
        let mut edges = second();
        edges.reverse();
        edges
    };
    let worst = report::worst(&[loaded("first"), loaded("second")], &[first(), second_reversed()]).unwrap();
    assert_eq!((worst.case.as_str(), worst.edge.as_str()), ("second", "fall"));
}

#[test]
fn the_worst_load_pin_is_taken_in_either_order() {
    // 104 ps against 100 ps is 0.8, 101 ps against 100 ps is 0.2.
    for (ours, direct) in [([104e-12, 101e-12], [100e-12, 100e-12]), ([101e-12, 104e-12], [100e-12, 100e-12])] {
        let edge = judged(Edge::Rise, &ours, &direct, 50e-12, 50e-12, 50e-12);
        assert_close(edge.ratios.load_pin, 0.8, 1e-9, "load-pin ratio of two pins");
    }
}

#[test]
fn a_ratio_crosses_one_just_past_five_percent_or_two_picoseconds() {
    // 5.01% of 100 ps over 5 ps is 1.002.
    let past = judged(Edge::Rise, &[105.01e-12], &[100e-12], 50e-12, 50e-12, 50e-12);
    assert_close(past.ratios.load_pin, 1.002, 1e-9, "5.01% late");
    let inside = judged(Edge::Rise, &[104.99e-12], &[100e-12], 50e-12, 50e-12, 50e-12);
    assert!(inside.ratios.load_pin < 1.0, "{:?}", inside.ratios);
    let early = judged(Edge::Rise, &[94.99e-12], &[100e-12], 50e-12, 50e-12, 50e-12);
    assert!(early.ratios.load_pin > 1.0, "{:?}", early.ratios);

    // On 20 ps the 2 ps floor is larger than 5%, so 2.01 ps gives 1.005.
    let past = judged(Edge::Rise, &[100e-12], &[100e-12], 20e-12, 22.01e-12, 22.01e-12);
    assert_close(past.ratios.pi_tree, 1.005, 1e-9, "2.01 ps on 20 ps");
    let inside = judged(Edge::Rise, &[100e-12], &[100e-12], 20e-12, 21.99e-12, 21.99e-12);
    assert!(inside.ratios.pi_tree < 1.0, "{:?}", inside.ratios);
    let past = judged(Edge::Rise, &[100e-12], &[100e-12], 20e-12, 20e-12, 22.01e-12);
    assert_close(past.ratios.ceff_pi, 1.005, 1e-9, "Ceff 2.01 ps past the pi");
    assert_eq!(past.ratios.pi_tree, 0.0);

    let worst = report::worst(&[loaded("past")], &[vec![past]]).unwrap();
    assert_close(worst.ratio, 1.005, 1e-9, "worst");
    assert_eq!(worst.figure, "Ceff against reduced net");
}

#[test]
fn bad_ratios_and_judgements_fail() {
    let edge = judged_at(Edge::Rise, 0.1, 0.2, 0.3);
    let mismatched = nets::ratios(&edge.modelled[0], &Measured { loads: vec![], ..edge.measured.clone() });
    assert!(mismatched.unwrap_err().0.contains("1 modelled pins against 0 measured"));
    let broken = nets::ratios(&edge.modelled[0], &Measured { pi: timing(f64::NAN), ..edge.measured.clone() });
    assert!(broken.is_err());

    assert!(report::worst(&[], &[]).unwrap_err().0.contains("no net case"));
    assert!(report::worst(&[loaded("a")], &[]).is_err());
    assert!(report::worst(&[loaded("a")], &[vec![]]).unwrap_err().0.contains("no judged edge"));
    let mut infinite = judged_at(Edge::Rise, 0.1, 0.2, 0.3);
    infinite.ratios.ceff_pi = f64::INFINITY;
    assert!(report::worst(&[loaded("a")], &[vec![infinite]]).unwrap_err().0.contains("Ceff against reduced net"));
}

// MISSING OR GARBLED INPUTS

fn written(name: &str) -> (PathBuf, PathBuf) {
    let (case, net) = line_case(name);
    let case_file = study::write_case(&folder(name), &case, &net, &["A test case.".to_string()]).unwrap();
    let spef_file = NetCase::spef_path(&case_file);
    (case_file, spef_file)
}

fn edit(file: &Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(file).unwrap();
    assert_eq!(text.matches(from).count(), 1, "'{from}' in {}", file.display());
    std::fs::write(file, text.replace(from, to)).unwrap();
}

/// The message of a read that must fail.
fn failure<T>(result: Result<T>) -> String {
    match result {
        Ok(_) => panic!("a bad input was read without an error"),
        Err(error) => error.0,
    }
}

fn line_number(file: &Path, start: &str) -> usize {
    let text = std::fs::read_to_string(file).unwrap();
    text.lines().position(|line| line.starts_with(start)).unwrap() + 1
}

#[test]
fn a_good_case_reads_back() {
    let (case_file, _) = written("good");
    let loaded = Loaded::read(&case_file).unwrap();
    let (case, net) = line_case("good");
    assert_eq!(loaded.case, case);
    assert_eq!(loaded.net.resistors.len(), net.resistors.len());
    for (read, expected) in loaded.net.resistors.iter().zip(&net.resistors) {
        assert_eq!((&read.from, &read.to), (&expected.from, &expected.to));
        assert_close(read.ohms, expected.ohms, 1e-12, "resistor");
    }
}

#[test]
fn a_missing_garbled_or_unknown_case_fails() {
    let work = folder("case-inputs");
    let missing = failure(Loaded::read(&work.join("absent.toml")));
    assert!(missing.contains("absent.toml"), "{missing}");

    let (case_file, _) = written("garbled");
    edit(&case_file, "transition_ps = 100.0", "transition_ps = ");
    let garbled = failure(Loaded::read(&case_file));
    assert!(garbled.contains("reading net case") && garbled.contains("garbled.toml"), "{garbled}");

    let (case_file, _) = written("unknown");
    edit(&case_file, "transition_ps = 100.0", "transition_ps = 100.0\nload_ff = 3.0");
    let unknown = failure(Loaded::read(&case_file));
    assert!(unknown.contains("load_ff"), "{unknown}");
}

#[test]
fn a_missing_garbled_or_coupled_spef_fails() {
    let (case_file, spef_file) = written("no-spef");
    std::fs::remove_file(&spef_file).unwrap();
    let missing = failure(Loaded::read(&case_file));
    assert!(missing.contains("no-spef.spef"), "{missing}");

    let (case_file, spef_file) = written("bad-number");
    let number = line_number(&spef_file, "2 n1:1 load1:A");
    edit(&spef_file, "2 n1:1 load1:A 680", "2 n1:1 load1:A 68.0.5");
    let garbled = failure(Loaded::read(&case_file));
    assert!(garbled.contains(&format!("SPEF line {number}:")), "{garbled}");
    assert!(garbled.contains("bad-number.spef"), "{garbled}");

    let (case_file, spef_file) = written("coupled");
    let number = line_number(&spef_file, "*RES");
    edit(&spef_file, "*RES", "4 n1:1 other:Y 0.25\n*RES");
    let coupled = failure(Loaded::read(&case_file));
    assert!(coupled.contains(&format!("SPEF line {number}:")), "{coupled}");
    assert!(coupled.contains("coupling capacitor between n1:1 and other:Y"), "{coupled}");
}

#[test]
fn a_spef_driven_from_another_pin_fails() {
    let (case_file, spef_file) = written("other-driver");
    edit(&spef_file, "*I driver:X O", "*I driver:X I");
    edit(&spef_file, "*I load1:A I", "*I load1:A O");
    let other = failure(Loaded::read(&case_file));
    assert!(other.contains("from load1:A, the case from driver:X"), "{other}");
}

#[test]
fn a_missing_library_or_driver_arc_fails() {
    let missing = failure(Library::read(&folder("no-library").join("absent.lib")));
    assert!(missing.contains("absent.lib"), "{missing}");

    let library = Library::read(&root().join(LIBRARY)).unwrap();
    let (case, _) = line_case("arc");
    let arc = library.arc(&case).unwrap();
    assert_eq!((arc.cell.as_str(), arc.input.as_str(), arc.output.as_str()), ("sky130_fd_sc_hd__buf_8", "A", "X"));

    let mut no_arc = case.clone();
    no_arc.driver.input = "B".to_string();
    let error = library.arc(&no_arc).unwrap_err();
    assert!(error.0.contains("buf_8 B to X"), "{error}");
    assert!(error.0.contains("no combinational timing group") && error.0.contains("net case arc"), "{error}");

    let mut no_cell = case.clone();
    no_cell.driver.cell = "sky130_fd_sc_hd__nor2_1".to_string();
    let error = library.arc(&no_cell).unwrap_err();
    assert!(error.0.contains("no cell sky130_fd_sc_hd__nor2_1"), "{error}");
}

// THE REFERENCE DECK

fn kit_and_config() -> (Kit, Config) {
    let config = Config::read(&root().join("uptic.toml")).unwrap();
    let pdk_root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; this test reads its cells");
    let kit =
        Kit::locate(Path::new(&pdk_root), &config.kit.pdk, &config.kit.library, &config.kit.header, &config.kit.models)
            .unwrap();
    (kit, config)
}

/// An o311ai_1 into a trunk of two segments and branches to a nand2_1 and an inv_1.
fn tree_case() -> (NetCase, spef::Net) {
    let case = generate::case("tree2x1_o311ai_1", CORNER, 100.0, &O311AI_1, &[&NAND2_1, &INV_1]);
    let mut builder = Builder::new(&case);
    let branch = builder.inner();
    let mut jitter = Jitter::new(7);
    builder.line(&case.driver_pin(), &branch, 2, 900.0, 6e-15, &mut jitter);
    builder.line(&branch, "load1:A", 1, 1300.0, 2.5e-15, &mut jitter);
    builder.line(&branch, "load2:A", 2, 2100.0, 4.5e-15, &mut jitter);
    (case, builder.finish())
}

/// The nodes of an instance line by port, in the cell's port order.
fn ports(deck: &[String], instance: &str, kit: &Kit, cell: &str) -> Vec<(String, String)> {
    let lines: Vec<&String> = deck.iter().filter(|line| line.split_whitespace().next() == Some(instance)).collect();
    assert_eq!(lines.len(), 1, "instance {instance} in the deck");
    let words: Vec<&str> = lines[0].split_whitespace().collect();
    assert_eq!(words.last(), Some(&cell), "{}", lines[0]);
    let cell_ports = kit.cell(cell).unwrap().ports;
    assert_eq!(words.len(), cell_ports.len() + 2, "{}", lines[0]);
    cell_ports.into_iter().zip(words[1..words.len() - 1].iter().map(|word| word.to_string())).collect()
}

fn node_of<'a>(ports: &'a [(String, String)], port: &str) -> &'a str {
    &ports.iter().find(|(name, _)| name == port).unwrap_or_else(|| panic!("no port {port} in {ports:?}")).1
}

/// Each element line of the deck whose name starts with `prefix`, as nodes and value.
fn elements(deck: &[String], prefix: &str) -> Vec<(String, String, f64)> {
    deck.iter()
        .filter(|line| line.starts_with(prefix))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words.len(), 4, "{line}");
            (words[1].to_string(), words[2].to_string(), words[3].parse::<f64>().unwrap())
        })
        .collect()
}

#[test]
fn the_reference_deck_holds_the_net_the_copies_and_the_receivers() {
    let (kit, config) = kit_and_config();
    let corner = config.corner(CORNER).unwrap();
    let models = Models::Kit { models: kit.models.clone(), process: corner.process.clone(), temp: corner.temp };
    let (case, net) = tree_case();
    let shape = reduce::shape(&nets::network(&net, &case.driver_pin()).unwrap());
    let deck = reference::deck(&case, &net, &kit, &models, corner.vdd, &shape).unwrap();

    // Driver and its copies
    let driver_node = reference::net_node("driver:Y");
    for (instance, output) in [("xdriver", driver_node.as_str()), ("xpi", "pi_near"), ("xceff", "ceff")] {
        let ports = ports(&deck, instance, &kit, O311AI_1.cell);
        assert_eq!(node_of(&ports, "A1"), "in", "{instance}");
        for (port, node) in [("A2", "0"), ("A3", "0"), ("B1", "vdd"), ("C1", "vdd"), ("Y", output)] {
            assert_eq!(node_of(&ports, port), node, "{instance} {port}");
        }
        for (port, node) in [("VPWR", "vdd"), ("VPB", "vdd"), ("VGND", "0"), ("VNB", "0")] {
            assert_eq!(node_of(&ports, port), node, "{instance} {port}");
        }
    }

    // Net elements once each
    let resistors = elements(&deck, "rnet");
    assert_eq!(resistors.len(), net.resistors.len());
    for resistor in &net.resistors {
        let (from, to) = (reference::net_node(&resistor.from), reference::net_node(&resistor.to));
        let found: Vec<_> = resistors.iter().filter(|(a, b, _)| *a == from && *b == to).collect();
        assert_eq!(found.len(), 1, "resistor {from} {to}");
        assert_close(found[0].2, resistor.ohms, 1e-12, "resistor");
    }
    let capacitors = elements(&deck, "cnet");
    assert_eq!(capacitors.len(), net.capacitors.len());
    for capacitor in &net.capacitors {
        let node = reference::net_node(&capacitor.node);
        let found: Vec<_> = capacitors.iter().filter(|(a, b, _)| *a == node && b == "0").collect();
        assert_eq!(found.len(), 1, "capacitor at {node}");
        assert_close(found[0].2, capacitor.farads, 1e-12, "capacitor");
    }
    let total: f64 = capacitors.iter().map(|(_, _, farads)| farads).sum();
    assert_close(total, net.total, 1e-12, "capacitance of the net");

    // Receivers on the net
    let nand = ports(&deck, "xload1", &kit, NAND2_1.cell);
    assert_eq!(node_of(&nand, "A"), reference::net_node("load1:A"));
    assert_eq!(node_of(&nand, "B"), "vdd");
    let inverter = ports(&deck, "xload2", &kit, INV_1.cell);
    assert_eq!(node_of(&inverter, "A"), reference::net_node("load2:A"));
    for pin in ["load1:A", "load2:A"] {
        let node = reference::net_node(pin);
        assert!(resistors.iter().any(|(a, b, _)| *a == node || *b == node), "{node} is on no resistor");
    }
    assert_ne!(node_of(&nand, "Y"), node_of(&inverter, "Y"));

    // Reduced net
    // The trunk's two segments reach the branch, so the deck keeps the driver pin and the trunk's
    // middle node, and holds one pi behind the branch.
    assert_eq!((shape.kept.len(), shape.frontier.len(), shape.whole), (2, 1, false), "{shape:?}");
    let reduced_capacitors = elements(&deck, "cred");
    assert_eq!(
        reduced_capacitors,
        [("pi_near", "0"), ("red1", "0"), ("red2", "0"), ("red3", "0")].map(|(node, ground)| (
            node.to_string(),
            ground.to_string(),
            reference::PARKED
        ))
    );
    let reduced_resistors = elements(&deck, "rred");
    assert_eq!(
        reduced_resistors,
        [("pi_near", "red1"), ("red1", "red2"), ("red2", "red3")].map(|(from, to)| (
            from.to_string(),
            to.to_string(),
            reference::PARKED_OHMS
        ))
    );
    for (name, node) in [("cred0", "pi_near"), ("rred2", "red2"), ("cceff", "ceff")] {
        let lines: Vec<&String> = deck.iter().filter(|line| line.split_whitespace().next() == Some(name)).collect();
        assert_eq!(lines.len(), 1, "{name}");
        assert_eq!(lines[0].split_whitespace().nth(1), Some(node), "{}", lines[0]);
    }
    for old in ["cpi_near", "rpi", "cpi_far"] {
        assert!(!deck.iter().any(|line| line.split_whitespace().next() == Some(old)), "{old} is still in the deck");
    }
}

fn altered(commands: &[String], element: &str) -> f64 {
    let start = format!("alter {element} = ");
    let found: Vec<&String> = commands.iter().filter(|command| command.starts_with(&start)).collect();
    assert_eq!(found.len(), 1, "{element} in {commands:?}");
    found[0][start.len()..].trim().parse().unwrap()
}

/// The vectors of a point's probes, each at the lower slew, delay and upper slew levels of 1.2 V.
fn probed(point: &Point) -> Vec<&str> {
    point
        .probes
        .iter()
        .map(|probe| match probe {
            Probe::Crossings { vector, levels } => {
                assert_eq!(levels.len(), 3);
                for (level, expected) in levels.iter().zip([0.24, 0.6, 0.96]) {
                    assert!((level - expected).abs() < 1e-12, "{levels:?}");
                }
                vector.as_str()
            }
            other => panic!("a net point probes {other:?}"),
        })
        .collect()
}

/// The tree with every resistance a milliohm, far below the Elmore limit of a lumped net.
fn lumped_tree() -> Network {
    let resistors = TREE_RESISTORS.map(|(from, to, _)| (from, to, 1e-3)).to_vec();
    Network::new(names(&TREE_NODES), TREE_CAPACITANCES.to_vec(), resistors, 0).unwrap()
}

fn edge_run(network: &Network) -> EdgeRun {
    EdgeRun {
        input_edge: Edge::Fall,
        output_edge: Edge::Fall,
        input: vec![(0.0, 0.0), (reference::RAMP_START, 0.0), (reference::RAMP_START + 150e-12, 1.0)],
        tree: Window { stop: 3e-9, max_step: 2e-12 },
        playback: Playback {
            reduced: reduce::reduce(network).unwrap(),
            ceff: 7.5e-15,
            window: Window { stop: 2e-9, max_step: 1e-12 },
        },
        shape: reduce::shape(network),
    }
}

/// The pi of the tree's part behind `branch`, from a network of that part alone.
fn pi_behind_branch() -> Pi {
    let part = [2, 3, 4, 5];
    let resistors = TREE_RESISTORS[2..].iter().map(|&(from, to, ohms)| (from - 2, to - 2, ohms)).collect();
    let capacitances = part.iter().map(|&node| TREE_CAPACITANCES[node]).collect();
    let part_names = part.iter().map(|&node| TREE_NODES[node].to_string()).collect();
    Network::new(part_names, capacitances, resistors, 0).unwrap().pi().unwrap()
}

#[test]
fn a_playback_point_sets_the_reduced_net_and_ceff_and_a_lumped_net_keeps_a_milliohm() {
    let run = edge_run(&tree());
    let point = reference::playback_point(&run, 1.2, [0.2, 0.5, 0.8]).unwrap();
    let pi = pi_behind_branch();
    let reduced = &run.playback.reduced;
    assert_close(reduced.capacitance[2], pi.near, 1e-9, "near capacitance behind the branch");
    assert_close(reduced.capacitance[3], pi.far, 1e-9, "far capacitance behind the branch");
    assert_close(reduced.resistors[2].2, pi.resistance, 1e-9, "resistance behind the branch");
    let capacitances = [2.1e-15, 3.3e-15, reduced.capacitance[2], reduced.capacitance[3]];
    for (node, farads) in capacitances.into_iter().enumerate() {
        assert_eq!(altered(&point.commands, &format!("cred{node}")), farads, "cred{node}");
    }
    for (index, ohms) in [300.0, 450.0, reduced.resistors[2].2].into_iter().enumerate() {
        assert_eq!(altered(&point.commands, &format!("rred{index}")), ohms, "rred{index}");
    }
    assert!(!point.commands.iter().any(|command| command.starts_with("alter rred3")), "{:?}", point.commands);
    assert_eq!(altered(&point.commands, "cceff"), 7.5e-15);
    assert_eq!(point.stop, Some(2e-9));
    assert_eq!(probed(&point), ["in", "pi_near", "ceff"]);

    // Falling input edge, as shares of the swing from its rail
    let pwl = point.commands.iter().find(|command| command.starts_with("alter @vin[pwl]")).unwrap();
    let inner = pwl.split('[').nth(2).unwrap().trim_end_matches(']');
    let values: Vec<f64> = inner.split_whitespace().map(|word| word.parse().unwrap()).collect();
    let start = reference::RAMP_START;
    let expected = [0.0, 1.2, start, 1.2, start + 150e-12, 0.0, 1.0, 0.0];
    assert_eq!(values.len(), expected.len(), "{pwl}");
    for (value, expected) in values.iter().zip(expected) {
        assert!((value - expected).abs() <= 1e-12 * expected.abs(), "{pwl}");
    }

    // Lumped net
    let lumped = edge_run(&lumped_tree());
    assert!(lumped.playback.reduced.is_lumped());
    assert_eq!(lumped.shape, run.shape);
    let point = reference::playback_point(&lumped, 1.2, [0.2, 0.5, 0.8]).unwrap();
    assert_close(altered(&point.commands, "cred0"), 25.6e-15, 1e-12, "all of the net on the driver pin");
    for node in 1..4 {
        assert_eq!(altered(&point.commands, &format!("cred{node}")), 0.0, "cred{node}");
    }
    for index in 0..3 {
        assert_eq!(altered(&point.commands, &format!("rred{index}")), 1e-3, "rred{index}");
    }
    assert_eq!(altered(&point.commands, "cceff"), 7.5e-15);
}

#[test]
fn a_tree_point_reads_every_pin_whatever_the_playback() {
    let (case, _) = tree_case();
    let shielded = reference::tree_point(&case, &edge_run(&tree()), 1.2, [0.2, 0.5, 0.8]).unwrap();
    let lumped = reference::tree_point(&case, &edge_run(&lumped_tree()), 1.2, [0.2, 0.5, 0.8]).unwrap();
    assert_eq!(shielded, lumped);
    assert_eq!(shielded.stop, Some(3e-9));
    assert_eq!(probed(&shielded), ["in", "n_driver_y", "n_load1_a", "n_load2_a"]);
    for node in 0..4 {
        assert_eq!(altered(&shielded.commands, &format!("cred{node}")), reference::PARKED, "cred{node}");
    }
    for index in 0..3 {
        assert_eq!(altered(&shielded.commands, &format!("rred{index}")), reference::PARKED_OHMS, "rred{index}");
    }
    assert_eq!(altered(&shielded.commands, "cceff"), reference::PARKED);
}

// GENERATION

#[test]
fn generation_is_fixed_by_its_seed_and_meets_its_plans() {
    let library = Library::read(&root().join(LIBRARY)).unwrap();
    let first = generate::cases(CORNER, &library, &FixedLoads, 1).unwrap();
    let again = generate::cases(CORNER, &library, &FixedLoads, 1).unwrap();
    let other = generate::cases(CORNER, &library, &FixedLoads, 2).unwrap();
    assert_eq!(first.len(), PLANS.len());
    assert_eq!(first, again);

    for ((plan, (case, net, ratio)), (_, other_net, _)) in PLANS.iter().zip(&first).zip(&other) {
        assert_eq!(case.name, plan.name());
        assert_eq!(net.driver().unwrap().node, case.driver_pin());
        let network = nets::loaded(case, net, &FixedLoads, Edge::Rise, &nets::first_guess(case)).unwrap();
        if matches!(plan.shape, generate::Shape::Single) {
            assert_eq!(network.pi().unwrap().resistance, 0.0, "{}", case.name);
            assert_eq!(net, other_net, "{} has no jitter to change", case.name);
            continue;
        }
        assert_close(*ratio, plan.shielding, 1e-6, &case.name);
        assert_ne!(net, other_net, "{} is the same under seeds 1 and 2", case.name);
    }
}
