use std::collections::HashMap;
use std::path::Path;

pub const RESISTOR_MODELS: &str = "sky130A/libs.tech/combined/continuous/models_resistors.spice";
const RESISTOR_BODY: &str = "sky130_fd_pr__res_xhigh_po";

/// The temperature coefficients of the res_xhigh_po body as the kit's card gives them.
///
/// ngspice drops tc1 and tc2 from a resistor whose value depends on node
/// voltages, which the body's does, so every simulated body stays at its
/// tnom value. The sizer applies these coefficients itself.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResistorTemperature {
    pub tc1: f64,
    pub tc2: f64,
    pub tnom: f64,
}

impl ResistorTemperature {
    /// Reads the card under pdk_root, with the parameters of the library section `process`.
    pub fn read(pdk_root: &Path, library: &Path, process: &str) -> Result<ResistorTemperature, String> {
        let models = pdk_root.join(RESISTOR_MODELS);
        let card = read(&models)?;
        let parameters = section_parameters(library, process)?;
        let body = subcircuit(&card, RESISTOR_BODY)
            .ok_or_else(|| format!("{}: no subcircuit {RESISTOR_BODY}", models.display()))?;
        let line = body
            .iter()
            .find(|line| line.starts_with(".model resbody"))
            .ok_or_else(|| format!("{}: {RESISTOR_BODY} has no .model resbody line", models.display()))?;
        let field = |key: &str| -> Result<f64, String> {
            let text = model_field(line, key)
                .ok_or_else(|| format!("{}: the resbody model gives no {key}", models.display()))?;
            evaluate(&text, &parameters).map_err(|error| format!("{}: resbody {key}: {error}", models.display()))
        };
        Ok(ResistorTemperature {
            tc1: field("tc1")?,
            tc2: field("tc2")?,
            tnom: field("tnom")?,
        })
    }

    /// The body's value at temp over its value at tnom.
    pub fn factor(&self, temp: f64) -> f64 {
        let rise = temp - self.tnom;
        1.0 + self.tc1 * rise + self.tc2 * rise * rise
    }
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("reading {}: {error}", path.display()))
}

/// The lines of one subcircuit, with continuation lines joined.
fn subcircuit(card: &str, name: &str) -> Option<Vec<String>> {
    let mut lines: Vec<String> = Vec::new();
    let mut inside = false;
    for raw in card.lines() {
        let line = raw.trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside {
            inside = words.len() > 1 && words[0] == ".subckt" && words[1] == name;
            continue;
        }
        if words.first() == Some(&".ends") {
            return Some(lines);
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        lines.push(line.to_string());
    }
    None
}

/// The text after `key =` on a .model line, one braced expression or one word.
fn model_field(line: &str, key: &str) -> Option<String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|word| *word == key)?;
    if words.get(at + 1) != Some(&"=") {
        return None;
    }
    let rest = words[at + 2..].join(" ");
    if let Some(braced) = rest.strip_prefix('{') {
        return braced.split_once('}').map(|(inside, _)| inside.trim().to_string());
    }
    rest.split_whitespace().next().map(String::from)
}

/// The `.param` values that one library section sets and includes, braced part only.
fn section_parameters(library: &Path, process: &str) -> Result<HashMap<String, String>, String> {
    let text = read(library)?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let mut lines = Vec::new();
    let mut inside = false;
    for line in text.lines().map(str::trim) {
        if line == format!(".lib {process}") {
            inside = true;
        } else if inside && line.starts_with(".endl") {
            break;
        } else if inside {
            lines.push(line.to_string());
        }
    }
    if !inside {
        return Err(format!("{}: no section {process}", library.display()));
    }
    let mut parameters = HashMap::new();
    let mut take = |line: &str| {
        if let Some(rest) = line.strip_prefix(".param") {
            if let Some((name, value)) = rest.split_once('=') {
                let value = value.trim();
                let value = match value.strip_prefix('{') {
                    Some(braced) => braced.split_once('}').map_or(braced, |(inside, _)| inside),
                    None => value.split_whitespace().next().unwrap_or(""),
                };
                parameters.insert(name.trim().to_string(), value.trim().to_string());
            }
        }
    };
    for line in &lines {
        take(line);
    }
    for line in &lines {
        if let Some(name) = line.strip_prefix(".include") {
            let name = name.trim();
            if name.contains("parameters_res") {
                for included in read(&folder.join(name))?.lines() {
                    take(included.trim());
                }
            }
        }
    }
    Ok(parameters)
}

