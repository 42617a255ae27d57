//! A1 as an offset-stabilised composite: a fast main amplifier with a small input pair, and a
//! slow auxiliary amplifier with a large pair that reads X through a filter and nulls the main
//! amplifier's offset.
//!
//! The main amplifier's PMOS pair folds into NMOS sinks and cascodes. A fast PMOS mirror turns the
//! inverting side's branch into node A, which drives the PMOS output device, and a copy of the
//! mirror's current drives the NMOS output device through its diode (push-pull). A sink booster
//! on node A feeds that diode more once the source device turns off, and a diode on the output
//! side's fold node, with a device on its gate, sinks a multiple of the pair's excess from Y. The
//! Miller capacitor sits in series with a resistor that moves its zero onto the output pole.
//!
//! The auxiliary amplifier is a PMOS pair with NMOS loads and a second stage, with a Miller
//! capacitor across the second stage, so that it integrates X_F against VBIAS. Its output drives
//! a PMOS nulling pair on the main amplifier's fold nodes.

use std::f64::consts::{PI, SQRT_2};
use std::fmt::Write as _;

use anyhow::{bail, ensure, Context, Result};

use super::amp::{check_margin, compensation, gate_area, operating, Targets};
use crate::circuit::{Cell, Direction, MimCap, Mos, MosKind, NetId, Resistor, ResistorKind, Signal};
use crate::layout::mos::terminals;
use crate::pdk::Nm;
use crate::sizing::tables::{CornerTables, Device, VDS_LOW};

// LIMITS OF THE COMMAND
pub const MAIN_AREA: f64 = 15.0; // um2, each device of the main pair
pub const MAIN_AREA_MIN: f64 = 5.0;
pub const MAIN_AREA_MAX: f64 = 100.0;

// UNITS AND CURRENTS
const UNIT_CURRENT: f64 = 0.5e-6;
const NMOS_UNIT: (Nm, Nm) = (2000, 8000);
const PMOS_UNIT: (Nm, Nm) = (1000, 2000);
const TAIL_UNITS: u32 = 15;
const SINK_UNITS: u32 = 13; // each fold node
const NULL_UNITS: u32 = 6;
const SINK_GAIN: u32 = 6; // NMOS output devices on their diode

// MAIN AMPLIFIER
const MAIN_FINGER: (Nm, Nm) = (5000, 500);
const CASCODE: (Nm, Nm) = (4000, 500);
const CASCODE_DIODE: (Nm, Nm) = (420, 8000);
const FOLD_DIODE: (Nm, Nm) = (1000, 500);
const BOOST: (Nm, Nm, u32) = (4000, 500, 4); // on the output side's fold diode
const MIRROR: (Nm, Nm) = (1000, 500);
const SINK: (Nm, Nm) = (2000, 350);
const SOURCE: (Nm, Nm, u32) = (5000, 350, 8);
const CLAMP: (Nm, Nm) = (2000, 1000); // from Y to X
const SENSE: (Nm, Nm, u32) = (5000, 350, 2); // fingers of the source device, on node A
const LIFT: (Nm, Nm) = (1000, 500); // PMOS diode and its copies into the sink's diode
const LIFT_GAIN: u32 = 16;

// NULLING PAIR AND AUXILIARY AMPLIFIER
const NULL_PAIR: (Nm, Nm, u32) = (4000, 1000, 2);
const AUX_FINGER: (Nm, Nm) = (10_000, 8000);
// Long loads, so that their gates sit high enough to keep the second stage out of the linear
// region at ss_hot; a finger has the pair's area.
const LOAD_FINGER: (Nm, Nm) = (4000, 20_000);
const AUX_TAIL: (Nm, Nm) = (420, 20_000);
const AUX_SIGMA: f64 = 0.45e-3; // V, the offset budget's Vos1 with the loads
const AUX_MILLER: (Nm, Nm) = (77_460, 77_460); // 12 pF, above the aux in the layout
const FILTER_OHMS: f64 = 300e3;

