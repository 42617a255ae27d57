//! The epsilon study: the A1 loop alone under a sine, against equation (10).

use std::fmt::Write as _;
use std::fs;
use std::path::PathBuf;

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::wave::{opening_error, ramp_trips, Edge, Wave};
use crate::limits::{self, Corner};
use crate::model;
use crate::ngspice::{self, Job, Kit, Measures};
use crate::plot::{Plot, Series};

// STUDY
pub const XI: f64 = 1.2;
pub const ALPHA: f64 = 1.0;
pub const IREF: f64 = 10e-6;
pub const FREQUENCIES: [f64; 8] = [100e3, 200e3, 500e3, 1e6, 1.5e6, 2e6, 3e6, 5e6];
pub const VBIAS_SHIFT: f64 = 0.04; // the fourth plan's VBIAS, above the stack of the day
pub const AGREEMENT: f64 = 0.25; // measured against equation (10), where epsilon passes 1%
pub const HOLD_LIMIT: f64 = 5e-3; // X off VBIAS at a sine peak that counts as X lost
pub const A1_CORNERS: [&str; 3] = ["tt", "ss_hot", "fs_cold"];

/// The main amplifier that fits A1's current, from the feasibility study of the fourth plan:
/// corner, unity-gain frequency and second pole.
pub const INTEGRATORS: [(&str, f64, f64); 2] = [("ss_hot", 29e6, 75e6), ("tt", 36e6, 97e6)];

const WAVE: &str = "wave.txt";
const OUTPUT: &str = "v(q)";
const INPUT: &str = "i(vsense)";
const SAMPLES_PER_PERIOD: f64 = 5000.0;

/// What stands in A1's place.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Loop {
    /// The A1 that `raisize amp` wrote, with its predicted GBW at the corner.
    Day {
        gbw: f64,
    },
    Integrator {
        gbw: f64,
        p2: f64,
    },
}

impl Loop {
    pub fn name(&self) -> &'static str {
        match self {
            Loop::Day { .. } => "a1",
            Loop::Integrator { .. } => "integrator",
        }
    }

    pub fn gbw(&self) -> f64 {
        match *self {
            Loop::Day { gbw } | Loop::Integrator { gbw, .. } => gbw,
        }
    }

    /// The instance lines of A1 between vbias, x and `out`. The composite's filter end xf is on
    /// a net of its own, with a 1 TOhm leak, because the filter's model allows a false operating
    /// point with xf far above the rails (seen at sf_cold in the range bench).
    fn instance(&self, out: &str) -> String {
        match *self {
            Loop::Day { .. } => {
                format!("Ibias vdd bias 0.5u\nxamp vbias x xf {out} bias vdd 0 amp_a1\nRleak xf 0 1t\n")
            }
            Loop::Integrator { gbw, p2 } => format!("xamp vbias x {out} vdd integrator gbw={gbw:e} p2={p2:e}\n"),
        }
    }
}

#[derive(Clone, Debug)]
pub struct Divider {
    pub label: String,
    pub netlist: PathBuf,
}

#[derive(Clone, Debug)]
pub struct Options {
    pub limits: PathBuf,
    pub amp: PathBuf,
    pub benches: PathBuf,
    pub dividers: Vec<Divider>,
    pub out: PathBuf,
    pub jobs: Option<usize>,
}

/// One loop, divider and corner.
#[derive(Clone, Debug)]
pub struct Case {
    pub kind: Loop,
    pub divider: usize,
    pub corner: Corner,
}

/// The operating point that a corner's runs share.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vbias: f64,
    pub m3_gate: f64,
    pub r3: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Probe {
    pub crossover: f64,
    pub phase_margin: f64,
    pub gbw: f64,
}

/// The capacitance at X part by part, at 1 MHz and 30 MHz (A1 of the day only).
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitance {
    pub parts: Vec<(String, f64, f64)>,
}

/// One frequency of one case: each edge's opening error in %, or why it was refused.
#[derive(Clone, Debug)]
pub struct Point {
    pub frequency: f64,
    pub rising: Result<f64, String>,
    pub falling: Result<f64, String>,
    pub peaks: Option<Peaks>,
}

/// Y and X - VBIAS at the sine's negative and positive peaks.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Peaks {
    pub y_low_input: f64,
    pub x_low_input: f64,
    pub y_high_input: f64,
    pub x_high_input: f64,
}