/// A sum of products of numbers and named parameters, which is all the card uses here.
fn evaluate(text: &str, parameters: &HashMap<String, String>) -> Result<f64, String> {
    evaluate_within(text, parameters, 0)
}

fn evaluate_within(text: &str, parameters: &HashMap<String, String>, depth: usize) -> Result<f64, String> {
    if depth > 4 {
        return Err(format!("{text}: parameters nest too deep"));
    }
    let mut terms = Vec::new();
    let mut start = 0;
    let bytes = text.as_bytes();
    for index in 1..bytes.len() {
        let sign = bytes[index] == b'+' || bytes[index] == b'-';
        let exponent =
            matches!(bytes[index - 1], b'e' | b'E') && bytes[..index - 1].last().is_some_and(u8::is_ascii_digit);
        if sign && !exponent {
            terms.push(&text[start..index]);
            start = index;
        }
    }
    terms.push(&text[start..]);
    let mut sum = 0.0;
    for term in terms {
        let term = term.trim();
        let (sign, body) = match term.strip_prefix('-') {
            Some(rest) => (-1.0, rest),
            None => (1.0, term.strip_prefix('+').unwrap_or(term)),
        };
        let mut product = sign;
        for factor in body.split('*').map(str::trim) {
            let value = match factor.parse::<f64>() {
                Ok(value) => value,
                Err(_) => {
                    let inner = parameters
                        .get(factor)
                        .ok_or_else(|| format!("{text}: unknown parameter {factor:?}"))?;
                    evaluate_within(inner, parameters, depth + 1)?
                }
            };
            product *= value;
        }
        sum += product;
    }
    if !sum.is_finite() {
        return Err(format!("{text} is not a number"));
    }
    Ok(sum)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parameters(pairs: &[(&str, &str)]) -> HashMap<String, String> {
        pairs
            .iter()
            .map(|(name, value)| (name.to_string(), value.to_string()))
            .collect()
    }

    #[test]
    fn card_expressions() {
        let known = parameters(&[("rs", "2000.0+corner_factor*0.0"), ("corner_factor", "1")]);
        assert_eq!(evaluate("2.7e-6", &known).unwrap(), 2.7e-6);
        let tc1 = evaluate("-1.47e-3-5e-7*rs", &known).unwrap();
        assert!((tc1 + 2.47e-3).abs() < 1e-12, "{tc1}");
        assert!(evaluate("-1.47e-3-5e-7*rsh", &known).is_err());
        assert!(evaluate("1.0e-3*", &known).is_err());
    }

    #[test]
    fn model_fields() {
        let line = ".model resbody r tc1 = {-1.47e-3-5e-7*rs} tc2 = 2.7e-6 tnom = 25";
        assert_eq!(model_field(line, "tc1").unwrap(), "-1.47e-3-5e-7*rs");
        assert_eq!(model_field(line, "tnom").unwrap(), "25");
        assert_eq!(model_field(line, "tc3"), None);
    }

    #[test]
    fn factor_by_hand() {
        let body = ResistorTemperature {
            tc1: -2.47e-3,
            tc2: 2.7e-6,
            tnom: 25.0,
        };
        // -65 K: 1 + 0.16055 + 0.0114075
        assert!((body.factor(-40.0) - 1.1719575).abs() < 1e-9);
        // +100 K: 1 - 0.247 + 0.027
        assert!((body.factor(125.0) - 0.78).abs() < 1e-9);
    }
}
