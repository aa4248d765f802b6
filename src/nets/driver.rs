use crate::benches::tristate::table;
use crate::error::{Context, Result};
use crate::fail;
use crate::liberty::parser::Group;
use crate::liberty::table::Table;
use crate::library::Units;
use crate::model::{Edge, Sense};
use crate::rc::{saturated_ramp, Modes, Network, Response};

/// Ceff stops when it moves by less than this share, and fails after MAX_ITERATIONS.
pub const CEFF_TOLERANCE: f64 = 1e-3;
pub const MAX_ITERATIONS: usize = 30;
/// Shortest ramp of a source, in seconds.
pub const SHORTEST_RAMP: f64 = 1e-16;
/// Crossings of the model's waveforms are found to this time.
pub const CROSSING_RESOLUTION: f64 = 0.01e-12;

// LIBRARY ARC

/// Delay and transition tables of one output edge, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeTables {
    pub delay: Table,
    pub transition: Table,
}

/// A driver's arc from the switching input to its output, as the library gives it.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverArc {
    pub cell: String,
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub rise: EdgeTables,
    pub fall: EdgeTables,
    /// The output's own capacitance for a rising and a falling output, in farads.
    pub own_capacitance: [f64; 2],
}

impl DriverArc {
    pub fn read(library: &Group, units: &Units, cell: &str, input: &str, output: &str) -> Result<DriverArc> {
        DriverArc::read_as(library, units, cell, input, output, None)
    }

    /// An arc in one side state, whose sense the state fixes: a non-unate arc takes it, and a
    /// unate arc must agree with it.
    pub fn read_in_state(
        library: &Group,
        units: &Units,
        cell: &str,
        input: &str,
        output: &str,
        sense: Sense,
    ) -> Result<DriverArc> {
        DriverArc::read_as(library, units, cell, input, output, Some(sense))
    }

    fn read_as(
        library: &Group,
        units: &Units,
        cell: &str,
        input: &str,
        output: &str,
        state_sense: Option<Sense>,
    ) -> Result<DriverArc> {
        let pin = crate::nets::generate::pin_group(library, cell, output)?;
        let place = format!("{cell} {input} to {output}");
        let mut found = None;
        for timing in pin.groups("timing") {
            let related = timing.simple("related_pin").map(|value| value.text().to_string());
            let kind = timing.simple("timing_type").map(|value| value.text().to_string());
            if related.as_deref() != Some(input) || kind.as_deref().unwrap_or("combinational") != "combinational" {
                continue;
            }
            // An arc with both senses is written as one group of each sense; the state picks one.
            let other_sense = match state_sense {
                Some(Sense::PositiveUnate) => "negative_unate",
                Some(Sense::NegativeUnate) => "positive_unate",
                None => "",
            };
            if timing.simple("timing_sense").map(|value| value.text()) == Some(other_sense) {
                continue;
            }
            if found.is_some() {
                fail!("{place} has two combinational timing groups");
            }
            found = Some(timing);
        }
        let Some(timing) = found else {
            fail!("{place} has no combinational timing group in the library");
        };
        let sense = match (timing.simple("timing_sense").map(|value| value.text()), state_sense) {
            (Some("positive_unate"), None | Some(Sense::PositiveUnate)) => Sense::PositiveUnate,
            (Some("negative_unate"), None | Some(Sense::NegativeUnate)) => Sense::NegativeUnate,
            (Some("non_unate"), Some(sense)) => sense,
            (other, None) => fail!("{place} has a timing_sense of {other:?}, which a net driver cannot have"),
            (other, Some(sense)) => {
                fail!("{place} has a timing_sense of {other:?}, against the {sense:?} of its side state")
            }
        };
        let tables = |edge: Edge| -> Result<EdgeTables> {
            Ok(EdgeTables {
                delay: table(timing, &format!("cell_{}", edge.word()), units, &place)?,
                transition: table(timing, &format!("{}_transition", edge.word()), units, &place)?,
            })
        };

        // Own capacitance of the output, for each edge as OpenSTA takes it
        let own = |edge: Edge| -> Result<f64> {
            let name = format!("{}_capacitance", edge.word());
            let value = pin.simple(&name).or_else(|| pin.simple("capacitance"));
            match value.map(|value| value.text().parse::<f64>()) {
                None => Ok(0.0),
                Some(Ok(farads)) if farads >= 0.0 && farads.is_finite() => Ok(farads * units.capacitance),
                Some(_) => fail!("{cell} pin {output} has an unusable {name}"),
            }
        };
        Ok(DriverArc {
            cell: cell.to_string(),
            input: input.to_string(),
            output: output.to_string(),
            sense,
            rise: tables(Edge::Rise)?,
            fall: tables(Edge::Fall)?,
            own_capacitance: [own(Edge::Rise)?, own(Edge::Fall)?],
        })
    }