impl Peaks {
    /// Whether A1 held X within HOLD_LIMIT of VBIAS at both peaks.
    pub fn held(&self) -> bool {
        self.x_low_input.abs() <= HOLD_LIMIT && self.x_high_input.abs() <= HOLD_LIMIT
    }
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub case: Case,
    pub bias: Bias,
    pub probe: Probe,
    pub trips: Result<(f64, f64), String>,
    pub capacitance: Option<Capacitance>,
    pub points: Vec<Point>,
}

impl Point {
    /// The larger opening error of the two edges, when both were measured.
    pub fn worst(&self) -> Option<f64> {
        match (&self.rising, &self.falling) {
            (Ok(rising), Ok(falling)) => Some(rising.max(*falling)),
            _ => None,
        }
    }
}

// CASES
pub fn cases(corners: &[Corner], predicted: &str, dividers: usize) -> Result<Vec<Case>> {
    let find = |name: &str| {
        corners
            .iter()
            .find(|c| c.name == name)
            .cloned()
            .ok_or_else(|| anyhow!("the limits file has no corner {name}"))
    };
    let mut cases = Vec::new();
    for divider in 0..dividers {
        for name in A1_CORNERS {
            let gbw = predicted_gbw(predicted, name)?;
            cases.push(Case {
                kind: Loop::Day { gbw },
                divider,
                corner: find(name)?,
            });
        }
        for (name, gbw, p2) in INTEGRATORS {
            cases.push(Case {
                kind: Loop::Integrator { gbw, p2 },
                divider,
                corner: find(name)?,
            });
        }
    }
    Ok(cases)
}

/// A1's predicted GBW at `corner` from the text of amp_a1.predicted, in Hz.
pub fn predicted_gbw(text: &str, corner: &str) -> Result<f64> {
    let key = format!("{corner}.gbw_mhz");
    let values: Vec<&str> = text
        .lines()
        .filter_map(|line| {
            let (name, value) = line.split_once('=')?;
            (name.trim() == key).then_some(value.trim())
        })
        .collect();
    match values.as_slice() {
        [value] => match value.parse::<f64>() {
            Ok(mhz) if mhz.is_finite() && mhz > 0.0 => Ok(mhz * 1e6),
            _ => bail!("amp_a1.predicted: {key} = {value} is not a positive number"),
        },
        [] => bail!("amp_a1.predicted has no {key}"),
        _ => bail!("amp_a1.predicted gives {key} {} times", values.len()),
    }
}

// DECKS
struct Decks<'a> {
    kit: &'a Kit,
    options: &'a Options,
}

