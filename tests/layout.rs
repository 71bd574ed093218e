use mirror_sizer::layout::array;
use mirror_sizer::layout::cells;
use mirror_sizer::layout::geometry::{Cell, Rect};
use mirror_sizer::layout::layers::Layer;
use mirror_sizer::layout::rules::GRID;
use mirror_sizer::sizing::record::Record;
use mirror_sizer::sizing::Sizing;

/// The committed record that the layout and netlist cases follow.
fn recorded() -> Sizing {
    Record::read(std::path::Path::new("tests/cases/sizing.toml"))
        .unwrap()
        .sizing()
        .unwrap()
}

fn mirror(sizing: &Sizing) -> Cell {
    array::draw(&cells::mirror(sizing).unwrap()).unwrap()
}

fn quad(sizing: &Sizing) -> Cell {
    array::draw(&cells::quad(sizing).unwrap()).unwrap()
}

fn covered(cell: &Cell, layer: Layer, rect: &Rect) -> bool {
    cell.on(layer).any(|shape| shape.intersection(rect) == Some(*rect))
}

// GATE AND DIFFUSION SIZES

#[test]
fn fingers_match_the_record() {
    let sizing = recorded();
    for (cell, devices) in [
        (mirror(&sizing), cells::mirror_devices(&sizing)),
        (quad(&sizing), cells::quad_devices(&sizing)),
    ] {
        for device in devices {
            let gates: Vec<_> = cell.gates_of(device.name).collect();
            assert_eq!(gates.len() as u32, device.size.fingers, "{} fingers", device.name);
            for gate in gates {
                assert_eq!(gate.rect.width(), device.size.length_nm(), "{} length", device.name);
                assert_eq!(gate.rect.height(), device.size.width_nm(), "{} width", device.name);
                assert!(
                    covered(&cell, Layer::Poly, &gate.rect),
                    "{} gate has no poly",
                    device.name
                );
                assert!(
                    covered(&cell, Layer::Diff, &gate.rect),
                    "{} gate has no diffusion",
                    device.name
                );
                let strip = cell
                    .on(Layer::Diff)
                    .find(|d| d.intersection(&gate.rect).is_some())
                    .unwrap();
                assert_eq!(
                    strip.height(),
                    device.size.width_nm(),
                    "{} diffusion height",
                    device.name
                );
            }
        }
    }
}

#[test]
fn record_change_reaches_the_layout() {
    let mut sizing = recorded();
    sizing.m3a.width = 1.5;
    sizing.m4a.width = 1.5;
    sizing.m5a.width = 1.5;
    sizing.m6a.width = 1.5;
    sizing.m3a.length = 0.2;
    sizing.m4a.length = 0.2;
    sizing.m5a.length = 0.2;
    sizing.m6a.length = 0.2;
    let cell = mirror(&sizing);
    for gate in cell.gates_of("M3a") {
        assert_eq!((gate.rect.width(), gate.rect.height()), (200, 1500));
    }
}

// DUMMIES

#[test]
fn every_row_ends_in_dummies() {
    let sizing = recorded();
    for (cell, rows) in [(mirror(&sizing), 4), (quad(&sizing), 2)] {
        for row in 0..rows {
            let mut gates: Vec<_> = cell.gates.iter().filter(|gate| gate.row == row).collect();
            gates.sort_by_key(|gate| gate.rect.x0);
            assert!(gates.len() > 2);
            assert!(
                gates[0].device.is_none(),
                "{} row {row} starts with {:?}",
                cell.name,
                gates[0].device
            );
            assert!(
                gates.last().unwrap().device.is_none(),
                "{} row {row} ends in a device",
                cell.name
            );
            assert!(gates[1..gates.len() - 1].iter().all(|gate| gate.device.is_some()));
        }
    }
}

// CENTROIDS

fn centroid_gap(cell: &Cell, first: &str, second: &str) -> f64 {
    let (ax, ay) = cell.centroid2(first).unwrap();
    let (bx, by) = cell.centroid2(second).unwrap();
    ((ax - bx).abs().max((ay - by).abs())) / 2.0
}

#[test]
fn matched_pairs_share_their_centroid() {
    let sizing = recorded();
    let cell = mirror(&sizing);
    assert!(centroid_gap(&cell, "M3a", "M4a") <= GRID as f64);
    assert!(centroid_gap(&cell, "M5a", "M6a") <= GRID as f64);
    let cell = quad(&sizing);
    for other in ["M4", "M5", "M6"] {
        assert!(centroid_gap(&cell, "M3", other) <= GRID as f64, "M3 against {other}");
    }
}

