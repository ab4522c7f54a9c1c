pub mod cells;
pub mod circuit;
pub mod gmid;
pub mod layout;
pub mod ratios;
pub mod spec;
pub mod tech;
pub mod views;