// HAND MODEL
// Rough figures for the fold node, which the tables do not give.
const OVERLAP_F_PER_UM: f64 = 0.3e-15;
const JUNCTION_F_PER_UM2: f64 = 1.0e-15;
const JUNCTION_F_PER_UM: f64 = 0.1e-15;

#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub corner: String,
    pub gbw: f64,           // Hz, gm of the main pair over the Miller capacitor
    pub p2: f64,            // Hz, output pole
    pub zero: f64,          // Hz, of the Miller capacitor with its resistor
    pub mirror_pole: f64,   // Hz
    pub fold_pole: f64,     // Hz
    pub phase_margin: f64,  // degrees
    pub input_cap: f64,     // F, Cgg of one main input device
    pub main_sigma: f64,    // V, the main amplifier's offset with its loads
    pub null_range: f64,    // V, either way
    pub offset_sigma: f64,  // V, the composite's, which is the aux's with its loads
    pub aux_crossover: f64, // Hz, of the aux loop
}

#[derive(Clone, Debug)]
pub struct Composite {
    pub targets: Targets,
    pub main_fingers: u32,
    pub cc: MimCap,
    pub rz: Resistor,
    pub filter: Resistor,
    pub aux_fingers: u32,
    pub load_fingers: u32,
    pub predictions: Vec<Prediction>,
}

fn um(nm: Nm) -> f64 {
    nm as f64 * 1e-3
}

fn mos(kind: MosKind, (w, l): (Nm, Nm), fingers: u32) -> Mos {
    Mos { kind, w, l, fingers }
}

/// Offset of a pair of devices of `area` um2 each from the coefficient `a_vt` in mV um, in V.
fn pair_sigma(a_vt: f64, area: f64) -> f64 {
    SQRT_2 * a_vt * 1e-3 / area.sqrt()
}

impl Composite {
    pub fn check_main_area(area: f64) -> Result<()> {
        ensure!(
            area.is_finite() && area >= MAIN_AREA_MIN * (1.0 - 1e-9) && area <= MAIN_AREA_MAX * (1.0 + 1e-9),
            "the main pair's area must be {MAIN_AREA_MIN} um2 to {MAIN_AREA_MAX} um2 a device, not {} um2",
            if (1e-3..1e6).contains(&area.abs()) {
                crate::units::trimmed(area, 3)
            } else {
                format!("{area:.3e}")
            }
        );
        Ok(())
    }

    /// Sizes the composite for `targets` with main input devices of about `main_area` um2, or says
    /// which corner and figure cannot be met.
    pub fn size(targets: Targets, main_area: f64, corners: &[CornerTables]) -> Result<Composite> {
        targets.check()?;
        Self::check_main_area(main_area)?;
        ensure!(!corners.is_empty(), "no corners to size for");
        let typical = corners
            .iter()
            .find(|c| c.corner.name == "tt")
            .context("the tables have no tt corner, at which the offset is sized")?;
        let finger_area = um(MAIN_FINGER.0) * um(MAIN_FINGER.1);
        let main_fingers = ((main_area / finger_area).round() as u32).max(1);

        // MILLER CAPACITOR FROM THE LOWEST gm
        let mut gm_least = f64::INFINITY;
        for tables in corners {
            gm_least = gm_least.min(main_gm(tables, main_fingers)?);
        }
        let cc = compensation(gm_least / (2.0 * PI * targets.gbw), targets.gbw)?;

        // NULLING RESISTOR
        // Its zero sits on the output pole where that is lowest, and below it at the other corners,
        // where it adds phase lead.
        let mut gm_out = f64::INFINITY;
        for tables in corners {
            gm_out = gm_out.min(output_gm(tables)?);
        }
        let rz_ohms = (1.0 + targets.load / cc.capacitance()) / gm_out;
        let rz = Resistor::of(ResistorKind::High, rz_ohms);

        // AUXILIARY PAIR AND LOADS
        // The loads sit in weak inversion as the pair does, so they take a share of the offset
        // near the pair's. The split that needs the least area gives each a share in proportion
        // to its coefficient.
        let a = SQRT_2 * typical.mismatch.a_vt_large(Device::Pfet)?;
        let ratio = aux_ratio(typical)?;
        let b = ratio * SQRT_2 * typical.mismatch.a_vt_large(Device::Nfet)?;
        let variance = (AUX_SIGMA * 1e3).powi(2);
        let aux_area = a * (a + b) / variance;
        let load_area = b * (a + b) / variance;
        let finger = um(AUX_FINGER.0) * um(AUX_FINGER.1);
        let load_finger = um(LOAD_FINGER.0) * um(LOAD_FINGER.1);

        let mut composite = Composite {
            targets,
            main_fingers,
            cc,
            rz,
            filter: Resistor::of(ResistorKind::ExtraHigh, FILTER_OHMS),
            aux_fingers: (aux_area / finger).ceil() as u32,
            load_fingers: (load_area / load_finger).ceil() as u32,
            predictions: Vec::new(),
        };
        for tables in corners {
            let prediction = composite.predict(tables)?;
            composite.predictions.push(prediction);
        }

        let worst = composite.worst();
        check_margin(&targets, &worst.corner, worst.phase_margin, worst.gbw, worst.p2)?;
        if let Some(short) = composite
            .predictions
            .iter()
            .filter(|p| p.null_range < 5.0 * p.main_sigma)
            .min_by(|x, y| (x.null_range / x.main_sigma).total_cmp(&(y.null_range / y.main_sigma)))
        {
            bail!(
                "the nulling range of +/-{:.1} mV at {} is below five sigma of the main amplifier's \
                 offset ({:.1} mV); the main pair of {} um2 a device needs more area",
                short.null_range * 1e3,
                short.corner,
                5.0 * short.main_sigma * 1e3,
                crate::units::trimmed(composite.main_area(), 3)
            );
        }
        Ok(composite)
    }

