use std::collections::BTreeMap;
use std::sync::OnceLock;

use serde::Deserialize;

use crate::error::{Context, Result};
use crate::fail;
use crate::kit::Cell;
use crate::measure::Thresholds;
use crate::model::Edge;
use crate::nets::reference::{instance, Models};
use crate::protocol::{Crossing, Point, Probe, Reading};
use crate::spice::deck::{self, alter_pwl, number};

pub const DECK: &str = include_str!("../decks/waveform.sp");
pub const FILE: &str = include_str!("../decks/driver_waveform.toml");

/// The rule that fixes the driver waveform: the third stage of an inv_1 chain at this corner,
/// every stage driving four inv_1 inputs.
pub const CORNER: &str = "tt_025C_1v20";
pub const CELL: &str = "sky130_fd_sc_hd__inv_1";
pub const NAME: &str = "uptic_fo4_inv_1";
/// Shares of the swing read off each edge, counted from its starting rail. The first and last
/// are taken as the edge's start and end, at shares 0 and 1.
pub const SHARES: [f64; 13] = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99];

// CHAIN RUN
const CHAIN_RAMP: f64 = 100e-12;
const CHAIN_RISE: f64 = 100e-12;
const CHAIN_FALL: f64 = 4e-9;
const CHAIN_STOP: f64 = 8e-9;
const CHAIN_STEP: f64 = 0.5e-12;

/// An input edge's shape: time from its start in units of its 20% to 80% time, and the share of
/// the swing from its starting rail. It starts at (0, 0), ends at share 1 and rises strictly.
#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    pub name: String,
    pub points: Vec<(f64, f64)>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    name: String,
    points: Vec<[f64; 2]>,
}

impl Waveform {
    pub fn parse(text: &str) -> Result<Waveform> {
        let file: File = toml::from_str(text).context(|| "reading the driver waveform".to_string())?;
        let waveform =
            Waveform { name: file.name, points: file.points.iter().map(|point| (point[0], point[1])).collect() };
        waveform.check()?;
        Ok(waveform)
    }

