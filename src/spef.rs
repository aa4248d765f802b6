use std::collections::BTreeSet;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{anychar, char, digit1, none_of, one_of, satisfy, space0, space1};
use nom::combinator::{eof, map_res, not, opt, recognize, rest, value};
use nom::multi::{many0_count, many1_count, separated_list1};
use nom::number::complete::double;
use nom::sequence::{delimited, pair, preceded, terminated, tuple};
use nom::IResult;

use crate::error::{Error, Result};
use crate::{error, fail};

// MODEL

#[derive(Debug, Clone, PartialEq)]
pub struct Spef {
    pub design: String,
    pub header: Header,
    pub nets: Vec<Net>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    /// The text of *SPEF, such as IEEE 1481-1998.
    pub standard: String,
    pub date: String,
    pub vendor: String,
    pub program: String,
    pub version: String,
    pub design_flow: Vec<String>,
    pub divider: char,
    pub delimiter: char,
    pub bus_open: char,
    pub bus_close: Option<char>,
    pub time_unit: Unit,
    pub capacitance_unit: Unit,
    pub resistance_unit: Unit,
    pub inductance_unit: Unit,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Unit {
    pub number: f64,
    pub word: UnitWord,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum UnitWord {
    Picoseconds,
    Nanoseconds,
    Femtofarads,
    Picofarads,
    Ohms,
    Kilohms,
    Henries,
    Millihenries,
    Microhenries,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    /// Farads.
    pub total: f64,
    pub connections: Vec<Connection>,
    pub capacitors: Vec<Capacitor>,
    pub resistors: Vec<Resistor>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Connection {
    /// INSTANCE:PIN for an instance pin, the port name for a port.
    pub node: String,
    /// Written as *P rather than *I.
    pub port: bool,
    pub direction: Direction,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Bidirectional,
}

/// A capacitor from the node to ground.
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub node: String,
    pub farads: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub from: String,
    pub to: String,
    pub ohms: f64,
}

impl UnitWord {
    pub fn text(self) -> &'static str {
        match self {
            UnitWord::Picoseconds => "PS",
            UnitWord::Nanoseconds => "NS",
            UnitWord::Femtofarads => "FF",
            UnitWord::Picofarads => "PF",
            UnitWord::Ohms => "OHM",
            UnitWord::Kilohms => "KOHM",
            UnitWord::Henries => "HENRY",
            UnitWord::Millihenries => "MH",
            UnitWord::Microhenries => "UH",
        }
    }

    /// The unit in seconds, farads, ohms or henries.
    pub fn si(self) -> f64 {
        match self {
            UnitWord::Picoseconds => 1e-12,
            UnitWord::Nanoseconds => 1e-9,
            UnitWord::Femtofarads => 1e-15,
            UnitWord::Picofarads => 1e-12,
            UnitWord::Ohms => 1.0,
            UnitWord::Kilohms => 1e3,
            UnitWord::Henries => 1.0,
            UnitWord::Millihenries => 1e-3,
            UnitWord::Microhenries => 1e-6,
        }
    }
}

impl Unit {
    /// One file unit in seconds, farads, ohms or henries.
    pub fn si(&self) -> f64 {
        self.number * self.word.si()
    }
}

impl Direction {
    fn letter(self) -> char {
        match self {
            Direction::Input => 'I',
            Direction::Output => 'O',
            Direction::Bidirectional => 'B',
        }
    }
}

impl Connection {
    /// An instance output or a design input port drives the net.
    pub fn drives(&self) -> bool {
        match self.direction {
            Direction::Output => !self.port,
            Direction::Input => self.port,
            Direction::Bidirectional => false,
        }
    }
}

impl Spef {
    pub fn new(design: &str) -> Spef {
        Spef {
            design: design.to_string(),
            header: Header {
                standard: "IEEE 1481-1998".to_string(),
                date: String::new(),
                vendor: String::new(),
                program: String::new(),
                version: String::new(),
                design_flow: vec!["NETLIST_TYPE_VERILOG".to_string()],
                divider: '/',
                delimiter: ':',
                bus_open: '[',
                bus_close: Some(']'),
                time_unit: Unit { number: 1.0, word: UnitWord::Picoseconds },
                capacitance_unit: Unit { number: 1.0, word: UnitWord::Femtofarads },
                resistance_unit: Unit { number: 1.0, word: UnitWord::Ohms },
                inductance_unit: Unit { number: 1.0, word: UnitWord::Henries },
            },
            nets: Vec::new(),
        }
    }

    pub fn net(&self, name: &str) -> Result<&Net> {
        match self.nets.iter().find(|net| net.name == name) {
            Some(net) => Ok(net),
            None => fail!("SPEF of design {} has no net {name}", self.design),
        }
    }
}

impl Net {
    /// The one instance output or input port on the net; none or two fail.
    pub fn driver(&self) -> Result<&Connection> {
        let drivers: Vec<&Connection> = self.connections.iter().filter(|connection| connection.drives()).collect();
        match drivers.as_slice() {
            [driver] => Ok(driver),
            [] => fail!(
                "net {} has no driver, neither an instance pin of direction O nor a port of direction I",
                self.name
            ),
            _ => {
                let nodes: Vec<&str> = drivers.iter().map(|driver| driver.node.as_str()).collect();
                fail!("net {} has {} drivers ({}) where one is expected", self.name, drivers.len(), nodes.join(", "))
            }
        }
    }

