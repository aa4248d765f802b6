use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::error::{Context, Result};
use crate::fail;
use crate::liberty::parser::Group;
use crate::nets::evaluate::Library;
use crate::nets::generate::{cell_group, max_capacitance, max_transition, pin_group, Builder, Jitter};
use crate::paths::case::{side_port, PathCase, Receiver, Stage, INPUT, OUTPUT};
use crate::spef::{self, Connection, Direction, Net, Spef};

// CELLS

/// Input and output pins of a library cell, in the library's order.
pub struct Pins {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
}

pub fn pins(library: &Group, cell: &str) -> Result<Pins> {
    let group = cell_group(library, cell)?;
    let mut found = Pins { inputs: Vec::new(), outputs: Vec::new() };
    for pin in group.groups("pin") {
        let Some(name) = pin.args.first() else {
            fail!("{cell} has a pin group without a name");
        };
        match pin.simple("direction").map(|value| value.text()) {
            Some("input") => found.inputs.push(name.clone()),
            Some("output") => found.outputs.push(name.clone()),
            other => fail!("{cell} pin {name} has direction {other:?}"),
        }
    }
    if found.inputs.is_empty() || found.outputs.is_empty() {
        fail!("{cell} needs an input and an output pin");
    }
    Ok(found)
}

/// Every side state of the other inputs under which `input` moves `output`, counting the
/// other inputs in binary with the first in name order as the highest bit. A three-state
/// output must be enabled in both levels of the input.
pub fn side_states(library: &Group, cell: &str, input: &str, output: &str) -> Result<Vec<BTreeMap<String, bool>>> {
    let pin = pin_group(library, cell, output)?;
    let Some(function) = pin.simple("function").map(|value| value.text().to_string()) else {
        fail!("{cell} pin {output} has no function");
    };
    let three_state = pin.simple("three_state").map(|value| value.text().to_string());
    let mut others = pins(library, cell)?.inputs;
    if !others.iter().any(|name| name == input) {
        fail!("{cell} has no input {input}");
    }
    others.retain(|name| name != input);
    others.sort();

    let evaluate = crate::benches::disable::evaluate;
    let mut states = Vec::new();
    for code in 0..1u32 << others.len() {
        let mut levels: BTreeMap<String, bool> = others
            .iter()
            .enumerate()
            .map(|(bit, name)| (name.clone(), code >> (others.len() - 1 - bit) & 1 == 1))
            .collect();
        let side = levels.clone();
        let mut values = Vec::new();
        let mut enabled = true;
        for level in [false, true] {
            levels.insert(input.to_string(), level);
            values.push(evaluate(&function, &levels).context(|| format!("{cell} pin {output}"))?);
            if let Some(expression) = &three_state {
                enabled &= !evaluate(expression, &levels).context(|| format!("{cell} pin {output}"))?;
            }
        }
        if enabled && values[0] != values[1] {
            states.push(side);
        }
    }
    if states.is_empty() {
        fail!("no side state of {cell} lets {input} move {output}");
    }
    Ok(states)
}

// PLANS

