use crate::error::Result;
use crate::fail;
use crate::liberty::header::Header;
use crate::model::Edge;
use crate::protocol::{Crossing, Observation, Reading};

// WAVEFORM READING

/// Every crossing of `level`, linearly interpolated between time points.
pub fn crossings(time: &[f64], values: &[f64], level: f64) -> Vec<Crossing> {
    let mut found = Vec::new();
    for i in 1..time.len().min(values.len()) {
        let (before, after) = (values[i - 1], values[i]);
        let edge = if before < level && after >= level {
            Edge::Rise
        } else if before > level && after <= level {
            Edge::Fall
        } else {
            continue;
        };
        let share = (level - before) / (after - before);
        found.push(Crossing { time: time[i - 1] + share * (time[i] - time[i - 1]), edge });
    }
    found
}

/// Trapezoidal integral of `values` over [from, to], with the ends interpolated.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> Result<f64> {
    if time.len() < 2 || time.len() != values.len() {
        fail!("integral needs a waveform of two or more points");
    }
    if from < time[0] || to > time[time.len() - 1] * (1.0 + 1e-12) || to < from {
        fail!("integral from {from} to {to} lies outside the waveform ({} to {})", time[0], time[time.len() - 1]);
    }
    let mut sum = 0.0;
    for i in 1..time.len() {
        let start = time[i - 1].max(from);
        let end = time[i].min(to);
        if end <= start {
            continue;
        }
        let at_start = interpolate(time[i - 1], values[i - 1], time[i], values[i], start);
        let at_end = interpolate(time[i - 1], values[i - 1], time[i], values[i], end);
        sum += 0.5 * (at_start + at_end) * (end - start);
    }
    Ok(sum)
}

/// Last time after `at` at which the magnitude of `values` falls to `share` of its magnitude at
/// `at`, linearly interpolated; the disable delay's end with a share of one half. None where the
/// magnitude is still above that share when the waveform ends, as in a pass that stopped early.
pub fn release(time: &[f64], values: &[f64], at: f64, share: f64) -> Result<Option<f64>> {
    let before = value_at(time, values, at)?.abs();
    if !(before > 0.0 && before.is_finite()) || !(share > 0.0 && share < 1.0) {
        fail!("no release from a magnitude of {before} at {at} s to a share of {share}");
    }
    let level = share * before;
    let start = time.partition_point(|&point| point < at);
    let Some(last_above) = (start..time.len()).rev().find(|&i| values[i].abs() > level) else {
        fail!("the magnitude is below {level} right after {at} s");
    };
    if last_above + 1 == time.len() {
        return Ok(None);
    }
    let (high, low) = (values[last_above].abs(), values[last_above + 1].abs());
    let fraction = (high - level) / (high - low);
    Ok(Some(time[last_above] + fraction * (time[last_above + 1] - time[last_above])))
}

/// Value at `at`, linearly interpolated.
pub fn value_at(time: &[f64], values: &[f64], at: f64) -> Result<f64> {
    if time.is_empty() || time.len() != values.len() {
        fail!("value_at needs a waveform");
    }
    if at < time[0] || at > time[time.len() - 1] {
        fail!("time {at} lies outside the waveform ({} to {})", time[0], time[time.len() - 1]);
    }
    for i in 1..time.len() {
        if time[i] >= at {
            return Ok(interpolate(time[i - 1], values[i - 1], time[i], values[i], at));
        }
    }
    Ok(values[values.len() - 1])
}

fn interpolate(t0: f64, v0: f64, t1: f64, v1: f64, at: f64) -> f64 {
    if t1 == t0 {
        return v1;
    }
    v0 + (v1 - v0) * (at - t0) / (t1 - t0)
}

// THRESHOLDS

/// The level set every transient records, in percent of the swing.
pub const LEVELS_PCT: [f64; 9] = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0];

/// Delay and slew thresholds of one library, in percent, each looked up by its own name.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