#[test]
fn other_finger_counts_stay_common_centroid() {
    for (mirror_fingers, diode_fingers) in [(16, 4), (12, 2), (20, 4), (8, 8)] {
        let mut sizing = recorded();
        sizing.m3a.fingers = mirror_fingers;
        sizing.m4a.fingers = mirror_fingers;
        sizing.m5a.fingers = diode_fingers;
        sizing.m6a.fingers = diode_fingers;
        let spec = cells::mirror(&sizing).unwrap_or_else(|error| panic!("{mirror_fingers}/{diode_fingers}: {error}"));
        let cell = array::draw(&spec).unwrap();
        assert!(
            centroid_gap(&cell, "M3a", "M4a") <= GRID as f64,
            "{mirror_fingers}/{diode_fingers}"
        );
        assert!(
            centroid_gap(&cell, "M5a", "M6a") <= GRID as f64,
            "{mirror_fingers}/{diode_fingers}"
        );
        assert_eq!(cell.gates_of("M3a").count() as u32, mirror_fingers);
        assert_eq!(cell.gates_of("M6a").count() as u32, diode_fingers);
    }
}

#[test]
fn centroid_gap_sees_a_moved_finger() {
    let sizing = recorded();
    let mut cell = mirror(&sizing);
    let index = cell
        .gates
        .iter()
        .position(|gate| gate.device.as_deref() == Some("M4a"))
        .unwrap();
    let home = cell.gates[index].rect;

    // One finger moved across, then up, each read in both orders
    for (dx, dy) in [(2000, 0), (0, 2000), (-2000, 0), (0, -2000)] {
        cell.gates[index].rect = home.moved(dx, dy);
        assert!(centroid_gap(&cell, "M3a", "M4a") > GRID as f64, "{dx} {dy}");
        assert!(centroid_gap(&cell, "M4a", "M3a") > GRID as f64, "{dx} {dy}");
    }

    // One finger of n moved by n grid steps and 10 nm shifts the centroid just past one step
    let count = sizing.m4a.fingers as i64;
    let past = GRID * count + 10;
    for (dx, dy) in [(past, 0), (0, past)] {
        cell.gates[index].rect = home.moved(dx, dy);
        assert!(centroid_gap(&cell, "M3a", "M4a") > GRID as f64, "{dx} {dy}");
    }
    let inside = GRID * (count - 1);
    for (dx, dy) in [(inside, 0), (0, inside)] {
        cell.gates[index].rect = home.moved(dx, dy);
        assert!(centroid_gap(&cell, "M3a", "M4a") <= GRID as f64, "{dx} {dy}");
    }
}

// REFUSED RECORDS

#[test]
fn zero_fingers_refused() {
    let mut sizing = recorded();
    sizing.m3a.fingers = 0;
    let error = cells::mirror(&sizing).unwrap_err();
    assert_eq!(error.to_string(), "M3a: zero fingers");
    let mut sizing = recorded();
    sizing.m6.fingers = 0;
    let error = cells::quad(&sizing).unwrap_err();
    assert_eq!(error.to_string(), "M6: zero fingers");
}

#[test]
fn negative_width_refused() {
    let mut sizing = recorded();
    sizing.m6a.width = -1.0;
    let error = cells::mirror(&sizing).unwrap_err();
    assert_eq!(error.to_string(), "M6a: width -1 um is not positive");
}

#[test]
fn unmatched_records_refused() {
    let mut sizing = recorded();
    sizing.m3a.fingers = 17;
    assert!(cells::mirror(&sizing).unwrap_err().to_string().contains("17 fingers"));
    let mut sizing = recorded();
    sizing.m5.fingers = sizing.m3.fingers + 2;
    assert!(cells::quad(&sizing).is_err());
    let mut sizing = recorded();
    sizing.m4a.length = 0.18;
    assert!(cells::mirror(&sizing).unwrap_err().to_string().contains("same W and L"));
}

// PORTS

#[test]
fn every_port_is_a_pin_on_metal() {
    let sizing = recorded();
    for (cell, ports) in [
        (mirror(&sizing), cells::MIRROR_PORTS.to_vec()),
        (quad(&sizing), cells::QUAD_PORTS.to_vec()),
    ] {
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.net.as_str()).collect();
        assert_eq!(names, ports);
        for pin in &cell.pins {
            assert!(
                covered(&cell, pin.layer, &pin.rect),
                "{} pin {} is off its metal",
                cell.name,
                pin.net
            );
        }
    }
}

#[test]
fn everything_on_the_grid() {
    let sizing = recorded();
    for cell in [mirror(&sizing), quad(&sizing)] {
        for shape in &cell.shapes {
            let r = shape.rect;
            assert!(
                [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % GRID == 0),
                "{:?} {:?} off grid",
                shape.layer,
                r
            );
        }
    }
}