    /// The output pin's own capacitance for an output edge, which a three-state output's load
    /// index includes and OpenSTA adds to the net; zero where the library gives none.
    pub fn own_capacitance(&self, output_edge: Edge) -> f64 {
        match output_edge {
            Edge::Rise => self.own_capacitance[0],
            Edge::Fall => self.own_capacitance[1],
        }
    }

    pub fn tables(&self, output_edge: Edge) -> &EdgeTables {
        match output_edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }

    pub fn output_edge(&self, input_edge: Edge) -> Edge {
        match self.sense {
            Sense::PositiveUnate => input_edge,
            Sense::NegativeUnate => input_edge.opposite(),
        }
    }
}

// THRESHOLDS

/// Shares of the swing an edge has travelled at the lower slew, delay and upper slew thresholds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shares {
    pub lower: f64,
    pub delay: f64,
    pub upper: f64,
}

impl Shares {
    /// From the library's thresholds in percent of VDD, for an edge of that direction.
    pub fn new(edge: Edge, delay_pct: f64, slew_pct: (f64, f64)) -> Result<Shares> {
        let (low, high) = slew_pct;
        let shares = match edge {
            Edge::Rise => Shares { lower: low / 100.0, delay: delay_pct / 100.0, upper: high / 100.0 },
            Edge::Fall => {
                Shares { lower: 1.0 - high / 100.0, delay: 1.0 - delay_pct / 100.0, upper: 1.0 - low / 100.0 }
            }
        };
        if !(0.0 < shares.lower && shares.lower < shares.delay && shares.delay < shares.upper && shares.upper < 1.0) {
            fail!("thresholds of {delay_pct}% and {low}% to {high}% are not in order inside the swing");
        }
        Ok(shares)
    }
}

// RAMP THROUGH A RESISTANCE INTO ONE CAPACITOR

/// Share of the swing on a capacitor charged through a resistance of time constant `tau` from a
/// ramp that starts at `start` and reaches full swing after `duration`.
pub fn ramp_response(time: f64, start: f64, duration: f64, tau: f64) -> f64 {
    let s = time - start;
    if s <= 0.0 {
        return 0.0;
    }
    if tau <= 0.0 {
        return if duration <= 0.0 { 1.0 } else { (s / duration).min(1.0) };
    }
    if duration <= 0.0 {
        return 1.0 - (-s / tau).exp();
    }
    if s <= duration {
        (s - tau * (1.0 - (-s / tau).exp())) / duration
    } else {
        // Both exponents are negative here, so a ramp far longer than tau cannot overflow.
        1.0 - tau / duration * (((duration - s) / tau).exp() - (-s / tau).exp())
    }
}

