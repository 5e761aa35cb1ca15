use std::path::Path;

use crate::error::{setup, Result};

/// One cell instance, with its (pin, net) connections in the order written.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, String)>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub file: String,
    pub module: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Netlist {
    /// The instance and output pin that drive a net; is_output tells from (cell, pin) whether the pin is an output.
    pub fn driver(&self, net: &str, is_output: impl Fn(&str, &str) -> bool) -> Option<(&Instance, &str)> {
        self.connections(net).into_iter().find(|(instance, pin)| is_output(&instance.cell, pin))
    }

    /// Every instance input on a net, in the order written.
    pub fn loads(&self, net: &str, is_output: impl Fn(&str, &str) -> bool) -> Vec<(&Instance, &str)> {
        self.connections(net).into_iter().filter(|(instance, pin)| !is_output(&instance.cell, pin)).collect()
    }

    fn connections<'a>(&'a self, net: &str) -> Vec<(&'a Instance, &'a str)> {
        let mut found = Vec::new();
        for instance in &self.instances {
            found.extend(instance.pins.iter().filter(|(_, on)| on == net).map(|(pin, _)| (instance, pin.as_str())));
        }
        found
    }

    fn declared(&self, net: &str) -> bool {
        self.inputs.iter().chain(&self.outputs).chain(&self.wires).any(|found| found == net)
    }
}

// words outside the subset, which may not name a net or an instance
const KEYWORDS: [&str; 12] = ["module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri", "parameter"];

const PUNCTUATION: &str = "(),;.";

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Mark(char),
}

fn tokens(text: &str) -> Vec<(Token, usize)> {
    let mut found = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let code = line.split_once("//").map_or(line, |(code, _)| code);
        let mut characters = code.char_indices().peekable();
        while let Some((at, character)) = characters.next() {
            if character.is_whitespace() {
                continue;
            }
            // other marks fail where the reader meets them, so that the message can name the construct
            if !(character.is_ascii_alphanumeric() || character == '_') {
                found.push((Token::Mark(character), number));
                continue;
            }
            let mut end = at + 1;
            while let Some(&(next, following)) = characters.peek() {
                if !(following.is_ascii_alphanumeric() || following == '_' || following == '$') {
                    break;
                }
                end = next + following.len_utf8();
                characters.next();
            }
            found.push((Token::Word(code[at..end].to_string()), number));
        }
    }
    found
}

struct Reader<'a> {
    tokens: Vec<(Token, usize)>,
    place: usize,
    file: &'a str,
}

impl Reader<'_> {
    fn line(&self) -> usize {
        self.tokens.get(self.place).or(self.tokens.last()).map_or(1, |(_, line)| *line)
    }

    fn fail<T>(&self, what: String) -> Result<T> {
        setup(format!("{}:{}: {what}", self.file, self.line()))
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.place).map(|(token, _)| token)
    }

    fn mark(&mut self, wanted: char, after: &str) -> Result<()> {
        match self.peek() {
            Some(Token::Mark(found)) if *found == wanted => {
                self.place += 1;
                Ok(())
            }
            Some(Token::Word(found)) => self.fail(format!("{wanted} is expected {after}, not {found}")),
            Some(Token::Mark(found)) if !PUNCTUATION.contains(*found) => self.fail(format!("{found} is outside the netlist subset")),
            Some(Token::Mark(found)) => self.fail(format!("{wanted} is expected {after}, not {found}")),
            None => self.fail(format!("the file ends where {wanted} is expected {after}")),
        }
    }

    // an identifier, which may not be a keyword
    fn name(&mut self, what: &str) -> Result<String> {
        match self.peek() {
            Some(Token::Word(word)) if KEYWORDS.contains(&word.as_str()) => self.fail(format!("{word} is outside the netlist subset where {what} is expected")),
            Some(Token::Word(word)) if word.starts_with(|first: char| first.is_ascii_alphabetic() || first == '_') => {
                let word = word.clone();
                self.place += 1;
                Ok(word)
            }
            Some(Token::Word(word)) => self.fail(format!("{word} is not {what}")),
            Some(Token::Mark(mark)) => self.fail(format!("{mark} is outside the netlist subset where {what} is expected")),
            None => self.fail(format!("the file ends where {what} is expected")),
        }
    }

    // NAME {, NAME} ;
    fn names(&mut self, what: &str) -> Result<Vec<(String, usize)>> {
        let mut found = Vec::new();
        loop {
            let line = self.line();
            found.push((self.name(what)?, line));
            if self.peek() == Some(&Token::Mark(',')) {
                self.place += 1;
                continue;
            }
            self.mark(';', &format!("after {what}"))?;
            return Ok(found);
        }
    }
}

