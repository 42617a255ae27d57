//! A3: a folded-cascode PMOS input stage with a class-AB output, sized by gm/ID from the device
//! tables. A1 is the composite of `blocks::composite`.
//!
//! The PMOS pair folds into NMOS sinks and cascodes. A PMOS mirror on the inverting side turns
//! the pair's current into the output node A, which drives the PMOS output device. The mirror's
//! gate also drives a copy of the inverting side's branch current into an NMOS mirror whose
//! output device sinks, so the sink grows when the source shrinks (push-pull). The compensation
//! capacitor runs from the output to the fold node of the output side.

use std::f64::consts::PI;
use std::fmt::Write as _;

use anyhow::{bail, ensure, Context, Result};

use crate::circuit::{Cell, Direction, MimCap, Mos, MosKind, NetId, Signal};
use crate::layout::mos;
use crate::pdk::{Nm, GRID};
use crate::sizing::tables::{CornerTables, Device, VDS_LOW};
use crate::units::{format_quantity, format_significant};

// LIMITS OF THE COMMAND
pub const GBW_MIN: f64 = 1e6; // Hz
pub const GBW_MAX: f64 = 100e6;
pub const LOAD_MIN: f64 = 10e-15; // F
pub const LOAD_MAX: f64 = 10e-12;
pub const PM_MIN: f64 = 30.0; // degrees
pub const PM_MAX: f64 = 80.0;

// COMPENSATION CAPACITOR
const CC_SIDE_MIN: Nm = 2000;
const CC_SIDE_MAX: Nm = 100_000;

// UNIT DEVICES
// Mirrors are built from equal units, because a narrow device does not copy a wide one.
pub const UNIT_CURRENT: f64 = 0.5e-6;
const NMOS_UNIT: (Nm, Nm) = (2000, 8000); // W and L of the NMOS bias unit at UNIT_CURRENT
const PMOS_UNIT: (Nm, Nm) = (1000, 2000);
const TOP_UNIT: (Nm, Nm) = (8000, 8000); // PMOS mirror unit, wide so that it stays near threshold
const BIAS_DIODE: (Nm, Nm) = (420, 4000); // cascode gate diodes, at UNIT_CURRENT
const CASCODE_L: Nm = 500;
const CLAMP: (Nm, Nm) = (4000, 500);
const OUTPUT_L: Nm = 500;
const SINK_L: Nm = 1000; // long enough that the sink copies its diode with 0.1 V on its drain
const SINK_DIODE_W_PER_UA: Nm = 20_000; // NMOS output mirror, per uA of branch current
const SOURCE_W_PER_UA: Nm = 2000; // PMOS output device, per uA of quiescent current
const OUTPUT_FINGER: Nm = 5000;
const INPUT_L: Nm = 1000;
const INPUT_FINGER: Nm = 10_000;

// HAND MODEL
// Rough figures for the parts of the fold node and output that the tables do not give.
const OVERLAP_F_PER_UM: f64 = 0.3e-15;
const JUNCTION_F_PER_UM2: f64 = 1.0e-15;
const JUNCTION_F_PER_UM: f64 = 0.1e-15;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    A1,
    A3,
}

impl Role {
    pub const ALL: [Role; 2] = [Role::A1, Role::A3];

    pub fn name(self) -> &'static str {
        match self {
            Role::A1 => "a1",
            Role::A3 => "a3",
        }
    }

    pub fn parse(text: &str) -> Result<Role> {
        if let Some(role) = Role::ALL.into_iter().find(|r| r.name() == text) {
            return Ok(role);
        }
        match text {
            "a2" | "servo" => bail!("the role {text} is not built yet; the roles are a1 and a3"),
            _ => bail!("'{text}' is not a role; the roles are a1 and a3"),
        }
    }

    /// The folded design of a role; A1 is the composite of `blocks::composite`.
    fn design(self) -> Result<Design> {
        match self {
            Role::A1 => bail!("A1 is the composite amplifier, which blocks::composite sizes"),
            Role::A3 => Ok(Design {
                tail_units: 8,
                branch_units: 1,
                sink_gain: 6,
                cascode_w: 5000,
                offset_limit: 1.0e-3,
                drive: 10e-6,
            }),
        }
    }
}

/// The currents of a role, in units of UNIT_CURRENT, and what it must meet.
#[derive(Clone, Copy, Debug)]
struct Design {
    tail_units: u32,
    branch_units: u32, // each cascode branch at rest
    sink_gain: u32,    // NMOS output device over its diode
    cascode_w: Nm,
    offset_limit: f64, // V, input-referred sigma with the loads' share
    drive: f64,        // A, least output current each way
}