/// Time the ramp response first reaches `share`, by bisection.
pub fn ramp_crossing(share: f64, start: f64, duration: f64, tau: f64) -> f64 {
    let mut low = start;
    let mut high = start + duration + tau.max(1e-18);
    while ramp_response(high, start, duration, tau) < share {
        high = start + 2.0 * (high - start);
    }
    while high - low > 1e-6 * CROSSING_RESOLUTION.max((high - start) * 1e-9) {
        let middle = 0.5 * (low + high);
        if ramp_response(middle, start, duration, tau) < share {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

// THEVENIN SOURCE

/// A saturated ramp behind a series resistance, with times counted from the input's delay
/// threshold crossing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Source {
    pub start: f64,
    pub duration: f64,
    pub resistance: f64,
}

impl Source {
    pub fn ramp(&self) -> crate::rc::Pwl {
        // A ramp of no duration is given 0.1 fs, because a response takes strictly increasing corners.
        saturated_ramp(self.start, self.duration.max(SHORTEST_RAMP), 0.0, 1.0)
    }
}

/// The ramp that, through `resistance` into `capacitance`, gives the library's `delay` and
/// `transition`. A resistance whose step response alone is slower than the transition is cut
/// to the one whose step response matches it, with a ramp of no duration.
pub fn fit_ramp(delay: f64, transition: f64, resistance: f64, capacitance: f64, shares: Shares) -> Result<Source> {
    if !(delay.is_finite() && transition.is_finite() && transition > 0.0 && capacitance > 0.0 && resistance >= 0.0) {
        fail!("cannot fit a ramp to a delay of {delay} s and a transition of {transition} s into {capacitance} F");
    }
    let step_span = ((1.0 - shares.lower) / (1.0 - shares.upper)).ln();
    let resistance = resistance.min(transition / (capacitance * step_span));
    let tau = resistance * capacitance;
    let span = |duration: f64| {
        ramp_crossing(shares.upper, 0.0, duration, tau) - ramp_crossing(shares.lower, 0.0, duration, tau)
    };

    let mut low = 0.0;
    let mut high = transition / (shares.upper - shares.lower) * 2.0 + tau;
    while span(high) < transition {
        high *= 2.0;
    }
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if span(middle) < transition {
            low = middle;
        } else {
            high = middle;
        }
        if high - low < 1e-6 * CROSSING_RESOLUTION {
            break;
        }
    }
    let duration = 0.5 * (low + high);
    let start = delay - ramp_crossing(shares.delay, 0.0, duration, tau);
    Ok(Source { start, duration, resistance })
}

/// The source whose ramp and resistance give the library's delay, transition and the slope of
/// delay with load at `capacitance`.
pub fn fit_source(tables: &EdgeTables, input_transition: f64, capacitance: f64, shares: Shares) -> Result<Source> {
    let delay = tables.delay.lookup(input_transition, capacitance)?;
    let transition = tables.transition.lookup(input_transition, capacitance)?;
    let slope = delay_slope(&tables.delay, input_transition, capacitance)?;
    if !(slope > 0.0) {
        fail!("the delay does not grow with load at {capacitance} F (slope {slope} s/F)");
    }

    // Model slope
    let model_slope = |resistance: f64| -> Result<f64> {
        let source = fit_ramp(delay, transition, resistance, capacitance, shares)?;
        let step = 1e-3 * capacitance;
        let late =
            source.start + ramp_crossing(shares.delay, 0.0, source.duration, source.resistance * (capacitance + step));
        let early =
            source.start + ramp_crossing(shares.delay, 0.0, source.duration, source.resistance * (capacitance - step));
        Ok((late - early) / (2.0 * step))
    };

    // Resistance: the first root up from a small one
    // The model's slope falls again close to the largest resistance, where the ramp shrinks
    // fast, so a slope there can have two roots; we take the lower one, scanning up to it.
    let step_span = ((1.0 - shares.lower) / (1.0 - shares.upper)).ln();
    let largest = transition / (capacitance * step_span);
    let steps = 60;
    let at = |k: usize| largest * 1e-4f64.powf(1.0 - k as f64 / steps as f64);
    if model_slope(at(0))? >= slope {
        fail!("no resistance above {} ohm gives a delay slope as small as {slope} s/F at {capacitance} F", at(0));
    }
    let Some(k) = (1..=steps).find(|&k| model_slope(at(k)).map(|value| value >= slope).unwrap_or(false)) else {
        return fit_ramp(delay, transition, largest, capacitance, shares);
    };
    let (mut low, mut high) = (at(k - 1), at(k));
    for _ in 0..100 {
        let middle = (low * high).sqrt();
        if model_slope(middle)? < slope {
            low = middle;
        } else {
            high = middle;
        }
        if high / low < 1.0 + 1e-9 {
            break;
        }
    }
    fit_ramp(delay, transition, (low * high).sqrt(), capacitance, shares)
}

/// d(delay)/d(load) at a point, by a central difference inside the load index.
pub fn delay_slope(delay: &Table, input_transition: f64, capacitance: f64) -> Result<f64> {
    let first = delay.index_2[0];
    let last = delay.index_2[delay.index_2.len() - 1];
    let step = (0.05 * capacitance).min(0.5 * (last - first));
    let low = (capacitance - step).max(first);
    let high = (capacitance + step).min(last);
    if !(high > low) {
        fail!("the load index is too narrow for a slope at {capacitance} F");
    }
    Ok((delay.lookup(input_transition, high)? - delay.lookup(input_transition, low)?) / (high - low))
}

// EFFECTIVE CAPACITANCE

/// One effective capacitance and the source fitted at it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Effective {
    pub capacitance: f64,
    pub source: Source,
    pub iterations: usize,
}