    /// Every connection that does not drive the net, bidirectional ones included.
    pub fn loads(&self) -> Vec<&Connection> {
        self.connections.iter().filter(|connection| !connection.drives()).collect()
    }
}

// WRITER

/// Writes the nets in the header's units. A comment line that does not begin with // is given one.
pub fn write(spef: &Spef, comments: &[String]) -> String {
    let mut text = String::new();
    let mut line = |content: String| {
        text.push_str(&content);
        text.push('\n');
    };

    // COMMENTS
    for comment in comments {
        for comment_line in comment.lines() {
            if comment_line.starts_with("//") {
                line(comment_line.to_string());
            } else {
                line(format!("// {comment_line}"));
            }
        }
    }

    // HEADER
    let header = &spef.header;
    line(format!("*SPEF \"{}\"", header.standard));
    line(format!("*DESIGN \"{}\"", spef.design));
    line(format!("*DATE \"{}\"", header.date));
    line(format!("*VENDOR \"{}\"", header.vendor));
    line(format!("*PROGRAM \"{}\"", header.program));
    line(format!("*VERSION \"{}\"", header.version));
    let flow: Vec<String> = header.design_flow.iter().map(|step| format!("\"{step}\"")).collect();
    line(format!("*DESIGN_FLOW {}", flow.join(" ")));
    line(format!("*DIVIDER {}", header.divider));
    line(format!("*DELIMITER {}", header.delimiter));
    match header.bus_close {
        Some(close) => line(format!("*BUS_DELIMITER {} {close}", header.bus_open)),
        None => line(format!("*BUS_DELIMITER {}", header.bus_open)),
    }
    for (keyword, unit) in [
        ("T_UNIT", header.time_unit),
        ("C_UNIT", header.capacitance_unit),
        ("R_UNIT", header.resistance_unit),
        ("L_UNIT", header.inductance_unit),
    ] {
        line(format!("*{keyword} {} {}", unit.number, unit.word.text()));
    }

    // NETS
    let farad = header.capacitance_unit.si();
    let ohm = header.resistance_unit.si();
    for net in &spef.nets {
        line(String::new());
        line(format!("*D_NET {} {}", net.name, spef_number(net.total / farad)));

        line("*CONN".to_string());
        for connection in &net.connections {
            let kind = if connection.port { 'P' } else { 'I' };
            line(format!("*{kind} {} {}", connection.node, connection.direction.letter()));
        }

        if !net.capacitors.is_empty() {
            line("*CAP".to_string());
            for (index, capacitor) in net.capacitors.iter().enumerate() {
                line(format!("{} {} {}", index + 1, capacitor.node, spef_number(capacitor.farads / farad)));
            }
        }

        if !net.resistors.is_empty() {
            line("*RES".to_string());
            for (index, resistor) in net.resistors.iter().enumerate() {
                line(format!("{} {} {} {}", index + 1, resistor.from, resistor.to, spef_number(resistor.ohms / ohm)));
            }
        }

        line("*END".to_string());
    }
    text
}

/// Twelve significant digits, in plain decimals where that stays short.
fn spef_number(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }

    // Round to twelve digits first, so that the shortest form of the result has at most twelve.
    let rounded: f64 = format!("{value:.11e}").parse().unwrap_or(value);
    let magnitude = rounded.abs();
    if (1e-6..1e12).contains(&magnitude) {
        format!("{rounded}")
    } else {
        format!("{rounded:e}")
    }
}

// READER

pub fn read(text: &str) -> Result<Spef> {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    let mut reader = Reader { lines: text.lines().collect(), ..Reader::default() };
    for number in 1..=reader.lines.len() {
        reader.line(number)?;
    }
    reader.finish()
}

#[derive(Default)]
struct Reader<'a> {
    lines: Vec<&'a str>,
    fields: HeaderFields,
    /// The design name and header, set at the first *D_NET.
    header: Option<(String, Header)>,
    nets: Vec<Net>,
    open: Option<OpenNet>,
}

#[derive(Default)]
struct HeaderFields {
    standard: Option<String>,
    design: Option<String>,
    date: Option<String>,
    vendor: Option<String>,
    program: Option<String>,
    version: Option<String>,
    design_flow: Option<Vec<String>>,
    divider: Option<char>,
    delimiter: Option<char>,
    bus: Option<(char, Option<char>)>,
    time_unit: Option<Unit>,
    capacitance_unit: Option<Unit>,
    resistance_unit: Option<Unit>,
    inductance_unit: Option<Unit>,
}

struct OpenNet {
    net: Net,
    line: usize,
    /// The total as written, in file units.
    written_total: f64,
    section: Section,
    capacitor_ids: BTreeSet<u64>,
    resistor_ids: BTreeSet<u64>,
    /// The sum of the *CAP entries as written, in file units.
    written_sum: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Section {
    Opened,
    Connections,
    Capacitors,
    Resistors,
}

#[derive(Debug, Clone, Copy)]
enum Quantity {
    Time,
    Capacitance,
    Resistance,
    Inductance,
}

const UNSUPPORTED: [&str; 14] = [
    "NAME_MAP",
    "PORTS",
    "PHYSICAL_PORTS",
    "POWER_NETS",
    "GROUND_NETS",
    "DEFINE",
    "PDEFINE",
    "VARIATION_PARAMETERS",
    "R_NET",
    "R_PNET",
    "D_PNET",
    "INDUC",
    "CELL",
    "DRIVER",
];

impl<'a> Reader<'a> {
    fn refuse(&self, number: usize, message: impl std::fmt::Display) -> Error {
        let line = self.lines.get(number - 1).map(|line| line.trim()).unwrap_or("");
        error!("SPEF line {number}: {message} ('{line}')")
    }

    fn line(&mut self, number: usize) -> Result<()> {
        let line = self.lines[number - 1];
        let (body, _) = space0::<_, nom::error::Error<&str>>(line).unwrap_or((line, ""));
        if end(body).is_ok() {
            return Ok(());
        }

        match keyword(body) {
            Ok((arguments, word)) => self.keyword(number, word, arguments),
            Err(_) if body.starts_with('*') => Err(self.refuse(number, "expected a keyword after '*'")),
            Err(_) => self.entry(number, body),
        }
    }

