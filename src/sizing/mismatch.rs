use std::collections::{BTreeSet, HashMap};
use std::fmt::{self, Write};
use std::path::Path;

use super::{DeviceSize, Kind};
use crate::spice::{Simulator, Slots, Table, SEED};

pub const FET_MODELS: &str = "sky130A/libs.tech/combined/continuous/models_fet.spice";
pub const GLOBAL_MODELS: &str = "sky130A/libs.tech/combined/continuous/models_global.spice";
pub const RESISTOR_MODELS: &str = "sky130A/libs.tech/combined/continuous/models_resistors.spice";
const RESISTOR: &str = "sky130_fd_pr__res_xhigh_po";

/// Largest difference between the predicted and the simulated spread of M1's current,
/// as a share of the simulated spread.
pub const SPREAD_TOLERANCE: f64 = 0.2;

/// The library section and temperature of the Monte Carlo. The section sets MC_MM_SWITCH to 1.
pub const PROCESS: &str = "tt_mm";
pub const TEMP: f64 = 27.0;

/// The mult of every kit instance in the nominal copy of the chain.
const NOMINAL_MULT: f64 = 1e12;

/// Most copies of the chain in one deck. ngspice's parse grows faster than the copies,
/// so a larger count is split into decks that run side by side.
pub const PART_SAMPLES: usize = 50;

/// Instance parameters that the sigma sets itself, whatever the card's defaults are.
const FIXED: [&str; 5] = ["l", "w", "mult", "mc_mm_switch", "mismatch_factor"];

/// Deepest chain of parameters naming parameters, past which we call the card circular.
const DEPTH: usize = 16;

// EXPRESSIONS

/// One braced expression of a kit card.
#[derive(Clone, Debug, PartialEq)]
pub enum Expression {
    Number(f64),
    Name(String),
    Negate(Box<Expression>),
    Add(Box<Expression>, Box<Expression>),
    Subtract(Box<Expression>, Box<Expression>),
    Multiply(Box<Expression>, Box<Expression>),
    Divide(Box<Expression>, Box<Expression>),
    Call(String, Vec<Expression>),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Open,
    Close,
    Comma,
    Plus,
    Minus,
    Times,
    Over,
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let chars: Vec<char> = text.chars().collect();
    let word = |at: usize| at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_');
    let digit = |at: usize| at < chars.len() && chars[at].is_ascii_digit();
    let mut list = Vec::new();
    let mut at = 0;
    while at < chars.len() {
        let single = match chars[at] {
            '(' => Some(Token::Open),
            ')' => Some(Token::Close),
            ',' => Some(Token::Comma),
            '+' => Some(Token::Plus),
            '-' => Some(Token::Minus),
            '*' => Some(Token::Times),
            '/' => Some(Token::Over),
            _ => None,
        };
        if chars[at].is_whitespace() {
            at += 1;
        } else if let Some(token) = single {
            list.push(token);
            at += 1;
        } else if digit(at) || chars[at] == '.' {
            let start = at;
            while digit(at) || (at < chars.len() && chars[at] == '.') {
                at += 1;
            }
            if at < chars.len() && matches!(chars[at], 'e' | 'E') {
                let mut next = at + 1;
                if next < chars.len() && matches!(chars[next], '+' | '-') {
                    next += 1;
                }
                if digit(next) {
                    at = next;
                    while digit(at) {
                        at += 1;
                    }
                }
            }
            let number: String = chars[start..at].iter().collect();
            // Unit suffixes such as 10u don't occur in the cards we read, so we refuse them.
            if word(at) {
                return Err(format!("{text}: the number {number} runs into {:?}", chars[at]));
            }
            let value = number
                .parse::<f64>()
                .map_err(|_| format!("{text}: {number} is not a number"))?;
            list.push(Token::Number(value));
        } else if chars[at].is_ascii_alphabetic() || chars[at] == '_' {
            let start = at;
            while word(at) {
                at += 1;
            }
            let name: String = chars[start..at].iter().collect();
            list.push(Token::Name(name.to_lowercase()));
        } else {
            return Err(format!("{text}: unexpected {:?}", chars[at]));
        }
    }
    Ok(list)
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

    fn garbled(&self, what: &str) -> String {
        format!("{}: {what} at token {}", self.text, self.at + 1)
    }

    fn sum(&mut self) -> Result<Expression, String> {
        let mut left = self.product()?;
        loop {
            let add = match self.peek() {
                Some(Token::Plus) => true,
                Some(Token::Minus) => false,
                _ => return Ok(left),
            };
            self.at += 1;
            let right = Box::new(self.product()?);
            left = match add {
                true => Expression::Add(Box::new(left), right),
                false => Expression::Subtract(Box::new(left), right),
            };
        }
    }

    fn product(&mut self) -> Result<Expression, String> {
        let mut left = self.unary()?;
        loop {
            let times = match self.peek() {
                Some(Token::Times) => true,
                Some(Token::Over) => false,
                _ => return Ok(left),
            };
            self.at += 1;
            let right = Box::new(self.unary()?);
            left = match times {
                true => Expression::Multiply(Box::new(left), right),
                false => Expression::Divide(Box::new(left), right),
            };
        }
    }

    fn unary(&mut self) -> Result<Expression, String> {
        match self.peek() {
            Some(Token::Minus) => {
                self.at += 1;
                Ok(Expression::Negate(Box::new(self.unary()?)))
            }
            Some(Token::Plus) => {
                self.at += 1;
                self.unary()
            }
            _ => self.primary(),
        }
    }

    fn primary(&mut self) -> Result<Expression, String> {
        let token = self
            .peek()
            .cloned()
            .ok_or_else(|| self.garbled("the expression ends early"))?;
        self.at += 1;
        match token {
            Token::Number(value) => Ok(Expression::Number(value)),
            Token::Name(name) if self.peek() == Some(&Token::Open) => {
                self.at += 1;
                let mut arguments = vec![self.sum()?];
                while self.peek() == Some(&Token::Comma) {
                    self.at += 1;
                    arguments.push(self.sum()?);
                }
                self.close()?;
                Ok(Expression::Call(name, arguments))
            }
            Token::Name(name) => Ok(Expression::Name(name)),
            Token::Open => {
                let inner = self.sum()?;
                self.close()?;
                Ok(inner)
            }
            _ => {
                self.at -= 1;
                Err(self.garbled("a number, a name or a parenthesis is missing"))
            }
        }
    }

    fn close(&mut self) -> Result<(), String> {
        if self.peek() != Some(&Token::Close) {
            return Err(self.garbled("a closing parenthesis is missing"));
        }
        self.at += 1;
        Ok(())
    }
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression, String> {
        let mut parser = Parser {
            text,
            tokens: tokens(text)?,
            at: 0,
        };
        if parser.tokens.is_empty() {
            return Err(format!("{text:?} is an empty expression"));
        }
        let expression = parser.sum()?;
        if parser.at != parser.tokens.len() {
            return Err(parser.garbled("the expression goes on after its end"));
        }
        Ok(expression)
    }

    /// The value with every name taken from `value`, and every AGAUSS(mean, sigma, n)
    /// read as mean + sigma draw / n, which is how ngspice scales its standard-normal draw.
    pub fn evaluate(&self, value: &dyn Fn(&str) -> Result<f64, String>, draw: f64) -> Result<f64, String> {
        let at = |expression: &Expression| expression.evaluate(value, draw);
        let result = match self {
            Expression::Number(number) => *number,
            Expression::Name(name) => value(name)?,
            Expression::Negate(inner) => -at(inner)?,
            Expression::Add(left, right) => at(left)? + at(right)?,
            Expression::Subtract(left, right) => at(left)? - at(right)?,
            Expression::Multiply(left, right) => at(left)? * at(right)?,
            Expression::Divide(left, right) => at(left)? / at(right)?,
            Expression::Call(name, arguments) => {
                let values = arguments.iter().map(at).collect::<Result<Vec<f64>, String>>()?;
                match (name.as_str(), &values[..]) {
                    ("sqrt", [x]) => x.sqrt(),
                    ("agauss", [mean, sigma, n]) => mean + sigma * draw / n,
                    ("sqrt", _) => return Err(format!("sqrt takes one argument, not {}", values.len())),
                    ("agauss", _) => return Err(format!("agauss takes three arguments, not {}", values.len())),
                    _ => return Err(format!("unknown function {name}")),
                }
            }
        };
        if !result.is_finite() {
            return Err(format!("a step of the expression gives {result}"));
        }
        Ok(result)
    }
}

// MISMATCH TERM

/// The braced value of a parameter, parsed, or None where nothing sets it.
type Lookup<'a> = dyn Fn(&str) -> Result<Option<Expression>, String> + 'a;

