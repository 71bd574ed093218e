use super::geometry::{Cell, Gate, Rect};
use super::layers::Layer;
use super::rules::*;
use crate::sizing::Kind;

/// One active finger of a row.
#[derive(Clone, Debug, PartialEq)]
pub struct Finger {
    pub device: String,
    pub gate: String,
}

/// A row of fingers on one strip of diffusion. regions holds the net of every
/// diffusion region between fingers, so it is one longer than fingers. Gates
/// on the top net are strapped by a poly bar above the strip, gates on the
/// bottom net by one below it. A dummy finger closes each end.
#[derive(Clone, Debug, PartialEq)]
pub struct RowSpec {
    pub kind: Kind,
    pub width: i64,
    pub length: i64,
    pub fingers: Vec<Finger>,
    pub regions: Vec<String>,
    pub top: String,
    pub bottom: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Top,
    Bottom,
}

/// A drawn row: shapes in row coordinates, with the diffusion from y = 0 to
/// the finger width, and one met2 track height for each net that leaves it.
#[derive(Clone, Debug)]
pub struct Row {
    pub cell: Cell,
    pub tracks: Vec<(String, i64)>,
    pub right: i64,
}

// Bar geometry above the strip, counted from its top edge.
const BAR_BOTTOM: i64 = POLY_ENDCAP + POLY_SPACE;
const BAR_HEIGHT: i64 = LICON + 2 * POLY_OVER_LICON_ONE_WAY;
const TRACK_WIDTH: i64 = VIA2 + 2 * 50;
const TRACK_PITCH: i64 = TRACK_WIDTH + MET_SPACE;
const STRIP_WIDTH: i64 = VIA1 + 2 * MET_OVER_VIA1;

// DERIVED CLEARANCES
const _: () = {
    assert!(LICON_TO_GATE + LICON + DIFF_OVER_LICON_ONE_WAY >= DIFF_OVER_GATE);
    assert!(BAR_BOTTOM + POLY_OVER_LICON_ONE_WAY >= POLY_LICON_TO_PDIFF);
    assert!(POLY_WIDTH + 2 * LICON_TO_GATE + LICON - STRIP_WIDTH >= MET_SPACE);
    assert!(POLY_WIDTH + 2 * LICON_TO_GATE + LICON - LI_WIDTH >= LI_SPACE);
    assert!(POLY_WIDTH + 2 * LICON_TO_GATE + LICON - VIA1 >= VIA1_SPACE);
    assert!(TRACK_WIDTH >= VIA2 + 2 * MET2_OVER_VIA2);
};

pub fn track_width() -> i64 {
    TRACK_WIDTH
}

impl RowSpec {
    fn check(&self) -> Result<(), String> {
        if self.fingers.is_empty() {
            return Err("a row needs at least one finger".into());
        }
        if self.regions.len() != self.fingers.len() + 1 {
            return Err(format!(
                "a row of {} fingers needs {} diffusion nets, not {}",
                self.fingers.len(),
                self.fingers.len() + 1,
                self.regions.len()
            ));
        }
        if self.top == self.bottom {
            return Err(format!("top and bottom gate nets are both {}", self.top));
        }
        for finger in &self.fingers {
            if finger.gate != self.top && finger.gate != self.bottom {
                return Err(format!(
                    "{} has gate net {}, which is on neither bar",
                    finger.device, finger.gate
                ));
            }
        }
        let first = self.side(&self.fingers[0]);
        let last = self.side(self.fingers.last().unwrap());
        if first == last {
            return Err("both end fingers sit on the same bar, so the other bar has no end to leave by".into());
        }
        let least = 2 * DIFF_OVER_LICON_ONE_WAY + LICON;
        if self.width < least {
            return Err(format!(
                "width {} nm is under {} nm, the least that takes a contact",
                self.width, least
            ));
        }
        Ok(())
    }

    fn side(&self, finger: &Finger) -> Side {
        if finger.gate == self.top {
            Side::Top
        } else {
            Side::Bottom
        }
    }

    /// Distance between gate centres, which is the contacted poly pitch.
    pub fn pitch(&self) -> i64 {
        self.length + 2 * LICON_TO_GATE + LICON
    }