    fn keyword(&mut self, number: usize, word: &str, arguments: &str) -> Result<()> {
        match word {
            "SPEF" | "DESIGN" | "DATE" | "VENDOR" | "PROGRAM" | "VERSION" | "DESIGN_FLOW" | "DIVIDER" | "DELIMITER"
            | "BUS_DELIMITER" | "T_UNIT" | "C_UNIT" | "R_UNIT" | "L_UNIT" => self.header_line(number, word, arguments),
            "D_NET" => self.open_net(number, arguments),
            "CONN" | "CAP" | "RES" => self.section(number, word, arguments),
            "END" => self.close_net(number, arguments),
            "P" | "I" => self.connection(number, word == "P", arguments),
            _ if UNSUPPORTED.contains(&word) => Err(self.refuse(number, format!("*{word} is not supported"))),
            _ => Err(self.refuse(number, format!("unknown keyword *{word}"))),
        }
    }

    // HEADER LINES

    fn header_line(&mut self, number: usize, word: &str, arguments: &str) -> Result<()> {
        if self.header.is_some() {
            return Err(self.refuse(number, format!("*{word} comes after the first *D_NET")));
        }

        let given = match word {
            "SPEF" => self.text_field(number, word, arguments, |fields| &mut fields.standard)?,
            "DESIGN" => self.text_field(number, word, arguments, |fields| &mut fields.design)?,
            "DATE" => self.text_field(number, word, arguments, |fields| &mut fields.date)?,
            "VENDOR" => self.text_field(number, word, arguments, |fields| &mut fields.vendor)?,
            "PROGRAM" => self.text_field(number, word, arguments, |fields| &mut fields.program)?,
            "VERSION" => self.text_field(number, word, arguments, |fields| &mut fields.version)?,
            "DESIGN_FLOW" => {
                let flow = self.arguments(
                    number,
                    arguments,
                    preceded(space1, separated_list1(space1, quoted)),
                    "one or more quoted strings",
                )?;
                let flow = flow.into_iter().map(str::to_string).collect();
                self.fields.design_flow.replace(flow).is_some()
            }
            "DIVIDER" => {
                let divider = self.arguments(number, arguments, preceded(space1, one_of("./:|")), "one of . / : |")?;
                self.fields.divider.replace(divider).is_some()
            }
            "DELIMITER" => {
                let delimiter =
                    self.arguments(number, arguments, preceded(space1, one_of("./:|")), "one of . / : |")?;
                self.fields.delimiter.replace(delimiter).is_some()
            }
            "BUS_DELIMITER" => {
                let bus = self.arguments(
                    number,
                    arguments,
                    preceded(space1, pair(one_of("[{(<:."), opt(preceded(space0, one_of("]})>"))))),
                    "an opening bus character and its closing one",
                )?;
                if let (open, Some(close)) = bus {
                    if !matches!((open, close), ('[', ']') | ('{', '}') | ('(', ')') | ('<', '>')) {
                        return Err(self.refuse(number, format!("bus delimiters {open} and {close} do not match")));
                    }
                }
                self.fields.bus.replace(bus).is_some()
            }
            "T_UNIT" => self.unit_field(number, arguments, Quantity::Time)?,
            "C_UNIT" => self.unit_field(number, arguments, Quantity::Capacitance)?,
            "R_UNIT" => self.unit_field(number, arguments, Quantity::Resistance)?,
            _ => self.unit_field(number, arguments, Quantity::Inductance)?,
        };

        if given {
            return Err(self.refuse(number, format!("*{word} is given twice")));
        }
        Ok(())
    }

    /// Sets a quoted header field, returning whether it was set before.
    fn text_field(
        &mut self,
        number: usize,
        word: &str,
        arguments: &str,
        slot: impl FnOnce(&mut HeaderFields) -> &mut Option<String>,
    ) -> Result<bool> {
        let text =
            self.arguments(number, arguments, preceded(space1, quoted), &format!("a quoted string after *{word}"))?;
        Ok(slot(&mut self.fields).replace(text.to_string()).is_some())
    }

    fn unit_field(&mut self, number: usize, arguments: &str, quantity: Quantity) -> Result<bool> {
        let words: &[UnitWord] = match quantity {
            Quantity::Time => &[UnitWord::Picoseconds, UnitWord::Nanoseconds],
            Quantity::Capacitance => &[UnitWord::Femtofarads, UnitWord::Picofarads],
            Quantity::Resistance => &[UnitWord::Ohms, UnitWord::Kilohms],
            Quantity::Inductance => &[UnitWord::Henries, UnitWord::Millihenries, UnitWord::Microhenries],
        };
        let names: Vec<&str> = words.iter().map(|word| word.text()).collect();

        let parsed = terminated(
            pair(
                preceded(space1, double),
                preceded(space1, take_while1(|character: char| character.is_ascii_alphabetic())),
            ),
            end,
        )(arguments);
        let Ok((_, (scale, name))) = parsed else {
            return Err(self.refuse(number, format!("expected a positive number and one of {}", names.join(" "))));
        };
        let Some(word) = words.iter().find(|word| word.text() == name) else {
            return Err(self.refuse(number, format!("unit {name} is not one of {}", names.join(" "))));
        };
        if !(scale.is_finite() && scale > 0.0) {
            return Err(self.refuse(number, format!("unit number {scale} is not a positive finite number")));
        }

        let slot = match quantity {
            Quantity::Time => &mut self.fields.time_unit,
            Quantity::Capacitance => &mut self.fields.capacitance_unit,
            Quantity::Resistance => &mut self.fields.resistance_unit,
            Quantity::Inductance => &mut self.fields.inductance_unit,
        };
        Ok(slot.replace(Unit { number: scale, word: *word }).is_some())
    }