fn carries(expression: &Expression, lookup: &Lookup, depth: usize) -> Result<bool, String> {
    if depth > DEPTH {
        return Err("the parameters name each other in a circle".into());
    }
    let inner = |expression: &Expression| carries(expression, lookup, depth + 1);
    Ok(match expression {
        Expression::Number(_) => false,
        Expression::Name(name) if FIXED.contains(&name.as_str()) => false,
        Expression::Name(name) => match lookup(name)? {
            Some(value) => inner(&value)?,
            None => false,
        },
        Expression::Negate(value) => inner(value)?,
        Expression::Add(left, right)
        | Expression::Subtract(left, right)
        | Expression::Multiply(left, right)
        | Expression::Divide(left, right) => inner(left)? || inner(right)?,
        Expression::Call(name, arguments) => {
            name == "agauss"
                || arguments
                    .iter()
                    .map(inner)
                    .collect::<Result<Vec<bool>, String>>()?
                    .contains(&true)
        }
    })
}

fn reads_all(
    expression: &Expression,
    lookup: &Lookup,
    depth: usize,
    names: &mut BTreeSet<String>,
) -> Result<(), String> {
    if depth > DEPTH {
        return Err("the parameters name each other in a circle".into());
    }
    match expression {
        Expression::Number(_) => {}
        Expression::Name(name) if FIXED.contains(&name.as_str()) => {}
        Expression::Name(name) => {
            names.insert(name.clone());
            if let Some(value) = lookup(name)? {
                reads_all(&value, lookup, depth + 1, names)?;
            }
        }
        Expression::Negate(value) => reads_all(value, lookup, depth + 1, names)?,
        Expression::Add(left, right)
        | Expression::Subtract(left, right)
        | Expression::Multiply(left, right)
        | Expression::Divide(left, right) => {
            reads_all(left, lookup, depth + 1, names)?;
            reads_all(right, lookup, depth + 1, names)?;
        }
        Expression::Call(_, arguments) => {
            for argument in arguments {
                reads_all(argument, lookup, depth + 1, names)?;
            }
        }
    }
    Ok(())
}

/// The names that the difference between two draws depends on. A sum drops its
/// terms without a draw, while a product or quotient keeps the factors that scale one.
fn reads_mismatch(
    expression: &Expression,
    lookup: &Lookup,
    depth: usize,
    names: &mut BTreeSet<String>,
) -> Result<(), String> {
    if !carries(expression, lookup, depth)? {
        return Ok(());
    }
    let next = depth + 1;
    match expression {
        Expression::Number(_) => {}
        Expression::Name(name) => {
            names.insert(name.clone());
            if let Some(value) = lookup(name)? {
                reads_mismatch(&value, lookup, next, names)?;
            }
        }
        Expression::Negate(value) => reads_mismatch(value, lookup, next, names)?,
        Expression::Add(left, right) | Expression::Subtract(left, right) => {
            reads_mismatch(left, lookup, next, names)?;
            reads_mismatch(right, lookup, next, names)?;
        }
        Expression::Multiply(left, right) | Expression::Divide(left, right) => {
            let divided = matches!(expression, Expression::Divide(..));
            if carries(right, lookup, next)? && (divided || carries(left, lookup, next)?) {
                reads_all(expression, lookup, depth, names)?;
            } else {
                for side in [left, right] {
                    match carries(side, lookup, next)? {
                        true => reads_mismatch(side, lookup, next, names)?,
                        false => reads_all(side, lookup, next, names)?,
                    }
                }
            }
        }
        Expression::Call(..) => reads_all(expression, lookup, depth, names)?,
    }
    Ok(())
}

// CARDS

fn read_text(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("reading {}: {error}", path.display()))
}

/// Lines with their continuations joined and comments dropped. A comment line may sit
/// between a line and its continuation, as in the fet cards.
fn joined(lines: &[&str]) -> Vec<String> {
    let mut joined: Vec<String> = Vec::new();
    for raw in lines {
        let line = raw.split(';').next().unwrap_or("").trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), joined.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => joined.push(line.to_string()),
        }
    }
    joined
}

/// The lines of one subcircuit, its .subckt line first.
fn subcircuit(card: &str, name: &str) -> Option<Vec<String>> {
    let lines: Vec<&str> = card.lines().collect();
    let start = lines.iter().position(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name
    })?;
    let length = lines[start..].iter().position(|line| {
        line.split_whitespace()
            .next()
            .is_some_and(|word| word.eq_ignore_ascii_case(".ends"))
    })?;
    Some(joined(&lines[start..start + length]))
}

/// Every `name = value` of a line, with a braced value given without its braces.
fn assignments(line: &str) -> Vec<(String, String)> {
    let chars: Vec<char> = line.chars().collect();
    let word = |at: usize| at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_');
    let blank = |mut at: usize| {
        while at < chars.len() && chars[at].is_whitespace() {
            at += 1;
        }
        at
    };
    let mut pairs = Vec::new();
    let mut at = 0;
    while at < chars.len() {
        if !(chars[at].is_ascii_alphabetic() || chars[at] == '_') || (at > 0 && word(at - 1)) {
            at += 1;
            continue;
        }
        let start = at;
        while word(at) {
            at += 1;
        }
        let name: String = chars[start..at].iter().collect();
        let equals = blank(at);
        if equals >= chars.len() || chars[equals] != '=' {
            continue;
        }
        let value_start = blank(equals + 1);
        let (value, end) = if value_start < chars.len() && chars[value_start] == '{' {
            let mut level = 0;
            let mut end = None;
            for (index, &c) in chars.iter().enumerate().skip(value_start) {
                level += match c {
                    '{' => 1,
                    '}' => -1,
                    _ => 0,
                };
                if level == 0 {
                    end = Some(index);
                    break;
                }
            }
            match end {
                Some(end) => (chars[value_start + 1..end].iter().collect::<String>(), end + 1),
                // An open brace stays in the value, so that parsing it fails.
                None => (chars[value_start..].iter().collect(), chars.len()),
            }
        } else {
            let mut end = value_start;
            while end < chars.len() && !chars[end].is_whitespace() {
                end += 1;
            }
            (chars[value_start..end].iter().collect(), end)
        };
        pairs.push((name.to_lowercase(), value.trim().to_string()));
        at = end;
    }
    pairs
}

/// Every `.param` of a card outside its subcircuits.
fn global_parameters(card: &str) -> HashMap<String, String> {
    let lines: Vec<&str> = card.lines().collect();
    let mut parameters = HashMap::new();
    let mut inside = false;
    for line in joined(&lines) {
        let first = line.split_whitespace().next().unwrap_or("").to_lowercase();
        match first.as_str() {
            ".subckt" => inside = true,
            ".ends" => inside = false,
            ".param" if !inside => parameters.extend(assignments(&line)),
            _ => {}
        }
    }
    parameters
}

/// What one device's card gives for its threshold offset.
#[derive(Clone, Debug, PartialEq)]
struct Card {
    model: &'static str,
    delvto: Expression,
    /// The parameters that the mismatch term reads, other than the fixed ones.
    parameters: HashMap<String, Expression>,
}

impl Card {
    fn parse(kind: Kind, fet: &str, globals: &HashMap<String, String>) -> Result<Card, String> {
        let model = kind.model();
        let lines = subcircuit(fet, model).ok_or_else(|| format!("no subcircuit {model}"))?;
        let mut own = HashMap::new();
        let mut delvto = Vec::new();
        for line in &lines {
            let first = line.split_whitespace().next().unwrap_or("").to_lowercase();
            for (name, value) in assignments(line) {
                match first.as_str() {
                    ".subckt" | ".param" => {
                        own.insert(name, value);
                    }
                    _ if name == "delvto" => delvto.push(value),
                    _ => {}
                }
            }
        }
        let [delvto] = &delvto[..] else {
            return Err(format!(
                "{model} sets delvto {} times where once was expected",
                delvto.len()
            ));
        };
        let delvto = Expression::parse(delvto).map_err(|error| format!("{model}: delvto: {error}"))?;

        let lookup = |name: &str| -> Result<Option<Expression>, String> {
            match own.get(name).or_else(|| globals.get(name)) {
                Some(text) => Expression::parse(text)
                    .map(Some)
                    .map_err(|error| format!("{model}: parameter {name}: {error}")),
                None => Ok(None),
            }
        };
        if !carries(&delvto, &lookup, 0).map_err(|error| format!("{model}: delvto: {error}"))? {
            return Err(format!(
                "{model}: delvto holds no AGAUSS term, so the card draws no mismatch"
            ));
        }
        let mut names = BTreeSet::new();
        reads_mismatch(&delvto, &lookup, 0, &mut names).map_err(|error| format!("{model}: delvto: {error}"))?;
        let mut parameters = HashMap::new();
        for name in names {
            let value = lookup(&name)?.ok_or_else(|| {
                format!("{model}: the mismatch term of delvto reads {name}, which neither the card nor {GLOBAL_MODELS} sets")
            })?;
            parameters.insert(name, value);
        }
        Ok(Card {
            model,
            delvto,
            parameters,
        })
    }

