use super::layers::Layer;

/// Axis-aligned box in nm, x0 < x1 and y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// Box of width w and height h centred on (x, y); both sizes must be even in nm.
    pub fn centred(x: i64, y: i64, w: i64, h: i64) -> Rect {
        Rect::new(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let x0 = self.x0.max(other.x0);
        let y0 = self.y0.max(other.y0);
        let x1 = self.x1.min(other.x1);
        let y1 = self.y1.min(other.y1);
        (x0 < x1 && y0 < y1).then(|| Rect { x0, y0, x1, y1 })
    }

    /// Twice the centre, so that halves stay exact.
    pub fn centre2(&self) -> (i64, i64) {
        (self.x0 + self.x1, self.y0 + self.y1)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port: text on the metal's label purpose and a pin box over the metal.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One drawn gate: poly over diffusion, with the device it belongs to.
#[derive(Clone, Debug, PartialEq)]
pub struct Gate {
    pub device: Option<String>,
    pub row: usize,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub gates: Vec<Gate>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |shape| shape.layer == layer)
            .map(|shape| &shape.rect)
    }

    pub fn bounds(&self) -> Option<Rect> {
        self.shapes.iter().map(|shape| shape.rect).reduce(|a, b| a.union(&b))
    }

    pub fn absorb(&mut self, other: Cell, dx: i64, dy: i64) {
        for shape in other.shapes {
            self.add(shape.layer, shape.rect.moved(dx, dy));
        }
        for pin in other.pins {
            self.pins.push(Pin {
                rect: pin.rect.moved(dx, dy),
                ..pin
            });
        }
        for gate in other.gates {
            self.gates.push(Gate {
                rect: gate.rect.moved(dx, dy),
                ..gate
            });
        }
    }

    /// Gates of one device, dummies excluded.
    pub fn gates_of<'a>(&'a self, device: &'a str) -> impl Iterator<Item = &'a Gate> + 'a {
        self.gates
            .iter()
            .filter(move |gate| gate.device.as_deref() == Some(device))
    }

    /// Twice the mean gate centre of a device.
    pub fn centroid2(&self, device: &str) -> Option<(f64, f64)> {
        let centres: Vec<(i64, i64)> = self.gates_of(device).map(|gate| gate.rect.centre2()).collect();
        if centres.is_empty() {
            return None;
        }
        let count = centres.len() as f64;
        let x = centres.iter().map(|c| c.0 as f64).sum::<f64>() / count;
        let y = centres.iter().map(|c| c.1 as f64).sum::<f64>() / count;
        Some((x, y))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn centroid_by_hand() {
        let mut cell = Cell::new("hand");
        let gate = |device: Option<&str>, x0: i64, y0: i64| Gate {
            device: device.map(String::from),
            row: 0,
            rect: Rect::new(x0, y0, x0 + 150, y0 + 1000),
        };
        cell.gates.push(gate(Some("M1"), 0, 0));
        cell.gates.push(gate(Some("M1"), 1000, 3000));
        cell.gates.push(gate(Some("M2"), 400, 1000));
        cell.gates.push(gate(None, 5000, 5000));

        // M1 centres (75, 500) and (1075, 3500), mean (575, 2000)
        assert_eq!(cell.centroid2("M1"), Some((1150.0, 4000.0)));
        assert_eq!(cell.centroid2("M2"), Some((950.0, 3000.0)));
        assert_eq!(cell.centroid2("M3"), None);
        assert_eq!(cell.gates_of("M1").count(), 2);
    }
}
