pub mod layout;
pub mod netlist;
pub mod sizing;