    fn value(&self, name: &str, width: f64, length: f64, draw: f64, depth: usize) -> Result<f64, String> {
        if depth > DEPTH {
            return Err(format!("{}: the parameters name each other in a circle", self.model));
        }
        match name {
            "l" => return Ok(length),
            "w" => return Ok(width),
            "mult" | "mc_mm_switch" | "mismatch_factor" => return Ok(1.0),
            _ => {}
        }
        match self.parameters.get(name) {
            Some(expression) => expression.evaluate(&|inner| self.value(inner, width, length, draw, depth + 1), draw),
            None => Ok(0.0),
        }
    }

    fn delvto(&self, width: f64, length: f64, draw: f64) -> Result<f64, String> {
        self.delvto
            .evaluate(&|name| self.value(name, width, length, draw, 0), draw)
            .map_err(|error| format!("{}: delvto at W = {width} um and L = {length} um: {error}", self.model))
    }
}

/// The threshold offset of one nf = 1 finger of nfet_01v8 and pfet_01v8, as the kit's
/// cards scale it with W and L.
#[derive(Clone, Debug, PartialEq)]
pub struct ThresholdMismatch {
    nfet: Card,
    pfet: Card,
}

impl ThresholdMismatch {
    pub fn read(pdk_root: &Path) -> Result<ThresholdMismatch, String> {
        let fet_path = pdk_root.join(FET_MODELS);
        let fet = read_text(&fet_path)?;
        let global = read_text(&pdk_root.join(GLOBAL_MODELS))?;
        ThresholdMismatch::parse(&fet, &global).map_err(|error| format!("{}: {error}", fet_path.display()))
    }

    fn parse(fet: &str, global: &str) -> Result<ThresholdMismatch, String> {
        let globals = global_parameters(global);
        Ok(ThresholdMismatch {
            nfet: Card::parse(Kind::Nfet, fet, &globals)?,
            pfet: Card::parse(Kind::Pfet, fet, &globals)?,
        })
    }

    /// Sigma of the threshold of one finger in V, the change of delvto for a draw of one.
    ///
    /// Parameters outside the mismatch term, such as sw_vth0_* and *_mc, cancel in the
    /// difference, so we set every one of them to 0.
    pub fn sigma(&self, kind: Kind, width_um: f64, length_um: f64) -> Result<f64, String> {
        let card = match kind {
            Kind::Nfet => &self.nfet,
            Kind::Pfet => &self.pfet,
        };
        for (name, value) in [("width", width_um), ("length", length_um)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("{}: {name} {value} um is not positive", card.model));
            }
        }
        let sigma = (card.delvto(width_um, length_um, 1.0)? - card.delvto(width_um, length_um, 0.0)?).abs();
        if !(sigma > 0.0 && sigma.is_finite()) {
            return Err(format!(
                "{}: delvto gives a sigma of {sigma} V at W = {width_um} um and L = {length_um} um",
                card.model
            ));
        }
        Ok(sigma)
    }
}

// RESISTOR

/// The relative spread of the res_xhigh_po body and of its heads, as the kit's card
/// scales them with W and L.
#[derive(Clone, Debug, PartialEq)]
pub struct ResistorMismatch {
    body: Expression,
    head: Expression,
    parameters: HashMap<String, Expression>,
}

impl ResistorMismatch {
    pub fn read(pdk_root: &Path) -> Result<ResistorMismatch, String> {
        let path = pdk_root.join(RESISTOR_MODELS);
        let card = read_text(&path)?;
        let global = read_text(&pdk_root.join(GLOBAL_MODELS))?;
        ResistorMismatch::parse(&card, &global).map_err(|error| format!("{}: {error}", path.display()))
    }

    fn parse(card: &str, global: &str) -> Result<ResistorMismatch, String> {
        let lines = subcircuit(card, RESISTOR).ok_or_else(|| format!("no subcircuit {RESISTOR}"))?;
        let mut own = HashMap::new();
        for line in &lines {
            own.extend(assignments(line));
        }
        let expression = |name: &str| -> Result<Expression, String> {
            let text = own
                .get(name)
                .ok_or_else(|| format!("{RESISTOR} sets no parameter {name}"))?;
            Expression::parse(text).map_err(|error| format!("{RESISTOR}: {name}: {error}"))
        };
        let mut parameters = HashMap::new();
        for (name, value) in global_parameters(global) {
            if name.starts_with("sw_mm_") {
                let parsed = Expression::parse(&value).map_err(|error| format!("{GLOBAL_MODELS}: {name}: {error}"))?;
                parameters.insert(name, parsed);
            }
        }
        Ok(ResistorMismatch {
            body: expression("rbody")?,
            head: expression("rhead")?,
            parameters,
        })
    }

    /// The change of an expression of the card for a draw of one, with its nominal part set
    /// to one, which is the relative sigma.
    fn spread(&self, expression: &Expression, part: &str, width: f64, length: f64) -> Result<f64, String> {
        for (name, value) in [("width", width), ("length", length)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("{RESISTOR}: {name} {value} um is not positive"));
            }
        }
        let value = |name: &str| -> Result<f64, String> {
            match name {
                "w" => Ok(width),
                "l" => Ok(length),
                "mult" | "mc_mm_switch" | "mismatch_factor" | "rbody0" | "rhead0" | "sw_poly_head_res" => Ok(1.0),
                _ => match self.parameters.get(name) {
                    Some(inner) => inner.evaluate(&|_| Err(format!("{name} names another parameter")), 0.0),
                    None => Err(format!(
                        "the {part} reads {name}, which neither the card nor {GLOBAL_MODELS} sets"
                    )),
                },
            }
        };
        let sigma = (expression.evaluate(&value, 1.0)? - expression.evaluate(&value, 0.0)?).abs();
        if !(sigma > 0.0 && sigma.is_finite()) {
            return Err(format!(
                "{RESISTOR}: the {part} gives a sigma of {sigma} at W = {width} um and L = {length} um"
            ));
        }
        Ok(sigma)
    }

    /// The relative sigma of the body of a W by L um resistor.
    pub fn body(&self, width: f64, length: f64) -> Result<f64, String> {
        self.spread(&self.body, "body", width, length)
    }

    /// The relative sigma of the heads of a resistor W um wide, both drawn at once.
    pub fn head(&self, width: f64) -> Result<f64, String> {
        self.spread(&self.head, "head", width, 1.0)
    }
}

// BIAS CHAIN

#[derive(Clone, Debug, PartialEq)]
pub struct MirrorDevice {
    pub name: String,
    pub kind: Kind,
    pub width: f64,
    pub length: f64,
    pub fingers: u32,
}

/// A diode-connected input and an output that copies its gate voltage.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub input: MirrorDevice,
    pub output: MirrorDevice,
}

/// Mirror stages from IREF to M1. Each stage's output drives the next stage's diode,
/// and the last output is M1, whose drain a source holds at `drain`.
#[derive(Clone, Debug, PartialEq)]
pub struct BiasChain {
    /// IREF in A, sunk into stage 0's input.
    pub reference: f64,
    pub vdd: f64,
    /// The voltage at the last output's drain.
    pub drain: f64,
    pub stages: Vec<Stage>,
}

impl MirrorDevice {
    /// Sigma of the device's threshold, its fingers drawing apart.
    pub fn sigma(&self, mismatch: &ThresholdMismatch) -> Result<f64, String> {
        Ok(mismatch.sigma(self.kind, self.width, self.length)? / (self.fingers as f64).sqrt())
    }
}

