use nom::branch::alt;
use nom::bytes::complete::{is_not, tag, take_until, take_while, take_while1};
use nom::character::complete::char;
use nom::combinator::{not, recognize};
use nom::error::{ErrorKind, ParseError};
use nom::multi::many1_count;
use nom::sequence::terminated;
use nom::IResult;

use crate::error::{Error, Result};

// TREE

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub items: Vec<Item>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    Simple { name: String, value: Value },
    Complex { name: String, values: Vec<Value> },
    Group(Group),
}

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Quoted(String),
    Bare(String),
}

impl Value {
    pub fn text(&self) -> &str {
        match self {
            Value::Quoted(text) | Value::Bare(text) => text,
        }
    }

    fn into_text(self) -> String {
        match self {
            Value::Quoted(text) | Value::Bare(text) => text,
        }
    }
}

impl Group {
    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    /// A repeated attribute gives its last value, the one Liberty readers keep.
    pub fn simple(&self, name: &str) -> Option<&Value> {
        self.items.iter().rev().find_map(|item| match item {
            Item::Simple { name: found, value } if found == name => Some(value),
            _ => None,
        })
    }

    /// A repeated attribute gives its last values, the ones Liberty readers keep.
    pub fn complex(&self, name: &str) -> Option<&[Value]> {
        self.items.iter().rev().find_map(|item| match item {
            Item::Complex { name: found, values } if found == name => Some(values.as_slice()),
            _ => None,
        })
    }
}

// ENTRY

pub fn parse(text: &str) -> Result<Group> {
    match document(text) {
        Ok((_, group)) => Ok(group),
        Err(nom::Err::Error(failure)) | Err(nom::Err::Failure(failure)) => Err(describe(text, failure)),
        Err(nom::Err::Incomplete(_)) => Err(Error("the Liberty text ends too early".to_string())),
    }
}

fn document(text: &str) -> Parsed<'_, Group> {
    let input = text.strip_prefix('\u{feff}').unwrap_or(text);
    let (rest, _) = space(input)?;
    if rest.is_empty() {
        return fail(rest, "a group such as library (name) { ... }");
    }

    let (after, item) = item(rest, 0)?;
    let Item::Group(group) = item else {
        return fail(rest, "a group such as library (name) { ... }");
    };

    let (after, _) = space(after)?;
    if !after.is_empty() {
        return fail(after, "the end of the text after the top-level group");
    }
    Ok((after, group))
}

// ERRORS

type Parsed<'a, T> = IResult<&'a str, T, Failure<'a>>;

/// Groups may nest this deep; deeper text is refused rather than risking the stack.
const DEEPEST_NESTING: usize = 64;

#[derive(Debug)]
struct Failure<'a> {
    at: &'a str,
    expected: String,
    /// Where the group or list that is left open began.
    opened: Option<&'a str>,
}

impl<'a> ParseError<&'a str> for Failure<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        Failure { at: input, expected: kind.description().to_string(), opened: None }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

fn fail<'a, T>(at: &'a str, expected: impl Into<String>) -> Parsed<'a, T> {
    Err(nom::Err::Failure(Failure { at, expected: expected.into(), opened: None }))
}

fn fail_open<'a, T>(at: &'a str, expected: String, opened: &'a str) -> Parsed<'a, T> {
    Err(nom::Err::Failure(Failure { at, expected, opened: Some(opened) }))
}

fn describe(text: &str, failure: Failure) -> Error {
    let line = line_of(text, failure.at);

    let snippet: String = failure.at.split('\n').next().unwrap_or("").trim_end_matches('\r').chars().take(40).collect();
    let found = if failure.at.is_empty() {
        "the end of the text".to_string()
    } else if snippet.trim().is_empty() {
        "the end of the line".to_string()
    } else {
        format!("'{snippet}'")
    };

    let mut expected = failure.expected;
    if let Some(opened) = failure.opened {
        expected.push_str(&format!(" opened on line {}", line_of(text, opened)));
    }
    Error(format!("line {line}: expected {expected}, found {found}"))
}

fn line_of(text: &str, at: &str) -> usize {
    let offset = text.len() - at.len();
    text.as_bytes()[..offset].iter().filter(|&&byte| byte == b'\n').count() + 1
}

// LAYOUT

