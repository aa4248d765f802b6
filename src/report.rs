use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use serde_json::Value as Json;
use sha2::{Digest, Sha256};

use crate::error::{Context, Result};
use crate::liberty::parser::{self, Group};
use crate::liberty::table::Table;
use crate::model::Edge;
use crate::{error, fail};

// BINS

/// Histogram bins in percent: `width` wide from `low` to `high`, each holding its lower edge, with an open bin at each end.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bins {
    pub low: i32,
    pub high: i32,
    pub width: i32,
}

/// Our table against ngspice.
pub const NGSPICE_BINS: Bins = Bins { low: -10, high: 10, width: 1 };

/// Our table against the kit's, which lies further off than ngspice.
pub const KIT_BINS: Bins = Bins { low: -50, high: 50, width: 5 };

impl Bins {
    fn edges(&self) -> Vec<i32> {
        (self.low..=self.high).step_by(self.width as usize).collect()
    }

    pub fn count(&self) -> usize {
        self.edges().len() + 1
    }

    /// Bin 0 holds everything below `low`, the last bin everything from `high` up.
    pub fn index(&self, error_pct: f64) -> usize {
        self.edges().iter().filter(|&&edge| f64::from(edge) <= error_pct).count()
    }

    /// Each bin by its lower edge, the open ends by their bound.
    pub fn labels(&self) -> Vec<String> {
        let edges = self.edges();
        let mut labels = vec![format!("<{}", self.low)];
        labels.extend(edges[..edges.len() - 1].iter().map(|edge| edge.to_string()));
        labels.push(format!("≥{}", self.high));
        labels
    }
}

// ERRORS

/// 100 (ours - reference) / |reference|, so that a positive error means our time is the longer.
pub fn error_pct(ours: f64, reference: f64) -> Result<f64> {
    if !ours.is_finite() || !reference.is_finite() {
        fail!("cannot compare {ours} ps with {reference} ps");
    }
    if reference == 0.0 {
        fail!("the reference is 0 ps, so no relative error can be taken");
    }
    Ok(100.0 * (ours - reference) / reference.abs())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub item: String,
    pub error_pct: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub count: usize,
    pub median_pct: f64,
    pub worst: Entry,
    pub bins: Vec<usize>,
}

/// The middle value, or the mean of the two middle values of an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len().is_multiple_of(2) {
        Some((sorted[middle - 1] + sorted[middle]) / 2.0)
    } else {
        Some(sorted[middle])
    }
}

/// The entry furthest from zero, the first of equals.
pub fn worst(entries: &[Entry]) -> Option<&Entry> {
    let mut found: Option<&Entry> = None;
    for entry in entries {
        if found.is_none_or(|worst| entry.error_pct.abs() > worst.error_pct.abs()) {
            found = Some(entry);
        }
    }
    found
}

pub fn summarise(entries: &[Entry], bins: Bins) -> Result<Summary> {
    let errors: Vec<f64> = entries.iter().map(|entry| entry.error_pct).collect();
    let (Some(median_pct), Some(worst)) = (median(&errors), worst(entries)) else {
        fail!("a class with no entries has no histogram");
    };

    let mut counts = vec![0; bins.count()];
    for error in &errors {
        counts[bins.index(*error)] += 1;
    }
    Ok(Summary { count: entries.len(), median_pct, worst: worst.clone(), bins: counts })
}

// CLASSES

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Transition,
}

impl Quantity {
    pub fn word(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Transition => "transition",
        }
    }
}

/// Timing type and sense as our Liberty writes them, and the output edge.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Class {
    pub timing_type: String,
    pub sense: String,
    pub quantity: Quantity,
    pub edge: Edge,
}

impl Class {
    pub fn title(&self) -> String {
        format!("{} {}, {}, {}", self.timing_type, self.sense, self.quantity.word(), self.edge.word())
    }
}

// SIGNOFF REPORT

#[derive(Debug, Clone, PartialEq)]
pub struct ArcItem {
    pub name: String,
    pub status: String,
    pub table_ps: Option<f64>,
    pub ngspice_ps: Option<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub version: String,
    pub name: String,
    pub verdict: String,
    pub figures: BTreeMap<String, Json>,
    pub arcs: Vec<ArcItem>,
    pub arcs_notes: Vec<String>,
    pub reference_items: Vec<String>,
    pub reference_notes: Vec<String>,
    /// SHA-256 of each file signoff read, by path.
    pub inputs: BTreeMap<String, String>,
}