impl Decks<'_> {
    fn bench(&self, name: &str) -> String {
        self.options.benches.join(name).display().to_string()
    }

    fn op(&self, corner: &Corner) -> String {
        let mut deck = format!("* raisize predict: epsilon study, operating point at {}\n", corner.name);
        deck += &self.kit.header(corner, None);
        deck += &format!(".include {}\n", self.bench("op_parts.sp"));
        deck += &format!(
            "Vdd vdd 0 {{vdd}}\nxstack vdd stack top vbias_stack\nEvbias vbias 0 vol='v(stack) + {VBIAS_SHIFT}'\n\
             xservo vdd vbias gate r3_servo\nxm3 vbias gate vbias 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1\n"
        );
        deck += ".control\nset noaskquit\nop\nlet vb = v(vbias)\nlet g = v(gate)\n\
                 let r3 = 1 / @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] / 1000\n\
                 echo \"op.vbias = $&vb\"\necho \"op.m3_gate = $&g\"\necho \"op.r3_kohm = $&r3\"\n.endc\n.end\n";
        deck
    }

    /// The corner, the divider, the study elements and A1, with the operating point of the
    /// corner, ahead of the netlist `bench`.
    fn head(&self, title: &str, case: &Case, bias: &Bias, bench: &str) -> String {
        let mut deck = format!("* raisize predict: epsilon study, {title}\n");
        deck += &self.kit.header(&case.corner, None);
        deck += &format!(".include {}\n", self.options.dividers[case.divider].netlist.display());
        deck += &format!(".include {}\n", self.bench("epsilon_parts.sp"));
        if let Loop::Day { .. } = case.kind {
            deck += &format!(".include {}\n", self.options.amp.join("amp_a1.spice").display());
        }
        deck += &format!(
            ".param vbias_level = {:e}\n.param m3_gate = {:e}\n.param iref = {IREF:e}\n",
            bias.vbias, bias.m3_gate
        );
        deck += &format!(".include {}\n", self.bench(bench));
        deck
    }

    fn probe(&self, case: &Case, bias: &Bias) -> String {
        let mut deck = self.head("loop-gain probe at the rising trip", case, bias, "epsilon_loop.sp");
        deck += &case.kind.instance("yo");
        deck += &format!(
            "Vinj yo y dc 0 ac 1\nIinj 0 y dc 0 ac 0\nVq q 0 0\nIin 0 drive dc {:e}\n",
            ALPHA * IREF
        );
        deck += ".control\nset noaskquit\nop\nac dec 40 10k 1g\nlet tv = -v(yo) / v(y)\n\
                 alter @vinj[acmag] = 0\nalter @iinj[acmag] = 1\nac dec 40 10k 1g\n\
                 let ti = -i(vinj) / (1 + i(vinj))\nlet loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)\n\
                 let loop_db = db(loop)\nlet loop_mag = mag(loop)\nlet loop_phase = 180 / pi * cph(loop)\n\
                 meas ac crossover when loop_db=0 fall=1\nmeas ac phase_at find loop_phase at=crossover\n\
                 let tenth = crossover / 10\nset tenth = \"$&tenth\"\nmeas ac gain_low find loop_mag at=$tenth\n\
                 let gbw = gain_low * tenth / 1e6\nlet crossover_mhz = crossover / 1e6\nlet pm = 180 + phase_at\n\
                 echo \"probe.crossover_mhz = $&crossover_mhz\"\necho \"probe.phase_margin_deg = $&pm\"\n\
                 echo \"probe.gbw_mhz = $&gbw\"\n.endc\n.end\n";
        deck
    }

    fn capacitance(&self, case: &Case, bias: &Bias) -> String {
        let title = format!("C_X part by part at {}", case.corner.name);
        self.head(&title, case, bias, "epsilon_cx.sp")
    }

    fn transient(&self, title: &str, case: &Case, bias: &Bias, drive: &str, step: f64, stop: f64) -> String {
        let mut deck = self.head(title, case, bias, "epsilon_loop.sp");
        deck += &case.kind.instance("y");
        deck += "xcompare y vbias q vdd comparator\n";
        deck += &format!("Iin 0 drive {drive}\n");
        deck += &format!(
            ".control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\noption method=gear\n\
             tran {step:e} {stop:e} 0 {step:e}\nwrdata {WAVE} {OUTPUT} {INPUT} v(x) v(y) v(vbias)\n.endc\n.end\n"
        );
        deck
    }

    /// Slowly through the rising trip and back through the falling one, fast elsewhere.
    fn ramp(&self, case: &Case, bias: &Bias) -> String {
        let i = |ua: f64| format!("{:e}", ua * IREF / 10.0);
        let drive = format!(
            "PWL(0 {} 2u {} 32u {} 33u {} 35u {} 65u {} 66u {})",
            i(-12.0),
            i(8.5),
            i(11.5),
            i(12.0),
            i(-8.5),
            i(-11.5),
            i(-12.0)
        );
        self.transient("slow ramp", case, bias, &drive, 10e-9, 66e-6)
    }

    /// Two periods of -XI IREF cos(2 pi f t), starting at the negative peak, where the loop has
    /// one state only.
    fn sine(&self, case: &Case, bias: &Bias, frequency: f64) -> String {
        let period = 1.0 / frequency;
        let drive = format!("dc 0 SIN(0 {:e} {frequency:e} 0 0 -90)", XI * IREF);
        self.transient(
            &format!("sine at {}", hertz(frequency)),
            case,
            bias,
            &drive,
            period / SAMPLES_PER_PERIOD,
            2.0 * period,
        )
    }
}

// MEASURES
/// Each edge's opening error in % from the second period of a sine run, against the ramp's trips.
pub fn sine_errors(
    wave: &Wave,
    frequency: f64,
    level: f64,
    trips: (f64, f64),
) -> (Result<f64, String>, Result<f64, String>) {
    let period = 1.0 / frequency;
    let edge = |window: (f64, f64), edge: Edge, trip: f64| {
        wave.one_switching(OUTPUT, INPUT, level, window, edge)
            .map(|s| 100.0 * opening_error(edge, s.input, trip, IREF * ALPHA))
            .map_err(|e| format!("{e:#}"))
    };
    (
        edge((period, 1.5 * period), Edge::Rising, trips.0),
        edge((1.5 * period, 2.0 * period), Edge::Falling, trips.1),
    )
}