    fn predict(&self, tables: &CornerTables) -> Result<Prediction> {
        let gm1 = main_gm(tables, self.main_fingers)?;
        let gbw = gm1 / (2.0 * PI * self.cc.capacitance());
        let gm_out = output_gm(tables)?;
        let p2 = gm_out / (2.0 * PI * self.targets.load);
        let rz = self.rz.resistance();
        let zero = 1.0 / (2.0 * PI * self.cc.capacitance() * (rz - 1.0 / gm_out));

        // mirror gate: the diode, its mirror and the copy
        let top = mirror_current();
        let (top_gm, top_cgg) = operating(tables, Device::Pfet, um(MIRROR.0), um(MIRROR.1), top)?;
        let mirror_pole = top_gm / (2.0 * PI * 3.0 * top_cgg);

        // fold node: the drains of the main pair, its sinks and the nulling pair, seen through
        // the cascode
        let (cascode_gm, _) = operating(tables, Device::Nfet, um(CASCODE.0), um(CASCODE.1), top)?;
        let fold_pole = cascode_gm / (2.0 * PI * self.fold_cap());

        // Half the signal passes the mirror, so its pole comes with a zero at twice its frequency.
        let lag = |pole: f64| (gbw / pole).atan().to_degrees();
        let phase_margin = 90.0 - lag(p2) + lag(zero) - lag(fold_pole) - lag(mirror_pole) + lag(2.0 * mirror_pole);

        let main_w = self.main_fingers as f64 * um(MAIN_FINGER.0);
        let (_, input_cap) = operating(tables, Device::Pfet, main_w, um(MAIN_FINGER.1), tail_current() / 2.0)?;

        // MAIN OFFSET AND NULLING RANGE
        let mismatch = &tables.mismatch;
        let main_area = main_w * um(MAIN_FINGER.1);
        let pair = pair_sigma(mismatch.a_vt(Device::Pfet)?, main_area);
        let mirror = top_gm / gm1 * pair_sigma(mismatch.a_vt(Device::Pfet)?, um(MIRROR.0) * um(MIRROR.1));
        let sink_current = SINK_UNITS as f64 * UNIT_CURRENT;
        let sink_w = SINK_UNITS as f64 * um(NMOS_UNIT.0);
        // The sinks sit near 0.1 V on their drains.
        let sink_point = tables
            .table(Device::Nfet)
            .at_density(um(NMOS_UNIT.1), sink_current / sink_w, VDS_LOW)?;
        let sinks = sink_point.gm_id * sink_current / gm1
            * pair_sigma(mismatch.a_vt_large(Device::Nfet)?, sink_w * um(NMOS_UNIT.1));
        let main_sigma = (pair.powi(2) + mirror.powi(2) + sinks.powi(2)).sqrt();
        let null_current = NULL_UNITS as f64 * UNIT_CURRENT;
        let null_range = null_current / gm1;

        // AUXILIARY OFFSET AND LOOP
        let ratio = aux_ratio(tables)?;
        let aux = pair_sigma(mismatch.a_vt_large(Device::Pfet)?, self.aux_area());
        let loads = ratio * pair_sigma(mismatch.a_vt_large(Device::Nfet)?, self.load_area());
        let offset_sigma = (aux.powi(2) + loads.powi(2)).sqrt();
        let aux_w = self.aux_fingers as f64 * um(AUX_FINGER.0);
        let (aux_gm, _) = operating(tables, Device::Pfet, aux_w, um(AUX_FINGER.1), aux_current() / 2.0)?;
        let null_w = NULL_PAIR.2 as f64 * um(NULL_PAIR.0);
        let (null_gm, _) = operating(tables, Device::Pfet, null_w, um(NULL_PAIR.1), null_current / 2.0)?;
        let miller = MimCap {
            w: AUX_MILLER.0,
            l: AUX_MILLER.1,
        };
        let aux_crossover = aux_gm * (null_gm / gm1) / (2.0 * PI * miller.capacitance());

        Ok(Prediction {
            corner: tables.corner.name.clone(),
            gbw,
            p2,
            zero,
            mirror_pole,
            fold_pole,
            phase_margin,
            input_cap,
            main_sigma,
            null_range,
            offset_sigma,
            aux_crossover,
        })
    }