impl Report {
    pub fn read(path: &Path) -> Result<Report> {
        let text =
            std::fs::read_to_string(path).context(|| format!("cannot read signoff's report {}", path.display()))?;
        Report::parse(&text).context(|| format!("signoff's report {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Report> {
        let json: Json = serde_json::from_str(text)?;
        let word = |name: &str| -> Result<String> {
            json.get(name).and_then(Json::as_str).map(str::to_string).ok_or_else(|| error!("it has no {name}"))
        };
        let checks = json.get("checks").and_then(Json::as_object).ok_or_else(|| error!("it has no checks"))?;

        // Arcs
        let arcs = checks.get("arcs").ok_or_else(|| error!("it has no arcs check"))?;
        let items = arcs.get("items").and_then(Json::as_array).ok_or_else(|| error!("its arcs check has no items"))?;
        if items.is_empty() {
            fail!("its arcs check has no items");
        }
        let arcs_items = items.iter().enumerate().map(|(at, item)| arc_item(at, item)).collect::<Result<Vec<_>>>()?;

        // Reference
        let reference = checks.get("reference").ok_or_else(|| error!("it has no reference check"))?;
        let reference_items = match reference.get("items") {
            None => Vec::new(),
            Some(items) => {
                let items = items.as_array().ok_or_else(|| error!("the reference check's items are no list"))?;
                let names = items.iter().map(|item| item.get("name").and_then(Json::as_str).map(str::to_string));
                names.collect::<Option<Vec<_>>>().ok_or_else(|| error!("a reference item has no name"))?
            }
        };

        // Inputs
        let inputs = json.get("inputs").and_then(Json::as_object).ok_or_else(|| error!("it has no inputs"))?;
        let inputs = inputs
            .iter()
            .map(|(path, hash)| match hash.as_str() {
                Some(hash) => Ok((path.clone(), hash.to_string())),
                None => Err(error!("input {path} has no SHA-256")),
            })
            .collect::<Result<BTreeMap<_, _>>>()?;

        let figures = match json.get("figures") {
            Some(Json::Object(figures)) => figures.iter().map(|(name, value)| (name.clone(), value.clone())).collect(),
            _ => fail!("it has no figures"),
        };
        Ok(Report {
            version: word("version")?,
            name: word("name")?,
            verdict: word("verdict")?,
            figures,
            arcs: arcs_items,
            arcs_notes: notes(arcs, "arcs")?,
            reference_items,
            reference_notes: notes(reference, "reference")?,
            inputs,
        })
    }

    /// Corners in the order the arcs items first name them.
    pub fn corners(&self) -> Result<Vec<String>> {
        let mut corners: Vec<String> = Vec::new();
        for item in &self.arcs {
            let corner = match parse_item_name(&item.name)? {
                ItemName::Timing(timing) => timing.corner,
                ItemName::Capacitance { corner, .. } => corner,
            };
            if !corners.contains(&corner) {
                corners.push(corner);
            }
        }
        Ok(corners)
    }

    /// Corners whose tables signoff compared with the kit's, named first in the reference items.
    pub fn kit_corners(&self) -> Vec<String> {
        let mut corners: Vec<String> = Vec::new();
        for name in &self.reference_items {
            let corner = name.split('/').next().unwrap_or(name).to_string();
            if !corners.contains(&corner) {
                corners.push(corner);
            }
        }
        corners
    }

    /// Fails unless signoff read this very Liberty file.
    pub fn judged(&self, library: &Library) -> Result<()> {
        if !self.inputs.values().any(|hash| *hash == library.sha256) {
            fail!(
                "{} is not the Liberty that signoff judged: its SHA-256 {} is none of the report's inputs",
                library.path.display(),
                library.sha256
            );
        }
        Ok(())
    }
}

fn arc_item(at: usize, item: &Json) -> Result<ArcItem> {
    let name = item.get("name").and_then(Json::as_str).ok_or_else(|| error!("arcs item {at} has no name"))?;
    let status = item.get("status").and_then(Json::as_str).ok_or_else(|| error!("arcs item {name} has no status"))?;
    let table_ps = match item.get("table_ps") {
        None => None,
        Some(value) => Some(value.as_f64().ok_or_else(|| error!("arcs item {name} has a table_ps that is no number"))?),
    };
    let ngspice_ps = match item.get("ngspice_ps") {
        None => None,
        Some(values) => {
            let values =
                values.as_array().ok_or_else(|| error!("arcs item {name} has an ngspice_ps that is no list"))?;
            let numbers = values.iter().map(Json::as_f64).collect::<Option<Vec<_>>>();
            Some(numbers.ok_or_else(|| error!("arcs item {name} has an ngspice_ps entry that is no number"))?)
        }
    };
    Ok(ArcItem { name: name.to_string(), status: status.to_string(), table_ps, ngspice_ps })
}

fn notes(check: &Json, name: &str) -> Result<Vec<String>> {
    match check.get("notes") {
        None => Ok(Vec::new()),
        Some(notes) => {
            let notes = notes.as_array().ok_or_else(|| error!("the {name} check's notes are no list"))?;
            let texts = notes.iter().map(|note| note.as_str().map(str::to_string));
            texts.collect::<Option<Vec<_>>>().ok_or_else(|| error!("a note of the {name} check is no text"))
        }
    }
}

// ITEM NAMES

#[derive(Debug, Clone, PartialEq)]
pub struct TimingItem {
    pub cell: String,
    pub corner: String,
    pub quantity: Quantity,
    pub related: String,
    pub pin: String,
    /// The first three letters of the timing sense, which signoff adds where a pin has two groups.
    pub sense_tag: Option<String>,
    pub edge: Edge,
}

#[derive(Debug, Clone, PartialEq)]
pub enum ItemName {
    Timing(TimingItem),
    Capacitance { cell: String, corner: String, pin: String },
}

/// Reads `CELL/CORNER/delay/RELATED-PIN[~SEN]/EDGE[/between|/bendN]`, the same with `slew`, and
/// `CELL/CORNER/capacitance/PIN`. Any other name fails, so that no item is placed by a guess.
pub fn parse_item_name(name: &str) -> Result<ItemName> {
    let cannot = |why: &str| error!("cannot place arcs item {name}: {why}");
    let parts: Vec<&str> = name.split('/').collect();
    if parts.len() < 4 || parts.iter().any(|part| part.is_empty()) {
        return Err(cannot("it is not CELL/CORNER/KIND/..."));
    }
    let (cell, corner, kind) = (parts[0].to_string(), parts[1].to_string(), parts[2]);

    let quantity = match kind {
        "capacitance" if parts.len() == 4 => {
            return Ok(ItemName::Capacitance { cell, corner, pin: parts[3].to_string() });
        }
        "delay" => Quantity::Delay,
        "slew" => Quantity::Transition,
        other => return Err(cannot(&format!("kind {other} is none of delay, slew and capacitance"))),
    };
    if !(5..=6).contains(&parts.len()) {
        return Err(cannot("a delay or slew item is KIND/RELATED-PIN/EDGE with at most one more part"));
    }

    // Arc
    let (arc, sense_tag) = match parts[3].split_once('~') {
        Some((arc, tag)) if tag.len() == 3 && tag.chars().all(|letter| letter.is_ascii_lowercase()) => {
            (arc, Some(tag.to_string()))
        }
        Some(_) => return Err(cannot("the part after ~ is not three letters of a timing sense")),
        None => (parts[3], None),
    };
    if arc.contains('@') {
        return Err(cannot("it has a when condition, and our Liberty writes none"));
    }
    let (related, pin) = match arc.split_once('-') {
        Some((related, pin)) if !related.is_empty() && !pin.is_empty() && !pin.contains('-') => (related, pin),
        _ => return Err(cannot(&format!("{arc} is not RELATED-PIN"))),
    };

    // Edge and point
    let edge = match parts[4] {
        "rise" => Edge::Rise,
        "fall" => Edge::Fall,
        other => return Err(cannot(&format!("edge {other} is neither rise nor fall"))),
    };
    if let Some(point) = parts.get(5) {
        let bend = point.strip_prefix("bend").is_some_and(|n| !n.is_empty() && n.chars().all(|c| c.is_ascii_digit()));
        if *point != "between" && !bend {
            return Err(cannot(&format!("{point} is neither between nor bendN")));
        }
    }

    Ok(ItemName::Timing(TimingItem {
        cell,
        corner,
        quantity,
        related: related.to_string(),
        pin: pin.to_string(),
        sense_tag,
        edge,
    }))
}

// LIBERTY

pub struct Library {
    pub path: PathBuf,
    pub sha256: String,
    ps_per_unit: f64,
    cells: BTreeMap<String, Group>,
}

struct Timing<'a> {
    timing_type: &'a str,
    sense: &'a str,
    group: &'a Group,
}

impl Library {
    pub fn read(path: &Path) -> Result<Library> {
        let bytes = std::fs::read(path).context(|| format!("cannot read our Liberty {}", path.display()))?;
        let sha256 = Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect();
        let text = String::from_utf8(bytes).context(|| format!("{} is not UTF-8", path.display()))?;
        let library = parser::parse(&text).context(|| format!("cannot parse {}", path.display()))?;
        Library::new(path, sha256, library).context(|| path.display().to_string())
    }