pub fn peaks(wave: &Wave, frequency: f64, vbias: f64) -> Result<Peaks> {
    let period = 1.0 / frequency;
    Ok(Peaks {
        y_low_input: wave.at("v(y)", period)?,
        x_low_input: wave.at("v(x)", period)? - vbias,
        y_high_input: wave.at("v(y)", 1.5 * period)?,
        x_high_input: wave.at("v(x)", 1.5 * period)? - vbias,
    })
}

fn bias_of(measures: &Measures) -> Result<Bias> {
    Ok(Bias {
        vbias: measures.value("op.vbias")?,
        m3_gate: measures.value("op.m3_gate")?,
        r3: measures.value("op.r3_kohm")? * 1e3,
    })
}

fn probe_of(measures: &Measures) -> Result<Probe> {
    Ok(Probe {
        crossover: measures.value("probe.crossover_mhz")? * 1e6,
        phase_margin: measures.value("probe.phase_margin_deg")?,
        gbw: measures.value("probe.gbw_mhz")? * 1e6,
    })
}

pub const PARTS: [&str; 4] = ["bench", "divider", "a1", "m3"];

fn capacitance_of(measures: &Measures) -> Result<Capacitance> {
    let mut parts = Vec::new();
    for part in PARTS {
        parts.push((
            part.to_string(),
            measures.value(&format!("cx.{part}_ff_1mhz"))?,
            measures.value(&format!("cx.{part}_ff_30mhz"))?,
        ));
    }
    Ok(Capacitance { parts })
}

// RUN
pub struct Report {
    pub outcomes: Vec<Outcome>,
    pub text: String,
    pub written: Vec<PathBuf>,
}