    /// Drain junctions and overlaps on a fold node.
    fn fold_cap(&self) -> f64 {
        let drains = [
            (mos(MosKind::Pfet, MAIN_FINGER, self.main_fingers), 1),
            (mos(MosKind::Nfet, NMOS_UNIT, 1), SINK_UNITS),
            (mos(MosKind::Pfet, (NULL_PAIR.0, NULL_PAIR.1), NULL_PAIR.2), 1),
            (mos(MosKind::Nfet, FOLD_DIODE, 1), 1),
            (mos(MosKind::Nfet, CASCODE, 1), 1),
        ];
        drains
            .iter()
            .map(|(device, count)| {
                let terminals = terminals(device);
                let each = um(device.total_width()) * OVERLAP_F_PER_UM
                    + terminals.drain_area as f64 * 1e-6 * JUNCTION_F_PER_UM2
                    + um(terminals.drain_perimeter) * JUNCTION_F_PER_UM;
                each * *count as f64
            })
            .sum()
    }

    /// The corner of least phase margin; the first of equal ones.
    pub fn worst(&self) -> &Prediction {
        self.predictions
            .iter()
            .min_by(|a, b| a.phase_margin.total_cmp(&b.phase_margin))
            .expect("a sized composite has a prediction at every corner")
    }

    pub fn quiescent(&self) -> f64 {
        let bias = 3.0 * UNIT_CURRENT; // the ibias diode and two feeds
        let main = tail_current() + NULL_UNITS as f64 * UNIT_CURRENT + 3.0 * mirror_current();
        let output = SINK_GAIN as f64 * mirror_current();
        let sense = UNIT_CURRENT; // the booster's unit, which the sense device fills at rest
        bias + main + output + sense + 2.0 * aux_current()
    }

    /// Largest sink current of the mirror path, with the inverting branch at its whole sink.
    pub fn sink_limit(&self) -> f64 {
        SINK_GAIN as f64 * SINK_UNITS as f64 * UNIT_CURRENT
    }

