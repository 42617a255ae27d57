pub mod mos;
pub mod ring;
pub mod route;