    fn complete_header(&mut self, number: usize) -> Result<()> {
        if self.header.is_some() {
            return Ok(());
        }

        let fields = std::mem::take(&mut self.fields);
        let missing = |keyword: &str| self.refuse(number, format!("the header has no *{keyword} before this line"));
        let bus = fields.bus.ok_or_else(|| missing("BUS_DELIMITER"))?;
        let header = Header {
            standard: fields.standard.ok_or_else(|| missing("SPEF"))?,
            date: fields.date.ok_or_else(|| missing("DATE"))?,
            vendor: fields.vendor.ok_or_else(|| missing("VENDOR"))?,
            program: fields.program.ok_or_else(|| missing("PROGRAM"))?,
            version: fields.version.ok_or_else(|| missing("VERSION"))?,
            design_flow: fields.design_flow.ok_or_else(|| missing("DESIGN_FLOW"))?,
            divider: fields.divider.ok_or_else(|| missing("DIVIDER"))?,
            delimiter: fields.delimiter.ok_or_else(|| missing("DELIMITER"))?,
            bus_open: bus.0,
            bus_close: bus.1,
            time_unit: fields.time_unit.ok_or_else(|| missing("T_UNIT"))?,
            capacitance_unit: fields.capacitance_unit.ok_or_else(|| missing("C_UNIT"))?,
            resistance_unit: fields.resistance_unit.ok_or_else(|| missing("R_UNIT"))?,
            inductance_unit: fields.inductance_unit.ok_or_else(|| missing("L_UNIT"))?,
        };
        let design = fields.design.ok_or_else(|| missing("DESIGN"))?;
        self.header = Some((design, header));
        Ok(())
    }

    fn units(&self) -> (char, f64, f64) {
        match &self.header {
            Some((_, header)) => (header.delimiter, header.capacitance_unit.si(), header.resistance_unit.si()),
            None => (':', 1.0, 1.0),
        }
    }

    // NET SECTIONS

    fn open_net(&mut self, number: usize, arguments: &str) -> Result<()> {
        if let Some(open) = &self.open {
            let message = format!("*D_NET begins while *D_NET {} of line {} has no *END", open.net.name, open.line);
            return Err(self.refuse(number, message));
        }
        self.complete_header(number)?;

        let (name, total) = self.arguments(
            number,
            arguments,
            pair(preceded(space1, node), preceded(space1, double)),
            "a net name and its total capacitance",
        )?;
        let written_total = self.quantity(number, "the total capacitance", total)?;
        if self.nets.iter().any(|net| net.name == name) {
            return Err(self.refuse(number, format!("net {name} is given twice")));
        }

        let (_, farad, _) = self.units();
        self.open = Some(OpenNet {
            net: Net {
                name: name.to_string(),
                total: written_total * farad,
                connections: Vec::new(),
                capacitors: Vec::new(),
                resistors: Vec::new(),
            },
            line: number,
            written_total,
            section: Section::Opened,
            capacitor_ids: BTreeSet::new(),
            resistor_ids: BTreeSet::new(),
            written_sum: 0.0,
        });
        Ok(())
    }

    fn section(&mut self, number: usize, word: &str, arguments: &str) -> Result<()> {
        self.arguments(number, arguments, space0, "nothing")?;

        let (next, allowed): (Section, &[Section]) = match word {
            "CONN" => (Section::Connections, &[Section::Opened]),
            "CAP" => (Section::Capacitors, &[Section::Connections]),
            _ => (Section::Resistors, &[Section::Connections, Section::Capacitors]),
        };
        let current = self.open.as_ref().map(|open| open.section);
        match current {
            Some(section) if allowed.contains(&section) => {
                if let Some(open) = &mut self.open {
                    open.section = next;
                }
                Ok(())
            }
            Some(_) => Err(self.refuse(number, format!("*{word} is out of order, the sections are *CONN, *CAP, *RES"))),
            None => Err(self.refuse(number, format!("*{word} outside a *D_NET"))),
        }
    }

    fn connection(&mut self, number: usize, port: bool, arguments: &str) -> Result<()> {
        let kind = if port { "*P" } else { "*I" };
        match self.open.as_ref().map(|open| open.section) {
            Some(Section::Connections) => {}
            _ => return Err(self.refuse(number, format!("{kind} outside a *CONN section"))),
        }

        let parsed = pair(preceded(space1, node), preceded(space1, direction))(arguments);
        let Ok((after, (name, direction))) = parsed else {
            return Err(self.refuse(number, format!("expected a node name and a direction I, O or B after {kind}")));
        };
        if end(after).is_err() {
            return match preceded(space1, keyword)(after) {
                Ok((_, word)) => Err(self.refuse(number, format!("*{word} in *CONN is not supported"))),
                Err(_) => {
                    Err(self.refuse(number, format!("expected the end of the line after the direction of {name}")))
                }
            };
        }

        let (delimiter, _, _) = self.units();
        if !port {
            let split = name.rsplit_once(delimiter);
            if !matches!(split, Some((instance, pin)) if !instance.is_empty() && !pin.is_empty()) {
                return Err(self.refuse(number, format!("instance pin {name} is not INSTANCE{delimiter}PIN")));
            }
        }

        let Some(open) = &mut self.open else {
            return Err(self.refuse(number, format!("{kind} outside a *D_NET")));
        };
        if open.net.connections.iter().any(|connection| connection.node == name) {
            return Err(self.refuse(number, format!("{name} is connected twice")));
        }
        open.net.connections.push(Connection { node: name.to_string(), port, direction });
        Ok(())
    }

    fn entry(&mut self, number: usize, body: &str) -> Result<()> {
        let section = self.open.as_ref().map(|open| open.section);
        match section {
            Some(Section::Capacitors) => self.capacitor(number, body),
            Some(Section::Resistors) => self.resistor(number, body),
            _ => Err(self.refuse(number, "expected a keyword, this entry stands outside *CAP and *RES")),
        }
    }

