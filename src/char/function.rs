// ---------------------------------------------------------------------------
// function.rs: Boolean output functions of combinational cells
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

// ---------------------------------------------------------------------------
// Parsing, with Liberty's operators and precedence (! over ^ over & over |)
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut found = Vec::new();
    let characters: Vec<char> = text.chars().collect();
    let mut index = 0;
    while index < characters.len() {
        let c = characters[index];
        index += 1;
        match c {
            ' ' | '\t' => {}
            '!' => found.push(Token::Not),
            '&' | '*' => found.push(Token::And),
            '|' | '+' => found.push(Token::Or),
            '^' => found.push(Token::Xor),
            '(' => found.push(Token::Open),
            ')' => found.push(Token::Close),
            '0' => found.push(Token::Constant(false)),
            '1' => found.push(Token::Constant(true)),
            c if c.is_ascii_alphabetic() || c == '_' => {
                let mut name = c.to_string();
                while index < characters.len() && (characters[index].is_ascii_alphanumeric() || characters[index] == '_') {
                    name.push(characters[index]);
                    index += 1;
                }
                found.push(Token::Name(name));
            }
            other => return Err(Error::new(format!("function '{}': unexpected character '{}'", text, other))),
        }
    }
    Ok(found)
}

struct Parser<'a> {
    text:     &'a str,
    tokens:   Vec<Token>,
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn fail(&self, what: &str) -> Error {
        Error::new(format!("function '{}': {}", self.text, what))
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::And) {
            self.position += 1;
            left = Expr::And(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let token = self.peek().cloned().ok_or_else(|| self.fail("ends where an operand is expected"))?;
        self.position += 1;
        match token {
            Token::Not => Ok(Expr::Not(Box::new(self.unary()?))),
            Token::Name(name) => Ok(Expr::Pin(name)),
            Token::Constant(value) => Ok(Expr::Constant(value)),
            Token::Open => {
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(self.fail("a parenthesis is not closed"));
                }
                self.position += 1;
                Ok(inner)
            }
            _ => Err(self.fail("an operator stands where an operand is expected")),
        }
    }
}

pub fn parse(text: &str) -> Result<Expr> {
    let mut parser = Parser { text, tokens: tokens(text)?, position: 0 };
    let expression = parser.or()?;
    if parser.position != parser.tokens.len() {
        return Err(parser.fail("text is left over after the expression"));
    }
    Ok(expression)
}

// ---------------------------------------------------------------------------
// Evaluation and writing
// ---------------------------------------------------------------------------

impl Expr {
    // Pins in order of first appearance
    pub fn pins(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => {
                if !names.contains(name) {
                    names.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.collect(names),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }

    // Value under an assignment of pins; an unassigned pin is an error.
    pub fn eval(&self, values: &[(String, bool)]) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => values
                .iter()
                .find(|(pin, _)| pin == name)
                .map(|(_, value)| *value)
                .ok_or_else(|| Error::new(format!("pin {} has no value", name)))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
        })
    }

    pub fn liberty(&self) -> String {
        match self {
            Expr::Constant(value) => if *value { "1" } else { "0" }.to_string(),
            Expr::Pin(name) => name.clone(),
            Expr::Not(inner) => format!("(!{})", inner.liberty()),
            Expr::And(left, right) => format!("({}&{})", left.liberty(), right.liberty()),
            Expr::Or(left, right) => format!("({}|{})", left.liberty(), right.liberty()),
            Expr::Xor(left, right) => format!("({}^{})", left.liberty(), right.liberty()),
        }
    }

    pub fn verilog(&self) -> String {
        match self {
            Expr::Constant(value) => if *value { "1'b1" } else { "1'b0" }.to_string(),
            Expr::Pin(name) => name.clone(),
            Expr::Not(inner) => format!("~{}", inner.verilog()),
            Expr::And(left, right) => format!("({} & {})", left.verilog(), right.verilog()),
            Expr::Or(left, right) => format!("({} | {})", left.verilog(), right.verilog()),
            Expr::Xor(left, right) => format!("({} ^ {})", left.verilog(), right.verilog()),
        }
    }
}

