use std::path::Path;

use crate::error::{setup, Error, Result};

#[derive(Debug, Clone)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub items: Vec<Item>,
    pub line: usize,
}

/// `quoted` keeps how the kit wrote each value, so `function : "1"` and `values("0.0")` stay strings.
#[derive(Debug, Clone)]
pub enum Item {
    Simple { name: String, value: String, quoted: bool, line: usize },
    Complex { name: String, values: Vec<String>, quoted: Vec<bool>, line: usize },
    Group(Group),
}

/// Lines record where the text was read and are not part of the content.
impl PartialEq for Group {
    fn eq(&self, other: &Group) -> bool {
        self.kind == other.kind && self.names == other.names && self.items == other.items
    }
}

impl PartialEq for Item {
    fn eq(&self, other: &Item) -> bool {
        match (self, other) {
            (
                Item::Simple { name, value, quoted, .. },
                Item::Simple { name: other_name, value: other_value, quoted: other_quoted, .. },
            ) => name == other_name && value == other_value && quoted == other_quoted,
            (
                Item::Complex { name, values, quoted, .. },
                Item::Complex { name: other_name, values: other_values, quoted: other_quoted, .. },
            ) => name == other_name && values == other_values && quoted == other_quoted,
            (Item::Group(group), Item::Group(other_group)) => group == other_group,
            _ => false,
        }
    }
}

impl Item {
    pub fn line(&self) -> usize {
        match self {
            Item::Simple { line, .. } | Item::Complex { line, .. } => *line,
            Item::Group(group) => group.line,
        }
    }
}

/// A plain finite number; Rust's parser alone would also take "inf" and "NaN".
pub fn number(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|value| value.is_finite())
}

impl Group {
    /// The first simple or complex attribute of that name.
    pub fn item(&self, name: &str) -> Option<&Item> {
        self.items.iter().find(|item| match item {
            Item::Simple { name: found, .. } | Item::Complex { name: found, .. } => found == name,
            Item::Group(_) => false,
        })
    }

    pub fn simple(&self, name: &str) -> Option<&str> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: found, value, .. } if found == name => Some(value.as_str()),
            _ => None,
        })
    }

    pub fn number(&self, name: &str, file: &str) -> Result<Option<f64>> {
        let found = self.items.iter().find_map(|item| match item {
            Item::Simple { name: found, value, line, .. } if found == name => Some((value, *line)),
            _ => None,
        });
        match found {
            None => Ok(None),
            Some((value, line)) => match number(value) {
                Some(parsed) => Ok(Some(parsed)),
                None => setup(format!("{file}:{line}: {name} \"{value}\" is not a number")),
            },
        }
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn to_liberty(&self) -> String {
        let mut text = String::new();
        self.write(0, &mut text);
        text
    }

    fn write(&self, depth: usize, text: &mut String) {
        let indent = "    ".repeat(depth);
        let inner = "    ".repeat(depth + 1);
        let names: Vec<String> = self.names.iter().map(|name| format!("\"{name}\"")).collect();
        text.push_str(&format!("{indent}{} ({}) {{\n", self.kind, names.join(",")));
        for item in &self.items {
            match item {
                Item::Simple { name, value, quoted, .. } => {
                    text.push_str(&format!("{inner}{name} : {};\n", written(value, *quoted)));
                }
                Item::Complex { name, values, quoted, .. } => {
                    assert_eq!(values.len(), quoted.len(), "{name} has {} values but {} quoted flags", values.len(), quoted.len());
                    let values: Vec<String> = values.iter().zip(quoted).map(|(value, quoted)| written(value, *quoted)).collect();

                    // tables put one quoted row on each line, as the kit does
                    let separator = if values.len() > 1 && quoted.iter().all(|quoted| *quoted) {
                        format!(", \\\n{inner}    ")
                    } else {
                        ", ".to_string()
                    };
                    text.push_str(&format!("{inner}{name}({});\n", values.join(&separator)));
                }
                Item::Group(group) => {
                    if group.kind == "cell" {
                        text.push('\n');
                    }
                    group.write(depth + 1, text);
                }
            }
        }
        text.push_str(&format!("{indent}}}\n"));
    }
}