impl BiasChain {
    pub fn check(&self) -> Result<(), String> {
        if self.stages.is_empty() {
            return Err("the bias chain has no stages".into());
        }
        for (name, value) in [("IREF", self.reference), ("VDD", self.vdd)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("bias chain: {name} of {value} is not positive"));
            }
        }
        if !(self.drain >= 0.0 && self.drain <= self.vdd) {
            return Err(format!(
                "bias chain: the drain at {} V is outside 0 V to VDD at {} V",
                self.drain, self.vdd
            ));
        }
        let mut names = BTreeSet::new();
        for stage in &self.stages {
            for device in [&stage.input, &stage.output] {
                let name = &device.name;
                if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                    return Err(format!(
                        "bias chain: {name:?} is not a device name of letters, digits and _"
                    ));
                }
                if !names.insert(name.to_lowercase()) {
                    return Err(format!("bias chain: two devices are named {name}"));
                }
                DeviceSize {
                    fingers: device.fingers,
                    width: device.width,
                    length: device.length,
                }
                .check(name)
                .map_err(|error| format!("bias chain: {error}"))?;
            }
            if stage.input.kind != stage.output.kind {
                return Err(format!(
                    "bias chain: {} is a {} diode and {} a {}, but a mirror output is of its diode's kind",
                    stage.input.name,
                    stage.input.kind.device(),
                    stage.output.name,
                    stage.output.kind.device()
                ));
            }
        }
        for pair in self.stages.windows(2) {
            let (output, input) = (&pair[0].output, &pair[1].input);
            if output.kind == input.kind {
                return Err(format!(
                    "bias chain: the {} output {} can't feed the {} diode {}, since an nfet output \
                     sinks from a pfet diode and a pfet output sources into an nfet diode",
                    output.kind.device(),
                    output.name,
                    input.kind.device(),
                    input.name
                ));
            }
        }
        Ok(())
    }

    pub fn m1(&self) -> &MirrorDevice {
        &self.stages[self.stages.len() - 1].output
    }
}

/// M1's relative current sigma by linear propagation, the root of the sum over stages of
/// (gm/Id of the output)^2 (sigma_in^2 + sigma_out^2).
///
/// Each stage's error passes through the later stages unchanged, which holds only where
/// a later stage's diode and output run at one current density.
pub fn predicted_spread(chain: &BiasChain, mismatch: &ThresholdMismatch, gm_over_id: &[f64]) -> Result<f64, String> {
    chain.check()?;
    if gm_over_id.len() != chain.stages.len() {
        return Err(format!(
            "{} values of gm/Id for {} stages",
            gm_over_id.len(),
            chain.stages.len()
        ));
    }
    let mut variance = 0.0;
    for (stage, &ratio) in chain.stages.iter().zip(gm_over_id) {
        if !(ratio.is_finite() && ratio > 0.0) {
            return Err(format!("{}: gm/Id of {ratio} /V is not positive", stage.output.name));
        }
        let (input, output) = (stage.input.sigma(mismatch)?, stage.output.sigma(mismatch)?);
        variance += ratio * ratio * (input * input + output * output);
    }
    Ok(variance.sqrt())
}

// MONTE CARLO

/// What the Monte Carlo gives for M1's current in A, with the gm/Id of each stage's
/// output in the nominal copy.
#[derive(Clone, Debug, PartialEq)]
pub struct MonteCarlo {
    pub nominal: f64,
    pub mean: f64,
    /// Sample sigma, over n - 1.
    pub sigma: f64,
    /// sigma / mean.
    pub relative: f64,
    pub least: f64,
    pub greatest: f64,
    pub gm_over_id: Vec<f64>,
}

/// The copies of each deck that `samples` take, as even as they go, none over PART_SAMPLES.
pub fn parts(samples: usize) -> Vec<usize> {
    let count = samples.div_ceil(PART_SAMPLES).max(1);
    (0..count)
        .map(|part| samples / count + usize::from(part < samples % count))
        .collect()
}

/// The fixed seed of each part, SEED for the first and one more for each after it.
pub fn part_seed(part: usize) -> u32 {
    SEED + part as u32
}

/// One operating point of `samples` copies of the chain and a nominal copy, for a chain
/// that passes its check.
pub fn deck(chain: &BiasChain, library: &Path, samples: usize, seed: u32) -> String {
    let mut text = String::new();
    writeln!(text, "Bias chain mismatch at {PROCESS}, {samples} samples").unwrap();
    writeln!(text, ".lib \"{}\" {PROCESS}", library.display()).unwrap();
    writeln!(text, ".option seed={seed}").unwrap();
    writeln!(text, ".temp {TEMP}").unwrap();

    writeln!(text, "\n* CHAIN").unwrap();
    writeln!(
        text,
        "* The kit's mult does not multiply the device. It only divides the mismatch term of the\n\
         * threshold by sqrt(mult), so the nominal copy passes a huge value to switch mismatch off."
    )
    .unwrap();
    writeln!(text, ".subckt chain drain top mismatch_mult=1").unwrap();
    let rail = |kind: Kind| match kind {
        Kind::Nfet => "0",
        Kind::Pfet => "top",
    };
    match chain.stages[0].input.kind {
        Kind::Nfet => writeln!(text, "iref top gate0 {}", chain.reference).unwrap(),
        Kind::Pfet => writeln!(text, "iref gate0 0 {}", chain.reference).unwrap(),
    }
    let last = chain.stages.len() - 1;
    for (index, stage) in chain.stages.iter().enumerate() {
        let gate = format!("gate{index}");
        let drain = match index == last {
            true => "sink".to_string(),
            false => format!("gate{}", index + 1),
        };
        for (device, drain) in [(&stage.input, &gate), (&stage.output, &drain)] {
            let source = rail(device.kind);
            for finger in 1..=device.fingers {
                writeln!(
                    text,
                    "x{}_{finger} {drain} {gate} {source} {source} {} w={} l={} nf=1 mult={{mismatch_mult}}",
                    device.name.to_lowercase(),
                    device.kind.model(),
                    device.width,
                    device.length
                )
                .unwrap();
            }
        }
    }
    writeln!(text, "vsense drain sink 0\n.ends").unwrap();

    writeln!(text, "\n* SAMPLES").unwrap();
    writeln!(
        text,
        "* Each kit instance draws its own threshold offset, so every copy is a sample."
    )
    .unwrap();
    writeln!(text, "vtop top 0 {}", chain.vdd).unwrap();
    writeln!(text, "vdrain drain 0 {}", chain.drain).unwrap();
    for sample in 0..samples {
        writeln!(text, "x{sample} drain top chain").unwrap();
    }
    writeln!(text, "\n* NOMINAL").unwrap();
    writeln!(text, "xnominal drain top chain mismatch_mult={NOMINAL_MULT:e}").unwrap();

    // An nfet M1 draws its current out of the drain source, a pfet M1 drives it in.
    let sign = match chain.m1().kind {
        Kind::Nfet => "",
        Kind::Pfet => "-",
    };
    writeln!(text, "\n.control\nop").unwrap();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();
    writeln!(text, "\n* SAMPLES").unwrap();
    for sample in 0..samples {
        writeln!(text, "let current{sample} = {sign}i(v.x{sample}.vsense)").unwrap();
    }
    let names: Vec<String> = (0..samples).map(|sample| format!("current{sample}")).collect();
    writeln!(text, "wrdata samples.dat {}", names.join(" ")).unwrap();

    writeln!(text, "\n* NOMINAL").unwrap();
    writeln!(text, "let nominal = {sign}i(v.xnominal.vsense)").unwrap();
    let mut columns = vec!["nominal".to_string()];
    for (index, stage) in chain.stages.iter().enumerate() {
        let device = &stage.output;
        writeln!(text, "let gm{index} = 0\nlet id{index} = 0").unwrap();
        for finger in 1..=device.fingers {
            let path = format!(
                "@m.xnominal.x{}_{finger}.m{}",
                device.name.to_lowercase(),
                device.kind.model()
            );
            writeln!(text, "let gm{index} = gm{index} + {path}[gm]").unwrap();
            writeln!(text, "let id{index} = id{index} + {path}[id]").unwrap();
        }
        writeln!(text, "let gm_over_id{index} = gm{index} / abs(id{index})").unwrap();
        columns.push(format!("gm_over_id{index}"));
    }
    writeln!(text, "wrdata nominal.dat {}", columns.join(" ")).unwrap();
    writeln!(text, ".endc\n.end").unwrap();
    text
}

/// M1's current in each copy of one part's samples table.
fn currents(samples: &Table, count: usize) -> Result<Vec<f64>, String> {
    let mut currents = Vec::new();
    for sample in 0..count {
        let current = samples
            .single(&format!("current{sample}"))
            .map_err(|error| format!("samples.dat: {error}"))?;
        if !(current > 0.0) {
            return Err(format!("samples.dat: sample {sample} gives M1 {current} A"));
        }
        currents.push(current);
    }
    Ok(currents)
}