/// Skips blanks, line breaks, comments and continuations.
fn space(input: &str) -> Parsed<'_, ()> {
    skip(input, true)
}

/// Skips blanks, comments and continuations, stopping before a line break.
fn blank(input: &str) -> Parsed<'_, ()> {
    skip(input, false)
}

fn skip(mut input: &str, newlines: bool) -> Parsed<'_, ()> {
    loop {
        let (rest, _) = take_while(|character| is_blank(character) || (newlines && character == '\n'))(input)?;
        input = rest;

        if input.starts_with("/*") {
            match take_until::<_, _, Failure>("*/")(&input[2..]) {
                Ok((rest, _)) => input = &rest[2..],
                Err(_) => return fail(input, "'*/' to close this comment"),
            }
        } else if input.starts_with("//") {
            let (rest, _) = take_while(|character| character != '\n')(input)?;
            input = rest;
        } else if let Some(rest) = input.strip_prefix('\\') {
            let (rest, _) = take_while(is_blank)(rest)?;
            match rest.strip_prefix('\n') {
                Some(rest) => input = rest,
                None => return fail(input, "a line break after '\\'"),
            }
        } else {
            return Ok((input, ()));
        }
    }
}

// TOKENS

fn name(input: &str) -> Parsed<'_, &str> {
    take_while1(is_name_character)(input)
}

pub(crate) fn is_name_character(character: char) -> bool {
    character.is_ascii_alphanumeric() || character == '_' || character == '.'
}

fn is_blank(character: char) -> bool {
    matches!(character, ' ' | '\t' | '\r' | '\x0c')
}

fn value<'a>(input: &'a str, owner: &str) -> Parsed<'a, Value> {
    if input.starts_with('"') {
        let (rest, text) = quoted(input)?;
        return Ok((rest, Value::Quoted(text)));
    }

    match bare(input) {
        Ok((rest, text)) => Ok((rest, Value::Bare(text.to_string()))),
        Err(_) => fail(input, format!("a value for {owner}")),
    }
}

/// A word, number or expression; inner blanks are kept, trailing ones dropped.
fn bare(input: &str) -> Parsed<'_, &str> {
    let slash = terminated(tag("/"), not(alt((tag("*"), tag("/")))));
    let (_, run) = recognize(many1_count(alt((is_not(";,(){}\"\\/\r\n"), slash))))(input)?;
    let text = run.trim_end();
    Ok((&input[text.len()..], text))
}

fn quoted(input: &str) -> Parsed<'_, String> {
    let (mut rest, _) = char('"')(input)?;
    let mut text = String::new();

    loop {
        let (after, run) = take_while(|character| !matches!(character, '"' | '\\' | '\n'))(rest)?;
        text.push_str(run);

        if let Some(after) = after.strip_prefix('"') {
            return Ok((after, text));
        }

        if let Some(after) = after.strip_prefix('\\') {
            let (next, _) = take_while(is_blank)(after)?;
            if let Some(next) = next.strip_prefix('\n') {
                rest = next;
                continue;
            }

            // Keep other escapes such as \" as written, so the text can be written back.
            if let Some(escaped) = after.chars().next() {
                text.push('\\');
                text.push(escaped);
                rest = &after[escaped.len_utf8()..];
                continue;
            }
        }

        return fail(input, "'\"' to end this string before the line ends");
    }
}

// STATEMENTS

fn item(input: &str, depth: usize) -> Parsed<'_, Item> {
    let (rest, name) = name(input).or_else(|_| fail(input, "an attribute or group name"))?;
    let (rest, _) = blank(rest)?;

    // Simple attribute
    if let Some(rest) = rest.strip_prefix(':') {
        let (rest, _) = blank(rest)?;
        let (rest, value) = value(rest, name)?;
        let (rest, _) = statement_end(rest, name)?;
        let name = name.to_string();
        return Ok((rest, Item::Simple { name, value }));
    }

    if !rest.starts_with('(') {
        return fail(rest, format!("':' or '(' after {name}"));
    }
    let (rest, values) = values(rest, name)?;
    let (after, _) = blank(rest)?;

    // Group
    if after.starts_with('{') {
        return group(after, name, values, depth);
    }
    if after.starts_with('\n') {
        let (next, _) = space(after)?;
        if next.starts_with('{') {
            return group(next, name, values, depth);
        }
    }

    // Complex attribute; the semicolon may be left out at the end of a line or group.
    let name = name.to_string();
    if let Some(after) = after.strip_prefix(';') {
        return Ok((after, Item::Complex { name, values }));
    }
    if after.is_empty() || after.starts_with('\n') || after.starts_with('}') {
        return Ok((after, Item::Complex { name, values }));
    }
    fail(after, format!("';' or '{{' after {name} (...)"))
}