pub fn run(options: &Options) -> Result<Report> {
    ensure!(!options.dividers.is_empty(), "no divider netlist given");
    for divider in &options.dividers {
        ensure!(
            divider.netlist.is_file(),
            "no divider netlist {} ({})",
            divider.netlist.display(),
            divider.label
        );
    }
    let predicted_path = options.amp.join("amp_a1.predicted");
    let predicted = fs::read_to_string(&predicted_path).with_context(|| {
        format!(
            "cannot read {}; run raisize amp --role a1 first",
            predicted_path.display()
        )
    })?;
    ensure!(
        options.amp.join("amp_a1.spice").is_file(),
        "no {}",
        options.amp.join("amp_a1.spice").display()
    );
    for bench in ["op_parts.sp", "epsilon_parts.sp", "epsilon_loop.sp", "epsilon_cx.sp"] {
        ensure!(
            options.benches.join(bench).is_file(),
            "no {}",
            options.benches.join(bench).display()
        );
    }
    let corners = limits::read_corners(&options.limits)?;
    let cases = cases(&corners, &predicted, options.dividers.len())?;
    let kit = Kit::locate()?;
    let decks = Decks { kit: &kit, options };
    let runs = options.out.join("runs/predict/epsilon");

    // OPERATING POINTS
    let mut names: Vec<&str> = Vec::new();
    for case in &cases {
        if !names.contains(&case.corner.name.as_str()) {
            names.push(&case.corner.name);
        }
    }
    let op_jobs: Vec<Job> = names
        .iter()
        .map(|name| {
            let corner = corners.iter().find(|c| &c.name == name).unwrap();
            Job {
                label: format!("{name} operating point"),
                folder: runs.join(name).join("op"),
                deck: decks.op(corner),
            }
        })
        .collect();
    let op_measures = ngspice::run_all("predict", &op_jobs, options.jobs)?;
    let biases: Vec<Bias> = op_measures.iter().map(bias_of).collect::<Result<_>>()?;
    let bias = |case: &Case| biases[names.iter().position(|n| *n == case.corner.name).unwrap()];

    // LOOP RUNS
    let mut jobs = Vec::new();
    for case in &cases {
        let folder = runs.join(case_folder(case, options));
        let label = case_label(case, options);
        let bias = bias(case);
        jobs.push(Job {
            label: format!("{label} probe"),
            folder: folder.join("probe"),
            deck: decks.probe(case, &bias),
        });
        if let Loop::Day { .. } = case.kind {
            jobs.push(Job {
                label: format!("{label} C_X"),
                folder: folder.join("cx"),
                deck: decks.capacitance(case, &bias),
            });
        }
        jobs.push(Job {
            label: format!("{label} ramp"),
            folder: folder.join("ramp"),
            deck: decks.ramp(case, &bias),
        });
        for frequency in FREQUENCIES {
            jobs.push(Job {
                label: format!("{label} {}", hertz(frequency)),
                folder: folder.join(format!("sine_{}", hertz(frequency).replace(' ', ""))),
                deck: decks.sine(case, &bias, frequency),
            });
        }
    }
    let measures = ngspice::run_all("predict", &jobs, options.jobs)?;

    // MEASURES
    let mut outcomes = Vec::new();
    let mut next = measures.iter();
    for case in &cases {
        let bias = bias(case);
        let probe = probe_of(next.next().unwrap())?;
        let capacitance = match case.kind {
            Loop::Day { .. } => Some(capacitance_of(next.next().unwrap())?),
            Loop::Integrator { .. } => None,
        };
        let level = case.corner.vdd / 2.0;
        let ramp = Wave::read(&next.next().unwrap().folder().join(WAVE))?;
        let trips = ramp_trips(&ramp, OUTPUT, INPUT, level).map_err(|e| format!("{e:#}"));
        let mut points = Vec::new();
        for frequency in FREQUENCIES {
            let wave = Wave::read(&next.next().unwrap().folder().join(WAVE))?;
            let (rising, falling) = match &trips {
                Ok(trips) => sine_errors(&wave, frequency, level, *trips),
                Err(_) => {
                    let period = 1.0 / frequency;
                    let refusal = |from: f64, to: f64| match wave.switchings(OUTPUT, INPUT, level, from, to) {
                        Ok(found) => format!("no ramp trips; {} switchings in the half-period", found.len()),
                        Err(error) => format!("{error:#}"),
                    };
                    (
                        Err(refusal(period, 1.5 * period)),
                        Err(refusal(1.5 * period, 2.0 * period)),
                    )
                }
            };
            points.push(Point {
                frequency,
                rising,
                falling,
                peaks: Some(peaks(&wave, frequency, bias.vbias)?),
            });
        }
        outcomes.push(Outcome {
            case: case.clone(),
            bias,
            probe,
            trips,
            capacitance,
            points,
        });
    }

    // FILES
    let folder = options.out.join("study/epsilon");
    fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let mut written = Vec::new();
    let text = report_text(&outcomes, options)?;
    let mut files = vec![
        ("results.csv".to_string(), results_csv(&outcomes, options)?),
        ("loops.csv".to_string(), loops_csv(&outcomes, options)),
        ("report.txt".to_string(), text.clone()),
    ];
    for (kind, divider) in plots(&outcomes) {
        let name = format!("epsilon_{}_{}.svg", kind, options.dividers[divider].label);
        files.push((name, plot(&outcomes, kind, divider, options)?));
    }
    for (name, text) in files {
        let path = folder.join(&name);
        fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        written.push(path);
    }
    Ok(Report {
        outcomes,
        text,
        written,
    })
}

fn case_folder(case: &Case, options: &Options) -> String {
    format!(
        "{}_{}/{}",
        case.kind.name(),
        options.dividers[case.divider].label,
        case.corner.name
    )
}

fn case_label(case: &Case, options: &Options) -> String {
    format!(
        "{} {} {}",
        case.kind.name(),
        options.dividers[case.divider].label,
        case.corner.name
    )
}

pub fn hertz(value: f64) -> String {
    if value >= 1e6 {
        format!("{} MHz", value / 1e6)
    } else {
        format!("{} kHz", value / 1e3)
    }
}

// REPORT
/// Equation (10) at `frequency` with the probe's GBW and with the model's, in %.
pub fn predictions(outcome: &Outcome, frequency: f64) -> Result<(f64, f64)> {
    Ok((
        100.0 * model::opening_error(frequency, outcome.probe.gbw, XI, ALPHA)?,
        100.0 * model::opening_error(frequency, outcome.case.kind.gbw(), XI, ALPHA)?,
    ))
}

/// Whether a measured opening error agrees with the prediction: within AGREEMENT of it, or
/// both at 1% or below.
pub fn agrees(measured: f64, predicted: f64) -> bool {
    if measured <= 1.0 && predicted <= 1.0 {
        return true;
    }
    (measured - predicted).abs() <= AGREEMENT * predicted.abs()
}

