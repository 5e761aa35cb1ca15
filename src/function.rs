use std::collections::BTreeMap;

use crate::error::{setup, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn timing_sense(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

/// One input state of the other pins under which the output follows the related pin.
pub type SideState = BTreeMap<String, bool>;

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub pin: String,
    pub related_pin: String,
    pub sense: Sense,
    pub states: Vec<SideState>,
}

impl Arc {
    /// Liberty's when string, empty for a cell with no side input
    pub fn when(&self) -> String {
        let terms: Vec<String> = self
            .states
            .iter()
            .filter(|state| !state.is_empty())
            .map(when)
            .collect();
        match terms.len() {
            0 => String::new(),
            1 => terms[0].clone(),
            _ => terms.iter().map(|term| format!("({term})")).collect::<Vec<_>>().join("|"),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Quote,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let characters: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut at = 0;
    while at < characters.len() {
        let character = characters[at];
        let token = match character {
            ' ' | '\t' => {
                at += 1;
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Quote,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            '0' => Token::Constant(false),
            '1' => Token::Constant(true),
            letter if letter.is_ascii_alphabetic() || letter == '_' => {
                let start = at;
                while at < characters.len() && (characters[at].is_ascii_alphanumeric() || characters[at] == '_') {
                    at += 1;
                }
                found.push(Token::Name(characters[start..at].iter().collect()));
                continue;
            }
            other => return setup(format!("function \"{text}\": unexpected character '{other}'")),
        };
        found.push(token);
        at += 1;
    }
    Ok(found)
}

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<Token>,
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn fail<T>(&self, what: &str) -> Result<T> {
        setup(format!("function \"{}\": {what}", self.text))
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::And) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut inner = match self.tokens.get(self.at).cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return self.fail("a parenthesis is not closed");
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                Expr::Pin(name)
            }
            Some(Token::Constant(level)) => {
                self.at += 1;
                Expr::Constant(level)
            }
            Some(_) => return self.fail("an operand is missing"),
            None => return self.fail("it ends where an operand is due"),
        };
        while self.peek() == Some(&Token::Quote) {
            self.at += 1;
            inner = Expr::Not(Box::new(inner));
        }
        Ok(inner)
    }
}

pub fn parse(text: &str) -> Result<Expr> {
    let mut parser = Parser { text, tokens: tokens(text)?, at: 0 };
    if parser.tokens.is_empty() {
        return parser.fail("it is empty");
    }
    let expr = parser.or()?;
    if parser.at != parser.tokens.len() {
        return parser.fail("operands follow one another with no operator between them");
    }
    Ok(expr)
}

impl Expr {
    pub fn pins(&self) -> Vec<String> {
        let mut found = Vec::new();
        self.collect(&mut found);
        found.sort();
        found.dedup();
        found
    }

    fn collect(&self, found: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => found.push(name.clone()),
            Expr::Not(inner) => inner.collect(found),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(found);
                right.collect(found);
            }
        }
    }

    pub fn value(&self, levels: &BTreeMap<String, bool>) -> bool {
        match self {
            Expr::Constant(level) => *level,
            Expr::Pin(name) => levels[name],
            Expr::Not(inner) => !inner.value(levels),
            Expr::And(left, right) => left.value(levels) && right.value(levels),
            Expr::Or(left, right) => left.value(levels) || right.value(levels),
            Expr::Xor(left, right) => left.value(levels) ^ right.value(levels),
        }
    }

    /// Liberty form with every operator explicit
    pub fn liberty(&self) -> String {
        match self {
            Expr::Constant(level) => (*level as u8).to_string(),
            Expr::Pin(name) => name.clone(),
            Expr::Not(inner) => match **inner {
                Expr::Pin(_) | Expr::Constant(_) => format!("!{}", inner.liberty()),
                _ => format!("!({})", inner.liberty()),
            },
            Expr::And(left, right) => format!("({}&{})", left.liberty(), right.liberty()),
            Expr::Or(left, right) => format!("({}|{})", left.liberty(), right.liberty()),
            Expr::Xor(left, right) => format!("({}^{})", left.liberty(), right.liberty()),
        }
    }
}

/// Arcs of one output: for each input, every state of the others under which the output follows it.
pub fn arcs(output: &str, function: &Expr, inputs: &[String]) -> Result<Vec<Arc>> {
    if let Some(stranger) = function.pins().into_iter().find(|pin| !inputs.contains(pin)) {
        return setup(format!("the function of {output} names {stranger}, which is no input of the cell"));
    }
    if inputs.len() > 16 {
        return setup(format!("{output} has {} inputs; arcs are derived by enumeration up to 16", inputs.len()));
    }
    let mut found = Vec::new();
    for related in inputs {
        let others: Vec<&String> = inputs.iter().filter(|pin| *pin != related).collect();
        let mut by_sense: BTreeMap<Sense, Vec<SideState>> = BTreeMap::new();
        for code in 0..(1u32 << others.len()) {
            let state: SideState =
                others.iter().enumerate().map(|(bit, pin)| ((*pin).clone(), code >> bit & 1 == 1)).collect();
            let mut levels = state.clone();
            levels.insert(related.clone(), false);
            let low = function.value(&levels);
            levels.insert(related.clone(), true);
            let high = function.value(&levels);
            if low != high {
                let sense = if high { Sense::Positive } else { Sense::Negative };
                by_sense.entry(sense).or_default().push(state);
            }
        }
        for (sense, states) in by_sense {
            found.push(Arc { pin: output.to_string(), related_pin: related.clone(), sense, states });
        }
    }
    Ok(found)
}