/// Which driver model times the net.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Model {
    /// One Ceff and its fitted resistance for the whole edge.
    One,
    /// A second Ceff and resistance for the tail past the delay threshold.
    Two,
    /// A current source tabulated against output voltage and time from the driver's own runs.
    Current,
}

impl Model {
    pub fn word(self) -> &'static str {
        match self {
            Model::One => "one Ceff",
            Model::Two => "two Ceff",
            Model::Current => "current source",
        }
    }
}

/// The driver model of one edge into a net whose pi model is `pi`.
#[derive(Debug, Clone, PartialEq)]
pub struct Drive {
    pub model: Model,
    pub head: Effective,
    pub tail: Option<Effective>,
    /// Driver pin delay and transition from the tables at the head's Ceff.
    pub delay: f64,
    pub transition: f64,
}

/// Fixed point of `next` from `start`: Ceff settles when it moves by less than CEFF_TOLERANCE.
/// Secant steps on next(C) - C speed up a loop that plain iteration takes many rounds to settle.
pub fn settle(what: &str, start: f64, mut next: impl FnMut(f64) -> Result<f64>) -> Result<(f64, usize)> {
    let check = |value: f64| -> Result<f64> {
        if !(value.is_finite() && value > 0.0) {
            fail!("the {what} loop reached {value} F");
        }
        Ok(value)
    };
    let (mut before, mut before_next) = (start, check(next(start)?)?);
    let mut current = before_next;
    for iteration in 2..=MAX_ITERATIONS {
        if ((before_next - before) / before).abs() < CEFF_TOLERANCE {
            return Ok((before_next, iteration - 1));
        }
        let current_next = check(next(current)?)?;
        if ((current_next - current) / current).abs() < CEFF_TOLERANCE {
            return Ok((current_next, iteration));
        }
        let (gap, before_gap) = (current_next - current, before_next - before);
        let secant = current - gap * (current - before) / (gap - before_gap);
        let following = if secant.is_finite() && secant > 0.0 && gap != before_gap { secant } else { current_next };
        (before, before_next) = (current, current_next);
        current = following;
    }
    fail!("the {what} loop did not settle within {MAX_ITERATIONS} iterations (last {current} F from {start} F)")
}

/// Ceff by charge: the source fitted at Ceff must deliver into the reduced net, by the time it
/// brings Ceff to the delay threshold, the charge that Ceff then holds.
pub fn head_ceff(tables: &EdgeTables, input_transition: f64, load: &Network, shares: Shares) -> Result<Effective> {
    let network = load;
    let total = load.total_capacitance();
    let (capacitance, iterations) = settle("Ceff", total, |capacitance| {
        let source = fit_source(tables, input_transition, capacitance, shares)?;
        let crossed = source.start + ramp_crossing(shares.delay, 0.0, source.duration, source.resistance * capacitance);
        let response = network.modes(source.resistance)?.response(&source.ramp(), None)?;
        Ok(response.charge(crossed) / shares.delay)
    })?;
    Ok(Effective { capacitance, source: fit_source(tables, input_transition, capacitance, shares)?, iterations })
}