impl Design {
    fn sink_units(&self) -> u32 {
        self.tail_units / 2 + self.branch_units
    }

    fn branch(&self) -> f64 {
        self.branch_units as f64 * UNIT_CURRENT
    }

    fn quiescent(&self) -> f64 {
        let bias = 1 + 2; // the ibias diode and two feeds of one unit
        let stage = self.tail_units + 3 * self.branch_units; // the tail, two branches and the copy
        (bias + stage) as f64 * UNIT_CURRENT + self.sink_gain as f64 * self.branch()
    }

    /// Largest sink current: the fold clamps let the pair steer its whole tail, so the
    /// inverting branch reaches the whole current of its sink.
    fn sink_limit(&self) -> f64 {
        self.sink_gain as f64 * self.sink_units() as f64 * UNIT_CURRENT
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Targets {
    pub gbw: f64,  // Hz, least unity-gain frequency at every corner
    pub load: f64, // F at the output
    pub pm: f64,   // degrees, least phase margin at every corner
}

impl Targets {
    pub fn check(&self) -> Result<()> {
        // a relative slack, so that 10000f is the 10 pF limit and not a rounding step above it
        let within = |value: f64, least: f64, most: f64| {
            value.is_finite() && value >= least * (1.0 - 1e-9) && value <= most * (1.0 + 1e-9)
        };
        for (what, value, least, most, unit) in [
            ("GBW", self.gbw, GBW_MIN, GBW_MAX, "Hz"),
            ("load", self.load, LOAD_MIN, LOAD_MAX, "F"),
        ] {
            ensure!(
                within(value, least, most),
                "the {what} must be {} to {}, not {}",
                format_quantity(least, unit),
                format_quantity(most, unit),
                format_significant(value, unit, 12)
            );
        }
        ensure!(
            within(self.pm, PM_MIN, PM_MAX),
            "the phase margin must be {PM_MIN} to {PM_MAX} degrees, not {}",
            self.pm
        );
        Ok(())
    }
}

/// The figures that the hand model predicts at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub corner: String,
    pub gbw: f64,          // Hz
    pub phase_margin: f64, // degrees
    pub offset_sigma: f64, // V
    pub input_cap: f64,    // F, Cgg of one input device
    pub output_pole: f64,  // Hz
    pub fold_pole: f64,    // Hz
    pub mirror_pole: f64,  // Hz
}

#[derive(Clone, Debug)]
pub struct Amp {
    pub role: Role,
    pub targets: Targets,
    pub input_fingers: u32,
    pub cc: MimCap,
    pub predictions: Vec<Prediction>,
    design: Design,
}

fn um(nm: Nm) -> f64 {
    nm as f64 * 1e-3
}

fn snap(nm: f64) -> Nm {
    ((nm / GRID as f64).floor() as Nm) * GRID
}

/// gm and Cgg of `w` um (total) by `l` um of `device` carrying `current`, at |VDS| = VDD/2, in
/// weak inversion below the tables' density at VGS = 0.
pub(super) fn operating(tables: &CornerTables, device: Device, w: f64, l: f64, current: f64) -> Result<(f64, f64)> {
    let vds = tables.corner.vdd / 2.0;
    let point = tables.table(device).at_density_or_weak(l, current / w, vds)?;
    Ok((point.gm_id * current, point.cgg_w * w))
}

/// Spread of the threshold difference of two devices of `area` um2, in V.
fn pair_spread(a_vt_mv_um: f64, area: f64) -> f64 {
    2f64.sqrt() * a_vt_mv_um * 1e-3 / area.sqrt()
}

impl Amp {
    /// Sizes `role` for `targets` from the tables of every corner, or says which corner and figure
    /// cannot be met.
    pub fn size(role: Role, targets: Targets, corners: &[CornerTables]) -> Result<Amp> {
        targets.check()?;
        ensure!(!corners.is_empty(), "no corners to size for");
        let design = role.design()?;
        ensure!(
            design.sink_limit() >= design.drive,
            "the output of {} sinks at most {}, below its {}",
            role.name(),
            format_quantity(design.sink_limit(), "A"),
            format_quantity(design.drive, "A")
        );
        let typical = corners
            .iter()
            .find(|c| c.corner.name == "tt")
            .context("the tables have no tt corner, at which the offset is sized")?;

        // INPUT PAIR FROM THE OFFSET
        // The loads' share depends on gm_in, which depends on the width, so the width is found
        // by fixed-point steps from a first guess. Where the loads take more than half the
        // variance, the pair is sized to the limit alone and the prediction shows the total above it.
        let a_p = typical.mismatch.a_vt_large(Device::Pfet)?;
        let mut fingers = 50u32;
        for _ in 0..20 {
            let loads = load_spread(&design, typical, fingers)?;
            let area = pair_area(a_p, design.offset_limit, loads);
            let next = (area / (um(INPUT_FINGER) * um(INPUT_L))).ceil() as u32;
            if next == fingers {
                break;
            }
            fingers = next;
        }

        // COMPENSATION FROM THE LOWEST gm
        let input_w = fingers as f64 * um(INPUT_FINGER);
        let input_current = design.tail_units as f64 * UNIT_CURRENT / 2.0;
        let mut gm_least = f64::INFINITY;
        for tables in corners {
            let (gm, _) = operating(tables, Device::Pfet, input_w, um(INPUT_L), input_current)?;
            gm_least = gm_least.min(gm);
        }
        let cc = compensation(gm_least / (2.0 * PI * targets.gbw), targets.gbw)?;

        let mut amp = Amp {
            role,
            targets,
            input_fingers: fingers,
            cc,
            predictions: Vec::new(),
            design,
        };
        for tables in corners {
            let prediction = amp.predict(tables)?;
            amp.predictions.push(prediction);
        }
        let worst = amp.worst();
        check_margin(
            &targets,
            &worst.corner,
            worst.phase_margin,
            worst.gbw,
            worst.output_pole,
        )?;
        Ok(amp)
    }

