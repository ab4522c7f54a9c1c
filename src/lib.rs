pub mod cells;
pub mod circuit;
pub mod layout;
pub mod tech;
pub mod views;