fn written(value: &str, quoted: bool) -> String {
    if quoted {
        format!("\"{value}\"")
    } else {
        value.to_string()
    }
}

pub fn read(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, file: &str) -> Result<Group> {
    let mut parser = Parser { lexer: Lexer { text, position: 0, line: 1, line_start: 0, file }, peeked: None, misplaced: None };

    // one library group and nothing after it
    let first = parser.take()?;
    if first.token == Token::End {
        return parser.fail(first.line, "no library group");
    }
    let library = match parser.statement(first)? {
        Item::Group(group) if group.kind == "library" => group,
        other => return parser.fail(other.line(), "expected a library group"),
    };
    let after = parser.take()?;
    match after.token {
        Token::End => Ok(library),
        Token::BraceClose => parser.fail(after.line, "a '}' that closes no group"),
        _ => parser.fail(after.line, "text after the end of the library group"),
    }
}

#[derive(Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
    End,
}

struct Lexeme {
    token: Token,
    line: usize,
    first_on_line: bool,
    column: usize,
}

struct Lexer<'a> {
    text: &'a str,
    position: usize,
    line: usize,
    line_start: usize,
    file: &'a str,
}

impl Lexer<'_> {
    fn fail<T>(&self, line: usize, what: &str) -> Result<T> {
        setup(format!("{}:{line}: {what}", self.file))
    }

    /// Called with the position just past a line break.
    fn new_line(&mut self) {
        self.line += 1;
        self.line_start = self.position;
    }

    fn byte(&self, offset: usize) -> Option<u8> {
        self.text.as_bytes().get(self.position + offset).copied()
    }

    /// Where the line after a backslash starts, if the backslash ends its line.
    fn continues(&self) -> Option<usize> {
        let mut offset = 1;
        while matches!(self.byte(offset), Some(b' ' | b'\t' | b'\r')) {
            offset += 1;
        }
        (self.byte(offset) == Some(b'\n')).then_some(offset + 1)
    }

    fn next(&mut self) -> Result<Lexeme> {
        // blanks, continuations and comments
        let mut first_on_line = self.position == 0;
        loop {
            match self.byte(0) {
                Some(b'\n') => {
                    self.position += 1;
                    self.new_line();
                    first_on_line = true;
                }
                Some(b' ' | b'\t' | b'\r') => self.position += 1,
                Some(b'\\') => match self.continues() {
                    Some(length) => {
                        self.position += length;
                        self.new_line();
                    }
                    None => return self.fail(self.line, "a backslash that does not end the line"),
                },
                Some(b'/') if self.byte(1) == Some(b'*') => {
                    let start = self.line;
                    let Some(length) = self.text[self.position + 2..].find("*/") else {
                        return self.fail(start, "unterminated comment");
                    };
                    let comment = &self.text[self.position..self.position + length + 4];
                    if let Some(last) = comment.rfind('\n') {
                        self.line += comment.bytes().filter(|byte| *byte == b'\n').count();
                        self.line_start = self.position + last + 1;
                        first_on_line = true;
                    }
                    self.position += comment.len();
                }
                _ => break,
            }
        }

        // one token
        let line = self.line;
        let column = self.position - self.line_start;
        let single = match self.byte(0) {
            None => Some(Token::End),
            Some(b'(') => Some(Token::Open),
            Some(b')') => Some(Token::Close),
            Some(b'{') => Some(Token::BraceOpen),
            Some(b'}') => Some(Token::BraceClose),
            Some(b':') => Some(Token::Colon),
            Some(b';') => Some(Token::Semicolon),
            Some(b',') => Some(Token::Comma),
            _ => None,
        };
        let token = match single {
            Some(token) => {
                if token != Token::End {
                    self.position += 1;
                }
                token
            }
            None if self.byte(0) == Some(b'"') => Token::Text(self.string()?),
            None => Token::Word(self.word()),
        };
        Ok(Lexeme { token, line, first_on_line, column })
    }

    fn string(&mut self) -> Result<String> {
        let start = self.line;
        self.position += 1;
        let mut value = String::new();
        let mut from = self.position;
        loop {
            match self.byte(0) {
                None | Some(b'\n') => return self.fail(start, "unterminated string"),
                Some(b'"') => {
                    value.push_str(&self.text[from..self.position]);
                    self.position += 1;
                    return Ok(value);
                }
                Some(b'\\') => match self.continues() {
                    Some(length) => {
                        value.push_str(&self.text[from..self.position]);
                        self.position += length;
                        self.new_line();
                        from = self.position;
                    }

                    // other escapes stay as written, and \" does not end the string
                    None => self.position += 2,
                },
                Some(_) => self.position += 1,
            }
        }
    }

    fn word(&mut self) -> String {
        let start = self.position;
        while let Some(byte) = self.byte(0) {
            let comment = byte == b'/' && self.byte(1) == Some(b'*');
            if comment || byte.is_ascii_whitespace() || b"(){}:;,\"\\".contains(&byte) {
                break;
            }
            self.position += 1;
        }
        self.text[start..self.position].to_string()
    }

    fn line_text(&self, line: usize) -> &str {
        self.text.lines().nth(line - 1).unwrap_or("").trim()
    }
}