/// The tail's Ceff: the tail source, aligned to cross the delay threshold with the head, must
/// deliver into the pi load between the delay and the upper slew threshold the charge that the
/// tail Ceff takes between them. The pi load carries the head's charge at the hand-over.
pub fn tail_ceff(
    tables: &EdgeTables,
    input_transition: f64,
    load: &Network,
    head: &Effective,
    shares: Shares,
) -> Result<Effective> {
    let network = load;
    let head_tau = head.source.resistance * head.capacitance;
    let handover = head.source.start + ramp_crossing(shares.delay, 0.0, head.source.duration, head_tau);
    let head_response = network.modes(head.source.resistance)?.response(&head.source.ramp(), None)?;
    let at_handover = head_response.voltages(handover);
    let held = head_response.charge(handover);

    let (capacitance, iterations) = settle("tail Ceff", head.capacitance, |capacitance| {
        let source = aligned(fit_source(tables, input_transition, capacitance, shares)?, capacitance, handover, shares);
        let tau = source.resistance * capacitance;
        let upper = source.start + ramp_crossing(shares.upper, 0.0, source.duration, tau);
        let response =
            network.modes(source.resistance)?.response(&source.ramp(), Some((handover, at_handover.clone())))?;
        Ok((response.charge(upper) - held) / (shares.upper - shares.delay))
    })?;
    let source = aligned(fit_source(tables, input_transition, capacitance, shares)?, capacitance, handover, shares);
    Ok(Effective { capacitance, source, iterations })
}

/// The source moved in time so that it brings `capacitance` to the delay threshold at `at`.
fn aligned(source: Source, capacitance: f64, at: f64, shares: Shares) -> Source {
    let crossed = ramp_crossing(shares.delay, 0.0, source.duration, source.resistance * capacitance);
    Source { start: at - crossed, ..source }
}

pub fn drive(
    model: Model,
    tables: &EdgeTables,
    input_transition: f64,
    load: &Network,
    shares: Shares,
) -> Result<Drive> {
    let head = head_ceff(tables, input_transition, load, shares).context(|| "head Ceff".to_string())?;
    let tail = match model {
        Model::One => None,
        Model::Two => {
            Some(tail_ceff(tables, input_transition, load, &head, shares).context(|| "tail Ceff".to_string())?)
        }
        Model::Current => fail!("the current source model has no ramp sources"),
    };
    Ok(Drive {
        model,
        delay: tables.delay.lookup(input_transition, head.capacitance)?,
        transition: tables.transition.lookup(input_transition, head.capacitance)?,
        head,
        tail,
    })
}

// NET WAVEFORM

/// The driver model's waveform on every node of a network: the head source, and from the
/// driver pin's delay threshold crossing the tail source, if any.
pub struct Waveform {
    head: Response,
    tail: Option<(f64, Response)>,
}

impl Waveform {
    pub fn new(network: &Network, drive: &Drive, shares: Shares) -> Result<Waveform> {
        let head_modes: Modes = network.modes(drive.head.source.resistance)?;
        let head = head_modes.response(&drive.head.source.ramp(), None)?;
        let tail = match &drive.tail {
            None => None,
            Some(tail) => {
                let driver = network.driver();
                let handover =
                    head.crossing(driver, shares.delay, true, f64::NEG_INFINITY.max(drive.head.source.start))?;
                let state = head.voltages(handover);
                let response =
                    network.modes(tail.source.resistance)?.response(&tail.source.ramp(), Some((handover, state)))?;
                Some((handover, response))
            }
        };
        Ok(Waveform { head, tail })
    }

    pub fn voltage(&self, node: usize, time: f64) -> f64 {
        match &self.tail {
            Some((handover, tail)) if time >= *handover => tail.voltage(node, time),
            _ => self.head.voltage(node, time),
        }
    }

