use std::collections::BTreeMap;

use crate::error::Result;
use crate::fail;

pub const CELL_BENCH: &str = include_str!("../../decks/cell.sp");

/// Session settings sent before the circuit; they are part of what a result depends on.
pub const PRELUDE: [&str; 2] = ["set ngbehavior=hsa", "set ng_nomodcheck"];

/// Fills every `{name}` of a template; a placeholder left without a value is an error.
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut text = String::with_capacity(template.len() * 2);
    let mut rest = template;
    while let Some(start) = rest.find('{') {
        text.push_str(&rest[..start]);
        let Some(length) = rest[start..].find('}') else {
            fail!("unclosed placeholder in deck template near '{}'", &rest[start..rest.len().min(start + 20)]);
        };
        let name = &rest[start + 1..start + length];
        match values.get(name) {
            Some(value) => text.push_str(value),
            None => fail!("deck template placeholder {{{name}}} has no value"),
        }
        rest = &rest[start + length + 1..];
    }
    text.push_str(rest);
    Ok(text)
}

/// Node name used in the bench for a cell port.
pub fn node(port: &str) -> String {
    port.to_ascii_lowercase()
}

/// A number as ngspice reads it, the same text for the same value every time.
pub fn number(value: f64) -> String {
    format!("{value:e}")
}

/// `alter` of a PWL source to the given (time, voltage) corners, ending flat at 1 s.
pub fn alter_pwl(source: &str, corners: &[(f64, f64)]) -> String {
    let mut text = format!("alter @{source}[pwl] = [");
    for (time, volts) in corners {
        text.push_str(&format!(" {} {}", number(*time), number(*volts)));
    }
    let last = corners.last().map(|corner| corner.1).unwrap_or(0.0);
    text.push_str(&format!(" 1 {} ]", number(last)));
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_fills_placeholders() {
        let mut values = BTreeMap::new();
        values.insert("cell", "inv".to_string());
        values.insert("temp", "25".to_string());
        assert_eq!(render("* {cell} at {temp} C", &values).unwrap(), "* inv at 25 C");
    }

    #[test]
    fn render_fails_on_a_placeholder_without_value() {
        let values = BTreeMap::new();
        let error = render("* {cell}", &values).unwrap_err();
        assert!(error.0.contains("{cell}"), "{error}");
    }

    #[test]
    fn render_fails_on_an_unclosed_placeholder() {
        let values = BTreeMap::new();
        assert!(render("* {cell", &values).is_err());
    }

    #[test]
    fn alter_pwl_ends_flat() {
        assert_eq!(
            alter_pwl("va", &[(0.0, 0.0), (5e-11, 0.0), (1e-10, 1.8)]),
            "alter @va[pwl] = [ 0e0 0e0 5e-11 0e0 1e-10 1.8e0 1 1.8e0 ]"
        );
    }
}