    fn check(&self) -> Result<()> {
        if self.name.is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            fail!("the driver waveform's name {:?} is not a plain Liberty name", self.name);
        }
        if self.points.len() < 3 {
            fail!("the driver waveform has {} points, not three or more", self.points.len());
        }
        if self.points.iter().any(|(time, share)| !time.is_finite() || !share.is_finite()) {
            fail!("the driver waveform holds a number that is not finite");
        }
        if self.points[0] != (0.0, 0.0) || self.points[self.points.len() - 1].1 != 1.0 {
            fail!("the driver waveform must start at (0, 0) and end at share 1");
        }
        for pair in self.points.windows(2) {
            if !(pair[1].0 > pair[0].0 && pair[1].1 > pair[0].1) {
                fail!("the driver waveform does not rise strictly in time and share at {:?}", pair[1]);
            }
        }
        let slew = self.time_at(0.8) - self.time_at(0.2);
        if (slew - 1.0).abs() > 1e-9 {
            fail!("the driver waveform's 20% to 80% time is {slew}, not 1");
        }
        Ok(())
    }

    /// The committed waveform of `decks/driver_waveform.toml`, which a unit test reads.
    pub fn fixed() -> &'static Waveform {
        static FIXED: OnceLock<Waveform> = OnceLock::new();
        FIXED
            .get_or_init(|| Waveform::parse(FILE).unwrap_or_else(|error| panic!("decks/driver_waveform.toml: {error}")))
    }

    /// Full length in units of the 20% to 80% time.
    pub fn span(&self) -> f64 {
        self.points[self.points.len() - 1].0
    }

    /// Time at which the waveform reaches `share`, clamped to its ends.
    pub fn time_at(&self, share: f64) -> f64 {
        let points = &self.points;
        if share <= 0.0 {
            return 0.0;
        }
        for pair in points.windows(2) {
            let ((t0, s0), (t1, s1)) = (pair[0], pair[1]);
            if share == s1 {
                return t1;
            }
            if share < s1 {
                return t0 + (share - s0) * (t1 - t0) / (s1 - s0);
            }
        }
        self.span()
    }

    /// Time unit of an input edge whose Liberty transition is `transition`: the time between
    /// the slew thresholds is the transition times the derate. Shares count from the starting
    /// rail, so a falling edge meets the upper threshold first.
    pub fn unit(&self, thresholds: &Thresholds, transition: f64, edge: Edge) -> f64 {
        self.unit_between(thresholds.slew(edge), thresholds.slew_derate, transition, edge)
    }

    /// The same from the lower and upper slew thresholds in percent of the swing from 0 V.
    pub fn unit_between(&self, slew_pct: (f64, f64), derate: f64, transition: f64, edge: Edge) -> f64 {
        let (lower, upper) = slew_pct;
        let (first, second) = match edge {
            Edge::Rise => (lower / 100.0, upper / 100.0),
            Edge::Fall => (1.0 - upper / 100.0, 1.0 - lower / 100.0),
        };
        transition * derate / (self.time_at(second) - self.time_at(first))
    }

    /// Full-swing time of an input edge.
    pub fn duration(&self, thresholds: &Thresholds, transition: f64, edge: Edge) -> f64 {
        self.span() * self.unit(thresholds, transition, edge)
    }

    /// Time after its start at which an input edge crosses `level_pct` of the swing from 0 V.
    pub fn crossing(&self, thresholds: &Thresholds, transition: f64, edge: Edge, level_pct: f64) -> f64 {
        let share = match edge {
            Edge::Rise => level_pct / 100.0,
            Edge::Fall => 1.0 - level_pct / 100.0,
        };
        self.time_at(share) * self.unit(thresholds, transition, edge)
    }

    /// Corners of an input edge starting at `start`, held at its starting rail before it: time,
    /// and share of the swing from that rail.
    pub fn shares(&self, thresholds: &Thresholds, transition: f64, edge: Edge, start: f64) -> Vec<(f64, f64)> {
        let mut corners = vec![(0.0, 0.0)];
        corners.extend(self.timed(start, self.unit(thresholds, transition, edge)));
        corners
    }

    /// The points from `start` on, in seconds for a time unit of `unit`.
    pub fn timed(&self, start: f64, unit: f64) -> Vec<(f64, f64)> {
        // Times are not rounded, because a breakpoint train that starts at a corner and a corner
        // a few attoseconds apart stopped ngspice with a time step too small.
        self.points.iter().map(|&(time, share)| (start + time * unit, share)).collect()
    }

    /// PWL corners of an input edge from `from` to `to` volts starting at `start`.
    pub fn corners(&self, thresholds: &Thresholds, transition: f64, start: f64, from: f64, to: f64) -> Vec<(f64, f64)> {
        let edge = if to > from { Edge::Rise } else { Edge::Fall };
        in_volts(&self.shares(thresholds, transition, edge, start), from, to)
    }

    /// The shape of a rising and a falling edge read at `SHARES`: each edge's times are taken
    /// from its 20% crossing in units of its own 20% to 80% time and the two are averaged at each
    /// share, because signoff takes one shape for both edges. The first and last shares become
    /// 0 and 1.
    pub fn from_edges(rise: &[f64], fall: &[f64]) -> Result<Waveform> {
        let normalized = |times: &[f64]| -> Result<Vec<f64>> {
            if times.len() != SHARES.len() {
                fail!("an edge holds {} crossings for {} shares", times.len(), SHARES.len());
            }
            let at = |share: f64| times[SHARES.iter().position(|known| *known == share).unwrap()];
            let slew = at(0.8) - at(0.2);
            if !(slew > 0.0) {
                fail!("an edge's 20% to 80% time is {slew} s");
            }
            Ok(times.iter().map(|time| (time - at(0.2)) / slew).collect())
        };
        let (rise, fall) = (normalized(rise)?, normalized(fall)?);
        let mean: Vec<f64> = rise.iter().zip(&fall).map(|(a, b)| (a + b) / 2.0).collect();
        let origin = mean[0];
        let last = SHARES.len() - 1;
        let points = SHARES
            .iter()
            .zip(&mean)
            .enumerate()
            .map(|(index, (share, time))| {
                let share = if index == 0 {
                    0.0
                } else if index == last {
                    1.0
                } else {
                    *share
                };
                (((time - origin) * 1e5).round() / 1e5, share)
            })
            .collect();
        let mut waveform = Waveform { name: NAME.to_string(), points };
        // Rounding to five places can move the 20% to 80% time off 1 by a few 1e-5.
        let slew = waveform.time_at(0.8) - waveform.time_at(0.2);
        if (slew - 1.0).abs() > 2e-5 {
            fail!("the averaged edge's 20% to 80% time is {slew}, not 1");
        }
        let shift = waveform.time_at(0.8) - 1.0 - waveform.time_at(0.2);
        for point in waveform.points.iter_mut().filter(|point| point.1 >= 0.8) {
            point.0 = ((point.0 - shift) * 1e5).round() / 1e5;
        }
        waveform.check()?;
        Ok(waveform)
    }

    pub fn to_toml(&self, comments: &[String]) -> String {
        let mut text: String = comments.iter().map(|line| format!("# {line}\n")).collect();
        text.push_str(&format!("name = \"{}\"\npoints = [\n", self.name));
        for (time, share) in &self.points {
            text.push_str(&format!("  [{time}, {share}],\n"));
        }
        text.push_str("]\n");
        text
    }

    /// The points as signoff's `[models] waveform` reads them.
    pub fn signoff_line(&self) -> String {
        let points: Vec<String> = self.points.iter().map(|(time, share)| format!("[{time}, {share}]")).collect();
        format!("waveform = [{}]", points.join(", "))
    }
}

