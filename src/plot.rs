use std::fmt::Write;

use anyhow::{bail, Result};

pub const WIDTH: f64 = 720.0;
pub const HEIGHT: f64 = 480.0;

// PLOT AREA
const LEFT: f64 = 72.0;
const RIGHT: f64 = 552.0;
const TOP: f64 = 44.0;
const BOTTOM: f64 = 420.0;

const MAX_INTERVALS: f64 = 8.0; // of a linear axis
const SPARSE_DECADES: i32 = 4; // beyond this a log axis keeps only the decade ticks
const TOLERANCE: f64 = 1e-9;

/// Tableau 10, first eight. An index past the end wraps around.
const PALETTE: [&str; 8] = [
    "#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f",
];
const DASHES: &str = "6 4";
const GRID: &str = "#e0e0e0";

/// One curve. A solid series gets a marker at every point, a dashed one a bare line.
#[derive(Clone, Debug, PartialEq)]
pub struct Series {
    pub name: String,
    pub points: Vec<(f64, f64)>,
    pub dashed: bool,
    pub colour: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Plot {
    pub title: String,
    pub x_label: String,
    pub y_label: String,
    pub log_x: bool,
    pub series: Vec<Series>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Tick {
    pub value: f64,
    pub label: String,
}

/// The range of an axis and its ticks. The range runs from the first tick to the last.
#[derive(Clone, Debug, PartialEq)]
pub struct Axis {
    pub low: f64,
    pub high: f64,
    pub ticks: Vec<Tick>,
}

/// The plot area in pixels (y grows downwards) and the axes drawn on it.
#[derive(Clone, Debug, PartialEq)]
pub struct Frame {
    pub left: f64,
    pub right: f64,
    pub top: f64,
    pub bottom: f64,
    pub log_x: bool,
    pub x: Axis,
    pub y: Axis,
}

impl Frame {
    pub fn x_pixel(&self, x: f64) -> f64 {
        let fraction = if self.log_x {
            (x / self.x.low).ln() / (self.x.high / self.x.low).ln()
        } else {
            (x - self.x.low) / (self.x.high - self.x.low)
        };
        self.left + fraction * (self.right - self.left)
    }

    pub fn y_pixel(&self, y: f64) -> f64 {
        let fraction = (y - self.y.low) / (self.y.high - self.y.low);
        self.bottom - fraction * (self.bottom - self.top)
    }
}

impl Plot {
    fn check(&self) -> Result<()> {
        if self.series.is_empty() {
            bail!("plot '{}' has no series", self.title);
        }
        for series in &self.series {
            if series.points.is_empty() {
                bail!("series '{}' has no points", series.name);
            }
            for (index, &(x, y)) in series.points.iter().enumerate() {
                if !x.is_finite() || !y.is_finite() {
                    bail!("series '{}': point {index} ({x}, {y}) is not finite", series.name);
                }
                if self.log_x && x <= 0.0 {
                    bail!(
                        "series '{}': point {index} has x = {x}, which a log axis cannot show",
                        series.name
                    );
                }
            }
        }
        Ok(())
    }

    pub fn frame(&self) -> Result<Frame> {
        self.check()?;
        let points = || self.series.iter().flat_map(|s| s.points.iter().copied());
        let (x_low, x_high) = extent(points().map(|p| p.0));
        let (y_low, y_high) = extent(points().map(|p| p.1));
        let x = if self.log_x {
            log_axis(x_low, x_high)?
        } else {
            linear_axis(x_low, x_high)?
        };
        let y = linear_axis(if y_low >= 0.0 { 0.0 } else { y_low }, y_high)?;
        Ok(Frame {
            left: LEFT,
            right: RIGHT,
            top: TOP,
            bottom: BOTTOM,
            log_x: self.log_x,
            x,
            y,
        })
    }

    pub fn svg(&self) -> Result<String> {
        let frame = self.frame()?;
        let (width, height) = (number(WIDTH), number(HEIGHT));
        let (left, right, top, bottom) = (frame.left, frame.right, frame.top, frame.bottom);
        let mut out = String::new();
        writeln!(out, r#"<?xml version="1.0" encoding="UTF-8"?>"#)?;
        writeln!(
            out,
            r#"<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">"#
        )?;
        writeln!(out, r#"<rect width="{width}" height="{height}" fill="white"/>"#)?;

        // GRID
        writeln!(out, r#"<g stroke="{GRID}" stroke-width="1">"#)?;
        for tick in &frame.x.ticks {
            let x = number(frame.x_pixel(tick.value));
            writeln!(
                out,
                r#"<line x1="{x}" y1="{}" x2="{x}" y2="{}"/>"#,
                number(top),
                number(bottom)
            )?;
        }
        for tick in &frame.y.ticks {
            let y = number(frame.y_pixel(tick.value));
            writeln!(
                out,
                r#"<line x1="{}" y1="{y}" x2="{}" y2="{y}"/>"#,
                number(left),
                number(right)
            )?;
        }
        writeln!(out, "</g>")?;

        // AXES
        writeln!(
            out,
            r#"<rect x="{}" y="{}" width="{}" height="{}" fill="none" stroke="black"/>"#,
            number(left),
            number(top),
            number(right - left),
            number(bottom - top)
        )?;
        writeln!(out, r#"<g stroke="black">"#)?;
        for tick in &frame.x.ticks {
            let x = number(frame.x_pixel(tick.value));
            writeln!(
                out,
                r#"<line x1="{x}" y1="{}" x2="{x}" y2="{}"/>"#,
                number(bottom),
                number(bottom + 5.0)
            )?;
        }
        for tick in &frame.y.ticks {
            let y = number(frame.y_pixel(tick.value));
            writeln!(
                out,
                r#"<line x1="{}" y1="{y}" x2="{}" y2="{y}"/>"#,
                number(left - 5.0),
                number(left)
            )?;
        }
        writeln!(out, "</g>")?;
        writeln!(out, r#"<g text-anchor="middle">"#)?;
        for tick in &frame.x.ticks {
            writeln!(
                out,
                r#"<text x="{}" y="{}">{}</text>"#,
                number(frame.x_pixel(tick.value)),
                number(bottom + 19.0),
                escape(&tick.label)
            )?;
        }
        writeln!(out, "</g>")?;
        writeln!(out, r#"<g text-anchor="end">"#)?;
        for tick in &frame.y.ticks {
            writeln!(
                out,
                r#"<text x="{}" y="{}">{}</text>"#,
                number(left - 8.0),
                number(frame.y_pixel(tick.value) + 4.0),
                escape(&tick.label)
            )?;
        }
        writeln!(out, "</g>")?;

        // TITLE AND LABELS
        let middle = number((left + right) / 2.0);
        writeln!(
            out,
            r#"<text x="{middle}" y="{}" text-anchor="middle" font-size="15">{}</text>"#,
            number(top - 16.0),
            escape(&self.title)
        )?;
        writeln!(
            out,
            r#"<text x="{middle}" y="{}" text-anchor="middle">{}</text>"#,
            number(bottom + 42.0),
            escape(&self.x_label)
        )?;
        let (label_x, label_y) = (number(left - 52.0), number((top + bottom) / 2.0));
        writeln!(
            out,
            r#"<text x="{label_x}" y="{label_y}" text-anchor="middle" transform="rotate(-90 {label_x} {label_y})">{}</text>"#,
            escape(&self.y_label)
        )?;

        // SERIES
        for series in &self.series {
            let colour = PALETTE[series.colour % PALETTE.len()];
            let pixels: Vec<(String, String)> = series
                .points
                .iter()
                .map(|&(x, y)| (number(frame.x_pixel(x)), number(frame.y_pixel(y))))
                .collect();
            if pixels.len() > 1 {
                let joined: Vec<String> = pixels.iter().map(|(x, y)| format!("{x},{y}")).collect();
                writeln!(
                    out,
                    r#"<polyline points="{}" fill="none" stroke="{colour}" stroke-width="1.5"{}/>"#,
                    joined.join(" "),
                    dash_attribute(series.dashed)
                )?;
            }
            if !series.dashed || pixels.len() == 1 {
                for (x, y) in &pixels {
                    writeln!(out, r#"<circle cx="{x}" cy="{y}" r="3" fill="{colour}"/>"#)?;
                }
            }
        }

        // LEGEND
        let sample_left = right + 16.0;
        for (row, series) in self.series.iter().enumerate() {
            let colour = PALETTE[series.colour % PALETTE.len()];
            let y = top + 8.0 + 20.0 * row as f64;
            writeln!(
                out,
                r#"<line x1="{}" y1="{}" x2="{}" y2="{}" stroke="{colour}" stroke-width="1.5"{}/>"#,
                number(sample_left),
                number(y),
                number(sample_left + 24.0),
                number(y),
                dash_attribute(series.dashed)
            )?;
            if !series.dashed {
                writeln!(
                    out,
                    r#"<circle cx="{}" cy="{}" r="3" fill="{colour}"/>"#,
                    number(sample_left + 12.0),
                    number(y)
                )?;
            }
            writeln!(
                out,
                r#"<text x="{}" y="{}">{}</text>"#,
                number(sample_left + 32.0),
                number(y + 4.0),
                escape(&series.name)
            )?;
        }
        writeln!(out, "</svg>")?;
        Ok(out)
    }
}

fn extent(values: impl Iterator<Item = f64>) -> (f64, f64) {
    values.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), v| {
        (low.min(v), high.max(v))
    })
}

// 1-2-5 STEPS
#[derive(Clone, Copy, Debug, PartialEq)]
struct Step {
    mantissa: i64, // 1, 2 or 5
    exponent: i32,
}

impl Step {
    /// Parsed from decimal text, so that 0.1, 0.2 and 0.5 come out as the nearest doubles.
    fn value(self) -> f64 {
        format!("{}e{}", self.mantissa, self.exponent)
            .parse()
            .unwrap_or(f64::NAN)
    }

    fn next(self) -> Step {
        match self.mantissa {
            1 => Step { mantissa: 2, ..self },
            2 => Step { mantissa: 5, ..self },
            _ => Step {
                mantissa: 1,
                exponent: self.exponent + 1,
            },
        }
    }

    fn previous(self) -> Step {
        match self.mantissa {
            5 => Step { mantissa: 2, ..self },
            2 => Step { mantissa: 1, ..self },
            _ => Step {
                mantissa: 5,
                exponent: self.exponent - 1,
            },
        }
    }

    /// The greatest step not above a positive `value`.
    fn below(value: f64) -> Step {
        let limit = (value * (1.0 + TOLERANCE)).min(f64::MAX);
        let mut step = Step {
            mantissa: 1,
            exponent: value.log10().floor() as i32,
        };
        while step.next().value() <= limit {
            step = step.next();
        }
        while step.value() > limit {
            step = step.previous();
        }
        step
    }

    /// The least step not below a positive `value`.
    fn above(value: f64) -> Step {
        let step = Step::below(value);
        if step.value() < value * (1.0 - TOLERANCE) {
            step.next()
        } else {
            step
        }
    }
}

// AXES
/// A log axis from the 1-2-5 value at or below `low` to the one at or above `high`, with a tick at
/// every 1-2-5 value between. Over more than four decades only the decades and the two ends are
/// ticked.
pub fn log_axis(low: f64, high: f64) -> Result<Axis> {
    if !(low > 0.0 && high >= low && high.is_finite()) {
        bail!("log axis from {low} to {high}");
    }
    let mut first = Step::below(low);
    let mut last = Step::above(high);
    if first == last {
        first = first.previous();
        last = last.next();
    }
    if !(first.value() > 0.0 && last.value().is_finite()) {
        bail!("log axis from {low} to {high} is beyond the range of a double");
    }

    let sparse = last.exponent - first.exponent > SPARSE_DECADES;
    let mut ticks = Vec::new();
    let mut step = first;
    loop {
        if !sparse || step.mantissa == 1 || step == first || step == last {
            ticks.push(Tick {
                value: step.value(),
                label: si_label(step),
            });
        }
        if step == last {
            break;
        }
        step = step.next();
    }
    Ok(Axis {
        low: first.value(),
        high: last.value(),
        ticks,
    })
}

/// A linear axis on multiples of the least 1-2-5 step that covers `low` to `high` in at most eight
/// intervals.
pub fn linear_axis(low: f64, high: f64) -> Result<Axis> {
    if !(low.is_finite() && high.is_finite() && high >= low) {
        bail!("linear axis from {low} to {high}");
    }
    let magnitude = low.abs().max(high.abs());
    let (low, high) = if high - low > TOLERANCE * magnitude {
        (low, high)
    } else if magnitude == 0.0 {
        (0.0, 1.0)
    } else {
        (low - 0.1 * magnitude, high + 0.1 * magnitude)
    };
    if !(high - low).is_finite() {
        bail!("linear axis from {low} to {high} is beyond the range of a double");
    }

    let mut step = Step::below((high - low) / MAX_INTERVALS);
    let (first, last) = loop {
        let size = step.value();
        let first = (low / size + TOLERANCE).floor();
        let last = (high / size - TOLERANCE).ceil();
        if last - first <= MAX_INTERVALS {
            break (first as i64, last as i64);
        }
        step = step.next();
    };

    let decimals = (-step.exponent).max(0) as usize;
    let ticks: Vec<Tick> = (first..=last)
        .map(|index| {
            let value = Step {
                mantissa: index * step.mantissa,
                exponent: step.exponent,
            }
            .value();
            Tick {
                value,
                label: format!("{value:.decimals$}"),
            }
        })
        .collect();
    Ok(Axis {
        low: ticks[0].value,
        high: ticks[ticks.len() - 1].value,
        ticks,
    })
}

// TEXT
fn si_label(step: Step) -> String {
    const PREFIXES: [&str; 10] = ["f", "p", "n", "u", "m", "", "k", "M", "G", "T"];
    let group = step.exponent.div_euclid(3);
    let scale = 10_i64.pow((step.exponent - 3 * group) as u32);
    match usize::try_from(group + 5).ok().and_then(|i| PREFIXES.get(i)) {
        Some(prefix) => format!("{}{prefix}", step.mantissa * scale),
        None => format!("{}e{}", step.mantissa, step.exponent),
    }
}

/// At most two decimals, trailing zeros dropped.
fn number(value: f64) -> String {
    crate::units::trimmed(value, 2)
}

fn dash_attribute(dashed: bool) -> String {
    if dashed {
        format!(r#" stroke-dasharray="{DASHES}""#)
    } else {
        String::new()
    }
}

fn escape(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for c in text.chars() {
        match c {
            '&' => out.push_str("&amp;"),
            '<' => out.push_str("&lt;"),
            '>' => out.push_str("&gt;"),
            '"' => out.push_str("&quot;"),
            '\'' => out.push_str("&apos;"),
            _ => out.push(c),
        }
    }
    out
}
