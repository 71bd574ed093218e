use super::geometry::{Cell, Pin, Rect};
use super::layers::Layer;
use super::row::{track_width, RowSpec};
use super::rules::*;
use crate::sizing::Kind;

/// Rows stacked upwards, their tracks joined on met3 straps left of the rows,
/// and a guard ring of the body's tap around all of it.
#[derive(Clone, Debug)]
pub struct ArraySpec {
    pub name: String,
    pub kind: Kind,
    pub rows: Vec<RowSpec>,
    pub ports: Vec<String>,
    pub body: String,
}

const ROW_GAP: i64 = 400;
const STRAP_WIDTH: i64 = VIA2 + 2 * MET3_OVER_VIA2;
const STRAP_PITCH: i64 = STRAP_WIDTH + MET3_SPACE;
const STRAP_CLEAR: i64 = 700;
const RING_CLEAR: i64 = 600;
const RING_WIDTH: i64 = LICON + 2 * TAP_OVER_LICON_ONE_WAY;
const PIN_LENGTH: i64 = 600;
const PIN_CLEAR: i64 = 400;
const _: () = assert!(STRAP_WIDTH >= MET3_WIDTH);

pub fn draw(spec: &ArraySpec) -> Result<Cell, String> {
    let mut cell = Cell::new(&spec.name);
    let rows = spec.rows.iter().map(|row| row.draw()).collect::<Result<Vec<_>, _>>()?;

    // ROW PLACEMENT
    let half_track = track_width() / 2;
    let extent = |row: &super::row::Row| {
        let bounds = row.cell.bounds().unwrap();
        let low = row.tracks.iter().map(|t| t.1 - half_track).min().unwrap();
        let high = row.tracks.iter().map(|t| t.1 + half_track).max().unwrap();
        (bounds.y0.min(low), bounds.y1.max(high), bounds.x0)
    };
    let pitch = rows
        .iter()
        .map(|row| {
            let (y0, y1, _) = extent(row);
            y1 - y0
        })
        .max()
        .unwrap()
        + ROW_GAP;
    let left = rows.iter().map(|row| extent(row).2).min().unwrap();
    let strap_x = |net: &str| -> Result<i64, String> {
        let k = spec
            .ports
            .iter()
            .position(|port| port == net)
            .ok_or(format!("net {net} is not a port of {}", spec.name))?;
        Ok(left - STRAP_CLEAR - (spec.ports.len() - 1 - k) as i64 * STRAP_PITCH)
    };
    let mut vias: Vec<(String, i64)> = Vec::new();
    let mut top = 0;
    for (k, row) in rows.into_iter().enumerate() {
        let (y0, _, _) = extent(&row);
        let dy = k as i64 * pitch - y0;
        for (net, y) in &row.tracks {
            let x = strap_x(net)?;
            let reach = VIA2 / 2 + MET2_OVER_VIA2_ONE_WAY;
            cell.add(
                Layer::Met2,
                Rect::new(x - reach, y + dy - half_track, row.right, y + dy + half_track),
            );
            cell.add(Layer::Via2, Rect::centred(x, y + dy, VIA2, VIA2));
            vias.push((net.clone(), y + dy));
        }
        let mut placed = row.cell;
        for gate in placed.gates.iter_mut() {
            gate.row = k;
        }
        top = k as i64 * pitch + (pitch - ROW_GAP);
        cell.absorb(placed, 0, dy);
    }

    // GUARD RING
    let inner = Rect::new(
        strap_x(&spec.ports[0])? - STRAP_WIDTH / 2,
        0,
        cell.bounds().unwrap().x1,
        top,
    )
    .grow(RING_CLEAR);
    let ring_centre_top = inner.y1 + RING_WIDTH / 2;
    ring(&mut cell, spec.kind, inner);

    // STRAPS AND PINS
    let pin_top = inner.y1 + RING_WIDTH + PIN_CLEAR + PIN_LENGTH;
    for port in &spec.ports {
        let x = strap_x(port)?;
        let mut low = vias.iter().filter(|(net, _)| net == port).map(|(_, y)| *y).min();
        if *port == spec.body {
            body_stack(&mut cell, x, ring_centre_top);
            low = Some(low.map_or(ring_centre_top, |y| y.min(ring_centre_top)));
        }
        let low = low.ok_or(format!("port {port} of {} reaches no row", spec.name))?;
        cell.add(
            Layer::Met3,
            Rect::new(
                x - STRAP_WIDTH / 2,
                low - VIA2 / 2 - MET3_OVER_VIA2,
                x + STRAP_WIDTH / 2,
                pin_top,
            ),
        );
        let rect = Rect::new(x - STRAP_WIDTH / 2, pin_top - PIN_LENGTH, x + STRAP_WIDTH / 2, pin_top);
        cell.pins.push(Pin {
            net: port.clone(),
            layer: Layer::Met3,
            rect,
        });
    }
    Ok(cell)
}

fn ring(cell: &mut Cell, kind: Kind, inner: Rect) {
    let w = RING_WIDTH;
    let outer = inner.grow(w);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    let implant = match kind {
        Kind::Nfet => Layer::Psdm,
        Kind::Pfet => Layer::Nsdm,
    };
    for side in sides {
        cell.add(Layer::Tap, side);
        cell.add(implant, side.grow(IMPLANT_OVER_DIFF));
        cell.add(Layer::Li, side);
        cell.add(Layer::Met1, side);
    }
    if kind == Kind::Pfet {
        cell.add(Layer::Nwell, outer.grow(NWELL_OVER_NTAP));
    }

    // Contacts stop short of the corners, where the two sides' rows would crowd.
    let margin = 2 * w;
    let along = |cell: &mut Cell, layer: Layer, size: i64, space: i64, a: i64, b: i64, fixed: i64, horizontal: bool| {
        let count = (b - a + space) / (size + space);
        let span = count * size + (count - 1) * space;
        let start = a + (b - a - span) / 2 / GRID * GRID;
        for k in 0..count {
            let p = start + k * (size + space) + size / 2;
            let rect = if horizontal {
                Rect::centred(p, fixed, size, size)
            } else {
                Rect::centred(fixed, p, size, size)
            };
            cell.add(layer, rect);
        }
    };
    let edges = [
        (outer.x0, outer.x1, inner.y0 - w / 2, true),
        (outer.x0, outer.x1, inner.y1 + w / 2, true),
        (outer.y0, outer.y1, inner.x0 - w / 2, false),
        (outer.y0, outer.y1, inner.x1 + w / 2, false),
    ];
    for (layer, size, space) in [(Layer::Licon, LICON, LICON_SPACE), (Layer::Mcon, MCON, MCON_SPACE)] {
        for (a, b, fixed, horizontal) in edges {
            along(cell, layer, size, space, a + margin, b - margin, fixed, horizontal);
        }
    }
}

fn body_stack(cell: &mut Cell, x: i64, y: i64) {
    cell.add(Layer::Via1, Rect::centred(x, y, VIA1, VIA1));
    cell.add(
        Layer::Met2,
        Rect::centred(x, y, VIA2 + 2 * MET2_OVER_VIA2_ONE_WAY, VIA2 + 2 * MET3_OVER_VIA2),
    );
    cell.add(Layer::Via2, Rect::centred(x, y, VIA2, VIA2));
}