    fn new(path: &Path, sha256: String, library: Group) -> Result<Library> {
        let ps_per_unit = match library.simple("time_unit").map(|unit| unit.text()) {
            Some("1ns") => 1000.0,
            Some("1ps") => 1.0,
            Some(other) => fail!("time_unit {other} is neither 1ns nor 1ps"),
            None => fail!("it has no time_unit"),
        };
        let mut cells = BTreeMap::new();
        for cell in library.groups("cell") {
            let Some(name) = cell.args.first() else {
                fail!("a cell group has no name");
            };
            cells.insert(name.clone(), cell.clone());
        }
        Ok(Library { path: path.to_path_buf(), sha256, ps_per_unit, cells })
    }

    fn timings(&self, cell: &str, pin: &str, related: &str) -> Result<Vec<Timing<'_>>> {
        let place = || format!("{} of {}", cell, self.path.display());
        let cell_group = self.cells.get(cell).ok_or_else(|| error!("cell {cell} is not in {}", self.path.display()))?;
        let pin_group = cell_group
            .groups("pin")
            .find(|group| group.args.first().map(String::as_str) == Some(pin))
            .ok_or_else(|| error!("pin {pin} is not in {}", place()))?;

        let mut found = Vec::new();
        for group in pin_group.groups("timing") {
            let relates =
                group.simple("related_pin").is_some_and(|pins| pins.text().split_whitespace().any(|p| p == related));
            if !relates {
                continue;
            }
            let attribute = |name: &str| {
                group
                    .simple(name)
                    .map(|value| value.text())
                    .ok_or_else(|| error!("a timing group from {related} to {pin} in {} has no {name}", place()))
            };
            found.push(Timing { timing_type: attribute("timing_type")?, sense: attribute("timing_sense")?, group });
        }
        if found.is_empty() {
            fail!("{} has no timing group from {related} to {pin}", place());
        }
        Ok(found)
    }

    /// The class of an arcs item, from the one timing group its name can stand for.
    pub fn place_item(&self, name: &str, item: &TimingItem) -> Result<Class> {
        let table = format!("cell_{}", item.edge.word());
        let mut found: Vec<Timing> = self
            .timings(&item.cell, &item.pin, &item.related)
            .context(|| format!("arcs item {name}"))?
            .into_iter()
            // Signoff simulates no disable arc, so no item is one.
            .filter(|timing| {
                timing.timing_type != "three_state_disable" && timing.group.groups(&table).next().is_some()
            })
            .collect();
        if let Some(tag) = &item.sense_tag {
            found.retain(|timing| timing.sense.get(..3) == Some(tag.as_str()));
        }
        match found.as_slice() {
            [timing] => Ok(Class {
                timing_type: timing.timing_type.to_string(),
                sense: timing.sense.to_string(),
                quantity: item.quantity,
                edge: item.edge,
            }),
            [] => fail!("cannot place arcs item {name}: no timing group with {table} fits it in {}", self.path.display()),
            several => fail!(
                "cannot place arcs item {name}: {} timing groups with {table} fit it in {}, and the name tells none apart",
                several.len(),
                self.path.display()
            ),
        }
    }

    /// The class of a row of signoff's reference table. Its arc names no sense, so a pin with two groups is placed
    /// by the group whose entry at the row's index is the row's own_ps.
    pub fn place_row(&self, row: &KitRow) -> Result<Class> {
        let place = || format!("line {} of the reference table ({} {} {})", row.line, row.cell, row.arc, row.table);
        let (quantity, edge) = match row.table.as_str() {
            "cell_rise" => (Quantity::Delay, Edge::Rise),
            "cell_fall" => (Quantity::Delay, Edge::Fall),
            "rise_transition" => (Quantity::Transition, Edge::Rise),
            "fall_transition" => (Quantity::Transition, Edge::Fall),
            other => fail!("{}: table {other} is no delay or transition table", place()),
        };
        if row.arc.contains('@') {
            fail!("{}: the arc has a when condition, and our Liberty writes none", place());
        }
        let Some((related, pin)) = row.arc.split_once('-') else {
            fail!("{}: arc {} is not RELATED-PIN", place(), row.arc);
        };

        let candidates = self.timings(&row.cell, pin, related).context(place)?;
        let mut found = Vec::new();
        for timing in candidates.iter().filter(|timing| timing.timing_type == row.timing_type) {
            let Some(group) = timing.group.groups(&row.table).next() else {
                continue;
            };
            let table = Table::from_group(group).context(place)?;
            if entry(&table, &row.index).is_some_and(|value| same_figure(value * self.ps_per_unit, row.own_ps)) {
                found.push(timing);
            }
        }
        match found.as_slice() {
            [timing] => Ok(Class {
                timing_type: timing.timing_type.to_string(),
                sense: timing.sense.to_string(),
                quantity,
                edge,
            }),
            [] => fail!(
                "{}: own_ps {} is the entry at index {:?} of no {} table of ours in {}",
                place(),
                row.own_ps,
                row.index,
                row.timing_type,
                self.path.display()
            ),
            several => {
                fail!("{}: own_ps {} is the entry of {} timing groups of ours", place(), row.own_ps, several.len())
            }
        }
    }
}

fn entry(table: &Table, index: &[usize]) -> Option<f64> {
    match index {
        [i, j] => table.values.get(*i)?.get(*j).copied(),
        [] if table.is_scalar() => Some(table.values[0][0]),
        _ => None,
    }
}

/// Signoff writes own_ps to six significant digits.
fn same_figure(ours_ps: f64, written_ps: f64) -> bool {
    (ours_ps - written_ps).abs() <= 5e-6 * ours_ps.abs() + 1e-9
}

// REFERENCE TABLE

#[derive(Debug, Clone, PartialEq)]
pub struct KitRow {
    pub line: usize,
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub index: Vec<usize>,
    pub own_ps: f64,
    pub kit_ps: f64,
}

const REFERENCE_HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

pub fn parse_reference(text: &str) -> Result<Vec<KitRow>> {
    let mut lines = text.lines().map(|line| line.strip_suffix('\r').unwrap_or(line));
    match lines.next() {
        Some(REFERENCE_HEADER) => {}
        Some(other) => fail!("its first line is '{other}', not {REFERENCE_HEADER}"),
        None => fail!("it is empty"),
    }

    let mut rows = Vec::new();
    for (at, line) in lines.enumerate() {
        let number = at + 2;
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 7 || fields.iter().any(|field| field.is_empty() || field.contains('"')) {
            fail!("line {number} is not seven plain fields: '{line}'");
        }
        let index = fields[4]
            .split_whitespace()
            .map(|word| word.parse::<usize>())
            .collect::<std::result::Result<Vec<_>, _>>()
            .context(|| format!("line {number}: index '{}'", fields[4]))?;
        let figure = |at: usize| -> Result<f64> {
            let value: f64 =
                fields[at].parse().context(|| format!("line {number}: '{}' is not a number", fields[at]))?;
            if !value.is_finite() {
                fail!("line {number}: {value} is not a time");
            }
            Ok(value)
        };
        rows.push(KitRow {
            line: number,
            cell: fields[0].to_string(),
            arc: fields[1].to_string(),
            timing_type: fields[2].to_string(),
            table: fields[3].to_string(),
            index,
            own_ps: figure(5)?,
            kit_ps: figure(6)?,
        });
    }
    if rows.is_empty() {
        fail!("it holds no rows");
    }
    Ok(rows)
}

