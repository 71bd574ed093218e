// GDS numbers from the sky130A Magic technology file, sections cifoutput and cifinput.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
}

impl Layer {
    pub fn drawing(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
        }
    }

    /// Text purpose and pin purpose of a routing layer.
    pub fn label_and_pin(self) -> Option<((i16, i16), (i16, i16))> {
        match self {
            Layer::Li => Some(((67, 5), (67, 16))),
            Layer::Met1 => Some(((68, 5), (68, 16))),
            Layer::Met2 => Some(((69, 5), (69, 16))),
            Layer::Met3 => Some(((70, 5), (70, 16))),
            _ => None,
        }
    }
}