/// Corners given as shares of the swing, in volts of an edge from `from` to `to`.
pub fn in_volts(shares: &[(f64, f64)], from: f64, to: f64) -> Vec<(f64, f64)> {
    shares.iter().map(|&(time, share)| (time, from + (to - from) * share)).collect()
}

// CHAIN

/// The chain's deck at the rule's corner.
pub fn chain_deck(models: &Models, cell: &Cell, vdd: f64) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    let mut stage = |name: &str, input: &str, output: &str| -> Result<()> {
        let pins: BTreeMap<String, String> =
            [("A".to_string(), input.to_string()), ("Y".to_string(), output.to_string())].into_iter().collect();
        lines.push(instance(name, cell, &pins)?);
        Ok(())
    };
    let nodes = ["in", "n1", "n2", "n3", "n4", "n5"];
    for (number, pair) in nodes.windows(2).enumerate() {
        stage(&format!("x{}", number + 1), pair[0], pair[1])?;
        if number < 4 {
            for side in ["a", "b", "c"] {
                stage(&format!("xf{}{side}", number + 1), pair[1], &format!("f{}{side}", number + 1))?;
            }
        }
    }
    let mut values = BTreeMap::new();
    values.insert("corner", CORNER.to_string());
    values.insert("models", models.lines());
    values.insert("subcircuit", models.subcircuits(&[cell])?);
    values.insert("vdd", number(vdd));
    values.insert("stages", lines.join("\n"));
    Ok(deck::render(DECK, &values)?.lines().map(str::to_string).collect())
}

/// The levels at which the third stage's output is read: every share of both edges, in volts.
fn chain_levels(vdd: f64) -> Vec<f64> {
    let mut levels: Vec<f64> = SHARES.iter().map(|share| share * vdd).collect();
    levels.extend(SHARES.iter().rev().map(|share| (1.0 - share) * vdd));
    levels.sort_by(f64::total_cmp);
    levels.dedup_by(|a, b| (*a - *b).abs() < 1e-12);
    levels
}