// ANALYSIS

#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub corner: String,
    pub bins: Bins,
    pub classes: Vec<(Class, Summary)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CornerErrors {
    pub ngspice: Histogram,
    pub items: usize,
    pub passed: usize,
    pub capacitance_items: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitErrors {
    pub histogram: Histogram,
    pub median_abs_pct: f64,
}

pub struct Analysis {
    pub report: Report,
    pub libraries: Vec<(String, PathBuf, String)>,
    pub corners: Vec<CornerErrors>,
    pub kit: Vec<KitErrors>,
}

/// The last of ngspice_ps, the greatest value ngspice gave over the side states signoff ran (the first is the least).
/// Our tables hold the worst side state, and signoff wants a delay to be that of the slowest one.
pub fn ngspice_reference(item: &ArcItem) -> Result<f64> {
    match item.ngspice_ps.as_deref() {
        None => fail!("arcs item {} has no ngspice_ps", item.name),
        Some([least, greatest]) if least <= greatest => Ok(*greatest),
        Some(values) => {
            fail!("arcs item {} has ngspice_ps {values:?}, not the least and the greatest value", item.name)
        }
    }
}

fn histogram(corner: &str, bins: Bins, entries: BTreeMap<Class, Vec<Entry>>) -> Result<Histogram> {
    let classes = entries
        .into_iter()
        .map(|(class, entries)| Ok((class, summarise(&entries, bins)?)))
        .collect::<Result<Vec<_>>>()?;
    Ok(Histogram { corner: corner.to_string(), bins, classes })
}

pub fn analyse(signoff: &Path, lib: &Path) -> Result<Analysis> {
    let report = Report::read(&signoff.join("report.json"))?;

    // Libraries
    let corners = report.corners()?;
    let kit_corners = report.kit_corners();
    let mut libraries = BTreeMap::new();
    for corner in corners.iter().chain(&kit_corners) {
        if libraries.contains_key(corner) {
            continue;
        }
        let library = Library::read(&lib.join(corner).join(format!("{}__{corner}.lib", report.name)))?;
        report.judged(&library)?;
        libraries.insert(corner.clone(), library);
    }

    // Against ngspice
    let mut per_corner = Vec::new();
    for corner in &corners {
        let library = &libraries[corner];
        let mut entries: BTreeMap<Class, Vec<Entry>> = BTreeMap::new();
        let (mut items, mut passed, mut capacitance_items) = (0, 0, 0);
        for item in &report.arcs {
            let timing = match parse_item_name(&item.name)? {
                ItemName::Timing(timing) if timing.corner == *corner => timing,
                ItemName::Capacitance { corner: found, .. } if found == *corner => {
                    capacitance_items += 1;
                    continue;
                }
                _ => continue,
            };
            let class = library.place_item(&item.name, &timing)?;
            let Some(table_ps) = item.table_ps else {
                fail!("arcs item {} has no table_ps", item.name);
            };
            let error_pct =
                error_pct(table_ps, ngspice_reference(item)?).context(|| format!("arcs item {}", item.name))?;
            entries.entry(class).or_default().push(Entry { item: item.name.clone(), error_pct });
            items += 1;
            passed += usize::from(item.status == "pass");
        }
        per_corner.push(CornerErrors {
            ngspice: histogram(corner, NGSPICE_BINS, entries)?,
            items,
            passed,
            capacitance_items,
        });
    }

    // Against the kit
    let mut kit = Vec::new();
    for corner in &kit_corners {
        let path = signoff.join("models").join(format!("reference.{corner}.csv"));
        let text =
            std::fs::read_to_string(&path).context(|| format!("cannot read the reference table {}", path.display()))?;
        let rows = parse_reference(&text).context(|| format!("the reference table {}", path.display()))?;
        let mut entries: BTreeMap<Class, Vec<Entry>> = BTreeMap::new();
        let mut magnitudes = Vec::new();
        for row in &rows {
            let class = libraries[corner].place_row(row)?;
            let name = format!(
                "{} {} {} {}",
                row.cell,
                row.arc,
                row.table,
                row.index.iter().map(usize::to_string).collect::<Vec<_>>().join(" ")
            );
            let error_pct =
                error_pct(row.own_ps, row.kit_ps).context(|| format!("line {} of {}", row.line, path.display()))?;
            magnitudes.push(error_pct.abs());
            entries.entry(class).or_default().push(Entry { item: name, error_pct });
        }
        kit.push(KitErrors {
            histogram: histogram(corner, KIT_BINS, entries)?,
            median_abs_pct: median(&magnitudes).ok_or_else(|| error!("{} holds no rows", path.display()))?,
        });
    }

    let libraries = corners
        .iter()
        .chain(kit_corners.iter().filter(|corner| !corners.contains(corner)))
        .map(|corner| (corner.clone(), libraries[corner].path.clone(), libraries[corner].sha256.clone()))
        .collect();
    Ok(Analysis { report, libraries, corners: per_corner, kit })
}

// MARKDOWN

fn table(text: &mut String, histogram: &Histogram) {
    let labels = histogram.bins.labels();
    let _ = writeln!(
        text,
        "| timing | sense | table | edge | items | median (%) | worst (%) | worst item | {} |",
        labels.join(" | ")
    );
    let _ = writeln!(text, "|{}", "---|".repeat(8 + labels.len()));
    for (class, summary) in &histogram.classes {
        let counts: Vec<String> = summary.bins.iter().map(usize::to_string).collect();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.2} | {:.2} | `{}` | {} |",
            class.timing_type,
            class.sense,
            class.quantity.word(),
            class.edge.word(),
            summary.count,
            summary.median_pct,
            summary.worst.error_pct,
            summary.worst.item,
            counts.join(" | ")
        );
    }
}

fn bullets(text: &mut String, lines: &[String]) {
    for line in lines {
        let _ = writeln!(text, "- {line}");
    }
}

