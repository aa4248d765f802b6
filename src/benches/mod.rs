pub mod capacitance;
pub mod disable;
pub mod tristate;