pub fn parse(text: &str, file: &str) -> Result<Netlist> {
    let mut reader = Reader { tokens: tokens(text), place: 0, file };

    // header
    match reader.peek() {
        Some(Token::Word(word)) if word == "module" => reader.place += 1,
        Some(Token::Mark(mark)) if !PUNCTUATION.contains(*mark) => return reader.fail(format!("{mark} is outside the netlist subset")),
        _ => return reader.fail("the netlist does not begin with module".into()),
    }
    let module_line = reader.line();
    let module = reader.name("a module name")?;
    let mut netlist = Netlist { file: file.to_string(), module, ports: Vec::new(), inputs: Vec::new(), outputs: Vec::new(), wires: Vec::new(), instances: Vec::new() };
    reader.mark('(', "after the module name")?;
    if reader.peek() == Some(&Token::Mark(')')) {
        reader.place += 1;
        reader.mark(';', "after the port list")?;
    } else {
        loop {
            let port = reader.name("a port")?;
            if netlist.ports.contains(&port) {
                return reader.fail(format!("port {port} is listed twice"));
            }
            netlist.ports.push(port);
            if reader.peek() == Some(&Token::Mark(',')) {
                reader.place += 1;
                continue;
            }
            reader.mark(')', "after the ports")?;
            reader.mark(';', "after the port list")?;
            break;
        }
    }

    // declarations and instances
    loop {
        let line = reader.line();
        let word = match reader.peek() {
            Some(Token::Word(word)) => word.clone(),
            Some(Token::Mark(mark)) => return reader.fail(format!("{mark} is outside the netlist subset")),
            None => return reader.fail("the file ends without endmodule".into()),
        };
        match word.as_str() {
            "endmodule" => {
                reader.place += 1;
                break;
            }
            "input" | "output" => {
                reader.place += 1;
                for (port, line) in reader.names(&format!("an {word} name"))? {
                    let fail = |what: String| setup(format!("{file}:{line}: {what}"));
                    if !netlist.ports.contains(&port) {
                        return fail(format!("{port} is declared {word} but is no port of {}", netlist.module));
                    }
                    if netlist.inputs.contains(&port) || netlist.outputs.contains(&port) {
                        return fail(format!("port {port} is declared twice"));
                    }
                    let list = if word == "input" { &mut netlist.inputs } else { &mut netlist.outputs };
                    list.push(port);
                }
            }
            "wire" => {
                reader.place += 1;
                for (net, line) in reader.names("a wire name")? {
                    // a wire may repeat a declared port, as Yosys writes it
                    if netlist.inputs.contains(&net) || netlist.outputs.contains(&net) {
                        continue;
                    }
                    if netlist.ports.contains(&net) {
                        return setup(format!("{file}:{line}: wire {net} names a port before its direction"));
                    }
                    if netlist.wires.contains(&net) {
                        return setup(format!("{file}:{line}: wire {net} is declared twice"));
                    }
                    netlist.wires.push(net);
                }
            }
            _ => {
                let instance = instance(&mut reader, &netlist, line)?;
                netlist.instances.push(instance);
            }
        }
    }

    // nothing after the module
    if reader.peek().is_some() {
        return reader.fail("the netlist holds more than one module".into());
    }
    if let Some(port) = netlist.ports.iter().find(|port| !netlist.inputs.contains(port) && !netlist.outputs.contains(port)) {
        return setup(format!("{file}:{module_line}: port {port} is declared neither input nor output"));
    }
    Ok(netlist)
}

// CELL NAME (.PIN(net), ...);
fn instance(reader: &mut Reader, netlist: &Netlist, line: usize) -> Result<Instance> {
    let cell = reader.name("a cell name")?;
    let name = reader.name("an instance name")?;
    if netlist.instances.iter().any(|found| found.name == name) {
        return setup(format!("{}:{line}: instance {name} is given twice", reader.file));
    }
    reader.mark('(', &format!("after instance {name}"))?;
    let mut pins: Vec<(String, String)> = Vec::new();
    loop {
        if reader.peek() != Some(&Token::Mark('.')) {
            return reader.fail(format!("instance {name} has a connection that is not by name (.PIN(net))"));
        }
        reader.place += 1;
        let pin = reader.name("a pin name")?;
        reader.mark('(', &format!("after pin {pin} of {name}"))?;
        if reader.peek() == Some(&Token::Mark(')')) {
            return reader.fail(format!("pin {pin} of {name} is left unconnected"));
        }
        let net = reader.name("a net name")?;
        if !netlist.declared(&net) {
            return reader.fail(format!("pin {pin} of {name} is on {net}, which is neither a port nor a wire"));
        }
        if pins.iter().any(|(found, _)| *found == pin) {
            return reader.fail(format!("pin {pin} of {name} is connected twice"));
        }
        reader.mark(')', &format!("after net {net}"))?;
        pins.push((pin, net));
        if reader.peek() == Some(&Token::Mark(',')) {
            reader.place += 1;
            continue;
        }
        reader.mark(')', &format!("after the connections of {name}"))?;
        reader.mark(';', &format!("after instance {name}"))?;
        return Ok(Instance { name, cell, pins, line });
    }
}