/// Thresholds held in code for every quantity that shapes a deck or chooses a point: input
/// edges, transient windows, the speed reference, max_capacitance and the refinement checks
/// (design review R24). They are the kit's own levels, so that a header read differently
/// changes what a library measures from the cached crossings but never which points run.
pub const FIXED: Thresholds = Thresholds {
    input_rise: 50.0,
    input_fall: 50.0,
    output_rise: 50.0,
    output_fall: 50.0,
    slew_lower_rise: 20.0,
    slew_lower_fall: 20.0,
    slew_upper_rise: 80.0,
    slew_upper_fall: 80.0,
    slew_derate: 1.0,
};

impl Thresholds {
    pub fn from_header(header: &Header) -> Result<Thresholds> {
        let thresholds = Thresholds {
            input_rise: header.percent("input_threshold_pct_rise")?,
            input_fall: header.percent("input_threshold_pct_fall")?,
            output_rise: header.percent("output_threshold_pct_rise")?,
            output_fall: header.percent("output_threshold_pct_fall")?,
            slew_lower_rise: header.percent("slew_lower_threshold_pct_rise")?,
            slew_lower_fall: header.percent("slew_lower_threshold_pct_fall")?,
            slew_upper_rise: header.percent("slew_upper_threshold_pct_rise")?,
            slew_upper_fall: header.percent("slew_upper_threshold_pct_fall")?,
            slew_derate: header.number("slew_derate_from_library")?,
        };
        if !(thresholds.slew_derate > 0.0 && thresholds.slew_derate <= 1.0) {
            fail!("slew_derate_from_library is {}; it must lie in (0, 1]", thresholds.slew_derate);
        }
        if thresholds.slew_lower_rise >= thresholds.slew_upper_rise
            || thresholds.slew_lower_fall >= thresholds.slew_upper_fall
        {
            fail!("a lower slew threshold is not below its upper one");
        }
        Ok(thresholds)
    }

    pub fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    pub fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }

    /// Lower and upper slew thresholds, in percent of the swing from 0 V.
    pub fn slew(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.slew_lower_rise, self.slew_upper_rise),
            Edge::Fall => (self.slew_lower_fall, self.slew_upper_fall),
        }
    }

    /// The slew threshold that an edge crosses last, where its transition ends: the upper one of
    /// a rising edge and the lower one of a falling edge, in percent of the swing from 0 V.
    pub fn slew_end(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.slew_upper_rise,
            Edge::Fall => self.slew_lower_fall,
        }
    }

    /// Full-swing time of a straight ramp whose Liberty transition is `transition`.
    ///
    /// Liberty's table value times the derate is the time between the slew thresholds.
    pub fn ramp_duration(&self, transition: f64, edge: Edge) -> f64 {
        let (lower, upper) = self.slew(edge);
        transition * self.slew_derate / ((upper - lower) / 100.0)
    }

    /// Fails unless a library's tables may be judged, and its ramps and maximum transition
    /// sized, at the fixed thresholds: its output and slew thresholds and its derate must be
    /// the fixed ones. Its input thresholds may differ, because an input edge of the driver
    /// waveform crosses any level at a time linear in its transition, which bilinear
    /// interpolation follows exactly.
    pub fn judged_at_fixed(&self, source: &str) -> Result<()> {
        let pairs = [
            ("output_threshold_pct_rise", self.output_rise, FIXED.output_rise),
            ("output_threshold_pct_fall", self.output_fall, FIXED.output_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_rise, FIXED.slew_lower_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_fall, FIXED.slew_lower_fall),
            ("slew_upper_threshold_pct_rise", self.slew_upper_rise, FIXED.slew_upper_rise),
            ("slew_upper_threshold_pct_fall", self.slew_upper_fall, FIXED.slew_upper_fall),
            ("slew_derate_from_library", self.slew_derate, FIXED.slew_derate),
        ];
        for (name, value, fixed) in pairs {
            if value != fixed {
                fail!(
                    "{name} of {source} is {value}, but UPTIC sizes its decks and judges its tables at {fixed}, the level held in code"
                );
            }
        }
        Ok(())
    }

    /// Every percentage these thresholds use.
    pub fn percentages(&self) -> Vec<f64> {
        vec![
            self.input_rise,
            self.input_fall,
            self.output_rise,
            self.output_fall,
            self.slew_lower_rise,
            self.slew_lower_fall,
            self.slew_upper_rise,
            self.slew_upper_fall,
        ]
    }
}