/// The statistics of the currents of every part, with the nominal copy's table.
fn gather(currents: &[f64], nominal: &Table, stages: usize) -> Result<MonteCarlo, String> {
    if currents.len() < 2 {
        return Err(format!("{} samples give no sigma", currents.len()));
    }
    let value = |name: &str| nominal.single(name).map_err(|error| format!("nominal.dat: {error}"));
    let current = value("nominal")?;
    if !(current > 0.0) {
        return Err(format!("nominal.dat: the nominal copy gives M1 {current} A"));
    }
    let mut gm_over_id = Vec::new();
    for index in 0..stages {
        let ratio = value(&format!("gm_over_id{index}"))?;
        if !(ratio > 0.0) {
            return Err(format!("nominal.dat: gm/Id of stage {index} is {ratio} /V"));
        }
        gm_over_id.push(ratio);
    }

    // STATISTICS
    let n = currents.len() as f64;
    let mean = currents.iter().sum::<f64>() / n;
    let sigma = (currents.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt();
    Ok(MonteCarlo {
        nominal: current,
        mean,
        sigma,
        relative: sigma / mean,
        least: currents.iter().copied().fold(f64::INFINITY, f64::min),
        greatest: currents.iter().copied().fold(f64::NEG_INFINITY, f64::max),
        gm_over_id,
    })
}

/// Runs the decks of every part in folder/part_N, each in one of the slots, and gathers
/// M1's current over all their samples.
///
/// Each part draws with its own fixed seed, so the samples depend on the count alone and
/// never on which part runs first.
/// The first part's nominal copy gives the nominal current and the gm/Id.
///
/// The project's runner sets ngbehavior=hsa, which draws the offsets in another order than
/// `ngspice -n` does, so seed 1 gives other samples than the replica probe's own run. We
/// keep the runner's mode, which signoff uses. The gm/Id of each output is the sum of
/// its fingers' gm over the sum of their Id, from the nominal copy's operating point.
pub fn monte_carlo(
    chain: &BiasChain,
    library: &Path,
    samples: usize,
    simulator: &Simulator,
    folder: &Path,
    slots: &Slots,
) -> Result<MonteCarlo, String> {
    chain.check()?;
    if samples < 2 {
        return Err(format!("{samples} samples give no sigma"));
    }
    let numbered: Vec<(usize, usize)> = parts(samples).into_iter().enumerate().collect();
    let runs = slots.each(&numbered, |&(part, count)| -> Result<(Vec<f64>, Table), String> {
        let run = folder.join(format!("part_{}", part + 1));
        simulator
            .run(
                &run,
                &deck(chain, library, count, part_seed(part)),
                &["samples.dat", "nominal.dat"],
            )
            .map_err(|error| error.to_string())?;
        let read = |name: &str| Table::read(&run.join(name)).map_err(|error| error.to_string());
        let found = currents(&read("samples.dat")?, count).map_err(|error| format!("{}: {error}", run.display()))?;
        Ok((found, read("nominal.dat")?))
    });

    // POOLED SAMPLES
    let mut pooled = Vec::new();
    let mut nominal = None;
    for run in runs {
        let (found, table) = run?;
        pooled.extend(found);
        nominal.get_or_insert(table);
    }
    let nominal = nominal.ok_or("the Monte Carlo ran no part")?;
    gather(&pooled, &nominal, chain.stages.len()).map_err(|error| format!("{}: {error}", folder.display()))
}

// COMPARISON

/// The predicted and the simulated relative sigma of M1's current.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SpreadComparison {
    pub predicted: f64,
    pub simulated: f64,
}

impl SpreadComparison {
    pub fn difference(&self) -> f64 {
        (self.predicted - self.simulated) / self.simulated
    }

    pub fn judge(&self) -> Result<(), String> {
        if !((self.predicted - self.simulated).abs() <= SPREAD_TOLERANCE * self.simulated) {
            return Err(format!(
                "M1 current spread: the linear prediction of {:.4} misses the Monte Carlo's {:.4} by more than {}%",
                self.predicted,
                self.simulated,
                SPREAD_TOLERANCE * 100.0
            ));
        }
        Ok(())
    }
}

impl fmt::Display for SpreadComparison {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "M1 current spread: predicted {:.2}%, Monte Carlo {:.2}%, {:+.1}%",
            self.predicted * 100.0,
            self.simulated * 100.0,
            self.difference() * 100.0
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::{assert_no_run, fingerprint, no_ngspice, reading_path, Reading, Scratch};
    use std::path::PathBuf;
    use std::sync::OnceLock;
    use std::time::Instant;

    fn pdk_root() -> PathBuf {
        PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is set"))
    }

