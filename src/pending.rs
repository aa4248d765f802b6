use crate::error::Result;
use crate::fail;

/// Checks of signoff that judge accuracy, and the project's own accuracy rows.
pub const ACCURACY_CHECKS: [&str; 2] = ["arcs", "reference"];
pub const ACCURACY_ROWS: [&str; 6] = ["ceff", "paths", "trip", "tristate", "disable", "capacitance"];

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub check: String,
    pub item: Option<String>,
    pub reason: String,
}

/// Rows of a pending list: `NAME:CHECK[:ITEM]  reason`, with blank lines and # comments between.
pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim();
        let parts: Vec<&str> = key.splitn(3, ':').collect();
        if parts.len() < 2 || parts.iter().any(|part| part.is_empty()) {
            fail!("line {}: '{key}' is not NAME:CHECK or NAME:CHECK:ITEM", number + 1);
        }
        if reason.is_empty() {
            fail!("line {}: row {key} gives no reason", number + 1);
        }
        rows.push(Row {
            name: parts[0].to_string(),
            check: parts[1].to_string(),
            item: parts.get(2).map(|item| item.to_string()),
            reason: reason.to_string(),
        });
    }
    Ok(rows)
}

/// Cells whose signoff arcs items may stand as 'tool:' rows, and the own spec row that stands in
/// for them: signoff's deck loads a three-state output with the load index itself, while our
/// index holds the output's own capacitance too (design review R1).
pub const STAND_INS: [(&str, &str); 1] = [("sky130_fd_sc_hd__ebufn_2", "tristate")];

/// Status of each own spec row in a signoff report.json: the name and whether it passed.
pub fn spec_results(report: &str) -> Result<Vec<(String, bool)>> {
    let value: serde_json::Value =
        serde_json::from_str(report).map_err(|error| crate::error!("signoff's report is not JSON: {error}"))?;
    let Some(items) = value.pointer("/checks/spec/items").and_then(|items| items.as_array()) else {
        fail!("signoff's report has no spec items");
    };
    let mut results = Vec::new();
    for item in items {
        let (Some(name), Some(status)) =
            (item.get("name").and_then(|name| name.as_str()), item.get("status").and_then(|status| status.as_str()))
        else {
            fail!("a spec item of signoff's report has no name or status");
        };
        results.push((name.to_string(), status == "pass"));
    }
    Ok(results)
}

/// Why a row may not stand on the list, if it may not: an accuracy gate is never pending. A
/// 'tool:' row on an arcs item of a cell in STAND_INS may stand while its stand-in row passed
/// in `spec`, the spec rows of the last signoff run; without that run it may not.
pub fn accuracy_gate(row: &Row, spec: Option<&[(String, bool)]>) -> Option<String> {
    let key = match &row.item {
        Some(item) => format!("{}:{}:{item}", row.name, row.check),
        None => format!("{}:{}", row.name, row.check),
    };
    if ACCURACY_CHECKS.contains(&row.check.as_str()) {
        let cell = row.item.as_deref().and_then(|item| item.split('/').next());
        let stand_in = STAND_INS.iter().find(|(name, _)| Some(*name) == cell).map(|(_, stand_in)| *stand_in);
        return match (row.check.as_str(), row.reason.starts_with("tool:"), stand_in, spec) {
            ("arcs", true, Some(stand_in), Some(spec)) => match spec.iter().find(|(name, _)| name == stand_in) {
                Some((_, true)) => None,
                Some((_, false)) => Some(format!("{key} is a 'tool:' row whose stand-in row {stand_in} did not pass")),
                None => Some(format!("{key} is a 'tool:' row whose stand-in row {stand_in} signoff did not run")),
            },
            ("arcs", true, Some(stand_in), None) => {
                Some(format!("{key} is a 'tool:' row, and no signoff report shows its stand-in row {stand_in}"))
            }
            _ => Some(format!("{key} puts signoff's accuracy check {} on the pending list", row.check)),
        };
    }
    let names = [Some(row.check.as_str()), row.item.as_deref()];
    for name in names.into_iter().flatten() {
        let row_name = name.split('/').next().unwrap_or(name);
        if ACCURACY_ROWS.contains(&row_name) {
            return Some(format!("{key} puts the accuracy row {row_name} on the pending list"));
        }
    }
    None
}