/// The fixed level set joined with any other threshold, sorted and without repeats.
pub fn level_set(extra: &[f64]) -> Vec<f64> {
    let mut levels: Vec<f64> = LEVELS_PCT.to_vec();
    for value in extra {
        if !levels.iter().any(|level| (level - value).abs() < 1e-9) {
            levels.push(*value);
        }
    }
    levels.sort_by(|a, b| a.partial_cmp(b).unwrap());
    levels
}

// DELAY AND TRANSITION

/// Crossings of one vector at each level of the set, as a transient recorded them.
pub struct Trace<'a> {
    pub levels_pct: &'a [f64],
    pub crossings: &'a [Vec<Crossing>],
    pub name: &'a str,
}

impl<'a> Trace<'a> {
    pub fn from_reading(reading: &'a Reading, levels_pct: &'a [f64], name: &'a str) -> Result<Trace<'a>> {
        match reading {
            Reading::Crossings(crossings) if crossings.len() == levels_pct.len() => {
                Ok(Trace { levels_pct, crossings, name })
            }
            _ => fail!("the reading of {name} holds no crossings at {} levels", levels_pct.len()),
        }
    }

    /// Direction of the last crossing of a level, if it is crossed at all.
    pub fn last_edge(&self, level_pct: f64) -> Result<Option<Edge>> {
        let position = self.position(level_pct)?;
        Ok(self.crossings[position].last().map(|crossing| crossing.edge))
    }

    fn position(&self, level_pct: f64) -> Result<usize> {
        match self.levels_pct.iter().position(|level| (level - level_pct).abs() < 1e-9) {
            Some(position) => Ok(position),
            None => {
                fail!("threshold {level_pct}% of {} is not in the recorded level set {:?}", self.name, self.levels_pct)
            }
        }
    }

    /// Last crossing of a level in the direction of `edge`.
    ///
    /// The last one is taken so that a glitch before the final edge is not measured.
    pub fn last(&self, level_pct: f64, edge: Edge) -> Result<f64> {
        let position = self.position(level_pct)?;
        match self.crossings[position].iter().rev().find(|crossing| crossing.edge == edge) {
            Some(crossing) => Ok(crossing.time),
            None => fail!("{} never {}s through {level_pct}% inside the stop time", self.name, edge.word()),
        }
    }
}

/// Delay from the input's threshold crossing to the output's.
pub fn delay(
    input: &Trace,
    input_edge: Edge,
    output: &Trace,
    output_edge: Edge,
    thresholds: &Thresholds,
) -> Result<f64> {
    let start = input.last(thresholds.input(input_edge), input_edge)?;
    let end = output.last(thresholds.output(output_edge), output_edge)?;
    Ok(end - start)
}

/// Liberty transition of an output edge: time between the slew thresholds over the derate.
pub fn transition(output: &Trace, edge: Edge, thresholds: &Thresholds) -> Result<f64> {
    let (lower, upper) = thresholds.slew(edge);
    let (first, second) = match edge {
        Edge::Rise => (output.last(lower, edge)?, output.last(upper, edge)?),
        Edge::Fall => (output.last(upper, edge)?, output.last(lower, edge)?),
    };
    let time = second - first;
    if time <= 0.0 {
        fail!("{} {} transition is not positive ({time} s)", output.name, edge.word());
    }
    Ok(time / thresholds.slew_derate)
}

/// Reading at `index` as a number.
pub fn number(observation: &Observation, index: usize, what: &str) -> Result<f64> {
    match observation.readings.get(index) {
        Some(Reading::Number(value)) => Ok(*value),
        _ => fail!("the observation holds no number for {what}"),
    }
}

#[cfg(test)]
mod tests {

