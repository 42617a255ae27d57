pub mod amp;
pub mod composite;
pub mod divider;
