pub mod capacitance;
