//! The typed description that every writer reads: devices, nets, placed instances and cells.

use crate::geom::Layout;
use crate::pdk::{self, Nm};

pub use crate::geom::NetId;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet,
    Pfet,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => pdk::NFET_LVT,
            MosKind::Pfet => pdk::PFET_LVT,
        }
    }
}

/// A transistor of the kit's low-threshold family. `w` is the width of one finger.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosKind,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

impl Mos {
    pub fn total_width(&self) -> Nm {
        self.w * self.fingers as Nm
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    InOut,
    Ground,
}

/// How a port is used, for the abstract.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Signal {
    Analog,
    Digital,
    Supply,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub net: NetId,
    pub direction: Direction,
    pub signal: Signal,
}

/// Lower-left corner of the device's diffusion in the cell, and whether it is drawn mirrored in x.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Placement {
    pub x: Nm,
    pub y: Nm,
    pub mirrored: bool,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MosInstance {
    pub name: String,
    pub mos: Mos,
    pub drain: NetId,
    pub gate: NetId,
    pub source: NetId,
    pub bulk: NetId,
    pub place: Placement,
}

impl MosInstance {
    pub fn is_dummy(&self) -> bool {
        self.drain == self.gate && self.gate == self.source && self.source == self.bulk
    }
}

/// A `cap_mim_m3_1` of `w` by `l`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimCap {
    pub w: Nm,
    pub l: Nm,
}

impl MimCap {
    pub const FARADS_PER_UM2: f64 = 2e-15; // the kit's nominal sw_cap_mim_ca

    pub fn capacitance(&self) -> f64 {
        self.w as f64 * self.l as f64 * 1e-6 * Self::FARADS_PER_UM2
    }
}

/// A poly resistor of the kit, drawn `w` wide and `l` long between its contacts.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ResistorKind {
    High,
    ExtraHigh,
}

impl ResistorKind {
    pub fn model(self) -> &'static str {
        match self {
            ResistorKind::High => pdk::RES_HIGH,
            ResistorKind::ExtraHigh => pdk::RES_XHIGH,
        }
    }

    /// Body ohms per um of length and the two heads' ohms at the narrowest width, from an
    /// operating point of the kit's model at tt with 0.1 V across.
    fn ohms(self) -> (f64, f64) {
        match self {
            ResistorKind::High => (995.5, 955.0),
            ResistorKind::ExtraHigh => (7369.0, 115.0),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub kind: ResistorKind,
    pub l: Nm,
}

impl Resistor {
    pub const W: Nm = 350; // the narrowest width of both kinds

    /// The length on the drawing grid whose nominal resistance is nearest `ohms`, at least 1 um.
    pub fn of(kind: ResistorKind, ohms: f64) -> Resistor {
        let (per_um, heads) = kind.ohms();
        let l = ((ohms - heads) / per_um * 1e3 / pdk::GRID as f64).round() as Nm * pdk::GRID;
        Resistor { kind, l: l.max(1000) }
    }

    /// Nominal resistance at tt.
    pub fn resistance(&self) -> f64 {
        let (per_um, heads) = self.kind.ohms();
        heads + per_um * self.l as f64 * 1e-3
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ResistorInstance {
    pub name: String,
    pub resistor: Resistor,
    pub a: NetId,
    pub b: NetId,
    pub body: NetId,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MimInstance {
    pub name: String,
    pub cap: MimCap,
    pub top: NetId,
    pub bottom: NetId,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub about: String,
    pub nets: Vec<String>,
    pub ports: Vec<Port>,
    pub devices: Vec<MosInstance>,
    pub caps: Vec<MimInstance>,
    pub resistors: Vec<ResistorInstance>,
    pub layout: Layout,
}

impl Cell {
    pub fn new(name: &str, about: &str) -> Self {
        Cell {
            name: name.to_string(),
            about: about.to_string(),
            ..Default::default()
        }
    }

    /// The net of this name, made if it is new.
    pub fn net(&mut self, name: &str) -> NetId {
        if let Some(id) = self.find_net(name) {
            return id;
        }
        self.nets.push(name.to_string());
        self.nets.len() - 1
    }

    pub fn find_net(&self, name: &str) -> Option<NetId> {
        self.nets.iter().position(|n| n == name)
    }

    pub fn port(&mut self, name: &str, direction: Direction, signal: Signal) -> NetId {
        let net = self.net(name);
        assert!(
            self.ports.iter().all(|p| p.net != net),
            "port {name} declared twice in {}",
            self.name
        );
        self.ports.push(Port { net, direction, signal });
        net
    }

    pub fn is_port(&self, net: NetId) -> bool {
        self.ports.iter().any(|p| p.net == net)
    }

    /// Adds a device and returns its index.
    #[allow(clippy::too_many_arguments)]
    pub fn add_mos(&mut self, name: &str, mos: Mos, drain: NetId, gate: NetId, source: NetId, bulk: NetId) -> usize {
        self.check_new_name(name);
        self.devices.push(MosInstance {
            name: name.to_string(),
            mos,
            drain,
            gate,
            source,
            bulk,
            place: Placement::default(),
        });
        self.devices.len() - 1
    }
}

impl Cell {
    fn check_new_name(&self, name: &str) {
        assert!(
            self.devices.iter().all(|d| d.name != name)
                && self.caps.iter().all(|c| c.name != name)
                && self.resistors.iter().all(|r| r.name != name),
            "device {name} added twice to {}",
            self.name
        );
    }

    pub fn add_resistor(&mut self, name: &str, resistor: Resistor, a: NetId, b: NetId, body: NetId) {
        self.check_new_name(name);
        self.resistors.push(ResistorInstance {
            name: name.to_string(),
            resistor,
            a,
            b,
            body,
        });
    }

    pub fn add_mim(&mut self, name: &str, cap: MimCap, top: NetId, bottom: NetId) {
        self.check_new_name(name);
        self.caps.push(MimInstance {
            name: name.to_string(),
            cap,
            top,
            bottom,
        });
    }
}