    /// One line of the sizes and figures, for the command's report.
    pub fn summary(&self) -> String {
        let worst = self.worst();
        format!(
            "main pair {} x {}/{} um, aux pair {} x {}/{} um on loads {} x {}/{} um, Cc {:.0} fF, \
             {:.1} uA at rest, least phase margin {:.1} deg at {}",
            self.main_fingers,
            um(MAIN_FINGER.0),
            um(MAIN_FINGER.1),
            self.aux_fingers,
            um(AUX_FINGER.0),
            um(AUX_FINGER.1),
            self.load_fingers,
            um(LOAD_FINGER.0),
            um(LOAD_FINGER.1),
            self.cc.capacitance() * 1e15,
            self.quiescent() * 1e6,
            worst.phase_margin,
            worst.corner
        )
    }

    pub fn main_area(&self) -> f64 {
        self.main_fingers as f64 * um(MAIN_FINGER.0) * um(MAIN_FINGER.1)
    }

    pub fn aux_area(&self) -> f64 {
        self.aux_fingers as f64 * um(AUX_FINGER.0) * um(AUX_FINGER.1)
    }

    pub fn load_area(&self) -> f64 {
        self.load_fingers as f64 * um(LOAD_FINGER.0) * um(LOAD_FINGER.1)
    }