/// How a net joins its driver to its loads, the on-path load first.
#[derive(Debug, Clone, Copy)]
pub enum Shape {
    /// Every load joined to the driver by `ohms`, the wire's capacitance spread evenly over
    /// the driver and the loads.
    Star { ohms: f64, farads: f64 },
    /// A line of equal segments to the on-path load, the other loads tapped at evenly spaced
    /// inner nodes.
    Line { segments: usize, ohms: f64, farads: f64 },
    /// A trunk of two segments holding 40% of the wire, then a branch of two segments to each load.
    Tree { ohms: f64, farads: f64 },
    /// A star whose wire holds 0.75 of its driver's max_capacitance.
    Heavy { ohms: f64 },
    /// A capacitor at the driver pin, then resistors in series to the on-path load, each with
    /// the capacitor at its far end.
    Ladder { driver: f64, segments: &'static [(f64, f64)] },
}

/// A load given as a share of a cell output's max_capacitance, or in farads.
#[derive(Debug, Clone, Copy)]
pub enum Load {
    Farads(f64),
    /// Share of the max_capacitance of the named cell's first output.
    Heavy(f64),
}

#[derive(Debug, Clone, Copy)]
pub enum InputTransition {
    Picoseconds(f64),
    /// Share of the library's last transition index.
    Axis(f64),
}

pub struct StagePlan {
    pub cell: &'static str,
    pub input: &'static str,
    pub output: &'static str,
    /// The net the stage drives.
    pub net: Shape,
    /// Off-path receivers on that net: cell, pin and the load on their outputs.
    pub fanout: &'static [(&'static str, &'static str, Option<Load>)],
}

pub struct PathPlan {
    pub name: &'static str,
    pub input: InputTransition,
    pub input_net: Shape,
    pub stages: [StagePlan; 3],
    /// The output port's load.
    pub load: Load,
    pub about: &'static str,
}

const INV_1: &str = "sky130_fd_sc_hd__inv_1";
const BUF_8: &str = "sky130_fd_sc_hd__buf_8";
const NAND2_1: &str = "sky130_fd_sc_hd__nand2_1";
const MUX2I_1: &str = "sky130_fd_sc_hd__mux2i_1";
const A2BB2O_2: &str = "sky130_fd_sc_hd__a2bb2o_2";
const O311AI_1: &str = "sky130_fd_sc_hd__o311ai_1";
const FA_1: &str = "sky130_fd_sc_hd__fa_1";
const EBUFN_2: &str = "sky130_fd_sc_hd__ebufn_2";

/// Share of a max_capacitance that a heavily loaded output carries.
pub const HEAVY: f64 = 0.75;
/// Share of the last transition index that a slow input takes.
pub const SLOW: f64 = 0.6;
/// Share of the last transition index that an ordinary input takes.
pub const ORDINARY: f64 = 0.05;

const SHORT: Shape = Shape::Star { ohms: 5.0, farads: 0.5e-15 };
const STUB: Shape = Shape::Star { ohms: 5.0, farads: 0.2e-15 };
const SPLIT: Shape = Shape::Ladder { driver: 10e-15, segments: &[(3e3, 0.5e-15), (3e3, 40e-15)] };
const FOUR_KILOHMS: Shape =
    Shape::Ladder { driver: 2e-15, segments: &[(1e3, 1e-15), (1e3, 1e-15), (1e3, 1e-15), (1e3, 40e-15)] };
/// Next to no wire: the loads are the receivers' pins. The 10 aF stay because OpenSTA's
/// dmp_ceff_two_pole finds no path through a net without capacitance.
const BARE: Shape = Shape::Star { ohms: 5.0, farads: 0.01e-15 };
const LIGHT: Option<Load> = Some(Load::Farads(0.1e-15));

pub const PLANS: [PathPlan; 14] = [
    PathPlan {
        name: "fo4_inv",
        input: InputTransition::Axis(ORDINARY),
        input_net: STUB,
        stages: [
            StagePlan {
                cell: INV_1,
                input: "A",
                output: "Y",
                net: Shape::Star { ohms: 5.0, farads: 1e-15 },
                fanout: &[(INV_1, "A", None), (INV_1, "A", None), (INV_1, "A", None)],
            },
            StagePlan {
                cell: INV_1,
                input: "A",
                output: "Y",
                net: Shape::Star { ohms: 5.0, farads: 1e-15 },
                fanout: &[(INV_1, "A", None), (INV_1, "A", None), (INV_1, "A", None)],
            },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: SHORT, fanout: &[] },
        ],
        load: Load::Farads(7e-15),
        about: "inv_1 stages each driving four inv_1 inputs on a nearly lumped net",
    },
    PathPlan {
        name: "ebufn_light",
        input: InputTransition::Picoseconds(100.0),
        input_net: STUB,
        stages: [
            StagePlan {
                cell: INV_1,
                input: "A",
                output: "Y",
                net: Shape::Star { ohms: 5.0, farads: 0.4e-15 },
                fanout: &[],
            },
            StagePlan { cell: EBUFN_2, input: "A", output: "Z", net: SHORT, fanout: &[] },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: STUB, fanout: &[] },
        ],
        load: Load::Farads(2e-15),
        about: "ebufn_2 enabled with 0.5 fF of wire and one inv_1 input on Z, the case of design review R1",
    },
    PathPlan {
        name: "shielded_buf_8",
        input: InputTransition::Axis(ORDINARY),
        input_net: STUB,
        stages: [
            StagePlan {
                cell: BUF_8,
                input: "A",
                output: "X",
                net: Shape::Line { segments: 10, ohms: 5e3, farads: 40e-15 },
                fanout: &[(BUF_8, "A", None), (BUF_8, "A", None)],
            },
            StagePlan {
                cell: NAND2_1,
                input: "A",
                output: "Y",
                net: Shape::Star { ohms: 5.0, farads: 1e-15 },
                fanout: &[],
            },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: SHORT, fanout: &[] },
        ],
        load: Load::Farads(5e-15),
        about: "buf_8 into a line of 5 kohm and 40 fF with two more buf_8 inputs tapped along it",
    },
    PathPlan {
        name: "heavy_o311ai_1",
        input: InputTransition::Axis(ORDINARY),
        input_net: STUB,
        stages: [
            StagePlan {
                cell: NAND2_1,
                input: "B",
                output: "Y",
                net: Shape::Star { ohms: 5.0, farads: 2e-15 },
                fanout: &[],
            },
            StagePlan {
                cell: O311AI_1,
                input: "A1",
                output: "Y",
                net: Shape::Line { segments: 4, ohms: 1e3, farads: 15e-15 },
                fanout: &[(INV_1, "A", Some(Load::Heavy(HEAVY)))],
            },
            StagePlan { cell: BUF_8, input: "A", output: "X", net: Shape::Star { ohms: 5.0, farads: 2e-15 }, fanout: &[] },
        ],
        load: Load::Heavy(HEAVY),
        about: "o311ai_1 into a line whose off-path inv_1 drives 0.75 of its max_capacitance, and buf_8 into 0.75 of its own",
    },
    PathPlan {
        name: "mux_select",
        input: InputTransition::Axis(ORDINARY),
        input_net: STUB,
        stages: [
            StagePlan {
                cell: MUX2I_1,
                input: "A0",
                output: "Y",
                net: Shape::Tree { ohms: 2e3, farads: 20e-15 },
                fanout: &[(NAND2_1, "A", None), (NAND2_1, "A", None)],
            },
            StagePlan {
                cell: MUX2I_1,
                input: "S",
                output: "Y",
                net: Shape::Star { ohms: 5.0, farads: 1e-15 },
                fanout: &[],
            },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: SHORT, fanout: &[] },
        ],
        load: Load::Farads(3e-15),
        about: "mux2i_1 into a tree of three loads, then a mux2i_1 select input, which has both senses",
    },
    PathPlan {
        name: "adder",
        input: InputTransition::Axis(ORDINARY),
        input_net: STUB,
        stages: [
            StagePlan {
                cell: FA_1,
                input: "A",
                output: "COUT",
                net: Shape::Line { segments: 3, ohms: 300.0, farads: 8e-15 },
                fanout: &[],
            },
            StagePlan {
                cell: FA_1,
                input: "CIN",
                output: "SUM",
                net: Shape::Star { ohms: 5.0, farads: 1e-15 },
                fanout: &[(INV_1, "A", None)],
            },
            StagePlan { cell: NAND2_1, input: "A", output: "Y", net: SHORT, fanout: &[] },
        ],
        load: Load::Farads(3e-15),
        about: "fa_1 carry into the sum input of a second fa_1, whose sum has both senses",
    },
    PathPlan {
        name: "slow_a2bb2o_2",
        input: InputTransition::Axis(SLOW),
        input_net: STUB,
        stages: [
            StagePlan {
                cell: A2BB2O_2,
                input: "A1_N",
                output: "X",
                net: Shape::Tree { ohms: 1e3, farads: 12e-15 },
                fanout: &[(INV_1, "A", None), (INV_1, "A", None), (INV_1, "A", None)],
            },
            StagePlan {
                cell: INV_1,
                input: "A",
                output: "Y",
                net: Shape::Star { ohms: 5.0, farads: 1e-15 },
                fanout: &[],
            },
            StagePlan { cell: O311AI_1, input: "A1", output: "Y", net: SHORT, fanout: &[] },
        ],
        load: Load::Farads(3e-15),
        about: "an input near the slow end of the transition axis into a2bb2o_2 and a tree of four loads",
    },
    PathPlan {
        name: "slow_heavy_inv_1",
        input: InputTransition::Axis(SLOW),
        input_net: STUB,
        stages: [
            StagePlan {
                cell: INV_1,
                input: "A",
                output: "Y",
                net: Shape::Star { ohms: 5.0, farads: 1e-15 },
                fanout: &[],
            },
            StagePlan {
                cell: INV_1,
                input: "A",
                output: "Y",
                net: Shape::Heavy { ohms: 5.0 },
                fanout: &[],
            },
            StagePlan { cell: MUX2I_1, input: "A1", output: "Y", net: SHORT, fanout: &[] },
        ],
        load: Load::Farads(3e-15),
        about: "a slow input into inv_1 whose receiver, a second inv_1, drives 0.75 of its max_capacitance",
    },
    PathPlan {
        name: "resistive_buf_8",
        input: InputTransition::Picoseconds(100.0),
        input_net: STUB,
        stages: [
            StagePlan { cell: BUF_8, input: "A", output: "X", net: SPLIT, fanout: &[] },
            StagePlan { cell: NAND2_1, input: "A", output: "Y", net: SPLIT, fanout: &[] },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: SPLIT, fanout: &[] },
        ],
        load: Load::Farads(0.0),
        about: "10 fF at each driver pin, then 3 kohm to 0.5 fF and 3 kohm to 40 fF at the receiver, after every stage",
    },
    PathPlan {
        name: "resistive_inv_1",
        input: InputTransition::Picoseconds(50.0),
        input_net: STUB,
        stages: [
            StagePlan { cell: INV_1, input: "A", output: "Y", net: FOUR_KILOHMS, fanout: &[] },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: FOUR_KILOHMS, fanout: &[] },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: FOUR_KILOHMS, fanout: &[] },
        ],
        load: Load::Farads(0.0),
        about: "2 fF at each driver pin, then four segments of 1 kohm to 1, 1, 1 and 40 fF, after every stage",
    },
    PathPlan {
        name: "receivers_nand2_1",
        input: InputTransition::Picoseconds(100.0),
        input_net: BARE,
        stages: [
            StagePlan { cell: NAND2_1, input: "A", output: "Y", net: BARE, fanout: &[] },
            StagePlan { cell: NAND2_1, input: "A", output: "Y", net: BARE, fanout: &[] },
            StagePlan { cell: NAND2_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", LIGHT)] },
        ],
        load: Load::Farads(0.0),
        about: "nand2_1 stages on nets of 10 aF of wire, the path ending on one inv_1 input that drives 0.1 fF",
    },
    PathPlan {
        name: "receivers_fanout_nand2_1",
        input: InputTransition::Picoseconds(50.0),
        input_net: BARE,
        stages: [
            StagePlan { cell: NAND2_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", LIGHT)] },
            StagePlan { cell: NAND2_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", LIGHT)] },
            StagePlan {
                cell: NAND2_1,
                input: "A",
                output: "Y",
                net: BARE,
                fanout: &[(INV_1, "A", LIGHT), (INV_1, "A", LIGHT)],
            },
        ],
        load: Load::Farads(0.0),
        about: "nand2_1 stages on nets of 10 aF of wire, each driving one more inv_1 input and the last two, \
                every inv_1 driving 0.1 fF, the path ending on those inputs",
    },
    PathPlan {
        name: "receivers_four_inv_1",
        input: InputTransition::Picoseconds(20.0),
        input_net: BARE,
        stages: [
            StagePlan { cell: INV_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", LIGHT); 3] },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", LIGHT); 3] },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", LIGHT); 4] },
        ],
        load: Load::Farads(0.0),
        about: "inv_1 stages on nets of 10 aF of wire, each driving four inv_1 inputs that drive 0.1 fF each, \
                the path ending on those inputs",
    },
    PathPlan {
        name: "receivers_six_inv_1",
        input: InputTransition::Picoseconds(50.0),
        input_net: BARE,
        stages: [
            StagePlan { cell: INV_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", None); 5] },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", None); 5] },
            StagePlan { cell: INV_1, input: "A", output: "Y", net: BARE, fanout: &[(INV_1, "A", None); 6] },
        ],
        load: Load::Farads(0.0),
        about: "inv_1 stages on nets of 10 aF of wire, each driving six inv_1 inputs whose outputs carry the \
                idle 1 fF, the path ending on those inputs",
    },
];