struct Parser<'a> {
    lexer: Lexer<'a>,
    peeked: Option<Lexeme>,
    misplaced: Option<(String, usize, usize)>,
}

impl Parser<'_> {
    fn fail<T>(&self, line: usize, what: &str) -> Result<T> {
        self.lexer.fail(line, what)
    }

    fn take(&mut self) -> Result<Lexeme> {
        match self.peeked.take() {
            Some(lexeme) => Ok(lexeme),
            None => self.lexer.next(),
        }
    }

    fn peek(&mut self) -> Result<&Lexeme> {
        if self.peeked.is_none() {
            self.peeked = Some(self.lexer.next()?);
        }
        Ok(self.peeked.as_ref().unwrap())
    }

    /// A semicolon, or else the statement must end its line.
    fn end_of_statement(&mut self, name: &str) -> Result<()> {
        let next = self.peek()?;
        if next.token == Token::Semicolon {
            self.take()?;
        } else if !(next.first_on_line || matches!(next.token, Token::BraceClose | Token::End)) {
            let line = next.line;
            return self.fail(line, &format!("expected ';' after {name}"));
        }
        Ok(())
    }

    fn statement(&mut self, first: Lexeme) -> Result<Item> {
        let line = first.line;
        let indent = first.first_on_line.then_some(first.column);
        let name = match first.token {
            Token::Word(name) => name,
            Token::BraceClose => return self.fail(line, "a '}' that closes no group"),
            _ => return self.neither(line),
        };
        let next = self.take()?;
        match next.token {
            Token::Colon => {
                let value = self.take()?;
                let (value, quoted) = match value.token {
                    Token::Word(value) => (value, false),
                    Token::Text(value) => (value, true),
                    _ => return self.fail(line, &format!("{name} has no value")),
                };
                self.end_of_statement(&name)?;
                Ok(Item::Simple { name, value, quoted, line })
            }
            Token::Open => {
                let (values, quoted) = self.values(&name)?;
                if self.peek()?.token == Token::BraceOpen {
                    self.take()?;
                    let items = self.body(&name, line, indent)?;
                    return Ok(Item::Group(Group { kind: name, names: values, items, line }));
                }
                self.end_of_statement(&name)?;
                Ok(Item::Complex { name, values, quoted, line })
            }
            Token::Word(_) | Token::Text(_) if !next.first_on_line => self.fail(line, &format!("missing ':' after {name}")),
            _ => self.neither(line),
        }
    }

    fn neither<T>(&self, line: usize) -> Result<T> {
        let text = self.lexer.line_text(line);
        self.fail(line, &format!("neither an attribute nor a group: {text}"))
    }

    fn values(&mut self, name: &str) -> Result<(Vec<String>, Vec<bool>)> {
        let mut values = Vec::new();
        let mut quoted = Vec::new();
        let mut next = self.take()?;
        if next.token == Token::Close {
            return Ok((values, quoted));
        }
        loop {
            match next.token {
                Token::Word(value) => {
                    values.push(value);
                    quoted.push(false);
                }
                Token::Text(value) => {
                    values.push(value);
                    quoted.push(true);
                }
                _ => return self.fail(next.line, &format!("expected a value in {name}(...)")),
            }
            let after = self.take()?;
            match after.token {
                Token::Comma => next = self.take()?,
                Token::Close => return Ok((values, quoted)),
                _ => return self.fail(after.line, &format!("expected ',' or ')' in {name}(...)")),
            }
        }
    }

    fn body(&mut self, kind: &str, line: usize, indent: Option<usize>) -> Result<Vec<Item>> {
        let mut items = Vec::new();
        loop {
            let next = self.take()?;
            match next.token {
                Token::BraceClose => {
                    let closing = next.first_on_line.then_some(next.column);
                    if self.misplaced.is_none() && indent.is_some() && closing.is_some() && indent != closing {
                        self.misplaced = Some((kind.to_string(), line, next.line));
                    }
                    return Ok(items);
                }

                // a '}' indented like an outer group's has most likely closed a group early
                Token::End => {
                    let end = next.line;
                    return match &self.misplaced {
                        Some((inner, opened, closed)) => self.fail(
                            *opened,
                            &format!("{inner} group seems not closed: the file ends inside {kind} (line {end}), and the '}}' at line {closed} is indented like an outer group's"),
                        ),
                        None => self.fail(line, &format!("{kind} group opened here is not closed by the end of the file (line {end})")),
                    };
                }
                _ => items.push(self.statement(next)?),
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"library ("small") {
    define(driver_model,library,string);
    /* units
       and such */
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_wire_load_mode : top;
    default_wire_load : "Small" ;
    nom_voltage : 1.8
    voltage_map("VPWR", 1.8000000000);
    cell ("inv") {
        pin ("A","B") {
            function : "1";
            rise_power ("scalar") {
                values("0.0000000000");
            }
            cell_rise ("del_1_7_7") {
                index_1("0.01, 0.02");
                values("0.1, 0.2", \
                    "0.3, 0.4");
            }
        }
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H";
        }
        leakage_power () {
            when : "!A";
        }
    }
}
"#;

    fn error(text: &str) -> String {
        match parse(text, "bad.lib") {
            Ok(_) => panic!("parsed: {text}"),
            Err(error) => error.to_string(),
        }
    }

    #[test]
    fn reads_what_the_kit_writes() {
        let library = parse(SMALL, "small.lib").unwrap();
        assert_eq!((library.kind.as_str(), library.names.as_slice(), library.line), ("library", &["small".to_string()][..], 1));
        assert_eq!(library.simple("delay_model"), Some("table_lookup"));
        assert_eq!(library.simple("bus_naming_style"), Some("%s[%d]"));
        assert_eq!(library.simple("default_wire_load_mode"), Some("top"));
        assert_eq!(library.simple("default_wire_load"), Some("Small"));
        assert_eq!(library.number("nom_voltage", "small.lib").unwrap(), Some(1.8));
        assert_eq!(library.number("nom_process", "small.lib").unwrap(), None);
        assert_eq!(library.item("technology").map(Item::line), Some(5));
        match library.item("capacitive_load_unit") {
            Some(Item::Complex { values, quoted, .. }) => {
                assert_eq!(values, &["1.0000000000", "pf"]);
                assert_eq!(quoted, &[false, true]);
            }
            other => panic!("{other:?}"),
        }

        let cell = library.groups("cell").next().unwrap();
        assert_eq!(cell.line, 14);
        let pin = cell.groups("pin").next().unwrap();
        assert_eq!(pin.names, ["A", "B"]);
        let table = pin.groups("cell_rise").next().unwrap();
        match &table.items[1] {
            Item::Complex { name, values, line, .. } => {
                assert_eq!(name, "values");
                assert_eq!(values, &["0.1, 0.2", "0.3, 0.4"]);
                assert_eq!(*line, 22);
            }
            other => panic!("{other:?}"),
        }
        assert_eq!(cell.groups("statetable").next().unwrap().simple("table"), Some("L L : - : L,L H : - : H"));
        assert!(cell.groups("leakage_power").next().unwrap().names.is_empty());
    }

    #[test]
    fn writes_like_the_kit() {
        let text = "library (\"tiny\") {\n    delay_model : \"table_lookup\";\n    revision : 1.0;\n    voltage_map(\"VPWR\", 1.8);\n\n    cell (\"inv\") {\n        leakage_power () {\n            when : \"A\";\n        }\n        cell_rise (\"del_1_7_7\") {\n            values(\"0.1, 0.2\", \\\n                \"0.3, 0.4\");\n        }\n    }\n}\n";
        assert_eq!(parse(text, "tiny.lib").unwrap().to_liberty(), text);
    }

    #[test]
    fn written_text_reads_back_equal() {
        let library = parse(SMALL, "small.lib").unwrap();
        let again = parse(&library.to_liberty(), "written.lib").unwrap();
        assert_eq!(again, library);
        assert_eq!(again.to_liberty(), library.to_liberty());
    }

    #[test]
    fn garbled_text_names_file_and_line() {
        let cases = [
            ("library (\"x\") {\n    nom_voltage : \"1.8;\n}\n", "bad.lib:2: unterminated string"),
            ("library (\"x\") {\n    cell (\"a\") {\n        area : 1;\n}\n", "bad.lib:2: cell group seems not closed: the file ends inside library (line 5)"),
            ("library (\"x\") {\n    cell (\"a\") {\n        area : 1;\n    }\n", "bad.lib:1: library group opened here is not closed by the end of the file (line 5)"),
            ("library (\"x\") {\n    nom_voltage : 1.8;\n}\n}\n", "bad.lib:4: a '}' that closes no group"),
            ("library (\"x\") {\n    nom_voltage 1.8;\n}\n", "bad.lib:2: missing ':' after nom_voltage"),
            ("library (\"x\") {\n    this\n    nom_voltage : 1.8;\n}\n", "bad.lib:2: neither an attribute nor a group: this"),
            ("library (\"x\") {\n    \"stray\";\n}\n", "bad.lib:2: neither an attribute nor a group: \"stray\";"),
            ("library (\"x\") {\n    nom_voltage : ;\n}\n", "bad.lib:2: nom_voltage has no value"),
            ("library (\"x\") {\n    nom_voltage : 1.8 V;\n}\n", "bad.lib:2: expected ';' after nom_voltage"),
            ("library (\"x\") {\n    index_1(\"1\" \"2\");\n}\n", "bad.lib:2: expected ',' or ')' in index_1(...)"),
            ("library (\"x\") {\n    index_1(\"1\",);\n}\n", "bad.lib:2: expected a value in index_1(...)"),
            ("library (\"x\") {\n    values(\"1\", \\ x\n    \"2\");\n}\n", "bad.lib:2: a backslash that does not end the line"),
            ("library (\"x\") {\n    /* open\n}\n", "bad.lib:2: unterminated comment"),
            ("library (\"x\") {\n}\ncell (\"y\") {\n}\n", "bad.lib:3: text after the end of the library group"),
            ("cell (\"y\") {\n}\n", "bad.lib:1: expected a library group"),
            ("/* nothing */\n", "bad.lib:2: no library group"),
        ];
        for (text, expected) in cases {
            let found = error(text);
            assert!(found.starts_with(expected), "{found}\nexpected {expected}");
        }
    }

    #[test]
    fn garbled_number_names_its_line() {
        let library = parse("library (\"x\") {\n    nom_voltage : 1.8;\n    nom_temperature : 2S;\n    nom_process : inf;\n}\n", "n.lib").unwrap();
        assert_eq!(library.number("nom_voltage", "n.lib").unwrap(), Some(1.8));
        assert_eq!(library.number("nom_temperature", "n.lib").unwrap_err(), Error::Setup("n.lib:3: nom_temperature \"2S\" is not a number".into()));
        assert!(library.number("nom_process", "n.lib").unwrap_err().to_string().starts_with("n.lib:4:"));
    }

    #[test]
    fn continuation_inside_a_string_joins_it() {
        let library = parse("library (\"x\") {\n    table : \"L H \\\n H L\";\n    area : 2\n}\n", "c.lib").unwrap();
        assert_eq!(library.simple("table"), Some("L H  H L"));
        assert_eq!(library.item("area").map(Item::line), Some(4));
    }
}