    /// One set of slots for every test here that runs ngspice.
    fn slots() -> &'static Slots {
        static SLOTS: OnceLock<Slots> = OnceLock::new();
        SLOTS.get_or_init(Slots::cores)
    }

    fn scratch(name: &str) -> Scratch {
        Scratch::made(&format!("mismatch-{name}"))
    }

    fn value(text: &str, draw: f64) -> Result<f64, String> {
        let names = |name: &str| match name {
            "l" => Ok(0.15),
            "w" => Ok(2.0),
            _ => Err(format!("unknown parameter {name}")),
        };
        Expression::parse(text)?.evaluate(&names, draw)
    }

    fn close(value: f64, expected: f64) -> bool {
        ((value - expected) / expected).abs() < 1e-3
    }

    fn device(name: &str, kind: Kind, width: f64, length: f64, fingers: u32) -> MirrorDevice {
        MirrorDevice {
            name: name.into(),
            kind,
            width,
            length,
            fingers,
        }
    }

    /// The replica probe's mirror, with M1's four fingers as four instances.
    fn probe_chain() -> BiasChain {
        BiasChain {
            reference: 10e-6,
            vdd: 1.8,
            drain: 0.8,
            stages: vec![Stage {
                input: device("replica", Kind::Nfet, 0.5, 0.15, 1),
                output: device("M1", Kind::Nfet, 10.0, 0.15, 4),
            }],
        }
    }

    /// The tile's chain from IREF through the nfet and pfet mirrors to MR1 and M1.
    fn tile_chain() -> BiasChain {
        BiasChain {
            reference: 10e-6,
            vdd: 1.8,
            drain: 0.288,
            stages: vec![
                Stage {
                    input: device("MB0", Kind::Nfet, 2.0, 2.0, 4),
                    output: device("MB1", Kind::Nfet, 2.0, 2.0, 4),
                },
                Stage {
                    input: device("MP0", Kind::Pfet, 2.0, 1.0, 4),
                    output: device("MP1", Kind::Pfet, 2.0, 1.0, 8),
                },
                Stage {
                    input: device("MR1", Kind::Nfet, 2.0, 0.15, 1),
                    output: device("M1", Kind::Nfet, 2.0, 0.15, 20),
                },
            ],
        }
    }

    // EXPRESSIONS

    #[test]
    fn expressions_by_hand() {
        assert_eq!(value("1+2*3", 0.0).unwrap(), 7.0);
        assert_eq!(value("(1+2)*3", 0.0).unwrap(), 9.0);
        assert_eq!(value("2-3-4", 0.0).unwrap(), -5.0);
        assert_eq!(value("8/4/2", 0.0).unwrap(), 1.0);
        assert_eq!(value("-2*3+8/4", 0.0).unwrap(), -4.0);
        assert_eq!(value("2*-3", 0.0).unwrap(), -6.0);
        assert_eq!(value("-(1-4)", 0.0).unwrap(), 3.0);
        assert_eq!(value("+1--1", 0.0).unwrap(), 2.0);
        assert!((value("1.5e-3*2E+2", 0.0).unwrap() - 0.3).abs() < 1e-15);
        assert_eq!(value(".5e1 + 3.", 0.0).unwrap(), 8.0);
        assert_eq!(value("sqrt(16)+2", 0.0).unwrap(), 6.0);
        assert_eq!(value("sqrt((2+2)*4)/2", 0.0).unwrap(), 2.0);
        assert!((value("0.008*8/l+0.992", 0.0).unwrap() - 1.418667).abs() < 1e-6);
        assert!((value("1/sqrt(L*W)", 0.0).unwrap() - 1.825742).abs() < 1e-6);
        // mean + sigma draw / n
        assert_eq!(value("AGAUSS(1, 0.5, 2)", 2.0).unwrap(), 1.5);
        assert_eq!(value("3*agauss(0,1.0,1)", 0.0).unwrap(), 0.0);
        assert_eq!(value("3*agauss(0,1.0,1)", -1.0).unwrap(), -3.0);
    }

    #[test]
    fn garbled_expressions_refused() {
        for text in [
            "",
            " ",
            "1+",
            "*2",
            "(1+2",
            "1+2)",
            "2**3",
            "2^3",
            "3 4",
            "1.2.3",
            "10u",
            "1e",
            "1e+",
            "{1}",
            "sqrt()",
            "sqrt(1,2)",
            "agauss(0,1)",
            "gauss(0,1,1)",
            "1,2",
            "l w",
        ] {
            assert!(value(text, 1.0).is_err(), "{text:?}");
        }
        assert!(value("1/(l-l)", 0.0).is_err());
        assert!(value("sqrt(-1)", 0.0).is_err());
        assert!(value("1e400", 0.0).is_err());
        assert!(value("2*x", 0.0).unwrap_err().contains("unknown parameter x"));
    }

    #[test]
    fn assignments_of_card_lines() {
        let line = "Mx d g s b model l = {l} w = {w} delvto = {a*(b+c)/sqrt(l)} nf=1";
        assert_eq!(
            assignments(line),
            [
                ("l".to_string(), "l".to_string()),
                ("w".into(), "w".into()),
                ("delvto".into(), "a*(b+c)/sqrt(l)".into()),
                ("nf".into(), "1".into())
            ]
        );
        assert_eq!(
            assignments("delvto = {1+(2"),
            [("delvto".to_string(), "{1+(2".to_string())]
        );
        let lines = joined(&["a = 1", "* b = 2", "+ c = 3 ; d = 4", "", "e = 5"]);
        assert_eq!(lines, ["a = 1 c = 3", "e = 5"]);
    }

    // CARDS

    fn card(swx: &str, delvto: &str, global: &str) -> Result<ThresholdMismatch, String> {
        let fet = format!(
            ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n+\n.param l = 1 w = 1\n+ swx_vth = {{{swx}}}\n\
             Mnfet d g s b nmodel l = {{l}} w = {{w}}\n* + comment = 1\n+ delvto = {{{delvto}}}\n.ends\n\
             .subckt sky130_fd_pr__pfet_01v8 d g s b mult=1\nMpfet d g s b pmodel\n\
             + delvto = {{v0*2+k*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}\n.ends\n"
        );
        ThresholdMismatch::parse(&fet, &format!(".param\n+ k = 2e-3 ; comment\n{global}\n"))
    }

    #[test]
    fn small_cards() {
        let mismatch = card("v0+k*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+v0_mc", "swx_vth*(1+1/l)", "").unwrap();
        // 2e-3 / sqrt(0.5) x (1 + 1 / 0.5)
        assert!(close(mismatch.sigma(Kind::Nfet, 1.0, 0.5).unwrap(), 8.485281e-3));
        assert!(close(mismatch.sigma(Kind::Pfet, 1.0, 0.5).unwrap(), 2.828427e-3));
        assert!(mismatch.sigma(Kind::Nfet, 0.0, 0.5).is_err());
        assert!(mismatch.sigma(Kind::Nfet, 1.0, f64::NAN).is_err());

        let error = card("v0+k*factor*AGAUSS(0,1.0,1)", "swx_vth", "").unwrap_err();
        assert!(error.contains("reads factor"), "{error}");
        assert!(card("v0+k*factor*AGAUSS(0,1.0,1)", "swx_vth", "+ factor = {2*k}").is_ok());
        let error = card("v0+k*AGAUSS(0,1.0,1)", "swx_vth*scale", "").unwrap_err();
        assert!(error.contains("reads scale"), "{error}");
        let error = card("v0+k*1.0", "swx_vth*(1+1/l)", "").unwrap_err();
        assert!(error.contains("no AGAUSS"), "{error}");
        assert!(card("v0+k*AGAUSS(0,1.0,1", "swx_vth", "").is_err());
        assert!(card("v0+k*AGAUSS(0,1.0,1)", "swx_vth*", "").is_err());
        assert!(card("v0+k*factor*AGAUSS(0,1.0,1)", "swx_vth", "+ factor = {2*}").is_err());
        assert!(card("swx_vth+AGAUSS(0,1.0,1)", "swx_vth", "").is_err());
    }

    #[test]
    fn kit_numbers_by_hand() {
        let mismatch = ThresholdMismatch::read(&pdk_root()).unwrap();
        // sw_mm_vth0 / sqrt(W L) x (0.008 8 / L + 0.992) (0.035 7 / W + 0.965) (0.001 56 / (W L) + 0.999)
        let replica = 3.356e-3 / 0.075f64.sqrt() * 1.418667 * 1.455 * 1.745667;
        assert!((replica - 0.0441).abs() < 0.1e-3, "{replica}");
        assert!(close(mismatch.sigma(Kind::Nfet, 0.5, 0.15).unwrap(), replica));
        let finger = 3.356e-3 / 0.3f64.sqrt() * 1.418667 * 1.0875 * 1.185667;
        assert!(close(mismatch.sigma(Kind::Nfet, 2.0, 0.15).unwrap(), finger));
        let long = 3.356e-3 / 4.0f64.sqrt() * 1.024 * 1.0875 * 1.013;
        assert!(close(mismatch.sigma(Kind::Nfet, 2.0, 2.0).unwrap(), long));
        // The pfet's geometry factors leave its mismatch term alone.
        assert!(close(
            mismatch.sigma(Kind::Pfet, 1.0, 0.15).unwrap(),
            5.856e-3 / 0.15f64.sqrt()
        ));
        assert!(close(
            mismatch.sigma(Kind::Pfet, 2.0, 1.0).unwrap(),
            5.856e-3 / 2.0f64.sqrt()
        ));
    }

    /// A copy of the kit's two cards under a made-up PDK_ROOT, changed by `edit`.
    fn fake_kit(name: &str, edit: &dyn Fn(&str, &str) -> (String, String)) -> Scratch {
        let root = scratch(name);
        let fet = std::fs::read_to_string(pdk_root().join(FET_MODELS)).unwrap();
        let global = std::fs::read_to_string(pdk_root().join(GLOBAL_MODELS)).unwrap();
        let (fet, global) = edit(&fet, &global);
        std::fs::create_dir_all(root.join(FET_MODELS).parent().unwrap()).unwrap();
        std::fs::write(root.join(FET_MODELS), fet).unwrap();
        std::fs::write(root.join(GLOBAL_MODELS), global).unwrap();
        root
    }

    #[test]
    fn changed_kit_cards_refused() {
        let copy = fake_kit("copy", &|fet, global| (fet.into(), global.into()));
        assert!(ThresholdMismatch::read(&copy).is_ok());

        let without = fake_kit("no-agauss", &|fet, global| {
            (fet.replace("AGAUSS(0,1.0,1)", "1.0"), global.into())
        });
        let error = ThresholdMismatch::read(&without).unwrap_err();
        assert!(
            error.contains("sky130_fd_pr__nfet_01v8: delvto holds no AGAUSS term"),
            "{error}"
        );

        let unset = fake_kit("unset", &|fet, global| {
            (
                fet.into(),
                global.replace("sw_mm_vth0_sky130_fd_pr__pfet_01v8 =", "sw_mm_vth0_pfet_old ="),
            )
        });
        let error = ThresholdMismatch::read(&unset).unwrap_err();
        assert!(error.contains("reads sw_mm_vth0_sky130_fd_pr__pfet_01v8"), "{error}");

        let garbled = fake_kit("garbled", &|fet, global| {
            (fet.replacen("0.035*7/w+0.965", "0.035*7/w+", 1), global.into())
        });
        let error = ThresholdMismatch::read(&garbled).unwrap_err();
        assert!(error.contains("nfet_01v8: delvto"), "{error}");

        std::fs::remove_file(copy.join(GLOBAL_MODELS)).unwrap();
        let error = ThresholdMismatch::read(&copy).unwrap_err();
        assert!(error.contains("models_global.spice"), "{error}");
        let error = ThresholdMismatch::read(&scratch("empty")).unwrap_err();
        assert!(error.contains("models_fet.spice"), "{error}");
    }

    // RESISTOR

    #[test]
    fn resistor_numbers_by_hand() {
        let mismatch = ResistorMismatch::read(&pdk_root()).unwrap();
        // sw_mm_sky130_fd_pr__res_xhigh_po / sqrt(W L) and the head's 6.3% / sqrt(W)
        assert!(close(
            mismatch.body(11.46, 7.2).unwrap(),
            4.64e-2 / (11.46f64 * 7.2).sqrt()
        ));
        assert!(close(mismatch.body(5.73, 2.0).unwrap(), 4.64e-2 / 11.46f64.sqrt()));
        assert!(close(mismatch.head(5.73).unwrap(), 6.3e-2 / 5.73f64.sqrt()));
        assert!(mismatch.body(0.0, 2.0).is_err());
        assert!(mismatch.head(f64::NAN).is_err());
    }

    #[test]
    fn changed_resistor_card_refused() {
        let kit = |name: &str, edit: &dyn Fn(&str) -> String, global_edit: &dyn Fn(&str) -> String| {
            let root = scratch(name);
            let card = std::fs::read_to_string(pdk_root().join(RESISTOR_MODELS)).unwrap();
            let global = std::fs::read_to_string(pdk_root().join(GLOBAL_MODELS)).unwrap();
            std::fs::create_dir_all(root.join(RESISTOR_MODELS).parent().unwrap()).unwrap();
            std::fs::write(root.join(RESISTOR_MODELS), edit(&card)).unwrap();
            std::fs::write(root.join(GLOBAL_MODELS), global_edit(&global)).unwrap();
            ResistorMismatch::read(&root)
        };
        let same = |text: &str| text.to_string();
        assert!(kit("resistor-copy", &same, &same).is_ok());

        let flat = kit(
            "resistor-flat",
            &|card| card.replace("MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)", "0"),
            &same,
        )
        .unwrap();
        let error = flat.body(5.73, 2.0).unwrap_err();
        assert!(error.contains("the body gives a sigma of 0"), "{error}");

        let unset = kit("resistor-unset", &same, &|global| {
            global.replace("sw_mm_sky130_fd_pr__res_xhigh_po =", "sw_mm_res_old =")
        })
        .unwrap();
        let error = unset.body(5.73, 2.0).unwrap_err();
        assert!(error.contains("reads sw_mm_sky130_fd_pr__res_xhigh_po"), "{error}");

        let renamed = kit(
            "resistor-renamed",
            &|card| card.replace(".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  res_old "),
            &same,
        );
        assert!(renamed
            .unwrap_err()
            .contains("no subcircuit sky130_fd_pr__res_xhigh_po"));
        let garbled = kit(
            "resistor-garbled",
            &|card| card.replacen("/sqrt(w*l*mult))}", "/sqrt(w*l*mult)}", 1),
            &same,
        );
        assert!(garbled.unwrap_err().contains("rbody"));
        assert!(ResistorMismatch::read(&scratch("resistor-empty")).is_err());
    }

    // BIAS CHAIN

    #[test]
    fn chains_that_cannot_connect_refused() {
        assert!(probe_chain().check().is_ok());
        assert!(tile_chain().check().is_ok());

        let mut chain = tile_chain();
        chain.stages[1].input.kind = Kind::Nfet;
        chain.stages[1].output.kind = Kind::Nfet;
        let error = chain.check().unwrap_err();
        assert!(
            error.contains("the nfet_01v8 output MB1 can't feed the nfet_01v8 diode MP0"),
            "{error}"
        );

        let mut chain = tile_chain();
        chain.stages[2].output.kind = Kind::Pfet;
        assert!(chain.check().unwrap_err().contains("MR1 is a nfet_01v8 diode"));

        let mut chain = tile_chain();
        chain.stages[0].input.kind = Kind::Pfet;
        chain.stages[0].output.kind = Kind::Pfet;
        assert!(chain.check().unwrap_err().contains("the pfet_01v8 output MB1"));

        let mut chain = tile_chain();
        chain.stages.clear();
        assert!(chain.check().is_err());
        let mut chain = tile_chain();
        chain.stages[2].output.name = "MB0".into();
        assert!(chain.check().unwrap_err().contains("two devices are named MB0"));
        let mut chain = tile_chain();
        chain.stages[0].input.fingers = 0;
        assert!(chain.check().is_err());
        for (reference, drain) in [
            (f64::NAN, 0.288),
            (0.0, 0.288),
            (10e-6, 1.81),
            (10e-6, -0.01),
            (10e-6, f64::NAN),
        ] {
            let chain = BiasChain {
                reference,
                drain,
                ..tile_chain()
            };
            assert!(chain.check().is_err(), "{reference} {drain}");
        }
    }

    #[test]
    fn one_stage_spread_by_hand() {
        let mismatch = ThresholdMismatch::read(&pdk_root()).unwrap();
        let replica = 3.356e-3 / 0.075f64.sqrt() * 1.418667 * 1.455 * 1.745667;
        // four fingers of 10/0.15, each 3.356e-3 / sqrt(1.5) x 1.418667 x 0.9895 x 1.036333, over 2
        let m1 = 3.356e-3 / 1.5f64.sqrt() * 1.418667 * 0.9895 * 1.036333 / 2.0;
        let expected = 8.7 * (replica * replica + m1 * m1).sqrt();
        let predicted = predicted_spread(&probe_chain(), &mismatch, &[8.7]).unwrap();
        assert!(close(predicted, expected), "{predicted} against {expected}");
        assert!(predicted_spread(&probe_chain(), &mismatch, &[8.7, 8.7]).is_err());
        assert!(predicted_spread(&probe_chain(), &mismatch, &[f64::NAN]).is_err());
        assert!(predicted_spread(&probe_chain(), &mismatch, &[-8.7]).is_err());
    }

    // MONTE CARLO

    #[test]
    fn deck_of_the_tile_chain() {
        let text = deck(&tile_chain(), Path::new("/kit/sky130.lib.spice"), 3, 1);
        assert!(text.contains(".lib \"/kit/sky130.lib.spice\" tt_mm\n.option seed=1\n.temp 27\n"));
        assert!(text.contains("iref top gate0 0.00001\n"));
        assert!(text.contains("xmb1_4 gate1 gate0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult={mismatch_mult}\n"));
        assert!(text.contains("xmp0_1 gate1 gate1 top top sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1"));
        assert!(text.contains("xmp1_8 gate2 gate1 top top "));
        assert!(text.contains("xm1_20 sink gate2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1"));
        assert!(!text.contains("xm1_21 "));
        assert!(text.contains("x2 drain top chain\n\n* NOMINAL\nxnominal drain top chain mismatch_mult=1e12\n"));
        assert!(!text.contains("x3 drain"));
        assert!(text.contains("wrdata samples.dat current0 current1 current2\n"));
        assert!(text.contains("let gm2 = gm2 + @m.xnominal.xm1_20.msky130_fd_pr__nfet_01v8[gm]\n"));
        assert!(text.contains("wrdata nominal.dat nominal gm_over_id0 gm_over_id1 gm_over_id2\n"));
    }

    fn tables(samples: &str, nominal: &str) -> Result<MonteCarlo, String> {
        gather(&currents(&Table::parse(samples)?, 3)?, &Table::parse(nominal)?, 1)
    }

    #[test]
    fn statistics_by_hand() {
        let nominal = " v(top) nominal gm_over_id0\n 1.8 1.0e-3 8.7\n";
        for samples in [
            " v(top) current0 current1 current2\n 1.8 1.1e-3 0.8e-3 0.9e-3\n",
            " v(top) current0 current1 current2\n 1.8 0.8e-3 0.9e-3 1.1e-3\n",
        ] {
            let result = tables(samples, nominal).unwrap();
            // mean 0.9333 mA, squares 0.02778 + 0.01778 + 0.00111 = 0.04667 (mA)^2 over 2
            assert!(close(result.mean, 0.933333e-3), "{result:?}");
            assert!(close(result.sigma, 0.152753e-3), "{result:?}");
            assert!(close(result.relative, 0.163664), "{result:?}");
            assert_eq!((result.least, result.greatest), (0.8e-3, 1.1e-3));
            assert_eq!((result.nominal, result.gm_over_id.clone()), (1.0e-3, vec![8.7]));
        }
    }

    #[test]
    fn garbled_tables_refused() {
        let samples = " v(top) current0 current1 current2\n 1.8 1.1e-3 0.8e-3 0.9e-3\n";
        let nominal = " v(top) nominal gm_over_id0\n 1.8 1.0e-3 8.7\n";
        assert!(tables(samples, nominal).is_ok());
        assert!(tables(" v(top) current0 current1 current2\n 1.8 1.1e-3 x 0.9e-3\n", nominal).is_err());
        assert!(tables(" v(top) current0 current1 current2\n 1.8 1.1e-3 nan 0.9e-3\n", nominal).is_err());
        let error = tables(" v(top) current0 current1\n 1.8 1.1e-3 0.8e-3\n", nominal).unwrap_err();
        assert!(error.contains("no column current2"), "{error}");
        let error = tables(&format!("{samples} 1.8 1.1e-3 0.8e-3 0.9e-3\n"), nominal).unwrap_err();
        assert!(error.contains("2 rows of current0"), "{error}");
        assert!(tables(
            " v(top) current0 current1 current2\n 1.8 1.1e-3 -0.8e-3 0.9e-3\n",
            nominal
        )
        .is_err());
        assert!(tables(samples, " v(top) nominal\n 1.8 1.0e-3\n").is_err());
        assert!(tables(samples, " v(top) nominal gm_over_id0\n 1.8 0 8.7\n").is_err());
        assert!(tables(samples, " v(top) nominal gm_over_id0\n 1.8 1.0e-3 -8.7\n").is_err());
        assert!(tables(samples, "").is_err());
        let table = Table::parse(samples).unwrap();
        let one = currents(&table, 1).unwrap();
        assert!(gather(&one, &Table::parse(nominal).unwrap(), 1).is_err());
    }

    #[test]
    fn parts_of_even_size_with_their_own_seeds() {
        assert_eq!(parts(200), [50, 50, 50, 50]);
        assert_eq!(parts(2), [2]);
        assert_eq!(parts(50), [50]);
        assert_eq!(parts(51), [26, 25]);
        assert_eq!(parts(130), [44, 43, 43]);
        assert_eq!((0..4).map(part_seed).collect::<Vec<_>>(), [1, 2, 3, 4]);
        let text = deck(&tile_chain(), Path::new("/kit/sky130.lib.spice"), 50, 3);
        assert!(text.contains("\n.option seed=3\n"));
        assert!(text.contains("x49 drain top chain\n") && !text.contains("x50 drain"));
    }

    /// A stand-in for ngspice that writes 50 samples of `part` mA and a nominal copy of
    /// `part` mA, and fails in part_`failing`.
    fn fake_ngspice(name: &str, failing: usize) -> FakeNgspice {
        let folder = scratch(name);
        let program = folder.join("ngspice");
        let script = format!(
            "#!/bin/sh\n\
             part=${{PWD##*_}}\n\
             [ \"$part\" = {failing} ] && exit 1\n\
             awk -v part=\"$part\" 'BEGIN {{ printf \" v(top)\"; for (i = 0; i < 50; i++) printf \" current%d\", i; \
             printf \"\\n 1.8\"; for (i = 0; i < 50; i++) printf \" %e\", part * 1e-3; printf \"\\n\" }}' > samples.dat\n\
             printf ' v(top) nominal gm_over_id0\\n 1.8 %se-3 8.7\\n' \"$part\" > nominal.dat\n"
        );
        std::fs::write(&program, script).unwrap();
        std::fs::set_permissions(&program, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
        FakeNgspice {
            simulator: Simulator { program },
            _folder: folder,
        }
    }

    /// A stand-in ngspice, whose folder goes with it.
    struct FakeNgspice {
        simulator: Simulator,
        _folder: Scratch,
    }

    impl std::ops::Deref for FakeNgspice {
        type Target = Simulator;

        fn deref(&self) -> &Simulator {
            &self.simulator
        }
    }

    #[test]
    fn parts_pooled_in_their_order() {
        let folder = scratch("pooled");
        let library = Path::new("/kit/sky130.lib.spice");
        let slots = Slots::new(2);
        let result = monte_carlo(
            &probe_chain(),
            library,
            150,
            &fake_ngspice("pooled-ngspice", 0),
            &folder,
            &slots,
        )
        .unwrap();
        // 50 samples each of 1, 2 and 3 mA: squares 50 + 0 + 50 (mA)^2 over 149
        assert!(close(result.mean, 2e-3), "{result:?}");
        assert!(close(result.sigma, 0.819232e-3), "{result:?}");
        assert_eq!((result.least, result.greatest), (1e-3, 3e-3));
        assert_eq!((result.nominal, result.gm_over_id.clone()), (1e-3, vec![8.7]));
        for part in 1..=3 {
            let text = std::fs::read_to_string(folder.join(format!("part_{part}")).join("deck.sp")).unwrap();
            assert!(text.contains(&format!("\n.option seed={part}\n")), "part {part}");
        }
        assert!(!folder.join("part_4").exists());

        let error = monte_carlo(
            &probe_chain(),
            library,
            150,
            &fake_ngspice("failing-ngspice", 2),
            &folder,
            &slots,
        )
        .unwrap_err();
        let run = folder.join("part_2");
        assert!(
            error.starts_with(&format!("ngspice failed in run folder {}", run.display())),
            "{error}"
        );
    }

    #[test]
    fn missing_simulator_fails() {
        let simulator = Simulator {
            program: "/nonexistent/ngspice".into(),
        };
        let library = pdk_root().join(crate::characterise::LIBRARY);
        let slots = slots();
        assert!(monte_carlo(&probe_chain(), &library, 10, &simulator, &scratch("no-ngspice"), slots).is_err());
        let mut chain = probe_chain();
        chain.stages[0].output.kind = Kind::Pfet;
        let ngspice = no_ngspice();
        for error in [
            monte_carlo(&chain, &library, 10, &ngspice, &scratch("bad-chain"), slots).unwrap_err(),
            monte_carlo(&probe_chain(), &library, 1, &ngspice, &scratch("one"), slots).unwrap_err(),
        ] {
            assert_no_run(&error);
        }
    }

    /// The Monte Carlo of chain from the committed reading of its decks, or from ngspice
    /// under READINGS=write.
    fn run(name: &str, chain: &BiasChain, samples: usize) -> (MonteCarlo, SpreadComparison) {
        let mismatch = ThresholdMismatch::read(&pdk_root()).unwrap();
        let library = pdk_root().join(crate::characterise::LIBRARY);
        let decks: String = parts(samples)
            .into_iter()
            .enumerate()
            .map(|(part, count)| deck(chain, &library, count, part_seed(part)))
            .collect();
        let path = reading_path(&format!("mismatch-{name}"));
        let reading = Reading::get(&path, &fingerprint(&decks, &library), "--lib", || {
            let start = Instant::now();
            let result = monte_carlo(chain, &library, samples, &Simulator::default(), &scratch(name), slots())?;
            println!("{name}: {samples} samples in {:.1} s", start.elapsed().as_secs_f64());
            let mut figures = toml::Table::new();
            for (figure, value) in [
                ("nominal", result.nominal),
                ("mean", result.mean),
                ("sigma", result.sigma),
                ("least", result.least),
                ("greatest", result.greatest),
            ] {
                figures.insert(figure.into(), value.into());
            }
            figures.insert("gm_over_id".into(), result.gm_over_id.clone().into());
            Ok(figures)
        })
        .unwrap_or_else(|error| panic!("{error}"));

        let figure = |name: &str| reading.number(name).unwrap();
        let (mean, sigma) = (figure("mean"), figure("sigma"));
        let result = MonteCarlo {
            nominal: figure("nominal"),
            mean,
            sigma,
            relative: sigma / mean,
            least: figure("least"),
            greatest: figure("greatest"),
            gm_over_id: reading.numbers("gm_over_id").unwrap(),
        };
        let comparison = SpreadComparison {
            predicted: predicted_spread(chain, &mismatch, &result.gm_over_id).unwrap(),
            simulated: result.relative,
        };
        println!(
            "{name}: {samples} samples, nominal {:.4} mA, mean {:.4} mA, sigma {:.4} mA, \
             {:.4} to {:.4} mA, gm/Id {:?}\n{name}: {comparison}",
            result.nominal * 1e3,
            result.mean * 1e3,
            result.sigma * 1e3,
            result.least * 1e3,
            result.greatest * 1e3,
            result.gm_over_id
        );
        (result, comparison)
    }

    #[test]
    fn probe_chain_monte_carlo() {
        let (result, comparison) = run("probe", &probe_chain(), 200);
        // The probe's 1.313 mA, 8.7 /V and 35.4 %
        assert!((result.nominal - 1.313e-3).abs() < 0.02 * 1.313e-3, "{result:?}");
        assert!((result.gm_over_id[0] - 8.7).abs() < 0.2, "{result:?}");
        assert!((result.relative - 0.354).abs() <= 0.2 * 0.354, "{result:?}");
        comparison.judge().unwrap();
    }

    #[test]
    fn tile_chain_monte_carlo() {
        let (_, comparison) = run("tile", &tile_chain(), 200);
        comparison.judge().unwrap();
    }

    // COMPARISON

    #[test]
    fn tolerance_both_ways() {
        let judge = |predicted, simulated| SpreadComparison { predicted, simulated }.judge();
        for predicted in [0.1199, 0.0801] {
            assert!(judge(predicted, 0.1).is_ok(), "{predicted}");
        }
        for predicted in [0.1201, 0.0799, f64::NAN] {
            assert!(judge(predicted, 0.1).is_err(), "{predicted}");
        }
        // The tolerance is a share of the simulated spread, so the swapped pair passes
        // up to 0.125 and down to 0.0833.
        assert!(judge(0.1, 0.1199).is_ok());
        assert!(judge(0.1, 0.1201).is_ok());
        for simulated in [0.1249, 0.0834] {
            assert!(judge(0.1, simulated).is_ok(), "{simulated}");
        }
        for simulated in [0.1251, 0.0833, f64::NAN, 0.0, -0.1] {
            assert!(judge(0.1, simulated).is_err(), "{simulated}");
        }
        let text = SpreadComparison {
            predicted: 0.12,
            simulated: 0.1,
        }
        .to_string();
        assert!(text.contains("predicted 12.00%, Monte Carlo 10.00%, +20.0%"), "{text}");
    }
}
