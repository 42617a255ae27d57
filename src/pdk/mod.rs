//! SKY130 layers, the design rules that the generators draw to, and model names.

pub mod rules;

/// Distance or coordinate in nanometres, on the 5 nm manufacturing grid.
pub type Nm = i64;

pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Diff,
    Tap,
    Poly,
    Npc,
    Nsdm,
    Psdm,
    Lvtn,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
}

impl Layer {
    /// GDS layer and datatype of the drawn shape.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
        }
    }

    /// GDS layer and texttype of a label, for the routing layers.
    pub fn gds_label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            _ => None,
        }
    }

    /// Layer name in the technology LEF, for the routing layers.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            _ => None,
        }
    }
}

// MODEL NAMES
pub const NFET_LVT: &str = "sky130_fd_pr__nfet_01v8_lvt";
pub const PFET_LVT: &str = "sky130_fd_pr__pfet_01v8_lvt";
pub const MIM: &str = "sky130_fd_pr__cap_mim_m3_1"; // top plate first
pub const RES_HIGH: &str = "sky130_fd_pr__res_high_po";
pub const RES_XHIGH: &str = "sky130_fd_pr__res_xhigh_po";

/// Shortest channel that the project draws.
pub const L_MIN: Nm = 350;
