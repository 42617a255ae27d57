pub mod amp;
pub mod divider;