fn load_farads(load: Load, library: &Library, cell: &str, output: &str) -> Result<f64> {
    match load {
        Load::Farads(farads) => Ok(farads),
        Load::Heavy(share) => Ok(share * max_capacitance(&library.group, &library.units, cell, output)?),
    }
}

// CASES

/// Farads in fF, rounded to the attofarad that the SDC keeps.
fn attofarads(farads: f64) -> f64 {
    (farads * 1e18).round() / 1e3
}

/// One generated case with its files' texts.
pub struct Generated {
    pub case: PathCase,
    pub spef: Spef,
    pub verilog: String,
    pub sdc: String,
    pub about: String,
}

/// Every plan's case at a corner.
pub fn cases(corner: &str, library: &Library) -> Result<Vec<Generated>> {
    PLANS.iter().map(|plan| case(plan, corner, library).context(|| format!("path plan {}", plan.name))).collect()
}

pub fn case(plan: &PathPlan, corner: &str, library: &Library) -> Result<Generated> {
    let transition_ps = match plan.input {
        InputTransition::Picoseconds(value) => value,
        InputTransition::Axis(share) => (share * max_transition(library)? * 1e12).round(),
    };
    let last = &plan.stages[plan.stages.len() - 1];
    let load = load_farads(plan.load, library, last.cell, last.output)?;

    let mut stages = Vec::new();
    let mut receivers = Vec::new();
    for (number, stage) in plan.stages.iter().enumerate() {
        let instance = format!("stage{}", number + 1);
        stages.push(Stage {
            cell: stage.cell.to_string(),
            instance,
            input: stage.input.to_string(),
            output: stage.output.to_string(),
            states: side_states(&library.group, stage.cell, stage.input, stage.output)?,
        });
        let net = if number + 1 == plan.stages.len() { OUTPUT.to_string() } else { format!("n{}", number + 1) };
        for (position, (cell, pin, fanout_load)) in stage.fanout.iter().enumerate() {
            let output = pins(&library.group, cell)?.outputs[0].clone();
            let side = side_states(&library.group, cell, pin, &output)?.remove(0);
            let load_ff = match fanout_load {
                Some(load) => Some(attofarads(load_farads(*load, library, cell, &output)?)),
                None => None,
            };
            receivers.push(Receiver {
                cell: cell.to_string(),
                instance: format!("fanout{}_{}", number + 1, position + 1),
                pin: pin.to_string(),
                net: net.clone(),
                side,
                load_ff,
            });
        }
    }
    let case = PathCase {
        name: plan.name.to_string(),
        corner: corner.to_string(),
        transition_ps,
        load_ff: attofarads(load),
        stages,
        receivers,
    };
    let text = toml::to_string(&case).map_err(|error| crate::error!("writing path case {}: {error}", case.name))?;
    let case = PathCase::parse(&text, plan.name)?;

    let spef = nets(plan, &case, library)?;
    let verilog = verilog(&case, library)?;
    let sdc = sdc(&case, library);
    Ok(Generated { case, spef, verilog, sdc, about: plan.about.to_string() })
}

