//! Waveforms written by ngspice's `wrdata` with one time column and vector names, and the
//! switchings and opening errors read from them.

use std::fmt;
use std::fs;
use std::path::Path;

use anyhow::{bail, ensure, Context, Result};

/// Columns of a `wrdata` file, the first being time.
#[derive(Clone, Debug)]
pub struct Wave {
    origin: String,
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rising,
    Falling,
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Edge::Rising => "rising",
            Edge::Falling => "falling",
        })
    }
}

/// One crossing of the output, with the input current at that moment.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Switching {
    pub time: f64,
    pub edge: Edge,
    pub input: f64,
}

impl Wave {
    pub fn read(path: &Path) -> Result<Wave> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Wave::parse(&text, &path.display().to_string())
    }

    /// Reads the text of a `wrdata` file written with `wr_singlescale` and `wr_vecnames`: a line
    /// of names starting with time, then rows of numbers with time rising.
    pub fn parse(text: &str, origin: &str) -> Result<Wave> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
        let Some((_, header)) = lines.next() else {
            bail!("{origin}: no waveform");
        };
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        ensure!(
            names.first().map(String::as_str) == Some("time") && names.len() > 1,
            "{origin}: the first line names no time column and vectors: '{}'",
            header.trim()
        );

        let mut columns = vec![Vec::new(); names.len()];
        for (index, line) in lines {
            let values: Vec<&str> = line.split_whitespace().collect();
            ensure!(
                values.len() == names.len(),
                "{origin}:{}: {} values, expected {}",
                index + 1,
                values.len(),
                names.len()
            );
            for (column, text) in columns.iter_mut().zip(values) {
                match text.parse::<f64>() {
                    Ok(value) if value.is_finite() => column.push(value),
                    _ => bail!("{origin}:{}: '{text}' is not a finite number", index + 1),
                }
            }
        }
        let time = &columns[0];
        ensure!(time.len() >= 2, "{origin}: fewer than two points");
        if let Some(step) = time.windows(2).position(|pair| pair[1] <= pair[0]) {
            bail!(
                "{origin}: time does not rise after {} s (point {})",
                time[step],
                step + 1
            );
        }
        Ok(Wave {
            origin: origin.to_string(),
            names,
            columns,
        })
    }

    pub fn origin(&self) -> &str {
        &self.origin
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        match self.names.iter().position(|n| n == name) {
            Some(index) => Ok(&self.columns[index]),
            None => bail!("{}: no column {name} (it has {})", self.origin, self.names.join(" ")),
        }
    }

    pub fn start(&self) -> f64 {
        self.time()[0]
    }

    pub fn end(&self) -> f64 {
        *self.time().last().unwrap()
    }

    /// The value of `name` at `time`, linear between points.
    pub fn at(&self, name: &str, time: f64) -> Result<f64> {
        let values = self.column(name)?;
        let times = self.time();
        ensure!(
            (self.start()..=self.end()).contains(&time),
            "{}: {time} s lies outside the run, {} s to {} s",
            self.origin,
            self.start(),
            self.end()
        );
        let after = times.partition_point(|&t| t < time).max(1);
        let (t0, t1) = (times[after - 1], times[after]);
        let (v0, v1) = (values[after - 1], values[after]);
        Ok(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    }

    /// Every crossing of `output` through `level` from `from` to `to`, with the value of `input`
    /// at each, in time order.
    pub fn switchings(&self, output: &str, input: &str, level: f64, from: f64, to: f64) -> Result<Vec<Switching>> {
        let times = self.time();
        let out = self.column(output)?;
        let inputs = self.column(input)?;
        let mut found = Vec::new();
        for k in 1..times.len() {
            let (before, after) = (out[k - 1] - level, out[k] - level);
            let edge = if before < 0.0 && after >= 0.0 {
                Edge::Rising
            } else if before >= 0.0 && after < 0.0 {
                Edge::Falling
            } else {
                continue;
            };
            let share = before / (before - after);
            let time = times[k - 1] + share * (times[k] - times[k - 1]);
            if time < from || time >= to {
                continue;
            }
            let current = inputs[k - 1] + share * (inputs[k] - inputs[k - 1]);
            found.push(Switching {
                time,
                edge,
                input: current,
            });
        }
        Ok(found)
    }

    /// The one switching from `from` to `to`, which must have the edge `edge`.
    pub fn one_switching(
        &self,
        output: &str,
        input: &str,
        level: f64,
        (from, to): (f64, f64),
        edge: Edge,
    ) -> Result<Switching> {
        // The last time point is printed to 9 digits, so it may fall a hair short of the window.
        let slack = 1e-6 * (to - from);
        ensure!(
            from >= self.start() - slack && to <= self.end() + slack,
            "{}: the window {from} s to {to} s lies outside the run, {} s to {} s",
            self.origin,
            self.start(),
            self.end()
        );
        let found = self.switchings(output, input, level, from, to)?;
        match found.as_slice() {
            [one] if one.edge == edge => Ok(*one),
            [one] => bail!(
                "{}: a {} switching at {} s where a {edge} one was expected",
                self.origin,
                one.edge,
                one.time
            ),
            [] => bail!("{}: no switching from {from} s to {to} s", self.origin),
            many => bail!(
                "{}: {} switchings from {from} s to {to} s, at {}",
                self.origin,
                many.len(),
                many.iter()
                    .map(|s| format!("{} s", s.time))
                    .collect::<Vec<_>>()
                    .join(", ")
            ),
        }
    }
}

/// The slow-ramp trip points, rising and falling: the ramp must switch exactly once each way.
pub fn ramp_trips(wave: &Wave, output: &str, input: &str, level: f64) -> Result<(f64, f64)> {
    let found = wave.switchings(output, input, level, wave.start(), wave.end())?;
    let rising: Vec<&Switching> = found.iter().filter(|s| s.edge == Edge::Rising).collect();
    let falling: Vec<&Switching> = found.iter().filter(|s| s.edge == Edge::Falling).collect();
    match (rising.as_slice(), falling.as_slice()) {
        ([up], [down]) if up.time < down.time => Ok((up.input, down.input)),
        _ => bail!(
            "{}: the ramp switched {} times rising and {} times falling, not once each in that order",
            wave.origin(),
            rising.len(),
            falling.len()
        ),
    }
}

/// How far a switching at `input` lies beyond the slow-ramp trip point `trip`, in the
/// direction the input travels on `edge`, over `iref`: positive when the switch is late.
pub fn opening_error(edge: Edge, input: f64, trip: f64, iref: f64) -> f64 {
    match edge {
        Edge::Rising => (input - trip) / iref,
        Edge::Falling => (trip - input) / iref,
    }
}
