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

/// A number with at most `decimals` decimals, trailing zeros dropped and no minus sign on zero.
pub fn trimmed(value: f64, decimals: usize) -> String {
    let text = format!("{value:.decimals$}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

/// A value for a message, such as 100 nA or 1.5 mA: the prefix that puts it between 1 and 1000,
/// at most 4 significant digits, no trailing zeros.
pub fn format_quantity(value: f64, unit: &str) -> String {
    format_significant(value, unit, 4)
}

/// As `format_quantity`, with at most `digits` significant digits.
pub fn format_significant(value: f64, unit: &str, digits: usize) -> String {
    let joined = |number: &str, prefix: &str| format!("{number} {prefix}{unit}").trim_end().to_string();
    if value == 0.0 {
        return joined("0", "");
    }
    if !value.is_finite() {
        return joined(&value.to_string(), "");
    }

    // Rounding is left to the standard formatter, which works on the exact binary value, and the
    // point is then moved in the decimal text, so that no scaling by a power of ten adds noise.
    let scientific = format!("{:.*e}", digits.max(1) - 1, value.abs());
    let (mantissa, exponent) = scientific.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    let figures = mantissa.replace('.', "");
    let steps = || PREFIXES.iter().map(|&(_, scale)| scale.log10().round() as i32 / 3);
    let step = exponent
        .div_euclid(3)
        .clamp(steps().min().unwrap(), steps().max().unwrap());
    let whole = 1 + exponent - 3 * step; // figures before the point

    let mut number = if whole <= 0 {
        format!("0.{}{figures}", "0".repeat(whole.unsigned_abs() as usize))
    } else if whole as usize >= figures.len() {
        format!("{figures}{}", "0".repeat(whole as usize - figures.len()))
    } else {
        let (left, right) = figures.split_at(whole as usize);
        format!("{left}.{right}")
    };
    if number.contains('.') {
        number = number.trim_end_matches('0').trim_end_matches('.').to_string();
    }
    if value < 0.0 {
        number.insert(0, '-');
    }
    joined(&number, prefix(step))
}

/// The prefix of 10^(3 step), and none for step 0. Both sides of the comparison are the
/// correctly rounded value of the same decimal, so they are equal exactly.
fn prefix(step: i32) -> &'static str {
    let scale: f64 = format!("1e{}", 3 * step).parse().unwrap_or(f64::NAN);
    PREFIXES
        .iter()
        .find(|&&(name, value)| value == scale && name != "meg")
        .map_or("", |&(name, _)| name)
}

fn exponent_follows(rest: &str) -> bool {
    let digits = rest.strip_prefix(['-', '+']).unwrap_or(rest);
    digits.starts_with(|c: char| c.is_ascii_digit())
}

#[cfg(test)]
mod tests {
    use super::{format_quantity, format_significant, parse_quantity};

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

    #[test]
    fn overflow_is_refused() {
        for huge in ["1e400", "1e400u", "1e300T"] {
            let error = parse_quantity(huge, "A").unwrap_err().to_string();
            assert!(error.contains("out of range"), "{huge}: {error}");
        }
        assert_eq!(parse_quantity("1e-400", "A").unwrap(), 0.0);
    }

    // FORMATTING
    #[test]
    fn values_take_a_prefix_and_four_digits() {
        assert_eq!(format_quantity(1.5e-3, "A"), "1.5 mA");
        assert_eq!(format_quantity(10e-6, "A"), "10 uA");
        assert_eq!(format_quantity(100e-6, "A"), "100 uA");
        assert_eq!(format_quantity(20e6, "Hz"), "20 MHz");
        assert_eq!(format_quantity(1.2, "V"), "1.2 V");
        assert_eq!(format_quantity(150e-15, "F"), "150 fF");
        assert_eq!(format_quantity(60.0, ""), "60");
        assert_eq!(format_quantity(0.0, "A"), "0 A");
    }

    #[test]
    fn parsed_values_print_without_noise() {
        assert_eq!(format_quantity(parse_quantity("0.1u", "A").unwrap(), "A"), "100 nA");
        assert_eq!(format_quantity(parse_quantity("0.99u", "A").unwrap(), "A"), "990 nA");
        assert_eq!(format_quantity(parse_quantity("1.1u", "A").unwrap(), "A"), "1.1 uA");
    }

    #[test]
    fn values_round_to_four_digits() {
        assert_eq!(format_quantity(1.23456e-3, "A"), "1.235 mA");
        assert_eq!(format_quantity(100.01e-6, "A"), "100 uA");
        assert_eq!(format_quantity(999.96e-6, "A"), "1 mA");
        assert_eq!(format_significant(100.01e-6, "A", 12), "100.01 uA");
    }

    #[test]
    fn negative_and_extreme_values() {
        assert_eq!(format_quantity(-2.5e-6, "A"), "-2.5 uA");
        assert_eq!(format_quantity(-1.23456e3, "V"), "-1.235 kV");
        assert_eq!(format_quantity(1e-21, "A"), "0.001 aA");
        assert_eq!(format_quantity(5e15, "Hz"), "5000 THz");
        assert_eq!(format_quantity(f64::INFINITY, "A"), "inf A");
        assert_eq!(format_quantity(f64::NAN, "A"), "NaN A");
    }
}