/// Reads a pending list and fails if any row is an accuracy gate, given the spec rows of the
/// last signoff run where there is one.
pub fn check(text: &str, spec: Option<&[(String, bool)]>) -> Result<Vec<Row>> {
    let rows = parse(text)?;
    let gates: Vec<String> = rows.iter().filter_map(|row| accuracy_gate(row, spec)).collect();
    if !gates.is_empty() {
        fail!("accuracy gates stand on the pending list:\n{}", gates.join("\n"));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "# cells not built yet\nuptic:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present  not characterised yet\n\nnets:engine  the net engine is not built yet\n";

    #[test]
    fn good_list_passes() {
        let rows = check(GOOD, None).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].check, "liberty");
        assert_eq!(rows[1].item, None);
    }

    #[test]
    fn arcs_row_fails() {
        let error = check(&format!("{GOOD}uptic:arcs:sky130_fd_sc_hd__inv_1/*  too slow\n"), None).unwrap_err();
        assert!(error.0.contains("uptic:arcs"), "{error}");
    }

    #[test]
    fn reference_row_fails() {
        assert!(check("uptic:reference  median 30%\n", None).is_err());
    }

    #[test]
    fn own_accuracy_row_fails_as_check_or_item() {
        assert!(check("uptic:spec:ceff  not built\n", None).is_err());
        assert!(check("nets:ceff  not built\n", None).is_err());
        assert!(check("uptic:spec:capacitance/tt_025C_1v20  not built\n", None).is_err());
    }

    const TOOL_ROW: &str = "uptic:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/rise  tool: signoff loads Z with the index itself\n";

    fn spec(tristate: bool) -> Vec<(String, bool)> {
        vec![("files".to_string(), true), ("tristate".to_string(), tristate)]
    }

    #[test]
    fn a_tool_row_stands_while_its_stand_in_passed() {
        assert_eq!(check(TOOL_ROW, Some(&spec(true))).unwrap().len(), 1);
        let error = check(TOOL_ROW, Some(&spec(false))).unwrap_err();
        assert!(error.0.contains("stand-in row tristate did not pass"), "{error}");
        assert!(check(TOOL_ROW, None).is_err());
        assert!(check(TOOL_ROW, Some(&[("files".to_string(), true)])).is_err());
    }

    #[test]
    fn a_tool_row_of_another_cell_or_check_or_without_the_word_fails() {
        let passed = spec(true);
        assert!(check(&TOOL_ROW.replace("ebufn_2", "inv_1"), Some(&passed)).is_err());
        assert!(check(&TOOL_ROW.replace("uptic:arcs", "uptic:reference"), Some(&passed)).is_err());
        assert!(check(&TOOL_ROW.replace("tool: ", ""), Some(&passed)).is_err());
    }

    #[test]
    fn spec_results_read_signoff_report_and_fail_on_a_garbled_one() {
        let report = r#"{"checks": {"spec": {"items": [{"name": "files", "status": "pass"}, {"name": "tristate", "status": "fail"}]}}}"#;
        assert_eq!(spec_results(report).unwrap(), vec![("files".to_string(), true), ("tristate".to_string(), false)]);
        assert!(spec_results("{\"checks\": {}}").is_err());
        assert!(spec_results(r#"{"checks": {"spec": {"items": [{"name": "files"}]}}}"#).is_err());
        assert!(spec_results("not json").is_err());
    }

    #[test]
    fn row_without_reason_fails() {
        assert!(check("nets:engine\n", None).is_err());
    }

    #[test]
    fn garbled_key_fails() {
        assert!(check("nets  no check named\n", None).is_err());
        assert!(check("nets::item  empty check\n", None).is_err());
    }
}