// Every assignment of the pins, the first pin as the most significant bit
pub fn assignments(pins: &[String]) -> Vec<Vec<(String, bool)>> {
    (0..1usize << pins.len())
        .map(|bits| pins.iter().enumerate().map(|(index, pin)| (pin.clone(), bits >> (pins.len() - 1 - index) & 1 == 1)).collect())
        .collect()
}

// A Liberty when-condition naming every pin of the assignment
pub fn minterm(values: &[(String, bool)]) -> String {
    values.iter().map(|(pin, value)| if *value { pin.clone() } else { format!("!{}", pin) }).collect::<Vec<_>>().join("&")
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

// A side state of the other inputs under which a change of the pin changes the output
#[derive(Debug, Clone, PartialEq)]
pub struct Sensitising {
    pub side:     Vec<(String, bool)>,
    pub positive: bool,
}

// The side states that let pin reach the output, over every assignment of the other inputs.
pub fn sensitising(function: &Expr, inputs: &[String], pin: &str) -> Result<Vec<Sensitising>> {
    let others: Vec<String> = inputs.iter().filter(|name| *name != pin).cloned().collect();
    let mut found = Vec::new();
    for side in assignments(&others) {
        let with = |value: bool| {
            let mut values = side.clone();
            values.push((pin.to_string(), value));
            function.eval(&values)
        };
        let (low, high) = (with(false)?, with(true)?);
        if low != high {
            found.push(Sensitising { side, positive: high });
        }
    }
    Ok(found)
}

pub fn sense(states: &[Sensitising]) -> Option<Sense> {
    if states.is_empty() {
        None
    } else if states.iter().all(|state| state.positive) {
        Some(Sense::Positive)
    } else if states.iter().all(|state| !state.positive) {
        Some(Sense::Negative)
    } else {
        Some(Sense::Non)
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn precedence_follows_liberty() {
        let expression = parse("A | B & !C ^ D").unwrap();
        assert_eq!(expression.liberty(), "(A|(B&((!C)^D)))");
        assert_eq!(parse("!(A&B)").unwrap().verilog(), "~(A & B)");
        assert_eq!(parse("A*B+C").unwrap().liberty(), "((A&B)|C)");
        assert_eq!(parse("1").unwrap().verilog(), "1'b1");
        assert_eq!(parse("0").unwrap(), Expr::Constant(false));
    }

    #[test]
    fn refuses_garbled_functions() {
        for text in ["", "A &", "(A | B", "A B", "A ) B", "A $ B", "& A", "A | | B"] {
            assert!(parse(text).is_err(), "'{}' parsed", text);
        }
    }

    #[test]
    fn evaluates_every_assignment() {
        let nand = parse("!(A&B)").unwrap();
        let table: Vec<bool> = assignments(&pins(&["A", "B"])).iter().map(|values| nand.eval(values).unwrap()).collect();
        assert_eq!(table, vec![true, true, true, false]);
        assert!(nand.eval(&[("A".to_string(), true)]).is_err());
        assert_eq!(minterm(&assignments(&pins(&["A", "B"]))[1]), "!A&B");
    }

    #[test]
    fn senses_and_side_states() {
        let inputs = pins(&["A", "B"]);
        let nand = parse("!(A&B)").unwrap();
        let states = sensitising(&nand, &inputs, "A").unwrap();
        assert_eq!(states, vec![Sensitising { side: vec![("B".to_string(), true)], positive: false }]);
        assert_eq!(sense(&states), Some(Sense::Negative));

        let or = parse("A|B").unwrap();
        assert_eq!(sense(&sensitising(&or, &inputs, "B").unwrap()), Some(Sense::Positive));

        let xnor = parse("!(A^B)").unwrap();
        let states = sensitising(&xnor, &inputs, "A").unwrap();
        assert_eq!(states.len(), 2);
        assert_eq!(sense(&states), Some(Sense::Non));

        let inverter = parse("!A").unwrap();
        assert_eq!(sense(&sensitising(&inverter, &pins(&["A"]), "A").unwrap()), Some(Sense::Negative));
        assert_eq!(sense(&sensitising(&parse("1").unwrap(), &pins(&["A"]), "A").unwrap()), None);
    }
}
