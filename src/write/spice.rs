use std::fmt::Write;

use super::microns;
use crate::circuit::Cell;
use crate::layout::mos::SD_WIDTH;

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
        let fingers = mos.fingers as i64;

        // Source and drain columns alternate, a source first. Each column's perimeter is
        // counted whole, as Magic extracts it.
        let (mut area, mut perimeter) = ([0i64; 2], [0i64; 2]);
        for column in 0..=fingers {
            let terminal = (column % 2) as usize;
            area[terminal] += SD_WIDTH * mos.w;
            perimeter[terminal] += 2 * (SD_WIDTH + mos.w);
        }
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
            fingers,
            area[1] as f64 * 1e-6,
            area[0] as f64 * 1e-6,
            microns(perimeter[1]),
            microns(perimeter[0]),
        )
        .unwrap();
    }
    writeln!(out, ".ends {}", cell.name).unwrap();
    out
}
