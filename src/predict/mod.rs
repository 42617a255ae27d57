//! The hand model's predictions beside the studies that measure them.

pub mod epsilon;
pub mod wave;