pub fn markdown(analysis: &Analysis, command: &str) -> String {
    let report = &analysis.report;
    let mut text = String::new();

    // Source
    let _ = writeln!(text, "# Arc errors per class\n");
    let _ = writeln!(
        text,
        "`{command}` wrote this from the report of signoff {} on {}, whose verdict was {}. \
         It read these Liberty files, which are the ones signoff judged.\n",
        report.version, report.name, report.verdict
    );
    let _ = writeln!(text, "| corner | Liberty | SHA-256 |\n|---|---|---|");
    for (corner, path, sha256) in &analysis.libraries {
        let _ = writeln!(text, "| {corner} | {} | `{sha256}` |", path.display());
    }

    // Definitions
    let _ = writeln!(
        text,
        "\nWe give two errors in percent, each 100 (ours - reference) / |reference|, \
         so that a positive error means our table gives the longer time.\n"
    );
    let _ = writeln!(
        text,
        "- Against ngspice, per delay and slew item of signoff's arcs check: our table at the item's point (`table_ps`) \
         against the greatest value that ngspice gave there over the side states signoff ran \
         (the last of `ngspice_ps`, whose first is the least). \
         Our tables hold the worst side state, and signoff requires a delay to be that of the slowest one."
    );
    let _ = writeln!(
        text,
        "- Against the kit, per row of signoff's reference table: our table entry (`own_ps`) \
         against the kit's entry at the same index (`kit_ps`).\n"
    );
    let _ = writeln!(
        text,
        "A class is the timing type and sense of our Liberty's timing group, delay or transition, and the output edge. \
         The worst error is the one furthest from zero. \
         Each bin holds its lower edge and is named by it, and the first and last bins are open.\n"
    );
    let _ = writeln!(text, "| comparison | from (%) | to (%) | bin width (%) |\n|---|---|---|---|");
    for (name, bins) in [("against ngspice", NGSPICE_BINS), ("against the kit", KIT_BINS)] {
        let _ = writeln!(text, "| {name} | {} | {} | {} |", bins.low, bins.high, bins.width);
    }

    // Against ngspice
    for corner in &analysis.corners {
        let name = &corner.ngspice.corner;
        let _ = writeln!(text, "\n## {name} against ngspice\n");
        if corner.ngspice.classes.is_empty() {
            let _ = writeln!(text, "Signoff gave no delay or slew item at this corner.");
        } else {
            let _ = writeln!(text, "![Errors at {name} against ngspice](arcs.{name}.svg)\n");
            table(&mut text, &corner.ngspice);
            let _ = writeln!(text, "\nSignoff passed {} of these {} items.", corner.passed, corner.items);
        }
        if corner.capacitance_items > 0 {
            let _ = writeln!(
                text,
                "The {} capacitance items of this corner are not times and are left out.",
                corner.capacitance_items
            );
        }
    }

    // Against the kit
    for kit in &analysis.kit {
        let name = &kit.histogram.corner;
        let _ = writeln!(text, "\n## {name} against the kit\n");
        let _ = writeln!(text, "![Errors at {name} against the kit](kit.{name}.svg)\n");
        table(&mut text, &kit.histogram);
        let rows: usize = kit.histogram.classes.iter().map(|(_, summary)| summary.count).sum();
        let _ = writeln!(text, "\nThe median of |error| over all {rows} rows is {:.2}%.", kit.median_abs_pct);
        let prefix = format!("kit_median_error_{name}_");
        for (figure, value) in report.figures.iter().filter(|(figure, _)| figure.starts_with(&prefix)) {
            match value.as_f64() {
                Some(value) => {
                    let _ = writeln!(text, "Signoff's figure {figure} is {value:.2}%.");
                }
                None => {
                    let _ = writeln!(text, "Signoff's figure {figure} is {value}.");
                }
            }
        }
    }

    // Notes
    if !report.arcs_notes.is_empty() || !report.reference_notes.is_empty() {
        let _ = writeln!(text, "\n## Signoff's notes\n");
    }
    if !report.arcs_notes.is_empty() {
        let _ = writeln!(text, "On its arcs check:\n");
        bullets(&mut text, &report.arcs_notes);
    }
    if !report.reference_notes.is_empty() {
        let _ = writeln!(text, "\nOn its reference check:\n");
        bullets(&mut text, &report.reference_notes);
    }
    text
}

// SVG

const BAR_WIDTH: usize = 24;
const BAR_HEIGHT: usize = 60;
const PANEL_HEIGHT: usize = 110;
const LEFT: usize = 20;
const TOP: usize = 34;

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

/// One panel of bars per class, each scaled to its own fullest bin. The open bins are grey.
pub fn svg(title: &str, histogram: &Histogram) -> String {
    let bins = histogram.bins;
    let width = 2 * LEFT + bins.count() * BAR_WIDTH;
    let height = TOP + histogram.classes.len() * PANEL_HEIGHT + 10;

    let mut text = String::new();
    let _ = writeln!(
        text,
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" \
         viewBox=\"0 0 {width} {height}\" font-family=\"sans-serif\" font-size=\"10\">"
    );
    let _ = writeln!(text, "<rect width=\"{width}\" height=\"{height}\" fill=\"white\"/>");
    let _ = writeln!(text, "<text x=\"{LEFT}\" y=\"20\" font-size=\"13\">{}</text>", escape(title));

    for (at, (class, summary)) in histogram.classes.iter().enumerate() {
        let top = TOP + at * PANEL_HEIGHT;
        let base = top + 28 + BAR_HEIGHT;
        let fullest = summary.bins.iter().copied().max().unwrap_or(0).max(1);
        let _ = writeln!(
            text,
            "<text x=\"{LEFT}\" y=\"{}\">{}: {} items, median {:.2}%, worst {:.2}%</text>",
            top + 10,
            escape(&class.title()),
            summary.count,
            summary.median_pct,
            summary.worst.error_pct
        );

        // Bars
        for (bin, &count) in summary.bins.iter().enumerate() {
            let x = LEFT + bin * BAR_WIDTH;
            let bar = count * BAR_HEIGHT / fullest;
            let open = bin == 0 || bin + 1 == summary.bins.len();
            let fill = if open { "#999999" } else { "#4a78b0" };
            if count > 0 {
                let _ = writeln!(
                    text,
                    "<rect x=\"{}\" y=\"{}\" width=\"{}\" height=\"{bar}\" fill=\"{fill}\"/>",
                    x + 1,
                    base - bar,
                    BAR_WIDTH - 2
                );
                let _ = writeln!(
                    text,
                    "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">{count}</text>",
                    x + BAR_WIDTH / 2,
                    base - bar - 2
                );
            }
        }

        // Edges
        for (at, edge) in bins.edges().iter().enumerate() {
            let x = LEFT + (at + 1) * BAR_WIDTH;
            let _ = writeln!(text, "<line x1=\"{x}\" y1=\"{base}\" x2=\"{x}\" y2=\"{}\" stroke=\"black\"/>", base + 3);
            let _ = writeln!(
                text,
                "<text x=\"{x}\" y=\"{}\" text-anchor=\"middle\" font-size=\"8\">{edge}</text>",
                base + 12
            );
        }

        // Axis and zero
        let _ = writeln!(
            text,
            "<line x1=\"{LEFT}\" y1=\"{base}\" x2=\"{}\" y2=\"{base}\" stroke=\"black\"/>",
            LEFT + bins.count() * BAR_WIDTH
        );
        let zero = bins.index(0.0);
        let x = LEFT + zero * BAR_WIDTH;
        let _ = writeln!(
            text,
            "<line x1=\"{x}\" y1=\"{}\" x2=\"{x}\" y2=\"{base}\" stroke=\"black\" stroke-dasharray=\"3,3\"/>",
            base - BAR_HEIGHT
        );
    }
    text.push_str("</svg>\n");
    text
}

// OUTPUT

