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

/// Why a row may not stand on the list, if it may not: an accuracy gate is never pending.
pub fn accuracy_gate(row: &Row) -> Option<String> {
    let key = match &row.item {
        Some(item) => format!("{}:{}:{item}", row.name, row.check),
        None => format!("{}:{}", row.name, row.check),
    };
    if ACCURACY_CHECKS.contains(&row.check.as_str()) {
        return Some(format!("{key} puts signoff's accuracy check {} on the pending list", row.check));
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

/// Reads a pending list and fails if any row is an accuracy gate.
pub fn check(text: &str) -> Result<Vec<Row>> {
    let rows = parse(text)?;
    let gates: Vec<String> = rows.iter().filter_map(accuracy_gate).collect();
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
        let rows = check(GOOD).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].check, "liberty");
        assert_eq!(rows[1].item, None);
    }

    #[test]
    fn arcs_row_fails() {
        let error = check(&format!("{GOOD}uptic:arcs:sky130_fd_sc_hd__inv_1/*  too slow\n")).unwrap_err();
        assert!(error.0.contains("uptic:arcs"), "{error}");
    }

    #[test]
    fn reference_row_fails() {
        assert!(check("uptic:reference  median 30%\n").is_err());
    }

    #[test]
    fn own_accuracy_row_fails_as_check_or_item() {
        assert!(check("uptic:spec:ceff  not built\n").is_err());
        assert!(check("nets:ceff  not built\n").is_err());
        assert!(check("uptic:spec:capacitance/tt_025C_1v20  not built\n").is_err());
    }

    #[test]
    fn row_without_reason_fails() {
        assert!(check("nets:engine\n").is_err());
    }

    #[test]
    fn garbled_key_fails() {
        assert!(check("nets  no check named\n").is_err());
        assert!(check("nets::item  empty check\n").is_err());
    }
}
