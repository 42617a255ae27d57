use raisize::plot::{linear_axis, log_axis, Plot, Series};

const CLOSE: f64 = 1e-9; // pixels

fn series(name: &str, points: &[(f64, f64)], dashed: bool, colour: usize) -> Series {
    Series {
        name: name.to_string(),
        points: points.to_vec(),
        dashed,
        colour,
    }
}

fn plot(series: Vec<Series>) -> Plot {
    Plot {
        title: "Opening error & frequency <tt, ss_hot>".to_string(),
        x_label: "Frequency (Hz)".to_string(),
        y_label: "Error (%)".to_string(),
        log_x: true,
        series,
    }
}

/// Measured and predicted error of two corners, 100 kHz to 5 MHz, 0.4 % to 13.7 %.
fn study() -> Plot {
    let frequencies = [1e5, 2e5, 5e5, 1e6, 2e6, 5e6];
    let tt = [0.4, 0.6, 1.1, 2.0, 3.9, 9.2];
    let ss_hot = [0.7, 1.0, 1.8, 3.1, 6.0, 13.7];
    let curve = |errors: &[f64], scale: f64| -> Vec<(f64, f64)> {
        frequencies.iter().zip(errors).map(|(&f, &e)| (f, e * scale)).collect()
    };
    plot(vec![
        series("tt measured", &curve(&tt, 1.0), false, 0),
        series("tt predicted", &curve(&tt, 0.9), true, 0),
        series("ss_hot measured", &curve(&ss_hot, 1.0), false, 1),
        series("ss_hot predicted", &curve(&ss_hot, 0.95), true, 1),
    ])
}

fn refusal(plot: &Plot) -> String {
    let frame = plot.frame().expect_err("frame accepted");
    let svg = plot.svg().expect_err("svg accepted");
    assert_eq!(frame.to_string(), svg.to_string());
    frame.to_string()
}

/// The start tags of `name`, in order.
fn elements<'a>(svg: &'a str, name: &str) -> Vec<&'a str> {
    let opening = format!("<{name} ");
    svg.match_indices(&opening)
        .map(|(start, _)| {
            let end = start + svg[start..].find('>').unwrap();
            &svg[start..=end]
        })
        .collect()
}

/// Checks that every element is closed in order and that every `&` starts an entity.
fn balanced(svg: &str) -> Result<(), String> {
    let mut open: Vec<&str> = Vec::new();
    let mut rest = svg;
    while let Some(start) = rest.find('<') {
        let end = start + rest[start..].find('>').ok_or("unclosed tag")?;
        let tag = &rest[start + 1..end];
        rest = &rest[end + 1..];
        if tag.starts_with('?') {
            continue;
        }
        if tag.contains('<') {
            return Err(format!("'<' inside the tag {tag}"));
        }
        let name = tag.trim_start_matches('/').split_whitespace().next().unwrap_or("");
        if tag.starts_with('/') {
            match open.pop() {
                Some(last) if last == name => {}
                last => return Err(format!("</{name}> closes {last:?}")),
            }
        } else if !tag.ends_with('/') {
            open.push(name);
        }
    }
    if !open.is_empty() {
        return Err(format!("left open: {open:?}"));
    }
    for (index, _) in svg.match_indices('&') {
        if !["&amp;", "&lt;", "&gt;", "&quot;", "&apos;"]
            .iter()
            .any(|entity| svg[index..].starts_with(entity))
        {
            return Err(format!("bare & at {index}"));
        }
    }
    Ok(())
}

// PIXELS
#[test]
fn log_x_pixel_follows_margins_and_range() {
    let frame = study().frame().unwrap();
    assert_eq!((frame.x.low, frame.x.high), (1e5, 5e6));
    let width = frame.right - frame.left;
    let expected = frame.left + 10f64.ln() / 50f64.ln() * width; // 1 MHz, one decade of 50
    assert!((frame.x_pixel(1e6) - expected).abs() < CLOSE);
    assert!((frame.x_pixel(1e5) - frame.left).abs() < CLOSE);
    assert!((frame.x_pixel(5e6) - frame.right).abs() < CLOSE);
}

