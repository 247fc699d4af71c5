// ---------------------------------------------------------------------------
// tech.rs: SKY130 layer map for GDS and Magic
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
    Hvtp,
    Npc,
    Standardc,
    Pwell,
    Boundary,
}

impl Layer {
    // drawing layer and datatype
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvtp => (78, 44),
            Layer::Npc => (95, 20),
            Layer::Standardc => (81, 4),
            Layer::Pwell => (122, 20),
            Layer::Boundary => (235, 4),
        }
    }

    // pin purpose and label purpose
    pub fn gds_pin(self) -> Option<((i16, i16), (i16, i16))> {
        match self {
            Layer::Li1 => Some(((67, 16), (67, 5))),
            Layer::Met1 => Some(((68, 16), (68, 5))),
            Layer::Nwell => Some(((64, 16), (64, 5))),
            Layer::Pwell => Some(((122, 16), (64, 59))),
            _ => None,
        }
    }

    pub fn lef_name(self) -> &'static str {
        match self {
            Layer::Li1 => "li1",
            Layer::Met1 => "met1",
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            _ => "",
        }
    }
}