// NETS

fn pin_node(instance: &str, pin: &str) -> String {
    format!("{instance}:{pin}")
}

fn lay_out(builder: &mut Builder, shape: Shape, driver: &str, loads: &[String]) -> Result<()> {
    let mut even = Jitter::none();
    match shape {
        Shape::Heavy { .. } => fail!("a heavy net is laid out as a star of its driver's share"),
        Shape::Star { ohms, farads } => {
            let share = farads / (loads.len() + 1) as f64;
            builder.capacitor(driver, share);
            for load in loads {
                builder.resistor(driver, load, ohms);
                builder.capacitor(load, share);
            }
        }
        Shape::Line { segments, ohms, farads } => {
            let (on_path, others) = loads.split_first().unwrap();
            let mut at = driver.to_string();
            let mut nodes = Vec::new();
            for segment in 0..segments {
                let next = if segment + 1 == segments { on_path.clone() } else { builder.inner() };
                builder.line(&at, &next, 1, ohms / segments as f64, farads / segments as f64, &mut even);
                nodes.push(next.clone());
                at = next;
            }
            // Taps at evenly spaced inner nodes, by a short stub each.
            for (number, load) in others.iter().enumerate() {
                let tap = &nodes[(number + 1) * segments / (others.len() + 1)];
                builder.resistor(tap, load, 5.0);
            }
        }
        Shape::Ladder { driver: near, segments } => {
            if loads.len() != 1 || segments.is_empty() {
                fail!(
                    "a ladder net holds one load and at least one segment, not {} and {}",
                    loads.len(),
                    segments.len()
                );
            }
            builder.capacitor(driver, near);
            let mut at = driver.to_string();
            for (number, (ohms, farads)) in segments.iter().enumerate() {
                let next = if number + 1 == segments.len() { loads[0].clone() } else { builder.inner() };
                builder.resistor(&at, &next, *ohms);
                builder.capacitor(&next, *farads);
                at = next;
            }
        }
        Shape::Tree { ohms, farads } => {
            let branch = builder.inner();
            builder.line(driver, &branch, 2, ohms * 0.4, farads * 0.4, &mut even);
            let share = 0.6 / loads.len() as f64;
            for load in loads {
                builder.line(&branch, load, 2, ohms * share, farads * share, &mut even);
            }
        }
    }
    Ok(())
}