#[test]
fn linear_y_pixel_follows_margins_and_range() {
    let frame = study().frame().unwrap();
    assert_eq!((frame.y.low, frame.y.high), (0.0, 14.0));
    let height = frame.bottom - frame.top;
    let expected = frame.bottom - 3.5 / 14.0 * height;
    assert!((frame.y_pixel(3.5) - expected).abs() < CLOSE);
    assert!((frame.y_pixel(0.0) - frame.bottom).abs() < CLOSE);
    assert!((frame.y_pixel(14.0) - frame.top).abs() < CLOSE);
}

#[test]
fn linear_x_pixel_follows_margins_and_range() {
    let mut linear = plot(vec![series("ramp", &[(0.0, 1.0), (8.0, 3.0)], false, 0)]);
    linear.log_x = false;
    let frame = linear.frame().unwrap();
    assert_eq!((frame.x.low, frame.x.high), (0.0, 8.0));
    let expected = frame.left + 2.0 / 8.0 * (frame.right - frame.left);
    assert!((frame.x_pixel(2.0) - expected).abs() < CLOSE);
}

// TICKS
#[test]
fn log_ticks_from_100k_to_5m() {
    let axis = log_axis(1e5, 5e6).unwrap();
    let values: Vec<f64> = axis.ticks.iter().map(|t| t.value).collect();
    let labels: Vec<&str> = axis.ticks.iter().map(|t| t.label.as_str()).collect();
    assert_eq!(values, [1e5, 2e5, 5e5, 1e6, 2e6, 5e6]);
    assert_eq!(labels, ["100k", "200k", "500k", "1M", "2M", "5M"]);
}

#[test]
fn log_axis_widens_to_the_enclosing_steps() {
    let axis = log_axis(1.5e5, 3e6).unwrap();
    assert_eq!((axis.low, axis.high), (1e5, 5e6));
}

#[test]
fn linear_ticks_from_0_to_13_7() {
    let axis = linear_axis(0.0, 13.7).unwrap();
    let values: Vec<f64> = axis.ticks.iter().map(|t| t.value).collect();
    let labels: Vec<&str> = axis.ticks.iter().map(|t| t.label.as_str()).collect();
    assert_eq!(values, [0.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0]);
    assert_eq!(labels, ["0", "2", "4", "6", "8", "10", "12", "14"]);
}

#[test]
fn linear_ticks_of_tenths_are_exact() {
    let axis = linear_axis(0.3, 1.1).unwrap();
    let labels: Vec<&str> = axis.ticks.iter().map(|t| t.label.as_str()).collect();
    assert_eq!(labels, ["0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0", "1.1"]);
    assert_eq!(axis.ticks[3].value, 0.6);
    assert_eq!(axis.high, 1.1);
}

#[test]
fn y_axis_includes_zero_for_positive_data() {
    let frame = plot(vec![series("tt", &[(1e5, 5.0), (1e6, 13.7)], false, 0)])
        .frame()
        .unwrap();
    assert_eq!(frame.y.low, 0.0);
    assert_eq!(frame.y.ticks[0].label, "0");
}

#[test]
fn y_axis_follows_negative_data() {
    let frame = plot(vec![series("tt", &[(1e5, -3.0), (1e6, 5.0)], false, 0)])
        .frame()
        .unwrap();
    assert_eq!((frame.y.low, frame.y.high), (-3.0, 5.0));
}

#[test]
fn series_order_does_not_change_ranges() {
    let narrow = series("narrow", &[(2e5, 1.0), (1e6, 4.0)], false, 0);
    let wide = series("wide", &[(1e5, 3.0), (5e6, 11.0)], true, 1);
    let forward = plot(vec![narrow.clone(), wide.clone()]).frame().unwrap();
    let backward = plot(vec![wide, narrow]).frame().unwrap();
    assert_eq!(forward, backward);
    assert_eq!((forward.x.low, forward.x.high), (1e5, 5e6));
    assert_eq!((forward.y.low, forward.y.high), (0.0, 12.0));
}

// REFUSALS
#[test]
fn refuses_no_series() {
    assert!(refusal(&plot(Vec::new())).contains("no series"));
}

