use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{Context, Result};
use crate::liberty::parser::{self, Group, Item, Value};
use crate::model::HeaderValue;
use crate::{error, fail};

/// The attributes written directly inside a library group, as written there.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub source: String,
    attributes: BTreeMap<String, HeaderValue>,
}

impl Header {
    /// A repeated attribute keeps its last value, as Liberty readers do; this includes
    /// attributes that are meant to repeat, such as `voltage_map` and `define`.
    pub fn from_library(group: &Group, source: &str) -> Header {
        let mut attributes = BTreeMap::new();
        for item in &group.items {
            match item {
                Item::Simple { name, value } => {
                    attributes.insert(name.clone(), HeaderValue::Simple(as_written(value)));
                }
                Item::Complex { name, values } => {
                    let values = values.iter().map(as_written).collect();
                    attributes.insert(name.clone(), HeaderValue::Complex(values));
                }
                Item::Group(_) => {}
            }
        }

        Header { source: source.to_string(), attributes }
    }

    pub fn read(path: &Path) -> Result<Header> {
        let text = std::fs::read_to_string(path).context(|| format!("cannot read {}", path.display()))?;
        let library = parser::parse(&text).context(|| format!("cannot parse {}", path.display()))?;

        let source = match path.file_name() {
            Some(name) => name.to_string_lossy().into_owned(),
            None => path.display().to_string(),
        };
        if library.kind != "library" {
            fail!("{source} holds a {} group where a library group was expected", library.kind);
        }
        Ok(Header::from_library(&library, &source))
    }

    pub fn get(&self, name: &str) -> Result<&HeaderValue> {
        self.attributes
            .get(name)
            .ok_or_else(|| error!("attribute {name} is missing from the header of {}", self.source))
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let text = match self.get(name)? {
            HeaderValue::Simple(text) => text,
            HeaderValue::Complex(values) => fail!(
                "attribute {name} in the header of {} is the list ({}), not a number",
                self.source,
                values.join(", ")
            ),
        };

        let unquoted = text.strip_prefix('"').and_then(|inner| inner.strip_suffix('"')).unwrap_or(text).trim();
        match unquoted.parse::<f64>() {
            Ok(number) if number.is_finite() => Ok(number),
            _ => fail!("attribute {name} in the header of {} is '{text}', not a finite number", self.source),
        }
    }

    /// A percentage strictly between 0 and 100, such as a delay or slew threshold.
    pub fn percent(&self, name: &str) -> Result<f64> {
        let number = self.number(name)?;
        if !(number > 0.0 && number < 100.0) {
            fail!(
                "attribute {name} in the header of {} is {number}, not a percentage strictly between 0 and 100",
                self.source
            );
        }
        Ok(number)
    }

    pub fn names(&self) -> impl Iterator<Item = &str> {
        self.attributes.keys().map(String::as_str)
    }
}