/// The agreement of one edge with equation (10) at the probe's GBW, as the report prints it.
pub fn agreement(measured: &Result<f64, String>, predicted: f64) -> &'static str {
    match measured {
        Ok(value) if agrees(*value, predicted) => "yes",
        Ok(_) => "no",
        Err(_) => "-",
    }
}

fn cell(value: &Result<f64, String>) -> String {
    match value {
        Ok(value) => format!("{value:.3}"),
        Err(_) => "refused".to_string(),
    }
}

fn results_csv(outcomes: &[Outcome], options: &Options) -> Result<String> {
    let mut text = String::from(
        "loop,divider,corner,frequency_hz,rising_pct,falling_pct,eq10_probe_pct,eq10_model_pct,\
         rising_agrees,falling_agrees,y_low_input_v,x_low_input_mv,y_high_input_v,x_high_input_mv\n",
    );
    for outcome in outcomes {
        for point in &outcome.points {
            let (probe, model) = predictions(outcome, point.frequency)?;
            let peaks = point.peaks.expect("every point has its peaks");
            writeln!(
                text,
                "{},{},{},{},{},{},{probe:.3},{model:.3},{},{},{:.4},{:.3},{:.4},{:.3}",
                outcome.case.kind.name(),
                options.dividers[outcome.case.divider].label,
                outcome.case.corner.name,
                point.frequency,
                cell(&point.rising),
                cell(&point.falling),
                agreement(&point.rising, probe),
                agreement(&point.falling, probe),
                peaks.y_low_input,
                peaks.x_low_input * 1e3,
                peaks.y_high_input,
                peaks.x_high_input * 1e3
            )?;
        }
    }
    Ok(text)
}

fn loops_csv(outcomes: &[Outcome], options: &Options) -> String {
    let mut text = String::from(
        "loop,divider,corner,model_gbw_mhz,probe_gbw_mhz,crossover_mhz,phase_margin_deg,vbias_mv,r3_kohm,\
         trip_rising_ua,trip_falling_ua",
    );
    for part in PARTS {
        let _ = write!(text, ",cx_{part}_ff_1mhz,cx_{part}_ff_30mhz");
    }
    text.push('\n');
    for outcome in outcomes {
        let (up, down) = match &outcome.trips {
            Ok((up, down)) => (format!("{:.4}", up * 1e6), format!("{:.4}", down * 1e6)),
            Err(_) => ("refused".to_string(), "refused".to_string()),
        };
        let _ = write!(
            text,
            "{},{},{},{:.2},{:.2},{:.2},{:.1},{:.1},{:.3},{up},{down}",
            outcome.case.kind.name(),
            options.dividers[outcome.case.divider].label,
            outcome.case.corner.name,
            outcome.case.kind.gbw() / 1e6,
            outcome.probe.gbw / 1e6,
            outcome.probe.crossover / 1e6,
            outcome.probe.phase_margin,
            outcome.bias.vbias * 1e3,
            outcome.bias.r3 / 1e3
        );
        match &outcome.capacitance {
            Some(capacitance) => {
                for (_, low, high) in &capacitance.parts {
                    let _ = write!(text, ",{low:.1},{high:.1}");
                }
            }
            None => text += &",none".repeat(2 * PARTS.len()),
        }
        text.push('\n');
    }
    text
}