#[test]
fn refuses_empty_series() {
    let message = refusal(&plot(vec![
        series("tt", &[(1e5, 1.0)], false, 0),
        series("ff_cold", &[], true, 1),
    ]));
    assert!(message.contains("'ff_cold'"), "{message}");
}

#[test]
fn refuses_non_finite_y() {
    let message = refusal(&plot(vec![series("ss_hot", &[(1e5, 1.0), (1e6, f64::NAN)], false, 0)]));
    assert!(message.contains("'ss_hot'"), "{message}");
}

#[test]
fn refuses_non_finite_x() {
    let message = refusal(&plot(vec![series("sf_cold", &[(f64::INFINITY, 1.0)], false, 0)]));
    assert!(message.contains("'sf_cold'"), "{message}");
}

#[test]
fn refuses_zero_x_on_log_axis() {
    let message = refusal(&plot(vec![series("fs_cold", &[(0.0, 1.0), (1e6, 2.0)], false, 0)]));
    assert!(message.contains("'fs_cold'"), "{message}");
}

#[test]
fn refuses_negative_x_on_log_axis() {
    let message = refusal(&plot(vec![series("tt", &[(-1e5, 1.0)], true, 0)]));
    assert!(message.contains("'tt'"), "{message}");
}

#[test]
fn takes_zero_x_on_linear_axis() {
    let mut linear = plot(vec![series("tt", &[(0.0, 1.0), (-2.0, 2.0)], false, 0)]);
    linear.log_x = false;
    assert!(linear.svg().is_ok());
}

// SVG
#[test]
fn svg_is_balanced() {
    let svg = study().svg().unwrap();
    assert!(svg.trim_end().ends_with("</svg>"));
    balanced(&svg).unwrap();
}

#[test]
fn svg_escapes_title() {
    let svg = study().svg().unwrap();
    assert!(svg.contains(">Opening error &amp; frequency &lt;tt, ss_hot&gt;</text>"));
}

#[test]
fn svg_escapes_quotes_in_names() {
    let svg = plot(vec![series("tt \"fast\" 'edge'", &[(1e5, 1.0), (1e6, 2.0)], false, 0)])
        .svg()
        .unwrap();
    assert!(svg.contains(">tt &quot;fast&quot; &apos;edge&apos;</text>"));
    balanced(&svg).unwrap();
}

#[test]
fn svg_has_one_line_per_series() {
    let svg = study().svg().unwrap();
    assert_eq!(elements(&svg, "polyline").len(), 4);
    assert!(!svg.contains("<path"));
}

#[test]
fn svg_dashes_exactly_dashed_series() {
    let plot = study();
    let svg = plot.svg().unwrap();
    let lines = elements(&svg, "polyline");
    for (series, line) in plot.series.iter().zip(&lines) {
        assert_eq!(
            line.contains("stroke-dasharray"),
            series.dashed,
            "{}: {line}",
            series.name
        );
    }
}

#[test]
fn svg_draws_single_point_as_marker() {
    let svg = plot(vec![series("tt", &[(1e6, 2.0)], true, 0)]).svg().unwrap();
    assert!(elements(&svg, "polyline").is_empty());
    assert_eq!(elements(&svg, "circle").len(), 1);
}

#[test]
fn svg_labels_log_ticks() {
    let svg = study().svg().unwrap();
    for label in ["100k", "200k", "500k", "1M", "2M", "5M"] {
        assert!(svg.contains(&format!(">{label}</text>")), "{label}");
    }
    assert_eq!(svg.matches("Hz").count(), 1, "the unit belongs to the axis label only");
}

#[test]
fn svg_numbers_have_two_decimals_at_most() {
    let svg = study().svg().unwrap();
    let long = svg
        .split(|c: char| !(c.is_ascii_digit() || c == '.'))
        .find(|token| token.split_once('.').is_some_and(|(_, decimals)| decimals.len() > 2));
    assert_eq!(long, None);
}

#[test]
fn svg_is_deterministic() {
    assert_eq!(study().svg().unwrap(), study().svg().unwrap());
}