    /// The schematic. Ports: inp (VBIAS), inn (X), xf (X_F), out (Y), ibias (UNIT_CURRENT into
    /// the pin), vdd, vss.
    pub fn build(&self) -> Cell {
        let mut cell = Cell::new(
            "amp_a1",
            "A1, the composite that holds the summing node X at VBIAS through M3",
        );
        let inp = cell.port("inp", Direction::Input, Signal::Analog);
        let inn = cell.port("inn", Direction::Input, Signal::Analog);
        let xf = cell.port("xf", Direction::Output, Signal::Analog);
        let out = cell.port("out", Direction::Output, Signal::Analog);
        let ibias = cell.port("ibias", Direction::Input, Signal::Analog);
        let vdd = cell.port("vdd", Direction::InOut, Signal::Supply);
        let vss = cell.port("vss", Direction::Ground, Signal::Supply);
        let [vbp, vcn, tail, fold_a, fold_b, mirror, a, zc, copy] =
            ["vbp", "vcn", "tail", "fold_a", "fold_b", "mirror", "a", "zc", "copy"].map(|n| cell.net(n));
        let [tailn, tailx, auxd, auxo, auxo2, feed2] =
            ["tailn", "tailx", "auxd", "auxo", "auxo2", "feed2"].map(|n| cell.net(n));

        let nmos_unit = mos(MosKind::Nfet, NMOS_UNIT, 1);
        let pmos_unit = mos(MosKind::Pfet, PMOS_UNIT, 1);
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
        cell.add_mos("XVCN", mos(MosKind::Nfet, CASCODE_DIODE, 1), vcn, vcn, vss, vss);

        // MAIN INPUT STAGE
        units(&mut cell, "XTAIL", pmos_unit, TAIL_UNITS, [tail, vbp, vdd, vdd]);
        let input = mos(MosKind::Pfet, MAIN_FINGER, self.main_fingers);
        cell.add_mos("XINN", input, fold_a, inn, tail, vdd);
        cell.add_mos("XINP", input, fold_b, inp, tail, vdd);
        units(&mut cell, "XSINKA", nmos_unit, SINK_UNITS, [fold_a, ibias, vss, vss]);
        units(&mut cell, "XSINKB", nmos_unit, SINK_UNITS, [fold_b, ibias, vss, vss]);
        let fold_diode = mos(MosKind::Nfet, FOLD_DIODE, 1);
        cell.add_mos("XFOLDA", fold_diode, fold_a, fold_a, vss, vss);
        cell.add_mos("XFOLDB", fold_diode, fold_b, fold_b, vss, vss);
        let cascode = mos(MosKind::Nfet, CASCODE, 1);
        cell.add_mos("XCASA", cascode, mirror, vcn, fold_a, vss);
        cell.add_mos("XCASB", cascode, a, vcn, fold_b, vss);
        let top = mos(MosKind::Pfet, MIRROR, 1);
        cell.add_mos("XTOPA", top, mirror, mirror, vdd, vdd);
        cell.add_mos("XTOPB", top, a, mirror, vdd, vdd);

        // OUTPUT STAGE
        cell.add_mos(
            "XSOURCE",
            mos(MosKind::Pfet, (SOURCE.0, SOURCE.1), SOURCE.2),
            out,
            a,
            vdd,
            vdd,
        );
        cell.add_mos("XCOPY", top, copy, mirror, vdd, vdd);
        let sink = mos(MosKind::Nfet, SINK, 1);
        cell.add_mos("XSINKD", sink, copy, copy, vss, vss);
        units(&mut cell, "XSINK", sink, SINK_GAIN, [out, copy, vss, vss]);
        cell.add_mos(
            "XBOOST",
            mos(MosKind::Nfet, (BOOST.0, BOOST.1), BOOST.2),
            out,
            fold_b,
            vss,
            vss,
        );

        // SINK BOOSTER
        // Two fingers of the source device sense node A against one NMOS unit. Once the source
        // falls below about a third of its rest current, the unit's deficit flows in a PMOS diode whose
        // copies feed the sink's diode, so the sink follows node A with its gain and not only the
        // mirror's current.
        let sense = cell.net("sense");
        cell.add_mos(
            "XSENSE",
            mos(MosKind::Pfet, (SENSE.0, SENSE.1), SENSE.2),
            sense,
            a,
            vdd,
            vdd,
        );
        units(&mut cell, "XSENSEB", nmos_unit, 1, [sense, ibias, vss, vss]);
        let lift_unit = mos(MosKind::Pfet, LIFT, 1);
        cell.add_mos("XLIFTD", lift_unit, sense, sense, vdd, vdd);
        units(&mut cell, "XLIFT", lift_unit, LIFT_GAIN, [copy, sense, vdd, vdd]);
        cell.add_resistor("XRZ", self.rz, a, zc, vss);
        cell.add_mim("XCC", self.cc, zc, out);
        cell.add_mos("XCLAMP", mos(MosKind::Nfet, CLAMP, 1), out, out, inn, vss);

        // NULLING PAIR
        // Its own well on its common source keeps its tail out of the linear region at sf_cold.
        units(&mut cell, "XTAILN", pmos_unit, NULL_UNITS, [tailn, vbp, vdd, vdd]);
        let null = mos(MosKind::Pfet, (NULL_PAIR.0, NULL_PAIR.1), NULL_PAIR.2);
        cell.add_mos("XNULA", null, fold_a, auxd, tailn, tailn);
        cell.add_mos("XNULB", null, fold_b, auxo2, tailn, tailn);

        // AUXILIARY AMPLIFIER
        cell.add_resistor("XRF", self.filter, inn, xf, vss);
        let aux_tail = mos(MosKind::Pfet, AUX_TAIL, 1);
        cell.add_mos("XTAILX", aux_tail, tailx, vbp, vdd, vdd);
        let aux = mos(MosKind::Pfet, AUX_FINGER, self.aux_fingers);
        cell.add_mos("XAUXP", aux, auxd, xf, tailx, vdd);
        cell.add_mos("XAUXN", aux, auxo, inp, tailx, vdd);
        let load = mos(MosKind::Nfet, LOAD_FINGER, self.load_fingers);
        cell.add_mos("XLOADD", load, auxd, auxd, vss, vss);
        cell.add_mos("XLOADO", load, auxo, auxd, vss, vss);
        // The second stage copies a load at half the tail's current, so it balances with auxo on
        // auxd and adds no offset of its own.
        cell.add_mos("XSTAGE", load, auxo2, auxo, vss, vss);
        cell.add_mos("XFEEDA", aux_tail, feed2, vbp, vdd, vdd);
        cell.add_mos("XFEEDB", aux_tail, auxo2, vbp, feed2, vdd);
        let miller = MimCap {
            w: AUX_MILLER.0,
            l: AUX_MILLER.1,
        };
        cell.add_mim("XCM", miller, auxo2, auxo);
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
        writeln!(text, "rz_kohm = {:.2}", self.rz.resistance() * 1e-3).unwrap();
        writeln!(text, "filter_kohm = {:.1}", self.filter.resistance() * 1e-3).unwrap();
        writeln!(text, "input_fingers = {}", self.main_fingers).unwrap();
        writeln!(text, "input_area_um2 = {:.1}", self.main_area()).unwrap();
        writeln!(text, "aux_area_um2 = {:.1}", self.aux_area()).unwrap();
        writeln!(text, "aux_load_area_um2 = {:.1}", self.load_area()).unwrap();
        writeln!(text, "gate_area_um2 = {:.1}", gate_area(cell)).unwrap();
        writeln!(text, "quiescent_ua = {:.2}", self.quiescent() * 1e6).unwrap();
        writeln!(text, "sink_limit_ua = {:.2}", self.sink_limit() * 1e6).unwrap();
        for p in &self.predictions {
            let c = &p.corner;
            writeln!(text, "{c}.gbw_mhz = {:.3}", p.gbw * 1e-6).unwrap();
            writeln!(text, "{c}.phase_margin_deg = {:.1}", p.phase_margin).unwrap();
            writeln!(text, "{c}.p2_mhz = {:.2}", p.p2 * 1e-6).unwrap();
            writeln!(text, "{c}.zero_mhz = {:.2}", p.zero * 1e-6).unwrap();
            writeln!(text, "{c}.mirror_pole_mhz = {:.2}", p.mirror_pole * 1e-6).unwrap();
            writeln!(text, "{c}.fold_pole_mhz = {:.2}", p.fold_pole * 1e-6).unwrap();
            writeln!(text, "{c}.input_cap_ff = {:.1}", p.input_cap * 1e15).unwrap();
            writeln!(text, "{c}.offset_sigma_mv = {:.4}", p.offset_sigma * 1e3).unwrap();
            writeln!(text, "{c}.main_sigma_mv = {:.3}", p.main_sigma * 1e3).unwrap();
            writeln!(text, "{c}.null_range_mv = {:.2}", p.null_range * 1e3).unwrap();
            writeln!(text, "{c}.aux_crossover_khz = {:.2}", p.aux_crossover * 1e-3).unwrap();
        }
        text
    }
}