/// A rising input ramp, and later a falling one, with the third stage's output read at every share.
pub fn chain_point(vdd: f64) -> Point {
    let input = alter_pwl(
        "vin",
        &[
            (0.0, 0.0),
            (CHAIN_RISE, 0.0),
            (CHAIN_RISE + CHAIN_RAMP, vdd),
            (CHAIN_FALL, vdd),
            (CHAIN_FALL + CHAIN_RAMP, 0.0),
        ],
    );
    let transient = format!("tran {} {} 0 {}", number(CHAIN_STEP), number(CHAIN_STOP), number(CHAIN_STEP));
    let levels = chain_levels(vdd);
    Point {
        commands: vec![input, transient],
        stop: Some(CHAIN_STOP),
        probes: vec![Probe::Crossings { vector: "n3".to_string(), levels }],
    }
}

/// The third stage's falling edge (after the rising input) and rising edge (after the falling
/// one), each the last crossing of a level in its direction within its half of the run.
pub fn chain_edges(reading: &Reading, vdd: f64) -> Result<(Vec<f64>, Vec<f64>)> {
    let Reading::Crossings(levels) = reading else {
        fail!("the chain's output was not read as crossings");
    };
    let volts = chain_levels(vdd);
    if levels.len() != volts.len() {
        fail!("the chain's output has {} levels, not {}", levels.len(), volts.len());
    }
    let find = |level: f64, edge: Edge, from: f64, to: f64| -> Result<f64> {
        let index = volts.iter().position(|known| (known - level).abs() < 1e-12).unwrap();
        let crossings: Vec<&Crossing> = levels[index]
            .iter()
            .filter(|crossing| crossing.edge == edge && crossing.time > from && crossing.time < to)
            .collect();
        match crossings.last() {
            Some(crossing) => Ok(crossing.time),
            None => fail!("the chain's output never crosses {level} V {} between {from} and {to} s", edge.word()),
        }
    };
    let mut fall = Vec::new();
    let mut rise = Vec::new();
    for share in SHARES {
        fall.push(find((1.0 - share) * vdd, Edge::Fall, CHAIN_RISE, CHAIN_FALL)?);
        rise.push(find(share * vdd, Edge::Rise, CHAIN_FALL, CHAIN_STOP)?);
    }
    Ok((rise, fall))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::FIXED;

    fn ramp_like() -> Waveform {
        // 0 to 1 over 1/0.6, with a slower tail from 0.8 to 1.
        Waveform { name: "test".to_string(), points: vec![(0.0, 0.0), (1.0 / 3.0, 0.2), (4.0 / 3.0, 0.8), (2.0, 1.0)] }
    }

    #[test]
    fn the_committed_waveform_reads_and_has_a_unit_slew() {
        let waveform = Waveform::fixed();
        assert_eq!(waveform.name, NAME);
        assert!((waveform.time_at(0.8) - waveform.time_at(0.2) - 1.0).abs() < 1e-9);
        assert!(waveform.span() > 1.0 / 0.6, "a tail longer than a ramp's: {}", waveform.span());
    }

    #[test]
    fn an_edge_is_scaled_so_that_its_slew_is_the_transition() {
        let waveform = ramp_like();
        for edge in [Edge::Rise, Edge::Fall] {
            let unit = waveform.unit(&FIXED, 300e-12, edge);
            assert!((unit - 300e-12).abs() < 1e-21, "{edge:?} {unit}");
            let duration = waveform.duration(&FIXED, 300e-12, edge);
            assert!((duration - 600e-12).abs() < 1e-21);
        }
        // By hand: a rising edge crosses 50% at 0.5 of the way from 1/3 to 4/3, 5/6 units;
        // a falling edge crosses 50% of the swing from 0 V at the same time.
        let rise = waveform.crossing(&FIXED, 300e-12, Edge::Rise, 50.0);
        assert!((rise - 250e-12).abs() < 1e-21, "{rise}");
        let fall = waveform.crossing(&FIXED, 300e-12, Edge::Fall, 50.0);
        assert!((fall - 250e-12).abs() < 1e-21, "{fall}");
        // 20% from 0 V on a falling edge is share 0.8 from its rail.
        let late = waveform.crossing(&FIXED, 300e-12, Edge::Fall, 20.0);
        assert!((late - 400e-12).abs() < 1e-21, "{late}");
    }

    #[test]
    fn time_at_interpolates_between_points_and_holds_the_ends() {
        let waveform = ramp_like();
        // First interval, an inner one off its points, the last one, and beyond both ends.
        assert!((waveform.time_at(0.1) - 1.0 / 6.0).abs() < 1e-15);
        assert!((waveform.time_at(0.35) - (1.0 / 3.0 + 0.25)).abs() < 1e-15);
        assert!((waveform.time_at(0.9) - 5.0 / 3.0).abs() < 1e-15);
        assert_eq!(waveform.time_at(0.8), 4.0 / 3.0);
        assert_eq!(waveform.time_at(1.2), 2.0);
        assert_eq!(waveform.time_at(-0.1), 0.0);
    }

    #[test]
    fn the_longest_alter_of_the_committed_edge_fits_one_command() {
        let corners =
            Waveform::fixed().corners(&FIXED, 1.2345678901234567e-10, 5.0000000000000004e-11, 1.7999999999999998, 0.0);
        let command = alter_pwl("vte_b", &corners);
        assert!(command.len() <= crate::spice::session::MAX_COMMAND, "{} characters", command.len());
    }

    #[test]
    fn corners_hold_the_start_and_run_from_rail_to_rail() {
        let waveform = ramp_like();
        let corners = waveform.corners(&FIXED, 300e-12, 50e-12, 1.2, 0.0);
        assert_eq!(corners.len(), 5);
        assert_eq!(corners[0], (0.0, 1.2));
        assert!((corners[1].0 - 50e-12).abs() < 1e-20 && corners[1].1 == 1.2);
        assert!((corners[2].0 - 150e-12).abs() < 1e-20 && (corners[2].1 - 0.96).abs() < 1e-12);
        assert!((corners[4].0 - 650e-12).abs() < 1e-20 && corners[4].1 == 0.0);
    }

    #[test]
    fn a_garbled_or_unshaped_waveform_fails() {
        let good = "name = \"w\"\npoints = [[0, 0], [0.5, 0.2], [1.5, 0.8], [2, 1]]\n";
        assert!(Waveform::parse(good).is_ok());
        assert!(Waveform::parse(&good.replace("[0, 0]", "[0.1, 0]")).is_err());
        assert!(Waveform::parse(&good.replace("[2, 1]", "[2, 0.99]")).is_err());
        assert!(Waveform::parse(&good.replace("[1.5, 0.8]", "[1.6, 0.8]")).is_err());
        assert!(Waveform::parse(&good.replace("[1.5, 0.8]", "[0.4, 0.8]")).is_err());
        assert!(Waveform::parse(&good.replace("\"w\"", "\"w w\"")).is_err());
        assert!(Waveform::parse(&good.replace("points", "point")).is_err());
        assert!(Waveform::parse("name = \"w\"\npoints = [[0, 0], [1, 1]]\n").is_err());
        assert!(Waveform::parse("name = ").is_err());
    }

    #[test]
    fn two_edges_are_normalized_and_averaged() {
        // A rising edge with a 100 ps slew and a falling one with 200 ps, each a straight ramp
        // at its own pace, average to a straight ramp from 1% to 99%.
        let ramp =
            |slew: f64, start: f64| -> Vec<f64> { SHARES.iter().map(|share| start + share / 0.6 * slew).collect() };
        let waveform = Waveform::from_edges(&ramp(100e-12, 1e-9), &ramp(200e-12, 5e-9)).unwrap();
        assert_eq!(waveform.points.len(), SHARES.len());
        assert_eq!(waveform.points[0], (0.0, 0.0));
        assert_eq!(waveform.points[SHARES.len() - 1].1, 1.0);
        assert!((waveform.span() - 0.98 / 0.6).abs() < 2e-5, "{}", waveform.span());
        assert!((waveform.time_at(0.5) - 0.49 / 0.6).abs() < 2e-5);
        assert!(Waveform::from_edges(&ramp(100e-12, 0.0)[1..], &ramp(100e-12, 0.0)).is_err());
        assert!(Waveform::from_edges(&ramp(-100e-12, 0.0), &ramp(100e-12, 0.0)).is_err());
    }
}