    fn predict(&self, tables: &CornerTables) -> Result<Prediction> {
        let d = &self.design;
        let input_w = self.input_fingers as f64 * um(INPUT_FINGER);
        let input_current = d.tail_units as f64 * UNIT_CURRENT / 2.0;
        let (gm_in, cgg_in) = operating(tables, Device::Pfet, input_w, um(INPUT_L), input_current)?;

        // output device at rest
        let quiescent = d.sink_gain as f64 * d.branch();
        let (gm_out, _) = operating(tables, Device::Pfet, source_width(d), um(OUTPUT_L), quiescent)?;
        let output_pole = gm_out / (2.0 * PI * self.targets.load);

        // fold node: the input device's drain and overlap, seen through the cascode
        let (gm_cascode, _) = operating(tables, Device::Nfet, um(d.cascode_w), um(CASCODE_L), d.branch())?;
        let input = input_mos(self.input_fingers);
        let terminals = mos::terminals(&input);
        let fold_cap = input_w * OVERLAP_F_PER_UM
            + terminals.drain_area as f64 * 1e-6 * JUNCTION_F_PER_UM2
            + terminals.drain_perimeter as f64 * 1e-3 * JUNCTION_F_PER_UM;
        let fold_pole = gm_cascode / (2.0 * PI * fold_cap);

        let mirror_pole = mirror_pole(d, tables)?;
        // The mirror's pole is left out of the GBW: in the first design, with it, the hand model
        // fell 15% below the open-loop bench and 18% below the loop-gain probe.
        let gbw = gm_in / (2.0 * PI * self.cc.capacitance());

        // Half the signal passes the mirror, so its pole comes with a zero at twice the frequency.
        // The fold node is left out of the margin: the compensation current enters there, and in
        // the first design counting its pole put the margin 30 degrees below the open-loop bench.
        let lag = |pole: f64| (gbw / pole).atan().to_degrees();
        let phase_margin = 90.0 - lag(output_pole) - lag(mirror_pole) + lag(2.0 * mirror_pole);

        Ok(Prediction {
            corner: tables.corner.name.clone(),
            gbw,
            phase_margin,
            offset_sigma: offset_spread(d, tables, self.input_fingers)?,
            input_cap: cgg_in,
            output_pole,
            fold_pole,
            mirror_pole,
        })
    }

    /// The corner of least phase margin; the first of equal ones.
    pub fn worst(&self) -> &Prediction {
        self.predictions
            .iter()
            .min_by(|a, b| a.phase_margin.total_cmp(&b.phase_margin))
            .expect("a sized amplifier has a prediction at every corner")
    }

    pub fn quiescent(&self) -> f64 {
        self.design.quiescent()
    }

    pub fn sink_limit(&self) -> f64 {
        self.design.sink_limit()
    }