fn report_text(outcomes: &[Outcome], options: &Options) -> Result<String> {
    let mut text = String::new();
    for outcome in outcomes {
        let case = &outcome.case;
        writeln!(
            text,
            "\n{} with divider {} at {}: model GBW {:.1} MHz, probe GBW {:.1} MHz, crossover {:.1} MHz, \
             phase margin {:.1} deg, VBIAS {:.1} mV, R3 {:.2} kOhm",
            case.kind.name(),
            options.dividers[case.divider].label,
            case.corner.name,
            case.kind.gbw() / 1e6,
            outcome.probe.gbw / 1e6,
            outcome.probe.crossover / 1e6,
            outcome.probe.phase_margin,
            outcome.bias.vbias * 1e3,
            outcome.bias.r3 / 1e3
        )?;
        match &outcome.trips {
            Ok((up, down)) => writeln!(text, "  slow-ramp trips {:+.4} uA and {:+.4} uA", up * 1e6, down * 1e6)?,
            Err(reason) => writeln!(text, "  slow ramp refused: {reason}")?,
        }
        if let Some(capacitance) = &outcome.capacitance {
            let parts: Vec<String> = capacitance
                .parts
                .iter()
                .map(|(part, low, high)| format!("{part} {low:.1}/{high:.1}"))
                .collect();
            let total: (f64, f64) = capacitance
                .parts
                .iter()
                .fold((0.0, 0.0), |sum, (_, low, high)| (sum.0 + low, sum.1 + high));
            writeln!(
                text,
                "  C_X at 1 MHz/30 MHz (fF): {}, total {:.1}/{:.1}",
                parts.join(", "),
                total.0,
                total.1
            )?;
        }
        writeln!(
            text,
            "  {:>9} {:>9} {:>9} {:>9} {:>9} {:>7} {:>8} {:>8} {:>8} {:>8}",
            "f", "rising", "falling", "eq10 pr.", "eq10 mod", "agree", "Y low", "X-VB low", "Y high", "X-VB hi"
        )?;
        for point in &outcome.points {
            let (probe, model) = predictions(outcome, point.frequency)?;
            let both = format!(
                "{}/{}",
                agreement(&point.rising, probe),
                agreement(&point.falling, probe)
            );
            let peaks = point.peaks.expect("every point has its peaks");
            writeln!(
                text,
                "  {:>9} {:>9} {:>9} {probe:>9.3} {model:>9.3} {both:>7} {:>8.3} {:>8.2} {:>8.3} {:>8.2}{}",
                hertz(point.frequency),
                cell(&point.rising),
                cell(&point.falling),
                peaks.y_low_input,
                peaks.x_low_input * 1e3,
                peaks.y_high_input,
                peaks.x_high_input * 1e3,
                if peaks.held() { "" } else { "  X lost at a peak" }
            )?;
        }
        for point in &outcome.points {
            for (edge, value) in [("rising", &point.rising), ("falling", &point.falling)] {
                if let Err(reason) = value {
                    writeln!(text, "  {} {edge} refused: {reason}", hertz(point.frequency))?;
                }
            }
        }
    }
    Ok(text)
}

// PLOTS
fn plots(outcomes: &[Outcome]) -> Vec<(&'static str, usize)> {
    let mut found: Vec<(&'static str, usize)> = Vec::new();
    for outcome in outcomes {
        let key = (outcome.case.kind.name(), outcome.case.divider);
        if !found.contains(&key) {
            found.push(key);
        }
    }
    found
}

/// Epsilon against frequency for one loop and divider: the worse edge measured, solid, and
/// equation (10) with the probe's GBW, dashed, one colour a corner.
fn plot(outcomes: &[Outcome], kind: &str, divider: usize, options: &Options) -> Result<String> {
    let mut series = Vec::new();
    let chosen: Vec<&Outcome> = outcomes
        .iter()
        .filter(|o| o.case.kind.name() == kind && o.case.divider == divider)
        .collect();
    for (colour, outcome) in chosen.iter().enumerate() {
        let measured: Vec<(f64, f64)> = outcome
            .points
            .iter()
            .filter_map(|p| p.worst().map(|w| (p.frequency, w)))
            .collect();
        let predicted: Vec<(f64, f64)> = outcome
            .points
            .iter()
            .map(|p| predictions(outcome, p.frequency).map(|(probe, _)| (p.frequency, probe)))
            .collect::<Result<_>>()?;
        if !measured.is_empty() {
            series.push(Series {
                name: format!("{} measured", outcome.case.corner.name),
                points: measured,
                dashed: false,
                colour,
            });
        }
        series.push(Series {
            name: format!("{} eq. (10)", outcome.case.corner.name),
            points: predicted,
            dashed: true,
            colour,
        });
    }
    let title = match kind {
        "a1" => "A1 of the day",
        _ => "A1 as an integrator",
    };
    let refused = if series.iter().any(|s| !s.dashed) {
        ""
    } else {
        ", every edge refused"
    };
    let svg = Plot {
        title: format!(
            "Opening error, {title}, divider units {}{refused}",
            options.dividers[divider].label.replace('_', ".").replace("um2", " um2")
        ),
        x_label: "frequency (Hz)".to_string(),
        y_label: "epsilon, worse edge (%)".to_string(),
        log_x: true,
        series,
    }
    .svg()?;
    Ok(svg.replacen(
        "<svg",
        "<!-- Written by raisize predict, epsilon study. Measured points are the worse edge of each sine; \
         refused points are left out. -->\n<svg",
        1,
    ))
}