/// The SPEF of a case: the path's nets as its plan lays them out, and a lumped net on every
/// other output, its receiver's load or the characterisation's idle load.
fn nets(plan: &PathPlan, case: &PathCase, library: &Library) -> Result<Spef> {
    let mut spef = Spef::new(&case.name);
    let path_nets = case.path_nets();

    for (number, name) in path_nets.iter().enumerate() {
        let mut connections = Vec::new();
        let driver = if number == 0 {
            connections.push(Connection { node: INPUT.to_string(), port: true, direction: Direction::Input });
            INPUT.to_string()
        } else {
            let stage = &case.stages[number - 1];
            let node = pin_node(&stage.instance, &stage.output);
            connections.push(Connection { node: node.clone(), port: false, direction: Direction::Output });
            node
        };
        let mut loads = Vec::new();
        if let Some(stage) = case.stages.get(number) {
            loads.push(pin_node(&stage.instance, &stage.input));
        } else {
            loads.push(OUTPUT.to_string());
        }
        loads.extend(case.receivers_on(name).iter().map(|receiver| pin_node(&receiver.instance, &receiver.pin)));
        for load in &loads {
            let port = load == OUTPUT;
            connections.push(Connection {
                node: load.clone(),
                port,
                direction: if port { Direction::Output } else { Direction::Input },
            });
        }

        let mut shape = if number == 0 { plan.input_net } else { plan.stages[number - 1].net };
        if let Shape::Heavy { ohms } = shape {
            let Some(stage) = number.checked_sub(1).map(|index| &case.stages[index]) else {
                fail!("the input port's net cannot be heavy");
            };
            let farads = HEAVY * max_capacitance(&library.group, &library.units, &stage.cell, &stage.output)?;
            shape = Shape::Star { ohms, farads };
        }
        let mut builder = Builder::open(name, connections);
        lay_out(&mut builder, shape, &driver, &loads)?;
        spef.nets.push(builder.finish());
    }

    // Other outputs
    let mut spare = Vec::new();
    for stage in &case.stages {
        for output in pins(&library.group, &stage.cell)?.outputs {
            if output != stage.output {
                spare.push((stage.instance.clone(), output, crate::bench::IDLE_LOAD));
            }
        }
    }
    for receiver in &case.receivers {
        let load = receiver.load_ff.map(|load| load * 1e-15).unwrap_or(crate::bench::IDLE_LOAD);
        for output in pins(&library.group, &receiver.cell)?.outputs {
            spare.push((receiver.instance.clone(), output, load));
        }
    }
    for (instance, output, farads) in spare {
        let node = pin_node(&instance, &output);
        spef.nets.push(Net {
            name: side_port(&instance, &output),
            total: farads,
            connections: vec![Connection { node: node.clone(), port: false, direction: Direction::Output }],
            capacitors: vec![spef::Capacitor { node, farads }],
            resistors: Vec::new(),
        });
    }
    Ok(spef)
}

