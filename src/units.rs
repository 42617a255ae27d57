use anyhow::{bail, Result};

// SI PREFIXES
// Case matters: m is milli and M is mega, as on a datasheet. "meg" is taken too, as in SPICE.
const PREFIXES: &[(&str, f64)] = &[
    ("meg", 1e6),
    ("T", 1e12),
    ("G", 1e9),
    ("M", 1e6),
    ("k", 1e3),
    ("m", 1e-3),
    ("u", 1e-6),
    ("n", 1e-9),
    ("p", 1e-12),
    ("f", 1e-15),
    ("a", 1e-18),
];

/// Reads a value such as 10u, 20MHz, 150f or 1.5e-6, with an optional unit that must be `unit`.
pub fn parse_quantity(text: &str, unit: &str) -> Result<f64> {
    let trimmed = text.trim();
    let split = trimmed
        .char_indices()
        .find(|&(i, c)| {
            !(c.is_ascii_digit()
                || c == '.'
                || ((c == '-' || c == '+') && (i == 0 || trimmed[..i].ends_with(['e', 'E'])))
                || ((c == 'e' || c == 'E') && exponent_follows(&trimmed[i + 1..])))
        })
        .map_or(trimmed.len(), |(i, _)| i);
    let (number, rest) = trimmed.split_at(split);
    let mantissa: f64 = match number.parse() {
        Ok(v) => v,
        Err(_) => bail!("'{text}' is not a number"),
    };

    let (scale, suffix) = PREFIXES
        .iter()
        .find(|(p, _)| rest.starts_with(p) && (rest.len() == p.len() || rest[p.len()..] == *unit))
        .map_or((1.0, rest), |&(p, s)| (s, &rest[p.len()..]));
    if !suffix.is_empty() && suffix != unit {
        if unit.is_empty() {
            bail!("'{text}' has an unknown suffix '{rest}'");
        }
        bail!("'{text}' has an unknown suffix '{rest}' (expected a prefix and {unit})");
    }
    let value = mantissa * scale;
    if !value.is_finite() {
        bail!("'{text}' is out of range");
    }
    Ok(value)
}

fn exponent_follows(rest: &str) -> bool {
    let digits = rest.strip_prefix(['-', '+']).unwrap_or(rest);
    digits.starts_with(|c: char| c.is_ascii_digit())
}

#[cfg(test)]
mod tests {
    use super::parse_quantity;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1e-30)
    }

    #[test]
    fn prefixes_and_units() {
        assert!(close(parse_quantity("10u", "A").unwrap(), 10e-6));
        assert!(close(parse_quantity("10uA", "A").unwrap(), 10e-6));
        assert!(close(parse_quantity("20MHz", "Hz").unwrap(), 20e6));
        assert!(close(parse_quantity("150f", "F").unwrap(), 150e-15));
        assert!(close(parse_quantity("2.5meg", "Hz").unwrap(), 2.5e6));
        assert!(close(parse_quantity("1.5e-6", "A").unwrap(), 1.5e-6));
        assert!(close(parse_quantity("-1u", "A").unwrap(), -1e-6));
        assert!(close(parse_quantity("3m", "").unwrap(), 3e-3));
        assert!(close(parse_quantity("60", "").unwrap(), 60.0));
    }

    #[test]
    fn garbled_values_fail() {
        for bad in [
            "10q", "", "u", "1.2.3u", "10uF", "10 u A", "--1u", "1e", "1ee3", "abc", "10MHzz",
        ] {
            assert!(parse_quantity(bad, "A").is_err(), "{bad} was accepted");
        }
        assert!(parse_quantity("20MHz", "A").is_err());
    }
}
