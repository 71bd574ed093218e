use std::fmt::{self, Write};
use std::ops::{Add, Div, Mul, Neg, Sub};
use std::path::Path;

use crate::spice::Simulator;

/// Largest distance between one of our poles and ngspice's, relative to ngspice's magnitude.
pub const POLE_TOLERANCE: f64 = 0.01;

/// Most nodes that the determinant expansion takes, which keeps its table of minors small.
pub const MAX_NODES: usize = 12;

/// Iterations of the simultaneous root search before it gives up.
pub const MAX_ITERATIONS: usize = 500;

const POLISH_STEPS: usize = 3;

// Poles whose magnitudes agree this closely are ordered by their imaginary parts, so
// that rounding cannot swap the two members of a conjugate pair.
const ORDER_BAND: f64 = 1e-9;

const POLES_FILE: &str = "poles.raw";

// The vector that the control block adds to the pole plot
const MARKER: &str = "marker";

// COMPLEX NUMBERS

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };
    pub const ONE: Complex = Complex { re: 1.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    /// exp(j phase)
    pub fn from_phase(phase: f64) -> Complex {
        Complex {
            re: phase.cos(),
            im: phase.sin(),
        }
    }

    pub fn conj(self) -> Complex {
        Complex {
            re: self.re,
            im: -self.im,
        }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn scale(self, factor: f64) -> Complex {
        Complex {
            re: self.re * factor,
            im: self.im * factor,
        }
    }

    pub fn is_finite(self) -> bool {
        self.re.is_finite() && self.im.is_finite()
    }
}

impl From<f64> for Complex {
    fn from(re: f64) -> Complex {
        Complex::real(re)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Div for Complex {
    type Output = Complex;

    // Smith's division, which keeps the squares of large or small parts in range.
    fn div(self, other: Complex) -> Complex {
        if other.re.abs() >= other.im.abs() {
            let ratio = other.im / other.re;
            let denominator = other.re + other.im * ratio;
            Complex::new(
                (self.re + self.im * ratio) / denominator,
                (self.im - self.re * ratio) / denominator,
            )
        } else {
            let ratio = other.re / other.im;
            let denominator = other.re * ratio + other.im;
            Complex::new(
                (self.re * ratio + self.im) / denominator,
                (self.im * ratio - self.re) / denominator,
            )
        }
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl fmt::Display for Complex {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{:.6e}{:+.6e}j", self.re, self.im)
    }
}

/// -re / |p|, which is 1 for a real pole in the left half plane and negative in the
/// right half plane. A pole at zero gives NaN.
pub fn damping(pole: Complex) -> f64 {
    -pole.re / pole.abs()
}

// NETWORK

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Node {
    Ground,
    Index(usize),
}

impl Node {
    fn index(self) -> Option<usize> {
        match self {
            Node::Ground => None,
            Node::Index(index) => Some(index),
        }
    }
}

/// Values in S and F. A transconductance draws gm (v(control_plus) - v(control_minus))
/// out of out_plus and returns it to out_minus, as a SPICE G element does.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Element {
    Conductance {
        a: Node,
        b: Node,
        value: f64,
    },
    Capacitance {
        a: Node,
        b: Node,
        value: f64,
    },
    Transconductance {
        out_plus: Node,
        out_minus: Node,
        control_plus: Node,
        control_minus: Node,
        value: f64,
    },
}

/// A linear small-signal network whose nodal equations are (G + sC) v = i, with i the
/// currents injected into the nodes.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Network {
    pub names: Vec<String>,
    pub elements: Vec<Element>,
}

impl Network {
    pub fn new() -> Network {
        Network::default()
    }

    /// The node of this name, added if it is new. Names are case-insensitive, as in SPICE.
    pub fn node(&mut self, name: &str) -> Node {
        let known = self.names.iter().position(|known| known.eq_ignore_ascii_case(name));
        Node::Index(known.unwrap_or_else(|| {
            self.names.push(name.to_string());
            self.names.len() - 1
        }))
    }

    pub fn conductance(&mut self, a: Node, b: Node, value: f64) -> &mut Network {
        self.elements.push(Element::Conductance { a, b, value });
        self
    }

    pub fn capacitance(&mut self, a: Node, b: Node, value: f64) -> &mut Network {
        self.elements.push(Element::Capacitance { a, b, value });
        self
    }

    pub fn transconductance(
        &mut self,
        out_plus: Node,
        out_minus: Node,
        control_plus: Node,
        control_minus: Node,
        value: f64,
    ) -> &mut Network {
        self.elements.push(Element::Transconductance {
            out_plus,
            out_minus,
            control_plus,
            control_minus,
            value,
        });
        self
    }

    /// Refuses what the matrices or a netlist could not hold faithfully.
    pub fn check(&self) -> Result<(), String> {
        if self.names.is_empty() {
            return Err("the network has no nodes".into());
        }
        if self.names.len() > MAX_NODES {
            return Err(format!(
                "the network has {} nodes where at most {MAX_NODES} are taken",
                self.names.len()
            ));
        }
        for (index, name) in self.names.iter().enumerate() {
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(format!("node name '{name}' is not letters, digits and underscores"));
            }
            if self.names[..index].iter().any(|other| other.eq_ignore_ascii_case(name)) {
                return Err(format!("node name {name} is given twice"));
            }
        }
        for (number, element) in self.elements.iter().enumerate() {
            let (nodes, value, pairs): (Vec<Node>, f64, Vec<(Node, Node)>) = match *element {
                Element::Conductance { a, b, value } | Element::Capacitance { a, b, value } => {
                    (vec![a, b], value, vec![(a, b)])
                }
                Element::Transconductance {
                    out_plus,
                    out_minus,
                    control_plus,
                    control_minus,
                    value,
                } => (
                    vec![out_plus, out_minus, control_plus, control_minus],
                    value,
                    vec![(out_plus, out_minus), (control_plus, control_minus)],
                ),
            };
            let number = number + 1;
            if !value.is_finite() {
                return Err(format!("element {number} has the value {value}"));
            }
            if nodes
                .iter()
                .any(|node| node.index().is_some_and(|index| index >= self.names.len()))
            {
                return Err(format!("element {number} names a node that the network lacks"));
            }
            if pairs.iter().any(|(plus, minus)| plus == minus) {
                return Err(format!("element {number} joins a node to itself"));
            }
        }
        Ok(())
    }

    /// G and C, n x n, in S and F.
    pub fn matrices(&self) -> (Vec<Vec<f64>>, Vec<Vec<f64>>) {
        let size = self.names.len();
        let mut g = vec![vec![0.0; size]; size];
        let mut c = vec![vec![0.0; size]; size];
        let stamp = |matrix: &mut [Vec<f64>], row: Node, column: Node, value: f64| {
            if let (Some(row), Some(column)) = (row.index(), column.index()) {
                matrix[row][column] += value;
            }
        };
        for element in &self.elements {
            match *element {
                Element::Conductance { a, b, value } => {
                    stamp(&mut g, a, a, value);
                    stamp(&mut g, b, b, value);
                    stamp(&mut g, a, b, -value);
                    stamp(&mut g, b, a, -value);
                }
                Element::Capacitance { a, b, value } => {
                    stamp(&mut c, a, a, value);
                    stamp(&mut c, b, b, value);
                    stamp(&mut c, a, b, -value);
                    stamp(&mut c, b, a, -value);
                }
                Element::Transconductance {
                    out_plus,
                    out_minus,
                    control_plus,
                    control_minus,
                    value,
                } => {
                    stamp(&mut g, out_plus, control_plus, value);
                    stamp(&mut g, out_plus, control_minus, -value);
                    stamp(&mut g, out_minus, control_plus, -value);
                    stamp(&mut g, out_minus, control_minus, value);
                }
            }
        }
        (g, c)
    }

    /// The roots of det(G + sC) in rad/s, ordered by magnitude and then by imaginary part.
    pub fn poles(&self) -> Result<Vec<Complex>, String> {
        self.check()?;
        let (g, c) = self.matrices();
        let (coefficients, bounds) = determinant(&g, &c);
        if coefficients.iter().chain(&bounds).any(|value| !value.is_finite()) {
            return Err("the determinant of G + sC has a coefficient that is not a number".into());
        }

        // A singular C lowers the degree, but its top coefficient comes out as rounding
        // noise rather than zero. We take a coefficient as zero when it is within the
        // rounding of its expansion, which the same expansion over |G| and |C| bounds.
        let rounding = 64.0 * g.len() as f64 * f64::EPSILON;
        let kept: Vec<f64> = coefficients
            .iter()
            .zip(&bounds)
            .map(|(&value, &bound)| if value.abs() <= rounding * bound { 0.0 } else { value })
            .collect();
        let Some(lowest) = kept.iter().position(|&value| value != 0.0) else {
            return Err("the determinant of G + sC is zero at every frequency".into());
        };
        let highest = kept.iter().rposition(|&value| value != 0.0).unwrap();

        // zero poles
        let mut poles = vec![Complex::ZERO; lowest];
        poles.extend(roots(&kept[lowest..=highest], MAX_ITERATIONS)?);
        order(&mut poles);
        Ok(poles)
    }

    /// Node voltages for the currents injected into each node at complex frequency s.
    pub fn solve(&self, s: Complex, injected: &[Complex]) -> Result<Vec<Complex>, String> {
        self.check()?;
        let size = self.names.len();
        if injected.len() != size {
            return Err(format!("{} injected currents for {size} nodes", injected.len()));
        }
        if !s.is_finite() || !injected.iter().all(|current| current.is_finite()) {
            return Err("the frequency or an injected current is not a number".into());
        }
        let (g, c) = self.matrices();
        let mut matrix: Vec<Vec<Complex>> = (0..size)
            .map(|row| {
                (0..size)
                    .map(|column| s.scale(c[row][column]) + g[row][column].into())
                    .collect()
            })
            .collect();
        let mut right = injected.to_vec();
        let largest = matrix.iter().flatten().map(|value| value.abs()).fold(0.0, f64::max);
        let singular = || format!("G + sC is singular at s = {s} rad/s");

        // elimination
        for column in 0..size {
            let pivot = (column..size)
                .max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))
                .unwrap();
            let magnitude = matrix[pivot][column].abs();
            if magnitude.is_nan() || magnitude <= size as f64 * f64::EPSILON * largest {
                return Err(singular());
            }
            matrix.swap(column, pivot);
            right.swap(column, pivot);
            let (upper, lower) = matrix.split_at_mut(column + 1);
            let pivot_row = &upper[column];
            for (offset, row) in lower.iter_mut().enumerate() {
                let factor = row[column] / pivot_row[column];
                for (entry, &value) in row[column..].iter_mut().zip(&pivot_row[column..]) {
                    *entry = *entry - factor * value;
                }
                right[column + 1 + offset] = right[column + 1 + offset] - factor * right[column];
            }
        }

        // back substitution
        let mut voltages = vec![Complex::ZERO; size];
        for row in (0..size).rev() {
            let mut sum = right[row];
            for k in row + 1..size {
                sum = sum - matrix[row][k] * voltages[k];
            }
            voltages[row] = sum / matrix[row][row];
        }
        if !voltages.iter().all(|voltage| voltage.is_finite()) {
            return Err(singular());
        }
        Ok(voltages)
    }

    /// The network as R, C and G elements, with a pole analysis that writes its plot
    /// into poles.raw as an ASCII rawfile.
    pub fn spice(&self, title: &str) -> String {
        let name = |node: Node| match node.index() {
            None => "0".to_string(),
            Some(index) => format!("n_{}", self.names[index].to_lowercase()),
        };
        let mut text = String::new();
        writeln!(text, "{}", title.replace(['\n', '\r'], " ")).unwrap();

        // A zero element is no element, and a zero conductance has no resistor.
        for (number, element) in self.elements.iter().enumerate() {
            let number = number + 1;
            match *element {
                Element::Conductance { a, b, value } if value != 0.0 => {
                    writeln!(text, "r{number} {} {} {:e}", name(a), name(b), 1.0 / value).unwrap();
                }
                Element::Capacitance { a, b, value } if value != 0.0 => {
                    writeln!(text, "c{number} {} {} {value:e}", name(a), name(b)).unwrap();
                }
                Element::Transconductance {
                    out_plus,
                    out_minus,
                    control_plus,
                    control_minus,
                    value,
                } if value != 0.0 => {
                    writeln!(
                        text,
                        "g{number} {} {} {} {} {value:e}",
                        name(out_plus),
                        name(out_minus),
                        name(control_plus),
                        name(control_minus)
                    )
                    .unwrap();
                }
                _ => {}
            }
        }
        let first = name(Node::Index(0));
        writeln!(text, "\n.control\npz {first} 0 {first} 0 cur pol").unwrap();

        // We add a vector to the plot before writing it. A plot whose only vector is its
        // scale, as a single pole's is, otherwise gains a bogus vector named all.
        writeln!(
            text,
            "let {MARKER} = 1\nset filetype=ascii\nwrite {POLES_FILE}\n.endc\n.end"
        )
        .unwrap();
        text
    }
}