// NETLIST AND CONSTRAINTS

/// An instance with the net on each of its pins.
pub struct Joined {
    pub cell: String,
    pub instance: String,
    /// (pin, net) in the library's order of the cell's pins.
    pub pins: Vec<(String, String)>,
}

/// Every instance of a case with its nets: a path net, a side port, or the net of an output of
/// its own.
pub fn connections(case: &PathCase, library: &Library) -> Result<Vec<Joined>> {
    let nets = case.path_nets();
    let mut instances = Vec::new();
    for (number, stage) in case.stages.iter().enumerate() {
        let pins = pins(&library.group, &stage.cell)?;
        let mut joined = Vec::new();
        for input in &pins.inputs {
            let net = if *input == stage.input { nets[number].clone() } else { side_port(&stage.instance, input) };
            joined.push((input.clone(), net));
        }
        for output in &pins.outputs {
            let net =
                if *output == stage.output { nets[number + 1].clone() } else { side_port(&stage.instance, output) };
            joined.push((output.clone(), net));
        }
        instances.push(Joined { cell: stage.cell.clone(), instance: stage.instance.clone(), pins: joined });
    }
    for receiver in &case.receivers {
        let pins = pins(&library.group, &receiver.cell)?;
        let mut joined = Vec::new();
        for input in &pins.inputs {
            let net = if *input == receiver.pin { receiver.net.clone() } else { side_port(&receiver.instance, input) };
            joined.push((input.clone(), net));
        }
        for output in &pins.outputs {
            joined.push((output.clone(), side_port(&receiver.instance, output)));
        }
        instances.push(Joined { cell: receiver.cell.clone(), instance: receiver.instance.clone(), pins: joined });
    }
    Ok(instances)
}

