use std::f64::consts::SQRT_2;
use std::fmt::Write as _;

use anyhow::{anyhow, ensure, Result};

use super::format::GENERATOR;
use super::{decimal, Device};
use crate::limits::Corner;
use crate::ngspice::{Kit, Measures};

// MISMATCH
pub const SEED: u32 = 1;
pub const PAIRS: usize = 200;
pub const MISMATCH_SIZES: [(f64, f64); 2] = [(1.0, 1.0), (4.0, 4.0)]; // W and L in um
const CURRENT_PER_SQUARE: f64 = 1e-6; // A

// MISMATCH
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MismatchRow {
    pub device: Device,
    pub w: f64, // um
    pub l: f64, // um
    pub pairs: usize,
    pub sigma_dvt: f64,  // mV
    pub a_vt: f64,       // mV um
    pub sigma_dvgs: f64, // mV
    pub a_vgs: f64,      // mV um
}

/// Threshold spread of both devices at one corner, one row a device and size in the order of
/// [`Device::ALL`] and [`MISMATCH_SIZES`].
#[derive(Clone, Debug, PartialEq)]
pub struct Mismatch {
    pub corner: Corner,
    pub rows: Vec<MismatchRow>,
}

/// Spread of one device per square root of area from the spread of a difference across pairs
/// of W by L um.
pub fn a_vt(sigma_difference: f64, w: f64, l: f64) -> f64 {
    sigma_difference / SQRT_2 * (w * l).sqrt()
}

/// Sample standard deviation.
pub fn spread(values: &[f64]) -> f64 {
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

impl Mismatch {
    /// The mismatch coefficient of `device` in mV um: the larger A_VT of the sizes measured.
    pub fn a_vt(&self, device: Device) -> Result<f64> {
        self.rows
            .iter()
            .filter(|row| row.device == device)
            .map(|row| row.a_vt)
            .reduce(f64::max)
            .ok_or_else(|| anyhow!("no mismatch of {} at the corner {}", device.name(), self.corner.name))
    }

    /// The mismatch coefficient of `device` in mV um at the largest size measured, for devices
    /// at least that large.
    pub fn a_vt_large(&self, device: Device) -> Result<f64> {
        self.rows
            .iter()
            .filter(|row| row.device == device)
            .max_by(|a, b| (a.w * a.l).total_cmp(&(b.w * b.l)))
            .map(|row| row.a_vt)
            .ok_or_else(|| anyhow!("no mismatch of {} at the corner {}", device.name(), self.corner.name))
    }

    /// The coefficients as deck parameters, a_vt_nfet and a_vt_pfet in mV um, for study decks.
    pub fn parameters(&self) -> Result<String> {
        let mut text = format!(
            "* {GENERATOR}: threshold spread at {}, the larger of the sizes\n",
            self.corner.name
        );
        for device in Device::ALL {
            let short = device.name().split('_').next().unwrap_or_default();
            writeln!(text, ".csparam a_vt_{short} = {:.4}", self.a_vt(device)?).unwrap();
        }
        Ok(text)
    }
}

fn size_name(index: usize) -> &'static str {
    ["small", "large"][index]
}

pub(super) fn mismatch_deck(kit: &Kit, corner: &Corner, device: Device) -> String {
    let mut deck = format!("* raisize tables: {} {} mismatch\n", corner.name, device.name());
    deck += &kit.header(corner, Some(SEED));
    for (index, &(w, l)) in MISMATCH_SIZES.iter().enumerate() {
        let size = size_name(index);
        let current = CURRENT_PER_SQUARE * w / l;
        for pair in 1..=PAIRS {
            for side in ["a", "b"] {
                let node = format!("{size}_{side}{pair}");
                match device {
                    Device::Nfet => writeln!(deck, "I{node} 0 {node} {current:e}").unwrap(),
                    Device::Pfet => writeln!(deck, "I{node} {node} 0 {current:e}").unwrap(),
                }
                writeln!(
                    deck,
                    "x{node} {node} {node} 0 0 {} w={} l={} nf=1",
                    device.model(),
                    decimal(w),
                    decimal(l)
                )
                .unwrap();
            }
        }
    }
    deck += ".control\nop\n";
    for index in 0..MISMATCH_SIZES.len() {
        let size = size_name(index);
        writeln!(deck, "let v = v({size}_a1)\necho \"{size}.vgs = $&v\"").unwrap();
        for pair in 1..=PAIRS {
            writeln!(
                deck,
                "let v = v({size}_a{pair}) - v({size}_b{pair})\necho \"{size}.dvgs = $&v\""
            )
            .unwrap();
            writeln!(
                deck,
                "let v = @m.x{size}_a{pair}.m{model}[vth] - @m.x{size}_b{pair}.m{model}[vth]\necho \"{size}.dvt = $&v\"",
                model = device.model()
            )
            .unwrap();
        }
    }
    deck += ".endc\n.end\n";
    deck
}

pub(super) fn mismatch_rows(measures: &Measures, corner: &Corner, device: Device) -> Result<Vec<MismatchRow>> {
    let place = measures.folder().display();
    let mut rows = Vec::new();
    for (index, &(w, l)) in MISMATCH_SIZES.iter().enumerate() {
        let size = size_name(index);
        let vgs = measures.value(&format!("{size}.vgs"))?.abs();
        ensure!(
            vgs > 0.0 && vgs < corner.vdd,
            "{place}: |VGS| of the first {size} device is {vgs} V, outside 0 to VDD"
        );
        let millivolts = |name: &str| -> Result<Vec<f64>> {
            Ok(measures
                .values(&format!("{size}.{name}"), PAIRS)?
                .iter()
                .map(|v| v * 1e3)
                .collect())
        };
        let (sigma_dvt, sigma_dvgs) = (spread(&millivolts("dvt")?), spread(&millivolts("dvgs")?));
        ensure!(
            sigma_dvt > 0.0 && sigma_dvgs > 0.0,
            "{place}: the {size} pairs match exactly, so the mismatch models were not active"
        );
        rows.push(MismatchRow {
            device,
            w,
            l,
            pairs: PAIRS,
            sigma_dvt,
            a_vt: a_vt(sigma_dvt, w, l),
            sigma_dvgs,
            a_vgs: a_vt(sigma_dvgs, w, l),
        });
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_is_the_sample_deviation() {
        assert!((spread(&[1.0, -1.0, 1.0, -1.0]) - (4.0f64 / 3.0).sqrt()).abs() < 1e-12);
        assert!((a_vt(10.0, 4.0, 4.0) - 40.0 / SQRT_2).abs() < 1e-12);
    }
}