/// Writes arcs.md, an SVG per corner against ngspice and one per corner against the kit.
pub fn run(signoff: &Path, lib: &Path, out: &Path, command: &str) -> Result<Vec<PathBuf>> {
    let analysis = analyse(signoff, lib)?;
    std::fs::create_dir_all(out).context(|| format!("cannot make {}", out.display()))?;

    let mut files = vec![(out.join("arcs.md"), markdown(&analysis, command))];
    for corner in analysis.corners.iter().filter(|corner| !corner.ngspice.classes.is_empty()) {
        let name = &corner.ngspice.corner;
        let title = format!("{name}: table against ngspice (%), signoff {}", analysis.report.version);
        files.push((out.join(format!("arcs.{name}.svg")), svg(&title, &corner.ngspice)));
    }
    for kit in &analysis.kit {
        let name = &kit.histogram.corner;
        let title = format!("{name}: own against the kit (%), signoff {}", analysis.report.version);
        files.push((out.join(format!("kit.{name}.svg")), svg(&title, &kit.histogram)));
    }

    for (path, text) in &files {
        std::fs::write(path, text).context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(files.into_iter().map(|(path, _)| path).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use serde_json::json;

    const MUX: &str = "sky130_fd_sc_hd__mux2i_1";
    const CORNER: &str = "tt_025C_1v80";
    const LIBERTY: &str = include_str!("../tests/cases/report/mux2i_1.lib");

    // SETTING UP

    fn delay(arc: &str, table: f64, ngspice: [f64; 2]) -> Json {
        json!({"name": format!("{MUX}/{CORNER}/{arc}"), "status": "pass", "text": "", "gate": true,
               "table_ps": table, "ngspice_ps": ngspice})
    }

    /// Errors by hand, each 100 (table - last ngspice) / last ngspice:
    /// - negative_unate delay fall: +1 (on an edge, and +12.2 had the first ngspice value been taken), -5, -12, +0.5, +2
    /// - positive_unate delay rise: +10 (on the last edge), -1, 0, +3
    /// - negative_unate delay rise: 0, and negative_unate transition fall: 0
    fn good_report() -> Json {
        let liberty_sha256: String = Sha256::digest(LIBERTY.as_bytes()).iter().map(|b| format!("{b:02x}")).collect();
        let mut failed = delay("delay/A0-Y/fall/bend1", 88.0, [100.0, 100.0]);
        failed["status"] = json!("fail");
        json!({
            "version": "1.6c", "name": "uptic", "verdict": "OPEN",
            "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 25.0},
            "checks": {
                "arcs": {"status": "fail", "items": [
                    {"name": format!("{MUX}/{CORNER}/capacitance/S"), "status": "pass", "text": ""},
                    delay("delay/A0-Y/fall", 101.0, [90.0, 100.0]),
                    delay("delay/A0-Y/fall/between", 95.0, [100.0, 100.0]),
                    failed,
                    delay("delay/A1-Y/fall", 100.5, [100.0, 100.0]),
                    delay("delay/A1-Y/fall/between", 1020.0, [1000.0, 1000.0]),
                    delay("delay/S-Y~pos/rise", 110.0, [100.0, 100.0]),
                    delay("delay/S-Y~pos/rise/between", 99.0, [100.0, 100.0]),
                    delay("delay/S-Y~pos/rise/bend1", 100.0, [100.0, 100.0]),
                    delay("delay/S-Y~pos/rise/bend2", 103.0, [100.0, 100.0]),
                    delay("delay/S-Y~neg/rise", 100.0, [50.0, 100.0]),
                    delay("slew/A0-Y/fall", 50.0, [49.0, 50.0]),
                ], "notes": []},
                "reference": {"status": "pass", "items": [{"name": "tt_025C_1v80/plain", "status": "pass"}], "notes": []},
            },
            "inputs": {"build/lib/tt_025C_1v80/uptic__tt_025C_1v80.lib": liberty_sha256},
        })
    }

    /// Errors by hand, each 100 (own - kit) / kit, with own the entry of our Liberty at that index:
    /// negative_unate delay fall +20 and -25, positive_unate delay rise 0 (the S group whose entry is 400 ps),
    /// negative_unate delay rise +50 (the S group whose entry is 450 ps), negative_unate transition fall -60.
    const GOOD_CSV: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\r\n\
        sky130_fd_sc_hd__mux2i_1,A0-Y,combinational,cell_fall,0 0,60,50\r\n\
        sky130_fd_sc_hd__mux2i_1,A0-Y,combinational,cell_fall,0 1,75,100\r\n\
        sky130_fd_sc_hd__mux2i_1,S-Y,combinational,cell_rise,1 1,400,400\r\n\
        sky130_fd_sc_hd__mux2i_1,S-Y,combinational,cell_rise,1 1,450,300\r\n\
        sky130_fd_sc_hd__mux2i_1,A0-Y,combinational,fall_transition,1 0,20,50\r\n";

    /// Writes signoff's folder and our library folder as `analyse` reads them; None leaves a file out.
    fn analyse_case(name: &str, report: Option<&Json>, csv: Option<&str>, liberty: &str) -> Result<Analysis> {
        let folder = std::env::temp_dir().join(format!("uptic-report-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let (signoff, lib) = (folder.join("signoff"), folder.join("lib"));
        std::fs::create_dir_all(signoff.join("models")).unwrap();
        std::fs::create_dir_all(lib.join(CORNER)).unwrap();
        if let Some(report) = report {
            std::fs::write(signoff.join("report.json"), serde_json::to_string_pretty(report).unwrap()).unwrap();
        }
        if let Some(csv) = csv {
            std::fs::write(signoff.join("models").join(format!("reference.{CORNER}.csv")), csv).unwrap();
        }
        std::fs::write(lib.join(CORNER).join(format!("uptic__{CORNER}.lib")), liberty).unwrap();
        let analysis = analyse(&signoff, &lib);
        std::fs::remove_dir_all(&folder).unwrap();
        analysis
    }

    fn failure(name: &str, report: &Json, csv: &str) -> String {
        match analyse_case(name, Some(report), Some(csv), LIBERTY) {
            Ok(_) => panic!("case {name} passed"),
            Err(error) => error.0,
        }
    }

    fn item_failure(name: &str, at: usize, change: impl FnOnce(&mut Json)) -> String {
        let mut report = good_report();
        change(&mut report["checks"]["arcs"]["items"][at]);
        failure(name, &report, GOOD_CSV)
    }

    fn csv_failure(name: &str, csv: &str) -> String {
        failure(name, &good_report(), csv)
    }

    fn class(sense: &str, quantity: Quantity, edge: Edge) -> Class {
        Class { timing_type: "combinational".into(), sense: sense.into(), quantity, edge }
    }

    /// The bins that hold anything, by label.
    fn filled(summary: &Summary, bins: Bins) -> Vec<(String, usize)> {
        let labels = bins.labels();
        summary
            .bins
            .iter()
            .enumerate()
            .filter(|(_, &count)| count > 0)
            .map(|(at, &count)| (labels[at].clone(), count))
            .collect()
    }

    fn counts(pairs: &[(&str, usize)]) -> Vec<(String, usize)> {
        pairs.iter().map(|(label, count)| (label.to_string(), *count)).collect()
    }

    // BINS, MEDIAN AND WORST

    #[test]
    fn value_on_an_edge_goes_to_the_bin_above() {
        let bins = NGSPICE_BINS;
        assert_eq!(bins.count(), 22);
        assert_eq!(bins.labels()[bins.index(1.0)], "1");
        assert_eq!(bins.labels()[bins.index(0.999)], "0");
        assert_eq!(bins.labels()[bins.index(-10.0)], "-10");
        assert_eq!(bins.labels()[bins.index(-10.001)], "<-10");
        assert_eq!(bins.labels()[bins.index(9.999)], "9");
        assert_eq!(bins.labels()[bins.index(10.0)], "≥10");
        assert_eq!(KIT_BINS.labels()[KIT_BINS.index(-25.0)], "-25");
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[3.0, -1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[3.0, -1.0, 2.0, 10.0]), Some(2.5));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn worst_is_furthest_from_zero_in_either_order() {
        let small = Entry { item: "small".into(), error_pct: 3.0 };
        let large = Entry { item: "large".into(), error_pct: -5.0 };
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().item, "large");
        assert_eq!(worst(&[large, small]).unwrap().item, "large");
    }

    #[test]
    fn error_is_against_the_greatest_ngspice_value() {
        let item = ArcItem {
            name: "x".into(),
            status: "pass".into(),
            table_ps: Some(101.0),
            ngspice_ps: Some(vec![90.0, 100.0]),
        };
        assert_eq!(error_pct(101.0, ngspice_reference(&item).unwrap()).unwrap(), 1.0);
        assert_eq!(error_pct(-90.0, -100.0).unwrap(), 10.0);
        assert!(error_pct(1.0, 0.0).is_err());
    }

    // ITEM NAMES

    #[test]
    fn item_names_in_each_form() {
        let ItemName::Timing(grid) = parse_item_name("sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/fall").unwrap()
        else {
            panic!("not a timing item");
        };
        assert_eq!((grid.related.as_str(), grid.pin.as_str(), grid.edge), ("A", "X", Edge::Fall));
        assert_eq!((grid.quantity, grid.sense_tag), (Quantity::Delay, None));

        let ItemName::Timing(tagged) = parse_item_name("c/k/slew/S-Y~neg/rise/between").unwrap() else {
            panic!("not a timing item");
        };
        assert_eq!((tagged.quantity, tagged.sense_tag.as_deref()), (Quantity::Transition, Some("neg")));
        assert!(parse_item_name("c/k/delay/A-X/rise/bend2").is_ok());
        assert_eq!(
            parse_item_name("c/k/capacitance/A").unwrap(),
            ItemName::Capacitance { cell: "c".into(), corner: "k".into(), pin: "A".into() }
        );
    }

    #[test]
    fn unplaceable_names_fail() {
        for name in [
            "c/k/delay/AX/rise",
            "c/k/delay/A-X/up",
            "c/k/delay/A-X@B/rise",
            "c/k/delay/A-X~positive/rise",
            "c/k/delay/A-X/rise/middle",
            "c/k/delay/A-X/rise/between/more",
            "c/k/energy/A",
            "c/k/delay",
            "c//delay/A-X/rise",
        ] {
            assert!(parse_item_name(name).is_err(), "{name} was placed");
        }
    }

    // HAND-COUNTED HISTOGRAMS

    #[test]
    fn histograms_hold_the_hand_counts() {
        let analysis = analyse_case("counts", Some(&good_report()), Some(GOOD_CSV), LIBERTY).unwrap();
        let [corner] = analysis.corners.as_slice() else { panic!("not one corner") };
        assert_eq!((corner.items, corner.passed, corner.capacitance_items), (11, 10, 1));

        let classes: BTreeMap<Class, Summary> = corner.ngspice.classes.iter().cloned().collect();
        assert_eq!(classes.len(), 4);
        let falling = &classes[&class("negative_unate", Quantity::Delay, Edge::Fall)];
        assert_eq!(filled(falling, NGSPICE_BINS), counts(&[("<-10", 1), ("-5", 1), ("0", 1), ("1", 1), ("2", 1)]));
        assert_eq!(falling.median_pct, 0.5);
        assert_eq!(falling.worst.item, format!("{MUX}/{CORNER}/delay/A0-Y/fall/bend1"));
        let rising = &classes[&class("positive_unate", Quantity::Delay, Edge::Rise)];
        assert_eq!(filled(rising, NGSPICE_BINS), counts(&[("-1", 1), ("0", 1), ("3", 1), ("≥10", 1)]));
        assert_eq!((rising.median_pct, rising.worst.error_pct), (1.5, 10.0));
        let other = &classes[&class("negative_unate", Quantity::Delay, Edge::Rise)];
        assert_eq!(filled(other, NGSPICE_BINS), counts(&[("0", 1)]));
        let slew = &classes[&class("negative_unate", Quantity::Transition, Edge::Fall)];
        assert_eq!(filled(slew, NGSPICE_BINS), counts(&[("0", 1)]));

        let [kit] = analysis.kit.as_slice() else { panic!("not one kit corner") };
        assert_eq!(kit.median_abs_pct, 25.0);
        let classes: BTreeMap<Class, Summary> = kit.histogram.classes.iter().cloned().collect();
        let falling = &classes[&class("negative_unate", Quantity::Delay, Edge::Fall)];
        assert_eq!(filled(falling, KIT_BINS), counts(&[("-25", 1), ("20", 1)]));
        assert_eq!((falling.median_pct, falling.worst.error_pct), (-2.5, -25.0));
        let positive = &classes[&class("positive_unate", Quantity::Delay, Edge::Rise)];
        assert_eq!(filled(positive, KIT_BINS), counts(&[("0", 1)]));
        let negative = &classes[&class("negative_unate", Quantity::Delay, Edge::Rise)];
        assert_eq!(filled(negative, KIT_BINS), counts(&[("≥50", 1)]));
        let slew = &classes[&class("negative_unate", Quantity::Transition, Edge::Fall)];
        assert_eq!(filled(slew, KIT_BINS), counts(&[("<-50", 1)]));

        let text = markdown(&analysis, "uptic report");
        assert!(text.contains("Signoff passed 10 of these 11 items."), "{text}");
        assert!(text.contains("The median of |error| over all 5 rows is 25.00%."), "{text}");
        assert!(svg("counts", &kit.histogram).ends_with("</svg>\n"));
    }

    // BOTH SENSES

    #[test]
    fn pin_with_both_senses_is_placed_by_its_tag_or_its_entry() {
        let library = Library::new(Path::new("mux2i_1.lib"), String::new(), parser::parse(LIBERTY).unwrap()).unwrap();
        let place = |name: &str| {
            let ItemName::Timing(item) = parse_item_name(name).unwrap() else { panic!("not a timing item") };
            library.place_item(name, &item)
        };
        assert_eq!(place(&format!("{MUX}/{CORNER}/delay/S-Y~pos/fall")).unwrap().sense, "positive_unate");
        assert_eq!(place(&format!("{MUX}/{CORNER}/slew/S-Y~neg/rise")).unwrap().sense, "negative_unate");
        let error = place(&format!("{MUX}/{CORNER}/delay/S-Y/rise")).unwrap_err();
        assert!(error.0.contains("2 timing groups"), "{error}");
        assert!(place(&format!("{MUX}/{CORNER}/delay/S-Y~non/rise")).is_err());

        let rows = parse_reference(GOOD_CSV).unwrap();
        assert_eq!(library.place_row(&rows[2]).unwrap().sense, "positive_unate");
        assert_eq!(library.place_row(&rows[3]).unwrap().sense, "negative_unate");
        let both =
            parse_reference(&format!("{REFERENCE_HEADER}\n{MUX},S-Y,combinational,cell_rise,0 0,100,90\n")).unwrap();
        let error = library.place_row(&both[0]).unwrap_err();
        assert!(error.0.contains("2 timing groups"), "{error}");
    }

    // FAILING INPUTS

    #[test]
    fn missing_report_fails() {
        let error = analyse_case("no-report", None, Some(GOOD_CSV), LIBERTY).err().unwrap();
        assert!(error.0.contains("cannot read signoff's report"), "{error}");
    }

    #[test]
    fn missing_sections_fail() {
        let mut report = good_report();
        report["checks"].as_object_mut().unwrap().remove("arcs");
        assert!(failure("no-arcs", &report, GOOD_CSV).contains("no arcs check"));

        let mut report = good_report();
        report["checks"]["arcs"].as_object_mut().unwrap().remove("items");
        assert!(failure("no-items", &report, GOOD_CSV).contains("no items"));

        let mut report = good_report();
        report["checks"]["arcs"]["items"] = json!([]);
        assert!(failure("empty-items", &report, GOOD_CSV).contains("no items"));

        let mut report = good_report();
        report["checks"].as_object_mut().unwrap().remove("reference");
        assert!(failure("no-reference", &report, GOOD_CSV).contains("no reference check"));

        let mut report = good_report();
        report.as_object_mut().unwrap().remove("inputs");
        assert!(failure("no-inputs", &report, GOOD_CSV).contains("no inputs"));
    }

    #[test]
    fn item_without_its_figures_fails() {
        let without = |field: &'static str| move |item: &mut Json| drop(item.as_object_mut().unwrap().remove(field));
        assert!(item_failure("no-table", 1, without("table_ps")).contains("has no table_ps"));
        assert!(item_failure("no-ngspice", 11, without("ngspice_ps")).contains("has no ngspice_ps"));
        let empty = item_failure("empty-ngspice", 1, |item| item["ngspice_ps"] = json!([]));
        assert!(empty.contains("not the least and the greatest"), "{empty}");
        let reversed = item_failure("reversed-ngspice", 1, |item| item["ngspice_ps"] = json!([100.0, 90.0]));
        assert!(reversed.contains("not the least and the greatest"), "{reversed}");
        let text = item_failure("text-ngspice", 1, |item| item["ngspice_ps"] = json!(["100"]));
        assert!(text.contains("no number"), "{text}");
    }

    #[test]
    fn unplaceable_item_fails() {
        let rename = |name: String| move |item: &mut Json| item["name"] = json!(name);
        let garbled = item_failure("garbled", 1, rename(format!("{MUX}/{CORNER}/delay/A0Y/fall")));
        assert!(garbled.contains("is not RELATED-PIN"), "{garbled}");
        let untagged = item_failure("untagged", 6, rename(format!("{MUX}/{CORNER}/delay/S-Y/rise")));
        assert!(untagged.contains("tells none apart"), "{untagged}");
        let cell = item_failure("cell", 1, rename(format!("sky130_fd_sc_hd__nand2_1/{CORNER}/delay/A-Y/fall")));
        assert!(cell.contains("cell sky130_fd_sc_hd__nand2_1 is not in"), "{cell}");
        let pin = item_failure("pin", 1, rename(format!("{MUX}/{CORNER}/delay/A0-Z/fall")));
        assert!(pin.contains("pin Z is not in"), "{pin}");
        let arc = item_failure("arc", 1, rename(format!("{MUX}/{CORNER}/delay/B-Y/fall")));
        assert!(arc.contains("no timing group from B to Y"), "{arc}");
    }

    #[test]
    fn missing_or_malformed_reference_table_fails() {
        let error = analyse_case("no-csv", Some(&good_report()), None, LIBERTY).err().unwrap();
        assert!(error.0.contains("cannot read the reference table"), "{error}");

        let first =
            |line: &str| GOOD_CSV.replacen("sky130_fd_sc_hd__mux2i_1,A0-Y,combinational,cell_fall,0 0,60,50", line, 1);
        assert!(csv_failure("header", &GOOD_CSV.replacen("own_ps", "ours", 1)).contains("first line"));
        assert!(csv_failure("empty", "").contains("is empty"));
        assert!(csv_failure("header-only", &format!("{REFERENCE_HEADER}\n")).contains("no rows"));
        assert!(csv_failure("fields", &first(&format!("{MUX},A0-Y,combinational,cell_fall,0 0,60"))).contains("seven"));
        assert!(csv_failure("number", &first(&format!("{MUX},A0-Y,combinational,cell_fall,0 0,sixty,50")))
            .contains("not a number"));
        assert!(
            csv_failure("index", &first(&format!("{MUX},A0-Y,combinational,cell_fall,a 0,60,50"))).contains("index")
        );
        assert!(csv_failure("table", &first(&format!("{MUX},A0-Y,combinational,setup_rise,0 0,60,50")))
            .contains("setup_rise"));
        let cell = csv_failure("csv-cell", &first("sky130_fd_sc_hd__nand2_1,A-Y,combinational,cell_fall,0 0,60,50"));
        assert!(cell.contains("cell sky130_fd_sc_hd__nand2_1 is not in"), "{cell}");
        let arc = csv_failure("csv-arc", &first(&format!("{MUX},B-Y,combinational,cell_fall,0 0,60,50")));
        assert!(arc.contains("no timing group from B to Y"), "{arc}");
        let stale = csv_failure("stale", &first(&format!("{MUX},A0-Y,combinational,cell_fall,0 0,61,50")));
        assert!(stale.contains("of no combinational table of ours"), "{stale}");
        let kit_zero = csv_failure("kit-zero", &first(&format!("{MUX},A0-Y,combinational,cell_fall,0 0,60,0")));
        assert!(kit_zero.contains("reference is 0 ps"), "{kit_zero}");
    }

    #[test]
    fn liberty_that_signoff_did_not_judge_fails() {
        let changed = LIBERTY.replace("0.0600, 0.0750", "0.0600, 0.0751");
        let error = analyse_case("changed", Some(&good_report()), Some(GOOD_CSV), &changed).err().unwrap();
        assert!(error.0.contains("is not the Liberty that signoff judged"), "{error}");
    }
}
