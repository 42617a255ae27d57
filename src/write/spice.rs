use std::fmt::Write;

use super::microns;
use crate::circuit::{Cell, Resistor};
use crate::layout::mos;
use crate::pdk;

/// The cell as a SPICE subcircuit, for LVS and for simulation before extraction.
pub fn netlist(cell: &Cell) -> String {
    let mut out = String::new();
    let net = |id: usize| cell.nets[id].as_str();
    writeln!(out, "* {}: {}", cell.name, cell.about).unwrap();
    writeln!(out, "* Written by raisize from the cell description; do not edit.").unwrap();
    writeln!(out).unwrap();
    let ports: Vec<&str> = cell.ports.iter().map(|p| net(p.net)).collect();
    writeln!(out, ".subckt {} {}", cell.name, ports.join(" ")).unwrap();
    for device in &cell.devices {
        let mos = device.mos;
        let terminals = mos::terminals(&mos);
        writeln!(
            out,
            "{} {} {} {} {} {} w={} l={} nf={} ad={:.4} as={:.4} pd={} ps={}",
            device.name,
            net(device.drain),
            net(device.gate),
            net(device.source),
            net(device.bulk),
            mos.kind.model(),
            microns(mos.total_width()),
            microns(mos.l),
            mos.fingers,
            terminals.drain_area as f64 * 1e-6,
            terminals.source_area as f64 * 1e-6,
            microns(terminals.drain_perimeter),
            microns(terminals.source_perimeter),
        )
        .unwrap();
    }
    for cap in &cell.caps {
        writeln!(
            out,
            "{} {} {} {} w={} l={}",
            cap.name,
            net(cap.top),
            net(cap.bottom),
            pdk::MIM,
            microns(cap.cap.w),
            microns(cap.cap.l)
        )
        .unwrap();
    }
    for resistor in &cell.resistors {
        writeln!(
            out,
            "{} {} {} {} {} w={} l={}",
            resistor.name,
            net(resistor.a),
            net(resistor.b),
            net(resistor.body),
            resistor.resistor.kind.model(),
            microns(Resistor::W),
            microns(resistor.resistor.l)
        )
        .unwrap();
    }
    writeln!(out, ".ends {}", cell.name).unwrap();
    out
}