    #[test]
    fn release_finds_the_last_fall_to_its_share_in_either_sign() {
        // 100 uA until 1 ns, then a line to zero at 2 ns: 10% is reached at 1.9 ns.
        let time = [0.0, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 3e-9];
        let current = [100e-6, 100e-6, 100e-6, 50e-6, 0.0, 0.0];
        assert!((release(&time, &current, 0.2e-9, 0.1).unwrap().unwrap() - 1.9e-9).abs() < 1e-18);
        let sunk: Vec<f64> = current.iter().map(|value| -value).collect();
        assert!((release(&time, &sunk, 0.2e-9, 0.1).unwrap().unwrap() - 1.9e-9).abs() < 1e-18);
        // A bump back above the level after a first fall moves the release to the last fall.
        let bumped = [100e-6, 5e-6, 100e-6, 50e-6, 0.0, 0.0];
        assert!((release(&time, &bumped, 0.0, 0.1).unwrap().unwrap() - 1.9e-9).abs() < 1e-18);
    }

    #[test]
    fn a_current_still_above_its_share_at_the_end_has_no_release() {
        let time = [0.0, 1e-9, 2e-9];
        assert_eq!(release(&time, &[100e-6, 100e-6, 95e-6], 0.0, 0.1).unwrap(), None);
        assert_eq!(release(&time, &[100e-6, 60e-6, 11e-6], 0.0, 0.1).unwrap(), None);
        assert!(release(&time, &[100e-6, 60e-6, 9e-6], 0.0, 0.1).unwrap().is_some());
    }

    #[test]
    fn release_fails_without_a_current_or_a_share() {
        let time = [0.0, 1e-9, 2e-9];
        assert!(release(&time, &[0.0, 0.0, 0.0], 0.0, 0.1).is_err());
        assert!(release(&time, &[100e-6, 50e-6, 0.0], 3e-9, 0.1).is_err());
        assert!(release(&time, &[100e-6, 50e-6, 0.0], 0.0, 1.0).is_err());
    }

    use super::*;

    fn kit_thresholds(derate: f64) -> Thresholds {
        Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            slew_lower_rise: 20.0,
            slew_lower_fall: 20.0,
            slew_upper_rise: 80.0,
            slew_upper_fall: 80.0,
            slew_derate: derate,
        }
    }

    fn recorded(time: &[f64], values: &[f64], vdd: f64) -> Vec<Vec<Crossing>> {
        LEVELS_PCT.iter().map(|pct| crossings(time, values, pct / 100.0 * vdd)).collect()
    }

    #[test]
    fn crossings_of_a_ramp_by_hand() {
        // 0 V until 1 ns, 1.8 V at 2 ns: 0.9 V is crossed at 1.5 ns, 0.36 V at 1.2 ns.
        let time = [0.0, 1e-9, 2e-9, 3e-9];
        let values = [0.0, 0.0, 1.8, 1.8];
        let found = crossings(&time, &values, 0.9);
        assert_eq!(found.len(), 1);
        assert!((found[0].time - 1.5e-9).abs() < 1e-18);
        assert_eq!(found[0].edge, Edge::Rise);
        assert!((crossings(&time, &values, 0.36)[0].time - 1.2e-9).abs() < 1e-18);
        let falling = crossings(&time, &[1.8, 1.8, 0.0, 0.0], 0.36);
        assert_eq!(falling[0].edge, Edge::Fall);
        assert!((falling[0].time - 1.8e-9).abs() < 1e-18);
    }