    pub fn cell_name(&self) -> String {
        format!("amp_{}", self.role.name())
    }

    /// The schematic. Ports: inp, inn, out, ibias (UNIT_CURRENT into the pin), vdd, vss.
    pub fn build(&self) -> Cell {
        let d = &self.design;
        let mut cell = Cell::new(
            &self.cell_name(),
            "A3, the follower that holds the dump node D at VBIAS",
        );
        let inp = cell.port("inp", Direction::Input, Signal::Analog);
        let inn = cell.port("inn", Direction::Input, Signal::Analog);
        let out = cell.port("out", Direction::Output, Signal::Analog);
        let ibias = cell.port("ibias", Direction::Input, Signal::Analog);
        let vdd = cell.port("vdd", Direction::InOut, Signal::Supply);
        let vss = cell.port("vss", Direction::Ground, Signal::Supply);
        let [vbp, vcn, tail, fold_a, fold_b, gate, a, copy] =
            ["vbp", "vcn", "tail", "fold_a", "fold_b", "mirror", "a", "copy"].map(|n| cell.net(n));

        let nmos_unit = mos_of(MosKind::Nfet, NMOS_UNIT.0, NMOS_UNIT.1, 1);
        let pmos_unit = mos_of(MosKind::Pfet, PMOS_UNIT.0, PMOS_UNIT.1, 1);
        let top_unit = mos_of(MosKind::Pfet, TOP_UNIT.0, TOP_UNIT.1, 1);
        let units = |cell: &mut Cell, name: &str, mos: Mos, count: u32, nets: [NetId; 4]| {
            for k in 0..count {
                cell.add_mos(&format!("{name}{k}"), mos, nets[0], nets[1], nets[2], nets[3]);
            }
        };

        // BIAS
        units(&mut cell, "XBIAS", nmos_unit, 1, [ibias, ibias, vss, vss]);
        units(&mut cell, "XFEEDP", nmos_unit, 1, [vbp, ibias, vss, vss]);
        units(&mut cell, "XBP", pmos_unit, 1, [vbp, vbp, vdd, vdd]);
        units(&mut cell, "XFEEDN", pmos_unit, 1, [vcn, vbp, vdd, vdd]);
        cell.add_mos(
            "XVCN",
            mos_of(MosKind::Nfet, BIAS_DIODE.0, BIAS_DIODE.1, 1),
            vcn,
            vcn,
            vss,
            vss,
        );

        // INPUT STAGE
        // The pair's wells sit at VDD: with them on the common source, the gate-to-well
        // capacitance holds that node still and the inverting side's signal has to pass the mirror.
        units(&mut cell, "XTAIL", pmos_unit, d.tail_units, [tail, vbp, vdd, vdd]);
        let input = input_mos(self.input_fingers);
        cell.add_mos("XINN", input, fold_a, inn, tail, vdd);
        cell.add_mos("XINP", input, fold_b, inp, tail, vdd);
        units(
            &mut cell,
            "XSINKA",
            nmos_unit,
            d.sink_units(),
            [fold_a, ibias, vss, vss],
        );
        units(
            &mut cell,
            "XSINKB",
            nmos_unit,
            d.sink_units(),
            [fold_b, ibias, vss, vss],
        );
        // Diodes on the fold nodes stay off at rest and take the pair's excess once the output
        // side's sink is full, so that the pair can steer its whole tail.
        let clamp = mos_of(MosKind::Nfet, CLAMP.0, CLAMP.1, 1);
        cell.add_mos("XCLAMPA", clamp, fold_a, fold_a, vss, vss);
        cell.add_mos("XCLAMPB", clamp, fold_b, fold_b, vss, vss);
        let ncascode = mos_of(MosKind::Nfet, d.cascode_w, CASCODE_L, 1);
        cell.add_mos("XCASNA", ncascode, gate, vcn, fold_a, vss);
        cell.add_mos("XCASNB", ncascode, a, vcn, fold_b, vss);
        let top_units = d.branch_units;
        units(&mut cell, "XTOPA", top_unit, top_units, [gate, gate, vdd, vdd]);
        units(&mut cell, "XTOPB", top_unit, top_units, [a, gate, vdd, vdd]);

        // OUTPUT STAGE
        let source_w = source_width(d);
        let source_fingers = ((source_w / um(OUTPUT_FINGER)).ceil() as u32).max(1);
        let source = mos_of(
            MosKind::Pfet,
            snap(source_w * 1e3 / source_fingers as f64),
            OUTPUT_L,
            source_fingers,
        );
        cell.add_mos("XSOURCE", source, out, a, vdd, vdd);
        units(&mut cell, "XCOPY", top_unit, top_units, [copy, gate, vdd, vdd]);
        let diode_w = SINK_DIODE_W_PER_UA as f64 * d.branch() * 1e6;
        let diode = mos_of(MosKind::Nfet, snap(diode_w), SINK_L, 1);
        cell.add_mos("XSINKD", diode, copy, copy, vss, vss);
        for k in 0..d.sink_gain {
            cell.add_mos(&format!("XSINK{k}"), diode, out, copy, vss, vss);
        }
        cell.add_mim("XCC", self.cc, fold_b, out);
        cell
    }