    /// First time after `from` at which the node reaches `share`, which it must reach by `until`.
    pub fn crossing(&self, node: usize, share: f64, from: f64, until: f64) -> Result<f64> {
        let steps = 20_000;
        let step = (until - from) / steps as f64;
        let mut previous = from;
        if self.voltage(node, from) >= share {
            fail!("node {node} is already past {share} of the swing at {from} s");
        }
        for k in 1..=steps {
            let time = from + step * k as f64;
            if self.voltage(node, time) >= share {
                let (mut low, mut high) = (previous, time);
                while high - low > CROSSING_RESOLUTION {
                    let middle = 0.5 * (low + high);
                    if self.voltage(node, middle) >= share {
                        high = middle;
                    } else {
                        low = middle;
                    }
                }
                return Ok(0.5 * (low + high));
            }
            previous = time;
        }
        fail!("node {node} does not reach {share} of the swing by {until} s")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn shares() -> Shares {
        Shares::new(Edge::Rise, 50.0, (20.0, 80.0)).unwrap()
    }

    #[test]
    fn a_ramp_into_a_capacitor_follows_its_closed_form() {
        // 100 ps ramp through 1 kohm into 20 fF: tau 20 ps. At 50 ps: (50 - 20 (1 - e^-2.5)) / 100.
        let value = ramp_response(50e-12, 0.0, 100e-12, 20e-12);
        assert!((value - (50.0 - 20.0 * (1.0 - (-2.5f64).exp())) / 100.0).abs() < 1e-12, "{value}");
        // After the ramp: 1 - (tau / T)(e^(T/tau) - 1) e^(-t/tau) at 150 ps.
        let after = ramp_response(150e-12, 0.0, 100e-12, 20e-12);
        let hand = 1.0 - 0.2 * ((5.0f64).exp() - 1.0) * (-7.5f64).exp();
        assert!((after - hand).abs() < 1e-12, "{after} {hand}");
        // A step gives 1 - e^(-t/tau): the 50% crossing is tau ln 2.
        assert!((ramp_crossing(0.5, 0.0, 0.0, 20e-12) - 20e-12 * 2f64.ln()).abs() < 1e-17);
    }

    #[test]
    fn falling_shares_mirror_the_thresholds() {
        let fall = Shares::new(Edge::Fall, 50.0, (20.0, 80.0)).unwrap();
        assert_eq!((fall.lower, fall.delay, fall.upper), (0.19999999999999996, 0.5, 0.8));
        assert!(Shares::new(Edge::Rise, 90.0, (20.0, 80.0)).is_err());
    }

    #[test]
    fn a_fitted_ramp_gives_back_its_delay_and_transition() {
        let source = fit_ramp(80e-12, 60e-12, 1e3, 20e-15, shares()).unwrap();
        let tau = source.resistance * 20e-15;
        let delay = source.start + ramp_crossing(0.5, 0.0, source.duration, tau);
        let transition = ramp_crossing(0.8, 0.0, source.duration, tau) - ramp_crossing(0.2, 0.0, source.duration, tau);
        assert!((delay - 80e-12).abs() < 1e-16, "{delay}");
        assert!((transition - 60e-12).abs() < 1e-16, "{transition}");
        // A step through 1 kohm into 20 fF already takes tau ln 4 = 27.7 ps; a 10 ps transition
        // cuts the resistance to 10 ps / (20 fF ln 4) with no ramp.
        let cut = fit_ramp(30e-12, 10e-12, 1e3, 20e-15, shares()).unwrap();
        assert!((cut.resistance - 10e-12 / (20e-15 * 4f64.ln())).abs() < 1e-6, "{}", cut.resistance);
        let tau = cut.resistance * 20e-15;
        let span = ramp_crossing(0.8, 0.0, cut.duration, tau) - ramp_crossing(0.2, 0.0, cut.duration, tau);
        assert!((span - 10e-12).abs() < 1e-15, "{span}");
    }

    #[test]
    fn a_fitted_source_follows_a_resistive_table() {
        // A table made by a 2 kohm source with a 50 ps ramp: delay 25 ps + 2k C (about, for
        // tau well below the ramp), so the fitted resistance lies near 2 kohm.
        let loads = vec![1e-15, 5e-15, 20e-15, 50e-15];
        let transitions = vec![10e-12, 100e-12];
        let delay_of = |load: f64| 10e-12 + ramp_crossing(0.5, 0.0, 50e-12, 2e3 * load);
        let slew_of =
            |load: f64| ramp_crossing(0.8, 0.0, 50e-12, 2e3 * load) - ramp_crossing(0.2, 0.0, 50e-12, 2e3 * load);
        let row = |f: &dyn Fn(f64) -> f64| loads.iter().map(|&load| f(load)).collect::<Vec<f64>>();
        let tables = EdgeTables {
            delay: Table::new(transitions.clone(), loads.clone(), vec![row(&delay_of), row(&delay_of)]).unwrap(),
            transition: Table::new(transitions.clone(), loads.clone(), vec![row(&slew_of), row(&slew_of)]).unwrap(),
        };
        let source = fit_source(&tables, 50e-12, 5e-15, shares()).unwrap();
        assert!((source.resistance - 2e3).abs() < 200.0, "{}", source.resistance);
        assert!((source.duration - 50e-12).abs() < 5e-12, "{}", source.duration);
    }
}
