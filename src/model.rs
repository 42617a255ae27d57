//! The paper's equations for the opening of the hysteresis loop.

use std::f64::consts::PI;

use anyhow::{ensure, Result};

/// Equation (9) with the phase lag of a delay `delay`: the opening error, as a fraction of
/// alpha IREF, of a switch that comes `delay` seconds late under a sine of frequency `frequency`
/// and peak `xi` IREF, against a trip point at `alpha` IREF.
pub fn opening_error_of_delay(frequency: f64, delay: f64, xi: f64, alpha: f64) -> Result<f64> {
    ensure!(
        xi > alpha && alpha > 0.0,
        "the sine's peak {xi} must lie above the trip point {alpha}"
    );
    ensure!(
        frequency > 0.0 && delay.is_finite(),
        "no opening error at {frequency} Hz"
    );
    let phase = 2.0 * PI * frequency * delay;
    Ok(xi / alpha * phase * (alpha / xi).asin().cos())
}

/// Equation (10): the opening error of an A1 whose gain-bandwidth product is `gbw`.
pub fn opening_error(frequency: f64, gbw: f64, xi: f64, alpha: f64) -> Result<f64> {
    ensure!(gbw > 0.0, "a gain-bandwidth product of {gbw} Hz");
    opening_error_of_delay(frequency, 1.0 / (2.0 * PI * gbw), xi, alpha)
}