    pub fn draw(&self) -> Result<Row, String> {
        self.check()?;
        let mut cell = Cell::new("row");
        let width = self.width;
        let length = self.length;
        let pitch = self.pitch();
        let gap = pitch - length;
        let count = self.fingers.len() + 2;
        let region_x = |j: usize| j as i64 * pitch;
        let gate_x0 = |i: usize| i as i64 * pitch + gap / 2;
        let gate_centre2 = |i: usize| 2 * gate_x0(i) + length;

        // Diffusion nets with the dummies' outer regions
        let mut nets = Vec::with_capacity(count + 1);
        nets.push(self.regions[0].clone());
        nets.extend(self.regions.iter().cloned());
        nets.push(self.regions.last().unwrap().clone());

        // DIFFUSION AND IMPLANT
        let end = LICON / 2 + DIFF_OVER_LICON_ONE_WAY;
        let diffusion = Rect::new(-end, 0, region_x(count) + end, width);
        cell.add(Layer::Diff, diffusion);
        let implant = match self.kind {
            Kind::Nfet => Layer::Nsdm,
            Kind::Pfet => Layer::Psdm,
        };
        cell.add(implant, diffusion.grow(IMPLANT_OVER_DIFF));

        // Track heights, the top gate net highest and the bottom one lowest
        let mut track_nets = vec![self.top.clone()];
        for net in &self.regions {
            if !track_nets.contains(net) && *net != self.bottom {
                track_nets.push(net.clone());
            }
        }
        track_nets.push(self.bottom.clone());
        let span = (track_nets.len() as i64 - 1) * TRACK_PITCH;
        let tracks: Vec<(String, i64)> = track_nets
            .iter()
            .enumerate()
            .map(|(k, net)| (net.clone(), width / 2 + span / 2 - k as i64 * TRACK_PITCH))
            .collect();
        let track_y = |net: &str| tracks.iter().find(|(name, _)| name == net).unwrap().1;
        let lowest = tracks.last().unwrap().1;
        let highest = tracks[0].1;

        // SOURCE AND DRAIN CONTACTS
        let licons = (width - 2 * DIFF_OVER_LICON_ONE_WAY + LICON_SPACE) / (LICON + LICON_SPACE);
        let licon_span = licons * LICON + (licons - 1) * LICON_SPACE;
        let licon_y0 = (width - licon_span) / 2;
        let strip = Rect::new(
            0,
            licon_y0 - LI_OVER_LICON_ONE_WAY,
            0,
            licon_y0 + licon_span + LI_OVER_LICON_ONE_WAY,
        );
        let mcons = (strip.height() + MCON_SPACE) / (MCON + MCON_SPACE);
        let mcon_span = mcons * MCON + (mcons - 1) * MCON_SPACE;
        let mcon_y0 = strip.y0 + (strip.height() - mcon_span) / 2;
        let strip_y0 = (mcon_y0 - MET1_OVER_MCON_ONE_WAY).min(lowest - VIA1 / 2 - MET_OVER_VIA1_ONE_WAY);
        let strip_y1 = (mcon_y0 + mcon_span + MET1_OVER_MCON_ONE_WAY).max(highest + VIA1 / 2 + MET_OVER_VIA1_ONE_WAY);
        for (j, net) in nets.iter().enumerate() {
            let x = region_x(j);
            for k in 0..licons {
                let y = licon_y0 + k * (LICON + LICON_SPACE);
                cell.add(Layer::Licon, Rect::new(x - LICON / 2, y, x + LICON / 2, y + LICON));
            }
            cell.add(
                Layer::Li,
                Rect::new(x - LI_WIDTH / 2, strip.y0, x + LI_WIDTH / 2, strip.y1),
            );
            if j == 0 || j == count {
                continue;
            }
            for k in 0..mcons {
                let y = mcon_y0 + k * (MCON + MCON_SPACE);
                cell.add(Layer::Mcon, Rect::new(x - MCON / 2, y, x + MCON / 2, y + MCON));
            }
            cell.add(
                Layer::Met1,
                Rect::new(x - STRIP_WIDTH / 2, strip_y0, x + STRIP_WIDTH / 2, strip_y1),
            );
            let y = track_y(net);
            cell.add(Layer::Via1, Rect::centred(x, y, VIA1, VIA1));
        }

        // GATES
        let sides: Vec<Side> = self.fingers.iter().map(|finger| self.side(finger)).collect();
        let dummy_side = |neighbour: Side| match neighbour {
            Side::Top => Side::Bottom,
            Side::Bottom => Side::Top,
        };
        let mut gate_sides = vec![dummy_side(sides[0])];
        gate_sides.extend(sides.iter().copied());
        gate_sides.push(dummy_side(*sides.last().unwrap()));
        let bar_y0 = |side: Side| match side {
            Side::Top => width + BAR_BOTTOM,
            Side::Bottom => -BAR_BOTTOM - BAR_HEIGHT,
        };
        for (i, side) in gate_sides.iter().enumerate() {
            let x0 = gate_x0(i);
            let (y0, y1) = match side {
                Side::Top => (-POLY_ENDCAP, bar_y0(Side::Top) + BAR_HEIGHT),
                Side::Bottom => (bar_y0(Side::Bottom), width + POLY_ENDCAP),
            };
            cell.add(Layer::Poly, Rect::new(x0, y0, x0 + length, y1));
            let device = (i > 0 && i < count - 1).then(|| self.fingers[i - 1].device.clone());
            cell.gates.push(Gate {
                device,
                row: 0,
                rect: Rect::new(x0, 0, x0 + length, width),
            });
        }

        // GATE BARS AND DUMMY HEADS
        let head = |cell: &mut Cell, side: Side, first: usize, last: usize| {
            let y0 = bar_y0(side);
            let xa = gate_centre2(first) / 2;
            let xb = gate_centre2(last) / 2;
            let reach = LICON / 2 + POLY_OVER_LICON;
            cell.add(Layer::Poly, Rect::new(xa - reach, y0, xb + reach, y0 + BAR_HEIGHT));
            let licon_y = y0 + POLY_OVER_LICON_ONE_WAY;
            for i in first..=last {
                if gate_sides[i] == side {
                    let x = gate_centre2(i) / 2;
                    cell.add(
                        Layer::Licon,
                        Rect::new(x - LICON / 2, licon_y, x + LICON / 2, licon_y + LICON),
                    );
                }
            }
            let npc = Rect::new(xa - LICON / 2, licon_y, xb + LICON / 2, licon_y + LICON).grow(NPC_OVER_LICON);
            cell.add(Layer::Npc, npc);
            licon_y
        };
        let mut bar_li = Vec::new();
        for side in [Side::Top, Side::Bottom] {
            let own: Vec<usize> = (1..count - 1).filter(|&i| gate_sides[i] == side).collect();
            let (first, last) = (own[0], *own.last().unwrap());
            let licon_y = head(&mut cell, side, first, last);
            let leaves_left = first == 1;
            let jog_x = if leaves_left { region_x(0) } else { region_x(count) };
            let xa = gate_centre2(first) / 2 - LICON / 2 - LI_OVER_LICON_ONE_WAY;
            let xb = gate_centre2(last) / 2 + LICON / 2 + LI_OVER_LICON_ONE_WAY;
            let (xa, xb) = if leaves_left {
                (jog_x - MCON / 2, xb)
            } else {
                (xa, jog_x + MCON / 2)
            };
            cell.add(Layer::Li, Rect::new(xa, licon_y, xb, licon_y + LICON));
            bar_li.push((side, jog_x, licon_y));
        }
        for (i, j_outer, j_inner) in [(0, 0, 1), (count - 1, count, count - 1)] {
            let side = gate_sides[i];
            let licon_y = head(&mut cell, side, i, i);
            let (xa, xb) = (region_x(j_outer.min(j_inner)), region_x(j_outer.max(j_inner)));
            cell.add(
                Layer::Li,
                Rect::new(xa - LI_WIDTH / 2, licon_y, xb + LI_WIDTH / 2, licon_y + LICON),
            );
            for j in [j_outer, j_inner] {
                let x = region_x(j);
                let (ya, yb) = match side {
                    Side::Top => (strip.y0, licon_y + LICON),
                    Side::Bottom => (licon_y, strip.y1),
                };
                cell.add(Layer::Li, Rect::new(x - LI_WIDTH / 2, ya, x + LI_WIDTH / 2, yb));
            }
        }

        // GATE JOGS TO TRACKS
        for (side, x, licon_y) in bar_li {
            let net = match side {
                Side::Top => &self.top,
                Side::Bottom => &self.bottom,
            };
            let y = track_y(net);
            cell.add(
                Layer::Mcon,
                Rect::new(x - MCON / 2, licon_y, x + MCON / 2, licon_y + MCON),
            );
            let reach = VIA1 / 2 + MET_OVER_VIA1_ONE_WAY;
            let (ya, yb) = if y < licon_y {
                (y - reach, licon_y + LICON + MET1_OVER_MCON_ONE_WAY)
            } else {
                (licon_y - MET1_OVER_MCON_ONE_WAY, y + reach)
            };
            cell.add(Layer::Met1, Rect::new(x - STRIP_WIDTH / 2, ya, x + STRIP_WIDTH / 2, yb));
            cell.add(Layer::Via1, Rect::centred(x, y, VIA1, VIA1));
        }

        let right = region_x(count) + VIA1 / 2 + MET_OVER_VIA1_ONE_WAY;
        Ok(Row { cell, tracks, right })
    }
}