/// The semicolon may be left out at the end of a line or group.
fn statement_end<'a>(input: &'a str, name: &str) -> Parsed<'a, ()> {
    let (rest, _) = blank(input)?;
    if let Some(rest) = rest.strip_prefix(';') {
        return Ok((rest, ()));
    }
    if rest.is_empty() || rest.starts_with('\n') || rest.starts_with('}') {
        return Ok((rest, ()));
    }
    fail(rest, format!("';' after the value of {name}"))
}

fn values<'a>(input: &'a str, owner: &str) -> Parsed<'a, Vec<Value>> {
    let (rest, _) = char('(')(input)?;
    let (mut rest, _) = space(rest)?;
    let mut values = Vec::new();

    if let Some(after) = rest.strip_prefix(')') {
        return Ok((after, values));
    }

    loop {
        let (after, value) = value(rest, owner)?;
        values.push(value);

        let (after, _) = space(after)?;
        if let Some(after) = after.strip_prefix(',') {
            (rest, _) = space(after)?;
            continue;
        }
        if let Some(after) = after.strip_prefix(')') {
            return Ok((after, values));
        }
        return fail_open(after, format!("',' or ')' in the list of {owner}"), input);
    }
}

fn group<'a>(input: &'a str, kind: &str, args: Vec<Value>, depth: usize) -> Parsed<'a, Item> {
    if depth >= DEEPEST_NESTING {
        return fail(input, format!("at most {DEEPEST_NESTING} nested groups"));
    }

    let args: Vec<String> = args.into_iter().map(Value::into_text).collect();
    let (mut rest, _) = char('{')(input)?;
    let mut items = Vec::new();

    loop {
        let (after, _) = space(rest)?;
        if let Some(after) = after.strip_prefix('}') {
            let kind = kind.to_string();
            return Ok((after, Item::Group(Group { kind, args, items })));
        }
        if after.is_empty() {
            let expected = format!("'}}' to close {kind} ({})", args.join(", "));
            return fail_open(after, expected, input);
        }

        let (after, item) = item(after, depth + 1)?;
        items.push(item);
        rest = after;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn failure(text: &str) -> String {
        match parse(text) {
            Ok(group) => panic!("garbled text parsed as {group:?}"),
            Err(error) => error.0,
        }
    }

    fn bare_value(text: &str) -> Value {
        Value::Bare(text.to_string())
    }

    fn quoted_value(text: &str) -> Value {
        Value::Quoted(text.to_string())
    }

    #[test]
    fn simple_attributes_keep_quoted_and_bare_values() {
        let library = parse(
            "library (demo) {\n\
             \x20   delay_model : table_lookup ;\n\
             \x20   time_unit : \"1ns\";\n\
             \x20   slew_derate : -1.5e-3;\n\
             \x20   revision : 1.0000000000;\n\
             \x20   vil : 0.3 * VDD ;\n\
             }\n",
        )
        .unwrap();

        assert_eq!(library.kind, "library");
        assert_eq!(library.args, vec!["demo"]);
        assert_eq!(library.simple("delay_model"), Some(&bare_value("table_lookup")));
        assert_eq!(library.simple("time_unit"), Some(&quoted_value("1ns")));
        assert_eq!(library.simple("slew_derate"), Some(&bare_value("-1.5e-3")));
        assert_eq!(library.simple("revision").unwrap().text(), "1.0000000000");
        assert_eq!(library.simple("vil"), Some(&bare_value("0.3 * VDD")));
        assert_eq!(library.simple("missing"), None);
    }

    #[test]
    fn complex_attributes_and_defines_keep_their_values() {
        let library = parse(
            "library (\"demo\") {\n\
             \x20   define(def_sim_opt,library,string);\n\
             \x20   technology(\"cmos\");\n\
             \x20   capacitive_load_unit(1.0000000000, \"pf\");\n\
             \x20   fanout_length( 1, 23.2746);\n\
             }\n",
        )
        .unwrap();

        assert_eq!(library.args, vec!["demo"]);
        assert_eq!(
            library.complex("define").unwrap(),
            &[bare_value("def_sim_opt"), bare_value("library"), bare_value("string")]
        );
        assert_eq!(library.complex("technology").unwrap(), &[quoted_value("cmos")]);
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), &[bare_value("1.0000000000"), quoted_value("pf")]);
        assert_eq!(library.complex("fanout_length").unwrap(), &[bare_value("1"), bare_value("23.2746")]);
    }

    #[test]
    fn semicolons_may_be_left_out_at_line_ends_and_before_braces() {
        let library = parse(
            "library (demo) {\n\
             \x20   technology(\"cmos\")\n\
             \x20   delay_model : table_lookup\n\
             \x20   cell (inv) { area : 3.75 }\n\
             \x20   cell (buf) { index_1(\"1, 2\") }\n\
             }",
        )
        .unwrap();

        assert_eq!(library.complex("technology").unwrap(), &[quoted_value("cmos")]);
        assert_eq!(library.simple("delay_model"), Some(&bare_value("table_lookup")));
        let cells: Vec<&Group> = library.groups("cell").collect();
        assert_eq!(cells.len(), 2);
        assert_eq!(cells[0].simple("area"), Some(&bare_value("3.75")));
        assert_eq!(cells[1].complex("index_1").unwrap(), &[quoted_value("1, 2")]);
    }

    #[test]
    fn comments_are_skipped_anywhere() {
        let library = parse(
            "/* leading */ // line comment\n\
             library /* a */ (demo) /* b */ { // after the brace\n\
             \x20   area /* c */ : /* d */ 3.75 /* e */ ; // trailing\n\
             \x20   index_1 ( /* f */ \"1, 2\" /* g\n\
             \x20            spanning lines */ , 3 ) ;\n\
             \x20   /* before the end */\n\
             } /* after the end */\n\
             // last line",
        )
        .unwrap();

        assert_eq!(library.simple("area"), Some(&bare_value("3.75")));
        assert_eq!(library.complex("index_1").unwrap(), &[quoted_value("1, 2"), bare_value("3")]);
        assert_eq!(library.items.len(), 2);
    }

    #[test]
    fn continuations_join_lines_inside_and_between_strings() {
        let library = parse(
            "library (demo) {\n\
             \x20   values (\"1, 2\", \\\n\
             \x20           \"3, 4\");\n\
             \x20   index_1 (\"0.1, 0.2, \\\n\
             0.3\");\n\
             \x20   values_crlf (\"5, 6\", \\\r\n\
             \x20           \"7, 8\");\r\n\
             }\n",
        )
        .unwrap();

        assert_eq!(library.complex("values").unwrap(), &[quoted_value("1, 2"), quoted_value("3, 4")]);
        assert_eq!(library.complex("index_1").unwrap(), &[quoted_value("0.1, 0.2, 0.3")]);
        assert_eq!(library.complex("values_crlf").unwrap(), &[quoted_value("5, 6"), quoted_value("7, 8")]);
    }

    #[test]
    fn nested_groups_with_empty_args_and_dotted_names() {
        let library = parse(
            "library (demo) {\n\
             \x20   cell (\"sky130_fd_sc_hd__inv_1\") {\n\
             \x20       pin (\"Y\") {\n\
             \x20           timing () {\n\
             \x20               related_pin : \"A\";\n\
             \x20               cell_rise (\"scalar\") { values (\"0.0000000000\"); }\n\
             \x20           }\n\
             \x20           timing ( ) { }\n\
             \x20       }\n\
             \x20       my.attribute_2 : 1;\n\
             \x20       ff (IQ, IQ_N)\n\
             \x20       {\n\
             \x20           next_state : \"D\";\n\
             \x20       }\n\
             \x20   }\n\
             }\n",
        )
        .unwrap();

        let cell = library.groups("cell").next().unwrap();
        assert_eq!(cell.args, vec!["sky130_fd_sc_hd__inv_1"]);
        assert_eq!(cell.simple("my.attribute_2"), Some(&bare_value("1")));

        let pin = cell.groups("pin").next().unwrap();
        let timings: Vec<&Group> = pin.groups("timing").collect();
        assert_eq!(timings.len(), 2);
        assert!(timings[0].args.is_empty());
        assert!(timings[1].items.is_empty());
        assert_eq!(timings[0].simple("related_pin"), Some(&quoted_value("A")));

        let rise = timings[0].groups("cell_rise").next().unwrap();
        assert_eq!(rise.args, vec!["scalar"]);
        assert_eq!(rise.complex("values").unwrap(), &[quoted_value("0.0000000000")]);

        let flop = cell.groups("ff").next().unwrap();
        assert_eq!(flop.args, vec!["IQ", "IQ_N"]);
        assert_eq!(flop.simple("next_state"), Some(&quoted_value("D")));
    }

    #[test]
    fn repeated_attribute_gives_its_last_value() {
        let library = parse("library (demo) { area : 1; area : 2; }").unwrap();
        assert_eq!(library.simple("area"), Some(&bare_value("2")));
    }

    #[test]
    fn unclosed_group_fails_naming_the_line_it_opened_on() {
        let message = failure("library (demo) {\n    cell (inv) {\n        area : 1;\n}\n");
        assert!(message.starts_with("line 5: expected '}' to close library (demo)"), "{message}");
        assert!(message.contains("opened on line 1"), "{message}");
    }

    #[test]
    fn missing_colon_fails_with_its_line() {
        let message = failure("library (demo) {\n    area : 1;\n    time_unit \"1ns\";\n}\n");
        assert!(message.starts_with("line 3: expected ':' or '(' after time_unit"), "{message}");
    }

    #[test]
    fn unterminated_string_fails_with_its_line() {
        let message = failure("library (demo) {\n    time_unit : \"1ns;\n    area : 1;\n}\n");
        assert!(message.starts_with("line 2: expected '\"' to end this string"), "{message}");
    }

    #[test]
    fn trailing_garbage_after_the_library_fails() {
        let message = failure("library (demo) {\n    area : 1;\n}\ncell (x) { }\n");
        assert!(message.starts_with("line 4: expected the end of the text after the top-level group"), "{message}");
    }

    #[test]
    fn other_garbled_texts_fail_with_their_lines() {
        let cases = [
            ("", "line 1: expected a group"),
            ("area : 1;", "line 1: expected a group"),
            ("library (demo) {\n    area : ;\n}", "line 2: expected a value for area"),
            ("library (demo) {\n    area : 1 2 \"x\";\n}", "line 2: expected ';' after the value of area"),
            ("library (demo) {\n    index_1 (1, 2;\n}", "line 2: expected ',' or ')' in the list of index_1"),
            ("library (demo) {\n    index_1 (1, , 2);\n}", "line 2: expected a value for index_1"),
            ("library (demo) {\n    index_1 (1) x;\n}", "line 2: expected ';' or '{' after index_1"),
            ("library (demo) {\n  /* open\n}\n", "line 2: expected '*/' to close this comment"),
            ("library (demo) {\n    ; area : 1;\n}", "line 2: expected an attribute or group name"),
            ("library (demo) {\n    values (\"1\", \\ x);\n}", "line 2: expected a line break after '\\'"),
        ];

        for (text, start) in cases {
            let message = failure(text);
            assert!(message.starts_with(start), "{text:?} gave {message}");
        }
    }

    #[test]
    fn deep_nesting_is_refused() {
        let text = format!("{}{}", "g () {".repeat(100), "}".repeat(100));
        let message = failure(&text);
        assert!(message.contains("at most 64 nested groups"), "{message}");
    }

    #[test]
    fn parses_the_kit_typical_library() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder holding sky130A");
        let path =
            std::path::Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let text = std::fs::read_to_string(&path).unwrap();

        let started = std::time::Instant::now();
        let library = parse(&text).unwrap();
        eprintln!("parsed {} in {:?}", path.display(), started.elapsed());

        assert_eq!(library.kind, "library");
        assert_eq!(library.args, vec!["sky130_fd_sc_hd__tt_025C_1v80"]);
        assert_eq!(library.simple("time_unit"), Some(&quoted_value("1ns")));
        assert!(library.groups("cell").count() > 400);

        let inverter = library.groups("cell").find(|cell| cell.args == ["sky130_fd_sc_hd__inv_1"]).unwrap();
        let input = inverter.groups("pin").find(|pin| pin.args == ["A"]).unwrap();
        assert_eq!(input.simple("capacitance"), Some(&bare_value("0.0023020000")));
    }
}