/// States of the other inputs under which the output holds while the pin toggles, for the pin's own internal power.
pub fn holding_states(function: &Expr, inputs: &[String], pin: &str) -> Vec<SideState> {
    let others: Vec<&String> = inputs.iter().filter(|other| *other != pin).collect();
    let mut found = Vec::new();
    for code in 0..(1u32 << others.len()) {
        let state: SideState = others.iter().enumerate().map(|(bit, other)| ((*other).clone(), code >> bit & 1 == 1)).collect();
        let mut levels = state.clone();
        levels.insert(pin.to_string(), false);
        let low = function.value(&levels);
        levels.insert(pin.to_string(), true);
        if function.value(&levels) == low {
            found.push(state);
        }
    }
    found
}

/// Every assignment of the inputs, for leakage_power.
pub fn input_states(inputs: &[String]) -> Vec<SideState> {
    (0..(1u32 << inputs.len()))
        .map(|code| inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), code >> bit & 1 == 1)).collect())
        .collect()
}

/// Liberty's when string of one state.
pub fn when(state: &SideState) -> String {
    state.iter().map(|(pin, level)| if *level { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn inverter_is_negative_with_no_when() {
        let arcs = arcs("Y", &parse("!A").unwrap(), &names(&["A"])).unwrap();
        assert_eq!(arcs.len(), 1);
        assert_eq!(arcs[0].sense, Sense::Negative);
        assert_eq!(arcs[0].when(), "");
    }

    #[test]
    fn inputiso1n_arcs_and_side_states() {
        let function = parse("A|!SLEEP_B").unwrap();
        let arcs = arcs("X", &function, &names(&["A", "SLEEP_B"])).unwrap();
        assert_eq!(arcs.len(), 2);
        assert_eq!((arcs[0].related_pin.as_str(), arcs[0].sense, arcs[0].when()), ("A", Sense::Positive, "SLEEP_B".into()));
        assert_eq!((arcs[1].related_pin.as_str(), arcs[1].sense, arcs[1].when()), ("SLEEP_B", Sense::Negative, "!A".into()));
    }

    #[test]
    fn two_side_states_are_kept_apart() {
        let function = parse("A&(B|C)").unwrap();
        let arcs = arcs("X", &function, &names(&["A", "B", "C"])).unwrap();
        let first = &arcs[0];
        assert_eq!(first.related_pin, "A");
        assert_eq!(first.states.len(), 3);
        assert_eq!(first.when(), "(B&!C)|(!B&C)|(B&C)");
    }

    #[test]
    fn precedence_and_postfix_not() {
        let function = parse("A+B*C'").unwrap();
        let levels: SideState = [("A", false), ("B", true), ("C", false)].iter().map(|(p, l)| (p.to_string(), *l)).collect();
        assert!(function.value(&levels));
        assert_eq!(function.liberty(), "(A|(B&!C))");
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "A&", "(A|B", "A B", "A$B", "&A"] {
            assert!(parse(text).is_err(), "{text:?} parsed");
        }
    }

    #[test]
    fn holding_states_of_inputiso1n() {
        let function = parse("A|!SLEEP_B").unwrap();
        let inputs = names(&["A", "SLEEP_B"]);
        let held = |pin: &str| holding_states(&function, &inputs, pin).iter().map(when).collect::<Vec<_>>();
        assert_eq!(held("A"), ["!SLEEP_B"]);
        assert_eq!(held("SLEEP_B"), ["A"]);
        assert!(holding_states(&parse("!A").unwrap(), &names(&["A"]), "A").is_empty());
    }

    #[test]
    fn every_input_state_once() {
        let states: Vec<String> = input_states(&names(&["A", "SLEEP"])).iter().map(when).collect();
        assert_eq!(states, ["!A&!SLEEP", "A&!SLEEP", "!A&SLEEP", "A&SLEEP"]);
        assert_eq!(input_states(&[]).len(), 1);
    }

    #[test]
    fn unknown_pin_fails() {
        let error = arcs("X", &parse("A&!SLEEP").unwrap(), &names(&["A", "SLEEP_B"])).unwrap_err();
        assert!(error.to_string().contains("SLEEP"), "{error}");
    }
}