    /// The predicted figures as `name = value` lines, one group a corner.
    pub fn figures_text(&self, command: &str, cell: &Cell) -> String {
        let mut text = String::new();
        writeln!(text, "# {command}").unwrap();
        writeln!(
            text,
            "# predicted by the hand model of raisize amp from the device tables"
        )
        .unwrap();
        writeln!(text, "cc_ff = {:.1}", self.cc.capacitance() * 1e15).unwrap();
        writeln!(text, "input_fingers = {}", self.input_fingers).unwrap();
        writeln!(text, "input_area_um2 = {:.1}", self.input_area()).unwrap();
        writeln!(text, "gate_area_um2 = {:.1}", gate_area(cell)).unwrap();
        writeln!(text, "quiescent_ua = {:.2}", self.quiescent() * 1e6).unwrap();
        writeln!(text, "sink_limit_ua = {:.2}", self.sink_limit() * 1e6).unwrap();
        for p in &self.predictions {
            let c = &p.corner;
            writeln!(text, "{c}.gbw_mhz = {:.3}", p.gbw * 1e-6).unwrap();
            writeln!(text, "{c}.phase_margin_deg = {:.1}", p.phase_margin).unwrap();
            writeln!(text, "{c}.offset_sigma_mv = {:.4}", p.offset_sigma * 1e3).unwrap();
            writeln!(text, "{c}.input_cap_ff = {:.1}", p.input_cap * 1e15).unwrap();
            writeln!(text, "{c}.output_pole_mhz = {:.2}", p.output_pole * 1e-6).unwrap();
            writeln!(text, "{c}.fold_pole_mhz = {:.2}", p.fold_pole * 1e-6).unwrap();
            writeln!(text, "{c}.mirror_pole_mhz = {:.2}", p.mirror_pole * 1e-6).unwrap();
        }
        text
    }

    /// One line of the sizes and figures, for the command's report.
    pub fn summary(&self) -> String {
        let worst = self.worst();
        format!(
            "input pair {} x {}/{} um, Cc {:.0} fF, {:.1} uA at rest, least phase margin {:.1} deg at {}",
            self.input_fingers,
            um(INPUT_FINGER),
            um(INPUT_L),
            self.cc.capacitance() * 1e15,
            self.quiescent() * 1e6,
            worst.phase_margin,
            worst.corner
        )
    }