fn as_written(value: &Value) -> String {
    match value {
        Value::Quoted(text) => format!("\"{text}\""),
        Value::Bare(text) => text.clone(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SOURCE: &str = "sky130_fd_sc_hd__tt_025C_1v80.lib";

    fn header(attributes: &str) -> Header {
        let text = format!("library (\"demo\") {{\n{attributes}\n    cell (inv) {{ area : 3.75; }}\n}}\n");
        Header::from_library(&parser::parse(&text).unwrap(), SOURCE)
    }

    fn valid() -> Header {
        header(
            "    technology(\"cmos\");\n\
             \x20   delay_model : \"table_lookup\";\n\
             \x20   time_unit : \"1ns\";\n\
             \x20   default_wire_load_mode : top;\n\
             \x20   capacitive_load_unit(1.0000000000, \"pf\");\n\
             \x20   nom_voltage : 1.8000000000;\n\
             \x20   input_threshold_pct_rise : 50.000000000;\n\
             \x20   slew_upper_threshold_pct_rise :  \"80.00000000\";\n",
        )
    }

    #[test]
    fn valid_header_gives_its_values() {
        let header = valid();
        assert_eq!(header.source, SOURCE);
        assert_eq!(header.number("nom_voltage").unwrap(), 1.8);
        assert_eq!(header.percent("input_threshold_pct_rise").unwrap(), 50.0);
        assert_eq!(header.percent("slew_upper_threshold_pct_rise").unwrap(), 80.0);
        assert_eq!(
            header.names().collect::<Vec<_>>(),
            [
                "capacitive_load_unit",
                "default_wire_load_mode",
                "delay_model",
                "input_threshold_pct_rise",
                "nom_voltage",
                "slew_upper_threshold_pct_rise",
                "technology",
                "time_unit",
            ]
        );
    }

    #[test]
    fn quoting_is_kept_as_written() {
        let header = valid();
        assert_eq!(header.get("time_unit").unwrap(), &HeaderValue::Simple("\"1ns\"".into()));
        assert_eq!(header.get("default_wire_load_mode").unwrap(), &HeaderValue::Simple("top".into()));
        assert_eq!(
            header.get("capacitive_load_unit").unwrap(),
            &HeaderValue::Complex(vec!["1.0000000000".into(), "\"pf\"".into()])
        );
        assert_eq!(header.get("technology").unwrap(), &HeaderValue::Complex(vec!["\"cmos\"".into()]));
    }

    #[test]
    fn attributes_inside_subgroups_are_left_out() {
        let message = valid().get("area").unwrap_err().0;
        assert_eq!(message, format!("attribute area is missing from the header of {SOURCE}"));
    }

    #[test]
    fn missing_attribute_fails_naming_it_and_the_source() {
        let header = header("    nom_voltage : 1.8;");
        let message = header.percent("input_threshold_pct_rise").unwrap_err().0;
        assert_eq!(message, format!("attribute input_threshold_pct_rise is missing from the header of {SOURCE}"));
    }

    #[test]
    fn garbled_numbers_fail_naming_the_attribute() {
        let header = header(
            "    input_threshold_pct_rise : fifty ;\n\
             \x20   input_threshold_pct_fall : \"\" ;\n\
             \x20   nom_voltage : NaN ;\n\
             \x20   nom_temperature : inf ;\n\
             \x20   capacitive_load_unit(1, \"pf\");\n",
        );

        let message = header.number("input_threshold_pct_rise").unwrap_err().0;
        assert!(message.starts_with("attribute input_threshold_pct_rise in the header of"), "{message}");
        assert!(message.contains("'fifty'") && message.contains(SOURCE), "{message}");

        for name in ["input_threshold_pct_fall", "nom_voltage", "nom_temperature", "capacitive_load_unit"] {
            let message = header.number(name).unwrap_err().0;
            assert!(message.starts_with(&format!("attribute {name} in the header of {SOURCE}")), "{message}");
        }
    }

    #[test]
    fn percent_outside_zero_to_hundred_fails_naming_the_attribute() {
        let header = header(
            "    input_threshold_pct_rise : 150 ;\n\
             \x20   input_threshold_pct_fall : 0 ;\n\
             \x20   output_threshold_pct_rise : 100.0 ;\n\
             \x20   output_threshold_pct_fall : -5 ;\n",
        );

        let cases = [
            ("input_threshold_pct_rise", "150"),
            ("input_threshold_pct_fall", "0"),
            ("output_threshold_pct_rise", "100"),
            ("output_threshold_pct_fall", "-5"),
        ];
        for (name, shown) in cases {
            let message = header.percent(name).unwrap_err().0;
            assert_eq!(
                message,
                format!(
                    "attribute {name} in the header of {SOURCE} is {shown}, not a percentage strictly between 0 and 100"
                )
            );
        }
    }

    #[test]
    fn reading_a_file_names_it_by_its_file_name() {
        let folder = std::env::temp_dir().join(format!("uptic-header-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let good = folder.join("good.lib");
        let garbled = folder.join("garbled.lib");
        let cell = folder.join("cell.lib");
        std::fs::write(&good, "library (demo) {\n    nom_voltage : 1.8;\n}\n").unwrap();
        std::fs::write(&garbled, "library (demo) {\n    nom_voltage 1.8;\n}\n").unwrap();
        std::fs::write(&cell, "cell (demo) {\n    area : 1;\n}\n").unwrap();

        let header = Header::read(&good).unwrap();
        let garbled_message = Header::read(&garbled).unwrap_err().0;
        let cell_message = Header::read(&cell).unwrap_err().0;
        let missing_message = Header::read(&folder.join("missing.lib")).unwrap_err().0;
        std::fs::remove_dir_all(&folder).unwrap();

        assert_eq!(header.source, "good.lib");
        assert_eq!(header.number("nom_voltage").unwrap(), 1.8);
        assert!(garbled_message.contains("garbled.lib: line 2: expected ':' or '('"), "{garbled_message}");
        assert!(cell_message.starts_with("cell.lib holds a cell group"), "{cell_message}");
        assert!(missing_message.starts_with("cannot read"), "{missing_message}");
    }

    #[test]
    fn reads_the_kit_typical_header() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder holding sky130A");
        let path = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let header = Header::read(&path).unwrap();

        assert_eq!(header.source, "sky130_fd_sc_hd__tt_025C_1v80.lib");
        assert_eq!(header.percent("input_threshold_pct_rise").unwrap(), 50.0);
        assert_eq!(header.percent("slew_lower_threshold_pct_fall").unwrap(), 20.0);
        assert_eq!(header.number("nom_voltage").unwrap(), 1.8);
        assert_eq!(header.get("time_unit").unwrap(), &HeaderValue::Simple("\"1ns\"".into()));
        assert!(header.get("area").is_err());
    }
}