// DETERMINANT

/// The coefficients of det(G + sC), lowest power first, and beside them the same
/// expansion over |G| and |C| with every sign positive, which bounds its rounding.
fn determinant(g: &[Vec<f64>], c: &[Vec<f64>]) -> (Vec<f64>, Vec<f64>) {
    let size = g.len();
    let full = (1usize << size) - 1;

    // Laplace expansion down the rows. minors[used] is the determinant of the rows
    // below the used columns' count over the columns left unused.
    let mut minors: Vec<(Vec<f64>, Vec<f64>)> = vec![(Vec::new(), Vec::new()); full + 1];
    minors[full] = (vec![1.0], vec![1.0]);
    for used in (0..full).rev() {
        let row = used.count_ones() as usize;
        let mut value = vec![0.0; size - row + 1];
        let mut bound = vec![0.0; size - row + 1];
        let mut sign = 1.0;
        for column in (0..size).filter(|column| used & (1 << column) == 0) {
            let (constant, slope) = (g[row][column], c[row][column]);
            if constant != 0.0 || slope != 0.0 {
                let (minor, minor_bound) = &minors[used | (1 << column)];
                for (k, (&term, &term_bound)) in minor.iter().zip(minor_bound).enumerate() {
                    value[k] += sign * constant * term;
                    value[k + 1] += sign * slope * term;
                    bound[k] += constant.abs() * term_bound;
                    bound[k + 1] += slope.abs() * term_bound;
                }
            }
            sign = -sign;
        }
        minors[used] = (value, bound);
    }
    std::mem::take(&mut minors[0])
}