fn tail_current() -> f64 {
    TAIL_UNITS as f64 * UNIT_CURRENT
}

/// Each mirror branch at rest: the fold sink less half the tail and half the nulling pair.
fn mirror_current() -> f64 {
    (SINK_UNITS as f64 - TAIL_UNITS as f64 / 2.0 - NULL_UNITS as f64 / 2.0) * UNIT_CURRENT
}

/// The aux tail, a narrow long copy of the PMOS bias unit, by its W/L.
fn aux_current() -> f64 {
    let unit = um(PMOS_UNIT.0) / um(PMOS_UNIT.1);
    let tail = um(AUX_TAIL.0) / um(AUX_TAIL.1);
    UNIT_CURRENT * tail / unit
}

fn main_gm(tables: &CornerTables, fingers: u32) -> Result<f64> {
    let w = fingers as f64 * um(MAIN_FINGER.0);
    Ok(operating(tables, Device::Pfet, w, um(MAIN_FINGER.1), tail_current() / 2.0)?.0)
}

/// Both output devices at rest; the NMOS one through the mirror path.
fn output_gm(tables: &CornerTables) -> Result<f64> {
    let current = SINK_GAIN as f64 * mirror_current();
    let source_w = SOURCE.2 as f64 * um(SOURCE.0);
    let (source, _) = operating(tables, Device::Pfet, source_w, um(SOURCE.1), current)?;
    let sink_w = SINK_GAIN as f64 * um(SINK.0);
    let (sink, _) = operating(tables, Device::Nfet, sink_w, um(SINK.1), current)?;
    Ok(source + sink)
}

/// gm of the aux loads over gm of the aux pair at the same current. Both sit in weak inversion,
/// where gm/ID hardly depends on the size, so the ratio is read at one pair finger each and at
/// the pair's length, the longest that the tables hold.
fn aux_ratio(tables: &CornerTables) -> Result<f64> {
    let (w, l, current) = (um(AUX_FINGER.0), um(AUX_FINGER.1), aux_current() / 2.0);
    let (pair, _) = operating(tables, Device::Pfet, w, l, current)?;
    let (load, _) = operating(tables, Device::Nfet, w, l, current)?;
    Ok(load / pair)
}
