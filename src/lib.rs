pub mod blocks;
pub mod circuit;
pub mod layout;
pub mod pdk;
pub mod units;
pub mod write;