    fn capacitor(&mut self, number: usize, body: &str) -> Result<()> {
        let (id, node_name, written) =
            match terminated(tuple((id, preceded(space1, node), preceded(space1, double))), end)(body) {
                Ok((_, parsed)) => parsed,
                Err(_) => {
                    return match terminated(
                        tuple((id, preceded(space1, node), preceded(space1, node), preceded(space1, double))),
                        end,
                    )(body)
                    {
                        Ok((_, (_, first, second, _))) => Err(self.refuse(
                            number,
                            format!("the coupling capacitor between {first} and {second} is not supported"),
                        )),
                        Err(_) => Err(self.refuse(number, "expected a *CAP entry: id, node and capacitance")),
                    };
                }
            };
        let written = self.quantity(number, "the capacitance", written)?;
        self.known_node(number, node_name)?;

        let (_, farad, _) = self.units();
        let Some(open) = &mut self.open else {
            return Err(self.refuse(number, "a *CAP entry outside a *D_NET"));
        };
        if !open.capacitor_ids.insert(id) {
            return Err(self.refuse(number, format!("*CAP id {id} is given twice")));
        }
        open.written_sum += written;
        open.net.capacitors.push(Capacitor { node: node_name.to_string(), farads: written * farad });
        Ok(())
    }

    fn resistor(&mut self, number: usize, body: &str) -> Result<()> {
        let parsed = terminated(
            tuple((id, preceded(space1, node), preceded(space1, node), preceded(space1, double))),
            end,
        )(body);
        let Ok((_, (id, from, to, written))) = parsed else {
            return Err(self.refuse(number, "expected a *RES entry: id, two nodes and resistance"));
        };
        let written = self.quantity(number, "the resistance", written)?;
        self.known_node(number, from)?;
        self.known_node(number, to)?;
        if from == to {
            return Err(self.refuse(number, format!("the resistor joins {from} to itself")));
        }

        let (_, _, ohm) = self.units();
        let Some(open) = &mut self.open else {
            return Err(self.refuse(number, "a *RES entry outside a *D_NET"));
        };
        if !open.resistor_ids.insert(id) {
            return Err(self.refuse(number, format!("*RES id {id} is given twice")));
        }
        open.net.resistors.push(Resistor { from: from.to_string(), to: to.to_string(), ohms: written * ohm });
        Ok(())
    }

    /// A node is a connection of the net or one of its own internal nodes NET:NUMBER.
    fn known_node(&self, number: usize, name: &str) -> Result<()> {
        let (delimiter, _, _) = self.units();
        let Some(open) = &self.open else {
            return Err(self.refuse(number, format!("node {name} outside a *D_NET")));
        };
        if open.net.connections.iter().any(|connection| connection.node == name) {
            return Ok(());
        }
        match name.rsplit_once(delimiter) {
            Some((net, suffix))
                if net == open.net.name && !suffix.is_empty() && suffix.bytes().all(|byte| byte.is_ascii_digit()) =>
            {
                Ok(())
            }
            _ => Err(self.refuse(
                number,
                format!(
                    "node {name} is neither in the *CONN of net {} nor an internal node {}{delimiter}N",
                    open.net.name, open.net.name
                ),
            )),
        }
    }

    fn close_net(&mut self, number: usize, arguments: &str) -> Result<()> {
        self.arguments(number, arguments, space0, "nothing")?;
        let Some(open) = self.open.take() else {
            return Err(self.refuse(number, "*END outside a *D_NET"));
        };
        if open.section == Section::Opened {
            return Err(self.refuse(number, format!("*D_NET {} has no *CONN", open.net.name)));
        }

        if open.net.connections.iter().all(|connection| !connection.drives()) {
            let message = format!(
                "*D_NET {} has no driver in *CONN, neither an instance pin of direction O nor a port of direction I",
                open.net.name
            );
            return Err(self.refuse(open.line, message));
        }

        if (open.written_total - open.written_sum).abs() > 1e-3 * open.written_total {
            let (_, header) =
                self.header.as_ref().ok_or_else(|| self.refuse(open.line, "a *D_NET before the header"))?;
            let word = header.capacitance_unit.word.text();
            let message = format!(
                "*D_NET {} gives a total capacitance of {} {word}, but its *CAP entries sum to {} {word}, more than 0.1% apart",
                open.net.name,
                spef_number(open.written_total),
                spef_number(open.written_sum)
            );
            return Err(self.refuse(open.line, message));
        }

        self.nets.push(open.net);
        Ok(())
    }

    fn finish(mut self) -> Result<Spef> {
        if let Some(open) = &self.open {
            return Err(
                self.refuse(open.line, format!("*D_NET {} has no *END before the end of the text", open.net.name))
            );
        }
        if self.lines.is_empty() {
            fail!("the SPEF text is empty");
        }
        self.complete_header(self.lines.len())?;

        let Some((design, header)) = self.header else {
            fail!("the SPEF header was not read");
        };
        Ok(Spef { design, header, nets: self.nets })
    }

    // VALUES

    fn arguments<'t, T>(
        &self,
        number: usize,
        arguments: &'t str,
        parser: impl FnMut(&'t str) -> Parsed<'t, T>,
        expected: &str,
    ) -> Result<T> {
        match terminated(parser, end)(arguments) {
            Ok((_, parsed)) => Ok(parsed),
            Err(_) => Err(self.refuse(number, format!("expected {expected}"))),
        }
    }

    fn quantity(&self, number: usize, what: &str, value: f64) -> Result<f64> {
        if !value.is_finite() {
            return Err(self.refuse(number, format!("{what} {value} is not a finite number")));
        }
        if value < 0.0 {
            return Err(self.refuse(number, format!("{what} {value} is negative")));
        }
        Ok(value)
    }
}

// TOKENS

type Parsed<'a, T> = IResult<&'a str, T>;

/// Blanks and a comment to the end of the line.
fn end(input: &str) -> Parsed<'_, ()> {
    let (input, _) = space0(input)?;
    let (input, _) = opt(preceded(tag("//"), rest))(input)?;
    let (input, _) = eof(input)?;
    Ok((input, ()))
}

fn keyword(input: &str) -> Parsed<'_, &str> {
    preceded(char('*'), take_while1(|character: char| character.is_ascii_alphanumeric() || character == '_'))(input)
}

/// The text between the quotes, escapes kept as written.
fn quoted(input: &str) -> Parsed<'_, &str> {
    delimited(char('"'), recognize(many0_count(alt((preceded(char('\\'), anychar), none_of("\"\\"))))), char('"'))(
        input,
    )
}