// ROOTS

/// The roots of a polynomial with real coefficients, lowest power first, whose first and
/// last coefficients are not zero, by Aberth-Ehrlich iteration and Newton polishing.
fn roots(coefficients: &[f64], iterations: usize) -> Result<Vec<Complex>, String> {
    let degree = coefficients.len() - 1;
    if degree == 0 {
        return Ok(Vec::new());
    }

    // Search in x = s / scale, which sets the product of the roots' magnitudes to one,
    // because the poles spread over four decades or more.
    let scale = (coefficients[0].abs() / coefficients[degree].abs()).powf(1.0 / degree as f64);
    let mut scaled: Vec<f64> = coefficients
        .iter()
        .enumerate()
        .map(|(power, value)| value * scale.powi(power as i32))
        .collect();
    let largest = scaled.iter().map(|value| value.abs()).fold(0.0, f64::max);
    scaled.iter_mut().for_each(|value| *value /= largest);
    if !scale.is_finite() || scale == 0.0 || !scaled.iter().all(|value| value.is_finite()) {
        return Err("the determinant of G + sC cannot be scaled for the root search".into());
    }

    let mut estimates = starting_points(&scaled);
    let noise = 8.0 * degree as f64 * f64::EPSILON;
    let mut converged = vec![false; degree];
    for _ in 0..iterations {
        for i in 0..degree {
            if converged[i] {
                continue;
            }
            let (value, slope, bound) = evaluate(&scaled, estimates[i]);
            if value.abs() <= noise * bound {
                converged[i] = true;
                continue;
            }
            let mut repulsion = Complex::ZERO;
            for (j, &other) in estimates.iter().enumerate() {
                if j != i {
                    repulsion = repulsion + Complex::ONE / (estimates[i] - other);
                }
            }
            let step = value / (slope - value * repulsion);
            if !step.is_finite() {
                return Err("the root search of det(G + sC) broke down".into());
            }
            estimates[i] = estimates[i] - step;
            if step.abs() <= f64::EPSILON * estimates[i].abs() {
                converged[i] = true;
            }
        }
        if converged.iter().all(|&done| done) {
            break;
        }
    }
    if !converged.iter().all(|&done| done) {
        return Err(format!(
            "the root search of det(G + sC) did not converge in {iterations} iterations"
        ));
    }

    // Newton polishing, kept only where it lowers |p|
    for estimate in &mut estimates {
        for _ in 0..POLISH_STEPS {
            let (value, slope, _) = evaluate(&scaled, *estimate);
            let polished = *estimate - value / slope;
            if !polished.is_finite() || evaluate(&scaled, polished).0.abs() >= value.abs() {
                break;
            }
            *estimate = polished;
        }
    }
    Ok(estimates.into_iter().map(|estimate| estimate.scale(scale)).collect())
}

/// p(x), p'(x) and the sum of |a_k| |x|^k, by Horner's rule.
fn evaluate(coefficients: &[f64], x: Complex) -> (Complex, Complex, f64) {
    let magnitude = x.abs();
    let mut value = Complex::ZERO;
    let mut slope = Complex::ZERO;
    let mut bound = 0.0;
    for &coefficient in coefficients.iter().rev() {
        slope = slope * x + value;
        value = value * x + coefficient.into();
        bound = bound * magnitude + coefficient.abs();
    }
    (value, slope, bound)
}

/// Bini's starting points: circles whose radii come from the upper convex hull of
/// (k, ln |a_k|), one point on a circle for each power that its hull edge spans.
fn starting_points(coefficients: &[f64]) -> Vec<Complex> {
    let degree = coefficients.len() - 1;
    let points: Vec<(f64, f64)> = coefficients
        .iter()
        .enumerate()
        .filter(|(_, value)| **value != 0.0)
        .map(|(power, value)| (power as f64, value.abs().ln()))
        .collect();
    let mut hull: Vec<(f64, f64)> = Vec::new();
    for point in points {
        while let [.., first, middle] = hull[..] {
            let turn = (middle.0 - first.0) * (point.1 - first.1) - (middle.1 - first.1) * (point.0 - first.0);
            if turn < 0.0 {
                break;
            }
            hull.pop();
        }
        hull.push(point);
    }
    let mut estimates = Vec::with_capacity(degree);
    for edge in hull.windows(2) {
        let (low, high) = (edge[0], edge[1]);
        let count = (high.0 - low.0) as usize;
        let radius = ((low.1 - high.1) / (high.0 - low.0)).exp();
        for m in 0..count {
            let phase = std::f64::consts::TAU * (m as f64 / count as f64 + low.0 / degree as f64) + 0.4;
            estimates.push(Complex::from_phase(phase).scale(radius));
        }
    }
    estimates
}

/// Sorts by magnitude and then by imaginary part, taking magnitudes within ORDER_BAND
/// of each other as equal.
fn order(poles: &mut [Complex]) {
    poles.sort_by(|a, b| a.abs().total_cmp(&b.abs()).then(a.im.total_cmp(&b.im)));
    let mut start = 0;
    while start < poles.len() {
        let mut end = start + 1;
        while end < poles.len() && poles[end].abs() - poles[end - 1].abs() <= ORDER_BAND * poles[end].abs() {
            end += 1;
        }
        poles[start..end].sort_by(|a, b| a.im.total_cmp(&b.im));
        start = end;
    }
}