pub fn read(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).or_else(|error| setup(format!("{}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "// two inverters\nmodule pair (a, y, agg);\n  input a, agg;\n  output y;\n  wire n1;\n\n  inv u1 (.A(a), .Y(n1));\n  inv u2 (\n    .A(n1),\n    .Y(y)\n  );\nendmodule\n";

    fn is_output(_cell: &str, pin: &str) -> bool {
        matches!(pin, "X" | "Y")
    }

    #[test]
    fn reads_the_path_netlist() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lpflow_path.v");
        let read = read(&path).unwrap();
        assert_eq!(read.module, "lpflow_path");
        assert_eq!((read.ports.len(), read.inputs.len(), read.outputs.len()), (11, 9, 2));
        assert_eq!(read.wires, vec!["n_ck", "n_ckb", "n_d1", "n_iso"]);
        assert_eq!(read.instances.len(), 6);
        let inverter = &read.instances[1];
        assert_eq!((inverter.name.as_str(), inverter.cell.as_str(), inverter.line), ("u_ckinv", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", 23));
        assert_eq!(inverter.pins[0], ("A".to_string(), "n_ck".to_string()));

        let (driver, pin) = read.driver("n_d1", is_output).unwrap();
        assert_eq!((driver.name.as_str(), pin), ("u_iso1n", "X"));
        let loads: Vec<_> = read.loads("iso_sleep", is_output).iter().map(|(instance, pin)| (instance.name.as_str(), *pin)).collect();
        assert_eq!(loads, vec![("u_isobuf", "SLEEP"), ("u_isobig", "SLEEP")]);
        assert!(read.driver("agg_ck", is_output).is_none() && read.loads("agg_ck", is_output).is_empty());
    }

    #[test]
    fn instances_span_lines() {
        let read = parse(GOOD, "pair.v").unwrap();
        assert_eq!(read.instances[1].line, 8);
        assert_eq!(read.instances[1].pins, vec![("A".to_string(), "n1".to_string()), ("Y".to_string(), "y".to_string())]);
        assert_eq!(read.loads("n1", is_output)[0].0.name, "u2");
    }

    #[test]
    fn a_wire_may_repeat_a_port() {
        let read = parse(&GOOD.replace("wire n1;", "wire n1;\n  wire y;"), "yosys.v").unwrap();
        assert_eq!(read.wires, vec!["n1"]);
    }

    #[test]
    fn errors_name_the_line() {
        let error = parse(&GOOD.replace(".A(n1)", ".A(n2)"), "undeclared.v").unwrap_err().to_string();
        assert!(error.starts_with("undeclared.v:9: pin A of u2 is on n2"), "{error}");
        let error = parse(&GOOD.replace("output y;", "output y;\n  input a;"), "twice.v").unwrap_err().to_string();
        assert!(error.starts_with("twice.v:5: port a is declared twice"), "{error}");
    }

    #[test]
    fn bad_netlists_fail() {
        for (from, to, expected) in [
            ("  wire n1;\n", "  wire n1;\n  assign n1 = a;\n", "assign is outside"),
            ("wire n1;", "wire [1:0] n1;", "[ is outside"),
            (".A(a), .Y(n1)", "a, n1", "not by name"),
            (".A(a)", ".A(n1[0])", "[ is outside"),
            (".A(a)", ".A(1'b0)", "1 is not a net name"),
            (".A(a)", ".A()", "unconnected"),
            ("endmodule\n", "endmodule\nmodule other ();\nendmodule\n", "more than one module"),
            ("  wire n1;\n", "", "n1, which is neither a port nor a wire"),
            ("input a, agg;", "input a;", "agg is declared neither"),
            ("output y;", "output y, z;", "z is declared output but is no port"),
            ("output y;", "output y;\n  output y;", "declared twice"),
            ("wire n1;", "wire n1, n1;", "declared twice"),
            ("(a, y, agg)", "(a, y, agg, a)", "listed twice"),
            ("inv u2", "inv u1", "u1 is given twice"),
            (".Y(y)", ".A(y)", "connected twice"),
            ("// two inverters", "/* two inverters */", "/ is outside"),
            ("endmodule\n", "", "without endmodule"),
        ] {
            assert!(GOOD.contains(from), "{from}");
            let error = parse(&GOOD.replacen(from, to, 1), "bad.v").unwrap_err().to_string();
            assert!(error.contains(expected), "{from} -> {to}: {error}");
        }
    }
}
