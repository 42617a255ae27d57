use std::collections::HashSet;
use std::fmt;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

pub const DEFAULT_LIMITS: &str = "signoff/schmitt.limits.toml";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Process {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
}

impl Process {
    pub const ALL: [Process; 5] = [Process::Tt, Process::Ss, Process::Ff, Process::Sf, Process::Fs];

    pub fn name(self) -> &'static str {
        match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
            Process::Sf => "sf",
            Process::Fs => "fs",
        }
    }

    pub fn from_name(text: &str) -> Option<Process> {
        Process::ALL.into_iter().find(|p| p.name() == text)
    }
}

/// Skew of the resistor or capacitor models; an absent entry is nominal.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Skew {
    Nominal,
    High,
    Low,
}

impl Skew {
    /// Name as in the kit's parameter files (parameters_res_nom.spice and so on).
    pub fn name(self) -> &'static str {
        match self {
            Skew::Nominal => "nom",
            Skew::High => "high",
            Skew::Low => "low",
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: Process,
    pub vdd: f64,  // V
    pub temp: f64, // C
    pub res: Skew,
    pub cap: Skew,
}

impl fmt::Display for Corner {
    /// As the sign-off titles its run decks: `ss, 1.08 V, 125 C, res high, cap high`.
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{}, {} V, {} C, res {}, cap {}",
            self.process.name(),
            self.vdd,
            self.temp,
            self.res.name(),
            self.cap.name()
        )
    }
}

const CORNER_KEYS: [&str; 6] = ["name", "process", "vdd", "temp", "res", "cap"];

/// The `[[corner]]` entries of the limits file at `path`, in file order.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read the limits file {}", path.display()))?;
    parse_corners(&text, &path.display().to_string())
}

/// The corners of limits text read from `origin`, which every error names.
pub fn parse_corners(text: &str, origin: &str) -> Result<Vec<Corner>> {
    let document: toml::Table = text.parse().map_err(|e| anyhow!("{origin}: not valid TOML: {e}"))?;
    let entries = match document.get("corner") {
        None => bail!("{origin}: no [[corner]] entries"),
        Some(toml::Value::Array(entries)) => entries,
        Some(_) => bail!("{origin}: corner is not a list of [[corner]] tables"),
    };
    if entries.is_empty() {
        bail!("{origin}: no [[corner]] entries");
    }

    let mut corners: Vec<Corner> = Vec::new();
    let mut names = HashSet::new();
    for (index, entry) in entries.iter().enumerate() {
        let place = match entry.get("name").and_then(|n| n.as_str()) {
            Some(name) => format!("{origin}: corner {} ({name})", index + 1),
            None => format!("{origin}: corner {}", index + 1),
        };
        let corner = read_corner(entry).map_err(|e| anyhow!("{place}: {e}"))?;
        if !names.insert(corner.name.clone()) {
            bail!("{place}: the name {} is used by an earlier corner", corner.name);
        }
        corners.push(corner);
    }
    Ok(corners)
}

fn read_corner(entry: &toml::Value) -> Result<Corner> {
    let table = entry.as_table().ok_or_else(|| anyhow!("not a table"))?;
    if let Some(key) = table.keys().find(|k| !CORNER_KEYS.contains(&k.as_str())) {
        bail!("unknown field {key} (a corner has {})", CORNER_KEYS.join(", "));
    }

    let name = text_field(table, "name")?;
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
        bail!("the name '{name}' must be letters, digits, _ and - (it names a run folder)");
    }

    let process_name = text_field(table, "process")?;
    let process = Process::from_name(process_name)
        .ok_or_else(|| anyhow!("unknown process '{process_name}' (expected tt, ss, ff, sf or fs)"))?;

    let vdd = number_field(table, "vdd")?;
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("vdd {vdd} is not a positive supply");
    }
    let temp = number_field(table, "temp")?;
    if !temp.is_finite() {
        bail!("temp {temp} is not a temperature");
    }

    Ok(Corner {
        name: name.to_string(),
        process,
        vdd,
        temp,
        res: skew_field(table, "res")?,
        cap: skew_field(table, "cap")?,
    })
}

fn text_field<'a>(table: &'a toml::Table, key: &str) -> Result<&'a str> {
    match table.get(key) {
        None => bail!("no {key}"),
        Some(value) => value.as_str().ok_or_else(|| anyhow!("{key} is not a string")),
    }
}

// TOML writes 27 as an integer and 27.0 as a float, and both are fine for a number.
fn number_field(table: &toml::Table, key: &str) -> Result<f64> {
    match table.get(key) {
        None => bail!("no {key}"),
        Some(toml::Value::Float(value)) => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        Some(_) => bail!("{key} is not a number"),
    }
}

fn skew_field(table: &toml::Table, key: &str) -> Result<Skew> {
    match table.get(key) {
        None => Ok(Skew::Nominal),
        Some(value) => match value.as_str() {
            Some("high") => Ok(Skew::High),
            Some("low") => Ok(Skew::Low),
            _ => bail!("{key} is {value}, not \"high\" or \"low\" (leave it out for nominal)"),
        },
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_signoff_corners_are_read() {
        let corners = read_corners(Path::new(concat!(
            env!("CARGO_MANIFEST_DIR"),
            "/signoff/schmitt.limits.toml"
        )))
        .unwrap();
        let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold"]);
        assert_eq!(corners[1].to_string(), "ss, 1.08 V, 125 C, res high, cap high");
        assert_eq!(corners[0].to_string(), "tt, 1.2 V, 27 C, res nom, cap nom");
        assert_eq!(corners[2].temp, -40.0);
        assert_eq!(corners[2].res, Skew::Low);
    }
}