    #[test]
    fn delay_and_transition_of_two_ramps_by_hand() {
        // Input rises from 0 to 1.2 V over 1 ns from 1 ns; the output falls over 0.5 ns from 1.7 ns.
        // Input 50% at 1.5 ns, output 50% at 1.95 ns: 450 ps. Output 80% to 20%: 0.6 x 0.5 ns = 300 ps.
        let time = [0.0, 1e-9, 1.7e-9, 2e-9, 2.2e-9, 4e-9];
        let input_values = [0.0, 0.0, 0.84, 1.2, 1.2, 1.2];
        let output_values = [1.2, 1.2, 1.2, 0.48, 0.0, 0.0];
        let input_crossings = recorded(&time, &input_values, 1.2);
        let output_crossings = recorded(&time, &output_values, 1.2);
        let input = Trace { levels_pct: &LEVELS_PCT, crossings: &input_crossings, name: "A" };
        let output = Trace { levels_pct: &LEVELS_PCT, crossings: &output_crossings, name: "Y" };
        let thresholds = kit_thresholds(1.0);
        let delay = delay(&input, Edge::Rise, &output, Edge::Fall, &thresholds).unwrap();
        assert!((delay - 450e-12).abs() < 1e-16, "{delay}");
        let slew = transition(&output, Edge::Fall, &thresholds).unwrap();
        assert!((slew - 300e-12).abs() < 1e-16, "{slew}");
        // Liberty's table value times the derate is the time between the slew thresholds.
        let derated = transition(&output, Edge::Fall, &kit_thresholds(0.5)).unwrap();
        assert!((derated - 600e-12).abs() < 1e-16, "{derated}");
        // A rising edge where a falling one is asked for is not a delay.
        assert!(super::delay(&input, Edge::Fall, &output, Edge::Fall, &thresholds).is_err());
    }

    #[test]
    fn ramp_duration_by_hand() {
        // 600 ps between 20% and 80% is a full ramp of 1 ns; with a derate of 0.5, 0.5 ns.
        assert!((kit_thresholds(1.0).ramp_duration(600e-12, Edge::Rise) - 1e-9).abs() < 1e-18);
        assert!((kit_thresholds(0.5).ramp_duration(600e-12, Edge::Fall) - 0.5e-9).abs() < 1e-18);
    }

    #[test]
    fn an_edge_ends_at_the_slew_threshold_it_crosses_last() {
        let thresholds = Thresholds {
            slew_lower_rise: 10.0,
            slew_upper_rise: 70.0,
            slew_lower_fall: 30.0,
            slew_upper_fall: 90.0,
            ..FIXED
        };
        assert_eq!(thresholds.slew_end(Edge::Rise), 70.0);
        assert_eq!(thresholds.slew_end(Edge::Fall), 30.0);
    }

    #[test]
    fn last_crossing_is_taken_after_a_glitch() {
        // Dips through 50% at 1.25 ns, back up, and falls for good at 3.5 ns.
        let time = [0.0, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9];
        let values = [1.0, 1.0, 0.0, 1.0, 1.0, 0.0];
        let recorded = recorded(&time, &values, 1.0);
        let trace = Trace { levels_pct: &LEVELS_PCT, crossings: &recorded, name: "Y" };
        assert!((trace.last(50.0, Edge::Fall).unwrap() - 3.5e-9).abs() < 1e-18);
    }

    #[test]
    fn threshold_outside_the_level_set_fails() {
        let recorded = recorded(&[0.0, 1.0], &[0.0, 1.0], 1.0);
        let trace = Trace { levels_pct: &LEVELS_PCT, crossings: &recorded, name: "Y" };
        let error = trace.last(25.0, Edge::Rise).unwrap_err();
        assert!(error.0.contains("25"), "{error}");
    }

    #[test]
    fn level_set_adds_other_thresholds_once() {
        assert_eq!(level_set(&[50.0, 20.0]).len(), 9);
        assert_eq!(level_set(&[35.0, 35.0]), vec![10.0, 20.0, 30.0, 35.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0]);
    }

