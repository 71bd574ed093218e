pub mod characterise;
pub mod comparisons;
pub mod layout;
pub mod netlist;
pub mod nsweep;
pub mod results;
pub mod sizing;
pub mod spice;
pub mod stability;
pub mod taylor;
/// Scratch folders and a stand-in ngspice for the unit and integration tests
pub mod testing;