/// A net, pin or port name; a backslash escapes the next character, and // begins a comment.
fn node(input: &str) -> Parsed<'_, &str> {
    recognize(many1_count(alt((
        recognize(preceded(char('\\'), satisfy(|character| !character.is_whitespace()))),
        recognize(terminated(char('/'), not(char('/')))),
        recognize(satisfy(|character| character.is_ascii_alphanumeric() || "_[]{}()<>:.|$#".contains(character))),
    ))))(input)
}

fn id(input: &str) -> Parsed<'_, u64> {
    map_res(digit1, str::parse)(input)
}

fn direction(input: &str) -> Parsed<'_, Direction> {
    alt((
        value(Direction::Input, char('I')),
        value(Direction::Output, char('O')),
        value(Direction::Bidirectional, char('B')),
    ))(input)
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "*SPEF \"IEEE 1481-1998\"
*DESIGN \"case\"
*DATE \"\"
*VENDOR \"\"
*PROGRAM \"\"
*VERSION \"\"
*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
";

    fn with_header(nets: &str) -> String {
        format!("{HEADER}\n{nets}")
    }

    /// The error of reading the text, which must name the line.
    fn refused(text: &str, line: usize) -> String {
        let message = match read(text) {
            Ok(spef) => panic!("the text was read: {spef:?}"),
            Err(error) => error.0,
        };
        assert!(message.starts_with(&format!("SPEF line {line}: ")), "{message}");
        message
    }

    fn close(found: f64, expected: f64) -> bool {
        (found - expected).abs() <= 1e-9 * expected.abs()
    }

    fn tree() -> Spef {
        let mut spef = Spef::new("case");
        let connection =
            |node: &str, port: bool, direction: Direction| Connection { node: node.to_string(), port, direction };
        let capacitor = |node: &str, farads: f64| Capacitor { node: node.to_string(), farads };
        let resistor = |from: &str, to: &str, ohms: f64| Resistor { from: from.to_string(), to: to.to_string(), ohms };
        let capacitors = vec![
            capacitor("wire:1", 1.234567890123e-15),
            capacitor("wire:2", 0.3e-15),
            capacitor("wire:3", 2.718281828459e-15),
            capacitor("left:A", 0.1e-15),
            capacitor("right:B", 7.0e-18),
        ];
        let total = capacitors.iter().map(|capacitor| capacitor.farads).sum();
        spef.nets.push(Net {
            name: "wire".to_string(),
            total,
            connections: vec![
                connection("driver:X", false, Direction::Output),
                connection("left:A", false, Direction::Input),
                connection("right:B", false, Direction::Input),
            ],
            capacitors,
            resistors: vec![
                resistor("driver:X", "wire:1", 12.5),
                resistor("wire:1", "wire:2", 1234.56789012),
                resistor("wire:2", "left:A", 0.1),
                resistor("wire:1", "wire:3", 20000.0),
                resistor("wire:3", "right:B", 3.3),
            ],
        });
        spef
    }

    // ROUND TRIP

    #[test]
    fn round_trip_gives_every_value_back() {
        let spef = tree();
        let text = write(&spef, &["// Written by a test".to_string(), "second line".to_string()]);
        assert!(text.starts_with("// Written by a test\n// second line\n*SPEF \"IEEE 1481-1998\"\n"), "{text}");
        assert!(text.contains("*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n"), "{text}");
        assert!(text.contains("*DATE \"\"\n"), "{text}");
        assert!(text.contains("\n*D_NET wire 4.35984971858\n*CONN\n*I driver:X O\n*I left:A I\n*I right:B I\n*CAP\n1 wire:1 1.23456789012\n"), "{text}");
        assert!(text.contains("\n2 wire:1 wire:2 1234.56789012\n"), "{text}");

        let back = read(&text).unwrap();
        assert_eq!(back.design, spef.design);
        assert_eq!(back.header, spef.header);
        let (net, original) = (&back.nets[0], &spef.nets[0]);
        assert_eq!(back.nets.len(), 1);
        assert_eq!(net.name, original.name);
        assert!(close(net.total, original.total), "{} {}", net.total, original.total);
        assert_eq!(net.connections, original.connections);
        assert_eq!(net.capacitors.len(), original.capacitors.len());
        for (found, expected) in net.capacitors.iter().zip(&original.capacitors) {
            assert_eq!(found.node, expected.node);
            assert!(close(found.farads, expected.farads), "{} {}", found.farads, expected.farads);
        }
        assert_eq!(net.resistors.len(), original.resistors.len());
        for (found, expected) in net.resistors.iter().zip(&original.resistors) {
            assert_eq!((&found.from, &found.to), (&expected.from, &expected.to));
            assert!(close(found.ohms, expected.ohms), "{} {}", found.ohms, expected.ohms);
        }

        assert_eq!(write(&back, &["// Written by a test".to_string(), "second line".to_string()]), text);
        assert_eq!(write(&spef, &[]), write(&spef, &[]));
    }

    #[test]
    fn numbers_keep_twelve_digits() {
        assert_eq!(spef_number(0.1 + 0.2), "0.3");
        assert_eq!(spef_number(1.0), "1");
        assert_eq!(spef_number(0.0), "0");
        assert_eq!(spef_number(123456.7890123456), "123456.789012");
        assert_eq!(spef_number(2.5e-9), "2.5e-9");
        assert_eq!(spef_number(4.0e13), "4e13");
        for value in [1.0 / 3.0, 2.0e-7, 9.99999999999951, 7.1e15] {
            let back: f64 = spef_number(value).parse().unwrap();
            assert!(close(back, value), "{value} {back}");
        }
    }

    // UNITS

    #[test]
    fn units_convert_to_si() {
        let text = HEADER.replace("1 PS", "1 NS").replace("1 FF", "1 PF").replace("1 OHM", "1 KOHM").replace("1 HENRY", "1 UH")
            + "*D_NET wire 0.0045\n*CONN\n*P in I\n*I load:A I\n*CAP\n1 in 0.002\n2 load:A 0.0025\n*RES\n1 in load:A 1.5\n*END\n";
        let spef = read(&text).unwrap();
        let header = &spef.header;
        assert_eq!(header.time_unit.si(), 1e-9);
        assert_eq!(header.capacitance_unit.si(), 1e-12);
        assert_eq!(header.resistance_unit.si(), 1e3);
        assert_eq!(header.inductance_unit.si(), 1e-6);

        let net = spef.net("wire").unwrap();
        assert!(close(net.total, 4.5e-15), "{}", net.total);
        assert!(close(net.capacitors[0].farads, 2.0e-15), "{}", net.capacitors[0].farads);
        assert!(close(net.capacitors[1].farads, 2.5e-15), "{}", net.capacitors[1].farads);
        assert!(close(net.resistors[0].ohms, 1500.0), "{}", net.resistors[0].ohms);

        let written = write(&spef, &[]);
        assert!(written.contains("*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n*L_UNIT 1 UH\n"), "{written}");
        assert!(written.contains("\n1 in 0.002\n2 load:A 0.0025\n"), "{written}");
        assert!(written.contains("\n1 in load:A 1.5\n"), "{written}");
    }

    #[test]
    fn unit_numbers_scale_values() {
        let text = HEADER.replace("1 FF", "10 FF").replace("1 OHM", "0.5 KOHM")
            + "*D_NET wire 0.3\n*CONN\n*P in I\n*CAP\n1 wire:1 0.3\n*RES\n1 in wire:1 4\n*END\n";
        let spef = read(&text).unwrap();
        let net = spef.net("wire").unwrap();
        assert!(close(net.capacitors[0].farads, 3.0e-15), "{}", net.capacitors[0].farads);
        assert!(close(net.total, 3.0e-15), "{}", net.total);
        assert!(close(net.resistors[0].ohms, 2000.0), "{}", net.resistors[0].ohms);
        assert!(write(&spef, &[]).contains("*C_UNIT 10 FF\n*R_UNIT 0.5 KOHM\n"));
    }

    #[test]
    fn unit_words_of_another_quantity_fail() {
        let message = refused(&HEADER.replace("*C_UNIT 1 FF", "*C_UNIT 1 OHM"), 12);
        assert!(message.contains("OHM is not one of FF PF"), "{message}");
        refused(&HEADER.replace("*T_UNIT 1 PS", "*T_UNIT 0 PS"), 11);
        refused(&HEADER.replace("*T_UNIT 1 PS", "*T_UNIT -1 PS"), 11);
        refused(&HEADER.replace("*R_UNIT 1 OHM", "*R_UNIT OHM"), 13);
    }

    // REFUSED INPUT

    #[test]
    fn coupling_capacitor_fails_naming_its_line() {
        let text = with_header("*D_NET wire 0.3\n*CONN\n*P in I\n*CAP\n1 in 0.1\n2 in other:3 0.2\n*END\n");
        let message = refused(&text, 21);
        assert!(message.contains("coupling capacitor between in and other:3"), "{message}");
        assert!(message.contains("'2 in other:3 0.2'"), "{message}");
    }

    #[test]
    fn garbled_values_fail() {
        for value in ["0.5x", "abc", "0.5.1", "1:2:3", ""] {
            let text = with_header(&format!("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in {value}\n*END\n"));
            refused(&text, 20);
        }
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*RES\n1 in wire:1 ten\n*END\n");
        refused(&text, 22);
        let text = with_header("*D_NET wire 0.5x\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*END\n");
        refused(&text, 16);
    }

    #[test]
    fn negative_and_infinite_values_fail() {
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in -0.5\n*END\n");
        assert!(refused(&text, 20).contains("negative"));
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*RES\n1 in wire:1 -1\n*END\n");
        assert!(refused(&text, 22).contains("negative"));
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*RES\n1 in wire:1 inf\n*END\n");
        assert!(refused(&text, 22).contains("not a finite number"));
        let text = with_header("*D_NET wire NaN\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*END\n");
        assert!(refused(&text, 16).contains("not a finite number"));
    }

    #[test]
    fn missing_end_fails() {
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n");
        assert!(refused(&text, 16).contains("no *END before the end of the text"));

        let text = with_header(
            "*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n\n*D_NET other 0.5\n*CONN\n*P b I\n*CAP\n1 b 0.5\n*END\n",
        );
        let message = refused(&text, 22);
        assert!(message.contains("*D_NET wire of line 16 has no *END"), "{message}");
    }

    #[test]
    fn unknown_and_unsupported_keywords_fail() {
        let message = refused(&with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*FOO 1\n*CAP\n1 in 0.5\n*END\n"), 19);
        assert!(message.contains("unknown keyword *FOO"), "{message}");
        let message = refused(&HEADER.replace("*DIVIDER /", "*DIVIDER /\n*SHAPE 1"), 9);
        assert!(message.contains("unknown keyword *SHAPE"), "{message}");

        for keyword in ["*NAME_MAP", "*PORTS", "*R_NET wire 0.5", "*D_PNET wire 0.5"] {
            let message = refused(&with_header(&format!("{keyword}\n")), 16);
            assert!(message.contains("is not supported"), "{message}");
        }
        let message = refused(&with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*INDUC\n*END\n"), 21);
        assert!(message.contains("*INDUC is not supported"), "{message}");

        for (extra, word) in [("*D sky130_fd_sc_hd__inv_1", "*D"), ("*C 1.0 2.0", "*C"), ("*L 0.5", "*L")] {
            let text =
                with_header(&format!("*D_NET wire 0.5\n*CONN\n*P in I\n*I load:A I {extra}\n*CAP\n1 in 0.5\n*END\n"));
            let message = refused(&text, 19);
            assert!(message.contains(&format!("{word} in *CONN is not supported")), "{message}");
        }
    }

    #[test]
    fn net_without_driver_fails() {
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P out O\n*I load:A I\n*CAP\n1 out 0.5\n*END\n");
        let message = refused(&text, 16);
        assert!(message.contains("*D_NET wire has no driver"), "{message}");
    }

    #[test]
    fn wrong_total_fails_naming_both() {
        let text = with_header(
            "*D_NET wire 1000\n*CONN\n*P in I\n*CAP\n1 in 600\n2 wire:1 401.1\n*RES\n1 in wire:1 5\n*END\n",
        );
        let message = refused(&text, 16);
        assert!(message.contains("total capacitance of 1000 FF"), "{message}");
        assert!(message.contains("sum to 1001.1 FF"), "{message}");
        let text = with_header(
            "*D_NET wire 1000\n*CONN\n*P in I\n*CAP\n1 in 600\n2 wire:1 398.9\n*RES\n1 in wire:1 5\n*END\n",
        );
        assert!(refused(&text, 16).contains("sum to 998.9 FF"));

        for second in ["400.9", "399.1"] {
            let text = with_header(&format!(
                "*D_NET wire 1000\n*CONN\n*P in I\n*CAP\n1 in 600\n2 wire:1 {second}\n*RES\n1 in wire:1 5\n*END\n"
            ));
            read(&text).unwrap();
        }
    }

    #[test]
    fn unknown_nodes_fail() {
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*RES\n1 in load:A 5\n*END\n");
        assert!(refused(&text, 22).contains("node load:A is neither"));
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 other:1 0.5\n*END\n");
        assert!(refused(&text, 20).contains("node other:1 is neither"));
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 wire:x 0.5\n*END\n");
        refused(&text, 20);
        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*I load I\n*CAP\n1 in 0.5\n*END\n");
        assert!(refused(&text, 19).contains("is not INSTANCE:PIN"));
    }

    #[test]
    fn header_faults_fail() {
        let message = refused(
            &with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*END\n").replace("*DELIMITER :\n", ""),
            15,
        );
        assert!(message.contains("no *DELIMITER"), "{message}");
        let message = refused(&HEADER.replace("*VENDOR \"\"", "*VENDOR \"a\"\n*VENDOR \"b\""), 5);
        assert!(message.contains("*VENDOR is given twice"), "{message}");
        let message = refused(&with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.5\n*END\n*DATE \"\"\n"), 22);
        assert!(message.contains("after the first *D_NET"), "{message}");
        refused(&HEADER.replace("*BUS_DELIMITER [ ]", "*BUS_DELIMITER [ }"), 10);
        refused(&HEADER.replace("*DESIGN \"case\"", "*DESIGN case"), 2);
        assert!(read("").is_err());
    }

    #[test]
    fn sections_out_of_order_fail() {
        refused(&with_header("*D_NET wire 0.5\n*CAP\n1 in 0.5\n*END\n"), 17);
        refused(&with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*RES\n1 in wire:1 5\n*CAP\n1 in 0.5\n*END\n"), 21);
        refused(&with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n*P out O\n1 in 0.5\n*END\n"), 20);
        refused(&with_header("1 in 0.5\n"), 16);
        refused(&with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*CAP\n1 in 0.25\n1 wire:1 0.25\n*END\n"), 21);
    }

    // DRIVERS AND LOADS

    #[test]
    fn two_drivers_fail() {
        let text =
            with_header("*D_NET wire 0.5\n*CONN\n*I first:Z O\n*I second:Z O\n*I load:A I\n*CAP\n1 load:A 0.5\n*END\n");
        let spef = read(&text).unwrap();
        let message = spef.net("wire").unwrap().driver().unwrap_err().0;
        assert!(message.contains("2 drivers (first:Z, second:Z)"), "{message}");

        let text = with_header("*D_NET wire 0.5\n*CONN\n*P in I\n*I first:Z O\n*CAP\n1 in 0.5\n*END\n");
        let message = read(&text).unwrap().nets[0].driver().unwrap_err().0;
        assert!(message.contains("2 drivers (in, first:Z)"), "{message}");
    }

    #[test]
    fn driver_is_found_in_either_place() {
        for connections in ["*I driver:X O\n*I load:A I\n*P out O\n", "*P out O\n*I load:A I\n*I driver:X O\n"] {
            let text = with_header(&format!("*D_NET wire 0.5\n*CONN\n{connections}*CAP\n1 out 0.5\n*END\n"));
            let spef = read(&text).unwrap();
            let net = spef.net("wire").unwrap();
            assert_eq!(net.driver().unwrap().node, "driver:X");
            let mut loads: Vec<&str> = net.loads().iter().map(|load| load.node.as_str()).collect();
            loads.sort();
            assert_eq!(loads, ["load:A", "out"]);
        }

        let text = with_header("*D_NET in 0.5\n*CONN\n*I load:A I\n*P in I\n*CAP\n1 in 0.5\n*END\n");
        let spef = read(&text).unwrap();
        let driver = spef.net("in").unwrap().driver().unwrap();
        assert_eq!((driver.node.as_str(), driver.port), ("in", true));
        assert!(spef.net("out").is_err());
    }

    // LAYOUT

    #[test]
    fn comments_and_blank_lines_are_skipped() {
        let plain = with_header(
            "*D_NET wire 0.5\n*CONN\n*P in I\n*I load:A I\n*CAP\n1 in 0.25\n2 load:A 0.25\n*RES\n1 in load:A 5\n*END\n",
        );
        let commented = "// first\n\n".to_string()
            + &HEADER.replace("*DESIGN \"case\"", "*DESIGN \"case\" // the design\n   \n\t// indented")
            + "\n*D_NET wire 0.5 // total\n*CONN\n\n*P in I // port\n*I load:A I//pin\n*CAP\n// entries\n1 in 0.25\n2 load:A 0.25  // last\n\n*RES\n1 in load:A 5\n*END // done\n// trailing\n";
        assert_eq!(read(&commented).unwrap(), read(&plain).unwrap());
        assert_eq!(read(&plain.replace('\n', "\r\n")).unwrap(), read(&plain).unwrap());
    }
}