fn verilog(case: &PathCase, library: &Library) -> Result<String> {
    let instances = connections(case, library)?;
    let mut inputs = vec![INPUT.to_string()];
    inputs.extend(case.side_ports());
    let mut ports = inputs.clone();
    ports.push(OUTPUT.to_string());

    let mut text = format!("module {} ({});\n", case.name, ports.join(", "));
    for input in &inputs {
        text.push_str(&format!("    input {input};\n"));
    }
    text.push_str(&format!("    output {OUTPUT};\n"));
    let mut wires: Vec<String> = case.path_nets()[1..case.stages.len()].to_vec();
    for joined in &instances {
        for (pin, net) in &joined.pins {
            if *net == side_port(&joined.instance, pin) && !inputs.contains(net) {
                wires.push(net.clone());
            }
        }
    }
    for wire in &wires {
        text.push_str(&format!("    wire {wire};\n"));
    }
    text.push('\n');
    for joined in &instances {
        let pins: Vec<String> = joined.pins.iter().map(|(pin, net)| format!(".{pin}({net})")).collect();
        text.push_str(&format!("    {} {} ({});\n", joined.cell, joined.instance, pins.join(", ")));
    }
    text.push_str("endmodule\n");
    Ok(text)
}

/// Input transition and output load in the library's units, to a millionth of a unit.
fn sdc(case: &PathCase, library: &Library) -> String {
    let plain = |value: f64| format!("{}", (value * 1e6).round() / 1e6);
    format!(
        "set_input_transition {} [get_ports {INPUT}]\nset_load {} [get_ports {OUTPUT}]\n",
        plain(case.transition_ps * 1e-12 / library.units.time),
        plain(case.load_ff * 1e-15 / library.units.capacitance),
    )
}

/// Writes a case's four files into `folder` and returns the case file.
pub fn write(folder: &Path, generated: &Generated, comments: &[String]) -> Result<PathBuf> {
    std::fs::create_dir_all(folder).context(|| format!("creating {}", folder.display()))?;
    let case_file = folder.join(format!("{}.toml", generated.case.name));
    let mut lines: Vec<String> = comments.to_vec();
    lines.push(generated.about.clone());
    let hash = |text: &str| -> String { lines.iter().map(|line| format!("# {line}\n")).collect::<String>() + text };
    let slash = |text: &str| -> String { lines.iter().map(|line| format!("// {line}\n")).collect::<String>() + text };
    let case_text =
        toml::to_string(&generated.case).map_err(|error| crate::error!("writing {}: {error}", generated.case.name))?;
    let files = [
        ("toml", hash(&case_text)),
        ("v", slash(&generated.verilog)),
        ("sdc", hash(&generated.sdc)),
        ("spef", spef::write(&generated.spef, &lines)),
    ];
    for (extension, text) in files {
        let path = case_file.with_extension(extension);
        std::fs::write(&path, text).context(|| format!("writing {}", path.display()))?;
    }
    Ok(case_file)
}