    pub fn input_area(&self) -> f64 {
        self.input_fingers as f64 * um(INPUT_FINGER) * um(INPUT_L)
    }
}

/// Refuses a design whose least phase margin of the hand model, `margin` at `corner` with `gbw`
/// and an output pole at `pole`, is below the asked one.
pub fn check_margin(targets: &Targets, corner: &str, margin: f64, gbw: f64, pole: f64) -> Result<()> {
    ensure!(
        margin >= targets.pm,
        "the phase margin of {} degrees cannot be met at {corner}: the hand model gives {margin:.1} degrees \
         with a GBW of {} into {} (output pole at {})",
        targets.pm,
        format_quantity(gbw, "Hz"),
        format_quantity(targets.load, "F"),
        format_quantity(pole, "Hz")
    );
    Ok(())
}

/// Area in um2 of each input device for an input-referred sigma of `limit` V, from the
/// coefficient `a_vt_mv_um` and the loads' share `loads` in V. Where the loads take more than
/// half the variance, the pair is sized to the limit alone and the total lands above it.
pub fn pair_area(a_vt_mv_um: f64, limit: f64, loads: f64) -> f64 {
    let limit = limit.powi(2);
    let left = if loads.powi(2) <= limit / 2.0 {
        limit - loads.powi(2)
    } else {
        limit
    };
    2.0 * (a_vt_mv_um * 1e-3).powi(2) / left
}

/// The largest square MIM capacitor on the drawing grid that is no larger than `needed` farads,
/// so that the GBW is at least `gbw`, or the reason that no capacitor between the smallest and
/// the largest side gives it.
pub fn compensation(needed: f64, gbw: f64) -> Result<MimCap> {
    let side = snap((needed / MimCap::FARADS_PER_UM2).sqrt() * 1e3);
    let smallest = MimCap {
        w: CC_SIDE_MIN,
        l: CC_SIDE_MIN,
    };
    let largest = MimCap {
        w: CC_SIDE_MAX,
        l: CC_SIDE_MAX,
    };
    ensure!(
        side >= CC_SIDE_MIN,
        "the GBW of {} cannot be met: it needs {} of compensation, below the smallest capacitor of {}",
        format_quantity(gbw, "Hz"),
        format_quantity(needed, "F"),
        format_quantity(smallest.capacitance(), "F")
    );
    ensure!(
        side <= CC_SIDE_MAX,
        "the GBW of {} cannot be met: it needs {} of compensation, above the largest capacitor of {}",
        format_quantity(gbw, "Hz"),
        format_quantity(needed, "F"),
        format_quantity(largest.capacitance(), "F")
    );
    Ok(MimCap { w: side, l: side })
}

/// Gate area of every device of `cell`, in um2.
pub fn gate_area(cell: &Cell) -> f64 {
    cell.devices.iter().map(|d| um(d.mos.total_width()) * um(d.mos.l)).sum()
}

/// Pole of the mirror's gate, which carries the two mirror devices and the copy that drives the
/// sink.
fn mirror_pole(d: &Design, tables: &CornerTables) -> Result<f64> {
    let top_w = d.branch_units as f64 * um(TOP_UNIT.0);
    let (gm_top, cgg_top) = operating(tables, Device::Pfet, top_w, um(TOP_UNIT.1), d.branch())?;
    Ok(gm_top / (2.0 * PI * 3.0 * cgg_top))
}

fn mos_of(kind: MosKind, w: Nm, l: Nm, fingers: u32) -> Mos {
    Mos { kind, w, l, fingers }
}

fn input_mos(fingers: u32) -> Mos {
    mos_of(MosKind::Pfet, INPUT_FINGER, INPUT_L, fingers)
}

fn source_width(d: &Design) -> f64 {
    SOURCE_W_PER_UA as f64 * 1e-3 * d.sink_gain as f64 * d.branch() * 1e6
}

/// Input-referred spread of the loads: the sinks and the mirror, each a pair whose current
/// difference is divided by the input pair's gm.
fn load_spread(d: &Design, tables: &CornerTables, input_fingers: u32) -> Result<f64> {
    let input_w = input_fingers as f64 * um(INPUT_FINGER);
    let input_current = d.tail_units as f64 * UNIT_CURRENT / 2.0;
    let (gm_in, _) = operating(tables, Device::Pfet, input_w, um(INPUT_L), input_current)?;

    let sink_w = d.sink_units() as f64 * um(NMOS_UNIT.0);
    let sink_current = d.sink_units() as f64 * UNIT_CURRENT;
    // The sinks sit near 0.1 V on their drains, below saturation at this length.
    let sink_point = tables
        .table(Device::Nfet)
        .at_density(um(NMOS_UNIT.1), sink_current / sink_w, VDS_LOW)?;
    let gm_sink = sink_point.gm_id * sink_current;
    let sink = gm_sink / gm_in * pair_spread(tables.mismatch.a_vt_large(Device::Nfet)?, sink_w * um(NMOS_UNIT.1));

    let top_w = d.branch_units as f64 * um(TOP_UNIT.0);
    let (gm_top, _) = operating(tables, Device::Pfet, top_w, um(TOP_UNIT.1), d.branch())?;
    let top = gm_top / gm_in * pair_spread(tables.mismatch.a_vt_large(Device::Pfet)?, top_w * um(TOP_UNIT.1));
    Ok((sink.powi(2) + top.powi(2)).sqrt())
}

fn offset_spread(d: &Design, tables: &CornerTables, input_fingers: u32) -> Result<f64> {
    let area = input_fingers as f64 * um(INPUT_FINGER) * um(INPUT_L);
    let input = pair_spread(tables.mismatch.a_vt_large(Device::Pfet)?, area);
    let loads = load_spread(d, tables, input_fingers)?;
    Ok((input.powi(2) + loads.powi(2)).sqrt())
}