// COMPARISON WITH NGSPICE

#[derive(Clone, Debug, PartialEq)]
pub struct PoleComparison {
    pub index: usize,
    pub ours: Complex,
    pub spice: Complex,
}

impl PoleComparison {
    /// |ours - ngspice's| / |ngspice's|
    pub fn difference(&self) -> f64 {
        (self.ours - self.spice).abs() / self.spice.abs()
    }

    pub fn judge(&self) -> Result<(), String> {
        if !(self.difference() <= POLE_TOLERANCE) {
            return Err(format!(
                "pole {}: ours is {} rad/s where ngspice's .pz gives {} rad/s",
                self.index, self.ours, self.spice
            ));
        }
        Ok(())
    }
}

impl fmt::Display for PoleComparison {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "pole {}: ours {} rad/s, ngspice {} rad/s, {:.4}% apart, damping {:.4}{}",
            self.index,
            self.ours,
            self.spice,
            self.difference() * 100.0,
            damping(self.ours),
            if self.judge().is_ok() { "" } else { ", FAIL" }
        )
    }
}

/// Runs ngspice's pole analysis of the network in folder and sets each of its poles
/// beside ours.
pub fn compare_poles(network: &Network, simulator: &Simulator, folder: &Path) -> Result<Vec<PoleComparison>, String> {
    let ours = network.poles()?;
    simulator
        .run(
            folder,
            &network.spice("Poles of the small-signal network"),
            &[POLES_FILE],
        )
        .map_err(|error| error.to_string())?;
    let path = folder.join(POLES_FILE);
    let text = std::fs::read_to_string(&path).map_err(|error| format!("reading {}: {error}", path.display()))?;
    let spice = parse_poles(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    pair_poles(ours, spice)
}

/// The poles in the ASCII rawfile of a pole analysis, which holds the vectors pole(1)
/// to pole(n) in order and the marker, each one complex value long.
pub fn parse_poles(text: &str) -> Result<Vec<Complex>, String> {
    let lines: Vec<&str> = text.lines().collect();
    let header = |key: &str| {
        lines
            .iter()
            .find_map(|line| line.strip_prefix(key))
            .map(str::trim)
            .ok_or_else(|| format!("no {key} line"))
    };
    let plot = header("Plotname:")?;
    if plot != "Pole-Zero Analysis" {
        return Err(format!("the plot is {plot}, not a pole analysis"));
    }
    if header("Flags:")? != "complex" {
        return Err("the plot is not complex".into());
    }
    let count: usize = header("No. Variables:")?
        .parse()
        .map_err(|_| "the count of vectors is garbled".to_string())?;
    if header("No. Points:")? != "1" {
        return Err("the vectors are not one point long".into());
    }
    let section = |name: &str| {
        let start = lines
            .iter()
            .position(|line| line.trim() == name)
            .ok_or_else(|| format!("no {name} section"))?;
        let body = lines.get(start + 1..start + 1 + count).unwrap_or_default();
        if body.len() != count {
            return Err(format!("the {name} section holds fewer than {count} lines"));
        }
        Ok(body)
    };

    // names
    let mut markers = 0;
    let mut places = Vec::new();
    for (index, line) in section("Variables:")?.iter().enumerate() {
        let garbled = || format!("vector line is garbled: {line}");
        let [number, name, _] = line.split_whitespace().collect::<Vec<_>>()[..] else {
            return Err(garbled());
        };
        if number != index.to_string() {
            return Err(garbled());
        }
        let name = name
            .strip_prefix("v(")
            .and_then(|name| name.strip_suffix(')'))
            .unwrap_or(name);
        if name == MARKER {
            markers += 1;
            continue;
        }
        let pole: usize = name
            .strip_prefix("pole(")
            .and_then(|name| name.strip_suffix(')'))
            .and_then(|number| number.parse().ok())
            .ok_or_else(|| format!("vector {name} is not a pole"))?;
        if pole != places.len() + 1 {
            return Err(format!("vector {name} follows {} poles", places.len()));
        }
        places.push(index);
    }
    if markers != 1 {
        return Err(format!("the marker vector is written {markers} times"));
    }

    // values
    let mut values = Vec::new();
    for (index, line) in section("Values:")?.iter().enumerate() {
        let garbled = || format!("value line is garbled: {line}");
        let field = match line.split_whitespace().collect::<Vec<_>>()[..] {
            ["0", field] if index == 0 => field,
            [field] if index > 0 => field,
            _ => return Err(garbled()),
        };
        let (re, im) = field.split_once(',').ok_or_else(garbled)?;
        let value = Complex::new(re.parse().map_err(|_| garbled())?, im.parse().map_err(|_| garbled())?);
        if !value.is_finite() {
            return Err(garbled());
        }
        values.push(value);
    }
    let end = lines.iter().position(|line| line.trim() == "Values:").unwrap() + 1 + count;
    if let Some(line) = lines[end..].iter().find(|line| !line.trim().is_empty()) {
        return Err(format!("a line follows the values: {line}"));
    }
    let poles: Vec<Complex> = places.iter().map(|&place| values[place]).collect();
    if poles.is_empty() {
        return Err("no poles were written".into());
    }
    Ok(poles)
}

/// Pairs two sets of poles in the same order, refusing sets of different sizes.
pub fn pair_poles(mut ours: Vec<Complex>, mut spice: Vec<Complex>) -> Result<Vec<PoleComparison>, String> {
    if ours.len() != spice.len() {
        return Err(format!(
            "we find {} poles where ngspice finds {}",
            ours.len(),
            spice.len()
        ));
    }
    if ours.is_empty() {
        return Err("there are no poles to compare".into());
    }
    order(&mut ours);
    order(&mut spice);
    Ok(ours
        .into_iter()
        .zip(spice)
        .enumerate()
        .map(|(index, (ours, spice))| PoleComparison {
            index: index + 1,
            ours,
            spice,
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::Scratch;

    fn close(a: Complex, b: Complex, relative: f64) -> bool {
        (a - b).abs() <= relative * b.abs()
    }

    fn assert_poles(found: &[Complex], expected: &[Complex], relative: f64) {
        let mut expected = expected.to_vec();
        order(&mut expected);
        assert_eq!(found.len(), expected.len(), "{found:?} against {expected:?}");
        for (found, expected) in found.iter().zip(&expected) {
            assert!(close(*found, *expected, relative), "{found} against {expected}");
        }
    }

    /// Roots of a s^2 + b s + c.
    fn quadratic(a: f64, b: f64, c: f64) -> [Complex; 2] {
        let discriminant = b * b - 4.0 * a * c;
        if discriminant < 0.0 {
            let (re, im) = (-b / (2.0 * a), (-discriminant).sqrt() / (2.0 * a));
            [Complex::new(re, im), Complex::new(re, -im)]
        } else {
            let root = discriminant.sqrt();
            [
                Complex::real((-b + root) / (2.0 * a)),
                Complex::real((-b - root) / (2.0 * a)),
            ]
        }
    }

    /// G1 and C1 on A, G2 and C2 on B, and a gyrator whose polynomial is
    /// C1 C2 s^2 + (G1 C2 + G2 C1) s + (G1 G2 + gm12 gm21).
    fn gyrator(g1: f64, c1: f64, g2: f64, c2: f64, gm12: f64, gm21: f64) -> Network {
        let mut network = Network::new();
        let (a, b, ground) = (network.node("A"), network.node("B"), Node::Ground);
        network
            .conductance(a, ground, g1)
            .capacitance(a, ground, c1)
            .conductance(b, ground, g2)
            .capacitance(ground, b, c2)
            .transconductance(a, ground, b, ground, gm12)
            .transconductance(ground, b, a, ground, gm21);
        network
    }

    fn gyrator_poles(g1: f64, c1: f64, g2: f64, c2: f64, gm12: f64, gm21: f64) -> [Complex; 2] {
        quadratic(c1 * c2, g1 * c2 + g2 * c1, g1 * g2 + gm12 * gm21)
    }

    #[derive(Clone, Copy)]
    struct Symmetric {
        g_a: f64,
        c_a: f64,
        g_c: f64,
        c_c: f64,
        g_ab: f64,
        c_ab: f64,
        g_cd: f64,
        c_cd: f64,
        g_ac: f64,
        c_ac: f64,
        gm_ac: f64,
        gm_cross: f64,
    }

    const SYMMETRIC: Symmetric = Symmetric {
        g_a: 1.1e-3,
        c_a: 0.9e-12,
        g_c: 0.6e-3,
        c_c: 0.4e-12,
        g_ab: 0.3e-3,
        c_ab: 0.2e-12,
        g_cd: -0.35e-3,
        c_cd: 0.15e-12,
        g_ac: 0.2e-3,
        c_ac: 0.05e-12,
        gm_ac: 4e-3,
        gm_cross: 2.5e-3,
    };

    impl Symmetric {
        /// A and B are one side pair and C and D the other. A takes gm_ac v(C) and C
        /// takes gm_cross v(B), mirrored on B and D.
        fn full(&self) -> Network {
            let mut network = Network::new();
            let (a, b, c, d) = (
                network.node("A"),
                network.node("B"),
                network.node("C"),
                network.node("D"),
            );
            let ground = Node::Ground;
            for (one, other) in [(a, c), (b, d)] {
                network
                    .conductance(one, ground, self.g_a)
                    .capacitance(one, ground, self.c_a)
                    .conductance(other, ground, self.g_c)
                    .capacitance(other, ground, self.c_c)
                    .conductance(one, other, self.g_ac)
                    .capacitance(one, other, self.c_ac)
                    .transconductance(one, ground, other, ground, self.gm_ac);
            }
            network
                .conductance(a, b, self.g_ab)
                .capacitance(a, b, self.c_ab)
                .conductance(c, d, self.g_cd)
                .capacitance(c, d, self.c_cd)
                .transconductance(c, ground, b, ground, self.gm_cross)
                .transconductance(d, ground, a, ground, self.gm_cross);
            network
        }

        /// The half network on A and C. In differential mode the midpoints of A-B and
        /// C-D are grounds, so those elements count twice, and v(B) = -v(A).
        fn half(&self, differential: bool) -> Network {
            let (across, sign) = if differential { (2.0, -1.0) } else { (0.0, 1.0) };
            let mut network = Network::new();
            let (a, c, ground) = (network.node("A"), network.node("C"), Node::Ground);
            network
                .conductance(a, ground, self.g_a + across * self.g_ab)
                .capacitance(a, ground, self.c_a + across * self.c_ab)
                .conductance(c, ground, self.g_c + across * self.g_cd)
                .capacitance(c, ground, self.c_c + across * self.c_cd)
                .conductance(a, c, self.g_ac)
                .capacitance(a, c, self.c_ac)
                .transconductance(a, ground, c, ground, self.gm_ac)
                .transconductance(c, ground, a, ground, sign * self.gm_cross);
            network
        }
    }

    fn run_folder(name: &str) -> Scratch {
        Scratch::empty(&format!("poles-{name}"))
    }

    // POLES

    #[test]
    fn one_pole_by_hand() {
        let mut network = Network::new();
        let a = network.node("A");
        network
            .conductance(a, Node::Ground, 1e-3)
            .capacitance(a, Node::Ground, 1e-12);
        let poles = network.poles().unwrap();
        assert_poles(&poles, &[Complex::real(-1e9)], 1e-12);
        assert!((damping(poles[0]) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn transconductance_polarity() {
        // gm out of A controlled by A is a conductance gm, and reversed it is -gm.
        for (out_plus, out_minus, pole) in [(true, false, -3e9), (false, true, 1e9)] {
            let mut network = Network::new();
            let a = network.node("A");
            let pick = |chosen: bool| if chosen { a } else { Node::Ground };
            network
                .conductance(a, Node::Ground, 1e-3)
                .capacitance(a, Node::Ground, 1e-12)
                .transconductance(pick(out_plus), pick(out_minus), a, Node::Ground, 2e-3);
            assert_poles(&network.poles().unwrap(), &[Complex::real(pole)], 1e-12);
        }
    }

    #[test]
    fn damping_either_side_of_three_tenths() {
        let (g1, c1, g2, c2): (f64, f64, f64, f64) = (1e-3, 1e-12, 0.5e-3, 2e-12);
        for zeta in [0.299, 0.301] {
            // gm12 gm21 = ((G1 C2 + G2 C1) / 2 zeta)^2 / (C1 C2) - G1 G2, split unequally
            let product = ((g1 * c2 + g2 * c1) / (2.0 * zeta)).powi(2) / (c1 * c2) - g1 * g2;
            let (gm12, gm21) = ((2.0 * product).sqrt(), (product / 2.0).sqrt());
            let poles = gyrator(g1, c1, g2, c2, gm12, gm21).poles().unwrap();
            assert_poles(&poles, &gyrator_poles(g1, c1, g2, c2, gm12, gm21), 1e-12);
            for pole in poles {
                assert!((damping(pole) - zeta).abs() < 1e-6, "{} against {zeta}", damping(pole));
                assert_eq!(damping(pole) < 0.3, zeta < 0.3);
            }
        }
    }

    #[test]
    fn right_half_plane_pair() {
        let values = (-1e-3, 1e-12, 0.5e-3, 2e-12, 4e-3, 3e-3);
        let (g1, c1, g2, c2, gm12, gm21) = values;
        assert!(g1 * c2 + g2 * c1 < 0.0);
        let poles = gyrator(g1, c1, g2, c2, gm12, gm21).poles().unwrap();
        assert_poles(&poles, &gyrator_poles(g1, c1, g2, c2, gm12, gm21), 1e-12);
        for pole in poles {
            assert!(pole.re > 0.0 && pole.im != 0.0, "{pole}");
            assert!(damping(pole) < 0.0);
        }
    }

    #[test]
    fn spread_poles() {
        let mut network = Network::new();
        let (a, b) = (network.node("A"), network.node("B"));
        network
            .conductance(a, Node::Ground, 1e-3)
            .capacitance(a, Node::Ground, 1e-10)
            .conductance(b, Node::Ground, 1e-3)
            .capacitance(b, Node::Ground, 1e-14);
        let poles = network.poles().unwrap();
        assert_poles(&poles, &[Complex::real(-1e11), Complex::real(-1e7)], 1e-9);
    }

    #[test]
    fn singular_capacitance_lowers_the_degree() {
        // B holds no capacitance
        let mut network = Network::new();
        let (a, b) = (network.node("A"), network.node("B"));
        network
            .conductance(a, Node::Ground, 1e-3)
            .capacitance(a, Node::Ground, 1e-12)
            .conductance(a, b, 2e-3)
            .conductance(b, Node::Ground, 2e-3);
        // A sees 1 mS + 1 mS
        assert_poles(&network.poles().unwrap(), &[Complex::real(-2e9)], 1e-12);

        // A ring of capacitors with none to ground, whose C is singular only to rounding
        let mut network = Network::new();
        let nodes = [network.node("A"), network.node("B"), network.node("C")];
        let capacitances = [0.13e-12, 0.29e-12, 0.71e-12];
        let conductances = [1.3e-3, 0.7e-3, 2.9e-3];
        for k in 0..3 {
            network
                .capacitance(nodes[k], nodes[(k + 1) % 3], capacitances[k])
                .conductance(nodes[k], Node::Ground, conductances[k]);
        }
        let (g, c) = network.matrices();
        assert!(determinant(&g, &c).0[3] != 0.0, "the top coefficient holds no rounding");
        let poles = network.poles().unwrap();
        assert_eq!(poles.len(), 2, "{poles:?}");
        for pole in poles {
            // det(G + pC) by the rule of Sarrus, against the size of its terms
            let entry = |row: usize, column: usize| pole.scale(c[row][column]) + g[row][column].into();
            let minor = |r0, c0, r1, c1| entry(r0, c0) * entry(r1, c1) - entry(r0, c1) * entry(r1, c0);
            let value =
                entry(0, 0) * minor(1, 1, 2, 2) - entry(0, 1) * minor(1, 0, 2, 2) + entry(0, 2) * minor(1, 0, 2, 1);
            let size: f64 = (0..3)
                .map(|row| (0..3).map(|column| entry(row, column).abs()).sum::<f64>())
                .product();
            assert!(value.abs() <= 1e-12 * size, "{pole} leaves det(G + sC) at {value}");
        }
    }

    #[test]
    fn symmetric_network_splits_into_its_modes() {
        for values in [
            SYMMETRIC,
            Symmetric {
                g_cd: 0.2e-3,
                gm_cross: -1.5e-3,
                ..SYMMETRIC
            },
        ] {
            let full = values.full().poles().unwrap();
            let mut halves = values.half(true).poles().unwrap();
            halves.extend(values.half(false).poles().unwrap());
            assert_eq!(full.len(), 4);
            assert_poles(&full, &halves, 1e-9);
        }
    }

    #[test]
    fn ordering_both_ways() {
        let pair = [Complex::new(-1e8, 3e9), Complex::new(-1e8, -3.0000000000001e9)];
        let real = Complex::real(-5e8);
        for poles in [[real, pair[0], pair[1]], [pair[1], pair[0], real]] {
            let mut poles = poles.to_vec();
            order(&mut poles);
            assert_eq!(poles, [real, pair[1], pair[0]]);
        }
    }

    // REFUSALS

    #[test]
    fn bad_networks_refused() {
        let mut network = Network::new();
        assert!(network.poles().is_err());

        // A has no elements at all
        let a = network.node("A");
        let error = network.poles().unwrap_err();
        assert!(error.contains("zero at every frequency"), "{error}");

        network
            .conductance(a, Node::Ground, 1e300)
            .capacitance(a, Node::Ground, 1e-12);
        let b = network.node("B");
        network.conductance(b, Node::Ground, 1e300);
        let error = network.poles().unwrap_err();
        assert!(error.contains("not a number"), "{error}");

        for value in [f64::NAN, f64::INFINITY] {
            let mut network = Network::new();
            let a = network.node("A");
            network.capacitance(a, Node::Ground, value);
            assert!(network.poles().is_err());
        }

        let mut network = Network::new();
        let a = network.node("A");
        network.capacitance(a, a, 1e-12);
        assert!(network.check().unwrap_err().contains("to itself"));

        let mut network = Network::new();
        network.node("A");
        network.node("a");
        assert_eq!(network.names.len(), 1);
        network.names.push("a".into());
        assert!(network.check().unwrap_err().contains("twice"));
        network.names = vec!["a b".into()];
        assert!(network.check().is_err());

        let mut network = Network::new();
        network.node("A");
        network.conductance(Node::Index(1), Node::Ground, 1e-3);
        assert!(network.check().unwrap_err().contains("lacks"));
    }

    #[test]
    fn root_search_limited_by_count() {
        let coefficients = [1.0, 3.0, -2.0, 5.0, 0.5, 7.0];
        assert!(roots(&coefficients, MAX_ITERATIONS).is_ok());
        let error = roots(&coefficients, 2).unwrap_err();
        assert!(error.contains("did not converge in 2 iterations"), "{error}");
    }

    // SOLVE

    #[test]
    fn solve_by_hand() {
        // Y = [[2, -1], [-1, 1 + j]] mS at 1 Grad/s, det = 1 + 2j uS^2
        let mut network = Network::new();
        let (a, b) = (network.node("A"), network.node("B"));
        network
            .conductance(a, Node::Ground, 1e-3)
            .conductance(a, b, 1e-3)
            .capacitance(b, Node::Ground, 1e-12);
        let voltages = network
            .solve(Complex::new(0.0, 1e9), &[Complex::real(1e-3), Complex::ZERO])
            .unwrap();
        assert!(close(voltages[0], Complex::new(0.6, -0.2), 1e-12), "{}", voltages[0]);
        assert!(close(voltages[1], Complex::new(0.2, -0.4), 1e-12), "{}", voltages[1]);

        assert!(network.solve(Complex::ZERO, &[Complex::ONE]).is_err());
        let nan = Complex::new(f64::NAN, 0.0);
        assert!(network.solve(nan, &[Complex::ONE, Complex::ZERO]).is_err());
    }

    #[test]
    fn solve_pivots_in_both_orders() {
        // Y = [[0, 2], [-2, 1]] mS at DC: v(B) = I / gm = 0.5 V, v(A) = g v(B) / gm = 0.25 V
        for names in [["A", "B"], ["B", "A"]] {
            let mut network = Network::new();
            for name in names {
                network.node(name);
            }
            let (a, b) = (network.node("A"), network.node("B"));
            network
                .transconductance(a, Node::Ground, b, Node::Ground, 2e-3)
                .transconductance(Node::Ground, b, a, Node::Ground, 2e-3)
                .conductance(b, Node::Ground, 1e-3);
            let mut injected = [Complex::ZERO; 2];
            let [a, b] = [a, b].map(|node| node.index().unwrap());
            injected[a] = Complex::real(1e-3);
            let voltages = network.solve(Complex::ZERO, &injected).unwrap();
            assert!(close(voltages[a], Complex::real(0.25), 1e-12), "{}", voltages[a]);
            assert!(close(voltages[b], Complex::real(0.5), 1e-12), "{}", voltages[b]);
        }
    }

    #[test]
    fn singular_matrix_refused() {
        // A and B float together at DC
        let mut network = Network::new();
        let (a, b) = (network.node("A"), network.node("B"));
        network.conductance(a, b, 1e-3).capacitance(b, Node::Ground, 1e-12);
        let error = network
            .solve(Complex::ZERO, &[Complex::ONE, Complex::ZERO])
            .unwrap_err();
        assert!(error.contains("singular"), "{error}");
        assert!(network
            .solve(Complex::new(0.0, 1e9), &[Complex::ONE, Complex::ZERO])
            .is_ok());
    }

    // NGSPICE

    fn all_within_tolerance(comparisons: &[PoleComparison], count: usize) {
        assert_eq!(comparisons.len(), count);
        for comparison in comparisons {
            println!("{comparison}");
            comparison.judge().unwrap();
        }
    }

    #[test]
    fn netlist_is_the_model() {
        let network = gyrator(1e-3, 1e-12, -0.5e-3, 2e-12, 4e-3, 0.0);
        let text = network.spice("two\nlines");
        assert!(text.starts_with("two lines\n"), "{text}");
        assert!(text.contains("r1 n_a 0 1e3\n"), "{text}");
        assert!(text.contains("c4 0 n_b 2e-12\n"), "{text}");
        assert!(text.contains("r3 n_b 0 -2e3\n"), "{text}");
        assert!(text.contains("g5 n_a 0 n_b 0 4e-3\n"), "{text}");
        assert!(!text.contains("g6"), "{text}");
        assert!(text.contains("pz n_a 0 n_a 0 cur pol\n"), "{text}");
    }

    // ngspice's own pole search is the second calculation under test
    #[test]
    fn ngspice_agrees_on_a_complex_pair() {
        let network = gyrator(1.0 / 1.1e3, 1.3e-12, -1.0 / 3.7e3, 0.7e-12, 3.3e-3, 2.9e-3);
        let comparisons = compare_poles(&network, &Simulator::default(), &run_folder("pair")).unwrap();
        all_within_tolerance(&comparisons, 2);
        assert!(comparisons[0].ours.im < 0.0 && comparisons[1].ours.im > 0.0);
    }

    // ngspice's own pole search is the second calculation under test
    #[test]
    fn ngspice_agrees_on_a_single_pole() {
        // B holds no capacitance, and one pole is the plot's only vector.
        let mut network = Network::new();
        let (a, b) = (network.node("A"), network.node("B"));
        network
            .conductance(a, Node::Ground, 1e-3)
            .capacitance(a, Node::Ground, 1e-12)
            .conductance(a, b, 2e-3)
            .conductance(b, Node::Ground, 2e-3);
        let comparisons = compare_poles(&network, &Simulator::default(), &run_folder("single")).unwrap();
        all_within_tolerance(&comparisons, 1);
    }

    // ngspice's own pole search is the second calculation under test
    #[test]
    fn ngspice_agrees_on_four_nodes_with_a_negative_conductance() {
        let network = SYMMETRIC.full();
        let negative = |line: &str| {
            line.starts_with('r')
                && line
                    .split_whitespace()
                    .nth(3)
                    .is_some_and(|value| value.starts_with('-'))
        };
        assert!(network.spice("four").lines().any(negative));
        let comparisons = compare_poles(&network, &Simulator::default(), &run_folder("four")).unwrap();
        all_within_tolerance(&comparisons, 4);
    }

    // Written by ngspice 45 for the complex pair of ngspice_agrees_on_a_complex_pair
    const PAIR: &str = "Title: pair\n\
                        Date: Wed Dec 23 06:47:12  2026\n\
                        Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\n\
                        Plotname: Pole-Zero Analysis\n\
                        Flags: complex\n\
                        No. Variables: 3\n\
                        No. Points: 1\n\
                        Variables:\n\
                        \t0\tv(pole(1))\tvoltage\n\
                        \t1\tmarker\tnotype\n\
                        \t2\tv(pole(2))\tvoltage\n\
                        Values:\n \
                        0\t-1.566001566001566e+08,3.197179950743475e+09\n\
                        \t1.000000000000000e+00,0.0\n\
                        \t-1.566001566001566e+08,-3.197179950743475e+09\n\
                        \n";

    /// The rawfile that ngspice writes for these poles, the marker after the first.
    fn rawfile(poles: &[Complex]) -> String {
        let mut vectors: Vec<(String, Complex)> = poles
            .iter()
            .enumerate()
            .map(|(k, pole)| (format!("v(pole({}))", k + 1), *pole))
            .collect();
        vectors.insert(vectors.len().min(1), (MARKER.into(), Complex::ONE));
        let mut text = format!(
            "Title: fake\nPlotname: Pole-Zero Analysis\nFlags: complex\nNo. Variables: {}\nNo. Points: 1\nVariables:\n",
            vectors.len()
        );
        for (index, (name, _)) in vectors.iter().enumerate() {
            writeln!(text, "\t{index}\t{name}\tvoltage").unwrap();
        }
        text.push_str("Values:\n 0");
        for (_, value) in &vectors {
            writeln!(text, "\t{:.15e},{:.15e}", value.re, value.im).unwrap();
        }
        text
    }

    #[test]
    fn garbled_pole_output_refused() {
        assert_eq!(
            parse_poles(PAIR).unwrap(),
            [
                Complex::new(-1.566001566001566e8, 3.197179950743475e9),
                Complex::new(-1.566001566001566e8, -3.197179950743475e9)
            ]
        );
        let single = [Complex::real(-1e9)];
        assert_eq!(parse_poles(&rawfile(&single)).unwrap(), single);

        for (from, to) in [
            (PAIR, ""),
            ("Pole-Zero Analysis", "constants"),
            ("Flags: complex", "Flags: real"),
            ("No. Variables: 3", "No. Variables: 4"),
            ("No. Variables: 3", "No. Variables: x"),
            ("No. Points: 1", "No. Points: 2"),
            ("v(pole(2))", "v(pole(3))"),
            ("v(pole(2))", "v(all)"),
            ("\t1\tmarker", "\t1\tv(pole(2))"),
            ("\t1\tmarker\tnotype\n", "\t1\tmarker\n"),
            ("-1.566001566001566e+08,3", "x,3"),
            ("-1.566001566001566e+08,3", "nan,3"),
            ("3.197179950743475e+09\n", "inf\n"),
            ("1.000000000000000e+00,0.0", "1.000000000000000e+00"),
            (" 0\t-1.566", "\t-1.566"),
            ("Values:\n", ""),
            ("e+09\n\n", "e+09\n\t-1e9,0\n"),
        ] {
            assert!(PAIR.contains(from), "{from}");
            let text = PAIR.replacen(from, to, 1);
            assert!(parse_poles(&text).is_err(), "{text}");
        }

        // A pole analysis that finds nothing leaves only the marker and a bogus vector.
        let nothing = "Plotname: Pole-Zero Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n\
                       Variables:\n\t0\tmarker\tnotype\n\t1\tall\tnotype\n\
                       Values:\n 0\t1.000000000000000e+00\n\t1.000000000000000e+00\n";
        assert!(parse_poles(nothing).is_err());
        assert!(parse_poles(&rawfile(&[])).is_err());
    }

    #[test]
    fn count_mismatch_refused() {
        let ours = vec![Complex::real(-1e9), Complex::real(-2e9)];
        let error = pair_poles(ours.clone(), vec![Complex::real(-1e9)]).unwrap_err();
        assert!(error.contains("2 poles where ngspice finds 1"), "{error}");
        let error = pair_poles(ours[..1].to_vec(), ours.clone()).unwrap_err();
        assert!(error.contains("1 poles where ngspice finds 2"), "{error}");
        assert!(pair_poles(Vec::new(), Vec::new()).is_err());

        // Conjugates pair with ours whatever their last digits and order.
        let spice = vec![
            Complex::new(-1.56600156600157e8, 3.197179950743475e9),
            Complex::new(-1.56600156600157e8, -3.19717995074348e9),
        ];
        let ours = vec![
            Complex::new(-1.56600156600157e8, -3.197179950743475e9),
            Complex::new(-1.56600156600157e8, 3.197179950743475e9),
        ];
        for comparison in pair_poles(ours, spice).unwrap() {
            assert!(comparison.difference() < 1e-12, "{comparison}");
        }
    }

    /// A stand-in for ngspice that writes the given poles.raw, or none.
    #[cfg(unix)]
    fn fake_simulator(folder: &Path, poles: Option<&str>) -> Simulator {
        use std::os::unix::fs::PermissionsExt;
        std::fs::create_dir_all(folder).unwrap();
        let program = folder.join("fake-ngspice");
        let body = match poles {
            Some(text) => format!("cat > {POLES_FILE} <<'END'\n{text}END\n"),
            None => String::new(),
        };
        std::fs::write(&program, format!("#!/bin/sh\n{body}")).unwrap();
        std::fs::set_permissions(&program, std::fs::Permissions::from_mode(0o755)).unwrap();
        Simulator { program }
    }

    #[cfg(unix)]
    #[test]
    fn comparison_refuses_bad_runs() {
        let network = gyrator(1e-3, 1e-12, 0.5e-3, 2e-12, 4e-3, 3e-3);
        let ours = network.poles().unwrap();
        let folder = run_folder("fake");
        let programs = run_folder("fake-programs");
        let run = |poles: Option<&str>, name: &str| {
            compare_poles(&network, &fake_simulator(&programs.join(name), poles), &folder)
        };

        all_within_tolerance(&run(Some(&rawfile(&ours)), "good").unwrap(), 2);
        let far = [ours[0], ours[1].scale(1.02)];
        assert!(run(Some(&rawfile(&far)), "far").unwrap()[1].judge().is_err());
        for (poles, name) in [
            (None, "missing"),
            (Some(rawfile(&ours[..1])), "short"),
            (Some(rawfile(&[ours[0], ours[1], ours[1]])), "long"),
            (Some(rawfile(&ours).replacen(',', ";", 1)), "garbled"),
        ] {
            assert!(run(poles.as_deref(), name).is_err(), "{name}");
        }
    }

    // TOLERANCE

    #[test]
    fn tolerance_both_ways() {
        let spice = Complex::new(-1e9, 3e9);
        let comparison = |ours| PoleComparison { index: 1, ours, spice };
        let magnitude = spice.abs();
        for direction in [
            Complex::ONE,
            -Complex::ONE,
            Complex::new(0.0, 1.0),
            Complex::new(0.0, -1.0),
        ] {
            let near = spice + direction.scale(0.0099 * magnitude);
            let far = spice + direction.scale(0.0101 * magnitude);
            assert!(comparison(near).judge().is_ok(), "{near}");
            assert!(comparison(far).judge().is_err(), "{far}");
            assert!(comparison(far).to_string().ends_with(", FAIL"));
        }
        assert!(comparison(Complex::new(f64::NAN, 3e9)).judge().is_err());
        let zero = PoleComparison {
            index: 1,
            ours: Complex::ZERO,
            spice: Complex::ZERO,
        };
        assert!(zero.judge().is_err());
        assert!(damping(Complex::ZERO).is_nan());
    }
}