    #[test]
    fn the_kit_levels_are_the_fixed_ones_and_an_input_threshold_may_differ() {
        assert_eq!(kit_thresholds(1.0), FIXED);
        assert!(FIXED.judged_at_fixed("kit").is_ok());
        let input = Thresholds { input_rise: 20.0, input_fall: 80.0, ..FIXED };
        assert!(input.judged_at_fixed("header").is_ok());
    }

    #[test]
    fn an_output_or_slew_threshold_just_off_the_fixed_one_fails_naming_it() {
        let cases = [
            ("output_threshold_pct_rise", Thresholds { output_rise: 50.001, ..FIXED }),
            ("output_threshold_pct_fall", Thresholds { output_fall: 49.999, ..FIXED }),
            ("slew_lower_threshold_pct_rise", Thresholds { slew_lower_rise: 20.001, ..FIXED }),
            ("slew_lower_threshold_pct_fall", Thresholds { slew_lower_fall: 19.999, ..FIXED }),
            ("slew_upper_threshold_pct_rise", Thresholds { slew_upper_rise: 80.001, ..FIXED }),
            ("slew_upper_threshold_pct_fall", Thresholds { slew_upper_fall: 79.999, ..FIXED }),
            ("slew_derate_from_library", Thresholds { slew_derate: 0.999, ..FIXED }),
        ];
        for (name, thresholds) in cases {
            let error = thresholds.judged_at_fixed("header").unwrap_err();
            assert!(error.0.contains(name), "{error}");
        }
    }

    #[test]
    fn integral_and_value_by_hand() {
        // A triangle of 2 mA peak over 1 ns holds 1 pC; from 0.25 ns to 0.75 ns it holds 0.75 pC.
        let time = [0.0, 0.5e-9, 1e-9];
        let current = [0.0, 2e-3, 0.0];
        assert!((integral(&time, &current, 0.0, 1e-9).unwrap() - 1e-12).abs() < 1e-24);
        assert!((integral(&time, &current, 0.25e-9, 0.75e-9).unwrap() - 0.75e-12).abs() < 1e-24);
        assert!((value_at(&time, &current, 0.25e-9).unwrap() - 1e-3).abs() < 1e-15);
        assert!(integral(&time, &current, 0.0, 2e-9).is_err());
        assert!(value_at(&time, &current, -1e-9).is_err());
    }

    fn header(text: &str) -> Header {
        let group = crate::liberty::parser::parse(text).unwrap();
        Header::from_library(&group, "test.lib")
    }

    const HEADER: &str = "library (test) {
        input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
        output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
        slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
        slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
        slew_derate_from_library : 1.0; }";

    #[test]
    fn each_threshold_is_read_by_its_own_name() {
        let text = HEADER.replace("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 45");
        let thresholds = Thresholds::from_header(&header(&text)).unwrap();
        assert_eq!(thresholds.output_fall, 45.0);
        assert_eq!(thresholds.output_rise, 50.0);
        assert_eq!(thresholds.input(Edge::Fall), 50.0);
    }

    #[test]
    fn missing_or_garbled_threshold_fails_naming_it() {
        let missing = HEADER.replace("input_threshold_pct_rise : 50;", "");
        let error = Thresholds::from_header(&header(&missing)).unwrap_err();
        assert!(error.0.contains("input_threshold_pct_rise"), "{error}");
        let garbled = HEADER.replace("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : eighty");
        let error = Thresholds::from_header(&header(&garbled)).unwrap_err();
        assert!(error.0.contains("slew_upper_threshold_pct_fall"), "{error}");
        let crossed = HEADER.replace("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 85");
        assert!(Thresholds::from_header(&header(&crossed)).is_err());
        let derate = HEADER.replace("slew_derate_from_library : 1.0", "slew_derate_from_library : 1.2");
        assert!(Thresholds::from_header(&header(&derate)).is_err());
    }
}
